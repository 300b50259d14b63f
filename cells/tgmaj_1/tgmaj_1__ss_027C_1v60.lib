/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__ss_027C_1v60") {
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
    operating_conditions ("ss_027C_1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__tgmaj_1") {
        area : 6.2560;
        cell_leakage_power : 0.0056656;
        leakage_power () {
            value : 0.011331;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.011331;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.0082260;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.0031053;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.0031053;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.0082260;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : -0.000000016653;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : -0.000000016653;
            when : "A&CIN&H";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0052231;
            rise_capacitance : 0.0052211;
            fall_capacitance : 0.0052250;
            max_transition : 0.46288;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0055513;
            rise_capacitance : 0.0055497;
            fall_capacitance : 0.0055529;
            max_transition : 0.46661;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0021430;
            rise_capacitance : 0.0021432;
            fall_capacitance : 0.0021428;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0022171;
            rise_capacitance : 0.0022176;
            fall_capacitance : 0.0022165;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.045478;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037131, 0.046590, 0.072566, 0.14331, 0.33369, 0.84281, 2.2029", \
                        "0.039275, 0.047829, 0.072391, 0.14178, 0.33132, 0.84007, 2.2000", \
                        "0.051018, 0.057745, 0.078172, 0.14197, 0.32752, 0.83439, 2.1936", \
                        "0.083011, 0.090567, 0.10760, 0.15805, 0.32739, 0.82481, 2.1800", \
                        "0.14223, 0.15431, 0.17981, 0.23027, 0.36336, 0.82119, 2.1561", \
                        "0.25048, 0.27063, 0.31230, 0.38996, 0.52874, 0.89286, 2.1387", \
                        "0.43343, 0.47295, 0.54991, 0.68210, 0.89795, 1.2595, 2.2707");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022470, 0.027333, 0.040328, 0.075058, 0.16789, 0.41576, 1.0779", \
                        "0.027531, 0.032229, 0.044943, 0.079375, 0.17200, 0.41979, 1.0819", \
                        "0.040761, 0.045274, 0.057109, 0.090336, 0.18203, 0.42932, 1.0912", \
                        "0.065526, 0.072334, 0.087473, 0.11929, 0.20731, 0.45226, 1.1130", \
                        "0.10838, 0.11884, 0.14186, 0.18758, 0.27409, 0.50995, 1.1655", \
                        "0.18472, 0.20122, 0.23658, 0.30567, 0.43152, 0.66164, 1.2963", \
                        "0.31757, 0.34595, 0.40456, 0.51382, 0.70497, 1.0317, 1.6385");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081729, 0.10218, 0.15886, 0.31310, 0.72593, 1.8287, 4.7735", \
                        "0.089421, 0.10857, 0.16149, 0.31312, 0.72593, 1.8286, 4.7735", \
                        "0.11488, 0.13215, 0.18111, 0.32063, 0.72595, 1.8287, 4.7735", \
                        "0.18564, 0.20050, 0.24338, 0.36932, 0.74117, 1.8286, 4.7735", \
                        "0.35926, 0.37221, 0.40940, 0.51861, 0.85235, 1.8532, 4.7735", \
                        "0.74543, 0.76606, 0.81070, 0.90690, 1.1958, 2.0957, 4.8046", \
                        "1.5865, 1.6167, 1.6883, 1.8287, 2.0903, 2.8702, 5.3160");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026195, 0.032970, 0.051232, 0.10033, 0.23167, 0.58262, 1.5199", \
                        "0.027272, 0.033500, 0.051274, 0.10036, 0.23167, 0.58274, 1.5200", \
                        "0.038384, 0.041822, 0.055035, 0.10049, 0.23165, 0.58253, 1.5200", \
                        "0.095770, 0.090277, 0.085182, 0.11283, 0.23189, 0.58271, 1.5201", \
                        "0.24499, 0.24060, 0.22741, 0.19491, 0.26028, 0.58277, 1.5200", \
                        "0.60248, 0.59223, 0.57296, 0.53831, 0.44883, 0.63749, 1.5200", \
                        "1.4489, 1.4367, 1.4052, 1.3385, 1.2406, 1.0332, 1.6123");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0033077, -0.0043777, -0.0072325, -0.014856, -0.035212, -0.089565, -0.23470", \
                        "-0.0033081, -0.0043780, -0.0072333, -0.014856, -0.035212, -0.089566, -0.23470", \
                        "-0.0033081, -0.0043785, -0.0072333, -0.014856, -0.035212, -0.089566, -0.23470", \
                        "-0.0033080, -0.0043784, -0.0072333, -0.014856, -0.035212, -0.089566, -0.23470", \
                        "-0.0033069, -0.0043780, -0.0072336, -0.014856, -0.035212, -0.089566, -0.23471", \
                        "-0.0033095, -0.0043786, -0.0072330, -0.014856, -0.035212, -0.089566, -0.23471", \
                        "-0.0033100, -0.0043792, -0.0072337, -0.014857, -0.035212, -0.089566, -0.23471");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0020301, 0.00096085, -0.0018938, -0.0095166, -0.029871, -0.084227, -0.22937", \
                        "0.0020302, 0.00096119, -0.0018935, -0.0095160, -0.029871, -0.084227, -0.22937", \
                        "0.0020303, 0.00096135, -0.0018932, -0.0095160, -0.029871, -0.084227, -0.22937", \
                        "0.0020307, 0.00096144, -0.0018930, -0.0095159, -0.029871, -0.084226, -0.22937", \
                        "0.0020303, 0.00096160, -0.0018934, -0.0095159, -0.029871, -0.084226, -0.22937", \
                        "0.0020298, 0.00096084, -0.0018931, -0.0095159, -0.029871, -0.084226, -0.22937", \
                        "0.0020317, 0.00096152, -0.0018934, -0.0095158, -0.029871, -0.084226, -0.22937");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN&!H";
                sdf_cond : "CIN == 1'b0 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037130, 0.046584, 0.072550, 0.14331, 0.33368, 0.84281, 2.2029", \
                        "0.039273, 0.047829, 0.072388, 0.14177, 0.33128, 0.84007, 2.2000", \
                        "0.051013, 0.057745, 0.078165, 0.14197, 0.32752, 0.83439, 2.1936", \
                        "0.083011, 0.090541, 0.10759, 0.15805, 0.32738, 0.82481, 2.1800", \
                        "0.14223, 0.15431, 0.17981, 0.23027, 0.36334, 0.82117, 2.1561", \
                        "0.25047, 0.27063, 0.31228, 0.38994, 0.52874, 0.89285, 2.1387", \
                        "0.43341, 0.47295, 0.54991, 0.68208, 0.89781, 1.2595, 2.2707");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022466, 0.027333, 0.040328, 0.075058, 0.16787, 0.41576, 1.0779", \
                        "0.027526, 0.032227, 0.044943, 0.079375, 0.17200, 0.41979, 1.0819", \
                        "0.040761, 0.045273, 0.057107, 0.090336, 0.18203, 0.42932, 1.0911", \
                        "0.065526, 0.072334, 0.087473, 0.11929, 0.20731, 0.45223, 1.1130", \
                        "0.10838, 0.11884, 0.14186, 0.18757, 0.27408, 0.50992, 1.1655", \
                        "0.18472, 0.20122, 0.23658, 0.30567, 0.43152, 0.66164, 1.2963", \
                        "0.31757, 0.34594, 0.40455, 0.51382, 0.70497, 1.0317, 1.6385");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081695, 0.10217, 0.15886, 0.31310, 0.72593, 1.8285, 4.7735", \
                        "0.089387, 0.10857, 0.16144, 0.31303, 0.72592, 1.8286, 4.7735", \
                        "0.11488, 0.13215, 0.18105, 0.32062, 0.72585, 1.8286, 4.7734", \
                        "0.18564, 0.20049, 0.24338, 0.36926, 0.74115, 1.8286, 4.7735", \
                        "0.35926, 0.37221, 0.40940, 0.51861, 0.85231, 1.8532, 4.7735", \
                        "0.74542, 0.76606, 0.81070, 0.90690, 1.1958, 2.0957, 4.8046", \
                        "1.5865, 1.6167, 1.6883, 1.8287, 2.0902, 2.8702, 5.3160");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026195, 0.032970, 0.051232, 0.10033, 0.23167, 0.58262, 1.5197", \
                        "0.027272, 0.033492, 0.051269, 0.10036, 0.23167, 0.58247, 1.5197", \
                        "0.038371, 0.041820, 0.055035, 0.10049, 0.23165, 0.58253, 1.5200", \
                        "0.095768, 0.090275, 0.085182, 0.11283, 0.23189, 0.58266, 1.5201", \
                        "0.24498, 0.24059, 0.22741, 0.19491, 0.26028, 0.58277, 1.5200", \
                        "0.60248, 0.59223, 0.57295, 0.53831, 0.44883, 0.63749, 1.5200", \
                        "1.4489, 1.4367, 1.4052, 1.3385, 1.2406, 1.0332, 1.6123");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "CIN&!H";
                sdf_cond : "CIN == 1'b1 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037131, 0.046590, 0.072566, 0.14331, 0.33369, 0.84279, 2.2029", \
                        "0.039275, 0.047825, 0.072391, 0.14178, 0.33132, 0.84006, 2.2000", \
                        "0.051018, 0.057743, 0.078172, 0.14197, 0.32749, 0.83437, 2.1936", \
                        "0.083008, 0.090567, 0.10760, 0.15805, 0.32739, 0.82480, 2.1800", \
                        "0.14222, 0.15428, 0.17977, 0.23027, 0.36336, 0.82119, 2.1561", \
                        "0.25048, 0.27062, 0.31230, 0.38996, 0.52871, 0.89286, 2.1387", \
                        "0.43343, 0.47295, 0.54991, 0.68210, 0.89795, 1.2595, 2.2707");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022470, 0.027333, 0.040323, 0.075055, 0.16789, 0.41576, 1.0779", \
                        "0.027531, 0.032229, 0.044942, 0.079369, 0.17200, 0.41976, 1.0818", \
                        "0.040760, 0.045274, 0.057109, 0.090332, 0.18202, 0.42932, 1.0912", \
                        "0.065526, 0.072334, 0.087473, 0.11929, 0.20728, 0.45226, 1.1130", \
                        "0.10838, 0.11884, 0.14186, 0.18758, 0.27409, 0.50995, 1.1655", \
                        "0.18472, 0.20122, 0.23658, 0.30567, 0.43152, 0.66164, 1.2963", \
                        "0.31757, 0.34595, 0.40456, 0.51382, 0.70496, 1.0317, 1.6385");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081729, 0.10218, 0.15867, 0.31306, 0.72593, 1.8287, 4.7734", \
                        "0.089421, 0.10840, 0.16149, 0.31312, 0.72593, 1.8286, 4.7734", \
                        "0.11486, 0.13214, 0.18111, 0.32063, 0.72595, 1.8287, 4.7735", \
                        "0.18563, 0.20050, 0.24338, 0.36932, 0.74117, 1.8286, 4.7735", \
                        "0.35926, 0.37221, 0.40930, 0.51861, 0.85235, 1.8532, 4.7735", \
                        "0.74543, 0.76606, 0.81070, 0.90688, 1.1958, 2.0957, 4.8046", \
                        "1.5865, 1.6167, 1.6883, 1.8287, 2.0903, 2.8702, 5.3158");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026191, 0.032947, 0.051220, 0.10033, 0.23167, 0.58248, 1.5199", \
                        "0.027255, 0.033500, 0.051274, 0.10035, 0.23167, 0.58274, 1.5200", \
                        "0.038384, 0.041822, 0.055032, 0.10049, 0.23165, 0.58239, 1.5198", \
                        "0.095770, 0.090277, 0.085182, 0.11282, 0.23188, 0.58271, 1.5196", \
                        "0.24499, 0.24060, 0.22741, 0.19491, 0.26028, 0.58271, 1.5200", \
                        "0.60248, 0.59223, 0.57296, 0.53831, 0.44883, 0.63749, 1.5200", \
                        "1.4489, 1.4367, 1.4052, 1.3385, 1.2406, 1.0331, 1.6123");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036089, 0.045445, 0.071190, 0.14137, 0.33019, 0.83516, 2.1842", \
                        "0.038214, 0.046683, 0.071038, 0.13985, 0.32784, 0.83244, 2.1813", \
                        "0.049909, 0.056594, 0.076838, 0.14008, 0.32410, 0.82685, 2.1750", \
                        "0.081303, 0.089153, 0.10631, 0.15629, 0.32414, 0.81744, 2.1616", \
                        "0.14059, 0.15201, 0.17793, 0.22861, 0.36051, 0.81423, 2.1380", \
                        "0.24671, 0.26695, 0.30961, 0.38791, 0.52639, 0.88701, 2.1216", \
                        "0.42437, 0.46664, 0.54526, 0.67909, 0.89494, 1.2553, 2.2563");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022133, 0.026994, 0.039963, 0.074654, 0.16739, 0.41507, 1.0766", \
                        "0.027187, 0.031889, 0.044576, 0.078968, 0.17149, 0.41904, 1.0806", \
                        "0.040346, 0.044907, 0.056754, 0.089924, 0.18151, 0.42858, 1.0898", \
                        "0.064998, 0.071900, 0.087143, 0.11890, 0.20677, 0.45149, 1.1117", \
                        "0.10765, 0.11806, 0.14110, 0.18708, 0.27362, 0.50920, 1.1642", \
                        "0.18331, 0.19971, 0.23547, 0.30515, 0.43123, 0.66092, 1.2950", \
                        "0.31575, 0.34412, 0.40367, 0.51316, 0.70395, 1.0308, 1.6372");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081258, 0.10128, 0.15700, 0.30980, 0.71827, 1.8094, 4.7237", \
                        "0.088193, 0.10720, 0.15983, 0.30982, 0.71827, 1.8095, 4.7236", \
                        "0.11337, 0.13062, 0.17917, 0.31738, 0.71823, 1.8095, 4.7237", \
                        "0.18392, 0.19911, 0.24130, 0.36578, 0.73370, 1.8094, 4.7238", \
                        "0.35788, 0.37071, 0.40749, 0.51513, 0.84488, 1.8343, 4.7238", \
                        "0.74341, 0.76421, 0.80867, 0.90387, 1.1888, 2.0778, 4.7551", \
                        "1.5844, 1.6144, 1.6857, 1.8256, 2.0841, 2.8537, 5.2684");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026406, 0.033045, 0.051263, 0.10032, 0.23156, 0.58193, 1.5185", \
                        "0.027667, 0.033760, 0.051368, 0.10036, 0.23153, 0.58214, 1.5186", \
                        "0.039197, 0.042322, 0.055457, 0.10054, 0.23154, 0.58200, 1.5185", \
                        "0.097472, 0.092336, 0.086292, 0.11312, 0.23184, 0.58213, 1.5181", \
                        "0.24654, 0.24206, 0.22936, 0.19659, 0.26061, 0.58226, 1.5182", \
                        "0.60382, 0.59363, 0.57463, 0.54049, 0.45048, 0.63746, 1.5185", \
                        "1.4503, 1.4382, 1.4069, 1.3406, 1.2441, 1.0349, 1.6108");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0036976, -0.0047665, -0.0076218, -0.015246, -0.035601, -0.089954, -0.23509", \
                        "-0.0036978, -0.0047675, -0.0076227, -0.015246, -0.035602, -0.089955, -0.23509", \
                        "-0.0036975, -0.0047679, -0.0076231, -0.015246, -0.035602, -0.089956, -0.23509", \
                        "-0.0036980, -0.0047684, -0.0076234, -0.015247, -0.035602, -0.089956, -0.23510", \
                        "-0.0036966, -0.0047682, -0.0076236, -0.015246, -0.035602, -0.089956, -0.23510", \
                        "-0.0036992, -0.0047689, -0.0076232, -0.015247, -0.035602, -0.089957, -0.23510", \
                        "-0.0037004, -0.0047695, -0.0076240, -0.015247, -0.035602, -0.089956, -0.23510");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0024200, 0.0013497, -0.0015049, -0.0091268, -0.029481, -0.083838, -0.22898", \
                        "0.0024204, 0.0013507, -0.0015038, -0.0091265, -0.029481, -0.083837, -0.22898", \
                        "0.0024203, 0.0013512, -0.0015035, -0.0091262, -0.029481, -0.083837, -0.22898", \
                        "0.0024208, 0.0013518, -0.0015032, -0.0091256, -0.029481, -0.083836, -0.22898", \
                        "0.0024202, 0.0013515, -0.0015032, -0.0091256, -0.029481, -0.083836, -0.22898", \
                        "0.0024198, 0.0013512, -0.0015031, -0.0091258, -0.029481, -0.083836, -0.22898", \
                        "0.0024216, 0.0013516, -0.0015029, -0.0091257, -0.029481, -0.083836, -0.22898");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&H";
                sdf_cond : "A == 1'b0 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036083, 0.045445, 0.071181, 0.14137, 0.33019, 0.83516, 2.1842", \
                        "0.038212, 0.046675, 0.071034, 0.13985, 0.32784, 0.83244, 2.1813", \
                        "0.049905, 0.056589, 0.076833, 0.14008, 0.32410, 0.82685, 2.1750", \
                        "0.081303, 0.089153, 0.10631, 0.15629, 0.32414, 0.81742, 2.1616", \
                        "0.14052, 0.15201, 0.17793, 0.22861, 0.36051, 0.81423, 2.1380", \
                        "0.24671, 0.26695, 0.30961, 0.38789, 0.52639, 0.88701, 2.1216", \
                        "0.42437, 0.46663, 0.54526, 0.67909, 0.89491, 1.2553, 2.2563");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022132, 0.026994, 0.039963, 0.074654, 0.16739, 0.41507, 1.0766", \
                        "0.027183, 0.031888, 0.044576, 0.078968, 0.17148, 0.41904, 1.0805", \
                        "0.040345, 0.044907, 0.056754, 0.089924, 0.18151, 0.42858, 1.0898", \
                        "0.064998, 0.071900, 0.087143, 0.11890, 0.20677, 0.45149, 1.1117", \
                        "0.10765, 0.11805, 0.14110, 0.18708, 0.27362, 0.50920, 1.1642", \
                        "0.18331, 0.19971, 0.23546, 0.30514, 0.43122, 0.66092, 1.2950", \
                        "0.31575, 0.34412, 0.40367, 0.51316, 0.70395, 1.0308, 1.6372");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081258, 0.10128, 0.15698, 0.30978, 0.71818, 1.8094, 4.7236", \
                        "0.088193, 0.10718, 0.15983, 0.30982, 0.71823, 1.8095, 4.7236", \
                        "0.11337, 0.13062, 0.17917, 0.31738, 0.71822, 1.8094, 4.7237", \
                        "0.18387, 0.19911, 0.24130, 0.36575, 0.73370, 1.8094, 4.7238", \
                        "0.35788, 0.37071, 0.40749, 0.51504, 0.84488, 1.8343, 4.7238", \
                        "0.74341, 0.76421, 0.80867, 0.90387, 1.1888, 2.0777, 4.7551", \
                        "1.5844, 1.6144, 1.6857, 1.8256, 2.0841, 2.8537, 5.2684");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026406, 0.033042, 0.051263, 0.10030, 0.23156, 0.58193, 1.5182", \
                        "0.027667, 0.033760, 0.051368, 0.10036, 0.23153, 0.58211, 1.5186", \
                        "0.039195, 0.042314, 0.055457, 0.10054, 0.23154, 0.58200, 1.5185", \
                        "0.097467, 0.092331, 0.086282, 0.11312, 0.23178, 0.58213, 1.5181", \
                        "0.24653, 0.24205, 0.22936, 0.19659, 0.26061, 0.58226, 1.5181", \
                        "0.60381, 0.59363, 0.57463, 0.54048, 0.45046, 0.63746, 1.5184", \
                        "1.4503, 1.4382, 1.4069, 1.3406, 1.2441, 1.0349, 1.6108");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A&H";
                sdf_cond : "A == 1'b1 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036089, 0.045433, 0.071190, 0.14137, 0.33014, 0.83516, 2.1842", \
                        "0.038214, 0.046683, 0.071038, 0.13984, 0.32782, 0.83242, 2.1813", \
                        "0.049909, 0.056594, 0.076838, 0.14008, 0.32410, 0.82684, 2.1749", \
                        "0.081276, 0.089023, 0.10631, 0.15629, 0.32414, 0.81744, 2.1616", \
                        "0.14059, 0.15199, 0.17791, 0.22860, 0.36049, 0.81421, 2.1380", \
                        "0.24668, 0.26694, 0.30959, 0.38791, 0.52639, 0.88696, 2.1216", \
                        "0.42437, 0.46664, 0.54526, 0.67907, 0.89494, 1.2553, 2.2563");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022133, 0.026992, 0.039957, 0.074647, 0.16738, 0.41505, 1.0765", \
                        "0.027187, 0.031889, 0.044573, 0.078965, 0.17149, 0.41903, 1.0806", \
                        "0.040346, 0.044907, 0.056754, 0.089922, 0.18148, 0.42857, 1.0898", \
                        "0.064998, 0.071898, 0.087138, 0.11889, 0.20677, 0.45149, 1.1117", \
                        "0.10765, 0.11806, 0.14110, 0.18708, 0.27362, 0.50920, 1.1642", \
                        "0.18330, 0.19971, 0.23547, 0.30515, 0.43123, 0.66092, 1.2949", \
                        "0.31575, 0.34412, 0.40367, 0.51316, 0.70395, 1.0308, 1.6372");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081198, 0.10110, 0.15700, 0.30980, 0.71827, 1.8094, 4.7237", \
                        "0.088177, 0.10720, 0.15981, 0.30974, 0.71827, 1.8095, 4.7236", \
                        "0.11336, 0.13059, 0.17916, 0.31738, 0.71823, 1.8095, 4.7235", \
                        "0.18392, 0.19903, 0.24120, 0.36578, 0.73367, 1.8094, 4.7235", \
                        "0.35787, 0.37071, 0.40741, 0.51513, 0.84486, 1.8342, 4.7237", \
                        "0.74340, 0.76421, 0.80867, 0.90387, 1.1888, 2.0778, 4.7551", \
                        "1.5844, 1.6144, 1.6857, 1.8256, 2.0841, 2.8536, 5.2682");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026400, 0.033045, 0.051257, 0.10032, 0.23156, 0.58192, 1.5185", \
                        "0.027659, 0.033760, 0.051367, 0.10030, 0.23153, 0.58214, 1.5186", \
                        "0.039197, 0.042322, 0.055455, 0.10053, 0.23153, 0.58199, 1.5184", \
                        "0.097472, 0.092336, 0.086292, 0.11310, 0.23184, 0.58213, 1.5181", \
                        "0.24654, 0.24206, 0.22936, 0.19659, 0.26061, 0.58224, 1.5182", \
                        "0.60382, 0.59363, 0.57463, 0.54049, 0.45048, 0.63745, 1.5185", \
                        "1.4503, 1.4382, 1.4069, 1.3406, 1.2441, 1.0349, 1.6108");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043210, 0.053156, 0.079686, 0.15099, 0.34172, 0.85100, 2.2112", \
                        "0.049774, 0.059601, 0.085994, 0.15727, 0.34794, 0.85722, 2.2174", \
                        "0.066904, 0.076217, 0.10188, 0.17236, 0.36255, 0.87157, 2.2317", \
                        "0.10977, 0.11861, 0.14241, 0.20987, 0.39758, 0.90536, 2.2649", \
                        "0.19702, 0.21130, 0.24073, 0.30510, 0.48423, 0.98589, 2.3425", \
                        "0.35170, 0.37818, 0.43285, 0.52893, 0.70368, 1.1842, 2.5272", \
                        "0.62834, 0.67567, 0.77431, 0.95060, 1.2194, 1.6855, 2.9792");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025240, 0.030217, 0.043383, 0.078266, 0.17122, 0.41916, 1.0813", \
                        "0.031448, 0.036426, 0.049584, 0.084454, 0.17737, 0.42531, 1.0875", \
                        "0.045778, 0.050880, 0.064099, 0.098886, 0.19171, 0.43951, 1.1017", \
                        "0.071945, 0.079764, 0.096554, 0.13244, 0.22509, 0.47266, 1.1345", \
                        "0.11166, 0.12470, 0.15235, 0.20469, 0.30241, 0.54958, 1.2108", \
                        "0.17033, 0.19163, 0.23757, 0.32328, 0.46861, 0.72806, 1.3879", \
                        "0.24531, 0.28261, 0.36114, 0.50420, 0.74181, 1.1183, 1.7994");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079551, 0.10085, 0.15872, 0.31312, 0.72593, 1.8287, 4.7736", \
                        "0.079551, 0.10079, 0.15871, 0.31314, 0.72593, 1.8286, 4.7737", \
                        "0.081881, 0.10230, 0.15875, 0.31312, 0.72591, 1.8287, 4.7738", \
                        "0.096871, 0.11544, 0.16691, 0.31406, 0.72597, 1.8285, 4.7735", \
                        "0.13796, 0.15562, 0.20369, 0.33715, 0.72795, 1.8286, 4.7735", \
                        "0.22692, 0.24907, 0.29917, 0.42560, 0.78115, 1.8310, 4.7734", \
                        "0.38827, 0.42241, 0.49846, 0.64798, 0.98411, 1.9403, 4.7744");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026009, 0.032843, 0.051199, 0.10033, 0.23168, 0.58244, 1.5199", \
                        "0.025940, 0.032795, 0.051217, 0.10036, 0.23169, 0.58240, 1.5199", \
                        "0.028896, 0.034752, 0.051635, 0.10036, 0.23167, 0.58271, 1.5196", \
                        "0.042249, 0.047426, 0.060569, 0.10292, 0.23170, 0.58248, 1.5196", \
                        "0.069722, 0.076757, 0.093392, 0.12845, 0.23824, 0.58265, 1.5194", \
                        "0.12099, 0.13174, 0.15538, 0.20378, 0.29733, 0.59423, 1.5201", \
                        "0.21969, 0.23644, 0.27198, 0.34227, 0.47315, 0.72205, 1.5356");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0021769, -0.0032469, -0.0061020, -0.013725, -0.034080, -0.088435, -0.23357", \
                        "-0.0021769, -0.0032468, -0.0061020, -0.013725, -0.034080, -0.088435, -0.23357", \
                        "-0.0021771, -0.0032468, -0.0061022, -0.013725, -0.034080, -0.088434, -0.23357", \
                        "-0.0021768, -0.0032468, -0.0061018, -0.013725, -0.034080, -0.088435, -0.23357", \
                        "-0.0021758, -0.0032465, -0.0061017, -0.013725, -0.034080, -0.088435, -0.23357", \
                        "-0.0021776, -0.0032467, -0.0061017, -0.013725, -0.034080, -0.088435, -0.23357", \
                        "-0.0021771, -0.0032462, -0.0061019, -0.013725, -0.034080, -0.088435, -0.23357");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00091639, -0.00015261, -0.0030072, -0.010630, -0.030985, -0.085340, -0.23049", \
                        "0.00091634, -0.00015267, -0.0030073, -0.010630, -0.030985, -0.085341, -0.23049", \
                        "0.00091636, -0.00015268, -0.0030073, -0.010630, -0.030985, -0.085341, -0.23049", \
                        "0.00091709, -0.00015213, -0.0030068, -0.010629, -0.030985, -0.085340, -0.23049", \
                        "0.00091419, -0.00015254, -0.0030072, -0.010629, -0.030985, -0.085340, -0.23049", \
                        "0.00091668, -0.00015270, -0.0030071, -0.010630, -0.030985, -0.085340, -0.23049", \
                        "0.00091658, -0.00015200, -0.0030071, -0.010630, -0.030986, -0.085341, -0.23049");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&CIN";
                sdf_cond : "A == 1'b0 && CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043210, 0.053156, 0.079686, 0.15056, 0.33977, 0.84490, 2.1940", \
                        "0.049774, 0.059601, 0.085994, 0.15679, 0.34596, 0.85112, 2.2002", \
                        "0.066904, 0.076217, 0.10179, 0.17179, 0.36052, 0.86551, 2.2146", \
                        "0.10977, 0.11861, 0.14233, 0.20920, 0.39550, 0.89924, 2.2478", \
                        "0.19702, 0.21130, 0.24073, 0.30446, 0.48210, 0.97973, 2.3254", \
                        "0.35170, 0.37818, 0.43285, 0.52843, 0.70156, 1.1781, 2.5101", \
                        "0.62834, 0.67567, 0.77431, 0.94959, 1.2171, 1.6794, 2.9622");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025240, 0.030217, 0.043383, 0.078266, 0.17122, 0.41916, 1.0813", \
                        "0.031448, 0.036426, 0.049584, 0.084454, 0.17737, 0.42531, 1.0875", \
                        "0.045778, 0.050880, 0.064099, 0.098886, 0.19171, 0.43951, 1.1017", \
                        "0.071945, 0.079764, 0.096554, 0.13244, 0.22509, 0.47266, 1.1345", \
                        "0.11166, 0.12470, 0.15235, 0.20469, 0.30241, 0.54958, 1.2108", \
                        "0.17033, 0.19163, 0.23757, 0.32328, 0.46861, 0.72806, 1.3879", \
                        "0.24531, 0.28261, 0.36114, 0.50420, 0.74181, 1.1183, 1.7994");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078426, 0.099630, 0.15682, 0.30980, 0.71820, 1.8095, 4.7235", \
                        "0.078341, 0.099860, 0.15682, 0.30979, 0.71829, 1.8094, 4.7237", \
                        "0.081272, 0.10114, 0.15681, 0.30976, 0.71821, 1.8094, 4.7235", \
                        "0.096023, 0.11432, 0.16504, 0.31061, 0.71826, 1.8094, 4.7237", \
                        "0.13763, 0.15463, 0.20214, 0.33381, 0.72040, 1.8094, 4.7235", \
                        "0.22605, 0.24813, 0.29788, 0.42241, 0.77359, 1.8119, 4.7235", \
                        "0.38674, 0.42066, 0.49644, 0.64494, 0.97680, 1.9215, 4.7243");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026009, 0.032796, 0.051199, 0.10033, 0.23168, 0.58244, 1.5199", \
                        "0.025940, 0.032795, 0.051176, 0.10033, 0.23169, 0.58240, 1.5199", \
                        "0.028591, 0.034566, 0.051554, 0.10036, 0.23167, 0.58271, 1.5196", \
                        "0.041622, 0.046939, 0.060334, 0.10281, 0.23170, 0.58248, 1.5196", \
                        "0.068885, 0.076058, 0.092493, 0.12805, 0.23824, 0.58265, 1.5194", \
                        "0.12006, 0.13034, 0.15453, 0.20306, 0.29727, 0.59423, 1.5201", \
                        "0.21831, 0.23493, 0.27070, 0.34139, 0.47257, 0.72203, 1.5356");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!CIN";
                sdf_cond : "A == 1'b1 && CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042935, 0.052917, 0.079598, 0.15099, 0.34172, 0.85100, 2.2112", \
                        "0.049576, 0.059449, 0.085981, 0.15727, 0.34794, 0.85722, 2.2174", \
                        "0.066741, 0.076131, 0.10188, 0.17236, 0.36255, 0.87157, 2.2317", \
                        "0.10940, 0.11841, 0.14241, 0.20987, 0.39758, 0.90536, 2.2649", \
                        "0.19629, 0.21082, 0.24058, 0.30510, 0.48423, 0.98589, 2.3425", \
                        "0.35079, 0.37755, 0.43269, 0.52893, 0.70368, 1.1842, 2.5272", \
                        "0.62700, 0.67473, 0.77413, 0.95060, 1.2194, 1.6855, 2.9792");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024378, 0.029341, 0.042477, 0.077331, 0.17015, 0.41790, 1.0794", \
                        "0.030618, 0.035579, 0.048699, 0.083530, 0.17632, 0.42407, 1.0856", \
                        "0.044902, 0.050002, 0.063220, 0.097983, 0.19071, 0.43831, 1.0998", \
                        "0.070813, 0.078754, 0.095595, 0.13150, 0.22406, 0.47143, 1.1327", \
                        "0.11032, 0.12343, 0.15119, 0.20359, 0.30144, 0.54837, 1.2089", \
                        "0.16871, 0.19021, 0.23621, 0.32191, 0.46728, 0.72679, 1.3861", \
                        "0.24338, 0.28079, 0.35939, 0.50263, 0.74029, 1.1169, 1.7976");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079551, 0.10085, 0.15872, 0.31312, 0.72593, 1.8287, 4.7736", \
                        "0.079551, 0.10079, 0.15871, 0.31314, 0.72593, 1.8286, 4.7737", \
                        "0.081881, 0.10230, 0.15875, 0.31312, 0.72591, 1.8287, 4.7738", \
                        "0.096871, 0.11544, 0.16691, 0.31406, 0.72597, 1.8285, 4.7735", \
                        "0.13796, 0.15562, 0.20369, 0.33715, 0.72795, 1.8286, 4.7735", \
                        "0.22692, 0.24907, 0.29917, 0.42560, 0.78115, 1.8310, 4.7734", \
                        "0.38827, 0.42241, 0.49846, 0.64798, 0.98411, 1.9403, 4.7744");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026006, 0.032843, 0.051174, 0.10032, 0.23156, 0.58196, 1.5185", \
                        "0.025897, 0.032785, 0.051217, 0.10036, 0.23155, 0.58205, 1.5186", \
                        "0.028896, 0.034752, 0.051635, 0.10035, 0.23154, 0.58205, 1.5187", \
                        "0.042249, 0.047426, 0.060569, 0.10292, 0.23159, 0.58200, 1.5181", \
                        "0.069722, 0.076757, 0.093392, 0.12845, 0.23810, 0.58208, 1.5183", \
                        "0.12099, 0.13174, 0.15538, 0.20378, 0.29733, 0.59383, 1.5184", \
                        "0.21969, 0.23644, 0.27198, 0.34227, 0.47315, 0.72205, 1.5343");
                }
            }
        }
    }
}
