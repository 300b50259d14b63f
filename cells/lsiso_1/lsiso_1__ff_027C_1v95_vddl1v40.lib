/* gatelabs standard cells at ff_027C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_027C_1v95_vddl1v40") {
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
    operating_conditions ("ff_027C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.038714;
        leakage_power () {
            value : 0.040278;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.039708;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.037505;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.037366;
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
            capacitance : 0.0047363;
            rise_capacitance : 0.0047366;
            fall_capacitance : 0.0047361;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022601;
            rise_capacitance : 0.0022540;
            fall_capacitance : 0.0022663;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.076255;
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
                    values ("0.068884, 0.081228, 0.11274, 0.19369, 0.40508, 0.96594, 2.4616", \
                        "0.074794, 0.087107, 0.11848, 0.19942, 0.41089, 0.97181, 2.4676", \
                        "0.088874, 0.10094, 0.13201, 0.21280, 0.42459, 0.98582, 2.4818", \
                        "0.12002, 0.13181, 0.16240, 0.24273, 0.45462, 1.0164, 2.5128", \
                        "0.18211, 0.19380, 0.22380, 0.30315, 0.51451, 1.0765, 2.5733", \
                        "0.30726, 0.31957, 0.34903, 0.42684, 0.63654, 1.1977, 2.6948", \
                        "0.56405, 0.57790, 0.60784, 0.68409, 0.89137, 1.4502, 2.9462");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22270, 0.22836, 0.24067, 0.26501, 0.31362, 0.42381, 0.70836", \
                        "0.22608, 0.23175, 0.24406, 0.26841, 0.31702, 0.42724, 0.71180", \
                        "0.23846, 0.24412, 0.25637, 0.28074, 0.32933, 0.43953, 0.72412", \
                        "0.27207, 0.27769, 0.28996, 0.31427, 0.36285, 0.47310, 0.75785", \
                        "0.35224, 0.35788, 0.37011, 0.39441, 0.44303, 0.55325, 0.83776", \
                        "0.50167, 0.50731, 0.51959, 0.54400, 0.59268, 0.70288, 0.98752", \
                        "0.75544, 0.76107, 0.77339, 0.79775, 0.84650, 0.95682, 1.2418");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049331, 0.064687, 0.10602, 0.21661, 0.51351, 1.3064, 3.4241", \
                        "0.049333, 0.064804, 0.10605, 0.21679, 0.51352, 1.3065, 3.4239", \
                        "0.049300, 0.064818, 0.10608, 0.21660, 0.51350, 1.3065, 3.4239", \
                        "0.049752, 0.064911, 0.10604, 0.21668, 0.51343, 1.3065, 3.4241", \
                        "0.053774, 0.067424, 0.10696, 0.21691, 0.51340, 1.3064, 3.4240", \
                        "0.062693, 0.074746, 0.10987, 0.21714, 0.51380, 1.3065, 3.4239", \
                        "0.072079, 0.082974, 0.11501, 0.21797, 0.51386, 1.3067, 3.4240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024978, 0.028764, 0.037559, 0.057438, 0.10589, 0.23932, 0.61315", \
                        "0.024960, 0.028765, 0.037577, 0.057496, 0.10587, 0.23933, 0.61320", \
                        "0.024975, 0.028773, 0.037611, 0.057491, 0.10590, 0.23932, 0.61320", \
                        "0.024969, 0.028780, 0.037596, 0.057519, 0.10590, 0.23929, 0.61327", \
                        "0.024984, 0.028785, 0.037601, 0.057510, 0.10591, 0.23929, 0.61315", \
                        "0.025143, 0.028942, 0.037811, 0.057703, 0.10601, 0.23933, 0.61328", \
                        "0.025121, 0.028952, 0.037761, 0.057655, 0.10609, 0.23966, 0.61377");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031841, 0.033560, 0.038065, 0.049708, 0.080188, 0.16106, 0.37639", \
                        "0.031885, 0.033601, 0.038078, 0.049726, 0.080221, 0.16110, 0.37644", \
                        "0.032386, 0.034065, 0.038500, 0.050114, 0.080664, 0.16158, 0.37695", \
                        "0.034576, 0.036205, 0.040566, 0.052120, 0.082686, 0.16368, 0.37911", \
                        "0.040203, 0.041767, 0.046011, 0.057434, 0.087915, 0.16896, 0.38450", \
                        "0.052740, 0.054231, 0.058341, 0.069523, 0.099770, 0.18071, 0.39633", \
                        "0.078769, 0.080201, 0.084190, 0.095157, 0.12502, 0.20564, 0.42118");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047461, 0.045948, 0.041924, 0.030917, 0.00088344, -0.079789, -0.29538", \
                        "0.046601, 0.045089, 0.041060, 0.030042, 0.0000087500, -0.080645, -0.29623", \
                        "0.045820, 0.044310, 0.040261, 0.029238, -0.00079740, -0.081451, -0.29702", \
                        "0.045248, 0.043725, 0.039675, 0.028635, -0.0013995, -0.082077, -0.29755", \
                        "0.045735, 0.044221, 0.040161, 0.029113, -0.00092021, -0.081566, -0.29712", \
                        "0.048493, 0.046952, 0.042888, 0.031845, 0.0018189, -0.078823, -0.29438", \
                        "0.054056, 0.052529, 0.048463, 0.037415, 0.0074155, -0.073224, -0.28876");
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
                    values ("0.068884, 0.081228, 0.11274, 0.19369, 0.40508, 0.96594, 2.4616", \
                        "0.074794, 0.087107, 0.11848, 0.19942, 0.41089, 0.97181, 2.4676", \
                        "0.088874, 0.10094, 0.13201, 0.21280, 0.42459, 0.98582, 2.4818", \
                        "0.12002, 0.13181, 0.16240, 0.24273, 0.45462, 1.0164, 2.5128", \
                        "0.18211, 0.19380, 0.22380, 0.30315, 0.51451, 1.0765, 2.5733", \
                        "0.30726, 0.31957, 0.34903, 0.42684, 0.63654, 1.1977, 2.6948", \
                        "0.56405, 0.57790, 0.60784, 0.68409, 0.89137, 1.4502, 2.9462");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22270, 0.22836, 0.24067, 0.26501, 0.31362, 0.42381, 0.70836", \
                        "0.22608, 0.23175, 0.24406, 0.26841, 0.31702, 0.42724, 0.71180", \
                        "0.23846, 0.24412, 0.25637, 0.28074, 0.32933, 0.43953, 0.72412", \
                        "0.27207, 0.27769, 0.28996, 0.31427, 0.36285, 0.47310, 0.75785", \
                        "0.35224, 0.35788, 0.37011, 0.39441, 0.44303, 0.55325, 0.83776", \
                        "0.50167, 0.50731, 0.51959, 0.54400, 0.59268, 0.70288, 0.98752", \
                        "0.75544, 0.76107, 0.77339, 0.79775, 0.84650, 0.95682, 1.2418");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049331, 0.064687, 0.10602, 0.21661, 0.51351, 1.3064, 3.4241", \
                        "0.049333, 0.064804, 0.10605, 0.21679, 0.51352, 1.3065, 3.4239", \
                        "0.049300, 0.064818, 0.10608, 0.21660, 0.51350, 1.3065, 3.4239", \
                        "0.049752, 0.064911, 0.10604, 0.21668, 0.51343, 1.3065, 3.4241", \
                        "0.053774, 0.067424, 0.10696, 0.21691, 0.51340, 1.3064, 3.4240", \
                        "0.062693, 0.074746, 0.10987, 0.21714, 0.51380, 1.3065, 3.4239", \
                        "0.072079, 0.082974, 0.11501, 0.21797, 0.51386, 1.3067, 3.4240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024978, 0.028764, 0.037559, 0.057438, 0.10589, 0.23932, 0.61315", \
                        "0.024960, 0.028765, 0.037577, 0.057496, 0.10587, 0.23933, 0.61320", \
                        "0.024975, 0.028773, 0.037611, 0.057491, 0.10590, 0.23932, 0.61320", \
                        "0.024969, 0.028780, 0.037596, 0.057519, 0.10590, 0.23929, 0.61327", \
                        "0.024984, 0.028785, 0.037601, 0.057510, 0.10591, 0.23929, 0.61315", \
                        "0.025143, 0.028942, 0.037811, 0.057703, 0.10601, 0.23933, 0.61328", \
                        "0.025121, 0.028952, 0.037761, 0.057655, 0.10609, 0.23966, 0.61377");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054603, 0.066365, 0.096956, 0.17669, 0.38717, 0.94752, 2.4430", \
                        "0.058231, 0.069866, 0.10037, 0.18049, 0.39150, 0.95223, 2.4480", \
                        "0.067398, 0.078864, 0.10906, 0.18900, 0.40041, 0.96166, 2.4577", \
                        "0.085241, 0.098274, 0.12904, 0.20862, 0.41992, 0.98163, 2.4783", \
                        "0.11414, 0.13098, 0.16968, 0.25536, 0.46614, 1.0277, 2.5249", \
                        "0.17376, 0.19496, 0.24425, 0.35099, 0.57749, 1.1373, 2.6334", \
                        "0.29891, 0.32616, 0.38897, 0.52519, 0.80745, 1.3984, 2.8895");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013588, 0.016052, 0.022231, 0.037768, 0.078068, 0.18482, 0.46933", \
                        "0.017945, 0.020333, 0.026324, 0.041812, 0.082114, 0.18885, 0.47336", \
                        "0.023842, 0.027435, 0.035367, 0.051472, 0.091659, 0.19833, 0.48285", \
                        "0.028545, 0.033949, 0.045924, 0.069880, 0.11414, 0.22051, 0.50482", \
                        "0.026590, 0.034596, 0.052594, 0.088913, 0.15544, 0.27246, 0.55595", \
                        "0.0038296, 0.015710, 0.042551, 0.097047, 0.19761, 0.37189, 0.67555", \
                        "-0.074363, -0.057071, -0.017416, 0.063834, 0.21461, 0.47754, 0.92022");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047681, 0.063328, 0.10516, 0.21656, 0.51337, 1.3065, 3.4241", \
                        "0.047697, 0.063369, 0.10506, 0.21652, 0.51349, 1.3064, 3.4240", \
                        "0.048091, 0.063522, 0.10511, 0.21659, 0.51342, 1.3065, 3.4240", \
                        "0.056878, 0.069950, 0.10809, 0.21659, 0.51349, 1.3063, 3.4240", \
                        "0.079489, 0.093517, 0.12929, 0.22637, 0.51363, 1.3065, 3.4239", \
                        "0.11523, 0.13160, 0.17414, 0.27468, 0.53502, 1.3066, 3.4242", \
                        "0.18193, 0.19984, 0.24788, 0.36726, 0.64126, 1.3467, 3.4241");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010610, 0.013572, 0.021127, 0.040911, 0.093793, 0.23523, 0.61316", \
                        "0.012273, 0.014610, 0.021343, 0.040870, 0.093786, 0.23524, 0.61300", \
                        "0.018863, 0.021408, 0.027102, 0.043118, 0.093785, 0.23519, 0.61306", \
                        "0.030280, 0.034001, 0.042371, 0.059261, 0.10036, 0.23524, 0.61297", \
                        "0.050414, 0.056195, 0.068506, 0.093281, 0.13924, 0.24904, 0.61312", \
                        "0.088298, 0.096939, 0.11540, 0.15175, 0.21885, 0.33735, 0.63772", \
                        "0.16176, 0.17494, 0.20353, 0.25767, 0.35545, 0.52857, 0.82788");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012257, 0.013939, 0.018342, 0.029826, 0.060177, 0.14096, 0.35627", \
                        "0.012037, 0.013709, 0.018094, 0.029644, 0.060060, 0.14091, 0.35625", \
                        "0.011900, 0.013530, 0.017888, 0.029406, 0.059920, 0.14083, 0.35622", \
                        "0.011809, 0.013429, 0.017737, 0.029188, 0.059661, 0.14066, 0.35615", \
                        "0.012162, 0.013709, 0.017904, 0.029202, 0.059523, 0.14047, 0.35603", \
                        "0.014553, 0.015905, 0.019743, 0.030532, 0.060251, 0.14068, 0.35604", \
                        "0.021632, 0.022646, 0.025835, 0.035680, 0.064138, 0.14308, 0.35718");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00050957, -0.0010628, -0.0052905, -0.016605, -0.046827, -0.12754, -0.34309", \
                        "0.00035275, -0.0012066, -0.0054230, -0.016702, -0.046914, -0.12758, -0.34319", \
                        "0.00020443, -0.0013538, -0.0055385, -0.016795, -0.046986, -0.12765, -0.34328", \
                        "0.00022622, -0.0013582, -0.0055607, -0.016831, -0.047001, -0.12769, -0.34325", \
                        "0.00098693, -0.00068659, -0.0050568, -0.016516, -0.046839, -0.12761, -0.34322", \
                        "0.0037709, 0.0019641, -0.0027435, -0.014781, -0.045766, -0.12703, -0.34293", \
                        "0.011385, 0.0093883, 0.0042475, -0.0087444, -0.041323, -0.12435, -0.34150");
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
                    values ("0.054603, 0.066365, 0.096956, 0.17669, 0.38717, 0.94752, 2.4430", \
                        "0.058231, 0.069866, 0.10037, 0.18049, 0.39150, 0.95223, 2.4480", \
                        "0.067398, 0.078864, 0.10906, 0.18900, 0.40041, 0.96166, 2.4577", \
                        "0.085241, 0.098274, 0.12904, 0.20862, 0.41992, 0.98163, 2.4783", \
                        "0.11414, 0.13098, 0.16968, 0.25536, 0.46614, 1.0277, 2.5249", \
                        "0.17376, 0.19496, 0.24425, 0.35099, 0.57749, 1.1373, 2.6334", \
                        "0.29891, 0.32616, 0.38897, 0.52519, 0.80745, 1.3984, 2.8895");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013588, 0.016052, 0.022231, 0.037768, 0.078068, 0.18482, 0.46933", \
                        "0.017945, 0.020333, 0.026324, 0.041812, 0.082114, 0.18885, 0.47336", \
                        "0.023842, 0.027435, 0.035367, 0.051472, 0.091659, 0.19833, 0.48285", \
                        "0.028545, 0.033949, 0.045924, 0.069880, 0.11414, 0.22051, 0.50482", \
                        "0.026590, 0.034596, 0.052594, 0.088913, 0.15544, 0.27246, 0.55595", \
                        "0.0038296, 0.015710, 0.042551, 0.097047, 0.19761, 0.37189, 0.67555", \
                        "-0.074363, -0.057071, -0.017416, 0.063834, 0.21461, 0.47754, 0.92022");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047681, 0.063328, 0.10516, 0.21656, 0.51337, 1.3065, 3.4241", \
                        "0.047697, 0.063369, 0.10506, 0.21652, 0.51349, 1.3064, 3.4240", \
                        "0.048091, 0.063522, 0.10511, 0.21659, 0.51342, 1.3065, 3.4240", \
                        "0.056878, 0.069950, 0.10809, 0.21659, 0.51349, 1.3063, 3.4240", \
                        "0.079489, 0.093517, 0.12929, 0.22637, 0.51363, 1.3065, 3.4239", \
                        "0.11523, 0.13160, 0.17414, 0.27468, 0.53502, 1.3066, 3.4242", \
                        "0.18193, 0.19984, 0.24788, 0.36726, 0.64126, 1.3467, 3.4241");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010610, 0.013572, 0.021127, 0.040911, 0.093793, 0.23523, 0.61316", \
                        "0.012273, 0.014610, 0.021343, 0.040870, 0.093786, 0.23524, 0.61300", \
                        "0.018863, 0.021408, 0.027102, 0.043118, 0.093785, 0.23519, 0.61306", \
                        "0.030280, 0.034001, 0.042371, 0.059261, 0.10036, 0.23524, 0.61297", \
                        "0.050414, 0.056195, 0.068506, 0.093281, 0.13924, 0.24904, 0.61312", \
                        "0.088298, 0.096939, 0.11540, 0.15175, 0.21885, 0.33735, 0.63772", \
                        "0.16176, 0.17494, 0.20353, 0.25767, 0.35545, 0.52857, 0.82788");
                }
            }
        }
    }
}
