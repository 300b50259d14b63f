/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__ss_125C_1v60") {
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 0.046933;
        leakage_power () {
            value : 0.052879;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.039936;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.042117;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.052802;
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
            capacitance : 0.0019240;
            rise_capacitance : 0.0019238;
            fall_capacitance : 0.0019241;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019826;
            rise_capacitance : 0.0019826;
            fall_capacitance : 0.0019827;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.038094;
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
                    values ("0.16094, 0.18329, 0.24187, 0.39616, 0.80616, 1.9000, 4.8205", \
                        "0.16589, 0.18833, 0.24690, 0.40124, 0.81126, 1.9051, 4.8256", \
                        "0.17785, 0.20021, 0.25881, 0.41330, 0.82341, 1.9173, 4.8378", \
                        "0.20603, 0.22831, 0.28694, 0.44165, 0.85211, 1.9461, 4.8667", \
                        "0.25735, 0.27969, 0.33828, 0.49313, 0.90397, 1.9983, 4.9190", \
                        "0.33422, 0.35660, 0.41534, 0.57039, 0.98144, 2.0761, 4.9970", \
                        "0.44137, 0.46442, 0.52374, 0.67874, 1.0900, 2.1850, 5.1062");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12189, 0.13070, 0.15251, 0.20693, 0.34805, 0.72233, 1.7203", \
                        "0.12752, 0.13629, 0.15809, 0.21252, 0.35364, 0.72792, 1.7258", \
                        "0.14099, 0.14978, 0.17161, 0.22607, 0.36720, 0.74147, 1.7393", \
                        "0.17331, 0.18211, 0.20400, 0.25850, 0.39968, 0.77402, 1.7719", \
                        "0.24203, 0.25106, 0.27332, 0.32809, 0.46936, 0.84370, 1.8417", \
                        "0.35268, 0.36260, 0.38650, 0.44322, 0.58599, 0.96025, 1.9581", \
                        "0.51940, 0.53105, 0.55806, 0.61828, 0.76220, 1.1382, 2.1362");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097098, 0.12633, 0.20506, 0.41489, 0.97525, 2.4715, 6.4668", \
                        "0.097086, 0.12650, 0.20510, 0.41499, 0.97530, 2.4715, 6.4668", \
                        "0.097092, 0.12650, 0.20514, 0.41491, 0.97531, 2.4715, 6.4668", \
                        "0.097093, 0.12650, 0.20502, 0.41497, 0.97527, 2.4715, 6.4668", \
                        "0.097681, 0.12687, 0.20520, 0.41487, 0.97535, 2.4715, 6.4667", \
                        "0.099338, 0.12814, 0.20605, 0.41541, 0.97534, 2.4715, 6.4667", \
                        "0.10508, 0.13265, 0.20831, 0.41622, 0.97602, 2.4717, 6.4669");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046089, 0.055644, 0.080941, 0.14958, 0.33688, 0.84052, 2.1853", \
                        "0.046108, 0.055670, 0.080985, 0.14959, 0.33692, 0.84058, 2.1853", \
                        "0.046175, 0.055666, 0.080991, 0.14958, 0.33692, 0.84058, 2.1852", \
                        "0.046171, 0.055710, 0.080948, 0.14957, 0.33689, 0.84041, 2.1853", \
                        "0.048347, 0.057662, 0.082386, 0.15008, 0.33700, 0.84062, 2.1852", \
                        "0.055094, 0.064362, 0.088720, 0.15502, 0.33915, 0.84083, 2.1854", \
                        "0.069915, 0.078825, 0.10176, 0.16393, 0.34319, 0.84373, 2.1861");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0078769, 0.0089806, 0.011883, 0.019545, 0.039910, 0.093239, 0.22532", \
                        "0.0077873, 0.0088915, 0.011796, 0.019460, 0.039825, 0.093159, 0.22527", \
                        "0.0076350, 0.0087369, 0.011643, 0.019314, 0.039685, 0.093034, 0.22519", \
                        "0.0074317, 0.0085303, 0.011437, 0.019121, 0.039514, 0.092900, 0.22518", \
                        "0.0072890, 0.0083829, 0.011286, 0.018980, 0.039392, 0.092871, 0.22549", \
                        "0.0073228, 0.0084101, 0.011303, 0.018993, 0.039420, 0.093098, 0.22665", \
                        "0.0077020, 0.0087868, 0.011675, 0.019352, 0.039786, 0.093802, 0.22950");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010198, 0.0091357, 0.0062913, -0.0013200, -0.021660, -0.075995, -0.22111", \
                        "0.010129, 0.0090667, 0.0062221, -0.0013897, -0.021730, -0.076066, -0.22118", \
                        "0.010026, 0.0089651, 0.0061225, -0.0014882, -0.021829, -0.076165, -0.22128", \
                        "0.0098990, 0.0088430, 0.0060090, -0.0015927, -0.021927, -0.076260, -0.22137", \
                        "0.0097917, 0.0087415, 0.0059200, -0.0016635, -0.021981, -0.076300, -0.22141", \
                        "0.0098120, 0.0087662, 0.0059504, -0.0016163, -0.021917, -0.076225, -0.22133", \
                        "0.010160, 0.0091092, 0.0062912, -0.0012703, -0.021558, -0.075857, -0.22095");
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
                    values ("0.16094, 0.18329, 0.24187, 0.39616, 0.80616, 1.9000, 4.8205", \
                        "0.16589, 0.18833, 0.24690, 0.40124, 0.81126, 1.9051, 4.8256", \
                        "0.17785, 0.20021, 0.25881, 0.41330, 0.82341, 1.9173, 4.8378", \
                        "0.20603, 0.22831, 0.28694, 0.44165, 0.85211, 1.9461, 4.8667", \
                        "0.25735, 0.27969, 0.33828, 0.49313, 0.90397, 1.9983, 4.9190", \
                        "0.33422, 0.35660, 0.41534, 0.57039, 0.98144, 2.0761, 4.9970", \
                        "0.44137, 0.46442, 0.52374, 0.67874, 1.0900, 2.1850, 5.1062");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12189, 0.13070, 0.15251, 0.20693, 0.34805, 0.72233, 1.7203", \
                        "0.12752, 0.13629, 0.15809, 0.21252, 0.35364, 0.72792, 1.7258", \
                        "0.14099, 0.14978, 0.17161, 0.22607, 0.36720, 0.74147, 1.7393", \
                        "0.17331, 0.18211, 0.20400, 0.25850, 0.39968, 0.77402, 1.7719", \
                        "0.24203, 0.25106, 0.27332, 0.32809, 0.46936, 0.84370, 1.8417", \
                        "0.35268, 0.36260, 0.38650, 0.44322, 0.58599, 0.96025, 1.9581", \
                        "0.51940, 0.53105, 0.55806, 0.61828, 0.76220, 1.1382, 2.1362");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097098, 0.12633, 0.20506, 0.41489, 0.97525, 2.4715, 6.4668", \
                        "0.097086, 0.12650, 0.20510, 0.41499, 0.97530, 2.4715, 6.4668", \
                        "0.097092, 0.12650, 0.20514, 0.41491, 0.97531, 2.4715, 6.4668", \
                        "0.097093, 0.12650, 0.20502, 0.41497, 0.97527, 2.4715, 6.4668", \
                        "0.097681, 0.12687, 0.20520, 0.41487, 0.97535, 2.4715, 6.4667", \
                        "0.099338, 0.12814, 0.20605, 0.41541, 0.97534, 2.4715, 6.4667", \
                        "0.10508, 0.13265, 0.20831, 0.41622, 0.97602, 2.4717, 6.4669");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046089, 0.055644, 0.080941, 0.14958, 0.33688, 0.84052, 2.1853", \
                        "0.046108, 0.055670, 0.080985, 0.14959, 0.33692, 0.84058, 2.1853", \
                        "0.046175, 0.055666, 0.080991, 0.14958, 0.33692, 0.84058, 2.1852", \
                        "0.046171, 0.055710, 0.080948, 0.14957, 0.33689, 0.84041, 2.1853", \
                        "0.048347, 0.057662, 0.082386, 0.15008, 0.33700, 0.84062, 2.1852", \
                        "0.055094, 0.064362, 0.088720, 0.15502, 0.33915, 0.84083, 2.1854", \
                        "0.069915, 0.078825, 0.10176, 0.16393, 0.34319, 0.84373, 2.1861");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.085333, 0.10752, 0.16577, 0.31982, 0.72974, 1.8236, 4.7441", \
                        "0.088723, 0.11119, 0.16999, 0.32448, 0.73467, 1.8286, 4.7492", \
                        "0.099043, 0.12162, 0.18075, 0.33592, 0.74667, 1.8409, 4.7616", \
                        "0.12650, 0.14889, 0.20785, 0.36345, 0.77495, 1.8697, 4.7906", \
                        "0.18818, 0.21470, 0.27414, 0.42911, 0.84095, 1.9364, 4.8579", \
                        "0.28287, 0.32462, 0.41368, 0.58481, 0.99535, 2.0909, 5.0129", \
                        "0.42077, 0.48637, 0.62712, 0.89260, 1.3567, 2.4497, 5.3711");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035374, 0.043029, 0.062978, 0.11563, 0.25563, 0.62916, 1.6266", \
                        "0.040730, 0.048482, 0.068588, 0.12139, 0.26148, 0.63512, 1.6325", \
                        "0.053018, 0.060917, 0.081277, 0.13436, 0.27459, 0.64822, 1.6457", \
                        "0.078542, 0.088791, 0.11065, 0.16396, 0.30444, 0.67812, 1.6756", \
                        "0.11597, 0.13262, 0.16773, 0.23279, 0.37332, 0.74709, 1.7444", \
                        "0.16821, 0.19510, 0.25162, 0.35632, 0.53341, 0.90665, 1.9036", \
                        "0.23295, 0.27664, 0.36859, 0.53817, 0.82194, 1.2774, 2.2722");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096560, 0.12619, 0.20506, 0.41485, 0.97532, 2.4715, 6.4668", \
                        "0.096508, 0.12612, 0.20497, 0.41486, 0.97531, 2.4715, 6.4667", \
                        "0.096285, 0.12608, 0.20504, 0.41498, 0.97533, 2.4715, 6.4668", \
                        "0.097766, 0.12595, 0.20494, 0.41488, 0.97523, 2.4715, 6.4668", \
                        "0.12624, 0.14779, 0.21326, 0.41488, 0.97536, 2.4715, 6.4667", \
                        "0.19125, 0.21949, 0.28348, 0.44473, 0.97537, 2.4715, 6.4667", \
                        "0.30488, 0.34723, 0.43776, 0.61574, 1.0440, 2.4716, 6.4669");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029588, 0.039397, 0.065810, 0.13634, 0.32500, 0.82833, 2.1725", \
                        "0.029606, 0.039373, 0.065750, 0.13639, 0.32493, 0.82837, 2.1725", \
                        "0.030265, 0.039428, 0.065802, 0.13640, 0.32495, 0.82845, 2.1726", \
                        "0.042865, 0.049573, 0.070458, 0.13641, 0.32494, 0.82841, 2.1725", \
                        "0.072054, 0.081620, 0.10339, 0.15429, 0.32576, 0.82846, 2.1726", \
                        "0.12544, 0.14046, 0.17197, 0.23407, 0.36852, 0.82869, 2.1724", \
                        "0.22101, 0.24529, 0.29580, 0.38966, 0.55619, 0.91817, 2.1725");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0070046, 0.0081020, 0.010989, 0.018637, 0.038999, 0.092401, 0.22480", \
                        "0.0069148, 0.0080263, 0.010939, 0.018611, 0.038988, 0.092401, 0.22483", \
                        "0.0068004, 0.0079180, 0.010851, 0.018558, 0.038963, 0.092404, 0.22489", \
                        "0.0067014, 0.0078069, 0.010737, 0.018469, 0.038914, 0.092407, 0.22502", \
                        "0.0066703, 0.0077527, 0.010650, 0.018361, 0.038829, 0.092418, 0.22533", \
                        "0.0067644, 0.0078251, 0.010669, 0.018312, 0.038741, 0.092468, 0.22600", \
                        "0.0071430, 0.0081665, 0.010946, 0.018478, 0.038776, 0.092633, 0.22746");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.00055406, -0.0015992, -0.0044251, -0.012027, -0.032372, -0.086723, -0.23187", \
                        "-0.00060305, -0.0016268, -0.0044251, -0.012002, -0.032333, -0.086677, -0.23182", \
                        "-0.00072393, -0.0017234, -0.0044785, -0.012014, -0.032316, -0.086646, -0.23178", \
                        "-0.00090875, -0.0018978, -0.0046137, -0.012086, -0.032340, -0.086643, -0.23177", \
                        "-0.0010603, -0.0020723, -0.0048039, -0.012234, -0.032417, -0.086672, -0.23177", \
                        "-0.0010401, -0.0020989, -0.0049077, -0.012394, -0.032544, -0.086738, -0.23180", \
                        "-0.00065743, -0.0017687, -0.0046870, -0.012343, -0.032619, -0.086813, -0.23184");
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
                    values ("0.085333, 0.10752, 0.16577, 0.31982, 0.72974, 1.8236, 4.7441", \
                        "0.088723, 0.11119, 0.16999, 0.32448, 0.73467, 1.8286, 4.7492", \
                        "0.099043, 0.12162, 0.18075, 0.33592, 0.74667, 1.8409, 4.7616", \
                        "0.12650, 0.14889, 0.20785, 0.36345, 0.77495, 1.8697, 4.7906", \
                        "0.18818, 0.21470, 0.27414, 0.42911, 0.84095, 1.9364, 4.8579", \
                        "0.28287, 0.32462, 0.41368, 0.58481, 0.99535, 2.0909, 5.0129", \
                        "0.42077, 0.48637, 0.62712, 0.89260, 1.3567, 2.4497, 5.3711");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035374, 0.043029, 0.062978, 0.11563, 0.25563, 0.62916, 1.6266", \
                        "0.040730, 0.048482, 0.068588, 0.12139, 0.26148, 0.63512, 1.6325", \
                        "0.053018, 0.060917, 0.081277, 0.13436, 0.27459, 0.64822, 1.6457", \
                        "0.078542, 0.088791, 0.11065, 0.16396, 0.30444, 0.67812, 1.6756", \
                        "0.11597, 0.13262, 0.16773, 0.23279, 0.37332, 0.74709, 1.7444", \
                        "0.16821, 0.19510, 0.25162, 0.35632, 0.53341, 0.90665, 1.9036", \
                        "0.23295, 0.27664, 0.36859, 0.53817, 0.82194, 1.2774, 2.2722");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096560, 0.12619, 0.20506, 0.41485, 0.97532, 2.4715, 6.4668", \
                        "0.096508, 0.12612, 0.20497, 0.41486, 0.97531, 2.4715, 6.4667", \
                        "0.096285, 0.12608, 0.20504, 0.41498, 0.97533, 2.4715, 6.4668", \
                        "0.097766, 0.12595, 0.20494, 0.41488, 0.97523, 2.4715, 6.4668", \
                        "0.12624, 0.14779, 0.21326, 0.41488, 0.97536, 2.4715, 6.4667", \
                        "0.19125, 0.21949, 0.28348, 0.44473, 0.97537, 2.4715, 6.4667", \
                        "0.30488, 0.34723, 0.43776, 0.61574, 1.0440, 2.4716, 6.4669");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029588, 0.039397, 0.065810, 0.13634, 0.32500, 0.82833, 2.1725", \
                        "0.029606, 0.039373, 0.065750, 0.13639, 0.32493, 0.82837, 2.1725", \
                        "0.030265, 0.039428, 0.065802, 0.13640, 0.32495, 0.82845, 2.1726", \
                        "0.042865, 0.049573, 0.070458, 0.13641, 0.32494, 0.82841, 2.1725", \
                        "0.072054, 0.081620, 0.10339, 0.15429, 0.32576, 0.82846, 2.1726", \
                        "0.12544, 0.14046, 0.17197, 0.23407, 0.36852, 0.82869, 2.1724", \
                        "0.22101, 0.24529, 0.29580, 0.38966, 0.55619, 0.91817, 2.1725");
                }
            }
        }
    }
}
