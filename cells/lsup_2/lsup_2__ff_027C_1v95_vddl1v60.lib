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
            capacitance : 0.0048009;
            rise_capacitance : 0.0048017;
            fall_capacitance : 0.0048001;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29280;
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
                    values ("0.040955, 0.045241, 0.056815, 0.087963, 0.17336, 0.41859, 1.1309", \
                        "0.046266, 0.050533, 0.062057, 0.093137, 0.17859, 0.42388, 1.1361", \
                        "0.058996, 0.063188, 0.074512, 0.10534, 0.19084, 0.43633, 1.1487", \
                        "0.083828, 0.088380, 0.099883, 0.13034, 0.21562, 0.46117, 1.1739", \
                        "0.12452, 0.13036, 0.14365, 0.17448, 0.25919, 0.50468, 1.2175", \
                        "0.19696, 0.20416, 0.22081, 0.25408, 0.33763, 0.58221, 1.2950", \
                        "0.33705, 0.34504, 0.36421, 0.40163, 0.48417, 0.72675, 1.4385");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.20694, 0.21172, 0.22283, 0.24607, 0.29157, 0.38862, 0.64148", \
                        "0.20945, 0.21422, 0.22531, 0.24852, 0.29402, 0.39109, 0.64400", \
                        "0.22028, 0.22503, 0.23610, 0.25928, 0.30476, 0.40183, 0.65464", \
                        "0.25030, 0.25506, 0.26614, 0.28931, 0.33476, 0.43184, 0.68464", \
                        "0.31085, 0.31558, 0.32665, 0.34982, 0.39528, 0.49234, 0.74528", \
                        "0.40756, 0.41233, 0.42344, 0.44668, 0.49230, 0.58970, 0.84273", \
                        "0.56306, 0.56781, 0.57889, 0.60210, 0.64765, 0.74490, 0.99826");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.015426, 0.020084, 0.034037, 0.074495, 0.19353, 0.54240, 1.5593", \
                        "0.015393, 0.020115, 0.034022, 0.074554, 0.19357, 0.54258, 1.5593", \
                        "0.015598, 0.020248, 0.034071, 0.074551, 0.19337, 0.54261, 1.5593", \
                        "0.018829, 0.022915, 0.035510, 0.074788, 0.19360, 0.54259, 1.5591", \
                        "0.025624, 0.029986, 0.041118, 0.076857, 0.19366, 0.54259, 1.5593", \
                        "0.035212, 0.040553, 0.052357, 0.082872, 0.19447, 0.54263, 1.5593", \
                        "0.045807, 0.051451, 0.064623, 0.092264, 0.19605, 0.54274, 1.5598");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025505, 0.028564, 0.035934, 0.052493, 0.090258, 0.19424, 0.51727", \
                        "0.025507, 0.028550, 0.035915, 0.052458, 0.090248, 0.19423, 0.51733", \
                        "0.025502, 0.028570, 0.035932, 0.052462, 0.090274, 0.19425, 0.51727", \
                        "0.025509, 0.028570, 0.035933, 0.052503, 0.090283, 0.19426, 0.51727", \
                        "0.025531, 0.028558, 0.035929, 0.052485, 0.090256, 0.19424, 0.51732", \
                        "0.025668, 0.028745, 0.036137, 0.052771, 0.090671, 0.19466, 0.51743", \
                        "0.025626, 0.028692, 0.036065, 0.052671, 0.090500, 0.19463, 0.51818");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036079, 0.038032, 0.043671, 0.059733, 0.10520, 0.23608, 0.61635", \
                        "0.036157, 0.038050, 0.043684, 0.059714, 0.10519, 0.23609, 0.61639", \
                        "0.036627, 0.038500, 0.043995, 0.059897, 0.10542, 0.23644, 0.61680", \
                        "0.038976, 0.040770, 0.046094, 0.061769, 0.10720, 0.23834, 0.61881", \
                        "0.044760, 0.046420, 0.051500, 0.066837, 0.11195, 0.24306, 0.62368", \
                        "0.057483, 0.058947, 0.063678, 0.078499, 0.12300, 0.25366, 0.63431", \
                        "0.083706, 0.084950, 0.089309, 0.10357, 0.14719, 0.27691, 0.65702");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057725, 0.055579, 0.049844, 0.034409, -0.010032, -0.14036, -0.52046", \
                        "0.056705, 0.054537, 0.048808, 0.033350, -0.011104, -0.14141, -0.52140", \
                        "0.055771, 0.053610, 0.047869, 0.032410, -0.012049, -0.14237, -0.52243", \
                        "0.055306, 0.053149, 0.047399, 0.031937, -0.012549, -0.14286, -0.52291", \
                        "0.056383, 0.054233, 0.048482, 0.032999, -0.011489, -0.14178, -0.52183", \
                        "0.058931, 0.056769, 0.051021, 0.035508, -0.0090093, -0.13930, -0.51932", \
                        "0.063870, 0.061753, 0.055955, 0.040467, -0.0040548, -0.13434, -0.51436");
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
                    values ("0.040955, 0.045241, 0.056815, 0.087963, 0.17336, 0.41859, 1.1309", \
                        "0.046266, 0.050533, 0.062057, 0.093137, 0.17859, 0.42388, 1.1361", \
                        "0.058996, 0.063188, 0.074512, 0.10534, 0.19084, 0.43633, 1.1487", \
                        "0.083828, 0.088380, 0.099883, 0.13034, 0.21562, 0.46117, 1.1739", \
                        "0.12452, 0.13036, 0.14365, 0.17448, 0.25919, 0.50468, 1.2175", \
                        "0.19696, 0.20416, 0.22081, 0.25408, 0.33763, 0.58221, 1.2950", \
                        "0.33705, 0.34504, 0.36421, 0.40163, 0.48417, 0.72675, 1.4385");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.20694, 0.21172, 0.22283, 0.24607, 0.29157, 0.38862, 0.64148", \
                        "0.20945, 0.21422, 0.22531, 0.24852, 0.29402, 0.39109, 0.64400", \
                        "0.22028, 0.22503, 0.23610, 0.25928, 0.30476, 0.40183, 0.65464", \
                        "0.25030, 0.25506, 0.26614, 0.28931, 0.33476, 0.43184, 0.68464", \
                        "0.31085, 0.31558, 0.32665, 0.34982, 0.39528, 0.49234, 0.74528", \
                        "0.40756, 0.41233, 0.42344, 0.44668, 0.49230, 0.58970, 0.84273", \
                        "0.56306, 0.56781, 0.57889, 0.60210, 0.64765, 0.74490, 0.99826");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.015426, 0.020084, 0.034037, 0.074495, 0.19353, 0.54240, 1.5593", \
                        "0.015393, 0.020115, 0.034022, 0.074554, 0.19357, 0.54258, 1.5593", \
                        "0.015598, 0.020248, 0.034071, 0.074551, 0.19337, 0.54261, 1.5593", \
                        "0.018829, 0.022915, 0.035510, 0.074788, 0.19360, 0.54259, 1.5591", \
                        "0.025624, 0.029986, 0.041118, 0.076857, 0.19366, 0.54259, 1.5593", \
                        "0.035212, 0.040553, 0.052357, 0.082872, 0.19447, 0.54263, 1.5593", \
                        "0.045807, 0.051451, 0.064623, 0.092264, 0.19605, 0.54274, 1.5598");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025505, 0.028564, 0.035934, 0.052493, 0.090258, 0.19424, 0.51727", \
                        "0.025507, 0.028550, 0.035915, 0.052458, 0.090248, 0.19423, 0.51733", \
                        "0.025502, 0.028570, 0.035932, 0.052462, 0.090274, 0.19425, 0.51727", \
                        "0.025509, 0.028570, 0.035933, 0.052503, 0.090283, 0.19426, 0.51727", \
                        "0.025531, 0.028558, 0.035929, 0.052485, 0.090256, 0.19424, 0.51732", \
                        "0.025668, 0.028745, 0.036137, 0.052771, 0.090671, 0.19466, 0.51743", \
                        "0.025626, 0.028692, 0.036065, 0.052671, 0.090500, 0.19463, 0.51818");
                }
            }
        }
    }
}
