/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_027C_1v95") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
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
        cell_leakage_power : 0.052779;
        leakage_power () {
            value : 0.056373;
            when : "!A";
        }
        leakage_power () {
            value : 0.049186;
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
            capacitance : 0.0049076;
            rise_capacitance : 0.0049077;
            fall_capacitance : 0.0049075;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29283;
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
                    values ("0.033100, 0.037290, 0.048763, 0.079703, 0.16493, 0.40997, 1.1222", \
                        "0.037528, 0.041653, 0.052987, 0.083858, 0.16917, 0.41431, 1.1266", \
                        "0.046347, 0.050428, 0.061548, 0.092208, 0.17766, 0.42307, 1.1355", \
                        "0.057912, 0.062274, 0.073606, 0.10417, 0.18951, 0.43509, 1.1476", \
                        "0.069411, 0.074821, 0.087417, 0.11808, 0.20311, 0.44872, 1.1614", \
                        "0.073945, 0.080833, 0.096765, 0.12936, 0.21332, 0.45842, 1.1712", \
                        "0.056438, 0.064460, 0.083517, 0.12083, 0.20372, 0.44705, 1.1593");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.18251, 0.18727, 0.19834, 0.22144, 0.26672, 0.36351, 0.61626", \
                        "0.18342, 0.18815, 0.19918, 0.22225, 0.26750, 0.36429, 0.61703", \
                        "0.19216, 0.19687, 0.20789, 0.23093, 0.27615, 0.37292, 0.62573", \
                        "0.21386, 0.21859, 0.22960, 0.25262, 0.29784, 0.39462, 0.64736", \
                        "0.24982, 0.25452, 0.26554, 0.28856, 0.33377, 0.43057, 0.68339", \
                        "0.30916, 0.31393, 0.32498, 0.34813, 0.39360, 0.49091, 0.74423", \
                        "0.43073, 0.43557, 0.44682, 0.47035, 0.51652, 0.61453, 0.86829");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.014091, 0.018969, 0.033242, 0.074161, 0.19345, 0.54227, 1.5593", \
                        "0.014117, 0.018996, 0.033234, 0.074143, 0.19327, 0.54223, 1.5592", \
                        "0.014866, 0.019527, 0.033387, 0.074112, 0.19347, 0.54230, 1.5592", \
                        "0.017490, 0.021739, 0.034868, 0.074596, 0.19345, 0.54230, 1.5593", \
                        "0.023354, 0.027559, 0.039083, 0.076151, 0.19378, 0.54247, 1.5589", \
                        "0.032256, 0.037485, 0.049211, 0.081003, 0.19424, 0.54308, 1.5593", \
                        "0.044333, 0.050263, 0.063580, 0.091288, 0.19580, 0.54291, 1.5596");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025303, 0.028347, 0.035671, 0.052129, 0.089845, 0.19389, 0.51717", \
                        "0.025300, 0.028334, 0.035667, 0.052151, 0.089852, 0.19390, 0.51717", \
                        "0.025321, 0.028337, 0.035673, 0.052161, 0.089819, 0.19390, 0.51721", \
                        "0.025291, 0.028333, 0.035655, 0.052144, 0.089862, 0.19387, 0.51723", \
                        "0.025471, 0.028455, 0.035755, 0.052252, 0.089916, 0.19390, 0.51721", \
                        "0.025521, 0.028588, 0.035951, 0.052535, 0.090428, 0.19486, 0.51766", \
                        "0.026448, 0.029530, 0.036994, 0.053730, 0.091760, 0.19573, 0.51880");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034931, 0.036949, 0.042699, 0.058785, 0.10414, 0.23493, 0.61517", \
                        "0.034951, 0.036922, 0.042596, 0.058633, 0.10407, 0.23491, 0.61520", \
                        "0.035380, 0.037284, 0.042825, 0.058771, 0.10428, 0.23527, 0.61561", \
                        "0.037508, 0.039316, 0.044689, 0.060434, 0.10589, 0.23702, 0.61746", \
                        "0.043255, 0.044946, 0.050075, 0.065518, 0.11074, 0.24188, 0.62247", \
                        "0.056847, 0.058357, 0.063183, 0.078178, 0.12289, 0.25373, 0.63444", \
                        "0.086941, 0.088225, 0.092612, 0.10698, 0.15087, 0.28101, 0.66140");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.062660, 0.060517, 0.054811, 0.039402, -0.0050400, -0.13535, -0.51548", \
                        "0.061234, 0.059094, 0.053348, 0.037918, -0.0065368, -0.13682, -0.51687", \
                        "0.060304, 0.058150, 0.052421, 0.036972, -0.0075052, -0.13782, -0.51788", \
                        "0.060701, 0.058548, 0.052814, 0.037365, -0.0071231, -0.13743, -0.51749", \
                        "0.062591, 0.060429, 0.054686, 0.039202, -0.0052917, -0.13559, -0.51565", \
                        "0.067309, 0.065149, 0.059398, 0.043902, -0.00061658, -0.13091, -0.51089", \
                        "0.081881, 0.079689, 0.073891, 0.058326, 0.013767, -0.11653, -0.49653");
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
                    values ("0.033100, 0.037290, 0.048763, 0.079703, 0.16493, 0.40997, 1.1222", \
                        "0.037528, 0.041653, 0.052987, 0.083858, 0.16917, 0.41431, 1.1266", \
                        "0.046347, 0.050428, 0.061548, 0.092208, 0.17766, 0.42307, 1.1355", \
                        "0.057912, 0.062274, 0.073606, 0.10417, 0.18951, 0.43509, 1.1476", \
                        "0.069411, 0.074821, 0.087417, 0.11808, 0.20311, 0.44872, 1.1614", \
                        "0.073945, 0.080833, 0.096765, 0.12936, 0.21332, 0.45842, 1.1712", \
                        "0.056438, 0.064460, 0.083517, 0.12083, 0.20372, 0.44705, 1.1593");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.18251, 0.18727, 0.19834, 0.22144, 0.26672, 0.36351, 0.61626", \
                        "0.18342, 0.18815, 0.19918, 0.22225, 0.26750, 0.36429, 0.61703", \
                        "0.19216, 0.19687, 0.20789, 0.23093, 0.27615, 0.37292, 0.62573", \
                        "0.21386, 0.21859, 0.22960, 0.25262, 0.29784, 0.39462, 0.64736", \
                        "0.24982, 0.25452, 0.26554, 0.28856, 0.33377, 0.43057, 0.68339", \
                        "0.30916, 0.31393, 0.32498, 0.34813, 0.39360, 0.49091, 0.74423", \
                        "0.43073, 0.43557, 0.44682, 0.47035, 0.51652, 0.61453, 0.86829");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.014091, 0.018969, 0.033242, 0.074161, 0.19345, 0.54227, 1.5593", \
                        "0.014117, 0.018996, 0.033234, 0.074143, 0.19327, 0.54223, 1.5592", \
                        "0.014866, 0.019527, 0.033387, 0.074112, 0.19347, 0.54230, 1.5592", \
                        "0.017490, 0.021739, 0.034868, 0.074596, 0.19345, 0.54230, 1.5593", \
                        "0.023354, 0.027559, 0.039083, 0.076151, 0.19378, 0.54247, 1.5589", \
                        "0.032256, 0.037485, 0.049211, 0.081003, 0.19424, 0.54308, 1.5593", \
                        "0.044333, 0.050263, 0.063580, 0.091288, 0.19580, 0.54291, 1.5596");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025303, 0.028347, 0.035671, 0.052129, 0.089845, 0.19389, 0.51717", \
                        "0.025300, 0.028334, 0.035667, 0.052151, 0.089852, 0.19390, 0.51717", \
                        "0.025321, 0.028337, 0.035673, 0.052161, 0.089819, 0.19390, 0.51721", \
                        "0.025291, 0.028333, 0.035655, 0.052144, 0.089862, 0.19387, 0.51723", \
                        "0.025471, 0.028455, 0.035755, 0.052252, 0.089916, 0.19390, 0.51721", \
                        "0.025521, 0.028588, 0.035951, 0.052535, 0.090428, 0.19486, 0.51766", \
                        "0.026448, 0.029530, 0.036994, 0.053730, 0.091760, 0.19573, 0.51880");
                }
            }
        }
    }
}
