/* gatelabs standard cells at ff_125C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_125C_1v95_vddl1v20") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v20";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 1.8871;
        leakage_power () {
            value : 2.5663;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 1.0122;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 1.6309;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 2.3390;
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
            capacitance : 0.0048701;
            rise_capacitance : 0.0048700;
            fall_capacitance : 0.0048703;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0024451;
            rise_capacitance : 0.0024432;
            fall_capacitance : 0.0024470;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.071819;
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
                    values ("0.095060, 0.10731, 0.13839, 0.21891, 0.43037, 0.99163, 2.4886", \
                        "0.10146, 0.11369, 0.14476, 0.22528, 0.43676, 0.99804, 2.4950", \
                        "0.11682, 0.12898, 0.15996, 0.24037, 0.45195, 1.0134, 2.5104", \
                        "0.15454, 0.16644, 0.19694, 0.27682, 0.48831, 1.0500, 2.5472", \
                        "0.24167, 0.25323, 0.28274, 0.36108, 0.57143, 1.1329, 2.6303", \
                        "0.42035, 0.43219, 0.46115, 0.53762, 0.74516, 1.3045, 2.8013", \
                        "0.77897, 0.79145, 0.82061, 0.89554, 1.0999, 1.6554, 3.1495");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26902, 0.27492, 0.28826, 0.31621, 0.37482, 0.51246, 0.87228", \
                        "0.27219, 0.27813, 0.29146, 0.31941, 0.37803, 0.51568, 0.87552", \
                        "0.28260, 0.28850, 0.30185, 0.32979, 0.38842, 0.52606, 0.88593", \
                        "0.31168, 0.31756, 0.33090, 0.35881, 0.41744, 0.55512, 0.91488", \
                        "0.38306, 0.38896, 0.40222, 0.43011, 0.48872, 0.62639, 0.98614", \
                        "0.50653, 0.51244, 0.52579, 0.55378, 0.61248, 0.75011, 1.1097", \
                        "0.68322, 0.68912, 0.70247, 0.73049, 0.78929, 0.92716, 1.2873");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062252, 0.077274, 0.11817, 0.23032, 0.53290, 1.3419, 3.5022", \
                        "0.062287, 0.077267, 0.11815, 0.23010, 0.53283, 1.3419, 3.5022", \
                        "0.062344, 0.077253, 0.11808, 0.23032, 0.53283, 1.3419, 3.5021", \
                        "0.062427, 0.077327, 0.11817, 0.23034, 0.53293, 1.3417, 3.5023", \
                        "0.064921, 0.078955, 0.11863, 0.23043, 0.53296, 1.3418, 3.5023", \
                        "0.071651, 0.084613, 0.12164, 0.23097, 0.53299, 1.3418, 3.5020", \
                        "0.077325, 0.090081, 0.12575, 0.23168, 0.53336, 1.3421, 3.5021");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030217, 0.034632, 0.045348, 0.071197, 0.13654, 0.31731, 0.81792", \
                        "0.030253, 0.034632, 0.045367, 0.071195, 0.13654, 0.31728, 0.81791", \
                        "0.030263, 0.034639, 0.045369, 0.071207, 0.13670, 0.31729, 0.81790", \
                        "0.030236, 0.034641, 0.045369, 0.071197, 0.13665, 0.31731, 0.81780", \
                        "0.030220, 0.034645, 0.045378, 0.071211, 0.13661, 0.31737, 0.81764", \
                        "0.030411, 0.034819, 0.045605, 0.071402, 0.13671, 0.31733, 0.81746", \
                        "0.030492, 0.034877, 0.045613, 0.071441, 0.13687, 0.31776, 0.81838");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032127, 0.033755, 0.038106, 0.049633, 0.080082, 0.16092, 0.37606", \
                        "0.032112, 0.033735, 0.038087, 0.049613, 0.080066, 0.16091, 0.37605", \
                        "0.032432, 0.034050, 0.038385, 0.049898, 0.080368, 0.16123, 0.37638", \
                        "0.034311, 0.035894, 0.040159, 0.051584, 0.082048, 0.16295, 0.37814", \
                        "0.040491, 0.042004, 0.046123, 0.057332, 0.087616, 0.16850, 0.38374", \
                        "0.053580, 0.055036, 0.059007, 0.069942, 0.099815, 0.18039, 0.39559", \
                        "0.078267, 0.079680, 0.083556, 0.094240, 0.12361, 0.20361, 0.41852");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045142, 0.043529, 0.039316, 0.028101, -0.0020571, -0.082776, -0.29837", \
                        "0.044585, 0.042975, 0.038757, 0.027543, -0.0026068, -0.083327, -0.29891", \
                        "0.043923, 0.042314, 0.038085, 0.026866, -0.0032861, -0.083998, -0.29958", \
                        "0.043329, 0.041712, 0.037477, 0.026253, -0.0038981, -0.084607, -0.30019", \
                        "0.043806, 0.042187, 0.037945, 0.026710, -0.0034414, -0.084152, -0.29972", \
                        "0.046620, 0.044995, 0.040746, 0.029505, -0.00063741, -0.081328, -0.29690", \
                        "0.052003, 0.050366, 0.046113, 0.034882, 0.0047562, -0.075926, -0.29148");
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
                    values ("0.095060, 0.10731, 0.13839, 0.21891, 0.43037, 0.99163, 2.4886", \
                        "0.10146, 0.11369, 0.14476, 0.22528, 0.43676, 0.99804, 2.4950", \
                        "0.11682, 0.12898, 0.15996, 0.24037, 0.45195, 1.0134, 2.5104", \
                        "0.15454, 0.16644, 0.19694, 0.27682, 0.48831, 1.0500, 2.5472", \
                        "0.24167, 0.25323, 0.28274, 0.36108, 0.57143, 1.1329, 2.6303", \
                        "0.42035, 0.43219, 0.46115, 0.53762, 0.74516, 1.3045, 2.8013", \
                        "0.77897, 0.79145, 0.82061, 0.89554, 1.0999, 1.6554, 3.1495");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26902, 0.27492, 0.28826, 0.31621, 0.37482, 0.51246, 0.87228", \
                        "0.27219, 0.27813, 0.29146, 0.31941, 0.37803, 0.51568, 0.87552", \
                        "0.28260, 0.28850, 0.30185, 0.32979, 0.38842, 0.52606, 0.88593", \
                        "0.31168, 0.31756, 0.33090, 0.35881, 0.41744, 0.55512, 0.91488", \
                        "0.38306, 0.38896, 0.40222, 0.43011, 0.48872, 0.62639, 0.98614", \
                        "0.50653, 0.51244, 0.52579, 0.55378, 0.61248, 0.75011, 1.1097", \
                        "0.68322, 0.68912, 0.70247, 0.73049, 0.78929, 0.92716, 1.2873");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062252, 0.077274, 0.11817, 0.23032, 0.53290, 1.3419, 3.5022", \
                        "0.062287, 0.077267, 0.11815, 0.23010, 0.53283, 1.3419, 3.5022", \
                        "0.062344, 0.077253, 0.11808, 0.23032, 0.53283, 1.3419, 3.5021", \
                        "0.062427, 0.077327, 0.11817, 0.23034, 0.53293, 1.3417, 3.5023", \
                        "0.064921, 0.078955, 0.11863, 0.23043, 0.53296, 1.3418, 3.5023", \
                        "0.071651, 0.084613, 0.12164, 0.23097, 0.53299, 1.3418, 3.5020", \
                        "0.077325, 0.090081, 0.12575, 0.23168, 0.53336, 1.3421, 3.5021");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030217, 0.034632, 0.045348, 0.071197, 0.13654, 0.31731, 0.81792", \
                        "0.030253, 0.034632, 0.045367, 0.071195, 0.13654, 0.31728, 0.81791", \
                        "0.030263, 0.034639, 0.045369, 0.071207, 0.13670, 0.31729, 0.81790", \
                        "0.030236, 0.034641, 0.045369, 0.071197, 0.13665, 0.31731, 0.81780", \
                        "0.030220, 0.034645, 0.045378, 0.071211, 0.13661, 0.31737, 0.81764", \
                        "0.030411, 0.034819, 0.045605, 0.071402, 0.13671, 0.31733, 0.81746", \
                        "0.030492, 0.034877, 0.045613, 0.071441, 0.13687, 0.31776, 0.81838");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062793, 0.074651, 0.10532, 0.18511, 0.39572, 0.95647, 2.4532", \
                        "0.065073, 0.076948, 0.10781, 0.18806, 0.39914, 0.96018, 2.4570", \
                        "0.071114, 0.082850, 0.11350, 0.19392, 0.40554, 0.96711, 2.4642", \
                        "0.083405, 0.096613, 0.12771, 0.20752, 0.41923, 0.98126, 2.4788", \
                        "0.10787, 0.12295, 0.15963, 0.24477, 0.45402, 1.0149, 2.5122", \
                        "0.16328, 0.18114, 0.22397, 0.32284, 0.54608, 1.1000, 2.5928", \
                        "0.27379, 0.29677, 0.35087, 0.47082, 0.73366, 1.3164, 2.7927");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018483, 0.021590, 0.029393, 0.049107, 0.10032, 0.23609, 0.59746", \
                        "0.022453, 0.025436, 0.033156, 0.052868, 0.10412, 0.23986, 0.60129", \
                        "0.029873, 0.033740, 0.042442, 0.061965, 0.11314, 0.24884, 0.61019", \
                        "0.037024, 0.042674, 0.055518, 0.081926, 0.13442, 0.26982, 0.63107", \
                        "0.039595, 0.047790, 0.066596, 0.10559, 0.17921, 0.31892, 0.67945", \
                        "0.025697, 0.037441, 0.064756, 0.12208, 0.23062, 0.42463, 0.79259", \
                        "-0.033107, -0.016617, 0.022140, 0.10496, 0.26471, 0.55063, 1.0463");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057713, 0.073641, 0.11641, 0.23002, 0.53280, 1.3419, 3.5023", \
                        "0.057698, 0.073702, 0.11616, 0.22977, 0.53292, 1.3418, 3.5022", \
                        "0.058212, 0.073912, 0.11616, 0.23002, 0.53276, 1.3418, 3.5021", \
                        "0.069456, 0.082647, 0.12078, 0.22992, 0.53291, 1.3417, 3.5021", \
                        "0.093081, 0.10769, 0.14490, 0.24330, 0.53343, 1.3419, 3.5022", \
                        "0.13397, 0.14913, 0.18911, 0.29378, 0.56179, 1.3423, 3.5021", \
                        "0.21877, 0.23425, 0.27705, 0.38860, 0.67209, 1.3970, 3.5023");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017060, 0.020932, 0.031001, 0.057573, 0.12887, 0.31858, 0.82476", \
                        "0.017779, 0.021236, 0.030843, 0.057648, 0.12877, 0.31865, 0.82462", \
                        "0.024885, 0.027712, 0.035292, 0.058725, 0.12880, 0.31853, 0.82432", \
                        "0.038852, 0.042818, 0.052076, 0.072663, 0.13272, 0.31853, 0.82459", \
                        "0.064930, 0.070556, 0.083139, 0.11032, 0.16659, 0.32675, 0.82475", \
                        "0.11531, 0.12367, 0.14189, 0.17930, 0.25345, 0.40217, 0.83741", \
                        "0.21574, 0.22833, 0.25633, 0.31087, 0.41203, 0.60575, 0.99792");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014466, 0.016146, 0.020522, 0.031959, 0.062278, 0.14304, 0.35815", \
                        "0.014219, 0.015897, 0.020304, 0.031815, 0.062207, 0.14301, 0.35814", \
                        "0.014001, 0.015656, 0.020038, 0.031583, 0.062066, 0.14294, 0.35812", \
                        "0.014063, 0.015657, 0.019935, 0.031378, 0.061864, 0.14282, 0.35808", \
                        "0.015783, 0.017196, 0.021139, 0.032103, 0.062120, 0.14286, 0.35810", \
                        "0.021587, 0.022735, 0.026141, 0.036184, 0.064873, 0.14429, 0.35877", \
                        "0.036404, 0.037225, 0.039823, 0.048392, 0.074915, 0.15133, 0.36277");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00064892, -0.00092777, -0.0051521, -0.016457, -0.046674, -0.12739, -0.34294", \
                        "0.00049626, -0.0010712, -0.0052787, -0.016563, -0.046766, -0.12747, -0.34302", \
                        "0.00042517, -0.0011490, -0.0053537, -0.016628, -0.046819, -0.12752, -0.34307", \
                        "0.00080126, -0.00082860, -0.0051220, -0.016489, -0.046749, -0.12749, -0.34307", \
                        "0.0027018, 0.00093886, -0.0036380, -0.015430, -0.046110, -0.12715, -0.34290", \
                        "0.0085179, 0.0065642, 0.0015399, -0.011175, -0.043183, -0.12546, -0.34202", \
                        "0.023554, 0.021380, 0.015772, 0.0017395, -0.032777, -0.11853, -0.33813");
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
                    values ("0.062793, 0.074651, 0.10532, 0.18511, 0.39572, 0.95647, 2.4532", \
                        "0.065073, 0.076948, 0.10781, 0.18806, 0.39914, 0.96018, 2.4570", \
                        "0.071114, 0.082850, 0.11350, 0.19392, 0.40554, 0.96711, 2.4642", \
                        "0.083405, 0.096613, 0.12771, 0.20752, 0.41923, 0.98126, 2.4788", \
                        "0.10787, 0.12295, 0.15963, 0.24477, 0.45402, 1.0149, 2.5122", \
                        "0.16328, 0.18114, 0.22397, 0.32284, 0.54608, 1.1000, 2.5928", \
                        "0.27379, 0.29677, 0.35087, 0.47082, 0.73366, 1.3164, 2.7927");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018483, 0.021590, 0.029393, 0.049107, 0.10032, 0.23609, 0.59746", \
                        "0.022453, 0.025436, 0.033156, 0.052868, 0.10412, 0.23986, 0.60129", \
                        "0.029873, 0.033740, 0.042442, 0.061965, 0.11314, 0.24884, 0.61019", \
                        "0.037024, 0.042674, 0.055518, 0.081926, 0.13442, 0.26982, 0.63107", \
                        "0.039595, 0.047790, 0.066596, 0.10559, 0.17921, 0.31892, 0.67945", \
                        "0.025697, 0.037441, 0.064756, 0.12208, 0.23062, 0.42463, 0.79259", \
                        "-0.033107, -0.016617, 0.022140, 0.10496, 0.26471, 0.55063, 1.0463");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057713, 0.073641, 0.11641, 0.23002, 0.53280, 1.3419, 3.5023", \
                        "0.057698, 0.073702, 0.11616, 0.22977, 0.53292, 1.3418, 3.5022", \
                        "0.058212, 0.073912, 0.11616, 0.23002, 0.53276, 1.3418, 3.5021", \
                        "0.069456, 0.082647, 0.12078, 0.22992, 0.53291, 1.3417, 3.5021", \
                        "0.093081, 0.10769, 0.14490, 0.24330, 0.53343, 1.3419, 3.5022", \
                        "0.13397, 0.14913, 0.18911, 0.29378, 0.56179, 1.3423, 3.5021", \
                        "0.21877, 0.23425, 0.27705, 0.38860, 0.67209, 1.3970, 3.5023");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017060, 0.020932, 0.031001, 0.057573, 0.12887, 0.31858, 0.82476", \
                        "0.017779, 0.021236, 0.030843, 0.057648, 0.12877, 0.31865, 0.82462", \
                        "0.024885, 0.027712, 0.035292, 0.058725, 0.12880, 0.31853, 0.82432", \
                        "0.038852, 0.042818, 0.052076, 0.072663, 0.13272, 0.31853, 0.82459", \
                        "0.064930, 0.070556, 0.083139, 0.11032, 0.16659, 0.32675, 0.82475", \
                        "0.11531, 0.12367, 0.14189, 0.17930, 0.25345, 0.40217, 0.83741", \
                        "0.21574, 0.22833, 0.25633, 0.31087, 0.41203, 0.60575, 0.99792");
                }
            }
        }
    }
}
