/* gatelabs standard cells at ff_125C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_125C_1v95_vddl1v60") {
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
    operating_conditions ("ff_125C_1v95_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v60";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.58636;
        leakage_power () {
            value : 1.0421;
            when : "!A";
        }
        leakage_power () {
            value : 0.13064;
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
            capacitance : 0.0021393;
            rise_capacitance : 0.0021397;
            fall_capacitance : 0.0021389;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13214;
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
                    values ("0.049537, 0.057205, 0.076101, 0.12440, 0.25172, 0.59100, 1.4968", \
                        "0.052914, 0.060525, 0.079424, 0.12781, 0.25517, 0.59445, 1.5003", \
                        "0.060174, 0.067731, 0.086591, 0.13505, 0.26265, 0.60200, 1.5078", \
                        "0.067770, 0.075580, 0.094748, 0.14345, 0.27112, 0.61072, 1.5166", \
                        "0.068099, 0.076561, 0.096166, 0.14494, 0.27326, 0.61287, 1.5189", \
                        "0.043105, 0.053478, 0.075249, 0.12462, 0.25272, 0.59304, 1.4991", \
                        "-0.051992, -0.038385, -0.010502, 0.043866, 0.17329, 0.51377, 1.4206");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070041, 0.076407, 0.090717, 0.12358, 0.20691, 0.42808, 1.0183", \
                        "0.074612, 0.080959, 0.095247, 0.12812, 0.21147, 0.43259, 1.0229", \
                        "0.087049, 0.093348, 0.10761, 0.14052, 0.22394, 0.44511, 1.0354", \
                        "0.11742, 0.12373, 0.13801, 0.17102, 0.25455, 0.47579, 1.0662", \
                        "0.17304, 0.18036, 0.19627, 0.23096, 0.31494, 0.53615, 1.1266", \
                        "0.26959, 0.27852, 0.29714, 0.33482, 0.42056, 0.64285, 1.2330", \
                        "0.45341, 0.46450, 0.48756, 0.53163, 0.62163, 0.84444, 1.4357");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022598, 0.031425, 0.055897, 0.12239, 0.30089, 0.77735, 2.0492", \
                        "0.022626, 0.031503, 0.055896, 0.12243, 0.30084, 0.77722, 2.0491", \
                        "0.023045, 0.031738, 0.056029, 0.12241, 0.30094, 0.77727, 2.0493", \
                        "0.025248, 0.033633, 0.057265, 0.12290, 0.30106, 0.77731, 2.0493", \
                        "0.029957, 0.037429, 0.059355, 0.12398, 0.30173, 0.77742, 2.0494", \
                        "0.039242, 0.046714, 0.066062, 0.12635, 0.30247, 0.77843, 2.0494", \
                        "0.054761, 0.064129, 0.083968, 0.13751, 0.30652, 0.77984, 2.0506");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018733, 0.024386, 0.039030, 0.079026, 0.19006, 0.49042, 1.2930", \
                        "0.018762, 0.024390, 0.039042, 0.078994, 0.19007, 0.49028, 1.2931", \
                        "0.018812, 0.024462, 0.039060, 0.079045, 0.19009, 0.49029, 1.2931", \
                        "0.019584, 0.025088, 0.039477, 0.079171, 0.19011, 0.49032, 1.2930", \
                        "0.024785, 0.030380, 0.044363, 0.082364, 0.19086, 0.49029, 1.2930", \
                        "0.032834, 0.038951, 0.052955, 0.088926, 0.19460, 0.49189, 1.2931", \
                        "0.045416, 0.052654, 0.068154, 0.10312, 0.20178, 0.49468, 1.2948");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0050339, 0.0062095, 0.0092028, 0.016919, 0.037284, 0.091671, 0.23682", \
                        "0.0048609, 0.0060208, 0.0090149, 0.016746, 0.037135, 0.091483, 0.23666", \
                        "0.0045987, 0.0057515, 0.0087254, 0.016489, 0.036910, 0.091325, 0.23647", \
                        "0.0044585, 0.0055788, 0.0085342, 0.016295, 0.036754, 0.091165, 0.23633", \
                        "0.0047120, 0.0058023, 0.0087220, 0.016454, 0.036930, 0.091380, 0.23656", \
                        "0.0060617, 0.0071135, 0.0099701, 0.017647, 0.038099, 0.092564, 0.23778", \
                        "0.010132, 0.011147, 0.013920, 0.021484, 0.041858, 0.096295, 0.24153");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010381, 0.0094262, 0.0067429, -0.00073013, -0.021004, -0.075338, -0.22047", \
                        "0.010150, 0.0091863, 0.0065046, -0.00096160, -0.021244, -0.075565, -0.22072", \
                        "0.0099547, 0.0089797, 0.0062763, -0.0011819, -0.021454, -0.075748, -0.22088", \
                        "0.0098821, 0.0088898, 0.0061737, -0.0012653, -0.021480, -0.075776, -0.22091", \
                        "0.010269, 0.0092406, 0.0064898, -0.00096611, -0.021150, -0.075399, -0.22048", \
                        "0.011722, 0.010638, 0.0078223, 0.00031838, -0.019869, -0.074085, -0.21913", \
                        "0.015784, 0.014629, 0.011702, 0.0040964, -0.016142, -0.070361, -0.21540");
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
                    values ("0.049537, 0.057205, 0.076101, 0.12440, 0.25172, 0.59100, 1.4968", \
                        "0.052914, 0.060525, 0.079424, 0.12781, 0.25517, 0.59445, 1.5003", \
                        "0.060174, 0.067731, 0.086591, 0.13505, 0.26265, 0.60200, 1.5078", \
                        "0.067770, 0.075580, 0.094748, 0.14345, 0.27112, 0.61072, 1.5166", \
                        "0.068099, 0.076561, 0.096166, 0.14494, 0.27326, 0.61287, 1.5189", \
                        "0.043105, 0.053478, 0.075249, 0.12462, 0.25272, 0.59304, 1.4991", \
                        "-0.051992, -0.038385, -0.010502, 0.043866, 0.17329, 0.51377, 1.4206");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070041, 0.076407, 0.090717, 0.12358, 0.20691, 0.42808, 1.0183", \
                        "0.074612, 0.080959, 0.095247, 0.12812, 0.21147, 0.43259, 1.0229", \
                        "0.087049, 0.093348, 0.10761, 0.14052, 0.22394, 0.44511, 1.0354", \
                        "0.11742, 0.12373, 0.13801, 0.17102, 0.25455, 0.47579, 1.0662", \
                        "0.17304, 0.18036, 0.19627, 0.23096, 0.31494, 0.53615, 1.1266", \
                        "0.26959, 0.27852, 0.29714, 0.33482, 0.42056, 0.64285, 1.2330", \
                        "0.45341, 0.46450, 0.48756, 0.53163, 0.62163, 0.84444, 1.4357");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022598, 0.031425, 0.055897, 0.12239, 0.30089, 0.77735, 2.0492", \
                        "0.022626, 0.031503, 0.055896, 0.12243, 0.30084, 0.77722, 2.0491", \
                        "0.023045, 0.031738, 0.056029, 0.12241, 0.30094, 0.77727, 2.0493", \
                        "0.025248, 0.033633, 0.057265, 0.12290, 0.30106, 0.77731, 2.0493", \
                        "0.029957, 0.037429, 0.059355, 0.12398, 0.30173, 0.77742, 2.0494", \
                        "0.039242, 0.046714, 0.066062, 0.12635, 0.30247, 0.77843, 2.0494", \
                        "0.054761, 0.064129, 0.083968, 0.13751, 0.30652, 0.77984, 2.0506");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018733, 0.024386, 0.039030, 0.079026, 0.19006, 0.49042, 1.2930", \
                        "0.018762, 0.024390, 0.039042, 0.078994, 0.19007, 0.49028, 1.2931", \
                        "0.018812, 0.024462, 0.039060, 0.079045, 0.19009, 0.49029, 1.2931", \
                        "0.019584, 0.025088, 0.039477, 0.079171, 0.19011, 0.49032, 1.2930", \
                        "0.024785, 0.030380, 0.044363, 0.082364, 0.19086, 0.49029, 1.2930", \
                        "0.032834, 0.038951, 0.052955, 0.088926, 0.19460, 0.49189, 1.2931", \
                        "0.045416, 0.052654, 0.068154, 0.10312, 0.20178, 0.49468, 1.2948");
                }
            }
        }
    }
}
