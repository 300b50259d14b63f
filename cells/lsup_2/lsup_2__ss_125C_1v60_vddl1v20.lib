/* gatelabs standard cells at ss_125C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_125C_1v60_vddl1v20") {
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
    operating_conditions ("ss_125C_1v60_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.11728;
        leakage_power () {
            value : 0.10687;
            when : "!A";
        }
        leakage_power () {
            value : 0.12769;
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
            capacitance : 0.0044662;
            rise_capacitance : 0.0044678;
            fall_capacitance : 0.0044647;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.17892;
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
                    values ("0.11289, 0.12165, 0.14375, 0.19834, 0.33966, 0.74108, 1.9068", \
                        "0.11974, 0.12849, 0.15056, 0.20518, 0.34651, 0.74793, 1.9136", \
                        "0.13585, 0.14460, 0.16664, 0.22119, 0.36252, 0.76400, 1.9297", \
                        "0.17431, 0.18302, 0.20494, 0.25924, 0.40053, 0.80217, 1.9680", \
                        "0.26731, 0.27591, 0.29756, 0.35142, 0.49266, 0.89462, 2.0608", \
                        "0.47163, 0.48225, 0.50628, 0.56093, 0.70161, 1.1036, 2.2700", \
                        "0.89647, 0.91171, 0.94339, 1.0034, 1.1442, 1.5456, 2.7121");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.57202, 0.58280, 0.60676, 0.65429, 0.74540, 0.94010, 1.4473", \
                        "0.57585, 0.58658, 0.61062, 0.65811, 0.74925, 0.94398, 1.4512", \
                        "0.58745, 0.59818, 0.62214, 0.66972, 0.76080, 0.95551, 1.4628", \
                        "0.62089, 0.63162, 0.65559, 0.70305, 0.79413, 0.98886, 1.4961", \
                        "0.70810, 0.71873, 0.74268, 0.79012, 0.88106, 1.0757, 1.5829", \
                        "0.91631, 0.92701, 0.95099, 0.99844, 1.0894, 1.2839, 1.7912", \
                        "1.3360, 1.3467, 1.3706, 1.4181, 1.5091, 1.7037, 2.2106");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.035034, 0.042957, 0.065691, 0.12961, 0.31925, 0.88506, 2.5389", \
                        "0.035078, 0.042930, 0.065766, 0.12964, 0.31931, 0.88509, 2.5389", \
                        "0.035087, 0.042978, 0.065715, 0.12953, 0.31937, 0.88496, 2.5389", \
                        "0.035071, 0.042908, 0.065651, 0.12962, 0.31931, 0.88515, 2.5389", \
                        "0.035763, 0.043593, 0.065950, 0.12961, 0.31934, 0.88497, 2.5389", \
                        "0.048440, 0.055346, 0.073908, 0.13219, 0.31960, 0.88527, 2.5386", \
                        "0.073310, 0.080304, 0.095490, 0.14331, 0.32196, 0.88539, 2.5391");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052634, 0.058638, 0.072642, 0.10429, 0.18016, 0.39230, 1.0473", \
                        "0.052492, 0.058559, 0.072768, 0.10424, 0.18017, 0.39218, 1.0471", \
                        "0.052591, 0.058597, 0.072728, 0.10435, 0.18020, 0.39233, 1.0472", \
                        "0.052631, 0.058565, 0.072741, 0.10439, 0.18019, 0.39222, 1.0473", \
                        "0.052598, 0.058483, 0.072659, 0.10425, 0.18019, 0.39220, 1.0474", \
                        "0.052579, 0.058475, 0.072751, 0.10431, 0.18015, 0.39223, 1.0474", \
                        "0.052618, 0.058557, 0.072753, 0.10436, 0.18025, 0.39233, 1.0475");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027222, 0.028489, 0.032203, 0.042901, 0.073440, 0.16153, 0.41756", \
                        "0.027168, 0.028431, 0.032151, 0.042863, 0.073393, 0.16150, 0.41752", \
                        "0.027140, 0.028423, 0.032122, 0.042817, 0.073351, 0.16147, 0.41747", \
                        "0.027306, 0.028567, 0.032241, 0.042896, 0.073429, 0.16159, 0.41763", \
                        "0.028681, 0.029913, 0.033525, 0.044124, 0.074631, 0.16288, 0.41900", \
                        "0.033917, 0.035083, 0.038600, 0.049045, 0.079478, 0.16777, 0.42399", \
                        "0.046088, 0.047154, 0.050486, 0.060703, 0.090943, 0.17912, 0.43542");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036794, 0.035590, 0.032121, 0.022062, -0.0076344, -0.095222, -0.35106", \
                        "0.036471, 0.035242, 0.031808, 0.021740, -0.0079238, -0.095557, -0.35141", \
                        "0.035973, 0.034769, 0.031304, 0.021227, -0.0084797, -0.096046, -0.35188", \
                        "0.035410, 0.034200, 0.030735, 0.020662, -0.0090509, -0.096631, -0.35246", \
                        "0.034925, 0.033715, 0.030238, 0.020174, -0.0095584, -0.097147, -0.35297", \
                        "0.034795, 0.033591, 0.030112, 0.020040, -0.0096937, -0.097279, -0.35310", \
                        "0.036322, 0.035105, 0.031648, 0.021573, -0.0081623, -0.095750, -0.35157");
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
                    values ("0.11289, 0.12165, 0.14375, 0.19834, 0.33966, 0.74108, 1.9068", \
                        "0.11974, 0.12849, 0.15056, 0.20518, 0.34651, 0.74793, 1.9136", \
                        "0.13585, 0.14460, 0.16664, 0.22119, 0.36252, 0.76400, 1.9297", \
                        "0.17431, 0.18302, 0.20494, 0.25924, 0.40053, 0.80217, 1.9680", \
                        "0.26731, 0.27591, 0.29756, 0.35142, 0.49266, 0.89462, 2.0608", \
                        "0.47163, 0.48225, 0.50628, 0.56093, 0.70161, 1.1036, 2.2700", \
                        "0.89647, 0.91171, 0.94339, 1.0034, 1.1442, 1.5456, 2.7121");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.57202, 0.58280, 0.60676, 0.65429, 0.74540, 0.94010, 1.4473", \
                        "0.57585, 0.58658, 0.61062, 0.65811, 0.74925, 0.94398, 1.4512", \
                        "0.58745, 0.59818, 0.62214, 0.66972, 0.76080, 0.95551, 1.4628", \
                        "0.62089, 0.63162, 0.65559, 0.70305, 0.79413, 0.98886, 1.4961", \
                        "0.70810, 0.71873, 0.74268, 0.79012, 0.88106, 1.0757, 1.5829", \
                        "0.91631, 0.92701, 0.95099, 0.99844, 1.0894, 1.2839, 1.7912", \
                        "1.3360, 1.3467, 1.3706, 1.4181, 1.5091, 1.7037, 2.2106");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.035034, 0.042957, 0.065691, 0.12961, 0.31925, 0.88506, 2.5389", \
                        "0.035078, 0.042930, 0.065766, 0.12964, 0.31931, 0.88509, 2.5389", \
                        "0.035087, 0.042978, 0.065715, 0.12953, 0.31937, 0.88496, 2.5389", \
                        "0.035071, 0.042908, 0.065651, 0.12962, 0.31931, 0.88515, 2.5389", \
                        "0.035763, 0.043593, 0.065950, 0.12961, 0.31934, 0.88497, 2.5389", \
                        "0.048440, 0.055346, 0.073908, 0.13219, 0.31960, 0.88527, 2.5386", \
                        "0.073310, 0.080304, 0.095490, 0.14331, 0.32196, 0.88539, 2.5391");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052634, 0.058638, 0.072642, 0.10429, 0.18016, 0.39230, 1.0473", \
                        "0.052492, 0.058559, 0.072768, 0.10424, 0.18017, 0.39218, 1.0471", \
                        "0.052591, 0.058597, 0.072728, 0.10435, 0.18020, 0.39233, 1.0472", \
                        "0.052631, 0.058565, 0.072741, 0.10439, 0.18019, 0.39222, 1.0473", \
                        "0.052598, 0.058483, 0.072659, 0.10425, 0.18019, 0.39220, 1.0474", \
                        "0.052579, 0.058475, 0.072751, 0.10431, 0.18015, 0.39223, 1.0474", \
                        "0.052618, 0.058557, 0.072753, 0.10436, 0.18025, 0.39233, 1.0475");
                }
            }
        }
    }
}
