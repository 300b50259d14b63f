/* gatelabs standard cells at ss_n40C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_n40C_1v60_vddl1v60") {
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
    operating_conditions ("ss_n40C_1v60_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v60";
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
        cell_leakage_power : 0.016975;
        leakage_power () {
            value : 0.017244;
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
            capacitance : 0.0044727;
            rise_capacitance : 0.0044721;
            fall_capacitance : 0.0044732;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11654;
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
                    values ("0.083550, 0.094158, 0.12269, 0.19867, 0.41380, 1.0363, 2.8478", \
                        "0.089629, 0.10024, 0.12870, 0.20474, 0.41997, 1.0425, 2.8540", \
                        "0.10352, 0.11396, 0.14226, 0.21846, 0.43406, 1.0568, 2.8684", \
                        "0.13478, 0.14510, 0.17318, 0.24935, 0.46539, 1.0885, 2.9003", \
                        "0.19353, 0.20402, 0.23237, 0.30844, 0.52457, 1.1482, 2.9603", \
                        "0.30179, 0.31263, 0.34133, 0.41760, 0.63408, 1.2579, 3.0705", \
                        "0.51055, 0.52219, 0.55184, 0.62801, 0.84409, 1.4685, 3.2813");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.50804, 0.51774, 0.53936, 0.58222, 0.66437, 0.83936, 1.2926", \
                        "0.50828, 0.51791, 0.53954, 0.58243, 0.66457, 0.83963, 1.2929", \
                        "0.51815, 0.52763, 0.54919, 0.59204, 0.67417, 0.84923, 1.3025", \
                        "0.55338, 0.56293, 0.58438, 0.62716, 0.70920, 0.88425, 1.3376", \
                        "0.64568, 0.65516, 0.67669, 0.71941, 0.80143, 0.97648, 1.4297", \
                        "0.85332, 0.86290, 0.88439, 0.92710, 1.0091, 1.1840, 1.6373", \
                        "1.2604, 1.2699, 1.2914, 1.3341, 1.4161, 1.5909, 2.0441");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.040548, 0.052365, 0.086055, 0.18437, 0.47472, 1.3217, 3.7896", \
                        "0.040469, 0.052305, 0.086001, 0.18435, 0.47465, 1.3217, 3.7896", \
                        "0.040462, 0.052313, 0.086015, 0.18438, 0.47462, 1.3217, 3.7896", \
                        "0.040389, 0.052205, 0.085930, 0.18436, 0.47474, 1.3218, 3.7894", \
                        "0.042360, 0.053972, 0.087096, 0.18466, 0.47474, 1.3216, 3.7894", \
                        "0.045968, 0.056983, 0.089318, 0.18615, 0.47557, 1.3217, 3.7895", \
                        "0.053627, 0.063654, 0.093539, 0.18744, 0.47643, 1.3227, 3.7896");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057450, 0.062009, 0.073705, 0.10101, 0.16785, 0.35547, 0.93517", \
                        "0.057645, 0.062006, 0.073749, 0.10105, 0.16791, 0.35547, 0.93517", \
                        "0.057586, 0.062117, 0.073721, 0.10107, 0.16794, 0.35547, 0.93498", \
                        "0.057572, 0.062039, 0.073733, 0.10107, 0.16793, 0.35547, 0.93507", \
                        "0.057574, 0.062098, 0.073716, 0.10101, 0.16796, 0.35537, 0.93510", \
                        "0.057461, 0.061951, 0.073640, 0.10101, 0.16788, 0.35541, 0.93488", \
                        "0.057755, 0.062265, 0.073781, 0.10110, 0.16793, 0.35545, 0.93503");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.020952, 0.022281, 0.026043, 0.036617, 0.066914, 0.15486, 0.41065", \
                        "0.020879, 0.022200, 0.025954, 0.036540, 0.066851, 0.15480, 0.41059", \
                        "0.020761, 0.022061, 0.025793, 0.036401, 0.066771, 0.15475, 0.41055", \
                        "0.020887, 0.022174, 0.025884, 0.036491, 0.066927, 0.15497, 0.41080", \
                        "0.021901, 0.023170, 0.026849, 0.037423, 0.067883, 0.15600, 0.41189", \
                        "0.024650, 0.025895, 0.029526, 0.040059, 0.070497, 0.15868, 0.41466", \
                        "0.031084, 0.032303, 0.035901, 0.046365, 0.076736, 0.16494, 0.42104");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034987, 0.033846, 0.030462, 0.020408, -0.0094415, -0.097194, -0.35311", \
                        "0.034286, 0.033143, 0.029759, 0.019706, -0.010150, -0.097895, -0.35381", \
                        "0.033540, 0.032394, 0.028999, 0.018938, -0.010925, -0.098673, -0.35458", \
                        "0.032939, 0.031791, 0.028395, 0.018329, -0.011547, -0.099295, -0.35520", \
                        "0.032515, 0.031366, 0.027969, 0.017898, -0.011984, -0.099732, -0.35563", \
                        "0.032676, 0.031527, 0.028132, 0.018055, -0.011831, -0.099579, -0.35548", \
                        "0.033318, 0.032164, 0.028767, 0.018692, -0.011198, -0.098953, -0.35484");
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
                    values ("0.083550, 0.094158, 0.12269, 0.19867, 0.41380, 1.0363, 2.8478", \
                        "0.089629, 0.10024, 0.12870, 0.20474, 0.41997, 1.0425, 2.8540", \
                        "0.10352, 0.11396, 0.14226, 0.21846, 0.43406, 1.0568, 2.8684", \
                        "0.13478, 0.14510, 0.17318, 0.24935, 0.46539, 1.0885, 2.9003", \
                        "0.19353, 0.20402, 0.23237, 0.30844, 0.52457, 1.1482, 2.9603", \
                        "0.30179, 0.31263, 0.34133, 0.41760, 0.63408, 1.2579, 3.0705", \
                        "0.51055, 0.52219, 0.55184, 0.62801, 0.84409, 1.4685, 3.2813");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.50804, 0.51774, 0.53936, 0.58222, 0.66437, 0.83936, 1.2926", \
                        "0.50828, 0.51791, 0.53954, 0.58243, 0.66457, 0.83963, 1.2929", \
                        "0.51815, 0.52763, 0.54919, 0.59204, 0.67417, 0.84923, 1.3025", \
                        "0.55338, 0.56293, 0.58438, 0.62716, 0.70920, 0.88425, 1.3376", \
                        "0.64568, 0.65516, 0.67669, 0.71941, 0.80143, 0.97648, 1.4297", \
                        "0.85332, 0.86290, 0.88439, 0.92710, 1.0091, 1.1840, 1.6373", \
                        "1.2604, 1.2699, 1.2914, 1.3341, 1.4161, 1.5909, 2.0441");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.040548, 0.052365, 0.086055, 0.18437, 0.47472, 1.3217, 3.7896", \
                        "0.040469, 0.052305, 0.086001, 0.18435, 0.47465, 1.3217, 3.7896", \
                        "0.040462, 0.052313, 0.086015, 0.18438, 0.47462, 1.3217, 3.7896", \
                        "0.040389, 0.052205, 0.085930, 0.18436, 0.47474, 1.3218, 3.7894", \
                        "0.042360, 0.053972, 0.087096, 0.18466, 0.47474, 1.3216, 3.7894", \
                        "0.045968, 0.056983, 0.089318, 0.18615, 0.47557, 1.3217, 3.7895", \
                        "0.053627, 0.063654, 0.093539, 0.18744, 0.47643, 1.3227, 3.7896");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057450, 0.062009, 0.073705, 0.10101, 0.16785, 0.35547, 0.93517", \
                        "0.057645, 0.062006, 0.073749, 0.10105, 0.16791, 0.35547, 0.93517", \
                        "0.057586, 0.062117, 0.073721, 0.10107, 0.16794, 0.35547, 0.93498", \
                        "0.057572, 0.062039, 0.073733, 0.10107, 0.16793, 0.35547, 0.93507", \
                        "0.057574, 0.062098, 0.073716, 0.10101, 0.16796, 0.35537, 0.93510", \
                        "0.057461, 0.061951, 0.073640, 0.10101, 0.16788, 0.35541, 0.93488", \
                        "0.057755, 0.062265, 0.073781, 0.10110, 0.16793, 0.35545, 0.93503");
                }
            }
        }
    }
}
