/* gatelabs standard cells at tt_n40C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_n40C_1v80_vddl1v20") {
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
    nom_temperature : -40.000;
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
        cell_leakage_power : 0.0031532;
        leakage_power () {
            value : 0.0028860;
            when : "!A";
        }
        leakage_power () {
            value : 0.0034203;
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
            capacitance : 0.0018245;
            rise_capacitance : 0.0018244;
            fall_capacitance : 0.0018245;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.020341;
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
                    values ("0.15990, 0.20048, 0.30659, 0.58785, 1.3390, 3.3458, 8.7054", \
                        "0.16388, 0.20468, 0.31141, 0.59321, 1.3445, 3.3512, 8.7110", \
                        "0.17431, 0.21525, 0.32257, 0.60526, 1.3569, 3.3636, 8.7232", \
                        "0.19546, 0.23627, 0.34375, 0.62718, 1.3795, 3.3864, 8.7459", \
                        "0.22619, 0.26730, 0.37454, 0.65826, 1.4114, 3.4187, 8.7780", \
                        "0.26356, 0.30446, 0.41262, 0.69740, 1.4509, 3.4589, 8.8186", \
                        "0.29813, 0.33873, 0.44603, 0.73072, 1.4864, 3.4948, 8.8549");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.32160, 0.33585, 0.36723, 0.43622, 0.60300, 1.0423, 2.2154", \
                        "0.32711, 0.34133, 0.37269, 0.44170, 0.60845, 1.0478, 2.2209", \
                        "0.34520, 0.35933, 0.39072, 0.45975, 0.62648, 1.0657, 2.2390", \
                        "0.39339, 0.40756, 0.43881, 0.50783, 0.67465, 1.1139, 2.2871", \
                        "0.50932, 0.52353, 0.55487, 0.62392, 0.79073, 1.2299, 2.4031", \
                        "0.78042, 0.79464, 0.82603, 0.89525, 1.0620, 1.5013, 2.6744", \
                        "1.4091, 1.4233, 1.4548, 1.5242, 1.6913, 2.1305, 3.3035");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13753, 0.19335, 0.34263, 0.74158, 1.8070, 4.6522, 12.250", \
                        "0.13761, 0.19331, 0.34269, 0.74159, 1.8070, 4.6522, 12.250", \
                        "0.13741, 0.19338, 0.34268, 0.74160, 1.8070, 4.6522, 12.250", \
                        "0.13758, 0.19335, 0.34272, 0.74160, 1.8070, 4.6522, 12.250", \
                        "0.13980, 0.19510, 0.34333, 0.74160, 1.8070, 4.6522, 12.250", \
                        "0.14071, 0.19651, 0.34637, 0.74360, 1.8070, 4.6522, 12.250", \
                        "0.14218, 0.19770, 0.34671, 0.74632, 1.8098, 4.6522, 12.250");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059208, 0.070384, 0.098456, 0.17299, 0.38345, 0.96724, 2.5346", \
                        "0.059232, 0.070252, 0.098456, 0.17299, 0.38345, 0.96726, 2.5346", \
                        "0.059153, 0.070240, 0.098423, 0.17296, 0.38345, 0.96723, 2.5347", \
                        "0.059220, 0.070285, 0.098339, 0.17298, 0.38345, 0.96719, 2.5347", \
                        "0.059235, 0.070374, 0.098467, 0.17294, 0.38340, 0.96730, 2.5347", \
                        "0.059326, 0.070563, 0.098524, 0.17296, 0.38341, 0.96729, 2.5345", \
                        "0.059727, 0.070897, 0.098807, 0.17303, 0.38344, 0.96719, 2.5347");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0022706, 0.0028858, 0.0044969, 0.0087761, 0.020156, 0.041003, 0.13242", \
                        "0.0022401, 0.0028605, 0.0044836, 0.0087724, 0.020156, 0.041040, 0.13242", \
                        "0.0021991, 0.0028221, 0.0044563, 0.0087611, 0.020152, 0.041125, 0.13241", \
                        "0.0021578, 0.0027787, 0.0044161, 0.0087343, 0.020143, 0.041360, 0.13240", \
                        "0.0021069, 0.0027257, 0.0043613, 0.0086861, 0.020122, 0.042023, 0.13238", \
                        "0.0020425, 0.0026589, 0.0042903, 0.0086158, 0.020082, 0.043629, 0.13234", \
                        "0.0019788, 0.0025921, 0.0042179, 0.0085400, 0.020025, 0.046662, 0.13229");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0054727, 0.0048955, 0.0033130, -0.00097103, -0.012428, -0.043011, -0.12466", \
                        "0.0053979, 0.0048197, 0.0032377, -0.0010453, -0.012502, -0.043083, -0.12473", \
                        "0.0053255, 0.0047460, 0.0031628, -0.0011192, -0.012576, -0.043157, -0.12481", \
                        "0.0052673, 0.0046884, 0.0031058, -0.0011726, -0.012629, -0.043211, -0.12486", \
                        "0.0052247, 0.0046444, 0.0030655, -0.0012099, -0.012665, -0.043248, -0.12490", \
                        "0.0051805, 0.0046009, 0.0030229, -0.0012427, -0.012689, -0.043272, -0.12492", \
                        "0.0051300, 0.0045469, 0.0029706, -0.0012850, -0.012716, -0.043289, -0.12494");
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
                    values ("0.15990, 0.20048, 0.30659, 0.58785, 1.3390, 3.3458, 8.7054", \
                        "0.16388, 0.20468, 0.31141, 0.59321, 1.3445, 3.3512, 8.7110", \
                        "0.17431, 0.21525, 0.32257, 0.60526, 1.3569, 3.3636, 8.7232", \
                        "0.19546, 0.23627, 0.34375, 0.62718, 1.3795, 3.3864, 8.7459", \
                        "0.22619, 0.26730, 0.37454, 0.65826, 1.4114, 3.4187, 8.7780", \
                        "0.26356, 0.30446, 0.41262, 0.69740, 1.4509, 3.4589, 8.8186", \
                        "0.29813, 0.33873, 0.44603, 0.73072, 1.4864, 3.4948, 8.8549");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.32160, 0.33585, 0.36723, 0.43622, 0.60300, 1.0423, 2.2154", \
                        "0.32711, 0.34133, 0.37269, 0.44170, 0.60845, 1.0478, 2.2209", \
                        "0.34520, 0.35933, 0.39072, 0.45975, 0.62648, 1.0657, 2.2390", \
                        "0.39339, 0.40756, 0.43881, 0.50783, 0.67465, 1.1139, 2.2871", \
                        "0.50932, 0.52353, 0.55487, 0.62392, 0.79073, 1.2299, 2.4031", \
                        "0.78042, 0.79464, 0.82603, 0.89525, 1.0620, 1.5013, 2.6744", \
                        "1.4091, 1.4233, 1.4548, 1.5242, 1.6913, 2.1305, 3.3035");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13753, 0.19335, 0.34263, 0.74158, 1.8070, 4.6522, 12.250", \
                        "0.13761, 0.19331, 0.34269, 0.74159, 1.8070, 4.6522, 12.250", \
                        "0.13741, 0.19338, 0.34268, 0.74160, 1.8070, 4.6522, 12.250", \
                        "0.13758, 0.19335, 0.34272, 0.74160, 1.8070, 4.6522, 12.250", \
                        "0.13980, 0.19510, 0.34333, 0.74160, 1.8070, 4.6522, 12.250", \
                        "0.14071, 0.19651, 0.34637, 0.74360, 1.8070, 4.6522, 12.250", \
                        "0.14218, 0.19770, 0.34671, 0.74632, 1.8098, 4.6522, 12.250");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059208, 0.070384, 0.098456, 0.17299, 0.38345, 0.96724, 2.5346", \
                        "0.059232, 0.070252, 0.098456, 0.17299, 0.38345, 0.96726, 2.5346", \
                        "0.059153, 0.070240, 0.098423, 0.17296, 0.38345, 0.96723, 2.5347", \
                        "0.059220, 0.070285, 0.098339, 0.17298, 0.38345, 0.96719, 2.5347", \
                        "0.059235, 0.070374, 0.098467, 0.17294, 0.38340, 0.96730, 2.5347", \
                        "0.059326, 0.070563, 0.098524, 0.17296, 0.38341, 0.96729, 2.5345", \
                        "0.059727, 0.070897, 0.098807, 0.17303, 0.38344, 0.96719, 2.5347");
                }
            }
        }
    }
}
