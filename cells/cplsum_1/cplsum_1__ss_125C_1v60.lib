/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ss_125C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60";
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.12736;
        leakage_power () {
            value : 0.13874;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.17779;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.098373;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.094552;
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
            capacitance : 0.0077645;
            rise_capacitance : 0.0047042;
            fall_capacitance : 0.010825;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.00099355;
            rise_capacitance : 0.00099304;
            fall_capacitance : 0.00099406;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00057808;
            rise_capacitance : 0.00057905;
            fall_capacitance : 0.00057710;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.043535;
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
                    values ("0.31602, 0.34802, 0.42890, 0.62869, 1.1270, 2.4250, 5.8766", \
                        "0.32058, 0.35252, 0.43334, 0.63324, 1.1316, 2.4297, 5.8811", \
                        "0.33167, 0.36352, 0.44426, 0.64393, 1.1426, 2.4408, 5.8923", \
                        "0.35727, 0.38890, 0.46871, 0.66710, 1.1664, 2.4661, 5.9183", \
                        "0.42063, 0.45129, 0.52917, 0.72551, 1.2261, 2.5295, 5.9840", \
                        "0.58237, 0.61345, 0.69138, 0.88650, 1.3872, 2.6951, 6.1543", \
                        "0.96294, 1.0004, 1.0873, 1.2680, 1.7719, 3.0882, 6.5562");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.36848, 0.40698, 0.49770, 0.70144, 1.1525, 2.1517, 4.3708", \
                        "0.37324, 0.41175, 0.50256, 0.70630, 1.1573, 2.1565, 4.3755", \
                        "0.38536, 0.42393, 0.51478, 0.71859, 1.1696, 2.1687, 4.3876", \
                        "0.41555, 0.45398, 0.54486, 0.74902, 1.2002, 2.1993, 4.4183", \
                        "0.48703, 0.52530, 0.61623, 0.82115, 1.2732, 2.2728, 4.4919", \
                        "0.62635, 0.66460, 0.75621, 0.96319, 1.4183, 2.4201, 4.6414", \
                        "0.84578, 0.88386, 0.97669, 1.1917, 1.6622, 2.6762, 4.9081");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12256, 0.14873, 0.21913, 0.40856, 0.91808, 2.2819, 5.9257", \
                        "0.12239, 0.14876, 0.21910, 0.40865, 0.91811, 2.2819, 5.9257", \
                        "0.12242, 0.14882, 0.21929, 0.40868, 0.91798, 2.2820, 5.9257", \
                        "0.12254, 0.14895, 0.21930, 0.40872, 0.91813, 2.2820, 5.9257", \
                        "0.12270, 0.14901, 0.21934, 0.40860, 0.91819, 2.2820, 5.9257", \
                        "0.12502, 0.15041, 0.21945, 0.40872, 0.91818, 2.2819, 5.9257", \
                        "0.15691, 0.18481, 0.25089, 0.41355, 0.91840, 2.2820, 5.9259");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20309, 0.23466, 0.31058, 0.48109, 0.84757, 1.6300, 3.3495", \
                        "0.20334, 0.23494, 0.31072, 0.48120, 0.84767, 1.6300, 3.3496", \
                        "0.20423, 0.23551, 0.31115, 0.48142, 0.84781, 1.6301, 3.3493", \
                        "0.20524, 0.23638, 0.31156, 0.48160, 0.84788, 1.6301, 3.3497", \
                        "0.21152, 0.23679, 0.31011, 0.48055, 0.84707, 1.6295, 3.3494", \
                        "0.24517, 0.27453, 0.33628, 0.48191, 0.84796, 1.6300, 3.3497", \
                        "0.29351, 0.32470, 0.39568, 0.54296, 0.86707, 1.6398, 3.3549");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023950, 0.026648, 0.033578, 0.050517, 0.092299, 0.19986, 0.47544", \
                        "0.023823, 0.026535, 0.033439, 0.050415, 0.092212, 0.19977, 0.47549", \
                        "0.023696, 0.026410, 0.033287, 0.050229, 0.092057, 0.19967, 0.47539", \
                        "0.024460, 0.026503, 0.033295, 0.050116, 0.092016, 0.19980, 0.47576", \
                        "0.028312, 0.030333, 0.035575, 0.051546, 0.093621, 0.20187, 0.47839", \
                        "0.037725, 0.040036, 0.045739, 0.059839, 0.10105, 0.20993, 0.48757", \
                        "0.056980, 0.059880, 0.066996, 0.083590, 0.12186, 0.23084, 0.51072");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017890, 0.016950, 0.014294, 0.0068866, -0.013347, -0.067547, -0.21263", \
                        "0.017799, 0.016846, 0.014142, 0.0067552, -0.013494, -0.067714, -0.21275", \
                        "0.017598, 0.016637, 0.013973, 0.0065626, -0.013642, -0.067905, -0.21293", \
                        "0.017386, 0.016408, 0.013742, 0.0063397, -0.013858, -0.068096, -0.21315", \
                        "0.017206, 0.016231, 0.013543, 0.0061507, -0.014026, -0.068255, -0.21327", \
                        "0.017246, 0.016243, 0.013534, 0.0061359, -0.014000, -0.068204, -0.21321", \
                        "0.017739, 0.016723, 0.013986, 0.0065763, -0.013527, -0.067684, -0.21269");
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
                    values ("0.31602, 0.34802, 0.42890, 0.62869, 1.1270, 2.4250, 5.8766", \
                        "0.32058, 0.35252, 0.43334, 0.63324, 1.1316, 2.4297, 5.8811", \
                        "0.33167, 0.36352, 0.44426, 0.64393, 1.1426, 2.4408, 5.8923", \
                        "0.35727, 0.38890, 0.46871, 0.66710, 1.1664, 2.4661, 5.9183", \
                        "0.42063, 0.45129, 0.52917, 0.72551, 1.2261, 2.5295, 5.9840", \
                        "0.58237, 0.61345, 0.69138, 0.88650, 1.3872, 2.6951, 6.1543", \
                        "0.93056, 0.96564, 1.0518, 1.2600, 1.7719, 3.0882, 6.5562");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.36848, 0.40698, 0.49770, 0.70144, 1.1525, 2.1517, 4.3708", \
                        "0.37324, 0.41175, 0.50256, 0.70630, 1.1573, 2.1565, 4.3755", \
                        "0.38536, 0.42393, 0.51478, 0.71859, 1.1696, 2.1687, 4.3876", \
                        "0.41555, 0.45398, 0.54486, 0.74902, 1.2002, 2.1993, 4.4183", \
                        "0.48703, 0.52530, 0.61623, 0.82115, 1.2732, 2.2728, 4.4919", \
                        "0.62635, 0.66460, 0.75621, 0.96319, 1.4183, 2.4201, 4.6414", \
                        "0.84578, 0.88386, 0.97669, 1.1917, 1.6622, 2.6762, 4.9081");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12256, 0.14873, 0.21913, 0.40856, 0.91808, 2.2819, 5.9257", \
                        "0.12239, 0.14876, 0.21910, 0.40865, 0.91811, 2.2819, 5.9257", \
                        "0.12242, 0.14882, 0.21929, 0.40868, 0.91798, 2.2820, 5.9257", \
                        "0.12254, 0.14895, 0.21930, 0.40872, 0.91813, 2.2820, 5.9257", \
                        "0.12270, 0.14901, 0.21934, 0.40860, 0.91819, 2.2820, 5.9257", \
                        "0.12502, 0.15041, 0.21945, 0.40872, 0.91818, 2.2819, 5.9257", \
                        "0.13312, 0.15908, 0.22754, 0.41355, 0.91840, 2.2820, 5.9259");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20284, 0.23432, 0.31005, 0.48050, 0.84707, 1.6296, 3.3494", \
                        "0.20281, 0.23438, 0.31006, 0.48051, 0.84708, 1.6296, 3.3493", \
                        "0.20284, 0.23428, 0.31006, 0.48050, 0.84708, 1.6296, 3.3491", \
                        "0.20284, 0.23433, 0.31002, 0.48046, 0.84707, 1.6296, 3.3494", \
                        "0.20279, 0.23433, 0.31011, 0.48055, 0.84707, 1.6295, 3.3494", \
                        "0.20638, 0.23760, 0.31221, 0.48191, 0.84796, 1.6300, 3.3497", \
                        "0.20928, 0.24091, 0.31890, 0.49717, 0.86707, 1.6398, 3.3549");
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
                    values ("0.15765, 0.18052, 0.23932, 0.38971, 0.78196, 1.8225, 4.5976", \
                        "0.16405, 0.18676, 0.24526, 0.39557, 0.78805, 1.8288, 4.6040", \
                        "0.17927, 0.20171, 0.25982, 0.40989, 0.80271, 1.8439, 4.6195", \
                        "0.21613, 0.23816, 0.29572, 0.44569, 0.83906, 1.8811, 4.6572", \
                        "0.30839, 0.33021, 0.38730, 0.53684, 0.93060, 1.9736, 4.7506", \
                        "0.52441, 0.54883, 0.60759, 0.75838, 1.1528, 2.1968, 4.9749", \
                        "0.96294, 1.0004, 1.0873, 1.2680, 1.6716, 2.7199, 5.5003");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26762, 0.30548, 0.39549, 0.59959, 1.0526, 2.0542, 4.2752", \
                        "0.26316, 0.30128, 0.39166, 0.59619, 1.0494, 2.0511, 4.2727", \
                        "0.25515, 0.29379, 0.38499, 0.59033, 1.0442, 2.0464, 4.2677", \
                        "0.24516, 0.28410, 0.37617, 0.58280, 1.0376, 2.0403, 4.2618", \
                        "0.24356, 0.28036, 0.37054, 0.57653, 1.0311, 2.0328, 4.2535", \
                        "0.24593, 0.28871, 0.38529, 0.58765, 1.0345, 2.0311, 4.2456", \
                        "0.21237, 0.26440, 0.37756, 0.61241, 1.0838, 2.0613, 4.2618");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.098602, 0.12451, 0.19308, 0.37738, 0.86982, 2.1857, 5.6998", \
                        "0.098606, 0.12430, 0.19329, 0.37733, 0.86978, 2.1857, 5.6997", \
                        "0.098559, 0.12456, 0.19320, 0.37737, 0.86984, 2.1857, 5.6997", \
                        "0.098668, 0.12434, 0.19330, 0.37739, 0.86985, 2.1857, 5.6997", \
                        "0.099185, 0.12467, 0.19336, 0.37742, 0.86990, 2.1857, 5.6998", \
                        "0.11405, 0.13585, 0.19775, 0.37730, 0.86994, 2.1857, 5.6997", \
                        "0.15691, 0.18481, 0.25089, 0.40513, 0.87012, 2.1858, 5.6998");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20309, 0.23466, 0.31058, 0.48109, 0.84757, 1.6300, 3.3495", \
                        "0.20334, 0.23494, 0.31072, 0.48120, 0.84767, 1.6300, 3.3496", \
                        "0.20423, 0.23551, 0.31115, 0.48142, 0.84781, 1.6301, 3.3493", \
                        "0.20524, 0.23638, 0.31156, 0.48160, 0.84788, 1.6301, 3.3497", \
                        "0.21152, 0.23679, 0.30645, 0.47802, 0.84596, 1.6290, 3.3489", \
                        "0.24517, 0.27453, 0.33628, 0.47958, 0.83235, 1.6220, 3.3446", \
                        "0.29351, 0.32470, 0.39568, 0.54296, 0.86641, 1.5991, 3.3287");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.28218, 0.31369, 0.39265, 0.58663, 1.0785, 2.3737, 5.8243", \
                        "0.28704, 0.31849, 0.39744, 0.59145, 1.0835, 2.3786, 5.8292", \
                        "0.29953, 0.33079, 0.40936, 0.60327, 1.0957, 2.3913, 5.8420", \
                        "0.33221, 0.36294, 0.44027, 0.63359, 1.1274, 2.4245, 5.8760", \
                        "0.41853, 0.44844, 0.52439, 0.71653, 1.2117, 2.5119, 5.9655", \
                        "0.63021, 0.66025, 0.73603, 0.92751, 1.4224, 2.7248, 6.1814", \
                        "1.0937, 1.1269, 1.2088, 1.4087, 1.9104, 3.2169, 6.6779");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.29121, 0.32879, 0.41812, 0.62103, 1.0724, 2.0724, 4.2921", \
                        "0.29635, 0.33394, 0.42335, 0.62636, 1.0778, 2.0777, 4.2977", \
                        "0.30985, 0.34750, 0.43714, 0.64043, 1.0921, 2.0922, 4.3119", \
                        "0.34740, 0.38527, 0.47550, 0.67981, 1.1322, 2.1326, 4.3526", \
                        "0.44942, 0.48747, 0.57852, 0.78465, 1.2390, 2.2403, 4.4605", \
                        "0.70290, 0.74057, 0.83146, 1.0390, 1.4966, 2.5012, 4.7230", \
                        "1.2948, 1.3321, 1.4224, 1.6300, 2.0907, 3.1013, 5.3298");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12235, 0.14873, 0.21933, 0.40850, 0.91808, 2.2819, 5.9257", \
                        "0.12238, 0.14889, 0.21934, 0.40861, 0.91811, 2.2819, 5.9257", \
                        "0.12255, 0.14882, 0.21936, 0.40858, 0.91814, 2.2820, 5.9257", \
                        "0.12272, 0.14882, 0.21919, 0.40860, 0.91814, 2.2818, 5.9257", \
                        "0.12269, 0.14904, 0.21930, 0.40879, 0.91819, 2.2820, 5.9258", \
                        "0.12289, 0.14916, 0.21933, 0.40883, 0.91821, 2.2819, 5.9258", \
                        "0.12816, 0.15383, 0.22284, 0.40979, 0.91832, 2.2820, 5.9257");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20326, 0.23482, 0.31055, 0.48101, 0.84749, 1.6299, 3.3495", \
                        "0.20329, 0.23480, 0.31055, 0.48102, 0.84753, 1.6300, 3.3495", \
                        "0.20334, 0.23481, 0.31057, 0.48102, 0.84751, 1.6300, 3.3491", \
                        "0.20353, 0.23508, 0.31079, 0.48120, 0.84760, 1.6299, 3.3495", \
                        "0.20417, 0.23570, 0.31133, 0.48155, 0.84782, 1.6300, 3.3497", \
                        "0.20663, 0.23793, 0.31319, 0.48291, 0.84869, 1.6306, 3.3499", \
                        "0.24249, 0.26592, 0.32938, 0.49049, 0.85286, 1.6331, 3.3514");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023605, 0.026262, 0.032953, 0.049277, 0.090399, 0.19772, 0.47353", \
                        "0.023639, 0.026297, 0.032979, 0.049310, 0.090439, 0.19777, 0.47361", \
                        "0.023855, 0.026491, 0.033134, 0.049457, 0.090636, 0.19802, 0.47393", \
                        "0.024858, 0.027431, 0.033938, 0.050202, 0.091544, 0.19911, 0.47522", \
                        "0.028481, 0.030980, 0.037342, 0.053495, 0.095017, 0.20297, 0.47949", \
                        "0.038743, 0.041244, 0.047607, 0.063717, 0.10524, 0.21352, 0.49081", \
                        "0.061331, 0.064063, 0.070895, 0.087728, 0.12991, 0.23879, 0.51743");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010193, 0.0092024, 0.0064771, -0.0010039, -0.021242, -0.075491, -0.22054", \
                        "0.010161, 0.0091697, 0.0064446, -0.0010365, -0.021272, -0.075519, -0.22056", \
                        "0.010116, 0.0091248, 0.0064012, -0.0010723, -0.021299, -0.075545, -0.22059", \
                        "0.010076, 0.0090783, 0.0063588, -0.0010930, -0.021287, -0.075523, -0.22056", \
                        "0.010143, 0.0091353, 0.0064039, -0.0010227, -0.021178, -0.075369, -0.22037", \
                        "0.010721, 0.0096746, 0.0068886, -0.00057876, -0.020710, -0.074858, -0.21983", \
                        "0.012628, 0.011523, 0.0086259, 0.00098956, -0.019264, -0.073429, -0.21838");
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
                    values ("0.16970, 0.19275, 0.25158, 0.40156, 0.79324, 1.8334, 4.6083", \
                        "0.17482, 0.19778, 0.25648, 0.40650, 0.79839, 1.8387, 4.6137", \
                        "0.18724, 0.20994, 0.26835, 0.41853, 0.81099, 1.8518, 4.6271", \
                        "0.21852, 0.24081, 0.29874, 0.44917, 0.84280, 1.8847, 4.6606", \
                        "0.29216, 0.31417, 0.37154, 0.52157, 0.91575, 1.9589, 4.7357", \
                        "0.44253, 0.46574, 0.52516, 0.67714, 1.0731, 2.1181, 4.8965", \
                        "0.74261, 0.76880, 0.83442, 0.99809, 1.4102, 2.4677, 5.2534");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.29121, 0.32879, 0.41812, 0.62103, 1.0724, 2.0724, 4.2921", \
                        "0.29635, 0.33394, 0.42335, 0.62636, 1.0778, 2.0777, 4.2977", \
                        "0.30985, 0.34750, 0.43714, 0.64043, 1.0921, 2.0922, 4.3119", \
                        "0.34740, 0.38527, 0.47550, 0.67981, 1.1322, 2.1326, 4.3526", \
                        "0.44942, 0.48747, 0.57852, 0.78465, 1.2390, 2.2403, 4.4605", \
                        "0.70290, 0.74057, 0.83146, 1.0390, 1.4966, 2.5012, 4.7230", \
                        "1.2948, 1.3321, 1.4224, 1.6300, 2.0907, 3.1013, 5.3298");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.099256, 0.12485, 0.19344, 0.37738, 0.86984, 2.1857, 5.6997", \
                        "0.098863, 0.12486, 0.19347, 0.37735, 0.86984, 2.1856, 5.6998", \
                        "0.098936, 0.12484, 0.19345, 0.37725, 0.86977, 2.1856, 5.6998", \
                        "0.099160, 0.12492, 0.19349, 0.37742, 0.86981, 2.1857, 5.6998", \
                        "0.099191, 0.12469, 0.19350, 0.37740, 0.86987, 2.1857, 5.6998", \
                        "0.10378, 0.12869, 0.19624, 0.37824, 0.86989, 2.1857, 5.6997", \
                        "0.11013, 0.13435, 0.20203, 0.38469, 0.87338, 2.1858, 5.6999");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20326, 0.23482, 0.31055, 0.48101, 0.84749, 1.6299, 3.3495", \
                        "0.20329, 0.23480, 0.31055, 0.48102, 0.84753, 1.6300, 3.3495", \
                        "0.20334, 0.23481, 0.31057, 0.48102, 0.84751, 1.6300, 3.3491", \
                        "0.20353, 0.23508, 0.31079, 0.48120, 0.84760, 1.6299, 3.3495", \
                        "0.20417, 0.23570, 0.31133, 0.48155, 0.84782, 1.6300, 3.3497", \
                        "0.20663, 0.23793, 0.31319, 0.48291, 0.84869, 1.6306, 3.3499", \
                        "0.24249, 0.26592, 0.32938, 0.49049, 0.85286, 1.6331, 3.3514");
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
                    values ("0.28218, 0.31369, 0.39265, 0.58663, 1.0785, 2.3737, 5.8243", \
                        "0.28704, 0.31849, 0.39744, 0.59145, 1.0835, 2.3786, 5.8292", \
                        "0.29953, 0.33079, 0.40936, 0.60327, 1.0957, 2.3913, 5.8420", \
                        "0.33221, 0.36294, 0.44027, 0.63359, 1.1274, 2.4245, 5.8760", \
                        "0.41853, 0.44844, 0.52439, 0.71653, 1.2117, 2.5119, 5.9655", \
                        "0.63021, 0.66025, 0.73603, 0.92751, 1.4224, 2.7248, 6.1814", \
                        "1.0937, 1.1269, 1.2088, 1.4087, 1.9104, 3.2169, 6.6779");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.28230, 0.31965, 0.40875, 0.61161, 1.0633, 2.0637, 4.2838", \
                        "0.28784, 0.32525, 0.41438, 0.61719, 1.0689, 2.0692, 4.2894", \
                        "0.30197, 0.33954, 0.42893, 0.63197, 1.0838, 2.0843, 4.3044", \
                        "0.34069, 0.37854, 0.46866, 0.67271, 1.1251, 2.1258, 4.3465", \
                        "0.44417, 0.48217, 0.57307, 0.77894, 1.2330, 2.2345, 4.4550", \
                        "0.69871, 0.73630, 0.82700, 1.0343, 1.4915, 2.4959, 4.7181", \
                        "1.2913, 1.3284, 1.4184, 1.6258, 2.0862, 3.0965, 5.3245");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12235, 0.14873, 0.21933, 0.40850, 0.91808, 2.2819, 5.9257", \
                        "0.12238, 0.14889, 0.21934, 0.40861, 0.91811, 2.2819, 5.9257", \
                        "0.12255, 0.14882, 0.21936, 0.40858, 0.91814, 2.2820, 5.9257", \
                        "0.12272, 0.14882, 0.21919, 0.40860, 0.91814, 2.2818, 5.9257", \
                        "0.12269, 0.14904, 0.21930, 0.40879, 0.91819, 2.2820, 5.9258", \
                        "0.12289, 0.14916, 0.21933, 0.40883, 0.91821, 2.2819, 5.9258", \
                        "0.12816, 0.15383, 0.22284, 0.40979, 0.91832, 2.2820, 5.9257");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20226, 0.23394, 0.30987, 0.48048, 0.84712, 1.6296, 3.3493", \
                        "0.20227, 0.23392, 0.30984, 0.48047, 0.84714, 1.6297, 3.3493", \
                        "0.20230, 0.23387, 0.30987, 0.48047, 0.84711, 1.6297, 3.3490", \
                        "0.20247, 0.23411, 0.31002, 0.48056, 0.84715, 1.6296, 3.3493", \
                        "0.20286, 0.23449, 0.31045, 0.48091, 0.84733, 1.6297, 3.3495", \
                        "0.20530, 0.23673, 0.31224, 0.48219, 0.84811, 1.6302, 3.3497", \
                        "0.24201, 0.26548, 0.32878, 0.48979, 0.85231, 1.6327, 3.3509");
                }
            }
        }
    }
}
