/* gatelabs standard cells at ss_125C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_125C_1v60_vddl1v40") {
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
    nom_temperature : 125.00;
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v40";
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
        cell_leakage_power : 0.12128;
        leakage_power () {
            value : 0.11521;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.11372;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.13172;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.12449;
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
            capacitance : 0.0045540;
            rise_capacitance : 0.0045513;
            fall_capacitance : 0.0045568;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021401;
            rise_capacitance : 0.0021338;
            fall_capacitance : 0.0021464;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.041022;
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
                    values ("0.12905, 0.15220, 0.21095, 0.36207, 0.75921, 1.8161, 4.6369", \
                        "0.13506, 0.15822, 0.21694, 0.36813, 0.76536, 1.8223, 4.6430", \
                        "0.14894, 0.17194, 0.23050, 0.38201, 0.77960, 1.8368, 4.6576", \
                        "0.18084, 0.20359, 0.26207, 0.41383, 0.81223, 1.8701, 4.6912", \
                        "0.24628, 0.26883, 0.32691, 0.47847, 0.87745, 1.9362, 4.7579", \
                        "0.37350, 0.39624, 0.45418, 0.60530, 1.0041, 2.0636, 4.8861", \
                        "0.63786, 0.66136, 0.71918, 0.86912, 1.2672, 2.3266, 5.1501");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42629, 0.43785, 0.46269, 0.51145, 0.60889, 0.83006, 1.4005", \
                        "0.42734, 0.43905, 0.46382, 0.51261, 0.61006, 0.83129, 1.4018", \
                        "0.43653, 0.44809, 0.47283, 0.52164, 0.61907, 0.84032, 1.4109", \
                        "0.46764, 0.47918, 0.50392, 0.55263, 0.65011, 0.87135, 1.4419", \
                        "0.54828, 0.55982, 0.58451, 0.63317, 0.73063, 0.95189, 1.5225", \
                        "0.71132, 0.72282, 0.74745, 0.79612, 0.89353, 1.1147, 1.6853", \
                        "0.98541, 0.99700, 1.0218, 1.0707, 1.1686, 1.3904, 1.9608");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094031, 0.12214, 0.19707, 0.39824, 0.93725, 2.3775, 6.2237", \
                        "0.094232, 0.12224, 0.19721, 0.39822, 0.93727, 2.3775, 6.2237", \
                        "0.094276, 0.12218, 0.19735, 0.39826, 0.93723, 2.3776, 6.2237", \
                        "0.094328, 0.12243, 0.19725, 0.39825, 0.93729, 2.3775, 6.2237", \
                        "0.095262, 0.12299, 0.19742, 0.39831, 0.93726, 2.3775, 6.2236", \
                        "0.099922, 0.12668, 0.19958, 0.39898, 0.93728, 2.3776, 6.2237", \
                        "0.11365, 0.13618, 0.20371, 0.40027, 0.93794, 2.3777, 6.2237");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052273, 0.059357, 0.076222, 0.11581, 0.21439, 0.48522, 1.2421", \
                        "0.052269, 0.059278, 0.076201, 0.11584, 0.21440, 0.48543, 1.2422", \
                        "0.052268, 0.059388, 0.076210, 0.11589, 0.21440, 0.48526, 1.2417", \
                        "0.052245, 0.059443, 0.076302, 0.11589, 0.21442, 0.48544, 1.2418", \
                        "0.052301, 0.059437, 0.076318, 0.11593, 0.21444, 0.48547, 1.2417", \
                        "0.052269, 0.059387, 0.076306, 0.11592, 0.21444, 0.48536, 1.2422", \
                        "0.052533, 0.059719, 0.076734, 0.11650, 0.21541, 0.48601, 1.2423");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022051, 0.023215, 0.026192, 0.033961, 0.054400, 0.10808, 0.24290", \
                        "0.021994, 0.023149, 0.026137, 0.033894, 0.054338, 0.10802, 0.24286", \
                        "0.021982, 0.023122, 0.026099, 0.033873, 0.054338, 0.10804, 0.24292", \
                        "0.022230, 0.023363, 0.026332, 0.034118, 0.054637, 0.10839, 0.24335", \
                        "0.023718, 0.024834, 0.027795, 0.035571, 0.056105, 0.10995, 0.24521", \
                        "0.027818, 0.028908, 0.031826, 0.039573, 0.060096, 0.11411, 0.25001", \
                        "0.037775, 0.038819, 0.041663, 0.049321, 0.069801, 0.12401, 0.26137");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033975, 0.032997, 0.030366, 0.023028, 0.0028813, -0.051401, -0.19658", \
                        "0.033289, 0.032357, 0.029695, 0.022352, 0.0022031, -0.052042, -0.19729", \
                        "0.032518, 0.031552, 0.028914, 0.021568, 0.0013995, -0.052883, -0.19798", \
                        "0.031868, 0.030892, 0.028243, 0.020902, 0.00073043, -0.053543, -0.19867", \
                        "0.031471, 0.030498, 0.027840, 0.020482, 0.00031004, -0.053965, -0.19907", \
                        "0.031980, 0.031000, 0.028341, 0.020972, 0.00080410, -0.053474, -0.19859", \
                        "0.033436, 0.032453, 0.029792, 0.022422, 0.0022548, -0.052011, -0.19712");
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
                    values ("0.12905, 0.15220, 0.21095, 0.36207, 0.75921, 1.8161, 4.6369", \
                        "0.13506, 0.15822, 0.21694, 0.36813, 0.76536, 1.8223, 4.6430", \
                        "0.14894, 0.17194, 0.23050, 0.38201, 0.77960, 1.8368, 4.6576", \
                        "0.18084, 0.20359, 0.26207, 0.41383, 0.81223, 1.8701, 4.6912", \
                        "0.24628, 0.26883, 0.32691, 0.47847, 0.87745, 1.9362, 4.7579", \
                        "0.37350, 0.39624, 0.45418, 0.60530, 1.0041, 2.0636, 4.8861", \
                        "0.63786, 0.66136, 0.71918, 0.86912, 1.2672, 2.3266, 5.1501");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42629, 0.43785, 0.46269, 0.51145, 0.60889, 0.83006, 1.4005", \
                        "0.42734, 0.43905, 0.46382, 0.51261, 0.61006, 0.83129, 1.4018", \
                        "0.43653, 0.44809, 0.47283, 0.52164, 0.61907, 0.84032, 1.4109", \
                        "0.46764, 0.47918, 0.50392, 0.55263, 0.65011, 0.87135, 1.4419", \
                        "0.54828, 0.55982, 0.58451, 0.63317, 0.73063, 0.95189, 1.5225", \
                        "0.71132, 0.72282, 0.74745, 0.79612, 0.89353, 1.1147, 1.6853", \
                        "0.98541, 0.99700, 1.0218, 1.0707, 1.1686, 1.3904, 1.9608");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094031, 0.12214, 0.19707, 0.39824, 0.93725, 2.3775, 6.2237", \
                        "0.094232, 0.12224, 0.19721, 0.39822, 0.93727, 2.3775, 6.2237", \
                        "0.094276, 0.12218, 0.19735, 0.39826, 0.93723, 2.3776, 6.2237", \
                        "0.094328, 0.12243, 0.19725, 0.39825, 0.93729, 2.3775, 6.2237", \
                        "0.095262, 0.12299, 0.19742, 0.39831, 0.93726, 2.3775, 6.2236", \
                        "0.099922, 0.12668, 0.19958, 0.39898, 0.93728, 2.3776, 6.2237", \
                        "0.11365, 0.13618, 0.20371, 0.40027, 0.93794, 2.3777, 6.2237");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052273, 0.059357, 0.076222, 0.11581, 0.21439, 0.48522, 1.2421", \
                        "0.052269, 0.059278, 0.076201, 0.11584, 0.21440, 0.48543, 1.2422", \
                        "0.052268, 0.059388, 0.076210, 0.11589, 0.21440, 0.48526, 1.2417", \
                        "0.052245, 0.059443, 0.076302, 0.11589, 0.21442, 0.48544, 1.2418", \
                        "0.052301, 0.059437, 0.076318, 0.11593, 0.21444, 0.48547, 1.2417", \
                        "0.052269, 0.059387, 0.076306, 0.11592, 0.21444, 0.48536, 1.2422", \
                        "0.052533, 0.059719, 0.076734, 0.11650, 0.21541, 0.48601, 1.2423");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10832, 0.12989, 0.18649, 0.33557, 0.73167, 1.7882, 4.6087", \
                        "0.11226, 0.13419, 0.19123, 0.34100, 0.73762, 1.7943, 4.6150", \
                        "0.12447, 0.14608, 0.20329, 0.35376, 0.75119, 1.8084, 4.6294", \
                        "0.15235, 0.17393, 0.23069, 0.38107, 0.77925, 1.8374, 4.6588", \
                        "0.20971, 0.23365, 0.29083, 0.44073, 0.83887, 1.8979, 4.7201", \
                        "0.30454, 0.33765, 0.41332, 0.57732, 0.97543, 2.0347, 4.8580", \
                        "0.45072, 0.50362, 0.61794, 0.84426, 1.2909, 2.3512, 5.1752");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026424, 0.031209, 0.043340, 0.074283, 0.15500, 0.36892, 0.93902", \
                        "0.031722, 0.036489, 0.048619, 0.079573, 0.16030, 0.37422, 0.94432", \
                        "0.044618, 0.049170, 0.061150, 0.092102, 0.17285, 0.38676, 0.95687", \
                        "0.067567, 0.074485, 0.089791, 0.12141, 0.20209, 0.41601, 0.98596", \
                        "0.099907, 0.11095, 0.13530, 0.18297, 0.27006, 0.48374, 1.0535", \
                        "0.14056, 0.15835, 0.19776, 0.27468, 0.40939, 0.64059, 1.2098", \
                        "0.17839, 0.20749, 0.27185, 0.39738, 0.61502, 0.96909, 1.5717");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091150, 0.11968, 0.19568, 0.39769, 0.93716, 2.3775, 6.2236", \
                        "0.091151, 0.11966, 0.19566, 0.39765, 0.93717, 2.3775, 6.2236", \
                        "0.091235, 0.11969, 0.19570, 0.39767, 0.93722, 2.3775, 6.2236", \
                        "0.091479, 0.11984, 0.19547, 0.39779, 0.93724, 2.3775, 6.2237", \
                        "0.10554, 0.13017, 0.20016, 0.39786, 0.93726, 2.3776, 6.2237", \
                        "0.15211, 0.17854, 0.24438, 0.41839, 0.93723, 2.3776, 6.2237", \
                        "0.25191, 0.28400, 0.35960, 0.53541, 0.99043, 2.3776, 6.2237");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022494, 0.028092, 0.043121, 0.083040, 0.19012, 0.47635, 1.2405", \
                        "0.022117, 0.027907, 0.042998, 0.083070, 0.19009, 0.47621, 1.2405", \
                        "0.024094, 0.029068, 0.043110, 0.083019, 0.19003, 0.47634, 1.2402", \
                        "0.036876, 0.041751, 0.052906, 0.086325, 0.19007, 0.47633, 1.2405", \
                        "0.061127, 0.068469, 0.084496, 0.11656, 0.20068, 0.47631, 1.2406", \
                        "0.10558, 0.11722, 0.14186, 0.18883, 0.27476, 0.49834, 1.2405", \
                        "0.18704, 0.20650, 0.24602, 0.31889, 0.44572, 0.66565, 1.2778");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0084341, 0.0095417, 0.012449, 0.020122, 0.040501, 0.094168, 0.22908", \
                        "0.0082981, 0.0094244, 0.012361, 0.020078, 0.040478, 0.094163, 0.22910", \
                        "0.0081858, 0.0093031, 0.012232, 0.019977, 0.040439, 0.094152, 0.22914", \
                        "0.0080790, 0.0091769, 0.012105, 0.019834, 0.040337, 0.094120, 0.22924", \
                        "0.0080110, 0.0091013, 0.012002, 0.019709, 0.040202, 0.094096, 0.22950", \
                        "0.0079775, 0.0090611, 0.011948, 0.019627, 0.040076, 0.094060, 0.23009", \
                        "0.0081501, 0.0092027, 0.012035, 0.019655, 0.040038, 0.094129, 0.23137");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00080855, -0.00026165, -0.0030966, -0.010730, -0.031071, -0.085401, -0.23052", \
                        "0.00072930, -0.00033054, -0.0031852, -0.010784, -0.031127, -0.085457, -0.23062", \
                        "0.00062092, -0.00043136, -0.0032581, -0.010845, -0.031174, -0.085501, -0.23066", \
                        "0.00049039, -0.00055029, -0.0033536, -0.010916, -0.031211, -0.085521, -0.23064", \
                        "0.00038689, -0.00065717, -0.0034577, -0.010996, -0.031263, -0.085553, -0.23065", \
                        "0.00046328, -0.00060556, -0.0034503, -0.011027, -0.031301, -0.085578, -0.23067", \
                        "0.0010280, -0.000084000, -0.0030210, -0.010750, -0.031168, -0.085517, -0.23064");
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
                    values ("0.10832, 0.12989, 0.18649, 0.33557, 0.73167, 1.7882, 4.6087", \
                        "0.11226, 0.13419, 0.19123, 0.34100, 0.73762, 1.7943, 4.6150", \
                        "0.12447, 0.14608, 0.20329, 0.35376, 0.75119, 1.8084, 4.6294", \
                        "0.15235, 0.17393, 0.23069, 0.38107, 0.77925, 1.8374, 4.6588", \
                        "0.20971, 0.23365, 0.29083, 0.44073, 0.83887, 1.8979, 4.7201", \
                        "0.30454, 0.33765, 0.41332, 0.57732, 0.97543, 2.0347, 4.8580", \
                        "0.45072, 0.50362, 0.61794, 0.84426, 1.2909, 2.3512, 5.1752");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026424, 0.031209, 0.043340, 0.074283, 0.15500, 0.36892, 0.93902", \
                        "0.031722, 0.036489, 0.048619, 0.079573, 0.16030, 0.37422, 0.94432", \
                        "0.044618, 0.049170, 0.061150, 0.092102, 0.17285, 0.38676, 0.95687", \
                        "0.067567, 0.074485, 0.089791, 0.12141, 0.20209, 0.41601, 0.98596", \
                        "0.099907, 0.11095, 0.13530, 0.18297, 0.27006, 0.48374, 1.0535", \
                        "0.14056, 0.15835, 0.19776, 0.27468, 0.40939, 0.64059, 1.2098", \
                        "0.17839, 0.20749, 0.27185, 0.39738, 0.61502, 0.96909, 1.5717");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091150, 0.11968, 0.19568, 0.39769, 0.93716, 2.3775, 6.2236", \
                        "0.091151, 0.11966, 0.19566, 0.39765, 0.93717, 2.3775, 6.2236", \
                        "0.091235, 0.11969, 0.19570, 0.39767, 0.93722, 2.3775, 6.2236", \
                        "0.091479, 0.11984, 0.19547, 0.39779, 0.93724, 2.3775, 6.2237", \
                        "0.10554, 0.13017, 0.20016, 0.39786, 0.93726, 2.3776, 6.2237", \
                        "0.15211, 0.17854, 0.24438, 0.41839, 0.93723, 2.3776, 6.2237", \
                        "0.25191, 0.28400, 0.35960, 0.53541, 0.99043, 2.3776, 6.2237");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022494, 0.028092, 0.043121, 0.083040, 0.19012, 0.47635, 1.2405", \
                        "0.022117, 0.027907, 0.042998, 0.083070, 0.19009, 0.47621, 1.2405", \
                        "0.024094, 0.029068, 0.043110, 0.083019, 0.19003, 0.47634, 1.2402", \
                        "0.036876, 0.041751, 0.052906, 0.086325, 0.19007, 0.47633, 1.2405", \
                        "0.061127, 0.068469, 0.084496, 0.11656, 0.20068, 0.47631, 1.2406", \
                        "0.10558, 0.11722, 0.14186, 0.18883, 0.27476, 0.49834, 1.2405", \
                        "0.18704, 0.20650, 0.24602, 0.31889, 0.44572, 0.66565, 1.2778");
                }
            }
        }
    }
}
