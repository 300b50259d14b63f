/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__tt_n40C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.017106;
        leakage_power () {
            value : 0.019335;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.015559;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.014871;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.018657;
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
            capacitance : 0.0079831;
            rise_capacitance : 0.0051882;
            fall_capacitance : 0.010778;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010312;
            rise_capacitance : 0.0010314;
            fall_capacitance : 0.0010311;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00098016;
            rise_capacitance : 0.00097948;
            fall_capacitance : 0.00098084;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.062097;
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
                    values ("0.16312, 0.18056, 0.22598, 0.34278, 0.64356, 1.4365, 3.5504", \
                        "0.16736, 0.18479, 0.23014, 0.34695, 0.64795, 1.4410, 3.5548", \
                        "0.17711, 0.19437, 0.23927, 0.35560, 0.65713, 1.4509, 3.5649", \
                        "0.19751, 0.21444, 0.25873, 0.37439, 0.67681, 1.4724, 3.5873", \
                        "0.24567, 0.26254, 0.30649, 0.42135, 0.72353, 1.5210, 3.6378", \
                        "0.41994, 0.44365, 0.49743, 0.60921, 0.88651, 1.6251, 3.7451", \
                        "0.76632, 0.80338, 0.88770, 1.0575, 1.3690, 2.1061, 4.0507");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17318, 0.18617, 0.21822, 0.29633, 0.48727, 0.95539, 2.1065", \
                        "0.17802, 0.19107, 0.22315, 0.30129, 0.49220, 0.96029, 2.1114", \
                        "0.19140, 0.20446, 0.23664, 0.31487, 0.50574, 0.97377, 2.1248", \
                        "0.22523, 0.23824, 0.27055, 0.34901, 0.53996, 1.0079, 2.1588", \
                        "0.30352, 0.31650, 0.34904, 0.42810, 0.61957, 1.0876, 2.2386", \
                        "0.45219, 0.46539, 0.49821, 0.57858, 0.77204, 1.2416, 2.3938", \
                        "0.71883, 0.73249, 0.76603, 0.84559, 1.0399, 1.5169, 2.6754");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.086923, 0.10566, 0.15646, 0.29264, 0.65689, 1.6306, 4.2314", \
                        "0.086906, 0.10592, 0.15651, 0.29243, 0.65680, 1.6307, 4.2315", \
                        "0.086899, 0.10589, 0.15652, 0.29263, 0.65690, 1.6307, 4.2314", \
                        "0.087006, 0.10587, 0.15644, 0.29255, 0.65679, 1.6306, 4.2314", \
                        "0.087762, 0.10617, 0.15672, 0.29264, 0.65690, 1.6306, 4.2313", \
                        "0.12571, 0.14297, 0.18199, 0.29425, 0.65711, 1.6307, 4.2314", \
                        "0.18422, 0.20928, 0.26535, 0.38073, 0.67097, 1.6309, 4.2316");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079216, 0.092746, 0.12749, 0.21329, 0.41576, 0.88429, 1.9793", \
                        "0.079203, 0.092773, 0.12748, 0.21330, 0.41577, 0.88429, 1.9793", \
                        "0.079897, 0.093313, 0.12795, 0.21358, 0.41580, 0.88430, 1.9793", \
                        "0.085031, 0.098412, 0.13036, 0.21327, 0.41573, 0.88425, 1.9792", \
                        "0.094415, 0.10841, 0.14303, 0.22066, 0.41574, 0.88426, 1.9793", \
                        "0.11786, 0.13115, 0.16399, 0.24414, 0.43263, 0.88495, 1.9795", \
                        "0.17537, 0.19011, 0.22438, 0.29863, 0.47887, 0.92329, 1.9845");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026602, 0.028980, 0.035131, 0.051105, 0.093104, 0.20719, 0.51029", \
                        "0.026655, 0.028971, 0.035061, 0.050942, 0.092998, 0.20707, 0.51003", \
                        "0.027422, 0.029674, 0.035649, 0.051373, 0.092878, 0.20709, 0.51024", \
                        "0.030274, 0.032503, 0.038399, 0.054022, 0.095311, 0.20817, 0.51154", \
                        "0.037250, 0.039722, 0.046032, 0.062021, 0.10350, 0.21271, 0.51632", \
                        "0.051166, 0.054288, 0.062049, 0.080362, 0.12370, 0.23386, 0.52857", \
                        "0.080430, 0.084491, 0.094474, 0.11740, 0.16770, 0.28270, 0.57468");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023519, 0.022225, 0.018693, 0.0090721, -0.016719, -0.085564, -0.26928", \
                        "0.023255, 0.021970, 0.018461, 0.0088437, -0.016960, -0.085807, -0.26953", \
                        "0.022968, 0.021699, 0.018182, 0.0085672, -0.017247, -0.086061, -0.26981", \
                        "0.022740, 0.021461, 0.017960, 0.0083852, -0.017413, -0.086271, -0.27001", \
                        "0.022494, 0.021212, 0.017727, 0.0082196, -0.017515, -0.086343, -0.27009", \
                        "0.022392, 0.021094, 0.017608, 0.0081489, -0.017480, -0.086272, -0.27000", \
                        "0.022672, 0.021357, 0.017844, 0.0083802, -0.017172, -0.085870, -0.26960");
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
                    values ("0.16312, 0.18056, 0.22598, 0.34278, 0.64356, 1.4365, 3.5504", \
                        "0.16736, 0.18479, 0.23014, 0.34695, 0.64795, 1.4410, 3.5548", \
                        "0.17711, 0.19437, 0.23927, 0.35560, 0.65713, 1.4509, 3.5649", \
                        "0.19751, 0.21444, 0.25873, 0.37439, 0.67681, 1.4724, 3.5873", \
                        "0.24567, 0.26254, 0.30649, 0.42135, 0.72353, 1.5210, 3.6378", \
                        "0.34254, 0.36019, 0.40546, 0.52193, 0.82558, 1.6251, 3.7451", \
                        "0.53090, 0.55027, 0.59927, 0.72232, 1.0363, 1.8480, 3.9773");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17318, 0.18617, 0.21822, 0.29633, 0.48727, 0.95539, 2.1065", \
                        "0.17802, 0.19107, 0.22315, 0.30129, 0.49220, 0.96029, 2.1114", \
                        "0.19140, 0.20446, 0.23664, 0.31487, 0.50574, 0.97377, 2.1248", \
                        "0.22523, 0.23824, 0.27055, 0.34901, 0.53996, 1.0079, 2.1588", \
                        "0.30352, 0.31650, 0.34904, 0.42810, 0.61957, 1.0876, 2.2386", \
                        "0.45219, 0.46539, 0.49821, 0.57858, 0.77204, 1.2416, 2.3938", \
                        "0.71883, 0.73249, 0.76603, 0.84559, 1.0399, 1.5169, 2.6754");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.086923, 0.10566, 0.15646, 0.29264, 0.65689, 1.6306, 4.2314", \
                        "0.086906, 0.10592, 0.15651, 0.29243, 0.65680, 1.6307, 4.2315", \
                        "0.086899, 0.10589, 0.15652, 0.29263, 0.65690, 1.6307, 4.2314", \
                        "0.087006, 0.10587, 0.15644, 0.29255, 0.65679, 1.6306, 4.2314", \
                        "0.087762, 0.10617, 0.15672, 0.29264, 0.65690, 1.6306, 4.2313", \
                        "0.090184, 0.10869, 0.15835, 0.29374, 0.65711, 1.6307, 4.2314", \
                        "0.094832, 0.11290, 0.16225, 0.29693, 0.65986, 1.6309, 4.2316");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079216, 0.092746, 0.12749, 0.21329, 0.41576, 0.88429, 1.9793", \
                        "0.079203, 0.092773, 0.12748, 0.21330, 0.41577, 0.88429, 1.9793", \
                        "0.079240, 0.092684, 0.12747, 0.21325, 0.41575, 0.88430, 1.9793", \
                        "0.079261, 0.092710, 0.12749, 0.21327, 0.41573, 0.88425, 1.9792", \
                        "0.079596, 0.092958, 0.12763, 0.21333, 0.41574, 0.88426, 1.9793", \
                        "0.084015, 0.096621, 0.13038, 0.21528, 0.41724, 0.88495, 1.9795", \
                        "0.094118, 0.10593, 0.13688, 0.21763, 0.42042, 0.89314, 1.9845");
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
                    values ("0.099311, 0.11471, 0.15548, 0.26153, 0.53716, 1.2649, 3.2028", \
                        "0.10520, 0.12042, 0.16080, 0.26641, 0.54218, 1.2704, 3.2086", \
                        "0.11946, 0.13442, 0.17428, 0.27930, 0.55503, 1.2839, 3.2228", \
                        "0.15537, 0.17011, 0.20949, 0.31387, 0.58936, 1.3187, 3.2584", \
                        "0.24289, 0.25790, 0.29753, 0.40186, 0.67714, 1.4068, 3.3474", \
                        "0.41994, 0.44365, 0.49743, 0.60921, 0.88651, 1.6171, 3.5588", \
                        "0.76632, 0.80338, 0.88770, 1.0575, 1.3690, 2.1061, 4.0507");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093663, 0.10660, 0.13889, 0.21786, 0.40998, 0.87912, 2.0310", \
                        "0.089670, 0.10274, 0.13524, 0.21443, 0.40676, 0.87606, 2.0281", \
                        "0.085275, 0.098537, 0.13138, 0.21097, 0.40371, 0.87333, 2.0256", \
                        "0.081612, 0.095658, 0.12846, 0.20829, 0.40133, 0.87115, 2.0234", \
                        "0.069630, 0.085880, 0.12343, 0.20782, 0.40005, 0.86909, 2.0205", \
                        "0.040022, 0.058636, 0.10218, 0.19577, 0.40294, 0.87144, 2.0204", \
                        "-0.049684, -0.024256, 0.034803, 0.15170, 0.38389, 0.89041, 2.0417");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076996, 0.096538, 0.14781, 0.28335, 0.64314, 1.6038, 4.1691", \
                        "0.077073, 0.096593, 0.14787, 0.28330, 0.64314, 1.6037, 4.1692", \
                        "0.077074, 0.096551, 0.14801, 0.28324, 0.64305, 1.6038, 4.1693", \
                        "0.077242, 0.096579, 0.14787, 0.28345, 0.64316, 1.6037, 4.1692", \
                        "0.085126, 0.10211, 0.14918, 0.28352, 0.64308, 1.6038, 4.1692", \
                        "0.12571, 0.14297, 0.18199, 0.29425, 0.64326, 1.6038, 4.1692", \
                        "0.18422, 0.20928, 0.26535, 0.38073, 0.67097, 1.6038, 4.1693");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078308, 0.092117, 0.12720, 0.21317, 0.41561, 0.88404, 1.9790", \
                        "0.078907, 0.092490, 0.12746, 0.21330, 0.41567, 0.88409, 1.9791", \
                        "0.079897, 0.093313, 0.12795, 0.21358, 0.41580, 0.88414, 1.9791", \
                        "0.085031, 0.098412, 0.13036, 0.21298, 0.41563, 0.88410, 1.9790", \
                        "0.094415, 0.10841, 0.14303, 0.22066, 0.41463, 0.88280, 1.9784", \
                        "0.11786, 0.13115, 0.16399, 0.24414, 0.43263, 0.88174, 1.9754", \
                        "0.17537, 0.19011, 0.22438, 0.29863, 0.47887, 0.92329, 1.9745");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14508, 0.16218, 0.20639, 0.32046, 0.61893, 1.4114, 3.5253", \
                        "0.14970, 0.16669, 0.21080, 0.32490, 0.62357, 1.4162, 3.5302", \
                        "0.16111, 0.17789, 0.22167, 0.33579, 0.63512, 1.4284, 3.5427", \
                        "0.19016, 0.20679, 0.25029, 0.36427, 0.66431, 1.4587, 3.5737", \
                        "0.25401, 0.27069, 0.31420, 0.42794, 0.72789, 1.5231, 3.6392", \
                        "0.38127, 0.39885, 0.44413, 0.56050, 0.86296, 1.6600, 3.7779", \
                        "0.63822, 0.65782, 0.70713, 0.83079, 1.1453, 1.9557, 4.0824");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10823, 0.12090, 0.15276, 0.23112, 0.42262, 0.89123, 2.0426", \
                        "0.11340, 0.12615, 0.15805, 0.23650, 0.42807, 0.89670, 2.0481", \
                        "0.12838, 0.14120, 0.17330, 0.25195, 0.44369, 0.91243, 2.0639", \
                        "0.17033, 0.18336, 0.21589, 0.29512, 0.48741, 0.95644, 2.1080", \
                        "0.27512, 0.28835, 0.32138, 0.40159, 0.59510, 1.0652, 2.2176", \
                        "0.51555, 0.53119, 0.56653, 0.64815, 0.84367, 1.3163, 2.4712", \
                        "1.0164, 1.0405, 1.0947, 1.2026, 1.4076, 1.8847, 3.0450");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.086997, 0.10573, 0.15651, 0.29242, 0.65684, 1.6306, 4.2314", \
                        "0.087043, 0.10586, 0.15642, 0.29262, 0.65675, 1.6305, 4.2315", \
                        "0.086927, 0.10587, 0.15654, 0.29258, 0.65677, 1.6305, 4.2315", \
                        "0.086970, 0.10566, 0.15651, 0.29257, 0.65679, 1.6306, 4.2315", \
                        "0.087685, 0.10629, 0.15664, 0.29263, 0.65692, 1.6305, 4.2314", \
                        "0.089273, 0.10787, 0.15823, 0.29371, 0.65702, 1.6307, 4.2316", \
                        "0.091990, 0.11039, 0.16010, 0.29574, 0.65946, 1.6309, 4.2316");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079225, 0.092890, 0.12773, 0.21346, 0.41588, 0.88431, 1.9794", \
                        "0.079231, 0.092874, 0.12776, 0.21347, 0.41588, 0.88436, 1.9792", \
                        "0.079251, 0.092952, 0.12780, 0.21357, 0.41591, 0.88432, 1.9794", \
                        "0.079551, 0.093193, 0.12809, 0.21376, 0.41603, 0.88438, 1.9794", \
                        "0.082245, 0.095291, 0.12950, 0.21451, 0.41641, 0.88464, 1.9794", \
                        "0.11141, 0.12065, 0.14671, 0.22089, 0.41845, 0.88561, 1.9800", \
                        "0.19026, 0.20189, 0.22979, 0.28740, 0.44360, 0.89058, 1.9823");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023271, 0.025775, 0.032230, 0.048724, 0.091696, 0.20569, 0.50886", \
                        "0.023412, 0.025900, 0.032326, 0.048834, 0.091850, 0.20587, 0.50906", \
                        "0.024005, 0.026449, 0.032811, 0.049345, 0.092516, 0.20667, 0.50993", \
                        "0.026388, 0.028809, 0.035130, 0.051659, 0.095007, 0.20941, 0.51283", \
                        "0.032687, 0.035137, 0.041505, 0.058039, 0.10142, 0.21605, 0.51974", \
                        "0.046124, 0.048693, 0.055293, 0.072164, 0.11594, 0.23096, 0.53519", \
                        "0.074145, 0.076965, 0.084059, 0.10181, 0.14693, 0.26370, 0.56959");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013187, 0.011871, 0.0083159, -0.0012765, -0.027005, -0.095783, -0.27948", \
                        "0.013141, 0.011829, 0.0082760, -0.0013083, -0.027032, -0.095808, -0.27950", \
                        "0.013146, 0.011841, 0.0083071, -0.0012564, -0.026958, -0.095719, -0.27941", \
                        "0.013335, 0.012040, 0.0085347, -0.00097670, -0.026634, -0.095366, -0.27904", \
                        "0.014195, 0.012889, 0.0093786, -0.000098152, -0.025684, -0.094351, -0.27800", \
                        "0.016829, 0.015479, 0.011898, 0.0023612, -0.023217, -0.091891, -0.27542", \
                        "0.023454, 0.022053, 0.018355, 0.0086243, -0.017108, -0.085775, -0.26943");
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
                    values ("0.10992, 0.12542, 0.16579, 0.27044, 0.54441, 1.2710, 3.2085", \
                        "0.11457, 0.12996, 0.17016, 0.27478, 0.54900, 1.2759, 3.2135", \
                        "0.12600, 0.14117, 0.18111, 0.28571, 0.56039, 1.2879, 3.2258", \
                        "0.15126, 0.16621, 0.20571, 0.30994, 0.58480, 1.3130, 3.2515", \
                        "0.19812, 0.21318, 0.25279, 0.35682, 0.63165, 1.3604, 3.2997", \
                        "0.28386, 0.29960, 0.34053, 0.44718, 0.72542, 1.4567, 3.3980", \
                        "0.44726, 0.46488, 0.50935, 0.62203, 0.91087, 1.6568, 3.6083");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10823, 0.12090, 0.15276, 0.23112, 0.42262, 0.89123, 2.0426", \
                        "0.11340, 0.12615, 0.15805, 0.23650, 0.42807, 0.89670, 2.0481", \
                        "0.12838, 0.14120, 0.17330, 0.25195, 0.44369, 0.91243, 2.0639", \
                        "0.17033, 0.18336, 0.21589, 0.29512, 0.48741, 0.95644, 2.1080", \
                        "0.27512, 0.28835, 0.32138, 0.40159, 0.59510, 1.0652, 2.2176", \
                        "0.51555, 0.53119, 0.56653, 0.64815, 0.84367, 1.3163, 2.4712", \
                        "1.0164, 1.0405, 1.0947, 1.2026, 1.4076, 1.8847, 3.0450");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079640, 0.098361, 0.14874, 0.28355, 0.64305, 1.6037, 4.1693", \
                        "0.079663, 0.098306, 0.14894, 0.28354, 0.64314, 1.6038, 4.1692", \
                        "0.079560, 0.098305, 0.14895, 0.28348, 0.64315, 1.6038, 4.1692", \
                        "0.079580, 0.098464, 0.14887, 0.28355, 0.64314, 1.6038, 4.1693", \
                        "0.080730, 0.099523, 0.14947, 0.28357, 0.64308, 1.6038, 4.1693", \
                        "0.082385, 0.10103, 0.15115, 0.28576, 0.64380, 1.6038, 4.1692", \
                        "0.085020, 0.10343, 0.15302, 0.28758, 0.64742, 1.6057, 4.1694");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079225, 0.092890, 0.12773, 0.21346, 0.41588, 0.88431, 1.9794", \
                        "0.079231, 0.092874, 0.12776, 0.21347, 0.41588, 0.88436, 1.9792", \
                        "0.079251, 0.092952, 0.12780, 0.21357, 0.41591, 0.88432, 1.9794", \
                        "0.079551, 0.093193, 0.12809, 0.21376, 0.41603, 0.88438, 1.9794", \
                        "0.082245, 0.095291, 0.12950, 0.21451, 0.41641, 0.88464, 1.9794", \
                        "0.11141, 0.12065, 0.14671, 0.22089, 0.41845, 0.88561, 1.9800", \
                        "0.19026, 0.20189, 0.22979, 0.28740, 0.44360, 0.89058, 1.9823");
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
                    values ("0.14508, 0.16218, 0.20639, 0.32046, 0.61893, 1.4114, 3.5253", \
                        "0.14970, 0.16669, 0.21080, 0.32490, 0.62357, 1.4162, 3.5302", \
                        "0.16111, 0.17789, 0.22167, 0.33579, 0.63512, 1.4284, 3.5427", \
                        "0.19016, 0.20679, 0.25029, 0.36427, 0.66431, 1.4587, 3.5737", \
                        "0.25401, 0.27069, 0.31420, 0.42794, 0.72789, 1.5231, 3.6392", \
                        "0.38127, 0.39885, 0.44413, 0.56050, 0.86296, 1.6600, 3.7779", \
                        "0.63822, 0.65782, 0.70713, 0.83079, 1.1453, 1.9557, 4.0824");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10211, 0.11473, 0.14648, 0.22487, 0.41658, 0.88546, 2.0371", \
                        "0.10775, 0.12039, 0.15215, 0.23060, 0.42230, 0.89118, 2.0429", \
                        "0.12355, 0.13641, 0.16842, 0.24702, 0.43881, 0.90767, 2.0594", \
                        "0.16676, 0.17974, 0.21214, 0.29128, 0.48345, 0.95256, 2.1043", \
                        "0.27262, 0.28567, 0.31844, 0.39843, 0.59174, 1.0618, 2.2143", \
                        "0.51333, 0.52891, 0.56418, 0.64544, 0.84069, 1.3131, 2.4679", \
                        "1.0137, 1.0379, 1.0921, 1.2000, 1.4048, 1.8817, 3.0418");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.086997, 0.10573, 0.15651, 0.29242, 0.65684, 1.6306, 4.2314", \
                        "0.087043, 0.10586, 0.15642, 0.29262, 0.65675, 1.6305, 4.2315", \
                        "0.086927, 0.10587, 0.15654, 0.29258, 0.65677, 1.6305, 4.2315", \
                        "0.086970, 0.10566, 0.15651, 0.29257, 0.65679, 1.6306, 4.2315", \
                        "0.087685, 0.10629, 0.15664, 0.29263, 0.65692, 1.6305, 4.2314", \
                        "0.089273, 0.10787, 0.15823, 0.29371, 0.65702, 1.6307, 4.2316", \
                        "0.091990, 0.11039, 0.16010, 0.29574, 0.65946, 1.6309, 4.2316");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077699, 0.091645, 0.12689, 0.21302, 0.41551, 0.88397, 1.9790", \
                        "0.077703, 0.091631, 0.12687, 0.21301, 0.41548, 0.88400, 1.9790", \
                        "0.077773, 0.091679, 0.12695, 0.21301, 0.41551, 0.88401, 1.9791", \
                        "0.078116, 0.091889, 0.12711, 0.21308, 0.41555, 0.88402, 1.9790", \
                        "0.081155, 0.094146, 0.12850, 0.21388, 0.41595, 0.88425, 1.9791", \
                        "0.11114, 0.12025, 0.14587, 0.22024, 0.41797, 0.88521, 1.9798", \
                        "0.19005, 0.20185, 0.22952, 0.28736, 0.44338, 0.89021, 1.9820");
                }
            }
        }
    }
}
