/* gatelabs standard cells at ss_n40C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_n40C_1v60_vddl1v40") {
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
    operating_conditions ("ss_n40C_1v60_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.013411;
        leakage_power () {
            value : 0.013617;
            when : "!A";
        }
        leakage_power () {
            value : 0.013205;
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
            capacitance : 0.0043230;
            rise_capacitance : 0.0043289;
            fall_capacitance : 0.0043170;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.063434;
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
                    values ("0.089612, 0.10589, 0.14674, 0.24994, 0.52107, 1.2422, 3.1673", \
                        "0.096365, 0.11259, 0.15337, 0.25661, 0.52786, 1.2490, 3.1741", \
                        "0.11200, 0.12812, 0.16869, 0.27207, 0.54363, 1.2650, 3.1901", \
                        "0.14900, 0.16497, 0.20533, 0.30873, 0.58066, 1.3024, 3.2277", \
                        "0.22664, 0.24259, 0.28280, 0.38603, 0.65803, 1.3802, 3.3059", \
                        "0.38231, 0.39874, 0.43945, 0.54277, 0.81469, 1.5372, 3.4632", \
                        "0.71487, 0.73224, 0.77369, 0.87687, 1.1489, 1.8714, 3.7979");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.55137, 0.56265, 0.58561, 0.62875, 0.71115, 0.89108, 1.3485", \
                        "0.55263, 0.56389, 0.58687, 0.62997, 0.71241, 0.89230, 1.3499", \
                        "0.56459, 0.57577, 0.59878, 0.64186, 0.72428, 0.90417, 1.3617", \
                        "0.60436, 0.61564, 0.63853, 0.68163, 0.76401, 0.94391, 1.4015", \
                        "0.70662, 0.71772, 0.74067, 0.78368, 0.86594, 1.0459, 1.5034", \
                        "0.94959, 0.96081, 0.98373, 1.0267, 1.1090, 1.2888, 1.7461", \
                        "1.5079, 1.5191, 1.5420, 1.5850, 1.6673, 1.8471, 2.3045");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049987, 0.069360, 0.11992, 0.25601, 0.62224, 1.6024, 4.2212", \
                        "0.050015, 0.069375, 0.11994, 0.25586, 0.62224, 1.6023, 4.2212", \
                        "0.049928, 0.069396, 0.11988, 0.25593, 0.62227, 1.6024, 4.2211", \
                        "0.049893, 0.069243, 0.11977, 0.25584, 0.62231, 1.6024, 4.2212", \
                        "0.051037, 0.069918, 0.12001, 0.25594, 0.62228, 1.6025, 4.2211", \
                        "0.054731, 0.073071, 0.12211, 0.25667, 0.62244, 1.6025, 4.2212", \
                        "0.062738, 0.079178, 0.12523, 0.25799, 0.62352, 1.6027, 4.2212");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044540, 0.051048, 0.065351, 0.096860, 0.17226, 0.37877, 0.96364", \
                        "0.044472, 0.051190, 0.065483, 0.096869, 0.17233, 0.37874, 0.96360", \
                        "0.044658, 0.051144, 0.065395, 0.096961, 0.17234, 0.37879, 0.96364", \
                        "0.044555, 0.051064, 0.065378, 0.096931, 0.17236, 0.37876, 0.96361", \
                        "0.044615, 0.051167, 0.065490, 0.096936, 0.17230, 0.37875, 0.96355", \
                        "0.044651, 0.051148, 0.065481, 0.096954, 0.17238, 0.37875, 0.96368", \
                        "0.044463, 0.051023, 0.065442, 0.096947, 0.17234, 0.37876, 0.96357");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019972, 0.021113, 0.024091, 0.031815, 0.052228, 0.10661, 0.25156", \
                        "0.019929, 0.021062, 0.024035, 0.031767, 0.052188, 0.10657, 0.25152", \
                        "0.019907, 0.021029, 0.023987, 0.031729, 0.052165, 0.10656, 0.25156", \
                        "0.020072, 0.021184, 0.024134, 0.031887, 0.052355, 0.10678, 0.25175", \
                        "0.021332, 0.022431, 0.025362, 0.033102, 0.053590, 0.10805, 0.25307", \
                        "0.024775, 0.025865, 0.028770, 0.036483, 0.056976, 0.11147, 0.25655", \
                        "0.033467, 0.034529, 0.037402, 0.045078, 0.065533, 0.12004, 0.26522");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032003, 0.030995, 0.028270, 0.020834, 0.00063347, -0.053690, -0.19887", \
                        "0.031296, 0.030294, 0.027575, 0.020121, -0.000083724, -0.054406, -0.19953", \
                        "0.030545, 0.029524, 0.026803, 0.019359, -0.00084906, -0.055173, -0.20038", \
                        "0.029964, 0.028962, 0.026235, 0.018792, -0.0014384, -0.055758, -0.20091", \
                        "0.029580, 0.028566, 0.025830, 0.018379, -0.0018542, -0.056175, -0.20133", \
                        "0.029264, 0.028258, 0.025536, 0.018069, -0.0021714, -0.056487, -0.20164", \
                        "0.029844, 0.028831, 0.026102, 0.018638, -0.0016053, -0.055917, -0.20107");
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
                    values ("0.089612, 0.10589, 0.14674, 0.24994, 0.52107, 1.2422, 3.1673", \
                        "0.096365, 0.11259, 0.15337, 0.25661, 0.52786, 1.2490, 3.1741", \
                        "0.11200, 0.12812, 0.16869, 0.27207, 0.54363, 1.2650, 3.1901", \
                        "0.14900, 0.16497, 0.20533, 0.30873, 0.58066, 1.3024, 3.2277", \
                        "0.22664, 0.24259, 0.28280, 0.38603, 0.65803, 1.3802, 3.3059", \
                        "0.38231, 0.39874, 0.43945, 0.54277, 0.81469, 1.5372, 3.4632", \
                        "0.71487, 0.73224, 0.77369, 0.87687, 1.1489, 1.8714, 3.7979");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.55137, 0.56265, 0.58561, 0.62875, 0.71115, 0.89108, 1.3485", \
                        "0.55263, 0.56389, 0.58687, 0.62997, 0.71241, 0.89230, 1.3499", \
                        "0.56459, 0.57577, 0.59878, 0.64186, 0.72428, 0.90417, 1.3617", \
                        "0.60436, 0.61564, 0.63853, 0.68163, 0.76401, 0.94391, 1.4015", \
                        "0.70662, 0.71772, 0.74067, 0.78368, 0.86594, 1.0459, 1.5034", \
                        "0.94959, 0.96081, 0.98373, 1.0267, 1.1090, 1.2888, 1.7461", \
                        "1.5079, 1.5191, 1.5420, 1.5850, 1.6673, 1.8471, 2.3045");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049987, 0.069360, 0.11992, 0.25601, 0.62224, 1.6024, 4.2212", \
                        "0.050015, 0.069375, 0.11994, 0.25586, 0.62224, 1.6023, 4.2212", \
                        "0.049928, 0.069396, 0.11988, 0.25593, 0.62227, 1.6024, 4.2211", \
                        "0.049893, 0.069243, 0.11977, 0.25584, 0.62231, 1.6024, 4.2212", \
                        "0.051037, 0.069918, 0.12001, 0.25594, 0.62228, 1.6025, 4.2211", \
                        "0.054731, 0.073071, 0.12211, 0.25667, 0.62244, 1.6025, 4.2212", \
                        "0.062738, 0.079178, 0.12523, 0.25799, 0.62352, 1.6027, 4.2212");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044540, 0.051048, 0.065351, 0.096860, 0.17226, 0.37877, 0.96364", \
                        "0.044472, 0.051190, 0.065483, 0.096869, 0.17233, 0.37874, 0.96360", \
                        "0.044658, 0.051144, 0.065395, 0.096961, 0.17234, 0.37879, 0.96364", \
                        "0.044555, 0.051064, 0.065378, 0.096931, 0.17236, 0.37876, 0.96361", \
                        "0.044615, 0.051167, 0.065490, 0.096936, 0.17230, 0.37875, 0.96355", \
                        "0.044651, 0.051148, 0.065481, 0.096954, 0.17238, 0.37875, 0.96368", \
                        "0.044463, 0.051023, 0.065442, 0.096947, 0.17234, 0.37876, 0.96357");
                }
            }
        }
    }
}
