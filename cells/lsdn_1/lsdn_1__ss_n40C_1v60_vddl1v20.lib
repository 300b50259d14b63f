/* gatelabs standard cells at ss_n40C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_n40C_1v60_vddl1v20") {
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0029451;
        leakage_power () {
            value : 0.0028843;
            when : "!A";
        }
        leakage_power () {
            value : 0.0030060;
            when : "A";
        }
        is_level_shifter : true;
        level_shifter_type : "HL";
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
            capacitance : 0.0017672;
            rise_capacitance : 0.0017672;
            fall_capacitance : 0.0017672;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.0096925;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            output_signal_level : "VDDL";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30529, 0.38557, 0.59626, 1.1559, 2.6510, 6.6450, 17.311", \
                        "0.31041, 0.39102, 0.60253, 1.1627, 2.6578, 6.6516, 17.318", \
                        "0.32240, 0.40330, 0.61581, 1.1774, 2.6729, 6.6666, 17.333", \
                        "0.35359, 0.43437, 0.64749, 1.2105, 2.7071, 6.7009, 17.367", \
                        "0.41723, 0.49787, 0.71098, 1.2749, 2.7730, 6.7675, 17.433", \
                        "0.52831, 0.60900, 0.82160, 1.3856, 2.8847, 6.8805, 17.547", \
                        "0.71763, 0.79838, 1.0121, 1.5770, 3.0763, 7.0732, 17.741");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.62062, 0.64286, 0.69096, 0.79496, 1.0441, 1.7003, 3.4533", \
                        "0.62504, 0.64726, 0.69548, 0.79951, 1.0486, 1.7049, 3.4579", \
                        "0.64087, 0.66320, 0.71130, 0.81527, 1.0646, 1.7208, 3.4740", \
                        "0.68697, 0.70912, 0.75722, 0.86128, 1.1105, 1.7667, 3.5196", \
                        "0.80279, 0.82486, 0.87303, 0.97697, 1.2261, 1.8823, 3.6355", \
                        "1.0767, 1.0988, 1.1470, 1.2511, 1.5002, 2.1563, 3.9089", \
                        "1.7132, 1.7353, 1.7835, 1.8878, 2.1372, 2.7929, 4.5460");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27370, 0.38207, 0.67159, 1.4449, 3.5102, 9.0252, 23.752", \
                        "0.27377, 0.38206, 0.67160, 1.4449, 3.5101, 9.0252, 23.752", \
                        "0.27372, 0.38211, 0.67161, 1.4449, 3.5102, 9.0251, 23.752", \
                        "0.27371, 0.38209, 0.67160, 1.4449, 3.5103, 9.0251, 23.752", \
                        "0.27376, 0.38210, 0.67161, 1.4449, 3.5102, 9.0252, 23.752", \
                        "0.27677, 0.38429, 0.67233, 1.4450, 3.5102, 9.0250, 23.752", \
                        "0.27901, 0.38743, 0.67709, 1.4477, 3.5102, 9.0252, 23.752");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.099135, 0.11531, 0.15611, 0.26525, 0.57943, 1.4563, 3.8123", \
                        "0.099319, 0.11527, 0.15606, 0.26523, 0.57938, 1.4564, 3.8123", \
                        "0.099367, 0.11540, 0.15612, 0.26535, 0.57941, 1.4563, 3.8124", \
                        "0.099259, 0.11527, 0.15598, 0.26533, 0.57946, 1.4564, 3.8123", \
                        "0.099391, 0.11544, 0.15609, 0.26527, 0.57947, 1.4564, 3.8124", \
                        "0.099559, 0.11583, 0.15614, 0.26524, 0.57943, 1.4564, 3.8124", \
                        "0.10009, 0.11588, 0.15641, 0.26536, 0.57943, 1.4565, 3.8123");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0025245, 0.0031379, 0.0047474, 0.0090169, 0.020468, 0.051037, 0.13250", \
                        "0.0025112, 0.0031274, 0.0047442, 0.0090184, 0.020469, 0.051036, 0.13250", \
                        "0.0024822, 0.0031013, 0.0047272, 0.0090143, 0.020468, 0.051035, 0.13250", \
                        "0.0024505, 0.0030681, 0.0046998, 0.0090002, 0.020463, 0.051030, 0.13251", \
                        "0.0024127, 0.0030289, 0.0046602, 0.0089722, 0.013202, 0.051019, 0.13253", \
                        "0.0023644, 0.0029789, 0.0046088, 0.0089254, 0.014163, 0.050993, 0.13256", \
                        "0.0023105, 0.0029240, 0.0045496, 0.0088671, 0.016536, 0.050949, 0.13258");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0051956, 0.0046139, 0.0030300, -0.0012529, -0.012710, -0.043291, -0.12494", \
                        "0.0051497, 0.0045673, 0.0029832, -0.0012988, -0.012755, -0.043335, -0.12498", \
                        "0.0050919, 0.0045091, 0.0029246, -0.0013566, -0.012812, -0.043393, -0.12504", \
                        "0.0050367, 0.0044536, 0.0028706, -0.0014088, -0.012863, -0.043446, -0.12509", \
                        "0.0049986, 0.0044148, 0.0028324, -0.0014448, -0.012900, -0.043482, -0.12513", \
                        "0.0049661, 0.0043823, 0.0027988, -0.0014720, -0.012922, -0.043507, -0.12516", \
                        "0.0049281, 0.0043423, 0.0027601, -0.0015037, -0.012943, -0.043523, -0.12518");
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
                    values ("0.30529, 0.38557, 0.59626, 1.1559, 2.6510, 6.6450, 17.311", \
                        "0.31041, 0.39102, 0.60253, 1.1627, 2.6578, 6.6516, 17.318", \
                        "0.32240, 0.40330, 0.61581, 1.1774, 2.6729, 6.6666, 17.333", \
                        "0.35359, 0.43437, 0.64749, 1.2105, 2.7071, 6.7009, 17.367", \
                        "0.41723, 0.49787, 0.71098, 1.2749, 2.7730, 6.7675, 17.433", \
                        "0.52831, 0.60900, 0.82160, 1.3856, 2.8847, 6.8805, 17.547", \
                        "0.71763, 0.79838, 1.0121, 1.5770, 3.0763, 7.0732, 17.741");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.62062, 0.64286, 0.69096, 0.79496, 1.0441, 1.7003, 3.4533", \
                        "0.62504, 0.64726, 0.69548, 0.79951, 1.0486, 1.7049, 3.4579", \
                        "0.64087, 0.66320, 0.71130, 0.81527, 1.0646, 1.7208, 3.4740", \
                        "0.68697, 0.70912, 0.75722, 0.86128, 1.1105, 1.7667, 3.5196", \
                        "0.80279, 0.82486, 0.87303, 0.97697, 1.2261, 1.8823, 3.6355", \
                        "1.0767, 1.0988, 1.1470, 1.2511, 1.5002, 2.1563, 3.9089", \
                        "1.7132, 1.7353, 1.7835, 1.8878, 2.1372, 2.7929, 4.5460");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27370, 0.38207, 0.67159, 1.4449, 3.5102, 9.0252, 23.752", \
                        "0.27377, 0.38206, 0.67160, 1.4449, 3.5101, 9.0252, 23.752", \
                        "0.27372, 0.38211, 0.67161, 1.4449, 3.5102, 9.0251, 23.752", \
                        "0.27371, 0.38209, 0.67160, 1.4449, 3.5103, 9.0251, 23.752", \
                        "0.27376, 0.38210, 0.67161, 1.4449, 3.5102, 9.0252, 23.752", \
                        "0.27677, 0.38429, 0.67233, 1.4450, 3.5102, 9.0250, 23.752", \
                        "0.27901, 0.38743, 0.67709, 1.4477, 3.5102, 9.0252, 23.752");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.099135, 0.11531, 0.15611, 0.26525, 0.57943, 1.4563, 3.8123", \
                        "0.099319, 0.11527, 0.15606, 0.26523, 0.57938, 1.4564, 3.8123", \
                        "0.099367, 0.11540, 0.15612, 0.26535, 0.57941, 1.4563, 3.8124", \
                        "0.099259, 0.11527, 0.15598, 0.26533, 0.57946, 1.4564, 3.8123", \
                        "0.099391, 0.11544, 0.15609, 0.26527, 0.57947, 1.4564, 3.8124", \
                        "0.099559, 0.11583, 0.15614, 0.26524, 0.57943, 1.4564, 3.8124", \
                        "0.10009, 0.11588, 0.15641, 0.26536, 0.57943, 1.4565, 3.8123");
                }
            }
        }
    }
}
