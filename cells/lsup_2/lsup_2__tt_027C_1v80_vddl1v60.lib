/* gatelabs standard cells at tt_027C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_027C_1v80_vddl1v60") {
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
    operating_conditions ("tt_027C_1v80_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v60";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.026541;
        leakage_power () {
            value : 0.028763;
            when : "!A";
        }
        leakage_power () {
            value : 0.024318;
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
            capacitance : 0.0046565;
            rise_capacitance : 0.0046568;
            fall_capacitance : 0.0046561;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.23971;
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
                    values ("0.050422, 0.055768, 0.070143, 0.10830, 0.21242, 0.51150, 1.3807", \
                        "0.056082, 0.061404, 0.075724, 0.11382, 0.21798, 0.51707, 1.3864", \
                        "0.069542, 0.074769, 0.088918, 0.12688, 0.23120, 0.53050, 1.3999", \
                        "0.098431, 0.10374, 0.11780, 0.15552, 0.25988, 0.55950, 1.4291", \
                        "0.14887, 0.15491, 0.16986, 0.20788, 0.31210, 0.61187, 1.4817", \
                        "0.23895, 0.24714, 0.26494, 0.30414, 0.40808, 0.70782, 1.5778", \
                        "0.41503, 0.42632, 0.44982, 0.49276, 0.59593, 0.89502, 1.7651");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.28228, 0.28920, 0.30477, 0.33548, 0.39394, 0.51873, 0.84388", \
                        "0.28458, 0.29148, 0.30703, 0.33771, 0.39616, 0.52097, 0.84615", \
                        "0.29589, 0.30282, 0.31830, 0.34894, 0.40738, 0.53219, 0.85724", \
                        "0.32893, 0.33586, 0.35138, 0.38199, 0.44042, 0.56523, 0.89025", \
                        "0.40537, 0.41225, 0.42775, 0.45839, 0.51677, 0.64158, 0.96666", \
                        "0.54274, 0.54968, 0.56521, 0.59586, 0.65424, 0.77902, 1.1042", \
                        "0.77710, 0.78402, 0.79956, 0.83026, 0.88878, 1.0138, 1.3397");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018732, 0.024675, 0.042162, 0.091663, 0.23650, 0.66194, 1.9014", \
                        "0.018710, 0.024730, 0.042135, 0.091680, 0.23663, 0.66181, 1.9017", \
                        "0.018816, 0.024776, 0.042117, 0.091612, 0.23673, 0.66177, 1.9015", \
                        "0.020249, 0.025845, 0.042585, 0.091726, 0.23644, 0.66180, 1.9018", \
                        "0.025402, 0.030416, 0.045721, 0.093028, 0.23695, 0.66181, 1.9016", \
                        "0.037131, 0.041709, 0.054399, 0.096253, 0.23738, 0.66225, 1.9013", \
                        "0.054282, 0.059831, 0.070729, 0.10412, 0.23828, 0.66255, 1.9019");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033246, 0.037318, 0.046588, 0.066764, 0.11441, 0.24747, 0.65911", \
                        "0.033254, 0.037313, 0.046585, 0.066713, 0.11441, 0.24746, 0.65911", \
                        "0.033277, 0.037309, 0.046576, 0.066720, 0.11449, 0.24748, 0.65900", \
                        "0.033268, 0.037325, 0.046641, 0.066764, 0.11442, 0.24748, 0.65897", \
                        "0.033248, 0.037320, 0.046622, 0.066818, 0.11450, 0.24748, 0.65902", \
                        "0.033478, 0.037559, 0.046804, 0.066871, 0.11451, 0.24749, 0.65911", \
                        "0.033414, 0.037468, 0.046792, 0.067023, 0.11485, 0.24814, 0.65983");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.030654, 0.032363, 0.037215, 0.050873, 0.089470, 0.20092, 0.52491", \
                        "0.030638, 0.032338, 0.037180, 0.050812, 0.089422, 0.20089, 0.52487", \
                        "0.030726, 0.032391, 0.037160, 0.050739, 0.089416, 0.20095, 0.52502", \
                        "0.031753, 0.033384, 0.038078, 0.051591, 0.090304, 0.20197, 0.52608", \
                        "0.035010, 0.036560, 0.041133, 0.054529, 0.093183, 0.20495, 0.52916", \
                        "0.042712, 0.044164, 0.048565, 0.061749, 0.10025, 0.21200, 0.53635", \
                        "0.059891, 0.061204, 0.065388, 0.078268, 0.11648, 0.22802, 0.55247");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.047803, 0.046285, 0.041917, 0.029234, -0.0083605, -0.11929, -0.44310", \
                        "0.046867, 0.045333, 0.040960, 0.028272, -0.0093397, -0.12026, -0.44406", \
                        "0.045964, 0.044427, 0.040043, 0.027339, -0.010272, -0.12121, -0.44501", \
                        "0.045268, 0.043735, 0.039353, 0.026644, -0.010997, -0.12191, -0.44571", \
                        "0.045420, 0.043875, 0.039496, 0.026776, -0.010864, -0.12177, -0.44556", \
                        "0.046600, 0.045059, 0.040673, 0.027959, -0.0097058, -0.12061, -0.44438", \
                        "0.049340, 0.047792, 0.043406, 0.030679, -0.0069842, -0.11789, -0.44167");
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
                    values ("0.050422, 0.055768, 0.070143, 0.10830, 0.21242, 0.51150, 1.3807", \
                        "0.056082, 0.061404, 0.075724, 0.11382, 0.21798, 0.51707, 1.3864", \
                        "0.069542, 0.074769, 0.088918, 0.12688, 0.23120, 0.53050, 1.3999", \
                        "0.098431, 0.10374, 0.11780, 0.15552, 0.25988, 0.55950, 1.4291", \
                        "0.14887, 0.15491, 0.16986, 0.20788, 0.31210, 0.61187, 1.4817", \
                        "0.23895, 0.24714, 0.26494, 0.30414, 0.40808, 0.70782, 1.5778", \
                        "0.41503, 0.42632, 0.44982, 0.49276, 0.59593, 0.89502, 1.7651");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.28228, 0.28920, 0.30477, 0.33548, 0.39394, 0.51873, 0.84388", \
                        "0.28458, 0.29148, 0.30703, 0.33771, 0.39616, 0.52097, 0.84615", \
                        "0.29589, 0.30282, 0.31830, 0.34894, 0.40738, 0.53219, 0.85724", \
                        "0.32893, 0.33586, 0.35138, 0.38199, 0.44042, 0.56523, 0.89025", \
                        "0.40537, 0.41225, 0.42775, 0.45839, 0.51677, 0.64158, 0.96666", \
                        "0.54274, 0.54968, 0.56521, 0.59586, 0.65424, 0.77902, 1.1042", \
                        "0.77710, 0.78402, 0.79956, 0.83026, 0.88878, 1.0138, 1.3397");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018732, 0.024675, 0.042162, 0.091663, 0.23650, 0.66194, 1.9014", \
                        "0.018710, 0.024730, 0.042135, 0.091680, 0.23663, 0.66181, 1.9017", \
                        "0.018816, 0.024776, 0.042117, 0.091612, 0.23673, 0.66177, 1.9015", \
                        "0.020249, 0.025845, 0.042585, 0.091726, 0.23644, 0.66180, 1.9018", \
                        "0.025402, 0.030416, 0.045721, 0.093028, 0.23695, 0.66181, 1.9016", \
                        "0.037131, 0.041709, 0.054399, 0.096253, 0.23738, 0.66225, 1.9013", \
                        "0.054282, 0.059831, 0.070729, 0.10412, 0.23828, 0.66255, 1.9019");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033246, 0.037318, 0.046588, 0.066764, 0.11441, 0.24747, 0.65911", \
                        "0.033254, 0.037313, 0.046585, 0.066713, 0.11441, 0.24746, 0.65911", \
                        "0.033277, 0.037309, 0.046576, 0.066720, 0.11449, 0.24748, 0.65900", \
                        "0.033268, 0.037325, 0.046641, 0.066764, 0.11442, 0.24748, 0.65897", \
                        "0.033248, 0.037320, 0.046622, 0.066818, 0.11450, 0.24748, 0.65902", \
                        "0.033478, 0.037559, 0.046804, 0.066871, 0.11451, 0.24749, 0.65911", \
                        "0.033414, 0.037468, 0.046792, 0.067023, 0.11485, 0.24814, 0.65983");
                }
            }
        }
    }
}
