/* gatelabs standard cells at tt_n40C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_n40C_1v80_vddl1v80") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v80";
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
            capacitance : 0.0021112;
            rise_capacitance : 0.0021114;
            fall_capacitance : 0.0021111;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12986;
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
                    values ("0.056238, 0.063759, 0.082821, 0.13187, 0.26115, 0.60549, 1.5250", \
                        "0.060953, 0.068450, 0.087478, 0.13656, 0.26589, 0.61023, 1.5298", \
                        "0.072242, 0.079680, 0.098612, 0.14779, 0.27721, 0.62171, 1.5413", \
                        "0.094682, 0.10221, 0.12122, 0.17039, 0.30005, 0.64462, 1.5642", \
                        "0.12676, 0.13462, 0.15378, 0.20316, 0.33301, 0.67785, 1.5976", \
                        "0.16702, 0.17606, 0.19618, 0.24538, 0.37536, 0.72063, 1.6403", \
                        "0.20028, 0.21241, 0.23676, 0.28745, 0.41674, 0.76185, 1.6820");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067276, 0.073031, 0.085935, 0.11560, 0.19061, 0.38964, 0.92086", \
                        "0.073152, 0.078896, 0.091811, 0.12150, 0.19651, 0.39548, 0.92680", \
                        "0.087772, 0.093488, 0.10640, 0.13612, 0.21114, 0.41022, 0.94142", \
                        "0.12262, 0.12831, 0.14125, 0.17110, 0.24625, 0.44537, 0.97669", \
                        "0.19242, 0.19883, 0.21276, 0.24366, 0.31907, 0.51828, 1.0496", \
                        "0.31481, 0.32295, 0.33958, 0.37284, 0.44959, 0.64943, 1.1807", \
                        "0.52876, 0.53992, 0.56210, 0.60254, 0.68252, 0.88236, 1.4145");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022057, 0.031194, 0.056244, 0.12411, 0.30577, 0.79095, 2.0860", \
                        "0.022060, 0.031230, 0.056292, 0.12411, 0.30574, 0.79091, 2.0859", \
                        "0.022096, 0.031259, 0.056240, 0.12421, 0.30599, 0.79089, 2.0859", \
                        "0.023066, 0.032020, 0.056648, 0.12421, 0.30590, 0.79078, 2.0861", \
                        "0.025627, 0.033953, 0.057820, 0.12494, 0.30629, 0.79097, 2.0861", \
                        "0.032274, 0.039492, 0.060965, 0.12576, 0.30684, 0.79150, 2.0862", \
                        "0.046390, 0.053464, 0.071889, 0.12981, 0.30753, 0.79258, 2.0868");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016473, 0.021473, 0.034323, 0.068910, 0.16459, 0.42383, 1.1169", \
                        "0.016484, 0.021479, 0.034346, 0.068899, 0.16459, 0.42387, 1.1168", \
                        "0.016539, 0.021522, 0.034382, 0.068920, 0.16460, 0.42386, 1.1168", \
                        "0.016753, 0.021732, 0.034505, 0.068956, 0.16460, 0.42387, 1.1169", \
                        "0.020432, 0.025185, 0.037421, 0.070721, 0.16493, 0.42387, 1.1168", \
                        "0.028472, 0.033388, 0.045027, 0.075773, 0.16757, 0.42478, 1.1169", \
                        "0.042517, 0.048711, 0.061608, 0.089956, 0.17316, 0.42645, 1.1183");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0065118, 0.0079735, 0.011747, 0.021525, 0.047330, 0.11615, 0.29985", \
                        "0.0063476, 0.0077992, 0.011567, 0.021356, 0.047171, 0.11599, 0.29969", \
                        "0.0060604, 0.0074971, 0.011249, 0.021056, 0.046904, 0.11573, 0.29945", \
                        "0.0057458, 0.0071686, 0.010902, 0.020714, 0.046598, 0.11547, 0.29920", \
                        "0.0055104, 0.0069147, 0.010633, 0.020437, 0.046356, 0.11528, 0.29902", \
                        "0.0053972, 0.0067931, 0.010490, 0.020266, 0.046193, 0.11512, 0.29893", \
                        "0.0054550, 0.0068417, 0.010513, 0.020266, 0.046178, 0.11514, 0.29896");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011887, 0.010678, 0.0072423, -0.0022810, -0.027988, -0.096764, -0.28046", \
                        "0.011708, 0.010479, 0.0070518, -0.0024662, -0.028174, -0.096927, -0.28062", \
                        "0.011503, 0.010260, 0.0068222, -0.0026782, -0.028371, -0.097141, -0.28082", \
                        "0.011251, 0.010002, 0.0065689, -0.0028987, -0.028546, -0.097290, -0.28094", \
                        "0.011051, 0.0097933, 0.0063379, -0.0031022, -0.028694, -0.097396, -0.28104", \
                        "0.010952, 0.0096657, 0.0061889, -0.0032583, -0.028804, -0.097455, -0.28108", \
                        "0.011015, 0.0097128, 0.0062002, -0.0032692, -0.028805, -0.097407, -0.28099");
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
                    values ("0.056238, 0.063759, 0.082821, 0.13187, 0.26115, 0.60549, 1.5250", \
                        "0.060953, 0.068450, 0.087478, 0.13656, 0.26589, 0.61023, 1.5298", \
                        "0.072242, 0.079680, 0.098612, 0.14779, 0.27721, 0.62171, 1.5413", \
                        "0.094682, 0.10221, 0.12122, 0.17039, 0.30005, 0.64462, 1.5642", \
                        "0.12676, 0.13462, 0.15378, 0.20316, 0.33301, 0.67785, 1.5976", \
                        "0.16702, 0.17606, 0.19618, 0.24538, 0.37536, 0.72063, 1.6403", \
                        "0.20028, 0.21241, 0.23676, 0.28745, 0.41674, 0.76185, 1.6820");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067276, 0.073031, 0.085935, 0.11560, 0.19061, 0.38964, 0.92086", \
                        "0.073152, 0.078896, 0.091811, 0.12150, 0.19651, 0.39548, 0.92680", \
                        "0.087772, 0.093488, 0.10640, 0.13612, 0.21114, 0.41022, 0.94142", \
                        "0.12262, 0.12831, 0.14125, 0.17110, 0.24625, 0.44537, 0.97669", \
                        "0.19242, 0.19883, 0.21276, 0.24366, 0.31907, 0.51828, 1.0496", \
                        "0.31481, 0.32295, 0.33958, 0.37284, 0.44959, 0.64943, 1.1807", \
                        "0.52876, 0.53992, 0.56210, 0.60254, 0.68252, 0.88236, 1.4145");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022057, 0.031194, 0.056244, 0.12411, 0.30577, 0.79095, 2.0860", \
                        "0.022060, 0.031230, 0.056292, 0.12411, 0.30574, 0.79091, 2.0859", \
                        "0.022096, 0.031259, 0.056240, 0.12421, 0.30599, 0.79089, 2.0859", \
                        "0.023066, 0.032020, 0.056648, 0.12421, 0.30590, 0.79078, 2.0861", \
                        "0.025627, 0.033953, 0.057820, 0.12494, 0.30629, 0.79097, 2.0861", \
                        "0.032274, 0.039492, 0.060965, 0.12576, 0.30684, 0.79150, 2.0862", \
                        "0.046390, 0.053464, 0.071889, 0.12981, 0.30753, 0.79258, 2.0868");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016473, 0.021473, 0.034323, 0.068910, 0.16459, 0.42383, 1.1169", \
                        "0.016484, 0.021479, 0.034346, 0.068899, 0.16459, 0.42387, 1.1168", \
                        "0.016539, 0.021522, 0.034382, 0.068920, 0.16460, 0.42386, 1.1168", \
                        "0.016753, 0.021732, 0.034505, 0.068956, 0.16460, 0.42387, 1.1169", \
                        "0.020432, 0.025185, 0.037421, 0.070721, 0.16493, 0.42387, 1.1168", \
                        "0.028472, 0.033388, 0.045027, 0.075773, 0.16757, 0.42478, 1.1169", \
                        "0.042517, 0.048711, 0.061608, 0.089956, 0.17316, 0.42645, 1.1183");
                }
            }
        }
    }
}
