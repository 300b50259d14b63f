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
            value : 0.0031054;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.0082259;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : 0.000000044409;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : 0.000000044409;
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
            capacitance : 0.0041950;
            rise_capacitance : 0.0041944;
            fall_capacitance : 0.0041956;
            max_transition : 0.50647;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0043129;
            rise_capacitance : 0.0043129;
            fall_capacitance : 0.0043128;
            max_transition : 0.50657;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0018690;
            rise_capacitance : 0.0018691;
            fall_capacitance : 0.0018688;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0019315;
            rise_capacitance : 0.0019307;
            fall_capacitance : 0.0019323;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.050555;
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
                    values ("0.027887, 0.036654, 0.060757, 0.12619, 0.30189, 0.77152, 2.0260", \
                        "0.031043, 0.038651, 0.060956, 0.12476, 0.29949, 0.76875, 2.0230", \
                        "0.044798, 0.050477, 0.068266, 0.12574, 0.29600, 0.76311, 2.0166", \
                        "0.075113, 0.083433, 0.10019, 0.14465, 0.29756, 0.75413, 2.0032", \
                        "0.13116, 0.14454, 0.17049, 0.22028, 0.33916, 0.75387, 1.9803", \
                        "0.23241, 0.25492, 0.29897, 0.37757, 0.51194, 0.83795, 1.9699", \
                        "0.39660, 0.44430, 0.52966, 0.66589, 0.87830, 1.2243, 2.1290");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017813, 0.022292, 0.034372, 0.066843, 0.15377, 0.38592, 1.0060", \
                        "0.023212, 0.027443, 0.039138, 0.071223, 0.15786, 0.38992, 1.0100", \
                        "0.036228, 0.040938, 0.051755, 0.082387, 0.16797, 0.39943, 1.0192", \
                        "0.058950, 0.066114, 0.081585, 0.11211, 0.19362, 0.42243, 1.0409", \
                        "0.098854, 0.10988, 0.13342, 0.17905, 0.26179, 0.48066, 1.0934", \
                        "0.17013, 0.18762, 0.22500, 0.29432, 0.41755, 0.63517, 1.2253", \
                        "0.29268, 0.32438, 0.38790, 0.49886, 0.68666, 1.0032, 1.5733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060210, 0.078573, 0.13074, 0.27161, 0.64733, 1.6512, 4.3317", \
                        "0.069568, 0.086632, 0.13424, 0.27164, 0.64744, 1.6512, 4.3318", \
                        "0.097924, 0.11292, 0.15609, 0.28129, 0.64737, 1.6511, 4.3317", \
                        "0.17100, 0.18440, 0.22190, 0.33387, 0.66718, 1.6512, 4.3316", \
                        "0.34567, 0.35883, 0.39153, 0.48848, 0.78624, 1.6845, 4.3320", \
                        "0.72394, 0.74617, 0.79270, 0.88229, 1.1409, 1.9457, 4.3781", \
                        "1.5597, 1.5887, 1.6609, 1.8021, 2.0463, 2.7463, 4.9351");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019335, 0.025692, 0.042793, 0.088531, 0.21069, 0.53696, 1.4083", \
                        "0.021474, 0.026801, 0.042832, 0.088541, 0.21066, 0.53699, 1.4083", \
                        "0.036497, 0.037711, 0.048186, 0.088849, 0.21072, 0.53690, 1.4082", \
                        "0.10001, 0.095273, 0.084382, 0.10407, 0.21136, 0.53694, 1.4080", \
                        "0.25019, 0.24526, 0.23405, 0.19831, 0.24472, 0.53735, 1.4084", \
                        "0.61309, 0.60267, 0.58102, 0.54847, 0.45494, 0.60204, 1.4085", \
                        "1.4605, 1.4490, 1.4193, 1.3526, 1.2612, 1.0362, 1.5211");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0033083, -0.0043772, -0.0072322, -0.014856, -0.035211, -0.089565, -0.23471", \
                        "-0.0033086, -0.0043779, -0.0072327, -0.014856, -0.035212, -0.089566, -0.23471", \
                        "-0.0033092, -0.0043785, -0.0072329, -0.014857, -0.035212, -0.089566, -0.23471", \
                        "-0.0033097, -0.0043786, -0.0072335, -0.014856, -0.035212, -0.089567, -0.23471", \
                        "-0.0033076, -0.0043787, -0.0072336, -0.014856, -0.035212, -0.089567, -0.23471", \
                        "-0.0033099, -0.0043780, -0.0072330, -0.014856, -0.035212, -0.089567, -0.23471", \
                        "-0.0033102, -0.0043793, -0.0072334, -0.014857, -0.035212, -0.089567, -0.23471");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0020297, 0.00095700, -0.0018946, -0.0095175, -0.029872, -0.084226, -0.22938", \
                        "0.0020358, 0.00096020, -0.0018952, -0.0095164, -0.029871, -0.084228, -0.22938", \
                        "0.0020303, 0.00096144, -0.0018931, -0.0095159, -0.029872, -0.084226, -0.22937", \
                        "0.0020310, 0.00096175, -0.0018927, -0.0095160, -0.029871, -0.084227, -0.22938", \
                        "0.0020292, 0.00096133, -0.0018931, -0.0095159, -0.029871, -0.084226, -0.22937", \
                        "0.0020304, 0.00096055, -0.0018932, -0.0095160, -0.029871, -0.084227, -0.22938", \
                        "0.0020303, 0.00096154, -0.0018932, -0.0095159, -0.029871, -0.084226, -0.22937");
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
                    values ("0.027886, 0.036654, 0.060757, 0.12619, 0.30189, 0.77152, 2.0260", \
                        "0.031043, 0.038650, 0.060955, 0.12476, 0.29949, 0.76875, 2.0230", \
                        "0.044797, 0.050476, 0.068266, 0.12574, 0.29600, 0.76311, 2.0166", \
                        "0.075113, 0.083433, 0.10019, 0.14465, 0.29756, 0.75413, 2.0032", \
                        "0.13116, 0.14454, 0.17049, 0.22028, 0.33916, 0.75387, 1.9803", \
                        "0.23241, 0.25492, 0.29897, 0.37757, 0.51194, 0.83795, 1.9699", \
                        "0.39660, 0.44430, 0.52966, 0.66589, 0.87830, 1.2243, 2.1290");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017813, 0.022292, 0.034372, 0.066843, 0.15377, 0.38592, 1.0060", \
                        "0.023212, 0.027443, 0.039138, 0.071223, 0.15786, 0.38992, 1.0100", \
                        "0.036228, 0.040938, 0.051755, 0.082387, 0.16797, 0.39943, 1.0192", \
                        "0.058950, 0.066114, 0.081585, 0.11211, 0.19362, 0.42243, 1.0409", \
                        "0.098854, 0.10988, 0.13342, 0.17905, 0.26179, 0.48066, 1.0934", \
                        "0.17013, 0.18762, 0.22500, 0.29432, 0.41755, 0.63517, 1.2253", \
                        "0.29268, 0.32438, 0.38790, 0.49886, 0.68666, 1.0032, 1.5733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060210, 0.078573, 0.13074, 0.27160, 0.64733, 1.6512, 4.3317", \
                        "0.069568, 0.086631, 0.13424, 0.27164, 0.64744, 1.6512, 4.3318", \
                        "0.097924, 0.11292, 0.15609, 0.28129, 0.64737, 1.6511, 4.3317", \
                        "0.17100, 0.18440, 0.22190, 0.33387, 0.66718, 1.6512, 4.3316", \
                        "0.34567, 0.35883, 0.39153, 0.48848, 0.78624, 1.6845, 4.3320", \
                        "0.72394, 0.74617, 0.79270, 0.88229, 1.1409, 1.9457, 4.3781", \
                        "1.5597, 1.5887, 1.6609, 1.8021, 2.0463, 2.7463, 4.9351");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019335, 0.025692, 0.042793, 0.088531, 0.21069, 0.53696, 1.4083", \
                        "0.021474, 0.026800, 0.042832, 0.088541, 0.21066, 0.53699, 1.4083", \
                        "0.036496, 0.037710, 0.048186, 0.088849, 0.21072, 0.53690, 1.4082", \
                        "0.10001, 0.095270, 0.084380, 0.10407, 0.21136, 0.53694, 1.4080", \
                        "0.25019, 0.24525, 0.23405, 0.19830, 0.24472, 0.53735, 1.4084", \
                        "0.61308, 0.60267, 0.58102, 0.54846, 0.45494, 0.60204, 1.4085", \
                        "1.4605, 1.4490, 1.4193, 1.3526, 1.2612, 1.0362, 1.5211");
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
                    values ("0.027887, 0.036654, 0.060757, 0.12619, 0.30189, 0.77152, 2.0260", \
                        "0.031042, 0.038651, 0.060956, 0.12476, 0.29949, 0.76875, 2.0230", \
                        "0.044798, 0.050477, 0.068266, 0.12574, 0.29600, 0.76311, 2.0166", \
                        "0.075113, 0.083432, 0.10019, 0.14464, 0.29756, 0.75413, 2.0032", \
                        "0.13116, 0.14454, 0.17049, 0.22027, 0.33916, 0.75387, 1.9803", \
                        "0.23241, 0.25492, 0.29897, 0.37757, 0.51194, 0.83795, 1.9699", \
                        "0.39660, 0.44430, 0.52966, 0.66589, 0.87830, 1.2243, 2.1290");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017812, 0.022292, 0.034372, 0.066843, 0.15377, 0.38592, 1.0060", \
                        "0.023212, 0.027443, 0.039138, 0.071223, 0.15786, 0.38991, 1.0100", \
                        "0.036227, 0.040937, 0.051755, 0.082386, 0.16797, 0.39942, 1.0192", \
                        "0.058950, 0.066114, 0.081584, 0.11211, 0.19362, 0.42243, 1.0409", \
                        "0.098854, 0.10988, 0.13342, 0.17905, 0.26179, 0.48066, 1.0934", \
                        "0.17013, 0.18762, 0.22500, 0.29432, 0.41755, 0.63517, 1.2253", \
                        "0.29268, 0.32438, 0.38790, 0.49886, 0.68666, 1.0032, 1.5733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060210, 0.078570, 0.13074, 0.27161, 0.64733, 1.6512, 4.3317", \
                        "0.069559, 0.086632, 0.13424, 0.27164, 0.64744, 1.6512, 4.3318", \
                        "0.097923, 0.11292, 0.15609, 0.28129, 0.64737, 1.6511, 4.3317", \
                        "0.17100, 0.18440, 0.22190, 0.33387, 0.66718, 1.6512, 4.3316", \
                        "0.34567, 0.35883, 0.39153, 0.48847, 0.78624, 1.6845, 4.3320", \
                        "0.72394, 0.74617, 0.79270, 0.88229, 1.1409, 1.9457, 4.3781", \
                        "1.5597, 1.5887, 1.6609, 1.8021, 2.0463, 2.7463, 4.9351");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019335, 0.025692, 0.042793, 0.088531, 0.21069, 0.53696, 1.4083", \
                        "0.021474, 0.026801, 0.042832, 0.088541, 0.21066, 0.53699, 1.4083", \
                        "0.036497, 0.037711, 0.048185, 0.088849, 0.21072, 0.53690, 1.4082", \
                        "0.10001, 0.095273, 0.084382, 0.10407, 0.21136, 0.53694, 1.4080", \
                        "0.25019, 0.24526, 0.23405, 0.19831, 0.24472, 0.53735, 1.4084", \
                        "0.61309, 0.60267, 0.58102, 0.54847, 0.45494, 0.60204, 1.4085", \
                        "1.4605, 1.4490, 1.4193, 1.3526, 1.2612, 1.0362, 1.5211");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027304, 0.036106, 0.060224, 0.12569, 0.30140, 0.77104, 2.0255", \
                        "0.030383, 0.038007, 0.060369, 0.12422, 0.29900, 0.76823, 2.0225", \
                        "0.043924, 0.049710, 0.067580, 0.12515, 0.29544, 0.76261, 2.0161", \
                        "0.073783, 0.082255, 0.099308, 0.14394, 0.29692, 0.75359, 2.0027", \
                        "0.12874, 0.14240, 0.16923, 0.21946, 0.33848, 0.75332, 1.9798", \
                        "0.22784, 0.25180, 0.29662, 0.37619, 0.51112, 0.83723, 1.9693", \
                        "0.38614, 0.43697, 0.52548, 0.66325, 0.87689, 1.2235, 2.1284");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017377, 0.021853, 0.033925, 0.066386, 0.15331, 0.38543, 1.0056", \
                        "0.022811, 0.027038, 0.038711, 0.070786, 0.15742, 0.38949, 1.0096", \
                        "0.035827, 0.040513, 0.051362, 0.081974, 0.16751, 0.39893, 1.0188", \
                        "0.058394, 0.065580, 0.081172, 0.11172, 0.19314, 0.42197, 1.0404", \
                        "0.098052, 0.10914, 0.13282, 0.17858, 0.26140, 0.48027, 1.0929", \
                        "0.16879, 0.18644, 0.22408, 0.29371, 0.41709, 0.63478, 1.2248", \
                        "0.29021, 0.32241, 0.38635, 0.49799, 0.68608, 1.0028, 1.5729");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060372, 0.078701, 0.13081, 0.27160, 0.64739, 1.6512, 4.3317", \
                        "0.069410, 0.086598, 0.13429, 0.27155, 0.64746, 1.6511, 4.3318", \
                        "0.097388, 0.11251, 0.15588, 0.28132, 0.64745, 1.6512, 4.3317", \
                        "0.17048, 0.18377, 0.22137, 0.33347, 0.66717, 1.6513, 4.3318", \
                        "0.34492, 0.35811, 0.39089, 0.48814, 0.78596, 1.6846, 4.3317", \
                        "0.72295, 0.74505, 0.79188, 0.88148, 1.1403, 1.9453, 4.3781", \
                        "1.5585, 1.5875, 1.6598, 1.8013, 2.0457, 2.7457, 4.9349");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019364, 0.025689, 0.042789, 0.088533, 0.21070, 0.53699, 1.4082", \
                        "0.021686, 0.026860, 0.042847, 0.088509, 0.21066, 0.53692, 1.4080", \
                        "0.037467, 0.038360, 0.048451, 0.088838, 0.21073, 0.53699, 1.4086", \
                        "0.10116, 0.096897, 0.085496, 0.10437, 0.21126, 0.53700, 1.4084", \
                        "0.25088, 0.24617, 0.23518, 0.19981, 0.24497, 0.53729, 1.4080", \
                        "0.61395, 0.60354, 0.58187, 0.54958, 0.45632, 0.60230, 1.4085", \
                        "1.4614, 1.4499, 1.4202, 1.3535, 1.2623, 1.0373, 1.5212");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0037001, -0.0047665, -0.0076208, -0.015245, -0.035601, -0.089954, -0.23510", \
                        "-0.0036994, -0.0047675, -0.0076223, -0.015245, -0.035602, -0.089956, -0.23510", \
                        "-0.0036991, -0.0047691, -0.0076233, -0.015246, -0.035601, -0.089957, -0.23510", \
                        "-0.0037002, -0.0047684, -0.0076240, -0.015247, -0.035602, -0.089957, -0.23510", \
                        "-0.0036983, -0.0047693, -0.0076237, -0.015246, -0.035602, -0.089957, -0.23510", \
                        "-0.0036999, -0.0047683, -0.0076235, -0.015247, -0.035602, -0.089957, -0.23510", \
                        "-0.0037008, -0.0047698, -0.0076237, -0.015247, -0.035602, -0.089957, -0.23510");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0024189, 0.0013474, -0.0015077, -0.0091286, -0.029482, -0.083840, -0.22899", \
                        "0.0024201, 0.0013504, -0.0015052, -0.0091261, -0.029481, -0.083838, -0.22898", \
                        "0.0024201, 0.0013509, -0.0015036, -0.0091262, -0.029481, -0.083837, -0.22898", \
                        "0.0024205, 0.0013516, -0.0015029, -0.0091261, -0.029481, -0.083836, -0.22898", \
                        "0.0024192, 0.0013512, -0.0015032, -0.0091259, -0.029481, -0.083836, -0.22898", \
                        "0.0024203, 0.0013514, -0.0015032, -0.0091260, -0.029481, -0.083837, -0.22898", \
                        "0.0024205, 0.0013515, -0.0015027, -0.0091259, -0.029481, -0.083836, -0.22898");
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
                    values ("0.027304, 0.036105, 0.060223, 0.12569, 0.30140, 0.77104, 2.0255", \
                        "0.030382, 0.038007, 0.060368, 0.12422, 0.29900, 0.76823, 2.0225", \
                        "0.043924, 0.049710, 0.067579, 0.12515, 0.29544, 0.76261, 2.0161", \
                        "0.073783, 0.082255, 0.099308, 0.14394, 0.29692, 0.75359, 2.0027", \
                        "0.12874, 0.14240, 0.16923, 0.21946, 0.33848, 0.75332, 1.9798", \
                        "0.22784, 0.25180, 0.29662, 0.37619, 0.51112, 0.83723, 1.9693", \
                        "0.38614, 0.43697, 0.52548, 0.66324, 0.87689, 1.2235, 2.1284");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017377, 0.021853, 0.033925, 0.066386, 0.15331, 0.38543, 1.0056", \
                        "0.022811, 0.027038, 0.038711, 0.070786, 0.15742, 0.38949, 1.0096", \
                        "0.035827, 0.040513, 0.051362, 0.081974, 0.16751, 0.39893, 1.0188", \
                        "0.058394, 0.065580, 0.081172, 0.11172, 0.19314, 0.42197, 1.0404", \
                        "0.098052, 0.10914, 0.13282, 0.17858, 0.26140, 0.48027, 1.0929", \
                        "0.16879, 0.18644, 0.22408, 0.29371, 0.41709, 0.63478, 1.2248", \
                        "0.29021, 0.32241, 0.38635, 0.49799, 0.68608, 1.0028, 1.5729");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060370, 0.078701, 0.13081, 0.27160, 0.64739, 1.6512, 4.3317", \
                        "0.069410, 0.086594, 0.13429, 0.27155, 0.64746, 1.6511, 4.3318", \
                        "0.097388, 0.11251, 0.15588, 0.28132, 0.64745, 1.6512, 4.3317", \
                        "0.17048, 0.18377, 0.22137, 0.33347, 0.66717, 1.6513, 4.3318", \
                        "0.34492, 0.35811, 0.39089, 0.48814, 0.78596, 1.6846, 4.3317", \
                        "0.72295, 0.74505, 0.79188, 0.88148, 1.1403, 1.9453, 4.3781", \
                        "1.5585, 1.5875, 1.6598, 1.8013, 2.0457, 2.7457, 4.9349");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019363, 0.025689, 0.042789, 0.088533, 0.21070, 0.53699, 1.4082", \
                        "0.021685, 0.026858, 0.042847, 0.088508, 0.21066, 0.53692, 1.4080", \
                        "0.037466, 0.038359, 0.048450, 0.088838, 0.21073, 0.53699, 1.4086", \
                        "0.10116, 0.096894, 0.085494, 0.10437, 0.21126, 0.53700, 1.4084", \
                        "0.25087, 0.24617, 0.23518, 0.19980, 0.24497, 0.53729, 1.4080", \
                        "0.61395, 0.60354, 0.58186, 0.54958, 0.45632, 0.60230, 1.4085", \
                        "1.4614, 1.4499, 1.4202, 1.3535, 1.2623, 1.0373, 1.5212");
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
                    values ("0.027304, 0.036106, 0.060224, 0.12569, 0.30140, 0.77104, 2.0255", \
                        "0.030383, 0.038007, 0.060369, 0.12422, 0.29900, 0.76823, 2.0225", \
                        "0.043924, 0.049710, 0.067580, 0.12515, 0.29544, 0.76261, 2.0161", \
                        "0.073783, 0.082255, 0.099308, 0.14394, 0.29692, 0.75359, 2.0027", \
                        "0.12874, 0.14240, 0.16923, 0.21946, 0.33848, 0.75332, 1.9798", \
                        "0.22784, 0.25180, 0.29662, 0.37619, 0.51112, 0.83723, 1.9693", \
                        "0.38614, 0.43697, 0.52548, 0.66325, 0.87689, 1.2235, 2.1284");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017376, 0.021852, 0.033924, 0.066386, 0.15331, 0.38543, 1.0056", \
                        "0.022811, 0.027037, 0.038711, 0.070785, 0.15742, 0.38949, 1.0096", \
                        "0.035827, 0.040513, 0.051361, 0.081974, 0.16751, 0.39893, 1.0188", \
                        "0.058394, 0.065580, 0.081171, 0.11172, 0.19314, 0.42197, 1.0404", \
                        "0.098052, 0.10914, 0.13282, 0.17858, 0.26140, 0.48027, 1.0929", \
                        "0.16879, 0.18644, 0.22408, 0.29371, 0.41709, 0.63478, 1.2248", \
                        "0.29021, 0.32241, 0.38634, 0.49799, 0.68608, 1.0028, 1.5729");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060372, 0.078701, 0.13081, 0.27160, 0.64739, 1.6512, 4.3317", \
                        "0.069410, 0.086598, 0.13429, 0.27155, 0.64746, 1.6511, 4.3318", \
                        "0.097387, 0.11251, 0.15588, 0.28132, 0.64745, 1.6512, 4.3317", \
                        "0.17048, 0.18377, 0.22137, 0.33347, 0.66717, 1.6513, 4.3318", \
                        "0.34492, 0.35811, 0.39089, 0.48814, 0.78596, 1.6846, 4.3317", \
                        "0.72295, 0.74505, 0.79188, 0.88148, 1.1403, 1.9453, 4.3781", \
                        "1.5585, 1.5875, 1.6598, 1.8013, 2.0457, 2.7457, 4.9349");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019364, 0.025689, 0.042789, 0.088533, 0.21070, 0.53699, 1.4082", \
                        "0.021686, 0.026860, 0.042847, 0.088509, 0.21066, 0.53692, 1.4080", \
                        "0.037467, 0.038360, 0.048451, 0.088838, 0.21073, 0.53699, 1.4086", \
                        "0.10116, 0.096897, 0.085496, 0.10437, 0.21126, 0.53700, 1.4084", \
                        "0.25088, 0.24617, 0.23518, 0.19981, 0.24497, 0.53728, 1.4080", \
                        "0.61395, 0.60354, 0.58187, 0.54958, 0.45632, 0.60230, 1.4085", \
                        "1.4614, 1.4499, 1.4202, 1.3535, 1.2623, 1.0373, 1.5212");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034088, 0.043400, 0.068194, 0.13420, 0.31023, 0.77999, 2.0346", \
                        "0.040863, 0.050002, 0.074588, 0.14048, 0.31646, 0.78624, 2.0408", \
                        "0.058587, 0.067098, 0.090688, 0.15566, 0.33115, 0.80073, 2.0551", \
                        "0.10107, 0.10983, 0.13196, 0.19365, 0.36647, 0.83472, 2.0886", \
                        "0.18151, 0.19766, 0.22928, 0.29000, 0.45421, 0.91603, 2.1669", \
                        "0.32513, 0.35451, 0.41272, 0.51090, 0.67589, 1.1167, 2.3534", \
                        "0.58268, 0.63573, 0.74103, 0.92035, 1.1872, 1.6232, 2.8105");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020422, 0.025046, 0.037317, 0.069938, 0.15691, 0.38917, 1.0093", \
                        "0.026655, 0.031289, 0.043557, 0.076188, 0.16318, 0.39538, 1.0155", \
                        "0.040516, 0.045636, 0.058110, 0.090706, 0.17762, 0.40974, 1.0298", \
                        "0.063632, 0.072019, 0.089642, 0.12431, 0.21124, 0.44310, 1.0630", \
                        "0.098581, 0.11272, 0.14171, 0.19469, 0.28882, 0.52056, 1.1398", \
                        "0.14897, 0.17282, 0.22108, 0.30837, 0.45208, 0.69983, 1.3182", \
                        "0.20982, 0.25159, 0.33548, 0.48193, 0.71793, 1.0861, 1.7320");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058300, 0.078010, 0.13072, 0.27156, 0.64746, 1.6511, 4.3318", \
                        "0.058589, 0.077995, 0.13070, 0.27161, 0.64739, 1.6512, 4.3318", \
                        "0.062549, 0.080478, 0.13118, 0.27158, 0.64746, 1.6511, 4.3319", \
                        "0.078974, 0.095211, 0.14082, 0.27311, 0.64743, 1.6513, 4.3320", \
                        "0.12043, 0.13595, 0.17886, 0.29877, 0.65067, 1.6512, 4.3316", \
                        "0.20173, 0.22536, 0.27514, 0.38774, 0.70804, 1.6554, 4.3320", \
                        "0.35147, 0.38810, 0.46486, 0.61008, 0.91208, 1.7738, 4.3342");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019333, 0.025688, 0.042791, 0.088538, 0.21070, 0.53697, 1.4082", \
                        "0.019459, 0.025695, 0.042798, 0.088544, 0.21071, 0.53700, 1.4084", \
                        "0.023394, 0.028491, 0.043619, 0.088554, 0.21071, 0.53699, 1.4085", \
                        "0.036650, 0.041975, 0.054154, 0.092080, 0.21074, 0.53693, 1.4082", \
                        "0.061818, 0.069717, 0.086366, 0.11968, 0.21877, 0.53695, 1.4081", \
                        "0.10981, 0.12136, 0.14588, 0.19376, 0.28191, 0.55145, 1.4082", \
                        "0.20299, 0.22079, 0.25772, 0.32870, 0.45584, 0.68728, 1.4294");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0021783, -0.0032482, -0.0061011, -0.013725, -0.034080, -0.088436, -0.23358", \
                        "-0.0021775, -0.0032498, -0.0061014, -0.013725, -0.034078, -0.088436, -0.23358", \
                        "-0.0021797, -0.0032475, -0.0061046, -0.013723, -0.034083, -0.088432, -0.23358", \
                        "-0.0021778, -0.0032470, -0.0061025, -0.013725, -0.034080, -0.088435, -0.23358", \
                        "-0.0021763, -0.0032473, -0.0061018, -0.013725, -0.034080, -0.088435, -0.23358", \
                        "-0.0021779, -0.0032469, -0.0061016, -0.013725, -0.034080, -0.088435, -0.23358", \
                        "-0.0021771, -0.0032471, -0.0061020, -0.013725, -0.034080, -0.088436, -0.23358");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00091650, -0.00015619, -0.0030070, -0.010630, -0.030985, -0.085340, -0.23050", \
                        "0.00091031, -0.00015254, -0.0030034, -0.010634, -0.030991, -0.085348, -0.23045", \
                        "0.00091632, -0.00015277, -0.0030073, -0.010630, -0.030985, -0.085343, -0.23049", \
                        "0.00091722, -0.00015268, -0.0030073, -0.010630, -0.030985, -0.085342, -0.23049", \
                        "0.00091462, -0.00015245, -0.0030069, -0.010630, -0.030985, -0.085340, -0.23049", \
                        "0.00091688, -0.00015283, -0.0030070, -0.010630, -0.030985, -0.085341, -0.23049", \
                        "0.00091776, -0.00015249, -0.0030074, -0.010631, -0.030986, -0.085341, -0.23049");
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
                    values ("0.034088, 0.043400, 0.068194, 0.13420, 0.31023, 0.77999, 2.0346", \
                        "0.040863, 0.050002, 0.074588, 0.14048, 0.31646, 0.78624, 2.0408", \
                        "0.058587, 0.067098, 0.090688, 0.15566, 0.33115, 0.80073, 2.0551", \
                        "0.10107, 0.10983, 0.13196, 0.19365, 0.36647, 0.83472, 2.0886", \
                        "0.18151, 0.19766, 0.22928, 0.29000, 0.45421, 0.91603, 2.1669", \
                        "0.32513, 0.35451, 0.41272, 0.51090, 0.67589, 1.1167, 2.3534", \
                        "0.58268, 0.63573, 0.74103, 0.92035, 1.1872, 1.6232, 2.8105");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020422, 0.025046, 0.037317, 0.069938, 0.15691, 0.38917, 1.0093", \
                        "0.026655, 0.031289, 0.043557, 0.076188, 0.16318, 0.39538, 1.0155", \
                        "0.040516, 0.045636, 0.058110, 0.090706, 0.17762, 0.40974, 1.0298", \
                        "0.063632, 0.072019, 0.089642, 0.12431, 0.21124, 0.44310, 1.0630", \
                        "0.098581, 0.11272, 0.14171, 0.19469, 0.28882, 0.52056, 1.1398", \
                        "0.14897, 0.17282, 0.22108, 0.30837, 0.45208, 0.69983, 1.3182", \
                        "0.20982, 0.25159, 0.33548, 0.48193, 0.71793, 1.0861, 1.7320");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058268, 0.077980, 0.13072, 0.27154, 0.64737, 1.6511, 4.3318", \
                        "0.058560, 0.077995, 0.13070, 0.27161, 0.64739, 1.6512, 4.3318", \
                        "0.062227, 0.080385, 0.13108, 0.27153, 0.64746, 1.6511, 4.3319", \
                        "0.078974, 0.095129, 0.14070, 0.27303, 0.64738, 1.6512, 4.3320", \
                        "0.12043, 0.13595, 0.17886, 0.29856, 0.65063, 1.6512, 4.3315", \
                        "0.20173, 0.22536, 0.27514, 0.38774, 0.70804, 1.6553, 4.3320", \
                        "0.35113, 0.38794, 0.46480, 0.61008, 0.91208, 1.7737, 4.3342");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019310, 0.025660, 0.042767, 0.088533, 0.21066, 0.53697, 1.4082", \
                        "0.019450, 0.025687, 0.042795, 0.088539, 0.21071, 0.53697, 1.4084", \
                        "0.023071, 0.028239, 0.043601, 0.088554, 0.21071, 0.53691, 1.4085", \
                        "0.036215, 0.041432, 0.053818, 0.091891, 0.21073, 0.53693, 1.4082", \
                        "0.060865, 0.068833, 0.085748, 0.11900, 0.21877, 0.53692, 1.4080", \
                        "0.10862, 0.12012, 0.14491, 0.19303, 0.28136, 0.55135, 1.4082", \
                        "0.20174, 0.21922, 0.25634, 0.32769, 0.45506, 0.68678, 1.4293");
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
                    values ("0.033497, 0.042761, 0.067484, 0.13342, 0.30937, 0.77914, 2.0337", \
                        "0.040367, 0.049458, 0.073966, 0.13975, 0.31567, 0.78536, 2.0399", \
                        "0.058104, 0.066614, 0.090166, 0.15502, 0.33040, 0.79992, 2.0543", \
                        "0.10022, 0.10915, 0.13144, 0.19313, 0.36583, 0.83396, 2.0878", \
                        "0.18032, 0.19645, 0.22840, 0.28945, 0.45368, 0.91537, 2.1662", \
                        "0.32339, 0.35298, 0.41145, 0.50999, 0.67534, 1.1161, 2.3527", \
                        "0.58006, 0.63336, 0.73922, 0.91897, 1.1863, 1.6227, 2.8100");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019641, 0.024243, 0.036483, 0.069086, 0.15608, 0.38830, 1.0084", \
                        "0.025882, 0.030500, 0.042745, 0.075346, 0.16232, 0.39448, 1.0147", \
                        "0.039646, 0.044793, 0.057284, 0.089886, 0.17674, 0.40887, 1.0290", \
                        "0.062526, 0.071001, 0.088654, 0.12345, 0.21040, 0.44224, 1.0621", \
                        "0.097174, 0.11133, 0.14051, 0.19369, 0.28797, 0.51972, 1.1389", \
                        "0.14725, 0.17111, 0.21966, 0.30709, 0.45104, 0.69895, 1.3174", \
                        "0.20777, 0.24969, 0.33383, 0.48044, 0.71669, 1.0851, 1.7312");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058300, 0.078010, 0.13064, 0.27156, 0.64746, 1.6511, 4.3317", \
                        "0.058589, 0.077971, 0.13063, 0.27153, 0.64731, 1.6511, 4.3318", \
                        "0.062549, 0.080478, 0.13118, 0.27158, 0.64746, 1.6511, 4.3317", \
                        "0.078565, 0.095211, 0.14082, 0.27311, 0.64743, 1.6513, 4.3319", \
                        "0.12004, 0.13584, 0.17854, 0.29877, 0.65067, 1.6512, 4.3316", \
                        "0.20166, 0.22522, 0.27489, 0.38748, 0.70800, 1.6554, 4.3318", \
                        "0.35147, 0.38810, 0.46486, 0.60981, 0.91195, 1.7738, 4.3342");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019333, 0.025688, 0.042791, 0.088538, 0.21070, 0.53694, 1.4081", \
                        "0.019459, 0.025695, 0.042798, 0.088544, 0.21069, 0.53700, 1.4083", \
                        "0.023394, 0.028491, 0.043619, 0.088532, 0.21066, 0.53699, 1.4085", \
                        "0.036650, 0.041975, 0.054154, 0.092080, 0.21074, 0.53693, 1.4081", \
                        "0.061818, 0.069717, 0.086366, 0.11968, 0.21872, 0.53695, 1.4081", \
                        "0.10981, 0.12136, 0.14588, 0.19376, 0.28191, 0.55145, 1.4082", \
                        "0.20299, 0.22079, 0.25772, 0.32870, 0.45584, 0.68728, 1.4294");
                }
            }
        }
    }
}
