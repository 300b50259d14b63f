/* gatelabs standard cells at ss_125C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_125C_1v60_vddl1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v60";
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
        cell_leakage_power : 0.043510;
        leakage_power () {
            value : 0.043510;
            when : "!A";
        }
        leakage_power () {
            value : 0.043510;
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
            capacitance : 0.0020902;
            rise_capacitance : 0.0020903;
            fall_capacitance : 0.0020901;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.098667;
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
                    values ("0.091677, 0.10168, 0.12618, 0.18819, 0.35158, 0.78714, 1.9499", \
                        "0.096608, 0.10663, 0.13114, 0.19316, 0.35658, 0.79213, 1.9550", \
                        "0.10861, 0.11855, 0.14306, 0.20516, 0.36860, 0.80421, 1.9671", \
                        "0.13721, 0.14713, 0.17163, 0.23385, 0.39749, 0.83323, 1.9962", \
                        "0.19047, 0.20089, 0.22599, 0.28862, 0.45245, 0.88830, 2.0513", \
                        "0.26965, 0.28150, 0.30830, 0.37184, 0.53647, 0.97242, 2.1355", \
                        "0.37790, 0.39360, 0.42544, 0.49232, 0.65715, 1.0939, 2.2572");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096712, 0.10614, 0.12841, 0.18242, 0.32273, 0.69626, 1.6936", \
                        "0.10243, 0.11188, 0.13416, 0.18823, 0.32853, 0.70210, 1.6994", \
                        "0.11614, 0.12557, 0.14789, 0.20200, 0.34238, 0.71595, 1.7132", \
                        "0.14864, 0.15803, 0.18038, 0.23472, 0.37528, 0.74894, 1.7463", \
                        "0.21444, 0.22440, 0.24768, 0.30256, 0.44341, 0.81722, 1.8146", \
                        "0.31859, 0.32981, 0.35506, 0.41236, 0.55508, 0.92898, 1.9265", \
                        "0.47303, 0.48741, 0.51751, 0.57933, 0.72318, 1.0989, 2.0968");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036287, 0.047825, 0.079166, 0.16531, 0.39743, 1.0185, 2.6767", \
                        "0.036310, 0.047843, 0.079112, 0.16517, 0.39739, 1.0185, 2.6767", \
                        "0.036369, 0.047880, 0.079170, 0.16533, 0.39755, 1.0184, 2.6767", \
                        "0.036647, 0.048005, 0.079313, 0.16526, 0.39758, 1.0183, 2.6764", \
                        "0.040024, 0.050877, 0.081190, 0.16589, 0.39748, 1.0185, 2.6765", \
                        "0.048446, 0.058077, 0.086188, 0.16830, 0.39863, 1.0186, 2.6765", \
                        "0.066367, 0.075572, 0.10005, 0.17482, 0.40066, 1.0203, 2.6770");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032570, 0.041920, 0.067027, 0.13531, 0.32262, 0.82576, 2.1695", \
                        "0.032582, 0.041939, 0.067012, 0.13541, 0.32261, 0.82575, 2.1695", \
                        "0.032587, 0.041982, 0.067027, 0.13538, 0.32261, 0.82561, 2.1696", \
                        "0.032638, 0.042094, 0.067086, 0.13539, 0.32263, 0.82579, 2.1694", \
                        "0.036010, 0.045209, 0.069448, 0.13621, 0.32268, 0.82588, 2.1696", \
                        "0.044152, 0.052992, 0.076182, 0.14130, 0.32515, 0.82595, 2.1693", \
                        "0.061618, 0.070278, 0.091480, 0.15088, 0.32875, 0.82915, 2.1706");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0054308, 0.0065722, 0.0095235, 0.017213, 0.037593, 0.091956, 0.23709", \
                        "0.0053166, 0.0064572, 0.0094104, 0.017104, 0.037485, 0.091848, 0.23698", \
                        "0.0051398, 0.0062725, 0.0092212, 0.016925, 0.037316, 0.091681, 0.23682", \
                        "0.0049087, 0.0060309, 0.0089792, 0.016699, 0.037117, 0.091497, 0.23664", \
                        "0.0047604, 0.0058710, 0.0088074, 0.016533, 0.036976, 0.091382, 0.23654", \
                        "0.0048031, 0.0059014, 0.0088194, 0.016540, 0.036987, 0.091427, 0.23661", \
                        "0.0052456, 0.0063278, 0.0092202, 0.016920, 0.037371, 0.091824, 0.23703");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0094131, 0.0084230, 0.0056700, -0.0018833, -0.022211, -0.076558, -0.22170", \
                        "0.0093382, 0.0083491, 0.0055993, -0.0019501, -0.022278, -0.076626, -0.22177", \
                        "0.0092216, 0.0082289, 0.0054820, -0.0020563, -0.022376, -0.076722, -0.22186", \
                        "0.0090573, 0.0080579, 0.0053163, -0.0021935, -0.022484, -0.076814, -0.22195", \
                        "0.0089265, 0.0079167, 0.0051739, -0.0023087, -0.022558, -0.076856, -0.22198", \
                        "0.0089586, 0.0079372, 0.0051720, -0.0023097, -0.022525, -0.076789, -0.22189", \
                        "0.0093635, 0.0083169, 0.0055270, -0.0019753, -0.022181, -0.076419, -0.22150");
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
                    values ("0.091677, 0.10168, 0.12618, 0.18819, 0.35158, 0.78714, 1.9499", \
                        "0.096608, 0.10663, 0.13114, 0.19316, 0.35658, 0.79213, 1.9550", \
                        "0.10861, 0.11855, 0.14306, 0.20516, 0.36860, 0.80421, 1.9671", \
                        "0.13721, 0.14713, 0.17163, 0.23385, 0.39749, 0.83323, 1.9962", \
                        "0.19047, 0.20089, 0.22599, 0.28862, 0.45245, 0.88830, 2.0513", \
                        "0.26965, 0.28150, 0.30830, 0.37184, 0.53647, 0.97242, 2.1355", \
                        "0.37790, 0.39360, 0.42544, 0.49232, 0.65715, 1.0939, 2.2572");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096712, 0.10614, 0.12841, 0.18242, 0.32273, 0.69626, 1.6936", \
                        "0.10243, 0.11188, 0.13416, 0.18823, 0.32853, 0.70210, 1.6994", \
                        "0.11614, 0.12557, 0.14789, 0.20200, 0.34238, 0.71595, 1.7132", \
                        "0.14864, 0.15803, 0.18038, 0.23472, 0.37528, 0.74894, 1.7463", \
                        "0.21444, 0.22440, 0.24768, 0.30256, 0.44341, 0.81722, 1.8146", \
                        "0.31859, 0.32981, 0.35506, 0.41236, 0.55508, 0.92898, 1.9265", \
                        "0.47303, 0.48741, 0.51751, 0.57933, 0.72318, 1.0989, 2.0968");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036287, 0.047825, 0.079166, 0.16531, 0.39743, 1.0185, 2.6767", \
                        "0.036310, 0.047843, 0.079112, 0.16517, 0.39739, 1.0185, 2.6767", \
                        "0.036369, 0.047880, 0.079170, 0.16533, 0.39755, 1.0184, 2.6767", \
                        "0.036647, 0.048005, 0.079313, 0.16526, 0.39758, 1.0183, 2.6764", \
                        "0.040024, 0.050877, 0.081190, 0.16589, 0.39748, 1.0185, 2.6765", \
                        "0.048446, 0.058077, 0.086188, 0.16830, 0.39863, 1.0186, 2.6765", \
                        "0.066367, 0.075572, 0.10005, 0.17482, 0.40066, 1.0203, 2.6770");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032570, 0.041920, 0.067027, 0.13531, 0.32262, 0.82576, 2.1695", \
                        "0.032582, 0.041939, 0.067012, 0.13541, 0.32261, 0.82575, 2.1695", \
                        "0.032587, 0.041982, 0.067027, 0.13538, 0.32261, 0.82561, 2.1696", \
                        "0.032638, 0.042094, 0.067086, 0.13539, 0.32263, 0.82579, 2.1694", \
                        "0.036010, 0.045209, 0.069448, 0.13621, 0.32268, 0.82588, 2.1696", \
                        "0.044152, 0.052992, 0.076182, 0.14130, 0.32515, 0.82595, 2.1693", \
                        "0.061618, 0.070278, 0.091480, 0.15088, 0.32875, 0.82915, 2.1706");
                }
            }
        }
    }
}
