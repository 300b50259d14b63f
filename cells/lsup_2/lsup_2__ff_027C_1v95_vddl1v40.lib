/* gatelabs standard cells at ff_027C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_027C_1v95_vddl1v40") {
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
    operating_conditions ("ff_027C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v40";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.045538;
        leakage_power () {
            value : 0.053572;
            when : "!A";
        }
        leakage_power () {
            value : 0.037505;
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
            capacitance : 0.0047776;
            rise_capacitance : 0.0047780;
            fall_capacitance : 0.0047772;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.25826;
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
                    values ("0.057308, 0.062394, 0.075635, 0.10968, 0.20209, 0.46759, 1.2393", \
                        "0.063214, 0.068301, 0.081535, 0.11555, 0.20798, 0.47354, 1.2451", \
                        "0.077440, 0.082497, 0.095646, 0.12954, 0.22200, 0.48768, 1.2594", \
                        "0.11121, 0.11622, 0.12913, 0.16264, 0.25501, 0.52089, 1.2927", \
                        "0.17714, 0.18313, 0.19719, 0.23071, 0.32246, 0.58820, 1.3602", \
                        "0.30321, 0.31037, 0.32723, 0.36229, 0.45298, 0.71802, 1.4899", \
                        "0.55562, 0.56357, 0.58289, 0.62152, 0.71102, 0.97406, 1.7452");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.24658, 0.25138, 0.26290, 0.28762, 0.33727, 0.44630, 0.73483", \
                        "0.25025, 0.25505, 0.26658, 0.29129, 0.34096, 0.44999, 0.73852", \
                        "0.26231, 0.26711, 0.27860, 0.30331, 0.35296, 0.46199, 0.75049", \
                        "0.29531, 0.30010, 0.31159, 0.33623, 0.38585, 0.49492, 0.78344", \
                        "0.37398, 0.37879, 0.39029, 0.41493, 0.46453, 0.57357, 0.86212", \
                        "0.51791, 0.52273, 0.53425, 0.55898, 0.60860, 0.71757, 1.0061", \
                        "0.76126, 0.76607, 0.77760, 0.80229, 0.85200, 0.96121, 1.2501");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.021953, 0.027069, 0.041974, 0.085624, 0.21677, 0.60348, 1.7303", \
                        "0.021971, 0.027105, 0.042003, 0.085565, 0.21677, 0.60348, 1.7304", \
                        "0.021994, 0.027100, 0.042014, 0.085631, 0.21675, 0.60360, 1.7306", \
                        "0.023109, 0.027977, 0.042433, 0.085609, 0.21659, 0.60362, 1.7305", \
                        "0.030108, 0.034695, 0.047450, 0.087353, 0.21698, 0.60363, 1.7305", \
                        "0.039351, 0.044809, 0.057212, 0.092392, 0.21742, 0.60361, 1.7305", \
                        "0.050678, 0.056106, 0.069784, 0.10133, 0.21906, 0.60399, 1.7309");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029206, 0.032309, 0.040209, 0.058756, 0.10414, 0.23268, 0.62740", \
                        "0.029192, 0.032308, 0.040176, 0.058748, 0.10415, 0.23268, 0.62740", \
                        "0.029185, 0.032309, 0.040179, 0.058754, 0.10415, 0.23271, 0.62739", \
                        "0.029192, 0.032290, 0.040175, 0.058744, 0.10415, 0.23267, 0.62740", \
                        "0.029162, 0.032267, 0.040153, 0.058744, 0.10415, 0.23271, 0.62739", \
                        "0.029335, 0.032458, 0.040369, 0.058912, 0.10420, 0.23270, 0.62744", \
                        "0.029268, 0.032376, 0.040259, 0.058933, 0.10435, 0.23308, 0.62808");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034084, 0.035939, 0.041436, 0.057347, 0.10268, 0.23351, 0.61377", \
                        "0.034084, 0.035940, 0.041433, 0.057333, 0.10268, 0.23352, 0.61378", \
                        "0.034443, 0.036289, 0.041736, 0.057570, 0.10294, 0.23383, 0.61412", \
                        "0.036605, 0.038383, 0.043689, 0.059334, 0.10467, 0.23568, 0.61605", \
                        "0.042681, 0.044340, 0.049403, 0.064696, 0.10976, 0.24077, 0.62126", \
                        "0.055541, 0.057023, 0.061764, 0.076557, 0.12101, 0.25165, 0.63214", \
                        "0.080779, 0.082071, 0.086468, 0.10070, 0.14430, 0.27401, 0.65413");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.051710, 0.049600, 0.043934, 0.028506, -0.016019, -0.14639, -0.52648", \
                        "0.051062, 0.048958, 0.043284, 0.027859, -0.016671, -0.14704, -0.52714", \
                        "0.050330, 0.048216, 0.042545, 0.027106, -0.017432, -0.14779, -0.52789", \
                        "0.049706, 0.047601, 0.041930, 0.026477, -0.018077, -0.14843, -0.52852", \
                        "0.050149, 0.048044, 0.042382, 0.026930, -0.017633, -0.14798, -0.52806", \
                        "0.052478, 0.050357, 0.044685, 0.029215, -0.015350, -0.14570, -0.52578", \
                        "0.057289, 0.055177, 0.049498, 0.034011, -0.010559, -0.14090, -0.52096");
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
                    values ("0.057308, 0.062394, 0.075635, 0.10968, 0.20209, 0.46759, 1.2393", \
                        "0.063214, 0.068301, 0.081535, 0.11555, 0.20798, 0.47354, 1.2451", \
                        "0.077440, 0.082497, 0.095646, 0.12954, 0.22200, 0.48768, 1.2594", \
                        "0.11121, 0.11622, 0.12913, 0.16264, 0.25501, 0.52089, 1.2927", \
                        "0.17714, 0.18313, 0.19719, 0.23071, 0.32246, 0.58820, 1.3602", \
                        "0.30321, 0.31037, 0.32723, 0.36229, 0.45298, 0.71802, 1.4899", \
                        "0.55562, 0.56357, 0.58289, 0.62152, 0.71102, 0.97406, 1.7452");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.24658, 0.25138, 0.26290, 0.28762, 0.33727, 0.44630, 0.73483", \
                        "0.25025, 0.25505, 0.26658, 0.29129, 0.34096, 0.44999, 0.73852", \
                        "0.26231, 0.26711, 0.27860, 0.30331, 0.35296, 0.46199, 0.75049", \
                        "0.29531, 0.30010, 0.31159, 0.33623, 0.38585, 0.49492, 0.78344", \
                        "0.37398, 0.37879, 0.39029, 0.41493, 0.46453, 0.57357, 0.86212", \
                        "0.51791, 0.52273, 0.53425, 0.55898, 0.60860, 0.71757, 1.0061", \
                        "0.76126, 0.76607, 0.77760, 0.80229, 0.85200, 0.96121, 1.2501");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.021953, 0.027069, 0.041974, 0.085624, 0.21677, 0.60348, 1.7303", \
                        "0.021971, 0.027105, 0.042003, 0.085565, 0.21677, 0.60348, 1.7304", \
                        "0.021994, 0.027100, 0.042014, 0.085631, 0.21675, 0.60360, 1.7306", \
                        "0.023109, 0.027977, 0.042433, 0.085609, 0.21659, 0.60362, 1.7305", \
                        "0.030108, 0.034695, 0.047450, 0.087353, 0.21698, 0.60363, 1.7305", \
                        "0.039351, 0.044809, 0.057212, 0.092392, 0.21742, 0.60361, 1.7305", \
                        "0.050678, 0.056106, 0.069784, 0.10133, 0.21906, 0.60399, 1.7309");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029206, 0.032309, 0.040209, 0.058756, 0.10414, 0.23268, 0.62740", \
                        "0.029192, 0.032308, 0.040176, 0.058748, 0.10415, 0.23268, 0.62740", \
                        "0.029185, 0.032309, 0.040179, 0.058754, 0.10415, 0.23271, 0.62739", \
                        "0.029192, 0.032290, 0.040175, 0.058744, 0.10415, 0.23267, 0.62740", \
                        "0.029162, 0.032267, 0.040153, 0.058744, 0.10415, 0.23271, 0.62739", \
                        "0.029335, 0.032458, 0.040369, 0.058912, 0.10420, 0.23270, 0.62744", \
                        "0.029268, 0.032376, 0.040259, 0.058933, 0.10435, 0.23308, 0.62808");
                }
            }
        }
    }
}
