/* gatelabs standard cells at tt_n40C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_n40C_1v80_vddl1v20") {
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
    nom_temperature : -40.000;
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.019771;
        leakage_power () {
            value : 0.021088;
            when : "!A";
        }
        leakage_power () {
            value : 0.018455;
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
            capacitance : 0.0043641;
            rise_capacitance : 0.0043652;
            fall_capacitance : 0.0043631;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10996;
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
                    values ("0.085064, 0.094802, 0.11884, 0.17795, 0.33136, 0.73795, 1.8222", \
                        "0.092343, 0.10207, 0.12608, 0.18519, 0.33869, 0.74522, 1.8295", \
                        "0.10967, 0.11939, 0.14333, 0.20234, 0.35588, 0.76243, 1.8468", \
                        "0.15155, 0.16118, 0.18493, 0.24373, 0.39730, 0.80412, 1.8886", \
                        "0.25278, 0.26235, 0.28592, 0.34451, 0.49803, 0.90508, 1.9898", \
                        "0.47770, 0.48859, 0.51277, 0.57107, 0.72419, 1.1313, 2.2163", \
                        "0.96644, 0.98045, 1.0074, 1.0658, 1.2185, 1.6252, 2.7104");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63362, 0.64122, 0.65675, 0.68644, 0.74438, 0.87322, 1.2031", \
                        "0.63752, 0.64512, 0.66065, 0.69037, 0.74827, 0.87714, 1.2071", \
                        "0.65174, 0.65930, 0.67484, 0.70448, 0.76244, 0.89124, 1.2213", \
                        "0.69364, 0.70125, 0.71677, 0.74641, 0.80437, 0.93323, 1.2632", \
                        "0.80034, 0.80787, 0.82334, 0.85289, 0.91073, 1.0394, 1.3693", \
                        "1.0535, 1.0609, 1.0765, 1.1061, 1.1639, 1.2925, 1.6221", \
                        "1.6442, 1.6517, 1.6672, 1.6969, 1.7548, 1.8835, 2.2129");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031850, 0.042616, 0.071316, 0.14927, 0.36228, 0.93329, 2.4598", \
                        "0.031818, 0.042644, 0.071286, 0.14925, 0.36225, 0.93330, 2.4597", \
                        "0.031772, 0.042591, 0.071271, 0.14940, 0.36227, 0.93344, 2.4598", \
                        "0.031762, 0.042568, 0.071254, 0.14939, 0.36231, 0.93348, 2.4596", \
                        "0.032820, 0.043155, 0.071376, 0.14940, 0.36232, 0.93337, 2.4597", \
                        "0.042169, 0.050259, 0.074466, 0.14983, 0.36236, 0.93340, 2.4596", \
                        "0.057942, 0.063773, 0.082641, 0.15151, 0.36267, 0.93350, 2.4600");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028350, 0.032962, 0.043164, 0.065921, 0.12089, 0.27128, 0.69458", \
                        "0.028403, 0.032877, 0.043128, 0.065881, 0.12086, 0.27128, 0.69458", \
                        "0.028419, 0.032972, 0.043136, 0.065894, 0.12090, 0.27128, 0.69458", \
                        "0.028354, 0.032956, 0.043127, 0.065941, 0.12089, 0.27129, 0.69455", \
                        "0.028407, 0.032970, 0.043119, 0.065933, 0.12091, 0.27128, 0.69458", \
                        "0.028455, 0.032994, 0.043170, 0.065944, 0.12092, 0.27128, 0.69457", \
                        "0.028347, 0.032967, 0.043160, 0.065958, 0.12093, 0.27128, 0.69459");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027565, 0.028973, 0.032732, 0.042606, 0.068555, 0.13746, 0.32121", \
                        "0.027499, 0.028907, 0.032665, 0.042535, 0.068491, 0.13739, 0.32113", \
                        "0.027550, 0.028956, 0.032700, 0.042555, 0.068511, 0.13744, 0.32119", \
                        "0.028201, 0.029600, 0.033317, 0.043132, 0.069097, 0.13805, 0.32183", \
                        "0.031594, 0.032967, 0.036658, 0.046443, 0.072397, 0.14142, 0.32525", \
                        "0.040779, 0.042117, 0.045743, 0.055470, 0.081389, 0.15043, 0.33434", \
                        "0.061028, 0.062308, 0.065859, 0.075523, 0.10136, 0.17035, 0.35430");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045478, 0.044202, 0.040775, 0.031407, 0.0058946, -0.062796, -0.24651", \
                        "0.044868, 0.043601, 0.040156, 0.030814, 0.0052854, -0.063418, -0.24710", \
                        "0.044123, 0.042860, 0.039413, 0.030040, 0.0045281, -0.064169, -0.24786", \
                        "0.043463, 0.042206, 0.038751, 0.029375, 0.0038476, -0.064850, -0.24855", \
                        "0.042963, 0.041696, 0.038260, 0.028891, 0.0033406, -0.065357, -0.24905", \
                        "0.042598, 0.041325, 0.037903, 0.028522, 0.0029624, -0.065720, -0.24942", \
                        "0.042311, 0.041029, 0.037594, 0.028200, 0.0026468, -0.066035, -0.24973");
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
                    values ("0.085064, 0.094802, 0.11884, 0.17795, 0.33136, 0.73795, 1.8222", \
                        "0.092343, 0.10207, 0.12608, 0.18519, 0.33869, 0.74522, 1.8295", \
                        "0.10967, 0.11939, 0.14333, 0.20234, 0.35588, 0.76243, 1.8468", \
                        "0.15155, 0.16118, 0.18493, 0.24373, 0.39730, 0.80412, 1.8886", \
                        "0.25278, 0.26235, 0.28592, 0.34451, 0.49803, 0.90508, 1.9898", \
                        "0.47770, 0.48859, 0.51277, 0.57107, 0.72419, 1.1313, 2.2163", \
                        "0.96644, 0.98045, 1.0074, 1.0658, 1.2185, 1.6252, 2.7104");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63362, 0.64122, 0.65675, 0.68644, 0.74438, 0.87322, 1.2031", \
                        "0.63752, 0.64512, 0.66065, 0.69037, 0.74827, 0.87714, 1.2071", \
                        "0.65174, 0.65930, 0.67484, 0.70448, 0.76244, 0.89124, 1.2213", \
                        "0.69364, 0.70125, 0.71677, 0.74641, 0.80437, 0.93323, 1.2632", \
                        "0.80034, 0.80787, 0.82334, 0.85289, 0.91073, 1.0394, 1.3693", \
                        "1.0535, 1.0609, 1.0765, 1.1061, 1.1639, 1.2925, 1.6221", \
                        "1.6442, 1.6517, 1.6672, 1.6969, 1.7548, 1.8835, 2.2129");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031850, 0.042616, 0.071316, 0.14927, 0.36228, 0.93329, 2.4598", \
                        "0.031818, 0.042644, 0.071286, 0.14925, 0.36225, 0.93330, 2.4597", \
                        "0.031772, 0.042591, 0.071271, 0.14940, 0.36227, 0.93344, 2.4598", \
                        "0.031762, 0.042568, 0.071254, 0.14939, 0.36231, 0.93348, 2.4596", \
                        "0.032820, 0.043155, 0.071376, 0.14940, 0.36232, 0.93337, 2.4597", \
                        "0.042169, 0.050259, 0.074466, 0.14983, 0.36236, 0.93340, 2.4596", \
                        "0.057942, 0.063773, 0.082641, 0.15151, 0.36267, 0.93350, 2.4600");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028350, 0.032962, 0.043164, 0.065921, 0.12089, 0.27128, 0.69458", \
                        "0.028403, 0.032877, 0.043128, 0.065881, 0.12086, 0.27128, 0.69458", \
                        "0.028419, 0.032972, 0.043136, 0.065894, 0.12090, 0.27128, 0.69458", \
                        "0.028354, 0.032956, 0.043127, 0.065941, 0.12089, 0.27129, 0.69455", \
                        "0.028407, 0.032970, 0.043119, 0.065933, 0.12091, 0.27128, 0.69458", \
                        "0.028455, 0.032994, 0.043170, 0.065944, 0.12092, 0.27128, 0.69457", \
                        "0.028347, 0.032967, 0.043160, 0.065958, 0.12093, 0.27128, 0.69459");
                }
            }
        }
    }
}
