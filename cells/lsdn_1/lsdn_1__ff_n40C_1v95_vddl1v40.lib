/* gatelabs standard cells at ff_n40C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_n40C_1v95_vddl1v40") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
        cell_leakage_power : 0.0052440;
        leakage_power () {
            value : 0.0040193;
            when : "!A";
        }
        leakage_power () {
            value : 0.0064688;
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
            capacitance : 0.0019219;
            rise_capacitance : 0.0019221;
            fall_capacitance : 0.0019217;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.072052;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            output_signal_level : "VDDL";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060873, 0.073117, 0.10474, 0.18740, 0.40751, 0.99529, 2.5648", \
                        "0.064750, 0.077076, 0.10885, 0.19177, 0.41200, 0.99975, 2.5692", \
                        "0.073077, 0.085265, 0.11721, 0.20039, 0.42082, 1.0086, 2.5782", \
                        "0.083325, 0.095679, 0.12773, 0.21106, 0.43180, 1.0197, 2.5893", \
                        "0.090674, 0.10296, 0.13493, 0.21884, 0.43987, 1.0280, 2.5977", \
                        "0.080816, 0.093249, 0.12508, 0.20859, 0.43030, 1.0188, 2.5887", \
                        "0.0093079, 0.022828, 0.055291, 0.13850, 0.35964, 0.94885, 2.5190");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10082, 0.10752, 0.12257, 0.15696, 0.24264, 0.46966, 1.0758", \
                        "0.10793, 0.11461, 0.12966, 0.16405, 0.24975, 0.47674, 1.0829", \
                        "0.12618, 0.13285, 0.14790, 0.18232, 0.26800, 0.49498, 1.1012", \
                        "0.17012, 0.17679, 0.19190, 0.22639, 0.31213, 0.53915, 1.1453", \
                        "0.27336, 0.28006, 0.29523, 0.32984, 0.41568, 0.64277, 1.2490", \
                        "0.50294, 0.51048, 0.52691, 0.56275, 0.64883, 0.87581, 1.4821", \
                        "0.97199, 0.98206, 1.0027, 1.0433, 1.1323, 1.3599, 1.9657");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039975, 0.056490, 0.10090, 0.21965, 0.53720, 1.3851, 3.6492", \
                        "0.039938, 0.056462, 0.10091, 0.21979, 0.53727, 1.3850, 3.6492", \
                        "0.039966, 0.056471, 0.10093, 0.21977, 0.53726, 1.3850, 3.6492", \
                        "0.040992, 0.057489, 0.10141, 0.21973, 0.53719, 1.3851, 3.6493", \
                        "0.041602, 0.057944, 0.10204, 0.22077, 0.53749, 1.3851, 3.6492", \
                        "0.044375, 0.059637, 0.10276, 0.22123, 0.53876, 1.3856, 3.6491", \
                        "0.053234, 0.066520, 0.10614, 0.22190, 0.53910, 1.3869, 3.6497");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024213, 0.030152, 0.045304, 0.085424, 0.19680, 0.50154, 1.3176", \
                        "0.024220, 0.030152, 0.045271, 0.085399, 0.19679, 0.50155, 1.3176", \
                        "0.024230, 0.030153, 0.045288, 0.085414, 0.19679, 0.50156, 1.3176", \
                        "0.024282, 0.030222, 0.045355, 0.085398, 0.19679, 0.50153, 1.3176", \
                        "0.024451, 0.030352, 0.045395, 0.085424, 0.19679, 0.50157, 1.3175", \
                        "0.029461, 0.035136, 0.049436, 0.087779, 0.19727, 0.50159, 1.3175", \
                        "0.043147, 0.048927, 0.063101, 0.098708, 0.20306, 0.50307, 1.3174");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0032516, 0.0041111, 0.0063347, 0.012178, 0.027757, 0.069367, 0.18045", \
                        "0.0031762, 0.0040362, 0.0062749, 0.012138, 0.027726, 0.069337, 0.18042", \
                        "0.0030716, 0.0039285, 0.0061744, 0.012062, 0.027666, 0.069281, 0.18036", \
                        "0.0029457, 0.0037970, 0.0060389, 0.011940, 0.027567, 0.069192, 0.18028", \
                        "0.0028096, 0.0036557, 0.0058901, 0.011792, 0.027440, 0.069082, 0.18018", \
                        "0.0026933, 0.0035349, 0.0057605, 0.011659, 0.027311, 0.068976, 0.18010", \
                        "0.0026074, 0.0034457, 0.0056638, 0.011551, 0.027202, 0.068883, 0.18003");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0073478, 0.0065764, 0.0044367, -0.0013846, -0.016973, -0.058595, -0.16972", \
                        "0.0072409, 0.0064681, 0.0043293, -0.0014893, -0.017077, -0.058699, -0.16983", \
                        "0.0071426, 0.0063683, 0.0042314, -0.0015823, -0.017169, -0.058790, -0.16992", \
                        "0.0070530, 0.0062767, 0.0041467, -0.0016548, -0.017232, -0.058851, -0.16998", \
                        "0.0069513, 0.0061746, 0.0040514, -0.0017267, -0.017284, -0.058894, -0.17002", \
                        "0.0068597, 0.0060791, 0.0039564, -0.0018053, -0.017334, -0.058929, -0.17005", \
                        "0.0067837, 0.0059965, 0.0038679, -0.0018905, -0.017399, -0.058968, -0.17008");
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
                    values ("0.060873, 0.073117, 0.10474, 0.18740, 0.40751, 0.99529, 2.5648", \
                        "0.064750, 0.077076, 0.10885, 0.19177, 0.41200, 0.99975, 2.5692", \
                        "0.073077, 0.085265, 0.11721, 0.20039, 0.42082, 1.0086, 2.5782", \
                        "0.083325, 0.095679, 0.12773, 0.21106, 0.43180, 1.0197, 2.5893", \
                        "0.090674, 0.10296, 0.13493, 0.21884, 0.43987, 1.0280, 2.5977", \
                        "0.080816, 0.093249, 0.12508, 0.20859, 0.43030, 1.0188, 2.5887", \
                        "0.0093079, 0.022828, 0.055291, 0.13850, 0.35964, 0.94885, 2.5190");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10082, 0.10752, 0.12257, 0.15696, 0.24264, 0.46966, 1.0758", \
                        "0.10793, 0.11461, 0.12966, 0.16405, 0.24975, 0.47674, 1.0829", \
                        "0.12618, 0.13285, 0.14790, 0.18232, 0.26800, 0.49498, 1.1012", \
                        "0.17012, 0.17679, 0.19190, 0.22639, 0.31213, 0.53915, 1.1453", \
                        "0.27336, 0.28006, 0.29523, 0.32984, 0.41568, 0.64277, 1.2490", \
                        "0.50294, 0.51048, 0.52691, 0.56275, 0.64883, 0.87581, 1.4821", \
                        "0.97199, 0.98206, 1.0027, 1.0433, 1.1323, 1.3599, 1.9657");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039975, 0.056490, 0.10090, 0.21965, 0.53720, 1.3851, 3.6492", \
                        "0.039938, 0.056462, 0.10091, 0.21979, 0.53727, 1.3850, 3.6492", \
                        "0.039966, 0.056471, 0.10093, 0.21977, 0.53726, 1.3850, 3.6492", \
                        "0.040992, 0.057489, 0.10141, 0.21973, 0.53719, 1.3851, 3.6493", \
                        "0.041602, 0.057944, 0.10204, 0.22077, 0.53749, 1.3851, 3.6492", \
                        "0.044375, 0.059637, 0.10276, 0.22123, 0.53876, 1.3856, 3.6491", \
                        "0.053234, 0.066520, 0.10614, 0.22190, 0.53910, 1.3869, 3.6497");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024213, 0.030152, 0.045304, 0.085424, 0.19680, 0.50154, 1.3176", \
                        "0.024220, 0.030152, 0.045271, 0.085399, 0.19679, 0.50155, 1.3176", \
                        "0.024230, 0.030153, 0.045288, 0.085414, 0.19679, 0.50156, 1.3176", \
                        "0.024282, 0.030222, 0.045355, 0.085398, 0.19679, 0.50153, 1.3176", \
                        "0.024451, 0.030352, 0.045395, 0.085424, 0.19679, 0.50157, 1.3175", \
                        "0.029461, 0.035136, 0.049436, 0.087779, 0.19727, 0.50159, 1.3175", \
                        "0.043147, 0.048927, 0.063101, 0.098708, 0.20306, 0.50307, 1.3174");
                }
            }
        }
    }
}
