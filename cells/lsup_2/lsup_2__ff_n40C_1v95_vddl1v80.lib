/* gatelabs standard cells at ff_n40C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_n40C_1v95_vddl1v80") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.042041;
        leakage_power () {
            value : 0.049064;
            when : "!A";
        }
        leakage_power () {
            value : 0.035018;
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
            capacitance : 0.0048229;
            rise_capacitance : 0.0048229;
            fall_capacitance : 0.0048229;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.24712;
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
                    values ("0.041623, 0.046583, 0.059835, 0.094572, 0.19071, 0.46801, 1.2742", \
                        "0.046508, 0.051432, 0.064599, 0.099320, 0.19553, 0.47291, 1.2791", \
                        "0.057382, 0.062213, 0.075202, 0.10987, 0.20628, 0.48384, 1.2902", \
                        "0.075436, 0.080381, 0.093459, 0.12808, 0.22456, 0.50233, 1.3088", \
                        "0.10283, 0.10840, 0.12199, 0.15655, 0.25301, 0.53089, 1.3376", \
                        "0.14350, 0.15068, 0.16663, 0.20174, 0.29743, 0.57536, 1.3822", \
                        "0.20705, 0.21584, 0.23562, 0.27355, 0.36812, 0.64510, 1.4522");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.20381, 0.20869, 0.22016, 0.24382, 0.29017, 0.39129, 0.65663", \
                        "0.20592, 0.21077, 0.22222, 0.24587, 0.29220, 0.39334, 0.65874", \
                        "0.21644, 0.22130, 0.23272, 0.25632, 0.30262, 0.40375, 0.66904", \
                        "0.24570, 0.25053, 0.26194, 0.28554, 0.33182, 0.43295, 0.69834", \
                        "0.30005, 0.30490, 0.31630, 0.33986, 0.38613, 0.48725, 0.75251", \
                        "0.38988, 0.39476, 0.40622, 0.42994, 0.47645, 0.57808, 0.84349", \
                        "0.54653, 0.55136, 0.56283, 0.58650, 0.63294, 0.73436, 1.0004");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018991, 0.024593, 0.040823, 0.087594, 0.22558, 0.62985, 1.8074", \
                        "0.018956, 0.024600, 0.040838, 0.087594, 0.22569, 0.62986, 1.8077", \
                        "0.019208, 0.024772, 0.040904, 0.087558, 0.22587, 0.62978, 1.8072", \
                        "0.021114, 0.026348, 0.041959, 0.088013, 0.22590, 0.63012, 1.8075", \
                        "0.026323, 0.030797, 0.044675, 0.089032, 0.22631, 0.62979, 1.8077", \
                        "0.036299, 0.040672, 0.052416, 0.091542, 0.22658, 0.63038, 1.8075", \
                        "0.048282, 0.053623, 0.065527, 0.098268, 0.22697, 0.63085, 1.8082");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027969, 0.031005, 0.038476, 0.055177, 0.096208, 0.21276, 0.56881", \
                        "0.027946, 0.030975, 0.038459, 0.055168, 0.096187, 0.21275, 0.56875", \
                        "0.027957, 0.030992, 0.038455, 0.055149, 0.096226, 0.21274, 0.56873", \
                        "0.027931, 0.030951, 0.038431, 0.055154, 0.096183, 0.21270, 0.56873", \
                        "0.027863, 0.030897, 0.038372, 0.055094, 0.096139, 0.21268, 0.56866", \
                        "0.028155, 0.031208, 0.038707, 0.055512, 0.096717, 0.21327, 0.56883", \
                        "0.028081, 0.031113, 0.038625, 0.055416, 0.096524, 0.21330, 0.56989");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.030957, 0.032952, 0.038639, 0.054566, 0.099742, 0.23046, 0.61066", \
                        "0.030987, 0.032955, 0.038601, 0.054523, 0.099750, 0.23050, 0.61071", \
                        "0.031384, 0.033307, 0.038862, 0.054761, 0.10010, 0.23094, 0.61120", \
                        "0.033060, 0.034922, 0.040362, 0.056154, 0.10154, 0.23252, 0.61286", \
                        "0.037276, 0.039051, 0.044339, 0.059937, 0.10524, 0.23632, 0.61678", \
                        "0.046736, 0.048395, 0.053469, 0.068785, 0.11382, 0.24486, 0.62545", \
                        "0.066949, 0.068457, 0.073268, 0.088185, 0.13275, 0.26343, 0.64404");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.053310, 0.051421, 0.046163, 0.031156, -0.013153, -0.14344, -0.52350", \
                        "0.052225, 0.050328, 0.045068, 0.030049, -0.014264, -0.14455, -0.52461", \
                        "0.051273, 0.049366, 0.044098, 0.029060, -0.015269, -0.14555, -0.52560", \
                        "0.050982, 0.049077, 0.043807, 0.028771, -0.015574, -0.14585, -0.52590", \
                        "0.051650, 0.049754, 0.044502, 0.029446, -0.014892, -0.14517, -0.52521", \
                        "0.053431, 0.051532, 0.046246, 0.031179, -0.013178, -0.14344, -0.52347", \
                        "0.057215, 0.055316, 0.050028, 0.034958, -0.0094027, -0.13968, -0.51969");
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
                    values ("0.041623, 0.046583, 0.059835, 0.094572, 0.19071, 0.46801, 1.2742", \
                        "0.046508, 0.051432, 0.064599, 0.099320, 0.19553, 0.47291, 1.2791", \
                        "0.057382, 0.062213, 0.075202, 0.10987, 0.20628, 0.48384, 1.2902", \
                        "0.075436, 0.080381, 0.093459, 0.12808, 0.22456, 0.50233, 1.3088", \
                        "0.10283, 0.10840, 0.12199, 0.15655, 0.25301, 0.53089, 1.3376", \
                        "0.14350, 0.15068, 0.16663, 0.20174, 0.29743, 0.57536, 1.3822", \
                        "0.20705, 0.21584, 0.23562, 0.27355, 0.36812, 0.64510, 1.4522");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.20381, 0.20869, 0.22016, 0.24382, 0.29017, 0.39129, 0.65663", \
                        "0.20592, 0.21077, 0.22222, 0.24587, 0.29220, 0.39334, 0.65874", \
                        "0.21644, 0.22130, 0.23272, 0.25632, 0.30262, 0.40375, 0.66904", \
                        "0.24570, 0.25053, 0.26194, 0.28554, 0.33182, 0.43295, 0.69834", \
                        "0.30005, 0.30490, 0.31630, 0.33986, 0.38613, 0.48725, 0.75251", \
                        "0.38988, 0.39476, 0.40622, 0.42994, 0.47645, 0.57808, 0.84349", \
                        "0.54653, 0.55136, 0.56283, 0.58650, 0.63294, 0.73436, 1.0004");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018991, 0.024593, 0.040823, 0.087594, 0.22558, 0.62985, 1.8074", \
                        "0.018956, 0.024600, 0.040838, 0.087594, 0.22569, 0.62986, 1.8077", \
                        "0.019208, 0.024772, 0.040904, 0.087558, 0.22587, 0.62978, 1.8072", \
                        "0.021114, 0.026348, 0.041959, 0.088013, 0.22590, 0.63012, 1.8075", \
                        "0.026323, 0.030797, 0.044675, 0.089032, 0.22631, 0.62979, 1.8077", \
                        "0.036299, 0.040672, 0.052416, 0.091542, 0.22658, 0.63038, 1.8075", \
                        "0.048282, 0.053623, 0.065527, 0.098268, 0.22697, 0.63085, 1.8082");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027969, 0.031005, 0.038476, 0.055177, 0.096208, 0.21276, 0.56881", \
                        "0.027946, 0.030975, 0.038459, 0.055168, 0.096187, 0.21275, 0.56875", \
                        "0.027957, 0.030992, 0.038455, 0.055149, 0.096226, 0.21274, 0.56873", \
                        "0.027931, 0.030951, 0.038431, 0.055154, 0.096183, 0.21270, 0.56873", \
                        "0.027863, 0.030897, 0.038372, 0.055094, 0.096139, 0.21268, 0.56866", \
                        "0.028155, 0.031208, 0.038707, 0.055512, 0.096717, 0.21327, 0.56883", \
                        "0.028081, 0.031113, 0.038625, 0.055416, 0.096524, 0.21330, 0.56989");
                }
            }
        }
    }
}
