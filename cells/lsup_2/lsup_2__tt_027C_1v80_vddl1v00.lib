/* gatelabs standard cells at tt_027C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_027C_1v80_vddl1v00") {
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
    operating_conditions ("tt_027C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 0.024643;
        leakage_power () {
            value : 0.027087;
            when : "!A";
        }
        leakage_power () {
            value : 0.022200;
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
            capacitance : 0.0044046;
            rise_capacitance : 0.0044050;
            fall_capacitance : 0.0044042;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.21244;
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
                    values ("0.27755, 0.29246, 0.32505, 0.38051, 0.49380, 0.81794, 1.7613", \
                        "0.28551, 0.30033, 0.33298, 0.38829, 0.50161, 0.82568, 1.7691", \
                        "0.30391, 0.31873, 0.35135, 0.40665, 0.51992, 0.84409, 1.7875", \
                        "0.34762, 0.36252, 0.39509, 0.45027, 0.56347, 0.88764, 1.8309", \
                        "0.45215, 0.46686, 0.49919, 0.55407, 0.66712, 0.99135, 1.9349", \
                        "0.70921, 0.72386, 0.75608, 0.81044, 0.92346, 1.2475, 2.1911", \
                        "1.3402, 1.3548, 1.3863, 1.4401, 1.5527, 1.8764, 2.8200");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("1.2135, 1.2203, 1.2360, 1.2678, 1.3301, 1.4669, 1.8300", \
                        "1.2181, 1.2249, 1.2406, 1.2724, 1.3349, 1.4717, 1.8347", \
                        "1.2313, 1.2380, 1.2537, 1.2858, 1.3481, 1.4850, 1.8479", \
                        "1.2685, 1.2753, 1.2908, 1.3225, 1.3850, 1.5218, 1.8850", \
                        "1.3673, 1.3741, 1.3898, 1.4214, 1.4835, 1.6201, 1.9828", \
                        "1.6099, 1.6167, 1.6324, 1.6641, 1.7263, 1.8630, 2.2254", \
                        "2.1838, 2.1906, 2.2063, 2.2380, 2.3004, 2.4378, 2.8001");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.082201, 0.089891, 0.10346, 0.13146, 0.26734, 0.73277, 2.0991", \
                        "0.081951, 0.089433, 0.10303, 0.13147, 0.26715, 0.73279, 2.0990", \
                        "0.081927, 0.089526, 0.10306, 0.13124, 0.26733, 0.73294, 2.0991", \
                        "0.081828, 0.089404, 0.10298, 0.13123, 0.26733, 0.73307, 2.0988", \
                        "0.081310, 0.088450, 0.10186, 0.13068, 0.26713, 0.73285, 2.0989", \
                        "0.079741, 0.087164, 0.10087, 0.13014, 0.26697, 0.73318, 2.0990", \
                        "0.078054, 0.085723, 0.099667, 0.12975, 0.26712, 0.73329, 2.0993");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037629, 0.041618, 0.051143, 0.073312, 0.12868, 0.28709, 0.77198", \
                        "0.037632, 0.041635, 0.051157, 0.073307, 0.12869, 0.28692, 0.77200", \
                        "0.037637, 0.041617, 0.051150, 0.073320, 0.12868, 0.28691, 0.77177", \
                        "0.037630, 0.041584, 0.051182, 0.073322, 0.12866, 0.28698, 0.77199", \
                        "0.037629, 0.041580, 0.051153, 0.073303, 0.12870, 0.28698, 0.77197", \
                        "0.037650, 0.041571, 0.051177, 0.073323, 0.12871, 0.28691, 0.77192", \
                        "0.037636, 0.041612, 0.051181, 0.073322, 0.12873, 0.28693, 0.77184");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.048395, 0.049615, 0.053645, 0.066474, 0.10474, 0.21640, 0.54060", \
                        "0.048264, 0.049479, 0.053534, 0.066355, 0.10462, 0.21627, 0.54048", \
                        "0.048159, 0.049370, 0.053426, 0.066250, 0.10451, 0.21618, 0.54038", \
                        "0.048288, 0.049509, 0.053565, 0.066382, 0.10463, 0.21629, 0.54050", \
                        "0.049167, 0.050401, 0.054468, 0.067297, 0.10554, 0.21718, 0.54143", \
                        "0.053909, 0.055156, 0.059247, 0.072061, 0.11027, 0.22185, 0.54616", \
                        "0.070593, 0.071879, 0.075963, 0.088709, 0.12675, 0.23814, 0.56248");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.066441, 0.064904, 0.060504, 0.047694, 0.0099613, -0.10098, -0.42473", \
                        "0.066122, 0.064584, 0.060186, 0.047381, 0.0096538, -0.10129, -0.42507", \
                        "0.065572, 0.064034, 0.059634, 0.046834, 0.0091004, -0.10184, -0.42560", \
                        "0.064790, 0.063249, 0.058839, 0.046038, 0.0082867, -0.10265, -0.42642", \
                        "0.063927, 0.062387, 0.057975, 0.045166, 0.0074106, -0.10351, -0.42731", \
                        "0.063171, 0.061638, 0.057221, 0.044408, 0.0066496, -0.10424, -0.42801", \
                        "0.062554, 0.061005, 0.056598, 0.043777, 0.0060377, -0.10484, -0.42859");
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
                    values ("0.27755, 0.29246, 0.32505, 0.38051, 0.49380, 0.81794, 1.7613", \
                        "0.28551, 0.30033, 0.33298, 0.38829, 0.50161, 0.82568, 1.7691", \
                        "0.30391, 0.31873, 0.35135, 0.40665, 0.51992, 0.84409, 1.7875", \
                        "0.34762, 0.36252, 0.39509, 0.45027, 0.56347, 0.88764, 1.8309", \
                        "0.45215, 0.46686, 0.49919, 0.55407, 0.66712, 0.99135, 1.9349", \
                        "0.70921, 0.72386, 0.75608, 0.81044, 0.92346, 1.2475, 2.1911", \
                        "1.3402, 1.3548, 1.3863, 1.4401, 1.5527, 1.8764, 2.8200");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("1.2135, 1.2203, 1.2360, 1.2678, 1.3301, 1.4669, 1.8300", \
                        "1.2181, 1.2249, 1.2406, 1.2724, 1.3349, 1.4717, 1.8347", \
                        "1.2313, 1.2380, 1.2537, 1.2858, 1.3481, 1.4850, 1.8479", \
                        "1.2685, 1.2753, 1.2908, 1.3225, 1.3850, 1.5218, 1.8850", \
                        "1.3673, 1.3741, 1.3898, 1.4214, 1.4835, 1.6201, 1.9828", \
                        "1.6099, 1.6167, 1.6324, 1.6641, 1.7263, 1.8630, 2.2254", \
                        "2.1838, 2.1906, 2.2063, 2.2380, 2.3004, 2.4378, 2.8001");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.082201, 0.089891, 0.10346, 0.13146, 0.26734, 0.73277, 2.0991", \
                        "0.081951, 0.089433, 0.10303, 0.13147, 0.26715, 0.73279, 2.0990", \
                        "0.081927, 0.089526, 0.10306, 0.13124, 0.26733, 0.73294, 2.0991", \
                        "0.081828, 0.089404, 0.10298, 0.13123, 0.26733, 0.73307, 2.0988", \
                        "0.081310, 0.088450, 0.10186, 0.13068, 0.26713, 0.73285, 2.0989", \
                        "0.079741, 0.087164, 0.10087, 0.13014, 0.26697, 0.73318, 2.0990", \
                        "0.078054, 0.085723, 0.099667, 0.12975, 0.26712, 0.73329, 2.0993");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037629, 0.041618, 0.051143, 0.073312, 0.12868, 0.28709, 0.77198", \
                        "0.037632, 0.041635, 0.051157, 0.073307, 0.12869, 0.28692, 0.77200", \
                        "0.037637, 0.041617, 0.051150, 0.073320, 0.12868, 0.28691, 0.77177", \
                        "0.037630, 0.041584, 0.051182, 0.073322, 0.12866, 0.28698, 0.77199", \
                        "0.037629, 0.041580, 0.051153, 0.073303, 0.12870, 0.28698, 0.77197", \
                        "0.037650, 0.041571, 0.051177, 0.073323, 0.12871, 0.28691, 0.77192", \
                        "0.037636, 0.041612, 0.051181, 0.073322, 0.12873, 0.28693, 0.77184");
                }
            }
        }
    }
}
