/* gatelabs standard cells at tt_125C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_125C_1v80_vddl1v60") {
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
    operating_conditions ("tt_125C_1v80_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v60";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.28832;
        leakage_power () {
            value : 0.28471;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.24108;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.32502;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.30246;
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
            capacitance : 0.0047782;
            rise_capacitance : 0.0047784;
            fall_capacitance : 0.0047779;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022479;
            rise_capacitance : 0.0022439;
            fall_capacitance : 0.0022518;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.062750;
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
                    values ("0.080558, 0.095527, 0.13328, 0.22971, 0.48225, 1.1538, 2.9456", \
                        "0.085669, 0.10057, 0.13831, 0.23482, 0.48751, 1.1591, 2.9509", \
                        "0.097374, 0.11206, 0.14965, 0.24636, 0.49952, 1.1714, 2.9634", \
                        "0.12098, 0.13547, 0.17264, 0.26928, 0.52291, 1.1954, 2.9877", \
                        "0.16268, 0.17705, 0.21390, 0.30998, 0.56359, 1.2366, 3.0294", \
                        "0.23787, 0.25257, 0.28903, 0.38395, 0.63680, 1.3097, 3.1030", \
                        "0.38185, 0.39782, 0.43417, 0.52709, 0.77744, 1.4491, 3.2421");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24441, 0.25222, 0.26931, 0.30352, 0.37305, 0.53379, 0.95188", \
                        "0.24567, 0.25353, 0.27061, 0.30482, 0.37434, 0.53509, 0.95324", \
                        "0.25511, 0.26294, 0.27995, 0.31412, 0.38367, 0.54442, 0.96258", \
                        "0.28332, 0.29109, 0.30810, 0.34226, 0.41181, 0.57255, 0.99072", \
                        "0.33797, 0.34574, 0.36270, 0.39686, 0.46641, 0.62717, 1.0452", \
                        "0.41966, 0.42744, 0.44453, 0.47888, 0.54885, 0.70989, 1.1279", \
                        "0.54331, 0.55111, 0.56815, 0.60249, 0.67239, 0.83375, 1.2530");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062436, 0.081133, 0.13081, 0.26360, 0.62028, 1.5736, 4.1190", \
                        "0.062466, 0.081081, 0.13073, 0.26367, 0.62041, 1.5735, 4.1191", \
                        "0.062480, 0.081129, 0.13081, 0.26360, 0.62039, 1.5735, 4.1190", \
                        "0.062895, 0.081419, 0.13094, 0.26381, 0.62043, 1.5735, 4.1190", \
                        "0.065460, 0.083150, 0.13174, 0.26405, 0.62035, 1.5735, 4.1191", \
                        "0.073374, 0.089034, 0.13417, 0.26448, 0.62079, 1.5737, 4.1190", \
                        "0.086299, 0.10008, 0.14006, 0.26541, 0.62135, 1.5740, 4.1192");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034163, 0.039472, 0.051987, 0.081013, 0.15324, 0.35320, 0.90978", \
                        "0.034171, 0.039456, 0.051993, 0.081005, 0.15326, 0.35326, 0.90985", \
                        "0.034187, 0.039478, 0.052019, 0.081027, 0.15327, 0.35325, 0.90999", \
                        "0.034190, 0.039473, 0.052042, 0.081029, 0.15327, 0.35329, 0.90995", \
                        "0.034209, 0.039527, 0.052059, 0.081065, 0.15329, 0.35325, 0.90979", \
                        "0.034485, 0.039793, 0.052451, 0.081556, 0.15395, 0.35363, 0.90975", \
                        "0.034494, 0.039797, 0.052435, 0.081550, 0.15391, 0.35433, 0.91121");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027532, 0.029000, 0.032819, 0.042663, 0.068554, 0.13726, 0.31963", \
                        "0.027452, 0.028934, 0.032738, 0.042606, 0.068485, 0.13732, 0.31980", \
                        "0.027609, 0.029056, 0.032852, 0.042742, 0.068691, 0.13755, 0.32008", \
                        "0.028697, 0.030114, 0.033867, 0.043742, 0.069759, 0.13867, 0.32121", \
                        "0.031986, 0.033357, 0.037037, 0.046834, 0.072855, 0.14184, 0.32449", \
                        "0.039819, 0.041137, 0.044716, 0.054384, 0.080296, 0.14930, 0.33216", \
                        "0.057435, 0.058663, 0.062108, 0.071561, 0.097211, 0.16608, 0.34923");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044358, 0.043090, 0.039692, 0.030340, 0.0047517, -0.063957, -0.24763", \
                        "0.043299, 0.042029, 0.038630, 0.029269, 0.0037246, -0.065012, -0.24868", \
                        "0.042344, 0.041072, 0.037654, 0.028287, 0.0027096, -0.065959, -0.24959", \
                        "0.041837, 0.040559, 0.037134, 0.027745, 0.0021732, -0.066531, -0.25020", \
                        "0.042435, 0.041150, 0.037718, 0.028321, 0.0027565, -0.065932, -0.24960", \
                        "0.044128, 0.042831, 0.039385, 0.029992, 0.0044324, -0.064263, -0.24790", \
                        "0.048013, 0.046715, 0.043275, 0.033871, 0.0083217, -0.060365, -0.24400");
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
                    values ("0.080558, 0.095527, 0.13328, 0.22971, 0.48225, 1.1538, 2.9456", \
                        "0.085669, 0.10057, 0.13831, 0.23482, 0.48751, 1.1591, 2.9509", \
                        "0.097374, 0.11206, 0.14965, 0.24636, 0.49952, 1.1714, 2.9634", \
                        "0.12098, 0.13547, 0.17264, 0.26928, 0.52291, 1.1954, 2.9877", \
                        "0.16268, 0.17705, 0.21390, 0.30998, 0.56359, 1.2366, 3.0294", \
                        "0.23787, 0.25257, 0.28903, 0.38395, 0.63680, 1.3097, 3.1030", \
                        "0.38185, 0.39782, 0.43417, 0.52709, 0.77744, 1.4491, 3.2421");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24441, 0.25222, 0.26931, 0.30352, 0.37305, 0.53379, 0.95188", \
                        "0.24567, 0.25353, 0.27061, 0.30482, 0.37434, 0.53509, 0.95324", \
                        "0.25511, 0.26294, 0.27995, 0.31412, 0.38367, 0.54442, 0.96258", \
                        "0.28332, 0.29109, 0.30810, 0.34226, 0.41181, 0.57255, 0.99072", \
                        "0.33797, 0.34574, 0.36270, 0.39686, 0.46641, 0.62717, 1.0452", \
                        "0.41966, 0.42744, 0.44453, 0.47888, 0.54885, 0.70989, 1.1279", \
                        "0.54331, 0.55111, 0.56815, 0.60249, 0.67239, 0.83375, 1.2530");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062436, 0.081133, 0.13081, 0.26360, 0.62028, 1.5736, 4.1190", \
                        "0.062466, 0.081081, 0.13073, 0.26367, 0.62041, 1.5735, 4.1191", \
                        "0.062480, 0.081129, 0.13081, 0.26360, 0.62039, 1.5735, 4.1190", \
                        "0.062895, 0.081419, 0.13094, 0.26381, 0.62043, 1.5735, 4.1190", \
                        "0.065460, 0.083150, 0.13174, 0.26405, 0.62035, 1.5735, 4.1191", \
                        "0.073374, 0.089034, 0.13417, 0.26448, 0.62079, 1.5737, 4.1190", \
                        "0.086299, 0.10008, 0.14006, 0.26541, 0.62135, 1.5740, 4.1192");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034163, 0.039472, 0.051987, 0.081013, 0.15324, 0.35320, 0.90978", \
                        "0.034171, 0.039456, 0.051993, 0.081005, 0.15326, 0.35326, 0.90985", \
                        "0.034187, 0.039478, 0.052019, 0.081027, 0.15327, 0.35325, 0.90999", \
                        "0.034190, 0.039473, 0.052042, 0.081029, 0.15327, 0.35329, 0.90995", \
                        "0.034209, 0.039527, 0.052059, 0.081065, 0.15329, 0.35325, 0.90979", \
                        "0.034485, 0.039793, 0.052451, 0.081556, 0.15395, 0.35363, 0.90975", \
                        "0.034494, 0.039797, 0.052435, 0.081550, 0.15391, 0.35433, 0.91121");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068652, 0.082593, 0.11891, 0.21403, 0.46586, 1.1371, 2.9288", \
                        "0.072170, 0.086203, 0.12276, 0.21840, 0.47074, 1.1422, 2.9340", \
                        "0.081681, 0.095412, 0.13183, 0.22771, 0.48069, 1.1526, 2.9447", \
                        "0.10142, 0.11560, 0.15178, 0.24733, 0.50060, 1.1732, 2.9658", \
                        "0.13067, 0.14961, 0.19379, 0.29281, 0.54566, 1.2187, 3.0119", \
                        "0.18133, 0.20663, 0.26460, 0.38872, 0.65329, 1.3250, 3.1180", \
                        "0.28396, 0.31734, 0.39358, 0.55528, 0.88410, 1.5782, 3.3670");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020039, 0.023594, 0.032546, 0.055265, 0.11442, 0.27121, 0.68910", \
                        "0.024600, 0.028098, 0.037028, 0.059761, 0.11893, 0.27573, 0.69373", \
                        "0.034599, 0.038684, 0.047833, 0.070453, 0.12962, 0.28643, 0.70437", \
                        "0.047328, 0.053579, 0.067550, 0.095404, 0.15462, 0.31130, 0.72917", \
                        "0.059954, 0.069447, 0.090897, 0.13388, 0.21192, 0.36917, 0.78672", \
                        "0.064840, 0.079110, 0.11155, 0.17736, 0.29766, 0.50275, 0.92009", \
                        "0.041236, 0.062476, 0.11107, 0.21059, 0.39430, 0.70994, 1.2309");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060411, 0.079237, 0.12959, 0.26342, 0.62039, 1.5736, 4.1190", \
                        "0.060516, 0.079351, 0.12963, 0.26329, 0.62038, 1.5736, 4.1190", \
                        "0.060581, 0.079347, 0.12962, 0.26344, 0.62040, 1.5735, 4.1191", \
                        "0.066642, 0.083434, 0.13076, 0.26325, 0.62036, 1.5736, 4.1190", \
                        "0.091431, 0.10830, 0.14985, 0.26990, 0.62033, 1.5736, 4.1191", \
                        "0.13524, 0.15480, 0.20346, 0.31925, 0.63663, 1.5735, 4.1189", \
                        "0.20522, 0.22896, 0.28899, 0.42965, 0.74582, 1.6038, 4.1191");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016841, 0.021053, 0.032090, 0.061432, 0.14000, 0.35005, 0.91091", \
                        "0.016826, 0.020880, 0.031965, 0.061385, 0.14000, 0.34994, 0.91092", \
                        "0.022285, 0.025237, 0.034258, 0.061532, 0.13994, 0.34998, 0.91062", \
                        "0.035105, 0.039455, 0.049377, 0.071364, 0.14117, 0.34992, 0.91076", \
                        "0.057958, 0.064428, 0.078914, 0.10811, 0.16637, 0.35211, 0.91071", \
                        "0.099288, 0.10901, 0.13076, 0.17373, 0.25319, 0.40815, 0.91317", \
                        "0.17583, 0.19176, 0.22531, 0.28966, 0.40627, 0.61100, 1.0256");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010866, 0.012286, 0.016000, 0.025743, 0.051568, 0.12034, 0.30280", \
                        "0.010667, 0.012095, 0.015840, 0.025638, 0.051517, 0.12032, 0.30280", \
                        "0.010512, 0.011910, 0.015644, 0.025470, 0.051432, 0.12028, 0.30279", \
                        "0.010397, 0.011787, 0.015484, 0.025262, 0.051249, 0.12019, 0.30276", \
                        "0.010460, 0.011818, 0.015449, 0.025154, 0.051071, 0.12005, 0.30276", \
                        "0.011669, 0.012904, 0.016312, 0.025712, 0.051291, 0.12004, 0.30281", \
                        "0.016019, 0.017053, 0.020056, 0.028778, 0.053427, 0.12120, 0.30349");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00086662, -0.00049162, -0.0040955, -0.013737, -0.039487, -0.10822, -0.29192", \
                        "0.00072454, -0.00060853, -0.0042051, -0.013823, -0.039566, -0.10833, -0.29200", \
                        "0.00057273, -0.00075372, -0.0043183, -0.013910, -0.039626, -0.10838, -0.29204", \
                        "0.00050263, -0.00082534, -0.0043916, -0.013972, -0.039671, -0.10841, -0.29207", \
                        "0.00084460, -0.00053578, -0.0041940, -0.013857, -0.039610, -0.10838, -0.29206", \
                        "0.0024144, 0.00093155, -0.0029349, -0.012949, -0.039058, -0.10808, -0.29191", \
                        "0.0070096, 0.0053862, 0.0011936, -0.0094934, -0.036602, -0.10661, -0.29112");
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
                    values ("0.068652, 0.082593, 0.11891, 0.21403, 0.46586, 1.1371, 2.9288", \
                        "0.072170, 0.086203, 0.12276, 0.21840, 0.47074, 1.1422, 2.9340", \
                        "0.081681, 0.095412, 0.13183, 0.22771, 0.48069, 1.1526, 2.9447", \
                        "0.10142, 0.11560, 0.15178, 0.24733, 0.50060, 1.1732, 2.9658", \
                        "0.13067, 0.14961, 0.19379, 0.29281, 0.54566, 1.2187, 3.0119", \
                        "0.18133, 0.20663, 0.26460, 0.38872, 0.65329, 1.3250, 3.1180", \
                        "0.28396, 0.31734, 0.39358, 0.55528, 0.88410, 1.5782, 3.3670");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020039, 0.023594, 0.032546, 0.055265, 0.11442, 0.27121, 0.68910", \
                        "0.024600, 0.028098, 0.037028, 0.059761, 0.11893, 0.27573, 0.69373", \
                        "0.034599, 0.038684, 0.047833, 0.070453, 0.12962, 0.28643, 0.70437", \
                        "0.047328, 0.053579, 0.067550, 0.095404, 0.15462, 0.31130, 0.72917", \
                        "0.059954, 0.069447, 0.090897, 0.13388, 0.21192, 0.36917, 0.78672", \
                        "0.064840, 0.079110, 0.11155, 0.17736, 0.29766, 0.50275, 0.92009", \
                        "0.041236, 0.062476, 0.11107, 0.21059, 0.39430, 0.70994, 1.2309");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060411, 0.079237, 0.12959, 0.26342, 0.62039, 1.5736, 4.1190", \
                        "0.060516, 0.079351, 0.12963, 0.26329, 0.62038, 1.5736, 4.1190", \
                        "0.060581, 0.079347, 0.12962, 0.26344, 0.62040, 1.5735, 4.1191", \
                        "0.066642, 0.083434, 0.13076, 0.26325, 0.62036, 1.5736, 4.1190", \
                        "0.091431, 0.10830, 0.14985, 0.26990, 0.62033, 1.5736, 4.1191", \
                        "0.13524, 0.15480, 0.20346, 0.31925, 0.63663, 1.5735, 4.1189", \
                        "0.20522, 0.22896, 0.28899, 0.42965, 0.74582, 1.6038, 4.1191");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016841, 0.021053, 0.032090, 0.061432, 0.14000, 0.35005, 0.91091", \
                        "0.016826, 0.020880, 0.031965, 0.061385, 0.14000, 0.34994, 0.91092", \
                        "0.022285, 0.025237, 0.034258, 0.061532, 0.13994, 0.34998, 0.91062", \
                        "0.035105, 0.039455, 0.049377, 0.071364, 0.14117, 0.34992, 0.91076", \
                        "0.057958, 0.064428, 0.078914, 0.10811, 0.16637, 0.35211, 0.91071", \
                        "0.099288, 0.10901, 0.13076, 0.17373, 0.25319, 0.40815, 0.91317", \
                        "0.17583, 0.19176, 0.22531, 0.28966, 0.40627, 0.61100, 1.0256");
                }
            }
        }
    }
}
