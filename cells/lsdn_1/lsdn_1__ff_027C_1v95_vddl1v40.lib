/* gatelabs standard cells at ff_027C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_027C_1v95_vddl1v40") {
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
    operating_conditions ("ff_027C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v40";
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
        cell_leakage_power : 0.0057228;
        leakage_power () {
            value : 0.0045953;
            when : "!A";
        }
        leakage_power () {
            value : 0.0068502;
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
            capacitance : 0.0019730;
            rise_capacitance : 0.0019743;
            fall_capacitance : 0.0019717;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.094606;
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
                    values ("0.054332, 0.064337, 0.089499, 0.15494, 0.32845, 0.79152, 2.0282", \
                        "0.058203, 0.068137, 0.093484, 0.15903, 0.33259, 0.79565, 2.0324", \
                        "0.066437, 0.076345, 0.10176, 0.16751, 0.34129, 0.80445, 2.0411", \
                        "0.075819, 0.085967, 0.11174, 0.17780, 0.35176, 0.81505, 2.0518", \
                        "0.079703, 0.089906, 0.11558, 0.18220, 0.35693, 0.82038, 2.0572", \
                        "0.058859, 0.069870, 0.095893, 0.16213, 0.33720, 0.80157, 2.0383", \
                        "-0.044301, -0.030391, -0.0013882, 0.065193, 0.23969, 0.70408, 1.9419");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093184, 0.10040, 0.11641, 0.15262, 0.24351, 0.48454, 1.1283", \
                        "0.099233, 0.10645, 0.12244, 0.15866, 0.24956, 0.49056, 1.1343", \
                        "0.11569, 0.12287, 0.13885, 0.17508, 0.26602, 0.50707, 1.1508", \
                        "0.15620, 0.16336, 0.17933, 0.21564, 0.30667, 0.54774, 1.1915", \
                        "0.25129, 0.25849, 0.27460, 0.31111, 0.40223, 0.64346, 1.2872", \
                        "0.44556, 0.45435, 0.47281, 0.51181, 0.60406, 0.84520, 1.4888", \
                        "0.82320, 0.83534, 0.85934, 0.90446, 1.0000, 1.2428, 1.8861");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028715, 0.041618, 0.076263, 0.16925, 0.41761, 1.0805, 2.8511", \
                        "0.028820, 0.041568, 0.076145, 0.16919, 0.41757, 1.0806, 2.8513", \
                        "0.028830, 0.041689, 0.076242, 0.16913, 0.41760, 1.0805, 2.8512", \
                        "0.030317, 0.043061, 0.077136, 0.16943, 0.41745, 1.0807, 2.8514", \
                        "0.032217, 0.044250, 0.077998, 0.17076, 0.41837, 1.0807, 2.8513", \
                        "0.037864, 0.048705, 0.080103, 0.17113, 0.41962, 1.0817, 2.8513", \
                        "0.053281, 0.062548, 0.088870, 0.17373, 0.41985, 1.0831, 2.8524");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021736, 0.027959, 0.044041, 0.087053, 0.20639, 0.53067, 1.3982", \
                        "0.021742, 0.027981, 0.044049, 0.087053, 0.20640, 0.53074, 1.3980", \
                        "0.021767, 0.028026, 0.044070, 0.087066, 0.20642, 0.53073, 1.3982", \
                        "0.021849, 0.028114, 0.044168, 0.087087, 0.20641, 0.53078, 1.3982", \
                        "0.022682, 0.028830, 0.044608, 0.087236, 0.20643, 0.53078, 1.3980", \
                        "0.030768, 0.036754, 0.051751, 0.092408, 0.20810, 0.53083, 1.3982", \
                        "0.046982, 0.053707, 0.068644, 0.10559, 0.21509, 0.53363, 1.3985");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0035738, 0.0044600, 0.0067112, 0.012567, 0.028159, 0.069771, 0.18089", \
                        "0.0034852, 0.0043677, 0.0066287, 0.012510, 0.028101, 0.069714, 0.18083", \
                        "0.0033275, 0.0042019, 0.0064735, 0.012381, 0.027997, 0.069610, 0.18073", \
                        "0.0031264, 0.0039983, 0.0062682, 0.012187, 0.027829, 0.069462, 0.18059", \
                        "0.0029405, 0.0037987, 0.0060570, 0.011988, 0.027652, 0.069311, 0.18044", \
                        "0.0028107, 0.0036650, 0.0059079, 0.011828, 0.027500, 0.069184, 0.18035", \
                        "0.0027805, 0.0036217, 0.0058511, 0.011760, 0.027431, 0.069132, 0.18031");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0079241, 0.0071919, 0.0051164, -0.00065193, -0.016217, -0.057830, -0.16896", \
                        "0.0077370, 0.0070025, 0.0049259, -0.00083986, -0.016403, -0.058017, -0.16914", \
                        "0.0075655, 0.0068265, 0.0047464, -0.0010149, -0.016576, -0.058209, -0.16935", \
                        "0.0074167, 0.0066654, 0.0045897, -0.0011561, -0.016694, -0.058292, -0.16948", \
                        "0.0072634, 0.0065065, 0.0044272, -0.0013020, -0.016811, -0.058387, -0.16951", \
                        "0.0071638, 0.0063958, 0.0043023, -0.0014120, -0.016888, -0.058443, -0.16955", \
                        "0.0071595, 0.0063819, 0.0042703, -0.0014495, -0.016906, -0.058425, -0.16950");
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
                    values ("0.054332, 0.064337, 0.089499, 0.15494, 0.32845, 0.79152, 2.0282", \
                        "0.058203, 0.068137, 0.093484, 0.15903, 0.33259, 0.79565, 2.0324", \
                        "0.066437, 0.076345, 0.10176, 0.16751, 0.34129, 0.80445, 2.0411", \
                        "0.075819, 0.085967, 0.11174, 0.17780, 0.35176, 0.81505, 2.0518", \
                        "0.079703, 0.089906, 0.11558, 0.18220, 0.35693, 0.82038, 2.0572", \
                        "0.058859, 0.069870, 0.095893, 0.16213, 0.33720, 0.80157, 2.0383", \
                        "-0.044301, -0.030391, -0.0013882, 0.065193, 0.23969, 0.70408, 1.9419");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093184, 0.10040, 0.11641, 0.15262, 0.24351, 0.48454, 1.1283", \
                        "0.099233, 0.10645, 0.12244, 0.15866, 0.24956, 0.49056, 1.1343", \
                        "0.11569, 0.12287, 0.13885, 0.17508, 0.26602, 0.50707, 1.1508", \
                        "0.15620, 0.16336, 0.17933, 0.21564, 0.30667, 0.54774, 1.1915", \
                        "0.25129, 0.25849, 0.27460, 0.31111, 0.40223, 0.64346, 1.2872", \
                        "0.44556, 0.45435, 0.47281, 0.51181, 0.60406, 0.84520, 1.4888", \
                        "0.82320, 0.83534, 0.85934, 0.90446, 1.0000, 1.2428, 1.8861");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028715, 0.041618, 0.076263, 0.16925, 0.41761, 1.0805, 2.8511", \
                        "0.028820, 0.041568, 0.076145, 0.16919, 0.41757, 1.0806, 2.8513", \
                        "0.028830, 0.041689, 0.076242, 0.16913, 0.41760, 1.0805, 2.8512", \
                        "0.030317, 0.043061, 0.077136, 0.16943, 0.41745, 1.0807, 2.8514", \
                        "0.032217, 0.044250, 0.077998, 0.17076, 0.41837, 1.0807, 2.8513", \
                        "0.037864, 0.048705, 0.080103, 0.17113, 0.41962, 1.0817, 2.8513", \
                        "0.053281, 0.062548, 0.088870, 0.17373, 0.41985, 1.0831, 2.8524");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021736, 0.027959, 0.044041, 0.087053, 0.20639, 0.53067, 1.3982", \
                        "0.021742, 0.027981, 0.044049, 0.087053, 0.20640, 0.53074, 1.3980", \
                        "0.021767, 0.028026, 0.044070, 0.087066, 0.20642, 0.53073, 1.3982", \
                        "0.021849, 0.028114, 0.044168, 0.087087, 0.20641, 0.53078, 1.3982", \
                        "0.022682, 0.028830, 0.044608, 0.087236, 0.20643, 0.53078, 1.3980", \
                        "0.030768, 0.036754, 0.051751, 0.092408, 0.20810, 0.53083, 1.3982", \
                        "0.046982, 0.053707, 0.068644, 0.10559, 0.21509, 0.53363, 1.3985");
                }
            }
        }
    }
}
