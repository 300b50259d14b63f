/* gatelabs standard cells at tt_027C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_027C_1v80_vddl1v20") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v20";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.020420;
        leakage_power () {
            value : 0.021666;
            when : "!A";
        }
        leakage_power () {
            value : 0.019173;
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
            capacitance : 0.0045234;
            rise_capacitance : 0.0045243;
            fall_capacitance : 0.0045225;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10748;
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
                    values ("0.093564, 0.10360, 0.12772, 0.18576, 0.33604, 0.73415, 1.7964", \
                        "0.10071, 0.11077, 0.13486, 0.19292, 0.34323, 0.74136, 1.8036", \
                        "0.11755, 0.12756, 0.15159, 0.20965, 0.36001, 0.75823, 1.8204", \
                        "0.15806, 0.16796, 0.19179, 0.24969, 0.40022, 0.79868, 1.8611", \
                        "0.25569, 0.26550, 0.28910, 0.34674, 0.49731, 0.89605, 1.9587", \
                        "0.46847, 0.47946, 0.50382, 0.56127, 0.71145, 1.1103, 2.1732", \
                        "0.91561, 0.92966, 0.95714, 1.0148, 1.1644, 1.5630, 2.6260");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42878, 0.43671, 0.45358, 0.48691, 0.55447, 0.71004, 1.1139", \
                        "0.43323, 0.44114, 0.45802, 0.49137, 0.55891, 0.71448, 1.1184", \
                        "0.44708, 0.45506, 0.47191, 0.50524, 0.57274, 0.72834, 1.1322", \
                        "0.48576, 0.49370, 0.51058, 0.54385, 0.61136, 0.76692, 1.1708", \
                        "0.58255, 0.59050, 0.60735, 0.64057, 0.70798, 0.86348, 1.2673", \
                        "0.81214, 0.82012, 0.83695, 0.87021, 0.93764, 1.0931, 1.4968", \
                        "1.3256, 1.3335, 1.3504, 1.3836, 1.4511, 1.6066, 2.0102");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037856, 0.048375, 0.076156, 0.15356, 0.36623, 0.93693, 2.4623", \
                        "0.037870, 0.048373, 0.076199, 0.15355, 0.36623, 0.93703, 2.4625", \
                        "0.037946, 0.048377, 0.076166, 0.15359, 0.36622, 0.93698, 2.4623", \
                        "0.037902, 0.048382, 0.076197, 0.15362, 0.36603, 0.93686, 2.4624", \
                        "0.039077, 0.049057, 0.076445, 0.15354, 0.36630, 0.93684, 2.4625", \
                        "0.048743, 0.056909, 0.080333, 0.15434, 0.36636, 0.93712, 2.4623", \
                        "0.064945, 0.071448, 0.089924, 0.15688, 0.36664, 0.93738, 2.4625");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033785, 0.038858, 0.050673, 0.078505, 0.14886, 0.34317, 0.88315", \
                        "0.033790, 0.038874, 0.050681, 0.078559, 0.14882, 0.34315, 0.88295", \
                        "0.033797, 0.038873, 0.050702, 0.078565, 0.14886, 0.34313, 0.88299", \
                        "0.033754, 0.038908, 0.050658, 0.078559, 0.14891, 0.34312, 0.88310", \
                        "0.033736, 0.038897, 0.050718, 0.078554, 0.14893, 0.34319, 0.88358", \
                        "0.033736, 0.038822, 0.050719, 0.078573, 0.14882, 0.34317, 0.88352", \
                        "0.033787, 0.038889, 0.050717, 0.078521, 0.14884, 0.34323, 0.88347");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025091, 0.026509, 0.030285, 0.040152, 0.066071, 0.13495, 0.31868", \
                        "0.025036, 0.026456, 0.030228, 0.040100, 0.066025, 0.13490, 0.31863", \
                        "0.025119, 0.026532, 0.030295, 0.040161, 0.066103, 0.13499, 0.31872", \
                        "0.025882, 0.027279, 0.031002, 0.040841, 0.066801, 0.13573, 0.31949", \
                        "0.029274, 0.030650, 0.034329, 0.044127, 0.070099, 0.13910, 0.32291", \
                        "0.038000, 0.039323, 0.042936, 0.052650, 0.078556, 0.14761, 0.33149", \
                        "0.055952, 0.057239, 0.060774, 0.070377, 0.096180, 0.16512, 0.34907");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037440, 0.036157, 0.032706, 0.023317, -0.0022137, -0.070929, -0.25462", \
                        "0.036958, 0.035672, 0.032222, 0.022838, -0.0027043, -0.071411, -0.25510", \
                        "0.036336, 0.035055, 0.031598, 0.022210, -0.0033355, -0.072047, -0.25573", \
                        "0.035754, 0.034467, 0.031007, 0.021609, -0.0039459, -0.072650, -0.25633", \
                        "0.035321, 0.034024, 0.030568, 0.021159, -0.0044004, -0.073106, -0.25678", \
                        "0.035021, 0.033725, 0.030265, 0.020858, -0.0046968, -0.073401, -0.25708", \
                        "0.037348, 0.036065, 0.032597, 0.023188, -0.0023732, -0.071057, -0.25474");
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
                    values ("0.093564, 0.10360, 0.12772, 0.18576, 0.33604, 0.73415, 1.7964", \
                        "0.10071, 0.11077, 0.13486, 0.19292, 0.34323, 0.74136, 1.8036", \
                        "0.11755, 0.12756, 0.15159, 0.20965, 0.36001, 0.75823, 1.8204", \
                        "0.15806, 0.16796, 0.19179, 0.24969, 0.40022, 0.79868, 1.8611", \
                        "0.25569, 0.26550, 0.28910, 0.34674, 0.49731, 0.89605, 1.9587", \
                        "0.46847, 0.47946, 0.50382, 0.56127, 0.71145, 1.1103, 2.1732", \
                        "0.91561, 0.92966, 0.95714, 1.0148, 1.1644, 1.5630, 2.6260");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42878, 0.43671, 0.45358, 0.48691, 0.55447, 0.71004, 1.1139", \
                        "0.43323, 0.44114, 0.45802, 0.49137, 0.55891, 0.71448, 1.1184", \
                        "0.44708, 0.45506, 0.47191, 0.50524, 0.57274, 0.72834, 1.1322", \
                        "0.48576, 0.49370, 0.51058, 0.54385, 0.61136, 0.76692, 1.1708", \
                        "0.58255, 0.59050, 0.60735, 0.64057, 0.70798, 0.86348, 1.2673", \
                        "0.81214, 0.82012, 0.83695, 0.87021, 0.93764, 1.0931, 1.4968", \
                        "1.3256, 1.3335, 1.3504, 1.3836, 1.4511, 1.6066, 2.0102");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037856, 0.048375, 0.076156, 0.15356, 0.36623, 0.93693, 2.4623", \
                        "0.037870, 0.048373, 0.076199, 0.15355, 0.36623, 0.93703, 2.4625", \
                        "0.037946, 0.048377, 0.076166, 0.15359, 0.36622, 0.93698, 2.4623", \
                        "0.037902, 0.048382, 0.076197, 0.15362, 0.36603, 0.93686, 2.4624", \
                        "0.039077, 0.049057, 0.076445, 0.15354, 0.36630, 0.93684, 2.4625", \
                        "0.048743, 0.056909, 0.080333, 0.15434, 0.36636, 0.93712, 2.4623", \
                        "0.064945, 0.071448, 0.089924, 0.15688, 0.36664, 0.93738, 2.4625");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033785, 0.038858, 0.050673, 0.078505, 0.14886, 0.34317, 0.88315", \
                        "0.033790, 0.038874, 0.050681, 0.078559, 0.14882, 0.34315, 0.88295", \
                        "0.033797, 0.038873, 0.050702, 0.078565, 0.14886, 0.34313, 0.88299", \
                        "0.033754, 0.038908, 0.050658, 0.078559, 0.14891, 0.34312, 0.88310", \
                        "0.033736, 0.038897, 0.050718, 0.078554, 0.14893, 0.34319, 0.88358", \
                        "0.033736, 0.038822, 0.050719, 0.078573, 0.14882, 0.34317, 0.88352", \
                        "0.033787, 0.038889, 0.050717, 0.078521, 0.14884, 0.34323, 0.88347");
                }
            }
        }
    }
}
