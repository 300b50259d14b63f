/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ff_027C_1v95") {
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.031748;
        leakage_power () {
            value : 0.040049;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.046700;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.028900;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.034597;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.027946;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.035551;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.016797;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.023448;
            when : "A0&A1&S";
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
        pin ("A0") {
            direction : "input";
            capacitance : 0.0066624;
            rise_capacitance : 0.0066626;
            fall_capacitance : 0.0066622;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0063615;
            rise_capacitance : 0.0063613;
            fall_capacitance : 0.0063616;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0050904;
            rise_capacitance : 0.0050927;
            fall_capacitance : 0.0050881;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.11543;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044806, 0.052536, 0.072449, 0.12402, 0.25934, 0.61867, 1.5771", \
                        "0.048486, 0.056137, 0.075865, 0.12735, 0.26283, 0.62221, 1.5807", \
                        "0.058429, 0.065895, 0.085343, 0.13661, 0.27214, 0.63187, 1.5905", \
                        "0.079496, 0.089266, 0.11060, 0.16132, 0.29647, 0.65637, 1.6153", \
                        "0.11108, 0.12598, 0.15859, 0.22270, 0.35770, 0.71682, 1.6758", \
                        "0.16836, 0.18860, 0.23473, 0.32936, 0.50296, 0.86145, 1.8186", \
                        "0.28739, 0.31440, 0.37548, 0.50435, 0.75623, 1.2028, 2.1547");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028221, 0.032848, 0.042842, 0.063662, 0.10997, 0.22650, 0.53642", \
                        "0.030290, 0.035070, 0.045311, 0.066362, 0.11279, 0.22935, 0.53910", \
                        "0.035462, 0.041610, 0.053634, 0.075885, 0.12278, 0.23936, 0.54923", \
                        "0.037953, 0.046978, 0.065374, 0.096127, 0.14650, 0.26308, 0.57273", \
                        "0.030163, 0.042435, 0.068585, 0.11693, 0.19200, 0.31635, 0.62527", \
                        "-0.0014346, 0.015112, 0.050537, 0.11946, 0.23823, 0.42241, 0.74494", \
                        "-0.091535, -0.068599, -0.019276, 0.076803, 0.25029, 0.53861, 0.99947");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023304, 0.033184, 0.060145, 0.13346, 0.32888, 0.85078, 2.2446", \
                        "0.023284, 0.033177, 0.060230, 0.13333, 0.32897, 0.85085, 2.2445", \
                        "0.023702, 0.033406, 0.060304, 0.13334, 0.32898, 0.85083, 2.2445", \
                        "0.033722, 0.042487, 0.065209, 0.13356, 0.32873, 0.85073, 2.2446", \
                        "0.053417, 0.066573, 0.095117, 0.15392, 0.33087, 0.85070, 2.2446", \
                        "0.088139, 0.10570, 0.14603, 0.22595, 0.38072, 0.85398, 2.2445", \
                        "0.15976, 0.17959, 0.22868, 0.33989, 0.54986, 0.96046, 2.2467");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014364, 0.018333, 0.027346, 0.048186, 0.10252, 0.25436, 0.66751", \
                        "0.015407, 0.019259, 0.028054, 0.048597, 0.10266, 0.25441, 0.66739", \
                        "0.022654, 0.025969, 0.033111, 0.051106, 0.10349, 0.25452, 0.66751", \
                        "0.036869, 0.042360, 0.052004, 0.066816, 0.10909, 0.25503, 0.66744", \
                        "0.057512, 0.066027, 0.083065, 0.10928, 0.14756, 0.26545, 0.66763", \
                        "0.094200, 0.10524, 0.12944, 0.17458, 0.24116, 0.35054, 0.68592", \
                        "0.16974, 0.18375, 0.21564, 0.27912, 0.38953, 0.56178, 0.86381");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015710, 0.017417, 0.021891, 0.033509, 0.063962, 0.14482, 0.36046", \
                        "0.015701, 0.017389, 0.021822, 0.033414, 0.063890, 0.14479, 0.36045", \
                        "0.015687, 0.017331, 0.021690, 0.033226, 0.063726, 0.14470, 0.36041", \
                        "0.015843, 0.017429, 0.021687, 0.033098, 0.063523, 0.14454, 0.36033", \
                        "0.016592, 0.018088, 0.022186, 0.033360, 0.063517, 0.14440, 0.36022", \
                        "0.019373, 0.020623, 0.024344, 0.035023, 0.064561, 0.14482, 0.36028", \
                        "0.027442, 0.028269, 0.031185, 0.040759, 0.069002, 0.14770, 0.36169");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0097726, -0.011250, -0.015344, -0.026550, -0.056724, -0.13743, -0.35303", \
                        "-0.0098581, -0.011341, -0.015421, -0.026598, -0.056748, -0.13744, -0.35302", \
                        "-0.0097722, -0.011327, -0.015462, -0.026639, -0.056766, -0.13745, -0.35303", \
                        "-0.0092169, -0.010920, -0.015254, -0.026562, -0.056734, -0.13743, -0.35301", \
                        "-0.0076907, -0.0095551, -0.014253, -0.026003, -0.056449, -0.13728, -0.35294", \
                        "-0.0041648, -0.0061651, -0.011242, -0.023833, -0.055184, -0.13660, -0.35259", \
                        "0.0042850, 0.0020510, -0.0035412, -0.017215, -0.050539, -0.13383, -0.35106");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
                sdf_cond : "A1 == 1'b0 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044806, 0.052536, 0.072449, 0.12402, 0.25934, 0.61867, 1.5771", \
                        "0.048486, 0.056137, 0.075865, 0.12735, 0.26283, 0.62221, 1.5807", \
                        "0.058429, 0.065895, 0.085343, 0.13661, 0.27214, 0.63187, 1.5905", \
                        "0.079496, 0.089266, 0.11060, 0.16132, 0.29647, 0.65637, 1.6153", \
                        "0.11108, 0.12598, 0.15859, 0.22270, 0.35770, 0.71682, 1.6758", \
                        "0.16836, 0.18860, 0.23473, 0.32936, 0.50296, 0.86145, 1.8186", \
                        "0.28739, 0.31440, 0.37548, 0.50435, 0.75623, 1.2028, 2.1547");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028218, 0.032844, 0.042836, 0.063657, 0.10997, 0.22650, 0.53642", \
                        "0.030285, 0.035068, 0.045308, 0.066358, 0.11279, 0.22935, 0.53908", \
                        "0.035435, 0.041610, 0.053633, 0.075884, 0.12278, 0.23936, 0.54921", \
                        "0.037953, 0.046978, 0.065373, 0.096127, 0.14650, 0.26308, 0.57273", \
                        "0.030163, 0.042435, 0.068585, 0.11693, 0.19200, 0.31635, 0.62527", \
                        "-0.0014351, 0.015112, 0.050537, 0.11946, 0.23823, 0.42241, 0.74494", \
                        "-0.091535, -0.068600, -0.019276, 0.076803, 0.25029, 0.53861, 0.99947");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023296, 0.033183, 0.060145, 0.13346, 0.32888, 0.85078, 2.2445", \
                        "0.023271, 0.033176, 0.060230, 0.13333, 0.32897, 0.85085, 2.2445", \
                        "0.023700, 0.033406, 0.060302, 0.13332, 0.32897, 0.85082, 2.2445", \
                        "0.033722, 0.042485, 0.065207, 0.13356, 0.32873, 0.85071, 2.2446", \
                        "0.053416, 0.066571, 0.095116, 0.15392, 0.33087, 0.85067, 2.2446", \
                        "0.088136, 0.10570, 0.14603, 0.22595, 0.38072, 0.85398, 2.2445", \
                        "0.15976, 0.17959, 0.22868, 0.33989, 0.54986, 0.96046, 2.2467");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014364, 0.018332, 0.027343, 0.048185, 0.10252, 0.25436, 0.66751", \
                        "0.015406, 0.019250, 0.028054, 0.048597, 0.10266, 0.25441, 0.66738", \
                        "0.022654, 0.025968, 0.033111, 0.051106, 0.10349, 0.25452, 0.66747", \
                        "0.036869, 0.042360, 0.052004, 0.066816, 0.10909, 0.25503, 0.66744", \
                        "0.057512, 0.066027, 0.083065, 0.10928, 0.14756, 0.26545, 0.66762", \
                        "0.094200, 0.10524, 0.12944, 0.17458, 0.24116, 0.35054, 0.68592", \
                        "0.16974, 0.18375, 0.21564, 0.27912, 0.38953, 0.56178, 0.86381");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!S";
                sdf_cond : "A1 == 1'b1 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044791, 0.052519, 0.072432, 0.12401, 0.25933, 0.61866, 1.5770", \
                        "0.048470, 0.056123, 0.075852, 0.12734, 0.26281, 0.62220, 1.5807", \
                        "0.058422, 0.065892, 0.085335, 0.13660, 0.27214, 0.63186, 1.5905", \
                        "0.079493, 0.089263, 0.11060, 0.16132, 0.29646, 0.65637, 1.6153", \
                        "0.11108, 0.12598, 0.15859, 0.22270, 0.35767, 0.71682, 1.6758", \
                        "0.16836, 0.18860, 0.23473, 0.32936, 0.50296, 0.86145, 1.8186", \
                        "0.28739, 0.31440, 0.37548, 0.50432, 0.75623, 1.2028, 2.1547");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028221, 0.032848, 0.042842, 0.063662, 0.10997, 0.22648, 0.53642", \
                        "0.030290, 0.035070, 0.045311, 0.066362, 0.11279, 0.22935, 0.53910", \
                        "0.035462, 0.041608, 0.053634, 0.075885, 0.12278, 0.23936, 0.54923", \
                        "0.037952, 0.046978, 0.065374, 0.096127, 0.14649, 0.26307, 0.57272", \
                        "0.030163, 0.042435, 0.068585, 0.11693, 0.19200, 0.31635, 0.62527", \
                        "-0.0014346, 0.015112, 0.050537, 0.11946, 0.23823, 0.42241, 0.74494", \
                        "-0.091536, -0.068599, -0.019276, 0.076803, 0.25029, 0.53860, 0.99946");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023304, 0.033184, 0.060141, 0.13344, 0.32888, 0.85077, 2.2446", \
                        "0.023284, 0.033177, 0.060229, 0.13333, 0.32897, 0.85085, 2.2445", \
                        "0.023702, 0.033406, 0.060304, 0.13334, 0.32898, 0.85083, 2.2445", \
                        "0.033719, 0.042487, 0.065209, 0.13356, 0.32873, 0.85073, 2.2446", \
                        "0.053417, 0.066573, 0.095117, 0.15392, 0.33072, 0.85070, 2.2446", \
                        "0.088139, 0.10570, 0.14603, 0.22595, 0.38072, 0.85398, 2.2445", \
                        "0.15976, 0.17959, 0.22868, 0.33977, 0.54986, 0.96046, 2.2467");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014346, 0.018333, 0.027346, 0.048186, 0.10252, 0.25434, 0.66751", \
                        "0.015407, 0.019259, 0.028054, 0.048597, 0.10266, 0.25441, 0.66739", \
                        "0.022647, 0.025969, 0.033111, 0.051106, 0.10349, 0.25451, 0.66751", \
                        "0.036855, 0.042360, 0.052003, 0.066816, 0.10909, 0.25503, 0.66744", \
                        "0.057512, 0.066027, 0.083065, 0.10928, 0.14756, 0.26544, 0.66763", \
                        "0.094200, 0.10524, 0.12944, 0.17458, 0.24116, 0.35054, 0.68592", \
                        "0.16974, 0.18375, 0.21564, 0.27912, 0.38953, 0.56178, 0.86379");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040888, 0.048668, 0.068571, 0.12003, 0.25531, 0.61449, 1.5727", \
                        "0.044979, 0.052613, 0.072353, 0.12383, 0.25921, 0.61855, 1.5770", \
                        "0.055526, 0.063012, 0.082457, 0.13372, 0.26927, 0.62885, 1.5875", \
                        "0.076893, 0.086936, 0.10874, 0.15950, 0.29470, 0.65453, 1.6134", \
                        "0.10913, 0.12418, 0.15714, 0.22164, 0.35665, 0.71581, 1.6748", \
                        "0.16737, 0.18786, 0.23399, 0.32875, 0.50253, 0.86101, 1.8182", \
                        "0.28721, 0.31425, 0.37527, 0.50413, 0.75605, 1.2026, 2.1545");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034270, 0.039090, 0.049294, 0.070229, 0.11657, 0.23302, 0.54297", \
                        "0.035628, 0.040551, 0.050932, 0.072036, 0.11844, 0.23491, 0.54490", \
                        "0.040392, 0.046384, 0.057964, 0.079998, 0.12680, 0.24334, 0.55312", \
                        "0.041522, 0.050753, 0.068956, 0.099067, 0.14896, 0.26556, 0.57521", \
                        "0.031728, 0.044249, 0.070828, 0.11927, 0.19376, 0.31776, 0.62670", \
                        "-0.00095097, 0.015728, 0.051369, 0.12070, 0.23957, 0.42334, 0.74567", \
                        "-0.091285, -0.068441, -0.019001, 0.077234, 0.25103, 0.53918, 0.99980");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023036, 0.032948, 0.060130, 0.13326, 0.32880, 0.85070, 2.2446", \
                        "0.023065, 0.033004, 0.060183, 0.13343, 0.32895, 0.85084, 2.2445", \
                        "0.023861, 0.033435, 0.060282, 0.13344, 0.32885, 0.85084, 2.2446", \
                        "0.034737, 0.043635, 0.065976, 0.13390, 0.32897, 0.85083, 2.2443", \
                        "0.054356, 0.067619, 0.096062, 0.15453, 0.33087, 0.85066, 2.2446", \
                        "0.089049, 0.10633, 0.14661, 0.22642, 0.38125, 0.85376, 2.2444", \
                        "0.16003, 0.17983, 0.22892, 0.33990, 0.55003, 0.96069, 2.2469");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015769, 0.019480, 0.028075, 0.048482, 0.10257, 0.25435, 0.66745", \
                        "0.016383, 0.020050, 0.028501, 0.048732, 0.10264, 0.25437, 0.66750", \
                        "0.022499, 0.025499, 0.032343, 0.050694, 0.10329, 0.25447, 0.66746", \
                        "0.037774, 0.042878, 0.051596, 0.065479, 0.10843, 0.25499, 0.66747", \
                        "0.058201, 0.066837, 0.083753, 0.10901, 0.14655, 0.26514, 0.66761", \
                        "0.094260, 0.10542, 0.12981, 0.17507, 0.24115, 0.34973, 0.68564", \
                        "0.16959, 0.18369, 0.21560, 0.27938, 0.38990, 0.56141, 0.86429");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011583, 0.013302, 0.017785, 0.029374, 0.059790, 0.14063, 0.35626", \
                        "0.011542, 0.013236, 0.017670, 0.029252, 0.059710, 0.14059, 0.35624", \
                        "0.011490, 0.013135, 0.017503, 0.029044, 0.059540, 0.14050, 0.35620", \
                        "0.011630, 0.013215, 0.017478, 0.028893, 0.059322, 0.14034, 0.35612", \
                        "0.012395, 0.013883, 0.017976, 0.029148, 0.059307, 0.14019, 0.35600", \
                        "0.015196, 0.016440, 0.020154, 0.030823, 0.060353, 0.14061, 0.35606", \
                        "0.023252, 0.024078, 0.026991, 0.036559, 0.064798, 0.14349, 0.35747");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0055640, -0.0070519, -0.011144, -0.022347, -0.052513, -0.13322, -0.34879", \
                        "-0.0056338, -0.0071330, -0.011217, -0.022393, -0.052534, -0.13323, -0.34880", \
                        "-0.0055131, -0.0070787, -0.011230, -0.022418, -0.052550, -0.13323, -0.34881", \
                        "-0.0049441, -0.0066517, -0.010993, -0.022315, -0.052503, -0.13321, -0.34880", \
                        "-0.0034360, -0.0052995, -0.0099979, -0.021752, -0.052208, -0.13306, -0.34872", \
                        "0.000081448, -0.0019226, -0.0070026, -0.019592, -0.050946, -0.13236, -0.34837", \
                        "0.0085280, 0.0062910, 0.00069464, -0.012984, -0.046309, -0.12960, -0.34683");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&S";
                sdf_cond : "A0 == 1'b0 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040886, 0.048668, 0.068571, 0.12003, 0.25531, 0.61449, 1.5727", \
                        "0.044979, 0.052613, 0.072353, 0.12383, 0.25921, 0.61855, 1.5770", \
                        "0.055526, 0.063012, 0.082457, 0.13372, 0.26927, 0.62885, 1.5875", \
                        "0.076893, 0.086936, 0.10874, 0.15950, 0.29470, 0.65453, 1.6134", \
                        "0.10913, 0.12418, 0.15714, 0.22164, 0.35665, 0.71581, 1.6748", \
                        "0.16737, 0.18786, 0.23399, 0.32875, 0.50253, 0.86101, 1.8182", \
                        "0.28721, 0.31425, 0.37527, 0.50413, 0.75605, 1.2026, 2.1545");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034270, 0.039090, 0.049294, 0.070229, 0.11657, 0.23302, 0.54297", \
                        "0.035628, 0.040551, 0.050932, 0.072036, 0.11844, 0.23491, 0.54490", \
                        "0.040391, 0.046384, 0.057964, 0.079998, 0.12680, 0.24334, 0.55312", \
                        "0.041522, 0.050753, 0.068955, 0.099067, 0.14896, 0.26556, 0.57521", \
                        "0.031728, 0.044249, 0.070827, 0.11927, 0.19376, 0.31776, 0.62670", \
                        "-0.00095099, 0.015728, 0.051369, 0.12070, 0.23957, 0.42334, 0.74567", \
                        "-0.091285, -0.068442, -0.019001, 0.077234, 0.25103, 0.53918, 0.99980");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023036, 0.032948, 0.060130, 0.13326, 0.32880, 0.85070, 2.2446", \
                        "0.023065, 0.033004, 0.060183, 0.13343, 0.32895, 0.85084, 2.2445", \
                        "0.023861, 0.033434, 0.060282, 0.13344, 0.32885, 0.85084, 2.2446", \
                        "0.034737, 0.043635, 0.065976, 0.13390, 0.32897, 0.85083, 2.2443", \
                        "0.054356, 0.067618, 0.096062, 0.15452, 0.33085, 0.85066, 2.2446", \
                        "0.088885, 0.10633, 0.14661, 0.22642, 0.38125, 0.85376, 2.2444", \
                        "0.16003, 0.17983, 0.22892, 0.33990, 0.55003, 0.96065, 2.2469");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015769, 0.019480, 0.028066, 0.048482, 0.10257, 0.25435, 0.66744", \
                        "0.016383, 0.020050, 0.028501, 0.048732, 0.10264, 0.25437, 0.66750", \
                        "0.022498, 0.025499, 0.032343, 0.050694, 0.10329, 0.25447, 0.66746", \
                        "0.037774, 0.042878, 0.051596, 0.065478, 0.10843, 0.25499, 0.66747", \
                        "0.058201, 0.066837, 0.083753, 0.10901, 0.14655, 0.26514, 0.66761", \
                        "0.094260, 0.10542, 0.12981, 0.17507, 0.24115, 0.34973, 0.68564", \
                        "0.16959, 0.18369, 0.21559, 0.27938, 0.38990, 0.56141, 0.86429");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&S";
                sdf_cond : "A0 == 1'b1 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040888, 0.048668, 0.068570, 0.12003, 0.25531, 0.61449, 1.5727", \
                        "0.044978, 0.052613, 0.072352, 0.12383, 0.25921, 0.61855, 1.5770", \
                        "0.055526, 0.063012, 0.082456, 0.13372, 0.26927, 0.62885, 1.5875", \
                        "0.076892, 0.086936, 0.10874, 0.15950, 0.29470, 0.65453, 1.6134", \
                        "0.10913, 0.12418, 0.15714, 0.22164, 0.35664, 0.71581, 1.6748", \
                        "0.16737, 0.18785, 0.23399, 0.32875, 0.50253, 0.86101, 1.8182", \
                        "0.28721, 0.31425, 0.37527, 0.50413, 0.75605, 1.2026, 2.1545");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034269, 0.039090, 0.049290, 0.070228, 0.11656, 0.23301, 0.54297", \
                        "0.035628, 0.040551, 0.050932, 0.072035, 0.11844, 0.23491, 0.54490", \
                        "0.040392, 0.046384, 0.057964, 0.079998, 0.12680, 0.24334, 0.55311", \
                        "0.041521, 0.050753, 0.068956, 0.099066, 0.14896, 0.26556, 0.57521", \
                        "0.031728, 0.044249, 0.070828, 0.11927, 0.19376, 0.31776, 0.62670", \
                        "-0.00095097, 0.015728, 0.051369, 0.12070, 0.23957, 0.42334, 0.74566", \
                        "-0.091287, -0.068441, -0.019001, 0.077234, 0.25103, 0.53918, 0.99980");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023024, 0.032946, 0.060129, 0.13326, 0.32880, 0.85070, 2.2446", \
                        "0.023065, 0.033004, 0.060182, 0.13343, 0.32895, 0.85084, 2.2445", \
                        "0.023861, 0.033435, 0.060282, 0.13344, 0.32885, 0.85084, 2.2446", \
                        "0.034737, 0.043635, 0.065976, 0.13390, 0.32897, 0.85083, 2.2443", \
                        "0.054356, 0.067619, 0.096062, 0.15453, 0.33087, 0.85066, 2.2446", \
                        "0.089049, 0.10633, 0.14661, 0.22642, 0.38125, 0.85375, 2.2444", \
                        "0.16003, 0.17983, 0.22892, 0.33990, 0.55003, 0.96069, 2.2469");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015768, 0.019479, 0.028075, 0.048477, 0.10257, 0.25435, 0.66745", \
                        "0.016383, 0.020049, 0.028501, 0.048731, 0.10264, 0.25436, 0.66750", \
                        "0.022499, 0.025499, 0.032342, 0.050693, 0.10329, 0.25447, 0.66746", \
                        "0.037774, 0.042878, 0.051596, 0.065479, 0.10843, 0.25499, 0.66747", \
                        "0.058201, 0.066837, 0.083753, 0.10899, 0.14655, 0.26514, 0.66761", \
                        "0.094260, 0.10542, 0.12981, 0.17507, 0.24115, 0.34973, 0.68564", \
                        "0.16959, 0.18369, 0.21560, 0.27938, 0.38990, 0.56141, 0.86429");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095243, 0.10275, 0.12215, 0.17308, 0.30812, 0.66750, 1.6261", \
                        "0.098954, 0.10647, 0.12587, 0.17682, 0.31184, 0.67122, 1.6297", \
                        "0.11027, 0.11778, 0.13716, 0.18817, 0.32317, 0.68256, 1.6410", \
                        "0.13796, 0.14550, 0.16494, 0.21599, 0.35106, 0.71031, 1.6688", \
                        "0.18660, 0.19414, 0.21352, 0.26452, 0.39967, 0.75890, 1.7174", \
                        "0.26391, 0.27161, 0.29104, 0.34199, 0.47707, 0.83629, 1.7948", \
                        "0.40508, 0.41312, 0.43277, 0.48377, 0.61898, 0.97827, 1.9366");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062035, 0.066786, 0.076840, 0.097516, 0.14361, 0.26011, 0.56999", \
                        "0.065687, 0.070424, 0.080464, 0.10113, 0.14723, 0.26378, 0.57369", \
                        "0.076718, 0.081414, 0.091431, 0.11213, 0.15825, 0.27481, 0.58474", \
                        "0.10257, 0.10750, 0.11781, 0.13879, 0.18507, 0.30159, 0.61142", \
                        "0.14435, 0.15024, 0.16239, 0.18582, 0.23427, 0.35119, 0.66103", \
                        "0.21432, 0.22138, 0.23592, 0.26324, 0.31507, 0.43372, 0.74432", \
                        "0.34660, 0.35519, 0.37306, 0.40655, 0.46594, 0.58798, 0.89866");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024056, 0.033609, 0.060385, 0.13348, 0.32895, 0.85084, 2.2445", \
                        "0.024056, 0.033638, 0.060348, 0.13347, 0.32882, 0.85086, 2.2446", \
                        "0.024058, 0.033665, 0.060404, 0.13347, 0.32895, 0.85082, 2.2446", \
                        "0.024609, 0.034219, 0.060908, 0.13352, 0.32894, 0.85083, 2.2445", \
                        "0.028176, 0.036860, 0.062075, 0.13422, 0.32952, 0.85090, 2.2445", \
                        "0.036187, 0.044385, 0.067112, 0.13558, 0.32983, 0.85150, 2.2447", \
                        "0.049473, 0.059703, 0.082210, 0.14457, 0.33370, 0.85312, 2.2454");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016425, 0.020165, 0.028666, 0.048865, 0.10269, 0.25440, 0.66751", \
                        "0.016386, 0.020138, 0.028663, 0.048869, 0.10271, 0.25435, 0.66752", \
                        "0.016319, 0.020071, 0.028620, 0.048852, 0.10271, 0.25437, 0.66751", \
                        "0.017061, 0.020413, 0.028330, 0.048458, 0.10257, 0.25437, 0.66744", \
                        "0.022274, 0.025994, 0.034263, 0.053595, 0.10573, 0.25501, 0.66751", \
                        "0.029477, 0.033794, 0.043096, 0.062501, 0.11194, 0.25857, 0.66865", \
                        "0.041217, 0.046238, 0.057045, 0.078439, 0.12555, 0.26366, 0.67087");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027554, 0.029183, 0.033522, 0.044986, 0.075310, 0.15625, 0.37194", \
                        "0.027171, 0.028805, 0.033146, 0.044608, 0.074986, 0.15588, 0.37156", \
                        "0.026992, 0.028631, 0.032975, 0.044463, 0.074825, 0.15567, 0.37139", \
                        "0.027177, 0.028814, 0.033166, 0.044668, 0.075043, 0.15591, 0.37155", \
                        "0.028035, 0.029668, 0.034016, 0.045519, 0.075913, 0.15682, 0.37248", \
                        "0.030673, 0.032296, 0.036632, 0.048126, 0.078539, 0.15942, 0.37515", \
                        "0.037934, 0.039536, 0.043834, 0.055299, 0.085727, 0.16662, 0.38231");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0085772, 0.0071154, 0.0030883, -0.0080406, -0.038179, -0.11889, -0.33445", \
                        "0.0082139, 0.0067719, 0.0027415, -0.0083680, -0.038522, -0.11922, -0.33458", \
                        "0.0080628, 0.0065914, 0.0025584, -0.0085629, -0.038695, -0.11935, -0.33494", \
                        "0.0082428, 0.0067409, 0.0026739, -0.0084224, -0.038492, -0.11914, -0.33470", \
                        "0.0093022, 0.0077400, 0.0035878, -0.0075387, -0.037568, -0.11817, -0.33370", \
                        "0.012422, 0.010760, 0.0065036, -0.0047262, -0.034785, -0.11539, -0.33086", \
                        "0.020767, 0.018976, 0.014495, 0.0030718, -0.027100, -0.10772, -0.32323");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095243, 0.10275, 0.12215, 0.17308, 0.30812, 0.66750, 1.6261", \
                        "0.098954, 0.10647, 0.12587, 0.17682, 0.31184, 0.67122, 1.6297", \
                        "0.11027, 0.11778, 0.13716, 0.18817, 0.32317, 0.68256, 1.6410", \
                        "0.13796, 0.14550, 0.16494, 0.21599, 0.35106, 0.71031, 1.6688", \
                        "0.18660, 0.19414, 0.21352, 0.26452, 0.39967, 0.75890, 1.7174", \
                        "0.26391, 0.27161, 0.29104, 0.34199, 0.47707, 0.83629, 1.7948", \
                        "0.40508, 0.41312, 0.43277, 0.48377, 0.61898, 0.97827, 1.9366");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052243, 0.057084, 0.067387, 0.088476, 0.13490, 0.25143, 0.56132", \
                        "0.056333, 0.061153, 0.071433, 0.092514, 0.13894, 0.25542, 0.56537", \
                        "0.066498, 0.071295, 0.081539, 0.10259, 0.14900, 0.26545, 0.57542", \
                        "0.086623, 0.091315, 0.10132, 0.12209, 0.16840, 0.28491, 0.59482", \
                        "0.10045, 0.10522, 0.11541, 0.13632, 0.18230, 0.29809, 0.60777", \
                        "0.097911, 0.10285, 0.11334, 0.13465, 0.18118, 0.29726, 0.60570", \
                        "0.050144, 0.055637, 0.067022, 0.089444, 0.13712, 0.25533, 0.56601");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024056, 0.033609, 0.060385, 0.13348, 0.32895, 0.85081, 2.2443", \
                        "0.024056, 0.033638, 0.060348, 0.13347, 0.32870, 0.85083, 2.2446", \
                        "0.024058, 0.033665, 0.060404, 0.13347, 0.32895, 0.85082, 2.2446", \
                        "0.024063, 0.033669, 0.060356, 0.13334, 0.32877, 0.85069, 2.2445", \
                        "0.024447, 0.033874, 0.060236, 0.13337, 0.32884, 0.85074, 2.2445", \
                        "0.025570, 0.034684, 0.060690, 0.13315, 0.32886, 0.85055, 2.2447", \
                        "0.027879, 0.036435, 0.061523, 0.13367, 0.32923, 0.85043, 2.2442");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016425, 0.020165, 0.028666, 0.048865, 0.10269, 0.25440, 0.66751", \
                        "0.016386, 0.020138, 0.028663, 0.048869, 0.10271, 0.25435, 0.66752", \
                        "0.016319, 0.020071, 0.028620, 0.048852, 0.10271, 0.25437, 0.66749", \
                        "0.016373, 0.019895, 0.028169, 0.048458, 0.10257, 0.25437, 0.66744", \
                        "0.016719, 0.020287, 0.028589, 0.048533, 0.10171, 0.25359, 0.66736", \
                        "0.017676, 0.021207, 0.029460, 0.049383, 0.10276, 0.25333, 0.66609", \
                        "0.020450, 0.024036, 0.032199, 0.051731, 0.10517, 0.25699, 0.66753");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045407, 0.053441, 0.073824, 0.12571, 0.26092, 0.61995, 1.5782", \
                        "0.049277, 0.057179, 0.077459, 0.12937, 0.26473, 0.62390, 1.5822", \
                        "0.057157, 0.064904, 0.084924, 0.13681, 0.27260, 0.63201, 1.5904", \
                        "0.066326, 0.074126, 0.094082, 0.14592, 0.28183, 0.64165, 1.6001", \
                        "0.072386, 0.080559, 0.10046, 0.15204, 0.28822, 0.64821, 1.6069", \
                        "0.062983, 0.072800, 0.094257, 0.14572, 0.28139, 0.64198, 1.6010", \
                        "0.0056432, 0.018558, 0.045497, 0.10062, 0.23714, 0.59790, 1.5574");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062035, 0.066786, 0.076840, 0.097516, 0.14361, 0.26011, 0.56999", \
                        "0.065687, 0.070424, 0.080464, 0.10113, 0.14723, 0.26378, 0.57369", \
                        "0.076718, 0.081414, 0.091431, 0.11213, 0.15825, 0.27481, 0.58474", \
                        "0.10257, 0.10750, 0.11781, 0.13879, 0.18507, 0.30159, 0.61142", \
                        "0.14435, 0.15024, 0.16239, 0.18582, 0.23427, 0.35119, 0.66103", \
                        "0.21432, 0.22138, 0.23592, 0.26324, 0.31507, 0.43372, 0.74432", \
                        "0.34660, 0.35519, 0.37306, 0.40655, 0.46594, 0.58798, 0.89866");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022822, 0.032851, 0.060140, 0.13343, 0.32871, 0.85084, 2.2445", \
                        "0.022829, 0.032904, 0.060059, 0.13342, 0.32882, 0.85086, 2.2445", \
                        "0.023153, 0.033045, 0.060158, 0.13336, 0.32895, 0.85080, 2.2444", \
                        "0.024609, 0.034219, 0.060908, 0.13352, 0.32894, 0.85083, 2.2443", \
                        "0.028176, 0.036860, 0.062075, 0.13422, 0.32952, 0.85090, 2.2445", \
                        "0.036187, 0.044385, 0.067112, 0.13558, 0.32983, 0.85150, 2.2446", \
                        "0.049473, 0.059703, 0.082210, 0.14457, 0.33370, 0.85312, 2.2454");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015189, 0.018710, 0.027103, 0.047563, 0.10205, 0.25432, 0.66736", \
                        "0.015191, 0.018718, 0.027098, 0.047565, 0.10208, 0.25432, 0.66750", \
                        "0.015244, 0.018776, 0.027149, 0.047574, 0.10205, 0.25431, 0.66751", \
                        "0.017061, 0.020413, 0.028330, 0.048189, 0.10227, 0.25428, 0.66740", \
                        "0.022274, 0.025994, 0.034263, 0.053595, 0.10573, 0.25501, 0.66751", \
                        "0.029477, 0.033794, 0.043096, 0.062501, 0.11194, 0.25857, 0.66865", \
                        "0.041217, 0.046238, 0.057045, 0.078439, 0.12555, 0.26366, 0.67087");
                }
            }
        }
    }
}
