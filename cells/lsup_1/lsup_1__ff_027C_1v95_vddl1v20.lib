/* gatelabs standard cells at ff_027C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_027C_1v95_vddl1v20") {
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
    operating_conditions ("ff_027C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v20";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.035441;
        leakage_power () {
            value : 0.039536;
            when : "!A";
        }
        leakage_power () {
            value : 0.031347;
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
            capacitance : 0.0046596;
            rise_capacitance : 0.0046597;
            fall_capacitance : 0.0046595;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14602;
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
                    values ("0.064465, 0.072175, 0.090442, 0.13481, 0.24919, 0.55223, 1.3600", \
                        "0.071120, 0.078832, 0.097072, 0.14143, 0.25580, 0.55888, 1.3668", \
                        "0.087286, 0.094974, 0.11316, 0.15742, 0.27189, 0.57493, 1.3829", \
                        "0.12712, 0.13471, 0.15266, 0.19660, 0.31094, 0.61421, 1.4224", \
                        "0.21783, 0.22639, 0.24470, 0.28794, 0.40180, 0.70494, 1.5133", \
                        "0.40893, 0.41946, 0.44078, 0.48405, 0.59658, 0.89897, 1.7072", \
                        "0.81676, 0.82871, 0.85291, 0.89754, 1.0085, 1.3093, 2.1165");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30323, 0.30921, 0.32188, 0.34668, 0.39560, 0.50576, 0.79042", \
                        "0.30765, 0.31359, 0.32631, 0.35113, 0.39999, 0.51022, 0.79466", \
                        "0.32130, 0.32725, 0.33995, 0.36471, 0.41360, 0.52380, 0.80834", \
                        "0.35798, 0.36392, 0.37661, 0.40140, 0.45030, 0.56050, 0.84510", \
                        "0.44819, 0.45412, 0.46681, 0.49153, 0.54037, 0.65056, 0.93516", \
                        "0.65892, 0.66490, 0.67755, 0.70232, 0.75117, 0.86127, 1.1459", \
                        "1.0718, 1.0778, 1.0905, 1.1153, 1.1642, 1.2745, 1.5589");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026564, 0.034244, 0.054959, 0.11294, 0.27339, 0.70500, 1.8577", \
                        "0.026590, 0.034231, 0.054982, 0.11303, 0.27334, 0.70499, 1.8580", \
                        "0.026590, 0.034256, 0.054945, 0.11285, 0.27340, 0.70496, 1.8582", \
                        "0.026930, 0.034484, 0.055032, 0.11305, 0.27347, 0.70482, 1.8582", \
                        "0.033309, 0.039808, 0.057918, 0.11334, 0.27348, 0.70505, 1.8581", \
                        "0.043751, 0.051008, 0.066806, 0.11606, 0.27355, 0.70491, 1.8583", \
                        "0.053190, 0.061176, 0.076823, 0.12104, 0.27402, 0.70542, 1.8585");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022857, 0.026920, 0.036039, 0.055942, 0.10410, 0.23730, 0.61125", \
                        "0.022838, 0.026936, 0.036041, 0.055963, 0.10410, 0.23733, 0.61116", \
                        "0.022867, 0.026924, 0.036053, 0.055926, 0.10410, 0.23730, 0.61120", \
                        "0.022863, 0.026936, 0.036052, 0.055944, 0.10410, 0.23733, 0.61126", \
                        "0.022840, 0.026937, 0.036054, 0.055952, 0.10411, 0.23733, 0.61122", \
                        "0.022846, 0.026929, 0.036053, 0.055975, 0.10409, 0.23727, 0.61126", \
                        "0.022940, 0.027031, 0.036174, 0.056103, 0.10426, 0.23749, 0.61123");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032813, 0.034424, 0.038786, 0.050384, 0.080883, 0.16179, 0.37745", \
                        "0.032803, 0.034409, 0.038764, 0.050360, 0.080868, 0.16177, 0.37743", \
                        "0.033128, 0.034723, 0.039074, 0.050638, 0.081139, 0.16207, 0.37773", \
                        "0.035061, 0.036638, 0.040920, 0.052400, 0.082884, 0.16388, 0.37960", \
                        "0.041709, 0.043199, 0.047344, 0.058657, 0.089031, 0.17001, 0.38580", \
                        "0.056606, 0.057992, 0.061945, 0.072975, 0.10301, 0.18381, 0.39959", \
                        "0.086290, 0.087584, 0.091375, 0.10215, 0.13178, 0.21209, 0.42767");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048424, 0.046808, 0.042636, 0.031540, 0.0015492, -0.079102, -0.29467", \
                        "0.047800, 0.046177, 0.042017, 0.030926, 0.00091254, -0.079723, -0.29531", \
                        "0.047107, 0.045470, 0.041295, 0.030192, 0.00017955, -0.080473, -0.29606", \
                        "0.046489, 0.044889, 0.040705, 0.029576, -0.00043445, -0.081070, -0.29661", \
                        "0.046061, 0.044440, 0.040268, 0.029144, -0.00086908, -0.081509, -0.29709", \
                        "0.047684, 0.046058, 0.041876, 0.030750, 0.00073971, -0.079884, -0.29546", \
                        "0.054000, 0.052375, 0.048191, 0.037052, 0.0070300, -0.073566, -0.28910");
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
                    values ("0.064465, 0.072175, 0.090442, 0.13481, 0.24919, 0.55223, 1.3600", \
                        "0.071120, 0.078832, 0.097072, 0.14143, 0.25580, 0.55888, 1.3668", \
                        "0.087286, 0.094974, 0.11316, 0.15742, 0.27189, 0.57493, 1.3829", \
                        "0.12712, 0.13471, 0.15266, 0.19660, 0.31094, 0.61421, 1.4224", \
                        "0.21783, 0.22639, 0.24470, 0.28794, 0.40180, 0.70494, 1.5133", \
                        "0.40893, 0.41946, 0.44078, 0.48405, 0.59658, 0.89897, 1.7072", \
                        "0.81676, 0.82871, 0.85291, 0.89754, 1.0085, 1.3093, 2.1165");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30323, 0.30921, 0.32188, 0.34668, 0.39560, 0.50576, 0.79042", \
                        "0.30765, 0.31359, 0.32631, 0.35113, 0.39999, 0.51022, 0.79466", \
                        "0.32130, 0.32725, 0.33995, 0.36471, 0.41360, 0.52380, 0.80834", \
                        "0.35798, 0.36392, 0.37661, 0.40140, 0.45030, 0.56050, 0.84510", \
                        "0.44819, 0.45412, 0.46681, 0.49153, 0.54037, 0.65056, 0.93516", \
                        "0.65892, 0.66490, 0.67755, 0.70232, 0.75117, 0.86127, 1.1459", \
                        "1.0718, 1.0778, 1.0905, 1.1153, 1.1642, 1.2745, 1.5589");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026564, 0.034244, 0.054959, 0.11294, 0.27339, 0.70500, 1.8577", \
                        "0.026590, 0.034231, 0.054982, 0.11303, 0.27334, 0.70499, 1.8580", \
                        "0.026590, 0.034256, 0.054945, 0.11285, 0.27340, 0.70496, 1.8582", \
                        "0.026930, 0.034484, 0.055032, 0.11305, 0.27347, 0.70482, 1.8582", \
                        "0.033309, 0.039808, 0.057918, 0.11334, 0.27348, 0.70505, 1.8581", \
                        "0.043751, 0.051008, 0.066806, 0.11606, 0.27355, 0.70491, 1.8583", \
                        "0.053190, 0.061176, 0.076823, 0.12104, 0.27402, 0.70542, 1.8585");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022857, 0.026920, 0.036039, 0.055942, 0.10410, 0.23730, 0.61125", \
                        "0.022838, 0.026936, 0.036041, 0.055963, 0.10410, 0.23733, 0.61116", \
                        "0.022867, 0.026924, 0.036053, 0.055926, 0.10410, 0.23730, 0.61120", \
                        "0.022863, 0.026936, 0.036052, 0.055944, 0.10410, 0.23733, 0.61126", \
                        "0.022840, 0.026937, 0.036054, 0.055952, 0.10411, 0.23733, 0.61122", \
                        "0.022846, 0.026929, 0.036053, 0.055975, 0.10409, 0.23727, 0.61126", \
                        "0.022940, 0.027031, 0.036174, 0.056103, 0.10426, 0.23749, 0.61123");
                }
            }
        }
    }
}
