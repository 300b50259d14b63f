/* gatelabs standard cells at ff_027C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_027C_1v95_vddl1v20") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v20";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.035441;
        leakage_power () {
            value : 0.039536;
            when : "!A";
        }
        leakage_power () {
            value : 0.031346;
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
            capacitance : 0.0046948;
            rise_capacitance : 0.0046948;
            fall_capacitance : 0.0046949;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13126;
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
                    values ("0.072716, 0.080930, 0.10050, 0.14785, 0.27048, 0.59566, 1.4628", \
                        "0.079481, 0.087692, 0.10725, 0.15461, 0.27729, 0.60245, 1.4696", \
                        "0.095663, 0.10385, 0.12333, 0.17064, 0.29341, 0.61856, 1.4858", \
                        "0.13531, 0.14336, 0.16261, 0.20966, 0.33246, 0.65784, 1.5251", \
                        "0.22708, 0.23551, 0.25459, 0.30100, 0.42338, 0.74886, 1.6163", \
                        "0.41784, 0.42797, 0.44894, 0.49495, 0.61622, 0.94103, 1.8085", \
                        "0.81706, 0.82861, 0.85251, 0.89897, 1.0186, 1.3420, 2.2087");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30113, 0.30717, 0.32037, 0.34667, 0.40005, 0.52302, 0.84246", \
                        "0.30565, 0.31170, 0.32486, 0.35121, 0.40458, 0.52753, 0.84704", \
                        "0.31923, 0.32525, 0.33842, 0.36475, 0.41810, 0.54110, 0.86061", \
                        "0.35559, 0.36167, 0.37479, 0.40110, 0.45445, 0.57741, 0.89700", \
                        "0.44527, 0.45132, 0.46445, 0.49074, 0.54403, 0.66695, 0.98640", \
                        "0.65319, 0.65923, 0.67239, 0.69867, 0.75199, 0.87488, 1.1944", \
                        "1.0528, 1.0589, 1.0721, 1.0984, 1.1518, 1.2749, 1.5943");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031747, 0.039998, 0.062267, 0.12541, 0.30000, 0.76929, 2.0228", \
                        "0.031744, 0.039981, 0.062226, 0.12539, 0.30003, 0.76929, 2.0227", \
                        "0.031785, 0.040032, 0.062302, 0.12534, 0.30006, 0.76906, 2.0225", \
                        "0.031874, 0.040099, 0.062374, 0.12548, 0.30003, 0.76921, 2.0227", \
                        "0.036816, 0.043975, 0.064112, 0.12571, 0.30022, 0.76902, 2.0227", \
                        "0.046616, 0.053730, 0.071400, 0.12769, 0.30024, 0.76940, 2.0228", \
                        "0.057235, 0.064834, 0.080977, 0.13184, 0.30056, 0.76952, 2.0226");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026128, 0.030381, 0.040231, 0.062788, 0.11925, 0.27550, 0.71070", \
                        "0.026113, 0.030376, 0.040224, 0.062776, 0.11925, 0.27582, 0.71033", \
                        "0.026134, 0.030377, 0.040230, 0.062794, 0.11933, 0.27555, 0.71028", \
                        "0.026132, 0.030373, 0.040229, 0.062776, 0.11926, 0.27582, 0.71002", \
                        "0.026128, 0.030363, 0.040227, 0.062800, 0.11933, 0.27564, 0.71071", \
                        "0.026128, 0.030363, 0.040220, 0.062793, 0.11931, 0.27551, 0.70993", \
                        "0.026202, 0.030450, 0.040334, 0.062899, 0.11947, 0.27596, 0.71073");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029455, 0.031074, 0.035452, 0.047029, 0.077469, 0.15834, 0.37399", \
                        "0.029441, 0.031058, 0.035430, 0.047011, 0.077458, 0.15834, 0.37398", \
                        "0.029743, 0.031354, 0.035710, 0.047274, 0.077740, 0.15864, 0.37429", \
                        "0.031487, 0.033070, 0.037372, 0.048864, 0.079336, 0.16030, 0.37599", \
                        "0.037533, 0.039047, 0.043218, 0.054560, 0.084930, 0.16592, 0.38167", \
                        "0.050821, 0.052241, 0.056240, 0.067323, 0.097434, 0.17826, 0.39404", \
                        "0.076782, 0.078122, 0.081966, 0.092765, 0.12246, 0.20288, 0.41850");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043640, 0.042047, 0.037889, 0.026792, -0.0032401, -0.083895, -0.29948", \
                        "0.043092, 0.041496, 0.037340, 0.026235, -0.0037914, -0.084446, -0.30003", \
                        "0.042440, 0.040848, 0.036683, 0.025580, -0.0044545, -0.085115, -0.30069", \
                        "0.041862, 0.040272, 0.036100, 0.024984, -0.0050541, -0.085703, -0.30128", \
                        "0.041440, 0.039842, 0.035676, 0.024561, -0.0054908, -0.086149, -0.30171", \
                        "0.043064, 0.041461, 0.037297, 0.026176, -0.0038699, -0.084510, -0.30009", \
                        "0.048465, 0.046864, 0.042689, 0.031558, 0.0015145, -0.079110, -0.29465");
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
                    values ("0.072716, 0.080930, 0.10050, 0.14785, 0.27048, 0.59566, 1.4628", \
                        "0.079481, 0.087692, 0.10725, 0.15461, 0.27729, 0.60245, 1.4696", \
                        "0.095663, 0.10385, 0.12333, 0.17064, 0.29341, 0.61856, 1.4858", \
                        "0.13531, 0.14336, 0.16261, 0.20966, 0.33246, 0.65784, 1.5251", \
                        "0.22708, 0.23551, 0.25459, 0.30100, 0.42338, 0.74886, 1.6163", \
                        "0.41784, 0.42797, 0.44894, 0.49495, 0.61622, 0.94103, 1.8085", \
                        "0.81706, 0.82861, 0.85251, 0.89897, 1.0186, 1.3420, 2.2087");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30113, 0.30717, 0.32037, 0.34667, 0.40005, 0.52302, 0.84246", \
                        "0.30565, 0.31170, 0.32486, 0.35121, 0.40458, 0.52753, 0.84704", \
                        "0.31923, 0.32525, 0.33842, 0.36475, 0.41810, 0.54110, 0.86061", \
                        "0.35559, 0.36167, 0.37479, 0.40110, 0.45445, 0.57741, 0.89700", \
                        "0.44527, 0.45132, 0.46445, 0.49074, 0.54403, 0.66695, 0.98640", \
                        "0.65319, 0.65923, 0.67239, 0.69867, 0.75199, 0.87488, 1.1944", \
                        "1.0528, 1.0589, 1.0721, 1.0984, 1.1518, 1.2749, 1.5943");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031747, 0.039998, 0.062267, 0.12541, 0.30000, 0.76929, 2.0228", \
                        "0.031744, 0.039981, 0.062226, 0.12539, 0.30003, 0.76929, 2.0227", \
                        "0.031785, 0.040032, 0.062302, 0.12534, 0.30006, 0.76906, 2.0225", \
                        "0.031874, 0.040099, 0.062374, 0.12548, 0.30003, 0.76921, 2.0227", \
                        "0.036816, 0.043975, 0.064112, 0.12571, 0.30022, 0.76902, 2.0227", \
                        "0.046616, 0.053730, 0.071400, 0.12769, 0.30024, 0.76940, 2.0228", \
                        "0.057235, 0.064834, 0.080977, 0.13184, 0.30056, 0.76952, 2.0226");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026128, 0.030381, 0.040231, 0.062788, 0.11925, 0.27550, 0.71070", \
                        "0.026113, 0.030376, 0.040224, 0.062776, 0.11925, 0.27582, 0.71033", \
                        "0.026134, 0.030377, 0.040230, 0.062794, 0.11933, 0.27555, 0.71028", \
                        "0.026132, 0.030373, 0.040229, 0.062776, 0.11926, 0.27582, 0.71002", \
                        "0.026128, 0.030363, 0.040227, 0.062800, 0.11933, 0.27564, 0.71071", \
                        "0.026128, 0.030363, 0.040220, 0.062793, 0.11931, 0.27551, 0.70993", \
                        "0.026202, 0.030450, 0.040334, 0.062899, 0.11947, 0.27596, 0.71073");
                }
            }
        }
    }
}
