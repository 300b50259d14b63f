/* gatelabs standard cells at ss_125C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_125C_1v60_vddl1v40") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.11717;
        leakage_power () {
            value : 0.11521;
            when : "!A";
        }
        leakage_power () {
            value : 0.11912;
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
            capacitance : 0.0045954;
            rise_capacitance : 0.0045958;
            fall_capacitance : 0.0045951;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.081193;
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
                    values ("0.088847, 0.10160, 0.13273, 0.20896, 0.40750, 0.93471, 2.3420", \
                        "0.095028, 0.10776, 0.13892, 0.21519, 0.41375, 0.94098, 2.3482", \
                        "0.10938, 0.12202, 0.15317, 0.22966, 0.42838, 0.95566, 2.3630", \
                        "0.14286, 0.15535, 0.18641, 0.26308, 0.46227, 0.98985, 2.3972", \
                        "0.21056, 0.22332, 0.25456, 0.33116, 0.53054, 1.0586, 2.4662", \
                        "0.33902, 0.35284, 0.38515, 0.46234, 0.66206, 1.1903, 2.5982", \
                        "0.59643, 0.61275, 0.64757, 0.72535, 0.92482, 1.4536, 2.8618");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.41313, 0.42509, 0.45057, 0.50108, 0.60352, 0.83973, 1.4536", \
                        "0.41413, 0.42605, 0.45154, 0.50210, 0.60453, 0.84075, 1.4546", \
                        "0.42292, 0.43485, 0.46025, 0.51079, 0.61321, 0.84946, 1.4633", \
                        "0.45334, 0.46531, 0.49074, 0.54117, 0.64359, 0.87985, 1.4937", \
                        "0.53306, 0.54496, 0.57033, 0.62074, 0.72311, 0.95939, 1.5731", \
                        "0.69011, 0.70208, 0.72742, 0.77783, 0.88016, 1.1164, 1.7302", \
                        "0.95234, 0.96435, 0.98987, 1.0405, 1.1434, 1.3803, 1.9941");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046658, 0.061551, 0.10017, 0.20347, 0.48332, 1.2338, 3.2396", \
                        "0.046789, 0.061536, 0.10016, 0.20355, 0.48315, 1.2337, 3.2397", \
                        "0.046714, 0.061553, 0.10017, 0.20334, 0.48327, 1.2338, 3.2397", \
                        "0.046986, 0.061623, 0.10019, 0.20337, 0.48323, 1.2339, 3.2397", \
                        "0.049889, 0.064084, 0.10140, 0.20365, 0.48332, 1.2337, 3.2397", \
                        "0.058268, 0.070859, 0.10567, 0.20588, 0.48367, 1.2339, 3.2395", \
                        "0.075360, 0.085506, 0.11474, 0.20824, 0.48476, 1.2347, 3.2399");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052215, 0.059931, 0.078030, 0.12066, 0.22853, 0.52723, 1.3575", \
                        "0.052276, 0.059866, 0.078038, 0.12067, 0.22861, 0.52726, 1.3575", \
                        "0.052277, 0.059936, 0.078025, 0.12063, 0.22858, 0.52727, 1.3575", \
                        "0.052283, 0.059928, 0.078031, 0.12061, 0.22865, 0.52735, 1.3572", \
                        "0.052231, 0.059817, 0.078029, 0.12064, 0.22861, 0.52724, 1.3575", \
                        "0.052197, 0.059790, 0.077923, 0.12070, 0.22865, 0.52764, 1.3574", \
                        "0.052559, 0.060248, 0.078462, 0.12130, 0.22960, 0.52843, 1.3576");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018618, 0.019767, 0.022746, 0.030467, 0.050876, 0.10525, 0.25031", \
                        "0.018547, 0.019696, 0.022678, 0.030405, 0.050816, 0.10519, 0.25025", \
                        "0.018530, 0.019669, 0.022647, 0.030396, 0.050829, 0.10521, 0.25027", \
                        "0.018849, 0.019971, 0.022941, 0.030713, 0.051187, 0.10560, 0.25068", \
                        "0.020322, 0.021427, 0.024372, 0.032130, 0.052638, 0.10710, 0.25221", \
                        "0.024148, 0.025230, 0.028130, 0.035862, 0.056362, 0.11087, 0.25603", \
                        "0.032976, 0.034025, 0.036866, 0.044527, 0.064975, 0.11951, 0.26474");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030651, 0.029630, 0.026902, 0.019487, -0.00068658, -0.054976, -0.20011", \
                        "0.030045, 0.029027, 0.026303, 0.018885, -0.0012934, -0.055577, -0.20070", \
                        "0.029332, 0.028314, 0.025582, 0.018165, -0.0020206, -0.056306, -0.20143", \
                        "0.028704, 0.027692, 0.024956, 0.017532, -0.0026554, -0.056941, -0.20206", \
                        "0.028373, 0.027353, 0.024618, 0.017186, -0.0030089, -0.057288, -0.20240", \
                        "0.028818, 0.027797, 0.025058, 0.017620, -0.0025760, -0.056853, -0.20197", \
                        "0.030070, 0.029049, 0.026302, 0.018861, -0.0013326, -0.055602, -0.20072");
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
                    values ("0.088847, 0.10160, 0.13273, 0.20896, 0.40750, 0.93471, 2.3420", \
                        "0.095028, 0.10776, 0.13892, 0.21519, 0.41375, 0.94098, 2.3482", \
                        "0.10938, 0.12202, 0.15317, 0.22966, 0.42838, 0.95566, 2.3630", \
                        "0.14286, 0.15535, 0.18641, 0.26308, 0.46227, 0.98985, 2.3972", \
                        "0.21056, 0.22332, 0.25456, 0.33116, 0.53054, 1.0586, 2.4662", \
                        "0.33902, 0.35284, 0.38515, 0.46234, 0.66206, 1.1903, 2.5982", \
                        "0.59643, 0.61275, 0.64757, 0.72535, 0.92482, 1.4536, 2.8618");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.41313, 0.42509, 0.45057, 0.50108, 0.60352, 0.83973, 1.4536", \
                        "0.41413, 0.42605, 0.45154, 0.50210, 0.60453, 0.84075, 1.4546", \
                        "0.42292, 0.43485, 0.46025, 0.51079, 0.61321, 0.84946, 1.4633", \
                        "0.45334, 0.46531, 0.49074, 0.54117, 0.64359, 0.87985, 1.4937", \
                        "0.53306, 0.54496, 0.57033, 0.62074, 0.72311, 0.95939, 1.5731", \
                        "0.69011, 0.70208, 0.72742, 0.77783, 0.88016, 1.1164, 1.7302", \
                        "0.95234, 0.96435, 0.98987, 1.0405, 1.1434, 1.3803, 1.9941");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046658, 0.061551, 0.10017, 0.20347, 0.48332, 1.2338, 3.2396", \
                        "0.046789, 0.061536, 0.10016, 0.20355, 0.48315, 1.2337, 3.2397", \
                        "0.046714, 0.061553, 0.10017, 0.20334, 0.48327, 1.2338, 3.2397", \
                        "0.046986, 0.061623, 0.10019, 0.20337, 0.48323, 1.2339, 3.2397", \
                        "0.049889, 0.064084, 0.10140, 0.20365, 0.48332, 1.2337, 3.2397", \
                        "0.058268, 0.070859, 0.10567, 0.20588, 0.48367, 1.2339, 3.2395", \
                        "0.075360, 0.085506, 0.11474, 0.20824, 0.48476, 1.2347, 3.2399");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052215, 0.059931, 0.078030, 0.12066, 0.22853, 0.52723, 1.3575", \
                        "0.052276, 0.059866, 0.078038, 0.12067, 0.22861, 0.52726, 1.3575", \
                        "0.052277, 0.059936, 0.078025, 0.12063, 0.22858, 0.52727, 1.3575", \
                        "0.052283, 0.059928, 0.078031, 0.12061, 0.22865, 0.52735, 1.3572", \
                        "0.052231, 0.059817, 0.078029, 0.12064, 0.22861, 0.52724, 1.3575", \
                        "0.052197, 0.059790, 0.077923, 0.12070, 0.22865, 0.52764, 1.3574", \
                        "0.052559, 0.060248, 0.078462, 0.12130, 0.22960, 0.52843, 1.3576");
                }
            }
        }
    }
}
