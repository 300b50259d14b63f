/* gatelabs standard cells at tt_027C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_027C_1v80_vddl1v40") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v40";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.020995;
        leakage_power () {
            value : 0.022224;
            when : "!A";
        }
        leakage_power () {
            value : 0.019766;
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
            capacitance : 0.0045799;
            rise_capacitance : 0.0045789;
            fall_capacitance : 0.0045809;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11943;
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
                    values ("0.060588, 0.069274, 0.091108, 0.14494, 0.28427, 0.65374, 1.6396", \
                        "0.066864, 0.075549, 0.097333, 0.15116, 0.29053, 0.65998, 1.6459", \
                        "0.081863, 0.090458, 0.11212, 0.16593, 0.30545, 0.67502, 1.6609", \
                        "0.11691, 0.12540, 0.14682, 0.20057, 0.34026, 0.71009, 1.6961", \
                        "0.18727, 0.19628, 0.21803, 0.27158, 0.41124, 0.78131, 1.7676", \
                        "0.32800, 0.33890, 0.36213, 0.41581, 0.55527, 0.92546, 1.9120", \
                        "0.62528, 0.63960, 0.66675, 0.72093, 0.85965, 1.2297, 2.2162");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.29908, 0.30711, 0.32379, 0.35571, 0.41855, 0.56027, 0.92581", \
                        "0.30236, 0.31039, 0.32702, 0.35896, 0.42179, 0.56352, 0.92907", \
                        "0.31526, 0.32326, 0.33986, 0.37177, 0.43461, 0.57633, 0.94200", \
                        "0.35167, 0.35964, 0.37629, 0.40817, 0.47100, 0.61270, 0.97832", \
                        "0.44127, 0.44929, 0.46590, 0.49774, 0.56056, 0.70222, 1.0678", \
                        "0.63618, 0.64418, 0.66078, 0.69263, 0.75539, 0.89705, 1.2628", \
                        "0.99681, 1.0049, 1.0215, 1.0534, 1.1164, 1.2583, 1.6239");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027520, 0.037978, 0.065366, 0.13791, 0.33420, 0.86025, 2.2665", \
                        "0.027543, 0.037999, 0.065396, 0.13795, 0.33419, 0.86034, 2.2665", \
                        "0.027529, 0.037978, 0.065386, 0.13802, 0.33411, 0.86033, 2.2664", \
                        "0.028030, 0.038283, 0.065376, 0.13797, 0.33413, 0.86022, 2.2662", \
                        "0.032437, 0.041562, 0.067032, 0.13829, 0.33423, 0.86038, 2.2665", \
                        "0.043709, 0.051141, 0.072396, 0.13974, 0.33450, 0.86046, 2.2663", \
                        "0.060343, 0.066750, 0.083029, 0.14279, 0.33519, 0.86096, 2.2667");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030004, 0.035031, 0.046111, 0.071154, 0.13270, 0.30253, 0.77838", \
                        "0.030004, 0.035035, 0.046123, 0.071163, 0.13272, 0.30253, 0.77839", \
                        "0.030020, 0.034976, 0.046085, 0.071186, 0.13271, 0.30250, 0.77851", \
                        "0.030021, 0.035043, 0.046097, 0.071188, 0.13272, 0.30252, 0.77844", \
                        "0.030019, 0.035013, 0.046155, 0.071200, 0.13273, 0.30253, 0.77842", \
                        "0.030015, 0.035027, 0.046112, 0.071186, 0.13273, 0.30256, 0.77848", \
                        "0.030073, 0.035095, 0.046274, 0.071397, 0.13300, 0.30296, 0.77859");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026040, 0.027493, 0.031295, 0.041170, 0.067058, 0.13593, 0.31965", \
                        "0.026024, 0.027468, 0.031262, 0.041139, 0.067034, 0.13591, 0.31964", \
                        "0.026202, 0.027638, 0.031407, 0.041276, 0.067209, 0.13611, 0.31986", \
                        "0.027322, 0.028727, 0.032465, 0.042315, 0.068285, 0.13724, 0.32101", \
                        "0.030828, 0.032197, 0.035888, 0.045686, 0.071654, 0.14067, 0.32449", \
                        "0.039198, 0.040506, 0.044105, 0.053810, 0.079733, 0.14877, 0.33267", \
                        "0.057881, 0.059122, 0.062606, 0.072181, 0.097983, 0.16694, 0.35088");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039830, 0.038539, 0.035103, 0.025736, 0.00021069, -0.068504, -0.25215", \
                        "0.039047, 0.037761, 0.034322, 0.024959, -0.00058925, -0.069289, -0.25292", \
                        "0.038249, 0.036967, 0.033526, 0.024144, -0.0013968, -0.070095, -0.25378", \
                        "0.037652, 0.036369, 0.032917, 0.023533, -0.0020170, -0.070740, -0.25439", \
                        "0.037259, 0.035970, 0.032515, 0.023130, -0.0024217, -0.071126, -0.25479", \
                        "0.038455, 0.037166, 0.033713, 0.024319, -0.0012303, -0.069930, -0.25360", \
                        "0.041480, 0.040187, 0.036737, 0.027330, 0.0017947, -0.066897, -0.25057");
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
                    values ("0.060588, 0.069274, 0.091108, 0.14494, 0.28427, 0.65374, 1.6396", \
                        "0.066864, 0.075549, 0.097333, 0.15116, 0.29053, 0.65998, 1.6459", \
                        "0.081863, 0.090458, 0.11212, 0.16593, 0.30545, 0.67502, 1.6609", \
                        "0.11691, 0.12540, 0.14682, 0.20057, 0.34026, 0.71009, 1.6961", \
                        "0.18727, 0.19628, 0.21803, 0.27158, 0.41124, 0.78131, 1.7676", \
                        "0.32800, 0.33890, 0.36213, 0.41581, 0.55527, 0.92546, 1.9120", \
                        "0.62528, 0.63960, 0.66675, 0.72093, 0.85965, 1.2297, 2.2162");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.29908, 0.30711, 0.32379, 0.35571, 0.41855, 0.56027, 0.92581", \
                        "0.30236, 0.31039, 0.32702, 0.35896, 0.42179, 0.56352, 0.92907", \
                        "0.31526, 0.32326, 0.33986, 0.37177, 0.43461, 0.57633, 0.94200", \
                        "0.35167, 0.35964, 0.37629, 0.40817, 0.47100, 0.61270, 0.97832", \
                        "0.44127, 0.44929, 0.46590, 0.49774, 0.56056, 0.70222, 1.0678", \
                        "0.63618, 0.64418, 0.66078, 0.69263, 0.75539, 0.89705, 1.2628", \
                        "0.99681, 1.0049, 1.0215, 1.0534, 1.1164, 1.2583, 1.6239");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027520, 0.037978, 0.065366, 0.13791, 0.33420, 0.86025, 2.2665", \
                        "0.027543, 0.037999, 0.065396, 0.13795, 0.33419, 0.86034, 2.2665", \
                        "0.027529, 0.037978, 0.065386, 0.13802, 0.33411, 0.86033, 2.2664", \
                        "0.028030, 0.038283, 0.065376, 0.13797, 0.33413, 0.86022, 2.2662", \
                        "0.032437, 0.041562, 0.067032, 0.13829, 0.33423, 0.86038, 2.2665", \
                        "0.043709, 0.051141, 0.072396, 0.13974, 0.33450, 0.86046, 2.2663", \
                        "0.060343, 0.066750, 0.083029, 0.14279, 0.33519, 0.86096, 2.2667");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030004, 0.035031, 0.046111, 0.071154, 0.13270, 0.30253, 0.77838", \
                        "0.030004, 0.035035, 0.046123, 0.071163, 0.13272, 0.30253, 0.77839", \
                        "0.030020, 0.034976, 0.046085, 0.071186, 0.13271, 0.30250, 0.77851", \
                        "0.030021, 0.035043, 0.046097, 0.071188, 0.13272, 0.30252, 0.77844", \
                        "0.030019, 0.035013, 0.046155, 0.071200, 0.13273, 0.30253, 0.77842", \
                        "0.030015, 0.035027, 0.046112, 0.071186, 0.13273, 0.30256, 0.77848", \
                        "0.030073, 0.035095, 0.046274, 0.071397, 0.13300, 0.30296, 0.77859");
                }
            }
        }
    }
}
