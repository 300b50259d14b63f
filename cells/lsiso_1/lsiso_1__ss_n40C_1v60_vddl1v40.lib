/* gatelabs standard cells at ss_n40C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_n40C_1v60_vddl1v40") {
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
    operating_conditions ("ss_n40C_1v60_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.014783;
        leakage_power () {
            value : 0.013617;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.013617;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.015765;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.016133;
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
            capacitance : 0.0043227;
            rise_capacitance : 0.0043198;
            fall_capacitance : 0.0043256;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019955;
            rise_capacitance : 0.0019880;
            fall_capacitance : 0.0020030;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.028661;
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
                    values ("0.16521, 0.19905, 0.28711, 0.51602, 1.1198, 2.7275, 7.0188", \
                        "0.17175, 0.20554, 0.29352, 0.52260, 1.1265, 2.7343, 7.0256", \
                        "0.18652, 0.22001, 0.30775, 0.53714, 1.1418, 2.7501, 7.0415", \
                        "0.22151, 0.25474, 0.34217, 0.57174, 1.1774, 2.7867, 7.0785", \
                        "0.29635, 0.32931, 0.41632, 0.64554, 1.2517, 2.8621, 7.1549", \
                        "0.44944, 0.48230, 0.56900, 0.79756, 1.4035, 3.0147, 7.3086", \
                        "0.77896, 0.81166, 0.89790, 1.1260, 1.7314, 3.3426, 7.6376");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.56142, 0.57199, 0.59404, 0.63631, 0.71808, 0.89793, 1.3556", \
                        "0.56261, 0.57326, 0.59528, 0.63755, 0.71936, 0.89922, 1.3569", \
                        "0.57465, 0.58516, 0.60718, 0.64939, 0.73124, 0.91114, 1.3688", \
                        "0.61447, 0.62501, 0.64697, 0.68918, 0.77100, 0.95085, 1.4085", \
                        "0.71666, 0.72715, 0.74908, 0.79122, 0.87299, 1.0528, 1.5105", \
                        "0.95979, 0.97022, 0.99216, 1.0342, 1.1160, 1.2958, 1.7533", \
                        "1.5181, 1.5285, 1.5504, 1.5925, 1.6743, 1.8541, 2.3115");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12226, 0.16287, 0.27171, 0.56308, 1.3412, 3.4198, 8.9700", \
                        "0.12226, 0.16263, 0.27176, 0.56309, 1.3413, 3.4197, 8.9699", \
                        "0.12237, 0.16287, 0.27176, 0.56307, 1.3412, 3.4198, 8.9700", \
                        "0.12209, 0.16296, 0.27184, 0.56304, 1.3412, 3.4198, 8.9700", \
                        "0.12250, 0.16297, 0.27182, 0.56315, 1.3412, 3.4198, 8.9700", \
                        "0.12373, 0.16403, 0.27236, 0.56326, 1.3413, 3.4198, 8.9700", \
                        "0.12644, 0.16561, 0.27320, 0.56396, 1.3415, 3.4198, 8.9700");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049262, 0.055009, 0.068795, 0.10024, 0.17602, 0.38279, 0.96761", \
                        "0.049071, 0.055025, 0.068800, 0.10027, 0.17604, 0.38279, 0.96761", \
                        "0.049257, 0.055186, 0.068875, 0.10030, 0.17596, 0.38280, 0.96757", \
                        "0.049066, 0.055068, 0.068870, 0.10034, 0.17602, 0.38279, 0.96767", \
                        "0.049116, 0.055097, 0.068848, 0.10035, 0.17599, 0.38279, 0.96765", \
                        "0.049297, 0.055114, 0.068931, 0.10036, 0.17608, 0.38278, 0.96770", \
                        "0.049345, 0.055182, 0.068888, 0.10036, 0.17597, 0.38278, 0.96768");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020975, 0.022126, 0.025096, 0.032831, 0.053254, 0.10378, 0.20303", \
                        "0.020927, 0.022070, 0.025040, 0.032782, 0.053217, 0.10376, 0.20306", \
                        "0.020890, 0.022021, 0.024987, 0.032736, 0.053200, 0.10380, 0.20318", \
                        "0.021042, 0.022162, 0.025114, 0.032876, 0.053365, 0.10407, 0.20375", \
                        "0.022290, 0.023404, 0.026331, 0.034089, 0.054584, 0.10553, 0.20594", \
                        "0.025701, 0.026802, 0.029717, 0.037450, 0.057951, 0.10942, 0.21175", \
                        "0.034330, 0.035415, 0.038306, 0.045997, 0.066477, 0.11890, 0.22575");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032561, 0.031601, 0.028951, 0.021561, 0.0013258, -0.053004, -0.19815", \
                        "0.031856, 0.030894, 0.028248, 0.020856, 0.00058237, -0.053712, -0.19887", \
                        "0.031119, 0.030157, 0.027495, 0.020082, -0.00013974, -0.054472, -0.19960", \
                        "0.030550, 0.029586, 0.026916, 0.019519, -0.00071818, -0.055060, -0.20021", \
                        "0.030161, 0.029192, 0.026512, 0.019106, -0.0011329, -0.055472, -0.20062", \
                        "0.029856, 0.028886, 0.026220, 0.018795, -0.0014542, -0.055778, -0.20095", \
                        "0.030438, 0.029467, 0.026788, 0.019364, -0.00088190, -0.055204, -0.20036");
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
                    values ("0.16521, 0.19905, 0.28711, 0.51602, 1.1198, 2.7275, 7.0188", \
                        "0.17175, 0.20554, 0.29352, 0.52260, 1.1265, 2.7343, 7.0256", \
                        "0.18652, 0.22001, 0.30775, 0.53714, 1.1418, 2.7501, 7.0415", \
                        "0.22151, 0.25474, 0.34217, 0.57174, 1.1774, 2.7867, 7.0785", \
                        "0.29635, 0.32931, 0.41632, 0.64554, 1.2517, 2.8621, 7.1549", \
                        "0.44944, 0.48230, 0.56900, 0.79756, 1.4035, 3.0147, 7.3086", \
                        "0.77896, 0.81166, 0.89790, 1.1260, 1.7314, 3.3426, 7.6376");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.56142, 0.57199, 0.59404, 0.63631, 0.71808, 0.89793, 1.3556", \
                        "0.56261, 0.57326, 0.59528, 0.63755, 0.71936, 0.89922, 1.3569", \
                        "0.57465, 0.58516, 0.60718, 0.64939, 0.73124, 0.91114, 1.3688", \
                        "0.61447, 0.62501, 0.64697, 0.68918, 0.77100, 0.95085, 1.4085", \
                        "0.71666, 0.72715, 0.74908, 0.79122, 0.87299, 1.0528, 1.5105", \
                        "0.95979, 0.97022, 0.99216, 1.0342, 1.1160, 1.2958, 1.7533", \
                        "1.5181, 1.5285, 1.5504, 1.5925, 1.6743, 1.8541, 2.3115");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12226, 0.16287, 0.27171, 0.56308, 1.3412, 3.4198, 8.9700", \
                        "0.12226, 0.16263, 0.27176, 0.56309, 1.3413, 3.4197, 8.9699", \
                        "0.12237, 0.16287, 0.27176, 0.56307, 1.3412, 3.4198, 8.9700", \
                        "0.12209, 0.16296, 0.27184, 0.56304, 1.3412, 3.4198, 8.9700", \
                        "0.12250, 0.16297, 0.27182, 0.56315, 1.3412, 3.4198, 8.9700", \
                        "0.12373, 0.16403, 0.27236, 0.56326, 1.3413, 3.4198, 8.9700", \
                        "0.12644, 0.16561, 0.27320, 0.56396, 1.3415, 3.4198, 8.9700");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049262, 0.055009, 0.068795, 0.10024, 0.17602, 0.38279, 0.96761", \
                        "0.049071, 0.055025, 0.068800, 0.10027, 0.17604, 0.38279, 0.96761", \
                        "0.049257, 0.055186, 0.068875, 0.10030, 0.17596, 0.38280, 0.96757", \
                        "0.049066, 0.055068, 0.068870, 0.10034, 0.17602, 0.38279, 0.96767", \
                        "0.049116, 0.055097, 0.068848, 0.10035, 0.17599, 0.38279, 0.96765", \
                        "0.049297, 0.055114, 0.068931, 0.10036, 0.17608, 0.38278, 0.96770", \
                        "0.049345, 0.055182, 0.068888, 0.10036, 0.17597, 0.38278, 0.96768");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14892, 0.18177, 0.26791, 0.49480, 1.0975, 2.7048, 6.9958", \
                        "0.15349, 0.18644, 0.27314, 0.50107, 1.1046, 2.7124, 7.0037", \
                        "0.16893, 0.20159, 0.28809, 0.51664, 1.1214, 2.7301, 7.0218", \
                        "0.20877, 0.24105, 0.32695, 0.55500, 1.1605, 2.7704, 7.0630", \
                        "0.29822, 0.33036, 0.41578, 0.64299, 1.2478, 2.8586, 7.1525", \
                        "0.49420, 0.53011, 0.61670, 0.84356, 1.4475, 3.0578, 7.3527", \
                        "0.89269, 0.94321, 1.0576, 1.3044, 1.9090, 3.5187, 7.8134");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020179, 0.023956, 0.033590, 0.058252, 0.12281, 0.29417, 0.75118", \
                        "0.026281, 0.030004, 0.039587, 0.064234, 0.12878, 0.30019, 0.75710", \
                        "0.040391, 0.044307, 0.053660, 0.078201, 0.14273, 0.31408, 0.77108", \
                        "0.064968, 0.071075, 0.084413, 0.11077, 0.17511, 0.34638, 0.80329", \
                        "0.10466, 0.11452, 0.13598, 0.17719, 0.25030, 0.42119, 0.87790", \
                        "0.16710, 0.18359, 0.21904, 0.28620, 0.40178, 0.59458, 1.0504", \
                        "0.25903, 0.28775, 0.34864, 0.46146, 0.65021, 0.95233, 1.4497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12100, 0.16177, 0.27118, 0.56281, 1.3412, 3.4197, 8.9700", \
                        "0.12105, 0.16173, 0.27109, 0.56277, 1.3413, 3.4198, 8.9700", \
                        "0.12109, 0.16194, 0.27125, 0.56276, 1.3412, 3.4197, 8.9700", \
                        "0.12110, 0.16200, 0.27116, 0.56283, 1.3412, 3.4197, 8.9700", \
                        "0.12128, 0.16210, 0.27128, 0.56280, 1.3413, 3.4197, 8.9700", \
                        "0.14203, 0.17765, 0.27775, 0.56287, 1.3413, 3.4198, 8.9700", \
                        "0.20500, 0.24455, 0.34036, 0.59130, 1.3413, 3.4198, 8.9701");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015432, 0.019819, 0.031451, 0.062365, 0.14536, 0.36757, 0.96137", \
                        "0.015146, 0.019570, 0.031300, 0.062341, 0.14534, 0.36762, 0.96142", \
                        "0.018047, 0.021528, 0.031810, 0.062249, 0.14536, 0.36756, 0.96134", \
                        "0.028494, 0.032735, 0.041880, 0.066386, 0.14532, 0.36757, 0.96137", \
                        "0.047476, 0.054099, 0.068067, 0.094920, 0.15709, 0.36761, 0.96133", \
                        "0.083475, 0.093805, 0.11547, 0.15621, 0.22714, 0.39281, 0.96145", \
                        "0.15455, 0.17167, 0.20633, 0.26837, 0.37424, 0.55310, 1.0072");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0075977, 0.0087085, 0.011623, 0.019299, 0.039666, 0.090254, 0.18978", \
                        "0.0074813, 0.0085902, 0.011530, 0.019242, 0.039638, 0.090257, 0.18983", \
                        "0.0073693, 0.0084879, 0.011409, 0.019142, 0.039580, 0.090261, 0.18997", \
                        "0.0073072, 0.0083958, 0.011294, 0.019025, 0.039483, 0.090262, 0.19017", \
                        "0.0072530, 0.0083363, 0.011228, 0.018916, 0.039361, 0.090337, 0.19081", \
                        "0.0072174, 0.0082982, 0.011177, 0.018846, 0.039263, 0.090564, 0.19237", \
                        "0.0071843, 0.0082683, 0.011144, 0.018798, 0.039201, 0.091136, 0.19590");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00041336, -0.00064977, -0.0034999, -0.011124, -0.031471, -0.085808, -0.23093", \
                        "0.00037167, -0.00068841, -0.0035431, -0.011160, -0.031511, -0.085840, -0.23090", \
                        "0.00031576, -0.00074593, -0.0035941, -0.011199, -0.031540, -0.085874, -0.23099", \
                        "0.00023675, -0.00081777, -0.0036456, -0.011239, -0.031564, -0.085905, -0.23099", \
                        "0.00012587, -0.00091904, -0.0037296, -0.011297, -0.031601, -0.085920, -0.23103", \
                        "0.000016008, -0.0010289, -0.0038341, -0.011379, -0.031652, -0.085942, -0.23104", \
                        "-0.000058443, -0.0011109, -0.0039291, -0.011480, -0.031730, -0.085987, -0.23106");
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
                    values ("0.14892, 0.18177, 0.26791, 0.49480, 1.0975, 2.7048, 6.9958", \
                        "0.15349, 0.18644, 0.27314, 0.50107, 1.1046, 2.7124, 7.0037", \
                        "0.16893, 0.20159, 0.28809, 0.51664, 1.1214, 2.7301, 7.0218", \
                        "0.20877, 0.24105, 0.32695, 0.55500, 1.1605, 2.7704, 7.0630", \
                        "0.29822, 0.33036, 0.41578, 0.64299, 1.2478, 2.8586, 7.1525", \
                        "0.49420, 0.53011, 0.61670, 0.84356, 1.4475, 3.0578, 7.3527", \
                        "0.89269, 0.94321, 1.0576, 1.3044, 1.9090, 3.5187, 7.8134");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020179, 0.023956, 0.033590, 0.058252, 0.12281, 0.29417, 0.75118", \
                        "0.026281, 0.030004, 0.039587, 0.064234, 0.12878, 0.30019, 0.75710", \
                        "0.040391, 0.044307, 0.053660, 0.078201, 0.14273, 0.31408, 0.77108", \
                        "0.064968, 0.071075, 0.084413, 0.11077, 0.17511, 0.34638, 0.80329", \
                        "0.10466, 0.11452, 0.13598, 0.17719, 0.25030, 0.42119, 0.87790", \
                        "0.16710, 0.18359, 0.21904, 0.28620, 0.40178, 0.59458, 1.0504", \
                        "0.25903, 0.28775, 0.34864, 0.46146, 0.65021, 0.95233, 1.4497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12100, 0.16177, 0.27118, 0.56281, 1.3412, 3.4197, 8.9700", \
                        "0.12105, 0.16173, 0.27109, 0.56277, 1.3413, 3.4198, 8.9700", \
                        "0.12109, 0.16194, 0.27125, 0.56276, 1.3412, 3.4197, 8.9700", \
                        "0.12110, 0.16200, 0.27116, 0.56283, 1.3412, 3.4197, 8.9700", \
                        "0.12128, 0.16210, 0.27128, 0.56280, 1.3413, 3.4197, 8.9700", \
                        "0.14203, 0.17765, 0.27775, 0.56287, 1.3413, 3.4198, 8.9700", \
                        "0.20500, 0.24455, 0.34036, 0.59130, 1.3413, 3.4198, 8.9701");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015432, 0.019819, 0.031451, 0.062365, 0.14536, 0.36757, 0.96137", \
                        "0.015146, 0.019570, 0.031300, 0.062341, 0.14534, 0.36762, 0.96142", \
                        "0.018047, 0.021528, 0.031810, 0.062249, 0.14536, 0.36756, 0.96134", \
                        "0.028494, 0.032735, 0.041880, 0.066386, 0.14532, 0.36757, 0.96137", \
                        "0.047476, 0.054099, 0.068067, 0.094920, 0.15709, 0.36761, 0.96133", \
                        "0.083475, 0.093805, 0.11547, 0.15621, 0.22714, 0.39281, 0.96145", \
                        "0.15455, 0.17167, 0.20633, 0.26837, 0.37424, 0.55310, 1.0072");
                }
            }
        }
    }
}
