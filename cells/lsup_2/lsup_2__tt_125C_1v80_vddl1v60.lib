/* gatelabs standard cells at tt_125C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_125C_1v80_vddl1v60") {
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
    operating_conditions ("tt_125C_1v80_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v60";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.33149;
        leakage_power () {
            value : 0.33797;
            when : "!A";
        }
        leakage_power () {
            value : 0.32502;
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
            capacitance : 0.0048215;
            rise_capacitance : 0.0048215;
            fall_capacitance : 0.0048214;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.22928;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.058353, 0.064121, 0.079165, 0.11737, 0.21964, 0.51306, 1.3660", \
                        "0.063711, 0.069463, 0.084484, 0.12267, 0.22499, 0.51842, 1.3713", \
                        "0.076451, 0.082130, 0.096997, 0.13514, 0.23760, 0.53116, 1.3842", \
                        "0.10388, 0.10962, 0.12436, 0.16228, 0.26485, 0.55869, 1.4118", \
                        "0.15057, 0.15702, 0.17276, 0.21115, 0.31365, 0.60761, 1.4609", \
                        "0.22936, 0.23755, 0.25600, 0.29578, 0.39778, 0.69177, 1.5451", \
                        "0.37157, 0.38126, 0.40360, 0.44704, 0.54819, 0.84083, 1.6941");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.27595, 0.28257, 0.29831, 0.33193, 0.40009, 0.55233, 0.96036", \
                        "0.27758, 0.28415, 0.29990, 0.33354, 0.40169, 0.55394, 0.96205", \
                        "0.28639, 0.29301, 0.30871, 0.34228, 0.41043, 0.56267, 0.97081", \
                        "0.31349, 0.32010, 0.33578, 0.36935, 0.43742, 0.58968, 0.99774", \
                        "0.36529, 0.37188, 0.38757, 0.42110, 0.48917, 0.64142, 1.0495", \
                        "0.44310, 0.44972, 0.46550, 0.49922, 0.56773, 0.72013, 1.1283", \
                        "0.56160, 0.56821, 0.58399, 0.61770, 0.68609, 0.83893, 1.2483");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024422, 0.030587, 0.048004, 0.097753, 0.24516, 0.67948, 1.9462", \
                        "0.024430, 0.030574, 0.048047, 0.097726, 0.24508, 0.67950, 1.9461", \
                        "0.024503, 0.030647, 0.048060, 0.097768, 0.24517, 0.67951, 1.9462", \
                        "0.026104, 0.031928, 0.048719, 0.097857, 0.24517, 0.67952, 1.9462", \
                        "0.032183, 0.037614, 0.053004, 0.099895, 0.24546, 0.67946, 1.9461", \
                        "0.043386, 0.048971, 0.062791, 0.10427, 0.24617, 0.68005, 1.9461", \
                        "0.056730, 0.063098, 0.077929, 0.11355, 0.24798, 0.68017, 1.9469");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037828, 0.042204, 0.053077, 0.078815, 0.14254, 0.32510, 0.88492", \
                        "0.037816, 0.042158, 0.053101, 0.078815, 0.14254, 0.32512, 0.88495", \
                        "0.037805, 0.042178, 0.053108, 0.078788, 0.14270, 0.32506, 0.88494", \
                        "0.037818, 0.042137, 0.053066, 0.078813, 0.14258, 0.32506, 0.88480", \
                        "0.037767, 0.042099, 0.053060, 0.078790, 0.14255, 0.32510, 0.88462", \
                        "0.038136, 0.042505, 0.053492, 0.079355, 0.14332, 0.32528, 0.88482", \
                        "0.038142, 0.042489, 0.053458, 0.079319, 0.14323, 0.32610, 0.88591");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028835, 0.030506, 0.035308, 0.048868, 0.087367, 0.19878, 0.52275", \
                        "0.028770, 0.030436, 0.035224, 0.048786, 0.087302, 0.19872, 0.52269", \
                        "0.028923, 0.030557, 0.035288, 0.048829, 0.087405, 0.19887, 0.52287", \
                        "0.030125, 0.031699, 0.036314, 0.049769, 0.088406, 0.19997, 0.52402", \
                        "0.033714, 0.035198, 0.039655, 0.052899, 0.091461, 0.20310, 0.52723", \
                        "0.041970, 0.043337, 0.047569, 0.060458, 0.098708, 0.21026, 0.53449", \
                        "0.059666, 0.060881, 0.064810, 0.077262, 0.11489, 0.22594, 0.55009");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.047769, 0.046059, 0.041369, 0.028308, -0.0095745, -0.12062, -0.44448", \
                        "0.046949, 0.045238, 0.040550, 0.027487, -0.010399, -0.12145, -0.44529", \
                        "0.046053, 0.044340, 0.039643, 0.026571, -0.011325, -0.12237, -0.44622", \
                        "0.045515, 0.043806, 0.039103, 0.026024, -0.011889, -0.12294, -0.44677", \
                        "0.045984, 0.044275, 0.039578, 0.026492, -0.011429, -0.12246, -0.44630", \
                        "0.047480, 0.045760, 0.041051, 0.027952, -0.0099817, -0.12102, -0.44483", \
                        "0.051089, 0.049367, 0.044665, 0.031556, -0.0063856, -0.11743, -0.44125");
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.058353, 0.064121, 0.079165, 0.11737, 0.21964, 0.51306, 1.3660", \
                        "0.063711, 0.069463, 0.084484, 0.12267, 0.22499, 0.51842, 1.3713", \
                        "0.076451, 0.082130, 0.096997, 0.13514, 0.23760, 0.53116, 1.3842", \
                        "0.10388, 0.10962, 0.12436, 0.16228, 0.26485, 0.55869, 1.4118", \
                        "0.15057, 0.15702, 0.17276, 0.21115, 0.31365, 0.60761, 1.4609", \
                        "0.22936, 0.23755, 0.25600, 0.29578, 0.39778, 0.69177, 1.5451", \
                        "0.37157, 0.38126, 0.40360, 0.44704, 0.54819, 0.84083, 1.6941");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.27595, 0.28257, 0.29831, 0.33193, 0.40009, 0.55233, 0.96036", \
                        "0.27758, 0.28415, 0.29990, 0.33354, 0.40169, 0.55394, 0.96205", \
                        "0.28639, 0.29301, 0.30871, 0.34228, 0.41043, 0.56267, 0.97081", \
                        "0.31349, 0.32010, 0.33578, 0.36935, 0.43742, 0.58968, 0.99774", \
                        "0.36529, 0.37188, 0.38757, 0.42110, 0.48917, 0.64142, 1.0495", \
                        "0.44310, 0.44972, 0.46550, 0.49922, 0.56773, 0.72013, 1.1283", \
                        "0.56160, 0.56821, 0.58399, 0.61770, 0.68609, 0.83893, 1.2483");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024422, 0.030587, 0.048004, 0.097753, 0.24516, 0.67948, 1.9462", \
                        "0.024430, 0.030574, 0.048047, 0.097726, 0.24508, 0.67950, 1.9461", \
                        "0.024503, 0.030647, 0.048060, 0.097768, 0.24517, 0.67951, 1.9462", \
                        "0.026104, 0.031928, 0.048719, 0.097857, 0.24517, 0.67952, 1.9462", \
                        "0.032183, 0.037614, 0.053004, 0.099895, 0.24546, 0.67946, 1.9461", \
                        "0.043386, 0.048971, 0.062791, 0.10427, 0.24617, 0.68005, 1.9461", \
                        "0.056730, 0.063098, 0.077929, 0.11355, 0.24798, 0.68017, 1.9469");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037828, 0.042204, 0.053077, 0.078815, 0.14254, 0.32510, 0.88492", \
                        "0.037816, 0.042158, 0.053101, 0.078815, 0.14254, 0.32512, 0.88495", \
                        "0.037805, 0.042178, 0.053108, 0.078788, 0.14270, 0.32506, 0.88494", \
                        "0.037818, 0.042137, 0.053066, 0.078813, 0.14258, 0.32506, 0.88480", \
                        "0.037767, 0.042099, 0.053060, 0.078790, 0.14255, 0.32510, 0.88462", \
                        "0.038136, 0.042505, 0.053492, 0.079355, 0.14332, 0.32528, 0.88482", \
                        "0.038142, 0.042489, 0.053458, 0.079319, 0.14323, 0.32610, 0.88591");
                }
            }
        }
    }
}
