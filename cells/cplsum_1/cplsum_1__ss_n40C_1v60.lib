/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ss_n40C_1v60") {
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
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60";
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
        cell_leakage_power : 0.011167;
        leakage_power () {
            value : 0.013566;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.010786;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.0087688;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.011549;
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
            capacitance : 0.0068786;
            rise_capacitance : 0.0044684;
            fall_capacitance : 0.0092889;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.00097037;
            rise_capacitance : 0.00097000;
            fall_capacitance : 0.00097073;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00058385;
            rise_capacitance : 0.00058406;
            fall_capacitance : 0.00058364;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.010871;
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
                    values ("0.26425, 0.29385, 0.37213, 0.57644, 1.1082, 2.5143, 6.2627", \
                        "0.26946, 0.29902, 0.37727, 0.58166, 1.1136, 2.5198, 6.2680", \
                        "0.28186, 0.31136, 0.38934, 0.59334, 1.1257, 2.5322, 6.2806", \
                        "0.30868, 0.33770, 0.41467, 0.61771, 1.1508, 2.5591, 6.3083", \
                        "0.37074, 0.39920, 0.47505, 0.67683, 1.2103, 2.6208, 6.3717", \
                        "0.54348, 0.57057, 0.64201, 0.83026, 1.3436, 2.7557, 6.5094", \
                        "1.0167, 1.0623, 1.1632, 1.3661, 1.8687, 3.1919, 6.8073");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.76178, 0.85208, 1.0593, 1.5173, 2.5189, 4.7033, 9.5114", \
                        "0.76741, 0.85759, 1.0651, 1.5231, 2.5247, 4.7089, 9.5169", \
                        "0.78216, 0.87260, 1.0802, 1.5384, 2.5398, 4.7238, 9.5318", \
                        "0.82024, 0.91072, 1.1187, 1.5773, 2.5786, 4.7622, 9.5700", \
                        "0.91260, 1.0024, 1.2105, 1.6705, 2.6723, 4.8564, 9.6640", \
                        "1.1247, 1.2140, 1.4227, 1.8858, 2.8910, 5.0756, 9.8830", \
                        "1.5751, 1.6651, 1.8763, 2.3452, 3.3579, 5.5482, 10.359");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12348, 0.15644, 0.24525, 0.48384, 1.1228, 2.8298, 7.3888", \
                        "0.12356, 0.15650, 0.24522, 0.48397, 1.1228, 2.8298, 7.3888", \
                        "0.12351, 0.15648, 0.24523, 0.48397, 1.1227, 2.8299, 7.3887", \
                        "0.12364, 0.15649, 0.24535, 0.48391, 1.1228, 2.8298, 7.3888", \
                        "0.12305, 0.15654, 0.24546, 0.48392, 1.1228, 2.8299, 7.3888", \
                        "0.12531, 0.15820, 0.24649, 0.48402, 1.1228, 2.8299, 7.3888", \
                        "0.19563, 0.22778, 0.29688, 0.49205, 1.1238, 2.8299, 7.3889");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.59264, 0.68841, 0.91325, 1.4094, 2.4577, 4.6488, 9.2698", \
                        "0.59287, 0.68815, 0.91325, 1.4094, 2.4577, 4.6489, 9.2698", \
                        "0.59260, 0.68799, 0.91327, 1.4094, 2.4577, 4.6488, 9.2699", \
                        "0.59250, 0.68803, 0.91335, 1.4093, 2.4577, 4.6488, 9.2698", \
                        "0.59239, 0.68811, 0.91329, 1.4094, 2.4576, 4.6488, 9.2699", \
                        "0.59220, 0.68796, 0.91310, 1.4093, 2.4576, 4.6486, 9.2697", \
                        "0.72761, 0.78720, 0.94534, 1.4101, 2.4581, 4.6490, 9.2698");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019757, 0.021303, 0.025403, 0.036191, 0.065098, 0.14279, 0.33064", \
                        "0.019718, 0.021242, 0.025302, 0.036076, 0.065056, 0.14274, 0.33063", \
                        "0.019848, 0.021344, 0.025372, 0.036135, 0.064922, 0.14265, 0.33066", \
                        "0.020641, 0.022113, 0.026111, 0.036894, 0.065594, 0.14278, 0.33109", \
                        "0.023747, 0.025189, 0.029137, 0.039871, 0.068595, 0.14405, 0.33309", \
                        "0.030836, 0.032473, 0.036746, 0.047803, 0.076741, 0.15224, 0.33874", \
                        "0.044550, 0.046701, 0.052099, 0.065093, 0.095814, 0.17241, 0.35890");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016963, 0.015995, 0.013286, 0.0057539, -0.014543, -0.069092, -0.21435", \
                        "0.016828, 0.015843, 0.013146, 0.0056210, -0.014718, -0.069217, -0.21448", \
                        "0.016641, 0.015692, 0.012954, 0.0054488, -0.014888, -0.069388, -0.21466", \
                        "0.016431, 0.015475, 0.012770, 0.0052640, -0.015059, -0.069551, -0.21485", \
                        "0.016299, 0.015323, 0.012608, 0.0051071, -0.015199, -0.069643, -0.21494", \
                        "0.016147, 0.015163, 0.012436, 0.0049594, -0.015308, -0.069699, -0.21497", \
                        "0.016006, 0.015003, 0.012262, 0.0047941, -0.015422, -0.069725, -0.21495");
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
                    values ("0.26425, 0.29385, 0.37213, 0.57644, 1.1082, 2.5143, 6.2627", \
                        "0.26946, 0.29902, 0.37727, 0.58166, 1.1136, 2.5198, 6.2680", \
                        "0.28186, 0.31136, 0.38934, 0.59334, 1.1257, 2.5322, 6.2806", \
                        "0.30868, 0.33770, 0.41467, 0.61771, 1.1508, 2.5591, 6.3083", \
                        "0.37074, 0.39920, 0.47505, 0.67683, 1.2103, 2.6208, 6.3717", \
                        "0.50858, 0.53639, 0.61108, 0.81103, 1.3436, 2.7557, 6.5094", \
                        "0.78782, 0.81519, 0.88953, 1.0916, 1.6292, 3.0474, 6.8073");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.76178, 0.85208, 1.0593, 1.5173, 2.5189, 4.7033, 9.5114", \
                        "0.76741, 0.85759, 1.0651, 1.5231, 2.5247, 4.7089, 9.5169", \
                        "0.78216, 0.87260, 1.0802, 1.5384, 2.5398, 4.7238, 9.5318", \
                        "0.82024, 0.91072, 1.1187, 1.5773, 2.5786, 4.7622, 9.5700", \
                        "0.91260, 1.0024, 1.2105, 1.6705, 2.6723, 4.8564, 9.6640", \
                        "1.1247, 1.2140, 1.4227, 1.8858, 2.8910, 5.0756, 9.8830", \
                        "1.5751, 1.6651, 1.8763, 2.3452, 3.3579, 5.5482, 10.359");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12348, 0.15644, 0.24525, 0.48384, 1.1228, 2.8298, 7.3888", \
                        "0.12356, 0.15650, 0.24522, 0.48397, 1.1228, 2.8298, 7.3888", \
                        "0.12351, 0.15648, 0.24523, 0.48397, 1.1227, 2.8299, 7.3887", \
                        "0.12364, 0.15649, 0.24535, 0.48391, 1.1228, 2.8298, 7.3888", \
                        "0.12305, 0.15654, 0.24546, 0.48392, 1.1228, 2.8299, 7.3888", \
                        "0.12531, 0.15820, 0.24649, 0.48402, 1.1228, 2.8299, 7.3888", \
                        "0.12889, 0.16179, 0.24990, 0.48740, 1.1238, 2.8299, 7.3889");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.59264, 0.68841, 0.91325, 1.4094, 2.4577, 4.6488, 9.2698", \
                        "0.59287, 0.68815, 0.91325, 1.4094, 2.4577, 4.6489, 9.2698", \
                        "0.59260, 0.68799, 0.91327, 1.4094, 2.4577, 4.6488, 9.2699", \
                        "0.59250, 0.68803, 0.91335, 1.4093, 2.4577, 4.6488, 9.2698", \
                        "0.59239, 0.68811, 0.91329, 1.4094, 2.4576, 4.6488, 9.2699", \
                        "0.59220, 0.68796, 0.91310, 1.4093, 2.4576, 4.6486, 9.2697", \
                        "0.59361, 0.68913, 0.91405, 1.4101, 2.4581, 4.6490, 9.2698");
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
                    values ("0.16223, 0.18963, 0.26189, 0.45049, 0.94606, 2.2623, 5.7731", \
                        "0.16869, 0.19588, 0.26774, 0.45613, 0.95202, 2.2687, 5.7797", \
                        "0.18357, 0.21046, 0.28194, 0.47013, 0.96641, 2.2838, 5.7954", \
                        "0.21988, 0.24645, 0.31749, 0.50572, 1.0026, 2.3209, 5.8332", \
                        "0.31517, 0.34146, 0.41204, 0.59973, 1.0969, 2.4161, 5.9294", \
                        "0.54348, 0.57057, 0.64201, 0.83026, 1.3279, 2.6482, 6.1628", \
                        "1.0167, 1.0623, 1.1632, 1.3661, 1.8687, 3.1919, 6.7089");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.58186, 0.67089, 0.87921, 1.3441, 2.3553, 4.5475, 9.3612", \
                        "0.57766, 0.66761, 0.87679, 1.3421, 2.3534, 4.5457, 9.3594", \
                        "0.57059, 0.66195, 0.87289, 1.3395, 2.3513, 4.5438, 9.3577", \
                        "0.55928, 0.65204, 0.86548, 1.3342, 2.3471, 4.5400, 9.3537", \
                        "0.54787, 0.64041, 0.85467, 1.3246, 2.3362, 4.5261, 9.3371", \
                        "0.56885, 0.65464, 0.86274, 1.3273, 2.3306, 4.5071, 9.3012", \
                        "0.61840, 0.72555, 0.95389, 1.3949, 2.3706, 4.5172, 9.2712");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11222, 0.14617, 0.23653, 0.47525, 1.1113, 2.8098, 7.3457", \
                        "0.11218, 0.14622, 0.23653, 0.47528, 1.1113, 2.8098, 7.3458", \
                        "0.11178, 0.14612, 0.23628, 0.47518, 1.1113, 2.8098, 7.3458", \
                        "0.11178, 0.14584, 0.23626, 0.47522, 1.1112, 2.8099, 7.3457", \
                        "0.11174, 0.14580, 0.23619, 0.47531, 1.1113, 2.8099, 7.3458", \
                        "0.12524, 0.15433, 0.23808, 0.47534, 1.1114, 2.8098, 7.3458", \
                        "0.19563, 0.22778, 0.29688, 0.49205, 1.1115, 2.8100, 7.3459");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.59032, 0.68611, 0.91181, 1.4084, 2.4568, 4.6479, 9.2689", \
                        "0.59051, 0.68650, 0.91179, 1.4085, 2.4568, 4.6479, 9.2691", \
                        "0.59056, 0.68655, 0.91205, 1.4085, 2.4568, 4.6480, 9.2691", \
                        "0.59092, 0.68655, 0.91199, 1.4085, 2.4569, 4.6479, 9.2690", \
                        "0.58451, 0.68214, 0.90920, 1.4067, 2.4556, 4.6471, 9.2682", \
                        "0.57940, 0.66507, 0.88125, 1.3875, 2.4457, 4.6409, 9.2643", \
                        "0.72761, 0.78720, 0.94534, 1.3695, 2.3835, 4.6089, 9.2456");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23859, 0.26774, 0.34396, 0.54337, 1.0704, 2.4742, 6.2219", \
                        "0.24393, 0.27293, 0.34906, 0.54856, 1.0757, 2.4797, 6.2274", \
                        "0.25624, 0.28483, 0.36057, 0.56031, 1.0883, 2.4929, 6.2408", \
                        "0.28534, 0.31370, 0.38908, 0.58932, 1.1191, 2.5254, 6.2741", \
                        "0.36074, 0.38877, 0.46333, 0.66277, 1.1930, 2.6010, 6.3509", \
                        "0.52352, 0.55083, 0.62424, 0.82224, 1.3514, 2.7601, 6.5117", \
                        "0.85593, 0.88232, 0.95484, 1.1544, 1.6887, 3.1027, 6.8587");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63625, 0.72295, 0.92619, 1.3843, 2.3891, 4.5767, 9.3871", \
                        "0.64101, 0.72787, 0.93148, 1.3899, 2.3949, 4.5826, 9.3930", \
                        "0.65343, 0.74074, 0.94542, 1.4050, 2.4106, 4.5985, 9.4090", \
                        "0.68901, 0.77737, 0.98440, 1.4466, 2.4539, 4.6424, 9.4530", \
                        "0.79006, 0.87956, 1.0898, 1.5565, 2.5670, 4.7568, 9.5680", \
                        "1.0538, 1.1437, 1.3557, 1.8267, 2.8421, 5.0349, 9.8466", \
                        "1.6873, 1.7781, 1.9917, 2.4661, 3.4871, 5.6855, 10.501");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12325, 0.15645, 0.24526, 0.48385, 1.1228, 2.8298, 7.3888", \
                        "0.12351, 0.15660, 0.24533, 0.48392, 1.1228, 2.8298, 7.3888", \
                        "0.12358, 0.15634, 0.24536, 0.48389, 1.1228, 2.8299, 7.3888", \
                        "0.12358, 0.15653, 0.24545, 0.48397, 1.1228, 2.8298, 7.3887", \
                        "0.12341, 0.15637, 0.24532, 0.48394, 1.1228, 2.8299, 7.3887", \
                        "0.12491, 0.15777, 0.24591, 0.48410, 1.1228, 2.8298, 7.3888", \
                        "0.12710, 0.15993, 0.24797, 0.48617, 1.1232, 2.8300, 7.3889");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.59286, 0.68857, 0.91365, 1.4099, 2.4583, 4.6493, 9.2701", \
                        "0.59318, 0.68827, 0.91382, 1.4100, 2.4581, 4.6491, 9.2702", \
                        "0.59300, 0.68854, 0.91365, 1.4101, 2.4583, 4.6491, 9.2701", \
                        "0.59315, 0.68856, 0.91377, 1.4100, 2.4582, 4.6492, 9.2701", \
                        "0.59335, 0.68863, 0.91401, 1.4102, 2.4582, 4.6492, 9.2700", \
                        "0.59314, 0.68890, 0.91425, 1.4104, 2.4584, 4.6492, 9.2701", \
                        "0.59382, 0.68940, 0.91485, 1.4110, 2.4589, 4.6494, 9.2698");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017275, 0.018845, 0.023025, 0.034110, 0.063673, 0.14127, 0.32943", \
                        "0.017307, 0.018862, 0.023030, 0.034130, 0.063714, 0.14133, 0.32953", \
                        "0.017407, 0.018916, 0.023061, 0.034201, 0.063875, 0.14156, 0.32988", \
                        "0.017820, 0.019320, 0.023464, 0.034698, 0.064563, 0.14244, 0.33103", \
                        "0.020193, 0.021689, 0.025766, 0.036959, 0.066902, 0.14503, 0.33418", \
                        "0.026034, 0.027463, 0.031473, 0.042570, 0.072456, 0.15092, 0.34137", \
                        "0.038109, 0.039486, 0.043389, 0.054473, 0.084592, 0.16380, 0.35734");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0096035, 0.0085901, 0.0057982, -0.0017815, -0.022110, -0.076523, -0.22180", \
                        "0.0095491, 0.0085351, 0.0057456, -0.0018306, -0.022159, -0.076566, -0.22185", \
                        "0.0094670, 0.0084575, 0.0056747, -0.0018901, -0.022208, -0.076608, -0.22189", \
                        "0.0093628, 0.0083542, 0.0055869, -0.0019484, -0.022248, -0.076627, -0.22190", \
                        "0.0092490, 0.0082360, 0.0054888, -0.0020143, -0.022267, -0.076614, -0.22187", \
                        "0.0092459, 0.0082205, 0.0054578, -0.0020223, -0.022232, -0.076526, -0.22175", \
                        "0.0095135, 0.0084798, 0.0056902, -0.0018147, -0.022003, -0.076231, -0.22141");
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
                    values ("0.17663, 0.20435, 0.27660, 0.46464, 0.95955, 2.2754, 5.7860", \
                        "0.18196, 0.20952, 0.28161, 0.46967, 0.96486, 2.2810, 5.7918", \
                        "0.19422, 0.22148, 0.29318, 0.48150, 0.97749, 2.2943, 5.8055", \
                        "0.22508, 0.25199, 0.32322, 0.51146, 1.0083, 2.3262, 5.8381", \
                        "0.29149, 0.31769, 0.38783, 0.57490, 1.0716, 2.3903, 5.9031", \
                        "0.42096, 0.44676, 0.51633, 0.70299, 1.1998, 2.5195, 6.0335", \
                        "0.67755, 0.70252, 0.77112, 0.95965, 1.4636, 2.7918, 6.3114");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63625, 0.72295, 0.92619, 1.3843, 2.3891, 4.5767, 9.3871", \
                        "0.64101, 0.72787, 0.93148, 1.3899, 2.3949, 4.5826, 9.3930", \
                        "0.65343, 0.74074, 0.94542, 1.4050, 2.4106, 4.5985, 9.4090", \
                        "0.68901, 0.77737, 0.98440, 1.4466, 2.4539, 4.6424, 9.4530", \
                        "0.79006, 0.87956, 1.0898, 1.5565, 2.5670, 4.7568, 9.5680", \
                        "1.0538, 1.1437, 1.3557, 1.8267, 2.8421, 5.0349, 9.8466", \
                        "1.6873, 1.7781, 1.9917, 2.4661, 3.4871, 5.6855, 10.501");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11519, 0.14825, 0.23739, 0.47532, 1.1113, 2.8099, 7.3458", \
                        "0.11524, 0.14823, 0.23733, 0.47531, 1.1113, 2.8098, 7.3458", \
                        "0.11520, 0.14833, 0.23742, 0.47526, 1.1112, 2.8099, 7.3458", \
                        "0.11487, 0.14852, 0.23732, 0.47530, 1.1113, 2.8099, 7.3458", \
                        "0.11511, 0.14826, 0.23743, 0.47526, 1.1113, 2.8098, 7.3457", \
                        "0.11736, 0.15016, 0.23873, 0.47591, 1.1114, 2.8099, 7.3458", \
                        "0.11931, 0.15211, 0.24074, 0.47859, 1.1129, 2.8099, 7.3459");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.59286, 0.68857, 0.91365, 1.4099, 2.4583, 4.6493, 9.2701", \
                        "0.59318, 0.68827, 0.91382, 1.4100, 2.4581, 4.6491, 9.2702", \
                        "0.59300, 0.68854, 0.91365, 1.4101, 2.4583, 4.6491, 9.2701", \
                        "0.59315, 0.68856, 0.91377, 1.4100, 2.4582, 4.6492, 9.2701", \
                        "0.59335, 0.68863, 0.91401, 1.4102, 2.4582, 4.6492, 9.2700", \
                        "0.59314, 0.68890, 0.91425, 1.4104, 2.4584, 4.6492, 9.2701", \
                        "0.59382, 0.68940, 0.91485, 1.4110, 2.4589, 4.6494, 9.2698");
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
                    values ("0.23859, 0.26774, 0.34396, 0.54337, 1.0704, 2.4742, 6.2219", \
                        "0.24393, 0.27293, 0.34906, 0.54856, 1.0757, 2.4797, 6.2274", \
                        "0.25624, 0.28483, 0.36057, 0.56031, 1.0883, 2.4929, 6.2408", \
                        "0.28534, 0.31370, 0.38908, 0.58932, 1.1191, 2.5254, 6.2741", \
                        "0.36074, 0.38877, 0.46333, 0.66277, 1.1930, 2.6010, 6.3509", \
                        "0.52352, 0.55083, 0.62424, 0.82224, 1.3514, 2.7601, 6.5117", \
                        "0.85593, 0.88232, 0.95484, 1.1544, 1.6887, 3.1027, 6.8587");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.61932, 0.70556, 0.90867, 1.3678, 2.3744, 4.5635, 9.3750", \
                        "0.62531, 0.71164, 0.91488, 1.3740, 2.3805, 4.5696, 9.3812", \
                        "0.63903, 0.72604, 0.93033, 1.3902, 2.3970, 4.5862, 9.3977", \
                        "0.67591, 0.76434, 0.97140, 1.4338, 2.4418, 4.6313, 9.4430", \
                        "0.77894, 0.86862, 1.0789, 1.5457, 2.5564, 4.7468, 9.5588", \
                        "1.0450, 1.1348, 1.3468, 1.8177, 2.8328, 5.0255, 9.8375", \
                        "1.6798, 1.7704, 1.9839, 2.4582, 3.4792, 5.6771, 10.492");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12325, 0.15645, 0.24526, 0.48385, 1.1228, 2.8298, 7.3888", \
                        "0.12351, 0.15660, 0.24533, 0.48392, 1.1228, 2.8298, 7.3888", \
                        "0.12358, 0.15634, 0.24536, 0.48389, 1.1228, 2.8299, 7.3888", \
                        "0.12358, 0.15653, 0.24545, 0.48397, 1.1228, 2.8298, 7.3887", \
                        "0.12341, 0.15637, 0.24532, 0.48394, 1.1228, 2.8299, 7.3887", \
                        "0.12491, 0.15777, 0.24591, 0.48410, 1.1228, 2.8298, 7.3888", \
                        "0.12710, 0.15993, 0.24797, 0.48617, 1.1232, 2.8300, 7.3889");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.59017, 0.68585, 0.91099, 1.4077, 2.4563, 4.6475, 9.2687", \
                        "0.58998, 0.68547, 0.91098, 1.4079, 2.4564, 4.6476, 9.2687", \
                        "0.58993, 0.68547, 0.91127, 1.4079, 2.4564, 4.6475, 9.2688", \
                        "0.58990, 0.68565, 0.91124, 1.4078, 2.4564, 4.6476, 9.2687", \
                        "0.58983, 0.68588, 0.91137, 1.4078, 2.4564, 4.6475, 9.2685", \
                        "0.58992, 0.68602, 0.91154, 1.4080, 2.4565, 4.6474, 9.2687", \
                        "0.59039, 0.68650, 0.91209, 1.4085, 2.4568, 4.6478, 9.2686");
                }
            }
        }
    }
}
