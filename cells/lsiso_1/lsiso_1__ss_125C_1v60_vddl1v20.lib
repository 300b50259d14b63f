/* gatelabs standard cells at ss_125C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_125C_1v60_vddl1v20") {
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
    operating_conditions ("ss_125C_1v60_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.11652;
        leakage_power () {
            value : 0.10972;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.10823;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.12769;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.12046;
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
            capacitance : 0.0044636;
            rise_capacitance : 0.0044654;
            fall_capacitance : 0.0044619;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021390;
            rise_capacitance : 0.0021338;
            fall_capacitance : 0.0021442;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.041015;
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
                    values ("0.15281, 0.17632, 0.23563, 0.38768, 0.78562, 1.8430, 4.6639", \
                        "0.15966, 0.18313, 0.24242, 0.39451, 0.79246, 1.8498, 4.6707", \
                        "0.17574, 0.19912, 0.25828, 0.41034, 0.80848, 1.8659, 4.6869", \
                        "0.21396, 0.23714, 0.29590, 0.44783, 0.84641, 1.9044, 4.7256", \
                        "0.30441, 0.32724, 0.38563, 0.53727, 0.93633, 1.9952, 4.8171", \
                        "0.50196, 0.52476, 0.58256, 0.73338, 1.1322, 2.1917, 5.0145", \
                        "0.92743, 0.95114, 1.0090, 1.1586, 1.5560, 2.6154, 5.4390");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.53363, 0.54526, 0.57009, 0.61895, 0.71649, 0.93769, 1.5082", \
                        "0.53670, 0.54837, 0.57321, 0.62208, 0.71961, 0.94086, 1.5114", \
                        "0.54771, 0.55931, 0.58414, 0.63299, 0.73055, 0.95179, 1.5223", \
                        "0.58114, 0.59268, 0.61744, 0.66623, 0.76376, 0.98501, 1.5555", \
                        "0.66848, 0.68006, 0.70474, 0.75347, 0.85093, 1.0721, 1.6426", \
                        "0.87695, 0.88847, 0.91321, 0.96193, 1.0594, 1.2806, 1.8509", \
                        "1.2967, 1.3084, 1.3331, 1.3819, 1.4793, 1.7006, 2.2708");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096444, 0.12408, 0.19828, 0.39883, 0.93750, 2.3778, 6.2238", \
                        "0.096307, 0.12422, 0.19830, 0.39881, 0.93753, 2.3777, 6.2238", \
                        "0.096326, 0.12409, 0.19830, 0.39884, 0.93750, 2.3778, 6.2239", \
                        "0.096525, 0.12413, 0.19835, 0.39883, 0.93754, 2.3777, 6.2239", \
                        "0.096704, 0.12454, 0.19878, 0.39889, 0.93752, 2.3777, 6.2239", \
                        "0.10171, 0.12778, 0.19989, 0.39913, 0.93755, 2.3778, 6.2239", \
                        "0.11619, 0.13847, 0.20486, 0.40007, 0.93785, 2.3779, 6.2240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052357, 0.059382, 0.076320, 0.11586, 0.21438, 0.48525, 1.2421", \
                        "0.052362, 0.059396, 0.076308, 0.11588, 0.21441, 0.48545, 1.2418", \
                        "0.052360, 0.059390, 0.076301, 0.11592, 0.21441, 0.48532, 1.2419", \
                        "0.052340, 0.059471, 0.076291, 0.11595, 0.21444, 0.48525, 1.2419", \
                        "0.052360, 0.059420, 0.076376, 0.11593, 0.21445, 0.48524, 1.2418", \
                        "0.052368, 0.059402, 0.076390, 0.11599, 0.21445, 0.48533, 1.2421", \
                        "0.052397, 0.059627, 0.076453, 0.11602, 0.21448, 0.48524, 1.2421");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023153, 0.024304, 0.027289, 0.035093, 0.055571, 0.10925, 0.24399", \
                        "0.023086, 0.024248, 0.027245, 0.035038, 0.055543, 0.10921, 0.24395", \
                        "0.023084, 0.024226, 0.027212, 0.035008, 0.055514, 0.10921, 0.24398", \
                        "0.023340, 0.024467, 0.027432, 0.035236, 0.055746, 0.10948, 0.24434", \
                        "0.024925, 0.026039, 0.028990, 0.036771, 0.057314, 0.11112, 0.24617", \
                        "0.029893, 0.030968, 0.033871, 0.041594, 0.062125, 0.11606, 0.25155", \
                        "0.041547, 0.042581, 0.045410, 0.053041, 0.073496, 0.12758, 0.26408");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032910, 0.031939, 0.029304, 0.021982, 0.0018191, -0.052452, -0.19759", \
                        "0.032497, 0.031526, 0.028886, 0.021569, 0.0014003, -0.052868, -0.19801", \
                        "0.031894, 0.030940, 0.028287, 0.020944, 0.00081388, -0.053506, -0.19857", \
                        "0.031299, 0.030332, 0.027681, 0.020326, 0.00016758, -0.054080, -0.19925", \
                        "0.030835, 0.029860, 0.027200, 0.019852, -0.00031414, -0.054594, -0.19970", \
                        "0.030714, 0.029735, 0.027085, 0.019725, -0.00043261, -0.054702, -0.19983", \
                        "0.032261, 0.031281, 0.028625, 0.021261, 0.0010997, -0.053154, -0.19828");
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
                    values ("0.15281, 0.17632, 0.23563, 0.38768, 0.78562, 1.8430, 4.6639", \
                        "0.15966, 0.18313, 0.24242, 0.39451, 0.79246, 1.8498, 4.6707", \
                        "0.17574, 0.19912, 0.25828, 0.41034, 0.80848, 1.8659, 4.6869", \
                        "0.21396, 0.23714, 0.29590, 0.44783, 0.84641, 1.9044, 4.7256", \
                        "0.30441, 0.32724, 0.38563, 0.53727, 0.93633, 1.9952, 4.8171", \
                        "0.50196, 0.52476, 0.58256, 0.73338, 1.1322, 2.1917, 5.0145", \
                        "0.92743, 0.95114, 1.0090, 1.1586, 1.5560, 2.6154, 5.4390");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.53363, 0.54526, 0.57009, 0.61895, 0.71649, 0.93769, 1.5082", \
                        "0.53670, 0.54837, 0.57321, 0.62208, 0.71961, 0.94086, 1.5114", \
                        "0.54771, 0.55931, 0.58414, 0.63299, 0.73055, 0.95179, 1.5223", \
                        "0.58114, 0.59268, 0.61744, 0.66623, 0.76376, 0.98501, 1.5555", \
                        "0.66848, 0.68006, 0.70474, 0.75347, 0.85093, 1.0721, 1.6426", \
                        "0.87695, 0.88847, 0.91321, 0.96193, 1.0594, 1.2806, 1.8509", \
                        "1.2967, 1.3084, 1.3331, 1.3819, 1.4793, 1.7006, 2.2708");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096444, 0.12408, 0.19828, 0.39883, 0.93750, 2.3778, 6.2238", \
                        "0.096307, 0.12422, 0.19830, 0.39881, 0.93753, 2.3777, 6.2238", \
                        "0.096326, 0.12409, 0.19830, 0.39884, 0.93750, 2.3778, 6.2239", \
                        "0.096525, 0.12413, 0.19835, 0.39883, 0.93754, 2.3777, 6.2239", \
                        "0.096704, 0.12454, 0.19878, 0.39889, 0.93752, 2.3777, 6.2239", \
                        "0.10171, 0.12778, 0.19989, 0.39913, 0.93755, 2.3778, 6.2239", \
                        "0.11619, 0.13847, 0.20486, 0.40007, 0.93785, 2.3779, 6.2240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052357, 0.059382, 0.076320, 0.11586, 0.21438, 0.48525, 1.2421", \
                        "0.052362, 0.059396, 0.076308, 0.11588, 0.21441, 0.48545, 1.2418", \
                        "0.052360, 0.059390, 0.076301, 0.11592, 0.21441, 0.48532, 1.2419", \
                        "0.052340, 0.059471, 0.076291, 0.11595, 0.21444, 0.48525, 1.2419", \
                        "0.052360, 0.059420, 0.076376, 0.11593, 0.21445, 0.48524, 1.2418", \
                        "0.052368, 0.059402, 0.076390, 0.11599, 0.21445, 0.48533, 1.2421", \
                        "0.052397, 0.059627, 0.076453, 0.11602, 0.21448, 0.48524, 1.2421");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10865, 0.13027, 0.18689, 0.33595, 0.73205, 1.7885, 4.6091", \
                        "0.11262, 0.13453, 0.19157, 0.34138, 0.73801, 1.7947, 4.6154", \
                        "0.12480, 0.14646, 0.20366, 0.35413, 0.75155, 1.8088, 4.6297", \
                        "0.15267, 0.17419, 0.23096, 0.38136, 0.77957, 1.8377, 4.6591", \
                        "0.20986, 0.23382, 0.29107, 0.44095, 0.83911, 1.8981, 4.7204", \
                        "0.30461, 0.33774, 0.41343, 0.57747, 0.97561, 2.0349, 4.8582", \
                        "0.45076, 0.50368, 0.61800, 0.84436, 1.2911, 2.3514, 5.1754");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026397, 0.031184, 0.043321, 0.074271, 0.15499, 0.36891, 0.93903", \
                        "0.031698, 0.036468, 0.048599, 0.079562, 0.16029, 0.37423, 0.94434", \
                        "0.044596, 0.049148, 0.061131, 0.092087, 0.17285, 0.38676, 0.95687", \
                        "0.067541, 0.074463, 0.089770, 0.12140, 0.20209, 0.41601, 0.98595", \
                        "0.099847, 0.11092, 0.13528, 0.18300, 0.27005, 0.48374, 1.0535", \
                        "0.14055, 0.15834, 0.19775, 0.27467, 0.40939, 0.64059, 1.2098", \
                        "0.17839, 0.20750, 0.27185, 0.39737, 0.61502, 0.96909, 1.5717");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091259, 0.11975, 0.19587, 0.39792, 0.93743, 2.3778, 6.2239", \
                        "0.091274, 0.11984, 0.19589, 0.39787, 0.93735, 2.3778, 6.2239", \
                        "0.091454, 0.11984, 0.19589, 0.39796, 0.93740, 2.3778, 6.2239", \
                        "0.091705, 0.12005, 0.19592, 0.39802, 0.93746, 2.3777, 6.2239", \
                        "0.10564, 0.13025, 0.20046, 0.39804, 0.93748, 2.3778, 6.2239", \
                        "0.15214, 0.17860, 0.24451, 0.41862, 0.93748, 2.3778, 6.2240", \
                        "0.25185, 0.28397, 0.35966, 0.53554, 0.99064, 2.3778, 6.2240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022485, 0.028108, 0.043114, 0.083101, 0.19013, 0.47636, 1.2403", \
                        "0.022178, 0.027931, 0.043014, 0.083103, 0.19006, 0.47615, 1.2402", \
                        "0.024205, 0.029094, 0.043177, 0.083037, 0.19009, 0.47635, 1.2400", \
                        "0.036946, 0.041820, 0.052951, 0.086326, 0.19010, 0.47632, 1.2405", \
                        "0.061351, 0.068567, 0.084559, 0.11658, 0.20068, 0.47632, 1.2406", \
                        "0.10571, 0.11733, 0.14194, 0.18887, 0.27478, 0.49834, 1.2404", \
                        "0.18717, 0.20661, 0.24610, 0.31894, 0.44575, 0.66566, 1.2778");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0084516, 0.0095696, 0.012472, 0.020146, 0.040525, 0.094191, 0.22910", \
                        "0.0083153, 0.0094476, 0.012384, 0.020094, 0.040501, 0.094186, 0.22912", \
                        "0.0081964, 0.0093060, 0.012255, 0.020007, 0.040451, 0.094154, 0.22911", \
                        "0.0080997, 0.0092002, 0.012129, 0.019867, 0.040360, 0.094150, 0.22926", \
                        "0.0080347, 0.0091250, 0.012024, 0.019739, 0.040226, 0.094118, 0.22952", \
                        "0.0080013, 0.0090847, 0.011971, 0.019650, 0.040100, 0.094084, 0.23011", \
                        "0.0081736, 0.0092264, 0.012059, 0.019678, 0.040061, 0.094153, 0.23139");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00077965, -0.00028691, -0.0031177, -0.010749, -0.031089, -0.085425, -0.23054", \
                        "0.00069748, -0.00035478, -0.0031982, -0.010808, -0.031150, -0.085481, -0.23060", \
                        "0.00060607, -0.00045566, -0.0032822, -0.010869, -0.031196, -0.085525, -0.23069", \
                        "0.00046634, -0.00057428, -0.0033774, -0.010933, -0.031235, -0.085545, -0.23066", \
                        "0.00036312, -0.00068072, -0.0034812, -0.011020, -0.031287, -0.085577, -0.23067", \
                        "0.00044078, -0.00062871, -0.0034738, -0.011050, -0.031325, -0.085601, -0.23069", \
                        "0.0010051, -0.00010697, -0.0030441, -0.010774, -0.031191, -0.085540, -0.23066");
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
                    values ("0.10865, 0.13027, 0.18689, 0.33595, 0.73205, 1.7885, 4.6091", \
                        "0.11262, 0.13453, 0.19157, 0.34138, 0.73801, 1.7947, 4.6154", \
                        "0.12480, 0.14646, 0.20366, 0.35413, 0.75155, 1.8088, 4.6297", \
                        "0.15267, 0.17419, 0.23096, 0.38136, 0.77957, 1.8377, 4.6591", \
                        "0.20986, 0.23382, 0.29107, 0.44095, 0.83911, 1.8981, 4.7204", \
                        "0.30461, 0.33774, 0.41343, 0.57747, 0.97561, 2.0349, 4.8582", \
                        "0.45076, 0.50368, 0.61800, 0.84436, 1.2911, 2.3514, 5.1754");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026397, 0.031184, 0.043321, 0.074271, 0.15499, 0.36891, 0.93903", \
                        "0.031698, 0.036468, 0.048599, 0.079562, 0.16029, 0.37423, 0.94434", \
                        "0.044596, 0.049148, 0.061131, 0.092087, 0.17285, 0.38676, 0.95687", \
                        "0.067541, 0.074463, 0.089770, 0.12140, 0.20209, 0.41601, 0.98595", \
                        "0.099847, 0.11092, 0.13528, 0.18300, 0.27005, 0.48374, 1.0535", \
                        "0.14055, 0.15834, 0.19775, 0.27467, 0.40939, 0.64059, 1.2098", \
                        "0.17839, 0.20750, 0.27185, 0.39737, 0.61502, 0.96909, 1.5717");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091259, 0.11975, 0.19587, 0.39792, 0.93743, 2.3778, 6.2239", \
                        "0.091274, 0.11984, 0.19589, 0.39787, 0.93735, 2.3778, 6.2239", \
                        "0.091454, 0.11984, 0.19589, 0.39796, 0.93740, 2.3778, 6.2239", \
                        "0.091705, 0.12005, 0.19592, 0.39802, 0.93746, 2.3777, 6.2239", \
                        "0.10564, 0.13025, 0.20046, 0.39804, 0.93748, 2.3778, 6.2239", \
                        "0.15214, 0.17860, 0.24451, 0.41862, 0.93748, 2.3778, 6.2240", \
                        "0.25185, 0.28397, 0.35966, 0.53554, 0.99064, 2.3778, 6.2240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022485, 0.028108, 0.043114, 0.083101, 0.19013, 0.47636, 1.2403", \
                        "0.022178, 0.027931, 0.043014, 0.083103, 0.19006, 0.47615, 1.2402", \
                        "0.024205, 0.029094, 0.043177, 0.083037, 0.19009, 0.47635, 1.2400", \
                        "0.036946, 0.041820, 0.052951, 0.086326, 0.19010, 0.47632, 1.2405", \
                        "0.061351, 0.068567, 0.084559, 0.11658, 0.20068, 0.47632, 1.2406", \
                        "0.10571, 0.11733, 0.14194, 0.18887, 0.27478, 0.49834, 1.2404", \
                        "0.18717, 0.20661, 0.24610, 0.31894, 0.44575, 0.66566, 1.2778");
                }
            }
        }
    }
}
