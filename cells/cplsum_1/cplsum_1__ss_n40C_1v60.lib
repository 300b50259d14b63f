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
            value : 0.0087688;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.011549;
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
            capacitance : 0.0072987;
            rise_capacitance : 0.0049432;
            fall_capacitance : 0.0096541;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.00099377;
            rise_capacitance : 0.00099404;
            fall_capacitance : 0.00099349;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00094225;
            rise_capacitance : 0.00094211;
            fall_capacitance : 0.00094239;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.010955;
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
                    values ("0.28304, 0.31262, 0.39089, 0.59467, 1.1245, 2.5283, 6.2753", \
                        "0.28828, 0.31785, 0.39612, 0.60020, 1.1305, 2.5342, 6.2808", \
                        "0.30070, 0.33014, 0.40808, 0.61204, 1.1432, 2.5474, 6.2938", \
                        "0.32680, 0.35566, 0.43242, 0.63540, 1.1684, 2.5752, 6.3223", \
                        "0.38617, 0.41469, 0.49071, 0.69262, 1.2266, 2.6371, 6.3864", \
                        "0.55473, 0.58129, 0.65249, 0.84064, 1.3585, 2.7714, 6.5246", \
                        "1.0341, 1.0777, 1.1755, 1.3763, 1.8789, 3.2025, 6.8223");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.81611, 0.89635, 1.0856, 1.5188, 2.4889, 4.6266, 9.3523", \
                        "0.82177, 0.90231, 1.0919, 1.5249, 2.4947, 4.6323, 9.3581", \
                        "0.83708, 0.91808, 1.1083, 1.5414, 2.5106, 4.6475, 9.3731", \
                        "0.87589, 0.95726, 1.1485, 1.5825, 2.5507, 4.6867, 9.4117", \
                        "0.96807, 1.0494, 1.2420, 1.6784, 2.6472, 4.7822, 9.5062", \
                        "1.1783, 1.2597, 1.4539, 1.8953, 2.8683, 5.0031, 9.7260", \
                        "1.6240, 1.7060, 1.9029, 2.3499, 3.3306, 5.4704, 10.194");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14729, 0.18022, 0.26941, 0.50806, 1.1470, 2.8540, 7.4129", \
                        "0.14726, 0.18027, 0.26943, 0.50806, 1.1470, 2.8540, 7.4129", \
                        "0.14726, 0.18051, 0.26943, 0.50812, 1.1470, 2.8540, 7.4129", \
                        "0.14712, 0.18037, 0.26940, 0.50811, 1.1470, 2.8540, 7.4130", \
                        "0.14707, 0.18033, 0.26946, 0.50806, 1.1470, 2.8540, 7.4129", \
                        "0.14836, 0.18132, 0.26974, 0.50821, 1.1471, 2.8541, 7.4129", \
                        "0.22349, 0.25429, 0.32121, 0.51654, 1.1474, 2.8541, 7.4129");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63568, 0.72295, 0.93341, 1.4062, 2.4199, 4.5560, 9.0817", \
                        "0.63557, 0.72317, 0.93339, 1.4062, 2.4199, 4.5560, 9.0818", \
                        "0.63567, 0.72311, 0.93328, 1.4060, 2.4198, 4.5561, 9.0817", \
                        "0.63557, 0.72291, 0.93320, 1.4059, 2.4197, 4.5559, 9.0818", \
                        "0.63532, 0.72302, 0.93317, 1.4060, 2.4195, 4.5558, 9.0817", \
                        "0.63805, 0.72289, 0.93311, 1.4059, 2.4194, 4.5558, 9.0814", \
                        "0.79825, 0.84444, 0.99305, 1.4064, 2.4198, 4.5558, 9.0813");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020712, 0.022321, 0.026533, 0.037544, 0.066282, 0.14330, 0.33071", \
                        "0.020644, 0.022187, 0.026343, 0.037286, 0.066111, 0.14329, 0.33072", \
                        "0.020754, 0.022276, 0.026330, 0.037203, 0.066026, 0.14327, 0.33079", \
                        "0.021627, 0.023101, 0.027093, 0.037880, 0.066671, 0.14345, 0.33126", \
                        "0.024724, 0.026174, 0.030122, 0.040826, 0.069563, 0.14485, 0.33327", \
                        "0.031746, 0.033376, 0.037652, 0.048694, 0.077643, 0.15314, 0.33895", \
                        "0.045283, 0.047409, 0.052780, 0.065763, 0.096566, 0.17322, 0.35956");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018471, 0.017464, 0.014696, 0.0070357, -0.013339, -0.067846, -0.21310", \
                        "0.018343, 0.017323, 0.014545, 0.0069074, -0.013513, -0.067970, -0.21323", \
                        "0.018163, 0.017159, 0.014395, 0.0067626, -0.013636, -0.068146, -0.21340", \
                        "0.017973, 0.016990, 0.014238, 0.0066306, -0.013793, -0.068290, -0.21356", \
                        "0.017835, 0.016843, 0.014093, 0.0065288, -0.013879, -0.068366, -0.21366", \
                        "0.017671, 0.016672, 0.013923, 0.0064115, -0.013925, -0.068391, -0.21369", \
                        "0.017490, 0.016483, 0.013732, 0.0062474, -0.014004, -0.068376, -0.21365");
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
                    values ("0.28304, 0.31262, 0.39089, 0.59467, 1.1245, 2.5283, 6.2753", \
                        "0.28828, 0.31785, 0.39612, 0.60020, 1.1305, 2.5342, 6.2808", \
                        "0.30070, 0.33014, 0.40808, 0.61204, 1.1432, 2.5474, 6.2938", \
                        "0.32680, 0.35566, 0.43242, 0.63540, 1.1684, 2.5752, 6.3223", \
                        "0.38617, 0.41469, 0.49071, 0.69262, 1.2266, 2.6371, 6.3864", \
                        "0.52317, 0.55111, 0.62594, 0.82591, 1.3585, 2.7714, 6.5246", \
                        "0.80304, 0.83074, 0.90551, 1.1070, 1.6437, 3.0618, 6.8223");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.81611, 0.89635, 1.0856, 1.5188, 2.4889, 4.6266, 9.3523", \
                        "0.82177, 0.90231, 1.0919, 1.5249, 2.4947, 4.6323, 9.3581", \
                        "0.83708, 0.91808, 1.1083, 1.5414, 2.5106, 4.6475, 9.3731", \
                        "0.87589, 0.95726, 1.1485, 1.5825, 2.5507, 4.6867, 9.4117", \
                        "0.96807, 1.0494, 1.2420, 1.6784, 2.6472, 4.7822, 9.5062", \
                        "1.1783, 1.2597, 1.4539, 1.8953, 2.8683, 5.0031, 9.7260", \
                        "1.6240, 1.7060, 1.9029, 2.3499, 3.3306, 5.4704, 10.194");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14729, 0.18022, 0.26941, 0.50806, 1.1470, 2.8540, 7.4129", \
                        "0.14726, 0.18027, 0.26943, 0.50806, 1.1470, 2.8540, 7.4129", \
                        "0.14726, 0.18051, 0.26943, 0.50812, 1.1470, 2.8540, 7.4129", \
                        "0.14712, 0.18037, 0.26940, 0.50811, 1.1470, 2.8540, 7.4130", \
                        "0.14707, 0.18033, 0.26946, 0.50806, 1.1470, 2.8540, 7.4129", \
                        "0.14836, 0.18132, 0.26974, 0.50821, 1.1471, 2.8541, 7.4129", \
                        "0.15242, 0.18497, 0.27266, 0.50980, 1.1474, 2.8541, 7.4129");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63568, 0.72295, 0.93341, 1.4062, 2.4199, 4.5560, 9.0817", \
                        "0.63557, 0.72317, 0.93339, 1.4062, 2.4199, 4.5560, 9.0818", \
                        "0.63567, 0.72311, 0.93328, 1.4060, 2.4198, 4.5561, 9.0817", \
                        "0.63557, 0.72291, 0.93320, 1.4059, 2.4197, 4.5559, 9.0818", \
                        "0.63532, 0.72302, 0.93317, 1.4060, 2.4195, 4.5558, 9.0817", \
                        "0.63496, 0.72289, 0.93311, 1.4059, 2.4194, 4.5558, 9.0814", \
                        "0.63555, 0.72330, 0.93388, 1.4064, 2.4198, 4.5558, 9.0813");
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
                    values ("0.17166, 0.19921, 0.27245, 0.46326, 0.96115, 2.2788, 5.7904", \
                        "0.17783, 0.20502, 0.27755, 0.46784, 0.96623, 2.2847, 5.7967", \
                        "0.19297, 0.21976, 0.29144, 0.48076, 0.97926, 2.2989, 5.8119", \
                        "0.23012, 0.25644, 0.32738, 0.51589, 1.0140, 2.3345, 5.8488", \
                        "0.32588, 0.35193, 0.42229, 0.60995, 1.1076, 2.4282, 5.9437", \
                        "0.55473, 0.58129, 0.65249, 0.84064, 1.3383, 2.6593, 6.1756", \
                        "1.0341, 1.0777, 1.1755, 1.3763, 1.8789, 3.2025, 6.7203");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.62588, 0.70941, 0.90756, 1.3554, 2.3390, 4.4857, 9.2170", \
                        "0.62413, 0.70824, 0.90690, 1.3548, 2.3385, 4.4852, 9.2165", \
                        "0.62180, 0.70685, 0.90679, 1.3557, 2.3399, 4.4868, 9.2182", \
                        "0.61786, 0.70413, 0.90655, 1.3582, 2.3443, 4.4921, 9.2239", \
                        "0.61439, 0.70120, 0.90584, 1.3612, 2.3496, 4.4980, 9.2299", \
                        "0.63772, 0.72165, 0.92384, 1.3787, 2.3664, 4.5111, 9.2369", \
                        "0.68990, 0.79087, 1.0123, 1.4548, 2.4288, 4.5607, 9.2693");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13243, 0.16733, 0.25903, 0.49885, 1.1350, 2.8335, 7.3695", \
                        "0.13263, 0.16735, 0.25894, 0.49887, 1.1350, 2.8336, 7.3695", \
                        "0.13235, 0.16710, 0.25886, 0.49888, 1.1350, 2.8335, 7.3695", \
                        "0.13233, 0.16693, 0.25865, 0.49886, 1.1350, 2.8335, 7.3695", \
                        "0.13202, 0.16671, 0.25866, 0.49877, 1.1350, 2.8336, 7.3695", \
                        "0.14481, 0.17575, 0.26066, 0.49899, 1.1351, 2.8336, 7.3695", \
                        "0.22349, 0.25429, 0.32121, 0.51654, 1.1351, 2.8336, 7.3695");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63401, 0.72203, 0.93246, 1.4054, 2.4192, 4.5551, 9.0808", \
                        "0.63415, 0.72175, 0.93235, 1.4055, 2.4191, 4.5551, 9.0809", \
                        "0.63441, 0.72194, 0.93234, 1.4056, 2.4193, 4.5552, 9.0810", \
                        "0.63476, 0.72235, 0.93292, 1.4057, 2.4193, 4.5552, 9.0810", \
                        "0.63294, 0.72082, 0.93188, 1.4053, 2.4189, 4.5548, 9.0806", \
                        "0.63805, 0.71595, 0.91676, 1.3955, 2.4139, 4.5521, 9.0787", \
                        "0.79825, 0.84444, 0.99305, 1.4000, 2.3791, 4.5353, 9.0688");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25553, 0.28418, 0.35951, 0.55778, 1.0839, 2.4874, 6.2349", \
                        "0.26072, 0.28929, 0.36460, 0.56307, 1.0894, 2.4929, 6.2404", \
                        "0.27250, 0.30082, 0.37605, 0.57499, 1.1022, 2.5063, 6.2539", \
                        "0.30115, 0.32944, 0.40468, 0.60443, 1.1335, 2.5390, 6.2873", \
                        "0.37607, 0.40410, 0.47878, 0.67802, 1.2077, 2.6149, 6.3643", \
                        "0.53705, 0.56479, 0.63876, 0.83703, 1.3660, 2.7742, 6.5252", \
                        "0.86599, 0.89346, 0.96751, 1.1682, 1.7029, 3.1168, 6.8724");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.67434, 0.75347, 0.94483, 1.3856, 2.3635, 4.5061, 9.2344", \
                        "0.67926, 0.75856, 0.95028, 1.3913, 2.3695, 4.5121, 9.2405", \
                        "0.69256, 0.77234, 0.96490, 1.4069, 2.3856, 4.5285, 9.2569", \
                        "0.73045, 0.81121, 1.0056, 1.4496, 2.4297, 4.5732, 9.3018", \
                        "0.83397, 0.91602, 1.1133, 1.5610, 2.5438, 4.6884, 9.4177", \
                        "1.0990, 1.1818, 1.3809, 1.8325, 2.8197, 4.9671, 9.6967", \
                        "1.7345, 1.8180, 2.0187, 2.4735, 3.4659, 5.6184, 10.351");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14707, 0.18044, 0.26932, 0.50807, 1.1470, 2.8540, 7.4130", \
                        "0.14727, 0.18027, 0.26939, 0.50809, 1.1470, 2.8540, 7.4129", \
                        "0.14724, 0.18046, 0.26924, 0.50805, 1.1470, 2.8540, 7.4130", \
                        "0.14712, 0.18053, 0.26933, 0.50800, 1.1470, 2.8540, 7.4130", \
                        "0.14706, 0.18022, 0.26950, 0.50813, 1.1470, 2.8540, 7.4129", \
                        "0.14839, 0.18155, 0.26989, 0.50825, 1.1469, 2.8540, 7.4130", \
                        "0.15071, 0.18358, 0.27187, 0.51017, 1.1474, 2.8540, 7.4131");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63646, 0.72359, 0.93401, 1.4070, 2.4206, 4.5564, 9.0821", \
                        "0.63607, 0.72356, 0.93404, 1.4070, 2.4204, 4.5565, 9.0822", \
                        "0.63627, 0.72365, 0.93419, 1.4071, 2.4206, 4.5564, 9.0821", \
                        "0.63619, 0.72386, 0.93440, 1.4072, 2.4206, 4.5565, 9.0821", \
                        "0.63687, 0.72440, 0.93463, 1.4074, 2.4207, 4.5564, 9.0822", \
                        "0.63676, 0.72460, 0.93489, 1.4078, 2.4209, 4.5566, 9.0820", \
                        "0.63756, 0.72525, 0.93577, 1.4086, 2.4215, 4.5566, 9.0822");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018244, 0.019800, 0.023940, 0.034970, 0.064498, 0.14198, 0.32980", \
                        "0.018253, 0.019805, 0.023949, 0.034999, 0.064547, 0.14205, 0.32991", \
                        "0.018299, 0.019830, 0.023976, 0.035091, 0.064730, 0.14230, 0.33027", \
                        "0.018684, 0.020226, 0.024403, 0.035634, 0.065460, 0.14320, 0.33143", \
                        "0.021042, 0.022569, 0.026708, 0.037919, 0.067836, 0.14583, 0.33460", \
                        "0.026756, 0.028262, 0.032363, 0.043515, 0.073406, 0.15175, 0.34184", \
                        "0.038623, 0.040114, 0.044172, 0.055371, 0.085533, 0.16468, 0.35787");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010236, 0.0091957, 0.0063802, -0.0012075, -0.021542, -0.075920, -0.22115", \
                        "0.010179, 0.0091427, 0.0063306, -0.0012564, -0.021589, -0.075964, -0.22119", \
                        "0.010100, 0.0090663, 0.0062607, -0.0013163, -0.021639, -0.076009, -0.22124", \
                        "0.0099978, 0.0089696, 0.0061803, -0.0013730, -0.021679, -0.076032, -0.22125", \
                        "0.0098761, 0.0088559, 0.0060840, -0.0014343, -0.021697, -0.076022, -0.22122", \
                        "0.0098684, 0.0088344, 0.0060615, -0.0014375, -0.021661, -0.075940, -0.22111", \
                        "0.010129, 0.0090859, 0.0062905, -0.0012256, -0.021428, -0.075652, -0.22079");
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
                    values ("0.19232, 0.21972, 0.29157, 0.47939, 0.97435, 2.2903, 5.8009", \
                        "0.19761, 0.22488, 0.29656, 0.48438, 0.97960, 2.2958, 5.8067", \
                        "0.20987, 0.23692, 0.30834, 0.49633, 0.99224, 2.3091, 5.8204", \
                        "0.24084, 0.26759, 0.33866, 0.52654, 1.0231, 2.3410, 5.8529", \
                        "0.30674, 0.33301, 0.40314, 0.59005, 1.0864, 2.4050, 5.9178", \
                        "0.43488, 0.46112, 0.53111, 0.71792, 1.2146, 2.5342, 6.0482", \
                        "0.68864, 0.71455, 0.78442, 0.97391, 1.4782, 2.8063, 6.3259");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.67434, 0.75347, 0.94483, 1.3856, 2.3635, 4.5061, 9.2344", \
                        "0.67926, 0.75856, 0.95028, 1.3913, 2.3695, 4.5121, 9.2405", \
                        "0.69256, 0.77234, 0.96490, 1.4069, 2.3856, 4.5285, 9.2569", \
                        "0.73045, 0.81121, 1.0056, 1.4496, 2.4297, 4.5732, 9.3018", \
                        "0.83397, 0.91602, 1.1133, 1.5610, 2.5438, 4.6884, 9.4177", \
                        "1.0990, 1.1818, 1.3809, 1.8325, 2.8197, 4.9671, 9.6967", \
                        "1.7345, 1.8180, 2.0187, 2.4735, 3.4659, 5.6184, 10.351");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13872, 0.17196, 0.26102, 0.49896, 1.1350, 2.8335, 7.3695", \
                        "0.13844, 0.17195, 0.26102, 0.49902, 1.1350, 2.8336, 7.3695", \
                        "0.13845, 0.17203, 0.26099, 0.49903, 1.1350, 2.8336, 7.3695", \
                        "0.13853, 0.17211, 0.26100, 0.49898, 1.1350, 2.8336, 7.3695", \
                        "0.13865, 0.17211, 0.26104, 0.49908, 1.1350, 2.8335, 7.3695", \
                        "0.14068, 0.17376, 0.26243, 0.49950, 1.1350, 2.8336, 7.3695", \
                        "0.14258, 0.17542, 0.26450, 0.50234, 1.1367, 2.8337, 7.3696");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63646, 0.72359, 0.93401, 1.4070, 2.4206, 4.5564, 9.0821", \
                        "0.63607, 0.72356, 0.93404, 1.4070, 2.4204, 4.5565, 9.0822", \
                        "0.63627, 0.72365, 0.93419, 1.4071, 2.4206, 4.5564, 9.0821", \
                        "0.63619, 0.72386, 0.93440, 1.4072, 2.4206, 4.5565, 9.0821", \
                        "0.63687, 0.72440, 0.93463, 1.4074, 2.4207, 4.5564, 9.0822", \
                        "0.63676, 0.72460, 0.93489, 1.4078, 2.4209, 4.5566, 9.0820", \
                        "0.63756, 0.72525, 0.93577, 1.4086, 2.4215, 4.5566, 9.0822");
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
                    values ("0.25553, 0.28418, 0.35951, 0.55778, 1.0839, 2.4874, 6.2349", \
                        "0.26072, 0.28929, 0.36460, 0.56307, 1.0894, 2.4929, 6.2404", \
                        "0.27250, 0.30082, 0.37605, 0.57499, 1.1022, 2.5063, 6.2539", \
                        "0.30115, 0.32944, 0.40468, 0.60443, 1.1335, 2.5390, 6.2873", \
                        "0.37607, 0.40410, 0.47878, 0.67802, 1.2077, 2.6149, 6.3643", \
                        "0.53705, 0.56479, 0.63876, 0.83703, 1.3660, 2.7742, 6.5252", \
                        "0.86599, 0.89346, 0.96751, 1.1682, 1.7029, 3.1168, 6.8724");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.65503, 0.73419, 0.92608, 1.3684, 2.3488, 4.4936, 9.2236", \
                        "0.66136, 0.74056, 0.93245, 1.3747, 2.3550, 4.4998, 9.2298", \
                        "0.67617, 0.75589, 0.94848, 1.3912, 2.3716, 4.5164, 9.2464", \
                        "0.71524, 0.79622, 0.99088, 1.4354, 2.4166, 4.5616, 9.2917", \
                        "0.82071, 0.90302, 1.1005, 1.5484, 2.5316, 4.6772, 9.4075", \
                        "1.0885, 1.1712, 1.3704, 1.8219, 2.8089, 4.9563, 9.6865", \
                        "1.7256, 1.8090, 2.0096, 2.4643, 3.4565, 5.6088, 10.342");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14707, 0.18044, 0.26932, 0.50807, 1.1470, 2.8540, 7.4130", \
                        "0.14727, 0.18027, 0.26939, 0.50809, 1.1470, 2.8540, 7.4129", \
                        "0.14724, 0.18046, 0.26924, 0.50805, 1.1470, 2.8540, 7.4130", \
                        "0.14712, 0.18053, 0.26933, 0.50800, 1.1470, 2.8540, 7.4130", \
                        "0.14706, 0.18022, 0.26950, 0.50813, 1.1470, 2.8540, 7.4129", \
                        "0.14839, 0.18155, 0.26989, 0.50825, 1.1469, 2.8540, 7.4130", \
                        "0.15071, 0.18358, 0.27187, 0.51017, 1.1474, 2.8540, 7.4131");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63327, 0.72095, 0.93176, 1.4050, 2.4187, 4.5548, 9.0808", \
                        "0.63323, 0.72132, 0.93170, 1.4051, 2.4189, 4.5548, 9.0806", \
                        "0.63367, 0.72088, 0.93172, 1.4050, 2.4189, 4.5548, 9.0808", \
                        "0.63336, 0.72097, 0.93182, 1.4050, 2.4188, 4.5548, 9.0806", \
                        "0.63369, 0.72144, 0.93203, 1.4051, 2.4187, 4.5547, 9.0806", \
                        "0.63361, 0.72144, 0.93233, 1.4053, 2.4188, 4.5548, 9.0807", \
                        "0.63461, 0.72254, 0.93300, 1.4060, 2.4193, 4.5549, 9.0807");
                }
            }
        }
    }
}
