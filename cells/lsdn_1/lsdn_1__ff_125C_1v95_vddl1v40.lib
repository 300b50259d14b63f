/* gatelabs standard cells at ff_125C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_125C_1v95_vddl1v40") {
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
    operating_conditions ("ff_125C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.40321;
        leakage_power () {
            value : 0.70648;
            when : "!A";
        }
        leakage_power () {
            value : 0.099948;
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
            capacitance : 0.0020219;
            rise_capacitance : 0.0020221;
            fall_capacitance : 0.0020216;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10075;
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
                    values ("0.055331, 0.064580, 0.087794, 0.14800, 0.30755, 0.73338, 1.8704", \
                        "0.058810, 0.068059, 0.091339, 0.15161, 0.31123, 0.73708, 1.8742", \
                        "0.065515, 0.074732, 0.098112, 0.15863, 0.31841, 0.74433, 1.8814", \
                        "0.071563, 0.080975, 0.10472, 0.16551, 0.32548, 0.75145, 1.8887", \
                        "0.068302, 0.077988, 0.10182, 0.16295, 0.32361, 0.74968, 1.8869", \
                        "0.031844, 0.042773, 0.067720, 0.12884, 0.28958, 0.71649, 1.8537", \
                        "-0.10012, -0.085742, -0.056207, 0.0071071, 0.16780, 0.59454, 1.7326");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.085642, 0.092898, 0.10944, 0.14807, 0.24654, 0.50824, 1.2071", \
                        "0.091248, 0.098495, 0.11505, 0.15370, 0.25221, 0.51395, 1.2128", \
                        "0.10587, 0.11307, 0.12963, 0.16832, 0.26684, 0.52865, 1.2275", \
                        "0.14172, 0.14890, 0.16547, 0.20430, 0.30299, 0.56480, 1.2638", \
                        "0.21960, 0.22739, 0.24492, 0.28432, 0.38316, 0.64505, 1.3440", \
                        "0.36183, 0.37110, 0.39110, 0.43376, 0.53475, 0.79679, 1.4957", \
                        "0.63060, 0.64258, 0.66731, 0.71562, 0.81965, 1.0834, 1.7827");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031031, 0.042761, 0.074389, 0.15971, 0.38781, 0.99671, 2.6231", \
                        "0.031048, 0.042734, 0.074435, 0.15968, 0.38794, 0.99687, 2.6232", \
                        "0.031319, 0.042894, 0.074400, 0.15970, 0.38794, 0.99672, 2.6233", \
                        "0.032926, 0.044344, 0.075409, 0.16011, 0.38789, 0.99689, 2.6233", \
                        "0.036103, 0.046597, 0.076622, 0.16107, 0.38848, 0.99693, 2.6231", \
                        "0.044375, 0.053520, 0.080646, 0.16214, 0.38953, 0.99775, 2.6233", \
                        "0.061471, 0.070734, 0.093918, 0.16772, 0.39024, 0.99900, 2.6241");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024892, 0.031645, 0.049339, 0.097269, 0.23006, 0.58922, 1.5495", \
                        "0.024858, 0.031649, 0.049334, 0.097235, 0.23008, 0.58940, 1.5495", \
                        "0.024930, 0.031642, 0.049356, 0.097330, 0.23001, 0.58941, 1.5494", \
                        "0.025042, 0.031794, 0.049437, 0.097286, 0.23008, 0.58923, 1.5490", \
                        "0.028611, 0.035157, 0.052008, 0.098326, 0.23021, 0.58934, 1.5491", \
                        "0.037103, 0.043633, 0.060310, 0.10512, 0.23355, 0.58983, 1.5494", \
                        "0.051796, 0.058904, 0.075516, 0.11757, 0.23975, 0.59345, 1.5501");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0036001, 0.0044793, 0.0067255, 0.012587, 0.028173, 0.069787, 0.18091", \
                        "0.0034920, 0.0043691, 0.0066237, 0.012500, 0.028093, 0.069709, 0.18083", \
                        "0.0033153, 0.0041866, 0.0064512, 0.012353, 0.027963, 0.069586, 0.18071", \
                        "0.0031426, 0.0040034, 0.0062611, 0.012180, 0.027818, 0.069451, 0.18058", \
                        "0.0030657, 0.0039145, 0.0061600, 0.012083, 0.027737, 0.069397, 0.18053", \
                        "0.0032851, 0.0041157, 0.0063360, 0.012240, 0.027900, 0.069578, 0.18074", \
                        "0.0042378, 0.0050474, 0.0072300, 0.013086, 0.028719, 0.070413, 0.18159");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0078111, 0.0070565, 0.0049561, -0.00082584, -0.016393, -0.058003, -0.16913", \
                        "0.0076761, 0.0069202, 0.0048206, -0.00095682, -0.016521, -0.058133, -0.16925", \
                        "0.0075375, 0.0067793, 0.0046786, -0.0010901, -0.016647, -0.058254, -0.16937", \
                        "0.0074242, 0.0066604, 0.0045619, -0.0011864, -0.016720, -0.058315, -0.16943", \
                        "0.0074199, 0.0066437, 0.0045397, -0.0011889, -0.016695, -0.058265, -0.16937", \
                        "0.0077148, 0.0069198, 0.0047974, -0.00093761, -0.016422, -0.057973, -0.16907", \
                        "0.0087406, 0.0079244, 0.0057674, 0.0000021105, -0.015484, -0.057027, -0.16811");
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
                    values ("0.055331, 0.064580, 0.087794, 0.14800, 0.30755, 0.73338, 1.8704", \
                        "0.058810, 0.068059, 0.091339, 0.15161, 0.31123, 0.73708, 1.8742", \
                        "0.065515, 0.074732, 0.098112, 0.15863, 0.31841, 0.74433, 1.8814", \
                        "0.071563, 0.080975, 0.10472, 0.16551, 0.32548, 0.75145, 1.8887", \
                        "0.068302, 0.077988, 0.10182, 0.16295, 0.32361, 0.74968, 1.8869", \
                        "0.031844, 0.042773, 0.067720, 0.12884, 0.28958, 0.71649, 1.8537", \
                        "-0.10012, -0.085742, -0.056207, 0.0071071, 0.16780, 0.59454, 1.7326");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.085642, 0.092898, 0.10944, 0.14807, 0.24654, 0.50824, 1.2071", \
                        "0.091248, 0.098495, 0.11505, 0.15370, 0.25221, 0.51395, 1.2128", \
                        "0.10587, 0.11307, 0.12963, 0.16832, 0.26684, 0.52865, 1.2275", \
                        "0.14172, 0.14890, 0.16547, 0.20430, 0.30299, 0.56480, 1.2638", \
                        "0.21960, 0.22739, 0.24492, 0.28432, 0.38316, 0.64505, 1.3440", \
                        "0.36183, 0.37110, 0.39110, 0.43376, 0.53475, 0.79679, 1.4957", \
                        "0.63060, 0.64258, 0.66731, 0.71562, 0.81965, 1.0834, 1.7827");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031031, 0.042761, 0.074389, 0.15971, 0.38781, 0.99671, 2.6231", \
                        "0.031048, 0.042734, 0.074435, 0.15968, 0.38794, 0.99687, 2.6232", \
                        "0.031319, 0.042894, 0.074400, 0.15970, 0.38794, 0.99672, 2.6233", \
                        "0.032926, 0.044344, 0.075409, 0.16011, 0.38789, 0.99689, 2.6233", \
                        "0.036103, 0.046597, 0.076622, 0.16107, 0.38848, 0.99693, 2.6231", \
                        "0.044375, 0.053520, 0.080646, 0.16214, 0.38953, 0.99775, 2.6233", \
                        "0.061471, 0.070734, 0.093918, 0.16772, 0.39024, 0.99900, 2.6241");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024892, 0.031645, 0.049339, 0.097269, 0.23006, 0.58922, 1.5495", \
                        "0.024858, 0.031649, 0.049334, 0.097235, 0.23008, 0.58940, 1.5495", \
                        "0.024930, 0.031642, 0.049356, 0.097330, 0.23001, 0.58941, 1.5494", \
                        "0.025042, 0.031794, 0.049437, 0.097286, 0.23008, 0.58923, 1.5490", \
                        "0.028611, 0.035157, 0.052008, 0.098326, 0.23021, 0.58934, 1.5491", \
                        "0.037103, 0.043633, 0.060310, 0.10512, 0.23355, 0.58983, 1.5494", \
                        "0.051796, 0.058904, 0.075516, 0.11757, 0.23975, 0.59345, 1.5501");
                }
            }
        }
    }
}
