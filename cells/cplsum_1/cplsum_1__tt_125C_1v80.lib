/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__tt_125C_1v80") {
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
    operating_conditions ("tt_125C_1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.55570;
        leakage_power () {
            value : 0.58391;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.84232;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.40926;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.38733;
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
            capacitance : 0.0087251;
            rise_capacitance : 0.0054045;
            fall_capacitance : 0.012046;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010506;
            rise_capacitance : 0.0010503;
            fall_capacitance : 0.0010508;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00099964;
            rise_capacitance : 0.00099944;
            fall_capacitance : 0.00099985;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.066297;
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
                    values ("0.19757, 0.21621, 0.26432, 0.38622, 0.69575, 1.5052, 3.6580", \
                        "0.20130, 0.21993, 0.26805, 0.39000, 0.69967, 1.5091, 3.6618", \
                        "0.21041, 0.22897, 0.27682, 0.39857, 0.70856, 1.5183, 3.6712", \
                        "0.23184, 0.25005, 0.29710, 0.41791, 0.72861, 1.5400, 3.6935", \
                        "0.28817, 0.30621, 0.35255, 0.47198, 0.78250, 1.5962, 3.7517", \
                        "0.42990, 0.44908, 0.49496, 0.60529, 0.91680, 1.7328, 3.8916", \
                        "0.79698, 0.82345, 0.88754, 1.0302, 1.3170, 2.0439, 4.2124");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16107, 0.17290, 0.20206, 0.27222, 0.43969, 0.83662, 1.7684", \
                        "0.16495, 0.17680, 0.20604, 0.27621, 0.44363, 0.84066, 1.7723", \
                        "0.17553, 0.18739, 0.21669, 0.28692, 0.45431, 0.85131, 1.7831", \
                        "0.20232, 0.21417, 0.24354, 0.31404, 0.48165, 0.87866, 1.8106", \
                        "0.25769, 0.26947, 0.29897, 0.36993, 0.53814, 0.93544, 1.8674", \
                        "0.34973, 0.36149, 0.39095, 0.46237, 0.63330, 1.0332, 1.9674", \
                        "0.51628, 0.52816, 0.55768, 0.62837, 0.79772, 1.2017, 2.1463");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095368, 0.11307, 0.16003, 0.28614, 0.62550, 1.5335, 3.9600", \
                        "0.095342, 0.11292, 0.15994, 0.28617, 0.62543, 1.5336, 3.9600", \
                        "0.095417, 0.11307, 0.15981, 0.28622, 0.62538, 1.5336, 3.9599", \
                        "0.095389, 0.11296, 0.15993, 0.28604, 0.62548, 1.5336, 3.9601", \
                        "0.096331, 0.11360, 0.15992, 0.28634, 0.62551, 1.5337, 3.9599", \
                        "0.10953, 0.12671, 0.16623, 0.28848, 0.62553, 1.5337, 3.9601", \
                        "0.13804, 0.16005, 0.21520, 0.33762, 0.63150, 1.5338, 3.9603");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071907, 0.082835, 0.11072, 0.17794, 0.33247, 0.68759, 1.5327", \
                        "0.072503, 0.083329, 0.11106, 0.17812, 0.33258, 0.68769, 1.5327", \
                        "0.073477, 0.084316, 0.11177, 0.17846, 0.33276, 0.68774, 1.5327", \
                        "0.077989, 0.088726, 0.11465, 0.17852, 0.33290, 0.68784, 1.5329", \
                        "0.089981, 0.10062, 0.12700, 0.18739, 0.33385, 0.68761, 1.5328", \
                        "0.12054, 0.13143, 0.15700, 0.21496, 0.35319, 0.69157, 1.5340", \
                        "0.18124, 0.19489, 0.22557, 0.28815, 0.41491, 0.73368, 1.5437");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030316, 0.033142, 0.041170, 0.062766, 0.11731, 0.25951, 0.63666", \
                        "0.030380, 0.033157, 0.041009, 0.062617, 0.11720, 0.25945, 0.63653", \
                        "0.031291, 0.034017, 0.041153, 0.062494, 0.11716, 0.25941, 0.63658", \
                        "0.034855, 0.037503, 0.044479, 0.063382, 0.11819, 0.26082, 0.63817", \
                        "0.044360, 0.047117, 0.054226, 0.072603, 0.12390, 0.26706, 0.64485", \
                        "0.065407, 0.068614, 0.076748, 0.096600, 0.14568, 0.28458, 0.66323", \
                        "0.11079, 0.11466, 0.12433, 0.14776, 0.20233, 0.33325, 0.70657");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024922, 0.023631, 0.020117, 0.010558, -0.015158, -0.083854, -0.26742", \
                        "0.024694, 0.023396, 0.019905, 0.010347, -0.015351, -0.084097, -0.26763", \
                        "0.024446, 0.023164, 0.019670, 0.010121, -0.015608, -0.084312, -0.26787", \
                        "0.024304, 0.023011, 0.019543, 0.010030, -0.015650, -0.084361, -0.26795", \
                        "0.024707, 0.023404, 0.019907, 0.010433, -0.015196, -0.083857, -0.26746", \
                        "0.026589, 0.025258, 0.021721, 0.012245, -0.013321, -0.081991, -0.26554", \
                        "0.032072, 0.030707, 0.027094, 0.017527, -0.0080550, -0.076665, -0.26022");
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
                    values ("0.19757, 0.21621, 0.26432, 0.38622, 0.69575, 1.5052, 3.6580", \
                        "0.20130, 0.21993, 0.26805, 0.39000, 0.69967, 1.5091, 3.6618", \
                        "0.21041, 0.22897, 0.27682, 0.39857, 0.70856, 1.5183, 3.6712", \
                        "0.23184, 0.25005, 0.29710, 0.41791, 0.72861, 1.5400, 3.6935", \
                        "0.28817, 0.30621, 0.35255, 0.47198, 0.78250, 1.5962, 3.7517", \
                        "0.41593, 0.43512, 0.48354, 0.60529, 0.91680, 1.7328, 3.8916", \
                        "0.67805, 0.69949, 0.75311, 0.88507, 1.2133, 2.0439, 4.2124");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16107, 0.17290, 0.20206, 0.27222, 0.43969, 0.83662, 1.7684", \
                        "0.16495, 0.17680, 0.20604, 0.27621, 0.44363, 0.84066, 1.7723", \
                        "0.17553, 0.18739, 0.21669, 0.28692, 0.45431, 0.85131, 1.7831", \
                        "0.20232, 0.21417, 0.24354, 0.31404, 0.48165, 0.87866, 1.8106", \
                        "0.25769, 0.26947, 0.29897, 0.36993, 0.53814, 0.93544, 1.8674", \
                        "0.34973, 0.36149, 0.39095, 0.46237, 0.63330, 1.0332, 1.9674", \
                        "0.51628, 0.52816, 0.55768, 0.62837, 0.79772, 1.2017, 2.1463");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095368, 0.11307, 0.16003, 0.28614, 0.62550, 1.5335, 3.9600", \
                        "0.095342, 0.11292, 0.15994, 0.28617, 0.62543, 1.5336, 3.9600", \
                        "0.095417, 0.11307, 0.15981, 0.28622, 0.62538, 1.5336, 3.9599", \
                        "0.095389, 0.11296, 0.15993, 0.28604, 0.62548, 1.5336, 3.9601", \
                        "0.096331, 0.11360, 0.15992, 0.28634, 0.62551, 1.5337, 3.9599", \
                        "0.10164, 0.11859, 0.16457, 0.28848, 0.62553, 1.5337, 3.9601", \
                        "0.10809, 0.12586, 0.17262, 0.29625, 0.63150, 1.5338, 3.9603");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071907, 0.082835, 0.11061, 0.17769, 0.33230, 0.68752, 1.5326", \
                        "0.071921, 0.082863, 0.11064, 0.17768, 0.33233, 0.68756, 1.5327", \
                        "0.071920, 0.082861, 0.11065, 0.17766, 0.33228, 0.68753, 1.5324", \
                        "0.072030, 0.082942, 0.11067, 0.17770, 0.33228, 0.68754, 1.5326", \
                        "0.073960, 0.084575, 0.11179, 0.17816, 0.33252, 0.68761, 1.5328", \
                        "0.078233, 0.088222, 0.11446, 0.18047, 0.33591, 0.69003, 1.5340", \
                        "0.087150, 0.096361, 0.12046, 0.18283, 0.33569, 0.69604, 1.5437");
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
                    values ("0.10466, 0.11904, 0.15666, 0.25363, 0.50476, 1.1673, 2.9315", \
                        "0.11044, 0.12469, 0.16196, 0.25869, 0.50992, 1.1727, 2.9372", \
                        "0.12486, 0.13885, 0.17563, 0.27176, 0.52304, 1.1864, 2.9512", \
                        "0.16109, 0.17470, 0.21077, 0.30597, 0.55691, 1.2208, 2.9864", \
                        "0.24839, 0.26203, 0.29785, 0.39226, 0.64229, 1.3062, 3.0725", \
                        "0.42990, 0.44908, 0.49496, 0.59599, 0.84670, 1.5101, 3.2767", \
                        "0.79698, 0.82345, 0.88754, 1.0302, 1.3170, 1.9858, 3.7532");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094963, 0.10683, 0.13633, 0.20727, 0.37569, 0.77352, 1.7061", \
                        "0.090967, 0.10296, 0.13262, 0.20374, 0.37234, 0.77039, 1.7028", \
                        "0.086332, 0.098471, 0.12840, 0.19990, 0.36883, 0.76709, 1.6998", \
                        "0.083222, 0.095875, 0.12569, 0.19721, 0.36649, 0.76514, 1.6983", \
                        "0.074682, 0.088900, 0.12230, 0.19762, 0.36684, 0.76534, 1.6987", \
                        "0.048572, 0.065826, 0.10606, 0.19115, 0.37291, 0.77465, 1.7078", \
                        "-0.037067, -0.014206, 0.040011, 0.15225, 0.36765, 0.80271, 1.7497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076804, 0.094005, 0.13977, 0.26145, 0.58649, 1.4547, 3.7735", \
                        "0.076906, 0.094081, 0.13986, 0.26150, 0.58652, 1.4548, 3.7734", \
                        "0.077046, 0.094218, 0.13980, 0.26149, 0.58658, 1.4547, 3.7735", \
                        "0.077302, 0.094335, 0.14000, 0.26139, 0.58658, 1.4548, 3.7735", \
                        "0.083350, 0.098354, 0.14079, 0.26170, 0.58665, 1.4548, 3.7734", \
                        "0.10953, 0.12671, 0.16623, 0.27216, 0.58669, 1.4548, 3.7734", \
                        "0.13804, 0.16005, 0.21520, 0.33762, 0.61740, 1.4548, 3.7736");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071791, 0.082780, 0.11072, 0.17794, 0.33247, 0.68759, 1.5327", \
                        "0.072503, 0.083329, 0.11106, 0.17812, 0.33258, 0.68769, 1.5327", \
                        "0.073477, 0.084316, 0.11177, 0.17846, 0.33276, 0.68774, 1.5327", \
                        "0.077989, 0.088726, 0.11465, 0.17852, 0.33290, 0.68784, 1.5329", \
                        "0.089981, 0.10062, 0.12700, 0.18739, 0.33385, 0.68755, 1.5328", \
                        "0.12054, 0.13143, 0.15700, 0.21496, 0.35319, 0.69157, 1.5320", \
                        "0.18124, 0.19489, 0.22557, 0.28815, 0.41491, 0.73368, 1.5431");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17372, 0.19209, 0.23911, 0.35838, 0.66521, 1.4736, 3.6263", \
                        "0.17812, 0.19640, 0.24341, 0.36267, 0.66959, 1.4781, 3.6307", \
                        "0.18983, 0.20801, 0.25479, 0.37397, 0.68120, 1.4901, 3.6429", \
                        "0.22235, 0.24025, 0.28642, 0.40508, 0.71283, 1.5228, 3.6764", \
                        "0.30483, 0.32250, 0.36807, 0.48562, 0.79286, 1.6038, 3.7586", \
                        "0.48665, 0.50535, 0.55256, 0.67169, 0.97946, 1.7909, 3.9472", \
                        "0.87030, 0.89117, 0.94347, 1.0726, 1.3945, 2.2162, 4.3778");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10864, 0.12031, 0.14939, 0.21972, 0.38755, 0.78489, 1.7169", \
                        "0.11343, 0.12511, 0.15421, 0.22461, 0.39250, 0.78982, 1.7217", \
                        "0.12698, 0.13873, 0.16798, 0.23852, 0.40654, 0.80394, 1.7360", \
                        "0.16541, 0.17724, 0.20677, 0.27775, 0.44624, 0.84404, 1.7760", \
                        "0.26288, 0.27469, 0.30425, 0.37573, 0.54515, 0.94399, 1.8772", \
                        "0.47802, 0.49306, 0.52807, 0.60259, 0.77305, 1.1738, 2.1097", \
                        "0.90644, 0.92815, 0.97857, 1.0843, 1.2845, 1.6908, 2.6317");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095435, 0.11308, 0.15998, 0.28606, 0.62551, 1.5335, 3.9601", \
                        "0.095425, 0.11300, 0.16008, 0.28603, 0.62551, 1.5335, 3.9600", \
                        "0.095455, 0.11284, 0.15986, 0.28617, 0.62546, 1.5335, 3.9600", \
                        "0.095433, 0.11285, 0.16000, 0.28620, 0.62549, 1.5336, 3.9601", \
                        "0.095835, 0.11314, 0.15989, 0.28632, 0.62553, 1.5337, 3.9599", \
                        "0.098857, 0.11653, 0.16220, 0.28701, 0.62563, 1.5338, 3.9601", \
                        "0.10360, 0.12079, 0.16713, 0.29202, 0.62802, 1.5337, 3.9603");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071999, 0.082998, 0.11084, 0.17786, 0.33241, 0.68757, 1.5325", \
                        "0.072014, 0.083037, 0.11084, 0.17788, 0.33240, 0.68753, 1.5327", \
                        "0.072072, 0.083081, 0.11093, 0.17790, 0.33243, 0.68759, 1.5327", \
                        "0.072643, 0.083603, 0.11138, 0.17823, 0.33262, 0.68772, 1.5327", \
                        "0.079230, 0.088835, 0.11461, 0.18007, 0.33357, 0.68830, 1.5332", \
                        "0.11780, 0.12641, 0.14662, 0.19822, 0.33919, 0.69078, 1.5347", \
                        "0.18681, 0.19856, 0.22552, 0.28353, 0.40096, 0.70629, 1.5406");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029286, 0.032492, 0.040766, 0.061786, 0.11576, 0.25775, 0.63489", \
                        "0.029434, 0.032631, 0.040897, 0.061916, 0.11591, 0.25792, 0.63507", \
                        "0.030166, 0.033337, 0.041552, 0.062556, 0.11663, 0.25872, 0.63592", \
                        "0.033164, 0.036276, 0.044358, 0.065262, 0.11946, 0.26178, 0.63915", \
                        "0.042206, 0.045271, 0.053240, 0.073923, 0.12806, 0.27064, 0.64830", \
                        "0.063076, 0.066246, 0.074413, 0.095324, 0.14950, 0.29217, 0.67028", \
                        "0.10768, 0.11110, 0.11983, 0.14187, 0.19782, 0.34205, 0.72110");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014171, 0.012866, 0.0093386, -0.00019497, -0.025837, -0.094499, -0.27804", \
                        "0.014160, 0.012858, 0.0093334, -0.00019544, -0.025829, -0.094490, -0.27803", \
                        "0.014232, 0.012931, 0.0094165, -0.000090700, -0.025709, -0.094356, -0.27790", \
                        "0.014674, 0.013368, 0.0098588, 0.00038158, -0.025200, -0.093832, -0.27736", \
                        "0.016417, 0.015071, 0.011480, 0.0019265, -0.023675, -0.092286, -0.27581", \
                        "0.021455, 0.020040, 0.016300, 0.0064545, -0.019450, -0.088257, -0.27191", \
                        "0.033048, 0.031667, 0.027956, 0.018001, -0.0084427, -0.078060, -0.26228");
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
                    values ("0.11347, 0.12790, 0.16519, 0.26112, 0.51093, 1.1726, 2.9365", \
                        "0.11796, 0.13231, 0.16951, 0.26543, 0.51541, 1.1772, 2.9412", \
                        "0.12942, 0.14356, 0.18049, 0.27637, 0.52682, 1.1891, 2.9534", \
                        "0.15707, 0.17093, 0.20736, 0.30294, 0.55381, 1.2169, 2.9817", \
                        "0.21331, 0.22736, 0.26391, 0.35934, 0.61041, 1.2743, 3.0400", \
                        "0.32011, 0.33535, 0.37442, 0.47426, 0.72995, 1.3972, 3.1652", \
                        "0.53150, 0.54886, 0.59252, 0.70144, 0.97423, 1.6618, 3.4423");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10864, 0.12031, 0.14939, 0.21972, 0.38755, 0.78489, 1.7169", \
                        "0.11343, 0.12511, 0.15421, 0.22461, 0.39250, 0.78982, 1.7217", \
                        "0.12698, 0.13873, 0.16798, 0.23852, 0.40654, 0.80394, 1.7360", \
                        "0.16541, 0.17724, 0.20677, 0.27775, 0.44624, 0.84404, 1.7760", \
                        "0.26288, 0.27469, 0.30425, 0.37573, 0.54515, 0.94399, 1.8772", \
                        "0.47802, 0.49306, 0.52807, 0.60259, 0.77305, 1.1738, 2.1097", \
                        "0.90644, 0.92815, 0.97857, 1.0843, 1.2845, 1.6908, 2.6317");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077766, 0.094699, 0.13991, 0.26150, 0.58656, 1.4546, 3.7736", \
                        "0.077759, 0.094708, 0.14013, 0.26147, 0.58655, 1.4547, 3.7735", \
                        "0.077737, 0.094744, 0.14027, 0.26160, 0.58647, 1.4548, 3.7736", \
                        "0.077805, 0.094648, 0.14022, 0.26146, 0.58658, 1.4547, 3.7736", \
                        "0.080252, 0.096563, 0.14098, 0.26159, 0.58664, 1.4548, 3.7734", \
                        "0.084776, 0.10091, 0.14543, 0.26545, 0.58760, 1.4548, 3.7734", \
                        "0.091091, 0.10683, 0.15097, 0.27144, 0.59545, 1.4572, 3.7736");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071999, 0.082998, 0.11084, 0.17786, 0.33241, 0.68757, 1.5325", \
                        "0.072014, 0.083037, 0.11084, 0.17788, 0.33240, 0.68753, 1.5327", \
                        "0.072072, 0.083081, 0.11093, 0.17790, 0.33243, 0.68759, 1.5325", \
                        "0.072643, 0.083603, 0.11138, 0.17823, 0.33262, 0.68772, 1.5327", \
                        "0.079230, 0.088835, 0.11461, 0.18007, 0.33357, 0.68830, 1.5332", \
                        "0.11771, 0.12641, 0.14662, 0.19822, 0.33919, 0.69078, 1.5347", \
                        "0.18681, 0.19856, 0.22552, 0.28347, 0.40059, 0.70629, 1.5406");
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
                    values ("0.17372, 0.19209, 0.23911, 0.35838, 0.66521, 1.4736, 3.6263", \
                        "0.17812, 0.19640, 0.24341, 0.36267, 0.66959, 1.4781, 3.6307", \
                        "0.18983, 0.20801, 0.25479, 0.37397, 0.68120, 1.4901, 3.6429", \
                        "0.22235, 0.24025, 0.28642, 0.40508, 0.71283, 1.5228, 3.6764", \
                        "0.30483, 0.32250, 0.36807, 0.48562, 0.79286, 1.6038, 3.7586", \
                        "0.48665, 0.50535, 0.55256, 0.67169, 0.97946, 1.7909, 3.9472", \
                        "0.87030, 0.89117, 0.94347, 1.0726, 1.3945, 2.2162, 4.3778");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10304, 0.11464, 0.14360, 0.21394, 0.38189, 0.77941, 1.7118", \
                        "0.10815, 0.11974, 0.14874, 0.21910, 0.38709, 0.78463, 1.7168", \
                        "0.12245, 0.13415, 0.16327, 0.23378, 0.40185, 0.79933, 1.7316", \
                        "0.16205, 0.17379, 0.20316, 0.27409, 0.44255, 0.84039, 1.7725", \
                        "0.26045, 0.27212, 0.30149, 0.37274, 0.54198, 0.94081, 1.8741", \
                        "0.47549, 0.49064, 0.52561, 0.59997, 0.77021, 1.1708, 2.1069", \
                        "0.90365, 0.92526, 0.97577, 1.0814, 1.2817, 1.6878, 2.6285");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095435, 0.11308, 0.15998, 0.28606, 0.62551, 1.5335, 3.9601", \
                        "0.095425, 0.11300, 0.16008, 0.28603, 0.62551, 1.5335, 3.9600", \
                        "0.095455, 0.11284, 0.15986, 0.28617, 0.62546, 1.5335, 3.9600", \
                        "0.095433, 0.11285, 0.16000, 0.28620, 0.62549, 1.5336, 3.9601", \
                        "0.095835, 0.11314, 0.15989, 0.28632, 0.62553, 1.5337, 3.9599", \
                        "0.098857, 0.11653, 0.16220, 0.28701, 0.62563, 1.5338, 3.9601", \
                        "0.10360, 0.12079, 0.16713, 0.29202, 0.62802, 1.5337, 3.9603");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070694, 0.081913, 0.11014, 0.17761, 0.33228, 0.68748, 1.5325", \
                        "0.070704, 0.081948, 0.11017, 0.17757, 0.33226, 0.68749, 1.5326", \
                        "0.070772, 0.081998, 0.11021, 0.17763, 0.33228, 0.68748, 1.5327", \
                        "0.071435, 0.082548, 0.11063, 0.17789, 0.33246, 0.68760, 1.5327", \
                        "0.078636, 0.088225, 0.11394, 0.17964, 0.33341, 0.68813, 1.5331", \
                        "0.11780, 0.12620, 0.14659, 0.19817, 0.33892, 0.69069, 1.5345", \
                        "0.18662, 0.19837, 0.22543, 0.28353, 0.40096, 0.70626, 1.5404");
                }
            }
        }
    }
}
