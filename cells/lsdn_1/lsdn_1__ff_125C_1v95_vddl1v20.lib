/* gatelabs standard cells at ff_125C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_125C_1v95_vddl1v20") {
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
    operating_conditions ("ff_125C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v20";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.27015;
        leakage_power () {
            value : 0.46544;
            when : "!A";
        }
        leakage_power () {
            value : 0.074867;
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
            capacitance : 0.0019476;
            rise_capacitance : 0.0019461;
            fall_capacitance : 0.0019491;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.080644;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            output_signal_level : "VDDL";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062045, 0.073550, 0.10273, 0.17850, 0.38013, 0.91849, 2.3563", \
                        "0.065550, 0.077158, 0.10643, 0.18235, 0.38403, 0.92236, 2.3601", \
                        "0.072690, 0.084243, 0.11363, 0.18998, 0.39179, 0.93021, 2.3679", \
                        "0.079211, 0.091107, 0.12118, 0.19773, 0.39982, 0.93829, 2.3761", \
                        "0.075889, 0.087877, 0.11791, 0.19554, 0.39849, 0.93716, 2.3750", \
                        "0.037953, 0.050825, 0.081413, 0.15864, 0.36234, 0.90204, 2.3399", \
                        "-0.10587, -0.089724, -0.055790, 0.022112, 0.22512, 0.76543, 2.2043");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12131, 0.13113, 0.15302, 0.20305, 0.32943, 0.66497, 1.5608", \
                        "0.12663, 0.13644, 0.15830, 0.20834, 0.33475, 0.67031, 1.5661", \
                        "0.14229, 0.15203, 0.17387, 0.22391, 0.35033, 0.68589, 1.5817", \
                        "0.18221, 0.19191, 0.21370, 0.26381, 0.39034, 0.72596, 1.6217", \
                        "0.27739, 0.28705, 0.30892, 0.35922, 0.48599, 0.82178, 1.7177", \
                        "0.48054, 0.49163, 0.51570, 0.56822, 0.69536, 1.0312, 1.9272", \
                        "0.87349, 0.88778, 0.91682, 0.97514, 1.1064, 1.4439, 2.3393");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034818, 0.049731, 0.090301, 0.19908, 0.48928, 1.2642, 3.3335", \
                        "0.034881, 0.049937, 0.090263, 0.19915, 0.48927, 1.2642, 3.3334", \
                        "0.035053, 0.049900, 0.090487, 0.19917, 0.48929, 1.2642, 3.3335", \
                        "0.036705, 0.051805, 0.091384, 0.19930, 0.48923, 1.2642, 3.3336", \
                        "0.038989, 0.053181, 0.092643, 0.20120, 0.48998, 1.2641, 3.3337", \
                        "0.045584, 0.058249, 0.095218, 0.20146, 0.49194, 1.2654, 3.3335", \
                        "0.063161, 0.073645, 0.10517, 0.20475, 0.49245, 1.2674, 3.3350");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029882, 0.038579, 0.061238, 0.12242, 0.29177, 0.75032, 1.9757", \
                        "0.029842, 0.038617, 0.061233, 0.12241, 0.29178, 0.75036, 1.9756", \
                        "0.029905, 0.038643, 0.061282, 0.12242, 0.29172, 0.75019, 1.9757", \
                        "0.029953, 0.038717, 0.061287, 0.12240, 0.29173, 0.75026, 1.9757", \
                        "0.030312, 0.039054, 0.061544, 0.12253, 0.29175, 0.75026, 1.9757", \
                        "0.037753, 0.046282, 0.068066, 0.12628, 0.29232, 0.75029, 1.9757", \
                        "0.054282, 0.062906, 0.083724, 0.13930, 0.30052, 0.75268, 1.9758");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0025936, 0.0032383, 0.0048775, 0.0091714, 0.020624, 0.051187, 0.13280", \
                        "0.0025268, 0.0031760, 0.0048240, 0.0091268, 0.020571, 0.051147, 0.13276", \
                        "0.0024075, 0.0030542, 0.0047226, 0.0090584, 0.020499, 0.051071, 0.13268", \
                        "0.0022527, 0.0028946, 0.0045605, 0.0089145, 0.020374, 0.050958, 0.13257", \
                        "0.0020961, 0.0027315, 0.0043937, 0.0087473, 0.020237, 0.050838, 0.13246", \
                        "0.0020143, 0.0026404, 0.0042903, 0.0086404, 0.020149, 0.050761, 0.13241", \
                        "0.0020877, 0.0027013, 0.0043380, 0.0086794, 0.020190, 0.050819, 0.13248");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0063098, 0.0057834, 0.0042744, 0.000052264, -0.011372, -0.041945, -0.12358", \
                        "0.0061493, 0.0056144, 0.0040980, -0.00011331, -0.011545, -0.042114, -0.12380", \
                        "0.0059817, 0.0054498, 0.0039360, -0.00027764, -0.011710, -0.042276, -0.12392", \
                        "0.0058649, 0.0053265, 0.0037991, -0.00041167, -0.011828, -0.042400, -0.12403", \
                        "0.0057406, 0.0051906, 0.0036731, -0.00052360, -0.011914, -0.042459, -0.12409", \
                        "0.0056883, 0.0051265, 0.0035970, -0.00059086, -0.011949, -0.042477, -0.12408", \
                        "0.0057948, 0.0052213, 0.0036744, -0.00052004, -0.011866, -0.042366, -0.12397");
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
                    values ("0.062045, 0.073550, 0.10273, 0.17850, 0.38013, 0.91849, 2.3563", \
                        "0.065550, 0.077158, 0.10643, 0.18235, 0.38403, 0.92236, 2.3601", \
                        "0.072690, 0.084243, 0.11363, 0.18998, 0.39179, 0.93021, 2.3679", \
                        "0.079211, 0.091107, 0.12118, 0.19773, 0.39982, 0.93829, 2.3761", \
                        "0.075889, 0.087877, 0.11791, 0.19554, 0.39849, 0.93716, 2.3750", \
                        "0.037953, 0.050825, 0.081413, 0.15864, 0.36234, 0.90204, 2.3399", \
                        "-0.10587, -0.089724, -0.055790, 0.022112, 0.22512, 0.76543, 2.2043");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12131, 0.13113, 0.15302, 0.20305, 0.32943, 0.66497, 1.5608", \
                        "0.12663, 0.13644, 0.15830, 0.20834, 0.33475, 0.67031, 1.5661", \
                        "0.14229, 0.15203, 0.17387, 0.22391, 0.35033, 0.68589, 1.5817", \
                        "0.18221, 0.19191, 0.21370, 0.26381, 0.39034, 0.72596, 1.6217", \
                        "0.27739, 0.28705, 0.30892, 0.35922, 0.48599, 0.82178, 1.7177", \
                        "0.48054, 0.49163, 0.51570, 0.56822, 0.69536, 1.0312, 1.9272", \
                        "0.87349, 0.88778, 0.91682, 0.97514, 1.1064, 1.4439, 2.3393");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034818, 0.049731, 0.090301, 0.19908, 0.48928, 1.2642, 3.3335", \
                        "0.034881, 0.049937, 0.090263, 0.19915, 0.48927, 1.2642, 3.3334", \
                        "0.035053, 0.049900, 0.090487, 0.19917, 0.48929, 1.2642, 3.3335", \
                        "0.036705, 0.051805, 0.091384, 0.19930, 0.48923, 1.2642, 3.3336", \
                        "0.038989, 0.053181, 0.092643, 0.20120, 0.48998, 1.2641, 3.3337", \
                        "0.045584, 0.058249, 0.095218, 0.20146, 0.49194, 1.2654, 3.3335", \
                        "0.063161, 0.073645, 0.10517, 0.20475, 0.49245, 1.2674, 3.3350");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029882, 0.038579, 0.061238, 0.12242, 0.29177, 0.75032, 1.9757", \
                        "0.029842, 0.038617, 0.061233, 0.12241, 0.29178, 0.75036, 1.9756", \
                        "0.029905, 0.038643, 0.061282, 0.12242, 0.29172, 0.75019, 1.9757", \
                        "0.029953, 0.038717, 0.061287, 0.12240, 0.29173, 0.75026, 1.9757", \
                        "0.030312, 0.039054, 0.061544, 0.12253, 0.29175, 0.75026, 1.9757", \
                        "0.037753, 0.046282, 0.068066, 0.12628, 0.29232, 0.75029, 1.9757", \
                        "0.054282, 0.062906, 0.083724, 0.13930, 0.30052, 0.75268, 1.9758");
                }
            }
        }
    }
}
