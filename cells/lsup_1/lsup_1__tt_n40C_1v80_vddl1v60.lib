/* gatelabs standard cells at tt_n40C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_n40C_1v80_vddl1v60") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v60";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.021165;
        leakage_power () {
            value : 0.022208;
            when : "!A";
        }
        leakage_power () {
            value : 0.020122;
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
            capacitance : 0.0046182;
            rise_capacitance : 0.0046188;
            fall_capacitance : 0.0046177;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.099214;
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
                    values ("0.060642, 0.070762, 0.095712, 0.15834, 0.32288, 0.76044, 1.9284", \
                        "0.066403, 0.076465, 0.10138, 0.16412, 0.32878, 0.76637, 1.9344", \
                        "0.079834, 0.089772, 0.11468, 0.17761, 0.34255, 0.78033, 1.9484", \
                        "0.10730, 0.11721, 0.14196, 0.20490, 0.37016, 0.80822, 1.9764", \
                        "0.15743, 0.16749, 0.19246, 0.25549, 0.42078, 0.85915, 2.0276", \
                        "0.25371, 0.26434, 0.28955, 0.35232, 0.51792, 0.95646, 2.1253", \
                        "0.44585, 0.45799, 0.48427, 0.54680, 0.71185, 1.1507, 2.3198");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27173, 0.27925, 0.29507, 0.32618, 0.38868, 0.53131, 0.89977", \
                        "0.27413, 0.28163, 0.29745, 0.32851, 0.39105, 0.53366, 0.90217", \
                        "0.28672, 0.29416, 0.30994, 0.34099, 0.40350, 0.54611, 0.91464", \
                        "0.32304, 0.33050, 0.34627, 0.37728, 0.43979, 0.58241, 0.95085", \
                        "0.41149, 0.41894, 0.43470, 0.46570, 0.52819, 0.67082, 1.0394", \
                        "0.58882, 0.59628, 0.61201, 0.64296, 0.70539, 0.84801, 1.2165", \
                        "0.92023, 0.92771, 0.94354, 0.97467, 1.0373, 1.1803, 1.5492");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034461, 0.046467, 0.078132, 0.16410, 0.39532, 1.0132, 2.6640", \
                        "0.034444, 0.046458, 0.078208, 0.16415, 0.39528, 1.0132, 2.6641", \
                        "0.034421, 0.046413, 0.078238, 0.16406, 0.39529, 1.0132, 2.6641", \
                        "0.035008, 0.046876, 0.078265, 0.16401, 0.39515, 1.0133, 2.6641", \
                        "0.037049, 0.048530, 0.079397, 0.16458, 0.39537, 1.0131, 2.6638", \
                        "0.042756, 0.052550, 0.081372, 0.16510, 0.39591, 1.0133, 2.6641", \
                        "0.053722, 0.061247, 0.085722, 0.16597, 0.39633, 1.0141, 2.6643");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032084, 0.036648, 0.047507, 0.072860, 0.13619, 0.30998, 0.79474", \
                        "0.032060, 0.036659, 0.047496, 0.072852, 0.13621, 0.31004, 0.79474", \
                        "0.032084, 0.036672, 0.047481, 0.072870, 0.13616, 0.31004, 0.79472", \
                        "0.032051, 0.036599, 0.047492, 0.072865, 0.13619, 0.31005, 0.79476", \
                        "0.032101, 0.036618, 0.047429, 0.072892, 0.13622, 0.31004, 0.79470", \
                        "0.031992, 0.036636, 0.047442, 0.072863, 0.13614, 0.31004, 0.79473", \
                        "0.032156, 0.036823, 0.047697, 0.073139, 0.13663, 0.31084, 0.79500");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021766, 0.023228, 0.027007, 0.036788, 0.062614, 0.13143, 0.31514", \
                        "0.021735, 0.023188, 0.026965, 0.036765, 0.062606, 0.13143, 0.31513", \
                        "0.021876, 0.023312, 0.027081, 0.036915, 0.062810, 0.13166, 0.31538", \
                        "0.022756, 0.024180, 0.027923, 0.037757, 0.063706, 0.13261, 0.31635", \
                        "0.025268, 0.026667, 0.030382, 0.040191, 0.066154, 0.13512, 0.31890", \
                        "0.031297, 0.032673, 0.036344, 0.046109, 0.072044, 0.14106, 0.32491", \
                        "0.044656, 0.045992, 0.049618, 0.059329, 0.085221, 0.15423, 0.33814");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037247, 0.035984, 0.032561, 0.023181, -0.0024001, -0.071134, -0.25483", \
                        "0.036352, 0.035087, 0.031663, 0.022270, -0.0033120, -0.072043, -0.25573", \
                        "0.035558, 0.034292, 0.030850, 0.021450, -0.0041356, -0.072865, -0.25655", \
                        "0.034977, 0.033709, 0.030269, 0.020861, -0.0047293, -0.073457, -0.25714", \
                        "0.034858, 0.033585, 0.030146, 0.020732, -0.0048579, -0.073582, -0.25726", \
                        "0.035708, 0.034436, 0.030992, 0.021570, -0.0040194, -0.072741, -0.25642", \
                        "0.037605, 0.036330, 0.032888, 0.023471, -0.0021236, -0.070842, -0.25452");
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
                    values ("0.060642, 0.070762, 0.095712, 0.15834, 0.32288, 0.76044, 1.9284", \
                        "0.066403, 0.076465, 0.10138, 0.16412, 0.32878, 0.76637, 1.9344", \
                        "0.079834, 0.089772, 0.11468, 0.17761, 0.34255, 0.78033, 1.9484", \
                        "0.10730, 0.11721, 0.14196, 0.20490, 0.37016, 0.80822, 1.9764", \
                        "0.15743, 0.16749, 0.19246, 0.25549, 0.42078, 0.85915, 2.0276", \
                        "0.25371, 0.26434, 0.28955, 0.35232, 0.51792, 0.95646, 2.1253", \
                        "0.44585, 0.45799, 0.48427, 0.54680, 0.71185, 1.1507, 2.3198");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27173, 0.27925, 0.29507, 0.32618, 0.38868, 0.53131, 0.89977", \
                        "0.27413, 0.28163, 0.29745, 0.32851, 0.39105, 0.53366, 0.90217", \
                        "0.28672, 0.29416, 0.30994, 0.34099, 0.40350, 0.54611, 0.91464", \
                        "0.32304, 0.33050, 0.34627, 0.37728, 0.43979, 0.58241, 0.95085", \
                        "0.41149, 0.41894, 0.43470, 0.46570, 0.52819, 0.67082, 1.0394", \
                        "0.58882, 0.59628, 0.61201, 0.64296, 0.70539, 0.84801, 1.2165", \
                        "0.92023, 0.92771, 0.94354, 0.97467, 1.0373, 1.1803, 1.5492");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034461, 0.046467, 0.078132, 0.16410, 0.39532, 1.0132, 2.6640", \
                        "0.034444, 0.046458, 0.078208, 0.16415, 0.39528, 1.0132, 2.6641", \
                        "0.034421, 0.046413, 0.078238, 0.16406, 0.39529, 1.0132, 2.6641", \
                        "0.035008, 0.046876, 0.078265, 0.16401, 0.39515, 1.0133, 2.6641", \
                        "0.037049, 0.048530, 0.079397, 0.16458, 0.39537, 1.0131, 2.6638", \
                        "0.042756, 0.052550, 0.081372, 0.16510, 0.39591, 1.0133, 2.6641", \
                        "0.053722, 0.061247, 0.085722, 0.16597, 0.39633, 1.0141, 2.6643");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032084, 0.036648, 0.047507, 0.072860, 0.13619, 0.30998, 0.79474", \
                        "0.032060, 0.036659, 0.047496, 0.072852, 0.13621, 0.31004, 0.79474", \
                        "0.032084, 0.036672, 0.047481, 0.072870, 0.13616, 0.31004, 0.79472", \
                        "0.032051, 0.036599, 0.047492, 0.072865, 0.13619, 0.31005, 0.79476", \
                        "0.032101, 0.036618, 0.047429, 0.072892, 0.13622, 0.31004, 0.79470", \
                        "0.031992, 0.036636, 0.047442, 0.072863, 0.13614, 0.31004, 0.79473", \
                        "0.032156, 0.036823, 0.047697, 0.073139, 0.13663, 0.31084, 0.79500");
                }
            }
        }
    }
}
