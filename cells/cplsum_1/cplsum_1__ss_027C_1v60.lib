/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ss_027C_1v60") {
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
    operating_conditions ("ss_027C_1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60";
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
        cell_leakage_power : 0.011511;
        leakage_power () {
            value : 0.013958;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.011372;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.0089670;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.011747;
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
            capacitance : 0.0076689;
            rise_capacitance : 0.0050488;
            fall_capacitance : 0.010289;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010018;
            rise_capacitance : 0.0010017;
            fall_capacitance : 0.0010019;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00095153;
            rise_capacitance : 0.00095245;
            fall_capacitance : 0.00095061;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.030315;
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
                    values ("0.30090, 0.32978, 0.40500, 0.59687, 1.0908, 2.3972, 5.8835", \
                        "0.30585, 0.33475, 0.40998, 0.60217, 1.0964, 2.4027, 5.8887", \
                        "0.31768, 0.34648, 0.42143, 0.61366, 1.1088, 2.4153, 5.9011", \
                        "0.34342, 0.37163, 0.44528, 0.63657, 1.1336, 2.4422, 5.9286", \
                        "0.40165, 0.42944, 0.50230, 0.69284, 1.1918, 2.5046, 5.9931", \
                        "0.54664, 0.57459, 0.64710, 0.83637, 1.3348, 2.6513, 6.1440", \
                        "0.98562, 1.0277, 1.1231, 1.3150, 1.7648, 2.9825, 6.4837");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.52916, 0.57963, 0.70000, 0.97609, 1.6004, 2.9996, 6.1472", \
                        "0.53457, 0.58518, 0.70567, 0.98179, 1.6059, 3.0050, 6.1525", \
                        "0.54874, 0.59949, 0.72031, 0.99657, 1.6203, 3.0190, 6.1665", \
                        "0.58396, 0.63490, 0.75631, 1.0331, 1.6565, 3.0549, 6.2021", \
                        "0.66795, 0.71884, 0.84091, 1.1194, 1.7437, 3.1415, 6.2882", \
                        "0.85238, 0.90337, 1.0265, 1.3081, 1.9354, 3.3338, 6.4801", \
                        "1.2017, 1.2542, 1.3813, 1.6685, 2.3039, 3.7095, 6.8607");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13934, 0.16867, 0.24714, 0.45809, 1.0238, 2.5361, 6.5755", \
                        "0.13964, 0.16864, 0.24718, 0.45806, 1.0237, 2.5361, 6.5755", \
                        "0.13931, 0.16863, 0.24713, 0.45812, 1.0238, 2.5361, 6.5754", \
                        "0.13957, 0.16848, 0.24725, 0.45815, 1.0238, 2.5361, 6.5755", \
                        "0.13966, 0.16863, 0.24722, 0.45823, 1.0238, 2.5361, 6.5756", \
                        "0.14154, 0.16987, 0.24796, 0.45834, 1.0237, 2.5362, 6.5755", \
                        "0.21205, 0.23993, 0.30256, 0.46810, 1.0245, 2.5362, 6.5755");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34461, 0.39301, 0.51007, 0.77647, 1.3545, 2.5867, 5.2363", \
                        "0.34480, 0.39334, 0.51025, 0.77650, 1.3546, 2.5868, 5.2362", \
                        "0.34572, 0.39359, 0.51049, 0.77671, 1.3547, 2.5868, 5.2361", \
                        "0.34664, 0.39460, 0.51105, 0.77705, 1.3549, 2.5870, 5.2363", \
                        "0.34542, 0.39253, 0.50962, 0.77619, 1.3544, 2.5867, 5.2362", \
                        "0.40286, 0.43242, 0.52218, 0.77580, 1.3541, 2.5865, 5.2359", \
                        "0.46216, 0.51384, 0.62331, 0.83925, 1.3582, 2.5890, 5.2377");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022214, 0.024020, 0.028769, 0.041871, 0.075575, 0.16357, 0.38570", \
                        "0.022102, 0.023839, 0.028580, 0.041847, 0.075558, 0.16355, 0.38568", \
                        "0.022244, 0.023980, 0.028545, 0.041670, 0.075491, 0.16352, 0.38572", \
                        "0.023195, 0.024879, 0.029378, 0.041358, 0.075385, 0.16367, 0.38608", \
                        "0.026541, 0.028218, 0.032714, 0.044608, 0.076468, 0.16526, 0.38824", \
                        "0.034043, 0.036024, 0.041014, 0.053471, 0.085361, 0.17090, 0.39517", \
                        "0.048663, 0.051309, 0.057762, 0.072750, 0.10703, 0.19152, 0.41219");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018766, 0.017748, 0.014991, 0.0073936, -0.012962, -0.067349, -0.21250", \
                        "0.018624, 0.017575, 0.014873, 0.0072933, -0.013130, -0.067468, -0.21262", \
                        "0.018420, 0.017445, 0.014716, 0.0071506, -0.013253, -0.067642, -0.21280", \
                        "0.018225, 0.017244, 0.014516, 0.0069595, -0.013424, -0.067818, -0.21299", \
                        "0.018044, 0.017056, 0.014329, 0.0068111, -0.013548, -0.067947, -0.21313", \
                        "0.017850, 0.016854, 0.014125, 0.0066546, -0.013628, -0.068022, -0.21321", \
                        "0.017714, 0.016705, 0.013964, 0.0065099, -0.013694, -0.068011, -0.21320");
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
                    values ("0.30090, 0.32978, 0.40500, 0.59687, 1.0908, 2.3972, 5.8835", \
                        "0.30585, 0.33475, 0.40998, 0.60217, 1.0964, 2.4027, 5.8887", \
                        "0.31768, 0.34648, 0.42143, 0.61366, 1.1088, 2.4153, 5.9011", \
                        "0.34342, 0.37163, 0.44528, 0.63657, 1.1336, 2.4422, 5.9286", \
                        "0.40165, 0.42944, 0.50230, 0.69284, 1.1918, 2.5046, 5.9931", \
                        "0.54664, 0.57459, 0.64710, 0.83637, 1.3348, 2.6513, 6.1440", \
                        "0.85006, 0.88003, 0.95666, 1.1526, 1.6589, 2.9825, 6.4837");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.52916, 0.57963, 0.70000, 0.97609, 1.6004, 2.9996, 6.1472", \
                        "0.53457, 0.58518, 0.70567, 0.98179, 1.6059, 3.0050, 6.1525", \
                        "0.54874, 0.59949, 0.72031, 0.99657, 1.6203, 3.0190, 6.1665", \
                        "0.58396, 0.63490, 0.75631, 1.0331, 1.6565, 3.0549, 6.2021", \
                        "0.66795, 0.71884, 0.84091, 1.1194, 1.7437, 3.1415, 6.2882", \
                        "0.85238, 0.90337, 1.0265, 1.3081, 1.9354, 3.3338, 6.4801", \
                        "1.2017, 1.2542, 1.3813, 1.6685, 2.3039, 3.7095, 6.8607");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13934, 0.16867, 0.24714, 0.45809, 1.0238, 2.5361, 6.5755", \
                        "0.13964, 0.16864, 0.24718, 0.45806, 1.0237, 2.5361, 6.5755", \
                        "0.13931, 0.16863, 0.24713, 0.45812, 1.0238, 2.5361, 6.5754", \
                        "0.13957, 0.16848, 0.24725, 0.45815, 1.0238, 2.5361, 6.5755", \
                        "0.13966, 0.16863, 0.24722, 0.45823, 1.0238, 2.5361, 6.5756", \
                        "0.14154, 0.16987, 0.24796, 0.45834, 1.0237, 2.5362, 6.5755", \
                        "0.14725, 0.17565, 0.25240, 0.46145, 1.0245, 2.5362, 6.5755");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34460, 0.39268, 0.50954, 0.77604, 1.3544, 2.5867, 5.2363", \
                        "0.34480, 0.39276, 0.50952, 0.77592, 1.3543, 2.5868, 5.2362", \
                        "0.34467, 0.39274, 0.50949, 0.77596, 1.3543, 2.5867, 5.2361", \
                        "0.34460, 0.39267, 0.50945, 0.77584, 1.3542, 2.5867, 5.2362", \
                        "0.34460, 0.39253, 0.50962, 0.77577, 1.3541, 2.5866, 5.2362", \
                        "0.34404, 0.39255, 0.50939, 0.77580, 1.3541, 2.5865, 5.2359", \
                        "0.34955, 0.39899, 0.51759, 0.78389, 1.3582, 2.5890, 5.2377");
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
                    values ("0.16679, 0.19180, 0.25740, 0.42693, 0.86838, 2.0365, 5.1496", \
                        "0.17289, 0.19755, 0.26254, 0.43179, 0.87373, 2.0425, 5.1559", \
                        "0.18794, 0.21223, 0.27644, 0.44489, 0.88715, 2.0569, 5.1711", \
                        "0.22490, 0.24874, 0.31223, 0.47988, 0.92202, 2.0928, 5.2082", \
                        "0.31833, 0.34197, 0.40499, 0.57192, 1.0136, 2.1848, 5.3015", \
                        "0.53844, 0.56364, 0.62807, 0.79623, 1.2385, 2.4102, 5.5280", \
                        "0.98562, 1.0277, 1.1231, 1.3150, 1.7648, 2.9402, 6.0599");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.39185, 0.44364, 0.56757, 0.85056, 1.4820, 2.8863, 6.0372", \
                        "0.38903, 0.44118, 0.56563, 0.84900, 1.4806, 2.8849, 6.0359", \
                        "0.38462, 0.43746, 0.56295, 0.84738, 1.4797, 2.8845, 6.0357", \
                        "0.37894, 0.43256, 0.55967, 0.84633, 1.4804, 2.8862, 6.0379", \
                        "0.37634, 0.42981, 0.55767, 0.84647, 1.4826, 2.8893, 6.0414", \
                        "0.39256, 0.44906, 0.57522, 0.85935, 1.4944, 2.8993, 6.0483", \
                        "0.36807, 0.43758, 0.59266, 0.91282, 1.5436, 2.9376, 6.0765");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12273, 0.15282, 0.23215, 0.44210, 1.0007, 2.4928, 6.4775", \
                        "0.12282, 0.15282, 0.23220, 0.44206, 1.0007, 2.4928, 6.4775", \
                        "0.12288, 0.15284, 0.23228, 0.44208, 1.0007, 2.4928, 6.4775", \
                        "0.12292, 0.15285, 0.23231, 0.44204, 1.0007, 2.4928, 6.4774", \
                        "0.12324, 0.15323, 0.23233, 0.44205, 1.0008, 2.4928, 6.4775", \
                        "0.14069, 0.16571, 0.23646, 0.44203, 1.0009, 2.4929, 6.4774", \
                        "0.21205, 0.23993, 0.30256, 0.46810, 1.0009, 2.4930, 6.4776");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34461, 0.39301, 0.51007, 0.77647, 1.3545, 2.5867, 5.2361", \
                        "0.34479, 0.39334, 0.51025, 0.77650, 1.3546, 2.5867, 5.2362", \
                        "0.34572, 0.39359, 0.51049, 0.77671, 1.3547, 2.5868, 5.2361", \
                        "0.34664, 0.39460, 0.51105, 0.77705, 1.3549, 2.5870, 5.2363", \
                        "0.34542, 0.39085, 0.50905, 0.77619, 1.3544, 2.5867, 5.2360", \
                        "0.40286, 0.43242, 0.52218, 0.76810, 1.3476, 2.5830, 5.2337", \
                        "0.46216, 0.51384, 0.62331, 0.83925, 1.3508, 2.5627, 5.2231");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27003, 0.29783, 0.36998, 0.55617, 1.0466, 2.3527, 5.8395", \
                        "0.27507, 0.30293, 0.37501, 0.56137, 1.0519, 2.3580, 5.8448", \
                        "0.28715, 0.31477, 0.38666, 0.57337, 1.0646, 2.3711, 5.8581", \
                        "0.31700, 0.34429, 0.41584, 0.60324, 1.0963, 2.4043, 5.8919", \
                        "0.39608, 0.42326, 0.49459, 0.68196, 1.1763, 2.4864, 5.9753", \
                        "0.57826, 0.60571, 0.67725, 0.86434, 1.3585, 2.6700, 6.1607", \
                        "0.95764, 0.98700, 1.0627, 1.2568, 1.7589, 3.0764, 6.5717");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42240, 0.47218, 0.59285, 0.87212, 1.5003, 2.9020, 6.0511", \
                        "0.42760, 0.47748, 0.59828, 0.87773, 1.5060, 2.9078, 6.0569", \
                        "0.44147, 0.49153, 0.61272, 0.89268, 1.5213, 2.9233, 6.0724", \
                        "0.48018, 0.53070, 0.65290, 0.93421, 1.5638, 2.9662, 6.1155", \
                        "0.58460, 0.63576, 0.75964, 1.0434, 1.6751, 3.0784, 6.2283", \
                        "0.84638, 0.89784, 1.0228, 1.3092, 1.9446, 3.3507, 6.5013", \
                        "1.4636, 1.5155, 1.6413, 1.9303, 2.5708, 3.9829, 7.1381");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13942, 0.16870, 0.24719, 0.45799, 1.0238, 2.5361, 6.5754", \
                        "0.13911, 0.16859, 0.24708, 0.45814, 1.0238, 2.5361, 6.5755", \
                        "0.13941, 0.16860, 0.24704, 0.45814, 1.0238, 2.5361, 6.5755", \
                        "0.13931, 0.16856, 0.24723, 0.45804, 1.0238, 2.5361, 6.5755", \
                        "0.13945, 0.16859, 0.24716, 0.45808, 1.0239, 2.5362, 6.5754", \
                        "0.14079, 0.16937, 0.24741, 0.45834, 1.0238, 2.5362, 6.5756", \
                        "0.14448, 0.17271, 0.25066, 0.46052, 1.0240, 2.5363, 6.5756");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34547, 0.39367, 0.51045, 0.77680, 1.3550, 2.5871, 5.2363", \
                        "0.34537, 0.39351, 0.51051, 0.77687, 1.3550, 2.5872, 5.2366", \
                        "0.34538, 0.39344, 0.51054, 0.77691, 1.3550, 2.5871, 5.2365", \
                        "0.34555, 0.39368, 0.51080, 0.77705, 1.3551, 2.5873, 5.2366", \
                        "0.34596, 0.39446, 0.51118, 0.77730, 1.3552, 2.5873, 5.2366", \
                        "0.34707, 0.39526, 0.51222, 0.77806, 1.3556, 2.5874, 5.2366", \
                        "0.35378, 0.40064, 0.51606, 0.78082, 1.3575, 2.5886, 5.2373");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021129, 0.023014, 0.027931, 0.040581, 0.073972, 0.16206, 0.38449", \
                        "0.021149, 0.023039, 0.027951, 0.040619, 0.074024, 0.16211, 0.38458", \
                        "0.021261, 0.023134, 0.028030, 0.040749, 0.074230, 0.16237, 0.38492", \
                        "0.021867, 0.023707, 0.028585, 0.041397, 0.075086, 0.16341, 0.38615", \
                        "0.024705, 0.026548, 0.031419, 0.044267, 0.078122, 0.16671, 0.38986", \
                        "0.032311, 0.034210, 0.039129, 0.051989, 0.085864, 0.17474, 0.39880", \
                        "0.048282, 0.050298, 0.055489, 0.068784, 0.10327, 0.19294, 0.41897");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010395, 0.0093700, 0.0065895, -0.00097195, -0.021285, -0.075616, -0.22075", \
                        "0.010349, 0.0093228, 0.0065431, -0.0010130, -0.021327, -0.075657, -0.22078", \
                        "0.010283, 0.0092601, 0.0064817, -0.0010647, -0.021370, -0.075694, -0.22082", \
                        "0.010191, 0.0091729, 0.0064100, -0.0011125, -0.021395, -0.075706, -0.22083", \
                        "0.010123, 0.0091071, 0.0063499, -0.0011404, -0.021372, -0.075646, -0.22074", \
                        "0.010273, 0.0092450, 0.0064700, -0.0010075, -0.021195, -0.075430, -0.22048", \
                        "0.011001, 0.0099455, 0.0071346, -0.00039032, -0.020577, -0.074754, -0.21978");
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
                    values ("0.18566, 0.21026, 0.27438, 0.44114, 0.87996, 2.0466, 5.1590", \
                        "0.19085, 0.21537, 0.27934, 0.44618, 0.88523, 2.0520, 5.1646", \
                        "0.20315, 0.22743, 0.29122, 0.45821, 0.89790, 2.0653, 5.1782", \
                        "0.23425, 0.25826, 0.32172, 0.48885, 0.92940, 2.0978, 5.2114", \
                        "0.30364, 0.32735, 0.39006, 0.55650, 0.99712, 2.1663, 5.2808", \
                        "0.44115, 0.46532, 0.52897, 0.69615, 1.1377, 2.3083, 5.4240", \
                        "0.71309, 0.73862, 0.80509, 0.97889, 1.4319, 2.6131, 5.7353");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42240, 0.47218, 0.59285, 0.87212, 1.5003, 2.9020, 6.0511", \
                        "0.42760, 0.47748, 0.59828, 0.87773, 1.5060, 2.9078, 6.0569", \
                        "0.44147, 0.49153, 0.61272, 0.89268, 1.5213, 2.9233, 6.0724", \
                        "0.48018, 0.53070, 0.65290, 0.93421, 1.5638, 2.9662, 6.1155", \
                        "0.58460, 0.63576, 0.75964, 1.0434, 1.6751, 3.0784, 6.2283", \
                        "0.84638, 0.89784, 1.0228, 1.3092, 1.9446, 3.3507, 6.5013", \
                        "1.4636, 1.5155, 1.6413, 1.9303, 2.5708, 3.9829, 7.1381");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12572, 0.15488, 0.23298, 0.44211, 1.0007, 2.4928, 6.4775", \
                        "0.12572, 0.15492, 0.23320, 0.44210, 1.0007, 2.4928, 6.4775", \
                        "0.12571, 0.15508, 0.23324, 0.44215, 1.0007, 2.4929, 6.4774", \
                        "0.12609, 0.15515, 0.23323, 0.44212, 1.0007, 2.4928, 6.4775", \
                        "0.12575, 0.15487, 0.23318, 0.44218, 1.0007, 2.4929, 6.4775", \
                        "0.12895, 0.15741, 0.23497, 0.44289, 1.0008, 2.4929, 6.4774", \
                        "0.13207, 0.16045, 0.23826, 0.44699, 1.0033, 2.4930, 6.4775");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34547, 0.39367, 0.51045, 0.77680, 1.3550, 2.5871, 5.2363", \
                        "0.34537, 0.39351, 0.51051, 0.77687, 1.3550, 2.5872, 5.2366", \
                        "0.34538, 0.39344, 0.51054, 0.77691, 1.3550, 2.5871, 5.2365", \
                        "0.34555, 0.39368, 0.51080, 0.77705, 1.3551, 2.5873, 5.2366", \
                        "0.34596, 0.39446, 0.51118, 0.77730, 1.3552, 2.5873, 5.2366", \
                        "0.34707, 0.39526, 0.51222, 0.77806, 1.3556, 2.5874, 5.2366", \
                        "0.35378, 0.40064, 0.51606, 0.78082, 1.3575, 2.5886, 5.2373");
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
                    values ("0.27003, 0.29783, 0.36998, 0.55617, 1.0466, 2.3527, 5.8395", \
                        "0.27507, 0.30293, 0.37501, 0.56137, 1.0519, 2.3580, 5.8448", \
                        "0.28715, 0.31477, 0.38666, 0.57337, 1.0646, 2.3711, 5.8581", \
                        "0.31700, 0.34429, 0.41584, 0.60324, 1.0963, 2.4043, 5.8919", \
                        "0.39608, 0.42326, 0.49459, 0.68196, 1.1763, 2.4864, 5.9753", \
                        "0.57826, 0.60571, 0.67725, 0.86434, 1.3585, 2.6700, 6.1607", \
                        "0.95764, 0.98700, 1.0627, 1.2568, 1.7589, 3.0764, 6.5717");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.40932, 0.45898, 0.57964, 0.85950, 1.4889, 2.8919, 6.0420", \
                        "0.41529, 0.46499, 0.58569, 0.86550, 1.4948, 2.8979, 6.0480", \
                        "0.43018, 0.48015, 0.60117, 0.88127, 1.5107, 2.9137, 6.0638", \
                        "0.47004, 0.52061, 0.64284, 0.92410, 1.5541, 2.9574, 6.1075", \
                        "0.57625, 0.62748, 0.75120, 1.0349, 1.6664, 3.0703, 6.2207", \
                        "0.83982, 0.89119, 1.0159, 1.3021, 1.9370, 3.3429, 6.4938", \
                        "1.4580, 1.5098, 1.6355, 1.9241, 2.5642, 3.9758, 7.1306");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13942, 0.16870, 0.24719, 0.45799, 1.0238, 2.5361, 6.5754", \
                        "0.13911, 0.16859, 0.24708, 0.45814, 1.0238, 2.5361, 6.5755", \
                        "0.13941, 0.16860, 0.24704, 0.45814, 1.0238, 2.5361, 6.5755", \
                        "0.13931, 0.16856, 0.24723, 0.45804, 1.0238, 2.5361, 6.5755", \
                        "0.13945, 0.16859, 0.24716, 0.45808, 1.0239, 2.5362, 6.5754", \
                        "0.14079, 0.16937, 0.24741, 0.45834, 1.0238, 2.5362, 6.5756", \
                        "0.14448, 0.17271, 0.25066, 0.46052, 1.0240, 2.5363, 6.5756");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34378, 0.39231, 0.50929, 0.77597, 1.3542, 2.5865, 5.2358", \
                        "0.34366, 0.39208, 0.50945, 0.77597, 1.3542, 2.5865, 5.2360", \
                        "0.34381, 0.39201, 0.50929, 0.77595, 1.3542, 2.5864, 5.2358", \
                        "0.34409, 0.39214, 0.50953, 0.77595, 1.3542, 2.5864, 5.2360", \
                        "0.34415, 0.39258, 0.50966, 0.77610, 1.3542, 2.5865, 5.2358", \
                        "0.34499, 0.39326, 0.51054, 0.77671, 1.3547, 2.5867, 5.2361", \
                        "0.35179, 0.39899, 0.51448, 0.77951, 1.3564, 2.5877, 5.2365");
                }
            }
        }
    }
}
