/* gatelabs standard cells at tt_125C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_125C_1v80_vddl1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.29944;
        leakage_power () {
            value : 0.29790;
            when : "!A";
        }
        leakage_power () {
            value : 0.30097;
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
            capacitance : 0.0048259;
            rise_capacitance : 0.0048221;
            fall_capacitance : 0.0048296;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12965;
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
                    values ("0.046617, 0.054470, 0.074160, 0.12286, 0.24864, 0.58266, 1.4742", \
                        "0.051367, 0.059160, 0.078815, 0.12760, 0.25353, 0.58759, 1.4791", \
                        "0.061796, 0.069474, 0.089031, 0.13794, 0.26406, 0.59836, 1.4899", \
                        "0.078722, 0.086558, 0.10625, 0.15511, 0.28149, 0.61587, 1.5075", \
                        "0.10256, 0.11099, 0.13115, 0.18032, 0.30685, 0.64152, 1.5333", \
                        "0.13405, 0.14445, 0.16656, 0.21601, 0.34223, 0.67719, 1.5691", \
                        "0.17305, 0.18676, 0.21384, 0.26467, 0.38966, 0.72383, 1.6160");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22099, 0.22918, 0.24681, 0.28157, 0.35140, 0.51209, 0.93007", \
                        "0.22121, 0.22944, 0.24702, 0.28177, 0.35159, 0.51229, 0.93029", \
                        "0.22956, 0.23777, 0.25533, 0.29004, 0.35985, 0.52056, 0.93862", \
                        "0.25374, 0.26196, 0.27950, 0.31419, 0.38400, 0.54468, 0.96276", \
                        "0.29424, 0.30241, 0.31997, 0.35464, 0.42445, 0.58518, 1.0033", \
                        "0.35391, 0.36219, 0.37984, 0.41475, 0.48509, 0.64654, 1.0645", \
                        "0.45919, 0.46752, 0.48540, 0.52068, 0.59149, 0.75342, 1.1730");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025168, 0.035002, 0.060677, 0.12792, 0.30835, 0.79336, 2.0891", \
                        "0.025200, 0.035026, 0.060687, 0.12792, 0.30825, 0.79333, 2.0887", \
                        "0.025408, 0.035140, 0.060723, 0.12794, 0.30843, 0.79317, 2.0890", \
                        "0.027241, 0.036647, 0.061517, 0.12802, 0.30857, 0.79332, 2.0890", \
                        "0.031809, 0.040421, 0.063973, 0.12915, 0.30865, 0.79339, 2.0891", \
                        "0.042494, 0.050187, 0.070485, 0.13133, 0.30957, 0.79393, 2.0892", \
                        "0.058932, 0.067425, 0.084679, 0.13670, 0.30987, 0.79444, 2.0898");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031056, 0.036747, 0.049575, 0.078646, 0.15050, 0.35028, 0.90705", \
                        "0.031061, 0.036764, 0.049641, 0.078647, 0.15059, 0.35039, 0.90705", \
                        "0.031065, 0.036749, 0.049654, 0.078689, 0.15059, 0.35040, 0.90698", \
                        "0.031067, 0.036767, 0.049657, 0.078700, 0.15058, 0.35041, 0.90703", \
                        "0.031076, 0.036759, 0.049671, 0.078680, 0.15061, 0.35028, 0.90694", \
                        "0.031376, 0.037102, 0.050063, 0.079266, 0.15165, 0.35110, 0.90677", \
                        "0.031937, 0.037719, 0.050830, 0.080178, 0.15240, 0.35236, 0.90887");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025946, 0.027445, 0.031221, 0.041046, 0.066884, 0.13573, 0.31944", \
                        "0.025843, 0.027308, 0.031093, 0.040942, 0.066800, 0.13566, 0.31938", \
                        "0.025969, 0.027399, 0.031181, 0.041048, 0.066961, 0.13585, 0.31955", \
                        "0.027072, 0.028471, 0.032188, 0.042051, 0.067997, 0.13694, 0.32070", \
                        "0.030538, 0.031876, 0.035518, 0.045303, 0.071253, 0.14025, 0.32407", \
                        "0.038991, 0.040256, 0.043782, 0.053425, 0.079303, 0.14829, 0.33216", \
                        "0.058051, 0.059224, 0.062584, 0.071981, 0.097607, 0.16645, 0.35037");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046658, 0.045326, 0.041816, 0.032368, 0.0067965, -0.061905, -0.24558", \
                        "0.045349, 0.043998, 0.040473, 0.031052, 0.0054787, -0.063236, -0.24691", \
                        "0.044315, 0.042973, 0.039447, 0.030005, 0.0044235, -0.064291, -0.24796", \
                        "0.044153, 0.042805, 0.039277, 0.029826, 0.0042371, -0.064467, -0.24811", \
                        "0.045092, 0.043747, 0.040213, 0.030764, 0.0051784, -0.063516, -0.24720", \
                        "0.047718, 0.046367, 0.042832, 0.033355, 0.0077672, -0.060921, -0.24454", \
                        "0.055625, 0.054258, 0.050711, 0.041223, 0.015643, -0.053057, -0.23670");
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
                    values ("0.046617, 0.054470, 0.074160, 0.12286, 0.24864, 0.58266, 1.4742", \
                        "0.051367, 0.059160, 0.078815, 0.12760, 0.25353, 0.58759, 1.4791", \
                        "0.061796, 0.069474, 0.089031, 0.13794, 0.26406, 0.59836, 1.4899", \
                        "0.078722, 0.086558, 0.10625, 0.15511, 0.28149, 0.61587, 1.5075", \
                        "0.10256, 0.11099, 0.13115, 0.18032, 0.30685, 0.64152, 1.5333", \
                        "0.13405, 0.14445, 0.16656, 0.21601, 0.34223, 0.67719, 1.5691", \
                        "0.17305, 0.18676, 0.21384, 0.26467, 0.38966, 0.72383, 1.6160");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22099, 0.22918, 0.24681, 0.28157, 0.35140, 0.51209, 0.93007", \
                        "0.22121, 0.22944, 0.24702, 0.28177, 0.35159, 0.51229, 0.93029", \
                        "0.22956, 0.23777, 0.25533, 0.29004, 0.35985, 0.52056, 0.93862", \
                        "0.25374, 0.26196, 0.27950, 0.31419, 0.38400, 0.54468, 0.96276", \
                        "0.29424, 0.30241, 0.31997, 0.35464, 0.42445, 0.58518, 1.0033", \
                        "0.35391, 0.36219, 0.37984, 0.41475, 0.48509, 0.64654, 1.0645", \
                        "0.45919, 0.46752, 0.48540, 0.52068, 0.59149, 0.75342, 1.1730");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025168, 0.035002, 0.060677, 0.12792, 0.30835, 0.79336, 2.0891", \
                        "0.025200, 0.035026, 0.060687, 0.12792, 0.30825, 0.79333, 2.0887", \
                        "0.025408, 0.035140, 0.060723, 0.12794, 0.30843, 0.79317, 2.0890", \
                        "0.027241, 0.036647, 0.061517, 0.12802, 0.30857, 0.79332, 2.0890", \
                        "0.031809, 0.040421, 0.063973, 0.12915, 0.30865, 0.79339, 2.0891", \
                        "0.042494, 0.050187, 0.070485, 0.13133, 0.30957, 0.79393, 2.0892", \
                        "0.058932, 0.067425, 0.084679, 0.13670, 0.30987, 0.79444, 2.0898");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031056, 0.036747, 0.049575, 0.078646, 0.15050, 0.35028, 0.90705", \
                        "0.031061, 0.036764, 0.049641, 0.078647, 0.15059, 0.35039, 0.90705", \
                        "0.031065, 0.036749, 0.049654, 0.078689, 0.15059, 0.35040, 0.90698", \
                        "0.031067, 0.036767, 0.049657, 0.078700, 0.15058, 0.35041, 0.90703", \
                        "0.031076, 0.036759, 0.049671, 0.078680, 0.15061, 0.35028, 0.90694", \
                        "0.031376, 0.037102, 0.050063, 0.079266, 0.15165, 0.35110, 0.90677", \
                        "0.031937, 0.037719, 0.050830, 0.080178, 0.15240, 0.35236, 0.90887");
                }
            }
        }
    }
}
