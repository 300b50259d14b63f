/* gatelabs standard cells at ss_027C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_027C_1v60_vddl1v20") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v20";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.015843;
        leakage_power () {
            value : 0.016265;
            when : "!A";
        }
        leakage_power () {
            value : 0.015421;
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
            capacitance : 0.0043419;
            rise_capacitance : 0.0043423;
            fall_capacitance : 0.0043415;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13701;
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
                    values ("0.13221, 0.14237, 0.16865, 0.23514, 0.41669, 0.93905, 2.4577", \
                        "0.13968, 0.14982, 0.17608, 0.24257, 0.42416, 0.94648, 2.4652", \
                        "0.15685, 0.16699, 0.19323, 0.25966, 0.44132, 0.96369, 2.4824", \
                        "0.19711, 0.20719, 0.23325, 0.29944, 0.48114, 1.0038, 2.5225", \
                        "0.29355, 0.30348, 0.32924, 0.39510, 0.57686, 1.0998, 2.6190", \
                        "0.51588, 0.52618, 0.55223, 0.61781, 0.79928, 1.3225, 2.8421", \
                        "0.98099, 0.99363, 1.0225, 1.0895, 1.2707, 1.7937, 3.3135");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.73945, 0.74958, 0.77230, 0.81748, 0.90492, 1.0939, 1.5882", \
                        "0.74347, 0.75367, 0.77646, 0.82163, 0.90906, 1.0981, 1.5924", \
                        "0.75655, 0.76679, 0.78957, 0.83480, 0.92222, 1.1113, 1.6055", \
                        "0.79482, 0.80495, 0.82771, 0.87282, 0.96021, 1.1492, 1.6435", \
                        "0.89460, 0.90474, 0.92739, 0.97244, 1.0597, 1.2485, 1.7428", \
                        "1.1348, 1.1450, 1.1677, 1.2127, 1.3000, 1.4887, 1.9827", \
                        "1.6976, 1.7078, 1.7305, 1.7756, 1.8629, 2.0517, 2.5457");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.042463, 0.052360, 0.080382, 0.16157, 0.40658, 1.1288, 3.2336", \
                        "0.042434, 0.052342, 0.080375, 0.16148, 0.40652, 1.1287, 3.2335", \
                        "0.042447, 0.052327, 0.080315, 0.16152, 0.40671, 1.1288, 3.2336", \
                        "0.042414, 0.052262, 0.080266, 0.16152, 0.40668, 1.1287, 3.2336", \
                        "0.042390, 0.052186, 0.080225, 0.16133, 0.40666, 1.1286, 3.2337", \
                        "0.047122, 0.056053, 0.082187, 0.16170, 0.40684, 1.1286, 3.2335", \
                        "0.062687, 0.069924, 0.091905, 0.16564, 0.40750, 1.1289, 3.2339");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.058128, 0.063082, 0.075437, 0.10491, 0.17906, 0.38884, 1.0343", \
                        "0.058162, 0.063134, 0.075473, 0.10488, 0.17898, 0.38873, 1.0345", \
                        "0.058000, 0.063094, 0.075463, 0.10498, 0.17906, 0.38881, 1.0346", \
                        "0.057997, 0.062959, 0.075442, 0.10496, 0.17908, 0.38874, 1.0346", \
                        "0.058306, 0.063091, 0.075468, 0.10497, 0.17907, 0.38868, 1.0346", \
                        "0.058300, 0.063086, 0.075456, 0.10497, 0.17907, 0.38873, 1.0345", \
                        "0.058289, 0.063117, 0.075469, 0.10497, 0.17905, 0.38874, 1.0340");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.023689, 0.024979, 0.028706, 0.039374, 0.069815, 0.15785, 0.41376", \
                        "0.023628, 0.024914, 0.028643, 0.039312, 0.069760, 0.15780, 0.41370", \
                        "0.023579, 0.024866, 0.028592, 0.039255, 0.069711, 0.15775, 0.41366", \
                        "0.023703, 0.024983, 0.028682, 0.039306, 0.069776, 0.15786, 0.41379", \
                        "0.024714, 0.025976, 0.029638, 0.040220, 0.070697, 0.15886, 0.41485", \
                        "0.028816, 0.030053, 0.033675, 0.044200, 0.074639, 0.16287, 0.41897", \
                        "0.038205, 0.039404, 0.042958, 0.053400, 0.083764, 0.17198, 0.42817");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033294, 0.032142, 0.028762, 0.018737, -0.011033, -0.098680, -0.35458", \
                        "0.033008, 0.031860, 0.028479, 0.018457, -0.011316, -0.098964, -0.35486", \
                        "0.032575, 0.031431, 0.028044, 0.018024, -0.011759, -0.099410, -0.35530", \
                        "0.032076, 0.030921, 0.027533, 0.017509, -0.012280, -0.099941, -0.35582", \
                        "0.031644, 0.030491, 0.027104, 0.017067, -0.012728, -0.10039, -0.35627", \
                        "0.031327, 0.030172, 0.026784, 0.016750, -0.013051, -0.10072, -0.35660", \
                        "0.031207, 0.030052, 0.026681, 0.016642, -0.013164, -0.10084, -0.35671");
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
                    values ("0.13221, 0.14237, 0.16865, 0.23514, 0.41669, 0.93905, 2.4577", \
                        "0.13968, 0.14982, 0.17608, 0.24257, 0.42416, 0.94648, 2.4652", \
                        "0.15685, 0.16699, 0.19323, 0.25966, 0.44132, 0.96369, 2.4824", \
                        "0.19711, 0.20719, 0.23325, 0.29944, 0.48114, 1.0038, 2.5225", \
                        "0.29355, 0.30348, 0.32924, 0.39510, 0.57686, 1.0998, 2.6190", \
                        "0.51588, 0.52618, 0.55223, 0.61781, 0.79928, 1.3225, 2.8421", \
                        "0.98099, 0.99363, 1.0225, 1.0895, 1.2707, 1.7937, 3.3135");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.73945, 0.74958, 0.77230, 0.81748, 0.90492, 1.0939, 1.5882", \
                        "0.74347, 0.75367, 0.77646, 0.82163, 0.90906, 1.0981, 1.5924", \
                        "0.75655, 0.76679, 0.78957, 0.83480, 0.92222, 1.1113, 1.6055", \
                        "0.79482, 0.80495, 0.82771, 0.87282, 0.96021, 1.1492, 1.6435", \
                        "0.89460, 0.90474, 0.92739, 0.97244, 1.0597, 1.2485, 1.7428", \
                        "1.1348, 1.1450, 1.1677, 1.2127, 1.3000, 1.4887, 1.9827", \
                        "1.6976, 1.7078, 1.7305, 1.7756, 1.8629, 2.0517, 2.5457");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.042463, 0.052360, 0.080382, 0.16157, 0.40658, 1.1288, 3.2336", \
                        "0.042434, 0.052342, 0.080375, 0.16148, 0.40652, 1.1287, 3.2335", \
                        "0.042447, 0.052327, 0.080315, 0.16152, 0.40671, 1.1288, 3.2336", \
                        "0.042414, 0.052262, 0.080266, 0.16152, 0.40668, 1.1287, 3.2336", \
                        "0.042390, 0.052186, 0.080225, 0.16133, 0.40666, 1.1286, 3.2337", \
                        "0.047122, 0.056053, 0.082187, 0.16170, 0.40684, 1.1286, 3.2335", \
                        "0.062687, 0.069924, 0.091905, 0.16564, 0.40750, 1.1289, 3.2339");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.058128, 0.063082, 0.075437, 0.10491, 0.17906, 0.38884, 1.0343", \
                        "0.058162, 0.063134, 0.075473, 0.10488, 0.17898, 0.38873, 1.0345", \
                        "0.058000, 0.063094, 0.075463, 0.10498, 0.17906, 0.38881, 1.0346", \
                        "0.057997, 0.062959, 0.075442, 0.10496, 0.17908, 0.38874, 1.0346", \
                        "0.058306, 0.063091, 0.075468, 0.10497, 0.17907, 0.38868, 1.0346", \
                        "0.058300, 0.063086, 0.075456, 0.10497, 0.17907, 0.38873, 1.0345", \
                        "0.058289, 0.063117, 0.075469, 0.10497, 0.17905, 0.38874, 1.0340");
                }
            }
        }
    }
}
