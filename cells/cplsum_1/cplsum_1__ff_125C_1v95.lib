/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ff_125C_1v95") {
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 3.3493;
        leakage_power () {
            value : 2.9111;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 4.4572;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 3.2293;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 2.7996;
            when : "CIN&H";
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
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0085889;
            rise_capacitance : 0.0050601;
            fall_capacitance : 0.012118;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010571;
            rise_capacitance : 0.0010574;
            fall_capacitance : 0.0010568;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00057524;
            rise_capacitance : 0.00057502;
            fall_capacitance : 0.00057547;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.088295;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12638, 0.13938, 0.17300, 0.25921, 0.48039, 1.0592, 2.5969", \
                        "0.12967, 0.14266, 0.17625, 0.26241, 0.48363, 1.0625, 2.6002", \
                        "0.13764, 0.15057, 0.18396, 0.26979, 0.49106, 1.0702, 2.6082", \
                        "0.15857, 0.17120, 0.20389, 0.28860, 0.50947, 1.0893, 2.6279", \
                        "0.20725, 0.22016, 0.25305, 0.33676, 0.55623, 1.1361, 2.6756", \
                        "0.35681, 0.37249, 0.41044, 0.49570, 0.68123, 1.2450, 2.7855", \
                        "0.69227, 0.71293, 0.76267, 0.87504, 1.1113, 1.6062, 3.0350");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10199, 0.10927, 0.12696, 0.16900, 0.26933, 0.50864, 1.0761", \
                        "0.10514, 0.11242, 0.13012, 0.17216, 0.27250, 0.51182, 1.0794", \
                        "0.11445, 0.12168, 0.13936, 0.18146, 0.28184, 0.52122, 1.0888", \
                        "0.13841, 0.14556, 0.16314, 0.20526, 0.30573, 0.54513, 1.1127", \
                        "0.18303, 0.19021, 0.20784, 0.25040, 0.35145, 0.59150, 1.1596", \
                        "0.26738, 0.27466, 0.29233, 0.33432, 0.43557, 0.67905, 1.2501", \
                        "0.43719, 0.44532, 0.46432, 0.50680, 0.60676, 0.84829, 1.4263");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062377, 0.075793, 0.11162, 0.20806, 0.46780, 1.1624, 3.0181", \
                        "0.062345, 0.075787, 0.11166, 0.20806, 0.46781, 1.1624, 3.0179", \
                        "0.062395, 0.075793, 0.11166, 0.20815, 0.46778, 1.1625, 3.0179", \
                        "0.062469, 0.075782, 0.11175, 0.20828, 0.46797, 1.1624, 3.0181", \
                        "0.065301, 0.078613, 0.11371, 0.20893, 0.46801, 1.1624, 3.0181", \
                        "0.081299, 0.096535, 0.13383, 0.21810, 0.46973, 1.1626, 3.0181", \
                        "0.10098, 0.11950, 0.16612, 0.27426, 0.50507, 1.1668, 3.0182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038392, 0.044831, 0.061535, 0.10302, 0.20109, 0.43253, 1.0017", \
                        "0.038417, 0.044813, 0.061527, 0.10302, 0.20113, 0.43260, 1.0017", \
                        "0.038447, 0.044854, 0.061554, 0.10304, 0.20116, 0.43263, 1.0017", \
                        "0.045214, 0.051380, 0.066802, 0.10475, 0.20106, 0.43254, 1.0016", \
                        "0.063219, 0.069643, 0.084850, 0.11975, 0.20644, 0.43303, 1.0019", \
                        "0.097641, 0.10617, 0.12503, 0.16313, 0.24166, 0.44629, 1.0039", \
                        "0.15849, 0.17068, 0.19829, 0.25237, 0.34626, 0.52687, 1.0313");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032427, 0.035798, 0.044585, 0.067896, 0.13231, 0.30050, 0.74721", \
                        "0.032874, 0.036197, 0.044928, 0.067798, 0.13219, 0.30041, 0.74686", \
                        "0.035020, 0.038270, 0.046813, 0.069192, 0.13271, 0.30101, 0.74763", \
                        "0.041977, 0.045148, 0.053501, 0.075570, 0.13604, 0.30463, 0.75143", \
                        "0.059274, 0.062707, 0.071449, 0.093700, 0.15185, 0.31580, 0.76294", \
                        "0.099058, 0.10295, 0.11282, 0.13714, 0.19675, 0.35101, 0.79166", \
                        "0.18882, 0.19352, 0.20517, 0.23313, 0.29915, 0.45774, 0.86793");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027433, 0.025915, 0.021822, 0.010687, -0.019348, -0.099895, -0.31523", \
                        "0.027154, 0.025632, 0.021554, 0.010418, -0.019638, -0.10015, -0.31548", \
                        "0.027027, 0.025511, 0.021424, 0.010300, -0.019735, -0.10025, -0.31555", \
                        "0.027646, 0.026097, 0.021997, 0.010874, -0.019143, -0.099659, -0.31495", \
                        "0.030422, 0.028829, 0.024630, 0.013452, -0.016564, -0.097058, -0.31234", \
                        "0.038171, 0.036504, 0.032177, 0.020853, -0.0092278, -0.089692, -0.30496", \
                        "0.085494, 0.081275, 0.071401, 0.050396, 0.0097533, -0.070867, -0.28614");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!H";
                sdf_cond : "H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12638, 0.13938, 0.17300, 0.25921, 0.48039, 1.0592, 2.5969", \
                        "0.12967, 0.14266, 0.17625, 0.26241, 0.48363, 1.0625, 2.6002", \
                        "0.13764, 0.15057, 0.18396, 0.26979, 0.49106, 1.0702, 2.6082", \
                        "0.15857, 0.17120, 0.20389, 0.28860, 0.50947, 1.0893, 2.6279", \
                        "0.20725, 0.22016, 0.25305, 0.33676, 0.55623, 1.1361, 2.6756", \
                        "0.30633, 0.32014, 0.35484, 0.44183, 0.66401, 1.2450, 2.7855", \
                        "0.50662, 0.52205, 0.56032, 0.65416, 0.88894, 1.4857, 3.0350");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10199, 0.10927, 0.12696, 0.16900, 0.26933, 0.50864, 1.0761", \
                        "0.10514, 0.11242, 0.13012, 0.17216, 0.27250, 0.51182, 1.0794", \
                        "0.11445, 0.12168, 0.13936, 0.18146, 0.28184, 0.52122, 1.0888", \
                        "0.13841, 0.14556, 0.16314, 0.20526, 0.30573, 0.54513, 1.1127", \
                        "0.18303, 0.19021, 0.20784, 0.25040, 0.35145, 0.59150, 1.1596", \
                        "0.26738, 0.27466, 0.29233, 0.33432, 0.43557, 0.67905, 1.2501", \
                        "0.43719, 0.44532, 0.46432, 0.50680, 0.60676, 0.84829, 1.4263");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062377, 0.075793, 0.11162, 0.20806, 0.46780, 1.1624, 3.0181", \
                        "0.062345, 0.075787, 0.11166, 0.20806, 0.46781, 1.1624, 3.0179", \
                        "0.062395, 0.075793, 0.11166, 0.20815, 0.46778, 1.1625, 3.0179", \
                        "0.062469, 0.075782, 0.11175, 0.20828, 0.46797, 1.1624, 3.0181", \
                        "0.065301, 0.078613, 0.11371, 0.20893, 0.46801, 1.1624, 3.0181", \
                        "0.069696, 0.083138, 0.11851, 0.21349, 0.46973, 1.1626, 3.0181", \
                        "0.074852, 0.088463, 0.12460, 0.22080, 0.47862, 1.1668, 3.0182");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038392, 0.044831, 0.061535, 0.10302, 0.20102, 0.43250, 1.0017", \
                        "0.038417, 0.044813, 0.061527, 0.10302, 0.20102, 0.43253, 1.0014", \
                        "0.038447, 0.044854, 0.061554, 0.10302, 0.20101, 0.43255, 1.0017", \
                        "0.038924, 0.045273, 0.061830, 0.10314, 0.20106, 0.43254, 1.0016", \
                        "0.042689, 0.048558, 0.064325, 0.10488, 0.20202, 0.43303, 1.0019", \
                        "0.048959, 0.054125, 0.068286, 0.10659, 0.20379, 0.43687, 1.0039", \
                        "0.061755, 0.066806, 0.079332, 0.11318, 0.20497, 0.43654, 1.0117");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "H";
                sdf_cond : "H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070790, 0.081264, 0.10869, 0.17947, 0.36356, 0.85014, 2.1466", \
                        "0.076213, 0.086624, 0.11384, 0.18448, 0.36861, 0.85536, 2.1519", \
                        "0.089735, 0.099932, 0.12673, 0.19701, 0.38125, 0.86835, 2.1651", \
                        "0.12369, 0.13355, 0.15963, 0.22897, 0.41290, 0.90032, 2.1975", \
                        "0.20014, 0.21213, 0.24069, 0.30921, 0.49163, 0.97846, 2.2759", \
                        "0.35681, 0.37249, 0.41044, 0.49570, 0.68123, 1.1655, 2.4613", \
                        "0.69227, 0.71293, 0.76267, 0.87504, 1.1113, 1.6062, 2.8968");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049163, 0.056258, 0.073660, 0.11553, 0.21591, 0.45548, 1.0232", \
                        "0.045554, 0.052728, 0.070264, 0.11228, 0.21276, 0.45240, 1.0201", \
                        "0.042523, 0.049607, 0.067081, 0.10912, 0.20969, 0.44928, 1.0171", \
                        "0.038010, 0.046115, 0.064944, 0.10736, 0.20737, 0.44676, 1.0144", \
                        "0.022783, 0.032836, 0.056121, 0.10473, 0.20840, 0.44689, 1.0141", \
                        "-0.026709, -0.013306, 0.018216, 0.083150, 0.20694, 0.45723, 1.0245", \
                        "-0.16457, -0.14592, -0.10231, -0.010751, 0.16203, 0.46886, 1.0638");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049805, 0.062641, 0.097392, 0.19006, 0.43783, 1.0993, 2.8659", \
                        "0.049884, 0.062789, 0.097427, 0.19005, 0.43782, 1.0992, 2.8660", \
                        "0.049956, 0.062858, 0.097474, 0.18993, 0.43784, 1.0993, 2.8660", \
                        "0.051133, 0.063355, 0.097579, 0.18995, 0.43762, 1.0992, 2.8658", \
                        "0.064710, 0.076061, 0.10591, 0.19166, 0.43764, 1.0993, 2.8660", \
                        "0.081299, 0.096535, 0.13383, 0.21810, 0.44328, 1.0992, 2.8657", \
                        "0.10098, 0.11950, 0.16612, 0.27426, 0.50507, 1.1094, 2.8662");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037372, 0.043938, 0.060997, 0.10289, 0.20109, 0.43253, 1.0017", \
                        "0.037738, 0.044343, 0.061259, 0.10300, 0.20113, 0.43260, 1.0017", \
                        "0.038158, 0.044789, 0.061477, 0.10304, 0.20116, 0.43263, 1.0016", \
                        "0.045214, 0.051380, 0.066802, 0.10475, 0.20062, 0.43237, 1.0016", \
                        "0.063219, 0.069643, 0.084850, 0.11975, 0.20644, 0.43155, 1.0012", \
                        "0.097641, 0.10617, 0.12503, 0.16313, 0.24166, 0.44629, 1.0003", \
                        "0.15849, 0.17068, 0.19829, 0.25237, 0.34626, 0.52687, 1.0313");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10973, 0.12267, 0.15592, 0.24085, 0.46013, 1.0376, 2.5748", \
                        "0.11388, 0.12673, 0.15992, 0.24480, 0.46414, 1.0417, 2.5789", \
                        "0.12546, 0.13825, 0.17112, 0.25567, 0.47515, 1.0531, 2.5906", \
                        "0.15683, 0.16930, 0.20150, 0.28497, 0.50398, 1.0824, 2.6205", \
                        "0.22773, 0.24035, 0.27240, 0.35482, 0.57212, 1.1499, 2.6884", \
                        "0.37261, 0.38620, 0.42039, 0.50610, 0.72550, 1.3031, 2.8413", \
                        "0.67321, 0.68869, 0.72687, 0.82047, 1.0538, 1.6459, 3.1903");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061787, 0.068895, 0.086294, 0.12806, 0.22820, 0.46741, 1.0349", \
                        "0.066421, 0.073544, 0.090968, 0.13277, 0.23292, 0.47220, 1.0396", \
                        "0.079753, 0.086894, 0.10439, 0.14633, 0.24662, 0.48597, 1.0534", \
                        "0.11590, 0.12302, 0.14056, 0.18272, 0.28335, 0.52312, 1.0910", \
                        "0.19622, 0.20550, 0.22653, 0.27076, 0.37197, 0.61248, 1.1815", \
                        "0.35382, 0.36662, 0.39602, 0.45747, 0.57422, 0.81699, 1.3879", \
                        "0.67619, 0.69290, 0.73185, 0.81502, 0.97721, 1.2742, 1.8541");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062325, 0.075792, 0.11172, 0.20844, 0.46778, 1.1624, 3.0179", \
                        "0.062389, 0.075797, 0.11168, 0.20845, 0.46786, 1.1624, 3.0178", \
                        "0.062363, 0.075787, 0.11171, 0.20832, 0.46793, 1.1625, 3.0179", \
                        "0.062460, 0.075796, 0.11171, 0.20837, 0.46794, 1.1625, 3.0180", \
                        "0.064290, 0.077520, 0.11276, 0.20863, 0.46778, 1.1624, 3.0181", \
                        "0.068001, 0.080981, 0.11637, 0.21178, 0.46850, 1.1624, 3.0183", \
                        "0.071586, 0.085061, 0.12071, 0.21682, 0.47495, 1.1639, 3.0183");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037692, 0.044296, 0.061268, 0.10294, 0.20100, 0.43251, 1.0017", \
                        "0.037659, 0.044270, 0.061256, 0.10293, 0.20100, 0.43250, 1.0017", \
                        "0.037725, 0.044345, 0.061334, 0.10298, 0.20103, 0.43257, 1.0017", \
                        "0.040877, 0.046785, 0.062837, 0.10381, 0.20142, 0.43270, 1.0018", \
                        "0.060445, 0.066117, 0.079354, 0.11268, 0.20391, 0.43381, 1.0024", \
                        "0.091295, 0.099251, 0.11682, 0.15462, 0.23273, 0.43978, 1.0047", \
                        "0.13211, 0.14179, 0.16421, 0.21132, 0.30701, 0.50723, 1.0173");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029384, 0.033057, 0.042633, 0.067299, 0.13105, 0.29880, 0.74510", \
                        "0.029753, 0.033397, 0.042952, 0.067605, 0.13138, 0.29916, 0.74550", \
                        "0.031394, 0.035009, 0.044455, 0.068997, 0.13282, 0.30074, 0.74717", \
                        "0.037200, 0.040711, 0.049933, 0.074115, 0.13779, 0.30590, 0.75254", \
                        "0.051677, 0.055172, 0.064293, 0.088143, 0.15128, 0.31921, 0.76598", \
                        "0.082711, 0.086352, 0.095755, 0.12000, 0.18330, 0.35093, 0.79760", \
                        "0.14852, 0.15249, 0.16260, 0.18816, 0.25356, 0.42355, 0.87109");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016146, 0.014617, 0.010463, -0.00072159, -0.030801, -0.11134, -0.32668", \
                        "0.016248, 0.014735, 0.010598, -0.00058206, -0.030652, -0.11118, -0.32652", \
                        "0.016817, 0.015282, 0.011154, -0.00000073076, -0.030046, -0.11056, -0.32588", \
                        "0.018892, 0.017302, 0.013099, 0.0018935, -0.028157, -0.10868, -0.32401", \
                        "0.024848, 0.023190, 0.018794, 0.0072770, -0.023090, -0.10380, -0.31924", \
                        "0.038281, 0.036706, 0.032424, 0.020909, -0.0099359, -0.091545, -0.30756", \
                        "0.067834, 0.066331, 0.062238, 0.051025, 0.020617, -0.061287, -0.27903");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN";
                sdf_cond : "CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074648, 0.085355, 0.11304, 0.18402, 0.36812, 0.85461, 2.1510", \
                        "0.078813, 0.089433, 0.11695, 0.18788, 0.37215, 0.85884, 2.1553", \
                        "0.089388, 0.099738, 0.12681, 0.19747, 0.38205, 0.86922, 2.1660", \
                        "0.11183, 0.12187, 0.14834, 0.21821, 0.40269, 0.89035, 2.1876", \
                        "0.15188, 0.16231, 0.18935, 0.25957, 0.44389, 0.93197, 2.2300", \
                        "0.22412, 0.23557, 0.26450, 0.33815, 0.52774, 1.0195, 2.3197", \
                        "0.36047, 0.37370, 0.40640, 0.48708, 0.68931, 1.2010, 2.5154");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061787, 0.068895, 0.086294, 0.12806, 0.22820, 0.46741, 1.0349", \
                        "0.066421, 0.073544, 0.090968, 0.13277, 0.23292, 0.47220, 1.0396", \
                        "0.079753, 0.086894, 0.10439, 0.14633, 0.24662, 0.48597, 1.0534", \
                        "0.11590, 0.12302, 0.14056, 0.18272, 0.28335, 0.52312, 1.0910", \
                        "0.19622, 0.20550, 0.22653, 0.27076, 0.37197, 0.61248, 1.1815", \
                        "0.35382, 0.36662, 0.39602, 0.45747, 0.57422, 0.81699, 1.3879", \
                        "0.67619, 0.69290, 0.73185, 0.81502, 0.97721, 1.2742, 1.8541");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050139, 0.063026, 0.097404, 0.18997, 0.43780, 1.0993, 2.8659", \
                        "0.050179, 0.062977, 0.097504, 0.19018, 0.43782, 1.0992, 2.8658", \
                        "0.050170, 0.063015, 0.097564, 0.19028, 0.43781, 1.0993, 2.8658", \
                        "0.051023, 0.063490, 0.097663, 0.19020, 0.43785, 1.0993, 2.8659", \
                        "0.054446, 0.066663, 0.10013, 0.19142, 0.43781, 1.0992, 2.8657", \
                        "0.059658, 0.071631, 0.10461, 0.19561, 0.44116, 1.0994, 2.8661", \
                        "0.064855, 0.077276, 0.11069, 0.20191, 0.44885, 1.1074, 2.8660");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037692, 0.044296, 0.061268, 0.10294, 0.20100, 0.43251, 1.0017", \
                        "0.037659, 0.044270, 0.061256, 0.10293, 0.20100, 0.43250, 1.0014", \
                        "0.037725, 0.044345, 0.061334, 0.10298, 0.20103, 0.43257, 1.0014", \
                        "0.040877, 0.046785, 0.062837, 0.10381, 0.20142, 0.43270, 1.0017", \
                        "0.060241, 0.065723, 0.079056, 0.11267, 0.20391, 0.43381, 1.0021", \
                        "0.090704, 0.098357, 0.11590, 0.15368, 0.23217, 0.43965, 1.0046", \
                        "0.13016, 0.14003, 0.16215, 0.20943, 0.30588, 0.50589, 1.0170");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "CIN";
                sdf_cond : "CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10973, 0.12267, 0.15592, 0.24085, 0.46013, 1.0376, 2.5748", \
                        "0.11388, 0.12673, 0.15992, 0.24480, 0.46414, 1.0417, 2.5789", \
                        "0.12546, 0.13825, 0.17112, 0.25567, 0.47515, 1.0531, 2.5906", \
                        "0.15683, 0.16930, 0.20150, 0.28497, 0.50398, 1.0824, 2.6205", \
                        "0.22773, 0.24035, 0.27240, 0.35482, 0.57212, 1.1499, 2.6884", \
                        "0.37261, 0.38620, 0.42039, 0.50610, 0.72550, 1.3031, 2.8413", \
                        "0.67321, 0.68869, 0.72687, 0.82047, 1.0538, 1.6459, 3.1903");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058257, 0.065245, 0.082507, 0.12423, 0.22440, 0.46384, 1.0313", \
                        "0.063189, 0.070205, 0.087496, 0.12924, 0.22944, 0.46889, 1.0363", \
                        "0.077232, 0.084269, 0.10165, 0.14352, 0.24389, 0.48326, 1.0510", \
                        "0.11412, 0.12116, 0.13857, 0.18063, 0.28130, 0.52113, 1.0890", \
                        "0.19448, 0.20373, 0.22474, 0.26893, 0.37007, 0.61063, 1.1797", \
                        "0.35161, 0.36430, 0.39371, 0.45519, 0.57213, 0.81490, 1.3856", \
                        "0.67212, 0.68882, 0.72791, 0.81112, 0.97353, 1.2709, 1.8509");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062325, 0.075792, 0.11172, 0.20844, 0.46778, 1.1624, 3.0179", \
                        "0.062389, 0.075797, 0.11168, 0.20845, 0.46786, 1.1624, 3.0178", \
                        "0.062363, 0.075787, 0.11171, 0.20832, 0.46793, 1.1625, 3.0179", \
                        "0.062460, 0.075796, 0.11171, 0.20837, 0.46794, 1.1625, 3.0180", \
                        "0.064290, 0.077520, 0.11276, 0.20863, 0.46778, 1.1624, 3.0181", \
                        "0.068001, 0.080981, 0.11637, 0.21178, 0.46850, 1.1624, 3.0183", \
                        "0.071586, 0.085061, 0.12071, 0.21682, 0.47495, 1.1639, 3.0183");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036245, 0.043067, 0.060446, 0.10262, 0.20091, 0.43247, 1.0017", \
                        "0.036283, 0.043096, 0.060463, 0.10263, 0.20091, 0.43248, 1.0017", \
                        "0.036574, 0.043341, 0.060643, 0.10272, 0.20098, 0.43254, 1.0017", \
                        "0.040567, 0.046386, 0.062371, 0.10356, 0.20140, 0.43270, 1.0018", \
                        "0.060445, 0.066117, 0.079354, 0.11268, 0.20388, 0.43373, 1.0024", \
                        "0.091295, 0.099251, 0.11682, 0.15462, 0.23273, 0.43978, 1.0047", \
                        "0.13211, 0.14179, 0.16421, 0.21132, 0.30701, 0.50723, 1.0173");
                }
            }
        }
    }
}
