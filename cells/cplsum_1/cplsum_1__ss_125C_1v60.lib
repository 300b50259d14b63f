/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ss_125C_1v60") {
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.12736;
        leakage_power () {
            value : 0.13874;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.17779;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.098373;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.094552;
            when : "CIN&H";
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
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0087065;
            rise_capacitance : 0.0055731;
            fall_capacitance : 0.011840;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0011341;
            rise_capacitance : 0.0011343;
            fall_capacitance : 0.0011338;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0011064;
            rise_capacitance : 0.0011069;
            fall_capacitance : 0.0011060;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.037570;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.38474, 0.41618, 0.49700, 0.70381, 1.2486, 2.7112, 6.6298", \
                        "0.38958, 0.42107, 0.50204, 0.70920, 1.2542, 2.7166, 6.6350", \
                        "0.40090, 0.43244, 0.51367, 0.72154, 1.2671, 2.7291, 6.6470", \
                        "0.42458, 0.45609, 0.53746, 0.74645, 1.2936, 2.7555, 6.6726", \
                        "0.47931, 0.51081, 0.59262, 0.80379, 1.3546, 2.8181, 6.7343", \
                        "0.63224, 0.66410, 0.74667, 0.95946, 1.5136, 2.9800, 6.8956", \
                        "1.0288, 1.0634, 1.1463, 1.3261, 1.8901, 3.3634, 7.2802");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.39606, 0.42734, 0.50564, 0.69340, 1.1268, 2.1048, 4.2998", \
                        "0.40147, 0.43281, 0.51109, 0.69887, 1.1322, 2.1102, 4.3053", \
                        "0.41501, 0.44635, 0.52478, 0.71250, 1.1455, 2.1234, 4.3183", \
                        "0.44702, 0.47853, 0.55724, 0.74501, 1.1779, 2.1555, 4.3501", \
                        "0.52023, 0.55206, 0.63133, 0.81984, 1.2527, 2.2299, 4.4242", \
                        "0.65829, 0.69052, 0.77056, 0.96049, 1.3945, 2.3716, 4.5659", \
                        "0.88755, 0.92005, 1.0007, 1.1915, 1.6269, 2.6048, 4.7997");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18404, 0.21274, 0.28914, 0.49476, 1.0471, 2.5245, 6.4718", \
                        "0.18397, 0.21273, 0.28910, 0.49490, 1.0471, 2.5244, 6.4718", \
                        "0.18409, 0.21280, 0.28895, 0.49487, 1.0471, 2.5245, 6.4717", \
                        "0.18390, 0.21265, 0.28922, 0.49489, 1.0470, 2.5246, 6.4717", \
                        "0.18422, 0.21264, 0.28933, 0.49483, 1.0472, 2.5245, 6.4718", \
                        "0.18540, 0.21332, 0.28944, 0.49512, 1.0471, 2.5245, 6.4719", \
                        "0.21934, 0.24593, 0.30830, 0.49780, 1.0474, 2.5247, 6.4718");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23568, 0.26241, 0.32876, 0.48408, 0.83122, 1.5956, 3.3145", \
                        "0.23565, 0.26236, 0.32862, 0.48406, 0.83125, 1.5956, 3.3141", \
                        "0.23544, 0.26220, 0.32850, 0.48392, 0.83117, 1.5955, 3.3144", \
                        "0.23539, 0.26201, 0.32826, 0.48383, 0.83105, 1.5954, 3.3145", \
                        "0.23679, 0.26236, 0.32827, 0.48363, 0.83093, 1.5953, 3.3145", \
                        "0.26524, 0.29095, 0.35595, 0.50557, 0.84128, 1.6007, 3.3178", \
                        "0.31264, 0.33699, 0.39886, 0.55229, 0.89609, 1.6350, 3.3350");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028617, 0.030698, 0.036077, 0.050667, 0.092124, 0.20176, 0.47897", \
                        "0.028449, 0.030513, 0.035870, 0.050659, 0.092135, 0.20176, 0.47899", \
                        "0.028452, 0.030480, 0.035781, 0.050669, 0.092189, 0.20181, 0.47908", \
                        "0.029291, 0.031280, 0.036509, 0.050796, 0.092461, 0.20213, 0.47955", \
                        "0.032784, 0.034748, 0.039959, 0.053588, 0.094191, 0.20413, 0.48196", \
                        "0.041768, 0.043907, 0.049388, 0.063329, 0.10115, 0.21161, 0.49038", \
                        "0.060082, 0.062755, 0.069448, 0.085454, 0.12339, 0.23084, 0.51181");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018585, 0.017503, 0.014613, 0.0069240, -0.013487, -0.067853, -0.21296", \
                        "0.018519, 0.017437, 0.014547, 0.0068592, -0.013554, -0.067922, -0.21303", \
                        "0.018448, 0.017369, 0.014488, 0.0067999, -0.013619, -0.067990, -0.21310", \
                        "0.018379, 0.017309, 0.014442, 0.0067672, -0.013657, -0.068040, -0.21316", \
                        "0.018344, 0.017282, 0.014427, 0.0067763, -0.013642, -0.068026, -0.21315", \
                        "0.018436, 0.017378, 0.014541, 0.0069291, -0.013452, -0.067858, -0.21299", \
                        "0.018968, 0.017903, 0.015069, 0.0074733, -0.012870, -0.067254, -0.21243");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!H";
                sdf_cond : "H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.38474, 0.41618, 0.49700, 0.70381, 1.2486, 2.7112, 6.6298", \
                        "0.38958, 0.42107, 0.50204, 0.70920, 1.2542, 2.7166, 6.6350", \
                        "0.40090, 0.43244, 0.51367, 0.72154, 1.2671, 2.7291, 6.6470", \
                        "0.42458, 0.45609, 0.53746, 0.74645, 1.2936, 2.7555, 6.6726", \
                        "0.47931, 0.51081, 0.59262, 0.80379, 1.3546, 2.8181, 6.7343", \
                        "0.63224, 0.66410, 0.74667, 0.95946, 1.5136, 2.9800, 6.8956", \
                        "0.97603, 1.0113, 1.1008, 1.3248, 1.8901, 3.3634, 7.2802");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.39606, 0.42734, 0.50564, 0.69340, 1.1268, 2.1048, 4.2998", \
                        "0.40147, 0.43281, 0.51109, 0.69887, 1.1322, 2.1102, 4.3053", \
                        "0.41501, 0.44635, 0.52478, 0.71250, 1.1455, 2.1234, 4.3183", \
                        "0.44702, 0.47853, 0.55724, 0.74501, 1.1779, 2.1555, 4.3501", \
                        "0.52023, 0.55206, 0.63133, 0.81984, 1.2527, 2.2299, 4.4242", \
                        "0.65829, 0.69052, 0.77056, 0.96049, 1.3945, 2.3716, 4.5659", \
                        "0.88755, 0.92005, 1.0007, 1.1915, 1.6269, 2.6048, 4.7997");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18404, 0.21274, 0.28914, 0.49476, 1.0471, 2.5245, 6.4718", \
                        "0.18397, 0.21273, 0.28910, 0.49490, 1.0471, 2.5244, 6.4718", \
                        "0.18409, 0.21280, 0.28895, 0.49487, 1.0471, 2.5245, 6.4717", \
                        "0.18390, 0.21265, 0.28922, 0.49489, 1.0470, 2.5246, 6.4717", \
                        "0.18422, 0.21264, 0.28933, 0.49483, 1.0472, 2.5245, 6.4718", \
                        "0.18540, 0.21332, 0.28944, 0.49512, 1.0471, 2.5245, 6.4719", \
                        "0.19272, 0.22063, 0.29523, 0.49780, 1.0474, 2.5247, 6.4718");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23568, 0.26241, 0.32876, 0.48408, 0.83122, 1.5956, 3.3145", \
                        "0.23565, 0.26236, 0.32862, 0.48406, 0.83125, 1.5956, 3.3141", \
                        "0.23544, 0.26220, 0.32850, 0.48392, 0.83117, 1.5955, 3.3144", \
                        "0.23539, 0.26201, 0.32826, 0.48383, 0.83105, 1.5954, 3.3145", \
                        "0.23548, 0.26213, 0.32827, 0.48363, 0.83093, 1.5953, 3.3145", \
                        "0.23679, 0.26351, 0.32933, 0.48423, 0.83118, 1.5955, 3.3145", \
                        "0.23986, 0.26610, 0.33146, 0.48526, 0.83165, 1.5958, 3.3149");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "H";
                sdf_cond : "H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21745, 0.24142, 0.30397, 0.46577, 0.88805, 2.0065, 4.9879", \
                        "0.22265, 0.24646, 0.30883, 0.47063, 0.89331, 2.0122, 4.9938", \
                        "0.23611, 0.25967, 0.32156, 0.48316, 0.90637, 2.0260, 5.0082", \
                        "0.27100, 0.29423, 0.35552, 0.51653, 0.94020, 2.0612, 5.0443", \
                        "0.36050, 0.38351, 0.44433, 0.60480, 1.0283, 2.1503, 5.1349", \
                        "0.57513, 0.59881, 0.66067, 0.82205, 1.2461, 2.3688, 5.3551", \
                        "1.0288, 1.0634, 1.1463, 1.3261, 1.7583, 2.8852, 5.8738");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.32468, 0.35693, 0.43667, 0.62523, 1.0570, 2.0317, 4.2226", \
                        "0.32194, 0.35412, 0.43372, 0.62214, 1.0538, 2.0285, 4.2192", \
                        "0.31837, 0.35049, 0.43004, 0.61846, 1.0502, 2.0247, 4.2155", \
                        "0.31642, 0.34857, 0.42843, 0.61757, 1.0500, 2.0252, 4.2163", \
                        "0.31899, 0.35147, 0.43237, 0.62349, 1.0589, 2.0368, 4.2303", \
                        "0.31506, 0.35085, 0.43887, 0.63969, 1.0831, 2.0686, 4.2687", \
                        "0.28915, 0.32847, 0.42460, 0.64569, 1.1252, 2.1380, 4.3578");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15663, 0.18426, 0.25792, 0.45562, 0.98418, 2.3962, 6.1670", \
                        "0.15687, 0.18419, 0.25800, 0.45563, 0.98417, 2.3962, 6.1670", \
                        "0.15670, 0.18410, 0.25786, 0.45552, 0.98414, 2.3961, 6.1669", \
                        "0.15683, 0.18438, 0.25801, 0.45559, 0.98410, 2.3962, 6.1670", \
                        "0.15673, 0.18410, 0.25812, 0.45571, 0.98420, 2.3962, 6.1669", \
                        "0.16447, 0.18948, 0.25883, 0.45564, 0.98416, 2.3962, 6.1670", \
                        "0.21934, 0.24593, 0.30830, 0.47593, 0.98432, 2.3963, 6.1671");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22937, 0.25603, 0.32239, 0.47824, 0.82629, 1.5917, 3.3116", \
                        "0.22914, 0.25583, 0.32222, 0.47806, 0.82619, 1.5916, 3.3115", \
                        "0.22878, 0.25547, 0.32197, 0.47787, 0.82603, 1.5915, 3.3115", \
                        "0.22891, 0.25573, 0.32226, 0.47819, 0.82631, 1.5916, 3.3116", \
                        "0.23679, 0.26236, 0.32673, 0.48174, 0.82881, 1.5934, 3.3126", \
                        "0.26524, 0.29095, 0.35595, 0.50557, 0.84128, 1.6007, 3.3178", \
                        "0.31264, 0.33699, 0.39886, 0.55229, 0.89609, 1.6350, 3.3350");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.35222, 0.38462, 0.46839, 0.68298, 1.2399, 2.7125, 6.6366", \
                        "0.35712, 0.38953, 0.47336, 0.68793, 1.2448, 2.7172, 6.6414", \
                        "0.36945, 0.40173, 0.48546, 0.70001, 1.2569, 2.7293, 6.6533", \
                        "0.40167, 0.43369, 0.51672, 0.73081, 1.2878, 2.7604, 6.6845", \
                        "0.48843, 0.51991, 0.60189, 0.81446, 1.3708, 2.8434, 6.7674", \
                        "0.70468, 0.73603, 0.81762, 1.0289, 1.5824, 3.0522, 6.9742", \
                        "1.1865, 1.2202, 1.3063, 1.5235, 2.0800, 3.5461, 7.4608");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.33105, 0.36318, 0.44302, 0.63240, 1.0659, 2.0429, 4.2363", \
                        "0.33613, 0.36826, 0.44811, 0.63755, 1.0712, 2.0482, 4.2415", \
                        "0.34948, 0.38169, 0.46161, 0.65119, 1.0850, 2.0620, 4.2552", \
                        "0.38713, 0.41938, 0.49956, 0.68947, 1.1235, 2.1008, 4.2941", \
                        "0.49047, 0.52274, 0.60318, 0.79370, 1.2286, 2.2063, 4.3995", \
                        "0.74600, 0.77824, 0.85879, 1.0500, 1.4865, 2.4658, 4.6601", \
                        "1.3371, 1.3701, 1.4515, 1.6445, 2.0837, 3.0672, 5.2662");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18417, 0.21258, 0.28909, 0.49485, 1.0471, 2.5245, 6.4717", \
                        "0.18401, 0.21275, 0.28926, 0.49487, 1.0471, 2.5246, 6.4718", \
                        "0.18410, 0.21240, 0.28903, 0.49485, 1.0471, 2.5245, 6.4718", \
                        "0.18389, 0.21260, 0.28922, 0.49492, 1.0471, 2.5245, 6.4718", \
                        "0.18441, 0.21296, 0.28916, 0.49497, 1.0470, 2.5244, 6.4718", \
                        "0.18462, 0.21333, 0.28943, 0.49487, 1.0471, 2.5247, 6.4719", \
                        "0.18856, 0.21648, 0.29206, 0.49542, 1.0472, 2.5248, 6.4719");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23286, 0.25953, 0.32578, 0.48132, 0.82889, 1.5938, 3.3131", \
                        "0.23288, 0.25953, 0.32573, 0.48133, 0.82888, 1.5937, 3.3131", \
                        "0.23293, 0.25958, 0.32581, 0.48132, 0.82890, 1.5937, 3.3132", \
                        "0.23300, 0.25965, 0.32584, 0.48139, 0.82888, 1.5937, 3.3131", \
                        "0.23345, 0.26012, 0.32632, 0.48170, 0.82901, 1.5938, 3.3130", \
                        "0.23636, 0.26292, 0.32870, 0.48364, 0.83039, 1.5946, 3.3138", \
                        "0.26642, 0.28808, 0.34586, 0.49415, 0.83706, 1.5990, 3.3169");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027013, 0.029493, 0.035914, 0.052360, 0.094939, 0.20549, 0.48314", \
                        "0.027049, 0.029529, 0.035954, 0.052399, 0.094973, 0.20553, 0.48322", \
                        "0.027224, 0.029698, 0.036114, 0.052556, 0.095131, 0.20570, 0.48348", \
                        "0.028067, 0.030506, 0.036863, 0.053268, 0.095869, 0.20650, 0.48447", \
                        "0.031340, 0.033732, 0.039988, 0.056258, 0.098818, 0.20956, 0.48788", \
                        "0.040854, 0.043239, 0.049462, 0.065619, 0.10792, 0.21859, 0.49744", \
                        "0.062294, 0.064840, 0.071379, 0.088014, 0.13058, 0.24121, 0.52083");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010132, 0.0090974, 0.0063100, -0.0012308, -0.021504, -0.075780, -0.22084", \
                        "0.010103, 0.0090694, 0.0062823, -0.0012571, -0.021529, -0.075803, -0.22087", \
                        "0.010059, 0.0090292, 0.0062416, -0.0012928, -0.021559, -0.075831, -0.22089", \
                        "0.010034, 0.0090005, 0.0062166, -0.0013086, -0.021561, -0.075824, -0.22088", \
                        "0.010146, 0.0091093, 0.0063165, -0.0012011, -0.021435, -0.075674, -0.22072", \
                        "0.010743, 0.0096894, 0.0068670, -0.00068281, -0.020925, -0.075163, -0.22018", \
                        "0.012581, 0.011491, 0.0086001, 0.00093948, -0.019415, -0.073716, -0.21877");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN";
                sdf_cond : "CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20990, 0.23312, 0.29400, 0.45319, 0.87310, 1.9902, 4.9710", \
                        "0.21484, 0.23803, 0.29891, 0.45816, 0.87823, 1.9955, 4.9764", \
                        "0.22687, 0.25001, 0.31081, 0.47033, 0.89087, 2.0085, 4.9896", \
                        "0.25770, 0.28071, 0.34148, 0.50126, 0.92261, 2.0411, 5.0226", \
                        "0.32903, 0.35197, 0.41255, 0.57227, 0.99418, 2.1136, 5.0959", \
                        "0.47518, 0.49909, 0.56137, 0.72316, 1.1470, 2.2683, 5.2521", \
                        "0.76737, 0.79366, 0.86152, 1.0344, 1.4739, 2.6073, 5.5979");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.33105, 0.36318, 0.44302, 0.63240, 1.0659, 2.0429, 4.2363", \
                        "0.33613, 0.36826, 0.44811, 0.63755, 1.0712, 2.0482, 4.2415", \
                        "0.34948, 0.38169, 0.46161, 0.65119, 1.0850, 2.0620, 4.2552", \
                        "0.38713, 0.41938, 0.49956, 0.68947, 1.1235, 2.1008, 4.2941", \
                        "0.49047, 0.52274, 0.60318, 0.79370, 1.2286, 2.2063, 4.3995", \
                        "0.74600, 0.77824, 0.85879, 1.0500, 1.4865, 2.4658, 4.6601", \
                        "1.3371, 1.3701, 1.4515, 1.6445, 2.0837, 3.0672, 5.2662");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15662, 0.18413, 0.25795, 0.45563, 0.98412, 2.3962, 6.1670", \
                        "0.15661, 0.18407, 0.25796, 0.45563, 0.98417, 2.3961, 6.1670", \
                        "0.15661, 0.18416, 0.25788, 0.45554, 0.98415, 2.3961, 6.1670", \
                        "0.15666, 0.18402, 0.25797, 0.45564, 0.98418, 2.3961, 6.1669", \
                        "0.15677, 0.18432, 0.25801, 0.45559, 0.98421, 2.3962, 6.1669", \
                        "0.16025, 0.18725, 0.26021, 0.45622, 0.98418, 2.3962, 6.1670", \
                        "0.16548, 0.19238, 0.26622, 0.46258, 0.98712, 2.3962, 6.1671");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23286, 0.25953, 0.32578, 0.48132, 0.82889, 1.5938, 3.3131", \
                        "0.23288, 0.25953, 0.32573, 0.48133, 0.82888, 1.5937, 3.3131", \
                        "0.23293, 0.25958, 0.32581, 0.48132, 0.82890, 1.5937, 3.3132", \
                        "0.23300, 0.25965, 0.32584, 0.48139, 0.82888, 1.5937, 3.3131", \
                        "0.23345, 0.26012, 0.32632, 0.48170, 0.82901, 1.5938, 3.3130", \
                        "0.23636, 0.26292, 0.32870, 0.48364, 0.83039, 1.5946, 3.3138", \
                        "0.26635, 0.28808, 0.34586, 0.49415, 0.83706, 1.5990, 3.3169");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "CIN";
                sdf_cond : "CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.35222, 0.38462, 0.46839, 0.68298, 1.2399, 2.7125, 6.6366", \
                        "0.35712, 0.38953, 0.47336, 0.68793, 1.2448, 2.7172, 6.6414", \
                        "0.36945, 0.40173, 0.48546, 0.70001, 1.2569, 2.7293, 6.6533", \
                        "0.40167, 0.43369, 0.51672, 0.73081, 1.2878, 2.7604, 6.6845", \
                        "0.48843, 0.51991, 0.60189, 0.81446, 1.3708, 2.8434, 6.7674", \
                        "0.70468, 0.73603, 0.81762, 1.0289, 1.5824, 3.0522, 6.9742", \
                        "1.1865, 1.2202, 1.3063, 1.5235, 2.0800, 3.5461, 7.4608");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.31877, 0.35043, 0.42950, 0.61793, 1.0507, 2.0271, 4.2201", \
                        "0.32439, 0.35603, 0.43510, 0.62345, 1.0563, 2.0326, 4.2254", \
                        "0.33910, 0.37082, 0.44988, 0.63832, 1.0712, 2.0475, 4.2400", \
                        "0.37964, 0.41151, 0.49088, 0.67973, 1.1127, 2.0889, 4.2815", \
                        "0.48577, 0.51794, 0.59792, 0.78768, 1.2213, 2.1980, 4.3908", \
                        "0.74267, 0.77482, 0.85520, 1.0461, 1.4818, 2.4604, 4.6541", \
                        "1.3343, 1.3673, 1.4486, 1.6415, 2.0806, 3.0636, 5.2620");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18417, 0.21258, 0.28909, 0.49485, 1.0471, 2.5245, 6.4717", \
                        "0.18401, 0.21275, 0.28926, 0.49487, 1.0471, 2.5246, 6.4718", \
                        "0.18410, 0.21240, 0.28903, 0.49485, 1.0471, 2.5245, 6.4718", \
                        "0.18389, 0.21260, 0.28922, 0.49492, 1.0471, 2.5245, 6.4718", \
                        "0.18441, 0.21296, 0.28916, 0.49497, 1.0470, 2.5244, 6.4718", \
                        "0.18462, 0.21333, 0.28943, 0.49487, 1.0471, 2.5247, 6.4719", \
                        "0.18856, 0.21648, 0.29206, 0.49542, 1.0472, 2.5248, 6.4719");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23155, 0.25824, 0.32468, 0.48039, 0.82810, 1.5931, 3.3122", \
                        "0.23150, 0.25822, 0.32465, 0.48036, 0.82810, 1.5931, 3.3121", \
                        "0.23149, 0.25822, 0.32463, 0.48037, 0.82810, 1.5930, 3.3126", \
                        "0.23160, 0.25829, 0.32472, 0.48037, 0.82812, 1.5930, 3.3126", \
                        "0.23226, 0.25894, 0.32529, 0.48077, 0.82830, 1.5931, 3.3122", \
                        "0.23563, 0.26212, 0.32788, 0.48283, 0.82968, 1.5940, 3.3127", \
                        "0.26642, 0.28805, 0.34564, 0.49361, 0.83639, 1.5982, 3.3163");
                }
            }
        }
    }
}
