/* gatelabs standard cells at ff_125C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_125C_1v95_vddl1v40") {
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
    operating_conditions ("ff_125C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v40";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 2.0119;
        leakage_power () {
            value : 2.5956;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 1.0415;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 1.8512;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 2.5592;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0049239;
            rise_capacitance : 0.0049236;
            fall_capacitance : 0.0049242;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0024451;
            rise_capacitance : 0.0024432;
            fall_capacitance : 0.0024470;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.071825;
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
                    values ("0.078391, 0.090705, 0.12204, 0.20265, 0.41384, 0.97490, 2.4718", \
                        "0.084018, 0.096285, 0.12758, 0.20820, 0.41947, 0.98059, 2.4775", \
                        "0.097352, 0.10949, 0.14053, 0.22114, 0.43262, 0.99394, 2.4909", \
                        "0.12739, 0.13920, 0.16964, 0.24971, 0.46133, 1.0230, 2.5201", \
                        "0.18630, 0.19789, 0.22761, 0.30636, 0.51700, 1.0786, 2.5760", \
                        "0.29929, 0.31103, 0.34002, 0.41680, 0.62500, 1.1849, 2.6819", \
                        "0.51348, 0.52581, 0.55480, 0.63000, 0.83498, 1.3912, 2.8859");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21958, 0.22550, 0.23882, 0.26672, 0.32529, 0.46293, 0.82264", \
                        "0.22168, 0.22760, 0.24091, 0.26881, 0.32739, 0.46505, 0.82477", \
                        "0.23077, 0.23668, 0.24998, 0.27786, 0.33644, 0.47410, 0.83385", \
                        "0.25745, 0.26334, 0.27660, 0.30447, 0.36307, 0.50070, 0.86052", \
                        "0.31069, 0.31658, 0.32986, 0.35769, 0.41628, 0.55393, 0.91373", \
                        "0.38435, 0.39026, 0.40359, 0.43156, 0.49039, 0.62849, 0.98832", \
                        "0.48468, 0.49060, 0.50395, 0.53196, 0.59085, 0.72897, 1.0897");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059797, 0.075379, 0.11725, 0.23001, 0.53286, 1.3418, 3.5020", \
                        "0.059820, 0.075395, 0.11717, 0.22997, 0.53285, 1.3417, 3.5019", \
                        "0.059787, 0.075410, 0.11729, 0.22999, 0.53276, 1.3417, 3.5020", \
                        "0.060235, 0.075707, 0.11729, 0.23001, 0.53274, 1.3418, 3.5021", \
                        "0.064149, 0.078284, 0.11852, 0.23015, 0.53287, 1.3418, 3.5022", \
                        "0.070488, 0.083776, 0.12117, 0.23059, 0.53292, 1.3418, 3.5023", \
                        "0.076270, 0.089091, 0.12500, 0.23140, 0.53351, 1.3420, 3.5023");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030156, 0.034529, 0.045278, 0.071153, 0.13659, 0.31730, 0.81776", \
                        "0.030131, 0.034543, 0.045286, 0.071151, 0.13657, 0.31731, 0.81775", \
                        "0.030153, 0.034534, 0.045290, 0.071151, 0.13663, 0.31732, 0.81776", \
                        "0.030135, 0.034537, 0.045294, 0.071159, 0.13658, 0.31732, 0.81785", \
                        "0.030117, 0.034526, 0.045317, 0.071158, 0.13657, 0.31727, 0.81767", \
                        "0.030368, 0.034769, 0.045573, 0.071501, 0.13715, 0.31772, 0.81760", \
                        "0.030485, 0.034885, 0.045696, 0.071593, 0.13717, 0.31809, 0.81870");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030209, 0.031892, 0.036316, 0.047859, 0.078268, 0.15908, 0.37421", \
                        "0.030212, 0.031890, 0.036305, 0.047857, 0.078274, 0.15909, 0.37422", \
                        "0.030705, 0.032359, 0.036744, 0.048283, 0.078742, 0.15959, 0.37473", \
                        "0.032923, 0.034523, 0.038813, 0.050276, 0.080747, 0.16165, 0.37684", \
                        "0.038496, 0.040023, 0.044177, 0.055442, 0.085778, 0.16668, 0.38193", \
                        "0.050336, 0.051798, 0.055792, 0.066754, 0.096707, 0.17739, 0.39264", \
                        "0.073485, 0.074898, 0.078779, 0.089513, 0.11897, 0.19909, 0.41414");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045304, 0.043698, 0.039486, 0.028263, -0.0019054, -0.082629, -0.29821", \
                        "0.044524, 0.042914, 0.038700, 0.027475, -0.0026847, -0.083407, -0.29899", \
                        "0.043727, 0.042110, 0.037887, 0.026650, -0.0035117, -0.084224, -0.29980", \
                        "0.043278, 0.041654, 0.037421, 0.026180, -0.0039749, -0.084689, -0.30026", \
                        "0.044450, 0.042828, 0.038595, 0.027344, -0.0028182, -0.083519, -0.29908", \
                        "0.046897, 0.045267, 0.041020, 0.029763, -0.00038980, -0.081081, -0.29665", \
                        "0.051961, 0.050330, 0.046072, 0.034815, 0.0046719, -0.076005, -0.29157");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                sdf_cond : "SLEEP == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078391, 0.090705, 0.12204, 0.20265, 0.41384, 0.97490, 2.4718", \
                        "0.084018, 0.096285, 0.12758, 0.20820, 0.41947, 0.98059, 2.4775", \
                        "0.097352, 0.10949, 0.14053, 0.22114, 0.43262, 0.99394, 2.4909", \
                        "0.12739, 0.13920, 0.16964, 0.24971, 0.46133, 1.0230, 2.5201", \
                        "0.18630, 0.19789, 0.22761, 0.30636, 0.51700, 1.0786, 2.5760", \
                        "0.29929, 0.31103, 0.34002, 0.41680, 0.62500, 1.1849, 2.6819", \
                        "0.51348, 0.52581, 0.55480, 0.63000, 0.83498, 1.3912, 2.8859");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21958, 0.22550, 0.23882, 0.26672, 0.32529, 0.46293, 0.82264", \
                        "0.22168, 0.22760, 0.24091, 0.26881, 0.32739, 0.46505, 0.82477", \
                        "0.23077, 0.23668, 0.24998, 0.27786, 0.33644, 0.47410, 0.83385", \
                        "0.25745, 0.26334, 0.27660, 0.30447, 0.36307, 0.50070, 0.86052", \
                        "0.31069, 0.31658, 0.32986, 0.35769, 0.41628, 0.55393, 0.91373", \
                        "0.38435, 0.39026, 0.40359, 0.43156, 0.49039, 0.62849, 0.98832", \
                        "0.48468, 0.49060, 0.50395, 0.53196, 0.59085, 0.72897, 1.0897");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059797, 0.075379, 0.11725, 0.23001, 0.53286, 1.3418, 3.5020", \
                        "0.059820, 0.075395, 0.11717, 0.22997, 0.53285, 1.3417, 3.5019", \
                        "0.059787, 0.075410, 0.11729, 0.22999, 0.53276, 1.3417, 3.5020", \
                        "0.060235, 0.075707, 0.11729, 0.23001, 0.53274, 1.3418, 3.5021", \
                        "0.064149, 0.078284, 0.11852, 0.23015, 0.53287, 1.3418, 3.5022", \
                        "0.070488, 0.083776, 0.12117, 0.23059, 0.53292, 1.3418, 3.5023", \
                        "0.076270, 0.089091, 0.12500, 0.23140, 0.53351, 1.3420, 3.5023");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030156, 0.034529, 0.045278, 0.071153, 0.13659, 0.31730, 0.81776", \
                        "0.030131, 0.034543, 0.045286, 0.071151, 0.13657, 0.31731, 0.81775", \
                        "0.030153, 0.034534, 0.045290, 0.071151, 0.13663, 0.31732, 0.81776", \
                        "0.030135, 0.034537, 0.045294, 0.071159, 0.13658, 0.31732, 0.81785", \
                        "0.030117, 0.034526, 0.045317, 0.071158, 0.13657, 0.31727, 0.81767", \
                        "0.030368, 0.034769, 0.045573, 0.071501, 0.13715, 0.31772, 0.81760", \
                        "0.030485, 0.034885, 0.045696, 0.071593, 0.13717, 0.31809, 0.81870");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062638, 0.074488, 0.10515, 0.18494, 0.39555, 0.95628, 2.4530", \
                        "0.064966, 0.076810, 0.10765, 0.18787, 0.39894, 0.96001, 2.4568", \
                        "0.071059, 0.082736, 0.11337, 0.19380, 0.40546, 0.96695, 2.4641", \
                        "0.083335, 0.096543, 0.12761, 0.20742, 0.41913, 0.98115, 2.4787", \
                        "0.10785, 0.12292, 0.15959, 0.24471, 0.45393, 1.0148, 2.5121", \
                        "0.16327, 0.18112, 0.22395, 0.32281, 0.54603, 1.0999, 2.5927", \
                        "0.27378, 0.29675, 0.35085, 0.47080, 0.73362, 1.3164, 2.7926");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018503, 0.021612, 0.029416, 0.049125, 0.10034, 0.23609, 0.59742", \
                        "0.022471, 0.025457, 0.033180, 0.052886, 0.10412, 0.23986, 0.60129", \
                        "0.029900, 0.033760, 0.042463, 0.061979, 0.11315, 0.24885, 0.61021", \
                        "0.037058, 0.042695, 0.055535, 0.081939, 0.13443, 0.26983, 0.63107", \
                        "0.039608, 0.047803, 0.066606, 0.10560, 0.17922, 0.31893, 0.67946", \
                        "0.025695, 0.037440, 0.064756, 0.12208, 0.23062, 0.42463, 0.79259", \
                        "-0.033129, -0.016632, 0.022131, 0.10496, 0.26471, 0.55063, 1.0463");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057637, 0.073571, 0.11636, 0.22986, 0.53281, 1.3418, 3.5020", \
                        "0.057577, 0.073645, 0.11609, 0.22982, 0.53281, 1.3418, 3.5022", \
                        "0.058145, 0.073840, 0.11610, 0.22988, 0.53286, 1.3418, 3.5020", \
                        "0.069515, 0.082619, 0.12079, 0.22976, 0.53282, 1.3417, 3.5021", \
                        "0.093088, 0.10768, 0.14486, 0.24324, 0.53334, 1.3418, 3.5022", \
                        "0.13398, 0.14912, 0.18908, 0.29373, 0.56171, 1.3422, 3.5021", \
                        "0.21876, 0.23426, 0.27703, 0.38856, 0.67204, 1.3969, 3.5022");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017071, 0.020932, 0.030982, 0.057548, 0.12871, 0.31856, 0.82466", \
                        "0.017784, 0.021226, 0.030796, 0.057624, 0.12876, 0.31867, 0.82461", \
                        "0.024849, 0.027687, 0.035263, 0.058712, 0.12876, 0.31870, 0.82433", \
                        "0.038819, 0.042772, 0.052043, 0.072592, 0.13271, 0.31853, 0.82459", \
                        "0.064878, 0.070509, 0.083206, 0.11029, 0.16657, 0.32674, 0.82477", \
                        "0.11524, 0.12362, 0.14185, 0.17927, 0.25344, 0.40217, 0.83741", \
                        "0.21568, 0.22828, 0.25629, 0.31085, 0.41202, 0.60574, 0.99792");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014439, 0.016119, 0.020496, 0.031932, 0.062252, 0.14301, 0.35812", \
                        "0.014192, 0.015870, 0.020277, 0.031788, 0.062181, 0.14298, 0.35812", \
                        "0.013974, 0.015629, 0.020011, 0.031556, 0.062039, 0.14292, 0.35810", \
                        "0.014035, 0.015629, 0.019909, 0.031350, 0.061838, 0.14280, 0.35805", \
                        "0.015757, 0.017170, 0.021113, 0.032076, 0.062094, 0.14283, 0.35807", \
                        "0.021560, 0.022709, 0.026115, 0.036158, 0.064847, 0.14427, 0.35874", \
                        "0.036378, 0.037199, 0.039798, 0.048366, 0.074889, 0.15131, 0.36275");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00067788, -0.00089889, -0.0051233, -0.016428, -0.046645, -0.12736, -0.34291", \
                        "0.00052545, -0.0010420, -0.0052496, -0.016535, -0.046738, -0.12744, -0.34299", \
                        "0.00045374, -0.0011204, -0.0053252, -0.016600, -0.046791, -0.12749, -0.34304", \
                        "0.00082818, -0.00080151, -0.0050944, -0.016461, -0.046721, -0.12746, -0.34304", \
                        "0.0027274, 0.00096438, -0.0036120, -0.015402, -0.046082, -0.12712, -0.34287", \
                        "0.0085424, 0.0065892, 0.0015656, -0.011148, -0.043155, -0.12543, -0.34199", \
                        "0.023579, 0.021406, 0.015798, 0.0017661, -0.032749, -0.11850, -0.33810");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062638, 0.074488, 0.10515, 0.18494, 0.39555, 0.95628, 2.4530", \
                        "0.064966, 0.076810, 0.10765, 0.18787, 0.39894, 0.96001, 2.4568", \
                        "0.071059, 0.082736, 0.11337, 0.19380, 0.40546, 0.96695, 2.4641", \
                        "0.083335, 0.096543, 0.12761, 0.20742, 0.41913, 0.98115, 2.4787", \
                        "0.10785, 0.12292, 0.15959, 0.24471, 0.45393, 1.0148, 2.5121", \
                        "0.16327, 0.18112, 0.22395, 0.32281, 0.54603, 1.0999, 2.5927", \
                        "0.27378, 0.29675, 0.35085, 0.47080, 0.73362, 1.3164, 2.7926");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018503, 0.021612, 0.029416, 0.049125, 0.10034, 0.23609, 0.59742", \
                        "0.022471, 0.025457, 0.033180, 0.052886, 0.10412, 0.23986, 0.60129", \
                        "0.029900, 0.033760, 0.042463, 0.061979, 0.11315, 0.24885, 0.61021", \
                        "0.037058, 0.042695, 0.055535, 0.081939, 0.13443, 0.26983, 0.63107", \
                        "0.039608, 0.047803, 0.066606, 0.10560, 0.17922, 0.31893, 0.67946", \
                        "0.025695, 0.037440, 0.064756, 0.12208, 0.23062, 0.42463, 0.79259", \
                        "-0.033129, -0.016632, 0.022131, 0.10496, 0.26471, 0.55063, 1.0463");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057637, 0.073571, 0.11636, 0.22986, 0.53281, 1.3418, 3.5020", \
                        "0.057577, 0.073645, 0.11609, 0.22982, 0.53281, 1.3418, 3.5022", \
                        "0.058145, 0.073840, 0.11610, 0.22988, 0.53286, 1.3418, 3.5020", \
                        "0.069515, 0.082619, 0.12079, 0.22976, 0.53282, 1.3417, 3.5021", \
                        "0.093088, 0.10768, 0.14486, 0.24324, 0.53334, 1.3418, 3.5022", \
                        "0.13398, 0.14912, 0.18908, 0.29373, 0.56171, 1.3422, 3.5021", \
                        "0.21876, 0.23426, 0.27703, 0.38856, 0.67204, 1.3969, 3.5022");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017071, 0.020932, 0.030982, 0.057548, 0.12871, 0.31856, 0.82466", \
                        "0.017784, 0.021226, 0.030796, 0.057624, 0.12876, 0.31867, 0.82461", \
                        "0.024849, 0.027687, 0.035263, 0.058712, 0.12876, 0.31870, 0.82433", \
                        "0.038819, 0.042772, 0.052043, 0.072592, 0.13271, 0.31853, 0.82459", \
                        "0.064878, 0.070509, 0.083206, 0.11029, 0.16657, 0.32674, 0.82477", \
                        "0.11524, 0.12362, 0.14185, 0.17927, 0.25344, 0.40217, 0.83741", \
                        "0.21568, 0.22828, 0.25629, 0.31085, 0.41202, 0.60574, 0.99792");
                }
            }
        }
    }
}
