/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_n40C_1v95") {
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.045597;
        leakage_power () {
            value : 0.049627;
            when : "!A";
        }
        leakage_power () {
            value : 0.041567;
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
            capacitance : 0.0048188;
            rise_capacitance : 0.0048210;
            fall_capacitance : 0.0048165;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.27951;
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
                    values ("0.032196, 0.036477, 0.048264, 0.080246, 0.16903, 0.42463, 1.1677", \
                        "0.036722, 0.040928, 0.052580, 0.084474, 0.17339, 0.42919, 1.1722", \
                        "0.045631, 0.049796, 0.061235, 0.092970, 0.18201, 0.43803, 1.1813", \
                        "0.057757, 0.062089, 0.073635, 0.10527, 0.19423, 0.45039, 1.1939", \
                        "0.071517, 0.076784, 0.089203, 0.12075, 0.20952, 0.46586, 1.2095", \
                        "0.082059, 0.089175, 0.10490, 0.13758, 0.22550, 0.48161, 1.2255", \
                        "0.081044, 0.090173, 0.11030, 0.14723, 0.23402, 0.48902, 1.2326");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.18427, 0.18909, 0.20013, 0.22237, 0.26463, 0.35390, 0.58377", \
                        "0.18589, 0.19066, 0.20167, 0.22387, 0.26610, 0.35537, 0.58528", \
                        "0.19594, 0.20071, 0.21170, 0.23387, 0.27608, 0.36534, 0.59525", \
                        "0.22151, 0.22627, 0.23727, 0.25943, 0.30162, 0.39088, 0.62082", \
                        "0.26578, 0.27055, 0.28153, 0.30369, 0.34589, 0.43516, 0.66509", \
                        "0.33874, 0.34352, 0.35456, 0.37682, 0.41923, 0.50895, 0.73919", \
                        "0.47687, 0.48167, 0.49270, 0.51497, 0.55736, 0.64694, 0.87739");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.013928, 0.019067, 0.034033, 0.076957, 0.20214, 0.56790, 1.6332", \
                        "0.013944, 0.019077, 0.034053, 0.076965, 0.20212, 0.56798, 1.6331", \
                        "0.014532, 0.019464, 0.034113, 0.076933, 0.20217, 0.56766, 1.6333", \
                        "0.016634, 0.021163, 0.035147, 0.077306, 0.20219, 0.56774, 1.6332", \
                        "0.022088, 0.026128, 0.038333, 0.078223, 0.20242, 0.56792, 1.6332", \
                        "0.031967, 0.036645, 0.047376, 0.081596, 0.20263, 0.56820, 1.6334", \
                        "0.045839, 0.051436, 0.062759, 0.090107, 0.20345, 0.56871, 1.6333");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024258, 0.027225, 0.034310, 0.049322, 0.083317, 0.17651, 0.46491", \
                        "0.024241, 0.027233, 0.034324, 0.049328, 0.083334, 0.17652, 0.46492", \
                        "0.024248, 0.027215, 0.034320, 0.049325, 0.083340, 0.17652, 0.46492", \
                        "0.024245, 0.027230, 0.034332, 0.049322, 0.083352, 0.17648, 0.46490", \
                        "0.024244, 0.027246, 0.034346, 0.049366, 0.083326, 0.17653, 0.46492", \
                        "0.024427, 0.027420, 0.034559, 0.049651, 0.083823, 0.17732, 0.46523", \
                        "0.024466, 0.027450, 0.034573, 0.049647, 0.083751, 0.17706, 0.46597");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033860, 0.035896, 0.041649, 0.057720, 0.10306, 0.23386, 0.61409", \
                        "0.033846, 0.035841, 0.041515, 0.057553, 0.10297, 0.23383, 0.61411", \
                        "0.034142, 0.036076, 0.041635, 0.057600, 0.10310, 0.23411, 0.61446", \
                        "0.035774, 0.037642, 0.043084, 0.058895, 0.10438, 0.23551, 0.61600", \
                        "0.040176, 0.041937, 0.047201, 0.062818, 0.10816, 0.23936, 0.61996", \
                        "0.050393, 0.052031, 0.057085, 0.072379, 0.11744, 0.24848, 0.62926", \
                        "0.073387, 0.074832, 0.079553, 0.094436, 0.13899, 0.26970, 0.65038");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.059692, 0.057764, 0.052476, 0.037512, -0.0066904, -0.13690, -0.51693", \
                        "0.058334, 0.056393, 0.051101, 0.036098, -0.0081366, -0.13835, -0.51832", \
                        "0.057391, 0.055453, 0.050153, 0.035152, -0.0091053, -0.13932, -0.51932", \
                        "0.057440, 0.055498, 0.050199, 0.035183, -0.0090784, -0.13930, -0.51932", \
                        "0.058537, 0.056601, 0.051293, 0.036260, -0.0079993, -0.13822, -0.51822", \
                        "0.061280, 0.059337, 0.054028, 0.038983, -0.0052974, -0.13550, -0.51549", \
                        "0.068103, 0.066128, 0.060847, 0.045783, 0.0014921, -0.12870, -0.50867");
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
                    values ("0.032196, 0.036477, 0.048264, 0.080246, 0.16903, 0.42463, 1.1677", \
                        "0.036722, 0.040928, 0.052580, 0.084474, 0.17339, 0.42919, 1.1722", \
                        "0.045631, 0.049796, 0.061235, 0.092970, 0.18201, 0.43803, 1.1813", \
                        "0.057757, 0.062089, 0.073635, 0.10527, 0.19423, 0.45039, 1.1939", \
                        "0.071517, 0.076784, 0.089203, 0.12075, 0.20952, 0.46586, 1.2095", \
                        "0.082059, 0.089175, 0.10490, 0.13758, 0.22550, 0.48161, 1.2255", \
                        "0.081044, 0.090173, 0.11030, 0.14723, 0.23402, 0.48902, 1.2326");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.18427, 0.18909, 0.20013, 0.22237, 0.26463, 0.35390, 0.58377", \
                        "0.18589, 0.19066, 0.20167, 0.22387, 0.26610, 0.35537, 0.58528", \
                        "0.19594, 0.20071, 0.21170, 0.23387, 0.27608, 0.36534, 0.59525", \
                        "0.22151, 0.22627, 0.23727, 0.25943, 0.30162, 0.39088, 0.62082", \
                        "0.26578, 0.27055, 0.28153, 0.30369, 0.34589, 0.43516, 0.66509", \
                        "0.33874, 0.34352, 0.35456, 0.37682, 0.41923, 0.50895, 0.73919", \
                        "0.47687, 0.48167, 0.49270, 0.51497, 0.55736, 0.64694, 0.87739");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.013928, 0.019067, 0.034033, 0.076957, 0.20214, 0.56790, 1.6332", \
                        "0.013944, 0.019077, 0.034053, 0.076965, 0.20212, 0.56798, 1.6331", \
                        "0.014532, 0.019464, 0.034113, 0.076933, 0.20217, 0.56766, 1.6333", \
                        "0.016634, 0.021163, 0.035147, 0.077306, 0.20219, 0.56774, 1.6332", \
                        "0.022088, 0.026128, 0.038333, 0.078223, 0.20242, 0.56792, 1.6332", \
                        "0.031967, 0.036645, 0.047376, 0.081596, 0.20263, 0.56820, 1.6334", \
                        "0.045839, 0.051436, 0.062759, 0.090107, 0.20345, 0.56871, 1.6333");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024258, 0.027225, 0.034310, 0.049322, 0.083317, 0.17651, 0.46491", \
                        "0.024241, 0.027233, 0.034324, 0.049328, 0.083334, 0.17652, 0.46492", \
                        "0.024248, 0.027215, 0.034320, 0.049325, 0.083340, 0.17652, 0.46492", \
                        "0.024245, 0.027230, 0.034332, 0.049322, 0.083352, 0.17648, 0.46490", \
                        "0.024244, 0.027246, 0.034346, 0.049366, 0.083326, 0.17653, 0.46492", \
                        "0.024427, 0.027420, 0.034559, 0.049651, 0.083823, 0.17732, 0.46523", \
                        "0.024466, 0.027450, 0.034573, 0.049647, 0.083751, 0.17706, 0.46597");
                }
            }
        }
    }
}
