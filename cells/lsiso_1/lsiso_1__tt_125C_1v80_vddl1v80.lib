/* gatelabs standard cells at tt_125C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_125C_1v80_vddl1v80") {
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
    operating_conditions ("tt_125C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
        cell_leakage_power : 0.30457;
        leakage_power () {
            value : 0.29790;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.25427;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.34434;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.32178;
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
            capacitance : 0.0048274;
            rise_capacitance : 0.0048261;
            fall_capacitance : 0.0048287;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022468;
            rise_capacitance : 0.0022439;
            fall_capacitance : 0.0022497;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.062755;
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
                    values ("0.076090, 0.090950, 0.12855, 0.22465, 0.47700, 1.1484, 2.9402", \
                        "0.080376, 0.095230, 0.13280, 0.22913, 0.48165, 1.1532, 2.9450", \
                        "0.089561, 0.10426, 0.14176, 0.23845, 0.49152, 1.1634, 2.9553", \
                        "0.10539, 0.11990, 0.15708, 0.25374, 0.50733, 1.1797, 2.9719", \
                        "0.12868, 0.14315, 0.18010, 0.27642, 0.53004, 1.2030, 2.9956", \
                        "0.16208, 0.17673, 0.21327, 0.30851, 0.56169, 1.2348, 3.0280", \
                        "0.20639, 0.22260, 0.25935, 0.35274, 0.60379, 1.2760, 3.0694");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22749, 0.23533, 0.25242, 0.28660, 0.35613, 0.51686, 0.93490", \
                        "0.22774, 0.23558, 0.25262, 0.28681, 0.35636, 0.51711, 0.93526", \
                        "0.23611, 0.24391, 0.26093, 0.29509, 0.36463, 0.52541, 0.94355", \
                        "0.26035, 0.26812, 0.28509, 0.31924, 0.38877, 0.54955, 0.96757", \
                        "0.30079, 0.30857, 0.32554, 0.35967, 0.42923, 0.59004, 1.0082", \
                        "0.36048, 0.36836, 0.38544, 0.41983, 0.48991, 0.65136, 1.0696", \
                        "0.46586, 0.47376, 0.49103, 0.52578, 0.59633, 0.75831, 1.1779");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062077, 0.080608, 0.13038, 0.26369, 0.62035, 1.5736, 4.1189", \
                        "0.062083, 0.080827, 0.13034, 0.26355, 0.62025, 1.5736, 4.1188", \
                        "0.062143, 0.080859, 0.13062, 0.26371, 0.62039, 1.5735, 4.1190", \
                        "0.062717, 0.081253, 0.13079, 0.26366, 0.62027, 1.5734, 4.1190", \
                        "0.064844, 0.082923, 0.13177, 0.26417, 0.62032, 1.5735, 4.1190", \
                        "0.071479, 0.087627, 0.13385, 0.26450, 0.62074, 1.5736, 4.1191", \
                        "0.085726, 0.099439, 0.13984, 0.26567, 0.62129, 1.5742, 4.1189");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034148, 0.039401, 0.051953, 0.080959, 0.15324, 0.35325, 0.90978", \
                        "0.034117, 0.039458, 0.051982, 0.080974, 0.15325, 0.35323, 0.90999", \
                        "0.034162, 0.039454, 0.052001, 0.081046, 0.15326, 0.35335, 0.90990", \
                        "0.034162, 0.039484, 0.052017, 0.080994, 0.15326, 0.35322, 0.90994", \
                        "0.034183, 0.039494, 0.052045, 0.081026, 0.15328, 0.35327, 0.91000", \
                        "0.034523, 0.039844, 0.052525, 0.081689, 0.15432, 0.35411, 0.90969", \
                        "0.035150, 0.040520, 0.053270, 0.082566, 0.15510, 0.35515, 0.91167");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027222, 0.028655, 0.032463, 0.042278, 0.068146, 0.13695, 0.31942", \
                        "0.027043, 0.028521, 0.032332, 0.042170, 0.068064, 0.13688, 0.31934", \
                        "0.027143, 0.028593, 0.032387, 0.042265, 0.068220, 0.13707, 0.31953", \
                        "0.028178, 0.029593, 0.033344, 0.043233, 0.069238, 0.13815, 0.32069", \
                        "0.031537, 0.032904, 0.036601, 0.046414, 0.072433, 0.14142, 0.32410", \
                        "0.039843, 0.041155, 0.044748, 0.054433, 0.080386, 0.14941, 0.33230", \
                        "0.058631, 0.059894, 0.063359, 0.072840, 0.098555, 0.16749, 0.35075");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047447, 0.046192, 0.042813, 0.033446, 0.0078745, -0.060848, -0.24452", \
                        "0.046157, 0.044888, 0.041486, 0.032117, 0.0065291, -0.062162, -0.24583", \
                        "0.045142, 0.043858, 0.040447, 0.031069, 0.0054975, -0.063209, -0.24687", \
                        "0.044992, 0.043715, 0.040287, 0.030889, 0.0053136, -0.063385, -0.24703", \
                        "0.045934, 0.044661, 0.041215, 0.031829, 0.0062525, -0.062428, -0.24609", \
                        "0.048551, 0.047271, 0.043818, 0.034415, 0.0088521, -0.059833, -0.24345", \
                        "0.056441, 0.055149, 0.051684, 0.042284, 0.016724, -0.051961, -0.23560");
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
                    values ("0.076090, 0.090950, 0.12855, 0.22465, 0.47700, 1.1484, 2.9402", \
                        "0.080376, 0.095230, 0.13280, 0.22913, 0.48165, 1.1532, 2.9450", \
                        "0.089561, 0.10426, 0.14176, 0.23845, 0.49152, 1.1634, 2.9553", \
                        "0.10539, 0.11990, 0.15708, 0.25374, 0.50733, 1.1797, 2.9719", \
                        "0.12868, 0.14315, 0.18010, 0.27642, 0.53004, 1.2030, 2.9956", \
                        "0.16208, 0.17673, 0.21327, 0.30851, 0.56169, 1.2348, 3.0280", \
                        "0.20639, 0.22260, 0.25935, 0.35274, 0.60379, 1.2760, 3.0694");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22749, 0.23533, 0.25242, 0.28660, 0.35613, 0.51686, 0.93490", \
                        "0.22774, 0.23558, 0.25262, 0.28681, 0.35636, 0.51711, 0.93526", \
                        "0.23611, 0.24391, 0.26093, 0.29509, 0.36463, 0.52541, 0.94355", \
                        "0.26035, 0.26812, 0.28509, 0.31924, 0.38877, 0.54955, 0.96757", \
                        "0.30079, 0.30857, 0.32554, 0.35967, 0.42923, 0.59004, 1.0082", \
                        "0.36048, 0.36836, 0.38544, 0.41983, 0.48991, 0.65136, 1.0696", \
                        "0.46586, 0.47376, 0.49103, 0.52578, 0.59633, 0.75831, 1.1779");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062077, 0.080608, 0.13038, 0.26369, 0.62035, 1.5736, 4.1189", \
                        "0.062083, 0.080827, 0.13034, 0.26355, 0.62025, 1.5736, 4.1188", \
                        "0.062143, 0.080859, 0.13062, 0.26371, 0.62039, 1.5735, 4.1190", \
                        "0.062717, 0.081253, 0.13079, 0.26366, 0.62027, 1.5734, 4.1190", \
                        "0.064844, 0.082923, 0.13177, 0.26417, 0.62032, 1.5735, 4.1190", \
                        "0.071479, 0.087627, 0.13385, 0.26450, 0.62074, 1.5736, 4.1191", \
                        "0.085726, 0.099439, 0.13984, 0.26567, 0.62129, 1.5742, 4.1189");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034148, 0.039401, 0.051953, 0.080959, 0.15324, 0.35325, 0.90978", \
                        "0.034117, 0.039458, 0.051982, 0.080974, 0.15325, 0.35323, 0.90999", \
                        "0.034162, 0.039454, 0.052001, 0.081046, 0.15326, 0.35335, 0.90990", \
                        "0.034162, 0.039484, 0.052017, 0.080994, 0.15326, 0.35322, 0.90994", \
                        "0.034183, 0.039494, 0.052045, 0.081026, 0.15328, 0.35327, 0.91000", \
                        "0.034523, 0.039844, 0.052525, 0.081689, 0.15432, 0.35411, 0.90969", \
                        "0.035150, 0.040520, 0.053270, 0.082566, 0.15510, 0.35515, 0.91167");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068586, 0.082525, 0.11883, 0.21396, 0.46576, 1.1370, 2.9287", \
                        "0.072140, 0.086134, 0.12269, 0.21830, 0.47066, 1.1421, 2.9339", \
                        "0.081587, 0.095386, 0.13178, 0.22762, 0.48060, 1.1526, 2.9447", \
                        "0.10138, 0.11557, 0.15172, 0.24727, 0.50055, 1.1732, 2.9657", \
                        "0.13064, 0.14959, 0.19376, 0.29277, 0.54562, 1.2187, 3.0118", \
                        "0.18132, 0.20662, 0.26458, 0.38870, 0.65326, 1.3250, 3.1179", \
                        "0.28395, 0.31733, 0.39357, 0.55527, 0.88408, 1.5782, 3.3669");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020054, 0.023603, 0.032557, 0.055271, 0.11442, 0.27120, 0.68915", \
                        "0.024611, 0.028109, 0.037037, 0.059767, 0.11894, 0.27574, 0.69374", \
                        "0.034605, 0.038690, 0.047841, 0.070459, 0.12962, 0.28644, 0.70437", \
                        "0.047341, 0.053590, 0.067558, 0.095409, 0.15463, 0.31130, 0.72918", \
                        "0.059962, 0.069456, 0.090905, 0.13388, 0.21192, 0.36917, 0.78672", \
                        "0.064847, 0.079115, 0.11156, 0.17737, 0.29766, 0.50275, 0.92009", \
                        "0.041237, 0.062475, 0.11107, 0.21060, 0.39430, 0.70994, 1.2309");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060354, 0.079280, 0.12956, 0.26331, 0.62033, 1.5735, 4.1190", \
                        "0.060390, 0.079325, 0.12960, 0.26333, 0.62035, 1.5736, 4.1189", \
                        "0.060572, 0.079196, 0.12959, 0.26333, 0.62032, 1.5735, 4.1189", \
                        "0.066620, 0.083393, 0.13074, 0.26325, 0.62031, 1.5736, 4.1189", \
                        "0.091444, 0.10828, 0.14981, 0.26987, 0.62030, 1.5735, 4.1190", \
                        "0.13524, 0.15479, 0.20345, 0.31922, 0.63659, 1.5735, 4.1188", \
                        "0.20524, 0.22897, 0.28899, 0.42962, 0.74579, 1.6037, 4.1190");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016852, 0.021050, 0.032088, 0.061405, 0.13998, 0.34996, 0.91074", \
                        "0.016819, 0.020870, 0.031957, 0.061377, 0.13999, 0.34992, 0.91086", \
                        "0.022271, 0.025244, 0.034242, 0.061518, 0.13996, 0.34995, 0.91059", \
                        "0.035085, 0.039434, 0.049361, 0.071349, 0.14116, 0.34991, 0.91080", \
                        "0.057926, 0.064403, 0.078896, 0.10810, 0.16637, 0.35211, 0.91070", \
                        "0.099256, 0.10898, 0.13074, 0.17372, 0.25318, 0.40814, 0.91319", \
                        "0.17580, 0.19173, 0.22529, 0.28964, 0.40627, 0.61099, 1.0256");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010840, 0.012260, 0.015974, 0.025717, 0.051541, 0.12031, 0.30278", \
                        "0.010641, 0.012069, 0.015813, 0.025612, 0.051495, 0.12030, 0.30278", \
                        "0.010486, 0.011891, 0.015618, 0.025444, 0.051406, 0.12025, 0.30277", \
                        "0.010366, 0.011760, 0.015453, 0.025242, 0.051222, 0.12016, 0.30273", \
                        "0.010432, 0.011791, 0.015423, 0.025127, 0.051044, 0.12001, 0.30273", \
                        "0.011646, 0.012877, 0.016284, 0.025685, 0.051264, 0.12001, 0.30278", \
                        "0.015992, 0.017027, 0.020029, 0.028751, 0.053401, 0.12117, 0.30346");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00089791, -0.00046475, -0.0040687, -0.013710, -0.039460, -0.10823, -0.29190", \
                        "0.00075144, -0.00058165, -0.0041783, -0.013796, -0.039539, -0.10830, -0.29197", \
                        "0.00059963, -0.00072684, -0.0042916, -0.013876, -0.039589, -0.10835, -0.29202", \
                        "0.00052903, -0.00079887, -0.0043651, -0.013941, -0.039639, -0.10838, -0.29204", \
                        "0.00087059, -0.00050966, -0.0041631, -0.013831, -0.039584, -0.10836, -0.29203", \
                        "0.0024402, 0.00095725, -0.0029085, -0.012923, -0.039031, -0.10806, -0.29188", \
                        "0.0070354, 0.0054126, 0.0012197, -0.0094672, -0.036575, -0.10658, -0.29109");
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
                    values ("0.068586, 0.082525, 0.11883, 0.21396, 0.46576, 1.1370, 2.9287", \
                        "0.072140, 0.086134, 0.12269, 0.21830, 0.47066, 1.1421, 2.9339", \
                        "0.081587, 0.095386, 0.13178, 0.22762, 0.48060, 1.1526, 2.9447", \
                        "0.10138, 0.11557, 0.15172, 0.24727, 0.50055, 1.1732, 2.9657", \
                        "0.13064, 0.14959, 0.19376, 0.29277, 0.54562, 1.2187, 3.0118", \
                        "0.18132, 0.20662, 0.26458, 0.38870, 0.65326, 1.3250, 3.1179", \
                        "0.28395, 0.31733, 0.39357, 0.55527, 0.88408, 1.5782, 3.3669");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020054, 0.023603, 0.032557, 0.055271, 0.11442, 0.27120, 0.68915", \
                        "0.024611, 0.028109, 0.037037, 0.059767, 0.11894, 0.27574, 0.69374", \
                        "0.034605, 0.038690, 0.047841, 0.070459, 0.12962, 0.28644, 0.70437", \
                        "0.047341, 0.053590, 0.067558, 0.095409, 0.15463, 0.31130, 0.72918", \
                        "0.059962, 0.069456, 0.090905, 0.13388, 0.21192, 0.36917, 0.78672", \
                        "0.064847, 0.079115, 0.11156, 0.17737, 0.29766, 0.50275, 0.92009", \
                        "0.041237, 0.062475, 0.11107, 0.21060, 0.39430, 0.70994, 1.2309");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060354, 0.079280, 0.12956, 0.26331, 0.62033, 1.5735, 4.1190", \
                        "0.060390, 0.079325, 0.12960, 0.26333, 0.62035, 1.5736, 4.1189", \
                        "0.060572, 0.079196, 0.12959, 0.26333, 0.62032, 1.5735, 4.1189", \
                        "0.066620, 0.083393, 0.13074, 0.26325, 0.62031, 1.5736, 4.1189", \
                        "0.091444, 0.10828, 0.14981, 0.26987, 0.62030, 1.5735, 4.1190", \
                        "0.13524, 0.15479, 0.20345, 0.31922, 0.63659, 1.5735, 4.1188", \
                        "0.20524, 0.22897, 0.28899, 0.42962, 0.74579, 1.6037, 4.1190");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016852, 0.021050, 0.032088, 0.061405, 0.13998, 0.34996, 0.91074", \
                        "0.016819, 0.020870, 0.031957, 0.061377, 0.13999, 0.34992, 0.91086", \
                        "0.022271, 0.025244, 0.034242, 0.061518, 0.13996, 0.34995, 0.91059", \
                        "0.035085, 0.039434, 0.049361, 0.071349, 0.14116, 0.34991, 0.91080", \
                        "0.057926, 0.064403, 0.078896, 0.10810, 0.16637, 0.35211, 0.91070", \
                        "0.099256, 0.10898, 0.13074, 0.17372, 0.25318, 0.40814, 0.91319", \
                        "0.17580, 0.19173, 0.22529, 0.28964, 0.40627, 0.61099, 1.0256");
                }
            }
        }
    }
}
