/* gatelabs standard cells at ff_n40C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_n40C_1v95_vddl1v20") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v20";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
        cell_leakage_power : 0.032671;
        leakage_power () {
            value : 0.034703;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.034703;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.029768;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.031513;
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
            capacitance : 0.0045779;
            rise_capacitance : 0.0045776;
            fall_capacitance : 0.0045782;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023195;
            rise_capacitance : 0.0023157;
            fall_capacitance : 0.0023232;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.066813;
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
                    values ("0.097319, 0.11069, 0.14543, 0.23627, 0.47437, 1.1062, 2.7913", \
                        "0.10436, 0.11772, 0.15242, 0.24328, 0.48143, 1.1133, 2.7983", \
                        "0.12097, 0.13431, 0.16888, 0.25965, 0.49794, 1.1299, 2.8151", \
                        "0.16127, 0.17446, 0.20874, 0.29917, 0.53757, 1.1701, 2.8555", \
                        "0.25615, 0.26905, 0.30284, 0.39266, 0.63086, 1.2637, 2.9497", \
                        "0.46031, 0.47330, 0.50640, 0.59520, 0.83238, 1.4650, 3.1514", \
                        "0.89278, 0.90671, 0.93959, 1.0271, 1.2628, 1.8941, 3.5803");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.37996, 0.38550, 0.39759, 0.42189, 0.47138, 0.58475, 0.87793", \
                        "0.38506, 0.39065, 0.40276, 0.42705, 0.47653, 0.58992, 0.88313", \
                        "0.40050, 0.40605, 0.41810, 0.44242, 0.49191, 0.60532, 0.89851", \
                        "0.44158, 0.44715, 0.45921, 0.48351, 0.53301, 0.64641, 0.93964", \
                        "0.54236, 0.54788, 0.55992, 0.58416, 0.63360, 0.74694, 1.0401", \
                        "0.78060, 0.78612, 0.79814, 0.82241, 0.87189, 0.98516, 1.2783", \
                        "1.3305, 1.3360, 1.3481, 1.3723, 1.4219, 1.5352, 1.8281");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061956, 0.078908, 0.12486, 0.24930, 0.58162, 1.4696, 3.8410", \
                        "0.061995, 0.078909, 0.12490, 0.24925, 0.58165, 1.4696, 3.8409", \
                        "0.061937, 0.078828, 0.12485, 0.24924, 0.58168, 1.4695, 3.8408", \
                        "0.061938, 0.078889, 0.12491, 0.24919, 0.58169, 1.4696, 3.8409", \
                        "0.063057, 0.079393, 0.12494, 0.24933, 0.58173, 1.4697, 3.8409", \
                        "0.069877, 0.083932, 0.12642, 0.24953, 0.58169, 1.4697, 3.8409", \
                        "0.080749, 0.092529, 0.13034, 0.24976, 0.58207, 1.4696, 3.8409");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026983, 0.030654, 0.039333, 0.059779, 0.11120, 0.25207, 0.64419", \
                        "0.026980, 0.030677, 0.039350, 0.059797, 0.11120, 0.25209, 0.64400", \
                        "0.026995, 0.030659, 0.039350, 0.059841, 0.11117, 0.25208, 0.64400", \
                        "0.026984, 0.030683, 0.039376, 0.059849, 0.11119, 0.25207, 0.64414", \
                        "0.026991, 0.030671, 0.039375, 0.059855, 0.11119, 0.25207, 0.64397", \
                        "0.026988, 0.030664, 0.039388, 0.059859, 0.11121, 0.25207, 0.64394", \
                        "0.026997, 0.030668, 0.039394, 0.059863, 0.11116, 0.25209, 0.64394");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030643, 0.032304, 0.036714, 0.048289, 0.078758, 0.15959, 0.37442", \
                        "0.030615, 0.032275, 0.036680, 0.048258, 0.078737, 0.15958, 0.37440", \
                        "0.030857, 0.032511, 0.036900, 0.048465, 0.078958, 0.15982, 0.37465", \
                        "0.032375, 0.034005, 0.038351, 0.049876, 0.080393, 0.16132, 0.37620", \
                        "0.037883, 0.039479, 0.043768, 0.055209, 0.085702, 0.16669, 0.38166", \
                        "0.050315, 0.051876, 0.056067, 0.067381, 0.097759, 0.17873, 0.39383", \
                        "0.075395, 0.076920, 0.081038, 0.092215, 0.12235, 0.20317, 0.41840");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045784, 0.044310, 0.040316, 0.029318, -0.00070944, -0.081390, -0.29698", \
                        "0.045233, 0.043761, 0.039769, 0.028765, -0.0012593, -0.081936, -0.29752", \
                        "0.044586, 0.043104, 0.039094, 0.028098, -0.0019171, -0.082587, -0.29817", \
                        "0.044016, 0.042531, 0.038523, 0.027515, -0.0025072, -0.083171, -0.29875", \
                        "0.043603, 0.042122, 0.038112, 0.027083, -0.0029371, -0.083608, -0.29918", \
                        "0.043285, 0.041809, 0.037783, 0.026765, -0.0032523, -0.083922, -0.29951", \
                        "0.046753, 0.045246, 0.041243, 0.030203, 0.00020556, -0.080440, -0.29602");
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
                    values ("0.097319, 0.11069, 0.14543, 0.23627, 0.47437, 1.1062, 2.7913", \
                        "0.10436, 0.11772, 0.15242, 0.24328, 0.48143, 1.1133, 2.7983", \
                        "0.12097, 0.13431, 0.16888, 0.25965, 0.49794, 1.1299, 2.8151", \
                        "0.16127, 0.17446, 0.20874, 0.29917, 0.53757, 1.1701, 2.8555", \
                        "0.25615, 0.26905, 0.30284, 0.39266, 0.63086, 1.2637, 2.9497", \
                        "0.46031, 0.47330, 0.50640, 0.59520, 0.83238, 1.4650, 3.1514", \
                        "0.89278, 0.90671, 0.93959, 1.0271, 1.2628, 1.8941, 3.5803");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.37996, 0.38550, 0.39759, 0.42189, 0.47138, 0.58475, 0.87793", \
                        "0.38506, 0.39065, 0.40276, 0.42705, 0.47653, 0.58992, 0.88313", \
                        "0.40050, 0.40605, 0.41810, 0.44242, 0.49191, 0.60532, 0.89851", \
                        "0.44158, 0.44715, 0.45921, 0.48351, 0.53301, 0.64641, 0.93964", \
                        "0.54236, 0.54788, 0.55992, 0.58416, 0.63360, 0.74694, 1.0401", \
                        "0.78060, 0.78612, 0.79814, 0.82241, 0.87189, 0.98516, 1.2783", \
                        "1.3305, 1.3360, 1.3481, 1.3723, 1.4219, 1.5352, 1.8281");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061956, 0.078908, 0.12486, 0.24930, 0.58162, 1.4696, 3.8410", \
                        "0.061995, 0.078909, 0.12490, 0.24925, 0.58165, 1.4696, 3.8409", \
                        "0.061937, 0.078828, 0.12485, 0.24924, 0.58168, 1.4695, 3.8408", \
                        "0.061938, 0.078889, 0.12491, 0.24919, 0.58169, 1.4696, 3.8409", \
                        "0.063057, 0.079393, 0.12494, 0.24933, 0.58173, 1.4697, 3.8409", \
                        "0.069877, 0.083932, 0.12642, 0.24953, 0.58169, 1.4697, 3.8409", \
                        "0.080749, 0.092529, 0.13034, 0.24976, 0.58207, 1.4696, 3.8409");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026983, 0.030654, 0.039333, 0.059779, 0.11120, 0.25207, 0.64419", \
                        "0.026980, 0.030677, 0.039350, 0.059797, 0.11120, 0.25209, 0.64400", \
                        "0.026995, 0.030659, 0.039350, 0.059841, 0.11117, 0.25208, 0.64400", \
                        "0.026984, 0.030683, 0.039376, 0.059849, 0.11119, 0.25207, 0.64414", \
                        "0.026991, 0.030671, 0.039375, 0.059855, 0.11119, 0.25207, 0.64397", \
                        "0.026988, 0.030664, 0.039388, 0.059859, 0.11121, 0.25207, 0.64394", \
                        "0.026997, 0.030668, 0.039394, 0.059863, 0.11116, 0.25209, 0.64394");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065925, 0.079207, 0.11367, 0.20352, 0.44063, 1.0719, 2.7567", \
                        "0.069931, 0.083049, 0.11765, 0.20793, 0.44561, 1.0772, 2.7622", \
                        "0.080647, 0.093575, 0.12778, 0.21799, 0.45618, 1.0884, 2.7737", \
                        "0.10461, 0.11772, 0.15170, 0.24146, 0.47955, 1.1124, 2.7982", \
                        "0.14637, 0.16374, 0.20426, 0.29661, 0.53455, 1.1675, 2.8541", \
                        "0.21993, 0.24432, 0.29967, 0.41534, 0.66312, 1.2962, 2.9831", \
                        "0.36695, 0.39896, 0.47344, 0.63164, 0.94210, 1.5958, 3.2828");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014940, 0.017480, 0.023875, 0.039969, 0.081711, 0.19232, 0.48694", \
                        "0.019503, 0.021868, 0.028080, 0.044123, 0.085877, 0.19650, 0.49114", \
                        "0.026376, 0.029885, 0.037717, 0.054067, 0.095717, 0.20630, 0.50091", \
                        "0.033018, 0.038322, 0.050139, 0.073975, 0.11881, 0.22909, 0.52353", \
                        "0.034285, 0.042172, 0.060125, 0.096473, 0.16320, 0.28224, 0.57601", \
                        "0.015776, 0.027583, 0.054646, 0.10993, 0.21193, 0.38767, 0.69816", \
                        "-0.059254, -0.041282, -0.00047686, 0.083173, 0.23829, 0.50688, 0.95474");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059751, 0.077414, 0.12423, 0.24900, 0.58164, 1.4696, 3.8410", \
                        "0.059766, 0.077320, 0.12424, 0.24898, 0.58165, 1.4695, 3.8408", \
                        "0.059780, 0.077339, 0.12428, 0.24892, 0.58158, 1.4696, 3.8409", \
                        "0.064944, 0.080786, 0.12514, 0.24902, 0.58166, 1.4695, 3.8410", \
                        "0.086420, 0.10176, 0.14031, 0.25406, 0.58151, 1.4697, 3.8410", \
                        "0.12798, 0.14572, 0.18873, 0.29422, 0.59338, 1.4697, 3.8410", \
                        "0.19513, 0.21730, 0.27290, 0.39907, 0.68454, 1.4904, 3.8409");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012205, 0.015270, 0.023216, 0.044136, 0.10010, 0.24948, 0.64800", \
                        "0.013587, 0.016131, 0.023328, 0.044098, 0.10008, 0.24952, 0.64789", \
                        "0.020233, 0.022754, 0.028581, 0.046040, 0.10013, 0.24956, 0.64804", \
                        "0.032003, 0.035610, 0.043919, 0.061325, 0.10594, 0.24956, 0.64796", \
                        "0.052216, 0.057842, 0.070143, 0.095122, 0.14243, 0.26174, 0.64802", \
                        "0.088031, 0.096640, 0.11525, 0.15276, 0.22105, 0.34443, 0.66892", \
                        "0.15445, 0.16789, 0.19616, 0.25232, 0.35446, 0.53229, 0.84765");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013342, 0.015024, 0.019411, 0.030871, 0.061200, 0.14196, 0.35676", \
                        "0.013122, 0.014787, 0.019183, 0.030705, 0.061114, 0.14192, 0.35675", \
                        "0.012974, 0.014610, 0.018956, 0.030473, 0.060956, 0.14184, 0.35672", \
                        "0.012873, 0.014493, 0.018802, 0.030252, 0.060727, 0.14169, 0.35667", \
                        "0.012823, 0.014428, 0.018709, 0.030101, 0.060503, 0.14148, 0.35657", \
                        "0.013332, 0.014851, 0.019000, 0.030244, 0.060474, 0.14130, 0.35646", \
                        "0.015914, 0.017214, 0.020975, 0.031701, 0.061349, 0.14169, 0.35662");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00029890, -0.0012813, -0.0055113, -0.016822, -0.047045, -0.12776, -0.34333", \
                        "0.00016090, -0.0014080, -0.0056199, -0.016914, -0.047125, -0.12784, -0.34341", \
                        "-0.000010230, -0.0015657, -0.0057490, -0.017007, -0.047192, -0.12789, -0.34345", \
                        "-0.00015850, -0.0017137, -0.0058849, -0.017108, -0.047254, -0.12793, -0.34348", \
                        "-0.000059487, -0.0016552, -0.0058872, -0.017150, -0.047291, -0.12795, -0.34349", \
                        "0.00085132, -0.00082802, -0.0052359, -0.016756, -0.047105, -0.12786, -0.34345", \
                        "0.0038696, 0.0020631, -0.0026353, -0.014732, -0.045844, -0.12719, -0.34311");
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
                    values ("0.065925, 0.079207, 0.11367, 0.20352, 0.44063, 1.0719, 2.7567", \
                        "0.069931, 0.083049, 0.11765, 0.20793, 0.44561, 1.0772, 2.7622", \
                        "0.080647, 0.093575, 0.12778, 0.21799, 0.45618, 1.0884, 2.7737", \
                        "0.10461, 0.11772, 0.15170, 0.24146, 0.47955, 1.1124, 2.7982", \
                        "0.14637, 0.16374, 0.20426, 0.29661, 0.53455, 1.1675, 2.8541", \
                        "0.21993, 0.24432, 0.29967, 0.41534, 0.66312, 1.2962, 2.9831", \
                        "0.36695, 0.39896, 0.47344, 0.63164, 0.94210, 1.5958, 3.2828");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014940, 0.017480, 0.023875, 0.039969, 0.081711, 0.19232, 0.48694", \
                        "0.019503, 0.021868, 0.028080, 0.044123, 0.085877, 0.19650, 0.49114", \
                        "0.026376, 0.029885, 0.037717, 0.054067, 0.095717, 0.20630, 0.50091", \
                        "0.033018, 0.038322, 0.050139, 0.073975, 0.11881, 0.22909, 0.52353", \
                        "0.034285, 0.042172, 0.060125, 0.096473, 0.16320, 0.28224, 0.57601", \
                        "0.015776, 0.027583, 0.054646, 0.10993, 0.21193, 0.38767, 0.69816", \
                        "-0.059254, -0.041282, -0.00047686, 0.083173, 0.23829, 0.50688, 0.95474");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059751, 0.077414, 0.12423, 0.24900, 0.58164, 1.4696, 3.8410", \
                        "0.059766, 0.077320, 0.12424, 0.24898, 0.58165, 1.4695, 3.8408", \
                        "0.059780, 0.077339, 0.12428, 0.24892, 0.58158, 1.4696, 3.8409", \
                        "0.064944, 0.080786, 0.12514, 0.24902, 0.58166, 1.4695, 3.8410", \
                        "0.086420, 0.10176, 0.14031, 0.25406, 0.58151, 1.4697, 3.8410", \
                        "0.12798, 0.14572, 0.18873, 0.29422, 0.59338, 1.4697, 3.8410", \
                        "0.19513, 0.21730, 0.27290, 0.39907, 0.68454, 1.4904, 3.8409");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012205, 0.015270, 0.023216, 0.044136, 0.10010, 0.24948, 0.64800", \
                        "0.013587, 0.016131, 0.023328, 0.044098, 0.10008, 0.24952, 0.64789", \
                        "0.020233, 0.022754, 0.028581, 0.046040, 0.10013, 0.24956, 0.64804", \
                        "0.032003, 0.035610, 0.043919, 0.061325, 0.10594, 0.24956, 0.64796", \
                        "0.052216, 0.057842, 0.070143, 0.095122, 0.14243, 0.26174, 0.64802", \
                        "0.088031, 0.096640, 0.11525, 0.15276, 0.22105, 0.34443, 0.66892", \
                        "0.15445, 0.16789, 0.19616, 0.25232, 0.35446, 0.53229, 0.84765");
                }
            }
        }
    }
}
