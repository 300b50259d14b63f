/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_125C_1v95") {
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
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.9500);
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
        cell_leakage_power : 2.7663;
        leakage_power () {
            value : 2.7109;
            when : "!A";
        }
        leakage_power () {
            value : 2.8217;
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
            capacitance : 0.0049867;
            rise_capacitance : 0.0049856;
            fall_capacitance : 0.0049878;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14599;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037465, 0.044551, 0.062452, 0.10706, 0.22273, 0.52990, 1.3496", \
                        "0.041442, 0.048410, 0.066239, 0.11092, 0.22670, 0.53403, 1.3538", \
                        "0.048636, 0.055467, 0.073052, 0.11770, 0.23367, 0.54117, 1.3610", \
                        "0.057151, 0.064124, 0.081706, 0.12627, 0.24225, 0.54985, 1.3699", \
                        "0.063835, 0.071639, 0.089711, 0.13394, 0.24966, 0.55727, 1.3773", \
                        "0.060030, 0.069625, 0.090370, 0.13472, 0.24898, 0.55594, 1.3759", \
                        "0.028376, 0.039707, 0.064715, 0.11184, 0.22347, 0.52772, 1.3463");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16510, 0.17119, 0.18441, 0.21108, 0.26529, 0.39014, 0.71533", \
                        "0.16515, 0.17122, 0.18441, 0.21106, 0.26525, 0.39010, 0.71547", \
                        "0.17233, 0.17841, 0.19157, 0.21820, 0.27237, 0.39722, 0.72247", \
                        "0.18975, 0.19582, 0.20897, 0.23559, 0.28977, 0.41460, 0.73997", \
                        "0.21666, 0.22279, 0.23608, 0.26284, 0.31712, 0.44203, 0.76720", \
                        "0.26572, 0.27186, 0.28516, 0.31203, 0.36669, 0.49234, 0.81820", \
                        "0.37252, 0.37923, 0.39372, 0.42303, 0.48198, 0.61237, 0.93983");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021152, 0.029848, 0.052610, 0.11243, 0.27356, 0.70509, 1.8578", \
                        "0.021230, 0.029872, 0.052633, 0.11252, 0.27355, 0.70514, 1.8575", \
                        "0.021944, 0.030306, 0.052723, 0.11246, 0.27358, 0.70512, 1.8575", \
                        "0.024196, 0.032146, 0.053963, 0.11286, 0.27350, 0.70500, 1.8580", \
                        "0.029899, 0.037221, 0.057004, 0.11404, 0.27386, 0.70522, 1.8580", \
                        "0.039503, 0.047575, 0.065801, 0.11714, 0.27434, 0.70540, 1.8581", \
                        "0.054350, 0.063645, 0.082228, 0.12673, 0.27499, 0.70604, 1.8586");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024356, 0.028672, 0.038745, 0.061629, 0.11811, 0.27476, 0.71181", \
                        "0.024351, 0.028679, 0.038742, 0.061662, 0.11809, 0.27475, 0.71174", \
                        "0.024346, 0.028696, 0.038758, 0.061653, 0.11813, 0.27476, 0.71177", \
                        "0.024347, 0.028680, 0.038761, 0.061679, 0.11811, 0.27468, 0.71158", \
                        "0.024739, 0.029117, 0.039228, 0.062057, 0.11827, 0.27481, 0.71183", \
                        "0.024909, 0.029263, 0.039424, 0.062453, 0.11909, 0.27589, 0.71212", \
                        "0.028636, 0.033378, 0.044221, 0.068758, 0.12715, 0.28240, 0.71477");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030238, 0.031970, 0.036448, 0.048014, 0.078391, 0.15921, 0.37484", \
                        "0.030274, 0.031980, 0.036438, 0.048037, 0.078458, 0.15931, 0.37493", \
                        "0.030996, 0.032650, 0.037042, 0.048642, 0.079112, 0.15999, 0.37566", \
                        "0.033889, 0.035473, 0.039757, 0.051245, 0.081731, 0.16265, 0.37839", \
                        "0.042026, 0.043513, 0.047640, 0.058926, 0.089260, 0.17022, 0.38595", \
                        "0.061750, 0.063101, 0.066990, 0.077974, 0.10796, 0.18870, 0.40442", \
                        "0.10705, 0.10820, 0.11175, 0.12218, 0.15147, 0.23150, 0.44697");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056413, 0.054670, 0.050304, 0.039024, 0.0088824, -0.071834, -0.28742", \
                        "0.054971, 0.053230, 0.048834, 0.037548, 0.0073924, -0.073321, -0.28890", \
                        "0.054279, 0.052536, 0.048153, 0.036837, 0.0066772, -0.074031, -0.28960", \
                        "0.055382, 0.053632, 0.049246, 0.037928, 0.0077514, -0.072950, -0.28852", \
                        "0.058551, 0.056797, 0.052387, 0.041041, 0.010865, -0.069784, -0.28535", \
                        "0.068154, 0.066397, 0.061976, 0.050611, 0.020432, -0.060255, -0.27571", \
                        "0.099803, 0.097987, 0.093421, 0.081917, 0.051667, -0.029035, -0.24459");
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
                    values ("0.037465, 0.044551, 0.062452, 0.10706, 0.22273, 0.52990, 1.3496", \
                        "0.041442, 0.048410, 0.066239, 0.11092, 0.22670, 0.53403, 1.3538", \
                        "0.048636, 0.055467, 0.073052, 0.11770, 0.23367, 0.54117, 1.3610", \
                        "0.057151, 0.064124, 0.081706, 0.12627, 0.24225, 0.54985, 1.3699", \
                        "0.063835, 0.071639, 0.089711, 0.13394, 0.24966, 0.55727, 1.3773", \
                        "0.060030, 0.069625, 0.090370, 0.13472, 0.24898, 0.55594, 1.3759", \
                        "0.028376, 0.039707, 0.064715, 0.11184, 0.22347, 0.52772, 1.3463");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16510, 0.17119, 0.18441, 0.21108, 0.26529, 0.39014, 0.71533", \
                        "0.16515, 0.17122, 0.18441, 0.21106, 0.26525, 0.39010, 0.71547", \
                        "0.17233, 0.17841, 0.19157, 0.21820, 0.27237, 0.39722, 0.72247", \
                        "0.18975, 0.19582, 0.20897, 0.23559, 0.28977, 0.41460, 0.73997", \
                        "0.21666, 0.22279, 0.23608, 0.26284, 0.31712, 0.44203, 0.76720", \
                        "0.26572, 0.27186, 0.28516, 0.31203, 0.36669, 0.49234, 0.81820", \
                        "0.37252, 0.37923, 0.39372, 0.42303, 0.48198, 0.61237, 0.93983");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021152, 0.029848, 0.052610, 0.11243, 0.27356, 0.70509, 1.8578", \
                        "0.021230, 0.029872, 0.052633, 0.11252, 0.27355, 0.70514, 1.8575", \
                        "0.021944, 0.030306, 0.052723, 0.11246, 0.27358, 0.70512, 1.8575", \
                        "0.024196, 0.032146, 0.053963, 0.11286, 0.27350, 0.70500, 1.8580", \
                        "0.029899, 0.037221, 0.057004, 0.11404, 0.27386, 0.70522, 1.8580", \
                        "0.039503, 0.047575, 0.065801, 0.11714, 0.27434, 0.70540, 1.8581", \
                        "0.054350, 0.063645, 0.082228, 0.12673, 0.27499, 0.70604, 1.8586");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024356, 0.028672, 0.038745, 0.061629, 0.11811, 0.27476, 0.71181", \
                        "0.024351, 0.028679, 0.038742, 0.061662, 0.11809, 0.27475, 0.71174", \
                        "0.024346, 0.028696, 0.038758, 0.061653, 0.11813, 0.27476, 0.71177", \
                        "0.024347, 0.028680, 0.038761, 0.061679, 0.11811, 0.27468, 0.71158", \
                        "0.024739, 0.029117, 0.039228, 0.062057, 0.11827, 0.27481, 0.71183", \
                        "0.024909, 0.029263, 0.039424, 0.062453, 0.11909, 0.27589, 0.71212", \
                        "0.028636, 0.033378, 0.044221, 0.068758, 0.12715, 0.28240, 0.71477");
                }
            }
        }
    }
}
