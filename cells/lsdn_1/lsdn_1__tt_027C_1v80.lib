/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_027C_1v80") {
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0092551;
        leakage_power () {
            value : 0.0092551;
            when : "!A";
        }
        leakage_power () {
            value : 0.0092551;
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
            capacitance : 0.0021657;
            rise_capacitance : 0.0021658;
            fall_capacitance : 0.0021657;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14176;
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
                    values ("0.057376, 0.064434, 0.081903, 0.12636, 0.24347, 0.55526, 1.3876", \
                        "0.061733, 0.068779, 0.086236, 0.13075, 0.24782, 0.55964, 1.3919", \
                        "0.072401, 0.079378, 0.096754, 0.14132, 0.25859, 0.57044, 1.4028", \
                        "0.093554, 0.10070, 0.11822, 0.16283, 0.28027, 0.59218, 1.4245", \
                        "0.12197, 0.12966, 0.14767, 0.19259, 0.31027, 0.62245, 1.4549", \
                        "0.15256, 0.16194, 0.18171, 0.22702, 0.34475, 0.65741, 1.4899", \
                        "0.16775, 0.18045, 0.20552, 0.25416, 0.37169, 0.68418, 1.5173");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065129, 0.071250, 0.085141, 0.11746, 0.19972, 0.41829, 1.0017", \
                        "0.070452, 0.076565, 0.090454, 0.12278, 0.20508, 0.42368, 1.0071", \
                        "0.083705, 0.089772, 0.10365, 0.13604, 0.21842, 0.43699, 1.0204", \
                        "0.11468, 0.12080, 0.13476, 0.16731, 0.24982, 0.46851, 1.0520", \
                        "0.16999, 0.17697, 0.19219, 0.22607, 0.30916, 0.52786, 1.1114", \
                        "0.25801, 0.26693, 0.28507, 0.32147, 0.40576, 0.62546, 1.2088", \
                        "0.39883, 0.41068, 0.43442, 0.47772, 0.56503, 0.78460, 1.3691");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021513, 0.029772, 0.052439, 0.11439, 0.28098, 0.72526, 1.9119", \
                        "0.021526, 0.029764, 0.052410, 0.11446, 0.28082, 0.72532, 1.9122", \
                        "0.021569, 0.029846, 0.052445, 0.11444, 0.28083, 0.72529, 1.9118", \
                        "0.023035, 0.030974, 0.053042, 0.11452, 0.28093, 0.72508, 1.9120", \
                        "0.026652, 0.033986, 0.054886, 0.11560, 0.28144, 0.72543, 1.9122", \
                        "0.034941, 0.041708, 0.060075, 0.11711, 0.28230, 0.72609, 1.9123", \
                        "0.049623, 0.057128, 0.073869, 0.12402, 0.28314, 0.72715, 1.9133");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017518, 0.023000, 0.037268, 0.075915, 0.18259, 0.47068, 1.2404", \
                        "0.017521, 0.023003, 0.037271, 0.075903, 0.18258, 0.47064, 1.2403", \
                        "0.017582, 0.023033, 0.037321, 0.075913, 0.18256, 0.47058, 1.2404", \
                        "0.018233, 0.023583, 0.037648, 0.076040, 0.18260, 0.47059, 1.2402", \
                        "0.022807, 0.027919, 0.041326, 0.078523, 0.18326, 0.47067, 1.2404", \
                        "0.031592, 0.036969, 0.049576, 0.083731, 0.18589, 0.47187, 1.2402", \
                        "0.045569, 0.052304, 0.066287, 0.097409, 0.19115, 0.47355, 1.2418");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0066124, 0.0080835, 0.011871, 0.021659, 0.047465, 0.11629, 0.30000", \
                        "0.0064113, 0.0078758, 0.011659, 0.021456, 0.047271, 0.11610, 0.29980", \
                        "0.0061006, 0.0075525, 0.011320, 0.021142, 0.046970, 0.11583, 0.29949", \
                        "0.0058112, 0.0072354, 0.010979, 0.020805, 0.046704, 0.11557, 0.29928", \
                        "0.0056895, 0.0070896, 0.010810, 0.020633, 0.046564, 0.11547, 0.29922", \
                        "0.0059526, 0.0073343, 0.011021, 0.020806, 0.046741, 0.11567, 0.29947", \
                        "0.0071041, 0.0084637, 0.012107, 0.021842, 0.047756, 0.11672, 0.30055");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012194, 0.010981, 0.0075645, -0.0019316, -0.027625, -0.096396, -0.28009", \
                        "0.011989, 0.010777, 0.0073641, -0.0021288, -0.027819, -0.096588, -0.28026", \
                        "0.011751, 0.010517, 0.0071034, -0.0023574, -0.028033, -0.096795, -0.28048", \
                        "0.011514, 0.010263, 0.0068399, -0.0025986, -0.028219, -0.096948, -0.28060", \
                        "0.011435, 0.010167, 0.0067106, -0.0027035, -0.028266, -0.096934, -0.28057", \
                        "0.011731, 0.010428, 0.0069323, -0.0025069, -0.028028, -0.096645, -0.28025", \
                        "0.012878, 0.011541, 0.0079992, -0.0014919, -0.027021, -0.095604, -0.27918");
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
                    values ("0.057376, 0.064434, 0.081903, 0.12636, 0.24347, 0.55526, 1.3876", \
                        "0.061733, 0.068779, 0.086236, 0.13075, 0.24782, 0.55964, 1.3919", \
                        "0.072401, 0.079378, 0.096754, 0.14132, 0.25859, 0.57044, 1.4028", \
                        "0.093554, 0.10070, 0.11822, 0.16283, 0.28027, 0.59218, 1.4245", \
                        "0.12197, 0.12966, 0.14767, 0.19259, 0.31027, 0.62245, 1.4549", \
                        "0.15256, 0.16194, 0.18171, 0.22702, 0.34475, 0.65741, 1.4899", \
                        "0.16775, 0.18045, 0.20552, 0.25416, 0.37169, 0.68418, 1.5173");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065129, 0.071250, 0.085141, 0.11746, 0.19972, 0.41829, 1.0017", \
                        "0.070452, 0.076565, 0.090454, 0.12278, 0.20508, 0.42368, 1.0071", \
                        "0.083705, 0.089772, 0.10365, 0.13604, 0.21842, 0.43699, 1.0204", \
                        "0.11468, 0.12080, 0.13476, 0.16731, 0.24982, 0.46851, 1.0520", \
                        "0.16999, 0.17697, 0.19219, 0.22607, 0.30916, 0.52786, 1.1114", \
                        "0.25801, 0.26693, 0.28507, 0.32147, 0.40576, 0.62546, 1.2088", \
                        "0.39883, 0.41068, 0.43442, 0.47772, 0.56503, 0.78460, 1.3691");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021513, 0.029772, 0.052439, 0.11439, 0.28098, 0.72526, 1.9119", \
                        "0.021526, 0.029764, 0.052410, 0.11446, 0.28082, 0.72532, 1.9122", \
                        "0.021569, 0.029846, 0.052445, 0.11444, 0.28083, 0.72529, 1.9118", \
                        "0.023035, 0.030974, 0.053042, 0.11452, 0.28093, 0.72508, 1.9120", \
                        "0.026652, 0.033986, 0.054886, 0.11560, 0.28144, 0.72543, 1.9122", \
                        "0.034941, 0.041708, 0.060075, 0.11711, 0.28230, 0.72609, 1.9123", \
                        "0.049623, 0.057128, 0.073869, 0.12402, 0.28314, 0.72715, 1.9133");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017518, 0.023000, 0.037268, 0.075915, 0.18259, 0.47068, 1.2404", \
                        "0.017521, 0.023003, 0.037271, 0.075903, 0.18258, 0.47064, 1.2403", \
                        "0.017582, 0.023033, 0.037321, 0.075913, 0.18256, 0.47058, 1.2404", \
                        "0.018233, 0.023583, 0.037648, 0.076040, 0.18260, 0.47059, 1.2402", \
                        "0.022807, 0.027919, 0.041326, 0.078523, 0.18326, 0.47067, 1.2404", \
                        "0.031592, 0.036969, 0.049576, 0.083731, 0.18589, 0.47187, 1.2402", \
                        "0.045569, 0.052304, 0.066287, 0.097409, 0.19115, 0.47355, 1.2418");
                }
            }
        }
    }
}
