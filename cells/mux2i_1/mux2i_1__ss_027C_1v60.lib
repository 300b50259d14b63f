/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ss_027C_1v60") {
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.011391;
        leakage_power () {
            value : 0.016571;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.017057;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.013465;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.0093170;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.0088308;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.013951;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0057255;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.0062116;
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
            capacitance : 0.0071222;
            rise_capacitance : 0.0071214;
            fall_capacitance : 0.0071230;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0066201;
            rise_capacitance : 0.0066191;
            fall_capacitance : 0.0066211;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0043402;
            rise_capacitance : 0.0043403;
            fall_capacitance : 0.0043400;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.048187;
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
                    values ("0.11320, 0.13208, 0.18097, 0.30857, 0.64545, 1.5424, 3.9360", \
                        "0.11744, 0.13630, 0.18510, 0.31265, 0.64960, 1.5466, 3.9403", \
                        "0.12927, 0.14792, 0.19651, 0.32389, 0.66112, 1.5584, 3.9523", \
                        "0.16089, 0.17941, 0.22774, 0.35491, 0.69232, 1.5902, 3.9845", \
                        "0.24225, 0.26120, 0.30946, 0.43623, 0.77329, 1.6715, 4.0665", \
                        "0.40389, 0.43554, 0.50216, 0.63418, 0.97057, 1.8684, 4.2639", \
                        "0.69132, 0.74701, 0.86242, 1.0711, 1.4335, 2.3302, 4.7253");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097981, 0.10697, 0.12641, 0.16728, 0.25820, 0.48613, 1.0917", \
                        "0.099853, 0.10894, 0.12846, 0.16938, 0.26033, 0.48824, 1.0939", \
                        "0.11141, 0.12063, 0.14041, 0.18149, 0.27250, 0.50047, 1.1061", \
                        "0.14742, 0.15698, 0.17721, 0.21871, 0.30988, 0.53789, 1.1435", \
                        "0.23072, 0.24188, 0.26402, 0.30706, 0.39898, 0.62702, 1.2327", \
                        "0.37777, 0.39754, 0.43275, 0.49178, 0.59442, 0.82342, 1.4287", \
                        "0.58530, 0.63852, 0.71437, 0.81542, 0.97064, 1.2496, 1.8553");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062972, 0.086787, 0.15162, 0.32523, 0.78954, 2.0300, 5.3423", \
                        "0.063011, 0.086808, 0.15159, 0.32522, 0.78956, 2.0300, 5.3423", \
                        "0.063080, 0.086935, 0.15155, 0.32520, 0.78959, 2.0300, 5.3423", \
                        "0.063165, 0.087013, 0.15164, 0.32522, 0.78957, 2.0300, 5.3423", \
                        "0.070279, 0.091663, 0.15258, 0.32530, 0.78960, 2.0299, 5.3423", \
                        "0.11769, 0.14111, 0.19110, 0.33632, 0.78968, 2.0300, 5.3423", \
                        "0.21066, 0.24786, 0.32219, 0.45715, 0.82270, 2.0300, 5.3423");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034565, 0.041311, 0.057562, 0.097297, 0.20291, 0.49921, 1.3060", \
                        "0.034706, 0.041368, 0.057621, 0.097338, 0.20292, 0.49922, 1.3060", \
                        "0.035184, 0.041783, 0.057790, 0.097402, 0.20290, 0.49918, 1.3060", \
                        "0.036660, 0.042996, 0.058584, 0.097737, 0.20302, 0.49923, 1.3058", \
                        "0.049314, 0.052828, 0.064813, 0.10077, 0.20404, 0.49936, 1.3060", \
                        "0.10619, 0.10219, 0.10596, 0.13286, 0.21910, 0.50099, 1.3060", \
                        "0.36545, 0.32329, 0.25472, 0.23427, 0.31654, 0.55779, 1.3083");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0097886, 0.010916, 0.013870, 0.021605, 0.042038, 0.096292, 0.23797", \
                        "0.0097866, 0.010910, 0.013856, 0.021588, 0.042027, 0.096289, 0.23798", \
                        "0.0097630, 0.010877, 0.013807, 0.021531, 0.041986, 0.096270, 0.23800", \
                        "0.0097024, 0.010806, 0.013720, 0.021427, 0.041895, 0.096222, 0.23802", \
                        "0.0096464, 0.010742, 0.013644, 0.021327, 0.041776, 0.096138, 0.23806", \
                        "0.0096053, 0.010696, 0.013585, 0.021250, 0.041671, 0.096031, 0.23815", \
                        "0.0095781, 0.010662, 0.013546, 0.021205, 0.041603, 0.095950, 0.23841");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0049933, -0.0060072, -0.0088002, -0.016380, -0.036715, -0.091060, -0.23620", \
                        "-0.0050294, -0.0060395, -0.0088227, -0.016391, -0.036719, -0.091061, -0.23620", \
                        "-0.0051086, -0.0061127, -0.0088746, -0.016417, -0.036728, -0.091064, -0.23620", \
                        "-0.0052072, -0.0062151, -0.0089623, -0.016470, -0.036751, -0.091071, -0.23620", \
                        "-0.0052689, -0.0062988, -0.0090643, -0.016554, -0.036799, -0.091089, -0.23621", \
                        "-0.0052599, -0.0063123, -0.0091237, -0.016647, -0.036867, -0.091124, -0.23622", \
                        "-0.0051643, -0.0062417, -0.0090975, -0.016685, -0.036943, -0.091180, -0.23625");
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
                    values ("0.11320, 0.13208, 0.18097, 0.30857, 0.64544, 1.5424, 3.9360", \
                        "0.11744, 0.13629, 0.18510, 0.31265, 0.64960, 1.5466, 3.9403", \
                        "0.12927, 0.14792, 0.19648, 0.32389, 0.66112, 1.5584, 3.9523", \
                        "0.16089, 0.17937, 0.22774, 0.35490, 0.69230, 1.5902, 3.9845", \
                        "0.24224, 0.26119, 0.30946, 0.43622, 0.77329, 1.6715, 4.0665", \
                        "0.40389, 0.43554, 0.50216, 0.63418, 0.97056, 1.8684, 4.2639", \
                        "0.69132, 0.74701, 0.86242, 1.0711, 1.4335, 2.3302, 4.7253");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097882, 0.10691, 0.12637, 0.16723, 0.25817, 0.48607, 1.0917", \
                        "0.099770, 0.10888, 0.12841, 0.16935, 0.26029, 0.48820, 1.0939", \
                        "0.11141, 0.12060, 0.14039, 0.18147, 0.27249, 0.50046, 1.1061", \
                        "0.14740, 0.15698, 0.17720, 0.21871, 0.30988, 0.53789, 1.1435", \
                        "0.23072, 0.24188, 0.26402, 0.30706, 0.39894, 0.62701, 1.2327", \
                        "0.37776, 0.39753, 0.43274, 0.49178, 0.59442, 0.82342, 1.4287", \
                        "0.58529, 0.63852, 0.71436, 0.81542, 0.97064, 1.2496, 1.8553");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062950, 0.086787, 0.15161, 0.32523, 0.78954, 2.0300, 5.3423", \
                        "0.062991, 0.086805, 0.15144, 0.32522, 0.78956, 2.0300, 5.3423", \
                        "0.063040, 0.086868, 0.15155, 0.32510, 0.78949, 2.0300, 5.3423", \
                        "0.063165, 0.087013, 0.15164, 0.32522, 0.78955, 2.0300, 5.3423", \
                        "0.070279, 0.091663, 0.15258, 0.32529, 0.78960, 2.0299, 5.3423", \
                        "0.11768, 0.14111, 0.19106, 0.33612, 0.78964, 2.0299, 5.3423", \
                        "0.21066, 0.24786, 0.32219, 0.45715, 0.82269, 2.0300, 5.3423");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034529, 0.041311, 0.057539, 0.097297, 0.20288, 0.49921, 1.3060", \
                        "0.034706, 0.041353, 0.057621, 0.097338, 0.20291, 0.49920, 1.3060", \
                        "0.035165, 0.041783, 0.057790, 0.097381, 0.20290, 0.49918, 1.3060", \
                        "0.036565, 0.042989, 0.058576, 0.097737, 0.20302, 0.49923, 1.3057", \
                        "0.049309, 0.052825, 0.064813, 0.10077, 0.20401, 0.49936, 1.3060", \
                        "0.10619, 0.10219, 0.10595, 0.13286, 0.21910, 0.50099, 1.3059", \
                        "0.36545, 0.32329, 0.25472, 0.23427, 0.31651, 0.55779, 1.3083");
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
                    values ("0.11320, 0.13207, 0.18097, 0.30855, 0.64545, 1.5424, 3.9360", \
                        "0.11743, 0.13630, 0.18506, 0.31264, 0.64960, 1.5466, 3.9403", \
                        "0.12921, 0.14790, 0.19651, 0.32389, 0.66110, 1.5584, 3.9523", \
                        "0.16089, 0.17941, 0.22774, 0.35491, 0.69232, 1.5902, 3.9845", \
                        "0.24225, 0.26120, 0.30941, 0.43623, 0.77329, 1.6715, 4.0665", \
                        "0.40388, 0.43550, 0.50214, 0.63418, 0.97057, 1.8684, 4.2639", \
                        "0.69132, 0.74701, 0.86242, 1.0711, 1.4335, 2.3302, 4.7253");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097981, 0.10697, 0.12641, 0.16728, 0.25820, 0.48613, 1.0917", \
                        "0.099853, 0.10894, 0.12846, 0.16938, 0.26033, 0.48824, 1.0939", \
                        "0.11138, 0.12063, 0.14041, 0.18149, 0.27250, 0.50047, 1.1061", \
                        "0.14742, 0.15698, 0.17721, 0.21871, 0.30988, 0.53789, 1.1435", \
                        "0.23072, 0.24188, 0.26402, 0.30706, 0.39898, 0.62702, 1.2327", \
                        "0.37777, 0.39754, 0.43275, 0.49178, 0.59442, 0.82342, 1.4287", \
                        "0.58530, 0.63850, 0.71437, 0.81542, 0.97064, 1.2496, 1.8553");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062972, 0.086780, 0.15162, 0.32523, 0.78952, 2.0300, 5.3423", \
                        "0.063011, 0.086808, 0.15159, 0.32522, 0.78954, 2.0300, 5.3423", \
                        "0.063080, 0.086935, 0.15154, 0.32520, 0.78959, 2.0300, 5.3423", \
                        "0.063094, 0.087011, 0.15145, 0.32520, 0.78957, 2.0300, 5.3423", \
                        "0.070264, 0.091578, 0.15254, 0.32530, 0.78960, 2.0299, 5.3423", \
                        "0.11769, 0.14101, 0.19110, 0.33632, 0.78968, 2.0300, 5.3422", \
                        "0.21066, 0.24786, 0.32219, 0.45714, 0.82270, 2.0300, 5.3423");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034565, 0.041213, 0.057562, 0.097297, 0.20291, 0.49911, 1.3059", \
                        "0.034694, 0.041368, 0.057589, 0.097307, 0.20292, 0.49922, 1.3060", \
                        "0.035184, 0.041664, 0.057789, 0.097402, 0.20290, 0.49908, 1.3058", \
                        "0.036660, 0.042996, 0.058584, 0.097734, 0.20302, 0.49911, 1.3058", \
                        "0.049314, 0.052828, 0.064781, 0.10077, 0.20404, 0.49936, 1.3060", \
                        "0.10619, 0.10219, 0.10596, 0.13286, 0.21907, 0.50099, 1.3060", \
                        "0.36543, 0.32328, 0.25472, 0.23427, 0.31654, 0.55779, 1.3082");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10535, 0.12426, 0.17312, 0.30072, 0.63758, 1.5345, 3.9281", \
                        "0.11019, 0.12898, 0.17774, 0.30532, 0.64232, 1.5393, 3.9330", \
                        "0.12272, 0.14136, 0.18983, 0.31738, 0.65477, 1.5522, 3.9461", \
                        "0.15581, 0.17421, 0.22252, 0.34971, 0.68731, 1.5854, 3.9798", \
                        "0.23870, 0.25774, 0.30592, 0.43267, 0.76987, 1.6684, 4.0635", \
                        "0.40018, 0.43232, 0.49951, 0.63188, 0.96829, 1.8662, 4.2620", \
                        "0.68759, 0.74382, 0.85980, 1.0692, 1.4319, 2.3287, 4.7239");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10922, 0.11844, 0.13825, 0.17961, 0.27108, 0.49923, 1.1049", \
                        "0.11034, 0.11957, 0.13944, 0.18086, 0.27234, 0.50051, 1.1062", \
                        "0.11969, 0.12906, 0.14911, 0.19069, 0.28226, 0.51044, 1.1161", \
                        "0.15301, 0.16260, 0.18307, 0.22499, 0.31672, 0.54496, 1.1507", \
                        "0.23513, 0.24617, 0.26836, 0.31172, 0.40416, 0.63249, 1.2381", \
                        "0.38252, 0.40223, 0.43764, 0.49664, 0.59939, 0.82871, 1.4341", \
                        "0.59152, 0.64422, 0.72006, 0.82188, 0.97761, 1.2557, 1.8615");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062471, 0.086383, 0.15119, 0.32503, 0.78944, 2.0298, 5.3422", \
                        "0.062261, 0.086322, 0.15121, 0.32503, 0.78946, 2.0297, 5.3422", \
                        "0.062503, 0.086360, 0.15120, 0.32486, 0.78936, 2.0299, 5.3422", \
                        "0.062690, 0.086509, 0.15125, 0.32506, 0.78935, 2.0298, 5.3422", \
                        "0.071390, 0.092133, 0.15246, 0.32513, 0.78946, 2.0298, 5.3421", \
                        "0.11943, 0.14287, 0.19239, 0.33677, 0.78950, 2.0299, 5.3422", \
                        "0.21304, 0.24985, 0.32374, 0.45821, 0.82291, 2.0300, 5.3423");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035168, 0.041963, 0.058348, 0.098271, 0.20380, 0.49966, 1.3062", \
                        "0.035344, 0.042045, 0.058403, 0.098317, 0.20381, 0.49963, 1.3063", \
                        "0.035704, 0.042267, 0.058595, 0.098362, 0.20381, 0.49955, 1.3063", \
                        "0.037091, 0.043400, 0.059256, 0.098712, 0.20390, 0.49955, 1.3062", \
                        "0.048144, 0.052483, 0.064959, 0.10153, 0.20494, 0.49981, 1.3062", \
                        "0.10398, 0.10115, 0.10582, 0.13293, 0.21940, 0.50154, 1.3063", \
                        "0.36271, 0.32053, 0.25420, 0.23528, 0.31641, 0.55725, 1.3086");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0079410, 0.0090775, 0.012039, 0.019776, 0.040208, 0.094462, 0.23616", \
                        "0.0079318, 0.0090613, 0.012014, 0.019752, 0.040193, 0.094458, 0.23617", \
                        "0.0078916, 0.0090084, 0.011943, 0.019677, 0.040143, 0.094436, 0.23618", \
                        "0.0078215, 0.0089276, 0.011844, 0.019560, 0.040042, 0.094383, 0.23620", \
                        "0.0077644, 0.0088612, 0.011762, 0.019451, 0.039908, 0.094287, 0.23623", \
                        "0.0077223, 0.0088114, 0.011701, 0.019368, 0.039794, 0.094166, 0.23631", \
                        "0.0076917, 0.0087770, 0.011661, 0.019319, 0.039720, 0.094073, 0.23655");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0031522, -0.0041634, -0.0069468, -0.014517, -0.034845, -0.089188, -0.23433", \
                        "-0.0031809, -0.0041899, -0.0069667, -0.014527, -0.034850, -0.089190, -0.23433", \
                        "-0.0032496, -0.0042560, -0.0070176, -0.014556, -0.034862, -0.089196, -0.23433", \
                        "-0.0033398, -0.0043510, -0.0071019, -0.014609, -0.034888, -0.089206, -0.23434", \
                        "-0.0033926, -0.0044243, -0.0071945, -0.014687, -0.034933, -0.089226, -0.23435", \
                        "-0.0033757, -0.0044306, -0.0072444, -0.014772, -0.035000, -0.089260, -0.23436", \
                        "-0.0032760, -0.0043554, -0.0072115, -0.014802, -0.035067, -0.089312, -0.23439");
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
                    values ("0.10528, 0.12425, 0.17311, 0.30071, 0.63756, 1.5344, 3.9281", \
                        "0.11017, 0.12898, 0.17773, 0.30531, 0.64231, 1.5393, 3.9330", \
                        "0.12270, 0.14134, 0.18981, 0.31737, 0.65475, 1.5522, 3.9461", \
                        "0.15578, 0.17419, 0.22250, 0.34970, 0.68731, 1.5854, 3.9798", \
                        "0.23870, 0.25774, 0.30590, 0.43267, 0.76987, 1.6683, 4.0635", \
                        "0.40017, 0.43230, 0.49950, 0.63187, 0.96829, 1.8662, 4.2620", \
                        "0.68759, 0.74380, 0.85979, 1.0692, 1.4319, 2.3286, 4.7239");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10922, 0.11844, 0.13825, 0.17961, 0.27108, 0.49923, 1.1049", \
                        "0.11034, 0.11957, 0.13944, 0.18086, 0.27234, 0.50051, 1.1062", \
                        "0.11964, 0.12905, 0.14911, 0.19068, 0.28225, 0.51044, 1.1161", \
                        "0.15301, 0.16259, 0.18305, 0.22498, 0.31671, 0.54495, 1.1506", \
                        "0.23513, 0.24616, 0.26836, 0.31172, 0.40416, 0.63249, 1.2381", \
                        "0.38252, 0.40222, 0.43763, 0.49664, 0.59938, 0.82871, 1.4341", \
                        "0.59152, 0.64420, 0.72005, 0.82188, 0.97761, 1.2557, 1.8615");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062471, 0.086299, 0.15119, 0.32503, 0.78944, 2.0297, 5.3422", \
                        "0.062247, 0.086225, 0.15121, 0.32503, 0.78946, 2.0297, 5.3422", \
                        "0.062492, 0.086342, 0.15120, 0.32486, 0.78935, 2.0299, 5.3422", \
                        "0.062690, 0.086509, 0.15125, 0.32506, 0.78934, 2.0298, 5.3421", \
                        "0.071362, 0.092083, 0.15244, 0.32511, 0.78946, 2.0298, 5.3421", \
                        "0.11943, 0.14281, 0.19237, 0.33677, 0.78950, 2.0299, 5.3422", \
                        "0.21303, 0.24985, 0.32372, 0.45821, 0.82285, 2.0300, 5.3422");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035168, 0.041963, 0.058330, 0.098271, 0.20380, 0.49966, 1.3062", \
                        "0.035314, 0.042045, 0.058403, 0.098317, 0.20381, 0.49963, 1.3063", \
                        "0.035663, 0.042263, 0.058595, 0.098342, 0.20381, 0.49951, 1.3063", \
                        "0.037091, 0.043400, 0.059256, 0.098706, 0.20390, 0.49955, 1.3062", \
                        "0.048144, 0.052472, 0.064955, 0.10153, 0.20494, 0.49981, 1.3061", \
                        "0.10394, 0.10114, 0.10582, 0.13292, 0.21940, 0.50154, 1.3063", \
                        "0.36271, 0.32052, 0.25420, 0.23528, 0.31639, 0.55725, 1.3086");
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
                    values ("0.10535, 0.12426, 0.17312, 0.30072, 0.63758, 1.5345, 3.9281", \
                        "0.11019, 0.12898, 0.17774, 0.30532, 0.64232, 1.5393, 3.9330", \
                        "0.12272, 0.14136, 0.18983, 0.31738, 0.65477, 1.5522, 3.9461", \
                        "0.15581, 0.17421, 0.22252, 0.34971, 0.68731, 1.5854, 3.9798", \
                        "0.23870, 0.25774, 0.30592, 0.43267, 0.76987, 1.6684, 4.0635", \
                        "0.40018, 0.43232, 0.49951, 0.63188, 0.96829, 1.8662, 4.2620", \
                        "0.68758, 0.74382, 0.85980, 1.0692, 1.4319, 2.3287, 4.7239");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10922, 0.11843, 0.13823, 0.17960, 0.27106, 0.49922, 1.1049", \
                        "0.11033, 0.11957, 0.13944, 0.18085, 0.27233, 0.50047, 1.1061", \
                        "0.11969, 0.12906, 0.14911, 0.19069, 0.28226, 0.51044, 1.1161", \
                        "0.15295, 0.16260, 0.18307, 0.22499, 0.31672, 0.54496, 1.1507", \
                        "0.23513, 0.24617, 0.26836, 0.31172, 0.40416, 0.63249, 1.2381", \
                        "0.38251, 0.40223, 0.43764, 0.49664, 0.59939, 0.82871, 1.4341", \
                        "0.59151, 0.64422, 0.72006, 0.82188, 0.97761, 1.2557, 1.8615");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062368, 0.086383, 0.15116, 0.32503, 0.78943, 2.0298, 5.3422", \
                        "0.062261, 0.086322, 0.15120, 0.32503, 0.78946, 2.0297, 5.3422", \
                        "0.062503, 0.086360, 0.15120, 0.32486, 0.78936, 2.0299, 5.3422", \
                        "0.062599, 0.086502, 0.15123, 0.32505, 0.78935, 2.0298, 5.3422", \
                        "0.071390, 0.092133, 0.15246, 0.32513, 0.78944, 2.0298, 5.3421", \
                        "0.11942, 0.14287, 0.19239, 0.33670, 0.78949, 2.0299, 5.3422", \
                        "0.21304, 0.24984, 0.32374, 0.45821, 0.82291, 2.0298, 5.3423");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035120, 0.041957, 0.058348, 0.098270, 0.20379, 0.49966, 1.3061", \
                        "0.035344, 0.041980, 0.058398, 0.098269, 0.20380, 0.49963, 1.3061", \
                        "0.035704, 0.042267, 0.058580, 0.098362, 0.20380, 0.49955, 1.3063", \
                        "0.036871, 0.043397, 0.059214, 0.098712, 0.20388, 0.49953, 1.3062", \
                        "0.048092, 0.052483, 0.064959, 0.10152, 0.20494, 0.49979, 1.3062", \
                        "0.10398, 0.10115, 0.10582, 0.13293, 0.21940, 0.50154, 1.3063", \
                        "0.36271, 0.32053, 0.25420, 0.23528, 0.31641, 0.55725, 1.3085");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24339, 0.26210, 0.31068, 0.43794, 0.77543, 1.6736, 4.0682", \
                        "0.24885, 0.26754, 0.31611, 0.44338, 0.78087, 1.6791, 4.0737", \
                        "0.26335, 0.28205, 0.33064, 0.45792, 0.79536, 1.6936, 4.0883", \
                        "0.29985, 0.31850, 0.36717, 0.49446, 0.83185, 1.7300, 4.1248", \
                        "0.38693, 0.40566, 0.45427, 0.58158, 0.91886, 1.8168, 4.2116", \
                        "0.57955, 0.59831, 0.64702, 0.77433, 1.1115, 2.0091, 4.4038", \
                        "0.92814, 0.94702, 0.99609, 1.1238, 1.4612, 2.3588, 4.7530");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15774, 0.16687, 0.18640, 0.22721, 0.31799, 0.54586, 1.1515", \
                        "0.16333, 0.17243, 0.19197, 0.23281, 0.32360, 0.55149, 1.1571", \
                        "0.17786, 0.18699, 0.20652, 0.24737, 0.33818, 0.56604, 1.1716", \
                        "0.21410, 0.22314, 0.24274, 0.28360, 0.37441, 0.60232, 1.2079", \
                        "0.30027, 0.30929, 0.32892, 0.36987, 0.46074, 0.68871, 1.2944", \
                        "0.48749, 0.49777, 0.51922, 0.56210, 0.65385, 0.88183, 1.4874", \
                        "0.82424, 0.83825, 0.86601, 0.91715, 1.0162, 1.2471, 1.8524");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063877, 0.087722, 0.15210, 0.32539, 0.78949, 2.0299, 5.3423", \
                        "0.063926, 0.087740, 0.15207, 0.32528, 0.78949, 2.0299, 5.3423", \
                        "0.063848, 0.087732, 0.15202, 0.32531, 0.78960, 2.0300, 5.3423", \
                        "0.063874, 0.087741, 0.15205, 0.32540, 0.78958, 2.0300, 5.3423", \
                        "0.064035, 0.087668, 0.15211, 0.32545, 0.78956, 2.0299, 5.3423", \
                        "0.067083, 0.089759, 0.15313, 0.32635, 0.78978, 2.0299, 5.3423", \
                        "0.076499, 0.096907, 0.15633, 0.32690, 0.79131, 2.0306, 5.3422");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035366, 0.042010, 0.058347, 0.098238, 0.20378, 0.49957, 1.3063", \
                        "0.035326, 0.042044, 0.058400, 0.098234, 0.20378, 0.49952, 1.3062", \
                        "0.035279, 0.042061, 0.058374, 0.098256, 0.20377, 0.49963, 1.3063", \
                        "0.035413, 0.042124, 0.058434, 0.098266, 0.20374, 0.49958, 1.3063", \
                        "0.035510, 0.042337, 0.058588, 0.098342, 0.20379, 0.49961, 1.3061", \
                        "0.040825, 0.047340, 0.062545, 0.10051, 0.20397, 0.49935, 1.3058", \
                        "0.059417, 0.066341, 0.081549, 0.11787, 0.21573, 0.50349, 1.3064");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017942, 0.019047, 0.021962, 0.029673, 0.050148, 0.10446, 0.24598", \
                        "0.017830, 0.018935, 0.021851, 0.029562, 0.050036, 0.10435, 0.24589", \
                        "0.017700, 0.018806, 0.021722, 0.029434, 0.049905, 0.10422, 0.24578", \
                        "0.017595, 0.018702, 0.021619, 0.029333, 0.049800, 0.10412, 0.24572", \
                        "0.017520, 0.018627, 0.021547, 0.029261, 0.049728, 0.10405, 0.24572", \
                        "0.017480, 0.018588, 0.021507, 0.029217, 0.049674, 0.10400, 0.24586", \
                        "0.017462, 0.018569, 0.021487, 0.029199, 0.049660, 0.10402, 0.24640");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0067262, 0.0056958, 0.0028853, -0.0047141, -0.025063, -0.079418, -0.22457", \
                        "0.0066109, 0.0055818, 0.0027735, -0.0048239, -0.025172, -0.079528, -0.22468", \
                        "0.0064836, 0.0054557, 0.0026513, -0.0049416, -0.025289, -0.079644, -0.22479", \
                        "0.0063763, 0.0053486, 0.0025467, -0.0050374, -0.025380, -0.079733, -0.22488", \
                        "0.0062739, 0.0052427, 0.0024464, -0.0051211, -0.025448, -0.079790, -0.22493", \
                        "0.0061900, 0.0051551, 0.0023604, -0.0051917, -0.025497, -0.079827, -0.22496", \
                        "0.0061562, 0.0051179, 0.0023167, -0.0052297, -0.025514, -0.079828, -0.22495");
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
                    values ("0.24339, 0.26210, 0.31068, 0.43794, 0.77543, 1.6736, 4.0682", \
                        "0.24885, 0.26754, 0.31611, 0.44338, 0.78087, 1.6791, 4.0737", \
                        "0.26335, 0.28205, 0.33064, 0.45792, 0.79536, 1.6936, 4.0883", \
                        "0.29985, 0.31850, 0.36717, 0.49446, 0.83185, 1.7300, 4.1248", \
                        "0.38693, 0.40566, 0.45427, 0.58158, 0.91886, 1.8168, 4.2116", \
                        "0.57955, 0.59831, 0.64702, 0.77433, 1.1115, 2.0091, 4.4038", \
                        "0.92814, 0.94702, 0.99609, 1.1238, 1.4612, 2.3588, 4.7530");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14092, 0.15020, 0.17014, 0.21163, 0.30316, 0.53137, 1.1371", \
                        "0.14668, 0.15597, 0.17593, 0.21742, 0.30897, 0.53716, 1.1428", \
                        "0.16032, 0.16961, 0.18956, 0.23108, 0.32262, 0.55081, 1.1565", \
                        "0.19335, 0.20261, 0.22258, 0.26413, 0.35575, 0.58398, 1.1897", \
                        "0.26174, 0.27105, 0.29114, 0.33286, 0.42457, 0.65286, 1.2585", \
                        "0.35207, 0.36142, 0.38153, 0.42317, 0.51459, 0.74262, 1.3484", \
                        "0.47036, 0.47972, 0.49997, 0.54178, 0.63349, 0.86145, 1.4664");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063877, 0.087722, 0.15210, 0.32539, 0.78949, 2.0299, 5.3423", \
                        "0.063926, 0.087740, 0.15207, 0.32528, 0.78949, 2.0299, 5.3423", \
                        "0.063848, 0.087732, 0.15202, 0.32531, 0.78960, 2.0300, 5.3423", \
                        "0.063874, 0.087741, 0.15205, 0.32540, 0.78958, 2.0300, 5.3423", \
                        "0.064035, 0.087668, 0.15211, 0.32545, 0.78956, 2.0299, 5.3423", \
                        "0.064016, 0.087974, 0.15221, 0.32528, 0.78958, 2.0299, 5.3423", \
                        "0.065307, 0.088875, 0.15318, 0.32626, 0.78987, 2.0300, 5.3422");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035366, 0.042010, 0.058347, 0.098238, 0.20378, 0.49957, 1.3063", \
                        "0.035326, 0.042044, 0.058400, 0.098234, 0.20378, 0.49952, 1.3062", \
                        "0.035279, 0.042061, 0.058374, 0.098256, 0.20377, 0.49963, 1.3063", \
                        "0.035413, 0.042124, 0.058434, 0.098266, 0.20374, 0.49958, 1.3063", \
                        "0.035510, 0.042337, 0.058588, 0.098342, 0.20379, 0.49961, 1.3061", \
                        "0.035429, 0.042258, 0.058480, 0.098046, 0.20319, 0.49935, 1.3058", \
                        "0.035925, 0.042612, 0.058817, 0.098490, 0.20363, 0.49871, 1.3053");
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
                    values ("0.10667, 0.12512, 0.17307, 0.29905, 0.63449, 1.5306, 3.9238", \
                        "0.11242, 0.13094, 0.17898, 0.30502, 0.64049, 1.5365, 3.9298", \
                        "0.12559, 0.14405, 0.19211, 0.31850, 0.65420, 1.5502, 3.9435", \
                        "0.15534, 0.17377, 0.22188, 0.34858, 0.68473, 1.5810, 3.9742", \
                        "0.20757, 0.22619, 0.27450, 0.40131, 0.73781, 1.6344, 4.0278", \
                        "0.28731, 0.30618, 0.35463, 0.48199, 0.81889, 1.7158, 4.1093", \
                        "0.40038, 0.42049, 0.46980, 0.59684, 0.93416, 1.8317, 4.2254");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15774, 0.16687, 0.18640, 0.22721, 0.31799, 0.54586, 1.1515", \
                        "0.16333, 0.17243, 0.19197, 0.23281, 0.32360, 0.55149, 1.1571", \
                        "0.17786, 0.18699, 0.20652, 0.24737, 0.33818, 0.56604, 1.1716", \
                        "0.21410, 0.22314, 0.24274, 0.28360, 0.37441, 0.60232, 1.2079", \
                        "0.30027, 0.30929, 0.32892, 0.36987, 0.46074, 0.68871, 1.2944", \
                        "0.48749, 0.49777, 0.51922, 0.56210, 0.65385, 0.88183, 1.4874", \
                        "0.82424, 0.83825, 0.86601, 0.91715, 1.0162, 1.2471, 1.8524");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062299, 0.086485, 0.15119, 0.32491, 0.78944, 2.0298, 5.3422", \
                        "0.062517, 0.086417, 0.15124, 0.32503, 0.78944, 2.0299, 5.3421", \
                        "0.062624, 0.086440, 0.15115, 0.32504, 0.78946, 2.0298, 5.3422", \
                        "0.062483, 0.086445, 0.15117, 0.32505, 0.78945, 2.0298, 5.3422", \
                        "0.063859, 0.087582, 0.15180, 0.32499, 0.78940, 2.0299, 5.3422", \
                        "0.067083, 0.089759, 0.15313, 0.32635, 0.78978, 2.0299, 5.3422", \
                        "0.076499, 0.096907, 0.15633, 0.32690, 0.79131, 2.0306, 5.3422");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034252, 0.040960, 0.057176, 0.096986, 0.20267, 0.49918, 1.3058", \
                        "0.034306, 0.041045, 0.057227, 0.096981, 0.20268, 0.49918, 1.3056", \
                        "0.034313, 0.041008, 0.057177, 0.096959, 0.20265, 0.49918, 1.3058", \
                        "0.034381, 0.041063, 0.057165, 0.096925, 0.20266, 0.49916, 1.3060", \
                        "0.034499, 0.041166, 0.057278, 0.096947, 0.20265, 0.49916, 1.3060", \
                        "0.040825, 0.047340, 0.062545, 0.10051, 0.20397, 0.49934, 1.3058", \
                        "0.059417, 0.066341, 0.081549, 0.11787, 0.21573, 0.50349, 1.3064");
                }
            }
        }
    }
}
