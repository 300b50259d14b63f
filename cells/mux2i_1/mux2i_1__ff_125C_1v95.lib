/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ff_125C_1v95") {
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
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 1.2775;
        leakage_power () {
            value : 0.46295;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 1.3176;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.43191;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 2.1232;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 1.2685;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 1.2866;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 1.2374;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 2.0921;
            when : "A0&A1&S";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A0") {
            direction : "input";
            capacitance : 0.0068234;
            rise_capacitance : 0.0068243;
            fall_capacitance : 0.0068225;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0065236;
            rise_capacitance : 0.0065235;
            fall_capacitance : 0.0065237;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0051918;
            rise_capacitance : 0.0051917;
            fall_capacitance : 0.0051919;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.11548;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046058, 0.053837, 0.073606, 0.12465, 0.25857, 0.61401, 1.5621", \
                        "0.049270, 0.056967, 0.076578, 0.12756, 0.26151, 0.61708, 1.5653", \
                        "0.058083, 0.065596, 0.084819, 0.13541, 0.26945, 0.62525, 1.5736", \
                        "0.075357, 0.085222, 0.10695, 0.15684, 0.29011, 0.64587, 1.5943", \
                        "0.10111, 0.11471, 0.14567, 0.20982, 0.34317, 0.69719, 1.6449", \
                        "0.15091, 0.16880, 0.20967, 0.29698, 0.46961, 0.82328, 1.7667", \
                        "0.25293, 0.27684, 0.33118, 0.44518, 0.67743, 1.1233, 2.0595");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030695, 0.035659, 0.046583, 0.069725, 0.12209, 0.25555, 0.61081", \
                        "0.032362, 0.037417, 0.048510, 0.071821, 0.12426, 0.25770, 0.61304", \
                        "0.037223, 0.043385, 0.055777, 0.080088, 0.13290, 0.26630, 0.62160", \
                        "0.039887, 0.048613, 0.066658, 0.098830, 0.15467, 0.28796, 0.64300", \
                        "0.033938, 0.045669, 0.070820, 0.11872, 0.19855, 0.33769, 0.69175", \
                        "0.0073390, 0.022993, 0.057168, 0.12460, 0.24477, 0.44233, 0.80479", \
                        "-0.070004, -0.048856, -0.0020038, 0.091605, 0.26415, 0.56155, 1.0563");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024358, 0.033842, 0.060243, 0.13222, 0.32501, 0.84010, 2.2154", \
                        "0.024379, 0.033901, 0.060205, 0.13222, 0.32515, 0.84013, 2.2155", \
                        "0.025038, 0.034332, 0.060390, 0.13215, 0.32515, 0.84009, 2.2156", \
                        "0.035885, 0.044991, 0.066899, 0.13322, 0.32510, 0.84013, 2.2153", \
                        "0.055019, 0.067772, 0.097135, 0.15755, 0.32907, 0.84001, 2.2156", \
                        "0.093977, 0.10922, 0.14576, 0.22721, 0.38835, 0.84772, 2.2156", \
                        "0.17723, 0.19449, 0.23703, 0.33697, 0.55189, 0.97579, 2.2247");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015560, 0.019983, 0.030233, 0.054410, 0.11832, 0.29659, 0.77958", \
                        "0.016376, 0.020701, 0.030784, 0.054714, 0.11845, 0.29659, 0.77951", \
                        "0.022957, 0.026654, 0.035211, 0.056996, 0.11913, 0.29666, 0.77955", \
                        "0.037103, 0.042719, 0.053349, 0.071919, 0.12435, 0.29709, 0.77939", \
                        "0.060096, 0.068045, 0.084780, 0.11354, 0.16146, 0.30611, 0.77962", \
                        "0.10413, 0.11479, 0.13786, 0.18212, 0.25572, 0.38690, 0.79331", \
                        "0.19688, 0.21034, 0.24208, 0.30381, 0.41444, 0.60256, 0.95994");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016123, 0.017818, 0.022282, 0.033893, 0.064333, 0.14519, 0.36084", \
                        "0.016127, 0.017800, 0.022216, 0.033813, 0.064274, 0.14517, 0.36082", \
                        "0.016237, 0.017847, 0.022164, 0.033671, 0.064151, 0.14510, 0.36079", \
                        "0.016793, 0.018318, 0.022472, 0.033751, 0.064065, 0.14501, 0.36075", \
                        "0.018850, 0.020194, 0.024047, 0.034864, 0.064620, 0.14518, 0.36078", \
                        "0.025073, 0.026075, 0.029293, 0.039222, 0.067770, 0.14695, 0.36155", \
                        "0.040952, 0.041559, 0.043819, 0.052035, 0.078329, 0.15456, 0.36595");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0098514, -0.011358, -0.015479, -0.026690, -0.056879, -0.13757, -0.35315", \
                        "-0.0098816, -0.011411, -0.015537, -0.026736, -0.056884, -0.13758, -0.35316", \
                        "-0.0095894, -0.011214, -0.015445, -0.026700, -0.056875, -0.13758, -0.35315", \
                        "-0.0084324, -0.010241, -0.014781, -0.026325, -0.056676, -0.13748, -0.35311", \
                        "-0.0055598, -0.0075436, -0.012533, -0.024818, -0.055797, -0.13702, -0.35289", \
                        "0.0011740, -0.0010057, -0.0064694, -0.019880, -0.052528, -0.13511, -0.35190", \
                        "0.017273, 0.014826, 0.0087091, -0.0061454, -0.041710, -0.12807, -0.34785");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
                sdf_cond : "A1 == 1'b0 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046058, 0.053837, 0.073606, 0.12465, 0.25857, 0.61401, 1.5621", \
                        "0.049270, 0.056967, 0.076578, 0.12756, 0.26151, 0.61708, 1.5653", \
                        "0.058083, 0.065596, 0.084819, 0.13541, 0.26945, 0.62525, 1.5736", \
                        "0.075357, 0.085222, 0.10695, 0.15684, 0.29011, 0.64587, 1.5942", \
                        "0.10111, 0.11471, 0.14567, 0.20982, 0.34317, 0.69719, 1.6449", \
                        "0.15091, 0.16880, 0.20967, 0.29698, 0.46961, 0.82327, 1.7667", \
                        "0.25293, 0.27683, 0.33118, 0.44518, 0.67743, 1.1233, 2.0595");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030678, 0.035647, 0.046563, 0.069705, 0.12208, 0.25551, 0.61081", \
                        "0.032349, 0.037404, 0.048496, 0.071807, 0.12426, 0.25769, 0.61303", \
                        "0.037217, 0.043380, 0.055772, 0.080084, 0.13290, 0.26630, 0.62160", \
                        "0.039881, 0.048613, 0.066654, 0.098830, 0.15467, 0.28796, 0.64300", \
                        "0.033937, 0.045667, 0.070819, 0.11872, 0.19855, 0.33769, 0.69175", \
                        "0.0073390, 0.022993, 0.057168, 0.12459, 0.24477, 0.44233, 0.80479", \
                        "-0.070006, -0.048858, -0.0020038, 0.091605, 0.26415, 0.56154, 1.0563");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024354, 0.033815, 0.060172, 0.13222, 0.32501, 0.84005, 2.2154", \
                        "0.024379, 0.033822, 0.060130, 0.13222, 0.32515, 0.84013, 2.2155", \
                        "0.025038, 0.034331, 0.060312, 0.13212, 0.32515, 0.84009, 2.2156", \
                        "0.035881, 0.044983, 0.066898, 0.13321, 0.32510, 0.84013, 2.2153", \
                        "0.055019, 0.067753, 0.097127, 0.15754, 0.32907, 0.84001, 2.2156", \
                        "0.093974, 0.10922, 0.14575, 0.22721, 0.38834, 0.84770, 2.2156", \
                        "0.17723, 0.19449, 0.23702, 0.33697, 0.55189, 0.97579, 2.2247");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015553, 0.019978, 0.030221, 0.054404, 0.11832, 0.29648, 0.77958", \
                        "0.016367, 0.020701, 0.030784, 0.054710, 0.11845, 0.29659, 0.77951", \
                        "0.022957, 0.026654, 0.035211, 0.056996, 0.11912, 0.29666, 0.77955", \
                        "0.037103, 0.042719, 0.053345, 0.071919, 0.12435, 0.29703, 0.77938", \
                        "0.060096, 0.068043, 0.084779, 0.11354, 0.16146, 0.30611, 0.77961", \
                        "0.10413, 0.11479, 0.13786, 0.18212, 0.25572, 0.38690, 0.79331", \
                        "0.19688, 0.21032, 0.24207, 0.30381, 0.41443, 0.60256, 0.95994");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!S";
                sdf_cond : "A1 == 1'b1 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045966, 0.053739, 0.073506, 0.12456, 0.25849, 0.61391, 1.5620", \
                        "0.049204, 0.056894, 0.076494, 0.12745, 0.26140, 0.61701, 1.5652", \
                        "0.058045, 0.065552, 0.084765, 0.13537, 0.26942, 0.62521, 1.5736", \
                        "0.075336, 0.085206, 0.10694, 0.15680, 0.29011, 0.64585, 1.5943", \
                        "0.10111, 0.11470, 0.14566, 0.20981, 0.34316, 0.69717, 1.6449", \
                        "0.15091, 0.16880, 0.20967, 0.29697, 0.46961, 0.82328, 1.7667", \
                        "0.25293, 0.27684, 0.33118, 0.44518, 0.67742, 1.1233, 2.0595");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030695, 0.035659, 0.046583, 0.069725, 0.12209, 0.25555, 0.61081", \
                        "0.032362, 0.037417, 0.048510, 0.071821, 0.12426, 0.25770, 0.61304", \
                        "0.037223, 0.043385, 0.055777, 0.080088, 0.13289, 0.26630, 0.62159", \
                        "0.039887, 0.048600, 0.066658, 0.098829, 0.15465, 0.28788, 0.64298", \
                        "0.033938, 0.045669, 0.070820, 0.11872, 0.19855, 0.33767, 0.69174", \
                        "0.0073375, 0.022992, 0.057168, 0.12460, 0.24477, 0.44231, 0.80478", \
                        "-0.070004, -0.048856, -0.0020063, 0.091601, 0.26415, 0.56155, 1.0563");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024358, 0.033842, 0.060243, 0.13220, 0.32496, 0.84010, 2.2153", \
                        "0.024368, 0.033901, 0.060205, 0.13213, 0.32513, 0.84013, 2.2155", \
                        "0.025030, 0.034332, 0.060390, 0.13215, 0.32515, 0.84008, 2.2156", \
                        "0.035885, 0.044991, 0.066899, 0.13322, 0.32492, 0.84013, 2.2153", \
                        "0.054968, 0.067772, 0.097135, 0.15755, 0.32895, 0.84001, 2.2156", \
                        "0.093977, 0.10922, 0.14576, 0.22721, 0.38835, 0.84772, 2.2156", \
                        "0.17722, 0.19449, 0.23703, 0.33697, 0.55189, 0.97571, 2.2247");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015560, 0.019983, 0.030233, 0.054410, 0.11830, 0.29659, 0.77926", \
                        "0.016376, 0.020700, 0.030782, 0.054714, 0.11843, 0.29657, 0.77950", \
                        "0.022956, 0.026654, 0.035211, 0.056990, 0.11913, 0.29664, 0.77953", \
                        "0.037100, 0.042708, 0.053349, 0.071914, 0.12433, 0.29709, 0.77939", \
                        "0.060096, 0.068045, 0.084780, 0.11353, 0.16143, 0.30609, 0.77962", \
                        "0.10412, 0.11479, 0.13786, 0.18211, 0.25571, 0.38689, 0.79329", \
                        "0.19687, 0.21034, 0.24208, 0.30379, 0.41444, 0.60253, 0.95994");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042257, 0.050040, 0.069828, 0.12076, 0.25458, 0.60994, 1.5580", \
                        "0.045863, 0.053525, 0.073130, 0.12404, 0.25800, 0.61347, 1.5616", \
                        "0.055288, 0.062796, 0.082021, 0.13262, 0.26666, 0.62238, 1.5707", \
                        "0.072880, 0.082949, 0.10511, 0.15507, 0.28838, 0.64408, 1.5926", \
                        "0.099603, 0.11323, 0.14439, 0.20883, 0.34241, 0.69633, 1.6442", \
                        "0.15024, 0.16821, 0.20910, 0.29647, 0.46926, 0.82290, 1.7664", \
                        "0.25277, 0.27670, 0.33104, 0.44504, 0.67729, 1.1232, 2.0595");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036402, 0.041540, 0.052661, 0.075922, 0.12833, 0.26170, 0.61687", \
                        "0.037295, 0.042505, 0.053757, 0.077160, 0.12963, 0.26305, 0.61835", \
                        "0.041398, 0.047411, 0.059600, 0.083800, 0.13656, 0.26999, 0.62526", \
                        "0.042745, 0.051550, 0.069539, 0.10131, 0.15679, 0.29007, 0.64503", \
                        "0.035218, 0.047088, 0.072501, 0.12072, 0.19991, 0.33883, 0.69290", \
                        "0.0078347, 0.023556, 0.057856, 0.12550, 0.24574, 0.44301, 0.80541", \
                        "-0.069835, -0.048617, -0.0017368, 0.091943, 0.26466, 0.56210, 1.0565");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023936, 0.033558, 0.059983, 0.13218, 0.32491, 0.83996, 2.2154", \
                        "0.023987, 0.033618, 0.059995, 0.13218, 0.32505, 0.84007, 2.2153", \
                        "0.025239, 0.034339, 0.060310, 0.13220, 0.32510, 0.84012, 2.2155", \
                        "0.036602, 0.045934, 0.067686, 0.13341, 0.32518, 0.83996, 2.2154", \
                        "0.055701, 0.068459, 0.097944, 0.15815, 0.32923, 0.84014, 2.2156", \
                        "0.094599, 0.10965, 0.14610, 0.22765, 0.38831, 0.84797, 2.2153", \
                        "0.17744, 0.19465, 0.23722, 0.33712, 0.55203, 0.97567, 2.2247");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016945, 0.021127, 0.030999, 0.054749, 0.11840, 0.29661, 0.77942", \
                        "0.017486, 0.021636, 0.031374, 0.054968, 0.11846, 0.29652, 0.77932", \
                        "0.023105, 0.026582, 0.034901, 0.056815, 0.11909, 0.29667, 0.77951", \
                        "0.037855, 0.043292, 0.053295, 0.071144, 0.12379, 0.29708, 0.77939", \
                        "0.060493, 0.068588, 0.085294, 0.11352, 0.16089, 0.30578, 0.77960", \
                        "0.10428, 0.11495, 0.13817, 0.18245, 0.25564, 0.38634, 0.79327", \
                        "0.19683, 0.21019, 0.24207, 0.30398, 0.41455, 0.60240, 0.95981");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011914, 0.013632, 0.018108, 0.029697, 0.060110, 0.14095, 0.35658", \
                        "0.011900, 0.013578, 0.018010, 0.029595, 0.060040, 0.14092, 0.35657", \
                        "0.011972, 0.013586, 0.017915, 0.029430, 0.059905, 0.14085, 0.35654", \
                        "0.012518, 0.014040, 0.018198, 0.029483, 0.059809, 0.14075, 0.35650", \
                        "0.014597, 0.015936, 0.019780, 0.030595, 0.060353, 0.14091, 0.35652", \
                        "0.020838, 0.021834, 0.025046, 0.034968, 0.063508, 0.14269, 0.35730", \
                        "0.036704, 0.037311, 0.039568, 0.047780, 0.074071, 0.15031, 0.36170");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0055524, -0.0070673, -0.011211, -0.022434, -0.052611, -0.13332, -0.34890", \
                        "-0.0055775, -0.0071211, -0.011269, -0.022477, -0.052628, -0.13332, -0.34889", \
                        "-0.0052783, -0.0069139, -0.011162, -0.022432, -0.052614, -0.13332, -0.34889", \
                        "-0.0041193, -0.0059305, -0.010480, -0.022037, -0.052404, -0.13322, -0.34884", \
                        "-0.0012660, -0.0032486, -0.0082413, -0.020529, -0.051516, -0.13274, -0.34862", \
                        "0.0054615, 0.0032802, -0.0021912, -0.015601, -0.048250, -0.13084, -0.34763", \
                        "0.021554, 0.019106, 0.012987, -0.0018726, -0.037436, -0.12380, -0.34357");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&S";
                sdf_cond : "A0 == 1'b0 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042257, 0.050040, 0.069828, 0.12076, 0.25458, 0.60994, 1.5580", \
                        "0.045863, 0.053525, 0.073126, 0.12404, 0.25799, 0.61344, 1.5616", \
                        "0.055288, 0.062787, 0.082021, 0.13262, 0.26666, 0.62238, 1.5707", \
                        "0.072880, 0.082949, 0.10511, 0.15506, 0.28838, 0.64407, 1.5926", \
                        "0.099582, 0.11323, 0.14439, 0.20883, 0.34240, 0.69625, 1.6441", \
                        "0.15024, 0.16821, 0.20910, 0.29647, 0.46926, 0.82288, 1.7664", \
                        "0.25277, 0.27670, 0.33104, 0.44504, 0.67729, 1.1232, 2.0595");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036402, 0.041540, 0.052661, 0.075922, 0.12833, 0.26170, 0.61687", \
                        "0.037295, 0.042505, 0.053757, 0.077160, 0.12963, 0.26305, 0.61835", \
                        "0.041398, 0.047411, 0.059600, 0.083800, 0.13656, 0.26999, 0.62526", \
                        "0.042745, 0.051550, 0.069539, 0.10131, 0.15679, 0.29007, 0.64493", \
                        "0.035218, 0.047088, 0.072501, 0.12072, 0.19990, 0.33883, 0.69290", \
                        "0.0078347, 0.023556, 0.057856, 0.12550, 0.24574, 0.44301, 0.80541", \
                        "-0.069835, -0.048617, -0.0017368, 0.091943, 0.26466, 0.56210, 1.0565");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023936, 0.033556, 0.059983, 0.13218, 0.32489, 0.83996, 2.2154", \
                        "0.023987, 0.033618, 0.059976, 0.13209, 0.32502, 0.84007, 2.2153", \
                        "0.025239, 0.034339, 0.060206, 0.13220, 0.32510, 0.84012, 2.2155", \
                        "0.036600, 0.045932, 0.067670, 0.13338, 0.32518, 0.83993, 2.2154", \
                        "0.055701, 0.068434, 0.097901, 0.15815, 0.32907, 0.84014, 2.2156", \
                        "0.094598, 0.10965, 0.14610, 0.22758, 0.38831, 0.84796, 2.2153", \
                        "0.17744, 0.19465, 0.23722, 0.33711, 0.55203, 0.97565, 2.2246");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016935, 0.021127, 0.030999, 0.054749, 0.11840, 0.29661, 0.77941", \
                        "0.017486, 0.021636, 0.031374, 0.054968, 0.11846, 0.29652, 0.77931", \
                        "0.023105, 0.026582, 0.034901, 0.056815, 0.11909, 0.29667, 0.77950", \
                        "0.037855, 0.043292, 0.053293, 0.071144, 0.12379, 0.29708, 0.77939", \
                        "0.060493, 0.068588, 0.085294, 0.11352, 0.16084, 0.30578, 0.77960", \
                        "0.10428, 0.11495, 0.13817, 0.18245, 0.25564, 0.38634, 0.79327", \
                        "0.19683, 0.21017, 0.24207, 0.30398, 0.41454, 0.60240, 0.95981");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&S";
                sdf_cond : "A0 == 1'b1 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042247, 0.050031, 0.069820, 0.12076, 0.25457, 0.60993, 1.5580", \
                        "0.045849, 0.053520, 0.073130, 0.12404, 0.25800, 0.61347, 1.5616", \
                        "0.055277, 0.062796, 0.082014, 0.13262, 0.26665, 0.62237, 1.5707", \
                        "0.072877, 0.082946, 0.10511, 0.15507, 0.28837, 0.64408, 1.5926", \
                        "0.099603, 0.11322, 0.14439, 0.20883, 0.34241, 0.69633, 1.6442", \
                        "0.15023, 0.16821, 0.20909, 0.29647, 0.46926, 0.82290, 1.7664", \
                        "0.25277, 0.27670, 0.33104, 0.44504, 0.67729, 1.1232, 2.0594");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036402, 0.041538, 0.052658, 0.075915, 0.12829, 0.26167, 0.61684", \
                        "0.037295, 0.042504, 0.053754, 0.077152, 0.12961, 0.26303, 0.61833", \
                        "0.041397, 0.047410, 0.059598, 0.083793, 0.13653, 0.26994, 0.62523", \
                        "0.042744, 0.051549, 0.069534, 0.10131, 0.15677, 0.29002, 0.64503", \
                        "0.035216, 0.047086, 0.072499, 0.12071, 0.19991, 0.33880, 0.69288", \
                        "0.0078325, 0.023552, 0.057855, 0.12550, 0.24574, 0.44300, 0.80534", \
                        "-0.069837, -0.048620, -0.0017415, 0.091941, 0.26466, 0.56210, 1.0565");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023935, 0.033558, 0.059978, 0.13212, 0.32491, 0.83996, 2.2154", \
                        "0.023979, 0.033572, 0.059995, 0.13218, 0.32505, 0.83992, 2.2153", \
                        "0.025237, 0.034300, 0.060310, 0.13220, 0.32510, 0.84012, 2.2155", \
                        "0.036602, 0.045934, 0.067686, 0.13341, 0.32511, 0.83996, 2.2154", \
                        "0.055546, 0.068459, 0.097944, 0.15810, 0.32923, 0.83998, 2.2154", \
                        "0.094599, 0.10965, 0.14610, 0.22765, 0.38828, 0.84797, 2.2153", \
                        "0.17743, 0.19465, 0.23722, 0.33712, 0.55203, 0.97567, 2.2247");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016945, 0.021122, 0.030993, 0.054737, 0.11839, 0.29660, 0.77942", \
                        "0.017482, 0.021632, 0.031369, 0.054953, 0.11846, 0.29652, 0.77932", \
                        "0.023103, 0.026580, 0.034896, 0.056807, 0.11907, 0.29656, 0.77951", \
                        "0.037854, 0.043286, 0.053295, 0.071133, 0.12376, 0.29703, 0.77917", \
                        "0.060491, 0.068588, 0.085293, 0.11352, 0.16089, 0.30576, 0.77956", \
                        "0.10427, 0.11495, 0.13817, 0.18245, 0.25564, 0.38632, 0.79308", \
                        "0.19683, 0.21019, 0.24207, 0.30397, 0.41455, 0.60237, 0.95977");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095308, 0.10292, 0.12211, 0.17235, 0.30590, 0.66141, 1.6097", \
                        "0.098281, 0.10587, 0.12507, 0.17531, 0.30887, 0.66444, 1.6127", \
                        "0.10808, 0.11567, 0.13489, 0.18516, 0.31872, 0.67422, 1.6224", \
                        "0.13228, 0.13990, 0.15916, 0.20951, 0.34302, 0.69845, 1.6467", \
                        "0.17298, 0.18061, 0.19982, 0.25001, 0.38362, 0.73895, 1.6871", \
                        "0.23933, 0.24715, 0.26645, 0.31672, 0.45009, 0.80532, 1.7536", \
                        "0.36216, 0.37045, 0.39020, 0.44074, 0.57466, 0.92995, 1.8779");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063234, 0.068300, 0.079255, 0.10224, 0.15443, 0.28783, 0.64319", \
                        "0.066159, 0.071204, 0.082138, 0.10511, 0.15730, 0.29074, 0.64609", \
                        "0.075710, 0.080723, 0.091628, 0.11463, 0.16686, 0.30031, 0.65566", \
                        "0.097551, 0.10288, 0.11424, 0.13762, 0.19000, 0.32346, 0.67866", \
                        "0.13175, 0.13780, 0.15066, 0.17644, 0.23111, 0.36488, 0.72004", \
                        "0.19202, 0.19907, 0.21403, 0.24307, 0.30085, 0.43634, 0.79202", \
                        "0.30640, 0.31521, 0.33366, 0.36919, 0.43552, 0.57639, 0.93332");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025564, 0.034716, 0.060548, 0.13230, 0.32503, 0.84014, 2.2155", \
                        "0.025570, 0.034742, 0.060627, 0.13227, 0.32515, 0.84006, 2.2155", \
                        "0.025576, 0.034743, 0.060624, 0.13212, 0.32516, 0.84012, 2.2154", \
                        "0.026002, 0.035205, 0.061139, 0.13241, 0.32517, 0.84000, 2.2153", \
                        "0.030405, 0.038935, 0.063256, 0.13343, 0.32546, 0.84016, 2.2156", \
                        "0.038846, 0.047833, 0.070612, 0.13739, 0.32766, 0.84090, 2.2154", \
                        "0.051992, 0.063003, 0.087992, 0.15083, 0.33641, 0.84606, 2.2167");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017823, 0.022000, 0.031739, 0.055229, 0.11858, 0.29665, 0.77943", \
                        "0.017789, 0.021982, 0.031730, 0.055201, 0.11857, 0.29665, 0.77946", \
                        "0.017728, 0.021908, 0.031691, 0.055223, 0.11857, 0.29656, 0.77948", \
                        "0.018961, 0.022791, 0.031904, 0.054939, 0.11850, 0.29662, 0.77954", \
                        "0.023893, 0.027954, 0.037476, 0.060315, 0.12192, 0.29737, 0.77927", \
                        "0.031444, 0.035927, 0.045907, 0.068569, 0.12770, 0.30061, 0.78054", \
                        "0.045690, 0.050931, 0.062385, 0.086725, 0.14416, 0.30877, 0.78358");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028451, 0.030008, 0.034342, 0.045760, 0.076196, 0.15701, 0.37269", \
                        "0.028085, 0.029690, 0.033950, 0.045400, 0.075824, 0.15657, 0.37233", \
                        "0.028008, 0.029632, 0.033917, 0.045346, 0.075733, 0.15662, 0.37226", \
                        "0.028597, 0.030208, 0.034516, 0.045973, 0.076319, 0.15716, 0.37282", \
                        "0.030670, 0.032266, 0.036557, 0.048008, 0.078362, 0.15926, 0.37492", \
                        "0.036466, 0.038053, 0.042318, 0.053738, 0.084092, 0.16495, 0.38065", \
                        "0.051527, 0.053077, 0.057283, 0.068634, 0.098969, 0.17981, 0.39547");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0087930, 0.0072864, 0.0032175, -0.0079362, -0.038079, -0.11879, -0.33436", \
                        "0.0084784, 0.0069654, 0.0028909, -0.0082625, -0.038400, -0.11902, -0.33467", \
                        "0.0084353, 0.0069184, 0.0028320, -0.0083040, -0.038395, -0.11909, -0.33466", \
                        "0.0091950, 0.0076168, 0.0034670, -0.0076714, -0.037760, -0.11842, -0.33396", \
                        "0.011744, 0.010065, 0.0057871, -0.0054646, -0.035566, -0.11618, -0.33173", \
                        "0.018463, 0.016669, 0.012187, 0.00074403, -0.029465, -0.11013, -0.32564", \
                        "0.035429, 0.033481, 0.028672, 0.016798, -0.013723, -0.094550, -0.31014");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095308, 0.10292, 0.12211, 0.17235, 0.30590, 0.66141, 1.6097", \
                        "0.098281, 0.10587, 0.12507, 0.17531, 0.30887, 0.66444, 1.6127", \
                        "0.10808, 0.11567, 0.13489, 0.18516, 0.31872, 0.67422, 1.6224", \
                        "0.13228, 0.13990, 0.15916, 0.20951, 0.34302, 0.69845, 1.6467", \
                        "0.17298, 0.18061, 0.19982, 0.25001, 0.38362, 0.73895, 1.6871", \
                        "0.23933, 0.24715, 0.26645, 0.31672, 0.45009, 0.80532, 1.7536", \
                        "0.36216, 0.37045, 0.39020, 0.44074, 0.57466, 0.92995, 1.8779");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056357, 0.061526, 0.072756, 0.096186, 0.14867, 0.28201, 0.63729", \
                        "0.060173, 0.065346, 0.076547, 0.099961, 0.15245, 0.28578, 0.64108", \
                        "0.069657, 0.074820, 0.085990, 0.10938, 0.16184, 0.29529, 0.65058", \
                        "0.089486, 0.094523, 0.10544, 0.12861, 0.18100, 0.31435, 0.66966", \
                        "0.10462, 0.10973, 0.12085, 0.14411, 0.19615, 0.32894, 0.68416", \
                        "0.10504, 0.11038, 0.12187, 0.14575, 0.19883, 0.33241, 0.68667", \
                        "0.065950, 0.071799, 0.084255, 0.10951, 0.16454, 0.30282, 0.66236");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025564, 0.034716, 0.060548, 0.13230, 0.32490, 0.84014, 2.2152", \
                        "0.025570, 0.034742, 0.060627, 0.13227, 0.32515, 0.84006, 2.2155", \
                        "0.025576, 0.034743, 0.060624, 0.13212, 0.32516, 0.84011, 2.2151", \
                        "0.025693, 0.034780, 0.060656, 0.13214, 0.32517, 0.83987, 2.2153", \
                        "0.026057, 0.035039, 0.060492, 0.13217, 0.32520, 0.84016, 2.2156", \
                        "0.027291, 0.036074, 0.061183, 0.13220, 0.32458, 0.84008, 2.2154", \
                        "0.030169, 0.038549, 0.062860, 0.13318, 0.32610, 0.84017, 2.2155");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017823, 0.022000, 0.031739, 0.055229, 0.11858, 0.29665, 0.77921", \
                        "0.017789, 0.021982, 0.031730, 0.055201, 0.11857, 0.29665, 0.77918", \
                        "0.017728, 0.021908, 0.031691, 0.055223, 0.11857, 0.29656, 0.77948", \
                        "0.017890, 0.021848, 0.031377, 0.054939, 0.11850, 0.29662, 0.77948", \
                        "0.018422, 0.022397, 0.031871, 0.055060, 0.11764, 0.29592, 0.77916", \
                        "0.019783, 0.023733, 0.033184, 0.056480, 0.11964, 0.29633, 0.77842", \
                        "0.023034, 0.027079, 0.036525, 0.059670, 0.12394, 0.30470, 0.78358");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048032, 0.056055, 0.076278, 0.12757, 0.26136, 0.61664, 1.5647", \
                        "0.051649, 0.059574, 0.079669, 0.13104, 0.26492, 0.62035, 1.5683", \
                        "0.059264, 0.067009, 0.086835, 0.13815, 0.27241, 0.62801, 1.5761", \
                        "0.068334, 0.076191, 0.096000, 0.14720, 0.28161, 0.63743, 1.5857", \
                        "0.074904, 0.083331, 0.10337, 0.15429, 0.28883, 0.64486, 1.5934", \
                        "0.067806, 0.077940, 0.10015, 0.15186, 0.28638, 0.64276, 1.5913", \
                        "0.019935, 0.032287, 0.059735, 0.11666, 0.25398, 0.61275, 1.5616");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063234, 0.068300, 0.079255, 0.10224, 0.15443, 0.28783, 0.64319", \
                        "0.066159, 0.071204, 0.082138, 0.10511, 0.15730, 0.29074, 0.64609", \
                        "0.075710, 0.080723, 0.091628, 0.11463, 0.16686, 0.30031, 0.65566", \
                        "0.097551, 0.10288, 0.11424, 0.13762, 0.19000, 0.32346, 0.67866", \
                        "0.13175, 0.13780, 0.15066, 0.17644, 0.23111, 0.36488, 0.72004", \
                        "0.19202, 0.19907, 0.21403, 0.24307, 0.30085, 0.43634, 0.79202", \
                        "0.30640, 0.31521, 0.33366, 0.36919, 0.43552, 0.57639, 0.93332");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023543, 0.033240, 0.059891, 0.13215, 0.32503, 0.84006, 2.2155", \
                        "0.023554, 0.033328, 0.059960, 0.13217, 0.32512, 0.83994, 2.2153", \
                        "0.023955, 0.033513, 0.059948, 0.13204, 0.32514, 0.84012, 2.2154", \
                        "0.026002, 0.035205, 0.061139, 0.13241, 0.32517, 0.84000, 2.2153", \
                        "0.030405, 0.038935, 0.063256, 0.13343, 0.32546, 0.83991, 2.2153", \
                        "0.038846, 0.047833, 0.070612, 0.13739, 0.32766, 0.84090, 2.2152", \
                        "0.051992, 0.063003, 0.087992, 0.15083, 0.33641, 0.84606, 2.2167");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016432, 0.020417, 0.030027, 0.053866, 0.11794, 0.29652, 0.77943", \
                        "0.016446, 0.020413, 0.030040, 0.053861, 0.11797, 0.29644, 0.77946", \
                        "0.016496, 0.020509, 0.030121, 0.053885, 0.11794, 0.29652, 0.77929", \
                        "0.018961, 0.022791, 0.031904, 0.054798, 0.11824, 0.29650, 0.77954", \
                        "0.023893, 0.027954, 0.037476, 0.060315, 0.12192, 0.29737, 0.77927", \
                        "0.031444, 0.035927, 0.045907, 0.068569, 0.12770, 0.30061, 0.78054", \
                        "0.045690, 0.050931, 0.062385, 0.086725, 0.14416, 0.30877, 0.78344");
                }
            }
        }
    }
}
