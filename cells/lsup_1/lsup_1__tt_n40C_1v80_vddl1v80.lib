/* gatelabs standard cells at tt_n40C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_n40C_1v80_vddl1v80") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.022918;
        leakage_power () {
            value : 0.022889;
            when : "!A";
        }
        leakage_power () {
            value : 0.022947;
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
            capacitance : 0.0046923;
            rise_capacitance : 0.0046928;
            fall_capacitance : 0.0046919;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.099209;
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
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056138, 0.066178, 0.090941, 0.15341, 0.31782, 0.75539, 1.9234", \
                        "0.061170, 0.071146, 0.095942, 0.15857, 0.32315, 0.76073, 1.9287", \
                        "0.072125, 0.082021, 0.10681, 0.16967, 0.33456, 0.77229, 1.9403", \
                        "0.090974, 0.10095, 0.12579, 0.18869, 0.35389, 0.79191, 1.9601", \
                        "0.12178, 0.13183, 0.15677, 0.21990, 0.38539, 0.82371, 1.9921", \
                        "0.17436, 0.18489, 0.21006, 0.27285, 0.43842, 0.87721, 2.0459", \
                        "0.26999, 0.28184, 0.30795, 0.37054, 0.53568, 0.97460, 2.1438");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24640, 0.25392, 0.26978, 0.30087, 0.36339, 0.50602, 0.87455", \
                        "0.24745, 0.25498, 0.27079, 0.30185, 0.36435, 0.50698, 0.87545", \
                        "0.25835, 0.26584, 0.28162, 0.31265, 0.37513, 0.51777, 0.88627", \
                        "0.29107, 0.29854, 0.31433, 0.34533, 0.40781, 0.55044, 0.91892", \
                        "0.36127, 0.36872, 0.38449, 0.41547, 0.47793, 0.62061, 0.98907", \
                        "0.48599, 0.49353, 0.50942, 0.54064, 0.60334, 0.74598, 1.1146", \
                        "0.70707, 0.71455, 0.73039, 0.76146, 0.82418, 0.96728, 1.3369");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034091, 0.046045, 0.077943, 0.16389, 0.39532, 1.0130, 2.6638", \
                        "0.034093, 0.046127, 0.078001, 0.16405, 0.39528, 1.0132, 2.6640", \
                        "0.034104, 0.046124, 0.077881, 0.16395, 0.39527, 1.0131, 2.6641", \
                        "0.035068, 0.046890, 0.078312, 0.16389, 0.39510, 1.0131, 2.6639", \
                        "0.036708, 0.048233, 0.079314, 0.16469, 0.39543, 1.0132, 2.6640", \
                        "0.041700, 0.051747, 0.081012, 0.16516, 0.39623, 1.0134, 2.6642", \
                        "0.052258, 0.060095, 0.084982, 0.16575, 0.39615, 1.0142, 2.6643");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032036, 0.036685, 0.047512, 0.072865, 0.13615, 0.31004, 0.79463", \
                        "0.031999, 0.036688, 0.047509, 0.072886, 0.13620, 0.31005, 0.79476", \
                        "0.031984, 0.036666, 0.047468, 0.072879, 0.13623, 0.31005, 0.79475", \
                        "0.032026, 0.036592, 0.047486, 0.072905, 0.13616, 0.31006, 0.79474", \
                        "0.032072, 0.036601, 0.047444, 0.072876, 0.13621, 0.30999, 0.79475", \
                        "0.032307, 0.036954, 0.047886, 0.073430, 0.13657, 0.31012, 0.79475", \
                        "0.032326, 0.036883, 0.047775, 0.073241, 0.13675, 0.31112, 0.79575");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021330, 0.022792, 0.026558, 0.036316, 0.062124, 0.13094, 0.31464", \
                        "0.021258, 0.022708, 0.026481, 0.036270, 0.062103, 0.13093, 0.31463", \
                        "0.021282, 0.022720, 0.026491, 0.036322, 0.062209, 0.13106, 0.31477", \
                        "0.021924, 0.023341, 0.027090, 0.036925, 0.062868, 0.13177, 0.31550", \
                        "0.024018, 0.025418, 0.029139, 0.038948, 0.064923, 0.13387, 0.31765", \
                        "0.029298, 0.030679, 0.034360, 0.044126, 0.070070, 0.13908, 0.32292", \
                        "0.041518, 0.042850, 0.046489, 0.056213, 0.082111, 0.15112, 0.33503");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040089, 0.038828, 0.035405, 0.026026, 0.00044080, -0.068290, -0.25198", \
                        "0.038975, 0.037708, 0.034281, 0.024893, -0.00069529, -0.069426, -0.25311", \
                        "0.038073, 0.036801, 0.033368, 0.023965, -0.0016313, -0.070358, -0.25404", \
                        "0.037494, 0.036223, 0.032787, 0.023376, -0.0022199, -0.070947, -0.25463", \
                        "0.037660, 0.036394, 0.032950, 0.023533, -0.0020535, -0.070781, -0.25446", \
                        "0.038330, 0.037062, 0.033616, 0.024198, -0.0013955, -0.070122, -0.25379", \
                        "0.040117, 0.038838, 0.035399, 0.025967, 0.00037368, -0.068351, -0.25202");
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
                    values ("0.056138, 0.066178, 0.090941, 0.15341, 0.31782, 0.75539, 1.9234", \
                        "0.061170, 0.071146, 0.095942, 0.15857, 0.32315, 0.76073, 1.9287", \
                        "0.072125, 0.082021, 0.10681, 0.16967, 0.33456, 0.77229, 1.9403", \
                        "0.090974, 0.10095, 0.12579, 0.18869, 0.35389, 0.79191, 1.9601", \
                        "0.12178, 0.13183, 0.15677, 0.21990, 0.38539, 0.82371, 1.9921", \
                        "0.17436, 0.18489, 0.21006, 0.27285, 0.43842, 0.87721, 2.0459", \
                        "0.26999, 0.28184, 0.30795, 0.37054, 0.53568, 0.97460, 2.1438");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24640, 0.25392, 0.26978, 0.30087, 0.36339, 0.50602, 0.87455", \
                        "0.24745, 0.25498, 0.27079, 0.30185, 0.36435, 0.50698, 0.87545", \
                        "0.25835, 0.26584, 0.28162, 0.31265, 0.37513, 0.51777, 0.88627", \
                        "0.29107, 0.29854, 0.31433, 0.34533, 0.40781, 0.55044, 0.91892", \
                        "0.36127, 0.36872, 0.38449, 0.41547, 0.47793, 0.62061, 0.98907", \
                        "0.48599, 0.49353, 0.50942, 0.54064, 0.60334, 0.74598, 1.1146", \
                        "0.70707, 0.71455, 0.73039, 0.76146, 0.82418, 0.96728, 1.3369");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034091, 0.046045, 0.077943, 0.16389, 0.39532, 1.0130, 2.6638", \
                        "0.034093, 0.046127, 0.078001, 0.16405, 0.39528, 1.0132, 2.6640", \
                        "0.034104, 0.046124, 0.077881, 0.16395, 0.39527, 1.0131, 2.6641", \
                        "0.035068, 0.046890, 0.078312, 0.16389, 0.39510, 1.0131, 2.6639", \
                        "0.036708, 0.048233, 0.079314, 0.16469, 0.39543, 1.0132, 2.6640", \
                        "0.041700, 0.051747, 0.081012, 0.16516, 0.39623, 1.0134, 2.6642", \
                        "0.052258, 0.060095, 0.084982, 0.16575, 0.39615, 1.0142, 2.6643");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032036, 0.036685, 0.047512, 0.072865, 0.13615, 0.31004, 0.79463", \
                        "0.031999, 0.036688, 0.047509, 0.072886, 0.13620, 0.31005, 0.79476", \
                        "0.031984, 0.036666, 0.047468, 0.072879, 0.13623, 0.31005, 0.79475", \
                        "0.032026, 0.036592, 0.047486, 0.072905, 0.13616, 0.31006, 0.79474", \
                        "0.032072, 0.036601, 0.047444, 0.072876, 0.13621, 0.30999, 0.79475", \
                        "0.032307, 0.036954, 0.047886, 0.073430, 0.13657, 0.31012, 0.79475", \
                        "0.032326, 0.036883, 0.047775, 0.073241, 0.13675, 0.31112, 0.79575");
                }
            }
        }
    }
}
