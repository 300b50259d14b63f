/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_125C_1v95") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 1.9583;
        leakage_power () {
            value : 1.9583;
            when : "!A";
        }
        leakage_power () {
            value : 1.9583;
            when : "A";
        }
        is_level_shifter : true;
        level_shifter_type : "HL";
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
            capacitance : 0.0023289;
            rise_capacitance : 0.0023290;
            fall_capacitance : 0.0023289;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.16179;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046513, 0.052970, 0.068809, 0.10897, 0.21451, 0.49526, 1.2446", \
                        "0.049750, 0.056172, 0.071969, 0.11216, 0.21768, 0.49851, 1.2478", \
                        "0.057614, 0.063933, 0.079585, 0.11973, 0.22542, 0.50626, 1.2557", \
                        "0.068608, 0.075230, 0.091089, 0.13126, 0.23692, 0.51781, 1.2673", \
                        "0.080550, 0.088040, 0.10475, 0.14497, 0.25073, 0.53167, 1.2811", \
                        "0.088489, 0.097459, 0.11712, 0.15942, 0.26587, 0.54708, 1.2965", \
                        "0.080060, 0.090738, 0.11473, 0.16443, 0.27552, 0.56147, 1.3114");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053975, 0.059251, 0.071185, 0.098734, 0.16878, 0.35470, 0.85083", \
                        "0.057163, 0.062408, 0.074315, 0.10188, 0.17194, 0.35785, 0.85397", \
                        "0.066045, 0.071242, 0.083105, 0.11069, 0.18083, 0.36684, 0.86301", \
                        "0.082806, 0.088428, 0.10096, 0.12902, 0.19917, 0.38517, 0.88132", \
                        "0.10766, 0.11398, 0.12776, 0.15722, 0.22823, 0.41436, 0.91044", \
                        "0.14832, 0.15587, 0.17197, 0.20459, 0.27689, 0.46355, 0.95985", \
                        "0.21622, 0.22564, 0.24569, 0.28577, 0.36616, 0.55652, 1.0535");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019401, 0.026439, 0.046006, 0.10008, 0.24587, 0.63552, 1.6756", \
                        "0.019460, 0.026484, 0.045954, 0.10004, 0.24604, 0.63569, 1.6757", \
                        "0.019878, 0.026806, 0.046114, 0.10012, 0.24600, 0.63573, 1.6757", \
                        "0.022558, 0.029043, 0.047565, 0.10052, 0.24597, 0.63569, 1.6758", \
                        "0.027515, 0.033971, 0.051098, 0.10199, 0.24665, 0.63547, 1.6756", \
                        "0.035911, 0.043361, 0.060737, 0.10831, 0.24947, 0.63683, 1.6754", \
                        "0.050243, 0.058946, 0.079647, 0.12656, 0.26241, 0.64512, 1.6774");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015619, 0.020325, 0.032495, 0.065934, 0.15920, 0.41112, 1.0848", \
                        "0.015639, 0.020351, 0.032512, 0.065924, 0.15922, 0.41130, 1.0850", \
                        "0.015833, 0.020528, 0.032651, 0.065952, 0.15916, 0.41141, 1.0848", \
                        "0.018577, 0.023226, 0.034959, 0.067051, 0.15926, 0.41141, 1.0850", \
                        "0.022964, 0.027787, 0.039332, 0.070354, 0.16090, 0.41159, 1.0849", \
                        "0.030776, 0.036071, 0.048197, 0.077710, 0.16401, 0.41313, 1.0850", \
                        "0.045801, 0.052027, 0.066113, 0.097274, 0.17909, 0.41942, 1.0869");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0077097, 0.0092734, 0.014030, 0.025405, 0.055877, 0.13653, 0.35215", \
                        "0.0074370, 0.0091375, 0.013580, 0.025118, 0.055433, 0.13626, 0.35188", \
                        "0.0073394, 0.0089889, 0.013383, 0.024916, 0.055311, 0.13611, 0.35176", \
                        "0.0080699, 0.0096550, 0.013954, 0.025443, 0.055853, 0.13669, 0.35234", \
                        "0.011067, 0.012584, 0.016757, 0.028101, 0.058446, 0.13930, 0.35498", \
                        "0.019664, 0.021075, 0.025063, 0.036139, 0.066271, 0.14704, 0.36275", \
                        "0.041269, 0.042467, 0.046148, 0.056789, 0.086410, 0.16678, 0.38234");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014913, 0.013452, 0.0094314, -0.0016674, -0.031767, -0.11244, -0.32800", \
                        "0.014697, 0.013223, 0.0091937, -0.0019017, -0.031989, -0.11263, -0.32821", \
                        "0.014712, 0.013207, 0.0091527, -0.0019265, -0.031988, -0.11262, -0.32809", \
                        "0.015673, 0.014106, 0.0099591, -0.0011605, -0.031179, -0.11180, -0.32723", \
                        "0.018762, 0.017098, 0.012834, 0.0016084, -0.028430, -0.10899, -0.32450", \
                        "0.027185, 0.025364, 0.020866, 0.0094166, -0.020769, -0.10137, -0.31680", \
                        "0.048417, 0.046382, 0.041451, 0.029495, -0.0010893, -0.081896, -0.29743");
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
                    values ("0.046513, 0.052970, 0.068809, 0.10897, 0.21451, 0.49526, 1.2446", \
                        "0.049750, 0.056172, 0.071969, 0.11216, 0.21768, 0.49851, 1.2478", \
                        "0.057614, 0.063933, 0.079585, 0.11973, 0.22542, 0.50626, 1.2557", \
                        "0.068608, 0.075230, 0.091089, 0.13126, 0.23692, 0.51781, 1.2673", \
                        "0.080550, 0.088040, 0.10475, 0.14497, 0.25073, 0.53167, 1.2811", \
                        "0.088489, 0.097459, 0.11712, 0.15942, 0.26587, 0.54708, 1.2965", \
                        "0.080060, 0.090738, 0.11473, 0.16443, 0.27552, 0.56147, 1.3114");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053975, 0.059251, 0.071185, 0.098734, 0.16878, 0.35470, 0.85083", \
                        "0.057163, 0.062408, 0.074315, 0.10188, 0.17194, 0.35785, 0.85397", \
                        "0.066045, 0.071242, 0.083105, 0.11069, 0.18083, 0.36684, 0.86301", \
                        "0.082806, 0.088428, 0.10096, 0.12902, 0.19917, 0.38517, 0.88132", \
                        "0.10766, 0.11398, 0.12776, 0.15722, 0.22823, 0.41436, 0.91044", \
                        "0.14832, 0.15587, 0.17197, 0.20459, 0.27689, 0.46355, 0.95985", \
                        "0.21622, 0.22564, 0.24569, 0.28577, 0.36616, 0.55652, 1.0535");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019401, 0.026439, 0.046006, 0.10008, 0.24587, 0.63552, 1.6756", \
                        "0.019460, 0.026484, 0.045954, 0.10004, 0.24604, 0.63569, 1.6757", \
                        "0.019878, 0.026806, 0.046114, 0.10012, 0.24600, 0.63573, 1.6757", \
                        "0.022558, 0.029043, 0.047565, 0.10052, 0.24597, 0.63569, 1.6758", \
                        "0.027515, 0.033971, 0.051098, 0.10199, 0.24665, 0.63547, 1.6756", \
                        "0.035911, 0.043361, 0.060737, 0.10831, 0.24947, 0.63683, 1.6754", \
                        "0.050243, 0.058946, 0.079647, 0.12656, 0.26241, 0.64512, 1.6774");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015619, 0.020325, 0.032495, 0.065934, 0.15920, 0.41112, 1.0848", \
                        "0.015639, 0.020351, 0.032512, 0.065924, 0.15922, 0.41130, 1.0850", \
                        "0.015833, 0.020528, 0.032651, 0.065952, 0.15916, 0.41141, 1.0848", \
                        "0.018577, 0.023226, 0.034959, 0.067051, 0.15926, 0.41141, 1.0850", \
                        "0.022964, 0.027787, 0.039332, 0.070354, 0.16090, 0.41159, 1.0849", \
                        "0.030776, 0.036071, 0.048197, 0.077710, 0.16401, 0.41313, 1.0850", \
                        "0.045801, 0.052027, 0.066113, 0.097274, 0.17909, 0.41942, 1.0869");
                }
            }
        }
    }
}
