/* gatelabs standard cells at tt_n40C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_n40C_1v80_vddl1v60") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v60";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.6000);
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
        cell_leakage_power : 0.023028;
        leakage_power () {
            value : 0.022208;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.022208;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.023362;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.024336;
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
            capacitance : 0.0045742;
            rise_capacitance : 0.0045756;
            fall_capacitance : 0.0045728;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021141;
            rise_capacitance : 0.0021089;
            fall_capacitance : 0.0021193;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.053266;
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
                    values ("0.088303, 0.10643, 0.15322, 0.27421, 0.59234, 1.4387, 3.6973", \
                        "0.093745, 0.11176, 0.15844, 0.27958, 0.59798, 1.4445, 3.7032", \
                        "0.10629, 0.12407, 0.17059, 0.29195, 0.61094, 1.4579, 3.7168", \
                        "0.13187, 0.14957, 0.19580, 0.31709, 0.63655, 1.4842, 3.7435", \
                        "0.17967, 0.19729, 0.24330, 0.36419, 0.68371, 1.5320, 3.7919", \
                        "0.27297, 0.29056, 0.33616, 0.45673, 0.77591, 1.6245, 3.8852", \
                        "0.47026, 0.48777, 0.53279, 0.65248, 0.97102, 1.8195, 4.0807");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27174, 0.27888, 0.29391, 0.32299, 0.38051, 0.50931, 0.83941", \
                        "0.27437, 0.28150, 0.29651, 0.32560, 0.38314, 0.51192, 0.84202", \
                        "0.28765, 0.29477, 0.30971, 0.33878, 0.39631, 0.52512, 0.85512", \
                        "0.32471, 0.33181, 0.34674, 0.37579, 0.43333, 0.56214, 0.89215", \
                        "0.41401, 0.42112, 0.43606, 0.46509, 0.52260, 0.65144, 0.98154", \
                        "0.59547, 0.60252, 0.61744, 0.64645, 0.70395, 0.83276, 1.1628", \
                        "0.93532, 0.94246, 0.95740, 0.98648, 1.0442, 1.1732, 1.5035");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067539, 0.089852, 0.14944, 0.30936, 0.73581, 1.8753, 4.9181", \
                        "0.067595, 0.089885, 0.14946, 0.30939, 0.73583, 1.8753, 4.9181", \
                        "0.067622, 0.089934, 0.14958, 0.30934, 0.73584, 1.8754, 4.9181", \
                        "0.067689, 0.089952, 0.14970, 0.30923, 0.73595, 1.8754, 4.9181", \
                        "0.068559, 0.090657, 0.15009, 0.30951, 0.73595, 1.8753, 4.9181", \
                        "0.070977, 0.092053, 0.15069, 0.30996, 0.73606, 1.8754, 4.9180", \
                        "0.078770, 0.096685, 0.15203, 0.30999, 0.73656, 1.8757, 4.9182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031224, 0.035398, 0.045187, 0.067925, 0.12322, 0.27388, 0.69713", \
                        "0.031252, 0.035399, 0.045231, 0.067960, 0.12321, 0.27386, 0.69714", \
                        "0.031240, 0.035398, 0.045199, 0.067971, 0.12321, 0.27387, 0.69714", \
                        "0.031230, 0.035387, 0.045193, 0.067980, 0.12323, 0.27385, 0.69714", \
                        "0.031180, 0.035398, 0.045269, 0.068000, 0.12324, 0.27387, 0.69712", \
                        "0.031277, 0.035403, 0.045266, 0.068001, 0.12321, 0.27386, 0.69708", \
                        "0.031359, 0.035485, 0.045431, 0.068202, 0.12356, 0.27450, 0.69739");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025803, 0.027277, 0.031072, 0.040898, 0.066778, 0.13555, 0.31682", \
                        "0.025790, 0.027243, 0.031027, 0.040874, 0.066777, 0.13556, 0.31683", \
                        "0.025893, 0.027324, 0.031093, 0.040962, 0.066908, 0.13574, 0.31702", \
                        "0.026746, 0.028178, 0.031928, 0.041782, 0.067773, 0.13665, 0.31803", \
                        "0.029366, 0.030783, 0.034506, 0.044322, 0.070330, 0.13929, 0.32081", \
                        "0.035856, 0.037248, 0.040939, 0.050701, 0.076684, 0.14568, 0.32753", \
                        "0.051270, 0.052599, 0.056219, 0.065936, 0.091846, 0.16086, 0.34325");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041164, 0.039982, 0.036665, 0.027351, 0.0017806, -0.066967, -0.25066", \
                        "0.040162, 0.038980, 0.035663, 0.026345, 0.00076699, -0.067968, -0.25165", \
                        "0.039388, 0.038187, 0.034853, 0.025521, -0.000056072, -0.068756, -0.25253", \
                        "0.038814, 0.037619, 0.034275, 0.024945, -0.00063202, -0.069338, -0.25304", \
                        "0.038669, 0.037458, 0.034118, 0.024774, -0.00080455, -0.069530, -0.25321", \
                        "0.039704, 0.038487, 0.035133, 0.025788, 0.00021986, -0.068507, -0.25219", \
                        "0.041981, 0.040772, 0.037410, 0.028062, 0.0024981, -0.066219, -0.24990");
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
                    values ("0.088303, 0.10643, 0.15322, 0.27421, 0.59234, 1.4387, 3.6973", \
                        "0.093745, 0.11176, 0.15844, 0.27958, 0.59798, 1.4445, 3.7032", \
                        "0.10629, 0.12407, 0.17059, 0.29195, 0.61094, 1.4579, 3.7168", \
                        "0.13187, 0.14957, 0.19580, 0.31709, 0.63655, 1.4842, 3.7435", \
                        "0.17967, 0.19729, 0.24330, 0.36419, 0.68371, 1.5320, 3.7919", \
                        "0.27297, 0.29056, 0.33616, 0.45673, 0.77591, 1.6245, 3.8852", \
                        "0.47026, 0.48777, 0.53279, 0.65248, 0.97102, 1.8195, 4.0807");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27174, 0.27888, 0.29391, 0.32299, 0.38051, 0.50931, 0.83941", \
                        "0.27437, 0.28150, 0.29651, 0.32560, 0.38314, 0.51192, 0.84202", \
                        "0.28765, 0.29477, 0.30971, 0.33878, 0.39631, 0.52512, 0.85512", \
                        "0.32471, 0.33181, 0.34674, 0.37579, 0.43333, 0.56214, 0.89215", \
                        "0.41401, 0.42112, 0.43606, 0.46509, 0.52260, 0.65144, 0.98154", \
                        "0.59547, 0.60252, 0.61744, 0.64645, 0.70395, 0.83276, 1.1628", \
                        "0.93532, 0.94246, 0.95740, 0.98648, 1.0442, 1.1732, 1.5035");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067539, 0.089852, 0.14944, 0.30936, 0.73581, 1.8753, 4.9181", \
                        "0.067595, 0.089885, 0.14946, 0.30939, 0.73583, 1.8753, 4.9181", \
                        "0.067622, 0.089934, 0.14958, 0.30934, 0.73584, 1.8754, 4.9181", \
                        "0.067689, 0.089952, 0.14970, 0.30923, 0.73595, 1.8754, 4.9181", \
                        "0.068559, 0.090657, 0.15009, 0.30951, 0.73595, 1.8753, 4.9181", \
                        "0.070977, 0.092053, 0.15069, 0.30996, 0.73606, 1.8754, 4.9180", \
                        "0.078770, 0.096685, 0.15203, 0.30999, 0.73656, 1.8757, 4.9182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031224, 0.035398, 0.045187, 0.067925, 0.12322, 0.27388, 0.69713", \
                        "0.031252, 0.035399, 0.045231, 0.067960, 0.12321, 0.27386, 0.69714", \
                        "0.031240, 0.035398, 0.045199, 0.067971, 0.12321, 0.27387, 0.69714", \
                        "0.031230, 0.035387, 0.045193, 0.067980, 0.12323, 0.27385, 0.69714", \
                        "0.031180, 0.035398, 0.045269, 0.068000, 0.12324, 0.27387, 0.69712", \
                        "0.031277, 0.035403, 0.045266, 0.068001, 0.12321, 0.27386, 0.69708", \
                        "0.031359, 0.035485, 0.045431, 0.068202, 0.12356, 0.27450, 0.69739");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079636, 0.097161, 0.14299, 0.26292, 0.58051, 1.4266, 3.6852", \
                        "0.084539, 0.10197, 0.14781, 0.26831, 0.58659, 1.4332, 3.6919", \
                        "0.098516, 0.11566, 0.16115, 0.28162, 0.60052, 1.4478, 3.7069", \
                        "0.12994, 0.14691, 0.19210, 0.31203, 0.63087, 1.4789, 3.7387", \
                        "0.19539, 0.21523, 0.26233, 0.38200, 0.70030, 1.5483, 3.8090", \
                        "0.31756, 0.34573, 0.40830, 0.54280, 0.86168, 1.7095, 3.9704", \
                        "0.53681, 0.58289, 0.68032, 0.86789, 1.2322, 2.0825, 4.3438");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015527, 0.018322, 0.025385, 0.043300, 0.089947, 0.21361, 0.54328", \
                        "0.020810, 0.023486, 0.030444, 0.048329, 0.094977, 0.21863, 0.54830", \
                        "0.030774, 0.034414, 0.042413, 0.060159, 0.10676, 0.23039, 0.56005", \
                        "0.044277, 0.049939, 0.062306, 0.086598, 0.13420, 0.25770, 0.58728", \
                        "0.060058, 0.069020, 0.088623, 0.12676, 0.19454, 0.32110, 0.65029", \
                        "0.071036, 0.085555, 0.11728, 0.17839, 0.28513, 0.46270, 0.79635", \
                        "0.051969, 0.076395, 0.12927, 0.22968, 0.40140, 0.68075, 1.1305");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066560, 0.089077, 0.14907, 0.30921, 0.73587, 1.8754, 4.9180", \
                        "0.066521, 0.089162, 0.14925, 0.30919, 0.73580, 1.8753, 4.9181", \
                        "0.066622, 0.089045, 0.14922, 0.30921, 0.73579, 1.8754, 4.9181", \
                        "0.067499, 0.089392, 0.14929, 0.30910, 0.73594, 1.8754, 4.9181", \
                        "0.081619, 0.10087, 0.15494, 0.30933, 0.73596, 1.8754, 4.9180", \
                        "0.11829, 0.13964, 0.19238, 0.32917, 0.73663, 1.8754, 4.9180", \
                        "0.19725, 0.22400, 0.28483, 0.42457, 0.78416, 1.8759, 4.9182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011493, 0.014714, 0.023184, 0.045555, 0.10548, 0.26591, 0.69457", \
                        "0.012013, 0.014892, 0.023003, 0.045514, 0.10548, 0.26589, 0.69462", \
                        "0.017354, 0.019958, 0.026325, 0.046118, 0.10548, 0.26590, 0.69445", \
                        "0.027837, 0.031695, 0.040248, 0.057272, 0.10790, 0.26592, 0.69455", \
                        "0.046571, 0.052524, 0.065355, 0.090397, 0.13594, 0.27106, 0.69458", \
                        "0.081329, 0.090577, 0.11071, 0.14835, 0.21464, 0.33264, 0.70127", \
                        "0.14720, 0.16254, 0.19489, 0.25290, 0.35237, 0.52144, 0.82980");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098682, 0.011289, 0.015017, 0.024772, 0.050610, 0.11936, 0.30062", \
                        "0.0096998, 0.011121, 0.014860, 0.024650, 0.050546, 0.11932, 0.30062", \
                        "0.0095783, 0.010972, 0.014691, 0.024481, 0.050439, 0.11927, 0.30061", \
                        "0.0094984, 0.010881, 0.014557, 0.024314, 0.050253, 0.11916, 0.30057", \
                        "0.0094440, 0.010816, 0.014471, 0.024184, 0.050079, 0.11900, 0.30057", \
                        "0.0094060, 0.010772, 0.014414, 0.024104, 0.049960, 0.11883, 0.30060", \
                        "0.0093889, 0.010750, 0.014381, 0.024060, 0.049885, 0.11873, 0.30078");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00047272, -0.00087045, -0.0044788, -0.014125, -0.039878, -0.10864, -0.29233", \
                        "0.00037187, -0.00095962, -0.0045511, -0.014188, -0.039940, -0.10870, -0.29238", \
                        "0.00025552, -0.0010737, -0.0046498, -0.014259, -0.040000, -0.10876, -0.29248", \
                        "0.000091966, -0.0012238, -0.0047755, -0.014340, -0.040040, -0.10878, -0.29246", \
                        "-0.000076389, -0.0013925, -0.0049334, -0.014464, -0.040115, -0.10883, -0.29246", \
                        "-0.00014253, -0.0014777, -0.0050481, -0.014598, -0.040218, -0.10888, -0.29249", \
                        "-0.0000074358, -0.0013703, -0.0049906, -0.014626, -0.040306, -0.10896, -0.29254");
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
                    values ("0.079636, 0.097161, 0.14299, 0.26292, 0.58051, 1.4266, 3.6852", \
                        "0.084539, 0.10197, 0.14781, 0.26831, 0.58659, 1.4332, 3.6919", \
                        "0.098516, 0.11566, 0.16115, 0.28162, 0.60052, 1.4478, 3.7069", \
                        "0.12994, 0.14691, 0.19210, 0.31203, 0.63087, 1.4789, 3.7387", \
                        "0.19539, 0.21523, 0.26233, 0.38200, 0.70030, 1.5483, 3.8090", \
                        "0.31756, 0.34573, 0.40830, 0.54280, 0.86168, 1.7095, 3.9704", \
                        "0.53681, 0.58289, 0.68032, 0.86789, 1.2322, 2.0825, 4.3438");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015527, 0.018322, 0.025385, 0.043300, 0.089947, 0.21361, 0.54328", \
                        "0.020810, 0.023486, 0.030444, 0.048329, 0.094977, 0.21863, 0.54830", \
                        "0.030774, 0.034414, 0.042413, 0.060159, 0.10676, 0.23039, 0.56005", \
                        "0.044277, 0.049939, 0.062306, 0.086598, 0.13420, 0.25770, 0.58728", \
                        "0.060058, 0.069020, 0.088623, 0.12676, 0.19454, 0.32110, 0.65029", \
                        "0.071036, 0.085555, 0.11728, 0.17839, 0.28513, 0.46270, 0.79635", \
                        "0.051969, 0.076395, 0.12927, 0.22968, 0.40140, 0.68075, 1.1305");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066560, 0.089077, 0.14907, 0.30921, 0.73587, 1.8754, 4.9180", \
                        "0.066521, 0.089162, 0.14925, 0.30919, 0.73580, 1.8753, 4.9181", \
                        "0.066622, 0.089045, 0.14922, 0.30921, 0.73579, 1.8754, 4.9181", \
                        "0.067499, 0.089392, 0.14929, 0.30910, 0.73594, 1.8754, 4.9181", \
                        "0.081619, 0.10087, 0.15494, 0.30933, 0.73596, 1.8754, 4.9180", \
                        "0.11829, 0.13964, 0.19238, 0.32917, 0.73663, 1.8754, 4.9180", \
                        "0.19725, 0.22400, 0.28483, 0.42457, 0.78416, 1.8759, 4.9182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011493, 0.014714, 0.023184, 0.045555, 0.10548, 0.26591, 0.69457", \
                        "0.012013, 0.014892, 0.023003, 0.045514, 0.10548, 0.26589, 0.69462", \
                        "0.017354, 0.019958, 0.026325, 0.046118, 0.10548, 0.26590, 0.69445", \
                        "0.027837, 0.031695, 0.040248, 0.057272, 0.10790, 0.26592, 0.69455", \
                        "0.046571, 0.052524, 0.065355, 0.090397, 0.13594, 0.27106, 0.69458", \
                        "0.081329, 0.090577, 0.11071, 0.14835, 0.21464, 0.33264, 0.70127", \
                        "0.14720, 0.16254, 0.19489, 0.25290, 0.35237, 0.52144, 0.82980");
                }
            }
        }
    }
}
