/* gatelabs standard cells at ss_n40C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_n40C_1v60_vddl1v60") {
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
    operating_conditions ("ss_n40C_1v60_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.6000);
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
        cell_leakage_power : 0.015553;
        leakage_power () {
            value : 0.014217;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.014217;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.016705;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.017073;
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
            capacitance : 0.0044286;
            rise_capacitance : 0.0044293;
            fall_capacitance : 0.0044280;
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
            max_capacitance : 0.028657;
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
                    values ("0.15608, 0.18985, 0.27743, 0.50557, 1.1087, 2.7162, 7.0073", \
                        "0.16133, 0.19497, 0.28260, 0.51112, 1.1147, 2.7223, 7.0134", \
                        "0.17323, 0.20669, 0.29436, 0.52360, 1.1281, 2.7362, 7.0276", \
                        "0.19982, 0.23307, 0.32049, 0.55002, 1.1556, 2.7647, 7.0564", \
                        "0.25049, 0.28350, 0.37048, 0.59974, 1.2059, 2.8161, 7.1087", \
                        "0.34694, 0.37984, 0.46661, 0.69547, 1.3014, 2.9125, 7.2062", \
                        "0.54593, 0.57863, 0.66495, 0.89331, 1.4989, 3.1102, 7.4050");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.45112, 0.46169, 0.48377, 0.52595, 0.60775, 0.78759, 1.2453", \
                        "0.45063, 0.46118, 0.48324, 0.52542, 0.60724, 0.78711, 1.2449", \
                        "0.46145, 0.47198, 0.49396, 0.53610, 0.61794, 0.79781, 1.2555", \
                        "0.49845, 0.50894, 0.53086, 0.57297, 0.65479, 0.83466, 1.2923", \
                        "0.59220, 0.60265, 0.62457, 0.66665, 0.74844, 0.92834, 1.3860", \
                        "0.80356, 0.81410, 0.83592, 0.87800, 0.95975, 1.1396, 1.5972", \
                        "1.2187, 1.2292, 1.2512, 1.2934, 1.3753, 1.5551, 2.0126");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12180, 0.16237, 0.27148, 0.56287, 1.3411, 3.4196, 8.9699", \
                        "0.12173, 0.16222, 0.27151, 0.56282, 1.3411, 3.4196, 8.9698", \
                        "0.12154, 0.16245, 0.27147, 0.56286, 1.3411, 3.4196, 8.9699", \
                        "0.12161, 0.16249, 0.27153, 0.56291, 1.3411, 3.4196, 8.9699", \
                        "0.12209, 0.16280, 0.27154, 0.56292, 1.3411, 3.4196, 8.9699", \
                        "0.12332, 0.16366, 0.27248, 0.56320, 1.3411, 3.4196, 8.9699", \
                        "0.12574, 0.16537, 0.27306, 0.56422, 1.3417, 3.4197, 8.9699");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049039, 0.055126, 0.068746, 0.10027, 0.17602, 0.38278, 0.96768", \
                        "0.049201, 0.055131, 0.068835, 0.10028, 0.17604, 0.38278, 0.96758", \
                        "0.049254, 0.055092, 0.068810, 0.10027, 0.17606, 0.38279, 0.96762", \
                        "0.049249, 0.054970, 0.068871, 0.10035, 0.17607, 0.38279, 0.96764", \
                        "0.049188, 0.055259, 0.068907, 0.10037, 0.17608, 0.38279, 0.96768", \
                        "0.049173, 0.055065, 0.068930, 0.10036, 0.17608, 0.38283, 0.96768", \
                        "0.049475, 0.055702, 0.069359, 0.10074, 0.17623, 0.38284, 0.96770");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020430, 0.021587, 0.024532, 0.032246, 0.052649, 0.10321, 0.20260", \
                        "0.020369, 0.021511, 0.024466, 0.032209, 0.052612, 0.10320, 0.20265", \
                        "0.020247, 0.021375, 0.024346, 0.032093, 0.052531, 0.10318, 0.20277", \
                        "0.020290, 0.021414, 0.024368, 0.032147, 0.052625, 0.10339, 0.20338", \
                        "0.021219, 0.022335, 0.025269, 0.033027, 0.053520, 0.10463, 0.20560", \
                        "0.023998, 0.025105, 0.028022, 0.035765, 0.056268, 0.10802, 0.21156", \
                        "0.031232, 0.032318, 0.035212, 0.042912, 0.063391, 0.11625, 0.22569");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034325, 0.033361, 0.030699, 0.023316, 0.0030653, -0.051278, -0.19643", \
                        "0.033372, 0.032414, 0.029762, 0.022352, 0.0020990, -0.052230, -0.19738", \
                        "0.032554, 0.031587, 0.028928, 0.021504, 0.0012571, -0.053074, -0.19816", \
                        "0.031984, 0.031023, 0.028353, 0.020906, 0.00067315, -0.053658, -0.19876", \
                        "0.031560, 0.030596, 0.027920, 0.020494, 0.00023533, -0.054087, -0.19928", \
                        "0.031752, 0.030780, 0.028098, 0.020661, 0.00040677, -0.053914, -0.19906", \
                        "0.032545, 0.031576, 0.028884, 0.021450, 0.0012042, -0.053123, -0.19826");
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
                    values ("0.15608, 0.18985, 0.27743, 0.50557, 1.1087, 2.7162, 7.0073", \
                        "0.16133, 0.19497, 0.28260, 0.51112, 1.1147, 2.7223, 7.0134", \
                        "0.17323, 0.20669, 0.29436, 0.52360, 1.1281, 2.7362, 7.0276", \
                        "0.19982, 0.23307, 0.32049, 0.55002, 1.1556, 2.7647, 7.0564", \
                        "0.25049, 0.28350, 0.37048, 0.59974, 1.2059, 2.8161, 7.1087", \
                        "0.34694, 0.37984, 0.46661, 0.69547, 1.3014, 2.9125, 7.2062", \
                        "0.54593, 0.57863, 0.66495, 0.89331, 1.4989, 3.1102, 7.4050");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.45112, 0.46169, 0.48377, 0.52595, 0.60775, 0.78759, 1.2453", \
                        "0.45063, 0.46118, 0.48324, 0.52542, 0.60724, 0.78711, 1.2449", \
                        "0.46145, 0.47198, 0.49396, 0.53610, 0.61794, 0.79781, 1.2555", \
                        "0.49845, 0.50894, 0.53086, 0.57297, 0.65479, 0.83466, 1.2923", \
                        "0.59220, 0.60265, 0.62457, 0.66665, 0.74844, 0.92834, 1.3860", \
                        "0.80356, 0.81410, 0.83592, 0.87800, 0.95975, 1.1396, 1.5972", \
                        "1.2187, 1.2292, 1.2512, 1.2934, 1.3753, 1.5551, 2.0126");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12180, 0.16237, 0.27148, 0.56287, 1.3411, 3.4196, 8.9699", \
                        "0.12173, 0.16222, 0.27151, 0.56282, 1.3411, 3.4196, 8.9698", \
                        "0.12154, 0.16245, 0.27147, 0.56286, 1.3411, 3.4196, 8.9699", \
                        "0.12161, 0.16249, 0.27153, 0.56291, 1.3411, 3.4196, 8.9699", \
                        "0.12209, 0.16280, 0.27154, 0.56292, 1.3411, 3.4196, 8.9699", \
                        "0.12332, 0.16366, 0.27248, 0.56320, 1.3411, 3.4196, 8.9699", \
                        "0.12574, 0.16537, 0.27306, 0.56422, 1.3417, 3.4197, 8.9699");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049039, 0.055126, 0.068746, 0.10027, 0.17602, 0.38278, 0.96768", \
                        "0.049201, 0.055131, 0.068835, 0.10028, 0.17604, 0.38278, 0.96758", \
                        "0.049254, 0.055092, 0.068810, 0.10027, 0.17606, 0.38279, 0.96762", \
                        "0.049249, 0.054970, 0.068871, 0.10035, 0.17607, 0.38279, 0.96764", \
                        "0.049188, 0.055259, 0.068907, 0.10037, 0.17608, 0.38279, 0.96768", \
                        "0.049173, 0.055065, 0.068930, 0.10036, 0.17608, 0.38283, 0.96768", \
                        "0.049475, 0.055702, 0.069359, 0.10074, 0.17623, 0.38284, 0.96770");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14875, 0.18160, 0.26773, 0.49462, 1.0973, 2.7046, 6.9957", \
                        "0.15332, 0.18627, 0.27297, 0.50090, 1.1044, 2.7122, 7.0035", \
                        "0.16877, 0.20142, 0.28792, 0.51647, 1.1212, 2.7299, 7.0216", \
                        "0.20861, 0.24089, 0.32680, 0.55485, 1.1603, 2.7702, 7.0628", \
                        "0.29811, 0.33024, 0.41565, 0.64286, 1.2477, 2.8585, 7.1523", \
                        "0.49412, 0.53003, 0.61661, 0.84346, 1.4474, 3.0577, 7.3526", \
                        "0.89265, 0.94317, 1.0576, 1.3043, 1.9089, 3.5186, 7.8133");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020187, 0.023962, 0.033591, 0.058254, 0.12279, 0.29419, 0.75118", \
                        "0.026289, 0.030009, 0.039588, 0.064234, 0.12878, 0.30017, 0.75711", \
                        "0.040390, 0.044310, 0.053662, 0.078200, 0.14273, 0.31409, 0.77107", \
                        "0.064970, 0.071077, 0.084413, 0.11077, 0.17511, 0.34638, 0.80331", \
                        "0.10466, 0.11451, 0.13598, 0.17719, 0.25030, 0.42120, 0.87781", \
                        "0.16709, 0.18358, 0.21904, 0.28619, 0.40178, 0.59452, 1.0504", \
                        "0.25903, 0.28774, 0.34864, 0.46146, 0.65021, 0.95233, 1.4497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12088, 0.16165, 0.27104, 0.56268, 1.3411, 3.4196, 8.9699", \
                        "0.12094, 0.16164, 0.27098, 0.56264, 1.3411, 3.4196, 8.9699", \
                        "0.12098, 0.16183, 0.27113, 0.56265, 1.3411, 3.4196, 8.9698", \
                        "0.12099, 0.16187, 0.27106, 0.56263, 1.3411, 3.4196, 8.9698", \
                        "0.12122, 0.16198, 0.27113, 0.56268, 1.3411, 3.4196, 8.9699", \
                        "0.14191, 0.17755, 0.27764, 0.56275, 1.3411, 3.4196, 8.9699", \
                        "0.20496, 0.24449, 0.34027, 0.59120, 1.3412, 3.4196, 8.9699");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015429, 0.019805, 0.031437, 0.062352, 0.14535, 0.36756, 0.96137", \
                        "0.015133, 0.019556, 0.031289, 0.062328, 0.14533, 0.36763, 0.96139", \
                        "0.017981, 0.021510, 0.031798, 0.062242, 0.14535, 0.36756, 0.96139", \
                        "0.028457, 0.032705, 0.041863, 0.066375, 0.14531, 0.36757, 0.96135", \
                        "0.047436, 0.054066, 0.068043, 0.094905, 0.15711, 0.36761, 0.96140", \
                        "0.083420, 0.093767, 0.11544, 0.15619, 0.22713, 0.39321, 0.96145", \
                        "0.15449, 0.17163, 0.20630, 0.26835, 0.37423, 0.55309, 1.0072");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0075748, 0.0086851, 0.011600, 0.019276, 0.039642, 0.090233, 0.18976", \
                        "0.0074583, 0.0085668, 0.011506, 0.019219, 0.039615, 0.090236, 0.18981", \
                        "0.0073461, 0.0084647, 0.011385, 0.019127, 0.039557, 0.090238, 0.18995", \
                        "0.0072840, 0.0083726, 0.011270, 0.018993, 0.039460, 0.090241, 0.19015", \
                        "0.0072298, 0.0083131, 0.011203, 0.018893, 0.039340, 0.090313, 0.19079", \
                        "0.0071938, 0.0082749, 0.011154, 0.018823, 0.039239, 0.090541, 0.19236", \
                        "0.0071607, 0.0082457, 0.011121, 0.018775, 0.039178, 0.091115, 0.19588");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00043662, -0.00062650, -0.0034789, -0.011100, -0.031447, -0.085782, -0.23090", \
                        "0.00039044, -0.00066492, -0.0035198, -0.011136, -0.031483, -0.085814, -0.23088", \
                        "0.00033923, -0.00072246, -0.0035707, -0.011171, -0.031525, -0.085851, -0.23097", \
                        "0.00026018, -0.00079436, -0.0036223, -0.011213, -0.031545, -0.085882, -0.23097", \
                        "0.00014920, -0.00089575, -0.0037065, -0.011274, -0.031578, -0.085895, -0.23101", \
                        "0.000039186, -0.0010057, -0.0038110, -0.011355, -0.031628, -0.085919, -0.23102", \
                        "-0.000035293, -0.0010877, -0.0039059, -0.011457, -0.031707, -0.085963, -0.23104");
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
                    values ("0.14875, 0.18160, 0.26773, 0.49462, 1.0973, 2.7046, 6.9957", \
                        "0.15332, 0.18627, 0.27297, 0.50090, 1.1044, 2.7122, 7.0035", \
                        "0.16877, 0.20142, 0.28792, 0.51647, 1.1212, 2.7299, 7.0216", \
                        "0.20861, 0.24089, 0.32680, 0.55485, 1.1603, 2.7702, 7.0628", \
                        "0.29811, 0.33024, 0.41565, 0.64286, 1.2477, 2.8585, 7.1523", \
                        "0.49412, 0.53003, 0.61661, 0.84346, 1.4474, 3.0577, 7.3526", \
                        "0.89265, 0.94317, 1.0576, 1.3043, 1.9089, 3.5186, 7.8133");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020187, 0.023962, 0.033591, 0.058254, 0.12279, 0.29419, 0.75118", \
                        "0.026289, 0.030009, 0.039588, 0.064234, 0.12878, 0.30017, 0.75711", \
                        "0.040390, 0.044310, 0.053662, 0.078200, 0.14273, 0.31409, 0.77107", \
                        "0.064970, 0.071077, 0.084413, 0.11077, 0.17511, 0.34638, 0.80331", \
                        "0.10466, 0.11451, 0.13598, 0.17719, 0.25030, 0.42120, 0.87781", \
                        "0.16709, 0.18358, 0.21904, 0.28619, 0.40178, 0.59452, 1.0504", \
                        "0.25903, 0.28774, 0.34864, 0.46146, 0.65021, 0.95233, 1.4497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12088, 0.16165, 0.27104, 0.56268, 1.3411, 3.4196, 8.9699", \
                        "0.12094, 0.16164, 0.27098, 0.56264, 1.3411, 3.4196, 8.9699", \
                        "0.12098, 0.16183, 0.27113, 0.56265, 1.3411, 3.4196, 8.9698", \
                        "0.12099, 0.16187, 0.27106, 0.56263, 1.3411, 3.4196, 8.9698", \
                        "0.12122, 0.16198, 0.27113, 0.56268, 1.3411, 3.4196, 8.9699", \
                        "0.14191, 0.17755, 0.27764, 0.56275, 1.3411, 3.4196, 8.9699", \
                        "0.20496, 0.24449, 0.34027, 0.59120, 1.3412, 3.4196, 8.9699");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015429, 0.019805, 0.031437, 0.062352, 0.14535, 0.36756, 0.96137", \
                        "0.015133, 0.019556, 0.031289, 0.062328, 0.14533, 0.36763, 0.96139", \
                        "0.017981, 0.021510, 0.031798, 0.062242, 0.14535, 0.36756, 0.96139", \
                        "0.028457, 0.032705, 0.041863, 0.066375, 0.14531, 0.36757, 0.96135", \
                        "0.047436, 0.054066, 0.068043, 0.094905, 0.15711, 0.36761, 0.96140", \
                        "0.083420, 0.093767, 0.11544, 0.15619, 0.22713, 0.39321, 0.96145", \
                        "0.15449, 0.17163, 0.20630, 0.26835, 0.37423, 0.55309, 1.0072");
                }
            }
        }
    }
}
