/* gatelabs standard cells at tt_n40C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_n40C_1v80_vddl1v20") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.019771;
        leakage_power () {
            value : 0.021088;
            when : "!A";
        }
        leakage_power () {
            value : 0.018455;
            when : "A";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0044089;
            rise_capacitance : 0.0044075;
            fall_capacitance : 0.0044103;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.099253;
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
                    values ("0.096032, 0.10656, 0.13224, 0.19549, 0.36055, 0.79843, 1.9665", \
                        "0.10352, 0.11406, 0.13970, 0.20299, 0.36813, 0.80593, 1.9740", \
                        "0.12102, 0.13154, 0.15710, 0.22036, 0.38555, 0.82349, 1.9915", \
                        "0.16276, 0.17317, 0.19855, 0.26163, 0.42698, 0.86516, 2.0334", \
                        "0.26370, 0.27399, 0.29918, 0.36206, 0.52747, 0.96591, 2.1345", \
                        "0.48825, 0.49916, 0.52460, 0.58723, 0.75233, 1.1909, 2.3597", \
                        "0.96593, 0.97921, 1.0063, 1.0688, 1.2337, 1.6720, 2.8410");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.60419, 0.61162, 0.62745, 0.65858, 0.72113, 0.86387, 1.2323", \
                        "0.60846, 0.61595, 0.63174, 0.66286, 0.72549, 0.86812, 1.2366", \
                        "0.62304, 0.63055, 0.64634, 0.67746, 0.74004, 0.88268, 1.2513", \
                        "0.66498, 0.67246, 0.68833, 0.71938, 0.78198, 0.92469, 1.2932", \
                        "0.77145, 0.77893, 0.79467, 0.82561, 0.88810, 1.0306, 1.3991", \
                        "1.0241, 1.0315, 1.0473, 1.0783, 1.1407, 1.2831, 1.6515", \
                        "1.6137, 1.6211, 1.6369, 1.6679, 1.7304, 1.8729, 2.2411");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038441, 0.049756, 0.080173, 0.16486, 0.39560, 1.0134, 2.6641", \
                        "0.038430, 0.049662, 0.080170, 0.16484, 0.39549, 1.0134, 2.6640", \
                        "0.038435, 0.049674, 0.080175, 0.16469, 0.39558, 1.0132, 2.6641", \
                        "0.038375, 0.049693, 0.080243, 0.16470, 0.39547, 1.0132, 2.6643", \
                        "0.038708, 0.049930, 0.080279, 0.16490, 0.39566, 1.0132, 2.6643", \
                        "0.045123, 0.054582, 0.082383, 0.16513, 0.39565, 1.0134, 2.6641", \
                        "0.059075, 0.066049, 0.088380, 0.16648, 0.39614, 1.0134, 2.6640");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032076, 0.036667, 0.047505, 0.072858, 0.13616, 0.31005, 0.79473", \
                        "0.032136, 0.036670, 0.047486, 0.072870, 0.13617, 0.31004, 0.79475", \
                        "0.032108, 0.036645, 0.047468, 0.072894, 0.13619, 0.31006, 0.79471", \
                        "0.032129, 0.036690, 0.047479, 0.072879, 0.13616, 0.31004, 0.79469", \
                        "0.032017, 0.036593, 0.047490, 0.072900, 0.13622, 0.31001, 0.79476", \
                        "0.032097, 0.036595, 0.047518, 0.072916, 0.13616, 0.31005, 0.79470", \
                        "0.032076, 0.036659, 0.047491, 0.072920, 0.13616, 0.31003, 0.79476");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024600, 0.026019, 0.029792, 0.039643, 0.065554, 0.13443, 0.31815", \
                        "0.024531, 0.025953, 0.029721, 0.039580, 0.065498, 0.13437, 0.31809", \
                        "0.024574, 0.025994, 0.029750, 0.039600, 0.065539, 0.13442, 0.31815", \
                        "0.025201, 0.026606, 0.030327, 0.040150, 0.066107, 0.13503, 0.31878", \
                        "0.028228, 0.029619, 0.033314, 0.043106, 0.069070, 0.13806, 0.32186", \
                        "0.036317, 0.037670, 0.041328, 0.051072, 0.077005, 0.14604, 0.32991", \
                        "0.053212, 0.054542, 0.058154, 0.067831, 0.093695, 0.16268, 0.34662");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040240, 0.038961, 0.035531, 0.026145, 0.00059729, -0.068101, -0.25182", \
                        "0.039717, 0.038453, 0.035018, 0.025631, 0.000089580, -0.068614, -0.25233", \
                        "0.039062, 0.037791, 0.034349, 0.024966, -0.00058788, -0.069292, -0.25300", \
                        "0.038443, 0.037166, 0.033720, 0.024327, -0.0012280, -0.069922, -0.25363", \
                        "0.037984, 0.036714, 0.033265, 0.023853, -0.0017040, -0.070419, -0.25410", \
                        "0.037638, 0.036361, 0.032918, 0.023503, -0.0020634, -0.070771, -0.25446", \
                        "0.037357, 0.036084, 0.032637, 0.023224, -0.0023395, -0.071050, -0.25473");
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
                    values ("0.096032, 0.10656, 0.13224, 0.19549, 0.36055, 0.79843, 1.9665", \
                        "0.10352, 0.11406, 0.13970, 0.20299, 0.36813, 0.80593, 1.9740", \
                        "0.12102, 0.13154, 0.15710, 0.22036, 0.38555, 0.82349, 1.9915", \
                        "0.16276, 0.17317, 0.19855, 0.26163, 0.42698, 0.86516, 2.0334", \
                        "0.26370, 0.27399, 0.29918, 0.36206, 0.52747, 0.96591, 2.1345", \
                        "0.48825, 0.49916, 0.52460, 0.58723, 0.75233, 1.1909, 2.3597", \
                        "0.96593, 0.97921, 1.0063, 1.0688, 1.2337, 1.6720, 2.8410");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.60419, 0.61162, 0.62745, 0.65858, 0.72113, 0.86387, 1.2323", \
                        "0.60846, 0.61595, 0.63174, 0.66286, 0.72549, 0.86812, 1.2366", \
                        "0.62304, 0.63055, 0.64634, 0.67746, 0.74004, 0.88268, 1.2513", \
                        "0.66498, 0.67246, 0.68833, 0.71938, 0.78198, 0.92469, 1.2932", \
                        "0.77145, 0.77893, 0.79467, 0.82561, 0.88810, 1.0306, 1.3991", \
                        "1.0241, 1.0315, 1.0473, 1.0783, 1.1407, 1.2831, 1.6515", \
                        "1.6137, 1.6211, 1.6369, 1.6679, 1.7304, 1.8729, 2.2411");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038441, 0.049756, 0.080173, 0.16486, 0.39560, 1.0134, 2.6641", \
                        "0.038430, 0.049662, 0.080170, 0.16484, 0.39549, 1.0134, 2.6640", \
                        "0.038435, 0.049674, 0.080175, 0.16469, 0.39558, 1.0132, 2.6641", \
                        "0.038375, 0.049693, 0.080243, 0.16470, 0.39547, 1.0132, 2.6643", \
                        "0.038708, 0.049930, 0.080279, 0.16490, 0.39566, 1.0132, 2.6643", \
                        "0.045123, 0.054582, 0.082383, 0.16513, 0.39565, 1.0134, 2.6641", \
                        "0.059075, 0.066049, 0.088380, 0.16648, 0.39614, 1.0134, 2.6640");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032076, 0.036667, 0.047505, 0.072858, 0.13616, 0.31005, 0.79473", \
                        "0.032136, 0.036670, 0.047486, 0.072870, 0.13617, 0.31004, 0.79475", \
                        "0.032108, 0.036645, 0.047468, 0.072894, 0.13619, 0.31006, 0.79471", \
                        "0.032129, 0.036690, 0.047479, 0.072879, 0.13616, 0.31004, 0.79469", \
                        "0.032017, 0.036593, 0.047490, 0.072900, 0.13622, 0.31001, 0.79476", \
                        "0.032097, 0.036595, 0.047518, 0.072916, 0.13616, 0.31005, 0.79470", \
                        "0.032076, 0.036659, 0.047491, 0.072920, 0.13616, 0.31003, 0.79476");
                }
            }
        }
    }
}
