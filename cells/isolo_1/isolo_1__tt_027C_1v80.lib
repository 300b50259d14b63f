/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__tt_027C_1v80") {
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 0.011221;
        leakage_power () {
            value : 0.011401;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0091958;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.012500;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.011785;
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
            capacitance : 0.0019495;
            rise_capacitance : 0.0019498;
            fall_capacitance : 0.0019492;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020082;
            rise_capacitance : 0.0020083;
            fall_capacitance : 0.0020081;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.053061;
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
                    values ("0.10586, 0.12213, 0.16486, 0.27691, 0.57439, 1.3679, 3.4866", \
                        "0.11031, 0.12661, 0.16930, 0.28142, 0.57893, 1.3725, 3.4911", \
                        "0.12078, 0.13700, 0.17968, 0.29198, 0.58976, 1.3834, 3.5020", \
                        "0.14026, 0.15646, 0.19906, 0.31153, 0.60959, 1.4034, 3.5221", \
                        "0.16603, 0.18224, 0.22479, 0.33736, 0.63562, 1.4297, 3.5487", \
                        "0.19369, 0.20997, 0.25253, 0.36498, 0.66340, 1.4578, 3.5769", \
                        "0.20668, 0.22372, 0.26679, 0.37917, 0.67758, 1.4722, 3.5916");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080126, 0.085603, 0.098965, 0.13151, 0.21468, 0.43487, 1.0219", \
                        "0.085490, 0.090975, 0.10433, 0.13688, 0.22005, 0.44022, 1.0273", \
                        "0.098772, 0.10427, 0.11765, 0.15021, 0.23339, 0.45359, 1.0406", \
                        "0.13003, 0.13556, 0.14902, 0.18166, 0.26488, 0.48508, 1.0722", \
                        "0.18786, 0.19382, 0.20805, 0.24171, 0.32518, 0.54537, 1.1324", \
                        "0.28079, 0.28761, 0.30342, 0.33877, 0.42349, 0.64448, 1.2314", \
                        "0.43006, 0.43882, 0.45828, 0.49828, 0.58540, 0.80630, 1.3943");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068682, 0.090287, 0.14800, 0.30169, 0.71240, 1.8087, 4.7360", \
                        "0.068697, 0.090170, 0.14800, 0.30174, 0.71234, 1.8087, 4.7361", \
                        "0.068703, 0.090238, 0.14797, 0.30182, 0.71241, 1.8087, 4.7362", \
                        "0.068820, 0.090349, 0.14787, 0.30192, 0.71236, 1.8087, 4.7361", \
                        "0.069311, 0.090610, 0.14828, 0.30205, 0.71247, 1.8088, 4.7361", \
                        "0.070758, 0.091631, 0.14866, 0.30223, 0.71251, 1.8087, 4.7362", \
                        "0.076421, 0.096066, 0.15084, 0.30273, 0.71301, 1.8089, 4.7361");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027903, 0.033455, 0.048016, 0.087291, 0.19526, 0.48771, 1.2695", \
                        "0.027917, 0.033446, 0.048016, 0.087278, 0.19528, 0.48772, 1.2696", \
                        "0.027918, 0.033453, 0.048004, 0.087275, 0.19529, 0.48767, 1.2695", \
                        "0.028139, 0.033659, 0.048169, 0.087328, 0.19531, 0.48762, 1.2695", \
                        "0.031425, 0.036859, 0.051153, 0.089427, 0.19586, 0.48780, 1.2695", \
                        "0.038865, 0.044204, 0.057748, 0.094047, 0.19858, 0.48879, 1.2695", \
                        "0.052313, 0.058354, 0.072083, 0.10565, 0.20331, 0.49050, 1.2711");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0095774, 0.010979, 0.014668, 0.024374, 0.050168, 0.11885, 0.29977", \
                        "0.0094352, 0.010835, 0.014525, 0.024236, 0.050034, 0.11872, 0.29965", \
                        "0.0092011, 0.010595, 0.014284, 0.024013, 0.049831, 0.11853, 0.29948", \
                        "0.0089757, 0.010362, 0.014045, 0.023784, 0.049631, 0.11835, 0.29936", \
                        "0.0088907, 0.010272, 0.013944, 0.023683, 0.049554, 0.11832, 0.29947", \
                        "0.0091351, 0.010510, 0.014172, 0.023896, 0.049774, 0.11859, 0.30009", \
                        "0.010162, 0.011531, 0.015179, 0.024889, 0.050757, 0.11963, 0.30180");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012408, 0.011063, 0.0074599, -0.0021770, -0.027925, -0.096698, -0.28037", \
                        "0.012279, 0.010934, 0.0073319, -0.0023049, -0.028054, -0.096827, -0.28050", \
                        "0.012132, 0.010790, 0.0071925, -0.0024395, -0.028186, -0.096958, -0.28063", \
                        "0.012003, 0.010669, 0.0070858, -0.0025297, -0.028267, -0.097032, -0.28070", \
                        "0.011986, 0.010655, 0.0070831, -0.0025120, -0.028229, -0.096983, -0.28065", \
                        "0.012260, 0.010930, 0.0073611, -0.0022222, -0.027920, -0.096664, -0.28032", \
                        "0.013307, 0.011970, 0.0083915, -0.0011927, -0.026887, -0.095622, -0.27928");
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
                    values ("0.10586, 0.12213, 0.16486, 0.27691, 0.57439, 1.3679, 3.4866", \
                        "0.11031, 0.12661, 0.16930, 0.28142, 0.57893, 1.3725, 3.4911", \
                        "0.12078, 0.13700, 0.17968, 0.29198, 0.58976, 1.3834, 3.5020", \
                        "0.14026, 0.15646, 0.19906, 0.31153, 0.60959, 1.4034, 3.5221", \
                        "0.16603, 0.18224, 0.22479, 0.33736, 0.63562, 1.4297, 3.5487", \
                        "0.19369, 0.20997, 0.25253, 0.36498, 0.66340, 1.4578, 3.5769", \
                        "0.20668, 0.22372, 0.26679, 0.37917, 0.67758, 1.4722, 3.5916");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080126, 0.085603, 0.098965, 0.13151, 0.21468, 0.43487, 1.0219", \
                        "0.085490, 0.090975, 0.10433, 0.13688, 0.22005, 0.44022, 1.0273", \
                        "0.098772, 0.10427, 0.11765, 0.15021, 0.23339, 0.45359, 1.0406", \
                        "0.13003, 0.13556, 0.14902, 0.18166, 0.26488, 0.48508, 1.0722", \
                        "0.18786, 0.19382, 0.20805, 0.24171, 0.32518, 0.54537, 1.1324", \
                        "0.28079, 0.28761, 0.30342, 0.33877, 0.42349, 0.64448, 1.2314", \
                        "0.43006, 0.43882, 0.45828, 0.49828, 0.58540, 0.80630, 1.3943");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068682, 0.090287, 0.14800, 0.30169, 0.71240, 1.8087, 4.7360", \
                        "0.068697, 0.090170, 0.14800, 0.30174, 0.71234, 1.8087, 4.7361", \
                        "0.068703, 0.090238, 0.14797, 0.30182, 0.71241, 1.8087, 4.7362", \
                        "0.068820, 0.090349, 0.14787, 0.30192, 0.71236, 1.8087, 4.7361", \
                        "0.069311, 0.090610, 0.14828, 0.30205, 0.71247, 1.8088, 4.7361", \
                        "0.070758, 0.091631, 0.14866, 0.30223, 0.71251, 1.8087, 4.7362", \
                        "0.076421, 0.096066, 0.15084, 0.30273, 0.71301, 1.8089, 4.7361");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027903, 0.033455, 0.048016, 0.087291, 0.19526, 0.48771, 1.2695", \
                        "0.027917, 0.033446, 0.048016, 0.087278, 0.19528, 0.48772, 1.2696", \
                        "0.027918, 0.033453, 0.048004, 0.087275, 0.19529, 0.48767, 1.2695", \
                        "0.028139, 0.033659, 0.048169, 0.087328, 0.19531, 0.48762, 1.2695", \
                        "0.031425, 0.036859, 0.051153, 0.089427, 0.19586, 0.48780, 1.2695", \
                        "0.038865, 0.044204, 0.057748, 0.094047, 0.19858, 0.48879, 1.2695", \
                        "0.052313, 0.058354, 0.072083, 0.10565, 0.20331, 0.49050, 1.2711");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060198, 0.076533, 0.11916, 0.23125, 0.52881, 1.3224, 3.4410", \
                        "0.063785, 0.080282, 0.12327, 0.23585, 0.53376, 1.3275, 3.4462", \
                        "0.074768, 0.091094, 0.13417, 0.24711, 0.54561, 1.3397, 3.4586", \
                        "0.10374, 0.11941, 0.16186, 0.27460, 0.57354, 1.3682, 3.4875", \
                        "0.15720, 0.17997, 0.22924, 0.34099, 0.63933, 1.4344, 3.5541", \
                        "0.24165, 0.27642, 0.35140, 0.49569, 0.79437, 1.5883, 3.7081", \
                        "0.38157, 0.43277, 0.54547, 0.76529, 1.1537, 1.9474, 4.0649");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021782, 0.026319, 0.038121, 0.069134, 0.15156, 0.37124, 0.95795", \
                        "0.026474, 0.031094, 0.043008, 0.074104, 0.15661, 0.37639, 0.96307", \
                        "0.036544, 0.042021, 0.054178, 0.085426, 0.16797, 0.38775, 0.97457", \
                        "0.049955, 0.058622, 0.076870, 0.11162, 0.19422, 0.41405, 1.0007", \
                        "0.064302, 0.077862, 0.10669, 0.16076, 0.25506, 0.47458, 1.0611", \
                        "0.071698, 0.093119, 0.13869, 0.22389, 0.36988, 0.61544, 1.2009", \
                        "0.050119, 0.083746, 0.15514, 0.28942, 0.51921, 0.89398, 1.5257");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068420, 0.090103, 0.14788, 0.30178, 0.71230, 1.8087, 4.7362", \
                        "0.068320, 0.090124, 0.14791, 0.30170, 0.71242, 1.8087, 4.7362", \
                        "0.067802, 0.089854, 0.14797, 0.30190, 0.71244, 1.8087, 4.7362", \
                        "0.074567, 0.093246, 0.14757, 0.30192, 0.71246, 1.8086, 4.7362", \
                        "0.10436, 0.12267, 0.16598, 0.30399, 0.71246, 1.8087, 4.7362", \
                        "0.15664, 0.18143, 0.23632, 0.35323, 0.71704, 1.8088, 4.7362", \
                        "0.24187, 0.27937, 0.36043, 0.51620, 0.82877, 1.8140, 4.7361");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016598, 0.022342, 0.037705, 0.078745, 0.18832, 0.48100, 1.2621", \
                        "0.016621, 0.022300, 0.037679, 0.078735, 0.18826, 0.48083, 1.2624", \
                        "0.021434, 0.025761, 0.038880, 0.078724, 0.18829, 0.48101, 1.2625", \
                        "0.034871, 0.040302, 0.052579, 0.084371, 0.18832, 0.48082, 1.2625", \
                        "0.058738, 0.066903, 0.084275, 0.11938, 0.20297, 0.48103, 1.2623", \
                        "0.10096, 0.11359, 0.14039, 0.19164, 0.28448, 0.51007, 1.2623", \
                        "0.17646, 0.19629, 0.23830, 0.31698, 0.45441, 0.69381, 1.3121");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0086206, 0.010028, 0.013715, 0.023418, 0.049215, 0.11791, 0.29889", \
                        "0.0084658, 0.0098844, 0.013605, 0.023353, 0.049185, 0.11790, 0.29889", \
                        "0.0083242, 0.0097302, 0.013451, 0.023239, 0.049124, 0.11787, 0.29890", \
                        "0.0082571, 0.0096376, 0.013316, 0.023091, 0.049017, 0.11782, 0.29892", \
                        "0.0083114, 0.0096617, 0.013288, 0.022988, 0.048882, 0.11774, 0.29896", \
                        "0.0086327, 0.0099434, 0.013496, 0.023073, 0.048840, 0.11765, 0.29909", \
                        "0.0096153, 0.010861, 0.014290, 0.023674, 0.049169, 0.11776, 0.29945");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.00086391, -0.0021760, -0.0057414, -0.015354, -0.041100, -0.10988, -0.29358", \
                        "-0.00095314, -0.0022363, -0.0057595, -0.015333, -0.041055, -0.10983, -0.29352", \
                        "-0.0011304, -0.0023895, -0.0058586, -0.015370, -0.041048, -0.10980, -0.29349", \
                        "-0.0013471, -0.0026102, -0.0060529, -0.015490, -0.041098, -0.10981, -0.29348", \
                        "-0.0014571, -0.0027659, -0.0062600, -0.015686, -0.041213, -0.10986, -0.29349", \
                        "-0.0012287, -0.0026069, -0.0062319, -0.015799, -0.041355, -0.10994, -0.29352", \
                        "-0.00022160, -0.0017035, -0.0055279, -0.015406, -0.041258, -0.10996, -0.29354");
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
                    values ("0.060198, 0.076533, 0.11916, 0.23125, 0.52881, 1.3224, 3.4410", \
                        "0.063785, 0.080282, 0.12327, 0.23585, 0.53376, 1.3275, 3.4462", \
                        "0.074768, 0.091094, 0.13417, 0.24711, 0.54561, 1.3397, 3.4586", \
                        "0.10374, 0.11941, 0.16186, 0.27460, 0.57354, 1.3682, 3.4875", \
                        "0.15720, 0.17997, 0.22924, 0.34099, 0.63933, 1.4344, 3.5541", \
                        "0.24165, 0.27642, 0.35140, 0.49569, 0.79437, 1.5883, 3.7081", \
                        "0.38157, 0.43277, 0.54547, 0.76529, 1.1537, 1.9474, 4.0649");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021782, 0.026319, 0.038121, 0.069134, 0.15156, 0.37124, 0.95795", \
                        "0.026474, 0.031094, 0.043008, 0.074104, 0.15661, 0.37639, 0.96307", \
                        "0.036544, 0.042021, 0.054178, 0.085426, 0.16797, 0.38775, 0.97457", \
                        "0.049955, 0.058622, 0.076870, 0.11162, 0.19422, 0.41405, 1.0007", \
                        "0.064302, 0.077862, 0.10669, 0.16076, 0.25506, 0.47458, 1.0611", \
                        "0.071698, 0.093119, 0.13869, 0.22389, 0.36988, 0.61544, 1.2009", \
                        "0.050119, 0.083746, 0.15514, 0.28942, 0.51921, 0.89398, 1.5257");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068420, 0.090103, 0.14788, 0.30178, 0.71230, 1.8087, 4.7362", \
                        "0.068320, 0.090124, 0.14791, 0.30170, 0.71242, 1.8087, 4.7362", \
                        "0.067802, 0.089854, 0.14797, 0.30190, 0.71244, 1.8087, 4.7362", \
                        "0.074567, 0.093246, 0.14757, 0.30192, 0.71246, 1.8086, 4.7362", \
                        "0.10436, 0.12267, 0.16598, 0.30399, 0.71246, 1.8087, 4.7362", \
                        "0.15664, 0.18143, 0.23632, 0.35323, 0.71704, 1.8088, 4.7362", \
                        "0.24187, 0.27937, 0.36043, 0.51620, 0.82877, 1.8140, 4.7361");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016598, 0.022342, 0.037705, 0.078745, 0.18832, 0.48100, 1.2621", \
                        "0.016621, 0.022300, 0.037679, 0.078735, 0.18826, 0.48083, 1.2624", \
                        "0.021434, 0.025761, 0.038880, 0.078724, 0.18829, 0.48101, 1.2625", \
                        "0.034871, 0.040302, 0.052579, 0.084371, 0.18832, 0.48082, 1.2625", \
                        "0.058738, 0.066903, 0.084275, 0.11938, 0.20297, 0.48103, 1.2623", \
                        "0.10096, 0.11359, 0.14039, 0.19164, 0.28448, 0.51007, 1.2623", \
                        "0.17646, 0.19629, 0.23830, 0.31698, 0.45441, 0.69381, 1.3121");
                }
            }
        }
    }
}
