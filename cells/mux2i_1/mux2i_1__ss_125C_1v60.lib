/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ss_125C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60";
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
        cell_leakage_power : 0.081494;
        leakage_power () {
            value : 0.11606;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.10779;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.096621;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.066366;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.074638;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.088349;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.055202;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.046930;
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
            capacitance : 0.0073274;
            rise_capacitance : 0.0073265;
            fall_capacitance : 0.0073284;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0068261;
            rise_capacitance : 0.0068256;
            fall_capacitance : 0.0068267;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0044666;
            rise_capacitance : 0.0044665;
            fall_capacitance : 0.0044667;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.057035;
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
                    values ("0.10417, 0.11999, 0.16033, 0.26471, 0.53984, 1.2721, 3.2263", \
                        "0.10782, 0.12358, 0.16384, 0.26825, 0.54343, 1.2758, 3.2300", \
                        "0.11828, 0.13386, 0.17394, 0.27830, 0.55375, 1.2863, 3.2407", \
                        "0.14703, 0.16247, 0.20226, 0.30650, 0.58223, 1.3153, 3.2700", \
                        "0.21573, 0.23399, 0.27508, 0.37896, 0.65448, 1.3880, 3.3433", \
                        "0.33027, 0.36079, 0.42639, 0.55234, 0.82754, 1.5607, 3.5164", \
                        "0.50640, 0.55664, 0.66581, 0.87380, 1.2291, 1.9621, 3.9171");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.090006, 0.099434, 0.11994, 0.16356, 0.26292, 0.51608, 1.1901", \
                        "0.091634, 0.10108, 0.12167, 0.16536, 0.26473, 0.51793, 1.1920", \
                        "0.10107, 0.11066, 0.13151, 0.17540, 0.27488, 0.52815, 1.2022", \
                        "0.13096, 0.14090, 0.16238, 0.20693, 0.30674, 0.56003, 1.2341", \
                        "0.18996, 0.20406, 0.23169, 0.28069, 0.38214, 0.63557, 1.3096", \
                        "0.26546, 0.29097, 0.33854, 0.41691, 0.54547, 0.80212, 1.4756", \
                        "0.31892, 0.36952, 0.46160, 0.60227, 0.81472, 1.1639, 1.8442");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055453, 0.075334, 0.12935, 0.27525, 0.66627, 1.7111, 4.5011", \
                        "0.055464, 0.075348, 0.12954, 0.27514, 0.66631, 1.7111, 4.5012", \
                        "0.055613, 0.075401, 0.12932, 0.27523, 0.66631, 1.7111, 4.5012", \
                        "0.056014, 0.075644, 0.12947, 0.27529, 0.66627, 1.7111, 4.5010", \
                        "0.071154, 0.087784, 0.13521, 0.27561, 0.66630, 1.7111, 4.5012", \
                        "0.11788, 0.14198, 0.19364, 0.30808, 0.66762, 1.7112, 4.5012", \
                        "0.19986, 0.23902, 0.32096, 0.46977, 0.76123, 1.7130, 4.5013");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035106, 0.042502, 0.060568, 0.10569, 0.22700, 0.56600, 1.4831", \
                        "0.035284, 0.042552, 0.060614, 0.10568, 0.22718, 0.56618, 1.4831", \
                        "0.035768, 0.043082, 0.060925, 0.10575, 0.22718, 0.56620, 1.4833", \
                        "0.039159, 0.045845, 0.062762, 0.10672, 0.22743, 0.56621, 1.4830", \
                        "0.065112, 0.068875, 0.080223, 0.11572, 0.22993, 0.56647, 1.4831", \
                        "0.13506, 0.13749, 0.14619, 0.17655, 0.26625, 0.57114, 1.4829", \
                        "0.28162, 0.29237, 0.30440, 0.32819, 0.42554, 0.68005, 1.4928");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010067, 0.011204, 0.014171, 0.021916, 0.042355, 0.096690, 0.24024", \
                        "0.010063, 0.011196, 0.014157, 0.021900, 0.042346, 0.096687, 0.24025", \
                        "0.010034, 0.011155, 0.014100, 0.021840, 0.042306, 0.096670, 0.24025", \
                        "0.0099698, 0.011075, 0.013997, 0.021723, 0.042216, 0.096625, 0.24025", \
                        "0.0099401, 0.011028, 0.013922, 0.021609, 0.042092, 0.096543, 0.24026", \
                        "0.010021, 0.011088, 0.013943, 0.021578, 0.041992, 0.096438, 0.24030", \
                        "0.010423, 0.011453, 0.014246, 0.021783, 0.042070, 0.096402, 0.24043");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0052080, -0.0062117, -0.0089827, -0.016538, -0.036858, -0.091195, -0.23634", \
                        "-0.0052416, -0.0062444, -0.0090070, -0.016551, -0.036862, -0.091197, -0.23634", \
                        "-0.0053181, -0.0063217, -0.0090703, -0.016587, -0.036877, -0.091201, -0.23633", \
                        "-0.0053800, -0.0064033, -0.0091605, -0.016653, -0.036909, -0.091212, -0.23634", \
                        "-0.0053068, -0.0063732, -0.0091919, -0.016715, -0.036955, -0.091232, -0.23634", \
                        "-0.0049525, -0.0060753, -0.0090014, -0.016656, -0.036962, -0.091245, -0.23635", \
                        "-0.0040584, -0.0052635, -0.0083415, -0.016220, -0.036756, -0.091169, -0.23632");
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
                    values ("0.10417, 0.11999, 0.16033, 0.26471, 0.53984, 1.2721, 3.2263", \
                        "0.10782, 0.12358, 0.16384, 0.26825, 0.54343, 1.2758, 3.2300", \
                        "0.11828, 0.13386, 0.17394, 0.27830, 0.55375, 1.2863, 3.2407", \
                        "0.14703, 0.16247, 0.20225, 0.30650, 0.58223, 1.3153, 3.2700", \
                        "0.21573, 0.23399, 0.27508, 0.37896, 0.65448, 1.3880, 3.3433", \
                        "0.33027, 0.36078, 0.42639, 0.55234, 0.82753, 1.5607, 3.5164", \
                        "0.50640, 0.55664, 0.66581, 0.87380, 1.2291, 1.9621, 3.9171");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.089937, 0.099353, 0.11988, 0.16351, 0.26288, 0.51606, 1.1901", \
                        "0.091556, 0.10101, 0.12162, 0.16532, 0.26471, 0.51793, 1.1919", \
                        "0.10102, 0.11066, 0.13147, 0.17538, 0.27487, 0.52811, 1.2022", \
                        "0.13096, 0.14090, 0.16237, 0.20693, 0.30674, 0.56003, 1.2341", \
                        "0.18995, 0.20403, 0.23169, 0.28069, 0.38214, 0.63557, 1.3096", \
                        "0.26545, 0.29096, 0.33852, 0.41691, 0.54547, 0.80212, 1.4756", \
                        "0.31892, 0.36950, 0.46158, 0.60227, 0.81471, 1.1639, 1.8442");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055404, 0.075334, 0.12931, 0.27517, 0.66627, 1.7111, 4.5011", \
                        "0.055383, 0.075346, 0.12944, 0.27507, 0.66627, 1.7111, 4.5012", \
                        "0.055604, 0.075397, 0.12932, 0.27520, 0.66631, 1.7111, 4.5012", \
                        "0.056014, 0.075644, 0.12947, 0.27528, 0.66626, 1.7111, 4.5010", \
                        "0.071154, 0.087784, 0.13520, 0.27561, 0.66630, 1.7111, 4.5012", \
                        "0.11787, 0.14197, 0.19364, 0.30803, 0.66761, 1.7112, 4.5012", \
                        "0.19986, 0.23901, 0.32096, 0.46977, 0.76121, 1.7130, 4.5013");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034994, 0.042502, 0.060524, 0.10569, 0.22700, 0.56600, 1.4829", \
                        "0.035284, 0.042492, 0.060579, 0.10565, 0.22718, 0.56618, 1.4830", \
                        "0.035679, 0.043023, 0.060925, 0.10575, 0.22704, 0.56581, 1.4833", \
                        "0.039146, 0.045845, 0.062762, 0.10672, 0.22743, 0.56621, 1.4828", \
                        "0.065112, 0.068875, 0.080218, 0.11572, 0.22993, 0.56647, 1.4831", \
                        "0.13506, 0.13749, 0.14618, 0.17655, 0.26625, 0.57104, 1.4829", \
                        "0.28162, 0.29237, 0.30440, 0.32819, 0.42554, 0.68005, 1.4927");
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
                    values ("0.10415, 0.11990, 0.16031, 0.26462, 0.53981, 1.2721, 3.2263", \
                        "0.10777, 0.12355, 0.16384, 0.26820, 0.54338, 1.2757, 3.2300", \
                        "0.11826, 0.13385, 0.17393, 0.27828, 0.55373, 1.2863, 3.2407", \
                        "0.14703, 0.16246, 0.20226, 0.30649, 0.58222, 1.3153, 3.2700", \
                        "0.21572, 0.23399, 0.27507, 0.37896, 0.65446, 1.3880, 3.3433", \
                        "0.33026, 0.36079, 0.42639, 0.55234, 0.82754, 1.5607, 3.5164", \
                        "0.50639, 0.55664, 0.66581, 0.87379, 1.2291, 1.9621, 3.9171");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.090006, 0.099434, 0.11994, 0.16356, 0.26292, 0.51608, 1.1901", \
                        "0.091634, 0.10108, 0.12167, 0.16536, 0.26473, 0.51792, 1.1920", \
                        "0.10107, 0.11066, 0.13151, 0.17540, 0.27488, 0.52815, 1.2022", \
                        "0.13095, 0.14090, 0.16238, 0.20693, 0.30673, 0.56003, 1.2341", \
                        "0.18996, 0.20406, 0.23167, 0.28069, 0.38212, 0.63555, 1.3096", \
                        "0.26546, 0.29097, 0.33854, 0.41691, 0.54545, 0.80210, 1.4756", \
                        "0.31891, 0.36952, 0.46160, 0.60226, 0.81472, 1.1638, 1.8442");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055453, 0.075326, 0.12935, 0.27525, 0.66625, 1.7110, 4.5011", \
                        "0.055464, 0.075348, 0.12954, 0.27514, 0.66631, 1.7110, 4.5011", \
                        "0.055613, 0.075401, 0.12928, 0.27523, 0.66630, 1.7111, 4.5012", \
                        "0.056003, 0.075612, 0.12942, 0.27529, 0.66627, 1.7111, 4.5010", \
                        "0.071143, 0.087655, 0.13521, 0.27558, 0.66626, 1.7111, 4.5012", \
                        "0.11788, 0.14198, 0.19364, 0.30808, 0.66762, 1.7112, 4.5012", \
                        "0.19985, 0.23902, 0.32095, 0.46975, 0.76123, 1.7130, 4.5013");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035106, 0.042418, 0.060568, 0.10567, 0.22700, 0.56588, 1.4831", \
                        "0.035226, 0.042552, 0.060614, 0.10568, 0.22711, 0.56585, 1.4831", \
                        "0.035768, 0.043082, 0.060917, 0.10570, 0.22718, 0.56620, 1.4832", \
                        "0.039159, 0.045775, 0.062722, 0.10670, 0.22743, 0.56615, 1.4830", \
                        "0.065110, 0.068875, 0.080223, 0.11568, 0.22991, 0.56647, 1.4831", \
                        "0.13504, 0.13745, 0.14619, 0.17651, 0.26623, 0.57114, 1.4828", \
                        "0.28162, 0.29237, 0.30440, 0.32817, 0.42552, 0.68001, 1.4928");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097009, 0.11277, 0.15305, 0.25737, 0.53242, 1.2647, 3.2189", \
                        "0.10118, 0.11688, 0.15708, 0.26138, 0.53661, 1.2689, 3.2232", \
                        "0.11245, 0.12798, 0.16795, 0.27233, 0.54787, 1.2805, 3.2349", \
                        "0.14251, 0.15786, 0.19759, 0.30183, 0.57773, 1.3109, 3.2657", \
                        "0.21182, 0.23044, 0.27177, 0.37560, 0.65125, 1.3850, 3.3404", \
                        "0.32611, 0.35686, 0.42319, 0.54992, 0.82515, 1.5585, 3.5143", \
                        "0.50186, 0.55247, 0.66232, 0.87121, 1.2272, 1.9604, 3.9155");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.099658, 0.10920, 0.12998, 0.17403, 0.27381, 0.52714, 1.2012", \
                        "0.10055, 0.11014, 0.13098, 0.17508, 0.27489, 0.52824, 1.2023", \
                        "0.10838, 0.11803, 0.13906, 0.18335, 0.28327, 0.53667, 1.2107", \
                        "0.13624, 0.14629, 0.16786, 0.21270, 0.31287, 0.56623, 1.2404", \
                        "0.19510, 0.20910, 0.23622, 0.28508, 0.38685, 0.64043, 1.3145", \
                        "0.27064, 0.29610, 0.34327, 0.42144, 0.54961, 0.80629, 1.4798", \
                        "0.32333, 0.37376, 0.46615, 0.60742, 0.81961, 1.1681, 1.8483");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054749, 0.074689, 0.12905, 0.27501, 0.66604, 1.7110, 4.5010", \
                        "0.054864, 0.074747, 0.12906, 0.27500, 0.66615, 1.7109, 4.5009", \
                        "0.054805, 0.074805, 0.12899, 0.27502, 0.66606, 1.7109, 4.5010", \
                        "0.055552, 0.075194, 0.12899, 0.27501, 0.66612, 1.7109, 4.5010", \
                        "0.072171, 0.088598, 0.13529, 0.27535, 0.66616, 1.7109, 4.5009", \
                        "0.11897, 0.14305, 0.19517, 0.30868, 0.66755, 1.7110, 4.5010", \
                        "0.20121, 0.24059, 0.32261, 0.47117, 0.76215, 1.7130, 4.5011");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035644, 0.043049, 0.061196, 0.10648, 0.22784, 0.56642, 1.4833", \
                        "0.035751, 0.043219, 0.061268, 0.10647, 0.22783, 0.56646, 1.4832", \
                        "0.036221, 0.043618, 0.061532, 0.10660, 0.22787, 0.56648, 1.4831", \
                        "0.039037, 0.045914, 0.063135, 0.10739, 0.22806, 0.56623, 1.4830", \
                        "0.063515, 0.067725, 0.079338, 0.11573, 0.23034, 0.56676, 1.4836", \
                        "0.13406, 0.13678, 0.14519, 0.17616, 0.26618, 0.57119, 1.4837", \
                        "0.28252, 0.29320, 0.30511, 0.32867, 0.42528, 0.67917, 1.4934");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0081727, 0.0093180, 0.012292, 0.020036, 0.040471, 0.094806, 0.23836", \
                        "0.0081622, 0.0093007, 0.012269, 0.020014, 0.040460, 0.094802, 0.23837", \
                        "0.0081171, 0.0092410, 0.012192, 0.019942, 0.040415, 0.094785, 0.23837", \
                        "0.0080435, 0.0091508, 0.012077, 0.019812, 0.040318, 0.094737, 0.23838", \
                        "0.0080104, 0.0090992, 0.011994, 0.019687, 0.040178, 0.094646, 0.23838", \
                        "0.0080880, 0.0091560, 0.012013, 0.019646, 0.040070, 0.094527, 0.23840", \
                        "0.0084898, 0.0095183, 0.012311, 0.019850, 0.040139, 0.094481, 0.23852");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0033248, -0.0043292, -0.0070936, -0.014640, -0.034953, -0.089289, -0.23443", \
                        "-0.0033505, -0.0043550, -0.0071150, -0.014653, -0.034959, -0.089291, -0.23443", \
                        "-0.0034154, -0.0044225, -0.0071734, -0.014689, -0.034976, -0.089298, -0.23443", \
                        "-0.0034701, -0.0044971, -0.0072590, -0.014754, -0.035010, -0.089313, -0.23444", \
                        "-0.0033851, -0.0044544, -0.0072784, -0.014809, -0.035054, -0.089334, -0.23445", \
                        "-0.0030207, -0.0041461, -0.0070747, -0.014737, -0.035053, -0.089344, -0.23445", \
                        "-0.0021220, -0.0033278, -0.0064069, -0.014290, -0.034834, -0.089260, -0.23442");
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
                    values ("0.096992, 0.11275, 0.15305, 0.25731, 0.53241, 1.2647, 3.2188", \
                        "0.10116, 0.11686, 0.15707, 0.26138, 0.53659, 1.2689, 3.2232", \
                        "0.11243, 0.12796, 0.16794, 0.27231, 0.54785, 1.2805, 3.2349", \
                        "0.14250, 0.15784, 0.19757, 0.30181, 0.57772, 1.3109, 3.2657", \
                        "0.21181, 0.23043, 0.27176, 0.37553, 0.65125, 1.3850, 3.3404", \
                        "0.32611, 0.35685, 0.42319, 0.54991, 0.82514, 1.5585, 3.5143", \
                        "0.50186, 0.55246, 0.66232, 0.87121, 1.2272, 1.9604, 3.9155");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.099658, 0.10920, 0.12998, 0.17403, 0.27381, 0.52714, 1.2012", \
                        "0.10052, 0.11014, 0.13097, 0.17508, 0.27489, 0.52824, 1.2023", \
                        "0.10833, 0.11801, 0.13905, 0.18335, 0.28327, 0.53667, 1.2107", \
                        "0.13624, 0.14627, 0.16785, 0.21270, 0.31287, 0.56623, 1.2404", \
                        "0.19510, 0.20910, 0.23622, 0.28508, 0.38685, 0.64043, 1.3145", \
                        "0.27064, 0.29610, 0.34326, 0.42144, 0.54961, 0.80629, 1.4798", \
                        "0.32333, 0.37375, 0.46613, 0.60742, 0.81961, 1.1681, 1.8483");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054749, 0.074673, 0.12876, 0.27501, 0.66601, 1.7110, 4.5009", \
                        "0.054862, 0.074747, 0.12892, 0.27498, 0.66615, 1.7109, 4.5009", \
                        "0.054763, 0.074805, 0.12894, 0.27502, 0.66602, 1.7109, 4.5010", \
                        "0.055540, 0.075165, 0.12893, 0.27501, 0.66611, 1.7109, 4.5010", \
                        "0.072167, 0.088551, 0.13529, 0.27535, 0.66616, 1.7109, 4.5008", \
                        "0.11895, 0.14301, 0.19517, 0.30868, 0.66755, 1.7110, 4.5010", \
                        "0.20121, 0.24058, 0.32261, 0.47112, 0.76215, 1.7130, 4.5011");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035644, 0.043049, 0.061196, 0.10648, 0.22784, 0.56634, 1.4832", \
                        "0.035751, 0.043219, 0.061268, 0.10647, 0.22783, 0.56645, 1.4832", \
                        "0.036201, 0.043618, 0.061532, 0.10660, 0.22787, 0.56648, 1.4831", \
                        "0.039037, 0.045895, 0.063135, 0.10739, 0.22806, 0.56617, 1.4830", \
                        "0.063515, 0.067725, 0.079321, 0.11573, 0.23034, 0.56672, 1.4836", \
                        "0.13406, 0.13678, 0.14517, 0.17616, 0.26618, 0.57119, 1.4837", \
                        "0.28251, 0.29318, 0.30511, 0.32867, 0.42528, 0.67917, 1.4934");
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
                    values ("0.097009, 0.11277, 0.15305, 0.25737, 0.53242, 1.2647, 3.2189", \
                        "0.10118, 0.11688, 0.15708, 0.26137, 0.53661, 1.2689, 3.2232", \
                        "0.11245, 0.12798, 0.16795, 0.27233, 0.54787, 1.2805, 3.2349", \
                        "0.14251, 0.15786, 0.19759, 0.30183, 0.57773, 1.3109, 3.2657", \
                        "0.21182, 0.23044, 0.27177, 0.37560, 0.65123, 1.3850, 3.3403", \
                        "0.32611, 0.35686, 0.42319, 0.54992, 0.82515, 1.5585, 3.5143", \
                        "0.50185, 0.55247, 0.66232, 0.87121, 1.2272, 1.9604, 3.9155");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.099632, 0.10918, 0.12997, 0.17402, 0.27378, 0.52712, 1.2011", \
                        "0.10055, 0.11013, 0.13098, 0.17507, 0.27488, 0.52822, 1.2022", \
                        "0.10838, 0.11803, 0.13906, 0.18335, 0.28327, 0.53666, 1.2107", \
                        "0.13624, 0.14629, 0.16786, 0.21270, 0.31286, 0.56623, 1.2404", \
                        "0.19497, 0.20910, 0.23622, 0.28508, 0.38683, 0.64042, 1.3144", \
                        "0.27064, 0.29609, 0.34327, 0.42144, 0.54961, 0.80629, 1.4798", \
                        "0.32332, 0.37376, 0.46615, 0.60741, 0.81961, 1.1681, 1.8483");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054749, 0.074689, 0.12905, 0.27488, 0.66604, 1.7109, 4.5010", \
                        "0.054864, 0.074730, 0.12906, 0.27500, 0.66615, 1.7109, 4.5009", \
                        "0.054805, 0.074761, 0.12899, 0.27502, 0.66606, 1.7109, 4.5010", \
                        "0.055552, 0.075194, 0.12899, 0.27499, 0.66612, 1.7109, 4.5010", \
                        "0.072171, 0.088598, 0.13527, 0.27533, 0.66616, 1.7109, 4.5009", \
                        "0.11897, 0.14305, 0.19517, 0.30857, 0.66754, 1.7110, 4.5010", \
                        "0.20118, 0.24059, 0.32259, 0.47117, 0.76215, 1.7130, 4.5010");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035619, 0.043001, 0.061196, 0.10646, 0.22780, 0.56642, 1.4833", \
                        "0.035678, 0.043154, 0.061244, 0.10647, 0.22777, 0.56646, 1.4832", \
                        "0.036221, 0.043584, 0.061524, 0.10659, 0.22784, 0.56646, 1.4830", \
                        "0.038984, 0.045914, 0.063131, 0.10737, 0.22803, 0.56623, 1.4830", \
                        "0.063373, 0.067716, 0.079338, 0.11573, 0.23033, 0.56676, 1.4836", \
                        "0.13402, 0.13677, 0.14519, 0.17615, 0.26615, 0.57117, 1.4837", \
                        "0.28252, 0.29320, 0.30511, 0.32866, 0.42526, 0.67917, 1.4933");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21018, 0.22586, 0.26598, 0.37033, 0.64614, 1.3793, 3.3341", \
                        "0.21490, 0.23059, 0.27071, 0.37506, 0.65083, 1.3841, 3.3389", \
                        "0.22745, 0.24314, 0.28328, 0.38758, 0.66341, 1.3967, 3.3516", \
                        "0.25917, 0.27488, 0.31505, 0.41941, 0.69507, 1.4284, 3.3833", \
                        "0.33499, 0.35071, 0.39088, 0.49519, 0.77076, 1.5039, 3.4589", \
                        "0.47566, 0.49148, 0.53182, 0.63628, 0.91177, 1.6447, 3.5996", \
                        "0.69250, 0.70852, 0.74916, 0.85408, 1.1298, 1.8626, 3.8174");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13756, 0.14691, 0.16729, 0.21073, 0.30991, 0.56298, 1.2371", \
                        "0.14243, 0.15170, 0.17211, 0.21556, 0.31478, 0.56811, 1.2423", \
                        "0.15493, 0.16423, 0.18463, 0.22811, 0.32748, 0.58090, 1.2549", \
                        "0.18612, 0.19547, 0.21590, 0.25942, 0.35866, 0.61181, 1.2859", \
                        "0.25974, 0.26918, 0.28981, 0.33353, 0.43288, 0.68609, 1.3602", \
                        "0.39180, 0.40331, 0.42734, 0.47533, 0.57789, 0.83129, 1.5053", \
                        "0.59647, 0.61189, 0.64267, 0.69972, 0.81019, 1.0672, 1.7419");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056934, 0.076530, 0.13021, 0.27548, 0.66619, 1.7110, 4.5012", \
                        "0.056883, 0.076433, 0.13016, 0.27541, 0.66628, 1.7111, 4.5011", \
                        "0.056899, 0.076375, 0.13022, 0.27550, 0.66631, 1.7110, 4.5011", \
                        "0.056864, 0.076370, 0.13021, 0.27537, 0.66634, 1.7110, 4.5011", \
                        "0.057771, 0.076953, 0.13026, 0.27547, 0.66635, 1.7111, 4.5010", \
                        "0.063468, 0.081581, 0.13286, 0.27682, 0.66692, 1.7110, 4.5011", \
                        "0.077954, 0.094186, 0.14056, 0.27929, 0.66812, 1.7121, 4.5013");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035902, 0.043221, 0.061300, 0.10647, 0.22777, 0.56649, 1.4833", \
                        "0.035939, 0.043218, 0.061314, 0.10644, 0.22784, 0.56609, 1.4835", \
                        "0.035811, 0.043283, 0.061309, 0.10646, 0.22766, 0.56647, 1.4832", \
                        "0.035920, 0.043265, 0.061346, 0.10650, 0.22766, 0.56651, 1.4832", \
                        "0.035835, 0.043240, 0.061395, 0.10646, 0.22769, 0.56621, 1.4835", \
                        "0.046702, 0.053679, 0.071076, 0.11402, 0.23149, 0.56647, 1.4834", \
                        "0.065440, 0.073701, 0.091680, 0.13300, 0.24445, 0.57232, 1.4847");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018500, 0.019610, 0.022539, 0.030270, 0.050767, 0.10517, 0.24868", \
                        "0.018380, 0.019491, 0.022421, 0.030152, 0.050648, 0.10506, 0.24857", \
                        "0.018238, 0.019350, 0.022281, 0.030011, 0.050506, 0.10492, 0.24845", \
                        "0.018124, 0.019237, 0.022168, 0.029906, 0.050394, 0.10481, 0.24836", \
                        "0.018093, 0.019206, 0.022143, 0.029871, 0.050352, 0.10476, 0.24837", \
                        "0.018212, 0.019323, 0.022255, 0.029981, 0.050453, 0.10486, 0.24860", \
                        "0.018689, 0.019796, 0.022724, 0.030454, 0.050924, 0.10535, 0.24939");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0067024, 0.0056726, 0.0028691, -0.0047205, -0.025062, -0.079415, -0.22456", \
                        "0.0065767, 0.0055503, 0.0027489, -0.0048379, -0.025180, -0.079534, -0.22468", \
                        "0.0064371, 0.0054112, 0.0026132, -0.0049689, -0.025308, -0.079659, -0.22480", \
                        "0.0063204, 0.0052926, 0.0024978, -0.0050688, -0.025400, -0.079747, -0.22489", \
                        "0.0062670, 0.0052338, 0.0024426, -0.0051091, -0.025422, -0.079754, -0.22489", \
                        "0.0063924, 0.0053493, 0.0025481, -0.0050003, -0.025292, -0.079616, -0.22474", \
                        "0.0069478, 0.0058883, 0.0030624, -0.0045008, -0.024791, -0.079107, -0.22423");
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
                    values ("0.21018, 0.22586, 0.26598, 0.37033, 0.64614, 1.3793, 3.3341", \
                        "0.21490, 0.23059, 0.27071, 0.37506, 0.65083, 1.3841, 3.3389", \
                        "0.22745, 0.24314, 0.28328, 0.38758, 0.66341, 1.3967, 3.3516", \
                        "0.25917, 0.27488, 0.31505, 0.41941, 0.69507, 1.4284, 3.3833", \
                        "0.33499, 0.35071, 0.39088, 0.49519, 0.77076, 1.5039, 3.4589", \
                        "0.47566, 0.49148, 0.53182, 0.63628, 0.91177, 1.6447, 3.5996", \
                        "0.69250, 0.70852, 0.74916, 0.85408, 1.1298, 1.8626, 3.8174");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13475, 0.14433, 0.16528, 0.20950, 0.30938, 0.56277, 1.2368", \
                        "0.14009, 0.14970, 0.17065, 0.21488, 0.31478, 0.56811, 1.2423", \
                        "0.15281, 0.16242, 0.18335, 0.22759, 0.32748, 0.58090, 1.2549", \
                        "0.18351, 0.19308, 0.21398, 0.25825, 0.35819, 0.61165, 1.2857", \
                        "0.24395, 0.25353, 0.27452, 0.31887, 0.41891, 0.67239, 1.3466", \
                        "0.31744, 0.32708, 0.34806, 0.39236, 0.49215, 0.74527, 1.4196", \
                        "0.40057, 0.41028, 0.43151, 0.47621, 0.57637, 0.82944, 1.5027");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056934, 0.076530, 0.13021, 0.27548, 0.66619, 1.7110, 4.5012", \
                        "0.056883, 0.076433, 0.13016, 0.27541, 0.66628, 1.7111, 4.5011", \
                        "0.056899, 0.076375, 0.13022, 0.27550, 0.66631, 1.7110, 4.5011", \
                        "0.056864, 0.076370, 0.13021, 0.27537, 0.66634, 1.7110, 4.5011", \
                        "0.056934, 0.076388, 0.13018, 0.27547, 0.66635, 1.7111, 4.5010", \
                        "0.057674, 0.077139, 0.13057, 0.27558, 0.66631, 1.7110, 4.5011", \
                        "0.059297, 0.078504, 0.13154, 0.27649, 0.66665, 1.7111, 4.5013");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035902, 0.043221, 0.061300, 0.10647, 0.22777, 0.56649, 1.4833", \
                        "0.035939, 0.043218, 0.061314, 0.10644, 0.22784, 0.56607, 1.4835", \
                        "0.035811, 0.043283, 0.061309, 0.10646, 0.22766, 0.56647, 1.4831", \
                        "0.035920, 0.043265, 0.061346, 0.10650, 0.22766, 0.56651, 1.4832", \
                        "0.035792, 0.043240, 0.061395, 0.10646, 0.22769, 0.56621, 1.4835", \
                        "0.036066, 0.043408, 0.061457, 0.10638, 0.22728, 0.56580, 1.4834", \
                        "0.036945, 0.044194, 0.062227, 0.10704, 0.22776, 0.56548, 1.4825");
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
                    values ("0.10036, 0.11586, 0.15549, 0.25861, 0.53270, 1.2644, 3.2183", \
                        "0.10574, 0.12118, 0.16089, 0.26415, 0.53823, 1.2699, 3.2238", \
                        "0.11802, 0.13346, 0.17314, 0.27659, 0.55085, 1.2825, 3.2364", \
                        "0.14538, 0.16075, 0.20043, 0.30422, 0.57883, 1.3107, 3.2647", \
                        "0.19103, 0.20674, 0.24681, 0.35075, 0.62566, 1.3579, 3.3119", \
                        "0.25441, 0.27093, 0.31152, 0.41595, 0.69144, 1.4238, 3.3781", \
                        "0.33006, 0.34909, 0.39232, 0.49725, 0.77275, 1.5059, 3.4602");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13756, 0.14691, 0.16729, 0.21073, 0.30991, 0.56298, 1.2371", \
                        "0.14243, 0.15170, 0.17211, 0.21556, 0.31478, 0.56789, 1.2419", \
                        "0.15493, 0.16423, 0.18463, 0.22811, 0.32732, 0.58040, 1.2545", \
                        "0.18612, 0.19547, 0.21590, 0.25942, 0.35866, 0.61181, 1.2859", \
                        "0.25974, 0.26918, 0.28981, 0.33353, 0.43288, 0.68609, 1.3602", \
                        "0.39180, 0.40331, 0.42734, 0.47533, 0.57789, 0.83129, 1.5053", \
                        "0.59647, 0.61189, 0.64267, 0.69972, 0.81019, 1.0672, 1.7419");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054784, 0.074787, 0.12907, 0.27503, 0.66616, 1.7109, 4.5010", \
                        "0.054924, 0.074761, 0.12912, 0.27490, 0.66616, 1.7109, 4.5008", \
                        "0.054894, 0.074754, 0.12910, 0.27499, 0.66616, 1.7110, 4.5010", \
                        "0.055173, 0.075048, 0.12906, 0.27482, 0.66618, 1.7109, 4.5010", \
                        "0.057771, 0.076953, 0.13026, 0.27535, 0.66606, 1.7108, 4.5010", \
                        "0.063468, 0.081581, 0.13286, 0.27682, 0.66692, 1.7109, 4.5011", \
                        "0.077954, 0.094186, 0.14056, 0.27929, 0.66812, 1.7121, 4.5011");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034764, 0.042195, 0.060294, 0.10537, 0.22703, 0.56588, 1.4831", \
                        "0.034886, 0.042141, 0.060297, 0.10539, 0.22691, 0.56609, 1.4830", \
                        "0.034808, 0.042201, 0.060254, 0.10534, 0.22703, 0.56575, 1.4832", \
                        "0.034872, 0.042263, 0.060283, 0.10535, 0.22701, 0.56598, 1.4832", \
                        "0.035835, 0.043008, 0.060791, 0.10555, 0.22689, 0.56609, 1.4830", \
                        "0.046702, 0.053679, 0.071076, 0.11402, 0.23149, 0.56647, 1.4833", \
                        "0.065440, 0.073701, 0.091680, 0.13300, 0.24445, 0.57232, 1.4847");
                }
            }
        }
    }
}
