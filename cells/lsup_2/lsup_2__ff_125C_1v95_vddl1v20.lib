/* gatelabs standard cells at ff_125C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_125C_1v95_vddl1v20") {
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
    operating_conditions ("ff_125C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v20";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 2.9251;
        leakage_power () {
            value : 4.2194;
            when : "!A";
        }
        leakage_power () {
            value : 1.6309;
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
            capacitance : 0.0048283;
            rise_capacitance : 0.0048280;
            fall_capacitance : 0.0048286;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29275;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.072283, 0.078172, 0.092593, 0.12599, 0.21276, 0.46161, 1.1846", \
                        "0.078591, 0.084473, 0.098885, 0.13228, 0.21904, 0.46787, 1.1909", \
                        "0.093801, 0.099700, 0.11410, 0.14743, 0.23412, 0.48302, 1.2061", \
                        "0.13161, 0.13745, 0.15170, 0.18465, 0.27101, 0.51991, 1.2430", \
                        "0.22090, 0.22694, 0.24155, 0.27381, 0.35877, 0.60686, 1.3299", \
                        "0.40427, 0.41092, 0.42731, 0.46221, 0.54535, 0.79098, 1.5128", \
                        "0.77715, 0.78429, 0.80171, 0.83933, 0.92204, 1.1643, 1.8831");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.28514, 0.28986, 0.30110, 0.32516, 0.37460, 0.48345, 0.77184", \
                        "0.28863, 0.29334, 0.30457, 0.32863, 0.37807, 0.48692, 0.77527", \
                        "0.29926, 0.30398, 0.31518, 0.33925, 0.38864, 0.49748, 0.78585", \
                        "0.32856, 0.33329, 0.34450, 0.36853, 0.41793, 0.52670, 0.81508", \
                        "0.40096, 0.40571, 0.41690, 0.44093, 0.49033, 0.59915, 0.88742", \
                        "0.53253, 0.53731, 0.54854, 0.57257, 0.62195, 0.73073, 1.0191", \
                        "0.72317, 0.72792, 0.73913, 0.76324, 0.81266, 0.92170, 1.2104");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025402, 0.030761, 0.044024, 0.079920, 0.19491, 0.54316, 1.5594", \
                        "0.025417, 0.030775, 0.044026, 0.079953, 0.19487, 0.54295, 1.5595", \
                        "0.025381, 0.030776, 0.043994, 0.079970, 0.19481, 0.54321, 1.5593", \
                        "0.025362, 0.030742, 0.043980, 0.079895, 0.19491, 0.54295, 1.5596", \
                        "0.029727, 0.034945, 0.047297, 0.081099, 0.19494, 0.54318, 1.5597", \
                        "0.038780, 0.044113, 0.057549, 0.088722, 0.19603, 0.54334, 1.5594", \
                        "0.046746, 0.052044, 0.066079, 0.097037, 0.19897, 0.54364, 1.5600");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027771, 0.030945, 0.038708, 0.056736, 0.10050, 0.22254, 0.60108", \
                        "0.027817, 0.030949, 0.038692, 0.056745, 0.10051, 0.22258, 0.60101", \
                        "0.027755, 0.030967, 0.038710, 0.056759, 0.10051, 0.22259, 0.60106", \
                        "0.027837, 0.030973, 0.038707, 0.056769, 0.10052, 0.22260, 0.60110", \
                        "0.027800, 0.030969, 0.038713, 0.056783, 0.10053, 0.22259, 0.60117", \
                        "0.027986, 0.031131, 0.038873, 0.056874, 0.10058, 0.22260, 0.60096", \
                        "0.028034, 0.031147, 0.038916, 0.056993, 0.10077, 0.22286, 0.60169");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.042922, 0.044517, 0.049542, 0.064960, 0.11023, 0.24121, 0.62158", \
                        "0.042894, 0.044495, 0.049513, 0.064925, 0.11021, 0.24116, 0.62155", \
                        "0.043133, 0.044742, 0.049760, 0.065129, 0.11038, 0.24136, 0.62174", \
                        "0.044946, 0.046535, 0.051499, 0.066722, 0.11177, 0.24276, 0.62324", \
                        "0.052950, 0.054400, 0.059072, 0.073768, 0.11811, 0.24869, 0.62913", \
                        "0.070733, 0.071951, 0.076199, 0.090177, 0.13339, 0.26269, 0.64257", \
                        "0.10282, 0.10386, 0.10779, 0.12124, 0.16341, 0.29102, 0.66934");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.061575, 0.059218, 0.052931, 0.036505, -0.0086690, -0.13926, -0.51950", \
                        "0.061068, 0.058707, 0.052429, 0.035985, -0.0091910, -0.13980, -0.51999", \
                        "0.060401, 0.058050, 0.051753, 0.035302, -0.0098803, -0.14049, -0.52068", \
                        "0.059770, 0.057415, 0.051105, 0.034664, -0.010531, -0.14115, -0.52132", \
                        "0.060144, 0.057792, 0.051485, 0.035035, -0.010175, -0.14078, -0.52095", \
                        "0.063636, 0.061272, 0.054978, 0.038490, -0.0067519, -0.13734, -0.51750", \
                        "0.070216, 0.067837, 0.061508, 0.045019, -0.00025265, -0.13082, -0.51098");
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.072283, 0.078172, 0.092593, 0.12599, 0.21276, 0.46161, 1.1846", \
                        "0.078591, 0.084473, 0.098885, 0.13228, 0.21904, 0.46787, 1.1909", \
                        "0.093801, 0.099700, 0.11410, 0.14743, 0.23412, 0.48302, 1.2061", \
                        "0.13161, 0.13745, 0.15170, 0.18465, 0.27101, 0.51991, 1.2430", \
                        "0.22090, 0.22694, 0.24155, 0.27381, 0.35877, 0.60686, 1.3299", \
                        "0.40427, 0.41092, 0.42731, 0.46221, 0.54535, 0.79098, 1.5128", \
                        "0.77715, 0.78429, 0.80171, 0.83933, 0.92204, 1.1643, 1.8831");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.28514, 0.28986, 0.30110, 0.32516, 0.37460, 0.48345, 0.77184", \
                        "0.28863, 0.29334, 0.30457, 0.32863, 0.37807, 0.48692, 0.77527", \
                        "0.29926, 0.30398, 0.31518, 0.33925, 0.38864, 0.49748, 0.78585", \
                        "0.32856, 0.33329, 0.34450, 0.36853, 0.41793, 0.52670, 0.81508", \
                        "0.40096, 0.40571, 0.41690, 0.44093, 0.49033, 0.59915, 0.88742", \
                        "0.53253, 0.53731, 0.54854, 0.57257, 0.62195, 0.73073, 1.0191", \
                        "0.72317, 0.72792, 0.73913, 0.76324, 0.81266, 0.92170, 1.2104");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025402, 0.030761, 0.044024, 0.079920, 0.19491, 0.54316, 1.5594", \
                        "0.025417, 0.030775, 0.044026, 0.079953, 0.19487, 0.54295, 1.5595", \
                        "0.025381, 0.030776, 0.043994, 0.079970, 0.19481, 0.54321, 1.5593", \
                        "0.025362, 0.030742, 0.043980, 0.079895, 0.19491, 0.54295, 1.5596", \
                        "0.029727, 0.034945, 0.047297, 0.081099, 0.19494, 0.54318, 1.5597", \
                        "0.038780, 0.044113, 0.057549, 0.088722, 0.19603, 0.54334, 1.5594", \
                        "0.046746, 0.052044, 0.066079, 0.097037, 0.19897, 0.54364, 1.5600");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027771, 0.030945, 0.038708, 0.056736, 0.10050, 0.22254, 0.60108", \
                        "0.027817, 0.030949, 0.038692, 0.056745, 0.10051, 0.22258, 0.60101", \
                        "0.027755, 0.030967, 0.038710, 0.056759, 0.10051, 0.22259, 0.60106", \
                        "0.027837, 0.030973, 0.038707, 0.056769, 0.10052, 0.22260, 0.60110", \
                        "0.027800, 0.030969, 0.038713, 0.056783, 0.10053, 0.22259, 0.60117", \
                        "0.027986, 0.031131, 0.038873, 0.056874, 0.10058, 0.22260, 0.60096", \
                        "0.028034, 0.031147, 0.038916, 0.056993, 0.10077, 0.22286, 0.60169");
                }
            }
        }
    }
}
