/* gatelabs standard cells at ss_125C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_125C_1v60_vddl1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v60";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.12748;
        leakage_power () {
            value : 0.11871;
            when : "!A";
        }
        leakage_power () {
            value : 0.13624;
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
            capacitance : 0.0046241;
            rise_capacitance : 0.0046245;
            fall_capacitance : 0.0046236;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.17890;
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
                    values ("0.066510, 0.073880, 0.093558, 0.14516, 0.28488, 0.68571, 1.8513", \
                        "0.072061, 0.079400, 0.099043, 0.15066, 0.29043, 0.69135, 1.8569", \
                        "0.085094, 0.092337, 0.11177, 0.16339, 0.30334, 0.70442, 1.8700", \
                        "0.11378, 0.12097, 0.14023, 0.19167, 0.33188, 0.73332, 1.8990", \
                        "0.16311, 0.17095, 0.19113, 0.24312, 0.38335, 0.78511, 1.9511", \
                        "0.24504, 0.25460, 0.27719, 0.33079, 0.47159, 0.87356, 2.0398", \
                        "0.38922, 0.40285, 0.43187, 0.48980, 0.63063, 1.0326, 2.1993");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.42324, 0.43402, 0.45809, 0.50561, 0.59665, 0.79124, 1.2985", \
                        "0.42308, 0.43386, 0.45789, 0.50545, 0.59648, 0.79108, 1.2984", \
                        "0.43038, 0.44110, 0.46509, 0.51256, 0.60357, 0.79817, 1.3054", \
                        "0.45837, 0.46913, 0.49304, 0.54048, 0.63143, 0.82601, 1.3332", \
                        "0.52535, 0.53600, 0.55994, 0.60737, 0.69830, 0.89289, 1.4002", \
                        "0.63904, 0.64972, 0.67362, 0.72101, 0.81188, 1.0065, 1.5138", \
                        "0.81595, 0.82671, 0.85079, 0.89847, 0.98984, 1.1854, 1.6935");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026622, 0.034718, 0.058278, 0.12480, 0.31735, 0.88445, 2.5380", \
                        "0.026616, 0.034762, 0.058268, 0.12470, 0.31742, 0.88429, 2.5383", \
                        "0.026674, 0.034823, 0.058377, 0.12466, 0.31760, 0.88447, 2.5382", \
                        "0.027474, 0.035302, 0.058506, 0.12452, 0.31751, 0.88442, 2.5381", \
                        "0.031817, 0.039367, 0.061674, 0.12579, 0.31762, 0.88441, 2.5381", \
                        "0.042213, 0.049280, 0.069265, 0.12979, 0.31882, 0.88474, 2.5380", \
                        "0.065306, 0.071893, 0.087903, 0.13892, 0.32116, 0.88582, 2.5387");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052500, 0.058458, 0.072645, 0.10425, 0.18009, 0.39230, 1.0474", \
                        "0.052454, 0.058481, 0.072660, 0.10420, 0.18011, 0.39220, 1.0472", \
                        "0.052502, 0.058389, 0.072642, 0.10428, 0.18011, 0.39222, 1.0474", \
                        "0.052519, 0.058534, 0.072628, 0.10419, 0.18012, 0.39231, 1.0475", \
                        "0.052497, 0.058386, 0.072661, 0.10419, 0.18016, 0.39228, 1.0474", \
                        "0.052451, 0.058544, 0.072626, 0.10431, 0.18018, 0.39219, 1.0472", \
                        "0.052882, 0.058915, 0.073069, 0.10486, 0.18116, 0.39396, 1.0482");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024951, 0.026315, 0.030163, 0.040859, 0.071253, 0.15926, 0.41522", \
                        "0.024870, 0.026231, 0.030058, 0.040764, 0.071167, 0.15918, 0.41514", \
                        "0.024778, 0.026114, 0.029910, 0.040610, 0.071062, 0.15911, 0.41509", \
                        "0.024915, 0.026222, 0.029957, 0.040647, 0.071167, 0.15930, 0.41530", \
                        "0.026332, 0.027592, 0.031259, 0.041885, 0.072417, 0.16065, 0.41673", \
                        "0.030273, 0.031475, 0.035047, 0.045550, 0.076032, 0.16432, 0.42048", \
                        "0.039662, 0.040764, 0.044170, 0.054495, 0.084842, 0.17306, 0.42934");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.040696, 0.039482, 0.036024, 0.025980, -0.0037084, -0.091314, -0.34711", \
                        "0.039868, 0.038665, 0.035207, 0.025170, -0.0045469, -0.092146, -0.34798", \
                        "0.038946, 0.037736, 0.034275, 0.024219, -0.0054918, -0.093107, -0.34889", \
                        "0.038198, 0.036995, 0.033527, 0.023461, -0.0062639, -0.093883, -0.34970", \
                        "0.038066, 0.036855, 0.033384, 0.023323, -0.0064180, -0.094016, -0.34985", \
                        "0.038629, 0.037414, 0.033950, 0.023872, -0.0058828, -0.093496, -0.34931", \
                        "0.040312, 0.039093, 0.035618, 0.025544, -0.0042100, -0.091822, -0.34763");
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
                    values ("0.066510, 0.073880, 0.093558, 0.14516, 0.28488, 0.68571, 1.8513", \
                        "0.072061, 0.079400, 0.099043, 0.15066, 0.29043, 0.69135, 1.8569", \
                        "0.085094, 0.092337, 0.11177, 0.16339, 0.30334, 0.70442, 1.8700", \
                        "0.11378, 0.12097, 0.14023, 0.19167, 0.33188, 0.73332, 1.8990", \
                        "0.16311, 0.17095, 0.19113, 0.24312, 0.38335, 0.78511, 1.9511", \
                        "0.24504, 0.25460, 0.27719, 0.33079, 0.47159, 0.87356, 2.0398", \
                        "0.38922, 0.40285, 0.43187, 0.48980, 0.63063, 1.0326, 2.1993");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.42324, 0.43402, 0.45809, 0.50561, 0.59665, 0.79124, 1.2985", \
                        "0.42308, 0.43386, 0.45789, 0.50545, 0.59648, 0.79108, 1.2984", \
                        "0.43038, 0.44110, 0.46509, 0.51256, 0.60357, 0.79817, 1.3054", \
                        "0.45837, 0.46913, 0.49304, 0.54048, 0.63143, 0.82601, 1.3332", \
                        "0.52535, 0.53600, 0.55994, 0.60737, 0.69830, 0.89289, 1.4002", \
                        "0.63904, 0.64972, 0.67362, 0.72101, 0.81188, 1.0065, 1.5138", \
                        "0.81595, 0.82671, 0.85079, 0.89847, 0.98984, 1.1854, 1.6935");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026622, 0.034718, 0.058278, 0.12480, 0.31735, 0.88445, 2.5380", \
                        "0.026616, 0.034762, 0.058268, 0.12470, 0.31742, 0.88429, 2.5383", \
                        "0.026674, 0.034823, 0.058377, 0.12466, 0.31760, 0.88447, 2.5382", \
                        "0.027474, 0.035302, 0.058506, 0.12452, 0.31751, 0.88442, 2.5381", \
                        "0.031817, 0.039367, 0.061674, 0.12579, 0.31762, 0.88441, 2.5381", \
                        "0.042213, 0.049280, 0.069265, 0.12979, 0.31882, 0.88474, 2.5380", \
                        "0.065306, 0.071893, 0.087903, 0.13892, 0.32116, 0.88582, 2.5387");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052500, 0.058458, 0.072645, 0.10425, 0.18009, 0.39230, 1.0474", \
                        "0.052454, 0.058481, 0.072660, 0.10420, 0.18011, 0.39220, 1.0472", \
                        "0.052502, 0.058389, 0.072642, 0.10428, 0.18011, 0.39222, 1.0474", \
                        "0.052519, 0.058534, 0.072628, 0.10419, 0.18012, 0.39231, 1.0475", \
                        "0.052497, 0.058386, 0.072661, 0.10419, 0.18016, 0.39228, 1.0474", \
                        "0.052451, 0.058544, 0.072626, 0.10431, 0.18018, 0.39219, 1.0472", \
                        "0.052882, 0.058915, 0.073069, 0.10486, 0.18116, 0.39396, 1.0482");
                }
            }
        }
    }
}
