/* gatelabs standard cells at ff_027C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_027C_1v95_vddl1v40") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
        cell_leakage_power : 0.038714;
        leakage_power () {
            value : 0.040277;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.039707;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.037505;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.037367;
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
            capacitance : 0.0047781;
            rise_capacitance : 0.0047787;
            fall_capacitance : 0.0047774;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023723;
            rise_capacitance : 0.0023683;
            fall_capacitance : 0.0023763;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.070146;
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
                    values ("0.078211, 0.090967, 0.12365, 0.20818, 0.42964, 1.0181, 2.5880", \
                        "0.084118, 0.096843, 0.12944, 0.21398, 0.43557, 1.0240, 2.5940", \
                        "0.098130, 0.11067, 0.14306, 0.22767, 0.44951, 1.0383, 2.6082", \
                        "0.12957, 0.14187, 0.17383, 0.25814, 0.48030, 1.0695, 2.6399", \
                        "0.19243, 0.20455, 0.23594, 0.31939, 0.54122, 1.1308, 2.7015", \
                        "0.31770, 0.32993, 0.36064, 0.44273, 0.66318, 1.2522, 2.8232", \
                        "0.56859, 0.58166, 0.61228, 0.69277, 0.91096, 1.4980, 3.0683");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22854, 0.23427, 0.24699, 0.27288, 0.32604, 0.44907, 0.76853", \
                        "0.23191, 0.23762, 0.25034, 0.27624, 0.32941, 0.45246, 0.77201", \
                        "0.24391, 0.24964, 0.26233, 0.28821, 0.34138, 0.46443, 0.78392", \
                        "0.27708, 0.28277, 0.29545, 0.32133, 0.37450, 0.49753, 0.81715", \
                        "0.35591, 0.36164, 0.37427, 0.40012, 0.45327, 0.57630, 0.89606", \
                        "0.49958, 0.50531, 0.51803, 0.54399, 0.59725, 0.72025, 1.0399", \
                        "0.74278, 0.74845, 0.76117, 0.78713, 0.84041, 0.96369, 1.2836");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059425, 0.075595, 0.11941, 0.23686, 0.55093, 1.3897, 3.6300", \
                        "0.059397, 0.075635, 0.11937, 0.23663, 0.55090, 1.3897, 3.6301", \
                        "0.059384, 0.075666, 0.11938, 0.23685, 0.55087, 1.3898, 3.6301", \
                        "0.059614, 0.075758, 0.11942, 0.23688, 0.55086, 1.3898, 3.6300", \
                        "0.062324, 0.077607, 0.11993, 0.23694, 0.55085, 1.3898, 3.6302", \
                        "0.069125, 0.082535, 0.12204, 0.23732, 0.55117, 1.3897, 3.6302", \
                        "0.077824, 0.090089, 0.12623, 0.23782, 0.55159, 1.3902, 3.6303");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028185, 0.032248, 0.041890, 0.064477, 0.12127, 0.27762, 0.71258", \
                        "0.028204, 0.032254, 0.041895, 0.064501, 0.12120, 0.27761, 0.71241", \
                        "0.028220, 0.032244, 0.041905, 0.064497, 0.12125, 0.27764, 0.71221", \
                        "0.028204, 0.032253, 0.041905, 0.064512, 0.12120, 0.27764, 0.71225", \
                        "0.028178, 0.032230, 0.041896, 0.064499, 0.12126, 0.27789, 0.71193", \
                        "0.028370, 0.032414, 0.042114, 0.064758, 0.12132, 0.27782, 0.71258", \
                        "0.028334, 0.032391, 0.042089, 0.064703, 0.12150, 0.27827, 0.71326");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029119, 0.030815, 0.035259, 0.046810, 0.077219, 0.15802, 0.37303", \
                        "0.029144, 0.030836, 0.035267, 0.046832, 0.077251, 0.15806, 0.37307", \
                        "0.029615, 0.031281, 0.035686, 0.047246, 0.077712, 0.15855, 0.37359", \
                        "0.031667, 0.033298, 0.037637, 0.049157, 0.079671, 0.16059, 0.37567", \
                        "0.036867, 0.038442, 0.042689, 0.054096, 0.084556, 0.16553, 0.38070", \
                        "0.048232, 0.049742, 0.053869, 0.065076, 0.095350, 0.17626, 0.39154", \
                        "0.071016, 0.072489, 0.076520, 0.087516, 0.11743, 0.19809, 0.41341");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043209, 0.041690, 0.037631, 0.026557, -0.0035287, -0.084202, -0.29978", \
                        "0.042438, 0.040919, 0.036855, 0.025778, -0.0042918, -0.084970, -0.30055", \
                        "0.041678, 0.040154, 0.036082, 0.024994, -0.0050781, -0.085749, -0.30132", \
                        "0.041092, 0.039572, 0.035493, 0.024396, -0.0056763, -0.086345, -0.30191", \
                        "0.041590, 0.040058, 0.035973, 0.024873, -0.0052044, -0.085860, -0.30143", \
                        "0.043856, 0.042319, 0.038238, 0.027132, -0.0029328, -0.083592, -0.29916", \
                        "0.048619, 0.047072, 0.042980, 0.031890, 0.0018289, -0.078819, -0.29438");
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
                    values ("0.078211, 0.090967, 0.12365, 0.20818, 0.42964, 1.0181, 2.5880", \
                        "0.084118, 0.096843, 0.12944, 0.21398, 0.43557, 1.0240, 2.5940", \
                        "0.098130, 0.11067, 0.14306, 0.22767, 0.44951, 1.0383, 2.6082", \
                        "0.12957, 0.14187, 0.17383, 0.25814, 0.48030, 1.0695, 2.6399", \
                        "0.19243, 0.20455, 0.23594, 0.31939, 0.54122, 1.1308, 2.7015", \
                        "0.31770, 0.32993, 0.36064, 0.44273, 0.66318, 1.2522, 2.8232", \
                        "0.56859, 0.58166, 0.61228, 0.69277, 0.91096, 1.4980, 3.0683");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22854, 0.23427, 0.24699, 0.27288, 0.32604, 0.44907, 0.76853", \
                        "0.23191, 0.23762, 0.25034, 0.27624, 0.32941, 0.45246, 0.77201", \
                        "0.24391, 0.24964, 0.26233, 0.28821, 0.34138, 0.46443, 0.78392", \
                        "0.27708, 0.28277, 0.29545, 0.32133, 0.37450, 0.49753, 0.81715", \
                        "0.35591, 0.36164, 0.37427, 0.40012, 0.45327, 0.57630, 0.89606", \
                        "0.49958, 0.50531, 0.51803, 0.54399, 0.59725, 0.72025, 1.0399", \
                        "0.74278, 0.74845, 0.76117, 0.78713, 0.84041, 0.96369, 1.2836");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059425, 0.075595, 0.11941, 0.23686, 0.55093, 1.3897, 3.6300", \
                        "0.059397, 0.075635, 0.11937, 0.23663, 0.55090, 1.3897, 3.6301", \
                        "0.059384, 0.075666, 0.11938, 0.23685, 0.55087, 1.3898, 3.6301", \
                        "0.059614, 0.075758, 0.11942, 0.23688, 0.55086, 1.3898, 3.6300", \
                        "0.062324, 0.077607, 0.11993, 0.23694, 0.55085, 1.3898, 3.6302", \
                        "0.069125, 0.082535, 0.12204, 0.23732, 0.55117, 1.3897, 3.6302", \
                        "0.077824, 0.090089, 0.12623, 0.23782, 0.55159, 1.3902, 3.6303");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028185, 0.032248, 0.041890, 0.064477, 0.12127, 0.27762, 0.71258", \
                        "0.028204, 0.032254, 0.041895, 0.064501, 0.12120, 0.27761, 0.71241", \
                        "0.028220, 0.032244, 0.041905, 0.064497, 0.12125, 0.27764, 0.71221", \
                        "0.028204, 0.032253, 0.041905, 0.064512, 0.12120, 0.27764, 0.71225", \
                        "0.028178, 0.032230, 0.041896, 0.064499, 0.12126, 0.27789, 0.71193", \
                        "0.028370, 0.032414, 0.042114, 0.064758, 0.12132, 0.27782, 0.71258", \
                        "0.028334, 0.032391, 0.042089, 0.064703, 0.12150, 0.27827, 0.71326");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063395, 0.075860, 0.10801, 0.19167, 0.41259, 1.0008, 2.5706", \
                        "0.066854, 0.079179, 0.11141, 0.19560, 0.41701, 1.0054, 2.5754", \
                        "0.075773, 0.087887, 0.11985, 0.20405, 0.42600, 1.0150, 2.5852", \
                        "0.094466, 0.10763, 0.13955, 0.22334, 0.44537, 1.0350, 2.6057", \
                        "0.12532, 0.14207, 0.18132, 0.26970, 0.49125, 1.0809, 2.6523", \
                        "0.18855, 0.20930, 0.25852, 0.36727, 0.60192, 1.1899, 2.7604", \
                        "0.31960, 0.34593, 0.40798, 0.54552, 0.83504, 1.4497, 3.0155");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016364, 0.019137, 0.026099, 0.043634, 0.089153, 0.20975, 0.53093", \
                        "0.020702, 0.023303, 0.030127, 0.047639, 0.093165, 0.21377, 0.53496", \
                        "0.027852, 0.031514, 0.039694, 0.057242, 0.10269, 0.22325, 0.54441", \
                        "0.034522, 0.039986, 0.052320, 0.077282, 0.12508, 0.24532, 0.56638", \
                        "0.035715, 0.043774, 0.062119, 0.099815, 0.16974, 0.29689, 0.61722", \
                        "0.017836, 0.029646, 0.056816, 0.11298, 0.21836, 0.40266, 0.73574", \
                        "-0.053189, -0.035963, 0.0040287, 0.087260, 0.24443, 0.52179, 0.99168");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057962, 0.074598, 0.11889, 0.23667, 0.55086, 1.3898, 3.6300", \
                        "0.057846, 0.074597, 0.11885, 0.23679, 0.55080, 1.3897, 3.6302", \
                        "0.058080, 0.074600, 0.11888, 0.23677, 0.55089, 1.3898, 3.6300", \
                        "0.065753, 0.080192, 0.12100, 0.23671, 0.55085, 1.3897, 3.6301", \
                        "0.089522, 0.10418, 0.14117, 0.24536, 0.55075, 1.3898, 3.6302", \
                        "0.12721, 0.14431, 0.18767, 0.29270, 0.57020, 1.3899, 3.6302", \
                        "0.19726, 0.21571, 0.26468, 0.38825, 0.67493, 1.4261, 3.6303");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014071, 0.017442, 0.026186, 0.049374, 0.11135, 0.27680, 0.71761", \
                        "0.015121, 0.018017, 0.026176, 0.049340, 0.11133, 0.27685, 0.71774", \
                        "0.022031, 0.024700, 0.031075, 0.050935, 0.11132, 0.27661, 0.71762", \
                        "0.034740, 0.038508, 0.047244, 0.065792, 0.11638, 0.27662, 0.71762", \
                        "0.057165, 0.062694, 0.075367, 0.10145, 0.15218, 0.28678, 0.71767", \
                        "0.098428, 0.10683, 0.12535, 0.16302, 0.23440, 0.36787, 0.73457", \
                        "0.17755, 0.19074, 0.21869, 0.27370, 0.37606, 0.56281, 0.90700");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013802, 0.015485, 0.019868, 0.031316, 0.061642, 0.14240, 0.35740", \
                        "0.013570, 0.015241, 0.019641, 0.031162, 0.061562, 0.14237, 0.35739", \
                        "0.013399, 0.015042, 0.019402, 0.030931, 0.061413, 0.14230, 0.35736", \
                        "0.013277, 0.014901, 0.019221, 0.030689, 0.061183, 0.14216, 0.35731", \
                        "0.013587, 0.015140, 0.019342, 0.030662, 0.061013, 0.14197, 0.35723", \
                        "0.015895, 0.017247, 0.021081, 0.031885, 0.061646, 0.14214, 0.35728", \
                        "0.022740, 0.023780, 0.026991, 0.036828, 0.065304, 0.14433, 0.35836");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00048829, -0.0010910, -0.0053177, -0.016626, -0.046847, -0.12756, -0.34313", \
                        "0.00033859, -0.0012290, -0.0054373, -0.016726, -0.046933, -0.12764, -0.34321", \
                        "0.00018874, -0.0013706, -0.0055581, -0.016817, -0.047000, -0.12770, -0.34326", \
                        "0.00018638, -0.0013919, -0.0055984, -0.016859, -0.047031, -0.12772, -0.34328", \
                        "0.00085363, -0.00080833, -0.0051625, -0.016595, -0.046889, -0.12765, -0.34325", \
                        "0.0034261, 0.0016343, -0.0030314, -0.015010, -0.045917, -0.12712, -0.34298", \
                        "0.010619, 0.0086499, 0.0035570, -0.0093454, -0.041793, -0.12465, -0.34166");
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
                    values ("0.063395, 0.075860, 0.10801, 0.19167, 0.41259, 1.0008, 2.5706", \
                        "0.066854, 0.079179, 0.11141, 0.19560, 0.41701, 1.0054, 2.5754", \
                        "0.075773, 0.087887, 0.11985, 0.20405, 0.42600, 1.0150, 2.5852", \
                        "0.094466, 0.10763, 0.13955, 0.22334, 0.44537, 1.0350, 2.6057", \
                        "0.12532, 0.14207, 0.18132, 0.26970, 0.49125, 1.0809, 2.6523", \
                        "0.18855, 0.20930, 0.25852, 0.36727, 0.60192, 1.1899, 2.7604", \
                        "0.31960, 0.34593, 0.40798, 0.54552, 0.83504, 1.4497, 3.0155");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016364, 0.019137, 0.026099, 0.043634, 0.089153, 0.20975, 0.53093", \
                        "0.020702, 0.023303, 0.030127, 0.047639, 0.093165, 0.21377, 0.53496", \
                        "0.027852, 0.031514, 0.039694, 0.057242, 0.10269, 0.22325, 0.54441", \
                        "0.034522, 0.039986, 0.052320, 0.077282, 0.12508, 0.24532, 0.56638", \
                        "0.035715, 0.043774, 0.062119, 0.099815, 0.16974, 0.29689, 0.61722", \
                        "0.017836, 0.029646, 0.056816, 0.11298, 0.21836, 0.40266, 0.73574", \
                        "-0.053189, -0.035963, 0.0040287, 0.087260, 0.24443, 0.52179, 0.99168");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057962, 0.074598, 0.11889, 0.23667, 0.55086, 1.3898, 3.6300", \
                        "0.057846, 0.074597, 0.11885, 0.23679, 0.55080, 1.3897, 3.6302", \
                        "0.058080, 0.074600, 0.11888, 0.23677, 0.55089, 1.3898, 3.6300", \
                        "0.065753, 0.080192, 0.12100, 0.23671, 0.55085, 1.3897, 3.6301", \
                        "0.089522, 0.10418, 0.14117, 0.24536, 0.55075, 1.3898, 3.6302", \
                        "0.12721, 0.14431, 0.18767, 0.29270, 0.57020, 1.3899, 3.6302", \
                        "0.19726, 0.21571, 0.26468, 0.38825, 0.67493, 1.4261, 3.6303");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014071, 0.017442, 0.026186, 0.049374, 0.11135, 0.27680, 0.71761", \
                        "0.015121, 0.018017, 0.026176, 0.049340, 0.11133, 0.27685, 0.71774", \
                        "0.022031, 0.024700, 0.031075, 0.050935, 0.11132, 0.27661, 0.71762", \
                        "0.034740, 0.038508, 0.047244, 0.065792, 0.11638, 0.27662, 0.71762", \
                        "0.057165, 0.062694, 0.075367, 0.10145, 0.15218, 0.28678, 0.71767", \
                        "0.098428, 0.10683, 0.12535, 0.16302, 0.23440, 0.36787, 0.73457", \
                        "0.17755, 0.19074, 0.21869, 0.27370, 0.37606, 0.56281, 0.90700");
                }
            }
        }
    }
}
