/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__ss_n40C_1v60") {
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
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.0069587;
        leakage_power () {
            value : 0.0080481;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0055867;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0081467;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0060533;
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
            capacitance : 0.0018011;
            rise_capacitance : 0.0018014;
            fall_capacitance : 0.0018008;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0018597;
            rise_capacitance : 0.0018601;
            fall_capacitance : 0.0018594;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.026999;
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
                    values ("0.19249, 0.22620, 0.31494, 0.54910, 1.1720, 2.8341, 7.2722", \
                        "0.19841, 0.23218, 0.32098, 0.55525, 1.1781, 2.8402, 7.2783", \
                        "0.21204, 0.24572, 0.33456, 0.56915, 1.1923, 2.8544, 7.2925", \
                        "0.24402, 0.27758, 0.36638, 0.60133, 1.2250, 2.8874, 7.3256", \
                        "0.30638, 0.33982, 0.42846, 0.66347, 1.2876, 2.9505, 7.3889", \
                        "0.41390, 0.44736, 0.53591, 0.77084, 1.3953, 3.0587, 7.4974", \
                        "0.59945, 0.63278, 0.72118, 0.95593, 1.5804, 3.2442, 7.6834");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13576, 0.14338, 0.16184, 0.20660, 0.32093, 0.62405, 1.4324", \
                        "0.14277, 0.15038, 0.16884, 0.21360, 0.32794, 0.63104, 1.4393", \
                        "0.15981, 0.16741, 0.18589, 0.23065, 0.34499, 0.64806, 1.4564", \
                        "0.20060, 0.20821, 0.22671, 0.27147, 0.38581, 0.68888, 1.4973", \
                        "0.29621, 0.30388, 0.32241, 0.36724, 0.48160, 0.78474, 1.5931", \
                        "0.50544, 0.51362, 0.53302, 0.57861, 0.69303, 0.99610, 1.8044", \
                        "0.91182, 0.92147, 0.94347, 0.99210, 1.1082, 1.4119, 2.2197");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12776, 0.16998, 0.28313, 0.58464, 1.3899, 3.5398, 9.2807", \
                        "0.12789, 0.16993, 0.28316, 0.58472, 1.3899, 3.5398, 9.2807", \
                        "0.12788, 0.17019, 0.28314, 0.58474, 1.3899, 3.5398, 9.2807", \
                        "0.12779, 0.17019, 0.28319, 0.58471, 1.3899, 3.5398, 9.2807", \
                        "0.12804, 0.17024, 0.28309, 0.58478, 1.3899, 3.5398, 9.2807", \
                        "0.12814, 0.17040, 0.28345, 0.58497, 1.3900, 3.5398, 9.2807", \
                        "0.12897, 0.17102, 0.28360, 0.58523, 1.3902, 3.5398, 9.2807");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035997, 0.043509, 0.063265, 0.11618, 0.26253, 0.65968, 1.7217", \
                        "0.035952, 0.043547, 0.063260, 0.11618, 0.26253, 0.65967, 1.7216", \
                        "0.035945, 0.043499, 0.063221, 0.11618, 0.26248, 0.65967, 1.7216", \
                        "0.035971, 0.043513, 0.063194, 0.11618, 0.26253, 0.65965, 1.7216", \
                        "0.036039, 0.043586, 0.063267, 0.11620, 0.26252, 0.65956, 1.7216", \
                        "0.039290, 0.046723, 0.066064, 0.11779, 0.26281, 0.65968, 1.7217", \
                        "0.049362, 0.056967, 0.075588, 0.12490, 0.26650, 0.66072, 1.7215");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0071471, 0.0082469, 0.011146, 0.018800, 0.039125, 0.088401, 0.18040", \
                        "0.0071050, 0.0082048, 0.011106, 0.018765, 0.039091, 0.088385, 0.18044", \
                        "0.0070138, 0.0081117, 0.011014, 0.018683, 0.039019, 0.088364, 0.18056", \
                        "0.0068677, 0.0079614, 0.010863, 0.018544, 0.038902, 0.088366, 0.18088", \
                        "0.0067111, 0.0078015, 0.010698, 0.018384, 0.038765, 0.088545, 0.18195", \
                        "0.0065917, 0.0076768, 0.010565, 0.018247, 0.038650, 0.089204, 0.18514", \
                        "0.0065035, 0.0075865, 0.010468, 0.018136, 0.038552, 0.090582, 0.19295");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091931, 0.0081273, 0.0052764, -0.0023415, -0.022688, -0.077024, -0.22214", \
                        "0.0091368, 0.0080707, 0.0052190, -0.0023997, -0.022747, -0.077084, -0.22220", \
                        "0.0090596, 0.0079940, 0.0051430, -0.0024765, -0.022825, -0.077163, -0.22228", \
                        "0.0089757, 0.0079126, 0.0050673, -0.0025491, -0.022896, -0.077236, -0.22235", \
                        "0.0088887, 0.0078308, 0.0049923, -0.0026129, -0.022954, -0.077292, -0.22241", \
                        "0.0087954, 0.0077417, 0.0049141, -0.0026775, -0.023003, -0.077333, -0.22245", \
                        "0.0087132, 0.0076600, 0.0048372, -0.0027409, -0.023053, -0.077370, -0.22248");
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
                    values ("0.19249, 0.22620, 0.31494, 0.54910, 1.1720, 2.8341, 7.2722", \
                        "0.19841, 0.23218, 0.32098, 0.55525, 1.1781, 2.8402, 7.2783", \
                        "0.21204, 0.24572, 0.33456, 0.56915, 1.1923, 2.8544, 7.2925", \
                        "0.24402, 0.27758, 0.36638, 0.60133, 1.2250, 2.8874, 7.3256", \
                        "0.30638, 0.33982, 0.42846, 0.66347, 1.2876, 2.9505, 7.3889", \
                        "0.41390, 0.44736, 0.53591, 0.77084, 1.3953, 3.0587, 7.4974", \
                        "0.59945, 0.63278, 0.72118, 0.95593, 1.5804, 3.2442, 7.6834");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13576, 0.14338, 0.16184, 0.20660, 0.32093, 0.62405, 1.4324", \
                        "0.14277, 0.15038, 0.16884, 0.21360, 0.32794, 0.63104, 1.4393", \
                        "0.15981, 0.16741, 0.18589, 0.23065, 0.34499, 0.64806, 1.4564", \
                        "0.20060, 0.20821, 0.22671, 0.27147, 0.38581, 0.68888, 1.4973", \
                        "0.29621, 0.30388, 0.32241, 0.36724, 0.48160, 0.78474, 1.5931", \
                        "0.50544, 0.51362, 0.53302, 0.57861, 0.69303, 0.99610, 1.8044", \
                        "0.91182, 0.92147, 0.94347, 0.99210, 1.1082, 1.4119, 2.2197");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12776, 0.16998, 0.28313, 0.58464, 1.3899, 3.5398, 9.2807", \
                        "0.12789, 0.16993, 0.28316, 0.58472, 1.3899, 3.5398, 9.2807", \
                        "0.12788, 0.17019, 0.28314, 0.58474, 1.3899, 3.5398, 9.2807", \
                        "0.12779, 0.17019, 0.28319, 0.58471, 1.3899, 3.5398, 9.2807", \
                        "0.12804, 0.17024, 0.28309, 0.58478, 1.3899, 3.5398, 9.2807", \
                        "0.12814, 0.17040, 0.28345, 0.58497, 1.3900, 3.5398, 9.2807", \
                        "0.12897, 0.17102, 0.28360, 0.58523, 1.3902, 3.5398, 9.2807");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035997, 0.043509, 0.063265, 0.11618, 0.26253, 0.65968, 1.7217", \
                        "0.035952, 0.043547, 0.063260, 0.11618, 0.26253, 0.65967, 1.7216", \
                        "0.035945, 0.043499, 0.063221, 0.11618, 0.26248, 0.65967, 1.7216", \
                        "0.035971, 0.043513, 0.063194, 0.11618, 0.26253, 0.65965, 1.7216", \
                        "0.036039, 0.043586, 0.063267, 0.11620, 0.26252, 0.65956, 1.7216", \
                        "0.039290, 0.046723, 0.066064, 0.11779, 0.26281, 0.65968, 1.7217", \
                        "0.049362, 0.056967, 0.075588, 0.12490, 0.26650, 0.66072, 1.7215");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12524, 0.15880, 0.24718, 0.48112, 1.1040, 2.7662, 7.2044", \
                        "0.12972, 0.16359, 0.25252, 0.48708, 1.1104, 2.7728, 7.2110", \
                        "0.14356, 0.17742, 0.26667, 0.50202, 1.1260, 2.7889, 7.2273", \
                        "0.18024, 0.21383, 0.30284, 0.53850, 1.1634, 2.8271, 7.2659", \
                        "0.26897, 0.30224, 0.39075, 0.62585, 1.2511, 2.9157, 7.3553", \
                        "0.46806, 0.50795, 0.59762, 0.83169, 1.4562, 3.1211, 7.5616", \
                        "0.85043, 0.91524, 1.0517, 1.3109, 1.9334, 3.5971, 8.0381");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028542, 0.034628, 0.050737, 0.093301, 0.20668, 0.50927, 1.3172", \
                        "0.034716, 0.040878, 0.057083, 0.099705, 0.21309, 0.51566, 1.3236", \
                        "0.048936, 0.055178, 0.071445, 0.11420, 0.22763, 0.53025, 1.3382", \
                        "0.077827, 0.086481, 0.10472, 0.14749, 0.26094, 0.56355, 1.3715", \
                        "0.12608, 0.14016, 0.16944, 0.22420, 0.33784, 0.64032, 1.4480", \
                        "0.20752, 0.23060, 0.27836, 0.36627, 0.51528, 0.81777, 1.6250", \
                        "0.34346, 0.38287, 0.46283, 0.60700, 0.84567, 1.2294, 2.0341");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12753, 0.16989, 0.28303, 0.58465, 1.3899, 3.5398, 9.2807", \
                        "0.12783, 0.16996, 0.28309, 0.58470, 1.3899, 3.5398, 9.2807", \
                        "0.12780, 0.17018, 0.28308, 0.58476, 1.3899, 3.5398, 9.2807", \
                        "0.12740, 0.17004, 0.28307, 0.58476, 1.3899, 3.5398, 9.2807", \
                        "0.13048, 0.17053, 0.28314, 0.58476, 1.3900, 3.5398, 9.2807", \
                        "0.17362, 0.20322, 0.29591, 0.58470, 1.3900, 3.5399, 9.2807", \
                        "0.28488, 0.32214, 0.40585, 0.63015, 1.3900, 3.5399, 9.2807");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023098, 0.030893, 0.051744, 0.10753, 0.25637, 0.65404, 1.7158", \
                        "0.023077, 0.030865, 0.051767, 0.10750, 0.25635, 0.65403, 1.7158", \
                        "0.024314, 0.031359, 0.051749, 0.10750, 0.25635, 0.65395, 1.7158", \
                        "0.035671, 0.041267, 0.057115, 0.10818, 0.25637, 0.65398, 1.7157", \
                        "0.060095, 0.068045, 0.086319, 0.12574, 0.25794, 0.65393, 1.7159", \
                        "0.10486, 0.11735, 0.14370, 0.19566, 0.30012, 0.65587, 1.7157", \
                        "0.19246, 0.21080, 0.25039, 0.32690, 0.46477, 0.74452, 1.7165");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0066629, 0.0077572, 0.010642, 0.018288, 0.038620, 0.088196, 0.18106", \
                        "0.0065871, 0.0076897, 0.010595, 0.018262, 0.038609, 0.088209, 0.18113", \
                        "0.0064976, 0.0076013, 0.010518, 0.018212, 0.038585, 0.088238, 0.18127", \
                        "0.0064224, 0.0075171, 0.010426, 0.018132, 0.038539, 0.088300, 0.18159", \
                        "0.0063677, 0.0074565, 0.010349, 0.018040, 0.038462, 0.088441, 0.18231", \
                        "0.0063332, 0.0074145, 0.010295, 0.017967, 0.038377, 0.088762, 0.18394", \
                        "0.0063055, 0.0073864, 0.010261, 0.017917, 0.038311, 0.089452, 0.18756");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.00055536, -0.0016131, -0.0044561, -0.012071, -0.032422, -0.086775, -0.23192", \
                        "-0.00057089, -0.0016172, -0.0044458, -0.012049, -0.032395, -0.086745, -0.23189", \
                        "-0.00062742, -0.0016548, -0.0044583, -0.012040, -0.032373, -0.086719, -0.23186", \
                        "-0.00074218, -0.0017516, -0.0045197, -0.012064, -0.032373, -0.086707, -0.23184", \
                        "-0.00089455, -0.0019005, -0.0046468, -0.012142, -0.032405, -0.086713, -0.23184", \
                        "-0.0010212, -0.0020458, -0.0048079, -0.012280, -0.032485, -0.086748, -0.23185", \
                        "-0.0011034, -0.0021448, -0.0049402, -0.012446, -0.032624, -0.086824, -0.23188");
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
                    values ("0.12524, 0.15880, 0.24718, 0.48112, 1.1040, 2.7662, 7.2044", \
                        "0.12972, 0.16359, 0.25252, 0.48708, 1.1104, 2.7728, 7.2110", \
                        "0.14356, 0.17742, 0.26667, 0.50202, 1.1260, 2.7889, 7.2273", \
                        "0.18024, 0.21383, 0.30284, 0.53850, 1.1634, 2.8271, 7.2659", \
                        "0.26897, 0.30224, 0.39075, 0.62585, 1.2511, 2.9157, 7.3553", \
                        "0.46806, 0.50795, 0.59762, 0.83169, 1.4562, 3.1211, 7.5616", \
                        "0.85043, 0.91524, 1.0517, 1.3109, 1.9334, 3.5971, 8.0381");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028542, 0.034628, 0.050737, 0.093301, 0.20668, 0.50927, 1.3172", \
                        "0.034716, 0.040878, 0.057083, 0.099705, 0.21309, 0.51566, 1.3236", \
                        "0.048936, 0.055178, 0.071445, 0.11420, 0.22763, 0.53025, 1.3382", \
                        "0.077827, 0.086481, 0.10472, 0.14749, 0.26094, 0.56355, 1.3715", \
                        "0.12608, 0.14016, 0.16944, 0.22420, 0.33784, 0.64032, 1.4480", \
                        "0.20752, 0.23060, 0.27836, 0.36627, 0.51528, 0.81777, 1.6250", \
                        "0.34346, 0.38287, 0.46283, 0.60700, 0.84567, 1.2294, 2.0341");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12753, 0.16989, 0.28303, 0.58465, 1.3899, 3.5398, 9.2807", \
                        "0.12783, 0.16996, 0.28309, 0.58470, 1.3899, 3.5398, 9.2807", \
                        "0.12780, 0.17018, 0.28308, 0.58476, 1.3899, 3.5398, 9.2807", \
                        "0.12740, 0.17004, 0.28307, 0.58476, 1.3899, 3.5398, 9.2807", \
                        "0.13048, 0.17053, 0.28314, 0.58476, 1.3900, 3.5398, 9.2807", \
                        "0.17362, 0.20322, 0.29591, 0.58470, 1.3900, 3.5399, 9.2807", \
                        "0.28488, 0.32214, 0.40585, 0.63015, 1.3900, 3.5399, 9.2807");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023098, 0.030893, 0.051744, 0.10753, 0.25637, 0.65404, 1.7158", \
                        "0.023077, 0.030865, 0.051767, 0.10750, 0.25635, 0.65403, 1.7158", \
                        "0.024314, 0.031359, 0.051749, 0.10750, 0.25635, 0.65395, 1.7158", \
                        "0.035671, 0.041267, 0.057115, 0.10818, 0.25637, 0.65398, 1.7157", \
                        "0.060095, 0.068045, 0.086319, 0.12574, 0.25794, 0.65393, 1.7159", \
                        "0.10486, 0.11735, 0.14370, 0.19566, 0.30012, 0.65587, 1.7157", \
                        "0.19246, 0.21080, 0.25039, 0.32690, 0.46477, 0.74452, 1.7165");
                }
            }
        }
    }
}
