/* gatelabs standard cells at ff_027C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_027C_1v95_vddl1v80") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
        cell_leakage_power : 0.042143;
        leakage_power () {
            value : 0.042196;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.041626;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.042446;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.042307;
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
            capacitance : 0.0048534;
            rise_capacitance : 0.0048535;
            fall_capacitance : 0.0048533;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022587;
            rise_capacitance : 0.0022536;
            fall_capacitance : 0.0022638;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.076266;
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
                    values ("0.058978, 0.071328, 0.10273, 0.18324, 0.39415, 0.95467, 2.4503", \
                        "0.063190, 0.075392, 0.10667, 0.18739, 0.39856, 0.95931, 2.4550", \
                        "0.071613, 0.083660, 0.11472, 0.19552, 0.40716, 0.96829, 2.4642", \
                        "0.085259, 0.097105, 0.12782, 0.20826, 0.42018, 0.98183, 2.4781", \
                        "0.10571, 0.11739, 0.14762, 0.22745, 0.43905, 1.0010, 2.4977", \
                        "0.13569, 0.14780, 0.17743, 0.25591, 0.46647, 1.0281, 2.5252", \
                        "0.17668, 0.19033, 0.22007, 0.29669, 0.50477, 1.0647, 2.5613");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17360, 0.17930, 0.19159, 0.21592, 0.26452, 0.37471, 0.65934", \
                        "0.17525, 0.18090, 0.19317, 0.21748, 0.26608, 0.37630, 0.66104", \
                        "0.18512, 0.19076, 0.20298, 0.22729, 0.27588, 0.38610, 0.67074", \
                        "0.21091, 0.21653, 0.22874, 0.25302, 0.30162, 0.41185, 0.69660", \
                        "0.25444, 0.26009, 0.27229, 0.29660, 0.34522, 0.45546, 0.74020", \
                        "0.32188, 0.32754, 0.33982, 0.36422, 0.41307, 0.52381, 0.80866", \
                        "0.44314, 0.44882, 0.46116, 0.48572, 0.53476, 0.64553, 0.93106");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048607, 0.064102, 0.10563, 0.21665, 0.51336, 1.3064, 3.4240", \
                        "0.048551, 0.064182, 0.10551, 0.21665, 0.51346, 1.3063, 3.4239", \
                        "0.048607, 0.064200, 0.10568, 0.21663, 0.51341, 1.3063, 3.4240", \
                        "0.049353, 0.064637, 0.10590, 0.21653, 0.51328, 1.3064, 3.4240", \
                        "0.051744, 0.066275, 0.10663, 0.21709, 0.51357, 1.3064, 3.4240", \
                        "0.059861, 0.072163, 0.10865, 0.21731, 0.51384, 1.3065, 3.4238", \
                        "0.070553, 0.081487, 0.11406, 0.21778, 0.51419, 1.3067, 3.4239");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024907, 0.028700, 0.037515, 0.057420, 0.10587, 0.23931, 0.61323", \
                        "0.024893, 0.028710, 0.037529, 0.057460, 0.10588, 0.23932, 0.61327", \
                        "0.024898, 0.028718, 0.037560, 0.057472, 0.10590, 0.23932, 0.61320", \
                        "0.024938, 0.028725, 0.037572, 0.057482, 0.10589, 0.23931, 0.61329", \
                        "0.025061, 0.028828, 0.037663, 0.057541, 0.10590, 0.23933, 0.61327", \
                        "0.025110, 0.028947, 0.037818, 0.057803, 0.10641, 0.24006, 0.61344", \
                        "0.025361, 0.029202, 0.038123, 0.058139, 0.10671, 0.24025, 0.61449");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030512, 0.032272, 0.036768, 0.048339, 0.078749, 0.15957, 0.37489", \
                        "0.030544, 0.032262, 0.036753, 0.048355, 0.078803, 0.15963, 0.37498", \
                        "0.030919, 0.032605, 0.037064, 0.048682, 0.079209, 0.16012, 0.37548", \
                        "0.032644, 0.034291, 0.038676, 0.050248, 0.080812, 0.16179, 0.37723", \
                        "0.037245, 0.038833, 0.043113, 0.054581, 0.085098, 0.16613, 0.38165", \
                        "0.047922, 0.049457, 0.053586, 0.064857, 0.095203, 0.17621, 0.39184", \
                        "0.071499, 0.072935, 0.076942, 0.087955, 0.11795, 0.19871, 0.41441");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051734, 0.050206, 0.046195, 0.035198, 0.0051382, -0.075536, -0.29110", \
                        "0.050435, 0.048926, 0.044895, 0.033860, 0.0038222, -0.076843, -0.29247", \
                        "0.049559, 0.048039, 0.043992, 0.032945, 0.0028863, -0.077753, -0.29330", \
                        "0.049651, 0.048130, 0.044075, 0.033014, 0.0029697, -0.077679, -0.29324", \
                        "0.050936, 0.049405, 0.045342, 0.034278, 0.0042428, -0.076394, -0.29196", \
                        "0.053880, 0.052341, 0.048276, 0.037204, 0.0071720, -0.073464, -0.28897", \
                        "0.061250, 0.059711, 0.055650, 0.044571, 0.014553, -0.066072, -0.28158");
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
                    values ("0.058978, 0.071328, 0.10273, 0.18324, 0.39415, 0.95467, 2.4503", \
                        "0.063190, 0.075392, 0.10667, 0.18739, 0.39856, 0.95931, 2.4550", \
                        "0.071613, 0.083660, 0.11472, 0.19552, 0.40716, 0.96829, 2.4642", \
                        "0.085259, 0.097105, 0.12782, 0.20826, 0.42018, 0.98183, 2.4781", \
                        "0.10571, 0.11739, 0.14762, 0.22745, 0.43905, 1.0010, 2.4977", \
                        "0.13569, 0.14780, 0.17743, 0.25591, 0.46647, 1.0281, 2.5252", \
                        "0.17668, 0.19033, 0.22007, 0.29669, 0.50477, 1.0647, 2.5613");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17360, 0.17930, 0.19159, 0.21592, 0.26452, 0.37471, 0.65934", \
                        "0.17525, 0.18090, 0.19317, 0.21748, 0.26608, 0.37630, 0.66104", \
                        "0.18512, 0.19076, 0.20298, 0.22729, 0.27588, 0.38610, 0.67074", \
                        "0.21091, 0.21653, 0.22874, 0.25302, 0.30162, 0.41185, 0.69660", \
                        "0.25444, 0.26009, 0.27229, 0.29660, 0.34522, 0.45546, 0.74020", \
                        "0.32188, 0.32754, 0.33982, 0.36422, 0.41307, 0.52381, 0.80866", \
                        "0.44314, 0.44882, 0.46116, 0.48572, 0.53476, 0.64553, 0.93106");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048607, 0.064102, 0.10563, 0.21665, 0.51336, 1.3064, 3.4240", \
                        "0.048551, 0.064182, 0.10551, 0.21665, 0.51346, 1.3063, 3.4239", \
                        "0.048607, 0.064200, 0.10568, 0.21663, 0.51341, 1.3063, 3.4240", \
                        "0.049353, 0.064637, 0.10590, 0.21653, 0.51328, 1.3064, 3.4240", \
                        "0.051744, 0.066275, 0.10663, 0.21709, 0.51357, 1.3064, 3.4240", \
                        "0.059861, 0.072163, 0.10865, 0.21731, 0.51384, 1.3065, 3.4238", \
                        "0.070553, 0.081487, 0.11406, 0.21778, 0.51419, 1.3067, 3.4239");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024907, 0.028700, 0.037515, 0.057420, 0.10587, 0.23931, 0.61323", \
                        "0.024893, 0.028710, 0.037529, 0.057460, 0.10588, 0.23932, 0.61327", \
                        "0.024898, 0.028718, 0.037560, 0.057472, 0.10590, 0.23932, 0.61320", \
                        "0.024938, 0.028725, 0.037572, 0.057482, 0.10589, 0.23931, 0.61329", \
                        "0.025061, 0.028828, 0.037663, 0.057541, 0.10590, 0.23933, 0.61327", \
                        "0.025110, 0.028947, 0.037818, 0.057803, 0.10641, 0.24006, 0.61344", \
                        "0.025361, 0.029202, 0.038123, 0.058139, 0.10671, 0.24025, 0.61449");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054486, 0.066231, 0.096829, 0.17655, 0.38703, 0.94739, 2.4429", \
                        "0.058114, 0.069752, 0.10026, 0.18034, 0.39134, 0.95210, 2.4478", \
                        "0.067340, 0.078763, 0.10897, 0.18889, 0.40031, 0.96157, 2.4576", \
                        "0.085189, 0.098215, 0.12896, 0.20851, 0.41984, 0.98155, 2.4782", \
                        "0.11411, 0.13094, 0.16964, 0.25530, 0.46611, 1.0277, 2.5248", \
                        "0.17374, 0.19494, 0.24422, 0.35095, 0.57743, 1.1373, 2.6333", \
                        "0.29890, 0.32614, 0.38895, 0.52516, 0.80742, 1.3984, 2.8894");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013607, 0.016071, 0.022247, 0.037780, 0.078080, 0.18482, 0.46933", \
                        "0.017964, 0.020349, 0.026339, 0.041822, 0.082118, 0.18884, 0.47337", \
                        "0.023862, 0.027446, 0.035381, 0.051481, 0.091664, 0.19834, 0.48284", \
                        "0.028562, 0.033964, 0.045940, 0.069894, 0.11415, 0.22051, 0.50482", \
                        "0.026600, 0.034605, 0.052601, 0.088917, 0.15545, 0.27246, 0.55595", \
                        "0.0038234, 0.015708, 0.042553, 0.097050, 0.19761, 0.37190, 0.67556", \
                        "-0.074381, -0.057090, -0.017425, 0.063831, 0.21461, 0.47754, 0.92021");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047627, 0.063235, 0.10510, 0.21644, 0.51331, 1.3064, 3.4240", \
                        "0.047644, 0.063313, 0.10495, 0.21626, 0.51344, 1.3063, 3.4239", \
                        "0.048046, 0.063416, 0.10508, 0.21647, 0.51333, 1.3063, 3.4240", \
                        "0.056808, 0.069897, 0.10803, 0.21637, 0.51341, 1.3062, 3.4238", \
                        "0.079474, 0.093469, 0.12929, 0.22625, 0.51347, 1.3064, 3.4239", \
                        "0.11525, 0.13161, 0.17402, 0.27464, 0.53493, 1.3065, 3.4241", \
                        "0.18195, 0.19985, 0.24787, 0.36722, 0.64113, 1.3465, 3.4240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010619, 0.013562, 0.021119, 0.040896, 0.093779, 0.23521, 0.61310", \
                        "0.012241, 0.014592, 0.021329, 0.040846, 0.093774, 0.23516, 0.61301", \
                        "0.018836, 0.021376, 0.027075, 0.043110, 0.093775, 0.23518, 0.61313", \
                        "0.030200, 0.033958, 0.042341, 0.059229, 0.10034, 0.23524, 0.61297", \
                        "0.050345, 0.056143, 0.068468, 0.093255, 0.13924, 0.24915, 0.61312", \
                        "0.088233, 0.096885, 0.11536, 0.15172, 0.21884, 0.33735, 0.63776", \
                        "0.16169, 0.17489, 0.20349, 0.25764, 0.35544, 0.52857, 0.82784");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012201, 0.013883, 0.018284, 0.029767, 0.060120, 0.14090, 0.35621", \
                        "0.011979, 0.013652, 0.018037, 0.029604, 0.060021, 0.14086, 0.35620", \
                        "0.011843, 0.013482, 0.017831, 0.029348, 0.059863, 0.14077, 0.35616", \
                        "0.011745, 0.013371, 0.017679, 0.029130, 0.059608, 0.14060, 0.35609", \
                        "0.012105, 0.013654, 0.017846, 0.029145, 0.059465, 0.14041, 0.35597", \
                        "0.014495, 0.015847, 0.019687, 0.030475, 0.060192, 0.14063, 0.35597", \
                        "0.021575, 0.022589, 0.025778, 0.035623, 0.064081, 0.14302, 0.35712");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00056813, -0.0010043, -0.0052324, -0.016547, -0.046769, -0.12748, -0.34305", \
                        "0.00041176, -0.0011483, -0.0053647, -0.016644, -0.046856, -0.12756, -0.34313", \
                        "0.00026232, -0.0012960, -0.0054809, -0.016744, -0.046929, -0.12759, -0.34323", \
                        "0.00028323, -0.0013019, -0.0055038, -0.016767, -0.046944, -0.12764, -0.34319", \
                        "0.0010419, -0.00063110, -0.0050025, -0.016463, -0.046779, -0.12755, -0.34315", \
                        "0.0038252, 0.0020179, -0.0026883, -0.014726, -0.045709, -0.12697, -0.34287", \
                        "0.011439, 0.0094430, 0.0043023, -0.0086888, -0.041267, -0.12429, -0.34145");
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
                    values ("0.054486, 0.066231, 0.096829, 0.17655, 0.38703, 0.94739, 2.4429", \
                        "0.058114, 0.069752, 0.10026, 0.18034, 0.39134, 0.95210, 2.4478", \
                        "0.067340, 0.078763, 0.10897, 0.18889, 0.40031, 0.96157, 2.4576", \
                        "0.085189, 0.098215, 0.12896, 0.20851, 0.41984, 0.98155, 2.4782", \
                        "0.11411, 0.13094, 0.16964, 0.25530, 0.46611, 1.0277, 2.5248", \
                        "0.17374, 0.19494, 0.24422, 0.35095, 0.57743, 1.1373, 2.6333", \
                        "0.29890, 0.32614, 0.38895, 0.52516, 0.80742, 1.3984, 2.8894");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013607, 0.016071, 0.022247, 0.037780, 0.078080, 0.18482, 0.46933", \
                        "0.017964, 0.020349, 0.026339, 0.041822, 0.082118, 0.18884, 0.47337", \
                        "0.023862, 0.027446, 0.035381, 0.051481, 0.091664, 0.19834, 0.48284", \
                        "0.028562, 0.033964, 0.045940, 0.069894, 0.11415, 0.22051, 0.50482", \
                        "0.026600, 0.034605, 0.052601, 0.088917, 0.15545, 0.27246, 0.55595", \
                        "0.0038234, 0.015708, 0.042553, 0.097050, 0.19761, 0.37190, 0.67556", \
                        "-0.074381, -0.057090, -0.017425, 0.063831, 0.21461, 0.47754, 0.92021");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047627, 0.063235, 0.10510, 0.21644, 0.51331, 1.3064, 3.4240", \
                        "0.047644, 0.063313, 0.10495, 0.21626, 0.51344, 1.3063, 3.4239", \
                        "0.048046, 0.063416, 0.10508, 0.21647, 0.51333, 1.3063, 3.4240", \
                        "0.056808, 0.069897, 0.10803, 0.21637, 0.51341, 1.3062, 3.4238", \
                        "0.079474, 0.093469, 0.12929, 0.22625, 0.51347, 1.3064, 3.4239", \
                        "0.11525, 0.13161, 0.17402, 0.27464, 0.53493, 1.3065, 3.4241", \
                        "0.18195, 0.19985, 0.24787, 0.36722, 0.64113, 1.3465, 3.4240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010619, 0.013562, 0.021119, 0.040896, 0.093779, 0.23521, 0.61310", \
                        "0.012241, 0.014592, 0.021329, 0.040846, 0.093774, 0.23516, 0.61301", \
                        "0.018836, 0.021376, 0.027075, 0.043110, 0.093775, 0.23518, 0.61313", \
                        "0.030200, 0.033958, 0.042341, 0.059229, 0.10034, 0.23524, 0.61297", \
                        "0.050345, 0.056143, 0.068468, 0.093255, 0.13924, 0.24915, 0.61312", \
                        "0.088233, 0.096885, 0.11536, 0.15172, 0.21884, 0.33735, 0.63776", \
                        "0.16169, 0.17489, 0.20349, 0.25764, 0.35544, 0.52857, 0.82784");
                }
            }
        }
    }
}
