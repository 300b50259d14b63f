/* gatelabs standard cells at ss_027C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_027C_1v60_vddl1v60") {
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
    operating_conditions ("ss_027C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v60";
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0055188;
        leakage_power () {
            value : 0.0055188;
            when : "!A";
        }
        leakage_power () {
            value : 0.0055188;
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
            capacitance : 0.0020035;
            rise_capacitance : 0.0020039;
            fall_capacitance : 0.0020031;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.083773;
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
                    values ("0.092585, 0.10404, 0.13299, 0.20783, 0.40606, 0.93483, 2.3466", \
                        "0.098207, 0.10964, 0.13862, 0.21355, 0.41177, 0.94050, 2.3523", \
                        "0.11135, 0.12273, 0.15170, 0.22674, 0.42502, 0.95381, 2.3657", \
                        "0.14242, 0.15374, 0.18264, 0.25781, 0.45636, 0.98530, 2.3972", \
                        "0.20253, 0.21410, 0.24331, 0.31856, 0.51727, 1.0464, 2.4583", \
                        "0.29994, 0.31228, 0.34210, 0.41771, 0.61704, 1.1462, 2.5582", \
                        "0.45115, 0.46582, 0.49828, 0.57479, 0.77399, 1.3039, 2.7159");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10396, 0.11262, 0.13283, 0.18134, 0.30657, 0.63990, 1.5300", \
                        "0.11056, 0.11923, 0.13947, 0.18801, 0.31323, 0.64657, 1.5367", \
                        "0.12641, 0.13505, 0.15533, 0.20391, 0.32915, 0.66250, 1.5526", \
                        "0.16394, 0.17258, 0.19287, 0.24159, 0.36696, 0.70036, 1.5904", \
                        "0.25016, 0.25889, 0.27937, 0.32830, 0.45391, 0.78738, 1.6775", \
                        "0.41392, 0.42383, 0.44611, 0.49695, 0.62355, 0.95702, 1.8471", \
                        "0.70704, 0.71984, 0.74636, 0.80109, 0.92914, 1.2642, 2.1541");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039230, 0.053109, 0.090626, 0.19261, 0.46590, 1.1958, 3.1449", \
                        "0.039353, 0.053119, 0.090626, 0.19265, 0.46599, 1.1959, 3.1449", \
                        "0.039266, 0.053134, 0.090702, 0.19270, 0.46590, 1.1959, 3.1448", \
                        "0.039387, 0.053162, 0.090670, 0.19260, 0.46602, 1.1959, 3.1449", \
                        "0.041323, 0.054855, 0.091688, 0.19290, 0.46591, 1.1959, 3.1449", \
                        "0.046369, 0.058857, 0.094171, 0.19437, 0.46686, 1.1960, 3.1450", \
                        "0.059299, 0.070306, 0.10205, 0.19706, 0.46776, 1.1971, 3.1451");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030033, 0.038410, 0.060318, 0.11991, 0.28388, 0.72584, 1.9066", \
                        "0.030072, 0.038400, 0.060336, 0.11990, 0.28388, 0.72578, 1.9066", \
                        "0.030051, 0.038408, 0.060339, 0.11990, 0.28388, 0.72579, 1.9067", \
                        "0.030155, 0.038493, 0.060386, 0.11990, 0.28387, 0.72579, 1.9070", \
                        "0.031174, 0.039258, 0.060864, 0.12007, 0.28389, 0.72583, 1.9070", \
                        "0.038133, 0.045898, 0.066546, 0.12400, 0.28516, 0.72598, 1.9070", \
                        "0.053343, 0.060954, 0.079868, 0.13234, 0.28892, 0.72814, 1.9070");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0052913, 0.0064228, 0.0093600, 0.017037, 0.037409, 0.091768, 0.23689", \
                        "0.0052103, 0.0063406, 0.0092804, 0.016964, 0.037337, 0.091694, 0.23681", \
                        "0.0050705, 0.0061927, 0.0091289, 0.016824, 0.037210, 0.091569, 0.23669", \
                        "0.0048637, 0.0059770, 0.0089072, 0.016618, 0.037031, 0.091406, 0.23653", \
                        "0.0046714, 0.0057800, 0.0087021, 0.016413, 0.036848, 0.091251, 0.23639", \
                        "0.0045394, 0.0056422, 0.0085514, 0.016259, 0.036701, 0.091129, 0.23629", \
                        "0.0044703, 0.0055636, 0.0084650, 0.016163, 0.036599, 0.091052, 0.23624");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0090697, 0.0080691, 0.0052949, -0.0022806, -0.022623, -0.076976, -0.22212", \
                        "0.0090047, 0.0080050, 0.0052344, -0.0023381, -0.022681, -0.077035, -0.22218", \
                        "0.0089086, 0.0079072, 0.0051405, -0.0024239, -0.022763, -0.077117, -0.22226", \
                        "0.0087768, 0.0077716, 0.0050087, -0.0025326, -0.022852, -0.077198, -0.22234", \
                        "0.0086262, 0.0076145, 0.0048562, -0.0026567, -0.022941, -0.077267, -0.22240", \
                        "0.0085024, 0.0074816, 0.0047176, -0.0027853, -0.023029, -0.077324, -0.22245", \
                        "0.0084253, 0.0073950, 0.0046170, -0.0028897, -0.023115, -0.077372, -0.22247");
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
                    values ("0.092585, 0.10404, 0.13299, 0.20783, 0.40606, 0.93483, 2.3466", \
                        "0.098207, 0.10964, 0.13862, 0.21355, 0.41177, 0.94050, 2.3523", \
                        "0.11135, 0.12273, 0.15170, 0.22674, 0.42502, 0.95381, 2.3657", \
                        "0.14242, 0.15374, 0.18264, 0.25781, 0.45636, 0.98530, 2.3972", \
                        "0.20253, 0.21410, 0.24331, 0.31856, 0.51727, 1.0464, 2.4583", \
                        "0.29994, 0.31228, 0.34210, 0.41771, 0.61704, 1.1462, 2.5582", \
                        "0.45115, 0.46582, 0.49828, 0.57479, 0.77399, 1.3039, 2.7159");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10396, 0.11262, 0.13283, 0.18134, 0.30657, 0.63990, 1.5300", \
                        "0.11056, 0.11923, 0.13947, 0.18801, 0.31323, 0.64657, 1.5367", \
                        "0.12641, 0.13505, 0.15533, 0.20391, 0.32915, 0.66250, 1.5526", \
                        "0.16394, 0.17258, 0.19287, 0.24159, 0.36696, 0.70036, 1.5904", \
                        "0.25016, 0.25889, 0.27937, 0.32830, 0.45391, 0.78738, 1.6775", \
                        "0.41392, 0.42383, 0.44611, 0.49695, 0.62355, 0.95702, 1.8471", \
                        "0.70704, 0.71984, 0.74636, 0.80109, 0.92914, 1.2642, 2.1541");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039230, 0.053109, 0.090626, 0.19261, 0.46590, 1.1958, 3.1449", \
                        "0.039353, 0.053119, 0.090626, 0.19265, 0.46599, 1.1959, 3.1449", \
                        "0.039266, 0.053134, 0.090702, 0.19270, 0.46590, 1.1959, 3.1448", \
                        "0.039387, 0.053162, 0.090670, 0.19260, 0.46602, 1.1959, 3.1449", \
                        "0.041323, 0.054855, 0.091688, 0.19290, 0.46591, 1.1959, 3.1449", \
                        "0.046369, 0.058857, 0.094171, 0.19437, 0.46686, 1.1960, 3.1450", \
                        "0.059299, 0.070306, 0.10205, 0.19706, 0.46776, 1.1971, 3.1451");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030033, 0.038410, 0.060318, 0.11991, 0.28388, 0.72584, 1.9066", \
                        "0.030072, 0.038400, 0.060336, 0.11990, 0.28388, 0.72578, 1.9066", \
                        "0.030051, 0.038408, 0.060339, 0.11990, 0.28388, 0.72579, 1.9067", \
                        "0.030155, 0.038493, 0.060386, 0.11990, 0.28387, 0.72579, 1.9070", \
                        "0.031174, 0.039258, 0.060864, 0.12007, 0.28389, 0.72583, 1.9070", \
                        "0.038133, 0.045898, 0.066546, 0.12400, 0.28516, 0.72598, 1.9070", \
                        "0.053343, 0.060954, 0.079868, 0.13234, 0.28892, 0.72814, 1.9070");
                }
            }
        }
    }
}
