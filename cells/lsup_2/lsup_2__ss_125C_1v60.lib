/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_125C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.12748;
        leakage_power () {
            value : 0.11871;
            when : "!A";
        }
        leakage_power () {
            value : 0.13624;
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
            capacitance : 0.0046413;
            rise_capacitance : 0.0046441;
            fall_capacitance : 0.0046384;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.17891;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.066076, 0.073429, 0.093112, 0.14470, 0.28441, 0.68530, 1.8509", \
                        "0.071615, 0.078956, 0.098591, 0.15020, 0.28997, 0.69087, 1.8564", \
                        "0.084656, 0.091876, 0.11130, 0.16292, 0.30290, 0.70400, 1.8696", \
                        "0.11324, 0.12041, 0.13967, 0.19111, 0.33140, 0.73274, 1.8985", \
                        "0.16225, 0.17008, 0.19025, 0.24226, 0.38248, 0.78419, 1.9503", \
                        "0.24369, 0.25323, 0.27579, 0.32941, 0.47025, 0.87228, 2.0385", \
                        "0.38726, 0.40081, 0.42983, 0.48776, 0.62861, 1.0306, 2.1973");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.42086, 0.43148, 0.45533, 0.50258, 0.59314, 0.78720, 1.2942", \
                        "0.42054, 0.43123, 0.45511, 0.50233, 0.59287, 0.78694, 1.2940", \
                        "0.42775, 0.43840, 0.46220, 0.50938, 0.59990, 0.79396, 1.3009", \
                        "0.45576, 0.46636, 0.49013, 0.53726, 0.62773, 0.82178, 1.3289", \
                        "0.52271, 0.53334, 0.55712, 0.60421, 0.69465, 0.88869, 1.3958", \
                        "0.63653, 0.64715, 0.67092, 0.71799, 0.80837, 1.0024, 1.5096", \
                        "0.81368, 0.82431, 0.84820, 0.89558, 0.98647, 1.1815, 1.6895");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026535, 0.034757, 0.058303, 0.12473, 0.31749, 0.88437, 2.5380", \
                        "0.026502, 0.034762, 0.058262, 0.12484, 0.31748, 0.88442, 2.5383", \
                        "0.026648, 0.034807, 0.058341, 0.12472, 0.31753, 0.88427, 2.5383", \
                        "0.027446, 0.035361, 0.058471, 0.12460, 0.31757, 0.88442, 2.5382", \
                        "0.031732, 0.039276, 0.061636, 0.12581, 0.31761, 0.88446, 2.5383", \
                        "0.042199, 0.049069, 0.069150, 0.12991, 0.31882, 0.88452, 2.5380", \
                        "0.065333, 0.071935, 0.087970, 0.13893, 0.32063, 0.88582, 2.5385");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052110, 0.058045, 0.072060, 0.10349, 0.17932, 0.39157, 1.0472", \
                        "0.052140, 0.058099, 0.072090, 0.10361, 0.17933, 0.39158, 1.0473", \
                        "0.052163, 0.058052, 0.072143, 0.10359, 0.17934, 0.39158, 1.0473", \
                        "0.052039, 0.058088, 0.072149, 0.10355, 0.17934, 0.39163, 1.0470", \
                        "0.052119, 0.058092, 0.072142, 0.10351, 0.17936, 0.39159, 1.0469", \
                        "0.052091, 0.058045, 0.072172, 0.10359, 0.17939, 0.39155, 1.0471", \
                        "0.052527, 0.058498, 0.072655, 0.10424, 0.18042, 0.39343, 1.0481");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024953, 0.026318, 0.030172, 0.040866, 0.071268, 0.15924, 0.41522", \
                        "0.024872, 0.026233, 0.030060, 0.040774, 0.071166, 0.15918, 0.41514", \
                        "0.024772, 0.026115, 0.029912, 0.040611, 0.071062, 0.15911, 0.41509", \
                        "0.024914, 0.026222, 0.029956, 0.040647, 0.071163, 0.15929, 0.41529", \
                        "0.026314, 0.027584, 0.031249, 0.041875, 0.072406, 0.16064, 0.41672", \
                        "0.030249, 0.031453, 0.035024, 0.045526, 0.076010, 0.16429, 0.42045", \
                        "0.039631, 0.040732, 0.044136, 0.054461, 0.084807, 0.17303, 0.42931");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.040390, 0.039202, 0.035744, 0.025710, -0.0039831, -0.091593, -0.34738", \
                        "0.039572, 0.038369, 0.034909, 0.024877, -0.0048291, -0.092438, -0.34826", \
                        "0.038644, 0.037428, 0.033971, 0.023920, -0.0057942, -0.093406, -0.34919", \
                        "0.037889, 0.036687, 0.033221, 0.023159, -0.0065673, -0.094188, -0.34999", \
                        "0.037754, 0.036544, 0.033072, 0.023012, -0.0067211, -0.094320, -0.35016", \
                        "0.038314, 0.037100, 0.033637, 0.023562, -0.0061905, -0.093806, -0.34964", \
                        "0.039998, 0.038783, 0.035308, 0.025237, -0.0045158, -0.092131, -0.34794");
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
                    values ("0.066076, 0.073429, 0.093112, 0.14470, 0.28441, 0.68530, 1.8509", \
                        "0.071615, 0.078956, 0.098591, 0.15020, 0.28997, 0.69087, 1.8564", \
                        "0.084656, 0.091876, 0.11130, 0.16292, 0.30290, 0.70400, 1.8696", \
                        "0.11324, 0.12041, 0.13967, 0.19111, 0.33140, 0.73274, 1.8985", \
                        "0.16225, 0.17008, 0.19025, 0.24226, 0.38248, 0.78419, 1.9503", \
                        "0.24369, 0.25323, 0.27579, 0.32941, 0.47025, 0.87228, 2.0385", \
                        "0.38726, 0.40081, 0.42983, 0.48776, 0.62861, 1.0306, 2.1973");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.42086, 0.43148, 0.45533, 0.50258, 0.59314, 0.78720, 1.2942", \
                        "0.42054, 0.43123, 0.45511, 0.50233, 0.59287, 0.78694, 1.2940", \
                        "0.42775, 0.43840, 0.46220, 0.50938, 0.59990, 0.79396, 1.3009", \
                        "0.45576, 0.46636, 0.49013, 0.53726, 0.62773, 0.82178, 1.3289", \
                        "0.52271, 0.53334, 0.55712, 0.60421, 0.69465, 0.88869, 1.3958", \
                        "0.63653, 0.64715, 0.67092, 0.71799, 0.80837, 1.0024, 1.5096", \
                        "0.81368, 0.82431, 0.84820, 0.89558, 0.98647, 1.1815, 1.6895");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026535, 0.034757, 0.058303, 0.12473, 0.31749, 0.88437, 2.5380", \
                        "0.026502, 0.034762, 0.058262, 0.12484, 0.31748, 0.88442, 2.5383", \
                        "0.026648, 0.034807, 0.058341, 0.12472, 0.31753, 0.88427, 2.5383", \
                        "0.027446, 0.035361, 0.058471, 0.12460, 0.31757, 0.88442, 2.5382", \
                        "0.031732, 0.039276, 0.061636, 0.12581, 0.31761, 0.88446, 2.5383", \
                        "0.042199, 0.049069, 0.069150, 0.12991, 0.31882, 0.88452, 2.5380", \
                        "0.065333, 0.071935, 0.087970, 0.13893, 0.32063, 0.88582, 2.5385");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052110, 0.058045, 0.072060, 0.10349, 0.17932, 0.39157, 1.0472", \
                        "0.052140, 0.058099, 0.072090, 0.10361, 0.17933, 0.39158, 1.0473", \
                        "0.052163, 0.058052, 0.072143, 0.10359, 0.17934, 0.39158, 1.0473", \
                        "0.052039, 0.058088, 0.072149, 0.10355, 0.17934, 0.39163, 1.0470", \
                        "0.052119, 0.058092, 0.072142, 0.10351, 0.17936, 0.39159, 1.0469", \
                        "0.052091, 0.058045, 0.072172, 0.10359, 0.17939, 0.39155, 1.0471", \
                        "0.052527, 0.058498, 0.072655, 0.10424, 0.18042, 0.39343, 1.0481");
                }
            }
        }
    }
}
