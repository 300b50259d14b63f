/* gatelabs standard cells at ss_n40C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_n40C_1v60_vddl1v20") {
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
    operating_conditions ("ss_n40C_1v60_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
        cell_leakage_power : 0.015659;
        leakage_power () {
            value : 0.016123;
            when : "!A";
        }
        leakage_power () {
            value : 0.015194;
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
            capacitance : 0.0042332;
            rise_capacitance : 0.0042333;
            fall_capacitance : 0.0042331;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11656;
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
                    values ("0.14064, 0.15188, 0.18155, 0.25873, 0.47482, 1.0978, 2.9095", \
                        "0.14843, 0.15966, 0.18933, 0.26647, 0.48264, 1.1056, 2.9173", \
                        "0.16637, 0.17758, 0.20718, 0.28428, 0.50050, 1.1235, 2.9353", \
                        "0.20814, 0.21930, 0.24872, 0.32555, 0.54184, 1.1651, 2.9770", \
                        "0.30753, 0.31851, 0.34761, 0.42414, 0.64041, 1.2642, 3.0764", \
                        "0.54155, 0.55251, 0.58139, 0.65755, 0.87359, 1.4976, 3.3103", \
                        "1.0414, 1.0536, 1.0837, 1.1600, 1.3756, 1.9993, 3.8124");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("1.1679, 1.1774, 1.1990, 1.2418, 1.3240, 1.4992, 1.9524", \
                        "1.1705, 1.1802, 1.2017, 1.2446, 1.3268, 1.5020, 1.9551", \
                        "1.1822, 1.1918, 1.2134, 1.2563, 1.3386, 1.5137, 1.9669", \
                        "1.2210, 1.2306, 1.2522, 1.2951, 1.3772, 1.5523, 2.0059", \
                        "1.3277, 1.3372, 1.3587, 1.4013, 1.4833, 1.6583, 2.1117", \
                        "1.5878, 1.5972, 1.6187, 1.6615, 1.7435, 1.9182, 2.3712", \
                        "2.1983, 2.2079, 2.2295, 2.2721, 2.3543, 2.5290, 2.9816");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.045999, 0.057489, 0.090088, 0.18633, 0.47550, 1.3223, 3.7902", \
                        "0.045862, 0.057451, 0.090056, 0.18634, 0.47543, 1.3224, 3.7902", \
                        "0.045938, 0.057387, 0.090002, 0.18631, 0.47550, 1.3223, 3.7902", \
                        "0.045801, 0.057334, 0.089936, 0.18630, 0.47558, 1.3224, 3.7900", \
                        "0.045718, 0.057203, 0.089818, 0.18627, 0.47556, 1.3224, 3.7900", \
                        "0.047571, 0.058492, 0.090303, 0.18626, 0.47564, 1.3224, 3.7901", \
                        "0.057285, 0.067181, 0.095672, 0.18810, 0.47588, 1.3224, 3.7903");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057593, 0.062075, 0.073754, 0.10111, 0.16792, 0.35545, 0.93516", \
                        "0.057507, 0.062046, 0.073755, 0.10111, 0.16794, 0.35545, 0.93509", \
                        "0.057594, 0.062081, 0.073779, 0.10111, 0.16795, 0.35546, 0.93517", \
                        "0.057589, 0.062139, 0.073664, 0.10111, 0.16794, 0.35544, 0.93510", \
                        "0.057596, 0.062143, 0.073754, 0.10108, 0.16791, 0.35547, 0.93506", \
                        "0.057599, 0.062107, 0.073750, 0.10106, 0.16792, 0.35537, 0.93490", \
                        "0.057431, 0.062088, 0.073776, 0.10109, 0.16792, 0.35534, 0.93507");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.023229, 0.024504, 0.028217, 0.038850, 0.069269, 0.15729, 0.41311", \
                        "0.023152, 0.024427, 0.028140, 0.038774, 0.069202, 0.15723, 0.41304", \
                        "0.023080, 0.024355, 0.028067, 0.038696, 0.069135, 0.15717, 0.41298", \
                        "0.023144, 0.024412, 0.028100, 0.038691, 0.069141, 0.15721, 0.41305", \
                        "0.023944, 0.025197, 0.028849, 0.039400, 0.069857, 0.15800, 0.41390", \
                        "0.027591, 0.028829, 0.032453, 0.042960, 0.073381, 0.16158, 0.41756", \
                        "0.036149, 0.037363, 0.040934, 0.051385, 0.081725, 0.16992, 0.42602");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036504, 0.035356, 0.031958, 0.021886, -0.0079487, -0.095634, -0.35152", \
                        "0.036175, 0.035029, 0.031636, 0.021566, -0.0082703, -0.095954, -0.35185", \
                        "0.035682, 0.034534, 0.031141, 0.021076, -0.0087693, -0.096457, -0.35235", \
                        "0.035109, 0.033958, 0.030563, 0.020487, -0.0093734, -0.097051, -0.35294", \
                        "0.034618, 0.033466, 0.030068, 0.019984, -0.0098786, -0.097563, -0.35346", \
                        "0.034246, 0.033088, 0.029692, 0.019620, -0.010255, -0.097938, -0.35384", \
                        "0.033959, 0.032800, 0.029421, 0.019327, -0.010512, -0.098236, -0.35412");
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
                    values ("0.14064, 0.15188, 0.18155, 0.25873, 0.47482, 1.0978, 2.9095", \
                        "0.14843, 0.15966, 0.18933, 0.26647, 0.48264, 1.1056, 2.9173", \
                        "0.16637, 0.17758, 0.20718, 0.28428, 0.50050, 1.1235, 2.9353", \
                        "0.20814, 0.21930, 0.24872, 0.32555, 0.54184, 1.1651, 2.9770", \
                        "0.30753, 0.31851, 0.34761, 0.42414, 0.64041, 1.2642, 3.0764", \
                        "0.54155, 0.55251, 0.58139, 0.65755, 0.87359, 1.4976, 3.3103", \
                        "1.0414, 1.0536, 1.0837, 1.1600, 1.3756, 1.9993, 3.8124");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("1.1679, 1.1774, 1.1990, 1.2418, 1.3240, 1.4992, 1.9524", \
                        "1.1705, 1.1802, 1.2017, 1.2446, 1.3268, 1.5020, 1.9551", \
                        "1.1822, 1.1918, 1.2134, 1.2563, 1.3386, 1.5137, 1.9669", \
                        "1.2210, 1.2306, 1.2522, 1.2951, 1.3772, 1.5523, 2.0059", \
                        "1.3277, 1.3372, 1.3587, 1.4013, 1.4833, 1.6583, 2.1117", \
                        "1.5878, 1.5972, 1.6187, 1.6615, 1.7435, 1.9182, 2.3712", \
                        "2.1983, 2.2079, 2.2295, 2.2721, 2.3543, 2.5290, 2.9816");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.045999, 0.057489, 0.090088, 0.18633, 0.47550, 1.3223, 3.7902", \
                        "0.045862, 0.057451, 0.090056, 0.18634, 0.47543, 1.3224, 3.7902", \
                        "0.045938, 0.057387, 0.090002, 0.18631, 0.47550, 1.3223, 3.7902", \
                        "0.045801, 0.057334, 0.089936, 0.18630, 0.47558, 1.3224, 3.7900", \
                        "0.045718, 0.057203, 0.089818, 0.18627, 0.47556, 1.3224, 3.7900", \
                        "0.047571, 0.058492, 0.090303, 0.18626, 0.47564, 1.3224, 3.7901", \
                        "0.057285, 0.067181, 0.095672, 0.18810, 0.47588, 1.3224, 3.7903");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057593, 0.062075, 0.073754, 0.10111, 0.16792, 0.35545, 0.93516", \
                        "0.057507, 0.062046, 0.073755, 0.10111, 0.16794, 0.35545, 0.93509", \
                        "0.057594, 0.062081, 0.073779, 0.10111, 0.16795, 0.35546, 0.93517", \
                        "0.057589, 0.062139, 0.073664, 0.10111, 0.16794, 0.35544, 0.93510", \
                        "0.057596, 0.062143, 0.073754, 0.10108, 0.16791, 0.35547, 0.93506", \
                        "0.057599, 0.062107, 0.073750, 0.10106, 0.16792, 0.35537, 0.93490", \
                        "0.057431, 0.062088, 0.073776, 0.10109, 0.16792, 0.35534, 0.93507");
                }
            }
        }
    }
}
