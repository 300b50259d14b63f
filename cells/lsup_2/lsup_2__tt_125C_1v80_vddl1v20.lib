/* gatelabs standard cells at tt_125C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_125C_1v80_vddl1v20") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v20";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.30715;
        leakage_power () {
            value : 0.31703;
            when : "!A";
        }
        leakage_power () {
            value : 0.29726;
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
            capacitance : 0.0046505;
            rise_capacitance : 0.0046499;
            fall_capacitance : 0.0046512;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.26016;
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
                    values ("0.090700, 0.097635, 0.11403, 0.15177, 0.24725, 0.51812, 1.3044", \
                        "0.097299, 0.10423, 0.12062, 0.15836, 0.25385, 0.52470, 1.3110", \
                        "0.11303, 0.11997, 0.13635, 0.17403, 0.26949, 0.54040, 1.3267", \
                        "0.15139, 0.15831, 0.17460, 0.21206, 0.30741, 0.57838, 1.3648", \
                        "0.24509, 0.25211, 0.26830, 0.30526, 0.40011, 0.67109, 1.4578", \
                        "0.44595, 0.45501, 0.47514, 0.51441, 0.60819, 0.87832, 1.6649", \
                        "0.86959, 0.88040, 0.90484, 0.95000, 1.0435, 1.3117, 2.0974");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.37570, 0.38229, 0.39785, 0.43024, 0.49441, 0.63446, 1.0052", \
                        "0.37982, 0.38648, 0.40201, 0.43441, 0.49858, 0.63858, 1.0094", \
                        "0.39189, 0.39853, 0.41407, 0.44643, 0.51061, 0.65061, 1.0214", \
                        "0.42491, 0.43154, 0.44702, 0.47936, 0.54350, 0.68357, 1.0543", \
                        "0.50758, 0.51424, 0.52973, 0.56205, 0.62615, 0.76614, 1.1369", \
                        "0.68889, 0.69553, 0.71104, 0.74336, 0.80746, 0.94737, 1.3182", \
                        "1.0005, 1.0071, 1.0226, 1.0550, 1.1193, 1.2595, 1.6301");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029716, 0.035313, 0.049865, 0.091209, 0.22056, 0.61114, 1.7534", \
                        "0.029740, 0.035307, 0.049906, 0.091238, 0.22036, 0.61098, 1.7533", \
                        "0.029735, 0.035329, 0.049862, 0.091267, 0.22038, 0.61116, 1.7535", \
                        "0.029725, 0.035271, 0.049871, 0.091202, 0.22054, 0.61116, 1.7534", \
                        "0.032141, 0.037302, 0.051122, 0.091600, 0.22053, 0.61121, 1.7535", \
                        "0.044365, 0.050687, 0.063821, 0.097710, 0.22114, 0.61132, 1.7536", \
                        "0.058657, 0.066018, 0.081196, 0.11037, 0.22374, 0.61162, 1.7533");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033787, 0.038150, 0.048521, 0.071988, 0.12741, 0.28346, 0.76613", \
                        "0.033785, 0.038121, 0.048506, 0.071987, 0.12741, 0.28341, 0.76622", \
                        "0.033797, 0.038114, 0.048529, 0.071994, 0.12743, 0.28342, 0.76622", \
                        "0.033809, 0.038129, 0.048513, 0.071995, 0.12749, 0.28340, 0.76624", \
                        "0.033814, 0.038093, 0.048548, 0.072016, 0.12744, 0.28339, 0.76624", \
                        "0.033798, 0.038127, 0.048516, 0.072028, 0.12749, 0.28346, 0.76606", \
                        "0.033914, 0.038228, 0.048677, 0.072209, 0.12778, 0.28380, 0.76622");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036001, 0.037480, 0.041986, 0.055372, 0.094090, 0.20571, 0.52980", \
                        "0.035954, 0.037430, 0.041924, 0.055322, 0.094039, 0.20566, 0.52968", \
                        "0.036017, 0.037492, 0.041980, 0.055362, 0.094070, 0.20570, 0.52980", \
                        "0.036701, 0.038178, 0.042638, 0.055953, 0.094612, 0.20629, 0.53044", \
                        "0.040711, 0.042133, 0.046464, 0.059552, 0.098026, 0.20972, 0.53398", \
                        "0.052059, 0.053330, 0.057391, 0.070062, 0.10807, 0.21949, 0.54379", \
                        "0.075148, 0.076257, 0.080003, 0.092210, 0.12951, 0.24018, 0.56423");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.049002, 0.047263, 0.042522, 0.029446, -0.0083698, -0.11933, -0.44315", \
                        "0.048576, 0.046851, 0.042110, 0.029025, -0.0088115, -0.11976, -0.44356", \
                        "0.047957, 0.046241, 0.041497, 0.028409, -0.0094156, -0.12039, -0.44419", \
                        "0.047363, 0.045611, 0.040860, 0.027766, -0.010075, -0.12102, -0.44483", \
                        "0.046892, 0.045150, 0.040401, 0.027299, -0.010550, -0.12151, -0.44532", \
                        "0.048289, 0.046529, 0.041801, 0.028705, -0.0091464, -0.12010, -0.44392", \
                        "0.052063, 0.050314, 0.045553, 0.032439, -0.0054253, -0.11637, -0.44015");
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
                    values ("0.090700, 0.097635, 0.11403, 0.15177, 0.24725, 0.51812, 1.3044", \
                        "0.097299, 0.10423, 0.12062, 0.15836, 0.25385, 0.52470, 1.3110", \
                        "0.11303, 0.11997, 0.13635, 0.17403, 0.26949, 0.54040, 1.3267", \
                        "0.15139, 0.15831, 0.17460, 0.21206, 0.30741, 0.57838, 1.3648", \
                        "0.24509, 0.25211, 0.26830, 0.30526, 0.40011, 0.67109, 1.4578", \
                        "0.44595, 0.45501, 0.47514, 0.51441, 0.60819, 0.87832, 1.6649", \
                        "0.86959, 0.88040, 0.90484, 0.95000, 1.0435, 1.3117, 2.0974");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.37570, 0.38229, 0.39785, 0.43024, 0.49441, 0.63446, 1.0052", \
                        "0.37982, 0.38648, 0.40201, 0.43441, 0.49858, 0.63858, 1.0094", \
                        "0.39189, 0.39853, 0.41407, 0.44643, 0.51061, 0.65061, 1.0214", \
                        "0.42491, 0.43154, 0.44702, 0.47936, 0.54350, 0.68357, 1.0543", \
                        "0.50758, 0.51424, 0.52973, 0.56205, 0.62615, 0.76614, 1.1369", \
                        "0.68889, 0.69553, 0.71104, 0.74336, 0.80746, 0.94737, 1.3182", \
                        "1.0005, 1.0071, 1.0226, 1.0550, 1.1193, 1.2595, 1.6301");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029716, 0.035313, 0.049865, 0.091209, 0.22056, 0.61114, 1.7534", \
                        "0.029740, 0.035307, 0.049906, 0.091238, 0.22036, 0.61098, 1.7533", \
                        "0.029735, 0.035329, 0.049862, 0.091267, 0.22038, 0.61116, 1.7535", \
                        "0.029725, 0.035271, 0.049871, 0.091202, 0.22054, 0.61116, 1.7534", \
                        "0.032141, 0.037302, 0.051122, 0.091600, 0.22053, 0.61121, 1.7535", \
                        "0.044365, 0.050687, 0.063821, 0.097710, 0.22114, 0.61132, 1.7536", \
                        "0.058657, 0.066018, 0.081196, 0.11037, 0.22374, 0.61162, 1.7533");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033787, 0.038150, 0.048521, 0.071988, 0.12741, 0.28346, 0.76613", \
                        "0.033785, 0.038121, 0.048506, 0.071987, 0.12741, 0.28341, 0.76622", \
                        "0.033797, 0.038114, 0.048529, 0.071994, 0.12743, 0.28342, 0.76622", \
                        "0.033809, 0.038129, 0.048513, 0.071995, 0.12749, 0.28340, 0.76624", \
                        "0.033814, 0.038093, 0.048548, 0.072016, 0.12744, 0.28339, 0.76624", \
                        "0.033798, 0.038127, 0.048516, 0.072028, 0.12749, 0.28346, 0.76606", \
                        "0.033914, 0.038228, 0.048677, 0.072209, 0.12778, 0.28380, 0.76622");
                }
            }
        }
    }
}
