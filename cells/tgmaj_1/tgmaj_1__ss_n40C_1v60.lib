/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__ss_n40C_1v60") {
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
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__tgmaj_1") {
        area : 6.2560;
        cell_leakage_power : 0.0056643;
        leakage_power () {
            value : 0.011328;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.011328;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.0082243;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.0031043;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.0031043;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.0082243;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : 0.000000062450;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : 0.000000062450;
            when : "A&CIN&H";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0051233;
            rise_capacitance : 0.0051223;
            fall_capacitance : 0.0051244;
            max_transition : 0.40046;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0054508;
            rise_capacitance : 0.0054496;
            fall_capacitance : 0.0054520;
            max_transition : 0.40369;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0021031;
            rise_capacitance : 0.0021035;
            fall_capacitance : 0.0021027;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0021768;
            rise_capacitance : 0.0021773;
            fall_capacitance : 0.0021763;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.038354;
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
                    values ("0.042420, 0.053430, 0.083685, 0.16616, 0.38795, 0.98112, 2.5657", \
                        "0.044672, 0.054629, 0.083190, 0.16405, 0.38489, 0.97765, 2.5620", \
                        "0.057536, 0.065473, 0.089349, 0.16359, 0.37976, 0.97038, 2.5539", \
                        "0.095868, 0.10311, 0.12140, 0.18087, 0.37806, 0.95764, 2.5367", \
                        "0.17629, 0.18744, 0.21063, 0.25968, 0.41653, 0.94973, 2.5052", \
                        "0.33709, 0.35477, 0.39221, 0.46353, 0.59691, 1.0255, 2.4764", \
                        "0.65733, 0.68965, 0.75417, 0.87066, 1.0676, 1.4236, 2.6124");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021578, 0.026150, 0.038358, 0.071004, 0.15823, 0.39123, 1.0134", \
                        "0.027183, 0.031621, 0.043582, 0.075956, 0.16301, 0.39590, 1.0181", \
                        "0.041399, 0.045698, 0.056937, 0.088269, 0.17448, 0.40693, 1.0289", \
                        "0.069188, 0.075500, 0.089680, 0.11979, 0.20289, 0.43329, 1.0542", \
                        "0.12016, 0.12976, 0.15107, 0.19390, 0.27556, 0.49818, 1.1145", \
                        "0.21655, 0.23204, 0.26504, 0.32954, 0.44648, 0.66374, 1.2622", \
                        "0.40066, 0.42706, 0.48131, 0.58265, 0.75962, 1.0636, 1.6378");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096162, 0.12030, 0.18731, 0.37042, 0.86048, 2.1694, 5.6650", \
                        "0.10390, 0.12707, 0.19111, 0.37050, 0.86050, 2.1694, 5.6650", \
                        "0.13071, 0.15193, 0.21142, 0.38014, 0.86054, 2.1694, 5.6651", \
                        "0.20433, 0.22356, 0.27700, 0.43117, 0.88025, 2.1694, 5.6650", \
                        "0.38351, 0.40115, 0.44993, 0.58806, 0.99728, 2.2029, 5.6649", \
                        "0.79480, 0.81686, 0.86454, 0.99125, 1.3583, 2.4597, 5.7107", \
                        "1.6840, 1.7222, 1.8032, 1.9510, 2.2870, 3.2748, 6.2590");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023567, 0.029700, 0.046258, 0.090888, 0.21027, 0.52903, 1.3802", \
                        "0.024340, 0.030057, 0.046314, 0.090908, 0.21023, 0.52900, 1.3805", \
                        "0.032700, 0.036307, 0.049020, 0.090969, 0.21025, 0.52905, 1.3805", \
                        "0.074924, 0.069306, 0.071113, 0.10013, 0.21030, 0.52904, 1.3805", \
                        "0.22583, 0.21455, 0.18244, 0.15815, 0.23096, 0.52914, 1.3802", \
                        "0.58172, 0.56679, 0.53383, 0.44790, 0.36430, 0.56793, 1.3804", \
                        "1.4267, 1.4093, 1.3636, 1.2605, 1.0271, 0.85236, 1.4447");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0032340, -0.0043033, -0.0071586, -0.014782, -0.035137, -0.089490, -0.23462", \
                        "-0.0032343, -0.0043037, -0.0071592, -0.014782, -0.035138, -0.089490, -0.23462", \
                        "-0.0032343, -0.0043039, -0.0071592, -0.014782, -0.035137, -0.089491, -0.23462", \
                        "-0.0032344, -0.0043042, -0.0071593, -0.014782, -0.035137, -0.089491, -0.23462", \
                        "-0.0032320, -0.0043043, -0.0071592, -0.014782, -0.035137, -0.089491, -0.23462", \
                        "-0.0032340, -0.0043038, -0.0071593, -0.014782, -0.035137, -0.089492, -0.23463", \
                        "-0.0032356, -0.0043043, -0.0071589, -0.014782, -0.035137, -0.089492, -0.23463");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0019560, 0.00088648, -0.0019678, -0.0095906, -0.029945, -0.084301, -0.22945", \
                        "0.0019564, 0.00088711, -0.0019675, -0.0095902, -0.029945, -0.084301, -0.22945", \
                        "0.0019562, 0.00088722, -0.0019674, -0.0095902, -0.029945, -0.084301, -0.22945", \
                        "0.0019563, 0.00088717, -0.0019673, -0.0095900, -0.029945, -0.084301, -0.22945", \
                        "0.0019562, 0.00088772, -0.0019675, -0.0095900, -0.029945, -0.084301, -0.22945", \
                        "0.0019557, 0.00088720, -0.0019672, -0.0095901, -0.029945, -0.084301, -0.22945", \
                        "0.0019575, 0.00088724, -0.0019671, -0.0095900, -0.029945, -0.084300, -0.22945");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN&!H";
                sdf_cond : "CIN == 1'b0 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042415, 0.053430, 0.083673, 0.16614, 0.38795, 0.98111, 2.5657", \
                        "0.044662, 0.054629, 0.083187, 0.16403, 0.38489, 0.97764, 2.5620", \
                        "0.057534, 0.065473, 0.089342, 0.16359, 0.37976, 0.97038, 2.5539", \
                        "0.095841, 0.10311, 0.12139, 0.18087, 0.37806, 0.95764, 2.5367", \
                        "0.17629, 0.18742, 0.21063, 0.25967, 0.41651, 0.94973, 2.5052", \
                        "0.33707, 0.35477, 0.39221, 0.46352, 0.59691, 1.0255, 2.4764", \
                        "0.65731, 0.68965, 0.75417, 0.87066, 1.0676, 1.4236, 2.6124");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021574, 0.026150, 0.038358, 0.071004, 0.15823, 0.39123, 1.0134", \
                        "0.027178, 0.031619, 0.043582, 0.075956, 0.16300, 0.39589, 1.0181", \
                        "0.041399, 0.045697, 0.056936, 0.088269, 0.17448, 0.40691, 1.0289", \
                        "0.069187, 0.075500, 0.089679, 0.11979, 0.20289, 0.43329, 1.0542", \
                        "0.12016, 0.12976, 0.15107, 0.19390, 0.27556, 0.49818, 1.1145", \
                        "0.21655, 0.23203, 0.26504, 0.32954, 0.44648, 0.66373, 1.2622", \
                        "0.40066, 0.42706, 0.48131, 0.58264, 0.75962, 1.0636, 1.6378");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096148, 0.12030, 0.18731, 0.37042, 0.86048, 2.1694, 5.6650", \
                        "0.10390, 0.12707, 0.19111, 0.37050, 0.86050, 2.1694, 5.6650", \
                        "0.13061, 0.15193, 0.21142, 0.38008, 0.86054, 2.1694, 5.6649", \
                        "0.20433, 0.22355, 0.27688, 0.43116, 0.88025, 2.1694, 5.6650", \
                        "0.38350, 0.40115, 0.44993, 0.58795, 0.99722, 2.2028, 5.6649", \
                        "0.79480, 0.81686, 0.86454, 0.99124, 1.3583, 2.4597, 5.7107", \
                        "1.6839, 1.7222, 1.8032, 1.9510, 2.2870, 3.2748, 6.2590");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023567, 0.029700, 0.046258, 0.090888, 0.21025, 0.52903, 1.3802", \
                        "0.024332, 0.030055, 0.046314, 0.090880, 0.21022, 0.52897, 1.3801", \
                        "0.032696, 0.036296, 0.049020, 0.090961, 0.21025, 0.52905, 1.3805", \
                        "0.074920, 0.069299, 0.071106, 0.10013, 0.21030, 0.52904, 1.3805", \
                        "0.22583, 0.21454, 0.18244, 0.15815, 0.23096, 0.52913, 1.3802", \
                        "0.58172, 0.56679, 0.53383, 0.44790, 0.36430, 0.56793, 1.3804", \
                        "1.4267, 1.4093, 1.3636, 1.2605, 1.0271, 0.85236, 1.4447");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "CIN&!H";
                sdf_cond : "CIN == 1'b1 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042420, 0.053422, 0.083685, 0.16616, 0.38795, 0.98112, 2.5656", \
                        "0.044672, 0.054623, 0.083190, 0.16405, 0.38488, 0.97765, 2.5620", \
                        "0.057536, 0.065461, 0.089349, 0.16359, 0.37975, 0.97038, 2.5539", \
                        "0.095868, 0.10311, 0.12140, 0.18087, 0.37806, 0.95763, 2.5367", \
                        "0.17627, 0.18744, 0.21062, 0.25968, 0.41653, 0.94971, 2.5052", \
                        "0.33709, 0.35475, 0.39219, 0.46353, 0.59691, 1.0255, 2.4764", \
                        "0.65733, 0.68964, 0.75416, 0.87066, 1.0676, 1.4236, 2.6124");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021578, 0.026149, 0.038354, 0.070999, 0.15823, 0.39117, 1.0134", \
                        "0.027183, 0.031621, 0.043580, 0.075951, 0.16301, 0.39590, 1.0180", \
                        "0.041399, 0.045698, 0.056937, 0.088268, 0.17448, 0.40693, 1.0289", \
                        "0.069188, 0.075500, 0.089680, 0.11979, 0.20289, 0.43323, 1.0542", \
                        "0.12016, 0.12976, 0.15107, 0.19390, 0.27556, 0.49818, 1.1145", \
                        "0.21655, 0.23204, 0.26504, 0.32954, 0.44648, 0.66374, 1.2622", \
                        "0.40066, 0.42705, 0.48131, 0.58265, 0.75962, 1.0636, 1.6378");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096162, 0.12018, 0.18724, 0.37042, 0.86048, 2.1694, 5.6650", \
                        "0.10368, 0.12680, 0.19110, 0.37043, 0.86044, 2.1694, 5.6650", \
                        "0.13071, 0.15188, 0.21141, 0.38014, 0.86050, 2.1694, 5.6651", \
                        "0.20427, 0.22356, 0.27700, 0.43117, 0.88017, 2.1694, 5.6649", \
                        "0.38351, 0.40114, 0.44993, 0.58806, 0.99728, 2.2029, 5.6649", \
                        "0.79480, 0.81686, 0.86454, 0.99125, 1.3582, 2.4597, 5.7107", \
                        "1.6840, 1.7222, 1.8032, 1.9510, 2.2870, 3.2748, 6.2590");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023540, 0.029691, 0.046249, 0.090887, 0.21027, 0.52899, 1.3802", \
                        "0.024340, 0.030057, 0.046310, 0.090908, 0.21023, 0.52900, 1.3805", \
                        "0.032700, 0.036307, 0.049015, 0.090969, 0.21023, 0.52903, 1.3802", \
                        "0.074924, 0.069306, 0.071113, 0.10013, 0.21030, 0.52892, 1.3802", \
                        "0.22583, 0.21455, 0.18244, 0.15815, 0.23094, 0.52914, 1.3802", \
                        "0.58171, 0.56679, 0.53383, 0.44790, 0.36430, 0.56793, 1.3804", \
                        "1.4267, 1.4093, 1.3636, 1.2605, 1.0271, 0.85235, 1.4447");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041280, 0.052174, 0.082171, 0.16396, 0.38393, 0.97220, 2.5437", \
                        "0.043485, 0.053339, 0.081664, 0.16187, 0.38092, 0.96879, 2.5401", \
                        "0.056286, 0.064151, 0.087817, 0.16143, 0.37584, 0.96158, 2.5320", \
                        "0.094090, 0.10160, 0.11990, 0.17881, 0.37426, 0.94898, 2.5150", \
                        "0.17418, 0.18533, 0.20883, 0.25781, 0.41308, 0.94145, 2.4838", \
                        "0.33317, 0.35124, 0.38943, 0.46139, 0.59405, 1.0182, 2.4560", \
                        "0.64943, 0.68304, 0.74958, 0.86745, 1.0643, 1.4180, 2.5945");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021256, 0.025828, 0.038018, 0.070614, 0.15775, 0.39050, 1.0121", \
                        "0.026863, 0.031300, 0.043241, 0.075563, 0.16250, 0.39517, 1.0167", \
                        "0.041058, 0.045371, 0.056608, 0.087888, 0.17399, 0.40616, 1.0275", \
                        "0.068658, 0.075111, 0.089388, 0.11944, 0.20241, 0.43249, 1.0528", \
                        "0.11936, 0.12921, 0.15063, 0.19341, 0.27512, 0.49740, 1.1131", \
                        "0.21544, 0.23086, 0.26410, 0.32908, 0.44588, 0.66313, 1.2608", \
                        "0.39918, 0.42516, 0.48033, 0.58182, 0.75894, 1.0631, 1.6365");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095138, 0.11928, 0.18519, 0.36650, 0.85150, 2.1469, 5.6063", \
                        "0.10244, 0.12543, 0.18901, 0.36656, 0.85152, 2.1469, 5.6063", \
                        "0.12909, 0.15018, 0.20905, 0.37627, 0.85152, 2.1469, 5.6064", \
                        "0.20294, 0.22184, 0.27448, 0.42702, 0.87136, 2.1469, 5.6065", \
                        "0.38197, 0.39933, 0.44741, 0.58402, 0.98833, 2.1806, 5.6062", \
                        "0.79259, 0.81476, 0.86225, 0.98734, 1.3499, 2.4382, 5.6525", \
                        "1.6813, 1.7194, 1.8002, 1.9475, 2.2793, 3.2548, 6.2032");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023698, 0.029772, 0.046325, 0.090872, 0.21013, 0.52862, 1.3789", \
                        "0.024535, 0.030213, 0.046393, 0.090912, 0.21007, 0.52857, 1.3789", \
                        "0.033143, 0.036687, 0.049343, 0.090983, 0.21012, 0.52853, 1.3790", \
                        "0.078331, 0.071128, 0.071729, 0.10035, 0.21019, 0.52854, 1.3790", \
                        "0.22842, 0.21770, 0.18629, 0.15903, 0.23104, 0.52864, 1.3789", \
                        "0.58372, 0.56876, 0.53657, 0.45184, 0.36494, 0.56782, 1.3790", \
                        "1.4287, 1.4113, 1.3657, 1.2637, 1.0320, 0.85304, 1.4440");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0036238, -0.0046921, -0.0075477, -0.015171, -0.035527, -0.089879, -0.23501", \
                        "-0.0036243, -0.0046932, -0.0075487, -0.015172, -0.035527, -0.089880, -0.23501", \
                        "-0.0036241, -0.0046934, -0.0075490, -0.015172, -0.035527, -0.089881, -0.23501", \
                        "-0.0036241, -0.0046934, -0.0075493, -0.015173, -0.035527, -0.089881, -0.23501", \
                        "-0.0036220, -0.0046944, -0.0075491, -0.015173, -0.035528, -0.089882, -0.23502", \
                        "-0.0036248, -0.0046939, -0.0075494, -0.015172, -0.035528, -0.089882, -0.23502", \
                        "-0.0036260, -0.0046946, -0.0075488, -0.015172, -0.035527, -0.089882, -0.23502");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0023461, 0.0012755, -0.0015791, -0.0092010, -0.029555, -0.083913, -0.22906", \
                        "0.0023461, 0.0012765, -0.0015779, -0.0092007, -0.029556, -0.083911, -0.22906", \
                        "0.0023460, 0.0012771, -0.0015775, -0.0092005, -0.029556, -0.083911, -0.22906", \
                        "0.0023461, 0.0012777, -0.0015773, -0.0092000, -0.029555, -0.083911, -0.22906", \
                        "0.0023457, 0.0012775, -0.0015775, -0.0091998, -0.029555, -0.083911, -0.22906", \
                        "0.0023452, 0.0012772, -0.0015773, -0.0092001, -0.029555, -0.083911, -0.22906", \
                        "0.0023480, 0.0012772, -0.0015771, -0.0092000, -0.029555, -0.083910, -0.22906");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&H";
                sdf_cond : "A == 1'b0 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041279, 0.052174, 0.082171, 0.16396, 0.38393, 0.97220, 2.5437", \
                        "0.043483, 0.053339, 0.081664, 0.16185, 0.38091, 0.96879, 2.5401", \
                        "0.056283, 0.064151, 0.087806, 0.16143, 0.37583, 0.96158, 2.5320", \
                        "0.094087, 0.10160, 0.11990, 0.17880, 0.37425, 0.94896, 2.5150", \
                        "0.17415, 0.18533, 0.20883, 0.25781, 0.41307, 0.94144, 2.4838", \
                        "0.33317, 0.35124, 0.38943, 0.46138, 0.59405, 1.0182, 2.4560", \
                        "0.64943, 0.68304, 0.74958, 0.86744, 1.0642, 1.4180, 2.5945");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021254, 0.025828, 0.038018, 0.070614, 0.15775, 0.39050, 1.0121", \
                        "0.026858, 0.031299, 0.043241, 0.075563, 0.16250, 0.39517, 1.0167", \
                        "0.041058, 0.045370, 0.056607, 0.087888, 0.17399, 0.40616, 1.0274", \
                        "0.068657, 0.075099, 0.089388, 0.11943, 0.20241, 0.43249, 1.0528", \
                        "0.11936, 0.12920, 0.15063, 0.19340, 0.27512, 0.49740, 1.1131", \
                        "0.21543, 0.23085, 0.26410, 0.32907, 0.44588, 0.66313, 1.2608", \
                        "0.39918, 0.42516, 0.48033, 0.58182, 0.75894, 1.0631, 1.6365");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095138, 0.11928, 0.18516, 0.36646, 0.85149, 2.1468, 5.6063", \
                        "0.10244, 0.12543, 0.18895, 0.36656, 0.85152, 2.1469, 5.6062", \
                        "0.12909, 0.15018, 0.20893, 0.37621, 0.85152, 2.1468, 5.6064", \
                        "0.20294, 0.22184, 0.27442, 0.42690, 0.87135, 2.1469, 5.6065", \
                        "0.38197, 0.39933, 0.44739, 0.58402, 0.98830, 2.1806, 5.6062", \
                        "0.79259, 0.81475, 0.86225, 0.98734, 1.3498, 2.4382, 5.6524", \
                        "1.6813, 1.7194, 1.8002, 1.9475, 2.2793, 3.2547, 6.2030");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023698, 0.029767, 0.046325, 0.090872, 0.21013, 0.52862, 1.3787", \
                        "0.024532, 0.030213, 0.046393, 0.090912, 0.21006, 0.52857, 1.3789", \
                        "0.033142, 0.036677, 0.049343, 0.090982, 0.21012, 0.52853, 1.3790", \
                        "0.078331, 0.071128, 0.071685, 0.10024, 0.21019, 0.52854, 1.3790", \
                        "0.22841, 0.21770, 0.18628, 0.15903, 0.23104, 0.52863, 1.3789", \
                        "0.58371, 0.56876, 0.53657, 0.45183, 0.36493, 0.56780, 1.3790", \
                        "1.4287, 1.4113, 1.3657, 1.2637, 1.0320, 0.85304, 1.4440");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A&H";
                sdf_cond : "A == 1'b1 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041280, 0.052173, 0.082171, 0.16396, 0.38393, 0.97220, 2.5437", \
                        "0.043485, 0.053336, 0.081664, 0.16187, 0.38092, 0.96879, 2.5401", \
                        "0.056286, 0.064135, 0.087817, 0.16143, 0.37584, 0.96158, 2.5320", \
                        "0.094090, 0.10160, 0.11990, 0.17881, 0.37426, 0.94898, 2.5150", \
                        "0.17418, 0.18532, 0.20883, 0.25781, 0.41308, 0.94145, 2.4838", \
                        "0.33317, 0.35124, 0.38943, 0.46139, 0.59405, 1.0182, 2.4559", \
                        "0.64942, 0.68304, 0.74957, 0.86745, 1.0643, 1.4180, 2.5945");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021256, 0.025827, 0.038014, 0.070609, 0.15775, 0.39050, 1.0121", \
                        "0.026863, 0.031300, 0.043239, 0.075555, 0.16250, 0.39514, 1.0167", \
                        "0.041058, 0.045371, 0.056608, 0.087887, 0.17398, 0.40614, 1.0275", \
                        "0.068658, 0.075111, 0.089371, 0.11944, 0.20241, 0.43248, 1.0528", \
                        "0.11936, 0.12921, 0.15062, 0.19341, 0.27512, 0.49740, 1.1131", \
                        "0.21544, 0.23086, 0.26410, 0.32908, 0.44588, 0.66313, 1.2608", \
                        "0.39918, 0.42516, 0.48033, 0.58182, 0.75894, 1.0631, 1.6365");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094947, 0.11918, 0.18519, 0.36650, 0.85150, 2.1469, 5.6063", \
                        "0.10236, 0.12540, 0.18901, 0.36654, 0.85151, 2.1469, 5.6063", \
                        "0.12905, 0.14997, 0.20905, 0.37627, 0.85150, 2.1469, 5.6062", \
                        "0.20292, 0.22183, 0.27448, 0.42702, 0.87136, 2.1469, 5.6062", \
                        "0.38196, 0.39933, 0.44741, 0.58400, 0.98833, 2.1806, 5.6062", \
                        "0.79259, 0.81476, 0.86225, 0.98732, 1.3499, 2.4382, 5.6525", \
                        "1.6813, 1.7194, 1.8002, 1.9475, 2.2792, 3.2548, 6.2032");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023693, 0.029772, 0.046315, 0.090857, 0.21011, 0.52854, 1.3789", \
                        "0.024535, 0.030210, 0.046390, 0.090912, 0.21007, 0.52851, 1.3788", \
                        "0.033143, 0.036687, 0.049340, 0.090983, 0.21010, 0.52844, 1.3789", \
                        "0.078331, 0.071128, 0.071729, 0.10035, 0.21018, 0.52850, 1.3789", \
                        "0.22842, 0.21770, 0.18629, 0.15903, 0.23103, 0.52864, 1.3789", \
                        "0.58372, 0.56876, 0.53656, 0.45184, 0.36494, 0.56782, 1.3790", \
                        "1.4287, 1.4113, 1.3657, 1.2637, 1.0320, 0.85304, 1.4440");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048993, 0.060548, 0.091495, 0.17463, 0.39680, 0.99014, 2.5748", \
                        "0.055874, 0.067298, 0.098169, 0.18118, 0.40329, 0.99659, 2.5812", \
                        "0.073829, 0.084744, 0.11477, 0.19693, 0.41854, 1.0116, 2.5961", \
                        "0.11929, 0.12936, 0.15725, 0.23612, 0.45506, 1.0468, 2.6308", \
                        "0.21974, 0.23307, 0.26212, 0.33592, 0.54553, 1.1308, 2.7117", \
                        "0.41345, 0.43786, 0.48785, 0.57733, 0.77543, 1.3377, 2.9043", \
                        "0.78777, 0.83085, 0.92070, 1.0816, 1.3316, 1.8622, 3.3756");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024078, 0.028753, 0.041110, 0.073896, 0.16123, 0.39421, 1.0165", \
                        "0.030562, 0.035232, 0.047580, 0.080347, 0.16766, 0.40064, 1.0229", \
                        "0.045236, 0.050070, 0.062592, 0.095347, 0.18256, 0.41552, 1.0377", \
                        "0.072397, 0.079762, 0.095696, 0.12978, 0.21719, 0.44997, 1.0720", \
                        "0.11663, 0.12855, 0.15433, 0.20352, 0.29636, 0.52972, 1.1513", \
                        "0.18816, 0.20797, 0.25039, 0.32989, 0.46595, 0.71252, 1.3350", \
                        "0.29924, 0.33366, 0.40555, 0.53747, 0.75754, 1.1105, 1.7577");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092761, 0.11869, 0.18706, 0.37046, 0.86052, 2.1694, 5.6650", \
                        "0.092886, 0.11859, 0.18696, 0.37040, 0.86041, 2.1694, 5.6650", \
                        "0.094992, 0.11969, 0.18713, 0.37044, 0.86051, 2.1694, 5.6649", \
                        "0.10894, 0.13111, 0.19388, 0.37091, 0.86053, 2.1694, 5.6650", \
                        "0.14636, 0.16822, 0.22719, 0.39034, 0.86147, 2.1694, 5.6650", \
                        "0.23744, 0.25998, 0.31516, 0.47138, 0.90598, 2.1702, 5.6650", \
                        "0.41189, 0.44653, 0.52245, 0.67670, 1.0919, 2.2598, 5.6651");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023412, 0.029616, 0.046273, 0.090888, 0.21026, 0.52899, 1.3801", \
                        "0.023330, 0.029575, 0.046259, 0.090886, 0.21027, 0.52899, 1.3805", \
                        "0.025892, 0.031315, 0.046736, 0.090893, 0.21021, 0.52899, 1.3803", \
                        "0.038603, 0.043178, 0.055178, 0.093210, 0.21027, 0.52903, 1.3804", \
                        "0.064010, 0.070525, 0.085770, 0.11736, 0.21618, 0.52903, 1.3804", \
                        "0.11123, 0.12127, 0.14320, 0.18764, 0.27224, 0.53885, 1.3802", \
                        "0.20347, 0.21778, 0.25013, 0.31527, 0.43596, 0.66026, 1.3935");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0021208, -0.0031904, -0.0060456, -0.013669, -0.034024, -0.088377, -0.23351", \
                        "-0.0021208, -0.0031903, -0.0060458, -0.013669, -0.034024, -0.088377, -0.23351", \
                        "-0.0021209, -0.0031904, -0.0060456, -0.013669, -0.034024, -0.088377, -0.23351", \
                        "-0.0021208, -0.0031900, -0.0060456, -0.013669, -0.034024, -0.088377, -0.23351", \
                        "-0.0021189, -0.0031894, -0.0060453, -0.013669, -0.034024, -0.088377, -0.23351", \
                        "-0.0021208, -0.0031902, -0.0060450, -0.013669, -0.034024, -0.088377, -0.23351", \
                        "-0.0021202, -0.0031908, -0.0060454, -0.013668, -0.034024, -0.088378, -0.23351");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00085978, -0.00020915, -0.0030638, -0.010687, -0.031042, -0.085397, -0.23055", \
                        "0.00085983, -0.00020919, -0.0030638, -0.010687, -0.031042, -0.085397, -0.23054", \
                        "0.00085972, -0.00020920, -0.0030638, -0.010687, -0.031042, -0.085397, -0.23054", \
                        "0.00086095, -0.00020829, -0.0030638, -0.010687, -0.031042, -0.085397, -0.23054", \
                        "0.00085819, -0.00020977, -0.0030635, -0.010686, -0.031041, -0.085397, -0.23054", \
                        "0.00085991, -0.00020927, -0.0030638, -0.010686, -0.031042, -0.085397, -0.23054", \
                        "0.00085989, -0.00020979, -0.0030648, -0.010686, -0.031042, -0.085397, -0.23054");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&CIN";
                sdf_cond : "A == 1'b0 && CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048993, 0.060548, 0.091410, 0.17394, 0.39432, 0.98279, 2.5543", \
                        "0.055874, 0.067298, 0.098006, 0.18044, 0.40079, 0.98924, 2.5608", \
                        "0.073829, 0.084701, 0.11453, 0.19609, 0.41598, 1.0042, 2.5757", \
                        "0.11929, 0.12936, 0.15696, 0.23519, 0.45243, 1.0394, 2.6103", \
                        "0.21974, 0.23307, 0.26205, 0.33500, 0.54281, 1.1233, 2.6913", \
                        "0.41345, 0.43786, 0.48785, 0.57662, 0.77274, 1.3302, 2.8838", \
                        "0.78777, 0.83085, 0.92070, 1.0806, 1.3289, 1.8548, 3.3553");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024078, 0.028753, 0.041110, 0.073896, 0.16123, 0.39421, 1.0165", \
                        "0.030562, 0.035232, 0.047580, 0.080347, 0.16766, 0.40064, 1.0229", \
                        "0.045236, 0.050070, 0.062592, 0.095347, 0.18256, 0.41552, 1.0377", \
                        "0.072397, 0.079762, 0.095696, 0.12978, 0.21719, 0.44997, 1.0720", \
                        "0.11663, 0.12855, 0.15433, 0.20352, 0.29636, 0.52972, 1.1513", \
                        "0.18816, 0.20797, 0.25039, 0.32989, 0.46595, 0.71252, 1.3350", \
                        "0.29924, 0.33366, 0.40555, 0.53747, 0.75754, 1.1105, 1.7577");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091940, 0.11731, 0.18502, 0.36644, 0.85147, 2.1468, 5.6064", \
                        "0.091786, 0.11737, 0.18512, 0.36648, 0.85145, 2.1469, 5.6062", \
                        "0.094299, 0.11839, 0.18515, 0.36652, 0.85150, 2.1469, 5.6062", \
                        "0.10790, 0.13002, 0.19167, 0.36702, 0.85155, 2.1468, 5.6062", \
                        "0.14581, 0.16738, 0.22549, 0.38657, 0.85247, 2.1469, 5.6063", \
                        "0.23661, 0.25903, 0.31348, 0.46772, 0.89700, 2.1477, 5.6065", \
                        "0.41004, 0.44460, 0.52026, 0.67306, 1.0831, 2.2375, 5.6063");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023364, 0.029606, 0.046225, 0.090871, 0.21026, 0.52899, 1.3801", \
                        "0.023319, 0.029575, 0.046228, 0.090881, 0.21027, 0.52899, 1.3805", \
                        "0.025647, 0.030979, 0.046562, 0.090893, 0.21021, 0.52899, 1.3803", \
                        "0.037921, 0.042611, 0.054767, 0.093071, 0.21027, 0.52903, 1.3804", \
                        "0.062979, 0.069752, 0.085080, 0.11687, 0.21596, 0.52903, 1.3804", \
                        "0.10985, 0.11964, 0.14203, 0.18662, 0.27172, 0.53885, 1.3802", \
                        "0.20108, 0.21535, 0.24834, 0.31388, 0.43525, 0.66010, 1.3935");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!CIN";
                sdf_cond : "A == 1'b1 && CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048815, 0.060430, 0.091495, 0.17463, 0.39680, 0.99014, 2.5748", \
                        "0.055775, 0.067271, 0.098169, 0.18118, 0.40329, 0.99659, 2.5812", \
                        "0.073783, 0.084744, 0.11477, 0.19693, 0.41854, 1.0116, 2.5961", \
                        "0.11909, 0.12932, 0.15725, 0.23612, 0.45506, 1.0468, 2.6308", \
                        "0.21932, 0.23267, 0.26212, 0.33592, 0.54553, 1.1308, 2.7117", \
                        "0.41265, 0.43728, 0.48776, 0.57733, 0.77543, 1.3377, 2.9043", \
                        "0.78648, 0.83001, 0.92062, 1.0816, 1.3316, 1.8622, 3.3756");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023221, 0.027879, 0.040213, 0.072952, 0.16019, 0.39299, 1.0146", \
                        "0.029709, 0.034375, 0.046701, 0.079413, 0.16662, 0.39939, 1.0210", \
                        "0.044293, 0.049130, 0.061687, 0.094426, 0.18155, 0.41428, 1.0358", \
                        "0.071169, 0.078609, 0.094649, 0.12878, 0.21616, 0.44871, 1.0701", \
                        "0.11494, 0.12712, 0.15304, 0.20234, 0.29527, 0.52842, 1.1494", \
                        "0.18653, 0.20627, 0.24871, 0.32855, 0.46468, 0.71125, 1.3331", \
                        "0.29690, 0.33152, 0.40360, 0.53572, 0.75598, 1.1090, 1.7557");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092761, 0.11869, 0.18706, 0.37046, 0.86052, 2.1694, 5.6650", \
                        "0.092886, 0.11859, 0.18696, 0.37040, 0.86041, 2.1694, 5.6650", \
                        "0.094992, 0.11969, 0.18713, 0.37044, 0.86051, 2.1694, 5.6649", \
                        "0.10894, 0.13111, 0.19388, 0.37091, 0.86053, 2.1694, 5.6650", \
                        "0.14636, 0.16822, 0.22719, 0.39034, 0.86147, 2.1694, 5.6650", \
                        "0.23744, 0.25998, 0.31516, 0.47138, 0.90598, 2.1702, 5.6650", \
                        "0.41189, 0.44653, 0.52245, 0.67670, 1.0919, 2.2598, 5.6651");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023412, 0.029616, 0.046273, 0.090888, 0.21010, 0.52860, 1.3791", \
                        "0.023330, 0.029531, 0.046259, 0.090886, 0.21008, 0.52851, 1.3788", \
                        "0.025892, 0.031315, 0.046736, 0.090885, 0.21010, 0.52852, 1.3789", \
                        "0.038603, 0.043178, 0.055178, 0.093210, 0.21014, 0.52860, 1.3788", \
                        "0.064010, 0.070525, 0.085770, 0.11736, 0.21618, 0.52853, 1.3789", \
                        "0.11123, 0.12127, 0.14320, 0.18764, 0.27224, 0.53884, 1.3791", \
                        "0.20347, 0.21778, 0.25013, 0.31527, 0.43596, 0.66026, 1.3924");
                }
            }
        }
    }
}
