/* gatelabs standard cells at tt_125C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_125C_1v80_vddl1v00") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.036226;
        leakage_power () {
            value : 0.044805;
            when : "!A";
        }
        leakage_power () {
            value : 0.027647;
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
            capacitance : 0.0018316;
            rise_capacitance : 0.0018289;
            fall_capacitance : 0.0018343;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.035734;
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
                    values ("0.11816, 0.14294, 0.20743, 0.37875, 0.83634, 2.0586, 5.3227", \
                        "0.12273, 0.14762, 0.21236, 0.38372, 0.84120, 2.0634, 5.3275", \
                        "0.13263, 0.15786, 0.22309, 0.39481, 0.85230, 2.0744, 5.3384", \
                        "0.15086, 0.17620, 0.24192, 0.41420, 0.87189, 2.0940, 5.3579", \
                        "0.16929, 0.19547, 0.26286, 0.43568, 0.89388, 2.1161, 5.3800", \
                        "0.17599, 0.20207, 0.26913, 0.44458, 0.90449, 2.1269, 5.3908", \
                        "0.12954, 0.15616, 0.22330, 0.39807, 0.85994, 2.0846, 5.3485");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.29301, 0.31429, 0.36290, 0.47750, 0.77206, 1.5557, 3.6482", \
                        "0.29695, 0.31822, 0.36683, 0.48144, 0.77603, 1.5598, 3.6523", \
                        "0.31204, 0.33326, 0.38179, 0.49642, 0.79105, 1.5748, 3.6672", \
                        "0.35546, 0.37661, 0.42509, 0.53978, 0.83437, 1.6182, 3.7106", \
                        "0.46284, 0.48391, 0.53243, 0.64724, 0.94195, 1.7258, 3.8182", \
                        "0.71566, 0.73659, 0.78509, 0.90024, 1.1953, 1.9793, 4.0717", \
                        "1.3003, 1.3215, 1.3703, 1.4860, 1.7817, 2.5660, 4.6585");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077858, 0.11148, 0.20103, 0.44045, 1.0800, 2.7878, 7.3485", \
                        "0.078189, 0.11171, 0.20112, 0.44038, 1.0800, 2.7879, 7.3484", \
                        "0.078087, 0.11171, 0.20114, 0.44043, 1.0799, 2.7879, 7.3485", \
                        "0.078318, 0.11179, 0.20106, 0.44048, 1.0800, 2.7879, 7.3484", \
                        "0.081499, 0.11508, 0.20349, 0.44086, 1.0800, 2.7879, 7.3484", \
                        "0.082859, 0.11573, 0.20546, 0.44518, 1.0818, 2.7879, 7.3485", \
                        "0.089540, 0.12037, 0.20722, 0.44617, 1.0862, 2.7903, 7.3485");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069043, 0.088878, 0.14130, 0.28401, 0.67667, 1.7344, 4.5605", \
                        "0.068751, 0.088897, 0.14137, 0.28414, 0.67659, 1.7344, 4.5605", \
                        "0.068804, 0.088884, 0.14132, 0.28400, 0.67662, 1.7344, 4.5605", \
                        "0.068843, 0.088895, 0.14140, 0.28415, 0.67659, 1.7345, 4.5604", \
                        "0.069007, 0.089038, 0.14147, 0.28414, 0.67670, 1.7345, 4.5605", \
                        "0.069375, 0.089399, 0.14167, 0.28418, 0.67668, 1.7344, 4.5606", \
                        "0.071554, 0.091008, 0.14280, 0.28442, 0.67683, 1.7346, 4.5605");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0017155, 0.0021398, 0.0032527, 0.0062233, 0.014171, 0.034952, 0.084541", \
                        "0.0016997, 0.0021279, 0.0032475, 0.0062192, 0.014161, 0.034948, 0.084551", \
                        "0.0016617, 0.0020975, 0.0032269, 0.0062049, 0.014147, 0.034939, 0.084575", \
                        "0.0016108, 0.0020394, 0.0031824, 0.0061669, 0.014116, 0.034925, 0.084652", \
                        "0.0015178, 0.0019592, 0.0030964, 0.0060986, 0.014058, 0.034913, 0.084910", \
                        "0.0014219, 0.0018561, 0.0029987, 0.0060060, 0.013977, 0.034946, 0.085615", \
                        "0.0013365, 0.0017690, 0.0029076, 0.0059173, 0.013897, 0.035024, 0.087162");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0045366, 0.0041596, 0.0030954, 0.00014506, -0.0078034, -0.029037, -0.085737", \
                        "0.0044312, 0.0040537, 0.0029895, 0.000051218, -0.0079120, -0.029140, -0.085840", \
                        "0.0043254, 0.0039246, 0.0028618, -0.000076987, -0.0080110, -0.029258, -0.085958", \
                        "0.0042227, 0.0038377, 0.0027793, -0.00017144, -0.0081162, -0.029351, -0.086039", \
                        "0.0041564, 0.0037676, 0.0027025, -0.00024449, -0.0081766, -0.029421, -0.086114", \
                        "0.0040868, 0.0036958, 0.0026287, -0.00030981, -0.0082331, -0.029461, -0.086167", \
                        "0.0040111, 0.0036197, 0.0025480, -0.00037806, -0.0082885, -0.029504, -0.086195");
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
                    values ("0.11816, 0.14294, 0.20743, 0.37875, 0.83634, 2.0586, 5.3227", \
                        "0.12273, 0.14762, 0.21236, 0.38372, 0.84120, 2.0634, 5.3275", \
                        "0.13263, 0.15786, 0.22309, 0.39481, 0.85230, 2.0744, 5.3384", \
                        "0.15086, 0.17620, 0.24192, 0.41420, 0.87189, 2.0940, 5.3579", \
                        "0.16929, 0.19547, 0.26286, 0.43568, 0.89388, 2.1161, 5.3800", \
                        "0.17599, 0.20207, 0.26913, 0.44458, 0.90449, 2.1269, 5.3908", \
                        "0.12954, 0.15616, 0.22330, 0.39807, 0.85994, 2.0846, 5.3485");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.29301, 0.31429, 0.36290, 0.47750, 0.77206, 1.5557, 3.6482", \
                        "0.29695, 0.31822, 0.36683, 0.48144, 0.77603, 1.5598, 3.6523", \
                        "0.31204, 0.33326, 0.38179, 0.49642, 0.79105, 1.5748, 3.6672", \
                        "0.35546, 0.37661, 0.42509, 0.53978, 0.83437, 1.6182, 3.7106", \
                        "0.46284, 0.48391, 0.53243, 0.64724, 0.94195, 1.7258, 3.8182", \
                        "0.71566, 0.73659, 0.78509, 0.90024, 1.1953, 1.9793, 4.0717", \
                        "1.3003, 1.3215, 1.3703, 1.4860, 1.7817, 2.5660, 4.6585");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077858, 0.11148, 0.20103, 0.44045, 1.0800, 2.7878, 7.3485", \
                        "0.078189, 0.11171, 0.20112, 0.44038, 1.0800, 2.7879, 7.3484", \
                        "0.078087, 0.11171, 0.20114, 0.44043, 1.0799, 2.7879, 7.3485", \
                        "0.078318, 0.11179, 0.20106, 0.44048, 1.0800, 2.7879, 7.3484", \
                        "0.081499, 0.11508, 0.20349, 0.44086, 1.0800, 2.7879, 7.3484", \
                        "0.082859, 0.11573, 0.20546, 0.44518, 1.0818, 2.7879, 7.3485", \
                        "0.089540, 0.12037, 0.20722, 0.44617, 1.0862, 2.7903, 7.3485");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069043, 0.088878, 0.14130, 0.28401, 0.67667, 1.7344, 4.5605", \
                        "0.068751, 0.088897, 0.14137, 0.28414, 0.67659, 1.7344, 4.5605", \
                        "0.068804, 0.088884, 0.14132, 0.28400, 0.67662, 1.7344, 4.5605", \
                        "0.068843, 0.088895, 0.14140, 0.28415, 0.67659, 1.7345, 4.5604", \
                        "0.069007, 0.089038, 0.14147, 0.28414, 0.67670, 1.7345, 4.5605", \
                        "0.069375, 0.089399, 0.14167, 0.28418, 0.67668, 1.7344, 4.5606", \
                        "0.071554, 0.091008, 0.14280, 0.28442, 0.67683, 1.7346, 4.5605");
                }
            }
        }
    }
}
