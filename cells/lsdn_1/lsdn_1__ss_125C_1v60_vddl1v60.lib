/* gatelabs standard cells at ss_125C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_125C_1v60_vddl1v60") {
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
    operating_conditions ("ss_125C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v60";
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
            capacitance : 0.0021434;
            rise_capacitance : 0.0021408;
            fall_capacitance : 0.0021460;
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
            output_signal_level : "VDDL";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092731, 0.10252, 0.12611, 0.18521, 0.34045, 0.75404, 1.8581", \
                        "0.097533, 0.10731, 0.13092, 0.19001, 0.34525, 0.75880, 1.8630", \
                        "0.10930, 0.11905, 0.14263, 0.20178, 0.35708, 0.77065, 1.8747", \
                        "0.13789, 0.14760, 0.17115, 0.23042, 0.38590, 0.79966, 1.9038", \
                        "0.19263, 0.20298, 0.22730, 0.28704, 0.44268, 0.85659, 1.9608", \
                        "0.27428, 0.28635, 0.31268, 0.37353, 0.53020, 0.94424, 2.0484", \
                        "0.38655, 0.40276, 0.43491, 0.49961, 0.65639, 1.0713, 2.1758");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097966, 0.10772, 0.13032, 0.18448, 0.32444, 0.69672, 1.6905", \
                        "0.10361, 0.11335, 0.13599, 0.19014, 0.33012, 0.70241, 1.6962", \
                        "0.11718, 0.12687, 0.14953, 0.20376, 0.34377, 0.71608, 1.7099", \
                        "0.14956, 0.15921, 0.18183, 0.23624, 0.37649, 0.74893, 1.7427", \
                        "0.21662, 0.22685, 0.25038, 0.30532, 0.44587, 0.81850, 1.8124", \
                        "0.32350, 0.33525, 0.36104, 0.41858, 0.56102, 0.93377, 1.9277", \
                        "0.48187, 0.49734, 0.52873, 0.59126, 0.73501, 1.1096, 2.1039");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031986, 0.042717, 0.072133, 0.15334, 0.37263, 0.95899, 2.5249", \
                        "0.031994, 0.042640, 0.072127, 0.15325, 0.37248, 0.95874, 2.5249", \
                        "0.031985, 0.042727, 0.072157, 0.15326, 0.37240, 0.95885, 2.5248", \
                        "0.032225, 0.042843, 0.072150, 0.15329, 0.37262, 0.95882, 2.5249", \
                        "0.035994, 0.046162, 0.074545, 0.15408, 0.37271, 0.95899, 2.5249", \
                        "0.045004, 0.054421, 0.080357, 0.15705, 0.37424, 0.95920, 2.5248", \
                        "0.064045, 0.073212, 0.096010, 0.16474, 0.37646, 0.96132, 2.5255");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029157, 0.038464, 0.063222, 0.13094, 0.31641, 0.81492, 2.1461", \
                        "0.029143, 0.038483, 0.063237, 0.13089, 0.31644, 0.81488, 2.1461", \
                        "0.029154, 0.038536, 0.063225, 0.13088, 0.31641, 0.81498, 2.1461", \
                        "0.029392, 0.038673, 0.063380, 0.13090, 0.31635, 0.81485, 2.1462", \
                        "0.032684, 0.041858, 0.065693, 0.13174, 0.31647, 0.81496, 2.1461", \
                        "0.041377, 0.050152, 0.072985, 0.13711, 0.31895, 0.81515, 2.1459", \
                        "0.059194, 0.068274, 0.089591, 0.14769, 0.32315, 0.81840, 2.1471");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0055626, 0.0067131, 0.0096856, 0.017395, 0.037785, 0.092152, 0.23729", \
                        "0.0054272, 0.0065800, 0.0095555, 0.017248, 0.037658, 0.092022, 0.23717", \
                        "0.0052271, 0.0063673, 0.0093362, 0.017058, 0.037443, 0.091811, 0.23697", \
                        "0.0049588, 0.0060948, 0.0090471, 0.016787, 0.037217, 0.091605, 0.23675", \
                        "0.0047607, 0.0058791, 0.0088315, 0.016580, 0.037031, 0.091461, 0.23662", \
                        "0.0047852, 0.0058881, 0.0088142, 0.016548, 0.037012, 0.091470, 0.23667", \
                        "0.0052092, 0.0062949, 0.0091931, 0.016907, 0.037379, 0.091841, 0.23706");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0099112, 0.0089555, 0.0062518, -0.0012448, -0.021558, -0.075895, -0.22102", \
                        "0.0097997, 0.0088492, 0.0061510, -0.0013578, -0.021672, -0.075993, -0.22119", \
                        "0.0096487, 0.0086599, 0.0059856, -0.0015065, -0.021807, -0.076111, -0.22128", \
                        "0.0094383, 0.0084566, 0.0057537, -0.0017113, -0.021970, -0.076273, -0.22142", \
                        "0.0092553, 0.0082573, 0.0055425, -0.0018985, -0.022105, -0.076367, -0.22149", \
                        "0.0092535, 0.0082373, 0.0054995, -0.0019501, -0.022120, -0.076352, -0.22143", \
                        "0.0096308, 0.0085959, 0.0058160, -0.0016636, -0.021825, -0.076018, -0.22107");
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
                    values ("0.092731, 0.10252, 0.12611, 0.18521, 0.34045, 0.75404, 1.8581", \
                        "0.097533, 0.10731, 0.13092, 0.19001, 0.34525, 0.75880, 1.8630", \
                        "0.10930, 0.11905, 0.14263, 0.20178, 0.35708, 0.77065, 1.8747", \
                        "0.13789, 0.14760, 0.17115, 0.23042, 0.38590, 0.79966, 1.9038", \
                        "0.19263, 0.20298, 0.22730, 0.28704, 0.44268, 0.85659, 1.9608", \
                        "0.27428, 0.28635, 0.31268, 0.37353, 0.53020, 0.94424, 2.0484", \
                        "0.38655, 0.40276, 0.43491, 0.49961, 0.65639, 1.0713, 2.1758");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097966, 0.10772, 0.13032, 0.18448, 0.32444, 0.69672, 1.6905", \
                        "0.10361, 0.11335, 0.13599, 0.19014, 0.33012, 0.70241, 1.6962", \
                        "0.11718, 0.12687, 0.14953, 0.20376, 0.34377, 0.71608, 1.7099", \
                        "0.14956, 0.15921, 0.18183, 0.23624, 0.37649, 0.74893, 1.7427", \
                        "0.21662, 0.22685, 0.25038, 0.30532, 0.44587, 0.81850, 1.8124", \
                        "0.32350, 0.33525, 0.36104, 0.41858, 0.56102, 0.93377, 1.9277", \
                        "0.48187, 0.49734, 0.52873, 0.59126, 0.73501, 1.1096, 2.1039");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031986, 0.042717, 0.072133, 0.15334, 0.37263, 0.95899, 2.5249", \
                        "0.031994, 0.042640, 0.072127, 0.15325, 0.37248, 0.95874, 2.5249", \
                        "0.031985, 0.042727, 0.072157, 0.15326, 0.37240, 0.95885, 2.5248", \
                        "0.032225, 0.042843, 0.072150, 0.15329, 0.37262, 0.95882, 2.5249", \
                        "0.035994, 0.046162, 0.074545, 0.15408, 0.37271, 0.95899, 2.5249", \
                        "0.045004, 0.054421, 0.080357, 0.15705, 0.37424, 0.95920, 2.5248", \
                        "0.064045, 0.073212, 0.096010, 0.16474, 0.37646, 0.96132, 2.5255");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029157, 0.038464, 0.063222, 0.13094, 0.31641, 0.81492, 2.1461", \
                        "0.029143, 0.038483, 0.063237, 0.13089, 0.31644, 0.81488, 2.1461", \
                        "0.029154, 0.038536, 0.063225, 0.13088, 0.31641, 0.81498, 2.1461", \
                        "0.029392, 0.038673, 0.063380, 0.13090, 0.31635, 0.81485, 2.1462", \
                        "0.032684, 0.041858, 0.065693, 0.13174, 0.31647, 0.81496, 2.1461", \
                        "0.041377, 0.050152, 0.072985, 0.13711, 0.31895, 0.81515, 2.1459", \
                        "0.059194, 0.068274, 0.089591, 0.14769, 0.32315, 0.81840, 2.1471");
                }
            }
        }
    }
}
