/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_n40C_1v60") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.014181;
        leakage_power () {
            value : 0.014217;
            when : "!A";
        }
        leakage_power () {
            value : 0.014145;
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
            capacitance : 0.0044514;
            rise_capacitance : 0.0044489;
            fall_capacitance : 0.0044539;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.063422;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078263, 0.094343, 0.13464, 0.23738, 0.50820, 1.2292, 3.1542", \
                        "0.084097, 0.10010, 0.14040, 0.24331, 0.51429, 1.2354, 3.1604", \
                        "0.097715, 0.11355, 0.15384, 0.25702, 0.52842, 1.2497, 3.1748", \
                        "0.12669, 0.14242, 0.18249, 0.28576, 0.55751, 1.2792, 3.2044", \
                        "0.17930, 0.19520, 0.23548, 0.33865, 0.61061, 1.3327, 3.2583", \
                        "0.27769, 0.29403, 0.33465, 0.43807, 0.71027, 1.4326, 3.3586", \
                        "0.47910, 0.49629, 0.53764, 0.64086, 0.91299, 1.6359, 3.5622");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.43762, 0.44875, 0.47146, 0.51422, 0.59615, 0.77555, 1.2331", \
                        "0.43700, 0.44814, 0.47090, 0.51360, 0.59549, 0.77496, 1.2325", \
                        "0.44781, 0.45890, 0.48161, 0.52425, 0.60616, 0.78561, 1.2431", \
                        "0.48469, 0.49577, 0.51846, 0.56113, 0.64296, 0.82243, 1.2799", \
                        "0.57840, 0.58950, 0.61216, 0.65478, 0.73658, 0.91611, 1.3737", \
                        "0.78988, 0.80100, 0.82362, 0.86621, 0.94797, 1.1274, 1.5849", \
                        "1.2050, 1.2162, 1.2389, 1.2817, 1.3637, 1.5431, 2.0004");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048853, 0.068239, 0.11907, 0.25558, 0.62208, 1.6023, 4.2210", \
                        "0.048889, 0.068310, 0.11911, 0.25553, 0.62205, 1.6023, 4.2211", \
                        "0.048950, 0.068312, 0.11912, 0.25546, 0.62200, 1.6023, 4.2210", \
                        "0.048930, 0.068204, 0.11902, 0.25551, 0.62207, 1.6023, 4.2211", \
                        "0.050574, 0.069667, 0.11992, 0.25572, 0.62201, 1.6023, 4.2211", \
                        "0.053742, 0.072288, 0.12167, 0.25686, 0.62265, 1.6023, 4.2210", \
                        "0.061438, 0.078115, 0.12474, 0.25787, 0.62349, 1.6030, 4.2212");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044075, 0.050496, 0.064692, 0.096146, 0.17155, 0.37830, 0.96351", \
                        "0.044127, 0.050471, 0.064804, 0.096144, 0.17150, 0.37830, 0.96348", \
                        "0.043951, 0.050572, 0.064810, 0.096185, 0.17154, 0.37831, 0.96356", \
                        "0.044150, 0.050600, 0.064783, 0.096199, 0.17157, 0.37831, 0.96358", \
                        "0.044111, 0.050468, 0.064833, 0.096186, 0.17159, 0.37831, 0.96352", \
                        "0.043966, 0.050300, 0.064819, 0.096216, 0.17156, 0.37832, 0.96360", \
                        "0.044384, 0.050699, 0.065111, 0.096564, 0.17177, 0.37835, 0.96349");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019410, 0.020552, 0.023515, 0.031223, 0.051620, 0.10599, 0.25094", \
                        "0.019357, 0.020491, 0.023452, 0.031171, 0.051583, 0.10596, 0.25091", \
                        "0.019236, 0.020361, 0.023329, 0.031065, 0.051505, 0.10590, 0.25086", \
                        "0.019292, 0.020407, 0.023370, 0.031113, 0.051592, 0.10601, 0.25099", \
                        "0.020226, 0.021332, 0.024266, 0.032000, 0.052496, 0.10696, 0.25196", \
                        "0.023017, 0.024108, 0.027029, 0.034746, 0.055237, 0.10973, 0.25480", \
                        "0.030294, 0.031360, 0.034245, 0.041927, 0.062387, 0.11689, 0.26207");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033497, 0.032489, 0.029777, 0.022341, 0.0021223, -0.052217, -0.19736", \
                        "0.032514, 0.031522, 0.028807, 0.021362, 0.0011253, -0.053196, -0.19832", \
                        "0.031687, 0.030683, 0.027952, 0.020510, 0.00027478, -0.054067, -0.19913", \
                        "0.031108, 0.030108, 0.027381, 0.019926, -0.00031114, -0.054644, -0.19976", \
                        "0.030686, 0.029679, 0.026958, 0.019488, -0.00076314, -0.055070, -0.20026", \
                        "0.030866, 0.029858, 0.027121, 0.019654, -0.00059674, -0.054912, -0.20007", \
                        "0.031652, 0.030646, 0.027908, 0.020442, 0.00019238, -0.054127, -0.19927");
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
                    values ("0.078263, 0.094343, 0.13464, 0.23738, 0.50820, 1.2292, 3.1542", \
                        "0.084097, 0.10010, 0.14040, 0.24331, 0.51429, 1.2354, 3.1604", \
                        "0.097715, 0.11355, 0.15384, 0.25702, 0.52842, 1.2497, 3.1748", \
                        "0.12669, 0.14242, 0.18249, 0.28576, 0.55751, 1.2792, 3.2044", \
                        "0.17930, 0.19520, 0.23548, 0.33865, 0.61061, 1.3327, 3.2583", \
                        "0.27769, 0.29403, 0.33465, 0.43807, 0.71027, 1.4326, 3.3586", \
                        "0.47910, 0.49629, 0.53764, 0.64086, 0.91299, 1.6359, 3.5622");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.43762, 0.44875, 0.47146, 0.51422, 0.59615, 0.77555, 1.2331", \
                        "0.43700, 0.44814, 0.47090, 0.51360, 0.59549, 0.77496, 1.2325", \
                        "0.44781, 0.45890, 0.48161, 0.52425, 0.60616, 0.78561, 1.2431", \
                        "0.48469, 0.49577, 0.51846, 0.56113, 0.64296, 0.82243, 1.2799", \
                        "0.57840, 0.58950, 0.61216, 0.65478, 0.73658, 0.91611, 1.3737", \
                        "0.78988, 0.80100, 0.82362, 0.86621, 0.94797, 1.1274, 1.5849", \
                        "1.2050, 1.2162, 1.2389, 1.2817, 1.3637, 1.5431, 2.0004");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048853, 0.068239, 0.11907, 0.25558, 0.62208, 1.6023, 4.2210", \
                        "0.048889, 0.068310, 0.11911, 0.25553, 0.62205, 1.6023, 4.2211", \
                        "0.048950, 0.068312, 0.11912, 0.25546, 0.62200, 1.6023, 4.2210", \
                        "0.048930, 0.068204, 0.11902, 0.25551, 0.62207, 1.6023, 4.2211", \
                        "0.050574, 0.069667, 0.11992, 0.25572, 0.62201, 1.6023, 4.2211", \
                        "0.053742, 0.072288, 0.12167, 0.25686, 0.62265, 1.6023, 4.2210", \
                        "0.061438, 0.078115, 0.12474, 0.25787, 0.62349, 1.6030, 4.2212");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044075, 0.050496, 0.064692, 0.096146, 0.17155, 0.37830, 0.96351", \
                        "0.044127, 0.050471, 0.064804, 0.096144, 0.17150, 0.37830, 0.96348", \
                        "0.043951, 0.050572, 0.064810, 0.096185, 0.17154, 0.37831, 0.96356", \
                        "0.044150, 0.050600, 0.064783, 0.096199, 0.17157, 0.37831, 0.96358", \
                        "0.044111, 0.050468, 0.064833, 0.096186, 0.17159, 0.37831, 0.96352", \
                        "0.043966, 0.050300, 0.064819, 0.096216, 0.17156, 0.37832, 0.96360", \
                        "0.044384, 0.050699, 0.065111, 0.096564, 0.17177, 0.37835, 0.96349");
                }
            }
        }
    }
}
