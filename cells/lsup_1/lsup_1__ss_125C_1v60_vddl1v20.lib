/* gatelabs standard cells at ss_125C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_125C_1v60_vddl1v20") {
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
    operating_conditions ("ss_125C_1v60_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.11241;
        leakage_power () {
            value : 0.10972;
            when : "!A";
        }
        leakage_power () {
            value : 0.11509;
            when : "A";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0044678;
            rise_capacitance : 0.0044653;
            fall_capacitance : 0.0044704;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.089047;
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
                    values ("0.10560, 0.11819, 0.14902, 0.22275, 0.41008, 0.90558, 2.2276", \
                        "0.11240, 0.12501, 0.15583, 0.22958, 0.41695, 0.91242, 2.2344", \
                        "0.12856, 0.14115, 0.17189, 0.24561, 0.43307, 0.92857, 2.2505", \
                        "0.16737, 0.17980, 0.21035, 0.28401, 0.47161, 0.96734, 2.2895", \
                        "0.25985, 0.27223, 0.30256, 0.37601, 0.56374, 1.0599, 2.3822", \
                        "0.45826, 0.47229, 0.50407, 0.57769, 0.76525, 1.2615, 2.5842", \
                        "0.88021, 0.89859, 0.93474, 1.0099, 1.1972, 1.6933, 3.0163");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.52367, 0.53595, 0.56159, 0.61121, 0.70922, 0.93039, 1.5008", \
                        "0.52677, 0.53908, 0.56471, 0.61434, 0.71242, 0.93354, 1.5040", \
                        "0.53777, 0.54998, 0.57563, 0.62525, 0.72330, 0.94448, 1.5149", \
                        "0.57110, 0.58333, 0.60894, 0.65847, 0.75649, 0.97766, 1.5481", \
                        "0.65833, 0.67061, 0.69624, 0.74574, 0.84363, 1.0648, 1.6351", \
                        "0.86680, 0.87906, 0.90467, 0.95423, 1.0521, 1.2732, 1.8435", \
                        "1.2867, 1.2989, 1.3246, 1.3741, 1.4720, 1.6932, 2.2633");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042997, 0.057073, 0.093319, 0.18851, 0.44843, 1.1498, 3.0257", \
                        "0.043082, 0.057067, 0.093413, 0.18877, 0.44845, 1.1498, 3.0257", \
                        "0.043002, 0.057042, 0.093399, 0.18876, 0.44837, 1.1497, 3.0257", \
                        "0.043057, 0.057163, 0.093357, 0.18868, 0.44843, 1.1498, 3.0258", \
                        "0.044292, 0.057939, 0.093597, 0.18864, 0.44833, 1.1498, 3.0257", \
                        "0.055975, 0.067244, 0.098733, 0.18985, 0.44864, 1.1499, 3.0258", \
                        "0.078303, 0.087083, 0.11247, 0.19464, 0.44958, 1.1500, 3.0256");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047609, 0.055252, 0.072714, 0.11229, 0.21027, 0.48082, 1.2372", \
                        "0.047658, 0.055303, 0.072679, 0.11231, 0.21030, 0.48091, 1.2372", \
                        "0.047609, 0.055352, 0.072726, 0.11232, 0.21029, 0.48098, 1.2374", \
                        "0.047605, 0.055340, 0.072693, 0.11232, 0.21033, 0.48086, 1.2373", \
                        "0.047587, 0.055353, 0.072729, 0.11235, 0.21042, 0.48085, 1.2377", \
                        "0.047662, 0.055288, 0.072741, 0.11235, 0.21033, 0.48099, 1.2375", \
                        "0.047671, 0.055430, 0.072842, 0.11237, 0.21045, 0.48096, 1.2376");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022212, 0.023338, 0.026319, 0.034111, 0.054554, 0.10896, 0.25409", \
                        "0.022162, 0.023288, 0.026267, 0.034048, 0.054481, 0.10891, 0.25404", \
                        "0.022149, 0.023268, 0.026244, 0.034023, 0.054486, 0.10889, 0.25405", \
                        "0.022413, 0.023523, 0.026470, 0.034248, 0.054736, 0.10917, 0.25432", \
                        "0.024034, 0.025124, 0.028043, 0.035801, 0.056319, 0.11081, 0.25598", \
                        "0.029055, 0.030110, 0.032978, 0.040684, 0.061185, 0.11571, 0.26094", \
                        "0.040818, 0.041819, 0.044602, 0.052204, 0.072609, 0.12712, 0.27242");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032334, 0.031314, 0.028585, 0.021180, 0.0010512, -0.053221, -0.19838", \
                        "0.031918, 0.030899, 0.028173, 0.020767, 0.00061080, -0.053649, -0.19884", \
                        "0.031316, 0.030308, 0.027562, 0.020150, 0.000016376, -0.054263, -0.19937", \
                        "0.030711, 0.029689, 0.026965, 0.019544, -0.00062471, -0.054873, -0.20005", \
                        "0.030233, 0.029207, 0.026476, 0.019058, -0.0010982, -0.055368, -0.20053", \
                        "0.030115, 0.029089, 0.026359, 0.018938, -0.0012314, -0.055495, -0.20062", \
                        "0.031660, 0.030629, 0.027905, 0.020471, 0.00030232, -0.053949, -0.19907");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "";
                sdf_cond : "";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10560, 0.11819, 0.14902, 0.22275, 0.41008, 0.90558, 2.2276", \
                        "0.11240, 0.12501, 0.15583, 0.22958, 0.41695, 0.91242, 2.2344", \
                        "0.12856, 0.14115, 0.17189, 0.24561, 0.43307, 0.92857, 2.2505", \
                        "0.16737, 0.17980, 0.21035, 0.28401, 0.47161, 0.96734, 2.2895", \
                        "0.25985, 0.27223, 0.30256, 0.37601, 0.56374, 1.0599, 2.3822", \
                        "0.45826, 0.47229, 0.50407, 0.57769, 0.76525, 1.2615, 2.5842", \
                        "0.88021, 0.89859, 0.93474, 1.0099, 1.1972, 1.6933, 3.0163");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.52367, 0.53595, 0.56159, 0.61121, 0.70922, 0.93039, 1.5008", \
                        "0.52677, 0.53908, 0.56471, 0.61434, 0.71242, 0.93354, 1.5040", \
                        "0.53777, 0.54998, 0.57563, 0.62525, 0.72330, 0.94448, 1.5149", \
                        "0.57110, 0.58333, 0.60894, 0.65847, 0.75649, 0.97766, 1.5481", \
                        "0.65833, 0.67061, 0.69624, 0.74574, 0.84363, 1.0648, 1.6351", \
                        "0.86680, 0.87906, 0.90467, 0.95423, 1.0521, 1.2732, 1.8435", \
                        "1.2867, 1.2989, 1.3246, 1.3741, 1.4720, 1.6932, 2.2633");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042997, 0.057073, 0.093319, 0.18851, 0.44843, 1.1498, 3.0257", \
                        "0.043082, 0.057067, 0.093413, 0.18877, 0.44845, 1.1498, 3.0257", \
                        "0.043002, 0.057042, 0.093399, 0.18876, 0.44837, 1.1497, 3.0257", \
                        "0.043057, 0.057163, 0.093357, 0.18868, 0.44843, 1.1498, 3.0258", \
                        "0.044292, 0.057939, 0.093597, 0.18864, 0.44833, 1.1498, 3.0257", \
                        "0.055975, 0.067244, 0.098733, 0.18985, 0.44864, 1.1499, 3.0258", \
                        "0.078303, 0.087083, 0.11247, 0.19464, 0.44958, 1.1500, 3.0256");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047609, 0.055252, 0.072714, 0.11229, 0.21027, 0.48082, 1.2372", \
                        "0.047658, 0.055303, 0.072679, 0.11231, 0.21030, 0.48091, 1.2372", \
                        "0.047609, 0.055352, 0.072726, 0.11232, 0.21029, 0.48098, 1.2374", \
                        "0.047605, 0.055340, 0.072693, 0.11232, 0.21033, 0.48086, 1.2373", \
                        "0.047587, 0.055353, 0.072729, 0.11235, 0.21042, 0.48085, 1.2377", \
                        "0.047662, 0.055288, 0.072741, 0.11235, 0.21033, 0.48099, 1.2375", \
                        "0.047671, 0.055430, 0.072842, 0.11237, 0.21045, 0.48096, 1.2376");
                }
            }
        }
    }
}
