/* gatelabs standard cells at ff_125C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_125C_1v95_vddl1v80") {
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
    operating_conditions ("ff_125C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.86125;
        leakage_power () {
            value : 1.5039;
            when : "!A";
        }
        leakage_power () {
            value : 0.21860;
            when : "A";
        }
        is_level_shifter : true;
        level_shifter_type : "HL";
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
            capacitance : 0.0022037;
            rise_capacitance : 0.0022037;
            fall_capacitance : 0.0022038;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13916;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            output_signal_level : "VDDL";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048198, 0.055270, 0.072812, 0.11752, 0.23546, 0.54976, 1.3887", \
                        "0.051569, 0.058601, 0.076119, 0.12093, 0.23887, 0.55315, 1.3922", \
                        "0.058895, 0.065839, 0.083260, 0.12815, 0.24628, 0.56062, 1.3996", \
                        "0.067501, 0.074628, 0.092231, 0.13722, 0.25546, 0.56986, 1.4089", \
                        "0.072836, 0.080563, 0.098627, 0.14361, 0.26210, 0.57663, 1.4157", \
                        "0.063823, 0.073178, 0.093516, 0.13966, 0.25828, 0.57307, 1.4121", \
                        "0.012632, 0.024206, 0.049693, 0.10152, 0.22356, 0.54055, 1.3797");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058667, 0.064100, 0.076578, 0.10589, 0.18082, 0.38005, 0.91202", \
                        "0.062717, 0.068125, 0.080605, 0.10994, 0.18491, 0.38419, 0.91608", \
                        "0.073434, 0.078817, 0.091294, 0.12069, 0.19572, 0.39507, 0.92699", \
                        "0.096200, 0.10192, 0.11485, 0.14445, 0.21950, 0.41884, 0.95069", \
                        "0.13237, 0.13880, 0.15298, 0.18417, 0.26021, 0.45941, 0.99124", \
                        "0.19520, 0.20280, 0.21923, 0.25304, 0.33003, 0.53024, 1.0618", \
                        "0.31240, 0.32178, 0.34216, 0.38273, 0.46577, 0.66748, 1.2000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023468, 0.031724, 0.054355, 0.11613, 0.28210, 0.72461, 1.9066", \
                        "0.023491, 0.031753, 0.054372, 0.11621, 0.28210, 0.72475, 1.9067", \
                        "0.023897, 0.032036, 0.054473, 0.11621, 0.28208, 0.72472, 1.9066", \
                        "0.026111, 0.033754, 0.055651, 0.11653, 0.28212, 0.72458, 1.9068", \
                        "0.030693, 0.037721, 0.057990, 0.11749, 0.28244, 0.72478, 1.9064", \
                        "0.039200, 0.046697, 0.065651, 0.12123, 0.28396, 0.72559, 1.9070", \
                        "0.052736, 0.062038, 0.083021, 0.13535, 0.29215, 0.72961, 1.9075");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018544, 0.023607, 0.036996, 0.073515, 0.17470, 0.44833, 1.1795", \
                        "0.018514, 0.023627, 0.037020, 0.073473, 0.17469, 0.44860, 1.1799", \
                        "0.018590, 0.023682, 0.037052, 0.073554, 0.17473, 0.44867, 1.1797", \
                        "0.020844, 0.025800, 0.038576, 0.074065, 0.17476, 0.44868, 1.1800", \
                        "0.025356, 0.030342, 0.043002, 0.077615, 0.17634, 0.44864, 1.1801", \
                        "0.032567, 0.038054, 0.050804, 0.083480, 0.17901, 0.45040, 1.1803", \
                        "0.045854, 0.052239, 0.066647, 0.099622, 0.18961, 0.45384, 1.1823");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0063359, 0.0077979, 0.011569, 0.021336, 0.047143, 0.11596, 0.29967", \
                        "0.0061374, 0.0075896, 0.011355, 0.021137, 0.046955, 0.11578, 0.29949", \
                        "0.0059635, 0.0073844, 0.011132, 0.020934, 0.046781, 0.11562, 0.29934", \
                        "0.0061820, 0.0075590, 0.011250, 0.021039, 0.046921, 0.11579, 0.29952", \
                        "0.0074984, 0.0088305, 0.012447, 0.022170, 0.048043, 0.11694, 0.30068", \
                        "0.011775, 0.013023, 0.016475, 0.025980, 0.051736, 0.12060, 0.30437", \
                        "0.023138, 0.024276, 0.027515, 0.036599, 0.061757, 0.13030, 0.31402");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012234, 0.010958, 0.0074584, -0.0021014, -0.027825, -0.096603, -0.28030", \
                        "0.012070, 0.010790, 0.0072902, -0.0022597, -0.027973, -0.096746, -0.28043", \
                        "0.011992, 0.010700, 0.0072013, -0.0023238, -0.028011, -0.096771, -0.28045", \
                        "0.012395, 0.011075, 0.0075456, -0.0019775, -0.027640, -0.096382, -0.28006", \
                        "0.013938, 0.012569, 0.0089782, -0.00058596, -0.026249, -0.094981, -0.27865", \
                        "0.018250, 0.016808, 0.013116, 0.0034524, -0.022279, -0.091045, -0.27470", \
                        "0.029406, 0.027846, 0.023938, 0.014048, -0.011848, -0.080739, -0.26452");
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
                    values ("0.048198, 0.055270, 0.072812, 0.11752, 0.23546, 0.54976, 1.3887", \
                        "0.051569, 0.058601, 0.076119, 0.12093, 0.23887, 0.55315, 1.3922", \
                        "0.058895, 0.065839, 0.083260, 0.12815, 0.24628, 0.56062, 1.3996", \
                        "0.067501, 0.074628, 0.092231, 0.13722, 0.25546, 0.56986, 1.4089", \
                        "0.072836, 0.080563, 0.098627, 0.14361, 0.26210, 0.57663, 1.4157", \
                        "0.063823, 0.073178, 0.093516, 0.13966, 0.25828, 0.57307, 1.4121", \
                        "0.012632, 0.024206, 0.049693, 0.10152, 0.22356, 0.54055, 1.3797");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058667, 0.064100, 0.076578, 0.10589, 0.18082, 0.38005, 0.91202", \
                        "0.062717, 0.068125, 0.080605, 0.10994, 0.18491, 0.38419, 0.91608", \
                        "0.073434, 0.078817, 0.091294, 0.12069, 0.19572, 0.39507, 0.92699", \
                        "0.096200, 0.10192, 0.11485, 0.14445, 0.21950, 0.41884, 0.95069", \
                        "0.13237, 0.13880, 0.15298, 0.18417, 0.26021, 0.45941, 0.99124", \
                        "0.19520, 0.20280, 0.21923, 0.25304, 0.33003, 0.53024, 1.0618", \
                        "0.31240, 0.32178, 0.34216, 0.38273, 0.46577, 0.66748, 1.2000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023468, 0.031724, 0.054355, 0.11613, 0.28210, 0.72461, 1.9066", \
                        "0.023491, 0.031753, 0.054372, 0.11621, 0.28210, 0.72475, 1.9067", \
                        "0.023897, 0.032036, 0.054473, 0.11621, 0.28208, 0.72472, 1.9066", \
                        "0.026111, 0.033754, 0.055651, 0.11653, 0.28212, 0.72458, 1.9068", \
                        "0.030693, 0.037721, 0.057990, 0.11749, 0.28244, 0.72478, 1.9064", \
                        "0.039200, 0.046697, 0.065651, 0.12123, 0.28396, 0.72559, 1.9070", \
                        "0.052736, 0.062038, 0.083021, 0.13535, 0.29215, 0.72961, 1.9075");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018544, 0.023607, 0.036996, 0.073515, 0.17470, 0.44833, 1.1795", \
                        "0.018514, 0.023627, 0.037020, 0.073473, 0.17469, 0.44860, 1.1799", \
                        "0.018590, 0.023682, 0.037052, 0.073554, 0.17473, 0.44867, 1.1797", \
                        "0.020844, 0.025800, 0.038576, 0.074065, 0.17476, 0.44868, 1.1800", \
                        "0.025356, 0.030342, 0.043002, 0.077615, 0.17634, 0.44864, 1.1801", \
                        "0.032567, 0.038054, 0.050804, 0.083480, 0.17901, 0.45040, 1.1803", \
                        "0.045854, 0.052239, 0.066647, 0.099622, 0.18961, 0.45384, 1.1823");
                }
            }
        }
    }
}
