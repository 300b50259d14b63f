/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__ss_125C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 0.046933;
        leakage_power () {
            value : 0.052879;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.039936;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.042117;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.052802;
            when : "A&SLEEP";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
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
            capacitance : 0.0019698;
            rise_capacitance : 0.0019699;
            fall_capacitance : 0.0019697;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0018703;
            rise_capacitance : 0.0018702;
            fall_capacitance : 0.0018705;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.040910;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15429, 0.17625, 0.23345, 0.38293, 0.77906, 1.8355, 4.6560", \
                        "0.15919, 0.18120, 0.23844, 0.38795, 0.78409, 1.8405, 4.6610", \
                        "0.17100, 0.19293, 0.25013, 0.39981, 0.79610, 1.8525, 4.6731", \
                        "0.19899, 0.22086, 0.27804, 0.42799, 0.82477, 1.8815, 4.7021", \
                        "0.25191, 0.27378, 0.33082, 0.48097, 0.87821, 1.9353, 4.7562", \
                        "0.33127, 0.35329, 0.41047, 0.56083, 0.95839, 2.0159, 4.8371", \
                        "0.44219, 0.46529, 0.52337, 0.67361, 1.0715, 2.1294, 4.9510");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12157, 0.13050, 0.15247, 0.20685, 0.34752, 0.72048, 1.7147", \
                        "0.12706, 0.13600, 0.15796, 0.21231, 0.35298, 0.72594, 1.7201", \
                        "0.14042, 0.14934, 0.17131, 0.22570, 0.36637, 0.73932, 1.7335", \
                        "0.17258, 0.18159, 0.20363, 0.25813, 0.39889, 0.77187, 1.7661", \
                        "0.24224, 0.25150, 0.27396, 0.32872, 0.46961, 0.84263, 1.8369", \
                        "0.35546, 0.36568, 0.38993, 0.44682, 0.58923, 0.96209, 1.9562", \
                        "0.52630, 0.53849, 0.56618, 0.62685, 0.77049, 1.1452, 2.1394");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081573, 0.10985, 0.18554, 0.38751, 0.92696, 2.3673, 6.2134", \
                        "0.081549, 0.10985, 0.18543, 0.38744, 0.92696, 2.3673, 6.2134", \
                        "0.081573, 0.10975, 0.18535, 0.38755, 0.92688, 2.3672, 6.2133", \
                        "0.081604, 0.10986, 0.18542, 0.38747, 0.92689, 2.3672, 6.2134", \
                        "0.082340, 0.11040, 0.18579, 0.38748, 0.92699, 2.3673, 6.2133", \
                        "0.084465, 0.11203, 0.18677, 0.38822, 0.92713, 2.3673, 6.2133", \
                        "0.091679, 0.11772, 0.18971, 0.38918, 0.92773, 2.3675, 6.2133");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040992, 0.050651, 0.075938, 0.14414, 0.32992, 0.82884, 2.1604", \
                        "0.041054, 0.050588, 0.075945, 0.14417, 0.32994, 0.82877, 2.1606", \
                        "0.041042, 0.050620, 0.075926, 0.14414, 0.32993, 0.82874, 2.1606", \
                        "0.041045, 0.050677, 0.076038, 0.14419, 0.32994, 0.82885, 2.1603", \
                        "0.043306, 0.052674, 0.077312, 0.14462, 0.32989, 0.82893, 2.1607", \
                        "0.050532, 0.059920, 0.084213, 0.14994, 0.33234, 0.82902, 2.1607", \
                        "0.066508, 0.075640, 0.098792, 0.15998, 0.33703, 0.83250, 2.1613");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0077317, 0.0088617, 0.011801, 0.019477, 0.039853, 0.093506, 0.22824", \
                        "0.0076240, 0.0087509, 0.011690, 0.019375, 0.039751, 0.093404, 0.22812", \
                        "0.0074404, 0.0085657, 0.011513, 0.019198, 0.039592, 0.093249, 0.22811", \
                        "0.0071985, 0.0083103, 0.011243, 0.018973, 0.039377, 0.093074, 0.22804", \
                        "0.0070238, 0.0081295, 0.011048, 0.018773, 0.039213, 0.092990, 0.22825", \
                        "0.0070279, 0.0081252, 0.011036, 0.018749, 0.039208, 0.093143, 0.22919", \
                        "0.0073910, 0.0084835, 0.011387, 0.019083, 0.039546, 0.093730, 0.23159");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010666, 0.0096073, 0.0067728, -0.00081838, -0.021153, -0.075454, -0.22066", \
                        "0.010565, 0.0095261, 0.0066791, -0.00092196, -0.021279, -0.075557, -0.22075", \
                        "0.010417, 0.0093661, 0.0065371, -0.0010617, -0.021397, -0.075701, -0.22089", \
                        "0.010226, 0.0091809, 0.0063683, -0.0012151, -0.021540, -0.075848, -0.22097", \
                        "0.010055, 0.0090186, 0.0062196, -0.0013371, -0.021635, -0.075942, -0.22104", \
                        "0.010028, 0.0089906, 0.0061990, -0.0013346, -0.021606, -0.075897, -0.22099", \
                        "0.010339, 0.0092993, 0.0064996, -0.0010285, -0.021278, -0.075549, -0.22063");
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
                    values ("0.15429, 0.17625, 0.23345, 0.38293, 0.77906, 1.8355, 4.6560", \
                        "0.15919, 0.18120, 0.23844, 0.38795, 0.78409, 1.8405, 4.6610", \
                        "0.17100, 0.19293, 0.25013, 0.39981, 0.79610, 1.8525, 4.6731", \
                        "0.19899, 0.22086, 0.27804, 0.42799, 0.82477, 1.8815, 4.7021", \
                        "0.25191, 0.27378, 0.33082, 0.48097, 0.87821, 1.9353, 4.7562", \
                        "0.33127, 0.35329, 0.41047, 0.56083, 0.95839, 2.0159, 4.8371", \
                        "0.44219, 0.46529, 0.52337, 0.67361, 1.0715, 2.1294, 4.9510");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12157, 0.13050, 0.15247, 0.20685, 0.34752, 0.72048, 1.7147", \
                        "0.12706, 0.13600, 0.15796, 0.21231, 0.35298, 0.72594, 1.7201", \
                        "0.14042, 0.14934, 0.17131, 0.22570, 0.36637, 0.73932, 1.7335", \
                        "0.17258, 0.18159, 0.20363, 0.25813, 0.39889, 0.77187, 1.7661", \
                        "0.24224, 0.25150, 0.27396, 0.32872, 0.46961, 0.84263, 1.8369", \
                        "0.35546, 0.36568, 0.38993, 0.44682, 0.58923, 0.96209, 1.9562", \
                        "0.52630, 0.53849, 0.56618, 0.62685, 0.77049, 1.1452, 2.1394");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081573, 0.10985, 0.18554, 0.38751, 0.92696, 2.3673, 6.2134", \
                        "0.081549, 0.10985, 0.18543, 0.38744, 0.92696, 2.3673, 6.2134", \
                        "0.081573, 0.10975, 0.18535, 0.38755, 0.92688, 2.3672, 6.2133", \
                        "0.081604, 0.10986, 0.18542, 0.38747, 0.92689, 2.3672, 6.2134", \
                        "0.082340, 0.11040, 0.18579, 0.38748, 0.92699, 2.3673, 6.2133", \
                        "0.084465, 0.11203, 0.18677, 0.38822, 0.92713, 2.3673, 6.2133", \
                        "0.091679, 0.11772, 0.18971, 0.38918, 0.92773, 2.3675, 6.2133");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040992, 0.050651, 0.075938, 0.14414, 0.32992, 0.82884, 2.1604", \
                        "0.041054, 0.050588, 0.075945, 0.14417, 0.32994, 0.82877, 2.1606", \
                        "0.041042, 0.050620, 0.075926, 0.14414, 0.32993, 0.82874, 2.1606", \
                        "0.041045, 0.050677, 0.076038, 0.14419, 0.32994, 0.82885, 2.1603", \
                        "0.043306, 0.052674, 0.077312, 0.14462, 0.32989, 0.82893, 2.1607", \
                        "0.050532, 0.059920, 0.084213, 0.14994, 0.33234, 0.82902, 2.1607", \
                        "0.066508, 0.075640, 0.098792, 0.15998, 0.33703, 0.83250, 2.1613");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073679, 0.095183, 0.15168, 0.30047, 0.69638, 1.7527, 4.5733", \
                        "0.076940, 0.098850, 0.15587, 0.30517, 0.70137, 1.7579, 4.5785", \
                        "0.087450, 0.10945, 0.16666, 0.31673, 0.71348, 1.7703, 4.5910", \
                        "0.11561, 0.13704, 0.19405, 0.34445, 0.74193, 1.7993, 4.6203", \
                        "0.17364, 0.20153, 0.26088, 0.41055, 0.80832, 1.8664, 4.6878", \
                        "0.26058, 0.30466, 0.39634, 0.56717, 0.96364, 2.0217, 4.8438", \
                        "0.38652, 0.45582, 0.60103, 0.86878, 1.3271, 2.3826, 5.2040");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031790, 0.039375, 0.059278, 0.11174, 0.25121, 0.62339, 1.6171", \
                        "0.037031, 0.044799, 0.064870, 0.11752, 0.25710, 0.62931, 1.6230", \
                        "0.049282, 0.057192, 0.077517, 0.13042, 0.27013, 0.64242, 1.6362", \
                        "0.073148, 0.084149, 0.10688, 0.16001, 0.29997, 0.67236, 1.6662", \
                        "0.10765, 0.12540, 0.16211, 0.22873, 0.36890, 0.74129, 1.7349", \
                        "0.15484, 0.18379, 0.24297, 0.35035, 0.52892, 0.90100, 1.8943", \
                        "0.21157, 0.25863, 0.35510, 0.52885, 0.81557, 1.2720, 2.2631");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080834, 0.10946, 0.18547, 0.38756, 0.92695, 2.3673, 6.2133", \
                        "0.080746, 0.10943, 0.18548, 0.38753, 0.92696, 2.3673, 6.2132", \
                        "0.080428, 0.10928, 0.18549, 0.38742, 0.92696, 2.3673, 6.2133", \
                        "0.083661, 0.11018, 0.18523, 0.38757, 0.92696, 2.3673, 6.2133", \
                        "0.11556, 0.13537, 0.19581, 0.38726, 0.92698, 2.3672, 6.2134", \
                        "0.17609, 0.20501, 0.26901, 0.42112, 0.92695, 2.3673, 6.2133", \
                        "0.28169, 0.32654, 0.41910, 0.59545, 1.0021, 2.3673, 6.2134");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025006, 0.034747, 0.060881, 0.13085, 0.31754, 0.81621, 2.1474", \
                        "0.025004, 0.034700, 0.060859, 0.13085, 0.31751, 0.81622, 2.1473", \
                        "0.026286, 0.035074, 0.060864, 0.13082, 0.31750, 0.81609, 2.1472", \
                        "0.039461, 0.046348, 0.066402, 0.13093, 0.31753, 0.81618, 2.1472", \
                        "0.067233, 0.077372, 0.099879, 0.14975, 0.31844, 0.81622, 2.1471", \
                        "0.11749, 0.13403, 0.16710, 0.23020, 0.36222, 0.81700, 2.1475", \
                        "0.20851, 0.23461, 0.28797, 0.38399, 0.55080, 0.90718, 2.1477");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0061065, 0.0072072, 0.010144, 0.017756, 0.038124, 0.091826, 0.22691", \
                        "0.0060049, 0.0071247, 0.010072, 0.017711, 0.038110, 0.091828, 0.22694", \
                        "0.0058961, 0.0070103, 0.0099657, 0.017681, 0.038098, 0.091847, 0.22695", \
                        "0.0057985, 0.0069041, 0.0098385, 0.017582, 0.038033, 0.091830, 0.22710", \
                        "0.0057771, 0.0068600, 0.0097534, 0.017466, 0.037944, 0.091814, 0.22735", \
                        "0.0058823, 0.0069377, 0.0097846, 0.017420, 0.037853, 0.091826, 0.22790", \
                        "0.0062760, 0.0072980, 0.010070, 0.017593, 0.037889, 0.091924, 0.22908");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.00052303, -0.0015622, -0.0043788, -0.011979, -0.032318, -0.086696, -0.23180", \
                        "-0.00059165, -0.0016126, -0.0043870, -0.011934, -0.032263, -0.086626, -0.23177", \
                        "-0.00073560, -0.0017149, -0.0044472, -0.011981, -0.032271, -0.086618, -0.23170", \
                        "-0.00092050, -0.0018999, -0.0046001, -0.012052, -0.032301, -0.086609, -0.23171", \
                        "-0.0010568, -0.0020715, -0.0047892, -0.012214, -0.032385, -0.086634, -0.23173", \
                        "-0.0010120, -0.0020757, -0.0048864, -0.012375, -0.032519, -0.086704, -0.23176", \
                        "-0.00060216, -0.0017202, -0.0046491, -0.012314, -0.032594, -0.086785, -0.23180");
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
                    values ("0.073679, 0.095183, 0.15168, 0.30047, 0.69638, 1.7527, 4.5733", \
                        "0.076940, 0.098850, 0.15587, 0.30517, 0.70137, 1.7579, 4.5785", \
                        "0.087450, 0.10945, 0.16666, 0.31673, 0.71348, 1.7703, 4.5910", \
                        "0.11561, 0.13704, 0.19405, 0.34445, 0.74193, 1.7993, 4.6203", \
                        "0.17364, 0.20153, 0.26088, 0.41055, 0.80832, 1.8664, 4.6878", \
                        "0.26058, 0.30466, 0.39634, 0.56717, 0.96364, 2.0217, 4.8438", \
                        "0.38652, 0.45582, 0.60103, 0.86878, 1.3271, 2.3826, 5.2040");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031790, 0.039375, 0.059278, 0.11174, 0.25121, 0.62339, 1.6171", \
                        "0.037031, 0.044799, 0.064870, 0.11752, 0.25710, 0.62931, 1.6230", \
                        "0.049282, 0.057192, 0.077517, 0.13042, 0.27013, 0.64242, 1.6362", \
                        "0.073148, 0.084149, 0.10688, 0.16001, 0.29997, 0.67236, 1.6662", \
                        "0.10765, 0.12540, 0.16211, 0.22873, 0.36890, 0.74129, 1.7349", \
                        "0.15484, 0.18379, 0.24297, 0.35035, 0.52892, 0.90100, 1.8943", \
                        "0.21157, 0.25863, 0.35510, 0.52885, 0.81557, 1.2720, 2.2631");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080834, 0.10946, 0.18547, 0.38756, 0.92695, 2.3673, 6.2133", \
                        "0.080746, 0.10943, 0.18548, 0.38753, 0.92696, 2.3673, 6.2132", \
                        "0.080428, 0.10928, 0.18549, 0.38742, 0.92696, 2.3673, 6.2133", \
                        "0.083661, 0.11018, 0.18523, 0.38757, 0.92696, 2.3673, 6.2133", \
                        "0.11556, 0.13537, 0.19581, 0.38726, 0.92698, 2.3672, 6.2134", \
                        "0.17609, 0.20501, 0.26901, 0.42112, 0.92695, 2.3673, 6.2133", \
                        "0.28169, 0.32654, 0.41910, 0.59545, 1.0021, 2.3673, 6.2134");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025006, 0.034747, 0.060881, 0.13085, 0.31754, 0.81621, 2.1474", \
                        "0.025004, 0.034700, 0.060859, 0.13085, 0.31751, 0.81622, 2.1473", \
                        "0.026286, 0.035074, 0.060864, 0.13082, 0.31750, 0.81609, 2.1472", \
                        "0.039461, 0.046348, 0.066402, 0.13093, 0.31753, 0.81618, 2.1472", \
                        "0.067233, 0.077372, 0.099879, 0.14975, 0.31844, 0.81622, 2.1471", \
                        "0.11749, 0.13403, 0.16710, 0.23020, 0.36222, 0.81700, 2.1475", \
                        "0.20851, 0.23461, 0.28797, 0.38399, 0.55080, 0.90718, 2.1477");
                }
            }
        }
    }
}
