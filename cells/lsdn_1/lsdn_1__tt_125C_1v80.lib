/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_125C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80";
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
        cell_leakage_power : 0.12330;
        leakage_power () {
            value : 0.12330;
            when : "!A";
        }
        leakage_power () {
            value : 0.12330;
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
            capacitance : 0.0022479;
            rise_capacitance : 0.0022482;
            fall_capacitance : 0.0022476;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15498;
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
                    values ("0.059083, 0.065816, 0.081933, 0.12204, 0.22712, 0.50693, 1.2539", \
                        "0.062932, 0.069643, 0.085754, 0.12588, 0.23100, 0.51089, 1.2577", \
                        "0.072767, 0.079413, 0.095452, 0.13563, 0.24094, 0.52079, 1.2677", \
                        "0.092289, 0.099180, 0.11550, 0.15574, 0.26106, 0.54108, 1.2881", \
                        "0.11775, 0.12546, 0.14264, 0.18344, 0.28924, 0.56931, 1.3163", \
                        "0.14705, 0.15663, 0.17631, 0.21846, 0.32427, 0.60497, 1.3520", \
                        "0.17362, 0.18611, 0.21150, 0.25922, 0.36711, 0.64870, 1.3965");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063425, 0.070080, 0.085362, 0.12140, 0.21384, 0.45954, 1.1152", \
                        "0.067962, 0.074595, 0.089874, 0.12595, 0.21845, 0.46411, 1.1197", \
                        "0.079372, 0.085955, 0.10122, 0.13737, 0.22998, 0.47570, 1.1314", \
                        "0.10412, 0.11091, 0.12642, 0.16277, 0.25555, 0.50137, 1.1571", \
                        "0.14126, 0.14894, 0.16585, 0.20377, 0.29738, 0.54324, 1.1990", \
                        "0.19427, 0.20358, 0.22304, 0.26331, 0.35784, 0.60490, 1.2605", \
                        "0.27399, 0.28552, 0.30969, 0.35585, 0.45362, 0.70090, 1.3579");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021803, 0.029213, 0.049433, 0.10563, 0.25751, 0.66437, 1.7497", \
                        "0.021825, 0.029227, 0.049455, 0.10560, 0.25760, 0.66408, 1.7498", \
                        "0.021926, 0.029297, 0.049457, 0.10552, 0.25778, 0.66424, 1.7499", \
                        "0.023857, 0.030934, 0.050397, 0.10584, 0.25786, 0.66434, 1.7497", \
                        "0.028672, 0.035232, 0.053443, 0.10733, 0.25827, 0.66435, 1.7500", \
                        "0.037447, 0.043982, 0.060737, 0.11066, 0.25936, 0.66534, 1.7497", \
                        "0.051105, 0.059529, 0.077197, 0.12213, 0.26422, 0.66763, 1.7513");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019198, 0.025397, 0.041699, 0.086200, 0.20861, 0.53798, 1.4185", \
                        "0.019213, 0.025372, 0.041733, 0.086187, 0.20857, 0.53798, 1.4184", \
                        "0.019300, 0.025498, 0.041763, 0.086177, 0.20857, 0.53795, 1.4185", \
                        "0.020937, 0.026938, 0.042643, 0.086477, 0.20859, 0.53815, 1.4185", \
                        "0.025556, 0.031590, 0.046960, 0.089677, 0.20959, 0.53821, 1.4186", \
                        "0.033429, 0.039792, 0.054652, 0.094626, 0.21214, 0.53980, 1.4187", \
                        "0.045409, 0.053111, 0.069346, 0.10716, 0.21788, 0.54164, 1.4204");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0067627, 0.0082397, 0.012031, 0.021803, 0.047591, 0.11643, 0.30019", \
                        "0.0065382, 0.0080012, 0.011790, 0.021596, 0.047430, 0.11625, 0.29996", \
                        "0.0062529, 0.0076961, 0.011458, 0.021293, 0.047158, 0.11599, 0.29966", \
                        "0.0061323, 0.0075451, 0.011282, 0.021116, 0.047009, 0.11587, 0.29961", \
                        "0.0065744, 0.0079450, 0.011633, 0.021435, 0.047362, 0.11627, 0.30002", \
                        "0.0084319, 0.0097645, 0.013382, 0.023104, 0.048998, 0.11793, 0.30173", \
                        "0.013734, 0.015014, 0.018534, 0.028129, 0.053935, 0.12282, 0.30666");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012641, 0.011430, 0.0080280, -0.0014417, -0.027101, -0.095874, -0.27956", \
                        "0.012459, 0.011196, 0.0078207, -0.0016453, -0.027313, -0.096074, -0.27976", \
                        "0.012210, 0.010978, 0.0075681, -0.0018699, -0.027492, -0.096263, -0.27989", \
                        "0.012153, 0.010890, 0.0074531, -0.0019629, -0.027539, -0.096241, -0.27990", \
                        "0.012673, 0.011371, 0.0078890, -0.0015373, -0.027090, -0.095724, -0.27936", \
                        "0.014559, 0.013207, 0.0096511, 0.00015592, -0.025386, -0.094003, -0.27758", \
                        "0.019779, 0.018356, 0.014687, 0.0050754, -0.020533, -0.089141, -0.27271");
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
                    values ("0.059083, 0.065816, 0.081933, 0.12204, 0.22712, 0.50693, 1.2539", \
                        "0.062932, 0.069643, 0.085754, 0.12588, 0.23100, 0.51089, 1.2577", \
                        "0.072767, 0.079413, 0.095452, 0.13563, 0.24094, 0.52079, 1.2677", \
                        "0.092289, 0.099180, 0.11550, 0.15574, 0.26106, 0.54108, 1.2881", \
                        "0.11775, 0.12546, 0.14264, 0.18344, 0.28924, 0.56931, 1.3163", \
                        "0.14705, 0.15663, 0.17631, 0.21846, 0.32427, 0.60497, 1.3520", \
                        "0.17362, 0.18611, 0.21150, 0.25922, 0.36711, 0.64870, 1.3965");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063425, 0.070080, 0.085362, 0.12140, 0.21384, 0.45954, 1.1152", \
                        "0.067962, 0.074595, 0.089874, 0.12595, 0.21845, 0.46411, 1.1197", \
                        "0.079372, 0.085955, 0.10122, 0.13737, 0.22998, 0.47570, 1.1314", \
                        "0.10412, 0.11091, 0.12642, 0.16277, 0.25555, 0.50137, 1.1571", \
                        "0.14126, 0.14894, 0.16585, 0.20377, 0.29738, 0.54324, 1.1990", \
                        "0.19427, 0.20358, 0.22304, 0.26331, 0.35784, 0.60490, 1.2605", \
                        "0.27399, 0.28552, 0.30969, 0.35585, 0.45362, 0.70090, 1.3579");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021803, 0.029213, 0.049433, 0.10563, 0.25751, 0.66437, 1.7497", \
                        "0.021825, 0.029227, 0.049455, 0.10560, 0.25760, 0.66408, 1.7498", \
                        "0.021926, 0.029297, 0.049457, 0.10552, 0.25778, 0.66424, 1.7499", \
                        "0.023857, 0.030934, 0.050397, 0.10584, 0.25786, 0.66434, 1.7497", \
                        "0.028672, 0.035232, 0.053443, 0.10733, 0.25827, 0.66435, 1.7500", \
                        "0.037447, 0.043982, 0.060737, 0.11066, 0.25936, 0.66534, 1.7497", \
                        "0.051105, 0.059529, 0.077197, 0.12213, 0.26422, 0.66763, 1.7513");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019198, 0.025397, 0.041699, 0.086200, 0.20861, 0.53798, 1.4185", \
                        "0.019213, 0.025372, 0.041733, 0.086187, 0.20857, 0.53798, 1.4184", \
                        "0.019300, 0.025498, 0.041763, 0.086177, 0.20857, 0.53795, 1.4185", \
                        "0.020937, 0.026938, 0.042643, 0.086477, 0.20859, 0.53815, 1.4185", \
                        "0.025556, 0.031590, 0.046960, 0.089677, 0.20959, 0.53821, 1.4186", \
                        "0.033429, 0.039792, 0.054652, 0.094626, 0.21214, 0.53980, 1.4187", \
                        "0.045409, 0.053111, 0.069346, 0.10716, 0.21788, 0.54164, 1.4204");
                }
            }
        }
    }
}
