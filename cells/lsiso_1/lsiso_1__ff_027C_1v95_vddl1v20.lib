/* gatelabs standard cells at ff_027C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_027C_1v95_vddl1v20") {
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
    operating_conditions ("ff_027C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v20";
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
        cell_leakage_power : 0.037999;
        leakage_power () {
            value : 0.039536;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.038966;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.036815;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.036677;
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
            capacitance : 0.0046556;
            rise_capacitance : 0.0046571;
            fall_capacitance : 0.0046541;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022624;
            rise_capacitance : 0.0022585;
            fall_capacitance : 0.0022662;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.076240;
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
                    values ("0.085333, 0.097595, 0.12883, 0.20974, 0.42161, 0.98283, 2.4788", \
                        "0.091989, 0.10425, 0.13545, 0.21632, 0.42820, 0.98948, 2.4854", \
                        "0.10809, 0.12031, 0.15138, 0.23208, 0.44402, 1.0055, 2.5015", \
                        "0.14756, 0.15956, 0.19019, 0.27040, 0.48225, 1.0441, 2.5406", \
                        "0.23911, 0.25079, 0.28066, 0.35980, 0.57089, 1.1329, 2.6298", \
                        "0.43395, 0.44650, 0.47596, 0.55343, 0.76261, 1.3234, 2.8205", \
                        "0.84458, 0.85874, 0.88897, 0.96505, 1.1719, 1.7301, 3.2258");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30776, 0.31345, 0.32579, 0.35020, 0.39889, 0.50911, 0.79382", \
                        "0.31220, 0.31788, 0.33020, 0.35464, 0.40332, 0.51353, 0.79824", \
                        "0.32585, 0.33152, 0.34383, 0.36827, 0.41695, 0.52719, 0.81173", \
                        "0.36255, 0.36821, 0.38051, 0.40493, 0.45359, 0.56384, 0.84850", \
                        "0.45281, 0.45845, 0.47073, 0.49507, 0.54369, 0.65387, 0.93861", \
                        "0.66354, 0.66916, 0.68145, 0.70583, 0.75450, 0.86464, 1.1491", \
                        "1.0763, 1.0820, 1.0943, 1.1188, 1.1675, 1.2779, 1.5624");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051580, 0.066397, 0.10683, 0.21689, 0.51365, 1.3066, 3.4241", \
                        "0.051630, 0.066417, 0.10683, 0.21689, 0.51366, 1.3066, 3.4242", \
                        "0.051643, 0.066384, 0.10677, 0.21693, 0.51358, 1.3065, 3.4240", \
                        "0.051766, 0.066507, 0.10685, 0.21703, 0.51365, 1.3066, 3.4242", \
                        "0.055029, 0.068320, 0.10726, 0.21712, 0.51368, 1.3066, 3.4242", \
                        "0.064525, 0.076211, 0.11062, 0.21738, 0.51382, 1.3067, 3.4240", \
                        "0.073597, 0.084307, 0.11613, 0.21820, 0.51392, 1.3065, 3.4242");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025077, 0.028873, 0.037658, 0.057506, 0.10591, 0.23933, 0.61327", \
                        "0.025084, 0.028880, 0.037666, 0.057539, 0.10591, 0.23934, 0.61326", \
                        "0.025074, 0.028886, 0.037701, 0.057545, 0.10594, 0.23934, 0.61320", \
                        "0.025089, 0.028893, 0.037710, 0.057558, 0.10593, 0.23934, 0.61324", \
                        "0.025085, 0.028896, 0.037702, 0.057563, 0.10592, 0.23934, 0.61326", \
                        "0.025094, 0.028885, 0.037711, 0.057573, 0.10591, 0.23934, 0.61318", \
                        "0.025222, 0.029028, 0.037837, 0.057699, 0.10610, 0.23950, 0.61325");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033988, 0.035652, 0.040074, 0.051701, 0.082265, 0.16319, 0.37856", \
                        "0.033981, 0.035627, 0.040049, 0.051680, 0.082245, 0.16317, 0.37854", \
                        "0.034303, 0.035949, 0.040344, 0.051942, 0.082514, 0.16346, 0.37883", \
                        "0.036196, 0.037810, 0.042144, 0.053675, 0.084231, 0.16525, 0.38070", \
                        "0.042677, 0.044224, 0.048436, 0.059819, 0.090276, 0.17132, 0.38685", \
                        "0.057235, 0.058701, 0.062783, 0.073924, 0.10410, 0.18499, 0.40058", \
                        "0.086437, 0.087868, 0.091856, 0.10280, 0.13261, 0.21314, 0.42859");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049343, 0.047829, 0.043806, 0.032830, 0.0028267, -0.077868, -0.29350", \
                        "0.048722, 0.047210, 0.043185, 0.032187, 0.0021830, -0.078485, -0.29407", \
                        "0.048016, 0.046498, 0.042455, 0.031452, 0.0014460, -0.079207, -0.29479", \
                        "0.047452, 0.045917, 0.041868, 0.030852, 0.00083874, -0.079813, -0.29544", \
                        "0.047008, 0.045491, 0.041440, 0.030405, 0.00041021, -0.080259, -0.29584", \
                        "0.048640, 0.047110, 0.043040, 0.032008, 0.0020213, -0.078632, -0.29420", \
                        "0.054934, 0.053392, 0.049339, 0.038289, 0.0083191, -0.072308, -0.28786");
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
                    values ("0.085333, 0.097595, 0.12883, 0.20974, 0.42161, 0.98283, 2.4788", \
                        "0.091989, 0.10425, 0.13545, 0.21632, 0.42820, 0.98948, 2.4854", \
                        "0.10809, 0.12031, 0.15138, 0.23208, 0.44402, 1.0055, 2.5015", \
                        "0.14756, 0.15956, 0.19019, 0.27040, 0.48225, 1.0441, 2.5406", \
                        "0.23911, 0.25079, 0.28066, 0.35980, 0.57089, 1.1329, 2.6298", \
                        "0.43395, 0.44650, 0.47596, 0.55343, 0.76261, 1.3234, 2.8205", \
                        "0.84458, 0.85874, 0.88897, 0.96505, 1.1719, 1.7301, 3.2258");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30776, 0.31345, 0.32579, 0.35020, 0.39889, 0.50911, 0.79382", \
                        "0.31220, 0.31788, 0.33020, 0.35464, 0.40332, 0.51353, 0.79824", \
                        "0.32585, 0.33152, 0.34383, 0.36827, 0.41695, 0.52719, 0.81173", \
                        "0.36255, 0.36821, 0.38051, 0.40493, 0.45359, 0.56384, 0.84850", \
                        "0.45281, 0.45845, 0.47073, 0.49507, 0.54369, 0.65387, 0.93861", \
                        "0.66354, 0.66916, 0.68145, 0.70583, 0.75450, 0.86464, 1.1491", \
                        "1.0763, 1.0820, 1.0943, 1.1188, 1.1675, 1.2779, 1.5624");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051580, 0.066397, 0.10683, 0.21689, 0.51365, 1.3066, 3.4241", \
                        "0.051630, 0.066417, 0.10683, 0.21689, 0.51366, 1.3066, 3.4242", \
                        "0.051643, 0.066384, 0.10677, 0.21693, 0.51358, 1.3065, 3.4240", \
                        "0.051766, 0.066507, 0.10685, 0.21703, 0.51365, 1.3066, 3.4242", \
                        "0.055029, 0.068320, 0.10726, 0.21712, 0.51368, 1.3066, 3.4242", \
                        "0.064525, 0.076211, 0.11062, 0.21738, 0.51382, 1.3067, 3.4240", \
                        "0.073597, 0.084307, 0.11613, 0.21820, 0.51392, 1.3065, 3.4242");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025077, 0.028873, 0.037658, 0.057506, 0.10591, 0.23933, 0.61327", \
                        "0.025084, 0.028880, 0.037666, 0.057539, 0.10591, 0.23934, 0.61326", \
                        "0.025074, 0.028886, 0.037701, 0.057545, 0.10594, 0.23934, 0.61320", \
                        "0.025089, 0.028893, 0.037710, 0.057558, 0.10593, 0.23934, 0.61324", \
                        "0.025085, 0.028896, 0.037702, 0.057563, 0.10592, 0.23934, 0.61326", \
                        "0.025094, 0.028885, 0.037711, 0.057573, 0.10591, 0.23934, 0.61318", \
                        "0.025222, 0.029028, 0.037837, 0.057699, 0.10610, 0.23950, 0.61325");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054748, 0.066527, 0.097103, 0.17687, 0.38733, 0.94768, 2.4432", \
                        "0.058380, 0.070007, 0.10053, 0.18066, 0.39168, 0.95240, 2.4481", \
                        "0.067529, 0.078963, 0.10919, 0.18913, 0.40052, 0.96181, 2.4579", \
                        "0.085303, 0.098341, 0.12913, 0.20868, 0.42003, 0.98174, 2.4784", \
                        "0.11417, 0.13102, 0.16975, 0.25543, 0.46629, 1.0278, 2.5250", \
                        "0.17378, 0.19498, 0.24427, 0.35103, 0.57755, 1.1374, 2.6335", \
                        "0.29894, 0.32619, 0.38900, 0.52522, 0.80749, 1.3985, 2.8896");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013570, 0.016035, 0.022213, 0.037755, 0.078065, 0.18482, 0.46934", \
                        "0.017926, 0.020317, 0.026307, 0.041799, 0.082106, 0.18885, 0.47334", \
                        "0.023829, 0.027415, 0.035350, 0.051460, 0.091652, 0.19834, 0.48284", \
                        "0.028520, 0.033932, 0.045922, 0.069867, 0.11414, 0.22050, 0.50482", \
                        "0.026579, 0.034583, 0.052584, 0.088908, 0.15544, 0.27246, 0.55595", \
                        "0.0038343, 0.015711, 0.042549, 0.097044, 0.19760, 0.37189, 0.67555", \
                        "-0.074343, -0.057050, -0.017405, 0.063838, 0.21461, 0.47753, 0.92022");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047755, 0.063429, 0.10514, 0.21665, 0.51360, 1.3066, 3.4241", \
                        "0.047779, 0.063442, 0.10522, 0.21666, 0.51346, 1.3065, 3.4242", \
                        "0.048146, 0.063584, 0.10522, 0.21669, 0.51361, 1.3066, 3.4239", \
                        "0.056916, 0.070066, 0.10817, 0.21661, 0.51358, 1.3064, 3.4241", \
                        "0.079402, 0.093545, 0.12938, 0.22630, 0.51350, 1.3066, 3.4242", \
                        "0.11521, 0.13160, 0.17407, 0.27470, 0.53514, 1.3067, 3.4241", \
                        "0.18191, 0.19983, 0.24789, 0.36730, 0.64131, 1.3470, 3.4242");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010596, 0.013575, 0.021127, 0.040926, 0.093794, 0.23520, 0.61313", \
                        "0.012279, 0.014622, 0.021364, 0.040881, 0.093801, 0.23527, 0.61297", \
                        "0.018898, 0.021439, 0.027131, 0.043157, 0.093794, 0.23523, 0.61306", \
                        "0.030323, 0.034041, 0.042441, 0.059290, 0.10038, 0.23525, 0.61297", \
                        "0.050477, 0.056257, 0.068554, 0.093308, 0.13924, 0.24910, 0.61311", \
                        "0.088374, 0.097004, 0.11545, 0.15177, 0.21886, 0.33737, 0.63773", \
                        "0.16184, 0.17501, 0.20358, 0.25770, 0.35547, 0.52858, 0.82787");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012285, 0.013966, 0.018369, 0.029854, 0.060206, 0.14098, 0.35630", \
                        "0.012065, 0.013737, 0.018146, 0.029660, 0.060107, 0.14094, 0.35628", \
                        "0.011929, 0.013558, 0.017917, 0.029434, 0.059950, 0.14086, 0.35625", \
                        "0.011838, 0.013455, 0.017766, 0.029224, 0.059695, 0.14069, 0.35618", \
                        "0.012190, 0.013743, 0.017933, 0.029232, 0.059552, 0.14049, 0.35606", \
                        "0.014581, 0.015933, 0.019772, 0.030557, 0.060280, 0.14071, 0.35606", \
                        "0.021661, 0.022674, 0.025863, 0.035708, 0.064166, 0.14311, 0.35720");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00047970, -0.0010925, -0.0053201, -0.016634, -0.046856, -0.12757, -0.34314", \
                        "0.00032237, -0.0012362, -0.0054527, -0.016730, -0.046960, -0.12765, -0.34322", \
                        "0.00017509, -0.0013833, -0.0055678, -0.016827, -0.047006, -0.12768, -0.34331", \
                        "0.00019089, -0.0013861, -0.0055983, -0.016859, -0.047030, -0.12772, -0.34328", \
                        "0.00096188, -0.00071310, -0.0050842, -0.016544, -0.046868, -0.12764, -0.34324", \
                        "0.0037458, 0.0019383, -0.0027698, -0.014811, -0.045794, -0.12706, -0.34296", \
                        "0.011360, 0.0093633, 0.0042217, -0.0087711, -0.041351, -0.12438, -0.34153");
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
                    values ("0.054748, 0.066527, 0.097103, 0.17687, 0.38733, 0.94768, 2.4432", \
                        "0.058380, 0.070007, 0.10053, 0.18066, 0.39168, 0.95240, 2.4481", \
                        "0.067529, 0.078963, 0.10919, 0.18913, 0.40052, 0.96181, 2.4579", \
                        "0.085303, 0.098341, 0.12913, 0.20868, 0.42003, 0.98174, 2.4784", \
                        "0.11417, 0.13102, 0.16975, 0.25543, 0.46629, 1.0278, 2.5250", \
                        "0.17378, 0.19498, 0.24427, 0.35103, 0.57755, 1.1374, 2.6335", \
                        "0.29894, 0.32619, 0.38900, 0.52522, 0.80749, 1.3985, 2.8896");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013570, 0.016035, 0.022213, 0.037755, 0.078065, 0.18482, 0.46934", \
                        "0.017926, 0.020317, 0.026307, 0.041799, 0.082106, 0.18885, 0.47334", \
                        "0.023829, 0.027415, 0.035350, 0.051460, 0.091652, 0.19834, 0.48284", \
                        "0.028520, 0.033932, 0.045922, 0.069867, 0.11414, 0.22050, 0.50482", \
                        "0.026579, 0.034583, 0.052584, 0.088908, 0.15544, 0.27246, 0.55595", \
                        "0.0038343, 0.015711, 0.042549, 0.097044, 0.19760, 0.37189, 0.67555", \
                        "-0.074343, -0.057050, -0.017405, 0.063838, 0.21461, 0.47753, 0.92022");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047755, 0.063429, 0.10514, 0.21665, 0.51360, 1.3066, 3.4241", \
                        "0.047779, 0.063442, 0.10522, 0.21666, 0.51346, 1.3065, 3.4242", \
                        "0.048146, 0.063584, 0.10522, 0.21669, 0.51361, 1.3066, 3.4239", \
                        "0.056916, 0.070066, 0.10817, 0.21661, 0.51358, 1.3064, 3.4241", \
                        "0.079402, 0.093545, 0.12938, 0.22630, 0.51350, 1.3066, 3.4242", \
                        "0.11521, 0.13160, 0.17407, 0.27470, 0.53514, 1.3067, 3.4241", \
                        "0.18191, 0.19983, 0.24789, 0.36730, 0.64131, 1.3470, 3.4242");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010596, 0.013575, 0.021127, 0.040926, 0.093794, 0.23520, 0.61313", \
                        "0.012279, 0.014622, 0.021364, 0.040881, 0.093801, 0.23527, 0.61297", \
                        "0.018898, 0.021439, 0.027131, 0.043157, 0.093794, 0.23523, 0.61306", \
                        "0.030323, 0.034041, 0.042441, 0.059290, 0.10038, 0.23525, 0.61297", \
                        "0.050477, 0.056257, 0.068554, 0.093308, 0.13924, 0.24910, 0.61311", \
                        "0.088374, 0.097004, 0.11545, 0.15177, 0.21886, 0.33737, 0.63773", \
                        "0.16184, 0.17501, 0.20358, 0.25770, 0.35547, 0.52858, 0.82787");
                }
            }
        }
    }
}
