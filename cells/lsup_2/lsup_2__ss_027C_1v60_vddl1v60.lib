/* gatelabs standard cells at ss_027C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_027C_1v60_vddl1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v60";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.017174;
        leakage_power () {
            value : 0.017415;
            when : "!A";
        }
        leakage_power () {
            value : 0.016933;
            when : "A";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0045097;
            rise_capacitance : 0.0045070;
            fall_capacitance : 0.0045124;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15075;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.068487, 0.077032, 0.10015, 0.16144, 0.33098, 0.81973, 2.2413", \
                        "0.074370, 0.082867, 0.10591, 0.16721, 0.33682, 0.82564, 2.2473", \
                        "0.088039, 0.096377, 0.11922, 0.18047, 0.35042, 0.83943, 2.2612", \
                        "0.11848, 0.12674, 0.14934, 0.21043, 0.38066, 0.87006, 2.2920", \
                        "0.17324, 0.18191, 0.20500, 0.26625, 0.43644, 0.92616, 2.3485", \
                        "0.27036, 0.28002, 0.30438, 0.36642, 0.53700, 1.0269, 2.4495", \
                        "0.45571, 0.46792, 0.49551, 0.55915, 0.72935, 1.2197, 2.6425");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46611, 0.47682, 0.50006, 0.54472, 0.62841, 0.80389, 1.2543", \
                        "0.46614, 0.47675, 0.50001, 0.54468, 0.62834, 0.80385, 1.2542", \
                        "0.47517, 0.48571, 0.50888, 0.55352, 0.63711, 0.81264, 1.2629", \
                        "0.50799, 0.51856, 0.54166, 0.58621, 0.66977, 0.84526, 1.2956", \
                        "0.59243, 0.60308, 0.62618, 0.67073, 0.75432, 0.92981, 1.3801", \
                        "0.76420, 0.77484, 0.79795, 0.84249, 0.92599, 1.1014, 1.5519", \
                        "1.0748, 1.0854, 1.1086, 1.1534, 1.2374, 1.4132, 1.8634");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028965, 0.038767, 0.066504, 0.14479, 0.37430, 1.0469, 3.0072", \
                        "0.029095, 0.038776, 0.066531, 0.14486, 0.37453, 1.0469, 3.0072", \
                        "0.029004, 0.038749, 0.066528, 0.14484, 0.37441, 1.0469, 3.0072", \
                        "0.029354, 0.038877, 0.066441, 0.14479, 0.37451, 1.0469, 3.0071", \
                        "0.032228, 0.041469, 0.068317, 0.14531, 0.37449, 1.0469, 3.0071", \
                        "0.038778, 0.047414, 0.072675, 0.14761, 0.37542, 1.0468, 3.0070", \
                        "0.054741, 0.061899, 0.082889, 0.15186, 0.37663, 1.0478, 3.0071");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052835, 0.058137, 0.070515, 0.098210, 0.16449, 0.34732, 0.91310", \
                        "0.053076, 0.058109, 0.070420, 0.098229, 0.16451, 0.34729, 0.91307", \
                        "0.052945, 0.058134, 0.070356, 0.098264, 0.16454, 0.34735, 0.91294", \
                        "0.053082, 0.058142, 0.070350, 0.098269, 0.16453, 0.34736, 0.91309", \
                        "0.052858, 0.058143, 0.070411, 0.098212, 0.16456, 0.34735, 0.91306", \
                        "0.052957, 0.058124, 0.070363, 0.098283, 0.16452, 0.34735, 0.91311", \
                        "0.053437, 0.058661, 0.070922, 0.098889, 0.16540, 0.34781, 0.91300");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024121, 0.025481, 0.029297, 0.039973, 0.070345, 0.15833, 0.41428", \
                        "0.024064, 0.025427, 0.029220, 0.039895, 0.070294, 0.15828, 0.41423", \
                        "0.023951, 0.025281, 0.029048, 0.039718, 0.070163, 0.15820, 0.41417", \
                        "0.024025, 0.025335, 0.029065, 0.039725, 0.070225, 0.15834, 0.41433", \
                        "0.025214, 0.026497, 0.030181, 0.040793, 0.071304, 0.15952, 0.41558", \
                        "0.028581, 0.029833, 0.033462, 0.044003, 0.074474, 0.16273, 0.41890", \
                        "0.036875, 0.038054, 0.041586, 0.052037, 0.082439, 0.17068, 0.42693");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.038729, 0.037586, 0.034234, 0.024249, -0.0054787, -0.093138, -0.34896", \
                        "0.037896, 0.036749, 0.033397, 0.023410, -0.0063235, -0.093982, -0.34986", \
                        "0.037008, 0.035880, 0.032510, 0.022503, -0.0072365, -0.094896, -0.35076", \
                        "0.036350, 0.035204, 0.031821, 0.021809, -0.0079585, -0.095601, -0.35147", \
                        "0.035951, 0.034805, 0.031434, 0.021426, -0.0083455, -0.096002, -0.35186", \
                        "0.036276, 0.035131, 0.031759, 0.021735, -0.0080371, -0.095704, -0.35156", \
                        "0.037262, 0.036115, 0.032734, 0.022722, -0.0070536, -0.094726, -0.35058");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "";
                sdf_cond : "";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.068487, 0.077032, 0.10015, 0.16144, 0.33098, 0.81973, 2.2413", \
                        "0.074370, 0.082867, 0.10591, 0.16721, 0.33682, 0.82564, 2.2473", \
                        "0.088039, 0.096377, 0.11922, 0.18047, 0.35042, 0.83943, 2.2612", \
                        "0.11848, 0.12674, 0.14934, 0.21043, 0.38066, 0.87006, 2.2920", \
                        "0.17324, 0.18191, 0.20500, 0.26625, 0.43644, 0.92616, 2.3485", \
                        "0.27036, 0.28002, 0.30438, 0.36642, 0.53700, 1.0269, 2.4495", \
                        "0.45571, 0.46792, 0.49551, 0.55915, 0.72935, 1.2197, 2.6425");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46611, 0.47682, 0.50006, 0.54472, 0.62841, 0.80389, 1.2543", \
                        "0.46614, 0.47675, 0.50001, 0.54468, 0.62834, 0.80385, 1.2542", \
                        "0.47517, 0.48571, 0.50888, 0.55352, 0.63711, 0.81264, 1.2629", \
                        "0.50799, 0.51856, 0.54166, 0.58621, 0.66977, 0.84526, 1.2956", \
                        "0.59243, 0.60308, 0.62618, 0.67073, 0.75432, 0.92981, 1.3801", \
                        "0.76420, 0.77484, 0.79795, 0.84249, 0.92599, 1.1014, 1.5519", \
                        "1.0748, 1.0854, 1.1086, 1.1534, 1.2374, 1.4132, 1.8634");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028965, 0.038767, 0.066504, 0.14479, 0.37430, 1.0469, 3.0072", \
                        "0.029095, 0.038776, 0.066531, 0.14486, 0.37453, 1.0469, 3.0072", \
                        "0.029004, 0.038749, 0.066528, 0.14484, 0.37441, 1.0469, 3.0072", \
                        "0.029354, 0.038877, 0.066441, 0.14479, 0.37451, 1.0469, 3.0071", \
                        "0.032228, 0.041469, 0.068317, 0.14531, 0.37449, 1.0469, 3.0071", \
                        "0.038778, 0.047414, 0.072675, 0.14761, 0.37542, 1.0468, 3.0070", \
                        "0.054741, 0.061899, 0.082889, 0.15186, 0.37663, 1.0478, 3.0071");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052835, 0.058137, 0.070515, 0.098210, 0.16449, 0.34732, 0.91310", \
                        "0.053076, 0.058109, 0.070420, 0.098229, 0.16451, 0.34729, 0.91307", \
                        "0.052945, 0.058134, 0.070356, 0.098264, 0.16454, 0.34735, 0.91294", \
                        "0.053082, 0.058142, 0.070350, 0.098269, 0.16453, 0.34736, 0.91309", \
                        "0.052858, 0.058143, 0.070411, 0.098212, 0.16456, 0.34735, 0.91306", \
                        "0.052957, 0.058124, 0.070363, 0.098283, 0.16452, 0.34735, 0.91311", \
                        "0.053437, 0.058661, 0.070922, 0.098889, 0.16540, 0.34781, 0.91300");
                }
            }
        }
    }
}
