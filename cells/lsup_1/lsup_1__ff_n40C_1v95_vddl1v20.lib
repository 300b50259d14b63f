/* gatelabs standard cells at ff_n40C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_n40C_1v95_vddl1v20") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.030331;
        leakage_power () {
            value : 0.034703;
            when : "!A";
        }
        leakage_power () {
            value : 0.025960;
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
            capacitance : 0.0045391;
            rise_capacitance : 0.0045309;
            fall_capacitance : 0.0045473;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13936;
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
                    values ("0.063454, 0.071127, 0.089667, 0.13561, 0.25497, 0.57108, 1.4139", \
                        "0.070378, 0.078046, 0.096571, 0.14249, 0.26181, 0.57793, 1.4208", \
                        "0.087081, 0.094727, 0.11320, 0.15899, 0.27831, 0.59459, 1.4375", \
                        "0.12802, 0.13558, 0.15385, 0.19940, 0.31871, 0.63512, 1.4783", \
                        "0.22222, 0.23061, 0.24898, 0.29405, 0.41304, 0.72959, 1.5729", \
                        "0.42253, 0.43335, 0.45462, 0.49950, 0.61768, 0.93376, 1.7772", \
                        "0.85652, 0.86985, 0.89511, 0.94100, 1.0581, 1.3733, 2.2162");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.38327, 0.38913, 0.40122, 0.42441, 0.46960, 0.57021, 0.82844", \
                        "0.38816, 0.39403, 0.40614, 0.42929, 0.47448, 0.57511, 0.83326", \
                        "0.40354, 0.40937, 0.42145, 0.44459, 0.48982, 0.59047, 0.84869", \
                        "0.44489, 0.45072, 0.46284, 0.48598, 0.53114, 0.63180, 0.88993", \
                        "0.54606, 0.55188, 0.56396, 0.58705, 0.63216, 0.73273, 0.99086", \
                        "0.78500, 0.79080, 0.80292, 0.82600, 0.87118, 0.97169, 1.2298", \
                        "1.3400, 1.3459, 1.3579, 1.3811, 1.4262, 1.5269, 1.7848");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025752, 0.033743, 0.055741, 0.11736, 0.28568, 0.73805, 1.9463", \
                        "0.025739, 0.033735, 0.055724, 0.11737, 0.28599, 0.73820, 1.9465", \
                        "0.025727, 0.033783, 0.055723, 0.11734, 0.28600, 0.73801, 1.9461", \
                        "0.025915, 0.033877, 0.055827, 0.11736, 0.28599, 0.73821, 1.9460", \
                        "0.031628, 0.038244, 0.057659, 0.11749, 0.28603, 0.73825, 1.9462", \
                        "0.043644, 0.050042, 0.065661, 0.11927, 0.28612, 0.73826, 1.9465", \
                        "0.056234, 0.063478, 0.076915, 0.12367, 0.28635, 0.73837, 1.9467");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021771, 0.025568, 0.033881, 0.051834, 0.095129, 0.21391, 0.54834", \
                        "0.021763, 0.025591, 0.033871, 0.051819, 0.095111, 0.21391, 0.54827", \
                        "0.021762, 0.025570, 0.033874, 0.051832, 0.095125, 0.21393, 0.54833", \
                        "0.021754, 0.025572, 0.033876, 0.051853, 0.095132, 0.21392, 0.54828", \
                        "0.021760, 0.025573, 0.033860, 0.051851, 0.095149, 0.21392, 0.54830", \
                        "0.021766, 0.025572, 0.033878, 0.051855, 0.095151, 0.21393, 0.54829", \
                        "0.021759, 0.025608, 0.033886, 0.051827, 0.095153, 0.21390, 0.54833");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032021, 0.033658, 0.038052, 0.049668, 0.080167, 0.16108, 0.37675", \
                        "0.031995, 0.033628, 0.038019, 0.049628, 0.080121, 0.16105, 0.37671", \
                        "0.032261, 0.033889, 0.038265, 0.049842, 0.080350, 0.16129, 0.37699", \
                        "0.034000, 0.035607, 0.039928, 0.051451, 0.081956, 0.16294, 0.37868", \
                        "0.040185, 0.041731, 0.045956, 0.057368, 0.087809, 0.16884, 0.38464", \
                        "0.054302, 0.055740, 0.059841, 0.071070, 0.10137, 0.18230, 0.39817", \
                        "0.083474, 0.084844, 0.088808, 0.099819, 0.12984, 0.21055, 0.42636");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050473, 0.048936, 0.044857, 0.033840, 0.0039010, -0.076735, -0.29234", \
                        "0.049826, 0.048289, 0.044217, 0.033187, 0.0032471, -0.077393, -0.29301", \
                        "0.049105, 0.047574, 0.043494, 0.032461, 0.0025019, -0.078133, -0.29370", \
                        "0.048527, 0.046996, 0.042912, 0.031863, 0.0018916, -0.078713, -0.29430", \
                        "0.048095, 0.046570, 0.042495, 0.031451, 0.0014705, -0.079156, -0.29474", \
                        "0.047785, 0.046237, 0.042162, 0.031120, 0.0011451, -0.079484, -0.29506", \
                        "0.051292, 0.049760, 0.045657, 0.034610, 0.0046221, -0.075958, -0.29152");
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
                    values ("0.063454, 0.071127, 0.089667, 0.13561, 0.25497, 0.57108, 1.4139", \
                        "0.070378, 0.078046, 0.096571, 0.14249, 0.26181, 0.57793, 1.4208", \
                        "0.087081, 0.094727, 0.11320, 0.15899, 0.27831, 0.59459, 1.4375", \
                        "0.12802, 0.13558, 0.15385, 0.19940, 0.31871, 0.63512, 1.4783", \
                        "0.22222, 0.23061, 0.24898, 0.29405, 0.41304, 0.72959, 1.5729", \
                        "0.42253, 0.43335, 0.45462, 0.49950, 0.61768, 0.93376, 1.7772", \
                        "0.85652, 0.86985, 0.89511, 0.94100, 1.0581, 1.3733, 2.2162");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.38327, 0.38913, 0.40122, 0.42441, 0.46960, 0.57021, 0.82844", \
                        "0.38816, 0.39403, 0.40614, 0.42929, 0.47448, 0.57511, 0.83326", \
                        "0.40354, 0.40937, 0.42145, 0.44459, 0.48982, 0.59047, 0.84869", \
                        "0.44489, 0.45072, 0.46284, 0.48598, 0.53114, 0.63180, 0.88993", \
                        "0.54606, 0.55188, 0.56396, 0.58705, 0.63216, 0.73273, 0.99086", \
                        "0.78500, 0.79080, 0.80292, 0.82600, 0.87118, 0.97169, 1.2298", \
                        "1.3400, 1.3459, 1.3579, 1.3811, 1.4262, 1.5269, 1.7848");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025752, 0.033743, 0.055741, 0.11736, 0.28568, 0.73805, 1.9463", \
                        "0.025739, 0.033735, 0.055724, 0.11737, 0.28599, 0.73820, 1.9465", \
                        "0.025727, 0.033783, 0.055723, 0.11734, 0.28600, 0.73801, 1.9461", \
                        "0.025915, 0.033877, 0.055827, 0.11736, 0.28599, 0.73821, 1.9460", \
                        "0.031628, 0.038244, 0.057659, 0.11749, 0.28603, 0.73825, 1.9462", \
                        "0.043644, 0.050042, 0.065661, 0.11927, 0.28612, 0.73826, 1.9465", \
                        "0.056234, 0.063478, 0.076915, 0.12367, 0.28635, 0.73837, 1.9467");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021771, 0.025568, 0.033881, 0.051834, 0.095129, 0.21391, 0.54834", \
                        "0.021763, 0.025591, 0.033871, 0.051819, 0.095111, 0.21391, 0.54827", \
                        "0.021762, 0.025570, 0.033874, 0.051832, 0.095125, 0.21393, 0.54833", \
                        "0.021754, 0.025572, 0.033876, 0.051853, 0.095132, 0.21392, 0.54828", \
                        "0.021760, 0.025573, 0.033860, 0.051851, 0.095149, 0.21392, 0.54830", \
                        "0.021766, 0.025572, 0.033878, 0.051855, 0.095151, 0.21393, 0.54829", \
                        "0.021759, 0.025608, 0.033886, 0.051827, 0.095153, 0.21390, 0.54833");
                }
            }
        }
    }
}
