/* gatelabs standard cells at tt_027C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_027C_1v80_vddl1v00") {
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
    operating_conditions ("tt_027C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v00";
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
        cell_leakage_power : 0.019961;
        leakage_power () {
            value : 0.021196;
            when : "!A";
        }
        leakage_power () {
            value : 0.018726;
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
            capacitance : 0.0043643;
            rise_capacitance : 0.0043646;
            fall_capacitance : 0.0043641;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11942;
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
                    values ("0.22518, 0.24472, 0.28065, 0.33938, 0.47860, 0.84826, 1.8344", \
                        "0.23259, 0.25219, 0.28799, 0.34676, 0.48595, 0.85561, 1.8418", \
                        "0.25060, 0.27018, 0.30595, 0.36470, 0.50392, 0.87360, 1.8598", \
                        "0.29515, 0.31474, 0.35045, 0.40922, 0.54834, 0.91806, 1.9041", \
                        "0.40494, 0.42426, 0.45980, 0.51826, 0.65730, 1.0271, 2.0133", \
                        "0.67878, 0.69814, 0.73320, 0.79146, 0.93017, 1.2998, 2.2863", \
                        "1.3341, 1.3526, 1.3873, 1.4451, 1.5833, 1.9525, 2.9391");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.2905, 1.2986, 1.3153, 1.3471, 1.4100, 1.5513, 1.9168", \
                        "1.2936, 1.3016, 1.3183, 1.3501, 1.4131, 1.5544, 1.9200", \
                        "1.3041, 1.3122, 1.3286, 1.3607, 1.4237, 1.5650, 1.9307", \
                        "1.3381, 1.3461, 1.3628, 1.3945, 1.4573, 1.5989, 1.9643", \
                        "1.4350, 1.4429, 1.4595, 1.4913, 1.5538, 1.6947, 2.0604", \
                        "1.6765, 1.6845, 1.7011, 1.7330, 1.7957, 1.9370, 2.3021", \
                        "2.2502, 2.2582, 2.2749, 2.3067, 2.3697, 2.5115, 2.8765");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081408, 0.089828, 0.10294, 0.15066, 0.33555, 0.86079, 2.2670", \
                        "0.081278, 0.089377, 0.10287, 0.15063, 0.33551, 0.86085, 2.2670", \
                        "0.081156, 0.089602, 0.10283, 0.15060, 0.33558, 0.86065, 2.2668", \
                        "0.080999, 0.089454, 0.10281, 0.15052, 0.33561, 0.86060, 2.2667", \
                        "0.080451, 0.088676, 0.10229, 0.15038, 0.33539, 0.86080, 2.2667", \
                        "0.079582, 0.088198, 0.10177, 0.15041, 0.33549, 0.86063, 2.2670", \
                        "0.078898, 0.087304, 0.10133, 0.15049, 0.33561, 0.86084, 2.2670");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030396, 0.035447, 0.046552, 0.071554, 0.13290, 0.30257, 0.77836", \
                        "0.030432, 0.035447, 0.046545, 0.071562, 0.13290, 0.30255, 0.77840", \
                        "0.030391, 0.035430, 0.046545, 0.071549, 0.13290, 0.30259, 0.77845", \
                        "0.030423, 0.035455, 0.046566, 0.071551, 0.13289, 0.30258, 0.77851", \
                        "0.030446, 0.035451, 0.046541, 0.071584, 0.13288, 0.30258, 0.77848", \
                        "0.030425, 0.035436, 0.046581, 0.071560, 0.13293, 0.30259, 0.77851", \
                        "0.030416, 0.035389, 0.046576, 0.071569, 0.13293, 0.30261, 0.77844");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042329, 0.043500, 0.046907, 0.056526, 0.082432, 0.15143, 0.33525", \
                        "0.042220, 0.043364, 0.046794, 0.056409, 0.082306, 0.15132, 0.33514", \
                        "0.042111, 0.043259, 0.046692, 0.056296, 0.082209, 0.15121, 0.33505", \
                        "0.042400, 0.043555, 0.046986, 0.056595, 0.082485, 0.15151, 0.33533", \
                        "0.044131, 0.045278, 0.048719, 0.058300, 0.084173, 0.15319, 0.33704", \
                        "0.051531, 0.052696, 0.056120, 0.065671, 0.091480, 0.16049, 0.34440", \
                        "0.072550, 0.073710, 0.077122, 0.086613, 0.11232, 0.18120, 0.36516");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071717, 0.070413, 0.066941, 0.057495, 0.031958, -0.036745, -0.22038", \
                        "0.071164, 0.069868, 0.066384, 0.056944, 0.031412, -0.037274, -0.22095", \
                        "0.070227, 0.068930, 0.065442, 0.056020, 0.030487, -0.038233, -0.22183", \
                        "0.069028, 0.067727, 0.064236, 0.054789, 0.029228, -0.039453, -0.22311", \
                        "0.067884, 0.066580, 0.063087, 0.053642, 0.028095, -0.040630, -0.22425", \
                        "0.066944, 0.065639, 0.062144, 0.052703, 0.027155, -0.041488, -0.22514", \
                        "0.066159, 0.064851, 0.061356, 0.051909, 0.026378, -0.042225, -0.22586");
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
                    values ("0.22518, 0.24472, 0.28065, 0.33938, 0.47860, 0.84826, 1.8344", \
                        "0.23259, 0.25219, 0.28799, 0.34676, 0.48595, 0.85561, 1.8418", \
                        "0.25060, 0.27018, 0.30595, 0.36470, 0.50392, 0.87360, 1.8598", \
                        "0.29515, 0.31474, 0.35045, 0.40922, 0.54834, 0.91806, 1.9041", \
                        "0.40494, 0.42426, 0.45980, 0.51826, 0.65730, 1.0271, 2.0133", \
                        "0.67878, 0.69814, 0.73320, 0.79146, 0.93017, 1.2998, 2.2863", \
                        "1.3341, 1.3526, 1.3873, 1.4451, 1.5833, 1.9525, 2.9391");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.2905, 1.2986, 1.3153, 1.3471, 1.4100, 1.5513, 1.9168", \
                        "1.2936, 1.3016, 1.3183, 1.3501, 1.4131, 1.5544, 1.9200", \
                        "1.3041, 1.3122, 1.3286, 1.3607, 1.4237, 1.5650, 1.9307", \
                        "1.3381, 1.3461, 1.3628, 1.3945, 1.4573, 1.5989, 1.9643", \
                        "1.4350, 1.4429, 1.4595, 1.4913, 1.5538, 1.6947, 2.0604", \
                        "1.6765, 1.6845, 1.7011, 1.7330, 1.7957, 1.9370, 2.3021", \
                        "2.2502, 2.2582, 2.2749, 2.3067, 2.3697, 2.5115, 2.8765");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081408, 0.089828, 0.10294, 0.15066, 0.33555, 0.86079, 2.2670", \
                        "0.081278, 0.089377, 0.10287, 0.15063, 0.33551, 0.86085, 2.2670", \
                        "0.081156, 0.089602, 0.10283, 0.15060, 0.33558, 0.86065, 2.2668", \
                        "0.080999, 0.089454, 0.10281, 0.15052, 0.33561, 0.86060, 2.2667", \
                        "0.080451, 0.088676, 0.10229, 0.15038, 0.33539, 0.86080, 2.2667", \
                        "0.079582, 0.088198, 0.10177, 0.15041, 0.33549, 0.86063, 2.2670", \
                        "0.078898, 0.087304, 0.10133, 0.15049, 0.33561, 0.86084, 2.2670");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030396, 0.035447, 0.046552, 0.071554, 0.13290, 0.30257, 0.77836", \
                        "0.030432, 0.035447, 0.046545, 0.071562, 0.13290, 0.30255, 0.77840", \
                        "0.030391, 0.035430, 0.046545, 0.071549, 0.13290, 0.30259, 0.77845", \
                        "0.030423, 0.035455, 0.046566, 0.071551, 0.13289, 0.30258, 0.77851", \
                        "0.030446, 0.035451, 0.046541, 0.071584, 0.13288, 0.30258, 0.77848", \
                        "0.030425, 0.035436, 0.046581, 0.071560, 0.13293, 0.30259, 0.77851", \
                        "0.030416, 0.035389, 0.046576, 0.071569, 0.13293, 0.30261, 0.77844");
                }
            }
        }
    }
}
