/* gatelabs standard cells at ss_027C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_027C_1v60_vddl1v40") {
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
    operating_conditions ("ss_027C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v40";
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
        cell_leakage_power : 0.015077;
        leakage_power () {
            value : 0.013772;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.013772;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.015992;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.016774;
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
            capacitance : 0.0044171;
            rise_capacitance : 0.0044154;
            fall_capacitance : 0.0044189;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020540;
            rise_capacitance : 0.0020499;
            fall_capacitance : 0.0020580;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.034412;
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
                    values ("0.14649, 0.17463, 0.24724, 0.43547, 0.93122, 2.2512, 5.7742", \
                        "0.15284, 0.18096, 0.25352, 0.44185, 0.93773, 2.2577, 5.7807", \
                        "0.16732, 0.19522, 0.26758, 0.45620, 0.95264, 2.2730, 5.7961", \
                        "0.20112, 0.22877, 0.30092, 0.48982, 0.98719, 2.3083, 5.8318", \
                        "0.27211, 0.29960, 0.37139, 0.56004, 1.0580, 2.3801, 5.9044", \
                        "0.41443, 0.44195, 0.51355, 0.70166, 1.1995, 2.5225, 6.0477", \
                        "0.71705, 0.74457, 0.81570, 1.0033, 1.5007, 2.8238, 6.3501");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.48768, 0.49882, 0.52211, 0.56712, 0.65555, 0.85296, 1.3584", \
                        "0.48898, 0.50015, 0.52348, 0.56850, 0.65698, 0.85441, 1.3598", \
                        "0.49989, 0.51100, 0.53434, 0.57929, 0.66781, 0.86523, 1.3707", \
                        "0.53620, 0.54726, 0.57049, 0.61544, 0.70393, 0.90137, 1.4068", \
                        "0.62979, 0.64088, 0.66402, 0.70894, 0.79739, 0.99476, 1.5002", \
                        "0.85087, 0.86193, 0.88510, 0.93001, 1.0184, 1.2158, 1.7212", \
                        "1.3011, 1.3122, 1.3353, 1.3802, 1.4687, 1.6660, 2.1713");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10643, 0.14024, 0.23083, 0.47400, 1.1237, 2.8592, 7.4937", \
                        "0.10642, 0.14015, 0.23098, 0.47396, 1.1236, 2.8592, 7.4937", \
                        "0.10640, 0.14027, 0.23103, 0.47402, 1.1237, 2.8592, 7.4937", \
                        "0.10655, 0.14025, 0.23107, 0.47398, 1.1237, 2.8592, 7.4937", \
                        "0.10671, 0.14052, 0.23121, 0.47411, 1.1236, 2.8592, 7.4937", \
                        "0.10913, 0.14235, 0.23220, 0.47429, 1.1236, 2.8593, 7.4937", \
                        "0.11474, 0.14607, 0.23387, 0.47509, 1.1242, 2.8593, 7.4938");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050782, 0.056926, 0.071890, 0.10654, 0.19174, 0.42497, 1.0806", \
                        "0.050649, 0.056958, 0.071882, 0.10654, 0.19172, 0.42507, 1.0806", \
                        "0.050708, 0.057126, 0.071943, 0.10658, 0.19175, 0.42502, 1.0806", \
                        "0.050731, 0.057011, 0.071860, 0.10661, 0.19177, 0.42506, 1.0806", \
                        "0.050807, 0.056966, 0.072007, 0.10662, 0.19180, 0.42502, 1.0805", \
                        "0.050665, 0.057115, 0.071924, 0.10663, 0.19180, 0.42506, 1.0806", \
                        "0.050718, 0.056983, 0.072007, 0.10667, 0.19177, 0.42497, 1.0806");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021390, 0.022541, 0.025522, 0.033264, 0.053703, 0.10647, 0.22980", \
                        "0.021337, 0.022489, 0.025469, 0.033219, 0.053643, 0.10643, 0.22979", \
                        "0.021321, 0.022470, 0.025441, 0.033183, 0.053663, 0.10647, 0.22988", \
                        "0.021529, 0.022654, 0.025614, 0.033400, 0.053890, 0.10677, 0.23038", \
                        "0.022884, 0.024001, 0.026957, 0.034719, 0.055239, 0.10825, 0.23229", \
                        "0.026620, 0.027733, 0.030650, 0.038384, 0.058911, 0.11220, 0.23739", \
                        "0.035925, 0.037000, 0.039892, 0.047582, 0.068077, 0.12179, 0.24961");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032881, 0.031922, 0.029301, 0.021958, 0.0017404, -0.052571, -0.19773", \
                        "0.032197, 0.031244, 0.028630, 0.021269, 0.0010620, -0.053251, -0.19840", \
                        "0.031430, 0.030492, 0.027854, 0.020493, 0.00027761, -0.054018, -0.19916", \
                        "0.030852, 0.029887, 0.027237, 0.019879, -0.00032787, -0.054617, -0.19977", \
                        "0.030418, 0.029456, 0.026814, 0.019435, -0.00077374, -0.055084, -0.20022", \
                        "0.030401, 0.029430, 0.026782, 0.019393, -0.00081378, -0.055117, -0.20026", \
                        "0.031579, 0.030608, 0.027954, 0.020559, 0.00036028, -0.053939, -0.19908");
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
                    values ("0.14649, 0.17463, 0.24724, 0.43547, 0.93122, 2.2512, 5.7742", \
                        "0.15284, 0.18096, 0.25352, 0.44185, 0.93773, 2.2577, 5.7807", \
                        "0.16732, 0.19522, 0.26758, 0.45620, 0.95264, 2.2730, 5.7961", \
                        "0.20112, 0.22877, 0.30092, 0.48982, 0.98719, 2.3083, 5.8318", \
                        "0.27211, 0.29960, 0.37139, 0.56004, 1.0580, 2.3801, 5.9044", \
                        "0.41443, 0.44195, 0.51355, 0.70166, 1.1995, 2.5225, 6.0477", \
                        "0.71705, 0.74457, 0.81570, 1.0033, 1.5007, 2.8238, 6.3501");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.48768, 0.49882, 0.52211, 0.56712, 0.65555, 0.85296, 1.3584", \
                        "0.48898, 0.50015, 0.52348, 0.56850, 0.65698, 0.85441, 1.3598", \
                        "0.49989, 0.51100, 0.53434, 0.57929, 0.66781, 0.86523, 1.3707", \
                        "0.53620, 0.54726, 0.57049, 0.61544, 0.70393, 0.90137, 1.4068", \
                        "0.62979, 0.64088, 0.66402, 0.70894, 0.79739, 0.99476, 1.5002", \
                        "0.85087, 0.86193, 0.88510, 0.93001, 1.0184, 1.2158, 1.7212", \
                        "1.3011, 1.3122, 1.3353, 1.3802, 1.4687, 1.6660, 2.1713");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10643, 0.14024, 0.23083, 0.47400, 1.1237, 2.8592, 7.4937", \
                        "0.10642, 0.14015, 0.23098, 0.47396, 1.1236, 2.8592, 7.4937", \
                        "0.10640, 0.14027, 0.23103, 0.47402, 1.1237, 2.8592, 7.4937", \
                        "0.10655, 0.14025, 0.23107, 0.47398, 1.1237, 2.8592, 7.4937", \
                        "0.10671, 0.14052, 0.23121, 0.47411, 1.1236, 2.8592, 7.4937", \
                        "0.10913, 0.14235, 0.23220, 0.47429, 1.1236, 2.8593, 7.4937", \
                        "0.11474, 0.14607, 0.23387, 0.47509, 1.1242, 2.8593, 7.4938");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050782, 0.056926, 0.071890, 0.10654, 0.19174, 0.42497, 1.0806", \
                        "0.050649, 0.056958, 0.071882, 0.10654, 0.19172, 0.42507, 1.0806", \
                        "0.050708, 0.057126, 0.071943, 0.10658, 0.19175, 0.42502, 1.0806", \
                        "0.050731, 0.057011, 0.071860, 0.10661, 0.19177, 0.42506, 1.0806", \
                        "0.050807, 0.056966, 0.072007, 0.10662, 0.19180, 0.42502, 1.0805", \
                        "0.050665, 0.057115, 0.071924, 0.10663, 0.19180, 0.42506, 1.0806", \
                        "0.050718, 0.056983, 0.072007, 0.10667, 0.19177, 0.42497, 1.0806");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12811, 0.15505, 0.22577, 0.41198, 0.90672, 2.2262, 5.7491", \
                        "0.13246, 0.15966, 0.23088, 0.41800, 0.91341, 2.2333, 5.7563", \
                        "0.14663, 0.17361, 0.24482, 0.43261, 0.92905, 2.2496, 5.7729", \
                        "0.18194, 0.20854, 0.27924, 0.46677, 0.96398, 2.2856, 5.8096", \
                        "0.25944, 0.28596, 0.35623, 0.54302, 1.0399, 2.3625, 5.8875", \
                        "0.41575, 0.44972, 0.52950, 0.71721, 1.2135, 2.5359, 6.0620", \
                        "0.71009, 0.76147, 0.87456, 1.1083, 1.6147, 2.9371, 6.4635");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022690, 0.026904, 0.037605, 0.064939, 0.13633, 0.32576, 0.83070", \
                        "0.028480, 0.032650, 0.043321, 0.070647, 0.14205, 0.33146, 0.83640", \
                        "0.042219, 0.046329, 0.056786, 0.084039, 0.15544, 0.34482, 0.84976", \
                        "0.066207, 0.072659, 0.086841, 0.11531, 0.18658, 0.37593, 0.88083", \
                        "0.10250, 0.11298, 0.13585, 0.18000, 0.25888, 0.44792, 0.95262", \
                        "0.15394, 0.17144, 0.20929, 0.28151, 0.40576, 0.61470, 1.1185", \
                        "0.21501, 0.24524, 0.31003, 0.43154, 0.63559, 0.96137, 1.5030");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10442, 0.13873, 0.22996, 0.47351, 1.1237, 2.8592, 7.4937", \
                        "0.10437, 0.13869, 0.23009, 0.47365, 1.1237, 2.8592, 7.4937", \
                        "0.10439, 0.13868, 0.23015, 0.47351, 1.1236, 2.8592, 7.4937", \
                        "0.10448, 0.13872, 0.23017, 0.47367, 1.1236, 2.8592, 7.4937", \
                        "0.10876, 0.14108, 0.23027, 0.47355, 1.1237, 2.8592, 7.4938", \
                        "0.14160, 0.17219, 0.25077, 0.47737, 1.1237, 2.8593, 7.4937", \
                        "0.22041, 0.25570, 0.34054, 0.54258, 1.1350, 2.8592, 7.4938");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018164, 0.023089, 0.036059, 0.070718, 0.16357, 0.41202, 1.0758", \
                        "0.017832, 0.022823, 0.035965, 0.070689, 0.16357, 0.41202, 1.0758", \
                        "0.020266, 0.024442, 0.036261, 0.070617, 0.16358, 0.41212, 1.0760", \
                        "0.031870, 0.036320, 0.046240, 0.074301, 0.16356, 0.41212, 1.0758", \
                        "0.053408, 0.060218, 0.075007, 0.10387, 0.17506, 0.41206, 1.0758", \
                        "0.094520, 0.10541, 0.12808, 0.17094, 0.24710, 0.43594, 1.0759", \
                        "0.17443, 0.19176, 0.22858, 0.29431, 0.40751, 0.60073, 1.1177");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0079448, 0.0090552, 0.011959, 0.019641, 0.040015, 0.092797, 0.21629", \
                        "0.0078194, 0.0089376, 0.011873, 0.019585, 0.039990, 0.092795, 0.21632", \
                        "0.0077018, 0.0088042, 0.011754, 0.019488, 0.039936, 0.092785, 0.21639", \
                        "0.0076192, 0.0087210, 0.011628, 0.019359, 0.039842, 0.092771, 0.21656", \
                        "0.0075608, 0.0086518, 0.011546, 0.019239, 0.039714, 0.092768, 0.21697", \
                        "0.0075257, 0.0086075, 0.011489, 0.019166, 0.039599, 0.092824, 0.21796", \
                        "0.0074858, 0.0085663, 0.011446, 0.019107, 0.039524, 0.093041, 0.22014");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00059393, -0.00047092, -0.0033203, -0.010941, -0.031287, -0.085616, -0.23074", \
                        "0.00053893, -0.00053426, -0.0033721, -0.010987, -0.031331, -0.085690, -0.23078", \
                        "0.00046255, -0.00058965, -0.0034311, -0.011035, -0.031370, -0.085701, -0.23082", \
                        "0.00034960, -0.00069326, -0.0035068, -0.011087, -0.031406, -0.085744, -0.23086", \
                        "0.00021724, -0.00082187, -0.0036195, -0.011164, -0.031452, -0.085751, -0.23085", \
                        "0.00011046, -0.00093743, -0.0037392, -0.011271, -0.031516, -0.085786, -0.23087", \
                        "0.000083211, -0.00097643, -0.0038054, -0.011366, -0.031609, -0.085843, -0.23090");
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
                    values ("0.12811, 0.15505, 0.22577, 0.41198, 0.90672, 2.2262, 5.7491", \
                        "0.13246, 0.15966, 0.23088, 0.41800, 0.91341, 2.2333, 5.7563", \
                        "0.14663, 0.17361, 0.24482, 0.43261, 0.92905, 2.2496, 5.7729", \
                        "0.18194, 0.20854, 0.27924, 0.46677, 0.96398, 2.2856, 5.8096", \
                        "0.25944, 0.28596, 0.35623, 0.54302, 1.0399, 2.3625, 5.8875", \
                        "0.41575, 0.44972, 0.52950, 0.71721, 1.2135, 2.5359, 6.0620", \
                        "0.71009, 0.76147, 0.87456, 1.1083, 1.6147, 2.9371, 6.4635");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022690, 0.026904, 0.037605, 0.064939, 0.13633, 0.32576, 0.83070", \
                        "0.028480, 0.032650, 0.043321, 0.070647, 0.14205, 0.33146, 0.83640", \
                        "0.042219, 0.046329, 0.056786, 0.084039, 0.15544, 0.34482, 0.84976", \
                        "0.066207, 0.072659, 0.086841, 0.11531, 0.18658, 0.37593, 0.88083", \
                        "0.10250, 0.11298, 0.13585, 0.18000, 0.25888, 0.44792, 0.95262", \
                        "0.15394, 0.17144, 0.20929, 0.28151, 0.40576, 0.61470, 1.1185", \
                        "0.21501, 0.24524, 0.31003, 0.43154, 0.63559, 0.96137, 1.5030");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10442, 0.13873, 0.22996, 0.47351, 1.1237, 2.8592, 7.4937", \
                        "0.10437, 0.13869, 0.23009, 0.47365, 1.1237, 2.8592, 7.4937", \
                        "0.10439, 0.13868, 0.23015, 0.47351, 1.1236, 2.8592, 7.4937", \
                        "0.10448, 0.13872, 0.23017, 0.47367, 1.1236, 2.8592, 7.4937", \
                        "0.10876, 0.14108, 0.23027, 0.47355, 1.1237, 2.8592, 7.4938", \
                        "0.14160, 0.17219, 0.25077, 0.47737, 1.1237, 2.8593, 7.4937", \
                        "0.22041, 0.25570, 0.34054, 0.54258, 1.1350, 2.8592, 7.4938");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018164, 0.023089, 0.036059, 0.070718, 0.16357, 0.41202, 1.0758", \
                        "0.017832, 0.022823, 0.035965, 0.070689, 0.16357, 0.41202, 1.0758", \
                        "0.020266, 0.024442, 0.036261, 0.070617, 0.16358, 0.41212, 1.0760", \
                        "0.031870, 0.036320, 0.046240, 0.074301, 0.16356, 0.41212, 1.0758", \
                        "0.053408, 0.060218, 0.075007, 0.10387, 0.17506, 0.41206, 1.0758", \
                        "0.094520, 0.10541, 0.12808, 0.17094, 0.24710, 0.43594, 1.0759", \
                        "0.17443, 0.19176, 0.22858, 0.29431, 0.40751, 0.60073, 1.1177");
                }
            }
        }
    }
}
