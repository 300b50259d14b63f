/* gatelabs standard cells at tt_n40C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_n40C_1v80_vddl1v40") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v40";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
        cell_leakage_power : 0.022191;
        leakage_power () {
            value : 0.021608;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.021608;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.022286;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.023261;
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
            capacitance : 0.0045266;
            rise_capacitance : 0.0045257;
            fall_capacitance : 0.0045275;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022275;
            rise_capacitance : 0.0022234;
            fall_capacitance : 0.0022316;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.049203;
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
                    values ("0.10830, 0.12696, 0.17555, 0.30199, 0.63446, 1.5191, 3.8800", \
                        "0.11480, 0.13341, 0.18199, 0.30853, 0.64106, 1.5257, 3.8866", \
                        "0.12979, 0.14825, 0.19666, 0.32337, 0.65636, 1.5413, 3.9023", \
                        "0.16487, 0.18317, 0.23134, 0.35811, 0.69173, 1.5773, 3.9387", \
                        "0.23843, 0.25662, 0.30447, 0.43092, 0.76474, 1.6510, 4.0130", \
                        "0.38905, 0.40710, 0.45468, 0.58077, 0.91429, 1.8010, 4.1636", \
                        "0.70461, 0.72271, 0.76980, 0.89523, 1.2283, 2.1147, 4.4779");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34327, 0.35033, 0.36557, 0.39615, 0.45847, 0.60121, 0.96981", \
                        "0.34698, 0.35401, 0.36925, 0.39983, 0.46221, 0.60492, 0.97350", \
                        "0.36111, 0.36815, 0.38336, 0.41394, 0.47629, 0.61902, 0.98769", \
                        "0.40094, 0.40802, 0.42316, 0.45372, 0.51606, 0.65880, 1.0275", \
                        "0.49916, 0.50616, 0.52133, 0.55186, 0.61418, 0.75689, 1.1256", \
                        "0.72981, 0.73682, 0.75198, 0.78249, 0.84479, 0.98747, 1.3560", \
                        "1.2099, 1.2169, 1.2321, 1.2628, 1.3251, 1.4678, 1.8363");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080803, 0.10427, 0.16723, 0.33487, 0.78196, 1.9759, 5.1645", \
                        "0.080786, 0.10424, 0.16719, 0.33501, 0.78194, 1.9759, 5.1644", \
                        "0.080660, 0.10421, 0.16713, 0.33503, 0.78191, 1.9760, 5.1645", \
                        "0.080734, 0.10416, 0.16716, 0.33504, 0.78192, 1.9759, 5.1645", \
                        "0.081381, 0.10469, 0.16721, 0.33509, 0.78200, 1.9758, 5.1645", \
                        "0.083368, 0.10598, 0.16786, 0.33528, 0.78205, 1.9759, 5.1646", \
                        "0.089413, 0.10942, 0.16895, 0.33550, 0.78243, 1.9760, 5.1645");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034580, 0.038886, 0.049567, 0.074974, 0.13850, 0.31249, 0.79717", \
                        "0.034576, 0.038869, 0.049561, 0.075005, 0.13850, 0.31247, 0.79723", \
                        "0.034505, 0.038922, 0.049553, 0.075019, 0.13856, 0.31253, 0.79708", \
                        "0.034527, 0.038978, 0.049593, 0.075025, 0.13857, 0.31254, 0.79714", \
                        "0.034578, 0.038963, 0.049559, 0.075030, 0.13857, 0.31255, 0.79721", \
                        "0.034555, 0.038965, 0.049600, 0.075027, 0.13851, 0.31249, 0.79721", \
                        "0.034720, 0.039105, 0.049741, 0.075208, 0.13859, 0.31251, 0.79715");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024202, 0.025646, 0.029403, 0.039204, 0.065059, 0.13373, 0.31362", \
                        "0.024168, 0.025604, 0.029363, 0.039173, 0.065035, 0.13370, 0.31360", \
                        "0.024302, 0.025723, 0.029469, 0.039291, 0.065191, 0.13389, 0.31381", \
                        "0.025272, 0.026685, 0.030410, 0.040238, 0.066194, 0.13495, 0.31493", \
                        "0.028251, 0.029650, 0.033356, 0.043152, 0.069126, 0.13795, 0.31808", \
                        "0.035150, 0.036524, 0.040192, 0.049954, 0.075917, 0.14481, 0.32526", \
                        "0.049955, 0.051323, 0.054955, 0.064664, 0.090558, 0.15951, 0.34060");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036342, 0.035112, 0.031750, 0.022383, -0.0032208, -0.071976, -0.25567", \
                        "0.035674, 0.034444, 0.031070, 0.021699, -0.0038996, -0.072653, -0.25634", \
                        "0.034982, 0.033741, 0.030359, 0.020982, -0.0046207, -0.073362, -0.25705", \
                        "0.034443, 0.033202, 0.029810, 0.020426, -0.0051811, -0.073919, -0.25761", \
                        "0.034041, 0.032805, 0.029407, 0.020018, -0.0055797, -0.074324, -0.25800", \
                        "0.034295, 0.033048, 0.029651, 0.020254, -0.0053444, -0.074079, -0.25777", \
                        "0.036498, 0.035259, 0.031858, 0.022466, -0.0031305, -0.071861, -0.25555");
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
                    values ("0.10830, 0.12696, 0.17555, 0.30199, 0.63446, 1.5191, 3.8800", \
                        "0.11480, 0.13341, 0.18199, 0.30853, 0.64106, 1.5257, 3.8866", \
                        "0.12979, 0.14825, 0.19666, 0.32337, 0.65636, 1.5413, 3.9023", \
                        "0.16487, 0.18317, 0.23134, 0.35811, 0.69173, 1.5773, 3.9387", \
                        "0.23843, 0.25662, 0.30447, 0.43092, 0.76474, 1.6510, 4.0130", \
                        "0.38905, 0.40710, 0.45468, 0.58077, 0.91429, 1.8010, 4.1636", \
                        "0.70461, 0.72271, 0.76980, 0.89523, 1.2283, 2.1147, 4.4779");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34327, 0.35033, 0.36557, 0.39615, 0.45847, 0.60121, 0.96981", \
                        "0.34698, 0.35401, 0.36925, 0.39983, 0.46221, 0.60492, 0.97350", \
                        "0.36111, 0.36815, 0.38336, 0.41394, 0.47629, 0.61902, 0.98769", \
                        "0.40094, 0.40802, 0.42316, 0.45372, 0.51606, 0.65880, 1.0275", \
                        "0.49916, 0.50616, 0.52133, 0.55186, 0.61418, 0.75689, 1.1256", \
                        "0.72981, 0.73682, 0.75198, 0.78249, 0.84479, 0.98747, 1.3560", \
                        "1.2099, 1.2169, 1.2321, 1.2628, 1.3251, 1.4678, 1.8363");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080803, 0.10427, 0.16723, 0.33487, 0.78196, 1.9759, 5.1645", \
                        "0.080786, 0.10424, 0.16719, 0.33501, 0.78194, 1.9759, 5.1644", \
                        "0.080660, 0.10421, 0.16713, 0.33503, 0.78191, 1.9760, 5.1645", \
                        "0.080734, 0.10416, 0.16716, 0.33504, 0.78192, 1.9759, 5.1645", \
                        "0.081381, 0.10469, 0.16721, 0.33509, 0.78200, 1.9758, 5.1645", \
                        "0.083368, 0.10598, 0.16786, 0.33528, 0.78205, 1.9759, 5.1646", \
                        "0.089413, 0.10942, 0.16895, 0.33550, 0.78243, 1.9760, 5.1645");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034580, 0.038886, 0.049567, 0.074974, 0.13850, 0.31249, 0.79717", \
                        "0.034576, 0.038869, 0.049561, 0.075005, 0.13850, 0.31247, 0.79723", \
                        "0.034505, 0.038922, 0.049553, 0.075019, 0.13856, 0.31253, 0.79708", \
                        "0.034527, 0.038978, 0.049593, 0.075025, 0.13857, 0.31254, 0.79714", \
                        "0.034578, 0.038963, 0.049559, 0.075030, 0.13857, 0.31255, 0.79721", \
                        "0.034555, 0.038965, 0.049600, 0.075027, 0.13851, 0.31249, 0.79721", \
                        "0.034720, 0.039105, 0.049741, 0.075208, 0.13859, 0.31251, 0.79715");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091967, 0.11045, 0.15841, 0.28383, 0.61581, 1.5002, 3.8611", \
                        "0.096567, 0.11497, 0.16322, 0.28934, 0.62193, 1.5068, 3.8678", \
                        "0.11016, 0.12834, 0.17624, 0.30262, 0.63597, 1.5214, 3.8828", \
                        "0.14133, 0.15933, 0.20684, 0.33265, 0.66624, 1.5525, 3.9145", \
                        "0.20835, 0.22849, 0.27672, 0.40209, 0.73521, 1.6219, 3.9847", \
                        "0.33483, 0.36236, 0.42518, 0.56263, 0.89591, 1.7824, 4.1458", \
                        "0.56337, 0.60770, 0.70341, 0.89212, 1.2660, 2.1543, 4.5182");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018475, 0.021620, 0.029561, 0.049689, 0.10214, 0.24121, 0.61154", \
                        "0.023644, 0.026696, 0.034564, 0.054694, 0.10717, 0.24625, 0.61660", \
                        "0.034621, 0.038315, 0.046566, 0.066494, 0.11896, 0.25804, 0.62835", \
                        "0.050122, 0.055823, 0.068488, 0.093756, 0.14635, 0.28531, 0.65557", \
                        "0.069320, 0.078245, 0.098128, 0.13748, 0.20839, 0.34839, 0.71828", \
                        "0.085669, 0.10002, 0.13185, 0.19437, 0.30547, 0.49241, 0.86340", \
                        "0.074900, 0.098735, 0.15119, 0.25312, 0.43087, 0.72379, 1.1994");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080428, 0.10410, 0.16710, 0.33474, 0.78190, 1.9759, 5.1645", \
                        "0.080370, 0.10408, 0.16718, 0.33476, 0.78195, 1.9760, 5.1645", \
                        "0.080349, 0.10406, 0.16715, 0.33479, 0.78193, 1.9760, 5.1646", \
                        "0.080599, 0.10408, 0.16703, 0.33475, 0.78182, 1.9760, 5.1645", \
                        "0.093631, 0.11406, 0.17160, 0.33477, 0.78192, 1.9759, 5.1644", \
                        "0.13166, 0.15334, 0.20785, 0.35242, 0.78197, 1.9760, 5.1644", \
                        "0.21446, 0.24046, 0.30200, 0.44633, 0.82586, 1.9761, 5.1646");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014888, 0.018624, 0.028351, 0.054272, 0.12356, 0.30839, 0.80040", \
                        "0.015041, 0.018542, 0.028197, 0.054267, 0.12362, 0.30842, 0.80058", \
                        "0.020387, 0.023039, 0.030779, 0.054622, 0.12369, 0.30843, 0.80052", \
                        "0.032173, 0.036085, 0.044951, 0.064288, 0.12503, 0.30843, 0.80058", \
                        "0.053501, 0.059277, 0.072385, 0.098611, 0.15003, 0.31107, 0.80049", \
                        "0.092024, 0.10146, 0.12125, 0.15976, 0.23021, 0.36558, 0.80362", \
                        "0.16419, 0.17948, 0.21072, 0.26974, 0.37405, 0.55537, 0.91514");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011181, 0.012606, 0.016315, 0.026051, 0.051868, 0.12052, 0.30044", \
                        "0.010999, 0.012422, 0.016156, 0.025946, 0.051816, 0.12050, 0.30044", \
                        "0.010862, 0.012263, 0.015971, 0.025783, 0.051715, 0.12046, 0.30044", \
                        "0.010769, 0.012155, 0.015831, 0.025600, 0.051555, 0.12037, 0.30045", \
                        "0.010712, 0.012085, 0.015739, 0.025463, 0.051370, 0.12023, 0.30048", \
                        "0.010667, 0.012039, 0.015680, 0.025372, 0.051233, 0.12007, 0.30060", \
                        "0.010645, 0.012009, 0.015643, 0.025321, 0.051150, 0.11997, 0.30096");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00042190, -0.00092732, -0.0045348, -0.014175, -0.039927, -0.10870, -0.29238", \
                        "0.00033334, -0.0010094, -0.0046075, -0.014240, -0.039987, -0.10876, -0.29243", \
                        "0.00021001, -0.0011206, -0.0046977, -0.014307, -0.040039, -0.10881, -0.29248", \
                        "0.000045439, -0.0012732, -0.0048224, -0.014393, -0.040091, -0.10884, -0.29250", \
                        "-0.00012411, -0.0014419, -0.0049812, -0.014517, -0.040166, -0.10888, -0.29252", \
                        "-0.00019822, -0.0015328, -0.0051022, -0.014651, -0.040269, -0.10893, -0.29255", \
                        "-0.000079986, -0.0014399, -0.0050593, -0.014687, -0.040360, -0.10901, -0.29259");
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
                    values ("0.091967, 0.11045, 0.15841, 0.28383, 0.61581, 1.5002, 3.8611", \
                        "0.096567, 0.11497, 0.16322, 0.28934, 0.62193, 1.5068, 3.8678", \
                        "0.11016, 0.12834, 0.17624, 0.30262, 0.63597, 1.5214, 3.8828", \
                        "0.14133, 0.15933, 0.20684, 0.33265, 0.66624, 1.5525, 3.9145", \
                        "0.20835, 0.22849, 0.27672, 0.40209, 0.73521, 1.6219, 3.9847", \
                        "0.33483, 0.36236, 0.42518, 0.56263, 0.89591, 1.7824, 4.1458", \
                        "0.56337, 0.60770, 0.70341, 0.89212, 1.2660, 2.1543, 4.5182");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018475, 0.021620, 0.029561, 0.049689, 0.10214, 0.24121, 0.61154", \
                        "0.023644, 0.026696, 0.034564, 0.054694, 0.10717, 0.24625, 0.61660", \
                        "0.034621, 0.038315, 0.046566, 0.066494, 0.11896, 0.25804, 0.62835", \
                        "0.050122, 0.055823, 0.068488, 0.093756, 0.14635, 0.28531, 0.65557", \
                        "0.069320, 0.078245, 0.098128, 0.13748, 0.20839, 0.34839, 0.71828", \
                        "0.085669, 0.10002, 0.13185, 0.19437, 0.30547, 0.49241, 0.86340", \
                        "0.074900, 0.098735, 0.15119, 0.25312, 0.43087, 0.72379, 1.1994");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080428, 0.10410, 0.16710, 0.33474, 0.78190, 1.9759, 5.1645", \
                        "0.080370, 0.10408, 0.16718, 0.33476, 0.78195, 1.9760, 5.1645", \
                        "0.080349, 0.10406, 0.16715, 0.33479, 0.78193, 1.9760, 5.1646", \
                        "0.080599, 0.10408, 0.16703, 0.33475, 0.78182, 1.9760, 5.1645", \
                        "0.093631, 0.11406, 0.17160, 0.33477, 0.78192, 1.9759, 5.1644", \
                        "0.13166, 0.15334, 0.20785, 0.35242, 0.78197, 1.9760, 5.1644", \
                        "0.21446, 0.24046, 0.30200, 0.44633, 0.82586, 1.9761, 5.1646");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014888, 0.018624, 0.028351, 0.054272, 0.12356, 0.30839, 0.80040", \
                        "0.015041, 0.018542, 0.028197, 0.054267, 0.12362, 0.30842, 0.80058", \
                        "0.020387, 0.023039, 0.030779, 0.054622, 0.12369, 0.30843, 0.80052", \
                        "0.032173, 0.036085, 0.044951, 0.064288, 0.12503, 0.30843, 0.80058", \
                        "0.053501, 0.059277, 0.072385, 0.098611, 0.15003, 0.31107, 0.80049", \
                        "0.092024, 0.10146, 0.12125, 0.15976, 0.23021, 0.36558, 0.80362", \
                        "0.16419, 0.17948, 0.21072, 0.26974, 0.37405, 0.55537, 0.91514");
                }
            }
        }
    }
}
