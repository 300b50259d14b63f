/* gatelabs standard cells at ff_027C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_027C_1v95_vddl1v40") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.036157;
        leakage_power () {
            value : 0.040277;
            when : "!A";
        }
        leakage_power () {
            value : 0.032036;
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
            capacitance : 0.0047328;
            rise_capacitance : 0.0047360;
            fall_capacitance : 0.0047297;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14605;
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
                    values ("0.048083, 0.055101, 0.072839, 0.11696, 0.23118, 0.53407, 1.3418", \
                        "0.054034, 0.061025, 0.078709, 0.12280, 0.23711, 0.54001, 1.3478", \
                        "0.068457, 0.075357, 0.092839, 0.13685, 0.25126, 0.55428, 1.3622", \
                        "0.10046, 0.10739, 0.12459, 0.16828, 0.28269, 0.58591, 1.3941", \
                        "0.16136, 0.16956, 0.18754, 0.23088, 0.34477, 0.64806, 1.4563", \
                        "0.28288, 0.29312, 0.31383, 0.35703, 0.46995, 0.77266, 1.5809", \
                        "0.53654, 0.54820, 0.57203, 0.61630, 0.72747, 1.0287, 1.8361");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21806, 0.22403, 0.23672, 0.26150, 0.31033, 0.42051, 0.70500", \
                        "0.22147, 0.22743, 0.24012, 0.26488, 0.31373, 0.42388, 0.70851", \
                        "0.23383, 0.23977, 0.25247, 0.27721, 0.32603, 0.43624, 0.72073", \
                        "0.26737, 0.27334, 0.28602, 0.31071, 0.35955, 0.46972, 0.75439", \
                        "0.34754, 0.35352, 0.36618, 0.39088, 0.43970, 0.54992, 0.83458", \
                        "0.49700, 0.50296, 0.51568, 0.54046, 0.58935, 0.69954, 0.98409", \
                        "0.75085, 0.75680, 0.76947, 0.79424, 0.84317, 0.95348, 1.2383");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021978, 0.030371, 0.052667, 0.11226, 0.27328, 0.70490, 1.8579", \
                        "0.021986, 0.030380, 0.052682, 0.11225, 0.27334, 0.70494, 1.8579", \
                        "0.022061, 0.030408, 0.052670, 0.11223, 0.27303, 0.70470, 1.8581", \
                        "0.024161, 0.031755, 0.053073, 0.11228, 0.27326, 0.70477, 1.8581", \
                        "0.031422, 0.038098, 0.056597, 0.11304, 0.27308, 0.70499, 1.8582", \
                        "0.042089, 0.049070, 0.064941, 0.11535, 0.27355, 0.70490, 1.8583", \
                        "0.051673, 0.059488, 0.074897, 0.12011, 0.27404, 0.70520, 1.8582");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022761, 0.026820, 0.035942, 0.055856, 0.10405, 0.23732, 0.61119", \
                        "0.022742, 0.026827, 0.035950, 0.055846, 0.10406, 0.23732, 0.61125", \
                        "0.022742, 0.026838, 0.035951, 0.055883, 0.10407, 0.23732, 0.61120", \
                        "0.022762, 0.026835, 0.035959, 0.055862, 0.10404, 0.23732, 0.61127", \
                        "0.022765, 0.026839, 0.035951, 0.055884, 0.10406, 0.23732, 0.61127", \
                        "0.022864, 0.026968, 0.036128, 0.056084, 0.10420, 0.23735, 0.61119", \
                        "0.022872, 0.026948, 0.036100, 0.056018, 0.10422, 0.23766, 0.61176");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030532, 0.032229, 0.036696, 0.048330, 0.078788, 0.15963, 0.37526", \
                        "0.030589, 0.032276, 0.036722, 0.048343, 0.078837, 0.15966, 0.37531", \
                        "0.031110, 0.032759, 0.037159, 0.048752, 0.079252, 0.16016, 0.37582", \
                        "0.033402, 0.034994, 0.039305, 0.050821, 0.081332, 0.16230, 0.37801", \
                        "0.039200, 0.040715, 0.044892, 0.056248, 0.086630, 0.16764, 0.38343", \
                        "0.052064, 0.053460, 0.057440, 0.068527, 0.098656, 0.17950, 0.39530", \
                        "0.078511, 0.079815, 0.083652, 0.094453, 0.12414, 0.20457, 0.42020");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046488, 0.044894, 0.040737, 0.029657, -0.00037607, -0.081026, -0.29661", \
                        "0.045634, 0.044028, 0.039866, 0.028787, -0.0012475, -0.081896, -0.29746", \
                        "0.044840, 0.043250, 0.039073, 0.027970, -0.0020579, -0.082711, -0.29834", \
                        "0.044254, 0.042653, 0.038485, 0.027374, -0.0026523, -0.083327, -0.29888", \
                        "0.044753, 0.043131, 0.038961, 0.027847, -0.0021836, -0.082829, -0.29840", \
                        "0.047505, 0.045888, 0.041715, 0.030583, 0.00055762, -0.080089, -0.29565", \
                        "0.053096, 0.051490, 0.047299, 0.036164, 0.0061535, -0.074482, -0.29004");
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
                    values ("0.048083, 0.055101, 0.072839, 0.11696, 0.23118, 0.53407, 1.3418", \
                        "0.054034, 0.061025, 0.078709, 0.12280, 0.23711, 0.54001, 1.3478", \
                        "0.068457, 0.075357, 0.092839, 0.13685, 0.25126, 0.55428, 1.3622", \
                        "0.10046, 0.10739, 0.12459, 0.16828, 0.28269, 0.58591, 1.3941", \
                        "0.16136, 0.16956, 0.18754, 0.23088, 0.34477, 0.64806, 1.4563", \
                        "0.28288, 0.29312, 0.31383, 0.35703, 0.46995, 0.77266, 1.5809", \
                        "0.53654, 0.54820, 0.57203, 0.61630, 0.72747, 1.0287, 1.8361");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21806, 0.22403, 0.23672, 0.26150, 0.31033, 0.42051, 0.70500", \
                        "0.22147, 0.22743, 0.24012, 0.26488, 0.31373, 0.42388, 0.70851", \
                        "0.23383, 0.23977, 0.25247, 0.27721, 0.32603, 0.43624, 0.72073", \
                        "0.26737, 0.27334, 0.28602, 0.31071, 0.35955, 0.46972, 0.75439", \
                        "0.34754, 0.35352, 0.36618, 0.39088, 0.43970, 0.54992, 0.83458", \
                        "0.49700, 0.50296, 0.51568, 0.54046, 0.58935, 0.69954, 0.98409", \
                        "0.75085, 0.75680, 0.76947, 0.79424, 0.84317, 0.95348, 1.2383");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021978, 0.030371, 0.052667, 0.11226, 0.27328, 0.70490, 1.8579", \
                        "0.021986, 0.030380, 0.052682, 0.11225, 0.27334, 0.70494, 1.8579", \
                        "0.022061, 0.030408, 0.052670, 0.11223, 0.27303, 0.70470, 1.8581", \
                        "0.024161, 0.031755, 0.053073, 0.11228, 0.27326, 0.70477, 1.8581", \
                        "0.031422, 0.038098, 0.056597, 0.11304, 0.27308, 0.70499, 1.8582", \
                        "0.042089, 0.049070, 0.064941, 0.11535, 0.27355, 0.70490, 1.8583", \
                        "0.051673, 0.059488, 0.074897, 0.12011, 0.27404, 0.70520, 1.8582");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022761, 0.026820, 0.035942, 0.055856, 0.10405, 0.23732, 0.61119", \
                        "0.022742, 0.026827, 0.035950, 0.055846, 0.10406, 0.23732, 0.61125", \
                        "0.022742, 0.026838, 0.035951, 0.055883, 0.10407, 0.23732, 0.61120", \
                        "0.022762, 0.026835, 0.035959, 0.055862, 0.10404, 0.23732, 0.61127", \
                        "0.022765, 0.026839, 0.035951, 0.055884, 0.10406, 0.23732, 0.61127", \
                        "0.022864, 0.026968, 0.036128, 0.056084, 0.10420, 0.23735, 0.61119", \
                        "0.022872, 0.026948, 0.036100, 0.056018, 0.10422, 0.23766, 0.61176");
                }
            }
        }
    }
}
