/* gatelabs standard cells at ff_027C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_027C_1v95_vddl1v60") {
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0083320;
        leakage_power () {
            value : 0.0066798;
            when : "!A";
        }
        leakage_power () {
            value : 0.0099841;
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
            capacitance : 0.0020350;
            rise_capacitance : 0.0020350;
            fall_capacitance : 0.0020349;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11591;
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
                    values ("0.049302, 0.057335, 0.077688, 0.13022, 0.26943, 0.64080, 1.6324", \
                        "0.053107, 0.061130, 0.081501, 0.13414, 0.27343, 0.64483, 1.6364", \
                        "0.060893, 0.068866, 0.089239, 0.14211, 0.28151, 0.65302, 1.6446", \
                        "0.069702, 0.077784, 0.098327, 0.15143, 0.29102, 0.66257, 1.6542", \
                        "0.072861, 0.081234, 0.10188, 0.15503, 0.29511, 0.66684, 1.6585", \
                        "0.050806, 0.060409, 0.082080, 0.13521, 0.27527, 0.64757, 1.6393", \
                        "-0.049549, -0.036813, -0.010660, 0.044428, 0.18422, 0.55622, 1.5487");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068588, 0.074266, 0.087178, 0.11713, 0.19305, 0.39474, 0.93316", \
                        "0.074479, 0.080144, 0.093063, 0.12304, 0.19896, 0.40066, 0.93916", \
                        "0.089331, 0.094968, 0.10789, 0.13792, 0.21393, 0.41557, 0.95411", \
                        "0.12496, 0.13060, 0.14357, 0.17372, 0.24979, 0.45156, 0.99001", \
                        "0.19734, 0.20370, 0.21776, 0.24908, 0.32542, 0.52719, 1.0656", \
                        "0.32747, 0.33559, 0.35228, 0.38632, 0.46444, 0.66683, 1.2052", \
                        "0.56893, 0.57978, 0.60181, 0.64273, 0.72471, 0.92756, 1.4668");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026243, 0.036414, 0.063955, 0.13833, 0.33736, 0.86834, 2.2860", \
                        "0.026241, 0.036346, 0.064070, 0.13842, 0.33714, 0.86820, 2.2861", \
                        "0.026454, 0.036557, 0.064036, 0.13833, 0.33720, 0.86813, 2.2862", \
                        "0.027745, 0.037555, 0.064719, 0.13875, 0.33727, 0.86821, 2.2862", \
                        "0.030507, 0.039686, 0.065823, 0.13931, 0.33803, 0.86828, 2.2860", \
                        "0.037932, 0.046085, 0.069319, 0.14003, 0.33861, 0.86911, 2.2864", \
                        "0.053767, 0.061326, 0.081397, 0.14498, 0.33911, 0.86954, 2.2872");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019265, 0.024441, 0.037912, 0.074169, 0.17465, 0.44717, 1.1759", \
                        "0.019238, 0.024418, 0.037908, 0.074177, 0.17465, 0.44709, 1.1757", \
                        "0.019276, 0.024474, 0.037904, 0.074150, 0.17464, 0.44707, 1.1755", \
                        "0.019455, 0.024635, 0.037997, 0.074210, 0.17464, 0.44714, 1.1758", \
                        "0.023702, 0.028597, 0.041420, 0.076227, 0.17499, 0.44720, 1.1758", \
                        "0.032559, 0.037547, 0.049682, 0.082320, 0.17854, 0.44817, 1.1755", \
                        "0.047178, 0.053305, 0.066507, 0.096799, 0.18505, 0.45068, 1.1770");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0047217, 0.0058726, 0.0088205, 0.016494, 0.036857, 0.091215, 0.23636", \
                        "0.0045816, 0.0057237, 0.0086766, 0.016370, 0.036744, 0.091107, 0.23625", \
                        "0.0043545, 0.0054879, 0.0084438, 0.016167, 0.036570, 0.090945, 0.23609", \
                        "0.0041317, 0.0052527, 0.0082038, 0.015939, 0.036369, 0.090767, 0.23592", \
                        "0.0040056, 0.0051147, 0.0080464, 0.015780, 0.036232, 0.090665, 0.23584", \
                        "0.0041063, 0.0051968, 0.0081055, 0.015822, 0.036290, 0.090740, 0.23594", \
                        "0.0047675, 0.0058368, 0.0087091, 0.016386, 0.036838, 0.091303, 0.23653");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0094995, 0.0085076, 0.0057459, -0.0018219, -0.022163, -0.076516, -0.22166", \
                        "0.0093551, 0.0083607, 0.0056015, -0.0019614, -0.022298, -0.076652, -0.22180", \
                        "0.0092014, 0.0082032, 0.0054466, -0.0021014, -0.022427, -0.076774, -0.22192", \
                        "0.0090540, 0.0080487, 0.0053018, -0.0022157, -0.022509, -0.076841, -0.22198", \
                        "0.0089991, 0.0079845, 0.0052331, -0.0022588, -0.022515, -0.076823, -0.22195", \
                        "0.0091843, 0.0081534, 0.0053823, -0.0021091, -0.022334, -0.076615, -0.22172", \
                        "0.0099548, 0.0089059, 0.0061045, -0.0014112, -0.021631, -0.075883, -0.22098");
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
                    values ("0.049302, 0.057335, 0.077688, 0.13022, 0.26943, 0.64080, 1.6324", \
                        "0.053107, 0.061130, 0.081501, 0.13414, 0.27343, 0.64483, 1.6364", \
                        "0.060893, 0.068866, 0.089239, 0.14211, 0.28151, 0.65302, 1.6446", \
                        "0.069702, 0.077784, 0.098327, 0.15143, 0.29102, 0.66257, 1.6542", \
                        "0.072861, 0.081234, 0.10188, 0.15503, 0.29511, 0.66684, 1.6585", \
                        "0.050806, 0.060409, 0.082080, 0.13521, 0.27527, 0.64757, 1.6393", \
                        "-0.049549, -0.036813, -0.010660, 0.044428, 0.18422, 0.55622, 1.5487");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068588, 0.074266, 0.087178, 0.11713, 0.19305, 0.39474, 0.93316", \
                        "0.074479, 0.080144, 0.093063, 0.12304, 0.19896, 0.40066, 0.93916", \
                        "0.089331, 0.094968, 0.10789, 0.13792, 0.21393, 0.41557, 0.95411", \
                        "0.12496, 0.13060, 0.14357, 0.17372, 0.24979, 0.45156, 0.99001", \
                        "0.19734, 0.20370, 0.21776, 0.24908, 0.32542, 0.52719, 1.0656", \
                        "0.32747, 0.33559, 0.35228, 0.38632, 0.46444, 0.66683, 1.2052", \
                        "0.56893, 0.57978, 0.60181, 0.64273, 0.72471, 0.92756, 1.4668");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026243, 0.036414, 0.063955, 0.13833, 0.33736, 0.86834, 2.2860", \
                        "0.026241, 0.036346, 0.064070, 0.13842, 0.33714, 0.86820, 2.2861", \
                        "0.026454, 0.036557, 0.064036, 0.13833, 0.33720, 0.86813, 2.2862", \
                        "0.027745, 0.037555, 0.064719, 0.13875, 0.33727, 0.86821, 2.2862", \
                        "0.030507, 0.039686, 0.065823, 0.13931, 0.33803, 0.86828, 2.2860", \
                        "0.037932, 0.046085, 0.069319, 0.14003, 0.33861, 0.86911, 2.2864", \
                        "0.053767, 0.061326, 0.081397, 0.14498, 0.33911, 0.86954, 2.2872");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019265, 0.024441, 0.037912, 0.074169, 0.17465, 0.44717, 1.1759", \
                        "0.019238, 0.024418, 0.037908, 0.074177, 0.17465, 0.44709, 1.1757", \
                        "0.019276, 0.024474, 0.037904, 0.074150, 0.17464, 0.44707, 1.1755", \
                        "0.019455, 0.024635, 0.037997, 0.074210, 0.17464, 0.44714, 1.1758", \
                        "0.023702, 0.028597, 0.041420, 0.076227, 0.17499, 0.44720, 1.1758", \
                        "0.032559, 0.037547, 0.049682, 0.082320, 0.17854, 0.44817, 1.1755", \
                        "0.047178, 0.053305, 0.066507, 0.096799, 0.18505, 0.45068, 1.1770");
                }
            }
        }
    }
}
