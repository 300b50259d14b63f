/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__tt_027C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80";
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
    cell ("gatelabs__tgmaj_1") {
        area : 6.2560;
        cell_leakage_power : 0.0090525;
        leakage_power () {
            value : 0.018105;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.018105;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.012293;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.0058121;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.0058121;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.012293;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : -0.000000021858;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : -0.000000027322;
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
            capacitance : 0.0051819;
            rise_capacitance : 0.0051817;
            fall_capacitance : 0.0051821;
            max_transition : 0.67139;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0055107;
            rise_capacitance : 0.0055102;
            fall_capacitance : 0.0055111;
            max_transition : 0.67638;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0022373;
            rise_capacitance : 0.0022375;
            fall_capacitance : 0.0022370;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0023111;
            rise_capacitance : 0.0023114;
            fall_capacitance : 0.0023109;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.070429;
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
                    values ("0.020200, 0.025136, 0.039045, 0.077511, 0.18151, 0.45998, 1.2039", \
                        "0.023047, 0.027176, 0.039578, 0.076532, 0.17961, 0.45764, 1.2014", \
                        "0.031507, 0.036145, 0.047009, 0.078385, 0.17710, 0.45302, 1.1960", \
                        "0.044115, 0.050887, 0.066070, 0.097478, 0.18078, 0.44636, 1.1848", \
                        "0.059452, 0.070109, 0.092775, 0.13814, 0.22408, 0.45126, 1.1675", \
                        "0.071490, 0.087239, 0.12342, 0.19351, 0.31765, 0.54238, 1.1691", \
                        "0.077797, 0.096455, 0.14431, 0.25242, 0.44559, 0.76916, 1.3482");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015616, 0.018928, 0.027786, 0.051488, 0.11487, 0.28422, 0.73647", \
                        "0.020064, 0.023206, 0.031721, 0.055054, 0.11820, 0.28744, 0.73964", \
                        "0.029063, 0.033211, 0.042458, 0.064455, 0.12645, 0.29508, 0.74701", \
                        "0.041537, 0.047628, 0.061474, 0.089355, 0.14812, 0.31393, 0.76453", \
                        "0.058413, 0.067502, 0.087702, 0.12919, 0.20571, 0.36309, 0.80735", \
                        "0.080427, 0.093762, 0.12371, 0.18436, 0.29786, 0.49646, 0.91831", \
                        "0.10073, 0.12137, 0.16768, 0.25885, 0.42508, 0.72053, 1.2227");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049957, 0.061901, 0.095083, 0.18723, 0.43500, 1.0969, 2.8646", \
                        "0.058476, 0.069534, 0.10013, 0.18780, 0.43498, 1.0968, 2.8645", \
                        "0.085244, 0.094478, 0.12116, 0.20112, 0.43575, 1.0968, 2.8645", \
                        "0.15591, 0.16315, 0.18482, 0.25277, 0.46500, 1.0973, 2.8644", \
                        "0.31987, 0.32914, 0.35008, 0.40378, 0.58275, 1.1555, 2.8647", \
                        "0.68450, 0.69526, 0.72371, 0.78702, 0.92977, 1.4162, 2.9702", \
                        "1.5299, 1.5383, 1.5635, 1.6398, 1.8131, 2.2011, 3.5366");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018558, 0.023265, 0.036119, 0.071004, 0.16437, 0.41388, 1.0800", \
                        "0.022053, 0.025699, 0.037013, 0.071039, 0.16437, 0.41380, 1.0800", \
                        "0.040956, 0.041044, 0.046821, 0.073981, 0.16440, 0.41387, 1.0801", \
                        "0.10232, 0.10019, 0.096049, 0.10118, 0.17118, 0.41400, 1.0802", \
                        "0.25626, 0.25077, 0.24027, 0.22560, 0.23366, 0.42520, 1.0802", \
                        "0.62340, 0.61666, 0.59939, 0.56354, 0.52044, 0.55719, 1.0951", \
                        "1.4720, 1.4650, 1.4464, 1.3989, 1.2998, 1.1890, 1.3598");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0040362, -0.0053892, -0.0090023, -0.018650, -0.044413, -0.11321, -0.29691", \
                        "-0.0040368, -0.0053898, -0.0090029, -0.018650, -0.044413, -0.11321, -0.29691", \
                        "-0.0040368, -0.0053897, -0.0090028, -0.018651, -0.044413, -0.11321, -0.29691", \
                        "-0.0040368, -0.0053901, -0.0090029, -0.018651, -0.044413, -0.11321, -0.29691", \
                        "-0.0040382, -0.0053902, -0.0090032, -0.018651, -0.044413, -0.11321, -0.29691", \
                        "-0.0040373, -0.0053905, -0.0090036, -0.018651, -0.044413, -0.11321, -0.29691", \
                        "-0.0040375, -0.0053908, -0.0090031, -0.018651, -0.044413, -0.11321, -0.29691");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0024175, 0.0010639, -0.0025488, -0.012196, -0.037958, -0.10675, -0.29045", \
                        "0.0024177, 0.0010644, -0.0025484, -0.012196, -0.037958, -0.10675, -0.29045", \
                        "0.0024177, 0.0010648, -0.0025481, -0.012196, -0.037958, -0.10675, -0.29045", \
                        "0.0024177, 0.0010650, -0.0025481, -0.012196, -0.037958, -0.10675, -0.29045", \
                        "0.0024172, 0.0010655, -0.0025480, -0.012196, -0.037958, -0.10675, -0.29045", \
                        "0.0024177, 0.0010635, -0.0025478, -0.012195, -0.037958, -0.10675, -0.29045", \
                        "0.0024182, 0.0010651, -0.0025483, -0.012196, -0.037958, -0.10675, -0.29045");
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
                    values ("0.020189, 0.025132, 0.039037, 0.077504, 0.18151, 0.45998, 1.2039", \
                        "0.023040, 0.027163, 0.039570, 0.076528, 0.17955, 0.45764, 1.2012", \
                        "0.031507, 0.036138, 0.047006, 0.078378, 0.17709, 0.45302, 1.1959", \
                        "0.044115, 0.050886, 0.066067, 0.097467, 0.18078, 0.44631, 1.1848", \
                        "0.059436, 0.070109, 0.092775, 0.13812, 0.22406, 0.45122, 1.1675", \
                        "0.071490, 0.087239, 0.12342, 0.19351, 0.31763, 0.54238, 1.1689", \
                        "0.077795, 0.096455, 0.14431, 0.25242, 0.44558, 0.76914, 1.3482");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015611, 0.018927, 0.027786, 0.051488, 0.11487, 0.28421, 0.73643", \
                        "0.020064, 0.023202, 0.031721, 0.055054, 0.11820, 0.28744, 0.73964", \
                        "0.029062, 0.033211, 0.042458, 0.064454, 0.12645, 0.29508, 0.74701", \
                        "0.041537, 0.047628, 0.061471, 0.089354, 0.14812, 0.31392, 0.76453", \
                        "0.058413, 0.067502, 0.087702, 0.12919, 0.20571, 0.36309, 0.80733", \
                        "0.080425, 0.093761, 0.12370, 0.18435, 0.29785, 0.49646, 0.91830", \
                        "0.10073, 0.12137, 0.16768, 0.25885, 0.42507, 0.72053, 1.2227");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049943, 0.061901, 0.095083, 0.18723, 0.43498, 1.0969, 2.8646", \
                        "0.058470, 0.069534, 0.10013, 0.18780, 0.43498, 1.0968, 2.8643", \
                        "0.085244, 0.094478, 0.12108, 0.20112, 0.43572, 1.0968, 2.8645", \
                        "0.15591, 0.16315, 0.18482, 0.25277, 0.46499, 1.0973, 2.8644", \
                        "0.31987, 0.32914, 0.35008, 0.40378, 0.58275, 1.1554, 2.8647", \
                        "0.68450, 0.69526, 0.72371, 0.78702, 0.92977, 1.4162, 2.9702", \
                        "1.5299, 1.5383, 1.5635, 1.6398, 1.8131, 2.2011, 3.5366");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018558, 0.023255, 0.036115, 0.070999, 0.16437, 0.41385, 1.0800", \
                        "0.022053, 0.025696, 0.036982, 0.071036, 0.16436, 0.41380, 1.0798", \
                        "0.040944, 0.041036, 0.046821, 0.073981, 0.16440, 0.41387, 1.0801", \
                        "0.10232, 0.10018, 0.096045, 0.10116, 0.17118, 0.41400, 1.0802", \
                        "0.25625, 0.25077, 0.24027, 0.22556, 0.23366, 0.42520, 1.0802", \
                        "0.62340, 0.61666, 0.59939, 0.56353, 0.52044, 0.55719, 1.0951", \
                        "1.4720, 1.4650, 1.4464, 1.3989, 1.2998, 1.1890, 1.3598");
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
                    values ("0.020200, 0.025136, 0.039045, 0.077511, 0.18150, 0.45998, 1.2038", \
                        "0.023047, 0.027176, 0.039578, 0.076532, 0.17961, 0.45762, 1.2014", \
                        "0.031504, 0.036145, 0.047009, 0.078385, 0.17710, 0.45301, 1.1960", \
                        "0.044114, 0.050887, 0.066070, 0.097478, 0.18078, 0.44636, 1.1848", \
                        "0.059452, 0.070103, 0.092774, 0.13814, 0.22408, 0.45126, 1.1672", \
                        "0.071488, 0.087238, 0.12341, 0.19350, 0.31765, 0.54238, 1.1691", \
                        "0.077797, 0.096454, 0.14431, 0.25242, 0.44559, 0.76916, 1.3482");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015616, 0.018928, 0.027785, 0.051486, 0.11487, 0.28422, 0.73647", \
                        "0.020064, 0.023206, 0.031717, 0.055053, 0.11819, 0.28743, 0.73954", \
                        "0.029063, 0.033211, 0.042456, 0.064455, 0.12644, 0.29507, 0.74694", \
                        "0.041536, 0.047626, 0.061474, 0.089355, 0.14812, 0.31393, 0.76447", \
                        "0.058413, 0.067500, 0.087701, 0.12919, 0.20571, 0.36308, 0.80735", \
                        "0.080427, 0.093762, 0.12371, 0.18436, 0.29786, 0.49646, 0.91831", \
                        "0.10073, 0.12137, 0.16767, 0.25885, 0.42508, 0.72053, 1.2227");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049957, 0.061877, 0.095063, 0.18715, 0.43500, 1.0969, 2.8645", \
                        "0.058476, 0.069373, 0.10009, 0.18771, 0.43490, 1.0968, 2.8645", \
                        "0.085238, 0.094455, 0.12116, 0.20111, 0.43575, 1.0968, 2.8644", \
                        "0.15591, 0.16315, 0.18482, 0.25254, 0.46500, 1.0973, 2.8644", \
                        "0.31987, 0.32913, 0.35008, 0.40378, 0.58271, 1.1555, 2.8645", \
                        "0.68450, 0.69526, 0.72371, 0.78702, 0.92973, 1.4161, 2.9702", \
                        "1.5299, 1.5383, 1.5635, 1.6398, 1.8131, 2.2011, 3.5366");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018558, 0.023265, 0.036119, 0.071004, 0.16428, 0.41388, 1.0799", \
                        "0.022049, 0.025699, 0.037013, 0.071039, 0.16437, 0.41379, 1.0800", \
                        "0.040956, 0.041044, 0.046816, 0.073980, 0.16439, 0.41386, 1.0800", \
                        "0.10232, 0.10019, 0.096049, 0.10118, 0.17117, 0.41384, 1.0800", \
                        "0.25626, 0.25077, 0.24027, 0.22560, 0.23366, 0.42514, 1.0802", \
                        "0.62340, 0.61666, 0.59939, 0.56354, 0.52044, 0.55719, 1.0951", \
                        "1.4720, 1.4650, 1.4464, 1.3989, 1.2998, 1.1890, 1.3594");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019572, 0.024463, 0.038237, 0.076347, 0.17946, 0.45556, 1.1931", \
                        "0.022392, 0.026492, 0.038791, 0.075407, 0.17760, 0.45328, 1.1907", \
                        "0.030810, 0.035333, 0.046226, 0.077342, 0.17519, 0.44878, 1.1854", \
                        "0.042981, 0.049967, 0.065093, 0.096509, 0.17907, 0.44233, 1.1745", \
                        "0.057567, 0.068515, 0.091523, 0.13695, 0.22261, 0.44772, 1.1574", \
                        "0.069596, 0.085325, 0.12160, 0.19199, 0.31620, 0.53983, 1.1603", \
                        "0.075931, 0.094549, 0.14233, 0.25048, 0.44392, 0.76655, 1.3421");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015358, 0.018671, 0.027513, 0.051181, 0.11450, 0.28367, 0.73545", \
                        "0.019777, 0.022928, 0.031442, 0.054738, 0.11780, 0.28687, 0.73861", \
                        "0.028732, 0.032875, 0.042139, 0.064146, 0.12605, 0.29450, 0.74600", \
                        "0.041105, 0.047206, 0.061095, 0.089047, 0.14774, 0.31331, 0.76344", \
                        "0.057990, 0.067097, 0.087374, 0.12874, 0.20529, 0.36246, 0.80632", \
                        "0.079764, 0.093215, 0.12314, 0.18357, 0.29728, 0.49561, 0.91711", \
                        "0.099387, 0.12018, 0.16662, 0.25807, 0.42428, 0.71980, 1.2208");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049404, 0.061077, 0.093829, 0.18481, 0.42944, 1.0831, 2.8286", \
                        "0.057703, 0.068495, 0.098894, 0.18556, 0.42946, 1.0830, 2.8287", \
                        "0.084271, 0.093385, 0.11974, 0.19866, 0.43021, 1.0830, 2.8286", \
                        "0.15497, 0.16212, 0.18348, 0.25034, 0.45965, 1.0836, 2.8287", \
                        "0.31886, 0.32796, 0.34876, 0.40121, 0.57768, 1.1421, 2.8288", \
                        "0.68329, 0.69395, 0.72211, 0.78489, 0.92523, 1.4038, 2.9352", \
                        "1.5289, 1.5372, 1.5619, 1.6373, 1.8090, 2.1902, 3.5044");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018736, 0.023368, 0.036163, 0.070996, 0.16429, 0.41341, 1.0789", \
                        "0.022308, 0.025824, 0.037105, 0.071022, 0.16428, 0.41344, 1.0791", \
                        "0.041773, 0.041688, 0.047203, 0.074125, 0.16428, 0.41348, 1.0790", \
                        "0.10335, 0.10129, 0.097056, 0.10165, 0.17116, 0.41362, 1.0789", \
                        "0.25724, 0.25178, 0.24137, 0.22703, 0.23409, 0.42472, 1.0791", \
                        "0.62437, 0.61771, 0.60068, 0.56511, 0.52266, 0.55798, 1.0949", \
                        "1.4730, 1.4660, 1.4478, 1.4009, 1.3028, 1.1929, 1.3611");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0045300, -0.0058810, -0.0094942, -0.019143, -0.044906, -0.11370, -0.29740", \
                        "-0.0045304, -0.0058825, -0.0094957, -0.019143, -0.044907, -0.11370, -0.29740", \
                        "-0.0045303, -0.0058831, -0.0094961, -0.019144, -0.044907, -0.11370, -0.29740", \
                        "-0.0045307, -0.0058836, -0.0094968, -0.019144, -0.044907, -0.11370, -0.29740", \
                        "-0.0045305, -0.0058839, -0.0094968, -0.019145, -0.044907, -0.11370, -0.29740", \
                        "-0.0045306, -0.0058843, -0.0094975, -0.019145, -0.044906, -0.11370, -0.29740", \
                        "-0.0045318, -0.0058846, -0.0094967, -0.019144, -0.044907, -0.11370, -0.29740");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0029107, 0.0015560, -0.0020566, -0.011703, -0.037464, -0.10626, -0.28996", \
                        "0.0029111, 0.0015577, -0.0020554, -0.011703, -0.037464, -0.10626, -0.28996", \
                        "0.0029109, 0.0015584, -0.0020549, -0.011702, -0.037464, -0.10626, -0.28996", \
                        "0.0029117, 0.0015588, -0.0020546, -0.011702, -0.037464, -0.10626, -0.28996", \
                        "0.0029115, 0.0015586, -0.0020546, -0.011702, -0.037464, -0.10626, -0.28996", \
                        "0.0029111, 0.0015577, -0.0020541, -0.011702, -0.037464, -0.10626, -0.28996", \
                        "0.0029119, 0.0015586, -0.0020546, -0.011702, -0.037464, -0.10626, -0.28996");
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
                    values ("0.019551, 0.024449, 0.038227, 0.076347, 0.17946, 0.45556, 1.1930", \
                        "0.022386, 0.026480, 0.038787, 0.075397, 0.17760, 0.45328, 1.1907", \
                        "0.030806, 0.035329, 0.046223, 0.077340, 0.17519, 0.44878, 1.1854", \
                        "0.042979, 0.049916, 0.065084, 0.096503, 0.17907, 0.44233, 1.1745", \
                        "0.057567, 0.068515, 0.091522, 0.13695, 0.22261, 0.44769, 1.1573", \
                        "0.069596, 0.085323, 0.12160, 0.19199, 0.31617, 0.53982, 1.1601", \
                        "0.075931, 0.094549, 0.14233, 0.25048, 0.44392, 0.76655, 1.3420");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015353, 0.018669, 0.027513, 0.051181, 0.11450, 0.28367, 0.73541", \
                        "0.019777, 0.022925, 0.031442, 0.054738, 0.11780, 0.28687, 0.73861", \
                        "0.028732, 0.032875, 0.042139, 0.064146, 0.12605, 0.29450, 0.74600", \
                        "0.041105, 0.047206, 0.061093, 0.089047, 0.14774, 0.31331, 0.76343", \
                        "0.057990, 0.067093, 0.087370, 0.12872, 0.20529, 0.36246, 0.80632", \
                        "0.079758, 0.093207, 0.12314, 0.18357, 0.29728, 0.49561, 0.91711", \
                        "0.099387, 0.12018, 0.16662, 0.25807, 0.42428, 0.71979, 1.2208");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049404, 0.061077, 0.093829, 0.18475, 0.42938, 1.0831, 2.8285", \
                        "0.057703, 0.068495, 0.098894, 0.18556, 0.42938, 1.0830, 2.8286", \
                        "0.084271, 0.093378, 0.11974, 0.19866, 0.43016, 1.0830, 2.8286", \
                        "0.15497, 0.16212, 0.18331, 0.25034, 0.45964, 1.0834, 2.8287", \
                        "0.31886, 0.32796, 0.34876, 0.40119, 0.57758, 1.1421, 2.8288", \
                        "0.68329, 0.69395, 0.72211, 0.78489, 0.92516, 1.4038, 2.9352", \
                        "1.5289, 1.5372, 1.5619, 1.6373, 1.8090, 2.1902, 3.5042");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018735, 0.023366, 0.036163, 0.070996, 0.16424, 0.41341, 1.0789", \
                        "0.022306, 0.025821, 0.037105, 0.070999, 0.16427, 0.41343, 1.0791", \
                        "0.041770, 0.041684, 0.047203, 0.074125, 0.16428, 0.41348, 1.0790", \
                        "0.10335, 0.10128, 0.097052, 0.10164, 0.17116, 0.41361, 1.0789", \
                        "0.25723, 0.25178, 0.24136, 0.22702, 0.23408, 0.42472, 1.0789", \
                        "0.62437, 0.61771, 0.60068, 0.56511, 0.52265, 0.55795, 1.0948", \
                        "1.4730, 1.4660, 1.4478, 1.4009, 1.3028, 1.1929, 1.3611");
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
                    values ("0.019572, 0.024463, 0.038237, 0.076339, 0.17945, 0.45554, 1.1931", \
                        "0.022392, 0.026492, 0.038791, 0.075407, 0.17758, 0.45328, 1.1907", \
                        "0.030810, 0.035333, 0.046226, 0.077342, 0.17518, 0.44878, 1.1851", \
                        "0.042981, 0.049967, 0.065093, 0.096509, 0.17906, 0.44227, 1.1743", \
                        "0.057565, 0.068511, 0.091523, 0.13693, 0.22259, 0.44772, 1.1574", \
                        "0.069596, 0.085325, 0.12159, 0.19198, 0.31620, 0.53983, 1.1603", \
                        "0.075931, 0.094548, 0.14233, 0.25048, 0.44392, 0.76655, 1.3421");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015358, 0.018671, 0.027511, 0.051177, 0.11450, 0.28366, 0.73545", \
                        "0.019777, 0.022928, 0.031442, 0.054733, 0.11780, 0.28687, 0.73859", \
                        "0.028732, 0.032875, 0.042139, 0.064144, 0.12604, 0.29450, 0.74600", \
                        "0.041105, 0.047206, 0.061095, 0.089044, 0.14774, 0.31330, 0.76344", \
                        "0.057990, 0.067097, 0.087374, 0.12874, 0.20529, 0.36245, 0.80629", \
                        "0.079764, 0.093215, 0.12314, 0.18357, 0.29727, 0.49554, 0.91711", \
                        "0.099387, 0.12018, 0.16662, 0.25807, 0.42428, 0.71980, 1.2208");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049304, 0.060979, 0.093778, 0.18481, 0.42944, 1.0830, 2.8286", \
                        "0.057694, 0.068489, 0.098865, 0.18545, 0.42946, 1.0830, 2.8287", \
                        "0.084265, 0.093385, 0.11963, 0.19866, 0.43021, 1.0830, 2.8285", \
                        "0.15497, 0.16211, 0.18348, 0.25024, 0.45965, 1.0836, 2.8283", \
                        "0.31886, 0.32795, 0.34876, 0.40121, 0.57768, 1.1421, 2.8288", \
                        "0.68329, 0.69395, 0.72210, 0.78489, 0.92523, 1.4036, 2.9351", \
                        "1.5289, 1.5372, 1.5619, 1.6373, 1.8090, 2.1902, 3.5044");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018736, 0.023368, 0.036147, 0.070989, 0.16429, 0.41340, 1.0789", \
                        "0.022308, 0.025824, 0.037104, 0.071022, 0.16428, 0.41344, 1.0791", \
                        "0.041773, 0.041688, 0.047203, 0.074069, 0.16423, 0.41347, 1.0790", \
                        "0.10335, 0.10129, 0.097056, 0.10165, 0.17116, 0.41362, 1.0789", \
                        "0.25724, 0.25178, 0.24137, 0.22703, 0.23409, 0.42472, 1.0791", \
                        "0.62437, 0.61771, 0.60068, 0.56511, 0.52266, 0.55798, 1.0949", \
                        "1.4730, 1.4660, 1.4478, 1.4009, 1.3028, 1.1928, 1.3608");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024992, 0.030398, 0.044886, 0.083806, 0.18811, 0.46674, 1.2108", \
                        "0.031128, 0.036322, 0.050523, 0.089250, 0.19341, 0.47202, 1.2160", \
                        "0.047818, 0.052399, 0.065371, 0.10281, 0.20615, 0.48425, 1.2280", \
                        "0.082474, 0.089721, 0.10440, 0.13821, 0.23761, 0.51361, 1.2565", \
                        "0.13668, 0.15057, 0.17954, 0.22828, 0.31928, 0.58564, 1.3237", \
                        "0.22299, 0.24670, 0.29752, 0.38997, 0.52670, 0.77140, 1.4879", \
                        "0.36994, 0.40616, 0.48711, 0.64399, 0.90074, 1.2491, 1.9084");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017849, 0.021275, 0.030294, 0.054152, 0.11764, 0.28701, 0.73927", \
                        "0.023255, 0.026661, 0.035629, 0.059432, 0.12287, 0.29222, 0.74452", \
                        "0.034273, 0.038687, 0.048280, 0.071925, 0.13513, 0.30435, 0.75656", \
                        "0.048373, 0.055579, 0.071249, 0.10102, 0.16406, 0.33265, 0.78444", \
                        "0.063053, 0.074661, 0.099916, 0.14829, 0.23105, 0.39924, 0.84958", \
                        "0.070120, 0.088730, 0.12886, 0.20611, 0.33956, 0.55435, 1.0027", \
                        "0.045173, 0.074293, 0.13794, 0.26077, 0.47348, 0.81909, 1.3614");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046898, 0.059892, 0.094452, 0.18719, 0.43492, 1.0968, 2.8645", \
                        "0.047824, 0.060268, 0.094446, 0.18716, 0.43498, 1.0969, 2.8646", \
                        "0.055235, 0.066238, 0.097367, 0.18734, 0.43497, 1.0966, 2.8643", \
                        "0.076508, 0.087435, 0.11615, 0.19679, 0.43511, 1.0967, 2.8644", \
                        "0.11747, 0.13214, 0.16472, 0.24265, 0.45693, 1.0969, 2.8645", \
                        "0.18270, 0.20561, 0.25523, 0.35252, 0.56236, 1.1399, 2.8646", \
                        "0.28453, 0.32053, 0.39912, 0.55020, 0.81510, 1.3741, 2.9401");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018172, 0.023033, 0.036074, 0.070956, 0.16435, 0.41376, 1.0802", \
                        "0.018968, 0.023443, 0.036049, 0.070999, 0.16438, 0.41372, 1.0798", \
                        "0.025046, 0.028756, 0.039381, 0.071386, 0.16429, 0.41369, 1.0801", \
                        "0.038869, 0.043671, 0.054858, 0.081494, 0.16539, 0.41382, 1.0801", \
                        "0.063536, 0.070455, 0.086349, 0.11878, 0.18943, 0.41540, 1.0801", \
                        "0.10697, 0.11781, 0.14203, 0.18906, 0.27548, 0.46608, 1.0818", \
                        "0.18544, 0.20258, 0.23992, 0.31194, 0.43952, 0.66452, 1.1806");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0026939, -0.0040471, -0.0076600, -0.017308, -0.043070, -0.11186, -0.29556", \
                        "-0.0026940, -0.0040471, -0.0076600, -0.017308, -0.043070, -0.11186, -0.29556", \
                        "-0.0026938, -0.0040471, -0.0076601, -0.017308, -0.043070, -0.11186, -0.29556", \
                        "-0.0026939, -0.0040471, -0.0076601, -0.017308, -0.043070, -0.11186, -0.29556", \
                        "-0.0026907, -0.0040468, -0.0076601, -0.017308, -0.043070, -0.11186, -0.29556", \
                        "-0.0026921, -0.0040462, -0.0076596, -0.017308, -0.043070, -0.11186, -0.29556", \
                        "-0.0026929, -0.0040465, -0.0076598, -0.017307, -0.043070, -0.11186, -0.29556");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0010968, -0.00025613, -0.0038690, -0.013517, -0.039279, -0.10807, -0.29177", \
                        "0.0010967, -0.00025617, -0.0038691, -0.013517, -0.039279, -0.10807, -0.29177", \
                        "0.0010967, -0.00025620, -0.0038691, -0.013517, -0.039279, -0.10807, -0.29177", \
                        "0.0010967, -0.00025624, -0.0038691, -0.013517, -0.039279, -0.10807, -0.29177", \
                        "0.0010955, -0.00025656, -0.0038690, -0.013517, -0.039279, -0.10807, -0.29177", \
                        "0.0010956, -0.00025777, -0.0038701, -0.013516, -0.039279, -0.10807, -0.29177", \
                        "0.0010973, -0.00025608, -0.0038693, -0.013517, -0.039279, -0.10807, -0.29177");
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
                    values ("0.024992, 0.030398, 0.044886, 0.083639, 0.18712, 0.46335, 1.2010", \
                        "0.031128, 0.036322, 0.050523, 0.089023, 0.19240, 0.46866, 1.2063", \
                        "0.047818, 0.052399, 0.065371, 0.10253, 0.20506, 0.48089, 1.2183", \
                        "0.082474, 0.089721, 0.10440, 0.13792, 0.23650, 0.51020, 1.2467", \
                        "0.13668, 0.15057, 0.17950, 0.22797, 0.31815, 0.58216, 1.3142", \
                        "0.22299, 0.24670, 0.29725, 0.38911, 0.52535, 0.76795, 1.4785", \
                        "0.36982, 0.40587, 0.48642, 0.64238, 0.89773, 1.2454, 1.8989");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017849, 0.021275, 0.030294, 0.054152, 0.11764, 0.28701, 0.73927", \
                        "0.023255, 0.026661, 0.035629, 0.059432, 0.12287, 0.29222, 0.74452", \
                        "0.034273, 0.038687, 0.048280, 0.071925, 0.13513, 0.30435, 0.75656", \
                        "0.048373, 0.055579, 0.071249, 0.10102, 0.16406, 0.33265, 0.78444", \
                        "0.063053, 0.074661, 0.099916, 0.14829, 0.23105, 0.39924, 0.84958", \
                        "0.070120, 0.088730, 0.12886, 0.20611, 0.33956, 0.55435, 1.0027", \
                        "0.045173, 0.074293, 0.13794, 0.26077, 0.47348, 0.81909, 1.3614");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046185, 0.058937, 0.093150, 0.18466, 0.42940, 1.0830, 2.8286", \
                        "0.047103, 0.059361, 0.093105, 0.18486, 0.42945, 1.0831, 2.8287", \
                        "0.054528, 0.065375, 0.096135, 0.18496, 0.42949, 1.0830, 2.8285", \
                        "0.076186, 0.086947, 0.11492, 0.19440, 0.42967, 1.0831, 2.8284", \
                        "0.11734, 0.13177, 0.16387, 0.24037, 0.45149, 1.0831, 2.8285", \
                        "0.18222, 0.20492, 0.25408, 0.35043, 0.55696, 1.1264, 2.8287", \
                        "0.28375, 0.31943, 0.39750, 0.54724, 0.80959, 1.3604, 2.9050");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018172, 0.023033, 0.036074, 0.070937, 0.16435, 0.41376, 1.0802", \
                        "0.018929, 0.023399, 0.036049, 0.070999, 0.16438, 0.41372, 1.0798", \
                        "0.024951, 0.028609, 0.039290, 0.071367, 0.16429, 0.41369, 1.0801", \
                        "0.038542, 0.043429, 0.054746, 0.081428, 0.16539, 0.41382, 1.0801", \
                        "0.063175, 0.070298, 0.086020, 0.11855, 0.18943, 0.41540, 1.0801", \
                        "0.10676, 0.11780, 0.14169, 0.18873, 0.27548, 0.46608, 1.0818", \
                        "0.18497, 0.20223, 0.23955, 0.31168, 0.43941, 0.66452, 1.1806");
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
                    values ("0.024760, 0.030206, 0.044781, 0.083806, 0.18811, 0.46674, 1.2108", \
                        "0.030960, 0.036177, 0.050466, 0.089250, 0.19341, 0.47202, 1.2160", \
                        "0.047594, 0.052249, 0.065355, 0.10281, 0.20615, 0.48425, 1.2280", \
                        "0.082061, 0.089485, 0.10431, 0.13821, 0.23761, 0.51361, 1.2565", \
                        "0.13644, 0.15036, 0.17954, 0.22828, 0.31928, 0.58564, 1.3237", \
                        "0.22274, 0.24661, 0.29752, 0.38997, 0.52670, 0.77140, 1.4879", \
                        "0.36994, 0.40616, 0.48711, 0.64399, 0.90074, 1.2491, 1.9084");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017283, 0.020691, 0.029684, 0.053500, 0.11692, 0.28615, 0.73800", \
                        "0.022710, 0.026102, 0.035044, 0.058800, 0.12217, 0.29134, 0.74317", \
                        "0.033665, 0.038081, 0.047695, 0.071317, 0.13444, 0.30350, 0.75526", \
                        "0.047614, 0.054853, 0.070571, 0.10038, 0.16338, 0.33177, 0.78319", \
                        "0.062348, 0.073870, 0.099131, 0.14751, 0.23035, 0.39845, 0.84831", \
                        "0.069352, 0.087778, 0.12806, 0.20525, 0.33866, 0.55348, 1.0015", \
                        "0.044337, 0.073465, 0.13709, 0.25988, 0.47248, 0.81796, 1.3601");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046898, 0.059892, 0.094452, 0.18719, 0.43492, 1.0968, 2.8645", \
                        "0.047824, 0.060268, 0.094446, 0.18716, 0.43498, 1.0969, 2.8646", \
                        "0.055235, 0.066238, 0.097367, 0.18734, 0.43497, 1.0966, 2.8643", \
                        "0.076508, 0.087435, 0.11615, 0.19679, 0.43511, 1.0967, 2.8644", \
                        "0.11747, 0.13214, 0.16472, 0.24265, 0.45693, 1.0969, 2.8645", \
                        "0.18270, 0.20561, 0.25523, 0.35252, 0.56236, 1.1399, 2.8646", \
                        "0.28453, 0.32053, 0.39912, 0.55020, 0.81510, 1.3741, 2.9401");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018097, 0.023014, 0.036049, 0.070956, 0.16423, 0.41347, 1.0788", \
                        "0.018968, 0.023443, 0.036043, 0.070951, 0.16424, 0.41338, 1.0789", \
                        "0.025046, 0.028756, 0.039381, 0.071386, 0.16425, 0.41350, 1.0789", \
                        "0.038869, 0.043671, 0.054858, 0.081494, 0.16529, 0.41340, 1.0788", \
                        "0.063536, 0.070455, 0.086349, 0.11878, 0.18936, 0.41491, 1.0789", \
                        "0.10697, 0.11781, 0.14203, 0.18906, 0.27547, 0.46598, 1.0807", \
                        "0.18544, 0.20258, 0.23992, 0.31194, 0.43952, 0.66440, 1.1796");
                }
            }
        }
    }
}
