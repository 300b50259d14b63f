/* gatelabs standard cells at tt_n40C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_n40C_1v80_vddl1v20") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.021635;
        leakage_power () {
            value : 0.021088;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.021088;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.021695;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.022670;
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
            capacitance : 0.0043621;
            rise_capacitance : 0.0043664;
            fall_capacitance : 0.0043578;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021142;
            rise_capacitance : 0.0021089;
            fall_capacitance : 0.0021194;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.053256;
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
                    values ("0.11947, 0.13753, 0.18433, 0.30620, 0.62555, 1.4727, 3.7317", \
                        "0.12674, 0.14481, 0.19156, 0.31342, 0.63281, 1.4800, 3.7390", \
                        "0.14408, 0.16208, 0.20868, 0.33037, 0.64981, 1.4972, 3.7563", \
                        "0.18561, 0.20345, 0.24968, 0.37097, 0.69050, 1.5384, 3.7979", \
                        "0.28544, 0.30312, 0.34904, 0.46989, 0.78934, 1.6378, 3.8980", \
                        "0.50986, 0.52735, 0.57272, 0.69290, 1.0118, 1.8604, 4.1214", \
                        "1.0015, 1.0192, 1.0642, 1.1835, 1.5016, 2.3495, 4.6109");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63952, 0.64677, 0.66178, 0.69101, 0.74869, 0.87748, 1.2075", \
                        "0.64349, 0.65067, 0.66571, 0.69496, 0.75262, 0.88141, 1.2113", \
                        "0.65765, 0.66474, 0.67980, 0.70908, 0.76671, 0.89549, 1.2256", \
                        "0.69965, 0.70668, 0.72186, 0.75105, 0.80868, 0.93747, 1.2675", \
                        "0.80633, 0.81347, 0.82844, 0.85751, 0.91509, 1.0437, 1.3737", \
                        "1.0595, 1.0666, 1.0816, 1.1107, 1.1682, 1.2967, 1.6266", \
                        "1.6502, 1.6574, 1.6724, 1.7015, 1.7591, 1.8878, 2.2175");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069488, 0.091332, 0.15048, 0.30962, 0.73606, 1.8756, 4.9183", \
                        "0.069446, 0.091369, 0.15047, 0.30975, 0.73611, 1.8756, 4.9184", \
                        "0.069479, 0.091350, 0.15033, 0.30962, 0.73616, 1.8755, 4.9182", \
                        "0.069429, 0.091248, 0.15052, 0.30968, 0.73610, 1.8756, 4.9184", \
                        "0.069484, 0.091404, 0.15054, 0.30986, 0.73618, 1.8756, 4.9183", \
                        "0.072734, 0.093140, 0.15101, 0.30997, 0.73613, 1.8756, 4.9183", \
                        "0.082483, 0.099553, 0.15268, 0.31035, 0.73636, 1.8756, 4.9183");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031271, 0.035507, 0.045247, 0.067941, 0.12317, 0.27387, 0.69714", \
                        "0.031357, 0.035446, 0.045317, 0.067957, 0.12318, 0.27385, 0.69714", \
                        "0.031248, 0.035438, 0.045338, 0.067990, 0.12318, 0.27386, 0.69713", \
                        "0.031279, 0.035508, 0.045346, 0.068003, 0.12321, 0.27387, 0.69709", \
                        "0.031356, 0.035531, 0.045335, 0.068006, 0.12323, 0.27387, 0.69715", \
                        "0.031352, 0.035512, 0.045318, 0.067974, 0.12324, 0.27387, 0.69712", \
                        "0.031338, 0.035454, 0.045372, 0.068028, 0.12323, 0.27387, 0.69715");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028704, 0.030144, 0.033925, 0.043817, 0.069808, 0.13863, 0.31988", \
                        "0.028642, 0.030082, 0.033855, 0.043754, 0.069744, 0.13857, 0.31983", \
                        "0.028689, 0.030119, 0.033883, 0.043767, 0.069758, 0.13860, 0.31988", \
                        "0.029333, 0.030747, 0.034481, 0.044320, 0.070327, 0.13922, 0.32055", \
                        "0.032682, 0.034081, 0.037794, 0.047596, 0.073598, 0.14255, 0.32398", \
                        "0.041785, 0.043151, 0.046807, 0.056549, 0.082533, 0.15152, 0.33312", \
                        "0.061902, 0.063224, 0.066842, 0.076530, 0.10241, 0.17136, 0.35328");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046180, 0.044980, 0.041661, 0.032384, 0.0068833, -0.061847, -0.24557", \
                        "0.045582, 0.044372, 0.041069, 0.031781, 0.0062793, -0.062429, -0.24616", \
                        "0.044850, 0.043633, 0.040308, 0.031019, 0.0055219, -0.063187, -0.24691", \
                        "0.044192, 0.042976, 0.039653, 0.030352, 0.0048387, -0.063864, -0.24757", \
                        "0.043699, 0.042493, 0.039170, 0.029870, 0.0043375, -0.064392, -0.24809", \
                        "0.043342, 0.042138, 0.038796, 0.029494, 0.0039533, -0.064742, -0.24845", \
                        "0.043052, 0.041839, 0.038496, 0.029179, 0.0036514, -0.065060, -0.24873");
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
                    values ("0.11947, 0.13753, 0.18433, 0.30620, 0.62555, 1.4727, 3.7317", \
                        "0.12674, 0.14481, 0.19156, 0.31342, 0.63281, 1.4800, 3.7390", \
                        "0.14408, 0.16208, 0.20868, 0.33037, 0.64981, 1.4972, 3.7563", \
                        "0.18561, 0.20345, 0.24968, 0.37097, 0.69050, 1.5384, 3.7979", \
                        "0.28544, 0.30312, 0.34904, 0.46989, 0.78934, 1.6378, 3.8980", \
                        "0.50986, 0.52735, 0.57272, 0.69290, 1.0118, 1.8604, 4.1214", \
                        "1.0015, 1.0192, 1.0642, 1.1835, 1.5016, 2.3495, 4.6109");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63952, 0.64677, 0.66178, 0.69101, 0.74869, 0.87748, 1.2075", \
                        "0.64349, 0.65067, 0.66571, 0.69496, 0.75262, 0.88141, 1.2113", \
                        "0.65765, 0.66474, 0.67980, 0.70908, 0.76671, 0.89549, 1.2256", \
                        "0.69965, 0.70668, 0.72186, 0.75105, 0.80868, 0.93747, 1.2675", \
                        "0.80633, 0.81347, 0.82844, 0.85751, 0.91509, 1.0437, 1.3737", \
                        "1.0595, 1.0666, 1.0816, 1.1107, 1.1682, 1.2967, 1.6266", \
                        "1.6502, 1.6574, 1.6724, 1.7015, 1.7591, 1.8878, 2.2175");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069488, 0.091332, 0.15048, 0.30962, 0.73606, 1.8756, 4.9183", \
                        "0.069446, 0.091369, 0.15047, 0.30975, 0.73611, 1.8756, 4.9184", \
                        "0.069479, 0.091350, 0.15033, 0.30962, 0.73616, 1.8755, 4.9182", \
                        "0.069429, 0.091248, 0.15052, 0.30968, 0.73610, 1.8756, 4.9184", \
                        "0.069484, 0.091404, 0.15054, 0.30986, 0.73618, 1.8756, 4.9183", \
                        "0.072734, 0.093140, 0.15101, 0.30997, 0.73613, 1.8756, 4.9183", \
                        "0.082483, 0.099553, 0.15268, 0.31035, 0.73636, 1.8756, 4.9183");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031271, 0.035507, 0.045247, 0.067941, 0.12317, 0.27387, 0.69714", \
                        "0.031357, 0.035446, 0.045317, 0.067957, 0.12318, 0.27385, 0.69714", \
                        "0.031248, 0.035438, 0.045338, 0.067990, 0.12318, 0.27386, 0.69713", \
                        "0.031279, 0.035508, 0.045346, 0.068003, 0.12321, 0.27387, 0.69709", \
                        "0.031356, 0.035531, 0.045335, 0.068006, 0.12323, 0.27387, 0.69715", \
                        "0.031352, 0.035512, 0.045318, 0.067974, 0.12324, 0.27387, 0.69712", \
                        "0.031338, 0.035454, 0.045372, 0.068028, 0.12323, 0.27387, 0.69715");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079909, 0.097465, 0.14331, 0.26330, 0.58087, 1.4270, 3.6856", \
                        "0.084870, 0.10222, 0.14814, 0.26869, 0.58693, 1.4335, 3.6923", \
                        "0.098816, 0.11595, 0.16147, 0.28197, 0.60086, 1.4481, 3.7073", \
                        "0.13015, 0.14721, 0.19237, 0.31227, 0.63111, 1.4791, 3.7389", \
                        "0.19552, 0.21537, 0.26250, 0.38221, 0.70052, 1.5486, 3.8092", \
                        "0.31764, 0.34581, 0.40840, 0.54294, 0.86187, 1.7096, 3.9706", \
                        "0.53687, 0.58296, 0.68038, 0.86798, 1.2324, 2.0827, 4.3440");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015501, 0.018300, 0.025369, 0.043294, 0.089946, 0.21361, 0.54327", \
                        "0.020787, 0.023465, 0.030429, 0.048324, 0.094974, 0.21863, 0.54828", \
                        "0.030763, 0.034389, 0.042397, 0.060153, 0.10676, 0.23038, 0.56005", \
                        "0.044263, 0.049935, 0.062307, 0.086596, 0.13420, 0.25770, 0.58727", \
                        "0.060051, 0.069011, 0.088628, 0.12676, 0.19454, 0.32109, 0.65030", \
                        "0.071047, 0.085559, 0.11730, 0.17839, 0.28514, 0.46270, 0.79634", \
                        "0.051994, 0.076407, 0.12928, 0.22968, 0.40141, 0.68074, 1.1305");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066756, 0.089326, 0.14944, 0.30936, 0.73604, 1.8756, 4.9182", \
                        "0.066791, 0.089326, 0.14947, 0.30935, 0.73614, 1.8756, 4.9183", \
                        "0.066805, 0.089237, 0.14948, 0.30935, 0.73616, 1.8755, 4.9183", \
                        "0.067651, 0.089589, 0.14940, 0.30928, 0.73616, 1.8756, 4.9182", \
                        "0.081725, 0.10104, 0.15514, 0.30958, 0.73619, 1.8756, 4.9183", \
                        "0.11828, 0.13968, 0.19250, 0.32938, 0.73686, 1.8756, 4.9184", \
                        "0.19718, 0.22398, 0.28488, 0.42480, 0.78437, 1.8762, 4.9185");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011485, 0.014746, 0.023214, 0.045589, 0.10550, 0.26591, 0.69463", \
                        "0.012041, 0.014905, 0.023037, 0.045548, 0.10550, 0.26589, 0.69461", \
                        "0.017427, 0.020002, 0.026379, 0.046161, 0.10550, 0.26596, 0.69446", \
                        "0.027930, 0.031776, 0.040321, 0.057314, 0.10793, 0.26593, 0.69453", \
                        "0.046705, 0.052638, 0.065435, 0.090438, 0.13595, 0.27106, 0.69458", \
                        "0.081476, 0.090696, 0.11081, 0.14839, 0.21468, 0.33266, 0.70119", \
                        "0.14735, 0.16267, 0.19498, 0.25295, 0.35236, 0.52147, 0.82975");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0099212, 0.011341, 0.015071, 0.024824, 0.050663, 0.11941, 0.30067", \
                        "0.0097517, 0.011155, 0.014920, 0.024726, 0.050598, 0.11938, 0.30067", \
                        "0.0096302, 0.011024, 0.014726, 0.024525, 0.050490, 0.11929, 0.30066", \
                        "0.0095518, 0.010933, 0.014607, 0.024368, 0.050305, 0.11921, 0.30064", \
                        "0.0094964, 0.010869, 0.014518, 0.024236, 0.050132, 0.11905, 0.30062", \
                        "0.0094588, 0.010825, 0.014468, 0.024157, 0.050012, 0.11889, 0.30064", \
                        "0.0094416, 0.010804, 0.014435, 0.024113, 0.049937, 0.11878, 0.30083");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00041934, -0.00092442, -0.0045320, -0.014174, -0.039931, -0.10871, -0.29237", \
                        "0.00032636, -0.0010136, -0.0046042, -0.014245, -0.039993, -0.10875, -0.29244", \
                        "0.00020099, -0.0011277, -0.0047033, -0.014312, -0.040053, -0.10881, -0.29248", \
                        "0.000038572, -0.0012773, -0.0048280, -0.014396, -0.040093, -0.10883, -0.29251", \
                        "-0.00012907, -0.0014443, -0.0049846, -0.014519, -0.040166, -0.10888, -0.29251", \
                        "-0.00019471, -0.0015300, -0.0051004, -0.014650, -0.040271, -0.10894, -0.29255", \
                        "-0.000059249, -0.0014221, -0.0050430, -0.014679, -0.040358, -0.10901, -0.29259");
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
                    values ("0.079909, 0.097465, 0.14331, 0.26330, 0.58087, 1.4270, 3.6856", \
                        "0.084870, 0.10222, 0.14814, 0.26869, 0.58693, 1.4335, 3.6923", \
                        "0.098816, 0.11595, 0.16147, 0.28197, 0.60086, 1.4481, 3.7073", \
                        "0.13015, 0.14721, 0.19237, 0.31227, 0.63111, 1.4791, 3.7389", \
                        "0.19552, 0.21537, 0.26250, 0.38221, 0.70052, 1.5486, 3.8092", \
                        "0.31764, 0.34581, 0.40840, 0.54294, 0.86187, 1.7096, 3.9706", \
                        "0.53687, 0.58296, 0.68038, 0.86798, 1.2324, 2.0827, 4.3440");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015501, 0.018300, 0.025369, 0.043294, 0.089946, 0.21361, 0.54327", \
                        "0.020787, 0.023465, 0.030429, 0.048324, 0.094974, 0.21863, 0.54828", \
                        "0.030763, 0.034389, 0.042397, 0.060153, 0.10676, 0.23038, 0.56005", \
                        "0.044263, 0.049935, 0.062307, 0.086596, 0.13420, 0.25770, 0.58727", \
                        "0.060051, 0.069011, 0.088628, 0.12676, 0.19454, 0.32109, 0.65030", \
                        "0.071047, 0.085559, 0.11730, 0.17839, 0.28514, 0.46270, 0.79634", \
                        "0.051994, 0.076407, 0.12928, 0.22968, 0.40141, 0.68074, 1.1305");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066756, 0.089326, 0.14944, 0.30936, 0.73604, 1.8756, 4.9182", \
                        "0.066791, 0.089326, 0.14947, 0.30935, 0.73614, 1.8756, 4.9183", \
                        "0.066805, 0.089237, 0.14948, 0.30935, 0.73616, 1.8755, 4.9183", \
                        "0.067651, 0.089589, 0.14940, 0.30928, 0.73616, 1.8756, 4.9182", \
                        "0.081725, 0.10104, 0.15514, 0.30958, 0.73619, 1.8756, 4.9183", \
                        "0.11828, 0.13968, 0.19250, 0.32938, 0.73686, 1.8756, 4.9184", \
                        "0.19718, 0.22398, 0.28488, 0.42480, 0.78437, 1.8762, 4.9185");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011485, 0.014746, 0.023214, 0.045589, 0.10550, 0.26591, 0.69463", \
                        "0.012041, 0.014905, 0.023037, 0.045548, 0.10550, 0.26589, 0.69461", \
                        "0.017427, 0.020002, 0.026379, 0.046161, 0.10550, 0.26596, 0.69446", \
                        "0.027930, 0.031776, 0.040321, 0.057314, 0.10793, 0.26593, 0.69453", \
                        "0.046705, 0.052638, 0.065435, 0.090438, 0.13595, 0.27106, 0.69458", \
                        "0.081476, 0.090696, 0.11081, 0.14839, 0.21468, 0.33266, 0.70119", \
                        "0.14735, 0.16267, 0.19498, 0.25295, 0.35236, 0.52147, 0.82975");
                }
            }
        }
    }
}
