/* gatelabs standard cells at tt_027C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_027C_1v80_vddl1v20") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v20";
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
        cell_leakage_power : 0.022443;
        leakage_power () {
            value : 0.021666;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.021664;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.022648;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.023793;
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
            capacitance : 0.0045234;
            rise_capacitance : 0.0045235;
            fall_capacitance : 0.0045232;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022817;
            rise_capacitance : 0.0022773;
            fall_capacitance : 0.0022862;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.053316;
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
                    values ("0.12723, 0.14417, 0.18797, 0.30215, 0.60125, 1.3956, 3.5144", \
                        "0.13431, 0.15126, 0.19507, 0.30928, 0.60844, 1.4028, 3.5216", \
                        "0.15100, 0.16792, 0.21161, 0.32583, 0.62513, 1.4195, 3.5384", \
                        "0.19101, 0.20778, 0.25117, 0.36515, 0.66474, 1.4596, 3.5787", \
                        "0.28728, 0.30382, 0.34684, 0.46043, 0.76013, 1.5557, 3.6754", \
                        "0.49999, 0.51645, 0.55894, 0.67167, 0.97085, 1.7666, 3.8871", \
                        "0.95106, 0.96797, 1.0101, 1.1219, 1.4200, 2.2151, 4.3358");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.43608, 0.44353, 0.45984, 0.49268, 0.55998, 0.71563, 1.1196", \
                        "0.44052, 0.44799, 0.46429, 0.49714, 0.56446, 0.72006, 1.1241", \
                        "0.45442, 0.46193, 0.47819, 0.51104, 0.57835, 0.73398, 1.1380", \
                        "0.49310, 0.50055, 0.51683, 0.54963, 0.61693, 0.77257, 1.1766", \
                        "0.58992, 0.59737, 0.61360, 0.64633, 0.71354, 0.86918, 1.2732", \
                        "0.81954, 0.82700, 0.84322, 0.87598, 0.94323, 1.0987, 1.5025", \
                        "1.3330, 1.3404, 1.3566, 1.3894, 1.4567, 1.6123, 2.0160");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078789, 0.099669, 0.15654, 0.30995, 0.72001, 1.8157, 4.7417", \
                        "0.078808, 0.099731, 0.15652, 0.30989, 0.72005, 1.8157, 4.7416", \
                        "0.078662, 0.099617, 0.15639, 0.30982, 0.72008, 1.8156, 4.7417", \
                        "0.078784, 0.099748, 0.15660, 0.30989, 0.72009, 1.8157, 4.7416", \
                        "0.079122, 0.099993, 0.15659, 0.31000, 0.72001, 1.8157, 4.7417", \
                        "0.083182, 0.10262, 0.15764, 0.31006, 0.72016, 1.8158, 4.7417", \
                        "0.093799, 0.10995, 0.16027, 0.31084, 0.72051, 1.8156, 4.7418");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036507, 0.041350, 0.052946, 0.080770, 0.15142, 0.34607, 0.88595", \
                        "0.036506, 0.041378, 0.052909, 0.080831, 0.15141, 0.34610, 0.88589", \
                        "0.036484, 0.041382, 0.052938, 0.080798, 0.15142, 0.34609, 0.88586", \
                        "0.036474, 0.041369, 0.052975, 0.080798, 0.15140, 0.34608, 0.88580", \
                        "0.036485, 0.041314, 0.052980, 0.080818, 0.15148, 0.34600, 0.88594", \
                        "0.036490, 0.041357, 0.052966, 0.080826, 0.15146, 0.34599, 0.88631", \
                        "0.036493, 0.041388, 0.052936, 0.080875, 0.15148, 0.34591, 0.88589");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026731, 0.028153, 0.031918, 0.041768, 0.067692, 0.13644, 0.31736", \
                        "0.026670, 0.028097, 0.031859, 0.041716, 0.067644, 0.13639, 0.31731", \
                        "0.026747, 0.028170, 0.031926, 0.041780, 0.067723, 0.13648, 0.31742", \
                        "0.027490, 0.028898, 0.032622, 0.042456, 0.068418, 0.13722, 0.31820", \
                        "0.030833, 0.032214, 0.035901, 0.045697, 0.071685, 0.14057, 0.32164", \
                        "0.039454, 0.040804, 0.044438, 0.054162, 0.080107, 0.14905, 0.33032", \
                        "0.057289, 0.058619, 0.062208, 0.071839, 0.097682, 0.16658, 0.34821");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038007, 0.036760, 0.033375, 0.024025, -0.0015453, -0.070280, -0.25398", \
                        "0.037531, 0.036287, 0.032900, 0.023546, -0.0020217, -0.070754, -0.25444", \
                        "0.036911, 0.035668, 0.032276, 0.022922, -0.0026510, -0.071379, -0.25506", \
                        "0.036335, 0.035080, 0.031688, 0.022313, -0.0032558, -0.071981, -0.25566", \
                        "0.035894, 0.034638, 0.031240, 0.021861, -0.0037088, -0.072431, -0.25611", \
                        "0.035605, 0.034352, 0.030951, 0.021565, -0.0040063, -0.072722, -0.25641", \
                        "0.037934, 0.036688, 0.033274, 0.023897, -0.0016708, -0.070372, -0.25406");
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
                    values ("0.12723, 0.14417, 0.18797, 0.30215, 0.60125, 1.3956, 3.5144", \
                        "0.13431, 0.15126, 0.19507, 0.30928, 0.60844, 1.4028, 3.5216", \
                        "0.15100, 0.16792, 0.21161, 0.32583, 0.62513, 1.4195, 3.5384", \
                        "0.19101, 0.20778, 0.25117, 0.36515, 0.66474, 1.4596, 3.5787", \
                        "0.28728, 0.30382, 0.34684, 0.46043, 0.76013, 1.5557, 3.6754", \
                        "0.49999, 0.51645, 0.55894, 0.67167, 0.97085, 1.7666, 3.8871", \
                        "0.95106, 0.96797, 1.0101, 1.1219, 1.4200, 2.2151, 4.3358");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.43608, 0.44353, 0.45984, 0.49268, 0.55998, 0.71563, 1.1196", \
                        "0.44052, 0.44799, 0.46429, 0.49714, 0.56446, 0.72006, 1.1241", \
                        "0.45442, 0.46193, 0.47819, 0.51104, 0.57835, 0.73398, 1.1380", \
                        "0.49310, 0.50055, 0.51683, 0.54963, 0.61693, 0.77257, 1.1766", \
                        "0.58992, 0.59737, 0.61360, 0.64633, 0.71354, 0.86918, 1.2732", \
                        "0.81954, 0.82700, 0.84322, 0.87598, 0.94323, 1.0987, 1.5025", \
                        "1.3330, 1.3404, 1.3566, 1.3894, 1.4567, 1.6123, 2.0160");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078789, 0.099669, 0.15654, 0.30995, 0.72001, 1.8157, 4.7417", \
                        "0.078808, 0.099731, 0.15652, 0.30989, 0.72005, 1.8157, 4.7416", \
                        "0.078662, 0.099617, 0.15639, 0.30982, 0.72008, 1.8156, 4.7417", \
                        "0.078784, 0.099748, 0.15660, 0.30989, 0.72009, 1.8157, 4.7416", \
                        "0.079122, 0.099993, 0.15659, 0.31000, 0.72001, 1.8157, 4.7417", \
                        "0.083182, 0.10262, 0.15764, 0.31006, 0.72016, 1.8158, 4.7417", \
                        "0.093799, 0.10995, 0.16027, 0.31084, 0.72051, 1.8156, 4.7418");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036507, 0.041350, 0.052946, 0.080770, 0.15142, 0.34607, 0.88595", \
                        "0.036506, 0.041378, 0.052909, 0.080831, 0.15141, 0.34610, 0.88589", \
                        "0.036484, 0.041382, 0.052938, 0.080798, 0.15142, 0.34609, 0.88586", \
                        "0.036474, 0.041369, 0.052975, 0.080798, 0.15140, 0.34608, 0.88580", \
                        "0.036485, 0.041314, 0.052980, 0.080818, 0.15148, 0.34600, 0.88594", \
                        "0.036490, 0.041357, 0.052966, 0.080826, 0.15146, 0.34599, 0.88631", \
                        "0.036493, 0.041388, 0.052936, 0.080875, 0.15148, 0.34591, 0.88589");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.085853, 0.10241, 0.14549, 0.25807, 0.55593, 1.3496, 3.4682", \
                        "0.089919, 0.10658, 0.14991, 0.26315, 0.56154, 1.3555, 3.4743", \
                        "0.10177, 0.11813, 0.16129, 0.27484, 0.57400, 1.3685, 3.4875", \
                        "0.12832, 0.14452, 0.18730, 0.30044, 0.59995, 1.3952, 3.5148", \
                        "0.18068, 0.20022, 0.24668, 0.35955, 0.65874, 1.4546, 3.5749", \
                        "0.26937, 0.29730, 0.35998, 0.49363, 0.79576, 1.5917, 3.7127", \
                        "0.42017, 0.46216, 0.55597, 0.74326, 1.1064, 1.9099, 4.0315");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020406, 0.023863, 0.032583, 0.054701, 0.11224, 0.26468, 0.67042", \
                        "0.025296, 0.028686, 0.037367, 0.059496, 0.11707, 0.26949, 0.67530", \
                        "0.036209, 0.040133, 0.048867, 0.070840, 0.12843, 0.28085, 0.68657", \
                        "0.051329, 0.057337, 0.070690, 0.097373, 0.15484, 0.30716, 0.71291", \
                        "0.068389, 0.077658, 0.098590, 0.14018, 0.21538, 0.36802, 0.77342", \
                        "0.078604, 0.093221, 0.12610, 0.19188, 0.30978, 0.50823, 0.91355", \
                        "0.056319, 0.079234, 0.13113, 0.23545, 0.42238, 0.73347, 1.2389");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076275, 0.097989, 0.15587, 0.30974, 0.72004, 1.8157, 4.7417", \
                        "0.076230, 0.097836, 0.15588, 0.30972, 0.72001, 1.8157, 4.7416", \
                        "0.076217, 0.097962, 0.15587, 0.30974, 0.72006, 1.8157, 4.7416", \
                        "0.077910, 0.098505, 0.15577, 0.30955, 0.71997, 1.8156, 4.7416", \
                        "0.096734, 0.11440, 0.16507, 0.31088, 0.71995, 1.8157, 4.7416", \
                        "0.14115, 0.16171, 0.21221, 0.34107, 0.72395, 1.8156, 4.7416", \
                        "0.22721, 0.25328, 0.31498, 0.45527, 0.79635, 1.8219, 4.7417");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017319, 0.021451, 0.032297, 0.061108, 0.13816, 0.34370, 0.89071", \
                        "0.017272, 0.021212, 0.032153, 0.061141, 0.13820, 0.34368, 0.89105", \
                        "0.022419, 0.025374, 0.034310, 0.061268, 0.13829, 0.34374, 0.89043", \
                        "0.035401, 0.039506, 0.048881, 0.070459, 0.13945, 0.34360, 0.89096", \
                        "0.058689, 0.064827, 0.078545, 0.10636, 0.16334, 0.34576, 0.89060", \
                        "0.099701, 0.10978, 0.13085, 0.17188, 0.24776, 0.39843, 0.89306", \
                        "0.17264, 0.18883, 0.22276, 0.28720, 0.40028, 0.59602, 1.0002");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011628, 0.013050, 0.016758, 0.026489, 0.052303, 0.12100, 0.30195", \
                        "0.011441, 0.012865, 0.016602, 0.026390, 0.052254, 0.12098, 0.30195", \
                        "0.011286, 0.012691, 0.016410, 0.026227, 0.052159, 0.12094, 0.30195", \
                        "0.011183, 0.012571, 0.016253, 0.026035, 0.052000, 0.12086, 0.30196", \
                        "0.011112, 0.012488, 0.016147, 0.025882, 0.051807, 0.12072, 0.30198", \
                        "0.011111, 0.012475, 0.016112, 0.025799, 0.051664, 0.12055, 0.30206", \
                        "0.011733, 0.013018, 0.016513, 0.026042, 0.051744, 0.12051, 0.30235");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00057037, -0.00077757, -0.0043834, -0.014022, -0.039772, -0.10855, -0.29222", \
                        "0.00046410, -0.00087595, -0.0044696, -0.014097, -0.039840, -0.10861, -0.29228", \
                        "0.00032161, -0.0010055, -0.0045751, -0.014175, -0.039898, -0.10866, -0.29233", \
                        "0.00016272, -0.0011590, -0.0047065, -0.014268, -0.039955, -0.10870, -0.29236", \
                        "0.000075919, -0.0012566, -0.0048154, -0.014367, -0.040015, -0.10873, -0.29237", \
                        "0.00032085, -0.0010524, -0.0046893, -0.014333, -0.040031, -0.10874, -0.29238", \
                        "0.0014211, -0.000017456, -0.0038029, -0.013702, -0.039685, -0.10857, -0.29230");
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
                    values ("0.085853, 0.10241, 0.14549, 0.25807, 0.55593, 1.3496, 3.4682", \
                        "0.089919, 0.10658, 0.14991, 0.26315, 0.56154, 1.3555, 3.4743", \
                        "0.10177, 0.11813, 0.16129, 0.27484, 0.57400, 1.3685, 3.4875", \
                        "0.12832, 0.14452, 0.18730, 0.30044, 0.59995, 1.3952, 3.5148", \
                        "0.18068, 0.20022, 0.24668, 0.35955, 0.65874, 1.4546, 3.5749", \
                        "0.26937, 0.29730, 0.35998, 0.49363, 0.79576, 1.5917, 3.7127", \
                        "0.42017, 0.46216, 0.55597, 0.74326, 1.1064, 1.9099, 4.0315");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020406, 0.023863, 0.032583, 0.054701, 0.11224, 0.26468, 0.67042", \
                        "0.025296, 0.028686, 0.037367, 0.059496, 0.11707, 0.26949, 0.67530", \
                        "0.036209, 0.040133, 0.048867, 0.070840, 0.12843, 0.28085, 0.68657", \
                        "0.051329, 0.057337, 0.070690, 0.097373, 0.15484, 0.30716, 0.71291", \
                        "0.068389, 0.077658, 0.098590, 0.14018, 0.21538, 0.36802, 0.77342", \
                        "0.078604, 0.093221, 0.12610, 0.19188, 0.30978, 0.50823, 0.91355", \
                        "0.056319, 0.079234, 0.13113, 0.23545, 0.42238, 0.73347, 1.2389");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076275, 0.097989, 0.15587, 0.30974, 0.72004, 1.8157, 4.7417", \
                        "0.076230, 0.097836, 0.15588, 0.30972, 0.72001, 1.8157, 4.7416", \
                        "0.076217, 0.097962, 0.15587, 0.30974, 0.72006, 1.8157, 4.7416", \
                        "0.077910, 0.098505, 0.15577, 0.30955, 0.71997, 1.8156, 4.7416", \
                        "0.096734, 0.11440, 0.16507, 0.31088, 0.71995, 1.8157, 4.7416", \
                        "0.14115, 0.16171, 0.21221, 0.34107, 0.72395, 1.8156, 4.7416", \
                        "0.22721, 0.25328, 0.31498, 0.45527, 0.79635, 1.8219, 4.7417");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017319, 0.021451, 0.032297, 0.061108, 0.13816, 0.34370, 0.89071", \
                        "0.017272, 0.021212, 0.032153, 0.061141, 0.13820, 0.34368, 0.89105", \
                        "0.022419, 0.025374, 0.034310, 0.061268, 0.13829, 0.34374, 0.89043", \
                        "0.035401, 0.039506, 0.048881, 0.070459, 0.13945, 0.34360, 0.89096", \
                        "0.058689, 0.064827, 0.078545, 0.10636, 0.16334, 0.34576, 0.89060", \
                        "0.099701, 0.10978, 0.13085, 0.17188, 0.24776, 0.39843, 0.89306", \
                        "0.17264, 0.18883, 0.22276, 0.28720, 0.40028, 0.59602, 1.0002");
                }
            }
        }
    }
}
