/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_125C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.043510;
        leakage_power () {
            value : 0.043510;
            when : "!A";
        }
        leakage_power () {
            value : 0.043510;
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
            capacitance : 0.0021431;
            rise_capacitance : 0.0021405;
            fall_capacitance : 0.0021457;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10693;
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
                    values ("0.092720, 0.10251, 0.12609, 0.18519, 0.34044, 0.75402, 1.8581", \
                        "0.097522, 0.10730, 0.13090, 0.19000, 0.34523, 0.75879, 1.8630", \
                        "0.10929, 0.11904, 0.14261, 0.20175, 0.35706, 0.77063, 1.8747", \
                        "0.13789, 0.14759, 0.17114, 0.23038, 0.38590, 0.79965, 1.9038", \
                        "0.19261, 0.20296, 0.22728, 0.28702, 0.44266, 0.85657, 1.9608", \
                        "0.27426, 0.28632, 0.31266, 0.37351, 0.53017, 0.94421, 2.0484", \
                        "0.38651, 0.40273, 0.43487, 0.49958, 0.65635, 1.0712, 2.1757");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097954, 0.10770, 0.13030, 0.18447, 0.32443, 0.69670, 1.6905", \
                        "0.10360, 0.11334, 0.13597, 0.19012, 0.33011, 0.70240, 1.6962", \
                        "0.11717, 0.12686, 0.14951, 0.20375, 0.34376, 0.71607, 1.7098", \
                        "0.14955, 0.15920, 0.18182, 0.23623, 0.37648, 0.74892, 1.7427", \
                        "0.21661, 0.22684, 0.25036, 0.30530, 0.44585, 0.81848, 1.8124", \
                        "0.32347, 0.33523, 0.36101, 0.41855, 0.56100, 0.93374, 1.9277", \
                        "0.48184, 0.49731, 0.52869, 0.59122, 0.73498, 1.1095, 2.1039");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031985, 0.042701, 0.072132, 0.15334, 0.37263, 0.95899, 2.5249", \
                        "0.031989, 0.042642, 0.072126, 0.15325, 0.37248, 0.95874, 2.5247", \
                        "0.031984, 0.042727, 0.072156, 0.15324, 0.37239, 0.95885, 2.5248", \
                        "0.032226, 0.042842, 0.072168, 0.15323, 0.37263, 0.95880, 2.5249", \
                        "0.035993, 0.046161, 0.074571, 0.15408, 0.37271, 0.95899, 2.5249", \
                        "0.045003, 0.054419, 0.080355, 0.15705, 0.37424, 0.95920, 2.5248", \
                        "0.064042, 0.073209, 0.096008, 0.16474, 0.37646, 0.96132, 2.5255");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029141, 0.038462, 0.063219, 0.13093, 0.31642, 0.81492, 2.1461", \
                        "0.029141, 0.038485, 0.063234, 0.13086, 0.31644, 0.81489, 2.1461", \
                        "0.029153, 0.038533, 0.063218, 0.13087, 0.31641, 0.81498, 2.1461", \
                        "0.029377, 0.038651, 0.063373, 0.13091, 0.31635, 0.81485, 2.1462", \
                        "0.032683, 0.041855, 0.065691, 0.13175, 0.31647, 0.81496, 2.1461", \
                        "0.041374, 0.050150, 0.072984, 0.13711, 0.31895, 0.81515, 2.1459", \
                        "0.059193, 0.068271, 0.089588, 0.14769, 0.32315, 0.81840, 2.1471");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0055625, 0.0067129, 0.0096854, 0.017395, 0.037785, 0.092153, 0.23729", \
                        "0.0054271, 0.0065799, 0.0095551, 0.017248, 0.037657, 0.092023, 0.23725", \
                        "0.0052270, 0.0063672, 0.0093360, 0.017058, 0.037444, 0.091810, 0.23697", \
                        "0.0049588, 0.0060947, 0.0090470, 0.016793, 0.037217, 0.091604, 0.23675", \
                        "0.0047607, 0.0058791, 0.0088315, 0.016581, 0.037032, 0.091460, 0.23662", \
                        "0.0047853, 0.0058881, 0.0088142, 0.016548, 0.037012, 0.091471, 0.23666", \
                        "0.0052093, 0.0062949, 0.0091932, 0.016907, 0.037379, 0.091842, 0.23706");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0099095, 0.0089536, 0.0062499, -0.0012465, -0.021559, -0.075897, -0.22102", \
                        "0.0097980, 0.0088474, 0.0061492, -0.0013592, -0.021674, -0.075995, -0.22119", \
                        "0.0096470, 0.0086582, 0.0059838, -0.0014981, -0.021808, -0.076113, -0.22128", \
                        "0.0094364, 0.0084548, 0.0057520, -0.0017046, -0.021967, -0.076274, -0.22142", \
                        "0.0092535, 0.0082556, 0.0055424, -0.0018952, -0.022106, -0.076368, -0.22149", \
                        "0.0092518, 0.0082356, 0.0054972, -0.0019519, -0.022123, -0.076351, -0.22143", \
                        "0.0096291, 0.0085942, 0.0058143, -0.0016652, -0.021827, -0.076020, -0.22107");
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
                    values ("0.092720, 0.10251, 0.12609, 0.18519, 0.34044, 0.75402, 1.8581", \
                        "0.097522, 0.10730, 0.13090, 0.19000, 0.34523, 0.75879, 1.8630", \
                        "0.10929, 0.11904, 0.14261, 0.20175, 0.35706, 0.77063, 1.8747", \
                        "0.13789, 0.14759, 0.17114, 0.23038, 0.38590, 0.79965, 1.9038", \
                        "0.19261, 0.20296, 0.22728, 0.28702, 0.44266, 0.85657, 1.9608", \
                        "0.27426, 0.28632, 0.31266, 0.37351, 0.53017, 0.94421, 2.0484", \
                        "0.38651, 0.40273, 0.43487, 0.49958, 0.65635, 1.0712, 2.1757");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097954, 0.10770, 0.13030, 0.18447, 0.32443, 0.69670, 1.6905", \
                        "0.10360, 0.11334, 0.13597, 0.19012, 0.33011, 0.70240, 1.6962", \
                        "0.11717, 0.12686, 0.14951, 0.20375, 0.34376, 0.71607, 1.7098", \
                        "0.14955, 0.15920, 0.18182, 0.23623, 0.37648, 0.74892, 1.7427", \
                        "0.21661, 0.22684, 0.25036, 0.30530, 0.44585, 0.81848, 1.8124", \
                        "0.32347, 0.33523, 0.36101, 0.41855, 0.56100, 0.93374, 1.9277", \
                        "0.48184, 0.49731, 0.52869, 0.59122, 0.73498, 1.1095, 2.1039");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031985, 0.042701, 0.072132, 0.15334, 0.37263, 0.95899, 2.5249", \
                        "0.031989, 0.042642, 0.072126, 0.15325, 0.37248, 0.95874, 2.5247", \
                        "0.031984, 0.042727, 0.072156, 0.15324, 0.37239, 0.95885, 2.5248", \
                        "0.032226, 0.042842, 0.072168, 0.15323, 0.37263, 0.95880, 2.5249", \
                        "0.035993, 0.046161, 0.074571, 0.15408, 0.37271, 0.95899, 2.5249", \
                        "0.045003, 0.054419, 0.080355, 0.15705, 0.37424, 0.95920, 2.5248", \
                        "0.064042, 0.073209, 0.096008, 0.16474, 0.37646, 0.96132, 2.5255");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029141, 0.038462, 0.063219, 0.13093, 0.31642, 0.81492, 2.1461", \
                        "0.029141, 0.038485, 0.063234, 0.13086, 0.31644, 0.81489, 2.1461", \
                        "0.029153, 0.038533, 0.063218, 0.13087, 0.31641, 0.81498, 2.1461", \
                        "0.029377, 0.038651, 0.063373, 0.13091, 0.31635, 0.81485, 2.1462", \
                        "0.032683, 0.041855, 0.065691, 0.13175, 0.31647, 0.81496, 2.1461", \
                        "0.041374, 0.050150, 0.072984, 0.13711, 0.31895, 0.81515, 2.1459", \
                        "0.059193, 0.068271, 0.089588, 0.14769, 0.32315, 0.81840, 2.1471");
                }
            }
        }
    }
}
