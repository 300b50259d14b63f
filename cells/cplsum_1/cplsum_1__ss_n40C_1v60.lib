/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ss_n40C_1v60") {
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.011167;
        leakage_power () {
            value : 0.013566;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.010786;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.0087689;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.011550;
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
            capacitance : 0.0075874;
            rise_capacitance : 0.0052771;
            fall_capacitance : 0.0098977;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0011119;
            rise_capacitance : 0.0011116;
            fall_capacitance : 0.0011122;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0010844;
            rise_capacitance : 0.0010843;
            fall_capacitance : 0.0010846;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.011269;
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
                    values ("0.32671, 0.35712, 0.43735, 0.65009, 1.2239, 2.7752, 6.9377", \
                        "0.33220, 0.36266, 0.44307, 0.65630, 1.2304, 2.7815, 6.9436", \
                        "0.34500, 0.37550, 0.45619, 0.67017, 1.2450, 2.7957, 6.9571", \
                        "0.36997, 0.40054, 0.48169, 0.69727, 1.2741, 2.8250, 6.9855", \
                        "0.42537, 0.45636, 0.53863, 0.75665, 1.3367, 2.8893, 7.0489", \
                        "0.61796, 0.64674, 0.72296, 0.92451, 1.4719, 3.0270, 7.1866", \
                        "1.1310, 1.1684, 1.2556, 1.4615, 1.9994, 3.4210, 7.4817");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.77266, 0.84062, 1.0098, 1.4116, 2.3249, 4.3605, 8.9123", \
                        "0.77992, 0.84791, 1.0171, 1.4187, 2.3318, 4.3671, 8.9189", \
                        "0.79786, 0.86605, 1.0354, 1.4367, 2.3492, 4.3841, 8.9357", \
                        "0.83970, 0.90823, 1.0781, 1.4793, 2.3909, 4.4249, 8.9761", \
                        "0.93499, 1.0041, 1.1751, 1.5773, 2.4883, 4.5210, 9.0713", \
                        "1.1516, 1.2213, 1.3937, 1.7983, 2.7106, 4.7423, 9.2913", \
                        "1.6045, 1.6749, 1.8485, 2.2555, 3.1709, 5.2040, 9.7523");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19816, 0.23350, 0.32879, 0.58387, 1.2669, 3.0920, 7.9664", \
                        "0.19808, 0.23359, 0.32878, 0.58384, 1.2669, 3.0920, 7.9663", \
                        "0.19823, 0.23361, 0.32880, 0.58390, 1.2669, 3.0920, 7.9664", \
                        "0.19826, 0.23349, 0.32871, 0.58395, 1.2669, 3.0919, 7.9664", \
                        "0.19820, 0.23365, 0.32881, 0.58399, 1.2669, 3.0920, 7.9664", \
                        "0.19894, 0.23410, 0.32912, 0.58402, 1.2669, 3.0920, 7.9664", \
                        "0.25208, 0.27788, 0.35263, 0.58459, 1.2669, 3.0922, 7.9664");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.62102, 0.69263, 0.87007, 1.2822, 2.1927, 4.1608, 8.4149", \
                        "0.62051, 0.69254, 0.87007, 1.2820, 2.1927, 4.1608, 8.4148", \
                        "0.62063, 0.69213, 0.86981, 1.2819, 2.1925, 4.1609, 8.4150", \
                        "0.61985, 0.69171, 0.86917, 1.2814, 2.1923, 4.1608, 8.4148", \
                        "0.61949, 0.69183, 0.86897, 1.2809, 2.1918, 4.1604, 8.4147", \
                        "0.64464, 0.71188, 0.88030, 1.2864, 2.1939, 4.1608, 8.4145", \
                        "0.76111, 0.83243, 0.99810, 1.3751, 2.2382, 4.1842, 8.4292");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023989, 0.025650, 0.029980, 0.041122, 0.070021, 0.14390, 0.32048", \
                        "0.023825, 0.025462, 0.029754, 0.040890, 0.069856, 0.14381, 0.32055", \
                        "0.023834, 0.025432, 0.029657, 0.040742, 0.069766, 0.14387, 0.32072", \
                        "0.024511, 0.026079, 0.030240, 0.041246, 0.070256, 0.14453, 0.32133", \
                        "0.027333, 0.028874, 0.032985, 0.043916, 0.072849, 0.14723, 0.32353", \
                        "0.034431, 0.036063, 0.040322, 0.051392, 0.080403, 0.15497, 0.33095", \
                        "0.048893, 0.050896, 0.055964, 0.068354, 0.098502, 0.17398, 0.35163");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017579, 0.016485, 0.013575, 0.0058605, -0.014588, -0.069010, -0.21421", \
                        "0.017514, 0.016426, 0.013517, 0.0058023, -0.014650, -0.069074, -0.21428", \
                        "0.017464, 0.016375, 0.013474, 0.0057573, -0.014703, -0.069135, -0.21434", \
                        "0.017427, 0.016344, 0.013454, 0.0057435, -0.014728, -0.069177, -0.21440", \
                        "0.017377, 0.016308, 0.013437, 0.0057507, -0.014719, -0.069180, -0.21442", \
                        "0.017321, 0.016258, 0.013407, 0.0057647, -0.014671, -0.069157, -0.21441", \
                        "0.017243, 0.016185, 0.013347, 0.0057363, -0.014641, -0.069090, -0.21436");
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
                    values ("0.32671, 0.35712, 0.43735, 0.65009, 1.2239, 2.7752, 6.9377", \
                        "0.33220, 0.36266, 0.44307, 0.65630, 1.2304, 2.7815, 6.9436", \
                        "0.34500, 0.37550, 0.45619, 0.67017, 1.2450, 2.7957, 6.9571", \
                        "0.36997, 0.40054, 0.48169, 0.69727, 1.2741, 2.8250, 6.9855", \
                        "0.42537, 0.45636, 0.53863, 0.75665, 1.3367, 2.8893, 7.0489", \
                        "0.55551, 0.58669, 0.66943, 0.88891, 1.4719, 3.0270, 7.1866", \
                        "0.82381, 0.85588, 0.94084, 1.1645, 1.7557, 3.3185, 7.4817");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.77266, 0.84062, 1.0098, 1.4116, 2.3249, 4.3605, 8.9123", \
                        "0.77992, 0.84791, 1.0171, 1.4187, 2.3318, 4.3671, 8.9189", \
                        "0.79786, 0.86605, 1.0354, 1.4367, 2.3492, 4.3841, 8.9357", \
                        "0.83970, 0.90823, 1.0781, 1.4793, 2.3909, 4.4249, 8.9761", \
                        "0.93499, 1.0041, 1.1751, 1.5773, 2.4883, 4.5210, 9.0713", \
                        "1.1516, 1.2213, 1.3937, 1.7983, 2.7106, 4.7423, 9.2913", \
                        "1.6045, 1.6749, 1.8485, 2.2555, 3.1709, 5.2040, 9.7523");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19816, 0.23350, 0.32879, 0.58387, 1.2669, 3.0920, 7.9664", \
                        "0.19808, 0.23359, 0.32878, 0.58384, 1.2669, 3.0920, 7.9663", \
                        "0.19823, 0.23361, 0.32880, 0.58390, 1.2669, 3.0920, 7.9664", \
                        "0.19826, 0.23349, 0.32871, 0.58395, 1.2669, 3.0919, 7.9664", \
                        "0.19820, 0.23365, 0.32881, 0.58399, 1.2669, 3.0920, 7.9664", \
                        "0.19894, 0.23410, 0.32912, 0.58402, 1.2669, 3.0920, 7.9664", \
                        "0.20167, 0.23623, 0.33053, 0.58459, 1.2669, 3.0922, 7.9664");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.62102, 0.69263, 0.87007, 1.2822, 2.1927, 4.1608, 8.4149", \
                        "0.62051, 0.69254, 0.87007, 1.2820, 2.1927, 4.1608, 8.4148", \
                        "0.62063, 0.69213, 0.86981, 1.2819, 2.1925, 4.1609, 8.4150", \
                        "0.61985, 0.69171, 0.86917, 1.2814, 2.1923, 4.1608, 8.4148", \
                        "0.61949, 0.69183, 0.86897, 1.2809, 2.1918, 4.1604, 8.4147", \
                        "0.61982, 0.69165, 0.86886, 1.2805, 2.1913, 4.1601, 8.4145", \
                        "0.62160, 0.69311, 0.86996, 1.2810, 2.1915, 4.1601, 8.4141");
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
                    values ("0.23755, 0.26735, 0.34565, 0.54983, 1.0847, 2.5018, 6.2793", \
                        "0.24295, 0.27249, 0.35036, 0.55437, 1.0898, 2.5077, 6.2856", \
                        "0.25715, 0.28632, 0.36346, 0.56678, 1.1026, 2.5217, 6.3005", \
                        "0.29345, 0.32229, 0.39873, 0.60110, 1.1366, 2.5568, 6.3371", \
                        "0.38841, 0.41698, 0.49290, 0.69442, 1.2290, 2.6494, 6.4311", \
                        "0.61796, 0.64674, 0.72296, 0.92451, 1.4588, 2.8788, 6.6613", \
                        "1.1310, 1.1684, 1.2556, 1.4615, 1.9994, 3.4210, 7.2042");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.67770, 0.74599, 0.91458, 1.3129, 2.2199, 4.2474, 8.7914", \
                        "0.67513, 0.74316, 0.91135, 1.3094, 2.2161, 4.2435, 8.7874", \
                        "0.67238, 0.74032, 0.90846, 1.3066, 2.2133, 4.2407, 8.7845", \
                        "0.67391, 0.74246, 0.91193, 1.3117, 2.2196, 4.2476, 8.7916", \
                        "0.68572, 0.75566, 0.92815, 1.3324, 2.2444, 4.2753, 8.8215", \
                        "0.71993, 0.79155, 0.96799, 1.3794, 2.3004, 4.3396, 8.8930", \
                        "0.74286, 0.82788, 1.0305, 1.4707, 2.4118, 4.4712, 9.0439");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19061, 0.22573, 0.32004, 0.57372, 1.2521, 3.0636, 7.9013", \
                        "0.19064, 0.22565, 0.32016, 0.57377, 1.2520, 3.0637, 7.9014", \
                        "0.19069, 0.22579, 0.32020, 0.57373, 1.2521, 3.0636, 7.9014", \
                        "0.19083, 0.22602, 0.32028, 0.57371, 1.2521, 3.0636, 7.9014", \
                        "0.19098, 0.22595, 0.32033, 0.57382, 1.2520, 3.0637, 7.9015", \
                        "0.19287, 0.22657, 0.32018, 0.57388, 1.2520, 3.0637, 7.9015", \
                        "0.25208, 0.27788, 0.35263, 0.57943, 1.2521, 3.0638, 7.9015");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.61163, 0.68356, 0.86035, 1.2725, 2.1843, 4.1542, 8.4095", \
                        "0.61139, 0.68297, 0.86015, 1.2725, 2.1843, 4.1542, 8.4095", \
                        "0.61114, 0.68280, 0.85994, 1.2722, 2.1842, 4.1541, 8.4094", \
                        "0.61116, 0.68325, 0.86010, 1.2724, 2.1842, 4.1540, 8.4095", \
                        "0.61381, 0.68535, 0.86248, 1.2745, 2.1858, 4.1551, 8.4104", \
                        "0.64464, 0.71188, 0.88030, 1.2864, 2.1939, 4.1608, 8.4143", \
                        "0.76111, 0.83243, 0.99810, 1.3751, 2.2382, 4.1842, 8.4292");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30431, 0.33575, 0.41891, 0.63895, 1.2240, 2.7850, 6.9528", \
                        "0.30976, 0.34118, 0.42440, 0.64449, 1.2295, 2.7903, 6.9581", \
                        "0.32247, 0.35380, 0.43691, 0.65714, 1.2423, 2.8031, 6.9707", \
                        "0.35342, 0.38456, 0.46743, 0.68766, 1.2733, 2.8343, 7.0018", \
                        "0.43141, 0.46238, 0.54478, 0.76424, 1.3494, 2.9103, 7.0776", \
                        "0.59990, 0.63078, 0.71318, 0.93205, 1.5158, 3.0752, 7.2413", \
                        "0.94482, 0.97644, 1.0606, 1.2838, 1.8727, 3.4339, 7.5985");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.67835, 0.74724, 0.91787, 1.3204, 2.2324, 4.2645, 8.8124", \
                        "0.68303, 0.75200, 0.92285, 1.3256, 2.2377, 4.2698, 8.8178", \
                        "0.69515, 0.76437, 0.93571, 1.3391, 2.2515, 4.2838, 8.8318", \
                        "0.73100, 0.80068, 0.97287, 1.3774, 2.2906, 4.3233, 8.8713", \
                        "0.83567, 0.90573, 1.0789, 1.4847, 2.3993, 4.4326, 8.9809", \
                        "1.1057, 1.1761, 1.3497, 1.7569, 2.6732, 4.7078, 9.2562", \
                        "1.7477, 1.8185, 1.9932, 2.4022, 3.3210, 5.3584, 9.9087");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19816, 0.23349, 0.32878, 0.58393, 1.2669, 3.0919, 7.9664", \
                        "0.19815, 0.23364, 0.32869, 0.58391, 1.2669, 3.0920, 7.9664", \
                        "0.19821, 0.23369, 0.32866, 0.58393, 1.2668, 3.0920, 7.9664", \
                        "0.19831, 0.23361, 0.32876, 0.58386, 1.2669, 3.0920, 7.9664", \
                        "0.19795, 0.23360, 0.32876, 0.58388, 1.2669, 3.0920, 7.9664", \
                        "0.19916, 0.23430, 0.32896, 0.58402, 1.2669, 3.0921, 7.9664", \
                        "0.20148, 0.23660, 0.33158, 0.58567, 1.2670, 3.0922, 7.9664");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.61638, 0.68800, 0.86525, 1.2772, 2.1885, 4.1576, 8.4123", \
                        "0.61645, 0.68808, 0.86529, 1.2773, 2.1885, 4.1576, 8.4123", \
                        "0.61663, 0.68821, 0.86544, 1.2774, 2.1885, 4.1575, 8.4123", \
                        "0.61681, 0.68854, 0.86583, 1.2774, 2.1885, 4.1577, 8.4122", \
                        "0.61713, 0.68917, 0.86627, 1.2778, 2.1886, 4.1574, 8.4121", \
                        "0.61792, 0.68995, 0.86678, 1.2784, 2.1890, 4.1576, 8.4123", \
                        "0.62075, 0.69235, 0.86914, 1.2802, 2.1904, 4.1585, 8.4126");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018728, 0.020356, 0.024669, 0.036095, 0.066476, 0.14424, 0.32382", \
                        "0.018766, 0.020393, 0.024712, 0.036141, 0.066517, 0.14429, 0.32392", \
                        "0.018897, 0.020517, 0.024831, 0.036276, 0.066666, 0.14448, 0.32423", \
                        "0.019452, 0.021061, 0.025363, 0.036824, 0.067265, 0.14518, 0.32522", \
                        "0.021694, 0.023294, 0.027565, 0.038976, 0.069406, 0.14750, 0.32812", \
                        "0.027063, 0.028661, 0.032935, 0.044317, 0.074657, 0.15308, 0.33512", \
                        "0.038186, 0.039809, 0.044140, 0.055673, 0.086267, 0.16554, 0.35101");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0095459, 0.0084910, 0.0056663, -0.0019292, -0.022268, -0.076619, -0.22179", \
                        "0.0094948, 0.0084409, 0.0056195, -0.0019730, -0.022310, -0.076660, -0.22183", \
                        "0.0094158, 0.0083688, 0.0055463, -0.0020399, -0.022368, -0.076714, -0.22188", \
                        "0.0093205, 0.0082743, 0.0054662, -0.0021071, -0.022421, -0.076757, -0.22192", \
                        "0.0092516, 0.0082073, 0.0053996, -0.0021546, -0.022446, -0.076764, -0.22192", \
                        "0.0093013, 0.0082558, 0.0054422, -0.0021127, -0.022389, -0.076685, -0.22181", \
                        "0.0096050, 0.0085513, 0.0057301, -0.0018337, -0.022108, -0.076384, -0.22150");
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
                    values ("0.22760, 0.25645, 0.33262, 0.53335, 1.0648, 2.4800, 6.2565", \
                        "0.23267, 0.26146, 0.33761, 0.53844, 1.0702, 2.4855, 6.2622", \
                        "0.24484, 0.27354, 0.34962, 0.55067, 1.0830, 2.4989, 6.2759", \
                        "0.27557, 0.30413, 0.37999, 0.58110, 1.1141, 2.5308, 6.3083", \
                        "0.33982, 0.36812, 0.44356, 0.64419, 1.1772, 2.5946, 6.3729", \
                        "0.46393, 0.49255, 0.56859, 0.76982, 1.3038, 2.7223, 6.5018", \
                        "0.70818, 0.73710, 0.81451, 1.0202, 1.5628, 2.9900, 6.7748");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.67835, 0.74724, 0.91787, 1.3204, 2.2324, 4.2645, 8.8124", \
                        "0.68303, 0.75200, 0.92285, 1.3256, 2.2377, 4.2698, 8.8178", \
                        "0.69515, 0.76437, 0.93571, 1.3391, 2.2515, 4.2838, 8.8318", \
                        "0.73100, 0.80068, 0.97287, 1.3774, 2.2906, 4.3233, 8.8713", \
                        "0.83567, 0.90573, 1.0789, 1.4847, 2.3993, 4.4326, 8.9809", \
                        "1.1057, 1.1761, 1.3497, 1.7569, 2.6732, 4.7078, 9.2562", \
                        "1.7477, 1.8185, 1.9932, 2.4022, 3.3210, 5.3584, 9.9087");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18916, 0.22482, 0.31977, 0.57374, 1.2521, 3.0637, 7.9013", \
                        "0.18915, 0.22492, 0.31981, 0.57371, 1.2521, 3.0636, 7.9015", \
                        "0.18921, 0.22476, 0.31984, 0.57374, 1.2521, 3.0637, 7.9014", \
                        "0.18941, 0.22488, 0.31987, 0.57369, 1.2520, 3.0637, 7.9015", \
                        "0.18948, 0.22495, 0.31996, 0.57372, 1.2521, 3.0636, 7.9014", \
                        "0.19122, 0.22675, 0.32133, 0.57414, 1.2521, 3.0636, 7.9015", \
                        "0.19299, 0.22844, 0.32304, 0.57691, 1.2535, 3.0637, 7.9015");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.61638, 0.68800, 0.86525, 1.2772, 2.1885, 4.1576, 8.4123", \
                        "0.61645, 0.68808, 0.86529, 1.2773, 2.1885, 4.1576, 8.4123", \
                        "0.61663, 0.68821, 0.86544, 1.2774, 2.1885, 4.1575, 8.4123", \
                        "0.61681, 0.68854, 0.86583, 1.2774, 2.1885, 4.1577, 8.4122", \
                        "0.61713, 0.68917, 0.86627, 1.2778, 2.1886, 4.1574, 8.4121", \
                        "0.61792, 0.68995, 0.86678, 1.2784, 2.1890, 4.1576, 8.4123", \
                        "0.62075, 0.69235, 0.86914, 1.2802, 2.1904, 4.1585, 8.4126");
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
                    values ("0.30431, 0.33575, 0.41891, 0.63895, 1.2240, 2.7850, 6.9528", \
                        "0.30976, 0.34118, 0.42440, 0.64449, 1.2295, 2.7903, 6.9581", \
                        "0.32247, 0.35380, 0.43691, 0.65714, 1.2423, 2.8031, 6.9707", \
                        "0.35342, 0.38456, 0.46743, 0.68766, 1.2733, 2.8343, 7.0018", \
                        "0.43141, 0.46238, 0.54478, 0.76424, 1.3494, 2.9103, 7.0776", \
                        "0.59990, 0.63078, 0.71318, 0.93205, 1.5158, 3.0752, 7.2413", \
                        "0.94482, 0.97644, 1.0606, 1.2838, 1.8727, 3.4339, 7.5985");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.64769, 0.71625, 0.88664, 1.2894, 2.2017, 4.2339, 8.7817", \
                        "0.65398, 0.72251, 0.89285, 1.2955, 2.2077, 4.2400, 8.7877", \
                        "0.67005, 0.73868, 0.90917, 1.3119, 2.2241, 4.2563, 8.8040", \
                        "0.71300, 0.78212, 0.95329, 1.3565, 2.2690, 4.3012, 8.8489", \
                        "0.82436, 0.89412, 1.0666, 1.4712, 2.3844, 4.4168, 8.9646", \
                        "1.0977, 1.1680, 1.3413, 1.7480, 2.6631, 4.6963, 9.2440", \
                        "1.7412, 1.8119, 1.9865, 2.3954, 3.3139, 5.3500, 9.8996");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19816, 0.23349, 0.32878, 0.58393, 1.2669, 3.0919, 7.9664", \
                        "0.19815, 0.23364, 0.32869, 0.58391, 1.2669, 3.0920, 7.9664", \
                        "0.19821, 0.23369, 0.32866, 0.58393, 1.2668, 3.0920, 7.9664", \
                        "0.19831, 0.23361, 0.32876, 0.58386, 1.2669, 3.0920, 7.9664", \
                        "0.19795, 0.23360, 0.32876, 0.58388, 1.2669, 3.0920, 7.9664", \
                        "0.19916, 0.23430, 0.32896, 0.58402, 1.2669, 3.0921, 7.9664", \
                        "0.20148, 0.23660, 0.33158, 0.58567, 1.2670, 3.0922, 7.9664");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.61548, 0.68715, 0.86445, 1.2767, 2.1878, 4.1569, 8.4115", \
                        "0.61541, 0.68710, 0.86442, 1.2767, 2.1879, 4.1570, 8.4115", \
                        "0.61563, 0.68706, 0.86449, 1.2768, 2.1878, 4.1568, 8.4115", \
                        "0.61573, 0.68719, 0.86458, 1.2766, 2.1878, 4.1567, 8.4116", \
                        "0.61566, 0.68792, 0.86489, 1.2767, 2.1879, 4.1568, 8.4115", \
                        "0.61669, 0.68858, 0.86567, 1.2772, 2.1881, 4.1569, 8.4116", \
                        "0.61974, 0.69127, 0.86814, 1.2792, 2.1894, 4.1576, 8.4118");
                }
            }
        }
    }
}
