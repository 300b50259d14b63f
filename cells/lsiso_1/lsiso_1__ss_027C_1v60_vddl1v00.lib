/* gatelabs standard cells at ss_027C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_027C_1v60_vddl1v00") {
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
    operating_conditions ("ss_027C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v00";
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
        cell_leakage_power : 0.014079;
        leakage_power () {
            value : 0.012790;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.012790;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.014977;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.015759;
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
            capacitance : 0.0041680;
            rise_capacitance : 0.0041663;
            fall_capacitance : 0.0041696;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020525;
            rise_capacitance : 0.0020494;
            fall_capacitance : 0.0020555;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.034387;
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
                    values ("0.37459, 0.40409, 0.47610, 0.66507, 1.1634, 2.4857, 6.0101", \
                        "0.38201, 0.41145, 0.48356, 0.67250, 1.1709, 2.4932, 6.0175", \
                        "0.39992, 0.42930, 0.50140, 0.69035, 1.1887, 2.5111, 6.0354", \
                        "0.44376, 0.47329, 0.54535, 0.73414, 1.2324, 2.5550, 6.0793", \
                        "0.55125, 0.58071, 0.65253, 0.84098, 1.3388, 2.6615, 6.1864", \
                        "0.81548, 0.84463, 0.91609, 1.1037, 1.6010, 2.9240, 6.4497", \
                        "1.4650, 1.4940, 1.5651, 1.7520, 2.2482, 3.5711, 7.0978");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("2.6844, 2.6956, 2.7192, 2.7648, 2.8539, 3.0508, 3.5555", \
                        "2.6846, 2.6958, 2.7194, 2.7650, 2.8542, 3.0511, 3.5558", \
                        "2.6892, 2.7004, 2.7241, 2.7698, 2.8589, 3.0559, 3.5607", \
                        "2.7133, 2.7245, 2.7481, 2.7931, 2.8825, 3.0795, 3.5844", \
                        "2.7999, 2.8111, 2.8346, 2.8801, 2.9685, 3.1642, 3.6684", \
                        "3.0378, 3.0489, 3.0724, 3.1177, 3.2064, 3.4028, 3.9061", \
                        "3.6213, 3.6325, 3.6559, 3.7012, 3.7900, 3.9869, 4.4905");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13509, 0.15990, 0.23904, 0.47614, 1.1248, 2.8602, 7.4948", \
                        "0.13506, 0.16006, 0.23886, 0.47618, 1.1247, 2.8602, 7.4947", \
                        "0.13503, 0.15995, 0.23902, 0.47623, 1.1247, 2.8603, 7.4948", \
                        "0.13480, 0.15973, 0.23902, 0.47613, 1.1247, 2.8603, 7.4948", \
                        "0.13423, 0.15952, 0.23888, 0.47625, 1.1247, 2.8603, 7.4947", \
                        "0.13362, 0.15893, 0.23893, 0.47636, 1.1247, 2.8603, 7.4947", \
                        "0.13511, 0.15975, 0.23903, 0.47658, 1.1249, 2.8603, 7.4948");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051137, 0.057433, 0.072326, 0.10687, 0.19186, 0.42504, 1.0806", \
                        "0.051085, 0.057448, 0.072280, 0.10688, 0.19184, 0.42499, 1.0806", \
                        "0.051191, 0.057573, 0.072359, 0.10684, 0.19189, 0.42510, 1.0806", \
                        "0.051154, 0.057339, 0.072306, 0.10686, 0.19191, 0.42509, 1.0804", \
                        "0.051115, 0.057362, 0.072441, 0.10693, 0.19187, 0.42503, 1.0805", \
                        "0.051215, 0.057513, 0.072322, 0.10689, 0.19194, 0.42509, 1.0804", \
                        "0.051178, 0.057464, 0.072404, 0.10694, 0.19193, 0.42505, 1.0806");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032808, 0.033846, 0.036721, 0.044443, 0.064965, 0.11741, 0.23910", \
                        "0.032699, 0.033742, 0.036629, 0.044357, 0.064873, 0.11732, 0.23903", \
                        "0.032558, 0.033600, 0.036497, 0.044208, 0.064733, 0.11720, 0.23898", \
                        "0.032523, 0.033572, 0.036449, 0.044168, 0.064684, 0.11719, 0.23906", \
                        "0.033009, 0.034070, 0.036941, 0.044650, 0.065152, 0.11771, 0.23980", \
                        "0.035727, 0.036774, 0.039618, 0.047296, 0.067791, 0.12046, 0.24291", \
                        "0.045964, 0.047007, 0.049839, 0.057491, 0.077927, 0.13069, 0.25362");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063079, 0.062141, 0.059514, 0.052183, 0.032074, -0.022245, -0.16746", \
                        "0.062622, 0.061677, 0.059064, 0.051737, 0.031620, -0.022696, -0.16791", \
                        "0.061798, 0.060860, 0.058235, 0.050910, 0.030797, -0.023510, -0.16872", \
                        "0.060604, 0.059654, 0.057022, 0.049685, 0.029552, -0.024762, -0.16996", \
                        "0.059338, 0.058378, 0.055724, 0.048381, 0.028249, -0.026086, -0.17130", \
                        "0.058267, 0.057300, 0.054639, 0.047284, 0.027122, -0.027188, -0.17237", \
                        "0.057382, 0.056404, 0.053736, 0.046366, 0.026212, -0.028077, -0.17326");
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
                    values ("0.37459, 0.40409, 0.47610, 0.66507, 1.1634, 2.4857, 6.0101", \
                        "0.38201, 0.41145, 0.48356, 0.67250, 1.1709, 2.4932, 6.0175", \
                        "0.39992, 0.42930, 0.50140, 0.69035, 1.1887, 2.5111, 6.0354", \
                        "0.44376, 0.47329, 0.54535, 0.73414, 1.2324, 2.5550, 6.0793", \
                        "0.55125, 0.58071, 0.65253, 0.84098, 1.3388, 2.6615, 6.1864", \
                        "0.81548, 0.84463, 0.91609, 1.1037, 1.6010, 2.9240, 6.4497", \
                        "1.4650, 1.4940, 1.5651, 1.7520, 2.2482, 3.5711, 7.0978");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("2.6844, 2.6956, 2.7192, 2.7648, 2.8539, 3.0508, 3.5555", \
                        "2.6846, 2.6958, 2.7194, 2.7650, 2.8542, 3.0511, 3.5558", \
                        "2.6892, 2.7004, 2.7241, 2.7698, 2.8589, 3.0559, 3.5607", \
                        "2.7133, 2.7245, 2.7481, 2.7931, 2.8825, 3.0795, 3.5844", \
                        "2.7999, 2.8111, 2.8346, 2.8801, 2.9685, 3.1642, 3.6684", \
                        "3.0378, 3.0489, 3.0724, 3.1177, 3.2064, 3.4028, 3.9061", \
                        "3.6213, 3.6325, 3.6559, 3.7012, 3.7900, 3.9869, 4.4905");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13509, 0.15990, 0.23904, 0.47614, 1.1248, 2.8602, 7.4948", \
                        "0.13506, 0.16006, 0.23886, 0.47618, 1.1247, 2.8602, 7.4947", \
                        "0.13503, 0.15995, 0.23902, 0.47623, 1.1247, 2.8603, 7.4948", \
                        "0.13480, 0.15973, 0.23902, 0.47613, 1.1247, 2.8603, 7.4948", \
                        "0.13423, 0.15952, 0.23888, 0.47625, 1.1247, 2.8603, 7.4947", \
                        "0.13362, 0.15893, 0.23893, 0.47636, 1.1247, 2.8603, 7.4947", \
                        "0.13511, 0.15975, 0.23903, 0.47658, 1.1249, 2.8603, 7.4948");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051137, 0.057433, 0.072326, 0.10687, 0.19186, 0.42504, 1.0806", \
                        "0.051085, 0.057448, 0.072280, 0.10688, 0.19184, 0.42499, 1.0806", \
                        "0.051191, 0.057573, 0.072359, 0.10684, 0.19189, 0.42510, 1.0806", \
                        "0.051154, 0.057339, 0.072306, 0.10686, 0.19191, 0.42509, 1.0804", \
                        "0.051115, 0.057362, 0.072441, 0.10693, 0.19187, 0.42503, 1.0805", \
                        "0.051215, 0.057513, 0.072322, 0.10689, 0.19194, 0.42509, 1.0804", \
                        "0.051178, 0.057464, 0.072404, 0.10694, 0.19193, 0.42505, 1.0806");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12953, 0.15651, 0.22729, 0.41354, 0.90829, 2.2278, 5.7506", \
                        "0.13392, 0.16114, 0.23244, 0.41959, 0.91501, 2.2349, 5.7579", \
                        "0.14809, 0.17507, 0.24634, 0.43419, 0.93065, 2.2512, 5.7746", \
                        "0.18318, 0.20986, 0.28060, 0.46817, 0.96544, 2.2871, 5.8111", \
                        "0.26027, 0.28689, 0.35724, 0.54411, 1.0410, 2.3636, 5.8886", \
                        "0.41621, 0.45024, 0.53013, 0.71801, 1.2144, 2.5368, 6.0630", \
                        "0.71032, 0.76173, 0.87491, 1.1089, 1.6154, 2.9380, 6.4644");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022637, 0.026857, 0.037576, 0.064931, 0.13634, 0.32577, 0.83072", \
                        "0.028428, 0.032603, 0.043290, 0.070635, 0.14205, 0.33146, 0.83644", \
                        "0.042146, 0.046289, 0.056754, 0.084029, 0.15544, 0.34484, 0.84980", \
                        "0.066148, 0.072611, 0.086819, 0.11531, 0.18659, 0.37593, 0.88078", \
                        "0.10248, 0.11295, 0.13586, 0.18001, 0.25888, 0.44791, 0.95261", \
                        "0.15394, 0.17143, 0.20930, 0.28150, 0.40576, 0.61470, 1.1185", \
                        "0.21503, 0.24524, 0.31007, 0.43156, 0.63561, 0.96138, 1.5030");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10530, 0.13965, 0.23089, 0.47449, 1.1247, 2.8602, 7.4948", \
                        "0.10535, 0.13963, 0.23088, 0.47463, 1.1246, 2.8603, 7.4948", \
                        "0.10530, 0.13963, 0.23101, 0.47455, 1.1247, 2.8602, 7.4947", \
                        "0.10520, 0.13965, 0.23111, 0.47463, 1.1247, 2.8602, 7.4948", \
                        "0.10955, 0.14195, 0.23126, 0.47461, 1.1246, 2.8603, 7.4947", \
                        "0.14201, 0.17274, 0.25155, 0.47834, 1.1247, 2.8603, 7.4947", \
                        "0.22036, 0.25584, 0.34102, 0.54333, 1.1360, 2.8603, 7.4949");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018106, 0.023073, 0.036134, 0.070797, 0.16362, 0.41206, 1.0760", \
                        "0.017865, 0.022882, 0.036015, 0.070745, 0.16363, 0.41206, 1.0758", \
                        "0.020396, 0.024507, 0.036361, 0.070677, 0.16365, 0.41209, 1.0759", \
                        "0.032167, 0.036508, 0.046372, 0.074423, 0.16362, 0.41215, 1.0758", \
                        "0.053738, 0.060437, 0.075233, 0.10401, 0.17514, 0.41210, 1.0759", \
                        "0.094794, 0.10577, 0.12835, 0.17110, 0.24715, 0.43595, 1.0759", \
                        "0.17492, 0.19216, 0.22887, 0.29447, 0.40759, 0.60077, 1.1177");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0079918, 0.0091007, 0.012006, 0.019687, 0.040063, 0.092838, 0.21632", \
                        "0.0078652, 0.0089832, 0.011928, 0.019631, 0.040028, 0.092822, 0.21635", \
                        "0.0077543, 0.0088551, 0.011789, 0.019534, 0.039971, 0.092827, 0.21645", \
                        "0.0076618, 0.0087671, 0.011680, 0.019409, 0.039889, 0.092822, 0.21657", \
                        "0.0076074, 0.0086973, 0.011590, 0.019289, 0.039760, 0.092809, 0.21699", \
                        "0.0075734, 0.0086538, 0.011536, 0.019212, 0.039646, 0.092867, 0.21799", \
                        "0.0075337, 0.0086140, 0.011493, 0.019154, 0.039571, 0.093086, 0.22017");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00055080, -0.00051543, -0.0033671, -0.010988, -0.031334, -0.085667, -0.23078", \
                        "0.00049004, -0.00057245, -0.0034196, -0.011034, -0.031378, -0.085709, -0.23083", \
                        "0.00041820, -0.00064300, -0.0034793, -0.011087, -0.031417, -0.085725, -0.23087", \
                        "0.00030117, -0.00074189, -0.0035577, -0.011135, -0.031453, -0.085791, -0.23090", \
                        "0.00016919, -0.00086963, -0.0036649, -0.011211, -0.031495, -0.085798, -0.23090", \
                        "0.000063501, -0.00098446, -0.0037870, -0.011318, -0.031563, -0.085833, -0.23092", \
                        "0.000036814, -0.0010225, -0.0038519, -0.011412, -0.031656, -0.085889, -0.23095");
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
                    values ("0.12953, 0.15651, 0.22729, 0.41354, 0.90829, 2.2278, 5.7506", \
                        "0.13392, 0.16114, 0.23244, 0.41959, 0.91501, 2.2349, 5.7579", \
                        "0.14809, 0.17507, 0.24634, 0.43419, 0.93065, 2.2512, 5.7746", \
                        "0.18318, 0.20986, 0.28060, 0.46817, 0.96544, 2.2871, 5.8111", \
                        "0.26027, 0.28689, 0.35724, 0.54411, 1.0410, 2.3636, 5.8886", \
                        "0.41621, 0.45024, 0.53013, 0.71801, 1.2144, 2.5368, 6.0630", \
                        "0.71032, 0.76173, 0.87491, 1.1089, 1.6154, 2.9380, 6.4644");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022637, 0.026857, 0.037576, 0.064931, 0.13634, 0.32577, 0.83072", \
                        "0.028428, 0.032603, 0.043290, 0.070635, 0.14205, 0.33146, 0.83644", \
                        "0.042146, 0.046289, 0.056754, 0.084029, 0.15544, 0.34484, 0.84980", \
                        "0.066148, 0.072611, 0.086819, 0.11531, 0.18659, 0.37593, 0.88078", \
                        "0.10248, 0.11295, 0.13586, 0.18001, 0.25888, 0.44791, 0.95261", \
                        "0.15394, 0.17143, 0.20930, 0.28150, 0.40576, 0.61470, 1.1185", \
                        "0.21503, 0.24524, 0.31007, 0.43156, 0.63561, 0.96138, 1.5030");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10530, 0.13965, 0.23089, 0.47449, 1.1247, 2.8602, 7.4948", \
                        "0.10535, 0.13963, 0.23088, 0.47463, 1.1246, 2.8603, 7.4948", \
                        "0.10530, 0.13963, 0.23101, 0.47455, 1.1247, 2.8602, 7.4947", \
                        "0.10520, 0.13965, 0.23111, 0.47463, 1.1247, 2.8602, 7.4948", \
                        "0.10955, 0.14195, 0.23126, 0.47461, 1.1246, 2.8603, 7.4947", \
                        "0.14201, 0.17274, 0.25155, 0.47834, 1.1247, 2.8603, 7.4947", \
                        "0.22036, 0.25584, 0.34102, 0.54333, 1.1360, 2.8603, 7.4949");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018106, 0.023073, 0.036134, 0.070797, 0.16362, 0.41206, 1.0760", \
                        "0.017865, 0.022882, 0.036015, 0.070745, 0.16363, 0.41206, 1.0758", \
                        "0.020396, 0.024507, 0.036361, 0.070677, 0.16365, 0.41209, 1.0759", \
                        "0.032167, 0.036508, 0.046372, 0.074423, 0.16362, 0.41215, 1.0758", \
                        "0.053738, 0.060437, 0.075233, 0.10401, 0.17514, 0.41210, 1.0759", \
                        "0.094794, 0.10577, 0.12835, 0.17110, 0.24715, 0.43595, 1.0759", \
                        "0.17492, 0.19216, 0.22887, 0.29447, 0.40759, 0.60077, 1.1177");
                }
            }
        }
    }
}
