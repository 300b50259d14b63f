/* gatelabs standard cells at ss_027C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_027C_1v60_vddl1v40") {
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
    operating_conditions ("ss_027C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
        cell_leakage_power : 0.013574;
        leakage_power () {
            value : 0.013772;
            when : "!A";
        }
        leakage_power () {
            value : 0.013377;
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
            capacitance : 0.0044582;
            rise_capacitance : 0.0044584;
            fall_capacitance : 0.0044581;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.068563;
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
                    values ("0.095833, 0.11068, 0.14730, 0.23920, 0.48089, 1.1236, 2.8394", \
                        "0.10237, 0.11721, 0.15387, 0.24583, 0.48758, 1.1303, 2.8460", \
                        "0.11739, 0.13213, 0.16879, 0.26099, 0.50301, 1.1458, 2.8616", \
                        "0.15282, 0.16744, 0.20399, 0.29637, 0.53887, 1.1821, 2.8979", \
                        "0.22688, 0.24158, 0.27801, 0.37029, 0.61303, 1.2567, 2.9728", \
                        "0.37187, 0.38710, 0.42411, 0.51664, 0.75945, 1.4034, 3.1200", \
                        "0.66937, 0.68575, 0.72375, 0.81612, 1.0591, 1.7034, 3.4204");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.47153, 0.48304, 0.50698, 0.55383, 0.64758, 0.86069, 1.4116", \
                        "0.47291, 0.48437, 0.50836, 0.55524, 0.64894, 0.86213, 1.4130", \
                        "0.48357, 0.49494, 0.51888, 0.56572, 0.65942, 0.87260, 1.4235", \
                        "0.51918, 0.53047, 0.55445, 0.60122, 0.69491, 0.90808, 1.4590", \
                        "0.61186, 0.62321, 0.64715, 0.69386, 0.78750, 1.0006, 1.5515", \
                        "0.83081, 0.84214, 0.86607, 0.91280, 1.0064, 1.2194, 1.7703", \
                        "1.2701, 1.2815, 1.3054, 1.3522, 1.4458, 1.6588, 2.2095");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052435, 0.069484, 0.11496, 0.23787, 0.56914, 1.4553, 3.8231", \
                        "0.052383, 0.069568, 0.11486, 0.23786, 0.56911, 1.4553, 3.8232", \
                        "0.052258, 0.069524, 0.11494, 0.23786, 0.56915, 1.4552, 3.8233", \
                        "0.052335, 0.069550, 0.11483, 0.23785, 0.56905, 1.4553, 3.8233", \
                        "0.054014, 0.070744, 0.11537, 0.23784, 0.56908, 1.4553, 3.8233", \
                        "0.058803, 0.074469, 0.11790, 0.23901, 0.56940, 1.4553, 3.8233", \
                        "0.068685, 0.082285, 0.12183, 0.23996, 0.57034, 1.4559, 3.8232");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050703, 0.057480, 0.073493, 0.11116, 0.20551, 0.46627, 1.1943", \
                        "0.050852, 0.057557, 0.073653, 0.11110, 0.20551, 0.46617, 1.1943", \
                        "0.050845, 0.057624, 0.073589, 0.11113, 0.20553, 0.46628, 1.1939", \
                        "0.050789, 0.057529, 0.073559, 0.11119, 0.20555, 0.46627, 1.1941", \
                        "0.050876, 0.057657, 0.073694, 0.11121, 0.20549, 0.46627, 1.1943", \
                        "0.050764, 0.057437, 0.073638, 0.11120, 0.20555, 0.46627, 1.1942", \
                        "0.050966, 0.057568, 0.073601, 0.11117, 0.20557, 0.46624, 1.1941");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017944, 0.019087, 0.022058, 0.029761, 0.050162, 0.10453, 0.24948", \
                        "0.017879, 0.019022, 0.021995, 0.029707, 0.050112, 0.10448, 0.24942", \
                        "0.017861, 0.018992, 0.021963, 0.029697, 0.050125, 0.10450, 0.24945", \
                        "0.018123, 0.019246, 0.022208, 0.029961, 0.050432, 0.10484, 0.24981", \
                        "0.019450, 0.020562, 0.023508, 0.031250, 0.051751, 0.10621, 0.25120", \
                        "0.022880, 0.023976, 0.026895, 0.034618, 0.055116, 0.10962, 0.25467", \
                        "0.030859, 0.031937, 0.034825, 0.042517, 0.062987, 0.11750, 0.26266");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029565, 0.028564, 0.025845, 0.018422, -0.0017709, -0.056086, -0.20123", \
                        "0.028965, 0.027963, 0.025243, 0.017820, -0.0023770, -0.056688, -0.20183", \
                        "0.028276, 0.027270, 0.024547, 0.017118, -0.0030871, -0.057395, -0.20254", \
                        "0.027694, 0.026689, 0.023963, 0.016529, -0.0036802, -0.057988, -0.20313", \
                        "0.027278, 0.026272, 0.023543, 0.016108, -0.0041093, -0.058418, -0.20355", \
                        "0.027312, 0.026317, 0.023587, 0.016136, -0.0040876, -0.058386, -0.20353", \
                        "0.028312, 0.027303, 0.024576, 0.017124, -0.0030955, -0.057397, -0.20253");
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
                    values ("0.095833, 0.11068, 0.14730, 0.23920, 0.48089, 1.1236, 2.8394", \
                        "0.10237, 0.11721, 0.15387, 0.24583, 0.48758, 1.1303, 2.8460", \
                        "0.11739, 0.13213, 0.16879, 0.26099, 0.50301, 1.1458, 2.8616", \
                        "0.15282, 0.16744, 0.20399, 0.29637, 0.53887, 1.1821, 2.8979", \
                        "0.22688, 0.24158, 0.27801, 0.37029, 0.61303, 1.2567, 2.9728", \
                        "0.37187, 0.38710, 0.42411, 0.51664, 0.75945, 1.4034, 3.1200", \
                        "0.66937, 0.68575, 0.72375, 0.81612, 1.0591, 1.7034, 3.4204");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.47153, 0.48304, 0.50698, 0.55383, 0.64758, 0.86069, 1.4116", \
                        "0.47291, 0.48437, 0.50836, 0.55524, 0.64894, 0.86213, 1.4130", \
                        "0.48357, 0.49494, 0.51888, 0.56572, 0.65942, 0.87260, 1.4235", \
                        "0.51918, 0.53047, 0.55445, 0.60122, 0.69491, 0.90808, 1.4590", \
                        "0.61186, 0.62321, 0.64715, 0.69386, 0.78750, 1.0006, 1.5515", \
                        "0.83081, 0.84214, 0.86607, 0.91280, 1.0064, 1.2194, 1.7703", \
                        "1.2701, 1.2815, 1.3054, 1.3522, 1.4458, 1.6588, 2.2095");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052435, 0.069484, 0.11496, 0.23787, 0.56914, 1.4553, 3.8231", \
                        "0.052383, 0.069568, 0.11486, 0.23786, 0.56911, 1.4553, 3.8232", \
                        "0.052258, 0.069524, 0.11494, 0.23786, 0.56915, 1.4552, 3.8233", \
                        "0.052335, 0.069550, 0.11483, 0.23785, 0.56905, 1.4553, 3.8233", \
                        "0.054014, 0.070744, 0.11537, 0.23784, 0.56908, 1.4553, 3.8233", \
                        "0.058803, 0.074469, 0.11790, 0.23901, 0.56940, 1.4553, 3.8233", \
                        "0.068685, 0.082285, 0.12183, 0.23996, 0.57034, 1.4559, 3.8232");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050703, 0.057480, 0.073493, 0.11116, 0.20551, 0.46627, 1.1943", \
                        "0.050852, 0.057557, 0.073653, 0.11110, 0.20551, 0.46617, 1.1943", \
                        "0.050845, 0.057624, 0.073589, 0.11113, 0.20553, 0.46628, 1.1939", \
                        "0.050789, 0.057529, 0.073559, 0.11119, 0.20555, 0.46627, 1.1941", \
                        "0.050876, 0.057657, 0.073694, 0.11121, 0.20549, 0.46627, 1.1943", \
                        "0.050764, 0.057437, 0.073638, 0.11120, 0.20555, 0.46627, 1.1942", \
                        "0.050966, 0.057568, 0.073601, 0.11117, 0.20557, 0.46624, 1.1941");
                }
            }
        }
    }
}
