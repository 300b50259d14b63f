/* gatelabs standard cells at ss_027C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_027C_1v60_vddl1v00") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v00";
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0020325;
        leakage_power () {
            value : 0.0020022;
            when : "!A";
        }
        leakage_power () {
            value : 0.0020627;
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
            capacitance : 0.0017461;
            rise_capacitance : 0.0017459;
            fall_capacitance : 0.0017462;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.0039160;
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
                    values ("0.57756, 0.74856, 1.2013, 2.4089, 5.6358, 14.255, 37.273", \
                        "0.58442, 0.75619, 1.2094, 2.4165, 5.6427, 14.262, 37.280", \
                        "0.59658, 0.77000, 1.2252, 2.4329, 5.6583, 14.277, 37.294", \
                        "0.62475, 0.79944, 1.2576, 2.4680, 5.6935, 14.311, 37.328", \
                        "0.68343, 0.85851, 1.3185, 2.5327, 5.7605, 14.377, 37.394", \
                        "0.78177, 0.95641, 1.4168, 2.6336, 5.8655, 14.484, 37.500", \
                        "0.93611, 1.1124, 1.5738, 2.7908, 6.0253, 14.647, 37.663");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.6114, 1.6671, 1.7858, 2.0407, 2.6581, 4.2886, 8.6430", \
                        "1.6012, 1.6571, 1.7758, 2.0308, 2.6483, 4.2790, 8.6334", \
                        "1.5968, 1.6527, 1.7714, 2.0263, 2.6437, 4.2747, 8.6291", \
                        "1.6237, 1.6791, 1.7976, 2.0524, 2.6701, 4.3007, 8.6551", \
                        "1.7269, 1.7824, 1.9005, 2.1550, 2.7723, 4.4021, 8.7569", \
                        "1.9931, 2.0485, 2.1666, 2.4212, 3.0385, 4.6687, 9.0219", \
                        "2.6258, 2.6811, 2.7992, 3.0540, 3.6718, 5.3017, 9.6549");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.53705, 0.77129, 1.3969, 3.0677, 7.5288, 19.442, 51.253", \
                        "0.53704, 0.77130, 1.3969, 3.0677, 7.5289, 19.442, 51.255", \
                        "0.53701, 0.77130, 1.3969, 3.0676, 7.5289, 19.442, 51.254", \
                        "0.53704, 0.77131, 1.3969, 3.0675, 7.5289, 19.442, 51.254", \
                        "0.53702, 0.77128, 1.3969, 3.0676, 7.5288, 19.442, 51.254", \
                        "0.53803, 0.77132, 1.3969, 3.0675, 7.5289, 19.442, 51.255", \
                        "0.54730, 0.78005, 1.4019, 3.0676, 7.5290, 19.442, 51.254");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23692, 0.27675, 0.37955, 0.66291, 1.4760, 3.7215, 9.7409", \
                        "0.23693, 0.27681, 0.37966, 0.66298, 1.4760, 3.7215, 9.7409", \
                        "0.23692, 0.27683, 0.37973, 0.66305, 1.4761, 3.7215, 9.7409", \
                        "0.23693, 0.27687, 0.37981, 0.66312, 1.4761, 3.7215, 9.7402", \
                        "0.23702, 0.27696, 0.37985, 0.66311, 1.4761, 3.7216, 9.7408", \
                        "0.23706, 0.27713, 0.37999, 0.66304, 1.4761, 3.7216, 9.7403", \
                        "0.23743, 0.27761, 0.38031, 0.66317, 1.4761, 3.7216, 9.7403");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0016944, 0.0021120, 0.0032089, 0.0061924, 0.014123, 0.027824, 0.092065", \
                        "0.0016945, 0.0021147, 0.0032135, 0.0061959, 0.014133, 0.027937, 0.092065", \
                        "0.0016875, 0.0021094, 0.0032175, 0.0061832, 0.014136, 0.028175, 0.092064", \
                        "0.0016692, 0.0020980, 0.0032133, 0.0062026, 0.014141, 0.028711, 0.092062", \
                        "0.0016436, 0.0020729, 0.0031955, 0.0061962, 0.014143, 0.029887, 0.092057", \
                        "0.0016111, 0.0020391, 0.0031685, 0.0061702, 0.014133, 0.032143, 0.092003", \
                        "0.0015703, 0.0019980, 0.0031303, 0.0046215, 0.014102, 0.034622, 0.092027");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0041233, 0.0037264, 0.0026428, -0.00031302, -0.0082838, -0.029628, -0.086127", \
                        "0.0040633, 0.0036665, 0.0025826, -0.00037490, -0.0083433, -0.029685, -0.086282", \
                        "0.0039833, 0.0035862, 0.0025010, -0.00045635, -0.0084262, -0.029764, -0.086300", \
                        "0.0039086, 0.0035106, 0.0024234, -0.00053288, -0.0085022, -0.029838, -0.086486", \
                        "0.0038542, 0.0034553, 0.0023709, -0.00058977, -0.0085568, -0.029898, -0.086464", \
                        "0.0038195, 0.0034208, 0.0023329, -0.00062569, -0.0085884, -0.029920, -0.086718", \
                        "0.0037916, 0.0033904, 0.0023009, -0.00065491, -0.0086093, -0.029940, -0.086741");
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
                    values ("0.57756, 0.74856, 1.2013, 2.4089, 5.6358, 14.255, 37.273", \
                        "0.58442, 0.75619, 1.2094, 2.4165, 5.6427, 14.262, 37.280", \
                        "0.59658, 0.77000, 1.2252, 2.4329, 5.6583, 14.277, 37.294", \
                        "0.62475, 0.79944, 1.2576, 2.4680, 5.6935, 14.311, 37.328", \
                        "0.68343, 0.85851, 1.3185, 2.5327, 5.7605, 14.377, 37.394", \
                        "0.78177, 0.95641, 1.4168, 2.6336, 5.8655, 14.484, 37.500", \
                        "0.93611, 1.1124, 1.5738, 2.7908, 6.0253, 14.647, 37.663");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.6114, 1.6671, 1.7858, 2.0407, 2.6581, 4.2886, 8.6430", \
                        "1.6012, 1.6571, 1.7758, 2.0308, 2.6483, 4.2790, 8.6334", \
                        "1.5968, 1.6527, 1.7714, 2.0263, 2.6437, 4.2747, 8.6291", \
                        "1.6237, 1.6791, 1.7976, 2.0524, 2.6701, 4.3007, 8.6551", \
                        "1.7269, 1.7824, 1.9005, 2.1550, 2.7723, 4.4021, 8.7569", \
                        "1.9931, 2.0485, 2.1666, 2.4212, 3.0385, 4.6687, 9.0219", \
                        "2.6258, 2.6811, 2.7992, 3.0540, 3.6718, 5.3017, 9.6549");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.53705, 0.77129, 1.3969, 3.0677, 7.5288, 19.442, 51.253", \
                        "0.53704, 0.77130, 1.3969, 3.0677, 7.5289, 19.442, 51.255", \
                        "0.53701, 0.77130, 1.3969, 3.0676, 7.5289, 19.442, 51.254", \
                        "0.53704, 0.77131, 1.3969, 3.0675, 7.5289, 19.442, 51.254", \
                        "0.53702, 0.77128, 1.3969, 3.0676, 7.5288, 19.442, 51.254", \
                        "0.53803, 0.77132, 1.3969, 3.0675, 7.5289, 19.442, 51.255", \
                        "0.54730, 0.78005, 1.4019, 3.0676, 7.5290, 19.442, 51.254");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23692, 0.27675, 0.37955, 0.66291, 1.4760, 3.7215, 9.7409", \
                        "0.23693, 0.27681, 0.37966, 0.66298, 1.4760, 3.7215, 9.7409", \
                        "0.23692, 0.27683, 0.37973, 0.66305, 1.4761, 3.7215, 9.7409", \
                        "0.23693, 0.27687, 0.37981, 0.66312, 1.4761, 3.7215, 9.7402", \
                        "0.23702, 0.27696, 0.37985, 0.66311, 1.4761, 3.7216, 9.7408", \
                        "0.23706, 0.27713, 0.37999, 0.66304, 1.4761, 3.7216, 9.7403", \
                        "0.23743, 0.27761, 0.38031, 0.66317, 1.4761, 3.7216, 9.7403");
                }
            }
        }
    }
}
