/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_027C_1v60") {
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
        cell_leakage_power : 0.0055188;
        leakage_power () {
            value : 0.0055188;
            when : "!A";
        }
        leakage_power () {
            value : 0.0055188;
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
            capacitance : 0.0020574;
            rise_capacitance : 0.0020576;
            fall_capacitance : 0.0020572;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.090474;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092636, 0.10368, 0.13139, 0.20275, 0.39114, 0.89346, 2.2346", \
                        "0.098129, 0.10917, 0.13692, 0.20831, 0.39666, 0.89897, 2.2401", \
                        "0.11117, 0.12214, 0.14985, 0.22134, 0.40983, 0.91214, 2.2533", \
                        "0.14218, 0.15309, 0.18073, 0.25232, 0.44108, 0.94356, 2.2847", \
                        "0.20382, 0.21510, 0.24314, 0.31476, 0.50379, 1.0065, 2.3477", \
                        "0.30395, 0.31617, 0.34497, 0.41713, 0.60685, 1.1096, 2.4509", \
                        "0.46009, 0.47502, 0.50692, 0.58007, 0.76951, 1.2733, 2.6145");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10611, 0.11507, 0.13563, 0.18421, 0.30908, 0.64116, 1.5277", \
                        "0.11257, 0.12153, 0.14212, 0.19074, 0.31556, 0.64765, 1.5342", \
                        "0.12822, 0.13716, 0.15774, 0.20641, 0.33127, 0.66335, 1.5499", \
                        "0.16563, 0.17453, 0.19511, 0.24386, 0.36884, 0.70101, 1.5875", \
                        "0.25230, 0.26128, 0.28200, 0.33100, 0.45619, 0.78851, 1.6751", \
                        "0.41894, 0.42927, 0.45197, 0.50293, 0.62910, 0.96136, 1.8479", \
                        "0.71734, 0.73086, 0.75836, 0.81356, 0.94136, 1.2751, 2.1614");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033882, 0.046948, 0.082417, 0.17920, 0.43834, 1.1303, 2.9783", \
                        "0.033799, 0.046947, 0.082410, 0.17914, 0.43840, 1.1304, 2.9784", \
                        "0.033871, 0.046971, 0.082502, 0.17921, 0.43844, 1.1304, 2.9784", \
                        "0.034016, 0.047007, 0.082547, 0.17917, 0.43839, 1.1304, 2.9785", \
                        "0.036275, 0.048977, 0.083672, 0.17936, 0.43829, 1.1304, 2.9785", \
                        "0.041876, 0.053667, 0.086710, 0.18124, 0.43940, 1.1305, 2.9786", \
                        "0.056526, 0.066814, 0.095639, 0.18451, 0.44097, 1.1322, 2.9787");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027024, 0.035255, 0.057014, 0.11599, 0.27848, 0.71657, 1.8872", \
                        "0.027026, 0.035272, 0.056967, 0.11596, 0.27849, 0.71666, 1.8870", \
                        "0.027017, 0.035292, 0.057001, 0.11596, 0.27847, 0.71664, 1.8870", \
                        "0.027115, 0.035413, 0.057096, 0.11599, 0.27850, 0.71664, 1.8872", \
                        "0.028068, 0.036192, 0.057528, 0.11615, 0.27851, 0.71651, 1.8871", \
                        "0.035208, 0.043041, 0.063486, 0.12012, 0.27969, 0.71668, 1.8871", \
                        "0.051005, 0.058895, 0.077720, 0.12920, 0.28388, 0.71890, 1.8873");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0054330, 0.0065754, 0.0095290, 0.017224, 0.037609, 0.091961, 0.23709", \
                        "0.0053434, 0.0064852, 0.0094446, 0.017146, 0.037526, 0.091886, 0.23702", \
                        "0.0051842, 0.0063182, 0.0092724, 0.016989, 0.037386, 0.091740, 0.23685", \
                        "0.0049425, 0.0060633, 0.0090110, 0.016742, 0.037166, 0.091545, 0.23668", \
                        "0.0047092, 0.0058220, 0.0087657, 0.016496, 0.036946, 0.091362, 0.23651", \
                        "0.0045516, 0.0056644, 0.0085789, 0.016305, 0.036763, 0.091215, 0.23638", \
                        "0.0044627, 0.0055610, 0.0084711, 0.016180, 0.036639, 0.091102, 0.23631");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0095673, 0.0085948, 0.0058643, -0.0016694, -0.021992, -0.076339, -0.22148", \
                        "0.0094713, 0.0085012, 0.0057773, -0.0017564, -0.022080, -0.076416, -0.22157", \
                        "0.0093347, 0.0083656, 0.0056318, -0.0018878, -0.022217, -0.076573, -0.22170", \
                        "0.0091644, 0.0081785, 0.0054524, -0.0020492, -0.022359, -0.076688, -0.22185", \
                        "0.0089671, 0.0079736, 0.0052426, -0.0022353, -0.022482, -0.076791, -0.22193", \
                        "0.0088136, 0.0078053, 0.0050603, -0.0024101, -0.022619, -0.076891, -0.22201", \
                        "0.0087132, 0.0076958, 0.0049288, -0.0025554, -0.022745, -0.076974, -0.22205");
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
                    values ("0.092636, 0.10368, 0.13139, 0.20275, 0.39114, 0.89346, 2.2346", \
                        "0.098129, 0.10917, 0.13692, 0.20831, 0.39666, 0.89897, 2.2401", \
                        "0.11117, 0.12214, 0.14985, 0.22134, 0.40983, 0.91214, 2.2533", \
                        "0.14218, 0.15309, 0.18073, 0.25232, 0.44108, 0.94356, 2.2847", \
                        "0.20382, 0.21510, 0.24314, 0.31476, 0.50379, 1.0065, 2.3477", \
                        "0.30395, 0.31617, 0.34497, 0.41713, 0.60685, 1.1096, 2.4509", \
                        "0.46009, 0.47502, 0.50692, 0.58007, 0.76951, 1.2733, 2.6145");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10611, 0.11507, 0.13563, 0.18421, 0.30908, 0.64116, 1.5277", \
                        "0.11257, 0.12153, 0.14212, 0.19074, 0.31556, 0.64765, 1.5342", \
                        "0.12822, 0.13716, 0.15774, 0.20641, 0.33127, 0.66335, 1.5499", \
                        "0.16563, 0.17453, 0.19511, 0.24386, 0.36884, 0.70101, 1.5875", \
                        "0.25230, 0.26128, 0.28200, 0.33100, 0.45619, 0.78851, 1.6751", \
                        "0.41894, 0.42927, 0.45197, 0.50293, 0.62910, 0.96136, 1.8479", \
                        "0.71734, 0.73086, 0.75836, 0.81356, 0.94136, 1.2751, 2.1614");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033882, 0.046948, 0.082417, 0.17920, 0.43834, 1.1303, 2.9783", \
                        "0.033799, 0.046947, 0.082410, 0.17914, 0.43840, 1.1304, 2.9784", \
                        "0.033871, 0.046971, 0.082502, 0.17921, 0.43844, 1.1304, 2.9784", \
                        "0.034016, 0.047007, 0.082547, 0.17917, 0.43839, 1.1304, 2.9785", \
                        "0.036275, 0.048977, 0.083672, 0.17936, 0.43829, 1.1304, 2.9785", \
                        "0.041876, 0.053667, 0.086710, 0.18124, 0.43940, 1.1305, 2.9786", \
                        "0.056526, 0.066814, 0.095639, 0.18451, 0.44097, 1.1322, 2.9787");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027024, 0.035255, 0.057014, 0.11599, 0.27848, 0.71657, 1.8872", \
                        "0.027026, 0.035272, 0.056967, 0.11596, 0.27849, 0.71666, 1.8870", \
                        "0.027017, 0.035292, 0.057001, 0.11596, 0.27847, 0.71664, 1.8870", \
                        "0.027115, 0.035413, 0.057096, 0.11599, 0.27850, 0.71664, 1.8872", \
                        "0.028068, 0.036192, 0.057528, 0.11615, 0.27851, 0.71651, 1.8871", \
                        "0.035208, 0.043041, 0.063486, 0.12012, 0.27969, 0.71668, 1.8871", \
                        "0.051005, 0.058895, 0.077720, 0.12920, 0.28388, 0.71890, 1.8873");
                }
            }
        }
    }
}
