/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__tt_027C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 0.011220;
        leakage_power () {
            value : 0.011401;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0091957;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.012500;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.011785;
            when : "A&SLEEP";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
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
            capacitance : 0.0019950;
            rise_capacitance : 0.0019949;
            fall_capacitance : 0.0019950;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0018970;
            rise_capacitance : 0.0018980;
            fall_capacitance : 0.0018959;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057760;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.099133, 0.11515, 0.15645, 0.26405, 0.54877, 1.3078, 3.3340", \
                        "0.10359, 0.11947, 0.16079, 0.26848, 0.55327, 1.3123, 3.3385", \
                        "0.11399, 0.12977, 0.17100, 0.27889, 0.56399, 1.3231, 3.3494", \
                        "0.13414, 0.14989, 0.19097, 0.29901, 0.58446, 1.3439, 3.3703", \
                        "0.16116, 0.17679, 0.21787, 0.32596, 0.61165, 1.3715, 3.3982", \
                        "0.19067, 0.20646, 0.24747, 0.35543, 0.64137, 1.4015, 3.4285", \
                        "0.20634, 0.22337, 0.26523, 0.37298, 0.65876, 1.4193, 3.4465");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079330, 0.084865, 0.098262, 0.13065, 0.21336, 0.43231, 1.0160", \
                        "0.084517, 0.090057, 0.10346, 0.13585, 0.21856, 0.43752, 1.0212", \
                        "0.097644, 0.10322, 0.11664, 0.14905, 0.23178, 0.45074, 1.0344", \
                        "0.12896, 0.13458, 0.14809, 0.18059, 0.26337, 0.48237, 1.0661", \
                        "0.18758, 0.19368, 0.20805, 0.24158, 0.32460, 0.54354, 1.1272", \
                        "0.28186, 0.28900, 0.30514, 0.34051, 0.42478, 0.64450, 1.2280", \
                        "0.43269, 0.44197, 0.46214, 0.50267, 0.58944, 0.80900, 1.3936");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056572, 0.077152, 0.13210, 0.27846, 0.66943, 1.7131, 4.5003", \
                        "0.056595, 0.077153, 0.13211, 0.27862, 0.66940, 1.7132, 4.5003", \
                        "0.056548, 0.077176, 0.13211, 0.27849, 0.66944, 1.7132, 4.5003", \
                        "0.056749, 0.077221, 0.13209, 0.27852, 0.66949, 1.7131, 4.5002", \
                        "0.057431, 0.077747, 0.13248, 0.27885, 0.66950, 1.7132, 4.5003", \
                        "0.059479, 0.079159, 0.13297, 0.27916, 0.66971, 1.7133, 4.5004", \
                        "0.066760, 0.084914, 0.13597, 0.27974, 0.67020, 1.7134, 4.5002");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024461, 0.030055, 0.044585, 0.083480, 0.19015, 0.47831, 1.2482", \
                        "0.024464, 0.030072, 0.044600, 0.083479, 0.19015, 0.47833, 1.2481", \
                        "0.024484, 0.030083, 0.044599, 0.083481, 0.19010, 0.47830, 1.2482", \
                        "0.024724, 0.030348, 0.044756, 0.083549, 0.19015, 0.47830, 1.2482", \
                        "0.028241, 0.033759, 0.047909, 0.085640, 0.19065, 0.47832, 1.2482", \
                        "0.036265, 0.041628, 0.055038, 0.090727, 0.19357, 0.47952, 1.2483", \
                        "0.050280, 0.056672, 0.070654, 0.10363, 0.19893, 0.48139, 1.2499");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0093734, 0.010820, 0.014551, 0.024288, 0.050099, 0.11886, 0.30081", \
                        "0.0092024, 0.010633, 0.014366, 0.024120, 0.049953, 0.11869, 0.30071", \
                        "0.0089260, 0.010342, 0.014067, 0.023843, 0.049693, 0.11847, 0.30046", \
                        "0.0086515, 0.010055, 0.013765, 0.023560, 0.049438, 0.11824, 0.30026", \
                        "0.0085291, 0.0099234, 0.013621, 0.023396, 0.049317, 0.11816, 0.30029", \
                        "0.0087523, 0.010138, 0.013818, 0.023579, 0.049496, 0.11839, 0.30078", \
                        "0.0097880, 0.011168, 0.014835, 0.024575, 0.050480, 0.11941, 0.30226");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013002, 0.011664, 0.0080787, -0.0015387, -0.027277, -0.096032, -0.27972", \
                        "0.012810, 0.011476, 0.0078924, -0.0017285, -0.027473, -0.096235, -0.27991", \
                        "0.012590, 0.011262, 0.0076922, -0.0019150, -0.027654, -0.096426, -0.28014", \
                        "0.012379, 0.011061, 0.0075059, -0.0020796, -0.027804, -0.096560, -0.28020", \
                        "0.012292, 0.010974, 0.0074369, -0.0021219, -0.027805, -0.096533, -0.28018", \
                        "0.012513, 0.011199, 0.0076602, -0.0018771, -0.027531, -0.096237, -0.27987", \
                        "0.013534, 0.012206, 0.0086521, -0.00088650, -0.026521, -0.095207, -0.27883");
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
                    values ("0.099133, 0.11515, 0.15645, 0.26405, 0.54877, 1.3078, 3.3340", \
                        "0.10359, 0.11947, 0.16079, 0.26848, 0.55327, 1.3123, 3.3385", \
                        "0.11399, 0.12977, 0.17100, 0.27889, 0.56399, 1.3231, 3.3494", \
                        "0.13414, 0.14989, 0.19097, 0.29901, 0.58446, 1.3439, 3.3703", \
                        "0.16116, 0.17679, 0.21787, 0.32596, 0.61165, 1.3715, 3.3982", \
                        "0.19067, 0.20646, 0.24747, 0.35543, 0.64137, 1.4015, 3.4285", \
                        "0.20634, 0.22337, 0.26523, 0.37298, 0.65876, 1.4193, 3.4465");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079330, 0.084865, 0.098262, 0.13065, 0.21336, 0.43231, 1.0160", \
                        "0.084517, 0.090057, 0.10346, 0.13585, 0.21856, 0.43752, 1.0212", \
                        "0.097644, 0.10322, 0.11664, 0.14905, 0.23178, 0.45074, 1.0344", \
                        "0.12896, 0.13458, 0.14809, 0.18059, 0.26337, 0.48237, 1.0661", \
                        "0.18758, 0.19368, 0.20805, 0.24158, 0.32460, 0.54354, 1.1272", \
                        "0.28186, 0.28900, 0.30514, 0.34051, 0.42478, 0.64450, 1.2280", \
                        "0.43269, 0.44197, 0.46214, 0.50267, 0.58944, 0.80900, 1.3936");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056572, 0.077152, 0.13210, 0.27846, 0.66943, 1.7131, 4.5003", \
                        "0.056595, 0.077153, 0.13211, 0.27862, 0.66940, 1.7132, 4.5003", \
                        "0.056548, 0.077176, 0.13211, 0.27849, 0.66944, 1.7132, 4.5003", \
                        "0.056749, 0.077221, 0.13209, 0.27852, 0.66949, 1.7131, 4.5002", \
                        "0.057431, 0.077747, 0.13248, 0.27885, 0.66950, 1.7132, 4.5003", \
                        "0.059479, 0.079159, 0.13297, 0.27916, 0.66971, 1.7133, 4.5004", \
                        "0.066760, 0.084914, 0.13597, 0.27974, 0.67020, 1.7134, 4.5002");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024461, 0.030055, 0.044585, 0.083480, 0.19015, 0.47831, 1.2482", \
                        "0.024464, 0.030072, 0.044600, 0.083479, 0.19015, 0.47833, 1.2481", \
                        "0.024484, 0.030083, 0.044599, 0.083481, 0.19010, 0.47830, 1.2482", \
                        "0.024724, 0.030348, 0.044756, 0.083549, 0.19015, 0.47830, 1.2482", \
                        "0.028241, 0.033759, 0.047909, 0.085640, 0.19065, 0.47832, 1.2482", \
                        "0.036265, 0.041628, 0.055038, 0.090727, 0.19357, 0.47952, 1.2483", \
                        "0.050280, 0.056672, 0.070654, 0.10363, 0.19893, 0.48139, 1.2499");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051317, 0.067076, 0.10806, 0.21531, 0.49993, 1.2589, 3.2852", \
                        "0.054834, 0.070727, 0.11208, 0.21990, 0.50492, 1.2641, 3.2904", \
                        "0.066173, 0.081879, 0.12300, 0.23120, 0.51680, 1.2764, 3.3029", \
                        "0.094977, 0.11052, 0.15101, 0.25885, 0.54487, 1.3050, 3.3319", \
                        "0.14402, 0.16803, 0.21811, 0.32569, 0.61102, 1.3715, 3.3989", \
                        "0.22218, 0.25866, 0.33543, 0.47954, 0.76695, 1.5262, 3.5537", \
                        "0.35354, 0.40691, 0.52207, 0.74226, 1.1257, 1.8874, 3.9125");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019489, 0.024003, 0.035740, 0.066556, 0.14848, 0.36700, 0.95029", \
                        "0.024144, 0.028736, 0.040583, 0.071538, 0.15355, 0.37204, 0.95545", \
                        "0.033487, 0.039359, 0.051759, 0.082813, 0.16492, 0.38352, 0.96692", \
                        "0.045330, 0.054586, 0.073644, 0.10902, 0.19118, 0.40972, 0.99311", \
                        "0.057044, 0.071670, 0.10187, 0.15724, 0.25206, 0.47031, 1.0536", \
                        "0.060883, 0.083856, 0.13145, 0.21864, 0.36593, 0.61139, 1.1936", \
                        "0.033641, 0.069747, 0.14444, 0.28180, 0.51351, 0.88889, 1.5187");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056268, 0.076997, 0.13205, 0.27862, 0.66941, 1.7132, 4.5003", \
                        "0.056149, 0.076928, 0.13205, 0.27862, 0.66948, 1.7132, 4.5003", \
                        "0.055606, 0.076699, 0.13202, 0.27849, 0.66945, 1.7132, 4.5003", \
                        "0.064891, 0.081799, 0.13212, 0.27863, 0.66940, 1.7132, 4.5002", \
                        "0.093588, 0.11229, 0.15322, 0.28175, 0.66936, 1.7132, 4.5004", \
                        "0.14279, 0.16825, 0.22326, 0.33502, 0.67584, 1.7131, 4.5004", \
                        "0.22120, 0.26070, 0.34312, 0.49730, 0.79433, 1.7210, 4.5004");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013859, 0.019527, 0.034646, 0.075024, 0.18297, 0.47118, 1.2407", \
                        "0.014075, 0.019510, 0.034626, 0.075028, 0.18296, 0.47126, 1.2409", \
                        "0.019549, 0.023596, 0.036199, 0.075058, 0.18298, 0.47120, 1.2408", \
                        "0.032095, 0.037898, 0.050294, 0.081091, 0.18300, 0.47123, 1.2409", \
                        "0.054478, 0.063286, 0.081450, 0.11646, 0.19807, 0.47124, 1.2410", \
                        "0.094345, 0.10795, 0.13600, 0.18836, 0.28088, 0.50086, 1.2410", \
                        "0.16567, 0.18732, 0.23163, 0.31210, 0.45008, 0.68680, 1.2918");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0074724, 0.0088927, 0.012598, 0.022314, 0.048119, 0.11687, 0.29887", \
                        "0.0073237, 0.0087375, 0.012474, 0.022241, 0.048086, 0.11686, 0.29887", \
                        "0.0071734, 0.0085927, 0.012312, 0.022125, 0.048033, 0.11686, 0.29887", \
                        "0.0071211, 0.0085016, 0.012182, 0.021959, 0.047900, 0.11677, 0.29889", \
                        "0.0071863, 0.0085382, 0.012165, 0.021859, 0.047757, 0.11668, 0.29888", \
                        "0.0075282, 0.0088387, 0.012383, 0.021955, 0.047717, 0.11657, 0.29893", \
                        "0.0085555, 0.0097884, 0.013202, 0.022573, 0.048056, 0.11667, 0.29915");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.00083675, -0.0021304, -0.0056825, -0.015291, -0.041034, -0.10981, -0.29344", \
                        "-0.00094793, -0.0021986, -0.0057114, -0.015273, -0.041014, -0.10981, -0.29353", \
                        "-0.0011454, -0.0023875, -0.0058309, -0.015323, -0.040981, -0.10974, -0.29332", \
                        "-0.0013648, -0.0026121, -0.0060454, -0.015455, -0.041058, -0.10975, -0.29342", \
                        "-0.0014387, -0.0027515, -0.0062497, -0.015666, -0.041175, -0.10981, -0.29344", \
                        "-0.0011746, -0.0025636, -0.0061944, -0.015774, -0.041326, -0.10990, -0.29348", \
                        "-0.00010780, -0.0016088, -0.0054550, -0.015357, -0.041223, -0.10992, -0.29350");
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
                    values ("0.051317, 0.067076, 0.10806, 0.21531, 0.49993, 1.2589, 3.2852", \
                        "0.054834, 0.070727, 0.11208, 0.21990, 0.50492, 1.2641, 3.2904", \
                        "0.066173, 0.081879, 0.12300, 0.23120, 0.51680, 1.2764, 3.3029", \
                        "0.094977, 0.11052, 0.15101, 0.25885, 0.54487, 1.3050, 3.3319", \
                        "0.14402, 0.16803, 0.21811, 0.32569, 0.61102, 1.3715, 3.3989", \
                        "0.22218, 0.25866, 0.33543, 0.47954, 0.76695, 1.5262, 3.5537", \
                        "0.35354, 0.40691, 0.52207, 0.74226, 1.1257, 1.8874, 3.9125");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019489, 0.024003, 0.035740, 0.066556, 0.14848, 0.36700, 0.95029", \
                        "0.024144, 0.028736, 0.040583, 0.071538, 0.15355, 0.37204, 0.95545", \
                        "0.033487, 0.039359, 0.051759, 0.082813, 0.16492, 0.38352, 0.96692", \
                        "0.045330, 0.054586, 0.073644, 0.10902, 0.19118, 0.40972, 0.99311", \
                        "0.057044, 0.071670, 0.10187, 0.15724, 0.25206, 0.47031, 1.0536", \
                        "0.060883, 0.083856, 0.13145, 0.21864, 0.36593, 0.61139, 1.1936", \
                        "0.033641, 0.069747, 0.14444, 0.28180, 0.51351, 0.88889, 1.5187");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056268, 0.076997, 0.13205, 0.27862, 0.66941, 1.7132, 4.5003", \
                        "0.056149, 0.076928, 0.13205, 0.27862, 0.66948, 1.7132, 4.5003", \
                        "0.055606, 0.076699, 0.13202, 0.27849, 0.66945, 1.7132, 4.5003", \
                        "0.064891, 0.081799, 0.13212, 0.27863, 0.66940, 1.7132, 4.5002", \
                        "0.093588, 0.11229, 0.15322, 0.28175, 0.66936, 1.7132, 4.5004", \
                        "0.14279, 0.16825, 0.22326, 0.33502, 0.67584, 1.7131, 4.5004", \
                        "0.22120, 0.26070, 0.34312, 0.49730, 0.79433, 1.7210, 4.5004");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013859, 0.019527, 0.034646, 0.075024, 0.18297, 0.47118, 1.2407", \
                        "0.014075, 0.019510, 0.034626, 0.075028, 0.18296, 0.47126, 1.2409", \
                        "0.019549, 0.023596, 0.036199, 0.075058, 0.18298, 0.47120, 1.2408", \
                        "0.032095, 0.037898, 0.050294, 0.081091, 0.18300, 0.47123, 1.2409", \
                        "0.054478, 0.063286, 0.081450, 0.11646, 0.19807, 0.47124, 1.2410", \
                        "0.094345, 0.10795, 0.13600, 0.18836, 0.28088, 0.50086, 1.2410", \
                        "0.16567, 0.18732, 0.23163, 0.31210, 0.45008, 0.68680, 1.2918");
                }
            }
        }
    }
}
