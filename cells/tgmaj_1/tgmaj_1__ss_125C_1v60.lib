/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__ss_125C_1v60") {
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
    cell ("gatelabs__tgmaj_1") {
        area : 6.2560;
        cell_leakage_power : 0.026292;
        leakage_power () {
            value : 0.052584;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.052584;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.033147;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.019436;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.019436;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.033148;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : 0.00000011172;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : 0.000000097838;
            when : "A&CIN&H";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0053602;
            rise_capacitance : 0.0053583;
            fall_capacitance : 0.0053621;
            max_transition : 0.53677;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0056884;
            rise_capacitance : 0.0056881;
            fall_capacitance : 0.0056887;
            max_transition : 0.54120;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0022043;
            rise_capacitance : 0.0022053;
            fall_capacitance : 0.0022034;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0022782;
            rise_capacitance : 0.0022787;
            fall_capacitance : 0.0022777;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.054132;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032623, 0.040755, 0.063036, 0.12364, 0.28662, 0.72244, 1.8868", \
                        "0.034571, 0.041979, 0.063140, 0.12265, 0.28497, 0.72052, 1.8848", \
                        "0.044600, 0.050709, 0.068400, 0.12338, 0.28249, 0.71652, 1.8801", \
                        "0.065862, 0.074608, 0.093172, 0.13780, 0.28376, 0.71016, 1.8705", \
                        "0.098362, 0.11113, 0.13980, 0.19612, 0.31614, 0.71032, 1.8543", \
                        "0.13975, 0.16118, 0.20758, 0.29470, 0.45024, 0.77579, 1.8474", \
                        "0.17835, 0.21340, 0.29053, 0.43559, 0.67809, 1.0828, 1.9709");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023217, 0.028359, 0.042092, 0.078825, 0.17699, 0.43922, 1.1396", \
                        "0.027535, 0.032499, 0.045933, 0.082350, 0.18032, 0.44245, 1.1428", \
                        "0.039154, 0.044014, 0.056467, 0.091546, 0.18851, 0.45010, 1.1502", \
                        "0.059056, 0.066457, 0.082944, 0.11692, 0.20977, 0.46885, 1.1678", \
                        "0.088857, 0.10049, 0.12537, 0.17557, 0.26835, 0.51718, 1.2106", \
                        "0.13282, 0.15050, 0.18930, 0.26564, 0.40373, 0.64959, 1.3197", \
                        "0.18751, 0.21715, 0.28119, 0.40138, 0.61175, 0.97058, 1.6162");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070251, 0.087707, 0.13609, 0.26694, 0.61709, 1.5525, 4.0505", \
                        "0.077081, 0.093054, 0.13784, 0.26697, 0.61711, 1.5525, 4.0505", \
                        "0.10083, 0.11501, 0.15544, 0.27242, 0.61707, 1.5525, 4.0507", \
                        "0.16811, 0.17956, 0.21349, 0.31645, 0.62822, 1.5524, 4.0505", \
                        "0.33495, 0.34552, 0.37179, 0.45612, 0.72838, 1.5700, 4.0506", \
                        "0.70305, 0.71826, 0.75475, 0.82842, 1.0496, 1.7858, 4.0718", \
                        "1.5429, 1.5564, 1.5968, 1.7031, 1.9075, 2.5086, 4.5165");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029724, 0.037206, 0.057640, 0.11246, 0.25914, 0.65099, 1.6972", \
                        "0.031272, 0.038110, 0.057708, 0.11244, 0.25915, 0.65108, 1.6972", \
                        "0.045477, 0.048861, 0.063027, 0.11286, 0.25919, 0.65106, 1.6972", \
                        "0.10577, 0.10400, 0.10210, 0.12976, 0.25976, 0.65107, 1.6972", \
                        "0.25465, 0.25210, 0.24738, 0.23528, 0.29868, 0.65137, 1.6969", \
                        "0.61557, 0.60804, 0.59333, 0.57592, 0.54253, 0.72862, 1.6972", \
                        "1.4630, 1.4543, 1.4316, 1.3818, 1.3290, 1.2483, 1.8335");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0033979, -0.0044687, -0.0073238, -0.014947, -0.035302, -0.089657, -0.23480", \
                        "-0.0033993, -0.0044690, -0.0073244, -0.014947, -0.035303, -0.089657, -0.23480", \
                        "-0.0033993, -0.0044692, -0.0073241, -0.014947, -0.035303, -0.089657, -0.23480", \
                        "-0.0033993, -0.0044692, -0.0073246, -0.014947, -0.035303, -0.089657, -0.23480", \
                        "-0.0033992, -0.0044689, -0.0073243, -0.014948, -0.035303, -0.089657, -0.23480", \
                        "-0.0034002, -0.0044696, -0.0073243, -0.014947, -0.035303, -0.089657, -0.23480", \
                        "-0.0034008, -0.0044699, -0.0073246, -0.014947, -0.035302, -0.089658, -0.23480");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0021212, 0.0010518, -0.0018029, -0.0094256, -0.029780, -0.084136, -0.22928", \
                        "0.0021211, 0.0010521, -0.0018024, -0.0094252, -0.029780, -0.084136, -0.22928", \
                        "0.0021213, 0.0010522, -0.0018024, -0.0094252, -0.029780, -0.084136, -0.22928", \
                        "0.0021217, 0.0010529, -0.0018019, -0.0094249, -0.029780, -0.084136, -0.22928", \
                        "0.0021203, 0.0010526, -0.0018023, -0.0094248, -0.029780, -0.084135, -0.22928", \
                        "0.0021224, 0.0010516, -0.0018024, -0.0094248, -0.029780, -0.084135, -0.22928", \
                        "0.0021223, 0.0010526, -0.0018024, -0.0094250, -0.029780, -0.084135, -0.22928");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN&!H";
                sdf_cond : "CIN == 1'b0 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032623, 0.040731, 0.063019, 0.12362, 0.28661, 0.72244, 1.8868", \
                        "0.034561, 0.041979, 0.063133, 0.12262, 0.28495, 0.72048, 1.8848", \
                        "0.044600, 0.050700, 0.068391, 0.12338, 0.28245, 0.71652, 1.8801", \
                        "0.065845, 0.074473, 0.093172, 0.13780, 0.28376, 0.71016, 1.8705", \
                        "0.098342, 0.11107, 0.13980, 0.19611, 0.31614, 0.71032, 1.8542", \
                        "0.13975, 0.16118, 0.20754, 0.29469, 0.45021, 0.77578, 1.8474", \
                        "0.17834, 0.21339, 0.29053, 0.43552, 0.67809, 1.0828, 1.9709");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023217, 0.028359, 0.042092, 0.078825, 0.17699, 0.43918, 1.1396", \
                        "0.027534, 0.032499, 0.045933, 0.082350, 0.18032, 0.44245, 1.1427", \
                        "0.039154, 0.044014, 0.056467, 0.091546, 0.18851, 0.45008, 1.1502", \
                        "0.059046, 0.066457, 0.082944, 0.11692, 0.20977, 0.46883, 1.1678", \
                        "0.088852, 0.10049, 0.12537, 0.17557, 0.26835, 0.51718, 1.2106", \
                        "0.13282, 0.15050, 0.18930, 0.26564, 0.40373, 0.64959, 1.3197", \
                        "0.18751, 0.21715, 0.28118, 0.40138, 0.61175, 0.97058, 1.6162");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070251, 0.087663, 0.13595, 0.26694, 0.61709, 1.5525, 4.0505", \
                        "0.077081, 0.093054, 0.13784, 0.26697, 0.61697, 1.5525, 4.0505", \
                        "0.10080, 0.11495, 0.15544, 0.27222, 0.61697, 1.5523, 4.0505", \
                        "0.16811, 0.17956, 0.21349, 0.31645, 0.62812, 1.5524, 4.0505", \
                        "0.33495, 0.34552, 0.37174, 0.45612, 0.72836, 1.5700, 4.0504", \
                        "0.70305, 0.71826, 0.75475, 0.82842, 1.0496, 1.7858, 4.0717", \
                        "1.5429, 1.5564, 1.5968, 1.7031, 1.9075, 2.5086, 4.5164");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029724, 0.037206, 0.057640, 0.11246, 0.25913, 0.65099, 1.6971", \
                        "0.031269, 0.038110, 0.057708, 0.11243, 0.25915, 0.65082, 1.6972", \
                        "0.045454, 0.048858, 0.063000, 0.11286, 0.25919, 0.65106, 1.6972", \
                        "0.10573, 0.10397, 0.10209, 0.12976, 0.25976, 0.65099, 1.6968", \
                        "0.25461, 0.25206, 0.24735, 0.23526, 0.29861, 0.65132, 1.6966", \
                        "0.61553, 0.60800, 0.59329, 0.57588, 0.54243, 0.72858, 1.6972", \
                        "1.4630, 1.4542, 1.4316, 1.3817, 1.3289, 1.2483, 1.8335");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "CIN&!H";
                sdf_cond : "CIN == 1'b1 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032602, 0.040755, 0.063036, 0.12364, 0.28662, 0.72243, 1.8868", \
                        "0.034571, 0.041976, 0.063140, 0.12265, 0.28497, 0.72052, 1.8848", \
                        "0.044599, 0.050709, 0.068400, 0.12336, 0.28249, 0.71645, 1.8801", \
                        "0.065862, 0.074608, 0.093171, 0.13780, 0.28373, 0.71014, 1.8705", \
                        "0.098362, 0.11113, 0.13975, 0.19612, 0.31612, 0.71028, 1.8543", \
                        "0.13974, 0.16118, 0.20758, 0.29470, 0.45024, 0.77579, 1.8474", \
                        "0.17835, 0.21340, 0.29053, 0.43559, 0.67809, 1.0828, 1.9709");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023217, 0.028352, 0.042080, 0.078808, 0.17696, 0.43922, 1.1395", \
                        "0.027535, 0.032498, 0.045925, 0.082339, 0.18030, 0.44238, 1.1428", \
                        "0.039148, 0.044009, 0.056463, 0.091538, 0.18850, 0.45010, 1.1502", \
                        "0.059056, 0.066451, 0.082939, 0.11692, 0.20976, 0.46885, 1.1677", \
                        "0.088857, 0.10047, 0.12537, 0.17556, 0.26835, 0.51715, 1.2106", \
                        "0.13281, 0.15049, 0.18929, 0.26564, 0.40373, 0.64958, 1.3197", \
                        "0.18750, 0.21714, 0.28119, 0.40136, 0.61175, 0.97058, 1.6162");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070123, 0.087707, 0.13609, 0.26676, 0.61695, 1.5525, 4.0505", \
                        "0.077042, 0.092902, 0.13772, 0.26678, 0.61711, 1.5523, 4.0505", \
                        "0.10083, 0.11501, 0.15531, 0.27242, 0.61707, 1.5525, 4.0507", \
                        "0.16798, 0.17939, 0.21331, 0.31641, 0.62822, 1.5524, 4.0504", \
                        "0.33494, 0.34551, 0.37179, 0.45609, 0.72838, 1.5699, 4.0506", \
                        "0.70303, 0.71824, 0.75474, 0.82837, 1.0495, 1.7858, 4.0718", \
                        "1.5429, 1.5564, 1.5968, 1.7031, 1.9075, 2.5086, 4.5165");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029703, 0.037189, 0.057541, 0.11243, 0.25914, 0.65054, 1.6972", \
                        "0.031272, 0.038099, 0.057708, 0.11244, 0.25907, 0.65108, 1.6968", \
                        "0.045477, 0.048861, 0.063027, 0.11286, 0.25909, 0.65066, 1.6970", \
                        "0.10577, 0.10400, 0.10210, 0.12975, 0.25974, 0.65107, 1.6972", \
                        "0.25465, 0.25210, 0.24738, 0.23528, 0.29868, 0.65137, 1.6969", \
                        "0.61557, 0.60804, 0.59333, 0.57592, 0.54253, 0.72862, 1.6972", \
                        "1.4630, 1.4543, 1.4316, 1.3818, 1.3290, 1.2483, 1.8334");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031679, 0.039711, 0.061781, 0.12189, 0.28358, 0.71598, 1.8711", \
                        "0.033625, 0.040957, 0.061926, 0.12095, 0.28197, 0.71405, 1.8690", \
                        "0.043415, 0.049694, 0.067236, 0.12177, 0.27955, 0.71014, 1.8645", \
                        "0.064692, 0.073206, 0.091967, 0.13633, 0.28100, 0.70398, 1.8551", \
                        "0.095975, 0.10941, 0.13821, 0.19476, 0.31380, 0.70460, 1.8393", \
                        "0.13689, 0.15848, 0.20521, 0.29285, 0.44806, 0.77114, 1.8335", \
                        "0.17412, 0.20941, 0.28714, 0.43284, 0.67573, 1.0791, 1.9595");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022853, 0.027997, 0.041705, 0.078393, 0.17650, 0.43851, 1.1384", \
                        "0.027156, 0.032119, 0.045534, 0.081901, 0.17978, 0.44169, 1.1416", \
                        "0.038698, 0.043596, 0.056077, 0.091104, 0.18797, 0.44935, 1.1490", \
                        "0.058426, 0.065919, 0.082597, 0.11649, 0.20920, 0.46810, 1.1666", \
                        "0.087907, 0.099438, 0.12475, 0.17505, 0.26780, 0.51635, 1.2092", \
                        "0.13146, 0.14966, 0.18866, 0.26513, 0.40320, 0.64881, 1.3182", \
                        "0.18505, 0.21515, 0.27953, 0.40005, 0.61102, 0.96969, 1.6147");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069735, 0.087053, 0.13463, 0.26394, 0.61052, 1.5360, 4.0080", \
                        "0.076199, 0.091980, 0.13658, 0.26407, 0.61047, 1.5362, 4.0080", \
                        "0.099762, 0.11374, 0.15384, 0.26963, 0.61048, 1.5361, 4.0079", \
                        "0.16678, 0.17824, 0.21176, 0.31351, 0.62176, 1.5362, 4.0082", \
                        "0.33377, 0.34428, 0.37015, 0.45331, 0.72216, 1.5539, 4.0079", \
                        "0.70155, 0.71672, 0.75303, 0.82596, 1.0440, 1.7705, 4.0294", \
                        "1.5417, 1.5550, 1.5949, 1.7004, 1.9029, 2.4949, 4.4765");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029915, 0.037333, 0.057685, 0.11244, 0.25895, 0.65052, 1.6960", \
                        "0.031608, 0.038251, 0.057834, 0.11248, 0.25905, 0.65065, 1.6957", \
                        "0.046331, 0.049439, 0.063428, 0.11284, 0.25897, 0.65053, 1.6957", \
                        "0.10681, 0.10531, 0.10330, 0.13011, 0.25973, 0.65063, 1.6959", \
                        "0.25554, 0.25336, 0.24852, 0.23673, 0.29934, 0.65123, 1.6959", \
                        "0.61673, 0.60928, 0.59458, 0.57774, 0.54447, 0.72898, 1.6963", \
                        "1.4642, 1.4555, 1.4330, 1.3837, 1.3317, 1.2510, 1.8328");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0037887, -0.0048574, -0.0077126, -0.015336, -0.035692, -0.090045, -0.23519", \
                        "-0.0037893, -0.0048587, -0.0077138, -0.015337, -0.035693, -0.090046, -0.23519", \
                        "-0.0037891, -0.0048592, -0.0077142, -0.015337, -0.035692, -0.090047, -0.23519", \
                        "-0.0037903, -0.0048592, -0.0077143, -0.015337, -0.035693, -0.090047, -0.23519", \
                        "-0.0037902, -0.0048590, -0.0077143, -0.015338, -0.035693, -0.090047, -0.23519", \
                        "-0.0037899, -0.0048596, -0.0077144, -0.015337, -0.035693, -0.090048, -0.23519", \
                        "-0.0037912, -0.0048600, -0.0077148, -0.015337, -0.035692, -0.090048, -0.23519");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0025109, 0.0014407, -0.0014140, -0.0090359, -0.029390, -0.083747, -0.22889", \
                        "0.0025112, 0.0014414, -0.0014131, -0.0090356, -0.029390, -0.083746, -0.22889", \
                        "0.0025110, 0.0014420, -0.0014124, -0.0090352, -0.029390, -0.083746, -0.22889", \
                        "0.0025113, 0.0014423, -0.0014123, -0.0090349, -0.029390, -0.083746, -0.22889", \
                        "0.0025103, 0.0014423, -0.0014126, -0.0090351, -0.029390, -0.083745, -0.22889", \
                        "0.0025125, 0.0014417, -0.0014121, -0.0090349, -0.029390, -0.083745, -0.22889", \
                        "0.0025120, 0.0014432, -0.0014118, -0.0090346, -0.029390, -0.083745, -0.22889");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&H";
                sdf_cond : "A == 1'b0 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031662, 0.039711, 0.061781, 0.12189, 0.28355, 0.71597, 1.8711", \
                        "0.033618, 0.040957, 0.061926, 0.12093, 0.28193, 0.71405, 1.8690", \
                        "0.043415, 0.049688, 0.067236, 0.12175, 0.27954, 0.71013, 1.8645", \
                        "0.064563, 0.073196, 0.091958, 0.13632, 0.28100, 0.70395, 1.8550", \
                        "0.095975, 0.10940, 0.13821, 0.19476, 0.31380, 0.70460, 1.8393", \
                        "0.13688, 0.15847, 0.20521, 0.29280, 0.44806, 0.77114, 1.8335", \
                        "0.17412, 0.20941, 0.28714, 0.43284, 0.67568, 1.0790, 1.9595");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022853, 0.027997, 0.041705, 0.078393, 0.17650, 0.43851, 1.1384", \
                        "0.027156, 0.032119, 0.045534, 0.081901, 0.17978, 0.44169, 1.1416", \
                        "0.038698, 0.043596, 0.056077, 0.091104, 0.18797, 0.44935, 1.1490", \
                        "0.058426, 0.065919, 0.082577, 0.11649, 0.20920, 0.46810, 1.1666", \
                        "0.087907, 0.099438, 0.12475, 0.17505, 0.26780, 0.51635, 1.2092", \
                        "0.13145, 0.14963, 0.18864, 0.26513, 0.40320, 0.64881, 1.3182", \
                        "0.18505, 0.21515, 0.27953, 0.40005, 0.61102, 0.96969, 1.6147");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069607, 0.086904, 0.13463, 0.26383, 0.61042, 1.5360, 4.0080", \
                        "0.076199, 0.091849, 0.13637, 0.26407, 0.61042, 1.5360, 4.0079", \
                        "0.099762, 0.11374, 0.15380, 0.26963, 0.61047, 1.5361, 4.0079", \
                        "0.16678, 0.17822, 0.21165, 0.31351, 0.62172, 1.5362, 4.0078", \
                        "0.33377, 0.34428, 0.37015, 0.45328, 0.72216, 1.5539, 4.0078", \
                        "0.70155, 0.71672, 0.75303, 0.82596, 1.0440, 1.7704, 4.0293", \
                        "1.5417, 1.5550, 1.5949, 1.7004, 1.9028, 2.4947, 4.4764");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029899, 0.037318, 0.057641, 0.11238, 0.25895, 0.65046, 1.6960", \
                        "0.031608, 0.038251, 0.057834, 0.11248, 0.25905, 0.65065, 1.6957", \
                        "0.046322, 0.049418, 0.063428, 0.11284, 0.25897, 0.65047, 1.6957", \
                        "0.10678, 0.10528, 0.10325, 0.13011, 0.25973, 0.65060, 1.6959", \
                        "0.25550, 0.25332, 0.24849, 0.23672, 0.29932, 0.65122, 1.6958", \
                        "0.61669, 0.60925, 0.59455, 0.57767, 0.54441, 0.72898, 1.6963", \
                        "1.4641, 1.4554, 1.4330, 1.3836, 1.3317, 1.2510, 1.8328");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A&H";
                sdf_cond : "A == 1'b1 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031679, 0.039704, 0.061780, 0.12189, 0.28358, 0.71598, 1.8710", \
                        "0.033625, 0.040952, 0.061917, 0.12095, 0.28197, 0.71401, 1.8690", \
                        "0.043413, 0.049694, 0.067215, 0.12177, 0.27955, 0.71014, 1.8645", \
                        "0.064692, 0.073206, 0.091967, 0.13633, 0.28098, 0.70398, 1.8551", \
                        "0.095971, 0.10941, 0.13809, 0.19472, 0.31379, 0.70455, 1.8393", \
                        "0.13689, 0.15848, 0.20518, 0.29285, 0.44806, 0.77113, 1.8335", \
                        "0.17412, 0.20940, 0.28714, 0.43284, 0.67573, 1.0791, 1.9595");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022851, 0.027991, 0.041692, 0.078376, 0.17648, 0.43849, 1.1384", \
                        "0.027155, 0.032117, 0.045526, 0.081897, 0.17977, 0.44169, 1.1416", \
                        "0.038694, 0.043591, 0.056073, 0.091091, 0.18796, 0.44933, 1.1490", \
                        "0.058421, 0.065912, 0.082597, 0.11648, 0.20919, 0.46809, 1.1666", \
                        "0.087903, 0.099436, 0.12474, 0.17504, 0.26779, 0.51634, 1.2092", \
                        "0.13146, 0.14966, 0.18866, 0.26497, 0.40318, 0.64880, 1.3182", \
                        "0.18504, 0.21515, 0.27952, 0.40004, 0.61102, 0.96969, 1.6147");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069735, 0.087053, 0.13460, 0.26394, 0.61052, 1.5359, 4.0079", \
                        "0.076178, 0.091980, 0.13658, 0.26406, 0.61047, 1.5362, 4.0080", \
                        "0.099746, 0.11373, 0.15384, 0.26950, 0.61048, 1.5361, 4.0079", \
                        "0.16678, 0.17824, 0.21176, 0.31337, 0.62176, 1.5361, 4.0082", \
                        "0.33375, 0.34427, 0.36998, 0.45331, 0.72215, 1.5538, 4.0079", \
                        "0.70153, 0.71670, 0.75301, 0.82594, 1.0440, 1.7705, 4.0294", \
                        "1.5417, 1.5549, 1.5949, 1.7004, 1.9029, 2.4949, 4.4765");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029915, 0.037333, 0.057685, 0.11244, 0.25895, 0.65052, 1.6958", \
                        "0.031597, 0.038223, 0.057789, 0.11243, 0.25904, 0.65063, 1.6955", \
                        "0.046331, 0.049439, 0.063414, 0.11276, 0.25894, 0.65053, 1.6957", \
                        "0.10681, 0.10531, 0.10330, 0.13010, 0.25973, 0.65063, 1.6959", \
                        "0.25554, 0.25336, 0.24852, 0.23673, 0.29934, 0.65123, 1.6959", \
                        "0.61673, 0.60928, 0.59458, 0.57774, 0.54447, 0.72896, 1.6963", \
                        "1.4642, 1.4555, 1.4330, 1.3837, 1.3317, 1.2510, 1.8328");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038097, 0.046617, 0.069369, 0.13029, 0.29357, 0.72961, 1.8940", \
                        "0.044163, 0.052569, 0.075188, 0.13609, 0.29934, 0.73527, 1.8998", \
                        "0.060121, 0.068053, 0.089860, 0.15009, 0.31283, 0.74866, 1.9130", \
                        "0.098842, 0.10717, 0.12768, 0.18503, 0.34538, 0.77985, 1.9437", \
                        "0.16515, 0.18122, 0.21404, 0.27365, 0.42622, 0.85471, 2.0157", \
                        "0.26725, 0.29583, 0.35620, 0.46357, 0.63050, 1.0396, 2.1871", \
                        "0.42505, 0.47239, 0.57515, 0.76707, 1.0684, 1.5071, 2.6084");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026210, 0.031475, 0.045398, 0.082307, 0.18058, 0.44284, 1.1433", \
                        "0.031956, 0.037213, 0.051129, 0.088018, 0.18629, 0.44856, 1.1489", \
                        "0.045572, 0.050854, 0.064690, 0.10142, 0.19955, 0.46172, 1.1621", \
                        "0.070068, 0.078243, 0.095819, 0.13305, 0.23065, 0.49243, 1.1925", \
                        "0.10448, 0.11784, 0.14708, 0.20215, 0.30373, 0.56407, 1.2632", \
                        "0.14877, 0.17077, 0.21858, 0.30918, 0.46260, 0.73250, 1.4281", \
                        "0.19446, 0.23066, 0.30923, 0.45788, 0.70900, 1.1068, 1.8156");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068667, 0.087007, 0.13598, 0.26687, 0.61707, 1.5524, 4.0506", \
                        "0.068600, 0.086967, 0.13591, 0.26680, 0.61712, 1.5525, 4.0506", \
                        "0.072133, 0.089032, 0.13633, 0.26673, 0.61694, 1.5524, 4.0506", \
                        "0.089397, 0.10462, 0.14687, 0.26880, 0.61704, 1.5524, 4.0506", \
                        "0.13245, 0.14775, 0.18799, 0.29809, 0.62166, 1.5524, 4.0507", \
                        "0.21004, 0.23332, 0.28572, 0.39529, 0.68910, 1.5595, 4.0507", \
                        "0.33619, 0.37479, 0.45706, 0.61501, 0.91220, 1.7016, 4.0572");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029486, 0.037062, 0.057592, 0.11246, 0.25915, 0.65092, 1.6967", \
                        "0.029496, 0.037073, 0.057621, 0.11238, 0.25910, 0.65088, 1.6972", \
                        "0.032898, 0.039484, 0.058238, 0.11248, 0.25912, 0.65091, 1.6968", \
                        "0.047810, 0.053833, 0.068888, 0.11599, 0.25903, 0.65072, 1.6969", \
                        "0.077419, 0.085542, 0.10479, 0.14525, 0.26779, 0.65104, 1.6970", \
                        "0.13048, 0.14286, 0.17059, 0.22662, 0.33605, 0.66678, 1.6971", \
                        "0.22588, 0.24660, 0.29008, 0.37366, 0.52583, 0.81577, 1.7200");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0022492, -0.0033189, -0.0061741, -0.013797, -0.034152, -0.088507, -0.23365", \
                        "-0.0022492, -0.0033189, -0.0061741, -0.013797, -0.034152, -0.088507, -0.23365", \
                        "-0.0022489, -0.0033190, -0.0061741, -0.013797, -0.034152, -0.088507, -0.23365", \
                        "-0.0022476, -0.0033189, -0.0061741, -0.013797, -0.034152, -0.088507, -0.23365", \
                        "-0.0022480, -0.0033179, -0.0061734, -0.013797, -0.034152, -0.088507, -0.23365", \
                        "-0.0022484, -0.0033182, -0.0061736, -0.013797, -0.034152, -0.088507, -0.23365", \
                        "-0.0022488, -0.0033181, -0.0061738, -0.013797, -0.034152, -0.088507, -0.23365");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00098840, -0.000080589, -0.0029352, -0.010558, -0.030913, -0.085268, -0.23042", \
                        "0.00098838, -0.000080637, -0.0029353, -0.010558, -0.030913, -0.085269, -0.23041", \
                        "0.00098838, -0.000080653, -0.0029353, -0.010558, -0.030913, -0.085269, -0.23042", \
                        "0.00098853, -0.000080525, -0.0029352, -0.010558, -0.030913, -0.085269, -0.23042", \
                        "0.00098797, -0.000080973, -0.0029354, -0.010558, -0.030913, -0.085268, -0.23042", \
                        "0.00098877, -0.000080253, -0.0029350, -0.010558, -0.030914, -0.085269, -0.23041", \
                        "0.00098869, -0.000080461, -0.0029354, -0.010558, -0.030913, -0.085268, -0.23041");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&CIN";
                sdf_cond : "A == 1'b0 && CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038097, 0.046617, 0.069369, 0.13008, 0.29209, 0.72465, 1.8798", \
                        "0.044163, 0.052569, 0.075188, 0.13584, 0.29787, 0.73041, 1.8855", \
                        "0.060121, 0.068053, 0.089860, 0.14976, 0.31133, 0.74368, 1.8988", \
                        "0.098842, 0.10717, 0.12768, 0.18463, 0.34380, 0.77495, 1.9296", \
                        "0.16515, 0.18122, 0.21404, 0.27329, 0.42460, 0.84975, 2.0015", \
                        "0.26725, 0.29583, 0.35620, 0.46308, 0.62889, 1.0347, 2.1730", \
                        "0.42505, 0.47239, 0.57515, 0.76608, 1.0659, 1.5021, 2.5944");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026210, 0.031475, 0.045398, 0.082307, 0.18058, 0.44284, 1.1433", \
                        "0.031956, 0.037213, 0.051129, 0.088018, 0.18629, 0.44856, 1.1489", \
                        "0.045572, 0.050854, 0.064690, 0.10142, 0.19955, 0.46172, 1.1621", \
                        "0.070068, 0.078243, 0.095819, 0.13305, 0.23065, 0.49243, 1.1925", \
                        "0.10448, 0.11784, 0.14708, 0.20215, 0.30373, 0.56407, 1.2632", \
                        "0.14877, 0.17077, 0.21858, 0.30918, 0.46260, 0.73250, 1.4281", \
                        "0.19446, 0.23066, 0.30923, 0.45788, 0.70900, 1.1068, 1.8156");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067853, 0.085919, 0.13425, 0.26387, 0.61043, 1.5361, 4.0078", \
                        "0.067857, 0.085807, 0.13452, 0.26400, 0.61051, 1.5360, 4.0079", \
                        "0.071204, 0.088014, 0.13479, 0.26397, 0.61048, 1.5361, 4.0081", \
                        "0.088663, 0.10358, 0.14511, 0.26604, 0.61044, 1.5360, 4.0079", \
                        "0.13208, 0.14720, 0.18668, 0.29528, 0.61509, 1.5361, 4.0080", \
                        "0.20948, 0.23255, 0.28461, 0.39269, 0.68272, 1.5433, 4.0080", \
                        "0.33538, 0.37382, 0.45555, 0.61228, 0.90622, 1.6857, 4.0146");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029486, 0.037050, 0.057523, 0.11246, 0.25915, 0.65092, 1.6967", \
                        "0.029427, 0.037020, 0.057545, 0.11237, 0.25910, 0.65088, 1.6972", \
                        "0.032727, 0.039376, 0.058167, 0.11248, 0.25912, 0.65091, 1.6968", \
                        "0.047565, 0.053463, 0.068614, 0.11582, 0.25903, 0.65072, 1.6969", \
                        "0.076751, 0.085058, 0.10438, 0.14499, 0.26779, 0.65104, 1.6970", \
                        "0.12982, 0.14255, 0.17030, 0.22632, 0.33571, 0.66678, 1.6971", \
                        "0.22534, 0.24593, 0.28952, 0.37309, 0.52555, 0.81576, 1.7200");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!CIN";
                sdf_cond : "A == 1'b1 && CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037699, 0.046286, 0.069158, 0.13029, 0.29357, 0.72961, 1.8940", \
                        "0.043830, 0.052312, 0.075062, 0.13609, 0.29934, 0.73527, 1.8998", \
                        "0.059845, 0.067812, 0.089818, 0.15009, 0.31283, 0.74866, 1.9130", \
                        "0.098285, 0.10679, 0.12759, 0.18503, 0.34538, 0.77985, 1.9437", \
                        "0.16454, 0.18073, 0.21378, 0.27365, 0.42622, 0.85471, 2.0157", \
                        "0.26638, 0.29517, 0.35598, 0.46357, 0.63050, 1.0396, 2.1871", \
                        "0.42423, 0.47180, 0.57509, 0.76707, 1.0684, 1.5071, 2.6084");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025351, 0.030599, 0.044490, 0.081345, 0.17952, 0.44165, 1.1416", \
                        "0.031153, 0.036386, 0.050250, 0.087090, 0.18527, 0.44733, 1.1473", \
                        "0.044776, 0.050040, 0.063856, 0.10054, 0.19858, 0.46054, 1.1604", \
                        "0.069132, 0.077330, 0.094902, 0.13217, 0.22969, 0.49123, 1.1908", \
                        "0.10349, 0.11679, 0.14595, 0.20115, 0.30280, 0.56296, 1.2616", \
                        "0.14766, 0.16962, 0.21737, 0.30800, 0.46150, 0.73137, 1.4265", \
                        "0.19308, 0.22932, 0.30797, 0.45657, 0.70769, 1.1056, 1.8140");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068667, 0.087007, 0.13598, 0.26687, 0.61707, 1.5524, 4.0506", \
                        "0.068600, 0.086967, 0.13591, 0.26680, 0.61712, 1.5525, 4.0506", \
                        "0.072133, 0.089032, 0.13633, 0.26673, 0.61694, 1.5524, 4.0506", \
                        "0.089397, 0.10462, 0.14687, 0.26880, 0.61704, 1.5524, 4.0506", \
                        "0.13245, 0.14775, 0.18799, 0.29809, 0.62166, 1.5524, 4.0507", \
                        "0.21004, 0.23332, 0.28572, 0.39529, 0.68910, 1.5595, 4.0507", \
                        "0.33619, 0.37479, 0.45706, 0.61501, 0.91220, 1.7016, 4.0572");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029459, 0.037062, 0.057592, 0.11246, 0.25901, 0.65041, 1.6956", \
                        "0.029496, 0.037073, 0.057621, 0.11238, 0.25898, 0.65038, 1.6955", \
                        "0.032898, 0.039484, 0.058238, 0.11248, 0.25891, 0.65040, 1.6956", \
                        "0.047810, 0.053833, 0.068888, 0.11599, 0.25895, 0.65040, 1.6959", \
                        "0.077419, 0.085542, 0.10479, 0.14525, 0.26754, 0.65058, 1.6958", \
                        "0.13048, 0.14286, 0.17059, 0.22662, 0.33605, 0.66640, 1.6959", \
                        "0.22588, 0.24660, 0.29008, 0.37366, 0.52583, 0.81577, 1.7187");
                }
            }
        }
    }
}
