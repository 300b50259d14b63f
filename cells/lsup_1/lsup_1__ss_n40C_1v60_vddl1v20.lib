/* gatelabs standard cells at ss_n40C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_n40C_1v60_vddl1v20") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.012865;
        leakage_power () {
            value : 0.013097;
            when : "!A";
        }
        leakage_power () {
            value : 0.012634;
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
            capacitance : 0.0041853;
            rise_capacitance : 0.0041929;
            fall_capacitance : 0.0041777;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.063436;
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
                    values ("0.12075, 0.13752, 0.17922, 0.28316, 0.55499, 1.2764, 3.2016", \
                        "0.12826, 0.14505, 0.18671, 0.29067, 0.56252, 1.2840, 3.2091", \
                        "0.14600, 0.16273, 0.20430, 0.30822, 0.58014, 1.3017, 3.2269", \
                        "0.18802, 0.20459, 0.24589, 0.34965, 0.62173, 1.3436, 3.2689", \
                        "0.28922, 0.30563, 0.34662, 0.45016, 0.72240, 1.4447, 3.3704", \
                        "0.51953, 0.53607, 0.57687, 0.68009, 0.95216, 1.6746, 3.6008", \
                        "1.0238, 1.0415, 1.0831, 1.1863, 1.4581, 2.1804, 4.1070");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.1886, 1.1999, 1.2228, 1.2660, 1.3485, 1.5284, 1.9860", \
                        "1.1896, 1.2008, 1.2238, 1.2669, 1.3494, 1.5292, 1.9869", \
                        "1.1989, 1.2102, 1.2331, 1.2763, 1.3588, 1.5386, 1.9963", \
                        "1.2363, 1.2474, 1.2703, 1.3136, 1.3962, 1.5760, 2.0334", \
                        "1.3425, 1.3537, 1.3766, 1.4196, 1.5018, 1.6815, 2.1391", \
                        "1.6026, 1.6138, 1.6367, 1.6797, 1.7619, 1.9413, 2.3984", \
                        "2.2135, 2.2247, 2.2476, 2.2907, 2.3729, 2.5525, 3.0093");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053071, 0.072321, 0.12204, 0.25690, 0.62273, 1.6027, 4.2213", \
                        "0.053056, 0.072269, 0.12206, 0.25698, 0.62269, 1.6026, 4.2215", \
                        "0.053015, 0.072298, 0.12197, 0.25701, 0.62278, 1.6027, 4.2213", \
                        "0.053019, 0.072206, 0.12198, 0.25701, 0.62269, 1.6027, 4.2214", \
                        "0.052992, 0.072100, 0.12193, 0.25693, 0.62282, 1.6027, 4.2213", \
                        "0.055761, 0.073889, 0.12247, 0.25702, 0.62286, 1.6027, 4.2215", \
                        "0.064964, 0.080776, 0.12607, 0.25811, 0.62296, 1.6027, 4.2216");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044543, 0.051240, 0.065522, 0.096999, 0.17232, 0.37878, 0.96360", \
                        "0.044496, 0.051207, 0.065510, 0.096999, 0.17228, 0.37876, 0.96361", \
                        "0.044542, 0.051016, 0.065567, 0.096951, 0.17235, 0.37877, 0.96357", \
                        "0.044523, 0.051156, 0.065468, 0.097026, 0.17239, 0.37875, 0.96364", \
                        "0.044680, 0.051304, 0.065528, 0.097019, 0.17236, 0.37878, 0.96362", \
                        "0.044523, 0.051292, 0.065499, 0.097004, 0.17237, 0.37876, 0.96369", \
                        "0.044688, 0.051254, 0.065468, 0.096986, 0.17239, 0.37876, 0.96362");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021391, 0.022519, 0.025488, 0.033244, 0.053696, 0.10810, 0.25306", \
                        "0.021341, 0.022456, 0.025424, 0.033179, 0.053636, 0.10803, 0.25300", \
                        "0.021285, 0.022400, 0.025359, 0.033120, 0.053577, 0.10799, 0.25296", \
                        "0.021386, 0.022490, 0.025431, 0.033169, 0.053651, 0.10809, 0.25306", \
                        "0.022540, 0.023635, 0.026559, 0.034287, 0.054784, 0.10925, 0.25426", \
                        "0.026769, 0.027847, 0.030749, 0.038451, 0.058935, 0.11344, 0.25850", \
                        "0.037159, 0.038222, 0.041082, 0.048766, 0.069215, 0.12371, 0.26886");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038130, 0.037126, 0.034390, 0.026942, 0.0067421, -0.047543, -0.19267", \
                        "0.037575, 0.036578, 0.033839, 0.026390, 0.0061929, -0.048092, -0.19322", \
                        "0.036805, 0.035802, 0.033053, 0.025604, 0.0054192, -0.048884, -0.19402", \
                        "0.036034, 0.035029, 0.032293, 0.024836, 0.0046301, -0.049667, -0.19478", \
                        "0.035459, 0.034446, 0.031713, 0.024253, 0.0040441, -0.050256, -0.19540", \
                        "0.035020, 0.034007, 0.031269, 0.023813, 0.0035957, -0.050689, -0.19584", \
                        "0.034677, 0.033660, 0.030927, 0.023466, 0.0032364, -0.051057, -0.19618");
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
                    values ("0.12075, 0.13752, 0.17922, 0.28316, 0.55499, 1.2764, 3.2016", \
                        "0.12826, 0.14505, 0.18671, 0.29067, 0.56252, 1.2840, 3.2091", \
                        "0.14600, 0.16273, 0.20430, 0.30822, 0.58014, 1.3017, 3.2269", \
                        "0.18802, 0.20459, 0.24589, 0.34965, 0.62173, 1.3436, 3.2689", \
                        "0.28922, 0.30563, 0.34662, 0.45016, 0.72240, 1.4447, 3.3704", \
                        "0.51953, 0.53607, 0.57687, 0.68009, 0.95216, 1.6746, 3.6008", \
                        "1.0238, 1.0415, 1.0831, 1.1863, 1.4581, 2.1804, 4.1070");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.1886, 1.1999, 1.2228, 1.2660, 1.3485, 1.5284, 1.9860", \
                        "1.1896, 1.2008, 1.2238, 1.2669, 1.3494, 1.5292, 1.9869", \
                        "1.1989, 1.2102, 1.2331, 1.2763, 1.3588, 1.5386, 1.9963", \
                        "1.2363, 1.2474, 1.2703, 1.3136, 1.3962, 1.5760, 2.0334", \
                        "1.3425, 1.3537, 1.3766, 1.4196, 1.5018, 1.6815, 2.1391", \
                        "1.6026, 1.6138, 1.6367, 1.6797, 1.7619, 1.9413, 2.3984", \
                        "2.2135, 2.2247, 2.2476, 2.2907, 2.3729, 2.5525, 3.0093");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053071, 0.072321, 0.12204, 0.25690, 0.62273, 1.6027, 4.2213", \
                        "0.053056, 0.072269, 0.12206, 0.25698, 0.62269, 1.6026, 4.2215", \
                        "0.053015, 0.072298, 0.12197, 0.25701, 0.62278, 1.6027, 4.2213", \
                        "0.053019, 0.072206, 0.12198, 0.25701, 0.62269, 1.6027, 4.2214", \
                        "0.052992, 0.072100, 0.12193, 0.25693, 0.62282, 1.6027, 4.2213", \
                        "0.055761, 0.073889, 0.12247, 0.25702, 0.62286, 1.6027, 4.2215", \
                        "0.064964, 0.080776, 0.12607, 0.25811, 0.62296, 1.6027, 4.2216");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044543, 0.051240, 0.065522, 0.096999, 0.17232, 0.37878, 0.96360", \
                        "0.044496, 0.051207, 0.065510, 0.096999, 0.17228, 0.37876, 0.96361", \
                        "0.044542, 0.051016, 0.065567, 0.096951, 0.17235, 0.37877, 0.96357", \
                        "0.044523, 0.051156, 0.065468, 0.097026, 0.17239, 0.37875, 0.96364", \
                        "0.044680, 0.051304, 0.065528, 0.097019, 0.17236, 0.37878, 0.96362", \
                        "0.044523, 0.051292, 0.065499, 0.097004, 0.17237, 0.37876, 0.96369", \
                        "0.044688, 0.051254, 0.065468, 0.096986, 0.17239, 0.37876, 0.96362");
                }
            }
        }
    }
}
