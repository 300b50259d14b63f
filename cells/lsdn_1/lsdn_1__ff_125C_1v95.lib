/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_125C_1v95") {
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 1.9583;
        leakage_power () {
            value : 1.9583;
            when : "!A";
        }
        leakage_power () {
            value : 1.9583;
            when : "A";
        }
        is_level_shifter : true;
        level_shifter_type : "HL";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0023292;
            rise_capacitance : 0.0023293;
            fall_capacitance : 0.0023291;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.16179;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046519, 0.052974, 0.068815, 0.10898, 0.21451, 0.49527, 1.2446", \
                        "0.049755, 0.056177, 0.071975, 0.11216, 0.21769, 0.49851, 1.2478", \
                        "0.057619, 0.063940, 0.079590, 0.11973, 0.22543, 0.50625, 1.2557", \
                        "0.068614, 0.075237, 0.091096, 0.13126, 0.23692, 0.51782, 1.2673", \
                        "0.080558, 0.088049, 0.10476, 0.14497, 0.25074, 0.53168, 1.2811", \
                        "0.088500, 0.097470, 0.11713, 0.15943, 0.26588, 0.54709, 1.2965", \
                        "0.080074, 0.090753, 0.11475, 0.16444, 0.27553, 0.56149, 1.3114");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053982, 0.059260, 0.071192, 0.098741, 0.16878, 0.35470, 0.85083", \
                        "0.057157, 0.062414, 0.074322, 0.10189, 0.17194, 0.35785, 0.85398", \
                        "0.066051, 0.071248, 0.083112, 0.11070, 0.18084, 0.36685, 0.86302", \
                        "0.082813, 0.088436, 0.10097, 0.12903, 0.19918, 0.38519, 0.88133", \
                        "0.10767, 0.11399, 0.12776, 0.15723, 0.22824, 0.41437, 0.91046", \
                        "0.14834, 0.15589, 0.17198, 0.20460, 0.27691, 0.46357, 0.95986", \
                        "0.21623, 0.22565, 0.24571, 0.28579, 0.36617, 0.55654, 1.0535");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019401, 0.026442, 0.046007, 0.10005, 0.24587, 0.63552, 1.6754", \
                        "0.019460, 0.026484, 0.045961, 0.10005, 0.24604, 0.63569, 1.6757", \
                        "0.019879, 0.026800, 0.046118, 0.10012, 0.24599, 0.63570, 1.6757", \
                        "0.022559, 0.029044, 0.047566, 0.10052, 0.24596, 0.63569, 1.6758", \
                        "0.027516, 0.033972, 0.051099, 0.10199, 0.24665, 0.63546, 1.6756", \
                        "0.035912, 0.043363, 0.060739, 0.10831, 0.24947, 0.63683, 1.6754", \
                        "0.050245, 0.058948, 0.079649, 0.12656, 0.26241, 0.64512, 1.6774");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015617, 0.020326, 0.032491, 0.065934, 0.15921, 0.41112, 1.0849", \
                        "0.015657, 0.020353, 0.032514, 0.065924, 0.15922, 0.41129, 1.0850", \
                        "0.015834, 0.020529, 0.032649, 0.065994, 0.15917, 0.41141, 1.0847", \
                        "0.018578, 0.023227, 0.034958, 0.067052, 0.15926, 0.41143, 1.0850", \
                        "0.022965, 0.027788, 0.039334, 0.070356, 0.16090, 0.41159, 1.0849", \
                        "0.030777, 0.036073, 0.048199, 0.077711, 0.16401, 0.41313, 1.0850", \
                        "0.045804, 0.052029, 0.066115, 0.097276, 0.17909, 0.41942, 1.0869");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0077099, 0.0092755, 0.014029, 0.025405, 0.055881, 0.13653, 0.35215", \
                        "0.0074371, 0.0091376, 0.013580, 0.025118, 0.055433, 0.13626, 0.35188", \
                        "0.0073395, 0.0089867, 0.013383, 0.024914, 0.055311, 0.13613, 0.35176", \
                        "0.0080699, 0.0096549, 0.013953, 0.025443, 0.055845, 0.13669, 0.35234", \
                        "0.011067, 0.012584, 0.016757, 0.028101, 0.058446, 0.13930, 0.35498", \
                        "0.019663, 0.021075, 0.025063, 0.036138, 0.066270, 0.14704, 0.36275", \
                        "0.041269, 0.042467, 0.046147, 0.056788, 0.086409, 0.16678, 0.38234");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014916, 0.013455, 0.0094340, -0.0016647, -0.031764, -0.11244, -0.32800", \
                        "0.014701, 0.013225, 0.0091964, -0.0018991, -0.031986, -0.11263, -0.32821", \
                        "0.014715, 0.013209, 0.0091500, -0.0019240, -0.031985, -0.11261, -0.32809", \
                        "0.015676, 0.014108, 0.0099616, -0.0011580, -0.031185, -0.11178, -0.32723", \
                        "0.018764, 0.017101, 0.012837, 0.0016066, -0.028428, -0.10899, -0.32449", \
                        "0.027187, 0.025366, 0.020868, 0.0094209, -0.020767, -0.10137, -0.31679", \
                        "0.048419, 0.046384, 0.041453, 0.029496, -0.0010874, -0.081894, -0.29743");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "";
                sdf_cond : "";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046519, 0.052974, 0.068815, 0.10898, 0.21451, 0.49527, 1.2446", \
                        "0.049755, 0.056177, 0.071975, 0.11216, 0.21769, 0.49851, 1.2478", \
                        "0.057619, 0.063940, 0.079590, 0.11973, 0.22543, 0.50625, 1.2557", \
                        "0.068614, 0.075237, 0.091096, 0.13126, 0.23692, 0.51782, 1.2673", \
                        "0.080558, 0.088049, 0.10476, 0.14497, 0.25074, 0.53168, 1.2811", \
                        "0.088500, 0.097470, 0.11713, 0.15943, 0.26588, 0.54709, 1.2965", \
                        "0.080074, 0.090753, 0.11475, 0.16444, 0.27553, 0.56149, 1.3114");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053982, 0.059260, 0.071192, 0.098741, 0.16878, 0.35470, 0.85083", \
                        "0.057157, 0.062414, 0.074322, 0.10189, 0.17194, 0.35785, 0.85398", \
                        "0.066051, 0.071248, 0.083112, 0.11070, 0.18084, 0.36685, 0.86302", \
                        "0.082813, 0.088436, 0.10097, 0.12903, 0.19918, 0.38519, 0.88133", \
                        "0.10767, 0.11399, 0.12776, 0.15723, 0.22824, 0.41437, 0.91046", \
                        "0.14834, 0.15589, 0.17198, 0.20460, 0.27691, 0.46357, 0.95986", \
                        "0.21623, 0.22565, 0.24571, 0.28579, 0.36617, 0.55654, 1.0535");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019401, 0.026442, 0.046007, 0.10005, 0.24587, 0.63552, 1.6754", \
                        "0.019460, 0.026484, 0.045961, 0.10005, 0.24604, 0.63569, 1.6757", \
                        "0.019879, 0.026800, 0.046118, 0.10012, 0.24599, 0.63570, 1.6757", \
                        "0.022559, 0.029044, 0.047566, 0.10052, 0.24596, 0.63569, 1.6758", \
                        "0.027516, 0.033972, 0.051099, 0.10199, 0.24665, 0.63546, 1.6756", \
                        "0.035912, 0.043363, 0.060739, 0.10831, 0.24947, 0.63683, 1.6754", \
                        "0.050245, 0.058948, 0.079649, 0.12656, 0.26241, 0.64512, 1.6774");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015617, 0.020326, 0.032491, 0.065934, 0.15921, 0.41112, 1.0849", \
                        "0.015657, 0.020353, 0.032514, 0.065924, 0.15922, 0.41129, 1.0850", \
                        "0.015834, 0.020529, 0.032649, 0.065994, 0.15917, 0.41141, 1.0847", \
                        "0.018578, 0.023227, 0.034958, 0.067052, 0.15926, 0.41143, 1.0850", \
                        "0.022965, 0.027788, 0.039334, 0.070356, 0.16090, 0.41159, 1.0849", \
                        "0.030777, 0.036073, 0.048199, 0.077711, 0.16401, 0.41313, 1.0850", \
                        "0.045804, 0.052029, 0.066115, 0.097276, 0.17909, 0.41942, 1.0869");
                }
            }
        }
    }
}
