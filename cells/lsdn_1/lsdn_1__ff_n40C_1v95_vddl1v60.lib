/* gatelabs standard cells at ff_n40C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_n40C_1v95_vddl1v60") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v60";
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
        cell_leakage_power : 0.0076389;
        leakage_power () {
            value : 0.0058294;
            when : "!A";
        }
        leakage_power () {
            value : 0.0094485;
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
            capacitance : 0.0020193;
            rise_capacitance : 0.0020167;
            fall_capacitance : 0.0020219;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11345;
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
                    values ("0.047502, 0.055890, 0.077161, 0.13230, 0.27784, 0.66613, 1.7031", \
                        "0.051543, 0.059852, 0.081219, 0.13643, 0.28206, 0.67037, 1.7073", \
                        "0.060329, 0.068594, 0.089866, 0.14526, 0.29113, 0.67955, 1.7165", \
                        "0.071304, 0.079683, 0.10115, 0.15671, 0.30278, 0.69134, 1.7283", \
                        "0.079700, 0.088242, 0.10960, 0.16520, 0.31192, 0.70064, 1.7377", \
                        "0.070565, 0.080009, 0.10184, 0.15718, 0.30374, 0.69314, 1.7304", \
                        "-0.0028211, 0.0096614, 0.035034, 0.090855, 0.23678, 0.62592, 1.6638");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072697, 0.078344, 0.090776, 0.11871, 0.18831, 0.37267, 0.86496", \
                        "0.078859, 0.084492, 0.096924, 0.12485, 0.19443, 0.37878, 0.87116", \
                        "0.094922, 0.10053, 0.11295, 0.14089, 0.21049, 0.39494, 0.88727", \
                        "0.13377, 0.13936, 0.15179, 0.17982, 0.24952, 0.43399, 0.92636", \
                        "0.22040, 0.22649, 0.23964, 0.26820, 0.33801, 0.52249, 1.0148", \
                        "0.38701, 0.39478, 0.41058, 0.44206, 0.51351, 0.69825, 1.1904", \
                        "0.70795, 0.71864, 0.73994, 0.77885, 0.85454, 1.0399, 1.5325");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023539, 0.034237, 0.063207, 0.14097, 0.34875, 0.90344, 2.3847", \
                        "0.023574, 0.034215, 0.063184, 0.14098, 0.34873, 0.90335, 2.3846", \
                        "0.023725, 0.034304, 0.063224, 0.14095, 0.34885, 0.90343, 2.3846", \
                        "0.024757, 0.035325, 0.063877, 0.14119, 0.34892, 0.90356, 2.3847", \
                        "0.026906, 0.036587, 0.064569, 0.14208, 0.34943, 0.90356, 2.3847", \
                        "0.033062, 0.041430, 0.066825, 0.14238, 0.35020, 0.90421, 2.3846", \
                        "0.047708, 0.055547, 0.076556, 0.14523, 0.35025, 0.90516, 2.3854");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016689, 0.021458, 0.033570, 0.065849, 0.15558, 0.40009, 1.0542", \
                        "0.016698, 0.021457, 0.033571, 0.065840, 0.15558, 0.40009, 1.0542", \
                        "0.016727, 0.021464, 0.033612, 0.065856, 0.15557, 0.40009, 1.0543", \
                        "0.016851, 0.021622, 0.033690, 0.065887, 0.15559, 0.40007, 1.0543", \
                        "0.019639, 0.024185, 0.035682, 0.066798, 0.15570, 0.40014, 1.0543", \
                        "0.027647, 0.032464, 0.043655, 0.072947, 0.15868, 0.40069, 1.0543", \
                        "0.042435, 0.048262, 0.061028, 0.088649, 0.16632, 0.40347, 1.0554");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0047477, 0.0059099, 0.0088756, 0.016567, 0.036938, 0.091292, 0.23643", \
                        "0.0046217, 0.0057723, 0.0087411, 0.016456, 0.036839, 0.091199, 0.23634", \
                        "0.0044011, 0.0055404, 0.0085079, 0.016266, 0.036680, 0.091041, 0.23619", \
                        "0.0041593, 0.0052796, 0.0082373, 0.015985, 0.036449, 0.090839, 0.23599", \
                        "0.0039324, 0.0050581, 0.0079955, 0.015746, 0.036203, 0.090646, 0.23583", \
                        "0.0037999, 0.0049072, 0.0078333, 0.015561, 0.036035, 0.090508, 0.23571", \
                        "0.0037534, 0.0048493, 0.0077568, 0.015466, 0.035942, 0.090415, 0.23565");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0097561, 0.0087981, 0.0060783, -0.0014576, -0.021784, -0.076133, -0.22128", \
                        "0.0095522, 0.0085869, 0.0058671, -0.0016702, -0.021992, -0.076341, -0.22149", \
                        "0.0093654, 0.0083909, 0.0056691, -0.0018553, -0.022180, -0.076517, -0.22166", \
                        "0.0091871, 0.0082018, 0.0054613, -0.0020242, -0.022315, -0.076640, -0.22178", \
                        "0.0090104, 0.0080084, 0.0052865, -0.0021859, -0.022429, -0.076736, -0.22186", \
                        "0.0088992, 0.0078890, 0.0051467, -0.0023215, -0.022526, -0.076790, -0.22190", \
                        "0.0088885, 0.0078648, 0.0050976, -0.0023826, -0.022569, -0.076793, -0.22187");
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
                    values ("0.047502, 0.055890, 0.077161, 0.13230, 0.27784, 0.66613, 1.7031", \
                        "0.051543, 0.059852, 0.081219, 0.13643, 0.28206, 0.67037, 1.7073", \
                        "0.060329, 0.068594, 0.089866, 0.14526, 0.29113, 0.67955, 1.7165", \
                        "0.071304, 0.079683, 0.10115, 0.15671, 0.30278, 0.69134, 1.7283", \
                        "0.079700, 0.088242, 0.10960, 0.16520, 0.31192, 0.70064, 1.7377", \
                        "0.070565, 0.080009, 0.10184, 0.15718, 0.30374, 0.69314, 1.7304", \
                        "-0.0028211, 0.0096614, 0.035034, 0.090855, 0.23678, 0.62592, 1.6638");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072697, 0.078344, 0.090776, 0.11871, 0.18831, 0.37267, 0.86496", \
                        "0.078859, 0.084492, 0.096924, 0.12485, 0.19443, 0.37878, 0.87116", \
                        "0.094922, 0.10053, 0.11295, 0.14089, 0.21049, 0.39494, 0.88727", \
                        "0.13377, 0.13936, 0.15179, 0.17982, 0.24952, 0.43399, 0.92636", \
                        "0.22040, 0.22649, 0.23964, 0.26820, 0.33801, 0.52249, 1.0148", \
                        "0.38701, 0.39478, 0.41058, 0.44206, 0.51351, 0.69825, 1.1904", \
                        "0.70795, 0.71864, 0.73994, 0.77885, 0.85454, 1.0399, 1.5325");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023539, 0.034237, 0.063207, 0.14097, 0.34875, 0.90344, 2.3847", \
                        "0.023574, 0.034215, 0.063184, 0.14098, 0.34873, 0.90335, 2.3846", \
                        "0.023725, 0.034304, 0.063224, 0.14095, 0.34885, 0.90343, 2.3846", \
                        "0.024757, 0.035325, 0.063877, 0.14119, 0.34892, 0.90356, 2.3847", \
                        "0.026906, 0.036587, 0.064569, 0.14208, 0.34943, 0.90356, 2.3847", \
                        "0.033062, 0.041430, 0.066825, 0.14238, 0.35020, 0.90421, 2.3846", \
                        "0.047708, 0.055547, 0.076556, 0.14523, 0.35025, 0.90516, 2.3854");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016689, 0.021458, 0.033570, 0.065849, 0.15558, 0.40009, 1.0542", \
                        "0.016698, 0.021457, 0.033571, 0.065840, 0.15558, 0.40009, 1.0542", \
                        "0.016727, 0.021464, 0.033612, 0.065856, 0.15557, 0.40009, 1.0543", \
                        "0.016851, 0.021622, 0.033690, 0.065887, 0.15559, 0.40007, 1.0543", \
                        "0.019639, 0.024185, 0.035682, 0.066798, 0.15570, 0.40014, 1.0543", \
                        "0.027647, 0.032464, 0.043655, 0.072947, 0.15868, 0.40069, 1.0543", \
                        "0.042435, 0.048262, 0.061028, 0.088649, 0.16632, 0.40347, 1.0554");
                }
            }
        }
    }
}
