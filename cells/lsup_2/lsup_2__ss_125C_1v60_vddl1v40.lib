/* gatelabs standard cells at ss_125C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_125C_1v60_vddl1v40") {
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
    operating_conditions ("ss_125C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.12204;
        leakage_power () {
            value : 0.11236;
            when : "!A";
        }
        leakage_power () {
            value : 0.13172;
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
            capacitance : 0.0045951;
            rise_capacitance : 0.0045951;
            fall_capacitance : 0.0045951;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.16149;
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
                    values ("0.088498, 0.096885, 0.11872, 0.17419, 0.32344, 0.75225, 1.9991", \
                        "0.094717, 0.10311, 0.12494, 0.18041, 0.32969, 0.75848, 2.0054", \
                        "0.10926, 0.11759, 0.13933, 0.19480, 0.34416, 0.77307, 2.0199", \
                        "0.14347, 0.15164, 0.17313, 0.22847, 0.37809, 0.80732, 2.0544", \
                        "0.21614, 0.22467, 0.24648, 0.30170, 0.45145, 0.88100, 2.1283", \
                        "0.35178, 0.36172, 0.38550, 0.44218, 0.59217, 1.0219, 2.2695", \
                        "0.61404, 0.62748, 0.65612, 0.71599, 0.86579, 1.2958, 2.5436");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46545, 0.47580, 0.49943, 0.54754, 0.64213, 0.84970, 1.3993", \
                        "0.46723, 0.47767, 0.50136, 0.54947, 0.64407, 0.85165, 1.4012", \
                        "0.47650, 0.48688, 0.51054, 0.55858, 0.65322, 0.86076, 1.4104", \
                        "0.50675, 0.51705, 0.54066, 0.58872, 0.68330, 0.89086, 1.4403", \
                        "0.58589, 0.59627, 0.61982, 0.66785, 0.76234, 0.96988, 1.5195", \
                        "0.74276, 0.75310, 0.77672, 0.82468, 0.91913, 1.1266, 1.6761", \
                        "1.0053, 1.0158, 1.0395, 1.0877, 1.1826, 1.3907, 1.9401");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034836, 0.043593, 0.068339, 0.13856, 0.34668, 0.96020, 2.7495", \
                        "0.034787, 0.043582, 0.068321, 0.13854, 0.34670, 0.96021, 2.7494", \
                        "0.034775, 0.043591, 0.068338, 0.13850, 0.34655, 0.96007, 2.7494", \
                        "0.035008, 0.043576, 0.068355, 0.13851, 0.34654, 0.96020, 2.7494", \
                        "0.038450, 0.046597, 0.070095, 0.13880, 0.34674, 0.96016, 2.7495", \
                        "0.048949, 0.056118, 0.077266, 0.14246, 0.34728, 0.96030, 2.7493", \
                        "0.069501, 0.075671, 0.092961, 0.14945, 0.34932, 0.96128, 2.7495");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057517, 0.063416, 0.077627, 0.11113, 0.19550, 0.43591, 1.1734", \
                        "0.057596, 0.063440, 0.077703, 0.11118, 0.19551, 0.43595, 1.1732", \
                        "0.057566, 0.063341, 0.077665, 0.11123, 0.19542, 0.43583, 1.1731", \
                        "0.057572, 0.063430, 0.077601, 0.11120, 0.19553, 0.43595, 1.1727", \
                        "0.057543, 0.063410, 0.077641, 0.11124, 0.19553, 0.43597, 1.1732", \
                        "0.057548, 0.063397, 0.077671, 0.11119, 0.19543, 0.43567, 1.1735", \
                        "0.057934, 0.063803, 0.078136, 0.11179, 0.19645, 0.43665, 1.1738");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.022947, 0.024280, 0.028077, 0.038756, 0.069139, 0.15714, 0.41308", \
                        "0.022879, 0.024214, 0.028007, 0.038690, 0.069078, 0.15708, 0.41302", \
                        "0.022857, 0.024179, 0.027952, 0.038631, 0.069044, 0.15707, 0.41300", \
                        "0.023082, 0.024376, 0.028099, 0.038767, 0.069240, 0.15733, 0.41330", \
                        "0.024623, 0.025884, 0.029554, 0.040175, 0.070680, 0.15887, 0.41489", \
                        "0.028707, 0.029914, 0.033489, 0.044007, 0.074458, 0.16271, 0.41884", \
                        "0.037850, 0.038996, 0.042447, 0.052788, 0.083107, 0.17132, 0.42755");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.035168, 0.033968, 0.030504, 0.020430, -0.0093207, -0.096966, -0.35282", \
                        "0.034683, 0.033483, 0.030024, 0.019953, -0.0098045, -0.097448, -0.35330", \
                        "0.034048, 0.032848, 0.029385, 0.019308, -0.010456, -0.098096, -0.35395", \
                        "0.033415, 0.032216, 0.028750, 0.018675, -0.011098, -0.098744, -0.35459", \
                        "0.033055, 0.031852, 0.028384, 0.018301, -0.011479, -0.099127, -0.35496", \
                        "0.033495, 0.032295, 0.028824, 0.018736, -0.011054, -0.098698, -0.35454", \
                        "0.034748, 0.033550, 0.030077, 0.019984, -0.0098066, -0.097453, -0.35328");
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
                    values ("0.088498, 0.096885, 0.11872, 0.17419, 0.32344, 0.75225, 1.9991", \
                        "0.094717, 0.10311, 0.12494, 0.18041, 0.32969, 0.75848, 2.0054", \
                        "0.10926, 0.11759, 0.13933, 0.19480, 0.34416, 0.77307, 2.0199", \
                        "0.14347, 0.15164, 0.17313, 0.22847, 0.37809, 0.80732, 2.0544", \
                        "0.21614, 0.22467, 0.24648, 0.30170, 0.45145, 0.88100, 2.1283", \
                        "0.35178, 0.36172, 0.38550, 0.44218, 0.59217, 1.0219, 2.2695", \
                        "0.61404, 0.62748, 0.65612, 0.71599, 0.86579, 1.2958, 2.5436");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46545, 0.47580, 0.49943, 0.54754, 0.64213, 0.84970, 1.3993", \
                        "0.46723, 0.47767, 0.50136, 0.54947, 0.64407, 0.85165, 1.4012", \
                        "0.47650, 0.48688, 0.51054, 0.55858, 0.65322, 0.86076, 1.4104", \
                        "0.50675, 0.51705, 0.54066, 0.58872, 0.68330, 0.89086, 1.4403", \
                        "0.58589, 0.59627, 0.61982, 0.66785, 0.76234, 0.96988, 1.5195", \
                        "0.74276, 0.75310, 0.77672, 0.82468, 0.91913, 1.1266, 1.6761", \
                        "1.0053, 1.0158, 1.0395, 1.0877, 1.1826, 1.3907, 1.9401");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034836, 0.043593, 0.068339, 0.13856, 0.34668, 0.96020, 2.7495", \
                        "0.034787, 0.043582, 0.068321, 0.13854, 0.34670, 0.96021, 2.7494", \
                        "0.034775, 0.043591, 0.068338, 0.13850, 0.34655, 0.96007, 2.7494", \
                        "0.035008, 0.043576, 0.068355, 0.13851, 0.34654, 0.96020, 2.7494", \
                        "0.038450, 0.046597, 0.070095, 0.13880, 0.34674, 0.96016, 2.7495", \
                        "0.048949, 0.056118, 0.077266, 0.14246, 0.34728, 0.96030, 2.7493", \
                        "0.069501, 0.075671, 0.092961, 0.14945, 0.34932, 0.96128, 2.7495");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057517, 0.063416, 0.077627, 0.11113, 0.19550, 0.43591, 1.1734", \
                        "0.057596, 0.063440, 0.077703, 0.11118, 0.19551, 0.43595, 1.1732", \
                        "0.057566, 0.063341, 0.077665, 0.11123, 0.19542, 0.43583, 1.1731", \
                        "0.057572, 0.063430, 0.077601, 0.11120, 0.19553, 0.43595, 1.1727", \
                        "0.057543, 0.063410, 0.077641, 0.11124, 0.19553, 0.43597, 1.1732", \
                        "0.057548, 0.063397, 0.077671, 0.11119, 0.19543, 0.43567, 1.1735", \
                        "0.057934, 0.063803, 0.078136, 0.11179, 0.19645, 0.43665, 1.1738");
                }
            }
        }
    }
}
