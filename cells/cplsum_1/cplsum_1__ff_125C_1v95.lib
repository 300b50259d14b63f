/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ff_125C_1v95") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 3.3493;
        leakage_power () {
            value : 2.9111;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 4.4573;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 3.2293;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 2.7996;
            when : "CIN&H";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0095507;
            rise_capacitance : 0.0058935;
            fall_capacitance : 0.013208;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0011983;
            rise_capacitance : 0.0011981;
            fall_capacitance : 0.0011985;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0011708;
            rise_capacitance : 0.0011707;
            fall_capacitance : 0.0011708;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.073259;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16929, 0.18350, 0.22061, 0.31747, 0.57513, 1.2687, 3.1293", \
                        "0.17257, 0.18680, 0.22396, 0.32097, 0.57872, 1.2722, 3.1327", \
                        "0.17928, 0.19348, 0.23066, 0.32786, 0.58585, 1.2792, 3.1395", \
                        "0.19556, 0.20965, 0.24670, 0.34401, 0.60226, 1.2952, 3.1549", \
                        "0.24002, 0.25419, 0.29124, 0.38812, 0.64535, 1.3360, 3.1928", \
                        "0.39795, 0.41318, 0.45081, 0.53746, 0.74849, 1.4361, 3.2854", \
                        "0.75006, 0.77001, 0.81911, 0.93308, 1.1780, 1.7181, 3.5109");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11249, 0.11906, 0.13586, 0.17798, 0.28137, 0.53061, 1.1250", \
                        "0.11625, 0.12283, 0.13963, 0.18180, 0.28521, 0.53437, 1.1287", \
                        "0.12629, 0.13290, 0.14976, 0.19193, 0.29531, 0.54451, 1.1388", \
                        "0.15077, 0.15743, 0.17435, 0.21657, 0.31993, 0.56890, 1.1632", \
                        "0.19720, 0.20390, 0.22086, 0.26320, 0.36653, 0.61546, 1.2098", \
                        "0.28390, 0.29078, 0.30802, 0.35035, 0.45344, 0.70203, 1.2960", \
                        "0.45619, 0.46368, 0.48195, 0.52485, 0.62795, 0.87606, 1.4694");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10115, 0.11651, 0.15831, 0.26969, 0.56822, 1.3670, 3.5008", \
                        "0.10115, 0.11672, 0.15820, 0.26964, 0.56815, 1.3670, 3.5010", \
                        "0.10116, 0.11648, 0.15798, 0.26963, 0.56829, 1.3669, 3.5010", \
                        "0.10120, 0.11662, 0.15827, 0.26975, 0.56828, 1.3671, 3.5010", \
                        "0.10259, 0.11803, 0.15924, 0.26972, 0.56827, 1.3670, 3.5009", \
                        "0.11740, 0.13261, 0.17001, 0.27318, 0.56895, 1.3670, 3.5010", \
                        "0.14460, 0.16299, 0.21048, 0.32301, 0.57677, 1.3690, 3.5010");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052363, 0.058941, 0.075893, 0.11838, 0.22097, 0.46958, 1.0900", \
                        "0.052302, 0.058891, 0.075850, 0.11836, 0.22099, 0.46958, 1.0898", \
                        "0.052302, 0.058855, 0.075842, 0.11834, 0.22098, 0.46953, 1.0899", \
                        "0.056995, 0.063041, 0.078686, 0.11966, 0.22105, 0.46974, 1.0899", \
                        "0.075208, 0.080888, 0.094847, 0.13187, 0.22879, 0.47322, 1.0916", \
                        "0.11489, 0.12195, 0.13824, 0.17399, 0.25931, 0.48861, 1.0987", \
                        "0.18579, 0.19626, 0.22065, 0.27023, 0.36305, 0.56236, 1.1289");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041670, 0.045072, 0.053936, 0.076687, 0.13698, 0.31195, 0.78128", \
                        "0.041777, 0.045150, 0.053962, 0.076692, 0.13700, 0.31195, 0.78125", \
                        "0.043279, 0.046576, 0.055251, 0.077872, 0.13751, 0.31243, 0.78168", \
                        "0.049179, 0.052373, 0.060835, 0.083166, 0.14207, 0.31505, 0.78410", \
                        "0.065448, 0.068715, 0.077232, 0.099378, 0.15784, 0.32397, 0.79225", \
                        "0.10337, 0.10702, 0.11641, 0.13991, 0.19885, 0.35340, 0.81435", \
                        "0.18877, 0.19307, 0.20395, 0.23061, 0.29465, 0.45136, 0.87018");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028038, 0.026385, 0.022015, 0.010515, -0.019850, -0.10059, -0.31605", \
                        "0.027953, 0.026304, 0.021941, 0.010443, -0.019923, -0.10067, -0.31612", \
                        "0.028061, 0.026420, 0.022067, 0.010576, -0.019798, -0.10055, -0.31601", \
                        "0.028805, 0.027170, 0.022848, 0.011370, -0.019018, -0.099801, -0.31528", \
                        "0.031421, 0.029779, 0.025429, 0.013931, -0.016510, -0.097340, -0.31285", \
                        "0.038555, 0.036887, 0.032478, 0.020888, -0.0096833, -0.090703, -0.30637", \
                        "0.074361, 0.070746, 0.062039, 0.042804, 0.0073097, -0.074088, -0.29012");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!H";
                sdf_cond : "H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16929, 0.18350, 0.22061, 0.31747, 0.57513, 1.2687, 3.1293", \
                        "0.17257, 0.18680, 0.22396, 0.32097, 0.57872, 1.2722, 3.1327", \
                        "0.17928, 0.19348, 0.23066, 0.32786, 0.58585, 1.2792, 3.1395", \
                        "0.19556, 0.20965, 0.24670, 0.34401, 0.60226, 1.2952, 3.1549", \
                        "0.24002, 0.25419, 0.29124, 0.38812, 0.64535, 1.3360, 3.1928", \
                        "0.33650, 0.35156, 0.39035, 0.48985, 0.74849, 1.4361, 3.2854", \
                        "0.53060, 0.54733, 0.58993, 0.69724, 0.96906, 1.6674, 3.5109");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11249, 0.11906, 0.13586, 0.17798, 0.28137, 0.53061, 1.1250", \
                        "0.11625, 0.12283, 0.13963, 0.18180, 0.28521, 0.53437, 1.1287", \
                        "0.12629, 0.13290, 0.14976, 0.19193, 0.29531, 0.54451, 1.1388", \
                        "0.15077, 0.15743, 0.17435, 0.21657, 0.31993, 0.56890, 1.1632", \
                        "0.19720, 0.20390, 0.22086, 0.26320, 0.36653, 0.61546, 1.2098", \
                        "0.28390, 0.29078, 0.30802, 0.35035, 0.45344, 0.70203, 1.2960", \
                        "0.45619, 0.46368, 0.48195, 0.52485, 0.62795, 0.87606, 1.4694");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10115, 0.11651, 0.15831, 0.26969, 0.56822, 1.3670, 3.5008", \
                        "0.10115, 0.11672, 0.15820, 0.26964, 0.56815, 1.3670, 3.5010", \
                        "0.10116, 0.11648, 0.15798, 0.26963, 0.56829, 1.3669, 3.5010", \
                        "0.10120, 0.11662, 0.15827, 0.26975, 0.56828, 1.3671, 3.5010", \
                        "0.10259, 0.11803, 0.15924, 0.26972, 0.56827, 1.3670, 3.5009", \
                        "0.10720, 0.12243, 0.16325, 0.27318, 0.56895, 1.3670, 3.5010", \
                        "0.11326, 0.12908, 0.17059, 0.28165, 0.57677, 1.3690, 3.5010");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052363, 0.058941, 0.075893, 0.11838, 0.22097, 0.46958, 1.0900", \
                        "0.052302, 0.058891, 0.075850, 0.11836, 0.22099, 0.46958, 1.0898", \
                        "0.052302, 0.058855, 0.075842, 0.11834, 0.22098, 0.46953, 1.0899", \
                        "0.052547, 0.059087, 0.075969, 0.11841, 0.22098, 0.46974, 1.0899", \
                        "0.054530, 0.060678, 0.077052, 0.11905, 0.22144, 0.47002, 1.0900", \
                        "0.059249, 0.065079, 0.080415, 0.12072, 0.22194, 0.47007, 1.0901", \
                        "0.069727, 0.075020, 0.088838, 0.12612, 0.22456, 0.47150, 1.0904");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "H";
                sdf_cond : "H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10331, 0.11500, 0.14555, 0.22466, 0.43026, 0.97307, 2.4187", \
                        "0.10784, 0.11943, 0.14982, 0.22888, 0.43467, 0.97776, 2.4236", \
                        "0.11984, 0.13124, 0.16126, 0.23994, 0.44593, 0.98955, 2.4358", \
                        "0.15175, 0.16281, 0.19212, 0.26984, 0.47543, 1.0194, 2.4663", \
                        "0.23150, 0.24287, 0.27178, 0.34807, 0.55165, 1.0947, 2.5416", \
                        "0.39795, 0.41318, 0.45081, 0.53746, 0.73974, 1.2784, 2.7220", \
                        "0.75006, 0.77001, 0.81911, 0.93308, 1.1780, 1.7181, 3.1518");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068697, 0.075463, 0.092626, 0.13513, 0.23852, 0.48712, 1.0807", \
                        "0.066406, 0.073148, 0.090265, 0.13273, 0.23611, 0.48472, 1.0783", \
                        "0.063907, 0.070639, 0.087803, 0.13036, 0.23391, 0.48281, 1.0765", \
                        "0.060063, 0.067301, 0.085424, 0.12903, 0.23332, 0.48294, 1.0774", \
                        "0.048940, 0.057707, 0.078604, 0.12623, 0.23497, 0.48716, 1.0838", \
                        "0.0072090, 0.019467, 0.048052, 0.10994, 0.23459, 0.49810, 1.1016", \
                        "-0.12079, -0.10344, -0.062132, 0.026353, 0.19898, 0.51272, 1.1410");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.083327, 0.097794, 0.13638, 0.24067, 0.51904, 1.2628, 3.2490", \
                        "0.083314, 0.097748, 0.13648, 0.24068, 0.51905, 1.2628, 3.2490", \
                        "0.083317, 0.097744, 0.13652, 0.24068, 0.51904, 1.2627, 3.2491", \
                        "0.083415, 0.097790, 0.13671, 0.24066, 0.51896, 1.2628, 3.2490", \
                        "0.092549, 0.10561, 0.14103, 0.24062, 0.51911, 1.2628, 3.2491", \
                        "0.11740, 0.13261, 0.17001, 0.26148, 0.52145, 1.2627, 3.2489", \
                        "0.14460, 0.16299, 0.21048, 0.32301, 0.57517, 1.2673, 3.2491");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048777, 0.055582, 0.073002, 0.11616, 0.21947, 0.46880, 1.0895", \
                        "0.048855, 0.055623, 0.073024, 0.11617, 0.21947, 0.46874, 1.0892", \
                        "0.050074, 0.056457, 0.073555, 0.11650, 0.21966, 0.46862, 1.0894", \
                        "0.056995, 0.063041, 0.078686, 0.11966, 0.22105, 0.46960, 1.0896", \
                        "0.075208, 0.080888, 0.094847, 0.13187, 0.22879, 0.47322, 1.0916", \
                        "0.11489, 0.12195, 0.13824, 0.17399, 0.25931, 0.48861, 1.0987", \
                        "0.18579, 0.19626, 0.22065, 0.27023, 0.36305, 0.56236, 1.1289");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15235, 0.16686, 0.20499, 0.30469, 0.56737, 1.2657, 3.1292", \
                        "0.15636, 0.17086, 0.20896, 0.30861, 0.57122, 1.2695, 3.1330", \
                        "0.16770, 0.18212, 0.22001, 0.31937, 0.58170, 1.2798, 3.1432", \
                        "0.19921, 0.21337, 0.25064, 0.34889, 0.60988, 1.3069, 3.1696", \
                        "0.27511, 0.28916, 0.32591, 0.42243, 0.67988, 1.3727, 3.2323", \
                        "0.43674, 0.45165, 0.49012, 0.58873, 0.84529, 1.5311, 3.3810", \
                        "0.77653, 0.79317, 0.83547, 0.94197, 1.2112, 1.9030, 3.7401");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074312, 0.081102, 0.098372, 0.14114, 0.24499, 0.49429, 1.0884", \
                        "0.078860, 0.085661, 0.10292, 0.14571, 0.24956, 0.49883, 1.0929", \
                        "0.091919, 0.098716, 0.11600, 0.15879, 0.26265, 0.51182, 1.1060", \
                        "0.12782, 0.13458, 0.15182, 0.19462, 0.29861, 0.54802, 1.1425", \
                        "0.21069, 0.21896, 0.23845, 0.28237, 0.38675, 0.63669, 1.2320", \
                        "0.37189, 0.38334, 0.41087, 0.47058, 0.58851, 0.84098, 1.4380", \
                        "0.69644, 0.71170, 0.74850, 0.82951, 0.99192, 1.2965, 1.9043");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10110, 0.11665, 0.15833, 0.26955, 0.56828, 1.3670, 3.5011", \
                        "0.10112, 0.11664, 0.15822, 0.26971, 0.56816, 1.3671, 3.5010", \
                        "0.10105, 0.11653, 0.15822, 0.26957, 0.56830, 1.3671, 3.5009", \
                        "0.10113, 0.11659, 0.15800, 0.26964, 0.56828, 1.3669, 3.5010", \
                        "0.10202, 0.11745, 0.15864, 0.26978, 0.56835, 1.3671, 3.5010", \
                        "0.10550, 0.12100, 0.16184, 0.27173, 0.56846, 1.3672, 3.5009", \
                        "0.10970, 0.12532, 0.16650, 0.27727, 0.57361, 1.3672, 3.5011");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050402, 0.057153, 0.074446, 0.11735, 0.22034, 0.46909, 1.0897", \
                        "0.050363, 0.057122, 0.074412, 0.11732, 0.22030, 0.46912, 1.0899", \
                        "0.050436, 0.057141, 0.074416, 0.11730, 0.22031, 0.46937, 1.0895", \
                        "0.052787, 0.058988, 0.075691, 0.11805, 0.22071, 0.46959, 1.0901", \
                        "0.071328, 0.076783, 0.090266, 0.12616, 0.22351, 0.47099, 1.0906", \
                        "0.10432, 0.11133, 0.12818, 0.16662, 0.25098, 0.47775, 1.0936", \
                        "0.14609, 0.15495, 0.17573, 0.22289, 0.32352, 0.54220, 1.1082");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036381, 0.039965, 0.049477, 0.074516, 0.14079, 0.31711, 0.78725", \
                        "0.036650, 0.040235, 0.049730, 0.074758, 0.14101, 0.31732, 0.78745", \
                        "0.037912, 0.041477, 0.050915, 0.075864, 0.14204, 0.31830, 0.78840", \
                        "0.042731, 0.046219, 0.055489, 0.080120, 0.14592, 0.32188, 0.79181", \
                        "0.055866, 0.059314, 0.068427, 0.092584, 0.15739, 0.33217, 0.80124", \
                        "0.084996, 0.088557, 0.097883, 0.12224, 0.18655, 0.35923, 0.82550", \
                        "0.14726, 0.15111, 0.16104, 0.18655, 0.25250, 0.42545, 0.88746");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015829, 0.014270, 0.010087, -0.0011450, -0.031260, -0.11184, -0.32721", \
                        "0.015959, 0.014402, 0.010222, -0.0010034, -0.031113, -0.11169, -0.32706", \
                        "0.016492, 0.014931, 0.010750, -0.00047113, -0.030571, -0.11114, -0.32651", \
                        "0.018451, 0.016852, 0.012602, 0.0012930, -0.028867, -0.10947, -0.32486", \
                        "0.024062, 0.022395, 0.017975, 0.0063812, -0.024121, -0.10499, -0.32053", \
                        "0.037008, 0.035391, 0.031049, 0.019381, -0.011737, -0.093627, -0.30986", \
                        "0.065315, 0.063769, 0.059594, 0.048218, 0.017410, -0.065152, -0.28357");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN";
                sdf_cond : "CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.098708, 0.11009, 0.13994, 0.21778, 0.42209, 0.96405, 2.4093", \
                        "0.10263, 0.11394, 0.14374, 0.22159, 0.42607, 0.96819, 2.4135", \
                        "0.11229, 0.12350, 0.15314, 0.23097, 0.43572, 0.97822, 2.4238", \
                        "0.13255, 0.14357, 0.17281, 0.25025, 0.45507, 0.99796, 2.4438", \
                        "0.16930, 0.18058, 0.21021, 0.28790, 0.49280, 1.0361, 2.4826", \
                        "0.23515, 0.24716, 0.27837, 0.35931, 0.56911, 1.1159, 2.5645", \
                        "0.35774, 0.37122, 0.40574, 0.49332, 0.71556, 1.2814, 2.7427");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074312, 0.081102, 0.098372, 0.14114, 0.24499, 0.49429, 1.0884", \
                        "0.078860, 0.085661, 0.10292, 0.14571, 0.24956, 0.49883, 1.0929", \
                        "0.091919, 0.098716, 0.11600, 0.15879, 0.26265, 0.51182, 1.1060", \
                        "0.12782, 0.13458, 0.15182, 0.19462, 0.29861, 0.54802, 1.1425", \
                        "0.21069, 0.21896, 0.23845, 0.28237, 0.38675, 0.63669, 1.2320", \
                        "0.37189, 0.38334, 0.41087, 0.47058, 0.58851, 0.84081, 1.4376", \
                        "0.69644, 0.71170, 0.74850, 0.82951, 0.99192, 1.2965, 1.9032");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.082934, 0.097559, 0.13655, 0.24055, 0.51890, 1.2627, 3.2491", \
                        "0.082850, 0.097529, 0.13638, 0.24055, 0.51888, 1.2628, 3.2489", \
                        "0.083001, 0.097554, 0.13660, 0.24061, 0.51903, 1.2627, 3.2489", \
                        "0.083459, 0.097742, 0.13655, 0.24064, 0.51906, 1.2628, 3.2489", \
                        "0.086336, 0.10038, 0.13861, 0.24168, 0.51903, 1.2627, 3.2489", \
                        "0.090347, 0.10461, 0.14264, 0.24602, 0.52229, 1.2629, 3.2489", \
                        "0.096326, 0.11062, 0.14920, 0.25258, 0.53079, 1.2702, 3.2492");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050402, 0.057153, 0.074446, 0.11735, 0.22034, 0.46909, 1.0897", \
                        "0.050363, 0.057122, 0.074412, 0.11732, 0.22030, 0.46912, 1.0899", \
                        "0.050436, 0.057141, 0.074416, 0.11730, 0.22031, 0.46937, 1.0895", \
                        "0.052787, 0.058988, 0.075691, 0.11805, 0.22071, 0.46959, 1.0901", \
                        "0.071278, 0.076783, 0.090266, 0.12616, 0.22351, 0.47099, 1.0906", \
                        "0.10375, 0.11057, 0.12793, 0.16651, 0.25098, 0.47775, 1.0936", \
                        "0.14415, 0.15351, 0.17444, 0.22191, 0.32352, 0.54220, 1.1082");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "CIN";
                sdf_cond : "CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15235, 0.16686, 0.20499, 0.30469, 0.56737, 1.2657, 3.1292", \
                        "0.15636, 0.17086, 0.20896, 0.30861, 0.57122, 1.2695, 3.1330", \
                        "0.16770, 0.18212, 0.22001, 0.31937, 0.58170, 1.2798, 3.1432", \
                        "0.19921, 0.21337, 0.25064, 0.34889, 0.60988, 1.3069, 3.1696", \
                        "0.27511, 0.28916, 0.32591, 0.42243, 0.67988, 1.3727, 3.2323", \
                        "0.43674, 0.45165, 0.49012, 0.58873, 0.84529, 1.5311, 3.3810", \
                        "0.77653, 0.79317, 0.83547, 0.94197, 1.2112, 1.9030, 3.7401");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070294, 0.076964, 0.094007, 0.13643, 0.23986, 0.48875, 1.0826", \
                        "0.075313, 0.081984, 0.099039, 0.14147, 0.24489, 0.49383, 1.0876", \
                        "0.089537, 0.096253, 0.11334, 0.15582, 0.25929, 0.50826, 1.1021", \
                        "0.12658, 0.13334, 0.15052, 0.19316, 0.29691, 0.54606, 1.1402", \
                        "0.20971, 0.21802, 0.23761, 0.28170, 0.38619, 0.63606, 1.2311", \
                        "0.36986, 0.38150, 0.40927, 0.46954, 0.58819, 0.84098, 1.4380", \
                        "0.69020, 0.70553, 0.74284, 0.82469, 0.98924, 1.2961, 1.9043");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10110, 0.11665, 0.15833, 0.26955, 0.56828, 1.3670, 3.5011", \
                        "0.10112, 0.11664, 0.15822, 0.26971, 0.56816, 1.3671, 3.5010", \
                        "0.10105, 0.11653, 0.15822, 0.26957, 0.56830, 1.3671, 3.5009", \
                        "0.10113, 0.11659, 0.15800, 0.26964, 0.56828, 1.3669, 3.5010", \
                        "0.10202, 0.11745, 0.15864, 0.26978, 0.56835, 1.3671, 3.5010", \
                        "0.10550, 0.12100, 0.16184, 0.27173, 0.56846, 1.3672, 3.5009", \
                        "0.10970, 0.12532, 0.16650, 0.27727, 0.57361, 1.3672, 3.5011");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049552, 0.056329, 0.073723, 0.11674, 0.21983, 0.46885, 1.0895", \
                        "0.049575, 0.056314, 0.073726, 0.11672, 0.21983, 0.46874, 1.0894", \
                        "0.049762, 0.056521, 0.073851, 0.11682, 0.21987, 0.46879, 1.0895", \
                        "0.052543, 0.058752, 0.075373, 0.11772, 0.22043, 0.46949, 1.0891", \
                        "0.071328, 0.076651, 0.090251, 0.12581, 0.22323, 0.47053, 1.0903", \
                        "0.10432, 0.11133, 0.12818, 0.16662, 0.25022, 0.47753, 1.0934", \
                        "0.14609, 0.15495, 0.17573, 0.22289, 0.32337, 0.54202, 1.1075");
                }
            }
        }
    }
}
