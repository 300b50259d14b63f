/* gatelabs standard cells at tt_n40C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_n40C_1v80_vddl1v00") {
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.021192;
        leakage_power () {
            value : 0.020647;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.020647;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.021249;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.022224;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0038706;
            rise_capacitance : 0.0042336;
            fall_capacitance : 0.0035076;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021143;
            rise_capacitance : 0.0021092;
            fall_capacitance : 0.0021194;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.053237;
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
                    values ("0.36172, 0.38399, 0.42982, 0.54861, 0.86731, 1.7161, 3.9765", \
                        "0.36896, 0.39124, 0.43707, 0.55578, 0.87464, 1.7235, 3.9838", \
                        "0.38682, 0.40923, 0.45515, 0.57384, 0.89274, 1.7416, 4.0019", \
                        "0.43208, 0.45443, 0.50033, 0.61906, 0.93774, 1.7866, 4.0470", \
                        "0.54197, 0.56420, 0.61011, 0.72884, 1.0472, 1.8958, 4.1565", \
                        "0.81737, 0.83947, 0.88523, 1.0037, 1.3216, 2.1697, 4.4308", \
                        "1.4841, 1.5064, 1.5519, 1.6700, 1.9870, 2.8346, 5.0957");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("5.8043, 5.8115, 5.8268, 5.8565, 5.9146, 6.0469, 6.3755", \
                        "5.7967, 5.8040, 5.8194, 5.8494, 5.9076, 6.0399, 6.3685", \
                        "5.7884, 5.7960, 5.8115, 5.8415, 5.8999, 6.0322, 6.3609", \
                        "5.7959, 5.8031, 5.8183, 5.8485, 5.9070, 6.0394, 6.3682", \
                        "5.8683, 5.8758, 5.8908, 5.9205, 5.9788, 6.1112, 6.4398", \
                        "6.1011, 6.1089, 6.1248, 6.1524, 6.2107, 6.3492, 6.6751", \
                        "6.7000, 6.7066, 6.7224, 6.7520, 6.8101, 6.9466, 7.2738");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11916, 0.12685, 0.16414, 0.31119, 0.73672, 1.8761, 4.9189", \
                        "0.11901, 0.12679, 0.16410, 0.31119, 0.73672, 1.8761, 4.9189", \
                        "0.11848, 0.12663, 0.16388, 0.31112, 0.73670, 1.8761, 4.9189", \
                        "0.11820, 0.12644, 0.16401, 0.31101, 0.73674, 1.8761, 4.9189", \
                        "0.11746, 0.12574, 0.16362, 0.31122, 0.73674, 1.8761, 4.9188", \
                        "0.11650, 0.12460, 0.16349, 0.31128, 0.73682, 1.8761, 4.9189", \
                        "0.11637, 0.12474, 0.16363, 0.31101, 0.73669, 1.8762, 4.9189");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031948, 0.036105, 0.046027, 0.068514, 0.12348, 0.27391, 0.69710", \
                        "0.032002, 0.036167, 0.046033, 0.068539, 0.12348, 0.27393, 0.69712", \
                        "0.031988, 0.036229, 0.046015, 0.068555, 0.12348, 0.27392, 0.69712", \
                        "0.031942, 0.036235, 0.046017, 0.068562, 0.12348, 0.27393, 0.69712", \
                        "0.032062, 0.036308, 0.046066, 0.068575, 0.12350, 0.27392, 0.69710", \
                        "0.032063, 0.036268, 0.046085, 0.068597, 0.12348, 0.27393, 0.69712", \
                        "0.032066, 0.036336, 0.046098, 0.068602, 0.12350, 0.27393, 0.69714");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050961, 0.052183, 0.055656, 0.065334, 0.091280, 0.16024, 0.34127", \
                        "0.050789, 0.051990, 0.055480, 0.065127, 0.091096, 0.16005, 0.34108", \
                        "0.050555, 0.051767, 0.055255, 0.064884, 0.090872, 0.15982, 0.34087", \
                        "0.050595, 0.051813, 0.055304, 0.064950, 0.090906, 0.15986, 0.34095", \
                        "0.051615, 0.052811, 0.056313, 0.065955, 0.091893, 0.16083, 0.34197", \
                        "0.057178, 0.058407, 0.061906, 0.071524, 0.097428, 0.16636, 0.34759", \
                        "0.074955, 0.076202, 0.079677, 0.089260, 0.11507, 0.18395, 0.36529");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20745, 0.20621, 0.20282, 0.19350, 0.16808, 0.099848, -0.083954", \
                        "0.20605, 0.20481, 0.20144, 0.19217, 0.16678, 0.098515, -0.085182", \
                        "0.20363, 0.20243, 0.19906, 0.18981, 0.16435, 0.096143, -0.087651", \
                        "0.20037, 0.19912, 0.19574, 0.18648, 0.16108, 0.092843, -0.090941", \
                        "0.19706, 0.19582, 0.19245, 0.18310, 0.15771, 0.089513, -0.094336", \
                        "0.19439, 0.19314, 0.18974, 0.18038, 0.15492, 0.086836, -0.096993", \
                        "0.19223, 0.19097, 0.18756, 0.17826, 0.15285, 0.084584, -0.099184");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                sdf_cond : "SLEEP == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.36172, 0.38399, 0.42982, 0.54861, 0.86731, 1.7161, 3.9765", \
                        "0.36896, 0.39124, 0.43707, 0.55578, 0.87464, 1.7235, 3.9838", \
                        "0.38682, 0.40923, 0.45515, 0.57384, 0.89274, 1.7416, 4.0019", \
                        "0.43208, 0.45443, 0.50033, 0.61906, 0.93774, 1.7866, 4.0470", \
                        "0.54197, 0.56420, 0.61011, 0.72884, 1.0472, 1.8958, 4.1565", \
                        "0.81737, 0.83947, 0.88523, 1.0037, 1.3216, 2.1697, 4.4308", \
                        "1.4841, 1.5064, 1.5519, 1.6700, 1.9870, 2.8346, 5.0957");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("5.8043, 5.8115, 5.8268, 5.8565, 5.9146, 6.0469, 6.3755", \
                        "5.7967, 5.8040, 5.8194, 5.8494, 5.9076, 6.0399, 6.3685", \
                        "5.7884, 5.7960, 5.8115, 5.8415, 5.8999, 6.0322, 6.3609", \
                        "5.7959, 5.8031, 5.8183, 5.8485, 5.9070, 6.0394, 6.3682", \
                        "5.8683, 5.8758, 5.8908, 5.9205, 5.9788, 6.1112, 6.4398", \
                        "6.1011, 6.1089, 6.1248, 6.1524, 6.2107, 6.3492, 6.6751", \
                        "6.7000, 6.7066, 6.7224, 6.7520, 6.8101, 6.9466, 7.2738");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11916, 0.12685, 0.16414, 0.31119, 0.73672, 1.8761, 4.9189", \
                        "0.11901, 0.12679, 0.16410, 0.31119, 0.73672, 1.8761, 4.9189", \
                        "0.11848, 0.12663, 0.16388, 0.31112, 0.73670, 1.8761, 4.9189", \
                        "0.11820, 0.12644, 0.16401, 0.31101, 0.73674, 1.8761, 4.9189", \
                        "0.11746, 0.12574, 0.16362, 0.31122, 0.73674, 1.8761, 4.9188", \
                        "0.11650, 0.12460, 0.16349, 0.31128, 0.73682, 1.8761, 4.9189", \
                        "0.11637, 0.12474, 0.16363, 0.31101, 0.73669, 1.8762, 4.9189");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031948, 0.036105, 0.046027, 0.068514, 0.12348, 0.27391, 0.69710", \
                        "0.032002, 0.036167, 0.046033, 0.068539, 0.12348, 0.27393, 0.69712", \
                        "0.031988, 0.036229, 0.046015, 0.068555, 0.12348, 0.27392, 0.69712", \
                        "0.031942, 0.036235, 0.046017, 0.068562, 0.12348, 0.27393, 0.69712", \
                        "0.032062, 0.036308, 0.046066, 0.068575, 0.12350, 0.27392, 0.69710", \
                        "0.032063, 0.036268, 0.046085, 0.068597, 0.12348, 0.27393, 0.69712", \
                        "0.032066, 0.036336, 0.046098, 0.068602, 0.12350, 0.27393, 0.69714");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080588, 0.098252, 0.14409, 0.26406, 0.58166, 1.4278, 3.6864", \
                        "0.085494, 0.10298, 0.14897, 0.26950, 0.58778, 1.4344, 3.6931", \
                        "0.099402, 0.11667, 0.16223, 0.28273, 0.60166, 1.4489, 3.7081", \
                        "0.13064, 0.14769, 0.19297, 0.31293, 0.63176, 1.4798, 3.7396", \
                        "0.19580, 0.21569, 0.26288, 0.38268, 0.70101, 1.5491, 3.8097", \
                        "0.31780, 0.34597, 0.40863, 0.54326, 0.86228, 1.7101, 3.9711", \
                        "0.53702, 0.58307, 0.68052, 0.86819, 1.2327, 2.0831, 4.3445");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015474, 0.018272, 0.025347, 0.043282, 0.089943, 0.21361, 0.54328", \
                        "0.020759, 0.023437, 0.030405, 0.048311, 0.094969, 0.21863, 0.54830", \
                        "0.030723, 0.034368, 0.042369, 0.060140, 0.10675, 0.23039, 0.56005", \
                        "0.044233, 0.049880, 0.062267, 0.086592, 0.13421, 0.25771, 0.58728", \
                        "0.060035, 0.068990, 0.088591, 0.12676, 0.19454, 0.32109, 0.65028", \
                        "0.071061, 0.085563, 0.11730, 0.17839, 0.28515, 0.46271, 0.79635", \
                        "0.052039, 0.076431, 0.12931, 0.22969, 0.40142, 0.68074, 1.1306");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067190, 0.089802, 0.14991, 0.30989, 0.73666, 1.8761, 4.9188", \
                        "0.067202, 0.089779, 0.14984, 0.30986, 0.73666, 1.8761, 4.9188", \
                        "0.067211, 0.089786, 0.14971, 0.30989, 0.73663, 1.8761, 4.9187", \
                        "0.068033, 0.089993, 0.14978, 0.30976, 0.73667, 1.8760, 4.9189", \
                        "0.081968, 0.10135, 0.15543, 0.31008, 0.73669, 1.8762, 4.9188", \
                        "0.11827, 0.13975, 0.19279, 0.32959, 0.73739, 1.8761, 4.9189", \
                        "0.19700, 0.22392, 0.28500, 0.42499, 0.78484, 1.8767, 4.9190");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011462, 0.014731, 0.023220, 0.045623, 0.10553, 0.26595, 0.69453", \
                        "0.012049, 0.014909, 0.023063, 0.045587, 0.10554, 0.26597, 0.69447", \
                        "0.017506, 0.020111, 0.026455, 0.046222, 0.10553, 0.26599, 0.69458", \
                        "0.028055, 0.031900, 0.040337, 0.057391, 0.10794, 0.26596, 0.69446", \
                        "0.046964, 0.052836, 0.065533, 0.090526, 0.13601, 0.27109, 0.69463", \
                        "0.081751, 0.090942, 0.11103, 0.14849, 0.21471, 0.33265, 0.70121", \
                        "0.14767, 0.16296, 0.19517, 0.25302, 0.35240, 0.52149, 0.82976");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0099441, 0.011366, 0.015092, 0.024852, 0.050687, 0.11943, 0.30070", \
                        "0.0097756, 0.011181, 0.014930, 0.024751, 0.050624, 0.11940, 0.30069", \
                        "0.0096579, 0.011050, 0.014751, 0.024561, 0.050492, 0.11935, 0.30068", \
                        "0.0095766, 0.010959, 0.014625, 0.024366, 0.050331, 0.11924, 0.30067", \
                        "0.0095219, 0.010895, 0.014548, 0.024264, 0.050158, 0.11908, 0.30065", \
                        "0.0094838, 0.010851, 0.014494, 0.024184, 0.050039, 0.11891, 0.30067", \
                        "0.0094682, 0.010829, 0.014463, 0.024140, 0.049964, 0.11881, 0.30085");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00039225, -0.00095123, -0.0045589, -0.014204, -0.039954, -0.10872, -0.29240", \
                        "0.00029807, -0.0010362, -0.0046380, -0.014269, -0.040021, -0.10879, -0.29249", \
                        "0.00017126, -0.0011569, -0.0047314, -0.014340, -0.040070, -0.10884, -0.29245", \
                        "0.0000096912, -0.0013057, -0.0048566, -0.014423, -0.040120, -0.10886, -0.29254", \
                        "-0.00015558, -0.0014721, -0.0050106, -0.014544, -0.040193, -0.10890, -0.29255", \
                        "-0.00022055, -0.0015562, -0.0051266, -0.014676, -0.040297, -0.10896, -0.29258", \
                        "-0.000084824, -0.0014481, -0.0050688, -0.014703, -0.040385, -0.10904, -0.29262");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080588, 0.098252, 0.14409, 0.26406, 0.58166, 1.4278, 3.6864", \
                        "0.085494, 0.10298, 0.14897, 0.26950, 0.58778, 1.4344, 3.6931", \
                        "0.099402, 0.11667, 0.16223, 0.28273, 0.60166, 1.4489, 3.7081", \
                        "0.13064, 0.14769, 0.19297, 0.31293, 0.63176, 1.4798, 3.7396", \
                        "0.19580, 0.21569, 0.26288, 0.38268, 0.70101, 1.5491, 3.8097", \
                        "0.31780, 0.34597, 0.40863, 0.54326, 0.86228, 1.7101, 3.9711", \
                        "0.53702, 0.58307, 0.68052, 0.86819, 1.2327, 2.0831, 4.3445");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015474, 0.018272, 0.025347, 0.043282, 0.089943, 0.21361, 0.54328", \
                        "0.020759, 0.023437, 0.030405, 0.048311, 0.094969, 0.21863, 0.54830", \
                        "0.030723, 0.034368, 0.042369, 0.060140, 0.10675, 0.23039, 0.56005", \
                        "0.044233, 0.049880, 0.062267, 0.086592, 0.13421, 0.25771, 0.58728", \
                        "0.060035, 0.068990, 0.088591, 0.12676, 0.19454, 0.32109, 0.65028", \
                        "0.071061, 0.085563, 0.11730, 0.17839, 0.28515, 0.46271, 0.79635", \
                        "0.052039, 0.076431, 0.12931, 0.22969, 0.40142, 0.68074, 1.1306");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067190, 0.089802, 0.14991, 0.30989, 0.73666, 1.8761, 4.9188", \
                        "0.067202, 0.089779, 0.14984, 0.30986, 0.73666, 1.8761, 4.9188", \
                        "0.067211, 0.089786, 0.14971, 0.30989, 0.73663, 1.8761, 4.9187", \
                        "0.068033, 0.089993, 0.14978, 0.30976, 0.73667, 1.8760, 4.9189", \
                        "0.081968, 0.10135, 0.15543, 0.31008, 0.73669, 1.8762, 4.9188", \
                        "0.11827, 0.13975, 0.19279, 0.32959, 0.73739, 1.8761, 4.9189", \
                        "0.19700, 0.22392, 0.28500, 0.42499, 0.78484, 1.8767, 4.9190");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011462, 0.014731, 0.023220, 0.045623, 0.10553, 0.26595, 0.69453", \
                        "0.012049, 0.014909, 0.023063, 0.045587, 0.10554, 0.26597, 0.69447", \
                        "0.017506, 0.020111, 0.026455, 0.046222, 0.10553, 0.26599, 0.69458", \
                        "0.028055, 0.031900, 0.040337, 0.057391, 0.10794, 0.26596, 0.69446", \
                        "0.046964, 0.052836, 0.065533, 0.090526, 0.13601, 0.27109, 0.69463", \
                        "0.081751, 0.090942, 0.11103, 0.14849, 0.21471, 0.33265, 0.70121", \
                        "0.14767, 0.16296, 0.19517, 0.25302, 0.35240, 0.52149, 0.82976");
                }
            }
        }
    }
}
