/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_027C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60";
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
        cell_leakage_power : 0.017174;
        leakage_power () {
            value : 0.017415;
            when : "!A";
        }
        leakage_power () {
            value : 0.016932;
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
            capacitance : 0.0045270;
            rise_capacitance : 0.0045213;
            fall_capacitance : 0.0045326;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15072;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.068065, 0.076610, 0.099727, 0.16101, 0.33056, 0.81931, 2.2410", \
                        "0.073930, 0.082443, 0.10548, 0.16678, 0.33642, 0.82522, 2.2469", \
                        "0.087608, 0.095965, 0.11876, 0.18004, 0.35000, 0.83901, 2.2608", \
                        "0.11796, 0.12621, 0.14881, 0.20993, 0.38012, 0.86953, 2.2915", \
                        "0.17239, 0.18105, 0.20415, 0.26541, 0.43562, 0.92536, 2.3477", \
                        "0.26901, 0.27865, 0.30302, 0.36510, 0.53569, 1.0256, 2.4482", \
                        "0.45377, 0.46600, 0.49360, 0.55726, 0.72746, 1.2178, 2.6407");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46325, 0.47386, 0.49692, 0.54127, 0.62445, 0.79941, 1.2496", \
                        "0.46318, 0.47370, 0.49675, 0.54110, 0.62429, 0.79925, 1.2494", \
                        "0.47214, 0.48262, 0.50562, 0.54990, 0.63300, 0.80797, 1.2581", \
                        "0.50489, 0.51543, 0.53835, 0.58258, 0.66567, 0.84059, 1.2907", \
                        "0.58950, 0.59996, 0.62290, 0.66712, 0.75016, 0.92510, 1.3753", \
                        "0.76137, 0.77182, 0.79476, 0.83894, 0.92195, 1.0968, 1.5471", \
                        "1.0720, 1.0825, 1.1056, 1.1500, 1.2335, 1.4088, 1.8588");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028981, 0.038746, 0.066495, 0.14481, 0.37432, 1.0470, 3.0071", \
                        "0.029053, 0.038757, 0.066488, 0.14493, 0.37434, 1.0469, 3.0072", \
                        "0.028992, 0.038765, 0.066465, 0.14489, 0.37453, 1.0469, 3.0072", \
                        "0.029236, 0.038876, 0.066424, 0.14471, 0.37435, 1.0470, 3.0070", \
                        "0.032231, 0.041455, 0.068301, 0.14544, 0.37453, 1.0469, 3.0071", \
                        "0.038764, 0.047382, 0.072698, 0.14776, 0.37546, 1.0469, 3.0072", \
                        "0.055087, 0.062035, 0.083031, 0.15193, 0.37670, 1.0481, 3.0074");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052578, 0.057643, 0.069951, 0.097593, 0.16371, 0.34667, 0.91290", \
                        "0.052546, 0.057739, 0.069893, 0.097526, 0.16375, 0.34668, 0.91286", \
                        "0.052561, 0.057663, 0.069881, 0.097592, 0.16375, 0.34668, 0.91289", \
                        "0.052426, 0.057725, 0.069830, 0.097600, 0.16369, 0.34667, 0.91291", \
                        "0.052636, 0.057677, 0.069903, 0.097607, 0.16378, 0.34668, 0.91286", \
                        "0.052655, 0.057648, 0.069871, 0.097617, 0.16376, 0.34668, 0.91290", \
                        "0.052972, 0.058154, 0.070422, 0.098258, 0.16458, 0.34720, 0.91287");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024120, 0.025484, 0.029301, 0.039976, 0.070346, 0.15833, 0.41428", \
                        "0.024066, 0.025428, 0.029222, 0.039891, 0.070276, 0.15828, 0.41423", \
                        "0.023953, 0.025280, 0.029047, 0.039718, 0.070162, 0.15820, 0.41417", \
                        "0.024025, 0.025329, 0.029060, 0.039720, 0.070220, 0.15834, 0.41436", \
                        "0.025199, 0.026486, 0.030166, 0.040777, 0.071288, 0.15950, 0.41556", \
                        "0.028558, 0.029807, 0.033434, 0.043979, 0.074448, 0.16271, 0.41887", \
                        "0.036853, 0.038027, 0.041559, 0.052010, 0.082411, 0.17065, 0.42690");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.038461, 0.037319, 0.033969, 0.023986, -0.0057492, -0.093399, -0.34923", \
                        "0.037616, 0.036479, 0.033122, 0.023135, -0.0065977, -0.094260, -0.35014", \
                        "0.036717, 0.035593, 0.032224, 0.022219, -0.0075201, -0.095182, -0.35106", \
                        "0.036059, 0.034913, 0.031531, 0.021537, -0.0082281, -0.095890, -0.35176", \
                        "0.035647, 0.034511, 0.031139, 0.021144, -0.0086367, -0.096294, -0.35217", \
                        "0.035972, 0.034834, 0.031456, 0.021448, -0.0083311, -0.096002, -0.35186", \
                        "0.036957, 0.035812, 0.032432, 0.022422, -0.0073539, -0.095030, -0.35088");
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
                    values ("0.068065, 0.076610, 0.099727, 0.16101, 0.33056, 0.81931, 2.2410", \
                        "0.073930, 0.082443, 0.10548, 0.16678, 0.33642, 0.82522, 2.2469", \
                        "0.087608, 0.095965, 0.11876, 0.18004, 0.35000, 0.83901, 2.2608", \
                        "0.11796, 0.12621, 0.14881, 0.20993, 0.38012, 0.86953, 2.2915", \
                        "0.17239, 0.18105, 0.20415, 0.26541, 0.43562, 0.92536, 2.3477", \
                        "0.26901, 0.27865, 0.30302, 0.36510, 0.53569, 1.0256, 2.4482", \
                        "0.45377, 0.46600, 0.49360, 0.55726, 0.72746, 1.2178, 2.6407");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46325, 0.47386, 0.49692, 0.54127, 0.62445, 0.79941, 1.2496", \
                        "0.46318, 0.47370, 0.49675, 0.54110, 0.62429, 0.79925, 1.2494", \
                        "0.47214, 0.48262, 0.50562, 0.54990, 0.63300, 0.80797, 1.2581", \
                        "0.50489, 0.51543, 0.53835, 0.58258, 0.66567, 0.84059, 1.2907", \
                        "0.58950, 0.59996, 0.62290, 0.66712, 0.75016, 0.92510, 1.3753", \
                        "0.76137, 0.77182, 0.79476, 0.83894, 0.92195, 1.0968, 1.5471", \
                        "1.0720, 1.0825, 1.1056, 1.1500, 1.2335, 1.4088, 1.8588");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028981, 0.038746, 0.066495, 0.14481, 0.37432, 1.0470, 3.0071", \
                        "0.029053, 0.038757, 0.066488, 0.14493, 0.37434, 1.0469, 3.0072", \
                        "0.028992, 0.038765, 0.066465, 0.14489, 0.37453, 1.0469, 3.0072", \
                        "0.029236, 0.038876, 0.066424, 0.14471, 0.37435, 1.0470, 3.0070", \
                        "0.032231, 0.041455, 0.068301, 0.14544, 0.37453, 1.0469, 3.0071", \
                        "0.038764, 0.047382, 0.072698, 0.14776, 0.37546, 1.0469, 3.0072", \
                        "0.055087, 0.062035, 0.083031, 0.15193, 0.37670, 1.0481, 3.0074");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052578, 0.057643, 0.069951, 0.097593, 0.16371, 0.34667, 0.91290", \
                        "0.052546, 0.057739, 0.069893, 0.097526, 0.16375, 0.34668, 0.91286", \
                        "0.052561, 0.057663, 0.069881, 0.097592, 0.16375, 0.34668, 0.91289", \
                        "0.052426, 0.057725, 0.069830, 0.097600, 0.16369, 0.34667, 0.91291", \
                        "0.052636, 0.057677, 0.069903, 0.097607, 0.16378, 0.34668, 0.91286", \
                        "0.052655, 0.057648, 0.069871, 0.097617, 0.16376, 0.34668, 0.91290", \
                        "0.052972, 0.058154, 0.070422, 0.098258, 0.16458, 0.34720, 0.91287");
                }
            }
        }
    }
}
