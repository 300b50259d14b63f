/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_125C_1v95") {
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 2.6544;
        leakage_power () {
            value : 2.7107;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 1.1566;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 3.0211;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 3.7292;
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
            capacitance : 0.0049853;
            rise_capacitance : 0.0049858;
            fall_capacitance : 0.0049847;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023317;
            rise_capacitance : 0.0023288;
            fall_capacitance : 0.0023346;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.078172;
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
                    values ("0.057779, 0.069749, 0.099951, 0.17686, 0.37833, 0.91387, 2.3429", \
                        "0.061198, 0.073040, 0.10317, 0.18030, 0.38207, 0.91774, 2.3469", \
                        "0.067421, 0.079051, 0.10891, 0.18614, 0.38830, 0.92434, 2.3536", \
                        "0.075524, 0.086935, 0.11645, 0.19322, 0.39559, 0.93204, 2.3615", \
                        "0.082941, 0.094262, 0.12325, 0.19913, 0.40097, 0.93759, 2.3674", \
                        "0.082494, 0.094630, 0.12348, 0.19761, 0.39755, 0.93328, 2.3631", \
                        "0.055736, 0.069920, 0.10059, 0.17258, 0.36862, 0.90077, 2.3290");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16977, 0.17561, 0.18852, 0.21481, 0.26881, 0.39374, 0.71902", \
                        "0.16983, 0.17564, 0.18851, 0.21480, 0.26880, 0.39368, 0.71900", \
                        "0.17704, 0.18284, 0.19567, 0.22193, 0.27592, 0.40085, 0.72615", \
                        "0.19444, 0.20025, 0.21307, 0.23931, 0.29332, 0.41827, 0.74367", \
                        "0.22139, 0.22724, 0.24019, 0.26658, 0.32069, 0.44567, 0.77107", \
                        "0.27043, 0.27631, 0.28926, 0.31579, 0.37028, 0.49597, 0.82189", \
                        "0.37766, 0.38406, 0.39818, 0.42710, 0.48577, 0.61604, 0.94369");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048661, 0.063714, 0.10358, 0.21043, 0.49632, 1.2609, 3.3025", \
                        "0.048681, 0.063728, 0.10365, 0.21044, 0.49647, 1.2609, 3.3025", \
                        "0.048713, 0.063766, 0.10374, 0.21035, 0.49646, 1.2609, 3.3023", \
                        "0.049865, 0.064723, 0.10414, 0.21030, 0.49650, 1.2609, 3.3024", \
                        "0.053244, 0.067013, 0.10537, 0.21097, 0.49649, 1.2610, 3.3022", \
                        "0.062126, 0.074662, 0.10929, 0.21137, 0.49709, 1.2612, 3.3023", \
                        "0.076203, 0.088389, 0.11947, 0.21402, 0.49733, 1.2614, 3.3028");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026535, 0.030644, 0.040471, 0.063387, 0.12008, 0.27688, 0.71388", \
                        "0.026555, 0.030656, 0.040490, 0.063411, 0.12010, 0.27693, 0.71393", \
                        "0.026550, 0.030663, 0.040486, 0.063429, 0.12009, 0.27694, 0.71393", \
                        "0.026570, 0.030673, 0.040515, 0.063448, 0.12013, 0.27685, 0.71386", \
                        "0.027031, 0.031154, 0.041000, 0.063776, 0.12031, 0.27690, 0.71401", \
                        "0.027176, 0.031319, 0.041218, 0.064226, 0.12109, 0.27808, 0.71433", \
                        "0.031214, 0.035672, 0.046213, 0.070595, 0.12910, 0.28451, 0.71688");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031624, 0.033372, 0.037877, 0.049433, 0.079833, 0.16062, 0.37605", \
                        "0.031618, 0.033344, 0.037827, 0.049429, 0.079873, 0.16072, 0.37612", \
                        "0.032267, 0.033957, 0.038389, 0.050015, 0.080529, 0.16141, 0.37684", \
                        "0.035035, 0.036654, 0.041003, 0.052545, 0.083104, 0.16405, 0.37957", \
                        "0.042961, 0.044511, 0.048716, 0.060100, 0.090547, 0.17154, 0.38709", \
                        "0.062287, 0.063739, 0.067785, 0.078919, 0.10906, 0.18994, 0.40555", \
                        "0.10680, 0.10813, 0.11192, 0.12263, 0.15219, 0.23252, 0.44805");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057313, 0.055713, 0.051502, 0.040322, 0.010165, -0.070531, -0.28611", \
                        "0.055889, 0.054257, 0.050043, 0.038847, 0.0087307, -0.071996, -0.28757", \
                        "0.055215, 0.053587, 0.049349, 0.038137, 0.0080018, -0.072699, -0.28826", \
                        "0.056327, 0.054687, 0.050446, 0.039215, 0.0090749, -0.071615, -0.28718", \
                        "0.059476, 0.057834, 0.053573, 0.042331, 0.012204, -0.068433, -0.28400", \
                        "0.069073, 0.067417, 0.063154, 0.051891, 0.021766, -0.058895, -0.27438", \
                        "0.10060, 0.098885, 0.094506, 0.083151, 0.052973, -0.027707, -0.24324");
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
                    values ("0.057779, 0.069749, 0.099951, 0.17686, 0.37833, 0.91387, 2.3429", \
                        "0.061198, 0.073040, 0.10317, 0.18030, 0.38207, 0.91774, 2.3469", \
                        "0.067421, 0.079051, 0.10891, 0.18614, 0.38830, 0.92434, 2.3536", \
                        "0.075524, 0.086935, 0.11645, 0.19322, 0.39559, 0.93204, 2.3615", \
                        "0.082941, 0.094262, 0.12325, 0.19913, 0.40097, 0.93759, 2.3674", \
                        "0.082494, 0.094630, 0.12348, 0.19761, 0.39755, 0.93328, 2.3631", \
                        "0.055736, 0.069920, 0.10059, 0.17258, 0.36862, 0.90077, 2.3290");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16977, 0.17561, 0.18852, 0.21481, 0.26881, 0.39374, 0.71902", \
                        "0.16983, 0.17564, 0.18851, 0.21480, 0.26880, 0.39368, 0.71900", \
                        "0.17704, 0.18284, 0.19567, 0.22193, 0.27592, 0.40085, 0.72615", \
                        "0.19444, 0.20025, 0.21307, 0.23931, 0.29332, 0.41827, 0.74367", \
                        "0.22139, 0.22724, 0.24019, 0.26658, 0.32069, 0.44567, 0.77107", \
                        "0.27043, 0.27631, 0.28926, 0.31579, 0.37028, 0.49597, 0.82189", \
                        "0.37766, 0.38406, 0.39818, 0.42710, 0.48577, 0.61604, 0.94369");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048661, 0.063714, 0.10358, 0.21043, 0.49632, 1.2609, 3.3025", \
                        "0.048681, 0.063728, 0.10365, 0.21044, 0.49647, 1.2609, 3.3025", \
                        "0.048713, 0.063766, 0.10374, 0.21035, 0.49646, 1.2609, 3.3023", \
                        "0.049865, 0.064723, 0.10414, 0.21030, 0.49650, 1.2609, 3.3024", \
                        "0.053244, 0.067013, 0.10537, 0.21097, 0.49649, 1.2610, 3.3022", \
                        "0.062126, 0.074662, 0.10929, 0.21137, 0.49709, 1.2612, 3.3023", \
                        "0.076203, 0.088389, 0.11947, 0.21402, 0.49733, 1.2614, 3.3028");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026535, 0.030644, 0.040471, 0.063387, 0.12008, 0.27688, 0.71388", \
                        "0.026555, 0.030656, 0.040490, 0.063411, 0.12010, 0.27693, 0.71393", \
                        "0.026550, 0.030663, 0.040486, 0.063429, 0.12009, 0.27694, 0.71393", \
                        "0.026570, 0.030673, 0.040515, 0.063448, 0.12013, 0.27685, 0.71386", \
                        "0.027031, 0.031154, 0.041000, 0.063776, 0.12031, 0.27690, 0.71401", \
                        "0.027176, 0.031319, 0.041218, 0.064226, 0.12109, 0.27808, 0.71433", \
                        "0.031214, 0.035672, 0.046213, 0.070595, 0.12910, 0.28451, 0.71688");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054193, 0.065450, 0.094636, 0.17073, 0.37181, 0.90716, 2.3361", \
                        "0.056669, 0.067844, 0.097133, 0.17365, 0.37522, 0.91089, 2.3400", \
                        "0.063061, 0.074074, 0.10309, 0.17963, 0.38171, 0.91788, 2.3473", \
                        "0.074466, 0.087352, 0.11780, 0.19367, 0.39557, 0.93222, 2.3621", \
                        "0.097581, 0.11266, 0.14877, 0.23143, 0.43105, 0.96618, 2.3958", \
                        "0.14983, 0.16811, 0.21105, 0.30817, 0.52414, 1.0527, 2.4771", \
                        "0.25562, 0.27932, 0.33411, 0.45313, 0.70966, 1.2719, 2.6799");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015587, 0.018414, 0.025452, 0.043155, 0.089181, 0.21120, 0.53666", \
                        "0.019703, 0.022349, 0.029263, 0.046955, 0.092991, 0.21503, 0.54042", \
                        "0.025964, 0.029769, 0.038222, 0.056090, 0.10204, 0.22399, 0.54942", \
                        "0.031198, 0.036814, 0.049367, 0.074794, 0.12343, 0.24503, 0.57022", \
                        "0.030649, 0.038853, 0.057412, 0.095164, 0.16562, 0.29456, 0.61878", \
                        "0.012063, 0.023800, 0.050853, 0.10669, 0.21111, 0.39555, 0.73295", \
                        "-0.053706, -0.037224, 0.0012256, 0.082295, 0.23628, 0.50914, 0.97880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047440, 0.062548, 0.10273, 0.21018, 0.49645, 1.2609, 3.3023", \
                        "0.047505, 0.062475, 0.10282, 0.21013, 0.49647, 1.2609, 3.3023", \
                        "0.048508, 0.062962, 0.10279, 0.21012, 0.49647, 1.2610, 3.3025", \
                        "0.060955, 0.072789, 0.10817, 0.21051, 0.49630, 1.2608, 3.3023", \
                        "0.082853, 0.096799, 0.13263, 0.22494, 0.49750, 1.2608, 3.3025", \
                        "0.12130, 0.13625, 0.17509, 0.27529, 0.52739, 1.2618, 3.3023", \
                        "0.20234, 0.21805, 0.25942, 0.36751, 0.63783, 1.3202, 3.3026");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013164, 0.016535, 0.025331, 0.048407, 0.11012, 0.27505, 0.71540", \
                        "0.014361, 0.017242, 0.025358, 0.048392, 0.11014, 0.27499, 0.71534", \
                        "0.021377, 0.024113, 0.030551, 0.050099, 0.11014, 0.27502, 0.71540", \
                        "0.034185, 0.038084, 0.046875, 0.065472, 0.11542, 0.27508, 0.71540", \
                        "0.058187, 0.063820, 0.076349, 0.10203, 0.15248, 0.28599, 0.71564", \
                        "0.10481, 0.11337, 0.13183, 0.16831, 0.23755, 0.36856, 0.73432", \
                        "0.19919, 0.21256, 0.24061, 0.29447, 0.39178, 0.57081, 0.91044");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012823, 0.014506, 0.018902, 0.030358, 0.060713, 0.14149, 0.35688", \
                        "0.012587, 0.014261, 0.018676, 0.030208, 0.060628, 0.14146, 0.35687", \
                        "0.012393, 0.014035, 0.018417, 0.029957, 0.060463, 0.14138, 0.35684", \
                        "0.012512, 0.014105, 0.018366, 0.029799, 0.060254, 0.14124, 0.35675", \
                        "0.014337, 0.015748, 0.019683, 0.030623, 0.060578, 0.14127, 0.35677", \
                        "0.020326, 0.021474, 0.024886, 0.034938, 0.063581, 0.14288, 0.35746", \
                        "0.035744, 0.036508, 0.039052, 0.047598, 0.074133, 0.15048, 0.36180");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00078277, -0.00078725, -0.0049847, -0.016307, -0.046539, -0.12724, -0.34281", \
                        "0.00061023, -0.00093088, -0.0051389, -0.016429, -0.046631, -0.12739, -0.34287", \
                        "0.00055986, -0.0010103, -0.0052071, -0.016488, -0.046679, -0.12734, -0.34292", \
                        "0.0010003, -0.00064369, -0.0049441, -0.016319, -0.046596, -0.12734, -0.34289", \
                        "0.0030843, 0.0013016, -0.0033077, -0.015153, -0.045890, -0.12697, -0.34274", \
                        "0.0092896, 0.0073106, 0.0022337, -0.010570, -0.042705, -0.12512, -0.34179", \
                        "0.025080, 0.022875, 0.017212, 0.0030685, -0.031623, -0.11765, -0.33759");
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
                    values ("0.054193, 0.065450, 0.094636, 0.17073, 0.37181, 0.90716, 2.3361", \
                        "0.056669, 0.067844, 0.097133, 0.17365, 0.37522, 0.91089, 2.3400", \
                        "0.063061, 0.074074, 0.10309, 0.17963, 0.38171, 0.91788, 2.3473", \
                        "0.074466, 0.087352, 0.11780, 0.19367, 0.39557, 0.93222, 2.3621", \
                        "0.097581, 0.11266, 0.14877, 0.23143, 0.43105, 0.96618, 2.3958", \
                        "0.14983, 0.16811, 0.21105, 0.30817, 0.52414, 1.0527, 2.4771", \
                        "0.25562, 0.27932, 0.33411, 0.45313, 0.70966, 1.2719, 2.6799");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015587, 0.018414, 0.025452, 0.043155, 0.089181, 0.21120, 0.53666", \
                        "0.019703, 0.022349, 0.029263, 0.046955, 0.092991, 0.21503, 0.54042", \
                        "0.025964, 0.029769, 0.038222, 0.056090, 0.10204, 0.22399, 0.54942", \
                        "0.031198, 0.036814, 0.049367, 0.074794, 0.12343, 0.24503, 0.57022", \
                        "0.030649, 0.038853, 0.057412, 0.095164, 0.16562, 0.29456, 0.61878", \
                        "0.012063, 0.023800, 0.050853, 0.10669, 0.21111, 0.39555, 0.73295", \
                        "-0.053706, -0.037224, 0.0012256, 0.082295, 0.23628, 0.50914, 0.97880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047440, 0.062548, 0.10273, 0.21018, 0.49645, 1.2609, 3.3023", \
                        "0.047505, 0.062475, 0.10282, 0.21013, 0.49647, 1.2609, 3.3023", \
                        "0.048508, 0.062962, 0.10279, 0.21012, 0.49647, 1.2610, 3.3025", \
                        "0.060955, 0.072789, 0.10817, 0.21051, 0.49630, 1.2608, 3.3023", \
                        "0.082853, 0.096799, 0.13263, 0.22494, 0.49750, 1.2608, 3.3025", \
                        "0.12130, 0.13625, 0.17509, 0.27529, 0.52739, 1.2618, 3.3023", \
                        "0.20234, 0.21805, 0.25942, 0.36751, 0.63783, 1.3202, 3.3026");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013164, 0.016535, 0.025331, 0.048407, 0.11012, 0.27505, 0.71540", \
                        "0.014361, 0.017242, 0.025358, 0.048392, 0.11014, 0.27499, 0.71534", \
                        "0.021377, 0.024113, 0.030551, 0.050099, 0.11014, 0.27502, 0.71540", \
                        "0.034185, 0.038084, 0.046875, 0.065472, 0.11542, 0.27508, 0.71540", \
                        "0.058187, 0.063820, 0.076349, 0.10203, 0.15248, 0.28599, 0.71564", \
                        "0.10481, 0.11337, 0.13183, 0.16831, 0.23755, 0.36856, 0.73432", \
                        "0.19919, 0.21256, 0.24061, 0.29447, 0.39178, 0.57081, 0.91044");
                }
            }
        }
    }
}
