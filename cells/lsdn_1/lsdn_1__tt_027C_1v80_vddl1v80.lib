/* gatelabs standard cells at tt_027C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_027C_1v80_vddl1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
        cell_leakage_power : 0.0092551;
        leakage_power () {
            value : 0.0092551;
            when : "!A";
        }
        leakage_power () {
            value : 0.0092550;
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
            capacitance : 0.0021660;
            rise_capacitance : 0.0021661;
            fall_capacitance : 0.0021660;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14176;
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
                    values ("0.057383, 0.064441, 0.081909, 0.12637, 0.24347, 0.55526, 1.3876", \
                        "0.061739, 0.068785, 0.086243, 0.13076, 0.24783, 0.55964, 1.3919", \
                        "0.072408, 0.079385, 0.096761, 0.14133, 0.25860, 0.57044, 1.4028", \
                        "0.093562, 0.10071, 0.11823, 0.16284, 0.28028, 0.59218, 1.4245", \
                        "0.12198, 0.12967, 0.14768, 0.19260, 0.31029, 0.62246, 1.4549", \
                        "0.15257, 0.16196, 0.18173, 0.22704, 0.34477, 0.65743, 1.4899", \
                        "0.16778, 0.18047, 0.20555, 0.25419, 0.37172, 0.68420, 1.5173");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065141, 0.071258, 0.085150, 0.11746, 0.19973, 0.41830, 1.0017", \
                        "0.070460, 0.076573, 0.090463, 0.12279, 0.20509, 0.42369, 1.0071", \
                        "0.083712, 0.089780, 0.10366, 0.13605, 0.21843, 0.43700, 1.0205", \
                        "0.11469, 0.12081, 0.13477, 0.16732, 0.24983, 0.46854, 1.0520", \
                        "0.17000, 0.17698, 0.19220, 0.22609, 0.30918, 0.52787, 1.1114", \
                        "0.25803, 0.26695, 0.28509, 0.32149, 0.40577, 0.62548, 1.2089", \
                        "0.39886, 0.41071, 0.43444, 0.47775, 0.56506, 0.78463, 1.3691");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021514, 0.029773, 0.052440, 0.11439, 0.28098, 0.72526, 1.9119", \
                        "0.021528, 0.029766, 0.052408, 0.11446, 0.28080, 0.72532, 1.9122", \
                        "0.021569, 0.029847, 0.052439, 0.11443, 0.28085, 0.72520, 1.9118", \
                        "0.023034, 0.030969, 0.053043, 0.11452, 0.28092, 0.72509, 1.9120", \
                        "0.026652, 0.033987, 0.054887, 0.11560, 0.28144, 0.72543, 1.9122", \
                        "0.034944, 0.041710, 0.060065, 0.11711, 0.28230, 0.72609, 1.9123", \
                        "0.049625, 0.057131, 0.073870, 0.12402, 0.28314, 0.72715, 1.9133");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017522, 0.022983, 0.037269, 0.075916, 0.18259, 0.47068, 1.2404", \
                        "0.017522, 0.023004, 0.037272, 0.075904, 0.18258, 0.47065, 1.2403", \
                        "0.017582, 0.023036, 0.037322, 0.075909, 0.18256, 0.47058, 1.2404", \
                        "0.018237, 0.023581, 0.037649, 0.076040, 0.18260, 0.47061, 1.2403", \
                        "0.022809, 0.027920, 0.041327, 0.078524, 0.18326, 0.47067, 1.2404", \
                        "0.031594, 0.036971, 0.049578, 0.083733, 0.18589, 0.47187, 1.2402", \
                        "0.045571, 0.052307, 0.066291, 0.097413, 0.19115, 0.47355, 1.2418");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0066125, 0.0080836, 0.011871, 0.021659, 0.047465, 0.11629, 0.30000", \
                        "0.0064114, 0.0078759, 0.011659, 0.021457, 0.047271, 0.11610, 0.29980", \
                        "0.0061007, 0.0075526, 0.011320, 0.021134, 0.046971, 0.11583, 0.29949", \
                        "0.0058112, 0.0072355, 0.010979, 0.020805, 0.046698, 0.11557, 0.29928", \
                        "0.0056895, 0.0070896, 0.010810, 0.020635, 0.046563, 0.11548, 0.29922", \
                        "0.0059522, 0.0073346, 0.011020, 0.020806, 0.046739, 0.11567, 0.29947", \
                        "0.0071038, 0.0084639, 0.012107, 0.021842, 0.047756, 0.11672, 0.30055");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012196, 0.010983, 0.0075668, -0.0019293, -0.027623, -0.096393, -0.28009", \
                        "0.011991, 0.010779, 0.0073664, -0.0021265, -0.027817, -0.096589, -0.28026", \
                        "0.011753, 0.010519, 0.0071057, -0.0023656, -0.028031, -0.096792, -0.28048", \
                        "0.011516, 0.010266, 0.0068421, -0.0025964, -0.028218, -0.096913, -0.28060", \
                        "0.011437, 0.010169, 0.0067127, -0.0027014, -0.028264, -0.096932, -0.28056", \
                        "0.011733, 0.010430, 0.0069343, -0.0025037, -0.028028, -0.096645, -0.28026", \
                        "0.012880, 0.011543, 0.0080011, -0.0014898, -0.027019, -0.095602, -0.27917");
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
                    values ("0.057383, 0.064441, 0.081909, 0.12637, 0.24347, 0.55526, 1.3876", \
                        "0.061739, 0.068785, 0.086243, 0.13076, 0.24783, 0.55964, 1.3919", \
                        "0.072408, 0.079385, 0.096761, 0.14133, 0.25860, 0.57044, 1.4028", \
                        "0.093562, 0.10071, 0.11823, 0.16284, 0.28028, 0.59218, 1.4245", \
                        "0.12198, 0.12967, 0.14768, 0.19260, 0.31029, 0.62246, 1.4549", \
                        "0.15257, 0.16196, 0.18173, 0.22704, 0.34477, 0.65743, 1.4899", \
                        "0.16778, 0.18047, 0.20555, 0.25419, 0.37172, 0.68420, 1.5173");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065141, 0.071258, 0.085150, 0.11746, 0.19973, 0.41830, 1.0017", \
                        "0.070460, 0.076573, 0.090463, 0.12279, 0.20509, 0.42369, 1.0071", \
                        "0.083712, 0.089780, 0.10366, 0.13605, 0.21843, 0.43700, 1.0205", \
                        "0.11469, 0.12081, 0.13477, 0.16732, 0.24983, 0.46854, 1.0520", \
                        "0.17000, 0.17698, 0.19220, 0.22609, 0.30918, 0.52787, 1.1114", \
                        "0.25803, 0.26695, 0.28509, 0.32149, 0.40577, 0.62548, 1.2089", \
                        "0.39886, 0.41071, 0.43444, 0.47775, 0.56506, 0.78463, 1.3691");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021514, 0.029773, 0.052440, 0.11439, 0.28098, 0.72526, 1.9119", \
                        "0.021528, 0.029766, 0.052408, 0.11446, 0.28080, 0.72532, 1.9122", \
                        "0.021569, 0.029847, 0.052439, 0.11443, 0.28085, 0.72520, 1.9118", \
                        "0.023034, 0.030969, 0.053043, 0.11452, 0.28092, 0.72509, 1.9120", \
                        "0.026652, 0.033987, 0.054887, 0.11560, 0.28144, 0.72543, 1.9122", \
                        "0.034944, 0.041710, 0.060065, 0.11711, 0.28230, 0.72609, 1.9123", \
                        "0.049625, 0.057131, 0.073870, 0.12402, 0.28314, 0.72715, 1.9133");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017522, 0.022983, 0.037269, 0.075916, 0.18259, 0.47068, 1.2404", \
                        "0.017522, 0.023004, 0.037272, 0.075904, 0.18258, 0.47065, 1.2403", \
                        "0.017582, 0.023036, 0.037322, 0.075909, 0.18256, 0.47058, 1.2404", \
                        "0.018237, 0.023581, 0.037649, 0.076040, 0.18260, 0.47061, 1.2403", \
                        "0.022809, 0.027920, 0.041327, 0.078524, 0.18326, 0.47067, 1.2404", \
                        "0.031594, 0.036971, 0.049578, 0.083733, 0.18589, 0.47187, 1.2402", \
                        "0.045571, 0.052307, 0.066291, 0.097413, 0.19115, 0.47355, 1.2418");
                }
            }
        }
    }
}
