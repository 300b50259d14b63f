/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__tt_027C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80";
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.018316;
        leakage_power () {
            value : 0.024981;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.027368;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.019169;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.017463;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.015076;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.021556;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0092638;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.011651;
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
            capacitance : 0.0066629;
            rise_capacitance : 0.0066627;
            fall_capacitance : 0.0066632;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0063634;
            rise_capacitance : 0.0063626;
            fall_capacitance : 0.0063643;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0049354;
            rise_capacitance : 0.0049356;
            fall_capacitance : 0.0049351;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.088666;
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
                    values ("0.063202, 0.073636, 0.10050, 0.17023, 0.35329, 0.83968, 2.1372", \
                        "0.067033, 0.077425, 0.10416, 0.17372, 0.35685, 0.84341, 2.1411", \
                        "0.077900, 0.088094, 0.11459, 0.18395, 0.36733, 0.85418, 2.1520", \
                        "0.10648, 0.11685, 0.14313, 0.21220, 0.39537, 0.88264, 2.1809", \
                        "0.15969, 0.17661, 0.21243, 0.28423, 0.46688, 0.95409, 2.2528", \
                        "0.24366, 0.27179, 0.33121, 0.44145, 0.63788, 1.1242, 2.4229", \
                        "0.38154, 0.42591, 0.52124, 0.70075, 1.0034, 1.5210, 2.8182");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045504, 0.051656, 0.064663, 0.091626, 0.15166, 0.30281, 0.70469", \
                        "0.048021, 0.054264, 0.067410, 0.094467, 0.15453, 0.30571, 0.70755", \
                        "0.058798, 0.065420, 0.079102, 0.10659, 0.16683, 0.31805, 0.71987", \
                        "0.080218, 0.089884, 0.10710, 0.13675, 0.19782, 0.34904, 0.75086", \
                        "0.099990, 0.11757, 0.14834, 0.19427, 0.26516, 0.41691, 0.81850", \
                        "0.094030, 0.12349, 0.18097, 0.26616, 0.38192, 0.56582, 0.96656", \
                        "0.038443, 0.077414, 0.16058, 0.31280, 0.52374, 0.81824, 1.3006");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031657, 0.044840, 0.081030, 0.17820, 0.43760, 1.1310, 2.9827", \
                        "0.031672, 0.044902, 0.081033, 0.17799, 0.43781, 1.1312, 2.9829", \
                        "0.031692, 0.044820, 0.080892, 0.17820, 0.43767, 1.1310, 2.9826", \
                        "0.035185, 0.047044, 0.081330, 0.17822, 0.43778, 1.1310, 2.9828", \
                        "0.057642, 0.071368, 0.10100, 0.18398, 0.43783, 1.1312, 2.9827", \
                        "0.098549, 0.12022, 0.16438, 0.24504, 0.45586, 1.1313, 2.9827", \
                        "0.16961, 0.20396, 0.27444, 0.39761, 0.60452, 1.1673, 2.9829");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020319, 0.024965, 0.035938, 0.062241, 0.13174, 0.32659, 0.85645", \
                        "0.020744, 0.025323, 0.036131, 0.062279, 0.13179, 0.32661, 0.85642", \
                        "0.023406, 0.027444, 0.037509, 0.063007, 0.13200, 0.32664, 0.85635", \
                        "0.040220, 0.042075, 0.047507, 0.067452, 0.13335, 0.32681, 0.85645", \
                        "0.079346, 0.083363, 0.087873, 0.099378, 0.14743, 0.32817, 0.85638", \
                        "0.13525, 0.15040, 0.17107, 0.18787, 0.22679, 0.36545, 0.85720", \
                        "0.20005, 0.22789, 0.28279, 0.35121, 0.41203, 0.55361, 0.94501");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013508, 0.014965, 0.018763, 0.028631, 0.054561, 0.12344, 0.30713", \
                        "0.013508, 0.014952, 0.018728, 0.028581, 0.054524, 0.12342, 0.30713", \
                        "0.013460, 0.014882, 0.018618, 0.028442, 0.054413, 0.12336, 0.30711", \
                        "0.013404, 0.014803, 0.018501, 0.028280, 0.054239, 0.12325, 0.30705", \
                        "0.013415, 0.014786, 0.018438, 0.028164, 0.054059, 0.12307, 0.30695", \
                        "0.013619, 0.014950, 0.018542, 0.028183, 0.053977, 0.12290, 0.30679", \
                        "0.014550, 0.015787, 0.019225, 0.028674, 0.054234, 0.12294, 0.30668");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0082549, -0.0094975, -0.012990, -0.022554, -0.048274, -0.11704, -0.30073", \
                        "-0.0083550, -0.0096017, -0.013068, -0.022594, -0.048289, -0.11706, -0.30075", \
                        "-0.0084595, -0.0097222, -0.013179, -0.022664, -0.048321, -0.11707, -0.30075", \
                        "-0.0084515, -0.0097669, -0.013273, -0.022754, -0.048374, -0.11709, -0.30076", \
                        "-0.0082119, -0.0096011, -0.013226, -0.022797, -0.048423, -0.11711, -0.30077", \
                        "-0.0074636, -0.0089698, -0.012798, -0.022595, -0.048367, -0.11710, -0.30076", \
                        "-0.0057547, -0.0073561, -0.011441, -0.021687, -0.047889, -0.11688, -0.30065");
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
                    values ("0.063202, 0.073636, 0.10050, 0.17023, 0.35329, 0.83968, 2.1372", \
                        "0.067033, 0.077425, 0.10416, 0.17372, 0.35685, 0.84341, 2.1411", \
                        "0.077900, 0.088094, 0.11459, 0.18395, 0.36733, 0.85418, 2.1520", \
                        "0.10648, 0.11685, 0.14313, 0.21220, 0.39537, 0.88264, 2.1809", \
                        "0.15969, 0.17661, 0.21243, 0.28423, 0.46688, 0.95409, 2.2528", \
                        "0.24366, 0.27179, 0.33121, 0.44145, 0.63788, 1.1242, 2.4229", \
                        "0.38154, 0.42591, 0.52124, 0.70075, 1.0034, 1.5210, 2.8182");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045500, 0.051645, 0.064657, 0.091623, 0.15166, 0.30281, 0.70468", \
                        "0.048016, 0.054261, 0.067407, 0.094463, 0.15452, 0.30570, 0.70755", \
                        "0.058796, 0.065418, 0.079101, 0.10659, 0.16683, 0.31805, 0.71987", \
                        "0.080218, 0.089883, 0.10710, 0.13675, 0.19782, 0.34904, 0.75086", \
                        "0.099990, 0.11757, 0.14834, 0.19427, 0.26516, 0.41691, 0.81850", \
                        "0.094029, 0.12349, 0.18097, 0.26616, 0.38192, 0.56582, 0.96656", \
                        "0.038442, 0.077414, 0.16058, 0.31280, 0.52374, 0.81824, 1.3006");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031656, 0.044835, 0.081030, 0.17820, 0.43760, 1.1310, 2.9827", \
                        "0.031672, 0.044902, 0.081033, 0.17799, 0.43780, 1.1312, 2.9829", \
                        "0.031690, 0.044817, 0.080892, 0.17820, 0.43766, 1.1310, 2.9826", \
                        "0.035183, 0.047038, 0.081330, 0.17822, 0.43778, 1.1310, 2.9828", \
                        "0.057641, 0.071366, 0.10100, 0.18398, 0.43783, 1.1312, 2.9827", \
                        "0.098549, 0.12022, 0.16437, 0.24504, 0.45586, 1.1313, 2.9827", \
                        "0.16961, 0.20396, 0.27444, 0.39761, 0.60452, 1.1673, 2.9829");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020319, 0.024952, 0.035919, 0.062228, 0.13174, 0.32659, 0.85645", \
                        "0.020739, 0.025317, 0.036129, 0.062279, 0.13179, 0.32661, 0.85642", \
                        "0.023406, 0.027444, 0.037509, 0.063007, 0.13200, 0.32664, 0.85634", \
                        "0.040220, 0.042075, 0.047505, 0.067452, 0.13335, 0.32681, 0.85645", \
                        "0.079346, 0.083363, 0.087873, 0.099378, 0.14743, 0.32817, 0.85638", \
                        "0.13525, 0.15040, 0.17107, 0.18787, 0.22679, 0.36545, 0.85720", \
                        "0.20005, 0.22789, 0.28279, 0.35121, 0.41203, 0.55361, 0.94501");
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
                    values ("0.063190, 0.073625, 0.10049, 0.17022, 0.35328, 0.83967, 2.1372", \
                        "0.067020, 0.077415, 0.10415, 0.17371, 0.35684, 0.84340, 2.1411", \
                        "0.077895, 0.088089, 0.11459, 0.18394, 0.36732, 0.85418, 2.1520", \
                        "0.10648, 0.11685, 0.14312, 0.21219, 0.39537, 0.88264, 2.1809", \
                        "0.15968, 0.17661, 0.21243, 0.28423, 0.46688, 0.95409, 2.2528", \
                        "0.24366, 0.27179, 0.33121, 0.44145, 0.63788, 1.1242, 2.4229", \
                        "0.38154, 0.42591, 0.52124, 0.70075, 1.0034, 1.5210, 2.8182");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045504, 0.051656, 0.064663, 0.091626, 0.15166, 0.30281, 0.70469", \
                        "0.048021, 0.054264, 0.067410, 0.094467, 0.15453, 0.30571, 0.70755", \
                        "0.058798, 0.065420, 0.079102, 0.10659, 0.16683, 0.31805, 0.71987", \
                        "0.080216, 0.089884, 0.10710, 0.13675, 0.19782, 0.34904, 0.75086", \
                        "0.099990, 0.11757, 0.14834, 0.19427, 0.26516, 0.41691, 0.81850", \
                        "0.094030, 0.12349, 0.18097, 0.26616, 0.38192, 0.56582, 0.96656", \
                        "0.038443, 0.077414, 0.16058, 0.31280, 0.52374, 0.81824, 1.3006");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031657, 0.044840, 0.081030, 0.17820, 0.43760, 1.1310, 2.9827", \
                        "0.031668, 0.044900, 0.081032, 0.17798, 0.43781, 1.1312, 2.9829", \
                        "0.031692, 0.044820, 0.080887, 0.17820, 0.43767, 1.1310, 2.9826", \
                        "0.035185, 0.047044, 0.081329, 0.17820, 0.43778, 1.1310, 2.9828", \
                        "0.057642, 0.071368, 0.10100, 0.18398, 0.43783, 1.1312, 2.9827", \
                        "0.098549, 0.12022, 0.16438, 0.24504, 0.45586, 1.1313, 2.9827", \
                        "0.16961, 0.20396, 0.27444, 0.39761, 0.60452, 1.1673, 2.9829");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020319, 0.024965, 0.035938, 0.062241, 0.13174, 0.32659, 0.85645", \
                        "0.020744, 0.025323, 0.036131, 0.062279, 0.13179, 0.32661, 0.85642", \
                        "0.023406, 0.027444, 0.037509, 0.063006, 0.13200, 0.32664, 0.85635", \
                        "0.040219, 0.042075, 0.047507, 0.067452, 0.13335, 0.32681, 0.85644", \
                        "0.079346, 0.083362, 0.087873, 0.099377, 0.14743, 0.32817, 0.85637", \
                        "0.13525, 0.15040, 0.17107, 0.18787, 0.22679, 0.36545, 0.85719", \
                        "0.20004, 0.22789, 0.28279, 0.35121, 0.41203, 0.55361, 0.94501");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057003, 0.067467, 0.094324, 0.16381, 0.34668, 0.83293, 2.1305", \
                        "0.061463, 0.071807, 0.098473, 0.16800, 0.35100, 0.83744, 2.1350", \
                        "0.073209, 0.083404, 0.10989, 0.17928, 0.36253, 0.84932, 2.1472", \
                        "0.10314, 0.11371, 0.13999, 0.20905, 0.39231, 0.87947, 2.1777", \
                        "0.15650, 0.17380, 0.21024, 0.28243, 0.46511, 0.95232, 2.2509", \
                        "0.24080, 0.26933, 0.32924, 0.44016, 0.63696, 1.1233, 2.4219", \
                        "0.37987, 0.42432, 0.51985, 0.69979, 1.0027, 1.5206, 2.8178");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054610, 0.060797, 0.073877, 0.10086, 0.16088, 0.31205, 0.71386", \
                        "0.056027, 0.062290, 0.075459, 0.10254, 0.16261, 0.31375, 0.71568", \
                        "0.065078, 0.071607, 0.085154, 0.11258, 0.17279, 0.32393, 0.72588", \
                        "0.086300, 0.095336, 0.11166, 0.14089, 0.20184, 0.35308, 0.75490", \
                        "0.10567, 0.12294, 0.15293, 0.19786, 0.26792, 0.41964, 0.82133", \
                        "0.097275, 0.12717, 0.18494, 0.26967, 0.38453, 0.56770, 0.96844", \
                        "0.039427, 0.078698, 0.16254, 0.31552, 0.52624, 0.82009, 1.3019");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031353, 0.044671, 0.080793, 0.17822, 0.43777, 1.1311, 2.9828", \
                        "0.031366, 0.044661, 0.080922, 0.17822, 0.43779, 1.1312, 2.9827", \
                        "0.031420, 0.044737, 0.080791, 0.17828, 0.43780, 1.1311, 2.9829", \
                        "0.036312, 0.047793, 0.081567, 0.17830, 0.43773, 1.1310, 2.9826", \
                        "0.059276, 0.072943, 0.10235, 0.18450, 0.43788, 1.1311, 2.9829", \
                        "0.10017, 0.12192, 0.16590, 0.24633, 0.45611, 1.1312, 2.9825", \
                        "0.17122, 0.20507, 0.27555, 0.39851, 0.60497, 1.1673, 2.9826");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020829, 0.025342, 0.036120, 0.062241, 0.13173, 0.32661, 0.85626", \
                        "0.021109, 0.025559, 0.036233, 0.062286, 0.13174, 0.32657, 0.85645", \
                        "0.022774, 0.026922, 0.037139, 0.062757, 0.13187, 0.32659, 0.85646", \
                        "0.037094, 0.039194, 0.045268, 0.066404, 0.13305, 0.32676, 0.85638", \
                        "0.077938, 0.081371, 0.085198, 0.097026, 0.14616, 0.32804, 0.85648", \
                        "0.13549, 0.15070, 0.17066, 0.18604, 0.22498, 0.36433, 0.85710", \
                        "0.19980, 0.22800, 0.28318, 0.35140, 0.41070, 0.55206, 0.94432");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010111, 0.011576, 0.015373, 0.025213, 0.051109, 0.11997, 0.30365", \
                        "0.010086, 0.011534, 0.015304, 0.025142, 0.051063, 0.11994, 0.30364", \
                        "0.0099970, 0.011421, 0.015161, 0.024984, 0.050947, 0.11988, 0.30362", \
                        "0.0099254, 0.011324, 0.015025, 0.024808, 0.050767, 0.11977, 0.30357", \
                        "0.0099278, 0.011298, 0.014955, 0.024680, 0.050578, 0.11959, 0.30346", \
                        "0.010137, 0.011465, 0.015054, 0.024694, 0.050490, 0.11941, 0.30331", \
                        "0.011076, 0.012308, 0.015743, 0.025188, 0.050745, 0.11945, 0.30319");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0048142, -0.0060623, -0.0095495, -0.019085, -0.044791, -0.11356, -0.29725", \
                        "-0.0048911, -0.0061430, -0.0096056, -0.019119, -0.044806, -0.11357, -0.29725", \
                        "-0.0049839, -0.0062532, -0.0097108, -0.019189, -0.044839, -0.11358, -0.29726", \
                        "-0.0049523, -0.0062723, -0.0097862, -0.019270, -0.044887, -0.11360, -0.29727", \
                        "-0.0046990, -0.0060895, -0.0097183, -0.019296, -0.044928, -0.11362, -0.29728", \
                        "-0.0039596, -0.0054629, -0.0092880, -0.019089, -0.044865, -0.11361, -0.29727", \
                        "-0.0022572, -0.0038575, -0.0079399, -0.018184, -0.044387, -0.11338, -0.29716");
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
                    values ("0.057003, 0.067467, 0.094324, 0.16380, 0.34668, 0.83293, 2.1305", \
                        "0.061463, 0.071807, 0.098473, 0.16800, 0.35100, 0.83744, 2.1350", \
                        "0.073209, 0.083404, 0.10989, 0.17928, 0.36253, 0.84932, 2.1472", \
                        "0.10314, 0.11371, 0.13999, 0.20905, 0.39231, 0.87947, 2.1777", \
                        "0.15650, 0.17380, 0.21024, 0.28243, 0.46511, 0.95232, 2.2509", \
                        "0.24080, 0.26933, 0.32924, 0.44016, 0.63689, 1.1233, 2.4219", \
                        "0.37987, 0.42432, 0.51985, 0.69979, 1.0027, 1.5206, 2.8178");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054610, 0.060797, 0.073877, 0.10086, 0.16088, 0.31205, 0.71386", \
                        "0.056021, 0.062290, 0.075454, 0.10254, 0.16261, 0.31375, 0.71568", \
                        "0.065078, 0.071607, 0.085154, 0.11258, 0.17279, 0.32393, 0.72588", \
                        "0.086300, 0.095334, 0.11165, 0.14089, 0.20184, 0.35308, 0.75490", \
                        "0.10567, 0.12294, 0.15293, 0.19786, 0.26792, 0.41964, 0.82133", \
                        "0.097275, 0.12716, 0.18494, 0.26967, 0.38453, 0.56770, 0.96842", \
                        "0.039426, 0.078698, 0.16254, 0.31552, 0.52624, 0.82009, 1.3019");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031353, 0.044670, 0.080792, 0.17822, 0.43777, 1.1311, 2.9828", \
                        "0.031366, 0.044661, 0.080922, 0.17822, 0.43779, 1.1312, 2.9827", \
                        "0.031420, 0.044737, 0.080791, 0.17828, 0.43780, 1.1311, 2.9829", \
                        "0.036312, 0.047788, 0.081565, 0.17830, 0.43773, 1.1310, 2.9826", \
                        "0.059275, 0.072942, 0.10235, 0.18450, 0.43788, 1.1311, 2.9829", \
                        "0.10017, 0.12192, 0.16590, 0.24632, 0.45611, 1.1312, 2.9825", \
                        "0.17122, 0.20507, 0.27555, 0.39851, 0.60497, 1.1673, 2.9826");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020829, 0.025342, 0.036119, 0.062241, 0.13173, 0.32661, 0.85626", \
                        "0.021103, 0.025555, 0.036233, 0.062286, 0.13174, 0.32657, 0.85645", \
                        "0.022774, 0.026922, 0.037139, 0.062757, 0.13187, 0.32659, 0.85646", \
                        "0.037093, 0.039192, 0.045268, 0.066404, 0.13305, 0.32676, 0.85638", \
                        "0.077937, 0.081371, 0.085198, 0.097026, 0.14616, 0.32804, 0.85648", \
                        "0.13548, 0.15070, 0.17066, 0.18604, 0.22498, 0.36433, 0.85708", \
                        "0.19980, 0.22800, 0.28318, 0.35140, 0.41070, 0.55206, 0.94432");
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
                    values ("0.057003, 0.067467, 0.094324, 0.16381, 0.34668, 0.83292, 2.1305", \
                        "0.061463, 0.071807, 0.098473, 0.16800, 0.35100, 0.83744, 2.1350", \
                        "0.073209, 0.083404, 0.10989, 0.17928, 0.36253, 0.84932, 2.1472", \
                        "0.10314, 0.11371, 0.13999, 0.20905, 0.39231, 0.87947, 2.1777", \
                        "0.15650, 0.17380, 0.21024, 0.28243, 0.46511, 0.95232, 2.2509", \
                        "0.24080, 0.26933, 0.32924, 0.44016, 0.63696, 1.1233, 2.4219", \
                        "0.37987, 0.42432, 0.51985, 0.69979, 1.0027, 1.5206, 2.8178");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054609, 0.060797, 0.073877, 0.10086, 0.16088, 0.31205, 0.71386", \
                        "0.056027, 0.062288, 0.075459, 0.10254, 0.16261, 0.31374, 0.71568", \
                        "0.065078, 0.071607, 0.085154, 0.11258, 0.17279, 0.32393, 0.72588", \
                        "0.086299, 0.095336, 0.11166, 0.14089, 0.20184, 0.35307, 0.75490", \
                        "0.10566, 0.12294, 0.15293, 0.19786, 0.26792, 0.41964, 0.82132", \
                        "0.097275, 0.12717, 0.18494, 0.26967, 0.38453, 0.56770, 0.96844", \
                        "0.039427, 0.078698, 0.16253, 0.31552, 0.52624, 0.82009, 1.3019");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031353, 0.044671, 0.080793, 0.17822, 0.43777, 1.1311, 2.9828", \
                        "0.031366, 0.044661, 0.080922, 0.17822, 0.43779, 1.1312, 2.9827", \
                        "0.031418, 0.044735, 0.080788, 0.17827, 0.43780, 1.1311, 2.9829", \
                        "0.036312, 0.047793, 0.081567, 0.17829, 0.43773, 1.1310, 2.9826", \
                        "0.059276, 0.072943, 0.10235, 0.18450, 0.43788, 1.1311, 2.9829", \
                        "0.10017, 0.12192, 0.16590, 0.24633, 0.45589, 1.1312, 2.9825", \
                        "0.17122, 0.20507, 0.27555, 0.39851, 0.60497, 1.1673, 2.9826");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020824, 0.025340, 0.036120, 0.062239, 0.13172, 0.32661, 0.85626", \
                        "0.021109, 0.025559, 0.036211, 0.062280, 0.13174, 0.32657, 0.85645", \
                        "0.022774, 0.026922, 0.037138, 0.062756, 0.13187, 0.32658, 0.85646", \
                        "0.037094, 0.039194, 0.045268, 0.066403, 0.13305, 0.32676, 0.85638", \
                        "0.077938, 0.081371, 0.085198, 0.097026, 0.14616, 0.32801, 0.85648", \
                        "0.13549, 0.15070, 0.17066, 0.18604, 0.22498, 0.36433, 0.85710", \
                        "0.19980, 0.22800, 0.28318, 0.35140, 0.41070, 0.55206, 0.94432");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13668, 0.14684, 0.17314, 0.24210, 0.42472, 0.91122, 2.2090", \
                        "0.14083, 0.15100, 0.17729, 0.24625, 0.42886, 0.91538, 2.2132", \
                        "0.15338, 0.16356, 0.18988, 0.25884, 0.44149, 0.92792, 2.2258", \
                        "0.18542, 0.19560, 0.22195, 0.29093, 0.47365, 0.96006, 2.2578", \
                        "0.25590, 0.26611, 0.29251, 0.36164, 0.54441, 1.0308, 2.3284", \
                        "0.37315, 0.38339, 0.40977, 0.47883, 0.66162, 1.1480, 2.4456", \
                        "0.56159, 0.57212, 0.59862, 0.66770, 0.85073, 1.3369, 2.6345");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.089380, 0.095519, 0.10848, 0.13519, 0.19491, 0.34603, 0.74796", \
                        "0.093523, 0.099648, 0.11260, 0.13929, 0.19904, 0.35016, 0.75208", \
                        "0.10585, 0.11195, 0.12487, 0.15157, 0.21133, 0.36248, 0.76438", \
                        "0.13726, 0.14332, 0.15625, 0.18303, 0.24286, 0.39404, 0.79595", \
                        "0.20256, 0.20946, 0.22370, 0.25197, 0.31247, 0.46373, 0.86555", \
                        "0.30843, 0.31735, 0.33510, 0.36790, 0.43266, 0.58600, 0.98769", \
                        "0.48110, 0.49278, 0.51598, 0.55732, 0.63032, 0.78648, 1.1900");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032167, 0.045215, 0.081202, 0.17827, 0.43766, 1.1312, 2.9827", \
                        "0.032209, 0.045248, 0.081167, 0.17822, 0.43780, 1.1312, 2.9828", \
                        "0.032165, 0.045183, 0.081127, 0.17807, 0.43769, 1.1312, 2.9828", \
                        "0.032254, 0.045381, 0.081247, 0.17829, 0.43783, 1.1311, 2.9828", \
                        "0.034402, 0.046999, 0.082201, 0.17897, 0.43789, 1.1312, 2.9829", \
                        "0.040593, 0.051867, 0.084510, 0.17978, 0.43916, 1.1316, 2.9829", \
                        "0.054743, 0.065009, 0.093766, 0.18224, 0.43961, 1.1327, 2.9831");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021644, 0.026105, 0.036761, 0.062640, 0.13186, 0.32661, 0.85645", \
                        "0.021599, 0.026120, 0.036747, 0.062640, 0.13187, 0.32663, 0.85646", \
                        "0.021510, 0.026051, 0.036703, 0.062618, 0.13184, 0.32662, 0.85642", \
                        "0.021438, 0.025964, 0.036642, 0.062586, 0.13184, 0.32658, 0.85642", \
                        "0.024238, 0.028496, 0.038785, 0.063768, 0.13205, 0.32656, 0.85646", \
                        "0.034021, 0.038903, 0.049532, 0.073710, 0.13915, 0.32939, 0.85656", \
                        "0.048765, 0.054811, 0.067674, 0.092653, 0.15308, 0.33507, 0.85952");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023505, 0.024905, 0.028611, 0.038367, 0.064235, 0.13322, 0.31686", \
                        "0.023181, 0.024586, 0.028306, 0.038013, 0.063914, 0.13281, 0.31654", \
                        "0.022920, 0.024329, 0.028037, 0.037795, 0.063659, 0.13255, 0.31636", \
                        "0.022799, 0.024212, 0.027922, 0.037690, 0.063561, 0.13243, 0.31616", \
                        "0.022813, 0.024225, 0.027941, 0.037728, 0.063618, 0.13250, 0.31622", \
                        "0.023103, 0.024513, 0.028232, 0.038025, 0.063934, 0.13283, 0.31656", \
                        "0.024135, 0.025533, 0.029240, 0.039040, 0.064955, 0.13388, 0.31763");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0075067, 0.0062838, 0.0028738, -0.0066031, -0.032293, -0.10118, -0.28499", \
                        "0.0071960, 0.0059604, 0.0025635, -0.0069512, -0.032555, -0.10127, -0.28487", \
                        "0.0069501, 0.0057264, 0.0023086, -0.0071692, -0.032870, -0.10161, -0.28520", \
                        "0.0067747, 0.0055332, 0.0021073, -0.0073507, -0.032985, -0.10173, -0.28544", \
                        "0.0067220, 0.0054567, 0.0020111, -0.0074166, -0.033004, -0.10169, -0.28536", \
                        "0.0070572, 0.0057544, 0.0022715, -0.0071689, -0.032723, -0.10138, -0.28500", \
                        "0.0082639, 0.0069175, 0.0033720, -0.0061167, -0.031663, -0.10029, -0.28389");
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
                    values ("0.13668, 0.14684, 0.17314, 0.24210, 0.42472, 0.91122, 2.2090", \
                        "0.14083, 0.15100, 0.17729, 0.24625, 0.42886, 0.91538, 2.2132", \
                        "0.15338, 0.16356, 0.18988, 0.25884, 0.44149, 0.92792, 2.2258", \
                        "0.18542, 0.19560, 0.22195, 0.29093, 0.47365, 0.96006, 2.2578", \
                        "0.25590, 0.26611, 0.29251, 0.36164, 0.54441, 1.0308, 2.3284", \
                        "0.37315, 0.38339, 0.40977, 0.47883, 0.66162, 1.1480, 2.4456", \
                        "0.56159, 0.57212, 0.59862, 0.66770, 0.85073, 1.3369, 2.6345");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078466, 0.084679, 0.097874, 0.12507, 0.18521, 0.33634, 0.73824", \
                        "0.083278, 0.089506, 0.10267, 0.12985, 0.18999, 0.34119, 0.74295", \
                        "0.094954, 0.10114, 0.11427, 0.14141, 0.20154, 0.35271, 0.75453", \
                        "0.12256, 0.12873, 0.14185, 0.16897, 0.22908, 0.38025, 0.78212", \
                        "0.15834, 0.16448, 0.17748, 0.20428, 0.26370, 0.41480, 0.81668", \
                        "0.18983, 0.19608, 0.20932, 0.23644, 0.29626, 0.44648, 0.84751", \
                        "0.19974, 0.20626, 0.21989, 0.24754, 0.30793, 0.45877, 0.85931");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032167, 0.045215, 0.081202, 0.17827, 0.43766, 1.1310, 2.9827", \
                        "0.032209, 0.045248, 0.081167, 0.17814, 0.43780, 1.1311, 2.9828", \
                        "0.032165, 0.045183, 0.081127, 0.17807, 0.43761, 1.1311, 2.9828", \
                        "0.032254, 0.045307, 0.081005, 0.17828, 0.43783, 1.1311, 2.9828", \
                        "0.032286, 0.045298, 0.081001, 0.17831, 0.43789, 1.1312, 2.9829", \
                        "0.033026, 0.045659, 0.081101, 0.17788, 0.43752, 1.1310, 2.9829", \
                        "0.034964, 0.047091, 0.081628, 0.17816, 0.43765, 1.1309, 2.9830");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021644, 0.026105, 0.036761, 0.062640, 0.13186, 0.32661, 0.85637", \
                        "0.021599, 0.026120, 0.036747, 0.062640, 0.13187, 0.32663, 0.85627", \
                        "0.021510, 0.026051, 0.036703, 0.062618, 0.13184, 0.32662, 0.85628", \
                        "0.021438, 0.025964, 0.036642, 0.062586, 0.13184, 0.32658, 0.85642", \
                        "0.021112, 0.025552, 0.036134, 0.061734, 0.13098, 0.32649, 0.85646", \
                        "0.021638, 0.026093, 0.036609, 0.062417, 0.13114, 0.32480, 0.85557", \
                        "0.022965, 0.027312, 0.037735, 0.063364, 0.13209, 0.32574, 0.85413");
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
                    values ("0.062832, 0.073653, 0.10116, 0.17112, 0.35392, 0.84002, 2.1374", \
                        "0.067500, 0.078252, 0.10568, 0.17567, 0.35864, 0.84478, 2.1421", \
                        "0.078184, 0.088749, 0.11593, 0.18605, 0.36943, 0.85580, 2.1533", \
                        "0.097119, 0.10771, 0.13469, 0.20473, 0.38853, 0.87536, 2.1731", \
                        "0.12107, 0.13173, 0.15872, 0.22901, 0.41297, 0.90018, 2.1983", \
                        "0.14426, 0.15580, 0.18322, 0.25296, 0.43724, 0.92497, 2.2234", \
                        "0.14383, 0.15841, 0.18908, 0.25929, 0.44289, 0.93095, 2.2300");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.089380, 0.095519, 0.10848, 0.13519, 0.19491, 0.34603, 0.74796", \
                        "0.093523, 0.099648, 0.11260, 0.13929, 0.19904, 0.35016, 0.75208", \
                        "0.10585, 0.11195, 0.12487, 0.15157, 0.21133, 0.36248, 0.76438", \
                        "0.13726, 0.14332, 0.15625, 0.18303, 0.24286, 0.39404, 0.79595", \
                        "0.20256, 0.20946, 0.22370, 0.25197, 0.31247, 0.46373, 0.86555", \
                        "0.30843, 0.31735, 0.33510, 0.36790, 0.43266, 0.58600, 0.98769", \
                        "0.48110, 0.49278, 0.51598, 0.55732, 0.63032, 0.78648, 1.1900");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031145, 0.044556, 0.080846, 0.17821, 0.43765, 1.1312, 2.9826", \
                        "0.031132, 0.044565, 0.080794, 0.17822, 0.43775, 1.1312, 2.9826", \
                        "0.031217, 0.044625, 0.080916, 0.17801, 0.43769, 1.1312, 2.9827", \
                        "0.032244, 0.045381, 0.081247, 0.17829, 0.43772, 1.1310, 2.9826", \
                        "0.034402, 0.046999, 0.082201, 0.17897, 0.43789, 1.1312, 2.9826", \
                        "0.040593, 0.051867, 0.084510, 0.17978, 0.43916, 1.1316, 2.9829", \
                        "0.054743, 0.065009, 0.093766, 0.18224, 0.43961, 1.1327, 2.9831");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019562, 0.023955, 0.034698, 0.060998, 0.13111, 0.32652, 0.85645", \
                        "0.019595, 0.023988, 0.034709, 0.061001, 0.13109, 0.32653, 0.85646", \
                        "0.019606, 0.024012, 0.034729, 0.061010, 0.13111, 0.32653, 0.85642", \
                        "0.019746, 0.024176, 0.034854, 0.061084, 0.13111, 0.32651, 0.85626", \
                        "0.024238, 0.028496, 0.038785, 0.063768, 0.13205, 0.32656, 0.85624", \
                        "0.034021, 0.038903, 0.049532, 0.073710, 0.13915, 0.32939, 0.85656", \
                        "0.048765, 0.054811, 0.067674, 0.092653, 0.15308, 0.33507, 0.85952");
                }
            }
        }
    }
}
