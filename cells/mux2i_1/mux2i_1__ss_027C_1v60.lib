/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ss_027C_1v60") {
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.011391;
        leakage_power () {
            value : 0.016571;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.017057;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.013466;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.0093172;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.0088311;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.013952;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0057258;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.0062119;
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
            capacitance : 0.0066166;
            rise_capacitance : 0.0066156;
            fall_capacitance : 0.0066176;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0063168;
            rise_capacitance : 0.0063159;
            fall_capacitance : 0.0063177;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0047365;
            rise_capacitance : 0.0047371;
            fall_capacitance : 0.0047359;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.053719;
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
                    values ("0.10542, 0.12298, 0.16840, 0.28675, 0.59865, 1.4282, 3.6417", \
                        "0.10956, 0.12699, 0.17224, 0.29050, 0.60250, 1.4322, 3.6458", \
                        "0.12101, 0.13820, 0.18322, 0.30120, 0.61337, 1.4434, 3.6572", \
                        "0.15247, 0.16953, 0.21420, 0.33185, 0.64411, 1.4747, 3.6891", \
                        "0.23379, 0.25173, 0.29624, 0.41354, 0.72531, 1.5562, 3.7711", \
                        "0.39177, 0.42317, 0.48822, 0.61286, 0.92392, 1.7542, 3.9697", \
                        "0.67324, 0.72915, 0.84316, 1.0466, 1.3902, 2.2193, 4.4342");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.087056, 0.095755, 0.11421, 0.15236, 0.23647, 0.44658, 1.0049", \
                        "0.088933, 0.097738, 0.11629, 0.15450, 0.23862, 0.44879, 1.0070", \
                        "0.10139, 0.11036, 0.12912, 0.16749, 0.25166, 0.46182, 1.0201", \
                        "0.13862, 0.14789, 0.16716, 0.20595, 0.29029, 0.50052, 1.0588", \
                        "0.22207, 0.23334, 0.25481, 0.29524, 0.38029, 0.59058, 1.1488", \
                        "0.36725, 0.38772, 0.42278, 0.47997, 0.57691, 0.78815, 1.3460", \
                        "0.56771, 0.62501, 0.70383, 0.80322, 0.95123, 1.2152, 1.7748");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053073, 0.075130, 0.13489, 0.29525, 0.72386, 1.8683, 4.9243", \
                        "0.053166, 0.075110, 0.13491, 0.29529, 0.72387, 1.8683, 4.9244", \
                        "0.053073, 0.075233, 0.13494, 0.29522, 0.72386, 1.8682, 4.9244", \
                        "0.052933, 0.075248, 0.13488, 0.29545, 0.72381, 1.8683, 4.9245", \
                        "0.061429, 0.080621, 0.13602, 0.29534, 0.72384, 1.8683, 4.9245", \
                        "0.10700, 0.13048, 0.17808, 0.30871, 0.72391, 1.8683, 4.9245", \
                        "0.19569, 0.23309, 0.30645, 0.43558, 0.76356, 1.8684, 4.9245");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031540, 0.037818, 0.052831, 0.089100, 0.18501, 0.45489, 1.1903", \
                        "0.031704, 0.037968, 0.052882, 0.089118, 0.18504, 0.45489, 1.1906", \
                        "0.032209, 0.038312, 0.053078, 0.089150, 0.18500, 0.45485, 1.1905", \
                        "0.033834, 0.039677, 0.053977, 0.089588, 0.18513, 0.45493, 1.1903", \
                        "0.048524, 0.051087, 0.061377, 0.093001, 0.18626, 0.45505, 1.1906", \
                        "0.11071, 0.10432, 0.10503, 0.12741, 0.20324, 0.45704, 1.1906", \
                        "0.38132, 0.33956, 0.26477, 0.23245, 0.30256, 0.51955, 1.1949");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010741, 0.011877, 0.014856, 0.022620, 0.043083, 0.097444, 0.24096", \
                        "0.010741, 0.011877, 0.014843, 0.022600, 0.043067, 0.097438, 0.24097", \
                        "0.010731, 0.011852, 0.014793, 0.022531, 0.043013, 0.097410, 0.24097", \
                        "0.010676, 0.011786, 0.014707, 0.022420, 0.042906, 0.097346, 0.24097", \
                        "0.010620, 0.011724, 0.014632, 0.022320, 0.042776, 0.097239, 0.24095", \
                        "0.010578, 0.011672, 0.014571, 0.022244, 0.042670, 0.097108, 0.24094", \
                        "0.010555, 0.011639, 0.014526, 0.022194, 0.042596, 0.097002, 0.24100");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0063655, -0.0073615, -0.010141, -0.017721, -0.038049, -0.092391, -0.23752", \
                        "-0.0064116, -0.0074059, -0.010172, -0.017731, -0.038056, -0.092400, -0.23753", \
                        "-0.0065071, -0.0074955, -0.010231, -0.017765, -0.038068, -0.092401, -0.23754", \
                        "-0.0066146, -0.0076132, -0.010344, -0.017828, -0.038102, -0.092414, -0.23755", \
                        "-0.0066722, -0.0076997, -0.010457, -0.017930, -0.038161, -0.092440, -0.23756", \
                        "-0.0066620, -0.0077128, -0.010520, -0.018033, -0.038240, -0.092484, -0.23758", \
                        "-0.0065566, -0.0076382, -0.010493, -0.018077, -0.038325, -0.092549, -0.23761");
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
                    values ("0.10542, 0.12298, 0.16840, 0.28675, 0.59865, 1.4282, 3.6417", \
                        "0.10956, 0.12699, 0.17224, 0.29050, 0.60250, 1.4322, 3.6458", \
                        "0.12101, 0.13820, 0.18322, 0.30120, 0.61337, 1.4434, 3.6572", \
                        "0.15247, 0.16953, 0.21420, 0.33185, 0.64411, 1.4747, 3.6891", \
                        "0.23379, 0.25173, 0.29624, 0.41354, 0.72531, 1.5562, 3.7711", \
                        "0.39177, 0.42317, 0.48822, 0.61286, 0.92392, 1.7542, 3.9697", \
                        "0.67324, 0.72915, 0.84316, 1.0466, 1.3902, 2.2193, 4.4342");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.087054, 0.095747, 0.11421, 0.15235, 0.23645, 0.44658, 1.0049", \
                        "0.088927, 0.097731, 0.11628, 0.15449, 0.23861, 0.44878, 1.0070", \
                        "0.10139, 0.11036, 0.12912, 0.16748, 0.25166, 0.46182, 1.0201", \
                        "0.13862, 0.14789, 0.16716, 0.20595, 0.29029, 0.50052, 1.0588", \
                        "0.22206, 0.23334, 0.25481, 0.29524, 0.38029, 0.59058, 1.1488", \
                        "0.36725, 0.38772, 0.42278, 0.47997, 0.57691, 0.78815, 1.3460", \
                        "0.56771, 0.62501, 0.70383, 0.80321, 0.95123, 1.2152, 1.7748");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053071, 0.075129, 0.13489, 0.29524, 0.72386, 1.8683, 4.9243", \
                        "0.053165, 0.075110, 0.13490, 0.29529, 0.72387, 1.8683, 4.9244", \
                        "0.053071, 0.075232, 0.13494, 0.29522, 0.72386, 1.8682, 4.9244", \
                        "0.052933, 0.075247, 0.13488, 0.29545, 0.72381, 1.8683, 4.9245", \
                        "0.061426, 0.080620, 0.13602, 0.29534, 0.72384, 1.8683, 4.9245", \
                        "0.10700, 0.13048, 0.17808, 0.30871, 0.72391, 1.8683, 4.9245", \
                        "0.19569, 0.23309, 0.30645, 0.43558, 0.76356, 1.8684, 4.9245");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031540, 0.037818, 0.052831, 0.089100, 0.18499, 0.45489, 1.1903", \
                        "0.031703, 0.037968, 0.052882, 0.089115, 0.18504, 0.45489, 1.1906", \
                        "0.032208, 0.038312, 0.053061, 0.089150, 0.18500, 0.45485, 1.1905", \
                        "0.033834, 0.039677, 0.053977, 0.089588, 0.18513, 0.45493, 1.1903", \
                        "0.048524, 0.051086, 0.061377, 0.093001, 0.18626, 0.45504, 1.1906", \
                        "0.11071, 0.10432, 0.10503, 0.12741, 0.20324, 0.45704, 1.1906", \
                        "0.38132, 0.33956, 0.26477, 0.23245, 0.30256, 0.51955, 1.1949");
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
                    values ("0.10540, 0.12297, 0.16839, 0.28673, 0.59863, 1.4282, 3.6417", \
                        "0.10955, 0.12698, 0.17222, 0.29049, 0.60248, 1.4322, 3.6458", \
                        "0.12101, 0.13820, 0.18321, 0.30119, 0.61336, 1.4434, 3.6572", \
                        "0.15247, 0.16953, 0.21420, 0.33185, 0.64411, 1.4747, 3.6891", \
                        "0.23379, 0.25173, 0.29624, 0.41354, 0.72531, 1.5562, 3.7711", \
                        "0.39177, 0.42317, 0.48822, 0.61286, 0.92392, 1.7542, 3.9697", \
                        "0.67324, 0.72915, 0.84316, 1.0466, 1.3902, 2.2193, 4.4342");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.087056, 0.095755, 0.11421, 0.15236, 0.23647, 0.44658, 1.0049", \
                        "0.088933, 0.097738, 0.11629, 0.15450, 0.23862, 0.44879, 1.0070", \
                        "0.10139, 0.11036, 0.12912, 0.16749, 0.25166, 0.46182, 1.0201", \
                        "0.13862, 0.14789, 0.16716, 0.20595, 0.29029, 0.50052, 1.0588", \
                        "0.22207, 0.23334, 0.25481, 0.29524, 0.38029, 0.59058, 1.1488", \
                        "0.36725, 0.38772, 0.42278, 0.47997, 0.57691, 0.78815, 1.3460", \
                        "0.56771, 0.62501, 0.70383, 0.80322, 0.95123, 1.2152, 1.7748");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053073, 0.075130, 0.13489, 0.29525, 0.72386, 1.8683, 4.9243", \
                        "0.053166, 0.075102, 0.13491, 0.29529, 0.72387, 1.8683, 4.9244", \
                        "0.053073, 0.075233, 0.13494, 0.29522, 0.72386, 1.8682, 4.9244", \
                        "0.052933, 0.075248, 0.13487, 0.29545, 0.72381, 1.8683, 4.9245", \
                        "0.061429, 0.080621, 0.13602, 0.29534, 0.72384, 1.8683, 4.9245", \
                        "0.10700, 0.13048, 0.17808, 0.30871, 0.72391, 1.8683, 4.9245", \
                        "0.19569, 0.23309, 0.30645, 0.43558, 0.76356, 1.8684, 4.9245");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031539, 0.037816, 0.052831, 0.089100, 0.18501, 0.45489, 1.1903", \
                        "0.031704, 0.037968, 0.052882, 0.089118, 0.18501, 0.45489, 1.1906", \
                        "0.032209, 0.038312, 0.053078, 0.089147, 0.18500, 0.45485, 1.1905", \
                        "0.033833, 0.039677, 0.053977, 0.089588, 0.18513, 0.45493, 1.1903", \
                        "0.048524, 0.051087, 0.061377, 0.093000, 0.18626, 0.45505, 1.1906", \
                        "0.11071, 0.10432, 0.10503, 0.12741, 0.20324, 0.45704, 1.1906", \
                        "0.38132, 0.33956, 0.26477, 0.23245, 0.30256, 0.51955, 1.1949");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093558, 0.11116, 0.15656, 0.27457, 0.58611, 1.4155, 3.6289", \
                        "0.098694, 0.11611, 0.16138, 0.27933, 0.59106, 1.4206, 3.6341", \
                        "0.11176, 0.12899, 0.17392, 0.29186, 0.60392, 1.4339, 3.6476", \
                        "0.14570, 0.16275, 0.20742, 0.32507, 0.63729, 1.4678, 3.6821", \
                        "0.22907, 0.24756, 0.29214, 0.40941, 0.72115, 1.5520, 3.7669", \
                        "0.38735, 0.41914, 0.48520, 0.61052, 0.92159, 1.7519, 3.9673", \
                        "0.66899, 0.72557, 0.84039, 1.0450, 1.3890, 2.2180, 4.4329");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10189, 0.11068, 0.12927, 0.16749, 0.25162, 0.46180, 1.0200", \
                        "0.10253, 0.11142, 0.13009, 0.16836, 0.25252, 0.46265, 1.0210", \
                        "0.11158, 0.12059, 0.13947, 0.17793, 0.26216, 0.47239, 1.0307", \
                        "0.14501, 0.15428, 0.17357, 0.21241, 0.29679, 0.50709, 1.0654", \
                        "0.22685, 0.23803, 0.25920, 0.29953, 0.38460, 0.59495, 1.1532", \
                        "0.37319, 0.39285, 0.42751, 0.48390, 0.58030, 0.79153, 1.3494", \
                        "0.57584, 0.63180, 0.70916, 0.80773, 0.95510, 1.2182, 1.7777");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052665, 0.074974, 0.13486, 0.29538, 0.72386, 1.8683, 4.9243", \
                        "0.052626, 0.074966, 0.13488, 0.29531, 0.72379, 1.8682, 4.9245", \
                        "0.052663, 0.074868, 0.13484, 0.29536, 0.72388, 1.8683, 4.9244", \
                        "0.052894, 0.075057, 0.13481, 0.29542, 0.72385, 1.8682, 4.9244", \
                        "0.063613, 0.082228, 0.13671, 0.29532, 0.72377, 1.8682, 4.9245", \
                        "0.11009, 0.13313, 0.18018, 0.30956, 0.72391, 1.8684, 4.9245", \
                        "0.19879, 0.23629, 0.30895, 0.43717, 0.76425, 1.8684, 4.9245");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031507, 0.037777, 0.052747, 0.088972, 0.18494, 0.45484, 1.1906", \
                        "0.031588, 0.037883, 0.052831, 0.089006, 0.18497, 0.45487, 1.1906", \
                        "0.032103, 0.038174, 0.053024, 0.089069, 0.18497, 0.45488, 1.1904", \
                        "0.033515, 0.039256, 0.053736, 0.089433, 0.18504, 0.45491, 1.1904", \
                        "0.045963, 0.049408, 0.060191, 0.092541, 0.18610, 0.45501, 1.1905", \
                        "0.10542, 0.10024, 0.10223, 0.12567, 0.20222, 0.45692, 1.1906", \
                        "0.37410, 0.33068, 0.25767, 0.22918, 0.30032, 0.51803, 1.1943");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0081613, 0.0093034, 0.012279, 0.020020, 0.040453, 0.094799, 0.23832", \
                        "0.0081495, 0.0092877, 0.012249, 0.019988, 0.040433, 0.094788, 0.23832", \
                        "0.0081055, 0.0092274, 0.012168, 0.019901, 0.040373, 0.094762, 0.23832", \
                        "0.0080324, 0.0091426, 0.012065, 0.019780, 0.040263, 0.094698, 0.23831", \
                        "0.0079716, 0.0090736, 0.011981, 0.019670, 0.040126, 0.094588, 0.23830", \
                        "0.0079234, 0.0090177, 0.011917, 0.019588, 0.040015, 0.094454, 0.23829", \
                        "0.0078971, 0.0089837, 0.011871, 0.019536, 0.039940, 0.094346, 0.23834");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0037505, -0.0047449, -0.0075110, -0.015067, -0.035395, -0.089735, -0.23487", \
                        "-0.0037838, -0.0047791, -0.0075360, -0.015084, -0.035400, -0.089739, -0.23488", \
                        "-0.0038644, -0.0048574, -0.0075979, -0.015123, -0.035418, -0.089747, -0.23488", \
                        "-0.0039642, -0.0049665, -0.0076979, -0.015177, -0.035443, -0.089758, -0.23489", \
                        "-0.0040176, -0.0050444, -0.0078042, -0.015275, -0.035501, -0.089782, -0.23490", \
                        "-0.0040009, -0.0050533, -0.0078613, -0.015375, -0.035581, -0.089824, -0.23492", \
                        "-0.0038934, -0.0049747, -0.0078310, -0.015414, -0.035665, -0.089889, -0.23495");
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
                    values ("0.093558, 0.11116, 0.15656, 0.27457, 0.58611, 1.4155, 3.6289", \
                        "0.098694, 0.11611, 0.16138, 0.27933, 0.59106, 1.4206, 3.6341", \
                        "0.11176, 0.12899, 0.17392, 0.29186, 0.60392, 1.4339, 3.6476", \
                        "0.14570, 0.16275, 0.20742, 0.32507, 0.63728, 1.4678, 3.6821", \
                        "0.22907, 0.24756, 0.29214, 0.40941, 0.72115, 1.5520, 3.7669", \
                        "0.38735, 0.41914, 0.48520, 0.61052, 0.92158, 1.7519, 3.9673", \
                        "0.66899, 0.72557, 0.84039, 1.0450, 1.3890, 2.2180, 4.4329");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10188, 0.11068, 0.12926, 0.16748, 0.25162, 0.46180, 1.0200", \
                        "0.10253, 0.11142, 0.13008, 0.16836, 0.25252, 0.46265, 1.0210", \
                        "0.11158, 0.12059, 0.13947, 0.17793, 0.26216, 0.47239, 1.0307", \
                        "0.14501, 0.15428, 0.17357, 0.21241, 0.29679, 0.50709, 1.0654", \
                        "0.22685, 0.23803, 0.25920, 0.29953, 0.38460, 0.59495, 1.1532", \
                        "0.37319, 0.39284, 0.42751, 0.48390, 0.58030, 0.79153, 1.3494", \
                        "0.57584, 0.63180, 0.70916, 0.80773, 0.95510, 1.2182, 1.7777");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052664, 0.074974, 0.13486, 0.29538, 0.72386, 1.8683, 4.9243", \
                        "0.052624, 0.074966, 0.13488, 0.29531, 0.72379, 1.8682, 4.9245", \
                        "0.052662, 0.074867, 0.13484, 0.29536, 0.72388, 1.8683, 4.9244", \
                        "0.052891, 0.075057, 0.13481, 0.29542, 0.72385, 1.8682, 4.9244", \
                        "0.063613, 0.082228, 0.13671, 0.29532, 0.72377, 1.8682, 4.9245", \
                        "0.11009, 0.13313, 0.18018, 0.30956, 0.72391, 1.8684, 4.9245", \
                        "0.19879, 0.23629, 0.30895, 0.43716, 0.76425, 1.8684, 4.9245");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031506, 0.037777, 0.052747, 0.088972, 0.18494, 0.45484, 1.1906", \
                        "0.031588, 0.037883, 0.052831, 0.089006, 0.18497, 0.45487, 1.1906", \
                        "0.032103, 0.038174, 0.053024, 0.089069, 0.18497, 0.45488, 1.1904", \
                        "0.033515, 0.039255, 0.053736, 0.089433, 0.18504, 0.45491, 1.1904", \
                        "0.045963, 0.049408, 0.060191, 0.092541, 0.18610, 0.45501, 1.1905", \
                        "0.10542, 0.10024, 0.10223, 0.12567, 0.20222, 0.45692, 1.1906", \
                        "0.37410, 0.33068, 0.25767, 0.22918, 0.30032, 0.51803, 1.1943");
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
                    values ("0.093558, 0.11116, 0.15656, 0.27457, 0.58611, 1.4155, 3.6289", \
                        "0.098694, 0.11611, 0.16138, 0.27933, 0.59106, 1.4206, 3.6341", \
                        "0.11176, 0.12899, 0.17392, 0.29186, 0.60392, 1.4339, 3.6476", \
                        "0.14570, 0.16275, 0.20742, 0.32507, 0.63729, 1.4678, 3.6821", \
                        "0.22907, 0.24756, 0.29214, 0.40941, 0.72115, 1.5520, 3.7669", \
                        "0.38735, 0.41914, 0.48520, 0.61052, 0.92159, 1.7519, 3.9673", \
                        "0.66899, 0.72557, 0.84039, 1.0450, 1.3890, 2.2180, 4.4329");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10189, 0.11068, 0.12927, 0.16749, 0.25162, 0.46180, 1.0200", \
                        "0.10253, 0.11142, 0.13009, 0.16836, 0.25252, 0.46265, 1.0210", \
                        "0.11158, 0.12059, 0.13947, 0.17793, 0.26216, 0.47239, 1.0307", \
                        "0.14501, 0.15428, 0.17357, 0.21241, 0.29679, 0.50709, 1.0654", \
                        "0.22685, 0.23803, 0.25920, 0.29953, 0.38460, 0.59495, 1.1532", \
                        "0.37319, 0.39285, 0.42751, 0.48390, 0.58030, 0.79153, 1.3494", \
                        "0.57584, 0.63180, 0.70916, 0.80773, 0.95510, 1.2182, 1.7777");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052665, 0.074974, 0.13486, 0.29538, 0.72386, 1.8683, 4.9243", \
                        "0.052626, 0.074966, 0.13488, 0.29531, 0.72379, 1.8682, 4.9245", \
                        "0.052663, 0.074868, 0.13484, 0.29536, 0.72388, 1.8683, 4.9244", \
                        "0.052894, 0.075057, 0.13481, 0.29542, 0.72385, 1.8682, 4.9244", \
                        "0.063613, 0.082227, 0.13671, 0.29532, 0.72377, 1.8682, 4.9245", \
                        "0.11009, 0.13313, 0.18018, 0.30956, 0.72391, 1.8684, 4.9245", \
                        "0.19879, 0.23629, 0.30895, 0.43717, 0.76425, 1.8684, 4.9245");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031507, 0.037777, 0.052747, 0.088971, 0.18494, 0.45484, 1.1906", \
                        "0.031587, 0.037882, 0.052830, 0.089005, 0.18496, 0.45486, 1.1906", \
                        "0.032103, 0.038174, 0.053024, 0.089068, 0.18497, 0.45488, 1.1904", \
                        "0.033515, 0.039256, 0.053736, 0.089433, 0.18504, 0.45491, 1.1904", \
                        "0.045963, 0.049408, 0.060191, 0.092540, 0.18610, 0.45501, 1.1905", \
                        "0.10542, 0.10024, 0.10223, 0.12567, 0.20222, 0.45692, 1.1906", \
                        "0.37410, 0.33068, 0.25767, 0.22918, 0.30032, 0.51803, 1.1943");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23806, 0.25515, 0.29970, 0.41686, 0.72792, 1.5575, 3.7714", \
                        "0.24253, 0.25962, 0.30414, 0.42134, 0.73240, 1.5620, 3.7759", \
                        "0.25620, 0.27329, 0.31789, 0.43505, 0.74612, 1.5757, 3.7896", \
                        "0.29241, 0.30952, 0.35406, 0.47130, 0.78240, 1.6119, 3.8257", \
                        "0.37972, 0.39678, 0.44137, 0.55866, 0.86988, 1.6993, 3.9130", \
                        "0.57378, 0.59092, 0.63563, 0.75311, 1.0644, 1.8938, 4.1073", \
                        "0.92817, 0.94536, 0.99005, 1.1075, 1.4188, 2.2483, 4.4616");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15559, 0.16442, 0.18292, 0.22073, 0.30440, 0.51451, 1.0728", \
                        "0.16013, 0.16896, 0.18748, 0.22530, 0.30898, 0.51906, 1.0774", \
                        "0.17371, 0.18251, 0.20101, 0.23884, 0.32250, 0.53255, 1.0909", \
                        "0.20946, 0.21823, 0.23670, 0.27453, 0.35822, 0.56837, 1.1266", \
                        "0.29584, 0.30457, 0.32304, 0.36098, 0.44479, 0.65496, 1.2133", \
                        "0.48255, 0.49262, 0.51316, 0.55352, 0.63854, 0.84885, 1.4070", \
                        "0.81736, 0.83102, 0.85800, 0.90677, 0.99963, 1.2136, 1.7716");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053486, 0.075539, 0.13498, 0.29542, 0.72385, 1.8683, 4.9244", \
                        "0.053485, 0.075485, 0.13497, 0.29544, 0.72384, 1.8683, 4.9245", \
                        "0.053527, 0.075513, 0.13508, 0.29539, 0.72385, 1.8683, 4.9244", \
                        "0.053391, 0.075406, 0.13497, 0.29529, 0.72388, 1.8683, 4.9245", \
                        "0.054283, 0.076254, 0.13555, 0.29547, 0.72392, 1.8683, 4.9245", \
                        "0.057475, 0.078470, 0.13709, 0.29719, 0.72465, 1.8684, 4.9245", \
                        "0.067241, 0.086127, 0.14085, 0.29823, 0.72644, 1.8696, 4.9245");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032618, 0.038893, 0.053711, 0.089546, 0.18518, 0.45493, 1.1905", \
                        "0.032606, 0.038893, 0.053716, 0.089571, 0.18518, 0.45493, 1.1904", \
                        "0.032583, 0.038847, 0.053667, 0.089551, 0.18518, 0.45493, 1.1904", \
                        "0.032300, 0.038668, 0.053620, 0.089557, 0.18516, 0.45488, 1.1906", \
                        "0.031836, 0.038251, 0.053362, 0.089428, 0.18511, 0.45482, 1.1906", \
                        "0.036807, 0.042903, 0.057022, 0.091752, 0.18576, 0.45497, 1.1906", \
                        "0.054936, 0.061902, 0.076955, 0.11016, 0.19903, 0.46040, 1.1911");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018521, 0.019649, 0.022542, 0.030245, 0.050627, 0.10491, 0.24840", \
                        "0.018321, 0.019398, 0.022345, 0.030020, 0.050427, 0.10485, 0.24835", \
                        "0.018095, 0.019202, 0.022137, 0.029804, 0.050226, 0.10457, 0.24801", \
                        "0.017948, 0.019054, 0.021971, 0.029663, 0.050063, 0.10442, 0.24786", \
                        "0.017843, 0.018950, 0.021867, 0.029564, 0.049980, 0.10433, 0.24782", \
                        "0.017775, 0.018885, 0.021806, 0.029506, 0.049935, 0.10430, 0.24788", \
                        "0.017726, 0.018833, 0.021760, 0.029476, 0.049922, 0.10431, 0.24818");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0061992, 0.0052160, 0.0025191, -0.0050188, -0.025312, -0.079595, -0.22481", \
                        "0.0060136, 0.0050519, 0.0022984, -0.0052011, -0.025509, -0.079772, -0.22501", \
                        "0.0057894, 0.0048324, 0.0021142, -0.0054118, -0.025697, -0.080020, -0.22521", \
                        "0.0056288, 0.0046576, 0.0019506, -0.0055767, -0.025875, -0.080204, -0.22534", \
                        "0.0054663, 0.0044796, 0.0017526, -0.0057269, -0.026001, -0.080321, -0.22546", \
                        "0.0053121, 0.0043156, 0.0015850, -0.0058834, -0.026115, -0.080407, -0.22554", \
                        "0.0052344, 0.0042226, 0.0014711, -0.0060008, -0.026200, -0.080455, -0.22555");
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
                    values ("0.23806, 0.25515, 0.29970, 0.41686, 0.72792, 1.5575, 3.7714", \
                        "0.24253, 0.25962, 0.30414, 0.42134, 0.73240, 1.5620, 3.7759", \
                        "0.25620, 0.27329, 0.31789, 0.43505, 0.74612, 1.5757, 3.7896", \
                        "0.29241, 0.30952, 0.35406, 0.47130, 0.78240, 1.6119, 3.8257", \
                        "0.37972, 0.39678, 0.44137, 0.55866, 0.86988, 1.6993, 3.9130", \
                        "0.57378, 0.59092, 0.63563, 0.75311, 1.0644, 1.8938, 4.1073", \
                        "0.92817, 0.94536, 0.99005, 1.1075, 1.4188, 2.2483, 4.4616");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13491, 0.14378, 0.16264, 0.20122, 0.28555, 0.49581, 1.0541", \
                        "0.14065, 0.14951, 0.16836, 0.20694, 0.29127, 0.50153, 1.0598", \
                        "0.15416, 0.16298, 0.18178, 0.22033, 0.30466, 0.51492, 1.0732", \
                        "0.18668, 0.19549, 0.21420, 0.25269, 0.33700, 0.54723, 1.1055", \
                        "0.25343, 0.26227, 0.28099, 0.31944, 0.40373, 0.61392, 1.1722", \
                        "0.34549, 0.35435, 0.37304, 0.41121, 0.49462, 0.70389, 1.2621", \
                        "0.46680, 0.47584, 0.49481, 0.53338, 0.61745, 0.82663, 1.3825");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053486, 0.075539, 0.13498, 0.29542, 0.72385, 1.8683, 4.9244", \
                        "0.053485, 0.075485, 0.13497, 0.29544, 0.72384, 1.8683, 4.9245", \
                        "0.053527, 0.075513, 0.13508, 0.29539, 0.72385, 1.8683, 4.9244", \
                        "0.053391, 0.075406, 0.13497, 0.29529, 0.72388, 1.8683, 4.9245", \
                        "0.053489, 0.075531, 0.13501, 0.29546, 0.72391, 1.8682, 4.9243", \
                        "0.053745, 0.075611, 0.13512, 0.29551, 0.72384, 1.8684, 4.9245", \
                        "0.054537, 0.076102, 0.13518, 0.29503, 0.72372, 1.8684, 4.9243");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032618, 0.038893, 0.053711, 0.089546, 0.18518, 0.45493, 1.1905", \
                        "0.032606, 0.038893, 0.053716, 0.089571, 0.18518, 0.45493, 1.1904", \
                        "0.032583, 0.038847, 0.053667, 0.089551, 0.18518, 0.45493, 1.1904", \
                        "0.032300, 0.038668, 0.053620, 0.089557, 0.18516, 0.45488, 1.1906", \
                        "0.031836, 0.038251, 0.053362, 0.089428, 0.18511, 0.45482, 1.1906", \
                        "0.031991, 0.038149, 0.052953, 0.088607, 0.18336, 0.45390, 1.1905", \
                        "0.032554, 0.038868, 0.053687, 0.089450, 0.18453, 0.45273, 1.1881");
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
                    values ("0.10148, 0.11963, 0.16603, 0.28457, 0.59596, 1.4250, 3.6382", \
                        "0.10711, 0.12528, 0.17161, 0.29034, 0.60180, 1.4308, 3.6440", \
                        "0.11998, 0.13790, 0.18395, 0.30295, 0.61489, 1.4441, 3.6573", \
                        "0.14890, 0.16660, 0.21240, 0.33153, 0.64427, 1.4741, 3.6875", \
                        "0.19945, 0.21725, 0.26310, 0.38199, 0.69515, 1.5258, 3.7396", \
                        "0.27690, 0.29489, 0.34057, 0.45980, 0.77341, 1.6045, 3.8190", \
                        "0.38749, 0.40679, 0.45317, 0.57183, 0.88532, 1.7174, 3.9324");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15559, 0.16442, 0.18292, 0.22073, 0.30440, 0.51451, 1.0728", \
                        "0.16013, 0.16896, 0.18748, 0.22530, 0.30898, 0.51906, 1.0774", \
                        "0.17371, 0.18251, 0.20101, 0.23884, 0.32250, 0.53255, 1.0909", \
                        "0.20946, 0.21823, 0.23670, 0.27453, 0.35822, 0.56837, 1.1266", \
                        "0.29584, 0.30457, 0.32304, 0.36098, 0.44479, 0.65496, 1.2133", \
                        "0.48255, 0.49262, 0.51316, 0.55352, 0.63854, 0.84885, 1.4070", \
                        "0.81736, 0.83102, 0.85800, 0.90677, 0.99963, 1.2136, 1.7716");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052692, 0.074914, 0.13483, 0.29532, 0.72378, 1.8683, 4.9244", \
                        "0.052588, 0.074901, 0.13484, 0.29538, 0.72383, 1.8683, 4.9244", \
                        "0.052579, 0.074915, 0.13477, 0.29525, 0.72379, 1.8683, 4.9244", \
                        "0.052581, 0.074877, 0.13485, 0.29524, 0.72383, 1.8682, 4.9245", \
                        "0.054283, 0.076254, 0.13555, 0.29547, 0.72392, 1.8683, 4.9245", \
                        "0.057475, 0.078470, 0.13709, 0.29719, 0.72465, 1.8684, 4.9243", \
                        "0.067241, 0.086127, 0.14085, 0.29823, 0.72644, 1.8696, 4.9245");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029490, 0.035684, 0.050625, 0.087219, 0.18404, 0.45474, 1.1903", \
                        "0.029513, 0.035678, 0.050639, 0.087213, 0.18408, 0.45469, 1.1903", \
                        "0.029504, 0.035703, 0.050628, 0.087207, 0.18408, 0.45466, 1.1904", \
                        "0.029546, 0.035750, 0.050683, 0.087212, 0.18403, 0.45477, 1.1905", \
                        "0.029732, 0.035999, 0.050878, 0.087292, 0.18402, 0.45466, 1.1905", \
                        "0.036807, 0.042903, 0.057022, 0.091752, 0.18576, 0.45497, 1.1906", \
                        "0.054936, 0.061902, 0.076955, 0.11016, 0.19903, 0.46040, 1.1911");
                }
            }
        }
    }
}
