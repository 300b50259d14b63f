/* gatelabs standard cells at tt_125C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_125C_1v80_vddl1v60") {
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
    operating_conditions ("tt_125C_1v80_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v60";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.28318;
        leakage_power () {
            value : 0.28471;
            when : "!A";
        }
        leakage_power () {
            value : 0.28165;
            when : "A";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0047777;
            rise_capacitance : 0.0047778;
            fall_capacitance : 0.0047776;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12966;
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
                    values ("0.051694, 0.059665, 0.079540, 0.12852, 0.25451, 0.58857, 1.4801", \
                        "0.057040, 0.064955, 0.084819, 0.13381, 0.25986, 0.59398, 1.4855", \
                        "0.069585, 0.077386, 0.097125, 0.14619, 0.27241, 0.60670, 1.4983", \
                        "0.094520, 0.10241, 0.12207, 0.17101, 0.29742, 0.63188, 1.5236", \
                        "0.13642, 0.14504, 0.16538, 0.21449, 0.34084, 0.67551, 1.5674", \
                        "0.20916, 0.22016, 0.24276, 0.29218, 0.41818, 0.75296, 1.6450", \
                        "0.34834, 0.36194, 0.38899, 0.43951, 0.56412, 0.89785, 1.7898");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23784, 0.24608, 0.26369, 0.29846, 0.36832, 0.52898, 0.94701", \
                        "0.23917, 0.24739, 0.26498, 0.29973, 0.36959, 0.53028, 0.94834", \
                        "0.24858, 0.25677, 0.27432, 0.30906, 0.37890, 0.53961, 0.95759", \
                        "0.27674, 0.28493, 0.30249, 0.33719, 0.40702, 0.56775, 0.98567", \
                        "0.33138, 0.33956, 0.35710, 0.39180, 0.46162, 0.62233, 1.0404", \
                        "0.41305, 0.42128, 0.43891, 0.47381, 0.54405, 0.70505, 1.1231", \
                        "0.53674, 0.54499, 0.56259, 0.59743, 0.66759, 0.82890, 1.2481");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025828, 0.035607, 0.061145, 0.12817, 0.30861, 0.79317, 2.0891", \
                        "0.025859, 0.035629, 0.061184, 0.12817, 0.30865, 0.79327, 2.0890", \
                        "0.025957, 0.035682, 0.061197, 0.12799, 0.30845, 0.79325, 2.0891", \
                        "0.027770, 0.036951, 0.061716, 0.12818, 0.30865, 0.79345, 2.0891", \
                        "0.033156, 0.041518, 0.064567, 0.12934, 0.30863, 0.79319, 2.0891", \
                        "0.045310, 0.052795, 0.072313, 0.13153, 0.30926, 0.79380, 2.0892", \
                        "0.060801, 0.068751, 0.085458, 0.13693, 0.31003, 0.79442, 2.0896");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031088, 0.036788, 0.049647, 0.078676, 0.15057, 0.35040, 0.90682", \
                        "0.031092, 0.036771, 0.049670, 0.078677, 0.15057, 0.35041, 0.90703", \
                        "0.031081, 0.036773, 0.049676, 0.078684, 0.15056, 0.35031, 0.90663", \
                        "0.031085, 0.036772, 0.049680, 0.078670, 0.15059, 0.35031, 0.90690", \
                        "0.031088, 0.036786, 0.049691, 0.078690, 0.15061, 0.35040, 0.90691", \
                        "0.031319, 0.037070, 0.050048, 0.079249, 0.15131, 0.35069, 0.90704", \
                        "0.031331, 0.037078, 0.050030, 0.079108, 0.15120, 0.35132, 0.90837");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026301, 0.027778, 0.031584, 0.041432, 0.067291, 0.13615, 0.31987", \
                        "0.026257, 0.027714, 0.031509, 0.041367, 0.067240, 0.13611, 0.31983", \
                        "0.026449, 0.027877, 0.031644, 0.041513, 0.067441, 0.13634, 0.32004", \
                        "0.027597, 0.028988, 0.032703, 0.042554, 0.068514, 0.13746, 0.32123", \
                        "0.030996, 0.032326, 0.035959, 0.045720, 0.071663, 0.14067, 0.32449", \
                        "0.039009, 0.040275, 0.043779, 0.053371, 0.079207, 0.14820, 0.33205", \
                        "0.056891, 0.058047, 0.061385, 0.070732, 0.096278, 0.16505, 0.34890");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043550, 0.042210, 0.038695, 0.029275, 0.0037148, -0.065009, -0.24869", \
                        "0.042497, 0.041155, 0.037633, 0.028202, 0.0026340, -0.066081, -0.24975", \
                        "0.041536, 0.040185, 0.036658, 0.027219, 0.0016383, -0.067031, -0.25070", \
                        "0.041004, 0.039662, 0.036134, 0.026689, 0.0011035, -0.067608, -0.25125", \
                        "0.041599, 0.040252, 0.036718, 0.027258, 0.0016787, -0.067009, -0.25066", \
                        "0.043290, 0.041942, 0.038402, 0.028933, 0.0033512, -0.065344, -0.24899", \
                        "0.047186, 0.045836, 0.042294, 0.032823, 0.0072441, -0.061443, -0.24509");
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
                    values ("0.051694, 0.059665, 0.079540, 0.12852, 0.25451, 0.58857, 1.4801", \
                        "0.057040, 0.064955, 0.084819, 0.13381, 0.25986, 0.59398, 1.4855", \
                        "0.069585, 0.077386, 0.097125, 0.14619, 0.27241, 0.60670, 1.4983", \
                        "0.094520, 0.10241, 0.12207, 0.17101, 0.29742, 0.63188, 1.5236", \
                        "0.13642, 0.14504, 0.16538, 0.21449, 0.34084, 0.67551, 1.5674", \
                        "0.20916, 0.22016, 0.24276, 0.29218, 0.41818, 0.75296, 1.6450", \
                        "0.34834, 0.36194, 0.38899, 0.43951, 0.56412, 0.89785, 1.7898");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23784, 0.24608, 0.26369, 0.29846, 0.36832, 0.52898, 0.94701", \
                        "0.23917, 0.24739, 0.26498, 0.29973, 0.36959, 0.53028, 0.94834", \
                        "0.24858, 0.25677, 0.27432, 0.30906, 0.37890, 0.53961, 0.95759", \
                        "0.27674, 0.28493, 0.30249, 0.33719, 0.40702, 0.56775, 0.98567", \
                        "0.33138, 0.33956, 0.35710, 0.39180, 0.46162, 0.62233, 1.0404", \
                        "0.41305, 0.42128, 0.43891, 0.47381, 0.54405, 0.70505, 1.1231", \
                        "0.53674, 0.54499, 0.56259, 0.59743, 0.66759, 0.82890, 1.2481");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025828, 0.035607, 0.061145, 0.12817, 0.30861, 0.79317, 2.0891", \
                        "0.025859, 0.035629, 0.061184, 0.12817, 0.30865, 0.79327, 2.0890", \
                        "0.025957, 0.035682, 0.061197, 0.12799, 0.30845, 0.79325, 2.0891", \
                        "0.027770, 0.036951, 0.061716, 0.12818, 0.30865, 0.79345, 2.0891", \
                        "0.033156, 0.041518, 0.064567, 0.12934, 0.30863, 0.79319, 2.0891", \
                        "0.045310, 0.052795, 0.072313, 0.13153, 0.30926, 0.79380, 2.0892", \
                        "0.060801, 0.068751, 0.085458, 0.13693, 0.31003, 0.79442, 2.0896");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031088, 0.036788, 0.049647, 0.078676, 0.15057, 0.35040, 0.90682", \
                        "0.031092, 0.036771, 0.049670, 0.078677, 0.15057, 0.35041, 0.90703", \
                        "0.031081, 0.036773, 0.049676, 0.078684, 0.15056, 0.35031, 0.90663", \
                        "0.031085, 0.036772, 0.049680, 0.078670, 0.15059, 0.35031, 0.90690", \
                        "0.031088, 0.036786, 0.049691, 0.078690, 0.15061, 0.35040, 0.90691", \
                        "0.031319, 0.037070, 0.050048, 0.079249, 0.15131, 0.35069, 0.90704", \
                        "0.031331, 0.037078, 0.050030, 0.079108, 0.15120, 0.35132, 0.90837");
                }
            }
        }
    }
}
