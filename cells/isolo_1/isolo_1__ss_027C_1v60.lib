/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__ss_027C_1v60") {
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 0.0070934;
        leakage_power () {
            value : 0.0085760;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0055902;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0081507;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0060568;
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
            capacitance : 0.0018947;
            rise_capacitance : 0.0018948;
            fall_capacitance : 0.0018947;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0017971;
            rise_capacitance : 0.0017966;
            fall_capacitance : 0.0017976;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.034639;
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
                    values ("0.16693, 0.19426, 0.26547, 0.45194, 0.94657, 2.2659, 5.7887", \
                        "0.17244, 0.19982, 0.27110, 0.45769, 0.95231, 2.2716, 5.7943", \
                        "0.18532, 0.21260, 0.28386, 0.47070, 0.96558, 2.2849, 5.8076", \
                        "0.21572, 0.24278, 0.31392, 0.50114, 0.99666, 2.3164, 5.8392", \
                        "0.27535, 0.30231, 0.37328, 0.56059, 1.0567, 2.3769, 5.9000", \
                        "0.37253, 0.39952, 0.47040, 0.65774, 1.1540, 2.4749, 5.9984", \
                        "0.52548, 0.55273, 0.62365, 0.81067, 1.3073, 2.6286, 6.1525");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12822, 0.13646, 0.15648, 0.20533, 0.33086, 0.66358, 1.5506", \
                        "0.13449, 0.14276, 0.16276, 0.21160, 0.33712, 0.66984, 1.5569", \
                        "0.14986, 0.15815, 0.17818, 0.22701, 0.35253, 0.68525, 1.5723", \
                        "0.18702, 0.19533, 0.21539, 0.26428, 0.38983, 0.72253, 1.6096", \
                        "0.27396, 0.28232, 0.30255, 0.35157, 0.47720, 0.80997, 1.6971", \
                        "0.44621, 0.45541, 0.47700, 0.52762, 0.65375, 0.98640, 1.8734", \
                        "0.75452, 0.76567, 0.79045, 0.84443, 0.97236, 1.3063, 2.1927");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092234, 0.12643, 0.21786, 0.46141, 1.1114, 2.8469, 7.4813", \
                        "0.092326, 0.12660, 0.21794, 0.46131, 1.1113, 2.8470, 7.4814", \
                        "0.092330, 0.12658, 0.21785, 0.46142, 1.1114, 2.8469, 7.4813", \
                        "0.092353, 0.12648, 0.21798, 0.46142, 1.1114, 2.8470, 7.4814", \
                        "0.092611, 0.12665, 0.21807, 0.46145, 1.1114, 2.8470, 7.4814", \
                        "0.093415, 0.12730, 0.21854, 0.46179, 1.1114, 2.8469, 7.4813", \
                        "0.096443, 0.12954, 0.21928, 0.46251, 1.1120, 2.8470, 7.4815");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035358, 0.043851, 0.066012, 0.12527, 0.28773, 0.72609, 1.8970", \
                        "0.035333, 0.043918, 0.065984, 0.12526, 0.28773, 0.72609, 1.8970", \
                        "0.035342, 0.043924, 0.065988, 0.12528, 0.28775, 0.72610, 1.8968", \
                        "0.035387, 0.043891, 0.066018, 0.12527, 0.28776, 0.72595, 1.8970", \
                        "0.035798, 0.044159, 0.066214, 0.12536, 0.28779, 0.72607, 1.8968", \
                        "0.041191, 0.049618, 0.071233, 0.12884, 0.28880, 0.72605, 1.8970", \
                        "0.054671, 0.063101, 0.083387, 0.13750, 0.29335, 0.72835, 1.8970");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0073426, 0.0084671, 0.011395, 0.019068, 0.039437, 0.092190, 0.21552", \
                        "0.0072789, 0.0083849, 0.011317, 0.019005, 0.039371, 0.092127, 0.21542", \
                        "0.0071291, 0.0082420, 0.011173, 0.018870, 0.039246, 0.092025, 0.21547", \
                        "0.0069090, 0.0080180, 0.010941, 0.018660, 0.039065, 0.091895, 0.21551", \
                        "0.0066965, 0.0077958, 0.010714, 0.018432, 0.038867, 0.091830, 0.21596", \
                        "0.0065508, 0.0076441, 0.010549, 0.018257, 0.038707, 0.091967, 0.21752", \
                        "0.0064664, 0.0075565, 0.010452, 0.018143, 0.038595, 0.092382, 0.22133");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010079, 0.0090160, 0.0061769, -0.0014250, -0.021766, -0.076073, -0.22115", \
                        "0.0099871, 0.0089296, 0.0060903, -0.0015211, -0.021860, -0.076192, -0.22131", \
                        "0.0098592, 0.0088026, 0.0059646, -0.0016444, -0.021986, -0.076364, -0.22144", \
                        "0.0097065, 0.0086567, 0.0058282, -0.0017742, -0.022111, -0.076433, -0.22158", \
                        "0.0095329, 0.0084896, 0.0056760, -0.0019021, -0.022221, -0.076542, -0.22166", \
                        "0.0093806, 0.0083394, 0.0055356, -0.0020177, -0.022313, -0.076620, -0.22172", \
                        "0.0092713, 0.0082292, 0.0054322, -0.0021087, -0.022378, -0.076668, -0.22176");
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
                    values ("0.16693, 0.19426, 0.26547, 0.45194, 0.94657, 2.2659, 5.7887", \
                        "0.17244, 0.19982, 0.27110, 0.45769, 0.95231, 2.2716, 5.7943", \
                        "0.18532, 0.21260, 0.28386, 0.47070, 0.96558, 2.2849, 5.8076", \
                        "0.21572, 0.24278, 0.31392, 0.50114, 0.99666, 2.3164, 5.8392", \
                        "0.27535, 0.30231, 0.37328, 0.56059, 1.0567, 2.3769, 5.9000", \
                        "0.37253, 0.39952, 0.47040, 0.65774, 1.1540, 2.4749, 5.9984", \
                        "0.52548, 0.55273, 0.62365, 0.81067, 1.3073, 2.6286, 6.1525");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12822, 0.13646, 0.15648, 0.20533, 0.33086, 0.66358, 1.5506", \
                        "0.13449, 0.14276, 0.16276, 0.21160, 0.33712, 0.66984, 1.5569", \
                        "0.14986, 0.15815, 0.17818, 0.22701, 0.35253, 0.68525, 1.5723", \
                        "0.18702, 0.19533, 0.21539, 0.26428, 0.38983, 0.72253, 1.6096", \
                        "0.27396, 0.28232, 0.30255, 0.35157, 0.47720, 0.80997, 1.6971", \
                        "0.44621, 0.45541, 0.47700, 0.52762, 0.65375, 0.98640, 1.8734", \
                        "0.75452, 0.76567, 0.79045, 0.84443, 0.97236, 1.3063, 2.1927");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092234, 0.12643, 0.21786, 0.46141, 1.1114, 2.8469, 7.4813", \
                        "0.092326, 0.12660, 0.21794, 0.46131, 1.1113, 2.8470, 7.4814", \
                        "0.092330, 0.12658, 0.21785, 0.46142, 1.1114, 2.8469, 7.4813", \
                        "0.092353, 0.12648, 0.21798, 0.46142, 1.1114, 2.8470, 7.4814", \
                        "0.092611, 0.12665, 0.21807, 0.46145, 1.1114, 2.8470, 7.4814", \
                        "0.093415, 0.12730, 0.21854, 0.46179, 1.1114, 2.8469, 7.4813", \
                        "0.096443, 0.12954, 0.21928, 0.46251, 1.1120, 2.8470, 7.4815");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035358, 0.043851, 0.066012, 0.12527, 0.28773, 0.72609, 1.8970", \
                        "0.035333, 0.043918, 0.065984, 0.12526, 0.28773, 0.72609, 1.8970", \
                        "0.035342, 0.043924, 0.065988, 0.12528, 0.28775, 0.72610, 1.8968", \
                        "0.035387, 0.043891, 0.066018, 0.12527, 0.28776, 0.72595, 1.8970", \
                        "0.035798, 0.044159, 0.066214, 0.12536, 0.28779, 0.72607, 1.8968", \
                        "0.041191, 0.049618, 0.071233, 0.12884, 0.28880, 0.72605, 1.8970", \
                        "0.054671, 0.063101, 0.083387, 0.13750, 0.29335, 0.72835, 1.8970");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.090374, 0.11720, 0.18753, 0.37329, 0.86771, 2.1871, 5.7099", \
                        "0.094386, 0.12157, 0.19245, 0.37881, 0.87359, 2.1931, 5.7160", \
                        "0.10699, 0.13415, 0.20540, 0.39250, 0.88794, 2.2078, 5.7308", \
                        "0.14019, 0.16708, 0.23806, 0.42552, 0.92181, 2.2424, 5.7657", \
                        "0.21975, 0.24707, 0.31732, 0.50424, 1.0009, 2.3223, 5.8463", \
                        "0.36782, 0.41150, 0.50169, 0.68980, 1.1856, 2.5074, 6.0321", \
                        "0.62643, 0.69916, 0.84616, 1.1114, 1.6159, 2.9363, 6.4613");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028170, 0.034917, 0.052584, 0.099336, 0.22371, 0.55572, 1.4422", \
                        "0.033957, 0.040807, 0.058612, 0.10547, 0.22991, 0.56195, 1.4485", \
                        "0.047400, 0.054351, 0.072330, 0.11933, 0.24390, 0.57594, 1.4625", \
                        "0.073390, 0.083426, 0.10407, 0.15120, 0.27582, 0.60796, 1.4946", \
                        "0.11405, 0.13053, 0.16417, 0.22475, 0.34965, 0.68170, 1.5681", \
                        "0.17683, 0.20409, 0.25934, 0.35786, 0.52041, 0.85229, 1.7382", \
                        "0.26546, 0.31304, 0.40684, 0.56973, 0.83263, 1.2484, 2.1318");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092032, 0.12636, 0.21776, 0.46137, 1.1114, 2.8469, 7.4814", \
                        "0.092104, 0.12635, 0.21791, 0.46132, 1.1114, 2.8469, 7.4814", \
                        "0.091950, 0.12634, 0.21785, 0.46131, 1.1114, 2.8470, 7.4815", \
                        "0.091380, 0.12604, 0.21796, 0.46143, 1.1113, 2.8469, 7.4813", \
                        "0.10786, 0.13563, 0.21899, 0.46143, 1.1113, 2.8469, 7.4815", \
                        "0.16814, 0.19583, 0.26015, 0.46805, 1.1114, 2.8470, 7.4815", \
                        "0.28609, 0.32424, 0.40689, 0.57834, 1.1266, 2.8470, 7.4814");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021730, 0.030357, 0.053362, 0.11480, 0.27894, 0.71718, 1.8878", \
                        "0.021759, 0.030311, 0.053354, 0.11478, 0.27894, 0.71733, 1.8878", \
                        "0.023278, 0.031046, 0.053356, 0.11480, 0.27889, 0.71723, 1.8876", \
                        "0.035518, 0.041786, 0.059280, 0.11525, 0.27893, 0.71730, 1.8876", \
                        "0.061218, 0.070586, 0.090142, 0.13352, 0.28025, 0.71722, 1.8879", \
                        "0.10990, 0.12384, 0.15318, 0.20878, 0.32357, 0.71818, 1.8878", \
                        "0.20505, 0.22613, 0.27036, 0.35296, 0.50051, 0.80815, 1.8877");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0059134, 0.0070063, 0.0098974, 0.017551, 0.037915, 0.090782, 0.21465", \
                        "0.0058179, 0.0069302, 0.0098469, 0.017523, 0.037901, 0.090786, 0.21469", \
                        "0.0057030, 0.0068349, 0.0097533, 0.017470, 0.037889, 0.090814, 0.21481", \
                        "0.0056331, 0.0067342, 0.0096542, 0.017381, 0.037826, 0.090804, 0.21495", \
                        "0.0055734, 0.0066648, 0.0095673, 0.017278, 0.037738, 0.090831, 0.21536", \
                        "0.0055413, 0.0066239, 0.0095063, 0.017188, 0.037635, 0.090908, 0.21629", \
                        "0.0055384, 0.0066131, 0.0094838, 0.017135, 0.037552, 0.091100, 0.21829");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.00051746, -0.0015604, -0.0043922, -0.012004, -0.032357, -0.086709, -0.23184", \
                        "-0.00056855, -0.0015811, -0.0043942, -0.011966, -0.032316, -0.086661, -0.23176", \
                        "-0.00066455, -0.0016573, -0.0044253, -0.011980, -0.032288, -0.086702, -0.23169", \
                        "-0.00082431, -0.0018043, -0.0045287, -0.012033, -0.032315, -0.086630, -0.23175", \
                        "-0.00099855, -0.0019938, -0.0047112, -0.012154, -0.032367, -0.086650, -0.23176", \
                        "-0.0011091, -0.0021379, -0.0048941, -0.012339, -0.032490, -0.086707, -0.23179", \
                        "-0.0011473, -0.0021983, -0.0050068, -0.012518, -0.032672, -0.086819, -0.23184");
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
                    values ("0.090374, 0.11720, 0.18753, 0.37329, 0.86771, 2.1871, 5.7099", \
                        "0.094386, 0.12157, 0.19245, 0.37881, 0.87359, 2.1931, 5.7160", \
                        "0.10699, 0.13415, 0.20540, 0.39250, 0.88794, 2.2078, 5.7308", \
                        "0.14019, 0.16708, 0.23806, 0.42552, 0.92181, 2.2424, 5.7657", \
                        "0.21975, 0.24707, 0.31732, 0.50424, 1.0009, 2.3223, 5.8463", \
                        "0.36782, 0.41150, 0.50169, 0.68980, 1.1856, 2.5074, 6.0321", \
                        "0.62643, 0.69916, 0.84616, 1.1114, 1.6159, 2.9363, 6.4613");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028170, 0.034917, 0.052584, 0.099336, 0.22371, 0.55572, 1.4422", \
                        "0.033957, 0.040807, 0.058612, 0.10547, 0.22991, 0.56195, 1.4485", \
                        "0.047400, 0.054351, 0.072330, 0.11933, 0.24390, 0.57594, 1.4625", \
                        "0.073390, 0.083426, 0.10407, 0.15120, 0.27582, 0.60796, 1.4946", \
                        "0.11405, 0.13053, 0.16417, 0.22475, 0.34965, 0.68170, 1.5681", \
                        "0.17683, 0.20409, 0.25934, 0.35786, 0.52041, 0.85229, 1.7382", \
                        "0.26546, 0.31304, 0.40684, 0.56973, 0.83263, 1.2484, 2.1318");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092032, 0.12636, 0.21776, 0.46137, 1.1114, 2.8469, 7.4814", \
                        "0.092104, 0.12635, 0.21791, 0.46132, 1.1114, 2.8469, 7.4814", \
                        "0.091950, 0.12634, 0.21785, 0.46131, 1.1114, 2.8470, 7.4815", \
                        "0.091380, 0.12604, 0.21796, 0.46143, 1.1113, 2.8469, 7.4813", \
                        "0.10786, 0.13563, 0.21899, 0.46143, 1.1113, 2.8469, 7.4815", \
                        "0.16814, 0.19583, 0.26015, 0.46805, 1.1114, 2.8470, 7.4815", \
                        "0.28609, 0.32424, 0.40689, 0.57834, 1.1266, 2.8470, 7.4814");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021730, 0.030357, 0.053362, 0.11480, 0.27894, 0.71718, 1.8878", \
                        "0.021759, 0.030311, 0.053354, 0.11478, 0.27894, 0.71733, 1.8878", \
                        "0.023278, 0.031046, 0.053356, 0.11480, 0.27889, 0.71723, 1.8876", \
                        "0.035518, 0.041786, 0.059280, 0.11525, 0.27893, 0.71730, 1.8876", \
                        "0.061218, 0.070586, 0.090142, 0.13352, 0.28025, 0.71722, 1.8879", \
                        "0.10990, 0.12384, 0.15318, 0.20878, 0.32357, 0.71818, 1.8878", \
                        "0.20505, 0.22613, 0.27036, 0.35296, 0.50051, 0.80815, 1.8877");
                }
            }
        }
    }
}
