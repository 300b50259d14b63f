/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__ff_125C_1v95") {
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
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 1.7372;
        leakage_power () {
            value : 1.2901;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.29323;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 1.9889;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 3.3767;
            when : "A&SLEEP";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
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
            capacitance : 0.0020921;
            rise_capacitance : 0.0020923;
            fall_capacitance : 0.0020920;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021509;
            rise_capacitance : 0.0021510;
            fall_capacitance : 0.0021509;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.070773;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079842, 0.091505, 0.12184, 0.20125, 0.41162, 0.97237, 2.4693", \
                        "0.083170, 0.094821, 0.12514, 0.20459, 0.41503, 0.97579, 2.4728", \
                        "0.090280, 0.10189, 0.13219, 0.21177, 0.42235, 0.98322, 2.4803", \
                        "0.099312, 0.11094, 0.14127, 0.22091, 0.43171, 0.99279, 2.4899", \
                        "0.10766, 0.11943, 0.14984, 0.22961, 0.44059, 1.0019, 2.4991", \
                        "0.10856, 0.12106, 0.15231, 0.23267, 0.44400, 1.0055, 2.5029", \
                        "0.085154, 0.099248, 0.13300, 0.21507, 0.42882, 0.99111, 2.4887");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064294, 0.068949, 0.080282, 0.10792, 0.17867, 0.36624, 0.86643", \
                        "0.067714, 0.072374, 0.083714, 0.11135, 0.18211, 0.36965, 0.86978", \
                        "0.076977, 0.081657, 0.093023, 0.12068, 0.19144, 0.37902, 0.87917", \
                        "0.095411, 0.10032, 0.11205, 0.13993, 0.21068, 0.39813, 0.89826", \
                        "0.12371, 0.12900, 0.14148, 0.17042, 0.24201, 0.42947, 0.92951", \
                        "0.17207, 0.17814, 0.19224, 0.22335, 0.29586, 0.48385, 0.98387", \
                        "0.25666, 0.26429, 0.28188, 0.31917, 0.39869, 0.59010, 1.0908");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052854, 0.068650, 0.11084, 0.22456, 0.52785, 1.3375, 3.4998", \
                        "0.052867, 0.068575, 0.11107, 0.22467, 0.52785, 1.3375, 3.4997", \
                        "0.052832, 0.068617, 0.11108, 0.22468, 0.52770, 1.3374, 3.4998", \
                        "0.053478, 0.069147, 0.11118, 0.22462, 0.52787, 1.3376, 3.4999", \
                        "0.055502, 0.070461, 0.11193, 0.22493, 0.52784, 1.3375, 3.4998", \
                        "0.062186, 0.076131, 0.11571, 0.22644, 0.52854, 1.3376, 3.4998", \
                        "0.077056, 0.090227, 0.12722, 0.23449, 0.53338, 1.3390, 3.5000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026679, 0.031464, 0.044088, 0.078533, 0.17382, 0.43175, 1.1205", \
                        "0.026719, 0.031461, 0.044095, 0.078535, 0.17382, 0.43141, 1.1207", \
                        "0.026814, 0.031544, 0.044142, 0.078575, 0.17369, 0.43137, 1.1199", \
                        "0.029085, 0.033721, 0.045880, 0.079397, 0.17393, 0.43180, 1.1205", \
                        "0.033205, 0.037756, 0.049663, 0.082436, 0.17551, 0.43176, 1.1207", \
                        "0.041530, 0.046222, 0.057878, 0.088847, 0.17839, 0.43349, 1.1209", \
                        "0.058290, 0.063811, 0.076661, 0.10762, 0.19301, 0.43970, 1.1225");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011801, 0.013457, 0.017800, 0.029203, 0.059498, 0.14025, 0.35534", \
                        "0.011624, 0.013272, 0.017613, 0.029024, 0.059329, 0.14008, 0.35518", \
                        "0.011521, 0.013163, 0.017502, 0.028932, 0.059265, 0.14003, 0.35514", \
                        "0.012003, 0.013640, 0.017972, 0.029411, 0.059775, 0.14057, 0.35571", \
                        "0.014199, 0.015826, 0.020151, 0.031602, 0.061985, 0.14282, 0.35802", \
                        "0.020970, 0.022520, 0.026709, 0.038035, 0.068385, 0.14927, 0.36458", \
                        "0.039044, 0.040458, 0.044353, 0.055104, 0.084822, 0.16550, 0.38099");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015315, 0.013731, 0.0094959, -0.0018207, -0.032044, -0.11276, -0.32831", \
                        "0.015181, 0.013598, 0.0093663, -0.0019474, -0.032167, -0.11288, -0.32845", \
                        "0.015253, 0.013675, 0.0094504, -0.0018545, -0.032070, -0.11278, -0.32834", \
                        "0.016075, 0.014490, 0.010257, -0.0010537, -0.031272, -0.11199, -0.32755", \
                        "0.018685, 0.017080, 0.012814, 0.0014703, -0.028761, -0.10948, -0.32505", \
                        "0.025856, 0.024204, 0.019857, 0.0084121, -0.021930, -0.10273, -0.31828", \
                        "0.044113, 0.042363, 0.037838, 0.026134, -0.0044802, -0.085509, -0.30126");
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
                    values ("0.079842, 0.091505, 0.12184, 0.20125, 0.41162, 0.97237, 2.4693", \
                        "0.083170, 0.094821, 0.12514, 0.20459, 0.41503, 0.97579, 2.4728", \
                        "0.090280, 0.10189, 0.13219, 0.21177, 0.42235, 0.98322, 2.4803", \
                        "0.099312, 0.11094, 0.14127, 0.22091, 0.43171, 0.99279, 2.4899", \
                        "0.10766, 0.11943, 0.14984, 0.22961, 0.44059, 1.0019, 2.4991", \
                        "0.10856, 0.12106, 0.15231, 0.23267, 0.44400, 1.0055, 2.5029", \
                        "0.085154, 0.099248, 0.13300, 0.21507, 0.42882, 0.99111, 2.4887");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064294, 0.068949, 0.080282, 0.10792, 0.17867, 0.36624, 0.86643", \
                        "0.067714, 0.072374, 0.083714, 0.11135, 0.18211, 0.36965, 0.86978", \
                        "0.076977, 0.081657, 0.093023, 0.12068, 0.19144, 0.37902, 0.87917", \
                        "0.095411, 0.10032, 0.11205, 0.13993, 0.21068, 0.39813, 0.89826", \
                        "0.12371, 0.12900, 0.14148, 0.17042, 0.24201, 0.42947, 0.92951", \
                        "0.17207, 0.17814, 0.19224, 0.22335, 0.29586, 0.48385, 0.98387", \
                        "0.25666, 0.26429, 0.28188, 0.31917, 0.39869, 0.59010, 1.0908");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052854, 0.068650, 0.11084, 0.22456, 0.52785, 1.3375, 3.4998", \
                        "0.052867, 0.068575, 0.11107, 0.22467, 0.52785, 1.3375, 3.4997", \
                        "0.052832, 0.068617, 0.11108, 0.22468, 0.52770, 1.3374, 3.4998", \
                        "0.053478, 0.069147, 0.11118, 0.22462, 0.52787, 1.3376, 3.4999", \
                        "0.055502, 0.070461, 0.11193, 0.22493, 0.52784, 1.3375, 3.4998", \
                        "0.062186, 0.076131, 0.11571, 0.22644, 0.52854, 1.3376, 3.4998", \
                        "0.077056, 0.090227, 0.12722, 0.23449, 0.53338, 1.3390, 3.5000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026679, 0.031464, 0.044088, 0.078533, 0.17382, 0.43175, 1.1205", \
                        "0.026719, 0.031461, 0.044095, 0.078535, 0.17382, 0.43141, 1.1207", \
                        "0.026814, 0.031544, 0.044142, 0.078575, 0.17369, 0.43137, 1.1199", \
                        "0.029085, 0.033721, 0.045880, 0.079397, 0.17393, 0.43180, 1.1205", \
                        "0.033205, 0.037756, 0.049663, 0.082436, 0.17551, 0.43176, 1.1207", \
                        "0.041530, 0.046222, 0.057878, 0.088847, 0.17839, 0.43349, 1.1209", \
                        "0.058290, 0.063811, 0.076661, 0.10762, 0.19301, 0.43970, 1.1225");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041973, 0.053778, 0.084246, 0.16376, 0.37422, 0.93498, 2.4320", \
                        "0.044264, 0.055917, 0.086474, 0.16635, 0.37711, 0.93808, 2.4352", \
                        "0.052722, 0.063793, 0.093704, 0.17334, 0.38434, 0.94555, 2.4428", \
                        "0.070583, 0.083989, 0.11448, 0.19232, 0.40228, 0.96324, 2.4605", \
                        "0.099780, 0.11669, 0.15654, 0.24213, 0.44798, 1.0061, 2.5021", \
                        "0.15502, 0.17626, 0.22568, 0.33609, 0.56378, 1.1125, 2.6018", \
                        "0.26305, 0.29075, 0.35452, 0.49256, 0.78626, 1.3788, 2.8465");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018700, 0.022620, 0.032750, 0.059255, 0.12954, 0.31691, 0.81697", \
                        "0.022316, 0.026232, 0.036408, 0.063003, 0.13334, 0.32072, 0.82077", \
                        "0.028227, 0.033537, 0.045090, 0.071603, 0.14194, 0.32935, 0.82933", \
                        "0.032646, 0.040477, 0.057648, 0.091497, 0.16205, 0.34920, 0.84923", \
                        "0.031291, 0.042611, 0.067723, 0.11735, 0.20856, 0.39577, 0.89512", \
                        "0.011447, 0.028104, 0.064535, 0.13708, 0.27011, 0.50533, 1.0026", \
                        "-0.056070, -0.032579, 0.019621, 0.12491, 0.31945, 0.66196, 1.2571");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051957, 0.068067, 0.11081, 0.22468, 0.52786, 1.3376, 3.4999", \
                        "0.051737, 0.067931, 0.11078, 0.22468, 0.52772, 1.3375, 3.4998", \
                        "0.054235, 0.068690, 0.11064, 0.22469, 0.52780, 1.3376, 3.4999", \
                        "0.068502, 0.080971, 0.11725, 0.22463, 0.52782, 1.3376, 3.4998", \
                        "0.087715, 0.10541, 0.14778, 0.24298, 0.52825, 1.3376, 3.4999", \
                        "0.12700, 0.14669, 0.19605, 0.31037, 0.56848, 1.3376, 3.4999", \
                        "0.21289, 0.23492, 0.28953, 0.42270, 0.72284, 1.4170, 3.4999");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014267, 0.019304, 0.032809, 0.069023, 0.16545, 0.42373, 1.1124", \
                        "0.014949, 0.019605, 0.032868, 0.069009, 0.16554, 0.42346, 1.1116", \
                        "0.021554, 0.025609, 0.036231, 0.069386, 0.16566, 0.42355, 1.1123", \
                        "0.034327, 0.039874, 0.052544, 0.080563, 0.16692, 0.42358, 1.1121", \
                        "0.059000, 0.066766, 0.083732, 0.11904, 0.19376, 0.42528, 1.1124", \
                        "0.10763, 0.11875, 0.14296, 0.19068, 0.28417, 0.48348, 1.1139", \
                        "0.20513, 0.22140, 0.25704, 0.32600, 0.45269, 0.69365, 1.2271");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010321, 0.011999, 0.016364, 0.027783, 0.058089, 0.13884, 0.35395", \
                        "0.010157, 0.011823, 0.016205, 0.027680, 0.058038, 0.13882, 0.35395", \
                        "0.010236, 0.011833, 0.016132, 0.027575, 0.057968, 0.13879, 0.35394", \
                        "0.010935, 0.012436, 0.016540, 0.027743, 0.057994, 0.13878, 0.35395", \
                        "0.013045, 0.014419, 0.018262, 0.029004, 0.058675, 0.13907, 0.35409", \
                        "0.018666, 0.019813, 0.023226, 0.033238, 0.061751, 0.14083, 0.35495", \
                        "0.032762, 0.033562, 0.036212, 0.044933, 0.071551, 0.14784, 0.35904");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0012065, -0.0027261, -0.0068770, -0.018126, -0.048320, -0.12903, -0.34460", \
                        "-0.0013021, -0.0028029, -0.0069151, -0.018113, -0.048269, -0.12896, -0.34452", \
                        "-0.0013436, -0.0028667, -0.0069764, -0.018142, -0.048260, -0.12893, -0.34448", \
                        "-0.00092876, -0.0025507, -0.0068009, -0.018057, -0.048209, -0.12889, -0.34445", \
                        "0.0010268, -0.00080113, -0.0054546, -0.017217, -0.047737, -0.12864, -0.34432", \
                        "0.0067092, 0.0046362, -0.00060206, -0.013518, -0.045404, -0.12732, -0.34364", \
                        "0.021013, 0.018673, 0.012757, -0.0017327, -0.036577, -0.12182, -0.34056");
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
                    values ("0.041973, 0.053778, 0.084246, 0.16376, 0.37422, 0.93498, 2.4320", \
                        "0.044264, 0.055917, 0.086474, 0.16635, 0.37711, 0.93808, 2.4352", \
                        "0.052722, 0.063793, 0.093704, 0.17334, 0.38434, 0.94555, 2.4428", \
                        "0.070583, 0.083989, 0.11448, 0.19232, 0.40228, 0.96324, 2.4605", \
                        "0.099780, 0.11669, 0.15654, 0.24213, 0.44798, 1.0061, 2.5021", \
                        "0.15502, 0.17626, 0.22568, 0.33609, 0.56378, 1.1125, 2.6018", \
                        "0.26305, 0.29075, 0.35452, 0.49256, 0.78626, 1.3788, 2.8465");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018700, 0.022620, 0.032750, 0.059255, 0.12954, 0.31691, 0.81697", \
                        "0.022316, 0.026232, 0.036408, 0.063003, 0.13334, 0.32072, 0.82077", \
                        "0.028227, 0.033537, 0.045090, 0.071603, 0.14194, 0.32935, 0.82933", \
                        "0.032646, 0.040477, 0.057648, 0.091497, 0.16205, 0.34920, 0.84923", \
                        "0.031291, 0.042611, 0.067723, 0.11735, 0.20856, 0.39577, 0.89512", \
                        "0.011447, 0.028104, 0.064535, 0.13708, 0.27011, 0.50533, 1.0026", \
                        "-0.056070, -0.032579, 0.019621, 0.12491, 0.31945, 0.66196, 1.2571");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051957, 0.068067, 0.11081, 0.22468, 0.52786, 1.3376, 3.4999", \
                        "0.051737, 0.067931, 0.11078, 0.22468, 0.52772, 1.3375, 3.4998", \
                        "0.054235, 0.068690, 0.11064, 0.22469, 0.52780, 1.3376, 3.4999", \
                        "0.068502, 0.080971, 0.11725, 0.22463, 0.52782, 1.3376, 3.4998", \
                        "0.087715, 0.10541, 0.14778, 0.24298, 0.52825, 1.3376, 3.4999", \
                        "0.12700, 0.14669, 0.19605, 0.31037, 0.56848, 1.3376, 3.4999", \
                        "0.21289, 0.23492, 0.28953, 0.42270, 0.72284, 1.4170, 3.4999");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014267, 0.019304, 0.032809, 0.069023, 0.16545, 0.42373, 1.1124", \
                        "0.014949, 0.019605, 0.032868, 0.069009, 0.16554, 0.42346, 1.1116", \
                        "0.021554, 0.025609, 0.036231, 0.069386, 0.16566, 0.42355, 1.1123", \
                        "0.034327, 0.039874, 0.052544, 0.080563, 0.16692, 0.42358, 1.1121", \
                        "0.059000, 0.066766, 0.083732, 0.11904, 0.19376, 0.42528, 1.1124", \
                        "0.10763, 0.11875, 0.14296, 0.19068, 0.28417, 0.48348, 1.1139", \
                        "0.20513, 0.22140, 0.25704, 0.32600, 0.45269, 0.69365, 1.2271");
                }
            }
        }
    }
}
