/* gatelabs standard cells at tt_n40C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_n40C_1v80_vddl1v40") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v40";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
        cell_leakage_power : 0.020327;
        leakage_power () {
            value : 0.021608;
            when : "!A";
        }
        leakage_power () {
            value : 0.019046;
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
            capacitance : 0.0044857;
            rise_capacitance : 0.0044874;
            fall_capacitance : 0.0044840;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10995;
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
                    values ("0.060404, 0.069735, 0.093226, 0.15194, 0.30500, 0.71131, 1.7956", \
                        "0.066919, 0.076217, 0.099672, 0.15836, 0.31152, 0.71783, 1.8021", \
                        "0.082402, 0.091597, 0.11489, 0.17356, 0.32688, 0.73337, 1.8177", \
                        "0.11861, 0.12771, 0.15081, 0.20939, 0.36285, 0.76965, 1.8541", \
                        "0.19231, 0.20166, 0.22488, 0.28326, 0.43667, 0.84366, 1.9284", \
                        "0.34269, 0.35322, 0.37717, 0.43550, 0.58878, 0.99588, 2.0809", \
                        "0.66463, 0.67803, 0.70430, 0.76260, 0.91540, 1.3224, 2.4076");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.33575, 0.34330, 0.35887, 0.38850, 0.44639, 0.57520, 0.90507", \
                        "0.33936, 0.34693, 0.36248, 0.39215, 0.45002, 0.57883, 0.90877", \
                        "0.35384, 0.36140, 0.37694, 0.40658, 0.46443, 0.59324, 0.92322", \
                        "0.39423, 0.40180, 0.41729, 0.44694, 0.50482, 0.63360, 0.96347", \
                        "0.49311, 0.50066, 0.51615, 0.54577, 0.60356, 0.73239, 1.0624", \
                        "0.72520, 0.73276, 0.74828, 0.77785, 0.83566, 0.96438, 1.2942", \
                        "1.2149, 1.2225, 1.2380, 1.2677, 1.3255, 1.4543, 1.7841");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028428, 0.039851, 0.069483, 0.14862, 0.36193, 0.93330, 2.4597", \
                        "0.028445, 0.039776, 0.069497, 0.14863, 0.36196, 0.93329, 2.4596", \
                        "0.028505, 0.039782, 0.069446, 0.14863, 0.36187, 0.93320, 2.4597", \
                        "0.028719, 0.039907, 0.069424, 0.14850, 0.36196, 0.93318, 2.4596", \
                        "0.031506, 0.041932, 0.070415, 0.14871, 0.36200, 0.93337, 2.4595", \
                        "0.039915, 0.048246, 0.073581, 0.14972, 0.36240, 0.93341, 2.4594", \
                        "0.054738, 0.061152, 0.080784, 0.15111, 0.36283, 0.93381, 2.4599");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028387, 0.032899, 0.043120, 0.065858, 0.12085, 0.27129, 0.69453", \
                        "0.028300, 0.032903, 0.043072, 0.065862, 0.12087, 0.27128, 0.69458", \
                        "0.028306, 0.032892, 0.043094, 0.065882, 0.12087, 0.27130, 0.69458", \
                        "0.028281, 0.032910, 0.043072, 0.065857, 0.12090, 0.27130, 0.69457", \
                        "0.028315, 0.032888, 0.043054, 0.065892, 0.12088, 0.27129, 0.69455", \
                        "0.028385, 0.032824, 0.043108, 0.065860, 0.12088, 0.27129, 0.69457", \
                        "0.028417, 0.033007, 0.043257, 0.065984, 0.12095, 0.27131, 0.69460");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025384, 0.026835, 0.030637, 0.040493, 0.066386, 0.13525, 0.31897", \
                        "0.025366, 0.026814, 0.030603, 0.040461, 0.066356, 0.13523, 0.31895", \
                        "0.025519, 0.026948, 0.030708, 0.040562, 0.066503, 0.13540, 0.31913", \
                        "0.026548, 0.027966, 0.031700, 0.041537, 0.067501, 0.13646, 0.32023", \
                        "0.029792, 0.031181, 0.034879, 0.044672, 0.070634, 0.13964, 0.32346", \
                        "0.037522, 0.038863, 0.042511, 0.052268, 0.078187, 0.14723, 0.33110", \
                        "0.055188, 0.056475, 0.060047, 0.069714, 0.095572, 0.16458, 0.34852");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039256, 0.037999, 0.034577, 0.025209, -0.00033780, -0.069059, -0.25274", \
                        "0.038477, 0.037218, 0.033792, 0.024425, -0.0011282, -0.069849, -0.25354", \
                        "0.037738, 0.036485, 0.033046, 0.023659, -0.0018918, -0.070613, -0.25431", \
                        "0.037195, 0.035924, 0.032481, 0.023093, -0.0024503, -0.071167, -0.25486", \
                        "0.036793, 0.035532, 0.032092, 0.022710, -0.0028758, -0.071566, -0.25526", \
                        "0.036966, 0.035694, 0.032263, 0.022869, -0.0027010, -0.071412, -0.25511", \
                        "0.039608, 0.038328, 0.034897, 0.025500, -0.000069256, -0.068769, -0.25245");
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
                    values ("0.060404, 0.069735, 0.093226, 0.15194, 0.30500, 0.71131, 1.7956", \
                        "0.066919, 0.076217, 0.099672, 0.15836, 0.31152, 0.71783, 1.8021", \
                        "0.082402, 0.091597, 0.11489, 0.17356, 0.32688, 0.73337, 1.8177", \
                        "0.11861, 0.12771, 0.15081, 0.20939, 0.36285, 0.76965, 1.8541", \
                        "0.19231, 0.20166, 0.22488, 0.28326, 0.43667, 0.84366, 1.9284", \
                        "0.34269, 0.35322, 0.37717, 0.43550, 0.58878, 0.99588, 2.0809", \
                        "0.66463, 0.67803, 0.70430, 0.76260, 0.91540, 1.3224, 2.4076");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.33575, 0.34330, 0.35887, 0.38850, 0.44639, 0.57520, 0.90507", \
                        "0.33936, 0.34693, 0.36248, 0.39215, 0.45002, 0.57883, 0.90877", \
                        "0.35384, 0.36140, 0.37694, 0.40658, 0.46443, 0.59324, 0.92322", \
                        "0.39423, 0.40180, 0.41729, 0.44694, 0.50482, 0.63360, 0.96347", \
                        "0.49311, 0.50066, 0.51615, 0.54577, 0.60356, 0.73239, 1.0624", \
                        "0.72520, 0.73276, 0.74828, 0.77785, 0.83566, 0.96438, 1.2942", \
                        "1.2149, 1.2225, 1.2380, 1.2677, 1.3255, 1.4543, 1.7841");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028428, 0.039851, 0.069483, 0.14862, 0.36193, 0.93330, 2.4597", \
                        "0.028445, 0.039776, 0.069497, 0.14863, 0.36196, 0.93329, 2.4596", \
                        "0.028505, 0.039782, 0.069446, 0.14863, 0.36187, 0.93320, 2.4597", \
                        "0.028719, 0.039907, 0.069424, 0.14850, 0.36196, 0.93318, 2.4596", \
                        "0.031506, 0.041932, 0.070415, 0.14871, 0.36200, 0.93337, 2.4595", \
                        "0.039915, 0.048246, 0.073581, 0.14972, 0.36240, 0.93341, 2.4594", \
                        "0.054738, 0.061152, 0.080784, 0.15111, 0.36283, 0.93381, 2.4599");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028387, 0.032899, 0.043120, 0.065858, 0.12085, 0.27129, 0.69453", \
                        "0.028300, 0.032903, 0.043072, 0.065862, 0.12087, 0.27128, 0.69458", \
                        "0.028306, 0.032892, 0.043094, 0.065882, 0.12087, 0.27130, 0.69458", \
                        "0.028281, 0.032910, 0.043072, 0.065857, 0.12090, 0.27130, 0.69457", \
                        "0.028315, 0.032888, 0.043054, 0.065892, 0.12088, 0.27129, 0.69455", \
                        "0.028385, 0.032824, 0.043108, 0.065860, 0.12088, 0.27129, 0.69457", \
                        "0.028417, 0.033007, 0.043257, 0.065984, 0.12095, 0.27131, 0.69460");
                }
            }
        }
    }
}
