/* gatelabs standard cells at ss_n40C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_n40C_1v60_vddl1v40") {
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
    operating_conditions ("ss_n40C_1v60_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.014783;
        leakage_power () {
            value : 0.013616;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.013616;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.015765;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.016132;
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
            capacitance : 0.0043678;
            rise_capacitance : 0.0043669;
            fall_capacitance : 0.0043686;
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
            fall_capacitance : 0.0021116;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.026685;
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
                    values ("0.18147, 0.21607, 0.30662, 0.54269, 1.1665, 2.8291, 7.2675", \
                        "0.18811, 0.22271, 0.31336, 0.54966, 1.1735, 2.8361, 7.2745", \
                        "0.20278, 0.23717, 0.32782, 0.56474, 1.1893, 2.8521, 7.2906", \
                        "0.23757, 0.27180, 0.36228, 0.59967, 1.2255, 2.8892, 7.3280", \
                        "0.31338, 0.34733, 0.43738, 0.67461, 1.3011, 2.9661, 7.4056", \
                        "0.46766, 0.50148, 0.59130, 0.82791, 1.4543, 3.1202, 7.5608", \
                        "0.79091, 0.82442, 0.91385, 1.1502, 1.7761, 3.4421, 7.8838");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.55311, 0.56328, 0.58516, 0.62856, 0.71546, 0.91156, 1.4158", \
                        "0.55437, 0.56461, 0.58654, 0.62991, 0.71689, 0.91299, 1.4173", \
                        "0.56609, 0.57629, 0.59812, 0.64151, 0.72849, 0.92466, 1.4289", \
                        "0.60515, 0.61532, 0.63716, 0.68056, 0.76743, 0.96357, 1.4679", \
                        "0.70654, 0.71669, 0.73843, 0.78172, 0.86857, 1.0647, 1.5691", \
                        "0.94859, 0.95878, 0.98051, 1.0238, 1.1106, 1.3066, 1.8108", \
                        "1.5013, 1.5114, 1.5332, 1.5764, 1.6634, 1.8594, 2.3634");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14330, 0.18584, 0.29957, 0.60143, 1.4058, 3.5555, 9.2959", \
                        "0.14317, 0.18594, 0.29955, 0.60140, 1.4059, 3.5555, 9.2959", \
                        "0.14319, 0.18561, 0.29955, 0.60142, 1.4059, 3.5555, 9.2958", \
                        "0.14295, 0.18575, 0.29947, 0.60132, 1.4058, 3.5555, 9.2959", \
                        "0.14318, 0.18586, 0.29960, 0.60134, 1.4059, 3.5555, 9.2959", \
                        "0.14442, 0.18704, 0.30013, 0.60156, 1.4059, 3.5555, 9.2959", \
                        "0.14651, 0.18811, 0.30083, 0.60246, 1.4061, 3.5555, 9.2959");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053532, 0.059451, 0.073786, 0.10793, 0.19276, 0.42641, 1.0820", \
                        "0.053436, 0.059451, 0.073815, 0.10796, 0.19277, 0.42638, 1.0818", \
                        "0.053556, 0.059422, 0.073778, 0.10797, 0.19281, 0.42654, 1.0818", \
                        "0.053426, 0.059320, 0.073815, 0.10800, 0.19285, 0.42640, 1.0818", \
                        "0.053264, 0.059443, 0.073819, 0.10794, 0.19285, 0.42641, 1.0820", \
                        "0.053431, 0.059418, 0.073809, 0.10796, 0.19284, 0.42642, 1.0821", \
                        "0.053557, 0.059541, 0.073860, 0.10802, 0.19283, 0.42653, 1.0818");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018837, 0.019958, 0.022903, 0.030593, 0.050940, 0.10017, 0.19210", \
                        "0.018776, 0.019892, 0.022838, 0.030537, 0.050888, 0.10013, 0.19211", \
                        "0.018739, 0.019856, 0.022792, 0.030515, 0.050892, 0.10019, 0.19228", \
                        "0.018946, 0.020059, 0.022992, 0.030728, 0.051152, 0.10057, 0.19293", \
                        "0.020131, 0.021235, 0.024155, 0.031892, 0.052343, 0.10205, 0.19514", \
                        "0.023213, 0.024300, 0.027206, 0.034918, 0.055389, 0.10575, 0.20079", \
                        "0.030424, 0.031503, 0.034397, 0.042083, 0.062537, 0.11411, 0.21402");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029551, 0.028571, 0.025878, 0.018441, -0.0018087, -0.056158, -0.20131", \
                        "0.028942, 0.027963, 0.025269, 0.017827, -0.0024185, -0.056764, -0.20192", \
                        "0.028267, 0.027285, 0.024591, 0.017141, -0.0031067, -0.057445, -0.20259", \
                        "0.027721, 0.026731, 0.024028, 0.016575, -0.0036789, -0.058015, -0.20316", \
                        "0.027330, 0.026347, 0.023628, 0.016171, -0.0040835, -0.058421, -0.20356", \
                        "0.027055, 0.026063, 0.023362, 0.015892, -0.0043715, -0.058705, -0.20386", \
                        "0.027630, 0.026640, 0.023924, 0.016458, -0.0038020, -0.058130, -0.20328");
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
                    values ("0.18147, 0.21607, 0.30662, 0.54269, 1.1665, 2.8291, 7.2675", \
                        "0.18811, 0.22271, 0.31336, 0.54966, 1.1735, 2.8361, 7.2745", \
                        "0.20278, 0.23717, 0.32782, 0.56474, 1.1893, 2.8521, 7.2906", \
                        "0.23757, 0.27180, 0.36228, 0.59967, 1.2255, 2.8892, 7.3280", \
                        "0.31338, 0.34733, 0.43738, 0.67461, 1.3011, 2.9661, 7.4056", \
                        "0.46766, 0.50148, 0.59130, 0.82791, 1.4543, 3.1202, 7.5608", \
                        "0.79091, 0.82442, 0.91385, 1.1502, 1.7761, 3.4421, 7.8838");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.55311, 0.56328, 0.58516, 0.62856, 0.71546, 0.91156, 1.4158", \
                        "0.55437, 0.56461, 0.58654, 0.62991, 0.71689, 0.91299, 1.4173", \
                        "0.56609, 0.57629, 0.59812, 0.64151, 0.72849, 0.92466, 1.4289", \
                        "0.60515, 0.61532, 0.63716, 0.68056, 0.76743, 0.96357, 1.4679", \
                        "0.70654, 0.71669, 0.73843, 0.78172, 0.86857, 1.0647, 1.5691", \
                        "0.94859, 0.95878, 0.98051, 1.0238, 1.1106, 1.3066, 1.8108", \
                        "1.5013, 1.5114, 1.5332, 1.5764, 1.6634, 1.8594, 2.3634");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14330, 0.18584, 0.29957, 0.60143, 1.4058, 3.5555, 9.2959", \
                        "0.14317, 0.18594, 0.29955, 0.60140, 1.4059, 3.5555, 9.2959", \
                        "0.14319, 0.18561, 0.29955, 0.60142, 1.4059, 3.5555, 9.2958", \
                        "0.14295, 0.18575, 0.29947, 0.60132, 1.4058, 3.5555, 9.2959", \
                        "0.14318, 0.18586, 0.29960, 0.60134, 1.4059, 3.5555, 9.2959", \
                        "0.14442, 0.18704, 0.30013, 0.60156, 1.4059, 3.5555, 9.2959", \
                        "0.14651, 0.18811, 0.30083, 0.60246, 1.4061, 3.5555, 9.2959");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053532, 0.059451, 0.073786, 0.10793, 0.19276, 0.42641, 1.0820", \
                        "0.053436, 0.059451, 0.073815, 0.10796, 0.19277, 0.42638, 1.0818", \
                        "0.053556, 0.059422, 0.073778, 0.10797, 0.19281, 0.42654, 1.0818", \
                        "0.053426, 0.059320, 0.073815, 0.10800, 0.19285, 0.42640, 1.0818", \
                        "0.053264, 0.059443, 0.073819, 0.10794, 0.19285, 0.42641, 1.0820", \
                        "0.053431, 0.059418, 0.073809, 0.10796, 0.19284, 0.42642, 1.0821", \
                        "0.053557, 0.059541, 0.073860, 0.10802, 0.19283, 0.42653, 1.0818");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16908, 0.20330, 0.29268, 0.52756, 1.1510, 2.8135, 7.2519", \
                        "0.17348, 0.20794, 0.29802, 0.53395, 1.1582, 2.8211, 7.2597", \
                        "0.18848, 0.22266, 0.31276, 0.54957, 1.1750, 2.8387, 7.2777", \
                        "0.22778, 0.26164, 0.35111, 0.58766, 1.2141, 2.8791, 7.3188", \
                        "0.31690, 0.35050, 0.43943, 0.67505, 1.3012, 2.9673, 7.4083", \
                        "0.51502, 0.55095, 0.63980, 0.87491, 1.5000, 3.1660, 7.6082", \
                        "0.92092, 0.97022, 1.0842, 1.3348, 1.9603, 3.6255, 8.0679");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023689, 0.027883, 0.038572, 0.065949, 0.13768, 0.32790, 0.83430", \
                        "0.029713, 0.033882, 0.044553, 0.071958, 0.14372, 0.33395, 0.84029", \
                        "0.044128, 0.048121, 0.058598, 0.085949, 0.15774, 0.34798, 0.85430", \
                        "0.070741, 0.076876, 0.090490, 0.11850, 0.19015, 0.38035, 0.88669", \
                        "0.11399, 0.12384, 0.14539, 0.18765, 0.26501, 0.45485, 0.96102", \
                        "0.18233, 0.19840, 0.23371, 0.30193, 0.42142, 0.62697, 1.1323", \
                        "0.28353, 0.31125, 0.37112, 0.48478, 0.67873, 0.99327, 1.5289");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14399, 0.18643, 0.29938, 0.60088, 1.4058, 3.5554, 9.2959", \
                        "0.14373, 0.18641, 0.29929, 0.60089, 1.4058, 3.5555, 9.2959", \
                        "0.14396, 0.18620, 0.29945, 0.60090, 1.4058, 3.5555, 9.2958", \
                        "0.14386, 0.18623, 0.29934, 0.60084, 1.4058, 3.5554, 9.2959", \
                        "0.14402, 0.18610, 0.29922, 0.60085, 1.4058, 3.5555, 9.2959", \
                        "0.16160, 0.19950, 0.30429, 0.60076, 1.4059, 3.5555, 9.2958", \
                        "0.22749, 0.26676, 0.36361, 0.62613, 1.4058, 3.5555, 9.2959");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019467, 0.024467, 0.037725, 0.072994, 0.16711, 0.41730, 1.0835", \
                        "0.019153, 0.024295, 0.037666, 0.073052, 0.16717, 0.41732, 1.0836", \
                        "0.021406, 0.025629, 0.037853, 0.073075, 0.16724, 0.41729, 1.0837", \
                        "0.032818, 0.037132, 0.046891, 0.076057, 0.16729, 0.41741, 1.0836", \
                        "0.054354, 0.060888, 0.075072, 0.10319, 0.17663, 0.41737, 1.0834", \
                        "0.094602, 0.10479, 0.12623, 0.16783, 0.24283, 0.43714, 1.0837", \
                        "0.17347, 0.18934, 0.22248, 0.28520, 0.39541, 0.58751, 1.1182");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0086005, 0.0097057, 0.012611, 0.020275, 0.040611, 0.089905, 0.18203", \
                        "0.0084810, 0.0095953, 0.012524, 0.020224, 0.040588, 0.089911, 0.18208", \
                        "0.0083661, 0.0094734, 0.012402, 0.020133, 0.040539, 0.089924, 0.18219", \
                        "0.0082842, 0.0093781, 0.012288, 0.020010, 0.040452, 0.089957, 0.18246", \
                        "0.0082284, 0.0093133, 0.012206, 0.019897, 0.040333, 0.090074, 0.18317", \
                        "0.0081896, 0.0092707, 0.012152, 0.019821, 0.040228, 0.090400, 0.18490", \
                        "0.0081594, 0.0092372, 0.012113, 0.019771, 0.040167, 0.091162, 0.18878");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00039066, -0.00067722, -0.0035291, -0.011147, -0.031493, -0.085830, -0.23095", \
                        "0.00035119, -0.00071487, -0.0035648, -0.011181, -0.031526, -0.085863, -0.23098", \
                        "0.00029556, -0.00076581, -0.0036092, -0.011219, -0.031560, -0.085895, -0.23101", \
                        "0.00021663, -0.00083666, -0.0036658, -0.011260, -0.031590, -0.085920, -0.23104", \
                        "0.00010685, -0.00093697, -0.0037492, -0.011317, -0.031624, -0.085940, -0.23105", \
                        "-0.0000011934, -0.0010473, -0.0038537, -0.011400, -0.031673, -0.085964, -0.23107", \
                        "-0.000079729, -0.0011346, -0.0039497, -0.011501, -0.031752, -0.086010, -0.23108");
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
                    values ("0.16908, 0.20330, 0.29268, 0.52756, 1.1510, 2.8135, 7.2519", \
                        "0.17348, 0.20794, 0.29802, 0.53395, 1.1582, 2.8211, 7.2597", \
                        "0.18848, 0.22266, 0.31276, 0.54957, 1.1750, 2.8387, 7.2777", \
                        "0.22778, 0.26164, 0.35111, 0.58766, 1.2141, 2.8791, 7.3188", \
                        "0.31690, 0.35050, 0.43943, 0.67505, 1.3012, 2.9673, 7.4083", \
                        "0.51502, 0.55095, 0.63980, 0.87491, 1.5000, 3.1660, 7.6082", \
                        "0.92092, 0.97022, 1.0842, 1.3348, 1.9603, 3.6255, 8.0679");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023689, 0.027883, 0.038572, 0.065949, 0.13768, 0.32790, 0.83430", \
                        "0.029713, 0.033882, 0.044553, 0.071958, 0.14372, 0.33395, 0.84029", \
                        "0.044128, 0.048121, 0.058598, 0.085949, 0.15774, 0.34798, 0.85430", \
                        "0.070741, 0.076876, 0.090490, 0.11850, 0.19015, 0.38035, 0.88669", \
                        "0.11399, 0.12384, 0.14539, 0.18765, 0.26501, 0.45485, 0.96102", \
                        "0.18233, 0.19840, 0.23371, 0.30193, 0.42142, 0.62697, 1.1323", \
                        "0.28353, 0.31125, 0.37112, 0.48478, 0.67873, 0.99327, 1.5289");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14399, 0.18643, 0.29938, 0.60088, 1.4058, 3.5554, 9.2959", \
                        "0.14373, 0.18641, 0.29929, 0.60089, 1.4058, 3.5555, 9.2959", \
                        "0.14396, 0.18620, 0.29945, 0.60090, 1.4058, 3.5555, 9.2958", \
                        "0.14386, 0.18623, 0.29934, 0.60084, 1.4058, 3.5554, 9.2959", \
                        "0.14402, 0.18610, 0.29922, 0.60085, 1.4058, 3.5555, 9.2959", \
                        "0.16160, 0.19950, 0.30429, 0.60076, 1.4059, 3.5555, 9.2958", \
                        "0.22749, 0.26676, 0.36361, 0.62613, 1.4058, 3.5555, 9.2959");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019467, 0.024467, 0.037725, 0.072994, 0.16711, 0.41730, 1.0835", \
                        "0.019153, 0.024295, 0.037666, 0.073052, 0.16717, 0.41732, 1.0836", \
                        "0.021406, 0.025629, 0.037853, 0.073075, 0.16724, 0.41729, 1.0837", \
                        "0.032818, 0.037132, 0.046891, 0.076057, 0.16729, 0.41741, 1.0836", \
                        "0.054354, 0.060888, 0.075072, 0.10319, 0.17663, 0.41737, 1.0834", \
                        "0.094602, 0.10479, 0.12623, 0.16783, 0.24283, 0.43714, 1.0837", \
                        "0.17347, 0.18934, 0.22248, 0.28520, 0.39541, 0.58751, 1.1182");
                }
            }
        }
    }
}
