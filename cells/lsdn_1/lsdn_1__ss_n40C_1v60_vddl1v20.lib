/* gatelabs standard cells at ss_n40C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_n40C_1v60_vddl1v20") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v20";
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0029451;
        leakage_power () {
            value : 0.0028842;
            when : "!A";
        }
        leakage_power () {
            value : 0.0030060;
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
            capacitance : 0.0017873;
            rise_capacitance : 0.0017872;
            fall_capacitance : 0.0017874;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.010353;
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
                    values ("0.28817, 0.36753, 0.57489, 1.1240, 2.5892, 6.5027, 16.954", \
                        "0.29417, 0.37384, 0.58184, 1.1312, 2.5961, 6.5094, 16.960", \
                        "0.30697, 0.38678, 0.59586, 1.1465, 2.6117, 6.5245, 16.975", \
                        "0.33840, 0.41822, 0.62791, 1.1804, 2.6468, 6.5596, 17.010", \
                        "0.40416, 0.48370, 0.69345, 1.2471, 2.7155, 6.6292, 17.079", \
                        "0.51843, 0.59843, 0.80745, 1.3610, 2.8309, 6.7464, 17.197", \
                        "0.71304, 0.79287, 1.0035, 1.5583, 3.0283, 6.9451, 17.397");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.67407, 0.69824, 0.74900, 0.85495, 1.1043, 1.7586, 3.5064", \
                        "0.67620, 0.70032, 0.75124, 0.85719, 1.1066, 1.7609, 3.5089", \
                        "0.68882, 0.71313, 0.76396, 0.86995, 1.1192, 1.7736, 3.5215", \
                        "0.73247, 0.75656, 0.80722, 0.91328, 1.1627, 1.8170, 3.5649", \
                        "0.84662, 0.87068, 0.92133, 1.0273, 1.2767, 1.9309, 3.6788", \
                        "1.1197, 1.1437, 1.1943, 1.3003, 1.5497, 2.2039, 3.9514", \
                        "1.7555, 1.7796, 1.8302, 1.9365, 2.1862, 2.8401, 4.5878");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24073, 0.34715, 0.63137, 1.3905, 3.4176, 8.8309, 23.286", \
                        "0.24072, 0.34716, 0.63134, 1.3905, 3.4176, 8.8308, 23.286", \
                        "0.24068, 0.34710, 0.63136, 1.3905, 3.4176, 8.8308, 23.286", \
                        "0.24072, 0.34714, 0.63137, 1.3905, 3.4176, 8.8309, 23.286", \
                        "0.24065, 0.34714, 0.63140, 1.3905, 3.4176, 8.8309, 23.286", \
                        "0.24465, 0.34997, 0.63214, 1.3905, 3.4176, 8.8310, 23.286", \
                        "0.24738, 0.35401, 0.63851, 1.3940, 3.4176, 8.8307, 23.286");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.098247, 0.11493, 0.15555, 0.26377, 0.57498, 1.4477, 3.7945", \
                        "0.098325, 0.11486, 0.15551, 0.26378, 0.57504, 1.4476, 3.7945", \
                        "0.098494, 0.11481, 0.15561, 0.26383, 0.57505, 1.4477, 3.7945", \
                        "0.098431, 0.11491, 0.15565, 0.26377, 0.57503, 1.4477, 3.7944", \
                        "0.098504, 0.11492, 0.15552, 0.26375, 0.57506, 1.4477, 3.7945", \
                        "0.098717, 0.11528, 0.15586, 0.26362, 0.57503, 1.4477, 3.7944", \
                        "0.098955, 0.11540, 0.15607, 0.26375, 0.57503, 1.4477, 3.7945");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0026443, 0.0032655, 0.0048801, 0.0091591, 0.013464, 0.051179, 0.13268", \
                        "0.0026386, 0.0032632, 0.0048852, 0.0091648, 0.013487, 0.051179, 0.13263", \
                        "0.0026178, 0.0032381, 0.0048732, 0.0091705, 0.013541, 0.051180, 0.13267", \
                        "0.0025839, 0.0032062, 0.0048434, 0.0091542, 0.013659, 0.051177, 0.13276", \
                        "0.0025379, 0.0031585, 0.0047934, 0.0091158, 0.013976, 0.051167, 0.13271", \
                        "0.0024804, 0.0030991, 0.0047345, 0.0090603, 0.014907, 0.051138, 0.13274", \
                        "0.0024157, 0.0030320, 0.0046627, 0.0089869, 0.017184, 0.051084, 0.13272");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0055115, 0.0049383, 0.0033700, -0.00090159, -0.012359, -0.042944, -0.12460", \
                        "0.0054491, 0.0048718, 0.0032964, -0.00097345, -0.012423, -0.043017, -0.12466", \
                        "0.0053492, 0.0047723, 0.0031969, -0.0010497, -0.012511, -0.043100, -0.12476", \
                        "0.0052691, 0.0046941, 0.0031297, -0.0011355, -0.012601, -0.043185, -0.12486", \
                        "0.0052135, 0.0046374, 0.0030721, -0.0011928, -0.012651, -0.043233, -0.12489", \
                        "0.0051713, 0.0045951, 0.0030257, -0.0012355, -0.012682, -0.043273, -0.12493", \
                        "0.0051282, 0.0045476, 0.0029740, -0.0012804, -0.012715, -0.043296, -0.12496");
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
                    values ("0.28817, 0.36753, 0.57489, 1.1240, 2.5892, 6.5027, 16.954", \
                        "0.29417, 0.37384, 0.58184, 1.1312, 2.5961, 6.5094, 16.960", \
                        "0.30697, 0.38678, 0.59586, 1.1465, 2.6117, 6.5245, 16.975", \
                        "0.33840, 0.41822, 0.62791, 1.1804, 2.6468, 6.5596, 17.010", \
                        "0.40416, 0.48370, 0.69345, 1.2471, 2.7155, 6.6292, 17.079", \
                        "0.51843, 0.59843, 0.80745, 1.3610, 2.8309, 6.7464, 17.197", \
                        "0.71304, 0.79287, 1.0035, 1.5583, 3.0283, 6.9451, 17.397");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.67407, 0.69824, 0.74900, 0.85495, 1.1043, 1.7586, 3.5064", \
                        "0.67620, 0.70032, 0.75124, 0.85719, 1.1066, 1.7609, 3.5089", \
                        "0.68882, 0.71313, 0.76396, 0.86995, 1.1192, 1.7736, 3.5215", \
                        "0.73247, 0.75656, 0.80722, 0.91328, 1.1627, 1.8170, 3.5649", \
                        "0.84662, 0.87068, 0.92133, 1.0273, 1.2767, 1.9309, 3.6788", \
                        "1.1197, 1.1437, 1.1943, 1.3003, 1.5497, 2.2039, 3.9514", \
                        "1.7555, 1.7796, 1.8302, 1.9365, 2.1862, 2.8401, 4.5878");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24073, 0.34715, 0.63137, 1.3905, 3.4176, 8.8309, 23.286", \
                        "0.24072, 0.34716, 0.63134, 1.3905, 3.4176, 8.8308, 23.286", \
                        "0.24068, 0.34710, 0.63136, 1.3905, 3.4176, 8.8308, 23.286", \
                        "0.24072, 0.34714, 0.63137, 1.3905, 3.4176, 8.8309, 23.286", \
                        "0.24065, 0.34714, 0.63140, 1.3905, 3.4176, 8.8309, 23.286", \
                        "0.24465, 0.34997, 0.63214, 1.3905, 3.4176, 8.8310, 23.286", \
                        "0.24738, 0.35401, 0.63851, 1.3940, 3.4176, 8.8307, 23.286");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.098247, 0.11493, 0.15555, 0.26377, 0.57498, 1.4477, 3.7945", \
                        "0.098325, 0.11486, 0.15551, 0.26378, 0.57504, 1.4476, 3.7945", \
                        "0.098494, 0.11481, 0.15561, 0.26383, 0.57505, 1.4477, 3.7945", \
                        "0.098431, 0.11491, 0.15565, 0.26377, 0.57503, 1.4477, 3.7944", \
                        "0.098504, 0.11492, 0.15552, 0.26375, 0.57506, 1.4477, 3.7945", \
                        "0.098717, 0.11528, 0.15586, 0.26362, 0.57503, 1.4477, 3.7944", \
                        "0.098955, 0.11540, 0.15607, 0.26375, 0.57503, 1.4477, 3.7945");
                }
            }
        }
    }
}
