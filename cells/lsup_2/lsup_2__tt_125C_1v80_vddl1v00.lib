/* gatelabs standard cells at tt_125C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_125C_1v80_vddl1v00") {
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.29779;
        leakage_power () {
            value : 0.30891;
            when : "!A";
        }
        leakage_power () {
            value : 0.28667;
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
            capacitance : 0.0045698;
            rise_capacitance : 0.0045717;
            fall_capacitance : 0.0045679;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.26008;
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
                    values ("0.20882, 0.22066, 0.24830, 0.30073, 0.39790, 0.66719, 1.4531", \
                        "0.21607, 0.22792, 0.25559, 0.30797, 0.40517, 0.67448, 1.4603", \
                        "0.23346, 0.24522, 0.27296, 0.32527, 0.42251, 0.69179, 1.4777", \
                        "0.27551, 0.28741, 0.31515, 0.36738, 0.46448, 0.73379, 1.5198", \
                        "0.37935, 0.39106, 0.41861, 0.47057, 0.56754, 0.83682, 1.6228", \
                        "0.63943, 0.65113, 0.67830, 0.72967, 0.82617, 1.0951, 1.8810", \
                        "1.2642, 1.2752, 1.3011, 1.3501, 1.4451, 1.7127, 2.4979");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.66217, 0.66882, 0.68437, 0.71671, 0.78077, 0.92073, 1.2916", \
                        "0.66710, 0.67378, 0.68930, 0.72165, 0.78577, 0.92575, 1.2966", \
                        "0.67995, 0.68663, 0.70215, 0.73450, 0.79861, 0.93865, 1.3096", \
                        "0.71397, 0.72061, 0.73610, 0.76844, 0.83250, 0.97252, 1.3435", \
                        "0.80093, 0.80756, 0.82306, 0.85535, 0.91932, 1.0592, 1.4300", \
                        "1.0113, 1.0179, 1.0334, 1.0657, 1.1298, 1.2700, 1.6406", \
                        "1.4923, 1.4990, 1.5145, 1.5470, 1.6114, 1.7515, 2.1221");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.064835, 0.073065, 0.091223, 0.12144, 0.22717, 0.61179, 1.7539", \
                        "0.064710, 0.073099, 0.091225, 0.12144, 0.22720, 0.61180, 1.7540", \
                        "0.064722, 0.072973, 0.091228, 0.12134, 0.22718, 0.61170, 1.7538", \
                        "0.064808, 0.073057, 0.091118, 0.12123, 0.22709, 0.61163, 1.7540", \
                        "0.064118, 0.072362, 0.090461, 0.12090, 0.22711, 0.61199, 1.7540", \
                        "0.063189, 0.071356, 0.089370, 0.12008, 0.22703, 0.61204, 1.7540", \
                        "0.062362, 0.070125, 0.086888, 0.11805, 0.22677, 0.61193, 1.7537");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034160, 0.038483, 0.048880, 0.072364, 0.12767, 0.28356, 0.76603", \
                        "0.034185, 0.038488, 0.048921, 0.072354, 0.12769, 0.28347, 0.76607", \
                        "0.034169, 0.038508, 0.048923, 0.072358, 0.12774, 0.28341, 0.76618", \
                        "0.034165, 0.038472, 0.048898, 0.072353, 0.12769, 0.28348, 0.76619", \
                        "0.034168, 0.038522, 0.048914, 0.072361, 0.12768, 0.28347, 0.76618", \
                        "0.034193, 0.038536, 0.048899, 0.072353, 0.12769, 0.28349, 0.76607", \
                        "0.034197, 0.038512, 0.048905, 0.072371, 0.12771, 0.28348, 0.76603");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.050313, 0.051317, 0.054942, 0.067234, 0.10506, 0.21643, 0.54054", \
                        "0.050253, 0.051250, 0.054878, 0.067172, 0.10500, 0.21637, 0.54048", \
                        "0.050206, 0.051213, 0.054849, 0.067121, 0.10496, 0.21632, 0.54045", \
                        "0.050518, 0.051534, 0.055164, 0.067440, 0.10525, 0.21661, 0.54074", \
                        "0.052209, 0.053233, 0.056870, 0.069160, 0.10693, 0.21827, 0.54243", \
                        "0.060084, 0.061112, 0.064768, 0.077025, 0.11463, 0.22578, 0.54999", \
                        "0.083170, 0.084227, 0.087887, 0.099969, 0.13710, 0.24756, 0.57148");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.059909, 0.058160, 0.053389, 0.040232, 0.0023105, -0.10863, -0.43241", \
                        "0.059653, 0.057892, 0.053131, 0.039957, 0.0020454, -0.10889, -0.43270", \
                        "0.059171, 0.057408, 0.052633, 0.039469, 0.0015763, -0.10937, -0.43317", \
                        "0.058499, 0.056736, 0.051962, 0.038800, 0.00089387, -0.11006, -0.43385", \
                        "0.057804, 0.056041, 0.051267, 0.038090, 0.00017997, -0.11078, -0.43455", \
                        "0.057227, 0.055470, 0.050692, 0.037513, -0.00041728, -0.11130, -0.43507", \
                        "0.060082, 0.058332, 0.053550, 0.040370, 0.0025112, -0.10840, -0.43214");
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
                    values ("0.20882, 0.22066, 0.24830, 0.30073, 0.39790, 0.66719, 1.4531", \
                        "0.21607, 0.22792, 0.25559, 0.30797, 0.40517, 0.67448, 1.4603", \
                        "0.23346, 0.24522, 0.27296, 0.32527, 0.42251, 0.69179, 1.4777", \
                        "0.27551, 0.28741, 0.31515, 0.36738, 0.46448, 0.73379, 1.5198", \
                        "0.37935, 0.39106, 0.41861, 0.47057, 0.56754, 0.83682, 1.6228", \
                        "0.63943, 0.65113, 0.67830, 0.72967, 0.82617, 1.0951, 1.8810", \
                        "1.2642, 1.2752, 1.3011, 1.3501, 1.4451, 1.7127, 2.4979");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.66217, 0.66882, 0.68437, 0.71671, 0.78077, 0.92073, 1.2916", \
                        "0.66710, 0.67378, 0.68930, 0.72165, 0.78577, 0.92575, 1.2966", \
                        "0.67995, 0.68663, 0.70215, 0.73450, 0.79861, 0.93865, 1.3096", \
                        "0.71397, 0.72061, 0.73610, 0.76844, 0.83250, 0.97252, 1.3435", \
                        "0.80093, 0.80756, 0.82306, 0.85535, 0.91932, 1.0592, 1.4300", \
                        "1.0113, 1.0179, 1.0334, 1.0657, 1.1298, 1.2700, 1.6406", \
                        "1.4923, 1.4990, 1.5145, 1.5470, 1.6114, 1.7515, 2.1221");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.064835, 0.073065, 0.091223, 0.12144, 0.22717, 0.61179, 1.7539", \
                        "0.064710, 0.073099, 0.091225, 0.12144, 0.22720, 0.61180, 1.7540", \
                        "0.064722, 0.072973, 0.091228, 0.12134, 0.22718, 0.61170, 1.7538", \
                        "0.064808, 0.073057, 0.091118, 0.12123, 0.22709, 0.61163, 1.7540", \
                        "0.064118, 0.072362, 0.090461, 0.12090, 0.22711, 0.61199, 1.7540", \
                        "0.063189, 0.071356, 0.089370, 0.12008, 0.22703, 0.61204, 1.7540", \
                        "0.062362, 0.070125, 0.086888, 0.11805, 0.22677, 0.61193, 1.7537");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034160, 0.038483, 0.048880, 0.072364, 0.12767, 0.28356, 0.76603", \
                        "0.034185, 0.038488, 0.048921, 0.072354, 0.12769, 0.28347, 0.76607", \
                        "0.034169, 0.038508, 0.048923, 0.072358, 0.12774, 0.28341, 0.76618", \
                        "0.034165, 0.038472, 0.048898, 0.072353, 0.12769, 0.28348, 0.76619", \
                        "0.034168, 0.038522, 0.048914, 0.072361, 0.12768, 0.28347, 0.76618", \
                        "0.034193, 0.038536, 0.048899, 0.072353, 0.12769, 0.28349, 0.76607", \
                        "0.034197, 0.038512, 0.048905, 0.072371, 0.12771, 0.28348, 0.76603");
                }
            }
        }
    }
}
