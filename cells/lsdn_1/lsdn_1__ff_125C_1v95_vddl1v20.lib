/* gatelabs standard cells at ff_125C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_125C_1v95_vddl1v20") {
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.27015;
        leakage_power () {
            value : 0.46544;
            when : "!A";
        }
        leakage_power () {
            value : 0.074867;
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
            capacitance : 0.0019446;
            rise_capacitance : 0.0019449;
            fall_capacitance : 0.0019443;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.075428;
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
                    values ("0.064528, 0.076256, 0.10633, 0.18506, 0.39477, 0.95470, 2.4500", \
                        "0.067947, 0.079816, 0.11001, 0.18890, 0.39862, 0.95859, 2.4540", \
                        "0.074412, 0.086317, 0.11678, 0.19593, 0.40581, 0.96578, 2.4611", \
                        "0.080048, 0.092188, 0.12312, 0.20255, 0.41267, 0.97274, 2.4681", \
                        "0.075507, 0.087713, 0.11866, 0.19889, 0.40971, 0.96987, 2.4653", \
                        "0.035476, 0.048390, 0.079744, 0.15983, 0.37116, 0.93214, 2.4277", \
                        "-0.11179, -0.096140, -0.062006, 0.018575, 0.22947, 0.79104, 2.2873");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11751, 0.12685, 0.14816, 0.19792, 0.32475, 0.66209, 1.5627", \
                        "0.12355, 0.13285, 0.15419, 0.20396, 0.33082, 0.66817, 1.5689", \
                        "0.13980, 0.14910, 0.17039, 0.22024, 0.34717, 0.68445, 1.5851", \
                        "0.17999, 0.18928, 0.21058, 0.26053, 0.38757, 0.72486, 1.6256", \
                        "0.27516, 0.28444, 0.30587, 0.35600, 0.48322, 0.82073, 1.7215", \
                        "0.47583, 0.48642, 0.50999, 0.56244, 0.69011, 1.0276, 1.9284", \
                        "0.86435, 0.87774, 0.90580, 0.96349, 1.0950, 1.4342, 2.3345");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040559, 0.056246, 0.098719, 0.21201, 0.51485, 1.3240, 3.4846", \
                        "0.040573, 0.056295, 0.098571, 0.21204, 0.51500, 1.3239, 3.4848", \
                        "0.040835, 0.056224, 0.098721, 0.21203, 0.51496, 1.3240, 3.4847", \
                        "0.042207, 0.057842, 0.099368, 0.21221, 0.51501, 1.3240, 3.4847", \
                        "0.044075, 0.059088, 0.10034, 0.21342, 0.51550, 1.3241, 3.4847", \
                        "0.049688, 0.063311, 0.10256, 0.21424, 0.51685, 1.3249, 3.4847", \
                        "0.066420, 0.078093, 0.11155, 0.21647, 0.51745, 1.3264, 3.4857");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032805, 0.041565, 0.064404, 0.12632, 0.29751, 0.76110, 1.9997", \
                        "0.032816, 0.041501, 0.064362, 0.12626, 0.29752, 0.76108, 1.9995", \
                        "0.032786, 0.041588, 0.064408, 0.12633, 0.29755, 0.76112, 1.9997", \
                        "0.032961, 0.041678, 0.064460, 0.12633, 0.29756, 0.76084, 1.9995", \
                        "0.033289, 0.041946, 0.064667, 0.12637, 0.29756, 0.76099, 1.9997", \
                        "0.040700, 0.049177, 0.071144, 0.13021, 0.29824, 0.76098, 1.9997", \
                        "0.056512, 0.064699, 0.085952, 0.14225, 0.30577, 0.76357, 1.9999");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0024559, 0.0030879, 0.0047140, 0.0090008, 0.020445, 0.051015, 0.13259", \
                        "0.0023904, 0.0030252, 0.0046634, 0.0089605, 0.020409, 0.050979, 0.13255", \
                        "0.0022823, 0.0029188, 0.0045694, 0.0088848, 0.020341, 0.050914, 0.13249", \
                        "0.0021483, 0.0027824, 0.0044372, 0.0087691, 0.020241, 0.050818, 0.13240", \
                        "0.0020165, 0.0026458, 0.0042973, 0.0086403, 0.020126, 0.050719, 0.13231", \
                        "0.0019559, 0.0025773, 0.0042209, 0.0085622, 0.020060, 0.050665, 0.13228", \
                        "0.0020427, 0.0026541, 0.0042857, 0.0086203, 0.020121, 0.050741, 0.13239");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0060066, 0.0054561, 0.0039115, -0.00034114, -0.011784, -0.042357, -0.12400", \
                        "0.0058976, 0.0053461, 0.0038017, -0.00044868, -0.011889, -0.042462, -0.12411", \
                        "0.0057868, 0.0052328, 0.0036886, -0.00055779, -0.011995, -0.042568, -0.12421", \
                        "0.0056917, 0.0051345, 0.0035907, -0.00064634, -0.012074, -0.042642, -0.12428", \
                        "0.0055978, 0.0050364, 0.0034972, -0.00072170, -0.012128, -0.042683, -0.12432", \
                        "0.0055661, 0.0049974, 0.0034540, -0.00075312, -0.012137, -0.042675, -0.12430", \
                        "0.0056883, 0.0051095, 0.0035537, -0.00065717, -0.012025, -0.042545, -0.12416");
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
                    values ("0.064528, 0.076256, 0.10633, 0.18506, 0.39477, 0.95470, 2.4500", \
                        "0.067947, 0.079816, 0.11001, 0.18890, 0.39862, 0.95859, 2.4540", \
                        "0.074412, 0.086317, 0.11678, 0.19593, 0.40581, 0.96578, 2.4611", \
                        "0.080048, 0.092188, 0.12312, 0.20255, 0.41267, 0.97274, 2.4681", \
                        "0.075507, 0.087713, 0.11866, 0.19889, 0.40971, 0.96987, 2.4653", \
                        "0.035476, 0.048390, 0.079744, 0.15983, 0.37116, 0.93214, 2.4277", \
                        "-0.11179, -0.096140, -0.062006, 0.018575, 0.22947, 0.79104, 2.2873");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11751, 0.12685, 0.14816, 0.19792, 0.32475, 0.66209, 1.5627", \
                        "0.12355, 0.13285, 0.15419, 0.20396, 0.33082, 0.66817, 1.5689", \
                        "0.13980, 0.14910, 0.17039, 0.22024, 0.34717, 0.68445, 1.5851", \
                        "0.17999, 0.18928, 0.21058, 0.26053, 0.38757, 0.72486, 1.6256", \
                        "0.27516, 0.28444, 0.30587, 0.35600, 0.48322, 0.82073, 1.7215", \
                        "0.47583, 0.48642, 0.50999, 0.56244, 0.69011, 1.0276, 1.9284", \
                        "0.86435, 0.87774, 0.90580, 0.96349, 1.0950, 1.4342, 2.3345");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040559, 0.056246, 0.098719, 0.21201, 0.51485, 1.3240, 3.4846", \
                        "0.040573, 0.056295, 0.098571, 0.21204, 0.51500, 1.3239, 3.4848", \
                        "0.040835, 0.056224, 0.098721, 0.21203, 0.51496, 1.3240, 3.4847", \
                        "0.042207, 0.057842, 0.099368, 0.21221, 0.51501, 1.3240, 3.4847", \
                        "0.044075, 0.059088, 0.10034, 0.21342, 0.51550, 1.3241, 3.4847", \
                        "0.049688, 0.063311, 0.10256, 0.21424, 0.51685, 1.3249, 3.4847", \
                        "0.066420, 0.078093, 0.11155, 0.21647, 0.51745, 1.3264, 3.4857");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032805, 0.041565, 0.064404, 0.12632, 0.29751, 0.76110, 1.9997", \
                        "0.032816, 0.041501, 0.064362, 0.12626, 0.29752, 0.76108, 1.9995", \
                        "0.032786, 0.041588, 0.064408, 0.12633, 0.29755, 0.76112, 1.9997", \
                        "0.032961, 0.041678, 0.064460, 0.12633, 0.29756, 0.76084, 1.9995", \
                        "0.033289, 0.041946, 0.064667, 0.12637, 0.29756, 0.76099, 1.9997", \
                        "0.040700, 0.049177, 0.071144, 0.13021, 0.29824, 0.76098, 1.9997", \
                        "0.056512, 0.064699, 0.085952, 0.14225, 0.30577, 0.76357, 1.9999");
                }
            }
        }
    }
}
