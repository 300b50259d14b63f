/* gatelabs standard cells at ff_n40C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_n40C_1v95_vddl1v80") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.042041;
        leakage_power () {
            value : 0.049064;
            when : "!A";
        }
        leakage_power () {
            value : 0.035018;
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
            capacitance : 0.0047800;
            rise_capacitance : 0.0047801;
            fall_capacitance : 0.0047799;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.27945;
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
                    values ("0.034613, 0.038890, 0.050681, 0.082722, 0.17160, 0.42729, 1.1703", \
                        "0.039541, 0.043766, 0.055456, 0.087391, 0.17633, 0.43216, 1.1752", \
                        "0.050372, 0.054514, 0.065981, 0.097753, 0.18680, 0.44281, 1.1861", \
                        "0.067651, 0.072032, 0.083604, 0.11521, 0.20413, 0.46042, 1.2038", \
                        "0.092689, 0.098131, 0.11076, 0.14232, 0.23099, 0.48732, 1.2310", \
                        "0.12946, 0.13682, 0.15292, 0.18585, 0.27364, 0.52969, 1.2735", \
                        "0.19151, 0.20067, 0.22089, 0.25802, 0.34468, 0.59955, 1.3431");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.19269, 0.19749, 0.20854, 0.23077, 0.27302, 0.36229, 0.59220", \
                        "0.19496, 0.19974, 0.21076, 0.23296, 0.27520, 0.36447, 0.59440", \
                        "0.20606, 0.21084, 0.22184, 0.24400, 0.28622, 0.37549, 0.60539", \
                        "0.23588, 0.24064, 0.25162, 0.27380, 0.31600, 0.40526, 0.63518", \
                        "0.29190, 0.29668, 0.30766, 0.32982, 0.37201, 0.46130, 0.69113", \
                        "0.38468, 0.38946, 0.40051, 0.42276, 0.46517, 0.55481, 0.78483", \
                        "0.54570, 0.55050, 0.56151, 0.58369, 0.62597, 0.71543, 0.94581");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.014193, 0.019280, 0.034201, 0.076936, 0.20217, 0.56800, 1.6333", \
                        "0.014224, 0.019297, 0.034215, 0.076972, 0.20215, 0.56772, 1.6331", \
                        "0.014596, 0.019537, 0.034257, 0.076952, 0.20215, 0.56784, 1.6330", \
                        "0.017046, 0.021461, 0.035291, 0.077269, 0.20213, 0.56799, 1.6330", \
                        "0.022992, 0.027010, 0.038978, 0.078318, 0.20248, 0.56806, 1.6333", \
                        "0.033341, 0.038083, 0.048613, 0.082227, 0.20281, 0.56842, 1.6333", \
                        "0.046442, 0.051984, 0.063317, 0.090640, 0.20359, 0.56817, 1.6338");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024244, 0.027243, 0.034335, 0.049326, 0.083343, 0.17653, 0.46492", \
                        "0.024245, 0.027238, 0.034335, 0.049301, 0.083331, 0.17650, 0.46493", \
                        "0.024257, 0.027211, 0.034338, 0.049333, 0.083310, 0.17649, 0.46488", \
                        "0.024255, 0.027239, 0.034323, 0.049303, 0.083352, 0.17652, 0.46492", \
                        "0.024245, 0.027241, 0.034337, 0.049330, 0.083347, 0.17651, 0.46490", \
                        "0.024411, 0.027410, 0.034539, 0.049626, 0.083771, 0.17708, 0.46503", \
                        "0.024324, 0.027321, 0.034428, 0.049466, 0.083540, 0.17688, 0.46579");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034267, 0.036283, 0.042014, 0.058096, 0.10348, 0.23428, 0.61454", \
                        "0.034308, 0.036299, 0.041965, 0.057988, 0.10344, 0.23432, 0.61460", \
                        "0.034674, 0.036607, 0.042166, 0.058112, 0.10362, 0.23464, 0.61500", \
                        "0.036456, 0.038316, 0.043749, 0.059541, 0.10502, 0.23618, 0.61662", \
                        "0.040988, 0.042742, 0.048016, 0.063583, 0.10890, 0.24010, 0.62073", \
                        "0.051202, 0.052816, 0.057834, 0.073098, 0.11810, 0.24914, 0.62990", \
                        "0.073587, 0.075018, 0.079710, 0.094523, 0.13901, 0.26957, 0.65024");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057181, 0.055253, 0.049970, 0.034986, -0.0092099, -0.13946, -0.51953", \
                        "0.055953, 0.054018, 0.048728, 0.033738, -0.010492, -0.14071, -0.52072", \
                        "0.055040, 0.053101, 0.047805, 0.032793, -0.011460, -0.14167, -0.52170", \
                        "0.054772, 0.052824, 0.047532, 0.032514, -0.011738, -0.14196, -0.52198", \
                        "0.055614, 0.053698, 0.048407, 0.033374, -0.010888, -0.14111, -0.52111", \
                        "0.057740, 0.055794, 0.050488, 0.035443, -0.0088295, -0.13904, -0.51903", \
                        "0.062105, 0.060178, 0.054853, 0.039797, -0.0044859, -0.13469, -0.51467");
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
                    values ("0.034613, 0.038890, 0.050681, 0.082722, 0.17160, 0.42729, 1.1703", \
                        "0.039541, 0.043766, 0.055456, 0.087391, 0.17633, 0.43216, 1.1752", \
                        "0.050372, 0.054514, 0.065981, 0.097753, 0.18680, 0.44281, 1.1861", \
                        "0.067651, 0.072032, 0.083604, 0.11521, 0.20413, 0.46042, 1.2038", \
                        "0.092689, 0.098131, 0.11076, 0.14232, 0.23099, 0.48732, 1.2310", \
                        "0.12946, 0.13682, 0.15292, 0.18585, 0.27364, 0.52969, 1.2735", \
                        "0.19151, 0.20067, 0.22089, 0.25802, 0.34468, 0.59955, 1.3431");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.19269, 0.19749, 0.20854, 0.23077, 0.27302, 0.36229, 0.59220", \
                        "0.19496, 0.19974, 0.21076, 0.23296, 0.27520, 0.36447, 0.59440", \
                        "0.20606, 0.21084, 0.22184, 0.24400, 0.28622, 0.37549, 0.60539", \
                        "0.23588, 0.24064, 0.25162, 0.27380, 0.31600, 0.40526, 0.63518", \
                        "0.29190, 0.29668, 0.30766, 0.32982, 0.37201, 0.46130, 0.69113", \
                        "0.38468, 0.38946, 0.40051, 0.42276, 0.46517, 0.55481, 0.78483", \
                        "0.54570, 0.55050, 0.56151, 0.58369, 0.62597, 0.71543, 0.94581");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.014193, 0.019280, 0.034201, 0.076936, 0.20217, 0.56800, 1.6333", \
                        "0.014224, 0.019297, 0.034215, 0.076972, 0.20215, 0.56772, 1.6331", \
                        "0.014596, 0.019537, 0.034257, 0.076952, 0.20215, 0.56784, 1.6330", \
                        "0.017046, 0.021461, 0.035291, 0.077269, 0.20213, 0.56799, 1.6330", \
                        "0.022992, 0.027010, 0.038978, 0.078318, 0.20248, 0.56806, 1.6333", \
                        "0.033341, 0.038083, 0.048613, 0.082227, 0.20281, 0.56842, 1.6333", \
                        "0.046442, 0.051984, 0.063317, 0.090640, 0.20359, 0.56817, 1.6338");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024244, 0.027243, 0.034335, 0.049326, 0.083343, 0.17653, 0.46492", \
                        "0.024245, 0.027238, 0.034335, 0.049301, 0.083331, 0.17650, 0.46493", \
                        "0.024257, 0.027211, 0.034338, 0.049333, 0.083310, 0.17649, 0.46488", \
                        "0.024255, 0.027239, 0.034323, 0.049303, 0.083352, 0.17652, 0.46492", \
                        "0.024245, 0.027241, 0.034337, 0.049330, 0.083347, 0.17651, 0.46490", \
                        "0.024411, 0.027410, 0.034539, 0.049626, 0.083771, 0.17708, 0.46503", \
                        "0.024324, 0.027321, 0.034428, 0.049466, 0.083540, 0.17688, 0.46579");
                }
            }
        }
    }
}
