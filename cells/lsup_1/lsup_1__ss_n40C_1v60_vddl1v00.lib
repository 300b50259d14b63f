/* gatelabs standard cells at ss_n40C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_n40C_1v60_vddl1v00") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.012423;
        leakage_power () {
            value : 0.012657;
            when : "!A";
        }
        leakage_power () {
            value : 0.012190;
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
            capacitance : 0.0037226;
            rise_capacitance : 0.0040822;
            fall_capacitance : 0.0033630;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.058091;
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
                    values ("0.46474, 0.48767, 0.53456, 0.64443, 0.93398, 1.7023, 3.7507", \
                        "0.47144, 0.49429, 0.54105, 0.65099, 0.94059, 1.7088, 3.7573", \
                        "0.48914, 0.51173, 0.55838, 0.66829, 0.95796, 1.7262, 3.7747", \
                        "0.53365, 0.55645, 0.60291, 0.71278, 1.0023, 1.7707, 3.8193", \
                        "0.64200, 0.66481, 0.71112, 0.82093, 1.1103, 1.8788, 3.9275", \
                        "0.90036, 0.92285, 0.96898, 1.0784, 1.3677, 2.1362, 4.1853", \
                        "1.5353, 1.5574, 1.6035, 1.7126, 2.0012, 2.7697, 4.8193");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("19.058, 19.068, 19.092, 19.134, 19.223, 19.423, 19.923", \
                        "19.024, 19.035, 19.057, 19.102, 19.189, 19.390, 19.891", \
                        "18.965, 18.976, 19.000, 19.043, 19.130, 19.332, 19.833", \
                        "18.891, 18.901, 18.926, 18.970, 19.057, 19.258, 19.760", \
                        "18.856, 18.867, 18.889, 18.932, 19.026, 19.221, 19.723", \
                        "18.984, 18.993, 19.018, 19.062, 19.156, 19.350, 19.853", \
                        "19.518, 19.528, 19.552, 19.595, 19.677, 19.863, 20.367");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10581, 0.11515, 0.15032, 0.28157, 0.66891, 1.7101, 4.4925", \
                        "0.10533, 0.11486, 0.15000, 0.28159, 0.66897, 1.7100, 4.4926", \
                        "0.10463, 0.11434, 0.14989, 0.28166, 0.66890, 1.7100, 4.4926", \
                        "0.10419, 0.11384, 0.14984, 0.28162, 0.66891, 1.7101, 4.4926", \
                        "0.10364, 0.11359, 0.14935, 0.28161, 0.66892, 1.7101, 4.4926", \
                        "0.10193, 0.11208, 0.14874, 0.28149, 0.66906, 1.7101, 4.4926", \
                        "0.10094, 0.11152, 0.14880, 0.28146, 0.66905, 1.7102, 4.4927");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049643, 0.056166, 0.070866, 0.10501, 0.18938, 0.42278, 1.0783", \
                        "0.049741, 0.056000, 0.070867, 0.10497, 0.18938, 0.42277, 1.0784", \
                        "0.049598, 0.056114, 0.070764, 0.10498, 0.18938, 0.42276, 1.0784", \
                        "0.049632, 0.056122, 0.070775, 0.10500, 0.18938, 0.42281, 1.0783", \
                        "0.049544, 0.056115, 0.070869, 0.10502, 0.18940, 0.42281, 1.0782", \
                        "0.049562, 0.055924, 0.070885, 0.10504, 0.18941, 0.42284, 1.0782", \
                        "0.049675, 0.056163, 0.070882, 0.10505, 0.18941, 0.42280, 1.0783");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032984, 0.034034, 0.036892, 0.044595, 0.065100, 0.11956, 0.26416", \
                        "0.032749, 0.033794, 0.036652, 0.044357, 0.064872, 0.11932, 0.26393", \
                        "0.032455, 0.033497, 0.036361, 0.044065, 0.064582, 0.11904, 0.26365", \
                        "0.032279, 0.033322, 0.036183, 0.043885, 0.064399, 0.11886, 0.26348", \
                        "0.032456, 0.033505, 0.036359, 0.044062, 0.064551, 0.11903, 0.26368", \
                        "0.033622, 0.034672, 0.037533, 0.045204, 0.065689, 0.12019, 0.26488", \
                        "0.039466, 0.040521, 0.043378, 0.051027, 0.071454, 0.12593, 0.27071");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25993, 0.25890, 0.25619, 0.24859, 0.22843, 0.17439, 0.029058", \
                        "0.25807, 0.25707, 0.25425, 0.24681, 0.22660, 0.17255, 0.027301", \
                        "0.25458, 0.25355, 0.25091, 0.24335, 0.22311, 0.16918, 0.023889", \
                        "0.24933, 0.24827, 0.24562, 0.23814, 0.21790, 0.16392, 0.018661", \
                        "0.24318, 0.24217, 0.23936, 0.23186, 0.21185, 0.15765, 0.012414", \
                        "0.23762, 0.23651, 0.23386, 0.22632, 0.20637, 0.15205, 0.0068468", \
                        "0.23368, 0.23265, 0.22991, 0.22244, 0.20216, 0.14767, 0.0024111");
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
                    values ("0.46474, 0.48767, 0.53456, 0.64443, 0.93398, 1.7023, 3.7507", \
                        "0.47144, 0.49429, 0.54105, 0.65099, 0.94059, 1.7088, 3.7573", \
                        "0.48914, 0.51173, 0.55838, 0.66829, 0.95796, 1.7262, 3.7747", \
                        "0.53365, 0.55645, 0.60291, 0.71278, 1.0023, 1.7707, 3.8193", \
                        "0.64200, 0.66481, 0.71112, 0.82093, 1.1103, 1.8788, 3.9275", \
                        "0.90036, 0.92285, 0.96898, 1.0784, 1.3677, 2.1362, 4.1853", \
                        "1.5353, 1.5574, 1.6035, 1.7126, 2.0012, 2.7697, 4.8193");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("19.058, 19.068, 19.092, 19.134, 19.223, 19.423, 19.923", \
                        "19.024, 19.035, 19.057, 19.102, 19.189, 19.390, 19.891", \
                        "18.965, 18.976, 19.000, 19.043, 19.130, 19.332, 19.833", \
                        "18.891, 18.901, 18.926, 18.970, 19.057, 19.258, 19.760", \
                        "18.856, 18.867, 18.889, 18.932, 19.026, 19.221, 19.723", \
                        "18.984, 18.993, 19.018, 19.062, 19.156, 19.350, 19.853", \
                        "19.518, 19.528, 19.552, 19.595, 19.677, 19.863, 20.367");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10581, 0.11515, 0.15032, 0.28157, 0.66891, 1.7101, 4.4925", \
                        "0.10533, 0.11486, 0.15000, 0.28159, 0.66897, 1.7100, 4.4926", \
                        "0.10463, 0.11434, 0.14989, 0.28166, 0.66890, 1.7100, 4.4926", \
                        "0.10419, 0.11384, 0.14984, 0.28162, 0.66891, 1.7101, 4.4926", \
                        "0.10364, 0.11359, 0.14935, 0.28161, 0.66892, 1.7101, 4.4926", \
                        "0.10193, 0.11208, 0.14874, 0.28149, 0.66906, 1.7101, 4.4926", \
                        "0.10094, 0.11152, 0.14880, 0.28146, 0.66905, 1.7102, 4.4927");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049643, 0.056166, 0.070866, 0.10501, 0.18938, 0.42278, 1.0783", \
                        "0.049741, 0.056000, 0.070867, 0.10497, 0.18938, 0.42277, 1.0784", \
                        "0.049598, 0.056114, 0.070764, 0.10498, 0.18938, 0.42276, 1.0784", \
                        "0.049632, 0.056122, 0.070775, 0.10500, 0.18938, 0.42281, 1.0783", \
                        "0.049544, 0.056115, 0.070869, 0.10502, 0.18940, 0.42281, 1.0782", \
                        "0.049562, 0.055924, 0.070885, 0.10504, 0.18941, 0.42284, 1.0782", \
                        "0.049675, 0.056163, 0.070882, 0.10505, 0.18941, 0.42280, 1.0783");
                }
            }
        }
    }
}
