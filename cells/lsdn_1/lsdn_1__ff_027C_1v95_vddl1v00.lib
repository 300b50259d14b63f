/* gatelabs standard cells at ff_027C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_027C_1v95_vddl1v00") {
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
    operating_conditions ("ff_027C_1v95_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v00";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.0025380;
        leakage_power () {
            value : 0.0022377;
            when : "!A";
        }
        leakage_power () {
            value : 0.0028382;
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
            capacitance : 0.0018592;
            rise_capacitance : 0.0018592;
            fall_capacitance : 0.0018593;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.023052;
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
                    values ("0.13377, 0.16796, 0.25776, 0.49702, 1.1365, 2.8447, 7.4069", \
                        "0.13694, 0.17152, 0.26189, 0.50142, 1.1409, 2.8491, 7.4113", \
                        "0.14405, 0.17890, 0.26989, 0.50996, 1.1495, 2.8577, 7.4198", \
                        "0.15296, 0.18782, 0.27916, 0.51991, 1.1598, 2.8679, 7.4299", \
                        "0.15441, 0.18993, 0.28257, 0.52369, 1.1641, 2.8724, 7.4344", \
                        "0.13072, 0.16573, 0.25798, 0.50160, 1.1429, 2.8515, 7.4135", \
                        "0.027228, 0.062278, 0.15396, 0.39647, 1.0403, 2.7501, 7.3121");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.31556, 0.33279, 0.37126, 0.45808, 0.67261, 1.2403, 2.7560", \
                        "0.31995, 0.33709, 0.37550, 0.46233, 0.67695, 1.2446, 2.7604", \
                        "0.33718, 0.35429, 0.39260, 0.47940, 0.69404, 1.2616, 2.7775", \
                        "0.38433, 0.40143, 0.43980, 0.52667, 0.74121, 1.3088, 2.8247", \
                        "0.49863, 0.51571, 0.55414, 0.64105, 0.85565, 1.4233, 2.9391", \
                        "0.76624, 0.78333, 0.82188, 0.90899, 1.1237, 1.6913, 3.2070", \
                        "1.3880, 1.4052, 1.4440, 1.5314, 1.7464, 2.3140, 3.8298");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12027, 0.16991, 0.30280, 0.65809, 1.6071, 4.1414, 10.909", \
                        "0.12012, 0.16992, 0.30278, 0.65805, 1.6071, 4.1414, 10.909", \
                        "0.12025, 0.16989, 0.30275, 0.65809, 1.6071, 4.1414, 10.909", \
                        "0.12113, 0.16997, 0.30281, 0.65810, 1.6071, 4.1414, 10.909", \
                        "0.12343, 0.17319, 0.30504, 0.65824, 1.6071, 4.1414, 10.909", \
                        "0.12341, 0.17292, 0.30670, 0.66164, 1.6081, 4.1414, 10.909", \
                        "0.12645, 0.17474, 0.30691, 0.66269, 1.6114, 4.1426, 10.909");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070344, 0.085286, 0.12403, 0.22677, 0.51364, 1.3011, 3.4104", \
                        "0.070327, 0.085319, 0.12402, 0.22676, 0.51377, 1.3011, 3.4104", \
                        "0.070194, 0.085265, 0.12405, 0.22669, 0.51376, 1.3011, 3.4105", \
                        "0.070084, 0.085357, 0.12404, 0.22674, 0.51375, 1.3011, 3.4105", \
                        "0.070193, 0.085420, 0.12405, 0.22674, 0.51379, 1.3011, 3.4106", \
                        "0.070665, 0.085616, 0.12419, 0.22671, 0.51376, 1.3010, 3.4106", \
                        "0.071244, 0.086176, 0.12452, 0.22684, 0.51372, 1.3011, 3.4107");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0012128, 0.0016320, 0.0027413, 0.0057085, 0.013611, 0.030734, 0.056993", \
                        "0.0011900, 0.0016162, 0.0027347, 0.0057062, 0.013610, 0.030751, 0.057035", \
                        "0.0011622, 0.0015930, 0.0027213, 0.0057005, 0.013607, 0.030797, 0.057144", \
                        "0.0011296, 0.0015611, 0.0026953, 0.0056857, 0.013601, 0.030929, 0.057461", \
                        "0.0010856, 0.0015166, 0.0026527, 0.0056524, 0.013585, 0.031274, 0.058320", \
                        "0.0010288, 0.0014580, 0.0025930, 0.0055970, 0.013554, 0.032036, 0.060476", \
                        "0.00097085, 0.0013977, 0.0025296, 0.0055327, 0.013505, 0.033310, 0.065496");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0043294, 0.0039337, 0.0028389, -0.00013470, -0.0080911, -0.029329, -0.086029", \
                        "0.0042492, 0.0038519, 0.0027559, -0.00021689, -0.0081723, -0.029409, -0.086109", \
                        "0.0041762, 0.0037773, 0.0026804, -0.00029224, -0.0082465, -0.029483, -0.086183", \
                        "0.0041225, 0.0037230, 0.0026285, -0.00034236, -0.0082974, -0.029534, -0.086234", \
                        "0.0040831, 0.0036824, 0.0025890, -0.00038006, -0.0083328, -0.029569, -0.086268", \
                        "0.0040420, 0.0036409, 0.0025493, -0.00041081, -0.0083563, -0.029593, -0.086293", \
                        "0.0039939, 0.0035930, 0.0025038, -0.00044634, -0.0083829, -0.029613, -0.086312");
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
                    values ("0.13377, 0.16796, 0.25776, 0.49702, 1.1365, 2.8447, 7.4069", \
                        "0.13694, 0.17152, 0.26189, 0.50142, 1.1409, 2.8491, 7.4113", \
                        "0.14405, 0.17890, 0.26989, 0.50996, 1.1495, 2.8577, 7.4198", \
                        "0.15296, 0.18782, 0.27916, 0.51991, 1.1598, 2.8679, 7.4299", \
                        "0.15441, 0.18993, 0.28257, 0.52369, 1.1641, 2.8724, 7.4344", \
                        "0.13072, 0.16573, 0.25798, 0.50160, 1.1429, 2.8515, 7.4135", \
                        "0.027228, 0.062278, 0.15396, 0.39647, 1.0403, 2.7501, 7.3121");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.31556, 0.33279, 0.37126, 0.45808, 0.67261, 1.2403, 2.7560", \
                        "0.31995, 0.33709, 0.37550, 0.46233, 0.67695, 1.2446, 2.7604", \
                        "0.33718, 0.35429, 0.39260, 0.47940, 0.69404, 1.2616, 2.7775", \
                        "0.38433, 0.40143, 0.43980, 0.52667, 0.74121, 1.3088, 2.8247", \
                        "0.49863, 0.51571, 0.55414, 0.64105, 0.85565, 1.4233, 2.9391", \
                        "0.76624, 0.78333, 0.82188, 0.90899, 1.1237, 1.6913, 3.2070", \
                        "1.3880, 1.4052, 1.4440, 1.5314, 1.7464, 2.3140, 3.8298");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12027, 0.16991, 0.30280, 0.65809, 1.6071, 4.1414, 10.909", \
                        "0.12012, 0.16992, 0.30278, 0.65805, 1.6071, 4.1414, 10.909", \
                        "0.12025, 0.16989, 0.30275, 0.65809, 1.6071, 4.1414, 10.909", \
                        "0.12113, 0.16997, 0.30281, 0.65810, 1.6071, 4.1414, 10.909", \
                        "0.12343, 0.17319, 0.30504, 0.65824, 1.6071, 4.1414, 10.909", \
                        "0.12341, 0.17292, 0.30670, 0.66164, 1.6081, 4.1414, 10.909", \
                        "0.12645, 0.17474, 0.30691, 0.66269, 1.6114, 4.1426, 10.909");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070344, 0.085286, 0.12403, 0.22677, 0.51364, 1.3011, 3.4104", \
                        "0.070327, 0.085319, 0.12402, 0.22676, 0.51377, 1.3011, 3.4104", \
                        "0.070194, 0.085265, 0.12405, 0.22669, 0.51376, 1.3011, 3.4105", \
                        "0.070084, 0.085357, 0.12404, 0.22674, 0.51375, 1.3011, 3.4105", \
                        "0.070193, 0.085420, 0.12405, 0.22674, 0.51379, 1.3011, 3.4106", \
                        "0.070665, 0.085616, 0.12419, 0.22671, 0.51376, 1.3010, 3.4106", \
                        "0.071244, 0.086176, 0.12452, 0.22684, 0.51372, 1.3011, 3.4107");
                }
            }
        }
    }
}
