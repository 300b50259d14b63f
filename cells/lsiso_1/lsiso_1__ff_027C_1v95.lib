/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_027C_1v95") {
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
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.9500);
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
        cell_leakage_power : 0.045955;
        leakage_power () {
            value : 0.043078;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.042508;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.049185;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.049047;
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
            capacitance : 0.0049047;
            rise_capacitance : 0.0049022;
            fall_capacitance : 0.0049073;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022915;
            rise_capacitance : 0.0022902;
            fall_capacitance : 0.0022928;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.075828;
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
                    values ("0.065709, 0.077934, 0.10920, 0.18968, 0.40060, 0.96112, 2.4568", \
                        "0.069096, 0.081232, 0.11245, 0.19320, 0.40451, 0.96529, 2.4610", \
                        "0.075446, 0.087363, 0.11842, 0.19932, 0.41114, 0.97236, 2.4683", \
                        "0.084109, 0.095917, 0.12660, 0.20724, 0.41941, 0.98121, 2.4774", \
                        "0.093635, 0.10522, 0.13540, 0.21547, 0.42740, 0.98968, 2.4865", \
                        "0.099066, 0.11065, 0.14015, 0.21891, 0.42982, 0.99189, 2.4892", \
                        "0.082882, 0.095515, 0.12474, 0.20165, 0.41017, 0.97075, 2.4678");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17282, 0.17820, 0.19012, 0.21426, 0.26299, 0.37346, 0.65832", \
                        "0.17386, 0.17921, 0.19110, 0.21522, 0.26396, 0.37445, 0.65926", \
                        "0.18292, 0.18825, 0.20011, 0.22420, 0.27293, 0.38344, 0.66816", \
                        "0.20489, 0.21022, 0.22205, 0.24614, 0.29487, 0.40538, 0.69023", \
                        "0.24071, 0.24605, 0.25794, 0.28207, 0.33085, 0.44137, 0.72619", \
                        "0.29984, 0.30518, 0.31709, 0.34132, 0.39036, 0.50147, 0.78657", \
                        "0.42131, 0.42680, 0.43905, 0.46393, 0.51394, 0.62584, 0.91170");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056689, 0.072103, 0.11372, 0.22492, 0.52177, 1.3148, 3.4322", \
                        "0.056641, 0.072140, 0.11369, 0.22491, 0.52171, 1.3147, 3.4322", \
                        "0.056771, 0.072300, 0.11379, 0.22494, 0.52173, 1.3147, 3.4322", \
                        "0.057415, 0.072824, 0.11403, 0.22490, 0.52182, 1.3148, 3.4324", \
                        "0.059023, 0.073911, 0.11471, 0.22538, 0.52190, 1.3147, 3.4322", \
                        "0.065737, 0.078564, 0.11626, 0.22566, 0.52203, 1.3148, 3.4321", \
                        "0.077320, 0.088466, 0.12150, 0.22608, 0.52231, 1.3153, 3.4326");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028110, 0.031742, 0.040345, 0.060165, 0.10866, 0.24192, 0.61564", \
                        "0.028114, 0.031755, 0.040373, 0.060191, 0.10866, 0.24196, 0.61559", \
                        "0.028122, 0.031766, 0.040382, 0.060194, 0.10868, 0.24197, 0.61554", \
                        "0.028131, 0.031778, 0.040407, 0.060216, 0.10868, 0.24194, 0.61564", \
                        "0.028457, 0.032100, 0.040648, 0.060370, 0.10873, 0.24199, 0.61561", \
                        "0.028400, 0.032036, 0.040717, 0.060630, 0.10928, 0.24294, 0.61593", \
                        "0.029629, 0.033363, 0.042181, 0.062395, 0.11113, 0.24411, 0.61730");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032103, 0.033861, 0.038357, 0.049936, 0.080348, 0.16117, 0.37648", \
                        "0.032053, 0.033786, 0.038279, 0.049902, 0.080380, 0.16125, 0.37656", \
                        "0.032347, 0.034042, 0.038516, 0.050175, 0.080726, 0.16166, 0.37700", \
                        "0.034106, 0.035763, 0.040170, 0.051785, 0.082380, 0.16338, 0.37881", \
                        "0.039180, 0.040794, 0.045098, 0.056600, 0.087171, 0.16824, 0.38378", \
                        "0.051555, 0.053091, 0.057276, 0.068607, 0.099007, 0.18006, 0.39573", \
                        "0.079364, 0.080841, 0.084869, 0.095940, 0.12601, 0.20690, 0.42267");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055883, 0.054395, 0.050360, 0.039354, 0.0093122, -0.071338, -0.28690", \
                        "0.054460, 0.052964, 0.048938, 0.037898, 0.0078668, -0.072782, -0.28832", \
                        "0.053655, 0.052138, 0.048087, 0.037040, 0.0070067, -0.073634, -0.28918", \
                        "0.054123, 0.052607, 0.048549, 0.037492, 0.0074577, -0.073180, -0.28873", \
                        "0.055951, 0.054424, 0.050359, 0.039293, 0.0092736, -0.071344, -0.28687", \
                        "0.060537, 0.058992, 0.054924, 0.043864, 0.013840, -0.066779, -0.28227", \
                        "0.075072, 0.073514, 0.069440, 0.058377, 0.028361, -0.052241, -0.26777");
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
                    values ("0.065709, 0.077934, 0.10920, 0.18968, 0.40060, 0.96112, 2.4568", \
                        "0.069096, 0.081232, 0.11245, 0.19320, 0.40451, 0.96529, 2.4610", \
                        "0.075446, 0.087363, 0.11842, 0.19932, 0.41114, 0.97236, 2.4683", \
                        "0.084109, 0.095917, 0.12660, 0.20724, 0.41941, 0.98121, 2.4774", \
                        "0.093635, 0.10522, 0.13540, 0.21547, 0.42740, 0.98968, 2.4865", \
                        "0.099066, 0.11065, 0.14015, 0.21891, 0.42982, 0.99189, 2.4892", \
                        "0.082882, 0.095515, 0.12474, 0.20165, 0.41017, 0.97075, 2.4678");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17282, 0.17820, 0.19012, 0.21426, 0.26299, 0.37346, 0.65832", \
                        "0.17386, 0.17921, 0.19110, 0.21522, 0.26396, 0.37445, 0.65926", \
                        "0.18292, 0.18825, 0.20011, 0.22420, 0.27293, 0.38344, 0.66816", \
                        "0.20489, 0.21022, 0.22205, 0.24614, 0.29487, 0.40538, 0.69023", \
                        "0.24071, 0.24605, 0.25794, 0.28207, 0.33085, 0.44137, 0.72619", \
                        "0.29984, 0.30518, 0.31709, 0.34132, 0.39036, 0.50147, 0.78657", \
                        "0.42131, 0.42680, 0.43905, 0.46393, 0.51394, 0.62584, 0.91170");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056689, 0.072103, 0.11372, 0.22492, 0.52177, 1.3148, 3.4322", \
                        "0.056641, 0.072140, 0.11369, 0.22491, 0.52171, 1.3147, 3.4322", \
                        "0.056771, 0.072300, 0.11379, 0.22494, 0.52173, 1.3147, 3.4322", \
                        "0.057415, 0.072824, 0.11403, 0.22490, 0.52182, 1.3148, 3.4324", \
                        "0.059023, 0.073911, 0.11471, 0.22538, 0.52190, 1.3147, 3.4322", \
                        "0.065737, 0.078564, 0.11626, 0.22566, 0.52203, 1.3148, 3.4321", \
                        "0.077320, 0.088466, 0.12150, 0.22608, 0.52231, 1.3153, 3.4326");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028110, 0.031742, 0.040345, 0.060165, 0.10866, 0.24192, 0.61564", \
                        "0.028114, 0.031755, 0.040373, 0.060191, 0.10866, 0.24196, 0.61559", \
                        "0.028122, 0.031766, 0.040382, 0.060194, 0.10868, 0.24197, 0.61554", \
                        "0.028131, 0.031778, 0.040407, 0.060216, 0.10868, 0.24194, 0.61564", \
                        "0.028457, 0.032100, 0.040648, 0.060370, 0.10873, 0.24199, 0.61561", \
                        "0.028400, 0.032036, 0.040717, 0.060630, 0.10928, 0.24294, 0.61593", \
                        "0.029629, 0.033363, 0.042181, 0.062395, 0.11113, 0.24411, 0.61730");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060871, 0.072531, 0.10295, 0.18258, 0.39307, 0.95342, 2.4490", \
                        "0.064409, 0.075962, 0.10642, 0.18637, 0.39741, 0.95809, 2.4539", \
                        "0.073508, 0.084914, 0.11505, 0.19490, 0.40631, 0.96760, 2.4637", \
                        "0.092331, 0.10478, 0.13499, 0.21455, 0.42581, 0.98759, 2.4842", \
                        "0.12336, 0.13929, 0.17675, 0.26129, 0.47209, 1.0337, 2.5308", \
                        "0.18528, 0.20548, 0.25321, 0.35815, 0.58339, 1.1432, 2.6393", \
                        "0.31371, 0.33959, 0.40035, 0.53431, 0.81446, 1.4043, 2.8954");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014953, 0.017361, 0.023462, 0.038944, 0.079223, 0.18597, 0.47048", \
                        "0.019318, 0.021570, 0.027540, 0.042986, 0.083262, 0.19000, 0.47448", \
                        "0.025864, 0.029214, 0.036793, 0.052635, 0.092813, 0.19950, 0.48399", \
                        "0.031502, 0.036569, 0.048080, 0.071442, 0.11529, 0.22165, 0.50595", \
                        "0.030976, 0.038510, 0.055776, 0.091245, 0.15702, 0.27359, 0.55708", \
                        "0.010283, 0.021493, 0.047333, 0.10054, 0.19997, 0.37342, 0.67668", \
                        "-0.064961, -0.048576, -0.010408, 0.069006, 0.21809, 0.47974, 0.92155");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056010, 0.071683, 0.11347, 0.22468, 0.52174, 1.3148, 3.4323", \
                        "0.056004, 0.071692, 0.11346, 0.22459, 0.52170, 1.3148, 3.4322", \
                        "0.056215, 0.071785, 0.11344, 0.22466, 0.52178, 1.3146, 3.4322", \
                        "0.063801, 0.077340, 0.11573, 0.22490, 0.52179, 1.3146, 3.4324", \
                        "0.086977, 0.10095, 0.13604, 0.23407, 0.52175, 1.3148, 3.4322", \
                        "0.12369, 0.14046, 0.18196, 0.28171, 0.54271, 1.3148, 3.4324", \
                        "0.19155, 0.20922, 0.25731, 0.37577, 0.64828, 1.3545, 3.4322");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012199, 0.015101, 0.022596, 0.042364, 0.095245, 0.23672, 0.61445", \
                        "0.013461, 0.015883, 0.022724, 0.042328, 0.095247, 0.23671, 0.61450", \
                        "0.020215, 0.022615, 0.028132, 0.044432, 0.095244, 0.23671, 0.61450", \
                        "0.032306, 0.035821, 0.043819, 0.060348, 0.10165, 0.23669, 0.61449", \
                        "0.053545, 0.058866, 0.070666, 0.094896, 0.14009, 0.25064, 0.61460", \
                        "0.092931, 0.10099, 0.11858, 0.15396, 0.22030, 0.33855, 0.63908", \
                        "0.16892, 0.18119, 0.20837, 0.26093, 0.35764, 0.52975, 0.82927");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013210, 0.014878, 0.019261, 0.030740, 0.061087, 0.14186, 0.35717", \
                        "0.012981, 0.014638, 0.019041, 0.030572, 0.060988, 0.14187, 0.35716", \
                        "0.012821, 0.014455, 0.018801, 0.030303, 0.060828, 0.14173, 0.35712", \
                        "0.012712, 0.014337, 0.018650, 0.030088, 0.060566, 0.14157, 0.35705", \
                        "0.013039, 0.014596, 0.018796, 0.030104, 0.060425, 0.14137, 0.35693", \
                        "0.015316, 0.016705, 0.020580, 0.031405, 0.061142, 0.14159, 0.35693", \
                        "0.022209, 0.023291, 0.026577, 0.036503, 0.065004, 0.14397, 0.35807");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0013072, -0.00026567, -0.0044946, -0.015810, -0.046032, -0.12674, -0.34233", \
                        "0.0011562, -0.00040972, -0.0046117, -0.015903, -0.046122, -0.12683, -0.34248", \
                        "0.0010081, -0.00055041, -0.0047396, -0.016007, -0.046182, -0.12686, -0.34249", \
                        "0.0010068, -0.00056437, -0.0047725, -0.016036, -0.046213, -0.12690, -0.34246", \
                        "0.0017202, 0.000061677, -0.0042892, -0.015739, -0.046048, -0.12682, -0.34242", \
                        "0.0044295, 0.0026348, -0.0020360, -0.014035, -0.044990, -0.12624, -0.34214", \
                        "0.011942, 0.0099707, 0.0048727, -0.0080601, -0.040585, -0.12358, -0.34072");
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
                    values ("0.060871, 0.072531, 0.10295, 0.18258, 0.39307, 0.95342, 2.4490", \
                        "0.064409, 0.075962, 0.10642, 0.18637, 0.39741, 0.95809, 2.4539", \
                        "0.073508, 0.084914, 0.11505, 0.19490, 0.40631, 0.96760, 2.4637", \
                        "0.092331, 0.10478, 0.13499, 0.21455, 0.42581, 0.98759, 2.4842", \
                        "0.12336, 0.13929, 0.17675, 0.26129, 0.47209, 1.0337, 2.5308", \
                        "0.18528, 0.20548, 0.25321, 0.35815, 0.58339, 1.1432, 2.6393", \
                        "0.31371, 0.33959, 0.40035, 0.53431, 0.81446, 1.4043, 2.8954");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014953, 0.017361, 0.023462, 0.038944, 0.079223, 0.18597, 0.47048", \
                        "0.019318, 0.021570, 0.027540, 0.042986, 0.083262, 0.19000, 0.47448", \
                        "0.025864, 0.029214, 0.036793, 0.052635, 0.092813, 0.19950, 0.48399", \
                        "0.031502, 0.036569, 0.048080, 0.071442, 0.11529, 0.22165, 0.50595", \
                        "0.030976, 0.038510, 0.055776, 0.091245, 0.15702, 0.27359, 0.55708", \
                        "0.010283, 0.021493, 0.047333, 0.10054, 0.19997, 0.37342, 0.67668", \
                        "-0.064961, -0.048576, -0.010408, 0.069006, 0.21809, 0.47974, 0.92155");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056010, 0.071683, 0.11347, 0.22468, 0.52174, 1.3148, 3.4323", \
                        "0.056004, 0.071692, 0.11346, 0.22459, 0.52170, 1.3148, 3.4322", \
                        "0.056215, 0.071785, 0.11344, 0.22466, 0.52178, 1.3146, 3.4322", \
                        "0.063801, 0.077340, 0.11573, 0.22490, 0.52179, 1.3146, 3.4324", \
                        "0.086977, 0.10095, 0.13604, 0.23407, 0.52175, 1.3148, 3.4322", \
                        "0.12369, 0.14046, 0.18196, 0.28171, 0.54271, 1.3148, 3.4324", \
                        "0.19155, 0.20922, 0.25731, 0.37577, 0.64828, 1.3545, 3.4322");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012199, 0.015101, 0.022596, 0.042364, 0.095245, 0.23672, 0.61445", \
                        "0.013461, 0.015883, 0.022724, 0.042328, 0.095247, 0.23671, 0.61450", \
                        "0.020215, 0.022615, 0.028132, 0.044432, 0.095244, 0.23671, 0.61450", \
                        "0.032306, 0.035821, 0.043819, 0.060348, 0.10165, 0.23669, 0.61449", \
                        "0.053545, 0.058866, 0.070666, 0.094896, 0.14009, 0.25064, 0.61460", \
                        "0.092931, 0.10099, 0.11858, 0.15396, 0.22030, 0.33855, 0.63908", \
                        "0.16892, 0.18119, 0.20837, 0.26093, 0.35764, 0.52975, 0.82927");
                }
            }
        }
    }
}
