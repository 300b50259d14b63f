/* gatelabs standard cells at ss_125C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_125C_1v60_vddl1v40") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
        cell_leakage_power : 0.035078;
        leakage_power () {
            value : 0.036745;
            when : "!A";
        }
        leakage_power () {
            value : 0.033411;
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
            capacitance : 0.0019804;
            rise_capacitance : 0.0019808;
            fall_capacitance : 0.0019800;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.073304;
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
                    values ("0.10163, 0.11458, 0.14704, 0.23099, 0.45374, 1.0482, 2.6356", \
                        "0.10691, 0.11983, 0.15238, 0.23639, 0.45910, 1.0536, 2.6409", \
                        "0.11920, 0.13209, 0.16464, 0.24884, 0.47163, 1.0661, 2.6534", \
                        "0.14783, 0.16068, 0.19334, 0.27775, 0.50084, 1.0954, 2.6828", \
                        "0.19999, 0.21330, 0.24648, 0.33111, 0.55445, 1.1492, 2.7366", \
                        "0.27653, 0.29073, 0.32488, 0.41038, 0.63465, 1.2294, 2.8170", \
                        "0.37513, 0.39197, 0.42937, 0.51633, 0.74073, 1.3368, 2.9242");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13174, 0.14355, 0.17140, 0.23921, 0.41554, 0.88529, 2.1395", \
                        "0.13828, 0.15010, 0.17799, 0.24581, 0.42214, 0.89188, 2.1461", \
                        "0.15414, 0.16595, 0.19384, 0.26172, 0.43811, 0.90783, 2.1620", \
                        "0.19196, 0.20373, 0.23169, 0.29967, 0.47617, 0.94597, 2.2002", \
                        "0.28051, 0.29226, 0.32032, 0.38864, 0.56542, 1.0354, 2.2896", \
                        "0.45761, 0.47052, 0.50039, 0.57061, 0.74775, 1.2179, 2.4722", \
                        "0.77435, 0.78967, 0.82329, 0.89710, 1.0769, 1.5483, 2.8023");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046122, 0.061934, 0.10465, 0.22064, 0.53153, 1.3623, 3.5808", \
                        "0.046247, 0.061838, 0.10468, 0.22058, 0.53157, 1.3624, 3.5810", \
                        "0.046300, 0.061975, 0.10455, 0.22063, 0.53159, 1.3623, 3.5810", \
                        "0.046443, 0.062074, 0.10466, 0.22063, 0.53154, 1.3623, 3.5809", \
                        "0.049029, 0.064343, 0.10615, 0.22097, 0.53162, 1.3623, 3.5808", \
                        "0.054996, 0.069314, 0.10932, 0.22305, 0.53282, 1.3624, 3.5809", \
                        "0.070318, 0.082771, 0.11894, 0.22663, 0.53426, 1.3641, 3.5809");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041612, 0.053436, 0.084790, 0.17055, 0.40554, 1.0373, 2.7247", \
                        "0.041603, 0.053365, 0.084788, 0.17050, 0.40561, 1.0374, 2.7248", \
                        "0.041624, 0.053374, 0.084774, 0.17057, 0.40556, 1.0373, 2.7247", \
                        "0.041674, 0.053420, 0.084801, 0.17052, 0.40564, 1.0375, 2.7246", \
                        "0.042056, 0.053802, 0.085012, 0.17068, 0.40568, 1.0374, 2.7249", \
                        "0.048574, 0.060037, 0.090447, 0.17361, 0.40601, 1.0373, 2.7246", \
                        "0.063726, 0.074271, 0.10260, 0.18201, 0.41126, 1.0392, 2.7250");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0040595, 0.0049241, 0.0071590, 0.013018, 0.028608, 0.070221, 0.18122", \
                        "0.0040011, 0.0048656, 0.0071045, 0.012966, 0.028557, 0.070169, 0.18117", \
                        "0.0038893, 0.0047498, 0.0069921, 0.012866, 0.028463, 0.070076, 0.18108", \
                        "0.0037146, 0.0045709, 0.0068162, 0.012708, 0.028324, 0.069944, 0.18095", \
                        "0.0035420, 0.0043942, 0.0066370, 0.012539, 0.028175, 0.069814, 0.18083", \
                        "0.0034332, 0.0042798, 0.0065158, 0.012420, 0.028069, 0.069724, 0.18077", \
                        "0.0034179, 0.0042562, 0.0064849, 0.012382, 0.028037, 0.069712, 0.18081");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0073794, 0.0066198, 0.0045055, -0.0012855, -0.016855, -0.058468, -0.16960", \
                        "0.0073195, 0.0065607, 0.0044495, -0.0013398, -0.016911, -0.058524, -0.16965", \
                        "0.0072314, 0.0064716, 0.0043622, -0.0014217, -0.016990, -0.058604, -0.16973", \
                        "0.0071180, 0.0063537, 0.0042466, -0.0015233, -0.017080, -0.058688, -0.16981", \
                        "0.0069817, 0.0062122, 0.0041093, -0.0016365, -0.017164, -0.058756, -0.16987", \
                        "0.0068788, 0.0061032, 0.0039942, -0.0017402, -0.017236, -0.058802, -0.16991", \
                        "0.0068518, 0.0060662, 0.0039478, -0.0017886, -0.017266, -0.058806, -0.16989");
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
                    values ("0.10163, 0.11458, 0.14704, 0.23099, 0.45374, 1.0482, 2.6356", \
                        "0.10691, 0.11983, 0.15238, 0.23639, 0.45910, 1.0536, 2.6409", \
                        "0.11920, 0.13209, 0.16464, 0.24884, 0.47163, 1.0661, 2.6534", \
                        "0.14783, 0.16068, 0.19334, 0.27775, 0.50084, 1.0954, 2.6828", \
                        "0.19999, 0.21330, 0.24648, 0.33111, 0.55445, 1.1492, 2.7366", \
                        "0.27653, 0.29073, 0.32488, 0.41038, 0.63465, 1.2294, 2.8170", \
                        "0.37513, 0.39197, 0.42937, 0.51633, 0.74073, 1.3368, 2.9242");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13174, 0.14355, 0.17140, 0.23921, 0.41554, 0.88529, 2.1395", \
                        "0.13828, 0.15010, 0.17799, 0.24581, 0.42214, 0.89188, 2.1461", \
                        "0.15414, 0.16595, 0.19384, 0.26172, 0.43811, 0.90783, 2.1620", \
                        "0.19196, 0.20373, 0.23169, 0.29967, 0.47617, 0.94597, 2.2002", \
                        "0.28051, 0.29226, 0.32032, 0.38864, 0.56542, 1.0354, 2.2896", \
                        "0.45761, 0.47052, 0.50039, 0.57061, 0.74775, 1.2179, 2.4722", \
                        "0.77435, 0.78967, 0.82329, 0.89710, 1.0769, 1.5483, 2.8023");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046122, 0.061934, 0.10465, 0.22064, 0.53153, 1.3623, 3.5808", \
                        "0.046247, 0.061838, 0.10468, 0.22058, 0.53157, 1.3624, 3.5810", \
                        "0.046300, 0.061975, 0.10455, 0.22063, 0.53159, 1.3623, 3.5810", \
                        "0.046443, 0.062074, 0.10466, 0.22063, 0.53154, 1.3623, 3.5809", \
                        "0.049029, 0.064343, 0.10615, 0.22097, 0.53162, 1.3623, 3.5808", \
                        "0.054996, 0.069314, 0.10932, 0.22305, 0.53282, 1.3624, 3.5809", \
                        "0.070318, 0.082771, 0.11894, 0.22663, 0.53426, 1.3641, 3.5809");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041612, 0.053436, 0.084790, 0.17055, 0.40554, 1.0373, 2.7247", \
                        "0.041603, 0.053365, 0.084788, 0.17050, 0.40561, 1.0374, 2.7248", \
                        "0.041624, 0.053374, 0.084774, 0.17057, 0.40556, 1.0373, 2.7247", \
                        "0.041674, 0.053420, 0.084801, 0.17052, 0.40564, 1.0375, 2.7246", \
                        "0.042056, 0.053802, 0.085012, 0.17068, 0.40568, 1.0374, 2.7249", \
                        "0.048574, 0.060037, 0.090447, 0.17361, 0.40601, 1.0373, 2.7246", \
                        "0.063726, 0.074271, 0.10260, 0.18201, 0.41126, 1.0392, 2.7250");
                }
            }
        }
    }
}
