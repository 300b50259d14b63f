/* gatelabs standard cells at tt_n40C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_n40C_1v80_vddl1v60") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v60";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.6000);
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
        cell_leakage_power : 0.0062435;
        leakage_power () {
            value : 0.0056727;
            when : "!A";
        }
        leakage_power () {
            value : 0.0068143;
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
            capacitance : 0.0019635;
            rise_capacitance : 0.0019638;
            fall_capacitance : 0.0019633;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.089619;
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
                    values ("0.064703, 0.075105, 0.10157, 0.17068, 0.35372, 0.84236, 2.1471", \
                        "0.069642, 0.079982, 0.10651, 0.17571, 0.35884, 0.84745, 2.1522", \
                        "0.081098, 0.091395, 0.11797, 0.18734, 0.37068, 0.85934, 2.1641", \
                        "0.10276, 0.11309, 0.13962, 0.20909, 0.39264, 0.88148, 2.1863", \
                        "0.13347, 0.14385, 0.17051, 0.24030, 0.42406, 0.91305, 2.2180", \
                        "0.17228, 0.18303, 0.20984, 0.27936, 0.46366, 0.95297, 2.2579", \
                        "0.20451, 0.21689, 0.24509, 0.31472, 0.49859, 0.98825, 2.2936");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.087314, 0.093812, 0.10866, 0.14331, 0.23128, 0.46488, 1.0886", \
                        "0.094270, 0.10075, 0.11561, 0.15028, 0.23821, 0.47183, 1.0956", \
                        "0.11136, 0.11784, 0.13270, 0.16741, 0.25534, 0.48900, 1.1128", \
                        "0.15207, 0.15853, 0.17346, 0.20826, 0.29631, 0.52994, 1.1537", \
                        "0.24630, 0.25289, 0.26796, 0.30295, 0.39109, 0.62480, 1.2486", \
                        "0.43598, 0.44377, 0.46058, 0.49743, 0.58660, 0.82028, 1.4440", \
                        "0.80435, 0.81472, 0.83597, 0.87739, 0.96846, 1.2032, 1.8268");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033941, 0.047155, 0.082823, 0.17864, 0.43490, 1.1189, 2.9453", \
                        "0.033872, 0.047143, 0.082828, 0.17858, 0.43472, 1.1187, 2.9454", \
                        "0.034009, 0.047122, 0.082769, 0.17856, 0.43484, 1.1188, 2.9454", \
                        "0.034641, 0.047638, 0.082969, 0.17866, 0.43486, 1.1189, 2.9454", \
                        "0.035873, 0.048683, 0.083905, 0.17930, 0.43494, 1.1189, 2.9453", \
                        "0.039405, 0.051283, 0.085126, 0.17988, 0.43608, 1.1193, 2.9455", \
                        "0.049429, 0.059606, 0.089949, 0.18115, 0.43643, 1.1201, 2.9458");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022360, 0.028240, 0.043509, 0.084412, 0.19753, 0.50474, 1.3259", \
                        "0.022309, 0.028201, 0.043508, 0.084409, 0.19755, 0.50472, 1.3259", \
                        "0.022361, 0.028250, 0.043492, 0.084408, 0.19755, 0.50475, 1.3260", \
                        "0.022386, 0.028303, 0.043559, 0.084411, 0.19752, 0.50472, 1.3261", \
                        "0.023300, 0.028956, 0.043974, 0.084565, 0.19757, 0.50469, 1.3261", \
                        "0.029895, 0.035292, 0.049518, 0.088403, 0.19897, 0.50477, 1.3260", \
                        "0.042944, 0.048973, 0.062945, 0.098053, 0.20314, 0.50669, 1.3263");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0048665, 0.0059999, 0.0089322, 0.016600, 0.036960, 0.091313, 0.23645", \
                        "0.0047840, 0.0059116, 0.0088467, 0.016528, 0.036897, 0.091250, 0.23639", \
                        "0.0046218, 0.0057405, 0.0086766, 0.016383, 0.036776, 0.091138, 0.23628", \
                        "0.0044300, 0.0055407, 0.0084685, 0.016185, 0.036608, 0.090990, 0.23613", \
                        "0.0042531, 0.0053564, 0.0082741, 0.015988, 0.036430, 0.090839, 0.23599", \
                        "0.0041243, 0.0052204, 0.0081249, 0.015829, 0.036275, 0.090710, 0.23589", \
                        "0.0040320, 0.0051243, 0.0080208, 0.015709, 0.036156, 0.090599, 0.23581");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0090955, 0.0080901, 0.0053055, -0.0022845, -0.022636, -0.076994, -0.22214", \
                        "0.0089941, 0.0079888, 0.0052070, -0.0023796, -0.022731, -0.077090, -0.22224", \
                        "0.0088822, 0.0078748, 0.0050951, -0.0024827, -0.022829, -0.077188, -0.22234", \
                        "0.0087571, 0.0077462, 0.0049758, -0.0025808, -0.022908, -0.077260, -0.22241", \
                        "0.0086244, 0.0076098, 0.0048447, -0.0026821, -0.022977, -0.077312, -0.22245", \
                        "0.0085122, 0.0074903, 0.0047200, -0.0027912, -0.023051, -0.077361, -0.22249", \
                        "0.0084267, 0.0073951, 0.0046134, -0.0029020, -0.023142, -0.077415, -0.22253");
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
                    values ("0.064703, 0.075105, 0.10157, 0.17068, 0.35372, 0.84236, 2.1471", \
                        "0.069642, 0.079982, 0.10651, 0.17571, 0.35884, 0.84745, 2.1522", \
                        "0.081098, 0.091395, 0.11797, 0.18734, 0.37068, 0.85934, 2.1641", \
                        "0.10276, 0.11309, 0.13962, 0.20909, 0.39264, 0.88148, 2.1863", \
                        "0.13347, 0.14385, 0.17051, 0.24030, 0.42406, 0.91305, 2.2180", \
                        "0.17228, 0.18303, 0.20984, 0.27936, 0.46366, 0.95297, 2.2579", \
                        "0.20451, 0.21689, 0.24509, 0.31472, 0.49859, 0.98825, 2.2936");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.087314, 0.093812, 0.10866, 0.14331, 0.23128, 0.46488, 1.0886", \
                        "0.094270, 0.10075, 0.11561, 0.15028, 0.23821, 0.47183, 1.0956", \
                        "0.11136, 0.11784, 0.13270, 0.16741, 0.25534, 0.48900, 1.1128", \
                        "0.15207, 0.15853, 0.17346, 0.20826, 0.29631, 0.52994, 1.1537", \
                        "0.24630, 0.25289, 0.26796, 0.30295, 0.39109, 0.62480, 1.2486", \
                        "0.43598, 0.44377, 0.46058, 0.49743, 0.58660, 0.82028, 1.4440", \
                        "0.80435, 0.81472, 0.83597, 0.87739, 0.96846, 1.2032, 1.8268");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033941, 0.047155, 0.082823, 0.17864, 0.43490, 1.1189, 2.9453", \
                        "0.033872, 0.047143, 0.082828, 0.17858, 0.43472, 1.1187, 2.9454", \
                        "0.034009, 0.047122, 0.082769, 0.17856, 0.43484, 1.1188, 2.9454", \
                        "0.034641, 0.047638, 0.082969, 0.17866, 0.43486, 1.1189, 2.9454", \
                        "0.035873, 0.048683, 0.083905, 0.17930, 0.43494, 1.1189, 2.9453", \
                        "0.039405, 0.051283, 0.085126, 0.17988, 0.43608, 1.1193, 2.9455", \
                        "0.049429, 0.059606, 0.089949, 0.18115, 0.43643, 1.1201, 2.9458");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022360, 0.028240, 0.043509, 0.084412, 0.19753, 0.50474, 1.3259", \
                        "0.022309, 0.028201, 0.043508, 0.084409, 0.19755, 0.50472, 1.3259", \
                        "0.022361, 0.028250, 0.043492, 0.084408, 0.19755, 0.50475, 1.3260", \
                        "0.022386, 0.028303, 0.043559, 0.084411, 0.19752, 0.50472, 1.3261", \
                        "0.023300, 0.028956, 0.043974, 0.084565, 0.19757, 0.50469, 1.3261", \
                        "0.029895, 0.035292, 0.049518, 0.088403, 0.19897, 0.50477, 1.3260", \
                        "0.042944, 0.048973, 0.062945, 0.098053, 0.20314, 0.50669, 1.3263");
                }
            }
        }
    }
}
