/* gatelabs standard cells at ff_125C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_125C_1v95_vddl1v60") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v60";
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
        cell_leakage_power : 3.2229;
        leakage_power () {
            value : 4.2842;
            when : "!A";
        }
        leakage_power () {
            value : 2.1615;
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
            capacitance : 0.0049676;
            rise_capacitance : 0.0049676;
            fall_capacitance : 0.0049676;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.25974;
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
                    values ("0.049565, 0.054620, 0.067933, 0.10229, 0.19522, 0.46227, 1.2384", \
                        "0.054586, 0.059624, 0.072904, 0.10722, 0.20021, 0.46719, 1.2434", \
                        "0.066708, 0.071650, 0.084704, 0.11883, 0.21186, 0.47907, 1.2553", \
                        "0.091025, 0.096109, 0.10917, 0.14279, 0.23552, 0.50277, 1.2792", \
                        "0.13037, 0.13617, 0.15028, 0.18405, 0.27600, 0.54282, 1.3192", \
                        "0.19564, 0.20207, 0.21801, 0.25302, 0.34319, 0.60863, 1.3844", \
                        "0.30451, 0.31124, 0.32827, 0.36548, 0.45396, 0.71612, 1.4898");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.21573, 0.22053, 0.23214, 0.25766, 0.31126, 0.43204, 0.75574", \
                        "0.21714, 0.22192, 0.23354, 0.25905, 0.31265, 0.43343, 0.75721", \
                        "0.22512, 0.22993, 0.24150, 0.26698, 0.32055, 0.44134, 0.76514", \
                        "0.24823, 0.25300, 0.26458, 0.29005, 0.34359, 0.46437, 0.78810", \
                        "0.28537, 0.29016, 0.30173, 0.32717, 0.38070, 0.50148, 0.82526", \
                        "0.33668, 0.34147, 0.35309, 0.37868, 0.43248, 0.55385, 0.87785", \
                        "0.42020, 0.42505, 0.43677, 0.46258, 0.51683, 0.63874, 0.96364");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.021404, 0.026726, 0.041924, 0.085654, 0.21615, 0.60039, 1.7201", \
                        "0.021441, 0.026707, 0.041889, 0.085715, 0.21622, 0.60012, 1.7200", \
                        "0.021525, 0.026809, 0.041989, 0.085676, 0.21619, 0.60043, 1.7205", \
                        "0.024285, 0.029310, 0.043486, 0.086134, 0.21586, 0.60033, 1.7203", \
                        "0.030576, 0.035593, 0.048980, 0.088543, 0.21654, 0.60045, 1.7206", \
                        "0.039267, 0.044789, 0.058172, 0.094399, 0.21759, 0.60089, 1.7206", \
                        "0.048032, 0.053461, 0.067541, 0.10203, 0.21942, 0.60143, 1.7209");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031512, 0.034752, 0.043075, 0.063406, 0.11548, 0.26343, 0.71753", \
                        "0.031504, 0.034738, 0.043067, 0.063405, 0.11535, 0.26348, 0.71749", \
                        "0.031496, 0.034725, 0.043043, 0.063396, 0.11552, 0.26350, 0.71739", \
                        "0.031468, 0.034696, 0.043026, 0.063381, 0.11543, 0.26343, 0.71750", \
                        "0.031388, 0.034629, 0.042956, 0.063301, 0.11546, 0.26350, 0.71751", \
                        "0.031752, 0.034982, 0.043341, 0.063791, 0.11609, 0.26426, 0.71766", \
                        "0.032355, 0.035637, 0.044000, 0.064571, 0.11695, 0.26518, 0.71921");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034268, 0.036139, 0.041667, 0.057554, 0.10281, 0.23360, 0.61384", \
                        "0.034261, 0.036129, 0.041635, 0.057518, 0.10280, 0.23359, 0.61385", \
                        "0.034869, 0.036683, 0.042078, 0.057862, 0.10318, 0.23404, 0.61433", \
                        "0.037577, 0.039295, 0.044455, 0.059941, 0.10513, 0.23606, 0.61642", \
                        "0.044234, 0.045780, 0.050620, 0.065570, 0.11028, 0.24107, 0.62142", \
                        "0.058559, 0.059886, 0.064306, 0.078542, 0.12225, 0.25225, 0.63240", \
                        "0.086861, 0.087994, 0.092070, 0.10564, 0.14806, 0.27637, 0.65552");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.058908, 0.056607, 0.050427, 0.034107, -0.011093, -0.14179, -0.52202", \
                        "0.058010, 0.055702, 0.049520, 0.033200, -0.012007, -0.14271, -0.52292", \
                        "0.057117, 0.054812, 0.048616, 0.032283, -0.012931, -0.14363, -0.52384", \
                        "0.057071, 0.054764, 0.048574, 0.032245, -0.012986, -0.14368, -0.52388", \
                        "0.058345, 0.056041, 0.049849, 0.033501, -0.011730, -0.14241, -0.52259", \
                        "0.061471, 0.059169, 0.052954, 0.036567, -0.0087052, -0.13940, -0.51957", \
                        "0.070067, 0.067746, 0.061519, 0.045085, -0.00021921, -0.13091, -0.51108");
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
                    values ("0.049565, 0.054620, 0.067933, 0.10229, 0.19522, 0.46227, 1.2384", \
                        "0.054586, 0.059624, 0.072904, 0.10722, 0.20021, 0.46719, 1.2434", \
                        "0.066708, 0.071650, 0.084704, 0.11883, 0.21186, 0.47907, 1.2553", \
                        "0.091025, 0.096109, 0.10917, 0.14279, 0.23552, 0.50277, 1.2792", \
                        "0.13037, 0.13617, 0.15028, 0.18405, 0.27600, 0.54282, 1.3192", \
                        "0.19564, 0.20207, 0.21801, 0.25302, 0.34319, 0.60863, 1.3844", \
                        "0.30451, 0.31124, 0.32827, 0.36548, 0.45396, 0.71612, 1.4898");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.21573, 0.22053, 0.23214, 0.25766, 0.31126, 0.43204, 0.75574", \
                        "0.21714, 0.22192, 0.23354, 0.25905, 0.31265, 0.43343, 0.75721", \
                        "0.22512, 0.22993, 0.24150, 0.26698, 0.32055, 0.44134, 0.76514", \
                        "0.24823, 0.25300, 0.26458, 0.29005, 0.34359, 0.46437, 0.78810", \
                        "0.28537, 0.29016, 0.30173, 0.32717, 0.38070, 0.50148, 0.82526", \
                        "0.33668, 0.34147, 0.35309, 0.37868, 0.43248, 0.55385, 0.87785", \
                        "0.42020, 0.42505, 0.43677, 0.46258, 0.51683, 0.63874, 0.96364");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.021404, 0.026726, 0.041924, 0.085654, 0.21615, 0.60039, 1.7201", \
                        "0.021441, 0.026707, 0.041889, 0.085715, 0.21622, 0.60012, 1.7200", \
                        "0.021525, 0.026809, 0.041989, 0.085676, 0.21619, 0.60043, 1.7205", \
                        "0.024285, 0.029310, 0.043486, 0.086134, 0.21586, 0.60033, 1.7203", \
                        "0.030576, 0.035593, 0.048980, 0.088543, 0.21654, 0.60045, 1.7206", \
                        "0.039267, 0.044789, 0.058172, 0.094399, 0.21759, 0.60089, 1.7206", \
                        "0.048032, 0.053461, 0.067541, 0.10203, 0.21942, 0.60143, 1.7209");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031512, 0.034752, 0.043075, 0.063406, 0.11548, 0.26343, 0.71753", \
                        "0.031504, 0.034738, 0.043067, 0.063405, 0.11535, 0.26348, 0.71749", \
                        "0.031496, 0.034725, 0.043043, 0.063396, 0.11552, 0.26350, 0.71739", \
                        "0.031468, 0.034696, 0.043026, 0.063381, 0.11543, 0.26343, 0.71750", \
                        "0.031388, 0.034629, 0.042956, 0.063301, 0.11546, 0.26350, 0.71751", \
                        "0.031752, 0.034982, 0.043341, 0.063791, 0.11609, 0.26426, 0.71766", \
                        "0.032355, 0.035637, 0.044000, 0.064571, 0.11695, 0.26518, 0.71921");
                }
            }
        }
    }
}
