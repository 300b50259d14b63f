/* gatelabs standard cells at ss_125C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_125C_1v60_vddl1v00") {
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
    operating_conditions ("ss_125C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.11301;
        leakage_power () {
            value : 0.10212;
            when : "!A";
        }
        leakage_power () {
            value : 0.12390;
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
            capacitance : 0.0043640;
            rise_capacitance : 0.0043603;
            fall_capacitance : 0.0043676;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.17880;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.25179, 0.26920, 0.30714, 0.37616, 0.52011, 0.92159, 2.0874", \
                        "0.25925, 0.27665, 0.31451, 0.38358, 0.52755, 0.92904, 2.0948", \
                        "0.27681, 0.29426, 0.33203, 0.40115, 0.54512, 0.94658, 2.1124", \
                        "0.31893, 0.33633, 0.37413, 0.44323, 0.58709, 0.98861, 2.1545", \
                        "0.42134, 0.43853, 0.47617, 0.54478, 0.68847, 1.0900, 2.2560", \
                        "0.67491, 0.69178, 0.72889, 0.79669, 0.93999, 1.3415, 2.5078", \
                        "1.2944, 1.3115, 1.3483, 1.4157, 1.5582, 1.9593, 3.1257");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.99679, 1.0075, 1.0315, 1.0791, 1.1702, 1.3649, 1.8722", \
                        "1.0017, 1.0124, 1.0365, 1.0840, 1.1753, 1.3699, 1.8772", \
                        "1.0145, 1.0253, 1.0494, 1.0971, 1.1882, 1.3829, 1.8902", \
                        "1.0491, 1.0598, 1.0838, 1.1314, 1.2225, 1.4171, 1.9244", \
                        "1.1393, 1.1500, 1.1740, 1.2215, 1.3124, 1.5068, 2.0139", \
                        "1.3612, 1.3719, 1.3959, 1.4434, 1.5343, 1.7288, 2.2356", \
                        "1.8867, 1.8974, 1.9214, 1.9689, 2.0601, 2.2548, 2.7617");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.079616, 0.089734, 0.11062, 0.15586, 0.32493, 0.88647, 2.5397", \
                        "0.079508, 0.089691, 0.11074, 0.15593, 0.32483, 0.88644, 2.5396", \
                        "0.079533, 0.089681, 0.11062, 0.15581, 0.32490, 0.88643, 2.5397", \
                        "0.079548, 0.089584, 0.11035, 0.15584, 0.32483, 0.88639, 2.5400", \
                        "0.079137, 0.089230, 0.10981, 0.15535, 0.32476, 0.88645, 2.5399", \
                        "0.078299, 0.088273, 0.10906, 0.15471, 0.32473, 0.88647, 2.5399", \
                        "0.081569, 0.090824, 0.11112, 0.15562, 0.32489, 0.88636, 2.5400");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052731, 0.058777, 0.072944, 0.10450, 0.18036, 0.39241, 1.0473", \
                        "0.052809, 0.058746, 0.072964, 0.10449, 0.18036, 0.39230, 1.0475", \
                        "0.052778, 0.058749, 0.072949, 0.10453, 0.18036, 0.39238, 1.0471", \
                        "0.052761, 0.058692, 0.072951, 0.10451, 0.18037, 0.39237, 1.0472", \
                        "0.052800, 0.058755, 0.072972, 0.10452, 0.18040, 0.39241, 1.0475", \
                        "0.052764, 0.058770, 0.072965, 0.10455, 0.18038, 0.39242, 1.0475", \
                        "0.052696, 0.058699, 0.072934, 0.10454, 0.18039, 0.39232, 1.0474");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.035901, 0.036933, 0.040204, 0.050505, 0.080942, 0.16921, 0.42531", \
                        "0.035841, 0.036874, 0.040146, 0.050459, 0.080932, 0.16916, 0.42526", \
                        "0.035770, 0.036798, 0.040075, 0.050384, 0.080847, 0.16908, 0.42519", \
                        "0.035809, 0.036834, 0.040112, 0.050418, 0.080855, 0.16911, 0.42522", \
                        "0.036329, 0.037352, 0.040636, 0.050926, 0.081341, 0.16960, 0.42576", \
                        "0.039506, 0.040533, 0.043808, 0.054046, 0.084366, 0.17263, 0.42886", \
                        "0.051326, 0.052338, 0.055546, 0.065672, 0.095831, 0.18394, 0.44025");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.043104, 0.041899, 0.038423, 0.028343, -0.0013997, -0.088973, -0.34478", \
                        "0.042922, 0.041718, 0.038244, 0.028158, -0.0015664, -0.089135, -0.34496", \
                        "0.042582, 0.041378, 0.037908, 0.027821, -0.0019035, -0.089476, -0.34531", \
                        "0.042075, 0.040861, 0.037390, 0.027295, -0.0024471, -0.090018, -0.34581", \
                        "0.041471, 0.040262, 0.036784, 0.026689, -0.0030610, -0.090629, -0.34645", \
                        "0.040944, 0.039738, 0.036255, 0.026165, -0.0036083, -0.091165, -0.34698", \
                        "0.040573, 0.039355, 0.035878, 0.025774, -0.0039757, -0.091531, -0.34733");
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.25179, 0.26920, 0.30714, 0.37616, 0.52011, 0.92159, 2.0874", \
                        "0.25925, 0.27665, 0.31451, 0.38358, 0.52755, 0.92904, 2.0948", \
                        "0.27681, 0.29426, 0.33203, 0.40115, 0.54512, 0.94658, 2.1124", \
                        "0.31893, 0.33633, 0.37413, 0.44323, 0.58709, 0.98861, 2.1545", \
                        "0.42134, 0.43853, 0.47617, 0.54478, 0.68847, 1.0900, 2.2560", \
                        "0.67491, 0.69178, 0.72889, 0.79669, 0.93999, 1.3415, 2.5078", \
                        "1.2944, 1.3115, 1.3483, 1.4157, 1.5582, 1.9593, 3.1257");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.99679, 1.0075, 1.0315, 1.0791, 1.1702, 1.3649, 1.8722", \
                        "1.0017, 1.0124, 1.0365, 1.0840, 1.1753, 1.3699, 1.8772", \
                        "1.0145, 1.0253, 1.0494, 1.0971, 1.1882, 1.3829, 1.8902", \
                        "1.0491, 1.0598, 1.0838, 1.1314, 1.2225, 1.4171, 1.9244", \
                        "1.1393, 1.1500, 1.1740, 1.2215, 1.3124, 1.5068, 2.0139", \
                        "1.3612, 1.3719, 1.3959, 1.4434, 1.5343, 1.7288, 2.2356", \
                        "1.8867, 1.8974, 1.9214, 1.9689, 2.0601, 2.2548, 2.7617");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.079616, 0.089734, 0.11062, 0.15586, 0.32493, 0.88647, 2.5397", \
                        "0.079508, 0.089691, 0.11074, 0.15593, 0.32483, 0.88644, 2.5396", \
                        "0.079533, 0.089681, 0.11062, 0.15581, 0.32490, 0.88643, 2.5397", \
                        "0.079548, 0.089584, 0.11035, 0.15584, 0.32483, 0.88639, 2.5400", \
                        "0.079137, 0.089230, 0.10981, 0.15535, 0.32476, 0.88645, 2.5399", \
                        "0.078299, 0.088273, 0.10906, 0.15471, 0.32473, 0.88647, 2.5399", \
                        "0.081569, 0.090824, 0.11112, 0.15562, 0.32489, 0.88636, 2.5400");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052731, 0.058777, 0.072944, 0.10450, 0.18036, 0.39241, 1.0473", \
                        "0.052809, 0.058746, 0.072964, 0.10449, 0.18036, 0.39230, 1.0475", \
                        "0.052778, 0.058749, 0.072949, 0.10453, 0.18036, 0.39238, 1.0471", \
                        "0.052761, 0.058692, 0.072951, 0.10451, 0.18037, 0.39237, 1.0472", \
                        "0.052800, 0.058755, 0.072972, 0.10452, 0.18040, 0.39241, 1.0475", \
                        "0.052764, 0.058770, 0.072965, 0.10455, 0.18038, 0.39242, 1.0475", \
                        "0.052696, 0.058699, 0.072934, 0.10454, 0.18039, 0.39232, 1.0474");
                }
            }
        }
    }
}
