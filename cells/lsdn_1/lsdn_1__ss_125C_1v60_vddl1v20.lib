/* gatelabs standard cells at ss_125C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_125C_1v60_vddl1v20") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v20";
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.029286;
        leakage_power () {
            value : 0.030584;
            when : "!A";
        }
        leakage_power () {
            value : 0.027988;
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
            capacitance : 0.0018999;
            rise_capacitance : 0.0019001;
            fall_capacitance : 0.0018997;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.048696;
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
                    values ("0.12424, 0.14366, 0.19328, 0.32354, 0.67047, 1.5968, 4.0705", \
                        "0.12981, 0.14925, 0.19897, 0.32925, 0.67612, 1.6024, 4.0760", \
                        "0.14221, 0.16175, 0.21171, 0.34222, 0.68914, 1.6154, 4.0889", \
                        "0.17115, 0.19071, 0.24090, 0.37192, 0.71912, 1.6454, 4.1189", \
                        "0.22506, 0.24506, 0.29563, 0.42701, 0.77468, 1.7011, 4.1747", \
                        "0.30338, 0.32388, 0.37539, 0.50855, 0.85695, 1.7836, 4.2573", \
                        "0.40658, 0.42880, 0.48173, 0.61482, 0.96498, 1.8931, 4.3667");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21807, 0.23563, 0.27644, 0.37459, 0.62884, 1.3059, 3.1135", \
                        "0.22448, 0.24203, 0.28292, 0.38108, 0.63535, 1.3124, 3.1199", \
                        "0.24097, 0.25853, 0.29940, 0.39763, 0.65189, 1.3289, 3.1364", \
                        "0.28242, 0.29995, 0.34081, 0.43911, 0.69339, 1.3704, 3.1779", \
                        "0.38233, 0.39972, 0.44057, 0.53907, 0.79361, 1.4707, 3.2783", \
                        "0.61607, 0.63344, 0.67433, 0.77318, 1.0281, 1.7055, 3.5132", \
                        "1.1128, 1.1323, 1.1761, 1.2780, 1.5335, 2.2111, 4.0186");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060933, 0.085543, 0.15163, 0.32889, 0.80293, 2.0689, 5.4495", \
                        "0.060899, 0.085614, 0.15164, 0.32886, 0.80300, 2.0689, 5.4494", \
                        "0.061170, 0.085617, 0.15165, 0.32898, 0.80301, 2.0690, 5.4495", \
                        "0.060980, 0.085709, 0.15149, 0.32903, 0.80293, 2.0689, 5.4495", \
                        "0.063578, 0.087688, 0.15251, 0.32905, 0.80302, 2.0690, 5.4494", \
                        "0.067674, 0.091035, 0.15568, 0.33200, 0.80388, 2.0689, 5.4495", \
                        "0.077809, 0.099766, 0.16081, 0.33430, 0.80793, 2.0707, 5.4495");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056012, 0.072983, 0.11817, 0.24153, 0.57961, 1.4884, 3.9159", \
                        "0.055948, 0.073003, 0.11815, 0.24152, 0.57961, 1.4883, 3.9158", \
                        "0.055920, 0.072954, 0.11815, 0.24142, 0.57953, 1.4884, 3.9159", \
                        "0.056041, 0.073032, 0.11821, 0.24152, 0.57958, 1.4884, 3.9159", \
                        "0.056182, 0.073200, 0.11831, 0.24156, 0.57962, 1.4883, 3.9159", \
                        "0.056746, 0.073684, 0.11860, 0.24157, 0.57965, 1.4883, 3.9160", \
                        "0.067643, 0.084107, 0.12768, 0.24657, 0.58031, 1.4885, 3.9160");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0029508, 0.0035821, 0.0052101, 0.0094984, 0.020947, 0.051457, 0.13140", \
                        "0.0029325, 0.0035616, 0.0051924, 0.0094848, 0.020929, 0.051442, 0.13138", \
                        "0.0028767, 0.0035029, 0.0051464, 0.0094477, 0.020882, 0.051402, 0.13136", \
                        "0.0027595, 0.0033905, 0.0050294, 0.0093524, 0.020815, 0.051330, 0.13130", \
                        "0.0026166, 0.0032463, 0.0048936, 0.0092272, 0.020699, 0.051233, 0.13127", \
                        "0.0024845, 0.0031100, 0.0047551, 0.0090933, 0.020580, 0.051133, 0.13135", \
                        "0.0023811, 0.0030043, 0.0046440, 0.0089837, 0.020480, 0.051073, 0.13168");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0059027, 0.0053547, 0.0038191, -0.00042596, -0.011862, -0.042436, -0.12408", \
                        "0.0058316, 0.0052839, 0.0037498, -0.00048830, -0.011921, -0.042504, -0.12415", \
                        "0.0057284, 0.0051820, 0.0036434, -0.00060208, -0.012038, -0.042618, -0.12425", \
                        "0.0056191, 0.0050710, 0.0035350, -0.00069970, -0.012135, -0.042710, -0.12436", \
                        "0.0055207, 0.0049632, 0.0034253, -0.00080204, -0.012223, -0.042790, -0.12444", \
                        "0.0054061, 0.0048436, 0.0033009, -0.00090842, -0.012305, -0.042857, -0.12450", \
                        "0.0053103, 0.0047429, 0.0031963, -0.0010120, -0.012386, -0.042918, -0.12454");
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
                    values ("0.12424, 0.14366, 0.19328, 0.32354, 0.67047, 1.5968, 4.0705", \
                        "0.12981, 0.14925, 0.19897, 0.32925, 0.67612, 1.6024, 4.0760", \
                        "0.14221, 0.16175, 0.21171, 0.34222, 0.68914, 1.6154, 4.0889", \
                        "0.17115, 0.19071, 0.24090, 0.37192, 0.71912, 1.6454, 4.1189", \
                        "0.22506, 0.24506, 0.29563, 0.42701, 0.77468, 1.7011, 4.1747", \
                        "0.30338, 0.32388, 0.37539, 0.50855, 0.85695, 1.7836, 4.2573", \
                        "0.40658, 0.42880, 0.48173, 0.61482, 0.96498, 1.8931, 4.3667");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21807, 0.23563, 0.27644, 0.37459, 0.62884, 1.3059, 3.1135", \
                        "0.22448, 0.24203, 0.28292, 0.38108, 0.63535, 1.3124, 3.1199", \
                        "0.24097, 0.25853, 0.29940, 0.39763, 0.65189, 1.3289, 3.1364", \
                        "0.28242, 0.29995, 0.34081, 0.43911, 0.69339, 1.3704, 3.1779", \
                        "0.38233, 0.39972, 0.44057, 0.53907, 0.79361, 1.4707, 3.2783", \
                        "0.61607, 0.63344, 0.67433, 0.77318, 1.0281, 1.7055, 3.5132", \
                        "1.1128, 1.1323, 1.1761, 1.2780, 1.5335, 2.2111, 4.0186");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060933, 0.085543, 0.15163, 0.32889, 0.80293, 2.0689, 5.4495", \
                        "0.060899, 0.085614, 0.15164, 0.32886, 0.80300, 2.0689, 5.4494", \
                        "0.061170, 0.085617, 0.15165, 0.32898, 0.80301, 2.0690, 5.4495", \
                        "0.060980, 0.085709, 0.15149, 0.32903, 0.80293, 2.0689, 5.4495", \
                        "0.063578, 0.087688, 0.15251, 0.32905, 0.80302, 2.0690, 5.4494", \
                        "0.067674, 0.091035, 0.15568, 0.33200, 0.80388, 2.0689, 5.4495", \
                        "0.077809, 0.099766, 0.16081, 0.33430, 0.80793, 2.0707, 5.4495");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056012, 0.072983, 0.11817, 0.24153, 0.57961, 1.4884, 3.9159", \
                        "0.055948, 0.073003, 0.11815, 0.24152, 0.57961, 1.4883, 3.9158", \
                        "0.055920, 0.072954, 0.11815, 0.24142, 0.57953, 1.4884, 3.9159", \
                        "0.056041, 0.073032, 0.11821, 0.24152, 0.57958, 1.4884, 3.9159", \
                        "0.056182, 0.073200, 0.11831, 0.24156, 0.57962, 1.4883, 3.9159", \
                        "0.056746, 0.073684, 0.11860, 0.24157, 0.57965, 1.4883, 3.9160", \
                        "0.067643, 0.084107, 0.12768, 0.24657, 0.58031, 1.4885, 3.9160");
                }
            }
        }
    }
}
