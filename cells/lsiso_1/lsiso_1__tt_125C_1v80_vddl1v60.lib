/* gatelabs standard cells at tt_125C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_125C_1v80_vddl1v60") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v60";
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
        cell_leakage_power : 0.28832;
        leakage_power () {
            value : 0.28471;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.24108;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.32502;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.30246;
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
            capacitance : 0.0048212;
            rise_capacitance : 0.0048215;
            fall_capacitance : 0.0048210;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023604;
            rise_capacitance : 0.0023566;
            fall_capacitance : 0.0023642;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057576;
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
                    values ("0.089893, 0.10516, 0.14400, 0.24435, 0.50822, 1.2103, 3.0839", \
                        "0.095040, 0.11029, 0.14914, 0.24964, 0.51356, 1.2156, 3.0893", \
                        "0.10669, 0.12181, 0.16062, 0.26145, 0.52579, 1.2281, 3.1019", \
                        "0.13031, 0.14522, 0.18380, 0.28473, 0.54966, 1.2524, 3.1264", \
                        "0.17213, 0.18701, 0.22524, 0.32574, 0.59078, 1.2941, 3.1685", \
                        "0.24737, 0.26225, 0.29992, 0.39935, 0.66381, 1.3673, 3.2422", \
                        "0.38802, 0.40341, 0.44055, 0.53814, 0.80040, 1.5030, 3.3777");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25203, 0.25981, 0.27710, 0.31269, 0.38686, 0.56122, 1.0164", \
                        "0.25311, 0.26090, 0.27819, 0.31379, 0.38798, 0.56235, 1.0177", \
                        "0.26201, 0.26975, 0.28699, 0.32258, 0.39676, 0.57108, 1.0265", \
                        "0.28942, 0.29715, 0.31440, 0.34994, 0.42412, 0.59851, 1.0538", \
                        "0.34149, 0.34921, 0.36640, 0.40193, 0.47611, 0.65048, 1.1058", \
                        "0.41884, 0.42657, 0.44390, 0.47966, 0.55437, 0.72899, 1.1845", \
                        "0.53707, 0.54483, 0.56215, 0.59793, 0.67254, 0.84762, 1.3044");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073986, 0.093398, 0.14602, 0.28640, 0.66180, 1.6646, 4.3429", \
                        "0.073967, 0.093565, 0.14598, 0.28625, 0.66186, 1.6647, 4.3429", \
                        "0.073950, 0.093559, 0.14589, 0.28641, 0.66172, 1.6647, 4.3429", \
                        "0.074376, 0.093738, 0.14605, 0.28621, 0.66184, 1.6646, 4.3429", \
                        "0.076550, 0.095321, 0.14698, 0.28667, 0.66190, 1.6646, 4.3429", \
                        "0.082261, 0.099304, 0.14843, 0.28716, 0.66229, 1.6646, 4.3430", \
                        "0.092778, 0.10772, 0.15253, 0.28798, 0.66267, 1.6651, 4.3429");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038069, 0.043585, 0.057047, 0.089094, 0.17064, 0.39603, 1.0188", \
                        "0.038088, 0.043578, 0.057065, 0.089106, 0.17067, 0.39631, 1.0192", \
                        "0.038063, 0.043586, 0.057073, 0.089111, 0.17067, 0.39577, 1.0190", \
                        "0.038059, 0.043598, 0.057077, 0.089118, 0.17067, 0.39605, 1.0191", \
                        "0.038014, 0.043570, 0.057060, 0.089108, 0.17065, 0.39590, 1.0188", \
                        "0.038406, 0.043969, 0.057552, 0.089781, 0.17136, 0.39616, 1.0193", \
                        "0.038470, 0.043994, 0.057584, 0.089757, 0.17143, 0.39715, 1.0203");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025018, 0.026468, 0.030235, 0.040021, 0.065869, 0.13461, 0.31630", \
                        "0.024946, 0.026391, 0.030158, 0.039956, 0.065814, 0.13456, 0.31625", \
                        "0.025120, 0.026553, 0.030317, 0.040147, 0.066046, 0.13482, 0.31653", \
                        "0.026200, 0.027604, 0.031337, 0.041174, 0.067133, 0.13596, 0.31773", \
                        "0.029273, 0.030646, 0.034317, 0.044100, 0.070083, 0.13898, 0.32087", \
                        "0.036544, 0.037872, 0.041452, 0.051115, 0.077023, 0.14597, 0.32811", \
                        "0.052628, 0.053907, 0.057377, 0.066864, 0.092546, 0.16138, 0.34397");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040859, 0.039583, 0.036142, 0.026725, 0.0011157, -0.067619, -0.25130", \
                        "0.039911, 0.038631, 0.035188, 0.025768, 0.00016238, -0.068565, -0.25224", \
                        "0.038993, 0.037709, 0.034254, 0.024827, -0.00077694, -0.069500, -0.25317", \
                        "0.038513, 0.037221, 0.033760, 0.024323, -0.0012865, -0.070010, -0.25368", \
                        "0.039013, 0.037723, 0.034252, 0.024809, -0.00079163, -0.069499, -0.25317", \
                        "0.040442, 0.039143, 0.035667, 0.026219, 0.00061903, -0.068091, -0.25174", \
                        "0.043984, 0.042682, 0.039206, 0.029757, 0.0041624, -0.064538, -0.24820");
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
                    values ("0.089893, 0.10516, 0.14400, 0.24435, 0.50822, 1.2103, 3.0839", \
                        "0.095040, 0.11029, 0.14914, 0.24964, 0.51356, 1.2156, 3.0893", \
                        "0.10669, 0.12181, 0.16062, 0.26145, 0.52579, 1.2281, 3.1019", \
                        "0.13031, 0.14522, 0.18380, 0.28473, 0.54966, 1.2524, 3.1264", \
                        "0.17213, 0.18701, 0.22524, 0.32574, 0.59078, 1.2941, 3.1685", \
                        "0.24737, 0.26225, 0.29992, 0.39935, 0.66381, 1.3673, 3.2422", \
                        "0.38802, 0.40341, 0.44055, 0.53814, 0.80040, 1.5030, 3.3777");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25203, 0.25981, 0.27710, 0.31269, 0.38686, 0.56122, 1.0164", \
                        "0.25311, 0.26090, 0.27819, 0.31379, 0.38798, 0.56235, 1.0177", \
                        "0.26201, 0.26975, 0.28699, 0.32258, 0.39676, 0.57108, 1.0265", \
                        "0.28942, 0.29715, 0.31440, 0.34994, 0.42412, 0.59851, 1.0538", \
                        "0.34149, 0.34921, 0.36640, 0.40193, 0.47611, 0.65048, 1.1058", \
                        "0.41884, 0.42657, 0.44390, 0.47966, 0.55437, 0.72899, 1.1845", \
                        "0.53707, 0.54483, 0.56215, 0.59793, 0.67254, 0.84762, 1.3044");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073986, 0.093398, 0.14602, 0.28640, 0.66180, 1.6646, 4.3429", \
                        "0.073967, 0.093565, 0.14598, 0.28625, 0.66186, 1.6647, 4.3429", \
                        "0.073950, 0.093559, 0.14589, 0.28641, 0.66172, 1.6647, 4.3429", \
                        "0.074376, 0.093738, 0.14605, 0.28621, 0.66184, 1.6646, 4.3429", \
                        "0.076550, 0.095321, 0.14698, 0.28667, 0.66190, 1.6646, 4.3429", \
                        "0.082261, 0.099304, 0.14843, 0.28716, 0.66229, 1.6646, 4.3430", \
                        "0.092778, 0.10772, 0.15253, 0.28798, 0.66267, 1.6651, 4.3429");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038069, 0.043585, 0.057047, 0.089094, 0.17064, 0.39603, 1.0188", \
                        "0.038088, 0.043578, 0.057065, 0.089106, 0.17067, 0.39631, 1.0192", \
                        "0.038063, 0.043586, 0.057073, 0.089111, 0.17067, 0.39577, 1.0190", \
                        "0.038059, 0.043598, 0.057077, 0.089118, 0.17067, 0.39605, 1.0191", \
                        "0.038014, 0.043570, 0.057060, 0.089108, 0.17065, 0.39590, 1.0188", \
                        "0.038406, 0.043969, 0.057552, 0.089781, 0.17136, 0.39616, 1.0193", \
                        "0.038470, 0.043994, 0.057584, 0.089757, 0.17143, 0.39715, 1.0203");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078602, 0.093330, 0.13146, 0.23103, 0.49448, 1.1964, 3.0700", \
                        "0.082026, 0.096800, 0.13522, 0.23543, 0.49930, 1.2015, 3.0752", \
                        "0.091160, 0.10582, 0.14415, 0.24466, 0.50923, 1.2119, 3.0858", \
                        "0.11110, 0.12566, 0.16374, 0.26402, 0.52901, 1.2324, 3.1067", \
                        "0.14258, 0.16154, 0.20651, 0.30889, 0.57365, 1.2775, 3.1525", \
                        "0.19758, 0.22231, 0.28003, 0.40625, 0.68019, 1.3829, 3.2579", \
                        "0.30709, 0.33926, 0.41425, 0.57680, 0.91313, 1.6341, 3.5050");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023358, 0.027241, 0.037053, 0.061966, 0.12680, 0.29851, 0.75554", \
                        "0.027824, 0.031681, 0.041487, 0.066432, 0.13131, 0.30303, 0.76013", \
                        "0.038450, 0.042617, 0.052221, 0.077080, 0.14198, 0.31370, 0.77068", \
                        "0.053177, 0.059454, 0.073645, 0.10227, 0.16690, 0.33852, 0.79552", \
                        "0.068971, 0.078445, 0.10004, 0.14397, 0.22474, 0.39598, 0.85276", \
                        "0.078655, 0.092790, 0.12527, 0.19218, 0.31616, 0.52961, 0.98521", \
                        "0.062113, 0.083025, 0.13141, 0.23216, 0.42089, 0.74832, 1.2933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072713, 0.092570, 0.14551, 0.28629, 0.66184, 1.6647, 4.3429", \
                        "0.072671, 0.092604, 0.14553, 0.28629, 0.66179, 1.6647, 4.3429", \
                        "0.072711, 0.092579, 0.14547, 0.28628, 0.66175, 1.6646, 4.3429", \
                        "0.077546, 0.095672, 0.14574, 0.28623, 0.66182, 1.6647, 4.3429", \
                        "0.10320, 0.12051, 0.16383, 0.29178, 0.66181, 1.6647, 4.3429", \
                        "0.14872, 0.16826, 0.21850, 0.33870, 0.67622, 1.6646, 4.3430", \
                        "0.22357, 0.24703, 0.30715, 0.45140, 0.78118, 1.6909, 4.3429");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021150, 0.025829, 0.038325, 0.071536, 0.16034, 0.39634, 1.0256", \
                        "0.020845, 0.025465, 0.038204, 0.071541, 0.16019, 0.39630, 1.0261", \
                        "0.025574, 0.029198, 0.039875, 0.071444, 0.16031, 0.39631, 1.0252", \
                        "0.039793, 0.044194, 0.054628, 0.080061, 0.16103, 0.39659, 1.0261", \
                        "0.064727, 0.071173, 0.086003, 0.11668, 0.18346, 0.39778, 1.0262", \
                        "0.10967, 0.11954, 0.14088, 0.18502, 0.26954, 0.44742, 1.0269", \
                        "0.19225, 0.20721, 0.24067, 0.30590, 0.42666, 0.64716, 1.1251");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012157, 0.013578, 0.017282, 0.027005, 0.052815, 0.12154, 0.30324", \
                        "0.011961, 0.013391, 0.017129, 0.026911, 0.052771, 0.12153, 0.30324", \
                        "0.011788, 0.013202, 0.016933, 0.026754, 0.052683, 0.12149, 0.30324", \
                        "0.011661, 0.013054, 0.016750, 0.026551, 0.052527, 0.12141, 0.30324", \
                        "0.011700, 0.013060, 0.016697, 0.026415, 0.052344, 0.12128, 0.30326", \
                        "0.012879, 0.014107, 0.017517, 0.026920, 0.052527, 0.12127, 0.30338", \
                        "0.017142, 0.018179, 0.021176, 0.029887, 0.054557, 0.12236, 0.30416");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00082247, -0.00052423, -0.0041275, -0.013764, -0.039512, -0.10828, -0.29195", \
                        "0.00069575, -0.00064198, -0.0042305, -0.013852, -0.039590, -0.10836, -0.29203", \
                        "0.00055217, -0.00077526, -0.0043429, -0.013936, -0.039654, -0.10841, -0.29208", \
                        "0.00047838, -0.00085382, -0.0044216, -0.013999, -0.039697, -0.10844, -0.29210", \
                        "0.00077367, -0.00060032, -0.0042462, -0.013904, -0.039646, -0.10842, -0.29209", \
                        "0.0022415, 0.00076976, -0.0030724, -0.013057, -0.039133, -0.10814, -0.29195", \
                        "0.0066399, 0.0050369, 0.00087002, -0.0097644, -0.036802, -0.10673, -0.29119");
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
                    values ("0.078602, 0.093330, 0.13146, 0.23103, 0.49448, 1.1964, 3.0700", \
                        "0.082026, 0.096800, 0.13522, 0.23543, 0.49930, 1.2015, 3.0752", \
                        "0.091160, 0.10582, 0.14415, 0.24466, 0.50923, 1.2119, 3.0858", \
                        "0.11110, 0.12566, 0.16374, 0.26402, 0.52901, 1.2324, 3.1067", \
                        "0.14258, 0.16154, 0.20651, 0.30889, 0.57365, 1.2775, 3.1525", \
                        "0.19758, 0.22231, 0.28003, 0.40625, 0.68019, 1.3829, 3.2579", \
                        "0.30709, 0.33926, 0.41425, 0.57680, 0.91313, 1.6341, 3.5050");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023358, 0.027241, 0.037053, 0.061966, 0.12680, 0.29851, 0.75554", \
                        "0.027824, 0.031681, 0.041487, 0.066432, 0.13131, 0.30303, 0.76013", \
                        "0.038450, 0.042617, 0.052221, 0.077080, 0.14198, 0.31370, 0.77068", \
                        "0.053177, 0.059454, 0.073645, 0.10227, 0.16690, 0.33852, 0.79552", \
                        "0.068971, 0.078445, 0.10004, 0.14397, 0.22474, 0.39598, 0.85276", \
                        "0.078655, 0.092790, 0.12527, 0.19218, 0.31616, 0.52961, 0.98521", \
                        "0.062113, 0.083025, 0.13141, 0.23216, 0.42089, 0.74832, 1.2933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072713, 0.092570, 0.14551, 0.28629, 0.66184, 1.6647, 4.3429", \
                        "0.072671, 0.092604, 0.14553, 0.28629, 0.66179, 1.6647, 4.3429", \
                        "0.072711, 0.092579, 0.14547, 0.28628, 0.66175, 1.6646, 4.3429", \
                        "0.077546, 0.095672, 0.14574, 0.28623, 0.66182, 1.6647, 4.3429", \
                        "0.10320, 0.12051, 0.16383, 0.29178, 0.66181, 1.6647, 4.3429", \
                        "0.14872, 0.16826, 0.21850, 0.33870, 0.67622, 1.6646, 4.3430", \
                        "0.22357, 0.24703, 0.30715, 0.45140, 0.78118, 1.6909, 4.3429");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021150, 0.025829, 0.038325, 0.071536, 0.16034, 0.39634, 1.0256", \
                        "0.020845, 0.025465, 0.038204, 0.071541, 0.16019, 0.39630, 1.0261", \
                        "0.025574, 0.029198, 0.039875, 0.071444, 0.16031, 0.39631, 1.0252", \
                        "0.039793, 0.044194, 0.054628, 0.080061, 0.16103, 0.39659, 1.0261", \
                        "0.064727, 0.071173, 0.086003, 0.11668, 0.18346, 0.39778, 1.0262", \
                        "0.10967, 0.11954, 0.14088, 0.18502, 0.26954, 0.44742, 1.0269", \
                        "0.19225, 0.20721, 0.24067, 0.30590, 0.42666, 0.64716, 1.1251");
                }
            }
        }
    }
}
