/* gatelabs standard cells at ff_n40C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_n40C_1v95_vddl1v20") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v20";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0035744;
        leakage_power () {
            value : 0.0028883;
            when : "!A";
        }
        leakage_power () {
            value : 0.0042605;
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
            capacitance : 0.0018774;
            rise_capacitance : 0.0018772;
            fall_capacitance : 0.0018776;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.035793;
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
                    values ("0.094321, 0.11737, 0.17725, 0.33576, 0.75877, 1.8887, 4.9062", \
                        "0.097895, 0.12103, 0.18137, 0.34023, 0.76336, 1.8932, 4.9108", \
                        "0.10587, 0.12898, 0.18970, 0.34906, 0.77239, 1.9023, 4.9198", \
                        "0.11643, 0.13964, 0.20030, 0.36007, 0.78380, 1.9138, 4.9313", \
                        "0.12320, 0.14652, 0.20786, 0.36825, 0.79239, 1.9227, 4.9402", \
                        "0.11344, 0.13654, 0.19740, 0.35824, 0.78372, 1.9143, 4.9320", \
                        "0.044643, 0.067713, 0.12838, 0.28836, 0.71399, 1.8462, 4.8639");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18776, 0.19778, 0.22001, 0.26944, 0.38933, 0.70480, 1.5477", \
                        "0.19435, 0.20435, 0.22655, 0.27599, 0.39585, 0.71136, 1.5543", \
                        "0.21350, 0.22344, 0.24567, 0.29507, 0.41493, 0.73046, 1.5733", \
                        "0.26139, 0.27136, 0.29354, 0.34302, 0.46290, 0.77841, 1.6212", \
                        "0.37460, 0.38458, 0.40688, 0.45639, 0.57636, 0.89187, 1.7347", \
                        "0.63846, 0.64848, 0.67089, 0.72059, 0.84062, 1.1561, 1.9989", \
                        "1.2484, 1.2590, 1.2820, 1.3322, 1.4523, 1.7679, 2.6106");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078353, 0.11097, 0.19844, 0.43284, 1.0587, 2.7302, 7.1936", \
                        "0.078402, 0.11095, 0.19842, 0.43281, 1.0587, 2.7301, 7.1936", \
                        "0.078143, 0.11092, 0.19833, 0.43274, 1.0587, 2.7302, 7.1936", \
                        "0.079502, 0.11158, 0.19854, 0.43270, 1.0587, 2.7302, 7.1936", \
                        "0.080171, 0.11323, 0.20059, 0.43368, 1.0587, 2.7302, 7.1936", \
                        "0.080751, 0.11321, 0.20072, 0.43569, 1.0602, 2.7302, 7.1936", \
                        "0.084123, 0.11521, 0.20173, 0.43567, 1.0623, 2.7318, 7.1936");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040201, 0.048687, 0.069978, 0.12532, 0.27988, 0.70760, 1.8559", \
                        "0.040239, 0.048692, 0.069955, 0.12531, 0.27988, 0.70761, 1.8558", \
                        "0.040268, 0.048715, 0.069966, 0.12531, 0.27986, 0.70759, 1.8559", \
                        "0.040284, 0.048730, 0.069979, 0.12530, 0.27987, 0.70757, 1.8558", \
                        "0.040330, 0.048827, 0.069937, 0.12529, 0.27987, 0.70761, 1.8559", \
                        "0.040664, 0.049075, 0.070117, 0.12534, 0.27984, 0.70760, 1.8561", \
                        "0.044522, 0.052495, 0.072475, 0.12635, 0.28010, 0.70755, 1.8558");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0020420, 0.0026594, 0.0042736, 0.0085550, 0.019995, 0.050288, 0.12489", \
                        "0.0019980, 0.0026227, 0.0042520, 0.0085456, 0.019989, 0.050284, 0.12490", \
                        "0.0019502, 0.0025758, 0.0042152, 0.0085259, 0.019977, 0.050278, 0.12495", \
                        "0.0018957, 0.0025207, 0.0041611, 0.0084857, 0.019950, 0.050271, 0.12508", \
                        "0.0018311, 0.0024504, 0.0040873, 0.0084175, 0.019899, 0.050267, 0.12545", \
                        "0.0017517, 0.0023685, 0.0040012, 0.0083293, 0.019822, 0.050279, 0.12633", \
                        "0.0016800, 0.0022941, 0.0039231, 0.0082452, 0.019738, 0.050300, 0.12808");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0056808, 0.0051065, 0.0035238, -0.00076123, -0.012219, -0.042800, -0.12445", \
                        "0.0055912, 0.0050155, 0.0034327, -0.00085153, -0.012309, -0.042890, -0.12454", \
                        "0.0055124, 0.0049351, 0.0033532, -0.00093005, -0.012387, -0.042968, -0.12462", \
                        "0.0054521, 0.0048770, 0.0032965, -0.00098269, -0.012439, -0.043021, -0.12467", \
                        "0.0054005, 0.0048224, 0.0032462, -0.0010258, -0.012475, -0.043056, -0.12470", \
                        "0.0053389, 0.0047606, 0.0031902, -0.0010642, -0.012503, -0.043080, -0.12473", \
                        "0.0052805, 0.0047005, 0.0031302, -0.0011157, -0.012537, -0.043101, -0.12475");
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
                    values ("0.094321, 0.11737, 0.17725, 0.33576, 0.75877, 1.8887, 4.9062", \
                        "0.097895, 0.12103, 0.18137, 0.34023, 0.76336, 1.8932, 4.9108", \
                        "0.10587, 0.12898, 0.18970, 0.34906, 0.77239, 1.9023, 4.9198", \
                        "0.11643, 0.13964, 0.20030, 0.36007, 0.78380, 1.9138, 4.9313", \
                        "0.12320, 0.14652, 0.20786, 0.36825, 0.79239, 1.9227, 4.9402", \
                        "0.11344, 0.13654, 0.19740, 0.35824, 0.78372, 1.9143, 4.9320", \
                        "0.044643, 0.067713, 0.12838, 0.28836, 0.71399, 1.8462, 4.8639");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18776, 0.19778, 0.22001, 0.26944, 0.38933, 0.70480, 1.5477", \
                        "0.19435, 0.20435, 0.22655, 0.27599, 0.39585, 0.71136, 1.5543", \
                        "0.21350, 0.22344, 0.24567, 0.29507, 0.41493, 0.73046, 1.5733", \
                        "0.26139, 0.27136, 0.29354, 0.34302, 0.46290, 0.77841, 1.6212", \
                        "0.37460, 0.38458, 0.40688, 0.45639, 0.57636, 0.89187, 1.7347", \
                        "0.63846, 0.64848, 0.67089, 0.72059, 0.84062, 1.1561, 1.9989", \
                        "1.2484, 1.2590, 1.2820, 1.3322, 1.4523, 1.7679, 2.6106");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078353, 0.11097, 0.19844, 0.43284, 1.0587, 2.7302, 7.1936", \
                        "0.078402, 0.11095, 0.19842, 0.43281, 1.0587, 2.7301, 7.1936", \
                        "0.078143, 0.11092, 0.19833, 0.43274, 1.0587, 2.7302, 7.1936", \
                        "0.079502, 0.11158, 0.19854, 0.43270, 1.0587, 2.7302, 7.1936", \
                        "0.080171, 0.11323, 0.20059, 0.43368, 1.0587, 2.7302, 7.1936", \
                        "0.080751, 0.11321, 0.20072, 0.43569, 1.0602, 2.7302, 7.1936", \
                        "0.084123, 0.11521, 0.20173, 0.43567, 1.0623, 2.7318, 7.1936");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040201, 0.048687, 0.069978, 0.12532, 0.27988, 0.70760, 1.8559", \
                        "0.040239, 0.048692, 0.069955, 0.12531, 0.27988, 0.70761, 1.8558", \
                        "0.040268, 0.048715, 0.069966, 0.12531, 0.27986, 0.70759, 1.8559", \
                        "0.040284, 0.048730, 0.069979, 0.12530, 0.27987, 0.70757, 1.8558", \
                        "0.040330, 0.048827, 0.069937, 0.12529, 0.27987, 0.70761, 1.8559", \
                        "0.040664, 0.049075, 0.070117, 0.12534, 0.27984, 0.70760, 1.8561", \
                        "0.044522, 0.052495, 0.072475, 0.12635, 0.28010, 0.70755, 1.8558");
                }
            }
        }
    }
}
