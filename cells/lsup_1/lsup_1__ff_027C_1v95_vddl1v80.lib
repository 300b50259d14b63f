/* gatelabs standard cells at ff_027C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_027C_1v95_vddl1v80") {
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
    operating_conditions ("ff_027C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.039586;
        leakage_power () {
            value : 0.042195;
            when : "!A";
        }
        leakage_power () {
            value : 0.036977;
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
            capacitance : 0.0048536;
            rise_capacitance : 0.0048537;
            fall_capacitance : 0.0048535;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14605;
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
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037149, 0.044046, 0.061541, 0.10535, 0.21934, 0.52206, 1.3297", \
                        "0.041811, 0.048631, 0.066038, 0.10989, 0.22404, 0.52685, 1.3346", \
                        "0.051279, 0.057951, 0.075181, 0.11903, 0.23340, 0.53635, 1.3442", \
                        "0.065557, 0.072352, 0.089559, 0.13328, 0.24769, 0.55086, 1.3589", \
                        "0.085647, 0.093239, 0.11081, 0.15429, 0.26854, 0.57184, 1.3800", \
                        "0.11231, 0.12208, 0.14203, 0.18527, 0.29871, 0.60183, 1.4101", \
                        "0.14980, 0.16130, 0.18456, 0.22855, 0.34029, 0.64211, 1.4501");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16901, 0.17497, 0.18767, 0.21243, 0.26124, 0.37142, 0.65606", \
                        "0.17059, 0.17657, 0.18924, 0.21398, 0.26279, 0.37292, 0.65762", \
                        "0.18046, 0.18639, 0.19905, 0.22378, 0.27256, 0.38276, 0.66730", \
                        "0.20621, 0.21216, 0.22480, 0.24951, 0.29832, 0.40850, 0.69316", \
                        "0.24978, 0.25572, 0.26838, 0.29311, 0.34191, 0.45210, 0.73662", \
                        "0.31721, 0.32319, 0.33590, 0.36071, 0.40974, 0.52045, 0.80545", \
                        "0.43848, 0.44448, 0.45724, 0.48219, 0.53142, 0.64218, 0.92764");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020429, 0.029083, 0.051739, 0.11185, 0.27323, 0.70484, 1.8577", \
                        "0.020444, 0.029096, 0.051738, 0.11184, 0.27323, 0.70487, 1.8578", \
                        "0.020867, 0.029292, 0.051816, 0.11183, 0.27310, 0.70485, 1.8577", \
                        "0.022807, 0.030761, 0.052576, 0.11207, 0.27325, 0.70490, 1.8580", \
                        "0.028380, 0.035309, 0.054955, 0.11275, 0.27340, 0.70495, 1.8581", \
                        "0.038752, 0.045585, 0.062175, 0.11457, 0.27373, 0.70518, 1.8577", \
                        "0.050280, 0.057896, 0.073022, 0.11892, 0.27386, 0.70511, 1.8582");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022706, 0.026778, 0.035892, 0.055841, 0.10403, 0.23731, 0.61128", \
                        "0.022706, 0.026776, 0.035888, 0.055839, 0.10406, 0.23726, 0.61126", \
                        "0.022708, 0.026781, 0.035920, 0.055837, 0.10405, 0.23731, 0.61121", \
                        "0.022702, 0.026776, 0.035920, 0.055867, 0.10405, 0.23731, 0.61124", \
                        "0.022792, 0.026883, 0.036011, 0.055911, 0.10409, 0.23729, 0.61116", \
                        "0.022828, 0.026968, 0.036128, 0.056172, 0.10457, 0.23807, 0.61154", \
                        "0.023072, 0.027198, 0.036419, 0.056495, 0.10486, 0.23825, 0.61246");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029128, 0.030861, 0.035363, 0.046944, 0.077291, 0.15813, 0.37374", \
                        "0.029172, 0.030880, 0.035351, 0.046961, 0.077381, 0.15819, 0.37384", \
                        "0.029621, 0.031286, 0.035711, 0.047319, 0.077796, 0.15869, 0.37434", \
                        "0.031447, 0.033055, 0.037401, 0.048934, 0.079443, 0.16041, 0.37608", \
                        "0.036199, 0.037742, 0.041944, 0.053369, 0.083815, 0.16481, 0.38057", \
                        "0.047128, 0.048588, 0.052627, 0.063802, 0.094060, 0.17497, 0.39079", \
                        "0.071131, 0.072457, 0.076311, 0.087189, 0.11702, 0.19761, 0.41336");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050750, 0.049149, 0.045012, 0.033911, 0.0038673, -0.076742, -0.29236", \
                        "0.049451, 0.047848, 0.043686, 0.032588, 0.0025652, -0.078102, -0.29375", \
                        "0.048560, 0.046945, 0.042783, 0.031681, 0.0016266, -0.079021, -0.29456", \
                        "0.048636, 0.047029, 0.042867, 0.031749, 0.0016973, -0.078960, -0.29451", \
                        "0.049935, 0.048315, 0.044142, 0.033022, 0.0029776, -0.077664, -0.29324", \
                        "0.052862, 0.051259, 0.047079, 0.035950, 0.0058936, -0.074747, -0.29026", \
                        "0.060264, 0.058661, 0.054480, 0.043323, 0.013274, -0.067356, -0.28289");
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
                    values ("0.037149, 0.044046, 0.061541, 0.10535, 0.21934, 0.52206, 1.3297", \
                        "0.041811, 0.048631, 0.066038, 0.10989, 0.22404, 0.52685, 1.3346", \
                        "0.051279, 0.057951, 0.075181, 0.11903, 0.23340, 0.53635, 1.3442", \
                        "0.065557, 0.072352, 0.089559, 0.13328, 0.24769, 0.55086, 1.3589", \
                        "0.085647, 0.093239, 0.11081, 0.15429, 0.26854, 0.57184, 1.3800", \
                        "0.11231, 0.12208, 0.14203, 0.18527, 0.29871, 0.60183, 1.4101", \
                        "0.14980, 0.16130, 0.18456, 0.22855, 0.34029, 0.64211, 1.4501");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16901, 0.17497, 0.18767, 0.21243, 0.26124, 0.37142, 0.65606", \
                        "0.17059, 0.17657, 0.18924, 0.21398, 0.26279, 0.37292, 0.65762", \
                        "0.18046, 0.18639, 0.19905, 0.22378, 0.27256, 0.38276, 0.66730", \
                        "0.20621, 0.21216, 0.22480, 0.24951, 0.29832, 0.40850, 0.69316", \
                        "0.24978, 0.25572, 0.26838, 0.29311, 0.34191, 0.45210, 0.73662", \
                        "0.31721, 0.32319, 0.33590, 0.36071, 0.40974, 0.52045, 0.80545", \
                        "0.43848, 0.44448, 0.45724, 0.48219, 0.53142, 0.64218, 0.92764");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020429, 0.029083, 0.051739, 0.11185, 0.27323, 0.70484, 1.8577", \
                        "0.020444, 0.029096, 0.051738, 0.11184, 0.27323, 0.70487, 1.8578", \
                        "0.020867, 0.029292, 0.051816, 0.11183, 0.27310, 0.70485, 1.8577", \
                        "0.022807, 0.030761, 0.052576, 0.11207, 0.27325, 0.70490, 1.8580", \
                        "0.028380, 0.035309, 0.054955, 0.11275, 0.27340, 0.70495, 1.8581", \
                        "0.038752, 0.045585, 0.062175, 0.11457, 0.27373, 0.70518, 1.8577", \
                        "0.050280, 0.057896, 0.073022, 0.11892, 0.27386, 0.70511, 1.8582");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022706, 0.026778, 0.035892, 0.055841, 0.10403, 0.23731, 0.61128", \
                        "0.022706, 0.026776, 0.035888, 0.055839, 0.10406, 0.23726, 0.61126", \
                        "0.022708, 0.026781, 0.035920, 0.055837, 0.10405, 0.23731, 0.61121", \
                        "0.022702, 0.026776, 0.035920, 0.055867, 0.10405, 0.23731, 0.61124", \
                        "0.022792, 0.026883, 0.036011, 0.055911, 0.10409, 0.23729, 0.61116", \
                        "0.022828, 0.026968, 0.036128, 0.056172, 0.10457, 0.23807, 0.61154", \
                        "0.023072, 0.027198, 0.036419, 0.056495, 0.10486, 0.23825, 0.61246");
                }
            }
        }
    }
}
