/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__ff_n40C_1v95") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.016515;
        leakage_power () {
            value : 0.020168;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.016363;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.013168;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.016363;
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
            capacitance : 0.0020307;
            rise_capacitance : 0.0020276;
            fall_capacitance : 0.0020337;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019076;
            rise_capacitance : 0.0019076;
            fall_capacitance : 0.0019077;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.13948;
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
                    values ("0.047438, 0.054357, 0.071890, 0.11707, 0.23592, 0.55172, 1.3944", \
                        "0.051461, 0.058370, 0.075876, 0.12105, 0.23992, 0.55570, 1.3984", \
                        "0.061021, 0.067852, 0.085224, 0.13044, 0.24943, 0.56531, 1.4080", \
                        "0.075807, 0.082698, 0.10007, 0.14526, 0.26430, 0.58038, 1.4233", \
                        "0.090115, 0.097455, 0.11495, 0.16000, 0.27921, 0.59546, 1.4384", \
                        "0.092435, 0.10131, 0.12016, 0.16507, 0.28401, 0.60052, 1.4436", \
                        "0.053315, 0.064782, 0.088065, 0.13509, 0.25356, 0.56987, 1.4133");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095613, 0.10205, 0.11570, 0.14363, 0.20451, 0.35525, 0.75476", \
                        "0.099897, 0.10631, 0.11995, 0.14787, 0.20875, 0.35948, 0.75900", \
                        "0.11062, 0.11704, 0.13065, 0.15856, 0.21944, 0.37020, 0.76974", \
                        "0.13489, 0.14128, 0.15487, 0.18282, 0.24375, 0.39452, 0.79421", \
                        "0.18119, 0.18818, 0.20275, 0.23201, 0.29392, 0.44487, 0.84443", \
                        "0.26015, 0.26842, 0.28534, 0.31792, 0.38308, 0.53577, 0.93555", \
                        "0.40364, 0.41357, 0.43420, 0.47312, 0.54518, 0.70041, 1.1008");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019207, 0.027720, 0.051025, 0.11439, 0.28384, 0.73622, 1.9445", \
                        "0.019221, 0.027711, 0.051038, 0.11434, 0.28378, 0.73637, 1.9446", \
                        "0.019261, 0.027744, 0.051031, 0.11440, 0.28387, 0.73637, 1.9447", \
                        "0.020497, 0.028634, 0.051529, 0.11452, 0.28395, 0.73621, 1.9445", \
                        "0.023950, 0.031136, 0.052557, 0.11480, 0.28405, 0.73647, 1.9444", \
                        "0.030766, 0.037568, 0.056517, 0.11575, 0.28467, 0.73685, 1.9447", \
                        "0.041687, 0.049741, 0.067812, 0.12062, 0.28538, 0.73720, 1.9450");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019986, 0.024693, 0.035728, 0.062313, 0.13148, 0.32429, 0.85067", \
                        "0.019991, 0.024655, 0.035744, 0.062318, 0.13146, 0.32430, 0.85069", \
                        "0.019975, 0.024706, 0.035757, 0.062339, 0.13146, 0.32426, 0.85064", \
                        "0.020148, 0.024807, 0.035893, 0.062387, 0.13148, 0.32431, 0.85077", \
                        "0.023050, 0.027908, 0.038961, 0.065090, 0.13283, 0.32451, 0.85066", \
                        "0.029377, 0.034821, 0.046519, 0.072409, 0.13837, 0.32707, 0.85107", \
                        "0.039032, 0.045437, 0.059188, 0.086872, 0.14992, 0.33124, 0.85301");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0089193, 0.010630, 0.015080, 0.026624, 0.056974, 0.13782, 0.35345", \
                        "0.0087839, 0.010480, 0.014919, 0.026464, 0.056836, 0.13767, 0.35330", \
                        "0.0085532, 0.010234, 0.014651, 0.026192, 0.056597, 0.13746, 0.35311", \
                        "0.0083238, 0.0099827, 0.014350, 0.025884, 0.056345, 0.13724, 0.35292", \
                        "0.0083193, 0.0099452, 0.014282, 0.025774, 0.056228, 0.13718, 0.35289", \
                        "0.0090710, 0.010665, 0.014947, 0.026388, 0.056825, 0.13779, 0.35355", \
                        "0.011801, 0.013356, 0.017570, 0.028923, 0.059290, 0.14025, 0.35604");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015407, 0.013920, 0.0099009, -0.0011684, -0.031250, -0.11193, -0.32751", \
                        "0.015205, 0.013720, 0.0096921, -0.0013810, -0.031462, -0.11214, -0.32771", \
                        "0.015044, 0.013547, 0.0095126, -0.0015676, -0.031633, -0.11234, -0.32788", \
                        "0.014892, 0.013393, 0.0093361, -0.0017376, -0.031791, -0.11244, -0.32800", \
                        "0.014816, 0.013283, 0.0091864, -0.0018972, -0.031914, -0.11252, -0.32808", \
                        "0.015169, 0.013591, 0.0094296, -0.0017017, -0.031697, -0.11227, -0.32777", \
                        "0.017292, 0.015633, 0.011379, 0.00015855, -0.029868, -0.11040, -0.32587");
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
                    values ("0.047438, 0.054357, 0.071890, 0.11707, 0.23592, 0.55172, 1.3944", \
                        "0.051461, 0.058370, 0.075876, 0.12105, 0.23992, 0.55570, 1.3984", \
                        "0.061021, 0.067852, 0.085224, 0.13044, 0.24943, 0.56531, 1.4080", \
                        "0.075807, 0.082698, 0.10007, 0.14526, 0.26430, 0.58038, 1.4233", \
                        "0.090115, 0.097455, 0.11495, 0.16000, 0.27921, 0.59546, 1.4384", \
                        "0.092435, 0.10131, 0.12016, 0.16507, 0.28401, 0.60052, 1.4436", \
                        "0.053315, 0.064782, 0.088065, 0.13509, 0.25356, 0.56987, 1.4133");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095613, 0.10205, 0.11570, 0.14363, 0.20451, 0.35525, 0.75476", \
                        "0.099897, 0.10631, 0.11995, 0.14787, 0.20875, 0.35948, 0.75900", \
                        "0.11062, 0.11704, 0.13065, 0.15856, 0.21944, 0.37020, 0.76974", \
                        "0.13489, 0.14128, 0.15487, 0.18282, 0.24375, 0.39452, 0.79421", \
                        "0.18119, 0.18818, 0.20275, 0.23201, 0.29392, 0.44487, 0.84443", \
                        "0.26015, 0.26842, 0.28534, 0.31792, 0.38308, 0.53577, 0.93555", \
                        "0.40364, 0.41357, 0.43420, 0.47312, 0.54518, 0.70041, 1.1008");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019207, 0.027720, 0.051025, 0.11439, 0.28384, 0.73622, 1.9445", \
                        "0.019221, 0.027711, 0.051038, 0.11434, 0.28378, 0.73637, 1.9446", \
                        "0.019261, 0.027744, 0.051031, 0.11440, 0.28387, 0.73637, 1.9447", \
                        "0.020497, 0.028634, 0.051529, 0.11452, 0.28395, 0.73621, 1.9445", \
                        "0.023950, 0.031136, 0.052557, 0.11480, 0.28405, 0.73647, 1.9444", \
                        "0.030766, 0.037568, 0.056517, 0.11575, 0.28467, 0.73685, 1.9447", \
                        "0.041687, 0.049741, 0.067812, 0.12062, 0.28538, 0.73720, 1.9450");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019986, 0.024693, 0.035728, 0.062313, 0.13148, 0.32429, 0.85067", \
                        "0.019991, 0.024655, 0.035744, 0.062318, 0.13146, 0.32430, 0.85069", \
                        "0.019975, 0.024706, 0.035757, 0.062339, 0.13146, 0.32426, 0.85064", \
                        "0.020148, 0.024807, 0.035893, 0.062387, 0.13148, 0.32431, 0.85077", \
                        "0.023050, 0.027908, 0.038961, 0.065090, 0.13283, 0.32451, 0.85066", \
                        "0.029377, 0.034821, 0.046519, 0.072409, 0.13837, 0.32707, 0.85107", \
                        "0.039032, 0.045437, 0.059188, 0.086872, 0.14992, 0.33124, 0.85301");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042402, 0.049315, 0.066831, 0.11190, 0.23053, 0.54620, 1.3888", \
                        "0.046493, 0.053358, 0.070829, 0.11595, 0.23462, 0.55024, 1.3930", \
                        "0.055301, 0.062091, 0.079456, 0.12464, 0.24351, 0.55929, 1.4020", \
                        "0.066883, 0.073789, 0.091148, 0.13631, 0.25533, 0.57120, 1.4140", \
                        "0.076200, 0.083717, 0.10129, 0.14626, 0.26535, 0.58155, 1.4244", \
                        "0.071079, 0.080464, 0.099981, 0.14495, 0.26380, 0.58009, 1.4231", \
                        "0.020171, 0.032599, 0.057774, 0.10664, 0.22535, 0.54131, 1.3846");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.082383, 0.088841, 0.10247, 0.13039, 0.19127, 0.34200, 0.74154", \
                        "0.085891, 0.092317, 0.10594, 0.13385, 0.19475, 0.34545, 0.74511", \
                        "0.096452, 0.10286, 0.11645, 0.14437, 0.20527, 0.35606, 0.75555", \
                        "0.12339, 0.12977, 0.14333, 0.17127, 0.23224, 0.38300, 0.78266", \
                        "0.17510, 0.18238, 0.19715, 0.22647, 0.28873, 0.43970, 0.83923", \
                        "0.25768, 0.26665, 0.28462, 0.31741, 0.38193, 0.53501, 0.93489", \
                        "0.40287, 0.41364, 0.43572, 0.47571, 0.54634, 0.70009, 1.1014");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018803, 0.027347, 0.050723, 0.11420, 0.28353, 0.73610, 1.9444", \
                        "0.018844, 0.027356, 0.050771, 0.11417, 0.28354, 0.73629, 1.9444", \
                        "0.019106, 0.027472, 0.050790, 0.11423, 0.28372, 0.73623, 1.9445", \
                        "0.020711, 0.028661, 0.051425, 0.11429, 0.28384, 0.73620, 1.9446", \
                        "0.024910, 0.031848, 0.052808, 0.11482, 0.28418, 0.73636, 1.9445", \
                        "0.032793, 0.039780, 0.058092, 0.11601, 0.28434, 0.73663, 1.9444", \
                        "0.046005, 0.054512, 0.073132, 0.12405, 0.28574, 0.73748, 1.9452");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019995, 0.024703, 0.035739, 0.062326, 0.13146, 0.32427, 0.85068", \
                        "0.019976, 0.024675, 0.035746, 0.062333, 0.13147, 0.32430, 0.85069", \
                        "0.020025, 0.024715, 0.035780, 0.062345, 0.13149, 0.32427, 0.85070", \
                        "0.020215, 0.024928, 0.035959, 0.062449, 0.13149, 0.32429, 0.85066", \
                        "0.025178, 0.029720, 0.040191, 0.065885, 0.13345, 0.32458, 0.85071", \
                        "0.033452, 0.039011, 0.050072, 0.073602, 0.13846, 0.32795, 0.85130", \
                        "0.044588, 0.051284, 0.064863, 0.089929, 0.14897, 0.33071, 0.85446");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0076610, 0.0093987, 0.013866, 0.025386, 0.055702, 0.13649, 0.35210", \
                        "0.0075504, 0.0092704, 0.013725, 0.025264, 0.055612, 0.13639, 0.35200", \
                        "0.0072785, 0.0089691, 0.013401, 0.024955, 0.055335, 0.13615, 0.35179", \
                        "0.0070076, 0.0086686, 0.013049, 0.024593, 0.055037, 0.13591, 0.35153", \
                        "0.0070243, 0.0086558, 0.012991, 0.024496, 0.054951, 0.13588, 0.35156", \
                        "0.0079524, 0.0095420, 0.013828, 0.025266, 0.055704, 0.13665, 0.35238", \
                        "0.011196, 0.012737, 0.016948, 0.028294, 0.058654, 0.13961, 0.35537");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012953, 0.011466, 0.0074368, -0.0036353, -0.033715, -0.11439, -0.32995", \
                        "0.012752, 0.011260, 0.0072317, -0.0038603, -0.033905, -0.11459, -0.33009", \
                        "0.012593, 0.011104, 0.0070570, -0.0040262, -0.034097, -0.11475, -0.33036", \
                        "0.012554, 0.011041, 0.0069630, -0.0041231, -0.034154, -0.11478, -0.33033", \
                        "0.012845, 0.011292, 0.0071671, -0.0039410, -0.033934, -0.11452, -0.33006", \
                        "0.013954, 0.012349, 0.0081490, -0.0030132, -0.033019, -0.11357, -0.32905", \
                        "0.017094, 0.015390, 0.011079, -0.00018547, -0.030233, -0.11077, -0.32622");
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
                    values ("0.042402, 0.049315, 0.066831, 0.11190, 0.23053, 0.54620, 1.3888", \
                        "0.046493, 0.053358, 0.070829, 0.11595, 0.23462, 0.55024, 1.3930", \
                        "0.055301, 0.062091, 0.079456, 0.12464, 0.24351, 0.55929, 1.4020", \
                        "0.066883, 0.073789, 0.091148, 0.13631, 0.25533, 0.57120, 1.4140", \
                        "0.076200, 0.083717, 0.10129, 0.14626, 0.26535, 0.58155, 1.4244", \
                        "0.071079, 0.080464, 0.099981, 0.14495, 0.26380, 0.58009, 1.4231", \
                        "0.020171, 0.032599, 0.057774, 0.10664, 0.22535, 0.54131, 1.3846");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.082383, 0.088841, 0.10247, 0.13039, 0.19127, 0.34200, 0.74154", \
                        "0.085891, 0.092317, 0.10594, 0.13385, 0.19475, 0.34545, 0.74511", \
                        "0.096452, 0.10286, 0.11645, 0.14437, 0.20527, 0.35606, 0.75555", \
                        "0.12339, 0.12977, 0.14333, 0.17127, 0.23224, 0.38300, 0.78266", \
                        "0.17510, 0.18238, 0.19715, 0.22647, 0.28873, 0.43970, 0.83923", \
                        "0.25768, 0.26665, 0.28462, 0.31741, 0.38193, 0.53501, 0.93489", \
                        "0.40287, 0.41364, 0.43572, 0.47571, 0.54634, 0.70009, 1.1014");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018803, 0.027347, 0.050723, 0.11420, 0.28353, 0.73610, 1.9444", \
                        "0.018844, 0.027356, 0.050771, 0.11417, 0.28354, 0.73629, 1.9444", \
                        "0.019106, 0.027472, 0.050790, 0.11423, 0.28372, 0.73623, 1.9445", \
                        "0.020711, 0.028661, 0.051425, 0.11429, 0.28384, 0.73620, 1.9446", \
                        "0.024910, 0.031848, 0.052808, 0.11482, 0.28418, 0.73636, 1.9445", \
                        "0.032793, 0.039780, 0.058092, 0.11601, 0.28434, 0.73663, 1.9444", \
                        "0.046005, 0.054512, 0.073132, 0.12405, 0.28574, 0.73748, 1.9452");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019995, 0.024703, 0.035739, 0.062326, 0.13146, 0.32427, 0.85068", \
                        "0.019976, 0.024675, 0.035746, 0.062333, 0.13147, 0.32430, 0.85069", \
                        "0.020025, 0.024715, 0.035780, 0.062345, 0.13149, 0.32427, 0.85070", \
                        "0.020215, 0.024928, 0.035959, 0.062449, 0.13149, 0.32429, 0.85066", \
                        "0.025178, 0.029720, 0.040191, 0.065885, 0.13345, 0.32458, 0.85071", \
                        "0.033452, 0.039011, 0.050072, 0.073602, 0.13846, 0.32795, 0.85130", \
                        "0.044588, 0.051284, 0.064863, 0.089929, 0.14897, 0.33071, 0.85446");
                }
            }
        }
    }
}
