/* gatelabs standard cells at ff_n40C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_n40C_1v95_vddl1v80") {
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.011657;
        leakage_power () {
            value : 0.0099395;
            when : "!A";
        }
        leakage_power () {
            value : 0.013374;
            when : "A";
        }
        is_level_shifter : true;
        level_shifter_type : "HL";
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
            capacitance : 0.0021158;
            rise_capacitance : 0.0021160;
            fall_capacitance : 0.0021156;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14192;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            output_signal_level : "VDDL";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043153, 0.049999, 0.067273, 0.11170, 0.22889, 0.54096, 1.3743", \
                        "0.047118, 0.053896, 0.071132, 0.11561, 0.23284, 0.54498, 1.3783", \
                        "0.055766, 0.062483, 0.079616, 0.12422, 0.24160, 0.55391, 1.3872", \
                        "0.066786, 0.073628, 0.090867, 0.13558, 0.25316, 0.56553, 1.3989", \
                        "0.075147, 0.082430, 0.099814, 0.14441, 0.26235, 0.57489, 1.4083", \
                        "0.065571, 0.074502, 0.093395, 0.13790, 0.25556, 0.56851, 1.4021", \
                        "-0.0028104, 0.0092754, 0.033422, 0.080760, 0.19771, 0.51044, 1.3444");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057689, 0.062576, 0.073413, 0.097808, 0.15866, 0.31993, 0.75046", \
                        "0.063049, 0.067925, 0.078747, 0.10315, 0.16403, 0.32531, 0.75572", \
                        "0.076813, 0.081662, 0.092484, 0.11692, 0.17785, 0.33916, 0.76966", \
                        "0.10925, 0.11418, 0.12510, 0.14968, 0.21071, 0.37207, 0.80251", \
                        "0.16915, 0.17511, 0.18749, 0.21353, 0.27528, 0.43661, 0.86713", \
                        "0.27327, 0.28109, 0.29671, 0.32623, 0.38951, 0.55166, 0.98209", \
                        "0.46125, 0.47174, 0.49246, 0.52996, 0.59901, 0.76113, 1.1923");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019152, 0.027657, 0.050713, 0.11295, 0.27953, 0.72405, 1.9109", \
                        "0.019219, 0.027664, 0.050719, 0.11299, 0.27952, 0.72399, 1.9111", \
                        "0.019492, 0.027773, 0.050699, 0.11301, 0.27955, 0.72406, 1.9112", \
                        "0.020907, 0.028908, 0.051479, 0.11329, 0.27963, 0.72404, 1.9111", \
                        "0.024371, 0.031465, 0.052583, 0.11382, 0.28012, 0.72425, 1.9108", \
                        "0.032582, 0.038865, 0.057051, 0.11481, 0.28052, 0.72485, 1.9108", \
                        "0.046603, 0.054234, 0.070898, 0.12099, 0.28117, 0.72511, 1.9119");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014148, 0.018249, 0.028752, 0.056896, 0.13514, 0.34804, 0.91746", \
                        "0.014145, 0.018271, 0.028786, 0.056895, 0.13512, 0.34805, 0.91756", \
                        "0.014206, 0.018316, 0.028820, 0.056923, 0.13512, 0.34807, 0.91736", \
                        "0.015039, 0.018998, 0.029256, 0.057085, 0.13514, 0.34808, 0.91751", \
                        "0.019908, 0.023822, 0.033534, 0.060071, 0.13619, 0.34809, 0.91740", \
                        "0.028464, 0.032985, 0.042914, 0.067153, 0.13942, 0.34948, 0.91749", \
                        "0.041540, 0.047359, 0.059605, 0.084080, 0.14870, 0.35144, 0.91932");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0061753, 0.0076546, 0.011446, 0.021227, 0.047041, 0.11585, 0.29955", \
                        "0.0059707, 0.0074343, 0.011217, 0.021020, 0.046853, 0.11566, 0.29937", \
                        "0.0056415, 0.0070867, 0.010856, 0.020684, 0.046570, 0.11540, 0.29911", \
                        "0.0053454, 0.0067643, 0.010510, 0.020351, 0.046281, 0.11514, 0.29887", \
                        "0.0052010, 0.0065972, 0.010308, 0.020130, 0.046082, 0.11498, 0.29875", \
                        "0.0053207, 0.0067031, 0.010387, 0.020163, 0.046106, 0.11507, 0.29886", \
                        "0.0061810, 0.0075454, 0.011191, 0.020926, 0.046840, 0.11582, 0.29966");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012035, 0.010821, 0.0074071, -0.0021013, -0.027801, -0.096573, -0.28027", \
                        "0.011793, 0.010571, 0.0071482, -0.0023488, -0.028043, -0.096823, -0.28055", \
                        "0.011553, 0.010319, 0.0068852, -0.0025806, -0.028266, -0.097016, -0.28073", \
                        "0.011336, 0.010083, 0.0066499, -0.0027940, -0.028405, -0.097138, -0.28081", \
                        "0.011268, 0.0099953, 0.0065425, -0.0028866, -0.028457, -0.097144, -0.28079", \
                        "0.011519, 0.010215, 0.0067233, -0.0027166, -0.028251, -0.096883, -0.28050", \
                        "0.012543, 0.011215, 0.0076778, -0.0018052, -0.027335, -0.095926, -0.27949");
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
                    values ("0.043153, 0.049999, 0.067273, 0.11170, 0.22889, 0.54096, 1.3743", \
                        "0.047118, 0.053896, 0.071132, 0.11561, 0.23284, 0.54498, 1.3783", \
                        "0.055766, 0.062483, 0.079616, 0.12422, 0.24160, 0.55391, 1.3872", \
                        "0.066786, 0.073628, 0.090867, 0.13558, 0.25316, 0.56553, 1.3989", \
                        "0.075147, 0.082430, 0.099814, 0.14441, 0.26235, 0.57489, 1.4083", \
                        "0.065571, 0.074502, 0.093395, 0.13790, 0.25556, 0.56851, 1.4021", \
                        "-0.0028104, 0.0092754, 0.033422, 0.080760, 0.19771, 0.51044, 1.3444");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057689, 0.062576, 0.073413, 0.097808, 0.15866, 0.31993, 0.75046", \
                        "0.063049, 0.067925, 0.078747, 0.10315, 0.16403, 0.32531, 0.75572", \
                        "0.076813, 0.081662, 0.092484, 0.11692, 0.17785, 0.33916, 0.76966", \
                        "0.10925, 0.11418, 0.12510, 0.14968, 0.21071, 0.37207, 0.80251", \
                        "0.16915, 0.17511, 0.18749, 0.21353, 0.27528, 0.43661, 0.86713", \
                        "0.27327, 0.28109, 0.29671, 0.32623, 0.38951, 0.55166, 0.98209", \
                        "0.46125, 0.47174, 0.49246, 0.52996, 0.59901, 0.76113, 1.1923");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019152, 0.027657, 0.050713, 0.11295, 0.27953, 0.72405, 1.9109", \
                        "0.019219, 0.027664, 0.050719, 0.11299, 0.27952, 0.72399, 1.9111", \
                        "0.019492, 0.027773, 0.050699, 0.11301, 0.27955, 0.72406, 1.9112", \
                        "0.020907, 0.028908, 0.051479, 0.11329, 0.27963, 0.72404, 1.9111", \
                        "0.024371, 0.031465, 0.052583, 0.11382, 0.28012, 0.72425, 1.9108", \
                        "0.032582, 0.038865, 0.057051, 0.11481, 0.28052, 0.72485, 1.9108", \
                        "0.046603, 0.054234, 0.070898, 0.12099, 0.28117, 0.72511, 1.9119");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014148, 0.018249, 0.028752, 0.056896, 0.13514, 0.34804, 0.91746", \
                        "0.014145, 0.018271, 0.028786, 0.056895, 0.13512, 0.34805, 0.91756", \
                        "0.014206, 0.018316, 0.028820, 0.056923, 0.13512, 0.34807, 0.91736", \
                        "0.015039, 0.018998, 0.029256, 0.057085, 0.13514, 0.34808, 0.91751", \
                        "0.019908, 0.023822, 0.033534, 0.060071, 0.13619, 0.34809, 0.91740", \
                        "0.028464, 0.032985, 0.042914, 0.067153, 0.13942, 0.34948, 0.91749", \
                        "0.041540, 0.047359, 0.059605, 0.084080, 0.14870, 0.35144, 0.91932");
                }
            }
        }
    }
}
