/* gatelabs standard cells at tt_027C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_027C_1v80_vddl1v40") {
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.023018;
        leakage_power () {
            value : 0.022225;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.022223;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.023240;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.024386;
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
            capacitance : 0.0046212;
            rise_capacitance : 0.0046212;
            fall_capacitance : 0.0046212;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022817;
            rise_capacitance : 0.0022771;
            fall_capacitance : 0.0022862;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.053320;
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
                    values ("0.10344, 0.12041, 0.16419, 0.27784, 0.57633, 1.3702, 3.4889", \
                        "0.10966, 0.12664, 0.17037, 0.28413, 0.58267, 1.3766, 3.4953", \
                        "0.12427, 0.14106, 0.18468, 0.29856, 0.59749, 1.3917, 3.5104", \
                        "0.15800, 0.17465, 0.21802, 0.33201, 0.63153, 1.4263, 3.5453", \
                        "0.22804, 0.24457, 0.28758, 0.40121, 0.70093, 1.4963, 3.6159", \
                        "0.36946, 0.38584, 0.42845, 0.54155, 0.84090, 1.6367, 3.7570", \
                        "0.66141, 0.67818, 0.72029, 0.83228, 1.1308, 1.9262, 4.0469");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30905, 0.31654, 0.33281, 0.36560, 0.43284, 0.58846, 0.99247", \
                        "0.31225, 0.31974, 0.33602, 0.36882, 0.43608, 0.59173, 0.99569", \
                        "0.32478, 0.33226, 0.34850, 0.38128, 0.44855, 0.60421, 1.0081", \
                        "0.36062, 0.36807, 0.38430, 0.41704, 0.48430, 0.63994, 1.0439", \
                        "0.44950, 0.45694, 0.47313, 0.50585, 0.57310, 0.72872, 1.1327", \
                        "0.63970, 0.64715, 0.66332, 0.69605, 0.76329, 0.91884, 1.3228", \
                        "0.98926, 0.99675, 1.0130, 1.0458, 1.1133, 1.2692, 1.6731");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077124, 0.098504, 0.15601, 0.30977, 0.71994, 1.8156, 4.7415", \
                        "0.077147, 0.098399, 0.15599, 0.30969, 0.71996, 1.8156, 4.7415", \
                        "0.077127, 0.098482, 0.15597, 0.30965, 0.71996, 1.8156, 4.7414", \
                        "0.077147, 0.098500, 0.15601, 0.30962, 0.71996, 1.8155, 4.7415", \
                        "0.078269, 0.099327, 0.15623, 0.30988, 0.71999, 1.8156, 4.7416", \
                        "0.082169, 0.10171, 0.15742, 0.31006, 0.72001, 1.8155, 4.7416", \
                        "0.091507, 0.10819, 0.15946, 0.31032, 0.72053, 1.8157, 4.7417");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036447, 0.041270, 0.052868, 0.080782, 0.15148, 0.34610, 0.88594", \
                        "0.036501, 0.041283, 0.052878, 0.080762, 0.15149, 0.34602, 0.88624", \
                        "0.036454, 0.041322, 0.052917, 0.080802, 0.15146, 0.34607, 0.88621", \
                        "0.036445, 0.041329, 0.052893, 0.080814, 0.15147, 0.34601, 0.88623", \
                        "0.036407, 0.041312, 0.052894, 0.080812, 0.15147, 0.34595, 0.88605", \
                        "0.036397, 0.041315, 0.052920, 0.080860, 0.15146, 0.34601, 0.88578", \
                        "0.036592, 0.041475, 0.053138, 0.081062, 0.15188, 0.34661, 0.88617");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024803, 0.026252, 0.030024, 0.039830, 0.065696, 0.13441, 0.31535", \
                        "0.024768, 0.026213, 0.029982, 0.039798, 0.065671, 0.13439, 0.31533", \
                        "0.024930, 0.026361, 0.030118, 0.039950, 0.065854, 0.13460, 0.31556", \
                        "0.025973, 0.027390, 0.031129, 0.040965, 0.066927, 0.13573, 0.31674", \
                        "0.029169, 0.030570, 0.034271, 0.044073, 0.070058, 0.13894, 0.32008", \
                        "0.036620, 0.037977, 0.041618, 0.051364, 0.077319, 0.14626, 0.32767", \
                        "0.052409, 0.053743, 0.057337, 0.066992, 0.092850, 0.16180, 0.34370");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037025, 0.035781, 0.032396, 0.023031, -0.0025608, -0.071293, -0.25498", \
                        "0.036340, 0.035091, 0.031705, 0.022337, -0.0032454, -0.071978, -0.25566", \
                        "0.035594, 0.034348, 0.030954, 0.021579, -0.0040069, -0.072730, -0.25641", \
                        "0.035008, 0.033756, 0.030358, 0.020976, -0.0046150, -0.073335, -0.25701", \
                        "0.034655, 0.033405, 0.029997, 0.020608, -0.0049801, -0.073703, -0.25737", \
                        "0.035715, 0.034466, 0.031050, 0.021663, -0.0039165, -0.072641, -0.25632", \
                        "0.038270, 0.037015, 0.033597, 0.024206, -0.0013647, -0.070079, -0.25374");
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
                    values ("0.10344, 0.12041, 0.16419, 0.27784, 0.57633, 1.3702, 3.4889", \
                        "0.10966, 0.12664, 0.17037, 0.28413, 0.58267, 1.3766, 3.4953", \
                        "0.12427, 0.14106, 0.18468, 0.29856, 0.59749, 1.3917, 3.5104", \
                        "0.15800, 0.17465, 0.21802, 0.33201, 0.63153, 1.4263, 3.5453", \
                        "0.22804, 0.24457, 0.28758, 0.40121, 0.70093, 1.4963, 3.6159", \
                        "0.36946, 0.38584, 0.42845, 0.54155, 0.84090, 1.6367, 3.7570", \
                        "0.66141, 0.67818, 0.72029, 0.83228, 1.1308, 1.9262, 4.0469");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30905, 0.31654, 0.33281, 0.36560, 0.43284, 0.58846, 0.99247", \
                        "0.31225, 0.31974, 0.33602, 0.36882, 0.43608, 0.59173, 0.99569", \
                        "0.32478, 0.33226, 0.34850, 0.38128, 0.44855, 0.60421, 1.0081", \
                        "0.36062, 0.36807, 0.38430, 0.41704, 0.48430, 0.63994, 1.0439", \
                        "0.44950, 0.45694, 0.47313, 0.50585, 0.57310, 0.72872, 1.1327", \
                        "0.63970, 0.64715, 0.66332, 0.69605, 0.76329, 0.91884, 1.3228", \
                        "0.98926, 0.99675, 1.0130, 1.0458, 1.1133, 1.2692, 1.6731");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077124, 0.098504, 0.15601, 0.30977, 0.71994, 1.8156, 4.7415", \
                        "0.077147, 0.098399, 0.15599, 0.30969, 0.71996, 1.8156, 4.7415", \
                        "0.077127, 0.098482, 0.15597, 0.30965, 0.71996, 1.8156, 4.7414", \
                        "0.077147, 0.098500, 0.15601, 0.30962, 0.71996, 1.8155, 4.7415", \
                        "0.078269, 0.099327, 0.15623, 0.30988, 0.71999, 1.8156, 4.7416", \
                        "0.082169, 0.10171, 0.15742, 0.31006, 0.72001, 1.8155, 4.7416", \
                        "0.091507, 0.10819, 0.15946, 0.31032, 0.72053, 1.8157, 4.7417");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036447, 0.041270, 0.052868, 0.080782, 0.15148, 0.34610, 0.88594", \
                        "0.036501, 0.041283, 0.052878, 0.080762, 0.15149, 0.34602, 0.88624", \
                        "0.036454, 0.041322, 0.052917, 0.080802, 0.15146, 0.34607, 0.88621", \
                        "0.036445, 0.041329, 0.052893, 0.080814, 0.15147, 0.34601, 0.88623", \
                        "0.036407, 0.041312, 0.052894, 0.080812, 0.15147, 0.34595, 0.88605", \
                        "0.036397, 0.041315, 0.052920, 0.080860, 0.15146, 0.34601, 0.88578", \
                        "0.036592, 0.041475, 0.053138, 0.081062, 0.15188, 0.34661, 0.88617");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.085623, 0.10216, 0.14525, 0.25782, 0.55568, 1.3494, 3.4679", \
                        "0.089679, 0.10634, 0.14965, 0.26290, 0.56132, 1.3553, 3.4740", \
                        "0.10156, 0.11794, 0.16113, 0.27463, 0.57378, 1.3683, 3.4873", \
                        "0.12818, 0.14440, 0.18712, 0.30028, 0.59978, 1.3951, 3.5146", \
                        "0.18061, 0.20013, 0.24658, 0.35944, 0.65861, 1.4544, 3.5747", \
                        "0.26932, 0.29725, 0.35992, 0.49355, 0.79566, 1.5916, 3.7126", \
                        "0.42014, 0.46213, 0.55593, 0.74321, 1.1063, 1.9098, 4.0313");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020424, 0.023878, 0.032594, 0.054705, 0.11224, 0.26468, 0.67043", \
                        "0.025312, 0.028701, 0.037379, 0.059500, 0.11707, 0.26949, 0.67530", \
                        "0.036226, 0.040145, 0.048875, 0.070843, 0.12843, 0.28085, 0.68657", \
                        "0.051350, 0.057342, 0.070695, 0.097375, 0.15484, 0.30716, 0.71291", \
                        "0.068390, 0.077657, 0.098583, 0.14018, 0.21538, 0.36802, 0.77343", \
                        "0.078585, 0.093212, 0.12610, 0.19188, 0.30978, 0.50823, 0.91355", \
                        "0.056294, 0.079218, 0.13112, 0.23545, 0.42237, 0.73347, 1.2389");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076173, 0.097900, 0.15577, 0.30963, 0.71992, 1.8156, 4.7415", \
                        "0.076111, 0.097770, 0.15580, 0.30953, 0.71981, 1.8155, 4.7414", \
                        "0.076109, 0.097802, 0.15575, 0.30950, 0.71993, 1.8156, 4.7416", \
                        "0.077826, 0.098340, 0.15571, 0.30940, 0.71983, 1.8156, 4.7415", \
                        "0.096734, 0.11452, 0.16498, 0.31076, 0.71980, 1.8156, 4.7415", \
                        "0.14119, 0.16170, 0.21214, 0.34098, 0.72383, 1.8155, 4.7415", \
                        "0.22723, 0.25331, 0.31496, 0.45521, 0.79625, 1.8218, 4.7416");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017329, 0.021447, 0.032267, 0.061076, 0.13817, 0.34369, 0.89075", \
                        "0.017260, 0.021183, 0.032122, 0.061110, 0.13820, 0.34371, 0.89105", \
                        "0.022388, 0.025333, 0.034285, 0.061236, 0.13824, 0.34373, 0.89058", \
                        "0.035380, 0.039452, 0.048839, 0.070427, 0.13945, 0.34359, 0.89097", \
                        "0.058621, 0.064767, 0.078497, 0.10633, 0.16332, 0.34571, 0.89060", \
                        "0.099723, 0.10971, 0.13081, 0.17185, 0.24775, 0.39845, 0.89306", \
                        "0.17256, 0.18876, 0.22271, 0.28717, 0.40027, 0.59601, 1.0002");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011603, 0.013024, 0.016733, 0.026464, 0.052277, 0.12098, 0.30193", \
                        "0.011416, 0.012840, 0.016576, 0.026365, 0.052228, 0.12096, 0.30193", \
                        "0.011260, 0.012666, 0.016384, 0.026202, 0.052133, 0.12091, 0.30193", \
                        "0.011157, 0.012545, 0.016228, 0.026010, 0.051975, 0.12083, 0.30193", \
                        "0.011087, 0.012462, 0.016121, 0.025856, 0.051782, 0.12069, 0.30195", \
                        "0.011086, 0.012450, 0.016086, 0.025773, 0.051638, 0.12052, 0.30203", \
                        "0.011708, 0.012992, 0.016488, 0.026016, 0.051719, 0.12048, 0.30232");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00059621, -0.00075173, -0.0043576, -0.013996, -0.039746, -0.10852, -0.29219", \
                        "0.00049038, -0.00084981, -0.0044436, -0.014071, -0.039814, -0.10858, -0.29226", \
                        "0.00034780, -0.00097932, -0.0045491, -0.014149, -0.039872, -0.10863, -0.29230", \
                        "0.00018856, -0.0011333, -0.0046808, -0.014242, -0.039929, -0.10867, -0.29233", \
                        "0.00010111, -0.0012313, -0.0047900, -0.014341, -0.039990, -0.10870, -0.29235", \
                        "0.00034575, -0.0010274, -0.0046642, -0.014307, -0.040005, -0.10871, -0.29235", \
                        "0.0014459, 0.0000074168, -0.0037779, -0.013677, -0.039660, -0.10855, -0.29227");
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
                    values ("0.085623, 0.10216, 0.14525, 0.25782, 0.55568, 1.3494, 3.4679", \
                        "0.089679, 0.10634, 0.14965, 0.26290, 0.56132, 1.3553, 3.4740", \
                        "0.10156, 0.11794, 0.16113, 0.27463, 0.57378, 1.3683, 3.4873", \
                        "0.12818, 0.14440, 0.18712, 0.30028, 0.59978, 1.3951, 3.5146", \
                        "0.18061, 0.20013, 0.24658, 0.35944, 0.65861, 1.4544, 3.5747", \
                        "0.26932, 0.29725, 0.35992, 0.49355, 0.79566, 1.5916, 3.7126", \
                        "0.42014, 0.46213, 0.55593, 0.74321, 1.1063, 1.9098, 4.0313");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020424, 0.023878, 0.032594, 0.054705, 0.11224, 0.26468, 0.67043", \
                        "0.025312, 0.028701, 0.037379, 0.059500, 0.11707, 0.26949, 0.67530", \
                        "0.036226, 0.040145, 0.048875, 0.070843, 0.12843, 0.28085, 0.68657", \
                        "0.051350, 0.057342, 0.070695, 0.097375, 0.15484, 0.30716, 0.71291", \
                        "0.068390, 0.077657, 0.098583, 0.14018, 0.21538, 0.36802, 0.77343", \
                        "0.078585, 0.093212, 0.12610, 0.19188, 0.30978, 0.50823, 0.91355", \
                        "0.056294, 0.079218, 0.13112, 0.23545, 0.42237, 0.73347, 1.2389");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076173, 0.097900, 0.15577, 0.30963, 0.71992, 1.8156, 4.7415", \
                        "0.076111, 0.097770, 0.15580, 0.30953, 0.71981, 1.8155, 4.7414", \
                        "0.076109, 0.097802, 0.15575, 0.30950, 0.71993, 1.8156, 4.7416", \
                        "0.077826, 0.098340, 0.15571, 0.30940, 0.71983, 1.8156, 4.7415", \
                        "0.096734, 0.11452, 0.16498, 0.31076, 0.71980, 1.8156, 4.7415", \
                        "0.14119, 0.16170, 0.21214, 0.34098, 0.72383, 1.8155, 4.7415", \
                        "0.22723, 0.25331, 0.31496, 0.45521, 0.79625, 1.8218, 4.7416");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017329, 0.021447, 0.032267, 0.061076, 0.13817, 0.34369, 0.89075", \
                        "0.017260, 0.021183, 0.032122, 0.061110, 0.13820, 0.34371, 0.89105", \
                        "0.022388, 0.025333, 0.034285, 0.061236, 0.13824, 0.34373, 0.89058", \
                        "0.035380, 0.039452, 0.048839, 0.070427, 0.13945, 0.34359, 0.89097", \
                        "0.058621, 0.064767, 0.078497, 0.10633, 0.16332, 0.34571, 0.89060", \
                        "0.099723, 0.10971, 0.13081, 0.17185, 0.24775, 0.39845, 0.89306", \
                        "0.17256, 0.18876, 0.22271, 0.28717, 0.40027, 0.59601, 1.0002");
                }
            }
        }
    }
}
