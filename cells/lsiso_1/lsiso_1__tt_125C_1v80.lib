/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_125C_1v80") {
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
    operating_conditions ("tt_125C_1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80";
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
        cell_leakage_power : 0.30457;
        leakage_power () {
            value : 0.29790;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.25427;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.34434;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.32178;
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
            capacitance : 0.0048458;
            rise_capacitance : 0.0048461;
            fall_capacitance : 0.0048455;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022807;
            rise_capacitance : 0.0022777;
            fall_capacitance : 0.0022836;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.062296;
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
                    values ("0.086508, 0.10124, 0.13863, 0.23481, 0.48727, 1.1587, 2.9505", \
                        "0.090814, 0.10547, 0.14286, 0.23925, 0.49191, 1.1635, 2.9554", \
                        "0.099837, 0.11439, 0.15177, 0.24853, 0.50176, 1.1738, 2.9658", \
                        "0.11571, 0.13003, 0.16711, 0.26387, 0.51774, 1.1903, 2.9826", \
                        "0.13937, 0.15360, 0.19040, 0.28677, 0.54072, 1.2139, 3.0068", \
                        "0.17358, 0.18784, 0.22405, 0.31932, 0.57271, 1.2461, 3.0395", \
                        "0.21992, 0.23499, 0.27089, 0.36429, 0.61550, 1.2880, 3.0816");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23678, 0.24421, 0.26080, 0.29473, 0.36445, 0.52551, 0.94370", \
                        "0.23701, 0.24439, 0.26096, 0.29489, 0.36464, 0.52576, 0.94397", \
                        "0.24530, 0.25271, 0.26920, 0.30310, 0.37284, 0.53395, 0.95211", \
                        "0.26952, 0.27687, 0.29336, 0.32723, 0.39695, 0.55809, 0.97635", \
                        "0.31007, 0.31741, 0.33388, 0.36774, 0.43749, 0.59866, 1.0170", \
                        "0.36992, 0.37735, 0.39392, 0.42805, 0.49835, 0.66017, 1.0784", \
                        "0.47532, 0.48283, 0.49957, 0.53400, 0.60470, 0.76703, 1.1867");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071959, 0.090559, 0.14036, 0.27366, 0.63042, 1.5836, 4.1290", \
                        "0.072023, 0.090543, 0.14044, 0.27355, 0.63042, 1.5836, 4.1290", \
                        "0.072085, 0.090708, 0.14030, 0.27357, 0.63039, 1.5836, 4.1289", \
                        "0.072435, 0.091025, 0.14057, 0.27360, 0.63044, 1.5836, 4.1291", \
                        "0.074378, 0.092508, 0.14156, 0.27389, 0.63045, 1.5836, 4.1291", \
                        "0.080278, 0.096661, 0.14344, 0.27474, 0.63085, 1.5836, 4.1291", \
                        "0.093885, 0.10776, 0.14884, 0.27550, 0.63138, 1.5841, 4.1289");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038480, 0.043542, 0.055797, 0.084782, 0.15709, 0.35705, 0.91338", \
                        "0.038477, 0.043546, 0.055823, 0.084810, 0.15712, 0.35701, 0.91336", \
                        "0.038479, 0.043574, 0.055843, 0.084776, 0.15713, 0.35700, 0.91335", \
                        "0.038506, 0.043604, 0.055834, 0.084785, 0.15716, 0.35703, 0.91334", \
                        "0.038535, 0.043610, 0.055873, 0.084825, 0.15717, 0.35701, 0.91325", \
                        "0.038917, 0.044030, 0.056450, 0.085527, 0.15825, 0.35767, 0.91336", \
                        "0.039558, 0.044705, 0.057135, 0.086275, 0.15891, 0.35894, 0.91499");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028750, 0.030239, 0.034051, 0.043886, 0.069769, 0.13858, 0.32102", \
                        "0.028627, 0.030105, 0.033916, 0.043776, 0.069683, 0.13850, 0.32094", \
                        "0.028688, 0.030145, 0.033957, 0.043850, 0.069821, 0.13868, 0.32112", \
                        "0.029696, 0.031118, 0.034891, 0.044780, 0.070822, 0.13975, 0.32228", \
                        "0.033038, 0.034414, 0.038129, 0.047968, 0.074016, 0.14302, 0.32567", \
                        "0.041321, 0.042658, 0.046270, 0.055973, 0.081955, 0.15102, 0.33390", \
                        "0.060121, 0.061407, 0.064889, 0.074401, 0.10014, 0.16910, 0.35239");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048822, 0.047564, 0.044174, 0.034829, 0.0092862, -0.059448, -0.24312", \
                        "0.047509, 0.046253, 0.042853, 0.033491, 0.0079188, -0.060770, -0.24443", \
                        "0.046490, 0.045219, 0.041809, 0.032431, 0.0068687, -0.061818, -0.24549", \
                        "0.046324, 0.045052, 0.041622, 0.032238, 0.0066734, -0.062021, -0.24568", \
                        "0.047270, 0.045997, 0.042559, 0.033183, 0.0076151, -0.061066, -0.24474", \
                        "0.049890, 0.048612, 0.045165, 0.035770, 0.010220, -0.058455, -0.24206", \
                        "0.057751, 0.056468, 0.053004, 0.043611, 0.018068, -0.050609, -0.23425");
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
                    values ("0.086508, 0.10124, 0.13863, 0.23481, 0.48727, 1.1587, 2.9505", \
                        "0.090814, 0.10547, 0.14286, 0.23925, 0.49191, 1.1635, 2.9554", \
                        "0.099837, 0.11439, 0.15177, 0.24853, 0.50176, 1.1738, 2.9658", \
                        "0.11571, 0.13003, 0.16711, 0.26387, 0.51774, 1.1903, 2.9826", \
                        "0.13937, 0.15360, 0.19040, 0.28677, 0.54072, 1.2139, 3.0068", \
                        "0.17358, 0.18784, 0.22405, 0.31932, 0.57271, 1.2461, 3.0395", \
                        "0.21992, 0.23499, 0.27089, 0.36429, 0.61550, 1.2880, 3.0816");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23678, 0.24421, 0.26080, 0.29473, 0.36445, 0.52551, 0.94370", \
                        "0.23701, 0.24439, 0.26096, 0.29489, 0.36464, 0.52576, 0.94397", \
                        "0.24530, 0.25271, 0.26920, 0.30310, 0.37284, 0.53395, 0.95211", \
                        "0.26952, 0.27687, 0.29336, 0.32723, 0.39695, 0.55809, 0.97635", \
                        "0.31007, 0.31741, 0.33388, 0.36774, 0.43749, 0.59866, 1.0170", \
                        "0.36992, 0.37735, 0.39392, 0.42805, 0.49835, 0.66017, 1.0784", \
                        "0.47532, 0.48283, 0.49957, 0.53400, 0.60470, 0.76703, 1.1867");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071959, 0.090559, 0.14036, 0.27366, 0.63042, 1.5836, 4.1290", \
                        "0.072023, 0.090543, 0.14044, 0.27355, 0.63042, 1.5836, 4.1290", \
                        "0.072085, 0.090708, 0.14030, 0.27357, 0.63039, 1.5836, 4.1289", \
                        "0.072435, 0.091025, 0.14057, 0.27360, 0.63044, 1.5836, 4.1291", \
                        "0.074378, 0.092508, 0.14156, 0.27389, 0.63045, 1.5836, 4.1291", \
                        "0.080278, 0.096661, 0.14344, 0.27474, 0.63085, 1.5836, 4.1291", \
                        "0.093885, 0.10776, 0.14884, 0.27550, 0.63138, 1.5841, 4.1289");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038480, 0.043542, 0.055797, 0.084782, 0.15709, 0.35705, 0.91338", \
                        "0.038477, 0.043546, 0.055823, 0.084810, 0.15712, 0.35701, 0.91336", \
                        "0.038479, 0.043574, 0.055843, 0.084776, 0.15713, 0.35700, 0.91335", \
                        "0.038506, 0.043604, 0.055834, 0.084785, 0.15716, 0.35703, 0.91334", \
                        "0.038535, 0.043610, 0.055873, 0.084825, 0.15717, 0.35701, 0.91325", \
                        "0.038917, 0.044030, 0.056450, 0.085527, 0.15825, 0.35767, 0.91336", \
                        "0.039558, 0.044705, 0.057135, 0.086275, 0.15891, 0.35894, 0.91499");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076217, 0.090015, 0.12623, 0.22123, 0.47304, 1.1442, 2.9360", \
                        "0.079685, 0.093596, 0.13007, 0.22562, 0.47792, 1.1494, 2.9412", \
                        "0.089079, 0.10280, 0.13913, 0.23496, 0.48787, 1.1598, 2.9519", \
                        "0.10919, 0.12294, 0.15901, 0.25455, 0.50778, 1.1804, 2.9730", \
                        "0.14106, 0.15909, 0.20196, 0.29999, 0.55288, 1.2259, 3.0191", \
                        "0.19515, 0.21912, 0.27508, 0.39709, 0.66043, 1.3321, 3.1252", \
                        "0.30215, 0.33377, 0.40730, 0.56600, 0.89233, 1.5853, 3.3741");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021979, 0.025455, 0.034317, 0.056974, 0.11611, 0.27290, 0.69084", \
                        "0.026503, 0.029942, 0.038801, 0.061471, 0.12062, 0.27739, 0.69528", \
                        "0.036877, 0.040706, 0.049568, 0.072160, 0.13131, 0.28809, 0.70607", \
                        "0.050760, 0.056653, 0.070051, 0.097217, 0.15629, 0.31299, 0.73085", \
                        "0.065137, 0.074118, 0.094659, 0.13661, 0.21371, 0.37084, 0.78840", \
                        "0.072566, 0.086107, 0.11732, 0.18154, 0.30042, 0.50443, 0.92166", \
                        "0.052700, 0.072887, 0.11970, 0.21691, 0.39848, 0.71257, 1.2326");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070413, 0.089353, 0.13954, 0.27340, 0.63040, 1.5836, 4.1289", \
                        "0.070610, 0.089394, 0.13964, 0.27335, 0.63033, 1.5836, 4.1289", \
                        "0.070583, 0.089433, 0.13972, 0.27322, 0.63026, 1.5836, 4.1290", \
                        "0.075550, 0.092692, 0.14031, 0.27347, 0.63039, 1.5836, 4.1290", \
                        "0.10054, 0.11700, 0.15806, 0.27943, 0.63045, 1.5837, 4.1290", \
                        "0.14540, 0.16485, 0.21238, 0.32720, 0.64602, 1.5836, 4.1289", \
                        "0.21804, 0.24111, 0.30027, 0.43931, 0.75408, 1.6131, 4.1289");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019082, 0.023246, 0.034257, 0.063625, 0.14218, 0.35212, 0.91300", \
                        "0.018914, 0.023004, 0.034141, 0.063574, 0.14219, 0.35214, 0.91308", \
                        "0.023803, 0.026932, 0.036120, 0.063681, 0.14219, 0.35222, 0.91300", \
                        "0.037484, 0.041591, 0.051115, 0.073048, 0.14325, 0.35214, 0.91297", \
                        "0.061521, 0.067495, 0.081431, 0.10990, 0.16832, 0.35445, 0.91302", \
                        "0.10461, 0.11389, 0.13457, 0.17662, 0.25503, 0.40980, 0.91550", \
                        "0.18460, 0.19917, 0.23110, 0.29379, 0.40893, 0.61259, 1.0266");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011715, 0.013122, 0.016825, 0.026562, 0.052385, 0.12115, 0.30359", \
                        "0.011517, 0.012933, 0.016665, 0.026457, 0.052322, 0.12114, 0.30359", \
                        "0.011353, 0.012746, 0.016468, 0.026287, 0.052247, 0.12109, 0.30359", \
                        "0.011222, 0.012607, 0.016296, 0.026089, 0.052062, 0.12100, 0.30355", \
                        "0.011268, 0.012628, 0.016261, 0.025967, 0.051881, 0.12086, 0.30355", \
                        "0.012406, 0.013659, 0.017092, 0.026504, 0.052098, 0.12084, 0.30360", \
                        "0.016648, 0.017717, 0.020771, 0.029534, 0.054218, 0.12200, 0.30428");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0014863, 0.00016435, -0.0034602, -0.013102, -0.038855, -0.10762, -0.29129", \
                        "0.0013592, 0.000014465, -0.0035685, -0.013204, -0.038931, -0.10770, -0.29136", \
                        "0.0012175, -0.00010995, -0.0036794, -0.013275, -0.038979, -0.10775, -0.29141", \
                        "0.0011381, -0.00019299, -0.0037550, -0.013337, -0.039031, -0.10777, -0.29145", \
                        "0.0014550, 0.000076493, -0.0035693, -0.013229, -0.038976, -0.10775, -0.29142", \
                        "0.0029665, 0.0014955, -0.0023500, -0.012342, -0.038434, -0.10745, -0.29128", \
                        "0.0074892, 0.0058864, 0.0017191, -0.0089275, -0.036000, -0.10598, -0.29049");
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
                    values ("0.076217, 0.090015, 0.12623, 0.22123, 0.47304, 1.1442, 2.9360", \
                        "0.079685, 0.093596, 0.13007, 0.22562, 0.47792, 1.1494, 2.9412", \
                        "0.089079, 0.10280, 0.13913, 0.23496, 0.48787, 1.1598, 2.9519", \
                        "0.10919, 0.12294, 0.15901, 0.25455, 0.50778, 1.1804, 2.9730", \
                        "0.14106, 0.15909, 0.20196, 0.29999, 0.55288, 1.2259, 3.0191", \
                        "0.19515, 0.21912, 0.27508, 0.39709, 0.66043, 1.3321, 3.1252", \
                        "0.30215, 0.33377, 0.40730, 0.56600, 0.89233, 1.5853, 3.3741");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021979, 0.025455, 0.034317, 0.056974, 0.11611, 0.27290, 0.69084", \
                        "0.026503, 0.029942, 0.038801, 0.061471, 0.12062, 0.27739, 0.69528", \
                        "0.036877, 0.040706, 0.049568, 0.072160, 0.13131, 0.28809, 0.70607", \
                        "0.050760, 0.056653, 0.070051, 0.097217, 0.15629, 0.31299, 0.73085", \
                        "0.065137, 0.074118, 0.094659, 0.13661, 0.21371, 0.37084, 0.78840", \
                        "0.072566, 0.086107, 0.11732, 0.18154, 0.30042, 0.50443, 0.92166", \
                        "0.052700, 0.072887, 0.11970, 0.21691, 0.39848, 0.71257, 1.2326");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070413, 0.089353, 0.13954, 0.27340, 0.63040, 1.5836, 4.1289", \
                        "0.070610, 0.089394, 0.13964, 0.27335, 0.63033, 1.5836, 4.1289", \
                        "0.070583, 0.089433, 0.13972, 0.27322, 0.63026, 1.5836, 4.1290", \
                        "0.075550, 0.092692, 0.14031, 0.27347, 0.63039, 1.5836, 4.1290", \
                        "0.10054, 0.11700, 0.15806, 0.27943, 0.63045, 1.5837, 4.1290", \
                        "0.14540, 0.16485, 0.21238, 0.32720, 0.64602, 1.5836, 4.1289", \
                        "0.21804, 0.24111, 0.30027, 0.43931, 0.75408, 1.6131, 4.1289");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019082, 0.023246, 0.034257, 0.063625, 0.14218, 0.35212, 0.91300", \
                        "0.018914, 0.023004, 0.034141, 0.063574, 0.14219, 0.35214, 0.91308", \
                        "0.023803, 0.026932, 0.036120, 0.063681, 0.14219, 0.35222, 0.91300", \
                        "0.037484, 0.041591, 0.051115, 0.073048, 0.14325, 0.35214, 0.91297", \
                        "0.061521, 0.067495, 0.081431, 0.10990, 0.16832, 0.35445, 0.91302", \
                        "0.10461, 0.11389, 0.13457, 0.17662, 0.25503, 0.40980, 0.91550", \
                        "0.18460, 0.19917, 0.23110, 0.29379, 0.40893, 0.61259, 1.0266");
                }
            }
        }
    }
}
