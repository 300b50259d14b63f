/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_n40C_1v95") {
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
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.9500);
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
        cell_leakage_power : 0.037414;
        leakage_power () {
            value : 0.037070;
            when : "!A";
        }
        leakage_power () {
            value : 0.037758;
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
            capacitance : 0.0048405;
            rise_capacitance : 0.0048403;
            fall_capacitance : 0.0048407;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13937;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034390, 0.041499, 0.059481, 0.10489, 0.22373, 0.53951, 1.3822", \
                        "0.038595, 0.045605, 0.063544, 0.10905, 0.22811, 0.54398, 1.3867", \
                        "0.045895, 0.052817, 0.070592, 0.11614, 0.23532, 0.55139, 1.3942", \
                        "0.055421, 0.062333, 0.080134, 0.12566, 0.24494, 0.56128, 1.4043", \
                        "0.066248, 0.073586, 0.091453, 0.13675, 0.25610, 0.57264, 1.4157", \
                        "0.073461, 0.082798, 0.10217, 0.14714, 0.26593, 0.58257, 1.4260", \
                        "0.067490, 0.079648, 0.10312, 0.14836, 0.26613, 0.58216, 1.4257");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16102, 0.16679, 0.17882, 0.20175, 0.24663, 0.34705, 0.60521", \
                        "0.16281, 0.16860, 0.18058, 0.20351, 0.24836, 0.34878, 0.60690", \
                        "0.17319, 0.17896, 0.19096, 0.21385, 0.25869, 0.35912, 0.61729", \
                        "0.19901, 0.20479, 0.21676, 0.23965, 0.28449, 0.38493, 0.64302", \
                        "0.24339, 0.24918, 0.26118, 0.28409, 0.32896, 0.42938, 0.68760", \
                        "0.31620, 0.32200, 0.33401, 0.35700, 0.40208, 0.50301, 0.76154", \
                        "0.45408, 0.45989, 0.47193, 0.49495, 0.54005, 0.64085, 0.89972");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020522, 0.029639, 0.053326, 0.11632, 0.28544, 0.73781, 1.9460", \
                        "0.020594, 0.029654, 0.053355, 0.11630, 0.28553, 0.73782, 1.9459", \
                        "0.020911, 0.029839, 0.053389, 0.11631, 0.28573, 0.73808, 1.9464", \
                        "0.022076, 0.030683, 0.053982, 0.11656, 0.28579, 0.73811, 1.9462", \
                        "0.026064, 0.033589, 0.055272, 0.11711, 0.28586, 0.73799, 1.9462", \
                        "0.035845, 0.042314, 0.060301, 0.11800, 0.28614, 0.73834, 1.9463", \
                        "0.050309, 0.057157, 0.071273, 0.12120, 0.28628, 0.73835, 1.9465");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021426, 0.025235, 0.033413, 0.051367, 0.094675, 0.21367, 0.54830", \
                        "0.021434, 0.025226, 0.033447, 0.051387, 0.094705, 0.21369, 0.54825", \
                        "0.021436, 0.025231, 0.033459, 0.051391, 0.094706, 0.21366, 0.54826", \
                        "0.021450, 0.025244, 0.033470, 0.051404, 0.094709, 0.21366, 0.54826", \
                        "0.021640, 0.025386, 0.033570, 0.051475, 0.094735, 0.21369, 0.54830", \
                        "0.021578, 0.025372, 0.033645, 0.051685, 0.095187, 0.21457, 0.54865", \
                        "0.021687, 0.025483, 0.033775, 0.051785, 0.095198, 0.21433, 0.54956");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027969, 0.029705, 0.034189, 0.045760, 0.076114, 0.15691, 0.37254", \
                        "0.027951, 0.029663, 0.034137, 0.045735, 0.076136, 0.15699, 0.37262", \
                        "0.028199, 0.029880, 0.034314, 0.045924, 0.076377, 0.15729, 0.37294", \
                        "0.029617, 0.031258, 0.035637, 0.047202, 0.077720, 0.15867, 0.37437", \
                        "0.033549, 0.035129, 0.039416, 0.050912, 0.081386, 0.16240, 0.37817", \
                        "0.042913, 0.044431, 0.048609, 0.059964, 0.090364, 0.17136, 0.38719", \
                        "0.064423, 0.065836, 0.069866, 0.081012, 0.11120, 0.19211, 0.40797");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050928, 0.049433, 0.045383, 0.034371, 0.0043611, -0.076297, -0.29180", \
                        "0.049616, 0.048089, 0.044046, 0.033016, 0.0029940, -0.077654, -0.29315", \
                        "0.048770, 0.047248, 0.043188, 0.032143, 0.0021329, -0.078520, -0.29403", \
                        "0.048884, 0.047364, 0.043295, 0.032256, 0.0022306, -0.078422, -0.29402", \
                        "0.049981, 0.048448, 0.044384, 0.033322, 0.0033115, -0.077322, -0.29291", \
                        "0.052671, 0.051139, 0.047065, 0.036006, 0.0059763, -0.074629, -0.29017", \
                        "0.059371, 0.057843, 0.053760, 0.042699, 0.012669, -0.067952, -0.28346");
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
                    values ("0.034390, 0.041499, 0.059481, 0.10489, 0.22373, 0.53951, 1.3822", \
                        "0.038595, 0.045605, 0.063544, 0.10905, 0.22811, 0.54398, 1.3867", \
                        "0.045895, 0.052817, 0.070592, 0.11614, 0.23532, 0.55139, 1.3942", \
                        "0.055421, 0.062333, 0.080134, 0.12566, 0.24494, 0.56128, 1.4043", \
                        "0.066248, 0.073586, 0.091453, 0.13675, 0.25610, 0.57264, 1.4157", \
                        "0.073461, 0.082798, 0.10217, 0.14714, 0.26593, 0.58257, 1.4260", \
                        "0.067490, 0.079648, 0.10312, 0.14836, 0.26613, 0.58216, 1.4257");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16102, 0.16679, 0.17882, 0.20175, 0.24663, 0.34705, 0.60521", \
                        "0.16281, 0.16860, 0.18058, 0.20351, 0.24836, 0.34878, 0.60690", \
                        "0.17319, 0.17896, 0.19096, 0.21385, 0.25869, 0.35912, 0.61729", \
                        "0.19901, 0.20479, 0.21676, 0.23965, 0.28449, 0.38493, 0.64302", \
                        "0.24339, 0.24918, 0.26118, 0.28409, 0.32896, 0.42938, 0.68760", \
                        "0.31620, 0.32200, 0.33401, 0.35700, 0.40208, 0.50301, 0.76154", \
                        "0.45408, 0.45989, 0.47193, 0.49495, 0.54005, 0.64085, 0.89972");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020522, 0.029639, 0.053326, 0.11632, 0.28544, 0.73781, 1.9460", \
                        "0.020594, 0.029654, 0.053355, 0.11630, 0.28553, 0.73782, 1.9459", \
                        "0.020911, 0.029839, 0.053389, 0.11631, 0.28573, 0.73808, 1.9464", \
                        "0.022076, 0.030683, 0.053982, 0.11656, 0.28579, 0.73811, 1.9462", \
                        "0.026064, 0.033589, 0.055272, 0.11711, 0.28586, 0.73799, 1.9462", \
                        "0.035845, 0.042314, 0.060301, 0.11800, 0.28614, 0.73834, 1.9463", \
                        "0.050309, 0.057157, 0.071273, 0.12120, 0.28628, 0.73835, 1.9465");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021426, 0.025235, 0.033413, 0.051367, 0.094675, 0.21367, 0.54830", \
                        "0.021434, 0.025226, 0.033447, 0.051387, 0.094705, 0.21369, 0.54825", \
                        "0.021436, 0.025231, 0.033459, 0.051391, 0.094706, 0.21366, 0.54826", \
                        "0.021450, 0.025244, 0.033470, 0.051404, 0.094709, 0.21366, 0.54826", \
                        "0.021640, 0.025386, 0.033570, 0.051475, 0.094735, 0.21369, 0.54830", \
                        "0.021578, 0.025372, 0.033645, 0.051685, 0.095187, 0.21457, 0.54865", \
                        "0.021687, 0.025483, 0.033775, 0.051785, 0.095198, 0.21433, 0.54956");
                }
            }
        }
    }
}
