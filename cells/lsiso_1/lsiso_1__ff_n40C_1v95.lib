/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_n40C_1v95") {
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
    nom_temperature : -40.000;
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95";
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
        cell_leakage_power : 0.039754;
        leakage_power () {
            value : 0.037070;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.037070;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.041567;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.043312;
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
            capacitance : 0.0048432;
            rise_capacitance : 0.0048457;
            fall_capacitance : 0.0048407;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022388;
            rise_capacitance : 0.0022349;
            fall_capacitance : 0.0022426;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.072122;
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
                    values ("0.067400, 0.080355, 0.11377, 0.20007, 0.42651, 1.0283, 2.6341", \
                        "0.070805, 0.083616, 0.11701, 0.20359, 0.43049, 1.0326, 2.6385", \
                        "0.077189, 0.089814, 0.12302, 0.20975, 0.43716, 1.0397, 2.6458", \
                        "0.086123, 0.098653, 0.13157, 0.21807, 0.44583, 1.0490, 2.6555", \
                        "0.097000, 0.10933, 0.14182, 0.22796, 0.45553, 1.0593, 2.6663", \
                        "0.10747, 0.11962, 0.15143, 0.23657, 0.46358, 1.0673, 2.6750", \
                        "0.10855, 0.12120, 0.15225, 0.23592, 0.46130, 1.0642, 2.6721");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17332, 0.17850, 0.18979, 0.21229, 0.25731, 0.35825, 0.61662", \
                        "0.17510, 0.18025, 0.19152, 0.21399, 0.25903, 0.35997, 0.61838", \
                        "0.18546, 0.19058, 0.20183, 0.22429, 0.26931, 0.37026, 0.62867", \
                        "0.21124, 0.21639, 0.22761, 0.25006, 0.29509, 0.39602, 0.65424", \
                        "0.25569, 0.26081, 0.27206, 0.29452, 0.33956, 0.44048, 0.69892", \
                        "0.32850, 0.33366, 0.34493, 0.36750, 0.41277, 0.51424, 0.77298", \
                        "0.46639, 0.47155, 0.48285, 0.50547, 0.55073, 0.65204, 0.91113");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058361, 0.074840, 0.11893, 0.23713, 0.55209, 1.3933, 3.6396", \
                        "0.058388, 0.074900, 0.11899, 0.23699, 0.55198, 1.3933, 3.6396", \
                        "0.058393, 0.074877, 0.11906, 0.23697, 0.55199, 1.3933, 3.6395", \
                        "0.058928, 0.075283, 0.11916, 0.23705, 0.55200, 1.3933, 3.6395", \
                        "0.059774, 0.075846, 0.11966, 0.23745, 0.55214, 1.3932, 3.6395", \
                        "0.064622, 0.078773, 0.12038, 0.23760, 0.55256, 1.3933, 3.6398", \
                        "0.075978, 0.087525, 0.12401, 0.23790, 0.55268, 1.3935, 3.6397");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026961, 0.030275, 0.038029, 0.055903, 0.099478, 0.21833, 0.55243", \
                        "0.026990, 0.030294, 0.038037, 0.055913, 0.099482, 0.21834, 0.55245", \
                        "0.026987, 0.030277, 0.038067, 0.055937, 0.099468, 0.21834, 0.55245", \
                        "0.026995, 0.030307, 0.038083, 0.055950, 0.099495, 0.21831, 0.55243", \
                        "0.027127, 0.030419, 0.038166, 0.056003, 0.099526, 0.21834, 0.55246", \
                        "0.027145, 0.030526, 0.038336, 0.056241, 0.10003, 0.21919, 0.55274", \
                        "0.027297, 0.030611, 0.038401, 0.056325, 0.099971, 0.21901, 0.55368");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031213, 0.032962, 0.037451, 0.049025, 0.079437, 0.16025, 0.37545", \
                        "0.031149, 0.032866, 0.037359, 0.048964, 0.079448, 0.16030, 0.37552", \
                        "0.031313, 0.033018, 0.037480, 0.049108, 0.079668, 0.16058, 0.37584", \
                        "0.032638, 0.034310, 0.038730, 0.050343, 0.080941, 0.16195, 0.37729", \
                        "0.036465, 0.038098, 0.042448, 0.053989, 0.084573, 0.16566, 0.38109", \
                        "0.045730, 0.047306, 0.051553, 0.062982, 0.093466, 0.17457, 0.39017", \
                        "0.067075, 0.068586, 0.072714, 0.083962, 0.11426, 0.19527, 0.41104");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053989, 0.052553, 0.048626, 0.037675, 0.0076609, -0.072995, -0.28861", \
                        "0.052669, 0.051229, 0.047279, 0.036301, 0.0062957, -0.074351, -0.28991", \
                        "0.051811, 0.050376, 0.046407, 0.035419, 0.0053941, -0.075232, -0.29072", \
                        "0.051944, 0.050489, 0.046512, 0.035506, 0.0054931, -0.075137, -0.29070", \
                        "0.053028, 0.051570, 0.047589, 0.036582, 0.0065995, -0.074037, -0.28960", \
                        "0.055722, 0.054266, 0.050269, 0.039263, 0.0092656, -0.071353, -0.28687", \
                        "0.062415, 0.060941, 0.056936, 0.045952, 0.015958, -0.064651, -0.28016");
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
                    values ("0.067400, 0.080355, 0.11377, 0.20007, 0.42651, 1.0283, 2.6341", \
                        "0.070805, 0.083616, 0.11701, 0.20359, 0.43049, 1.0326, 2.6385", \
                        "0.077189, 0.089814, 0.12302, 0.20975, 0.43716, 1.0397, 2.6458", \
                        "0.086123, 0.098653, 0.13157, 0.21807, 0.44583, 1.0490, 2.6555", \
                        "0.097000, 0.10933, 0.14182, 0.22796, 0.45553, 1.0593, 2.6663", \
                        "0.10747, 0.11962, 0.15143, 0.23657, 0.46358, 1.0673, 2.6750", \
                        "0.10855, 0.12120, 0.15225, 0.23592, 0.46130, 1.0642, 2.6721");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17332, 0.17850, 0.18979, 0.21229, 0.25731, 0.35825, 0.61662", \
                        "0.17510, 0.18025, 0.19152, 0.21399, 0.25903, 0.35997, 0.61838", \
                        "0.18546, 0.19058, 0.20183, 0.22429, 0.26931, 0.37026, 0.62867", \
                        "0.21124, 0.21639, 0.22761, 0.25006, 0.29509, 0.39602, 0.65424", \
                        "0.25569, 0.26081, 0.27206, 0.29452, 0.33956, 0.44048, 0.69892", \
                        "0.32850, 0.33366, 0.34493, 0.36750, 0.41277, 0.51424, 0.77298", \
                        "0.46639, 0.47155, 0.48285, 0.50547, 0.55073, 0.65204, 0.91113");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058361, 0.074840, 0.11893, 0.23713, 0.55209, 1.3933, 3.6396", \
                        "0.058388, 0.074900, 0.11899, 0.23699, 0.55198, 1.3933, 3.6396", \
                        "0.058393, 0.074877, 0.11906, 0.23697, 0.55199, 1.3933, 3.6395", \
                        "0.058928, 0.075283, 0.11916, 0.23705, 0.55200, 1.3933, 3.6395", \
                        "0.059774, 0.075846, 0.11966, 0.23745, 0.55214, 1.3932, 3.6395", \
                        "0.064622, 0.078773, 0.12038, 0.23760, 0.55256, 1.3933, 3.6398", \
                        "0.075978, 0.087525, 0.12401, 0.23790, 0.55268, 1.3935, 3.6397");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026961, 0.030275, 0.038029, 0.055903, 0.099478, 0.21833, 0.55243", \
                        "0.026990, 0.030294, 0.038037, 0.055913, 0.099482, 0.21834, 0.55245", \
                        "0.026987, 0.030277, 0.038067, 0.055937, 0.099468, 0.21834, 0.55245", \
                        "0.026995, 0.030307, 0.038083, 0.055950, 0.099495, 0.21831, 0.55243", \
                        "0.027127, 0.030419, 0.038166, 0.056003, 0.099526, 0.21834, 0.55246", \
                        "0.027145, 0.030526, 0.038336, 0.056241, 0.10003, 0.21919, 0.55274", \
                        "0.027297, 0.030611, 0.038401, 0.056325, 0.099971, 0.21901, 0.55368");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063161, 0.075631, 0.10831, 0.19386, 0.41985, 1.0215, 2.6272", \
                        "0.067376, 0.079716, 0.11232, 0.19817, 0.42475, 1.0268, 2.6327", \
                        "0.078291, 0.090460, 0.12267, 0.20832, 0.43523, 1.0379, 2.6442", \
                        "0.10228, 0.11472, 0.14687, 0.23210, 0.45872, 1.0618, 2.6687", \
                        "0.14431, 0.16074, 0.19933, 0.28754, 0.51405, 1.1170, 2.7245", \
                        "0.21739, 0.24087, 0.29415, 0.40553, 0.64295, 1.2461, 2.8536", \
                        "0.36209, 0.39344, 0.46609, 0.61960, 0.91976, 1.5460, 3.1537");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013543, 0.015720, 0.021256, 0.035309, 0.071839, 0.16863, 0.42659", \
                        "0.018012, 0.020142, 0.025510, 0.039500, 0.076019, 0.17280, 0.43077", \
                        "0.024296, 0.027494, 0.034694, 0.049474, 0.085866, 0.18258, 0.44053", \
                        "0.029888, 0.034725, 0.045706, 0.067893, 0.10903, 0.20542, 0.46318", \
                        "0.029249, 0.036632, 0.053428, 0.087439, 0.14989, 0.25888, 0.51582", \
                        "0.0080043, 0.019138, 0.044651, 0.096676, 0.19242, 0.35699, 0.63888", \
                        "-0.071117, -0.054048, -0.015170, 0.064121, 0.21036, 0.46234, 0.88120");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057913, 0.074520, 0.11885, 0.23687, 0.55206, 1.3932, 3.6396", \
                        "0.057925, 0.074592, 0.11892, 0.23685, 0.55210, 1.3932, 3.6397", \
                        "0.058062, 0.074577, 0.11879, 0.23683, 0.55211, 1.3932, 3.6397", \
                        "0.063182, 0.078253, 0.12000, 0.23709, 0.55209, 1.3933, 3.6395", \
                        "0.084565, 0.098776, 0.13563, 0.24244, 0.55203, 1.3933, 3.6397", \
                        "0.12559, 0.14256, 0.18339, 0.28359, 0.56488, 1.3934, 3.6398", \
                        "0.19093, 0.21274, 0.26638, 0.38713, 0.65878, 1.4170, 3.6396");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010501, 0.013117, 0.019865, 0.037569, 0.084909, 0.21163, 0.55028", \
                        "0.012097, 0.014180, 0.020154, 0.037510, 0.084911, 0.21169, 0.55024", \
                        "0.018490, 0.020755, 0.025899, 0.040088, 0.084906, 0.21169, 0.55026", \
                        "0.029508, 0.032910, 0.040538, 0.056059, 0.092307, 0.21172, 0.55032", \
                        "0.048564, 0.053800, 0.065343, 0.088612, 0.13096, 0.22790, 0.55035", \
                        "0.082468, 0.090504, 0.10814, 0.14335, 0.20691, 0.31664, 0.58026", \
                        "0.14586, 0.15882, 0.18613, 0.23909, 0.33438, 0.49914, 0.77629");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012723, 0.014389, 0.018778, 0.030261, 0.060623, 0.14140, 0.35659", \
                        "0.012512, 0.014162, 0.018540, 0.030067, 0.060512, 0.14136, 0.35658", \
                        "0.012371, 0.014002, 0.018332, 0.029827, 0.060320, 0.14126, 0.35654", \
                        "0.012283, 0.013897, 0.018197, 0.029632, 0.060080, 0.14108, 0.35646", \
                        "0.012247, 0.013848, 0.018125, 0.029508, 0.059881, 0.14083, 0.35631", \
                        "0.012742, 0.014273, 0.018431, 0.029676, 0.059886, 0.14069, 0.35615", \
                        "0.015272, 0.016613, 0.020428, 0.031184, 0.060828, 0.14114, 0.35627");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0011489, -0.00042578, -0.0046580, -0.015976, -0.046200, -0.12691, -0.34248", \
                        "0.0010100, -0.00055852, -0.0047730, -0.016069, -0.046282, -0.12696, -0.34256", \
                        "0.00084164, -0.00071486, -0.0049024, -0.016162, -0.046346, -0.12705, -0.34260", \
                        "0.00069363, -0.00086064, -0.0050306, -0.016261, -0.046411, -0.12708, -0.34266", \
                        "0.00080064, -0.00079423, -0.0050282, -0.016293, -0.046441, -0.12710, -0.34264", \
                        "0.0017643, 0.000085369, -0.0043289, -0.015863, -0.046230, -0.12700, -0.34260", \
                        "0.0049129, 0.0031079, -0.0015984, -0.013711, -0.044868, -0.12628, -0.34223");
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
                    values ("0.063161, 0.075631, 0.10831, 0.19386, 0.41985, 1.0215, 2.6272", \
                        "0.067376, 0.079716, 0.11232, 0.19817, 0.42475, 1.0268, 2.6327", \
                        "0.078291, 0.090460, 0.12267, 0.20832, 0.43523, 1.0379, 2.6442", \
                        "0.10228, 0.11472, 0.14687, 0.23210, 0.45872, 1.0618, 2.6687", \
                        "0.14431, 0.16074, 0.19933, 0.28754, 0.51405, 1.1170, 2.7245", \
                        "0.21739, 0.24087, 0.29415, 0.40553, 0.64295, 1.2461, 2.8536", \
                        "0.36209, 0.39344, 0.46609, 0.61960, 0.91976, 1.5460, 3.1537");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013543, 0.015720, 0.021256, 0.035309, 0.071839, 0.16863, 0.42659", \
                        "0.018012, 0.020142, 0.025510, 0.039500, 0.076019, 0.17280, 0.43077", \
                        "0.024296, 0.027494, 0.034694, 0.049474, 0.085866, 0.18258, 0.44053", \
                        "0.029888, 0.034725, 0.045706, 0.067893, 0.10903, 0.20542, 0.46318", \
                        "0.029249, 0.036632, 0.053428, 0.087439, 0.14989, 0.25888, 0.51582", \
                        "0.0080043, 0.019138, 0.044651, 0.096676, 0.19242, 0.35699, 0.63888", \
                        "-0.071117, -0.054048, -0.015170, 0.064121, 0.21036, 0.46234, 0.88120");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057913, 0.074520, 0.11885, 0.23687, 0.55206, 1.3932, 3.6396", \
                        "0.057925, 0.074592, 0.11892, 0.23685, 0.55210, 1.3932, 3.6397", \
                        "0.058062, 0.074577, 0.11879, 0.23683, 0.55211, 1.3932, 3.6397", \
                        "0.063182, 0.078253, 0.12000, 0.23709, 0.55209, 1.3933, 3.6395", \
                        "0.084565, 0.098776, 0.13563, 0.24244, 0.55203, 1.3933, 3.6397", \
                        "0.12559, 0.14256, 0.18339, 0.28359, 0.56488, 1.3934, 3.6398", \
                        "0.19093, 0.21274, 0.26638, 0.38713, 0.65878, 1.4170, 3.6396");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010501, 0.013117, 0.019865, 0.037569, 0.084909, 0.21163, 0.55028", \
                        "0.012097, 0.014180, 0.020154, 0.037510, 0.084911, 0.21169, 0.55024", \
                        "0.018490, 0.020755, 0.025899, 0.040088, 0.084906, 0.21169, 0.55026", \
                        "0.029508, 0.032910, 0.040538, 0.056059, 0.092307, 0.21172, 0.55032", \
                        "0.048564, 0.053800, 0.065343, 0.088612, 0.13096, 0.22790, 0.55035", \
                        "0.082468, 0.090504, 0.10814, 0.14335, 0.20691, 0.31664, 0.58026", \
                        "0.14586, 0.15882, 0.18613, 0.23909, 0.33438, 0.49914, 0.77629");
                }
            }
        }
    }
}
