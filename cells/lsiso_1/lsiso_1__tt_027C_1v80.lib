/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_027C_1v80") {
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
        cell_leakage_power : 0.025667;
        leakage_power () {
            value : 0.023614;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.023613;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.027147;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.028292;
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
            capacitance : 0.0047377;
            rise_capacitance : 0.0047357;
            fall_capacitance : 0.0047397;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022025;
            rise_capacitance : 0.0021993;
            fall_capacitance : 0.0022056;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057448;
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
                    values ("0.091561, 0.10787, 0.14981, 0.25833, 0.54373, 1.3030, 3.3294", \
                        "0.095888, 0.11211, 0.15407, 0.26288, 0.54856, 1.3081, 3.3345", \
                        "0.10533, 0.12142, 0.16337, 0.27255, 0.55892, 1.3189, 3.3455", \
                        "0.12208, 0.13802, 0.17974, 0.28897, 0.57596, 1.3366, 3.3636", \
                        "0.14880, 0.16466, 0.20614, 0.31512, 0.60226, 1.3636, 3.3913", \
                        "0.19224, 0.20793, 0.24887, 0.35722, 0.64421, 1.4060, 3.4344", \
                        "0.26963, 0.28541, 0.32556, 0.43259, 0.71842, 1.4800, 3.5091");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24576, 0.25288, 0.26843, 0.29951, 0.36217, 0.50434, 0.87013", \
                        "0.24660, 0.25375, 0.26926, 0.30033, 0.36302, 0.50519, 0.87107", \
                        "0.25680, 0.26390, 0.27937, 0.31041, 0.37308, 0.51525, 0.88100", \
                        "0.28663, 0.29368, 0.30914, 0.34017, 0.40284, 0.54501, 0.91091", \
                        "0.34459, 0.35166, 0.36711, 0.39812, 0.46081, 0.60298, 0.96893", \
                        "0.43933, 0.44646, 0.46198, 0.49322, 0.55635, 0.69877, 1.0647", \
                        "0.59825, 0.60531, 0.62079, 0.65192, 0.71483, 0.85749, 1.2246");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.075015, 0.095353, 0.15007, 0.29651, 0.68719, 1.7310, 4.5180", \
                        "0.075040, 0.095474, 0.15017, 0.29653, 0.68729, 1.7310, 4.5181", \
                        "0.075092, 0.095493, 0.15020, 0.29652, 0.68729, 1.7309, 4.5182", \
                        "0.075368, 0.095707, 0.15022, 0.29636, 0.68730, 1.7309, 4.5180", \
                        "0.076459, 0.096632, 0.15076, 0.29683, 0.68728, 1.7310, 4.5182", \
                        "0.079521, 0.098607, 0.15176, 0.29717, 0.68765, 1.7310, 4.5181", \
                        "0.089772, 0.10571, 0.15420, 0.29759, 0.68804, 1.7315, 4.5182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037005, 0.041335, 0.051942, 0.076891, 0.13882, 0.30877, 0.78432", \
                        "0.037010, 0.041335, 0.051917, 0.076889, 0.13885, 0.30874, 0.78439", \
                        "0.037047, 0.041389, 0.051972, 0.076939, 0.13884, 0.30878, 0.78422", \
                        "0.037067, 0.041446, 0.051964, 0.076957, 0.13886, 0.30878, 0.78438", \
                        "0.037075, 0.041459, 0.052011, 0.076966, 0.13885, 0.30873, 0.78438", \
                        "0.037446, 0.041866, 0.052415, 0.077552, 0.13958, 0.30904, 0.78442", \
                        "0.037238, 0.041589, 0.052241, 0.077295, 0.13936, 0.30976, 0.78579");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027671, 0.029152, 0.032953, 0.042777, 0.068655, 0.13744, 0.31938", \
                        "0.027576, 0.029043, 0.032843, 0.042697, 0.068605, 0.13741, 0.31933", \
                        "0.027539, 0.028989, 0.032785, 0.042681, 0.068644, 0.13749, 0.31951", \
                        "0.028236, 0.029664, 0.033438, 0.043332, 0.069355, 0.13826, 0.32032", \
                        "0.030745, 0.032154, 0.035895, 0.045752, 0.071804, 0.14080, 0.32301", \
                        "0.037084, 0.038448, 0.042140, 0.051935, 0.077957, 0.14701, 0.32950", \
                        "0.052147, 0.053463, 0.057048, 0.066729, 0.092646, 0.16170, 0.34468");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046624, 0.045411, 0.042085, 0.032791, 0.0072396, -0.061468, -0.24528", \
                        "0.045352, 0.044128, 0.040804, 0.031495, 0.0059496, -0.062756, -0.24641", \
                        "0.044371, 0.043152, 0.039810, 0.030479, 0.0049049, -0.063774, -0.24764", \
                        "0.043885, 0.042663, 0.039300, 0.029966, 0.0044097, -0.064282, -0.24796", \
                        "0.044286, 0.043059, 0.039694, 0.030354, 0.0048172, -0.063868, -0.24754", \
                        "0.045606, 0.044370, 0.041000, 0.031653, 0.0061116, -0.062574, -0.24620", \
                        "0.048719, 0.047473, 0.044103, 0.034764, 0.0092038, -0.059477, -0.24309");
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
                    values ("0.091561, 0.10787, 0.14981, 0.25833, 0.54373, 1.3030, 3.3294", \
                        "0.095888, 0.11211, 0.15407, 0.26288, 0.54856, 1.3081, 3.3345", \
                        "0.10533, 0.12142, 0.16337, 0.27255, 0.55892, 1.3189, 3.3455", \
                        "0.12208, 0.13802, 0.17974, 0.28897, 0.57596, 1.3366, 3.3636", \
                        "0.14880, 0.16466, 0.20614, 0.31512, 0.60226, 1.3636, 3.3913", \
                        "0.19224, 0.20793, 0.24887, 0.35722, 0.64421, 1.4060, 3.4344", \
                        "0.26963, 0.28541, 0.32556, 0.43259, 0.71842, 1.4800, 3.5091");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24576, 0.25288, 0.26843, 0.29951, 0.36217, 0.50434, 0.87013", \
                        "0.24660, 0.25375, 0.26926, 0.30033, 0.36302, 0.50519, 0.87107", \
                        "0.25680, 0.26390, 0.27937, 0.31041, 0.37308, 0.51525, 0.88100", \
                        "0.28663, 0.29368, 0.30914, 0.34017, 0.40284, 0.54501, 0.91091", \
                        "0.34459, 0.35166, 0.36711, 0.39812, 0.46081, 0.60298, 0.96893", \
                        "0.43933, 0.44646, 0.46198, 0.49322, 0.55635, 0.69877, 1.0647", \
                        "0.59825, 0.60531, 0.62079, 0.65192, 0.71483, 0.85749, 1.2246");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.075015, 0.095353, 0.15007, 0.29651, 0.68719, 1.7310, 4.5180", \
                        "0.075040, 0.095474, 0.15017, 0.29653, 0.68729, 1.7310, 4.5181", \
                        "0.075092, 0.095493, 0.15020, 0.29652, 0.68729, 1.7309, 4.5182", \
                        "0.075368, 0.095707, 0.15022, 0.29636, 0.68730, 1.7309, 4.5180", \
                        "0.076459, 0.096632, 0.15076, 0.29683, 0.68728, 1.7310, 4.5182", \
                        "0.079521, 0.098607, 0.15176, 0.29717, 0.68765, 1.7310, 4.5181", \
                        "0.089772, 0.10571, 0.15420, 0.29759, 0.68804, 1.7315, 4.5182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037005, 0.041335, 0.051942, 0.076891, 0.13882, 0.30877, 0.78432", \
                        "0.037010, 0.041335, 0.051917, 0.076889, 0.13885, 0.30874, 0.78439", \
                        "0.037047, 0.041389, 0.051972, 0.076939, 0.13884, 0.30878, 0.78422", \
                        "0.037067, 0.041446, 0.051964, 0.076957, 0.13886, 0.30878, 0.78438", \
                        "0.037075, 0.041459, 0.052011, 0.076966, 0.13885, 0.30873, 0.78438", \
                        "0.037446, 0.041866, 0.052415, 0.077552, 0.13958, 0.30904, 0.78442", \
                        "0.037238, 0.041589, 0.052241, 0.077295, 0.13936, 0.30976, 0.78579");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.082890, 0.098473, 0.13939, 0.24693, 0.53176, 1.2909, 3.3172", \
                        "0.087109, 0.10278, 0.14394, 0.25198, 0.53736, 1.2968, 3.3233", \
                        "0.099176, 0.11466, 0.15556, 0.26372, 0.54980, 1.3098, 3.3367", \
                        "0.12599, 0.14128, 0.18192, 0.28965, 0.57588, 1.3367, 3.3641", \
                        "0.17872, 0.19720, 0.24161, 0.34933, 0.63513, 1.3962, 3.4244", \
                        "0.26785, 0.29452, 0.35475, 0.48347, 0.77297, 1.5340, 3.5627", \
                        "0.41800, 0.45879, 0.54973, 0.73176, 1.0834, 1.8536, 3.8827");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019015, 0.022056, 0.029814, 0.049643, 0.10137, 0.23848, 0.60391", \
                        "0.023953, 0.026930, 0.034647, 0.054468, 0.10620, 0.24330, 0.60877", \
                        "0.034522, 0.038105, 0.046182, 0.065852, 0.11756, 0.25466, 0.62014", \
                        "0.048773, 0.054351, 0.066870, 0.092012, 0.14406, 0.28104, 0.64642", \
                        "0.064240, 0.073009, 0.092821, 0.13230, 0.20366, 0.34229, 0.70735", \
                        "0.072242, 0.086212, 0.11759, 0.18040, 0.29281, 0.48140, 0.84851", \
                        "0.047015, 0.068982, 0.11894, 0.21925, 0.39821, 0.69501, 1.1747");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074230, 0.094860, 0.14988, 0.29622, 0.68713, 1.7309, 4.5181", \
                        "0.074141, 0.094859, 0.14988, 0.29637, 0.68728, 1.7310, 4.5180", \
                        "0.074259, 0.094834, 0.14987, 0.29619, 0.68725, 1.7310, 4.5181", \
                        "0.076129, 0.095678, 0.14991, 0.29630, 0.68728, 1.7310, 4.5182", \
                        "0.094459, 0.11163, 0.15957, 0.29787, 0.68718, 1.7310, 4.5181", \
                        "0.13877, 0.15841, 0.20698, 0.32926, 0.69208, 1.7310, 4.5180", \
                        "0.22439, 0.24930, 0.30867, 0.44333, 0.76744, 1.7388, 4.5182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015442, 0.019054, 0.028493, 0.053621, 0.12089, 0.30085, 0.78169", \
                        "0.015518, 0.018945, 0.028351, 0.053596, 0.12091, 0.30088, 0.78180", \
                        "0.020734, 0.023315, 0.030877, 0.053905, 0.12089, 0.30087, 0.78173", \
                        "0.033119, 0.036914, 0.045496, 0.064260, 0.12262, 0.30096, 0.78173", \
                        "0.055173, 0.060998, 0.073899, 0.099792, 0.14948, 0.30474, 0.78177", \
                        "0.094427, 0.10371, 0.12399, 0.16296, 0.23344, 0.36356, 0.78689", \
                        "0.16429, 0.17998, 0.21263, 0.27440, 0.38143, 0.56254, 0.90767");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011133, 0.012544, 0.016253, 0.026000, 0.051828, 0.12058, 0.30252", \
                        "0.010945, 0.012356, 0.016089, 0.025892, 0.051769, 0.12056, 0.30252", \
                        "0.010793, 0.012189, 0.015900, 0.025714, 0.051668, 0.12051, 0.30251", \
                        "0.010693, 0.012078, 0.015750, 0.025533, 0.051483, 0.12041, 0.30247", \
                        "0.010628, 0.011999, 0.015656, 0.025378, 0.051291, 0.12025, 0.30247", \
                        "0.010635, 0.011997, 0.015628, 0.025307, 0.051165, 0.12007, 0.30246", \
                        "0.011226, 0.012516, 0.016032, 0.025569, 0.051261, 0.12004, 0.30260");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0012875, -0.000055771, -0.0036659, -0.013307, -0.039055, -0.10782, -0.29152", \
                        "0.0011747, -0.00015999, -0.0037539, -0.013383, -0.039128, -0.10784, -0.29151", \
                        "0.0010416, -0.00028709, -0.0038649, -0.013466, -0.039188, -0.10797, -0.29161", \
                        "0.00087670, -0.00043453, -0.0039887, -0.013552, -0.039240, -0.10799, -0.29164", \
                        "0.00079806, -0.00053588, -0.0040968, -0.013650, -0.039300, -0.10801, -0.29166", \
                        "0.0010454, -0.00032676, -0.0039649, -0.013609, -0.039313, -0.10802, -0.29166", \
                        "0.0021684, 0.00073090, -0.0030530, -0.012956, -0.038951, -0.10785, -0.29158");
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
                    values ("0.082890, 0.098473, 0.13939, 0.24693, 0.53176, 1.2909, 3.3172", \
                        "0.087109, 0.10278, 0.14394, 0.25198, 0.53736, 1.2968, 3.3233", \
                        "0.099176, 0.11466, 0.15556, 0.26372, 0.54980, 1.3098, 3.3367", \
                        "0.12599, 0.14128, 0.18192, 0.28965, 0.57588, 1.3367, 3.3641", \
                        "0.17872, 0.19720, 0.24161, 0.34933, 0.63513, 1.3962, 3.4244", \
                        "0.26785, 0.29452, 0.35475, 0.48347, 0.77297, 1.5340, 3.5627", \
                        "0.41800, 0.45879, 0.54973, 0.73176, 1.0834, 1.8536, 3.8827");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019015, 0.022056, 0.029814, 0.049643, 0.10137, 0.23848, 0.60391", \
                        "0.023953, 0.026930, 0.034647, 0.054468, 0.10620, 0.24330, 0.60877", \
                        "0.034522, 0.038105, 0.046182, 0.065852, 0.11756, 0.25466, 0.62014", \
                        "0.048773, 0.054351, 0.066870, 0.092012, 0.14406, 0.28104, 0.64642", \
                        "0.064240, 0.073009, 0.092821, 0.13230, 0.20366, 0.34229, 0.70735", \
                        "0.072242, 0.086212, 0.11759, 0.18040, 0.29281, 0.48140, 0.84851", \
                        "0.047015, 0.068982, 0.11894, 0.21925, 0.39821, 0.69501, 1.1747");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074230, 0.094860, 0.14988, 0.29622, 0.68713, 1.7309, 4.5181", \
                        "0.074141, 0.094859, 0.14988, 0.29637, 0.68728, 1.7310, 4.5180", \
                        "0.074259, 0.094834, 0.14987, 0.29619, 0.68725, 1.7310, 4.5181", \
                        "0.076129, 0.095678, 0.14991, 0.29630, 0.68728, 1.7310, 4.5182", \
                        "0.094459, 0.11163, 0.15957, 0.29787, 0.68718, 1.7310, 4.5181", \
                        "0.13877, 0.15841, 0.20698, 0.32926, 0.69208, 1.7310, 4.5180", \
                        "0.22439, 0.24930, 0.30867, 0.44333, 0.76744, 1.7388, 4.5182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015442, 0.019054, 0.028493, 0.053621, 0.12089, 0.30085, 0.78169", \
                        "0.015518, 0.018945, 0.028351, 0.053596, 0.12091, 0.30088, 0.78180", \
                        "0.020734, 0.023315, 0.030877, 0.053905, 0.12089, 0.30087, 0.78173", \
                        "0.033119, 0.036914, 0.045496, 0.064260, 0.12262, 0.30096, 0.78173", \
                        "0.055173, 0.060998, 0.073899, 0.099792, 0.14948, 0.30474, 0.78177", \
                        "0.094427, 0.10371, 0.12399, 0.16296, 0.23344, 0.36356, 0.78689", \
                        "0.16429, 0.17998, 0.21263, 0.27440, 0.38143, 0.56254, 0.90767");
                }
            }
        }
    }
}
