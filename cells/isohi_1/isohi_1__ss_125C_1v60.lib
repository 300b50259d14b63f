/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__ss_125C_1v60") {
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
    operating_conditions ("ss_125C_1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60";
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
    cell ("gatelabs__isohi_1") {
        area : 12.512;
        cell_leakage_power : 0.044090;
        leakage_power () {
            value : 0.042117;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.041429;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.052879;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.039936;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0020225;
            rise_capacitance : 0.0020175;
            fall_capacitance : 0.0020274;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019995;
            rise_capacitance : 0.0019995;
            fall_capacitance : 0.0019995;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.081125;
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
                    values ("0.10872, 0.12068, 0.15033, 0.22591, 0.42451, 0.95290, 2.3624", \
                        "0.11387, 0.12585, 0.15549, 0.23109, 0.42973, 0.95805, 2.3676", \
                        "0.12627, 0.13823, 0.16786, 0.24348, 0.44215, 0.97049, 2.3800", \
                        "0.15566, 0.16752, 0.19707, 0.27273, 0.47149, 0.99994, 2.4095", \
                        "0.21612, 0.22823, 0.25800, 0.33366, 0.53271, 1.0612, 2.4709", \
                        "0.30935, 0.32255, 0.35343, 0.42972, 0.62915, 1.1578, 2.5676", \
                        "0.44149, 0.45754, 0.49193, 0.56980, 0.76941, 1.2988, 2.7087");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19873, 0.21194, 0.24100, 0.30342, 0.44835, 0.82230, 1.8195", \
                        "0.20408, 0.21727, 0.24636, 0.30881, 0.45374, 0.82769, 1.8249", \
                        "0.21717, 0.23032, 0.25938, 0.32187, 0.46683, 0.84078, 1.8380", \
                        "0.24554, 0.25873, 0.28781, 0.35031, 0.49531, 0.86928, 1.8665", \
                        "0.30592, 0.31907, 0.34818, 0.41086, 0.55602, 0.93004, 1.9274", \
                        "0.42004, 0.43457, 0.46612, 0.53195, 0.67904, 1.0533, 2.0506", \
                        "0.59999, 0.61744, 0.65434, 0.72757, 0.88152, 1.2589, 2.2562");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041301, 0.055261, 0.093516, 0.19850, 0.48035, 1.2338, 3.2460", \
                        "0.041308, 0.055249, 0.093564, 0.19852, 0.48034, 1.2338, 3.2461", \
                        "0.041194, 0.055246, 0.093551, 0.19851, 0.48018, 1.2338, 3.2461", \
                        "0.041217, 0.055245, 0.093524, 0.19852, 0.48026, 1.2336, 3.2462", \
                        "0.043165, 0.056777, 0.094350, 0.19860, 0.48026, 1.2338, 3.2461", \
                        "0.049438, 0.062023, 0.097793, 0.19990, 0.48106, 1.2338, 3.2463", \
                        "0.063998, 0.075468, 0.10745, 0.20396, 0.48233, 1.2352, 3.2465");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046133, 0.056737, 0.082926, 0.14890, 0.32817, 0.82589, 2.1691", \
                        "0.046135, 0.056731, 0.082881, 0.14892, 0.32814, 0.82614, 2.1692", \
                        "0.046134, 0.056782, 0.082952, 0.14881, 0.32813, 0.82603, 2.1693", \
                        "0.046052, 0.056737, 0.082969, 0.14886, 0.32803, 0.82608, 2.1695", \
                        "0.046421, 0.057059, 0.083177, 0.14889, 0.32816, 0.82608, 2.1692", \
                        "0.052907, 0.063867, 0.089978, 0.15456, 0.33042, 0.82617, 2.1690", \
                        "0.067541, 0.079270, 0.10599, 0.16962, 0.34072, 0.83045, 2.1700");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0064019, 0.0075284, 0.010473, 0.018178, 0.038595, 0.092991, 0.23807", \
                        "0.0063347, 0.0074616, 0.010407, 0.018114, 0.038530, 0.092924, 0.23800", \
                        "0.0062445, 0.0073691, 0.010312, 0.018023, 0.038441, 0.092836, 0.23791", \
                        "0.0061021, 0.0072180, 0.010153, 0.017869, 0.038309, 0.092713, 0.23780", \
                        "0.0059374, 0.0070450, 0.0099724, 0.017696, 0.038152, 0.092582, 0.23768", \
                        "0.0058983, 0.0069970, 0.0099078, 0.017624, 0.038086, 0.092538, 0.23767", \
                        "0.0061904, 0.0072740, 0.010166, 0.017860, 0.038313, 0.092783, 0.23796");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010546, 0.0095361, 0.0067754, -0.00077692, -0.021116, -0.075475, -0.22062", \
                        "0.010496, 0.0094860, 0.0067261, -0.00082444, -0.021161, -0.075520, -0.22067", \
                        "0.010423, 0.0094137, 0.0066542, -0.00089356, -0.021229, -0.075587, -0.22074", \
                        "0.010343, 0.0093312, 0.0065711, -0.00097129, -0.021300, -0.075657, -0.22081", \
                        "0.010259, 0.0092416, 0.0064795, -0.0010452, -0.021352, -0.075700, -0.22084", \
                        "0.010184, 0.0091575, 0.0063867, -0.0011226, -0.021395, -0.075719, -0.22086", \
                        "0.010190, 0.0091473, 0.0063499, -0.0011674, -0.021410, -0.075699, -0.22082");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                sdf_cond : "SLEEP == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10872, 0.12068, 0.15033, 0.22591, 0.42451, 0.95290, 2.3624", \
                        "0.11387, 0.12585, 0.15549, 0.23109, 0.42973, 0.95805, 2.3676", \
                        "0.12627, 0.13823, 0.16786, 0.24348, 0.44215, 0.97049, 2.3800", \
                        "0.15566, 0.16752, 0.19707, 0.27273, 0.47149, 0.99994, 2.4095", \
                        "0.21612, 0.22823, 0.25800, 0.33366, 0.53271, 1.0612, 2.4709", \
                        "0.30935, 0.32255, 0.35343, 0.42972, 0.62915, 1.1578, 2.5676", \
                        "0.44149, 0.45754, 0.49193, 0.56980, 0.76941, 1.2988, 2.7087");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19873, 0.21194, 0.24100, 0.30342, 0.44835, 0.82230, 1.8195", \
                        "0.20408, 0.21727, 0.24636, 0.30881, 0.45374, 0.82769, 1.8249", \
                        "0.21717, 0.23032, 0.25938, 0.32187, 0.46683, 0.84078, 1.8380", \
                        "0.24554, 0.25873, 0.28781, 0.35031, 0.49531, 0.86928, 1.8665", \
                        "0.30592, 0.31907, 0.34818, 0.41086, 0.55602, 0.93004, 1.9274", \
                        "0.42004, 0.43457, 0.46612, 0.53195, 0.67904, 1.0533, 2.0506", \
                        "0.59999, 0.61744, 0.65434, 0.72757, 0.88152, 1.2589, 2.2562");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041301, 0.055261, 0.093516, 0.19850, 0.48035, 1.2338, 3.2460", \
                        "0.041308, 0.055249, 0.093564, 0.19852, 0.48034, 1.2338, 3.2461", \
                        "0.041194, 0.055246, 0.093551, 0.19851, 0.48018, 1.2338, 3.2461", \
                        "0.041217, 0.055245, 0.093524, 0.19852, 0.48026, 1.2336, 3.2462", \
                        "0.043165, 0.056777, 0.094350, 0.19860, 0.48026, 1.2338, 3.2461", \
                        "0.049438, 0.062023, 0.097793, 0.19990, 0.48106, 1.2338, 3.2463", \
                        "0.063998, 0.075468, 0.10745, 0.20396, 0.48233, 1.2352, 3.2465");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046133, 0.056737, 0.082926, 0.14890, 0.32817, 0.82589, 2.1691", \
                        "0.046135, 0.056731, 0.082881, 0.14892, 0.32814, 0.82614, 2.1692", \
                        "0.046134, 0.056782, 0.082952, 0.14881, 0.32813, 0.82603, 2.1693", \
                        "0.046052, 0.056737, 0.082969, 0.14886, 0.32803, 0.82608, 2.1695", \
                        "0.046421, 0.057059, 0.083177, 0.14889, 0.32816, 0.82608, 2.1692", \
                        "0.052907, 0.063867, 0.089978, 0.15456, 0.33042, 0.82617, 2.1690", \
                        "0.067541, 0.079270, 0.10599, 0.16962, 0.34072, 0.83045, 2.1700");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095486, 0.10724, 0.13639, 0.21133, 0.40927, 0.93701, 2.3461", \
                        "0.10089, 0.11262, 0.14186, 0.21681, 0.41473, 0.94249, 2.3515", \
                        "0.11323, 0.12494, 0.15413, 0.22918, 0.42713, 0.95492, 2.3640", \
                        "0.14180, 0.15345, 0.18268, 0.25782, 0.45606, 0.98387, 2.3929", \
                        "0.19481, 0.20696, 0.23667, 0.31208, 0.51048, 1.0385, 2.4477", \
                        "0.27352, 0.28704, 0.31821, 0.39430, 0.59337, 1.1215, 2.5308", \
                        "0.38058, 0.39800, 0.43383, 0.51226, 0.71133, 1.2403, 2.6495");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17579, 0.18904, 0.21820, 0.28088, 0.42612, 0.80025, 1.7976", \
                        "0.17954, 0.19279, 0.22197, 0.28467, 0.42991, 0.80401, 1.8014", \
                        "0.19007, 0.20333, 0.23247, 0.29518, 0.44046, 0.81458, 1.8119", \
                        "0.21746, 0.23065, 0.25979, 0.32252, 0.46786, 0.84202, 1.8394", \
                        "0.28400, 0.29713, 0.32621, 0.38906, 0.53456, 0.90884, 1.9063", \
                        "0.40656, 0.42087, 0.45203, 0.51796, 0.66610, 1.0406, 2.0379", \
                        "0.59049, 0.60804, 0.64412, 0.71493, 0.86699, 1.2464, 2.2441");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040206, 0.054077, 0.092508, 0.19741, 0.47937, 1.2331, 3.2456", \
                        "0.040115, 0.054027, 0.092487, 0.19739, 0.47954, 1.2331, 3.2455", \
                        "0.040183, 0.054098, 0.092514, 0.19747, 0.47955, 1.2331, 3.2456", \
                        "0.040298, 0.054247, 0.092471, 0.19741, 0.47944, 1.2330, 3.2455", \
                        "0.043565, 0.056877, 0.094051, 0.19800, 0.47949, 1.2332, 3.2455", \
                        "0.051504, 0.063732, 0.098444, 0.19987, 0.48056, 1.2332, 3.2454", \
                        "0.069826, 0.080875, 0.11129, 0.20485, 0.48172, 1.2344, 3.2458");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046014, 0.056681, 0.082868, 0.14882, 0.32800, 0.82611, 2.1691", \
                        "0.046034, 0.056743, 0.082869, 0.14881, 0.32797, 0.82607, 2.1694", \
                        "0.045999, 0.056684, 0.082867, 0.14882, 0.32805, 0.82591, 2.1694", \
                        "0.046059, 0.056739, 0.082870, 0.14883, 0.32792, 0.82602, 2.1694", \
                        "0.046562, 0.057187, 0.083263, 0.14901, 0.32811, 0.82615, 2.1693", \
                        "0.054035, 0.064515, 0.090126, 0.15558, 0.33159, 0.82633, 2.1695", \
                        "0.072521, 0.082438, 0.10621, 0.16679, 0.33977, 0.83281, 2.1704");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0051983, 0.0063321, 0.0092738, 0.016958, 0.037345, 0.091710, 0.23676", \
                        "0.0051680, 0.0063024, 0.0092473, 0.016933, 0.037320, 0.091682, 0.23673", \
                        "0.0050612, 0.0061907, 0.0091343, 0.016831, 0.037224, 0.091586, 0.23663", \
                        "0.0048395, 0.0059601, 0.0088998, 0.016615, 0.037038, 0.091414, 0.23646", \
                        "0.0046258, 0.0057362, 0.0086662, 0.016390, 0.036833, 0.091234, 0.23631", \
                        "0.0045910, 0.0056914, 0.0086021, 0.016319, 0.036772, 0.091202, 0.23630", \
                        "0.0049357, 0.0060163, 0.0089101, 0.016603, 0.037047, 0.091503, 0.23666");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0090751, 0.0080715, 0.0053236, -0.0021929, -0.022485, -0.076816, -0.22195", \
                        "0.0090086, 0.0080031, 0.0052564, -0.0022577, -0.022551, -0.076881, -0.22202", \
                        "0.0089092, 0.0079022, 0.0051570, -0.0023548, -0.022646, -0.076976, -0.22211", \
                        "0.0088043, 0.0077940, 0.0050450, -0.0024639, -0.022747, -0.077073, -0.22221", \
                        "0.0087193, 0.0076994, 0.0049363, -0.0025668, -0.022824, -0.077131, -0.22225", \
                        "0.0087601, 0.0077245, 0.0049419, -0.0025661, -0.022806, -0.077089, -0.22219", \
                        "0.0091099, 0.0080593, 0.0052494, -0.0022810, -0.022517, -0.076779, -0.22188");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095486, 0.10724, 0.13639, 0.21133, 0.40927, 0.93701, 2.3461", \
                        "0.10089, 0.11262, 0.14186, 0.21681, 0.41473, 0.94249, 2.3515", \
                        "0.11323, 0.12494, 0.15413, 0.22918, 0.42713, 0.95492, 2.3640", \
                        "0.14180, 0.15345, 0.18268, 0.25782, 0.45606, 0.98387, 2.3929", \
                        "0.19481, 0.20696, 0.23667, 0.31208, 0.51048, 1.0385, 2.4477", \
                        "0.27352, 0.28704, 0.31821, 0.39430, 0.59337, 1.1215, 2.5308", \
                        "0.38058, 0.39800, 0.43383, 0.51226, 0.71133, 1.2403, 2.6495");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17579, 0.18904, 0.21820, 0.28088, 0.42612, 0.80025, 1.7976", \
                        "0.17954, 0.19279, 0.22197, 0.28467, 0.42991, 0.80401, 1.8014", \
                        "0.19007, 0.20333, 0.23247, 0.29518, 0.44046, 0.81458, 1.8119", \
                        "0.21746, 0.23065, 0.25979, 0.32252, 0.46786, 0.84202, 1.8394", \
                        "0.28400, 0.29713, 0.32621, 0.38906, 0.53456, 0.90884, 1.9063", \
                        "0.40656, 0.42087, 0.45203, 0.51796, 0.66610, 1.0406, 2.0379", \
                        "0.59049, 0.60804, 0.64412, 0.71493, 0.86699, 1.2464, 2.2441");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040206, 0.054077, 0.092508, 0.19741, 0.47937, 1.2331, 3.2456", \
                        "0.040115, 0.054027, 0.092487, 0.19739, 0.47954, 1.2331, 3.2455", \
                        "0.040183, 0.054098, 0.092514, 0.19747, 0.47955, 1.2331, 3.2456", \
                        "0.040298, 0.054247, 0.092471, 0.19741, 0.47944, 1.2330, 3.2455", \
                        "0.043565, 0.056877, 0.094051, 0.19800, 0.47949, 1.2332, 3.2455", \
                        "0.051504, 0.063732, 0.098444, 0.19987, 0.48056, 1.2332, 3.2454", \
                        "0.069826, 0.080875, 0.11129, 0.20485, 0.48172, 1.2344, 3.2458");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046014, 0.056681, 0.082868, 0.14882, 0.32800, 0.82611, 2.1691", \
                        "0.046034, 0.056743, 0.082869, 0.14881, 0.32797, 0.82607, 2.1694", \
                        "0.045999, 0.056684, 0.082867, 0.14882, 0.32805, 0.82591, 2.1694", \
                        "0.046059, 0.056739, 0.082870, 0.14883, 0.32792, 0.82602, 2.1694", \
                        "0.046562, 0.057187, 0.083263, 0.14901, 0.32811, 0.82615, 2.1693", \
                        "0.054035, 0.064515, 0.090126, 0.15558, 0.33159, 0.82633, 2.1695", \
                        "0.072521, 0.082438, 0.10621, 0.16679, 0.33977, 0.83281, 2.1704");
                }
            }
        }
    }
}
