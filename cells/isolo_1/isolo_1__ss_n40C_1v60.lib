/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__ss_n40C_1v60") {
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
        cell_leakage_power : 0.0069586;
        leakage_power () {
            value : 0.0080480;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0055866;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0081465;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0060532;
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
            capacitance : 0.0018461;
            rise_capacitance : 0.0018469;
            fall_capacitance : 0.0018454;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0017465;
            rise_capacitance : 0.0017464;
            fall_capacitance : 0.0017465;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.028955;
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
                    values ("0.18116, 0.21432, 0.30091, 0.52796, 1.1304, 2.7374, 7.0283", \
                        "0.18710, 0.22024, 0.30692, 0.53416, 1.1366, 2.7435, 7.0344", \
                        "0.20062, 0.23361, 0.32024, 0.54790, 1.1507, 2.7577, 7.0485", \
                        "0.23244, 0.26528, 0.35173, 0.57974, 1.1834, 2.7908, 7.0817", \
                        "0.29624, 0.32891, 0.41516, 0.64314, 1.2474, 2.8556, 7.1468", \
                        "0.40631, 0.43899, 0.52508, 0.75291, 1.3574, 2.9664, 7.2582", \
                        "0.59634, 0.62889, 0.71480, 0.94241, 1.5471, 3.1564, 7.4488");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13715, 0.14495, 0.16359, 0.20830, 0.32225, 0.62402, 1.4288", \
                        "0.14392, 0.15172, 0.17036, 0.21508, 0.32901, 0.63077, 1.4355", \
                        "0.16073, 0.16851, 0.18714, 0.23185, 0.34578, 0.64754, 1.4522", \
                        "0.20129, 0.20910, 0.22779, 0.27253, 0.38644, 0.68820, 1.4929", \
                        "0.29695, 0.30481, 0.32357, 0.36839, 0.48235, 0.78410, 1.5889", \
                        "0.50816, 0.51651, 0.53615, 0.58171, 0.69573, 0.99745, 1.8021", \
                        "0.91906, 0.92918, 0.95163, 1.0004, 1.1161, 1.4182, 2.2225");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10663, 0.14729, 0.25677, 0.54819, 1.3267, 3.4052, 8.9555", \
                        "0.10665, 0.14736, 0.25665, 0.54824, 1.3267, 3.4052, 8.9554", \
                        "0.10666, 0.14730, 0.25672, 0.54829, 1.3267, 3.4052, 8.9554", \
                        "0.10653, 0.14747, 0.25674, 0.54828, 1.3267, 3.4052, 8.9554", \
                        "0.10665, 0.14753, 0.25660, 0.54830, 1.3267, 3.4052, 8.9554", \
                        "0.10730, 0.14803, 0.25715, 0.54856, 1.3267, 3.4052, 8.9555", \
                        "0.10833, 0.14868, 0.25757, 0.54899, 1.3271, 3.4053, 8.9555");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032127, 0.039778, 0.059603, 0.11230, 0.25757, 0.65134, 1.7042", \
                        "0.032103, 0.039801, 0.059593, 0.11231, 0.25757, 0.65133, 1.7043", \
                        "0.032119, 0.039810, 0.059581, 0.11230, 0.25756, 0.65136, 1.7043", \
                        "0.032136, 0.039821, 0.059611, 0.11231, 0.25757, 0.65139, 1.7043", \
                        "0.032215, 0.039923, 0.059657, 0.11233, 0.25758, 0.65135, 1.7042", \
                        "0.035512, 0.043103, 0.062453, 0.11383, 0.25780, 0.65142, 1.7043", \
                        "0.046327, 0.054135, 0.072834, 0.12166, 0.26183, 0.65259, 1.7042");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0070507, 0.0081735, 0.011093, 0.018760, 0.039118, 0.089671, 0.18893", \
                        "0.0069938, 0.0081131, 0.011043, 0.018726, 0.039077, 0.089626, 0.18895", \
                        "0.0068914, 0.0079925, 0.010922, 0.018626, 0.038984, 0.089585, 0.18907", \
                        "0.0067060, 0.0078129, 0.010738, 0.018448, 0.038847, 0.089542, 0.18931", \
                        "0.0065214, 0.0076216, 0.010532, 0.018245, 0.038672, 0.089626, 0.19024", \
                        "0.0063790, 0.0074703, 0.010368, 0.018075, 0.038516, 0.090097, 0.19311", \
                        "0.0062679, 0.0073569, 0.010250, 0.017934, 0.038380, 0.091113, 0.20015");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0096417, 0.0085774, 0.0057337, -0.0018775, -0.022220, -0.076558, -0.22163", \
                        "0.0095543, 0.0084925, 0.0056583, -0.0019663, -0.022337, -0.076612, -0.22176", \
                        "0.0094387, 0.0083796, 0.0055358, -0.0020792, -0.022426, -0.076763, -0.22189", \
                        "0.0093143, 0.0082608, 0.0054230, -0.0021820, -0.022526, -0.076866, -0.22197", \
                        "0.0091823, 0.0081337, 0.0053105, -0.0022820, -0.022619, -0.076952, -0.22208", \
                        "0.0090494, 0.0080030, 0.0051924, -0.0023809, -0.022692, -0.077013, -0.22213", \
                        "0.0089332, 0.0078872, 0.0050796, -0.0024766, -0.022766, -0.077069, -0.22218");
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
                    values ("0.18116, 0.21432, 0.30091, 0.52796, 1.1304, 2.7374, 7.0283", \
                        "0.18710, 0.22024, 0.30692, 0.53416, 1.1366, 2.7435, 7.0344", \
                        "0.20062, 0.23361, 0.32024, 0.54790, 1.1507, 2.7577, 7.0485", \
                        "0.23244, 0.26528, 0.35173, 0.57974, 1.1834, 2.7908, 7.0817", \
                        "0.29624, 0.32891, 0.41516, 0.64314, 1.2474, 2.8556, 7.1468", \
                        "0.40631, 0.43899, 0.52508, 0.75291, 1.3574, 2.9664, 7.2582", \
                        "0.59634, 0.62889, 0.71480, 0.94241, 1.5471, 3.1564, 7.4488");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13715, 0.14495, 0.16359, 0.20830, 0.32225, 0.62402, 1.4288", \
                        "0.14392, 0.15172, 0.17036, 0.21508, 0.32901, 0.63077, 1.4355", \
                        "0.16073, 0.16851, 0.18714, 0.23185, 0.34578, 0.64754, 1.4522", \
                        "0.20129, 0.20910, 0.22779, 0.27253, 0.38644, 0.68820, 1.4929", \
                        "0.29695, 0.30481, 0.32357, 0.36839, 0.48235, 0.78410, 1.5889", \
                        "0.50816, 0.51651, 0.53615, 0.58171, 0.69573, 0.99745, 1.8021", \
                        "0.91906, 0.92918, 0.95163, 1.0004, 1.1161, 1.4182, 2.2225");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10663, 0.14729, 0.25677, 0.54819, 1.3267, 3.4052, 8.9555", \
                        "0.10665, 0.14736, 0.25665, 0.54824, 1.3267, 3.4052, 8.9554", \
                        "0.10666, 0.14730, 0.25672, 0.54829, 1.3267, 3.4052, 8.9554", \
                        "0.10653, 0.14747, 0.25674, 0.54828, 1.3267, 3.4052, 8.9554", \
                        "0.10665, 0.14753, 0.25660, 0.54830, 1.3267, 3.4052, 8.9554", \
                        "0.10730, 0.14803, 0.25715, 0.54856, 1.3267, 3.4052, 8.9555", \
                        "0.10833, 0.14868, 0.25757, 0.54899, 1.3271, 3.4053, 8.9555");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032127, 0.039778, 0.059603, 0.11230, 0.25757, 0.65134, 1.7042", \
                        "0.032103, 0.039801, 0.059593, 0.11231, 0.25757, 0.65133, 1.7043", \
                        "0.032119, 0.039810, 0.059581, 0.11230, 0.25756, 0.65136, 1.7043", \
                        "0.032136, 0.039821, 0.059611, 0.11231, 0.25757, 0.65139, 1.7043", \
                        "0.032215, 0.039923, 0.059657, 0.11233, 0.25758, 0.65135, 1.7042", \
                        "0.035512, 0.043103, 0.062453, 0.11383, 0.25780, 0.65142, 1.7043", \
                        "0.046327, 0.054135, 0.072834, 0.12166, 0.26183, 0.65259, 1.7042");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10807, 0.14072, 0.22632, 0.45257, 1.0548, 2.6619, 6.9529", \
                        "0.11242, 0.14535, 0.23157, 0.45853, 1.0612, 2.6685, 6.9596", \
                        "0.12642, 0.15926, 0.24575, 0.47349, 1.0770, 2.6847, 6.9760", \
                        "0.16346, 0.19597, 0.28207, 0.51004, 1.1145, 2.7230, 7.0147", \
                        "0.25271, 0.28483, 0.37036, 0.59768, 1.2023, 2.8119, 7.1043", \
                        "0.44629, 0.48825, 0.57791, 0.80416, 1.4079, 3.0177, 7.3112", \
                        "0.81584, 0.88469, 1.0256, 1.2848, 1.8865, 3.4950, 7.7887");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025553, 0.031640, 0.047593, 0.089972, 0.20281, 0.50404, 1.3083", \
                        "0.031701, 0.037847, 0.053889, 0.096337, 0.20924, 0.51045, 1.3148", \
                        "0.045896, 0.052119, 0.068276, 0.11082, 0.22378, 0.52500, 1.3294", \
                        "0.073271, 0.082498, 0.10156, 0.14410, 0.25704, 0.55829, 1.3626", \
                        "0.11877, 0.13387, 0.16462, 0.22060, 0.33403, 0.63507, 1.4393", \
                        "0.19572, 0.22057, 0.27083, 0.36100, 0.51137, 0.81262, 1.6162", \
                        "0.32342, 0.36624, 0.45089, 0.59879, 0.83978, 1.2244, 2.0257");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10633, 0.14747, 0.25671, 0.54829, 1.3266, 3.4052, 8.9554", \
                        "0.10646, 0.14730, 0.25659, 0.54831, 1.3267, 3.4052, 8.9554", \
                        "0.10638, 0.14749, 0.25676, 0.54823, 1.3266, 3.4052, 8.9555", \
                        "0.10623, 0.14718, 0.25674, 0.54826, 1.3267, 3.4052, 8.9554", \
                        "0.11141, 0.14881, 0.25667, 0.54826, 1.3267, 3.4052, 8.9554", \
                        "0.15859, 0.18703, 0.27273, 0.54828, 1.3267, 3.4052, 8.9555", \
                        "0.26444, 0.30347, 0.38783, 0.59973, 1.3268, 3.4053, 8.9555");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019404, 0.027112, 0.047832, 0.10309, 0.25071, 0.64489, 1.6975", \
                        "0.019398, 0.027129, 0.047824, 0.10309, 0.25069, 0.64493, 1.6975", \
                        "0.021166, 0.027959, 0.047824, 0.10310, 0.25069, 0.64489, 1.6974", \
                        "0.032639, 0.038585, 0.053844, 0.10365, 0.25071, 0.64490, 1.6976", \
                        "0.055851, 0.064483, 0.083282, 0.12192, 0.25226, 0.64489, 1.6976", \
                        "0.098756, 0.11186, 0.13933, 0.19229, 0.29562, 0.64684, 1.6975", \
                        "0.18305, 0.20283, 0.24415, 0.32217, 0.46048, 0.73681, 1.6985");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0057693, 0.0068669, 0.0097582, 0.017411, 0.037761, 0.088567, 0.18877", \
                        "0.0056849, 0.0067923, 0.0097139, 0.017366, 0.037760, 0.088578, 0.18883", \
                        "0.0055834, 0.0066909, 0.0096231, 0.017328, 0.037713, 0.088598, 0.18897", \
                        "0.0055216, 0.0066184, 0.0095255, 0.017236, 0.037666, 0.088641, 0.18926", \
                        "0.0054704, 0.0065600, 0.0094545, 0.017149, 0.037586, 0.088735, 0.18991", \
                        "0.0054403, 0.0065223, 0.0094021, 0.017076, 0.037498, 0.088969, 0.19139", \
                        "0.0054118, 0.0064951, 0.0093699, 0.017024, 0.037428, 0.089481, 0.19467");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.00052462, -0.0015749, -0.0044144, -0.012036, -0.032385, -0.086739, -0.23188", \
                        "-0.00054727, -0.0015845, -0.0044074, -0.012007, -0.032384, -0.086701, -0.23175", \
                        "-0.00061674, -0.0016374, -0.0044257, -0.012001, -0.032326, -0.086681, -0.23178", \
                        "-0.00074161, -0.0017418, -0.0044957, -0.012024, -0.032339, -0.086672, -0.23185", \
                        "-0.00089286, -0.0018961, -0.0046305, -0.012114, -0.032371, -0.086675, -0.23182", \
                        "-0.0010070, -0.0020317, -0.0047905, -0.012257, -0.032455, -0.086713, -0.23182", \
                        "-0.0010809, -0.0021232, -0.0049176, -0.012421, -0.032597, -0.086792, -0.23185");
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
                    values ("0.10807, 0.14072, 0.22632, 0.45257, 1.0548, 2.6619, 6.9529", \
                        "0.11242, 0.14535, 0.23157, 0.45853, 1.0612, 2.6685, 6.9596", \
                        "0.12642, 0.15926, 0.24575, 0.47349, 1.0770, 2.6847, 6.9760", \
                        "0.16346, 0.19597, 0.28207, 0.51004, 1.1145, 2.7230, 7.0147", \
                        "0.25271, 0.28483, 0.37036, 0.59768, 1.2023, 2.8119, 7.1043", \
                        "0.44629, 0.48825, 0.57791, 0.80416, 1.4079, 3.0177, 7.3112", \
                        "0.81584, 0.88469, 1.0256, 1.2848, 1.8865, 3.4950, 7.7887");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025553, 0.031640, 0.047593, 0.089972, 0.20281, 0.50404, 1.3083", \
                        "0.031701, 0.037847, 0.053889, 0.096337, 0.20924, 0.51045, 1.3148", \
                        "0.045896, 0.052119, 0.068276, 0.11082, 0.22378, 0.52500, 1.3294", \
                        "0.073271, 0.082498, 0.10156, 0.14410, 0.25704, 0.55829, 1.3626", \
                        "0.11877, 0.13387, 0.16462, 0.22060, 0.33403, 0.63507, 1.4393", \
                        "0.19572, 0.22057, 0.27083, 0.36100, 0.51137, 0.81262, 1.6162", \
                        "0.32342, 0.36624, 0.45089, 0.59879, 0.83978, 1.2244, 2.0257");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10633, 0.14747, 0.25671, 0.54829, 1.3266, 3.4052, 8.9554", \
                        "0.10646, 0.14730, 0.25659, 0.54831, 1.3267, 3.4052, 8.9554", \
                        "0.10638, 0.14749, 0.25676, 0.54823, 1.3266, 3.4052, 8.9555", \
                        "0.10623, 0.14718, 0.25674, 0.54826, 1.3267, 3.4052, 8.9554", \
                        "0.11141, 0.14881, 0.25667, 0.54826, 1.3267, 3.4052, 8.9554", \
                        "0.15859, 0.18703, 0.27273, 0.54828, 1.3267, 3.4052, 8.9555", \
                        "0.26444, 0.30347, 0.38783, 0.59973, 1.3268, 3.4053, 8.9555");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019404, 0.027112, 0.047832, 0.10309, 0.25071, 0.64489, 1.6975", \
                        "0.019398, 0.027129, 0.047824, 0.10309, 0.25069, 0.64493, 1.6975", \
                        "0.021166, 0.027959, 0.047824, 0.10310, 0.25069, 0.64489, 1.6974", \
                        "0.032639, 0.038585, 0.053844, 0.10365, 0.25071, 0.64490, 1.6976", \
                        "0.055851, 0.064483, 0.083282, 0.12192, 0.25226, 0.64489, 1.6976", \
                        "0.098756, 0.11186, 0.13933, 0.19229, 0.29562, 0.64684, 1.6975", \
                        "0.18305, 0.20283, 0.24415, 0.32217, 0.46048, 0.73681, 1.6985");
                }
            }
        }
    }
}
