/* gatelabs standard cells at tt_027C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_027C_1v80_vddl1v60") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.021859;
        leakage_power () {
            value : 0.022873;
            when : "!A";
        }
        leakage_power () {
            value : 0.020844;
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
            capacitance : 0.0046991;
            rise_capacitance : 0.0046989;
            fall_capacitance : 0.0046993;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10747;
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
                    values ("0.059542, 0.068992, 0.092136, 0.14934, 0.29908, 0.69706, 1.7591", \
                        "0.065136, 0.074533, 0.097669, 0.15499, 0.30478, 0.70276, 1.7649", \
                        "0.078185, 0.087475, 0.11055, 0.16806, 0.31820, 0.71626, 1.7785", \
                        "0.10465, 0.11394, 0.13690, 0.19445, 0.34487, 0.74324, 1.8055", \
                        "0.15169, 0.16125, 0.18451, 0.24220, 0.39273, 0.79141, 1.8539", \
                        "0.23907, 0.24959, 0.27356, 0.33107, 0.48171, 0.88069, 1.9434", \
                        "0.40890, 0.42178, 0.44776, 0.50525, 0.65516, 1.0541, 2.1174");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25805, 0.26606, 0.28296, 0.31629, 0.38376, 0.53927, 0.94320", \
                        "0.25987, 0.26788, 0.28475, 0.31809, 0.38555, 0.54112, 0.94501", \
                        "0.27089, 0.27885, 0.29570, 0.32898, 0.39642, 0.55196, 0.95575", \
                        "0.30360, 0.31154, 0.32839, 0.36164, 0.42909, 0.58464, 0.98857", \
                        "0.37840, 0.38638, 0.40321, 0.43642, 0.50387, 0.65942, 1.0634", \
                        "0.51096, 0.51898, 0.53593, 0.56932, 0.63675, 0.79232, 1.1963", \
                        "0.73667, 0.74465, 0.76155, 0.79490, 0.86255, 1.0185, 1.4233");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032945, 0.044112, 0.073497, 0.15261, 0.36580, 0.93669, 2.4620", \
                        "0.032953, 0.044105, 0.073446, 0.15251, 0.36572, 0.93666, 2.4622", \
                        "0.032889, 0.044164, 0.073387, 0.15259, 0.36594, 0.93679, 2.4623", \
                        "0.033912, 0.044832, 0.073731, 0.15253, 0.36573, 0.93670, 2.4622", \
                        "0.036978, 0.047257, 0.075329, 0.15325, 0.36611, 0.93688, 2.4623", \
                        "0.045336, 0.053905, 0.078630, 0.15404, 0.36663, 0.93714, 2.4624", \
                        "0.059125, 0.065637, 0.085994, 0.15586, 0.36690, 0.93765, 2.4624");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033735, 0.038860, 0.050694, 0.078478, 0.14884, 0.34326, 0.88316", \
                        "0.033725, 0.038874, 0.050635, 0.078492, 0.14885, 0.34327, 0.88300", \
                        "0.033774, 0.038825, 0.050695, 0.078524, 0.14889, 0.34316, 0.88342", \
                        "0.033770, 0.038809, 0.050651, 0.078548, 0.14888, 0.34315, 0.88310", \
                        "0.033711, 0.038871, 0.050649, 0.078554, 0.14884, 0.34334, 0.88307", \
                        "0.034039, 0.039173, 0.051071, 0.078825, 0.14901, 0.34323, 0.88313", \
                        "0.033889, 0.039008, 0.050936, 0.078820, 0.14933, 0.34420, 0.88448");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022406, 0.023870, 0.027657, 0.037452, 0.063284, 0.13211, 0.31581", \
                        "0.022364, 0.023820, 0.027607, 0.037418, 0.063262, 0.13209, 0.31580", \
                        "0.022525, 0.023961, 0.027738, 0.037585, 0.063480, 0.13234, 0.31605", \
                        "0.023475, 0.024896, 0.028636, 0.038489, 0.064441, 0.13335, 0.31710", \
                        "0.026207, 0.027601, 0.031299, 0.041110, 0.067082, 0.13606, 0.31985", \
                        "0.032764, 0.034109, 0.037755, 0.047504, 0.073434, 0.14247, 0.32632", \
                        "0.047251, 0.048549, 0.052110, 0.061751, 0.087605, 0.15659, 0.34051");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038345, 0.037071, 0.033625, 0.024246, -0.0013151, -0.070038, -0.25372", \
                        "0.037419, 0.036143, 0.032696, 0.023308, -0.0022553, -0.070974, -0.25465", \
                        "0.036557, 0.035276, 0.031822, 0.022424, -0.0031467, -0.071861, -0.25554", \
                        "0.035928, 0.034645, 0.031190, 0.021784, -0.0037885, -0.072503, -0.25618", \
                        "0.036111, 0.034826, 0.031370, 0.021957, -0.0036169, -0.072319, -0.25599", \
                        "0.037081, 0.035797, 0.032337, 0.022925, -0.0026567, -0.071360, -0.25502", \
                        "0.039396, 0.038106, 0.034640, 0.025225, -0.00034950, -0.069051, -0.25272");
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
                    values ("0.059542, 0.068992, 0.092136, 0.14934, 0.29908, 0.69706, 1.7591", \
                        "0.065136, 0.074533, 0.097669, 0.15499, 0.30478, 0.70276, 1.7649", \
                        "0.078185, 0.087475, 0.11055, 0.16806, 0.31820, 0.71626, 1.7785", \
                        "0.10465, 0.11394, 0.13690, 0.19445, 0.34487, 0.74324, 1.8055", \
                        "0.15169, 0.16125, 0.18451, 0.24220, 0.39273, 0.79141, 1.8539", \
                        "0.23907, 0.24959, 0.27356, 0.33107, 0.48171, 0.88069, 1.9434", \
                        "0.40890, 0.42178, 0.44776, 0.50525, 0.65516, 1.0541, 2.1174");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25805, 0.26606, 0.28296, 0.31629, 0.38376, 0.53927, 0.94320", \
                        "0.25987, 0.26788, 0.28475, 0.31809, 0.38555, 0.54112, 0.94501", \
                        "0.27089, 0.27885, 0.29570, 0.32898, 0.39642, 0.55196, 0.95575", \
                        "0.30360, 0.31154, 0.32839, 0.36164, 0.42909, 0.58464, 0.98857", \
                        "0.37840, 0.38638, 0.40321, 0.43642, 0.50387, 0.65942, 1.0634", \
                        "0.51096, 0.51898, 0.53593, 0.56932, 0.63675, 0.79232, 1.1963", \
                        "0.73667, 0.74465, 0.76155, 0.79490, 0.86255, 1.0185, 1.4233");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032945, 0.044112, 0.073497, 0.15261, 0.36580, 0.93669, 2.4620", \
                        "0.032953, 0.044105, 0.073446, 0.15251, 0.36572, 0.93666, 2.4622", \
                        "0.032889, 0.044164, 0.073387, 0.15259, 0.36594, 0.93679, 2.4623", \
                        "0.033912, 0.044832, 0.073731, 0.15253, 0.36573, 0.93670, 2.4622", \
                        "0.036978, 0.047257, 0.075329, 0.15325, 0.36611, 0.93688, 2.4623", \
                        "0.045336, 0.053905, 0.078630, 0.15404, 0.36663, 0.93714, 2.4624", \
                        "0.059125, 0.065637, 0.085994, 0.15586, 0.36690, 0.93765, 2.4624");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033735, 0.038860, 0.050694, 0.078478, 0.14884, 0.34326, 0.88316", \
                        "0.033725, 0.038874, 0.050635, 0.078492, 0.14885, 0.34327, 0.88300", \
                        "0.033774, 0.038825, 0.050695, 0.078524, 0.14889, 0.34316, 0.88342", \
                        "0.033770, 0.038809, 0.050651, 0.078548, 0.14888, 0.34315, 0.88310", \
                        "0.033711, 0.038871, 0.050649, 0.078554, 0.14884, 0.34334, 0.88307", \
                        "0.034039, 0.039173, 0.051071, 0.078825, 0.14901, 0.34323, 0.88313", \
                        "0.033889, 0.039008, 0.050936, 0.078820, 0.14933, 0.34420, 0.88448");
                }
            }
        }
    }
}
