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
            capacitance : 0.0045232;
            rise_capacitance : 0.0045201;
            fall_capacitance : 0.0045263;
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
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.034414;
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
                    values ("0.13664, 0.16468, 0.23679, 0.42428, 0.91951, 2.2392, 5.7621", \
                        "0.14195, 0.16986, 0.24204, 0.42981, 0.92528, 2.2451, 5.7680", \
                        "0.15365, 0.18143, 0.25375, 0.44219, 0.93845, 2.2586, 5.7817", \
                        "0.17919, 0.20682, 0.27896, 0.46777, 0.96501, 2.2860, 5.8094", \
                        "0.22635, 0.25385, 0.32564, 0.51430, 1.0122, 2.3341, 5.8582", \
                        "0.31291, 0.34042, 0.41212, 0.60062, 1.0984, 2.4212, 5.9463", \
                        "0.48736, 0.51496, 0.58619, 0.77404, 1.2717, 2.5947, 6.1208");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.41598, 0.42694, 0.45010, 0.49470, 0.58266, 0.77968, 1.2851", \
                        "0.41519, 0.42617, 0.44926, 0.49393, 0.58192, 0.77898, 1.2843", \
                        "0.42443, 0.43537, 0.45843, 0.50302, 0.59101, 0.78812, 1.2936", \
                        "0.45786, 0.46872, 0.49172, 0.53628, 0.62429, 0.82140, 1.3268", \
                        "0.54285, 0.55377, 0.57670, 0.62125, 0.70922, 0.90629, 1.4118", \
                        "0.71504, 0.72599, 0.74893, 0.79340, 0.88134, 1.0784, 1.5839", \
                        "1.0256, 1.0365, 1.0596, 1.1044, 1.1928, 1.3904, 1.8958");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10570, 0.13966, 0.23062, 0.47380, 1.1235, 2.8591, 7.4936", \
                        "0.10562, 0.13972, 0.23061, 0.47377, 1.1235, 2.8591, 7.4935", \
                        "0.10581, 0.13975, 0.23069, 0.47379, 1.1235, 2.8591, 7.4936", \
                        "0.10576, 0.13973, 0.23055, 0.47382, 1.1236, 2.8591, 7.4936", \
                        "0.10654, 0.14017, 0.23079, 0.47380, 1.1235, 2.8591, 7.4936", \
                        "0.10862, 0.14197, 0.23190, 0.47449, 1.1235, 2.8591, 7.4936", \
                        "0.11383, 0.14524, 0.23348, 0.47508, 1.1244, 2.8592, 7.4937");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050202, 0.056361, 0.071222, 0.10578, 0.19098, 0.42453, 1.0805", \
                        "0.050214, 0.056408, 0.071149, 0.10581, 0.19102, 0.42461, 1.0805", \
                        "0.050205, 0.056426, 0.071301, 0.10581, 0.19104, 0.42463, 1.0805", \
                        "0.050214, 0.056366, 0.071278, 0.10589, 0.19099, 0.42464, 1.0805", \
                        "0.050103, 0.056448, 0.071183, 0.10589, 0.19098, 0.42464, 1.0805", \
                        "0.050160, 0.056365, 0.071358, 0.10591, 0.19106, 0.42453, 1.0805", \
                        "0.050538, 0.056894, 0.071752, 0.10655, 0.19206, 0.42528, 1.0806");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020897, 0.022047, 0.025016, 0.032723, 0.053136, 0.10591, 0.22933", \
                        "0.020819, 0.021966, 0.024924, 0.032652, 0.053080, 0.10587, 0.22931", \
                        "0.020715, 0.021846, 0.024809, 0.032565, 0.053025, 0.10585, 0.22939", \
                        "0.020777, 0.021901, 0.024866, 0.032653, 0.053134, 0.10603, 0.22981", \
                        "0.021786, 0.022901, 0.025854, 0.033622, 0.054136, 0.10721, 0.23156", \
                        "0.024839, 0.025955, 0.028887, 0.036636, 0.057155, 0.11054, 0.23641", \
                        "0.032704, 0.033793, 0.036692, 0.044395, 0.064884, 0.11877, 0.24791");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034923, 0.033975, 0.031342, 0.023982, 0.0037754, -0.050558, -0.19569", \
                        "0.033950, 0.033000, 0.030372, 0.023008, 0.0028036, -0.051519, -0.19669", \
                        "0.033087, 0.032107, 0.029468, 0.022112, 0.0018820, -0.052427, -0.19753", \
                        "0.032422, 0.031463, 0.028813, 0.021456, 0.0012205, -0.053087, -0.19821", \
                        "0.032058, 0.031098, 0.028449, 0.021062, 0.00084150, -0.053457, -0.19859", \
                        "0.032397, 0.031439, 0.028776, 0.021375, 0.0011605, -0.053143, -0.19827", \
                        "0.033409, 0.032437, 0.029776, 0.022379, 0.0021665, -0.052137, -0.19727");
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
                    values ("0.13664, 0.16468, 0.23679, 0.42428, 0.91951, 2.2392, 5.7621", \
                        "0.14195, 0.16986, 0.24204, 0.42981, 0.92528, 2.2451, 5.7680", \
                        "0.15365, 0.18143, 0.25375, 0.44219, 0.93845, 2.2586, 5.7817", \
                        "0.17919, 0.20682, 0.27896, 0.46777, 0.96501, 2.2860, 5.8094", \
                        "0.22635, 0.25385, 0.32564, 0.51430, 1.0122, 2.3341, 5.8582", \
                        "0.31291, 0.34042, 0.41212, 0.60062, 1.0984, 2.4212, 5.9463", \
                        "0.48736, 0.51496, 0.58619, 0.77404, 1.2717, 2.5947, 6.1208");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.41598, 0.42694, 0.45010, 0.49470, 0.58266, 0.77968, 1.2851", \
                        "0.41519, 0.42617, 0.44926, 0.49393, 0.58192, 0.77898, 1.2843", \
                        "0.42443, 0.43537, 0.45843, 0.50302, 0.59101, 0.78812, 1.2936", \
                        "0.45786, 0.46872, 0.49172, 0.53628, 0.62429, 0.82140, 1.3268", \
                        "0.54285, 0.55377, 0.57670, 0.62125, 0.70922, 0.90629, 1.4118", \
                        "0.71504, 0.72599, 0.74893, 0.79340, 0.88134, 1.0784, 1.5839", \
                        "1.0256, 1.0365, 1.0596, 1.1044, 1.1928, 1.3904, 1.8958");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10570, 0.13966, 0.23062, 0.47380, 1.1235, 2.8591, 7.4936", \
                        "0.10562, 0.13972, 0.23061, 0.47377, 1.1235, 2.8591, 7.4935", \
                        "0.10581, 0.13975, 0.23069, 0.47379, 1.1235, 2.8591, 7.4936", \
                        "0.10576, 0.13973, 0.23055, 0.47382, 1.1236, 2.8591, 7.4936", \
                        "0.10654, 0.14017, 0.23079, 0.47380, 1.1235, 2.8591, 7.4936", \
                        "0.10862, 0.14197, 0.23190, 0.47449, 1.1235, 2.8591, 7.4936", \
                        "0.11383, 0.14524, 0.23348, 0.47508, 1.1244, 2.8592, 7.4937");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050202, 0.056361, 0.071222, 0.10578, 0.19098, 0.42453, 1.0805", \
                        "0.050214, 0.056408, 0.071149, 0.10581, 0.19102, 0.42461, 1.0805", \
                        "0.050205, 0.056426, 0.071301, 0.10581, 0.19104, 0.42463, 1.0805", \
                        "0.050214, 0.056366, 0.071278, 0.10589, 0.19099, 0.42464, 1.0805", \
                        "0.050103, 0.056448, 0.071183, 0.10589, 0.19098, 0.42464, 1.0805", \
                        "0.050160, 0.056365, 0.071358, 0.10591, 0.19106, 0.42453, 1.0805", \
                        "0.050538, 0.056894, 0.071752, 0.10655, 0.19206, 0.42528, 1.0806");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12792, 0.15488, 0.22558, 0.41179, 0.90653, 2.2260, 5.7489", \
                        "0.13229, 0.15948, 0.23070, 0.41782, 0.91322, 2.2331, 5.7561", \
                        "0.14645, 0.17343, 0.24465, 0.43243, 0.92885, 2.2494, 5.7728", \
                        "0.18179, 0.20842, 0.27908, 0.46660, 0.96381, 2.2855, 5.8094", \
                        "0.25934, 0.28585, 0.35613, 0.54290, 1.0398, 2.3623, 5.8873", \
                        "0.41569, 0.44965, 0.52943, 0.71711, 1.2134, 2.5358, 6.0619", \
                        "0.71006, 0.76143, 0.87452, 1.1083, 1.6146, 2.9370, 6.4634");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022702, 0.026911, 0.037608, 0.064939, 0.13634, 0.32574, 0.83073", \
                        "0.028491, 0.032659, 0.043325, 0.070648, 0.14205, 0.33146, 0.83639", \
                        "0.042220, 0.046335, 0.056790, 0.084043, 0.15544, 0.34481, 0.84976", \
                        "0.066212, 0.072666, 0.086833, 0.11532, 0.18658, 0.37591, 0.88083", \
                        "0.10250, 0.11297, 0.13585, 0.18000, 0.25888, 0.44791, 0.95261", \
                        "0.15394, 0.17144, 0.20929, 0.28151, 0.40577, 0.61470, 1.1185", \
                        "0.21500, 0.24524, 0.31003, 0.43153, 0.63559, 0.96137, 1.5030");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10423, 0.13861, 0.22988, 0.47342, 1.1235, 2.8591, 7.4935", \
                        "0.10430, 0.13858, 0.23000, 0.47352, 1.1235, 2.8590, 7.4935", \
                        "0.10427, 0.13863, 0.23000, 0.47342, 1.1235, 2.8591, 7.4936", \
                        "0.10436, 0.13860, 0.23002, 0.47354, 1.1235, 2.8591, 7.4935", \
                        "0.10866, 0.14098, 0.22996, 0.47349, 1.1235, 2.8591, 7.4936", \
                        "0.14155, 0.17213, 0.25068, 0.47727, 1.1236, 2.8591, 7.4935", \
                        "0.22042, 0.25568, 0.34048, 0.54248, 1.1349, 2.8591, 7.4936");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018165, 0.023071, 0.036058, 0.070700, 0.16356, 0.41200, 1.0757", \
                        "0.017823, 0.022820, 0.035949, 0.070673, 0.16354, 0.41202, 1.0758", \
                        "0.020235, 0.024415, 0.036241, 0.070597, 0.16357, 0.41207, 1.0760", \
                        "0.031814, 0.036286, 0.046172, 0.074285, 0.16355, 0.41206, 1.0758", \
                        "0.053360, 0.060188, 0.074973, 0.10386, 0.17505, 0.41210, 1.0759", \
                        "0.094460, 0.10536, 0.12805, 0.17092, 0.24708, 0.43596, 1.0759", \
                        "0.17436, 0.19171, 0.22854, 0.29428, 0.40750, 0.60073, 1.1177");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0079211, 0.0090317, 0.011936, 0.019617, 0.039991, 0.092774, 0.21627", \
                        "0.0077967, 0.0089144, 0.011850, 0.019561, 0.039967, 0.092772, 0.21631", \
                        "0.0076787, 0.0087807, 0.011724, 0.019473, 0.039915, 0.092762, 0.21637", \
                        "0.0075960, 0.0086978, 0.011605, 0.019332, 0.039818, 0.092750, 0.21653", \
                        "0.0075374, 0.0086285, 0.011519, 0.019215, 0.039690, 0.092745, 0.21695", \
                        "0.0075023, 0.0085841, 0.011466, 0.019143, 0.039575, 0.092801, 0.21794", \
                        "0.0074624, 0.0085429, 0.011422, 0.019083, 0.039500, 0.093018, 0.22012");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00061730, -0.00044760, -0.0032969, -0.010918, -0.031260, -0.085596, -0.23071", \
                        "0.00056285, -0.00051038, -0.0033486, -0.010963, -0.031307, -0.085666, -0.23076", \
                        "0.00048628, -0.00056595, -0.0034075, -0.011011, -0.031347, -0.085677, -0.23079", \
                        "0.00037323, -0.00066968, -0.0034885, -0.011064, -0.031382, -0.085706, -0.23083", \
                        "0.00024068, -0.00079838, -0.0035940, -0.011141, -0.031429, -0.085728, -0.23083", \
                        "0.00013373, -0.00091417, -0.0037163, -0.011247, -0.031493, -0.085762, -0.23085", \
                        "0.00010641, -0.00095346, -0.0037823, -0.011343, -0.031586, -0.085820, -0.23088");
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
                    values ("0.12792, 0.15488, 0.22558, 0.41179, 0.90653, 2.2260, 5.7489", \
                        "0.13229, 0.15948, 0.23070, 0.41782, 0.91322, 2.2331, 5.7561", \
                        "0.14645, 0.17343, 0.24465, 0.43243, 0.92885, 2.2494, 5.7728", \
                        "0.18179, 0.20842, 0.27908, 0.46660, 0.96381, 2.2855, 5.8094", \
                        "0.25934, 0.28585, 0.35613, 0.54290, 1.0398, 2.3623, 5.8873", \
                        "0.41569, 0.44965, 0.52943, 0.71711, 1.2134, 2.5358, 6.0619", \
                        "0.71006, 0.76143, 0.87452, 1.1083, 1.6146, 2.9370, 6.4634");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022702, 0.026911, 0.037608, 0.064939, 0.13634, 0.32574, 0.83073", \
                        "0.028491, 0.032659, 0.043325, 0.070648, 0.14205, 0.33146, 0.83639", \
                        "0.042220, 0.046335, 0.056790, 0.084043, 0.15544, 0.34481, 0.84976", \
                        "0.066212, 0.072666, 0.086833, 0.11532, 0.18658, 0.37591, 0.88083", \
                        "0.10250, 0.11297, 0.13585, 0.18000, 0.25888, 0.44791, 0.95261", \
                        "0.15394, 0.17144, 0.20929, 0.28151, 0.40577, 0.61470, 1.1185", \
                        "0.21500, 0.24524, 0.31003, 0.43153, 0.63559, 0.96137, 1.5030");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10423, 0.13861, 0.22988, 0.47342, 1.1235, 2.8591, 7.4935", \
                        "0.10430, 0.13858, 0.23000, 0.47352, 1.1235, 2.8590, 7.4935", \
                        "0.10427, 0.13863, 0.23000, 0.47342, 1.1235, 2.8591, 7.4936", \
                        "0.10436, 0.13860, 0.23002, 0.47354, 1.1235, 2.8591, 7.4935", \
                        "0.10866, 0.14098, 0.22996, 0.47349, 1.1235, 2.8591, 7.4936", \
                        "0.14155, 0.17213, 0.25068, 0.47727, 1.1236, 2.8591, 7.4935", \
                        "0.22042, 0.25568, 0.34048, 0.54248, 1.1349, 2.8591, 7.4936");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018165, 0.023071, 0.036058, 0.070700, 0.16356, 0.41200, 1.0757", \
                        "0.017823, 0.022820, 0.035949, 0.070673, 0.16354, 0.41202, 1.0758", \
                        "0.020235, 0.024415, 0.036241, 0.070597, 0.16357, 0.41207, 1.0760", \
                        "0.031814, 0.036286, 0.046172, 0.074285, 0.16355, 0.41206, 1.0758", \
                        "0.053360, 0.060188, 0.074973, 0.10386, 0.17505, 0.41210, 1.0759", \
                        "0.094460, 0.10536, 0.12805, 0.17092, 0.24708, 0.43596, 1.0759", \
                        "0.17436, 0.19171, 0.22854, 0.29428, 0.40750, 0.60073, 1.1177");
                }
            }
        }
    }
}
