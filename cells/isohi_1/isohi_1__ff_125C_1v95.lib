/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__ff_125C_1v95") {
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
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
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
        cell_leakage_power : 1.3549;
        leakage_power () {
            value : 1.9890;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 1.8473;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 1.2901;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.29323;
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
            capacitance : 0.0021521;
            rise_capacitance : 0.0021487;
            fall_capacitance : 0.0021555;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020207;
            rise_capacitance : 0.0020208;
            fall_capacitance : 0.0020206;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.14588;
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
                    values ("0.054268, 0.061341, 0.078730, 0.12282, 0.23848, 0.54585, 1.3657", \
                        "0.057670, 0.064728, 0.082089, 0.12620, 0.24186, 0.54927, 1.3691", \
                        "0.066159, 0.073133, 0.090358, 0.13440, 0.25016, 0.55761, 1.3775", \
                        "0.080395, 0.087523, 0.10475, 0.14862, 0.26435, 0.57186, 1.3918", \
                        "0.094790, 0.10264, 0.12040, 0.16412, 0.27983, 0.58733, 1.4073", \
                        "0.10156, 0.11091, 0.13106, 0.17574, 0.29127, 0.59886, 1.4188", \
                        "0.081832, 0.092928, 0.11743, 0.16738, 0.28508, 0.59471, 1.4149");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094250, 0.10124, 0.11668, 0.14937, 0.22281, 0.40919, 0.90518", \
                        "0.096937, 0.10391, 0.11934, 0.15202, 0.22548, 0.41182, 0.90792", \
                        "0.10320, 0.11013, 0.12553, 0.15821, 0.23169, 0.41805, 0.91417", \
                        "0.11740, 0.12433, 0.13974, 0.17248, 0.24604, 0.43244, 0.92859", \
                        "0.14329, 0.15092, 0.16759, 0.20229, 0.27752, 0.46406, 0.96013", \
                        "0.19641, 0.20496, 0.22343, 0.26105, 0.33926, 0.52748, 1.0236", \
                        "0.29647, 0.30665, 0.32853, 0.37232, 0.45925, 0.65233, 1.1496");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021261, 0.029044, 0.050580, 0.11038, 0.27200, 0.70358, 1.8564", \
                        "0.021291, 0.029042, 0.050541, 0.11031, 0.27202, 0.70371, 1.8565", \
                        "0.021346, 0.029065, 0.050582, 0.11033, 0.27190, 0.70370, 1.8564", \
                        "0.023431, 0.030772, 0.051578, 0.11059, 0.27187, 0.70339, 1.8563", \
                        "0.028158, 0.035077, 0.054337, 0.11176, 0.27257, 0.70379, 1.8564", \
                        "0.035958, 0.043589, 0.062260, 0.11585, 0.27428, 0.70468, 1.8566", \
                        "0.048551, 0.057922, 0.078797, 0.12938, 0.28236, 0.70986, 1.8578");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022345, 0.028116, 0.041753, 0.075086, 0.16407, 0.41250, 1.0858", \
                        "0.022356, 0.028088, 0.041777, 0.075088, 0.16401, 0.41238, 1.0855", \
                        "0.022367, 0.028120, 0.041800, 0.075114, 0.16401, 0.41243, 1.0856", \
                        "0.023419, 0.029033, 0.042474, 0.075528, 0.16418, 0.41259, 1.0856", \
                        "0.027511, 0.033398, 0.047254, 0.080037, 0.16673, 0.41290, 1.0853", \
                        "0.034308, 0.040515, 0.054786, 0.087518, 0.17214, 0.41520, 1.0857", \
                        "0.047678, 0.054652, 0.070471, 0.10501, 0.18844, 0.42265, 1.0884");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0097714, 0.011448, 0.015859, 0.027400, 0.057771, 0.13859, 0.35426", \
                        "0.0096021, 0.011268, 0.015676, 0.027215, 0.057629, 0.13844, 0.35409", \
                        "0.0095046, 0.011150, 0.015515, 0.027035, 0.057457, 0.13830, 0.35396", \
                        "0.0099195, 0.011501, 0.015773, 0.027226, 0.057637, 0.13854, 0.35419", \
                        "0.011958, 0.013471, 0.017618, 0.028923, 0.059251, 0.14014, 0.35583", \
                        "0.018273, 0.019683, 0.023664, 0.034716, 0.064818, 0.14560, 0.36130", \
                        "0.034525, 0.035776, 0.039505, 0.050165, 0.079775, 0.16016, 0.37574");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017285, 0.015680, 0.011516, 0.00036447, -0.029764, -0.11045, -0.32601", \
                        "0.017072, 0.015467, 0.011298, 0.00014244, -0.029977, -0.11066, -0.32622", \
                        "0.016843, 0.015231, 0.011041, -0.00012225, -0.030239, -0.11090, -0.32651", \
                        "0.016944, 0.015286, 0.011041, -0.00016194, -0.030254, -0.11090, -0.32648", \
                        "0.018688, 0.016945, 0.012564, 0.0012457, -0.028880, -0.10953, -0.32506", \
                        "0.024569, 0.022709, 0.018125, 0.0065848, -0.023673, -0.10435, -0.31988", \
                        "0.040015, 0.037990, 0.033045, 0.021045, -0.0095640, -0.090411, -0.30599");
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
                    values ("0.054268, 0.061341, 0.078730, 0.12282, 0.23848, 0.54585, 1.3657", \
                        "0.057670, 0.064728, 0.082089, 0.12620, 0.24186, 0.54927, 1.3691", \
                        "0.066159, 0.073133, 0.090358, 0.13440, 0.25016, 0.55761, 1.3775", \
                        "0.080395, 0.087523, 0.10475, 0.14862, 0.26435, 0.57186, 1.3918", \
                        "0.094790, 0.10264, 0.12040, 0.16412, 0.27983, 0.58733, 1.4073", \
                        "0.10156, 0.11091, 0.13106, 0.17574, 0.29127, 0.59886, 1.4188", \
                        "0.081832, 0.092928, 0.11743, 0.16738, 0.28508, 0.59471, 1.4149");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094250, 0.10124, 0.11668, 0.14937, 0.22281, 0.40919, 0.90518", \
                        "0.096937, 0.10391, 0.11934, 0.15202, 0.22548, 0.41182, 0.90792", \
                        "0.10320, 0.11013, 0.12553, 0.15821, 0.23169, 0.41805, 0.91417", \
                        "0.11740, 0.12433, 0.13974, 0.17248, 0.24604, 0.43244, 0.92859", \
                        "0.14329, 0.15092, 0.16759, 0.20229, 0.27752, 0.46406, 0.96013", \
                        "0.19641, 0.20496, 0.22343, 0.26105, 0.33926, 0.52748, 1.0236", \
                        "0.29647, 0.30665, 0.32853, 0.37232, 0.45925, 0.65233, 1.1496");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021261, 0.029044, 0.050580, 0.11038, 0.27200, 0.70358, 1.8564", \
                        "0.021291, 0.029042, 0.050541, 0.11031, 0.27202, 0.70371, 1.8565", \
                        "0.021346, 0.029065, 0.050582, 0.11033, 0.27190, 0.70370, 1.8564", \
                        "0.023431, 0.030772, 0.051578, 0.11059, 0.27187, 0.70339, 1.8563", \
                        "0.028158, 0.035077, 0.054337, 0.11176, 0.27257, 0.70379, 1.8564", \
                        "0.035958, 0.043589, 0.062260, 0.11585, 0.27428, 0.70468, 1.8566", \
                        "0.048551, 0.057922, 0.078797, 0.12938, 0.28236, 0.70986, 1.8578");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022345, 0.028116, 0.041753, 0.075086, 0.16407, 0.41250, 1.0858", \
                        "0.022356, 0.028088, 0.041777, 0.075088, 0.16401, 0.41238, 1.0855", \
                        "0.022367, 0.028120, 0.041800, 0.075114, 0.16401, 0.41243, 1.0856", \
                        "0.023419, 0.029033, 0.042474, 0.075528, 0.16418, 0.41259, 1.0856", \
                        "0.027511, 0.033398, 0.047254, 0.080037, 0.16673, 0.41290, 1.0853", \
                        "0.034308, 0.040515, 0.054786, 0.087518, 0.17214, 0.41520, 1.0857", \
                        "0.047678, 0.054652, 0.070471, 0.10501, 0.18844, 0.42265, 1.0884");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047049, 0.054060, 0.071315, 0.11522, 0.23069, 0.53779, 1.3576", \
                        "0.050625, 0.057615, 0.074840, 0.11878, 0.23428, 0.54142, 1.3611", \
                        "0.058625, 0.065488, 0.082559, 0.12648, 0.24214, 0.54933, 1.3691", \
                        "0.069181, 0.076309, 0.093520, 0.13739, 0.25304, 0.56032, 1.3802", \
                        "0.077610, 0.085635, 0.10363, 0.14746, 0.26308, 0.57042, 1.3902", \
                        "0.073331, 0.083000, 0.10394, 0.14946, 0.26553, 0.57306, 1.3929", \
                        "0.030731, 0.042165, 0.067780, 0.12023, 0.23964, 0.55122, 1.3714");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079936, 0.086904, 0.10233, 0.13501, 0.20846, 0.39487, 0.89080", \
                        "0.082123, 0.089065, 0.10448, 0.13714, 0.21061, 0.39699, 0.89305", \
                        "0.089988, 0.096901, 0.11226, 0.14492, 0.21841, 0.40482, 0.90091", \
                        "0.11081, 0.11775, 0.13310, 0.16581, 0.23937, 0.42582, 0.92183", \
                        "0.14602, 0.15347, 0.16967, 0.20390, 0.27927, 0.46579, 0.96182", \
                        "0.20820, 0.21657, 0.23443, 0.27058, 0.34742, 0.53605, 1.0323", \
                        "0.32559, 0.33556, 0.35676, 0.39872, 0.48200, 0.67293, 1.1709");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020247, 0.028120, 0.049846, 0.10998, 0.27180, 0.70351, 1.8564", \
                        "0.020297, 0.028136, 0.049856, 0.10999, 0.27178, 0.70357, 1.8564", \
                        "0.020640, 0.028389, 0.050014, 0.10994, 0.27176, 0.70325, 1.8564", \
                        "0.023200, 0.030467, 0.051240, 0.11035, 0.27175, 0.70354, 1.8563", \
                        "0.028315, 0.035371, 0.054593, 0.11168, 0.27225, 0.70344, 1.8563", \
                        "0.036773, 0.044948, 0.063931, 0.11719, 0.27468, 0.70427, 1.8563", \
                        "0.050724, 0.060262, 0.082576, 0.13393, 0.28523, 0.71184, 1.8577");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022360, 0.028108, 0.041780, 0.075081, 0.16405, 0.41248, 1.0859", \
                        "0.022355, 0.028106, 0.041796, 0.075101, 0.16401, 0.41230, 1.0857", \
                        "0.022375, 0.028136, 0.041838, 0.075133, 0.16401, 0.41234, 1.0857", \
                        "0.023537, 0.029165, 0.042615, 0.075559, 0.16423, 0.41254, 1.0859", \
                        "0.027891, 0.033397, 0.046832, 0.079843, 0.16692, 0.41291, 1.0852", \
                        "0.035214, 0.040936, 0.054083, 0.085589, 0.17093, 0.41594, 1.0862", \
                        "0.049322, 0.055859, 0.070263, 0.10203, 0.18371, 0.42113, 1.0891");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0081061, 0.0098364, 0.014294, 0.025790, 0.056141, 0.13694, 0.35256", \
                        "0.0080106, 0.0097178, 0.014164, 0.025703, 0.056050, 0.13685, 0.35247", \
                        "0.0079478, 0.0096035, 0.014000, 0.025548, 0.055937, 0.13673, 0.35239", \
                        "0.0083909, 0.0099865, 0.014292, 0.025780, 0.056193, 0.13705, 0.35270", \
                        "0.010512, 0.012041, 0.016223, 0.027575, 0.057931, 0.13881, 0.35448", \
                        "0.016894, 0.018312, 0.022317, 0.033421, 0.063580, 0.14438, 0.36008", \
                        "0.033134, 0.034351, 0.038067, 0.048762, 0.078445, 0.15889, 0.37449");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014247, 0.012639, 0.0084686, -0.0027008, -0.032817, -0.11349, -0.32905", \
                        "0.014070, 0.012452, 0.0082811, -0.0028900, -0.032999, -0.11367, -0.32923", \
                        "0.014066, 0.012445, 0.0082498, -0.0029205, -0.033035, -0.11368, -0.32923", \
                        "0.014769, 0.013098, 0.0088371, -0.0023800, -0.032467, -0.11311, -0.32866", \
                        "0.017149, 0.015386, 0.010983, -0.00035953, -0.030496, -0.11111, -0.32663", \
                        "0.023330, 0.021449, 0.016830, 0.0052601, -0.025021, -0.10569, -0.32115", \
                        "0.038956, 0.036894, 0.031902, 0.019862, -0.010785, -0.091655, -0.30724");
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
                    values ("0.047049, 0.054060, 0.071315, 0.11522, 0.23069, 0.53779, 1.3576", \
                        "0.050625, 0.057615, 0.074840, 0.11878, 0.23428, 0.54142, 1.3611", \
                        "0.058625, 0.065488, 0.082559, 0.12648, 0.24214, 0.54933, 1.3691", \
                        "0.069181, 0.076309, 0.093520, 0.13739, 0.25304, 0.56032, 1.3802", \
                        "0.077610, 0.085635, 0.10363, 0.14746, 0.26308, 0.57042, 1.3902", \
                        "0.073331, 0.083000, 0.10394, 0.14946, 0.26553, 0.57306, 1.3929", \
                        "0.030731, 0.042165, 0.067780, 0.12023, 0.23964, 0.55122, 1.3714");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079936, 0.086904, 0.10233, 0.13501, 0.20846, 0.39487, 0.89080", \
                        "0.082123, 0.089065, 0.10448, 0.13714, 0.21061, 0.39699, 0.89305", \
                        "0.089988, 0.096901, 0.11226, 0.14492, 0.21841, 0.40482, 0.90091", \
                        "0.11081, 0.11775, 0.13310, 0.16581, 0.23937, 0.42582, 0.92183", \
                        "0.14602, 0.15347, 0.16967, 0.20390, 0.27927, 0.46579, 0.96182", \
                        "0.20820, 0.21657, 0.23443, 0.27058, 0.34742, 0.53605, 1.0323", \
                        "0.32559, 0.33556, 0.35676, 0.39872, 0.48200, 0.67293, 1.1709");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020247, 0.028120, 0.049846, 0.10998, 0.27180, 0.70351, 1.8564", \
                        "0.020297, 0.028136, 0.049856, 0.10999, 0.27178, 0.70357, 1.8564", \
                        "0.020640, 0.028389, 0.050014, 0.10994, 0.27176, 0.70325, 1.8564", \
                        "0.023200, 0.030467, 0.051240, 0.11035, 0.27175, 0.70354, 1.8563", \
                        "0.028315, 0.035371, 0.054593, 0.11168, 0.27225, 0.70344, 1.8563", \
                        "0.036773, 0.044948, 0.063931, 0.11719, 0.27468, 0.70427, 1.8563", \
                        "0.050724, 0.060262, 0.082576, 0.13393, 0.28523, 0.71184, 1.8577");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022360, 0.028108, 0.041780, 0.075081, 0.16405, 0.41248, 1.0859", \
                        "0.022355, 0.028106, 0.041796, 0.075101, 0.16401, 0.41230, 1.0857", \
                        "0.022375, 0.028136, 0.041838, 0.075133, 0.16401, 0.41234, 1.0857", \
                        "0.023537, 0.029165, 0.042615, 0.075559, 0.16423, 0.41254, 1.0859", \
                        "0.027891, 0.033397, 0.046832, 0.079843, 0.16692, 0.41291, 1.0852", \
                        "0.035214, 0.040936, 0.054083, 0.085589, 0.17093, 0.41594, 1.0862", \
                        "0.049322, 0.055859, 0.070263, 0.10203, 0.18371, 0.42113, 1.0891");
                }
            }
        }
    }
}
