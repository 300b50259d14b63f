/* gatelabs standard cells at tt_125C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_125C_1v80_vddl1v40") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v40";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.27508;
        leakage_power () {
            value : 0.27341;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.22977;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.30985;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.28728;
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
            capacitance : 0.0047630;
            rise_capacitance : 0.0047624;
            fall_capacitance : 0.0047636;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023604;
            rise_capacitance : 0.0023566;
            fall_capacitance : 0.0023642;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057572;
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
                    values ("0.098491, 0.11384, 0.15285, 0.25358, 0.51776, 1.2199, 3.0936", \
                        "0.10441, 0.11978, 0.15879, 0.25952, 0.52376, 1.2260, 3.0997", \
                        "0.11825, 0.13353, 0.17240, 0.27334, 0.53780, 1.2402, 3.1140", \
                        "0.15024, 0.16523, 0.20382, 0.30473, 0.56977, 1.2727, 3.1467", \
                        "0.21543, 0.23028, 0.26836, 0.36862, 0.63362, 1.3371, 3.2116", \
                        "0.34378, 0.35863, 0.39618, 0.49536, 0.75937, 1.4628, 3.3377", \
                        "0.60166, 0.61725, 0.65446, 0.75184, 1.0138, 1.7158, 3.5905");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.28182, 0.28958, 0.30687, 0.34247, 0.41666, 0.59097, 1.0463", \
                        "0.28413, 0.29195, 0.30925, 0.34486, 0.41906, 0.59334, 1.0487", \
                        "0.29439, 0.30213, 0.31940, 0.35501, 0.42920, 0.60359, 1.0588", \
                        "0.32466, 0.33238, 0.34964, 0.38521, 0.45942, 0.63382, 1.0891", \
                        "0.39506, 0.40282, 0.42005, 0.45559, 0.52977, 0.70413, 1.1595", \
                        "0.51171, 0.51947, 0.53679, 0.57250, 0.64673, 0.82104, 1.2764", \
                        "0.68950, 0.69725, 0.71456, 0.75023, 0.82463, 0.99948, 1.4556");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074759, 0.094120, 0.14638, 0.28644, 0.66180, 1.6648, 4.3430", \
                        "0.074715, 0.094159, 0.14627, 0.28649, 0.66187, 1.6648, 4.3429", \
                        "0.074747, 0.093968, 0.14625, 0.28652, 0.66177, 1.6647, 4.3430", \
                        "0.074866, 0.094198, 0.14640, 0.28653, 0.66194, 1.6648, 4.3430", \
                        "0.076931, 0.095756, 0.14701, 0.28662, 0.66190, 1.6647, 4.3429", \
                        "0.083364, 0.10027, 0.14883, 0.28725, 0.66214, 1.6648, 4.3430", \
                        "0.094114, 0.10901, 0.15329, 0.28798, 0.66237, 1.6649, 4.3431");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038079, 0.043597, 0.057059, 0.089090, 0.17067, 0.39585, 1.0190", \
                        "0.038063, 0.043591, 0.057073, 0.089100, 0.17064, 0.39591, 1.0184", \
                        "0.038090, 0.043590, 0.057086, 0.089112, 0.17063, 0.39604, 1.0191", \
                        "0.038093, 0.043595, 0.057105, 0.089120, 0.17059, 0.39605, 1.0185", \
                        "0.038081, 0.043578, 0.057083, 0.089126, 0.17065, 0.39588, 1.0189", \
                        "0.038312, 0.043963, 0.057459, 0.089444, 0.17078, 0.39597, 1.0188", \
                        "0.038306, 0.043827, 0.057354, 0.089467, 0.17100, 0.39686, 1.0203");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025692, 0.027146, 0.030923, 0.040738, 0.066615, 0.13537, 0.31706", \
                        "0.025647, 0.027093, 0.030871, 0.040693, 0.066575, 0.13533, 0.31702", \
                        "0.025816, 0.027250, 0.031015, 0.040853, 0.066766, 0.13554, 0.31725", \
                        "0.026947, 0.028353, 0.032090, 0.041918, 0.067883, 0.13672, 0.31847", \
                        "0.030411, 0.031778, 0.035436, 0.045211, 0.071183, 0.14008, 0.32195", \
                        "0.038376, 0.039690, 0.043257, 0.052907, 0.078782, 0.14771, 0.32979", \
                        "0.055058, 0.056340, 0.059808, 0.069273, 0.094911, 0.16371, 0.34615");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038573, 0.037293, 0.033851, 0.024437, -0.0011691, -0.069905, -0.25359", \
                        "0.037871, 0.036591, 0.033147, 0.023732, -0.0018716, -0.070602, -0.25428", \
                        "0.037097, 0.035806, 0.032354, 0.022933, -0.0026690, -0.071393, -0.25506", \
                        "0.036462, 0.035168, 0.031705, 0.022284, -0.0033164, -0.072038, -0.25571", \
                        "0.036717, 0.035425, 0.031958, 0.022524, -0.0030765, -0.071796, -0.25546", \
                        "0.037996, 0.036696, 0.033222, 0.023788, -0.0018178, -0.070529, -0.25419", \
                        "0.040927, 0.039626, 0.036153, 0.026711, 0.0011128, -0.067581, -0.25125");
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
                    values ("0.098491, 0.11384, 0.15285, 0.25358, 0.51776, 1.2199, 3.0936", \
                        "0.10441, 0.11978, 0.15879, 0.25952, 0.52376, 1.2260, 3.0997", \
                        "0.11825, 0.13353, 0.17240, 0.27334, 0.53780, 1.2402, 3.1140", \
                        "0.15024, 0.16523, 0.20382, 0.30473, 0.56977, 1.2727, 3.1467", \
                        "0.21543, 0.23028, 0.26836, 0.36862, 0.63362, 1.3371, 3.2116", \
                        "0.34378, 0.35863, 0.39618, 0.49536, 0.75937, 1.4628, 3.3377", \
                        "0.60166, 0.61725, 0.65446, 0.75184, 1.0138, 1.7158, 3.5905");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.28182, 0.28958, 0.30687, 0.34247, 0.41666, 0.59097, 1.0463", \
                        "0.28413, 0.29195, 0.30925, 0.34486, 0.41906, 0.59334, 1.0487", \
                        "0.29439, 0.30213, 0.31940, 0.35501, 0.42920, 0.60359, 1.0588", \
                        "0.32466, 0.33238, 0.34964, 0.38521, 0.45942, 0.63382, 1.0891", \
                        "0.39506, 0.40282, 0.42005, 0.45559, 0.52977, 0.70413, 1.1595", \
                        "0.51171, 0.51947, 0.53679, 0.57250, 0.64673, 0.82104, 1.2764", \
                        "0.68950, 0.69725, 0.71456, 0.75023, 0.82463, 0.99948, 1.4556");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074759, 0.094120, 0.14638, 0.28644, 0.66180, 1.6648, 4.3430", \
                        "0.074715, 0.094159, 0.14627, 0.28649, 0.66187, 1.6648, 4.3429", \
                        "0.074747, 0.093968, 0.14625, 0.28652, 0.66177, 1.6647, 4.3430", \
                        "0.074866, 0.094198, 0.14640, 0.28653, 0.66194, 1.6648, 4.3430", \
                        "0.076931, 0.095756, 0.14701, 0.28662, 0.66190, 1.6647, 4.3429", \
                        "0.083364, 0.10027, 0.14883, 0.28725, 0.66214, 1.6648, 4.3430", \
                        "0.094114, 0.10901, 0.15329, 0.28798, 0.66237, 1.6649, 4.3431");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038079, 0.043597, 0.057059, 0.089090, 0.17067, 0.39585, 1.0190", \
                        "0.038063, 0.043591, 0.057073, 0.089100, 0.17064, 0.39591, 1.0184", \
                        "0.038090, 0.043590, 0.057086, 0.089112, 0.17063, 0.39604, 1.0191", \
                        "0.038093, 0.043595, 0.057105, 0.089120, 0.17059, 0.39605, 1.0185", \
                        "0.038081, 0.043578, 0.057083, 0.089126, 0.17065, 0.39588, 1.0189", \
                        "0.038312, 0.043963, 0.057459, 0.089444, 0.17078, 0.39597, 1.0188", \
                        "0.038306, 0.043827, 0.057354, 0.089467, 0.17100, 0.39686, 1.0203");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078732, 0.093459, 0.13159, 0.23115, 0.49463, 1.1965, 3.0701", \
                        "0.082149, 0.096926, 0.13537, 0.23556, 0.49941, 1.2016, 3.0753", \
                        "0.091280, 0.10591, 0.14426, 0.24479, 0.50938, 1.2120, 3.0859", \
                        "0.11116, 0.12574, 0.16380, 0.26410, 0.52910, 1.2324, 3.1068", \
                        "0.14261, 0.16158, 0.20655, 0.30894, 0.57371, 1.2775, 3.1526", \
                        "0.19759, 0.22232, 0.28005, 0.40629, 0.68024, 1.3829, 3.2580", \
                        "0.30710, 0.33927, 0.41426, 0.57682, 0.91316, 1.6341, 3.5050");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023343, 0.027226, 0.037040, 0.061958, 0.12680, 0.29851, 0.75553", \
                        "0.027808, 0.031666, 0.041474, 0.066425, 0.13131, 0.30302, 0.76013", \
                        "0.038437, 0.042601, 0.052211, 0.077074, 0.14198, 0.31370, 0.77069", \
                        "0.053165, 0.059443, 0.073632, 0.10227, 0.16690, 0.33852, 0.79554", \
                        "0.068963, 0.078436, 0.10004, 0.14397, 0.22473, 0.39602, 0.85276", \
                        "0.078653, 0.092787, 0.12526, 0.19218, 0.31616, 0.52960, 0.98521", \
                        "0.062121, 0.083028, 0.13141, 0.23216, 0.42089, 0.74832, 1.2933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072769, 0.092622, 0.14556, 0.28633, 0.66189, 1.6647, 4.3430", \
                        "0.072725, 0.092658, 0.14561, 0.28633, 0.66188, 1.6647, 4.3430", \
                        "0.072751, 0.092603, 0.14552, 0.28629, 0.66189, 1.6647, 4.3429", \
                        "0.077600, 0.095786, 0.14578, 0.28629, 0.66190, 1.6647, 4.3429", \
                        "0.10322, 0.12054, 0.16382, 0.29182, 0.66188, 1.6647, 4.3430", \
                        "0.14869, 0.16825, 0.21853, 0.33875, 0.67628, 1.6647, 4.3430", \
                        "0.22354, 0.24703, 0.30716, 0.45143, 0.78123, 1.6910, 4.3429");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021160, 0.025853, 0.038347, 0.071559, 0.16029, 0.39631, 1.0255", \
                        "0.020866, 0.025492, 0.038226, 0.071560, 0.16016, 0.39629, 1.0262", \
                        "0.025593, 0.029202, 0.039917, 0.071510, 0.16031, 0.39630, 1.0252", \
                        "0.039822, 0.044220, 0.054658, 0.080096, 0.16104, 0.39660, 1.0257", \
                        "0.064765, 0.071209, 0.086030, 0.11670, 0.18333, 0.39745, 1.0262", \
                        "0.10971, 0.11959, 0.14091, 0.18504, 0.26955, 0.44742, 1.0269", \
                        "0.19230, 0.20725, 0.24070, 0.30591, 0.42667, 0.64716, 1.1251");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012182, 0.013603, 0.017308, 0.027030, 0.052840, 0.12157, 0.30326", \
                        "0.011987, 0.013417, 0.017156, 0.026936, 0.052796, 0.12155, 0.30326", \
                        "0.011814, 0.013227, 0.016958, 0.026779, 0.052708, 0.12151, 0.30326", \
                        "0.011687, 0.013080, 0.016775, 0.026575, 0.052553, 0.12143, 0.30326", \
                        "0.011726, 0.013085, 0.016723, 0.026440, 0.052369, 0.12131, 0.30328", \
                        "0.012904, 0.014133, 0.017542, 0.026945, 0.052552, 0.12130, 0.30341", \
                        "0.017167, 0.018204, 0.021202, 0.029912, 0.054583, 0.12239, 0.30419");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00079662, -0.00055002, -0.0041533, -0.013790, -0.039538, -0.10831, -0.29198", \
                        "0.00066968, -0.00066794, -0.0042564, -0.013877, -0.039616, -0.10838, -0.29205", \
                        "0.00052639, -0.00080109, -0.0043687, -0.013962, -0.039680, -0.10844, -0.29210", \
                        "0.00045293, -0.00087933, -0.0044473, -0.014025, -0.039722, -0.10847, -0.29213", \
                        "0.00074886, -0.00062541, -0.0042715, -0.013929, -0.039674, -0.10844, -0.29212", \
                        "0.0022168, 0.00074495, -0.0030974, -0.013083, -0.039159, -0.10816, -0.29198", \
                        "0.0066153, 0.0050122, 0.00084513, -0.0097896, -0.036827, -0.10676, -0.29122");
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
                    values ("0.078732, 0.093459, 0.13159, 0.23115, 0.49463, 1.1965, 3.0701", \
                        "0.082149, 0.096926, 0.13537, 0.23556, 0.49941, 1.2016, 3.0753", \
                        "0.091280, 0.10591, 0.14426, 0.24479, 0.50938, 1.2120, 3.0859", \
                        "0.11116, 0.12574, 0.16380, 0.26410, 0.52910, 1.2324, 3.1068", \
                        "0.14261, 0.16158, 0.20655, 0.30894, 0.57371, 1.2775, 3.1526", \
                        "0.19759, 0.22232, 0.28005, 0.40629, 0.68024, 1.3829, 3.2580", \
                        "0.30710, 0.33927, 0.41426, 0.57682, 0.91316, 1.6341, 3.5050");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023343, 0.027226, 0.037040, 0.061958, 0.12680, 0.29851, 0.75553", \
                        "0.027808, 0.031666, 0.041474, 0.066425, 0.13131, 0.30302, 0.76013", \
                        "0.038437, 0.042601, 0.052211, 0.077074, 0.14198, 0.31370, 0.77069", \
                        "0.053165, 0.059443, 0.073632, 0.10227, 0.16690, 0.33852, 0.79554", \
                        "0.068963, 0.078436, 0.10004, 0.14397, 0.22473, 0.39602, 0.85276", \
                        "0.078653, 0.092787, 0.12526, 0.19218, 0.31616, 0.52960, 0.98521", \
                        "0.062121, 0.083028, 0.13141, 0.23216, 0.42089, 0.74832, 1.2933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072769, 0.092622, 0.14556, 0.28633, 0.66189, 1.6647, 4.3430", \
                        "0.072725, 0.092658, 0.14561, 0.28633, 0.66188, 1.6647, 4.3430", \
                        "0.072751, 0.092603, 0.14552, 0.28629, 0.66189, 1.6647, 4.3429", \
                        "0.077600, 0.095786, 0.14578, 0.28629, 0.66190, 1.6647, 4.3429", \
                        "0.10322, 0.12054, 0.16382, 0.29182, 0.66188, 1.6647, 4.3430", \
                        "0.14869, 0.16825, 0.21853, 0.33875, 0.67628, 1.6647, 4.3430", \
                        "0.22354, 0.24703, 0.30716, 0.45143, 0.78123, 1.6910, 4.3429");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021160, 0.025853, 0.038347, 0.071559, 0.16029, 0.39631, 1.0255", \
                        "0.020866, 0.025492, 0.038226, 0.071560, 0.16016, 0.39629, 1.0262", \
                        "0.025593, 0.029202, 0.039917, 0.071510, 0.16031, 0.39630, 1.0252", \
                        "0.039822, 0.044220, 0.054658, 0.080096, 0.16104, 0.39660, 1.0257", \
                        "0.064765, 0.071209, 0.086030, 0.11670, 0.18333, 0.39745, 1.0262", \
                        "0.10971, 0.11959, 0.14091, 0.18504, 0.26955, 0.44742, 1.0269", \
                        "0.19230, 0.20725, 0.24070, 0.30591, 0.42667, 0.64716, 1.1251");
                }
            }
        }
    }
}
