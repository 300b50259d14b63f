/* gatelabs standard cells at ss_n40C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_n40C_1v60_vddl1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v60";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.014181;
        leakage_power () {
            value : 0.014217;
            when : "!A";
        }
        leakage_power () {
            value : 0.014145;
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
            capacitance : 0.0044313;
            rise_capacitance : 0.0044292;
            fall_capacitance : 0.0044334;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.063422;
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
                    values ("0.078646, 0.094677, 0.13502, 0.23773, 0.50858, 1.2296, 3.1547", \
                        "0.084490, 0.10043, 0.14078, 0.24366, 0.51467, 1.2358, 3.1608", \
                        "0.098098, 0.11394, 0.15426, 0.25745, 0.52881, 1.2501, 3.1752", \
                        "0.12727, 0.14296, 0.18305, 0.28632, 0.55807, 1.2798, 3.2050", \
                        "0.18024, 0.19615, 0.23642, 0.33959, 0.61151, 1.3336, 3.2592", \
                        "0.27924, 0.29555, 0.33618, 0.43955, 0.71171, 1.4341, 3.3601", \
                        "0.48136, 0.49855, 0.53988, 0.64307, 0.91522, 1.6380, 3.5644");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.44111, 0.45238, 0.47535, 0.51849, 0.60088, 0.78066, 1.2382", \
                        "0.44059, 0.45189, 0.47486, 0.51794, 0.60031, 0.78016, 1.2377", \
                        "0.45139, 0.46269, 0.48555, 0.52860, 0.61098, 0.79084, 1.2484", \
                        "0.48835, 0.49953, 0.52248, 0.56549, 0.64782, 0.82766, 1.2852", \
                        "0.58206, 0.59324, 0.61616, 0.65916, 0.74145, 0.92133, 1.3789", \
                        "0.79344, 0.80464, 0.82754, 0.87048, 0.95275, 1.1326, 1.5901", \
                        "1.2084, 1.2197, 1.2428, 1.2859, 1.3683, 1.5481, 2.0054");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048909, 0.068265, 0.11908, 0.25548, 0.62206, 1.6023, 4.2211", \
                        "0.048927, 0.068312, 0.11912, 0.25548, 0.62203, 1.6023, 4.2211", \
                        "0.048966, 0.068318, 0.11908, 0.25550, 0.62206, 1.6023, 4.2210", \
                        "0.048965, 0.068200, 0.11899, 0.25550, 0.62207, 1.6023, 4.2211", \
                        "0.050595, 0.069650, 0.11983, 0.25568, 0.62210, 1.6023, 4.2210", \
                        "0.053722, 0.072299, 0.12162, 0.25687, 0.62251, 1.6023, 4.2211", \
                        "0.061358, 0.078137, 0.12468, 0.25780, 0.62346, 1.6030, 4.2212");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044469, 0.051039, 0.065407, 0.096842, 0.17231, 0.37874, 0.96367", \
                        "0.044591, 0.051016, 0.065398, 0.096860, 0.17227, 0.37874, 0.96359", \
                        "0.044527, 0.050890, 0.065301, 0.096935, 0.17229, 0.37875, 0.96361", \
                        "0.044506, 0.051068, 0.065452, 0.096970, 0.17231, 0.37876, 0.96362", \
                        "0.044602, 0.051133, 0.065392, 0.096966, 0.17234, 0.37875, 0.96364", \
                        "0.044452, 0.051053, 0.065455, 0.096938, 0.17234, 0.37879, 0.96366", \
                        "0.044827, 0.051473, 0.065872, 0.097319, 0.17248, 0.37884, 0.96362");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019418, 0.020560, 0.023529, 0.031224, 0.051636, 0.10600, 0.25095", \
                        "0.019364, 0.020500, 0.023463, 0.031173, 0.051591, 0.10597, 0.25092", \
                        "0.019252, 0.020375, 0.023325, 0.031081, 0.051526, 0.10591, 0.25088", \
                        "0.019317, 0.020434, 0.023383, 0.031140, 0.051616, 0.10603, 0.25103", \
                        "0.020261, 0.021366, 0.024300, 0.032033, 0.052533, 0.10699, 0.25201", \
                        "0.023065, 0.024158, 0.027079, 0.034797, 0.055287, 0.10977, 0.25485", \
                        "0.030352, 0.031419, 0.034304, 0.041986, 0.062443, 0.11695, 0.26213");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033751, 0.032757, 0.030023, 0.022594, 0.0023636, -0.051963, -0.19712", \
                        "0.032794, 0.031793, 0.029072, 0.021629, 0.0014024, -0.052928, -0.19808", \
                        "0.031973, 0.030956, 0.028238, 0.020783, 0.00055099, -0.053780, -0.19893", \
                        "0.031387, 0.030373, 0.027655, 0.020205, -0.000043664, -0.054368, -0.19947", \
                        "0.030970, 0.029955, 0.027222, 0.019768, -0.00048509, -0.054803, -0.19999", \
                        "0.031146, 0.030139, 0.027403, 0.019932, -0.00031480, -0.054632, -0.19978", \
                        "0.031942, 0.030930, 0.028192, 0.020729, 0.00048008, -0.053841, -0.19898");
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
                    values ("0.078646, 0.094677, 0.13502, 0.23773, 0.50858, 1.2296, 3.1547", \
                        "0.084490, 0.10043, 0.14078, 0.24366, 0.51467, 1.2358, 3.1608", \
                        "0.098098, 0.11394, 0.15426, 0.25745, 0.52881, 1.2501, 3.1752", \
                        "0.12727, 0.14296, 0.18305, 0.28632, 0.55807, 1.2798, 3.2050", \
                        "0.18024, 0.19615, 0.23642, 0.33959, 0.61151, 1.3336, 3.2592", \
                        "0.27924, 0.29555, 0.33618, 0.43955, 0.71171, 1.4341, 3.3601", \
                        "0.48136, 0.49855, 0.53988, 0.64307, 0.91522, 1.6380, 3.5644");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.44111, 0.45238, 0.47535, 0.51849, 0.60088, 0.78066, 1.2382", \
                        "0.44059, 0.45189, 0.47486, 0.51794, 0.60031, 0.78016, 1.2377", \
                        "0.45139, 0.46269, 0.48555, 0.52860, 0.61098, 0.79084, 1.2484", \
                        "0.48835, 0.49953, 0.52248, 0.56549, 0.64782, 0.82766, 1.2852", \
                        "0.58206, 0.59324, 0.61616, 0.65916, 0.74145, 0.92133, 1.3789", \
                        "0.79344, 0.80464, 0.82754, 0.87048, 0.95275, 1.1326, 1.5901", \
                        "1.2084, 1.2197, 1.2428, 1.2859, 1.3683, 1.5481, 2.0054");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048909, 0.068265, 0.11908, 0.25548, 0.62206, 1.6023, 4.2211", \
                        "0.048927, 0.068312, 0.11912, 0.25548, 0.62203, 1.6023, 4.2211", \
                        "0.048966, 0.068318, 0.11908, 0.25550, 0.62206, 1.6023, 4.2210", \
                        "0.048965, 0.068200, 0.11899, 0.25550, 0.62207, 1.6023, 4.2211", \
                        "0.050595, 0.069650, 0.11983, 0.25568, 0.62210, 1.6023, 4.2210", \
                        "0.053722, 0.072299, 0.12162, 0.25687, 0.62251, 1.6023, 4.2211", \
                        "0.061358, 0.078137, 0.12468, 0.25780, 0.62346, 1.6030, 4.2212");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044469, 0.051039, 0.065407, 0.096842, 0.17231, 0.37874, 0.96367", \
                        "0.044591, 0.051016, 0.065398, 0.096860, 0.17227, 0.37874, 0.96359", \
                        "0.044527, 0.050890, 0.065301, 0.096935, 0.17229, 0.37875, 0.96361", \
                        "0.044506, 0.051068, 0.065452, 0.096970, 0.17231, 0.37876, 0.96362", \
                        "0.044602, 0.051133, 0.065392, 0.096966, 0.17234, 0.37875, 0.96364", \
                        "0.044452, 0.051053, 0.065455, 0.096938, 0.17234, 0.37879, 0.96366", \
                        "0.044827, 0.051473, 0.065872, 0.097319, 0.17248, 0.37884, 0.96362");
                }
            }
        }
    }
}
