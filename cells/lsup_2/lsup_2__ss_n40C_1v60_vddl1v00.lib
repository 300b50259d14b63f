/* gatelabs standard cells at ss_n40C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_n40C_1v60_vddl1v00") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 0.015216;
        leakage_power () {
            value : 0.015683;
            when : "!A";
        }
        leakage_power () {
            value : 0.014750;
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
            capacitance : 0.0037255;
            rise_capacitance : 0.0040823;
            fall_capacitance : 0.0033687;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11643;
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
                    values ("0.54883, 0.57021, 0.61341, 0.69481, 0.90999, 1.5331, 3.3453", \
                        "0.55507, 0.57672, 0.61976, 0.70096, 0.91619, 1.5392, 3.3512", \
                        "0.57243, 0.59413, 0.63688, 0.71802, 0.93329, 1.5563, 3.3684", \
                        "0.61667, 0.63810, 0.68110, 0.76187, 0.97707, 1.6002, 3.4125", \
                        "0.72274, 0.74396, 0.78664, 0.86734, 1.0825, 1.7059, 3.5181", \
                        "0.97380, 0.99455, 1.0366, 1.1171, 1.3320, 1.9553, 3.7680", \
                        "1.5980, 1.6187, 1.6603, 1.7403, 1.9545, 2.5774, 4.3906");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("18.904, 18.913, 18.936, 18.979, 19.061, 19.239, 19.691", \
                        "18.882, 18.891, 18.913, 18.957, 19.038, 19.217, 19.669", \
                        "18.844, 18.855, 18.874, 18.920, 19.001, 19.182, 19.632", \
                        "18.799, 18.805, 18.829, 18.872, 18.956, 19.135, 19.587", \
                        "18.788, 18.799, 18.818, 18.864, 18.945, 19.125, 19.577", \
                        "18.935, 18.943, 18.962, 19.005, 19.098, 19.270, 19.721", \
                        "19.478, 19.487, 19.511, 19.552, 19.633, 19.796, 20.249");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.12033, 0.12441, 0.13579, 0.20099, 0.47799, 1.3239, 3.7917", \
                        "0.11934, 0.12360, 0.13531, 0.20086, 0.47799, 1.3239, 3.7917", \
                        "0.11865, 0.12309, 0.13479, 0.20066, 0.47781, 1.3238, 3.7917", \
                        "0.11802, 0.12228, 0.13446, 0.20051, 0.47793, 1.3239, 3.7918", \
                        "0.11701, 0.12144, 0.13376, 0.20036, 0.47799, 1.3239, 3.7918", \
                        "0.11398, 0.11856, 0.13169, 0.19970, 0.47808, 1.3239, 3.7916", \
                        "0.11174, 0.11656, 0.13042, 0.19956, 0.47806, 1.3241, 3.7917");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057487, 0.062124, 0.073734, 0.10130, 0.16807, 0.35537, 0.93486", \
                        "0.057372, 0.062117, 0.073836, 0.10126, 0.16817, 0.35536, 0.93502", \
                        "0.057554, 0.062119, 0.073835, 0.10130, 0.16814, 0.35539, 0.93498", \
                        "0.057552, 0.062075, 0.073763, 0.10130, 0.16818, 0.35554, 0.93487", \
                        "0.057552, 0.062116, 0.073762, 0.10127, 0.16818, 0.35540, 0.93487", \
                        "0.057360, 0.062125, 0.073767, 0.10131, 0.16814, 0.35555, 0.93487", \
                        "0.057545, 0.062124, 0.073762, 0.10132, 0.16818, 0.35541, 0.93506");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.041787, 0.042844, 0.046245, 0.056635, 0.087062, 0.17524, 0.43111", \
                        "0.041513, 0.042591, 0.045995, 0.056376, 0.086808, 0.17498, 0.43083", \
                        "0.041201, 0.042292, 0.045696, 0.056076, 0.086512, 0.17469, 0.43054", \
                        "0.040970, 0.042056, 0.045485, 0.055846, 0.086271, 0.17446, 0.43034", \
                        "0.040907, 0.041998, 0.045428, 0.055799, 0.086215, 0.17442, 0.43031", \
                        "0.041437, 0.042526, 0.045973, 0.056343, 0.086713, 0.17492, 0.43087", \
                        "0.046412, 0.047543, 0.050990, 0.061321, 0.091583, 0.17972, 0.43577");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.24523, 0.24404, 0.24070, 0.23056, 0.20063, 0.11314, -0.14279", \
                        "0.24421, 0.24304, 0.23966, 0.22956, 0.19964, 0.11215, -0.14376", \
                        "0.24228, 0.24117, 0.23766, 0.22769, 0.19771, 0.11034, -0.14564", \
                        "0.23915, 0.23786, 0.23457, 0.22446, 0.19463, 0.10715, -0.14874", \
                        "0.23488, 0.23380, 0.23030, 0.22026, 0.19031, 0.10286, -0.15303", \
                        "0.23073, 0.22950, 0.22595, 0.21585, 0.18633, 0.098613, -0.15732", \
                        "0.22758, 0.22643, 0.22306, 0.21294, 0.18302, 0.095194, -0.16079");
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
                    values ("0.54883, 0.57021, 0.61341, 0.69481, 0.90999, 1.5331, 3.3453", \
                        "0.55507, 0.57672, 0.61976, 0.70096, 0.91619, 1.5392, 3.3512", \
                        "0.57243, 0.59413, 0.63688, 0.71802, 0.93329, 1.5563, 3.3684", \
                        "0.61667, 0.63810, 0.68110, 0.76187, 0.97707, 1.6002, 3.4125", \
                        "0.72274, 0.74396, 0.78664, 0.86734, 1.0825, 1.7059, 3.5181", \
                        "0.97380, 0.99455, 1.0366, 1.1171, 1.3320, 1.9553, 3.7680", \
                        "1.5980, 1.6187, 1.6603, 1.7403, 1.9545, 2.5774, 4.3906");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("18.904, 18.913, 18.936, 18.979, 19.061, 19.239, 19.691", \
                        "18.882, 18.891, 18.913, 18.957, 19.038, 19.217, 19.669", \
                        "18.844, 18.855, 18.874, 18.920, 19.001, 19.182, 19.632", \
                        "18.799, 18.805, 18.829, 18.872, 18.956, 19.135, 19.587", \
                        "18.788, 18.799, 18.818, 18.864, 18.945, 19.125, 19.577", \
                        "18.935, 18.943, 18.962, 19.005, 19.098, 19.270, 19.721", \
                        "19.478, 19.487, 19.511, 19.552, 19.633, 19.796, 20.249");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.12033, 0.12441, 0.13579, 0.20099, 0.47799, 1.3239, 3.7917", \
                        "0.11934, 0.12360, 0.13531, 0.20086, 0.47799, 1.3239, 3.7917", \
                        "0.11865, 0.12309, 0.13479, 0.20066, 0.47781, 1.3238, 3.7917", \
                        "0.11802, 0.12228, 0.13446, 0.20051, 0.47793, 1.3239, 3.7918", \
                        "0.11701, 0.12144, 0.13376, 0.20036, 0.47799, 1.3239, 3.7918", \
                        "0.11398, 0.11856, 0.13169, 0.19970, 0.47808, 1.3239, 3.7916", \
                        "0.11174, 0.11656, 0.13042, 0.19956, 0.47806, 1.3241, 3.7917");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057487, 0.062124, 0.073734, 0.10130, 0.16807, 0.35537, 0.93486", \
                        "0.057372, 0.062117, 0.073836, 0.10126, 0.16817, 0.35536, 0.93502", \
                        "0.057554, 0.062119, 0.073835, 0.10130, 0.16814, 0.35539, 0.93498", \
                        "0.057552, 0.062075, 0.073763, 0.10130, 0.16818, 0.35554, 0.93487", \
                        "0.057552, 0.062116, 0.073762, 0.10127, 0.16818, 0.35540, 0.93487", \
                        "0.057360, 0.062125, 0.073767, 0.10131, 0.16814, 0.35555, 0.93487", \
                        "0.057545, 0.062124, 0.073762, 0.10132, 0.16818, 0.35541, 0.93506");
                }
            }
        }
    }
}
