/* gatelabs standard cells at tt_125C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_125C_1v80_vddl1v00") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 0.25461;
        leakage_power () {
            value : 0.25565;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.21202;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.28667;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.26410;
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
            capacitance : 0.0045777;
            rise_capacitance : 0.0045784;
            fall_capacitance : 0.0045771;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022492;
            rise_capacitance : 0.0022465;
            fall_capacitance : 0.0022519;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.062726;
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
                    values ("0.21403, 0.23255, 0.27209, 0.36710, 0.61976, 1.2924, 3.0850", \
                        "0.22110, 0.23982, 0.27933, 0.37433, 0.62701, 1.2996, 3.0922", \
                        "0.23871, 0.25729, 0.29679, 0.39179, 0.64448, 1.3170, 3.1097", \
                        "0.28167, 0.30042, 0.33990, 0.43480, 0.68734, 1.3600, 3.1527", \
                        "0.38884, 0.40746, 0.44675, 0.54130, 0.79348, 1.4661, 3.2591", \
                        "0.65567, 0.67389, 0.71255, 0.80631, 1.0572, 1.7293, 3.5226", \
                        "1.2820, 1.2992, 1.3367, 1.4290, 1.6776, 2.3474, 4.1398");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63981, 0.64765, 0.66487, 0.69942, 0.76913, 0.92984, 1.3481", \
                        "0.64393, 0.65182, 0.66904, 0.70360, 0.77330, 0.93414, 1.3523", \
                        "0.65571, 0.66361, 0.68085, 0.71542, 0.78510, 0.94593, 1.3642", \
                        "0.68889, 0.69678, 0.71390, 0.74842, 0.81812, 0.97906, 1.3972", \
                        "0.77556, 0.78342, 0.80056, 0.83496, 0.90461, 1.0654, 1.4834", \
                        "0.98572, 0.99354, 1.0107, 1.0452, 1.1151, 1.2760, 1.6938", \
                        "1.4666, 1.4745, 1.4916, 1.5263, 1.5964, 1.7572, 2.1751");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094860, 0.10836, 0.14590, 0.26668, 0.62113, 1.5742, 4.1196", \
                        "0.094763, 0.10852, 0.14584, 0.26667, 0.62113, 1.5742, 4.1195", \
                        "0.094789, 0.10854, 0.14583, 0.26666, 0.62113, 1.5742, 4.1196", \
                        "0.094881, 0.10861, 0.14586, 0.26671, 0.62110, 1.5741, 4.1197", \
                        "0.094558, 0.10832, 0.14576, 0.26650, 0.62114, 1.5742, 4.1197", \
                        "0.093422, 0.10722, 0.14544, 0.26683, 0.62125, 1.5742, 4.1197", \
                        "0.093100, 0.10644, 0.14486, 0.26647, 0.62114, 1.5744, 4.1198");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034829, 0.040116, 0.052554, 0.081400, 0.15342, 0.35339, 0.90989", \
                        "0.034832, 0.040114, 0.052614, 0.081415, 0.15348, 0.35336, 0.90989", \
                        "0.034818, 0.040125, 0.052627, 0.081437, 0.15348, 0.35337, 0.90986", \
                        "0.034837, 0.040128, 0.052632, 0.081396, 0.15345, 0.35339, 0.90966", \
                        "0.034847, 0.040130, 0.052640, 0.081395, 0.15345, 0.35340, 0.91000", \
                        "0.034855, 0.040141, 0.052647, 0.081473, 0.15344, 0.35334, 0.91002", \
                        "0.034862, 0.040151, 0.052665, 0.081470, 0.15348, 0.35336, 0.90998");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039222, 0.040438, 0.043932, 0.053550, 0.079481, 0.14842, 0.33088", \
                        "0.039131, 0.040364, 0.043856, 0.053480, 0.079409, 0.14835, 0.33081", \
                        "0.039115, 0.040387, 0.043829, 0.053454, 0.079395, 0.14833, 0.33080", \
                        "0.039621, 0.040853, 0.044344, 0.053949, 0.079867, 0.14881, 0.33130", \
                        "0.042006, 0.043229, 0.046710, 0.056291, 0.082188, 0.15114, 0.33369", \
                        "0.050985, 0.052208, 0.055654, 0.065139, 0.090896, 0.15979, 0.34242", \
                        "0.073982, 0.075201, 0.078594, 0.087948, 0.11343, 0.18208, 0.36470");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053148, 0.051837, 0.048391, 0.039064, 0.013535, -0.055191, -0.23887", \
                        "0.052743, 0.051445, 0.047998, 0.038641, 0.013129, -0.055567, -0.23925", \
                        "0.052087, 0.050791, 0.047350, 0.038008, 0.012475, -0.056220, -0.23989", \
                        "0.051278, 0.049982, 0.046533, 0.037173, 0.011647, -0.057034, -0.24072", \
                        "0.050547, 0.049243, 0.045775, 0.036407, 0.010887, -0.057791, -0.24147", \
                        "0.049954, 0.048647, 0.045173, 0.035806, 0.010303, -0.058320, -0.24202", \
                        "0.052798, 0.051488, 0.048009, 0.038658, 0.013207, -0.055433, -0.23910");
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
                    values ("0.21403, 0.23255, 0.27209, 0.36710, 0.61976, 1.2924, 3.0850", \
                        "0.22110, 0.23982, 0.27933, 0.37433, 0.62701, 1.2996, 3.0922", \
                        "0.23871, 0.25729, 0.29679, 0.39179, 0.64448, 1.3170, 3.1097", \
                        "0.28167, 0.30042, 0.33990, 0.43480, 0.68734, 1.3600, 3.1527", \
                        "0.38884, 0.40746, 0.44675, 0.54130, 0.79348, 1.4661, 3.2591", \
                        "0.65567, 0.67389, 0.71255, 0.80631, 1.0572, 1.7293, 3.5226", \
                        "1.2820, 1.2992, 1.3367, 1.4290, 1.6776, 2.3474, 4.1398");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63981, 0.64765, 0.66487, 0.69942, 0.76913, 0.92984, 1.3481", \
                        "0.64393, 0.65182, 0.66904, 0.70360, 0.77330, 0.93414, 1.3523", \
                        "0.65571, 0.66361, 0.68085, 0.71542, 0.78510, 0.94593, 1.3642", \
                        "0.68889, 0.69678, 0.71390, 0.74842, 0.81812, 0.97906, 1.3972", \
                        "0.77556, 0.78342, 0.80056, 0.83496, 0.90461, 1.0654, 1.4834", \
                        "0.98572, 0.99354, 1.0107, 1.0452, 1.1151, 1.2760, 1.6938", \
                        "1.4666, 1.4745, 1.4916, 1.5263, 1.5964, 1.7572, 2.1751");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094860, 0.10836, 0.14590, 0.26668, 0.62113, 1.5742, 4.1196", \
                        "0.094763, 0.10852, 0.14584, 0.26667, 0.62113, 1.5742, 4.1195", \
                        "0.094789, 0.10854, 0.14583, 0.26666, 0.62113, 1.5742, 4.1196", \
                        "0.094881, 0.10861, 0.14586, 0.26671, 0.62110, 1.5741, 4.1197", \
                        "0.094558, 0.10832, 0.14576, 0.26650, 0.62114, 1.5742, 4.1197", \
                        "0.093422, 0.10722, 0.14544, 0.26683, 0.62125, 1.5742, 4.1197", \
                        "0.093100, 0.10644, 0.14486, 0.26647, 0.62114, 1.5744, 4.1198");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034829, 0.040116, 0.052554, 0.081400, 0.15342, 0.35339, 0.90989", \
                        "0.034832, 0.040114, 0.052614, 0.081415, 0.15348, 0.35336, 0.90989", \
                        "0.034818, 0.040125, 0.052627, 0.081437, 0.15348, 0.35337, 0.90986", \
                        "0.034837, 0.040128, 0.052632, 0.081396, 0.15345, 0.35339, 0.90966", \
                        "0.034847, 0.040130, 0.052640, 0.081395, 0.15345, 0.35340, 0.91000", \
                        "0.034855, 0.040141, 0.052647, 0.081473, 0.15344, 0.35334, 0.91002", \
                        "0.034862, 0.040151, 0.052665, 0.081470, 0.15348, 0.35336, 0.90998");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069424, 0.083489, 0.11991, 0.21507, 0.46691, 1.1381, 2.9298", \
                        "0.072972, 0.087009, 0.12371, 0.21943, 0.47177, 1.1432, 2.9351", \
                        "0.082343, 0.096180, 0.13271, 0.22863, 0.48162, 1.1536, 2.9457", \
                        "0.10187, 0.11608, 0.15237, 0.24802, 0.50131, 1.1740, 2.9665", \
                        "0.13091, 0.14988, 0.19415, 0.29328, 0.54626, 1.2193, 3.0125", \
                        "0.18142, 0.20674, 0.26478, 0.38902, 0.65372, 1.3255, 3.1186", \
                        "0.28403, 0.31743, 0.39370, 0.55546, 0.88439, 1.5786, 3.3675");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019960, 0.023510, 0.032460, 0.055191, 0.11439, 0.27122, 0.68920", \
                        "0.024516, 0.028011, 0.036939, 0.059688, 0.11888, 0.27572, 0.69370", \
                        "0.034498, 0.038596, 0.047756, 0.070384, 0.12958, 0.28638, 0.70429", \
                        "0.047211, 0.053468, 0.067472, 0.095347, 0.15459, 0.31127, 0.72920", \
                        "0.059852, 0.069337, 0.090796, 0.13382, 0.21187, 0.36916, 0.78671", \
                        "0.064758, 0.079036, 0.11148, 0.17731, 0.29762, 0.50266, 0.92008", \
                        "0.041220, 0.062490, 0.11105, 0.21056, 0.39427, 0.70993, 1.2308");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060963, 0.079823, 0.12998, 0.26381, 0.62089, 1.5742, 4.1197", \
                        "0.061003, 0.079866, 0.13017, 0.26376, 0.62087, 1.5742, 4.1196", \
                        "0.061019, 0.079894, 0.13015, 0.26391, 0.62094, 1.5741, 4.1196", \
                        "0.066938, 0.083764, 0.13124, 0.26403, 0.62100, 1.5741, 4.1197", \
                        "0.091604, 0.10833, 0.15014, 0.27048, 0.62104, 1.5742, 4.1197", \
                        "0.13517, 0.15472, 0.20343, 0.31961, 0.63727, 1.5741, 4.1196", \
                        "0.20495, 0.22890, 0.28902, 0.42992, 0.74626, 1.6043, 4.1197");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016822, 0.021021, 0.032120, 0.061525, 0.14009, 0.35004, 0.91052", \
                        "0.016827, 0.020875, 0.032009, 0.061491, 0.14005, 0.34994, 0.91093", \
                        "0.022404, 0.025356, 0.034356, 0.061585, 0.14005, 0.35003, 0.91073", \
                        "0.035310, 0.039662, 0.049531, 0.071493, 0.14123, 0.34996, 0.91093", \
                        "0.058288, 0.064719, 0.079094, 0.10823, 0.16642, 0.35221, 0.91071", \
                        "0.099646, 0.10934, 0.13098, 0.17386, 0.25326, 0.40811, 0.91323", \
                        "0.17622, 0.19208, 0.22555, 0.28981, 0.40635, 0.61104, 1.0255");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010944, 0.012365, 0.016085, 0.025823, 0.051646, 0.12042, 0.30288", \
                        "0.010745, 0.012173, 0.015918, 0.025717, 0.051596, 0.12040, 0.30287", \
                        "0.010581, 0.011996, 0.015722, 0.025535, 0.051477, 0.12033, 0.30287", \
                        "0.010478, 0.011867, 0.015555, 0.025348, 0.051328, 0.12027, 0.30286", \
                        "0.010541, 0.011899, 0.015533, 0.025234, 0.051151, 0.12012, 0.30283", \
                        "0.011745, 0.012982, 0.016391, 0.025790, 0.051368, 0.12012, 0.30289", \
                        "0.016092, 0.017130, 0.020133, 0.028855, 0.053505, 0.12128, 0.30356");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00076758, -0.00057195, -0.0041767, -0.013818, -0.039568, -0.10836, -0.29200", \
                        "0.00064206, -0.00070064, -0.0042877, -0.013906, -0.039647, -0.10841, -0.29208", \
                        "0.00049501, -0.00084376, -0.0044007, -0.013984, -0.039707, -0.10846, -0.29213", \
                        "0.00041865, -0.00090552, -0.0044720, -0.014052, -0.039740, -0.10848, -0.29213", \
                        "0.00076998, -0.00061236, -0.0042688, -0.013934, -0.039690, -0.10846, -0.29214", \
                        "0.0023429, 0.00085856, -0.0030094, -0.013026, -0.039137, -0.10816, -0.29199", \
                        "0.0069397, 0.0053151, 0.0011207, -0.0095684, -0.036679, -0.10669, -0.29120");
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
                    values ("0.069424, 0.083489, 0.11991, 0.21507, 0.46691, 1.1381, 2.9298", \
                        "0.072972, 0.087009, 0.12371, 0.21943, 0.47177, 1.1432, 2.9351", \
                        "0.082343, 0.096180, 0.13271, 0.22863, 0.48162, 1.1536, 2.9457", \
                        "0.10187, 0.11608, 0.15237, 0.24802, 0.50131, 1.1740, 2.9665", \
                        "0.13091, 0.14988, 0.19415, 0.29328, 0.54626, 1.2193, 3.0125", \
                        "0.18142, 0.20674, 0.26478, 0.38902, 0.65372, 1.3255, 3.1186", \
                        "0.28403, 0.31743, 0.39370, 0.55546, 0.88439, 1.5786, 3.3675");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019960, 0.023510, 0.032460, 0.055191, 0.11439, 0.27122, 0.68920", \
                        "0.024516, 0.028011, 0.036939, 0.059688, 0.11888, 0.27572, 0.69370", \
                        "0.034498, 0.038596, 0.047756, 0.070384, 0.12958, 0.28638, 0.70429", \
                        "0.047211, 0.053468, 0.067472, 0.095347, 0.15459, 0.31127, 0.72920", \
                        "0.059852, 0.069337, 0.090796, 0.13382, 0.21187, 0.36916, 0.78671", \
                        "0.064758, 0.079036, 0.11148, 0.17731, 0.29762, 0.50266, 0.92008", \
                        "0.041220, 0.062490, 0.11105, 0.21056, 0.39427, 0.70993, 1.2308");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060963, 0.079823, 0.12998, 0.26381, 0.62089, 1.5742, 4.1197", \
                        "0.061003, 0.079866, 0.13017, 0.26376, 0.62087, 1.5742, 4.1196", \
                        "0.061019, 0.079894, 0.13015, 0.26391, 0.62094, 1.5741, 4.1196", \
                        "0.066938, 0.083764, 0.13124, 0.26403, 0.62100, 1.5741, 4.1197", \
                        "0.091604, 0.10833, 0.15014, 0.27048, 0.62104, 1.5742, 4.1197", \
                        "0.13517, 0.15472, 0.20343, 0.31961, 0.63727, 1.5741, 4.1196", \
                        "0.20495, 0.22890, 0.28902, 0.42992, 0.74626, 1.6043, 4.1197");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016822, 0.021021, 0.032120, 0.061525, 0.14009, 0.35004, 0.91052", \
                        "0.016827, 0.020875, 0.032009, 0.061491, 0.14005, 0.34994, 0.91093", \
                        "0.022404, 0.025356, 0.034356, 0.061585, 0.14005, 0.35003, 0.91073", \
                        "0.035310, 0.039662, 0.049531, 0.071493, 0.14123, 0.34996, 0.91093", \
                        "0.058288, 0.064719, 0.079094, 0.10823, 0.16642, 0.35221, 0.91071", \
                        "0.099646, 0.10934, 0.13098, 0.17386, 0.25326, 0.40811, 0.91323", \
                        "0.17622, 0.19208, 0.22555, 0.28981, 0.40635, 0.61104, 1.0255");
                }
            }
        }
    }
}
