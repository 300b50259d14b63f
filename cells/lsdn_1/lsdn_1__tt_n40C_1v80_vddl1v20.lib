/* gatelabs standard cells at tt_n40C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_n40C_1v80_vddl1v20") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0031531;
        leakage_power () {
            value : 0.0028860;
            when : "!A";
        }
        leakage_power () {
            value : 0.0034203;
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
            capacitance : 0.0018357;
            rise_capacitance : 0.0018348;
            fall_capacitance : 0.0018366;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.021612;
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
                    values ("0.14938, 0.18929, 0.29282, 0.56624, 1.2955, 3.2433, 8.4452", \
                        "0.15392, 0.19397, 0.29800, 0.57181, 1.3011, 3.2487, 8.4504", \
                        "0.16479, 0.20493, 0.30961, 0.58430, 1.3138, 3.2614, 8.4632", \
                        "0.18725, 0.22738, 0.33224, 0.60785, 1.3382, 3.2859, 8.4875", \
                        "0.21976, 0.26027, 0.36490, 0.64080, 1.3722, 3.3205, 8.5221", \
                        "0.25946, 0.29969, 0.40547, 0.68286, 1.4147, 3.3639, 8.5659", \
                        "0.29865, 0.33865, 0.44356, 0.72076, 1.4553, 3.4049, 8.6074");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34487, 0.36033, 0.39317, 0.46316, 0.62979, 1.0674, 2.2360", \
                        "0.34825, 0.36373, 0.39650, 0.46655, 0.63323, 1.0709, 2.2395", \
                        "0.36444, 0.37984, 0.41257, 0.48253, 0.64924, 1.0868, 2.2555", \
                        "0.41139, 0.42677, 0.45941, 0.52946, 0.69613, 1.1337, 2.3022", \
                        "0.52674, 0.54205, 0.57480, 0.64485, 0.81139, 1.2491, 2.4175", \
                        "0.79755, 0.81280, 0.84559, 0.91580, 1.0826, 1.5201, 2.6885", \
                        "1.4262, 1.4414, 1.4743, 1.5447, 1.7118, 2.1493, 3.3178");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11943, 0.17380, 0.31914, 0.70737, 1.7442, 4.5130, 11.907", \
                        "0.11950, 0.17381, 0.31913, 0.70736, 1.7442, 4.5130, 11.907", \
                        "0.11926, 0.17372, 0.31915, 0.70736, 1.7442, 4.5130, 11.907", \
                        "0.11934, 0.17383, 0.31909, 0.70738, 1.7442, 4.5130, 11.907", \
                        "0.12237, 0.17583, 0.31982, 0.70736, 1.7442, 4.5130, 11.907", \
                        "0.12336, 0.17780, 0.32391, 0.70996, 1.7442, 4.5130, 11.907", \
                        "0.12546, 0.17905, 0.32434, 0.71341, 1.7479, 4.5130, 11.907");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057076, 0.068444, 0.096666, 0.17058, 0.37913, 0.95911, 2.5174", \
                        "0.057031, 0.068390, 0.096680, 0.17059, 0.37912, 0.95916, 2.5174", \
                        "0.056941, 0.068368, 0.096706, 0.17061, 0.37913, 0.95917, 2.5174", \
                        "0.057120, 0.068466, 0.096707, 0.17060, 0.37912, 0.95914, 2.5173", \
                        "0.057126, 0.068570, 0.096740, 0.17057, 0.37907, 0.95911, 2.5174", \
                        "0.057325, 0.068742, 0.096883, 0.17065, 0.37910, 0.95914, 2.5174", \
                        "0.057779, 0.069191, 0.097151, 0.17074, 0.37913, 0.95916, 2.5172");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0024047, 0.0030264, 0.0046462, 0.0089322, 0.020339, 0.042662, 0.13258", \
                        "0.0023863, 0.0030108, 0.0046397, 0.0089324, 0.020334, 0.042696, 0.13254", \
                        "0.0023463, 0.0029745, 0.0046159, 0.0089249, 0.020343, 0.042774, 0.13257", \
                        "0.0022968, 0.0029261, 0.0045713, 0.0088982, 0.020325, 0.042980, 0.13248", \
                        "0.0022403, 0.0028611, 0.0045006, 0.0088371, 0.020298, 0.043575, 0.13253", \
                        "0.0021626, 0.0027833, 0.0044183, 0.0087536, 0.020238, 0.044996, 0.13250", \
                        "0.0020850, 0.0027033, 0.0043331, 0.0086616, 0.020158, 0.047604, 0.13243");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0057947, 0.0052299, 0.0036662, -0.00060556, -0.012065, -0.042649, -0.12430", \
                        "0.0056816, 0.0051074, 0.0035558, -0.00072899, -0.012186, -0.042767, -0.12447", \
                        "0.0055612, 0.0049891, 0.0034234, -0.00084460, -0.012306, -0.042889, -0.12449", \
                        "0.0054778, 0.0049127, 0.0033323, -0.00093437, -0.012393, -0.042964, -0.12460", \
                        "0.0054125, 0.0048423, 0.0032803, -0.00098274, -0.012434, -0.043033, -0.12468", \
                        "0.0053628, 0.0047870, 0.0032196, -0.0010325, -0.012474, -0.043062, -0.12471", \
                        "0.0052989, 0.0047210, 0.0031533, -0.0010919, -0.012516, -0.043087, -0.12474");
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
                    values ("0.14938, 0.18929, 0.29282, 0.56624, 1.2955, 3.2433, 8.4452", \
                        "0.15392, 0.19397, 0.29800, 0.57181, 1.3011, 3.2487, 8.4504", \
                        "0.16479, 0.20493, 0.30961, 0.58430, 1.3138, 3.2614, 8.4632", \
                        "0.18725, 0.22738, 0.33224, 0.60785, 1.3382, 3.2859, 8.4875", \
                        "0.21976, 0.26027, 0.36490, 0.64080, 1.3722, 3.3205, 8.5221", \
                        "0.25946, 0.29969, 0.40547, 0.68286, 1.4147, 3.3639, 8.5659", \
                        "0.29865, 0.33865, 0.44356, 0.72076, 1.4553, 3.4049, 8.6074");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34487, 0.36033, 0.39317, 0.46316, 0.62979, 1.0674, 2.2360", \
                        "0.34825, 0.36373, 0.39650, 0.46655, 0.63323, 1.0709, 2.2395", \
                        "0.36444, 0.37984, 0.41257, 0.48253, 0.64924, 1.0868, 2.2555", \
                        "0.41139, 0.42677, 0.45941, 0.52946, 0.69613, 1.1337, 2.3022", \
                        "0.52674, 0.54205, 0.57480, 0.64485, 0.81139, 1.2491, 2.4175", \
                        "0.79755, 0.81280, 0.84559, 0.91580, 1.0826, 1.5201, 2.6885", \
                        "1.4262, 1.4414, 1.4743, 1.5447, 1.7118, 2.1493, 3.3178");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11943, 0.17380, 0.31914, 0.70737, 1.7442, 4.5130, 11.907", \
                        "0.11950, 0.17381, 0.31913, 0.70736, 1.7442, 4.5130, 11.907", \
                        "0.11926, 0.17372, 0.31915, 0.70736, 1.7442, 4.5130, 11.907", \
                        "0.11934, 0.17383, 0.31909, 0.70738, 1.7442, 4.5130, 11.907", \
                        "0.12237, 0.17583, 0.31982, 0.70736, 1.7442, 4.5130, 11.907", \
                        "0.12336, 0.17780, 0.32391, 0.70996, 1.7442, 4.5130, 11.907", \
                        "0.12546, 0.17905, 0.32434, 0.71341, 1.7479, 4.5130, 11.907");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057076, 0.068444, 0.096666, 0.17058, 0.37913, 0.95911, 2.5174", \
                        "0.057031, 0.068390, 0.096680, 0.17059, 0.37912, 0.95916, 2.5174", \
                        "0.056941, 0.068368, 0.096706, 0.17061, 0.37913, 0.95917, 2.5174", \
                        "0.057120, 0.068466, 0.096707, 0.17060, 0.37912, 0.95914, 2.5173", \
                        "0.057126, 0.068570, 0.096740, 0.17057, 0.37907, 0.95911, 2.5174", \
                        "0.057325, 0.068742, 0.096883, 0.17065, 0.37910, 0.95914, 2.5174", \
                        "0.057779, 0.069191, 0.097151, 0.17074, 0.37913, 0.95916, 2.5172");
                }
            }
        }
    }
}
