/* gatelabs standard cells at ss_n40C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_n40C_1v60_vddl1v20") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.012866;
        leakage_power () {
            value : 0.013097;
            when : "!A";
        }
        leakage_power () {
            value : 0.012634;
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
            capacitance : 0.0042335;
            rise_capacitance : 0.0042334;
            fall_capacitance : 0.0042337;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.058122;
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
                    values ("0.13488, 0.15247, 0.19574, 0.30569, 0.59438, 1.3617, 3.4098", \
                        "0.14265, 0.16018, 0.20350, 0.31351, 0.60225, 1.3696, 3.4176", \
                        "0.16054, 0.17803, 0.22123, 0.33128, 0.62024, 1.3877, 3.4357", \
                        "0.20244, 0.21974, 0.26270, 0.37265, 0.66194, 1.4297, 3.4779", \
                        "0.30295, 0.32010, 0.36282, 0.47261, 0.76210, 1.5304, 3.5789", \
                        "0.53254, 0.54966, 0.59214, 0.70159, 0.99098, 1.7596, 3.8086", \
                        "1.0240, 1.0418, 1.0847, 1.1939, 1.4831, 2.2517, 4.3012");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.1071, 1.1180, 1.1407, 1.1849, 1.2721, 1.4681, 1.9721", \
                        "1.1086, 1.1195, 1.1422, 1.1864, 1.2735, 1.4697, 1.9738", \
                        "1.1190, 1.1298, 1.1526, 1.1968, 1.2841, 1.4801, 1.9842", \
                        "1.1572, 1.1681, 1.1907, 1.2348, 1.3223, 1.5183, 2.0224", \
                        "1.2638, 1.2746, 1.2973, 1.3412, 1.4282, 1.6237, 2.1279", \
                        "1.5238, 1.5347, 1.5573, 1.6013, 1.6884, 1.8838, 2.3877", \
                        "2.1343, 2.1451, 2.1678, 2.2118, 2.2989, 2.4947, 2.9980");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062091, 0.081585, 0.13414, 0.27845, 0.66782, 1.7093, 4.4918", \
                        "0.061952, 0.081632, 0.13421, 0.27839, 0.66779, 1.7092, 4.4918", \
                        "0.062023, 0.081519, 0.13417, 0.27846, 0.66788, 1.7092, 4.4917", \
                        "0.062023, 0.081509, 0.13421, 0.27844, 0.66784, 1.7092, 4.4918", \
                        "0.061872, 0.081464, 0.13421, 0.27844, 0.66779, 1.7093, 4.4918", \
                        "0.063779, 0.082644, 0.13460, 0.27853, 0.66800, 1.7092, 4.4919", \
                        "0.070091, 0.087461, 0.13712, 0.27929, 0.66838, 1.7094, 4.4919");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049476, 0.055978, 0.070609, 0.10473, 0.18922, 0.42275, 1.0783", \
                        "0.049660, 0.056027, 0.070698, 0.10474, 0.18923, 0.42276, 1.0783", \
                        "0.049510, 0.055985, 0.070692, 0.10475, 0.18921, 0.42268, 1.0784", \
                        "0.049463, 0.055810, 0.070577, 0.10476, 0.18924, 0.42277, 1.0784", \
                        "0.049669, 0.055991, 0.070624, 0.10479, 0.18920, 0.42277, 1.0782", \
                        "0.049589, 0.055745, 0.070695, 0.10473, 0.18928, 0.42267, 1.0782", \
                        "0.049642, 0.055778, 0.070700, 0.10472, 0.18923, 0.42276, 1.0783");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018743, 0.019872, 0.022836, 0.030570, 0.050998, 0.10538, 0.25006", \
                        "0.018664, 0.019789, 0.022759, 0.030496, 0.050932, 0.10531, 0.24999", \
                        "0.018601, 0.019725, 0.022686, 0.030428, 0.050878, 0.10526, 0.24995", \
                        "0.018728, 0.019838, 0.022779, 0.030517, 0.050995, 0.10541, 0.25011", \
                        "0.019797, 0.020901, 0.023826, 0.031548, 0.052044, 0.10650, 0.25124", \
                        "0.023505, 0.024595, 0.027499, 0.035206, 0.055690, 0.11018, 0.25499", \
                        "0.031916, 0.032996, 0.035877, 0.043553, 0.064015, 0.11851, 0.26343");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033324, 0.032316, 0.029579, 0.022119, 0.0019135, -0.052370, -0.19753", \
                        "0.032853, 0.031843, 0.029103, 0.021652, 0.0014312, -0.052840, -0.19799", \
                        "0.032194, 0.031186, 0.028450, 0.020985, 0.00077843, -0.053515, -0.19865", \
                        "0.031525, 0.030513, 0.027764, 0.020301, 0.000078780, -0.054203, -0.19935", \
                        "0.030998, 0.029984, 0.027241, 0.019768, -0.00044872, -0.054754, -0.19990", \
                        "0.030604, 0.029592, 0.026846, 0.019386, -0.00085835, -0.055145, -0.20030", \
                        "0.030301, 0.029288, 0.026541, 0.019064, -0.0011611, -0.055457, -0.20060");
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
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13488, 0.15247, 0.19574, 0.30569, 0.59438, 1.3617, 3.4098", \
                        "0.14265, 0.16018, 0.20350, 0.31351, 0.60225, 1.3696, 3.4176", \
                        "0.16054, 0.17803, 0.22123, 0.33128, 0.62024, 1.3877, 3.4357", \
                        "0.20244, 0.21974, 0.26270, 0.37265, 0.66194, 1.4297, 3.4779", \
                        "0.30295, 0.32010, 0.36282, 0.47261, 0.76210, 1.5304, 3.5789", \
                        "0.53254, 0.54966, 0.59214, 0.70159, 0.99098, 1.7596, 3.8086", \
                        "1.0240, 1.0418, 1.0847, 1.1939, 1.4831, 2.2517, 4.3012");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.1071, 1.1180, 1.1407, 1.1849, 1.2721, 1.4681, 1.9721", \
                        "1.1086, 1.1195, 1.1422, 1.1864, 1.2735, 1.4697, 1.9738", \
                        "1.1190, 1.1298, 1.1526, 1.1968, 1.2841, 1.4801, 1.9842", \
                        "1.1572, 1.1681, 1.1907, 1.2348, 1.3223, 1.5183, 2.0224", \
                        "1.2638, 1.2746, 1.2973, 1.3412, 1.4282, 1.6237, 2.1279", \
                        "1.5238, 1.5347, 1.5573, 1.6013, 1.6884, 1.8838, 2.3877", \
                        "2.1343, 2.1451, 2.1678, 2.2118, 2.2989, 2.4947, 2.9980");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062091, 0.081585, 0.13414, 0.27845, 0.66782, 1.7093, 4.4918", \
                        "0.061952, 0.081632, 0.13421, 0.27839, 0.66779, 1.7092, 4.4918", \
                        "0.062023, 0.081519, 0.13417, 0.27846, 0.66788, 1.7092, 4.4917", \
                        "0.062023, 0.081509, 0.13421, 0.27844, 0.66784, 1.7092, 4.4918", \
                        "0.061872, 0.081464, 0.13421, 0.27844, 0.66779, 1.7093, 4.4918", \
                        "0.063779, 0.082644, 0.13460, 0.27853, 0.66800, 1.7092, 4.4919", \
                        "0.070091, 0.087461, 0.13712, 0.27929, 0.66838, 1.7094, 4.4919");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049476, 0.055978, 0.070609, 0.10473, 0.18922, 0.42275, 1.0783", \
                        "0.049660, 0.056027, 0.070698, 0.10474, 0.18923, 0.42276, 1.0783", \
                        "0.049510, 0.055985, 0.070692, 0.10475, 0.18921, 0.42268, 1.0784", \
                        "0.049463, 0.055810, 0.070577, 0.10476, 0.18924, 0.42277, 1.0784", \
                        "0.049669, 0.055991, 0.070624, 0.10479, 0.18920, 0.42277, 1.0782", \
                        "0.049589, 0.055745, 0.070695, 0.10473, 0.18928, 0.42267, 1.0782", \
                        "0.049642, 0.055778, 0.070700, 0.10472, 0.18923, 0.42276, 1.0783");
                }
            }
        }
    }
}
