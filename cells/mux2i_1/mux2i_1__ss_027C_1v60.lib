/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ss_027C_1v60") {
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
    operating_conditions ("ss_027C_1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.011391;
        leakage_power () {
            value : 0.016571;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.017057;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.013466;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.0093172;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.0088311;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.013952;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0057258;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.0062119;
            when : "A0&A1&S";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A0") {
            direction : "input";
            capacitance : 0.0066239;
            rise_capacitance : 0.0066229;
            fall_capacitance : 0.0066249;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0063226;
            rise_capacitance : 0.0063215;
            fall_capacitance : 0.0063238;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0047404;
            rise_capacitance : 0.0047409;
            fall_capacitance : 0.0047398;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.053716;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10558, 0.12314, 0.16857, 0.28693, 0.59884, 1.4284, 3.6419", \
                        "0.10972, 0.12716, 0.17241, 0.29067, 0.60268, 1.4324, 3.6459", \
                        "0.12116, 0.13836, 0.18337, 0.30137, 0.61354, 1.4436, 3.6574", \
                        "0.15261, 0.16966, 0.21434, 0.33203, 0.64427, 1.4749, 3.6892", \
                        "0.23394, 0.25186, 0.29638, 0.41367, 0.72545, 1.5563, 3.7713", \
                        "0.39198, 0.42334, 0.48837, 0.61299, 0.92404, 1.7543, 3.9698", \
                        "0.67368, 0.72942, 0.84339, 1.0467, 1.3903, 2.2194, 4.4343");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.087154, 0.095851, 0.11431, 0.15247, 0.23659, 0.44671, 1.0050", \
                        "0.089045, 0.097831, 0.11638, 0.15460, 0.23873, 0.44891, 1.0071", \
                        "0.10148, 0.11045, 0.12922, 0.16759, 0.25177, 0.46193, 1.0202", \
                        "0.13870, 0.14798, 0.16724, 0.20605, 0.29040, 0.50063, 1.0589", \
                        "0.22218, 0.23346, 0.25491, 0.29535, 0.38041, 0.59070, 1.1489", \
                        "0.36748, 0.38792, 0.42295, 0.48012, 0.57704, 0.78829, 1.3461", \
                        "0.56840, 0.62549, 0.70418, 0.80349, 0.95146, 1.2154, 1.7750");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053142, 0.075190, 0.13496, 0.29532, 0.72393, 1.8684, 4.9244", \
                        "0.053232, 0.075204, 0.13495, 0.29536, 0.72394, 1.8684, 4.9245", \
                        "0.053133, 0.075301, 0.13499, 0.29531, 0.72394, 1.8683, 4.9245", \
                        "0.053024, 0.075323, 0.13497, 0.29547, 0.72389, 1.8684, 4.9245", \
                        "0.061478, 0.080653, 0.13607, 0.29537, 0.72391, 1.8684, 4.9245", \
                        "0.10704, 0.13053, 0.17813, 0.30875, 0.72397, 1.8683, 4.9246", \
                        "0.19579, 0.23312, 0.30646, 0.43558, 0.76361, 1.8685, 4.9246");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031591, 0.037870, 0.052881, 0.089155, 0.18506, 0.45493, 1.1904", \
                        "0.031753, 0.038018, 0.052931, 0.089178, 0.18510, 0.45493, 1.1907", \
                        "0.032261, 0.038360, 0.053163, 0.089194, 0.18506, 0.45489, 1.1905", \
                        "0.033866, 0.039738, 0.054056, 0.089642, 0.18518, 0.45499, 1.1903", \
                        "0.048553, 0.051121, 0.061419, 0.093053, 0.18631, 0.45510, 1.1906", \
                        "0.11068, 0.10434, 0.10507, 0.12745, 0.20328, 0.45710, 1.1906", \
                        "0.38128, 0.33945, 0.26474, 0.23249, 0.30258, 0.51956, 1.1949");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010755, 0.011891, 0.014870, 0.022635, 0.043098, 0.097458, 0.24098", \
                        "0.010754, 0.011891, 0.014857, 0.022614, 0.043082, 0.097454, 0.24099", \
                        "0.010744, 0.011866, 0.014807, 0.022545, 0.043027, 0.097426, 0.24099", \
                        "0.010689, 0.011800, 0.014721, 0.022434, 0.042920, 0.097361, 0.24098", \
                        "0.010633, 0.011737, 0.014645, 0.022333, 0.042789, 0.097254, 0.24096", \
                        "0.010591, 0.011686, 0.014583, 0.022258, 0.042683, 0.097122, 0.24096", \
                        "0.010566, 0.011651, 0.014539, 0.022207, 0.042610, 0.097015, 0.24101");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0063710, -0.0073668, -0.010146, -0.017726, -0.038054, -0.092396, -0.23753", \
                        "-0.0064170, -0.0074109, -0.010177, -0.017736, -0.038060, -0.092404, -0.23753", \
                        "-0.0065133, -0.0075011, -0.010242, -0.017770, -0.038072, -0.092406, -0.23754", \
                        "-0.0066210, -0.0076192, -0.010348, -0.017836, -0.038107, -0.092419, -0.23755", \
                        "-0.0066791, -0.0077059, -0.010463, -0.017936, -0.038166, -0.092444, -0.23756", \
                        "-0.0066684, -0.0077198, -0.010526, -0.018039, -0.038246, -0.092489, -0.23758", \
                        "-0.0065632, -0.0076444, -0.010500, -0.018083, -0.038331, -0.092555, -0.23761");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
                sdf_cond : "A1 == 1'b0 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10558, 0.12314, 0.16857, 0.28693, 0.59884, 1.4284, 3.6419", \
                        "0.10972, 0.12716, 0.17241, 0.29067, 0.60268, 1.4324, 3.6459", \
                        "0.12116, 0.13836, 0.18337, 0.30137, 0.61354, 1.4436, 3.6574", \
                        "0.15261, 0.16966, 0.21434, 0.33203, 0.64427, 1.4749, 3.6892", \
                        "0.23394, 0.25186, 0.29638, 0.41367, 0.72545, 1.5563, 3.7713", \
                        "0.39198, 0.42334, 0.48837, 0.61299, 0.92404, 1.7543, 3.9698", \
                        "0.67368, 0.72942, 0.84339, 1.0467, 1.3903, 2.2194, 4.4343");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.087152, 0.095843, 0.11430, 0.15246, 0.23657, 0.44670, 1.0050", \
                        "0.089039, 0.097825, 0.11638, 0.15460, 0.23872, 0.44890, 1.0071", \
                        "0.10148, 0.11044, 0.12922, 0.16758, 0.25177, 0.46193, 1.0202", \
                        "0.13870, 0.14798, 0.16724, 0.20605, 0.29040, 0.50063, 1.0589", \
                        "0.22218, 0.23346, 0.25491, 0.29535, 0.38041, 0.59070, 1.1489", \
                        "0.36748, 0.38792, 0.42295, 0.48012, 0.57704, 0.78829, 1.3461", \
                        "0.56840, 0.62549, 0.70418, 0.80349, 0.95146, 1.2154, 1.7750");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053141, 0.075189, 0.13496, 0.29532, 0.72392, 1.8684, 4.9244", \
                        "0.053232, 0.075204, 0.13494, 0.29536, 0.72394, 1.8684, 4.9245", \
                        "0.053130, 0.075301, 0.13499, 0.29531, 0.72394, 1.8683, 4.9245", \
                        "0.053022, 0.075322, 0.13497, 0.29547, 0.72389, 1.8684, 4.9245", \
                        "0.061476, 0.080652, 0.13607, 0.29537, 0.72391, 1.8684, 4.9245", \
                        "0.10703, 0.13053, 0.17813, 0.30875, 0.72397, 1.8683, 4.9246", \
                        "0.19579, 0.23312, 0.30646, 0.43557, 0.76361, 1.8685, 4.9246");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031591, 0.037870, 0.052881, 0.089155, 0.18505, 0.45493, 1.1904", \
                        "0.031753, 0.038018, 0.052931, 0.089177, 0.18510, 0.45493, 1.1907", \
                        "0.032261, 0.038360, 0.053158, 0.089194, 0.18506, 0.45489, 1.1905", \
                        "0.033865, 0.039738, 0.054056, 0.089642, 0.18518, 0.45499, 1.1903", \
                        "0.048553, 0.051121, 0.061419, 0.093053, 0.18631, 0.45509, 1.1906", \
                        "0.11068, 0.10434, 0.10507, 0.12745, 0.20328, 0.45710, 1.1906", \
                        "0.38128, 0.33945, 0.26474, 0.23249, 0.30258, 0.51956, 1.1949");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!S";
                sdf_cond : "A1 == 1'b1 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10557, 0.12313, 0.16856, 0.28691, 0.59882, 1.4284, 3.6419", \
                        "0.10970, 0.12715, 0.17240, 0.29066, 0.60267, 1.4324, 3.6459", \
                        "0.12116, 0.13835, 0.18336, 0.30136, 0.61354, 1.4436, 3.6574", \
                        "0.15261, 0.16966, 0.21434, 0.33203, 0.64426, 1.4749, 3.6892", \
                        "0.23393, 0.25186, 0.29638, 0.41367, 0.72545, 1.5563, 3.7713", \
                        "0.39198, 0.42334, 0.48837, 0.61299, 0.92404, 1.7543, 3.9698", \
                        "0.67368, 0.72942, 0.84339, 1.0467, 1.3903, 2.2194, 4.4343");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.087154, 0.095851, 0.11431, 0.15247, 0.23659, 0.44671, 1.0050", \
                        "0.089045, 0.097831, 0.11638, 0.15460, 0.23873, 0.44891, 1.0071", \
                        "0.10148, 0.11045, 0.12922, 0.16759, 0.25177, 0.46193, 1.0202", \
                        "0.13870, 0.14798, 0.16724, 0.20605, 0.29040, 0.50063, 1.0589", \
                        "0.22218, 0.23346, 0.25491, 0.29535, 0.38041, 0.59070, 1.1489", \
                        "0.36748, 0.38792, 0.42295, 0.48012, 0.57704, 0.78829, 1.3461", \
                        "0.56840, 0.62549, 0.70418, 0.80349, 0.95146, 1.2154, 1.7750");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053142, 0.075190, 0.13496, 0.29532, 0.72393, 1.8684, 4.9244", \
                        "0.053232, 0.075198, 0.13495, 0.29536, 0.72394, 1.8684, 4.9245", \
                        "0.053133, 0.075301, 0.13498, 0.29531, 0.72394, 1.8683, 4.9245", \
                        "0.053024, 0.075323, 0.13497, 0.29547, 0.72389, 1.8684, 4.9245", \
                        "0.061478, 0.080653, 0.13607, 0.29537, 0.72391, 1.8684, 4.9245", \
                        "0.10704, 0.13053, 0.17813, 0.30875, 0.72397, 1.8683, 4.9246", \
                        "0.19579, 0.23312, 0.30646, 0.43558, 0.76361, 1.8685, 4.9246");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031591, 0.037867, 0.052881, 0.089155, 0.18506, 0.45493, 1.1904", \
                        "0.031753, 0.038018, 0.052931, 0.089178, 0.18507, 0.45493, 1.1906", \
                        "0.032257, 0.038360, 0.053163, 0.089191, 0.18506, 0.45489, 1.1905", \
                        "0.033866, 0.039738, 0.054056, 0.089642, 0.18518, 0.45499, 1.1903", \
                        "0.048553, 0.051121, 0.061419, 0.093052, 0.18631, 0.45510, 1.1906", \
                        "0.11068, 0.10434, 0.10507, 0.12745, 0.20328, 0.45710, 1.1906", \
                        "0.38128, 0.33945, 0.26474, 0.23249, 0.30258, 0.51956, 1.1949");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093686, 0.11130, 0.15670, 0.27472, 0.58627, 1.4156, 3.6290", \
                        "0.098823, 0.11624, 0.16152, 0.27948, 0.59121, 1.4208, 3.6343", \
                        "0.11188, 0.12912, 0.17405, 0.29200, 0.60406, 1.4340, 3.6478", \
                        "0.14582, 0.16289, 0.20754, 0.32520, 0.63743, 1.4680, 3.6823", \
                        "0.22920, 0.24768, 0.29226, 0.40953, 0.72128, 1.5521, 3.7671", \
                        "0.38754, 0.41932, 0.48534, 0.61064, 0.92171, 1.7520, 3.9674", \
                        "0.66933, 0.72585, 0.84060, 1.0451, 1.3891, 2.2182, 4.4330");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10202, 0.11082, 0.12940, 0.16763, 0.25177, 0.46196, 1.0202", \
                        "0.10267, 0.11155, 0.13022, 0.16851, 0.25267, 0.46281, 1.0212", \
                        "0.11170, 0.12070, 0.13959, 0.17806, 0.26231, 0.47254, 1.0309", \
                        "0.14517, 0.15438, 0.17369, 0.21253, 0.29692, 0.50723, 1.0656", \
                        "0.22698, 0.23816, 0.25932, 0.29965, 0.38473, 0.59509, 1.1533", \
                        "0.37345, 0.39306, 0.42770, 0.48407, 0.58045, 0.79169, 1.3496", \
                        "0.57647, 0.63233, 0.70952, 0.80802, 0.95535, 1.2184, 1.7779");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052738, 0.075040, 0.13493, 0.29545, 0.72392, 1.8684, 4.9244", \
                        "0.052695, 0.075037, 0.13495, 0.29537, 0.72386, 1.8683, 4.9245", \
                        "0.052698, 0.074958, 0.13489, 0.29544, 0.72395, 1.8684, 4.9244", \
                        "0.052914, 0.075121, 0.13486, 0.29549, 0.72391, 1.8683, 4.9245", \
                        "0.063646, 0.082268, 0.13677, 0.29538, 0.72383, 1.8684, 4.9245", \
                        "0.11015, 0.13317, 0.18022, 0.30959, 0.72398, 1.8684, 4.9245", \
                        "0.19885, 0.23634, 0.30897, 0.43717, 0.76429, 1.8685, 4.9246");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031557, 0.037825, 0.052797, 0.089026, 0.18500, 0.45488, 1.1907", \
                        "0.031653, 0.037930, 0.052869, 0.089056, 0.18502, 0.45491, 1.1907", \
                        "0.032150, 0.038262, 0.053087, 0.089124, 0.18502, 0.45492, 1.1904", \
                        "0.033554, 0.039323, 0.053777, 0.089498, 0.18511, 0.45497, 1.1905", \
                        "0.045993, 0.049437, 0.060230, 0.092592, 0.18615, 0.45505, 1.1906", \
                        "0.10542, 0.10026, 0.10227, 0.12570, 0.20225, 0.45697, 1.1907", \
                        "0.37402, 0.33055, 0.25758, 0.22922, 0.30033, 0.51802, 1.1944");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0081702, 0.0093126, 0.012288, 0.020030, 0.040464, 0.094810, 0.23833", \
                        "0.0081584, 0.0092968, 0.012258, 0.019998, 0.040443, 0.094799, 0.23834", \
                        "0.0081143, 0.0092365, 0.012177, 0.019911, 0.040383, 0.094774, 0.23833", \
                        "0.0080409, 0.0091513, 0.012074, 0.019789, 0.040273, 0.094708, 0.23833", \
                        "0.0079800, 0.0090821, 0.011989, 0.019679, 0.040136, 0.094598, 0.23831", \
                        "0.0079316, 0.0090261, 0.011925, 0.019597, 0.040024, 0.094463, 0.23830", \
                        "0.0079052, 0.0089919, 0.011880, 0.019545, 0.039949, 0.094354, 0.23835");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0037515, -0.0047457, -0.0075114, -0.015068, -0.035391, -0.089735, -0.23487", \
                        "-0.0037848, -0.0047799, -0.0075365, -0.015084, -0.035401, -0.089739, -0.23488", \
                        "-0.0038656, -0.0048584, -0.0075986, -0.015124, -0.035418, -0.089747, -0.23488", \
                        "-0.0039663, -0.0049677, -0.0076950, -0.015183, -0.035443, -0.089758, -0.23489", \
                        "-0.0040192, -0.0050469, -0.0078055, -0.015276, -0.035501, -0.089782, -0.23490", \
                        "-0.0040028, -0.0050551, -0.0078629, -0.015377, -0.035582, -0.089824, -0.23492", \
                        "-0.0038952, -0.0049765, -0.0078328, -0.015416, -0.035666, -0.089890, -0.23495");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&S";
                sdf_cond : "A0 == 1'b0 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093686, 0.11130, 0.15670, 0.27472, 0.58627, 1.4156, 3.6290", \
                        "0.098823, 0.11624, 0.16152, 0.27948, 0.59121, 1.4208, 3.6343", \
                        "0.11188, 0.12912, 0.17405, 0.29200, 0.60406, 1.4340, 3.6478", \
                        "0.14582, 0.16289, 0.20754, 0.32520, 0.63743, 1.4680, 3.6823", \
                        "0.22920, 0.24768, 0.29226, 0.40953, 0.72128, 1.5521, 3.7671", \
                        "0.38754, 0.41932, 0.48534, 0.61064, 0.92171, 1.7520, 3.9674", \
                        "0.66933, 0.72585, 0.84060, 1.0451, 1.3891, 2.2182, 4.4330");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10202, 0.11082, 0.12940, 0.16763, 0.25177, 0.46196, 1.0202", \
                        "0.10267, 0.11155, 0.13022, 0.16851, 0.25267, 0.46281, 1.0211", \
                        "0.11170, 0.12070, 0.13959, 0.17806, 0.26231, 0.47254, 1.0309", \
                        "0.14516, 0.15438, 0.17369, 0.21253, 0.29692, 0.50723, 1.0656", \
                        "0.22698, 0.23815, 0.25932, 0.29965, 0.38473, 0.59508, 1.1533", \
                        "0.37345, 0.39306, 0.42770, 0.48407, 0.58045, 0.79169, 1.3496", \
                        "0.57647, 0.63233, 0.70952, 0.80802, 0.95534, 1.2184, 1.7779");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052737, 0.075040, 0.13493, 0.29545, 0.72392, 1.8684, 4.9244", \
                        "0.052693, 0.075037, 0.13495, 0.29537, 0.72386, 1.8683, 4.9245", \
                        "0.052698, 0.074958, 0.13489, 0.29544, 0.72395, 1.8684, 4.9244", \
                        "0.052901, 0.075121, 0.13485, 0.29549, 0.72391, 1.8683, 4.9245", \
                        "0.063645, 0.082268, 0.13677, 0.29538, 0.72383, 1.8684, 4.9245", \
                        "0.11015, 0.13317, 0.18022, 0.30959, 0.72398, 1.8684, 4.9245", \
                        "0.19885, 0.23634, 0.30897, 0.43717, 0.76429, 1.8685, 4.9246");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031557, 0.037825, 0.052797, 0.089026, 0.18500, 0.45488, 1.1907", \
                        "0.031653, 0.037930, 0.052868, 0.089056, 0.18502, 0.45491, 1.1907", \
                        "0.032150, 0.038262, 0.053087, 0.089124, 0.18502, 0.45492, 1.1904", \
                        "0.033554, 0.039323, 0.053777, 0.089498, 0.18511, 0.45497, 1.1905", \
                        "0.045993, 0.049437, 0.060230, 0.092592, 0.18615, 0.45505, 1.1906", \
                        "0.10542, 0.10026, 0.10227, 0.12570, 0.20225, 0.45697, 1.1907", \
                        "0.37402, 0.33055, 0.25758, 0.22922, 0.30033, 0.51801, 1.1944");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&S";
                sdf_cond : "A0 == 1'b1 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093686, 0.11130, 0.15670, 0.27472, 0.58627, 1.4156, 3.6290", \
                        "0.098823, 0.11624, 0.16152, 0.27948, 0.59121, 1.4208, 3.6343", \
                        "0.11188, 0.12912, 0.17405, 0.29200, 0.60406, 1.4340, 3.6478", \
                        "0.14582, 0.16289, 0.20754, 0.32520, 0.63743, 1.4680, 3.6823", \
                        "0.22920, 0.24768, 0.29226, 0.40953, 0.72128, 1.5521, 3.7671", \
                        "0.38754, 0.41932, 0.48534, 0.61064, 0.92171, 1.7520, 3.9674", \
                        "0.66933, 0.72585, 0.84060, 1.0451, 1.3891, 2.2182, 4.4330");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10202, 0.11082, 0.12940, 0.16763, 0.25177, 0.46196, 1.0202", \
                        "0.10267, 0.11155, 0.13022, 0.16851, 0.25267, 0.46281, 1.0212", \
                        "0.11170, 0.12070, 0.13959, 0.17806, 0.26230, 0.47254, 1.0309", \
                        "0.14517, 0.15438, 0.17369, 0.21253, 0.29692, 0.50723, 1.0656", \
                        "0.22698, 0.23816, 0.25932, 0.29965, 0.38473, 0.59509, 1.1533", \
                        "0.37345, 0.39306, 0.42770, 0.48407, 0.58045, 0.79169, 1.3496", \
                        "0.57647, 0.63233, 0.70952, 0.80802, 0.95535, 1.2184, 1.7779");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052738, 0.075040, 0.13493, 0.29545, 0.72392, 1.8684, 4.9244", \
                        "0.052695, 0.075037, 0.13495, 0.29537, 0.72386, 1.8683, 4.9245", \
                        "0.052698, 0.074958, 0.13489, 0.29544, 0.72395, 1.8684, 4.9244", \
                        "0.052914, 0.075121, 0.13486, 0.29549, 0.72391, 1.8683, 4.9245", \
                        "0.063646, 0.082267, 0.13677, 0.29538, 0.72383, 1.8684, 4.9245", \
                        "0.11015, 0.13317, 0.18022, 0.30959, 0.72398, 1.8684, 4.9245", \
                        "0.19885, 0.23634, 0.30897, 0.43717, 0.76429, 1.8685, 4.9246");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031557, 0.037825, 0.052797, 0.089026, 0.18499, 0.45488, 1.1907", \
                        "0.031651, 0.037930, 0.052869, 0.089054, 0.18502, 0.45491, 1.1906", \
                        "0.032149, 0.038262, 0.053087, 0.089124, 0.18502, 0.45492, 1.1904", \
                        "0.033551, 0.039323, 0.053777, 0.089497, 0.18511, 0.45497, 1.1905", \
                        "0.045993, 0.049437, 0.060230, 0.092592, 0.18615, 0.45505, 1.1905", \
                        "0.10542, 0.10026, 0.10227, 0.12570, 0.20225, 0.45696, 1.1907", \
                        "0.37402, 0.33055, 0.25758, 0.22922, 0.30033, 0.51802, 1.1944");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23839, 0.25549, 0.30002, 0.41719, 0.72825, 1.5579, 3.7718", \
                        "0.24284, 0.25994, 0.30447, 0.42167, 0.73274, 1.5623, 3.7762", \
                        "0.25650, 0.27360, 0.31821, 0.43538, 0.74645, 1.5760, 3.7899", \
                        "0.29272, 0.30983, 0.35438, 0.47161, 0.78272, 1.6122, 3.8260", \
                        "0.38003, 0.39712, 0.44175, 0.55898, 0.87020, 1.6997, 3.9133", \
                        "0.57413, 0.59130, 0.63601, 0.75348, 1.0648, 1.8941, 4.1076", \
                        "0.92869, 0.94588, 0.99056, 1.1080, 1.4193, 2.2488, 4.4621");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15576, 0.16458, 0.18309, 0.22090, 0.30458, 0.51470, 1.0730", \
                        "0.16029, 0.16912, 0.18764, 0.22547, 0.30916, 0.51930, 1.0776", \
                        "0.17388, 0.18267, 0.20118, 0.23901, 0.32268, 0.53274, 1.0911", \
                        "0.20961, 0.21839, 0.23686, 0.27469, 0.35839, 0.56852, 1.1268", \
                        "0.29599, 0.30472, 0.32320, 0.36115, 0.44497, 0.65518, 1.2135", \
                        "0.48275, 0.49281, 0.51335, 0.55372, 0.63874, 0.84905, 1.4072", \
                        "0.81770, 0.83138, 0.85830, 0.90706, 0.99993, 1.2139, 1.7720");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053548, 0.075606, 0.13503, 0.29549, 0.72392, 1.8684, 4.9245", \
                        "0.053660, 0.075446, 0.13503, 0.29551, 0.72391, 1.8684, 4.9245", \
                        "0.053744, 0.075597, 0.13513, 0.29545, 0.72387, 1.8683, 4.9245", \
                        "0.053448, 0.075452, 0.13504, 0.29544, 0.72394, 1.8684, 4.9245", \
                        "0.054344, 0.076437, 0.13574, 0.29555, 0.72399, 1.8684, 4.9245", \
                        "0.057436, 0.078540, 0.13716, 0.29735, 0.72471, 1.8684, 4.9246", \
                        "0.067302, 0.086189, 0.14085, 0.29830, 0.72651, 1.8696, 4.9246");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032673, 0.038943, 0.053766, 0.089604, 0.18523, 0.45498, 1.1905", \
                        "0.032660, 0.038941, 0.053771, 0.089601, 0.18523, 0.45498, 1.1905", \
                        "0.032576, 0.038904, 0.053725, 0.089627, 0.18522, 0.45486, 1.1906", \
                        "0.032372, 0.038767, 0.053647, 0.089612, 0.18521, 0.45489, 1.1906", \
                        "0.031893, 0.038357, 0.053425, 0.089489, 0.18517, 0.45489, 1.1906", \
                        "0.036806, 0.042946, 0.057111, 0.091794, 0.18581, 0.45501, 1.1907", \
                        "0.055071, 0.062062, 0.077035, 0.11025, 0.19908, 0.46049, 1.1911");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018545, 0.019673, 0.022566, 0.030269, 0.050651, 0.10493, 0.24843", \
                        "0.018343, 0.019421, 0.022369, 0.030040, 0.050451, 0.10487, 0.24838", \
                        "0.018137, 0.019226, 0.022160, 0.029828, 0.050249, 0.10459, 0.24803", \
                        "0.017970, 0.019077, 0.021994, 0.029672, 0.050086, 0.10444, 0.24788", \
                        "0.017865, 0.018973, 0.021893, 0.029579, 0.050003, 0.10435, 0.24785", \
                        "0.017798, 0.018908, 0.021828, 0.029529, 0.049957, 0.10432, 0.24790", \
                        "0.017748, 0.018855, 0.021782, 0.029498, 0.049945, 0.10433, 0.24820");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0062122, 0.0052290, 0.0025330, -0.0050046, -0.025298, -0.079581, -0.22479", \
                        "0.0060264, 0.0050429, 0.0023143, -0.0051870, -0.025501, -0.079848, -0.22499", \
                        "0.0058022, 0.0048374, 0.0021275, -0.0053980, -0.025683, -0.080006, -0.22519", \
                        "0.0056409, 0.0046700, 0.0019634, -0.0055528, -0.025857, -0.080198, -0.22532", \
                        "0.0054780, 0.0044917, 0.0017718, -0.0057188, -0.025988, -0.080308, -0.22544", \
                        "0.0053241, 0.0043271, 0.0015970, -0.0058712, -0.026103, -0.080394, -0.22552", \
                        "0.0052453, 0.0042335, 0.0014798, -0.0059888, -0.026188, -0.080442, -0.22554");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23839, 0.25549, 0.30002, 0.41719, 0.72825, 1.5579, 3.7718", \
                        "0.24284, 0.25994, 0.30447, 0.42167, 0.73274, 1.5623, 3.7762", \
                        "0.25650, 0.27360, 0.31821, 0.43538, 0.74645, 1.5760, 3.7899", \
                        "0.29272, 0.30983, 0.35438, 0.47161, 0.78272, 1.6122, 3.8260", \
                        "0.38003, 0.39712, 0.44175, 0.55898, 0.87020, 1.6997, 3.9133", \
                        "0.57413, 0.59130, 0.63601, 0.75348, 1.0648, 1.8941, 4.1076", \
                        "0.92869, 0.94588, 0.99056, 1.1080, 1.4193, 2.2488, 4.4621");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13508, 0.14395, 0.16282, 0.20141, 0.28575, 0.49601, 1.0543", \
                        "0.14082, 0.14968, 0.16853, 0.20712, 0.29147, 0.50173, 1.0600", \
                        "0.15434, 0.16315, 0.18195, 0.22052, 0.30486, 0.51504, 1.0734", \
                        "0.18684, 0.19566, 0.21437, 0.25287, 0.33719, 0.54740, 1.1057", \
                        "0.25365, 0.26245, 0.28119, 0.31966, 0.40396, 0.61417, 1.1724", \
                        "0.34576, 0.35463, 0.37333, 0.41151, 0.49493, 0.70421, 1.2624", \
                        "0.46723, 0.47623, 0.49521, 0.53379, 0.61786, 0.82705, 1.3829");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053548, 0.075606, 0.13503, 0.29549, 0.72392, 1.8684, 4.9245", \
                        "0.053660, 0.075446, 0.13503, 0.29551, 0.72391, 1.8684, 4.9245", \
                        "0.053744, 0.075597, 0.13513, 0.29545, 0.72387, 1.8683, 4.9245", \
                        "0.053448, 0.075452, 0.13504, 0.29544, 0.72394, 1.8684, 4.9245", \
                        "0.053553, 0.075598, 0.13513, 0.29552, 0.72397, 1.8683, 4.9245", \
                        "0.053840, 0.075662, 0.13522, 0.29559, 0.72386, 1.8684, 4.9246", \
                        "0.054598, 0.076160, 0.13524, 0.29508, 0.72381, 1.8685, 4.9244");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032673, 0.038943, 0.053766, 0.089604, 0.18523, 0.45498, 1.1905", \
                        "0.032660, 0.038941, 0.053771, 0.089601, 0.18523, 0.45498, 1.1905", \
                        "0.032576, 0.038904, 0.053725, 0.089627, 0.18522, 0.45486, 1.1906", \
                        "0.032372, 0.038767, 0.053647, 0.089612, 0.18521, 0.45489, 1.1906", \
                        "0.031893, 0.038357, 0.053425, 0.089489, 0.18517, 0.45489, 1.1906", \
                        "0.032036, 0.038146, 0.053025, 0.088703, 0.18344, 0.45394, 1.1905", \
                        "0.032654, 0.038927, 0.053738, 0.089508, 0.18458, 0.45277, 1.1882");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10162, 0.11979, 0.16619, 0.28473, 0.59614, 1.4252, 3.6384", \
                        "0.10726, 0.12543, 0.17177, 0.29052, 0.60198, 1.4310, 3.6442", \
                        "0.12012, 0.13804, 0.18412, 0.30312, 0.61508, 1.4443, 3.6575", \
                        "0.14905, 0.16675, 0.21252, 0.33170, 0.64445, 1.4742, 3.6877", \
                        "0.19962, 0.21742, 0.26325, 0.38218, 0.69535, 1.5260, 3.7398", \
                        "0.27715, 0.29509, 0.34078, 0.46000, 0.77363, 1.6048, 3.8192", \
                        "0.38776, 0.40707, 0.45343, 0.57211, 0.88560, 1.7177, 3.9327");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15576, 0.16458, 0.18309, 0.22090, 0.30458, 0.51470, 1.0730", \
                        "0.16029, 0.16912, 0.18764, 0.22547, 0.30916, 0.51930, 1.0776", \
                        "0.17388, 0.18267, 0.20118, 0.23901, 0.32268, 0.53274, 1.0911", \
                        "0.20961, 0.21839, 0.23686, 0.27469, 0.35839, 0.56852, 1.1268", \
                        "0.29599, 0.30472, 0.32320, 0.36115, 0.44497, 0.65518, 1.2135", \
                        "0.48275, 0.49281, 0.51335, 0.55372, 0.63874, 0.84905, 1.4072", \
                        "0.81770, 0.83138, 0.85830, 0.90706, 0.99993, 1.2139, 1.7720");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052766, 0.074982, 0.13489, 0.29535, 0.72384, 1.8684, 4.9245", \
                        "0.052646, 0.074957, 0.13490, 0.29545, 0.72390, 1.8684, 4.9245", \
                        "0.052612, 0.074877, 0.13488, 0.29534, 0.72387, 1.8683, 4.9245", \
                        "0.052657, 0.074954, 0.13488, 0.29535, 0.72385, 1.8683, 4.9245", \
                        "0.054344, 0.076437, 0.13574, 0.29555, 0.72399, 1.8684, 4.9245", \
                        "0.057436, 0.078540, 0.13716, 0.29735, 0.72471, 1.8684, 4.9244", \
                        "0.067302, 0.086189, 0.14085, 0.29830, 0.72651, 1.8696, 4.9246");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029532, 0.035731, 0.050665, 0.087260, 0.18408, 0.45478, 1.1903", \
                        "0.029557, 0.035723, 0.050671, 0.087260, 0.18413, 0.45482, 1.1904", \
                        "0.029547, 0.035712, 0.050670, 0.087254, 0.18413, 0.45470, 1.1905", \
                        "0.029588, 0.035785, 0.050725, 0.087258, 0.18408, 0.45473, 1.1905", \
                        "0.029777, 0.036044, 0.050903, 0.087328, 0.18408, 0.45477, 1.1906", \
                        "0.036806, 0.042946, 0.057111, 0.091794, 0.18581, 0.45501, 1.1907", \
                        "0.055071, 0.062062, 0.077035, 0.11025, 0.19908, 0.46049, 1.1911");
                }
            }
        }
    }
}
