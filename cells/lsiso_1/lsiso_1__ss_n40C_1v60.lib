/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_n40C_1v60") {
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
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.015553;
        leakage_power () {
            value : 0.014217;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.014217;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.016705;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.017073;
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
            capacitance : 0.0044507;
            rise_capacitance : 0.0044493;
            fall_capacitance : 0.0044521;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019955;
            rise_capacitance : 0.0019880;
            fall_capacitance : 0.0020030;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.028659;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15587, 0.18963, 0.27719, 0.50529, 1.1084, 2.7158, 7.0069", \
                        "0.16103, 0.19467, 0.28230, 0.51084, 1.1143, 2.7219, 7.0130", \
                        "0.17288, 0.20636, 0.29404, 0.52329, 1.1278, 2.7359, 7.0272", \
                        "0.19926, 0.23253, 0.31999, 0.54951, 1.1551, 2.7641, 7.0559", \
                        "0.24960, 0.28261, 0.36960, 0.59887, 1.2050, 2.8152, 7.1078", \
                        "0.34544, 0.37832, 0.46514, 0.69399, 1.3000, 2.9111, 7.2048", \
                        "0.54366, 0.57639, 0.66277, 0.89110, 1.4967, 3.1079, 7.4027");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.44759, 0.45800, 0.47985, 0.52168, 0.60304, 0.78251, 1.2401", \
                        "0.44697, 0.45739, 0.47924, 0.52107, 0.60242, 0.78191, 1.2395", \
                        "0.45777, 0.46819, 0.48995, 0.53174, 0.61310, 0.79260, 1.2502", \
                        "0.49474, 0.50515, 0.52685, 0.56859, 0.64994, 0.82944, 1.2871", \
                        "0.58849, 0.59884, 0.62054, 0.66225, 0.74358, 0.92312, 1.3807", \
                        "0.79994, 0.81032, 0.83202, 0.87367, 0.95498, 1.1345, 1.5920", \
                        "1.2152, 1.2256, 1.2474, 1.2893, 1.3707, 1.5501, 2.0076");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12172, 0.16220, 0.27155, 0.56285, 1.3411, 3.4196, 8.9699", \
                        "0.12179, 0.16249, 0.27153, 0.56290, 1.3411, 3.4196, 8.9698", \
                        "0.12150, 0.16246, 0.27144, 0.56289, 1.3411, 3.4196, 8.9698", \
                        "0.12184, 0.16256, 0.27158, 0.56292, 1.3411, 3.4196, 8.9699", \
                        "0.12243, 0.16287, 0.27139, 0.56291, 1.3411, 3.4196, 8.9698", \
                        "0.12343, 0.16373, 0.27240, 0.56338, 1.3411, 3.4196, 8.9699", \
                        "0.12605, 0.16543, 0.27302, 0.56427, 1.3416, 3.4197, 8.9699");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048714, 0.054607, 0.068114, 0.099469, 0.17527, 0.38231, 0.96761", \
                        "0.048787, 0.054530, 0.068222, 0.099526, 0.17528, 0.38233, 0.96758", \
                        "0.048612, 0.054450, 0.068181, 0.099581, 0.17529, 0.38233, 0.96756", \
                        "0.048617, 0.054438, 0.068231, 0.099590, 0.17531, 0.38234, 0.96757", \
                        "0.048723, 0.054569, 0.068249, 0.099605, 0.17531, 0.38233, 0.96760", \
                        "0.048555, 0.054493, 0.068357, 0.099569, 0.17531, 0.38233, 0.96759", \
                        "0.048958, 0.055111, 0.068738, 0.099990, 0.17546, 0.38241, 0.96755");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020423, 0.021576, 0.024535, 0.032237, 0.052638, 0.10320, 0.20259", \
                        "0.020357, 0.021503, 0.024446, 0.032184, 0.052608, 0.10319, 0.20264", \
                        "0.020232, 0.021362, 0.024317, 0.032087, 0.052516, 0.10318, 0.20276", \
                        "0.020267, 0.021394, 0.024348, 0.032114, 0.052600, 0.10337, 0.20332", \
                        "0.021183, 0.022296, 0.025235, 0.032988, 0.053488, 0.10458, 0.20557", \
                        "0.023947, 0.025052, 0.027971, 0.035715, 0.056218, 0.10797, 0.21153", \
                        "0.031175, 0.032257, 0.035155, 0.042853, 0.063332, 0.11619, 0.22566");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034071, 0.033112, 0.030442, 0.023062, 0.0028252, -0.051534, -0.19668", \
                        "0.033104, 0.032146, 0.029498, 0.022086, 0.0018401, -0.052500, -0.19765", \
                        "0.032279, 0.031319, 0.028659, 0.021225, 0.00098534, -0.053347, -0.19843", \
                        "0.031709, 0.030748, 0.028076, 0.020654, 0.00039606, -0.053935, -0.19904", \
                        "0.031296, 0.030320, 0.027641, 0.020215, -0.000044096, -0.054374, -0.19954", \
                        "0.031472, 0.030501, 0.027823, 0.020381, 0.00012662, -0.054200, -0.19934", \
                        "0.032261, 0.031293, 0.028603, 0.021165, 0.00091958, -0.053410, -0.19855");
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
                    values ("0.15587, 0.18963, 0.27719, 0.50529, 1.1084, 2.7158, 7.0069", \
                        "0.16103, 0.19467, 0.28230, 0.51084, 1.1143, 2.7219, 7.0130", \
                        "0.17288, 0.20636, 0.29404, 0.52329, 1.1278, 2.7359, 7.0272", \
                        "0.19926, 0.23253, 0.31999, 0.54951, 1.1551, 2.7641, 7.0559", \
                        "0.24960, 0.28261, 0.36960, 0.59887, 1.2050, 2.8152, 7.1078", \
                        "0.34544, 0.37832, 0.46514, 0.69399, 1.3000, 2.9111, 7.2048", \
                        "0.54366, 0.57639, 0.66277, 0.89110, 1.4967, 3.1079, 7.4027");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.44759, 0.45800, 0.47985, 0.52168, 0.60304, 0.78251, 1.2401", \
                        "0.44697, 0.45739, 0.47924, 0.52107, 0.60242, 0.78191, 1.2395", \
                        "0.45777, 0.46819, 0.48995, 0.53174, 0.61310, 0.79260, 1.2502", \
                        "0.49474, 0.50515, 0.52685, 0.56859, 0.64994, 0.82944, 1.2871", \
                        "0.58849, 0.59884, 0.62054, 0.66225, 0.74358, 0.92312, 1.3807", \
                        "0.79994, 0.81032, 0.83202, 0.87367, 0.95498, 1.1345, 1.5920", \
                        "1.2152, 1.2256, 1.2474, 1.2893, 1.3707, 1.5501, 2.0076");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12172, 0.16220, 0.27155, 0.56285, 1.3411, 3.4196, 8.9699", \
                        "0.12179, 0.16249, 0.27153, 0.56290, 1.3411, 3.4196, 8.9698", \
                        "0.12150, 0.16246, 0.27144, 0.56289, 1.3411, 3.4196, 8.9698", \
                        "0.12184, 0.16256, 0.27158, 0.56292, 1.3411, 3.4196, 8.9699", \
                        "0.12243, 0.16287, 0.27139, 0.56291, 1.3411, 3.4196, 8.9698", \
                        "0.12343, 0.16373, 0.27240, 0.56338, 1.3411, 3.4196, 8.9699", \
                        "0.12605, 0.16543, 0.27302, 0.56427, 1.3416, 3.4197, 8.9699");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048714, 0.054607, 0.068114, 0.099469, 0.17527, 0.38231, 0.96761", \
                        "0.048787, 0.054530, 0.068222, 0.099526, 0.17528, 0.38233, 0.96758", \
                        "0.048612, 0.054450, 0.068181, 0.099581, 0.17529, 0.38233, 0.96756", \
                        "0.048617, 0.054438, 0.068231, 0.099590, 0.17531, 0.38234, 0.96757", \
                        "0.048723, 0.054569, 0.068249, 0.099605, 0.17531, 0.38233, 0.96760", \
                        "0.048555, 0.054493, 0.068357, 0.099569, 0.17531, 0.38233, 0.96759", \
                        "0.048958, 0.055111, 0.068738, 0.099990, 0.17546, 0.38241, 0.96755");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14875, 0.18160, 0.26773, 0.49462, 1.0973, 2.7046, 6.9957", \
                        "0.15332, 0.18627, 0.27297, 0.50090, 1.1044, 2.7122, 7.0035", \
                        "0.16876, 0.20142, 0.28792, 0.51646, 1.1212, 2.7299, 7.0216", \
                        "0.20861, 0.24089, 0.32680, 0.55485, 1.1603, 2.7702, 7.0628", \
                        "0.29811, 0.33024, 0.41565, 0.64286, 1.2477, 2.8585, 7.1523", \
                        "0.49412, 0.53003, 0.61661, 0.84346, 1.4474, 3.0577, 7.3526", \
                        "0.89265, 0.94317, 1.0576, 1.3043, 1.9089, 3.5186, 7.8133");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020187, 0.023962, 0.033591, 0.058253, 0.12281, 0.29417, 0.75118", \
                        "0.026289, 0.030009, 0.039588, 0.064234, 0.12878, 0.30017, 0.75710", \
                        "0.040390, 0.044310, 0.053662, 0.078200, 0.14273, 0.31408, 0.77107", \
                        "0.064970, 0.071077, 0.084413, 0.11077, 0.17511, 0.34638, 0.80331", \
                        "0.10466, 0.11451, 0.13598, 0.17719, 0.25030, 0.42120, 0.87779", \
                        "0.16709, 0.18358, 0.21904, 0.28619, 0.40178, 0.59451, 1.0504", \
                        "0.25903, 0.28774, 0.34864, 0.46146, 0.65021, 0.95233, 1.4497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12089, 0.16165, 0.27103, 0.56268, 1.3411, 3.4196, 8.9699", \
                        "0.12094, 0.16161, 0.27099, 0.56264, 1.3411, 3.4196, 8.9699", \
                        "0.12098, 0.16183, 0.27113, 0.56265, 1.3411, 3.4196, 8.9698", \
                        "0.12099, 0.16187, 0.27106, 0.56263, 1.3411, 3.4196, 8.9698", \
                        "0.12122, 0.16198, 0.27113, 0.56268, 1.3411, 3.4196, 8.9699", \
                        "0.14191, 0.17755, 0.27764, 0.56275, 1.3411, 3.4196, 8.9699", \
                        "0.20496, 0.24450, 0.34027, 0.59120, 1.3412, 3.4196, 8.9699");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015431, 0.019806, 0.031438, 0.062348, 0.14534, 0.36756, 0.96135", \
                        "0.015134, 0.019557, 0.031290, 0.062328, 0.14533, 0.36763, 0.96139", \
                        "0.017982, 0.021510, 0.031798, 0.062242, 0.14535, 0.36755, 0.96136", \
                        "0.028458, 0.032706, 0.041863, 0.066375, 0.14531, 0.36757, 0.96135", \
                        "0.047436, 0.054065, 0.068044, 0.094905, 0.15711, 0.36761, 0.96140", \
                        "0.083420, 0.093767, 0.11544, 0.15619, 0.22713, 0.39321, 0.96145", \
                        "0.15449, 0.17163, 0.20630, 0.26835, 0.37423, 0.55309, 1.0072");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0075748, 0.0086851, 0.011600, 0.019276, 0.039642, 0.090233, 0.18976", \
                        "0.0074583, 0.0085668, 0.011506, 0.019219, 0.039615, 0.090236, 0.18981", \
                        "0.0073461, 0.0084647, 0.011385, 0.019119, 0.039558, 0.090238, 0.18995", \
                        "0.0072840, 0.0083726, 0.011270, 0.018993, 0.039460, 0.090241, 0.19015", \
                        "0.0072298, 0.0083130, 0.011203, 0.018893, 0.039340, 0.090314, 0.19079", \
                        "0.0071939, 0.0082749, 0.011154, 0.018823, 0.039239, 0.090542, 0.19236", \
                        "0.0071607, 0.0082457, 0.011121, 0.018775, 0.039178, 0.091114, 0.19588");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00043660, -0.00062651, -0.0034789, -0.011100, -0.031450, -0.085783, -0.23089", \
                        "0.00039042, -0.00066494, -0.0035198, -0.011136, -0.031488, -0.085814, -0.23088", \
                        "0.00033922, -0.00072245, -0.0035707, -0.011171, -0.031516, -0.085851, -0.23097", \
                        "0.00026018, -0.00079436, -0.0036223, -0.011216, -0.031545, -0.085882, -0.23097", \
                        "0.00014920, -0.00089575, -0.0037083, -0.011272, -0.031578, -0.085895, -0.23101", \
                        "0.000039184, -0.0010057, -0.0038107, -0.011355, -0.031628, -0.085919, -0.23102", \
                        "-0.000035293, -0.0010880, -0.0039059, -0.011457, -0.031707, -0.085963, -0.23104");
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
                    values ("0.14875, 0.18160, 0.26773, 0.49462, 1.0973, 2.7046, 6.9957", \
                        "0.15332, 0.18627, 0.27297, 0.50090, 1.1044, 2.7122, 7.0035", \
                        "0.16876, 0.20142, 0.28792, 0.51646, 1.1212, 2.7299, 7.0216", \
                        "0.20861, 0.24089, 0.32680, 0.55485, 1.1603, 2.7702, 7.0628", \
                        "0.29811, 0.33024, 0.41565, 0.64286, 1.2477, 2.8585, 7.1523", \
                        "0.49412, 0.53003, 0.61661, 0.84346, 1.4474, 3.0577, 7.3526", \
                        "0.89265, 0.94317, 1.0576, 1.3043, 1.9089, 3.5186, 7.8133");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020187, 0.023962, 0.033591, 0.058253, 0.12281, 0.29417, 0.75118", \
                        "0.026289, 0.030009, 0.039588, 0.064234, 0.12878, 0.30017, 0.75710", \
                        "0.040390, 0.044310, 0.053662, 0.078200, 0.14273, 0.31408, 0.77107", \
                        "0.064970, 0.071077, 0.084413, 0.11077, 0.17511, 0.34638, 0.80331", \
                        "0.10466, 0.11451, 0.13598, 0.17719, 0.25030, 0.42120, 0.87779", \
                        "0.16709, 0.18358, 0.21904, 0.28619, 0.40178, 0.59451, 1.0504", \
                        "0.25903, 0.28774, 0.34864, 0.46146, 0.65021, 0.95233, 1.4497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12089, 0.16165, 0.27103, 0.56268, 1.3411, 3.4196, 8.9699", \
                        "0.12094, 0.16161, 0.27099, 0.56264, 1.3411, 3.4196, 8.9699", \
                        "0.12098, 0.16183, 0.27113, 0.56265, 1.3411, 3.4196, 8.9698", \
                        "0.12099, 0.16187, 0.27106, 0.56263, 1.3411, 3.4196, 8.9698", \
                        "0.12122, 0.16198, 0.27113, 0.56268, 1.3411, 3.4196, 8.9699", \
                        "0.14191, 0.17755, 0.27764, 0.56275, 1.3411, 3.4196, 8.9699", \
                        "0.20496, 0.24450, 0.34027, 0.59120, 1.3412, 3.4196, 8.9699");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015431, 0.019806, 0.031438, 0.062348, 0.14534, 0.36756, 0.96135", \
                        "0.015134, 0.019557, 0.031290, 0.062328, 0.14533, 0.36763, 0.96139", \
                        "0.017982, 0.021510, 0.031798, 0.062242, 0.14535, 0.36755, 0.96136", \
                        "0.028458, 0.032706, 0.041863, 0.066375, 0.14531, 0.36757, 0.96135", \
                        "0.047436, 0.054065, 0.068044, 0.094905, 0.15711, 0.36761, 0.96140", \
                        "0.083420, 0.093767, 0.11544, 0.15619, 0.22713, 0.39321, 0.96145", \
                        "0.15449, 0.17163, 0.20630, 0.26835, 0.37423, 0.55309, 1.0072");
                }
            }
        }
    }
}
