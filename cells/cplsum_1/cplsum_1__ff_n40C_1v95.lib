/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ff_n40C_1v95") {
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.026047;
        leakage_power () {
            value : 0.025813;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.022925;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.026220;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.029232;
            when : "CIN&H";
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
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0085211;
            rise_capacitance : 0.0053745;
            fall_capacitance : 0.011668;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010627;
            rise_capacitance : 0.0010631;
            fall_capacitance : 0.0010624;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0010119;
            rise_capacitance : 0.0010119;
            fall_capacitance : 0.0010118;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.089541;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11095, 0.12290, 0.15404, 0.23422, 0.44039, 0.98248, 2.4260", \
                        "0.11455, 0.12647, 0.15751, 0.23759, 0.44393, 0.98610, 2.4297", \
                        "0.12238, 0.13412, 0.16476, 0.24435, 0.45101, 0.99389, 2.4377", \
                        "0.13954, 0.15109, 0.18129, 0.26025, 0.46716, 1.0113, 2.4560", \
                        "0.19634, 0.20929, 0.23948, 0.31007, 0.50269, 1.0479, 2.4941", \
                        "0.34401, 0.36236, 0.40563, 0.49759, 0.68868, 1.1823, 2.5739", \
                        "0.65650, 0.68090, 0.73942, 0.86810, 1.1224, 1.6304, 2.9444");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10167, 0.10822, 0.12434, 0.16373, 0.26180, 0.50824, 1.1285", \
                        "0.10582, 0.11237, 0.12852, 0.16793, 0.26600, 0.51246, 1.1327", \
                        "0.11768, 0.12421, 0.14036, 0.17981, 0.27790, 0.52433, 1.1445", \
                        "0.14732, 0.15384, 0.17003, 0.20962, 0.30781, 0.55423, 1.1743", \
                        "0.20648, 0.21306, 0.22936, 0.26937, 0.36795, 0.61467, 1.2350", \
                        "0.31287, 0.31964, 0.33619, 0.37606, 0.47491, 0.72382, 1.3461", \
                        "0.51931, 0.52671, 0.54407, 0.58431, 0.68230, 0.93030, 1.5585");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062425, 0.075688, 0.11120, 0.20688, 0.46306, 1.1479, 2.9770", \
                        "0.062372, 0.075613, 0.11128, 0.20708, 0.46310, 1.1480, 2.9769", \
                        "0.062424, 0.075592, 0.11137, 0.20715, 0.46318, 1.1480, 2.9769", \
                        "0.062654, 0.075790, 0.11136, 0.20689, 0.46317, 1.1481, 2.9769", \
                        "0.075251, 0.086023, 0.11502, 0.20751, 0.46333, 1.1478, 2.9769", \
                        "0.10181, 0.11756, 0.15382, 0.23279, 0.46444, 1.1481, 2.9770", \
                        "0.12767, 0.14924, 0.20031, 0.31049, 0.52924, 1.1513, 2.9773");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038533, 0.044835, 0.061428, 0.10381, 0.20719, 0.45269, 1.0469", \
                        "0.038522, 0.044804, 0.061420, 0.10382, 0.20720, 0.45267, 1.0468", \
                        "0.038729, 0.045392, 0.062018, 0.10385, 0.20728, 0.45271, 1.0469", \
                        "0.043518, 0.049949, 0.066361, 0.10618, 0.20713, 0.45265, 1.0467", \
                        "0.058244, 0.064589, 0.079869, 0.11727, 0.21179, 0.45280, 1.0469", \
                        "0.089411, 0.097457, 0.11601, 0.15406, 0.23777, 0.46242, 1.0481", \
                        "0.14541, 0.15680, 0.18329, 0.23686, 0.32820, 0.51992, 1.0663");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031072, 0.034037, 0.041838, 0.062002, 0.11438, 0.25788, 0.64040", \
                        "0.031421, 0.034349, 0.042030, 0.062056, 0.11423, 0.25784, 0.64001", \
                        "0.033287, 0.036118, 0.043642, 0.063455, 0.11551, 0.25831, 0.64054", \
                        "0.038748, 0.041622, 0.049158, 0.068916, 0.12095, 0.26109, 0.64370", \
                        "0.051166, 0.054471, 0.062875, 0.083621, 0.13615, 0.27379, 0.65254", \
                        "0.079781, 0.083615, 0.093391, 0.11705, 0.17295, 0.31213, 0.67763", \
                        "0.14595, 0.15048, 0.16183, 0.18913, 0.25285, 0.40046, 0.76957");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027699, 0.026158, 0.021968, 0.010677, -0.019599, -0.10034, -0.31611", \
                        "0.027347, 0.025811, 0.021640, 0.010351, -0.019934, -0.10072, -0.31633", \
                        "0.027062, 0.025529, 0.021368, 0.010079, -0.020196, -0.10096, -0.31660", \
                        "0.026993, 0.025455, 0.021308, 0.010073, -0.020165, -0.10094, -0.31659", \
                        "0.027553, 0.026000, 0.021843, 0.010660, -0.019513, -0.10026, -0.31590", \
                        "0.029771, 0.028171, 0.023947, 0.012739, -0.017379, -0.098102, -0.31370", \
                        "0.050109, 0.045499, 0.034958, 0.018506, -0.011622, -0.092295, -0.30793");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!H";
                sdf_cond : "H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11095, 0.12290, 0.15404, 0.23422, 0.44039, 0.98248, 2.4260", \
                        "0.11455, 0.12647, 0.15751, 0.23759, 0.44393, 0.98610, 2.4297", \
                        "0.12238, 0.13412, 0.16476, 0.24435, 0.45101, 0.99389, 2.4377", \
                        "0.13954, 0.15109, 0.18129, 0.26025, 0.46716, 1.0113, 2.4560", \
                        "0.17550, 0.18716, 0.21735, 0.29609, 0.50269, 1.0479, 2.4941", \
                        "0.24245, 0.25479, 0.28643, 0.36738, 0.57670, 1.1247, 2.5739", \
                        "0.36663, 0.38031, 0.41468, 0.50085, 0.71971, 1.2817, 2.7429");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10167, 0.10822, 0.12434, 0.16373, 0.26180, 0.50824, 1.1285", \
                        "0.10582, 0.11237, 0.12852, 0.16793, 0.26600, 0.51246, 1.1327", \
                        "0.11768, 0.12421, 0.14036, 0.17981, 0.27790, 0.52433, 1.1445", \
                        "0.14732, 0.15384, 0.17003, 0.20962, 0.30781, 0.55423, 1.1743", \
                        "0.20648, 0.21306, 0.22936, 0.26937, 0.36795, 0.61467, 1.2350", \
                        "0.31287, 0.31964, 0.33619, 0.37606, 0.47491, 0.72382, 1.3461", \
                        "0.51931, 0.52671, 0.54407, 0.58431, 0.68230, 0.93030, 1.5585");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062425, 0.075688, 0.11120, 0.20688, 0.46306, 1.1479, 2.9770", \
                        "0.062372, 0.075613, 0.11128, 0.20708, 0.46310, 1.1480, 2.9769", \
                        "0.062424, 0.075592, 0.11137, 0.20715, 0.46318, 1.1480, 2.9769", \
                        "0.062654, 0.075790, 0.11136, 0.20689, 0.46317, 1.1481, 2.9769", \
                        "0.063886, 0.076839, 0.11211, 0.20751, 0.46333, 1.1478, 2.9769", \
                        "0.067931, 0.080325, 0.11493, 0.20921, 0.46444, 1.1481, 2.9770", \
                        "0.072589, 0.085259, 0.11908, 0.21287, 0.46824, 1.1513, 2.9773");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038533, 0.044835, 0.061428, 0.10381, 0.20712, 0.45269, 1.0469", \
                        "0.038522, 0.044804, 0.061420, 0.10382, 0.20711, 0.45263, 1.0468", \
                        "0.038540, 0.044839, 0.061421, 0.10380, 0.20711, 0.45267, 1.0468", \
                        "0.038736, 0.045004, 0.061494, 0.10383, 0.20713, 0.45265, 1.0467", \
                        "0.041686, 0.047460, 0.063261, 0.10472, 0.20743, 0.45280, 1.0469", \
                        "0.048397, 0.053419, 0.067406, 0.10667, 0.20898, 0.45516, 1.0481", \
                        "0.059390, 0.063758, 0.075981, 0.11127, 0.20934, 0.45578, 1.0551");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "H";
                sdf_cond : "H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068682, 0.079099, 0.10668, 0.17858, 0.36542, 0.85798, 2.1689", \
                        "0.074253, 0.084527, 0.11184, 0.18339, 0.37028, 0.86310, 2.1743", \
                        "0.087873, 0.097926, 0.12480, 0.19583, 0.38265, 0.87594, 2.1876", \
                        "0.12180, 0.13175, 0.15825, 0.22870, 0.41517, 0.90879, 2.2211", \
                        "0.19634, 0.20929, 0.23948, 0.31007, 0.49616, 0.98988, 2.3029", \
                        "0.34401, 0.36236, 0.40563, 0.49759, 0.68868, 1.1823, 2.4956", \
                        "0.65650, 0.68090, 0.73942, 0.86810, 1.1224, 1.6304, 2.9444");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046196, 0.052627, 0.068696, 0.10838, 0.20699, 0.45393, 1.0745", \
                        "0.042682, 0.049194, 0.065386, 0.10519, 0.20388, 0.45092, 1.0716", \
                        "0.039180, 0.045943, 0.062139, 0.10208, 0.20095, 0.44809, 1.0688", \
                        "0.032291, 0.039951, 0.057951, 0.099289, 0.19781, 0.44481, 1.0653", \
                        "0.015496, 0.024737, 0.046490, 0.092323, 0.19514, 0.44159, 1.0617", \
                        "-0.035966, -0.023399, 0.0066107, 0.067820, 0.18573, 0.44302, 1.0628", \
                        "-0.17910, -0.16075, -0.11824, -0.028849, 0.13587, 0.43423, 1.0781");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054343, 0.067858, 0.10386, 0.19848, 0.44945, 1.1199, 2.9106", \
                        "0.054427, 0.067964, 0.10388, 0.19847, 0.44936, 1.1199, 2.9106", \
                        "0.054505, 0.068006, 0.10369, 0.19849, 0.44936, 1.1200, 2.9104", \
                        "0.056184, 0.068752, 0.10393, 0.19850, 0.44945, 1.1200, 2.9105", \
                        "0.075251, 0.086023, 0.11502, 0.20018, 0.44958, 1.1200, 2.9106", \
                        "0.10181, 0.11756, 0.15382, 0.23279, 0.45489, 1.1200, 2.9106", \
                        "0.12767, 0.14924, 0.20031, 0.31049, 0.52924, 1.1288, 2.9108");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037411, 0.043839, 0.060782, 0.10369, 0.20719, 0.45268, 1.0468", \
                        "0.037943, 0.044376, 0.061111, 0.10381, 0.20720, 0.45267, 1.0468", \
                        "0.038729, 0.045392, 0.062018, 0.10385, 0.20728, 0.45271, 1.0469", \
                        "0.043518, 0.049949, 0.066361, 0.10618, 0.20685, 0.45243, 1.0467", \
                        "0.058244, 0.064589, 0.079869, 0.11727, 0.21179, 0.45142, 1.0460", \
                        "0.089411, 0.097457, 0.11601, 0.15406, 0.23777, 0.46242, 1.0439", \
                        "0.14541, 0.15680, 0.18329, 0.23686, 0.32820, 0.51992, 1.0663");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097589, 0.10935, 0.13987, 0.21847, 0.42312, 0.96465, 2.4082", \
                        "0.10189, 0.11359, 0.14397, 0.22252, 0.42728, 0.96902, 2.4126", \
                        "0.11306, 0.12457, 0.15464, 0.23300, 0.43820, 0.98049, 2.4244", \
                        "0.13899, 0.15038, 0.18015, 0.25810, 0.46340, 1.0065, 2.4510", \
                        "0.19073, 0.20235, 0.23248, 0.31072, 0.51601, 1.0596, 2.5051", \
                        "0.29179, 0.30417, 0.33584, 0.41694, 0.62625, 1.1729, 2.6206", \
                        "0.49580, 0.50956, 0.54427, 0.63130, 0.85143, 1.4142, 2.8742");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057728, 0.064102, 0.080045, 0.11943, 0.21767, 0.46426, 1.0845", \
                        "0.062934, 0.069338, 0.085318, 0.12476, 0.22301, 0.46967, 1.0899", \
                        "0.077884, 0.084339, 0.10042, 0.14003, 0.23845, 0.48513, 1.1054", \
                        "0.11682, 0.12337, 0.13968, 0.17965, 0.27849, 0.52560, 1.1463", \
                        "0.20411, 0.21264, 0.23198, 0.27368, 0.37335, 0.62133, 1.2431", \
                        "0.37900, 0.39139, 0.41987, 0.47863, 0.58951, 0.83938, 1.4632", \
                        "0.73619, 0.75396, 0.79493, 0.88092, 1.0435, 1.3312, 1.9594");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062361, 0.075563, 0.11136, 0.20712, 0.46327, 1.1480, 2.9769", \
                        "0.062380, 0.075707, 0.11125, 0.20708, 0.46318, 1.1480, 2.9769", \
                        "0.062331, 0.075595, 0.11134, 0.20713, 0.46315, 1.1479, 2.9769", \
                        "0.062589, 0.075706, 0.11134, 0.20708, 0.46332, 1.1480, 2.9767", \
                        "0.063980, 0.076919, 0.11231, 0.20750, 0.46333, 1.1480, 2.9771", \
                        "0.066352, 0.079156, 0.11406, 0.20899, 0.46419, 1.1481, 2.9771", \
                        "0.069472, 0.082133, 0.11660, 0.21129, 0.46713, 1.1506, 2.9773");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037893, 0.044378, 0.061193, 0.10375, 0.20711, 0.45263, 1.0468", \
                        "0.037843, 0.044329, 0.061170, 0.10377, 0.20710, 0.45267, 1.0468", \
                        "0.037822, 0.044333, 0.061207, 0.10383, 0.20717, 0.45266, 1.0468", \
                        "0.040211, 0.046154, 0.062348, 0.10445, 0.20746, 0.45285, 1.0470", \
                        "0.058423, 0.063442, 0.075776, 0.11081, 0.20905, 0.45336, 1.0473", \
                        "0.095173, 0.10215, 0.11831, 0.15359, 0.23073, 0.45671, 1.0485", \
                        "0.15343, 0.16293, 0.18600, 0.23448, 0.32798, 0.51202, 1.0554");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026602, 0.029771, 0.037972, 0.058946, 0.11324, 0.25669, 0.63886", \
                        "0.026983, 0.030128, 0.038280, 0.059239, 0.11359, 0.25711, 0.63930", \
                        "0.028525, 0.031602, 0.039649, 0.060556, 0.11508, 0.25880, 0.64112", \
                        "0.033159, 0.036208, 0.044165, 0.064966, 0.11958, 0.26357, 0.64613", \
                        "0.043778, 0.046862, 0.054877, 0.075726, 0.13036, 0.27460, 0.65751", \
                        "0.066365, 0.069579, 0.077840, 0.099149, 0.15446, 0.29948, 0.68310", \
                        "0.11449, 0.11793, 0.12671, 0.14899, 0.20603, 0.35383, 0.74039");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015795, 0.014237, 0.010046, -0.0012254, -0.031423, -0.11215, -0.32773", \
                        "0.015906, 0.014351, 0.010166, -0.0010928, -0.031278, -0.11200, -0.32758", \
                        "0.016394, 0.014847, 0.010683, -0.00054063, -0.030705, -0.11140, -0.32698", \
                        "0.018083, 0.016520, 0.012342, 0.0011181, -0.029020, -0.10970, -0.32526", \
                        "0.022786, 0.021158, 0.016860, 0.0055162, -0.024689, -0.10541, -0.32099", \
                        "0.034253, 0.032609, 0.028227, 0.016611, -0.014004, -0.095060, -0.31080", \
                        "0.060274, 0.058675, 0.054387, 0.042772, 0.011747, -0.070182, -0.28681");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN";
                sdf_cond : "CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.075004, 0.085545, 0.11307, 0.18432, 0.37009, 0.86188, 2.1725", \
                        "0.079278, 0.089710, 0.11705, 0.18823, 0.37426, 0.86629, 2.1770", \
                        "0.089381, 0.099619, 0.12665, 0.19766, 0.38400, 0.87654, 2.1876", \
                        "0.10828, 0.11838, 0.14511, 0.21566, 0.40198, 0.89501, 2.2066", \
                        "0.13999, 0.15038, 0.17754, 0.24872, 0.43540, 0.92905, 2.2414", \
                        "0.19493, 0.20598, 0.23453, 0.30827, 0.49941, 0.99704, 2.3120", \
                        "0.29418, 0.30668, 0.33837, 0.41790, 0.61856, 1.1322, 2.4609");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057728, 0.064102, 0.080045, 0.11943, 0.21767, 0.46426, 1.0845", \
                        "0.062934, 0.069338, 0.085318, 0.12476, 0.22301, 0.46967, 1.0899", \
                        "0.077884, 0.084339, 0.10042, 0.14003, 0.23845, 0.48513, 1.1054", \
                        "0.11682, 0.12337, 0.13968, 0.17965, 0.27849, 0.52560, 1.1463", \
                        "0.20411, 0.21264, 0.23198, 0.27368, 0.37335, 0.62133, 1.2431", \
                        "0.37900, 0.39139, 0.41987, 0.47863, 0.58951, 0.83938, 1.4632", \
                        "0.73619, 0.75396, 0.79493, 0.88092, 1.0435, 1.3312, 1.9594");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056094, 0.069237, 0.10441, 0.19839, 0.44949, 1.1200, 2.9106", \
                        "0.056002, 0.069244, 0.10450, 0.19834, 0.44940, 1.1198, 2.9105", \
                        "0.056102, 0.069205, 0.10450, 0.19853, 0.44941, 1.1200, 2.9105", \
                        "0.056522, 0.069534, 0.10458, 0.19830, 0.44939, 1.1200, 2.9105", \
                        "0.058000, 0.070942, 0.10573, 0.19951, 0.44950, 1.1199, 2.9106", \
                        "0.060647, 0.073140, 0.10741, 0.20129, 0.45183, 1.1200, 2.9104", \
                        "0.065248, 0.077442, 0.11135, 0.20445, 0.45524, 1.1250, 2.9108");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037893, 0.044378, 0.061193, 0.10375, 0.20711, 0.45263, 1.0468", \
                        "0.037843, 0.044329, 0.061170, 0.10377, 0.20706, 0.45267, 1.0468", \
                        "0.037822, 0.044333, 0.061207, 0.10383, 0.20717, 0.45266, 1.0468", \
                        "0.040211, 0.046154, 0.062348, 0.10445, 0.20746, 0.45285, 1.0470", \
                        "0.058404, 0.063370, 0.075756, 0.11081, 0.20905, 0.45336, 1.0473", \
                        "0.095173, 0.10197, 0.11819, 0.15321, 0.23045, 0.45671, 1.0485", \
                        "0.15343, 0.16283, 0.18570, 0.23431, 0.32770, 0.51182, 1.0553");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "CIN";
                sdf_cond : "CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097589, 0.10935, 0.13987, 0.21847, 0.42312, 0.96465, 2.4082", \
                        "0.10189, 0.11359, 0.14397, 0.22252, 0.42728, 0.96902, 2.4126", \
                        "0.11306, 0.12457, 0.15464, 0.23300, 0.43820, 0.98049, 2.4244", \
                        "0.13899, 0.15038, 0.18015, 0.25810, 0.46340, 1.0065, 2.4510", \
                        "0.19073, 0.20235, 0.23248, 0.31072, 0.51601, 1.0596, 2.5051", \
                        "0.29179, 0.30417, 0.33584, 0.41694, 0.62625, 1.1729, 2.6206", \
                        "0.49580, 0.50956, 0.54427, 0.63130, 0.85143, 1.4142, 2.8742");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054510, 0.060742, 0.076514, 0.11589, 0.21425, 0.46102, 1.0815", \
                        "0.060035, 0.066299, 0.082118, 0.12153, 0.21991, 0.46671, 1.0871", \
                        "0.075641, 0.081980, 0.097913, 0.13748, 0.23597, 0.48275, 1.1033", \
                        "0.11522, 0.12167, 0.13780, 0.17767, 0.27654, 0.52371, 1.1445", \
                        "0.20263, 0.21111, 0.23044, 0.27199, 0.37159, 0.61960, 1.2413", \
                        "0.37741, 0.38978, 0.41820, 0.47695, 0.58782, 0.83759, 1.4615", \
                        "0.73435, 0.75210, 0.79308, 0.87896, 1.0415, 1.3293, 1.9575");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062361, 0.075563, 0.11136, 0.20712, 0.46327, 1.1480, 2.9769", \
                        "0.062380, 0.075707, 0.11125, 0.20708, 0.46318, 1.1480, 2.9769", \
                        "0.062331, 0.075595, 0.11134, 0.20713, 0.46315, 1.1479, 2.9769", \
                        "0.062589, 0.075706, 0.11134, 0.20708, 0.46332, 1.1480, 2.9767", \
                        "0.063980, 0.076919, 0.11231, 0.20750, 0.46333, 1.1480, 2.9771", \
                        "0.066352, 0.079156, 0.11406, 0.20899, 0.46419, 1.1481, 2.9771", \
                        "0.069472, 0.082133, 0.11660, 0.21129, 0.46713, 1.1506, 2.9773");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036430, 0.043102, 0.060353, 0.10347, 0.20707, 0.45258, 1.0468", \
                        "0.036460, 0.043120, 0.060361, 0.10349, 0.20710, 0.45264, 1.0467", \
                        "0.036703, 0.043307, 0.060483, 0.10357, 0.20713, 0.45260, 1.0468", \
                        "0.039713, 0.045656, 0.061757, 0.10412, 0.20738, 0.45277, 1.0469", \
                        "0.058423, 0.063442, 0.075776, 0.11078, 0.20890, 0.45333, 1.0472", \
                        "0.094917, 0.10215, 0.11831, 0.15359, 0.23073, 0.45663, 1.0485", \
                        "0.15316, 0.16293, 0.18600, 0.23448, 0.32798, 0.51202, 1.0554");
                }
            }
        }
    }
}
