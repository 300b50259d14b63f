/* gatelabs standard cells at ff_027C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_027C_1v95_vddl1v60") {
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
    operating_conditions ("ff_027C_1v95_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v60";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.0083320;
        leakage_power () {
            value : 0.0066798;
            when : "!A";
        }
        leakage_power () {
            value : 0.0099841;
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
            capacitance : 0.0020648;
            rise_capacitance : 0.0020649;
            fall_capacitance : 0.0020647;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12587;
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
                    values ("0.047662, 0.055400, 0.074869, 0.12483, 0.25689, 0.60891, 1.5490", \
                        "0.051449, 0.059141, 0.078606, 0.12868, 0.26076, 0.61290, 1.5530", \
                        "0.059621, 0.067279, 0.086699, 0.13698, 0.26923, 0.62138, 1.5615", \
                        "0.069149, 0.076974, 0.096639, 0.14711, 0.27964, 0.63192, 1.5720", \
                        "0.073321, 0.081540, 0.10132, 0.15184, 0.28499, 0.63741, 1.5777", \
                        "0.052805, 0.062533, 0.083646, 0.13415, 0.26704, 0.62031, 1.5606", \
                        "-0.045367, -0.032053, -0.0056711, 0.047231, 0.17962, 0.53255, 1.4737");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069782, 0.075701, 0.088871, 0.11881, 0.19423, 0.39445, 0.92873", \
                        "0.075346, 0.081246, 0.094410, 0.12438, 0.19977, 0.39993, 0.93437", \
                        "0.089954, 0.095807, 0.10896, 0.13896, 0.21440, 0.41458, 0.94898", \
                        "0.12546, 0.13132, 0.14449, 0.17457, 0.25018, 0.45040, 0.98488", \
                        "0.19867, 0.20530, 0.21964, 0.25090, 0.32673, 0.52702, 1.0614", \
                        "0.33019, 0.33877, 0.35614, 0.39047, 0.46815, 0.66906, 1.2033", \
                        "0.57351, 0.58508, 0.60821, 0.65006, 0.73202, 0.93343, 1.4685");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022190, 0.031698, 0.057689, 0.12778, 0.31504, 0.81545, 2.1513", \
                        "0.022174, 0.031715, 0.057686, 0.12778, 0.31514, 0.81544, 2.1513", \
                        "0.022439, 0.031828, 0.057719, 0.12775, 0.31510, 0.81552, 2.1513", \
                        "0.023959, 0.033180, 0.058662, 0.12811, 0.31506, 0.81546, 2.1511", \
                        "0.027301, 0.035661, 0.059738, 0.12898, 0.31593, 0.81535, 2.1510", \
                        "0.035749, 0.042945, 0.064115, 0.12992, 0.31663, 0.81639, 2.1514", \
                        "0.051876, 0.059512, 0.078030, 0.13579, 0.31738, 0.81741, 2.1523");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017281, 0.022415, 0.035619, 0.071151, 0.16995, 0.43800, 1.1544", \
                        "0.017332, 0.022422, 0.035623, 0.071181, 0.16995, 0.43800, 1.1542", \
                        "0.017358, 0.022479, 0.035638, 0.071176, 0.16999, 0.43797, 1.1542", \
                        "0.017567, 0.022684, 0.035811, 0.071232, 0.16998, 0.43793, 1.1543", \
                        "0.021901, 0.026761, 0.039289, 0.073218, 0.17032, 0.43801, 1.1543", \
                        "0.030995, 0.036209, 0.048171, 0.079866, 0.17398, 0.43902, 1.1545", \
                        "0.045791, 0.052223, 0.065914, 0.095628, 0.18135, 0.44172, 1.1561");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0048741, 0.0060422, 0.0090269, 0.016727, 0.037099, 0.091461, 0.23661", \
                        "0.0047165, 0.0058829, 0.0088649, 0.016585, 0.036975, 0.091335, 0.23648", \
                        "0.0044630, 0.0056074, 0.0085857, 0.016341, 0.036751, 0.091162, 0.23634", \
                        "0.0042022, 0.0053355, 0.0083001, 0.016069, 0.036516, 0.090925, 0.23608", \
                        "0.0040464, 0.0051601, 0.0081075, 0.015865, 0.036329, 0.090785, 0.23597", \
                        "0.0041302, 0.0052214, 0.0081382, 0.015870, 0.036357, 0.090834, 0.23603", \
                        "0.0047754, 0.0058477, 0.0087316, 0.016427, 0.036903, 0.091394, 0.23663");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0099971, 0.0090389, 0.0063488, -0.0011579, -0.021467, -0.075809, -0.22095", \
                        "0.0097766, 0.0088193, 0.0061220, -0.0013809, -0.021687, -0.076070, -0.22114", \
                        "0.0095641, 0.0085865, 0.0058926, -0.0015818, -0.021893, -0.076197, -0.22136", \
                        "0.0093692, 0.0083850, 0.0056802, -0.0017859, -0.022040, -0.076341, -0.22153", \
                        "0.0092756, 0.0082753, 0.0055493, -0.0018918, -0.022097, -0.076375, -0.22148", \
                        "0.0094413, 0.0084080, 0.0056582, -0.0017944, -0.021968, -0.076205, -0.22128", \
                        "0.010184, 0.0091363, 0.0063485, -0.0011390, -0.021311, -0.075511, -0.22057");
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
                    values ("0.047662, 0.055400, 0.074869, 0.12483, 0.25689, 0.60891, 1.5490", \
                        "0.051449, 0.059141, 0.078606, 0.12868, 0.26076, 0.61290, 1.5530", \
                        "0.059621, 0.067279, 0.086699, 0.13698, 0.26923, 0.62138, 1.5615", \
                        "0.069149, 0.076974, 0.096639, 0.14711, 0.27964, 0.63192, 1.5720", \
                        "0.073321, 0.081540, 0.10132, 0.15184, 0.28499, 0.63741, 1.5777", \
                        "0.052805, 0.062533, 0.083646, 0.13415, 0.26704, 0.62031, 1.5606", \
                        "-0.045367, -0.032053, -0.0056711, 0.047231, 0.17962, 0.53255, 1.4737");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069782, 0.075701, 0.088871, 0.11881, 0.19423, 0.39445, 0.92873", \
                        "0.075346, 0.081246, 0.094410, 0.12438, 0.19977, 0.39993, 0.93437", \
                        "0.089954, 0.095807, 0.10896, 0.13896, 0.21440, 0.41458, 0.94898", \
                        "0.12546, 0.13132, 0.14449, 0.17457, 0.25018, 0.45040, 0.98488", \
                        "0.19867, 0.20530, 0.21964, 0.25090, 0.32673, 0.52702, 1.0614", \
                        "0.33019, 0.33877, 0.35614, 0.39047, 0.46815, 0.66906, 1.2033", \
                        "0.57351, 0.58508, 0.60821, 0.65006, 0.73202, 0.93343, 1.4685");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022190, 0.031698, 0.057689, 0.12778, 0.31504, 0.81545, 2.1513", \
                        "0.022174, 0.031715, 0.057686, 0.12778, 0.31514, 0.81544, 2.1513", \
                        "0.022439, 0.031828, 0.057719, 0.12775, 0.31510, 0.81552, 2.1513", \
                        "0.023959, 0.033180, 0.058662, 0.12811, 0.31506, 0.81546, 2.1511", \
                        "0.027301, 0.035661, 0.059738, 0.12898, 0.31593, 0.81535, 2.1510", \
                        "0.035749, 0.042945, 0.064115, 0.12992, 0.31663, 0.81639, 2.1514", \
                        "0.051876, 0.059512, 0.078030, 0.13579, 0.31738, 0.81741, 2.1523");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017281, 0.022415, 0.035619, 0.071151, 0.16995, 0.43800, 1.1544", \
                        "0.017332, 0.022422, 0.035623, 0.071181, 0.16995, 0.43800, 1.1542", \
                        "0.017358, 0.022479, 0.035638, 0.071176, 0.16999, 0.43797, 1.1542", \
                        "0.017567, 0.022684, 0.035811, 0.071232, 0.16998, 0.43793, 1.1543", \
                        "0.021901, 0.026761, 0.039289, 0.073218, 0.17032, 0.43801, 1.1543", \
                        "0.030995, 0.036209, 0.048171, 0.079866, 0.17398, 0.43902, 1.1545", \
                        "0.045791, 0.052223, 0.065914, 0.095628, 0.18135, 0.44172, 1.1561");
                }
            }
        }
    }
}
