/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_027C_1v95") {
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.018645;
        leakage_power () {
            value : 0.018645;
            when : "!A";
        }
        leakage_power () {
            value : 0.018645;
            when : "A";
        }
        is_level_shifter : true;
        level_shifter_type : "HL";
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
            capacitance : 0.0022486;
            rise_capacitance : 0.0022495;
            fall_capacitance : 0.0022478;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.16494;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043092, 0.049173, 0.064309, 0.10302, 0.20479, 0.47553, 1.1982", \
                        "0.046680, 0.052724, 0.067846, 0.10657, 0.20837, 0.47911, 1.2018", \
                        "0.054950, 0.060931, 0.075918, 0.11467, 0.21665, 0.48750, 1.2102", \
                        "0.065739, 0.071976, 0.087143, 0.12594, 0.22798, 0.49896, 1.2217", \
                        "0.074866, 0.081932, 0.097705, 0.13641, 0.23860, 0.50972, 1.2326", \
                        "0.074206, 0.083060, 0.10152, 0.14127, 0.24322, 0.51471, 1.2376", \
                        "0.042920, 0.054090, 0.077988, 0.12433, 0.22864, 0.50093, 1.2241");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051041, 0.055861, 0.066650, 0.091270, 0.15330, 0.31778, 0.75683", \
                        "0.055093, 0.059892, 0.070670, 0.095304, 0.15735, 0.32189, 0.76084", \
                        "0.065744, 0.070506, 0.081266, 0.10595, 0.16808, 0.33260, 0.77168", \
                        "0.087018, 0.092214, 0.10358, 0.12870, 0.19089, 0.35551, 0.79449", \
                        "0.11929, 0.12551, 0.13839, 0.16502, 0.22820, 0.39285, 0.83186", \
                        "0.17227, 0.17981, 0.19544, 0.22529, 0.28955, 0.45485, 0.89407", \
                        "0.26727, 0.27669, 0.29653, 0.33413, 0.40463, 0.57096, 1.0104");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017802, 0.024812, 0.044306, 0.097762, 0.24129, 0.62389, 1.6465", \
                        "0.017810, 0.024838, 0.044336, 0.097793, 0.24124, 0.62422, 1.6464", \
                        "0.018229, 0.025104, 0.044416, 0.097714, 0.24128, 0.62401, 1.6463", \
                        "0.020529, 0.026899, 0.045535, 0.098040, 0.24109, 0.62412, 1.6463", \
                        "0.025141, 0.031155, 0.047861, 0.098919, 0.24176, 0.62434, 1.6461", \
                        "0.033213, 0.039692, 0.055416, 0.10216, 0.24260, 0.62455, 1.6466", \
                        "0.045885, 0.054503, 0.072924, 0.11568, 0.24854, 0.62740, 1.6469");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013949, 0.018101, 0.028801, 0.057832, 0.13875, 0.35806, 0.94418", \
                        "0.013973, 0.018113, 0.028814, 0.057850, 0.13875, 0.35803, 0.94429", \
                        "0.014094, 0.018239, 0.028907, 0.057889, 0.13874, 0.35806, 0.94418", \
                        "0.016581, 0.020566, 0.030751, 0.058748, 0.13886, 0.35805, 0.94395", \
                        "0.021376, 0.025593, 0.035374, 0.062013, 0.14046, 0.35831, 0.94404", \
                        "0.028267, 0.033308, 0.043859, 0.068661, 0.14294, 0.35982, 0.94444", \
                        "0.040336, 0.046492, 0.059738, 0.085756, 0.15341, 0.36225, 0.94627");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0074576, 0.0091884, 0.013659, 0.025189, 0.055530, 0.13629, 0.35189", \
                        "0.0071756, 0.0088930, 0.013339, 0.024890, 0.055274, 0.13602, 0.35162", \
                        "0.0068738, 0.0085547, 0.012973, 0.024532, 0.054957, 0.13576, 0.35131", \
                        "0.0069223, 0.0085597, 0.012918, 0.024453, 0.054895, 0.13575, 0.35136", \
                        "0.0079592, 0.0095608, 0.013841, 0.025313, 0.055748, 0.13665, 0.35232", \
                        "0.011683, 0.013213, 0.017401, 0.028749, 0.059127, 0.14002, 0.35574", \
                        "0.021988, 0.023419, 0.027454, 0.038590, 0.068766, 0.14956, 0.36533");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014308, 0.012872, 0.0088714, -0.0022374, -0.032360, -0.11304, -0.32863", \
                        "0.014049, 0.012604, 0.0085937, -0.0025077, -0.032619, -0.11330, -0.32887", \
                        "0.013855, 0.012384, 0.0083720, -0.0027135, -0.032780, -0.11343, -0.32906", \
                        "0.014080, 0.012573, 0.0085097, -0.0025554, -0.032566, -0.11321, -0.32874", \
                        "0.015325, 0.013756, 0.0096228, -0.0014822, -0.031456, -0.11204, -0.32754", \
                        "0.019066, 0.017416, 0.013172, 0.0019674, -0.028048, -0.10858, -0.32403", \
                        "0.029179, 0.027383, 0.022911, 0.011508, -0.018630, -0.099185, -0.31462");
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
                    values ("0.043092, 0.049173, 0.064309, 0.10302, 0.20479, 0.47553, 1.1982", \
                        "0.046680, 0.052724, 0.067846, 0.10657, 0.20837, 0.47911, 1.2018", \
                        "0.054950, 0.060931, 0.075918, 0.11467, 0.21665, 0.48750, 1.2102", \
                        "0.065739, 0.071976, 0.087143, 0.12594, 0.22798, 0.49896, 1.2217", \
                        "0.074866, 0.081932, 0.097705, 0.13641, 0.23860, 0.50972, 1.2326", \
                        "0.074206, 0.083060, 0.10152, 0.14127, 0.24322, 0.51471, 1.2376", \
                        "0.042920, 0.054090, 0.077988, 0.12433, 0.22864, 0.50093, 1.2241");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051041, 0.055861, 0.066650, 0.091270, 0.15330, 0.31778, 0.75683", \
                        "0.055093, 0.059892, 0.070670, 0.095304, 0.15735, 0.32189, 0.76084", \
                        "0.065744, 0.070506, 0.081266, 0.10595, 0.16808, 0.33260, 0.77168", \
                        "0.087018, 0.092214, 0.10358, 0.12870, 0.19089, 0.35551, 0.79449", \
                        "0.11929, 0.12551, 0.13839, 0.16502, 0.22820, 0.39285, 0.83186", \
                        "0.17227, 0.17981, 0.19544, 0.22529, 0.28955, 0.45485, 0.89407", \
                        "0.26727, 0.27669, 0.29653, 0.33413, 0.40463, 0.57096, 1.0104");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017802, 0.024812, 0.044306, 0.097762, 0.24129, 0.62389, 1.6465", \
                        "0.017810, 0.024838, 0.044336, 0.097793, 0.24124, 0.62422, 1.6464", \
                        "0.018229, 0.025104, 0.044416, 0.097714, 0.24128, 0.62401, 1.6463", \
                        "0.020529, 0.026899, 0.045535, 0.098040, 0.24109, 0.62412, 1.6463", \
                        "0.025141, 0.031155, 0.047861, 0.098919, 0.24176, 0.62434, 1.6461", \
                        "0.033213, 0.039692, 0.055416, 0.10216, 0.24260, 0.62455, 1.6466", \
                        "0.045885, 0.054503, 0.072924, 0.11568, 0.24854, 0.62740, 1.6469");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013949, 0.018101, 0.028801, 0.057832, 0.13875, 0.35806, 0.94418", \
                        "0.013973, 0.018113, 0.028814, 0.057850, 0.13875, 0.35803, 0.94429", \
                        "0.014094, 0.018239, 0.028907, 0.057889, 0.13874, 0.35806, 0.94418", \
                        "0.016581, 0.020566, 0.030751, 0.058748, 0.13886, 0.35805, 0.94395", \
                        "0.021376, 0.025593, 0.035374, 0.062013, 0.14046, 0.35831, 0.94404", \
                        "0.028267, 0.033308, 0.043859, 0.068661, 0.14294, 0.35982, 0.94444", \
                        "0.040336, 0.046492, 0.059738, 0.085756, 0.15341, 0.36225, 0.94627");
                }
            }
        }
    }
}
