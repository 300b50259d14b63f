/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ff_n40C_1v95") {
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
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95";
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
        cell_leakage_power : 0.026047;
        leakage_power () {
            value : 0.025813;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.022925;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.026220;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.029232;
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
            capacitance : 0.0080220;
            rise_capacitance : 0.0049183;
            fall_capacitance : 0.011126;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010401;
            rise_capacitance : 0.0010402;
            fall_capacitance : 0.0010400;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00058095;
            rise_capacitance : 0.00058093;
            fall_capacitance : 0.00058097;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.090104;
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
                    values ("0.10236, 0.11449, 0.14594, 0.22661, 0.43369, 0.97666, 2.4207", \
                        "0.10593, 0.11804, 0.14942, 0.22999, 0.43712, 0.98018, 2.4243", \
                        "0.11394, 0.12593, 0.15696, 0.23700, 0.44425, 0.98783, 2.4323", \
                        "0.13201, 0.14378, 0.17428, 0.25358, 0.46076, 1.0053, 2.4506", \
                        "0.18913, 0.20271, 0.23399, 0.30499, 0.49660, 1.0420, 2.4886", \
                        "0.33368, 0.35282, 0.39745, 0.49123, 0.68335, 1.1772, 2.5682", \
                        "0.64088, 0.66614, 0.72659, 0.85803, 1.1153, 1.6247, 2.9391");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096471, 0.10337, 0.12015, 0.16046, 0.25968, 0.50775, 1.1310", \
                        "0.10056, 0.10748, 0.12426, 0.16460, 0.26380, 0.51185, 1.1351", \
                        "0.11235, 0.11924, 0.13598, 0.17633, 0.27559, 0.52366, 1.1470", \
                        "0.14197, 0.14880, 0.16553, 0.20596, 0.30534, 0.55346, 1.1768", \
                        "0.20088, 0.20780, 0.22467, 0.26550, 0.36528, 0.61382, 1.2374", \
                        "0.30635, 0.31354, 0.33063, 0.37124, 0.47156, 0.72306, 1.3492", \
                        "0.51147, 0.51942, 0.53763, 0.57860, 0.67778, 0.92837, 1.5623");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052838, 0.066143, 0.10165, 0.19731, 0.45340, 1.1383, 2.9673", \
                        "0.052793, 0.066064, 0.10167, 0.19731, 0.45343, 1.1383, 2.9672", \
                        "0.052748, 0.066037, 0.10171, 0.19745, 0.45348, 1.1382, 2.9672", \
                        "0.053181, 0.066277, 0.10164, 0.19723, 0.45364, 1.1384, 2.9672", \
                        "0.065631, 0.077434, 0.10603, 0.19812, 0.45363, 1.1383, 2.9674", \
                        "0.088219, 0.10512, 0.14317, 0.22351, 0.45522, 1.1383, 2.9674", \
                        "0.11012, 0.13265, 0.18632, 0.29962, 0.52031, 1.1424, 2.9676");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034210, 0.040596, 0.057505, 0.10064, 0.20515, 0.45243, 1.0494", \
                        "0.034212, 0.040605, 0.057502, 0.10065, 0.20518, 0.45244, 1.0494", \
                        "0.034231, 0.040627, 0.057513, 0.10064, 0.20515, 0.45245, 1.0494", \
                        "0.039368, 0.045611, 0.061674, 0.10162, 0.20517, 0.45244, 1.0494", \
                        "0.054611, 0.060949, 0.076136, 0.11315, 0.20785, 0.45258, 1.0495", \
                        "0.084976, 0.093339, 0.11203, 0.15018, 0.23462, 0.45902, 1.0509", \
                        "0.13914, 0.15089, 0.17806, 0.23194, 0.32460, 0.51749, 1.0630");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029062, 0.032063, 0.039867, 0.059880, 0.11272, 0.25664, 0.63899", \
                        "0.029434, 0.032392, 0.040109, 0.060072, 0.11254, 0.25649, 0.63887", \
                        "0.031178, 0.034062, 0.041639, 0.061506, 0.11340, 0.25696, 0.63949", \
                        "0.036502, 0.039455, 0.047089, 0.066932, 0.11895, 0.25981, 0.64260", \
                        "0.048726, 0.052131, 0.060685, 0.081586, 0.13420, 0.27178, 0.65144", \
                        "0.077099, 0.081054, 0.090968, 0.11482, 0.17092, 0.31016, 0.67558", \
                        "0.14257, 0.14723, 0.15878, 0.18638, 0.25044, 0.39834, 0.76757");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025528, 0.024031, 0.019954, 0.0087746, -0.021390, -0.10204, -0.31778", \
                        "0.025173, 0.023671, 0.019586, 0.0084318, -0.021731, -0.10244, -0.31812", \
                        "0.024868, 0.023364, 0.019276, 0.0081163, -0.022026, -0.10275, -0.31835", \
                        "0.024796, 0.023277, 0.019191, 0.0080566, -0.022046, -0.10271, -0.31828", \
                        "0.025445, 0.023893, 0.019750, 0.0086134, -0.021456, -0.10208, -0.31764", \
                        "0.027728, 0.026105, 0.021888, 0.010693, -0.019374, -0.099992, -0.31548", \
                        "0.051818, 0.046925, 0.035936, 0.016481, -0.013635, -0.094248, -0.30978");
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
                    values ("0.10236, 0.11449, 0.14594, 0.22661, 0.43369, 0.97666, 2.4207", \
                        "0.10593, 0.11804, 0.14942, 0.22999, 0.43712, 0.98018, 2.4243", \
                        "0.11394, 0.12593, 0.15696, 0.23700, 0.44425, 0.98783, 2.4323", \
                        "0.13201, 0.14378, 0.17428, 0.25358, 0.46076, 1.0053, 2.4506", \
                        "0.16754, 0.17956, 0.21038, 0.28968, 0.49660, 1.0420, 2.4886", \
                        "0.23334, 0.24608, 0.27829, 0.35998, 0.57048, 1.1188, 2.5682", \
                        "0.35597, 0.37017, 0.40525, 0.49220, 0.71194, 1.2754, 2.7370");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096471, 0.10337, 0.12015, 0.16046, 0.25968, 0.50775, 1.1310", \
                        "0.10056, 0.10748, 0.12426, 0.16460, 0.26380, 0.51185, 1.1351", \
                        "0.11235, 0.11924, 0.13598, 0.17633, 0.27559, 0.52366, 1.1470", \
                        "0.14197, 0.14880, 0.16553, 0.20596, 0.30534, 0.55346, 1.1768", \
                        "0.20088, 0.20780, 0.22467, 0.26550, 0.36528, 0.61382, 1.2374", \
                        "0.30635, 0.31354, 0.33063, 0.37124, 0.47156, 0.72306, 1.3492", \
                        "0.51147, 0.51942, 0.53763, 0.57860, 0.67778, 0.92837, 1.5623");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052838, 0.066143, 0.10165, 0.19731, 0.45340, 1.1383, 2.9673", \
                        "0.052793, 0.066064, 0.10167, 0.19731, 0.45343, 1.1383, 2.9672", \
                        "0.052748, 0.066037, 0.10171, 0.19745, 0.45348, 1.1382, 2.9672", \
                        "0.053181, 0.066277, 0.10164, 0.19723, 0.45364, 1.1384, 2.9672", \
                        "0.055267, 0.068217, 0.10317, 0.19812, 0.45363, 1.1383, 2.9674", \
                        "0.058751, 0.071440, 0.10571, 0.20058, 0.45522, 1.1383, 2.9674", \
                        "0.063655, 0.075821, 0.10977, 0.20358, 0.45942, 1.1424, 2.9676");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034210, 0.040596, 0.057505, 0.10064, 0.20515, 0.45243, 1.0494", \
                        "0.034212, 0.040605, 0.057502, 0.10065, 0.20511, 0.45244, 1.0494", \
                        "0.034231, 0.040627, 0.057513, 0.10064, 0.20515, 0.45245, 1.0494", \
                        "0.034410, 0.040756, 0.057596, 0.10068, 0.20517, 0.45244, 1.0494", \
                        "0.037683, 0.043543, 0.059604, 0.10178, 0.20557, 0.45258, 1.0495", \
                        "0.044492, 0.049519, 0.063599, 0.10368, 0.20782, 0.45569, 1.0509", \
                        "0.055290, 0.059820, 0.072163, 0.10791, 0.20768, 0.45689, 1.0597");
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
                    values ("0.064268, 0.074794, 0.10237, 0.17381, 0.35985, 0.85177, 2.1624", \
                        "0.069751, 0.080154, 0.10752, 0.17879, 0.36496, 0.85710, 2.1679", \
                        "0.083042, 0.093242, 0.12023, 0.19124, 0.37765, 0.87027, 2.1814", \
                        "0.11664, 0.12670, 0.15338, 0.22393, 0.41035, 0.90351, 2.2153", \
                        "0.18913, 0.20271, 0.23399, 0.30499, 0.49126, 0.98483, 2.2974", \
                        "0.33368, 0.35282, 0.39745, 0.49123, 0.68335, 1.1772, 2.4904", \
                        "0.64088, 0.66614, 0.72659, 0.85803, 1.1153, 1.6247, 2.9391");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041141, 0.047754, 0.064101, 0.10416, 0.20339, 0.45164, 1.0751", \
                        "0.037463, 0.044184, 0.060656, 0.10082, 0.20013, 0.44840, 1.0719", \
                        "0.034106, 0.041047, 0.057394, 0.097558, 0.19689, 0.44515, 1.0686", \
                        "0.027825, 0.035675, 0.053851, 0.094932, 0.19339, 0.44102, 1.0638", \
                        "0.010341, 0.020093, 0.042517, 0.088805, 0.19131, 0.43719, 1.0584", \
                        "-0.043217, -0.029565, 0.0016435, 0.063967, 0.18263, 0.43950, 1.0581", \
                        "-0.18960, -0.16977, -0.12509, -0.034041, 0.13217, 0.43155, 1.0746");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045940, 0.059250, 0.094760, 0.18910, 0.44023, 1.1105, 2.9011", \
                        "0.045967, 0.059299, 0.094731, 0.18909, 0.44019, 1.1105, 2.9012", \
                        "0.045968, 0.059263, 0.094842, 0.18906, 0.44004, 1.1107, 2.9013", \
                        "0.047994, 0.060314, 0.094954, 0.18918, 0.44023, 1.1105, 2.9011", \
                        "0.065631, 0.077434, 0.10603, 0.19111, 0.44015, 1.1106, 2.9010", \
                        "0.088219, 0.10512, 0.14317, 0.22351, 0.44601, 1.1107, 2.9013", \
                        "0.11012, 0.13265, 0.18632, 0.29962, 0.52031, 1.1198, 2.9014");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033027, 0.039581, 0.056869, 0.10048, 0.20514, 0.45241, 1.0494", \
                        "0.033287, 0.039947, 0.057092, 0.10056, 0.20518, 0.45237, 1.0494", \
                        "0.033737, 0.040357, 0.057335, 0.10030, 0.20510, 0.45236, 1.0494", \
                        "0.039368, 0.045611, 0.061674, 0.10162, 0.20387, 0.45171, 1.0490", \
                        "0.054611, 0.060949, 0.076136, 0.11315, 0.20785, 0.44913, 1.0475", \
                        "0.084976, 0.093339, 0.11203, 0.15018, 0.23462, 0.45902, 1.0422", \
                        "0.13914, 0.15089, 0.17806, 0.23194, 0.32460, 0.51749, 1.0630");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.089587, 0.10163, 0.13268, 0.21202, 0.41732, 0.95923, 2.4029", \
                        "0.093968, 0.10595, 0.13682, 0.21604, 0.42146, 0.96352, 2.4073", \
                        "0.10539, 0.11715, 0.14760, 0.22645, 0.43222, 0.97490, 2.4191", \
                        "0.13162, 0.14320, 0.17325, 0.25155, 0.45728, 1.0008, 2.4456", \
                        "0.18338, 0.19523, 0.22568, 0.30421, 0.50979, 1.0538, 2.4995", \
                        "0.28413, 0.29681, 0.32887, 0.41033, 0.61999, 1.1669, 2.6150", \
                        "0.48747, 0.50165, 0.53692, 0.62446, 0.84501, 1.4080, 2.8684");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053777, 0.060437, 0.076814, 0.11675, 0.21575, 0.46376, 1.0870", \
                        "0.058935, 0.065616, 0.082029, 0.12201, 0.22106, 0.46908, 1.0923", \
                        "0.073734, 0.080466, 0.096983, 0.13715, 0.23631, 0.48439, 1.1077", \
                        "0.11252, 0.11935, 0.13608, 0.17660, 0.27622, 0.52471, 1.1483", \
                        "0.19835, 0.20749, 0.22793, 0.27047, 0.37087, 0.62025, 1.2449", \
                        "0.37100, 0.38416, 0.41414, 0.47463, 0.58687, 0.83792, 1.4647", \
                        "0.72599, 0.74480, 0.78754, 0.87576, 1.0403, 1.3295, 1.9601");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052800, 0.066088, 0.10165, 0.19744, 0.45348, 1.1383, 2.9673", \
                        "0.052800, 0.066073, 0.10171, 0.19735, 0.45350, 1.1383, 2.9672", \
                        "0.052773, 0.066111, 0.10168, 0.19743, 0.45344, 1.1382, 2.9674", \
                        "0.053058, 0.066196, 0.10158, 0.19733, 0.45355, 1.1383, 2.9671", \
                        "0.054742, 0.067621, 0.10276, 0.19763, 0.45358, 1.1382, 2.9674", \
                        "0.057258, 0.069941, 0.10463, 0.19956, 0.45466, 1.1382, 2.9672", \
                        "0.060574, 0.072944, 0.10735, 0.20171, 0.45779, 1.1408, 2.9676");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033428, 0.040042, 0.057242, 0.10058, 0.20514, 0.45244, 1.0494", \
                        "0.033364, 0.040009, 0.057220, 0.10058, 0.20516, 0.45244, 1.0494", \
                        "0.033375, 0.040018, 0.057254, 0.10063, 0.20515, 0.45243, 1.0494", \
                        "0.036322, 0.042235, 0.058468, 0.10121, 0.20545, 0.45255, 1.0495", \
                        "0.055172, 0.060366, 0.072905, 0.10788, 0.20692, 0.45306, 1.0497", \
                        "0.090950, 0.097946, 0.11496, 0.15104, 0.22872, 0.45613, 1.0508", \
                        "0.14746, 0.15810, 0.18208, 0.23177, 0.32630, 0.51109, 1.0571");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024076, 0.027330, 0.035704, 0.056931, 0.11145, 0.25501, 0.63723", \
                        "0.024488, 0.027718, 0.036024, 0.057213, 0.11179, 0.25541, 0.63767", \
                        "0.026119, 0.029271, 0.037425, 0.058498, 0.11321, 0.25706, 0.63946", \
                        "0.030832, 0.033931, 0.041977, 0.062889, 0.11763, 0.26178, 0.64445", \
                        "0.041447, 0.044581, 0.052679, 0.073626, 0.12837, 0.27273, 0.65576", \
                        "0.063977, 0.067245, 0.075602, 0.097007, 0.15241, 0.29754, 0.68129", \
                        "0.11199, 0.11550, 0.12439, 0.14679, 0.20393, 0.35183, 0.73851");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014863, 0.013326, 0.0091621, -0.0020844, -0.032275, -0.11300, -0.32857", \
                        "0.014965, 0.013424, 0.0092772, -0.0019561, -0.032129, -0.11285, -0.32842", \
                        "0.015440, 0.013906, 0.0097767, -0.0014132, -0.031557, -0.11225, -0.32782", \
                        "0.017148, 0.015588, 0.011425, 0.00023148, -0.029880, -0.11055, -0.32611", \
                        "0.021929, 0.020289, 0.015973, 0.0046281, -0.025559, -0.10626, -0.32184", \
                        "0.033439, 0.031788, 0.027394, 0.015755, -0.014872, -0.095921, -0.31165", \
                        "0.059460, 0.057875, 0.053586, 0.041963, 0.010911, -0.071041, -0.28766");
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
                    values ("0.068455, 0.079167, 0.10699, 0.17853, 0.36446, 0.85627, 2.1668", \
                        "0.072755, 0.083355, 0.11094, 0.18241, 0.36860, 0.86064, 2.1714", \
                        "0.082924, 0.093288, 0.12049, 0.19172, 0.37826, 0.87088, 2.1820", \
                        "0.10193, 0.11211, 0.13897, 0.20966, 0.39619, 0.88935, 2.2010", \
                        "0.13364, 0.14411, 0.17142, 0.24273, 0.42959, 0.92339, 2.2359", \
                        "0.18828, 0.19954, 0.22833, 0.30228, 0.49350, 0.99137, 2.3063", \
                        "0.28681, 0.29964, 0.33176, 0.41170, 0.61269, 1.1264, 2.4552");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053777, 0.060437, 0.076814, 0.11675, 0.21575, 0.46376, 1.0870", \
                        "0.058935, 0.065616, 0.082029, 0.12201, 0.22106, 0.46908, 1.0923", \
                        "0.073734, 0.080466, 0.096983, 0.13715, 0.23631, 0.48439, 1.1077", \
                        "0.11252, 0.11935, 0.13608, 0.17660, 0.27622, 0.52471, 1.1483", \
                        "0.19835, 0.20749, 0.22793, 0.27047, 0.37087, 0.62025, 1.2449", \
                        "0.37100, 0.38416, 0.41414, 0.47463, 0.58687, 0.83792, 1.4647", \
                        "0.72599, 0.74480, 0.78754, 0.87576, 1.0403, 1.3295, 1.9601");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046814, 0.059973, 0.095077, 0.18921, 0.44023, 1.1105, 2.9012", \
                        "0.046773, 0.059909, 0.095080, 0.18925, 0.44001, 1.1107, 2.9010", \
                        "0.046762, 0.059927, 0.095047, 0.18929, 0.44017, 1.1107, 2.9011", \
                        "0.047332, 0.060342, 0.095292, 0.18931, 0.44009, 1.1105, 2.9012", \
                        "0.048960, 0.061760, 0.096590, 0.19000, 0.44017, 1.1107, 2.9010", \
                        "0.052103, 0.064434, 0.098382, 0.19204, 0.44236, 1.1109, 2.9013", \
                        "0.056407, 0.068790, 0.10232, 0.19515, 0.44607, 1.1154, 2.9016");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033428, 0.040042, 0.057242, 0.10058, 0.20514, 0.45244, 1.0494", \
                        "0.033364, 0.040009, 0.057220, 0.10058, 0.20516, 0.45244, 1.0494", \
                        "0.033375, 0.040018, 0.057254, 0.10063, 0.20515, 0.45243, 1.0494", \
                        "0.036322, 0.042235, 0.058468, 0.10121, 0.20545, 0.45255, 1.0495", \
                        "0.055172, 0.060366, 0.072899, 0.10788, 0.20692, 0.45306, 1.0497", \
                        "0.090950, 0.097866, 0.11491, 0.15073, 0.22857, 0.45613, 1.0508", \
                        "0.14746, 0.15805, 0.18202, 0.23167, 0.32610, 0.51095, 1.0571");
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
                    values ("0.089587, 0.10163, 0.13268, 0.21202, 0.41732, 0.95923, 2.4029", \
                        "0.093968, 0.10595, 0.13682, 0.21604, 0.42146, 0.96352, 2.4073", \
                        "0.10539, 0.11715, 0.14760, 0.22645, 0.43222, 0.97490, 2.4191", \
                        "0.13162, 0.14320, 0.17325, 0.25155, 0.45728, 1.0008, 2.4456", \
                        "0.18338, 0.19523, 0.22568, 0.30421, 0.50979, 1.0538, 2.4995", \
                        "0.28413, 0.29681, 0.32887, 0.41033, 0.61999, 1.1669, 2.6150", \
                        "0.48747, 0.50165, 0.53692, 0.62446, 0.84501, 1.4080, 2.8684");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050704, 0.057208, 0.073404, 0.11329, 0.21234, 0.46044, 1.0838", \
                        "0.056187, 0.062729, 0.078974, 0.11890, 0.21796, 0.46610, 1.0894", \
                        "0.071682, 0.078297, 0.094675, 0.13479, 0.23399, 0.48215, 1.1055", \
                        "0.11113, 0.11786, 0.13443, 0.17486, 0.27448, 0.52301, 1.1467", \
                        "0.19701, 0.20616, 0.22658, 0.26902, 0.36934, 0.61871, 1.2434", \
                        "0.36952, 0.38276, 0.41266, 0.47315, 0.58539, 0.83636, 1.4631", \
                        "0.72430, 0.74305, 0.78582, 0.87402, 1.0386, 1.3278, 1.9584");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052800, 0.066088, 0.10165, 0.19744, 0.45348, 1.1383, 2.9673", \
                        "0.052800, 0.066073, 0.10171, 0.19735, 0.45350, 1.1383, 2.9672", \
                        "0.052773, 0.066111, 0.10168, 0.19743, 0.45344, 1.1382, 2.9674", \
                        "0.053058, 0.066196, 0.10158, 0.19733, 0.45355, 1.1383, 2.9671", \
                        "0.054742, 0.067621, 0.10276, 0.19763, 0.45358, 1.1382, 2.9674", \
                        "0.057258, 0.069941, 0.10463, 0.19956, 0.45466, 1.1382, 2.9672", \
                        "0.060574, 0.072944, 0.10735, 0.20171, 0.45779, 1.1408, 2.9676");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032060, 0.038874, 0.056459, 0.10028, 0.20505, 0.45234, 1.0494", \
                        "0.032096, 0.038895, 0.056470, 0.10029, 0.20502, 0.45238, 1.0493", \
                        "0.032355, 0.039101, 0.056603, 0.10037, 0.20507, 0.45237, 1.0494", \
                        "0.035950, 0.041809, 0.057962, 0.10091, 0.20534, 0.45250, 1.0494", \
                        "0.055160, 0.060305, 0.072905, 0.10783, 0.20677, 0.45298, 1.0497", \
                        "0.090578, 0.097946, 0.11496, 0.15104, 0.22872, 0.45600, 1.0508", \
                        "0.14734, 0.15810, 0.18208, 0.23177, 0.32630, 0.51109, 1.0571");
                }
            }
        }
    }
}
