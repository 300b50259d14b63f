/* gatelabs standard cells at tt_027C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_027C_1v80_vddl1v00") {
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
    operating_conditions ("tt_027C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v00";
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
        cell_leakage_power : 0.021984;
        leakage_power () {
            value : 0.021196;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.021195;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.022201;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.023346;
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
            capacitance : 0.0043687;
            rise_capacitance : 0.0043728;
            fall_capacitance : 0.0043646;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021669;
            rise_capacitance : 0.0021628;
            fall_capacitance : 0.0021710;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057873;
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
                    values ("0.26900, 0.29000, 0.33298, 0.44015, 0.72635, 1.4877, 3.5154", \
                        "0.27640, 0.29740, 0.34038, 0.44753, 0.73377, 1.4951, 3.5228", \
                        "0.29445, 0.31542, 0.35836, 0.46553, 0.75175, 1.5131, 3.5408", \
                        "0.33890, 0.35989, 0.40284, 0.50997, 0.79604, 1.5573, 3.5852", \
                        "0.44810, 0.46909, 0.51198, 0.61888, 0.90462, 1.6658, 3.6940", \
                        "0.72162, 0.74224, 0.78488, 0.89129, 1.1763, 1.9373, 3.9659", \
                        "1.3754, 1.3960, 1.4382, 1.5441, 1.8281, 2.5881, 4.6167");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.2954, 1.3031, 1.3193, 1.3512, 1.4140, 1.5554, 1.9209", \
                        "1.2985, 1.3061, 1.3224, 1.3543, 1.4172, 1.5586, 1.9242", \
                        "1.3089, 1.3166, 1.3329, 1.3648, 1.4277, 1.5692, 1.9349", \
                        "1.3432, 1.3509, 1.3669, 1.3988, 1.4613, 1.6030, 1.9688", \
                        "1.4401, 1.4478, 1.4640, 1.4956, 1.5581, 1.6992, 2.0649", \
                        "1.6819, 1.6895, 1.7057, 1.7374, 1.8001, 1.9414, 2.3066", \
                        "2.2556, 2.2633, 2.2794, 2.3112, 2.3741, 2.5158, 2.8809");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10612, 0.11730, 0.15453, 0.28781, 0.67706, 1.7207, 4.5079", \
                        "0.10605, 0.11714, 0.15438, 0.28782, 0.67699, 1.7207, 4.5078", \
                        "0.10599, 0.11710, 0.15424, 0.28777, 0.67708, 1.7207, 4.5079", \
                        "0.10584, 0.11703, 0.15442, 0.28784, 0.67707, 1.7206, 4.5079", \
                        "0.10518, 0.11662, 0.15409, 0.28782, 0.67700, 1.7206, 4.5079", \
                        "0.10468, 0.11620, 0.15410, 0.28799, 0.67717, 1.7208, 4.5079", \
                        "0.10387, 0.11564, 0.15409, 0.28803, 0.67727, 1.7208, 4.5079");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033451, 0.038110, 0.048807, 0.073720, 0.13530, 0.30525, 0.78111", \
                        "0.033481, 0.038146, 0.048829, 0.073722, 0.13530, 0.30528, 0.78112", \
                        "0.033475, 0.038126, 0.048874, 0.073703, 0.13531, 0.30529, 0.78116", \
                        "0.033501, 0.038129, 0.048833, 0.073741, 0.13531, 0.30528, 0.78126", \
                        "0.033495, 0.038145, 0.048889, 0.073721, 0.13532, 0.30528, 0.78125", \
                        "0.033513, 0.038098, 0.048890, 0.073764, 0.13533, 0.30526, 0.78121", \
                        "0.033445, 0.038161, 0.048852, 0.073773, 0.13534, 0.30528, 0.78124");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043165, 0.044411, 0.047923, 0.057583, 0.083564, 0.15254, 0.33441", \
                        "0.043047, 0.044275, 0.047785, 0.057452, 0.083450, 0.15242, 0.33434", \
                        "0.042935, 0.044173, 0.047693, 0.057356, 0.083344, 0.15231, 0.33422", \
                        "0.043226, 0.044458, 0.047976, 0.057650, 0.083621, 0.15259, 0.33454", \
                        "0.044920, 0.046164, 0.049685, 0.059332, 0.085280, 0.15425, 0.33625", \
                        "0.052283, 0.053532, 0.057037, 0.066626, 0.092513, 0.16150, 0.34359", \
                        "0.073226, 0.074475, 0.077965, 0.087517, 0.11329, 0.18217, 0.36434");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072298, 0.071060, 0.067680, 0.058400, 0.032948, -0.035773, -0.21947", \
                        "0.071745, 0.070496, 0.067143, 0.057869, 0.032402, -0.036295, -0.21999", \
                        "0.070819, 0.069572, 0.066203, 0.056929, 0.031490, -0.037226, -0.22090", \
                        "0.069630, 0.068381, 0.065014, 0.055709, 0.030241, -0.038448, -0.22214", \
                        "0.068514, 0.067269, 0.063879, 0.054575, 0.029108, -0.039617, -0.22327", \
                        "0.067589, 0.066335, 0.062944, 0.053644, 0.028174, -0.040497, -0.22416", \
                        "0.066813, 0.065560, 0.062166, 0.052861, 0.027408, -0.041227, -0.22489");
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
                    values ("0.26900, 0.29000, 0.33298, 0.44015, 0.72635, 1.4877, 3.5154", \
                        "0.27640, 0.29740, 0.34038, 0.44753, 0.73377, 1.4951, 3.5228", \
                        "0.29445, 0.31542, 0.35836, 0.46553, 0.75175, 1.5131, 3.5408", \
                        "0.33890, 0.35989, 0.40284, 0.50997, 0.79604, 1.5573, 3.5852", \
                        "0.44810, 0.46909, 0.51198, 0.61888, 0.90462, 1.6658, 3.6940", \
                        "0.72162, 0.74224, 0.78488, 0.89129, 1.1763, 1.9373, 3.9659", \
                        "1.3754, 1.3960, 1.4382, 1.5441, 1.8281, 2.5881, 4.6167");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.2954, 1.3031, 1.3193, 1.3512, 1.4140, 1.5554, 1.9209", \
                        "1.2985, 1.3061, 1.3224, 1.3543, 1.4172, 1.5586, 1.9242", \
                        "1.3089, 1.3166, 1.3329, 1.3648, 1.4277, 1.5692, 1.9349", \
                        "1.3432, 1.3509, 1.3669, 1.3988, 1.4613, 1.6030, 1.9688", \
                        "1.4401, 1.4478, 1.4640, 1.4956, 1.5581, 1.6992, 2.0649", \
                        "1.6819, 1.6895, 1.7057, 1.7374, 1.8001, 1.9414, 2.3066", \
                        "2.2556, 2.2633, 2.2794, 2.3112, 2.3741, 2.5158, 2.8809");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10612, 0.11730, 0.15453, 0.28781, 0.67706, 1.7207, 4.5079", \
                        "0.10605, 0.11714, 0.15438, 0.28782, 0.67699, 1.7207, 4.5078", \
                        "0.10599, 0.11710, 0.15424, 0.28777, 0.67708, 1.7207, 4.5079", \
                        "0.10584, 0.11703, 0.15442, 0.28784, 0.67707, 1.7206, 4.5079", \
                        "0.10518, 0.11662, 0.15409, 0.28782, 0.67700, 1.7206, 4.5079", \
                        "0.10468, 0.11620, 0.15410, 0.28799, 0.67717, 1.7208, 4.5079", \
                        "0.10387, 0.11564, 0.15409, 0.28803, 0.67727, 1.7208, 4.5079");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033451, 0.038110, 0.048807, 0.073720, 0.13530, 0.30525, 0.78111", \
                        "0.033481, 0.038146, 0.048829, 0.073722, 0.13530, 0.30528, 0.78112", \
                        "0.033475, 0.038126, 0.048874, 0.073703, 0.13531, 0.30529, 0.78116", \
                        "0.033501, 0.038129, 0.048833, 0.073741, 0.13531, 0.30528, 0.78126", \
                        "0.033495, 0.038145, 0.048889, 0.073721, 0.13532, 0.30528, 0.78125", \
                        "0.033513, 0.038098, 0.048890, 0.073764, 0.13533, 0.30526, 0.78121", \
                        "0.033445, 0.038161, 0.048852, 0.073773, 0.13534, 0.30528, 0.78124");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.075268, 0.091044, 0.13224, 0.23985, 0.52473, 1.2838, 3.3102", \
                        "0.079552, 0.095383, 0.13673, 0.24488, 0.53035, 1.2898, 3.3163", \
                        "0.091694, 0.10721, 0.14827, 0.25656, 0.54272, 1.3028, 3.3296", \
                        "0.11829, 0.13372, 0.17448, 0.28232, 0.56857, 1.3294, 3.3567", \
                        "0.16845, 0.18787, 0.23365, 0.34177, 0.62770, 1.3888, 3.4169", \
                        "0.25235, 0.28102, 0.34387, 0.47503, 0.76543, 1.5265, 3.5552", \
                        "0.39419, 0.43784, 0.53334, 0.72015, 1.0750, 1.8460, 3.8752");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017244, 0.020356, 0.028206, 0.048106, 0.099870, 0.23700, 0.60250", \
                        "0.022246, 0.025261, 0.033041, 0.052930, 0.10470, 0.24184, 0.60727", \
                        "0.032312, 0.036155, 0.044629, 0.064322, 0.11607, 0.25319, 0.61860", \
                        "0.045397, 0.051395, 0.064509, 0.090336, 0.14257, 0.27957, 0.64498", \
                        "0.059065, 0.068407, 0.089162, 0.12971, 0.20195, 0.34082, 0.70583", \
                        "0.064212, 0.078948, 0.11184, 0.17640, 0.29018, 0.47978, 0.84706", \
                        "0.034373, 0.057711, 0.10987, 0.21286, 0.39411, 0.69248, 1.1733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063706, 0.084388, 0.13934, 0.28603, 0.67695, 1.7206, 4.5077", \
                        "0.063770, 0.084390, 0.13941, 0.28608, 0.67696, 1.7207, 4.5079", \
                        "0.063746, 0.084440, 0.13946, 0.28599, 0.67699, 1.7207, 4.5078", \
                        "0.066271, 0.085673, 0.13947, 0.28592, 0.67699, 1.7207, 4.5078", \
                        "0.084788, 0.10282, 0.15016, 0.28774, 0.67702, 1.7208, 4.5078", \
                        "0.12787, 0.14828, 0.19774, 0.32028, 0.68218, 1.7208, 4.5079", \
                        "0.21008, 0.23613, 0.29752, 0.43441, 0.75860, 1.7288, 4.5079");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013504, 0.017151, 0.026667, 0.051818, 0.11910, 0.29911, 0.77991", \
                        "0.013800, 0.017181, 0.026516, 0.051793, 0.11910, 0.29914, 0.77998", \
                        "0.019391, 0.022097, 0.029393, 0.052217, 0.11907, 0.29912, 0.77998", \
                        "0.031110, 0.035204, 0.044132, 0.062911, 0.12101, 0.29911, 0.77991", \
                        "0.052044, 0.058280, 0.071777, 0.098255, 0.14825, 0.30293, 0.77989", \
                        "0.089018, 0.099433, 0.12064, 0.16100, 0.23174, 0.36244, 0.78507", \
                        "0.15595, 0.17227, 0.20710, 0.27056, 0.37893, 0.56095, 0.90628");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010366, 0.011786, 0.015507, 0.025260, 0.051090, 0.11985, 0.30182", \
                        "0.010191, 0.011590, 0.015340, 0.025145, 0.051033, 0.11983, 0.30189", \
                        "0.010043, 0.011443, 0.015182, 0.024971, 0.050915, 0.11978, 0.30176", \
                        "0.0099498, 0.011343, 0.015017, 0.024786, 0.050750, 0.11968, 0.30179", \
                        "0.0098920, 0.011265, 0.014927, 0.024650, 0.050559, 0.11952, 0.30176", \
                        "0.0099061, 0.011269, 0.014901, 0.024583, 0.050438, 0.11935, 0.30176", \
                        "0.010543, 0.011821, 0.015321, 0.024848, 0.050536, 0.11931, 0.30190");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00056748, -0.00077514, -0.0043787, -0.014032, -0.039782, -0.10854, -0.29222", \
                        "0.00045603, -0.00087594, -0.0044747, -0.014102, -0.039847, -0.10860, -0.29229", \
                        "0.00030880, -0.0010165, -0.0045872, -0.014180, -0.039901, -0.10866, -0.29228", \
                        "0.00015163, -0.0011708, -0.0047129, -0.014271, -0.039953, -0.10869, -0.29237", \
                        "0.000080500, -0.0012521, -0.0048163, -0.014368, -0.040021, -0.10873, -0.29237", \
                        "0.00035564, -0.0010204, -0.0046663, -0.014320, -0.040025, -0.10874, -0.29238", \
                        "0.0015181, 0.000071796, -0.0037270, -0.013648, -0.039655, -0.10856, -0.29229");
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
                    values ("0.075268, 0.091044, 0.13224, 0.23985, 0.52473, 1.2838, 3.3102", \
                        "0.079552, 0.095383, 0.13673, 0.24488, 0.53035, 1.2898, 3.3163", \
                        "0.091694, 0.10721, 0.14827, 0.25656, 0.54272, 1.3028, 3.3296", \
                        "0.11829, 0.13372, 0.17448, 0.28232, 0.56857, 1.3294, 3.3567", \
                        "0.16845, 0.18787, 0.23365, 0.34177, 0.62770, 1.3888, 3.4169", \
                        "0.25235, 0.28102, 0.34387, 0.47503, 0.76543, 1.5265, 3.5552", \
                        "0.39419, 0.43784, 0.53334, 0.72015, 1.0750, 1.8460, 3.8752");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017244, 0.020356, 0.028206, 0.048106, 0.099870, 0.23700, 0.60250", \
                        "0.022246, 0.025261, 0.033041, 0.052930, 0.10470, 0.24184, 0.60727", \
                        "0.032312, 0.036155, 0.044629, 0.064322, 0.11607, 0.25319, 0.61860", \
                        "0.045397, 0.051395, 0.064509, 0.090336, 0.14257, 0.27957, 0.64498", \
                        "0.059065, 0.068407, 0.089162, 0.12971, 0.20195, 0.34082, 0.70583", \
                        "0.064212, 0.078948, 0.11184, 0.17640, 0.29018, 0.47978, 0.84706", \
                        "0.034373, 0.057711, 0.10987, 0.21286, 0.39411, 0.69248, 1.1733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063706, 0.084388, 0.13934, 0.28603, 0.67695, 1.7206, 4.5077", \
                        "0.063770, 0.084390, 0.13941, 0.28608, 0.67696, 1.7207, 4.5079", \
                        "0.063746, 0.084440, 0.13946, 0.28599, 0.67699, 1.7207, 4.5078", \
                        "0.066271, 0.085673, 0.13947, 0.28592, 0.67699, 1.7207, 4.5078", \
                        "0.084788, 0.10282, 0.15016, 0.28774, 0.67702, 1.7208, 4.5078", \
                        "0.12787, 0.14828, 0.19774, 0.32028, 0.68218, 1.7208, 4.5079", \
                        "0.21008, 0.23613, 0.29752, 0.43441, 0.75860, 1.7288, 4.5079");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013504, 0.017151, 0.026667, 0.051818, 0.11910, 0.29911, 0.77991", \
                        "0.013800, 0.017181, 0.026516, 0.051793, 0.11910, 0.29914, 0.77998", \
                        "0.019391, 0.022097, 0.029393, 0.052217, 0.11907, 0.29912, 0.77998", \
                        "0.031110, 0.035204, 0.044132, 0.062911, 0.12101, 0.29911, 0.77991", \
                        "0.052044, 0.058280, 0.071777, 0.098255, 0.14825, 0.30293, 0.77989", \
                        "0.089018, 0.099433, 0.12064, 0.16100, 0.23174, 0.36244, 0.78507", \
                        "0.15595, 0.17227, 0.20710, 0.27056, 0.37893, 0.56095, 0.90628");
                }
            }
        }
    }
}
