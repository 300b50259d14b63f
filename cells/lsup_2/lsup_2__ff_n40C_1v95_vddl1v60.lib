/* gatelabs standard cells at ff_n40C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_n40C_1v95_vddl1v60") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v60";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.039986;
        leakage_power () {
            value : 0.048383;
            when : "!A";
        }
        leakage_power () {
            value : 0.031589;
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
            capacitance : 0.0047585;
            rise_capacitance : 0.0047584;
            fall_capacitance : 0.0047585;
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
                    values ("0.046620, 0.051602, 0.064916, 0.099814, 0.19609, 0.47345, 1.2796", \
                        "0.052090, 0.057057, 0.070314, 0.10517, 0.20151, 0.47890, 1.2852", \
                        "0.065127, 0.070006, 0.083091, 0.11784, 0.21430, 0.49188, 1.2983", \
                        "0.091526, 0.096508, 0.10960, 0.14413, 0.24061, 0.51843, 1.3250", \
                        "0.13739, 0.14310, 0.15685, 0.19141, 0.28773, 0.56562, 1.3724", \
                        "0.21940, 0.22672, 0.24306, 0.27837, 0.37392, 0.65173, 1.4586", \
                        "0.37524, 0.38424, 0.40458, 0.44321, 0.53768, 0.81456, 1.6213");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.22188, 0.22676, 0.23822, 0.26188, 0.30821, 0.40933, 0.67472", \
                        "0.22514, 0.23000, 0.24147, 0.26511, 0.31144, 0.41256, 0.67796", \
                        "0.23736, 0.24220, 0.25362, 0.27723, 0.32355, 0.42468, 0.69004", \
                        "0.27095, 0.27580, 0.28717, 0.31081, 0.35711, 0.45821, 0.72364", \
                        "0.34618, 0.35104, 0.36246, 0.38604, 0.43232, 0.53347, 0.79886", \
                        "0.48148, 0.48635, 0.49782, 0.52150, 0.56793, 0.66911, 0.93440", \
                        "0.72097, 0.72584, 0.73726, 0.76091, 0.80727, 0.90860, 1.1745");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.019572, 0.025155, 0.041215, 0.087780, 0.22600, 0.62986, 1.8077", \
                        "0.019525, 0.025135, 0.041224, 0.087866, 0.22594, 0.62996, 1.8077", \
                        "0.019590, 0.025173, 0.041267, 0.087859, 0.22594, 0.63009, 1.8076", \
                        "0.021492, 0.026695, 0.042085, 0.087973, 0.22602, 0.63010, 1.8075", \
                        "0.027435, 0.031808, 0.045410, 0.089098, 0.22622, 0.63003, 1.8074", \
                        "0.037526, 0.042120, 0.053789, 0.092107, 0.22658, 0.63049, 1.8078", \
                        "0.050116, 0.055793, 0.067628, 0.099655, 0.22696, 0.63098, 1.8081");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027974, 0.030974, 0.038457, 0.055164, 0.096189, 0.21281, 0.56873", \
                        "0.027964, 0.031007, 0.038467, 0.055163, 0.096195, 0.21274, 0.56877", \
                        "0.027939, 0.030971, 0.038463, 0.055163, 0.096197, 0.21270, 0.56872", \
                        "0.027946, 0.030956, 0.038454, 0.055145, 0.096184, 0.21272, 0.56879", \
                        "0.027871, 0.030960, 0.038419, 0.055138, 0.096176, 0.21280, 0.56881", \
                        "0.028112, 0.031136, 0.038662, 0.055444, 0.096479, 0.21278, 0.56872", \
                        "0.028030, 0.031058, 0.038564, 0.055320, 0.096449, 0.21318, 0.56955");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031712, 0.033666, 0.039312, 0.055267, 0.10050, 0.23126, 0.61148", \
                        "0.031750, 0.033699, 0.039320, 0.055258, 0.10052, 0.23129, 0.61152", \
                        "0.032176, 0.034081, 0.039620, 0.055511, 0.10086, 0.23172, 0.61199", \
                        "0.034130, 0.035978, 0.041405, 0.057178, 0.10257, 0.23356, 0.61391", \
                        "0.038858, 0.040616, 0.045890, 0.061459, 0.10674, 0.23782, 0.61830", \
                        "0.049191, 0.050826, 0.055866, 0.071127, 0.11611, 0.24712, 0.62773", \
                        "0.070416, 0.071906, 0.076674, 0.091536, 0.13606, 0.26667, 0.64726");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.050531, 0.048626, 0.043368, 0.028353, -0.015946, -0.14623, -0.52630", \
                        "0.049667, 0.047766, 0.042510, 0.027489, -0.016818, -0.14710, -0.52716", \
                        "0.048844, 0.046938, 0.041673, 0.026638, -0.017684, -0.14796, -0.52802", \
                        "0.048236, 0.046335, 0.041062, 0.026027, -0.018307, -0.14858, -0.52864", \
                        "0.048852, 0.046949, 0.041682, 0.026642, -0.017699, -0.14796, -0.52801", \
                        "0.050656, 0.048745, 0.043470, 0.028410, -0.015938, -0.14621, -0.52623", \
                        "0.054458, 0.052561, 0.047274, 0.032204, -0.012149, -0.14239, -0.52244");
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
                    values ("0.046620, 0.051602, 0.064916, 0.099814, 0.19609, 0.47345, 1.2796", \
                        "0.052090, 0.057057, 0.070314, 0.10517, 0.20151, 0.47890, 1.2852", \
                        "0.065127, 0.070006, 0.083091, 0.11784, 0.21430, 0.49188, 1.2983", \
                        "0.091526, 0.096508, 0.10960, 0.14413, 0.24061, 0.51843, 1.3250", \
                        "0.13739, 0.14310, 0.15685, 0.19141, 0.28773, 0.56562, 1.3724", \
                        "0.21940, 0.22672, 0.24306, 0.27837, 0.37392, 0.65173, 1.4586", \
                        "0.37524, 0.38424, 0.40458, 0.44321, 0.53768, 0.81456, 1.6213");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.22188, 0.22676, 0.23822, 0.26188, 0.30821, 0.40933, 0.67472", \
                        "0.22514, 0.23000, 0.24147, 0.26511, 0.31144, 0.41256, 0.67796", \
                        "0.23736, 0.24220, 0.25362, 0.27723, 0.32355, 0.42468, 0.69004", \
                        "0.27095, 0.27580, 0.28717, 0.31081, 0.35711, 0.45821, 0.72364", \
                        "0.34618, 0.35104, 0.36246, 0.38604, 0.43232, 0.53347, 0.79886", \
                        "0.48148, 0.48635, 0.49782, 0.52150, 0.56793, 0.66911, 0.93440", \
                        "0.72097, 0.72584, 0.73726, 0.76091, 0.80727, 0.90860, 1.1745");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.019572, 0.025155, 0.041215, 0.087780, 0.22600, 0.62986, 1.8077", \
                        "0.019525, 0.025135, 0.041224, 0.087866, 0.22594, 0.62996, 1.8077", \
                        "0.019590, 0.025173, 0.041267, 0.087859, 0.22594, 0.63009, 1.8076", \
                        "0.021492, 0.026695, 0.042085, 0.087973, 0.22602, 0.63010, 1.8075", \
                        "0.027435, 0.031808, 0.045410, 0.089098, 0.22622, 0.63003, 1.8074", \
                        "0.037526, 0.042120, 0.053789, 0.092107, 0.22658, 0.63049, 1.8078", \
                        "0.050116, 0.055793, 0.067628, 0.099655, 0.22696, 0.63098, 1.8081");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027974, 0.030974, 0.038457, 0.055164, 0.096189, 0.21281, 0.56873", \
                        "0.027964, 0.031007, 0.038467, 0.055163, 0.096195, 0.21274, 0.56877", \
                        "0.027939, 0.030971, 0.038463, 0.055163, 0.096197, 0.21270, 0.56872", \
                        "0.027946, 0.030956, 0.038454, 0.055145, 0.096184, 0.21272, 0.56879", \
                        "0.027871, 0.030960, 0.038419, 0.055138, 0.096176, 0.21280, 0.56881", \
                        "0.028112, 0.031136, 0.038662, 0.055444, 0.096479, 0.21278, 0.56872", \
                        "0.028030, 0.031058, 0.038564, 0.055320, 0.096449, 0.21318, 0.56955");
                }
            }
        }
    }
}
