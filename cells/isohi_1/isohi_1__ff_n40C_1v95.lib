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
            capacitance : 0.0020734;
            rise_capacitance : 0.0020697;
            fall_capacitance : 0.0020771;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020546;
            rise_capacitance : 0.0020549;
            fall_capacitance : 0.0020544;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.12500;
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
                    values ("0.049049, 0.056410, 0.075169, 0.12368, 0.25157, 0.59190, 1.5002", \
                        "0.053097, 0.060449, 0.079162, 0.12767, 0.25559, 0.59595, 1.5042", \
                        "0.062561, 0.069839, 0.088481, 0.13697, 0.26497, 0.60547, 1.5138", \
                        "0.076668, 0.083979, 0.10260, 0.15116, 0.27932, 0.61986, 1.5282", \
                        "0.090171, 0.097764, 0.11644, 0.16491, 0.29325, 0.63383, 1.5424", \
                        "0.091623, 0.10038, 0.11997, 0.16832, 0.29639, 0.63732, 1.5459", \
                        "0.050759, 0.061964, 0.085253, 0.13488, 0.26262, 0.60337, 1.5122");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094373, 0.10046, 0.11364, 0.14123, 0.20236, 0.35436, 0.75755", \
                        "0.099119, 0.10519, 0.11837, 0.14597, 0.20710, 0.35911, 0.76231", \
                        "0.11021, 0.11629, 0.12946, 0.15708, 0.21821, 0.37023, 0.77342", \
                        "0.13456, 0.14062, 0.15383, 0.18153, 0.24273, 0.39478, 0.79801", \
                        "0.18062, 0.18729, 0.20147, 0.23053, 0.29274, 0.44494, 0.84807", \
                        "0.25866, 0.26657, 0.28309, 0.31550, 0.38095, 0.53480, 0.93816", \
                        "0.40140, 0.41098, 0.43112, 0.46980, 0.54208, 0.69851, 1.1025");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022939, 0.032277, 0.057822, 0.12702, 0.31182, 0.80513, 2.1231", \
                        "0.022942, 0.032312, 0.057785, 0.12697, 0.31177, 0.80522, 2.1231", \
                        "0.022956, 0.032272, 0.057784, 0.12691, 0.31160, 0.80521, 2.1234", \
                        "0.023900, 0.032932, 0.058123, 0.12702, 0.31196, 0.80534, 2.1235", \
                        "0.026581, 0.034874, 0.059010, 0.12722, 0.31192, 0.80529, 2.1236", \
                        "0.032632, 0.040196, 0.061929, 0.12792, 0.31232, 0.80573, 2.1233", \
                        "0.043233, 0.051507, 0.071349, 0.13161, 0.31309, 0.80635, 2.1238");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021002, 0.025670, 0.036925, 0.064123, 0.13483, 0.33153, 0.86872", \
                        "0.020997, 0.025652, 0.036935, 0.064135, 0.13484, 0.33155, 0.86877", \
                        "0.021012, 0.025655, 0.036936, 0.064143, 0.13484, 0.33156, 0.86881", \
                        "0.021168, 0.025835, 0.037034, 0.064162, 0.13484, 0.33157, 0.86885", \
                        "0.024022, 0.028802, 0.039952, 0.066737, 0.13619, 0.33178, 0.86880", \
                        "0.030334, 0.035655, 0.047388, 0.073873, 0.14152, 0.33424, 0.86926", \
                        "0.039746, 0.046065, 0.059804, 0.087886, 0.15279, 0.33820, 0.87095");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0083654, 0.010049, 0.014450, 0.025934, 0.056259, 0.13706, 0.35269", \
                        "0.0082424, 0.0099220, 0.014314, 0.025799, 0.056130, 0.13694, 0.35257", \
                        "0.0080485, 0.0097108, 0.014084, 0.025578, 0.055940, 0.13677, 0.35241", \
                        "0.0078598, 0.0095031, 0.013853, 0.025343, 0.055730, 0.13660, 0.35225", \
                        "0.0078889, 0.0095101, 0.013828, 0.025291, 0.055690, 0.13659, 0.35228", \
                        "0.0086251, 0.010215, 0.014494, 0.025911, 0.056305, 0.13722, 0.35294", \
                        "0.011232, 0.012771, 0.016945, 0.028236, 0.058546, 0.13945, 0.35521");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015074, 0.013547, 0.0093991, -0.0018720, -0.032112, -0.11287, -0.32847", \
                        "0.014945, 0.013420, 0.0092728, -0.0019957, -0.032233, -0.11299, -0.32859", \
                        "0.014831, 0.013304, 0.0091539, -0.0021075, -0.032338, -0.11309, -0.32869", \
                        "0.014720, 0.013185, 0.0090381, -0.0021963, -0.032400, -0.11314, -0.32874", \
                        "0.014661, 0.013108, 0.0089539, -0.0022512, -0.032414, -0.11313, -0.32872", \
                        "0.015011, 0.013429, 0.0092353, -0.0019822, -0.032118, -0.11281, -0.32840", \
                        "0.017094, 0.015460, 0.011201, -0.000077366, -0.030233, -0.11093, -0.32652");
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
                    values ("0.049049, 0.056410, 0.075169, 0.12368, 0.25157, 0.59190, 1.5002", \
                        "0.053097, 0.060449, 0.079162, 0.12767, 0.25559, 0.59595, 1.5042", \
                        "0.062561, 0.069839, 0.088481, 0.13697, 0.26497, 0.60547, 1.5138", \
                        "0.076668, 0.083979, 0.10260, 0.15116, 0.27932, 0.61986, 1.5282", \
                        "0.090171, 0.097764, 0.11644, 0.16491, 0.29325, 0.63383, 1.5424", \
                        "0.091623, 0.10038, 0.11997, 0.16832, 0.29639, 0.63732, 1.5459", \
                        "0.050759, 0.061964, 0.085253, 0.13488, 0.26262, 0.60337, 1.5122");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094373, 0.10046, 0.11364, 0.14123, 0.20236, 0.35436, 0.75755", \
                        "0.099119, 0.10519, 0.11837, 0.14597, 0.20710, 0.35911, 0.76231", \
                        "0.11021, 0.11629, 0.12946, 0.15708, 0.21821, 0.37023, 0.77342", \
                        "0.13456, 0.14062, 0.15383, 0.18153, 0.24273, 0.39478, 0.79801", \
                        "0.18062, 0.18729, 0.20147, 0.23053, 0.29274, 0.44494, 0.84807", \
                        "0.25866, 0.26657, 0.28309, 0.31550, 0.38095, 0.53480, 0.93816", \
                        "0.40140, 0.41098, 0.43112, 0.46980, 0.54208, 0.69851, 1.1025");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022939, 0.032277, 0.057822, 0.12702, 0.31182, 0.80513, 2.1231", \
                        "0.022942, 0.032312, 0.057785, 0.12697, 0.31177, 0.80522, 2.1231", \
                        "0.022956, 0.032272, 0.057784, 0.12691, 0.31160, 0.80521, 2.1234", \
                        "0.023900, 0.032932, 0.058123, 0.12702, 0.31196, 0.80534, 2.1235", \
                        "0.026581, 0.034874, 0.059010, 0.12722, 0.31192, 0.80529, 2.1236", \
                        "0.032632, 0.040196, 0.061929, 0.12792, 0.31232, 0.80573, 2.1233", \
                        "0.043233, 0.051507, 0.071349, 0.13161, 0.31309, 0.80635, 2.1238");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021002, 0.025670, 0.036925, 0.064123, 0.13483, 0.33153, 0.86872", \
                        "0.020997, 0.025652, 0.036935, 0.064135, 0.13484, 0.33155, 0.86877", \
                        "0.021012, 0.025655, 0.036936, 0.064143, 0.13484, 0.33156, 0.86881", \
                        "0.021168, 0.025835, 0.037034, 0.064162, 0.13484, 0.33157, 0.86885", \
                        "0.024022, 0.028802, 0.039952, 0.066737, 0.13619, 0.33178, 0.86880", \
                        "0.030334, 0.035655, 0.047388, 0.073873, 0.14152, 0.33424, 0.86926", \
                        "0.039746, 0.046065, 0.059804, 0.087886, 0.15279, 0.33820, 0.87095");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044342, 0.051666, 0.070324, 0.11865, 0.24631, 0.58654, 1.4947", \
                        "0.048424, 0.055704, 0.074329, 0.12274, 0.25049, 0.59067, 1.4989", \
                        "0.056943, 0.064179, 0.082756, 0.13122, 0.25914, 0.59934, 1.5076", \
                        "0.067679, 0.074984, 0.093584, 0.14207, 0.27010, 0.61055, 1.5188", \
                        "0.075945, 0.083645, 0.10235, 0.15078, 0.27896, 0.61950, 1.5279", \
                        "0.069598, 0.078821, 0.098851, 0.14717, 0.27522, 0.61601, 1.5244", \
                        "0.016279, 0.028386, 0.053408, 0.10425, 0.23204, 0.57258, 1.4814");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081542, 0.087640, 0.10090, 0.12864, 0.18989, 0.34198, 0.74524", \
                        "0.085140, 0.091256, 0.10452, 0.13227, 0.19351, 0.34562, 0.74887", \
                        "0.095786, 0.10187, 0.11510, 0.14285, 0.20413, 0.35625, 0.75950", \
                        "0.12272, 0.12876, 0.14199, 0.16979, 0.23112, 0.38327, 0.78651", \
                        "0.17363, 0.18053, 0.19485, 0.22399, 0.28670, 0.43897, 0.84214", \
                        "0.25530, 0.26372, 0.28109, 0.31328, 0.37797, 0.53249, 0.93602", \
                        "0.39995, 0.41021, 0.43153, 0.47055, 0.54074, 0.69570, 1.1008");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022454, 0.031888, 0.057575, 0.12676, 0.31151, 0.80534, 2.1230", \
                        "0.022470, 0.031841, 0.057572, 0.12676, 0.31180, 0.80508, 2.1234", \
                        "0.022707, 0.032001, 0.057506, 0.12676, 0.31183, 0.80529, 2.1231", \
                        "0.023981, 0.032894, 0.058109, 0.12683, 0.31180, 0.80522, 2.1233", \
                        "0.027325, 0.035430, 0.059055, 0.12732, 0.31213, 0.80521, 2.1235", \
                        "0.034797, 0.042214, 0.063214, 0.12805, 0.31221, 0.80575, 2.1234", \
                        "0.047663, 0.056144, 0.076005, 0.13396, 0.31342, 0.80633, 2.1236");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020986, 0.025610, 0.036871, 0.064033, 0.13477, 0.33159, 0.86884", \
                        "0.020992, 0.025647, 0.036861, 0.064034, 0.13478, 0.33154, 0.86888", \
                        "0.020987, 0.025640, 0.036884, 0.064034, 0.13477, 0.33157, 0.86879", \
                        "0.021168, 0.025839, 0.036995, 0.064131, 0.13480, 0.33154, 0.86893", \
                        "0.025927, 0.030302, 0.040924, 0.067408, 0.13681, 0.33189, 0.86874", \
                        "0.033910, 0.039163, 0.049942, 0.074248, 0.14127, 0.33541, 0.86965", \
                        "0.044586, 0.050977, 0.064107, 0.089285, 0.15061, 0.33759, 0.87277");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0069987, 0.0087010, 0.013108, 0.024568, 0.054852, 0.13562, 0.35122", \
                        "0.0068952, 0.0085858, 0.012988, 0.024462, 0.054761, 0.13553, 0.35113", \
                        "0.0066389, 0.0083113, 0.012699, 0.024199, 0.054542, 0.13534, 0.35094", \
                        "0.0063888, 0.0080368, 0.012397, 0.023898, 0.054280, 0.13512, 0.35074", \
                        "0.0064225, 0.0080442, 0.012368, 0.023840, 0.054233, 0.13512, 0.35077", \
                        "0.0073110, 0.0088943, 0.013150, 0.024569, 0.054953, 0.13585, 0.35155", \
                        "0.010455, 0.011965, 0.016083, 0.027267, 0.057496, 0.13837, 0.35409");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012849, 0.011331, 0.0072185, -0.0039780, -0.034140, -0.11485, -0.33043", \
                        "0.012675, 0.011163, 0.0070479, -0.0041448, -0.034304, -0.11501, -0.33059", \
                        "0.012543, 0.011023, 0.0069051, -0.0042842, -0.034437, -0.11514, -0.33072", \
                        "0.012517, 0.010984, 0.0068497, -0.0043275, -0.034457, -0.11514, -0.33072", \
                        "0.012817, 0.011253, 0.0070934, -0.0040936, -0.034201, -0.11487, -0.33044", \
                        "0.013915, 0.012309, 0.0080930, -0.0031370, -0.033261, -0.11392, -0.32947", \
                        "0.016971, 0.015307, 0.011007, -0.00030269, -0.030475, -0.11118, -0.32676");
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
                    values ("0.044342, 0.051666, 0.070324, 0.11865, 0.24631, 0.58654, 1.4947", \
                        "0.048424, 0.055704, 0.074329, 0.12274, 0.25049, 0.59067, 1.4989", \
                        "0.056943, 0.064179, 0.082756, 0.13122, 0.25914, 0.59934, 1.5076", \
                        "0.067679, 0.074984, 0.093584, 0.14207, 0.27010, 0.61055, 1.5188", \
                        "0.075945, 0.083645, 0.10235, 0.15078, 0.27896, 0.61950, 1.5279", \
                        "0.069598, 0.078821, 0.098851, 0.14717, 0.27522, 0.61601, 1.5244", \
                        "0.016279, 0.028386, 0.053408, 0.10425, 0.23204, 0.57258, 1.4814");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081542, 0.087640, 0.10090, 0.12864, 0.18989, 0.34198, 0.74524", \
                        "0.085140, 0.091256, 0.10452, 0.13227, 0.19351, 0.34562, 0.74887", \
                        "0.095786, 0.10187, 0.11510, 0.14285, 0.20413, 0.35625, 0.75950", \
                        "0.12272, 0.12876, 0.14199, 0.16979, 0.23112, 0.38327, 0.78651", \
                        "0.17363, 0.18053, 0.19485, 0.22399, 0.28670, 0.43897, 0.84214", \
                        "0.25530, 0.26372, 0.28109, 0.31328, 0.37797, 0.53249, 0.93602", \
                        "0.39995, 0.41021, 0.43153, 0.47055, 0.54074, 0.69570, 1.1008");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022454, 0.031888, 0.057575, 0.12676, 0.31151, 0.80534, 2.1230", \
                        "0.022470, 0.031841, 0.057572, 0.12676, 0.31180, 0.80508, 2.1234", \
                        "0.022707, 0.032001, 0.057506, 0.12676, 0.31183, 0.80529, 2.1231", \
                        "0.023981, 0.032894, 0.058109, 0.12683, 0.31180, 0.80522, 2.1233", \
                        "0.027325, 0.035430, 0.059055, 0.12732, 0.31213, 0.80521, 2.1235", \
                        "0.034797, 0.042214, 0.063214, 0.12805, 0.31221, 0.80575, 2.1234", \
                        "0.047663, 0.056144, 0.076005, 0.13396, 0.31342, 0.80633, 2.1236");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020986, 0.025610, 0.036871, 0.064033, 0.13477, 0.33159, 0.86884", \
                        "0.020992, 0.025647, 0.036861, 0.064034, 0.13478, 0.33154, 0.86888", \
                        "0.020987, 0.025640, 0.036884, 0.064034, 0.13477, 0.33157, 0.86879", \
                        "0.021168, 0.025839, 0.036995, 0.064131, 0.13480, 0.33154, 0.86893", \
                        "0.025927, 0.030302, 0.040924, 0.067408, 0.13681, 0.33189, 0.86874", \
                        "0.033910, 0.039163, 0.049942, 0.074248, 0.14127, 0.33541, 0.86965", \
                        "0.044586, 0.050977, 0.064107, 0.089285, 0.15061, 0.33759, 0.87277");
                }
            }
        }
    }
}
