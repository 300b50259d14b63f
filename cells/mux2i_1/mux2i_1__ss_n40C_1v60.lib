/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ss_n40C_1v60") {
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.011329;
        leakage_power () {
            value : 0.016449;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.016993;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.013345;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.0093128;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.0087687;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.013889;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0056645;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.0062086;
            when : "A0&A1&S";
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
        pin ("A0") {
            direction : "input";
            capacitance : 0.0064697;
            rise_capacitance : 0.0064687;
            fall_capacitance : 0.0064707;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0061703;
            rise_capacitance : 0.0061688;
            fall_capacitance : 0.0061717;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0046537;
            rise_capacitance : 0.0046542;
            fall_capacitance : 0.0046531;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.044851;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11400, 0.13503, 0.18995, 0.33376, 0.71335, 1.7230, 4.4171", \
                        "0.11858, 0.13954, 0.19427, 0.33790, 0.71755, 1.7274, 4.4215", \
                        "0.13089, 0.15168, 0.20603, 0.34930, 0.72907, 1.7393, 4.4337", \
                        "0.16399, 0.18458, 0.23871, 0.38157, 0.76119, 1.7720, 4.4670", \
                        "0.25194, 0.27242, 0.32633, 0.46888, 0.84793, 1.8586, 4.5544", \
                        "0.44501, 0.47671, 0.54215, 0.68463, 1.0631, 2.0731, 4.7690", \
                        "0.81753, 0.87422, 0.98776, 1.1876, 1.5703, 2.5793, 5.2742");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095721, 0.10424, 0.12215, 0.15863, 0.23680, 0.42775, 0.93332", \
                        "0.098093, 0.10664, 0.12464, 0.16112, 0.23928, 0.43029, 0.93576", \
                        "0.11291, 0.12166, 0.13979, 0.17632, 0.25447, 0.44541, 0.95095", \
                        "0.15496, 0.16397, 0.18246, 0.21923, 0.29746, 0.48847, 0.99402", \
                        "0.25276, 0.26224, 0.28142, 0.31890, 0.39742, 0.58850, 1.0941", \
                        "0.45385, 0.46782, 0.49415, 0.53875, 0.62067, 0.81194, 1.3173", \
                        "0.83543, 0.86199, 0.90626, 0.97438, 1.0862, 1.2994, 1.8039");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061894, 0.088714, 0.16067, 0.35320, 0.86719, 2.2402, 5.9067", \
                        "0.061906, 0.088712, 0.16068, 0.35317, 0.86722, 2.2403, 5.9067", \
                        "0.061922, 0.088671, 0.16065, 0.35314, 0.86725, 2.2402, 5.9067", \
                        "0.061891, 0.088641, 0.16059, 0.35311, 0.86721, 2.2403, 5.9067", \
                        "0.065708, 0.090135, 0.16072, 0.35325, 0.86731, 2.2403, 5.9066", \
                        "0.10899, 0.13121, 0.18421, 0.35584, 0.86723, 2.2403, 5.9068", \
                        "0.20027, 0.23486, 0.30305, 0.43413, 0.87528, 2.2404, 5.9067");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032589, 0.038475, 0.052375, 0.084872, 0.16938, 0.40853, 1.0659", \
                        "0.032701, 0.038559, 0.052408, 0.084872, 0.16937, 0.40851, 1.0659", \
                        "0.033003, 0.038800, 0.052451, 0.084830, 0.16934, 0.40852, 1.0659", \
                        "0.033706, 0.039245, 0.052735, 0.084926, 0.16937, 0.40850, 1.0660", \
                        "0.037543, 0.042341, 0.054851, 0.085997, 0.16976, 0.40856, 1.0659", \
                        "0.065573, 0.068166, 0.076542, 0.10064, 0.17544, 0.40940, 1.0660", \
                        "0.17163, 0.15123, 0.14211, 0.15860, 0.23032, 0.43564, 1.0667");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010542, 0.011670, 0.014634, 0.022389, 0.042852, 0.097126, 0.23805", \
                        "0.010549, 0.011674, 0.014619, 0.022368, 0.042834, 0.097119, 0.23806", \
                        "0.010538, 0.011654, 0.014582, 0.022306, 0.042777, 0.097090, 0.23808", \
                        "0.010493, 0.011598, 0.014512, 0.022214, 0.042675, 0.097025, 0.23810", \
                        "0.010447, 0.011545, 0.014451, 0.022135, 0.042565, 0.096921, 0.23813", \
                        "0.010407, 0.011503, 0.014398, 0.022069, 0.042488, 0.096817, 0.23823", \
                        "0.010374, 0.011465, 0.014353, 0.022019, 0.042424, 0.096758, 0.23851");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0061802, -0.0071989, -0.010005, -0.017601, -0.037946, -0.092292, -0.23744", \
                        "-0.0062230, -0.0072326, -0.010027, -0.017609, -0.037949, -0.092296, -0.23744", \
                        "-0.0062974, -0.0072948, -0.010067, -0.017630, -0.037957, -0.092300, -0.23744", \
                        "-0.0063902, -0.0073876, -0.010139, -0.017671, -0.037974, -0.092308, -0.23745", \
                        "-0.0064728, -0.0074872, -0.010240, -0.017743, -0.038012, -0.092323, -0.23745", \
                        "-0.0065340, -0.0075640, -0.010342, -0.017846, -0.038076, -0.092352, -0.23746", \
                        "-0.0065689, -0.0076122, -0.010416, -0.017951, -0.038176, -0.092412, -0.23749");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
                sdf_cond : "A1 == 1'b0 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11400, 0.13503, 0.18995, 0.33376, 0.71335, 1.7230, 4.4171", \
                        "0.11858, 0.13954, 0.19427, 0.33790, 0.71755, 1.7274, 4.4215", \
                        "0.13089, 0.15168, 0.20603, 0.34930, 0.72907, 1.7393, 4.4337", \
                        "0.16399, 0.18458, 0.23871, 0.38157, 0.76119, 1.7720, 4.4670", \
                        "0.25194, 0.27242, 0.32633, 0.46888, 0.84793, 1.8586, 4.5544", \
                        "0.44501, 0.47671, 0.54215, 0.68463, 1.0631, 2.0731, 4.7690", \
                        "0.81753, 0.87422, 0.98776, 1.1876, 1.5703, 2.5793, 5.2742");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095715, 0.10424, 0.12215, 0.15862, 0.23679, 0.42774, 0.93331", \
                        "0.098084, 0.10664, 0.12463, 0.16111, 0.23927, 0.43029, 0.93575", \
                        "0.11290, 0.12166, 0.13979, 0.17631, 0.25447, 0.44541, 0.95094", \
                        "0.15496, 0.16397, 0.18246, 0.21923, 0.29746, 0.48847, 0.99402", \
                        "0.25276, 0.26224, 0.28142, 0.31890, 0.39742, 0.58850, 1.0941", \
                        "0.45385, 0.46782, 0.49415, 0.53875, 0.62067, 0.81194, 1.3173", \
                        "0.83543, 0.86199, 0.90626, 0.97438, 1.0862, 1.2994, 1.8039");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061890, 0.088714, 0.16067, 0.35320, 0.86719, 2.2402, 5.9067", \
                        "0.061906, 0.088712, 0.16068, 0.35317, 0.86722, 2.2403, 5.9067", \
                        "0.061922, 0.088670, 0.16064, 0.35314, 0.86725, 2.2402, 5.9067", \
                        "0.061891, 0.088639, 0.16059, 0.35311, 0.86720, 2.2403, 5.9067", \
                        "0.065708, 0.090135, 0.16072, 0.35325, 0.86731, 2.2403, 5.9066", \
                        "0.10899, 0.13121, 0.18421, 0.35584, 0.86723, 2.2403, 5.9068", \
                        "0.20027, 0.23486, 0.30305, 0.43413, 0.87528, 2.2404, 5.9067");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032589, 0.038474, 0.052375, 0.084872, 0.16938, 0.40853, 1.0659", \
                        "0.032701, 0.038559, 0.052408, 0.084872, 0.16937, 0.40851, 1.0659", \
                        "0.033003, 0.038800, 0.052451, 0.084830, 0.16934, 0.40852, 1.0659", \
                        "0.033706, 0.039245, 0.052735, 0.084926, 0.16937, 0.40850, 1.0660", \
                        "0.037543, 0.042341, 0.054851, 0.085997, 0.16976, 0.40856, 1.0659", \
                        "0.065573, 0.068166, 0.076542, 0.10064, 0.17544, 0.40940, 1.0660", \
                        "0.17163, 0.15123, 0.14211, 0.15860, 0.23032, 0.43564, 1.0667");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!S";
                sdf_cond : "A1 == 1'b1 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11399, 0.13502, 0.18994, 0.33375, 0.71334, 1.7230, 4.4171", \
                        "0.11857, 0.13953, 0.19426, 0.33790, 0.71754, 1.7274, 4.4215", \
                        "0.13089, 0.15168, 0.20603, 0.34930, 0.72906, 1.7393, 4.4337", \
                        "0.16399, 0.18458, 0.23871, 0.38157, 0.76118, 1.7720, 4.4670", \
                        "0.25194, 0.27242, 0.32632, 0.46888, 0.84793, 1.8586, 4.5544", \
                        "0.44500, 0.47671, 0.54215, 0.68463, 1.0631, 2.0731, 4.7690", \
                        "0.81753, 0.87422, 0.98776, 1.1876, 1.5703, 2.5793, 5.2742");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095721, 0.10424, 0.12215, 0.15863, 0.23680, 0.42775, 0.93332", \
                        "0.098093, 0.10664, 0.12464, 0.16112, 0.23928, 0.43029, 0.93576", \
                        "0.11291, 0.12166, 0.13979, 0.17632, 0.25447, 0.44541, 0.95095", \
                        "0.15496, 0.16397, 0.18246, 0.21923, 0.29746, 0.48847, 0.99402", \
                        "0.25276, 0.26224, 0.28142, 0.31890, 0.39742, 0.58850, 1.0941", \
                        "0.45385, 0.46782, 0.49415, 0.53875, 0.62067, 0.81194, 1.3173", \
                        "0.83543, 0.86199, 0.90626, 0.97438, 1.0862, 1.2994, 1.8039");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061894, 0.088714, 0.16067, 0.35320, 0.86719, 2.2402, 5.9067", \
                        "0.061906, 0.088712, 0.16068, 0.35317, 0.86722, 2.2403, 5.9067", \
                        "0.061922, 0.088671, 0.16065, 0.35314, 0.86725, 2.2402, 5.9067", \
                        "0.061891, 0.088641, 0.16059, 0.35311, 0.86721, 2.2403, 5.9067", \
                        "0.065708, 0.090135, 0.16072, 0.35325, 0.86731, 2.2403, 5.9066", \
                        "0.10899, 0.13121, 0.18421, 0.35584, 0.86723, 2.2403, 5.9068", \
                        "0.20027, 0.23486, 0.30305, 0.43413, 0.87528, 2.2404, 5.9067");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032589, 0.038475, 0.052375, 0.084872, 0.16938, 0.40853, 1.0659", \
                        "0.032696, 0.038559, 0.052408, 0.084872, 0.16937, 0.40851, 1.0659", \
                        "0.033003, 0.038800, 0.052451, 0.084830, 0.16934, 0.40852, 1.0659", \
                        "0.033706, 0.039245, 0.052735, 0.084926, 0.16937, 0.40850, 1.0660", \
                        "0.037543, 0.042341, 0.054851, 0.085997, 0.16976, 0.40856, 1.0659", \
                        "0.065573, 0.068166, 0.076542, 0.10064, 0.17544, 0.40940, 1.0660", \
                        "0.17163, 0.15123, 0.14211, 0.15860, 0.23032, 0.43564, 1.0667");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10129, 0.12240, 0.17731, 0.32083, 0.69994, 1.7093, 4.4032", \
                        "0.10685, 0.12790, 0.18259, 0.32603, 0.70534, 1.7149, 4.4089", \
                        "0.12073, 0.14158, 0.19590, 0.33919, 0.71884, 1.7289, 4.4233", \
                        "0.15652, 0.17715, 0.23122, 0.37418, 0.75376, 1.7645, 4.4594", \
                        "0.24767, 0.26819, 0.32210, 0.46465, 0.84370, 1.8544, 4.5501", \
                        "0.44134, 0.47375, 0.53989, 0.68247, 1.0610, 2.0709, 4.7668", \
                        "0.81467, 0.87201, 0.98613, 1.1866, 1.5694, 2.5784, 5.2733");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11337, 0.12197, 0.14002, 0.17656, 0.25473, 0.44576, 0.95138", \
                        "0.11410, 0.12280, 0.14092, 0.17750, 0.25568, 0.44665, 0.95231", \
                        "0.12440, 0.13331, 0.15163, 0.18832, 0.26654, 0.45760, 0.96315", \
                        "0.16162, 0.17064, 0.18927, 0.22616, 0.30450, 0.49559, 1.0011", \
                        "0.25684, 0.26635, 0.28557, 0.32305, 0.40168, 0.59281, 1.0983", \
                        "0.45806, 0.47186, 0.49778, 0.54217, 0.62395, 0.81517, 1.3207", \
                        "0.84045, 0.86638, 0.91010, 0.97812, 1.0896, 1.3023, 1.8069");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061767, 0.088544, 0.16054, 0.35314, 0.86724, 2.2403, 5.9066", \
                        "0.061731, 0.088581, 0.16051, 0.35318, 0.86723, 2.2402, 5.9067", \
                        "0.061766, 0.088600, 0.16054, 0.35314, 0.86728, 2.2403, 5.9067", \
                        "0.061749, 0.088600, 0.16061, 0.35321, 0.86728, 2.2403, 5.9067", \
                        "0.067242, 0.091227, 0.16068, 0.35321, 0.86724, 2.2402, 5.9067", \
                        "0.11153, 0.13350, 0.18553, 0.35616, 0.86722, 2.2403, 5.9068", \
                        "0.20280, 0.23721, 0.30458, 0.43522, 0.87554, 2.2404, 5.9067");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032311, 0.038276, 0.052113, 0.084675, 0.16927, 0.40850, 1.0660", \
                        "0.032466, 0.038341, 0.052191, 0.084698, 0.16925, 0.40849, 1.0659", \
                        "0.032883, 0.038667, 0.052310, 0.084732, 0.16928, 0.40850, 1.0660", \
                        "0.033453, 0.039067, 0.052642, 0.084870, 0.16930, 0.40851, 1.0660", \
                        "0.036641, 0.041757, 0.054435, 0.085832, 0.16965, 0.40856, 1.0660", \
                        "0.063725, 0.066364, 0.075181, 0.099699, 0.17501, 0.40931, 1.0658", \
                        "0.16461, 0.14670, 0.13916, 0.15697, 0.22930, 0.43486, 1.0668");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0079942, 0.0091309, 0.012087, 0.019822, 0.040254, 0.094513, 0.23545", \
                        "0.0079849, 0.0091138, 0.012063, 0.019789, 0.040232, 0.094503, 0.23546", \
                        "0.0079418, 0.0090579, 0.011984, 0.019707, 0.040169, 0.094471, 0.23547", \
                        "0.0078801, 0.0089873, 0.011902, 0.019604, 0.040062, 0.094406, 0.23549", \
                        "0.0078268, 0.0089275, 0.011831, 0.019514, 0.039946, 0.094298, 0.23551", \
                        "0.0077883, 0.0088807, 0.011775, 0.019447, 0.039863, 0.094191, 0.23560", \
                        "0.0077497, 0.0088386, 0.011727, 0.019395, 0.039799, 0.094132, 0.23588");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0035923, -0.0046015, -0.0073962, -0.014979, -0.035320, -0.089661, -0.23480", \
                        "-0.0036245, -0.0046326, -0.0074159, -0.014990, -0.035322, -0.089665, -0.23481", \
                        "-0.0036916, -0.0046916, -0.0074561, -0.015010, -0.035330, -0.089670, -0.23481", \
                        "-0.0037739, -0.0047741, -0.0075236, -0.015048, -0.035347, -0.089678, -0.23481", \
                        "-0.0038490, -0.0048611, -0.0076138, -0.015114, -0.035383, -0.089692, -0.23482", \
                        "-0.0039051, -0.0049356, -0.0077128, -0.015215, -0.035445, -0.089721, -0.23483", \
                        "-0.0039383, -0.0049804, -0.0077845, -0.015319, -0.035545, -0.089781, -0.23486");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&S";
                sdf_cond : "A0 == 1'b0 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10129, 0.12240, 0.17731, 0.32083, 0.69994, 1.7093, 4.4032", \
                        "0.10685, 0.12790, 0.18259, 0.32603, 0.70534, 1.7149, 4.4089", \
                        "0.12073, 0.14158, 0.19590, 0.33919, 0.71884, 1.7289, 4.4233", \
                        "0.15652, 0.17715, 0.23122, 0.37418, 0.75376, 1.7645, 4.4594", \
                        "0.24767, 0.26819, 0.32210, 0.46465, 0.84370, 1.8544, 4.5501", \
                        "0.44134, 0.47375, 0.53989, 0.68247, 1.0610, 2.0709, 4.7668", \
                        "0.81467, 0.87201, 0.98613, 1.1866, 1.5694, 2.5784, 5.2733");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11337, 0.12197, 0.14002, 0.17656, 0.25473, 0.44576, 0.95137", \
                        "0.11410, 0.12280, 0.14092, 0.17750, 0.25568, 0.44665, 0.95231", \
                        "0.12440, 0.13331, 0.15163, 0.18832, 0.26654, 0.45760, 0.96315", \
                        "0.16162, 0.17064, 0.18927, 0.22616, 0.30450, 0.49559, 1.0011", \
                        "0.25684, 0.26635, 0.28557, 0.32305, 0.40168, 0.59281, 1.0983", \
                        "0.45805, 0.47186, 0.49778, 0.54217, 0.62395, 0.81517, 1.3207", \
                        "0.84045, 0.86637, 0.91010, 0.97812, 1.0896, 1.3023, 1.8069");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061767, 0.088544, 0.16054, 0.35314, 0.86724, 2.2403, 5.9066", \
                        "0.061727, 0.088581, 0.16051, 0.35318, 0.86723, 2.2402, 5.9067", \
                        "0.061766, 0.088600, 0.16054, 0.35314, 0.86728, 2.2403, 5.9067", \
                        "0.061749, 0.088599, 0.16061, 0.35321, 0.86728, 2.2403, 5.9067", \
                        "0.067242, 0.091226, 0.16068, 0.35321, 0.86724, 2.2402, 5.9067", \
                        "0.11153, 0.13350, 0.18553, 0.35616, 0.86722, 2.2403, 5.9068", \
                        "0.20280, 0.23721, 0.30458, 0.43522, 0.87554, 2.2404, 5.9067");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032311, 0.038276, 0.052113, 0.084675, 0.16927, 0.40850, 1.0660", \
                        "0.032466, 0.038341, 0.052191, 0.084698, 0.16925, 0.40849, 1.0659", \
                        "0.032883, 0.038667, 0.052310, 0.084732, 0.16928, 0.40850, 1.0660", \
                        "0.033453, 0.039067, 0.052642, 0.084870, 0.16930, 0.40851, 1.0660", \
                        "0.036641, 0.041757, 0.054435, 0.085832, 0.16965, 0.40856, 1.0660", \
                        "0.063725, 0.066364, 0.075180, 0.099699, 0.17501, 0.40931, 1.0658", \
                        "0.16461, 0.14670, 0.13916, 0.15697, 0.22930, 0.43486, 1.0668");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&S";
                sdf_cond : "A0 == 1'b1 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10129, 0.12240, 0.17731, 0.32083, 0.69994, 1.7093, 4.4032", \
                        "0.10685, 0.12790, 0.18259, 0.32603, 0.70534, 1.7149, 4.4089", \
                        "0.12073, 0.14158, 0.19590, 0.33919, 0.71884, 1.7289, 4.4233", \
                        "0.15652, 0.17715, 0.23122, 0.37418, 0.75376, 1.7645, 4.4594", \
                        "0.24767, 0.26819, 0.32210, 0.46465, 0.84370, 1.8544, 4.5501", \
                        "0.44134, 0.47375, 0.53989, 0.68247, 1.0610, 2.0709, 4.7668", \
                        "0.81467, 0.87201, 0.98613, 1.1866, 1.5694, 2.5784, 5.2733");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11337, 0.12197, 0.14002, 0.17656, 0.25473, 0.44576, 0.95138", \
                        "0.11410, 0.12280, 0.14092, 0.17750, 0.25568, 0.44665, 0.95231", \
                        "0.12440, 0.13331, 0.15163, 0.18832, 0.26654, 0.45760, 0.96315", \
                        "0.16162, 0.17064, 0.18927, 0.22616, 0.30450, 0.49559, 1.0011", \
                        "0.25684, 0.26635, 0.28557, 0.32305, 0.40168, 0.59281, 1.0983", \
                        "0.45806, 0.47186, 0.49778, 0.54217, 0.62395, 0.81517, 1.3207", \
                        "0.84045, 0.86638, 0.91010, 0.97812, 1.0896, 1.3023, 1.8069");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061767, 0.088544, 0.16054, 0.35314, 0.86724, 2.2403, 5.9066", \
                        "0.061731, 0.088581, 0.16051, 0.35318, 0.86723, 2.2402, 5.9067", \
                        "0.061766, 0.088600, 0.16054, 0.35314, 0.86728, 2.2403, 5.9067", \
                        "0.061749, 0.088600, 0.16061, 0.35321, 0.86728, 2.2403, 5.9067", \
                        "0.067242, 0.091227, 0.16068, 0.35321, 0.86724, 2.2402, 5.9067", \
                        "0.11153, 0.13350, 0.18553, 0.35616, 0.86722, 2.2403, 5.9068", \
                        "0.20280, 0.23721, 0.30458, 0.43522, 0.87554, 2.2404, 5.9067");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032311, 0.038276, 0.052113, 0.084675, 0.16927, 0.40850, 1.0660", \
                        "0.032465, 0.038341, 0.052191, 0.084698, 0.16925, 0.40849, 1.0659", \
                        "0.032883, 0.038667, 0.052310, 0.084732, 0.16928, 0.40850, 1.0660", \
                        "0.033453, 0.039067, 0.052642, 0.084870, 0.16930, 0.40851, 1.0660", \
                        "0.036641, 0.041757, 0.054435, 0.085832, 0.16965, 0.40856, 1.0660", \
                        "0.063725, 0.066364, 0.075181, 0.099699, 0.17501, 0.40931, 1.0658", \
                        "0.16461, 0.14670, 0.13916, 0.15697, 0.22930, 0.43486, 1.0668");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27444, 0.29499, 0.34892, 0.49140, 0.86988, 1.8793, 4.5737", \
                        "0.27904, 0.29960, 0.35349, 0.49604, 0.87450, 1.8839, 4.5783", \
                        "0.29387, 0.31441, 0.36835, 0.51087, 0.88934, 1.8987, 4.5931", \
                        "0.33338, 0.35395, 0.40787, 0.55039, 0.92894, 1.9383, 4.6326", \
                        "0.42842, 0.44898, 0.50294, 0.64541, 1.0241, 2.0334, 4.7276", \
                        "0.64968, 0.67017, 0.72424, 0.86693, 1.2457, 2.2550, 4.9490", \
                        "1.1056, 1.1261, 1.1801, 1.3227, 1.7018, 2.7112, 5.4050");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17963, 0.18839, 0.20647, 0.24260, 0.32024, 0.51111, 1.0167", \
                        "0.18434, 0.19310, 0.21120, 0.24733, 0.32497, 0.51587, 1.0214", \
                        "0.19909, 0.20786, 0.22593, 0.26204, 0.33965, 0.53057, 1.0361", \
                        "0.23819, 0.24691, 0.26497, 0.30109, 0.37871, 0.56961, 1.0751", \
                        "0.33249, 0.34118, 0.35922, 0.39543, 0.47311, 0.66403, 1.1696", \
                        "0.55151, 0.56043, 0.57882, 0.61540, 0.69330, 0.88422, 1.3898", \
                        "0.99069, 1.0027, 1.0265, 1.0700, 1.1537, 1.3467, 1.8518");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062116, 0.088796, 0.16069, 0.35321, 0.86728, 2.2403, 5.9067", \
                        "0.062125, 0.088832, 0.16069, 0.35317, 0.86726, 2.2403, 5.9067", \
                        "0.062131, 0.088792, 0.16073, 0.35322, 0.86729, 2.2403, 5.9067", \
                        "0.062127, 0.088819, 0.16070, 0.35309, 0.86728, 2.2403, 5.9067", \
                        "0.062933, 0.089541, 0.16112, 0.35325, 0.86730, 2.2403, 5.9067", \
                        "0.064281, 0.090565, 0.16240, 0.35464, 0.86760, 2.2403, 5.9066", \
                        "0.069508, 0.094145, 0.16379, 0.35558, 0.86947, 2.2409, 5.9068");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033754, 0.039612, 0.053216, 0.085310, 0.16953, 0.40854, 1.0659", \
                        "0.033732, 0.039594, 0.053226, 0.085303, 0.16952, 0.40849, 1.0660", \
                        "0.033629, 0.039478, 0.053185, 0.085332, 0.16952, 0.40849, 1.0660", \
                        "0.033460, 0.039440, 0.053087, 0.085315, 0.16951, 0.40854, 1.0660", \
                        "0.033134, 0.039186, 0.052976, 0.085260, 0.16949, 0.40854, 1.0660", \
                        "0.032815, 0.038610, 0.052329, 0.084230, 0.16836, 0.40825, 1.0660", \
                        "0.047584, 0.053829, 0.067947, 0.098269, 0.17830, 0.41142, 1.0660");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018131, 0.019246, 0.022126, 0.029796, 0.050218, 0.10449, 0.24503", \
                        "0.017911, 0.019015, 0.021966, 0.029593, 0.050023, 0.10425, 0.24485", \
                        "0.017727, 0.018828, 0.021746, 0.029428, 0.049826, 0.10406, 0.24468", \
                        "0.017604, 0.018707, 0.021613, 0.029307, 0.049697, 0.10393, 0.24463", \
                        "0.017515, 0.018616, 0.021527, 0.029209, 0.049620, 0.10386, 0.24460", \
                        "0.017455, 0.018556, 0.021467, 0.029155, 0.049571, 0.10383, 0.24476", \
                        "0.017374, 0.018479, 0.021392, 0.029094, 0.049529, 0.10384, 0.24528");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0062342, 0.0052321, 0.0024990, -0.0050179, -0.025347, -0.079706, -0.22500", \
                        "0.0060418, 0.0050631, 0.0023313, -0.0052122, -0.025540, -0.079895, -0.22489", \
                        "0.0058594, 0.0048929, 0.0021618, -0.0053779, -0.025720, -0.080044, -0.22522", \
                        "0.0057251, 0.0047503, 0.0020123, -0.0055193, -0.025839, -0.080199, -0.22535", \
                        "0.0056023, 0.0046095, 0.0018716, -0.0056472, -0.025948, -0.080293, -0.22544", \
                        "0.0054553, 0.0044515, 0.0017056, -0.0057860, -0.026052, -0.080373, -0.22551", \
                        "0.0053281, 0.0043145, 0.0015555, -0.0059334, -0.026165, -0.080451, -0.22557");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27444, 0.29499, 0.34892, 0.49140, 0.86988, 1.8793, 4.5737", \
                        "0.27904, 0.29960, 0.35349, 0.49604, 0.87450, 1.8839, 4.5783", \
                        "0.29387, 0.31441, 0.36835, 0.51087, 0.88934, 1.8987, 4.5931", \
                        "0.33338, 0.35395, 0.40787, 0.55039, 0.92894, 1.9383, 4.6326", \
                        "0.42842, 0.44898, 0.50294, 0.64541, 1.0241, 2.0334, 4.7276", \
                        "0.64968, 0.67017, 0.72424, 0.86693, 1.2457, 2.2550, 4.9490", \
                        "1.1056, 1.1261, 1.1801, 1.3227, 1.7018, 2.7112, 5.4050");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14285, 0.15176, 0.17032, 0.20736, 0.28579, 0.47686, 0.98247", \
                        "0.14891, 0.15778, 0.17632, 0.21338, 0.29180, 0.48290, 0.98850", \
                        "0.16312, 0.17192, 0.19043, 0.22743, 0.30586, 0.49696, 1.0026", \
                        "0.19747, 0.20627, 0.22463, 0.26159, 0.34000, 0.53112, 1.0367", \
                        "0.27058, 0.27940, 0.29785, 0.33481, 0.41324, 0.60428, 1.1099", \
                        "0.37720, 0.38601, 0.40433, 0.44090, 0.51840, 0.70866, 1.2143", \
                        "0.53430, 0.54327, 0.56180, 0.59877, 0.67684, 0.86683, 1.3700");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062116, 0.088796, 0.16069, 0.35321, 0.86728, 2.2403, 5.9067", \
                        "0.062125, 0.088832, 0.16069, 0.35317, 0.86726, 2.2403, 5.9067", \
                        "0.062131, 0.088792, 0.16073, 0.35322, 0.86725, 2.2403, 5.9067", \
                        "0.062127, 0.088819, 0.16070, 0.35309, 0.86728, 2.2403, 5.9066", \
                        "0.062124, 0.088835, 0.16075, 0.35325, 0.86725, 2.2402, 5.9066", \
                        "0.062130, 0.088742, 0.16071, 0.35310, 0.86721, 2.2403, 5.9066", \
                        "0.062394, 0.088859, 0.16054, 0.35314, 0.86730, 2.2402, 5.9068");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033754, 0.039612, 0.053216, 0.085310, 0.16953, 0.40854, 1.0659", \
                        "0.033732, 0.039594, 0.053226, 0.085303, 0.16952, 0.40849, 1.0660", \
                        "0.033629, 0.039478, 0.053185, 0.085332, 0.16952, 0.40849, 1.0660", \
                        "0.033460, 0.039440, 0.053087, 0.085315, 0.16951, 0.40854, 1.0659", \
                        "0.033134, 0.039186, 0.052976, 0.085260, 0.16949, 0.40854, 1.0659", \
                        "0.032815, 0.038610, 0.052329, 0.084230, 0.16780, 0.40766, 1.0660", \
                        "0.033268, 0.039077, 0.052870, 0.084979, 0.16876, 0.40634, 1.0637");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10864, 0.13056, 0.18671, 0.33091, 0.70980, 1.7188, 4.4124", \
                        "0.11467, 0.13643, 0.19251, 0.33697, 0.71604, 1.7249, 4.4185", \
                        "0.12797, 0.14953, 0.20523, 0.34996, 0.72980, 1.7390, 4.4325", \
                        "0.15847, 0.17966, 0.23505, 0.37979, 0.76052, 1.7705, 4.4643", \
                        "0.21333, 0.23459, 0.28983, 0.43423, 0.81531, 1.8263, 4.5207", \
                        "0.30374, 0.32483, 0.37998, 0.52468, 0.90568, 1.9173, 4.6125", \
                        "0.45064, 0.47208, 0.52690, 0.67082, 1.0521, 2.0642, 4.7601");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17963, 0.18839, 0.20647, 0.24260, 0.32024, 0.51111, 1.0167", \
                        "0.18434, 0.19310, 0.21120, 0.24733, 0.32497, 0.51587, 1.0214", \
                        "0.19909, 0.20786, 0.22593, 0.26204, 0.33965, 0.53057, 1.0361", \
                        "0.23819, 0.24691, 0.26497, 0.30109, 0.37871, 0.56961, 1.0751", \
                        "0.33249, 0.34118, 0.35922, 0.39543, 0.47311, 0.66403, 1.1696", \
                        "0.55151, 0.56043, 0.57882, 0.61540, 0.69330, 0.88422, 1.3898", \
                        "0.99069, 1.0027, 1.0265, 1.0700, 1.1537, 1.3467, 1.8518");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061656, 0.088519, 0.16065, 0.35318, 0.86728, 2.2402, 5.9067", \
                        "0.061657, 0.088552, 0.16062, 0.35313, 0.86723, 2.2403, 5.9067", \
                        "0.061705, 0.088534, 0.16059, 0.35318, 0.86729, 2.2403, 5.9067", \
                        "0.061682, 0.088534, 0.16062, 0.35306, 0.86726, 2.2402, 5.9067", \
                        "0.062933, 0.089541, 0.16112, 0.35325, 0.86730, 2.2403, 5.9067", \
                        "0.064281, 0.090565, 0.16240, 0.35464, 0.86760, 2.2403, 5.9066", \
                        "0.069508, 0.094145, 0.16379, 0.35558, 0.86947, 2.2409, 5.9068");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030264, 0.035985, 0.049748, 0.082657, 0.16814, 0.40830, 1.0659", \
                        "0.030259, 0.036003, 0.049761, 0.082658, 0.16814, 0.40824, 1.0659", \
                        "0.030254, 0.035923, 0.049767, 0.082618, 0.16815, 0.40826, 1.0660", \
                        "0.030280, 0.036021, 0.049791, 0.082635, 0.16813, 0.40827, 1.0660", \
                        "0.030410, 0.036121, 0.049912, 0.082684, 0.16814, 0.40823, 1.0660", \
                        "0.032375, 0.037894, 0.051209, 0.083348, 0.16836, 0.40825, 1.0658", \
                        "0.047584, 0.053829, 0.067947, 0.098269, 0.17830, 0.41142, 1.0660");
                }
            }
        }
    }
}
