/* gatelabs standard cells at ff_n40C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_n40C_1v95_vddl1v40") {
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.039080;
        leakage_power () {
            value : 0.047781;
            when : "!A";
        }
        leakage_power () {
            value : 0.030379;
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
            capacitance : 0.0046365;
            rise_capacitance : 0.0046367;
            fall_capacitance : 0.0046362;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.27948;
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
                    values ("0.048496, 0.053012, 0.064992, 0.097238, 0.18639, 0.44224, 1.1854", \
                        "0.054599, 0.059116, 0.071080, 0.10329, 0.19243, 0.44835, 1.1915", \
                        "0.069367, 0.073852, 0.085710, 0.11773, 0.20684, 0.46291, 1.2063", \
                        "0.10385, 0.10842, 0.12015, 0.15180, 0.24075, 0.49705, 1.2405", \
                        "0.17050, 0.17645, 0.18986, 0.22157, 0.30993, 0.56614, 1.3100", \
                        "0.30238, 0.31027, 0.32757, 0.36145, 0.44890, 0.70452, 1.4483", \
                        "0.58023, 0.58978, 0.61101, 0.64987, 0.73631, 0.99065, 1.7337");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.25643, 0.26122, 0.27226, 0.29446, 0.33673, 0.42602, 0.65591", \
                        "0.26076, 0.26555, 0.27656, 0.29878, 0.34105, 0.43033, 0.66023", \
                        "0.27504, 0.27983, 0.29081, 0.31302, 0.35525, 0.44454, 0.67440", \
                        "0.31293, 0.31771, 0.32869, 0.35086, 0.39308, 0.48235, 0.71227", \
                        "0.40477, 0.40954, 0.42052, 0.44267, 0.48491, 0.57417, 0.80409", \
                        "0.60698, 0.61179, 0.62278, 0.64494, 0.68714, 0.77636, 1.0063", \
                        "0.99408, 0.99889, 1.0099, 1.0321, 1.0744, 1.1638, 1.3936");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.016742, 0.021424, 0.035595, 0.077618, 0.20240, 0.56810, 1.6332", \
                        "0.016746, 0.021430, 0.035598, 0.077712, 0.20237, 0.56812, 1.6331", \
                        "0.016735, 0.021437, 0.035610, 0.077709, 0.20237, 0.56811, 1.6332", \
                        "0.018458, 0.022674, 0.036109, 0.077690, 0.20240, 0.56793, 1.6331", \
                        "0.025836, 0.029823, 0.041110, 0.079069, 0.20243, 0.56782, 1.6333", \
                        "0.036862, 0.041885, 0.052823, 0.084175, 0.20279, 0.56815, 1.6336", \
                        "0.050156, 0.055878, 0.067794, 0.093740, 0.20391, 0.56858, 1.6334");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024280, 0.027266, 0.034346, 0.049351, 0.083350, 0.17652, 0.46492", \
                        "0.024280, 0.027276, 0.034367, 0.049364, 0.083356, 0.17655, 0.46492", \
                        "0.024279, 0.027274, 0.034352, 0.049350, 0.083354, 0.17655, 0.46491", \
                        "0.024278, 0.027275, 0.034371, 0.049349, 0.083360, 0.17655, 0.46492", \
                        "0.024282, 0.027277, 0.034373, 0.049365, 0.083373, 0.17655, 0.46492", \
                        "0.024270, 0.027274, 0.034343, 0.049376, 0.083371, 0.17654, 0.46492", \
                        "0.024325, 0.027344, 0.034453, 0.049480, 0.083509, 0.17679, 0.46510");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036334, 0.038231, 0.043802, 0.059822, 0.10535, 0.23631, 0.61662", \
                        "0.036363, 0.038263, 0.043820, 0.059811, 0.10534, 0.23631, 0.61664", \
                        "0.036683, 0.038585, 0.044080, 0.059970, 0.10548, 0.23654, 0.61693", \
                        "0.038858, 0.040681, 0.046067, 0.061804, 0.10725, 0.23843, 0.61896", \
                        "0.044790, 0.046505, 0.051695, 0.067174, 0.11242, 0.24360, 0.62429", \
                        "0.057715, 0.059275, 0.064187, 0.079309, 0.12417, 0.25512, 0.63587", \
                        "0.084578, 0.085955, 0.090559, 0.10526, 0.14957, 0.27996, 0.66052");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.053450, 0.051531, 0.046226, 0.031227, -0.012964, -0.14315, -0.52323", \
                        "0.052701, 0.050762, 0.045462, 0.030464, -0.013749, -0.14393, -0.52399", \
                        "0.051976, 0.050016, 0.044713, 0.029714, -0.014519, -0.14470, -0.52476", \
                        "0.051405, 0.049464, 0.044157, 0.029141, -0.015091, -0.14530, -0.52533", \
                        "0.051091, 0.049153, 0.043852, 0.028838, -0.015407, -0.14561, -0.52564", \
                        "0.053357, 0.051424, 0.046117, 0.031085, -0.013157, -0.14336, -0.52338", \
                        "0.058496, 0.056561, 0.051236, 0.036190, -0.0080682, -0.13824, -0.51825");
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
                    values ("0.048496, 0.053012, 0.064992, 0.097238, 0.18639, 0.44224, 1.1854", \
                        "0.054599, 0.059116, 0.071080, 0.10329, 0.19243, 0.44835, 1.1915", \
                        "0.069367, 0.073852, 0.085710, 0.11773, 0.20684, 0.46291, 1.2063", \
                        "0.10385, 0.10842, 0.12015, 0.15180, 0.24075, 0.49705, 1.2405", \
                        "0.17050, 0.17645, 0.18986, 0.22157, 0.30993, 0.56614, 1.3100", \
                        "0.30238, 0.31027, 0.32757, 0.36145, 0.44890, 0.70452, 1.4483", \
                        "0.58023, 0.58978, 0.61101, 0.64987, 0.73631, 0.99065, 1.7337");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.25643, 0.26122, 0.27226, 0.29446, 0.33673, 0.42602, 0.65591", \
                        "0.26076, 0.26555, 0.27656, 0.29878, 0.34105, 0.43033, 0.66023", \
                        "0.27504, 0.27983, 0.29081, 0.31302, 0.35525, 0.44454, 0.67440", \
                        "0.31293, 0.31771, 0.32869, 0.35086, 0.39308, 0.48235, 0.71227", \
                        "0.40477, 0.40954, 0.42052, 0.44267, 0.48491, 0.57417, 0.80409", \
                        "0.60698, 0.61179, 0.62278, 0.64494, 0.68714, 0.77636, 1.0063", \
                        "0.99408, 0.99889, 1.0099, 1.0321, 1.0744, 1.1638, 1.3936");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.016742, 0.021424, 0.035595, 0.077618, 0.20240, 0.56810, 1.6332", \
                        "0.016746, 0.021430, 0.035598, 0.077712, 0.20237, 0.56812, 1.6331", \
                        "0.016735, 0.021437, 0.035610, 0.077709, 0.20237, 0.56811, 1.6332", \
                        "0.018458, 0.022674, 0.036109, 0.077690, 0.20240, 0.56793, 1.6331", \
                        "0.025836, 0.029823, 0.041110, 0.079069, 0.20243, 0.56782, 1.6333", \
                        "0.036862, 0.041885, 0.052823, 0.084175, 0.20279, 0.56815, 1.6336", \
                        "0.050156, 0.055878, 0.067794, 0.093740, 0.20391, 0.56858, 1.6334");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024280, 0.027266, 0.034346, 0.049351, 0.083350, 0.17652, 0.46492", \
                        "0.024280, 0.027276, 0.034367, 0.049364, 0.083356, 0.17655, 0.46492", \
                        "0.024279, 0.027274, 0.034352, 0.049350, 0.083354, 0.17655, 0.46491", \
                        "0.024278, 0.027275, 0.034371, 0.049349, 0.083360, 0.17655, 0.46492", \
                        "0.024282, 0.027277, 0.034373, 0.049365, 0.083373, 0.17655, 0.46492", \
                        "0.024270, 0.027274, 0.034343, 0.049376, 0.083371, 0.17654, 0.46492", \
                        "0.024325, 0.027344, 0.034453, 0.049480, 0.083509, 0.17679, 0.46510");
                }
            }
        }
    }
}
