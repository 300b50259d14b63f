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
            value : 0.040278;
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
            capacitance : 0.0047776;
            rise_capacitance : 0.0047773;
            fall_capacitance : 0.0047778;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13125;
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
                    values ("0.055172, 0.062928, 0.082079, 0.12923, 0.25172, 0.57665, 1.4438", \
                        "0.061119, 0.068846, 0.087977, 0.13514, 0.25771, 0.58271, 1.4498", \
                        "0.075470, 0.083078, 0.10206, 0.14922, 0.27196, 0.59708, 1.4643", \
                        "0.10785, 0.11538, 0.13404, 0.18093, 0.30375, 0.62914, 1.4965", \
                        "0.17049, 0.17871, 0.19767, 0.24419, 0.36669, 0.69220, 1.5596", \
                        "0.29328, 0.30317, 0.32366, 0.36969, 0.49127, 0.81632, 1.6839", \
                        "0.54040, 0.55180, 0.57515, 0.62149, 0.74144, 1.0652, 1.9323");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22293, 0.22899, 0.24216, 0.26848, 0.32181, 0.44475, 0.76422", \
                        "0.22629, 0.23233, 0.24550, 0.27182, 0.32517, 0.44812, 0.76760", \
                        "0.23834, 0.24439, 0.25754, 0.28382, 0.33714, 0.46010, 0.77964", \
                        "0.27150, 0.27752, 0.29069, 0.31696, 0.37024, 0.49323, 0.81282", \
                        "0.35040, 0.35641, 0.36954, 0.39582, 0.44910, 0.57210, 0.89165", \
                        "0.49408, 0.50014, 0.51332, 0.53968, 0.59307, 0.71605, 1.0355", \
                        "0.73722, 0.74330, 0.75645, 0.78278, 0.83619, 0.95933, 1.2792");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027426, 0.036468, 0.060201, 0.12478, 0.30002, 0.76907, 2.0227", \
                        "0.027430, 0.036465, 0.060206, 0.12482, 0.30004, 0.76923, 2.0227", \
                        "0.027428, 0.036462, 0.060242, 0.12483, 0.30002, 0.76916, 2.0228", \
                        "0.028920, 0.037432, 0.060503, 0.12473, 0.30006, 0.76914, 2.0228", \
                        "0.035286, 0.042555, 0.063300, 0.12551, 0.30015, 0.76902, 2.0227", \
                        "0.045014, 0.051929, 0.069812, 0.12718, 0.30052, 0.76945, 2.0225", \
                        "0.055085, 0.062693, 0.079210, 0.13084, 0.30072, 0.76987, 2.0228");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026096, 0.030335, 0.040194, 0.062753, 0.11932, 0.27569, 0.71043", \
                        "0.026072, 0.030333, 0.040203, 0.062759, 0.11925, 0.27571, 0.71040", \
                        "0.026074, 0.030320, 0.040186, 0.062755, 0.11927, 0.27572, 0.71024", \
                        "0.026071, 0.030322, 0.040176, 0.062755, 0.11925, 0.27552, 0.71009", \
                        "0.026056, 0.030321, 0.040180, 0.062773, 0.11923, 0.27550, 0.71061", \
                        "0.026210, 0.030469, 0.040371, 0.062973, 0.11948, 0.27555, 0.71071", \
                        "0.026153, 0.030429, 0.040307, 0.062917, 0.11948, 0.27613, 0.71049");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027252, 0.028947, 0.033407, 0.044987, 0.075368, 0.15620, 0.37182", \
                        "0.027281, 0.028970, 0.033422, 0.045008, 0.075402, 0.15624, 0.37186", \
                        "0.027773, 0.029429, 0.033834, 0.045419, 0.075861, 0.15674, 0.37238", \
                        "0.029906, 0.031512, 0.035837, 0.047359, 0.077838, 0.15879, 0.37447", \
                        "0.035282, 0.036808, 0.041007, 0.052373, 0.082782, 0.16377, 0.37952", \
                        "0.046931, 0.048364, 0.052388, 0.063528, 0.093703, 0.17457, 0.39034", \
                        "0.070092, 0.071457, 0.075327, 0.086194, 0.11596, 0.19647, 0.41213");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042460, 0.040869, 0.036723, 0.025632, -0.0044146, -0.085085, -0.30066", \
                        "0.041698, 0.040106, 0.035957, 0.024852, -0.0051907, -0.085855, -0.30143", \
                        "0.040941, 0.039340, 0.035186, 0.024075, -0.0059792, -0.086635, -0.30221", \
                        "0.040356, 0.038761, 0.034606, 0.023481, -0.0065780, -0.087231, -0.30280", \
                        "0.040848, 0.039251, 0.035096, 0.023969, -0.0060944, -0.086740, -0.30231", \
                        "0.043127, 0.041527, 0.037364, 0.026227, -0.0038229, -0.084470, -0.30004", \
                        "0.047879, 0.046291, 0.042115, 0.030980, 0.00093004, -0.079723, -0.29527");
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
                    values ("0.055172, 0.062928, 0.082079, 0.12923, 0.25172, 0.57665, 1.4438", \
                        "0.061119, 0.068846, 0.087977, 0.13514, 0.25771, 0.58271, 1.4498", \
                        "0.075470, 0.083078, 0.10206, 0.14922, 0.27196, 0.59708, 1.4643", \
                        "0.10785, 0.11538, 0.13404, 0.18093, 0.30375, 0.62914, 1.4965", \
                        "0.17049, 0.17871, 0.19767, 0.24419, 0.36669, 0.69220, 1.5596", \
                        "0.29328, 0.30317, 0.32366, 0.36969, 0.49127, 0.81632, 1.6839", \
                        "0.54040, 0.55180, 0.57515, 0.62149, 0.74144, 1.0652, 1.9323");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22293, 0.22899, 0.24216, 0.26848, 0.32181, 0.44475, 0.76422", \
                        "0.22629, 0.23233, 0.24550, 0.27182, 0.32517, 0.44812, 0.76760", \
                        "0.23834, 0.24439, 0.25754, 0.28382, 0.33714, 0.46010, 0.77964", \
                        "0.27150, 0.27752, 0.29069, 0.31696, 0.37024, 0.49323, 0.81282", \
                        "0.35040, 0.35641, 0.36954, 0.39582, 0.44910, 0.57210, 0.89165", \
                        "0.49408, 0.50014, 0.51332, 0.53968, 0.59307, 0.71605, 1.0355", \
                        "0.73722, 0.74330, 0.75645, 0.78278, 0.83619, 0.95933, 1.2792");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027426, 0.036468, 0.060201, 0.12478, 0.30002, 0.76907, 2.0227", \
                        "0.027430, 0.036465, 0.060206, 0.12482, 0.30004, 0.76923, 2.0227", \
                        "0.027428, 0.036462, 0.060242, 0.12483, 0.30002, 0.76916, 2.0228", \
                        "0.028920, 0.037432, 0.060503, 0.12473, 0.30006, 0.76914, 2.0228", \
                        "0.035286, 0.042555, 0.063300, 0.12551, 0.30015, 0.76902, 2.0227", \
                        "0.045014, 0.051929, 0.069812, 0.12718, 0.30052, 0.76945, 2.0225", \
                        "0.055085, 0.062693, 0.079210, 0.13084, 0.30072, 0.76987, 2.0228");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026096, 0.030335, 0.040194, 0.062753, 0.11932, 0.27569, 0.71043", \
                        "0.026072, 0.030333, 0.040203, 0.062759, 0.11925, 0.27571, 0.71040", \
                        "0.026074, 0.030320, 0.040186, 0.062755, 0.11927, 0.27572, 0.71024", \
                        "0.026071, 0.030322, 0.040176, 0.062755, 0.11925, 0.27552, 0.71009", \
                        "0.026056, 0.030321, 0.040180, 0.062773, 0.11923, 0.27550, 0.71061", \
                        "0.026210, 0.030469, 0.040371, 0.062973, 0.11948, 0.27555, 0.71071", \
                        "0.026153, 0.030429, 0.040307, 0.062917, 0.11948, 0.27613, 0.71049");
                }
            }
        }
    }
}
