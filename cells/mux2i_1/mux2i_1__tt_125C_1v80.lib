/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__tt_125C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80";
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
        cell_leakage_power : 0.16871;
        leakage_power () {
            value : 0.18324;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.20096;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.15905;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.17836;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.16064;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.17678;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.13645;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.15418;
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
            capacitance : 0.0068441;
            rise_capacitance : 0.0068437;
            fall_capacitance : 0.0068445;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0065454;
            rise_capacitance : 0.0065451;
            fall_capacitance : 0.0065457;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0050478;
            rise_capacitance : 0.0050477;
            fall_capacitance : 0.0050479;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.093357;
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
                    values ("0.062553, 0.072331, 0.097121, 0.16098, 0.32852, 0.77349, 1.9606", \
                        "0.065842, 0.075553, 0.10025, 0.16403, 0.33168, 0.77674, 1.9640", \
                        "0.075510, 0.085043, 0.10942, 0.17309, 0.34091, 0.78628, 1.9737", \
                        "0.10018, 0.11039, 0.13470, 0.19783, 0.36554, 0.81125, 1.9990", \
                        "0.13925, 0.15562, 0.19108, 0.26092, 0.42762, 0.87304, 2.0610", \
                        "0.19730, 0.22174, 0.27603, 0.38384, 0.57713, 1.0203, 2.2074", \
                        "0.29915, 0.33339, 0.41035, 0.56871, 0.86290, 1.3681, 2.5502");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046566, 0.053166, 0.067338, 0.097130, 0.16477, 0.33742, 0.79718", \
                        "0.048478, 0.055151, 0.069440, 0.099336, 0.16701, 0.33960, 0.79940", \
                        "0.057138, 0.064134, 0.078937, 0.10928, 0.17715, 0.34978, 0.80958", \
                        "0.072836, 0.082801, 0.10202, 0.13518, 0.20397, 0.37665, 0.83634", \
                        "0.084254, 0.10013, 0.13088, 0.18251, 0.26401, 0.43718, 0.89643", \
                        "0.079699, 0.10222, 0.14932, 0.23274, 0.36393, 0.57366, 1.0318", \
                        "0.039115, 0.070002, 0.13599, 0.26201, 0.47237, 0.80334, 1.3433");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031332, 0.043312, 0.076493, 0.16686, 0.40852, 1.0543, 2.7788", \
                        "0.031274, 0.043374, 0.076507, 0.16662, 0.40854, 1.0542, 2.7789", \
                        "0.031390, 0.043423, 0.076509, 0.16688, 0.40850, 1.0543, 2.7789", \
                        "0.037322, 0.047596, 0.077961, 0.16699, 0.40852, 1.0543, 2.7787", \
                        "0.059977, 0.073913, 0.10449, 0.17841, 0.40851, 1.0542, 2.7789", \
                        "0.097002, 0.11817, 0.16460, 0.25264, 0.44344, 1.0543, 2.7789", \
                        "0.16461, 0.19272, 0.25805, 0.39035, 0.62203, 1.1290, 2.7788");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021328, 0.026675, 0.039265, 0.069801, 0.15171, 0.38015, 0.99849", \
                        "0.021694, 0.026996, 0.039462, 0.069890, 0.15175, 0.38023, 0.99813", \
                        "0.024520, 0.029267, 0.041048, 0.070699, 0.15200, 0.38023, 0.99815", \
                        "0.040588, 0.044712, 0.053015, 0.076596, 0.15357, 0.38025, 0.99847", \
                        "0.070578, 0.077929, 0.090912, 0.11329, 0.17110, 0.38184, 0.99862", \
                        "0.11510, 0.12863, 0.15432, 0.19383, 0.25958, 0.42428, 0.99915", \
                        "0.19125, 0.21117, 0.25314, 0.32526, 0.43442, 0.62757, 1.0881");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013847, 0.015310, 0.019110, 0.028985, 0.054927, 0.12380, 0.30750", \
                        "0.013842, 0.015288, 0.019074, 0.028943, 0.054888, 0.12378, 0.30750", \
                        "0.013821, 0.015234, 0.018973, 0.028811, 0.054791, 0.12373, 0.30748", \
                        "0.013886, 0.015252, 0.018910, 0.028670, 0.054636, 0.12364, 0.30744", \
                        "0.014295, 0.015603, 0.019150, 0.028747, 0.054553, 0.12352, 0.30737", \
                        "0.015754, 0.016945, 0.020297, 0.029596, 0.054995, 0.12363, 0.30735", \
                        "0.020136, 0.021096, 0.024024, 0.032718, 0.057324, 0.12498, 0.30792");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0084474, -0.0097072, -0.013190, -0.022731, -0.048436, -0.11719, -0.30089", \
                        "-0.0085223, -0.0097842, -0.013253, -0.022769, -0.048453, -0.11721, -0.30090", \
                        "-0.0085540, -0.0098457, -0.013334, -0.022831, -0.048482, -0.11722, -0.30091", \
                        "-0.0082929, -0.0096761, -0.013276, -0.022836, -0.048498, -0.11723, -0.30090", \
                        "-0.0074164, -0.0089322, -0.012770, -0.022574, -0.048382, -0.11718, -0.30088", \
                        "-0.0052670, -0.0069250, -0.011099, -0.021441, -0.047736, -0.11684, -0.30072", \
                        "-0.00035258, -0.0021401, -0.0066620, -0.017826, -0.045301, -0.11543, -0.29998");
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
                    values ("0.062553, 0.072331, 0.097121, 0.16098, 0.32852, 0.77349, 1.9606", \
                        "0.065842, 0.075553, 0.10025, 0.16403, 0.33168, 0.77674, 1.9640", \
                        "0.075510, 0.085043, 0.10942, 0.17309, 0.34091, 0.78628, 1.9737", \
                        "0.10018, 0.11039, 0.13470, 0.19783, 0.36554, 0.81125, 1.9990", \
                        "0.13925, 0.15562, 0.19108, 0.26092, 0.42762, 0.87304, 2.0610", \
                        "0.19729, 0.22174, 0.27603, 0.38384, 0.57713, 1.0203, 2.2074", \
                        "0.29914, 0.33339, 0.41034, 0.56871, 0.86290, 1.3681, 2.5502");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046548, 0.053143, 0.067324, 0.097112, 0.16476, 0.33741, 0.79717", \
                        "0.048463, 0.055137, 0.069429, 0.099324, 0.16701, 0.33959, 0.79940", \
                        "0.057132, 0.064126, 0.078932, 0.10928, 0.17715, 0.34978, 0.80958", \
                        "0.072834, 0.082800, 0.10202, 0.13518, 0.20397, 0.37665, 0.83634", \
                        "0.084253, 0.10012, 0.13088, 0.18251, 0.26401, 0.43718, 0.89643", \
                        "0.079696, 0.10221, 0.14931, 0.23274, 0.36393, 0.57366, 1.0318", \
                        "0.039110, 0.069996, 0.13598, 0.26200, 0.47237, 0.80333, 1.3433");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031324, 0.043312, 0.076493, 0.16686, 0.40848, 1.0542, 2.7788", \
                        "0.031267, 0.043374, 0.076403, 0.16662, 0.40854, 1.0541, 2.7786", \
                        "0.031386, 0.043403, 0.076502, 0.16688, 0.40850, 1.0543, 2.7789", \
                        "0.037315, 0.047585, 0.077935, 0.16699, 0.40852, 1.0543, 2.7787", \
                        "0.059971, 0.073895, 0.10449, 0.17841, 0.40851, 1.0542, 2.7789", \
                        "0.097002, 0.11817, 0.16460, 0.25264, 0.44344, 1.0543, 2.7789", \
                        "0.16458, 0.19272, 0.25805, 0.39035, 0.62203, 1.1290, 2.7788");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021324, 0.026661, 0.039252, 0.069801, 0.15171, 0.38014, 0.99849", \
                        "0.021691, 0.026992, 0.039436, 0.069875, 0.15175, 0.38022, 0.99810", \
                        "0.024520, 0.029267, 0.041048, 0.070699, 0.15200, 0.38020, 0.99810", \
                        "0.040588, 0.044712, 0.053015, 0.076596, 0.15357, 0.38025, 0.99844", \
                        "0.070577, 0.077928, 0.090910, 0.11329, 0.17110, 0.38183, 0.99861", \
                        "0.11510, 0.12862, 0.15431, 0.19383, 0.25958, 0.42428, 0.99915", \
                        "0.19125, 0.21116, 0.25314, 0.32525, 0.43442, 0.62757, 1.0881");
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
                    values ("0.062485, 0.072265, 0.097062, 0.16092, 0.32846, 0.77343, 1.9606", \
                        "0.065787, 0.075509, 0.10018, 0.16397, 0.33162, 0.77666, 1.9639", \
                        "0.075474, 0.085007, 0.10939, 0.17305, 0.34087, 0.78627, 1.9737", \
                        "0.10016, 0.11037, 0.13468, 0.19782, 0.36553, 0.81124, 1.9989", \
                        "0.13924, 0.15562, 0.19107, 0.26092, 0.42760, 0.87303, 2.0610", \
                        "0.19730, 0.22174, 0.27603, 0.38384, 0.57713, 1.0203, 2.2074", \
                        "0.29915, 0.33339, 0.41035, 0.56871, 0.86290, 1.3681, 2.5502");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046566, 0.053166, 0.067338, 0.097130, 0.16477, 0.33742, 0.79718", \
                        "0.048478, 0.055151, 0.069440, 0.099336, 0.16701, 0.33960, 0.79940", \
                        "0.057138, 0.064134, 0.078937, 0.10928, 0.17715, 0.34976, 0.80957", \
                        "0.072836, 0.082801, 0.10202, 0.13518, 0.20396, 0.37664, 0.83633", \
                        "0.084254, 0.10013, 0.13088, 0.18251, 0.26401, 0.43716, 0.89642", \
                        "0.079699, 0.10222, 0.14932, 0.23274, 0.36393, 0.57364, 1.0318", \
                        "0.039115, 0.070002, 0.13599, 0.26201, 0.47237, 0.80334, 1.3432");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031332, 0.043293, 0.076493, 0.16677, 0.40852, 1.0543, 2.7788", \
                        "0.031274, 0.043358, 0.076507, 0.16661, 0.40854, 1.0542, 2.7789", \
                        "0.031390, 0.043423, 0.076509, 0.16676, 0.40843, 1.0541, 2.7787", \
                        "0.037322, 0.047596, 0.077961, 0.16699, 0.40852, 1.0543, 2.7787", \
                        "0.059977, 0.073913, 0.10449, 0.17839, 0.40841, 1.0542, 2.7789", \
                        "0.096973, 0.11815, 0.16460, 0.25264, 0.44344, 1.0543, 2.7789", \
                        "0.16461, 0.19271, 0.25803, 0.39035, 0.62203, 1.1290, 2.7788");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021328, 0.026675, 0.039265, 0.069798, 0.15169, 0.38015, 0.99848", \
                        "0.021694, 0.026996, 0.039462, 0.069890, 0.15174, 0.38023, 0.99813", \
                        "0.024513, 0.029249, 0.041034, 0.070693, 0.15192, 0.38023, 0.99815", \
                        "0.040588, 0.044711, 0.053013, 0.076593, 0.15356, 0.38024, 0.99847", \
                        "0.070578, 0.077929, 0.090912, 0.11329, 0.17108, 0.38184, 0.99862", \
                        "0.11510, 0.12863, 0.15432, 0.19383, 0.25957, 0.42426, 0.99915", \
                        "0.19124, 0.21117, 0.25314, 0.32526, 0.43441, 0.62757, 1.0881");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056644, 0.066400, 0.091132, 0.15483, 0.32220, 0.76709, 1.9542", \
                        "0.060567, 0.070218, 0.094824, 0.15852, 0.32602, 0.77107, 1.9583", \
                        "0.071128, 0.080603, 0.10498, 0.16858, 0.33633, 0.78166, 1.9690", \
                        "0.096724, 0.10728, 0.13172, 0.19484, 0.36255, 0.80820, 1.9959", \
                        "0.13614, 0.15285, 0.18881, 0.25923, 0.42590, 0.87134, 2.0592", \
                        "0.19514, 0.21980, 0.27441, 0.38260, 0.57630, 1.0195, 2.2066", \
                        "0.29830, 0.33250, 0.40960, 0.56805, 0.86234, 1.3677, 2.5499");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054682, 0.061360, 0.075609, 0.10547, 0.17313, 0.34580, 0.80542", \
                        "0.055684, 0.062380, 0.076734, 0.10668, 0.17440, 0.34710, 0.80680", \
                        "0.062865, 0.069761, 0.084461, 0.11478, 0.18264, 0.35535, 0.81508", \
                        "0.078090, 0.087785, 0.10610, 0.13881, 0.20751, 0.38017, 0.83991", \
                        "0.088148, 0.10391, 0.13451, 0.18538, 0.26619, 0.43933, 0.89849", \
                        "0.081665, 0.10442, 0.15170, 0.23513, 0.36566, 0.57492, 1.0330", \
                        "0.039810, 0.070809, 0.13713, 0.26334, 0.47372, 0.80436, 1.3440");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030807, 0.042978, 0.076259, 0.16681, 0.40842, 1.0541, 2.7786", \
                        "0.030849, 0.043027, 0.076303, 0.16663, 0.40838, 1.0543, 2.7787", \
                        "0.031126, 0.043213, 0.076324, 0.16679, 0.40837, 1.0542, 2.7789", \
                        "0.038406, 0.048577, 0.078458, 0.16674, 0.40836, 1.0543, 2.7788", \
                        "0.061097, 0.075254, 0.10584, 0.17925, 0.40866, 1.0543, 2.7788", \
                        "0.098053, 0.11923, 0.16545, 0.25342, 0.44380, 1.0544, 2.7789", \
                        "0.16559, 0.19336, 0.25849, 0.39079, 0.62235, 1.1295, 2.7790");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022062, 0.027235, 0.039560, 0.069899, 0.15173, 0.38022, 0.99847", \
                        "0.022309, 0.027441, 0.039713, 0.069962, 0.15175, 0.38016, 0.99861", \
                        "0.024130, 0.029010, 0.040840, 0.070585, 0.15190, 0.38026, 0.99850", \
                        "0.039088, 0.042980, 0.051303, 0.075639, 0.15331, 0.38028, 0.99850", \
                        "0.070580, 0.077324, 0.090014, 0.11157, 0.17004, 0.38181, 0.99850", \
                        "0.11539, 0.12902, 0.15439, 0.19305, 0.25859, 0.42354, 0.99881", \
                        "0.19109, 0.21096, 0.25311, 0.32526, 0.43407, 0.62691, 1.0880");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010381, 0.011855, 0.015659, 0.025513, 0.051414, 0.12027, 0.30397", \
                        "0.010357, 0.011806, 0.015594, 0.025448, 0.051373, 0.12025, 0.30396", \
                        "0.010304, 0.011716, 0.015454, 0.025299, 0.051270, 0.12020, 0.30394", \
                        "0.010347, 0.011713, 0.015376, 0.025142, 0.051108, 0.12010, 0.30390", \
                        "0.010747, 0.012055, 0.015605, 0.025204, 0.051015, 0.11998, 0.30383", \
                        "0.012215, 0.013405, 0.016753, 0.026050, 0.051450, 0.12009, 0.30381", \
                        "0.016607, 0.017565, 0.020488, 0.029180, 0.053782, 0.12144, 0.30438");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0049379, -0.0062010, -0.0096822, -0.019212, -0.044907, -0.11367, -0.29735", \
                        "-0.0049947, -0.0062619, -0.0097349, -0.019244, -0.044923, -0.11368, -0.29736", \
                        "-0.0050190, -0.0063172, -0.0098096, -0.019304, -0.044953, -0.11369, -0.29737", \
                        "-0.0047431, -0.0061275, -0.0097355, -0.019301, -0.044964, -0.11370, -0.29737", \
                        "-0.0038616, -0.0053757, -0.0092144, -0.019025, -0.044839, -0.11364, -0.29735", \
                        "-0.0017188, -0.0033750, -0.0075436, -0.017888, -0.044188, -0.11330, -0.29719", \
                        "0.0031934, 0.0014038, -0.0031176, -0.014279, -0.041754, -0.11188, -0.29644");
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
                    values ("0.056644, 0.066400, 0.091132, 0.15483, 0.32220, 0.76709, 1.9542", \
                        "0.060567, 0.070218, 0.094824, 0.15852, 0.32600, 0.77107, 1.9583", \
                        "0.071128, 0.080603, 0.10498, 0.16858, 0.33633, 0.78165, 1.9690", \
                        "0.096724, 0.10728, 0.13172, 0.19484, 0.36255, 0.80820, 1.9959", \
                        "0.13614, 0.15285, 0.18881, 0.25923, 0.42590, 0.87134, 2.0592", \
                        "0.19514, 0.21980, 0.27441, 0.38260, 0.57630, 1.0195, 2.2066", \
                        "0.29829, 0.33250, 0.40960, 0.56805, 0.86234, 1.3677, 2.5499");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054680, 0.061360, 0.075609, 0.10547, 0.17313, 0.34580, 0.80542", \
                        "0.055684, 0.062380, 0.076734, 0.10668, 0.17440, 0.34710, 0.80680", \
                        "0.062865, 0.069761, 0.084461, 0.11478, 0.18264, 0.35530, 0.81508", \
                        "0.078074, 0.087785, 0.10610, 0.13881, 0.20751, 0.38017, 0.83991", \
                        "0.088148, 0.10391, 0.13451, 0.18538, 0.26619, 0.43933, 0.89849", \
                        "0.081665, 0.10442, 0.15170, 0.23513, 0.36566, 0.57492, 1.0330", \
                        "0.039809, 0.070807, 0.13713, 0.26334, 0.47372, 0.80436, 1.3440");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030805, 0.042978, 0.076258, 0.16681, 0.40842, 1.0541, 2.7786", \
                        "0.030840, 0.043027, 0.076303, 0.16663, 0.40830, 1.0543, 2.7787", \
                        "0.031126, 0.043202, 0.076224, 0.16679, 0.40837, 1.0542, 2.7789", \
                        "0.038406, 0.048577, 0.078450, 0.16669, 0.40836, 1.0543, 2.7786", \
                        "0.061092, 0.075254, 0.10584, 0.17925, 0.40866, 1.0543, 2.7788", \
                        "0.098053, 0.11923, 0.16544, 0.25335, 0.44371, 1.0544, 2.7789", \
                        "0.16557, 0.19334, 0.25849, 0.39079, 0.62235, 1.1295, 2.7790");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022062, 0.027235, 0.039560, 0.069889, 0.15173, 0.38022, 0.99847", \
                        "0.022309, 0.027441, 0.039713, 0.069962, 0.15175, 0.38016, 0.99860", \
                        "0.024130, 0.029010, 0.040840, 0.070585, 0.15190, 0.38026, 0.99815", \
                        "0.039085, 0.042980, 0.051303, 0.075639, 0.15331, 0.38028, 0.99849", \
                        "0.070580, 0.077324, 0.090014, 0.11157, 0.17004, 0.38181, 0.99850", \
                        "0.11539, 0.12902, 0.15439, 0.19305, 0.25859, 0.42349, 0.99881", \
                        "0.19109, 0.21095, 0.25311, 0.32525, 0.43407, 0.62691, 1.0880");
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
                    values ("0.056639, 0.066396, 0.091129, 0.15480, 0.32219, 0.76709, 1.9542", \
                        "0.060561, 0.070217, 0.094821, 0.15852, 0.32602, 0.77106, 1.9583", \
                        "0.071128, 0.080596, 0.10498, 0.16858, 0.33629, 0.78166, 1.9690", \
                        "0.096716, 0.10728, 0.13172, 0.19484, 0.36255, 0.80820, 1.9958", \
                        "0.13614, 0.15284, 0.18881, 0.25923, 0.42590, 0.87133, 2.0592", \
                        "0.19514, 0.21980, 0.27440, 0.38260, 0.57629, 1.0195, 2.2066", \
                        "0.29830, 0.33249, 0.40960, 0.56805, 0.86234, 1.3677, 2.5499");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054682, 0.061351, 0.075608, 0.10546, 0.17311, 0.34578, 0.80540", \
                        "0.055684, 0.062377, 0.076732, 0.10667, 0.17438, 0.34708, 0.80680", \
                        "0.062859, 0.069736, 0.084453, 0.11477, 0.18261, 0.35535, 0.81503", \
                        "0.078090, 0.087785, 0.10610, 0.13880, 0.20749, 0.38015, 0.83989", \
                        "0.088148, 0.10391, 0.13451, 0.18538, 0.26618, 0.43931, 0.89848", \
                        "0.081664, 0.10442, 0.15170, 0.23513, 0.36566, 0.57490, 1.0330", \
                        "0.039810, 0.070809, 0.13713, 0.26334, 0.47372, 0.80436, 1.3440");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030807, 0.042978, 0.076259, 0.16646, 0.40841, 1.0541, 2.7786", \
                        "0.030849, 0.043026, 0.076303, 0.16662, 0.40838, 1.0543, 2.7787", \
                        "0.031118, 0.043213, 0.076324, 0.16676, 0.40833, 1.0542, 2.7789", \
                        "0.038379, 0.048572, 0.078458, 0.16674, 0.40835, 1.0543, 2.7788", \
                        "0.061097, 0.075252, 0.10584, 0.17924, 0.40866, 1.0543, 2.7788", \
                        "0.098053, 0.11923, 0.16545, 0.25342, 0.44380, 1.0544, 2.7789", \
                        "0.16559, 0.19336, 0.25847, 0.39079, 0.62235, 1.1294, 2.7790");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022060, 0.027227, 0.039553, 0.069899, 0.15172, 0.38022, 0.99814", \
                        "0.022307, 0.027425, 0.039711, 0.069942, 0.15173, 0.38014, 0.99861", \
                        "0.024128, 0.028988, 0.040820, 0.070573, 0.15188, 0.38020, 0.99850", \
                        "0.039088, 0.042979, 0.051301, 0.075629, 0.15330, 0.38028, 0.99850", \
                        "0.070579, 0.077323, 0.090013, 0.11156, 0.17003, 0.38180, 0.99849", \
                        "0.11539, 0.12901, 0.15439, 0.19305, 0.25859, 0.42354, 0.99878", \
                        "0.19108, 0.21096, 0.25310, 0.32526, 0.43406, 0.62691, 1.0879");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12913, 0.13871, 0.16292, 0.22601, 0.39319, 0.83839, 2.0258", \
                        "0.13259, 0.14218, 0.16639, 0.22948, 0.39670, 0.84182, 2.0292", \
                        "0.14343, 0.15301, 0.17725, 0.24037, 0.40751, 0.85271, 2.0400", \
                        "0.17169, 0.18128, 0.20553, 0.26876, 0.43592, 0.88099, 2.0683", \
                        "0.22824, 0.23782, 0.26213, 0.32539, 0.49267, 0.93765, 2.1249", \
                        "0.31266, 0.32242, 0.34679, 0.41001, 0.57705, 1.0221, 2.2093", \
                        "0.44798, 0.45810, 0.48278, 0.54615, 0.71347, 1.1582, 2.3453");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.085651, 0.092206, 0.10629, 0.13581, 0.20320, 0.37584, 0.83563", \
                        "0.089080, 0.095637, 0.10972, 0.13923, 0.20663, 0.37924, 0.83907", \
                        "0.099701, 0.10621, 0.12025, 0.14978, 0.21722, 0.38990, 0.84965", \
                        "0.12705, 0.13352, 0.14759, 0.17724, 0.24479, 0.41746, 0.87719", \
                        "0.17636, 0.18391, 0.19976, 0.23171, 0.30061, 0.47342, 0.93304", \
                        "0.25095, 0.26004, 0.27896, 0.31511, 0.38812, 0.56337, 1.0230", \
                        "0.37507, 0.38625, 0.40935, 0.45236, 0.53228, 0.70982, 1.1716");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032385, 0.044094, 0.076873, 0.16694, 0.40835, 1.0543, 2.7786", \
                        "0.032427, 0.044106, 0.076839, 0.16680, 0.40853, 1.0542, 2.7786", \
                        "0.032433, 0.044156, 0.076828, 0.16690, 0.40835, 1.0543, 2.7788", \
                        "0.032425, 0.044088, 0.076861, 0.16694, 0.40853, 1.0542, 2.7789", \
                        "0.035365, 0.046650, 0.078508, 0.16782, 0.40875, 1.0542, 2.7789", \
                        "0.043110, 0.053582, 0.082672, 0.16902, 0.41003, 1.0549, 2.7789", \
                        "0.057902, 0.068988, 0.095907, 0.17589, 0.41263, 1.0567, 2.7796");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022976, 0.028121, 0.040336, 0.070402, 0.15184, 0.38027, 0.99842", \
                        "0.022969, 0.028119, 0.040340, 0.070392, 0.15188, 0.38027, 0.99846", \
                        "0.022870, 0.028053, 0.040273, 0.070378, 0.15184, 0.38019, 0.99857", \
                        "0.022782, 0.027932, 0.040250, 0.070356, 0.15183, 0.38010, 0.99849", \
                        "0.026950, 0.031973, 0.043940, 0.073341, 0.15303, 0.38029, 0.99860", \
                        "0.035649, 0.041290, 0.053805, 0.082564, 0.16013, 0.38342, 0.99859", \
                        "0.048073, 0.054562, 0.068881, 0.098464, 0.17183, 0.38836, 1.0020");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024214, 0.025600, 0.029288, 0.038998, 0.064922, 0.13385, 0.31756", \
                        "0.023886, 0.025280, 0.028969, 0.038715, 0.064598, 0.13343, 0.31724", \
                        "0.023640, 0.025046, 0.028725, 0.038481, 0.064375, 0.13326, 0.31699", \
                        "0.023629, 0.025026, 0.028742, 0.038504, 0.064381, 0.13328, 0.31701", \
                        "0.024065, 0.025464, 0.029167, 0.038948, 0.064831, 0.13373, 0.31745", \
                        "0.025547, 0.026936, 0.030631, 0.040419, 0.066310, 0.13520, 0.31895", \
                        "0.029674, 0.031051, 0.034727, 0.044503, 0.070403, 0.13931, 0.32305");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0075742, 0.0063219, 0.0029095, -0.0065510, -0.032190, -0.10099, -0.28468", \
                        "0.0072777, 0.0060184, 0.0026114, -0.0068721, -0.032542, -0.10130, -0.28503", \
                        "0.0070272, 0.0057877, 0.0023522, -0.0071205, -0.032762, -0.10156, -0.28529", \
                        "0.0069925, 0.0057269, 0.0022988, -0.0071251, -0.032761, -0.10149, -0.28519", \
                        "0.0075070, 0.0061990, 0.0027101, -0.0067399, -0.032325, -0.10099, -0.28464", \
                        "0.0092516, 0.0078866, 0.0043094, -0.0051952, -0.030776, -0.099443, -0.28306", \
                        "0.013932, 0.012489, 0.0087921, -0.00083302, -0.026471, -0.095139, -0.27875");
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
                    values ("0.12913, 0.13871, 0.16292, 0.22601, 0.39319, 0.83839, 2.0258", \
                        "0.13259, 0.14218, 0.16639, 0.22948, 0.39670, 0.84182, 2.0292", \
                        "0.14343, 0.15301, 0.17725, 0.24037, 0.40751, 0.85271, 2.0400", \
                        "0.17169, 0.18128, 0.20553, 0.26876, 0.43592, 0.88099, 2.0683", \
                        "0.22824, 0.23782, 0.26213, 0.32539, 0.49267, 0.93765, 2.1249", \
                        "0.31266, 0.32242, 0.34679, 0.41001, 0.57705, 1.0221, 2.2093", \
                        "0.44798, 0.45810, 0.48278, 0.54615, 0.71347, 1.1582, 2.3453");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081380, 0.088032, 0.10241, 0.13246, 0.20023, 0.37288, 0.83255", \
                        "0.085818, 0.092485, 0.10684, 0.13688, 0.20464, 0.37730, 0.83695", \
                        "0.096700, 0.10334, 0.11765, 0.14765, 0.21540, 0.38807, 0.84783", \
                        "0.12222, 0.12886, 0.14316, 0.17313, 0.24087, 0.41349, 0.87329", \
                        "0.15523, 0.16179, 0.17595, 0.20558, 0.27266, 0.44527, 0.90492", \
                        "0.18266, 0.18939, 0.20382, 0.23393, 0.30150, 0.47306, 0.93216", \
                        "0.19062, 0.19774, 0.21284, 0.24380, 0.31247, 0.48579, 0.94451");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032385, 0.044094, 0.076873, 0.16694, 0.40832, 1.0543, 2.7786", \
                        "0.032427, 0.044106, 0.076839, 0.16680, 0.40853, 1.0542, 2.7786", \
                        "0.032433, 0.044156, 0.076828, 0.16690, 0.40835, 1.0542, 2.7788", \
                        "0.032425, 0.044088, 0.076861, 0.16694, 0.40853, 1.0541, 2.7789", \
                        "0.032577, 0.044222, 0.076863, 0.16675, 0.40832, 1.0541, 2.7789", \
                        "0.033628, 0.045076, 0.077203, 0.16642, 0.40813, 1.0541, 2.7788", \
                        "0.035837, 0.046874, 0.078180, 0.16710, 0.40832, 1.0538, 2.7789");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022976, 0.028121, 0.040336, 0.070402, 0.15184, 0.38027, 0.99842", \
                        "0.022969, 0.028119, 0.040340, 0.070392, 0.15188, 0.38027, 0.99846", \
                        "0.022870, 0.028053, 0.040273, 0.070378, 0.15184, 0.38019, 0.99851", \
                        "0.022782, 0.027932, 0.040250, 0.070356, 0.15183, 0.38006, 0.99841", \
                        "0.022617, 0.027669, 0.039745, 0.069493, 0.15102, 0.38007, 0.99831", \
                        "0.023341, 0.028385, 0.040529, 0.070453, 0.15122, 0.37838, 0.99796", \
                        "0.025333, 0.030373, 0.042384, 0.072149, 0.15333, 0.38078, 0.99638");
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
                    values ("0.064054, 0.074067, 0.099373, 0.16344, 0.33072, 0.77558, 1.9626", \
                        "0.068325, 0.078325, 0.10356, 0.16769, 0.33510, 0.77989, 1.9670", \
                        "0.078346, 0.088156, 0.11313, 0.17735, 0.34513, 0.79016, 1.9774", \
                        "0.095854, 0.10577, 0.13068, 0.19482, 0.36292, 0.80839, 1.9957", \
                        "0.11675, 0.12695, 0.15199, 0.21639, 0.38477, 0.83052, 2.0181", \
                        "0.13534, 0.14684, 0.17306, 0.23721, 0.40582, 0.85217, 2.0400", \
                        "0.13207, 0.14680, 0.17765, 0.24426, 0.41321, 0.85988, 2.0484");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.085651, 0.092206, 0.10629, 0.13581, 0.20320, 0.37584, 0.83563", \
                        "0.089080, 0.095637, 0.10972, 0.13923, 0.20663, 0.37924, 0.83907", \
                        "0.099701, 0.10621, 0.12025, 0.14978, 0.21722, 0.38990, 0.84965", \
                        "0.12705, 0.13352, 0.14759, 0.17724, 0.24479, 0.41746, 0.87719", \
                        "0.17636, 0.18391, 0.19976, 0.23171, 0.30061, 0.47342, 0.93304", \
                        "0.25095, 0.26004, 0.27896, 0.31511, 0.38812, 0.56337, 1.0230", \
                        "0.37507, 0.38625, 0.40935, 0.45236, 0.53228, 0.70982, 1.1716");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030354, 0.042719, 0.076166, 0.16675, 0.40835, 1.0542, 2.7786", \
                        "0.030404, 0.042718, 0.076176, 0.16671, 0.40841, 1.0542, 2.7786", \
                        "0.030462, 0.042706, 0.076209, 0.16649, 0.40835, 1.0543, 2.7787", \
                        "0.032140, 0.044020, 0.076644, 0.16681, 0.40850, 1.0542, 2.7788", \
                        "0.035365, 0.046650, 0.078508, 0.16782, 0.40875, 1.0542, 2.7788", \
                        "0.043110, 0.053582, 0.082672, 0.16902, 0.41003, 1.0549, 2.7789", \
                        "0.057902, 0.068988, 0.095907, 0.17589, 0.41263, 1.0567, 2.7796");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020803, 0.025838, 0.038116, 0.068697, 0.15112, 0.38020, 0.99820", \
                        "0.020831, 0.025851, 0.038138, 0.068710, 0.15119, 0.38017, 0.99843", \
                        "0.020843, 0.025924, 0.038180, 0.068721, 0.15109, 0.38010, 0.99857", \
                        "0.021253, 0.026315, 0.038469, 0.068863, 0.15115, 0.38010, 0.99849", \
                        "0.026950, 0.031973, 0.043940, 0.073341, 0.15303, 0.38029, 0.99860", \
                        "0.035649, 0.041290, 0.053805, 0.082564, 0.16013, 0.38342, 0.99859", \
                        "0.048073, 0.054562, 0.068881, 0.098464, 0.17183, 0.38836, 1.0020");
                }
            }
        }
    }
}
