/* gatelabs standard cells at ss_n40C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_n40C_1v60_vddl1v40") {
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
    operating_conditions ("ss_n40C_1v60_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.016204;
        leakage_power () {
            value : 0.016643;
            when : "!A";
        }
        leakage_power () {
            value : 0.015765;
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
            capacitance : 0.0043677;
            rise_capacitance : 0.0043679;
            fall_capacitance : 0.0043675;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11657;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.097997, 0.10875, 0.13769, 0.21415, 0.42963, 1.0523, 2.8639", \
                        "0.10490, 0.11566, 0.14453, 0.22102, 0.43656, 1.0592, 2.8708", \
                        "0.12080, 0.13146, 0.16017, 0.23663, 0.45239, 1.0752, 2.8868", \
                        "0.15790, 0.16840, 0.19684, 0.27317, 0.48931, 1.1126, 2.9243", \
                        "0.24079, 0.25131, 0.27951, 0.35563, 0.57183, 1.1956, 3.0077", \
                        "0.40516, 0.41606, 0.44484, 0.52105, 0.73711, 1.3610, 3.1736", \
                        "0.73904, 0.75087, 0.78069, 0.85694, 1.0729, 1.6969, 3.5097");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.60646, 0.61612, 0.63773, 0.68054, 0.76269, 0.93776, 1.3910", \
                        "0.60888, 0.61846, 0.64009, 0.68300, 0.76513, 0.94017, 1.3935", \
                        "0.62097, 0.63064, 0.65214, 0.69501, 0.77717, 0.95224, 1.4054", \
                        "0.65986, 0.66943, 0.69096, 0.73376, 0.81588, 0.99093, 1.4442", \
                        "0.76094, 0.77042, 0.79197, 0.83464, 0.91670, 1.0917, 1.5450", \
                        "1.0028, 1.0123, 1.0338, 1.0765, 1.1585, 1.3334, 1.7866", \
                        "1.5552, 1.5648, 1.5863, 1.6290, 1.7110, 1.8859, 2.3390");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.041797, 0.053649, 0.087063, 0.18490, 0.47485, 1.3219, 3.7897", \
                        "0.041820, 0.053615, 0.087052, 0.18491, 0.47483, 1.3219, 3.7898", \
                        "0.041789, 0.053525, 0.087062, 0.18490, 0.47486, 1.3218, 3.7898", \
                        "0.041703, 0.053468, 0.086985, 0.18483, 0.47500, 1.3219, 3.7897", \
                        "0.042584, 0.054103, 0.087169, 0.18492, 0.47496, 1.3219, 3.7897", \
                        "0.046721, 0.057694, 0.089729, 0.18607, 0.47513, 1.3219, 3.7897", \
                        "0.055275, 0.064919, 0.094436, 0.18778, 0.47614, 1.3223, 3.7898");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057464, 0.062080, 0.073740, 0.10105, 0.16791, 0.35546, 0.93505", \
                        "0.057574, 0.062077, 0.073651, 0.10106, 0.16791, 0.35546, 0.93509", \
                        "0.057367, 0.062099, 0.073728, 0.10104, 0.16793, 0.35547, 0.93516", \
                        "0.057620, 0.062043, 0.073654, 0.10101, 0.16786, 0.35547, 0.93515", \
                        "0.057574, 0.062105, 0.073744, 0.10107, 0.16790, 0.35546, 0.93513", \
                        "0.057575, 0.062101, 0.073713, 0.10101, 0.16787, 0.35546, 0.93483", \
                        "0.057553, 0.062007, 0.073725, 0.10107, 0.16792, 0.35531, 0.93503");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.021548, 0.022861, 0.026616, 0.037231, 0.067569, 0.15554, 0.41134", \
                        "0.021486, 0.022796, 0.026548, 0.037166, 0.067514, 0.15549, 0.41128", \
                        "0.021445, 0.022742, 0.026474, 0.037085, 0.067469, 0.15546, 0.41126", \
                        "0.021555, 0.022835, 0.026529, 0.037128, 0.067573, 0.15563, 0.41146", \
                        "0.022808, 0.024072, 0.027733, 0.038300, 0.068763, 0.15690, 0.41279", \
                        "0.026048, 0.027296, 0.030924, 0.041440, 0.071875, 0.16006, 0.41604", \
                        "0.033406, 0.034624, 0.038209, 0.048667, 0.079032, 0.16723, 0.42334");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032887, 0.031742, 0.028351, 0.018295, -0.011550, -0.099287, -0.35521", \
                        "0.032404, 0.031260, 0.027874, 0.017820, -0.012025, -0.099763, -0.35568", \
                        "0.031807, 0.030661, 0.027272, 0.017215, -0.012639, -0.10038, -0.35629", \
                        "0.031261, 0.030115, 0.026719, 0.016653, -0.013211, -0.10095, -0.35686", \
                        "0.030865, 0.029719, 0.026321, 0.016252, -0.013620, -0.10137, -0.35726", \
                        "0.030578, 0.029434, 0.026042, 0.015965, -0.013911, -0.10165, -0.35756", \
                        "0.031137, 0.029990, 0.026593, 0.016522, -0.013364, -0.10111, -0.35700");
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.097997, 0.10875, 0.13769, 0.21415, 0.42963, 1.0523, 2.8639", \
                        "0.10490, 0.11566, 0.14453, 0.22102, 0.43656, 1.0592, 2.8708", \
                        "0.12080, 0.13146, 0.16017, 0.23663, 0.45239, 1.0752, 2.8868", \
                        "0.15790, 0.16840, 0.19684, 0.27317, 0.48931, 1.1126, 2.9243", \
                        "0.24079, 0.25131, 0.27951, 0.35563, 0.57183, 1.1956, 3.0077", \
                        "0.40516, 0.41606, 0.44484, 0.52105, 0.73711, 1.3610, 3.1736", \
                        "0.73904, 0.75087, 0.78069, 0.85694, 1.0729, 1.6969, 3.5097");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.60646, 0.61612, 0.63773, 0.68054, 0.76269, 0.93776, 1.3910", \
                        "0.60888, 0.61846, 0.64009, 0.68300, 0.76513, 0.94017, 1.3935", \
                        "0.62097, 0.63064, 0.65214, 0.69501, 0.77717, 0.95224, 1.4054", \
                        "0.65986, 0.66943, 0.69096, 0.73376, 0.81588, 0.99093, 1.4442", \
                        "0.76094, 0.77042, 0.79197, 0.83464, 0.91670, 1.0917, 1.5450", \
                        "1.0028, 1.0123, 1.0338, 1.0765, 1.1585, 1.3334, 1.7866", \
                        "1.5552, 1.5648, 1.5863, 1.6290, 1.7110, 1.8859, 2.3390");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.041797, 0.053649, 0.087063, 0.18490, 0.47485, 1.3219, 3.7897", \
                        "0.041820, 0.053615, 0.087052, 0.18491, 0.47483, 1.3219, 3.7898", \
                        "0.041789, 0.053525, 0.087062, 0.18490, 0.47486, 1.3218, 3.7898", \
                        "0.041703, 0.053468, 0.086985, 0.18483, 0.47500, 1.3219, 3.7897", \
                        "0.042584, 0.054103, 0.087169, 0.18492, 0.47496, 1.3219, 3.7897", \
                        "0.046721, 0.057694, 0.089729, 0.18607, 0.47513, 1.3219, 3.7897", \
                        "0.055275, 0.064919, 0.094436, 0.18778, 0.47614, 1.3223, 3.7898");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057464, 0.062080, 0.073740, 0.10105, 0.16791, 0.35546, 0.93505", \
                        "0.057574, 0.062077, 0.073651, 0.10106, 0.16791, 0.35546, 0.93509", \
                        "0.057367, 0.062099, 0.073728, 0.10104, 0.16793, 0.35547, 0.93516", \
                        "0.057620, 0.062043, 0.073654, 0.10101, 0.16786, 0.35547, 0.93515", \
                        "0.057574, 0.062105, 0.073744, 0.10107, 0.16790, 0.35546, 0.93513", \
                        "0.057575, 0.062101, 0.073713, 0.10101, 0.16787, 0.35546, 0.93483", \
                        "0.057553, 0.062007, 0.073725, 0.10107, 0.16792, 0.35531, 0.93503");
                }
            }
        }
    }
}
