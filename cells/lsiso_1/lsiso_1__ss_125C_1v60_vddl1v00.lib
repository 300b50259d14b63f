/* gatelabs standard cells at ss_125C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_125C_1v60_vddl1v00") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 0.11226;
        leakage_power () {
            value : 0.10497;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.10348;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.12390;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.11667;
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
            capacitance : 0.0044041;
            rise_capacitance : 0.0044053;
            fall_capacitance : 0.0044030;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022512;
            rise_capacitance : 0.0022461;
            fall_capacitance : 0.0022562;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.038164;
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
                    values ("0.28098, 0.30556, 0.36623, 0.52358, 0.93653, 2.0321, 4.9535", \
                        "0.28875, 0.31335, 0.37399, 0.53137, 0.94435, 2.0400, 4.9613", \
                        "0.30674, 0.33130, 0.39199, 0.54936, 0.96240, 2.0581, 4.9793", \
                        "0.34958, 0.37413, 0.43465, 0.59190, 1.0050, 2.1009, 5.0222", \
                        "0.45330, 0.47781, 0.53805, 0.69478, 1.1078, 2.2040, 5.1257", \
                        "0.70776, 0.73189, 0.79161, 0.94764, 1.3602, 2.4569, 5.3795", \
                        "1.3164, 1.3404, 1.3996, 1.5545, 1.9659, 3.0622, 5.9855");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.90222, 0.91340, 0.93804, 0.98799, 1.0902, 1.3266, 1.9404", \
                        "0.90626, 0.91758, 0.94223, 0.99218, 1.0944, 1.3308, 1.9447", \
                        "0.91809, 0.92933, 0.95403, 1.0040, 1.1062, 1.3426, 1.9565", \
                        "0.95179, 0.96310, 0.98767, 1.0376, 1.1397, 1.3762, 1.9901", \
                        "1.0418, 1.0530, 1.0776, 1.1274, 1.2294, 1.4657, 2.0793", \
                        "1.2633, 1.2745, 1.2990, 1.3488, 1.4510, 1.6873, 2.3007", \
                        "1.7874, 1.7986, 1.8232, 1.8730, 1.9754, 2.2118, 2.8254");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12738, 0.15197, 0.22316, 0.42804, 0.98714, 2.4826, 6.4765", \
                        "0.12733, 0.15169, 0.22303, 0.42804, 0.98716, 2.4826, 6.4764", \
                        "0.12726, 0.15153, 0.22312, 0.42804, 0.98718, 2.4826, 6.4764", \
                        "0.12738, 0.15171, 0.22303, 0.42801, 0.98710, 2.4826, 6.4765", \
                        "0.12732, 0.15174, 0.22304, 0.42805, 0.98718, 2.4826, 6.4765", \
                        "0.12699, 0.15144, 0.22333, 0.42820, 0.98718, 2.4826, 6.4764", \
                        "0.12958, 0.15347, 0.22402, 0.42848, 0.98734, 2.4827, 6.4766");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056824, 0.064019, 0.081845, 0.12450, 0.23284, 0.53192, 1.3619", \
                        "0.056715, 0.064004, 0.081888, 0.12446, 0.23283, 0.53185, 1.3619", \
                        "0.056798, 0.064054, 0.081863, 0.12448, 0.23283, 0.53211, 1.3614", \
                        "0.056824, 0.064106, 0.081875, 0.12449, 0.23286, 0.53202, 1.3617", \
                        "0.056828, 0.064147, 0.081871, 0.12448, 0.23285, 0.53195, 1.3617", \
                        "0.056837, 0.064080, 0.081882, 0.12456, 0.23286, 0.53195, 1.3618", \
                        "0.056857, 0.064037, 0.081919, 0.12453, 0.23291, 0.53185, 1.3622");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026076, 0.027163, 0.030089, 0.037846, 0.058351, 0.11160, 0.24314", \
                        "0.026014, 0.027101, 0.030023, 0.037784, 0.058288, 0.11155, 0.24310", \
                        "0.025946, 0.027032, 0.029959, 0.037719, 0.058230, 0.11150, 0.24308", \
                        "0.026052, 0.027140, 0.030051, 0.037811, 0.058328, 0.11163, 0.24327", \
                        "0.026845, 0.027929, 0.030820, 0.038571, 0.059078, 0.11244, 0.24424", \
                        "0.030277, 0.031345, 0.034216, 0.041914, 0.062402, 0.11586, 0.24793", \
                        "0.040911, 0.041973, 0.044822, 0.052459, 0.072889, 0.12641, 0.25895");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034923, 0.033929, 0.031242, 0.023859, 0.0036845, -0.050624, -0.19577", \
                        "0.034671, 0.033681, 0.030994, 0.023611, 0.0034322, -0.050870, -0.19601", \
                        "0.034237, 0.033248, 0.030563, 0.023180, 0.0030037, -0.051299, -0.19644", \
                        "0.033654, 0.032668, 0.029973, 0.022582, 0.0023909, -0.051896, -0.19702", \
                        "0.033056, 0.032063, 0.029368, 0.021965, 0.0017789, -0.052503, -0.19764", \
                        "0.032553, 0.031564, 0.028859, 0.021456, 0.0012783, -0.053000, -0.19813", \
                        "0.032257, 0.031256, 0.028562, 0.021157, 0.00099409, -0.053278, -0.19840");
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
                    values ("0.28098, 0.30556, 0.36623, 0.52358, 0.93653, 2.0321, 4.9535", \
                        "0.28875, 0.31335, 0.37399, 0.53137, 0.94435, 2.0400, 4.9613", \
                        "0.30674, 0.33130, 0.39199, 0.54936, 0.96240, 2.0581, 4.9793", \
                        "0.34958, 0.37413, 0.43465, 0.59190, 1.0050, 2.1009, 5.0222", \
                        "0.45330, 0.47781, 0.53805, 0.69478, 1.1078, 2.2040, 5.1257", \
                        "0.70776, 0.73189, 0.79161, 0.94764, 1.3602, 2.4569, 5.3795", \
                        "1.3164, 1.3404, 1.3996, 1.5545, 1.9659, 3.0622, 5.9855");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.90222, 0.91340, 0.93804, 0.98799, 1.0902, 1.3266, 1.9404", \
                        "0.90626, 0.91758, 0.94223, 0.99218, 1.0944, 1.3308, 1.9447", \
                        "0.91809, 0.92933, 0.95403, 1.0040, 1.1062, 1.3426, 1.9565", \
                        "0.95179, 0.96310, 0.98767, 1.0376, 1.1397, 1.3762, 1.9901", \
                        "1.0418, 1.0530, 1.0776, 1.1274, 1.2294, 1.4657, 2.0793", \
                        "1.2633, 1.2745, 1.2990, 1.3488, 1.4510, 1.6873, 2.3007", \
                        "1.7874, 1.7986, 1.8232, 1.8730, 1.9754, 2.2118, 2.8254");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12738, 0.15197, 0.22316, 0.42804, 0.98714, 2.4826, 6.4765", \
                        "0.12733, 0.15169, 0.22303, 0.42804, 0.98716, 2.4826, 6.4764", \
                        "0.12726, 0.15153, 0.22312, 0.42804, 0.98718, 2.4826, 6.4764", \
                        "0.12738, 0.15171, 0.22303, 0.42801, 0.98710, 2.4826, 6.4765", \
                        "0.12732, 0.15174, 0.22304, 0.42805, 0.98718, 2.4826, 6.4765", \
                        "0.12699, 0.15144, 0.22333, 0.42820, 0.98718, 2.4826, 6.4764", \
                        "0.12958, 0.15347, 0.22402, 0.42848, 0.98734, 2.4827, 6.4766");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056824, 0.064019, 0.081845, 0.12450, 0.23284, 0.53192, 1.3619", \
                        "0.056715, 0.064004, 0.081888, 0.12446, 0.23283, 0.53185, 1.3619", \
                        "0.056798, 0.064054, 0.081863, 0.12448, 0.23283, 0.53211, 1.3614", \
                        "0.056824, 0.064106, 0.081875, 0.12449, 0.23286, 0.53202, 1.3617", \
                        "0.056828, 0.064147, 0.081871, 0.12448, 0.23285, 0.53195, 1.3617", \
                        "0.056837, 0.064080, 0.081882, 0.12456, 0.23286, 0.53195, 1.3618", \
                        "0.056857, 0.064037, 0.081919, 0.12453, 0.23291, 0.53185, 1.3622");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12325, 0.14582, 0.20477, 0.35942, 0.76974, 1.8637, 4.7843", \
                        "0.12718, 0.15002, 0.20948, 0.36485, 0.77564, 1.8699, 4.7905", \
                        "0.13885, 0.16163, 0.22138, 0.37749, 0.78909, 1.8838, 4.8046", \
                        "0.16639, 0.18889, 0.24820, 0.40442, 0.81690, 1.9124, 4.8338", \
                        "0.22459, 0.24839, 0.30752, 0.46315, 0.87581, 1.9724, 4.8945", \
                        "0.32321, 0.35594, 0.43186, 0.59870, 1.0112, 2.1082, 5.0315", \
                        "0.47956, 0.53037, 0.64237, 0.86937, 1.3249, 2.4228, 5.3470");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030385, 0.035564, 0.048738, 0.082331, 0.16985, 0.40133, 1.0173", \
                        "0.035618, 0.040801, 0.053998, 0.087630, 0.17517, 0.40667, 1.0226", \
                        "0.048379, 0.053404, 0.066498, 0.10017, 0.18777, 0.41922, 1.0353", \
                        "0.073467, 0.080346, 0.095807, 0.12941, 0.21700, 0.44847, 1.0644", \
                        "0.10934, 0.12027, 0.14458, 0.19300, 0.28457, 0.51580, 1.1315", \
                        "0.15565, 0.17307, 0.21221, 0.28959, 0.42732, 0.67155, 1.2867", \
                        "0.20199, 0.23023, 0.29349, 0.41921, 0.64109, 1.0058, 1.6457");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10876, 0.13821, 0.21698, 0.42687, 0.98702, 2.4826, 6.4765", \
                        "0.10865, 0.13841, 0.21712, 0.42698, 0.98701, 2.4825, 6.4765", \
                        "0.10868, 0.13818, 0.21709, 0.42689, 0.98694, 2.4826, 6.4764", \
                        "0.10858, 0.13828, 0.21695, 0.42698, 0.98703, 2.4826, 6.4765", \
                        "0.12065, 0.14713, 0.22045, 0.42695, 0.98703, 2.4826, 6.4765", \
                        "0.16890, 0.19550, 0.26195, 0.44529, 0.98701, 2.4826, 6.4765", \
                        "0.27178, 0.30327, 0.37935, 0.55945, 1.0359, 2.4827, 6.4766");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027577, 0.033982, 0.050643, 0.095198, 0.21370, 0.52838, 1.3678", \
                        "0.027337, 0.033770, 0.050592, 0.095215, 0.21374, 0.52849, 1.3677", \
                        "0.028773, 0.034454, 0.050462, 0.095255, 0.21378, 0.52879, 1.3676", \
                        "0.041832, 0.046846, 0.059287, 0.097449, 0.21381, 0.52844, 1.3674", \
                        "0.068511, 0.075756, 0.091914, 0.12579, 0.22163, 0.52880, 1.3680", \
                        "0.11726, 0.12851, 0.15280, 0.20073, 0.29160, 0.54596, 1.3680", \
                        "0.20597, 0.22381, 0.26237, 0.33583, 0.46694, 0.70424, 1.3964");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0094875, 0.010591, 0.013493, 0.021155, 0.041525, 0.094875, 0.22708", \
                        "0.0093612, 0.010480, 0.013411, 0.021109, 0.041503, 0.094871, 0.22710", \
                        "0.0092278, 0.010341, 0.013284, 0.021022, 0.041459, 0.094863, 0.22715", \
                        "0.0091208, 0.010224, 0.013148, 0.020892, 0.041375, 0.094850, 0.22728", \
                        "0.0090515, 0.010139, 0.013042, 0.020755, 0.041246, 0.094837, 0.22761", \
                        "0.0090094, 0.010092, 0.012977, 0.020662, 0.041115, 0.094854, 0.22835", \
                        "0.0091735, 0.010228, 0.013060, 0.020681, 0.041067, 0.094989, 0.22994");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00073407, -0.00033219, -0.0031821, -0.010798, -0.031142, -0.085476, -0.23059", \
                        "0.00065956, -0.00040219, -0.0032456, -0.010855, -0.031195, -0.085529, -0.23065", \
                        "0.00055758, -0.00049535, -0.0033230, -0.010916, -0.031244, -0.085572, -0.23069", \
                        "0.00042470, -0.00061556, -0.0034212, -0.010984, -0.031289, -0.085603, -0.23071", \
                        "0.00031959, -0.00072548, -0.0035273, -0.011067, -0.031337, -0.085630, -0.23073", \
                        "0.00038246, -0.00068499, -0.0035277, -0.011101, -0.031375, -0.085651, -0.23074", \
                        "0.00092002, -0.00018912, -0.0031199, -0.010840, -0.031248, -0.085594, -0.23071");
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
                    values ("0.12325, 0.14582, 0.20477, 0.35942, 0.76974, 1.8637, 4.7843", \
                        "0.12718, 0.15002, 0.20948, 0.36485, 0.77564, 1.8699, 4.7905", \
                        "0.13885, 0.16163, 0.22138, 0.37749, 0.78909, 1.8838, 4.8046", \
                        "0.16639, 0.18889, 0.24820, 0.40442, 0.81690, 1.9124, 4.8338", \
                        "0.22459, 0.24839, 0.30752, 0.46315, 0.87581, 1.9724, 4.8945", \
                        "0.32321, 0.35594, 0.43186, 0.59870, 1.0112, 2.1082, 5.0315", \
                        "0.47956, 0.53037, 0.64237, 0.86937, 1.3249, 2.4228, 5.3470");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030385, 0.035564, 0.048738, 0.082331, 0.16985, 0.40133, 1.0173", \
                        "0.035618, 0.040801, 0.053998, 0.087630, 0.17517, 0.40667, 1.0226", \
                        "0.048379, 0.053404, 0.066498, 0.10017, 0.18777, 0.41922, 1.0353", \
                        "0.073467, 0.080346, 0.095807, 0.12941, 0.21700, 0.44847, 1.0644", \
                        "0.10934, 0.12027, 0.14458, 0.19300, 0.28457, 0.51580, 1.1315", \
                        "0.15565, 0.17307, 0.21221, 0.28959, 0.42732, 0.67155, 1.2867", \
                        "0.20199, 0.23023, 0.29349, 0.41921, 0.64109, 1.0058, 1.6457");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10876, 0.13821, 0.21698, 0.42687, 0.98702, 2.4826, 6.4765", \
                        "0.10865, 0.13841, 0.21712, 0.42698, 0.98701, 2.4825, 6.4765", \
                        "0.10868, 0.13818, 0.21709, 0.42689, 0.98694, 2.4826, 6.4764", \
                        "0.10858, 0.13828, 0.21695, 0.42698, 0.98703, 2.4826, 6.4765", \
                        "0.12065, 0.14713, 0.22045, 0.42695, 0.98703, 2.4826, 6.4765", \
                        "0.16890, 0.19550, 0.26195, 0.44529, 0.98701, 2.4826, 6.4765", \
                        "0.27178, 0.30327, 0.37935, 0.55945, 1.0359, 2.4827, 6.4766");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027577, 0.033982, 0.050643, 0.095198, 0.21370, 0.52838, 1.3678", \
                        "0.027337, 0.033770, 0.050592, 0.095215, 0.21374, 0.52849, 1.3677", \
                        "0.028773, 0.034454, 0.050462, 0.095255, 0.21378, 0.52879, 1.3676", \
                        "0.041832, 0.046846, 0.059287, 0.097449, 0.21381, 0.52844, 1.3674", \
                        "0.068511, 0.075756, 0.091914, 0.12579, 0.22163, 0.52880, 1.3680", \
                        "0.11726, 0.12851, 0.15280, 0.20073, 0.29160, 0.54596, 1.3680", \
                        "0.20597, 0.22381, 0.26237, 0.33583, 0.46694, 0.70424, 1.3964");
                }
            }
        }
    }
}
