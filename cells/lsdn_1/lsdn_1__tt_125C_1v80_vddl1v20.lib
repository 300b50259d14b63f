/* gatelabs standard cells at tt_125C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_125C_1v80_vddl1v20") {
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
    operating_conditions ("tt_125C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.047345;
        leakage_power () {
            value : 0.059549;
            when : "!A";
        }
        leakage_power () {
            value : 0.035141;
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
            capacitance : 0.0019103;
            rise_capacitance : 0.0019106;
            fall_capacitance : 0.0019100;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.063092;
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
                    values ("0.084148, 0.098281, 0.13446, 0.22958, 0.48318, 1.1605, 2.9693", \
                        "0.088477, 0.10269, 0.13903, 0.23425, 0.48787, 1.1652, 2.9740", \
                        "0.098226, 0.11252, 0.14910, 0.24469, 0.49845, 1.1758, 2.9846", \
                        "0.11526, 0.12954, 0.16639, 0.26224, 0.51621, 1.1937, 3.0025", \
                        "0.13280, 0.14741, 0.18481, 0.28174, 0.53600, 1.2135, 3.0224", \
                        "0.13870, 0.15385, 0.19148, 0.28843, 0.54433, 1.2221, 3.0310", \
                        "0.088798, 0.10574, 0.14513, 0.24233, 0.49783, 1.1774, 2.9864");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14840, 0.16037, 0.18820, 0.25477, 0.42650, 0.88370, 2.1046", \
                        "0.15492, 0.16692, 0.19475, 0.26133, 0.43310, 0.89033, 2.1112", \
                        "0.17196, 0.18394, 0.21179, 0.27843, 0.45017, 0.90740, 2.1282", \
                        "0.21395, 0.22590, 0.25376, 0.32049, 0.49235, 0.94958, 2.1704", \
                        "0.31334, 0.32524, 0.35320, 0.42016, 0.59221, 1.0496, 2.2705", \
                        "0.53739, 0.54997, 0.57866, 0.64615, 0.81855, 1.2761, 2.4971", \
                        "0.98099, 0.99578, 1.0284, 1.1002, 1.2756, 1.7331, 2.9539");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050037, 0.068649, 0.11879, 0.25365, 0.61373, 1.5760, 4.1452", \
                        "0.050090, 0.068672, 0.11877, 0.25346, 0.61384, 1.5759, 4.1451", \
                        "0.050124, 0.068664, 0.11887, 0.25353, 0.61373, 1.5759, 4.1452", \
                        "0.050936, 0.069347, 0.11885, 0.25362, 0.61390, 1.5760, 4.1451", \
                        "0.053023, 0.070989, 0.12097, 0.25494, 0.61384, 1.5760, 4.1451", \
                        "0.057032, 0.074246, 0.12242, 0.25611, 0.61584, 1.5761, 4.1451", \
                        "0.068482, 0.083781, 0.12816, 0.25782, 0.61697, 1.5786, 4.1456");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042290, 0.053964, 0.084522, 0.16757, 0.39628, 1.0128, 2.6601", \
                        "0.042320, 0.053969, 0.084458, 0.16762, 0.39627, 1.0130, 2.6601", \
                        "0.042363, 0.053971, 0.084475, 0.16756, 0.39637, 1.0130, 2.6600", \
                        "0.042437, 0.054028, 0.084562, 0.16764, 0.39639, 1.0129, 2.6602", \
                        "0.042532, 0.054175, 0.084613, 0.16766, 0.39638, 1.0131, 2.6603", \
                        "0.046223, 0.057372, 0.086838, 0.16828, 0.39645, 1.0131, 2.6603", \
                        "0.059204, 0.070262, 0.098673, 0.17751, 0.40050, 1.0133, 2.6600");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0026351, 0.0032601, 0.0048821, 0.0091669, 0.020611, 0.051175, 0.13252", \
                        "0.0025926, 0.0032203, 0.0048490, 0.0091402, 0.020586, 0.051149, 0.13249", \
                        "0.0025030, 0.0031335, 0.0047752, 0.0090817, 0.020534, 0.051099, 0.13244", \
                        "0.0023841, 0.0030138, 0.0046612, 0.0089839, 0.020449, 0.051017, 0.13237", \
                        "0.0022512, 0.0028789, 0.0045256, 0.0088561, 0.020339, 0.050919, 0.13229", \
                        "0.0021476, 0.0027704, 0.0044124, 0.0087469, 0.020240, 0.050836, 0.13227", \
                        "0.0020987, 0.0027179, 0.0043542, 0.0086867, 0.020187, 0.050797, 0.13232");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0058434, 0.0052868, 0.0037346, -0.00052434, -0.011969, -0.042543, -0.12419", \
                        "0.0057596, 0.0052036, 0.0036522, -0.00060463, -0.012049, -0.042623, -0.12427", \
                        "0.0056627, 0.0051059, 0.0035554, -0.00069862, -0.012141, -0.042716, -0.12436", \
                        "0.0055726, 0.0050137, 0.0034635, -0.00078310, -0.012219, -0.042793, -0.12444", \
                        "0.0054799, 0.0049166, 0.0033690, -0.00086230, -0.012283, -0.042847, -0.12449", \
                        "0.0053901, 0.0048225, 0.0032759, -0.00094130, -0.012338, -0.042885, -0.12452", \
                        "0.0053451, 0.0047739, 0.0032210, -0.00099232, -0.012369, -0.042898, -0.12452");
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
                    values ("0.084148, 0.098281, 0.13446, 0.22958, 0.48318, 1.1605, 2.9693", \
                        "0.088477, 0.10269, 0.13903, 0.23425, 0.48787, 1.1652, 2.9740", \
                        "0.098226, 0.11252, 0.14910, 0.24469, 0.49845, 1.1758, 2.9846", \
                        "0.11526, 0.12954, 0.16639, 0.26224, 0.51621, 1.1937, 3.0025", \
                        "0.13280, 0.14741, 0.18481, 0.28174, 0.53600, 1.2135, 3.0224", \
                        "0.13870, 0.15385, 0.19148, 0.28843, 0.54433, 1.2221, 3.0310", \
                        "0.088798, 0.10574, 0.14513, 0.24233, 0.49783, 1.1774, 2.9864");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14840, 0.16037, 0.18820, 0.25477, 0.42650, 0.88370, 2.1046", \
                        "0.15492, 0.16692, 0.19475, 0.26133, 0.43310, 0.89033, 2.1112", \
                        "0.17196, 0.18394, 0.21179, 0.27843, 0.45017, 0.90740, 2.1282", \
                        "0.21395, 0.22590, 0.25376, 0.32049, 0.49235, 0.94958, 2.1704", \
                        "0.31334, 0.32524, 0.35320, 0.42016, 0.59221, 1.0496, 2.2705", \
                        "0.53739, 0.54997, 0.57866, 0.64615, 0.81855, 1.2761, 2.4971", \
                        "0.98099, 0.99578, 1.0284, 1.1002, 1.2756, 1.7331, 2.9539");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050037, 0.068649, 0.11879, 0.25365, 0.61373, 1.5760, 4.1452", \
                        "0.050090, 0.068672, 0.11877, 0.25346, 0.61384, 1.5759, 4.1451", \
                        "0.050124, 0.068664, 0.11887, 0.25353, 0.61373, 1.5759, 4.1452", \
                        "0.050936, 0.069347, 0.11885, 0.25362, 0.61390, 1.5760, 4.1451", \
                        "0.053023, 0.070989, 0.12097, 0.25494, 0.61384, 1.5760, 4.1451", \
                        "0.057032, 0.074246, 0.12242, 0.25611, 0.61584, 1.5761, 4.1451", \
                        "0.068482, 0.083781, 0.12816, 0.25782, 0.61697, 1.5786, 4.1456");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042290, 0.053964, 0.084522, 0.16757, 0.39628, 1.0128, 2.6601", \
                        "0.042320, 0.053969, 0.084458, 0.16762, 0.39627, 1.0130, 2.6601", \
                        "0.042363, 0.053971, 0.084475, 0.16756, 0.39637, 1.0130, 2.6600", \
                        "0.042437, 0.054028, 0.084562, 0.16764, 0.39639, 1.0129, 2.6602", \
                        "0.042532, 0.054175, 0.084613, 0.16766, 0.39638, 1.0131, 2.6603", \
                        "0.046223, 0.057372, 0.086838, 0.16828, 0.39645, 1.0131, 2.6603", \
                        "0.059204, 0.070262, 0.098673, 0.17751, 0.40050, 1.0133, 2.6600");
                }
            }
        }
    }
}
