/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ss_n40C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60";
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
        cell_leakage_power : 0.011329;
        leakage_power () {
            value : 0.016449;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.016993;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.013345;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.0093128;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.0087687;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.013889;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0056645;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.0062086;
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
            capacitance : 0.0064770;
            rise_capacitance : 0.0064760;
            fall_capacitance : 0.0064781;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0061763;
            rise_capacitance : 0.0061749;
            fall_capacitance : 0.0061777;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0046562;
            rise_capacitance : 0.0046554;
            fall_capacitance : 0.0046570;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.044849;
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
                    values ("0.11419, 0.13522, 0.19015, 0.33396, 0.71357, 1.7232, 4.4173", \
                        "0.11876, 0.13972, 0.19446, 0.33810, 0.71776, 1.7276, 4.4217", \
                        "0.13106, 0.15186, 0.20621, 0.34948, 0.72926, 1.7395, 4.4340", \
                        "0.16415, 0.18472, 0.23888, 0.38174, 0.76136, 1.7721, 4.4672", \
                        "0.25208, 0.27256, 0.32648, 0.46903, 0.84809, 1.8588, 4.5546", \
                        "0.44521, 0.47689, 0.54229, 0.68477, 1.0633, 2.0732, 4.7691", \
                        "0.81784, 0.87449, 0.98796, 1.1878, 1.5704, 2.5794, 5.2744");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095830, 0.10435, 0.12226, 0.15874, 0.23693, 0.42788, 0.93345", \
                        "0.098181, 0.10675, 0.12474, 0.16123, 0.23940, 0.43042, 0.93589", \
                        "0.11301, 0.12176, 0.13990, 0.17642, 0.25459, 0.44553, 0.95113", \
                        "0.15507, 0.16407, 0.18257, 0.21935, 0.29757, 0.48859, 0.99415", \
                        "0.25289, 0.26234, 0.28153, 0.31901, 0.39755, 0.58863, 1.0942", \
                        "0.45404, 0.46799, 0.49431, 0.53890, 0.62082, 0.81209, 1.3175", \
                        "0.83581, 0.86231, 0.90654, 0.97463, 1.0864, 1.2996, 1.8041");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061975, 0.088792, 0.16075, 0.35328, 0.86727, 2.2403, 5.9068", \
                        "0.061985, 0.088791, 0.16076, 0.35325, 0.86731, 2.2403, 5.9067", \
                        "0.061966, 0.088742, 0.16071, 0.35325, 0.86732, 2.2403, 5.9068", \
                        "0.061979, 0.088681, 0.16071, 0.35317, 0.86729, 2.2404, 5.9068", \
                        "0.065769, 0.090186, 0.16079, 0.35333, 0.86739, 2.2404, 5.9067", \
                        "0.10902, 0.13123, 0.18425, 0.35591, 0.86731, 2.2403, 5.9069", \
                        "0.20033, 0.23486, 0.30305, 0.43413, 0.87531, 2.2405, 5.9068");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032648, 0.038533, 0.052411, 0.084932, 0.16944, 0.40858, 1.0659", \
                        "0.032773, 0.038618, 0.052465, 0.084932, 0.16943, 0.40856, 1.0660", \
                        "0.033061, 0.038856, 0.052509, 0.084890, 0.16940, 0.40857, 1.0659", \
                        "0.033763, 0.039309, 0.052799, 0.084986, 0.16943, 0.40855, 1.0661", \
                        "0.037585, 0.042392, 0.054898, 0.086055, 0.16982, 0.40860, 1.0660", \
                        "0.065609, 0.068216, 0.076590, 0.10068, 0.17549, 0.40944, 1.0660", \
                        "0.17155, 0.15120, 0.14218, 0.15867, 0.23036, 0.43566, 1.0668");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010555, 0.011683, 0.014647, 0.022403, 0.042866, 0.097140, 0.23806", \
                        "0.010562, 0.011686, 0.014633, 0.022383, 0.042849, 0.097134, 0.23807", \
                        "0.010551, 0.011667, 0.014594, 0.022320, 0.042792, 0.097106, 0.23809", \
                        "0.010507, 0.011611, 0.014526, 0.022228, 0.042690, 0.097039, 0.23811", \
                        "0.010460, 0.011558, 0.014465, 0.022148, 0.042579, 0.096935, 0.23815", \
                        "0.010420, 0.011516, 0.014411, 0.022083, 0.042501, 0.096830, 0.23824", \
                        "0.010387, 0.011478, 0.014366, 0.022033, 0.042438, 0.096772, 0.23852");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0061854, -0.0072040, -0.010010, -0.017606, -0.037951, -0.092297, -0.23744", \
                        "-0.0062284, -0.0072378, -0.010032, -0.017614, -0.037954, -0.092301, -0.23744", \
                        "-0.0063027, -0.0073001, -0.010072, -0.017635, -0.037964, -0.092305, -0.23745", \
                        "-0.0063960, -0.0073932, -0.010145, -0.017676, -0.037979, -0.092312, -0.23745", \
                        "-0.0064799, -0.0074928, -0.010246, -0.017748, -0.038017, -0.092327, -0.23746", \
                        "-0.0065402, -0.0075706, -0.010348, -0.017852, -0.038081, -0.092357, -0.23747", \
                        "-0.0065753, -0.0076185, -0.010422, -0.017956, -0.038182, -0.092417, -0.23749");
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
                    values ("0.11419, 0.13522, 0.19015, 0.33396, 0.71357, 1.7232, 4.4173", \
                        "0.11876, 0.13972, 0.19446, 0.33810, 0.71776, 1.7276, 4.4217", \
                        "0.13106, 0.15186, 0.20621, 0.34948, 0.72926, 1.7395, 4.4340", \
                        "0.16415, 0.18472, 0.23888, 0.38174, 0.76136, 1.7721, 4.4672", \
                        "0.25208, 0.27256, 0.32648, 0.46903, 0.84809, 1.8588, 4.5546", \
                        "0.44521, 0.47689, 0.54229, 0.68477, 1.0633, 2.0732, 4.7691", \
                        "0.81784, 0.87449, 0.98796, 1.1878, 1.5704, 2.5794, 5.2744");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095824, 0.10434, 0.12225, 0.15874, 0.23692, 0.42787, 0.93345", \
                        "0.098173, 0.10674, 0.12474, 0.16122, 0.23939, 0.43042, 0.93588", \
                        "0.11301, 0.12176, 0.13989, 0.17642, 0.25459, 0.44553, 0.95113", \
                        "0.15507, 0.16407, 0.18257, 0.21935, 0.29757, 0.48859, 0.99415", \
                        "0.25289, 0.26234, 0.28153, 0.31901, 0.39755, 0.58863, 1.0942", \
                        "0.45404, 0.46799, 0.49431, 0.53890, 0.62082, 0.81209, 1.3175", \
                        "0.83581, 0.86231, 0.90654, 0.97463, 1.0864, 1.2996, 1.8041");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061975, 0.088792, 0.16074, 0.35328, 0.86727, 2.2403, 5.9068", \
                        "0.061985, 0.088791, 0.16076, 0.35325, 0.86731, 2.2403, 5.9067", \
                        "0.061965, 0.088741, 0.16071, 0.35325, 0.86732, 2.2403, 5.9068", \
                        "0.061979, 0.088678, 0.16071, 0.35317, 0.86729, 2.2404, 5.9068", \
                        "0.065768, 0.090186, 0.16079, 0.35333, 0.86739, 2.2404, 5.9067", \
                        "0.10902, 0.13123, 0.18425, 0.35591, 0.86731, 2.2403, 5.9069", \
                        "0.20033, 0.23486, 0.30305, 0.43413, 0.87531, 2.2405, 5.9068");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032648, 0.038533, 0.052411, 0.084932, 0.16944, 0.40858, 1.0659", \
                        "0.032773, 0.038618, 0.052465, 0.084932, 0.16943, 0.40856, 1.0660", \
                        "0.033061, 0.038856, 0.052509, 0.084890, 0.16940, 0.40857, 1.0659", \
                        "0.033763, 0.039309, 0.052799, 0.084986, 0.16943, 0.40855, 1.0661", \
                        "0.037585, 0.042392, 0.054898, 0.086055, 0.16980, 0.40860, 1.0660", \
                        "0.065609, 0.068216, 0.076590, 0.10068, 0.17549, 0.40944, 1.0660", \
                        "0.17155, 0.15120, 0.14218, 0.15867, 0.23036, 0.43566, 1.0668");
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
                    values ("0.11418, 0.13521, 0.19014, 0.33395, 0.71356, 1.7232, 4.4173", \
                        "0.11875, 0.13972, 0.19445, 0.33810, 0.71775, 1.7276, 4.4217", \
                        "0.13106, 0.15185, 0.20620, 0.34948, 0.72926, 1.7395, 4.4340", \
                        "0.16415, 0.18472, 0.23888, 0.38173, 0.76136, 1.7721, 4.4672", \
                        "0.25208, 0.27256, 0.32647, 0.46903, 0.84808, 1.8588, 4.5546", \
                        "0.44521, 0.47689, 0.54229, 0.68477, 1.0633, 2.0732, 4.7691", \
                        "0.81784, 0.87449, 0.98796, 1.1878, 1.5704, 2.5794, 5.2744");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095830, 0.10435, 0.12226, 0.15874, 0.23693, 0.42788, 0.93345", \
                        "0.098181, 0.10675, 0.12474, 0.16123, 0.23940, 0.43042, 0.93589", \
                        "0.11301, 0.12176, 0.13990, 0.17642, 0.25459, 0.44553, 0.95113", \
                        "0.15507, 0.16407, 0.18257, 0.21935, 0.29757, 0.48859, 0.99415", \
                        "0.25289, 0.26234, 0.28153, 0.31901, 0.39754, 0.58863, 1.0942", \
                        "0.45404, 0.46799, 0.49431, 0.53890, 0.62082, 0.81209, 1.3175", \
                        "0.83581, 0.86231, 0.90654, 0.97463, 1.0864, 1.2996, 1.8041");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061975, 0.088792, 0.16075, 0.35328, 0.86727, 2.2403, 5.9068", \
                        "0.061985, 0.088791, 0.16076, 0.35325, 0.86730, 2.2403, 5.9067", \
                        "0.061966, 0.088742, 0.16071, 0.35325, 0.86732, 2.2403, 5.9068", \
                        "0.061978, 0.088681, 0.16071, 0.35317, 0.86729, 2.2404, 5.9068", \
                        "0.065769, 0.090186, 0.16079, 0.35333, 0.86739, 2.2404, 5.9067", \
                        "0.10902, 0.13123, 0.18425, 0.35591, 0.86731, 2.2403, 5.9069", \
                        "0.20033, 0.23486, 0.30305, 0.43413, 0.87531, 2.2405, 5.9068");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032648, 0.038533, 0.052410, 0.084932, 0.16944, 0.40858, 1.0659", \
                        "0.032769, 0.038618, 0.052465, 0.084932, 0.16943, 0.40856, 1.0660", \
                        "0.033061, 0.038855, 0.052509, 0.084890, 0.16940, 0.40857, 1.0659", \
                        "0.033762, 0.039309, 0.052799, 0.084986, 0.16943, 0.40855, 1.0661", \
                        "0.037585, 0.042392, 0.054898, 0.086055, 0.16982, 0.40860, 1.0660", \
                        "0.065609, 0.068216, 0.076590, 0.10068, 0.17549, 0.40944, 1.0660", \
                        "0.17155, 0.15120, 0.14218, 0.15867, 0.23036, 0.43566, 1.0668");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10144, 0.12256, 0.17747, 0.32100, 0.70012, 1.7095, 4.4034", \
                        "0.10706, 0.12806, 0.18275, 0.32620, 0.70552, 1.7151, 4.4091", \
                        "0.12086, 0.14171, 0.19606, 0.33935, 0.71901, 1.7291, 4.4235", \
                        "0.15665, 0.17729, 0.23136, 0.37434, 0.75392, 1.7646, 4.4596", \
                        "0.24780, 0.26833, 0.32224, 0.46479, 0.84384, 1.8545, 4.5502", \
                        "0.44154, 0.47392, 0.54003, 0.68261, 1.0611, 2.0711, 4.7669", \
                        "0.81498, 0.87227, 0.98633, 1.1867, 1.5695, 2.5785, 5.2734");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11352, 0.12213, 0.14018, 0.17672, 0.25490, 0.44594, 0.95156", \
                        "0.11425, 0.12295, 0.14107, 0.17765, 0.25584, 0.44683, 0.95248", \
                        "0.12454, 0.13345, 0.15178, 0.18846, 0.26670, 0.45776, 0.96331", \
                        "0.16176, 0.17077, 0.18940, 0.22630, 0.30465, 0.49575, 1.0013", \
                        "0.25696, 0.26649, 0.28570, 0.32319, 0.40183, 0.59296, 1.0985", \
                        "0.45826, 0.47205, 0.49795, 0.54233, 0.62411, 0.81532, 1.3208", \
                        "0.84087, 0.86673, 0.91041, 0.97839, 1.0899, 1.3026, 1.8071");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061847, 0.088629, 0.16061, 0.35321, 0.86732, 2.2403, 5.9067", \
                        "0.061844, 0.088669, 0.16062, 0.35326, 0.86731, 2.2403, 5.9067", \
                        "0.061749, 0.088634, 0.16062, 0.35323, 0.86735, 2.2404, 5.9068", \
                        "0.061822, 0.088670, 0.16067, 0.35328, 0.86736, 2.2404, 5.9068", \
                        "0.067290, 0.091285, 0.16076, 0.35328, 0.86731, 2.2403, 5.9068", \
                        "0.11156, 0.13351, 0.18555, 0.35623, 0.86730, 2.2404, 5.9068", \
                        "0.20283, 0.23724, 0.30458, 0.43523, 0.87560, 2.2405, 5.9068");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032365, 0.038328, 0.052169, 0.084734, 0.16933, 0.40855, 1.0660", \
                        "0.032515, 0.038392, 0.052246, 0.084757, 0.16930, 0.40854, 1.0660", \
                        "0.032940, 0.038712, 0.052382, 0.084807, 0.16934, 0.40855, 1.0660", \
                        "0.033506, 0.039126, 0.052701, 0.084928, 0.16936, 0.40856, 1.0660", \
                        "0.036688, 0.041817, 0.054480, 0.085889, 0.16971, 0.40860, 1.0660", \
                        "0.063767, 0.066400, 0.075215, 0.099739, 0.17506, 0.40936, 1.0659", \
                        "0.16445, 0.14668, 0.13920, 0.15703, 0.22933, 0.43488, 1.0668");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0080032, 0.0091401, 0.012096, 0.019832, 0.040263, 0.094522, 0.23546", \
                        "0.0079937, 0.0091230, 0.012072, 0.019799, 0.040242, 0.094514, 0.23547", \
                        "0.0079507, 0.0090667, 0.011994, 0.019717, 0.040179, 0.094482, 0.23548", \
                        "0.0078889, 0.0089961, 0.011911, 0.019613, 0.040072, 0.094415, 0.23550", \
                        "0.0078354, 0.0089362, 0.011840, 0.019523, 0.039956, 0.094310, 0.23552", \
                        "0.0077967, 0.0088890, 0.011784, 0.019456, 0.039872, 0.094201, 0.23561", \
                        "0.0077580, 0.0088471, 0.011736, 0.019403, 0.039808, 0.094140, 0.23589");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0035930, -0.0046020, -0.0073965, -0.014980, -0.035320, -0.089661, -0.23480", \
                        "-0.0036253, -0.0046332, -0.0074163, -0.014990, -0.035323, -0.089665, -0.23481", \
                        "-0.0036926, -0.0046924, -0.0074567, -0.015010, -0.035330, -0.089670, -0.23481", \
                        "-0.0037751, -0.0047751, -0.0075242, -0.015047, -0.035348, -0.089678, -0.23481", \
                        "-0.0038504, -0.0048623, -0.0076147, -0.015115, -0.035384, -0.089692, -0.23482", \
                        "-0.0039066, -0.0049371, -0.0077140, -0.015216, -0.035446, -0.089721, -0.23483", \
                        "-0.0039401, -0.0049820, -0.0077860, -0.015320, -0.035546, -0.089781, -0.23486");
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
                    values ("0.10144, 0.12256, 0.17747, 0.32100, 0.70012, 1.7095, 4.4034", \
                        "0.10706, 0.12806, 0.18275, 0.32620, 0.70552, 1.7151, 4.4091", \
                        "0.12086, 0.14171, 0.19606, 0.33935, 0.71901, 1.7291, 4.4235", \
                        "0.15665, 0.17729, 0.23136, 0.37434, 0.75392, 1.7646, 4.4596", \
                        "0.24780, 0.26833, 0.32224, 0.46479, 0.84384, 1.8545, 4.5502", \
                        "0.44154, 0.47392, 0.54003, 0.68261, 1.0611, 2.0711, 4.7669", \
                        "0.81498, 0.87227, 0.98633, 1.1867, 1.5695, 2.5785, 5.2734");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11352, 0.12213, 0.14018, 0.17672, 0.25490, 0.44594, 0.95156", \
                        "0.11425, 0.12295, 0.14107, 0.17765, 0.25584, 0.44683, 0.95248", \
                        "0.12454, 0.13345, 0.15178, 0.18846, 0.26670, 0.45776, 0.96331", \
                        "0.16176, 0.17077, 0.18940, 0.22630, 0.30465, 0.49575, 1.0013", \
                        "0.25696, 0.26649, 0.28570, 0.32319, 0.40183, 0.59296, 1.0985", \
                        "0.45826, 0.47205, 0.49795, 0.54233, 0.62411, 0.81532, 1.3208", \
                        "0.84087, 0.86673, 0.91040, 0.97839, 1.0899, 1.3026, 1.8071");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061847, 0.088629, 0.16061, 0.35321, 0.86732, 2.2403, 5.9067", \
                        "0.061844, 0.088669, 0.16062, 0.35326, 0.86731, 2.2403, 5.9067", \
                        "0.061749, 0.088634, 0.16062, 0.35323, 0.86735, 2.2404, 5.9068", \
                        "0.061822, 0.088670, 0.16067, 0.35328, 0.86736, 2.2404, 5.9068", \
                        "0.067290, 0.091284, 0.16076, 0.35328, 0.86731, 2.2403, 5.9068", \
                        "0.11156, 0.13351, 0.18555, 0.35623, 0.86730, 2.2404, 5.9068", \
                        "0.20283, 0.23724, 0.30458, 0.43523, 0.87560, 2.2405, 5.9068");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032365, 0.038328, 0.052169, 0.084734, 0.16933, 0.40855, 1.0660", \
                        "0.032515, 0.038392, 0.052246, 0.084757, 0.16930, 0.40854, 1.0660", \
                        "0.032940, 0.038712, 0.052382, 0.084807, 0.16934, 0.40855, 1.0660", \
                        "0.033506, 0.039126, 0.052701, 0.084928, 0.16936, 0.40856, 1.0660", \
                        "0.036688, 0.041817, 0.054480, 0.085889, 0.16971, 0.40860, 1.0660", \
                        "0.063767, 0.066400, 0.075215, 0.099739, 0.17506, 0.40936, 1.0659", \
                        "0.16445, 0.14668, 0.13920, 0.15703, 0.22933, 0.43488, 1.0668");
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
                    values ("0.10144, 0.12256, 0.17747, 0.32100, 0.70012, 1.7095, 4.4034", \
                        "0.10701, 0.12806, 0.18275, 0.32620, 0.70552, 1.7151, 4.4091", \
                        "0.12086, 0.14171, 0.19606, 0.33935, 0.71901, 1.7291, 4.4235", \
                        "0.15665, 0.17729, 0.23136, 0.37434, 0.75392, 1.7646, 4.4596", \
                        "0.24780, 0.26833, 0.32224, 0.46479, 0.84384, 1.8545, 4.5502", \
                        "0.44154, 0.47392, 0.54003, 0.68261, 1.0611, 2.0711, 4.7669", \
                        "0.81498, 0.87227, 0.98633, 1.1867, 1.5695, 2.5785, 5.2734");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11352, 0.12213, 0.14018, 0.17672, 0.25490, 0.44594, 0.95156", \
                        "0.11425, 0.12295, 0.14107, 0.17765, 0.25584, 0.44683, 0.95248", \
                        "0.12454, 0.13345, 0.15178, 0.18846, 0.26670, 0.45776, 0.96331", \
                        "0.16176, 0.17077, 0.18940, 0.22630, 0.30465, 0.49575, 1.0013", \
                        "0.25696, 0.26649, 0.28570, 0.32319, 0.40183, 0.59296, 1.0985", \
                        "0.45826, 0.47205, 0.49795, 0.54233, 0.62411, 0.81532, 1.3208", \
                        "0.84087, 0.86673, 0.91041, 0.97839, 1.0899, 1.3026, 1.8071");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061847, 0.088629, 0.16061, 0.35321, 0.86732, 2.2403, 5.9067", \
                        "0.061677, 0.088669, 0.16062, 0.35326, 0.86731, 2.2403, 5.9067", \
                        "0.061749, 0.088633, 0.16062, 0.35323, 0.86735, 2.2404, 5.9068", \
                        "0.061822, 0.088670, 0.16067, 0.35328, 0.86736, 2.2404, 5.9068", \
                        "0.067290, 0.091285, 0.16076, 0.35328, 0.86731, 2.2403, 5.9068", \
                        "0.11156, 0.13351, 0.18555, 0.35623, 0.86730, 2.2404, 5.9068", \
                        "0.20283, 0.23724, 0.30458, 0.43523, 0.87560, 2.2405, 5.9068");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032365, 0.038328, 0.052169, 0.084734, 0.16933, 0.40855, 1.0660", \
                        "0.032515, 0.038392, 0.052246, 0.084757, 0.16930, 0.40854, 1.0660", \
                        "0.032940, 0.038712, 0.052382, 0.084807, 0.16934, 0.40855, 1.0660", \
                        "0.033506, 0.039126, 0.052701, 0.084928, 0.16936, 0.40856, 1.0660", \
                        "0.036688, 0.041817, 0.054480, 0.085889, 0.16971, 0.40860, 1.0660", \
                        "0.063767, 0.066400, 0.075215, 0.099739, 0.17506, 0.40936, 1.0659", \
                        "0.16445, 0.14668, 0.13920, 0.15703, 0.22933, 0.43488, 1.0668");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27483, 0.29538, 0.34932, 0.49180, 0.87028, 1.8797, 4.5741", \
                        "0.27943, 0.30000, 0.35389, 0.49644, 0.87489, 1.8843, 4.5787", \
                        "0.29425, 0.31479, 0.36874, 0.51126, 0.88972, 1.8991, 4.5934", \
                        "0.33376, 0.35433, 0.40825, 0.55077, 0.92933, 1.9387, 4.6330", \
                        "0.42880, 0.44936, 0.50332, 0.64583, 1.0244, 2.0338, 4.7280", \
                        "0.65005, 0.67058, 0.72463, 0.86732, 1.2461, 2.2553, 4.9493", \
                        "1.1061, 1.1266, 1.1806, 1.3233, 1.7023, 2.7118, 5.4055");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17983, 0.18858, 0.20667, 0.24279, 0.32045, 0.51132, 1.0169", \
                        "0.18453, 0.19329, 0.21139, 0.24752, 0.32518, 0.51608, 1.0216", \
                        "0.19927, 0.20804, 0.22610, 0.26224, 0.33986, 0.53077, 1.0363", \
                        "0.23837, 0.24709, 0.26516, 0.30128, 0.37891, 0.56974, 1.0753", \
                        "0.33267, 0.34136, 0.35940, 0.39562, 0.47331, 0.66423, 1.1698", \
                        "0.55170, 0.56062, 0.57901, 0.61559, 0.69350, 0.88441, 1.3900", \
                        "0.99099, 1.0030, 1.0268, 1.0702, 1.1540, 1.3470, 1.8521");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062195, 0.088873, 0.16077, 0.35329, 0.86737, 2.2404, 5.9068", \
                        "0.062203, 0.088907, 0.16076, 0.35325, 0.86734, 2.2404, 5.9068", \
                        "0.062208, 0.088870, 0.16081, 0.35330, 0.86737, 2.2404, 5.9068", \
                        "0.062206, 0.088906, 0.16078, 0.35317, 0.86736, 2.2404, 5.9068", \
                        "0.063006, 0.089619, 0.16121, 0.35333, 0.86738, 2.2404, 5.9068", \
                        "0.064367, 0.090650, 0.16248, 0.35472, 0.86768, 2.2404, 5.9067", \
                        "0.069587, 0.094257, 0.16387, 0.35564, 0.86956, 2.2410, 5.9069");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033814, 0.039676, 0.053277, 0.085374, 0.16959, 0.40859, 1.0660", \
                        "0.033792, 0.039675, 0.053286, 0.085364, 0.16958, 0.40854, 1.0660", \
                        "0.033684, 0.039486, 0.053241, 0.085397, 0.16958, 0.40854, 1.0660", \
                        "0.033511, 0.039503, 0.053179, 0.085362, 0.16958, 0.40859, 1.0660", \
                        "0.033253, 0.039313, 0.053009, 0.085316, 0.16956, 0.40858, 1.0660", \
                        "0.032868, 0.038666, 0.052389, 0.084289, 0.16841, 0.40831, 1.0661", \
                        "0.047654, 0.053907, 0.067996, 0.098320, 0.17835, 0.41146, 1.0661");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018155, 0.019270, 0.022150, 0.029821, 0.050242, 0.10451, 0.24505", \
                        "0.017935, 0.019039, 0.021990, 0.029617, 0.050047, 0.10427, 0.24487", \
                        "0.017751, 0.018852, 0.021770, 0.029452, 0.049850, 0.10408, 0.24471", \
                        "0.017627, 0.018730, 0.021637, 0.029321, 0.049733, 0.10395, 0.24466", \
                        "0.017538, 0.018639, 0.021549, 0.029233, 0.049643, 0.10389, 0.24462", \
                        "0.017477, 0.018579, 0.021490, 0.029178, 0.049594, 0.10386, 0.24478", \
                        "0.017396, 0.018501, 0.021415, 0.029117, 0.049552, 0.10386, 0.24530");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0062475, 0.0052670, 0.0025131, -0.0050035, -0.025332, -0.079773, -0.22498", \
                        "0.0060548, 0.0050765, 0.0023451, -0.0051980, -0.025525, -0.079881, -0.22487", \
                        "0.0058720, 0.0049059, 0.0021579, -0.0053738, -0.025691, -0.080058, -0.22521", \
                        "0.0057375, 0.0047629, 0.0020255, -0.0055163, -0.025833, -0.080185, -0.22533", \
                        "0.0056144, 0.0046219, 0.0018853, -0.0056339, -0.025934, -0.080280, -0.22543", \
                        "0.0054671, 0.0044634, 0.0017186, -0.0057742, -0.026039, -0.080359, -0.22550", \
                        "0.0053393, 0.0043263, 0.0015678, -0.0059210, -0.026154, -0.080437, -0.22556");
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
                    values ("0.27483, 0.29538, 0.34932, 0.49180, 0.87028, 1.8797, 4.5741", \
                        "0.27943, 0.30000, 0.35389, 0.49644, 0.87489, 1.8843, 4.5787", \
                        "0.29425, 0.31479, 0.36874, 0.51126, 0.88972, 1.8991, 4.5934", \
                        "0.33376, 0.35433, 0.40825, 0.55077, 0.92933, 1.9387, 4.6330", \
                        "0.42880, 0.44936, 0.50332, 0.64583, 1.0244, 2.0338, 4.7280", \
                        "0.65005, 0.67058, 0.72463, 0.86732, 1.2461, 2.2553, 4.9493", \
                        "1.1061, 1.1266, 1.1806, 1.3233, 1.7023, 2.7118, 5.4055");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14304, 0.15195, 0.17050, 0.20756, 0.28600, 0.47708, 0.98269", \
                        "0.14909, 0.15797, 0.17651, 0.21357, 0.29201, 0.48311, 0.98872", \
                        "0.16331, 0.17210, 0.19061, 0.22762, 0.30607, 0.49717, 1.0028", \
                        "0.19765, 0.20645, 0.22482, 0.26178, 0.34020, 0.53133, 1.0369", \
                        "0.27077, 0.27964, 0.29807, 0.33504, 0.41348, 0.60455, 1.1101", \
                        "0.37750, 0.38631, 0.40461, 0.44121, 0.51872, 0.70901, 1.2146", \
                        "0.53471, 0.54368, 0.56220, 0.59918, 0.67726, 0.86726, 1.3704");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062195, 0.088873, 0.16077, 0.35329, 0.86736, 2.2404, 5.9067", \
                        "0.062203, 0.088907, 0.16076, 0.35325, 0.86734, 2.2404, 5.9068", \
                        "0.062208, 0.088870, 0.16081, 0.35330, 0.86728, 2.2403, 5.9068", \
                        "0.062206, 0.088906, 0.16078, 0.35317, 0.86736, 2.2404, 5.9067", \
                        "0.062193, 0.088914, 0.16083, 0.35329, 0.86732, 2.2403, 5.9067", \
                        "0.062204, 0.088885, 0.16078, 0.35318, 0.86731, 2.2403, 5.9067", \
                        "0.062469, 0.088937, 0.16055, 0.35320, 0.86735, 2.2404, 5.9069");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033814, 0.039676, 0.053277, 0.085374, 0.16959, 0.40859, 1.0660", \
                        "0.033792, 0.039675, 0.053286, 0.085364, 0.16958, 0.40854, 1.0660", \
                        "0.033684, 0.039486, 0.053241, 0.085397, 0.16958, 0.40854, 1.0660", \
                        "0.033511, 0.039503, 0.053179, 0.085362, 0.16958, 0.40859, 1.0660", \
                        "0.033253, 0.039313, 0.053009, 0.085316, 0.16956, 0.40858, 1.0660", \
                        "0.032868, 0.038666, 0.052389, 0.084289, 0.16786, 0.40772, 1.0661", \
                        "0.033323, 0.039131, 0.052928, 0.085044, 0.16883, 0.40638, 1.0638");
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
                    values ("0.10885, 0.13073, 0.18689, 0.33111, 0.71001, 1.7190, 4.4126", \
                        "0.11484, 0.13661, 0.19269, 0.33717, 0.71625, 1.7251, 4.4187", \
                        "0.12808, 0.14970, 0.20542, 0.35017, 0.73001, 1.7392, 4.4327", \
                        "0.15863, 0.17985, 0.23523, 0.37999, 0.76073, 1.7707, 4.4645", \
                        "0.21351, 0.23478, 0.29002, 0.43443, 0.81554, 1.8265, 4.5209", \
                        "0.30396, 0.32505, 0.38020, 0.52492, 0.90593, 1.9175, 4.6128", \
                        "0.45091, 0.47239, 0.52720, 0.67113, 1.0524, 2.0645, 4.7604");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17983, 0.18858, 0.20667, 0.24279, 0.32045, 0.51132, 1.0169", \
                        "0.18453, 0.19329, 0.21139, 0.24752, 0.32518, 0.51608, 1.0216", \
                        "0.19927, 0.20804, 0.22610, 0.26224, 0.33986, 0.53077, 1.0363", \
                        "0.23837, 0.24709, 0.26516, 0.30128, 0.37891, 0.56974, 1.0753", \
                        "0.33267, 0.34136, 0.35940, 0.39562, 0.47331, 0.66423, 1.1698", \
                        "0.55170, 0.56062, 0.57901, 0.61559, 0.69350, 0.88441, 1.3900", \
                        "0.99099, 1.0030, 1.0268, 1.0702, 1.1540, 1.3470, 1.8521");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061791, 0.088595, 0.16073, 0.35326, 0.86737, 2.2403, 5.9068", \
                        "0.061745, 0.088639, 0.16068, 0.35322, 0.86731, 2.2403, 5.9068", \
                        "0.061703, 0.088611, 0.16066, 0.35327, 0.86737, 2.2404, 5.9068", \
                        "0.061784, 0.088642, 0.16071, 0.35316, 0.86734, 2.2403, 5.9068", \
                        "0.063006, 0.089619, 0.16121, 0.35333, 0.86738, 2.2404, 5.9068", \
                        "0.064367, 0.090650, 0.16248, 0.35472, 0.86768, 2.2404, 5.9067", \
                        "0.069587, 0.094257, 0.16387, 0.35564, 0.86956, 2.2410, 5.9069");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030299, 0.036051, 0.049786, 0.082707, 0.16819, 0.40832, 1.0660", \
                        "0.030305, 0.036049, 0.049807, 0.082708, 0.16820, 0.40829, 1.0660", \
                        "0.030302, 0.035977, 0.049772, 0.082669, 0.16820, 0.40830, 1.0660", \
                        "0.030327, 0.036069, 0.049837, 0.082687, 0.16818, 0.40834, 1.0660", \
                        "0.030460, 0.036168, 0.049958, 0.082730, 0.16819, 0.40827, 1.0660", \
                        "0.032419, 0.037929, 0.051247, 0.083391, 0.16841, 0.40831, 1.0659", \
                        "0.047654, 0.053907, 0.067996, 0.098320, 0.17835, 0.41146, 1.0661");
                }
            }
        }
    }
}
