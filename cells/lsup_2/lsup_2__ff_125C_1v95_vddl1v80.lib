/* gatelabs standard cells at ff_125C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_125C_1v95_vddl1v80") {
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
    operating_conditions ("ff_125C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v80";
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
        cell_leakage_power : 3.4599;
        leakage_power () {
            value : 4.3268;
            when : "!A";
        }
        leakage_power () {
            value : 2.5931;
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
            capacitance : 0.0049637;
            rise_capacitance : 0.0049660;
            fall_capacitance : 0.0049614;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29275;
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
                    values ("0.038369, 0.042779, 0.054656, 0.086444, 0.17315, 0.42192, 1.1447", \
                        "0.042937, 0.047309, 0.059104, 0.090809, 0.17755, 0.42643, 1.1493", \
                        "0.053267, 0.057537, 0.069050, 0.10042, 0.18719, 0.43624, 1.1593", \
                        "0.069167, 0.073863, 0.085729, 0.11684, 0.20325, 0.45232, 1.1755", \
                        "0.089343, 0.095000, 0.10850, 0.14001, 0.22574, 0.47446, 1.1976", \
                        "0.11361, 0.12008, 0.13601, 0.16998, 0.25413, 0.50150, 1.2242", \
                        "0.13739, 0.14464, 0.16199, 0.19937, 0.28220, 0.52602, 1.2466");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.19389, 0.19862, 0.20985, 0.23392, 0.28329, 0.39206, 0.68046", \
                        "0.19439, 0.19914, 0.21033, 0.23436, 0.28372, 0.39249, 0.68087", \
                        "0.20179, 0.20651, 0.21769, 0.24169, 0.29102, 0.39979, 0.68798", \
                        "0.22149, 0.22622, 0.23740, 0.26139, 0.31071, 0.41947, 0.70788", \
                        "0.25208, 0.25679, 0.26795, 0.29195, 0.34127, 0.45005, 0.73842", \
                        "0.29948, 0.30424, 0.31548, 0.33959, 0.38915, 0.49850, 0.78729", \
                        "0.39354, 0.39841, 0.40998, 0.43485, 0.48587, 0.59720, 0.88733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.015845, 0.020608, 0.034648, 0.075253, 0.19398, 0.54292, 1.5593", \
                        "0.015880, 0.020638, 0.034665, 0.075198, 0.19397, 0.54280, 1.5593", \
                        "0.016430, 0.021037, 0.034853, 0.075280, 0.19384, 0.54253, 1.5593", \
                        "0.019881, 0.024235, 0.037015, 0.075889, 0.19391, 0.54294, 1.5590", \
                        "0.025820, 0.030666, 0.042785, 0.078473, 0.19452, 0.54298, 1.5589", \
                        "0.034560, 0.040029, 0.053304, 0.085309, 0.19553, 0.54346, 1.5591", \
                        "0.045852, 0.051124, 0.065133, 0.095547, 0.19803, 0.54371, 1.5600");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027519, 0.030685, 0.038459, 0.056503, 0.10036, 0.22253, 0.60103", \
                        "0.027562, 0.030729, 0.038434, 0.056544, 0.10038, 0.22250, 0.60120", \
                        "0.027486, 0.030700, 0.038460, 0.056533, 0.10037, 0.22253, 0.60120", \
                        "0.027557, 0.030708, 0.038464, 0.056520, 0.10040, 0.22253, 0.60102", \
                        "0.027647, 0.030802, 0.038574, 0.056628, 0.10043, 0.22256, 0.60102", \
                        "0.027888, 0.031037, 0.038832, 0.056979, 0.10102, 0.22349, 0.60131", \
                        "0.029673, 0.032905, 0.040893, 0.059454, 0.10404, 0.22638, 0.60334");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036979, 0.038923, 0.044571, 0.060618, 0.10601, 0.23685, 0.61712", \
                        "0.037024, 0.038942, 0.044532, 0.060543, 0.10597, 0.23686, 0.61714", \
                        "0.037752, 0.039600, 0.045018, 0.060866, 0.10633, 0.23732, 0.61767", \
                        "0.040663, 0.042398, 0.047600, 0.063123, 0.10842, 0.23947, 0.61994", \
                        "0.048187, 0.049750, 0.054636, 0.069674, 0.11447, 0.24538, 0.62588", \
                        "0.065479, 0.066785, 0.071216, 0.085549, 0.12943, 0.25952, 0.63986", \
                        "0.10239, 0.10347, 0.10741, 0.12093, 0.16344, 0.29188, 0.67113");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.066350, 0.064015, 0.057761, 0.041386, -0.0037390, -0.13439, -0.51459", \
                        "0.065074, 0.062723, 0.056441, 0.040071, -0.0050899, -0.13569, -0.51592", \
                        "0.064150, 0.061791, 0.055520, 0.039131, -0.0060598, -0.13670, -0.51684", \
                        "0.064652, 0.062303, 0.056030, 0.039619, -0.0055804, -0.13621, -0.51639", \
                        "0.066908, 0.064553, 0.058263, 0.041824, -0.0033883, -0.13400, -0.51417", \
                        "0.072774, 0.070411, 0.064117, 0.047640, 0.0023840, -0.12826, -0.50834", \
                        "0.091732, 0.089366, 0.082986, 0.066312, 0.020920, -0.10979, -0.48996");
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
                    values ("0.038369, 0.042779, 0.054656, 0.086444, 0.17315, 0.42192, 1.1447", \
                        "0.042937, 0.047309, 0.059104, 0.090809, 0.17755, 0.42643, 1.1493", \
                        "0.053267, 0.057537, 0.069050, 0.10042, 0.18719, 0.43624, 1.1593", \
                        "0.069167, 0.073863, 0.085729, 0.11684, 0.20325, 0.45232, 1.1755", \
                        "0.089343, 0.095000, 0.10850, 0.14001, 0.22574, 0.47446, 1.1976", \
                        "0.11361, 0.12008, 0.13601, 0.16998, 0.25413, 0.50150, 1.2242", \
                        "0.13739, 0.14464, 0.16199, 0.19937, 0.28220, 0.52602, 1.2466");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.19389, 0.19862, 0.20985, 0.23392, 0.28329, 0.39206, 0.68046", \
                        "0.19439, 0.19914, 0.21033, 0.23436, 0.28372, 0.39249, 0.68087", \
                        "0.20179, 0.20651, 0.21769, 0.24169, 0.29102, 0.39979, 0.68798", \
                        "0.22149, 0.22622, 0.23740, 0.26139, 0.31071, 0.41947, 0.70788", \
                        "0.25208, 0.25679, 0.26795, 0.29195, 0.34127, 0.45005, 0.73842", \
                        "0.29948, 0.30424, 0.31548, 0.33959, 0.38915, 0.49850, 0.78729", \
                        "0.39354, 0.39841, 0.40998, 0.43485, 0.48587, 0.59720, 0.88733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.015845, 0.020608, 0.034648, 0.075253, 0.19398, 0.54292, 1.5593", \
                        "0.015880, 0.020638, 0.034665, 0.075198, 0.19397, 0.54280, 1.5593", \
                        "0.016430, 0.021037, 0.034853, 0.075280, 0.19384, 0.54253, 1.5593", \
                        "0.019881, 0.024235, 0.037015, 0.075889, 0.19391, 0.54294, 1.5590", \
                        "0.025820, 0.030666, 0.042785, 0.078473, 0.19452, 0.54298, 1.5589", \
                        "0.034560, 0.040029, 0.053304, 0.085309, 0.19553, 0.54346, 1.5591", \
                        "0.045852, 0.051124, 0.065133, 0.095547, 0.19803, 0.54371, 1.5600");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027519, 0.030685, 0.038459, 0.056503, 0.10036, 0.22253, 0.60103", \
                        "0.027562, 0.030729, 0.038434, 0.056544, 0.10038, 0.22250, 0.60120", \
                        "0.027486, 0.030700, 0.038460, 0.056533, 0.10037, 0.22253, 0.60120", \
                        "0.027557, 0.030708, 0.038464, 0.056520, 0.10040, 0.22253, 0.60102", \
                        "0.027647, 0.030802, 0.038574, 0.056628, 0.10043, 0.22256, 0.60102", \
                        "0.027888, 0.031037, 0.038832, 0.056979, 0.10102, 0.22349, 0.60131", \
                        "0.029673, 0.032905, 0.040893, 0.059454, 0.10404, 0.22638, 0.60334");
                }
            }
        }
    }
}
