/* gatelabs standard cells at ff_n40C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_n40C_1v95_vddl1v00") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v00";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 0.0023341;
        leakage_power () {
            value : 0.0020007;
            when : "!A";
        }
        leakage_power () {
            value : 0.0026675;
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
            capacitance : 0.0018529;
            rise_capacitance : 0.0018530;
            fall_capacitance : 0.0018527;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.0063251;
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
                    values ("0.31050, 0.40735, 0.66287, 1.3433, 3.1619, 8.0195, 20.993", \
                        "0.31214, 0.40996, 0.66678, 1.3479, 3.1665, 8.0241, 20.997", \
                        "0.31870, 0.41705, 0.67519, 1.3576, 3.1763, 8.0338, 21.007", \
                        "0.32859, 0.42697, 0.68595, 1.3700, 3.1893, 8.0469, 21.019", \
                        "0.33639, 0.43448, 0.69344, 1.3785, 3.1996, 8.0572, 21.029", \
                        "0.32427, 0.42368, 0.68428, 1.3695, 3.1919, 8.0508, 21.023", \
                        "0.25343, 0.35189, 0.61205, 1.3014, 3.1236, 7.9843, 20.957");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.78786, 0.81841, 0.88038, 0.99960, 1.2461, 1.8526, 3.4680", \
                        "0.78610, 0.81642, 0.87831, 0.99750, 1.2440, 1.8506, 3.4660", \
                        "0.79896, 0.82896, 0.89086, 1.0100, 1.2565, 1.8631, 3.4785", \
                        "0.84507, 0.87508, 0.93689, 1.0560, 1.3024, 1.9090, 3.5244", \
                        "0.96316, 0.99325, 1.0549, 1.1740, 1.4204, 2.0267, 3.6424", \
                        "1.2435, 1.2736, 1.3354, 1.4545, 1.7008, 2.3071, 3.9224", \
                        "1.8953, 1.9256, 1.9876, 2.1070, 2.3534, 2.9596, 4.5747");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.36979, 0.52646, 0.94493, 2.0627, 5.0473, 13.018, 34.303", \
                        "0.36986, 0.52648, 0.94496, 2.0627, 5.0474, 13.018, 34.303", \
                        "0.36981, 0.52642, 0.94496, 2.0627, 5.0473, 13.018, 34.303", \
                        "0.36986, 0.52646, 0.94496, 2.0627, 5.0476, 13.018, 34.303", \
                        "0.37218, 0.52756, 0.94493, 2.0627, 5.0474, 13.018, 34.303", \
                        "0.37706, 0.53255, 0.94893, 2.0630, 5.0475, 13.018, 34.303", \
                        "0.37586, 0.53302, 0.95319, 2.0684, 5.0482, 13.018, 34.303");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15304, 0.17291, 0.21678, 0.31855, 0.59923, 1.4245, 3.6988", \
                        "0.15327, 0.17309, 0.21701, 0.31854, 0.59932, 1.4245, 3.6989", \
                        "0.15325, 0.17311, 0.21708, 0.31866, 0.59932, 1.4245, 3.6987", \
                        "0.15338, 0.17324, 0.21707, 0.31856, 0.59937, 1.4245, 3.6988", \
                        "0.15334, 0.17322, 0.21705, 0.31860, 0.59928, 1.4245, 3.6989", \
                        "0.15360, 0.17353, 0.21721, 0.31857, 0.59929, 1.4245, 3.6989", \
                        "0.15455, 0.17392, 0.21755, 0.31862, 0.59938, 1.4246, 3.6988");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0010202, 0.0014379, 0.0025458, 0.0049599, 0.013456, 0.034353, 0.079604", \
                        "0.0010006, 0.0014250, 0.0025415, 0.0049659, 0.013455, 0.034362, 0.079692", \
                        "0.00098100, 0.0014089, 0.0025343, 0.0049813, 0.013457, 0.034382, 0.079898", \
                        "0.00096167, 0.0013904, 0.0025213, 0.0050212, 0.013458, 0.034425, 0.080376", \
                        "0.00094127, 0.0013682, 0.0025023, 0.0051127, 0.013455, 0.034503, 0.081450", \
                        "0.00091584, 0.0013433, 0.0024751, 0.0052770, 0.013442, 0.034601, 0.083668", \
                        "0.00088493, 0.0013116, 0.0024418, 0.0054074, 0.013413, 0.034648, 0.087334");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0042389, 0.0038356, 0.0027310, -0.00024960, -0.0082102, -0.029449, -0.086150", \
                        "0.0041635, 0.0037575, 0.0026507, -0.00032980, -0.0082877, -0.029526, -0.086224", \
                        "0.0040989, 0.0036912, 0.0025829, -0.00039731, -0.0083548, -0.029592, -0.086291", \
                        "0.0040544, 0.0036462, 0.0025378, -0.00044204, -0.0083994, -0.029637, -0.086336", \
                        "0.0040236, 0.0036153, 0.0025079, -0.00047165, -0.0084295, -0.029666, -0.086366", \
                        "0.0039990, 0.0035911, 0.0024867, -0.00048931, -0.0084471, -0.029687, -0.086388", \
                        "0.0039729, 0.0035653, 0.0024623, -0.00050725, -0.0084620, -0.029701, -0.086404");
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
                    values ("0.31050, 0.40735, 0.66287, 1.3433, 3.1619, 8.0195, 20.993", \
                        "0.31214, 0.40996, 0.66678, 1.3479, 3.1665, 8.0241, 20.997", \
                        "0.31870, 0.41705, 0.67519, 1.3576, 3.1763, 8.0338, 21.007", \
                        "0.32859, 0.42697, 0.68595, 1.3700, 3.1893, 8.0469, 21.019", \
                        "0.33639, 0.43448, 0.69344, 1.3785, 3.1996, 8.0572, 21.029", \
                        "0.32427, 0.42368, 0.68428, 1.3695, 3.1919, 8.0508, 21.023", \
                        "0.25343, 0.35189, 0.61205, 1.3014, 3.1236, 7.9843, 20.957");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.78786, 0.81841, 0.88038, 0.99960, 1.2461, 1.8526, 3.4680", \
                        "0.78610, 0.81642, 0.87831, 0.99750, 1.2440, 1.8506, 3.4660", \
                        "0.79896, 0.82896, 0.89086, 1.0100, 1.2565, 1.8631, 3.4785", \
                        "0.84507, 0.87508, 0.93689, 1.0560, 1.3024, 1.9090, 3.5244", \
                        "0.96316, 0.99325, 1.0549, 1.1740, 1.4204, 2.0267, 3.6424", \
                        "1.2435, 1.2736, 1.3354, 1.4545, 1.7008, 2.3071, 3.9224", \
                        "1.8953, 1.9256, 1.9876, 2.1070, 2.3534, 2.9596, 4.5747");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.36979, 0.52646, 0.94493, 2.0627, 5.0473, 13.018, 34.303", \
                        "0.36986, 0.52648, 0.94496, 2.0627, 5.0474, 13.018, 34.303", \
                        "0.36981, 0.52642, 0.94496, 2.0627, 5.0473, 13.018, 34.303", \
                        "0.36986, 0.52646, 0.94496, 2.0627, 5.0476, 13.018, 34.303", \
                        "0.37218, 0.52756, 0.94493, 2.0627, 5.0474, 13.018, 34.303", \
                        "0.37706, 0.53255, 0.94893, 2.0630, 5.0475, 13.018, 34.303", \
                        "0.37586, 0.53302, 0.95319, 2.0684, 5.0482, 13.018, 34.303");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15304, 0.17291, 0.21678, 0.31855, 0.59923, 1.4245, 3.6988", \
                        "0.15327, 0.17309, 0.21701, 0.31854, 0.59932, 1.4245, 3.6989", \
                        "0.15325, 0.17311, 0.21708, 0.31866, 0.59932, 1.4245, 3.6987", \
                        "0.15338, 0.17324, 0.21707, 0.31856, 0.59937, 1.4245, 3.6988", \
                        "0.15334, 0.17322, 0.21705, 0.31860, 0.59928, 1.4245, 3.6989", \
                        "0.15360, 0.17353, 0.21721, 0.31857, 0.59929, 1.4245, 3.6989", \
                        "0.15455, 0.17392, 0.21755, 0.31862, 0.59938, 1.4246, 3.6988");
                }
            }
        }
    }
}
