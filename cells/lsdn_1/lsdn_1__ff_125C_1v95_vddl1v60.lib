/* gatelabs standard cells at ff_125C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_125C_1v95_vddl1v60") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v60";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.58636;
        leakage_power () {
            value : 1.0421;
            when : "!A";
        }
        leakage_power () {
            value : 0.13064;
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
            capacitance : 0.0021100;
            rise_capacitance : 0.0021102;
            fall_capacitance : 0.0021098;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12216;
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
                    values ("0.050670, 0.058577, 0.078212, 0.12864, 0.26186, 0.61723, 1.5659", \
                        "0.054086, 0.061951, 0.081619, 0.13214, 0.26542, 0.62074, 1.5695", \
                        "0.061046, 0.068827, 0.088495, 0.13913, 0.27263, 0.62801, 1.5768", \
                        "0.067995, 0.075966, 0.095846, 0.14669, 0.28036, 0.63592, 1.5846", \
                        "0.067570, 0.076023, 0.096213, 0.14717, 0.28125, 0.63688, 1.5858", \
                        "0.041621, 0.051620, 0.073516, 0.12492, 0.25894, 0.61513, 1.5640", \
                        "-0.055513, -0.042425, -0.015064, 0.040401, 0.17576, 0.53214, 1.4816");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068846, 0.074951, 0.088973, 0.12178, 0.20550, 0.42817, 1.0226", \
                        "0.073716, 0.079818, 0.093832, 0.12666, 0.21040, 0.43301, 1.0274", \
                        "0.086438, 0.092506, 0.10652, 0.13942, 0.22321, 0.44597, 1.0404", \
                        "0.11686, 0.12296, 0.13704, 0.17005, 0.25400, 0.47676, 1.0712", \
                        "0.17182, 0.17883, 0.19439, 0.22902, 0.31346, 0.53612, 1.1306", \
                        "0.26805, 0.27646, 0.29441, 0.33168, 0.41771, 0.64142, 1.2356", \
                        "0.45217, 0.46265, 0.48484, 0.52799, 0.61801, 0.84214, 1.4375");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026219, 0.035723, 0.061757, 0.13224, 0.32080, 0.82443, 2.1692", \
                        "0.026241, 0.035737, 0.061734, 0.13220, 0.32076, 0.82451, 2.1693", \
                        "0.026605, 0.036003, 0.061825, 0.13216, 0.32072, 0.82456, 2.1694", \
                        "0.028525, 0.037513, 0.062869, 0.13241, 0.32100, 0.82430, 2.1693", \
                        "0.032588, 0.040767, 0.064558, 0.13350, 0.32142, 0.82453, 2.1694", \
                        "0.041337, 0.049109, 0.070258, 0.13524, 0.32202, 0.82518, 2.1696", \
                        "0.056378, 0.065874, 0.086459, 0.14505, 0.32571, 0.82689, 2.1704");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020839, 0.026570, 0.041586, 0.082364, 0.19534, 0.50102, 1.3173", \
                        "0.020865, 0.026555, 0.041584, 0.082342, 0.19540, 0.50087, 1.3176", \
                        "0.020875, 0.026628, 0.041608, 0.082362, 0.19538, 0.50099, 1.3176", \
                        "0.021640, 0.027194, 0.041958, 0.082484, 0.19539, 0.50107, 1.3171", \
                        "0.026716, 0.032281, 0.046616, 0.085685, 0.19616, 0.50092, 1.3178", \
                        "0.034581, 0.040446, 0.054489, 0.091563, 0.19971, 0.50248, 1.3176", \
                        "0.046976, 0.053824, 0.069016, 0.10478, 0.20643, 0.50472, 1.3192");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0048864, 0.0060446, 0.0090087, 0.016699, 0.037068, 0.091436, 0.23658", \
                        "0.0047299, 0.0058812, 0.0088477, 0.016553, 0.036933, 0.091303, 0.23645", \
                        "0.0045129, 0.0056456, 0.0086128, 0.016346, 0.036751, 0.091135, 0.23629", \
                        "0.0044105, 0.0055211, 0.0084602, 0.016202, 0.036637, 0.091043, 0.23621", \
                        "0.0046841, 0.0057701, 0.0086787, 0.016407, 0.036849, 0.091292, 0.23646", \
                        "0.0060165, 0.0070635, 0.0099086, 0.017565, 0.038004, 0.092446, 0.23764", \
                        "0.010052, 0.011041, 0.013770, 0.021245, 0.041523, 0.095916, 0.24113");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098816, 0.0088878, 0.0061356, -0.0014135, -0.021740, -0.076084, -0.22122", \
                        "0.0097229, 0.0087271, 0.0059757, -0.0015669, -0.021888, -0.076229, -0.22137", \
                        "0.0095779, 0.0085754, 0.0058263, -0.0016997, -0.022005, -0.076339, -0.22147", \
                        "0.0095721, 0.0085527, 0.0057994, -0.0017023, -0.021975, -0.076291, -0.22142", \
                        "0.0099933, 0.0089536, 0.0061738, -0.0013334, -0.021584, -0.075875, -0.22099", \
                        "0.011458, 0.010376, 0.0075457, 0.0000014571, -0.020257, -0.074545, -0.21964", \
                        "0.015468, 0.014334, 0.011417, 0.0037918, -0.016512, -0.070824, -0.21594");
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
                    values ("0.050670, 0.058577, 0.078212, 0.12864, 0.26186, 0.61723, 1.5659", \
                        "0.054086, 0.061951, 0.081619, 0.13214, 0.26542, 0.62074, 1.5695", \
                        "0.061046, 0.068827, 0.088495, 0.13913, 0.27263, 0.62801, 1.5768", \
                        "0.067995, 0.075966, 0.095846, 0.14669, 0.28036, 0.63592, 1.5846", \
                        "0.067570, 0.076023, 0.096213, 0.14717, 0.28125, 0.63688, 1.5858", \
                        "0.041621, 0.051620, 0.073516, 0.12492, 0.25894, 0.61513, 1.5640", \
                        "-0.055513, -0.042425, -0.015064, 0.040401, 0.17576, 0.53214, 1.4816");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068846, 0.074951, 0.088973, 0.12178, 0.20550, 0.42817, 1.0226", \
                        "0.073716, 0.079818, 0.093832, 0.12666, 0.21040, 0.43301, 1.0274", \
                        "0.086438, 0.092506, 0.10652, 0.13942, 0.22321, 0.44597, 1.0404", \
                        "0.11686, 0.12296, 0.13704, 0.17005, 0.25400, 0.47676, 1.0712", \
                        "0.17182, 0.17883, 0.19439, 0.22902, 0.31346, 0.53612, 1.1306", \
                        "0.26805, 0.27646, 0.29441, 0.33168, 0.41771, 0.64142, 1.2356", \
                        "0.45217, 0.46265, 0.48484, 0.52799, 0.61801, 0.84214, 1.4375");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026219, 0.035723, 0.061757, 0.13224, 0.32080, 0.82443, 2.1692", \
                        "0.026241, 0.035737, 0.061734, 0.13220, 0.32076, 0.82451, 2.1693", \
                        "0.026605, 0.036003, 0.061825, 0.13216, 0.32072, 0.82456, 2.1694", \
                        "0.028525, 0.037513, 0.062869, 0.13241, 0.32100, 0.82430, 2.1693", \
                        "0.032588, 0.040767, 0.064558, 0.13350, 0.32142, 0.82453, 2.1694", \
                        "0.041337, 0.049109, 0.070258, 0.13524, 0.32202, 0.82518, 2.1696", \
                        "0.056378, 0.065874, 0.086459, 0.14505, 0.32571, 0.82689, 2.1704");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020839, 0.026570, 0.041586, 0.082364, 0.19534, 0.50102, 1.3173", \
                        "0.020865, 0.026555, 0.041584, 0.082342, 0.19540, 0.50087, 1.3176", \
                        "0.020875, 0.026628, 0.041608, 0.082362, 0.19538, 0.50099, 1.3176", \
                        "0.021640, 0.027194, 0.041958, 0.082484, 0.19539, 0.50107, 1.3171", \
                        "0.026716, 0.032281, 0.046616, 0.085685, 0.19616, 0.50092, 1.3178", \
                        "0.034581, 0.040446, 0.054489, 0.091563, 0.19971, 0.50248, 1.3176", \
                        "0.046976, 0.053824, 0.069016, 0.10478, 0.20643, 0.50472, 1.3192");
                }
            }
        }
    }
}
