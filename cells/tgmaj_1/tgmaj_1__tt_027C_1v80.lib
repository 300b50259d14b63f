/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__tt_027C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__tgmaj_1") {
        area : 6.2560;
        cell_leakage_power : 0.0090524;
        leakage_power () {
            value : 0.018105;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.018105;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.012293;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.0058120;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.0058121;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.012293;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : 0.000000074940;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : -0.000000024980;
            when : "A&CIN&H";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0041528;
            rise_capacitance : 0.0041525;
            fall_capacitance : 0.0041530;
            max_transition : 0.73075;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0042714;
            rise_capacitance : 0.0042717;
            fall_capacitance : 0.0042712;
            max_transition : 0.73085;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0019628;
            rise_capacitance : 0.0019607;
            fall_capacitance : 0.0019650;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0020243;
            rise_capacitance : 0.0020261;
            fall_capacitance : 0.0020225;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.077808;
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
                    values ("0.015094, 0.019508, 0.032126, 0.067011, 0.16127, 0.41364, 1.0878", \
                        "0.018906, 0.022374, 0.033108, 0.066189, 0.15941, 0.41126, 1.0850", \
                        "0.026767, 0.031562, 0.041923, 0.069026, 0.15725, 0.40668, 1.0796", \
                        "0.037981, 0.044903, 0.060017, 0.090154, 0.16299, 0.40075, 1.0687", \
                        "0.050277, 0.061569, 0.085157, 0.12950, 0.21066, 0.40983, 1.0527", \
                        "0.058769, 0.075231, 0.11251, 0.18320, 0.30315, 0.51305, 1.0629", \
                        "0.063572, 0.082227, 0.13005, 0.23868, 0.42946, 0.73822, 1.2729");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012473, 0.015443, 0.023520, 0.045360, 0.10392, 0.26047, 0.67858", \
                        "0.017169, 0.020008, 0.027591, 0.048934, 0.10720, 0.26362, 0.68171", \
                        "0.024873, 0.029132, 0.038434, 0.058562, 0.11542, 0.27109, 0.68886", \
                        "0.035658, 0.041892, 0.055784, 0.083151, 0.13746, 0.28978, 0.70599", \
                        "0.050475, 0.059849, 0.080056, 0.12061, 0.19450, 0.33958, 0.74844", \
                        "0.068491, 0.083052, 0.11356, 0.17329, 0.28267, 0.47284, 0.86014", \
                        "0.083501, 0.10544, 0.15350, 0.24533, 0.40633, 0.68834, 1.1682");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036496, 0.046742, 0.075715, 0.15704, 0.37456, 0.95625, 2.5094", \
                        "0.046672, 0.055704, 0.082093, 0.15765, 0.37470, 0.95629, 2.5091", \
                        "0.075524, 0.083087, 0.10538, 0.17375, 0.37624, 0.95629, 2.5093", \
                        "0.14825, 0.15448, 0.17216, 0.22938, 0.41080, 0.95776, 2.5091", \
                        "0.30924, 0.31832, 0.33922, 0.38531, 0.53710, 1.0280, 2.5099", \
                        "0.67362, 0.68272, 0.70863, 0.76971, 0.89485, 1.3085, 2.6427", \
                        "1.5210, 1.5281, 1.5488, 1.6163, 1.7810, 2.1193, 3.2571");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013855, 0.017960, 0.029705, 0.061662, 0.14692, 0.37470, 0.98298", \
                        "0.019002, 0.021622, 0.031093, 0.061662, 0.14694, 0.37473, 0.98306", \
                        "0.042505, 0.041436, 0.043529, 0.065925, 0.14694, 0.37471, 0.98309", \
                        "0.10597, 0.10352, 0.099240, 0.097971, 0.15612, 0.37484, 0.98296", \
                        "0.26325, 0.25787, 0.24657, 0.23192, 0.22801, 0.39114, 0.98314", \
                        "0.63112, 0.62517, 0.60981, 0.57522, 0.53422, 0.54121, 1.0074", \
                        "1.4800, 1.4738, 1.4576, 1.4160, 1.3234, 1.2206, 1.3100");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0040357, -0.0053884, -0.0090008, -0.018649, -0.044412, -0.11321, -0.29690", \
                        "-0.0040366, -0.0053900, -0.0090024, -0.018650, -0.044413, -0.11320, -0.29691", \
                        "-0.0040365, -0.0053899, -0.0090027, -0.018651, -0.044413, -0.11321, -0.29691", \
                        "-0.0040371, -0.0053904, -0.0090030, -0.018651, -0.044413, -0.11321, -0.29691", \
                        "-0.0040376, -0.0053905, -0.0090037, -0.018650, -0.044413, -0.11321, -0.29691", \
                        "-0.0040373, -0.0053906, -0.0090032, -0.018651, -0.044413, -0.11321, -0.29691", \
                        "-0.0040379, -0.0053908, -0.0090032, -0.018651, -0.044413, -0.11321, -0.29691");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0024166, 0.0010628, -0.0025499, -0.012197, -0.037959, -0.10675, -0.29045", \
                        "0.0024175, 0.0010640, -0.0025489, -0.012196, -0.037958, -0.10675, -0.29045", \
                        "0.0024174, 0.0010645, -0.0025470, -0.012196, -0.037958, -0.10675, -0.29045", \
                        "0.0024177, 0.0010655, -0.0025480, -0.012195, -0.037958, -0.10675, -0.29045", \
                        "0.0024189, 0.0010649, -0.0025478, -0.012195, -0.037958, -0.10675, -0.29046", \
                        "0.0024177, 0.0010654, -0.0025477, -0.012195, -0.037958, -0.10675, -0.29046", \
                        "0.0024184, 0.0010652, -0.0025483, -0.012196, -0.037958, -0.10675, -0.29045");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN&!H";
                sdf_cond : "CIN == 1'b0 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015094, 0.019507, 0.032122, 0.067011, 0.16127, 0.41364, 1.0878", \
                        "0.018906, 0.022373, 0.033107, 0.066189, 0.15940, 0.41126, 1.0850", \
                        "0.026767, 0.031562, 0.041923, 0.069026, 0.15725, 0.40668, 1.0796", \
                        "0.037979, 0.044903, 0.060017, 0.090154, 0.16299, 0.40075, 1.0687", \
                        "0.050274, 0.061567, 0.085157, 0.12950, 0.21066, 0.40983, 1.0527", \
                        "0.058769, 0.075231, 0.11251, 0.18320, 0.30315, 0.51305, 1.0629", \
                        "0.063572, 0.082227, 0.13005, 0.23868, 0.42946, 0.73822, 1.2729");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012473, 0.015443, 0.023520, 0.045360, 0.10392, 0.26047, 0.67858", \
                        "0.017169, 0.020008, 0.027591, 0.048934, 0.10720, 0.26362, 0.68171", \
                        "0.024873, 0.029132, 0.038434, 0.058562, 0.11542, 0.27109, 0.68886", \
                        "0.035588, 0.041891, 0.055784, 0.083151, 0.13746, 0.28978, 0.70599", \
                        "0.050474, 0.059849, 0.080055, 0.12061, 0.19450, 0.33958, 0.74844", \
                        "0.068491, 0.083051, 0.11356, 0.17329, 0.28267, 0.47284, 0.86014", \
                        "0.083501, 0.10544, 0.15350, 0.24533, 0.40633, 0.68834, 1.1682");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036410, 0.046742, 0.075610, 0.15704, 0.37456, 0.95625, 2.5094", \
                        "0.046672, 0.055704, 0.082093, 0.15764, 0.37470, 0.95629, 2.5091", \
                        "0.075524, 0.083087, 0.10537, 0.17375, 0.37624, 0.95629, 2.5093", \
                        "0.14825, 0.15448, 0.17216, 0.22938, 0.41080, 0.95776, 2.5091", \
                        "0.30924, 0.31832, 0.33922, 0.38531, 0.53710, 1.0280, 2.5099", \
                        "0.67362, 0.68272, 0.70863, 0.76971, 0.89485, 1.3085, 2.6427", \
                        "1.5210, 1.5281, 1.5488, 1.6163, 1.7810, 2.1193, 3.2571");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013855, 0.017960, 0.029705, 0.061662, 0.14692, 0.37470, 0.98298", \
                        "0.019002, 0.021621, 0.031092, 0.061662, 0.14694, 0.37472, 0.98306", \
                        "0.042503, 0.041434, 0.043528, 0.065925, 0.14694, 0.37471, 0.98309", \
                        "0.10591, 0.10352, 0.099233, 0.097970, 0.15612, 0.37484, 0.98296", \
                        "0.26325, 0.25787, 0.24656, 0.23191, 0.22801, 0.39114, 0.98314", \
                        "0.63112, 0.62517, 0.60981, 0.57521, 0.53421, 0.54121, 1.0074", \
                        "1.4800, 1.4738, 1.4576, 1.4160, 1.3234, 1.2206, 1.3100");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "CIN&!H";
                sdf_cond : "CIN == 1'b1 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015060, 0.019508, 0.032126, 0.067011, 0.16127, 0.41364, 1.0878", \
                        "0.018906, 0.022374, 0.033108, 0.066189, 0.15941, 0.41126, 1.0850", \
                        "0.026767, 0.031562, 0.041923, 0.069025, 0.15725, 0.40668, 1.0796", \
                        "0.037981, 0.044903, 0.060017, 0.090154, 0.16299, 0.40075, 1.0687", \
                        "0.050277, 0.061569, 0.085157, 0.12950, 0.21066, 0.40983, 1.0527", \
                        "0.058769, 0.075231, 0.11251, 0.18320, 0.30315, 0.51305, 1.0629", \
                        "0.063572, 0.082227, 0.13005, 0.23868, 0.42946, 0.73822, 1.2729");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012473, 0.015443, 0.023520, 0.045359, 0.10392, 0.26047, 0.67858", \
                        "0.017169, 0.020007, 0.027591, 0.048934, 0.10720, 0.26362, 0.68171", \
                        "0.024872, 0.029131, 0.038434, 0.058562, 0.11542, 0.27108, 0.68886", \
                        "0.035658, 0.041892, 0.055782, 0.083151, 0.13746, 0.28978, 0.70599", \
                        "0.050475, 0.059849, 0.080056, 0.12061, 0.19450, 0.33958, 0.74844", \
                        "0.068491, 0.083052, 0.11356, 0.17329, 0.28267, 0.47284, 0.86014", \
                        "0.083501, 0.10544, 0.15350, 0.24532, 0.40633, 0.68834, 1.1681");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036496, 0.046741, 0.075715, 0.15704, 0.37456, 0.95625, 2.5094", \
                        "0.046671, 0.055702, 0.082092, 0.15765, 0.37470, 0.95629, 2.5091", \
                        "0.075524, 0.083086, 0.10538, 0.17375, 0.37624, 0.95629, 2.5093", \
                        "0.14825, 0.15448, 0.17216, 0.22938, 0.41080, 0.95776, 2.5091", \
                        "0.30923, 0.31832, 0.33922, 0.38523, 0.53710, 1.0280, 2.5099", \
                        "0.67362, 0.68272, 0.70863, 0.76971, 0.89485, 1.3085, 2.6427", \
                        "1.5210, 1.5281, 1.5488, 1.6163, 1.7810, 2.1193, 3.2571");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013855, 0.017960, 0.029705, 0.061662, 0.14692, 0.37470, 0.98298", \
                        "0.019002, 0.021622, 0.031093, 0.061662, 0.14694, 0.37473, 0.98306", \
                        "0.042505, 0.041436, 0.043529, 0.065925, 0.14694, 0.37471, 0.98309", \
                        "0.10597, 0.10352, 0.099240, 0.097971, 0.15612, 0.37484, 0.98296", \
                        "0.26325, 0.25787, 0.24657, 0.23192, 0.22801, 0.39114, 0.98314", \
                        "0.63112, 0.62517, 0.60981, 0.57522, 0.53422, 0.54121, 1.0074", \
                        "1.4800, 1.4738, 1.4576, 1.4160, 1.3234, 1.2206, 1.3100");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014694, 0.019156, 0.031769, 0.066676, 0.16096, 0.41330, 1.0875", \
                        "0.018411, 0.021953, 0.032723, 0.065832, 0.15906, 0.41091, 1.0849", \
                        "0.026108, 0.030881, 0.041439, 0.068636, 0.15690, 0.40639, 1.0791", \
                        "0.036824, 0.044112, 0.059321, 0.089676, 0.16259, 0.40043, 1.0684", \
                        "0.048782, 0.060136, 0.084146, 0.12878, 0.21020, 0.40952, 1.0523", \
                        "0.056912, 0.073364, 0.11091, 0.18205, 0.30250, 0.51257, 1.0624", \
                        "0.061882, 0.080483, 0.12819, 0.23700, 0.42839, 0.73754, 1.2725");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012185, 0.015148, 0.023217, 0.045049, 0.10361, 0.26016, 0.67830", \
                        "0.016882, 0.019730, 0.027302, 0.048637, 0.10689, 0.26330, 0.68139", \
                        "0.024508, 0.028798, 0.038146, 0.058274, 0.11511, 0.27080, 0.68851", \
                        "0.035192, 0.041534, 0.055373, 0.082854, 0.13718, 0.28951, 0.70564", \
                        "0.049840, 0.059319, 0.079614, 0.12025, 0.19421, 0.33928, 0.74817", \
                        "0.067515, 0.082266, 0.11290, 0.17283, 0.28232, 0.47255, 0.85990", \
                        "0.082144, 0.10423, 0.15249, 0.24459, 0.40584, 0.68799, 1.1679");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036408, 0.046681, 0.075616, 0.15702, 0.37457, 0.95626, 2.5093", \
                        "0.046365, 0.055556, 0.081919, 0.15784, 0.37472, 0.95628, 2.5094", \
                        "0.075210, 0.082740, 0.10517, 0.17344, 0.37629, 0.95610, 2.5091", \
                        "0.14778, 0.15408, 0.17185, 0.22895, 0.41069, 0.95773, 2.5094", \
                        "0.30877, 0.31786, 0.33878, 0.38512, 0.53677, 1.0279, 2.5097", \
                        "0.67317, 0.68224, 0.70810, 0.76927, 0.89433, 1.3082, 2.6428", \
                        "1.5206, 1.5276, 1.5483, 1.6158, 1.7805, 2.1191, 3.2568");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013912, 0.017959, 0.029708, 0.061664, 0.14694, 0.37473, 0.98306", \
                        "0.019277, 0.021815, 0.031185, 0.061662, 0.14698, 0.37475, 0.98305", \
                        "0.043066, 0.041971, 0.043785, 0.065983, 0.14695, 0.37478, 0.98298", \
                        "0.10640, 0.10407, 0.099796, 0.098290, 0.15601, 0.37482, 0.98298", \
                        "0.26371, 0.25836, 0.24698, 0.23246, 0.22831, 0.39064, 0.98318", \
                        "0.63156, 0.62561, 0.61025, 0.57568, 0.53477, 0.54144, 1.0069", \
                        "1.4804, 1.4743, 1.4580, 1.4164, 1.3239, 1.2212, 1.3103");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0045300, -0.0058803, -0.0094935, -0.019142, -0.044906, -0.11370, -0.29740", \
                        "-0.0045305, -0.0058829, -0.0094956, -0.019143, -0.044907, -0.11370, -0.29740", \
                        "-0.0045308, -0.0058830, -0.0094968, -0.019144, -0.044906, -0.11370, -0.29740", \
                        "-0.0045318, -0.0058846, -0.0094969, -0.019145, -0.044907, -0.11370, -0.29740", \
                        "-0.0045318, -0.0058843, -0.0094981, -0.019144, -0.044907, -0.11370, -0.29740", \
                        "-0.0045315, -0.0058849, -0.0094975, -0.019144, -0.044907, -0.11370, -0.29740", \
                        "-0.0045321, -0.0058850, -0.0094969, -0.019145, -0.044907, -0.11370, -0.29740");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0029097, 0.0015550, -0.0020576, -0.011705, -0.037465, -0.10626, -0.28996", \
                        "0.0029111, 0.0015570, -0.0020557, -0.011703, -0.037464, -0.10626, -0.28996", \
                        "0.0029113, 0.0015581, -0.0020553, -0.011702, -0.037465, -0.10626, -0.28996", \
                        "0.0029116, 0.0015583, -0.0020546, -0.011702, -0.037464, -0.10626, -0.28996", \
                        "0.0029123, 0.0015582, -0.0020537, -0.011702, -0.037464, -0.10626, -0.28996", \
                        "0.0029107, 0.0015587, -0.0020541, -0.011702, -0.037464, -0.10626, -0.28996", \
                        "0.0029119, 0.0015583, -0.0020540, -0.011702, -0.037464, -0.10626, -0.28996");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&H";
                sdf_cond : "A == 1'b0 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014694, 0.019156, 0.031768, 0.066675, 0.16096, 0.41330, 1.0875", \
                        "0.018411, 0.021953, 0.032723, 0.065831, 0.15906, 0.41091, 1.0849", \
                        "0.026108, 0.030881, 0.041439, 0.068636, 0.15690, 0.40639, 1.0791", \
                        "0.036821, 0.044110, 0.059321, 0.089675, 0.16259, 0.40043, 1.0684", \
                        "0.048782, 0.060136, 0.084146, 0.12878, 0.21020, 0.40952, 1.0523", \
                        "0.056912, 0.073364, 0.11091, 0.18205, 0.30250, 0.51257, 1.0624", \
                        "0.061882, 0.080483, 0.12819, 0.23700, 0.42839, 0.73754, 1.2725");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012185, 0.015148, 0.023217, 0.045049, 0.10361, 0.26016, 0.67830", \
                        "0.016882, 0.019730, 0.027302, 0.048636, 0.10689, 0.26330, 0.68139", \
                        "0.024508, 0.028798, 0.038146, 0.058274, 0.11511, 0.27080, 0.68851", \
                        "0.035192, 0.041533, 0.055373, 0.082854, 0.13718, 0.28951, 0.70564", \
                        "0.049838, 0.059319, 0.079614, 0.12025, 0.19421, 0.33928, 0.74817", \
                        "0.067515, 0.082265, 0.11290, 0.17283, 0.28232, 0.47255, 0.85990", \
                        "0.082144, 0.10423, 0.15249, 0.24459, 0.40584, 0.68799, 1.1679");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036408, 0.046681, 0.075616, 0.15702, 0.37457, 0.95626, 2.5093", \
                        "0.046365, 0.055555, 0.081919, 0.15784, 0.37472, 0.95628, 2.5094", \
                        "0.075210, 0.082740, 0.10516, 0.17344, 0.37629, 0.95610, 2.5091", \
                        "0.14778, 0.15408, 0.17185, 0.22895, 0.41069, 0.95773, 2.5094", \
                        "0.30877, 0.31786, 0.33878, 0.38512, 0.53677, 1.0279, 2.5097", \
                        "0.67317, 0.68224, 0.70810, 0.76927, 0.89433, 1.3082, 2.6428", \
                        "1.5206, 1.5276, 1.5483, 1.6158, 1.7805, 2.1191, 3.2568");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013912, 0.017958, 0.029708, 0.061664, 0.14694, 0.37473, 0.98306", \
                        "0.019276, 0.021814, 0.031184, 0.061661, 0.14698, 0.37475, 0.98305", \
                        "0.043063, 0.041968, 0.043784, 0.065983, 0.14695, 0.37478, 0.98298", \
                        "0.10639, 0.10407, 0.099793, 0.098289, 0.15601, 0.37482, 0.98298", \
                        "0.26371, 0.25836, 0.24698, 0.23246, 0.22831, 0.39064, 0.98318", \
                        "0.63155, 0.62561, 0.61025, 0.57568, 0.53477, 0.54144, 1.0069", \
                        "1.4804, 1.4743, 1.4580, 1.4164, 1.3239, 1.2212, 1.3103");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A&H";
                sdf_cond : "A == 1'b1 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014693, 0.019156, 0.031769, 0.066676, 0.16096, 0.41330, 1.0875", \
                        "0.018411, 0.021953, 0.032723, 0.065832, 0.15906, 0.41091, 1.0849", \
                        "0.026108, 0.030881, 0.041439, 0.068636, 0.15690, 0.40639, 1.0791", \
                        "0.036824, 0.044112, 0.059321, 0.089676, 0.16259, 0.40043, 1.0684", \
                        "0.048781, 0.060136, 0.084145, 0.12878, 0.21019, 0.40952, 1.0523", \
                        "0.056912, 0.073364, 0.11091, 0.18205, 0.30250, 0.51257, 1.0624", \
                        "0.061882, 0.080483, 0.12819, 0.23700, 0.42839, 0.73754, 1.2725");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012184, 0.015147, 0.023216, 0.045049, 0.10361, 0.26016, 0.67830", \
                        "0.016881, 0.019729, 0.027301, 0.048637, 0.10689, 0.26330, 0.68139", \
                        "0.024508, 0.028798, 0.038145, 0.058274, 0.11511, 0.27080, 0.68851", \
                        "0.035191, 0.041534, 0.055372, 0.082853, 0.13718, 0.28951, 0.70564", \
                        "0.049840, 0.059319, 0.079614, 0.12025, 0.19421, 0.33928, 0.74817", \
                        "0.067515, 0.082266, 0.11290, 0.17283, 0.28232, 0.47255, 0.85990", \
                        "0.082144, 0.10423, 0.15249, 0.24458, 0.40584, 0.68799, 1.1679");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036408, 0.046680, 0.075615, 0.15702, 0.37457, 0.95626, 2.5093", \
                        "0.046364, 0.055556, 0.081918, 0.15783, 0.37472, 0.95628, 2.5094", \
                        "0.075209, 0.082739, 0.10517, 0.17344, 0.37629, 0.95610, 2.5091", \
                        "0.14778, 0.15408, 0.17185, 0.22894, 0.41069, 0.95773, 2.5094", \
                        "0.30877, 0.31786, 0.33878, 0.38512, 0.53677, 1.0279, 2.5097", \
                        "0.67317, 0.68224, 0.70810, 0.76927, 0.89433, 1.3082, 2.6428", \
                        "1.5206, 1.5276, 1.5483, 1.6158, 1.7805, 2.1191, 3.2568");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013912, 0.017959, 0.029708, 0.061660, 0.14694, 0.37473, 0.98306", \
                        "0.019277, 0.021815, 0.031185, 0.061662, 0.14698, 0.37474, 0.98305", \
                        "0.043066, 0.041971, 0.043785, 0.065983, 0.14695, 0.37478, 0.98298", \
                        "0.10640, 0.10407, 0.099796, 0.098290, 0.15601, 0.37481, 0.98298", \
                        "0.26371, 0.25836, 0.24698, 0.23246, 0.22831, 0.39064, 0.98318", \
                        "0.63156, 0.62561, 0.61025, 0.57568, 0.53477, 0.54144, 1.0069", \
                        "1.4804, 1.4743, 1.4580, 1.4164, 1.3239, 1.2212, 1.3103");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019742, 0.024710, 0.038007, 0.073475, 0.16809, 0.42060, 1.0946", \
                        "0.026257, 0.030892, 0.043786, 0.078945, 0.17344, 0.42590, 1.0999", \
                        "0.043182, 0.047503, 0.059088, 0.092724, 0.18622, 0.43822, 1.1123", \
                        "0.073495, 0.082064, 0.097995, 0.12889, 0.21820, 0.46788, 1.1407", \
                        "0.12139, 0.13664, 0.16728, 0.21772, 0.30138, 0.54099, 1.2088", \
                        "0.19879, 0.22415, 0.27709, 0.37019, 0.50699, 0.73004, 1.3754", \
                        "0.33380, 0.37217, 0.45557, 0.61229, 0.86399, 1.2077, 1.8032");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014480, 0.017600, 0.025883, 0.047891, 0.10656, 0.26317, 0.68127", \
                        "0.019891, 0.023030, 0.031274, 0.053228, 0.11185, 0.26840, 0.68657", \
                        "0.029170, 0.033955, 0.043888, 0.065846, 0.12425, 0.28066, 0.69875", \
                        "0.040289, 0.048085, 0.064455, 0.094519, 0.15348, 0.30926, 0.72690", \
                        "0.050713, 0.063247, 0.089564, 0.13826, 0.21994, 0.37665, 0.79278", \
                        "0.051333, 0.071511, 0.11347, 0.19133, 0.32278, 0.53192, 0.94772", \
                        "0.016839, 0.048656, 0.11521, 0.23922, 0.44880, 0.78512, 1.3082");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033281, 0.044697, 0.075341, 0.15704, 0.37463, 0.95627, 2.5092", \
                        "0.034892, 0.045489, 0.075385, 0.15703, 0.37474, 0.95610, 2.5091", \
                        "0.043369, 0.052675, 0.079476, 0.15737, 0.37458, 0.95622, 2.5095", \
                        "0.064244, 0.073991, 0.099152, 0.16854, 0.37528, 0.95617, 2.5092", \
                        "0.10037, 0.11515, 0.14690, 0.21559, 0.40006, 0.95679, 2.5094", \
                        "0.15786, 0.18141, 0.23128, 0.32339, 0.50760, 1.0064, 2.5095", \
                        "0.24836, 0.28570, 0.36531, 0.51190, 0.75771, 1.2463, 2.5995");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013302, 0.017769, 0.029704, 0.061642, 0.14693, 0.37477, 0.98297", \
                        "0.014673, 0.018612, 0.029805, 0.061636, 0.14691, 0.37473, 0.98307", \
                        "0.021010, 0.024666, 0.033893, 0.062381, 0.14695, 0.37475, 0.98305", \
                        "0.033465, 0.038573, 0.049668, 0.073599, 0.14865, 0.37482, 0.98292", \
                        "0.055643, 0.063355, 0.079584, 0.11110, 0.17488, 0.37721, 0.98306", \
                        "0.095350, 0.10700, 0.13187, 0.17869, 0.26198, 0.43269, 0.98552", \
                        "0.16694, 0.18579, 0.22510, 0.29736, 0.42185, 0.63422, 1.0959");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0026943, -0.0040470, -0.0076612, -0.017310, -0.043070, -0.11187, -0.29557", \
                        "-0.0026943, -0.0040477, -0.0076607, -0.017308, -0.043070, -0.11186, -0.29556", \
                        "-0.0026944, -0.0040455, -0.0076604, -0.017309, -0.043072, -0.11186, -0.29556", \
                        "-0.0026934, -0.0040473, -0.0076594, -0.017310, -0.043069, -0.11186, -0.29556", \
                        "-0.0026929, -0.0040476, -0.0076605, -0.017307, -0.043071, -0.11186, -0.29556", \
                        "-0.0026929, -0.0040462, -0.0076596, -0.017308, -0.043070, -0.11186, -0.29556", \
                        "-0.0026932, -0.0040467, -0.0076598, -0.017308, -0.043069, -0.11186, -0.29556");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0010969, -0.00025579, -0.0038687, -0.013516, -0.039288, -0.10807, -0.29177", \
                        "0.0010968, -0.00024888, -0.0038689, -0.013515, -0.039279, -0.10807, -0.29177", \
                        "0.0010959, -0.00025629, -0.0038690, -0.013517, -0.039281, -0.10807, -0.29177", \
                        "0.0010960, -0.00025762, -0.0038691, -0.013517, -0.039279, -0.10807, -0.29177", \
                        "0.0010958, -0.00025638, -0.0038694, -0.013515, -0.039279, -0.10807, -0.29177", \
                        "0.0010929, -0.00025703, -0.0038706, -0.013517, -0.039278, -0.10807, -0.29177", \
                        "0.0010968, -0.00025570, -0.0038697, -0.013517, -0.039279, -0.10807, -0.29177");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&CIN";
                sdf_cond : "A == 1'b0 && CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019742, 0.024710, 0.038007, 0.073475, 0.16809, 0.42060, 1.0946", \
                        "0.026257, 0.030892, 0.043786, 0.078945, 0.17344, 0.42590, 1.0999", \
                        "0.043182, 0.047503, 0.059088, 0.092724, 0.18622, 0.43822, 1.1123", \
                        "0.073495, 0.082064, 0.097995, 0.12889, 0.21820, 0.46788, 1.1407", \
                        "0.12139, 0.13664, 0.16728, 0.21772, 0.30138, 0.54099, 1.2088", \
                        "0.19879, 0.22415, 0.27709, 0.37019, 0.50699, 0.73004, 1.3754", \
                        "0.33380, 0.37217, 0.45557, 0.61229, 0.86399, 1.2077, 1.8032");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014480, 0.017600, 0.025883, 0.047891, 0.10656, 0.26317, 0.68127", \
                        "0.019891, 0.023030, 0.031274, 0.053228, 0.11185, 0.26840, 0.68657", \
                        "0.029170, 0.033955, 0.043888, 0.065846, 0.12425, 0.28066, 0.69875", \
                        "0.040289, 0.048085, 0.064455, 0.094519, 0.15348, 0.30926, 0.72690", \
                        "0.050713, 0.063247, 0.089564, 0.13826, 0.21994, 0.37665, 0.79278", \
                        "0.051333, 0.071511, 0.11347, 0.19133, 0.32278, 0.53192, 0.94772", \
                        "0.016839, 0.048656, 0.11521, 0.23922, 0.44880, 0.78512, 1.3082");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033255, 0.044697, 0.075271, 0.15704, 0.37460, 0.95614, 2.5091", \
                        "0.034811, 0.045483, 0.075317, 0.15703, 0.37471, 0.95610, 2.5091", \
                        "0.043369, 0.052675, 0.079368, 0.15737, 0.37458, 0.95621, 2.5094", \
                        "0.064244, 0.073991, 0.099057, 0.16839, 0.37528, 0.95617, 2.5092", \
                        "0.10037, 0.11515, 0.14690, 0.21559, 0.40002, 0.95679, 2.5094", \
                        "0.15786, 0.18141, 0.23128, 0.32339, 0.50760, 1.0064, 2.5095", \
                        "0.24836, 0.28570, 0.36531, 0.51190, 0.75771, 1.2463, 2.5995");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013289, 0.017769, 0.029699, 0.061642, 0.14693, 0.37477, 0.98296", \
                        "0.014585, 0.018507, 0.029805, 0.061628, 0.14690, 0.37470, 0.98307", \
                        "0.020880, 0.024420, 0.033781, 0.062347, 0.14695, 0.37475, 0.98305", \
                        "0.033185, 0.038381, 0.049399, 0.073518, 0.14865, 0.37467, 0.98292", \
                        "0.055497, 0.063112, 0.079436, 0.11066, 0.17470, 0.37716, 0.98306", \
                        "0.095139, 0.10700, 0.13168, 0.17858, 0.26172, 0.43234, 0.98549", \
                        "0.16680, 0.18563, 0.22481, 0.29712, 0.42156, 0.63396, 1.0958");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!CIN";
                sdf_cond : "A == 1'b1 && CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019381, 0.024313, 0.037557, 0.072972, 0.16751, 0.41996, 1.0941", \
                        "0.025908, 0.030551, 0.043394, 0.078503, 0.17292, 0.42534, 1.0993", \
                        "0.042678, 0.047103, 0.058735, 0.092340, 0.18575, 0.43778, 1.1118", \
                        "0.072785, 0.081337, 0.097541, 0.12853, 0.21779, 0.46738, 1.1402", \
                        "0.12025, 0.13579, 0.16654, 0.21710, 0.30102, 0.54061, 1.2084", \
                        "0.19773, 0.22321, 0.27597, 0.36951, 0.50646, 0.72972, 1.3751", \
                        "0.33265, 0.37104, 0.45450, 0.61131, 0.86323, 1.2072, 1.8028");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013978, 0.017085, 0.025344, 0.047332, 0.10599, 0.26259, 0.68068", \
                        "0.019375, 0.022518, 0.030753, 0.052681, 0.11128, 0.26785, 0.68602", \
                        "0.028545, 0.033324, 0.043308, 0.065316, 0.12369, 0.28008, 0.69818", \
                        "0.039556, 0.047395, 0.063758, 0.093943, 0.15293, 0.30871, 0.72633", \
                        "0.049947, 0.062509, 0.088827, 0.13757, 0.21938, 0.37610, 0.79221", \
                        "0.050602, 0.070669, 0.11276, 0.19063, 0.32209, 0.53137, 0.94715", \
                        "0.016030, 0.047821, 0.11446, 0.23845, 0.44806, 0.78443, 1.3076");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033281, 0.044674, 0.075341, 0.15704, 0.37463, 0.95627, 2.5092", \
                        "0.034892, 0.045489, 0.075385, 0.15672, 0.37474, 0.95607, 2.5091", \
                        "0.043326, 0.052622, 0.079476, 0.15717, 0.37451, 0.95622, 2.5095", \
                        "0.063807, 0.073667, 0.099152, 0.16854, 0.37522, 0.95614, 2.5092", \
                        "0.099615, 0.11476, 0.14647, 0.21535, 0.40006, 0.95675, 2.5094", \
                        "0.15747, 0.18113, 0.23085, 0.32288, 0.50747, 1.0062, 2.5095", \
                        "0.24796, 0.28530, 0.36495, 0.51150, 0.75727, 1.2463, 2.5995");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013302, 0.017768, 0.029704, 0.061630, 0.14693, 0.37477, 0.98297", \
                        "0.014673, 0.018612, 0.029786, 0.061636, 0.14691, 0.37473, 0.98307", \
                        "0.021010, 0.024666, 0.033893, 0.062381, 0.14694, 0.37469, 0.98305", \
                        "0.033465, 0.038573, 0.049668, 0.073599, 0.14863, 0.37482, 0.98292", \
                        "0.055643, 0.063355, 0.079584, 0.11110, 0.17488, 0.37721, 0.98301", \
                        "0.095350, 0.10694, 0.13187, 0.17869, 0.26198, 0.43269, 0.98552", \
                        "0.16694, 0.18579, 0.22510, 0.29736, 0.42185, 0.63422, 1.0959");
                }
            }
        }
    }
}
