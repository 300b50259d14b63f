/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_n40C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60";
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
        cell_leakage_power : 0.016974;
        leakage_power () {
            value : 0.017243;
            when : "!A";
        }
        leakage_power () {
            value : 0.016705;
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
            capacitance : 0.0044480;
            rise_capacitance : 0.0044514;
            fall_capacitance : 0.0044447;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12775;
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
                    values ("0.070665, 0.080506, 0.10741, 0.17936, 0.38136, 0.96475, 2.6620", \
                        "0.076755, 0.086578, 0.11332, 0.18529, 0.38740, 0.97086, 2.6682", \
                        "0.090748, 0.10042, 0.12692, 0.19882, 0.40132, 0.98507, 2.6825", \
                        "0.12211, 0.13160, 0.15788, 0.22963, 0.43238, 1.0166, 2.7142", \
                        "0.17980, 0.18957, 0.21610, 0.28772, 0.49047, 1.0751, 2.7731", \
                        "0.28616, 0.29650, 0.32375, 0.39573, 0.59869, 1.1833, 2.8818", \
                        "0.49701, 0.50874, 0.53759, 0.61003, 0.81256, 1.3976, 3.0962");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.50098, 0.51093, 0.53276, 0.57476, 0.65263, 0.81354, 1.2219", \
                        "0.50087, 0.51084, 0.53267, 0.57463, 0.65253, 0.81338, 1.2218", \
                        "0.51130, 0.52123, 0.54294, 0.58485, 0.66268, 0.82353, 1.2319", \
                        "0.54765, 0.55754, 0.57928, 0.62112, 0.69889, 0.85973, 1.2680", \
                        "0.64095, 0.65091, 0.67261, 0.71441, 0.79214, 0.95305, 1.3614", \
                        "0.85211, 0.86203, 0.88372, 0.92553, 1.0032, 1.1640, 1.5724", \
                        "1.2674, 1.2774, 1.2992, 1.3410, 1.4187, 1.5794, 1.9876");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032698, 0.044093, 0.076334, 0.16861, 0.43982, 1.2322, 3.5411", \
                        "0.032705, 0.044057, 0.076389, 0.16861, 0.43984, 1.2322, 3.5410", \
                        "0.032676, 0.044071, 0.076338, 0.16867, 0.43988, 1.2322, 3.5410", \
                        "0.032736, 0.044049, 0.076253, 0.16857, 0.43990, 1.2322, 3.5410", \
                        "0.034752, 0.045850, 0.077496, 0.16892, 0.43988, 1.2321, 3.5410", \
                        "0.039157, 0.049683, 0.080312, 0.17060, 0.44065, 1.2322, 3.5409", \
                        "0.049608, 0.058957, 0.086265, 0.17286, 0.44160, 1.2328, 3.5410");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.051553, 0.056281, 0.067890, 0.093721, 0.15323, 0.31533, 0.81883", \
                        "0.051598, 0.056232, 0.067880, 0.093745, 0.15329, 0.31539, 0.81884", \
                        "0.051558, 0.056377, 0.067953, 0.093787, 0.15328, 0.31539, 0.81891", \
                        "0.051614, 0.056331, 0.067946, 0.093794, 0.15336, 0.31539, 0.81889", \
                        "0.051547, 0.056384, 0.067963, 0.093752, 0.15337, 0.31540, 0.81891", \
                        "0.051547, 0.056259, 0.067972, 0.093813, 0.15338, 0.31539, 0.81885", \
                        "0.051889, 0.056480, 0.068150, 0.093873, 0.15336, 0.31535, 0.81890");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.023582, 0.024927, 0.028721, 0.039375, 0.069738, 0.15772, 0.41364", \
                        "0.023540, 0.024876, 0.028650, 0.039307, 0.069690, 0.15768, 0.41360", \
                        "0.023386, 0.024695, 0.028438, 0.039099, 0.069536, 0.15756, 0.41351", \
                        "0.023448, 0.024746, 0.028456, 0.039093, 0.069578, 0.15769, 0.41367", \
                        "0.024508, 0.025787, 0.029465, 0.040050, 0.070541, 0.15872, 0.41477", \
                        "0.027541, 0.028792, 0.032424, 0.042957, 0.073405, 0.16164, 0.41776", \
                        "0.035120, 0.036317, 0.039883, 0.050352, 0.080735, 0.16894, 0.42517");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037445, 0.036316, 0.032953, 0.022930, -0.0068903, -0.094594, -0.35052", \
                        "0.036591, 0.035459, 0.032099, 0.022068, -0.0077473, -0.095477, -0.35139", \
                        "0.035764, 0.034633, 0.031252, 0.021217, -0.0086059, -0.096365, -0.35230", \
                        "0.035166, 0.034020, 0.030641, 0.020609, -0.0092398, -0.096974, -0.35283", \
                        "0.034710, 0.033572, 0.030186, 0.020148, -0.0096993, -0.097426, -0.35330", \
                        "0.034867, 0.033724, 0.030342, 0.020298, -0.0095619, -0.097287, -0.35319", \
                        "0.035629, 0.034490, 0.031110, 0.021057, -0.0088041, -0.096537, -0.35242");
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
                    values ("0.070665, 0.080506, 0.10741, 0.17936, 0.38136, 0.96475, 2.6620", \
                        "0.076755, 0.086578, 0.11332, 0.18529, 0.38740, 0.97086, 2.6682", \
                        "0.090748, 0.10042, 0.12692, 0.19882, 0.40132, 0.98507, 2.6825", \
                        "0.12211, 0.13160, 0.15788, 0.22963, 0.43238, 1.0166, 2.7142", \
                        "0.17980, 0.18957, 0.21610, 0.28772, 0.49047, 1.0751, 2.7731", \
                        "0.28616, 0.29650, 0.32375, 0.39573, 0.59869, 1.1833, 2.8818", \
                        "0.49701, 0.50874, 0.53759, 0.61003, 0.81256, 1.3976, 3.0962");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.50098, 0.51093, 0.53276, 0.57476, 0.65263, 0.81354, 1.2219", \
                        "0.50087, 0.51084, 0.53267, 0.57463, 0.65253, 0.81338, 1.2218", \
                        "0.51130, 0.52123, 0.54294, 0.58485, 0.66268, 0.82353, 1.2319", \
                        "0.54765, 0.55754, 0.57928, 0.62112, 0.69889, 0.85973, 1.2680", \
                        "0.64095, 0.65091, 0.67261, 0.71441, 0.79214, 0.95305, 1.3614", \
                        "0.85211, 0.86203, 0.88372, 0.92553, 1.0032, 1.1640, 1.5724", \
                        "1.2674, 1.2774, 1.2992, 1.3410, 1.4187, 1.5794, 1.9876");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032698, 0.044093, 0.076334, 0.16861, 0.43982, 1.2322, 3.5411", \
                        "0.032705, 0.044057, 0.076389, 0.16861, 0.43984, 1.2322, 3.5410", \
                        "0.032676, 0.044071, 0.076338, 0.16867, 0.43988, 1.2322, 3.5410", \
                        "0.032736, 0.044049, 0.076253, 0.16857, 0.43990, 1.2322, 3.5410", \
                        "0.034752, 0.045850, 0.077496, 0.16892, 0.43988, 1.2321, 3.5410", \
                        "0.039157, 0.049683, 0.080312, 0.17060, 0.44065, 1.2322, 3.5409", \
                        "0.049608, 0.058957, 0.086265, 0.17286, 0.44160, 1.2328, 3.5410");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.051553, 0.056281, 0.067890, 0.093721, 0.15323, 0.31533, 0.81883", \
                        "0.051598, 0.056232, 0.067880, 0.093745, 0.15329, 0.31539, 0.81884", \
                        "0.051558, 0.056377, 0.067953, 0.093787, 0.15328, 0.31539, 0.81891", \
                        "0.051614, 0.056331, 0.067946, 0.093794, 0.15336, 0.31539, 0.81889", \
                        "0.051547, 0.056384, 0.067963, 0.093752, 0.15337, 0.31540, 0.81891", \
                        "0.051547, 0.056259, 0.067972, 0.093813, 0.15338, 0.31539, 0.81885", \
                        "0.051889, 0.056480, 0.068150, 0.093873, 0.15336, 0.31535, 0.81890");
                }
            }
        }
    }
}
