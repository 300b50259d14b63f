/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__ff_n40C_1v95") {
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
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 0.018704;
        leakage_power () {
            value : 0.013168;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.016363;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.020168;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.025116;
            when : "A&SLEEP";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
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
            capacitance : 0.0019793;
            rise_capacitance : 0.0019793;
            fall_capacitance : 0.0019792;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020380;
            rise_capacitance : 0.0020382;
            fall_capacitance : 0.0020378;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.066395;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078121, 0.091121, 0.12517, 0.21441, 0.45106, 1.0822, 2.7671", \
                        "0.081951, 0.094921, 0.12890, 0.21824, 0.45502, 1.0862, 2.7712", \
                        "0.089914, 0.10279, 0.13681, 0.22632, 0.46325, 1.0946, 2.7796", \
                        "0.099786, 0.11265, 0.14663, 0.23618, 0.47335, 1.1048, 2.7899", \
                        "0.10741, 0.12028, 0.15411, 0.24359, 0.48097, 1.1127, 2.7979", \
                        "0.10238, 0.11537, 0.14920, 0.23860, 0.47597, 1.1079, 2.7933", \
                        "0.057680, 0.071952, 0.10692, 0.19654, 0.43396, 1.0660, 2.7517");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060219, 0.064210, 0.073798, 0.096637, 0.15397, 0.30532, 0.70886", \
                        "0.065018, 0.069004, 0.078611, 0.10144, 0.15879, 0.31013, 0.71367", \
                        "0.077165, 0.081160, 0.090772, 0.11363, 0.17100, 0.32235, 0.72588", \
                        "0.10376, 0.10791, 0.11772, 0.14073, 0.19812, 0.34947, 0.75297", \
                        "0.14775, 0.15236, 0.16305, 0.18719, 0.24550, 0.39679, 0.80026", \
                        "0.21950, 0.22512, 0.23780, 0.26427, 0.32354, 0.47551, 0.87914", \
                        "0.34749, 0.35469, 0.37069, 0.40273, 0.46628, 0.61826, 1.0222");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054255, 0.071696, 0.11856, 0.24320, 0.57604, 1.4648, 3.8376", \
                        "0.054252, 0.071731, 0.11853, 0.24310, 0.57610, 1.4647, 3.8377", \
                        "0.054280, 0.071700, 0.11853, 0.24337, 0.57605, 1.4648, 3.8377", \
                        "0.054492, 0.071894, 0.11864, 0.24339, 0.57609, 1.4648, 3.8378", \
                        "0.054976, 0.072223, 0.11871, 0.24337, 0.57609, 1.4646, 3.8377", \
                        "0.057038, 0.073508, 0.11908, 0.24367, 0.57627, 1.4646, 3.8378", \
                        "0.064587, 0.079858, 0.12282, 0.24460, 0.57667, 1.4651, 3.8379");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020491, 0.024337, 0.034311, 0.060973, 0.13472, 0.33602, 0.87462", \
                        "0.020491, 0.024336, 0.034303, 0.060969, 0.13472, 0.33602, 0.87464", \
                        "0.020509, 0.024349, 0.034311, 0.060970, 0.13473, 0.33600, 0.87462", \
                        "0.021738, 0.025506, 0.035219, 0.061384, 0.13482, 0.33594, 0.87461", \
                        "0.025853, 0.029523, 0.038941, 0.064314, 0.13635, 0.33619, 0.87456", \
                        "0.033407, 0.037365, 0.046667, 0.070284, 0.13895, 0.33772, 0.87506", \
                        "0.044845, 0.049813, 0.060614, 0.084167, 0.14684, 0.33899, 0.87655");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010884, 0.012535, 0.016872, 0.028270, 0.058554, 0.13928, 0.35406", \
                        "0.010683, 0.012328, 0.016664, 0.028076, 0.058372, 0.13911, 0.35389", \
                        "0.010403, 0.012038, 0.016371, 0.027803, 0.058131, 0.13888, 0.35369", \
                        "0.010221, 0.011848, 0.016168, 0.027604, 0.057962, 0.13874, 0.35358", \
                        "0.010385, 0.012003, 0.016306, 0.027734, 0.058109, 0.13892, 0.35383", \
                        "0.011427, 0.013038, 0.017330, 0.028740, 0.059107, 0.13997, 0.35503", \
                        "0.014940, 0.016515, 0.020734, 0.032071, 0.062400, 0.14328, 0.35860");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014083, 0.012502, 0.0082725, -0.0030397, -0.033260, -0.11398, -0.32955", \
                        "0.013913, 0.012335, 0.0081078, -0.0032025, -0.033424, -0.11414, -0.32971", \
                        "0.013770, 0.012197, 0.0079792, -0.0033216, -0.033538, -0.11425, -0.32982", \
                        "0.013757, 0.012190, 0.0079853, -0.0032974, -0.033501, -0.11421, -0.32977", \
                        "0.014088, 0.012530, 0.0083250, -0.0029432, -0.033125, -0.11382, -0.32939", \
                        "0.015342, 0.013769, 0.0095632, -0.0017048, -0.031891, -0.11257, -0.32812", \
                        "0.019030, 0.017441, 0.013210, 0.0019204, -0.028282, -0.10899, -0.32456");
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
                    values ("0.078121, 0.091121, 0.12517, 0.21441, 0.45106, 1.0822, 2.7671", \
                        "0.081951, 0.094921, 0.12890, 0.21824, 0.45502, 1.0862, 2.7712", \
                        "0.089914, 0.10279, 0.13681, 0.22632, 0.46325, 1.0946, 2.7796", \
                        "0.099786, 0.11265, 0.14663, 0.23618, 0.47335, 1.1048, 2.7899", \
                        "0.10741, 0.12028, 0.15411, 0.24359, 0.48097, 1.1127, 2.7979", \
                        "0.10238, 0.11537, 0.14920, 0.23860, 0.47597, 1.1079, 2.7933", \
                        "0.057680, 0.071952, 0.10692, 0.19654, 0.43396, 1.0660, 2.7517");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060219, 0.064210, 0.073798, 0.096637, 0.15397, 0.30532, 0.70886", \
                        "0.065018, 0.069004, 0.078611, 0.10144, 0.15879, 0.31013, 0.71367", \
                        "0.077165, 0.081160, 0.090772, 0.11363, 0.17100, 0.32235, 0.72588", \
                        "0.10376, 0.10791, 0.11772, 0.14073, 0.19812, 0.34947, 0.75297", \
                        "0.14775, 0.15236, 0.16305, 0.18719, 0.24550, 0.39679, 0.80026", \
                        "0.21950, 0.22512, 0.23780, 0.26427, 0.32354, 0.47551, 0.87914", \
                        "0.34749, 0.35469, 0.37069, 0.40273, 0.46628, 0.61826, 1.0222");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054255, 0.071696, 0.11856, 0.24320, 0.57604, 1.4648, 3.8376", \
                        "0.054252, 0.071731, 0.11853, 0.24310, 0.57610, 1.4647, 3.8377", \
                        "0.054280, 0.071700, 0.11853, 0.24337, 0.57605, 1.4648, 3.8377", \
                        "0.054492, 0.071894, 0.11864, 0.24339, 0.57609, 1.4648, 3.8378", \
                        "0.054976, 0.072223, 0.11871, 0.24337, 0.57609, 1.4646, 3.8377", \
                        "0.057038, 0.073508, 0.11908, 0.24367, 0.57627, 1.4646, 3.8378", \
                        "0.064587, 0.079858, 0.12282, 0.24460, 0.57667, 1.4651, 3.8379");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020491, 0.024337, 0.034311, 0.060973, 0.13472, 0.33602, 0.87462", \
                        "0.020491, 0.024336, 0.034303, 0.060969, 0.13472, 0.33602, 0.87464", \
                        "0.020509, 0.024349, 0.034311, 0.060970, 0.13473, 0.33600, 0.87462", \
                        "0.021738, 0.025506, 0.035219, 0.061384, 0.13482, 0.33594, 0.87461", \
                        "0.025853, 0.029523, 0.038941, 0.064314, 0.13635, 0.33619, 0.87456", \
                        "0.033407, 0.037365, 0.046667, 0.070284, 0.13895, 0.33772, 0.87506", \
                        "0.044845, 0.049813, 0.060614, 0.084167, 0.14684, 0.33899, 0.87655");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046102, 0.059307, 0.093522, 0.18296, 0.41971, 1.0510, 2.7360", \
                        "0.049648, 0.062794, 0.097141, 0.18702, 0.42422, 1.0557, 2.7408", \
                        "0.060476, 0.073301, 0.10735, 0.19726, 0.43492, 1.0668, 2.7521", \
                        "0.086529, 0.10052, 0.13372, 0.22289, 0.46041, 1.0927, 2.7784", \
                        "0.12914, 0.14941, 0.19378, 0.28535, 0.52142, 1.1533, 2.8392", \
                        "0.20050, 0.22907, 0.29292, 0.42077, 0.66666, 1.2956, 2.9804", \
                        "0.33550, 0.37270, 0.45928, 0.64133, 0.98346, 1.6310, 3.3097");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015432, 0.018561, 0.026720, 0.048066, 0.10476, 0.25590, 0.65930", \
                        "0.019569, 0.022712, 0.030908, 0.052314, 0.10904, 0.26021, 0.66352", \
                        "0.025332, 0.030157, 0.040409, 0.062066, 0.11880, 0.26989, 0.67336", \
                        "0.029801, 0.037231, 0.053029, 0.083217, 0.14140, 0.29246, 0.69569", \
                        "0.027633, 0.038887, 0.063007, 0.10934, 0.19078, 0.34478, 0.74760", \
                        "0.0053099, 0.022090, 0.058367, 0.12851, 0.25282, 0.46230, 0.86811", \
                        "-0.072766, -0.047358, 0.0073560, 0.11276, 0.30076, 0.61939, 1.1471");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053996, 0.071604, 0.11847, 0.24333, 0.57597, 1.4647, 3.8378", \
                        "0.053802, 0.071573, 0.11854, 0.24333, 0.57612, 1.4647, 3.8378", \
                        "0.054135, 0.071076, 0.11842, 0.24336, 0.57597, 1.4647, 3.8378", \
                        "0.065718, 0.079556, 0.12063, 0.24338, 0.57613, 1.4648, 3.8376", \
                        "0.091898, 0.10930, 0.14722, 0.25198, 0.57598, 1.4647, 3.8377", \
                        "0.13378, 0.15724, 0.21001, 0.31650, 0.59470, 1.4648, 3.8378", \
                        "0.20406, 0.23498, 0.30871, 0.45868, 0.74000, 1.4966, 3.8378");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011054, 0.015007, 0.025617, 0.053886, 0.12946, 0.33115, 0.86981", \
                        "0.012233, 0.015659, 0.025611, 0.053900, 0.12946, 0.33116, 0.86997", \
                        "0.018681, 0.022038, 0.030009, 0.054812, 0.12946, 0.33121, 0.86983", \
                        "0.030371, 0.035165, 0.045880, 0.067689, 0.13205, 0.33121, 0.86998", \
                        "0.050602, 0.057912, 0.073655, 0.10434, 0.16239, 0.33606, 0.87002", \
                        "0.087412, 0.097990, 0.12115, 0.16682, 0.24905, 0.40138, 0.87612", \
                        "0.15793, 0.17352, 0.20693, 0.27337, 0.39543, 0.60735, 1.0096");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098510, 0.011522, 0.015881, 0.027300, 0.057604, 0.13835, 0.35315", \
                        "0.0096614, 0.011327, 0.015708, 0.027187, 0.057547, 0.13832, 0.35314", \
                        "0.0095495, 0.011181, 0.015525, 0.027016, 0.057441, 0.13827, 0.35313", \
                        "0.0095868, 0.011180, 0.015450, 0.026862, 0.057288, 0.13818, 0.35310", \
                        "0.0099319, 0.011473, 0.015655, 0.026915, 0.057197, 0.13807, 0.35306", \
                        "0.011024, 0.012486, 0.016514, 0.027540, 0.057501, 0.13810, 0.35308", \
                        "0.014068, 0.015345, 0.019065, 0.029661, 0.059009, 0.13894, 0.35352");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0011918, -0.0027217, -0.0068935, -0.018165, -0.048374, -0.12910, -0.34469", \
                        "-0.0013120, -0.0028123, -0.0069318, -0.018151, -0.048327, -0.12904, -0.34462", \
                        "-0.0015188, -0.0030008, -0.0070679, -0.018213, -0.048332, -0.12901, -0.34458", \
                        "-0.0017092, -0.0032154, -0.0072819, -0.018363, -0.048401, -0.12903, -0.34458", \
                        "-0.0016064, -0.0031999, -0.0073887, -0.018528, -0.048518, -0.12908, -0.34459", \
                        "-0.00060888, -0.0023621, -0.0068500, -0.018337, -0.048519, -0.12910, -0.34460", \
                        "0.0026022, 0.00062415, -0.0043610, -0.016687, -0.047694, -0.12874, -0.34443");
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
                    values ("0.046102, 0.059307, 0.093522, 0.18296, 0.41971, 1.0510, 2.7360", \
                        "0.049648, 0.062794, 0.097141, 0.18702, 0.42422, 1.0557, 2.7408", \
                        "0.060476, 0.073301, 0.10735, 0.19726, 0.43492, 1.0668, 2.7521", \
                        "0.086529, 0.10052, 0.13372, 0.22289, 0.46041, 1.0927, 2.7784", \
                        "0.12914, 0.14941, 0.19378, 0.28535, 0.52142, 1.1533, 2.8392", \
                        "0.20050, 0.22907, 0.29292, 0.42077, 0.66666, 1.2956, 2.9804", \
                        "0.33550, 0.37270, 0.45928, 0.64133, 0.98346, 1.6310, 3.3097");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015432, 0.018561, 0.026720, 0.048066, 0.10476, 0.25590, 0.65930", \
                        "0.019569, 0.022712, 0.030908, 0.052314, 0.10904, 0.26021, 0.66352", \
                        "0.025332, 0.030157, 0.040409, 0.062066, 0.11880, 0.26989, 0.67336", \
                        "0.029801, 0.037231, 0.053029, 0.083217, 0.14140, 0.29246, 0.69569", \
                        "0.027633, 0.038887, 0.063007, 0.10934, 0.19078, 0.34478, 0.74760", \
                        "0.0053099, 0.022090, 0.058367, 0.12851, 0.25282, 0.46230, 0.86811", \
                        "-0.072766, -0.047358, 0.0073560, 0.11276, 0.30076, 0.61939, 1.1471");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053996, 0.071604, 0.11847, 0.24333, 0.57597, 1.4647, 3.8378", \
                        "0.053802, 0.071573, 0.11854, 0.24333, 0.57612, 1.4647, 3.8378", \
                        "0.054135, 0.071076, 0.11842, 0.24336, 0.57597, 1.4647, 3.8378", \
                        "0.065718, 0.079556, 0.12063, 0.24338, 0.57613, 1.4648, 3.8376", \
                        "0.091898, 0.10930, 0.14722, 0.25198, 0.57598, 1.4647, 3.8377", \
                        "0.13378, 0.15724, 0.21001, 0.31650, 0.59470, 1.4648, 3.8378", \
                        "0.20406, 0.23498, 0.30871, 0.45868, 0.74000, 1.4966, 3.8378");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011054, 0.015007, 0.025617, 0.053886, 0.12946, 0.33115, 0.86981", \
                        "0.012233, 0.015659, 0.025611, 0.053900, 0.12946, 0.33116, 0.86997", \
                        "0.018681, 0.022038, 0.030009, 0.054812, 0.12946, 0.33121, 0.86983", \
                        "0.030371, 0.035165, 0.045880, 0.067689, 0.13205, 0.33121, 0.86998", \
                        "0.050602, 0.057912, 0.073655, 0.10434, 0.16239, 0.33606, 0.87002", \
                        "0.087412, 0.097990, 0.12115, 0.16682, 0.24905, 0.40138, 0.87612", \
                        "0.15793, 0.17352, 0.20693, 0.27337, 0.39543, 0.60735, 1.0096");
                }
            }
        }
    }
}
