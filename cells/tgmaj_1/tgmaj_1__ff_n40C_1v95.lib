/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__ff_n40C_1v95") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95";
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
    cell ("gatelabs__tgmaj_1") {
        area : 6.2560;
        cell_leakage_power : 0.014950;
        leakage_power () {
            value : 0.029899;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.029899;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.018752;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.011147;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.011147;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.018752;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : -0.000000027062;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : -0.000000027062;
            when : "A&CIN&H";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0039963;
            rise_capacitance : 0.0039964;
            fall_capacitance : 0.0039962;
            max_transition : 0.84325;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0041141;
            rise_capacitance : 0.0041140;
            fall_capacitance : 0.0041143;
            max_transition : 0.84339;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0019992;
            rise_capacitance : 0.0019984;
            fall_capacitance : 0.0020000;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0020596;
            rise_capacitance : 0.0020591;
            fall_capacitance : 0.0020600;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.092081;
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
                    values ("0.010145, 0.012793, 0.020733, 0.043542, 0.10588, 0.27306, 0.71972", \
                        "0.013157, 0.015943, 0.022522, 0.043100, 0.10406, 0.27065, 0.71718", \
                        "0.017264, 0.020987, 0.029501, 0.047780, 0.10269, 0.26624, 0.71155", \
                        "0.021409, 0.026758, 0.038734, 0.063157, 0.11249, 0.26184, 0.70076", \
                        "0.024363, 0.031143, 0.048018, 0.082645, 0.14839, 0.27968, 0.68770", \
                        "0.026005, 0.033775, 0.053713, 0.10116, 0.19461, 0.36535, 0.71581", \
                        "0.027481, 0.035695, 0.057116, 0.11173, 0.23910, 0.48088, 0.91718");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0093023, 0.011301, 0.016809, 0.031840, 0.072264, 0.18041, 0.46926", \
                        "0.013013, 0.015480, 0.020917, 0.035382, 0.075462, 0.18345, 0.47219", \
                        "0.017722, 0.021339, 0.029365, 0.045108, 0.083591, 0.19078, 0.47922", \
                        "0.023537, 0.028553, 0.040010, 0.063372, 0.10584, 0.20924, 0.49592", \
                        "0.030104, 0.037157, 0.053027, 0.086182, 0.14890, 0.25929, 0.53769", \
                        "0.035260, 0.045075, 0.067657, 0.11390, 0.20262, 0.36471, 0.64971", \
                        "0.035038, 0.047255, 0.077605, 0.14343, 0.26838, 0.49879, 0.90861");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028071, 0.035495, 0.055983, 0.11526, 0.27578, 0.70565, 1.8530", \
                        "0.039335, 0.045545, 0.064104, 0.11840, 0.27599, 0.70568, 1.8527", \
                        "0.069386, 0.074475, 0.089791, 0.13766, 0.28253, 0.70554, 1.8528", \
                        "0.14077, 0.14628, 0.15888, 0.19805, 0.32549, 0.71662, 1.8530", \
                        "0.29946, 0.30602, 0.32286, 0.35901, 0.46275, 0.80925, 1.8687", \
                        "0.66588, 0.67144, 0.68803, 0.73448, 0.83219, 1.1153, 2.0625", \
                        "1.5147, 1.5196, 1.5333, 1.5752, 1.6990, 1.9559, 2.7389");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010307, 0.012903, 0.020548, 0.042733, 0.10225, 0.26127, 0.68552", \
                        "0.017169, 0.018237, 0.023599, 0.043052, 0.10222, 0.26122, 0.68540", \
                        "0.042266, 0.040879, 0.039827, 0.051156, 0.10291, 0.26122, 0.68564", \
                        "0.10879, 0.10513, 0.098469, 0.092021, 0.12095, 0.26196, 0.68586", \
                        "0.26820, 0.26376, 0.25243, 0.23059, 0.21265, 0.29820, 0.68609", \
                        "0.63652, 0.63192, 0.61980, 0.58876, 0.52994, 0.49301, 0.75231", \
                        "1.4857, 1.4810, 1.4687, 1.4361, 1.3535, 1.2074, 1.1566");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0044512, -0.0060379, -0.010278, -0.021601, -0.051837, -0.13257, -0.34817", \
                        "-0.0044522, -0.0060396, -0.010279, -0.021602, -0.051837, -0.13257, -0.34817", \
                        "-0.0044515, -0.0060394, -0.010280, -0.021602, -0.051837, -0.13257, -0.34817", \
                        "-0.0044522, -0.0060398, -0.010280, -0.021602, -0.051838, -0.13257, -0.34817", \
                        "-0.0044524, -0.0060402, -0.010280, -0.021603, -0.051837, -0.13257, -0.34817", \
                        "-0.0044521, -0.0060400, -0.010280, -0.021603, -0.051837, -0.13257, -0.34817", \
                        "-0.0044525, -0.0060404, -0.010280, -0.021603, -0.051837, -0.13257, -0.34817");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0025504, 0.00096889, -0.0032787, -0.014601, -0.044834, -0.12557, -0.34117", \
                        "0.0025521, 0.00096322, -0.0032776, -0.014598, -0.044834, -0.12557, -0.34116", \
                        "0.0025510, 0.00096312, -0.0032769, -0.014599, -0.044834, -0.12557, -0.34116", \
                        "0.0025514, 0.00096377, -0.0032761, -0.014599, -0.044835, -0.12557, -0.34116", \
                        "0.0025524, 0.00096412, -0.0032766, -0.014599, -0.044834, -0.12557, -0.34116", \
                        "0.0025508, 0.00096336, -0.0032763, -0.014599, -0.044834, -0.12557, -0.34116", \
                        "0.0025521, 0.00096435, -0.0032768, -0.014599, -0.044834, -0.12557, -0.34116");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN&!H";
                sdf_cond : "CIN == 1'b0 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010145, 0.012793, 0.020733, 0.043542, 0.10588, 0.27306, 0.71972", \
                        "0.013157, 0.015943, 0.022522, 0.043100, 0.10406, 0.27065, 0.71718", \
                        "0.017264, 0.020987, 0.029501, 0.047780, 0.10269, 0.26624, 0.71155", \
                        "0.021409, 0.026758, 0.038734, 0.063157, 0.11249, 0.26184, 0.70076", \
                        "0.024363, 0.031143, 0.048017, 0.082645, 0.14839, 0.27968, 0.68770", \
                        "0.026005, 0.033775, 0.053713, 0.10116, 0.19461, 0.36535, 0.71581", \
                        "0.027481, 0.035695, 0.057116, 0.11173, 0.23910, 0.48088, 0.91718");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0093023, 0.011301, 0.016809, 0.031840, 0.072264, 0.18041, 0.46926", \
                        "0.013013, 0.015480, 0.020917, 0.035382, 0.075462, 0.18345, 0.47219", \
                        "0.017722, 0.021339, 0.029365, 0.045108, 0.083591, 0.19078, 0.47922", \
                        "0.023537, 0.028553, 0.040010, 0.063372, 0.10584, 0.20924, 0.49592", \
                        "0.030104, 0.037157, 0.053027, 0.086182, 0.14890, 0.25929, 0.53769", \
                        "0.035260, 0.045075, 0.067657, 0.11390, 0.20262, 0.36471, 0.64971", \
                        "0.035038, 0.047255, 0.077605, 0.14343, 0.26838, 0.49879, 0.90861");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028071, 0.035495, 0.055982, 0.11526, 0.27578, 0.70565, 1.8530", \
                        "0.039335, 0.045544, 0.064104, 0.11840, 0.27599, 0.70568, 1.8527", \
                        "0.069386, 0.074475, 0.089791, 0.13766, 0.28253, 0.70554, 1.8528", \
                        "0.14077, 0.14628, 0.15888, 0.19805, 0.32549, 0.71662, 1.8530", \
                        "0.29946, 0.30602, 0.32286, 0.35901, 0.46275, 0.80925, 1.8687", \
                        "0.66588, 0.67144, 0.68803, 0.73448, 0.83219, 1.1153, 2.0625", \
                        "1.5147, 1.5196, 1.5333, 1.5752, 1.6990, 1.9559, 2.7389");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010307, 0.012903, 0.020548, 0.042733, 0.10225, 0.26127, 0.68552", \
                        "0.017169, 0.018237, 0.023599, 0.043052, 0.10222, 0.26122, 0.68540", \
                        "0.042266, 0.040879, 0.039827, 0.051156, 0.10291, 0.26122, 0.68564", \
                        "0.10879, 0.10513, 0.098468, 0.092020, 0.12095, 0.26196, 0.68586", \
                        "0.26820, 0.26376, 0.25243, 0.23059, 0.21265, 0.29820, 0.68609", \
                        "0.63652, 0.63192, 0.61980, 0.58876, 0.52994, 0.49301, 0.75230", \
                        "1.4857, 1.4810, 1.4687, 1.4361, 1.3535, 1.2074, 1.1566");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "CIN&!H";
                sdf_cond : "CIN == 1'b1 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010145, 0.012793, 0.020733, 0.043542, 0.10588, 0.27306, 0.71972", \
                        "0.013157, 0.015943, 0.022522, 0.043100, 0.10406, 0.27064, 0.71718", \
                        "0.017264, 0.020987, 0.029501, 0.047780, 0.10269, 0.26624, 0.71155", \
                        "0.021409, 0.026758, 0.038734, 0.063157, 0.11249, 0.26184, 0.70076", \
                        "0.024363, 0.031143, 0.048018, 0.082645, 0.14839, 0.27968, 0.68770", \
                        "0.026005, 0.033775, 0.053713, 0.10116, 0.19461, 0.36535, 0.71581", \
                        "0.027480, 0.035695, 0.057116, 0.11173, 0.23910, 0.48088, 0.91718");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0093023, 0.011301, 0.016809, 0.031840, 0.072264, 0.18041, 0.46926", \
                        "0.013013, 0.015480, 0.020917, 0.035382, 0.075462, 0.18345, 0.47219", \
                        "0.017722, 0.021339, 0.029365, 0.045108, 0.083590, 0.19078, 0.47922", \
                        "0.023537, 0.028553, 0.040010, 0.063372, 0.10584, 0.20924, 0.49592", \
                        "0.030104, 0.037157, 0.053026, 0.086182, 0.14890, 0.25929, 0.53769", \
                        "0.035260, 0.045075, 0.067656, 0.11390, 0.20262, 0.36471, 0.64971", \
                        "0.035038, 0.047255, 0.077605, 0.14343, 0.26838, 0.49879, 0.90861");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028071, 0.035495, 0.055983, 0.11526, 0.27578, 0.70565, 1.8530", \
                        "0.039335, 0.045545, 0.064104, 0.11840, 0.27599, 0.70568, 1.8527", \
                        "0.069386, 0.074475, 0.089791, 0.13766, 0.28253, 0.70554, 1.8528", \
                        "0.14077, 0.14628, 0.15888, 0.19805, 0.32549, 0.71662, 1.8530", \
                        "0.29946, 0.30602, 0.32286, 0.35901, 0.46275, 0.80925, 1.8687", \
                        "0.66588, 0.67144, 0.68803, 0.73448, 0.83219, 1.1153, 2.0625", \
                        "1.5147, 1.5196, 1.5333, 1.5752, 1.6990, 1.9559, 2.7389");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010307, 0.012903, 0.020548, 0.042733, 0.10225, 0.26127, 0.68552", \
                        "0.017169, 0.018237, 0.023599, 0.043052, 0.10222, 0.26122, 0.68540", \
                        "0.042266, 0.040879, 0.039827, 0.051156, 0.10291, 0.26122, 0.68564", \
                        "0.10879, 0.10513, 0.098469, 0.092021, 0.12095, 0.26196, 0.68586", \
                        "0.26820, 0.26376, 0.25243, 0.23059, 0.21265, 0.29820, 0.68609", \
                        "0.63652, 0.63192, 0.61980, 0.58876, 0.52994, 0.49301, 0.75231", \
                        "1.4857, 1.4810, 1.4687, 1.4361, 1.3535, 1.2074, 1.1566");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098644, 0.012533, 0.020488, 0.043318, 0.10561, 0.27283, 0.71945", \
                        "0.012757, 0.015551, 0.022231, 0.042829, 0.10384, 0.27042, 0.71697", \
                        "0.016700, 0.020516, 0.029100, 0.047469, 0.10246, 0.26598, 0.71115", \
                        "0.020721, 0.026148, 0.038219, 0.062740, 0.11218, 0.26155, 0.70028", \
                        "0.023642, 0.030400, 0.047314, 0.082132, 0.14800, 0.27934, 0.68755", \
                        "0.025355, 0.033102, 0.053002, 0.10046, 0.19407, 0.36500, 0.71567", \
                        "0.026822, 0.035061, 0.056461, 0.11100, 0.23840, 0.48036, 0.91684");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091005, 0.011097, 0.016598, 0.031624, 0.072049, 0.18019, 0.46902", \
                        "0.012783, 0.015273, 0.020716, 0.035171, 0.075248, 0.18323, 0.47202", \
                        "0.017460, 0.021099, 0.029151, 0.044911, 0.083387, 0.19055, 0.47897", \
                        "0.023151, 0.028286, 0.039721, 0.063146, 0.10564, 0.20902, 0.49573", \
                        "0.029639, 0.036764, 0.052681, 0.085901, 0.14868, 0.25907, 0.53747", \
                        "0.034694, 0.044506, 0.067207, 0.11356, 0.20235, 0.36450, 0.64956", \
                        "0.034387, 0.046614, 0.077023, 0.14296, 0.26802, 0.49854, 0.90840");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027985, 0.035355, 0.055931, 0.11511, 0.27606, 0.70563, 1.8530", \
                        "0.039022, 0.045366, 0.063954, 0.11834, 0.27585, 0.70568, 1.8527", \
                        "0.069058, 0.074149, 0.089439, 0.13751, 0.28233, 0.70545, 1.8530", \
                        "0.14044, 0.14595, 0.15855, 0.19760, 0.32549, 0.71657, 1.8529", \
                        "0.29906, 0.30563, 0.32253, 0.35869, 0.46242, 0.80931, 1.8688", \
                        "0.66556, 0.67111, 0.68769, 0.73412, 0.83188, 1.1151, 2.0620", \
                        "1.5144, 1.5193, 1.5330, 1.5749, 1.6986, 1.9555, 2.7391");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010365, 0.012902, 0.020521, 0.042727, 0.10221, 0.26117, 0.68537", \
                        "0.017411, 0.018402, 0.023666, 0.043084, 0.10222, 0.26128, 0.68550", \
                        "0.042603, 0.041255, 0.040102, 0.051411, 0.10289, 0.26110, 0.68559", \
                        "0.10913, 0.10549, 0.098850, 0.092338, 0.12104, 0.26198, 0.68558", \
                        "0.26853, 0.26410, 0.25276, 0.23099, 0.21296, 0.29833, 0.68607", \
                        "0.63684, 0.63224, 0.62012, 0.58912, 0.53032, 0.49325, 0.75233", \
                        "1.4860, 1.4813, 1.4690, 1.4364, 1.3538, 1.2078, 1.1568");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0050302, -0.0066156, -0.010856, -0.022179, -0.052416, -0.13315, -0.34874", \
                        "-0.0050313, -0.0066178, -0.010858, -0.022180, -0.052417, -0.13315, -0.34875", \
                        "-0.0050316, -0.0066194, -0.010859, -0.022181, -0.052416, -0.13315, -0.34875", \
                        "-0.0050311, -0.0066198, -0.010859, -0.022182, -0.052417, -0.13315, -0.34875", \
                        "-0.0050324, -0.0066198, -0.010860, -0.022183, -0.052417, -0.13315, -0.34875", \
                        "-0.0050317, -0.0066200, -0.010860, -0.022182, -0.052416, -0.13315, -0.34875", \
                        "-0.0050324, -0.0066204, -0.010861, -0.022183, -0.052416, -0.13315, -0.34875");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0031293, 0.0015354, -0.0027012, -0.014024, -0.044255, -0.12499, -0.34059", \
                        "0.0031313, 0.0015410, -0.0027009, -0.014022, -0.044255, -0.12499, -0.34059", \
                        "0.0031301, 0.0015422, -0.0026978, -0.014023, -0.044255, -0.12499, -0.34059", \
                        "0.0031308, 0.0015426, -0.0026971, -0.014019, -0.044255, -0.12499, -0.34059", \
                        "0.0031315, 0.0015433, -0.0026971, -0.014020, -0.044254, -0.12499, -0.34058", \
                        "0.0031302, 0.0015425, -0.0026970, -0.014019, -0.044254, -0.12499, -0.34058", \
                        "0.0031314, 0.0015434, -0.0026974, -0.014020, -0.044254, -0.12499, -0.34058");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&H";
                sdf_cond : "A == 1'b0 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098644, 0.012533, 0.020488, 0.043318, 0.10561, 0.27283, 0.71945", \
                        "0.012757, 0.015551, 0.022231, 0.042829, 0.10384, 0.27042, 0.71697", \
                        "0.016700, 0.020516, 0.029100, 0.047469, 0.10246, 0.26598, 0.71115", \
                        "0.020721, 0.026148, 0.038219, 0.062740, 0.11218, 0.26155, 0.70028", \
                        "0.023642, 0.030400, 0.047314, 0.082132, 0.14800, 0.27934, 0.68755", \
                        "0.025355, 0.033102, 0.053002, 0.10046, 0.19407, 0.36500, 0.71567", \
                        "0.026822, 0.035060, 0.056461, 0.11100, 0.23840, 0.48036, 0.91684");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091005, 0.011097, 0.016598, 0.031624, 0.072049, 0.18019, 0.46902", \
                        "0.012783, 0.015273, 0.020716, 0.035171, 0.075248, 0.18323, 0.47202", \
                        "0.017460, 0.021099, 0.029151, 0.044911, 0.083387, 0.19055, 0.47897", \
                        "0.023151, 0.028286, 0.039721, 0.063146, 0.10564, 0.20902, 0.49573", \
                        "0.029639, 0.036764, 0.052681, 0.085901, 0.14868, 0.25907, 0.53747", \
                        "0.034694, 0.044506, 0.067207, 0.11356, 0.20235, 0.36450, 0.64956", \
                        "0.034387, 0.046614, 0.077023, 0.14296, 0.26802, 0.49854, 0.90840");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027985, 0.035355, 0.055931, 0.11511, 0.27606, 0.70563, 1.8530", \
                        "0.039022, 0.045366, 0.063954, 0.11834, 0.27585, 0.70568, 1.8527", \
                        "0.069058, 0.074149, 0.089439, 0.13751, 0.28233, 0.70545, 1.8530", \
                        "0.14044, 0.14595, 0.15855, 0.19760, 0.32549, 0.71657, 1.8529", \
                        "0.29906, 0.30563, 0.32251, 0.35869, 0.46242, 0.80931, 1.8688", \
                        "0.66556, 0.67111, 0.68769, 0.73412, 0.83188, 1.1151, 2.0620", \
                        "1.5144, 1.5193, 1.5330, 1.5749, 1.6986, 1.9555, 2.7391");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010365, 0.012902, 0.020521, 0.042727, 0.10221, 0.26117, 0.68537", \
                        "0.017411, 0.018402, 0.023666, 0.043084, 0.10222, 0.26128, 0.68550", \
                        "0.042603, 0.041254, 0.040102, 0.051411, 0.10289, 0.26110, 0.68559", \
                        "0.10913, 0.10549, 0.098850, 0.092338, 0.12104, 0.26198, 0.68558", \
                        "0.26853, 0.26410, 0.25276, 0.23099, 0.21296, 0.29833, 0.68607", \
                        "0.63684, 0.63224, 0.62012, 0.58912, 0.53032, 0.49325, 0.75233", \
                        "1.4860, 1.4813, 1.4690, 1.4364, 1.3538, 1.2078, 1.1568");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A&H";
                sdf_cond : "A == 1'b1 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098644, 0.012533, 0.020488, 0.043318, 0.10561, 0.27283, 0.71945", \
                        "0.012757, 0.015551, 0.022231, 0.042829, 0.10384, 0.27042, 0.71697", \
                        "0.016700, 0.020516, 0.029100, 0.047469, 0.10246, 0.26598, 0.71115", \
                        "0.020721, 0.026148, 0.038219, 0.062740, 0.11218, 0.26155, 0.70028", \
                        "0.023642, 0.030400, 0.047314, 0.082132, 0.14800, 0.27934, 0.68755", \
                        "0.025355, 0.033102, 0.053001, 0.10046, 0.19407, 0.36500, 0.71567", \
                        "0.026822, 0.035061, 0.056461, 0.11100, 0.23840, 0.48036, 0.91684");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091005, 0.011096, 0.016598, 0.031624, 0.072049, 0.18019, 0.46902", \
                        "0.012783, 0.015273, 0.020716, 0.035171, 0.075248, 0.18323, 0.47202", \
                        "0.017460, 0.021099, 0.029151, 0.044911, 0.083387, 0.19055, 0.47897", \
                        "0.023151, 0.028286, 0.039721, 0.063146, 0.10564, 0.20902, 0.49573", \
                        "0.029639, 0.036764, 0.052681, 0.085901, 0.14868, 0.25907, 0.53747", \
                        "0.034694, 0.044506, 0.067207, 0.11356, 0.20235, 0.36450, 0.64956", \
                        "0.034387, 0.046614, 0.077023, 0.14296, 0.26802, 0.49854, 0.90840");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027985, 0.035355, 0.055930, 0.11511, 0.27606, 0.70563, 1.8530", \
                        "0.039022, 0.045366, 0.063953, 0.11834, 0.27585, 0.70568, 1.8527", \
                        "0.069058, 0.074149, 0.089439, 0.13751, 0.28233, 0.70545, 1.8530", \
                        "0.14044, 0.14595, 0.15855, 0.19760, 0.32549, 0.71657, 1.8529", \
                        "0.29906, 0.30563, 0.32253, 0.35869, 0.46242, 0.80931, 1.8688", \
                        "0.66556, 0.67111, 0.68769, 0.73412, 0.83188, 1.1151, 2.0620", \
                        "1.5144, 1.5193, 1.5330, 1.5749, 1.6986, 1.9555, 2.7391");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010365, 0.012902, 0.020521, 0.042727, 0.10221, 0.26117, 0.68537", \
                        "0.017411, 0.018402, 0.023666, 0.043084, 0.10222, 0.26128, 0.68550", \
                        "0.042603, 0.041255, 0.040102, 0.051411, 0.10289, 0.26110, 0.68559", \
                        "0.10913, 0.10549, 0.098850, 0.092338, 0.12104, 0.26198, 0.68558", \
                        "0.26853, 0.26410, 0.25276, 0.23099, 0.21296, 0.29833, 0.68607", \
                        "0.63684, 0.63224, 0.62012, 0.58912, 0.53032, 0.49325, 0.75233", \
                        "1.4860, 1.4813, 1.4690, 1.4364, 1.3538, 1.2078, 1.1568");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013874, 0.017052, 0.025759, 0.049203, 0.11186, 0.27924, 0.72607", \
                        "0.020670, 0.023375, 0.031348, 0.054226, 0.11661, 0.28385, 0.73042", \
                        "0.036119, 0.040002, 0.047220, 0.067628, 0.12830, 0.29480, 0.74120", \
                        "0.059857, 0.067752, 0.082841, 0.10507, 0.15923, 0.32161, 0.76651", \
                        "0.096989, 0.11040, 0.13770, 0.18407, 0.24499, 0.39184, 0.82802", \
                        "0.16239, 0.18182, 0.22447, 0.30503, 0.42993, 0.58529, 0.98593", \
                        "0.28974, 0.31637, 0.37660, 0.49863, 0.71424, 1.0279, 1.4196");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010574, 0.012720, 0.018419, 0.033609, 0.074120, 0.18230, 0.47119", \
                        "0.014836, 0.017484, 0.023275, 0.038334, 0.078751, 0.18688, 0.47571", \
                        "0.019352, 0.023679, 0.032783, 0.049680, 0.089732, 0.19755, 0.48629", \
                        "0.022170, 0.028838, 0.043079, 0.070028, 0.11599, 0.22283, 0.51083", \
                        "0.017981, 0.028136, 0.049841, 0.091325, 0.16374, 0.28335, 0.56896", \
                        "-0.0069783, 0.0083144, 0.041051, 0.10390, 0.21506, 0.40054, 0.70790", \
                        "-0.087669, -0.064649, -0.015191, 0.079585, 0.24764, 0.53235, 0.99707");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024025, 0.032253, 0.054705, 0.11512, 0.27607, 0.70566, 1.8528", \
                        "0.027440, 0.034790, 0.055689, 0.11519, 0.27600, 0.70565, 1.8530", \
                        "0.038226, 0.045350, 0.063717, 0.11802, 0.27609, 0.70564, 1.8530", \
                        "0.057271, 0.067043, 0.088119, 0.13803, 0.28221, 0.70563, 1.8529", \
                        "0.086677, 0.10118, 0.13252, 0.19332, 0.32742, 0.71676, 1.8531", \
                        "0.13258, 0.15405, 0.20177, 0.29243, 0.45516, 0.81286, 1.8703", \
                        "0.21216, 0.24137, 0.30949, 0.44650, 0.68815, 1.1111, 2.0671");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0092490, 0.012192, 0.020449, 0.042728, 0.10221, 0.26114, 0.68568", \
                        "0.011844, 0.014302, 0.021463, 0.042739, 0.10226, 0.26121, 0.68579", \
                        "0.018043, 0.021205, 0.028108, 0.046149, 0.10229, 0.26116, 0.68565", \
                        "0.028914, 0.033562, 0.043445, 0.062813, 0.11024, 0.26127, 0.68570", \
                        "0.047914, 0.054786, 0.069471, 0.097805, 0.14882, 0.27689, 0.68590", \
                        "0.082775, 0.092913, 0.11426, 0.15642, 0.23178, 0.36250, 0.71322", \
                        "0.15169, 0.16556, 0.19670, 0.25807, 0.37038, 0.56276, 0.89764");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0030009, -0.0045898, -0.0088299, -0.020153, -0.050386, -0.13112, -0.34672", \
                        "-0.0030006, -0.0045890, -0.0088282, -0.020151, -0.050392, -0.13112, -0.34672", \
                        "-0.0029992, -0.0045886, -0.0088287, -0.020149, -0.050386, -0.13112, -0.34673", \
                        "-0.0030007, -0.0045885, -0.0088286, -0.020152, -0.050386, -0.13112, -0.34672", \
                        "-0.0029997, -0.0045883, -0.0088284, -0.020151, -0.050386, -0.13112, -0.34672", \
                        "-0.0029994, -0.0045876, -0.0088284, -0.020151, -0.050386, -0.13112, -0.34672", \
                        "-0.0029989, -0.0045880, -0.0088283, -0.020151, -0.050386, -0.13112, -0.34672");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0011256, -0.00045753, -0.0047021, -0.016025, -0.046249, -0.12698, -0.34259", \
                        "0.0011297, -0.00046219, -0.0046982, -0.016023, -0.046260, -0.12701, -0.34259", \
                        "0.0011246, -0.00046365, -0.0047025, -0.016025, -0.046260, -0.12700, -0.34259", \
                        "0.0011254, -0.00046246, -0.0047036, -0.016024, -0.046260, -0.12700, -0.34259", \
                        "0.0011243, -0.00046248, -0.0047027, -0.016025, -0.046260, -0.12700, -0.34259", \
                        "0.0011236, -0.00046274, -0.0047024, -0.016026, -0.046260, -0.12700, -0.34259", \
                        "0.0011236, -0.00046375, -0.0047034, -0.016025, -0.046261, -0.12700, -0.34259");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&CIN";
                sdf_cond : "A == 1'b0 && CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013874, 0.017052, 0.025759, 0.049203, 0.11186, 0.27924, 0.72607", \
                        "0.020670, 0.023375, 0.031348, 0.054226, 0.11661, 0.28385, 0.73042", \
                        "0.036119, 0.040002, 0.047220, 0.067628, 0.12830, 0.29480, 0.74120", \
                        "0.059857, 0.067752, 0.082841, 0.10507, 0.15923, 0.32161, 0.76651", \
                        "0.096989, 0.11040, 0.13770, 0.18407, 0.24499, 0.39184, 0.82802", \
                        "0.16239, 0.18182, 0.22447, 0.30503, 0.42993, 0.58529, 0.98593", \
                        "0.28974, 0.31637, 0.37660, 0.49863, 0.71424, 1.0279, 1.4196");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010574, 0.012720, 0.018419, 0.033609, 0.074120, 0.18230, 0.47119", \
                        "0.014836, 0.017484, 0.023275, 0.038334, 0.078751, 0.18688, 0.47571", \
                        "0.019352, 0.023679, 0.032783, 0.049680, 0.089732, 0.19755, 0.48629", \
                        "0.022170, 0.028838, 0.043079, 0.070028, 0.11599, 0.22283, 0.51083", \
                        "0.017981, 0.028136, 0.049841, 0.091325, 0.16374, 0.28335, 0.56896", \
                        "-0.0069783, 0.0083144, 0.041051, 0.10390, 0.21506, 0.40054, 0.70790", \
                        "-0.087669, -0.064649, -0.015191, 0.079585, 0.24764, 0.53235, 0.99707");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024008, 0.032192, 0.054673, 0.11512, 0.27607, 0.70563, 1.8526", \
                        "0.027439, 0.034755, 0.055588, 0.11512, 0.27600, 0.70563, 1.8530", \
                        "0.038226, 0.045350, 0.063636, 0.11802, 0.27609, 0.70564, 1.8529", \
                        "0.057271, 0.067043, 0.088119, 0.13796, 0.28221, 0.70563, 1.8529", \
                        "0.086677, 0.10118, 0.13252, 0.19332, 0.32742, 0.71676, 1.8531", \
                        "0.13258, 0.15405, 0.20177, 0.29243, 0.45516, 0.81286, 1.8703", \
                        "0.21216, 0.24137, 0.30949, 0.44650, 0.68815, 1.1111, 2.0671");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0092267, 0.012185, 0.020449, 0.042712, 0.10220, 0.26114, 0.68568", \
                        "0.011796, 0.014274, 0.021412, 0.042718, 0.10226, 0.26113, 0.68579", \
                        "0.017975, 0.021152, 0.028063, 0.046118, 0.10228, 0.26116, 0.68563", \
                        "0.028815, 0.033486, 0.043407, 0.062720, 0.11023, 0.26127, 0.68567", \
                        "0.047718, 0.054565, 0.069413, 0.097740, 0.14882, 0.27686, 0.68590", \
                        "0.082740, 0.092810, 0.11422, 0.15640, 0.23173, 0.36234, 0.71322", \
                        "0.15156, 0.16554, 0.19664, 0.25798, 0.37028, 0.56261, 0.89764");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!CIN";
                sdf_cond : "A == 1'b1 && CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013607, 0.016796, 0.025467, 0.048866, 0.11152, 0.27885, 0.72563", \
                        "0.020416, 0.023135, 0.031104, 0.053913, 0.11627, 0.28347, 0.73006", \
                        "0.035703, 0.039648, 0.046964, 0.067368, 0.12801, 0.29444, 0.74076", \
                        "0.059235, 0.067265, 0.082390, 0.10479, 0.15897, 0.32130, 0.76584", \
                        "0.096430, 0.10974, 0.13712, 0.18363, 0.24472, 0.39157, 0.82754", \
                        "0.16171, 0.18116, 0.22383, 0.30441, 0.42949, 0.58505, 0.98583", \
                        "0.28915, 0.31575, 0.37602, 0.49792, 0.71364, 1.0275, 1.4194");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010223, 0.012362, 0.018047, 0.033221, 0.073730, 0.18190, 0.47078", \
                        "0.014428, 0.017091, 0.022907, 0.037956, 0.078355, 0.18648, 0.47532", \
                        "0.018908, 0.023230, 0.032362, 0.049302, 0.089350, 0.19715, 0.48588", \
                        "0.021704, 0.028383, 0.042626, 0.069558, 0.11560, 0.22245, 0.51042", \
                        "0.017574, 0.027696, 0.049369, 0.090853, 0.16330, 0.28295, 0.56857", \
                        "-0.0073725, 0.0078954, 0.040633, 0.10348, 0.21454, 0.40022, 0.70749", \
                        "-0.088110, -0.065069, -0.015601, 0.079165, 0.24719, 0.53189, 0.99693");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024025, 0.032253, 0.054705, 0.11500, 0.27589, 0.70566, 1.8528", \
                        "0.027440, 0.034790, 0.055689, 0.11519, 0.27584, 0.70565, 1.8530", \
                        "0.037957, 0.045247, 0.063717, 0.11786, 0.27608, 0.70562, 1.8530", \
                        "0.056824, 0.066630, 0.087871, 0.13803, 0.28221, 0.70563, 1.8529", \
                        "0.086256, 0.10077, 0.13208, 0.19291, 0.32718, 0.71668, 1.8527", \
                        "0.13226, 0.15362, 0.20142, 0.29194, 0.45473, 0.81267, 1.8701", \
                        "0.21196, 0.24111, 0.30917, 0.44617, 0.68769, 1.1109, 2.0670");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0092490, 0.012192, 0.020444, 0.042728, 0.10221, 0.26111, 0.68554", \
                        "0.011844, 0.014302, 0.021463, 0.042739, 0.10220, 0.26121, 0.68549", \
                        "0.018043, 0.021205, 0.028108, 0.046149, 0.10229, 0.26116, 0.68565", \
                        "0.028914, 0.033562, 0.043445, 0.062813, 0.11024, 0.26127, 0.68570", \
                        "0.047914, 0.054786, 0.069471, 0.097805, 0.14881, 0.27689, 0.68590", \
                        "0.082775, 0.092913, 0.11426, 0.15642, 0.23178, 0.36250, 0.71286", \
                        "0.15169, 0.16556, 0.19670, 0.25807, 0.37038, 0.56276, 0.89718");
                }
            }
        }
    }
}
