/* gatelabs standard cells at tt_n40C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_n40C_1v80_vddl1v00") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.0021307;
        leakage_power () {
            value : 0.0020002;
            when : "!A";
        }
        leakage_power () {
            value : 0.0022612;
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
            capacitance : 0.0017680;
            rise_capacitance : 0.0017912;
            fall_capacitance : 0.0017448;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.00089496;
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
                    values ("1.0541, 1.4204, 2.3858, 4.9548, 11.817, 30.144, 79.085", \
                        "1.0563, 1.4253, 2.3934, 4.9628, 11.824, 30.150, 79.091", \
                        "1.0621, 1.4341, 2.4073, 4.9793, 11.839, 30.164, 79.105", \
                        "1.0784, 1.4514, 2.4291, 5.0078, 11.869, 30.192, 79.131", \
                        "1.1044, 1.4767, 2.4563, 5.0416, 11.909, 30.233, 79.170", \
                        "1.1390, 1.5105, 2.4897, 5.0780, 11.954, 30.282, 79.219", \
                        "1.1722, 1.5434, 2.5203, 5.1087, 11.989, 30.326, 79.266");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("3.1217, 3.2140, 3.3874, 3.6761, 4.1595, 5.1802, 7.8487", \
                        "3.0709, 3.1633, 3.3366, 3.6252, 4.1089, 5.1298, 7.7985", \
                        "3.0352, 3.1272, 3.2997, 3.5879, 4.0718, 5.0928, 7.7616", \
                        "3.0475, 3.1391, 3.3109, 3.5982, 4.0825, 5.1037, 7.7725", \
                        "3.1429, 3.2342, 3.4054, 3.6929, 4.1775, 5.1988, 7.8673", \
                        "3.4095, 3.5009, 3.6724, 3.9594, 4.4459, 5.4660, 8.1333", \
                        "4.0576, 4.1486, 4.3198, 4.6065, 5.0945, 6.1145, 8.7815");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.2259, 1.7892, 3.2934, 7.3104, 18.037, 46.680, 123.17", \
                        "1.2259, 1.7892, 3.2934, 7.3104, 18.037, 46.681, 123.17", \
                        "1.2259, 1.7892, 3.2934, 7.3104, 18.037, 46.681, 123.17", \
                        "1.2259, 1.7892, 3.2934, 7.3104, 18.037, 46.680, 123.17", \
                        "1.2259, 1.7892, 3.2933, 7.3103, 18.037, 46.680, 123.17", \
                        "1.2259, 1.7892, 3.2933, 7.3104, 18.036, 46.680, 123.17", \
                        "1.2348, 1.7956, 3.2950, 7.3103, 18.037, 46.681, 123.17");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.48173, 0.52571, 0.61010, 0.76870, 1.1539, 2.3911, 6.0470", \
                        "0.48142, 0.52595, 0.61049, 0.76936, 1.1538, 2.3911, 6.0470", \
                        "0.48131, 0.52609, 0.61089, 0.77011, 1.1547, 2.3912, 6.0470", \
                        "0.48199, 0.52546, 0.61131, 0.77063, 1.1543, 2.3911, 6.0470", \
                        "0.48210, 0.52633, 0.61139, 0.77024, 1.1549, 2.3912, 6.0469", \
                        "0.48293, 0.52653, 0.61156, 0.77001, 1.1533, 2.3912, 6.0470", \
                        "0.48436, 0.52744, 0.61273, 0.77075, 1.1532, 2.3912, 6.0470");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0013260, 0.0015804, 0.0028567, 0.0057668, 0.013821, 0.034997, 0.088840", \
                        "0.0013192, 0.0015815, 0.0028599, 0.0057748, 0.013808, 0.034998, 0.088897", \
                        "0.0013083, 0.0015808, 0.0028635, 0.0057884, 0.013759, 0.035000, 0.089026", \
                        "0.0012901, 0.0015772, 0.0028421, 0.0058074, 0.013929, 0.034784, 0.089303", \
                        "0.0012744, 0.0015926, 0.0028142, 0.0058358, 0.013870, 0.035010, 0.090091", \
                        "0.0012500, 0.0016299, 0.0028129, 0.0058165, 0.013783, 0.035014, 0.090796", \
                        "0.0012297, 0.0016532, 0.0027877, 0.0057922, 0.011131, 0.034992, 0.091477");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0042849, 0.0038844, 0.0027971, -0.00015576, -0.0081200, -0.029464, -0.086120", \
                        "0.0041822, 0.0037825, 0.0027070, -0.00026439, -0.0082302, -0.029562, -0.086222", \
                        "0.0040863, 0.0036575, 0.0025586, -0.00041013, -0.0083820, -0.029658, -0.086320", \
                        "0.0040189, 0.0036005, 0.0025218, -0.00043105, -0.0083833, -0.029724, -0.086404", \
                        "0.0039840, 0.0035717, 0.0024666, -0.00050574, -0.0084537, -0.029763, -0.086434", \
                        "0.0039438, 0.0035396, 0.0024414, -0.00052112, -0.0086817, -0.029789, -0.086461", \
                        "0.0039164, 0.0035126, 0.0024190, -0.00054603, -0.0086725, -0.029807, -0.086487");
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
                    values ("1.0541, 1.4204, 2.3858, 4.9548, 11.817, 30.144, 79.085", \
                        "1.0563, 1.4253, 2.3934, 4.9628, 11.824, 30.150, 79.091", \
                        "1.0621, 1.4341, 2.4073, 4.9793, 11.839, 30.164, 79.105", \
                        "1.0784, 1.4514, 2.4291, 5.0078, 11.869, 30.192, 79.131", \
                        "1.1044, 1.4767, 2.4563, 5.0416, 11.909, 30.233, 79.170", \
                        "1.1390, 1.5105, 2.4897, 5.0780, 11.954, 30.282, 79.219", \
                        "1.1722, 1.5434, 2.5203, 5.1087, 11.989, 30.326, 79.266");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("3.1217, 3.2140, 3.3874, 3.6761, 4.1595, 5.1802, 7.8487", \
                        "3.0709, 3.1633, 3.3366, 3.6252, 4.1089, 5.1298, 7.7985", \
                        "3.0352, 3.1272, 3.2997, 3.5879, 4.0718, 5.0928, 7.7616", \
                        "3.0475, 3.1391, 3.3109, 3.5982, 4.0825, 5.1037, 7.7725", \
                        "3.1429, 3.2342, 3.4054, 3.6929, 4.1775, 5.1988, 7.8673", \
                        "3.4095, 3.5009, 3.6724, 3.9594, 4.4459, 5.4660, 8.1333", \
                        "4.0576, 4.1486, 4.3198, 4.6065, 5.0945, 6.1145, 8.7815");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.2259, 1.7892, 3.2934, 7.3104, 18.037, 46.680, 123.17", \
                        "1.2259, 1.7892, 3.2934, 7.3104, 18.037, 46.681, 123.17", \
                        "1.2259, 1.7892, 3.2934, 7.3104, 18.037, 46.681, 123.17", \
                        "1.2259, 1.7892, 3.2934, 7.3104, 18.037, 46.680, 123.17", \
                        "1.2259, 1.7892, 3.2933, 7.3103, 18.037, 46.680, 123.17", \
                        "1.2259, 1.7892, 3.2933, 7.3104, 18.036, 46.680, 123.17", \
                        "1.2348, 1.7956, 3.2950, 7.3103, 18.037, 46.681, 123.17");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.48173, 0.52571, 0.61010, 0.76870, 1.1539, 2.3911, 6.0470", \
                        "0.48142, 0.52595, 0.61049, 0.76936, 1.1538, 2.3911, 6.0470", \
                        "0.48131, 0.52609, 0.61089, 0.77011, 1.1547, 2.3912, 6.0470", \
                        "0.48199, 0.52546, 0.61131, 0.77063, 1.1543, 2.3911, 6.0470", \
                        "0.48210, 0.52633, 0.61139, 0.77024, 1.1549, 2.3912, 6.0469", \
                        "0.48293, 0.52653, 0.61156, 0.77001, 1.1533, 2.3912, 6.0470", \
                        "0.48436, 0.52744, 0.61273, 0.77075, 1.1532, 2.3912, 6.0470");
                }
            }
        }
    }
}
