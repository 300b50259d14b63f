/* gatelabs standard cells at ss_027C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_027C_1v60_vddl1v20") {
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
    operating_conditions ("ss_027C_1v60_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.014526;
        leakage_power () {
            value : 0.013239;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.013239;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.015421;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.016203;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0042994;
            rise_capacitance : 0.0042986;
            fall_capacitance : 0.0043002;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020526;
            rise_capacitance : 0.0020472;
            fall_capacitance : 0.0020580;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.034405;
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
                    values ("0.17294, 0.20123, 0.27420, 0.46347, 0.96025, 2.2808, 5.8040", \
                        "0.18016, 0.20837, 0.28136, 0.47069, 0.96751, 2.2880, 5.8113", \
                        "0.19712, 0.22527, 0.29805, 0.48733, 0.98434, 2.3050, 5.8283", \
                        "0.23718, 0.26507, 0.33735, 0.52637, 1.0239, 2.3453, 5.8689", \
                        "0.33292, 0.36061, 0.43247, 0.62124, 1.1192, 2.4415, 5.9659", \
                        "0.54759, 0.57505, 0.64636, 0.83459, 1.3323, 2.6554, 6.1809", \
                        "1.0172, 1.0449, 1.1159, 1.3033, 1.8002, 3.1234, 6.6499");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.72212, 0.73327, 0.75660, 0.80173, 0.89034, 1.0878, 1.5932", \
                        "0.72516, 0.73628, 0.75966, 0.80484, 0.89344, 1.0908, 1.5963", \
                        "0.73713, 0.74821, 0.77155, 0.81673, 0.90532, 1.1027, 1.6082", \
                        "0.77484, 0.78590, 0.80915, 0.85426, 0.94295, 1.1404, 1.6458", \
                        "0.87496, 0.88605, 0.90930, 0.95424, 1.0427, 1.2400, 1.7454", \
                        "1.1160, 1.1271, 1.1503, 1.1953, 1.2838, 1.4809, 1.9862", \
                        "1.6804, 1.6914, 1.7147, 1.7597, 1.8482, 2.0455, 2.5506");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10826, 0.14158, 0.23190, 0.47450, 1.1239, 2.8595, 7.4940", \
                        "0.10814, 0.14172, 0.23169, 0.47450, 1.1239, 2.8595, 7.4940", \
                        "0.10814, 0.14172, 0.23174, 0.47451, 1.1239, 2.8594, 7.4940", \
                        "0.10818, 0.14165, 0.23190, 0.47444, 1.1239, 2.8594, 7.4939", \
                        "0.10816, 0.14162, 0.23204, 0.47452, 1.1240, 2.8595, 7.4940", \
                        "0.10979, 0.14267, 0.23242, 0.47459, 1.1240, 2.8595, 7.4940", \
                        "0.11634, 0.14691, 0.23415, 0.47504, 1.1241, 2.8595, 7.4940");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050706, 0.056976, 0.071884, 0.10652, 0.19172, 0.42507, 1.0806", \
                        "0.050806, 0.057044, 0.071902, 0.10654, 0.19173, 0.42508, 1.0806", \
                        "0.050874, 0.057109, 0.071977, 0.10659, 0.19177, 0.42496, 1.0806", \
                        "0.050815, 0.056965, 0.072046, 0.10661, 0.19179, 0.42497, 1.0804", \
                        "0.050714, 0.057143, 0.072019, 0.10663, 0.19174, 0.42498, 1.0806", \
                        "0.050850, 0.057039, 0.071993, 0.10666, 0.19181, 0.42497, 1.0806", \
                        "0.050861, 0.057209, 0.071895, 0.10666, 0.19178, 0.42497, 1.0806");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022659, 0.023809, 0.026774, 0.034572, 0.055017, 0.10779, 0.23092", \
                        "0.022603, 0.023749, 0.026724, 0.034520, 0.054986, 0.10774, 0.23089", \
                        "0.022583, 0.023716, 0.026689, 0.034485, 0.054960, 0.10772, 0.23093", \
                        "0.022749, 0.023864, 0.026827, 0.034612, 0.055109, 0.10793, 0.23128", \
                        "0.024098, 0.025210, 0.028153, 0.035916, 0.056446, 0.10937, 0.23300", \
                        "0.028671, 0.029770, 0.032679, 0.040417, 0.060928, 0.11404, 0.23836", \
                        "0.039698, 0.040779, 0.043660, 0.051345, 0.071828, 0.12524, 0.25122");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033439, 0.032481, 0.029854, 0.022523, 0.0023445, -0.051955, -0.19712", \
                        "0.033003, 0.032044, 0.029420, 0.022077, 0.0019071, -0.052390, -0.19755", \
                        "0.032386, 0.031435, 0.028789, 0.021429, 0.0012640, -0.053020, -0.19818", \
                        "0.031777, 0.030811, 0.028170, 0.020820, 0.00062984, -0.053666, -0.19881", \
                        "0.031308, 0.030352, 0.027710, 0.020333, 0.00015216, -0.054144, -0.19928", \
                        "0.030954, 0.030003, 0.027351, 0.019975, -0.00019189, -0.054507, -0.19966", \
                        "0.030781, 0.029818, 0.027163, 0.019783, -0.00041067, -0.054705, -0.19986");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                sdf_cond : "SLEEP == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17294, 0.20123, 0.27420, 0.46347, 0.96025, 2.2808, 5.8040", \
                        "0.18016, 0.20837, 0.28136, 0.47069, 0.96751, 2.2880, 5.8113", \
                        "0.19712, 0.22527, 0.29805, 0.48733, 0.98434, 2.3050, 5.8283", \
                        "0.23718, 0.26507, 0.33735, 0.52637, 1.0239, 2.3453, 5.8689", \
                        "0.33292, 0.36061, 0.43247, 0.62124, 1.1192, 2.4415, 5.9659", \
                        "0.54759, 0.57505, 0.64636, 0.83459, 1.3323, 2.6554, 6.1809", \
                        "1.0172, 1.0449, 1.1159, 1.3033, 1.8002, 3.1234, 6.6499");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.72212, 0.73327, 0.75660, 0.80173, 0.89034, 1.0878, 1.5932", \
                        "0.72516, 0.73628, 0.75966, 0.80484, 0.89344, 1.0908, 1.5963", \
                        "0.73713, 0.74821, 0.77155, 0.81673, 0.90532, 1.1027, 1.6082", \
                        "0.77484, 0.78590, 0.80915, 0.85426, 0.94295, 1.1404, 1.6458", \
                        "0.87496, 0.88605, 0.90930, 0.95424, 1.0427, 1.2400, 1.7454", \
                        "1.1160, 1.1271, 1.1503, 1.1953, 1.2838, 1.4809, 1.9862", \
                        "1.6804, 1.6914, 1.7147, 1.7597, 1.8482, 2.0455, 2.5506");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10826, 0.14158, 0.23190, 0.47450, 1.1239, 2.8595, 7.4940", \
                        "0.10814, 0.14172, 0.23169, 0.47450, 1.1239, 2.8595, 7.4940", \
                        "0.10814, 0.14172, 0.23174, 0.47451, 1.1239, 2.8594, 7.4940", \
                        "0.10818, 0.14165, 0.23190, 0.47444, 1.1239, 2.8594, 7.4939", \
                        "0.10816, 0.14162, 0.23204, 0.47452, 1.1240, 2.8595, 7.4940", \
                        "0.10979, 0.14267, 0.23242, 0.47459, 1.1240, 2.8595, 7.4940", \
                        "0.11634, 0.14691, 0.23415, 0.47504, 1.1241, 2.8595, 7.4940");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050706, 0.056976, 0.071884, 0.10652, 0.19172, 0.42507, 1.0806", \
                        "0.050806, 0.057044, 0.071902, 0.10654, 0.19173, 0.42508, 1.0806", \
                        "0.050874, 0.057109, 0.071977, 0.10659, 0.19177, 0.42496, 1.0806", \
                        "0.050815, 0.056965, 0.072046, 0.10661, 0.19179, 0.42497, 1.0804", \
                        "0.050714, 0.057143, 0.072019, 0.10663, 0.19174, 0.42498, 1.0806", \
                        "0.050850, 0.057039, 0.071993, 0.10666, 0.19181, 0.42497, 1.0806", \
                        "0.050861, 0.057209, 0.071895, 0.10666, 0.19178, 0.42497, 1.0806");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12848, 0.15541, 0.22615, 0.41238, 0.90712, 2.2266, 5.7495", \
                        "0.13285, 0.16004, 0.23128, 0.41839, 0.91381, 2.2337, 5.7567", \
                        "0.14702, 0.17399, 0.24520, 0.43300, 0.92944, 2.2500, 5.7733", \
                        "0.18226, 0.20886, 0.27956, 0.46711, 0.96432, 2.2860, 5.8100", \
                        "0.25964, 0.28619, 0.35647, 0.54328, 1.0402, 2.3627, 5.8878", \
                        "0.41586, 0.44985, 0.52966, 0.71741, 1.2137, 2.5362, 6.0623", \
                        "0.71015, 0.76153, 0.87465, 1.1085, 1.6148, 2.9373, 6.4638");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022669, 0.026889, 0.037597, 0.064937, 0.13635, 0.32577, 0.83073", \
                        "0.028461, 0.032634, 0.043313, 0.070645, 0.14205, 0.33146, 0.83644", \
                        "0.042210, 0.046316, 0.056776, 0.084036, 0.15544, 0.34484, 0.84976", \
                        "0.066185, 0.072645, 0.086835, 0.11531, 0.18659, 0.37594, 0.88083", \
                        "0.10249, 0.11298, 0.13585, 0.18000, 0.25889, 0.44791, 0.95264", \
                        "0.15395, 0.17144, 0.20929, 0.28149, 0.40576, 0.61470, 1.1185", \
                        "0.21501, 0.24524, 0.31004, 0.43154, 0.63560, 0.96138, 1.5030");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10451, 0.13894, 0.23020, 0.47377, 1.1239, 2.8594, 7.4940", \
                        "0.10463, 0.13891, 0.23022, 0.47380, 1.1239, 2.8595, 7.4940", \
                        "0.10466, 0.13893, 0.23039, 0.47382, 1.1239, 2.8595, 7.4939", \
                        "0.10473, 0.13894, 0.23041, 0.47392, 1.1239, 2.8595, 7.4940", \
                        "0.10895, 0.14129, 0.23052, 0.47386, 1.1239, 2.8595, 7.4940", \
                        "0.14171, 0.17233, 0.25097, 0.47759, 1.1240, 2.8595, 7.4940", \
                        "0.22040, 0.25574, 0.34066, 0.54278, 1.1353, 2.8595, 7.4941");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018174, 0.023103, 0.036082, 0.070745, 0.16359, 0.41203, 1.0757", \
                        "0.017839, 0.022847, 0.035990, 0.070716, 0.16358, 0.41205, 1.0759", \
                        "0.020363, 0.024476, 0.036299, 0.070637, 0.16360, 0.41212, 1.0760", \
                        "0.031972, 0.036380, 0.046280, 0.074330, 0.16357, 0.41211, 1.0758", \
                        "0.053503, 0.060276, 0.075077, 0.10391, 0.17510, 0.41207, 1.0758", \
                        "0.094634, 0.10551, 0.12816, 0.17098, 0.24711, 0.43593, 1.0759", \
                        "0.17455, 0.19186, 0.22866, 0.29435, 0.40753, 0.60074, 1.1177");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0079683, 0.0090780, 0.011982, 0.019664, 0.040038, 0.092818, 0.21631", \
                        "0.0078427, 0.0089606, 0.011897, 0.019608, 0.040014, 0.092817, 0.21634", \
                        "0.0077247, 0.0088348, 0.011777, 0.019519, 0.039948, 0.092788, 0.21636", \
                        "0.0076423, 0.0087442, 0.011657, 0.019379, 0.039866, 0.092802, 0.21656", \
                        "0.0075841, 0.0086751, 0.011569, 0.019266, 0.039737, 0.092793, 0.21699", \
                        "0.0075494, 0.0086308, 0.011512, 0.019190, 0.039622, 0.092845, 0.21798", \
                        "0.0075096, 0.0085902, 0.011469, 0.019130, 0.039547, 0.093064, 0.22016");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00057049, -0.00048995, -0.0033437, -0.010963, -0.031314, -0.085644, -0.23076", \
                        "0.00051471, -0.00055850, -0.0033958, -0.011010, -0.031354, -0.085659, -0.23081", \
                        "0.00043849, -0.00061359, -0.0034549, -0.011058, -0.031394, -0.085701, -0.23084", \
                        "0.00032882, -0.00071711, -0.0035307, -0.011111, -0.031432, -0.085767, -0.23088", \
                        "0.00019359, -0.00084552, -0.0036429, -0.011188, -0.031473, -0.085774, -0.23087", \
                        "0.000086938, -0.00096077, -0.0037625, -0.011294, -0.031539, -0.085809, -0.23090", \
                        "0.000059878, -0.00099962, -0.0038288, -0.011388, -0.031632, -0.085866, -0.23092");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12848, 0.15541, 0.22615, 0.41238, 0.90712, 2.2266, 5.7495", \
                        "0.13285, 0.16004, 0.23128, 0.41839, 0.91381, 2.2337, 5.7567", \
                        "0.14702, 0.17399, 0.24520, 0.43300, 0.92944, 2.2500, 5.7733", \
                        "0.18226, 0.20886, 0.27956, 0.46711, 0.96432, 2.2860, 5.8100", \
                        "0.25964, 0.28619, 0.35647, 0.54328, 1.0402, 2.3627, 5.8878", \
                        "0.41586, 0.44985, 0.52966, 0.71741, 1.2137, 2.5362, 6.0623", \
                        "0.71015, 0.76153, 0.87465, 1.1085, 1.6148, 2.9373, 6.4638");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022669, 0.026889, 0.037597, 0.064937, 0.13635, 0.32577, 0.83073", \
                        "0.028461, 0.032634, 0.043313, 0.070645, 0.14205, 0.33146, 0.83644", \
                        "0.042210, 0.046316, 0.056776, 0.084036, 0.15544, 0.34484, 0.84976", \
                        "0.066185, 0.072645, 0.086835, 0.11531, 0.18659, 0.37594, 0.88083", \
                        "0.10249, 0.11298, 0.13585, 0.18000, 0.25889, 0.44791, 0.95264", \
                        "0.15395, 0.17144, 0.20929, 0.28149, 0.40576, 0.61470, 1.1185", \
                        "0.21501, 0.24524, 0.31004, 0.43154, 0.63560, 0.96138, 1.5030");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10451, 0.13894, 0.23020, 0.47377, 1.1239, 2.8594, 7.4940", \
                        "0.10463, 0.13891, 0.23022, 0.47380, 1.1239, 2.8595, 7.4940", \
                        "0.10466, 0.13893, 0.23039, 0.47382, 1.1239, 2.8595, 7.4939", \
                        "0.10473, 0.13894, 0.23041, 0.47392, 1.1239, 2.8595, 7.4940", \
                        "0.10895, 0.14129, 0.23052, 0.47386, 1.1239, 2.8595, 7.4940", \
                        "0.14171, 0.17233, 0.25097, 0.47759, 1.1240, 2.8595, 7.4940", \
                        "0.22040, 0.25574, 0.34066, 0.54278, 1.1353, 2.8595, 7.4941");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018174, 0.023103, 0.036082, 0.070745, 0.16359, 0.41203, 1.0757", \
                        "0.017839, 0.022847, 0.035990, 0.070716, 0.16358, 0.41205, 1.0759", \
                        "0.020363, 0.024476, 0.036299, 0.070637, 0.16360, 0.41212, 1.0760", \
                        "0.031972, 0.036380, 0.046280, 0.074330, 0.16357, 0.41211, 1.0758", \
                        "0.053503, 0.060276, 0.075077, 0.10391, 0.17510, 0.41207, 1.0758", \
                        "0.094634, 0.10551, 0.12816, 0.17098, 0.24711, 0.43593, 1.0759", \
                        "0.17455, 0.19186, 0.22866, 0.29435, 0.40753, 0.60074, 1.1177");
                }
            }
        }
    }
}
