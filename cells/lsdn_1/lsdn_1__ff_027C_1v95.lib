/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_027C_1v95") {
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
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.018645;
        leakage_power () {
            value : 0.018645;
            when : "!A";
        }
        leakage_power () {
            value : 0.018645;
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
            capacitance : 0.0022489;
            rise_capacitance : 0.0022498;
            fall_capacitance : 0.0022481;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.16494;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043096, 0.049178, 0.064314, 0.10302, 0.20480, 0.47554, 1.1982", \
                        "0.046684, 0.052729, 0.067850, 0.10657, 0.20838, 0.47911, 1.2018", \
                        "0.054955, 0.060936, 0.075924, 0.11468, 0.21665, 0.48750, 1.2102", \
                        "0.065746, 0.071983, 0.087150, 0.12595, 0.22799, 0.49897, 1.2217", \
                        "0.074873, 0.081941, 0.097714, 0.13642, 0.23861, 0.50973, 1.2326", \
                        "0.074217, 0.083072, 0.10153, 0.14128, 0.24323, 0.51472, 1.2376", \
                        "0.042935, 0.054105, 0.078004, 0.12435, 0.22866, 0.50094, 1.2241");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051045, 0.055868, 0.066657, 0.091278, 0.15331, 0.31779, 0.75684", \
                        "0.055100, 0.059898, 0.070677, 0.095312, 0.15736, 0.32190, 0.76085", \
                        "0.065750, 0.070513, 0.081272, 0.10595, 0.16809, 0.33261, 0.77169", \
                        "0.087025, 0.092222, 0.10359, 0.12871, 0.19089, 0.35552, 0.79449", \
                        "0.11930, 0.12552, 0.13840, 0.16503, 0.22822, 0.39286, 0.83187", \
                        "0.17229, 0.17982, 0.19545, 0.22530, 0.28957, 0.45486, 0.89408", \
                        "0.26728, 0.27670, 0.29654, 0.33414, 0.40465, 0.57098, 1.0104");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017803, 0.024813, 0.044305, 0.097763, 0.24129, 0.62389, 1.6465", \
                        "0.017827, 0.024840, 0.044336, 0.097792, 0.24123, 0.62421, 1.6464", \
                        "0.018229, 0.025104, 0.044414, 0.097700, 0.24129, 0.62400, 1.6463", \
                        "0.020529, 0.026900, 0.045537, 0.098048, 0.24109, 0.62412, 1.6463", \
                        "0.025141, 0.031157, 0.047862, 0.098920, 0.24177, 0.62434, 1.6461", \
                        "0.033215, 0.039694, 0.055417, 0.10216, 0.24260, 0.62455, 1.6466", \
                        "0.045886, 0.054505, 0.072925, 0.11568, 0.24854, 0.62740, 1.6469");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013962, 0.018093, 0.028802, 0.057832, 0.13875, 0.35806, 0.94418", \
                        "0.013972, 0.018107, 0.028814, 0.057851, 0.13875, 0.35803, 0.94429", \
                        "0.014096, 0.018220, 0.028908, 0.057890, 0.13875, 0.35806, 0.94418", \
                        "0.016582, 0.020567, 0.030752, 0.058750, 0.13886, 0.35805, 0.94397", \
                        "0.021378, 0.025595, 0.035376, 0.062014, 0.14046, 0.35831, 0.94403", \
                        "0.028269, 0.033310, 0.043861, 0.068663, 0.14294, 0.35982, 0.94444", \
                        "0.040338, 0.046494, 0.059740, 0.085759, 0.15341, 0.36225, 0.94627");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0074577, 0.0091885, 0.013659, 0.025189, 0.055536, 0.13629, 0.35189", \
                        "0.0071758, 0.0088869, 0.013339, 0.024888, 0.055252, 0.13602, 0.35162", \
                        "0.0068738, 0.0085548, 0.012973, 0.024526, 0.054957, 0.13576, 0.35131", \
                        "0.0069222, 0.0085597, 0.012918, 0.024453, 0.054895, 0.13575, 0.35136", \
                        "0.0079592, 0.0095606, 0.013841, 0.025311, 0.055748, 0.13665, 0.35232", \
                        "0.011683, 0.013212, 0.017401, 0.028749, 0.059127, 0.14001, 0.35574", \
                        "0.021988, 0.023417, 0.027454, 0.038590, 0.068765, 0.14956, 0.36533");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014311, 0.012874, 0.0088741, -0.0022346, -0.032357, -0.11304, -0.32863", \
                        "0.014051, 0.012606, 0.0085963, -0.0025050, -0.032616, -0.11330, -0.32887", \
                        "0.013858, 0.012387, 0.0083746, -0.0027109, -0.032777, -0.11343, -0.32906", \
                        "0.014082, 0.012575, 0.0085122, -0.0025529, -0.032564, -0.11321, -0.32874", \
                        "0.015327, 0.013758, 0.0096253, -0.0014798, -0.031453, -0.11203, -0.32753", \
                        "0.019068, 0.017418, 0.013173, 0.0019697, -0.028045, -0.10858, -0.32403", \
                        "0.029181, 0.027384, 0.022913, 0.011510, -0.018628, -0.099183, -0.31462");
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
                    values ("0.043096, 0.049178, 0.064314, 0.10302, 0.20480, 0.47554, 1.1982", \
                        "0.046684, 0.052729, 0.067850, 0.10657, 0.20838, 0.47911, 1.2018", \
                        "0.054955, 0.060936, 0.075924, 0.11468, 0.21665, 0.48750, 1.2102", \
                        "0.065746, 0.071983, 0.087150, 0.12595, 0.22799, 0.49897, 1.2217", \
                        "0.074873, 0.081941, 0.097714, 0.13642, 0.23861, 0.50973, 1.2326", \
                        "0.074217, 0.083072, 0.10153, 0.14128, 0.24323, 0.51472, 1.2376", \
                        "0.042935, 0.054105, 0.078004, 0.12435, 0.22866, 0.50094, 1.2241");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051045, 0.055868, 0.066657, 0.091278, 0.15331, 0.31779, 0.75684", \
                        "0.055100, 0.059898, 0.070677, 0.095312, 0.15736, 0.32190, 0.76085", \
                        "0.065750, 0.070513, 0.081272, 0.10595, 0.16809, 0.33261, 0.77169", \
                        "0.087025, 0.092222, 0.10359, 0.12871, 0.19089, 0.35552, 0.79449", \
                        "0.11930, 0.12552, 0.13840, 0.16503, 0.22822, 0.39286, 0.83187", \
                        "0.17229, 0.17982, 0.19545, 0.22530, 0.28957, 0.45486, 0.89408", \
                        "0.26728, 0.27670, 0.29654, 0.33414, 0.40465, 0.57098, 1.0104");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017803, 0.024813, 0.044305, 0.097763, 0.24129, 0.62389, 1.6465", \
                        "0.017827, 0.024840, 0.044336, 0.097792, 0.24123, 0.62421, 1.6464", \
                        "0.018229, 0.025104, 0.044414, 0.097700, 0.24129, 0.62400, 1.6463", \
                        "0.020529, 0.026900, 0.045537, 0.098048, 0.24109, 0.62412, 1.6463", \
                        "0.025141, 0.031157, 0.047862, 0.098920, 0.24177, 0.62434, 1.6461", \
                        "0.033215, 0.039694, 0.055417, 0.10216, 0.24260, 0.62455, 1.6466", \
                        "0.045886, 0.054505, 0.072925, 0.11568, 0.24854, 0.62740, 1.6469");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013962, 0.018093, 0.028802, 0.057832, 0.13875, 0.35806, 0.94418", \
                        "0.013972, 0.018107, 0.028814, 0.057851, 0.13875, 0.35803, 0.94429", \
                        "0.014096, 0.018220, 0.028908, 0.057890, 0.13875, 0.35806, 0.94418", \
                        "0.016582, 0.020567, 0.030752, 0.058750, 0.13886, 0.35805, 0.94397", \
                        "0.021378, 0.025595, 0.035376, 0.062014, 0.14046, 0.35831, 0.94403", \
                        "0.028269, 0.033310, 0.043861, 0.068663, 0.14294, 0.35982, 0.94444", \
                        "0.040338, 0.046494, 0.059740, 0.085759, 0.15341, 0.36225, 0.94627");
                }
            }
        }
    }
}
