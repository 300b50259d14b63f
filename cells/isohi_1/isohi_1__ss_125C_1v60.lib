/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__ss_125C_1v60") {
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
    cell ("gatelabs__isohi_1") {
        area : 12.512;
        cell_leakage_power : 0.044090;
        leakage_power () {
            value : 0.042117;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.041429;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.052879;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.039936;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0019798;
            rise_capacitance : 0.0019754;
            fall_capacitance : 0.0019841;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0018526;
            rise_capacitance : 0.0018527;
            fall_capacitance : 0.0018526;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.089104;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10934, 0.12096, 0.14923, 0.22044, 0.40691, 0.90264, 2.2249", \
                        "0.11447, 0.12609, 0.15435, 0.22560, 0.41208, 0.90778, 2.2301", \
                        "0.12681, 0.13842, 0.16667, 0.23789, 0.42443, 0.92015, 2.2424", \
                        "0.15609, 0.16758, 0.19576, 0.26700, 0.45371, 0.94951, 2.2719", \
                        "0.21779, 0.22961, 0.25803, 0.32930, 0.51620, 1.0122, 2.3347", \
                        "0.31345, 0.32656, 0.35636, 0.42842, 0.61586, 1.1119, 2.4345", \
                        "0.44906, 0.46567, 0.49961, 0.57371, 0.76116, 1.2583, 2.5809");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20386, 0.21773, 0.24784, 0.31129, 0.45655, 0.82952, 1.8234", \
                        "0.20890, 0.22275, 0.25286, 0.31633, 0.46160, 0.83456, 1.8284", \
                        "0.22148, 0.23531, 0.26539, 0.32887, 0.47415, 0.84717, 1.8410", \
                        "0.24939, 0.26320, 0.29323, 0.35669, 0.50202, 0.87503, 1.8689", \
                        "0.30965, 0.32345, 0.35343, 0.41695, 0.56240, 0.93555, 1.9294", \
                        "0.42508, 0.44024, 0.47266, 0.53927, 0.68658, 1.0599, 2.0538", \
                        "0.60872, 0.62692, 0.66478, 0.73886, 0.89312, 1.2700, 2.2639");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036268, 0.049343, 0.084843, 0.18239, 0.44506, 1.1474, 3.0233", \
                        "0.036245, 0.049239, 0.084828, 0.18240, 0.44509, 1.1473, 3.0233", \
                        "0.036287, 0.049248, 0.084845, 0.18210, 0.44502, 1.1473, 3.0232", \
                        "0.036377, 0.049292, 0.084792, 0.18221, 0.44487, 1.1474, 3.0233", \
                        "0.038519, 0.051130, 0.085754, 0.18231, 0.44506, 1.1475, 3.0231", \
                        "0.045762, 0.057162, 0.089897, 0.18435, 0.44592, 1.1475, 3.0234", \
                        "0.061546, 0.072528, 0.10125, 0.18914, 0.44780, 1.1493, 3.0236");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043828, 0.054696, 0.080761, 0.14614, 0.32377, 0.81709, 2.1477", \
                        "0.043878, 0.054720, 0.080846, 0.14623, 0.32378, 0.81710, 2.1479", \
                        "0.043924, 0.054732, 0.080863, 0.14624, 0.32370, 0.81704, 2.1478", \
                        "0.043917, 0.054744, 0.080898, 0.14624, 0.32369, 0.81712, 2.1478", \
                        "0.044057, 0.054989, 0.081124, 0.14638, 0.32378, 0.81685, 2.1478", \
                        "0.050898, 0.061916, 0.088069, 0.15205, 0.32601, 0.81727, 2.1480", \
                        "0.065402, 0.077496, 0.10432, 0.16746, 0.33706, 0.82176, 2.1482");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0068041, 0.0079502, 0.010920, 0.018650, 0.039078, 0.093486, 0.23863", \
                        "0.0067193, 0.0078629, 0.010844, 0.018579, 0.039005, 0.093409, 0.23856", \
                        "0.0066258, 0.0077656, 0.010735, 0.018472, 0.038905, 0.093306, 0.23845", \
                        "0.0064567, 0.0075880, 0.010544, 0.018288, 0.038745, 0.093159, 0.23832", \
                        "0.0062538, 0.0073723, 0.010315, 0.018067, 0.038545, 0.092990, 0.23815", \
                        "0.0061880, 0.0072922, 0.010215, 0.017951, 0.038435, 0.092906, 0.23811", \
                        "0.0064632, 0.0075489, 0.010451, 0.018161, 0.038630, 0.093129, 0.23836");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010764, 0.0097799, 0.0070850, -0.00035753, -0.020609, -0.074929, -0.22006", \
                        "0.010692, 0.0096951, 0.0070127, -0.00043164, -0.020682, -0.075000, -0.22013", \
                        "0.010583, 0.0095996, 0.0068910, -0.00053644, -0.020782, -0.075107, -0.22024", \
                        "0.010469, 0.0094726, 0.0067872, -0.00067132, -0.020899, -0.075232, -0.22034", \
                        "0.010358, 0.0093597, 0.0066458, -0.00080081, -0.021025, -0.075322, -0.22045", \
                        "0.010262, 0.0092462, 0.0065068, -0.00094059, -0.021139, -0.075402, -0.22051", \
                        "0.010261, 0.0092244, 0.0064473, -0.0010306, -0.021208, -0.075433, -0.22051");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                sdf_cond : "SLEEP == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10934, 0.12096, 0.14923, 0.22044, 0.40691, 0.90264, 2.2249", \
                        "0.11447, 0.12609, 0.15435, 0.22560, 0.41208, 0.90778, 2.2301", \
                        "0.12681, 0.13842, 0.16667, 0.23789, 0.42443, 0.92015, 2.2424", \
                        "0.15609, 0.16758, 0.19576, 0.26700, 0.45371, 0.94951, 2.2719", \
                        "0.21779, 0.22961, 0.25803, 0.32930, 0.51620, 1.0122, 2.3347", \
                        "0.31345, 0.32656, 0.35636, 0.42842, 0.61586, 1.1119, 2.4345", \
                        "0.44906, 0.46567, 0.49961, 0.57371, 0.76116, 1.2583, 2.5809");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20386, 0.21773, 0.24784, 0.31129, 0.45655, 0.82952, 1.8234", \
                        "0.20890, 0.22275, 0.25286, 0.31633, 0.46160, 0.83456, 1.8284", \
                        "0.22148, 0.23531, 0.26539, 0.32887, 0.47415, 0.84717, 1.8410", \
                        "0.24939, 0.26320, 0.29323, 0.35669, 0.50202, 0.87503, 1.8689", \
                        "0.30965, 0.32345, 0.35343, 0.41695, 0.56240, 0.93555, 1.9294", \
                        "0.42508, 0.44024, 0.47266, 0.53927, 0.68658, 1.0599, 2.0538", \
                        "0.60872, 0.62692, 0.66478, 0.73886, 0.89312, 1.2700, 2.2639");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036268, 0.049343, 0.084843, 0.18239, 0.44506, 1.1474, 3.0233", \
                        "0.036245, 0.049239, 0.084828, 0.18240, 0.44509, 1.1473, 3.0233", \
                        "0.036287, 0.049248, 0.084845, 0.18210, 0.44502, 1.1473, 3.0232", \
                        "0.036377, 0.049292, 0.084792, 0.18221, 0.44487, 1.1474, 3.0233", \
                        "0.038519, 0.051130, 0.085754, 0.18231, 0.44506, 1.1475, 3.0231", \
                        "0.045762, 0.057162, 0.089897, 0.18435, 0.44592, 1.1475, 3.0234", \
                        "0.061546, 0.072528, 0.10125, 0.18914, 0.44780, 1.1493, 3.0236");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043828, 0.054696, 0.080761, 0.14614, 0.32377, 0.81709, 2.1477", \
                        "0.043878, 0.054720, 0.080846, 0.14623, 0.32378, 0.81710, 2.1479", \
                        "0.043924, 0.054732, 0.080863, 0.14624, 0.32370, 0.81704, 2.1478", \
                        "0.043917, 0.054744, 0.080898, 0.14624, 0.32369, 0.81712, 2.1478", \
                        "0.044057, 0.054989, 0.081124, 0.14638, 0.32378, 0.81685, 2.1478", \
                        "0.050898, 0.061916, 0.088069, 0.15205, 0.32601, 0.81727, 2.1480", \
                        "0.065402, 0.077496, 0.10432, 0.16746, 0.33706, 0.82176, 2.1482");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095121, 0.10657, 0.13447, 0.20501, 0.39084, 0.88599, 2.2079", \
                        "0.10055, 0.11203, 0.13994, 0.21054, 0.39633, 0.89149, 2.2134", \
                        "0.11289, 0.12430, 0.15219, 0.22285, 0.40879, 0.90388, 2.2258", \
                        "0.14160, 0.15294, 0.18077, 0.25158, 0.43777, 0.93305, 2.2549", \
                        "0.19647, 0.20837, 0.23677, 0.30783, 0.49421, 0.98964, 2.3117", \
                        "0.27826, 0.29180, 0.32199, 0.39390, 0.58095, 1.0765, 2.3986", \
                        "0.38991, 0.40781, 0.44359, 0.51846, 0.70545, 1.2019, 2.5238");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17924, 0.19307, 0.22314, 0.28654, 0.43183, 0.80491, 1.7987", \
                        "0.18297, 0.19678, 0.22686, 0.29030, 0.43560, 0.80862, 1.8025", \
                        "0.19345, 0.20728, 0.23732, 0.30076, 0.44605, 0.81912, 1.8130", \
                        "0.22080, 0.23463, 0.26460, 0.32802, 0.47341, 0.84649, 1.8403", \
                        "0.28765, 0.30137, 0.33128, 0.39476, 0.54033, 0.91363, 1.9076", \
                        "0.41374, 0.42871, 0.46071, 0.52729, 0.67521, 1.0486, 2.0426", \
                        "0.60302, 0.62172, 0.65920, 0.73106, 0.88335, 1.2615, 2.2556");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035231, 0.048262, 0.083763, 0.18131, 0.44412, 1.1466, 3.0227", \
                        "0.035313, 0.048293, 0.083673, 0.18152, 0.44429, 1.1467, 3.0225", \
                        "0.035392, 0.048252, 0.083825, 0.18139, 0.44420, 1.1467, 3.0227", \
                        "0.035436, 0.048486, 0.083912, 0.18148, 0.44431, 1.1467, 3.0226", \
                        "0.038973, 0.051253, 0.085490, 0.18179, 0.44434, 1.1467, 3.0225", \
                        "0.048057, 0.059229, 0.090748, 0.18442, 0.44525, 1.1468, 3.0227", \
                        "0.067022, 0.077840, 0.10550, 0.19049, 0.44707, 1.1485, 3.0229");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043940, 0.054692, 0.080797, 0.14620, 0.32373, 0.81709, 2.1478", \
                        "0.043910, 0.054712, 0.080856, 0.14624, 0.32378, 0.81712, 2.1478", \
                        "0.043893, 0.054737, 0.080871, 0.14625, 0.32377, 0.81706, 2.1478", \
                        "0.043936, 0.054768, 0.080957, 0.14631, 0.32377, 0.81712, 2.1479", \
                        "0.044262, 0.055172, 0.081282, 0.14651, 0.32382, 0.81698, 2.1478", \
                        "0.052460, 0.062880, 0.088635, 0.15309, 0.32697, 0.81715, 2.1477", \
                        "0.072104, 0.082459, 0.10631, 0.16578, 0.33620, 0.82376, 2.1487");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0056581, 0.0068151, 0.0097941, 0.017495, 0.037894, 0.092265, 0.23740", \
                        "0.0056264, 0.0067702, 0.0097570, 0.017491, 0.037846, 0.092234, 0.23742", \
                        "0.0055233, 0.0066650, 0.0096429, 0.017358, 0.037777, 0.092135, 0.23725", \
                        "0.0052862, 0.0064223, 0.0093824, 0.017132, 0.037568, 0.091951, 0.23707", \
                        "0.0050578, 0.0061769, 0.0091254, 0.016872, 0.037340, 0.091756, 0.23689", \
                        "0.0050073, 0.0061122, 0.0090384, 0.016775, 0.037252, 0.091703, 0.23687", \
                        "0.0053436, 0.0064296, 0.0093294, 0.017043, 0.037507, 0.091985, 0.23719");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091155, 0.0081299, 0.0054252, -0.0020255, -0.022273, -0.076587, -0.22171", \
                        "0.0090399, 0.0080543, 0.0053536, -0.0020980, -0.022345, -0.076656, -0.22182", \
                        "0.0089300, 0.0079322, 0.0052540, -0.0022090, -0.022456, -0.076789, -0.22184", \
                        "0.0088152, 0.0078233, 0.0051139, -0.0023332, -0.022577, -0.076875, -0.22202", \
                        "0.0087195, 0.0077152, 0.0049826, -0.0024670, -0.022681, -0.076955, -0.22206", \
                        "0.0087478, 0.0077218, 0.0049598, -0.0025076, -0.022694, -0.076934, -0.22201", \
                        "0.0090903, 0.0080427, 0.0052455, -0.0022546, -0.022440, -0.076649, -0.22171");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095121, 0.10657, 0.13447, 0.20501, 0.39084, 0.88599, 2.2079", \
                        "0.10055, 0.11203, 0.13994, 0.21054, 0.39633, 0.89149, 2.2134", \
                        "0.11289, 0.12430, 0.15219, 0.22285, 0.40879, 0.90388, 2.2258", \
                        "0.14160, 0.15294, 0.18077, 0.25158, 0.43777, 0.93305, 2.2549", \
                        "0.19647, 0.20837, 0.23677, 0.30783, 0.49421, 0.98964, 2.3117", \
                        "0.27826, 0.29180, 0.32199, 0.39390, 0.58095, 1.0765, 2.3986", \
                        "0.38991, 0.40781, 0.44359, 0.51846, 0.70545, 1.2019, 2.5238");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17924, 0.19307, 0.22314, 0.28654, 0.43183, 0.80491, 1.7987", \
                        "0.18297, 0.19678, 0.22686, 0.29030, 0.43560, 0.80862, 1.8025", \
                        "0.19345, 0.20728, 0.23732, 0.30076, 0.44605, 0.81912, 1.8130", \
                        "0.22080, 0.23463, 0.26460, 0.32802, 0.47341, 0.84649, 1.8403", \
                        "0.28765, 0.30137, 0.33128, 0.39476, 0.54033, 0.91363, 1.9076", \
                        "0.41374, 0.42871, 0.46071, 0.52729, 0.67521, 1.0486, 2.0426", \
                        "0.60302, 0.62172, 0.65920, 0.73106, 0.88335, 1.2615, 2.2556");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035231, 0.048262, 0.083763, 0.18131, 0.44412, 1.1466, 3.0227", \
                        "0.035313, 0.048293, 0.083673, 0.18152, 0.44429, 1.1467, 3.0225", \
                        "0.035392, 0.048252, 0.083825, 0.18139, 0.44420, 1.1467, 3.0227", \
                        "0.035436, 0.048486, 0.083912, 0.18148, 0.44431, 1.1467, 3.0226", \
                        "0.038973, 0.051253, 0.085490, 0.18179, 0.44434, 1.1467, 3.0225", \
                        "0.048057, 0.059229, 0.090748, 0.18442, 0.44525, 1.1468, 3.0227", \
                        "0.067022, 0.077840, 0.10550, 0.19049, 0.44707, 1.1485, 3.0229");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043940, 0.054692, 0.080797, 0.14620, 0.32373, 0.81709, 2.1478", \
                        "0.043910, 0.054712, 0.080856, 0.14624, 0.32378, 0.81712, 2.1478", \
                        "0.043893, 0.054737, 0.080871, 0.14625, 0.32377, 0.81706, 2.1478", \
                        "0.043936, 0.054768, 0.080957, 0.14631, 0.32377, 0.81712, 2.1479", \
                        "0.044262, 0.055172, 0.081282, 0.14651, 0.32382, 0.81698, 2.1478", \
                        "0.052460, 0.062880, 0.088635, 0.15309, 0.32697, 0.81715, 2.1477", \
                        "0.072104, 0.082459, 0.10631, 0.16578, 0.33620, 0.82376, 2.1487");
                }
            }
        }
    }
}
