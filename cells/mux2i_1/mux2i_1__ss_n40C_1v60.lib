/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ss_n40C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60";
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.011328;
        leakage_power () {
            value : 0.016448;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.016993;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.013344;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.0093126;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.0087685;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.013889;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0056643;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.0062084;
            when : "A0&A1&S";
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
        pin ("A0") {
            direction : "input";
            capacitance : 0.0069751;
            rise_capacitance : 0.0069742;
            fall_capacitance : 0.0069759;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0064736;
            rise_capacitance : 0.0064726;
            fall_capacitance : 0.0064746;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0042561;
            rise_capacitance : 0.0042570;
            fall_capacitance : 0.0042551;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.040477;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12287, 0.14554, 0.20467, 0.35950, 0.76880, 1.8586, 4.7670", \
                        "0.12768, 0.15029, 0.20927, 0.36402, 0.77341, 1.8633, 4.7718", \
                        "0.14037, 0.16282, 0.22152, 0.37607, 0.78569, 1.8760, 4.7847", \
                        "0.17377, 0.19609, 0.25448, 0.40871, 0.81836, 1.9092, 4.8185", \
                        "0.26144, 0.28366, 0.34183, 0.49571, 0.90489, 1.9959, 4.9059", \
                        "0.45756, 0.48965, 0.55658, 0.71021, 1.1188, 2.2092, 5.1195", \
                        "0.83625, 0.89274, 1.0077, 1.2129, 1.6232, 2.7126, 5.6221");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10807, 0.11681, 0.13570, 0.17486, 0.25993, 0.46913, 1.0234", \
                        "0.11026, 0.11912, 0.13807, 0.17728, 0.26232, 0.47155, 1.0257", \
                        "0.12387, 0.13286, 0.15198, 0.19127, 0.27634, 0.48556, 1.0397", \
                        "0.16454, 0.17375, 0.19320, 0.23271, 0.31789, 0.52712, 1.0814", \
                        "0.26140, 0.27115, 0.29123, 0.33133, 0.41679, 0.62607, 1.1803", \
                        "0.46367, 0.47734, 0.50398, 0.55068, 0.63914, 0.84864, 1.4028", \
                        "0.84754, 0.87299, 0.91674, 0.98711, 1.1056, 1.3346, 1.8879");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073428, 0.10217, 0.17969, 0.38701, 0.94148, 2.4225, 6.3773", \
                        "0.073416, 0.10218, 0.17968, 0.38697, 0.94151, 2.4225, 6.3773", \
                        "0.073331, 0.10205, 0.17967, 0.38706, 0.94152, 2.4225, 6.3772", \
                        "0.073298, 0.10220, 0.17958, 0.38706, 0.94153, 2.4225, 6.3773", \
                        "0.076325, 0.10320, 0.17966, 0.38710, 0.94154, 2.4225, 6.3773", \
                        "0.11944, 0.14153, 0.20050, 0.38866, 0.94157, 2.4225, 6.3773", \
                        "0.21556, 0.24983, 0.31871, 0.46109, 0.94681, 2.4225, 6.3774");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035164, 0.041463, 0.056573, 0.092491, 0.18652, 0.45178, 1.1791", \
                        "0.035356, 0.041596, 0.056590, 0.092497, 0.18651, 0.45182, 1.1791", \
                        "0.035601, 0.041863, 0.056668, 0.092504, 0.18651, 0.45179, 1.1791", \
                        "0.036317, 0.042219, 0.056960, 0.092591, 0.18655, 0.45177, 1.1791", \
                        "0.039406, 0.044834, 0.058773, 0.093526, 0.18687, 0.45187, 1.1792", \
                        "0.065306, 0.068484, 0.078430, 0.10639, 0.19158, 0.45253, 1.1793", \
                        "0.15617, 0.14334, 0.13943, 0.16179, 0.24420, 0.47514, 1.1796");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0095844, 0.010707, 0.013647, 0.021378, 0.041810, 0.095847, 0.23302", \
                        "0.0095843, 0.010704, 0.013639, 0.021363, 0.041798, 0.095846, 0.23304", \
                        "0.0095650, 0.010675, 0.013594, 0.021308, 0.041755, 0.095828, 0.23307", \
                        "0.0095140, 0.010614, 0.013520, 0.021217, 0.041667, 0.095783, 0.23314", \
                        "0.0094672, 0.010560, 0.013457, 0.021135, 0.041560, 0.095708, 0.23326", \
                        "0.0094321, 0.010519, 0.013407, 0.021076, 0.041482, 0.095633, 0.23351", \
                        "0.0093972, 0.010485, 0.013367, 0.021026, 0.041426, 0.095614, 0.23410");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0048272, -0.0058573, -0.0086738, -0.016273, -0.036617, -0.090966, -0.23611", \
                        "-0.0048578, -0.0058826, -0.0086895, -0.016280, -0.036620, -0.090967, -0.23611", \
                        "-0.0049169, -0.0059316, -0.0087203, -0.016294, -0.036624, -0.090969, -0.23611", \
                        "-0.0049982, -0.0060087, -0.0087775, -0.016324, -0.036636, -0.090972, -0.23611", \
                        "-0.0050809, -0.0060997, -0.0088642, -0.016381, -0.036664, -0.090981, -0.23611", \
                        "-0.0051400, -0.0061756, -0.0089617, -0.016475, -0.036718, -0.091004, -0.23612", \
                        "-0.0051751, -0.0062216, -0.0090319, -0.016572, -0.036809, -0.091056, -0.23614");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
                sdf_cond : "A1 == 1'b0 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12286, 0.14554, 0.20467, 0.35950, 0.76880, 1.8586, 4.7670", \
                        "0.12768, 0.15028, 0.20927, 0.36402, 0.77341, 1.8633, 4.7718", \
                        "0.14037, 0.16280, 0.22150, 0.37605, 0.78568, 1.8760, 4.7847", \
                        "0.17375, 0.19605, 0.25448, 0.40870, 0.81835, 1.9092, 4.8185", \
                        "0.26144, 0.28366, 0.34183, 0.49571, 0.90486, 1.9959, 4.9059", \
                        "0.45756, 0.48965, 0.55657, 0.71021, 1.1188, 2.2092, 5.1195", \
                        "0.83625, 0.89274, 1.0077, 1.2129, 1.6232, 2.7126, 5.6221");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10801, 0.11678, 0.13567, 0.17484, 0.25989, 0.46907, 1.0234", \
                        "0.11019, 0.11908, 0.13803, 0.17724, 0.26230, 0.47152, 1.0257", \
                        "0.12385, 0.13283, 0.15197, 0.19126, 0.27633, 0.48554, 1.0397", \
                        "0.16453, 0.17374, 0.19320, 0.23271, 0.31788, 0.52710, 1.0814", \
                        "0.26140, 0.27115, 0.29123, 0.33133, 0.41679, 0.62607, 1.1803", \
                        "0.46367, 0.47734, 0.50398, 0.55068, 0.63914, 0.84864, 1.4028", \
                        "0.84752, 0.87299, 0.91673, 0.98711, 1.1056, 1.3346, 1.8879");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073377, 0.10216, 0.17969, 0.38698, 0.94148, 2.4224, 6.3773", \
                        "0.073416, 0.10205, 0.17968, 0.38697, 0.94151, 2.4225, 6.3773", \
                        "0.073331, 0.10205, 0.17966, 0.38704, 0.94152, 2.4225, 6.3772", \
                        "0.073298, 0.10220, 0.17958, 0.38705, 0.94145, 2.4225, 6.3773", \
                        "0.076325, 0.10320, 0.17966, 0.38698, 0.94149, 2.4225, 6.3772", \
                        "0.11944, 0.14152, 0.20049, 0.38866, 0.94157, 2.4224, 6.3773", \
                        "0.21555, 0.24982, 0.31871, 0.46089, 0.94681, 2.4225, 6.3774");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035126, 0.041463, 0.056573, 0.092464, 0.18652, 0.45173, 1.1791", \
                        "0.035356, 0.041515, 0.056559, 0.092497, 0.18651, 0.45182, 1.1791", \
                        "0.035601, 0.041863, 0.056668, 0.092504, 0.18651, 0.45179, 1.1791", \
                        "0.036317, 0.042147, 0.056953, 0.092561, 0.18653, 0.45173, 1.1791", \
                        "0.039398, 0.044832, 0.058768, 0.093516, 0.18687, 0.45187, 1.1792", \
                        "0.065306, 0.068478, 0.078424, 0.10639, 0.19158, 0.45253, 1.1793", \
                        "0.15617, 0.14333, 0.13941, 0.16177, 0.24416, 0.47514, 1.1796");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!S";
                sdf_cond : "A1 == 1'b1 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12287, 0.14554, 0.20463, 0.35948, 0.76880, 1.8586, 4.7670", \
                        "0.12763, 0.15029, 0.20927, 0.36402, 0.77341, 1.8633, 4.7718", \
                        "0.14037, 0.16282, 0.22152, 0.37607, 0.78569, 1.8760, 4.7847", \
                        "0.17377, 0.19609, 0.25448, 0.40871, 0.81836, 1.9092, 4.8185", \
                        "0.26144, 0.28366, 0.34182, 0.49571, 0.90489, 1.9959, 4.9059", \
                        "0.45756, 0.48965, 0.55658, 0.71021, 1.1188, 2.2092, 5.1195", \
                        "0.83625, 0.89274, 1.0077, 1.2129, 1.6232, 2.7126, 5.6221");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10807, 0.11681, 0.13570, 0.17486, 0.25993, 0.46913, 1.0234", \
                        "0.11026, 0.11912, 0.13807, 0.17728, 0.26232, 0.47155, 1.0257", \
                        "0.12387, 0.13286, 0.15198, 0.19127, 0.27634, 0.48556, 1.0397", \
                        "0.16454, 0.17375, 0.19319, 0.23270, 0.31789, 0.52712, 1.0814", \
                        "0.26139, 0.27115, 0.29123, 0.33133, 0.41678, 0.62602, 1.1803", \
                        "0.46366, 0.47732, 0.50398, 0.55068, 0.63914, 0.84862, 1.4027", \
                        "0.84754, 0.87298, 0.91674, 0.98711, 1.1056, 1.3346, 1.8879");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073428, 0.10217, 0.17966, 0.38701, 0.94148, 2.4225, 6.3772", \
                        "0.073214, 0.10218, 0.17959, 0.38697, 0.94151, 2.4225, 6.3773", \
                        "0.073273, 0.10205, 0.17967, 0.38706, 0.94151, 2.4225, 6.3772", \
                        "0.073226, 0.10214, 0.17953, 0.38706, 0.94153, 2.4225, 6.3773", \
                        "0.076317, 0.10318, 0.17963, 0.38710, 0.94154, 2.4224, 6.3773", \
                        "0.11944, 0.14153, 0.20050, 0.38863, 0.94156, 2.4225, 6.3773", \
                        "0.21556, 0.24983, 0.31871, 0.46109, 0.94680, 2.4225, 6.3774");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035164, 0.041414, 0.056565, 0.092491, 0.18651, 0.45178, 1.1791", \
                        "0.035272, 0.041596, 0.056590, 0.092454, 0.18651, 0.45182, 1.1791", \
                        "0.035600, 0.041694, 0.056647, 0.092452, 0.18650, 0.45178, 1.1791", \
                        "0.036101, 0.042219, 0.056960, 0.092591, 0.18655, 0.45177, 1.1791", \
                        "0.039406, 0.044834, 0.058773, 0.093526, 0.18687, 0.45178, 1.1792", \
                        "0.065304, 0.068484, 0.078430, 0.10639, 0.19158, 0.45250, 1.1793", \
                        "0.15613, 0.14334, 0.13943, 0.16179, 0.24420, 0.47512, 1.1796");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11455, 0.13733, 0.19651, 0.35140, 0.76071, 1.8505, 4.7589", \
                        "0.11992, 0.14255, 0.20155, 0.35637, 0.76586, 1.8558, 4.7643", \
                        "0.13335, 0.15570, 0.21443, 0.36907, 0.77895, 1.8694, 4.7782", \
                        "0.16822, 0.19043, 0.24877, 0.40305, 0.81298, 1.9041, 4.8136", \
                        "0.25796, 0.28010, 0.33819, 0.49209, 0.90139, 1.9927, 4.9030", \
                        "0.45468, 0.48719, 0.55450, 0.70808, 1.1167, 2.2072, 5.1179", \
                        "0.83362, 0.89067, 1.0058, 1.2115, 1.6219, 2.7114, 5.6211");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12138, 0.13038, 0.14971, 0.18951, 0.27530, 0.48489, 1.0391", \
                        "0.12258, 0.13165, 0.15104, 0.19087, 0.27668, 0.48628, 1.0405", \
                        "0.13326, 0.14249, 0.16207, 0.20198, 0.28781, 0.49741, 1.0517", \
                        "0.17031, 0.17973, 0.19953, 0.23969, 0.32564, 0.53524, 1.0896", \
                        "0.26537, 0.27513, 0.29554, 0.33622, 0.42245, 0.63214, 1.1864", \
                        "0.46770, 0.48159, 0.50834, 0.55538, 0.64454, 0.85449, 1.4086", \
                        "0.85189, 0.87787, 0.92202, 0.99362, 1.1131, 1.3419, 1.8953");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072678, 0.10167, 0.17931, 0.38687, 0.94136, 2.4224, 6.3772", \
                        "0.072729, 0.10168, 0.17931, 0.38686, 0.94140, 2.4224, 6.3772", \
                        "0.072735, 0.10154, 0.17925, 0.38685, 0.94142, 2.4224, 6.3771", \
                        "0.072861, 0.10164, 0.17923, 0.38683, 0.94143, 2.4224, 6.3772", \
                        "0.077043, 0.10338, 0.17939, 0.38694, 0.94144, 2.4224, 6.3772", \
                        "0.12089, 0.14333, 0.20134, 0.38860, 0.94149, 2.4224, 6.3773", \
                        "0.21712, 0.25106, 0.31991, 0.46157, 0.94687, 2.4225, 6.3773");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035948, 0.042425, 0.057551, 0.093749, 0.18778, 0.45247, 1.1795", \
                        "0.036080, 0.042468, 0.057613, 0.093770, 0.18780, 0.45247, 1.1795", \
                        "0.036387, 0.042608, 0.057728, 0.093813, 0.18780, 0.45244, 1.1794", \
                        "0.036997, 0.043077, 0.057967, 0.093904, 0.18782, 0.45239, 1.1796", \
                        "0.039722, 0.045457, 0.059588, 0.094771, 0.18813, 0.45252, 1.1796", \
                        "0.065392, 0.068450, 0.078924, 0.10726, 0.19279, 0.45322, 1.1795", \
                        "0.15593, 0.14332, 0.14092, 0.16387, 0.24511, 0.47528, 1.1801");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0077652, 0.0088974, 0.011849, 0.019583, 0.040014, 0.094057, 0.23126", \
                        "0.0077583, 0.0088842, 0.011826, 0.019556, 0.039997, 0.094052, 0.23128", \
                        "0.0077221, 0.0088357, 0.011759, 0.019483, 0.039943, 0.094031, 0.23131", \
                        "0.0076619, 0.0087660, 0.011676, 0.019378, 0.039842, 0.093977, 0.23137", \
                        "0.0076128, 0.0087085, 0.011607, 0.019288, 0.039722, 0.093886, 0.23147", \
                        "0.0075778, 0.0086647, 0.011554, 0.019223, 0.039636, 0.093793, 0.23170", \
                        "0.0075427, 0.0086276, 0.011511, 0.019171, 0.039574, 0.093766, 0.23228");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0030080, -0.0040328, -0.0068394, -0.014430, -0.034770, -0.089118, -0.23426", \
                        "-0.0030348, -0.0040561, -0.0068549, -0.014437, -0.034773, -0.089119, -0.23426", \
                        "-0.0030904, -0.0041047, -0.0068875, -0.014454, -0.034780, -0.089122, -0.23426", \
                        "-0.0031627, -0.0041744, -0.0069420, -0.014485, -0.034794, -0.089128, -0.23427", \
                        "-0.0032332, -0.0042538, -0.0070211, -0.014540, -0.034822, -0.089140, -0.23427", \
                        "-0.0032857, -0.0043223, -0.0071106, -0.014627, -0.034876, -0.089164, -0.23428", \
                        "-0.0033178, -0.0043651, -0.0071762, -0.014720, -0.034961, -0.089214, -0.23430");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&S";
                sdf_cond : "A0 == 1'b0 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11455, 0.13731, 0.19651, 0.35140, 0.76069, 1.8505, 4.7589", \
                        "0.11991, 0.14255, 0.20154, 0.35637, 0.76585, 1.8558, 4.7643", \
                        "0.13332, 0.15569, 0.21441, 0.36905, 0.77893, 1.8694, 4.7782", \
                        "0.16821, 0.19042, 0.24876, 0.40304, 0.81296, 1.9041, 4.8136", \
                        "0.25795, 0.28008, 0.33818, 0.49208, 0.90139, 1.9927, 4.9030", \
                        "0.45468, 0.48717, 0.55450, 0.70808, 1.1167, 2.2072, 5.1178", \
                        "0.83361, 0.89066, 1.0058, 1.2115, 1.6219, 2.7114, 5.6210");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12138, 0.13038, 0.14971, 0.18951, 0.27530, 0.48489, 1.0391", \
                        "0.12258, 0.13162, 0.15104, 0.19087, 0.27668, 0.48628, 1.0405", \
                        "0.13326, 0.14249, 0.16204, 0.20197, 0.28780, 0.49739, 1.0517", \
                        "0.17029, 0.17972, 0.19953, 0.23969, 0.32562, 0.53523, 1.0896", \
                        "0.26537, 0.27513, 0.29554, 0.33621, 0.42245, 0.63203, 1.1863", \
                        "0.46761, 0.48159, 0.50834, 0.55538, 0.64454, 0.85449, 1.4086", \
                        "0.85188, 0.87785, 0.92202, 0.99362, 1.1131, 1.3419, 1.8953");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072638, 0.10152, 0.17919, 0.38677, 0.94136, 2.4224, 6.3772", \
                        "0.072729, 0.10168, 0.17911, 0.38686, 0.94140, 2.4224, 6.3772", \
                        "0.072705, 0.10153, 0.17925, 0.38685, 0.94142, 2.4224, 6.3771", \
                        "0.072861, 0.10164, 0.17923, 0.38683, 0.94143, 2.4224, 6.3772", \
                        "0.077043, 0.10338, 0.17936, 0.38694, 0.94144, 2.4224, 6.3772", \
                        "0.12089, 0.14333, 0.20106, 0.38858, 0.94149, 2.4224, 6.3773", \
                        "0.21712, 0.25106, 0.31991, 0.46157, 0.94687, 2.4225, 6.3772");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035919, 0.042425, 0.057549, 0.093717, 0.18778, 0.45247, 1.1794", \
                        "0.036048, 0.042452, 0.057613, 0.093734, 0.18777, 0.45247, 1.1795", \
                        "0.036378, 0.042608, 0.057728, 0.093799, 0.18780, 0.45242, 1.1793", \
                        "0.036970, 0.043068, 0.057952, 0.093904, 0.18782, 0.45239, 1.1796", \
                        "0.039722, 0.045429, 0.059579, 0.094768, 0.18813, 0.45245, 1.1796", \
                        "0.065368, 0.068450, 0.078924, 0.10726, 0.19279, 0.45322, 1.1795", \
                        "0.15593, 0.14332, 0.14092, 0.16387, 0.24511, 0.47528, 1.1801");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&S";
                sdf_cond : "A0 == 1'b1 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11454, 0.13733, 0.19651, 0.35139, 0.76071, 1.8505, 4.7589", \
                        "0.11992, 0.14252, 0.20155, 0.35636, 0.76586, 1.8558, 4.7643", \
                        "0.13335, 0.15570, 0.21443, 0.36907, 0.77895, 1.8694, 4.7782", \
                        "0.16822, 0.19043, 0.24877, 0.40305, 0.81298, 1.9041, 4.8136", \
                        "0.25796, 0.28010, 0.33819, 0.49209, 0.90139, 1.9927, 4.9030", \
                        "0.45468, 0.48719, 0.55449, 0.70808, 1.1167, 2.2072, 5.1179", \
                        "0.83362, 0.89067, 1.0058, 1.2115, 1.6219, 2.7114, 5.6211");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12136, 0.13036, 0.14969, 0.18947, 0.27528, 0.48486, 1.0391", \
                        "0.12257, 0.13165, 0.15104, 0.19087, 0.27667, 0.48628, 1.0405", \
                        "0.13321, 0.14249, 0.16207, 0.20198, 0.28781, 0.49741, 1.0517", \
                        "0.17031, 0.17973, 0.19953, 0.23969, 0.32564, 0.53524, 1.0896", \
                        "0.26529, 0.27513, 0.29554, 0.33622, 0.42245, 0.63214, 1.1864", \
                        "0.46770, 0.48156, 0.50833, 0.55538, 0.64454, 0.85449, 1.4086", \
                        "0.85189, 0.87787, 0.92202, 0.99362, 1.1131, 1.3419, 1.8953");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072678, 0.10167, 0.17931, 0.38687, 0.94136, 2.4223, 6.3772", \
                        "0.072705, 0.10166, 0.17931, 0.38686, 0.94140, 2.4224, 6.3771", \
                        "0.072735, 0.10154, 0.17925, 0.38685, 0.94142, 2.4224, 6.3771", \
                        "0.072833, 0.10162, 0.17920, 0.38682, 0.94143, 2.4224, 6.3772", \
                        "0.077036, 0.10327, 0.17939, 0.38694, 0.94144, 2.4224, 6.3772", \
                        "0.12089, 0.14333, 0.20134, 0.38860, 0.94149, 2.4224, 6.3773", \
                        "0.21712, 0.25105, 0.31991, 0.46148, 0.94686, 2.4225, 6.3773");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035948, 0.042370, 0.057551, 0.093749, 0.18776, 0.45247, 1.1795", \
                        "0.036080, 0.042468, 0.057569, 0.093770, 0.18780, 0.45247, 1.1795", \
                        "0.036387, 0.042575, 0.057700, 0.093813, 0.18779, 0.45244, 1.1794", \
                        "0.036997, 0.043077, 0.057967, 0.093892, 0.18781, 0.45238, 1.1796", \
                        "0.039717, 0.045457, 0.059588, 0.094771, 0.18813, 0.45252, 1.1795", \
                        "0.065392, 0.068443, 0.078899, 0.10725, 0.19279, 0.45322, 1.1795", \
                        "0.15591, 0.14331, 0.14091, 0.16387, 0.24509, 0.47527, 1.1801");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.28016, 0.30265, 0.36129, 0.51559, 0.92527, 2.0166, 4.9265", \
                        "0.28600, 0.30846, 0.36709, 0.52139, 0.93107, 2.0225, 4.9324", \
                        "0.30177, 0.32428, 0.38290, 0.53722, 0.94690, 2.0383, 4.9483", \
                        "0.34166, 0.36414, 0.42274, 0.57709, 0.98676, 2.0780, 4.9880", \
                        "0.43652, 0.45902, 0.51764, 0.67199, 1.0816, 2.1726, 5.0825", \
                        "0.65692, 0.67944, 0.73816, 0.89257, 1.3021, 2.3927, 5.3023", \
                        "1.1076, 1.1303, 1.1894, 1.3441, 1.7535, 2.8440, 5.7532");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18150, 0.19058, 0.20975, 0.24899, 0.33393, 0.54309, 1.0974", \
                        "0.18753, 0.19657, 0.21577, 0.25502, 0.33997, 0.54906, 1.1033", \
                        "0.20344, 0.21247, 0.23167, 0.27093, 0.35586, 0.56499, 1.1192", \
                        "0.24304, 0.25207, 0.27126, 0.31053, 0.39547, 0.60464, 1.1589", \
                        "0.33733, 0.34636, 0.36561, 0.40490, 0.48988, 0.69904, 1.2533", \
                        "0.55580, 0.56502, 0.58452, 0.62411, 0.70918, 0.91829, 1.4726", \
                        "0.99638, 1.0087, 1.0335, 1.0796, 1.1699, 1.3806, 1.9344");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074050, 0.10296, 0.18019, 0.38714, 0.94153, 2.4224, 6.3773", \
                        "0.074114, 0.10297, 0.18018, 0.38718, 0.94145, 2.4224, 6.3772", \
                        "0.074159, 0.10288, 0.18017, 0.38719, 0.94152, 2.4225, 6.3773", \
                        "0.074044, 0.10290, 0.18003, 0.38717, 0.94152, 2.4225, 6.3773", \
                        "0.074061, 0.10290, 0.18008, 0.38723, 0.94147, 2.4224, 6.3773", \
                        "0.075162, 0.10346, 0.18050, 0.38789, 0.94157, 2.4226, 6.3773", \
                        "0.080025, 0.10677, 0.18178, 0.38859, 0.94275, 2.4227, 6.3773");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036069, 0.042377, 0.057558, 0.093740, 0.18777, 0.45247, 1.1795", \
                        "0.036067, 0.042350, 0.057597, 0.093707, 0.18777, 0.45247, 1.1794", \
                        "0.035975, 0.042428, 0.057601, 0.093693, 0.18775, 0.45246, 1.1793", \
                        "0.036251, 0.042607, 0.057685, 0.093787, 0.18777, 0.45247, 1.1795", \
                        "0.036468, 0.042815, 0.057836, 0.093844, 0.18780, 0.45244, 1.1794", \
                        "0.036530, 0.042724, 0.057619, 0.093527, 0.18725, 0.45222, 1.1795", \
                        "0.052193, 0.058468, 0.073104, 0.10617, 0.19492, 0.45408, 1.1793");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017549, 0.018651, 0.021555, 0.029253, 0.049707, 0.10375, 0.24043", \
                        "0.017441, 0.018543, 0.021449, 0.029145, 0.049599, 0.10365, 0.24035", \
                        "0.017323, 0.018425, 0.021331, 0.029029, 0.049481, 0.10354, 0.24027", \
                        "0.017234, 0.018335, 0.021241, 0.028941, 0.049392, 0.10345, 0.24025", \
                        "0.017168, 0.018270, 0.021180, 0.028880, 0.049335, 0.10340, 0.24034", \
                        "0.017131, 0.018231, 0.021142, 0.028841, 0.049286, 0.10338, 0.24061", \
                        "0.017083, 0.018182, 0.021094, 0.028796, 0.049242, 0.10342, 0.24149");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0067516, 0.0057153, 0.0028949, -0.0047133, -0.025067, -0.079425, -0.22457", \
                        "0.0066428, 0.0056072, 0.0027891, -0.0048171, -0.025170, -0.079528, -0.22468", \
                        "0.0065303, 0.0054967, 0.0026818, -0.0049210, -0.025274, -0.079632, -0.22478", \
                        "0.0064382, 0.0054042, 0.0025937, -0.0050028, -0.025352, -0.079710, -0.22486", \
                        "0.0063578, 0.0053213, 0.0025152, -0.0050685, -0.025406, -0.079760, -0.22491", \
                        "0.0062732, 0.0052352, 0.0024315, -0.0051359, -0.025457, -0.079797, -0.22494", \
                        "0.0061983, 0.0051576, 0.0023523, -0.0052065, -0.025507, -0.079836, -0.22497");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.28016, 0.30265, 0.36129, 0.51559, 0.92527, 2.0166, 4.9265", \
                        "0.28600, 0.30846, 0.36709, 0.52139, 0.93107, 2.0225, 4.9324", \
                        "0.30177, 0.32428, 0.38290, 0.53722, 0.94690, 2.0383, 4.9483", \
                        "0.34166, 0.36414, 0.42274, 0.57709, 0.98676, 2.0780, 4.9880", \
                        "0.43652, 0.45902, 0.51764, 0.67199, 1.0816, 2.1726, 5.0825", \
                        "0.65692, 0.67944, 0.73816, 0.89257, 1.3021, 2.3927, 5.3023", \
                        "1.1076, 1.1303, 1.1894, 1.3441, 1.7535, 2.8440, 5.7532");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15027, 0.15940, 0.17888, 0.21877, 0.30463, 0.51421, 1.0684", \
                        "0.15634, 0.16546, 0.18493, 0.22485, 0.31069, 0.52029, 1.0746", \
                        "0.17064, 0.17974, 0.19923, 0.23915, 0.32500, 0.53462, 1.0889", \
                        "0.20533, 0.21451, 0.23406, 0.27405, 0.35995, 0.56958, 1.1239", \
                        "0.28067, 0.28995, 0.30968, 0.34988, 0.43592, 0.64558, 1.2000", \
                        "0.38580, 0.39517, 0.41490, 0.45505, 0.54080, 0.75033, 1.3047", \
                        "0.53998, 0.54937, 0.56922, 0.60953, 0.69550, 0.90483, 1.4584");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074050, 0.10296, 0.18019, 0.38714, 0.94153, 2.4224, 6.3773", \
                        "0.074114, 0.10297, 0.18018, 0.38718, 0.94145, 2.4224, 6.3772", \
                        "0.074159, 0.10288, 0.18017, 0.38719, 0.94152, 2.4225, 6.3773", \
                        "0.074044, 0.10290, 0.18003, 0.38717, 0.94152, 2.4225, 6.3773", \
                        "0.074061, 0.10290, 0.18008, 0.38723, 0.94147, 2.4224, 6.3773", \
                        "0.074239, 0.10279, 0.18012, 0.38729, 0.94157, 2.4226, 6.3773", \
                        "0.074880, 0.10366, 0.18085, 0.38766, 0.94162, 2.4225, 6.3773");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036069, 0.042377, 0.057558, 0.093740, 0.18777, 0.45247, 1.1795", \
                        "0.036067, 0.042350, 0.057597, 0.093707, 0.18777, 0.45247, 1.1794", \
                        "0.035975, 0.042428, 0.057601, 0.093693, 0.18775, 0.45246, 1.1793", \
                        "0.036251, 0.042607, 0.057685, 0.093787, 0.18777, 0.45247, 1.1795", \
                        "0.036468, 0.042815, 0.057836, 0.093844, 0.18780, 0.45244, 1.1794", \
                        "0.036412, 0.042724, 0.057619, 0.093527, 0.18725, 0.45222, 1.1795", \
                        "0.036682, 0.042893, 0.057925, 0.093835, 0.18754, 0.45162, 1.1788");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11453, 0.13676, 0.19460, 0.34734, 0.75467, 1.8433, 4.7512", \
                        "0.12058, 0.14280, 0.20077, 0.35370, 0.76107, 1.8497, 4.7575", \
                        "0.13442, 0.15649, 0.21451, 0.36787, 0.77557, 1.8642, 4.7720", \
                        "0.16577, 0.18777, 0.24596, 0.39958, 0.80784, 1.8967, 4.8044", \
                        "0.22258, 0.24480, 0.30298, 0.45673, 0.86537, 1.9546, 4.8625", \
                        "0.31553, 0.33775, 0.39611, 0.55043, 0.95924, 2.0488, 4.9570", \
                        "0.46497, 0.48759, 0.54603, 0.70000, 1.1095, 2.1994, 5.1079");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18150, 0.19058, 0.20975, 0.24899, 0.33393, 0.54309, 1.0974", \
                        "0.18753, 0.19657, 0.21577, 0.25502, 0.33997, 0.54906, 1.1033", \
                        "0.20344, 0.21247, 0.23167, 0.27093, 0.35586, 0.56499, 1.1192", \
                        "0.24304, 0.25207, 0.27126, 0.31053, 0.39547, 0.60464, 1.1589", \
                        "0.33733, 0.34636, 0.36561, 0.40490, 0.48988, 0.69904, 1.2533", \
                        "0.55580, 0.56502, 0.58452, 0.62411, 0.70918, 0.91829, 1.4726", \
                        "0.99638, 1.0087, 1.0335, 1.0796, 1.1699, 1.3806, 1.9344");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072684, 0.10155, 0.17932, 0.38676, 0.94143, 2.4224, 6.3772", \
                        "0.072638, 0.10164, 0.17917, 0.38688, 0.94135, 2.4224, 6.3772", \
                        "0.072845, 0.10157, 0.17927, 0.38690, 0.94137, 2.4224, 6.3771", \
                        "0.072890, 0.10165, 0.17921, 0.38682, 0.94141, 2.4224, 6.3772", \
                        "0.073656, 0.10226, 0.17958, 0.38695, 0.94143, 2.4224, 6.3772", \
                        "0.075162, 0.10346, 0.18050, 0.38789, 0.94150, 2.4223, 6.3773", \
                        "0.080025, 0.10677, 0.18178, 0.38859, 0.94275, 2.4227, 6.3772");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035029, 0.041078, 0.056150, 0.092036, 0.18621, 0.45172, 1.1792", \
                        "0.035015, 0.041176, 0.056094, 0.091991, 0.18623, 0.45167, 1.1793", \
                        "0.034988, 0.041142, 0.056116, 0.091973, 0.18619, 0.45169, 1.1793", \
                        "0.035016, 0.041227, 0.056102, 0.092001, 0.18619, 0.45169, 1.1791", \
                        "0.034955, 0.041293, 0.056141, 0.091964, 0.18621, 0.45176, 1.1790", \
                        "0.036530, 0.042492, 0.057029, 0.092436, 0.18635, 0.45177, 1.1790", \
                        "0.052193, 0.058468, 0.073104, 0.10617, 0.19492, 0.45408, 1.1793");
                }
            }
        }
    }
}
