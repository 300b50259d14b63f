/* gatelabs standard cells at ss_027C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_027C_1v60_vddl1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_leakage_power_density : 0.0;
    slew_derate_from_library : 1.0;
    default_max_transition : 1.5000;
    input_threshold_pct_rise : 50.000;
    output_threshold_pct_rise : 50.000;
    slew_lower_threshold_pct_rise : 20.000;
    slew_upper_threshold_pct_rise : 80.000;
    input_threshold_pct_fall : 50.000;
    output_threshold_pct_fall : 50.000;
    slew_lower_threshold_pct_fall : 20.000;
    slew_upper_threshold_pct_fall : 80.000;
    nom_process : 1.0;
    nom_temperature : 27.000;
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.6000);
    lu_table_template ("delay_template_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_template_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.015856;
        leakage_power () {
            value : 0.014389;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.014389;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.016932;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.017714;
            when : "A&SLEEP";
        }
        is_level_shifter : true;
        level_shifter_type : "LH";
        pg_pin ("VDDL") {
            pg_type : "primary_power";
            voltage_name : "VDDL";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            std_cell_main_rail : true;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0045028;
            rise_capacitance : 0.0044995;
            fall_capacitance : 0.0045061;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020540;
            rise_capacitance : 0.0020499;
            fall_capacitance : 0.0020580;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.034414;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            output_signal_level : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13696, 0.16498, 0.23710, 0.42461, 0.91987, 2.2396, 5.7625", \
                        "0.14226, 0.17018, 0.24236, 0.43016, 0.92565, 2.2454, 5.7684", \
                        "0.15406, 0.18182, 0.25409, 0.44255, 0.93882, 2.2590, 5.7821", \
                        "0.17973, 0.20738, 0.27951, 0.46831, 0.96556, 2.2865, 5.8100", \
                        "0.22726, 0.25478, 0.32655, 0.51521, 1.0131, 2.3351, 5.8591", \
                        "0.31446, 0.34197, 0.41366, 0.60211, 1.0999, 2.4228, 5.9478", \
                        "0.48968, 0.51729, 0.58851, 0.77634, 1.2740, 2.5971, 6.1231");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.41918, 0.43027, 0.45361, 0.49859, 0.58702, 0.78443, 1.2899", \
                        "0.41857, 0.42960, 0.45292, 0.49792, 0.58640, 0.78382, 1.2893", \
                        "0.42774, 0.43882, 0.46208, 0.50705, 0.59551, 0.79297, 1.2985", \
                        "0.46116, 0.47218, 0.49540, 0.54031, 0.62880, 0.82627, 1.3318", \
                        "0.54615, 0.55725, 0.58040, 0.62526, 0.71371, 0.91111, 1.4166", \
                        "0.71831, 0.72930, 0.75246, 0.79731, 0.88572, 1.0832, 1.5887", \
                        "1.0287, 1.0397, 1.0630, 1.1081, 1.1970, 1.3949, 1.9004");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10567, 0.13955, 0.23068, 0.47382, 1.1235, 2.8591, 7.4935", \
                        "0.10576, 0.13971, 0.23068, 0.47379, 1.1235, 2.8591, 7.4936", \
                        "0.10586, 0.13975, 0.23070, 0.47383, 1.1235, 2.8591, 7.4936", \
                        "0.10579, 0.13959, 0.23072, 0.47382, 1.1235, 2.8591, 7.4936", \
                        "0.10658, 0.14032, 0.23097, 0.47377, 1.1236, 2.8591, 7.4936", \
                        "0.10859, 0.14192, 0.23183, 0.47442, 1.1236, 2.8591, 7.4936", \
                        "0.11358, 0.14518, 0.23318, 0.47540, 1.1244, 2.8592, 7.4936");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050705, 0.056892, 0.071844, 0.10653, 0.19177, 0.42499, 1.0806", \
                        "0.050766, 0.056993, 0.071746, 0.10656, 0.19178, 0.42507, 1.0805", \
                        "0.050720, 0.057074, 0.071951, 0.10655, 0.19181, 0.42507, 1.0806", \
                        "0.050715, 0.057043, 0.071939, 0.10660, 0.19178, 0.42507, 1.0806", \
                        "0.050767, 0.056986, 0.071878, 0.10664, 0.19175, 0.42497, 1.0806", \
                        "0.050750, 0.056882, 0.072021, 0.10659, 0.19181, 0.42496, 1.0806", \
                        "0.051151, 0.057387, 0.072396, 0.10728, 0.19278, 0.42567, 1.0807");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020900, 0.022054, 0.025019, 0.032732, 0.053140, 0.10592, 0.22933", \
                        "0.020830, 0.021981, 0.024942, 0.032657, 0.053091, 0.10588, 0.22932", \
                        "0.020726, 0.021857, 0.024825, 0.032594, 0.053041, 0.10587, 0.22940", \
                        "0.020795, 0.021915, 0.024883, 0.032670, 0.053145, 0.10606, 0.22983", \
                        "0.021817, 0.022931, 0.025882, 0.033659, 0.054166, 0.10723, 0.23159", \
                        "0.024887, 0.026001, 0.028935, 0.036680, 0.057200, 0.11059, 0.23644", \
                        "0.032765, 0.033850, 0.036747, 0.044452, 0.064942, 0.11882, 0.24795");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035174, 0.034236, 0.031604, 0.024242, 0.0040160, -0.050294, -0.19542", \
                        "0.034230, 0.033309, 0.030651, 0.023282, 0.0030814, -0.051232, -0.19637", \
                        "0.033349, 0.032392, 0.029764, 0.022397, 0.0021836, -0.052140, -0.19727", \
                        "0.032709, 0.031748, 0.029098, 0.021730, 0.0015009, -0.052797, -0.19793", \
                        "0.032349, 0.031393, 0.028737, 0.021349, 0.0011321, -0.053164, -0.19831", \
                        "0.032690, 0.031731, 0.029067, 0.021668, 0.0014551, -0.052847, -0.19797", \
                        "0.033707, 0.032722, 0.030074, 0.022679, 0.0024671, -0.051836, -0.19696");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                sdf_cond : "SLEEP == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13696, 0.16498, 0.23710, 0.42461, 0.91987, 2.2396, 5.7625", \
                        "0.14226, 0.17018, 0.24236, 0.43016, 0.92565, 2.2454, 5.7684", \
                        "0.15406, 0.18182, 0.25409, 0.44255, 0.93882, 2.2590, 5.7821", \
                        "0.17973, 0.20738, 0.27951, 0.46831, 0.96556, 2.2865, 5.8100", \
                        "0.22726, 0.25478, 0.32655, 0.51521, 1.0131, 2.3351, 5.8591", \
                        "0.31446, 0.34197, 0.41366, 0.60211, 1.0999, 2.4228, 5.9478", \
                        "0.48968, 0.51729, 0.58851, 0.77634, 1.2740, 2.5971, 6.1231");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.41918, 0.43027, 0.45361, 0.49859, 0.58702, 0.78443, 1.2899", \
                        "0.41857, 0.42960, 0.45292, 0.49792, 0.58640, 0.78382, 1.2893", \
                        "0.42774, 0.43882, 0.46208, 0.50705, 0.59551, 0.79297, 1.2985", \
                        "0.46116, 0.47218, 0.49540, 0.54031, 0.62880, 0.82627, 1.3318", \
                        "0.54615, 0.55725, 0.58040, 0.62526, 0.71371, 0.91111, 1.4166", \
                        "0.71831, 0.72930, 0.75246, 0.79731, 0.88572, 1.0832, 1.5887", \
                        "1.0287, 1.0397, 1.0630, 1.1081, 1.1970, 1.3949, 1.9004");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10567, 0.13955, 0.23068, 0.47382, 1.1235, 2.8591, 7.4935", \
                        "0.10576, 0.13971, 0.23068, 0.47379, 1.1235, 2.8591, 7.4936", \
                        "0.10586, 0.13975, 0.23070, 0.47383, 1.1235, 2.8591, 7.4936", \
                        "0.10579, 0.13959, 0.23072, 0.47382, 1.1235, 2.8591, 7.4936", \
                        "0.10658, 0.14032, 0.23097, 0.47377, 1.1236, 2.8591, 7.4936", \
                        "0.10859, 0.14192, 0.23183, 0.47442, 1.1236, 2.8591, 7.4936", \
                        "0.11358, 0.14518, 0.23318, 0.47540, 1.1244, 2.8592, 7.4936");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050705, 0.056892, 0.071844, 0.10653, 0.19177, 0.42499, 1.0806", \
                        "0.050766, 0.056993, 0.071746, 0.10656, 0.19178, 0.42507, 1.0805", \
                        "0.050720, 0.057074, 0.071951, 0.10655, 0.19181, 0.42507, 1.0806", \
                        "0.050715, 0.057043, 0.071939, 0.10660, 0.19178, 0.42507, 1.0806", \
                        "0.050767, 0.056986, 0.071878, 0.10664, 0.19175, 0.42497, 1.0806", \
                        "0.050750, 0.056882, 0.072021, 0.10659, 0.19181, 0.42496, 1.0806", \
                        "0.051151, 0.057387, 0.072396, 0.10728, 0.19278, 0.42567, 1.0807");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12792, 0.15489, 0.22558, 0.41179, 0.90653, 2.2261, 5.7489", \
                        "0.13229, 0.15948, 0.23070, 0.41782, 0.91322, 2.2331, 5.7561", \
                        "0.14645, 0.17343, 0.24465, 0.43243, 0.92885, 2.2494, 5.7728", \
                        "0.18179, 0.20842, 0.27908, 0.46660, 0.96382, 2.2855, 5.8094", \
                        "0.25934, 0.28585, 0.35613, 0.54290, 1.0398, 2.3623, 5.8873", \
                        "0.41569, 0.44965, 0.52943, 0.71711, 1.2134, 2.5358, 6.0619", \
                        "0.71006, 0.76143, 0.87452, 1.1083, 1.6146, 2.9370, 6.4634");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022702, 0.026911, 0.037608, 0.064939, 0.13634, 0.32575, 0.83073", \
                        "0.028491, 0.032659, 0.043325, 0.070648, 0.14205, 0.33146, 0.83639", \
                        "0.042220, 0.046335, 0.056790, 0.084043, 0.15544, 0.34481, 0.84976", \
                        "0.066212, 0.072666, 0.086833, 0.11532, 0.18658, 0.37591, 0.88083", \
                        "0.10250, 0.11298, 0.13585, 0.18000, 0.25888, 0.44791, 0.95261", \
                        "0.15394, 0.17144, 0.20929, 0.28151, 0.40577, 0.61470, 1.1185", \
                        "0.21500, 0.24524, 0.31003, 0.43153, 0.63559, 0.96137, 1.5030");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10423, 0.13861, 0.22988, 0.47342, 1.1235, 2.8591, 7.4935", \
                        "0.10430, 0.13858, 0.23000, 0.47352, 1.1235, 2.8590, 7.4935", \
                        "0.10427, 0.13863, 0.23000, 0.47342, 1.1235, 2.8591, 7.4936", \
                        "0.10436, 0.13860, 0.23003, 0.47354, 1.1235, 2.8591, 7.4935", \
                        "0.10866, 0.14098, 0.22996, 0.47348, 1.1235, 2.8591, 7.4936", \
                        "0.14155, 0.17213, 0.25068, 0.47726, 1.1236, 2.8591, 7.4935", \
                        "0.22042, 0.25568, 0.34048, 0.54248, 1.1349, 2.8591, 7.4937");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018163, 0.023070, 0.036058, 0.070700, 0.16356, 0.41201, 1.0757", \
                        "0.017808, 0.022818, 0.035948, 0.070672, 0.16354, 0.41202, 1.0758", \
                        "0.020234, 0.024414, 0.036241, 0.070597, 0.16357, 0.41208, 1.0760", \
                        "0.031813, 0.036285, 0.046171, 0.074285, 0.16355, 0.41206, 1.0758", \
                        "0.053358, 0.060182, 0.074974, 0.10386, 0.17505, 0.41210, 1.0759", \
                        "0.094462, 0.10536, 0.12805, 0.17092, 0.24708, 0.43596, 1.0759", \
                        "0.17436, 0.19171, 0.22854, 0.29428, 0.40750, 0.60073, 1.1177");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0079211, 0.0090318, 0.011936, 0.019617, 0.039993, 0.092773, 0.21628", \
                        "0.0077967, 0.0089144, 0.011850, 0.019561, 0.039957, 0.092772, 0.21630", \
                        "0.0076787, 0.0087807, 0.011724, 0.019465, 0.039915, 0.092762, 0.21637", \
                        "0.0075959, 0.0086978, 0.011605, 0.019333, 0.039818, 0.092749, 0.21653", \
                        "0.0075374, 0.0086285, 0.011519, 0.019215, 0.039690, 0.092746, 0.21695", \
                        "0.0075023, 0.0085841, 0.011466, 0.019142, 0.039576, 0.092800, 0.21794", \
                        "0.0074627, 0.0085434, 0.011423, 0.019083, 0.039500, 0.093018, 0.22012");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00061734, -0.00044767, -0.0032969, -0.010918, -0.031260, -0.085595, -0.23071", \
                        "0.00056265, -0.00051039, -0.0033486, -0.010963, -0.031307, -0.085666, -0.23076", \
                        "0.00048629, -0.00056594, -0.0034075, -0.011011, -0.031347, -0.085677, -0.23079", \
                        "0.00037323, -0.00066968, -0.0034884, -0.011064, -0.031382, -0.085706, -0.23083", \
                        "0.00024068, -0.00079838, -0.0035940, -0.011141, -0.031429, -0.085728, -0.23083", \
                        "0.00013373, -0.00091460, -0.0037159, -0.011247, -0.031493, -0.085763, -0.23085", \
                        "0.00010651, -0.00095346, -0.0037822, -0.011343, -0.031586, -0.085819, -0.23088");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12792, 0.15489, 0.22558, 0.41179, 0.90653, 2.2261, 5.7489", \
                        "0.13229, 0.15948, 0.23070, 0.41782, 0.91322, 2.2331, 5.7561", \
                        "0.14645, 0.17343, 0.24465, 0.43243, 0.92885, 2.2494, 5.7728", \
                        "0.18179, 0.20842, 0.27908, 0.46660, 0.96382, 2.2855, 5.8094", \
                        "0.25934, 0.28585, 0.35613, 0.54290, 1.0398, 2.3623, 5.8873", \
                        "0.41569, 0.44965, 0.52943, 0.71711, 1.2134, 2.5358, 6.0619", \
                        "0.71006, 0.76143, 0.87452, 1.1083, 1.6146, 2.9370, 6.4634");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022702, 0.026911, 0.037608, 0.064939, 0.13634, 0.32575, 0.83073", \
                        "0.028491, 0.032659, 0.043325, 0.070648, 0.14205, 0.33146, 0.83639", \
                        "0.042220, 0.046335, 0.056790, 0.084043, 0.15544, 0.34481, 0.84976", \
                        "0.066212, 0.072666, 0.086833, 0.11532, 0.18658, 0.37591, 0.88083", \
                        "0.10250, 0.11298, 0.13585, 0.18000, 0.25888, 0.44791, 0.95261", \
                        "0.15394, 0.17144, 0.20929, 0.28151, 0.40577, 0.61470, 1.1185", \
                        "0.21500, 0.24524, 0.31003, 0.43153, 0.63559, 0.96137, 1.5030");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10423, 0.13861, 0.22988, 0.47342, 1.1235, 2.8591, 7.4935", \
                        "0.10430, 0.13858, 0.23000, 0.47352, 1.1235, 2.8590, 7.4935", \
                        "0.10427, 0.13863, 0.23000, 0.47342, 1.1235, 2.8591, 7.4936", \
                        "0.10436, 0.13860, 0.23003, 0.47354, 1.1235, 2.8591, 7.4935", \
                        "0.10866, 0.14098, 0.22996, 0.47348, 1.1235, 2.8591, 7.4936", \
                        "0.14155, 0.17213, 0.25068, 0.47726, 1.1236, 2.8591, 7.4935", \
                        "0.22042, 0.25568, 0.34048, 0.54248, 1.1349, 2.8591, 7.4937");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018163, 0.023070, 0.036058, 0.070700, 0.16356, 0.41201, 1.0757", \
                        "0.017808, 0.022818, 0.035948, 0.070672, 0.16354, 0.41202, 1.0758", \
                        "0.020234, 0.024414, 0.036241, 0.070597, 0.16357, 0.41208, 1.0760", \
                        "0.031813, 0.036285, 0.046171, 0.074285, 0.16355, 0.41206, 1.0758", \
                        "0.053358, 0.060182, 0.074974, 0.10386, 0.17505, 0.41210, 1.0759", \
                        "0.094462, 0.10536, 0.12805, 0.17092, 0.24708, 0.43596, 1.0759", \
                        "0.17436, 0.19171, 0.22854, 0.29428, 0.40750, 0.60073, 1.1177");
                }
            }
        }
    }
}
