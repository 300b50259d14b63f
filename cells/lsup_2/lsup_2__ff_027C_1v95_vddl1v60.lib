/* gatelabs standard cells at ff_027C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_027C_1v95_vddl1v60") {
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
    operating_conditions ("ff_027C_1v95_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v60";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.6000);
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
        cell_leakage_power : 0.046645;
        leakage_power () {
            value : 0.054455;
            when : "!A";
        }
        leakage_power () {
            value : 0.038835;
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
            capacitance : 0.0048438;
            rise_capacitance : 0.0048437;
            fall_capacitance : 0.0048439;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.25830;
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
                    values ("0.047526, 0.052430, 0.065435, 0.099224, 0.19150, 0.45690, 1.2285", \
                        "0.052806, 0.057691, 0.070657, 0.10443, 0.19674, 0.46223, 1.2338", \
                        "0.065474, 0.070276, 0.083063, 0.11668, 0.20912, 0.47476, 1.2464", \
                        "0.091049, 0.095986, 0.10879, 0.14211, 0.23443, 0.50023, 1.2721", \
                        "0.13391, 0.13975, 0.15351, 0.18697, 0.27898, 0.54468, 1.3168", \
                        "0.20848, 0.21551, 0.23192, 0.26659, 0.35747, 0.62285, 1.3947", \
                        "0.34571, 0.35353, 0.37250, 0.41044, 0.50004, 0.76352, 1.5349");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.21647, 0.22130, 0.23285, 0.25757, 0.30722, 0.41624, 0.70473", \
                        "0.21899, 0.22381, 0.23534, 0.26004, 0.30970, 0.41873, 0.70730", \
                        "0.22944, 0.23424, 0.24574, 0.27042, 0.32005, 0.42908, 0.71763", \
                        "0.25896, 0.26377, 0.27528, 0.29993, 0.34955, 0.45857, 0.74708", \
                        "0.31727, 0.32206, 0.33356, 0.35820, 0.40780, 0.51680, 0.80535", \
                        "0.40980, 0.41465, 0.42618, 0.45094, 0.50078, 0.61017, 0.89883", \
                        "0.55894, 0.56377, 0.57528, 0.59999, 0.64973, 0.75904, 1.0482");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.019938, 0.025253, 0.040650, 0.085001, 0.21667, 0.60325, 1.7302", \
                        "0.019917, 0.025267, 0.040648, 0.084931, 0.21670, 0.60348, 1.7302", \
                        "0.020009, 0.025331, 0.040672, 0.085025, 0.21677, 0.60350, 1.7304", \
                        "0.022470, 0.027401, 0.041821, 0.085162, 0.21650, 0.60344, 1.7303", \
                        "0.028854, 0.033461, 0.046373, 0.086850, 0.21697, 0.60360, 1.7302", \
                        "0.037958, 0.043300, 0.055612, 0.091389, 0.21765, 0.60376, 1.7303", \
                        "0.048471, 0.054264, 0.067641, 0.099702, 0.21843, 0.60384, 1.7307");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029181, 0.032287, 0.040168, 0.058769, 0.10412, 0.23272, 0.62726", \
                        "0.029173, 0.032287, 0.040163, 0.058742, 0.10415, 0.23273, 0.62744", \
                        "0.029162, 0.032263, 0.040181, 0.058739, 0.10415, 0.23273, 0.62744", \
                        "0.029146, 0.032253, 0.040144, 0.058729, 0.10414, 0.23271, 0.62738", \
                        "0.029103, 0.032221, 0.040111, 0.058701, 0.10413, 0.23269, 0.62740", \
                        "0.029343, 0.032469, 0.040388, 0.059056, 0.10457, 0.23311, 0.62732", \
                        "0.029302, 0.032441, 0.040323, 0.058988, 0.10444, 0.23322, 0.62847");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032695, 0.034623, 0.040237, 0.056192, 0.10146, 0.23222, 0.61245", \
                        "0.032714, 0.034641, 0.040232, 0.056171, 0.10146, 0.23225, 0.61248", \
                        "0.033198, 0.035074, 0.040568, 0.056441, 0.10180, 0.23267, 0.61294", \
                        "0.035397, 0.037185, 0.042519, 0.058210, 0.10357, 0.23456, 0.61492", \
                        "0.040746, 0.042419, 0.047527, 0.062889, 0.10803, 0.23905, 0.61951", \
                        "0.052386, 0.053894, 0.058687, 0.073562, 0.11813, 0.24886, 0.62937", \
                        "0.075913, 0.077223, 0.081681, 0.096006, 0.13974, 0.26965, 0.64984");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.053542, 0.051438, 0.045780, 0.030355, -0.014172, -0.14455, -0.52465", \
                        "0.052655, 0.050544, 0.044886, 0.029457, -0.015073, -0.14545, -0.52554", \
                        "0.051767, 0.049654, 0.043988, 0.028544, -0.016000, -0.14637, -0.52646", \
                        "0.051309, 0.049197, 0.043529, 0.028082, -0.016474, -0.14685, -0.52693", \
                        "0.052195, 0.050085, 0.044420, 0.028969, -0.015586, -0.14594, -0.52603", \
                        "0.054316, 0.052214, 0.046538, 0.031060, -0.013509, -0.14388, -0.52394", \
                        "0.058587, 0.056480, 0.050798, 0.035309, -0.0092722, -0.13962, -0.51969");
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
                    values ("0.047526, 0.052430, 0.065435, 0.099224, 0.19150, 0.45690, 1.2285", \
                        "0.052806, 0.057691, 0.070657, 0.10443, 0.19674, 0.46223, 1.2338", \
                        "0.065474, 0.070276, 0.083063, 0.11668, 0.20912, 0.47476, 1.2464", \
                        "0.091049, 0.095986, 0.10879, 0.14211, 0.23443, 0.50023, 1.2721", \
                        "0.13391, 0.13975, 0.15351, 0.18697, 0.27898, 0.54468, 1.3168", \
                        "0.20848, 0.21551, 0.23192, 0.26659, 0.35747, 0.62285, 1.3947", \
                        "0.34571, 0.35353, 0.37250, 0.41044, 0.50004, 0.76352, 1.5349");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.21647, 0.22130, 0.23285, 0.25757, 0.30722, 0.41624, 0.70473", \
                        "0.21899, 0.22381, 0.23534, 0.26004, 0.30970, 0.41873, 0.70730", \
                        "0.22944, 0.23424, 0.24574, 0.27042, 0.32005, 0.42908, 0.71763", \
                        "0.25896, 0.26377, 0.27528, 0.29993, 0.34955, 0.45857, 0.74708", \
                        "0.31727, 0.32206, 0.33356, 0.35820, 0.40780, 0.51680, 0.80535", \
                        "0.40980, 0.41465, 0.42618, 0.45094, 0.50078, 0.61017, 0.89883", \
                        "0.55894, 0.56377, 0.57528, 0.59999, 0.64973, 0.75904, 1.0482");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.019938, 0.025253, 0.040650, 0.085001, 0.21667, 0.60325, 1.7302", \
                        "0.019917, 0.025267, 0.040648, 0.084931, 0.21670, 0.60348, 1.7302", \
                        "0.020009, 0.025331, 0.040672, 0.085025, 0.21677, 0.60350, 1.7304", \
                        "0.022470, 0.027401, 0.041821, 0.085162, 0.21650, 0.60344, 1.7303", \
                        "0.028854, 0.033461, 0.046373, 0.086850, 0.21697, 0.60360, 1.7302", \
                        "0.037958, 0.043300, 0.055612, 0.091389, 0.21765, 0.60376, 1.7303", \
                        "0.048471, 0.054264, 0.067641, 0.099702, 0.21843, 0.60384, 1.7307");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029181, 0.032287, 0.040168, 0.058769, 0.10412, 0.23272, 0.62726", \
                        "0.029173, 0.032287, 0.040163, 0.058742, 0.10415, 0.23273, 0.62744", \
                        "0.029162, 0.032263, 0.040181, 0.058739, 0.10415, 0.23273, 0.62744", \
                        "0.029146, 0.032253, 0.040144, 0.058729, 0.10414, 0.23271, 0.62738", \
                        "0.029103, 0.032221, 0.040111, 0.058701, 0.10413, 0.23269, 0.62740", \
                        "0.029343, 0.032469, 0.040388, 0.059056, 0.10457, 0.23311, 0.62732", \
                        "0.029302, 0.032441, 0.040323, 0.058988, 0.10444, 0.23322, 0.62847");
                }
            }
        }
    }
}
