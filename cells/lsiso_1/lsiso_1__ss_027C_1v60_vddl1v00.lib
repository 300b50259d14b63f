/* gatelabs standard cells at ss_027C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_027C_1v60_vddl1v00") {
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
    operating_conditions ("ss_027C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 0.014078;
        leakage_power () {
            value : 0.012790;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.012789;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.014977;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.015758;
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
            capacitance : 0.0042067;
            rise_capacitance : 0.0042080;
            fall_capacitance : 0.0042054;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021648;
            rise_capacitance : 0.0021597;
            fall_capacitance : 0.0021700;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.032080;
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
                    values ("0.37550, 0.40428, 0.47835, 0.67418, 1.1894, 2.5570, 6.2034", \
                        "0.38339, 0.41215, 0.48623, 0.68208, 1.1974, 2.5650, 6.2113", \
                        "0.40197, 0.43073, 0.50478, 0.70060, 1.2160, 2.5837, 6.2301", \
                        "0.44648, 0.47525, 0.54920, 0.74487, 1.2603, 2.6282, 6.2747", \
                        "0.55334, 0.58206, 0.65577, 0.85111, 1.3661, 2.7344, 6.3813", \
                        "0.81200, 0.84046, 0.91386, 1.1083, 1.6230, 2.9916, 6.6393", \
                        "1.4415, 1.4698, 1.5428, 1.7366, 2.2503, 3.6189, 7.2675");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("2.4090, 2.4198, 2.4431, 2.4895, 2.5832, 2.7961, 3.3468", \
                        "2.4099, 2.4207, 2.4440, 2.4905, 2.5843, 2.7972, 3.3479", \
                        "2.4158, 2.4267, 2.4500, 2.4966, 2.5904, 2.8032, 3.3540", \
                        "2.4437, 2.4544, 2.4779, 2.5240, 2.6173, 2.8304, 3.3809", \
                        "2.5339, 2.5446, 2.5679, 2.6142, 2.7075, 2.9193, 3.4693", \
                        "2.7747, 2.7854, 2.8086, 2.8548, 2.9482, 3.1607, 3.7098", \
                        "3.3604, 3.3711, 3.3942, 3.4404, 3.5340, 3.7471, 4.2970");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14106, 0.17080, 0.25825, 0.50801, 1.1804, 2.9781, 7.7787", \
                        "0.14089, 0.17076, 0.25840, 0.50802, 1.1804, 2.9781, 7.7787", \
                        "0.14080, 0.17039, 0.25842, 0.50801, 1.1804, 2.9781, 7.7787", \
                        "0.14091, 0.17074, 0.25838, 0.50801, 1.1804, 2.9781, 7.7787", \
                        "0.14033, 0.17052, 0.25834, 0.50809, 1.1804, 2.9781, 7.7787", \
                        "0.13970, 0.17010, 0.25837, 0.50811, 1.1804, 2.9781, 7.7788", \
                        "0.13998, 0.16994, 0.25843, 0.50834, 1.1804, 2.9782, 7.7788");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054940, 0.061394, 0.077130, 0.11475, 0.20932, 0.47028, 1.1978", \
                        "0.055088, 0.061314, 0.077233, 0.11473, 0.20937, 0.47014, 1.1977", \
                        "0.054925, 0.061536, 0.077114, 0.11473, 0.20933, 0.47010, 1.1980", \
                        "0.054989, 0.061341, 0.077155, 0.11471, 0.20934, 0.47026, 1.1978", \
                        "0.054967, 0.061488, 0.077255, 0.11471, 0.20940, 0.47028, 1.1982", \
                        "0.054994, 0.061373, 0.077226, 0.11478, 0.20937, 0.47021, 1.1978", \
                        "0.055039, 0.061333, 0.077242, 0.11474, 0.20933, 0.47013, 1.1978");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028594, 0.029683, 0.032600, 0.040352, 0.060820, 0.11251, 0.22950", \
                        "0.028487, 0.029577, 0.032491, 0.040237, 0.060720, 0.11241, 0.22942", \
                        "0.028362, 0.029452, 0.032365, 0.040115, 0.060599, 0.11231, 0.22937", \
                        "0.028366, 0.029452, 0.032362, 0.040101, 0.060591, 0.11235, 0.22952", \
                        "0.028836, 0.029922, 0.032819, 0.040562, 0.061035, 0.11288, 0.23028", \
                        "0.031092, 0.032169, 0.035057, 0.042748, 0.063222, 0.11521, 0.23305", \
                        "0.039345, 0.040419, 0.043289, 0.050955, 0.071383, 0.12354, 0.24205");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052430, 0.051448, 0.048761, 0.041366, 0.021197, -0.033126, -0.17831", \
                        "0.052033, 0.051054, 0.048369, 0.040975, 0.020807, -0.033518, -0.17870", \
                        "0.051330, 0.050350, 0.047670, 0.040279, 0.020110, -0.034222, -0.17940", \
                        "0.050333, 0.049355, 0.046667, 0.039271, 0.019085, -0.035234, -0.18042", \
                        "0.049267, 0.048285, 0.045591, 0.038189, 0.017997, -0.036338, -0.18151", \
                        "0.048357, 0.047370, 0.044676, 0.037261, 0.017061, -0.037249, -0.18241", \
                        "0.047617, 0.046625, 0.043925, 0.036503, 0.016312, -0.037975, -0.18312");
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
                    values ("0.37550, 0.40428, 0.47835, 0.67418, 1.1894, 2.5570, 6.2034", \
                        "0.38339, 0.41215, 0.48623, 0.68208, 1.1974, 2.5650, 6.2113", \
                        "0.40197, 0.43073, 0.50478, 0.70060, 1.2160, 2.5837, 6.2301", \
                        "0.44648, 0.47525, 0.54920, 0.74487, 1.2603, 2.6282, 6.2747", \
                        "0.55334, 0.58206, 0.65577, 0.85111, 1.3661, 2.7344, 6.3813", \
                        "0.81200, 0.84046, 0.91386, 1.1083, 1.6230, 2.9916, 6.6393", \
                        "1.4415, 1.4698, 1.5428, 1.7366, 2.2503, 3.6189, 7.2675");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("2.4090, 2.4198, 2.4431, 2.4895, 2.5832, 2.7961, 3.3468", \
                        "2.4099, 2.4207, 2.4440, 2.4905, 2.5843, 2.7972, 3.3479", \
                        "2.4158, 2.4267, 2.4500, 2.4966, 2.5904, 2.8032, 3.3540", \
                        "2.4437, 2.4544, 2.4779, 2.5240, 2.6173, 2.8304, 3.3809", \
                        "2.5339, 2.5446, 2.5679, 2.6142, 2.7075, 2.9193, 3.4693", \
                        "2.7747, 2.7854, 2.8086, 2.8548, 2.9482, 3.1607, 3.7098", \
                        "3.3604, 3.3711, 3.3942, 3.4404, 3.5340, 3.7471, 4.2970");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14106, 0.17080, 0.25825, 0.50801, 1.1804, 2.9781, 7.7787", \
                        "0.14089, 0.17076, 0.25840, 0.50802, 1.1804, 2.9781, 7.7787", \
                        "0.14080, 0.17039, 0.25842, 0.50801, 1.1804, 2.9781, 7.7787", \
                        "0.14091, 0.17074, 0.25838, 0.50801, 1.1804, 2.9781, 7.7787", \
                        "0.14033, 0.17052, 0.25834, 0.50809, 1.1804, 2.9781, 7.7787", \
                        "0.13970, 0.17010, 0.25837, 0.50811, 1.1804, 2.9781, 7.7788", \
                        "0.13998, 0.16994, 0.25843, 0.50834, 1.1804, 2.9782, 7.7788");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054940, 0.061394, 0.077130, 0.11475, 0.20932, 0.47028, 1.1978", \
                        "0.055088, 0.061314, 0.077233, 0.11473, 0.20937, 0.47014, 1.1977", \
                        "0.054925, 0.061536, 0.077114, 0.11473, 0.20933, 0.47010, 1.1980", \
                        "0.054989, 0.061341, 0.077155, 0.11471, 0.20934, 0.47026, 1.1978", \
                        "0.054967, 0.061488, 0.077255, 0.11471, 0.20940, 0.47028, 1.1982", \
                        "0.054994, 0.061373, 0.077226, 0.11478, 0.20937, 0.47021, 1.1978", \
                        "0.055039, 0.061333, 0.077242, 0.11474, 0.20933, 0.47013, 1.1978");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14633, 0.17450, 0.24794, 0.44090, 0.95297, 2.3184, 5.9638", \
                        "0.15065, 0.17906, 0.25312, 0.44694, 0.95964, 2.3254, 5.9709", \
                        "0.16437, 0.19262, 0.26688, 0.46151, 0.97522, 2.3417, 5.9875", \
                        "0.19912, 0.22700, 0.30075, 0.49532, 1.0100, 2.3775, 6.0239", \
                        "0.27591, 0.30358, 0.37684, 0.57069, 1.0853, 2.4539, 6.1013", \
                        "0.43563, 0.46952, 0.55001, 0.74381, 1.2578, 2.6265, 6.2751", \
                        "0.73859, 0.78831, 0.90010, 1.1360, 1.6574, 3.0261, 6.6753");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026396, 0.031027, 0.042805, 0.072860, 0.15132, 0.35913, 0.91234", \
                        "0.032113, 0.036721, 0.048497, 0.078581, 0.15707, 0.36490, 0.91808", \
                        "0.045917, 0.050323, 0.061927, 0.091997, 0.17052, 0.37836, 0.93148", \
                        "0.072000, 0.078511, 0.092879, 0.12321, 0.20165, 0.40944, 0.96250", \
                        "0.11195, 0.12231, 0.14528, 0.19027, 0.27355, 0.48105, 1.0340", \
                        "0.16932, 0.18637, 0.22389, 0.29690, 0.42465, 0.64653, 1.1988", \
                        "0.23966, 0.26880, 0.33244, 0.45430, 0.66284, 1.0002, 1.5800");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12475, 0.16017, 0.25492, 0.50705, 1.1803, 2.9781, 7.7788", \
                        "0.12474, 0.16038, 0.25488, 0.50714, 1.1803, 2.9781, 7.7787", \
                        "0.12472, 0.16025, 0.25495, 0.50717, 1.1804, 2.9781, 7.7788", \
                        "0.12452, 0.16028, 0.25497, 0.50704, 1.1804, 2.9781, 7.7787", \
                        "0.12761, 0.16136, 0.25468, 0.50719, 1.1804, 2.9781, 7.7787", \
                        "0.16040, 0.19053, 0.27282, 0.50979, 1.1804, 2.9781, 7.7787", \
                        "0.24148, 0.27622, 0.36155, 0.57056, 1.1896, 2.9781, 7.7787");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022714, 0.028271, 0.042994, 0.082111, 0.18629, 0.46334, 1.2012", \
                        "0.022444, 0.028056, 0.042957, 0.082163, 0.18633, 0.46333, 1.2011", \
                        "0.024342, 0.029193, 0.043045, 0.082158, 0.18641, 0.46341, 1.2012", \
                        "0.036539, 0.041087, 0.051875, 0.084775, 0.18642, 0.46341, 1.2014", \
                        "0.060792, 0.067499, 0.082365, 0.11266, 0.19526, 0.46340, 1.2015", \
                        "0.10598, 0.11645, 0.13880, 0.18286, 0.26369, 0.48211, 1.2013", \
                        "0.19278, 0.20968, 0.24447, 0.31090, 0.42848, 0.63672, 1.2329");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0089928, 0.010099, 0.013003, 0.020666, 0.041026, 0.093174, 0.21200", \
                        "0.0088703, 0.0099858, 0.012918, 0.020617, 0.041004, 0.093172, 0.21203", \
                        "0.0087460, 0.0098558, 0.012794, 0.020527, 0.040957, 0.093171, 0.21211", \
                        "0.0086536, 0.0097506, 0.012668, 0.020401, 0.040871, 0.093174, 0.21230", \
                        "0.0085903, 0.0096800, 0.012575, 0.020277, 0.040746, 0.093204, 0.21280", \
                        "0.0085500, 0.0096345, 0.012516, 0.020194, 0.040626, 0.093325, 0.21397", \
                        "0.0085143, 0.0095923, 0.012471, 0.020132, 0.040548, 0.093658, 0.21653");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00052396, -0.00054329, -0.0033946, -0.011012, -0.031356, -0.085691, -0.23081", \
                        "0.00047016, -0.00059426, -0.0034418, -0.011055, -0.031398, -0.085732, -0.23085", \
                        "0.00039462, -0.00066250, -0.0034994, -0.011103, -0.031439, -0.085770, -0.23089", \
                        "0.00028529, -0.00075957, -0.0035756, -0.011156, -0.031475, -0.085797, -0.23091", \
                        "0.00015438, -0.00088652, -0.0036859, -0.011233, -0.031516, -0.085824, -0.23093", \
                        "0.000043704, -0.0010030, -0.0038060, -0.011338, -0.031587, -0.085857, -0.23094", \
                        "0.000010954, -0.0010486, -0.0038770, -0.011436, -0.031680, -0.085913, -0.23097");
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
                    values ("0.14633, 0.17450, 0.24794, 0.44090, 0.95297, 2.3184, 5.9638", \
                        "0.15065, 0.17906, 0.25312, 0.44694, 0.95964, 2.3254, 5.9709", \
                        "0.16437, 0.19262, 0.26688, 0.46151, 0.97522, 2.3417, 5.9875", \
                        "0.19912, 0.22700, 0.30075, 0.49532, 1.0100, 2.3775, 6.0239", \
                        "0.27591, 0.30358, 0.37684, 0.57069, 1.0853, 2.4539, 6.1013", \
                        "0.43563, 0.46952, 0.55001, 0.74381, 1.2578, 2.6265, 6.2751", \
                        "0.73859, 0.78831, 0.90010, 1.1360, 1.6574, 3.0261, 6.6753");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026396, 0.031027, 0.042805, 0.072860, 0.15132, 0.35913, 0.91234", \
                        "0.032113, 0.036721, 0.048497, 0.078581, 0.15707, 0.36490, 0.91808", \
                        "0.045917, 0.050323, 0.061927, 0.091997, 0.17052, 0.37836, 0.93148", \
                        "0.072000, 0.078511, 0.092879, 0.12321, 0.20165, 0.40944, 0.96250", \
                        "0.11195, 0.12231, 0.14528, 0.19027, 0.27355, 0.48105, 1.0340", \
                        "0.16932, 0.18637, 0.22389, 0.29690, 0.42465, 0.64653, 1.1988", \
                        "0.23966, 0.26880, 0.33244, 0.45430, 0.66284, 1.0002, 1.5800");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12475, 0.16017, 0.25492, 0.50705, 1.1803, 2.9781, 7.7788", \
                        "0.12474, 0.16038, 0.25488, 0.50714, 1.1803, 2.9781, 7.7787", \
                        "0.12472, 0.16025, 0.25495, 0.50717, 1.1804, 2.9781, 7.7788", \
                        "0.12452, 0.16028, 0.25497, 0.50704, 1.1804, 2.9781, 7.7787", \
                        "0.12761, 0.16136, 0.25468, 0.50719, 1.1804, 2.9781, 7.7787", \
                        "0.16040, 0.19053, 0.27282, 0.50979, 1.1804, 2.9781, 7.7787", \
                        "0.24148, 0.27622, 0.36155, 0.57056, 1.1896, 2.9781, 7.7787");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022714, 0.028271, 0.042994, 0.082111, 0.18629, 0.46334, 1.2012", \
                        "0.022444, 0.028056, 0.042957, 0.082163, 0.18633, 0.46333, 1.2011", \
                        "0.024342, 0.029193, 0.043045, 0.082158, 0.18641, 0.46341, 1.2012", \
                        "0.036539, 0.041087, 0.051875, 0.084775, 0.18642, 0.46341, 1.2014", \
                        "0.060792, 0.067499, 0.082365, 0.11266, 0.19526, 0.46340, 1.2015", \
                        "0.10598, 0.11645, 0.13880, 0.18286, 0.26369, 0.48211, 1.2013", \
                        "0.19278, 0.20968, 0.24447, 0.31090, 0.42848, 0.63672, 1.2329");
                }
            }
        }
    }
}
