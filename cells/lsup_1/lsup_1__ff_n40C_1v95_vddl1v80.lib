/* gatelabs standard cells at ff_n40C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_n40C_1v95_vddl1v80") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v80";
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
        cell_leakage_power : 0.033858;
        leakage_power () {
            value : 0.036506;
            when : "!A";
        }
        leakage_power () {
            value : 0.031209;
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
            capacitance : 0.0048228;
            rise_capacitance : 0.0048230;
            fall_capacitance : 0.0048225;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12540;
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
                    values ("0.043864, 0.051756, 0.071225, 0.11995, 0.24764, 0.58709, 1.4930", \
                        "0.048588, 0.056379, 0.075866, 0.12469, 0.25248, 0.59205, 1.4980", \
                        "0.058204, 0.065893, 0.085235, 0.13421, 0.26234, 0.60197, 1.5080", \
                        "0.073508, 0.081230, 0.10063, 0.14959, 0.27792, 0.61785, 1.5241", \
                        "0.097496, 0.10547, 0.12485, 0.17363, 0.30212, 0.64227, 1.5486", \
                        "0.13494, 0.14437, 0.16456, 0.21282, 0.34085, 0.68127, 1.5878", \
                        "0.19627, 0.20772, 0.23044, 0.27855, 0.40549, 0.74535, 1.6522");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17967, 0.18558, 0.19814, 0.22278, 0.27237, 0.38569, 0.67882", \
                        "0.18166, 0.18754, 0.20008, 0.22469, 0.27427, 0.38761, 0.68064", \
                        "0.19244, 0.19833, 0.21083, 0.23542, 0.28499, 0.39831, 0.69145", \
                        "0.22196, 0.22787, 0.24035, 0.26491, 0.31448, 0.42781, 0.72081", \
                        "0.27651, 0.28238, 0.29488, 0.31940, 0.36894, 0.48230, 0.77547", \
                        "0.36607, 0.37199, 0.38455, 0.40925, 0.45908, 0.57299, 0.86621", \
                        "0.52254, 0.52844, 0.54097, 0.56562, 0.61531, 0.72902, 1.0229");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026318, 0.035893, 0.061162, 0.12952, 0.31303, 0.80415, 2.1153", \
                        "0.026322, 0.035929, 0.061251, 0.12957, 0.31303, 0.80397, 2.1155", \
                        "0.026557, 0.036025, 0.061251, 0.12953, 0.31312, 0.80416, 2.1153", \
                        "0.027804, 0.037055, 0.061865, 0.12963, 0.31328, 0.80407, 2.1155", \
                        "0.031554, 0.039732, 0.063124, 0.13018, 0.31360, 0.80415, 2.1155", \
                        "0.040983, 0.047596, 0.067332, 0.13089, 0.31387, 0.80452, 2.1152", \
                        "0.052804, 0.058996, 0.075354, 0.13289, 0.31381, 0.80484, 2.1161");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024964, 0.028842, 0.037743, 0.058207, 0.10940, 0.25009, 0.64223", \
                        "0.024943, 0.028837, 0.037736, 0.058168, 0.10939, 0.25017, 0.64204", \
                        "0.024949, 0.028842, 0.037739, 0.058215, 0.10942, 0.25018, 0.64226", \
                        "0.024942, 0.028848, 0.037722, 0.058198, 0.10943, 0.25013, 0.64219", \
                        "0.024877, 0.028767, 0.037664, 0.058159, 0.10935, 0.25017, 0.64223", \
                        "0.025116, 0.029033, 0.037998, 0.058536, 0.10998, 0.25076, 0.64237", \
                        "0.025081, 0.028976, 0.037910, 0.058445, 0.10976, 0.25080, 0.64357");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025093, 0.026821, 0.031291, 0.042806, 0.073121, 0.15391, 0.36952", \
                        "0.025121, 0.026830, 0.031292, 0.042843, 0.073198, 0.15401, 0.36962", \
                        "0.025509, 0.027187, 0.031625, 0.043210, 0.073636, 0.15449, 0.37012", \
                        "0.026961, 0.028604, 0.032981, 0.044546, 0.075030, 0.15596, 0.37162", \
                        "0.030734, 0.032319, 0.036618, 0.048104, 0.078583, 0.15958, 0.37531", \
                        "0.039456, 0.040987, 0.045186, 0.056537, 0.086943, 0.16794, 0.38374", \
                        "0.058774, 0.060224, 0.064295, 0.075477, 0.10566, 0.18655, 0.40238");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045416, 0.043903, 0.039851, 0.028823, -0.0012034, -0.081864, -0.29743", \
                        "0.044267, 0.042745, 0.038682, 0.027641, -0.0023909, -0.083047, -0.29862", \
                        "0.043357, 0.041832, 0.037763, 0.026708, -0.0033258, -0.083979, -0.29955", \
                        "0.043141, 0.041623, 0.037548, 0.026491, -0.0035524, -0.084203, -0.29977", \
                        "0.043845, 0.042319, 0.038250, 0.027178, -0.0028491, -0.083496, -0.29907", \
                        "0.045585, 0.044062, 0.039976, 0.028896, -0.0011457, -0.081782, -0.29733", \
                        "0.049286, 0.047759, 0.043673, 0.032595, 0.0025595, -0.078086, -0.29362");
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
                    values ("0.043864, 0.051756, 0.071225, 0.11995, 0.24764, 0.58709, 1.4930", \
                        "0.048588, 0.056379, 0.075866, 0.12469, 0.25248, 0.59205, 1.4980", \
                        "0.058204, 0.065893, 0.085235, 0.13421, 0.26234, 0.60197, 1.5080", \
                        "0.073508, 0.081230, 0.10063, 0.14959, 0.27792, 0.61785, 1.5241", \
                        "0.097496, 0.10547, 0.12485, 0.17363, 0.30212, 0.64227, 1.5486", \
                        "0.13494, 0.14437, 0.16456, 0.21282, 0.34085, 0.68127, 1.5878", \
                        "0.19627, 0.20772, 0.23044, 0.27855, 0.40549, 0.74535, 1.6522");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17967, 0.18558, 0.19814, 0.22278, 0.27237, 0.38569, 0.67882", \
                        "0.18166, 0.18754, 0.20008, 0.22469, 0.27427, 0.38761, 0.68064", \
                        "0.19244, 0.19833, 0.21083, 0.23542, 0.28499, 0.39831, 0.69145", \
                        "0.22196, 0.22787, 0.24035, 0.26491, 0.31448, 0.42781, 0.72081", \
                        "0.27651, 0.28238, 0.29488, 0.31940, 0.36894, 0.48230, 0.77547", \
                        "0.36607, 0.37199, 0.38455, 0.40925, 0.45908, 0.57299, 0.86621", \
                        "0.52254, 0.52844, 0.54097, 0.56562, 0.61531, 0.72902, 1.0229");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026318, 0.035893, 0.061162, 0.12952, 0.31303, 0.80415, 2.1153", \
                        "0.026322, 0.035929, 0.061251, 0.12957, 0.31303, 0.80397, 2.1155", \
                        "0.026557, 0.036025, 0.061251, 0.12953, 0.31312, 0.80416, 2.1153", \
                        "0.027804, 0.037055, 0.061865, 0.12963, 0.31328, 0.80407, 2.1155", \
                        "0.031554, 0.039732, 0.063124, 0.13018, 0.31360, 0.80415, 2.1155", \
                        "0.040983, 0.047596, 0.067332, 0.13089, 0.31387, 0.80452, 2.1152", \
                        "0.052804, 0.058996, 0.075354, 0.13289, 0.31381, 0.80484, 2.1161");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024964, 0.028842, 0.037743, 0.058207, 0.10940, 0.25009, 0.64223", \
                        "0.024943, 0.028837, 0.037736, 0.058168, 0.10939, 0.25017, 0.64204", \
                        "0.024949, 0.028842, 0.037739, 0.058215, 0.10942, 0.25018, 0.64226", \
                        "0.024942, 0.028848, 0.037722, 0.058198, 0.10943, 0.25013, 0.64219", \
                        "0.024877, 0.028767, 0.037664, 0.058159, 0.10935, 0.25017, 0.64223", \
                        "0.025116, 0.029033, 0.037998, 0.058536, 0.10998, 0.25076, 0.64237", \
                        "0.025081, 0.028976, 0.037910, 0.058445, 0.10976, 0.25080, 0.64357");
                }
            }
        }
    }
}
