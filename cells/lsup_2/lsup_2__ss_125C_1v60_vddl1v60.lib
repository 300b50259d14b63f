/* gatelabs standard cells at ss_125C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_125C_1v60_vddl1v60") {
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
    operating_conditions ("ss_125C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v60";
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
            capacitance : 0.0046680;
            rise_capacitance : 0.0046680;
            fall_capacitance : 0.0046679;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.16147;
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
                    values ("0.074773, 0.082891, 0.10415, 0.15879, 0.30761, 0.73628, 1.9832", \
                        "0.080365, 0.088441, 0.10967, 0.16431, 0.31323, 0.74189, 1.9887", \
                        "0.093311, 0.10128, 0.12239, 0.17714, 0.32622, 0.75506, 2.0020", \
                        "0.12169, 0.12960, 0.15052, 0.20526, 0.35468, 0.78380, 2.0308", \
                        "0.17140, 0.17980, 0.20145, 0.25671, 0.40630, 0.83576, 2.0831", \
                        "0.25459, 0.26423, 0.28764, 0.34403, 0.49419, 0.92408, 2.1716", \
                        "0.39909, 0.41173, 0.43981, 0.49913, 0.64903, 1.0792, 2.3272");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.42745, 0.43781, 0.46151, 0.50963, 0.60421, 0.81175, 1.3613", \
                        "0.42719, 0.43760, 0.46135, 0.50948, 0.60409, 0.81165, 1.3612", \
                        "0.43413, 0.44456, 0.46815, 0.51625, 0.61084, 0.81841, 1.3680", \
                        "0.46137, 0.47171, 0.49535, 0.54334, 0.63789, 0.84544, 1.3951", \
                        "0.52591, 0.53627, 0.55991, 0.60790, 0.70239, 0.90995, 1.4595", \
                        "0.63483, 0.64506, 0.66861, 0.71655, 0.81096, 1.0185, 1.5680", \
                        "0.80350, 0.81393, 0.83762, 0.88592, 0.98088, 1.1895, 1.7401");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032924, 0.041676, 0.066607, 0.13741, 0.34623, 0.95996, 2.7492", \
                        "0.032939, 0.041676, 0.066629, 0.13746, 0.34635, 0.96000, 2.7493", \
                        "0.032986, 0.041710, 0.066607, 0.13745, 0.34631, 0.96005, 2.7493", \
                        "0.033393, 0.041995, 0.066706, 0.13747, 0.34624, 0.96007, 2.7491", \
                        "0.037525, 0.045797, 0.069525, 0.13853, 0.34642, 0.95993, 2.7492", \
                        "0.046921, 0.054212, 0.075828, 0.14181, 0.34777, 0.96037, 2.7491", \
                        "0.066808, 0.072908, 0.090550, 0.14830, 0.34899, 0.96145, 2.7497");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057574, 0.063376, 0.077699, 0.11114, 0.19551, 0.43596, 1.1732", \
                        "0.057607, 0.063311, 0.077689, 0.11119, 0.19551, 0.43591, 1.1731", \
                        "0.057584, 0.063433, 0.077672, 0.11122, 0.19553, 0.43596, 1.1734", \
                        "0.057512, 0.063344, 0.077651, 0.11125, 0.19553, 0.43596, 1.1735", \
                        "0.057579, 0.063400, 0.077608, 0.11116, 0.19552, 0.43587, 1.1732", \
                        "0.057398, 0.063285, 0.077560, 0.11113, 0.19550, 0.43595, 1.1734", \
                        "0.058047, 0.063931, 0.078242, 0.11197, 0.19666, 0.43739, 1.1739");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.022344, 0.023701, 0.027511, 0.038150, 0.068482, 0.15646, 0.41238", \
                        "0.022252, 0.023602, 0.027407, 0.038053, 0.068393, 0.15637, 0.41230", \
                        "0.022176, 0.023506, 0.027281, 0.037945, 0.068338, 0.15634, 0.41228", \
                        "0.022375, 0.023677, 0.027416, 0.038082, 0.068553, 0.15663, 0.41259", \
                        "0.023740, 0.025002, 0.028685, 0.039307, 0.069813, 0.15798, 0.41400", \
                        "0.027390, 0.028610, 0.032203, 0.042727, 0.073193, 0.16144, 0.41755", \
                        "0.035880, 0.037034, 0.040512, 0.050889, 0.081253, 0.16946, 0.42568");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037877, 0.036685, 0.033225, 0.023156, -0.0066003, -0.094245, -0.35010", \
                        "0.037169, 0.035973, 0.032515, 0.022450, -0.0073113, -0.094958, -0.35080", \
                        "0.036338, 0.035139, 0.031678, 0.021602, -0.0081685, -0.095815, -0.35166", \
                        "0.035646, 0.034447, 0.030978, 0.020897, -0.0088838, -0.096531, -0.35238", \
                        "0.035536, 0.034335, 0.030868, 0.020783, -0.0089986, -0.096641, -0.35248", \
                        "0.036025, 0.034821, 0.031351, 0.021260, -0.0085365, -0.096187, -0.35201", \
                        "0.037534, 0.036314, 0.032840, 0.022750, -0.0070544, -0.094701, -0.35053");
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
                    values ("0.074773, 0.082891, 0.10415, 0.15879, 0.30761, 0.73628, 1.9832", \
                        "0.080365, 0.088441, 0.10967, 0.16431, 0.31323, 0.74189, 1.9887", \
                        "0.093311, 0.10128, 0.12239, 0.17714, 0.32622, 0.75506, 2.0020", \
                        "0.12169, 0.12960, 0.15052, 0.20526, 0.35468, 0.78380, 2.0308", \
                        "0.17140, 0.17980, 0.20145, 0.25671, 0.40630, 0.83576, 2.0831", \
                        "0.25459, 0.26423, 0.28764, 0.34403, 0.49419, 0.92408, 2.1716", \
                        "0.39909, 0.41173, 0.43981, 0.49913, 0.64903, 1.0792, 2.3272");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.42745, 0.43781, 0.46151, 0.50963, 0.60421, 0.81175, 1.3613", \
                        "0.42719, 0.43760, 0.46135, 0.50948, 0.60409, 0.81165, 1.3612", \
                        "0.43413, 0.44456, 0.46815, 0.51625, 0.61084, 0.81841, 1.3680", \
                        "0.46137, 0.47171, 0.49535, 0.54334, 0.63789, 0.84544, 1.3951", \
                        "0.52591, 0.53627, 0.55991, 0.60790, 0.70239, 0.90995, 1.4595", \
                        "0.63483, 0.64506, 0.66861, 0.71655, 0.81096, 1.0185, 1.5680", \
                        "0.80350, 0.81393, 0.83762, 0.88592, 0.98088, 1.1895, 1.7401");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032924, 0.041676, 0.066607, 0.13741, 0.34623, 0.95996, 2.7492", \
                        "0.032939, 0.041676, 0.066629, 0.13746, 0.34635, 0.96000, 2.7493", \
                        "0.032986, 0.041710, 0.066607, 0.13745, 0.34631, 0.96005, 2.7493", \
                        "0.033393, 0.041995, 0.066706, 0.13747, 0.34624, 0.96007, 2.7491", \
                        "0.037525, 0.045797, 0.069525, 0.13853, 0.34642, 0.95993, 2.7492", \
                        "0.046921, 0.054212, 0.075828, 0.14181, 0.34777, 0.96037, 2.7491", \
                        "0.066808, 0.072908, 0.090550, 0.14830, 0.34899, 0.96145, 2.7497");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057574, 0.063376, 0.077699, 0.11114, 0.19551, 0.43596, 1.1732", \
                        "0.057607, 0.063311, 0.077689, 0.11119, 0.19551, 0.43591, 1.1731", \
                        "0.057584, 0.063433, 0.077672, 0.11122, 0.19553, 0.43596, 1.1734", \
                        "0.057512, 0.063344, 0.077651, 0.11125, 0.19553, 0.43596, 1.1735", \
                        "0.057579, 0.063400, 0.077608, 0.11116, 0.19552, 0.43587, 1.1732", \
                        "0.057398, 0.063285, 0.077560, 0.11113, 0.19550, 0.43595, 1.1734", \
                        "0.058047, 0.063931, 0.078242, 0.11197, 0.19666, 0.43739, 1.1739");
                }
            }
        }
    }
}
