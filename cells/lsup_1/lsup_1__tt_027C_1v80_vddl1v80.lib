/* gatelabs standard cells at tt_027C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_027C_1v80_vddl1v80") {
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
    operating_conditions ("tt_027C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.023644;
        leakage_power () {
            value : 0.023615;
            when : "!A";
        }
        leakage_power () {
            value : 0.023673;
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
            capacitance : 0.0047632;
            rise_capacitance : 0.0047633;
            fall_capacitance : 0.0047632;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10745;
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
                    values ("0.054851, 0.064212, 0.087134, 0.14419, 0.29387, 0.69171, 1.7538", \
                        "0.059751, 0.069068, 0.092024, 0.14920, 0.29900, 0.69686, 1.7590", \
                        "0.070465, 0.079680, 0.10263, 0.16005, 0.31008, 0.70818, 1.7704", \
                        "0.088559, 0.097866, 0.12096, 0.17843, 0.32876, 0.72709, 1.7894", \
                        "0.11673, 0.12624, 0.14949, 0.20723, 0.35794, 0.75652, 1.8190", \
                        "0.16120, 0.17155, 0.19537, 0.25287, 0.40360, 0.80275, 1.8655", \
                        "0.23468, 0.24741, 0.27315, 0.33066, 0.48070, 0.87978, 1.9432");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23822, 0.24619, 0.26315, 0.29648, 0.36394, 0.51948, 0.92325", \
                        "0.23875, 0.24674, 0.26361, 0.29693, 0.36439, 0.51994, 0.92387", \
                        "0.24820, 0.25615, 0.27301, 0.30629, 0.37372, 0.52924, 0.93321", \
                        "0.27731, 0.28527, 0.30209, 0.33535, 0.40276, 0.55831, 0.96226", \
                        "0.33319, 0.34109, 0.35791, 0.39113, 0.45855, 0.61412, 1.0180", \
                        "0.42419, 0.43222, 0.44918, 0.48265, 0.55061, 0.70642, 1.1103", \
                        "0.57802, 0.58603, 0.60297, 0.63635, 0.70407, 0.86027, 1.2656");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032493, 0.043739, 0.073163, 0.15242, 0.36592, 0.93681, 2.4623", \
                        "0.032513, 0.043721, 0.073177, 0.15243, 0.36590, 0.93676, 2.4621", \
                        "0.032510, 0.043732, 0.073138, 0.15242, 0.36577, 0.93684, 2.4623", \
                        "0.033833, 0.044835, 0.073751, 0.15248, 0.36589, 0.93687, 2.4620", \
                        "0.036352, 0.046820, 0.075109, 0.15323, 0.36601, 0.93681, 2.4623", \
                        "0.043805, 0.052623, 0.077970, 0.15406, 0.36667, 0.93727, 2.4622", \
                        "0.058063, 0.065054, 0.085201, 0.15543, 0.36654, 0.93787, 2.4627");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033803, 0.038892, 0.050697, 0.078529, 0.14884, 0.34316, 0.88348", \
                        "0.033773, 0.038840, 0.050678, 0.078539, 0.14888, 0.34317, 0.88308", \
                        "0.033778, 0.038798, 0.050663, 0.078556, 0.14886, 0.34335, 0.88315", \
                        "0.033763, 0.038822, 0.050665, 0.078527, 0.14888, 0.34316, 0.88312", \
                        "0.033708, 0.038839, 0.050599, 0.078494, 0.14887, 0.34317, 0.88355", \
                        "0.034121, 0.039220, 0.051098, 0.079229, 0.14974, 0.34364, 0.88360", \
                        "0.033990, 0.039110, 0.050998, 0.078972, 0.14952, 0.34436, 0.88516");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021999, 0.023465, 0.027240, 0.037010, 0.062823, 0.13164, 0.31534", \
                        "0.021911, 0.023367, 0.027148, 0.036946, 0.062780, 0.13160, 0.31531", \
                        "0.021975, 0.023416, 0.027200, 0.037041, 0.062924, 0.13178, 0.31549", \
                        "0.022743, 0.024159, 0.027907, 0.037760, 0.063703, 0.13261, 0.31635", \
                        "0.025151, 0.026540, 0.030249, 0.040073, 0.066039, 0.13501, 0.31879", \
                        "0.031133, 0.032490, 0.036130, 0.045890, 0.071819, 0.14084, 0.32469", \
                        "0.044982, 0.046283, 0.049853, 0.059517, 0.085383, 0.15439, 0.33831");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041326, 0.040049, 0.036613, 0.027234, 0.0016666, -0.067053, -0.25073", \
                        "0.040167, 0.038886, 0.035447, 0.026054, 0.00048550, -0.068232, -0.25191", \
                        "0.039186, 0.037901, 0.034452, 0.025055, -0.00052477, -0.069239, -0.25291", \
                        "0.038727, 0.037441, 0.033987, 0.024578, -0.0010025, -0.069716, -0.25339", \
                        "0.039050, 0.037765, 0.034312, 0.024894, -0.00068681, -0.069391, -0.25306", \
                        "0.040154, 0.038866, 0.035402, 0.025985, 0.00039908, -0.068293, -0.25195", \
                        "0.042900, 0.041611, 0.038147, 0.028721, 0.0031362, -0.065566, -0.24921");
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
                    values ("0.054851, 0.064212, 0.087134, 0.14419, 0.29387, 0.69171, 1.7538", \
                        "0.059751, 0.069068, 0.092024, 0.14920, 0.29900, 0.69686, 1.7590", \
                        "0.070465, 0.079680, 0.10263, 0.16005, 0.31008, 0.70818, 1.7704", \
                        "0.088559, 0.097866, 0.12096, 0.17843, 0.32876, 0.72709, 1.7894", \
                        "0.11673, 0.12624, 0.14949, 0.20723, 0.35794, 0.75652, 1.8190", \
                        "0.16120, 0.17155, 0.19537, 0.25287, 0.40360, 0.80275, 1.8655", \
                        "0.23468, 0.24741, 0.27315, 0.33066, 0.48070, 0.87978, 1.9432");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23822, 0.24619, 0.26315, 0.29648, 0.36394, 0.51948, 0.92325", \
                        "0.23875, 0.24674, 0.26361, 0.29693, 0.36439, 0.51994, 0.92387", \
                        "0.24820, 0.25615, 0.27301, 0.30629, 0.37372, 0.52924, 0.93321", \
                        "0.27731, 0.28527, 0.30209, 0.33535, 0.40276, 0.55831, 0.96226", \
                        "0.33319, 0.34109, 0.35791, 0.39113, 0.45855, 0.61412, 1.0180", \
                        "0.42419, 0.43222, 0.44918, 0.48265, 0.55061, 0.70642, 1.1103", \
                        "0.57802, 0.58603, 0.60297, 0.63635, 0.70407, 0.86027, 1.2656");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032493, 0.043739, 0.073163, 0.15242, 0.36592, 0.93681, 2.4623", \
                        "0.032513, 0.043721, 0.073177, 0.15243, 0.36590, 0.93676, 2.4621", \
                        "0.032510, 0.043732, 0.073138, 0.15242, 0.36577, 0.93684, 2.4623", \
                        "0.033833, 0.044835, 0.073751, 0.15248, 0.36589, 0.93687, 2.4620", \
                        "0.036352, 0.046820, 0.075109, 0.15323, 0.36601, 0.93681, 2.4623", \
                        "0.043805, 0.052623, 0.077970, 0.15406, 0.36667, 0.93727, 2.4622", \
                        "0.058063, 0.065054, 0.085201, 0.15543, 0.36654, 0.93787, 2.4627");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033803, 0.038892, 0.050697, 0.078529, 0.14884, 0.34316, 0.88348", \
                        "0.033773, 0.038840, 0.050678, 0.078539, 0.14888, 0.34317, 0.88308", \
                        "0.033778, 0.038798, 0.050663, 0.078556, 0.14886, 0.34335, 0.88315", \
                        "0.033763, 0.038822, 0.050665, 0.078527, 0.14888, 0.34316, 0.88312", \
                        "0.033708, 0.038839, 0.050599, 0.078494, 0.14887, 0.34317, 0.88355", \
                        "0.034121, 0.039220, 0.051098, 0.079229, 0.14974, 0.34364, 0.88360", \
                        "0.033990, 0.039110, 0.050998, 0.078972, 0.14952, 0.34436, 0.88516");
                }
            }
        }
    }
}
