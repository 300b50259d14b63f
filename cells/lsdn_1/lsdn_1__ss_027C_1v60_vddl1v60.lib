/* gatelabs standard cells at ss_027C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_027C_1v60_vddl1v60") {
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
    operating_conditions ("ss_027C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.0055188;
        leakage_power () {
            value : 0.0055187;
            when : "!A";
        }
        leakage_power () {
            value : 0.0055188;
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
            capacitance : 0.0020577;
            rise_capacitance : 0.0020579;
            fall_capacitance : 0.0020575;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.090474;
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
                    values ("0.092647, 0.10369, 0.13140, 0.20276, 0.39115, 0.89347, 2.2346", \
                        "0.098141, 0.10918, 0.13693, 0.20832, 0.39667, 0.89899, 2.2401", \
                        "0.11118, 0.12215, 0.14984, 0.22135, 0.40984, 0.91215, 2.2533", \
                        "0.14219, 0.15310, 0.18074, 0.25233, 0.44110, 0.94357, 2.2847", \
                        "0.20384, 0.21511, 0.24316, 0.31478, 0.50381, 1.0065, 2.3478", \
                        "0.30397, 0.31620, 0.34499, 0.41715, 0.60687, 1.1096, 2.4510", \
                        "0.46012, 0.47506, 0.50696, 0.58010, 0.76954, 1.2733, 2.6145");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10612, 0.11508, 0.13564, 0.18423, 0.30910, 0.64118, 1.5277", \
                        "0.11259, 0.12154, 0.14214, 0.19076, 0.31557, 0.64766, 1.5342", \
                        "0.12823, 0.13718, 0.15776, 0.20642, 0.33128, 0.66336, 1.5499", \
                        "0.16565, 0.17455, 0.19513, 0.24388, 0.36886, 0.70102, 1.5876", \
                        "0.25232, 0.26129, 0.28201, 0.33102, 0.45621, 0.78852, 1.6751", \
                        "0.41896, 0.42929, 0.45200, 0.50296, 0.62913, 0.96138, 1.8480", \
                        "0.71737, 0.73090, 0.75840, 0.81360, 0.94140, 1.2752, 2.1614");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033885, 0.046949, 0.082418, 0.17920, 0.43834, 1.1303, 2.9783", \
                        "0.033801, 0.046948, 0.082412, 0.17914, 0.43840, 1.1304, 2.9784", \
                        "0.033876, 0.046972, 0.082486, 0.17921, 0.43844, 1.1304, 2.9784", \
                        "0.034020, 0.047008, 0.082547, 0.17918, 0.43839, 1.1304, 2.9785", \
                        "0.036276, 0.048973, 0.083675, 0.17935, 0.43829, 1.1304, 2.9785", \
                        "0.041877, 0.053667, 0.086712, 0.18124, 0.43939, 1.1305, 2.9786", \
                        "0.056528, 0.066815, 0.095641, 0.18452, 0.44096, 1.1322, 2.9787");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027025, 0.035257, 0.057016, 0.11599, 0.27848, 0.71657, 1.8872", \
                        "0.027028, 0.035275, 0.056970, 0.11596, 0.27849, 0.71666, 1.8870", \
                        "0.027019, 0.035296, 0.057003, 0.11596, 0.27847, 0.71664, 1.8870", \
                        "0.027118, 0.035415, 0.057053, 0.11599, 0.27850, 0.71665, 1.8872", \
                        "0.028069, 0.036193, 0.057529, 0.11615, 0.27851, 0.71651, 1.8871", \
                        "0.035210, 0.043042, 0.063488, 0.12012, 0.27969, 0.71668, 1.8871", \
                        "0.051009, 0.058900, 0.077729, 0.12921, 0.28388, 0.71890, 1.8873");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0054331, 0.0065756, 0.0095291, 0.017224, 0.037609, 0.091962, 0.23709", \
                        "0.0053435, 0.0064853, 0.0094448, 0.017146, 0.037527, 0.091885, 0.23702", \
                        "0.0051804, 0.0063183, 0.0092726, 0.016996, 0.037386, 0.091741, 0.23685", \
                        "0.0049426, 0.0060634, 0.0090110, 0.016737, 0.037163, 0.091544, 0.23669", \
                        "0.0047092, 0.0058221, 0.0087640, 0.016497, 0.036947, 0.091358, 0.23651", \
                        "0.0045513, 0.0056640, 0.0085789, 0.016305, 0.036763, 0.091214, 0.23638", \
                        "0.0044624, 0.0055615, 0.0084710, 0.016180, 0.036639, 0.091102, 0.23631");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0095691, 0.0085966, 0.0058662, -0.0016675, -0.021989, -0.076337, -0.22148", \
                        "0.0094731, 0.0085030, 0.0057791, -0.0017545, -0.022074, -0.076414, -0.22157", \
                        "0.0093364, 0.0083674, 0.0056336, -0.0018860, -0.022207, -0.076571, -0.22170", \
                        "0.0091662, 0.0081803, 0.0054542, -0.0020526, -0.022357, -0.076686, -0.22185", \
                        "0.0089688, 0.0079753, 0.0052443, -0.0022336, -0.022481, -0.076789, -0.22193", \
                        "0.0088141, 0.0078071, 0.0050621, -0.0024091, -0.022618, -0.076890, -0.22200", \
                        "0.0087149, 0.0076976, 0.0049307, -0.0025537, -0.022744, -0.076972, -0.22205");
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
                    values ("0.092647, 0.10369, 0.13140, 0.20276, 0.39115, 0.89347, 2.2346", \
                        "0.098141, 0.10918, 0.13693, 0.20832, 0.39667, 0.89899, 2.2401", \
                        "0.11118, 0.12215, 0.14984, 0.22135, 0.40984, 0.91215, 2.2533", \
                        "0.14219, 0.15310, 0.18074, 0.25233, 0.44110, 0.94357, 2.2847", \
                        "0.20384, 0.21511, 0.24316, 0.31478, 0.50381, 1.0065, 2.3478", \
                        "0.30397, 0.31620, 0.34499, 0.41715, 0.60687, 1.1096, 2.4510", \
                        "0.46012, 0.47506, 0.50696, 0.58010, 0.76954, 1.2733, 2.6145");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10612, 0.11508, 0.13564, 0.18423, 0.30910, 0.64118, 1.5277", \
                        "0.11259, 0.12154, 0.14214, 0.19076, 0.31557, 0.64766, 1.5342", \
                        "0.12823, 0.13718, 0.15776, 0.20642, 0.33128, 0.66336, 1.5499", \
                        "0.16565, 0.17455, 0.19513, 0.24388, 0.36886, 0.70102, 1.5876", \
                        "0.25232, 0.26129, 0.28201, 0.33102, 0.45621, 0.78852, 1.6751", \
                        "0.41896, 0.42929, 0.45200, 0.50296, 0.62913, 0.96138, 1.8480", \
                        "0.71737, 0.73090, 0.75840, 0.81360, 0.94140, 1.2752, 2.1614");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033885, 0.046949, 0.082418, 0.17920, 0.43834, 1.1303, 2.9783", \
                        "0.033801, 0.046948, 0.082412, 0.17914, 0.43840, 1.1304, 2.9784", \
                        "0.033876, 0.046972, 0.082486, 0.17921, 0.43844, 1.1304, 2.9784", \
                        "0.034020, 0.047008, 0.082547, 0.17918, 0.43839, 1.1304, 2.9785", \
                        "0.036276, 0.048973, 0.083675, 0.17935, 0.43829, 1.1304, 2.9785", \
                        "0.041877, 0.053667, 0.086712, 0.18124, 0.43939, 1.1305, 2.9786", \
                        "0.056528, 0.066815, 0.095641, 0.18452, 0.44096, 1.1322, 2.9787");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027025, 0.035257, 0.057016, 0.11599, 0.27848, 0.71657, 1.8872", \
                        "0.027028, 0.035275, 0.056970, 0.11596, 0.27849, 0.71666, 1.8870", \
                        "0.027019, 0.035296, 0.057003, 0.11596, 0.27847, 0.71664, 1.8870", \
                        "0.027118, 0.035415, 0.057053, 0.11599, 0.27850, 0.71665, 1.8872", \
                        "0.028069, 0.036193, 0.057529, 0.11615, 0.27851, 0.71651, 1.8871", \
                        "0.035210, 0.043042, 0.063488, 0.12012, 0.27969, 0.71668, 1.8871", \
                        "0.051009, 0.058900, 0.077729, 0.12921, 0.28388, 0.71890, 1.8873");
                }
            }
        }
    }
}
