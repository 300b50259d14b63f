/* gatelabs standard cells at ss_027C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_027C_1v60_vddl1v40") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.015077;
        leakage_power () {
            value : 0.013772;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.013772;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.015992;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.016774;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0044579;
            rise_capacitance : 0.0044575;
            fall_capacitance : 0.0044584;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021649;
            rise_capacitance : 0.0021598;
            fall_capacitance : 0.0021700;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.032097;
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
                    values ("0.16018, 0.18873, 0.26316, 0.45740, 0.96993, 2.3355, 5.9810", \
                        "0.16660, 0.19517, 0.26966, 0.46407, 0.97664, 2.3422, 5.9876", \
                        "0.18100, 0.20942, 0.28392, 0.47881, 0.99192, 2.3577, 6.0031", \
                        "0.21463, 0.24289, 0.31732, 0.51275, 1.0269, 2.3934, 6.0391", \
                        "0.28633, 0.31440, 0.38850, 0.58382, 1.0987, 2.4662, 6.1126", \
                        "0.42928, 0.45734, 0.53127, 0.72618, 1.2410, 2.6094, 6.2567", \
                        "0.72503, 0.75296, 0.82633, 1.0210, 1.5356, 2.9043, 6.5525");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.48315, 0.49390, 0.51700, 0.56310, 0.65648, 0.86980, 1.4208", \
                        "0.48452, 0.49522, 0.51835, 0.56446, 0.65791, 0.87125, 1.4223", \
                        "0.49507, 0.50579, 0.52890, 0.57498, 0.66842, 0.88181, 1.4328", \
                        "0.53071, 0.54131, 0.56435, 0.61041, 0.70387, 0.91723, 1.4683", \
                        "0.62341, 0.63408, 0.65701, 0.70302, 0.79639, 1.0097, 1.5608", \
                        "0.84230, 0.85296, 0.87592, 0.92191, 1.0153, 1.2285, 1.7795", \
                        "1.2817, 1.2923, 1.3153, 1.3613, 1.4546, 1.6679, 2.2185");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12390, 0.15955, 0.25431, 0.50696, 1.1796, 2.9773, 7.7780", \
                        "0.12378, 0.15945, 0.25436, 0.50697, 1.1796, 2.9774, 7.7780", \
                        "0.12387, 0.15932, 0.25433, 0.50697, 1.1797, 2.9773, 7.7780", \
                        "0.12382, 0.15924, 0.25414, 0.50696, 1.1797, 2.9774, 7.7780", \
                        "0.12423, 0.15953, 0.25441, 0.50688, 1.1797, 2.9774, 7.7780", \
                        "0.12625, 0.16099, 0.25542, 0.50733, 1.1798, 2.9773, 7.7780", \
                        "0.13003, 0.16360, 0.25627, 0.50818, 1.1802, 2.9775, 7.7780");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054959, 0.061248, 0.076925, 0.11460, 0.20935, 0.47023, 1.1982", \
                        "0.054949, 0.061311, 0.076970, 0.11457, 0.20934, 0.47017, 1.1982", \
                        "0.054850, 0.061324, 0.077075, 0.11460, 0.20938, 0.47013, 1.1981", \
                        "0.054866, 0.061373, 0.077013, 0.11460, 0.20930, 0.47030, 1.1979", \
                        "0.054866, 0.061346, 0.077025, 0.11468, 0.20935, 0.47017, 1.1982", \
                        "0.054945, 0.061282, 0.077101, 0.11467, 0.20935, 0.47027, 1.1982", \
                        "0.054883, 0.061307, 0.077083, 0.11466, 0.20938, 0.47023, 1.1982");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019282, 0.020418, 0.023359, 0.031059, 0.051438, 0.10356, 0.22227", \
                        "0.019221, 0.020351, 0.023299, 0.031005, 0.051387, 0.10352, 0.22225", \
                        "0.019201, 0.020328, 0.023274, 0.031000, 0.051405, 0.10356, 0.22237", \
                        "0.019457, 0.020579, 0.023523, 0.031268, 0.051717, 0.10395, 0.22294", \
                        "0.020765, 0.021876, 0.024810, 0.032560, 0.053039, 0.10544, 0.22491", \
                        "0.024164, 0.025258, 0.028178, 0.035907, 0.056395, 0.10913, 0.22987", \
                        "0.032092, 0.033177, 0.036077, 0.043772, 0.064247, 0.11756, 0.24128");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029977, 0.029004, 0.026333, 0.018924, -0.0012981, -0.055625, -0.20077", \
                        "0.029378, 0.028409, 0.025734, 0.018327, -0.0018954, -0.056220, -0.20136", \
                        "0.028696, 0.027720, 0.025039, 0.017626, -0.0025977, -0.056915, -0.20205", \
                        "0.028118, 0.027138, 0.024453, 0.017034, -0.0031904, -0.057504, -0.20264", \
                        "0.027700, 0.026723, 0.024029, 0.016611, -0.0036194, -0.057937, -0.20307", \
                        "0.027743, 0.026767, 0.024071, 0.016641, -0.0035955, -0.057908, -0.20305", \
                        "0.028740, 0.027757, 0.025060, 0.017624, -0.0026047, -0.056911, -0.20205");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                sdf_cond : "SLEEP == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16018, 0.18873, 0.26316, 0.45740, 0.96993, 2.3355, 5.9810", \
                        "0.16660, 0.19517, 0.26966, 0.46407, 0.97664, 2.3422, 5.9876", \
                        "0.18100, 0.20942, 0.28392, 0.47881, 0.99192, 2.3577, 6.0031", \
                        "0.21463, 0.24289, 0.31732, 0.51275, 1.0269, 2.3934, 6.0391", \
                        "0.28633, 0.31440, 0.38850, 0.58382, 1.0987, 2.4662, 6.1126", \
                        "0.42928, 0.45734, 0.53127, 0.72618, 1.2410, 2.6094, 6.2567", \
                        "0.72503, 0.75296, 0.82633, 1.0210, 1.5356, 2.9043, 6.5525");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.48315, 0.49390, 0.51700, 0.56310, 0.65648, 0.86980, 1.4208", \
                        "0.48452, 0.49522, 0.51835, 0.56446, 0.65791, 0.87125, 1.4223", \
                        "0.49507, 0.50579, 0.52890, 0.57498, 0.66842, 0.88181, 1.4328", \
                        "0.53071, 0.54131, 0.56435, 0.61041, 0.70387, 0.91723, 1.4683", \
                        "0.62341, 0.63408, 0.65701, 0.70302, 0.79639, 1.0097, 1.5608", \
                        "0.84230, 0.85296, 0.87592, 0.92191, 1.0153, 1.2285, 1.7795", \
                        "1.2817, 1.2923, 1.3153, 1.3613, 1.4546, 1.6679, 2.2185");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12390, 0.15955, 0.25431, 0.50696, 1.1796, 2.9773, 7.7780", \
                        "0.12378, 0.15945, 0.25436, 0.50697, 1.1796, 2.9774, 7.7780", \
                        "0.12387, 0.15932, 0.25433, 0.50697, 1.1797, 2.9773, 7.7780", \
                        "0.12382, 0.15924, 0.25414, 0.50696, 1.1797, 2.9774, 7.7780", \
                        "0.12423, 0.15953, 0.25441, 0.50688, 1.1797, 2.9774, 7.7780", \
                        "0.12625, 0.16099, 0.25542, 0.50733, 1.1798, 2.9773, 7.7780", \
                        "0.13003, 0.16360, 0.25627, 0.50818, 1.1802, 2.9775, 7.7780");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054959, 0.061248, 0.076925, 0.11460, 0.20935, 0.47023, 1.1982", \
                        "0.054949, 0.061311, 0.076970, 0.11457, 0.20934, 0.47017, 1.1982", \
                        "0.054850, 0.061324, 0.077075, 0.11460, 0.20938, 0.47013, 1.1981", \
                        "0.054866, 0.061373, 0.077013, 0.11460, 0.20930, 0.47030, 1.1979", \
                        "0.054866, 0.061346, 0.077025, 0.11468, 0.20935, 0.47017, 1.1982", \
                        "0.054945, 0.061282, 0.077101, 0.11467, 0.20935, 0.47027, 1.1982", \
                        "0.054883, 0.061307, 0.077083, 0.11466, 0.20938, 0.47023, 1.1982");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14483, 0.17298, 0.24643, 0.43941, 0.95149, 2.3170, 5.9623", \
                        "0.14916, 0.17754, 0.25162, 0.44547, 0.95817, 2.3239, 5.9695", \
                        "0.16293, 0.19113, 0.26538, 0.46006, 0.97378, 2.3402, 5.9860", \
                        "0.19780, 0.22567, 0.29941, 0.49401, 1.0087, 2.3762, 6.0226", \
                        "0.27505, 0.30269, 0.37586, 0.56973, 1.0843, 2.4529, 6.1003", \
                        "0.43518, 0.46903, 0.54946, 0.74317, 1.2571, 2.6257, 6.2744", \
                        "0.73838, 0.78807, 0.89980, 1.1355, 1.6568, 3.0255, 6.6747");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026440, 0.031059, 0.042813, 0.072840, 0.15129, 0.35913, 0.91233", \
                        "0.032154, 0.036751, 0.048505, 0.078562, 0.15705, 0.36489, 0.91809", \
                        "0.045941, 0.050344, 0.061930, 0.091971, 0.17050, 0.37835, 0.93149", \
                        "0.071998, 0.078490, 0.092875, 0.12319, 0.20162, 0.40943, 0.96250", \
                        "0.11190, 0.12227, 0.14523, 0.19024, 0.27353, 0.48105, 1.0340", \
                        "0.16926, 0.18630, 0.22383, 0.29684, 0.42463, 0.64652, 1.1988", \
                        "0.23955, 0.26874, 0.33237, 0.45424, 0.66282, 1.0002, 1.5800");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12404, 0.15953, 0.25425, 0.50649, 1.1796, 2.9773, 7.7780", \
                        "0.12402, 0.15958, 0.25414, 0.50648, 1.1796, 2.9774, 7.7780", \
                        "0.12394, 0.15964, 0.25432, 0.50648, 1.1797, 2.9773, 7.7780", \
                        "0.12386, 0.15958, 0.25425, 0.50653, 1.1797, 2.9774, 7.7780", \
                        "0.12696, 0.16074, 0.25427, 0.50646, 1.1796, 2.9773, 7.7780", \
                        "0.16005, 0.19012, 0.27224, 0.50899, 1.1797, 2.9774, 7.7780", \
                        "0.24149, 0.27608, 0.36118, 0.57013, 1.1889, 2.9773, 7.7779");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022693, 0.028213, 0.042892, 0.081986, 0.18618, 0.46331, 1.2011", \
                        "0.022392, 0.027998, 0.042843, 0.082023, 0.18620, 0.46332, 1.2011", \
                        "0.024134, 0.028998, 0.042923, 0.082061, 0.18628, 0.46338, 1.2012", \
                        "0.036313, 0.040910, 0.051696, 0.084624, 0.18635, 0.46339, 1.2014", \
                        "0.060415, 0.067226, 0.082129, 0.11253, 0.19515, 0.46337, 1.2015", \
                        "0.10568, 0.11615, 0.13859, 0.18274, 0.26363, 0.48209, 1.2013", \
                        "0.19241, 0.20936, 0.24425, 0.31077, 0.42842, 0.63671, 1.2329");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0089479, 0.010054, 0.012957, 0.020621, 0.040981, 0.093134, 0.21198", \
                        "0.0088257, 0.0099409, 0.012872, 0.020572, 0.040959, 0.093132, 0.21201", \
                        "0.0087014, 0.0098121, 0.012749, 0.020482, 0.040912, 0.093131, 0.21209", \
                        "0.0086084, 0.0097054, 0.012622, 0.020355, 0.040826, 0.093132, 0.21228", \
                        "0.0085450, 0.0096348, 0.012530, 0.020232, 0.040700, 0.093162, 0.21277", \
                        "0.0085048, 0.0095864, 0.012470, 0.020148, 0.040581, 0.093284, 0.21394", \
                        "0.0084688, 0.0095469, 0.012426, 0.020087, 0.040502, 0.093615, 0.21650");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00056934, -0.00049781, -0.0033491, -0.010966, -0.031311, -0.085645, -0.23077", \
                        "0.00051633, -0.00054815, -0.0033958, -0.011009, -0.031352, -0.085686, -0.23081", \
                        "0.00044141, -0.00061596, -0.0034530, -0.011057, -0.031393, -0.085724, -0.23084", \
                        "0.00033192, -0.00071304, -0.0035294, -0.011110, -0.031429, -0.085751, -0.23087", \
                        "0.00020024, -0.00084073, -0.0036403, -0.011188, -0.031471, -0.085778, -0.23088", \
                        "0.000089224, -0.00095779, -0.0037606, -0.011293, -0.031541, -0.085812, -0.23090", \
                        "0.000055986, -0.0010034, -0.0038316, -0.011390, -0.031634, -0.085868, -0.23093");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14483, 0.17298, 0.24643, 0.43941, 0.95149, 2.3170, 5.9623", \
                        "0.14916, 0.17754, 0.25162, 0.44547, 0.95817, 2.3239, 5.9695", \
                        "0.16293, 0.19113, 0.26538, 0.46006, 0.97378, 2.3402, 5.9860", \
                        "0.19780, 0.22567, 0.29941, 0.49401, 1.0087, 2.3762, 6.0226", \
                        "0.27505, 0.30269, 0.37586, 0.56973, 1.0843, 2.4529, 6.1003", \
                        "0.43518, 0.46903, 0.54946, 0.74317, 1.2571, 2.6257, 6.2744", \
                        "0.73838, 0.78807, 0.89980, 1.1355, 1.6568, 3.0255, 6.6747");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026440, 0.031059, 0.042813, 0.072840, 0.15129, 0.35913, 0.91233", \
                        "0.032154, 0.036751, 0.048505, 0.078562, 0.15705, 0.36489, 0.91809", \
                        "0.045941, 0.050344, 0.061930, 0.091971, 0.17050, 0.37835, 0.93149", \
                        "0.071998, 0.078490, 0.092875, 0.12319, 0.20162, 0.40943, 0.96250", \
                        "0.11190, 0.12227, 0.14523, 0.19024, 0.27353, 0.48105, 1.0340", \
                        "0.16926, 0.18630, 0.22383, 0.29684, 0.42463, 0.64652, 1.1988", \
                        "0.23955, 0.26874, 0.33237, 0.45424, 0.66282, 1.0002, 1.5800");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12404, 0.15953, 0.25425, 0.50649, 1.1796, 2.9773, 7.7780", \
                        "0.12402, 0.15958, 0.25414, 0.50648, 1.1796, 2.9774, 7.7780", \
                        "0.12394, 0.15964, 0.25432, 0.50648, 1.1797, 2.9773, 7.7780", \
                        "0.12386, 0.15958, 0.25425, 0.50653, 1.1797, 2.9774, 7.7780", \
                        "0.12696, 0.16074, 0.25427, 0.50646, 1.1796, 2.9773, 7.7780", \
                        "0.16005, 0.19012, 0.27224, 0.50899, 1.1797, 2.9774, 7.7780", \
                        "0.24149, 0.27608, 0.36118, 0.57013, 1.1889, 2.9773, 7.7779");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022693, 0.028213, 0.042892, 0.081986, 0.18618, 0.46331, 1.2011", \
                        "0.022392, 0.027998, 0.042843, 0.082023, 0.18620, 0.46332, 1.2011", \
                        "0.024134, 0.028998, 0.042923, 0.082061, 0.18628, 0.46338, 1.2012", \
                        "0.036313, 0.040910, 0.051696, 0.084624, 0.18635, 0.46339, 1.2014", \
                        "0.060415, 0.067226, 0.082129, 0.11253, 0.19515, 0.46337, 1.2015", \
                        "0.10568, 0.11615, 0.13859, 0.18274, 0.26363, 0.48209, 1.2013", \
                        "0.19241, 0.20936, 0.24425, 0.31077, 0.42842, 0.63671, 1.2329");
                }
            }
        }
    }
}
