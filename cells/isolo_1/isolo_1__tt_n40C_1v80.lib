/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__tt_n40C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 0.010983;
        leakage_power () {
            value : 0.010695;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0091191;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.012359;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.011758;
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
            capacitance : 0.0019495;
            rise_capacitance : 0.0019506;
            fall_capacitance : 0.0019484;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0018488;
            rise_capacitance : 0.0018483;
            fall_capacitance : 0.0018494;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.053173;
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
                    values ("0.10134, 0.11905, 0.16496, 0.28485, 0.60216, 1.4481, 3.7065", \
                        "0.10598, 0.12370, 0.16961, 0.28960, 0.60699, 1.4529, 3.7113", \
                        "0.11694, 0.13448, 0.18030, 0.30055, 0.61832, 1.4644, 3.7229", \
                        "0.13841, 0.15579, 0.20148, 0.32175, 0.63999, 1.4865, 3.7451", \
                        "0.16891, 0.18629, 0.23185, 0.35215, 0.67058, 1.5175, 3.7764", \
                        "0.20750, 0.22485, 0.27030, 0.39036, 0.70896, 1.5562, 3.8155", \
                        "0.24097, 0.25891, 0.30455, 0.42428, 0.74265, 1.5902, 3.8499");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080322, 0.085537, 0.097968, 0.12769, 0.20305, 0.40238, 0.93395", \
                        "0.086056, 0.091271, 0.10371, 0.13344, 0.20878, 0.40814, 0.93965", \
                        "0.10054, 0.10576, 0.11822, 0.14796, 0.22332, 0.42265, 0.95420", \
                        "0.13536, 0.14060, 0.15310, 0.18293, 0.25834, 0.45772, 0.98923", \
                        "0.20752, 0.21318, 0.22636, 0.25686, 0.33238, 0.53171, 1.0632", \
                        "0.33455, 0.34121, 0.35611, 0.38851, 0.46524, 0.66507, 1.1964", \
                        "0.55485, 0.56368, 0.58287, 0.62086, 0.70032, 0.90013, 1.4322");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059341, 0.081864, 0.14181, 0.30178, 0.72852, 1.8679, 4.9105", \
                        "0.059381, 0.081856, 0.14183, 0.30168, 0.72845, 1.8679, 4.9106", \
                        "0.059359, 0.081859, 0.14187, 0.30164, 0.72851, 1.8679, 4.9107", \
                        "0.059393, 0.081891, 0.14187, 0.30171, 0.72840, 1.8679, 4.9107", \
                        "0.059762, 0.082202, 0.14211, 0.30201, 0.72850, 1.8679, 4.9106", \
                        "0.060876, 0.082859, 0.14232, 0.30201, 0.72868, 1.8680, 4.9106", \
                        "0.065729, 0.086365, 0.14372, 0.30216, 0.72895, 1.8683, 4.9107");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021881, 0.027031, 0.040115, 0.074852, 0.17043, 0.42969, 1.1228", \
                        "0.021882, 0.027033, 0.040116, 0.074847, 0.17042, 0.42972, 1.1229", \
                        "0.021903, 0.027056, 0.040106, 0.074848, 0.17043, 0.42969, 1.1228", \
                        "0.022024, 0.027130, 0.040171, 0.074850, 0.17043, 0.42969, 1.1229", \
                        "0.024646, 0.029697, 0.042503, 0.076257, 0.17070, 0.42966, 1.1229", \
                        "0.031763, 0.036847, 0.049027, 0.081111, 0.17348, 0.43056, 1.1229", \
                        "0.045228, 0.051514, 0.064872, 0.094535, 0.17911, 0.43248, 1.1241");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0090391, 0.010475, 0.014211, 0.023946, 0.049755, 0.11849, 0.29974", \
                        "0.0088951, 0.010321, 0.014060, 0.023805, 0.049627, 0.11835, 0.29961", \
                        "0.0086367, 0.010050, 0.013770, 0.023549, 0.049398, 0.11813, 0.29945", \
                        "0.0083469, 0.0097517, 0.013460, 0.023238, 0.049129, 0.11791, 0.29925", \
                        "0.0081322, 0.0095242, 0.013214, 0.022989, 0.048900, 0.11773, 0.29921", \
                        "0.0080312, 0.0094126, 0.013089, 0.022835, 0.048748, 0.11763, 0.29944", \
                        "0.0080954, 0.0094714, 0.013136, 0.022864, 0.048758, 0.11768, 0.30012");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012513, 0.011175, 0.0075831, -0.0020339, -0.027785, -0.096570, -0.28023", \
                        "0.012335, 0.010997, 0.0074010, -0.0022215, -0.027966, -0.096752, -0.28041", \
                        "0.012144, 0.010800, 0.0072213, -0.0023939, -0.028144, -0.096942, -0.28059", \
                        "0.011930, 0.010608, 0.0070393, -0.0025616, -0.028288, -0.097054, -0.28072", \
                        "0.011739, 0.010423, 0.0068791, -0.0026941, -0.028395, -0.097141, -0.28080", \
                        "0.011620, 0.010303, 0.0067658, -0.0027797, -0.028446, -0.097171, -0.28081", \
                        "0.011658, 0.010339, 0.0067957, -0.0027400, -0.028375, -0.097070, -0.28070");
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
                    values ("0.10134, 0.11905, 0.16496, 0.28485, 0.60216, 1.4481, 3.7065", \
                        "0.10598, 0.12370, 0.16961, 0.28960, 0.60699, 1.4529, 3.7113", \
                        "0.11694, 0.13448, 0.18030, 0.30055, 0.61832, 1.4644, 3.7229", \
                        "0.13841, 0.15579, 0.20148, 0.32175, 0.63999, 1.4865, 3.7451", \
                        "0.16891, 0.18629, 0.23185, 0.35215, 0.67058, 1.5175, 3.7764", \
                        "0.20750, 0.22485, 0.27030, 0.39036, 0.70896, 1.5562, 3.8155", \
                        "0.24097, 0.25891, 0.30455, 0.42428, 0.74265, 1.5902, 3.8499");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080322, 0.085537, 0.097968, 0.12769, 0.20305, 0.40238, 0.93395", \
                        "0.086056, 0.091271, 0.10371, 0.13344, 0.20878, 0.40814, 0.93965", \
                        "0.10054, 0.10576, 0.11822, 0.14796, 0.22332, 0.42265, 0.95420", \
                        "0.13536, 0.14060, 0.15310, 0.18293, 0.25834, 0.45772, 0.98923", \
                        "0.20752, 0.21318, 0.22636, 0.25686, 0.33238, 0.53171, 1.0632", \
                        "0.33455, 0.34121, 0.35611, 0.38851, 0.46524, 0.66507, 1.1964", \
                        "0.55485, 0.56368, 0.58287, 0.62086, 0.70032, 0.90013, 1.4322");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059341, 0.081864, 0.14181, 0.30178, 0.72852, 1.8679, 4.9105", \
                        "0.059381, 0.081856, 0.14183, 0.30168, 0.72845, 1.8679, 4.9106", \
                        "0.059359, 0.081859, 0.14187, 0.30164, 0.72851, 1.8679, 4.9107", \
                        "0.059393, 0.081891, 0.14187, 0.30171, 0.72840, 1.8679, 4.9107", \
                        "0.059762, 0.082202, 0.14211, 0.30201, 0.72850, 1.8679, 4.9106", \
                        "0.060876, 0.082859, 0.14232, 0.30201, 0.72868, 1.8680, 4.9106", \
                        "0.065729, 0.086365, 0.14372, 0.30216, 0.72895, 1.8683, 4.9107");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021881, 0.027031, 0.040115, 0.074852, 0.17043, 0.42969, 1.1228", \
                        "0.021882, 0.027033, 0.040116, 0.074847, 0.17042, 0.42972, 1.1229", \
                        "0.021903, 0.027056, 0.040106, 0.074848, 0.17043, 0.42969, 1.1228", \
                        "0.022024, 0.027130, 0.040171, 0.074850, 0.17043, 0.42969, 1.1229", \
                        "0.024646, 0.029697, 0.042503, 0.076257, 0.17070, 0.42966, 1.1229", \
                        "0.031763, 0.036847, 0.049027, 0.081111, 0.17348, 0.43056, 1.1229", \
                        "0.045228, 0.051514, 0.064872, 0.094535, 0.17911, 0.43248, 1.1241");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056413, 0.073899, 0.11950, 0.23905, 0.55629, 1.4022, 3.6607", \
                        "0.060570, 0.078166, 0.12408, 0.24414, 0.56185, 1.4080, 3.6666", \
                        "0.073385, 0.090674, 0.13643, 0.25684, 0.57515, 1.4218, 3.6806", \
                        "0.10576, 0.12261, 0.16790, 0.28793, 0.60658, 1.4539, 3.7131", \
                        "0.16980, 0.19361, 0.24334, 0.36259, 0.68071, 1.5284, 3.7882", \
                        "0.27960, 0.31708, 0.39444, 0.53798, 0.85466, 1.7016, 3.9617", \
                        "0.46959, 0.53016, 0.65373, 0.87808, 1.2603, 2.1043, 4.3633");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017884, 0.021969, 0.032625, 0.060668, 0.13528, 0.33425, 0.86551", \
                        "0.022815, 0.026988, 0.037737, 0.065864, 0.14052, 0.33948, 0.87082", \
                        "0.032478, 0.037989, 0.049482, 0.077698, 0.15240, 0.35147, 0.88268", \
                        "0.045363, 0.054125, 0.072087, 0.10516, 0.17983, 0.37882, 0.91011", \
                        "0.060515, 0.074414, 0.10295, 0.15492, 0.24349, 0.44220, 0.97321", \
                        "0.071678, 0.094334, 0.14034, 0.22279, 0.36089, 0.58927, 1.1192", \
                        "0.056139, 0.094045, 0.17021, 0.30373, 0.52291, 0.87486, 1.4583");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059134, 0.081812, 0.14187, 0.30181, 0.72839, 1.8680, 4.9107", \
                        "0.059159, 0.081760, 0.14180, 0.30183, 0.72849, 1.8680, 4.9107", \
                        "0.058846, 0.081653, 0.14189, 0.30184, 0.72844, 1.8679, 4.9107", \
                        "0.063829, 0.083734, 0.14165, 0.30180, 0.72854, 1.8680, 4.9107", \
                        "0.091166, 0.10846, 0.15425, 0.30220, 0.72854, 1.8679, 4.9107", \
                        "0.14380, 0.16723, 0.21844, 0.33717, 0.72904, 1.8680, 4.9107", \
                        "0.23982, 0.27532, 0.34848, 0.48966, 0.80615, 1.8679, 4.9107");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012408, 0.017476, 0.031102, 0.067500, 0.16466, 0.42417, 1.1172", \
                        "0.012797, 0.017508, 0.031105, 0.067477, 0.16465, 0.42417, 1.1172", \
                        "0.018173, 0.021914, 0.032880, 0.067487, 0.16466, 0.42414, 1.1172", \
                        "0.029900, 0.035338, 0.046924, 0.074237, 0.16466, 0.42418, 1.1172", \
                        "0.051366, 0.059213, 0.076194, 0.10861, 0.18068, 0.42418, 1.1172", \
                        "0.090848, 0.10303, 0.12836, 0.17596, 0.26188, 0.45655, 1.1173", \
                        "0.16545, 0.18433, 0.22337, 0.29509, 0.42108, 0.63940, 1.1740");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0073090, 0.0087251, 0.012426, 0.022146, 0.047946, 0.11668, 0.29799", \
                        "0.0071644, 0.0085790, 0.012307, 0.022051, 0.047918, 0.11667, 0.29800", \
                        "0.0070367, 0.0084362, 0.012161, 0.021949, 0.047862, 0.11667, 0.29806", \
                        "0.0069588, 0.0083457, 0.012024, 0.021800, 0.047727, 0.11658, 0.29801", \
                        "0.0069219, 0.0082868, 0.011948, 0.021672, 0.047577, 0.11647, 0.29802", \
                        "0.0069405, 0.0082948, 0.011923, 0.021602, 0.047454, 0.11634, 0.29808", \
                        "0.0070995, 0.0084331, 0.012014, 0.021634, 0.047413, 0.11624, 0.29828");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.00083364, -0.0021370, -0.0057011, -0.015319, -0.041063, -0.10985, -0.29355", \
                        "-0.00092824, -0.0021988, -0.0057197, -0.015298, -0.041031, -0.10980, -0.29350", \
                        "-0.0011132, -0.0023563, -0.0058205, -0.015332, -0.041018, -0.10978, -0.29342", \
                        "-0.0013408, -0.0025872, -0.0060117, -0.015446, -0.041064, -0.10979, -0.29346", \
                        "-0.0015236, -0.0028112, -0.0062663, -0.015661, -0.041184, -0.10983, -0.29348", \
                        "-0.0015843, -0.0029115, -0.0064470, -0.015910, -0.041389, -0.10994, -0.29352", \
                        "-0.0014583, -0.0028287, -0.0064477, -0.016039, -0.041616, -0.11013, -0.29361");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056413, 0.073899, 0.11950, 0.23905, 0.55629, 1.4022, 3.6607", \
                        "0.060570, 0.078166, 0.12408, 0.24414, 0.56185, 1.4080, 3.6666", \
                        "0.073385, 0.090674, 0.13643, 0.25684, 0.57515, 1.4218, 3.6806", \
                        "0.10576, 0.12261, 0.16790, 0.28793, 0.60658, 1.4539, 3.7131", \
                        "0.16980, 0.19361, 0.24334, 0.36259, 0.68071, 1.5284, 3.7882", \
                        "0.27960, 0.31708, 0.39444, 0.53798, 0.85466, 1.7016, 3.9617", \
                        "0.46959, 0.53016, 0.65373, 0.87808, 1.2603, 2.1043, 4.3633");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017884, 0.021969, 0.032625, 0.060668, 0.13528, 0.33425, 0.86551", \
                        "0.022815, 0.026988, 0.037737, 0.065864, 0.14052, 0.33948, 0.87082", \
                        "0.032478, 0.037989, 0.049482, 0.077698, 0.15240, 0.35147, 0.88268", \
                        "0.045363, 0.054125, 0.072087, 0.10516, 0.17983, 0.37882, 0.91011", \
                        "0.060515, 0.074414, 0.10295, 0.15492, 0.24349, 0.44220, 0.97321", \
                        "0.071678, 0.094334, 0.14034, 0.22279, 0.36089, 0.58927, 1.1192", \
                        "0.056139, 0.094045, 0.17021, 0.30373, 0.52291, 0.87486, 1.4583");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059134, 0.081812, 0.14187, 0.30181, 0.72839, 1.8680, 4.9107", \
                        "0.059159, 0.081760, 0.14180, 0.30183, 0.72849, 1.8680, 4.9107", \
                        "0.058846, 0.081653, 0.14189, 0.30184, 0.72844, 1.8679, 4.9107", \
                        "0.063829, 0.083734, 0.14165, 0.30180, 0.72854, 1.8680, 4.9107", \
                        "0.091166, 0.10846, 0.15425, 0.30220, 0.72854, 1.8679, 4.9107", \
                        "0.14380, 0.16723, 0.21844, 0.33717, 0.72904, 1.8680, 4.9107", \
                        "0.23982, 0.27532, 0.34848, 0.48966, 0.80615, 1.8679, 4.9107");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012408, 0.017476, 0.031102, 0.067500, 0.16466, 0.42417, 1.1172", \
                        "0.012797, 0.017508, 0.031105, 0.067477, 0.16465, 0.42417, 1.1172", \
                        "0.018173, 0.021914, 0.032880, 0.067487, 0.16466, 0.42414, 1.1172", \
                        "0.029900, 0.035338, 0.046924, 0.074237, 0.16466, 0.42418, 1.1172", \
                        "0.051366, 0.059213, 0.076194, 0.10861, 0.18068, 0.42418, 1.1172", \
                        "0.090848, 0.10303, 0.12836, 0.17596, 0.26188, 0.45655, 1.1173", \
                        "0.16545, 0.18433, 0.22337, 0.29509, 0.42108, 0.63940, 1.1740");
                }
            }
        }
    }
}
