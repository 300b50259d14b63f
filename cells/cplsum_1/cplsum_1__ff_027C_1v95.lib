/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ff_027C_1v95") {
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.056740;
        leakage_power () {
            value : 0.060418;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.074755;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.044459;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.047328;
            when : "CIN&H";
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
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0082910;
            rise_capacitance : 0.0049851;
            fall_capacitance : 0.011597;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010472;
            rise_capacitance : 0.0010466;
            fall_capacitance : 0.0010478;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00057817;
            rise_capacitance : 0.00057869;
            fall_capacitance : 0.00057765;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.090237;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11112, 0.12358, 0.15583, 0.23837, 0.44960, 1.0024, 2.4717", \
                        "0.11458, 0.12703, 0.15922, 0.24167, 0.45295, 1.0058, 2.4752", \
                        "0.12254, 0.13489, 0.16680, 0.24882, 0.46016, 1.0135, 2.4831", \
                        "0.14172, 0.15383, 0.18511, 0.26619, 0.47743, 1.0317, 2.5021", \
                        "0.19344, 0.20624, 0.23618, 0.30712, 0.51782, 1.0729, 2.5446", \
                        "0.34421, 0.36142, 0.40243, 0.49184, 0.67985, 1.1654, 2.6378", \
                        "0.66540, 0.68801, 0.74240, 0.86365, 1.1104, 1.6104, 2.9032");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097213, 0.10419, 0.12115, 0.16181, 0.26095, 0.50524, 1.1059", \
                        "0.10094, 0.10793, 0.12491, 0.16560, 0.26472, 0.50903, 1.1097", \
                        "0.11174, 0.11871, 0.13565, 0.17636, 0.27552, 0.51983, 1.1204", \
                        "0.13904, 0.14592, 0.16282, 0.20361, 0.30292, 0.54725, 1.1478", \
                        "0.19129, 0.19822, 0.21523, 0.25647, 0.35624, 0.60112, 1.2023", \
                        "0.28651, 0.29365, 0.31081, 0.35161, 0.45181, 0.69993, 1.3038", \
                        "0.47765, 0.48555, 0.50379, 0.54491, 0.64387, 0.89054, 1.5025");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056271, 0.069376, 0.10459, 0.19964, 0.45483, 1.1371, 2.9593", \
                        "0.056344, 0.069436, 0.10483, 0.19993, 0.45504, 1.1372, 2.9596", \
                        "0.056324, 0.069392, 0.10469, 0.19980, 0.45502, 1.1372, 2.9593", \
                        "0.056548, 0.069554, 0.10482, 0.19984, 0.45496, 1.1372, 2.9593", \
                        "0.064566, 0.076260, 0.10667, 0.20075, 0.45510, 1.1370, 2.9593", \
                        "0.083219, 0.098886, 0.13697, 0.21906, 0.45725, 1.1373, 2.9596", \
                        "0.10112, 0.12209, 0.17211, 0.28387, 0.51028, 1.1417, 2.9596");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035489, 0.041842, 0.058476, 0.10043, 0.20083, 0.43698, 1.0096", \
                        "0.035516, 0.041850, 0.058475, 0.10045, 0.20087, 0.43701, 1.0096", \
                        "0.035541, 0.041871, 0.058493, 0.10045, 0.20079, 0.43699, 1.0096", \
                        "0.041614, 0.047726, 0.063246, 0.10179, 0.20082, 0.43698, 1.0095", \
                        "0.058296, 0.064668, 0.079670, 0.11502, 0.20475, 0.43731, 1.0098", \
                        "0.090658, 0.099118, 0.11772, 0.15560, 0.23556, 0.44674, 1.0117", \
                        "0.14836, 0.16023, 0.18747, 0.24109, 0.33374, 0.51571, 1.0305");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030515, 0.033691, 0.041938, 0.063011, 0.12106, 0.27526, 0.68472", \
                        "0.030895, 0.034047, 0.042214, 0.063226, 0.12100, 0.27513, 0.68439", \
                        "0.032845, 0.035893, 0.043906, 0.064835, 0.12137, 0.27566, 0.68502", \
                        "0.038856, 0.041914, 0.049882, 0.070705, 0.12543, 0.27886, 0.68850", \
                        "0.053331, 0.056772, 0.065428, 0.086921, 0.14195, 0.28855, 0.69868", \
                        "0.087016, 0.090914, 0.10075, 0.12479, 0.18244, 0.32816, 0.72333", \
                        "0.16352, 0.16816, 0.17969, 0.20734, 0.27224, 0.42493, 0.81183");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026265, 0.024756, 0.020653, 0.0094599, -0.020691, -0.10137, -0.31693", \
                        "0.025939, 0.024427, 0.020345, 0.0091354, -0.021001, -0.10170, -0.31731", \
                        "0.025685, 0.024170, 0.020067, 0.0088942, -0.021242, -0.10195, -0.31752", \
                        "0.025856, 0.024322, 0.020192, 0.0090472, -0.021055, -0.10172, -0.31727", \
                        "0.027269, 0.025691, 0.021512, 0.010337, -0.019760, -0.10037, -0.31592", \
                        "0.031528, 0.029888, 0.025607, 0.014329, -0.015785, -0.096410, -0.31186", \
                        "0.065510, 0.060861, 0.050269, 0.028488, -0.0051874, -0.085848, -0.30136");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!H";
                sdf_cond : "H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11112, 0.12358, 0.15583, 0.23837, 0.44960, 1.0024, 2.4717", \
                        "0.11458, 0.12703, 0.15922, 0.24167, 0.45295, 1.0058, 2.4752", \
                        "0.12254, 0.13489, 0.16680, 0.24882, 0.46016, 1.0135, 2.4831", \
                        "0.14172, 0.15383, 0.18511, 0.26619, 0.47743, 1.0317, 2.5021", \
                        "0.18235, 0.19473, 0.22632, 0.30712, 0.51782, 1.0729, 2.5446", \
                        "0.26115, 0.27429, 0.30746, 0.39108, 0.60554, 1.1634, 2.6378", \
                        "0.41466, 0.42928, 0.46544, 0.55466, 0.77978, 1.3546, 2.8415");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097213, 0.10419, 0.12115, 0.16181, 0.26095, 0.50524, 1.1059", \
                        "0.10094, 0.10793, 0.12491, 0.16560, 0.26472, 0.50903, 1.1097", \
                        "0.11174, 0.11871, 0.13565, 0.17636, 0.27552, 0.51983, 1.1204", \
                        "0.13904, 0.14592, 0.16282, 0.20361, 0.30292, 0.54725, 1.1478", \
                        "0.19129, 0.19822, 0.21523, 0.25647, 0.35624, 0.60112, 1.2023", \
                        "0.28651, 0.29365, 0.31081, 0.35161, 0.45181, 0.69993, 1.3038", \
                        "0.47765, 0.48555, 0.50379, 0.54491, 0.64387, 0.89054, 1.5025");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056271, 0.069376, 0.10459, 0.19964, 0.45483, 1.1371, 2.9593", \
                        "0.056344, 0.069436, 0.10483, 0.19993, 0.45504, 1.1372, 2.9596", \
                        "0.056324, 0.069392, 0.10469, 0.19980, 0.45502, 1.1372, 2.9593", \
                        "0.056548, 0.069554, 0.10482, 0.19984, 0.45496, 1.1372, 2.9593", \
                        "0.059165, 0.072063, 0.10667, 0.20075, 0.45510, 1.1370, 2.9593", \
                        "0.063037, 0.075831, 0.11044, 0.20421, 0.45725, 1.1373, 2.9596", \
                        "0.067687, 0.080869, 0.11500, 0.20905, 0.46325, 1.1417, 2.9596");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035489, 0.041842, 0.058476, 0.10043, 0.20076, 0.43697, 1.0096", \
                        "0.035516, 0.041850, 0.058475, 0.10045, 0.20077, 0.43697, 1.0096", \
                        "0.035541, 0.041871, 0.058493, 0.10045, 0.20074, 0.43696, 1.0096", \
                        "0.035862, 0.042110, 0.058642, 0.10051, 0.20082, 0.43698, 1.0095", \
                        "0.039472, 0.045217, 0.060952, 0.10194, 0.20148, 0.43731, 1.0098", \
                        "0.045785, 0.050827, 0.064748, 0.10364, 0.20351, 0.44090, 1.0117", \
                        "0.056712, 0.061440, 0.073788, 0.10829, 0.20364, 0.44106, 1.0208");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "H";
                sdf_cond : "H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066592, 0.077023, 0.10430, 0.17484, 0.35831, 0.84321, 2.1353", \
                        "0.072042, 0.082397, 0.10947, 0.17984, 0.36342, 0.84855, 2.1407", \
                        "0.085508, 0.095616, 0.12229, 0.19239, 0.37615, 0.86168, 2.1543", \
                        "0.11920, 0.12911, 0.15533, 0.22476, 0.40847, 0.89452, 2.1876", \
                        "0.19344, 0.20624, 0.23618, 0.30557, 0.48864, 0.97481, 2.2686", \
                        "0.34421, 0.36142, 0.40243, 0.49184, 0.67985, 1.1654, 2.4591", \
                        "0.66540, 0.68801, 0.74240, 0.86365, 1.1104, 1.6104, 2.9032");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043943, 0.050685, 0.067296, 0.10776, 0.20694, 0.45137, 1.0522", \
                        "0.040307, 0.047152, 0.063899, 0.10447, 0.20373, 0.44822, 1.0491", \
                        "0.037136, 0.044109, 0.060702, 0.10129, 0.20057, 0.44511, 1.0460", \
                        "0.031548, 0.039466, 0.057749, 0.099057, 0.19761, 0.44168, 1.0421", \
                        "0.014763, 0.024650, 0.047365, 0.094347, 0.19683, 0.43949, 1.0388", \
                        "-0.037544, -0.023961, 0.0073357, 0.070647, 0.19121, 0.44499, 1.0428", \
                        "-0.18100, -0.16162, -0.11774, -0.026632, 0.14224, 0.44507, 1.0684");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047180, 0.060347, 0.095092, 0.18816, 0.43548, 1.0966, 2.8621", \
                        "0.047311, 0.060402, 0.095070, 0.18802, 0.43544, 1.0967, 2.8621", \
                        "0.047290, 0.060439, 0.095088, 0.18791, 0.43549, 1.0966, 2.8623", \
                        "0.049050, 0.061187, 0.095353, 0.18818, 0.43559, 1.0967, 2.8624", \
                        "0.064566, 0.076260, 0.10537, 0.18992, 0.43560, 1.0965, 2.8624", \
                        "0.083219, 0.098886, 0.13697, 0.21906, 0.44095, 1.0968, 2.8622", \
                        "0.10112, 0.12209, 0.17211, 0.28387, 0.51028, 1.1067, 2.8626");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034450, 0.040918, 0.057909, 0.10032, 0.20083, 0.43698, 1.0096", \
                        "0.034744, 0.041306, 0.058145, 0.10041, 0.20087, 0.43701, 1.0096", \
                        "0.035228, 0.041759, 0.058402, 0.10028, 0.20079, 0.43699, 1.0096", \
                        "0.041614, 0.047726, 0.063246, 0.10179, 0.19990, 0.43652, 1.0094", \
                        "0.058296, 0.064668, 0.079670, 0.11502, 0.20475, 0.43468, 1.0083", \
                        "0.090658, 0.099118, 0.11772, 0.15560, 0.23556, 0.44674, 1.0049", \
                        "0.14836, 0.16023, 0.18747, 0.24109, 0.33374, 0.51571, 1.0305");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096938, 0.10932, 0.14117, 0.22237, 0.43173, 0.98336, 2.4522", \
                        "0.10122, 0.11356, 0.14530, 0.22638, 0.43583, 0.98761, 2.4565", \
                        "0.11288, 0.12504, 0.15637, 0.23709, 0.44681, 0.99909, 2.4684", \
                        "0.14177, 0.15367, 0.18444, 0.26436, 0.47392, 1.0270, 2.4969", \
                        "0.20212, 0.21426, 0.24532, 0.32501, 0.53402, 1.0874, 2.5582", \
                        "0.32274, 0.33575, 0.36858, 0.45152, 0.66427, 1.2200, 2.6927", \
                        "0.57060, 0.58524, 0.62151, 0.71112, 0.93618, 1.5088, 2.9929");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056469, 0.063246, 0.079873, 0.12022, 0.21916, 0.46335, 1.0639", \
                        "0.061409, 0.068206, 0.084871, 0.12525, 0.22423, 0.46847, 1.0690", \
                        "0.075567, 0.082391, 0.099154, 0.13971, 0.23883, 0.48310, 1.0838", \
                        "0.11308, 0.11997, 0.13688, 0.17772, 0.27723, 0.52189, 1.1228", \
                        "0.19592, 0.20507, 0.22576, 0.26877, 0.36899, 0.61451, 1.2165", \
                        "0.36055, 0.37351, 0.40327, 0.46430, 0.57828, 0.82568, 1.4297", \
                        "0.69718, 0.71492, 0.75627, 0.84294, 1.0080, 1.3014, 1.9104");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056335, 0.069475, 0.10474, 0.19992, 0.45503, 1.1372, 2.9593", \
                        "0.056268, 0.069336, 0.10482, 0.19984, 0.45499, 1.1371, 2.9596", \
                        "0.056272, 0.069486, 0.10483, 0.19964, 0.45502, 1.1371, 2.9596", \
                        "0.056483, 0.069539, 0.10483, 0.19993, 0.45504, 1.1372, 2.9594", \
                        "0.058420, 0.071287, 0.10602, 0.20002, 0.45509, 1.1372, 2.9596", \
                        "0.061494, 0.074247, 0.10872, 0.20253, 0.45580, 1.1373, 2.9595", \
                        "0.064878, 0.077610, 0.11200, 0.20608, 0.46065, 1.1395, 2.9598");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034783, 0.041307, 0.058218, 0.10037, 0.20078, 0.43696, 1.0096", \
                        "0.034737, 0.041282, 0.058207, 0.10037, 0.20078, 0.43700, 1.0095", \
                        "0.034772, 0.041338, 0.058263, 0.10044, 0.20082, 0.43702, 1.0096", \
                        "0.038036, 0.043785, 0.059702, 0.10115, 0.20115, 0.43714, 1.0096", \
                        "0.057668, 0.062963, 0.075718, 0.10920, 0.20314, 0.43793, 1.0101", \
                        "0.092097, 0.099869, 0.11709, 0.15366, 0.22893, 0.44245, 1.0117", \
                        "0.14127, 0.15205, 0.17587, 0.22554, 0.32133, 0.50817, 1.0212");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026148, 0.029608, 0.038567, 0.061364, 0.11984, 0.27357, 0.68266", \
                        "0.026545, 0.029985, 0.038902, 0.061659, 0.12018, 0.27396, 0.68308", \
                        "0.028242, 0.031622, 0.040394, 0.063028, 0.12165, 0.27562, 0.68487", \
                        "0.033578, 0.036873, 0.045467, 0.067847, 0.12645, 0.28072, 0.69023", \
                        "0.046045, 0.049355, 0.057938, 0.080231, 0.13867, 0.29308, 0.70294", \
                        "0.072668, 0.076098, 0.084936, 0.10765, 0.16667, 0.32164, 0.73209", \
                        "0.12943, 0.13313, 0.14253, 0.16633, 0.22721, 0.38509, 0.79815");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015338, 0.013799, 0.0096324, -0.0016172, -0.031802, -0.11251, -0.32806", \
                        "0.015432, 0.013905, 0.0097513, -0.0014819, -0.031654, -0.11235, -0.32790", \
                        "0.015968, 0.014435, 0.010287, -0.00090541, -0.031053, -0.11173, -0.32728", \
                        "0.017870, 0.016291, 0.012093, 0.00086349, -0.029273, -0.10994, -0.32548", \
                        "0.023269, 0.021612, 0.017235, 0.0057490, -0.024563, -0.10534, -0.32096", \
                        "0.035788, 0.034168, 0.029818, 0.018193, -0.012661, -0.094045, -0.31003", \
                        "0.063625, 0.062104, 0.057943, 0.046564, 0.015774, -0.066502, -0.28383");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN";
                sdf_cond : "CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070585, 0.081230, 0.10879, 0.17943, 0.36280, 0.84766, 2.1397", \
                        "0.074869, 0.085385, 0.11276, 0.18333, 0.36693, 0.85201, 2.1441", \
                        "0.085270, 0.095550, 0.12249, 0.19285, 0.37682, 0.86243, 2.1549", \
                        "0.10591, 0.11598, 0.14246, 0.21224, 0.39622, 0.88239, 2.1754", \
                        "0.14151, 0.15189, 0.17894, 0.24937, 0.43365, 0.92052, 2.2143", \
                        "0.20452, 0.21580, 0.24456, 0.31809, 0.50752, 0.99881, 2.2955", \
                        "0.32169, 0.33458, 0.36672, 0.44669, 0.64749, 1.1574, 2.4693");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056469, 0.063246, 0.079873, 0.12022, 0.21916, 0.46335, 1.0639", \
                        "0.061409, 0.068206, 0.084871, 0.12525, 0.22423, 0.46847, 1.0690", \
                        "0.075567, 0.082391, 0.099154, 0.13971, 0.23883, 0.48310, 1.0838", \
                        "0.11308, 0.11997, 0.13688, 0.17772, 0.27723, 0.52189, 1.1228", \
                        "0.19592, 0.20507, 0.22576, 0.26877, 0.36899, 0.61451, 1.2165", \
                        "0.36055, 0.37351, 0.40327, 0.46430, 0.57828, 0.82568, 1.4297", \
                        "0.69718, 0.71492, 0.75627, 0.84294, 1.0080, 1.3014, 1.9104");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047875, 0.060812, 0.095446, 0.18804, 0.43563, 1.0966, 2.8624", \
                        "0.047885, 0.060817, 0.095445, 0.18820, 0.43561, 1.0967, 2.8621", \
                        "0.047805, 0.060756, 0.095435, 0.18819, 0.43557, 1.0967, 2.8621", \
                        "0.048607, 0.061299, 0.095436, 0.18816, 0.43565, 1.0966, 2.8621", \
                        "0.051020, 0.063407, 0.097231, 0.18898, 0.43562, 1.0967, 2.8624", \
                        "0.055127, 0.067013, 0.10008, 0.19199, 0.43842, 1.0969, 2.8623", \
                        "0.059683, 0.071790, 0.10497, 0.19627, 0.44325, 1.1032, 2.8622");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034783, 0.041307, 0.058218, 0.10037, 0.20078, 0.43696, 1.0096", \
                        "0.034737, 0.041282, 0.058207, 0.10037, 0.20078, 0.43700, 1.0095", \
                        "0.034772, 0.041338, 0.058263, 0.10044, 0.20082, 0.43702, 1.0096", \
                        "0.038036, 0.043785, 0.059702, 0.10115, 0.20115, 0.43713, 1.0096", \
                        "0.057668, 0.062963, 0.075565, 0.10916, 0.20314, 0.43793, 1.0101", \
                        "0.092097, 0.099439, 0.11668, 0.15329, 0.22876, 0.44245, 1.0117", \
                        "0.14092, 0.15140, 0.17526, 0.22452, 0.32089, 0.50757, 1.0212");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "CIN";
                sdf_cond : "CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096938, 0.10932, 0.14117, 0.22237, 0.43173, 0.98336, 2.4522", \
                        "0.10122, 0.11356, 0.14530, 0.22638, 0.43583, 0.98761, 2.4565", \
                        "0.11288, 0.12504, 0.15637, 0.23709, 0.44681, 0.99909, 2.4684", \
                        "0.14177, 0.15367, 0.18444, 0.26436, 0.47392, 1.0270, 2.4969", \
                        "0.20212, 0.21426, 0.24532, 0.32501, 0.53402, 1.0874, 2.5582", \
                        "0.32274, 0.33575, 0.36858, 0.45152, 0.66427, 1.2200, 2.6927", \
                        "0.57060, 0.58524, 0.62151, 0.71112, 0.93618, 1.5088, 2.9929");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053252, 0.059897, 0.076364, 0.11665, 0.21565, 0.46000, 1.0606", \
                        "0.058505, 0.065177, 0.081686, 0.12202, 0.22104, 0.46535, 1.0659", \
                        "0.073344, 0.080072, 0.096686, 0.13718, 0.23635, 0.48071, 1.0814", \
                        "0.11157, 0.11836, 0.13511, 0.17585, 0.27537, 0.52017, 1.1210", \
                        "0.19437, 0.20353, 0.22427, 0.26721, 0.36735, 0.61291, 1.2149", \
                        "0.35877, 0.37184, 0.40159, 0.46260, 0.57665, 0.82400, 1.4280", \
                        "0.69492, 0.71268, 0.75402, 0.84073, 1.0058, 1.2994, 1.9082");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056335, 0.069475, 0.10474, 0.19992, 0.45503, 1.1372, 2.9593", \
                        "0.056268, 0.069336, 0.10482, 0.19984, 0.45499, 1.1371, 2.9596", \
                        "0.056272, 0.069486, 0.10483, 0.19964, 0.45502, 1.1371, 2.9596", \
                        "0.056483, 0.069539, 0.10483, 0.19993, 0.45504, 1.1372, 2.9594", \
                        "0.058420, 0.071287, 0.10602, 0.20002, 0.45509, 1.1372, 2.9596", \
                        "0.061494, 0.074247, 0.10872, 0.20253, 0.45580, 1.1373, 2.9595", \
                        "0.064878, 0.077610, 0.11200, 0.20608, 0.46065, 1.1395, 2.9598");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033387, 0.040115, 0.057434, 0.10008, 0.20072, 0.43696, 1.0095", \
                        "0.033429, 0.040143, 0.057449, 0.10009, 0.20073, 0.43696, 1.0095", \
                        "0.033725, 0.040384, 0.057597, 0.10016, 0.20076, 0.43698, 1.0096", \
                        "0.037705, 0.043391, 0.059210, 0.10085, 0.20106, 0.43714, 1.0096", \
                        "0.057663, 0.062930, 0.075718, 0.10920, 0.20302, 0.43788, 1.0101", \
                        "0.091950, 0.099869, 0.11709, 0.15366, 0.22893, 0.44242, 1.0116", \
                        "0.14127, 0.15205, 0.17587, 0.22554, 0.32133, 0.50817, 1.0212");
                }
            }
        }
    }
}
