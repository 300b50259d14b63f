/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_n40C_1v80") {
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
    operating_conditions ("tt_n40C_1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80";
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
        cell_leakage_power : 0.0091784;
        leakage_power () {
            value : 0.0091784;
            when : "!A";
        }
        leakage_power () {
            value : 0.0091784;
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
            capacitance : 0.0021109;
            rise_capacitance : 0.0021111;
            fall_capacitance : 0.0021108;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12987;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056232, 0.063752, 0.082815, 0.13186, 0.26114, 0.60549, 1.5250", \
                        "0.060947, 0.068444, 0.087471, 0.13655, 0.26589, 0.61022, 1.5297", \
                        "0.072235, 0.079674, 0.098606, 0.14778, 0.27721, 0.62170, 1.5412", \
                        "0.094672, 0.10220, 0.12121, 0.17038, 0.30004, 0.64462, 1.5642", \
                        "0.12675, 0.13461, 0.15377, 0.20315, 0.33300, 0.67784, 1.5975", \
                        "0.16700, 0.17605, 0.19616, 0.24536, 0.37534, 0.72061, 1.6403", \
                        "0.20025, 0.21239, 0.23673, 0.28742, 0.41672, 0.76182, 1.6820");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067268, 0.073022, 0.085925, 0.11560, 0.19060, 0.38963, 0.92085", \
                        "0.073144, 0.078887, 0.091802, 0.12149, 0.19650, 0.39547, 0.92679", \
                        "0.087763, 0.093480, 0.10639, 0.13611, 0.21113, 0.41020, 0.94141", \
                        "0.12261, 0.12830, 0.14124, 0.17109, 0.24624, 0.44536, 0.97668", \
                        "0.19241, 0.19882, 0.21275, 0.24365, 0.31906, 0.51826, 1.0496", \
                        "0.31479, 0.32294, 0.33956, 0.37282, 0.44957, 0.64941, 1.1807", \
                        "0.52874, 0.53989, 0.56207, 0.60250, 0.68249, 0.88233, 1.4144");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022056, 0.031194, 0.056246, 0.12411, 0.30577, 0.79095, 2.0860", \
                        "0.022059, 0.031230, 0.056292, 0.12411, 0.30574, 0.79091, 2.0859", \
                        "0.022096, 0.031259, 0.056246, 0.12421, 0.30599, 0.79089, 2.0859", \
                        "0.023055, 0.032017, 0.056646, 0.12421, 0.30591, 0.79080, 2.0862", \
                        "0.025626, 0.033952, 0.057820, 0.12494, 0.30629, 0.79097, 2.0861", \
                        "0.032273, 0.039489, 0.060964, 0.12576, 0.30684, 0.79150, 2.0862", \
                        "0.046389, 0.053458, 0.071887, 0.12981, 0.30753, 0.79257, 2.0867");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016472, 0.021472, 0.034322, 0.068909, 0.16459, 0.42383, 1.1169", \
                        "0.016483, 0.021478, 0.034345, 0.068897, 0.16459, 0.42387, 1.1168", \
                        "0.016537, 0.021521, 0.034381, 0.068919, 0.16459, 0.42383, 1.1168", \
                        "0.016753, 0.021727, 0.034503, 0.068955, 0.16460, 0.42387, 1.1169", \
                        "0.020431, 0.025183, 0.037420, 0.070719, 0.16493, 0.42387, 1.1168", \
                        "0.028470, 0.033384, 0.045025, 0.075771, 0.16757, 0.42478, 1.1169", \
                        "0.042516, 0.048711, 0.061601, 0.089953, 0.17315, 0.42645, 1.1183");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0065116, 0.0079734, 0.011746, 0.021525, 0.047330, 0.11615, 0.29985", \
                        "0.0063475, 0.0077991, 0.011567, 0.021356, 0.047172, 0.11599, 0.29969", \
                        "0.0060603, 0.0074970, 0.011249, 0.021055, 0.046893, 0.11572, 0.29945", \
                        "0.0057457, 0.0071686, 0.010902, 0.020714, 0.046598, 0.11547, 0.29920", \
                        "0.0055104, 0.0069147, 0.010631, 0.020439, 0.046357, 0.11527, 0.29902", \
                        "0.0053973, 0.0067925, 0.010490, 0.020265, 0.046193, 0.11512, 0.29893", \
                        "0.0054551, 0.0068418, 0.010513, 0.020266, 0.046177, 0.11514, 0.29896");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011885, 0.010675, 0.0072399, -0.0022834, -0.027991, -0.096767, -0.28047", \
                        "0.011706, 0.010477, 0.0070495, -0.0024685, -0.028176, -0.096930, -0.28062", \
                        "0.011501, 0.010258, 0.0068200, -0.0026805, -0.028373, -0.097181, -0.28082", \
                        "0.011248, 0.0099997, 0.0065668, -0.0029055, -0.028552, -0.097292, -0.28094", \
                        "0.011049, 0.0097912, 0.0063343, -0.0031028, -0.028697, -0.097398, -0.28105", \
                        "0.010952, 0.0096636, 0.0061873, -0.0032604, -0.028805, -0.097457, -0.28108", \
                        "0.011014, 0.0097117, 0.0061983, -0.0032713, -0.028807, -0.097409, -0.28099");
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
                    values ("0.056232, 0.063752, 0.082815, 0.13186, 0.26114, 0.60549, 1.5250", \
                        "0.060947, 0.068444, 0.087471, 0.13655, 0.26589, 0.61022, 1.5297", \
                        "0.072235, 0.079674, 0.098606, 0.14778, 0.27721, 0.62170, 1.5412", \
                        "0.094672, 0.10220, 0.12121, 0.17038, 0.30004, 0.64462, 1.5642", \
                        "0.12675, 0.13461, 0.15377, 0.20315, 0.33300, 0.67784, 1.5975", \
                        "0.16700, 0.17605, 0.19616, 0.24536, 0.37534, 0.72061, 1.6403", \
                        "0.20025, 0.21239, 0.23673, 0.28742, 0.41672, 0.76182, 1.6820");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067268, 0.073022, 0.085925, 0.11560, 0.19060, 0.38963, 0.92085", \
                        "0.073144, 0.078887, 0.091802, 0.12149, 0.19650, 0.39547, 0.92679", \
                        "0.087763, 0.093480, 0.10639, 0.13611, 0.21113, 0.41020, 0.94141", \
                        "0.12261, 0.12830, 0.14124, 0.17109, 0.24624, 0.44536, 0.97668", \
                        "0.19241, 0.19882, 0.21275, 0.24365, 0.31906, 0.51826, 1.0496", \
                        "0.31479, 0.32294, 0.33956, 0.37282, 0.44957, 0.64941, 1.1807", \
                        "0.52874, 0.53989, 0.56207, 0.60250, 0.68249, 0.88233, 1.4144");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022056, 0.031194, 0.056246, 0.12411, 0.30577, 0.79095, 2.0860", \
                        "0.022059, 0.031230, 0.056292, 0.12411, 0.30574, 0.79091, 2.0859", \
                        "0.022096, 0.031259, 0.056246, 0.12421, 0.30599, 0.79089, 2.0859", \
                        "0.023055, 0.032017, 0.056646, 0.12421, 0.30591, 0.79080, 2.0862", \
                        "0.025626, 0.033952, 0.057820, 0.12494, 0.30629, 0.79097, 2.0861", \
                        "0.032273, 0.039489, 0.060964, 0.12576, 0.30684, 0.79150, 2.0862", \
                        "0.046389, 0.053458, 0.071887, 0.12981, 0.30753, 0.79257, 2.0867");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016472, 0.021472, 0.034322, 0.068909, 0.16459, 0.42383, 1.1169", \
                        "0.016483, 0.021478, 0.034345, 0.068897, 0.16459, 0.42387, 1.1168", \
                        "0.016537, 0.021521, 0.034381, 0.068919, 0.16459, 0.42383, 1.1168", \
                        "0.016753, 0.021727, 0.034503, 0.068955, 0.16460, 0.42387, 1.1169", \
                        "0.020431, 0.025183, 0.037420, 0.070719, 0.16493, 0.42387, 1.1168", \
                        "0.028470, 0.033384, 0.045025, 0.075771, 0.16757, 0.42478, 1.1169", \
                        "0.042516, 0.048711, 0.061601, 0.089953, 0.17315, 0.42645, 1.1183");
                }
            }
        }
    }
}
