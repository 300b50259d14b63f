/* gatelabs standard cells at ss_n40C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_n40C_1v60_vddl1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v60";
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
        cell_leakage_power : 0.015552;
        leakage_power () {
            value : 0.014216;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.014216;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.016705;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.017073;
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
            capacitance : 0.0044731;
            rise_capacitance : 0.0044733;
            fall_capacitance : 0.0044729;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021067;
            rise_capacitance : 0.0021019;
            fall_capacitance : 0.0021115;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.026677;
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
                    values ("0.17205, 0.20652, 0.29659, 0.53202, 1.1554, 2.8178, 7.2561", \
                        "0.17750, 0.21194, 0.30222, 0.53804, 1.1616, 2.8240, 7.2623", \
                        "0.18944, 0.22383, 0.31444, 0.55118, 1.1756, 2.8383, 7.2767", \
                        "0.21619, 0.25039, 0.34091, 0.57826, 1.2039, 2.8674, 7.3061", \
                        "0.26772, 0.30167, 0.39176, 0.62900, 1.2554, 2.9202, 7.3596", \
                        "0.36563, 0.39948, 0.48943, 0.72634, 1.3528, 3.0185, 7.4589", \
                        "0.56297, 0.59658, 0.68604, 0.92251, 1.5488, 3.2148, 7.6563");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.45362, 0.46385, 0.48573, 0.52909, 0.61597, 0.81208, 1.3164", \
                        "0.45274, 0.46303, 0.48490, 0.52827, 0.61518, 0.81139, 1.3157", \
                        "0.46249, 0.47271, 0.49452, 0.53789, 0.62480, 0.82096, 1.3252", \
                        "0.49832, 0.50849, 0.53029, 0.57358, 0.66048, 0.85664, 1.3610", \
                        "0.59111, 0.60124, 0.62301, 0.66624, 0.75308, 0.94930, 1.4536", \
                        "0.79910, 0.80925, 0.83098, 0.87419, 0.96102, 1.1571, 1.6614", \
                        "1.2057, 1.2159, 1.2378, 1.2812, 1.3682, 1.5642, 2.0684");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14281, 0.18570, 0.29945, 0.60122, 1.4058, 3.5554, 9.2958", \
                        "0.14277, 0.18564, 0.29942, 0.60129, 1.4057, 3.5553, 9.2958", \
                        "0.14253, 0.18551, 0.29932, 0.60124, 1.4058, 3.5554, 9.2958", \
                        "0.14270, 0.18521, 0.29932, 0.60120, 1.4057, 3.5554, 9.2958", \
                        "0.14323, 0.18571, 0.29935, 0.60133, 1.4058, 3.5554, 9.2957", \
                        "0.14447, 0.18657, 0.30032, 0.60181, 1.4058, 3.5554, 9.2957", \
                        "0.14609, 0.18767, 0.30071, 0.60262, 1.4065, 3.5554, 9.2957");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053268, 0.059403, 0.073742, 0.10794, 0.19279, 0.42638, 1.0818", \
                        "0.053481, 0.059439, 0.073823, 0.10800, 0.19279, 0.42644, 1.0818", \
                        "0.053532, 0.059468, 0.073802, 0.10800, 0.19281, 0.42642, 1.0821", \
                        "0.053268, 0.059482, 0.073872, 0.10801, 0.19281, 0.42642, 1.0819", \
                        "0.053347, 0.059461, 0.073831, 0.10796, 0.19283, 0.42638, 1.0818", \
                        "0.053248, 0.059256, 0.073848, 0.10804, 0.19283, 0.42638, 1.0821", \
                        "0.053724, 0.059850, 0.074391, 0.10847, 0.19299, 0.42656, 1.0821");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018350, 0.019467, 0.022385, 0.030058, 0.050391, 0.099666, 0.19174", \
                        "0.018263, 0.019386, 0.022312, 0.029999, 0.050339, 0.099635, 0.19177", \
                        "0.018188, 0.019303, 0.022240, 0.029957, 0.050329, 0.099683, 0.19195", \
                        "0.018316, 0.019430, 0.022364, 0.030102, 0.050520, 0.10003, 0.19267", \
                        "0.019205, 0.020312, 0.023235, 0.030973, 0.051424, 0.10132, 0.19499", \
                        "0.021754, 0.022847, 0.025761, 0.033483, 0.053955, 0.10466, 0.20099", \
                        "0.028041, 0.029116, 0.032011, 0.039702, 0.060164, 0.11229, 0.21492");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031538, 0.030558, 0.027869, 0.020421, 0.00015637, -0.054187, -0.19934", \
                        "0.030699, 0.029722, 0.027031, 0.019577, -0.00068619, -0.055020, -0.20017", \
                        "0.029908, 0.028925, 0.026222, 0.018762, -0.0014994, -0.055831, -0.20097", \
                        "0.029335, 0.028346, 0.025638, 0.018174, -0.0020888, -0.056421, -0.20156", \
                        "0.028933, 0.027944, 0.025226, 0.017762, -0.0025103, -0.056837, -0.20198", \
                        "0.029118, 0.028127, 0.025409, 0.017934, -0.0023359, -0.056663, -0.20181", \
                        "0.029763, 0.028767, 0.026050, 0.018576, -0.0016896, -0.056020, -0.20116");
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
                    values ("0.17205, 0.20652, 0.29659, 0.53202, 1.1554, 2.8178, 7.2561", \
                        "0.17750, 0.21194, 0.30222, 0.53804, 1.1616, 2.8240, 7.2623", \
                        "0.18944, 0.22383, 0.31444, 0.55118, 1.1756, 2.8383, 7.2767", \
                        "0.21619, 0.25039, 0.34091, 0.57826, 1.2039, 2.8674, 7.3061", \
                        "0.26772, 0.30167, 0.39176, 0.62900, 1.2554, 2.9202, 7.3596", \
                        "0.36563, 0.39948, 0.48943, 0.72634, 1.3528, 3.0185, 7.4589", \
                        "0.56297, 0.59658, 0.68604, 0.92251, 1.5488, 3.2148, 7.6563");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.45362, 0.46385, 0.48573, 0.52909, 0.61597, 0.81208, 1.3164", \
                        "0.45274, 0.46303, 0.48490, 0.52827, 0.61518, 0.81139, 1.3157", \
                        "0.46249, 0.47271, 0.49452, 0.53789, 0.62480, 0.82096, 1.3252", \
                        "0.49832, 0.50849, 0.53029, 0.57358, 0.66048, 0.85664, 1.3610", \
                        "0.59111, 0.60124, 0.62301, 0.66624, 0.75308, 0.94930, 1.4536", \
                        "0.79910, 0.80925, 0.83098, 0.87419, 0.96102, 1.1571, 1.6614", \
                        "1.2057, 1.2159, 1.2378, 1.2812, 1.3682, 1.5642, 2.0684");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14281, 0.18570, 0.29945, 0.60122, 1.4058, 3.5554, 9.2958", \
                        "0.14277, 0.18564, 0.29942, 0.60129, 1.4057, 3.5553, 9.2958", \
                        "0.14253, 0.18551, 0.29932, 0.60124, 1.4058, 3.5554, 9.2958", \
                        "0.14270, 0.18521, 0.29932, 0.60120, 1.4057, 3.5554, 9.2958", \
                        "0.14323, 0.18571, 0.29935, 0.60133, 1.4058, 3.5554, 9.2957", \
                        "0.14447, 0.18657, 0.30032, 0.60181, 1.4058, 3.5554, 9.2957", \
                        "0.14609, 0.18767, 0.30071, 0.60262, 1.4065, 3.5554, 9.2957");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053268, 0.059403, 0.073742, 0.10794, 0.19279, 0.42638, 1.0818", \
                        "0.053481, 0.059439, 0.073823, 0.10800, 0.19279, 0.42644, 1.0818", \
                        "0.053532, 0.059468, 0.073802, 0.10800, 0.19281, 0.42642, 1.0821", \
                        "0.053268, 0.059482, 0.073872, 0.10801, 0.19281, 0.42642, 1.0819", \
                        "0.053347, 0.059461, 0.073831, 0.10796, 0.19283, 0.42638, 1.0818", \
                        "0.053248, 0.059256, 0.073848, 0.10804, 0.19283, 0.42638, 1.0821", \
                        "0.053724, 0.059850, 0.074391, 0.10847, 0.19299, 0.42656, 1.0821");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16891, 0.20313, 0.29252, 0.52741, 1.1508, 2.8133, 7.2517", \
                        "0.17331, 0.20777, 0.29786, 0.53380, 1.1580, 2.8209, 7.2595", \
                        "0.18831, 0.22250, 0.31259, 0.54941, 1.1748, 2.8386, 7.2775", \
                        "0.22761, 0.26149, 0.35097, 0.58752, 1.2140, 2.8789, 7.3187", \
                        "0.31679, 0.35038, 0.43932, 0.67494, 1.3011, 2.9672, 7.4082", \
                        "0.51495, 0.55089, 0.63972, 0.87483, 1.4999, 3.1659, 7.6081", \
                        "0.92089, 0.97018, 1.0842, 1.3347, 1.9602, 3.6255, 8.0679");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023694, 0.027886, 0.038570, 0.065944, 0.13766, 0.32790, 0.83430", \
                        "0.029717, 0.033883, 0.044551, 0.071953, 0.14372, 0.33395, 0.84029", \
                        "0.044129, 0.048121, 0.058596, 0.085945, 0.15773, 0.34798, 0.85430", \
                        "0.070735, 0.076870, 0.090488, 0.11850, 0.19015, 0.38031, 0.88668", \
                        "0.11397, 0.12383, 0.14538, 0.18764, 0.26500, 0.45485, 0.96101", \
                        "0.18231, 0.19839, 0.23370, 0.30193, 0.42142, 0.62696, 1.1323", \
                        "0.28352, 0.31124, 0.37112, 0.48478, 0.67873, 0.99327, 1.5289");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14390, 0.18635, 0.29929, 0.60079, 1.4057, 3.5553, 9.2958", \
                        "0.14361, 0.18631, 0.29923, 0.60079, 1.4057, 3.5554, 9.2958", \
                        "0.14388, 0.18613, 0.29937, 0.60081, 1.4057, 3.5554, 9.2958", \
                        "0.14386, 0.18615, 0.29929, 0.60077, 1.4057, 3.5553, 9.2958", \
                        "0.14393, 0.18603, 0.29918, 0.60075, 1.4058, 3.5554, 9.2958", \
                        "0.16155, 0.19942, 0.30418, 0.60066, 1.4058, 3.5554, 9.2957", \
                        "0.22745, 0.26671, 0.36355, 0.62605, 1.4057, 3.5554, 9.2958");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019465, 0.024458, 0.037705, 0.072979, 0.16708, 0.41726, 1.0834", \
                        "0.019137, 0.024279, 0.037646, 0.073038, 0.16717, 0.41732, 1.0836", \
                        "0.021389, 0.025609, 0.037838, 0.073050, 0.16723, 0.41728, 1.0837", \
                        "0.032792, 0.037108, 0.046872, 0.076045, 0.16729, 0.41738, 1.0836", \
                        "0.054314, 0.060859, 0.075051, 0.10317, 0.17662, 0.41737, 1.0835", \
                        "0.094571, 0.10476, 0.12620, 0.16782, 0.24283, 0.43715, 1.0836", \
                        "0.17343, 0.18931, 0.22246, 0.28519, 0.39540, 0.58751, 1.1182");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0085779, 0.0096840, 0.012588, 0.020253, 0.040589, 0.089884, 0.18201", \
                        "0.0084584, 0.0095727, 0.012501, 0.020202, 0.040565, 0.089891, 0.18206", \
                        "0.0083434, 0.0094508, 0.012380, 0.020110, 0.040516, 0.089904, 0.18218", \
                        "0.0082597, 0.0093554, 0.012265, 0.019987, 0.040429, 0.089937, 0.18245", \
                        "0.0082058, 0.0092906, 0.012183, 0.019874, 0.040310, 0.090052, 0.18315", \
                        "0.0081668, 0.0092480, 0.012129, 0.019798, 0.040206, 0.090378, 0.18488", \
                        "0.0081367, 0.0092147, 0.012091, 0.019748, 0.040144, 0.091142, 0.18876");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00041339, -0.00065451, -0.0035064, -0.011124, -0.031470, -0.085807, -0.23093", \
                        "0.00037387, -0.00069206, -0.0035420, -0.011158, -0.031503, -0.085840, -0.23096", \
                        "0.00031845, -0.00074295, -0.0035864, -0.011196, -0.031537, -0.085873, -0.23099", \
                        "0.00023950, -0.00081381, -0.0036430, -0.011237, -0.031567, -0.085897, -0.23101", \
                        "0.00012957, -0.00091423, -0.0037265, -0.011294, -0.031601, -0.085918, -0.23103", \
                        "0.000021470, -0.0010246, -0.0038310, -0.011377, -0.031650, -0.085942, -0.23104", \
                        "-0.000057125, -0.0011120, -0.0039270, -0.011478, -0.031730, -0.085987, -0.23106");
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
                    values ("0.16891, 0.20313, 0.29252, 0.52741, 1.1508, 2.8133, 7.2517", \
                        "0.17331, 0.20777, 0.29786, 0.53380, 1.1580, 2.8209, 7.2595", \
                        "0.18831, 0.22250, 0.31259, 0.54941, 1.1748, 2.8386, 7.2775", \
                        "0.22761, 0.26149, 0.35097, 0.58752, 1.2140, 2.8789, 7.3187", \
                        "0.31679, 0.35038, 0.43932, 0.67494, 1.3011, 2.9672, 7.4082", \
                        "0.51495, 0.55089, 0.63972, 0.87483, 1.4999, 3.1659, 7.6081", \
                        "0.92089, 0.97018, 1.0842, 1.3347, 1.9602, 3.6255, 8.0679");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023694, 0.027886, 0.038570, 0.065944, 0.13766, 0.32790, 0.83430", \
                        "0.029717, 0.033883, 0.044551, 0.071953, 0.14372, 0.33395, 0.84029", \
                        "0.044129, 0.048121, 0.058596, 0.085945, 0.15773, 0.34798, 0.85430", \
                        "0.070735, 0.076870, 0.090488, 0.11850, 0.19015, 0.38031, 0.88668", \
                        "0.11397, 0.12383, 0.14538, 0.18764, 0.26500, 0.45485, 0.96101", \
                        "0.18231, 0.19839, 0.23370, 0.30193, 0.42142, 0.62696, 1.1323", \
                        "0.28352, 0.31124, 0.37112, 0.48478, 0.67873, 0.99327, 1.5289");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14390, 0.18635, 0.29929, 0.60079, 1.4057, 3.5553, 9.2958", \
                        "0.14361, 0.18631, 0.29923, 0.60079, 1.4057, 3.5554, 9.2958", \
                        "0.14388, 0.18613, 0.29937, 0.60081, 1.4057, 3.5554, 9.2958", \
                        "0.14386, 0.18615, 0.29929, 0.60077, 1.4057, 3.5553, 9.2958", \
                        "0.14393, 0.18603, 0.29918, 0.60075, 1.4058, 3.5554, 9.2958", \
                        "0.16155, 0.19942, 0.30418, 0.60066, 1.4058, 3.5554, 9.2957", \
                        "0.22745, 0.26671, 0.36355, 0.62605, 1.4057, 3.5554, 9.2958");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019465, 0.024458, 0.037705, 0.072979, 0.16708, 0.41726, 1.0834", \
                        "0.019137, 0.024279, 0.037646, 0.073038, 0.16717, 0.41732, 1.0836", \
                        "0.021389, 0.025609, 0.037838, 0.073050, 0.16723, 0.41728, 1.0837", \
                        "0.032792, 0.037108, 0.046872, 0.076045, 0.16729, 0.41738, 1.0836", \
                        "0.054314, 0.060859, 0.075051, 0.10317, 0.17662, 0.41737, 1.0835", \
                        "0.094571, 0.10476, 0.12620, 0.16782, 0.24283, 0.43715, 1.0836", \
                        "0.17343, 0.18931, 0.22246, 0.28519, 0.39540, 0.58751, 1.1182");
                }
            }
        }
    }
}
