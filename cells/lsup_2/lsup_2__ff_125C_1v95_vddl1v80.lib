/* gatelabs standard cells at ff_125C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_125C_1v95_vddl1v80") {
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 3.4599;
        leakage_power () {
            value : 4.3267;
            when : "!A";
        }
        leakage_power () {
            value : 2.5931;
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
            capacitance : 0.0050048;
            rise_capacitance : 0.0050051;
            fall_capacitance : 0.0050045;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.25971;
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
                    values ("0.044226, 0.049220, 0.062429, 0.096611, 0.18944, 0.45644, 1.2326", \
                        "0.048741, 0.053696, 0.066834, 0.10100, 0.19388, 0.46093, 1.2371", \
                        "0.059003, 0.063838, 0.076702, 0.11066, 0.20366, 0.47079, 1.2471", \
                        "0.075424, 0.080459, 0.093469, 0.12723, 0.22001, 0.48722, 1.2637", \
                        "0.097136, 0.10284, 0.11679, 0.15063, 0.24287, 0.50993, 1.2863", \
                        "0.12313, 0.12957, 0.14558, 0.18081, 0.27136, 0.53730, 1.3132", \
                        "0.14870, 0.15567, 0.17306, 0.21099, 0.29970, 0.56228, 1.3366");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.20359, 0.20842, 0.22005, 0.24558, 0.29917, 0.41995, 0.74373", \
                        "0.20416, 0.20895, 0.22055, 0.24607, 0.29967, 0.42045, 0.74414", \
                        "0.21121, 0.21598, 0.22756, 0.25304, 0.30661, 0.42739, 0.75116", \
                        "0.22998, 0.23476, 0.24633, 0.27179, 0.32532, 0.44608, 0.76990", \
                        "0.25916, 0.26395, 0.27551, 0.30094, 0.35442, 0.47519, 0.79892", \
                        "0.30514, 0.30995, 0.32156, 0.34718, 0.40105, 0.52257, 0.84677", \
                        "0.39850, 0.40351, 0.41555, 0.44206, 0.49767, 0.62141, 0.94717");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.020412, 0.025742, 0.041105, 0.085233, 0.21605, 0.60038, 1.7205", \
                        "0.020419, 0.025785, 0.041180, 0.085177, 0.21610, 0.60040, 1.7203", \
                        "0.020775, 0.026033, 0.041304, 0.085367, 0.21612, 0.60006, 1.7206", \
                        "0.023641, 0.028677, 0.043252, 0.085907, 0.21612, 0.60039, 1.7202", \
                        "0.029441, 0.034536, 0.048110, 0.088311, 0.21667, 0.60014, 1.7201", \
                        "0.038475, 0.044105, 0.057745, 0.093945, 0.21728, 0.60104, 1.7204", \
                        "0.050279, 0.055660, 0.069679, 0.10370, 0.21968, 0.60127, 1.7212");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031491, 0.034731, 0.043046, 0.063391, 0.11550, 0.26351, 0.71737", \
                        "0.031432, 0.034716, 0.043056, 0.063387, 0.11549, 0.26349, 0.71753", \
                        "0.031457, 0.034725, 0.043013, 0.063376, 0.11542, 0.26350, 0.71741", \
                        "0.031378, 0.034676, 0.043007, 0.063333, 0.11548, 0.26346, 0.71736", \
                        "0.031429, 0.034755, 0.043011, 0.063307, 0.11532, 0.26351, 0.71749", \
                        "0.031866, 0.035118, 0.043465, 0.063924, 0.11623, 0.26452, 0.71769", \
                        "0.034132, 0.037485, 0.046028, 0.066857, 0.11966, 0.26758, 0.72012");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033447, 0.035372, 0.040981, 0.056899, 0.10211, 0.23287, 0.61311", \
                        "0.033454, 0.035364, 0.040934, 0.056844, 0.10210, 0.23288, 0.61312", \
                        "0.034193, 0.036030, 0.041454, 0.057270, 0.10259, 0.23344, 0.61372", \
                        "0.036963, 0.038688, 0.043895, 0.059430, 0.10467, 0.23558, 0.61593", \
                        "0.044046, 0.045617, 0.050515, 0.065559, 0.11038, 0.24121, 0.62157", \
                        "0.060407, 0.061734, 0.066188, 0.080517, 0.12444, 0.25459, 0.63482", \
                        "0.095584, 0.096691, 0.10070, 0.11419, 0.15667, 0.28516, 0.66455");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.061997, 0.059704, 0.053526, 0.037216, -0.0079841, -0.13869, -0.51891", \
                        "0.060890, 0.058587, 0.052403, 0.036086, -0.0091212, -0.13982, -0.52004", \
                        "0.059988, 0.057684, 0.051490, 0.035161, -0.010059, -0.14076, -0.52097", \
                        "0.060416, 0.058112, 0.051924, 0.035587, -0.0096475, -0.14035, -0.52055", \
                        "0.062368, 0.060073, 0.053865, 0.037515, -0.0077397, -0.13839, -0.51859", \
                        "0.067978, 0.065670, 0.059450, 0.043049, -0.0022367, -0.13293, -0.51305", \
                        "0.086315, 0.083977, 0.077692, 0.061130, 0.015727, -0.11498, -0.49516");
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
                    values ("0.044226, 0.049220, 0.062429, 0.096611, 0.18944, 0.45644, 1.2326", \
                        "0.048741, 0.053696, 0.066834, 0.10100, 0.19388, 0.46093, 1.2371", \
                        "0.059003, 0.063838, 0.076702, 0.11066, 0.20366, 0.47079, 1.2471", \
                        "0.075424, 0.080459, 0.093469, 0.12723, 0.22001, 0.48722, 1.2637", \
                        "0.097136, 0.10284, 0.11679, 0.15063, 0.24287, 0.50993, 1.2863", \
                        "0.12313, 0.12957, 0.14558, 0.18081, 0.27136, 0.53730, 1.3132", \
                        "0.14870, 0.15567, 0.17306, 0.21099, 0.29970, 0.56228, 1.3366");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.20359, 0.20842, 0.22005, 0.24558, 0.29917, 0.41995, 0.74373", \
                        "0.20416, 0.20895, 0.22055, 0.24607, 0.29967, 0.42045, 0.74414", \
                        "0.21121, 0.21598, 0.22756, 0.25304, 0.30661, 0.42739, 0.75116", \
                        "0.22998, 0.23476, 0.24633, 0.27179, 0.32532, 0.44608, 0.76990", \
                        "0.25916, 0.26395, 0.27551, 0.30094, 0.35442, 0.47519, 0.79892", \
                        "0.30514, 0.30995, 0.32156, 0.34718, 0.40105, 0.52257, 0.84677", \
                        "0.39850, 0.40351, 0.41555, 0.44206, 0.49767, 0.62141, 0.94717");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.020412, 0.025742, 0.041105, 0.085233, 0.21605, 0.60038, 1.7205", \
                        "0.020419, 0.025785, 0.041180, 0.085177, 0.21610, 0.60040, 1.7203", \
                        "0.020775, 0.026033, 0.041304, 0.085367, 0.21612, 0.60006, 1.7206", \
                        "0.023641, 0.028677, 0.043252, 0.085907, 0.21612, 0.60039, 1.7202", \
                        "0.029441, 0.034536, 0.048110, 0.088311, 0.21667, 0.60014, 1.7201", \
                        "0.038475, 0.044105, 0.057745, 0.093945, 0.21728, 0.60104, 1.7204", \
                        "0.050279, 0.055660, 0.069679, 0.10370, 0.21968, 0.60127, 1.7212");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031491, 0.034731, 0.043046, 0.063391, 0.11550, 0.26351, 0.71737", \
                        "0.031432, 0.034716, 0.043056, 0.063387, 0.11549, 0.26349, 0.71753", \
                        "0.031457, 0.034725, 0.043013, 0.063376, 0.11542, 0.26350, 0.71741", \
                        "0.031378, 0.034676, 0.043007, 0.063333, 0.11548, 0.26346, 0.71736", \
                        "0.031429, 0.034755, 0.043011, 0.063307, 0.11532, 0.26351, 0.71749", \
                        "0.031866, 0.035118, 0.043465, 0.063924, 0.11623, 0.26452, 0.71769", \
                        "0.034132, 0.037485, 0.046028, 0.066857, 0.11966, 0.26758, 0.72012");
                }
            }
        }
    }
}
