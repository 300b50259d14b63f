/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__ss_n40C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60";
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
    cell ("gatelabs__tgmaj_1") {
        area : 6.2560;
        cell_leakage_power : 0.0056642;
        leakage_power () {
            value : 0.011328;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.011328;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.0082243;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.0031043;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.0031042;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.0082243;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : 0.000000044409;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : 0.000000044409;
            when : "A&CIN&H";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0040948;
            rise_capacitance : 0.0040941;
            fall_capacitance : 0.0040956;
            max_transition : 0.43676;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0042129;
            rise_capacitance : 0.0042131;
            fall_capacitance : 0.0042127;
            max_transition : 0.43686;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0018293;
            rise_capacitance : 0.0018285;
            fall_capacitance : 0.0018301;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0018898;
            rise_capacitance : 0.0018897;
            fall_capacitance : 0.0018900;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.042474;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031719, 0.041934, 0.069977, 0.14617, 0.35068, 0.89744, 2.3579", \
                        "0.035136, 0.043974, 0.069890, 0.14415, 0.34759, 0.89388, 2.3541", \
                        "0.050107, 0.056874, 0.077751, 0.14458, 0.34268, 0.88657, 2.3458", \
                        "0.088498, 0.095969, 0.11254, 0.16500, 0.34282, 0.87427, 2.3285", \
                        "0.16540, 0.17763, 0.20180, 0.24814, 0.38765, 0.87001, 2.2977", \
                        "0.32084, 0.34016, 0.37939, 0.45092, 0.57683, 0.95963, 2.2762", \
                        "0.62799, 0.66504, 0.73502, 0.85418, 1.0474, 1.3788, 2.4428");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017050, 0.021227, 0.032490, 0.062771, 0.14382, 0.36036, 0.93868", \
                        "0.022965, 0.026943, 0.037873, 0.067809, 0.14864, 0.36510, 0.94331", \
                        "0.036993, 0.041406, 0.051640, 0.080363, 0.16022, 0.37615, 0.95413", \
                        "0.062757, 0.069523, 0.083954, 0.11260, 0.18904, 0.40263, 0.97955", \
                        "0.11089, 0.12117, 0.14311, 0.18545, 0.26306, 0.46831, 1.0401", \
                        "0.20223, 0.21888, 0.25380, 0.31817, 0.43230, 0.63670, 1.1895", \
                        "0.37687, 0.40624, 0.46464, 0.56733, 0.74128, 1.0347, 1.5710");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071107, 0.092997, 0.15501, 0.32293, 0.77154, 1.9694, 5.1686", \
                        "0.080780, 0.10158, 0.15973, 0.32300, 0.77156, 1.9694, 5.1685", \
                        "0.11045, 0.12913, 0.18243, 0.33501, 0.77157, 1.9695, 5.1686", \
                        "0.18658, 0.20368, 0.25150, 0.39008, 0.79629, 1.9693, 5.1684", \
                        "0.36771, 0.38340, 0.42732, 0.55245, 0.92191, 2.0136, 5.1685", \
                        "0.77163, 0.79578, 0.84519, 0.96015, 1.2936, 2.2897, 5.2356", \
                        "1.6474, 1.6883, 1.7736, 1.9241, 2.2316, 3.1307, 5.8302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017116, 0.022831, 0.038284, 0.079560, 0.18982, 0.48420, 1.2705", \
                        "0.018723, 0.023585, 0.038277, 0.079545, 0.18981, 0.48424, 1.2704", \
                        "0.029476, 0.031718, 0.042235, 0.079685, 0.18981, 0.48425, 1.2704", \
                        "0.083326, 0.072806, 0.067631, 0.090960, 0.19008, 0.48419, 1.2705", \
                        "0.23451, 0.22395, 0.19391, 0.15490, 0.21470, 0.48433, 1.2704", \
                        "0.59576, 0.58010, 0.54510, 0.46450, 0.35789, 0.53126, 1.2706", \
                        "1.4420, 1.4251, 1.3812, 1.2773, 1.0573, 0.83478, 1.3497");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0032338, -0.0043029, -0.0071579, -0.014780, -0.035137, -0.089491, -0.23463", \
                        "-0.0032340, -0.0043043, -0.0071588, -0.014782, -0.035138, -0.089491, -0.23463", \
                        "-0.0032342, -0.0043043, -0.0071591, -0.014782, -0.035137, -0.089492, -0.23463", \
                        "-0.0032351, -0.0043046, -0.0071594, -0.014782, -0.035137, -0.089492, -0.23463", \
                        "-0.0032338, -0.0043047, -0.0071592, -0.014782, -0.035138, -0.089492, -0.23463", \
                        "-0.0032348, -0.0043036, -0.0071588, -0.014782, -0.035138, -0.089493, -0.23463", \
                        "-0.0032361, -0.0043036, -0.0071590, -0.014782, -0.035138, -0.089493, -0.23464");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0019551, 0.00088580, -0.0019688, -0.0095917, -0.029946, -0.084302, -0.22945", \
                        "0.0019558, 0.00088548, -0.0019679, -0.0095905, -0.029946, -0.084302, -0.22945", \
                        "0.0019560, 0.00088696, -0.0019672, -0.0095897, -0.029946, -0.084301, -0.22945", \
                        "0.0019568, 0.00088736, -0.0019670, -0.0095900, -0.029945, -0.084301, -0.22945", \
                        "0.0019557, 0.00088724, -0.0019677, -0.0095899, -0.029945, -0.084298, -0.22945", \
                        "0.0019551, 0.00088626, -0.0019675, -0.0095902, -0.029945, -0.084302, -0.22945", \
                        "0.0019574, 0.00088666, -0.0019674, -0.0095900, -0.029945, -0.084300, -0.22945");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN&!H";
                sdf_cond : "CIN == 1'b0 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031718, 0.041934, 0.069977, 0.14617, 0.35068, 0.89744, 2.3579", \
                        "0.035136, 0.043974, 0.069890, 0.14415, 0.34759, 0.89388, 2.3541", \
                        "0.050107, 0.056874, 0.077751, 0.14458, 0.34268, 0.88657, 2.3458", \
                        "0.088498, 0.095969, 0.11254, 0.16500, 0.34282, 0.87427, 2.3285", \
                        "0.16540, 0.17763, 0.20180, 0.24814, 0.38765, 0.87001, 2.2977", \
                        "0.32084, 0.34016, 0.37939, 0.45092, 0.57683, 0.95963, 2.2762", \
                        "0.62799, 0.66504, 0.73502, 0.85418, 1.0474, 1.3788, 2.4428");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017050, 0.021227, 0.032490, 0.062771, 0.14382, 0.36036, 0.93868", \
                        "0.022965, 0.026943, 0.037873, 0.067809, 0.14864, 0.36510, 0.94331", \
                        "0.036993, 0.041406, 0.051640, 0.080363, 0.16022, 0.37615, 0.95413", \
                        "0.062757, 0.069523, 0.083954, 0.11260, 0.18904, 0.40263, 0.97955", \
                        "0.11089, 0.12117, 0.14311, 0.18545, 0.26306, 0.46831, 1.0401", \
                        "0.20223, 0.21888, 0.25380, 0.31817, 0.43230, 0.63670, 1.1895", \
                        "0.37687, 0.40624, 0.46464, 0.56733, 0.74128, 1.0347, 1.5710");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071107, 0.092997, 0.15501, 0.32293, 0.77154, 1.9694, 5.1686", \
                        "0.080780, 0.10158, 0.15973, 0.32300, 0.77156, 1.9694, 5.1685", \
                        "0.11045, 0.12913, 0.18243, 0.33501, 0.77157, 1.9695, 5.1686", \
                        "0.18658, 0.20368, 0.25150, 0.39008, 0.79629, 1.9693, 5.1684", \
                        "0.36771, 0.38340, 0.42732, 0.55245, 0.92191, 2.0136, 5.1685", \
                        "0.77163, 0.79578, 0.84519, 0.96015, 1.2936, 2.2897, 5.2356", \
                        "1.6474, 1.6883, 1.7736, 1.9241, 2.2316, 3.1307, 5.8302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017116, 0.022831, 0.038284, 0.079560, 0.18982, 0.48420, 1.2705", \
                        "0.018723, 0.023585, 0.038277, 0.079545, 0.18981, 0.48424, 1.2704", \
                        "0.029476, 0.031718, 0.042235, 0.079685, 0.18981, 0.48425, 1.2704", \
                        "0.083326, 0.072806, 0.067631, 0.090960, 0.19008, 0.48419, 1.2705", \
                        "0.23451, 0.22395, 0.19391, 0.15490, 0.21470, 0.48433, 1.2704", \
                        "0.59576, 0.58010, 0.54510, 0.46450, 0.35789, 0.53126, 1.2706", \
                        "1.4420, 1.4251, 1.3812, 1.2773, 1.0573, 0.83478, 1.3497");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "CIN&!H";
                sdf_cond : "CIN == 1'b1 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031719, 0.041934, 0.069977, 0.14617, 0.35068, 0.89744, 2.3579", \
                        "0.035136, 0.043974, 0.069890, 0.14415, 0.34759, 0.89388, 2.3541", \
                        "0.050107, 0.056874, 0.077751, 0.14458, 0.34268, 0.88657, 2.3458", \
                        "0.088498, 0.095969, 0.11254, 0.16500, 0.34282, 0.87427, 2.3285", \
                        "0.16540, 0.17763, 0.20180, 0.24814, 0.38765, 0.87001, 2.2977", \
                        "0.32084, 0.34016, 0.37939, 0.45092, 0.57683, 0.95963, 2.2762", \
                        "0.62799, 0.66504, 0.73502, 0.85418, 1.0474, 1.3788, 2.4428");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017050, 0.021227, 0.032490, 0.062771, 0.14382, 0.36036, 0.93868", \
                        "0.022965, 0.026943, 0.037873, 0.067809, 0.14864, 0.36510, 0.94331", \
                        "0.036993, 0.041406, 0.051640, 0.080363, 0.16022, 0.37615, 0.95413", \
                        "0.062757, 0.069523, 0.083954, 0.11260, 0.18904, 0.40263, 0.97955", \
                        "0.11089, 0.12117, 0.14311, 0.18545, 0.26306, 0.46831, 1.0401", \
                        "0.20223, 0.21888, 0.25380, 0.31817, 0.43230, 0.63670, 1.1895", \
                        "0.37687, 0.40624, 0.46464, 0.56733, 0.74128, 1.0347, 1.5710");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071107, 0.092997, 0.15501, 0.32293, 0.77154, 1.9694, 5.1686", \
                        "0.080780, 0.10158, 0.15973, 0.32300, 0.77156, 1.9694, 5.1685", \
                        "0.11045, 0.12913, 0.18243, 0.33501, 0.77157, 1.9695, 5.1686", \
                        "0.18658, 0.20368, 0.25150, 0.39008, 0.79629, 1.9693, 5.1684", \
                        "0.36771, 0.38340, 0.42732, 0.55245, 0.92191, 2.0136, 5.1685", \
                        "0.77163, 0.79578, 0.84519, 0.96015, 1.2936, 2.2897, 5.2356", \
                        "1.6474, 1.6883, 1.7736, 1.9241, 2.2316, 3.1307, 5.8302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017116, 0.022831, 0.038284, 0.079560, 0.18982, 0.48420, 1.2705", \
                        "0.018723, 0.023585, 0.038277, 0.079545, 0.18981, 0.48424, 1.2704", \
                        "0.029476, 0.031718, 0.042235, 0.079685, 0.18981, 0.48425, 1.2704", \
                        "0.083326, 0.072806, 0.067631, 0.090960, 0.19008, 0.48419, 1.2705", \
                        "0.23451, 0.22395, 0.19391, 0.15490, 0.21470, 0.48433, 1.2704", \
                        "0.59576, 0.58010, 0.54510, 0.46450, 0.35789, 0.53126, 1.2706", \
                        "1.4420, 1.4251, 1.3812, 1.2773, 1.0573, 0.83478, 1.3497");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031108, 0.041357, 0.069449, 0.14567, 0.35023, 0.89697, 2.3574", \
                        "0.034394, 0.043271, 0.069253, 0.14360, 0.34710, 0.89343, 2.3537", \
                        "0.049194, 0.056016, 0.076989, 0.14393, 0.34217, 0.88606, 2.3454", \
                        "0.087076, 0.094881, 0.11164, 0.16422, 0.34217, 0.87373, 2.3280", \
                        "0.16332, 0.17585, 0.20045, 0.24722, 0.38686, 0.86940, 2.2972", \
                        "0.31616, 0.33730, 0.37724, 0.44956, 0.57593, 0.95886, 2.2755", \
                        "0.61874, 0.65879, 0.73124, 0.85198, 1.0460, 1.3779, 2.4421");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016634, 0.020805, 0.032057, 0.062324, 0.14337, 0.35989, 0.93820", \
                        "0.022595, 0.026558, 0.037469, 0.067381, 0.14818, 0.36464, 0.94292", \
                        "0.036619, 0.041017, 0.051275, 0.079965, 0.15979, 0.37566, 0.95375", \
                        "0.062291, 0.069019, 0.083487, 0.11224, 0.18862, 0.40218, 0.97909", \
                        "0.11010, 0.12056, 0.14263, 0.18505, 0.26271, 0.46793, 1.0397", \
                        "0.20092, 0.21797, 0.25311, 0.31765, 0.43191, 0.63634, 1.1891", \
                        "0.37478, 0.40463, 0.46353, 0.56654, 0.74076, 1.0343, 1.5705");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070858, 0.093233, 0.15496, 0.32297, 0.77145, 1.9694, 5.1686", \
                        "0.080259, 0.10125, 0.15964, 0.32294, 0.77155, 1.9694, 5.1685", \
                        "0.10979, 0.12858, 0.18203, 0.33486, 0.77149, 1.9694, 5.1685", \
                        "0.18582, 0.20290, 0.25070, 0.38966, 0.79614, 1.9695, 5.1686", \
                        "0.36677, 0.38247, 0.42638, 0.55165, 0.92142, 2.0136, 5.1684", \
                        "0.77030, 0.79462, 0.84430, 0.95937, 1.2930, 2.2892, 5.2356", \
                        "1.6453, 1.6866, 1.7723, 1.9231, 2.2310, 3.1299, 5.8299");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017126, 0.022842, 0.038279, 0.079560, 0.18981, 0.48420, 1.2704", \
                        "0.018916, 0.023656, 0.038296, 0.079542, 0.18977, 0.48424, 1.2706", \
                        "0.030200, 0.032227, 0.042432, 0.079698, 0.18978, 0.48421, 1.2705", \
                        "0.086154, 0.075682, 0.068374, 0.091213, 0.19000, 0.48419, 1.2705", \
                        "0.23628, 0.22583, 0.19710, 0.15581, 0.21491, 0.48427, 1.2703", \
                        "0.59720, 0.58162, 0.54693, 0.46743, 0.35870, 0.53143, 1.2706", \
                        "1.4433, 1.4265, 1.3826, 1.2791, 1.0603, 0.83548, 1.3497");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0036242, -0.0046917, -0.0075479, -0.015171, -0.035527, -0.089880, -0.23502", \
                        "-0.0036254, -0.0046936, -0.0075483, -0.015172, -0.035527, -0.089881, -0.23502", \
                        "-0.0036255, -0.0046946, -0.0075495, -0.015172, -0.035527, -0.089882, -0.23502", \
                        "-0.0036260, -0.0046947, -0.0075493, -0.015173, -0.035527, -0.089882, -0.23502", \
                        "-0.0036245, -0.0046949, -0.0075492, -0.015173, -0.035528, -0.089882, -0.23502", \
                        "-0.0036249, -0.0046939, -0.0075498, -0.015172, -0.035528, -0.089883, -0.23502", \
                        "-0.0036263, -0.0046941, -0.0075494, -0.015172, -0.035528, -0.089883, -0.23503");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0023421, 0.0012747, -0.0015799, -0.0092028, -0.029556, -0.083913, -0.22906", \
                        "0.0023458, 0.0012761, -0.0015784, -0.0092012, -0.029556, -0.083912, -0.22906", \
                        "0.0023463, 0.0012769, -0.0015778, -0.0092004, -0.029556, -0.083911, -0.22906", \
                        "0.0023463, 0.0012773, -0.0015773, -0.0091997, -0.029556, -0.083911, -0.22906", \
                        "0.0023442, 0.0012771, -0.0015777, -0.0091999, -0.029555, -0.083911, -0.22906", \
                        "0.0023452, 0.0012767, -0.0015775, -0.0092002, -0.029555, -0.083910, -0.22906", \
                        "0.0023471, 0.0012766, -0.0015773, -0.0092000, -0.029555, -0.083910, -0.22906");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&H";
                sdf_cond : "A == 1'b0 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031108, 0.041357, 0.069449, 0.14567, 0.35023, 0.89697, 2.3574", \
                        "0.034394, 0.043271, 0.069253, 0.14360, 0.34710, 0.89343, 2.3537", \
                        "0.049194, 0.056016, 0.076989, 0.14393, 0.34217, 0.88606, 2.3454", \
                        "0.087076, 0.094881, 0.11164, 0.16422, 0.34217, 0.87373, 2.3280", \
                        "0.16332, 0.17585, 0.20045, 0.24722, 0.38686, 0.86940, 2.2972", \
                        "0.31616, 0.33730, 0.37724, 0.44956, 0.57593, 0.95886, 2.2755", \
                        "0.61873, 0.65879, 0.73124, 0.85198, 1.0460, 1.3779, 2.4421");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016634, 0.020805, 0.032057, 0.062324, 0.14337, 0.35989, 0.93820", \
                        "0.022595, 0.026558, 0.037469, 0.067381, 0.14818, 0.36464, 0.94292", \
                        "0.036619, 0.041017, 0.051275, 0.079965, 0.15979, 0.37566, 0.95375", \
                        "0.062276, 0.069019, 0.083487, 0.11224, 0.18862, 0.40218, 0.97909", \
                        "0.11010, 0.12056, 0.14263, 0.18505, 0.26271, 0.46793, 1.0397", \
                        "0.20092, 0.21797, 0.25311, 0.31765, 0.43191, 0.63634, 1.1891", \
                        "0.37478, 0.40463, 0.46353, 0.56654, 0.74076, 1.0343, 1.5705");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070855, 0.093233, 0.15496, 0.32297, 0.77145, 1.9694, 5.1686", \
                        "0.080259, 0.10125, 0.15964, 0.32294, 0.77155, 1.9694, 5.1685", \
                        "0.10979, 0.12858, 0.18203, 0.33486, 0.77149, 1.9694, 5.1685", \
                        "0.18582, 0.20290, 0.25070, 0.38966, 0.79614, 1.9695, 5.1686", \
                        "0.36677, 0.38247, 0.42638, 0.55165, 0.92142, 2.0136, 5.1684", \
                        "0.77030, 0.79462, 0.84430, 0.95937, 1.2930, 2.2892, 5.2356", \
                        "1.6453, 1.6866, 1.7723, 1.9231, 2.2310, 3.1299, 5.8299");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017126, 0.022842, 0.038279, 0.079560, 0.18981, 0.48420, 1.2704", \
                        "0.018916, 0.023656, 0.038296, 0.079542, 0.18977, 0.48424, 1.2706", \
                        "0.030200, 0.032227, 0.042432, 0.079698, 0.18978, 0.48421, 1.2705", \
                        "0.086154, 0.075682, 0.068374, 0.091213, 0.19000, 0.48419, 1.2705", \
                        "0.23628, 0.22583, 0.19710, 0.15581, 0.21491, 0.48427, 1.2703", \
                        "0.59720, 0.58162, 0.54693, 0.46743, 0.35870, 0.53143, 1.2706", \
                        "1.4433, 1.4265, 1.3826, 1.2791, 1.0603, 0.83548, 1.3497");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A&H";
                sdf_cond : "A == 1'b1 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031108, 0.041357, 0.069449, 0.14567, 0.35023, 0.89697, 2.3574", \
                        "0.034394, 0.043271, 0.069253, 0.14360, 0.34710, 0.89343, 2.3537", \
                        "0.049194, 0.056016, 0.076989, 0.14393, 0.34217, 0.88606, 2.3454", \
                        "0.087076, 0.094881, 0.11164, 0.16422, 0.34217, 0.87373, 2.3280", \
                        "0.16332, 0.17585, 0.20045, 0.24722, 0.38686, 0.86940, 2.2972", \
                        "0.31616, 0.33730, 0.37724, 0.44956, 0.57593, 0.95886, 2.2755", \
                        "0.61874, 0.65879, 0.73124, 0.85198, 1.0460, 1.3779, 2.4421");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016634, 0.020805, 0.032057, 0.062324, 0.14337, 0.35989, 0.93820", \
                        "0.022595, 0.026558, 0.037469, 0.067380, 0.14818, 0.36464, 0.94292", \
                        "0.036619, 0.041017, 0.051275, 0.079965, 0.15979, 0.37566, 0.95375", \
                        "0.062291, 0.069019, 0.083487, 0.11224, 0.18862, 0.40218, 0.97909", \
                        "0.11010, 0.12056, 0.14263, 0.18505, 0.26271, 0.46793, 1.0397", \
                        "0.20092, 0.21797, 0.25311, 0.31765, 0.43191, 0.63634, 1.1891", \
                        "0.37478, 0.40463, 0.46353, 0.56654, 0.74076, 1.0343, 1.5705");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070858, 0.093233, 0.15496, 0.32297, 0.77145, 1.9694, 5.1686", \
                        "0.080258, 0.10125, 0.15964, 0.32294, 0.77155, 1.9694, 5.1685", \
                        "0.10979, 0.12858, 0.18203, 0.33486, 0.77149, 1.9694, 5.1685", \
                        "0.18582, 0.20290, 0.25070, 0.38966, 0.79614, 1.9695, 5.1686", \
                        "0.36677, 0.38247, 0.42638, 0.55165, 0.92142, 2.0136, 5.1684", \
                        "0.77030, 0.79462, 0.84430, 0.95937, 1.2930, 2.2892, 5.2356", \
                        "1.6453, 1.6866, 1.7723, 1.9231, 2.2310, 3.1299, 5.8299");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017126, 0.022842, 0.038279, 0.079560, 0.18981, 0.48420, 1.2704", \
                        "0.018916, 0.023656, 0.038296, 0.079542, 0.18977, 0.48424, 1.2706", \
                        "0.030200, 0.032227, 0.042432, 0.079698, 0.18978, 0.48421, 1.2705", \
                        "0.086010, 0.075682, 0.068374, 0.091213, 0.19000, 0.48419, 1.2705", \
                        "0.23628, 0.22583, 0.19710, 0.15581, 0.21491, 0.48427, 1.2703", \
                        "0.59720, 0.58162, 0.54693, 0.46743, 0.35870, 0.53143, 1.2706", \
                        "1.4433, 1.4265, 1.3826, 1.2791, 1.0603, 0.83548, 1.3497");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038432, 0.049263, 0.078094, 0.15492, 0.35980, 0.90670, 2.3671", \
                        "0.045557, 0.056180, 0.084773, 0.16145, 0.36630, 0.91319, 2.3737", \
                        "0.064171, 0.074107, 0.10162, 0.17730, 0.38160, 0.92827, 2.3886", \
                        "0.10977, 0.11941, 0.14490, 0.21699, 0.41839, 0.96367, 2.4235", \
                        "0.20523, 0.22017, 0.24986, 0.31811, 0.50999, 1.0484, 2.5050", \
                        "0.38879, 0.41579, 0.46898, 0.55905, 0.74254, 1.2577, 2.6992", \
                        "0.74551, 0.79364, 0.88959, 1.0530, 1.2982, 1.7883, 3.1760");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019358, 0.023658, 0.035083, 0.065494, 0.14663, 0.36323, 0.94157", \
                        "0.025843, 0.030158, 0.041593, 0.071994, 0.15311, 0.36969, 0.94804", \
                        "0.039938, 0.044842, 0.056565, 0.087062, 0.16812, 0.38466, 0.96299", \
                        "0.064284, 0.072199, 0.088713, 0.12139, 0.20290, 0.41930, 0.99737", \
                        "0.10385, 0.11692, 0.14382, 0.19328, 0.28203, 0.49946, 1.0772", \
                        "0.16798, 0.18995, 0.23449, 0.31485, 0.44892, 0.68243, 1.2619", \
                        "0.26576, 0.30425, 0.38098, 0.51526, 0.73262, 1.0761, 1.6856");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068655, 0.092002, 0.15500, 0.32300, 0.77152, 1.9695, 5.1686", \
                        "0.068723, 0.092078, 0.15499, 0.32295, 0.77150, 1.9695, 5.1687", \
                        "0.072084, 0.094064, 0.15519, 0.32299, 0.77148, 1.9694, 5.1684", \
                        "0.086885, 0.10722, 0.16342, 0.32398, 0.77149, 1.9695, 5.1687", \
                        "0.12543, 0.14466, 0.19821, 0.34587, 0.77342, 1.9695, 5.1685", \
                        "0.21208, 0.23546, 0.28693, 0.42778, 0.82231, 1.9714, 5.1686", \
                        "0.37493, 0.41106, 0.48803, 0.63505, 1.0098, 2.0705, 5.1692");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017108, 0.022845, 0.038275, 0.079558, 0.18980, 0.48423, 1.2706", \
                        "0.017274, 0.022928, 0.038290, 0.079563, 0.18978, 0.48424, 1.2705", \
                        "0.020962, 0.025434, 0.039195, 0.079569, 0.18982, 0.48421, 1.2705", \
                        "0.033402, 0.038172, 0.049018, 0.083160, 0.18980, 0.48425, 1.2704", \
                        "0.056796, 0.063801, 0.079155, 0.10928, 0.19747, 0.48424, 1.2704", \
                        "0.10024, 0.11067, 0.13375, 0.17772, 0.25787, 0.49760, 1.2703", \
                        "0.18806, 0.20281, 0.23607, 0.30141, 0.41878, 0.62671, 1.2895");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0021213, -0.0031902, -0.0060450, -0.013669, -0.034024, -0.088379, -0.23353", \
                        "-0.0021239, -0.0031938, -0.0060459, -0.013669, -0.034024, -0.088379, -0.23353", \
                        "-0.0021201, -0.0031919, -0.0060457, -0.013667, -0.034026, -0.088379, -0.23351", \
                        "-0.0021213, -0.0031902, -0.0060455, -0.013669, -0.034024, -0.088380, -0.23352", \
                        "-0.0021196, -0.0031897, -0.0060453, -0.013669, -0.034024, -0.088379, -0.23352", \
                        "-0.0021207, -0.0031903, -0.0060452, -0.013668, -0.034024, -0.088379, -0.23352", \
                        "-0.0021213, -0.0031907, -0.0060454, -0.013668, -0.034024, -0.088379, -0.23352");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00085993, -0.00020911, -0.0030638, -0.010686, -0.031031, -0.085397, -0.23053", \
                        "0.00085982, -0.00020602, -0.0030638, -0.010687, -0.031042, -0.085399, -0.23054", \
                        "0.00085973, -0.00020930, -0.0030638, -0.010687, -0.031042, -0.085397, -0.23055", \
                        "0.00086178, -0.00020930, -0.0030639, -0.010686, -0.031042, -0.085398, -0.23055", \
                        "0.00085839, -0.00020947, -0.0030635, -0.010686, -0.031041, -0.085397, -0.23054", \
                        "0.00085997, -0.00020943, -0.0030637, -0.010686, -0.031042, -0.085397, -0.23054", \
                        "0.00085855, -0.00021092, -0.0030642, -0.010685, -0.031042, -0.085397, -0.23054");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&CIN";
                sdf_cond : "A == 1'b0 && CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038432, 0.049263, 0.078094, 0.15492, 0.35980, 0.90670, 2.3671", \
                        "0.045557, 0.056180, 0.084773, 0.16145, 0.36630, 0.91319, 2.3737", \
                        "0.064171, 0.074107, 0.10162, 0.17730, 0.38160, 0.92827, 2.3886", \
                        "0.10977, 0.11941, 0.14490, 0.21699, 0.41839, 0.96367, 2.4235", \
                        "0.20523, 0.22017, 0.24986, 0.31811, 0.50999, 1.0484, 2.5050", \
                        "0.38879, 0.41579, 0.46898, 0.55905, 0.74254, 1.2577, 2.6992", \
                        "0.74551, 0.79364, 0.88959, 1.0530, 1.2982, 1.7883, 3.1760");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019358, 0.023658, 0.035083, 0.065494, 0.14663, 0.36323, 0.94157", \
                        "0.025843, 0.030158, 0.041593, 0.071994, 0.15311, 0.36969, 0.94804", \
                        "0.039938, 0.044842, 0.056565, 0.087062, 0.16812, 0.38466, 0.96299", \
                        "0.064284, 0.072199, 0.088713, 0.12139, 0.20290, 0.41930, 0.99737", \
                        "0.10385, 0.11692, 0.14382, 0.19328, 0.28203, 0.49946, 1.0772", \
                        "0.16798, 0.18995, 0.23449, 0.31485, 0.44892, 0.68243, 1.2619", \
                        "0.26576, 0.30425, 0.38098, 0.51526, 0.73262, 1.0761, 1.6856");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068655, 0.091953, 0.15499, 0.32300, 0.77152, 1.9695, 5.1684", \
                        "0.068723, 0.092078, 0.15498, 0.32290, 0.77144, 1.9695, 5.1686", \
                        "0.071895, 0.093952, 0.15519, 0.32299, 0.77143, 1.9694, 5.1684", \
                        "0.086738, 0.10722, 0.16337, 0.32392, 0.77149, 1.9695, 5.1687", \
                        "0.12543, 0.14466, 0.19821, 0.34579, 0.77337, 1.9694, 5.1685", \
                        "0.21202, 0.23546, 0.28693, 0.42778, 0.82212, 1.9714, 5.1685", \
                        "0.37410, 0.41048, 0.48802, 0.63505, 1.0098, 2.0704, 5.1692");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017080, 0.022845, 0.038275, 0.079558, 0.18979, 0.48422, 1.2704", \
                        "0.017252, 0.022847, 0.038287, 0.079556, 0.18978, 0.48418, 1.2705", \
                        "0.020555, 0.025178, 0.039051, 0.079562, 0.18981, 0.48421, 1.2705", \
                        "0.032691, 0.037672, 0.048595, 0.082516, 0.18980, 0.48425, 1.2704", \
                        "0.055702, 0.062825, 0.078341, 0.10880, 0.19725, 0.48423, 1.2704", \
                        "0.098635, 0.10948, 0.13250, 0.17694, 0.25725, 0.49743, 1.2703", \
                        "0.18557, 0.20086, 0.23443, 0.30012, 0.41785, 0.62622, 1.2893");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!CIN";
                sdf_cond : "A == 1'b1 && CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037895, 0.048667, 0.077419, 0.15415, 0.35900, 0.90585, 2.3663", \
                        "0.045109, 0.055688, 0.084195, 0.16077, 0.36552, 0.91238, 2.3728", \
                        "0.063734, 0.073679, 0.10114, 0.17672, 0.38089, 0.92749, 2.3878", \
                        "0.10910, 0.11886, 0.14445, 0.21651, 0.41781, 0.96296, 2.4227", \
                        "0.20420, 0.21926, 0.24913, 0.31766, 0.50952, 1.0477, 2.5043", \
                        "0.38719, 0.41421, 0.46793, 0.55825, 0.74209, 1.2572, 2.6986", \
                        "0.74306, 0.79149, 0.88794, 1.0518, 1.2974, 1.7878, 3.1755");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018586, 0.022867, 0.034274, 0.064673, 0.14579, 0.36238, 0.94074", \
                        "0.025041, 0.029364, 0.040779, 0.071171, 0.15228, 0.36887, 0.94720", \
                        "0.038990, 0.043939, 0.055704, 0.086234, 0.16729, 0.38382, 0.96212", \
                        "0.063009, 0.071026, 0.087693, 0.12049, 0.20206, 0.41847, 0.99656", \
                        "0.10228, 0.11556, 0.14257, 0.19221, 0.28110, 0.49862, 1.0764", \
                        "0.16605, 0.18825, 0.23304, 0.31352, 0.44787, 0.68152, 1.2611", \
                        "0.26324, 0.30200, 0.37894, 0.51370, 0.73131, 1.0750, 1.6847");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068498, 0.092002, 0.15500, 0.32281, 0.77149, 1.9694, 5.1686", \
                        "0.068722, 0.091969, 0.15499, 0.32295, 0.77150, 1.9695, 5.1687", \
                        "0.072084, 0.094064, 0.15519, 0.32297, 0.77148, 1.9694, 5.1684", \
                        "0.086885, 0.10701, 0.16342, 0.32398, 0.77146, 1.9694, 5.1685", \
                        "0.12516, 0.14450, 0.19810, 0.34587, 0.77342, 1.9695, 5.1684", \
                        "0.21208, 0.23537, 0.28666, 0.42776, 0.82231, 1.9714, 5.1686", \
                        "0.37493, 0.41106, 0.48803, 0.63483, 1.0097, 2.0705, 5.1692");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017108, 0.022845, 0.038273, 0.079549, 0.18980, 0.48423, 1.2706", \
                        "0.017274, 0.022928, 0.038290, 0.079563, 0.18978, 0.48424, 1.2704", \
                        "0.020962, 0.025434, 0.039195, 0.079569, 0.18982, 0.48420, 1.2705", \
                        "0.033402, 0.038172, 0.049018, 0.083160, 0.18980, 0.48425, 1.2704", \
                        "0.056796, 0.063801, 0.079155, 0.10928, 0.19747, 0.48424, 1.2704", \
                        "0.10024, 0.11067, 0.13375, 0.17772, 0.25787, 0.49760, 1.2703", \
                        "0.18806, 0.20281, 0.23607, 0.30141, 0.41878, 0.62671, 1.2895");
                }
            }
        }
    }
}
