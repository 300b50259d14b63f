/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__ss_n40C_1v60") {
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
    cell ("gatelabs__isohi_1") {
        area : 12.512;
        cell_leakage_power : 0.0068419;
        leakage_power () {
            value : 0.0081467;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0055866;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0080479;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0055865;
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
            capacitance : 0.0018441;
            rise_capacitance : 0.0018403;
            fall_capacitance : 0.0018479;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0017300;
            rise_capacitance : 0.0017286;
            fall_capacitance : 0.0017314;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.063578;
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
                    values ("0.10583, 0.12114, 0.16053, 0.26310, 0.53401, 1.2554, 3.1807", \
                        "0.11185, 0.12716, 0.16658, 0.26919, 0.54011, 1.2615, 3.1868", \
                        "0.12594, 0.14123, 0.18066, 0.28330, 0.55427, 1.2757, 3.2010", \
                        "0.15895, 0.17410, 0.21340, 0.31609, 0.58733, 1.3089, 3.2343", \
                        "0.22886, 0.24407, 0.28322, 0.38591, 0.65739, 1.3793, 3.3048", \
                        "0.34977, 0.36527, 0.40463, 0.50762, 0.77916, 1.5013, 3.4269", \
                        "0.55758, 0.57413, 0.61412, 0.71683, 0.98863, 1.7111, 3.6368");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26663, 0.27921, 0.30592, 0.36086, 0.48179, 0.78438, 1.5887", \
                        "0.27247, 0.28506, 0.31175, 0.36672, 0.48766, 0.79026, 1.5946", \
                        "0.28809, 0.30064, 0.32734, 0.38231, 0.50327, 0.80586, 1.6102", \
                        "0.32748, 0.34003, 0.36667, 0.42165, 0.54261, 0.84519, 1.6495", \
                        "0.41670, 0.42921, 0.45586, 0.51078, 0.63175, 0.93442, 1.7387", \
                        "0.61749, 0.62998, 0.65661, 0.71161, 0.83276, 1.1355, 1.9398", \
                        "1.0469, 1.0608, 1.0898, 1.1482, 1.2723, 1.5755, 2.3798");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043169, 0.062092, 0.11336, 0.25081, 0.61808, 1.5986, 4.2173", \
                        "0.043167, 0.062089, 0.11337, 0.25081, 0.61801, 1.5987, 4.2174", \
                        "0.043061, 0.062083, 0.11338, 0.25089, 0.61807, 1.5986, 4.2173", \
                        "0.043128, 0.062099, 0.11327, 0.25085, 0.61799, 1.5987, 4.2173", \
                        "0.043974, 0.062687, 0.11351, 0.25077, 0.61803, 1.5986, 4.2174", \
                        "0.046633, 0.064728, 0.11497, 0.25177, 0.61837, 1.5987, 4.2174", \
                        "0.053830, 0.070311, 0.11793, 0.25292, 0.62004, 1.5994, 4.2173");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041915, 0.050996, 0.072628, 0.12480, 0.26250, 0.64857, 1.6999", \
                        "0.041967, 0.051018, 0.072630, 0.12482, 0.26250, 0.64856, 1.6999", \
                        "0.041944, 0.051042, 0.072635, 0.12478, 0.26252, 0.64858, 1.6999", \
                        "0.041944, 0.051002, 0.072641, 0.12480, 0.26252, 0.64855, 1.6999", \
                        "0.042050, 0.051005, 0.072648, 0.12484, 0.26253, 0.64858, 1.6998", \
                        "0.042202, 0.051244, 0.072865, 0.12493, 0.26252, 0.64851, 1.6998", \
                        "0.049333, 0.058658, 0.080338, 0.13195, 0.26683, 0.64933, 1.6999");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0061697, 0.0073043, 0.010248, 0.017941, 0.038363, 0.092743, 0.23773", \
                        "0.0061299, 0.0072575, 0.010203, 0.017893, 0.038322, 0.092711, 0.23769", \
                        "0.0060724, 0.0071987, 0.010131, 0.017859, 0.038276, 0.092657, 0.23763", \
                        "0.0059566, 0.0070742, 0.010006, 0.017723, 0.038171, 0.092574, 0.23755", \
                        "0.0058028, 0.0069098, 0.0098333, 0.017553, 0.038013, 0.092446, 0.23745", \
                        "0.0056465, 0.0067472, 0.0096585, 0.017368, 0.037837, 0.092290, 0.23734", \
                        "0.0055223, 0.0066186, 0.0095219, 0.017218, 0.037670, 0.092143, 0.23727");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098597, 0.0088508, 0.0061345, -0.0013651, -0.021682, -0.075983, -0.22116", \
                        "0.0097782, 0.0087768, 0.0060442, -0.0014547, -0.021746, -0.076087, -0.22123", \
                        "0.0096733, 0.0086776, 0.0059444, -0.0015479, -0.021845, -0.076164, -0.22129", \
                        "0.0095850, 0.0085824, 0.0058505, -0.0016464, -0.021936, -0.076273, -0.22140", \
                        "0.0095209, 0.0085168, 0.0057749, -0.0017262, -0.022008, -0.076344, -0.22146", \
                        "0.0094470, 0.0084337, 0.0056811, -0.0018125, -0.022071, -0.076390, -0.22153", \
                        "0.0093689, 0.0083473, 0.0055777, -0.0019190, -0.022153, -0.076441, -0.22157");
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
                    values ("0.10583, 0.12114, 0.16053, 0.26310, 0.53401, 1.2554, 3.1807", \
                        "0.11185, 0.12716, 0.16658, 0.26919, 0.54011, 1.2615, 3.1868", \
                        "0.12594, 0.14123, 0.18066, 0.28330, 0.55427, 1.2757, 3.2010", \
                        "0.15895, 0.17410, 0.21340, 0.31609, 0.58733, 1.3089, 3.2343", \
                        "0.22886, 0.24407, 0.28322, 0.38591, 0.65739, 1.3793, 3.3048", \
                        "0.34977, 0.36527, 0.40463, 0.50762, 0.77916, 1.5013, 3.4269", \
                        "0.55758, 0.57413, 0.61412, 0.71683, 0.98863, 1.7111, 3.6368");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26663, 0.27921, 0.30592, 0.36086, 0.48179, 0.78438, 1.5887", \
                        "0.27247, 0.28506, 0.31175, 0.36672, 0.48766, 0.79026, 1.5946", \
                        "0.28809, 0.30064, 0.32734, 0.38231, 0.50327, 0.80586, 1.6102", \
                        "0.32748, 0.34003, 0.36667, 0.42165, 0.54261, 0.84519, 1.6495", \
                        "0.41670, 0.42921, 0.45586, 0.51078, 0.63175, 0.93442, 1.7387", \
                        "0.61749, 0.62998, 0.65661, 0.71161, 0.83276, 1.1355, 1.9398", \
                        "1.0469, 1.0608, 1.0898, 1.1482, 1.2723, 1.5755, 2.3798");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043169, 0.062092, 0.11336, 0.25081, 0.61808, 1.5986, 4.2173", \
                        "0.043167, 0.062089, 0.11337, 0.25081, 0.61801, 1.5987, 4.2174", \
                        "0.043061, 0.062083, 0.11338, 0.25089, 0.61807, 1.5986, 4.2173", \
                        "0.043128, 0.062099, 0.11327, 0.25085, 0.61799, 1.5987, 4.2173", \
                        "0.043974, 0.062687, 0.11351, 0.25077, 0.61803, 1.5986, 4.2174", \
                        "0.046633, 0.064728, 0.11497, 0.25177, 0.61837, 1.5987, 4.2174", \
                        "0.053830, 0.070311, 0.11793, 0.25292, 0.62004, 1.5994, 4.2173");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041915, 0.050996, 0.072628, 0.12480, 0.26250, 0.64857, 1.6999", \
                        "0.041967, 0.051018, 0.072630, 0.12482, 0.26250, 0.64856, 1.6999", \
                        "0.041944, 0.051042, 0.072635, 0.12478, 0.26252, 0.64858, 1.6999", \
                        "0.041944, 0.051002, 0.072641, 0.12480, 0.26252, 0.64855, 1.6999", \
                        "0.042050, 0.051005, 0.072648, 0.12484, 0.26253, 0.64858, 1.6998", \
                        "0.042202, 0.051244, 0.072865, 0.12493, 0.26252, 0.64851, 1.6998", \
                        "0.049333, 0.058658, 0.080338, 0.13195, 0.26683, 0.64933, 1.6999");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097394, 0.11270, 0.15200, 0.25412, 0.52452, 1.2455, 3.1705", \
                        "0.10359, 0.11891, 0.15825, 0.26045, 0.53085, 1.2518, 3.1767", \
                        "0.11777, 0.13299, 0.17227, 0.27459, 0.54517, 1.2662, 3.1911", \
                        "0.15055, 0.16560, 0.20480, 0.30728, 0.57829, 1.2994, 3.2244", \
                        "0.21661, 0.23178, 0.27090, 0.37342, 0.64463, 1.3662, 3.2913", \
                        "0.33019, 0.34570, 0.38497, 0.48764, 0.75900, 1.4808, 3.4062", \
                        "0.52560, 0.54241, 0.58252, 0.68494, 0.95632, 1.6784, 3.6039");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23817, 0.25074, 0.27740, 0.33230, 0.45327, 0.75596, 1.5603", \
                        "0.24288, 0.25542, 0.28211, 0.33703, 0.45800, 0.76066, 1.5650", \
                        "0.25672, 0.26925, 0.29592, 0.35084, 0.47180, 0.77448, 1.5788", \
                        "0.29324, 0.30579, 0.33238, 0.38733, 0.50832, 0.81096, 1.6153", \
                        "0.38188, 0.39437, 0.42094, 0.47585, 0.59687, 0.89962, 1.7040", \
                        "0.58976, 0.60224, 0.62880, 0.68380, 0.80496, 1.1077, 1.9120", \
                        "1.0252, 1.0401, 1.0701, 1.1287, 1.2531, 1.5566, 2.3605");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042515, 0.061534, 0.11279, 0.25030, 0.61743, 1.5982, 4.2169", \
                        "0.042556, 0.061565, 0.11277, 0.25029, 0.61750, 1.5981, 4.2169", \
                        "0.042587, 0.061553, 0.11278, 0.25019, 0.61753, 1.5982, 4.2168", \
                        "0.042645, 0.061527, 0.11277, 0.25022, 0.61757, 1.5982, 4.2169", \
                        "0.043878, 0.062499, 0.11321, 0.25022, 0.61757, 1.5981, 4.2168", \
                        "0.047104, 0.064880, 0.11471, 0.25147, 0.61789, 1.5981, 4.2168", \
                        "0.055828, 0.071887, 0.11843, 0.25262, 0.61924, 1.5990, 4.2170");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041967, 0.050983, 0.072653, 0.12484, 0.26254, 0.64858, 1.6997", \
                        "0.041965, 0.051051, 0.072601, 0.12483, 0.26248, 0.64853, 1.6999", \
                        "0.041967, 0.051022, 0.072655, 0.12485, 0.26250, 0.64858, 1.6998", \
                        "0.041963, 0.051053, 0.072643, 0.12482, 0.26252, 0.64853, 1.6998", \
                        "0.042002, 0.051126, 0.072750, 0.12489, 0.26249, 0.64854, 1.6999", \
                        "0.042466, 0.051472, 0.073111, 0.12511, 0.26254, 0.64852, 1.6998", \
                        "0.055868, 0.064729, 0.084338, 0.13385, 0.26828, 0.64989, 1.6998");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0053849, 0.0065229, 0.0094687, 0.017158, 0.037544, 0.091913, 0.23686", \
                        "0.0053791, 0.0065166, 0.0094622, 0.017163, 0.037550, 0.091919, 0.23686", \
                        "0.0053284, 0.0064546, 0.0093968, 0.017094, 0.037507, 0.091876, 0.23679", \
                        "0.0051836, 0.0062974, 0.0092343, 0.016958, 0.037394, 0.091767, 0.23673", \
                        "0.0049815, 0.0060883, 0.0090136, 0.016736, 0.037200, 0.091609, 0.23658", \
                        "0.0047976, 0.0058985, 0.0088108, 0.016522, 0.036987, 0.091425, 0.23645", \
                        "0.0046687, 0.0057654, 0.0086639, 0.016362, 0.036813, 0.091273, 0.23638");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0086397, 0.0076358, 0.0048974, -0.0025968, -0.022898, -0.077235, -0.22237", \
                        "0.0085714, 0.0075704, 0.0048314, -0.0026747, -0.022965, -0.077299, -0.22243", \
                        "0.0084801, 0.0074859, 0.0047350, -0.0027514, -0.023065, -0.077430, -0.22248", \
                        "0.0083984, 0.0073974, 0.0046501, -0.0028521, -0.023144, -0.077470, -0.22259", \
                        "0.0083252, 0.0073162, 0.0045613, -0.0029413, -0.023214, -0.077536, -0.22269", \
                        "0.0082367, 0.0072173, 0.0044499, -0.0030527, -0.023302, -0.077597, -0.22272", \
                        "0.0081540, 0.0071270, 0.0043473, -0.0031648, -0.023396, -0.077663, -0.22277");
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
                    values ("0.097394, 0.11270, 0.15200, 0.25412, 0.52452, 1.2455, 3.1705", \
                        "0.10359, 0.11891, 0.15825, 0.26045, 0.53085, 1.2518, 3.1767", \
                        "0.11777, 0.13299, 0.17227, 0.27459, 0.54517, 1.2662, 3.1911", \
                        "0.15055, 0.16560, 0.20480, 0.30728, 0.57829, 1.2994, 3.2244", \
                        "0.21661, 0.23178, 0.27090, 0.37342, 0.64463, 1.3662, 3.2913", \
                        "0.33019, 0.34570, 0.38497, 0.48764, 0.75900, 1.4808, 3.4062", \
                        "0.52560, 0.54241, 0.58252, 0.68494, 0.95632, 1.6784, 3.6039");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23817, 0.25074, 0.27740, 0.33230, 0.45327, 0.75596, 1.5603", \
                        "0.24288, 0.25542, 0.28211, 0.33703, 0.45800, 0.76066, 1.5650", \
                        "0.25672, 0.26925, 0.29592, 0.35084, 0.47180, 0.77448, 1.5788", \
                        "0.29324, 0.30579, 0.33238, 0.38733, 0.50832, 0.81096, 1.6153", \
                        "0.38188, 0.39437, 0.42094, 0.47585, 0.59687, 0.89962, 1.7040", \
                        "0.58976, 0.60224, 0.62880, 0.68380, 0.80496, 1.1077, 1.9120", \
                        "1.0252, 1.0401, 1.0701, 1.1287, 1.2531, 1.5566, 2.3605");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042515, 0.061534, 0.11279, 0.25030, 0.61743, 1.5982, 4.2169", \
                        "0.042556, 0.061565, 0.11277, 0.25029, 0.61750, 1.5981, 4.2169", \
                        "0.042587, 0.061553, 0.11278, 0.25019, 0.61753, 1.5982, 4.2168", \
                        "0.042645, 0.061527, 0.11277, 0.25022, 0.61757, 1.5982, 4.2169", \
                        "0.043878, 0.062499, 0.11321, 0.25022, 0.61757, 1.5981, 4.2168", \
                        "0.047104, 0.064880, 0.11471, 0.25147, 0.61789, 1.5981, 4.2168", \
                        "0.055828, 0.071887, 0.11843, 0.25262, 0.61924, 1.5990, 4.2170");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041967, 0.050983, 0.072653, 0.12484, 0.26254, 0.64858, 1.6997", \
                        "0.041965, 0.051051, 0.072601, 0.12483, 0.26248, 0.64853, 1.6999", \
                        "0.041967, 0.051022, 0.072655, 0.12485, 0.26250, 0.64858, 1.6998", \
                        "0.041963, 0.051053, 0.072643, 0.12482, 0.26252, 0.64853, 1.6998", \
                        "0.042002, 0.051126, 0.072750, 0.12489, 0.26249, 0.64854, 1.6999", \
                        "0.042466, 0.051472, 0.073111, 0.12511, 0.26254, 0.64852, 1.6998", \
                        "0.055868, 0.064729, 0.084338, 0.13385, 0.26828, 0.64989, 1.6998");
                }
            }
        }
    }
}
