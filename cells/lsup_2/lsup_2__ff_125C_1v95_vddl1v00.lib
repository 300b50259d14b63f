/* gatelabs standard cells at ff_125C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_125C_1v95_vddl1v00") {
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
    operating_conditions ("ff_125C_1v95_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v00";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 2.8365;
        leakage_power () {
            value : 4.1957;
            when : "!A";
        }
        leakage_power () {
            value : 1.4774;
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
            capacitance : 0.0048108;
            rise_capacitance : 0.0048108;
            fall_capacitance : 0.0048107;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.25971;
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
                    values ("0.16106, 0.16823, 0.18636, 0.22654, 0.31803, 0.58310, 1.3586", \
                        "0.16834, 0.17554, 0.19363, 0.23381, 0.32535, 0.59039, 1.3658", \
                        "0.18546, 0.19264, 0.21076, 0.25092, 0.34242, 0.60750, 1.3829", \
                        "0.22661, 0.23380, 0.25187, 0.29199, 0.38340, 0.64847, 1.4240", \
                        "0.32797, 0.33510, 0.35315, 0.39309, 0.48430, 0.74923, 1.5247", \
                        "0.57837, 0.58530, 0.60276, 0.64149, 0.73155, 0.99512, 1.7700", \
                        "1.1431, 1.1501, 1.1676, 1.2061, 1.2943, 1.5542, 2.3261");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.44798, 0.45278, 0.46440, 0.48986, 0.54350, 0.66448, 0.98814", \
                        "0.45256, 0.45738, 0.46899, 0.49449, 0.54814, 0.66909, 0.99289", \
                        "0.46465, 0.46944, 0.48099, 0.50650, 0.56017, 0.68111, 1.0049", \
                        "0.49603, 0.50083, 0.51239, 0.53790, 0.59154, 0.71249, 1.0363", \
                        "0.57482, 0.57963, 0.59121, 0.61670, 0.67032, 0.79115, 1.1148", \
                        "0.76099, 0.76577, 0.77738, 0.80285, 0.85655, 0.97745, 1.3010", \
                        "1.0996, 1.1045, 1.1161, 1.1416, 1.1954, 1.3165, 1.6401");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.049673, 0.055246, 0.070282, 0.10496, 0.21997, 0.60090, 1.7210", \
                        "0.049643, 0.055222, 0.070208, 0.10494, 0.22000, 0.60090, 1.7207", \
                        "0.049621, 0.055209, 0.070196, 0.10496, 0.22001, 0.60100, 1.7207", \
                        "0.049546, 0.055045, 0.070110, 0.10493, 0.21988, 0.60104, 1.7210", \
                        "0.048808, 0.054497, 0.069557, 0.10454, 0.21957, 0.60076, 1.7209", \
                        "0.046240, 0.051888, 0.067292, 0.10311, 0.21968, 0.60118, 1.7211", \
                        "0.051853, 0.057083, 0.071431, 0.10612, 0.22102, 0.60081, 1.7213");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031999, 0.035213, 0.043473, 0.063793, 0.11571, 0.26356, 0.71752", \
                        "0.031994, 0.035248, 0.043477, 0.063795, 0.11569, 0.26356, 0.71753", \
                        "0.031996, 0.035215, 0.043477, 0.063805, 0.11571, 0.26356, 0.71749", \
                        "0.031995, 0.035240, 0.043511, 0.063797, 0.11571, 0.26360, 0.71737", \
                        "0.031964, 0.035240, 0.043504, 0.063796, 0.11572, 0.26356, 0.71752", \
                        "0.031946, 0.035240, 0.043477, 0.063808, 0.11572, 0.26356, 0.71753", \
                        "0.032137, 0.035363, 0.043669, 0.063964, 0.11580, 0.26371, 0.71750");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052940, 0.054023, 0.058056, 0.071974, 0.11563, 0.24567, 0.62566", \
                        "0.052891, 0.053965, 0.057997, 0.071918, 0.11558, 0.24562, 0.62561", \
                        "0.052962, 0.054038, 0.058068, 0.071990, 0.11565, 0.24569, 0.62568", \
                        "0.053687, 0.054754, 0.058791, 0.072702, 0.11633, 0.24637, 0.62637", \
                        "0.057059, 0.058157, 0.062229, 0.076147, 0.11967, 0.24962, 0.62965", \
                        "0.070148, 0.071298, 0.075409, 0.089202, 0.13220, 0.26140, 0.64109", \
                        "0.10210, 0.10317, 0.10712, 0.12047, 0.16237, 0.28968, 0.66790");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.064636, 0.062309, 0.056069, 0.039610, -0.0056785, -0.13629, -0.51650", \
                        "0.064358, 0.062038, 0.055797, 0.039340, -0.0059476, -0.13657, -0.51676", \
                        "0.063912, 0.061589, 0.055345, 0.038889, -0.0064025, -0.13702, -0.51721", \
                        "0.063340, 0.061010, 0.054762, 0.038306, -0.0069887, -0.13761, -0.51780", \
                        "0.062756, 0.060434, 0.054187, 0.037721, -0.0075542, -0.13818, -0.51836", \
                        "0.064398, 0.062073, 0.055825, 0.039372, -0.0058901, -0.13650, -0.51667", \
                        "0.071361, 0.069041, 0.062778, 0.046284, 0.0010219, -0.12958, -0.50972");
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
                    values ("0.16106, 0.16823, 0.18636, 0.22654, 0.31803, 0.58310, 1.3586", \
                        "0.16834, 0.17554, 0.19363, 0.23381, 0.32535, 0.59039, 1.3658", \
                        "0.18546, 0.19264, 0.21076, 0.25092, 0.34242, 0.60750, 1.3829", \
                        "0.22661, 0.23380, 0.25187, 0.29199, 0.38340, 0.64847, 1.4240", \
                        "0.32797, 0.33510, 0.35315, 0.39309, 0.48430, 0.74923, 1.5247", \
                        "0.57837, 0.58530, 0.60276, 0.64149, 0.73155, 0.99512, 1.7700", \
                        "1.1431, 1.1501, 1.1676, 1.2061, 1.2943, 1.5542, 2.3261");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.44798, 0.45278, 0.46440, 0.48986, 0.54350, 0.66448, 0.98814", \
                        "0.45256, 0.45738, 0.46899, 0.49449, 0.54814, 0.66909, 0.99289", \
                        "0.46465, 0.46944, 0.48099, 0.50650, 0.56017, 0.68111, 1.0049", \
                        "0.49603, 0.50083, 0.51239, 0.53790, 0.59154, 0.71249, 1.0363", \
                        "0.57482, 0.57963, 0.59121, 0.61670, 0.67032, 0.79115, 1.1148", \
                        "0.76099, 0.76577, 0.77738, 0.80285, 0.85655, 0.97745, 1.3010", \
                        "1.0996, 1.1045, 1.1161, 1.1416, 1.1954, 1.3165, 1.6401");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.049673, 0.055246, 0.070282, 0.10496, 0.21997, 0.60090, 1.7210", \
                        "0.049643, 0.055222, 0.070208, 0.10494, 0.22000, 0.60090, 1.7207", \
                        "0.049621, 0.055209, 0.070196, 0.10496, 0.22001, 0.60100, 1.7207", \
                        "0.049546, 0.055045, 0.070110, 0.10493, 0.21988, 0.60104, 1.7210", \
                        "0.048808, 0.054497, 0.069557, 0.10454, 0.21957, 0.60076, 1.7209", \
                        "0.046240, 0.051888, 0.067292, 0.10311, 0.21968, 0.60118, 1.7211", \
                        "0.051853, 0.057083, 0.071431, 0.10612, 0.22102, 0.60081, 1.7213");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031999, 0.035213, 0.043473, 0.063793, 0.11571, 0.26356, 0.71752", \
                        "0.031994, 0.035248, 0.043477, 0.063795, 0.11569, 0.26356, 0.71753", \
                        "0.031996, 0.035215, 0.043477, 0.063805, 0.11571, 0.26356, 0.71749", \
                        "0.031995, 0.035240, 0.043511, 0.063797, 0.11571, 0.26360, 0.71737", \
                        "0.031964, 0.035240, 0.043504, 0.063796, 0.11572, 0.26356, 0.71752", \
                        "0.031946, 0.035240, 0.043477, 0.063808, 0.11572, 0.26356, 0.71753", \
                        "0.032137, 0.035363, 0.043669, 0.063964, 0.11580, 0.26371, 0.71750");
                }
            }
        }
    }
}
