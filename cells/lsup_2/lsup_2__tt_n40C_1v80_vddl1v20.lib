/* gatelabs standard cells at tt_n40C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_n40C_1v80_vddl1v20") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
        cell_leakage_power : 0.024331;
        leakage_power () {
            value : 0.026967;
            when : "!A";
        }
        leakage_power () {
            value : 0.021696;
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
            capacitance : 0.0044077;
            rise_capacitance : 0.0044074;
            fall_capacitance : 0.0044079;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.19680;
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
                    values ("0.10557, 0.11282, 0.13098, 0.17639, 0.30048, 0.65720, 1.6937", \
                        "0.11306, 0.12029, 0.13845, 0.18386, 0.30796, 0.66468, 1.7012", \
                        "0.13041, 0.13764, 0.15579, 0.20115, 0.32526, 0.68195, 1.7186", \
                        "0.17143, 0.17863, 0.19668, 0.24182, 0.36589, 0.72281, 1.7595", \
                        "0.27117, 0.27826, 0.29611, 0.34099, 0.46495, 0.82208, 1.8591", \
                        "0.49896, 0.50705, 0.52583, 0.57064, 0.69414, 1.0512, 2.0885", \
                        "0.98047, 0.99160, 1.0148, 1.0614, 1.1843, 1.5411, 2.5783");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.63738, 0.64397, 0.65875, 0.68843, 0.74664, 0.87345, 1.2055", \
                        "0.64232, 0.64888, 0.66365, 0.69335, 0.75162, 0.87842, 1.2105", \
                        "0.65742, 0.66403, 0.67886, 0.70859, 0.76670, 0.89359, 1.2257", \
                        "0.69972, 0.70627, 0.72087, 0.75066, 0.80887, 0.93560, 1.2678", \
                        "0.80608, 0.81259, 0.82735, 0.85693, 0.91500, 1.0417, 1.3738", \
                        "1.0587, 1.0653, 1.0799, 1.1096, 1.1676, 1.2942, 1.6261", \
                        "1.6482, 1.6549, 1.6696, 1.6992, 1.7573, 1.8840, 2.2159");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031721, 0.038059, 0.056654, 0.11250, 0.28400, 0.79000, 2.2645", \
                        "0.031719, 0.038083, 0.056604, 0.11252, 0.28406, 0.78998, 2.2645", \
                        "0.031774, 0.038029, 0.056621, 0.11255, 0.28403, 0.78987, 2.2647", \
                        "0.031711, 0.037973, 0.056506, 0.11252, 0.28401, 0.78982, 2.2647", \
                        "0.031723, 0.037884, 0.056531, 0.11249, 0.28415, 0.78985, 2.2644", \
                        "0.039526, 0.044688, 0.060435, 0.11331, 0.28424, 0.79006, 2.2647", \
                        "0.057163, 0.061419, 0.073173, 0.11790, 0.28465, 0.79000, 2.2647");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036575, 0.040039, 0.048449, 0.068539, 0.11899, 0.26113, 0.69608", \
                        "0.036587, 0.040035, 0.048482, 0.068574, 0.11896, 0.26114, 0.69607", \
                        "0.036611, 0.040035, 0.048481, 0.068568, 0.11899, 0.26095, 0.69613", \
                        "0.036615, 0.040033, 0.048446, 0.068569, 0.11895, 0.26095, 0.69606", \
                        "0.036617, 0.040025, 0.048433, 0.068570, 0.11897, 0.26113, 0.69611", \
                        "0.036531, 0.040017, 0.048428, 0.068569, 0.11896, 0.26114, 0.69615", \
                        "0.036551, 0.040009, 0.048411, 0.068571, 0.11901, 0.26112, 0.69565");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.030744, 0.032333, 0.036992, 0.050491, 0.089097, 0.20063, 0.52465", \
                        "0.030671, 0.032259, 0.036918, 0.050420, 0.089032, 0.20056, 0.52458", \
                        "0.030670, 0.032258, 0.036918, 0.050403, 0.089020, 0.20057, 0.52459", \
                        "0.031082, 0.032669, 0.037307, 0.050731, 0.089327, 0.20093, 0.52499", \
                        "0.033649, 0.035211, 0.039803, 0.053154, 0.091724, 0.20340, 0.52756", \
                        "0.041771, 0.043288, 0.047801, 0.061049, 0.099548, 0.21124, 0.53553", \
                        "0.059131, 0.060570, 0.064971, 0.078088, 0.11645, 0.22802, 0.55239");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.045253, 0.043776, 0.039494, 0.026821, -0.010817, -0.12176, -0.44562", \
                        "0.044863, 0.043404, 0.039126, 0.026454, -0.011190, -0.12213, -0.44598", \
                        "0.044338, 0.042871, 0.038583, 0.025921, -0.011742, -0.12268, -0.44653", \
                        "0.043774, 0.042308, 0.038021, 0.025345, -0.012328, -0.12328, -0.44711", \
                        "0.043317, 0.041852, 0.037575, 0.024894, -0.012789, -0.12375, -0.44758", \
                        "0.043013, 0.041532, 0.037232, 0.024556, -0.013144, -0.12408, -0.44792", \
                        "0.042742, 0.041267, 0.036972, 0.024289, -0.013406, -0.12436, -0.44818");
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
                    values ("0.10557, 0.11282, 0.13098, 0.17639, 0.30048, 0.65720, 1.6937", \
                        "0.11306, 0.12029, 0.13845, 0.18386, 0.30796, 0.66468, 1.7012", \
                        "0.13041, 0.13764, 0.15579, 0.20115, 0.32526, 0.68195, 1.7186", \
                        "0.17143, 0.17863, 0.19668, 0.24182, 0.36589, 0.72281, 1.7595", \
                        "0.27117, 0.27826, 0.29611, 0.34099, 0.46495, 0.82208, 1.8591", \
                        "0.49896, 0.50705, 0.52583, 0.57064, 0.69414, 1.0512, 2.0885", \
                        "0.98047, 0.99160, 1.0148, 1.0614, 1.1843, 1.5411, 2.5783");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.63738, 0.64397, 0.65875, 0.68843, 0.74664, 0.87345, 1.2055", \
                        "0.64232, 0.64888, 0.66365, 0.69335, 0.75162, 0.87842, 1.2105", \
                        "0.65742, 0.66403, 0.67886, 0.70859, 0.76670, 0.89359, 1.2257", \
                        "0.69972, 0.70627, 0.72087, 0.75066, 0.80887, 0.93560, 1.2678", \
                        "0.80608, 0.81259, 0.82735, 0.85693, 0.91500, 1.0417, 1.3738", \
                        "1.0587, 1.0653, 1.0799, 1.1096, 1.1676, 1.2942, 1.6261", \
                        "1.6482, 1.6549, 1.6696, 1.6992, 1.7573, 1.8840, 2.2159");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031721, 0.038059, 0.056654, 0.11250, 0.28400, 0.79000, 2.2645", \
                        "0.031719, 0.038083, 0.056604, 0.11252, 0.28406, 0.78998, 2.2645", \
                        "0.031774, 0.038029, 0.056621, 0.11255, 0.28403, 0.78987, 2.2647", \
                        "0.031711, 0.037973, 0.056506, 0.11252, 0.28401, 0.78982, 2.2647", \
                        "0.031723, 0.037884, 0.056531, 0.11249, 0.28415, 0.78985, 2.2644", \
                        "0.039526, 0.044688, 0.060435, 0.11331, 0.28424, 0.79006, 2.2647", \
                        "0.057163, 0.061419, 0.073173, 0.11790, 0.28465, 0.79000, 2.2647");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036575, 0.040039, 0.048449, 0.068539, 0.11899, 0.26113, 0.69608", \
                        "0.036587, 0.040035, 0.048482, 0.068574, 0.11896, 0.26114, 0.69607", \
                        "0.036611, 0.040035, 0.048481, 0.068568, 0.11899, 0.26095, 0.69613", \
                        "0.036615, 0.040033, 0.048446, 0.068569, 0.11895, 0.26095, 0.69606", \
                        "0.036617, 0.040025, 0.048433, 0.068570, 0.11897, 0.26113, 0.69611", \
                        "0.036531, 0.040017, 0.048428, 0.068569, 0.11896, 0.26114, 0.69615", \
                        "0.036551, 0.040009, 0.048411, 0.068571, 0.11901, 0.26112, 0.69565");
                }
            }
        }
    }
}
