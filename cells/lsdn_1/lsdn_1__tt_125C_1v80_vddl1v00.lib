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
            capacitance : 0.0018409;
            rise_capacitance : 0.0018412;
            fall_capacitance : 0.0018406;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.033842;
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
                    values ("0.12323, 0.14835, 0.21438, 0.39025, 0.86043, 2.1166, 5.4712", \
                        "0.12741, 0.15272, 0.21910, 0.39513, 0.86529, 2.1214, 5.4760", \
                        "0.13679, 0.16254, 0.22939, 0.40575, 0.87597, 2.1320, 5.4866", \
                        "0.15344, 0.17922, 0.24651, 0.42342, 0.89388, 2.1499, 5.5044", \
                        "0.17022, 0.19660, 0.26514, 0.44250, 0.91331, 2.1695, 5.5240", \
                        "0.17422, 0.20048, 0.26874, 0.44804, 0.92021, 2.1765, 5.5311", \
                        "0.12232, 0.14906, 0.21737, 0.39608, 0.86984, 2.1279, 5.4823");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27812, 0.29828, 0.34546, 0.45923, 0.75406, 1.5395, 3.6367", \
                        "0.28355, 0.30373, 0.35090, 0.46473, 0.75962, 1.5451, 3.6424", \
                        "0.30033, 0.32044, 0.36767, 0.48151, 0.77635, 1.5618, 3.6592", \
                        "0.34494, 0.36502, 0.41218, 0.52609, 0.82101, 1.6065, 3.7037", \
                        "0.45293, 0.47297, 0.52022, 0.63429, 0.92929, 1.7147, 3.8120", \
                        "0.70589, 0.72590, 0.77324, 0.88757, 1.1829, 1.9685, 4.0658", \
                        "1.2884, 1.3088, 1.3566, 1.4715, 1.7674, 2.5533, 4.6506");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.089387, 0.12356, 0.21548, 0.46129, 1.1181, 2.8720, 7.5558", \
                        "0.089285, 0.12372, 0.21552, 0.46125, 1.1181, 2.8721, 7.5558", \
                        "0.089315, 0.12359, 0.21554, 0.46136, 1.1181, 2.8720, 7.5558", \
                        "0.089336, 0.12365, 0.21557, 0.46123, 1.1181, 2.8721, 7.5558", \
                        "0.092016, 0.12656, 0.21763, 0.46172, 1.1181, 2.8721, 7.5557", \
                        "0.093597, 0.12717, 0.21889, 0.46479, 1.1195, 2.8721, 7.5559", \
                        "0.099415, 0.13140, 0.22053, 0.46572, 1.1228, 2.8739, 7.5559");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074401, 0.094157, 0.14671, 0.29011, 0.68445, 1.7464, 4.5832", \
                        "0.074408, 0.094263, 0.14671, 0.29010, 0.68444, 1.7464, 4.5831", \
                        "0.074464, 0.094256, 0.14668, 0.29002, 0.68444, 1.7463, 4.5831", \
                        "0.074356, 0.094291, 0.14670, 0.29014, 0.68443, 1.7463, 4.5832", \
                        "0.074464, 0.094294, 0.14668, 0.29002, 0.68438, 1.7464, 4.5831", \
                        "0.074957, 0.094521, 0.14697, 0.29006, 0.68440, 1.7464, 4.5832", \
                        "0.077599, 0.096768, 0.14832, 0.29058, 0.68452, 1.7465, 4.5832");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0015966, 0.0020173, 0.0031283, 0.0060969, 0.014039, 0.034692, 0.083093", \
                        "0.0015776, 0.0020028, 0.0031197, 0.0060907, 0.014032, 0.034689, 0.083106", \
                        "0.0015410, 0.0019715, 0.0030981, 0.0060760, 0.014019, 0.034683, 0.083138", \
                        "0.0014896, 0.0019220, 0.0030560, 0.0060444, 0.013991, 0.034678, 0.083239", \
                        "0.0014176, 0.0018502, 0.0029890, 0.0059859, 0.013943, 0.034691, 0.083549", \
                        "0.0013375, 0.0017696, 0.0029072, 0.0059084, 0.013875, 0.034759, 0.084369", \
                        "0.0012687, 0.0016975, 0.0028334, 0.0058354, 0.013811, 0.034893, 0.086158");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0043011, 0.0039112, 0.0028289, -0.00013171, -0.0080821, -0.029317, -0.086017", \
                        "0.0042308, 0.0038432, 0.0027603, -0.00019910, -0.0081487, -0.029383, -0.086083", \
                        "0.0041558, 0.0037657, 0.0026840, -0.00027632, -0.0082250, -0.029460, -0.086160", \
                        "0.0040901, 0.0036992, 0.0026190, -0.00033979, -0.0082872, -0.029522, -0.086222", \
                        "0.0040385, 0.0036464, 0.0025655, -0.00038832, -0.0083329, -0.029567, -0.086265", \
                        "0.0039832, 0.0035883, 0.0025076, -0.00043655, -0.0083692, -0.029597, -0.086297", \
                        "0.0039229, 0.0035257, 0.0024461, -0.00048931, -0.0084080, -0.029627, -0.086320");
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
                    values ("0.12323, 0.14835, 0.21438, 0.39025, 0.86043, 2.1166, 5.4712", \
                        "0.12741, 0.15272, 0.21910, 0.39513, 0.86529, 2.1214, 5.4760", \
                        "0.13679, 0.16254, 0.22939, 0.40575, 0.87597, 2.1320, 5.4866", \
                        "0.15344, 0.17922, 0.24651, 0.42342, 0.89388, 2.1499, 5.5044", \
                        "0.17022, 0.19660, 0.26514, 0.44250, 0.91331, 2.1695, 5.5240", \
                        "0.17422, 0.20048, 0.26874, 0.44804, 0.92021, 2.1765, 5.5311", \
                        "0.12232, 0.14906, 0.21737, 0.39608, 0.86984, 2.1279, 5.4823");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27812, 0.29828, 0.34546, 0.45923, 0.75406, 1.5395, 3.6367", \
                        "0.28355, 0.30373, 0.35090, 0.46473, 0.75962, 1.5451, 3.6424", \
                        "0.30033, 0.32044, 0.36767, 0.48151, 0.77635, 1.5618, 3.6592", \
                        "0.34494, 0.36502, 0.41218, 0.52609, 0.82101, 1.6065, 3.7037", \
                        "0.45293, 0.47297, 0.52022, 0.63429, 0.92929, 1.7147, 3.8120", \
                        "0.70589, 0.72590, 0.77324, 0.88757, 1.1829, 1.9685, 4.0658", \
                        "1.2884, 1.3088, 1.3566, 1.4715, 1.7674, 2.5533, 4.6506");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.089387, 0.12356, 0.21548, 0.46129, 1.1181, 2.8720, 7.5558", \
                        "0.089285, 0.12372, 0.21552, 0.46125, 1.1181, 2.8721, 7.5558", \
                        "0.089315, 0.12359, 0.21554, 0.46136, 1.1181, 2.8720, 7.5558", \
                        "0.089336, 0.12365, 0.21557, 0.46123, 1.1181, 2.8721, 7.5558", \
                        "0.092016, 0.12656, 0.21763, 0.46172, 1.1181, 2.8721, 7.5557", \
                        "0.093597, 0.12717, 0.21889, 0.46479, 1.1195, 2.8721, 7.5559", \
                        "0.099415, 0.13140, 0.22053, 0.46572, 1.1228, 2.8739, 7.5559");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074401, 0.094157, 0.14671, 0.29011, 0.68445, 1.7464, 4.5832", \
                        "0.074408, 0.094263, 0.14671, 0.29010, 0.68444, 1.7464, 4.5831", \
                        "0.074464, 0.094256, 0.14668, 0.29002, 0.68444, 1.7463, 4.5831", \
                        "0.074356, 0.094291, 0.14670, 0.29014, 0.68443, 1.7463, 4.5832", \
                        "0.074464, 0.094294, 0.14668, 0.29002, 0.68438, 1.7464, 4.5831", \
                        "0.074957, 0.094521, 0.14697, 0.29006, 0.68440, 1.7464, 4.5832", \
                        "0.077599, 0.096768, 0.14832, 0.29058, 0.68452, 1.7465, 4.5832");
                }
            }
        }
    }
}
