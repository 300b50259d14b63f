/* gatelabs standard cells at tt_n40C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_n40C_1v80_vddl1v00") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.023888;
        leakage_power () {
            value : 0.026526;
            when : "!A";
        }
        leakage_power () {
            value : 0.021249;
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
            capacitance : 0.0038728;
            rise_capacitance : 0.0042347;
            fall_capacitance : 0.0035110;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.22057;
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
                    values ("0.37216, 0.39428, 0.43581, 0.49580, 0.60887, 0.93667, 1.8928", \
                        "0.37953, 0.40161, 0.44318, 0.50315, 0.61631, 0.94405, 1.9002", \
                        "0.39781, 0.41965, 0.46119, 0.52107, 0.63422, 0.96197, 1.9181", \
                        "0.44175, 0.46381, 0.50546, 0.56508, 0.67810, 1.0058, 1.9620", \
                        "0.54766, 0.56913, 0.61042, 0.66958, 0.78257, 1.1102, 2.0667", \
                        "0.81333, 0.83472, 0.87543, 0.93435, 1.0472, 1.3748, 2.3312", \
                        "1.4685, 1.4899, 1.5305, 1.5892, 1.7018, 2.0291, 2.9855");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("5.7940, 5.8009, 5.8155, 5.8440, 5.8978, 6.0155, 6.3078", \
                        "5.7909, 5.7976, 5.8121, 5.8410, 5.8947, 6.0126, 6.3050", \
                        "5.7890, 5.7956, 5.8107, 5.8391, 5.8934, 6.0109, 6.3035", \
                        "5.8039, 5.8106, 5.8250, 5.8541, 5.9079, 6.0256, 6.3180", \
                        "5.8797, 5.8868, 5.9014, 5.9291, 5.9842, 6.1032, 6.3941", \
                        "6.1175, 6.1235, 6.1375, 6.1667, 6.2179, 6.3427, 6.6310", \
                        "6.7167, 6.7235, 6.7388, 6.7670, 6.8209, 6.9430, 7.2336");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.11932, 0.12357, 0.12631, 0.13671, 0.26116, 0.71919, 2.0650", \
                        "0.11904, 0.12331, 0.12616, 0.13664, 0.26124, 0.71918, 2.0650", \
                        "0.11880, 0.12296, 0.12592, 0.13653, 0.26121, 0.71915, 2.0650", \
                        "0.11833, 0.12261, 0.12543, 0.13631, 0.26118, 0.71931, 2.0650", \
                        "0.11603, 0.12066, 0.12394, 0.13564, 0.26109, 0.71910, 2.0648", \
                        "0.11374, 0.11851, 0.12211, 0.13482, 0.26108, 0.71945, 2.0648", \
                        "0.11269, 0.11801, 0.12162, 0.13466, 0.26112, 0.71965, 2.0651");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032715, 0.036303, 0.044572, 0.062967, 0.10608, 0.22415, 0.58912", \
                        "0.032722, 0.036230, 0.044594, 0.062962, 0.10608, 0.22416, 0.58911", \
                        "0.032730, 0.036244, 0.044561, 0.062937, 0.10608, 0.22413, 0.58910", \
                        "0.032732, 0.036286, 0.044597, 0.062980, 0.10609, 0.22416, 0.58908", \
                        "0.032714, 0.036323, 0.044599, 0.062987, 0.10612, 0.22415, 0.58914", \
                        "0.032778, 0.036303, 0.044590, 0.062988, 0.10607, 0.22411, 0.58907", \
                        "0.032797, 0.036312, 0.044585, 0.062981, 0.10612, 0.22415, 0.58913");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.064464, 0.065419, 0.069117, 0.081744, 0.11996, 0.23170, 0.55605", \
                        "0.064268, 0.065247, 0.068946, 0.081579, 0.11981, 0.23154, 0.55591", \
                        "0.064049, 0.065008, 0.068715, 0.081340, 0.11957, 0.23131, 0.55567", \
                        "0.063868, 0.064851, 0.068607, 0.081227, 0.11943, 0.23115, 0.55552", \
                        "0.064111, 0.065084, 0.068869, 0.081484, 0.11969, 0.23138, 0.55579", \
                        "0.068151, 0.069153, 0.072963, 0.085615, 0.12379, 0.23542, 0.55983", \
                        "0.084250, 0.085284, 0.089105, 0.10173, 0.13982, 0.25127, 0.57568");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.20505, 0.20359, 0.19927, 0.18649, 0.14872, 0.038248, -0.28556", \
                        "0.20430, 0.20279, 0.19846, 0.18577, 0.14794, 0.037462, -0.28629", \
                        "0.20277, 0.20130, 0.19699, 0.18426, 0.14653, 0.036010, -0.28780", \
                        "0.20047, 0.19902, 0.19469, 0.18192, 0.14412, 0.033701, -0.29010", \
                        "0.19783, 0.19635, 0.19203, 0.17924, 0.14148, 0.031064, -0.29280", \
                        "0.19556, 0.19408, 0.18976, 0.17697, 0.13919, 0.028806, -0.29505", \
                        "0.19374, 0.19223, 0.18793, 0.17516, 0.13742, 0.026937, -0.29688");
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
                    values ("0.37216, 0.39428, 0.43581, 0.49580, 0.60887, 0.93667, 1.8928", \
                        "0.37953, 0.40161, 0.44318, 0.50315, 0.61631, 0.94405, 1.9002", \
                        "0.39781, 0.41965, 0.46119, 0.52107, 0.63422, 0.96197, 1.9181", \
                        "0.44175, 0.46381, 0.50546, 0.56508, 0.67810, 1.0058, 1.9620", \
                        "0.54766, 0.56913, 0.61042, 0.66958, 0.78257, 1.1102, 2.0667", \
                        "0.81333, 0.83472, 0.87543, 0.93435, 1.0472, 1.3748, 2.3312", \
                        "1.4685, 1.4899, 1.5305, 1.5892, 1.7018, 2.0291, 2.9855");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("5.7940, 5.8009, 5.8155, 5.8440, 5.8978, 6.0155, 6.3078", \
                        "5.7909, 5.7976, 5.8121, 5.8410, 5.8947, 6.0126, 6.3050", \
                        "5.7890, 5.7956, 5.8107, 5.8391, 5.8934, 6.0109, 6.3035", \
                        "5.8039, 5.8106, 5.8250, 5.8541, 5.9079, 6.0256, 6.3180", \
                        "5.8797, 5.8868, 5.9014, 5.9291, 5.9842, 6.1032, 6.3941", \
                        "6.1175, 6.1235, 6.1375, 6.1667, 6.2179, 6.3427, 6.6310", \
                        "6.7167, 6.7235, 6.7388, 6.7670, 6.8209, 6.9430, 7.2336");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.11932, 0.12357, 0.12631, 0.13671, 0.26116, 0.71919, 2.0650", \
                        "0.11904, 0.12331, 0.12616, 0.13664, 0.26124, 0.71918, 2.0650", \
                        "0.11880, 0.12296, 0.12592, 0.13653, 0.26121, 0.71915, 2.0650", \
                        "0.11833, 0.12261, 0.12543, 0.13631, 0.26118, 0.71931, 2.0650", \
                        "0.11603, 0.12066, 0.12394, 0.13564, 0.26109, 0.71910, 2.0648", \
                        "0.11374, 0.11851, 0.12211, 0.13482, 0.26108, 0.71945, 2.0648", \
                        "0.11269, 0.11801, 0.12162, 0.13466, 0.26112, 0.71965, 2.0651");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032715, 0.036303, 0.044572, 0.062967, 0.10608, 0.22415, 0.58912", \
                        "0.032722, 0.036230, 0.044594, 0.062962, 0.10608, 0.22416, 0.58911", \
                        "0.032730, 0.036244, 0.044561, 0.062937, 0.10608, 0.22413, 0.58910", \
                        "0.032732, 0.036286, 0.044597, 0.062980, 0.10609, 0.22416, 0.58908", \
                        "0.032714, 0.036323, 0.044599, 0.062987, 0.10612, 0.22415, 0.58914", \
                        "0.032778, 0.036303, 0.044590, 0.062988, 0.10607, 0.22411, 0.58907", \
                        "0.032797, 0.036312, 0.044585, 0.062981, 0.10612, 0.22415, 0.58913");
                }
            }
        }
    }
}
