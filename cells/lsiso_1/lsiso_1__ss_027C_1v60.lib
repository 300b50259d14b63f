/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_027C_1v60") {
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
        cell_leakage_power : 0.015856;
        leakage_power () {
            value : 0.014389;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.014389;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.016932;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.017714;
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
            capacitance : 0.0045296;
            rise_capacitance : 0.0045264;
            fall_capacitance : 0.0045328;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020842;
            rise_capacitance : 0.0020788;
            fall_capacitance : 0.0020896;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.033979;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15699, 0.18479, 0.25682, 0.44443, 0.93988, 2.2597, 5.7826", \
                        "0.16222, 0.18994, 0.26205, 0.44996, 0.94565, 2.2655, 5.7885", \
                        "0.17370, 0.20135, 0.27360, 0.46221, 0.95875, 2.2791, 5.8023", \
                        "0.19925, 0.22670, 0.29886, 0.48794, 0.98555, 2.3068, 5.8303", \
                        "0.24699, 0.27428, 0.34603, 0.53496, 1.0333, 2.3557, 5.8800", \
                        "0.33494, 0.36217, 0.43376, 0.62236, 1.1207, 2.4440, 5.9694", \
                        "0.51151, 0.53865, 0.60964, 0.79761, 1.2957, 2.6192, 6.1458");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.43530, 0.44566, 0.46821, 0.51278, 0.60147, 0.79946, 1.3052", \
                        "0.43455, 0.44495, 0.46744, 0.51208, 0.60079, 0.79881, 1.3045", \
                        "0.44372, 0.45407, 0.47653, 0.52108, 0.60980, 0.80786, 1.3135", \
                        "0.47699, 0.48732, 0.50975, 0.55425, 0.64299, 0.84102, 1.3468", \
                        "0.56205, 0.57233, 0.59471, 0.63918, 0.72785, 0.92586, 1.4316", \
                        "0.73414, 0.74449, 0.76685, 0.81132, 0.89996, 1.0980, 1.6037", \
                        "1.0449, 1.0552, 1.0777, 1.1224, 1.2115, 1.4100, 1.9156");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12352, 0.15745, 0.24841, 0.49200, 1.1418, 2.8774, 7.5119", \
                        "0.12347, 0.15759, 0.24853, 0.49194, 1.1419, 2.8774, 7.5119", \
                        "0.12357, 0.15763, 0.24861, 0.49197, 1.1418, 2.8774, 7.5118", \
                        "0.12362, 0.15764, 0.24860, 0.49188, 1.1419, 2.8774, 7.5119", \
                        "0.12431, 0.15801, 0.24882, 0.49200, 1.1419, 2.8774, 7.5120", \
                        "0.12611, 0.15957, 0.24989, 0.49258, 1.1419, 2.8775, 7.5119", \
                        "0.13024, 0.16236, 0.25118, 0.49358, 1.1426, 2.8775, 7.5120");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056810, 0.062849, 0.077344, 0.11189, 0.19729, 0.43036, 1.0855", \
                        "0.056740, 0.062839, 0.077360, 0.11197, 0.19735, 0.43041, 1.0855", \
                        "0.056821, 0.062742, 0.077372, 0.11199, 0.19730, 0.43046, 1.0855", \
                        "0.056939, 0.062879, 0.077484, 0.11202, 0.19736, 0.43045, 1.0854", \
                        "0.056876, 0.062886, 0.077468, 0.11203, 0.19736, 0.43041, 1.0855", \
                        "0.056854, 0.062976, 0.077412, 0.11205, 0.19733, 0.43047, 1.0853", \
                        "0.057284, 0.063421, 0.078027, 0.11277, 0.19828, 0.43104, 1.0854");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022189, 0.023347, 0.026319, 0.034045, 0.054456, 0.10716, 0.23029", \
                        "0.022111, 0.023274, 0.026243, 0.033977, 0.054410, 0.10711, 0.23028", \
                        "0.022001, 0.023139, 0.026124, 0.033886, 0.054355, 0.10710, 0.23035", \
                        "0.022044, 0.023182, 0.026147, 0.033954, 0.054451, 0.10728, 0.23074", \
                        "0.023070, 0.024197, 0.027152, 0.034939, 0.055474, 0.10849, 0.23255", \
                        "0.026161, 0.027270, 0.030217, 0.037982, 0.058521, 0.11187, 0.23745", \
                        "0.034074, 0.035163, 0.038066, 0.045787, 0.066295, 0.12016, 0.24905");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036224, 0.035286, 0.032656, 0.025296, 0.0050724, -0.049220, -0.19440", \
                        "0.035284, 0.034325, 0.031693, 0.024333, 0.0041137, -0.050172, -0.19533", \
                        "0.034383, 0.033426, 0.030787, 0.023404, 0.0032173, -0.051090, -0.19622", \
                        "0.033753, 0.032777, 0.030127, 0.022760, 0.0025449, -0.051755, -0.19689", \
                        "0.033375, 0.032411, 0.029758, 0.022372, 0.0021578, -0.052132, -0.19726", \
                        "0.033706, 0.032737, 0.030075, 0.022687, 0.0024786, -0.051821, -0.19695", \
                        "0.034720, 0.033740, 0.031079, 0.023690, 0.0034833, -0.050817, -0.19594");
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
                    values ("0.15699, 0.18479, 0.25682, 0.44443, 0.93988, 2.2597, 5.7826", \
                        "0.16222, 0.18994, 0.26205, 0.44996, 0.94565, 2.2655, 5.7885", \
                        "0.17370, 0.20135, 0.27360, 0.46221, 0.95875, 2.2791, 5.8023", \
                        "0.19925, 0.22670, 0.29886, 0.48794, 0.98555, 2.3068, 5.8303", \
                        "0.24699, 0.27428, 0.34603, 0.53496, 1.0333, 2.3557, 5.8800", \
                        "0.33494, 0.36217, 0.43376, 0.62236, 1.1207, 2.4440, 5.9694", \
                        "0.51151, 0.53865, 0.60964, 0.79761, 1.2957, 2.6192, 6.1458");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.43530, 0.44566, 0.46821, 0.51278, 0.60147, 0.79946, 1.3052", \
                        "0.43455, 0.44495, 0.46744, 0.51208, 0.60079, 0.79881, 1.3045", \
                        "0.44372, 0.45407, 0.47653, 0.52108, 0.60980, 0.80786, 1.3135", \
                        "0.47699, 0.48732, 0.50975, 0.55425, 0.64299, 0.84102, 1.3468", \
                        "0.56205, 0.57233, 0.59471, 0.63918, 0.72785, 0.92586, 1.4316", \
                        "0.73414, 0.74449, 0.76685, 0.81132, 0.89996, 1.0980, 1.6037", \
                        "1.0449, 1.0552, 1.0777, 1.1224, 1.2115, 1.4100, 1.9156");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12352, 0.15745, 0.24841, 0.49200, 1.1418, 2.8774, 7.5119", \
                        "0.12347, 0.15759, 0.24853, 0.49194, 1.1419, 2.8774, 7.5119", \
                        "0.12357, 0.15763, 0.24861, 0.49197, 1.1418, 2.8774, 7.5118", \
                        "0.12362, 0.15764, 0.24860, 0.49188, 1.1419, 2.8774, 7.5119", \
                        "0.12431, 0.15801, 0.24882, 0.49200, 1.1419, 2.8774, 7.5120", \
                        "0.12611, 0.15957, 0.24989, 0.49258, 1.1419, 2.8775, 7.5119", \
                        "0.13024, 0.16236, 0.25118, 0.49358, 1.1426, 2.8775, 7.5120");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056810, 0.062849, 0.077344, 0.11189, 0.19729, 0.43036, 1.0855", \
                        "0.056740, 0.062839, 0.077360, 0.11197, 0.19735, 0.43041, 1.0855", \
                        "0.056821, 0.062742, 0.077372, 0.11199, 0.19730, 0.43046, 1.0855", \
                        "0.056939, 0.062879, 0.077484, 0.11202, 0.19736, 0.43045, 1.0854", \
                        "0.056876, 0.062886, 0.077468, 0.11203, 0.19736, 0.43041, 1.0855", \
                        "0.056854, 0.062976, 0.077412, 0.11205, 0.19733, 0.43047, 1.0853", \
                        "0.057284, 0.063421, 0.078027, 0.11277, 0.19828, 0.43104, 1.0854");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14272, 0.16951, 0.24002, 0.42615, 0.92085, 2.2404, 5.7632", \
                        "0.14715, 0.17415, 0.24518, 0.43216, 0.92753, 2.2474, 5.7704", \
                        "0.16112, 0.18800, 0.25910, 0.44677, 0.94315, 2.2637, 5.7871", \
                        "0.19622, 0.22281, 0.29341, 0.48090, 0.97810, 2.2997, 5.8237", \
                        "0.27368, 0.30014, 0.37033, 0.55708, 1.0540, 2.3766, 5.9017", \
                        "0.43421, 0.46666, 0.54429, 0.73124, 1.2275, 2.5500, 6.0761", \
                        "0.73833, 0.78632, 0.89455, 1.1239, 1.6286, 2.9512, 6.4776");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025011, 0.029143, 0.039747, 0.067012, 0.13839, 0.32780, 0.83276", \
                        "0.030773, 0.034874, 0.045455, 0.072720, 0.14410, 0.33349, 0.83843", \
                        "0.044539, 0.048471, 0.058900, 0.086113, 0.15748, 0.34687, 0.85180", \
                        "0.069804, 0.075836, 0.089346, 0.11737, 0.18862, 0.37795, 0.88284", \
                        "0.10832, 0.11807, 0.13986, 0.18281, 0.26092, 0.44993, 0.95459", \
                        "0.16360, 0.17988, 0.21585, 0.28599, 0.40862, 0.61672, 1.1206", \
                        "0.23167, 0.25967, 0.32115, 0.43901, 0.64030, 0.96423, 1.5050");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12268, 0.15702, 0.24829, 0.49178, 1.1419, 2.8774, 7.5119", \
                        "0.12270, 0.15699, 0.24823, 0.49178, 1.1418, 2.8774, 7.5119", \
                        "0.12267, 0.15700, 0.24838, 0.49185, 1.1418, 2.8774, 7.5119", \
                        "0.12257, 0.15697, 0.24834, 0.49188, 1.1418, 2.8774, 7.5119", \
                        "0.12595, 0.15857, 0.24847, 0.49186, 1.1418, 2.8774, 7.5119", \
                        "0.15845, 0.18754, 0.26664, 0.49490, 1.1419, 2.8774, 7.5120", \
                        "0.24001, 0.27356, 0.35644, 0.55789, 1.1524, 2.8775, 7.5120");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020804, 0.025684, 0.038651, 0.073286, 0.16614, 0.41462, 1.0785", \
                        "0.020508, 0.025491, 0.038554, 0.073270, 0.16615, 0.41462, 1.0785", \
                        "0.022460, 0.026659, 0.038661, 0.073201, 0.16615, 0.41470, 1.0786", \
                        "0.034329, 0.038582, 0.048015, 0.076595, 0.16615, 0.41464, 1.0786", \
                        "0.057089, 0.063590, 0.077594, 0.10563, 0.17726, 0.41465, 1.0786", \
                        "0.10020, 0.11021, 0.13192, 0.17338, 0.24872, 0.43819, 1.0784", \
                        "0.18414, 0.20053, 0.23435, 0.29804, 0.41009, 0.60244, 1.1199");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0086081, 0.0097050, 0.012604, 0.020282, 0.040657, 0.093361, 0.21662", \
                        "0.0084832, 0.0095933, 0.012541, 0.020229, 0.040630, 0.093358, 0.21665", \
                        "0.0083610, 0.0094630, 0.012391, 0.020130, 0.040573, 0.093350, 0.21671", \
                        "0.0082640, 0.0093640, 0.012275, 0.019996, 0.040481, 0.093335, 0.21687", \
                        "0.0082012, 0.0092869, 0.012181, 0.019880, 0.040350, 0.093337, 0.21730", \
                        "0.0081592, 0.0092429, 0.012125, 0.019800, 0.040232, 0.093394, 0.21830", \
                        "0.0081233, 0.0092043, 0.012079, 0.019739, 0.040155, 0.093625, 0.22050");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0011028, 0.000041795, -0.0028121, -0.010433, -0.030782, -0.085102, -0.23023", \
                        "0.0010434, -0.000015325, -0.0028723, -0.010478, -0.030822, -0.085183, -0.23027", \
                        "0.00097592, -0.000088413, -0.0029218, -0.010526, -0.030861, -0.085192, -0.23031", \
                        "0.00087090, -0.00017801, -0.0029963, -0.010578, -0.030897, -0.085210, -0.23033", \
                        "0.00073647, -0.00030536, -0.0031050, -0.010656, -0.030942, -0.085245, -0.23035", \
                        "0.00062347, -0.00042452, -0.0032283, -0.010762, -0.031009, -0.085278, -0.23037", \
                        "0.00058838, -0.00047192, -0.0033005, -0.010860, -0.031103, -0.085337, -0.23039");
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
                    values ("0.14272, 0.16951, 0.24002, 0.42615, 0.92085, 2.2404, 5.7632", \
                        "0.14715, 0.17415, 0.24518, 0.43216, 0.92753, 2.2474, 5.7704", \
                        "0.16112, 0.18800, 0.25910, 0.44677, 0.94315, 2.2637, 5.7871", \
                        "0.19622, 0.22281, 0.29341, 0.48090, 0.97810, 2.2997, 5.8237", \
                        "0.27368, 0.30014, 0.37033, 0.55708, 1.0540, 2.3766, 5.9017", \
                        "0.43421, 0.46666, 0.54429, 0.73124, 1.2275, 2.5500, 6.0761", \
                        "0.73833, 0.78632, 0.89455, 1.1239, 1.6286, 2.9512, 6.4776");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025011, 0.029143, 0.039747, 0.067012, 0.13839, 0.32780, 0.83276", \
                        "0.030773, 0.034874, 0.045455, 0.072720, 0.14410, 0.33349, 0.83843", \
                        "0.044539, 0.048471, 0.058900, 0.086113, 0.15748, 0.34687, 0.85180", \
                        "0.069804, 0.075836, 0.089346, 0.11737, 0.18862, 0.37795, 0.88284", \
                        "0.10832, 0.11807, 0.13986, 0.18281, 0.26092, 0.44993, 0.95459", \
                        "0.16360, 0.17988, 0.21585, 0.28599, 0.40862, 0.61672, 1.1206", \
                        "0.23167, 0.25967, 0.32115, 0.43901, 0.64030, 0.96423, 1.5050");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12268, 0.15702, 0.24829, 0.49178, 1.1419, 2.8774, 7.5119", \
                        "0.12270, 0.15699, 0.24823, 0.49178, 1.1418, 2.8774, 7.5119", \
                        "0.12267, 0.15700, 0.24838, 0.49185, 1.1418, 2.8774, 7.5119", \
                        "0.12257, 0.15697, 0.24834, 0.49188, 1.1418, 2.8774, 7.5119", \
                        "0.12595, 0.15857, 0.24847, 0.49186, 1.1418, 2.8774, 7.5119", \
                        "0.15845, 0.18754, 0.26664, 0.49490, 1.1419, 2.8774, 7.5120", \
                        "0.24001, 0.27356, 0.35644, 0.55789, 1.1524, 2.8775, 7.5120");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020804, 0.025684, 0.038651, 0.073286, 0.16614, 0.41462, 1.0785", \
                        "0.020508, 0.025491, 0.038554, 0.073270, 0.16615, 0.41462, 1.0785", \
                        "0.022460, 0.026659, 0.038661, 0.073201, 0.16615, 0.41470, 1.0786", \
                        "0.034329, 0.038582, 0.048015, 0.076595, 0.16615, 0.41464, 1.0786", \
                        "0.057089, 0.063590, 0.077594, 0.10563, 0.17726, 0.41465, 1.0786", \
                        "0.10020, 0.11021, 0.13192, 0.17338, 0.24872, 0.43819, 1.0784", \
                        "0.18414, 0.20053, 0.23435, 0.29804, 0.41009, 0.60244, 1.1199");
                }
            }
        }
    }
}
