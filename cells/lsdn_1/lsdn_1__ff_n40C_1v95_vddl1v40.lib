/* gatelabs standard cells at ff_n40C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_n40C_1v95_vddl1v40") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v40";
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0052440;
        leakage_power () {
            value : 0.0040193;
            when : "!A";
        }
        leakage_power () {
            value : 0.0064688;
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
            capacitance : 0.0019407;
            rise_capacitance : 0.0019399;
            fall_capacitance : 0.0019415;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.077597;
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
                    values ("0.057395, 0.069255, 0.099521, 0.17831, 0.38766, 0.94649, 2.4388", \
                        "0.061421, 0.073177, 0.10357, 0.18263, 0.39210, 0.95094, 2.4433", \
                        "0.070273, 0.082064, 0.11247, 0.19184, 0.40145, 0.96038, 2.4527", \
                        "0.081373, 0.093366, 0.12404, 0.20358, 0.41352, 0.97251, 2.4649", \
                        "0.089824, 0.10170, 0.13233, 0.21259, 0.42299, 0.98227, 2.4747", \
                        "0.081993, 0.094081, 0.12457, 0.20427, 0.41546, 0.97540, 2.4679", \
                        "0.014298, 0.027814, 0.059091, 0.13841, 0.34872, 0.90936, 2.4026");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10417, 0.11124, 0.12671, 0.16118, 0.24631, 0.47164, 1.0733", \
                        "0.11063, 0.11769, 0.13316, 0.16764, 0.25281, 0.47812, 1.0798", \
                        "0.12846, 0.13549, 0.15094, 0.18543, 0.27059, 0.49592, 1.0976", \
                        "0.17222, 0.17925, 0.19471, 0.22926, 0.31446, 0.53975, 1.1414", \
                        "0.27542, 0.28244, 0.29796, 0.33264, 0.41793, 0.64338, 1.2450", \
                        "0.50662, 0.51456, 0.53135, 0.56719, 0.65271, 0.87801, 1.4797", \
                        "0.97965, 0.99028, 1.0117, 1.0528, 1.1413, 1.3673, 1.9684");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033740, 0.049489, 0.091781, 0.20491, 0.50692, 1.3134, 3.4672", \
                        "0.033742, 0.049501, 0.091772, 0.20486, 0.50695, 1.3134, 3.4671", \
                        "0.033718, 0.049519, 0.091786, 0.20492, 0.50681, 1.3134, 3.4671", \
                        "0.034955, 0.050706, 0.092475, 0.20485, 0.50694, 1.3133, 3.4673", \
                        "0.035853, 0.051210, 0.093316, 0.20629, 0.50726, 1.3135, 3.4673", \
                        "0.039026, 0.053300, 0.094038, 0.20669, 0.50878, 1.3142, 3.4672", \
                        "0.049079, 0.061405, 0.098127, 0.20748, 0.50901, 1.3157, 3.4680");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022135, 0.028075, 0.043073, 0.082589, 0.19249, 0.49330, 1.2988", \
                        "0.022139, 0.028083, 0.043080, 0.082576, 0.19247, 0.49332, 1.2989", \
                        "0.022162, 0.028112, 0.043104, 0.082571, 0.19247, 0.49332, 1.2989", \
                        "0.022230, 0.028184, 0.043138, 0.082593, 0.19248, 0.49329, 1.2989", \
                        "0.022433, 0.028341, 0.043278, 0.082628, 0.19249, 0.49334, 1.2990", \
                        "0.027372, 0.033055, 0.047269, 0.084834, 0.19292, 0.49332, 1.2989", \
                        "0.041178, 0.047389, 0.061584, 0.096545, 0.19901, 0.49483, 1.2989");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0034105, 0.0042868, 0.0065265, 0.012389, 0.027970, 0.069583, 0.18069", \
                        "0.0033425, 0.0042126, 0.0064693, 0.012346, 0.027938, 0.069548, 0.18065", \
                        "0.0032257, 0.0040938, 0.0063651, 0.012260, 0.027869, 0.069484, 0.18059", \
                        "0.0030754, 0.0039396, 0.0061946, 0.012119, 0.027760, 0.069380, 0.18049", \
                        "0.0029179, 0.0037711, 0.0060163, 0.011933, 0.027598, 0.069256, 0.18037", \
                        "0.0027799, 0.0036262, 0.0058609, 0.011775, 0.027440, 0.069122, 0.18026", \
                        "0.0026772, 0.0035176, 0.0057454, 0.011642, 0.027305, 0.069001, 0.18017");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0077506, 0.0070043, 0.0049021, -0.00089161, -0.016468, -0.058086, -0.16922", \
                        "0.0075724, 0.0068252, 0.0047226, -0.0010693, -0.016647, -0.058277, -0.16940", \
                        "0.0074243, 0.0066735, 0.0045689, -0.0012182, -0.016807, -0.058393, -0.16954", \
                        "0.0073142, 0.0065498, 0.0044427, -0.0013321, -0.016898, -0.058524, -0.16965", \
                        "0.0071769, 0.0064130, 0.0043119, -0.0014413, -0.016981, -0.058594, -0.16971", \
                        "0.0070613, 0.0062895, 0.0041896, -0.0015514, -0.017062, -0.058644, -0.16976", \
                        "0.0069717, 0.0061898, 0.0040747, -0.0016661, -0.017153, -0.058706, -0.16981");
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
                    values ("0.057395, 0.069255, 0.099521, 0.17831, 0.38766, 0.94649, 2.4388", \
                        "0.061421, 0.073177, 0.10357, 0.18263, 0.39210, 0.95094, 2.4433", \
                        "0.070273, 0.082064, 0.11247, 0.19184, 0.40145, 0.96038, 2.4527", \
                        "0.081373, 0.093366, 0.12404, 0.20358, 0.41352, 0.97251, 2.4649", \
                        "0.089824, 0.10170, 0.13233, 0.21259, 0.42299, 0.98227, 2.4747", \
                        "0.081993, 0.094081, 0.12457, 0.20427, 0.41546, 0.97540, 2.4679", \
                        "0.014298, 0.027814, 0.059091, 0.13841, 0.34872, 0.90936, 2.4026");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10417, 0.11124, 0.12671, 0.16118, 0.24631, 0.47164, 1.0733", \
                        "0.11063, 0.11769, 0.13316, 0.16764, 0.25281, 0.47812, 1.0798", \
                        "0.12846, 0.13549, 0.15094, 0.18543, 0.27059, 0.49592, 1.0976", \
                        "0.17222, 0.17925, 0.19471, 0.22926, 0.31446, 0.53975, 1.1414", \
                        "0.27542, 0.28244, 0.29796, 0.33264, 0.41793, 0.64338, 1.2450", \
                        "0.50662, 0.51456, 0.53135, 0.56719, 0.65271, 0.87801, 1.4797", \
                        "0.97965, 0.99028, 1.0117, 1.0528, 1.1413, 1.3673, 1.9684");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033740, 0.049489, 0.091781, 0.20491, 0.50692, 1.3134, 3.4672", \
                        "0.033742, 0.049501, 0.091772, 0.20486, 0.50695, 1.3134, 3.4671", \
                        "0.033718, 0.049519, 0.091786, 0.20492, 0.50681, 1.3134, 3.4671", \
                        "0.034955, 0.050706, 0.092475, 0.20485, 0.50694, 1.3133, 3.4673", \
                        "0.035853, 0.051210, 0.093316, 0.20629, 0.50726, 1.3135, 3.4673", \
                        "0.039026, 0.053300, 0.094038, 0.20669, 0.50878, 1.3142, 3.4672", \
                        "0.049079, 0.061405, 0.098127, 0.20748, 0.50901, 1.3157, 3.4680");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022135, 0.028075, 0.043073, 0.082589, 0.19249, 0.49330, 1.2988", \
                        "0.022139, 0.028083, 0.043080, 0.082576, 0.19247, 0.49332, 1.2989", \
                        "0.022162, 0.028112, 0.043104, 0.082571, 0.19247, 0.49332, 1.2989", \
                        "0.022230, 0.028184, 0.043138, 0.082593, 0.19248, 0.49329, 1.2989", \
                        "0.022433, 0.028341, 0.043278, 0.082628, 0.19249, 0.49334, 1.2990", \
                        "0.027372, 0.033055, 0.047269, 0.084834, 0.19292, 0.49332, 1.2989", \
                        "0.041178, 0.047389, 0.061584, 0.096545, 0.19901, 0.49483, 1.2989");
                }
            }
        }
    }
}
