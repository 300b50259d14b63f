/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__tt_n40C_1v80") {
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.018102;
        leakage_power () {
            value : 0.024582;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.027153;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.018772;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.017432;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.014862;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.021342;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0090509;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.011621;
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
            capacitance : 0.0065406;
            rise_capacitance : 0.0065407;
            fall_capacitance : 0.0065405;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0062401;
            rise_capacitance : 0.0062397;
            fall_capacitance : 0.0062404;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0048638;
            rise_capacitance : 0.0048642;
            fall_capacitance : 0.0048635;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.083143;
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
                    values ("0.064066, 0.075343, 0.10458, 0.18068, 0.38099, 0.91324, 2.3330", \
                        "0.068284, 0.079485, 0.10855, 0.18451, 0.38489, 0.91729, 2.3372", \
                        "0.079856, 0.090873, 0.11971, 0.19551, 0.39590, 0.92867, 2.3489", \
                        "0.11077, 0.12176, 0.15041, 0.22578, 0.42609, 0.95911, 2.3798", \
                        "0.17492, 0.19204, 0.22807, 0.30407, 0.50382, 1.0367, 2.4577", \
                        "0.28543, 0.31505, 0.37552, 0.48499, 0.69010, 1.2223, 2.6432", \
                        "0.47643, 0.52777, 0.63110, 0.81376, 1.1117, 1.6552, 3.0751");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045058, 0.050864, 0.063056, 0.088124, 0.14305, 0.27950, 0.64158", \
                        "0.048205, 0.054105, 0.066429, 0.091569, 0.14650, 0.28296, 0.64505", \
                        "0.061248, 0.067505, 0.080281, 0.10579, 0.16085, 0.29727, 0.65940", \
                        "0.090084, 0.098315, 0.11334, 0.14028, 0.19597, 0.33246, 0.69451", \
                        "0.12816, 0.14489, 0.17134, 0.20979, 0.27169, 0.40859, 0.77038", \
                        "0.13714, 0.17739, 0.24324, 0.31829, 0.41335, 0.57302, 0.93402", \
                        "0.077025, 0.13015, 0.24472, 0.43847, 0.62648, 0.86946, 1.2960");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032987, 0.047400, 0.086572, 0.19149, 0.47135, 1.2191, 3.2156", \
                        "0.032958, 0.047416, 0.086539, 0.19131, 0.47135, 1.2191, 3.2156", \
                        "0.032973, 0.047414, 0.086595, 0.19146, 0.47136, 1.2191, 3.2154", \
                        "0.035150, 0.048428, 0.086629, 0.19131, 0.47144, 1.2191, 3.2155", \
                        "0.057041, 0.070632, 0.10099, 0.19392, 0.47138, 1.2191, 3.2155", \
                        "0.10055, 0.12127, 0.16253, 0.24159, 0.47969, 1.2191, 3.2156", \
                        "0.18194, 0.21515, 0.27945, 0.39088, 0.59363, 1.2329, 3.2155");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019751, 0.024030, 0.033985, 0.057501, 0.11891, 0.29136, 0.76274", \
                        "0.020166, 0.024345, 0.034160, 0.057564, 0.11892, 0.29135, 0.76261", \
                        "0.022299, 0.026088, 0.035289, 0.058132, 0.11910, 0.29140, 0.76261", \
                        "0.036462, 0.037179, 0.042021, 0.061134, 0.12009, 0.29152, 0.76275", \
                        "0.084972, 0.081849, 0.077343, 0.084367, 0.12972, 0.29263, 0.76273", \
                        "0.17567, 0.18666, 0.18702, 0.16822, 0.19044, 0.31988, 0.76339", \
                        "0.24556, 0.29139, 0.36781, 0.40171, 0.37001, 0.46979, 0.83486");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013311, 0.014757, 0.018536, 0.028391, 0.054326, 0.12320, 0.30688", \
                        "0.013309, 0.014747, 0.018503, 0.028338, 0.054278, 0.12318, 0.30688", \
                        "0.013262, 0.014681, 0.018404, 0.028202, 0.054158, 0.12311, 0.30685", \
                        "0.013196, 0.014601, 0.018299, 0.028062, 0.053988, 0.12298, 0.30678", \
                        "0.013143, 0.014533, 0.018212, 0.027948, 0.053826, 0.12280, 0.30666", \
                        "0.013120, 0.014493, 0.018152, 0.027866, 0.053711, 0.12263, 0.30649", \
                        "0.013181, 0.014529, 0.018151, 0.027831, 0.053625, 0.12251, 0.30632");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0080968, -0.0093503, -0.012855, -0.022434, -0.048164, -0.11693, -0.30063", \
                        "-0.0081947, -0.0094415, -0.012919, -0.022461, -0.048178, -0.11695, -0.30064", \
                        "-0.0083244, -0.0095762, -0.013028, -0.022528, -0.048201, -0.11696, -0.30064", \
                        "-0.0084194, -0.0097009, -0.013170, -0.022632, -0.048256, -0.11698, -0.30065", \
                        "-0.0084421, -0.0097623, -0.013289, -0.022770, -0.048349, -0.11702, -0.30067", \
                        "-0.0083100, -0.0096868, -0.013302, -0.022872, -0.048462, -0.11710, -0.30071", \
                        "-0.0078877, -0.0093308, -0.013075, -0.022808, -0.048532, -0.11718, -0.30075");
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
                    values ("0.064066, 0.075343, 0.10458, 0.18068, 0.38099, 0.91324, 2.3330", \
                        "0.068284, 0.079485, 0.10855, 0.18451, 0.38489, 0.91729, 2.3372", \
                        "0.079856, 0.090873, 0.11971, 0.19551, 0.39590, 0.92867, 2.3489", \
                        "0.11077, 0.12176, 0.15041, 0.22578, 0.42609, 0.95911, 2.3798", \
                        "0.17492, 0.19204, 0.22807, 0.30407, 0.50382, 1.0367, 2.4577", \
                        "0.28543, 0.31505, 0.37552, 0.48499, 0.69010, 1.2223, 2.6432", \
                        "0.47643, 0.52777, 0.63110, 0.81376, 1.1117, 1.6552, 3.0751");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045055, 0.050860, 0.063052, 0.088120, 0.14305, 0.27950, 0.64158", \
                        "0.048203, 0.054103, 0.066426, 0.091566, 0.14650, 0.28296, 0.64505", \
                        "0.061247, 0.067504, 0.080280, 0.10579, 0.16085, 0.29727, 0.65940", \
                        "0.090084, 0.098315, 0.11334, 0.14028, 0.19597, 0.33246, 0.69451", \
                        "0.12816, 0.14489, 0.17134, 0.20979, 0.27169, 0.40859, 0.77037", \
                        "0.13714, 0.17739, 0.24324, 0.31829, 0.41335, 0.57302, 0.93402", \
                        "0.077025, 0.13015, 0.24472, 0.43847, 0.62648, 0.86946, 1.2960");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032987, 0.047400, 0.086572, 0.19149, 0.47135, 1.2191, 3.2156", \
                        "0.032958, 0.047416, 0.086537, 0.19131, 0.47135, 1.2191, 3.2156", \
                        "0.032972, 0.047414, 0.086595, 0.19146, 0.47136, 1.2191, 3.2154", \
                        "0.035146, 0.048427, 0.086628, 0.19131, 0.47144, 1.2191, 3.2155", \
                        "0.057040, 0.070632, 0.10099, 0.19392, 0.47138, 1.2191, 3.2155", \
                        "0.10055, 0.12127, 0.16253, 0.24159, 0.47969, 1.2191, 3.2156", \
                        "0.18194, 0.21515, 0.27945, 0.39088, 0.59363, 1.2329, 3.2155");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019751, 0.024030, 0.033985, 0.057501, 0.11891, 0.29136, 0.76274", \
                        "0.020166, 0.024345, 0.034159, 0.057564, 0.11892, 0.29135, 0.76261", \
                        "0.022299, 0.026088, 0.035289, 0.058132, 0.11910, 0.29140, 0.76261", \
                        "0.036462, 0.037178, 0.042021, 0.061134, 0.12009, 0.29152, 0.76275", \
                        "0.084972, 0.081848, 0.077342, 0.084367, 0.12972, 0.29263, 0.76273", \
                        "0.17567, 0.18666, 0.18702, 0.16822, 0.19044, 0.31988, 0.76339", \
                        "0.24556, 0.29139, 0.36781, 0.40171, 0.37001, 0.46979, 0.83486");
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
                    values ("0.064061, 0.075338, 0.10457, 0.18067, 0.38099, 0.91324, 2.3330", \
                        "0.068280, 0.079481, 0.10855, 0.18450, 0.38489, 0.91729, 2.3372", \
                        "0.079854, 0.090870, 0.11971, 0.19551, 0.39590, 0.92866, 2.3489", \
                        "0.11077, 0.12176, 0.15041, 0.22578, 0.42609, 0.95910, 2.3798", \
                        "0.17492, 0.19204, 0.22807, 0.30407, 0.50382, 1.0367, 2.4577", \
                        "0.28543, 0.31505, 0.37552, 0.48499, 0.69010, 1.2223, 2.6432", \
                        "0.47643, 0.52777, 0.63110, 0.81376, 1.1117, 1.6552, 3.0751");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045058, 0.050864, 0.063056, 0.088124, 0.14305, 0.27950, 0.64158", \
                        "0.048205, 0.054105, 0.066429, 0.091569, 0.14650, 0.28296, 0.64505", \
                        "0.061248, 0.067505, 0.080281, 0.10579, 0.16085, 0.29726, 0.65940", \
                        "0.090082, 0.098315, 0.11334, 0.14028, 0.19597, 0.33246, 0.69451", \
                        "0.12816, 0.14489, 0.17134, 0.20979, 0.27169, 0.40859, 0.77038", \
                        "0.13714, 0.17739, 0.24324, 0.31829, 0.41335, 0.57302, 0.93402", \
                        "0.077025, 0.13015, 0.24472, 0.43847, 0.62648, 0.86946, 1.2960");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032987, 0.047395, 0.086556, 0.19132, 0.47135, 1.2191, 3.2156", \
                        "0.032955, 0.047416, 0.086539, 0.19131, 0.47135, 1.2191, 3.2156", \
                        "0.032973, 0.047414, 0.086593, 0.19146, 0.47136, 1.2191, 3.2154", \
                        "0.035150, 0.048428, 0.086629, 0.19130, 0.47143, 1.2191, 3.2155", \
                        "0.057041, 0.070632, 0.10099, 0.19392, 0.47138, 1.2191, 3.2155", \
                        "0.10055, 0.12127, 0.16253, 0.24159, 0.47969, 1.2191, 3.2156", \
                        "0.18194, 0.21515, 0.27945, 0.39088, 0.59363, 1.2329, 3.2155");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019751, 0.024030, 0.033985, 0.057501, 0.11891, 0.29136, 0.76274", \
                        "0.020166, 0.024345, 0.034160, 0.057564, 0.11892, 0.29134, 0.76261", \
                        "0.022298, 0.026087, 0.035289, 0.058132, 0.11910, 0.29140, 0.76261", \
                        "0.036461, 0.037179, 0.042020, 0.061133, 0.12009, 0.29152, 0.76275", \
                        "0.084972, 0.081849, 0.077343, 0.084367, 0.12972, 0.29263, 0.76273", \
                        "0.17567, 0.18666, 0.18702, 0.16822, 0.19044, 0.31988, 0.76339", \
                        "0.24556, 0.29139, 0.36781, 0.40171, 0.37001, 0.46979, 0.83486");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057738, 0.069047, 0.098288, 0.17431, 0.37434, 0.90644, 2.3262", \
                        "0.062590, 0.073782, 0.10283, 0.17875, 0.37895, 0.91123, 2.3311", \
                        "0.075001, 0.086060, 0.11493, 0.19064, 0.39111, 0.92378, 2.3439", \
                        "0.10758, 0.11866, 0.14729, 0.22275, 0.42299, 0.95599, 2.3766", \
                        "0.17197, 0.18954, 0.22613, 0.30234, 0.50209, 1.0349, 2.4559", \
                        "0.28280, 0.31277, 0.37387, 0.48385, 0.68922, 1.2213, 2.6423", \
                        "0.47439, 0.52595, 0.62974, 0.81286, 1.1111, 1.6548, 3.0747");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055274, 0.061107, 0.073343, 0.098397, 0.15329, 0.28974, 0.65182", \
                        "0.057068, 0.062994, 0.075328, 0.10047, 0.15540, 0.29182, 0.65385", \
                        "0.067941, 0.074086, 0.086739, 0.11216, 0.16718, 0.30365, 0.66577", \
                        "0.095889, 0.10363, 0.11796, 0.14460, 0.20019, 0.33666, 0.69877", \
                        "0.13466, 0.15046, 0.17591, 0.21344, 0.27472, 0.41160, 0.77352", \
                        "0.14260, 0.18326, 0.24840, 0.32209, 0.41640, 0.57538, 0.93655", \
                        "0.078728, 0.13245, 0.24837, 0.44302, 0.62994, 0.87214, 1.2980");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032830, 0.047325, 0.086564, 0.19150, 0.47131, 1.2190, 3.2154", \
                        "0.032711, 0.047309, 0.086478, 0.19149, 0.47138, 1.2190, 3.2155", \
                        "0.032882, 0.047380, 0.086439, 0.19125, 0.47145, 1.2190, 3.2153", \
                        "0.036076, 0.049128, 0.086692, 0.19148, 0.47145, 1.2190, 3.2154", \
                        "0.058801, 0.072312, 0.10231, 0.19426, 0.47154, 1.2190, 3.2155", \
                        "0.10251, 0.12312, 0.16403, 0.24218, 0.47991, 1.2190, 3.2156", \
                        "0.18438, 0.21713, 0.28085, 0.39170, 0.59449, 1.2333, 3.2157");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020074, 0.024220, 0.033995, 0.057431, 0.11881, 0.29131, 0.76263", \
                        "0.020287, 0.024410, 0.034126, 0.057475, 0.11881, 0.29133, 0.76269", \
                        "0.021455, 0.025353, 0.034750, 0.057786, 0.11891, 0.29135, 0.76260", \
                        "0.032245, 0.033836, 0.039959, 0.060214, 0.11978, 0.29149, 0.76276", \
                        "0.079962, 0.076718, 0.073100, 0.081916, 0.12848, 0.29249, 0.76269", \
                        "0.17546, 0.18553, 0.18391, 0.16426, 0.18836, 0.31878, 0.76324", \
                        "0.24546, 0.29175, 0.36851, 0.40050, 0.36674, 0.46790, 0.83365");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0099408, 0.011393, 0.015173, 0.025007, 0.050897, 0.11975, 0.30343", \
                        "0.0099172, 0.011347, 0.015104, 0.024921, 0.050846, 0.11973, 0.30342", \
                        "0.0098259, 0.011246, 0.014972, 0.024773, 0.050720, 0.11966, 0.30339", \
                        "0.0097459, 0.011150, 0.014848, 0.024614, 0.050542, 0.11953, 0.30332", \
                        "0.0096838, 0.011074, 0.014752, 0.024490, 0.050369, 0.11935, 0.30321", \
                        "0.0096582, 0.011031, 0.014691, 0.024403, 0.050248, 0.11916, 0.30303", \
                        "0.0097189, 0.011069, 0.014690, 0.024367, 0.050165, 0.11905, 0.30285");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0046736, -0.0059307, -0.0094281, -0.018989, -0.044701, -0.11348, -0.29717", \
                        "-0.0047662, -0.0060153, -0.0094847, -0.019014, -0.044715, -0.11348, -0.29717", \
                        "-0.0048870, -0.0061421, -0.0095928, -0.019079, -0.044744, -0.11349, -0.29718", \
                        "-0.0049576, -0.0062436, -0.0097158, -0.019176, -0.044795, -0.11352, -0.29719", \
                        "-0.0049624, -0.0062862, -0.0098161, -0.019301, -0.044883, -0.11356, -0.29720", \
                        "-0.0048351, -0.0062107, -0.0098246, -0.019397, -0.044993, -0.11363, -0.29723", \
                        "-0.0044166, -0.0058603, -0.0096022, -0.019335, -0.045062, -0.11371, -0.29728");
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
                    values ("0.057738, 0.069047, 0.098288, 0.17431, 0.37434, 0.90644, 2.3262", \
                        "0.062590, 0.073781, 0.10283, 0.17875, 0.37895, 0.91123, 2.3311", \
                        "0.075001, 0.086060, 0.11493, 0.19064, 0.39111, 0.92378, 2.3439", \
                        "0.10758, 0.11866, 0.14729, 0.22275, 0.42299, 0.95599, 2.3766", \
                        "0.17197, 0.18954, 0.22613, 0.30234, 0.50209, 1.0349, 2.4559", \
                        "0.28280, 0.31277, 0.37387, 0.48385, 0.68922, 1.2213, 2.6423", \
                        "0.47439, 0.52595, 0.62974, 0.81286, 1.1111, 1.6548, 3.0747");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055274, 0.061107, 0.073343, 0.098397, 0.15329, 0.28974, 0.65181", \
                        "0.057068, 0.062994, 0.075328, 0.10047, 0.15540, 0.29182, 0.65385", \
                        "0.067941, 0.074086, 0.086739, 0.11216, 0.16718, 0.30365, 0.66577", \
                        "0.095889, 0.10363, 0.11796, 0.14460, 0.20019, 0.33666, 0.69877", \
                        "0.13466, 0.15046, 0.17591, 0.21344, 0.27472, 0.41160, 0.77352", \
                        "0.14260, 0.18326, 0.24840, 0.32209, 0.41640, 0.57538, 0.93655", \
                        "0.078728, 0.13245, 0.24837, 0.44302, 0.62994, 0.87214, 1.2980");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032830, 0.047325, 0.086564, 0.19150, 0.47131, 1.2190, 3.2154", \
                        "0.032711, 0.047309, 0.086478, 0.19149, 0.47138, 1.2190, 3.2155", \
                        "0.032882, 0.047380, 0.086439, 0.19125, 0.47145, 1.2190, 3.2153", \
                        "0.036076, 0.049128, 0.086692, 0.19148, 0.47145, 1.2190, 3.2154", \
                        "0.058801, 0.072312, 0.10231, 0.19426, 0.47154, 1.2190, 3.2155", \
                        "0.10251, 0.12312, 0.16403, 0.24218, 0.47991, 1.2190, 3.2156", \
                        "0.18438, 0.21713, 0.28085, 0.39170, 0.59449, 1.2333, 3.2157");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020073, 0.024220, 0.033995, 0.057431, 0.11881, 0.29131, 0.76263", \
                        "0.020287, 0.024410, 0.034126, 0.057475, 0.11881, 0.29133, 0.76269", \
                        "0.021455, 0.025353, 0.034750, 0.057786, 0.11891, 0.29135, 0.76260", \
                        "0.032245, 0.033836, 0.039959, 0.060214, 0.11978, 0.29149, 0.76276", \
                        "0.079962, 0.076718, 0.073099, 0.081915, 0.12848, 0.29249, 0.76269", \
                        "0.17546, 0.18553, 0.18391, 0.16426, 0.18836, 0.31878, 0.76324", \
                        "0.24546, 0.29175, 0.36851, 0.40050, 0.36674, 0.46790, 0.83365");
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
                    values ("0.057738, 0.069047, 0.098288, 0.17431, 0.37434, 0.90644, 2.3262", \
                        "0.062590, 0.073782, 0.10283, 0.17875, 0.37895, 0.91123, 2.3311", \
                        "0.075001, 0.086060, 0.11493, 0.19064, 0.39111, 0.92378, 2.3439", \
                        "0.10758, 0.11866, 0.14729, 0.22275, 0.42299, 0.95599, 2.3766", \
                        "0.17197, 0.18954, 0.22613, 0.30234, 0.50209, 1.0349, 2.4559", \
                        "0.28280, 0.31277, 0.37387, 0.48385, 0.68922, 1.2213, 2.6423", \
                        "0.47439, 0.52595, 0.62974, 0.81286, 1.1111, 1.6548, 3.0747");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055274, 0.061107, 0.073343, 0.098397, 0.15329, 0.28974, 0.65182", \
                        "0.057068, 0.062994, 0.075328, 0.10047, 0.15540, 0.29182, 0.65385", \
                        "0.067941, 0.074086, 0.086739, 0.11216, 0.16718, 0.30365, 0.66577", \
                        "0.095889, 0.10363, 0.11796, 0.14460, 0.20019, 0.33666, 0.69877", \
                        "0.13465, 0.15046, 0.17591, 0.21344, 0.27472, 0.41160, 0.77352", \
                        "0.14260, 0.18326, 0.24840, 0.32209, 0.41640, 0.57538, 0.93655", \
                        "0.078728, 0.13245, 0.24837, 0.44302, 0.62994, 0.87214, 1.2980");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032830, 0.047325, 0.086564, 0.19150, 0.47131, 1.2190, 3.2154", \
                        "0.032711, 0.047309, 0.086478, 0.19149, 0.47138, 1.2190, 3.2155", \
                        "0.032882, 0.047380, 0.086439, 0.19125, 0.47145, 1.2190, 3.2153", \
                        "0.036076, 0.049128, 0.086692, 0.19148, 0.47145, 1.2190, 3.2154", \
                        "0.058801, 0.072312, 0.10231, 0.19426, 0.47154, 1.2190, 3.2155", \
                        "0.10251, 0.12312, 0.16403, 0.24218, 0.47991, 1.2190, 3.2156", \
                        "0.18438, 0.21713, 0.28085, 0.39170, 0.59449, 1.2333, 3.2157");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020074, 0.024220, 0.033995, 0.057431, 0.11881, 0.29131, 0.76262", \
                        "0.020287, 0.024410, 0.034126, 0.057475, 0.11881, 0.29133, 0.76269", \
                        "0.021455, 0.025353, 0.034750, 0.057786, 0.11891, 0.29135, 0.76260", \
                        "0.032245, 0.033836, 0.039959, 0.060214, 0.11978, 0.29149, 0.76275", \
                        "0.079961, 0.076718, 0.073100, 0.081916, 0.12848, 0.29249, 0.76269", \
                        "0.17546, 0.18553, 0.18391, 0.16426, 0.18836, 0.31878, 0.76324", \
                        "0.24546, 0.29175, 0.36851, 0.40050, 0.36674, 0.46790, 0.83365");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14428, 0.15529, 0.18391, 0.25927, 0.45895, 0.99124, 2.4113", \
                        "0.14890, 0.15990, 0.18856, 0.26389, 0.46358, 0.99585, 2.4159", \
                        "0.16277, 0.17377, 0.20237, 0.27777, 0.47749, 1.0097, 2.4298", \
                        "0.19757, 0.20858, 0.23722, 0.31266, 0.51240, 1.0446, 2.4646", \
                        "0.27793, 0.28893, 0.31760, 0.39312, 0.59299, 1.1252, 2.5450", \
                        "0.42581, 0.43680, 0.46548, 0.54084, 0.74090, 1.2731, 2.6930", \
                        "0.67990, 0.69101, 0.71967, 0.79512, 0.99523, 1.5273, 2.9472");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093965, 0.099795, 0.11201, 0.13682, 0.19141, 0.32784, 0.68991", \
                        "0.098568, 0.10440, 0.11660, 0.14141, 0.19600, 0.33241, 0.69444", \
                        "0.11220, 0.11801, 0.13018, 0.15500, 0.20959, 0.34597, 0.70809", \
                        "0.14650, 0.15228, 0.16445, 0.18933, 0.24398, 0.38038, 0.74256", \
                        "0.22360, 0.22986, 0.24278, 0.26830, 0.32327, 0.45978, 0.82182", \
                        "0.36085, 0.36892, 0.38502, 0.41485, 0.47353, 0.61155, 0.97344", \
                        "0.59753, 0.60853, 0.63024, 0.66867, 0.73595, 0.87714, 1.2406");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033284, 0.047578, 0.086641, 0.19143, 0.47144, 1.2191, 3.2155", \
                        "0.033294, 0.047574, 0.086617, 0.19149, 0.47145, 1.2190, 3.2155", \
                        "0.033285, 0.047562, 0.086634, 0.19143, 0.47134, 1.2191, 3.2156", \
                        "0.033473, 0.047829, 0.086685, 0.19152, 0.47150, 1.2191, 3.2156", \
                        "0.034752, 0.048732, 0.087407, 0.19193, 0.47158, 1.2191, 3.2156", \
                        "0.039012, 0.051719, 0.088665, 0.19240, 0.47260, 1.2193, 3.2157", \
                        "0.051373, 0.062371, 0.094760, 0.19384, 0.47278, 1.2205, 3.2160");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020754, 0.024924, 0.034622, 0.057820, 0.11894, 0.29138, 0.76273", \
                        "0.020740, 0.024891, 0.034617, 0.057817, 0.11895, 0.29135, 0.76274", \
                        "0.020633, 0.024831, 0.034567, 0.057800, 0.11895, 0.29135, 0.76267", \
                        "0.020533, 0.024709, 0.034527, 0.057786, 0.11894, 0.29134, 0.76270", \
                        "0.021748, 0.025659, 0.034856, 0.057412, 0.11853, 0.29126, 0.76270", \
                        "0.030884, 0.035094, 0.044723, 0.066627, 0.12491, 0.29342, 0.76274", \
                        "0.046639, 0.051952, 0.063294, 0.086089, 0.13948, 0.29958, 0.76543");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023079, 0.024477, 0.028164, 0.037925, 0.063777, 0.13265, 0.31637", \
                        "0.022743, 0.024162, 0.027872, 0.037575, 0.063471, 0.13235, 0.31623", \
                        "0.022532, 0.023939, 0.027639, 0.037402, 0.063249, 0.13212, 0.31583", \
                        "0.022398, 0.023798, 0.027507, 0.037273, 0.063123, 0.13200, 0.31570", \
                        "0.022315, 0.023723, 0.027430, 0.037195, 0.063076, 0.13195, 0.31565", \
                        "0.022278, 0.023687, 0.027397, 0.037178, 0.063077, 0.13197, 0.31568", \
                        "0.022389, 0.023792, 0.027497, 0.037287, 0.063195, 0.13212, 0.31586");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0075089, 0.0062807, 0.0028749, -0.0066282, -0.032327, -0.10111, -0.28481", \
                        "0.0072189, 0.0060008, 0.0025814, -0.0069041, -0.032610, -0.10140, -0.28509", \
                        "0.0069798, 0.0057594, 0.0023440, -0.0071418, -0.032864, -0.10157, -0.28540", \
                        "0.0068093, 0.0055724, 0.0021429, -0.0073315, -0.033010, -0.10175, -0.28544", \
                        "0.0066173, 0.0053631, 0.0019231, -0.0075174, -0.033130, -0.10184, -0.28551", \
                        "0.0065431, 0.0052652, 0.0017980, -0.0076363, -0.033203, -0.10187, -0.28551", \
                        "0.0066817, 0.0053716, 0.0018707, -0.0075837, -0.033123, -0.10175, -0.28536");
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
                    values ("0.14428, 0.15529, 0.18391, 0.25927, 0.45895, 0.99124, 2.4113", \
                        "0.14890, 0.15990, 0.18856, 0.26389, 0.46358, 0.99585, 2.4159", \
                        "0.16277, 0.17377, 0.20237, 0.27777, 0.47749, 1.0097, 2.4298", \
                        "0.19757, 0.20858, 0.23722, 0.31266, 0.51240, 1.0446, 2.4646", \
                        "0.27793, 0.28893, 0.31760, 0.39312, 0.59299, 1.1252, 2.5450", \
                        "0.42581, 0.43680, 0.46548, 0.54084, 0.74090, 1.2731, 2.6930", \
                        "0.67990, 0.69101, 0.71967, 0.79512, 0.99523, 1.5273, 2.9472");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077094, 0.082938, 0.095334, 0.12062, 0.17564, 0.31204, 0.67413", \
                        "0.082168, 0.087996, 0.10037, 0.12565, 0.18067, 0.31715, 0.67922", \
                        "0.094368, 0.10019, 0.11251, 0.13775, 0.19276, 0.32920, 0.69127", \
                        "0.12370, 0.12955, 0.14187, 0.16711, 0.22211, 0.35859, 0.72066", \
                        "0.16277, 0.16856, 0.18078, 0.20570, 0.26005, 0.39640, 0.75849", \
                        "0.20262, 0.20853, 0.22096, 0.24615, 0.30086, 0.43638, 0.79751", \
                        "0.23026, 0.23631, 0.24897, 0.27450, 0.32958, 0.46564, 0.82673");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033284, 0.047578, 0.086641, 0.19143, 0.47144, 1.2191, 3.2155", \
                        "0.033294, 0.047574, 0.086617, 0.19143, 0.47145, 1.2190, 3.2155", \
                        "0.033285, 0.047562, 0.086634, 0.19143, 0.47134, 1.2190, 3.2155", \
                        "0.033295, 0.047584, 0.086641, 0.19152, 0.47141, 1.2190, 3.2155", \
                        "0.033260, 0.047604, 0.086647, 0.19142, 0.47152, 1.2191, 3.2155", \
                        "0.033679, 0.047725, 0.086536, 0.19133, 0.47158, 1.2190, 3.2156", \
                        "0.035012, 0.048596, 0.086827, 0.19126, 0.47101, 1.2189, 3.2156");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020754, 0.024924, 0.034622, 0.057820, 0.11894, 0.29138, 0.76271", \
                        "0.020740, 0.024891, 0.034617, 0.057817, 0.11895, 0.29135, 0.76274", \
                        "0.020633, 0.024831, 0.034567, 0.057800, 0.11895, 0.29135, 0.76267", \
                        "0.020533, 0.024709, 0.034527, 0.057786, 0.11894, 0.29134, 0.76270", \
                        "0.020203, 0.024309, 0.033964, 0.056907, 0.11804, 0.29118, 0.76269", \
                        "0.020516, 0.024639, 0.034353, 0.057468, 0.11821, 0.28956, 0.76182", \
                        "0.021402, 0.025422, 0.035051, 0.058081, 0.11890, 0.29053, 0.76034");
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
                    values ("0.062833, 0.074552, 0.10454, 0.18100, 0.38099, 0.91286, 2.3325", \
                        "0.067692, 0.079349, 0.10917, 0.18579, 0.38595, 0.91787, 2.3375", \
                        "0.078835, 0.090284, 0.11981, 0.19647, 0.39718, 0.92944, 2.3492", \
                        "0.098696, 0.11015, 0.13948, 0.21598, 0.41708, 0.94981, 2.3698", \
                        "0.12585, 0.13723, 0.16654, 0.24320, 0.44432, 0.97752, 2.3979", \
                        "0.15795, 0.16973, 0.19897, 0.27513, 0.47657, 1.0102, 2.4309", \
                        "0.17672, 0.19089, 0.22203, 0.29779, 0.49840, 1.0324, 2.4537");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093965, 0.099795, 0.11201, 0.13682, 0.19141, 0.32784, 0.68991", \
                        "0.098568, 0.10440, 0.11660, 0.14141, 0.19600, 0.33241, 0.69444", \
                        "0.11220, 0.11801, 0.13018, 0.15500, 0.20959, 0.34597, 0.70809", \
                        "0.14650, 0.15228, 0.16445, 0.18933, 0.24398, 0.38038, 0.74256", \
                        "0.22360, 0.22986, 0.24278, 0.26830, 0.32327, 0.45978, 0.82182", \
                        "0.36085, 0.36892, 0.38502, 0.41485, 0.47353, 0.61155, 0.97344", \
                        "0.59753, 0.60853, 0.63024, 0.66867, 0.73595, 0.87714, 1.2406");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032615, 0.047252, 0.086532, 0.19132, 0.47134, 1.2190, 3.2155", \
                        "0.032756, 0.047320, 0.086533, 0.19149, 0.47134, 1.2190, 3.2155", \
                        "0.032743, 0.047222, 0.086558, 0.19125, 0.47128, 1.2191, 3.2156", \
                        "0.033473, 0.047829, 0.086685, 0.19135, 0.47150, 1.2191, 3.2156", \
                        "0.034752, 0.048732, 0.087407, 0.19193, 0.47158, 1.2191, 3.2156", \
                        "0.039012, 0.051719, 0.088665, 0.19240, 0.47260, 1.2193, 3.2157", \
                        "0.051373, 0.062371, 0.094760, 0.19384, 0.47278, 1.2205, 3.2160");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018796, 0.022840, 0.032579, 0.056179, 0.11811, 0.29120, 0.76273", \
                        "0.018804, 0.022841, 0.032581, 0.056174, 0.11812, 0.29122, 0.76269", \
                        "0.018820, 0.022865, 0.032591, 0.056176, 0.11811, 0.29125, 0.76266", \
                        "0.018895, 0.022966, 0.032669, 0.056205, 0.11811, 0.29125, 0.76269", \
                        "0.021748, 0.025659, 0.034856, 0.057412, 0.11853, 0.29126, 0.76270", \
                        "0.030884, 0.035094, 0.044723, 0.066627, 0.12491, 0.29342, 0.76274", \
                        "0.046639, 0.051952, 0.063294, 0.086089, 0.13948, 0.29958, 0.76543");
                }
            }
        }
    }
}
