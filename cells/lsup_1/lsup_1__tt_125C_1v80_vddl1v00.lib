/* gatelabs standard cells at tt_125C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_125C_1v80_vddl1v00") {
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
    operating_conditions ("tt_125C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.24947;
        leakage_power () {
            value : 0.25565;
            when : "!A";
        }
        leakage_power () {
            value : 0.24329;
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
            capacitance : 0.0046114;
            rise_capacitance : 0.0046118;
            fall_capacitance : 0.0046109;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11635;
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
                    values ("0.18660, 0.20120, 0.23109, 0.28694, 0.42262, 0.78242, 1.7422", \
                        "0.19425, 0.20908, 0.23872, 0.29458, 0.43024, 0.79007, 1.7498", \
                        "0.21226, 0.22680, 0.25661, 0.31242, 0.44813, 0.80786, 1.7677", \
                        "0.25535, 0.27002, 0.29962, 0.35540, 0.49099, 0.85089, 1.8108", \
                        "0.36083, 0.37533, 0.40486, 0.46039, 0.59586, 0.95579, 1.9157", \
                        "0.62155, 0.63555, 0.66421, 0.71909, 0.85406, 1.2138, 2.1739", \
                        "1.2327, 1.2469, 1.2751, 1.3289, 1.4624, 1.8208, 2.7805");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.60090, 0.60908, 0.62694, 0.66303, 0.73736, 0.91177, 1.3670", \
                        "0.60508, 0.61330, 0.63116, 0.66729, 0.74159, 0.91592, 1.3713", \
                        "0.61711, 0.62528, 0.64317, 0.67930, 0.75361, 0.92795, 1.3834", \
                        "0.65049, 0.65863, 0.67648, 0.71251, 0.78687, 0.96125, 1.4166", \
                        "0.73695, 0.74510, 0.76291, 0.79897, 0.87329, 1.0475, 1.5027", \
                        "0.94611, 0.95430, 0.97215, 1.0083, 1.0829, 1.2572, 1.7121", \
                        "1.4185, 1.4267, 1.4446, 1.4808, 1.5554, 1.7297, 2.1848");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068081, 0.077262, 0.095917, 0.15168, 0.34027, 0.86724, 2.2775", \
                        "0.068036, 0.077053, 0.095931, 0.15184, 0.34016, 0.86722, 2.2775", \
                        "0.067952, 0.077178, 0.095882, 0.15166, 0.34026, 0.86709, 2.2775", \
                        "0.067855, 0.076972, 0.095711, 0.15174, 0.34029, 0.86713, 2.2774", \
                        "0.067180, 0.076412, 0.095244, 0.15178, 0.34021, 0.86728, 2.2775", \
                        "0.065420, 0.074509, 0.094367, 0.15151, 0.34030, 0.86733, 2.2774", \
                        "0.070253, 0.078683, 0.096115, 0.15190, 0.34045, 0.86705, 2.2773");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035305, 0.041150, 0.054827, 0.086736, 0.16786, 0.39285, 1.0152", \
                        "0.035307, 0.041121, 0.054804, 0.086753, 0.16779, 0.39305, 1.0159", \
                        "0.035307, 0.041162, 0.054830, 0.086746, 0.16781, 0.39304, 1.0159", \
                        "0.035311, 0.041169, 0.054824, 0.086754, 0.16776, 0.39312, 1.0162", \
                        "0.035309, 0.041166, 0.054841, 0.086749, 0.16780, 0.39307, 1.0161", \
                        "0.035299, 0.041120, 0.054846, 0.086736, 0.16785, 0.39290, 1.0158", \
                        "0.035314, 0.041134, 0.054851, 0.086750, 0.16780, 0.39275, 1.0165");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034385, 0.035588, 0.039043, 0.048647, 0.074490, 0.14341, 0.32718", \
                        "0.034320, 0.035527, 0.038977, 0.048579, 0.074426, 0.14335, 0.32711", \
                        "0.034318, 0.035527, 0.038982, 0.048576, 0.074426, 0.14335, 0.32712", \
                        "0.034786, 0.035992, 0.039440, 0.049029, 0.074864, 0.14380, 0.32759", \
                        "0.036865, 0.038073, 0.041521, 0.051085, 0.076897, 0.14585, 0.32965", \
                        "0.044554, 0.045754, 0.049172, 0.058647, 0.084332, 0.15327, 0.33712", \
                        "0.064926, 0.066096, 0.069439, 0.078717, 0.10412, 0.17275, 0.35654");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046326, 0.044974, 0.041420, 0.031936, 0.0063374, -0.062340, -0.24601", \
                        "0.045961, 0.044615, 0.041050, 0.031578, 0.0059722, -0.062721, -0.24638", \
                        "0.045374, 0.044024, 0.040467, 0.030988, 0.0053838, -0.063302, -0.24696", \
                        "0.044655, 0.043293, 0.039745, 0.030244, 0.0046494, -0.064037, -0.24770", \
                        "0.043967, 0.042615, 0.039053, 0.029551, 0.0039647, -0.064717, -0.24839", \
                        "0.043435, 0.042077, 0.038518, 0.029019, 0.0034691, -0.065198, -0.24886", \
                        "0.046399, 0.045037, 0.041488, 0.032012, 0.0064407, -0.062220, -0.24586");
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
                    values ("0.18660, 0.20120, 0.23109, 0.28694, 0.42262, 0.78242, 1.7422", \
                        "0.19425, 0.20908, 0.23872, 0.29458, 0.43024, 0.79007, 1.7498", \
                        "0.21226, 0.22680, 0.25661, 0.31242, 0.44813, 0.80786, 1.7677", \
                        "0.25535, 0.27002, 0.29962, 0.35540, 0.49099, 0.85089, 1.8108", \
                        "0.36083, 0.37533, 0.40486, 0.46039, 0.59586, 0.95579, 1.9157", \
                        "0.62155, 0.63555, 0.66421, 0.71909, 0.85406, 1.2138, 2.1739", \
                        "1.2327, 1.2469, 1.2751, 1.3289, 1.4624, 1.8208, 2.7805");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.60090, 0.60908, 0.62694, 0.66303, 0.73736, 0.91177, 1.3670", \
                        "0.60508, 0.61330, 0.63116, 0.66729, 0.74159, 0.91592, 1.3713", \
                        "0.61711, 0.62528, 0.64317, 0.67930, 0.75361, 0.92795, 1.3834", \
                        "0.65049, 0.65863, 0.67648, 0.71251, 0.78687, 0.96125, 1.4166", \
                        "0.73695, 0.74510, 0.76291, 0.79897, 0.87329, 1.0475, 1.5027", \
                        "0.94611, 0.95430, 0.97215, 1.0083, 1.0829, 1.2572, 1.7121", \
                        "1.4185, 1.4267, 1.4446, 1.4808, 1.5554, 1.7297, 2.1848");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068081, 0.077262, 0.095917, 0.15168, 0.34027, 0.86724, 2.2775", \
                        "0.068036, 0.077053, 0.095931, 0.15184, 0.34016, 0.86722, 2.2775", \
                        "0.067952, 0.077178, 0.095882, 0.15166, 0.34026, 0.86709, 2.2775", \
                        "0.067855, 0.076972, 0.095711, 0.15174, 0.34029, 0.86713, 2.2774", \
                        "0.067180, 0.076412, 0.095244, 0.15178, 0.34021, 0.86728, 2.2775", \
                        "0.065420, 0.074509, 0.094367, 0.15151, 0.34030, 0.86733, 2.2774", \
                        "0.070253, 0.078683, 0.096115, 0.15190, 0.34045, 0.86705, 2.2773");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035305, 0.041150, 0.054827, 0.086736, 0.16786, 0.39285, 1.0152", \
                        "0.035307, 0.041121, 0.054804, 0.086753, 0.16779, 0.39305, 1.0159", \
                        "0.035307, 0.041162, 0.054830, 0.086746, 0.16781, 0.39304, 1.0159", \
                        "0.035311, 0.041169, 0.054824, 0.086754, 0.16776, 0.39312, 1.0162", \
                        "0.035309, 0.041166, 0.054841, 0.086749, 0.16780, 0.39307, 1.0161", \
                        "0.035299, 0.041120, 0.054846, 0.086736, 0.16785, 0.39290, 1.0158", \
                        "0.035314, 0.041134, 0.054851, 0.086750, 0.16780, 0.39275, 1.0165");
                }
            }
        }
    }
}
