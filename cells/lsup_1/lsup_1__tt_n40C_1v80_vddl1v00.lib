/* gatelabs standard cells at tt_n40C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_n40C_1v80_vddl1v00") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 0.019329;
        leakage_power () {
            value : 0.020648;
            when : "!A";
        }
        leakage_power () {
            value : 0.018009;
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
            capacitance : 0.0039322;
            rise_capacitance : 0.0042703;
            fall_capacitance : 0.0035941;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.099222;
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
                    values ("0.32257, 0.34267, 0.37816, 0.44280, 0.60782, 1.0463, 2.2149", \
                        "0.33043, 0.35035, 0.38569, 0.45032, 0.61539, 1.0539, 2.2223", \
                        "0.34901, 0.36911, 0.40429, 0.46884, 0.63395, 1.0724, 2.2409", \
                        "0.39467, 0.41450, 0.44985, 0.51427, 0.67938, 1.1178, 2.2864", \
                        "0.50320, 0.52290, 0.55801, 0.62221, 0.78724, 1.2257, 2.3942", \
                        "0.76848, 0.78803, 0.82250, 0.88672, 1.0514, 1.4897, 2.6585", \
                        "1.4138, 1.4330, 1.4674, 1.5314, 1.6956, 2.1337, 3.3028");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("5.1847, 5.1924, 5.2079, 5.2391, 5.3011, 5.4467, 5.8138", \
                        "5.1774, 5.1852, 5.2010, 5.2321, 5.2946, 5.4399, 5.8070", \
                        "5.1708, 5.1784, 5.1945, 5.2257, 5.2883, 5.4336, 5.8005", \
                        "5.1812, 5.1889, 5.2048, 5.2357, 5.2977, 5.4441, 5.8112", \
                        "5.2565, 5.2638, 5.2791, 5.3101, 5.3720, 5.5192, 5.8851", \
                        "5.4920, 5.4983, 5.5148, 5.5460, 5.6080, 5.7581, 6.1219", \
                        "6.0920, 6.0995, 6.1152, 6.1457, 6.2087, 6.3580, 6.7233");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094798, 0.098601, 0.10947, 0.17146, 0.39620, 1.0137, 2.6644", \
                        "0.094384, 0.098032, 0.10911, 0.17141, 0.39622, 1.0135, 2.6645", \
                        "0.093770, 0.097697, 0.10890, 0.17134, 0.39623, 1.0136, 2.6643", \
                        "0.093531, 0.097207, 0.10872, 0.17138, 0.39625, 1.0137, 2.6645", \
                        "0.092343, 0.096307, 0.10811, 0.17126, 0.39613, 1.0138, 2.6646", \
                        "0.091063, 0.095136, 0.10727, 0.17105, 0.39606, 1.0138, 2.6645", \
                        "0.089846, 0.094169, 0.10684, 0.17093, 0.39642, 1.0138, 2.6647");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032131, 0.036825, 0.047711, 0.073072, 0.13622, 0.31003, 0.79474", \
                        "0.032122, 0.036831, 0.047745, 0.073066, 0.13622, 0.31000, 0.79466", \
                        "0.032229, 0.036825, 0.047717, 0.073075, 0.13629, 0.31005, 0.79471", \
                        "0.032251, 0.036848, 0.047718, 0.073047, 0.13629, 0.31004, 0.79473", \
                        "0.032298, 0.036841, 0.047727, 0.073068, 0.13624, 0.31004, 0.79473", \
                        "0.032150, 0.036847, 0.047688, 0.073083, 0.13630, 0.31003, 0.79474", \
                        "0.032208, 0.036899, 0.047707, 0.073067, 0.13628, 0.31005, 0.79473");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044077, 0.045353, 0.048922, 0.058639, 0.084608, 0.15364, 0.33745", \
                        "0.043850, 0.045125, 0.048697, 0.058416, 0.084394, 0.15342, 0.33723", \
                        "0.043629, 0.044914, 0.048477, 0.058190, 0.084175, 0.15320, 0.33702", \
                        "0.043688, 0.044971, 0.048554, 0.058257, 0.084226, 0.15325, 0.33708", \
                        "0.044514, 0.045793, 0.049376, 0.059054, 0.085014, 0.15404, 0.33787", \
                        "0.048591, 0.049878, 0.053448, 0.063134, 0.089029, 0.15806, 0.34195", \
                        "0.062649, 0.063934, 0.067493, 0.077143, 0.10296, 0.17192, 0.35589");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17065, 0.16938, 0.16588, 0.15644, 0.13083, 0.062477, -0.12131", \
                        "0.16934, 0.16808, 0.16461, 0.15516, 0.12959, 0.061208, -0.12258", \
                        "0.16715, 0.16586, 0.16240, 0.15297, 0.12741, 0.059026, -0.12478", \
                        "0.16414, 0.16285, 0.15936, 0.14993, 0.12434, 0.055987, -0.12779", \
                        "0.16109, 0.15980, 0.15630, 0.14680, 0.12124, 0.052912, -0.13092", \
                        "0.15860, 0.15730, 0.15381, 0.14432, 0.11873, 0.050434, -0.13337", \
                        "0.15658, 0.15534, 0.15183, 0.14233, 0.11685, 0.048407, -0.13535");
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
                    values ("0.32257, 0.34267, 0.37816, 0.44280, 0.60782, 1.0463, 2.2149", \
                        "0.33043, 0.35035, 0.38569, 0.45032, 0.61539, 1.0539, 2.2223", \
                        "0.34901, 0.36911, 0.40429, 0.46884, 0.63395, 1.0724, 2.2409", \
                        "0.39467, 0.41450, 0.44985, 0.51427, 0.67938, 1.1178, 2.2864", \
                        "0.50320, 0.52290, 0.55801, 0.62221, 0.78724, 1.2257, 2.3942", \
                        "0.76848, 0.78803, 0.82250, 0.88672, 1.0514, 1.4897, 2.6585", \
                        "1.4138, 1.4330, 1.4674, 1.5314, 1.6956, 2.1337, 3.3028");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("5.1847, 5.1924, 5.2079, 5.2391, 5.3011, 5.4467, 5.8138", \
                        "5.1774, 5.1852, 5.2010, 5.2321, 5.2946, 5.4399, 5.8070", \
                        "5.1708, 5.1784, 5.1945, 5.2257, 5.2883, 5.4336, 5.8005", \
                        "5.1812, 5.1889, 5.2048, 5.2357, 5.2977, 5.4441, 5.8112", \
                        "5.2565, 5.2638, 5.2791, 5.3101, 5.3720, 5.5192, 5.8851", \
                        "5.4920, 5.4983, 5.5148, 5.5460, 5.6080, 5.7581, 6.1219", \
                        "6.0920, 6.0995, 6.1152, 6.1457, 6.2087, 6.3580, 6.7233");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094798, 0.098601, 0.10947, 0.17146, 0.39620, 1.0137, 2.6644", \
                        "0.094384, 0.098032, 0.10911, 0.17141, 0.39622, 1.0135, 2.6645", \
                        "0.093770, 0.097697, 0.10890, 0.17134, 0.39623, 1.0136, 2.6643", \
                        "0.093531, 0.097207, 0.10872, 0.17138, 0.39625, 1.0137, 2.6645", \
                        "0.092343, 0.096307, 0.10811, 0.17126, 0.39613, 1.0138, 2.6646", \
                        "0.091063, 0.095136, 0.10727, 0.17105, 0.39606, 1.0138, 2.6645", \
                        "0.089846, 0.094169, 0.10684, 0.17093, 0.39642, 1.0138, 2.6647");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032131, 0.036825, 0.047711, 0.073072, 0.13622, 0.31003, 0.79474", \
                        "0.032122, 0.036831, 0.047745, 0.073066, 0.13622, 0.31000, 0.79466", \
                        "0.032229, 0.036825, 0.047717, 0.073075, 0.13629, 0.31005, 0.79471", \
                        "0.032251, 0.036848, 0.047718, 0.073047, 0.13629, 0.31004, 0.79473", \
                        "0.032298, 0.036841, 0.047727, 0.073068, 0.13624, 0.31004, 0.79473", \
                        "0.032150, 0.036847, 0.047688, 0.073083, 0.13630, 0.31003, 0.79474", \
                        "0.032208, 0.036899, 0.047707, 0.073067, 0.13628, 0.31005, 0.79473");
                }
            }
        }
    }
}
