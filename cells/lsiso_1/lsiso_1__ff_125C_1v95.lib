/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_125C_1v95") {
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
    nom_temperature : 125.00;
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.9500);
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
        cell_leakage_power : 2.6544;
        leakage_power () {
            value : 2.7107;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 1.1566;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 3.0211;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 3.7292;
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
            capacitance : 0.0050049;
            rise_capacitance : 0.0050051;
            fall_capacitance : 0.0050047;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023317;
            rise_capacitance : 0.0023288;
            fall_capacitance : 0.0023346;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.078172;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057606, 0.069598, 0.099801, 0.17670, 0.37816, 0.91369, 2.3427", \
                        "0.060974, 0.072852, 0.10298, 0.18009, 0.38187, 0.91758, 2.3466", \
                        "0.067138, 0.078750, 0.10865, 0.18586, 0.38802, 0.92404, 2.3533", \
                        "0.075061, 0.086458, 0.11599, 0.19279, 0.39516, 0.93159, 2.3611", \
                        "0.082257, 0.093578, 0.12257, 0.19847, 0.40034, 0.93694, 2.3668", \
                        "0.081571, 0.093698, 0.12255, 0.19670, 0.39666, 0.93242, 2.3622", \
                        "0.054570, 0.068785, 0.099469, 0.17147, 0.36751, 0.89970, 2.3279");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16865, 0.17446, 0.18728, 0.21341, 0.26719, 0.39195, 0.71722", \
                        "0.16870, 0.17447, 0.18725, 0.21339, 0.26716, 0.39190, 0.71722", \
                        "0.17593, 0.18169, 0.19443, 0.22053, 0.27430, 0.39907, 0.72432", \
                        "0.19341, 0.19917, 0.21188, 0.23796, 0.29174, 0.41649, 0.74178", \
                        "0.22036, 0.22617, 0.23903, 0.26527, 0.31916, 0.44397, 0.76924", \
                        "0.26937, 0.27521, 0.28808, 0.31445, 0.36873, 0.49429, 0.82008", \
                        "0.37650, 0.38287, 0.39690, 0.42569, 0.48417, 0.61436, 0.94195");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048656, 0.063712, 0.10348, 0.21027, 0.49632, 1.2609, 3.3025", \
                        "0.048659, 0.063710, 0.10364, 0.21043, 0.49638, 1.2609, 3.3024", \
                        "0.048750, 0.063681, 0.10371, 0.21046, 0.49644, 1.2609, 3.3023", \
                        "0.049844, 0.064716, 0.10407, 0.21042, 0.49642, 1.2610, 3.3022", \
                        "0.053161, 0.066968, 0.10537, 0.21094, 0.49669, 1.2610, 3.3025", \
                        "0.062089, 0.074511, 0.10928, 0.21142, 0.49705, 1.2610, 3.3025", \
                        "0.076327, 0.088443, 0.11956, 0.21402, 0.49732, 1.2613, 3.3027");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026305, 0.030388, 0.040165, 0.063028, 0.11971, 0.27673, 0.71388", \
                        "0.026312, 0.030401, 0.040178, 0.063053, 0.11974, 0.27675, 0.71386", \
                        "0.026323, 0.030422, 0.040197, 0.063066, 0.11976, 0.27675, 0.71398", \
                        "0.026331, 0.030434, 0.040227, 0.063093, 0.11976, 0.27675, 0.71397", \
                        "0.026801, 0.030903, 0.040728, 0.063451, 0.11995, 0.27679, 0.71402", \
                        "0.026947, 0.031065, 0.040929, 0.063885, 0.12074, 0.27796, 0.71423", \
                        "0.030984, 0.035416, 0.045920, 0.070248, 0.12881, 0.28441, 0.71709");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031638, 0.033376, 0.037892, 0.049449, 0.079831, 0.16069, 0.37606", \
                        "0.031638, 0.033361, 0.037847, 0.049443, 0.079882, 0.16072, 0.37614", \
                        "0.032286, 0.033974, 0.038413, 0.050024, 0.080535, 0.16143, 0.37686", \
                        "0.035059, 0.036682, 0.041031, 0.052586, 0.083122, 0.16408, 0.37959", \
                        "0.043002, 0.044550, 0.048756, 0.060137, 0.090591, 0.17158, 0.38713", \
                        "0.062357, 0.063806, 0.067856, 0.078990, 0.10913, 0.19002, 0.40563", \
                        "0.10692, 0.10824, 0.11203, 0.12274, 0.15231, 0.23264, 0.44817");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056797, 0.055199, 0.050997, 0.039822, 0.0096614, -0.071030, -0.28661", \
                        "0.055360, 0.053737, 0.049528, 0.038340, 0.0082028, -0.072502, -0.28807", \
                        "0.054697, 0.053070, 0.048844, 0.037632, 0.0074833, -0.073203, -0.28877", \
                        "0.055820, 0.054182, 0.049945, 0.038717, 0.0085753, -0.072112, -0.28768", \
                        "0.058967, 0.057327, 0.053072, 0.041832, 0.011709, -0.068927, -0.28448", \
                        "0.068554, 0.066902, 0.062639, 0.051387, 0.021263, -0.059416, -0.27487", \
                        "0.10009, 0.098375, 0.094003, 0.082653, 0.052480, -0.028197, -0.24373");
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
                    values ("0.057606, 0.069598, 0.099801, 0.17670, 0.37816, 0.91369, 2.3427", \
                        "0.060974, 0.072852, 0.10298, 0.18009, 0.38187, 0.91758, 2.3466", \
                        "0.067138, 0.078750, 0.10865, 0.18586, 0.38802, 0.92404, 2.3533", \
                        "0.075061, 0.086458, 0.11599, 0.19279, 0.39516, 0.93159, 2.3611", \
                        "0.082257, 0.093578, 0.12257, 0.19847, 0.40034, 0.93694, 2.3668", \
                        "0.081571, 0.093698, 0.12255, 0.19670, 0.39666, 0.93242, 2.3622", \
                        "0.054570, 0.068785, 0.099469, 0.17147, 0.36751, 0.89970, 2.3279");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16865, 0.17446, 0.18728, 0.21341, 0.26719, 0.39195, 0.71722", \
                        "0.16870, 0.17447, 0.18725, 0.21339, 0.26716, 0.39190, 0.71722", \
                        "0.17593, 0.18169, 0.19443, 0.22053, 0.27430, 0.39907, 0.72432", \
                        "0.19341, 0.19917, 0.21188, 0.23796, 0.29174, 0.41649, 0.74178", \
                        "0.22036, 0.22617, 0.23903, 0.26527, 0.31916, 0.44397, 0.76924", \
                        "0.26937, 0.27521, 0.28808, 0.31445, 0.36873, 0.49429, 0.82008", \
                        "0.37650, 0.38287, 0.39690, 0.42569, 0.48417, 0.61436, 0.94195");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048656, 0.063712, 0.10348, 0.21027, 0.49632, 1.2609, 3.3025", \
                        "0.048659, 0.063710, 0.10364, 0.21043, 0.49638, 1.2609, 3.3024", \
                        "0.048750, 0.063681, 0.10371, 0.21046, 0.49644, 1.2609, 3.3023", \
                        "0.049844, 0.064716, 0.10407, 0.21042, 0.49642, 1.2610, 3.3022", \
                        "0.053161, 0.066968, 0.10537, 0.21094, 0.49669, 1.2610, 3.3025", \
                        "0.062089, 0.074511, 0.10928, 0.21142, 0.49705, 1.2610, 3.3025", \
                        "0.076327, 0.088443, 0.11956, 0.21402, 0.49732, 1.2613, 3.3027");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026305, 0.030388, 0.040165, 0.063028, 0.11971, 0.27673, 0.71388", \
                        "0.026312, 0.030401, 0.040178, 0.063053, 0.11974, 0.27675, 0.71386", \
                        "0.026323, 0.030422, 0.040197, 0.063066, 0.11976, 0.27675, 0.71398", \
                        "0.026331, 0.030434, 0.040227, 0.063093, 0.11976, 0.27675, 0.71397", \
                        "0.026801, 0.030903, 0.040728, 0.063451, 0.11995, 0.27679, 0.71402", \
                        "0.026947, 0.031065, 0.040929, 0.063885, 0.12074, 0.27796, 0.71423", \
                        "0.030984, 0.035416, 0.045920, 0.070248, 0.12881, 0.28441, 0.71709");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054193, 0.065449, 0.094635, 0.17073, 0.37181, 0.90716, 2.3361", \
                        "0.056675, 0.067843, 0.097132, 0.17365, 0.37522, 0.91089, 2.3400", \
                        "0.063058, 0.074074, 0.10310, 0.17962, 0.38171, 0.91788, 2.3473", \
                        "0.074466, 0.087352, 0.11780, 0.19367, 0.39557, 0.93222, 2.3621", \
                        "0.097581, 0.11266, 0.14877, 0.23143, 0.43105, 0.96618, 2.3958", \
                        "0.14983, 0.16811, 0.21105, 0.30817, 0.52414, 1.0527, 2.4771", \
                        "0.25562, 0.27932, 0.33411, 0.45313, 0.70966, 1.2719, 2.6799");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015587, 0.018413, 0.025452, 0.043155, 0.089178, 0.21119, 0.53666", \
                        "0.019703, 0.022349, 0.029263, 0.046956, 0.092991, 0.21503, 0.54042", \
                        "0.025964, 0.029769, 0.038209, 0.056093, 0.10204, 0.22399, 0.54942", \
                        "0.031198, 0.036814, 0.049367, 0.074794, 0.12343, 0.24503, 0.57022", \
                        "0.030649, 0.038853, 0.057413, 0.095164, 0.16562, 0.29456, 0.61878", \
                        "0.012064, 0.023800, 0.050853, 0.10669, 0.21111, 0.39555, 0.73295", \
                        "-0.053706, -0.037224, 0.0012257, 0.082295, 0.23628, 0.50914, 0.97881");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047443, 0.062546, 0.10272, 0.21018, 0.49645, 1.2609, 3.3023", \
                        "0.047508, 0.062478, 0.10282, 0.21013, 0.49647, 1.2609, 3.3023", \
                        "0.048506, 0.062965, 0.10276, 0.21017, 0.49647, 1.2610, 3.3025", \
                        "0.060951, 0.072791, 0.10817, 0.21051, 0.49628, 1.2608, 3.3023", \
                        "0.082853, 0.096799, 0.13263, 0.22494, 0.49750, 1.2608, 3.3025", \
                        "0.12130, 0.13625, 0.17509, 0.27529, 0.52739, 1.2618, 3.3023", \
                        "0.20234, 0.21805, 0.25942, 0.36751, 0.63783, 1.3202, 3.3026");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013171, 0.016537, 0.025332, 0.048409, 0.11010, 0.27505, 0.71540", \
                        "0.014361, 0.017243, 0.025358, 0.048391, 0.11014, 0.27500, 0.71534", \
                        "0.021377, 0.024113, 0.030547, 0.050115, 0.11015, 0.27503, 0.71540", \
                        "0.034186, 0.038085, 0.046875, 0.065473, 0.11538, 0.27508, 0.71540", \
                        "0.058187, 0.063820, 0.076350, 0.10203, 0.15248, 0.28624, 0.71564", \
                        "0.10481, 0.11337, 0.13183, 0.16831, 0.23755, 0.36856, 0.73432", \
                        "0.19919, 0.21256, 0.24061, 0.29447, 0.39178, 0.57081, 0.91043");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012823, 0.014506, 0.018902, 0.030358, 0.060713, 0.14149, 0.35688", \
                        "0.012587, 0.014261, 0.018676, 0.030208, 0.060628, 0.14146, 0.35687", \
                        "0.012393, 0.014035, 0.018417, 0.029957, 0.060463, 0.14138, 0.35684", \
                        "0.012512, 0.014105, 0.018366, 0.029799, 0.060254, 0.14124, 0.35675", \
                        "0.014338, 0.015748, 0.019686, 0.030626, 0.060578, 0.14127, 0.35677", \
                        "0.020326, 0.021474, 0.024885, 0.034939, 0.063581, 0.14288, 0.35746", \
                        "0.035744, 0.036508, 0.039052, 0.047598, 0.074133, 0.15048, 0.36180");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00078274, -0.00078728, -0.0049844, -0.016307, -0.046556, -0.12724, -0.34281", \
                        "0.00061038, -0.00093085, -0.0051389, -0.016429, -0.046631, -0.12739, -0.34287", \
                        "0.00055991, -0.0010103, -0.0052182, -0.016488, -0.046666, -0.12734, -0.34292", \
                        "0.0010003, -0.00064366, -0.0049441, -0.016323, -0.046596, -0.12734, -0.34289", \
                        "0.0030843, 0.0013016, -0.0033077, -0.015150, -0.045890, -0.12697, -0.34274", \
                        "0.0092896, 0.0073107, 0.0022329, -0.010569, -0.042705, -0.12512, -0.34179", \
                        "0.025081, 0.022875, 0.017212, 0.0030685, -0.031623, -0.11765, -0.33759");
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
                    values ("0.054193, 0.065449, 0.094635, 0.17073, 0.37181, 0.90716, 2.3361", \
                        "0.056675, 0.067843, 0.097132, 0.17365, 0.37522, 0.91089, 2.3400", \
                        "0.063058, 0.074074, 0.10310, 0.17962, 0.38171, 0.91788, 2.3473", \
                        "0.074466, 0.087352, 0.11780, 0.19367, 0.39557, 0.93222, 2.3621", \
                        "0.097581, 0.11266, 0.14877, 0.23143, 0.43105, 0.96618, 2.3958", \
                        "0.14983, 0.16811, 0.21105, 0.30817, 0.52414, 1.0527, 2.4771", \
                        "0.25562, 0.27932, 0.33411, 0.45313, 0.70966, 1.2719, 2.6799");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015587, 0.018413, 0.025452, 0.043155, 0.089178, 0.21119, 0.53666", \
                        "0.019703, 0.022349, 0.029263, 0.046956, 0.092991, 0.21503, 0.54042", \
                        "0.025964, 0.029769, 0.038209, 0.056093, 0.10204, 0.22399, 0.54942", \
                        "0.031198, 0.036814, 0.049367, 0.074794, 0.12343, 0.24503, 0.57022", \
                        "0.030649, 0.038853, 0.057413, 0.095164, 0.16562, 0.29456, 0.61878", \
                        "0.012064, 0.023800, 0.050853, 0.10669, 0.21111, 0.39555, 0.73295", \
                        "-0.053706, -0.037224, 0.0012257, 0.082295, 0.23628, 0.50914, 0.97881");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047443, 0.062546, 0.10272, 0.21018, 0.49645, 1.2609, 3.3023", \
                        "0.047508, 0.062478, 0.10282, 0.21013, 0.49647, 1.2609, 3.3023", \
                        "0.048506, 0.062965, 0.10276, 0.21017, 0.49647, 1.2610, 3.3025", \
                        "0.060951, 0.072791, 0.10817, 0.21051, 0.49628, 1.2608, 3.3023", \
                        "0.082853, 0.096799, 0.13263, 0.22494, 0.49750, 1.2608, 3.3025", \
                        "0.12130, 0.13625, 0.17509, 0.27529, 0.52739, 1.2618, 3.3023", \
                        "0.20234, 0.21805, 0.25942, 0.36751, 0.63783, 1.3202, 3.3026");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013171, 0.016537, 0.025332, 0.048409, 0.11010, 0.27505, 0.71540", \
                        "0.014361, 0.017243, 0.025358, 0.048391, 0.11014, 0.27500, 0.71534", \
                        "0.021377, 0.024113, 0.030547, 0.050115, 0.11015, 0.27503, 0.71540", \
                        "0.034186, 0.038085, 0.046875, 0.065473, 0.11538, 0.27508, 0.71540", \
                        "0.058187, 0.063820, 0.076350, 0.10203, 0.15248, 0.28624, 0.71564", \
                        "0.10481, 0.11337, 0.13183, 0.16831, 0.23755, 0.36856, 0.73432", \
                        "0.19919, 0.21256, 0.24061, 0.29447, 0.39178, 0.57081, 0.91043");
                }
            }
        }
    }
}
