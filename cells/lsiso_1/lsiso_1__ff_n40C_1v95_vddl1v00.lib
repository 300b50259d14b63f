/* gatelabs standard cells at ff_n40C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_n40C_1v95_vddl1v00") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v00";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.032228;
        leakage_power () {
            value : 0.034263;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.034262;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.029321;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.031065;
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
            capacitance : 0.0044525;
            rise_capacitance : 0.0044534;
            fall_capacitance : 0.0044515;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023196;
            rise_capacitance : 0.0023159;
            fall_capacitance : 0.0023232;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.066797;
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
                    values ("0.20314, 0.21855, 0.25252, 0.34136, 0.57904, 1.2116, 2.8973", \
                        "0.21135, 0.22665, 0.26062, 0.34944, 0.58715, 1.2198, 2.9055", \
                        "0.23025, 0.24559, 0.27961, 0.36833, 0.60606, 1.2388, 2.9245", \
                        "0.27540, 0.29064, 0.32465, 0.41331, 0.65093, 1.2837, 2.9695", \
                        "0.38476, 0.39992, 0.43379, 0.52235, 0.75964, 1.3924, 3.0784", \
                        "0.65346, 0.66854, 0.70230, 0.79040, 1.0270, 1.6593, 3.3458", \
                        "1.2909, 1.3055, 1.3388, 1.4260, 1.6611, 2.2920, 3.9779");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.5567, 1.5623, 1.5745, 1.5992, 1.6490, 1.7621, 2.0548", \
                        "1.5603, 1.5659, 1.5782, 1.6028, 1.6526, 1.7658, 2.0586", \
                        "1.5724, 1.5780, 1.5903, 1.6150, 1.6648, 1.7780, 2.0709", \
                        "1.6103, 1.6159, 1.6279, 1.6526, 1.7024, 1.8158, 2.1086", \
                        "1.7140, 1.7195, 1.7317, 1.7562, 1.8057, 1.9185, 2.2113", \
                        "1.9679, 1.9735, 1.9857, 2.0102, 2.0599, 2.1727, 2.4647", \
                        "2.5670, 2.5726, 2.5848, 2.6094, 2.6591, 2.7725, 3.0648");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.086288, 0.097678, 0.13328, 0.24991, 0.58185, 1.4698, 3.8412", \
                        "0.086190, 0.097459, 0.13318, 0.24988, 0.58182, 1.4698, 3.8411", \
                        "0.085946, 0.097504, 0.13319, 0.24987, 0.58180, 1.4697, 3.8410", \
                        "0.085913, 0.097176, 0.13316, 0.24990, 0.58177, 1.4697, 3.8412", \
                        "0.085439, 0.096844, 0.13276, 0.24997, 0.58180, 1.4698, 3.8411", \
                        "0.084298, 0.096198, 0.13266, 0.25004, 0.58200, 1.4699, 3.8413", \
                        "0.084010, 0.095734, 0.13267, 0.25006, 0.58195, 1.4697, 3.8414");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027556, 0.031204, 0.039870, 0.060119, 0.11130, 0.25202, 0.64418", \
                        "0.027567, 0.031209, 0.039879, 0.060148, 0.11130, 0.25207, 0.64383", \
                        "0.027578, 0.031237, 0.039877, 0.060154, 0.11131, 0.25198, 0.64418", \
                        "0.027596, 0.031263, 0.039882, 0.060167, 0.11132, 0.25201, 0.64418", \
                        "0.027604, 0.031231, 0.039897, 0.060177, 0.11133, 0.25201, 0.64387", \
                        "0.027610, 0.031283, 0.039907, 0.060178, 0.11133, 0.25199, 0.64416", \
                        "0.027629, 0.031263, 0.039925, 0.060191, 0.11133, 0.25198, 0.64417");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043507, 0.045021, 0.049174, 0.060524, 0.090975, 0.17192, 0.38679", \
                        "0.043399, 0.044913, 0.049066, 0.060413, 0.090871, 0.17183, 0.38670", \
                        "0.043397, 0.044909, 0.049076, 0.060408, 0.090871, 0.17183, 0.38670", \
                        "0.043962, 0.045473, 0.049637, 0.060958, 0.091399, 0.17237, 0.38727", \
                        "0.046667, 0.048193, 0.052342, 0.063641, 0.094052, 0.17503, 0.38997", \
                        "0.056825, 0.058341, 0.062487, 0.073725, 0.10404, 0.18499, 0.40002", \
                        "0.084301, 0.085813, 0.089929, 0.10106, 0.13114, 0.21189, 0.42692");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10272, 0.10121, 0.097169, 0.086182, 0.056268, -0.024360, -0.23994", \
                        "0.10202, 0.10053, 0.096489, 0.085496, 0.055590, -0.025037, -0.24059", \
                        "0.10093, 0.099434, 0.095404, 0.084422, 0.054508, -0.026113, -0.24162", \
                        "0.099613, 0.098108, 0.094066, 0.083070, 0.053149, -0.027456, -0.24297", \
                        "0.098432, 0.096920, 0.092872, 0.081871, 0.051931, -0.028689, -0.24423", \
                        "0.097445, 0.095937, 0.091886, 0.080880, 0.050949, -0.029652, -0.24523", \
                        "0.096619, 0.095110, 0.091054, 0.080048, 0.050111, -0.030448, -0.24599");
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
                    values ("0.20314, 0.21855, 0.25252, 0.34136, 0.57904, 1.2116, 2.8973", \
                        "0.21135, 0.22665, 0.26062, 0.34944, 0.58715, 1.2198, 2.9055", \
                        "0.23025, 0.24559, 0.27961, 0.36833, 0.60606, 1.2388, 2.9245", \
                        "0.27540, 0.29064, 0.32465, 0.41331, 0.65093, 1.2837, 2.9695", \
                        "0.38476, 0.39992, 0.43379, 0.52235, 0.75964, 1.3924, 3.0784", \
                        "0.65346, 0.66854, 0.70230, 0.79040, 1.0270, 1.6593, 3.3458", \
                        "1.2909, 1.3055, 1.3388, 1.4260, 1.6611, 2.2920, 3.9779");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.5567, 1.5623, 1.5745, 1.5992, 1.6490, 1.7621, 2.0548", \
                        "1.5603, 1.5659, 1.5782, 1.6028, 1.6526, 1.7658, 2.0586", \
                        "1.5724, 1.5780, 1.5903, 1.6150, 1.6648, 1.7780, 2.0709", \
                        "1.6103, 1.6159, 1.6279, 1.6526, 1.7024, 1.8158, 2.1086", \
                        "1.7140, 1.7195, 1.7317, 1.7562, 1.8057, 1.9185, 2.2113", \
                        "1.9679, 1.9735, 1.9857, 2.0102, 2.0599, 2.1727, 2.4647", \
                        "2.5670, 2.5726, 2.5848, 2.6094, 2.6591, 2.7725, 3.0648");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.086288, 0.097678, 0.13328, 0.24991, 0.58185, 1.4698, 3.8412", \
                        "0.086190, 0.097459, 0.13318, 0.24988, 0.58182, 1.4698, 3.8411", \
                        "0.085946, 0.097504, 0.13319, 0.24987, 0.58180, 1.4697, 3.8410", \
                        "0.085913, 0.097176, 0.13316, 0.24990, 0.58177, 1.4697, 3.8412", \
                        "0.085439, 0.096844, 0.13276, 0.24997, 0.58180, 1.4698, 3.8411", \
                        "0.084298, 0.096198, 0.13266, 0.25004, 0.58200, 1.4699, 3.8413", \
                        "0.084010, 0.095734, 0.13267, 0.25006, 0.58195, 1.4697, 3.8414");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027556, 0.031204, 0.039870, 0.060119, 0.11130, 0.25202, 0.64418", \
                        "0.027567, 0.031209, 0.039879, 0.060148, 0.11130, 0.25207, 0.64383", \
                        "0.027578, 0.031237, 0.039877, 0.060154, 0.11131, 0.25198, 0.64418", \
                        "0.027596, 0.031263, 0.039882, 0.060167, 0.11132, 0.25201, 0.64418", \
                        "0.027604, 0.031231, 0.039897, 0.060177, 0.11133, 0.25201, 0.64387", \
                        "0.027610, 0.031283, 0.039907, 0.060178, 0.11133, 0.25199, 0.64416", \
                        "0.027629, 0.031263, 0.039925, 0.060191, 0.11133, 0.25198, 0.64417");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066390, 0.079666, 0.11416, 0.20403, 0.44107, 1.0724, 2.7572", \
                        "0.070365, 0.083489, 0.11811, 0.20839, 0.44603, 1.0777, 2.7626", \
                        "0.080935, 0.093977, 0.12818, 0.21838, 0.45660, 1.0888, 2.7740", \
                        "0.10482, 0.11796, 0.15198, 0.24173, 0.47987, 1.1126, 2.7985", \
                        "0.14650, 0.16388, 0.20443, 0.29681, 0.53479, 1.1677, 2.8543", \
                        "0.22001, 0.24439, 0.29977, 0.41548, 0.66332, 1.2965, 2.9833", \
                        "0.36702, 0.39903, 0.47352, 0.63172, 0.94222, 1.5959, 3.2830");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014918, 0.017457, 0.023852, 0.039954, 0.081712, 0.19232, 0.48693", \
                        "0.019479, 0.021845, 0.028058, 0.044109, 0.085876, 0.19650, 0.49115", \
                        "0.026355, 0.029873, 0.037704, 0.054055, 0.095714, 0.20630, 0.50091", \
                        "0.033005, 0.038316, 0.050141, 0.073973, 0.11881, 0.22908, 0.52356", \
                        "0.034293, 0.042215, 0.060127, 0.096476, 0.16320, 0.28225, 0.57601", \
                        "0.015816, 0.027614, 0.054664, 0.10994, 0.21193, 0.38767, 0.69816", \
                        "-0.059184, -0.041219, -0.00043740, 0.083192, 0.23829, 0.50689, 0.95475");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060033, 0.077610, 0.12444, 0.24931, 0.58175, 1.4699, 3.8412", \
                        "0.059986, 0.077563, 0.12450, 0.24923, 0.58177, 1.4698, 3.8412", \
                        "0.059975, 0.077588, 0.12445, 0.24906, 0.58187, 1.4697, 3.8412", \
                        "0.065037, 0.081043, 0.12526, 0.24906, 0.58184, 1.4698, 3.8412", \
                        "0.086506, 0.10167, 0.14055, 0.25417, 0.58181, 1.4699, 3.8411", \
                        "0.12795, 0.14553, 0.18881, 0.29430, 0.59359, 1.4699, 3.8412", \
                        "0.19498, 0.21719, 0.27290, 0.39915, 0.68471, 1.4907, 3.8412");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012194, 0.015273, 0.023236, 0.044177, 0.10010, 0.24955, 0.64799", \
                        "0.013602, 0.016150, 0.023358, 0.044136, 0.10014, 0.24953, 0.64777", \
                        "0.020282, 0.022812, 0.028681, 0.046117, 0.10017, 0.24956, 0.64803", \
                        "0.032086, 0.035711, 0.043995, 0.061368, 0.10594, 0.24966, 0.64801", \
                        "0.052394, 0.057970, 0.070243, 0.095177, 0.14244, 0.26176, 0.64800", \
                        "0.088200, 0.096789, 0.11536, 0.15282, 0.22107, 0.34444, 0.66891", \
                        "0.15461, 0.16803, 0.19625, 0.25238, 0.35449, 0.53230, 0.84765");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013369, 0.015051, 0.019438, 0.030897, 0.061228, 0.14198, 0.35678", \
                        "0.013149, 0.014815, 0.019209, 0.030733, 0.061142, 0.14195, 0.35677", \
                        "0.013001, 0.014636, 0.018984, 0.030500, 0.060983, 0.14187, 0.35675", \
                        "0.012901, 0.014521, 0.018829, 0.030279, 0.060755, 0.14172, 0.35669", \
                        "0.012851, 0.014456, 0.018737, 0.030129, 0.060531, 0.14150, 0.35659", \
                        "0.013359, 0.014879, 0.019027, 0.030272, 0.060502, 0.14133, 0.35648", \
                        "0.015941, 0.017240, 0.021002, 0.031728, 0.061376, 0.14172, 0.35665");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00027022, -0.0013099, -0.0055395, -0.016851, -0.047073, -0.12779, -0.34336", \
                        "0.00013118, -0.0014374, -0.0056489, -0.016942, -0.047154, -0.12787, -0.34343", \
                        "-0.000039907, -0.0015949, -0.0057777, -0.017036, -0.047220, -0.12792, -0.34348", \
                        "-0.00018619, -0.0017415, -0.0059131, -0.017136, -0.047282, -0.12796, -0.34351", \
                        "-0.000085382, -0.0016814, -0.0059140, -0.017177, -0.047319, -0.12798, -0.34352", \
                        "0.00082705, -0.00085281, -0.0052617, -0.016783, -0.047132, -0.12789, -0.34348", \
                        "0.0038469, 0.0020395, -0.0026599, -0.014758, -0.045871, -0.12722, -0.34313");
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
                    values ("0.066390, 0.079666, 0.11416, 0.20403, 0.44107, 1.0724, 2.7572", \
                        "0.070365, 0.083489, 0.11811, 0.20839, 0.44603, 1.0777, 2.7626", \
                        "0.080935, 0.093977, 0.12818, 0.21838, 0.45660, 1.0888, 2.7740", \
                        "0.10482, 0.11796, 0.15198, 0.24173, 0.47987, 1.1126, 2.7985", \
                        "0.14650, 0.16388, 0.20443, 0.29681, 0.53479, 1.1677, 2.8543", \
                        "0.22001, 0.24439, 0.29977, 0.41548, 0.66332, 1.2965, 2.9833", \
                        "0.36702, 0.39903, 0.47352, 0.63172, 0.94222, 1.5959, 3.2830");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014918, 0.017457, 0.023852, 0.039954, 0.081712, 0.19232, 0.48693", \
                        "0.019479, 0.021845, 0.028058, 0.044109, 0.085876, 0.19650, 0.49115", \
                        "0.026355, 0.029873, 0.037704, 0.054055, 0.095714, 0.20630, 0.50091", \
                        "0.033005, 0.038316, 0.050141, 0.073973, 0.11881, 0.22908, 0.52356", \
                        "0.034293, 0.042215, 0.060127, 0.096476, 0.16320, 0.28225, 0.57601", \
                        "0.015816, 0.027614, 0.054664, 0.10994, 0.21193, 0.38767, 0.69816", \
                        "-0.059184, -0.041219, -0.00043740, 0.083192, 0.23829, 0.50689, 0.95475");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060033, 0.077610, 0.12444, 0.24931, 0.58175, 1.4699, 3.8412", \
                        "0.059986, 0.077563, 0.12450, 0.24923, 0.58177, 1.4698, 3.8412", \
                        "0.059975, 0.077588, 0.12445, 0.24906, 0.58187, 1.4697, 3.8412", \
                        "0.065037, 0.081043, 0.12526, 0.24906, 0.58184, 1.4698, 3.8412", \
                        "0.086506, 0.10167, 0.14055, 0.25417, 0.58181, 1.4699, 3.8411", \
                        "0.12795, 0.14553, 0.18881, 0.29430, 0.59359, 1.4699, 3.8412", \
                        "0.19498, 0.21719, 0.27290, 0.39915, 0.68471, 1.4907, 3.8412");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012194, 0.015273, 0.023236, 0.044177, 0.10010, 0.24955, 0.64799", \
                        "0.013602, 0.016150, 0.023358, 0.044136, 0.10014, 0.24953, 0.64777", \
                        "0.020282, 0.022812, 0.028681, 0.046117, 0.10017, 0.24956, 0.64803", \
                        "0.032086, 0.035711, 0.043995, 0.061368, 0.10594, 0.24966, 0.64801", \
                        "0.052394, 0.057970, 0.070243, 0.095177, 0.14244, 0.26176, 0.64800", \
                        "0.088200, 0.096789, 0.11536, 0.15282, 0.22107, 0.34444, 0.66891", \
                        "0.15461, 0.16803, 0.19625, 0.25238, 0.35449, 0.53230, 0.84765");
                }
            }
        }
    }
}
