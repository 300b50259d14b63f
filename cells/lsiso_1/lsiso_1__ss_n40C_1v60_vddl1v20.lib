/* gatelabs standard cells at ss_n40C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_n40C_1v60_vddl1v20") {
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
    operating_conditions ("ss_n40C_1v60_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.014237;
        leakage_power () {
            value : 0.013096;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.013096;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.015195;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.015562;
            when : "A&SLEEP";
        }
        is_level_shifter : true;
        level_shifter_type : "LH";
        pg_pin ("VDDL") {
            pg_type : "primary_power";
            voltage_name : "VDDL";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            std_cell_main_rail : true;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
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
            capacitance : 0.0042340;
            rise_capacitance : 0.0042338;
            fall_capacitance : 0.0042342;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021067;
            rise_capacitance : 0.0021019;
            fall_capacitance : 0.0021115;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.026687;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            output_signal_level : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21063, 0.24525, 0.33625, 0.57342, 1.1982, 2.8613, 7.2999", \
                        "0.21833, 0.25290, 0.34396, 0.58132, 1.2062, 2.8692, 7.3078", \
                        "0.23597, 0.27045, 0.36138, 0.59888, 1.2241, 2.8873, 7.3259", \
                        "0.27701, 0.31122, 0.40167, 0.63911, 1.2651, 2.9291, 7.3680", \
                        "0.37590, 0.40985, 0.49990, 0.73704, 1.3636, 3.0287, 7.4685", \
                        "0.60272, 0.63643, 0.72608, 0.96269, 1.5890, 3.2549, 7.6958", \
                        "1.0919, 1.1254, 1.2146, 1.4506, 2.0763, 3.7424, 8.1843");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.1183, 1.1285, 1.1504, 1.1939, 1.2809, 1.4771, 1.9813", \
                        "1.1198, 1.1300, 1.1520, 1.1955, 1.2826, 1.4787, 1.9830", \
                        "1.1303, 1.1406, 1.1625, 1.2060, 1.2931, 1.4893, 1.9935", \
                        "1.1685, 1.1787, 1.2006, 1.2441, 1.3313, 1.5275, 2.0317", \
                        "1.2750, 1.2852, 1.3070, 1.3503, 1.4373, 1.6333, 2.1374", \
                        "1.5351, 1.5453, 1.5671, 1.6105, 1.6973, 1.8929, 2.3968", \
                        "2.1456, 2.1558, 2.1776, 2.2209, 2.3079, 2.5038, 3.0074");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14401, 0.18640, 0.29983, 0.60163, 1.4060, 3.5557, 9.2960", \
                        "0.14414, 0.18666, 0.29999, 0.60169, 1.4060, 3.5556, 9.2960", \
                        "0.14423, 0.18640, 0.29985, 0.60166, 1.4060, 3.5556, 9.2961", \
                        "0.14416, 0.18654, 0.29977, 0.60170, 1.4060, 3.5556, 9.2961", \
                        "0.14420, 0.18664, 0.30000, 0.60173, 1.4060, 3.5557, 9.2961", \
                        "0.14475, 0.18697, 0.30015, 0.60181, 1.4060, 3.5557, 9.2960", \
                        "0.14692, 0.18839, 0.30078, 0.60222, 1.4060, 3.5557, 9.2960");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053385, 0.059425, 0.073828, 0.10791, 0.19275, 0.42642, 1.0818", \
                        "0.053497, 0.059557, 0.073736, 0.10793, 0.19273, 0.42643, 1.0819", \
                        "0.053588, 0.059481, 0.073854, 0.10797, 0.19278, 0.42645, 1.0818", \
                        "0.053603, 0.059492, 0.073829, 0.10800, 0.19278, 0.42643, 1.0818", \
                        "0.053290, 0.059571, 0.073835, 0.10795, 0.19275, 0.42647, 1.0820", \
                        "0.053600, 0.059518, 0.073890, 0.10796, 0.19279, 0.42643, 1.0818", \
                        "0.053317, 0.059559, 0.073929, 0.10800, 0.19277, 0.42644, 1.0821");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020082, 0.021203, 0.024156, 0.031884, 0.052261, 0.10136, 0.19287", \
                        "0.020005, 0.021123, 0.024081, 0.031816, 0.052195, 0.10130, 0.19286", \
                        "0.019942, 0.021059, 0.024011, 0.031750, 0.052147, 0.10129, 0.19293", \
                        "0.020068, 0.021167, 0.024106, 0.031844, 0.052270, 0.10151, 0.19336", \
                        "0.021116, 0.022216, 0.025131, 0.032863, 0.053308, 0.10275, 0.19504", \
                        "0.024792, 0.025882, 0.028786, 0.036499, 0.056944, 0.10677, 0.20011", \
                        "0.033168, 0.034251, 0.037137, 0.044821, 0.065267, 0.11594, 0.21211");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033662, 0.032680, 0.029982, 0.022558, 0.0023341, -0.051980, -0.19715", \
                        "0.033197, 0.032215, 0.029521, 0.022090, 0.0018758, -0.052441, -0.19761", \
                        "0.032546, 0.031563, 0.028871, 0.021438, 0.0012157, -0.053096, -0.19826", \
                        "0.031879, 0.030890, 0.028190, 0.020750, 0.00052705, -0.053784, -0.19894", \
                        "0.031361, 0.030372, 0.027665, 0.020215, -0.0000042760, -0.054329, -0.19949", \
                        "0.030975, 0.029986, 0.027276, 0.019823, -0.00041789, -0.054718, -0.19988", \
                        "0.030665, 0.029682, 0.026964, 0.019527, -0.00071161, -0.055028, -0.20018");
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
                    values ("0.21063, 0.24525, 0.33625, 0.57342, 1.1982, 2.8613, 7.2999", \
                        "0.21833, 0.25290, 0.34396, 0.58132, 1.2062, 2.8692, 7.3078", \
                        "0.23597, 0.27045, 0.36138, 0.59888, 1.2241, 2.8873, 7.3259", \
                        "0.27701, 0.31122, 0.40167, 0.63911, 1.2651, 2.9291, 7.3680", \
                        "0.37590, 0.40985, 0.49990, 0.73704, 1.3636, 3.0287, 7.4685", \
                        "0.60272, 0.63643, 0.72608, 0.96269, 1.5890, 3.2549, 7.6958", \
                        "1.0919, 1.1254, 1.2146, 1.4506, 2.0763, 3.7424, 8.1843");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.1183, 1.1285, 1.1504, 1.1939, 1.2809, 1.4771, 1.9813", \
                        "1.1198, 1.1300, 1.1520, 1.1955, 1.2826, 1.4787, 1.9830", \
                        "1.1303, 1.1406, 1.1625, 1.2060, 1.2931, 1.4893, 1.9935", \
                        "1.1685, 1.1787, 1.2006, 1.2441, 1.3313, 1.5275, 2.0317", \
                        "1.2750, 1.2852, 1.3070, 1.3503, 1.4373, 1.6333, 2.1374", \
                        "1.5351, 1.5453, 1.5671, 1.6105, 1.6973, 1.8929, 2.3968", \
                        "2.1456, 2.1558, 2.1776, 2.2209, 2.3079, 2.5038, 3.0074");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14401, 0.18640, 0.29983, 0.60163, 1.4060, 3.5557, 9.2960", \
                        "0.14414, 0.18666, 0.29999, 0.60169, 1.4060, 3.5556, 9.2960", \
                        "0.14423, 0.18640, 0.29985, 0.60166, 1.4060, 3.5556, 9.2961", \
                        "0.14416, 0.18654, 0.29977, 0.60170, 1.4060, 3.5556, 9.2961", \
                        "0.14420, 0.18664, 0.30000, 0.60173, 1.4060, 3.5557, 9.2961", \
                        "0.14475, 0.18697, 0.30015, 0.60181, 1.4060, 3.5557, 9.2960", \
                        "0.14692, 0.18839, 0.30078, 0.60222, 1.4060, 3.5557, 9.2960");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053385, 0.059425, 0.073828, 0.10791, 0.19275, 0.42642, 1.0818", \
                        "0.053497, 0.059557, 0.073736, 0.10793, 0.19273, 0.42643, 1.0819", \
                        "0.053588, 0.059481, 0.073854, 0.10797, 0.19278, 0.42645, 1.0818", \
                        "0.053603, 0.059492, 0.073829, 0.10800, 0.19278, 0.42643, 1.0818", \
                        "0.053290, 0.059571, 0.073835, 0.10795, 0.19275, 0.42647, 1.0820", \
                        "0.053600, 0.059518, 0.073890, 0.10796, 0.19279, 0.42643, 1.0818", \
                        "0.053317, 0.059559, 0.073929, 0.10800, 0.19277, 0.42644, 1.0821");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16947, 0.20367, 0.29305, 0.52792, 1.1513, 2.8138, 7.2522", \
                        "0.17387, 0.20832, 0.29839, 0.53431, 1.1585, 2.8214, 7.2600", \
                        "0.18884, 0.22303, 0.31312, 0.54991, 1.1753, 2.8391, 7.2780", \
                        "0.22814, 0.26198, 0.35143, 0.58798, 1.2144, 2.8794, 7.3191", \
                        "0.31714, 0.35075, 0.43969, 0.67529, 1.3014, 2.9676, 7.4085", \
                        "0.51517, 0.55111, 0.63997, 0.87509, 1.5002, 3.1662, 7.6084", \
                        "0.92100, 0.97030, 1.0843, 1.3349, 1.9604, 3.6257, 8.0681");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023678, 0.027877, 0.038574, 0.065959, 0.13767, 0.32791, 0.83430", \
                        "0.029704, 0.033877, 0.044557, 0.071966, 0.14372, 0.33394, 0.84029", \
                        "0.044126, 0.048121, 0.058602, 0.085958, 0.15774, 0.34800, 0.85430", \
                        "0.070753, 0.076886, 0.090496, 0.11851, 0.19016, 0.38036, 0.88670", \
                        "0.11402, 0.12384, 0.14540, 0.18766, 0.26502, 0.45486, 0.96102", \
                        "0.18236, 0.19842, 0.23372, 0.30194, 0.42144, 0.62697, 1.1323", \
                        "0.28356, 0.31128, 0.37114, 0.48480, 0.67872, 0.99328, 1.5288");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14420, 0.18660, 0.29957, 0.60106, 1.4060, 3.5556, 9.2961", \
                        "0.14399, 0.18659, 0.29944, 0.60106, 1.4060, 3.5556, 9.2961", \
                        "0.14400, 0.18635, 0.29962, 0.60108, 1.4060, 3.5557, 9.2960", \
                        "0.14384, 0.18643, 0.29944, 0.60101, 1.4060, 3.5556, 9.2960", \
                        "0.14421, 0.18630, 0.29943, 0.60109, 1.4060, 3.5557, 9.2961", \
                        "0.16170, 0.19966, 0.30446, 0.60097, 1.4060, 3.5557, 9.2961", \
                        "0.22757, 0.26686, 0.36375, 0.62630, 1.4060, 3.5557, 9.2961");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019495, 0.024475, 0.037760, 0.073027, 0.16711, 0.41732, 1.0836", \
                        "0.019178, 0.024323, 0.037704, 0.073058, 0.16718, 0.41727, 1.0836", \
                        "0.021433, 0.025667, 0.037883, 0.073100, 0.16726, 0.41736, 1.0837", \
                        "0.032870, 0.037180, 0.046932, 0.076103, 0.16731, 0.41743, 1.0835", \
                        "0.054438, 0.060949, 0.075117, 0.10322, 0.17664, 0.41737, 1.0834", \
                        "0.094668, 0.10486, 0.12627, 0.16786, 0.24285, 0.43712, 1.0837", \
                        "0.17354, 0.18941, 0.22253, 0.28523, 0.39542, 0.58751, 1.1182");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0086230, 0.0097292, 0.012633, 0.020298, 0.040634, 0.089925, 0.18204", \
                        "0.0085038, 0.0096179, 0.012546, 0.020247, 0.040611, 0.089930, 0.18209", \
                        "0.0083902, 0.0094960, 0.012425, 0.020155, 0.040562, 0.089943, 0.18220", \
                        "0.0083078, 0.0094008, 0.012311, 0.020032, 0.040475, 0.089978, 0.18247", \
                        "0.0082509, 0.0093359, 0.012229, 0.019919, 0.040355, 0.090093, 0.18318", \
                        "0.0082122, 0.0092928, 0.012174, 0.019844, 0.040251, 0.090420, 0.18491", \
                        "0.0081820, 0.0092599, 0.012136, 0.019794, 0.040189, 0.091184, 0.18880");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00036791, -0.00069995, -0.0035518, -0.011170, -0.031515, -0.085853, -0.23097", \
                        "0.00032827, -0.00073777, -0.0035877, -0.011204, -0.031549, -0.085886, -0.23100", \
                        "0.00027257, -0.00078883, -0.0036322, -0.011242, -0.031583, -0.085918, -0.23104", \
                        "0.00019358, -0.00085966, -0.0036891, -0.011283, -0.031613, -0.085943, -0.23106", \
                        "0.000084023, -0.00095990, -0.0037720, -0.011340, -0.031646, -0.085962, -0.23107", \
                        "-0.000023866, -0.0010700, -0.0038764, -0.011423, -0.031696, -0.085987, -0.23109", \
                        "-0.00010283, -0.0011572, -0.0039723, -0.011523, -0.031775, -0.086032, -0.23111");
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
                    values ("0.16947, 0.20367, 0.29305, 0.52792, 1.1513, 2.8138, 7.2522", \
                        "0.17387, 0.20832, 0.29839, 0.53431, 1.1585, 2.8214, 7.2600", \
                        "0.18884, 0.22303, 0.31312, 0.54991, 1.1753, 2.8391, 7.2780", \
                        "0.22814, 0.26198, 0.35143, 0.58798, 1.2144, 2.8794, 7.3191", \
                        "0.31714, 0.35075, 0.43969, 0.67529, 1.3014, 2.9676, 7.4085", \
                        "0.51517, 0.55111, 0.63997, 0.87509, 1.5002, 3.1662, 7.6084", \
                        "0.92100, 0.97030, 1.0843, 1.3349, 1.9604, 3.6257, 8.0681");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023678, 0.027877, 0.038574, 0.065959, 0.13767, 0.32791, 0.83430", \
                        "0.029704, 0.033877, 0.044557, 0.071966, 0.14372, 0.33394, 0.84029", \
                        "0.044126, 0.048121, 0.058602, 0.085958, 0.15774, 0.34800, 0.85430", \
                        "0.070753, 0.076886, 0.090496, 0.11851, 0.19016, 0.38036, 0.88670", \
                        "0.11402, 0.12384, 0.14540, 0.18766, 0.26502, 0.45486, 0.96102", \
                        "0.18236, 0.19842, 0.23372, 0.30194, 0.42144, 0.62697, 1.1323", \
                        "0.28356, 0.31128, 0.37114, 0.48480, 0.67872, 0.99328, 1.5288");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14420, 0.18660, 0.29957, 0.60106, 1.4060, 3.5556, 9.2961", \
                        "0.14399, 0.18659, 0.29944, 0.60106, 1.4060, 3.5556, 9.2961", \
                        "0.14400, 0.18635, 0.29962, 0.60108, 1.4060, 3.5557, 9.2960", \
                        "0.14384, 0.18643, 0.29944, 0.60101, 1.4060, 3.5556, 9.2960", \
                        "0.14421, 0.18630, 0.29943, 0.60109, 1.4060, 3.5557, 9.2961", \
                        "0.16170, 0.19966, 0.30446, 0.60097, 1.4060, 3.5557, 9.2961", \
                        "0.22757, 0.26686, 0.36375, 0.62630, 1.4060, 3.5557, 9.2961");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019495, 0.024475, 0.037760, 0.073027, 0.16711, 0.41732, 1.0836", \
                        "0.019178, 0.024323, 0.037704, 0.073058, 0.16718, 0.41727, 1.0836", \
                        "0.021433, 0.025667, 0.037883, 0.073100, 0.16726, 0.41736, 1.0837", \
                        "0.032870, 0.037180, 0.046932, 0.076103, 0.16731, 0.41743, 1.0835", \
                        "0.054438, 0.060949, 0.075117, 0.10322, 0.17664, 0.41737, 1.0834", \
                        "0.094668, 0.10486, 0.12627, 0.16786, 0.24285, 0.43712, 1.0837", \
                        "0.17354, 0.18941, 0.22253, 0.28523, 0.39542, 0.58751, 1.1182");
                }
            }
        }
    }
}
