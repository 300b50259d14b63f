/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_125C_1v60") {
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
        cell_leakage_power : 0.12673;
        leakage_power () {
            value : 0.12157;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.12008;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.13624;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.12901;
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
            capacitance : 0.0046459;
            rise_capacitance : 0.0046441;
            fall_capacitance : 0.0046476;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021704;
            rise_capacitance : 0.0021652;
            fall_capacitance : 0.0021757;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.040585;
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
                    values ("0.13598, 0.15864, 0.21678, 0.36733, 0.76421, 1.8210, 4.6417", \
                        "0.14115, 0.16380, 0.22193, 0.37269, 0.76971, 1.8266, 4.6473", \
                        "0.15241, 0.17499, 0.23324, 0.38456, 0.78221, 1.8394, 4.6603", \
                        "0.17629, 0.19879, 0.25698, 0.40881, 0.80740, 1.8653, 4.6865", \
                        "0.21930, 0.24165, 0.29954, 0.45126, 0.85056, 1.9094, 4.7312", \
                        "0.29421, 0.31658, 0.37427, 0.52575, 0.92506, 1.9848, 4.8075", \
                        "0.43539, 0.45798, 0.51526, 0.66553, 1.0643, 2.1244, 4.9480");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.39848, 0.40943, 0.43347, 0.48184, 0.57955, 0.80128, 1.3721", \
                        "0.39756, 0.40858, 0.43258, 0.48095, 0.57869, 0.80053, 1.3713", \
                        "0.40483, 0.41576, 0.43977, 0.48810, 0.58583, 0.80770, 1.3785", \
                        "0.43340, 0.44428, 0.46823, 0.51649, 0.61422, 0.83607, 1.4069", \
                        "0.50079, 0.51170, 0.53558, 0.58383, 0.68156, 0.90341, 1.4742", \
                        "0.61492, 0.62579, 0.64967, 0.69791, 0.79559, 1.0175, 1.5884", \
                        "0.79190, 0.80281, 0.82680, 0.87531, 0.97357, 1.1966, 1.7682");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10825, 0.13625, 0.21149, 0.41319, 0.95227, 2.3926, 6.2387", \
                        "0.10827, 0.13632, 0.21145, 0.41307, 0.95232, 2.3926, 6.2387", \
                        "0.10833, 0.13641, 0.21154, 0.41319, 0.95232, 2.3927, 6.2388", \
                        "0.10828, 0.13647, 0.21174, 0.41313, 0.95233, 2.3926, 6.2387", \
                        "0.10960, 0.13735, 0.21211, 0.41318, 0.95238, 2.3927, 6.2387", \
                        "0.11301, 0.14004, 0.21392, 0.41404, 0.95259, 2.3926, 6.2388", \
                        "0.12339, 0.14747, 0.21706, 0.41523, 0.95347, 2.3928, 6.2387");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058545, 0.065401, 0.081893, 0.12139, 0.22017, 0.49098, 1.2473", \
                        "0.058451, 0.065350, 0.081932, 0.12144, 0.22015, 0.49093, 1.2472", \
                        "0.058589, 0.065405, 0.081897, 0.12151, 0.22018, 0.49090, 1.2471", \
                        "0.058635, 0.065455, 0.081968, 0.12154, 0.22025, 0.49085, 1.2471", \
                        "0.058600, 0.065308, 0.081947, 0.12149, 0.22024, 0.49089, 1.2473", \
                        "0.058703, 0.065545, 0.082078, 0.12163, 0.22021, 0.49107, 1.2472", \
                        "0.058965, 0.065950, 0.082520, 0.12226, 0.22145, 0.49302, 1.2480");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022886, 0.024070, 0.027053, 0.034775, 0.055212, 0.10886, 0.24358", \
                        "0.022813, 0.023954, 0.026947, 0.034701, 0.055129, 0.10878, 0.24352", \
                        "0.022705, 0.023855, 0.026828, 0.034607, 0.055082, 0.10876, 0.24355", \
                        "0.022809, 0.023945, 0.026932, 0.034725, 0.055247, 0.10898, 0.24388", \
                        "0.024015, 0.025139, 0.028108, 0.035912, 0.056461, 0.11031, 0.24557", \
                        "0.027560, 0.028671, 0.031601, 0.039367, 0.059922, 0.11396, 0.25005", \
                        "0.036293, 0.037356, 0.040225, 0.047917, 0.068435, 0.12272, 0.26059");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037654, 0.036685, 0.034055, 0.026745, 0.0065741, -0.047724, -0.19279", \
                        "0.036705, 0.035745, 0.033111, 0.025788, 0.0056185, -0.048674, -0.19378", \
                        "0.035749, 0.034782, 0.032129, 0.024808, 0.0046335, -0.049628, -0.19471", \
                        "0.035057, 0.034077, 0.031436, 0.024072, 0.0039034, -0.050370, -0.19548", \
                        "0.034947, 0.033974, 0.031319, 0.023956, 0.0037865, -0.050470, -0.19560", \
                        "0.035499, 0.034523, 0.031854, 0.024487, 0.0043221, -0.049937, -0.19504", \
                        "0.037184, 0.036204, 0.033529, 0.026162, 0.0060041, -0.048261, -0.19336");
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
                    values ("0.13598, 0.15864, 0.21678, 0.36733, 0.76421, 1.8210, 4.6417", \
                        "0.14115, 0.16380, 0.22193, 0.37269, 0.76971, 1.8266, 4.6473", \
                        "0.15241, 0.17499, 0.23324, 0.38456, 0.78221, 1.8394, 4.6603", \
                        "0.17629, 0.19879, 0.25698, 0.40881, 0.80740, 1.8653, 4.6865", \
                        "0.21930, 0.24165, 0.29954, 0.45126, 0.85056, 1.9094, 4.7312", \
                        "0.29421, 0.31658, 0.37427, 0.52575, 0.92506, 1.9848, 4.8075", \
                        "0.43539, 0.45798, 0.51526, 0.66553, 1.0643, 2.1244, 4.9480");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.39848, 0.40943, 0.43347, 0.48184, 0.57955, 0.80128, 1.3721", \
                        "0.39756, 0.40858, 0.43258, 0.48095, 0.57869, 0.80053, 1.3713", \
                        "0.40483, 0.41576, 0.43977, 0.48810, 0.58583, 0.80770, 1.3785", \
                        "0.43340, 0.44428, 0.46823, 0.51649, 0.61422, 0.83607, 1.4069", \
                        "0.50079, 0.51170, 0.53558, 0.58383, 0.68156, 0.90341, 1.4742", \
                        "0.61492, 0.62579, 0.64967, 0.69791, 0.79559, 1.0175, 1.5884", \
                        "0.79190, 0.80281, 0.82680, 0.87531, 0.97357, 1.1966, 1.7682");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10825, 0.13625, 0.21149, 0.41319, 0.95227, 2.3926, 6.2387", \
                        "0.10827, 0.13632, 0.21145, 0.41307, 0.95232, 2.3926, 6.2387", \
                        "0.10833, 0.13641, 0.21154, 0.41319, 0.95232, 2.3927, 6.2388", \
                        "0.10828, 0.13647, 0.21174, 0.41313, 0.95233, 2.3926, 6.2387", \
                        "0.10960, 0.13735, 0.21211, 0.41318, 0.95238, 2.3927, 6.2387", \
                        "0.11301, 0.14004, 0.21392, 0.41404, 0.95259, 2.3926, 6.2388", \
                        "0.12339, 0.14747, 0.21706, 0.41523, 0.95347, 2.3928, 6.2387");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058545, 0.065401, 0.081893, 0.12139, 0.22017, 0.49098, 1.2473", \
                        "0.058451, 0.065350, 0.081932, 0.12144, 0.22015, 0.49093, 1.2472", \
                        "0.058589, 0.065405, 0.081897, 0.12151, 0.22018, 0.49090, 1.2471", \
                        "0.058635, 0.065455, 0.081968, 0.12154, 0.22025, 0.49085, 1.2471", \
                        "0.058600, 0.065308, 0.081947, 0.12149, 0.22024, 0.49089, 1.2473", \
                        "0.058703, 0.065545, 0.082078, 0.12163, 0.22021, 0.49107, 1.2472", \
                        "0.058965, 0.065950, 0.082520, 0.12226, 0.22145, 0.49302, 1.2480");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12000, 0.14146, 0.19787, 0.34687, 0.74295, 1.7994, 4.6200", \
                        "0.12408, 0.14572, 0.20266, 0.35231, 0.74888, 1.8056, 4.6263", \
                        "0.13605, 0.15767, 0.21471, 0.36505, 0.76244, 1.8197, 4.6406", \
                        "0.16389, 0.18526, 0.24202, 0.39237, 0.79054, 1.8487, 4.6701", \
                        "0.22277, 0.24551, 0.30218, 0.45196, 0.85016, 1.9092, 4.7315", \
                        "0.32257, 0.35390, 0.42707, 0.58859, 0.98668, 2.0460, 4.8693", \
                        "0.47986, 0.52892, 0.63784, 0.85893, 1.3022, 2.3624, 5.1865");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029049, 0.033733, 0.045756, 0.076617, 0.15731, 0.37117, 0.94126", \
                        "0.034334, 0.039011, 0.051034, 0.081915, 0.16260, 0.37651, 0.94660", \
                        "0.047094, 0.051629, 0.063559, 0.094442, 0.17516, 0.38905, 0.95914", \
                        "0.071422, 0.077909, 0.092481, 0.12374, 0.20441, 0.41830, 0.98828", \
                        "0.10597, 0.11635, 0.13959, 0.18606, 0.27235, 0.48597, 1.0558", \
                        "0.15029, 0.16697, 0.20467, 0.27954, 0.41248, 0.64292, 1.2121", \
                        "0.19424, 0.22141, 0.28298, 0.40510, 0.61998, 0.97215, 1.5740");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10648, 0.13493, 0.21072, 0.41290, 0.95232, 2.3927, 6.2388", \
                        "0.10636, 0.13492, 0.21063, 0.41284, 0.95228, 2.3926, 6.2388", \
                        "0.10648, 0.13496, 0.21080, 0.41290, 0.95232, 2.3927, 6.2387", \
                        "0.10657, 0.13493, 0.21087, 0.41292, 0.95226, 2.3926, 6.2387", \
                        "0.11887, 0.14407, 0.21453, 0.41284, 0.95232, 2.3927, 6.2388", \
                        "0.16647, 0.19238, 0.25662, 0.43226, 0.95235, 2.3927, 6.2388", \
                        "0.26931, 0.29978, 0.37346, 0.54783, 1.0042, 2.3928, 6.2388");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025487, 0.031138, 0.046082, 0.086029, 0.19307, 0.47931, 1.2434", \
                        "0.025217, 0.030962, 0.045961, 0.086010, 0.19299, 0.47931, 1.2432", \
                        "0.026732, 0.031764, 0.045970, 0.085992, 0.19304, 0.47924, 1.2430", \
                        "0.039421, 0.044098, 0.055147, 0.089070, 0.19302, 0.47912, 1.2434", \
                        "0.065210, 0.071944, 0.087202, 0.11854, 0.20276, 0.47934, 1.2434", \
                        "0.11181, 0.12267, 0.14609, 0.19188, 0.27662, 0.50069, 1.2434", \
                        "0.19810, 0.21549, 0.25252, 0.32357, 0.44870, 0.66748, 1.2805");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0090950, 0.010191, 0.013103, 0.020764, 0.041143, 0.094775, 0.22956", \
                        "0.0089899, 0.010081, 0.013015, 0.020714, 0.041119, 0.094770, 0.22958", \
                        "0.0088356, 0.0099429, 0.012893, 0.020620, 0.041056, 0.094780, 0.22962", \
                        "0.0087246, 0.0098255, 0.012748, 0.020480, 0.040977, 0.094734, 0.22972", \
                        "0.0086548, 0.0097408, 0.012640, 0.020349, 0.040844, 0.094703, 0.22998", \
                        "0.0086173, 0.0097008, 0.012582, 0.020262, 0.040712, 0.094673, 0.23059", \
                        "0.0087753, 0.0098310, 0.012670, 0.020289, 0.040672, 0.094745, 0.23188");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0013235, 0.00025127, -0.0025996, -0.010220, -0.030565, -0.084892, -0.23003", \
                        "0.0012488, 0.00017720, -0.0026677, -0.010283, -0.030620, -0.084952, -0.23008", \
                        "0.0011446, 0.000085011, -0.0027446, -0.010339, -0.030666, -0.084995, -0.23016", \
                        "0.0010078, -0.000033133, -0.0028417, -0.010404, -0.030710, -0.085026, -0.23015", \
                        "0.00089912, -0.00014594, -0.0029488, -0.010488, -0.030759, -0.085057, -0.23014", \
                        "0.00095842, -0.00010833, -0.0029476, -0.010525, -0.030795, -0.085072, -0.23016", \
                        "0.0015004, 0.00039210, -0.0025365, -0.010256, -0.030667, -0.085014, -0.23013");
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
                    values ("0.12000, 0.14146, 0.19787, 0.34687, 0.74295, 1.7994, 4.6200", \
                        "0.12408, 0.14572, 0.20266, 0.35231, 0.74888, 1.8056, 4.6263", \
                        "0.13605, 0.15767, 0.21471, 0.36505, 0.76244, 1.8197, 4.6406", \
                        "0.16389, 0.18526, 0.24202, 0.39237, 0.79054, 1.8487, 4.6701", \
                        "0.22277, 0.24551, 0.30218, 0.45196, 0.85016, 1.9092, 4.7315", \
                        "0.32257, 0.35390, 0.42707, 0.58859, 0.98668, 2.0460, 4.8693", \
                        "0.47986, 0.52892, 0.63784, 0.85893, 1.3022, 2.3624, 5.1865");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029049, 0.033733, 0.045756, 0.076617, 0.15731, 0.37117, 0.94126", \
                        "0.034334, 0.039011, 0.051034, 0.081915, 0.16260, 0.37651, 0.94660", \
                        "0.047094, 0.051629, 0.063559, 0.094442, 0.17516, 0.38905, 0.95914", \
                        "0.071422, 0.077909, 0.092481, 0.12374, 0.20441, 0.41830, 0.98828", \
                        "0.10597, 0.11635, 0.13959, 0.18606, 0.27235, 0.48597, 1.0558", \
                        "0.15029, 0.16697, 0.20467, 0.27954, 0.41248, 0.64292, 1.2121", \
                        "0.19424, 0.22141, 0.28298, 0.40510, 0.61998, 0.97215, 1.5740");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10648, 0.13493, 0.21072, 0.41290, 0.95232, 2.3927, 6.2388", \
                        "0.10636, 0.13492, 0.21063, 0.41284, 0.95228, 2.3926, 6.2388", \
                        "0.10648, 0.13496, 0.21080, 0.41290, 0.95232, 2.3927, 6.2387", \
                        "0.10657, 0.13493, 0.21087, 0.41292, 0.95226, 2.3926, 6.2387", \
                        "0.11887, 0.14407, 0.21453, 0.41284, 0.95232, 2.3927, 6.2388", \
                        "0.16647, 0.19238, 0.25662, 0.43226, 0.95235, 2.3927, 6.2388", \
                        "0.26931, 0.29978, 0.37346, 0.54783, 1.0042, 2.3928, 6.2388");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025487, 0.031138, 0.046082, 0.086029, 0.19307, 0.47931, 1.2434", \
                        "0.025217, 0.030962, 0.045961, 0.086010, 0.19299, 0.47931, 1.2432", \
                        "0.026732, 0.031764, 0.045970, 0.085992, 0.19304, 0.47924, 1.2430", \
                        "0.039421, 0.044098, 0.055147, 0.089070, 0.19302, 0.47912, 1.2434", \
                        "0.065210, 0.071944, 0.087202, 0.11854, 0.20276, 0.47934, 1.2434", \
                        "0.11181, 0.12267, 0.14609, 0.19188, 0.27662, 0.50069, 1.2434", \
                        "0.19810, 0.21549, 0.25252, 0.32357, 0.44870, 0.66748, 1.2805");
                }
            }
        }
    }
}
