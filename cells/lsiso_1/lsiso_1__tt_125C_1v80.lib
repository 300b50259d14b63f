/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_125C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
        cell_leakage_power : 0.30457;
        leakage_power () {
            value : 0.29790;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.25427;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.34434;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.32178;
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
            capacitance : 0.0048459;
            rise_capacitance : 0.0048461;
            fall_capacitance : 0.0048456;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022468;
            rise_capacitance : 0.0022439;
            fall_capacitance : 0.0022497;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.062755;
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
                    values ("0.075817, 0.090740, 0.12830, 0.22439, 0.47673, 1.1481, 2.9399", \
                        "0.080182, 0.094976, 0.13254, 0.22886, 0.48136, 1.1529, 2.9447", \
                        "0.089238, 0.10394, 0.14145, 0.23813, 0.49119, 1.1630, 2.9550", \
                        "0.10486, 0.11937, 0.15659, 0.25323, 0.50680, 1.1791, 2.9714", \
                        "0.12788, 0.14233, 0.17930, 0.27563, 0.52931, 1.2022, 2.9949", \
                        "0.16085, 0.17549, 0.21207, 0.30730, 0.56050, 1.2336, 3.0268", \
                        "0.20476, 0.22087, 0.25761, 0.35106, 0.60211, 1.2743, 3.0676");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22587, 0.23370, 0.25065, 0.28462, 0.35384, 0.51437, 0.93241", \
                        "0.22611, 0.23387, 0.25081, 0.28477, 0.35402, 0.51458, 0.93262", \
                        "0.23451, 0.24223, 0.25911, 0.29305, 0.36229, 0.52285, 0.94099", \
                        "0.25874, 0.26648, 0.28333, 0.31724, 0.38648, 0.54704, 0.96515", \
                        "0.29929, 0.30702, 0.32386, 0.35776, 0.42702, 0.58763, 1.0058", \
                        "0.35905, 0.36683, 0.38379, 0.41797, 0.48775, 0.64907, 1.0673", \
                        "0.46442, 0.47226, 0.48940, 0.52392, 0.59419, 0.75598, 1.1756");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062088, 0.080796, 0.13057, 0.26368, 0.62023, 1.5736, 4.1189", \
                        "0.062094, 0.080824, 0.13061, 0.26349, 0.62030, 1.5736, 4.1188", \
                        "0.062140, 0.080871, 0.13062, 0.26354, 0.62037, 1.5735, 4.1190", \
                        "0.062683, 0.081241, 0.13063, 0.26374, 0.62039, 1.5735, 4.1190", \
                        "0.064809, 0.082891, 0.13180, 0.26411, 0.62043, 1.5736, 4.1189", \
                        "0.071439, 0.087451, 0.13388, 0.26484, 0.62093, 1.5736, 4.1190", \
                        "0.085729, 0.099379, 0.13977, 0.26568, 0.62130, 1.5742, 4.1192");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033835, 0.039081, 0.051572, 0.080513, 0.15278, 0.35294, 0.90971", \
                        "0.033858, 0.039100, 0.051599, 0.080542, 0.15276, 0.35297, 0.90997", \
                        "0.033868, 0.039110, 0.051625, 0.080558, 0.15279, 0.35302, 0.90986", \
                        "0.033849, 0.039160, 0.051633, 0.080518, 0.15282, 0.35302, 0.90998", \
                        "0.033896, 0.039169, 0.051661, 0.080581, 0.15279, 0.35304, 0.90994", \
                        "0.034240, 0.039533, 0.052135, 0.081258, 0.15395, 0.35376, 0.91000", \
                        "0.034850, 0.040179, 0.052888, 0.082106, 0.15461, 0.35493, 0.91173");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027191, 0.028660, 0.032459, 0.042281, 0.068146, 0.13695, 0.31941", \
                        "0.027056, 0.028526, 0.032337, 0.042175, 0.068067, 0.13688, 0.31935", \
                        "0.027146, 0.028599, 0.032404, 0.042270, 0.068236, 0.13707, 0.31957", \
                        "0.028180, 0.029593, 0.033350, 0.043224, 0.069224, 0.13814, 0.32067", \
                        "0.031536, 0.032906, 0.036598, 0.046412, 0.072430, 0.14142, 0.32407", \
                        "0.039833, 0.041146, 0.044737, 0.054425, 0.080376, 0.14939, 0.33229", \
                        "0.058608, 0.059869, 0.063331, 0.072816, 0.098534, 0.16746, 0.35073");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047062, 0.045794, 0.042420, 0.033052, 0.0074999, -0.061244, -0.24492", \
                        "0.045756, 0.044476, 0.041077, 0.031710, 0.0061274, -0.062571, -0.24624", \
                        "0.044728, 0.043450, 0.040037, 0.030679, 0.0050937, -0.063619, -0.24728", \
                        "0.044580, 0.043305, 0.039874, 0.030481, 0.0049068, -0.063794, -0.24748", \
                        "0.045525, 0.044248, 0.040810, 0.031425, 0.0058533, -0.062834, -0.24650", \
                        "0.048145, 0.046866, 0.043417, 0.034015, 0.0084500, -0.060232, -0.24385", \
                        "0.056032, 0.054744, 0.051272, 0.041881, 0.016320, -0.052365, -0.23601");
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
                    values ("0.075817, 0.090740, 0.12830, 0.22439, 0.47673, 1.1481, 2.9399", \
                        "0.080182, 0.094976, 0.13254, 0.22886, 0.48136, 1.1529, 2.9447", \
                        "0.089238, 0.10394, 0.14145, 0.23813, 0.49119, 1.1630, 2.9550", \
                        "0.10486, 0.11937, 0.15659, 0.25323, 0.50680, 1.1791, 2.9714", \
                        "0.12788, 0.14233, 0.17930, 0.27563, 0.52931, 1.2022, 2.9949", \
                        "0.16085, 0.17549, 0.21207, 0.30730, 0.56050, 1.2336, 3.0268", \
                        "0.20476, 0.22087, 0.25761, 0.35106, 0.60211, 1.2743, 3.0676");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22587, 0.23370, 0.25065, 0.28462, 0.35384, 0.51437, 0.93241", \
                        "0.22611, 0.23387, 0.25081, 0.28477, 0.35402, 0.51458, 0.93262", \
                        "0.23451, 0.24223, 0.25911, 0.29305, 0.36229, 0.52285, 0.94099", \
                        "0.25874, 0.26648, 0.28333, 0.31724, 0.38648, 0.54704, 0.96515", \
                        "0.29929, 0.30702, 0.32386, 0.35776, 0.42702, 0.58763, 1.0058", \
                        "0.35905, 0.36683, 0.38379, 0.41797, 0.48775, 0.64907, 1.0673", \
                        "0.46442, 0.47226, 0.48940, 0.52392, 0.59419, 0.75598, 1.1756");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062088, 0.080796, 0.13057, 0.26368, 0.62023, 1.5736, 4.1189", \
                        "0.062094, 0.080824, 0.13061, 0.26349, 0.62030, 1.5736, 4.1188", \
                        "0.062140, 0.080871, 0.13062, 0.26354, 0.62037, 1.5735, 4.1190", \
                        "0.062683, 0.081241, 0.13063, 0.26374, 0.62039, 1.5735, 4.1190", \
                        "0.064809, 0.082891, 0.13180, 0.26411, 0.62043, 1.5736, 4.1189", \
                        "0.071439, 0.087451, 0.13388, 0.26484, 0.62093, 1.5736, 4.1190", \
                        "0.085729, 0.099379, 0.13977, 0.26568, 0.62130, 1.5742, 4.1192");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033835, 0.039081, 0.051572, 0.080513, 0.15278, 0.35294, 0.90971", \
                        "0.033858, 0.039100, 0.051599, 0.080542, 0.15276, 0.35297, 0.90997", \
                        "0.033868, 0.039110, 0.051625, 0.080558, 0.15279, 0.35302, 0.90986", \
                        "0.033849, 0.039160, 0.051633, 0.080518, 0.15282, 0.35302, 0.90998", \
                        "0.033896, 0.039169, 0.051661, 0.080581, 0.15279, 0.35304, 0.90994", \
                        "0.034240, 0.039533, 0.052135, 0.081258, 0.15395, 0.35376, 0.91000", \
                        "0.034850, 0.040179, 0.052888, 0.082106, 0.15461, 0.35493, 0.91173");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068586, 0.082495, 0.11883, 0.21396, 0.46576, 1.1370, 2.9287", \
                        "0.072137, 0.086134, 0.12269, 0.21832, 0.47066, 1.1421, 2.9339", \
                        "0.081588, 0.095378, 0.13178, 0.22762, 0.48060, 1.1526, 2.9447", \
                        "0.10138, 0.11557, 0.15172, 0.24727, 0.50055, 1.1732, 2.9657", \
                        "0.13064, 0.14959, 0.19376, 0.29277, 0.54563, 1.2187, 3.0118", \
                        "0.18132, 0.20662, 0.26458, 0.38870, 0.65326, 1.3250, 3.1179", \
                        "0.28395, 0.31733, 0.39357, 0.55527, 0.88408, 1.5782, 3.3669");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020053, 0.023603, 0.032556, 0.055271, 0.11442, 0.27121, 0.68915", \
                        "0.024610, 0.028108, 0.037037, 0.059767, 0.11894, 0.27574, 0.69374", \
                        "0.034605, 0.038690, 0.047841, 0.070459, 0.12962, 0.28644, 0.70437", \
                        "0.047341, 0.053590, 0.067558, 0.095409, 0.15462, 0.31130, 0.72918", \
                        "0.059963, 0.069456, 0.090907, 0.13388, 0.21192, 0.36917, 0.78672", \
                        "0.064847, 0.079115, 0.11156, 0.17737, 0.29766, 0.50275, 0.92009", \
                        "0.041237, 0.062475, 0.11107, 0.21060, 0.39430, 0.70994, 1.2309");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060355, 0.079277, 0.12956, 0.26317, 0.62033, 1.5735, 4.1190", \
                        "0.060401, 0.079324, 0.12959, 0.26323, 0.62035, 1.5736, 4.1189", \
                        "0.060571, 0.079247, 0.12959, 0.26333, 0.62032, 1.5735, 4.1189", \
                        "0.066632, 0.083388, 0.13074, 0.26325, 0.62031, 1.5736, 4.1189", \
                        "0.091446, 0.10828, 0.14981, 0.26987, 0.62030, 1.5735, 4.1190", \
                        "0.13524, 0.15479, 0.20345, 0.31922, 0.63659, 1.5735, 4.1188", \
                        "0.20524, 0.22897, 0.28899, 0.42962, 0.74579, 1.6037, 4.1190");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016854, 0.021052, 0.032091, 0.061432, 0.13999, 0.34992, 0.91076", \
                        "0.016821, 0.020871, 0.031958, 0.061375, 0.13999, 0.34992, 0.91085", \
                        "0.022272, 0.025244, 0.034243, 0.061532, 0.13996, 0.34995, 0.91058", \
                        "0.035086, 0.039435, 0.049361, 0.071350, 0.14116, 0.34991, 0.91080", \
                        "0.057928, 0.064403, 0.078897, 0.10810, 0.16637, 0.35211, 0.91070", \
                        "0.099256, 0.10898, 0.13074, 0.17372, 0.25318, 0.40814, 0.91319", \
                        "0.17580, 0.19173, 0.22529, 0.28964, 0.40627, 0.61099, 1.0256");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010840, 0.012260, 0.015974, 0.025717, 0.051544, 0.12031, 0.30278", \
                        "0.010642, 0.012069, 0.015814, 0.025612, 0.051495, 0.12030, 0.30278", \
                        "0.010486, 0.011889, 0.015618, 0.025444, 0.051406, 0.12025, 0.30277", \
                        "0.010366, 0.011760, 0.015453, 0.025236, 0.051222, 0.12016, 0.30273", \
                        "0.010432, 0.011791, 0.015423, 0.025127, 0.051044, 0.12002, 0.30273", \
                        "0.011646, 0.012877, 0.016285, 0.025685, 0.051263, 0.12001, 0.30278", \
                        "0.015992, 0.017026, 0.020029, 0.028751, 0.053401, 0.12117, 0.30346");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00089826, -0.00046479, -0.0040687, -0.013719, -0.039460, -0.10823, -0.29190", \
                        "0.00075141, -0.00058166, -0.0041783, -0.013796, -0.039539, -0.10830, -0.29197", \
                        "0.00059966, -0.00072684, -0.0042916, -0.013884, -0.039599, -0.10835, -0.29202", \
                        "0.00052904, -0.00079886, -0.0043651, -0.013941, -0.039639, -0.10838, -0.29204", \
                        "0.00087060, -0.00050960, -0.0041677, -0.013829, -0.039584, -0.10836, -0.29203", \
                        "0.0024402, 0.00095725, -0.0029085, -0.012923, -0.039032, -0.10805, -0.29188", \
                        "0.0070354, 0.0054119, 0.0012196, -0.0094672, -0.036575, -0.10658, -0.29109");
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
                    values ("0.068586, 0.082495, 0.11883, 0.21396, 0.46576, 1.1370, 2.9287", \
                        "0.072137, 0.086134, 0.12269, 0.21832, 0.47066, 1.1421, 2.9339", \
                        "0.081588, 0.095378, 0.13178, 0.22762, 0.48060, 1.1526, 2.9447", \
                        "0.10138, 0.11557, 0.15172, 0.24727, 0.50055, 1.1732, 2.9657", \
                        "0.13064, 0.14959, 0.19376, 0.29277, 0.54563, 1.2187, 3.0118", \
                        "0.18132, 0.20662, 0.26458, 0.38870, 0.65326, 1.3250, 3.1179", \
                        "0.28395, 0.31733, 0.39357, 0.55527, 0.88408, 1.5782, 3.3669");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020053, 0.023603, 0.032556, 0.055271, 0.11442, 0.27121, 0.68915", \
                        "0.024610, 0.028108, 0.037037, 0.059767, 0.11894, 0.27574, 0.69374", \
                        "0.034605, 0.038690, 0.047841, 0.070459, 0.12962, 0.28644, 0.70437", \
                        "0.047341, 0.053590, 0.067558, 0.095409, 0.15462, 0.31130, 0.72918", \
                        "0.059963, 0.069456, 0.090907, 0.13388, 0.21192, 0.36917, 0.78672", \
                        "0.064847, 0.079115, 0.11156, 0.17737, 0.29766, 0.50275, 0.92009", \
                        "0.041237, 0.062475, 0.11107, 0.21060, 0.39430, 0.70994, 1.2309");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060355, 0.079277, 0.12956, 0.26317, 0.62033, 1.5735, 4.1190", \
                        "0.060401, 0.079324, 0.12959, 0.26323, 0.62035, 1.5736, 4.1189", \
                        "0.060571, 0.079247, 0.12959, 0.26333, 0.62032, 1.5735, 4.1189", \
                        "0.066632, 0.083388, 0.13074, 0.26325, 0.62031, 1.5736, 4.1189", \
                        "0.091446, 0.10828, 0.14981, 0.26987, 0.62030, 1.5735, 4.1190", \
                        "0.13524, 0.15479, 0.20345, 0.31922, 0.63659, 1.5735, 4.1188", \
                        "0.20524, 0.22897, 0.28899, 0.42962, 0.74579, 1.6037, 4.1190");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016854, 0.021052, 0.032091, 0.061432, 0.13999, 0.34992, 0.91076", \
                        "0.016821, 0.020871, 0.031958, 0.061375, 0.13999, 0.34992, 0.91085", \
                        "0.022272, 0.025244, 0.034243, 0.061532, 0.13996, 0.34995, 0.91058", \
                        "0.035086, 0.039435, 0.049361, 0.071350, 0.14116, 0.34991, 0.91080", \
                        "0.057928, 0.064403, 0.078897, 0.10810, 0.16637, 0.35211, 0.91070", \
                        "0.099256, 0.10898, 0.13074, 0.17372, 0.25318, 0.40814, 0.91319", \
                        "0.17580, 0.19173, 0.22529, 0.28964, 0.40627, 0.61099, 1.0256");
                }
            }
        }
    }
}
