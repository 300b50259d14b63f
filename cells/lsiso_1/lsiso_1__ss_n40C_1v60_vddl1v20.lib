/* gatelabs standard cells at ss_n40C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_n40C_1v60_vddl1v20") {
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
    operating_conditions ("ss_n40C_1v60_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.014237;
        leakage_power () {
            value : 0.013097;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.013097;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.015194;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.015562;
            when : "A&SLEEP";
        }
        is_level_shifter : true;
        level_shifter_type : "LH";
        pg_pin ("VDDL") {
            pg_type : "primary_power";
            voltage_name : "VDDL";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            std_cell_main_rail : true;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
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
            capacitance : 0.0041949;
            rise_capacitance : 0.0041921;
            fall_capacitance : 0.0041977;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019954;
            rise_capacitance : 0.0019876;
            fall_capacitance : 0.0020031;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.028659;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            output_signal_level : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19308, 0.22680, 0.31510, 0.54520, 1.1502, 2.7587, 7.0503", \
                        "0.20057, 0.23428, 0.32260, 0.55272, 1.1578, 2.7663, 7.0578", \
                        "0.21824, 0.25186, 0.33995, 0.56994, 1.1753, 2.7840, 7.0756", \
                        "0.25971, 0.29303, 0.38051, 0.61017, 1.2160, 2.8255, 7.1175", \
                        "0.35913, 0.39213, 0.47919, 0.70842, 1.3146, 2.9252, 7.2182", \
                        "0.58601, 0.61877, 0.70538, 0.93399, 1.5399, 3.1512, 7.4453", \
                        "1.0875, 1.1202, 1.2063, 1.4341, 2.0392, 3.6505, 7.9457");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.1984, 1.2089, 1.2310, 1.2734, 1.3554, 1.5352, 1.9928", \
                        "1.1993, 1.2098, 1.2320, 1.2743, 1.3563, 1.5362, 1.9938", \
                        "1.2087, 1.2193, 1.2414, 1.2838, 1.3657, 1.5456, 2.0032", \
                        "1.2460, 1.2567, 1.2788, 1.3211, 1.4031, 1.5829, 2.0406", \
                        "1.3524, 1.3629, 1.3848, 1.4269, 1.5088, 1.6882, 2.1462", \
                        "1.6125, 1.6230, 1.6450, 1.6871, 1.7689, 1.9482, 2.4057", \
                        "2.2234, 2.2340, 2.2559, 2.2981, 2.3799, 2.5596, 3.0166");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12354, 0.16387, 0.27247, 0.56348, 1.3415, 3.4200, 8.9703", \
                        "0.12375, 0.16397, 0.27233, 0.56350, 1.3415, 3.4200, 8.9703", \
                        "0.12374, 0.16397, 0.27231, 0.56353, 1.3415, 3.4200, 8.9703", \
                        "0.12365, 0.16378, 0.27253, 0.56351, 1.3415, 3.4200, 8.9703", \
                        "0.12361, 0.16391, 0.27255, 0.56345, 1.3415, 3.4200, 8.9702", \
                        "0.12401, 0.16420, 0.27253, 0.56365, 1.3415, 3.4201, 8.9703", \
                        "0.12706, 0.16617, 0.27340, 0.56399, 1.3415, 3.4201, 8.9703");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049225, 0.055118, 0.068853, 0.10026, 0.17589, 0.38277, 0.96764", \
                        "0.049301, 0.055301, 0.068912, 0.10022, 0.17596, 0.38278, 0.96765", \
                        "0.049347, 0.055143, 0.068886, 0.10029, 0.17599, 0.38277, 0.96769", \
                        "0.049145, 0.055133, 0.068988, 0.10028, 0.17603, 0.38279, 0.96769", \
                        "0.049235, 0.055342, 0.068968, 0.10033, 0.17599, 0.38279, 0.96762", \
                        "0.049418, 0.055355, 0.068956, 0.10038, 0.17603, 0.38279, 0.96765", \
                        "0.049253, 0.055077, 0.068929, 0.10040, 0.17607, 0.38279, 0.96764");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022368, 0.023503, 0.026477, 0.034291, 0.054715, 0.10515, 0.20402", \
                        "0.022303, 0.023437, 0.026414, 0.034180, 0.054652, 0.10510, 0.20401", \
                        "0.022246, 0.023374, 0.026338, 0.034116, 0.054598, 0.10508, 0.20405", \
                        "0.022345, 0.023459, 0.026419, 0.034162, 0.054663, 0.10523, 0.20443", \
                        "0.023481, 0.024588, 0.027512, 0.035261, 0.055780, 0.10651, 0.20614", \
                        "0.027677, 0.028771, 0.031682, 0.039406, 0.059905, 0.11095, 0.21162", \
                        "0.037990, 0.039086, 0.041973, 0.049660, 0.070132, 0.12181, 0.22505");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038657, 0.037691, 0.035036, 0.027651, 0.0074637, -0.046856, -0.19201", \
                        "0.038100, 0.037145, 0.034481, 0.027097, 0.0068981, -0.047417, -0.19254", \
                        "0.037325, 0.036380, 0.033698, 0.026326, 0.0061201, -0.048160, -0.19336", \
                        "0.036585, 0.035607, 0.032954, 0.025551, 0.0053475, -0.048974, -0.19409", \
                        "0.036007, 0.035044, 0.032371, 0.024966, 0.0047684, -0.049565, -0.19470", \
                        "0.035575, 0.034608, 0.031935, 0.024520, 0.0043215, -0.049996, -0.19514", \
                        "0.035236, 0.034273, 0.031586, 0.024171, 0.0039601, -0.050329, -0.19547");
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
                    values ("0.19308, 0.22680, 0.31510, 0.54520, 1.1502, 2.7587, 7.0503", \
                        "0.20057, 0.23428, 0.32260, 0.55272, 1.1578, 2.7663, 7.0578", \
                        "0.21824, 0.25186, 0.33995, 0.56994, 1.1753, 2.7840, 7.0756", \
                        "0.25971, 0.29303, 0.38051, 0.61017, 1.2160, 2.8255, 7.1175", \
                        "0.35913, 0.39213, 0.47919, 0.70842, 1.3146, 2.9252, 7.2182", \
                        "0.58601, 0.61877, 0.70538, 0.93399, 1.5399, 3.1512, 7.4453", \
                        "1.0875, 1.1202, 1.2063, 1.4341, 2.0392, 3.6505, 7.9457");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.1984, 1.2089, 1.2310, 1.2734, 1.3554, 1.5352, 1.9928", \
                        "1.1993, 1.2098, 1.2320, 1.2743, 1.3563, 1.5362, 1.9938", \
                        "1.2087, 1.2193, 1.2414, 1.2838, 1.3657, 1.5456, 2.0032", \
                        "1.2460, 1.2567, 1.2788, 1.3211, 1.4031, 1.5829, 2.0406", \
                        "1.3524, 1.3629, 1.3848, 1.4269, 1.5088, 1.6882, 2.1462", \
                        "1.6125, 1.6230, 1.6450, 1.6871, 1.7689, 1.9482, 2.4057", \
                        "2.2234, 2.2340, 2.2559, 2.2981, 2.3799, 2.5596, 3.0166");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12354, 0.16387, 0.27247, 0.56348, 1.3415, 3.4200, 8.9703", \
                        "0.12375, 0.16397, 0.27233, 0.56350, 1.3415, 3.4200, 8.9703", \
                        "0.12374, 0.16397, 0.27231, 0.56353, 1.3415, 3.4200, 8.9703", \
                        "0.12365, 0.16378, 0.27253, 0.56351, 1.3415, 3.4200, 8.9703", \
                        "0.12361, 0.16391, 0.27255, 0.56345, 1.3415, 3.4200, 8.9702", \
                        "0.12401, 0.16420, 0.27253, 0.56365, 1.3415, 3.4201, 8.9703", \
                        "0.12706, 0.16617, 0.27340, 0.56399, 1.3415, 3.4201, 8.9703");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049225, 0.055118, 0.068853, 0.10026, 0.17589, 0.38277, 0.96764", \
                        "0.049301, 0.055301, 0.068912, 0.10022, 0.17596, 0.38278, 0.96765", \
                        "0.049347, 0.055143, 0.068886, 0.10029, 0.17599, 0.38277, 0.96769", \
                        "0.049145, 0.055133, 0.068988, 0.10028, 0.17603, 0.38279, 0.96769", \
                        "0.049235, 0.055342, 0.068968, 0.10033, 0.17599, 0.38279, 0.96762", \
                        "0.049418, 0.055355, 0.068956, 0.10038, 0.17603, 0.38279, 0.96765", \
                        "0.049253, 0.055077, 0.068929, 0.10040, 0.17607, 0.38279, 0.96764");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14930, 0.18216, 0.26830, 0.49520, 1.0979, 2.7051, 6.9962", \
                        "0.15387, 0.18682, 0.27353, 0.50148, 1.1050, 2.7128, 7.0041", \
                        "0.16931, 0.20197, 0.28848, 0.51703, 1.1218, 2.7304, 7.0222", \
                        "0.20910, 0.24140, 0.32731, 0.55537, 1.1608, 2.7708, 7.0633", \
                        "0.29848, 0.33064, 0.41606, 0.64328, 1.2482, 2.8589, 7.1528", \
                        "0.49434, 0.53028, 0.61691, 0.84380, 1.4478, 3.0581, 7.3530", \
                        "0.89278, 0.94330, 1.0577, 1.3046, 1.9092, 3.5190, 7.8136");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020163, 0.023944, 0.033585, 0.058257, 0.12281, 0.29418, 0.75117", \
                        "0.026267, 0.029993, 0.039583, 0.064234, 0.12878, 0.30017, 0.75711", \
                        "0.040385, 0.044299, 0.053655, 0.078202, 0.14273, 0.31405, 0.77108", \
                        "0.064943, 0.071071, 0.084412, 0.11077, 0.17512, 0.34640, 0.80322", \
                        "0.10466, 0.11452, 0.13598, 0.17719, 0.25030, 0.42120, 0.87786", \
                        "0.16711, 0.18360, 0.21904, 0.28620, 0.40179, 0.59456, 1.0504", \
                        "0.25905, 0.28776, 0.34866, 0.46147, 0.65021, 0.95234, 1.4497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12102, 0.16217, 0.27147, 0.56310, 1.3415, 3.4200, 8.9703", \
                        "0.12131, 0.16195, 0.27139, 0.56307, 1.3415, 3.4200, 8.9703", \
                        "0.12134, 0.16219, 0.27150, 0.56302, 1.3415, 3.4200, 8.9702", \
                        "0.12095, 0.16226, 0.27139, 0.56310, 1.3415, 3.4200, 8.9702", \
                        "0.12144, 0.16235, 0.27153, 0.56306, 1.3416, 3.4200, 8.9703", \
                        "0.14197, 0.17787, 0.27798, 0.56313, 1.3416, 3.4201, 8.9703", \
                        "0.20509, 0.24467, 0.34054, 0.59153, 1.3416, 3.4201, 8.9703");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015425, 0.019834, 0.031464, 0.062384, 0.14538, 0.36758, 0.96137", \
                        "0.015162, 0.019590, 0.031329, 0.062365, 0.14538, 0.36758, 0.96143", \
                        "0.018089, 0.021563, 0.031829, 0.062272, 0.14538, 0.36758, 0.96130", \
                        "0.028554, 0.032793, 0.041915, 0.066402, 0.14535, 0.36758, 0.96140", \
                        "0.047557, 0.054170, 0.068116, 0.094952, 0.15712, 0.36761, 0.96136", \
                        "0.083592, 0.093887, 0.11553, 0.15625, 0.22716, 0.39286, 0.96137", \
                        "0.15469, 0.17175, 0.20640, 0.26841, 0.37425, 0.55310, 1.0072");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0076203, 0.0087313, 0.011647, 0.019323, 0.039689, 0.090274, 0.18979", \
                        "0.0075038, 0.0086175, 0.011553, 0.019265, 0.039678, 0.090279, 0.18984", \
                        "0.0073988, 0.0085108, 0.011432, 0.019173, 0.039603, 0.090299, 0.18998", \
                        "0.0073300, 0.0084189, 0.011317, 0.019042, 0.039507, 0.090282, 0.19018", \
                        "0.0072761, 0.0083594, 0.011250, 0.018941, 0.039385, 0.090355, 0.19082", \
                        "0.0072401, 0.0083215, 0.011201, 0.018869, 0.039286, 0.090584, 0.19239", \
                        "0.0072079, 0.0082920, 0.011167, 0.018822, 0.039224, 0.091159, 0.19591");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00039004, -0.00067307, -0.0035255, -0.011147, -0.031491, -0.085829, -0.23095", \
                        "0.00034806, -0.00071192, -0.0035666, -0.011183, -0.031529, -0.085877, -0.23092", \
                        "0.00029186, -0.00076971, -0.0036177, -0.011228, -0.031564, -0.085900, -0.23102", \
                        "0.00021330, -0.00084146, -0.0036692, -0.011262, -0.031592, -0.085928, -0.23104", \
                        "0.00010231, -0.00094252, -0.0037532, -0.011319, -0.031624, -0.085942, -0.23105", \
                        "-0.0000069344, -0.0010518, -0.0038574, -0.011402, -0.031674, -0.085965, -0.23107", \
                        "-0.000081839, -0.0011344, -0.0039522, -0.011503, -0.031753, -0.086010, -0.23108");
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
                    values ("0.14930, 0.18216, 0.26830, 0.49520, 1.0979, 2.7051, 6.9962", \
                        "0.15387, 0.18682, 0.27353, 0.50148, 1.1050, 2.7128, 7.0041", \
                        "0.16931, 0.20197, 0.28848, 0.51703, 1.1218, 2.7304, 7.0222", \
                        "0.20910, 0.24140, 0.32731, 0.55537, 1.1608, 2.7708, 7.0633", \
                        "0.29848, 0.33064, 0.41606, 0.64328, 1.2482, 2.8589, 7.1528", \
                        "0.49434, 0.53028, 0.61691, 0.84380, 1.4478, 3.0581, 7.3530", \
                        "0.89278, 0.94330, 1.0577, 1.3046, 1.9092, 3.5190, 7.8136");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020163, 0.023944, 0.033585, 0.058257, 0.12281, 0.29418, 0.75117", \
                        "0.026267, 0.029993, 0.039583, 0.064234, 0.12878, 0.30017, 0.75711", \
                        "0.040385, 0.044299, 0.053655, 0.078202, 0.14273, 0.31405, 0.77108", \
                        "0.064943, 0.071071, 0.084412, 0.11077, 0.17512, 0.34640, 0.80322", \
                        "0.10466, 0.11452, 0.13598, 0.17719, 0.25030, 0.42120, 0.87786", \
                        "0.16711, 0.18360, 0.21904, 0.28620, 0.40179, 0.59456, 1.0504", \
                        "0.25905, 0.28776, 0.34866, 0.46147, 0.65021, 0.95234, 1.4497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12102, 0.16217, 0.27147, 0.56310, 1.3415, 3.4200, 8.9703", \
                        "0.12131, 0.16195, 0.27139, 0.56307, 1.3415, 3.4200, 8.9703", \
                        "0.12134, 0.16219, 0.27150, 0.56302, 1.3415, 3.4200, 8.9702", \
                        "0.12095, 0.16226, 0.27139, 0.56310, 1.3415, 3.4200, 8.9702", \
                        "0.12144, 0.16235, 0.27153, 0.56306, 1.3416, 3.4200, 8.9703", \
                        "0.14197, 0.17787, 0.27798, 0.56313, 1.3416, 3.4201, 8.9703", \
                        "0.20509, 0.24467, 0.34054, 0.59153, 1.3416, 3.4201, 8.9703");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015425, 0.019834, 0.031464, 0.062384, 0.14538, 0.36758, 0.96137", \
                        "0.015162, 0.019590, 0.031329, 0.062365, 0.14538, 0.36758, 0.96143", \
                        "0.018089, 0.021563, 0.031829, 0.062272, 0.14538, 0.36758, 0.96130", \
                        "0.028554, 0.032793, 0.041915, 0.066402, 0.14535, 0.36758, 0.96140", \
                        "0.047557, 0.054170, 0.068116, 0.094952, 0.15712, 0.36761, 0.96136", \
                        "0.083592, 0.093887, 0.11553, 0.15625, 0.22716, 0.39286, 0.96137", \
                        "0.15469, 0.17175, 0.20640, 0.26841, 0.37425, 0.55310, 1.0072");
                }
            }
        }
    }
}
