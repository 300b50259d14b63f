/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ff_125C_1v95") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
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
        cell_leakage_power : 1.2775;
        leakage_power () {
            value : 0.46295;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 1.3176;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.43191;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 2.1232;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 1.2685;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 1.2866;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 1.2374;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 2.0921;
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
            capacitance : 0.0068304;
            rise_capacitance : 0.0068310;
            fall_capacitance : 0.0068299;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0065296;
            rise_capacitance : 0.0065295;
            fall_capacitance : 0.0065297;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0051956;
            rise_capacitance : 0.0051955;
            fall_capacitance : 0.0051957;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.11548;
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
                    values ("0.046118, 0.053900, 0.073676, 0.12472, 0.25863, 0.61409, 1.5622", \
                        "0.049334, 0.057030, 0.076628, 0.12759, 0.26159, 0.61716, 1.5654", \
                        "0.058140, 0.065655, 0.084880, 0.13548, 0.26953, 0.62532, 1.5737", \
                        "0.075428, 0.085289, 0.10701, 0.15690, 0.29017, 0.64593, 1.5944", \
                        "0.10120, 0.11479, 0.14574, 0.20988, 0.34323, 0.69725, 1.6450", \
                        "0.15101, 0.16890, 0.20975, 0.29705, 0.46967, 0.82333, 1.7667", \
                        "0.25307, 0.27696, 0.33128, 0.44526, 0.67749, 1.1233, 2.0596");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030727, 0.035692, 0.046618, 0.069764, 0.12214, 0.25560, 0.61089", \
                        "0.032395, 0.037449, 0.048542, 0.071859, 0.12431, 0.25774, 0.61308", \
                        "0.037271, 0.043422, 0.055811, 0.080125, 0.13295, 0.26635, 0.62165", \
                        "0.039931, 0.048674, 0.066705, 0.098873, 0.15471, 0.28800, 0.64304", \
                        "0.034015, 0.045739, 0.070885, 0.11878, 0.19861, 0.33774, 0.69180", \
                        "0.0074417, 0.023086, 0.057249, 0.12467, 0.24484, 0.44238, 0.80484", \
                        "-0.069874, -0.048737, -0.0019009, 0.091691, 0.26423, 0.56161, 1.0564");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024390, 0.033873, 0.060266, 0.13225, 0.32501, 0.84012, 2.2154", \
                        "0.024411, 0.033915, 0.060239, 0.13226, 0.32518, 0.84016, 2.2156", \
                        "0.025061, 0.034368, 0.060433, 0.13227, 0.32518, 0.84011, 2.2156", \
                        "0.035914, 0.045023, 0.066908, 0.13325, 0.32514, 0.84016, 2.2153", \
                        "0.055102, 0.067809, 0.097162, 0.15757, 0.32910, 0.84004, 2.2156", \
                        "0.094032, 0.10927, 0.14580, 0.22724, 0.38836, 0.84775, 2.2156", \
                        "0.17731, 0.19456, 0.23708, 0.33701, 0.55192, 0.97582, 2.2247");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015582, 0.020005, 0.030255, 0.054446, 0.11834, 0.29661, 0.77959", \
                        "0.016398, 0.020722, 0.030803, 0.054741, 0.11847, 0.29660, 0.77952", \
                        "0.022974, 0.026672, 0.035241, 0.057023, 0.11915, 0.29667, 0.77956", \
                        "0.037143, 0.042749, 0.053372, 0.071938, 0.12437, 0.29712, 0.77939", \
                        "0.060152, 0.068093, 0.084819, 0.11357, 0.16147, 0.30613, 0.77964", \
                        "0.10421, 0.11486, 0.13792, 0.18217, 0.25575, 0.38692, 0.79339", \
                        "0.19698, 0.21043, 0.24215, 0.30387, 0.41450, 0.60259, 0.95995");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016141, 0.017838, 0.022302, 0.033914, 0.064359, 0.14521, 0.36087", \
                        "0.016147, 0.017819, 0.022242, 0.033834, 0.064301, 0.14519, 0.36084", \
                        "0.016256, 0.017866, 0.022184, 0.033689, 0.064172, 0.14512, 0.36081", \
                        "0.016812, 0.018337, 0.022492, 0.033771, 0.064086, 0.14503, 0.36077", \
                        "0.018868, 0.020212, 0.024065, 0.034883, 0.064640, 0.14520, 0.36080", \
                        "0.025091, 0.026092, 0.029311, 0.039240, 0.067790, 0.14697, 0.36157", \
                        "0.040968, 0.041576, 0.043837, 0.052052, 0.078347, 0.15458, 0.36597");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0098599, -0.011366, -0.015487, -0.026711, -0.056877, -0.13758, -0.35316", \
                        "-0.0098901, -0.011421, -0.015545, -0.026744, -0.056895, -0.13759, -0.35316", \
                        "-0.0095981, -0.011223, -0.015453, -0.026709, -0.056883, -0.13759, -0.35316", \
                        "-0.0084415, -0.010249, -0.014790, -0.026333, -0.056684, -0.13749, -0.35312", \
                        "-0.0055686, -0.0075522, -0.012541, -0.024827, -0.055805, -0.13702, -0.35290", \
                        "0.0011644, -0.0010146, -0.0064777, -0.019888, -0.052537, -0.13512, -0.35191", \
                        "0.017262, 0.014816, 0.0086998, -0.0061537, -0.041718, -0.12808, -0.34785");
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
                    values ("0.046118, 0.053900, 0.073676, 0.12472, 0.25863, 0.61409, 1.5622", \
                        "0.049334, 0.057030, 0.076628, 0.12759, 0.26159, 0.61716, 1.5654", \
                        "0.058140, 0.065655, 0.084880, 0.13548, 0.26953, 0.62532, 1.5737", \
                        "0.075428, 0.085289, 0.10701, 0.15690, 0.29017, 0.64593, 1.5943", \
                        "0.10119, 0.11479, 0.14574, 0.20988, 0.34323, 0.69725, 1.6450", \
                        "0.15101, 0.16890, 0.20975, 0.29705, 0.46967, 0.82333, 1.7667", \
                        "0.25307, 0.27696, 0.33128, 0.44526, 0.67749, 1.1233, 2.0596");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030710, 0.035679, 0.046598, 0.069742, 0.12213, 0.25556, 0.61086", \
                        "0.032380, 0.037438, 0.048530, 0.071845, 0.12431, 0.25774, 0.61308", \
                        "0.037256, 0.043416, 0.055811, 0.080121, 0.13295, 0.26635, 0.62165", \
                        "0.039926, 0.048674, 0.066702, 0.098873, 0.15471, 0.28800, 0.64304", \
                        "0.034013, 0.045738, 0.070884, 0.11878, 0.19861, 0.33774, 0.69180", \
                        "0.0074417, 0.023086, 0.057249, 0.12466, 0.24484, 0.44238, 0.80484", \
                        "-0.069876, -0.048739, -0.0019009, 0.091691, 0.26423, 0.56161, 1.0564");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024356, 0.033846, 0.060178, 0.13225, 0.32492, 0.84006, 2.2154", \
                        "0.024389, 0.033891, 0.060237, 0.13224, 0.32518, 0.84016, 2.2155", \
                        "0.025061, 0.034365, 0.060333, 0.13227, 0.32518, 0.84011, 2.2156", \
                        "0.035910, 0.045023, 0.066908, 0.13324, 0.32514, 0.84016, 2.2153", \
                        "0.055102, 0.067791, 0.097154, 0.15753, 0.32910, 0.84004, 2.2156", \
                        "0.094028, 0.10927, 0.14580, 0.22724, 0.38836, 0.84773, 2.2156", \
                        "0.17731, 0.19456, 0.23708, 0.33701, 0.55192, 0.97582, 2.2247");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015575, 0.020000, 0.030242, 0.054446, 0.11834, 0.29651, 0.77959", \
                        "0.016388, 0.020719, 0.030803, 0.054737, 0.11847, 0.29660, 0.77952", \
                        "0.022974, 0.026672, 0.035241, 0.057023, 0.11915, 0.29667, 0.77956", \
                        "0.037142, 0.042748, 0.053369, 0.071938, 0.12437, 0.29705, 0.77939", \
                        "0.060151, 0.068091, 0.084818, 0.11357, 0.16147, 0.30613, 0.77963", \
                        "0.10421, 0.11486, 0.13792, 0.18217, 0.25575, 0.38692, 0.79331", \
                        "0.19698, 0.21041, 0.24214, 0.30387, 0.41448, 0.60259, 0.95995");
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
                    values ("0.046028, 0.053802, 0.073568, 0.12463, 0.25856, 0.61399, 1.5620", \
                        "0.049258, 0.056951, 0.076557, 0.12753, 0.26149, 0.61708, 1.5653", \
                        "0.058104, 0.065611, 0.084823, 0.13544, 0.26949, 0.62528, 1.5736", \
                        "0.075407, 0.085273, 0.10700, 0.15686, 0.29017, 0.64592, 1.5944", \
                        "0.10120, 0.11478, 0.14573, 0.20987, 0.34322, 0.69723, 1.6450", \
                        "0.15101, 0.16890, 0.20975, 0.29704, 0.46967, 0.82333, 1.7667", \
                        "0.25307, 0.27696, 0.33128, 0.44526, 0.67749, 1.1233, 2.0596");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030727, 0.035692, 0.046618, 0.069764, 0.12214, 0.25560, 0.61089", \
                        "0.032395, 0.037449, 0.048542, 0.071859, 0.12430, 0.25774, 0.61308", \
                        "0.037271, 0.043422, 0.055811, 0.080125, 0.13294, 0.26634, 0.62164", \
                        "0.039931, 0.048669, 0.066705, 0.098873, 0.15470, 0.28791, 0.64303", \
                        "0.034015, 0.045739, 0.070885, 0.11878, 0.19860, 0.33772, 0.69178", \
                        "0.0074401, 0.023085, 0.057249, 0.12467, 0.24483, 0.44237, 0.80483", \
                        "-0.069874, -0.048737, -0.0019034, 0.091687, 0.26423, 0.56161, 1.0564");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024390, 0.033873, 0.060266, 0.13224, 0.32501, 0.84012, 2.2154", \
                        "0.024411, 0.033915, 0.060239, 0.13226, 0.32516, 0.84016, 2.2156", \
                        "0.025059, 0.034368, 0.060433, 0.13227, 0.32517, 0.84009, 2.2156", \
                        "0.035914, 0.045008, 0.066908, 0.13325, 0.32495, 0.84016, 2.2153", \
                        "0.055010, 0.067809, 0.097162, 0.15757, 0.32899, 0.84003, 2.2156", \
                        "0.094032, 0.10927, 0.14580, 0.22724, 0.38836, 0.84775, 2.2156", \
                        "0.17730, 0.19456, 0.23708, 0.33701, 0.55192, 0.97574, 2.2247");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015582, 0.020005, 0.030255, 0.054430, 0.11833, 0.29661, 0.77949", \
                        "0.016398, 0.020722, 0.030791, 0.054741, 0.11846, 0.29659, 0.77951", \
                        "0.022974, 0.026670, 0.035232, 0.057017, 0.11915, 0.29666, 0.77955", \
                        "0.037143, 0.042749, 0.053372, 0.071933, 0.12436, 0.29712, 0.77939", \
                        "0.060152, 0.068093, 0.084819, 0.11356, 0.16145, 0.30611, 0.77964", \
                        "0.10420, 0.11486, 0.13792, 0.18216, 0.25575, 0.38690, 0.79339", \
                        "0.19697, 0.21043, 0.24215, 0.30385, 0.41450, 0.60257, 0.95995");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042311, 0.050096, 0.069887, 0.12084, 0.25464, 0.61000, 1.5580", \
                        "0.045913, 0.053581, 0.073187, 0.12411, 0.25807, 0.61356, 1.5617", \
                        "0.055341, 0.062849, 0.082076, 0.13268, 0.26672, 0.62245, 1.5708", \
                        "0.072946, 0.083011, 0.10517, 0.15512, 0.28843, 0.64413, 1.5926", \
                        "0.099683, 0.11331, 0.14446, 0.20888, 0.34247, 0.69639, 1.6442", \
                        "0.15034, 0.16831, 0.20918, 0.29654, 0.46932, 0.82295, 1.7665", \
                        "0.25291, 0.27683, 0.33114, 0.44512, 0.67736, 1.1232, 2.0595");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036451, 0.041588, 0.052711, 0.075977, 0.12839, 0.26176, 0.61693", \
                        "0.037341, 0.042550, 0.053804, 0.077212, 0.12969, 0.26313, 0.61841", \
                        "0.041449, 0.047457, 0.059645, 0.083848, 0.13661, 0.27005, 0.62531", \
                        "0.042812, 0.051611, 0.069594, 0.10136, 0.15684, 0.29013, 0.64508", \
                        "0.035297, 0.047163, 0.072561, 0.12078, 0.19997, 0.33888, 0.69295", \
                        "0.0079374, 0.023651, 0.057939, 0.12557, 0.24581, 0.44307, 0.80546", \
                        "-0.069704, -0.048496, -0.0016324, 0.092031, 0.26474, 0.56217, 1.0566");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023965, 0.033589, 0.060003, 0.13216, 0.32495, 0.83999, 2.2154", \
                        "0.024012, 0.033589, 0.060080, 0.13221, 0.32507, 0.84010, 2.2153", \
                        "0.025260, 0.034362, 0.060319, 0.13224, 0.32512, 0.84015, 2.2155", \
                        "0.036634, 0.045958, 0.067684, 0.13350, 0.32521, 0.83996, 2.2155", \
                        "0.055743, 0.068497, 0.097973, 0.15818, 0.32925, 0.84014, 2.2156", \
                        "0.094655, 0.10970, 0.14614, 0.22768, 0.38832, 0.84800, 2.2154", \
                        "0.17750, 0.19472, 0.23727, 0.33716, 0.55206, 0.97568, 2.2247");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016970, 0.021158, 0.031024, 0.054777, 0.11842, 0.29662, 0.77944", \
                        "0.017509, 0.021660, 0.031400, 0.054996, 0.11850, 0.29653, 0.77933", \
                        "0.023123, 0.026602, 0.034930, 0.056840, 0.11911, 0.29668, 0.77952", \
                        "0.037892, 0.043321, 0.053319, 0.071163, 0.12380, 0.29710, 0.77941", \
                        "0.060632, 0.068634, 0.085316, 0.11356, 0.16091, 0.30580, 0.77963", \
                        "0.10436, 0.11502, 0.13823, 0.18250, 0.25567, 0.38636, 0.79329", \
                        "0.19693, 0.21028, 0.24215, 0.30405, 0.41460, 0.60243, 0.95983");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011927, 0.013645, 0.018121, 0.029712, 0.060121, 0.14096, 0.35660", \
                        "0.011913, 0.013594, 0.018023, 0.029609, 0.060056, 0.14093, 0.35659", \
                        "0.011984, 0.013599, 0.017928, 0.029444, 0.059919, 0.14086, 0.35656", \
                        "0.012530, 0.014052, 0.018210, 0.029496, 0.059823, 0.14077, 0.35651", \
                        "0.014608, 0.015947, 0.019791, 0.030607, 0.060366, 0.14093, 0.35654", \
                        "0.020849, 0.021845, 0.025057, 0.034979, 0.063520, 0.14270, 0.35731", \
                        "0.036714, 0.037320, 0.039579, 0.047791, 0.074082, 0.15032, 0.36171");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0055621, -0.0070677, -0.011212, -0.022438, -0.052611, -0.13332, -0.34890", \
                        "-0.0055791, -0.0071226, -0.011272, -0.022477, -0.052629, -0.13332, -0.34889", \
                        "-0.0052804, -0.0069159, -0.011163, -0.022433, -0.052614, -0.13332, -0.34889", \
                        "-0.0041214, -0.0059325, -0.010482, -0.022039, -0.052405, -0.13322, -0.34885", \
                        "-0.0012669, -0.0032503, -0.0082419, -0.020530, -0.051517, -0.13274, -0.34862", \
                        "0.0054591, 0.0032782, -0.0021928, -0.015602, -0.048251, -0.13084, -0.34763", \
                        "0.021550, 0.019103, 0.012984, -0.0018739, -0.037436, -0.12380, -0.34357");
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
                    values ("0.042311, 0.050096, 0.069887, 0.12084, 0.25464, 0.61000, 1.5580", \
                        "0.045913, 0.053581, 0.073187, 0.12411, 0.25807, 0.61356, 1.5617", \
                        "0.055341, 0.062839, 0.082076, 0.13268, 0.26672, 0.62245, 1.5708", \
                        "0.072946, 0.083011, 0.10517, 0.15512, 0.28843, 0.64413, 1.5926", \
                        "0.099663, 0.11331, 0.14446, 0.20888, 0.34246, 0.69634, 1.6442", \
                        "0.15034, 0.16831, 0.20918, 0.29654, 0.46932, 0.82294, 1.7665", \
                        "0.25291, 0.27683, 0.33114, 0.44512, 0.67736, 1.1232, 2.0595");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036451, 0.041588, 0.052711, 0.075977, 0.12839, 0.26176, 0.61693", \
                        "0.037341, 0.042550, 0.053804, 0.077212, 0.12969, 0.26313, 0.61841", \
                        "0.041449, 0.047457, 0.059645, 0.083848, 0.13661, 0.27005, 0.62531", \
                        "0.042812, 0.051611, 0.069594, 0.10136, 0.15684, 0.29013, 0.64498", \
                        "0.035297, 0.047163, 0.072561, 0.12078, 0.19995, 0.33888, 0.69295", \
                        "0.0079374, 0.023651, 0.057939, 0.12557, 0.24581, 0.44307, 0.80546", \
                        "-0.069704, -0.048496, -0.0016324, 0.092031, 0.26474, 0.56217, 1.0566");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023965, 0.033587, 0.060003, 0.13216, 0.32493, 0.83999, 2.2154", \
                        "0.024012, 0.033589, 0.060032, 0.13221, 0.32507, 0.84010, 2.2153", \
                        "0.025260, 0.034362, 0.060226, 0.13224, 0.32512, 0.84015, 2.2155", \
                        "0.036632, 0.045953, 0.067664, 0.13350, 0.32521, 0.83993, 2.2155", \
                        "0.055743, 0.068471, 0.097930, 0.15818, 0.32909, 0.84014, 2.2156", \
                        "0.094654, 0.10970, 0.14614, 0.22761, 0.38832, 0.84799, 2.2153", \
                        "0.17750, 0.19472, 0.23727, 0.33716, 0.55206, 0.97567, 2.2246");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016965, 0.021158, 0.031024, 0.054777, 0.11840, 0.29662, 0.77944", \
                        "0.017509, 0.021660, 0.031400, 0.054996, 0.11850, 0.29653, 0.77933", \
                        "0.023123, 0.026602, 0.034930, 0.056840, 0.11911, 0.29668, 0.77951", \
                        "0.037890, 0.043321, 0.053316, 0.071163, 0.12380, 0.29710, 0.77941", \
                        "0.060632, 0.068634, 0.085316, 0.11356, 0.16085, 0.30580, 0.77963", \
                        "0.10436, 0.11502, 0.13823, 0.18250, 0.25567, 0.38636, 0.79329", \
                        "0.19693, 0.21026, 0.24214, 0.30405, 0.41459, 0.60243, 0.95983");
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
                    values ("0.042300, 0.050087, 0.069879, 0.12083, 0.25463, 0.60999, 1.5580", \
                        "0.045904, 0.053574, 0.073184, 0.12410, 0.25806, 0.61353, 1.5617", \
                        "0.055329, 0.062849, 0.082072, 0.13268, 0.26672, 0.62244, 1.5708", \
                        "0.072943, 0.083008, 0.10516, 0.15512, 0.28843, 0.64413, 1.5926", \
                        "0.099683, 0.11330, 0.14446, 0.20888, 0.34247, 0.69639, 1.6442", \
                        "0.15034, 0.16831, 0.20917, 0.29654, 0.46931, 0.82295, 1.7665", \
                        "0.25291, 0.27683, 0.33114, 0.44512, 0.67736, 1.1232, 2.0595");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036448, 0.041587, 0.052708, 0.075970, 0.12836, 0.26174, 0.61691", \
                        "0.037341, 0.042549, 0.053801, 0.077204, 0.12967, 0.26310, 0.61839", \
                        "0.041447, 0.047456, 0.059643, 0.083842, 0.13659, 0.26999, 0.62529", \
                        "0.042809, 0.051611, 0.069589, 0.10135, 0.15682, 0.29008, 0.64508", \
                        "0.035294, 0.047161, 0.072559, 0.12077, 0.19997, 0.33886, 0.69294", \
                        "0.0079352, 0.023647, 0.057938, 0.12557, 0.24581, 0.44306, 0.80540", \
                        "-0.069706, -0.048500, -0.0016372, 0.092029, 0.26473, 0.56217, 1.0566");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023963, 0.033589, 0.059997, 0.13215, 0.32495, 0.83999, 2.2154", \
                        "0.024011, 0.033588, 0.060080, 0.13221, 0.32507, 0.84000, 2.2153", \
                        "0.025258, 0.034334, 0.060319, 0.13224, 0.32512, 0.84015, 2.2155", \
                        "0.036634, 0.045958, 0.067684, 0.13343, 0.32514, 0.83996, 2.2155", \
                        "0.055588, 0.068497, 0.097973, 0.15814, 0.32925, 0.84000, 2.2154", \
                        "0.094655, 0.10970, 0.14614, 0.22768, 0.38829, 0.84800, 2.2154", \
                        "0.17750, 0.19472, 0.23727, 0.33716, 0.55206, 0.97568, 2.2247");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016970, 0.021154, 0.031019, 0.054766, 0.11842, 0.29662, 0.77944", \
                        "0.017506, 0.021657, 0.031394, 0.054971, 0.11849, 0.29652, 0.77933", \
                        "0.023121, 0.026600, 0.034927, 0.056833, 0.11909, 0.29658, 0.77952", \
                        "0.037892, 0.043315, 0.053319, 0.071145, 0.12378, 0.29705, 0.77918", \
                        "0.060631, 0.068634, 0.085315, 0.11355, 0.16091, 0.30578, 0.77961", \
                        "0.10435, 0.11501, 0.13823, 0.18250, 0.25567, 0.38633, 0.79312", \
                        "0.19692, 0.21028, 0.24215, 0.30404, 0.41460, 0.60240, 0.95978");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095435, 0.10304, 0.12224, 0.17247, 0.30602, 0.66154, 1.6098", \
                        "0.098402, 0.10599, 0.12519, 0.17543, 0.30900, 0.66456, 1.6128", \
                        "0.10820, 0.11579, 0.13502, 0.18530, 0.31884, 0.67435, 1.6225", \
                        "0.13240, 0.14002, 0.15929, 0.20967, 0.34318, 0.69858, 1.6469", \
                        "0.17313, 0.18076, 0.19997, 0.25017, 0.38378, 0.73910, 1.6873", \
                        "0.23951, 0.24733, 0.26663, 0.31690, 0.45027, 0.80550, 1.7537", \
                        "0.36238, 0.37067, 0.39041, 0.44096, 0.57487, 0.93016, 1.8781");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063300, 0.068367, 0.079323, 0.10231, 0.15450, 0.28791, 0.64328", \
                        "0.066224, 0.071271, 0.082207, 0.10518, 0.15738, 0.29082, 0.64617", \
                        "0.075774, 0.080787, 0.091693, 0.11470, 0.16693, 0.30038, 0.65573", \
                        "0.097622, 0.10295, 0.11431, 0.13769, 0.19008, 0.32356, 0.67877", \
                        "0.13184, 0.13789, 0.15075, 0.17653, 0.23120, 0.36502, 0.72012", \
                        "0.19212, 0.19917, 0.21414, 0.24317, 0.30096, 0.43646, 0.79214", \
                        "0.30655, 0.31535, 0.33379, 0.36933, 0.43565, 0.57653, 0.93344");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025591, 0.034755, 0.060580, 0.13233, 0.32509, 0.84017, 2.2156", \
                        "0.025595, 0.034779, 0.060660, 0.13220, 0.32518, 0.84009, 2.2155", \
                        "0.025612, 0.034795, 0.060551, 0.13217, 0.32519, 0.84015, 2.2153", \
                        "0.026031, 0.035201, 0.061183, 0.13236, 0.32521, 0.84004, 2.2153", \
                        "0.030444, 0.038965, 0.063286, 0.13346, 0.32549, 0.84019, 2.2156", \
                        "0.038871, 0.047874, 0.070643, 0.13742, 0.32769, 0.84092, 2.2154", \
                        "0.052056, 0.063062, 0.088043, 0.15087, 0.33645, 0.84572, 2.2167");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017854, 0.022029, 0.031772, 0.055268, 0.11861, 0.29666, 0.77948", \
                        "0.017822, 0.022009, 0.031758, 0.055233, 0.11859, 0.29662, 0.77955", \
                        "0.017766, 0.021956, 0.031722, 0.055257, 0.11860, 0.29656, 0.77950", \
                        "0.018987, 0.022796, 0.031927, 0.054976, 0.11853, 0.29663, 0.77959", \
                        "0.023923, 0.027983, 0.037501, 0.060334, 0.12194, 0.29738, 0.77932", \
                        "0.031486, 0.035983, 0.045940, 0.068603, 0.12773, 0.30063, 0.78057", \
                        "0.045743, 0.050986, 0.062424, 0.086774, 0.14420, 0.30880, 0.78359");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028486, 0.030043, 0.034377, 0.045795, 0.076231, 0.15705, 0.37273", \
                        "0.028119, 0.029724, 0.033985, 0.045435, 0.075858, 0.15660, 0.37237", \
                        "0.028042, 0.029666, 0.033949, 0.045358, 0.075790, 0.15662, 0.37230", \
                        "0.028630, 0.030240, 0.034549, 0.046015, 0.076353, 0.15720, 0.37292", \
                        "0.030701, 0.032301, 0.036588, 0.048041, 0.078395, 0.15930, 0.37494", \
                        "0.036496, 0.038083, 0.042349, 0.053769, 0.084123, 0.16499, 0.38068", \
                        "0.051556, 0.053105, 0.057311, 0.068662, 0.098998, 0.17983, 0.39550");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0088118, 0.0073055, 0.0032374, -0.0079156, -0.038058, -0.11877, -0.33434", \
                        "0.0084943, 0.0069838, 0.0029098, -0.0082428, -0.038380, -0.11900, -0.33465", \
                        "0.0084525, 0.0069359, 0.0028318, -0.0082851, -0.038376, -0.11907, -0.33464", \
                        "0.0092113, 0.0076329, 0.0034840, -0.0076535, -0.037741, -0.11840, -0.33394", \
                        "0.011760, 0.010081, 0.0058008, -0.0054478, -0.035548, -0.11616, -0.33172", \
                        "0.018479, 0.016685, 0.012202, 0.00075911, -0.029447, -0.11011, -0.32563", \
                        "0.035443, 0.033494, 0.028685, 0.016812, -0.013710, -0.094535, -0.31013");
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
                    values ("0.095435, 0.10304, 0.12224, 0.17247, 0.30602, 0.66154, 1.6098", \
                        "0.098402, 0.10599, 0.12519, 0.17543, 0.30900, 0.66456, 1.6128", \
                        "0.10820, 0.11579, 0.13502, 0.18530, 0.31884, 0.67435, 1.6225", \
                        "0.13240, 0.14002, 0.15929, 0.20967, 0.34318, 0.69858, 1.6469", \
                        "0.17313, 0.18076, 0.19997, 0.25017, 0.38378, 0.73910, 1.6873", \
                        "0.23951, 0.24733, 0.26663, 0.31690, 0.45027, 0.80550, 1.7537", \
                        "0.36238, 0.37067, 0.39041, 0.44096, 0.57487, 0.93016, 1.8781");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056427, 0.061595, 0.072831, 0.096264, 0.14876, 0.28212, 0.63733", \
                        "0.060243, 0.065413, 0.076619, 0.10004, 0.15254, 0.28593, 0.64120", \
                        "0.069734, 0.074880, 0.086061, 0.10945, 0.16192, 0.29535, 0.65066", \
                        "0.089571, 0.094608, 0.10552, 0.12870, 0.18110, 0.31447, 0.66978", \
                        "0.10474, 0.10985, 0.12097, 0.14423, 0.19628, 0.32908, 0.68428", \
                        "0.10519, 0.11054, 0.12203, 0.14591, 0.19900, 0.33257, 0.68683", \
                        "0.066153, 0.072000, 0.084456, 0.10972, 0.16475, 0.30303, 0.66256");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025591, 0.034755, 0.060580, 0.13233, 0.32494, 0.84017, 2.2152", \
                        "0.025595, 0.034779, 0.060660, 0.13208, 0.32518, 0.84009, 2.2155", \
                        "0.025612, 0.034795, 0.060551, 0.13210, 0.32519, 0.84015, 2.2152", \
                        "0.025722, 0.034807, 0.060564, 0.13233, 0.32521, 0.83990, 2.2153", \
                        "0.026090, 0.035071, 0.060522, 0.13219, 0.32525, 0.84019, 2.2156", \
                        "0.027324, 0.036107, 0.061214, 0.13223, 0.32457, 0.84012, 2.2154", \
                        "0.030204, 0.038587, 0.062895, 0.13322, 0.32613, 0.84020, 2.2155");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017854, 0.022029, 0.031772, 0.055268, 0.11861, 0.29666, 0.77948", \
                        "0.017822, 0.022009, 0.031758, 0.055233, 0.11859, 0.29662, 0.77920", \
                        "0.017766, 0.021956, 0.031722, 0.055257, 0.11860, 0.29651, 0.77950", \
                        "0.017917, 0.021878, 0.031398, 0.054976, 0.11853, 0.29663, 0.77956", \
                        "0.018461, 0.022425, 0.031894, 0.055086, 0.11767, 0.29592, 0.77914", \
                        "0.019812, 0.023756, 0.033213, 0.056509, 0.11966, 0.29635, 0.77844", \
                        "0.023067, 0.027111, 0.036554, 0.059698, 0.12396, 0.30471, 0.78359");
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
                    values ("0.048090, 0.056118, 0.076347, 0.12765, 0.26143, 0.61668, 1.5648", \
                        "0.051715, 0.059628, 0.079738, 0.13111, 0.26500, 0.62043, 1.5684", \
                        "0.059335, 0.067069, 0.086900, 0.13824, 0.27250, 0.62809, 1.5762", \
                        "0.068406, 0.076263, 0.096074, 0.14727, 0.28170, 0.63752, 1.5858", \
                        "0.074991, 0.083416, 0.10346, 0.15438, 0.28892, 0.64496, 1.5935", \
                        "0.067915, 0.078049, 0.10026, 0.15196, 0.28649, 0.64287, 1.5914", \
                        "0.020081, 0.032429, 0.059873, 0.11679, 0.25411, 0.61279, 1.5617");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063300, 0.068367, 0.079323, 0.10231, 0.15450, 0.28791, 0.64328", \
                        "0.066224, 0.071271, 0.082207, 0.10518, 0.15738, 0.29082, 0.64617", \
                        "0.075774, 0.080787, 0.091693, 0.11470, 0.16693, 0.30038, 0.65573", \
                        "0.097622, 0.10295, 0.11431, 0.13769, 0.19008, 0.32356, 0.67877", \
                        "0.13184, 0.13789, 0.15075, 0.17653, 0.23120, 0.36502, 0.72012", \
                        "0.19212, 0.19917, 0.21414, 0.24317, 0.30096, 0.43646, 0.79214", \
                        "0.30655, 0.31535, 0.33379, 0.36933, 0.43565, 0.57653, 0.93344");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023569, 0.033253, 0.059918, 0.13217, 0.32509, 0.84016, 2.2156", \
                        "0.023584, 0.033362, 0.059987, 0.13220, 0.32516, 0.83996, 2.2153", \
                        "0.024027, 0.033602, 0.059973, 0.13217, 0.32515, 0.84014, 2.2153", \
                        "0.026031, 0.035201, 0.061183, 0.13236, 0.32515, 0.84004, 2.2153", \
                        "0.030444, 0.038965, 0.063286, 0.13346, 0.32549, 0.83992, 2.2153", \
                        "0.038871, 0.047874, 0.070643, 0.13742, 0.32769, 0.84092, 2.2153", \
                        "0.052056, 0.063062, 0.088043, 0.15087, 0.33645, 0.84572, 2.2167");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016454, 0.020439, 0.030049, 0.053890, 0.11799, 0.29654, 0.77943", \
                        "0.016467, 0.020447, 0.030079, 0.053889, 0.11799, 0.29647, 0.77955", \
                        "0.016523, 0.020532, 0.030137, 0.053908, 0.11798, 0.29656, 0.77930", \
                        "0.018987, 0.022796, 0.031927, 0.054822, 0.11827, 0.29651, 0.77959", \
                        "0.023923, 0.027983, 0.037501, 0.060334, 0.12194, 0.29738, 0.77932", \
                        "0.031486, 0.035983, 0.045940, 0.068603, 0.12773, 0.30063, 0.78057", \
                        "0.045743, 0.050986, 0.062424, 0.086774, 0.14420, 0.30880, 0.78344");
                }
            }
        }
    }
}
