/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__ff_027C_1v95") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__isohi_1") {
        area : 12.512;
        cell_leakage_power : 0.018418;
        leakage_power () {
            value : 0.022716;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.018007;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.015512;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.017437;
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
            capacitance : 0.0021249;
            rise_capacitance : 0.0021210;
            fall_capacitance : 0.0021289;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021010;
            rise_capacitance : 0.0021013;
            fall_capacitance : 0.0021007;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.13069;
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
                    values ("0.051230, 0.058402, 0.076501, 0.12304, 0.24552, 0.57126, 1.4405", \
                        "0.055031, 0.062203, 0.080268, 0.12681, 0.24926, 0.57502, 1.4443", \
                        "0.064112, 0.071198, 0.089179, 0.13571, 0.25831, 0.58414, 1.4535", \
                        "0.077968, 0.085136, 0.10309, 0.14960, 0.27226, 0.59823, 1.4676", \
                        "0.090845, 0.098407, 0.11655, 0.16293, 0.28578, 0.61180, 1.4811", \
                        "0.092388, 0.10129, 0.12075, 0.16719, 0.28979, 0.61598, 1.4856", \
                        "0.055738, 0.066955, 0.090621, 0.13958, 0.26238, 0.58851, 1.4583");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092529, 0.098964, 0.11299, 0.14250, 0.20864, 0.37511, 0.81773", \
                        "0.096645, 0.10307, 0.11708, 0.14661, 0.21276, 0.37915, 0.82185", \
                        "0.10598, 0.11238, 0.12640, 0.15593, 0.22211, 0.38860, 0.83122", \
                        "0.12567, 0.13212, 0.14621, 0.17588, 0.24214, 0.40858, 0.85132", \
                        "0.16006, 0.16714, 0.18251, 0.21398, 0.28167, 0.44827, 0.89081", \
                        "0.22278, 0.23089, 0.24842, 0.28316, 0.35392, 0.52219, 0.96491", \
                        "0.34600, 0.35563, 0.37638, 0.41719, 0.49471, 0.66555, 1.1088");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023116, 0.031893, 0.056087, 0.12200, 0.29883, 0.77044, 2.0310", \
                        "0.023092, 0.031899, 0.056067, 0.12200, 0.29876, 0.77045, 2.0311", \
                        "0.023121, 0.031916, 0.056072, 0.12182, 0.29876, 0.77070, 2.0309", \
                        "0.024375, 0.032817, 0.056570, 0.12209, 0.29867, 0.77053, 2.0311", \
                        "0.027799, 0.035486, 0.057879, 0.12252, 0.29912, 0.77070, 2.0307", \
                        "0.034458, 0.041925, 0.062204, 0.12370, 0.29944, 0.77121, 2.0308", \
                        "0.044976, 0.053986, 0.073887, 0.13002, 0.30125, 0.77198, 2.0313");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022115, 0.027283, 0.039614, 0.069470, 0.14830, 0.36805, 0.96617", \
                        "0.022112, 0.027261, 0.039607, 0.069480, 0.14830, 0.36816, 0.96617", \
                        "0.022125, 0.027312, 0.039622, 0.069475, 0.14829, 0.36805, 0.96621", \
                        "0.022589, 0.027680, 0.039923, 0.069632, 0.14834, 0.36816, 0.96620", \
                        "0.026093, 0.031448, 0.043859, 0.073186, 0.15029, 0.36844, 0.96631", \
                        "0.032099, 0.038013, 0.051132, 0.080364, 0.15552, 0.37088, 0.96659", \
                        "0.042019, 0.048739, 0.063747, 0.094515, 0.16691, 0.37483, 0.96834");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0086956, 0.010377, 0.014779, 0.026275, 0.056605, 0.13742, 0.35305", \
                        "0.0085582, 0.010235, 0.014633, 0.026130, 0.056467, 0.13728, 0.35292", \
                        "0.0083945, 0.010051, 0.014426, 0.025928, 0.056290, 0.13713, 0.35277", \
                        "0.0083671, 0.0099945, 0.014329, 0.025812, 0.056201, 0.13707, 0.35273", \
                        "0.0089663, 0.010557, 0.014828, 0.026256, 0.056646, 0.13755, 0.35323", \
                        "0.011339, 0.012866, 0.017025, 0.028334, 0.058665, 0.13956, 0.35527", \
                        "0.018249, 0.019670, 0.023609, 0.034523, 0.064469, 0.14522, 0.36094");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015753, 0.014199, 0.010022, -0.0012773, -0.031538, -0.11230, -0.32791", \
                        "0.015617, 0.014066, 0.0098878, -0.0014071, -0.031663, -0.11243, -0.32804", \
                        "0.015486, 0.013931, 0.0097504, -0.0015353, -0.031782, -0.11254, -0.32815", \
                        "0.015366, 0.013799, 0.0096172, -0.0016406, -0.031857, -0.11260, -0.32821", \
                        "0.015644, 0.014043, 0.0098276, -0.0014297, -0.031622, -0.11235, -0.32795", \
                        "0.017667, 0.016001, 0.011703, 0.00037790, -0.029840, -0.11059, -0.32620", \
                        "0.024020, 0.022247, 0.017797, 0.0063305, -0.023992, -0.10483, -0.32051");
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
                    values ("0.051230, 0.058402, 0.076501, 0.12304, 0.24552, 0.57126, 1.4405", \
                        "0.055031, 0.062203, 0.080268, 0.12681, 0.24926, 0.57502, 1.4443", \
                        "0.064112, 0.071198, 0.089179, 0.13571, 0.25831, 0.58414, 1.4535", \
                        "0.077968, 0.085136, 0.10309, 0.14960, 0.27226, 0.59823, 1.4676", \
                        "0.090845, 0.098407, 0.11655, 0.16293, 0.28578, 0.61180, 1.4811", \
                        "0.092388, 0.10129, 0.12075, 0.16719, 0.28979, 0.61598, 1.4856", \
                        "0.055738, 0.066955, 0.090621, 0.13958, 0.26238, 0.58851, 1.4583");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092529, 0.098964, 0.11299, 0.14250, 0.20864, 0.37511, 0.81773", \
                        "0.096645, 0.10307, 0.11708, 0.14661, 0.21276, 0.37915, 0.82185", \
                        "0.10598, 0.11238, 0.12640, 0.15593, 0.22211, 0.38860, 0.83122", \
                        "0.12567, 0.13212, 0.14621, 0.17588, 0.24214, 0.40858, 0.85132", \
                        "0.16006, 0.16714, 0.18251, 0.21398, 0.28167, 0.44827, 0.89081", \
                        "0.22278, 0.23089, 0.24842, 0.28316, 0.35392, 0.52219, 0.96491", \
                        "0.34600, 0.35563, 0.37638, 0.41719, 0.49471, 0.66555, 1.1088");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023116, 0.031893, 0.056087, 0.12200, 0.29883, 0.77044, 2.0310", \
                        "0.023092, 0.031899, 0.056067, 0.12200, 0.29876, 0.77045, 2.0311", \
                        "0.023121, 0.031916, 0.056072, 0.12182, 0.29876, 0.77070, 2.0309", \
                        "0.024375, 0.032817, 0.056570, 0.12209, 0.29867, 0.77053, 2.0311", \
                        "0.027799, 0.035486, 0.057879, 0.12252, 0.29912, 0.77070, 2.0307", \
                        "0.034458, 0.041925, 0.062204, 0.12370, 0.29944, 0.77121, 2.0308", \
                        "0.044976, 0.053986, 0.073887, 0.13002, 0.30125, 0.77198, 2.0313");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022115, 0.027283, 0.039614, 0.069470, 0.14830, 0.36805, 0.96617", \
                        "0.022112, 0.027261, 0.039607, 0.069480, 0.14830, 0.36816, 0.96617", \
                        "0.022125, 0.027312, 0.039622, 0.069475, 0.14829, 0.36805, 0.96621", \
                        "0.022589, 0.027680, 0.039923, 0.069632, 0.14834, 0.36816, 0.96620", \
                        "0.026093, 0.031448, 0.043859, 0.073186, 0.15029, 0.36844, 0.96631", \
                        "0.032099, 0.038013, 0.051132, 0.080364, 0.15552, 0.37088, 0.96659", \
                        "0.042019, 0.048739, 0.063747, 0.094515, 0.16691, 0.37483, 0.96834");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045646, 0.052752, 0.070725, 0.11700, 0.23921, 0.56488, 1.4340", \
                        "0.049525, 0.056613, 0.074550, 0.12091, 0.24316, 0.56874, 1.4379", \
                        "0.057724, 0.064747, 0.082625, 0.12904, 0.25145, 0.57717, 1.4464", \
                        "0.067887, 0.075039, 0.092965, 0.13942, 0.26201, 0.58772, 1.4569", \
                        "0.075077, 0.082783, 0.10101, 0.14732, 0.27001, 0.59596, 1.4653", \
                        "0.067473, 0.076891, 0.097055, 0.14378, 0.26624, 0.59235, 1.4618", \
                        "0.013631, 0.025601, 0.051166, 0.10223, 0.22593, 0.55257, 1.4221");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079211, 0.085681, 0.099779, 0.12947, 0.19576, 0.36237, 0.80504", \
                        "0.082285, 0.088727, 0.10283, 0.13252, 0.19883, 0.36545, 0.80811", \
                        "0.091762, 0.098176, 0.11225, 0.14195, 0.20828, 0.37490, 0.81761", \
                        "0.11597, 0.12239, 0.13650, 0.16626, 0.23265, 0.39927, 0.84196", \
                        "0.15833, 0.16545, 0.18062, 0.21189, 0.27998, 0.44667, 0.88935", \
                        "0.22861, 0.23685, 0.25430, 0.28800, 0.35756, 0.52643, 0.96938", \
                        "0.36077, 0.37059, 0.39147, 0.43127, 0.50570, 0.67498, 1.1194");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022433, 0.031285, 0.055636, 0.12155, 0.29838, 0.77048, 2.0308", \
                        "0.022428, 0.031297, 0.055627, 0.12168, 0.29857, 0.77035, 2.0309", \
                        "0.022696, 0.031482, 0.055684, 0.12174, 0.29846, 0.77052, 2.0308", \
                        "0.024405, 0.032741, 0.056395, 0.12176, 0.29865, 0.77032, 2.0309", \
                        "0.028441, 0.036007, 0.058043, 0.12240, 0.29880, 0.77059, 2.0310", \
                        "0.036485, 0.043989, 0.063990, 0.12441, 0.29959, 0.77073, 2.0311", \
                        "0.048868, 0.058507, 0.079352, 0.13438, 0.30332, 0.77270, 2.0316");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022081, 0.027227, 0.039514, 0.069380, 0.14822, 0.36800, 0.96615", \
                        "0.022078, 0.027240, 0.039529, 0.069354, 0.14821, 0.36795, 0.96618", \
                        "0.022096, 0.027241, 0.039531, 0.069342, 0.14819, 0.36801, 0.96608", \
                        "0.022671, 0.027779, 0.039935, 0.069577, 0.14829, 0.36806, 0.96621", \
                        "0.027250, 0.032209, 0.044049, 0.073380, 0.15084, 0.36851, 0.96606", \
                        "0.034178, 0.039705, 0.051656, 0.079137, 0.15458, 0.37183, 0.96697", \
                        "0.045374, 0.051770, 0.065512, 0.093245, 0.16325, 0.37415, 0.97013");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0071588, 0.0088625, 0.013279, 0.024749, 0.055035, 0.13582, 0.35142", \
                        "0.0070574, 0.0087522, 0.013163, 0.024646, 0.054944, 0.13573, 0.35133", \
                        "0.0068559, 0.0085248, 0.012917, 0.024422, 0.054760, 0.13557, 0.35118", \
                        "0.0068055, 0.0084385, 0.012788, 0.024286, 0.054663, 0.13550, 0.35113", \
                        "0.0074602, 0.0090510, 0.013331, 0.024777, 0.055161, 0.13605, 0.35169", \
                        "0.010089, 0.011591, 0.015729, 0.027003, 0.057309, 0.13819, 0.35388", \
                        "0.017599, 0.019008, 0.022935, 0.033770, 0.063534, 0.14419, 0.35986");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013261, 0.011718, 0.0075768, -0.0036383, -0.033808, -0.11452, -0.33010", \
                        "0.013086, 0.011544, 0.0074038, -0.0038080, -0.033976, -0.11468, -0.33027", \
                        "0.012990, 0.011442, 0.0072940, -0.0039132, -0.034072, -0.11477, -0.33036", \
                        "0.013185, 0.011613, 0.0074392, -0.0037714, -0.033915, -0.11460, -0.33018", \
                        "0.014153, 0.012536, 0.0083025, -0.0029550, -0.033100, -0.11379, -0.32937", \
                        "0.016898, 0.015204, 0.010871, -0.00047544, -0.030701, -0.11144, -0.32701", \
                        "0.024090, 0.022279, 0.017773, 0.0062484, -0.024114, -0.10498, -0.32068");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045646, 0.052752, 0.070725, 0.11700, 0.23921, 0.56488, 1.4340", \
                        "0.049525, 0.056613, 0.074550, 0.12091, 0.24316, 0.56874, 1.4379", \
                        "0.057724, 0.064747, 0.082625, 0.12904, 0.25145, 0.57717, 1.4464", \
                        "0.067887, 0.075039, 0.092965, 0.13942, 0.26201, 0.58772, 1.4569", \
                        "0.075077, 0.082783, 0.10101, 0.14732, 0.27001, 0.59596, 1.4653", \
                        "0.067473, 0.076891, 0.097055, 0.14378, 0.26624, 0.59235, 1.4618", \
                        "0.013631, 0.025601, 0.051166, 0.10223, 0.22593, 0.55257, 1.4221");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079211, 0.085681, 0.099779, 0.12947, 0.19576, 0.36237, 0.80504", \
                        "0.082285, 0.088727, 0.10283, 0.13252, 0.19883, 0.36545, 0.80811", \
                        "0.091762, 0.098176, 0.11225, 0.14195, 0.20828, 0.37490, 0.81761", \
                        "0.11597, 0.12239, 0.13650, 0.16626, 0.23265, 0.39927, 0.84196", \
                        "0.15833, 0.16545, 0.18062, 0.21189, 0.27998, 0.44667, 0.88935", \
                        "0.22861, 0.23685, 0.25430, 0.28800, 0.35756, 0.52643, 0.96938", \
                        "0.36077, 0.37059, 0.39147, 0.43127, 0.50570, 0.67498, 1.1194");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022433, 0.031285, 0.055636, 0.12155, 0.29838, 0.77048, 2.0308", \
                        "0.022428, 0.031297, 0.055627, 0.12168, 0.29857, 0.77035, 2.0309", \
                        "0.022696, 0.031482, 0.055684, 0.12174, 0.29846, 0.77052, 2.0308", \
                        "0.024405, 0.032741, 0.056395, 0.12176, 0.29865, 0.77032, 2.0309", \
                        "0.028441, 0.036007, 0.058043, 0.12240, 0.29880, 0.77059, 2.0310", \
                        "0.036485, 0.043989, 0.063990, 0.12441, 0.29959, 0.77073, 2.0311", \
                        "0.048868, 0.058507, 0.079352, 0.13438, 0.30332, 0.77270, 2.0316");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022081, 0.027227, 0.039514, 0.069380, 0.14822, 0.36800, 0.96615", \
                        "0.022078, 0.027240, 0.039529, 0.069354, 0.14821, 0.36795, 0.96618", \
                        "0.022096, 0.027241, 0.039531, 0.069342, 0.14819, 0.36801, 0.96608", \
                        "0.022671, 0.027779, 0.039935, 0.069577, 0.14829, 0.36806, 0.96621", \
                        "0.027250, 0.032209, 0.044049, 0.073380, 0.15084, 0.36851, 0.96606", \
                        "0.034178, 0.039705, 0.051656, 0.079137, 0.15458, 0.37183, 0.96697", \
                        "0.045374, 0.051770, 0.065512, 0.093245, 0.16325, 0.37415, 0.97013");
                }
            }
        }
    }
}
