/* gatelabs standard cells at ff_125C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_125C_1v95_vddl1v80") {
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
    operating_conditions ("ff_125C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v80";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 2.5338;
        leakage_power () {
            value : 2.6739;
            when : "!A";
        }
        leakage_power () {
            value : 2.3937;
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
            capacitance : 0.0050045;
            rise_capacitance : 0.0050044;
            fall_capacitance : 0.0050046;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13190;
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
                    values ("0.045898, 0.053708, 0.072963, 0.12031, 0.24347, 0.57054, 1.4436", \
                        "0.050282, 0.058012, 0.077224, 0.12468, 0.24792, 0.57511, 1.4482", \
                        "0.059295, 0.066853, 0.085879, 0.13339, 0.25686, 0.58418, 1.4573", \
                        "0.072851, 0.080513, 0.099528, 0.14688, 0.27032, 0.59789, 1.4711", \
                        "0.091130, 0.099317, 0.11856, 0.16549, 0.28875, 0.61625, 1.4896", \
                        "0.11276, 0.12231, 0.14319, 0.18956, 0.31121, 0.63825, 1.5113", \
                        "0.13366, 0.14423, 0.16730, 0.21374, 0.33270, 0.65694, 1.5291");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17908, 0.18530, 0.19900, 0.22729, 0.28602, 0.42361, 0.78318", \
                        "0.17938, 0.18557, 0.19927, 0.22755, 0.28627, 0.42386, 0.78360", \
                        "0.18669, 0.19286, 0.20653, 0.23477, 0.29347, 0.43105, 0.79063", \
                        "0.20579, 0.21197, 0.22563, 0.25383, 0.31252, 0.45013, 0.80990", \
                        "0.23465, 0.24088, 0.25458, 0.28283, 0.34154, 0.47909, 0.83892", \
                        "0.28048, 0.28670, 0.30044, 0.32889, 0.38804, 0.52651, 0.88643", \
                        "0.37281, 0.37936, 0.39383, 0.42379, 0.48561, 0.62682, 0.98839");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026955, 0.036148, 0.060179, 0.12459, 0.29877, 0.76519, 2.0119", \
                        "0.026971, 0.036160, 0.060145, 0.12468, 0.29872, 0.76545, 2.0118", \
                        "0.027431, 0.036436, 0.060325, 0.12452, 0.29874, 0.76541, 2.0118", \
                        "0.029710, 0.038349, 0.061448, 0.12495, 0.29872, 0.76525, 2.0119", \
                        "0.035277, 0.043164, 0.064441, 0.12598, 0.29902, 0.76523, 2.0119", \
                        "0.044966, 0.052822, 0.071899, 0.12840, 0.29945, 0.76581, 2.0121", \
                        "0.056276, 0.064472, 0.082360, 0.13372, 0.29998, 0.76637, 2.0127");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027867, 0.032445, 0.043342, 0.069170, 0.13442, 0.31504, 0.81534", \
                        "0.027852, 0.032410, 0.043338, 0.069180, 0.13440, 0.31504, 0.81554", \
                        "0.027852, 0.032397, 0.043331, 0.069174, 0.13443, 0.31504, 0.81554", \
                        "0.027821, 0.032395, 0.043311, 0.069173, 0.13444, 0.31502, 0.81553", \
                        "0.028233, 0.032753, 0.043658, 0.069341, 0.13451, 0.31495, 0.81552", \
                        "0.028283, 0.032863, 0.043855, 0.069831, 0.13538, 0.31619, 0.81539", \
                        "0.030645, 0.035448, 0.046847, 0.073667, 0.14007, 0.31993, 0.81762");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027092, 0.028811, 0.033270, 0.044803, 0.075129, 0.15594, 0.37157", \
                        "0.027106, 0.028802, 0.033248, 0.044805, 0.075160, 0.15599, 0.37162", \
                        "0.027790, 0.029438, 0.033838, 0.045407, 0.075820, 0.15668, 0.37233", \
                        "0.030173, 0.031756, 0.036037, 0.047526, 0.077958, 0.15888, 0.37456", \
                        "0.036438, 0.037923, 0.042041, 0.053323, 0.083637, 0.16455, 0.38025", \
                        "0.051075, 0.052438, 0.056321, 0.067237, 0.097216, 0.17792, 0.39360", \
                        "0.083195, 0.084446, 0.088072, 0.098524, 0.12777, 0.20779, 0.42319");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049792, 0.048083, 0.043744, 0.032464, 0.0022998, -0.078420, -0.29401", \
                        "0.048578, 0.046862, 0.042514, 0.031224, 0.0010546, -0.079661, -0.29524", \
                        "0.047734, 0.046015, 0.041661, 0.030354, 0.00017755, -0.080535, -0.29611", \
                        "0.048259, 0.046543, 0.042191, 0.030868, 0.00069041, -0.080021, -0.29559", \
                        "0.050162, 0.048438, 0.044059, 0.032726, 0.0025467, -0.078129, -0.29370", \
                        "0.055642, 0.053913, 0.049528, 0.038180, 0.0079981, -0.072696, -0.28819", \
                        "0.073911, 0.072153, 0.067721, 0.056334, 0.026164, -0.054487, -0.27003");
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
                    values ("0.045898, 0.053708, 0.072963, 0.12031, 0.24347, 0.57054, 1.4436", \
                        "0.050282, 0.058012, 0.077224, 0.12468, 0.24792, 0.57511, 1.4482", \
                        "0.059295, 0.066853, 0.085879, 0.13339, 0.25686, 0.58418, 1.4573", \
                        "0.072851, 0.080513, 0.099528, 0.14688, 0.27032, 0.59789, 1.4711", \
                        "0.091130, 0.099317, 0.11856, 0.16549, 0.28875, 0.61625, 1.4896", \
                        "0.11276, 0.12231, 0.14319, 0.18956, 0.31121, 0.63825, 1.5113", \
                        "0.13366, 0.14423, 0.16730, 0.21374, 0.33270, 0.65694, 1.5291");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17908, 0.18530, 0.19900, 0.22729, 0.28602, 0.42361, 0.78318", \
                        "0.17938, 0.18557, 0.19927, 0.22755, 0.28627, 0.42386, 0.78360", \
                        "0.18669, 0.19286, 0.20653, 0.23477, 0.29347, 0.43105, 0.79063", \
                        "0.20579, 0.21197, 0.22563, 0.25383, 0.31252, 0.45013, 0.80990", \
                        "0.23465, 0.24088, 0.25458, 0.28283, 0.34154, 0.47909, 0.83892", \
                        "0.28048, 0.28670, 0.30044, 0.32889, 0.38804, 0.52651, 0.88643", \
                        "0.37281, 0.37936, 0.39383, 0.42379, 0.48561, 0.62682, 0.98839");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026955, 0.036148, 0.060179, 0.12459, 0.29877, 0.76519, 2.0119", \
                        "0.026971, 0.036160, 0.060145, 0.12468, 0.29872, 0.76545, 2.0118", \
                        "0.027431, 0.036436, 0.060325, 0.12452, 0.29874, 0.76541, 2.0118", \
                        "0.029710, 0.038349, 0.061448, 0.12495, 0.29872, 0.76525, 2.0119", \
                        "0.035277, 0.043164, 0.064441, 0.12598, 0.29902, 0.76523, 2.0119", \
                        "0.044966, 0.052822, 0.071899, 0.12840, 0.29945, 0.76581, 2.0121", \
                        "0.056276, 0.064472, 0.082360, 0.13372, 0.29998, 0.76637, 2.0127");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027867, 0.032445, 0.043342, 0.069170, 0.13442, 0.31504, 0.81534", \
                        "0.027852, 0.032410, 0.043338, 0.069180, 0.13440, 0.31504, 0.81554", \
                        "0.027852, 0.032397, 0.043331, 0.069174, 0.13443, 0.31504, 0.81554", \
                        "0.027821, 0.032395, 0.043311, 0.069173, 0.13444, 0.31502, 0.81553", \
                        "0.028233, 0.032753, 0.043658, 0.069341, 0.13451, 0.31495, 0.81552", \
                        "0.028283, 0.032863, 0.043855, 0.069831, 0.13538, 0.31619, 0.81539", \
                        "0.030645, 0.035448, 0.046847, 0.073667, 0.14007, 0.31993, 0.81762");
                }
            }
        }
    }
}
