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
            capacitance : 0.0068298;
            rise_capacitance : 0.0068288;
            fall_capacitance : 0.0068307;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0065285;
            rise_capacitance : 0.0065274;
            fall_capacitance : 0.0065296;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0048695;
            rise_capacitance : 0.0048675;
            fall_capacitance : 0.0048714;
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
                    values ("0.097616, 0.11231, 0.14984, 0.24663, 0.50116, 1.1781, 2.9843", \
                        "0.10106, 0.11568, 0.15306, 0.24987, 0.50451, 1.1815, 2.9877", \
                        "0.11130, 0.12576, 0.16284, 0.25948, 0.51438, 1.1916, 2.9981", \
                        "0.14002, 0.15429, 0.19104, 0.28744, 0.54253, 1.2204, 3.0271", \
                        "0.20786, 0.22554, 0.26431, 0.36020, 0.61502, 1.2932, 3.1006", \
                        "0.31933, 0.34921, 0.41316, 0.53466, 0.78948, 1.4673, 3.2751", \
                        "0.49040, 0.54050, 0.64781, 0.85038, 1.1931, 1.8725, 3.6795");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080304, 0.089411, 0.10893, 0.14992, 0.24270, 0.47902, 1.1082", \
                        "0.081882, 0.091046, 0.11065, 0.15170, 0.24454, 0.48087, 1.1100", \
                        "0.091960, 0.10122, 0.12109, 0.16237, 0.25528, 0.49164, 1.1208", \
                        "0.12272, 0.13249, 0.15301, 0.19491, 0.28816, 0.52457, 1.1537", \
                        "0.18116, 0.19572, 0.22285, 0.26971, 0.36464, 0.60112, 1.2302", \
                        "0.25546, 0.28167, 0.32906, 0.40529, 0.52877, 0.76924, 1.3976", \
                        "0.30700, 0.35875, 0.45165, 0.58993, 0.79534, 1.1306, 1.7692");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047060, 0.065307, 0.11476, 0.24868, 0.60737, 1.5658, 4.1252", \
                        "0.047142, 0.065054, 0.11478, 0.24865, 0.60735, 1.5658, 4.1252", \
                        "0.047139, 0.065272, 0.11482, 0.24871, 0.60737, 1.5658, 4.1250", \
                        "0.047462, 0.065473, 0.11492, 0.24867, 0.60737, 1.5658, 4.1251", \
                        "0.063532, 0.078564, 0.12131, 0.24890, 0.60744, 1.5658, 4.1252", \
                        "0.10785, 0.13146, 0.18114, 0.28508, 0.60961, 1.5658, 4.1252", \
                        "0.18657, 0.22520, 0.30526, 0.44827, 0.71234, 1.5701, 4.1251");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031530, 0.038524, 0.055394, 0.096985, 0.20883, 0.52132, 1.3671", \
                        "0.031732, 0.038676, 0.055476, 0.097012, 0.20885, 0.52133, 1.3673", \
                        "0.032478, 0.039238, 0.055826, 0.097076, 0.20882, 0.52114, 1.3669", \
                        "0.036368, 0.042363, 0.057844, 0.098189, 0.20918, 0.52139, 1.3675", \
                        "0.064337, 0.067449, 0.076948, 0.10798, 0.21179, 0.52161, 1.3670", \
                        "0.13628, 0.13829, 0.14443, 0.17065, 0.25116, 0.52755, 1.3676", \
                        "0.28408, 0.29464, 0.30489, 0.32340, 0.41072, 0.64319, 1.3810");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011030, 0.012175, 0.015172, 0.022948, 0.043418, 0.097809, 0.24230", \
                        "0.011026, 0.012173, 0.015157, 0.022927, 0.043402, 0.097802, 0.24230", \
                        "0.011009, 0.012139, 0.015096, 0.022857, 0.043352, 0.097778, 0.24230", \
                        "0.010952, 0.012063, 0.014992, 0.022729, 0.043246, 0.097721, 0.24228", \
                        "0.010932, 0.012023, 0.014920, 0.022610, 0.043105, 0.097620, 0.24225", \
                        "0.011020, 0.012088, 0.014945, 0.022584, 0.043003, 0.097490, 0.24222", \
                        "0.011444, 0.012470, 0.015258, 0.022796, 0.043081, 0.097439, 0.24222");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0065956, -0.0075923, -0.010344, -0.017889, -0.038204, -0.092535, -0.23768", \
                        "-0.0066498, -0.0076371, -0.010379, -0.017908, -0.038214, -0.092545, -0.23768", \
                        "-0.0067431, -0.0077281, -0.010461, -0.017959, -0.038238, -0.092554, -0.23769", \
                        "-0.0068029, -0.0078223, -0.010567, -0.018038, -0.038279, -0.092573, -0.23770", \
                        "-0.0067177, -0.0077848, -0.010602, -0.018114, -0.038337, -0.092602, -0.23771", \
                        "-0.0063360, -0.0074672, -0.010402, -0.018058, -0.038355, -0.092627, -0.23772", \
                        "-0.0053802, -0.0066053, -0.0097074, -0.017607, -0.038149, -0.092555, -0.23769");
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
                    values ("0.097616, 0.11231, 0.14984, 0.24663, 0.50116, 1.1781, 2.9843", \
                        "0.10106, 0.11568, 0.15306, 0.24987, 0.50451, 1.1815, 2.9877", \
                        "0.11130, 0.12576, 0.16284, 0.25948, 0.51438, 1.1916, 2.9981", \
                        "0.14002, 0.15429, 0.19101, 0.28744, 0.54253, 1.2204, 3.0271", \
                        "0.20786, 0.22554, 0.26431, 0.36020, 0.61502, 1.2932, 3.1006", \
                        "0.31927, 0.34920, 0.41316, 0.53466, 0.78948, 1.4672, 3.2750", \
                        "0.49040, 0.54050, 0.64781, 0.85038, 1.1931, 1.8725, 3.6795");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080272, 0.089387, 0.10891, 0.14990, 0.24270, 0.47900, 1.1082", \
                        "0.081837, 0.091024, 0.11063, 0.15168, 0.24451, 0.48086, 1.1100", \
                        "0.091948, 0.10121, 0.12108, 0.16236, 0.25528, 0.49164, 1.1208", \
                        "0.12272, 0.13249, 0.15300, 0.19491, 0.28816, 0.52457, 1.1537", \
                        "0.18116, 0.19572, 0.22284, 0.26971, 0.36464, 0.60112, 1.2302", \
                        "0.25546, 0.28166, 0.32905, 0.40528, 0.52877, 0.76924, 1.3976", \
                        "0.30700, 0.35875, 0.45164, 0.58992, 0.79534, 1.1306, 1.7692");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047060, 0.065257, 0.11471, 0.24868, 0.60737, 1.5658, 4.1252", \
                        "0.047142, 0.065054, 0.11478, 0.24865, 0.60735, 1.5658, 4.1252", \
                        "0.047131, 0.065265, 0.11482, 0.24871, 0.60736, 1.5658, 4.1250", \
                        "0.047462, 0.065413, 0.11482, 0.24867, 0.60737, 1.5658, 4.1251", \
                        "0.063532, 0.078564, 0.12131, 0.24890, 0.60744, 1.5658, 4.1252", \
                        "0.10785, 0.13135, 0.18108, 0.28506, 0.60961, 1.5658, 4.1252", \
                        "0.18657, 0.22519, 0.30526, 0.44827, 0.71233, 1.5701, 4.1250");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031521, 0.038521, 0.055391, 0.096985, 0.20881, 0.52132, 1.3671", \
                        "0.031700, 0.038649, 0.055475, 0.097012, 0.20874, 0.52133, 1.3673", \
                        "0.032478, 0.039238, 0.055826, 0.097076, 0.20880, 0.52114, 1.3669", \
                        "0.036368, 0.042363, 0.057844, 0.098189, 0.20918, 0.52139, 1.3675", \
                        "0.064337, 0.067449, 0.076948, 0.10798, 0.21179, 0.52161, 1.3670", \
                        "0.13628, 0.13829, 0.14443, 0.17065, 0.25116, 0.52755, 1.3675", \
                        "0.28408, 0.29464, 0.30489, 0.32340, 0.41072, 0.64319, 1.3810");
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
                    values ("0.097558, 0.11226, 0.14978, 0.24654, 0.50110, 1.1780, 2.9842", \
                        "0.10099, 0.11563, 0.15302, 0.24982, 0.50446, 1.1814, 2.9877", \
                        "0.11126, 0.12573, 0.16281, 0.25944, 0.51434, 1.1916, 2.9980", \
                        "0.14000, 0.15428, 0.19104, 0.28743, 0.54252, 1.2203, 3.0271", \
                        "0.20782, 0.22553, 0.26431, 0.36020, 0.61500, 1.2932, 3.1006", \
                        "0.31933, 0.34921, 0.41316, 0.53466, 0.78948, 1.4673, 3.2751", \
                        "0.49040, 0.54050, 0.64780, 0.85038, 1.1931, 1.8725, 3.6795");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080304, 0.089411, 0.10893, 0.14992, 0.24270, 0.47902, 1.1082", \
                        "0.081882, 0.091046, 0.11065, 0.15170, 0.24454, 0.48087, 1.1100", \
                        "0.091960, 0.10122, 0.12109, 0.16237, 0.25527, 0.49164, 1.1208", \
                        "0.12272, 0.13249, 0.15301, 0.19491, 0.28815, 0.52456, 1.1537", \
                        "0.18116, 0.19571, 0.22285, 0.26971, 0.36463, 0.60111, 1.2302", \
                        "0.25546, 0.28167, 0.32906, 0.40529, 0.52876, 0.76923, 1.3976", \
                        "0.30700, 0.35875, 0.45165, 0.58993, 0.79533, 1.1306, 1.7692");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047060, 0.065307, 0.11476, 0.24864, 0.60736, 1.5658, 4.1252", \
                        "0.047118, 0.065053, 0.11478, 0.24863, 0.60734, 1.5658, 4.1251", \
                        "0.047139, 0.065272, 0.11478, 0.24870, 0.60737, 1.5658, 4.1250", \
                        "0.047364, 0.065473, 0.11492, 0.24866, 0.60735, 1.5658, 4.1251", \
                        "0.063513, 0.078466, 0.12128, 0.24889, 0.60743, 1.5658, 4.1252", \
                        "0.10785, 0.13146, 0.18114, 0.28508, 0.60957, 1.5658, 4.1252", \
                        "0.18657, 0.22520, 0.30525, 0.44827, 0.71234, 1.5701, 4.1251");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031530, 0.038524, 0.055394, 0.096983, 0.20883, 0.52132, 1.3671", \
                        "0.031732, 0.038676, 0.055476, 0.097006, 0.20885, 0.52133, 1.3673", \
                        "0.032477, 0.039203, 0.055824, 0.097069, 0.20882, 0.52114, 1.3669", \
                        "0.036366, 0.042363, 0.057843, 0.098181, 0.20917, 0.52139, 1.3675", \
                        "0.064336, 0.067448, 0.076945, 0.10796, 0.21178, 0.52161, 1.3670", \
                        "0.13628, 0.13829, 0.14443, 0.17064, 0.25116, 0.52754, 1.3676", \
                        "0.28408, 0.29464, 0.30489, 0.32340, 0.41071, 0.64317, 1.3809");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.087080, 0.10173, 0.13913, 0.23561, 0.48993, 1.1667, 2.9728", \
                        "0.091454, 0.10605, 0.14330, 0.23987, 0.49428, 1.1712, 2.9773", \
                        "0.10322, 0.11763, 0.15459, 0.25119, 0.50596, 1.1832, 2.9895", \
                        "0.13413, 0.14834, 0.18506, 0.28136, 0.53646, 1.2143, 3.0210", \
                        "0.20292, 0.22112, 0.26056, 0.35646, 0.61123, 1.2895, 3.0968", \
                        "0.31436, 0.34485, 0.40985, 0.53230, 0.78730, 1.4650, 3.2728", \
                        "0.48617, 0.53662, 0.64472, 0.84833, 1.1919, 1.8714, 3.6784");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092867, 0.10203, 0.12164, 0.16270, 0.25553, 0.49190, 1.1210", \
                        "0.093427, 0.10264, 0.12231, 0.16345, 0.25631, 0.49268, 1.1218", \
                        "0.10090, 0.11021, 0.13011, 0.17145, 0.26444, 0.50087, 1.1300", \
                        "0.12901, 0.13865, 0.15907, 0.20096, 0.29425, 0.53064, 1.1599", \
                        "0.18698, 0.20101, 0.22756, 0.27389, 0.36871, 0.60527, 1.2344", \
                        "0.26139, 0.28703, 0.33367, 0.40925, 0.53190, 0.77205, 1.4007", \
                        "0.31225, 0.36413, 0.45641, 0.59415, 0.79843, 1.1329, 1.7712");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046349, 0.064598, 0.11431, 0.24851, 0.60731, 1.5658, 4.1252", \
                        "0.046440, 0.064562, 0.11452, 0.24863, 0.60742, 1.5658, 4.1252", \
                        "0.046516, 0.064721, 0.11453, 0.24862, 0.60733, 1.5658, 4.1252", \
                        "0.047340, 0.065185, 0.11457, 0.24859, 0.60743, 1.5658, 4.1252", \
                        "0.065446, 0.080403, 0.12234, 0.24901, 0.60745, 1.5658, 4.1252", \
                        "0.10980, 0.13361, 0.18359, 0.28659, 0.60973, 1.5658, 4.1252", \
                        "0.18882, 0.22757, 0.30769, 0.44995, 0.71311, 1.5700, 4.1252");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031768, 0.038669, 0.055441, 0.096925, 0.20877, 0.52135, 1.3673", \
                        "0.031887, 0.038778, 0.055519, 0.097011, 0.20872, 0.52119, 1.3674", \
                        "0.032413, 0.039233, 0.055840, 0.097137, 0.20883, 0.52135, 1.3674", \
                        "0.035348, 0.041827, 0.057475, 0.097996, 0.20911, 0.52120, 1.3669", \
                        "0.061010, 0.064569, 0.074764, 0.10697, 0.21155, 0.52162, 1.3669", \
                        "0.13255, 0.13427, 0.14110, 0.16847, 0.24973, 0.52709, 1.3671", \
                        "0.28246, 0.29276, 0.30255, 0.32093, 0.40883, 0.64177, 1.3803");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0083937, 0.0095495, 0.012538, 0.020290, 0.040731, 0.095106, 0.23960", \
                        "0.0083824, 0.0095282, 0.012507, 0.020261, 0.040716, 0.095102, 0.23959", \
                        "0.0083323, 0.0094616, 0.012419, 0.020174, 0.040661, 0.095078, 0.23959", \
                        "0.0082562, 0.0093685, 0.012300, 0.020037, 0.040551, 0.095018, 0.23958", \
                        "0.0082265, 0.0093172, 0.012216, 0.019910, 0.040403, 0.094916, 0.23955", \
                        "0.0083131, 0.0093784, 0.012238, 0.019873, 0.040295, 0.094783, 0.23951", \
                        "0.0087309, 0.0097563, 0.012545, 0.020083, 0.040370, 0.094729, 0.23951");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0039389, -0.0049267, -0.0076633, -0.015199, -0.035505, -0.089839, -0.23497", \
                        "-0.0039686, -0.0049523, -0.0076962, -0.015215, -0.035512, -0.089840, -0.23498", \
                        "-0.0040431, -0.0050385, -0.0077677, -0.015261, -0.035536, -0.089850, -0.23498", \
                        "-0.0041015, -0.0051231, -0.0078711, -0.015342, -0.035576, -0.089868, -0.23499", \
                        "-0.0040091, -0.0050790, -0.0078983, -0.015412, -0.035632, -0.089896, -0.23500", \
                        "-0.0036241, -0.0047563, -0.0076913, -0.015350, -0.035648, -0.089917, -0.23501", \
                        "-0.0026680, -0.0038918, -0.0069944, -0.014892, -0.035438, -0.089846, -0.23499");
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
                    values ("0.087080, 0.10173, 0.13913, 0.23561, 0.48993, 1.1667, 2.9728", \
                        "0.091454, 0.10605, 0.14330, 0.23987, 0.49426, 1.1712, 2.9773", \
                        "0.10322, 0.11763, 0.15459, 0.25119, 0.50596, 1.1832, 2.9895", \
                        "0.13413, 0.14834, 0.18506, 0.28136, 0.53646, 1.2143, 3.0210", \
                        "0.20291, 0.22112, 0.26055, 0.35646, 0.61122, 1.2895, 3.0968", \
                        "0.31436, 0.34485, 0.40985, 0.53230, 0.78729, 1.4650, 3.2728", \
                        "0.48617, 0.53662, 0.64471, 0.84833, 1.1919, 1.8714, 3.6784");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092863, 0.10203, 0.12164, 0.16270, 0.25553, 0.49190, 1.1210", \
                        "0.093420, 0.10264, 0.12231, 0.16345, 0.25631, 0.49268, 1.1218", \
                        "0.10090, 0.11021, 0.13011, 0.17145, 0.26444, 0.50087, 1.1300", \
                        "0.12901, 0.13863, 0.15907, 0.20096, 0.29425, 0.53064, 1.1599", \
                        "0.18698, 0.20101, 0.22756, 0.27389, 0.36871, 0.60527, 1.2344", \
                        "0.26138, 0.28703, 0.33366, 0.40925, 0.53190, 0.77205, 1.4007", \
                        "0.31225, 0.36413, 0.45641, 0.59415, 0.79843, 1.1329, 1.7712");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046339, 0.064598, 0.11431, 0.24850, 0.60731, 1.5658, 4.1252", \
                        "0.046440, 0.064537, 0.11431, 0.24863, 0.60742, 1.5658, 4.1251", \
                        "0.046426, 0.064721, 0.11451, 0.24862, 0.60733, 1.5658, 4.1252", \
                        "0.047251, 0.065059, 0.11457, 0.24859, 0.60743, 1.5658, 4.1252", \
                        "0.065446, 0.080397, 0.12229, 0.24901, 0.60745, 1.5658, 4.1252", \
                        "0.10980, 0.13361, 0.18358, 0.28656, 0.60973, 1.5658, 4.1252", \
                        "0.18882, 0.22757, 0.30769, 0.44994, 0.71311, 1.5700, 4.1252");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031768, 0.038669, 0.055441, 0.096925, 0.20877, 0.52134, 1.3673", \
                        "0.031887, 0.038778, 0.055519, 0.097011, 0.20872, 0.52119, 1.3674", \
                        "0.032413, 0.039233, 0.055840, 0.097137, 0.20883, 0.52135, 1.3674", \
                        "0.035348, 0.041773, 0.057475, 0.097996, 0.20911, 0.52120, 1.3669", \
                        "0.061010, 0.064564, 0.074764, 0.10697, 0.21155, 0.52160, 1.3669", \
                        "0.13255, 0.13427, 0.14109, 0.16847, 0.24973, 0.52709, 1.3671", \
                        "0.28246, 0.29276, 0.30255, 0.32093, 0.40883, 0.64177, 1.3799");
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
                    values ("0.087079, 0.10173, 0.13912, 0.23561, 0.48993, 1.1667, 2.9728", \
                        "0.091449, 0.10605, 0.14330, 0.23986, 0.49428, 1.1712, 2.9773", \
                        "0.10322, 0.11763, 0.15458, 0.25119, 0.50596, 1.1832, 2.9895", \
                        "0.13412, 0.14834, 0.18506, 0.28135, 0.53646, 1.2143, 3.0210", \
                        "0.20292, 0.22112, 0.26056, 0.35646, 0.61123, 1.2895, 3.0968", \
                        "0.31436, 0.34485, 0.40985, 0.53230, 0.78730, 1.4650, 3.2728", \
                        "0.48617, 0.53662, 0.64472, 0.84833, 1.1919, 1.8714, 3.6784");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092867, 0.10203, 0.12164, 0.16270, 0.25552, 0.49189, 1.1210", \
                        "0.093427, 0.10264, 0.12231, 0.16345, 0.25629, 0.49267, 1.1218", \
                        "0.10090, 0.11021, 0.13011, 0.17145, 0.26443, 0.50086, 1.1300", \
                        "0.12901, 0.13865, 0.15907, 0.20096, 0.29424, 0.53063, 1.1598", \
                        "0.18698, 0.20101, 0.22756, 0.27388, 0.36869, 0.60525, 1.2344", \
                        "0.26139, 0.28703, 0.33367, 0.40925, 0.53189, 0.77204, 1.4007", \
                        "0.31225, 0.36413, 0.45641, 0.59415, 0.79842, 1.1329, 1.7711");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046349, 0.064595, 0.11431, 0.24851, 0.60731, 1.5658, 4.1252", \
                        "0.046430, 0.064562, 0.11452, 0.24863, 0.60737, 1.5658, 4.1252", \
                        "0.046516, 0.064646, 0.11453, 0.24861, 0.60732, 1.5658, 4.1252", \
                        "0.047340, 0.065185, 0.11454, 0.24855, 0.60743, 1.5658, 4.1252", \
                        "0.065444, 0.080403, 0.12234, 0.24900, 0.60745, 1.5658, 4.1252", \
                        "0.10980, 0.13360, 0.18359, 0.28659, 0.60973, 1.5658, 4.1252", \
                        "0.18882, 0.22757, 0.30769, 0.44995, 0.71311, 1.5700, 4.1252");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031766, 0.038665, 0.055437, 0.096912, 0.20874, 0.52135, 1.3672", \
                        "0.031853, 0.038775, 0.055504, 0.096999, 0.20872, 0.52117, 1.3674", \
                        "0.032409, 0.039227, 0.055834, 0.097124, 0.20881, 0.52135, 1.3674", \
                        "0.035347, 0.041827, 0.057470, 0.097983, 0.20910, 0.52120, 1.3669", \
                        "0.060991, 0.064569, 0.074758, 0.10696, 0.21154, 0.52162, 1.3669", \
                        "0.13254, 0.13426, 0.14110, 0.16846, 0.24970, 0.52708, 1.3670", \
                        "0.28246, 0.29276, 0.30255, 0.32092, 0.40882, 0.64175, 1.3803");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20578, 0.22013, 0.25685, 0.35261, 0.60672, 1.2839, 3.0904", \
                        "0.20972, 0.22406, 0.26079, 0.35661, 0.61068, 1.2878, 3.0943", \
                        "0.22158, 0.23593, 0.27263, 0.36848, 0.62255, 1.2996, 3.1061", \
                        "0.25308, 0.26747, 0.30418, 0.40011, 0.65414, 1.3312, 3.1376", \
                        "0.32918, 0.34356, 0.38036, 0.47641, 0.73050, 1.4074, 3.2137", \
                        "0.47202, 0.48645, 0.52326, 0.61934, 0.87355, 1.5503, 3.3566", \
                        "0.69333, 0.70808, 0.74520, 0.84137, 1.0955, 1.7721, 3.5783");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13548, 0.14457, 0.16399, 0.20458, 0.29703, 0.53331, 1.1624", \
                        "0.13948, 0.14854, 0.16800, 0.20860, 0.30106, 0.53738, 1.1665", \
                        "0.15119, 0.16027, 0.17968, 0.22028, 0.31277, 0.54907, 1.1783", \
                        "0.18217, 0.19119, 0.21057, 0.25124, 0.34375, 0.58015, 1.2093", \
                        "0.25604, 0.26517, 0.28477, 0.32574, 0.41853, 0.65503, 1.2842", \
                        "0.38628, 0.39760, 0.42094, 0.46669, 0.56342, 0.80033, 1.4294", \
                        "0.58769, 0.60289, 0.63314, 0.68821, 0.79306, 1.0343, 1.6648");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048035, 0.065831, 0.11513, 0.24876, 0.60737, 1.5658, 4.1252", \
                        "0.048039, 0.065782, 0.11506, 0.24877, 0.60742, 1.5658, 4.1251", \
                        "0.048078, 0.065837, 0.11497, 0.24875, 0.60741, 1.5658, 4.1252", \
                        "0.048102, 0.065850, 0.11502, 0.24879, 0.60734, 1.5658, 4.1252", \
                        "0.049195, 0.066874, 0.11592, 0.24885, 0.60747, 1.5658, 4.1252", \
                        "0.054854, 0.071676, 0.11860, 0.25078, 0.60865, 1.5659, 4.1252", \
                        "0.070151, 0.084981, 0.12701, 0.25363, 0.61034, 1.5675, 4.1253");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032841, 0.039669, 0.056315, 0.097512, 0.20896, 0.52136, 1.3675", \
                        "0.032816, 0.039669, 0.056356, 0.097513, 0.20891, 0.52133, 1.3675", \
                        "0.032715, 0.039612, 0.056298, 0.097469, 0.20901, 0.52136, 1.3673", \
                        "0.032634, 0.039494, 0.056213, 0.097503, 0.20901, 0.52130, 1.3673", \
                        "0.031925, 0.038881, 0.055799, 0.097335, 0.20896, 0.52131, 1.3672", \
                        "0.042665, 0.049430, 0.065547, 0.10539, 0.21363, 0.52190, 1.3675", \
                        "0.061934, 0.069805, 0.086821, 0.12534, 0.22775, 0.52963, 1.3695");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019077, 0.020183, 0.023099, 0.030807, 0.051241, 0.10564, 0.25002", \
                        "0.018890, 0.019996, 0.022914, 0.030601, 0.051032, 0.10544, 0.24991", \
                        "0.018643, 0.019776, 0.022684, 0.030372, 0.050783, 0.10521, 0.24968", \
                        "0.018484, 0.019594, 0.022513, 0.030216, 0.050652, 0.10504, 0.24953", \
                        "0.018428, 0.019539, 0.022463, 0.030167, 0.050608, 0.10500, 0.24951", \
                        "0.018525, 0.019636, 0.022567, 0.030285, 0.050728, 0.10513, 0.24969", \
                        "0.018979, 0.020087, 0.023017, 0.030746, 0.051205, 0.10562, 0.25033");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0061817, 0.0052163, 0.0025250, -0.0049632, -0.025253, -0.079598, -0.22474", \
                        "0.0059646, 0.0050313, 0.0023130, -0.0051784, -0.025472, -0.079809, -0.22495", \
                        "0.0057385, 0.0047766, 0.0020830, -0.0054038, -0.025723, -0.079985, -0.22525", \
                        "0.0055719, 0.0045954, 0.0018928, -0.0055860, -0.025860, -0.080171, -0.22532", \
                        "0.0054326, 0.0044430, 0.0017277, -0.0057219, -0.025953, -0.080242, -0.22536", \
                        "0.0055089, 0.0044933, 0.0017569, -0.0056934, -0.025886, -0.080146, -0.22525", \
                        "0.0060453, 0.0049989, 0.0022199, -0.0052567, -0.025436, -0.079661, -0.22474");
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
                    values ("0.20578, 0.22013, 0.25685, 0.35261, 0.60672, 1.2839, 3.0904", \
                        "0.20972, 0.22406, 0.26079, 0.35661, 0.61068, 1.2878, 3.0943", \
                        "0.22158, 0.23593, 0.27263, 0.36848, 0.62255, 1.2996, 3.1061", \
                        "0.25308, 0.26747, 0.30418, 0.40011, 0.65414, 1.3312, 3.1376", \
                        "0.32918, 0.34356, 0.38036, 0.47641, 0.73050, 1.4074, 3.2137", \
                        "0.47202, 0.48645, 0.52326, 0.61934, 0.87355, 1.5503, 3.3566", \
                        "0.69333, 0.70808, 0.74520, 0.84137, 1.0955, 1.7721, 3.5783");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13011, 0.13923, 0.15900, 0.20030, 0.29327, 0.52968, 1.1588", \
                        "0.13537, 0.14449, 0.16423, 0.20554, 0.29853, 0.53493, 1.1641", \
                        "0.14786, 0.15697, 0.17668, 0.21796, 0.31095, 0.54734, 1.1765", \
                        "0.17801, 0.18709, 0.20673, 0.24793, 0.34088, 0.57724, 1.2063", \
                        "0.23745, 0.24644, 0.26602, 0.30716, 0.40006, 0.63637, 1.2656", \
                        "0.31262, 0.32176, 0.34138, 0.38237, 0.47447, 0.70978, 1.3389", \
                        "0.39839, 0.40775, 0.42782, 0.46943, 0.56238, 0.79763, 1.4245");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048035, 0.065831, 0.11513, 0.24876, 0.60731, 1.5658, 4.1251", \
                        "0.048039, 0.065782, 0.11506, 0.24877, 0.60742, 1.5658, 4.1251", \
                        "0.048078, 0.065837, 0.11497, 0.24875, 0.60733, 1.5658, 4.1250", \
                        "0.048102, 0.065850, 0.11502, 0.24879, 0.60734, 1.5658, 4.1250", \
                        "0.048091, 0.065836, 0.11508, 0.24877, 0.60747, 1.5658, 4.1252", \
                        "0.048508, 0.066036, 0.11480, 0.24859, 0.60752, 1.5659, 4.1251", \
                        "0.050694, 0.067705, 0.11592, 0.24861, 0.60703, 1.5657, 4.1253");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032841, 0.039669, 0.056315, 0.097512, 0.20896, 0.52136, 1.3675", \
                        "0.032816, 0.039669, 0.056356, 0.097513, 0.20891, 0.52133, 1.3675", \
                        "0.032715, 0.039612, 0.056298, 0.097469, 0.20901, 0.52136, 1.3673", \
                        "0.032634, 0.039494, 0.056213, 0.097503, 0.20901, 0.52112, 1.3673", \
                        "0.031925, 0.038881, 0.055799, 0.097335, 0.20896, 0.52120, 1.3672", \
                        "0.032476, 0.039287, 0.055844, 0.096718, 0.20723, 0.52025, 1.3675", \
                        "0.033582, 0.040391, 0.056996, 0.097923, 0.20853, 0.51896, 1.3648");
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
                    values ("0.096479, 0.11154, 0.14970, 0.24670, 0.50089, 1.1774, 2.9835", \
                        "0.10160, 0.11673, 0.15484, 0.25193, 0.50613, 1.1827, 2.9887", \
                        "0.11360, 0.12852, 0.16639, 0.26364, 0.51826, 1.1949, 3.0010", \
                        "0.14030, 0.15502, 0.19266, 0.29012, 0.54537, 1.2225, 3.0287", \
                        "0.18440, 0.19942, 0.23742, 0.33487, 0.59053, 1.2682, 3.0748", \
                        "0.24572, 0.26145, 0.29975, 0.39751, 0.65407, 1.3322, 3.1392", \
                        "0.31856, 0.33703, 0.37808, 0.47612, 0.73222, 1.4119, 3.2191");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13548, 0.14457, 0.16399, 0.20458, 0.29703, 0.53331, 1.1624", \
                        "0.13948, 0.14854, 0.16800, 0.20860, 0.30106, 0.53738, 1.1665", \
                        "0.15119, 0.16027, 0.17968, 0.22028, 0.31277, 0.54907, 1.1783", \
                        "0.18217, 0.19119, 0.21057, 0.25124, 0.34375, 0.58015, 1.2093", \
                        "0.25604, 0.26517, 0.28477, 0.32574, 0.41853, 0.65503, 1.2842", \
                        "0.38628, 0.39760, 0.42094, 0.46669, 0.56342, 0.80033, 1.4294", \
                        "0.58769, 0.60289, 0.63314, 0.68821, 0.79306, 1.0343, 1.6648");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045994, 0.064354, 0.11440, 0.24863, 0.60737, 1.5658, 4.1252", \
                        "0.046050, 0.064442, 0.11442, 0.24863, 0.60742, 1.5658, 4.1251", \
                        "0.045984, 0.064474, 0.11442, 0.24855, 0.60741, 1.5657, 4.1252", \
                        "0.046375, 0.064648, 0.11443, 0.24856, 0.60729, 1.5658, 4.1252", \
                        "0.049195, 0.066874, 0.11592, 0.24885, 0.60745, 1.5657, 4.1251", \
                        "0.054854, 0.071676, 0.11860, 0.25078, 0.60865, 1.5659, 4.1252", \
                        "0.070151, 0.084981, 0.12701, 0.25363, 0.61034, 1.5675, 4.1252");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029803, 0.036611, 0.053404, 0.095314, 0.20801, 0.52108, 1.3669", \
                        "0.029875, 0.036655, 0.053381, 0.095331, 0.20809, 0.52119, 1.3674", \
                        "0.029833, 0.036649, 0.053446, 0.095261, 0.20800, 0.52126, 1.3673", \
                        "0.029876, 0.036767, 0.053503, 0.095309, 0.20803, 0.52130, 1.3669", \
                        "0.031365, 0.038040, 0.054401, 0.095811, 0.20821, 0.52131, 1.3671", \
                        "0.042665, 0.049430, 0.065547, 0.10539, 0.21363, 0.52190, 1.3673", \
                        "0.061934, 0.069805, 0.086821, 0.12534, 0.22775, 0.52963, 1.3695");
                }
            }
        }
    }
}
