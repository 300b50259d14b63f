/* gatelabs standard cells at ff_027C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_027C_1v95_vddl1v80") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.012638;
        leakage_power () {
            value : 0.011165;
            when : "!A";
        }
        leakage_power () {
            value : 0.014110;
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
            capacitance : 0.0021687;
            rise_capacitance : 0.0021679;
            fall_capacitance : 0.0021695;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15068;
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
                    values ("0.044409, 0.051025, 0.067526, 0.10972, 0.22084, 0.51665, 1.3065", \
                        "0.048091, 0.054662, 0.071122, 0.11336, 0.22445, 0.52034, 1.3103", \
                        "0.056245, 0.062759, 0.079150, 0.12148, 0.23283, 0.52877, 1.3187", \
                        "0.066241, 0.072949, 0.089520, 0.13199, 0.24347, 0.53950, 1.3295", \
                        "0.071954, 0.079352, 0.096327, 0.13870, 0.25056, 0.54684, 1.3369", \
                        "0.058910, 0.068164, 0.087329, 0.13019, 0.24177, 0.53840, 1.3286", \
                        "-0.0078057, 0.0044946, 0.029438, 0.077156, 0.18933, 0.48591, 1.2765");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057183, 0.062360, 0.073931, 0.10032, 0.16684, 0.34332, 0.81429", \
                        "0.061928, 0.067093, 0.078657, 0.10506, 0.17160, 0.34808, 0.81904", \
                        "0.074357, 0.079475, 0.091018, 0.11747, 0.18408, 0.36060, 0.83160", \
                        "0.10267, 0.10801, 0.11978, 0.14641, 0.21312, 0.38969, 0.86069", \
                        "0.15054, 0.15698, 0.17038, 0.19865, 0.26623, 0.44279, 0.91362", \
                        "0.23118, 0.23934, 0.25586, 0.28739, 0.35624, 0.53377, 1.0046", \
                        "0.38026, 0.39051, 0.41170, 0.45051, 0.52417, 0.70167, 1.1735");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019068, 0.026872, 0.048382, 0.10696, 0.26362, 0.68258, 1.8005", \
                        "0.019064, 0.026886, 0.048398, 0.10692, 0.26392, 0.68258, 1.8005", \
                        "0.019444, 0.027105, 0.048458, 0.10685, 0.26363, 0.68254, 1.8006", \
                        "0.021371, 0.028671, 0.049488, 0.10732, 0.26371, 0.68258, 1.8002", \
                        "0.025900, 0.032294, 0.051347, 0.10807, 0.26430, 0.68262, 1.8006", \
                        "0.034428, 0.040873, 0.057526, 0.11005, 0.26480, 0.68315, 1.8006", \
                        "0.048248, 0.056626, 0.074100, 0.11994, 0.26778, 0.68422, 1.8015");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015006, 0.019445, 0.030998, 0.062231, 0.14911, 0.38473, 1.0141", \
                        "0.014994, 0.019460, 0.030999, 0.062238, 0.14915, 0.38473, 1.0142", \
                        "0.015092, 0.019534, 0.031054, 0.062265, 0.14915, 0.38472, 1.0143", \
                        "0.016668, 0.020937, 0.031928, 0.062584, 0.14919, 0.38472, 1.0144", \
                        "0.021831, 0.026157, 0.036701, 0.065988, 0.15047, 0.38477, 1.0143", \
                        "0.029726, 0.034866, 0.045774, 0.072650, 0.15344, 0.38633, 1.0146", \
                        "0.041555, 0.047942, 0.061305, 0.087911, 0.16137, 0.38803, 1.0162");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0062945, 0.0077761, 0.011576, 0.021372, 0.047194, 0.11601, 0.29971", \
                        "0.0060650, 0.0075311, 0.011324, 0.021147, 0.046972, 0.11579, 0.29950", \
                        "0.0057427, 0.0071810, 0.010962, 0.020803, 0.046711, 0.11553, 0.29924", \
                        "0.0055472, 0.0069617, 0.010698, 0.020539, 0.046480, 0.11534, 0.29904", \
                        "0.0057543, 0.0071362, 0.010829, 0.020643, 0.046594, 0.11550, 0.29927", \
                        "0.0070190, 0.0083675, 0.012000, 0.021751, 0.047674, 0.11662, 0.30041", \
                        "0.011084, 0.012385, 0.015948, 0.025587, 0.051439, 0.12037, 0.30422");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012360, 0.011136, 0.0077252, -0.0017445, -0.027425, -0.096189, -0.27988", \
                        "0.012133, 0.010877, 0.0074679, -0.0019864, -0.027668, -0.096435, -0.28007", \
                        "0.011859, 0.010625, 0.0072125, -0.0022535, -0.027897, -0.096594, -0.28031", \
                        "0.011774, 0.010504, 0.0070699, -0.0023495, -0.027944, -0.096679, -0.28035", \
                        "0.012129, 0.010831, 0.0073447, -0.0020790, -0.027631, -0.096283, -0.27993", \
                        "0.013529, 0.012180, 0.0086381, -0.00083798, -0.026378, -0.095004, -0.27858", \
                        "0.017587, 0.016169, 0.012535, 0.0029609, -0.022616, -0.091214, -0.27478");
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
                    values ("0.044409, 0.051025, 0.067526, 0.10972, 0.22084, 0.51665, 1.3065", \
                        "0.048091, 0.054662, 0.071122, 0.11336, 0.22445, 0.52034, 1.3103", \
                        "0.056245, 0.062759, 0.079150, 0.12148, 0.23283, 0.52877, 1.3187", \
                        "0.066241, 0.072949, 0.089520, 0.13199, 0.24347, 0.53950, 1.3295", \
                        "0.071954, 0.079352, 0.096327, 0.13870, 0.25056, 0.54684, 1.3369", \
                        "0.058910, 0.068164, 0.087329, 0.13019, 0.24177, 0.53840, 1.3286", \
                        "-0.0078057, 0.0044946, 0.029438, 0.077156, 0.18933, 0.48591, 1.2765");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057183, 0.062360, 0.073931, 0.10032, 0.16684, 0.34332, 0.81429", \
                        "0.061928, 0.067093, 0.078657, 0.10506, 0.17160, 0.34808, 0.81904", \
                        "0.074357, 0.079475, 0.091018, 0.11747, 0.18408, 0.36060, 0.83160", \
                        "0.10267, 0.10801, 0.11978, 0.14641, 0.21312, 0.38969, 0.86069", \
                        "0.15054, 0.15698, 0.17038, 0.19865, 0.26623, 0.44279, 0.91362", \
                        "0.23118, 0.23934, 0.25586, 0.28739, 0.35624, 0.53377, 1.0046", \
                        "0.38026, 0.39051, 0.41170, 0.45051, 0.52417, 0.70167, 1.1735");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019068, 0.026872, 0.048382, 0.10696, 0.26362, 0.68258, 1.8005", \
                        "0.019064, 0.026886, 0.048398, 0.10692, 0.26392, 0.68258, 1.8005", \
                        "0.019444, 0.027105, 0.048458, 0.10685, 0.26363, 0.68254, 1.8006", \
                        "0.021371, 0.028671, 0.049488, 0.10732, 0.26371, 0.68258, 1.8002", \
                        "0.025900, 0.032294, 0.051347, 0.10807, 0.26430, 0.68262, 1.8006", \
                        "0.034428, 0.040873, 0.057526, 0.11005, 0.26480, 0.68315, 1.8006", \
                        "0.048248, 0.056626, 0.074100, 0.11994, 0.26778, 0.68422, 1.8015");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015006, 0.019445, 0.030998, 0.062231, 0.14911, 0.38473, 1.0141", \
                        "0.014994, 0.019460, 0.030999, 0.062238, 0.14915, 0.38473, 1.0142", \
                        "0.015092, 0.019534, 0.031054, 0.062265, 0.14915, 0.38472, 1.0143", \
                        "0.016668, 0.020937, 0.031928, 0.062584, 0.14919, 0.38472, 1.0144", \
                        "0.021831, 0.026157, 0.036701, 0.065988, 0.15047, 0.38477, 1.0143", \
                        "0.029726, 0.034866, 0.045774, 0.072650, 0.15344, 0.38633, 1.0146", \
                        "0.041555, 0.047942, 0.061305, 0.087911, 0.16137, 0.38803, 1.0162");
                }
            }
        }
    }
}
