/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ss_125C_1v60") {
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
    operating_conditions ("ss_125C_1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60";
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.12736;
        leakage_power () {
            value : 0.13874;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.17779;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.098373;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.094552;
            when : "CIN&H";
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
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0082150;
            rise_capacitance : 0.0051923;
            fall_capacitance : 0.011238;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010153;
            rise_capacitance : 0.0010149;
            fall_capacitance : 0.0010157;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00096449;
            rise_capacitance : 0.00096456;
            fall_capacitance : 0.00096442;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.042934;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.33741, 0.36850, 0.44800, 0.64539, 1.1402, 2.4354, 5.8854", \
                        "0.34193, 0.37306, 0.45260, 0.65026, 1.1453, 2.4404, 5.8902", \
                        "0.35304, 0.38404, 0.46344, 0.66119, 1.1569, 2.4521, 5.9017", \
                        "0.37818, 0.40883, 0.48704, 0.68379, 1.1811, 2.4781, 5.9281", \
                        "0.43845, 0.46815, 0.54467, 0.73969, 1.2396, 2.5417, 5.9941", \
                        "0.59888, 0.62886, 0.70527, 0.89906, 1.3992, 2.7070, 6.1648", \
                        "0.98772, 1.0230, 1.1061, 1.2817, 1.7836, 3.0994, 6.5673");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.39328, 0.42864, 0.51360, 0.70915, 1.1503, 2.1365, 4.3342", \
                        "0.39807, 0.43350, 0.51854, 0.71410, 1.1552, 2.1413, 4.3389", \
                        "0.41038, 0.44591, 0.53115, 0.72680, 1.1678, 2.1536, 4.3512", \
                        "0.44070, 0.47628, 0.56182, 0.75793, 1.1989, 2.1846, 4.3823", \
                        "0.51175, 0.54737, 0.63338, 0.83074, 1.2726, 2.2584, 4.4560", \
                        "0.64891, 0.68456, 0.77145, 0.97117, 1.4161, 2.4034, 4.6021", \
                        "0.87116, 0.90646, 0.99365, 1.1987, 1.6559, 2.6530, 4.8597");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14158, 0.16785, 0.23808, 0.42786, 0.93731, 2.3013, 5.9451", \
                        "0.14156, 0.16765, 0.23828, 0.42787, 0.93741, 2.3012, 5.9449", \
                        "0.14174, 0.16758, 0.23823, 0.42771, 0.93732, 2.3012, 5.9450", \
                        "0.14155, 0.16763, 0.23807, 0.42782, 0.93739, 2.3013, 5.9451", \
                        "0.14177, 0.16796, 0.23809, 0.42795, 0.93736, 2.3013, 5.9450", \
                        "0.14299, 0.16922, 0.23878, 0.42779, 0.93750, 2.3013, 5.9449", \
                        "0.17794, 0.20446, 0.26793, 0.43179, 0.93760, 2.3014, 5.9452");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21984, 0.24937, 0.32149, 0.48632, 0.84515, 1.6170, 3.3208", \
                        "0.22013, 0.24966, 0.32166, 0.48641, 0.84519, 1.6171, 3.3207", \
                        "0.22110, 0.25046, 0.32216, 0.48675, 0.84542, 1.6171, 3.3209", \
                        "0.22302, 0.25186, 0.32319, 0.48732, 0.84578, 1.6174, 3.3211", \
                        "0.23462, 0.25731, 0.32217, 0.48644, 0.84538, 1.6172, 3.3210", \
                        "0.26851, 0.29757, 0.35658, 0.49511, 0.84505, 1.6169, 3.3207", \
                        "0.31136, 0.34258, 0.41330, 0.55752, 0.87862, 1.6251, 3.3250");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025719, 0.028344, 0.035133, 0.051876, 0.093310, 0.20051, 0.47589", \
                        "0.025610, 0.028238, 0.035055, 0.051806, 0.093262, 0.20045, 0.47574", \
                        "0.025465, 0.028108, 0.034882, 0.051635, 0.093163, 0.20037, 0.47576", \
                        "0.025622, 0.028109, 0.034761, 0.051415, 0.093117, 0.20057, 0.47613", \
                        "0.029572, 0.031551, 0.036755, 0.052534, 0.094549, 0.20262, 0.47874", \
                        "0.039212, 0.041449, 0.047067, 0.061085, 0.10180, 0.21063, 0.48795", \
                        "0.059346, 0.062133, 0.069038, 0.085323, 0.12333, 0.23149, 0.51119");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019444, 0.018370, 0.015636, 0.0081565, -0.012187, -0.066461, -0.21160", \
                        "0.019251, 0.018262, 0.015553, 0.0080176, -0.012254, -0.066581, -0.21165", \
                        "0.019059, 0.018076, 0.015364, 0.0078575, -0.012436, -0.066750, -0.21182", \
                        "0.018847, 0.017865, 0.015157, 0.0076704, -0.012625, -0.066930, -0.21201", \
                        "0.018670, 0.017683, 0.014967, 0.0075109, -0.012755, -0.067052, -0.21213", \
                        "0.018656, 0.017659, 0.014933, 0.0075047, -0.012695, -0.066980, -0.21204", \
                        "0.019111, 0.018096, 0.015352, 0.0079263, -0.012209, -0.066427, -0.21151");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!H";
                sdf_cond : "H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.33741, 0.36850, 0.44800, 0.64539, 1.1402, 2.4354, 5.8854", \
                        "0.34193, 0.37306, 0.45260, 0.65026, 1.1453, 2.4404, 5.8902", \
                        "0.35304, 0.38404, 0.46344, 0.66119, 1.1569, 2.4521, 5.9017", \
                        "0.37818, 0.40883, 0.48704, 0.68379, 1.1811, 2.4781, 5.9281", \
                        "0.43845, 0.46815, 0.54467, 0.73969, 1.2396, 2.5417, 5.9941", \
                        "0.59888, 0.62886, 0.70527, 0.89906, 1.3992, 2.7070, 6.1648", \
                        "0.95125, 0.98471, 1.0685, 1.2737, 1.7836, 3.0994, 6.5673");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.39328, 0.42864, 0.51360, 0.70915, 1.1503, 2.1365, 4.3342", \
                        "0.39807, 0.43350, 0.51854, 0.71410, 1.1552, 2.1413, 4.3389", \
                        "0.41038, 0.44591, 0.53115, 0.72680, 1.1678, 2.1536, 4.3512", \
                        "0.44070, 0.47628, 0.56182, 0.75793, 1.1989, 2.1846, 4.3823", \
                        "0.51175, 0.54737, 0.63338, 0.83074, 1.2726, 2.2584, 4.4560", \
                        "0.64891, 0.68456, 0.77145, 0.97117, 1.4161, 2.4034, 4.6021", \
                        "0.87116, 0.90646, 0.99365, 1.1987, 1.6559, 2.6530, 4.8597");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14158, 0.16785, 0.23808, 0.42786, 0.93731, 2.3013, 5.9451", \
                        "0.14156, 0.16765, 0.23828, 0.42787, 0.93741, 2.3012, 5.9449", \
                        "0.14174, 0.16758, 0.23823, 0.42771, 0.93732, 2.3012, 5.9450", \
                        "0.14155, 0.16763, 0.23807, 0.42782, 0.93739, 2.3013, 5.9451", \
                        "0.14177, 0.16796, 0.23809, 0.42795, 0.93736, 2.3013, 5.9450", \
                        "0.14299, 0.16922, 0.23878, 0.42779, 0.93750, 2.3013, 5.9449", \
                        "0.15183, 0.17685, 0.24542, 0.43179, 0.93760, 2.3014, 5.9452");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21853, 0.24810, 0.32031, 0.48537, 0.84453, 1.6167, 3.3204", \
                        "0.21854, 0.24809, 0.32024, 0.48532, 0.84452, 1.6167, 3.3204", \
                        "0.21849, 0.24806, 0.32027, 0.48531, 0.84447, 1.6167, 3.3202", \
                        "0.21848, 0.24804, 0.32025, 0.48524, 0.84446, 1.6166, 3.3206", \
                        "0.21843, 0.24805, 0.32028, 0.48531, 0.84436, 1.6165, 3.3205", \
                        "0.22083, 0.25041, 0.32177, 0.48628, 0.84505, 1.6169, 3.3207", \
                        "0.22234, 0.25210, 0.32546, 0.49617, 0.85921, 1.6251, 3.3250");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "H";
                sdf_cond : "H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16615, 0.18897, 0.24835, 0.40035, 0.79437, 1.8359, 4.6115", \
                        "0.17220, 0.19477, 0.25367, 0.40550, 0.79991, 1.8419, 4.6177", \
                        "0.18731, 0.20952, 0.26770, 0.41887, 0.81362, 1.8564, 4.6328", \
                        "0.22487, 0.24661, 0.30394, 0.45412, 0.84884, 1.8927, 4.6700", \
                        "0.31825, 0.33971, 0.39642, 0.54562, 0.93968, 1.9840, 4.7626", \
                        "0.53740, 0.56042, 0.61838, 0.76846, 1.1624, 2.2066, 4.9859", \
                        "0.98772, 1.0230, 1.1061, 1.2817, 1.6836, 2.7305, 5.5107");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.28996, 0.32599, 0.41272, 0.61181, 1.0571, 2.0463, 4.2464", \
                        "0.28656, 0.32282, 0.40990, 0.60936, 1.0550, 2.0443, 4.2443", \
                        "0.28090, 0.31757, 0.40536, 0.60569, 1.0520, 2.0417, 4.2422", \
                        "0.27427, 0.31129, 0.40003, 0.60188, 1.0496, 2.0404, 4.2417", \
                        "0.27329, 0.30941, 0.39765, 0.60026, 1.0494, 2.0414, 4.2431", \
                        "0.27382, 0.31517, 0.41030, 0.61291, 1.0591, 2.0502, 4.2503", \
                        "0.23981, 0.28959, 0.39965, 0.63222, 1.1054, 2.0888, 4.2842");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11587, 0.14173, 0.21099, 0.39547, 0.88799, 2.2037, 5.7179", \
                        "0.11597, 0.14168, 0.21097, 0.39542, 0.88787, 2.2038, 5.7179", \
                        "0.11607, 0.14179, 0.21099, 0.39537, 0.88796, 2.2038, 5.7180", \
                        "0.11614, 0.14221, 0.21117, 0.39539, 0.88800, 2.2038, 5.7179", \
                        "0.11652, 0.14220, 0.21137, 0.39546, 0.88798, 2.2039, 5.7179", \
                        "0.13115, 0.15279, 0.21537, 0.39561, 0.88811, 2.2039, 5.7178", \
                        "0.17794, 0.20446, 0.26793, 0.42195, 0.88809, 2.2038, 5.7179");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21984, 0.24937, 0.32149, 0.48632, 0.84515, 1.6170, 3.3208", \
                        "0.22013, 0.24966, 0.32166, 0.48641, 0.84519, 1.6171, 3.3207", \
                        "0.22110, 0.25046, 0.32216, 0.48675, 0.84542, 1.6171, 3.3209", \
                        "0.22302, 0.25186, 0.32319, 0.48732, 0.84578, 1.6174, 3.3211", \
                        "0.23462, 0.25731, 0.32217, 0.48644, 0.84538, 1.6172, 3.3210", \
                        "0.26851, 0.29757, 0.35658, 0.49511, 0.83915, 1.6143, 3.3190", \
                        "0.31136, 0.34258, 0.41330, 0.55752, 0.87862, 1.6061, 3.3125");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30119, 0.33147, 0.40796, 0.59899, 1.0890, 2.3834, 5.8337", \
                        "0.30607, 0.33628, 0.41280, 0.60388, 1.0940, 2.3884, 5.8387", \
                        "0.31838, 0.34838, 0.42471, 0.61584, 1.1064, 2.4011, 5.8516", \
                        "0.35043, 0.38001, 0.45546, 0.64660, 1.1386, 2.4347, 5.8858", \
                        "0.43594, 0.46499, 0.53959, 0.73022, 1.2240, 2.5228, 5.9756", \
                        "0.64759, 0.67668, 0.75132, 0.94163, 1.4355, 2.7366, 6.1922", \
                        "1.1124, 1.1444, 1.2248, 1.4231, 1.9238, 3.2294, 6.6894");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.31157, 0.34653, 0.43152, 0.62844, 1.0717, 2.0592, 4.2583", \
                        "0.31671, 0.35170, 0.43677, 0.63379, 1.0771, 2.0647, 4.2632", \
                        "0.33038, 0.36544, 0.45071, 0.64803, 1.0916, 2.0794, 4.2778", \
                        "0.36852, 0.40384, 0.48963, 0.68789, 1.1320, 2.1201, 4.3188", \
                        "0.47119, 0.50681, 0.59349, 0.79330, 1.2393, 2.2282, 4.4277", \
                        "0.72490, 0.76036, 0.84724, 1.0486, 1.4976, 2.4894, 4.6907", \
                        "1.3166, 1.3519, 1.4387, 1.6405, 2.0928, 3.0907, 5.2970");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14133, 0.16779, 0.23815, 0.42771, 0.93733, 2.3012, 5.9450", \
                        "0.14157, 0.16769, 0.23814, 0.42782, 0.93738, 2.3012, 5.9450", \
                        "0.14174, 0.16781, 0.23828, 0.42774, 0.93742, 2.3012, 5.9450", \
                        "0.14119, 0.16774, 0.23809, 0.42778, 0.93744, 2.3013, 5.9451", \
                        "0.14183, 0.16799, 0.23848, 0.42796, 0.93747, 2.3013, 5.9450", \
                        "0.14205, 0.16834, 0.23838, 0.42812, 0.93753, 2.3014, 5.9450", \
                        "0.14671, 0.17200, 0.24193, 0.42902, 0.93754, 2.3014, 5.9452");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21943, 0.24893, 0.32111, 0.48603, 0.84499, 1.6170, 3.3208", \
                        "0.21938, 0.24896, 0.32114, 0.48607, 0.84500, 1.6170, 3.3208", \
                        "0.21948, 0.24906, 0.32117, 0.48612, 0.84501, 1.6170, 3.3204", \
                        "0.21982, 0.24937, 0.32148, 0.48628, 0.84513, 1.6170, 3.3209", \
                        "0.22055, 0.25016, 0.32210, 0.48668, 0.84536, 1.6171, 3.3209", \
                        "0.22309, 0.25248, 0.32412, 0.48824, 0.84636, 1.6177, 3.3213", \
                        "0.25447, 0.27789, 0.33941, 0.49627, 0.85096, 1.6206, 3.3228");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025432, 0.027979, 0.034430, 0.050460, 0.091389, 0.19860, 0.47421", \
                        "0.025459, 0.028009, 0.034466, 0.050500, 0.091437, 0.19865, 0.47429", \
                        "0.025656, 0.028187, 0.034618, 0.050663, 0.091657, 0.19891, 0.47462", \
                        "0.026592, 0.029068, 0.035405, 0.051458, 0.092623, 0.20005, 0.47593", \
                        "0.030140, 0.032563, 0.038817, 0.054831, 0.096202, 0.20398, 0.48024", \
                        "0.040403, 0.042844, 0.049111, 0.065115, 0.10652, 0.21463, 0.49164", \
                        "0.063131, 0.065770, 0.072472, 0.089172, 0.13126, 0.24000, 0.51835");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010849, 0.0098325, 0.0070766, -0.00043075, -0.020681, -0.074938, -0.21999", \
                        "0.010809, 0.0098021, 0.0070459, -0.00046257, -0.020713, -0.074967, -0.22001", \
                        "0.010768, 0.0097517, 0.0070004, -0.00049868, -0.020740, -0.074992, -0.22003", \
                        "0.010720, 0.0097105, 0.0069632, -0.00051715, -0.020727, -0.074971, -0.22001", \
                        "0.010771, 0.0097556, 0.0070102, -0.00044091, -0.020616, -0.074814, -0.21982", \
                        "0.011318, 0.010281, 0.0074868, 0.0000064032, -0.020143, -0.074304, -0.21928", \
                        "0.013183, 0.012091, 0.0092021, 0.0015719, -0.018692, -0.072871, -0.21783");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN";
                sdf_cond : "CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18287, 0.20534, 0.26338, 0.41293, 0.80458, 1.8448, 4.6198", \
                        "0.18794, 0.21032, 0.26828, 0.41784, 0.80970, 1.8501, 4.6251", \
                        "0.20028, 0.22248, 0.28022, 0.42995, 0.82232, 1.8632, 4.6385", \
                        "0.23153, 0.25347, 0.31087, 0.46083, 0.85418, 1.8961, 4.6720", \
                        "0.30505, 0.32682, 0.38381, 0.53338, 0.92721, 1.9702, 4.7470", \
                        "0.45583, 0.47863, 0.53752, 0.68901, 1.0846, 2.1294, 4.9078", \
                        "0.75713, 0.78262, 0.84732, 1.0102, 1.4218, 2.4790, 5.2646");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.31157, 0.34653, 0.43152, 0.62844, 1.0717, 2.0592, 4.2583", \
                        "0.31671, 0.35170, 0.43677, 0.63379, 1.0771, 2.0647, 4.2632", \
                        "0.33038, 0.36544, 0.45071, 0.64803, 1.0916, 2.0794, 4.2778", \
                        "0.36852, 0.40384, 0.48963, 0.68789, 1.1320, 2.1201, 4.3188", \
                        "0.47119, 0.50681, 0.59349, 0.79330, 1.2393, 2.2282, 4.4277", \
                        "0.72490, 0.76036, 0.84724, 1.0486, 1.4976, 2.4894, 4.6907", \
                        "1.3166, 1.3519, 1.4387, 1.6405, 2.0928, 3.0907, 5.2970");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11684, 0.14269, 0.21121, 0.39548, 0.88799, 2.2038, 5.7178", \
                        "0.11681, 0.14256, 0.21122, 0.39548, 0.88799, 2.2038, 5.7179", \
                        "0.11716, 0.14268, 0.21129, 0.39537, 0.88798, 2.2038, 5.7179", \
                        "0.11687, 0.14286, 0.21147, 0.39546, 0.88800, 2.2039, 5.7180", \
                        "0.11706, 0.14269, 0.21154, 0.39559, 0.88800, 2.2039, 5.7179", \
                        "0.12144, 0.14632, 0.21385, 0.39628, 0.88808, 2.2038, 5.7179", \
                        "0.12710, 0.15167, 0.21985, 0.40259, 0.89129, 2.2039, 5.7180");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21943, 0.24893, 0.32111, 0.48603, 0.84499, 1.6170, 3.3208", \
                        "0.21938, 0.24896, 0.32114, 0.48607, 0.84500, 1.6170, 3.3208", \
                        "0.21948, 0.24906, 0.32117, 0.48612, 0.84501, 1.6170, 3.3204", \
                        "0.21982, 0.24937, 0.32148, 0.48628, 0.84513, 1.6170, 3.3209", \
                        "0.22055, 0.25016, 0.32210, 0.48668, 0.84536, 1.6171, 3.3209", \
                        "0.22309, 0.25248, 0.32412, 0.48824, 0.84636, 1.6177, 3.3213", \
                        "0.25447, 0.27789, 0.33941, 0.49627, 0.85096, 1.6206, 3.3228");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "CIN";
                sdf_cond : "CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30119, 0.33147, 0.40796, 0.59899, 1.0890, 2.3834, 5.8337", \
                        "0.30607, 0.33628, 0.41280, 0.60388, 1.0940, 2.3884, 5.8387", \
                        "0.31838, 0.34838, 0.42471, 0.61584, 1.1064, 2.4011, 5.8516", \
                        "0.35043, 0.38001, 0.45546, 0.64660, 1.1386, 2.4347, 5.8858", \
                        "0.43594, 0.46499, 0.53959, 0.73022, 1.2240, 2.5228, 5.9756", \
                        "0.64759, 0.67668, 0.75132, 0.94163, 1.4355, 2.7366, 6.1922", \
                        "1.1124, 1.1444, 1.2248, 1.4231, 1.9238, 3.2294, 6.6894");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30168, 0.33652, 0.42142, 0.61851, 1.0624, 2.0507, 4.2502", \
                        "0.30732, 0.34217, 0.42710, 0.62414, 1.0680, 2.0564, 4.2557", \
                        "0.32172, 0.35672, 0.44181, 0.63903, 1.0829, 2.0712, 4.2705", \
                        "0.36100, 0.39633, 0.48205, 0.68005, 1.1244, 2.1128, 4.3122", \
                        "0.46516, 0.50072, 0.58733, 0.78689, 1.2326, 2.2217, 4.4215", \
                        "0.72011, 0.75547, 0.84218, 1.0432, 1.4918, 2.4834, 4.6842", \
                        "1.3124, 1.3476, 1.4342, 1.6358, 2.0876, 3.0850, 5.2913");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14133, 0.16779, 0.23815, 0.42771, 0.93733, 2.3012, 5.9450", \
                        "0.14157, 0.16769, 0.23814, 0.42782, 0.93738, 2.3012, 5.9450", \
                        "0.14174, 0.16781, 0.23828, 0.42774, 0.93742, 2.3012, 5.9450", \
                        "0.14119, 0.16774, 0.23809, 0.42778, 0.93744, 2.3013, 5.9451", \
                        "0.14183, 0.16799, 0.23848, 0.42796, 0.93747, 2.3013, 5.9450", \
                        "0.14205, 0.16834, 0.23838, 0.42812, 0.93753, 2.3014, 5.9450", \
                        "0.14671, 0.17200, 0.24193, 0.42902, 0.93754, 2.3014, 5.9452");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21873, 0.24843, 0.32070, 0.48578, 0.84477, 1.6168, 3.3207", \
                        "0.21873, 0.24841, 0.32068, 0.48574, 0.84479, 1.6168, 3.3205", \
                        "0.21874, 0.24844, 0.32072, 0.48574, 0.84476, 1.6168, 3.3204", \
                        "0.21886, 0.24857, 0.32083, 0.48583, 0.84479, 1.6169, 3.3205", \
                        "0.21943, 0.24913, 0.32129, 0.48616, 0.84497, 1.6168, 3.3205", \
                        "0.22185, 0.25139, 0.32322, 0.48757, 0.84585, 1.6174, 3.3208", \
                        "0.25386, 0.27717, 0.33875, 0.49563, 0.85045, 1.6202, 3.3224");
                }
            }
        }
    }
}
