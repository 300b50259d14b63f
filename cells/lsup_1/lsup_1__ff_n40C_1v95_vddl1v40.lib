/* gatelabs standard cells at ff_n40C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_n40C_1v95_vddl1v40") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v40";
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
        cell_leakage_power : 0.030897;
        leakage_power () {
            value : 0.035224;
            when : "!A";
        }
        leakage_power () {
            value : 0.026570;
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
            capacitance : 0.0046784;
            rise_capacitance : 0.0046785;
            fall_capacitance : 0.0046783;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12544;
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
                    values ("0.054544, 0.062499, 0.082232, 0.13126, 0.25922, 0.59869, 1.5048", \
                        "0.060710, 0.068628, 0.088325, 0.13738, 0.26539, 0.60497, 1.5110", \
                        "0.075510, 0.083347, 0.10286, 0.15194, 0.28015, 0.61986, 1.5260", \
                        "0.10906, 0.11676, 0.13607, 0.18494, 0.31333, 0.65335, 1.5595", \
                        "0.17522, 0.18341, 0.20287, 0.25148, 0.37961, 0.71988, 1.6264", \
                        "0.30727, 0.31725, 0.33787, 0.38606, 0.51380, 0.85381, 1.7606", \
                        "0.57821, 0.59045, 0.61435, 0.66270, 0.78933, 1.1289, 2.0356");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23921, 0.24514, 0.25766, 0.28230, 0.33189, 0.44519, 0.73832", \
                        "0.24341, 0.24929, 0.26183, 0.28645, 0.33606, 0.44937, 0.74248", \
                        "0.25742, 0.26331, 0.27583, 0.30043, 0.35001, 0.46333, 0.75646", \
                        "0.29502, 0.30089, 0.31337, 0.33798, 0.38757, 0.50089, 0.79402", \
                        "0.38642, 0.39228, 0.40479, 0.42937, 0.47891, 0.59223, 0.88537", \
                        "0.58481, 0.59070, 0.60317, 0.62775, 0.67729, 0.79058, 1.0835", \
                        "0.96200, 0.96791, 0.98043, 1.0050, 1.0547, 1.1682, 1.4613");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027374, 0.036837, 0.061869, 0.12975, 0.31330, 0.80415, 2.1152", \
                        "0.027363, 0.036847, 0.061765, 0.12978, 0.31334, 0.80397, 2.1155", \
                        "0.027381, 0.036838, 0.061782, 0.12978, 0.31333, 0.80408, 2.1156", \
                        "0.028388, 0.037460, 0.062001, 0.12980, 0.31334, 0.80400, 2.1154", \
                        "0.033679, 0.041483, 0.063822, 0.13026, 0.31306, 0.80425, 2.1154", \
                        "0.043731, 0.050356, 0.069154, 0.13126, 0.31362, 0.80411, 2.1156", \
                        "0.056687, 0.063406, 0.078613, 0.13401, 0.31391, 0.80463, 2.1154");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024966, 0.028874, 0.037730, 0.058168, 0.10940, 0.25019, 0.64221", \
                        "0.024970, 0.028869, 0.037731, 0.058153, 0.10939, 0.25014, 0.64228", \
                        "0.024961, 0.028865, 0.037737, 0.058177, 0.10940, 0.25018, 0.64225", \
                        "0.024958, 0.028862, 0.037737, 0.058167, 0.10942, 0.25009, 0.64224", \
                        "0.024930, 0.028857, 0.037724, 0.058207, 0.10942, 0.25019, 0.64225", \
                        "0.024930, 0.028787, 0.037724, 0.058159, 0.10940, 0.25018, 0.64215", \
                        "0.025012, 0.028914, 0.037830, 0.058330, 0.10960, 0.25054, 0.64249");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026504, 0.028214, 0.032686, 0.044264, 0.074642, 0.15547, 0.37108", \
                        "0.026538, 0.028239, 0.032703, 0.044287, 0.074679, 0.15551, 0.37113", \
                        "0.026994, 0.028661, 0.033081, 0.044666, 0.075112, 0.15599, 0.37162", \
                        "0.028996, 0.030631, 0.034997, 0.046548, 0.077038, 0.15799, 0.37367", \
                        "0.034039, 0.035616, 0.039893, 0.051348, 0.081807, 0.16283, 0.37858", \
                        "0.045034, 0.046543, 0.050714, 0.062031, 0.092377, 0.17336, 0.38919", \
                        "0.067431, 0.068871, 0.072902, 0.084037, 0.11415, 0.19496, 0.41081");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041437, 0.039920, 0.035864, 0.024824, -0.0051873, -0.085844, -0.30142", \
                        "0.040700, 0.039181, 0.035117, 0.024079, -0.0059342, -0.086592, -0.30217", \
                        "0.039990, 0.038472, 0.034404, 0.023349, -0.0066675, -0.087321, -0.30290", \
                        "0.039453, 0.037929, 0.033851, 0.022798, -0.0072229, -0.087874, -0.30345", \
                        "0.039202, 0.037674, 0.033598, 0.022542, -0.0074897, -0.088138, -0.30371", \
                        "0.041215, 0.039691, 0.035609, 0.024553, -0.0054727, -0.086116, -0.30169", \
                        "0.045558, 0.044032, 0.039952, 0.028882, -0.0011344, -0.081772, -0.29734");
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
                    values ("0.054544, 0.062499, 0.082232, 0.13126, 0.25922, 0.59869, 1.5048", \
                        "0.060710, 0.068628, 0.088325, 0.13738, 0.26539, 0.60497, 1.5110", \
                        "0.075510, 0.083347, 0.10286, 0.15194, 0.28015, 0.61986, 1.5260", \
                        "0.10906, 0.11676, 0.13607, 0.18494, 0.31333, 0.65335, 1.5595", \
                        "0.17522, 0.18341, 0.20287, 0.25148, 0.37961, 0.71988, 1.6264", \
                        "0.30727, 0.31725, 0.33787, 0.38606, 0.51380, 0.85381, 1.7606", \
                        "0.57821, 0.59045, 0.61435, 0.66270, 0.78933, 1.1289, 2.0356");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23921, 0.24514, 0.25766, 0.28230, 0.33189, 0.44519, 0.73832", \
                        "0.24341, 0.24929, 0.26183, 0.28645, 0.33606, 0.44937, 0.74248", \
                        "0.25742, 0.26331, 0.27583, 0.30043, 0.35001, 0.46333, 0.75646", \
                        "0.29502, 0.30089, 0.31337, 0.33798, 0.38757, 0.50089, 0.79402", \
                        "0.38642, 0.39228, 0.40479, 0.42937, 0.47891, 0.59223, 0.88537", \
                        "0.58481, 0.59070, 0.60317, 0.62775, 0.67729, 0.79058, 1.0835", \
                        "0.96200, 0.96791, 0.98043, 1.0050, 1.0547, 1.1682, 1.4613");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027374, 0.036837, 0.061869, 0.12975, 0.31330, 0.80415, 2.1152", \
                        "0.027363, 0.036847, 0.061765, 0.12978, 0.31334, 0.80397, 2.1155", \
                        "0.027381, 0.036838, 0.061782, 0.12978, 0.31333, 0.80408, 2.1156", \
                        "0.028388, 0.037460, 0.062001, 0.12980, 0.31334, 0.80400, 2.1154", \
                        "0.033679, 0.041483, 0.063822, 0.13026, 0.31306, 0.80425, 2.1154", \
                        "0.043731, 0.050356, 0.069154, 0.13126, 0.31362, 0.80411, 2.1156", \
                        "0.056687, 0.063406, 0.078613, 0.13401, 0.31391, 0.80463, 2.1154");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024966, 0.028874, 0.037730, 0.058168, 0.10940, 0.25019, 0.64221", \
                        "0.024970, 0.028869, 0.037731, 0.058153, 0.10939, 0.25014, 0.64228", \
                        "0.024961, 0.028865, 0.037737, 0.058177, 0.10940, 0.25018, 0.64225", \
                        "0.024958, 0.028862, 0.037737, 0.058167, 0.10942, 0.25009, 0.64224", \
                        "0.024930, 0.028857, 0.037724, 0.058207, 0.10942, 0.25019, 0.64225", \
                        "0.024930, 0.028787, 0.037724, 0.058159, 0.10940, 0.25018, 0.64215", \
                        "0.025012, 0.028914, 0.037830, 0.058330, 0.10960, 0.25054, 0.64249");
                }
            }
        }
    }
}
