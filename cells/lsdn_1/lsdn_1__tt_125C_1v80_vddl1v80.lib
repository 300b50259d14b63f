/* gatelabs standard cells at tt_125C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_125C_1v80_vddl1v80") {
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
    operating_conditions ("tt_125C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.12330;
        leakage_power () {
            value : 0.12330;
            when : "!A";
        }
        leakage_power () {
            value : 0.12330;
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
            capacitance : 0.0022482;
            rise_capacitance : 0.0022485;
            fall_capacitance : 0.0022479;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15498;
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
                    values ("0.059090, 0.065823, 0.081940, 0.12205, 0.22713, 0.50694, 1.2539", \
                        "0.062938, 0.069652, 0.085761, 0.12589, 0.23101, 0.51090, 1.2577", \
                        "0.072775, 0.079419, 0.095460, 0.13563, 0.24094, 0.52080, 1.2677", \
                        "0.092298, 0.099188, 0.11551, 0.15575, 0.26107, 0.54109, 1.2881", \
                        "0.11776, 0.12547, 0.14266, 0.18345, 0.28925, 0.56932, 1.3163", \
                        "0.14706, 0.15664, 0.17632, 0.21847, 0.32429, 0.60499, 1.3521", \
                        "0.17364, 0.18613, 0.21153, 0.25924, 0.36713, 0.64872, 1.3965");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063441, 0.070087, 0.085371, 0.12141, 0.21385, 0.45955, 1.1152", \
                        "0.067969, 0.074602, 0.089882, 0.12595, 0.21846, 0.46412, 1.1198", \
                        "0.079380, 0.085963, 0.10123, 0.13738, 0.22999, 0.47571, 1.1314", \
                        "0.10413, 0.11092, 0.12643, 0.16278, 0.25556, 0.50139, 1.1571", \
                        "0.14127, 0.14895, 0.16587, 0.20378, 0.29739, 0.54325, 1.1990", \
                        "0.19428, 0.20359, 0.22305, 0.26333, 0.35786, 0.60492, 1.2606", \
                        "0.27401, 0.28554, 0.30971, 0.35587, 0.45365, 0.70093, 1.3579");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021804, 0.029214, 0.049434, 0.10563, 0.25750, 0.66437, 1.7497", \
                        "0.021824, 0.029220, 0.049458, 0.10560, 0.25760, 0.66409, 1.7498", \
                        "0.021934, 0.029298, 0.049457, 0.10552, 0.25778, 0.66424, 1.7500", \
                        "0.023858, 0.030937, 0.050394, 0.10584, 0.25786, 0.66434, 1.7496", \
                        "0.028673, 0.035234, 0.053444, 0.10733, 0.25826, 0.66435, 1.7500", \
                        "0.037448, 0.043983, 0.060739, 0.11066, 0.25936, 0.66534, 1.7497", \
                        "0.051108, 0.059532, 0.077200, 0.12213, 0.26423, 0.66763, 1.7513");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019193, 0.025399, 0.041699, 0.086201, 0.20861, 0.53798, 1.4185", \
                        "0.019214, 0.025406, 0.041733, 0.086188, 0.20858, 0.53798, 1.4184", \
                        "0.019301, 0.025501, 0.041761, 0.086179, 0.20858, 0.53795, 1.4185", \
                        "0.020937, 0.026940, 0.042643, 0.086479, 0.20860, 0.53802, 1.4185", \
                        "0.025557, 0.031593, 0.046961, 0.089678, 0.20959, 0.53820, 1.4186", \
                        "0.033431, 0.039794, 0.054655, 0.094628, 0.21214, 0.53980, 1.4187", \
                        "0.045412, 0.053114, 0.069349, 0.10717, 0.21788, 0.54164, 1.4204");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0067630, 0.0082398, 0.012031, 0.021803, 0.047624, 0.11643, 0.30019", \
                        "0.0065382, 0.0080013, 0.011790, 0.021597, 0.047430, 0.11625, 0.29996", \
                        "0.0062530, 0.0076961, 0.011458, 0.021293, 0.047165, 0.11599, 0.29966", \
                        "0.0061323, 0.0075451, 0.011282, 0.021112, 0.047009, 0.11587, 0.29961", \
                        "0.0065744, 0.0079449, 0.011633, 0.021436, 0.047362, 0.11627, 0.30002", \
                        "0.0084317, 0.0097633, 0.013382, 0.023104, 0.048998, 0.11793, 0.30172", \
                        "0.013734, 0.015014, 0.018534, 0.028128, 0.053934, 0.12282, 0.30666");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012644, 0.011433, 0.0080303, -0.0014394, -0.027099, -0.095871, -0.27955", \
                        "0.012462, 0.011202, 0.0078230, -0.0016428, -0.027311, -0.096072, -0.27976", \
                        "0.012212, 0.010980, 0.0075703, -0.0018676, -0.027490, -0.096261, -0.27989", \
                        "0.012155, 0.010892, 0.0074553, -0.0019607, -0.027537, -0.096239, -0.27990", \
                        "0.012675, 0.011374, 0.0078911, -0.0015368, -0.027087, -0.095722, -0.27935", \
                        "0.014560, 0.013209, 0.0096512, 0.00015797, -0.025385, -0.094000, -0.27758", \
                        "0.019781, 0.018359, 0.014689, 0.0050773, -0.020532, -0.089139, -0.27271");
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
                    values ("0.059090, 0.065823, 0.081940, 0.12205, 0.22713, 0.50694, 1.2539", \
                        "0.062938, 0.069652, 0.085761, 0.12589, 0.23101, 0.51090, 1.2577", \
                        "0.072775, 0.079419, 0.095460, 0.13563, 0.24094, 0.52080, 1.2677", \
                        "0.092298, 0.099188, 0.11551, 0.15575, 0.26107, 0.54109, 1.2881", \
                        "0.11776, 0.12547, 0.14266, 0.18345, 0.28925, 0.56932, 1.3163", \
                        "0.14706, 0.15664, 0.17632, 0.21847, 0.32429, 0.60499, 1.3521", \
                        "0.17364, 0.18613, 0.21153, 0.25924, 0.36713, 0.64872, 1.3965");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063441, 0.070087, 0.085371, 0.12141, 0.21385, 0.45955, 1.1152", \
                        "0.067969, 0.074602, 0.089882, 0.12595, 0.21846, 0.46412, 1.1198", \
                        "0.079380, 0.085963, 0.10123, 0.13738, 0.22999, 0.47571, 1.1314", \
                        "0.10413, 0.11092, 0.12643, 0.16278, 0.25556, 0.50139, 1.1571", \
                        "0.14127, 0.14895, 0.16587, 0.20378, 0.29739, 0.54325, 1.1990", \
                        "0.19428, 0.20359, 0.22305, 0.26333, 0.35786, 0.60492, 1.2606", \
                        "0.27401, 0.28554, 0.30971, 0.35587, 0.45365, 0.70093, 1.3579");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021804, 0.029214, 0.049434, 0.10563, 0.25750, 0.66437, 1.7497", \
                        "0.021824, 0.029220, 0.049458, 0.10560, 0.25760, 0.66409, 1.7498", \
                        "0.021934, 0.029298, 0.049457, 0.10552, 0.25778, 0.66424, 1.7500", \
                        "0.023858, 0.030937, 0.050394, 0.10584, 0.25786, 0.66434, 1.7496", \
                        "0.028673, 0.035234, 0.053444, 0.10733, 0.25826, 0.66435, 1.7500", \
                        "0.037448, 0.043983, 0.060739, 0.11066, 0.25936, 0.66534, 1.7497", \
                        "0.051108, 0.059532, 0.077200, 0.12213, 0.26423, 0.66763, 1.7513");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019193, 0.025399, 0.041699, 0.086201, 0.20861, 0.53798, 1.4185", \
                        "0.019214, 0.025406, 0.041733, 0.086188, 0.20858, 0.53798, 1.4184", \
                        "0.019301, 0.025501, 0.041761, 0.086179, 0.20858, 0.53795, 1.4185", \
                        "0.020937, 0.026940, 0.042643, 0.086479, 0.20860, 0.53802, 1.4185", \
                        "0.025557, 0.031593, 0.046961, 0.089678, 0.20959, 0.53820, 1.4186", \
                        "0.033431, 0.039794, 0.054655, 0.094628, 0.21214, 0.53980, 1.4187", \
                        "0.045412, 0.053114, 0.069349, 0.10717, 0.21788, 0.54164, 1.4204");
                }
            }
        }
    }
}
