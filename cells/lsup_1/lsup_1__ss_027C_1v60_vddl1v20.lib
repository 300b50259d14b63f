/* gatelabs standard cells at ss_027C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_027C_1v60_vddl1v20") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.013023;
        leakage_power () {
            value : 0.013239;
            when : "!A";
        }
        leakage_power () {
            value : 0.012806;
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
            capacitance : 0.0042994;
            rise_capacitance : 0.0042945;
            fall_capacitance : 0.0043044;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.074942;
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
                    values ("0.11360, 0.12824, 0.16433, 0.25232, 0.48024, 1.0846, 2.6971", \
                        "0.12082, 0.13542, 0.17153, 0.25952, 0.48749, 1.0918, 2.7043", \
                        "0.13787, 0.15246, 0.18843, 0.27637, 0.50445, 1.1088, 2.7214", \
                        "0.17852, 0.19294, 0.22866, 0.31650, 0.54476, 1.1494, 2.7620", \
                        "0.27619, 0.29049, 0.32597, 0.41360, 0.64205, 1.2470, 2.8600", \
                        "0.49368, 0.50862, 0.54441, 0.63177, 0.86006, 1.4653, 3.0787", \
                        "0.96433, 0.98149, 1.0193, 1.1071, 1.3352, 1.9403, 3.5540");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.71218, 0.72403, 0.74824, 0.79415, 0.88326, 1.0807, 1.5860", \
                        "0.71525, 0.72705, 0.75132, 0.79724, 0.88637, 1.0838, 1.5891", \
                        "0.72717, 0.73897, 0.76319, 0.80913, 0.89820, 1.0957, 1.6010", \
                        "0.76486, 0.77670, 0.80083, 0.84672, 0.93578, 1.1332, 1.6385", \
                        "0.86496, 0.87673, 0.90090, 0.94666, 1.0356, 1.2329, 1.7382", \
                        "1.1060, 1.1178, 1.1419, 1.1877, 1.2767, 1.4738, 1.9789", \
                        "1.6702, 1.6821, 1.7063, 1.7521, 1.8411, 2.0384, 2.5434");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047364, 0.063903, 0.10638, 0.22018, 0.52985, 1.3614, 3.5847", \
                        "0.047358, 0.063827, 0.10631, 0.22019, 0.52983, 1.3615, 3.5850", \
                        "0.047330, 0.063877, 0.10640, 0.22016, 0.52987, 1.3616, 3.5849", \
                        "0.047298, 0.063793, 0.10636, 0.22015, 0.52987, 1.3615, 3.5848", \
                        "0.047592, 0.063920, 0.10628, 0.22003, 0.52970, 1.3616, 3.5849", \
                        "0.053415, 0.068116, 0.10813, 0.22034, 0.52982, 1.3616, 3.5847", \
                        "0.068130, 0.079994, 0.11487, 0.22261, 0.53043, 1.3617, 3.5848");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046094, 0.053125, 0.068475, 0.10318, 0.18789, 0.42075, 1.0763", \
                        "0.046173, 0.053107, 0.068559, 0.10319, 0.18787, 0.42079, 1.0763", \
                        "0.046336, 0.053129, 0.068454, 0.10320, 0.18793, 0.42072, 1.0763", \
                        "0.046256, 0.053069, 0.068448, 0.10319, 0.18791, 0.42072, 1.0764", \
                        "0.046212, 0.053103, 0.068446, 0.10322, 0.18796, 0.42074, 1.0762", \
                        "0.046175, 0.052875, 0.068456, 0.10319, 0.18798, 0.42076, 1.0762", \
                        "0.046165, 0.052996, 0.068436, 0.10323, 0.18799, 0.42074, 1.0764");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021701, 0.022838, 0.025798, 0.033578, 0.054023, 0.10843, 0.25351", \
                        "0.021652, 0.022769, 0.025752, 0.033512, 0.053982, 0.10838, 0.25345", \
                        "0.021616, 0.022742, 0.025705, 0.033471, 0.053934, 0.10835, 0.25341", \
                        "0.021807, 0.022915, 0.025859, 0.033614, 0.054096, 0.10853, 0.25362", \
                        "0.023173, 0.024276, 0.027201, 0.034945, 0.055447, 0.10993, 0.25505", \
                        "0.027788, 0.028865, 0.031767, 0.039479, 0.059970, 0.11450, 0.25967", \
                        "0.038901, 0.039948, 0.042801, 0.050468, 0.070922, 0.12543, 0.27069");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032890, 0.031896, 0.029182, 0.021766, 0.0016117, -0.052669, -0.19783", \
                        "0.032454, 0.031449, 0.028733, 0.021328, 0.0011632, -0.053078, -0.19829", \
                        "0.031834, 0.030828, 0.028098, 0.020677, 0.00052182, -0.053724, -0.19890", \
                        "0.031213, 0.030209, 0.027476, 0.020066, -0.00012590, -0.054387, -0.19954", \
                        "0.030725, 0.029727, 0.027011, 0.019584, -0.00059348, -0.054879, -0.20001", \
                        "0.030384, 0.029383, 0.026657, 0.019234, -0.00094803, -0.055243, -0.20038", \
                        "0.030195, 0.029186, 0.026459, 0.019028, -0.0011714, -0.055455, -0.20059");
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
                    values ("0.11360, 0.12824, 0.16433, 0.25232, 0.48024, 1.0846, 2.6971", \
                        "0.12082, 0.13542, 0.17153, 0.25952, 0.48749, 1.0918, 2.7043", \
                        "0.13787, 0.15246, 0.18843, 0.27637, 0.50445, 1.1088, 2.7214", \
                        "0.17852, 0.19294, 0.22866, 0.31650, 0.54476, 1.1494, 2.7620", \
                        "0.27619, 0.29049, 0.32597, 0.41360, 0.64205, 1.2470, 2.8600", \
                        "0.49368, 0.50862, 0.54441, 0.63177, 0.86006, 1.4653, 3.0787", \
                        "0.96433, 0.98149, 1.0193, 1.1071, 1.3352, 1.9403, 3.5540");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.71218, 0.72403, 0.74824, 0.79415, 0.88326, 1.0807, 1.5860", \
                        "0.71525, 0.72705, 0.75132, 0.79724, 0.88637, 1.0838, 1.5891", \
                        "0.72717, 0.73897, 0.76319, 0.80913, 0.89820, 1.0957, 1.6010", \
                        "0.76486, 0.77670, 0.80083, 0.84672, 0.93578, 1.1332, 1.6385", \
                        "0.86496, 0.87673, 0.90090, 0.94666, 1.0356, 1.2329, 1.7382", \
                        "1.1060, 1.1178, 1.1419, 1.1877, 1.2767, 1.4738, 1.9789", \
                        "1.6702, 1.6821, 1.7063, 1.7521, 1.8411, 2.0384, 2.5434");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047364, 0.063903, 0.10638, 0.22018, 0.52985, 1.3614, 3.5847", \
                        "0.047358, 0.063827, 0.10631, 0.22019, 0.52983, 1.3615, 3.5850", \
                        "0.047330, 0.063877, 0.10640, 0.22016, 0.52987, 1.3616, 3.5849", \
                        "0.047298, 0.063793, 0.10636, 0.22015, 0.52987, 1.3615, 3.5848", \
                        "0.047592, 0.063920, 0.10628, 0.22003, 0.52970, 1.3616, 3.5849", \
                        "0.053415, 0.068116, 0.10813, 0.22034, 0.52982, 1.3616, 3.5847", \
                        "0.068130, 0.079994, 0.11487, 0.22261, 0.53043, 1.3617, 3.5848");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046094, 0.053125, 0.068475, 0.10318, 0.18789, 0.42075, 1.0763", \
                        "0.046173, 0.053107, 0.068559, 0.10319, 0.18787, 0.42079, 1.0763", \
                        "0.046336, 0.053129, 0.068454, 0.10320, 0.18793, 0.42072, 1.0763", \
                        "0.046256, 0.053069, 0.068448, 0.10319, 0.18791, 0.42072, 1.0764", \
                        "0.046212, 0.053103, 0.068446, 0.10322, 0.18796, 0.42074, 1.0762", \
                        "0.046175, 0.052875, 0.068456, 0.10319, 0.18798, 0.42076, 1.0762", \
                        "0.046165, 0.052996, 0.068436, 0.10323, 0.18799, 0.42074, 1.0764");
                }
            }
        }
    }
}
