/* gatelabs standard cells at tt_n40C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_n40C_1v80_vddl1v40") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v40";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.020327;
        leakage_power () {
            value : 0.021609;
            when : "!A";
        }
        leakage_power () {
            value : 0.019046;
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
            capacitance : 0.0045258;
            rise_capacitance : 0.0045253;
            fall_capacitance : 0.0045262;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.099229;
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
                    values ("0.069805, 0.080041, 0.10524, 0.16816, 0.33288, 0.77053, 1.9385", \
                        "0.076341, 0.086573, 0.11176, 0.17471, 0.33950, 0.77717, 1.9452", \
                        "0.091774, 0.10187, 0.12697, 0.18998, 0.35500, 0.79280, 1.9608", \
                        "0.12810, 0.13809, 0.16299, 0.22600, 0.39133, 0.82946, 1.9976", \
                        "0.20308, 0.21320, 0.23815, 0.30096, 0.46634, 0.90476, 2.0733", \
                        "0.35481, 0.36553, 0.39084, 0.45360, 0.61899, 1.0575, 2.2263", \
                        "0.66961, 0.68215, 0.70873, 0.77125, 0.93620, 1.3748, 2.5439");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.33604, 0.34355, 0.35934, 0.39044, 0.45298, 0.59558, 0.96413", \
                        "0.33972, 0.34722, 0.36306, 0.39414, 0.45668, 0.59929, 0.96784", \
                        "0.35387, 0.36137, 0.37718, 0.40823, 0.47077, 0.61337, 0.98191", \
                        "0.39375, 0.40125, 0.41699, 0.44806, 0.51058, 0.65320, 1.0217", \
                        "0.49195, 0.49945, 0.51520, 0.54620, 0.60869, 0.75130, 1.1199", \
                        "0.72266, 0.73011, 0.74586, 0.77686, 0.83933, 0.98190, 1.3504", \
                        "1.2027, 1.2102, 1.2260, 1.2571, 1.3197, 1.4622, 1.8304");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035255, 0.047182, 0.078763, 0.16418, 0.39542, 1.0133, 2.6640", \
                        "0.035212, 0.047190, 0.078751, 0.16419, 0.39538, 1.0131, 2.6640", \
                        "0.035202, 0.047104, 0.078671, 0.16419, 0.39535, 1.0133, 2.6641", \
                        "0.035325, 0.047228, 0.078762, 0.16425, 0.39531, 1.0132, 2.6639", \
                        "0.037649, 0.048846, 0.079587, 0.16455, 0.39526, 1.0133, 2.6641", \
                        "0.043589, 0.053404, 0.081783, 0.16515, 0.39589, 1.0133, 2.6642", \
                        "0.055906, 0.063322, 0.086834, 0.16622, 0.39633, 1.0138, 2.6643");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032084, 0.036684, 0.047485, 0.072865, 0.13616, 0.31005, 0.79447", \
                        "0.032001, 0.036692, 0.047507, 0.072849, 0.13621, 0.31002, 0.79463", \
                        "0.031989, 0.036581, 0.047500, 0.072899, 0.13621, 0.31002, 0.79466", \
                        "0.031970, 0.036656, 0.047450, 0.072873, 0.13619, 0.31002, 0.79472", \
                        "0.031979, 0.036646, 0.047450, 0.072904, 0.13619, 0.31005, 0.79468", \
                        "0.032102, 0.036650, 0.047493, 0.072875, 0.13619, 0.31000, 0.79470", \
                        "0.032223, 0.036710, 0.047629, 0.073049, 0.13626, 0.31007, 0.79474");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022535, 0.023990, 0.027782, 0.037597, 0.063450, 0.13229, 0.31599", \
                        "0.022501, 0.023951, 0.027738, 0.037563, 0.063426, 0.13226, 0.31597", \
                        "0.022640, 0.024073, 0.027841, 0.037678, 0.063581, 0.13244, 0.31616", \
                        "0.023631, 0.025051, 0.028792, 0.038626, 0.064580, 0.13350, 0.31724", \
                        "0.026657, 0.028053, 0.031757, 0.041559, 0.067524, 0.13650, 0.32029", \
                        "0.033621, 0.034980, 0.038644, 0.048416, 0.074354, 0.14338, 0.32723", \
                        "0.048516, 0.049848, 0.053460, 0.063164, 0.089034, 0.15805, 0.34197");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035784, 0.034517, 0.031087, 0.021705, -0.0038560, -0.072595, -0.25630", \
                        "0.035108, 0.033837, 0.030409, 0.021022, -0.0045485, -0.073284, -0.25698", \
                        "0.034405, 0.033136, 0.029705, 0.020306, -0.0052708, -0.074001, -0.25770", \
                        "0.033862, 0.032594, 0.029154, 0.019753, -0.0058295, -0.074555, -0.25824", \
                        "0.033469, 0.032200, 0.028758, 0.019350, -0.0062330, -0.074963, -0.25864", \
                        "0.033719, 0.032437, 0.028996, 0.019588, -0.0059982, -0.074717, -0.25841", \
                        "0.035932, 0.034652, 0.031213, 0.021799, -0.0037840, -0.072502, -0.25619");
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
                    values ("0.069805, 0.080041, 0.10524, 0.16816, 0.33288, 0.77053, 1.9385", \
                        "0.076341, 0.086573, 0.11176, 0.17471, 0.33950, 0.77717, 1.9452", \
                        "0.091774, 0.10187, 0.12697, 0.18998, 0.35500, 0.79280, 1.9608", \
                        "0.12810, 0.13809, 0.16299, 0.22600, 0.39133, 0.82946, 1.9976", \
                        "0.20308, 0.21320, 0.23815, 0.30096, 0.46634, 0.90476, 2.0733", \
                        "0.35481, 0.36553, 0.39084, 0.45360, 0.61899, 1.0575, 2.2263", \
                        "0.66961, 0.68215, 0.70873, 0.77125, 0.93620, 1.3748, 2.5439");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.33604, 0.34355, 0.35934, 0.39044, 0.45298, 0.59558, 0.96413", \
                        "0.33972, 0.34722, 0.36306, 0.39414, 0.45668, 0.59929, 0.96784", \
                        "0.35387, 0.36137, 0.37718, 0.40823, 0.47077, 0.61337, 0.98191", \
                        "0.39375, 0.40125, 0.41699, 0.44806, 0.51058, 0.65320, 1.0217", \
                        "0.49195, 0.49945, 0.51520, 0.54620, 0.60869, 0.75130, 1.1199", \
                        "0.72266, 0.73011, 0.74586, 0.77686, 0.83933, 0.98190, 1.3504", \
                        "1.2027, 1.2102, 1.2260, 1.2571, 1.3197, 1.4622, 1.8304");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035255, 0.047182, 0.078763, 0.16418, 0.39542, 1.0133, 2.6640", \
                        "0.035212, 0.047190, 0.078751, 0.16419, 0.39538, 1.0131, 2.6640", \
                        "0.035202, 0.047104, 0.078671, 0.16419, 0.39535, 1.0133, 2.6641", \
                        "0.035325, 0.047228, 0.078762, 0.16425, 0.39531, 1.0132, 2.6639", \
                        "0.037649, 0.048846, 0.079587, 0.16455, 0.39526, 1.0133, 2.6641", \
                        "0.043589, 0.053404, 0.081783, 0.16515, 0.39589, 1.0133, 2.6642", \
                        "0.055906, 0.063322, 0.086834, 0.16622, 0.39633, 1.0138, 2.6643");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032084, 0.036684, 0.047485, 0.072865, 0.13616, 0.31005, 0.79447", \
                        "0.032001, 0.036692, 0.047507, 0.072849, 0.13621, 0.31002, 0.79463", \
                        "0.031989, 0.036581, 0.047500, 0.072899, 0.13621, 0.31002, 0.79466", \
                        "0.031970, 0.036656, 0.047450, 0.072873, 0.13619, 0.31002, 0.79472", \
                        "0.031979, 0.036646, 0.047450, 0.072904, 0.13619, 0.31005, 0.79468", \
                        "0.032102, 0.036650, 0.047493, 0.072875, 0.13619, 0.31000, 0.79470", \
                        "0.032223, 0.036710, 0.047629, 0.073049, 0.13626, 0.31007, 0.79474");
                }
            }
        }
    }
}
