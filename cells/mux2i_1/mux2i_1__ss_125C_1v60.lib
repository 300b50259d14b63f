/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ss_125C_1v60") {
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.081494;
        leakage_power () {
            value : 0.11606;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.10779;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.096622;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.066366;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.074638;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.088350;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.055202;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.046930;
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
            capacitance : 0.0068221;
            rise_capacitance : 0.0068215;
            fall_capacitance : 0.0068227;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0065225;
            rise_capacitance : 0.0065214;
            fall_capacitance : 0.0065236;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0048656;
            rise_capacitance : 0.0048637;
            fall_capacitance : 0.0048676;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.064417;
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
                    values ("0.097474, 0.11217, 0.14969, 0.24644, 0.50100, 1.1779, 2.9841", \
                        "0.10091, 0.11554, 0.15291, 0.24972, 0.50435, 1.1813, 2.9876", \
                        "0.11117, 0.12563, 0.16270, 0.25932, 0.51422, 1.1915, 2.9979", \
                        "0.13989, 0.15416, 0.19088, 0.28731, 0.54240, 1.2202, 3.0270", \
                        "0.20771, 0.22540, 0.26420, 0.36008, 0.61487, 1.2931, 3.1005", \
                        "0.31913, 0.34903, 0.41301, 0.53455, 0.78936, 1.4671, 3.2749", \
                        "0.49008, 0.54023, 0.64757, 0.85021, 1.1930, 1.8724, 3.6794");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080213, 0.089323, 0.10884, 0.14982, 0.24261, 0.47890, 1.1081", \
                        "0.081777, 0.090960, 0.11056, 0.15160, 0.24444, 0.48076, 1.1099", \
                        "0.091850, 0.10114, 0.12101, 0.16227, 0.25518, 0.49153, 1.1207", \
                        "0.12264, 0.13241, 0.15291, 0.19482, 0.28806, 0.52447, 1.1536", \
                        "0.18103, 0.19562, 0.22274, 0.26961, 0.36454, 0.60101, 1.2301", \
                        "0.25519, 0.28146, 0.32888, 0.40513, 0.52864, 0.76912, 1.3975", \
                        "0.30650, 0.35829, 0.45127, 0.58965, 0.79512, 1.1304, 1.7691");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047006, 0.065203, 0.11476, 0.24863, 0.60736, 1.5658, 4.1251", \
                        "0.047068, 0.065114, 0.11472, 0.24858, 0.60728, 1.5658, 4.1251", \
                        "0.047081, 0.065218, 0.11477, 0.24863, 0.60733, 1.5657, 4.1250", \
                        "0.047419, 0.065361, 0.11482, 0.24859, 0.60734, 1.5657, 4.1251", \
                        "0.063483, 0.078423, 0.12126, 0.24885, 0.60739, 1.5657, 4.1252", \
                        "0.10780, 0.13142, 0.18112, 0.28505, 0.60955, 1.5658, 4.1252", \
                        "0.18648, 0.22513, 0.30522, 0.44826, 0.71232, 1.5701, 4.1251");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031480, 0.038471, 0.055353, 0.096926, 0.20877, 0.52128, 1.3671", \
                        "0.031666, 0.038618, 0.055383, 0.096959, 0.20878, 0.52130, 1.3673", \
                        "0.032440, 0.039234, 0.055781, 0.097055, 0.20872, 0.52112, 1.3669", \
                        "0.036328, 0.042317, 0.057867, 0.098138, 0.20913, 0.52135, 1.3675", \
                        "0.064296, 0.067412, 0.076910, 0.10794, 0.21175, 0.52156, 1.3673", \
                        "0.13623, 0.13824, 0.14438, 0.17061, 0.25113, 0.52751, 1.3675", \
                        "0.28382, 0.29443, 0.30476, 0.32334, 0.41069, 0.64319, 1.3810");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011017, 0.012162, 0.015159, 0.022933, 0.043404, 0.097793, 0.24228", \
                        "0.011017, 0.012160, 0.015143, 0.022911, 0.043389, 0.097788, 0.24229", \
                        "0.010996, 0.012125, 0.015082, 0.022843, 0.043337, 0.097764, 0.24228", \
                        "0.010939, 0.012050, 0.014978, 0.022716, 0.043232, 0.097706, 0.24227", \
                        "0.010920, 0.012011, 0.014907, 0.022596, 0.043091, 0.097606, 0.24224", \
                        "0.011007, 0.012075, 0.014933, 0.022571, 0.042989, 0.097476, 0.24220", \
                        "0.011431, 0.012456, 0.015245, 0.022783, 0.043068, 0.097425, 0.24220");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0065898, -0.0075871, -0.010339, -0.017887, -0.038199, -0.092530, -0.23767", \
                        "-0.0066439, -0.0076314, -0.010374, -0.017903, -0.038208, -0.092540, -0.23768", \
                        "-0.0067369, -0.0077272, -0.010455, -0.017952, -0.038227, -0.092549, -0.23768", \
                        "-0.0067965, -0.0078160, -0.010562, -0.018033, -0.038274, -0.092568, -0.23769", \
                        "-0.0067103, -0.0077783, -0.010596, -0.018109, -0.038332, -0.092597, -0.23770", \
                        "-0.0063296, -0.0074606, -0.010395, -0.018052, -0.038349, -0.092622, -0.23772", \
                        "-0.0053741, -0.0065991, -0.0097011, -0.017600, -0.038143, -0.092550, -0.23769");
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
                    values ("0.097474, 0.11217, 0.14969, 0.24644, 0.50100, 1.1779, 2.9841", \
                        "0.10091, 0.11554, 0.15291, 0.24972, 0.50435, 1.1813, 2.9876", \
                        "0.11117, 0.12563, 0.16270, 0.25932, 0.51422, 1.1915, 2.9979", \
                        "0.13989, 0.15416, 0.19088, 0.28731, 0.54240, 1.2202, 3.0270", \
                        "0.20771, 0.22540, 0.26420, 0.36008, 0.61487, 1.2931, 3.1005", \
                        "0.31907, 0.34902, 0.41300, 0.53454, 0.78936, 1.4671, 3.2749", \
                        "0.49008, 0.54023, 0.64757, 0.85021, 1.1930, 1.8724, 3.6794");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080182, 0.089301, 0.10882, 0.14980, 0.24261, 0.47889, 1.1080", \
                        "0.081764, 0.090941, 0.11055, 0.15158, 0.24442, 0.48075, 1.1099", \
                        "0.091835, 0.10113, 0.12100, 0.16227, 0.25518, 0.49153, 1.1207", \
                        "0.12264, 0.13241, 0.15290, 0.19482, 0.28806, 0.52447, 1.1536", \
                        "0.18102, 0.19562, 0.22274, 0.26961, 0.36454, 0.60101, 1.2301", \
                        "0.25519, 0.28145, 0.32888, 0.40513, 0.52864, 0.76912, 1.3975", \
                        "0.30649, 0.35829, 0.45127, 0.58964, 0.79512, 1.1304, 1.7691");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047006, 0.065191, 0.11470, 0.24857, 0.60736, 1.5658, 4.1251", \
                        "0.047065, 0.064989, 0.11472, 0.24857, 0.60728, 1.5658, 4.1251", \
                        "0.047074, 0.065211, 0.11477, 0.24863, 0.60733, 1.5657, 4.1250", \
                        "0.047406, 0.065316, 0.11482, 0.24859, 0.60734, 1.5657, 4.1251", \
                        "0.063483, 0.078388, 0.12126, 0.24885, 0.60737, 1.5657, 4.1252", \
                        "0.10780, 0.13137, 0.18107, 0.28502, 0.60955, 1.5658, 4.1252", \
                        "0.18648, 0.22512, 0.30522, 0.44826, 0.71232, 1.5701, 4.1250");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031471, 0.038471, 0.055350, 0.096924, 0.20874, 0.52128, 1.3671", \
                        "0.031634, 0.038598, 0.055380, 0.096959, 0.20876, 0.52130, 1.3673", \
                        "0.032439, 0.039234, 0.055781, 0.097055, 0.20872, 0.52112, 1.3669", \
                        "0.036328, 0.042317, 0.057867, 0.098138, 0.20913, 0.52135, 1.3675", \
                        "0.064296, 0.067412, 0.076910, 0.10794, 0.21175, 0.52156, 1.3673", \
                        "0.13622, 0.13824, 0.14438, 0.17061, 0.25113, 0.52751, 1.3675", \
                        "0.28382, 0.29443, 0.30476, 0.32334, 0.41069, 0.64319, 1.3810");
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
                    values ("0.097417, 0.11212, 0.14963, 0.24642, 0.50094, 1.1779, 2.9840", \
                        "0.10085, 0.11549, 0.15287, 0.24967, 0.50430, 1.1813, 2.9875", \
                        "0.11113, 0.12559, 0.16267, 0.25929, 0.51420, 1.1915, 2.9979", \
                        "0.13985, 0.15416, 0.19087, 0.28730, 0.54238, 1.2202, 3.0270", \
                        "0.20768, 0.22540, 0.26419, 0.36008, 0.61486, 1.2931, 3.1005", \
                        "0.31913, 0.34903, 0.41301, 0.53455, 0.78936, 1.4671, 3.2749", \
                        "0.49008, 0.54023, 0.64757, 0.85021, 1.1930, 1.8724, 3.6793");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080213, 0.089323, 0.10884, 0.14982, 0.24260, 0.47890, 1.1081", \
                        "0.081777, 0.090960, 0.11056, 0.15160, 0.24444, 0.48076, 1.1099", \
                        "0.091850, 0.10114, 0.12101, 0.16227, 0.25518, 0.49153, 1.1207", \
                        "0.12264, 0.13241, 0.15291, 0.19482, 0.28805, 0.52446, 1.1536", \
                        "0.18103, 0.19561, 0.22274, 0.26961, 0.36452, 0.60100, 1.2301", \
                        "0.25519, 0.28146, 0.32888, 0.40513, 0.52864, 0.76910, 1.3975", \
                        "0.30650, 0.35829, 0.45127, 0.58965, 0.79512, 1.1304, 1.7691");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047006, 0.065203, 0.11476, 0.24863, 0.60731, 1.5658, 4.1251", \
                        "0.047068, 0.065114, 0.11472, 0.24858, 0.60727, 1.5658, 4.1251", \
                        "0.047081, 0.065218, 0.11477, 0.24863, 0.60725, 1.5657, 4.1250", \
                        "0.047419, 0.065361, 0.11477, 0.24859, 0.60731, 1.5657, 4.1251", \
                        "0.063482, 0.078423, 0.12121, 0.24884, 0.60739, 1.5657, 4.1252", \
                        "0.10779, 0.13142, 0.18112, 0.28505, 0.60951, 1.5658, 4.1252", \
                        "0.18648, 0.22513, 0.30521, 0.44826, 0.71232, 1.5701, 4.1251");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031480, 0.038469, 0.055353, 0.096926, 0.20877, 0.52128, 1.3671", \
                        "0.031666, 0.038618, 0.055383, 0.096953, 0.20878, 0.52130, 1.3673", \
                        "0.032440, 0.039221, 0.055780, 0.097048, 0.20872, 0.52111, 1.3669", \
                        "0.036327, 0.042317, 0.057866, 0.098130, 0.20912, 0.52135, 1.3675", \
                        "0.064295, 0.067412, 0.076907, 0.10793, 0.21173, 0.52156, 1.3673", \
                        "0.13623, 0.13824, 0.14438, 0.17060, 0.25113, 0.52750, 1.3675", \
                        "0.28382, 0.29443, 0.30475, 0.32334, 0.41068, 0.64317, 1.3809");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.086966, 0.10161, 0.13900, 0.23549, 0.48980, 1.1665, 2.9727", \
                        "0.091344, 0.10593, 0.14318, 0.23974, 0.49414, 1.1710, 2.9772", \
                        "0.10313, 0.11752, 0.15447, 0.25106, 0.50583, 1.1830, 2.9894", \
                        "0.13403, 0.14824, 0.18495, 0.28126, 0.53633, 1.2141, 3.0209", \
                        "0.20278, 0.22100, 0.26045, 0.35636, 0.61111, 1.2893, 3.0967", \
                        "0.31416, 0.34467, 0.40970, 0.53219, 0.78719, 1.4649, 3.2727", \
                        "0.48586, 0.53634, 0.64449, 0.84817, 1.1918, 1.8713, 3.6782");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092749, 0.10191, 0.12152, 0.16257, 0.25539, 0.49175, 1.1209", \
                        "0.093313, 0.10253, 0.12220, 0.16332, 0.25616, 0.49255, 1.1217", \
                        "0.10079, 0.11011, 0.13000, 0.17133, 0.26431, 0.50074, 1.1299", \
                        "0.12893, 0.13853, 0.15896, 0.20085, 0.29413, 0.53052, 1.1597", \
                        "0.18684, 0.20087, 0.22745, 0.27377, 0.36859, 0.60514, 1.2343", \
                        "0.26113, 0.28680, 0.33347, 0.40908, 0.53176, 0.77192, 1.4005", \
                        "0.31172, 0.36369, 0.45605, 0.59385, 0.79820, 1.1327, 1.7711");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046284, 0.064548, 0.11425, 0.24844, 0.60725, 1.5658, 4.1251", \
                        "0.046392, 0.064497, 0.11448, 0.24858, 0.60737, 1.5658, 4.1251", \
                        "0.046485, 0.064628, 0.11446, 0.24857, 0.60729, 1.5658, 4.1252", \
                        "0.047257, 0.065168, 0.11454, 0.24856, 0.60735, 1.5658, 4.1251", \
                        "0.065418, 0.080284, 0.12235, 0.24899, 0.60739, 1.5658, 4.1252", \
                        "0.10974, 0.13356, 0.18357, 0.28656, 0.60969, 1.5658, 4.1251", \
                        "0.18871, 0.22748, 0.30765, 0.44994, 0.71310, 1.5700, 4.1251");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031721, 0.038625, 0.055396, 0.096870, 0.20871, 0.52130, 1.3672", \
                        "0.031804, 0.038728, 0.055478, 0.096960, 0.20875, 0.52116, 1.3674", \
                        "0.032380, 0.039213, 0.055769, 0.097086, 0.20878, 0.52131, 1.3674", \
                        "0.035296, 0.041662, 0.057437, 0.097943, 0.20906, 0.52115, 1.3668", \
                        "0.061012, 0.064519, 0.074763, 0.10694, 0.21151, 0.52158, 1.3669", \
                        "0.13248, 0.13420, 0.14107, 0.16844, 0.24971, 0.52705, 1.3671", \
                        "0.28222, 0.29257, 0.30244, 0.32086, 0.40881, 0.64177, 1.3803");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0083848, 0.0095404, 0.012529, 0.020280, 0.040724, 0.095095, 0.23959", \
                        "0.0083736, 0.0095193, 0.012497, 0.020251, 0.040706, 0.095090, 0.23958", \
                        "0.0083236, 0.0094527, 0.012409, 0.020164, 0.040651, 0.095068, 0.23958", \
                        "0.0082476, 0.0093599, 0.012290, 0.020028, 0.040541, 0.095009, 0.23957", \
                        "0.0082184, 0.0093089, 0.012207, 0.019901, 0.040394, 0.094906, 0.23954", \
                        "0.0083051, 0.0093702, 0.012230, 0.019864, 0.040287, 0.094774, 0.23950", \
                        "0.0087230, 0.0097484, 0.012537, 0.020075, 0.040362, 0.094721, 0.23950");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0039376, -0.0049257, -0.0076626, -0.015199, -0.035505, -0.089839, -0.23497", \
                        "-0.0039674, -0.0049513, -0.0076950, -0.015215, -0.035512, -0.089841, -0.23498", \
                        "-0.0040416, -0.0050372, -0.0077669, -0.015260, -0.035536, -0.089850, -0.23498", \
                        "-0.0040997, -0.0051217, -0.0078698, -0.015340, -0.035576, -0.089868, -0.23499", \
                        "-0.0040072, -0.0050771, -0.0078966, -0.015411, -0.035631, -0.089896, -0.23500", \
                        "-0.0036215, -0.0047544, -0.0076896, -0.015348, -0.035647, -0.089916, -0.23501", \
                        "-0.0026667, -0.0038903, -0.0069927, -0.014890, -0.035437, -0.089845, -0.23498");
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
                    values ("0.086966, 0.10161, 0.13900, 0.23549, 0.48980, 1.1665, 2.9727", \
                        "0.091344, 0.10593, 0.14318, 0.23974, 0.49414, 1.1710, 2.9772", \
                        "0.10313, 0.11752, 0.15447, 0.25106, 0.50583, 1.1830, 2.9894", \
                        "0.13403, 0.14822, 0.18495, 0.28126, 0.53633, 1.2141, 3.0209", \
                        "0.20278, 0.22099, 0.26045, 0.35636, 0.61111, 1.2893, 3.0967", \
                        "0.31416, 0.34467, 0.40970, 0.53218, 0.78718, 1.4649, 3.2727", \
                        "0.48586, 0.53634, 0.64449, 0.84816, 1.1917, 1.8713, 3.6782");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092745, 0.10191, 0.12151, 0.16257, 0.25539, 0.49175, 1.1209", \
                        "0.093311, 0.10252, 0.12220, 0.16332, 0.25616, 0.49255, 1.1217", \
                        "0.10079, 0.11011, 0.13000, 0.17133, 0.26431, 0.50074, 1.1299", \
                        "0.12893, 0.13853, 0.15896, 0.20085, 0.29413, 0.53052, 1.1597", \
                        "0.18684, 0.20087, 0.22745, 0.27377, 0.36859, 0.60514, 1.2343", \
                        "0.26112, 0.28679, 0.33346, 0.40908, 0.53176, 0.77192, 1.4005", \
                        "0.31172, 0.36369, 0.45605, 0.59385, 0.79820, 1.1327, 1.7711");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046273, 0.064548, 0.11425, 0.24842, 0.60725, 1.5658, 4.1251", \
                        "0.046392, 0.064487, 0.11425, 0.24858, 0.60737, 1.5658, 4.1251", \
                        "0.046339, 0.064628, 0.11444, 0.24857, 0.60729, 1.5658, 4.1252", \
                        "0.047159, 0.065081, 0.11454, 0.24856, 0.60735, 1.5658, 4.1251", \
                        "0.065418, 0.080279, 0.12235, 0.24899, 0.60739, 1.5658, 4.1252", \
                        "0.10974, 0.13356, 0.18356, 0.28654, 0.60969, 1.5658, 4.1251", \
                        "0.18871, 0.22748, 0.30765, 0.44994, 0.71310, 1.5700, 4.1251");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031721, 0.038625, 0.055396, 0.096870, 0.20871, 0.52130, 1.3672", \
                        "0.031804, 0.038728, 0.055478, 0.096960, 0.20875, 0.52116, 1.3674", \
                        "0.032380, 0.039213, 0.055769, 0.097086, 0.20878, 0.52131, 1.3674", \
                        "0.035296, 0.041662, 0.057437, 0.097943, 0.20906, 0.52115, 1.3668", \
                        "0.061012, 0.064513, 0.074763, 0.10694, 0.21151, 0.52156, 1.3668", \
                        "0.13248, 0.13420, 0.14106, 0.16844, 0.24971, 0.52705, 1.3671", \
                        "0.28222, 0.29257, 0.30244, 0.32086, 0.40881, 0.64177, 1.3799");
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
                    values ("0.086966, 0.10161, 0.13900, 0.23548, 0.48980, 1.1665, 2.9727", \
                        "0.091340, 0.10593, 0.14317, 0.23974, 0.49414, 1.1710, 2.9772", \
                        "0.10312, 0.11752, 0.15446, 0.25106, 0.50583, 1.1830, 2.9894", \
                        "0.13402, 0.14824, 0.18495, 0.28125, 0.53633, 1.2141, 3.0209", \
                        "0.20278, 0.22100, 0.26045, 0.35636, 0.61111, 1.2893, 3.0967", \
                        "0.31416, 0.34466, 0.40970, 0.53219, 0.78719, 1.4649, 3.2727", \
                        "0.48586, 0.53634, 0.64449, 0.84817, 1.1918, 1.8713, 3.6782");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092749, 0.10191, 0.12152, 0.16256, 0.25538, 0.49174, 1.1209", \
                        "0.093313, 0.10253, 0.12219, 0.16332, 0.25616, 0.49253, 1.1217", \
                        "0.10079, 0.11011, 0.13000, 0.17133, 0.26430, 0.50073, 1.1299", \
                        "0.12893, 0.13853, 0.15896, 0.20084, 0.29412, 0.53051, 1.1597", \
                        "0.18684, 0.20087, 0.22745, 0.27377, 0.36857, 0.60513, 1.2342", \
                        "0.26113, 0.28680, 0.33347, 0.40908, 0.53175, 0.77190, 1.4005", \
                        "0.31172, 0.36369, 0.45605, 0.59385, 0.79820, 1.1327, 1.7710");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046284, 0.064544, 0.11425, 0.24844, 0.60725, 1.5658, 4.1251", \
                        "0.046383, 0.064497, 0.11448, 0.24858, 0.60731, 1.5658, 4.1251", \
                        "0.046485, 0.064582, 0.11446, 0.24856, 0.60728, 1.5658, 4.1252", \
                        "0.047257, 0.065168, 0.11451, 0.24853, 0.60735, 1.5658, 4.1251", \
                        "0.065417, 0.080284, 0.12232, 0.24898, 0.60739, 1.5658, 4.1251", \
                        "0.10974, 0.13355, 0.18357, 0.28656, 0.60969, 1.5658, 4.1251", \
                        "0.18871, 0.22748, 0.30765, 0.44994, 0.71309, 1.5700, 4.1251");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031719, 0.038623, 0.055392, 0.096857, 0.20869, 0.52130, 1.3672", \
                        "0.031803, 0.038725, 0.055467, 0.096948, 0.20865, 0.52114, 1.3674", \
                        "0.032377, 0.039209, 0.055764, 0.097073, 0.20877, 0.52131, 1.3674", \
                        "0.035294, 0.041662, 0.057432, 0.097933, 0.20905, 0.52114, 1.3668", \
                        "0.060993, 0.064519, 0.074756, 0.10692, 0.21148, 0.52158, 1.3669", \
                        "0.13248, 0.13420, 0.14107, 0.16843, 0.24968, 0.52704, 1.3670", \
                        "0.28221, 0.29257, 0.30244, 0.32086, 0.40880, 0.64175, 1.3803");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20550, 0.21986, 0.25657, 0.35233, 0.60646, 1.2836, 3.0901", \
                        "0.20946, 0.22379, 0.26052, 0.35632, 0.61040, 1.2875, 3.0940", \
                        "0.22131, 0.23567, 0.27236, 0.36822, 0.62228, 1.2994, 3.1058", \
                        "0.25283, 0.26720, 0.30391, 0.39984, 0.65388, 1.3309, 3.1373", \
                        "0.32890, 0.34330, 0.38009, 0.47614, 0.73022, 1.4071, 3.2134", \
                        "0.47167, 0.48610, 0.52290, 0.61898, 0.87319, 1.5500, 3.3562", \
                        "0.69284, 0.70762, 0.74471, 0.84088, 1.0950, 1.7716, 3.5778");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13534, 0.14442, 0.16385, 0.20443, 0.29687, 0.53315, 1.1623", \
                        "0.13934, 0.14841, 0.16786, 0.20844, 0.30090, 0.53722, 1.1663", \
                        "0.15105, 0.16013, 0.17953, 0.22013, 0.31261, 0.54890, 1.1781", \
                        "0.18203, 0.19103, 0.21044, 0.25109, 0.34361, 0.57998, 1.2091", \
                        "0.25591, 0.26503, 0.28463, 0.32559, 0.41837, 0.65486, 1.2840", \
                        "0.38607, 0.39742, 0.42074, 0.46649, 0.56321, 0.80012, 1.4292", \
                        "0.58739, 0.60257, 0.63285, 0.68791, 0.79276, 1.0340, 1.6645");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047975, 0.065767, 0.11500, 0.24870, 0.60733, 1.5658, 4.1251", \
                        "0.047979, 0.065727, 0.11502, 0.24856, 0.60737, 1.5658, 4.1250", \
                        "0.048018, 0.065823, 0.11491, 0.24870, 0.60732, 1.5657, 4.1251", \
                        "0.047957, 0.065753, 0.11494, 0.24865, 0.60727, 1.5658, 4.1251", \
                        "0.049083, 0.066815, 0.11584, 0.24878, 0.60741, 1.5657, 4.1251", \
                        "0.054876, 0.071633, 0.11860, 0.25072, 0.60860, 1.5658, 4.1251", \
                        "0.070059, 0.084906, 0.12695, 0.25367, 0.61019, 1.5674, 4.1252");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032791, 0.039599, 0.056270, 0.097458, 0.20890, 0.52132, 1.3674", \
                        "0.032765, 0.039595, 0.056306, 0.097458, 0.20886, 0.52132, 1.3675", \
                        "0.032680, 0.039661, 0.056273, 0.097435, 0.20895, 0.52133, 1.3674", \
                        "0.032592, 0.039429, 0.056210, 0.097429, 0.20896, 0.52125, 1.3673", \
                        "0.031893, 0.038823, 0.055749, 0.097280, 0.20891, 0.52121, 1.3671", \
                        "0.042621, 0.049366, 0.065502, 0.10535, 0.21359, 0.52187, 1.3675", \
                        "0.061857, 0.069737, 0.086740, 0.12534, 0.22769, 0.52958, 1.3695");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019054, 0.020159, 0.023075, 0.030783, 0.051218, 0.10562, 0.24999", \
                        "0.018867, 0.019972, 0.022890, 0.030612, 0.051008, 0.10541, 0.24989", \
                        "0.018620, 0.019753, 0.022661, 0.030348, 0.050776, 0.10518, 0.24966", \
                        "0.018461, 0.019571, 0.022490, 0.030198, 0.050621, 0.10502, 0.24951", \
                        "0.018406, 0.019517, 0.022441, 0.030144, 0.050585, 0.10497, 0.24949", \
                        "0.018503, 0.019614, 0.022545, 0.030264, 0.050705, 0.10510, 0.24967", \
                        "0.018957, 0.020061, 0.022996, 0.030723, 0.051182, 0.10560, 0.25031");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0061689, 0.0052032, 0.0025113, -0.0049775, -0.025330, -0.079613, -0.22475", \
                        "0.0059521, 0.0050193, 0.0022996, -0.0051924, -0.025445, -0.079823, -0.22496", \
                        "0.0057264, 0.0047640, 0.0020699, -0.0054174, -0.025712, -0.079999, -0.22527", \
                        "0.0055602, 0.0045689, 0.0018714, -0.0055990, -0.025874, -0.080185, -0.22533", \
                        "0.0054233, 0.0044316, 0.0017158, -0.0057343, -0.025963, -0.080251, -0.22537", \
                        "0.0054986, 0.0044824, 0.0017456, -0.0057037, -0.025898, -0.080159, -0.22526", \
                        "0.0060349, 0.0049890, 0.0022092, -0.0052687, -0.025448, -0.079673, -0.22475");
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
                    values ("0.20550, 0.21986, 0.25657, 0.35233, 0.60646, 1.2836, 3.0901", \
                        "0.20946, 0.22379, 0.26052, 0.35632, 0.61040, 1.2875, 3.0940", \
                        "0.22131, 0.23567, 0.27236, 0.36822, 0.62228, 1.2994, 3.1058", \
                        "0.25283, 0.26720, 0.30391, 0.39984, 0.65388, 1.3309, 3.1373", \
                        "0.32890, 0.34330, 0.38009, 0.47614, 0.73022, 1.4071, 3.2134", \
                        "0.47167, 0.48610, 0.52290, 0.61898, 0.87319, 1.5500, 3.3562", \
                        "0.69284, 0.70762, 0.74471, 0.84088, 1.0950, 1.7716, 3.5778");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12995, 0.13906, 0.15883, 0.20012, 0.29309, 0.52949, 1.1586", \
                        "0.13521, 0.14433, 0.16406, 0.20536, 0.29835, 0.53474, 1.1639", \
                        "0.14771, 0.15683, 0.17651, 0.21778, 0.31076, 0.54715, 1.1763", \
                        "0.17785, 0.18693, 0.20657, 0.24775, 0.34071, 0.57706, 1.2062", \
                        "0.23726, 0.24624, 0.26582, 0.30694, 0.39984, 0.63616, 1.2654", \
                        "0.31235, 0.32148, 0.34111, 0.38208, 0.47418, 0.70948, 1.3386", \
                        "0.39801, 0.40737, 0.42744, 0.46904, 0.56198, 0.79722, 1.4242");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047975, 0.065767, 0.11500, 0.24870, 0.60733, 1.5657, 4.1251", \
                        "0.047979, 0.065727, 0.11502, 0.24850, 0.60737, 1.5657, 4.1250", \
                        "0.048018, 0.065823, 0.11491, 0.24870, 0.60726, 1.5657, 4.1250", \
                        "0.047957, 0.065753, 0.11494, 0.24865, 0.60727, 1.5658, 4.1250", \
                        "0.048060, 0.065790, 0.11507, 0.24878, 0.60741, 1.5657, 4.1251", \
                        "0.048442, 0.065961, 0.11470, 0.24850, 0.60745, 1.5658, 4.1250", \
                        "0.050633, 0.067647, 0.11574, 0.24857, 0.60665, 1.5656, 4.1252");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032791, 0.039599, 0.056270, 0.097458, 0.20890, 0.52132, 1.3674", \
                        "0.032765, 0.039595, 0.056306, 0.097458, 0.20886, 0.52132, 1.3674", \
                        "0.032680, 0.039661, 0.056273, 0.097435, 0.20895, 0.52133, 1.3674", \
                        "0.032592, 0.039429, 0.056210, 0.097429, 0.20896, 0.52112, 1.3673", \
                        "0.031893, 0.038823, 0.055749, 0.097280, 0.20891, 0.52112, 1.3669", \
                        "0.032425, 0.039238, 0.055796, 0.096667, 0.20719, 0.52022, 1.3675", \
                        "0.033533, 0.040343, 0.056945, 0.097870, 0.20849, 0.51892, 1.3648");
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
                    values ("0.096351, 0.11142, 0.14956, 0.24655, 0.50072, 1.1773, 2.9833", \
                        "0.10148, 0.11659, 0.15469, 0.25178, 0.50598, 1.1825, 2.9885", \
                        "0.11347, 0.12839, 0.16626, 0.26354, 0.51811, 1.1948, 3.0008", \
                        "0.14016, 0.15489, 0.19259, 0.28996, 0.54522, 1.2224, 3.0285", \
                        "0.18425, 0.19927, 0.23726, 0.33470, 0.59035, 1.2681, 3.0746", \
                        "0.24553, 0.26127, 0.29958, 0.39729, 0.65387, 1.3320, 3.1390", \
                        "0.31829, 0.33678, 0.37783, 0.47586, 0.73197, 1.4116, 3.2189");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13534, 0.14442, 0.16385, 0.20443, 0.29687, 0.53315, 1.1623", \
                        "0.13934, 0.14841, 0.16786, 0.20844, 0.30090, 0.53722, 1.1663", \
                        "0.15105, 0.16013, 0.17953, 0.22013, 0.31261, 0.54890, 1.1781", \
                        "0.18203, 0.19103, 0.21044, 0.25109, 0.34361, 0.57998, 1.2091", \
                        "0.25591, 0.26503, 0.28463, 0.32559, 0.41837, 0.65486, 1.2840", \
                        "0.38607, 0.39742, 0.42074, 0.46649, 0.56321, 0.80012, 1.4292", \
                        "0.58739, 0.60257, 0.63285, 0.68791, 0.79276, 1.0340, 1.6645");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045944, 0.064363, 0.11434, 0.24857, 0.60725, 1.5658, 4.1251", \
                        "0.045994, 0.064374, 0.11439, 0.24856, 0.60736, 1.5658, 4.1250", \
                        "0.045930, 0.064418, 0.11436, 0.24851, 0.60732, 1.5656, 4.1251", \
                        "0.046323, 0.064616, 0.11428, 0.24835, 0.60725, 1.5658, 4.1251", \
                        "0.049083, 0.066815, 0.11584, 0.24878, 0.60740, 1.5657, 4.1250", \
                        "0.054876, 0.071633, 0.11860, 0.25072, 0.60860, 1.5658, 4.1251", \
                        "0.070059, 0.084906, 0.12695, 0.25367, 0.61019, 1.5674, 4.1251");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029760, 0.036578, 0.053368, 0.095251, 0.20797, 0.52104, 1.3669", \
                        "0.029836, 0.036589, 0.053341, 0.095287, 0.20804, 0.52115, 1.3675", \
                        "0.029793, 0.036603, 0.053416, 0.095279, 0.20797, 0.52119, 1.3673", \
                        "0.029836, 0.036715, 0.053462, 0.095297, 0.20802, 0.52125, 1.3668", \
                        "0.031333, 0.037997, 0.054352, 0.095763, 0.20816, 0.52121, 1.3671", \
                        "0.042621, 0.049366, 0.065502, 0.10535, 0.21359, 0.52187, 1.3672", \
                        "0.061857, 0.069737, 0.086740, 0.12534, 0.22769, 0.52958, 1.3695");
                }
            }
        }
    }
}
