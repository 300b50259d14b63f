/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ss_027C_1v60") {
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
    operating_conditions ("ss_027C_1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60";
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
        cell_leakage_power : 0.011511;
        leakage_power () {
            value : 0.013958;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.011372;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.0089671;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.011747;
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
            capacitance : 0.0080633;
            rise_capacitance : 0.0054036;
            fall_capacitance : 0.010723;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0011213;
            rise_capacitance : 0.0011212;
            fall_capacitance : 0.0011215;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0010934;
            rise_capacitance : 0.0010938;
            fall_capacitance : 0.0010931;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.029685;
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
                    values ("0.34459, 0.37407, 0.45101, 0.65261, 1.1932, 2.6521, 6.5649", \
                        "0.34985, 0.37936, 0.45648, 0.65849, 1.1992, 2.6580, 6.5706", \
                        "0.36200, 0.39157, 0.46895, 0.67170, 1.2130, 2.6714, 6.5834", \
                        "0.38641, 0.41598, 0.49367, 0.69779, 1.2409, 2.6993, 6.6104", \
                        "0.44032, 0.47030, 0.54912, 0.75587, 1.3025, 2.7625, 6.6727", \
                        "0.59327, 0.61924, 0.68836, 0.89687, 1.4466, 2.9094, 6.8195", \
                        "1.0703, 1.1075, 1.1947, 1.3855, 1.8663, 3.2372, 7.1507");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.52175, 0.56549, 0.67480, 0.93659, 1.5399, 2.9056, 6.0048", \
                        "0.52817, 0.57190, 0.68127, 0.94299, 1.5461, 2.9117, 6.0108", \
                        "0.54411, 0.58801, 0.69745, 0.95902, 1.5618, 2.9272, 6.0261", \
                        "0.58161, 0.62572, 0.73552, 0.99715, 1.5995, 2.9644, 6.0631", \
                        "0.66799, 0.71251, 0.82308, 1.0855, 1.6876, 3.0518, 6.1499", \
                        "0.85665, 0.90162, 1.0133, 1.2774, 1.8807, 3.2444, 6.3420", \
                        "1.2112, 1.2565, 1.3696, 1.6358, 2.2415, 3.6068, 6.7045");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18562, 0.21685, 0.30128, 0.52811, 1.1361, 2.7612, 7.1021", \
                        "0.18546, 0.21698, 0.30127, 0.52813, 1.1361, 2.7612, 7.1021", \
                        "0.18553, 0.21687, 0.30138, 0.52816, 1.1360, 2.7612, 7.1020", \
                        "0.18547, 0.21712, 0.30138, 0.52808, 1.1360, 2.7613, 7.1021", \
                        "0.18561, 0.21707, 0.30137, 0.52820, 1.1360, 2.7613, 7.1021", \
                        "0.18651, 0.21798, 0.30200, 0.52817, 1.1360, 2.7612, 7.1021", \
                        "0.23999, 0.26640, 0.33046, 0.53030, 1.1362, 2.7612, 7.1021");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.35631, 0.39808, 0.50174, 0.74423, 1.2846, 2.4627, 5.0446", \
                        "0.35621, 0.39801, 0.50162, 0.74407, 1.2845, 2.4627, 5.0445", \
                        "0.35598, 0.39803, 0.50147, 0.74394, 1.2844, 2.4626, 5.0446", \
                        "0.35570, 0.39769, 0.50120, 0.74366, 1.2843, 2.4625, 5.0445", \
                        "0.35577, 0.39733, 0.50097, 0.74326, 1.2840, 2.4624, 5.0444", \
                        "0.39399, 0.43268, 0.52976, 0.76008, 1.2916, 2.4663, 5.0467", \
                        "0.44983, 0.49145, 0.59659, 0.84115, 1.3554, 2.4972, 5.0649");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025954, 0.027773, 0.032512, 0.044653, 0.076170, 0.16304, 0.38218", \
                        "0.025781, 0.027584, 0.032288, 0.044434, 0.076017, 0.16307, 0.38223", \
                        "0.025784, 0.027548, 0.032189, 0.044304, 0.075958, 0.16314, 0.38235", \
                        "0.026538, 0.028266, 0.032845, 0.044887, 0.076567, 0.16346, 0.38284", \
                        "0.029673, 0.031380, 0.035915, 0.047895, 0.079530, 0.16518, 0.38505", \
                        "0.037506, 0.039358, 0.044128, 0.056356, 0.088137, 0.17074, 0.39184", \
                        "0.053019, 0.055382, 0.061265, 0.075322, 0.10874, 0.19238, 0.40848");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017922, 0.016833, 0.013929, 0.0062189, -0.014223, -0.068632, -0.21380", \
                        "0.017858, 0.016769, 0.013869, 0.0061586, -0.014286, -0.068697, -0.21386", \
                        "0.017796, 0.016711, 0.013815, 0.0061066, -0.014346, -0.068764, -0.21393", \
                        "0.017738, 0.016665, 0.013781, 0.0060767, -0.014384, -0.068816, -0.21400", \
                        "0.017675, 0.016609, 0.013743, 0.0060688, -0.014393, -0.068832, -0.21403", \
                        "0.017604, 0.016545, 0.013700, 0.0060698, -0.014351, -0.068818, -0.21402", \
                        "0.017571, 0.016506, 0.013672, 0.0060704, -0.014294, -0.068724, -0.21396");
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
                    values ("0.34459, 0.37407, 0.45101, 0.65261, 1.1932, 2.6521, 6.5649", \
                        "0.34985, 0.37936, 0.45648, 0.65849, 1.1992, 2.6580, 6.5706", \
                        "0.36200, 0.39157, 0.46895, 0.67170, 1.2130, 2.6714, 6.5834", \
                        "0.38641, 0.41598, 0.49367, 0.69779, 1.2409, 2.6993, 6.6104", \
                        "0.44032, 0.47030, 0.54912, 0.75587, 1.3025, 2.7625, 6.6727", \
                        "0.57834, 0.60869, 0.68836, 0.89687, 1.4466, 2.9094, 6.8195", \
                        "0.87236, 0.90497, 0.98925, 1.2056, 1.7661, 3.2372, 7.1507");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.52175, 0.56549, 0.67480, 0.93659, 1.5399, 2.9056, 6.0048", \
                        "0.52817, 0.57190, 0.68127, 0.94299, 1.5461, 2.9117, 6.0108", \
                        "0.54411, 0.58801, 0.69745, 0.95902, 1.5618, 2.9272, 6.0261", \
                        "0.58161, 0.62572, 0.73552, 0.99715, 1.5995, 2.9644, 6.0631", \
                        "0.66799, 0.71251, 0.82308, 1.0855, 1.6876, 3.0518, 6.1499", \
                        "0.85665, 0.90162, 1.0133, 1.2774, 1.8807, 3.2444, 6.3420", \
                        "1.2112, 1.2565, 1.3696, 1.6358, 2.2415, 3.6068, 6.7045");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18562, 0.21685, 0.30128, 0.52811, 1.1361, 2.7612, 7.1021", \
                        "0.18546, 0.21698, 0.30127, 0.52813, 1.1361, 2.7612, 7.1021", \
                        "0.18553, 0.21687, 0.30138, 0.52816, 1.1360, 2.7612, 7.1020", \
                        "0.18547, 0.21712, 0.30138, 0.52808, 1.1360, 2.7613, 7.1021", \
                        "0.18561, 0.21707, 0.30137, 0.52820, 1.1360, 2.7613, 7.1021", \
                        "0.18651, 0.21798, 0.30200, 0.52817, 1.1360, 2.7612, 7.1021", \
                        "0.19153, 0.22225, 0.30547, 0.53030, 1.1362, 2.7612, 7.1021");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.35631, 0.39808, 0.50174, 0.74423, 1.2846, 2.4627, 5.0446", \
                        "0.35621, 0.39801, 0.50162, 0.74407, 1.2845, 2.4627, 5.0445", \
                        "0.35598, 0.39803, 0.50147, 0.74394, 1.2844, 2.4626, 5.0446", \
                        "0.35570, 0.39769, 0.50120, 0.74366, 1.2843, 2.4625, 5.0445", \
                        "0.35577, 0.39733, 0.50097, 0.74326, 1.2840, 2.4624, 5.0444", \
                        "0.35646, 0.39787, 0.50122, 0.74323, 1.2839, 2.4623, 5.0444", \
                        "0.35862, 0.40007, 0.50300, 0.74487, 1.2847, 2.4627, 5.0446");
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
                    values ("0.22546, 0.25202, 0.32176, 0.50294, 0.97707, 2.2335, 5.5828", \
                        "0.23073, 0.25714, 0.32655, 0.50770, 0.98234, 2.2393, 5.5889", \
                        "0.24460, 0.27069, 0.33949, 0.52020, 0.99537, 2.2533, 5.6036", \
                        "0.28020, 0.30596, 0.37412, 0.55405, 1.0293, 2.2886, 5.6401", \
                        "0.37225, 0.39775, 0.46540, 0.64464, 1.1193, 2.3791, 5.7322", \
                        "0.59327, 0.61924, 0.68764, 0.86739, 1.3422, 2.6022, 5.9564", \
                        "1.0703, 1.1075, 1.1947, 1.3855, 1.8663, 3.1294, 6.4853");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.43619, 0.48082, 0.59110, 0.85229, 1.4522, 2.8128, 5.9064", \
                        "0.43358, 0.47810, 0.58816, 0.84913, 1.4489, 2.8093, 5.9029", \
                        "0.43065, 0.47510, 0.58515, 0.84614, 1.4459, 2.8062, 5.8996", \
                        "0.43030, 0.47507, 0.58588, 0.84806, 1.4488, 2.8098, 5.9035", \
                        "0.43637, 0.48186, 0.59445, 0.85977, 1.4641, 2.8280, 5.9242", \
                        "0.44624, 0.49606, 0.61472, 0.88711, 1.5000, 2.8721, 5.9755", \
                        "0.41908, 0.47500, 0.61095, 0.91864, 1.5680, 2.9628, 6.0857");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17108, 0.20227, 0.28538, 0.50881, 1.1061, 2.7015, 6.9619", \
                        "0.17108, 0.20226, 0.28546, 0.50888, 1.1062, 2.7015, 6.9619", \
                        "0.17128, 0.20224, 0.28552, 0.50892, 1.1062, 2.7016, 6.9619", \
                        "0.17133, 0.20229, 0.28556, 0.50886, 1.1062, 2.7015, 6.9619", \
                        "0.17122, 0.20229, 0.28554, 0.50895, 1.1062, 2.7016, 6.9620", \
                        "0.17631, 0.20479, 0.28572, 0.50901, 1.1062, 2.7016, 6.9619", \
                        "0.23999, 0.26640, 0.33046, 0.52250, 1.1062, 2.7017, 6.9620");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34867, 0.39025, 0.49386, 0.73664, 1.2781, 2.4575, 5.0405", \
                        "0.34844, 0.39008, 0.49362, 0.73652, 1.2779, 2.4574, 5.0406", \
                        "0.34834, 0.38985, 0.49341, 0.73626, 1.2777, 2.4573, 5.0403", \
                        "0.34845, 0.38991, 0.49377, 0.73645, 1.2779, 2.4574, 5.0405", \
                        "0.35264, 0.39426, 0.49751, 0.73950, 1.2803, 2.4590, 5.0418", \
                        "0.39399, 0.43268, 0.52976, 0.76008, 1.2916, 2.4663, 5.0467", \
                        "0.44983, 0.49145, 0.59659, 0.84115, 1.3554, 2.4972, 5.0649");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.31833, 0.34874, 0.42873, 0.63755, 1.1889, 2.6569, 6.5746", \
                        "0.32347, 0.35404, 0.43400, 0.64286, 1.1942, 2.6620, 6.5797", \
                        "0.33610, 0.36651, 0.44633, 0.65524, 1.2067, 2.6744, 6.5920", \
                        "0.36745, 0.39756, 0.47696, 0.68581, 1.2377, 2.7057, 6.6233", \
                        "0.44917, 0.47906, 0.55795, 0.76599, 1.3175, 2.7857, 6.7031", \
                        "0.63855, 0.66867, 0.74767, 0.95517, 1.5050, 2.9714, 6.8875", \
                        "1.0374, 1.0694, 1.1526, 1.3670, 1.9226, 3.3896, 7.3027");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.44145, 0.48615, 0.59708, 0.86017, 1.4631, 2.8268, 5.9234", \
                        "0.44654, 0.49127, 0.60224, 0.86543, 1.4684, 2.8321, 5.9287", \
                        "0.45980, 0.50461, 0.61579, 0.87930, 1.4825, 2.8463, 5.9430", \
                        "0.49750, 0.54247, 0.65414, 0.91826, 1.5219, 2.8860, 5.9827", \
                        "0.60283, 0.64797, 0.76012, 1.0252, 1.6298, 2.9943, 6.0908", \
                        "0.86788, 0.91317, 1.0257, 1.2920, 1.8982, 3.2641, 6.3613", \
                        "1.4891, 1.5350, 1.6487, 1.9171, 2.5267, 3.8964, 6.9969");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18556, 0.21690, 0.30143, 0.52812, 1.1360, 2.7612, 7.1021", \
                        "0.18560, 0.21686, 0.30144, 0.52814, 1.1360, 2.7612, 7.1021", \
                        "0.18545, 0.21704, 0.30124, 0.52806, 1.1360, 2.7612, 7.1020", \
                        "0.18547, 0.21710, 0.30130, 0.52821, 1.1361, 2.7612, 7.1021", \
                        "0.18576, 0.21710, 0.30156, 0.52820, 1.1361, 2.7612, 7.1021", \
                        "0.18627, 0.21751, 0.30154, 0.52824, 1.1361, 2.7612, 7.1022", \
                        "0.18978, 0.22080, 0.30471, 0.52989, 1.1361, 2.7614, 7.1021");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.35282, 0.39446, 0.49791, 0.74036, 1.2814, 2.4602, 5.0428", \
                        "0.35282, 0.39456, 0.49787, 0.74045, 1.2814, 2.4602, 5.0428", \
                        "0.35280, 0.39449, 0.49794, 0.74049, 1.2814, 2.4602, 5.0427", \
                        "0.35294, 0.39475, 0.49809, 0.74053, 1.2813, 2.4602, 5.0427", \
                        "0.35358, 0.39504, 0.49859, 0.74085, 1.2814, 2.4602, 5.0428", \
                        "0.35491, 0.39632, 0.49978, 0.74169, 1.2822, 2.4605, 5.0429", \
                        "0.36369, 0.40428, 0.50631, 0.74657, 1.2855, 2.4628, 5.0444");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021971, 0.023884, 0.028923, 0.042044, 0.076623, 0.16637, 0.38581", \
                        "0.022000, 0.023928, 0.028964, 0.042088, 0.076661, 0.16641, 0.38589", \
                        "0.022162, 0.024075, 0.029102, 0.042233, 0.076818, 0.16659, 0.38617", \
                        "0.022838, 0.024727, 0.029721, 0.042860, 0.077495, 0.16735, 0.38715", \
                        "0.025553, 0.027425, 0.032380, 0.045465, 0.080098, 0.17009, 0.39030", \
                        "0.032736, 0.034637, 0.039617, 0.052677, 0.087190, 0.17729, 0.39840", \
                        "0.047961, 0.049950, 0.055169, 0.068623, 0.10355, 0.19415, 0.41721");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0097188, 0.0086729, 0.0058653, -0.0017120, -0.022035, -0.076369, -0.22150", \
                        "0.0096749, 0.0086344, 0.0058225, -0.0017553, -0.022071, -0.076403, -0.22153", \
                        "0.0096127, 0.0085698, 0.0057613, -0.0018076, -0.022119, -0.076448, -0.22158", \
                        "0.0095372, 0.0084996, 0.0056995, -0.0018585, -0.022157, -0.076476, -0.22160", \
                        "0.0095223, 0.0084808, 0.0056828, -0.0018608, -0.022133, -0.076431, -0.22154", \
                        "0.0097398, 0.0086881, 0.0058795, -0.0016659, -0.021926, -0.076211, -0.22129", \
                        "0.010483, 0.0094266, 0.0065959, -0.00097667, -0.021251, -0.075516, -0.22061");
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
                    values ("0.21665, 0.24235, 0.31016, 0.48834, 0.95967, 2.2144, 5.5629", \
                        "0.22170, 0.24739, 0.31515, 0.49340, 0.96494, 2.2199, 5.5685", \
                        "0.23381, 0.25940, 0.32713, 0.50567, 0.97774, 2.2332, 5.5820", \
                        "0.26464, 0.29012, 0.35774, 0.53646, 1.0092, 2.2655, 5.6149", \
                        "0.33215, 0.35748, 0.42474, 0.60317, 1.0762, 2.3332, 5.6833", \
                        "0.46547, 0.49142, 0.55977, 0.73952, 1.2140, 2.4725, 5.8238", \
                        "0.72915, 0.75647, 0.82797, 1.0150, 1.5013, 2.7702, 6.1278");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.44145, 0.48615, 0.59708, 0.86017, 1.4631, 2.8268, 5.9234", \
                        "0.44654, 0.49127, 0.60224, 0.86543, 1.4684, 2.8321, 5.9287", \
                        "0.45980, 0.50461, 0.61579, 0.87930, 1.4825, 2.8463, 5.9430", \
                        "0.49750, 0.54247, 0.65414, 0.91826, 1.5219, 2.8860, 5.9827", \
                        "0.60283, 0.64797, 0.76012, 1.0252, 1.6298, 2.9943, 6.0908", \
                        "0.86788, 0.91317, 1.0257, 1.2920, 1.8982, 3.2641, 6.3613", \
                        "1.4891, 1.5350, 1.6487, 1.9171, 2.5267, 3.8964, 6.9969");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17060, 0.20184, 0.28524, 0.50888, 1.1062, 2.7016, 6.9619", \
                        "0.17055, 0.20172, 0.28542, 0.50883, 1.1061, 2.7016, 6.9619", \
                        "0.17044, 0.20187, 0.28527, 0.50882, 1.1061, 2.7015, 6.9619", \
                        "0.17048, 0.20190, 0.28531, 0.50891, 1.1061, 2.7016, 6.9620", \
                        "0.17067, 0.20193, 0.28536, 0.50890, 1.1061, 2.7015, 6.9619", \
                        "0.17306, 0.20404, 0.28723, 0.50945, 1.1063, 2.7016, 6.9619", \
                        "0.17558, 0.20693, 0.29035, 0.51348, 1.1084, 2.7016, 6.9620");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.35282, 0.39446, 0.49791, 0.74036, 1.2814, 2.4602, 5.0428", \
                        "0.35282, 0.39456, 0.49787, 0.74045, 1.2814, 2.4602, 5.0428", \
                        "0.35280, 0.39449, 0.49794, 0.74049, 1.2814, 2.4602, 5.0427", \
                        "0.35294, 0.39475, 0.49809, 0.74053, 1.2813, 2.4602, 5.0427", \
                        "0.35358, 0.39504, 0.49859, 0.74085, 1.2814, 2.4602, 5.0428", \
                        "0.35491, 0.39632, 0.49978, 0.74169, 1.2822, 2.4605, 5.0429", \
                        "0.36369, 0.40428, 0.50631, 0.74657, 1.2855, 2.4628, 5.0444");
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
                    values ("0.31833, 0.34874, 0.42873, 0.63755, 1.1889, 2.6569, 6.5746", \
                        "0.32347, 0.35404, 0.43400, 0.64286, 1.1942, 2.6620, 6.5797", \
                        "0.33610, 0.36651, 0.44633, 0.65524, 1.2067, 2.6744, 6.5920", \
                        "0.36745, 0.39756, 0.47696, 0.68581, 1.2377, 2.7057, 6.6233", \
                        "0.44917, 0.47906, 0.55795, 0.76599, 1.3175, 2.7857, 6.7031", \
                        "0.63855, 0.66867, 0.74767, 0.95517, 1.5050, 2.9714, 6.8875", \
                        "1.0374, 1.0694, 1.1526, 1.3670, 1.9226, 3.3896, 7.3027");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42272, 0.46686, 0.57698, 0.83944, 1.4419, 2.8052, 5.9012", \
                        "0.42863, 0.47279, 0.58291, 0.84532, 1.4477, 2.8110, 5.9070", \
                        "0.44411, 0.48835, 0.59857, 0.86102, 1.4634, 2.8267, 5.9227", \
                        "0.48620, 0.53071, 0.64140, 0.90426, 1.5069, 2.8702, 5.9662", \
                        "0.59582, 0.64077, 0.75229, 1.0163, 1.6196, 2.9830, 6.0789", \
                        "0.86291, 0.90809, 1.0204, 1.2861, 1.8914, 3.2562, 6.3526", \
                        "1.4852, 1.5310, 1.6446, 1.9127, 2.5220, 3.8909, 6.9905");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18556, 0.21690, 0.30143, 0.52812, 1.1360, 2.7612, 7.1021", \
                        "0.18560, 0.21686, 0.30144, 0.52814, 1.1360, 2.7612, 7.1021", \
                        "0.18545, 0.21704, 0.30124, 0.52806, 1.1360, 2.7612, 7.1020", \
                        "0.18547, 0.21710, 0.30130, 0.52821, 1.1361, 2.7612, 7.1021", \
                        "0.18576, 0.21710, 0.30156, 0.52820, 1.1361, 2.7612, 7.1021", \
                        "0.18627, 0.21751, 0.30154, 0.52824, 1.1361, 2.7612, 7.1022", \
                        "0.18978, 0.22080, 0.30471, 0.52989, 1.1361, 2.7614, 7.1021");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.35148, 0.39317, 0.49686, 0.73962, 1.2806, 2.4594, 5.0419", \
                        "0.35157, 0.39337, 0.49682, 0.73953, 1.2806, 2.4594, 5.0419", \
                        "0.35130, 0.39313, 0.49684, 0.73961, 1.2805, 2.4594, 5.0420", \
                        "0.35147, 0.39345, 0.49697, 0.73948, 1.2806, 2.4594, 5.0419", \
                        "0.35231, 0.39396, 0.49740, 0.73966, 1.2807, 2.4594, 5.0421", \
                        "0.35387, 0.39534, 0.49876, 0.74082, 1.2813, 2.4598, 5.0423", \
                        "0.36319, 0.40371, 0.50566, 0.74570, 1.2846, 2.4620, 5.0436");
                }
            }
        }
    }
}
