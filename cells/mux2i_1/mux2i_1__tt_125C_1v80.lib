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
            capacitance : 0.0068515;
            rise_capacitance : 0.0068511;
            fall_capacitance : 0.0068518;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0065514;
            rise_capacitance : 0.0065511;
            fall_capacitance : 0.0065517;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0050517;
            rise_capacitance : 0.0050516;
            fall_capacitance : 0.0050517;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.093355;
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
                    values ("0.062639, 0.072419, 0.097209, 0.16108, 0.32862, 0.77358, 1.9607", \
                        "0.065931, 0.075638, 0.10034, 0.16412, 0.33178, 0.77685, 1.9641", \
                        "0.075589, 0.085126, 0.10951, 0.17318, 0.34101, 0.78638, 1.9738", \
                        "0.10026, 0.11046, 0.13478, 0.19790, 0.36562, 0.81134, 1.9990", \
                        "0.13936, 0.15573, 0.19116, 0.26099, 0.42770, 0.87312, 2.0611", \
                        "0.19745, 0.22188, 0.27615, 0.38393, 0.57720, 1.0204, 2.2075", \
                        "0.29935, 0.33358, 0.41050, 0.56883, 0.86299, 1.3682, 2.5503");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046615, 0.053215, 0.067391, 0.097190, 0.16484, 0.33749, 0.79725", \
                        "0.048528, 0.055197, 0.069490, 0.099393, 0.16707, 0.33968, 0.79947", \
                        "0.057185, 0.064181, 0.078987, 0.10933, 0.17721, 0.34984, 0.80963", \
                        "0.072916, 0.082873, 0.10208, 0.13523, 0.20404, 0.37672, 0.83640", \
                        "0.084378, 0.10024, 0.13097, 0.18258, 0.26408, 0.43725, 0.89650", \
                        "0.079863, 0.10237, 0.14945, 0.23286, 0.36403, 0.57373, 1.0319", \
                        "0.039330, 0.070201, 0.13617, 0.26216, 0.47251, 0.80344, 1.3433");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031372, 0.043381, 0.076539, 0.16690, 0.40856, 1.0543, 2.7788", \
                        "0.031351, 0.043414, 0.076529, 0.16667, 0.40858, 1.0542, 2.7789", \
                        "0.031441, 0.043527, 0.076550, 0.16689, 0.40856, 1.0543, 2.7789", \
                        "0.037348, 0.047609, 0.078057, 0.16704, 0.40857, 1.0543, 2.7788", \
                        "0.060018, 0.073945, 0.10451, 0.17844, 0.40856, 1.0543, 2.7789", \
                        "0.097071, 0.11822, 0.16464, 0.25266, 0.44346, 1.0544, 2.7789", \
                        "0.16470, 0.19281, 0.25811, 0.39038, 0.62204, 1.1290, 2.7788");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021358, 0.026708, 0.039298, 0.069836, 0.15174, 0.38018, 0.99851", \
                        "0.021721, 0.027022, 0.039496, 0.069925, 0.15179, 0.38026, 0.99817", \
                        "0.024553, 0.029296, 0.041080, 0.070728, 0.15202, 0.38028, 0.99822", \
                        "0.040614, 0.044733, 0.053037, 0.076630, 0.15359, 0.38027, 0.99844", \
                        "0.070637, 0.077978, 0.090936, 0.11332, 0.17113, 0.38187, 0.99865", \
                        "0.11523, 0.12873, 0.15440, 0.19389, 0.25960, 0.42429, 0.99917", \
                        "0.19144, 0.21133, 0.25329, 0.32537, 0.43449, 0.62758, 1.0881");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013864, 0.015322, 0.019128, 0.029003, 0.054940, 0.12381, 0.30752", \
                        "0.013859, 0.015305, 0.019091, 0.028961, 0.054908, 0.12380, 0.30752", \
                        "0.013837, 0.015251, 0.018988, 0.028829, 0.054810, 0.12375, 0.30750", \
                        "0.013902, 0.015268, 0.018927, 0.028687, 0.054653, 0.12366, 0.30745", \
                        "0.014311, 0.015619, 0.019166, 0.028764, 0.054570, 0.12354, 0.30738", \
                        "0.015770, 0.016961, 0.020313, 0.029612, 0.055011, 0.12365, 0.30737", \
                        "0.020150, 0.021112, 0.024040, 0.032734, 0.057340, 0.12500, 0.30794");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0084547, -0.0097141, -0.013196, -0.022737, -0.048442, -0.11720, -0.30090", \
                        "-0.0085312, -0.0097915, -0.013261, -0.022775, -0.048459, -0.11722, -0.30090", \
                        "-0.0085620, -0.0098534, -0.013342, -0.022838, -0.048490, -0.11723, -0.30091", \
                        "-0.0083012, -0.0096841, -0.013284, -0.022843, -0.048505, -0.11724, -0.30091", \
                        "-0.0074248, -0.0089402, -0.012778, -0.022582, -0.048389, -0.11718, -0.30089", \
                        "-0.0052741, -0.0069323, -0.011106, -0.021448, -0.047743, -0.11685, -0.30073", \
                        "-0.00035964, -0.0021467, -0.0066688, -0.017833, -0.045308, -0.11543, -0.29998");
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
                    values ("0.062639, 0.072419, 0.097209, 0.16108, 0.32862, 0.77358, 1.9607", \
                        "0.065931, 0.075638, 0.10034, 0.16412, 0.33178, 0.77685, 1.9641", \
                        "0.075589, 0.085126, 0.10951, 0.17318, 0.34101, 0.78638, 1.9738", \
                        "0.10026, 0.11046, 0.13478, 0.19790, 0.36562, 0.81134, 1.9990", \
                        "0.13936, 0.15573, 0.19116, 0.26099, 0.42770, 0.87312, 2.0611", \
                        "0.19744, 0.22188, 0.27615, 0.38393, 0.57720, 1.0204, 2.2075", \
                        "0.29934, 0.33358, 0.41049, 0.56883, 0.86299, 1.3682, 2.5503");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046597, 0.053198, 0.067376, 0.097172, 0.16483, 0.33748, 0.79724", \
                        "0.048510, 0.055187, 0.069478, 0.099382, 0.16707, 0.33966, 0.79947", \
                        "0.057185, 0.064172, 0.078979, 0.10933, 0.17721, 0.34983, 0.80963", \
                        "0.072915, 0.082873, 0.10208, 0.13523, 0.20404, 0.37672, 0.83640", \
                        "0.084376, 0.10024, 0.13096, 0.18258, 0.26408, 0.43725, 0.89650", \
                        "0.079859, 0.10237, 0.14945, 0.23286, 0.36403, 0.57373, 1.0319", \
                        "0.039325, 0.070195, 0.13616, 0.26216, 0.47251, 0.80344, 1.3433");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031365, 0.043381, 0.076537, 0.16690, 0.40851, 1.0543, 2.7788", \
                        "0.031335, 0.043414, 0.076445, 0.16667, 0.40858, 1.0541, 2.7787", \
                        "0.031441, 0.043527, 0.076525, 0.16689, 0.40856, 1.0543, 2.7789", \
                        "0.037340, 0.047599, 0.077975, 0.16704, 0.40857, 1.0543, 2.7788", \
                        "0.060012, 0.073927, 0.10450, 0.17844, 0.40856, 1.0543, 2.7789", \
                        "0.097071, 0.11822, 0.16464, 0.25266, 0.44346, 1.0544, 2.7789", \
                        "0.16468, 0.19281, 0.25811, 0.39038, 0.62204, 1.1290, 2.7788");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021355, 0.026699, 0.039287, 0.069836, 0.15174, 0.38017, 0.99851", \
                        "0.021719, 0.027022, 0.039485, 0.069925, 0.15179, 0.38025, 0.99814", \
                        "0.024553, 0.029296, 0.041080, 0.070728, 0.15202, 0.38026, 0.99821", \
                        "0.040614, 0.044733, 0.053037, 0.076630, 0.15359, 0.38027, 0.99840", \
                        "0.070636, 0.077978, 0.090934, 0.11332, 0.17113, 0.38187, 0.99865", \
                        "0.11523, 0.12873, 0.15440, 0.19389, 0.25960, 0.42429, 0.99917", \
                        "0.19144, 0.21132, 0.25329, 0.32536, 0.43449, 0.62758, 1.0881");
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
                    values ("0.062571, 0.072354, 0.097150, 0.16101, 0.32856, 0.77353, 1.9607", \
                        "0.065873, 0.075596, 0.10028, 0.16407, 0.33172, 0.77675, 1.9640", \
                        "0.075554, 0.085089, 0.10947, 0.17314, 0.34098, 0.78637, 1.9738", \
                        "0.10025, 0.11045, 0.13475, 0.19789, 0.36561, 0.81133, 1.9990", \
                        "0.13936, 0.15572, 0.19116, 0.26099, 0.42768, 0.87312, 2.0611", \
                        "0.19745, 0.22187, 0.27614, 0.38393, 0.57720, 1.0204, 2.2075", \
                        "0.29935, 0.33357, 0.41050, 0.56883, 0.86299, 1.3682, 2.5503");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046615, 0.053215, 0.067391, 0.097190, 0.16484, 0.33749, 0.79725", \
                        "0.048528, 0.055197, 0.069490, 0.099393, 0.16707, 0.33968, 0.79947", \
                        "0.057185, 0.064181, 0.078987, 0.10933, 0.17721, 0.34984, 0.80963", \
                        "0.072916, 0.082873, 0.10208, 0.13523, 0.20402, 0.37670, 0.83639", \
                        "0.084378, 0.10024, 0.13097, 0.18258, 0.26407, 0.43723, 0.89649", \
                        "0.079863, 0.10237, 0.14945, 0.23286, 0.36403, 0.57372, 1.0318", \
                        "0.039330, 0.070201, 0.13617, 0.26216, 0.47251, 0.80344, 1.3433");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031372, 0.043371, 0.076539, 0.16676, 0.40856, 1.0543, 2.7788", \
                        "0.031351, 0.043350, 0.076529, 0.16666, 0.40858, 1.0542, 2.7789", \
                        "0.031441, 0.043451, 0.076550, 0.16688, 0.40853, 1.0542, 2.7788", \
                        "0.037348, 0.047609, 0.078057, 0.16704, 0.40856, 1.0543, 2.7788", \
                        "0.060018, 0.073945, 0.10451, 0.17843, 0.40846, 1.0543, 2.7789", \
                        "0.097042, 0.11821, 0.16464, 0.25266, 0.44346, 1.0544, 2.7789", \
                        "0.16470, 0.19280, 0.25810, 0.39038, 0.62204, 1.1290, 2.7788");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021358, 0.026708, 0.039298, 0.069832, 0.15173, 0.38018, 0.99850", \
                        "0.021721, 0.027015, 0.039496, 0.069925, 0.15177, 0.38026, 0.99817", \
                        "0.024542, 0.029277, 0.041071, 0.070721, 0.15199, 0.38028, 0.99822", \
                        "0.040614, 0.044732, 0.053035, 0.076616, 0.15358, 0.38026, 0.99844", \
                        "0.070637, 0.077978, 0.090936, 0.11331, 0.17111, 0.38187, 0.99865", \
                        "0.11523, 0.12873, 0.15440, 0.19389, 0.25959, 0.42427, 0.99917", \
                        "0.19143, 0.21133, 0.25328, 0.32537, 0.43448, 0.62758, 1.0881");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056716, 0.066477, 0.091212, 0.15488, 0.32228, 0.76718, 1.9543", \
                        "0.060633, 0.070286, 0.094896, 0.15861, 0.32610, 0.77115, 1.9584", \
                        "0.071207, 0.080678, 0.10506, 0.16866, 0.33642, 0.78175, 1.9691", \
                        "0.096802, 0.10736, 0.13179, 0.19491, 0.36264, 0.80829, 1.9960", \
                        "0.13625, 0.15294, 0.18889, 0.25930, 0.42597, 0.87141, 2.0593", \
                        "0.19529, 0.21993, 0.27452, 0.38269, 0.57637, 1.0196, 2.2067", \
                        "0.29850, 0.33268, 0.40975, 0.56817, 0.86243, 1.3678, 2.5499");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054754, 0.061429, 0.075682, 0.10555, 0.17321, 0.34589, 0.80551", \
                        "0.055759, 0.062445, 0.076804, 0.10676, 0.17448, 0.34719, 0.80689", \
                        "0.062930, 0.069816, 0.084527, 0.11485, 0.18272, 0.35543, 0.81517", \
                        "0.078159, 0.087860, 0.10617, 0.13887, 0.20758, 0.38024, 0.83998", \
                        "0.088276, 0.10401, 0.13461, 0.18547, 0.26627, 0.43941, 0.89856", \
                        "0.081835, 0.10458, 0.15184, 0.23525, 0.36576, 0.57500, 1.0330", \
                        "0.040029, 0.071011, 0.13731, 0.26350, 0.47387, 0.80447, 1.3441");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030846, 0.043000, 0.076296, 0.16650, 0.40845, 1.0541, 2.7787", \
                        "0.030883, 0.043070, 0.076340, 0.16667, 0.40840, 1.0543, 2.7788", \
                        "0.031139, 0.043247, 0.076371, 0.16684, 0.40849, 1.0543, 2.7789", \
                        "0.038435, 0.048606, 0.078483, 0.16673, 0.40847, 1.0543, 2.7786", \
                        "0.061142, 0.075290, 0.10586, 0.17927, 0.40870, 1.0544, 2.7788", \
                        "0.098125, 0.11929, 0.16550, 0.25345, 0.44382, 1.0544, 2.7789", \
                        "0.16569, 0.19344, 0.25856, 0.39083, 0.62237, 1.1295, 2.7791");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022094, 0.027267, 0.039591, 0.069946, 0.15176, 0.38025, 0.99850", \
                        "0.022333, 0.027466, 0.039744, 0.070004, 0.15178, 0.38018, 0.99864", \
                        "0.024161, 0.029048, 0.040872, 0.070617, 0.15193, 0.38028, 0.99853", \
                        "0.039123, 0.043000, 0.051323, 0.075672, 0.15334, 0.38029, 0.99851", \
                        "0.070647, 0.077383, 0.090052, 0.11159, 0.17008, 0.38183, 0.99853", \
                        "0.11552, 0.12913, 0.15448, 0.19311, 0.25861, 0.42356, 0.99883", \
                        "0.19127, 0.21111, 0.25326, 0.32537, 0.43413, 0.62692, 1.0880");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010392, 0.011866, 0.015671, 0.025525, 0.051427, 0.12028, 0.30398", \
                        "0.010368, 0.011817, 0.015606, 0.025460, 0.051386, 0.12027, 0.30397", \
                        "0.010314, 0.011727, 0.015466, 0.025310, 0.051281, 0.12021, 0.30395", \
                        "0.010357, 0.011723, 0.015387, 0.025153, 0.051120, 0.12012, 0.30391", \
                        "0.010757, 0.012065, 0.015615, 0.025215, 0.051026, 0.12000, 0.30384", \
                        "0.012225, 0.013415, 0.016763, 0.026060, 0.051460, 0.12010, 0.30382", \
                        "0.016616, 0.017574, 0.020498, 0.029190, 0.053792, 0.12145, 0.30439");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0049401, -0.0062024, -0.0096832, -0.019212, -0.044908, -0.11367, -0.29735", \
                        "-0.0049964, -0.0062633, -0.0097359, -0.019245, -0.044923, -0.11368, -0.29736", \
                        "-0.0050210, -0.0063192, -0.0098110, -0.019304, -0.044953, -0.11369, -0.29737", \
                        "-0.0047453, -0.0061299, -0.0097373, -0.019302, -0.044965, -0.11370, -0.29737", \
                        "-0.0038634, -0.0053776, -0.0092162, -0.019027, -0.044840, -0.11364, -0.29735", \
                        "-0.0017204, -0.0033762, -0.0075450, -0.017890, -0.044189, -0.11330, -0.29719", \
                        "0.0031922, 0.0014028, -0.0031182, -0.014280, -0.041755, -0.11188, -0.29644");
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
                    values ("0.056716, 0.066477, 0.091212, 0.15488, 0.32228, 0.76718, 1.9543", \
                        "0.060615, 0.070286, 0.094896, 0.15861, 0.32608, 0.77115, 1.9584", \
                        "0.071207, 0.080678, 0.10506, 0.16866, 0.33642, 0.78174, 1.9691", \
                        "0.096802, 0.10736, 0.13179, 0.19490, 0.36264, 0.80829, 1.9960", \
                        "0.13625, 0.15294, 0.18889, 0.25930, 0.42597, 0.87138, 2.0593", \
                        "0.19529, 0.21993, 0.27452, 0.38269, 0.57637, 1.0196, 2.2067", \
                        "0.29849, 0.33268, 0.40975, 0.56817, 0.86243, 1.3678, 2.5499");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054752, 0.061429, 0.075682, 0.10555, 0.17321, 0.34589, 0.80551", \
                        "0.055755, 0.062445, 0.076804, 0.10676, 0.17448, 0.34719, 0.80689", \
                        "0.062927, 0.069812, 0.084527, 0.11485, 0.18272, 0.35538, 0.81517", \
                        "0.078150, 0.087860, 0.10617, 0.13887, 0.20758, 0.38024, 0.83998", \
                        "0.088276, 0.10401, 0.13461, 0.18547, 0.26627, 0.43941, 0.89856", \
                        "0.081835, 0.10458, 0.15184, 0.23525, 0.36576, 0.57500, 1.0330", \
                        "0.040028, 0.071010, 0.13731, 0.26350, 0.47387, 0.80447, 1.3441");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030844, 0.043000, 0.076295, 0.16650, 0.40845, 1.0541, 2.7787", \
                        "0.030878, 0.043070, 0.076339, 0.16667, 0.40832, 1.0543, 2.7788", \
                        "0.031129, 0.043243, 0.076271, 0.16678, 0.40843, 1.0543, 2.7789", \
                        "0.038435, 0.048606, 0.078483, 0.16668, 0.40847, 1.0543, 2.7786", \
                        "0.061137, 0.075290, 0.10585, 0.17927, 0.40870, 1.0543, 2.7788", \
                        "0.098125, 0.11929, 0.16548, 0.25337, 0.44374, 1.0544, 2.7789", \
                        "0.16567, 0.19342, 0.25856, 0.39083, 0.62237, 1.1295, 2.7791");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022094, 0.027267, 0.039591, 0.069946, 0.15176, 0.38025, 0.99850", \
                        "0.022333, 0.027466, 0.039742, 0.069990, 0.15178, 0.38018, 0.99863", \
                        "0.024161, 0.029028, 0.040872, 0.070617, 0.15193, 0.38028, 0.99810", \
                        "0.039123, 0.043000, 0.051323, 0.075672, 0.15334, 0.38029, 0.99851", \
                        "0.070647, 0.077383, 0.090052, 0.11159, 0.17008, 0.38183, 0.99853", \
                        "0.11552, 0.12913, 0.15448, 0.19311, 0.25861, 0.42351, 0.99883", \
                        "0.19127, 0.21111, 0.25326, 0.32536, 0.43413, 0.62692, 1.0880");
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
                    values ("0.056711, 0.066473, 0.091208, 0.15488, 0.32228, 0.76718, 1.9543", \
                        "0.060633, 0.070284, 0.094893, 0.15860, 0.32610, 0.77115, 1.9584", \
                        "0.071196, 0.080675, 0.10505, 0.16866, 0.33642, 0.78175, 1.9691", \
                        "0.096794, 0.10736, 0.13178, 0.19491, 0.36263, 0.80829, 1.9960", \
                        "0.13625, 0.15294, 0.18889, 0.25930, 0.42597, 0.87141, 2.0593", \
                        "0.19529, 0.21993, 0.27452, 0.38269, 0.57636, 1.0196, 2.2067", \
                        "0.29850, 0.33268, 0.40975, 0.56817, 0.86243, 1.3678, 2.5499");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054754, 0.061420, 0.075681, 0.10554, 0.17319, 0.34587, 0.80549", \
                        "0.055759, 0.062444, 0.076801, 0.10675, 0.17447, 0.34717, 0.80688", \
                        "0.062930, 0.069816, 0.084524, 0.11484, 0.18269, 0.35543, 0.81512", \
                        "0.078159, 0.087859, 0.10617, 0.13887, 0.20757, 0.38022, 0.83997", \
                        "0.088276, 0.10401, 0.13461, 0.18547, 0.26625, 0.43939, 0.89855", \
                        "0.081835, 0.10458, 0.15184, 0.23525, 0.36576, 0.57499, 1.0330", \
                        "0.040029, 0.071011, 0.13731, 0.26350, 0.47386, 0.80447, 1.3441");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030846, 0.043000, 0.076296, 0.16650, 0.40845, 1.0541, 2.7787", \
                        "0.030883, 0.043070, 0.076340, 0.16667, 0.40840, 1.0543, 2.7788", \
                        "0.031139, 0.043247, 0.076371, 0.16684, 0.40849, 1.0542, 2.7789", \
                        "0.038396, 0.048603, 0.078449, 0.16673, 0.40847, 1.0543, 2.7786", \
                        "0.061142, 0.075289, 0.10586, 0.17926, 0.40870, 1.0544, 2.7788", \
                        "0.098125, 0.11929, 0.16550, 0.25345, 0.44382, 1.0544, 2.7789", \
                        "0.16569, 0.19344, 0.25854, 0.39083, 0.62237, 1.1295, 2.7791");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022091, 0.027266, 0.039586, 0.069934, 0.15175, 0.38025, 0.99818", \
                        "0.022318, 0.027455, 0.039744, 0.070004, 0.15177, 0.38017, 0.99864", \
                        "0.024158, 0.029048, 0.040856, 0.070610, 0.15192, 0.38022, 0.99853", \
                        "0.039107, 0.043000, 0.051321, 0.075662, 0.15333, 0.38029, 0.99851", \
                        "0.070647, 0.077383, 0.090051, 0.11158, 0.17007, 0.38183, 0.99852", \
                        "0.11552, 0.12913, 0.15447, 0.19311, 0.25861, 0.42356, 0.99881", \
                        "0.19127, 0.21111, 0.25325, 0.32537, 0.43413, 0.62692, 1.0879");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12929, 0.13888, 0.16308, 0.22618, 0.39336, 0.83856, 2.0259", \
                        "0.13276, 0.14234, 0.16656, 0.22965, 0.39687, 0.84201, 2.0294", \
                        "0.14360, 0.15318, 0.17742, 0.24054, 0.40768, 0.85282, 2.0401", \
                        "0.17185, 0.18144, 0.20570, 0.26893, 0.43608, 0.88115, 2.0684", \
                        "0.22844, 0.23801, 0.26232, 0.32560, 0.49287, 0.93785, 2.1251", \
                        "0.31291, 0.32267, 0.34704, 0.41026, 0.57730, 1.0224, 2.2095", \
                        "0.44829, 0.45841, 0.48309, 0.54647, 0.71378, 1.1585, 2.3456");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.085727, 0.092296, 0.10638, 0.13590, 0.20331, 0.37595, 0.83574", \
                        "0.089178, 0.095727, 0.10981, 0.13933, 0.20673, 0.37939, 0.83916", \
                        "0.099788, 0.10629, 0.12033, 0.14987, 0.21732, 0.39000, 0.84976", \
                        "0.12713, 0.13361, 0.14769, 0.17733, 0.24489, 0.41756, 0.87732", \
                        "0.17647, 0.18402, 0.19987, 0.23183, 0.30073, 0.47353, 0.93317", \
                        "0.25110, 0.26019, 0.27911, 0.31525, 0.38828, 0.56352, 1.0231", \
                        "0.37527, 0.38645, 0.40954, 0.45256, 0.53247, 0.71002, 1.1718");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032479, 0.044131, 0.076917, 0.16694, 0.40849, 1.0543, 2.7788", \
                        "0.032428, 0.044128, 0.076869, 0.16685, 0.40856, 1.0543, 2.7786", \
                        "0.032469, 0.044192, 0.076895, 0.16694, 0.40837, 1.0543, 2.7789", \
                        "0.032463, 0.044123, 0.076898, 0.16698, 0.40857, 1.0542, 2.7789", \
                        "0.035401, 0.046683, 0.078537, 0.16801, 0.40881, 1.0542, 2.7789", \
                        "0.043175, 0.053621, 0.082737, 0.16906, 0.41009, 1.0549, 2.7789", \
                        "0.057963, 0.069039, 0.095954, 0.17589, 0.41268, 1.0563, 2.7797");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023017, 0.028161, 0.040372, 0.070440, 0.15191, 0.38030, 0.99843", \
                        "0.022994, 0.028129, 0.040349, 0.070419, 0.15185, 0.38027, 0.99858", \
                        "0.022933, 0.028099, 0.040310, 0.070418, 0.15188, 0.38020, 0.99859", \
                        "0.022805, 0.027992, 0.040285, 0.070396, 0.15187, 0.38015, 0.99855", \
                        "0.026981, 0.031996, 0.043968, 0.073355, 0.15299, 0.38035, 0.99864", \
                        "0.035695, 0.041333, 0.053846, 0.082609, 0.16017, 0.38344, 0.99860", \
                        "0.048143, 0.054628, 0.068939, 0.098505, 0.17188, 0.38840, 1.0020");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024244, 0.025629, 0.029318, 0.039018, 0.064952, 0.13388, 0.31759", \
                        "0.023916, 0.025309, 0.028999, 0.038744, 0.064628, 0.13346, 0.31727", \
                        "0.023668, 0.025075, 0.028756, 0.038510, 0.064401, 0.13329, 0.31697", \
                        "0.023658, 0.025054, 0.028770, 0.038533, 0.064410, 0.13331, 0.31705", \
                        "0.024094, 0.025489, 0.029195, 0.038974, 0.064859, 0.13376, 0.31747", \
                        "0.025574, 0.026962, 0.030659, 0.040448, 0.066338, 0.13523, 0.31898", \
                        "0.029700, 0.031077, 0.034754, 0.044530, 0.070430, 0.13934, 0.32308");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0075658, 0.0063381, 0.0029265, -0.0065333, -0.032207, -0.10098, -0.28466", \
                        "0.0072516, 0.0060349, 0.0026199, -0.0068548, -0.032533, -0.10129, -0.28501", \
                        "0.0070421, 0.0058028, 0.0023684, -0.0071040, -0.032747, -0.10154, -0.28528", \
                        "0.0070066, 0.0057412, 0.0023196, -0.0071376, -0.032744, -0.10147, -0.28517", \
                        "0.0075205, 0.0062127, 0.0027202, -0.0067281, -0.032309, -0.10098, -0.28463", \
                        "0.0092650, 0.0078996, 0.0043236, -0.0051815, -0.030763, -0.099426, -0.28304", \
                        "0.013944, 0.012497, 0.0088047, -0.00081979, -0.026458, -0.095124, -0.27874");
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
                    values ("0.12929, 0.13888, 0.16308, 0.22618, 0.39336, 0.83856, 2.0259", \
                        "0.13276, 0.14234, 0.16656, 0.22965, 0.39687, 0.84201, 2.0294", \
                        "0.14360, 0.15318, 0.17742, 0.24054, 0.40768, 0.85282, 2.0401", \
                        "0.17185, 0.18144, 0.20570, 0.26893, 0.43608, 0.88115, 2.0684", \
                        "0.22844, 0.23801, 0.26232, 0.32560, 0.49287, 0.93785, 2.1251", \
                        "0.31291, 0.32267, 0.34704, 0.41026, 0.57730, 1.0224, 2.2095", \
                        "0.44829, 0.45841, 0.48309, 0.54647, 0.71378, 1.1585, 2.3456");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081477, 0.088134, 0.10251, 0.13257, 0.20034, 0.37300, 0.83267", \
                        "0.085919, 0.092578, 0.10695, 0.13699, 0.20476, 0.37744, 0.83705", \
                        "0.096790, 0.10345, 0.11776, 0.14776, 0.21552, 0.38819, 0.84795", \
                        "0.12232, 0.12896, 0.14327, 0.17325, 0.24099, 0.41361, 0.87339", \
                        "0.15538, 0.16194, 0.17610, 0.20573, 0.27282, 0.44543, 0.90507", \
                        "0.18286, 0.18959, 0.20402, 0.23414, 0.30171, 0.47328, 0.93239", \
                        "0.19089, 0.19801, 0.21310, 0.24407, 0.31275, 0.48607, 0.94479");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032479, 0.044131, 0.076917, 0.16694, 0.40834, 1.0543, 2.7786", \
                        "0.032428, 0.044128, 0.076869, 0.16685, 0.40856, 1.0543, 2.7786", \
                        "0.032469, 0.044192, 0.076895, 0.16694, 0.40837, 1.0543, 2.7789", \
                        "0.032463, 0.044123, 0.076898, 0.16698, 0.40857, 1.0542, 2.7789", \
                        "0.032600, 0.044268, 0.076907, 0.16666, 0.40836, 1.0541, 2.7789", \
                        "0.033666, 0.045104, 0.077241, 0.16645, 0.40815, 1.0542, 2.7789", \
                        "0.035876, 0.046915, 0.078222, 0.16715, 0.40835, 1.0538, 2.7789");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023017, 0.028161, 0.040372, 0.070440, 0.15191, 0.38030, 0.99843", \
                        "0.022994, 0.028129, 0.040349, 0.070419, 0.15185, 0.38027, 0.99824", \
                        "0.022933, 0.028099, 0.040310, 0.070418, 0.15188, 0.38020, 0.99852", \
                        "0.022805, 0.027992, 0.040285, 0.070396, 0.15187, 0.38011, 0.99811", \
                        "0.022650, 0.027738, 0.039780, 0.069533, 0.15104, 0.38004, 0.99843", \
                        "0.023377, 0.028421, 0.040576, 0.070473, 0.15126, 0.37838, 0.99796", \
                        "0.025369, 0.030408, 0.042420, 0.072183, 0.15336, 0.38080, 0.99629");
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
                    values ("0.064134, 0.074150, 0.099464, 0.16354, 0.33087, 0.77563, 1.9627", \
                        "0.068399, 0.078402, 0.10365, 0.16780, 0.33518, 0.78002, 1.9671", \
                        "0.078427, 0.088240, 0.11323, 0.17749, 0.34522, 0.79029, 1.9775", \
                        "0.095945, 0.10586, 0.13077, 0.19493, 0.36303, 0.80850, 1.9958", \
                        "0.11686, 0.12705, 0.15210, 0.21652, 0.38488, 0.83065, 2.0183", \
                        "0.13548, 0.14698, 0.17320, 0.23734, 0.40596, 0.85231, 2.0402", \
                        "0.13226, 0.14699, 0.17783, 0.24444, 0.41339, 0.86011, 2.0486");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.085727, 0.092296, 0.10638, 0.13590, 0.20331, 0.37595, 0.83574", \
                        "0.089178, 0.095727, 0.10981, 0.13933, 0.20673, 0.37939, 0.83916", \
                        "0.099788, 0.10629, 0.12033, 0.14987, 0.21732, 0.39000, 0.84976", \
                        "0.12713, 0.13361, 0.14769, 0.17733, 0.24489, 0.41756, 0.87732", \
                        "0.17647, 0.18402, 0.19987, 0.23183, 0.30073, 0.47353, 0.93317", \
                        "0.25110, 0.26019, 0.27911, 0.31525, 0.38828, 0.56352, 1.0231", \
                        "0.37527, 0.38645, 0.40954, 0.45256, 0.53247, 0.71002, 1.1718");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030392, 0.042751, 0.076203, 0.16684, 0.40849, 1.0542, 2.7788", \
                        "0.030442, 0.042746, 0.076210, 0.16684, 0.40833, 1.0541, 2.7786", \
                        "0.030524, 0.042744, 0.076226, 0.16683, 0.40836, 1.0543, 2.7788", \
                        "0.032181, 0.044048, 0.076691, 0.16683, 0.40852, 1.0542, 2.7788", \
                        "0.035401, 0.046683, 0.078537, 0.16801, 0.40881, 1.0542, 2.7789", \
                        "0.043175, 0.053621, 0.082737, 0.16906, 0.41009, 1.0549, 2.7789", \
                        "0.057963, 0.069039, 0.095954, 0.17589, 0.41268, 1.0563, 2.7797");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020849, 0.025870, 0.038137, 0.068746, 0.15115, 0.38022, 0.99823", \
                        "0.020846, 0.025888, 0.038152, 0.068740, 0.15122, 0.38023, 0.99858", \
                        "0.020873, 0.025945, 0.038206, 0.068751, 0.15112, 0.38013, 0.99859", \
                        "0.021283, 0.026346, 0.038505, 0.068893, 0.15118, 0.38015, 0.99855", \
                        "0.026981, 0.031996, 0.043968, 0.073355, 0.15299, 0.38035, 0.99864", \
                        "0.035695, 0.041333, 0.053846, 0.082609, 0.16017, 0.38344, 0.99860", \
                        "0.048143, 0.054628, 0.068939, 0.098505, 0.17188, 0.38840, 1.0020");
                }
            }
        }
    }
}
