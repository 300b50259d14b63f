/* gatelabs standard cells at tt_027C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_027C_1v80_vddl1v20") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.025102;
        leakage_power () {
            value : 0.027556;
            when : "!A";
        }
        leakage_power () {
            value : 0.022648;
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
            capacitance : 0.0045226;
            rise_capacitance : 0.0045241;
            fall_capacitance : 0.0045211;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.21254;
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
                    values ("0.10307, 0.11026, 0.12787, 0.17049, 0.28376, 0.60840, 1.5516", \
                        "0.11023, 0.11740, 0.13500, 0.17762, 0.29091, 0.61560, 1.5589", \
                        "0.12687, 0.13404, 0.15165, 0.19422, 0.30750, 0.63220, 1.5755", \
                        "0.16655, 0.17372, 0.19121, 0.23358, 0.34681, 0.67169, 1.6151", \
                        "0.26356, 0.27059, 0.28783, 0.32988, 0.44296, 0.76799, 1.7116", \
                        "0.47935, 0.48809, 0.50725, 0.54971, 0.66219, 0.98705, 1.9310", \
                        "0.93013, 0.94180, 0.96675, 1.0128, 1.1247, 1.4491, 2.3929");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46043, 0.46730, 0.48301, 0.51487, 0.57739, 0.71462, 1.0777", \
                        "0.46547, 0.47230, 0.48801, 0.51985, 0.58239, 0.71969, 1.0829", \
                        "0.47986, 0.48666, 0.50237, 0.53425, 0.59676, 0.73402, 1.0972", \
                        "0.51860, 0.52542, 0.54111, 0.57295, 0.63540, 0.77268, 1.1359", \
                        "0.61536, 0.62215, 0.63779, 0.66960, 0.73193, 0.86910, 1.2323", \
                        "0.84494, 0.85170, 0.86739, 0.89919, 0.96161, 1.0987, 1.4617", \
                        "1.3582, 1.3651, 1.3807, 1.4125, 1.4750, 1.6122, 1.9750");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032916, 0.038706, 0.055683, 0.10640, 0.26380, 0.73219, 2.0982", \
                        "0.032861, 0.038696, 0.055667, 0.10639, 0.26378, 0.73239, 2.0985", \
                        "0.032882, 0.038719, 0.055679, 0.10639, 0.26369, 0.73225, 2.0985", \
                        "0.032746, 0.038614, 0.055589, 0.10622, 0.26380, 0.73227, 2.0986", \
                        "0.033152, 0.038947, 0.055730, 0.10636, 0.26394, 0.73246, 2.0985", \
                        "0.044096, 0.048732, 0.062583, 0.10836, 0.26420, 0.73254, 2.0986", \
                        "0.062510, 0.067940, 0.079185, 0.11632, 0.26486, 0.73277, 2.0985");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037605, 0.041567, 0.051131, 0.073202, 0.12863, 0.28687, 0.77200", \
                        "0.037581, 0.041558, 0.051144, 0.073201, 0.12864, 0.28681, 0.77201", \
                        "0.037578, 0.041573, 0.051112, 0.073241, 0.12862, 0.28698, 0.77200", \
                        "0.037561, 0.041568, 0.051103, 0.073228, 0.12865, 0.28695, 0.77199", \
                        "0.037564, 0.041528, 0.051109, 0.073228, 0.12863, 0.28698, 0.77203", \
                        "0.037557, 0.041525, 0.051086, 0.073247, 0.12866, 0.28698, 0.77243", \
                        "0.037577, 0.041507, 0.051097, 0.073234, 0.12861, 0.28695, 0.77201");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031459, 0.033018, 0.037646, 0.051150, 0.089783, 0.20134, 0.52537", \
                        "0.031399, 0.032958, 0.037585, 0.051088, 0.089728, 0.20129, 0.52532", \
                        "0.031431, 0.032988, 0.037611, 0.051100, 0.089751, 0.20132, 0.52535", \
                        "0.031945, 0.033507, 0.038113, 0.051543, 0.090169, 0.20179, 0.52587", \
                        "0.034935, 0.036459, 0.040994, 0.054317, 0.092910, 0.20461, 0.52878", \
                        "0.043857, 0.045313, 0.049725, 0.062863, 0.10130, 0.21300, 0.53731", \
                        "0.062564, 0.063914, 0.068145, 0.081031, 0.11920, 0.23068, 0.55504");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.043183, 0.041654, 0.037276, 0.024542, -0.013127, -0.12407, -0.44790", \
                        "0.042826, 0.041299, 0.036920, 0.024183, -0.013487, -0.12442, -0.44826", \
                        "0.042313, 0.040781, 0.036407, 0.023666, -0.014013, -0.12495, -0.44878", \
                        "0.041763, 0.040236, 0.035851, 0.023107, -0.014589, -0.12553, -0.44935", \
                        "0.041332, 0.039792, 0.035401, 0.022654, -0.015048, -0.12599, -0.44980", \
                        "0.041035, 0.039496, 0.035109, 0.022362, -0.015344, -0.12629, -0.45010", \
                        "0.043346, 0.041816, 0.037430, 0.024674, -0.013036, -0.12397, -0.44776");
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
                    values ("0.10307, 0.11026, 0.12787, 0.17049, 0.28376, 0.60840, 1.5516", \
                        "0.11023, 0.11740, 0.13500, 0.17762, 0.29091, 0.61560, 1.5589", \
                        "0.12687, 0.13404, 0.15165, 0.19422, 0.30750, 0.63220, 1.5755", \
                        "0.16655, 0.17372, 0.19121, 0.23358, 0.34681, 0.67169, 1.6151", \
                        "0.26356, 0.27059, 0.28783, 0.32988, 0.44296, 0.76799, 1.7116", \
                        "0.47935, 0.48809, 0.50725, 0.54971, 0.66219, 0.98705, 1.9310", \
                        "0.93013, 0.94180, 0.96675, 1.0128, 1.1247, 1.4491, 2.3929");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46043, 0.46730, 0.48301, 0.51487, 0.57739, 0.71462, 1.0777", \
                        "0.46547, 0.47230, 0.48801, 0.51985, 0.58239, 0.71969, 1.0829", \
                        "0.47986, 0.48666, 0.50237, 0.53425, 0.59676, 0.73402, 1.0972", \
                        "0.51860, 0.52542, 0.54111, 0.57295, 0.63540, 0.77268, 1.1359", \
                        "0.61536, 0.62215, 0.63779, 0.66960, 0.73193, 0.86910, 1.2323", \
                        "0.84494, 0.85170, 0.86739, 0.89919, 0.96161, 1.0987, 1.4617", \
                        "1.3582, 1.3651, 1.3807, 1.4125, 1.4750, 1.6122, 1.9750");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032916, 0.038706, 0.055683, 0.10640, 0.26380, 0.73219, 2.0982", \
                        "0.032861, 0.038696, 0.055667, 0.10639, 0.26378, 0.73239, 2.0985", \
                        "0.032882, 0.038719, 0.055679, 0.10639, 0.26369, 0.73225, 2.0985", \
                        "0.032746, 0.038614, 0.055589, 0.10622, 0.26380, 0.73227, 2.0986", \
                        "0.033152, 0.038947, 0.055730, 0.10636, 0.26394, 0.73246, 2.0985", \
                        "0.044096, 0.048732, 0.062583, 0.10836, 0.26420, 0.73254, 2.0986", \
                        "0.062510, 0.067940, 0.079185, 0.11632, 0.26486, 0.73277, 2.0985");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037605, 0.041567, 0.051131, 0.073202, 0.12863, 0.28687, 0.77200", \
                        "0.037581, 0.041558, 0.051144, 0.073201, 0.12864, 0.28681, 0.77201", \
                        "0.037578, 0.041573, 0.051112, 0.073241, 0.12862, 0.28698, 0.77200", \
                        "0.037561, 0.041568, 0.051103, 0.073228, 0.12865, 0.28695, 0.77199", \
                        "0.037564, 0.041528, 0.051109, 0.073228, 0.12863, 0.28698, 0.77203", \
                        "0.037557, 0.041525, 0.051086, 0.073247, 0.12866, 0.28698, 0.77243", \
                        "0.037577, 0.041507, 0.051097, 0.073234, 0.12861, 0.28695, 0.77201");
                }
            }
        }
    }
}
