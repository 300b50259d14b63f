/* gatelabs standard cells at ss_027C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_027C_1v60_vddl1v00") {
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
    operating_conditions ("ss_027C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v00";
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
        cell_leakage_power : 0.015396;
        leakage_power () {
            value : 0.015816;
            when : "!A";
        }
        leakage_power () {
            value : 0.014977;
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
            capacitance : 0.0041545;
            rise_capacitance : 0.0041514;
            fall_capacitance : 0.0041576;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15057;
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
                    values ("0.36860, 0.39100, 0.43642, 0.51275, 0.68373, 1.1730, 2.5951", \
                        "0.37612, 0.39862, 0.44394, 0.52027, 0.69127, 1.1805, 2.6025", \
                        "0.39410, 0.41656, 0.46194, 0.53816, 0.70914, 1.1984, 2.6204", \
                        "0.43742, 0.45986, 0.50517, 0.58138, 0.75235, 1.2415, 2.6638", \
                        "0.54222, 0.56432, 0.60918, 0.68515, 0.85586, 1.3451, 2.7674", \
                        "0.79864, 0.82041, 0.86450, 0.93954, 1.1101, 1.5992, 3.0218", \
                        "1.4360, 1.4572, 1.5012, 1.5759, 1.7459, 2.2348, 3.6577");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("2.7002, 2.7107, 2.7340, 2.7787, 2.8626, 3.0379, 3.4874", \
                        "2.7025, 2.7131, 2.7364, 2.7812, 2.8652, 3.0406, 3.4901", \
                        "2.7102, 2.7210, 2.7448, 2.7894, 2.8736, 3.0489, 3.4983", \
                        "2.7396, 2.7503, 2.7734, 2.8180, 2.9017, 3.0763, 3.5263", \
                        "2.8292, 2.8399, 2.8630, 2.9076, 2.9912, 3.1650, 3.6140", \
                        "3.0688, 3.0795, 3.1027, 3.1473, 3.2309, 3.4052, 3.8537", \
                        "3.6540, 3.6646, 3.6878, 3.7324, 3.8160, 3.9907, 4.4394");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.10730, 0.11568, 0.13077, 0.17457, 0.38024, 1.0491, 3.0092", \
                        "0.10709, 0.11560, 0.13073, 0.17445, 0.38035, 1.0492, 3.0093", \
                        "0.10713, 0.11551, 0.13040, 0.17443, 0.38038, 1.0493, 3.0093", \
                        "0.10670, 0.11515, 0.13016, 0.17431, 0.38038, 1.0493, 3.0093", \
                        "0.10565, 0.11383, 0.12897, 0.17375, 0.38015, 1.0491, 3.0092", \
                        "0.10309, 0.11130, 0.12684, 0.17279, 0.38030, 1.0494, 3.0094", \
                        "0.10236, 0.11077, 0.12650, 0.17294, 0.38026, 1.0494, 3.0092");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.053238, 0.058291, 0.070717, 0.098552, 0.16480, 0.34740, 0.91306", \
                        "0.053343, 0.058405, 0.070675, 0.098600, 0.16480, 0.34741, 0.91308", \
                        "0.053102, 0.058371, 0.070795, 0.098635, 0.16482, 0.34742, 0.91306", \
                        "0.053260, 0.058413, 0.070718, 0.098559, 0.16483, 0.34747, 0.91310", \
                        "0.053166, 0.058416, 0.070730, 0.098647, 0.16485, 0.34748, 0.91305", \
                        "0.053070, 0.058434, 0.070654, 0.098594, 0.16484, 0.34744, 0.91294", \
                        "0.053175, 0.058490, 0.070768, 0.098658, 0.16485, 0.34748, 0.91315");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.041071, 0.042038, 0.045271, 0.055535, 0.085981, 0.17424, 0.43034", \
                        "0.040994, 0.041956, 0.045178, 0.055463, 0.085907, 0.17415, 0.43028", \
                        "0.040868, 0.041819, 0.045044, 0.055330, 0.085774, 0.17402, 0.43012", \
                        "0.040750, 0.041700, 0.044931, 0.055229, 0.085660, 0.17391, 0.43002", \
                        "0.040879, 0.041853, 0.045098, 0.055396, 0.085798, 0.17405, 0.43020", \
                        "0.042705, 0.043683, 0.046946, 0.057226, 0.087568, 0.17581, 0.43202", \
                        "0.051748, 0.052732, 0.055995, 0.066222, 0.096468, 0.18463, 0.44092");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.063427, 0.062395, 0.059200, 0.049270, 0.019521, -0.068095, -0.32397", \
                        "0.063187, 0.062150, 0.058943, 0.049014, 0.019257, -0.068341, -0.32423", \
                        "0.062727, 0.061675, 0.058445, 0.048502, 0.018749, -0.068858, -0.32473", \
                        "0.061993, 0.060907, 0.057637, 0.047673, 0.017907, -0.069703, -0.32558", \
                        "0.061079, 0.059975, 0.056657, 0.046667, 0.016888, -0.070754, -0.32664", \
                        "0.060229, 0.059103, 0.055760, 0.045735, 0.015955, -0.071691, -0.32755", \
                        "0.059545, 0.058402, 0.055020, 0.044978, 0.015184, -0.072463, -0.32831");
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
                    values ("0.36860, 0.39100, 0.43642, 0.51275, 0.68373, 1.1730, 2.5951", \
                        "0.37612, 0.39862, 0.44394, 0.52027, 0.69127, 1.1805, 2.6025", \
                        "0.39410, 0.41656, 0.46194, 0.53816, 0.70914, 1.1984, 2.6204", \
                        "0.43742, 0.45986, 0.50517, 0.58138, 0.75235, 1.2415, 2.6638", \
                        "0.54222, 0.56432, 0.60918, 0.68515, 0.85586, 1.3451, 2.7674", \
                        "0.79864, 0.82041, 0.86450, 0.93954, 1.1101, 1.5992, 3.0218", \
                        "1.4360, 1.4572, 1.5012, 1.5759, 1.7459, 2.2348, 3.6577");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("2.7002, 2.7107, 2.7340, 2.7787, 2.8626, 3.0379, 3.4874", \
                        "2.7025, 2.7131, 2.7364, 2.7812, 2.8652, 3.0406, 3.4901", \
                        "2.7102, 2.7210, 2.7448, 2.7894, 2.8736, 3.0489, 3.4983", \
                        "2.7396, 2.7503, 2.7734, 2.8180, 2.9017, 3.0763, 3.5263", \
                        "2.8292, 2.8399, 2.8630, 2.9076, 2.9912, 3.1650, 3.6140", \
                        "3.0688, 3.0795, 3.1027, 3.1473, 3.2309, 3.4052, 3.8537", \
                        "3.6540, 3.6646, 3.6878, 3.7324, 3.8160, 3.9907, 4.4394");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.10730, 0.11568, 0.13077, 0.17457, 0.38024, 1.0491, 3.0092", \
                        "0.10709, 0.11560, 0.13073, 0.17445, 0.38035, 1.0492, 3.0093", \
                        "0.10713, 0.11551, 0.13040, 0.17443, 0.38038, 1.0493, 3.0093", \
                        "0.10670, 0.11515, 0.13016, 0.17431, 0.38038, 1.0493, 3.0093", \
                        "0.10565, 0.11383, 0.12897, 0.17375, 0.38015, 1.0491, 3.0092", \
                        "0.10309, 0.11130, 0.12684, 0.17279, 0.38030, 1.0494, 3.0094", \
                        "0.10236, 0.11077, 0.12650, 0.17294, 0.38026, 1.0494, 3.0092");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.053238, 0.058291, 0.070717, 0.098552, 0.16480, 0.34740, 0.91306", \
                        "0.053343, 0.058405, 0.070675, 0.098600, 0.16480, 0.34741, 0.91308", \
                        "0.053102, 0.058371, 0.070795, 0.098635, 0.16482, 0.34742, 0.91306", \
                        "0.053260, 0.058413, 0.070718, 0.098559, 0.16483, 0.34747, 0.91310", \
                        "0.053166, 0.058416, 0.070730, 0.098647, 0.16485, 0.34748, 0.91305", \
                        "0.053070, 0.058434, 0.070654, 0.098594, 0.16484, 0.34744, 0.91294", \
                        "0.053175, 0.058490, 0.070768, 0.098658, 0.16485, 0.34748, 0.91315");
                }
            }
        }
    }
}
