/* gatelabs standard cells at tt_n40C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_n40C_1v80_vddl1v20") {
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.024331;
        leakage_power () {
            value : 0.026967;
            when : "!A";
        }
        leakage_power () {
            value : 0.021695;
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
            capacitance : 0.0043653;
            rise_capacitance : 0.0043670;
            fall_capacitance : 0.0043636;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.22071;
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
                    values ("0.093656, 0.10046, 0.11727, 0.15950, 0.27432, 0.60360, 1.5599", \
                        "0.10092, 0.10773, 0.12452, 0.16675, 0.28157, 0.61091, 1.5670", \
                        "0.11813, 0.12492, 0.14171, 0.18388, 0.29866, 0.62804, 1.5842", \
                        "0.15938, 0.16614, 0.18282, 0.22477, 0.33940, 0.66884, 1.6252", \
                        "0.26013, 0.26684, 0.28336, 0.32503, 0.43944, 0.76907, 1.7258", \
                        "0.48827, 0.49673, 0.51515, 0.55688, 0.67072, 1.0001, 1.9571", \
                        "0.97893, 0.99058, 1.0146, 1.0591, 1.1722, 1.5009, 2.4578");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.66389, 0.67058, 0.68524, 0.71375, 0.76792, 0.88237, 1.1764", \
                        "0.66839, 0.67506, 0.68977, 0.71829, 0.77241, 0.88685, 1.1809", \
                        "0.68303, 0.68972, 0.70427, 0.73288, 0.78699, 0.90145, 1.1956", \
                        "0.72505, 0.73175, 0.74630, 0.77489, 0.82902, 0.94343, 1.2374", \
                        "0.83171, 0.83835, 0.85292, 0.88132, 0.93536, 1.0496, 1.3437", \
                        "1.0849, 1.0915, 1.1061, 1.1345, 1.1886, 1.3027, 1.5964", \
                        "1.6756, 1.6823, 1.6969, 1.7253, 1.7793, 1.8937, 2.1874");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026836, 0.032636, 0.049612, 0.10066, 0.25680, 0.71834, 2.0641", \
                        "0.026816, 0.032615, 0.049584, 0.10067, 0.25678, 0.71814, 2.0642", \
                        "0.026811, 0.032602, 0.049577, 0.10067, 0.25680, 0.71825, 2.0642", \
                        "0.026711, 0.032495, 0.049467, 0.10055, 0.25687, 0.71837, 2.0641", \
                        "0.027241, 0.032887, 0.049646, 0.10064, 0.25679, 0.71842, 2.0642", \
                        "0.037608, 0.042332, 0.055520, 0.10193, 0.25692, 0.71838, 2.0641", \
                        "0.055936, 0.060628, 0.070715, 0.10802, 0.25734, 0.71882, 2.0641");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032364, 0.035833, 0.044162, 0.062481, 0.10569, 0.22398, 0.58916", \
                        "0.032379, 0.035846, 0.044162, 0.062477, 0.10573, 0.22398, 0.58908", \
                        "0.032324, 0.035930, 0.044165, 0.062499, 0.10573, 0.22397, 0.58914", \
                        "0.032404, 0.035908, 0.044130, 0.062484, 0.10573, 0.22396, 0.58909", \
                        "0.032413, 0.035915, 0.044138, 0.062501, 0.10573, 0.22395, 0.58915", \
                        "0.032343, 0.035894, 0.044140, 0.062505, 0.10572, 0.22397, 0.58914", \
                        "0.032405, 0.035890, 0.044160, 0.062506, 0.10573, 0.22396, 0.58907");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033943, 0.035515, 0.040152, 0.053661, 0.092385, 0.20402, 0.52808", \
                        "0.033881, 0.035454, 0.040093, 0.053594, 0.092324, 0.20397, 0.52804", \
                        "0.033881, 0.035454, 0.040092, 0.053581, 0.092286, 0.20394, 0.52804", \
                        "0.034289, 0.035861, 0.040486, 0.053909, 0.092559, 0.20426, 0.52841", \
                        "0.037270, 0.038815, 0.043377, 0.056732, 0.095326, 0.20707, 0.53135", \
                        "0.046637, 0.048114, 0.052566, 0.065778, 0.10429, 0.21599, 0.54040", \
                        "0.067258, 0.068622, 0.072899, 0.085932, 0.12427, 0.23583, 0.56027");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.050491, 0.049043, 0.044787, 0.032140, -0.0054297, -0.11629, -0.44014", \
                        "0.050055, 0.048588, 0.044335, 0.031666, -0.0058822, -0.11678, -0.44062", \
                        "0.049410, 0.047951, 0.043699, 0.031054, -0.0065247, -0.11741, -0.44120", \
                        "0.048797, 0.047347, 0.043061, 0.030428, -0.0071754, -0.11806, -0.44189", \
                        "0.048318, 0.046844, 0.042586, 0.029936, -0.0076729, -0.11856, -0.44238", \
                        "0.047971, 0.046514, 0.042227, 0.029594, -0.0080394, -0.11893, -0.44276", \
                        "0.047698, 0.046228, 0.041953, 0.029295, -0.0083519, -0.11924, -0.44302");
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
                    values ("0.093656, 0.10046, 0.11727, 0.15950, 0.27432, 0.60360, 1.5599", \
                        "0.10092, 0.10773, 0.12452, 0.16675, 0.28157, 0.61091, 1.5670", \
                        "0.11813, 0.12492, 0.14171, 0.18388, 0.29866, 0.62804, 1.5842", \
                        "0.15938, 0.16614, 0.18282, 0.22477, 0.33940, 0.66884, 1.6252", \
                        "0.26013, 0.26684, 0.28336, 0.32503, 0.43944, 0.76907, 1.7258", \
                        "0.48827, 0.49673, 0.51515, 0.55688, 0.67072, 1.0001, 1.9571", \
                        "0.97893, 0.99058, 1.0146, 1.0591, 1.1722, 1.5009, 2.4578");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.66389, 0.67058, 0.68524, 0.71375, 0.76792, 0.88237, 1.1764", \
                        "0.66839, 0.67506, 0.68977, 0.71829, 0.77241, 0.88685, 1.1809", \
                        "0.68303, 0.68972, 0.70427, 0.73288, 0.78699, 0.90145, 1.1956", \
                        "0.72505, 0.73175, 0.74630, 0.77489, 0.82902, 0.94343, 1.2374", \
                        "0.83171, 0.83835, 0.85292, 0.88132, 0.93536, 1.0496, 1.3437", \
                        "1.0849, 1.0915, 1.1061, 1.1345, 1.1886, 1.3027, 1.5964", \
                        "1.6756, 1.6823, 1.6969, 1.7253, 1.7793, 1.8937, 2.1874");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026836, 0.032636, 0.049612, 0.10066, 0.25680, 0.71834, 2.0641", \
                        "0.026816, 0.032615, 0.049584, 0.10067, 0.25678, 0.71814, 2.0642", \
                        "0.026811, 0.032602, 0.049577, 0.10067, 0.25680, 0.71825, 2.0642", \
                        "0.026711, 0.032495, 0.049467, 0.10055, 0.25687, 0.71837, 2.0641", \
                        "0.027241, 0.032887, 0.049646, 0.10064, 0.25679, 0.71842, 2.0642", \
                        "0.037608, 0.042332, 0.055520, 0.10193, 0.25692, 0.71838, 2.0641", \
                        "0.055936, 0.060628, 0.070715, 0.10802, 0.25734, 0.71882, 2.0641");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032364, 0.035833, 0.044162, 0.062481, 0.10569, 0.22398, 0.58916", \
                        "0.032379, 0.035846, 0.044162, 0.062477, 0.10573, 0.22398, 0.58908", \
                        "0.032324, 0.035930, 0.044165, 0.062499, 0.10573, 0.22397, 0.58914", \
                        "0.032404, 0.035908, 0.044130, 0.062484, 0.10573, 0.22396, 0.58909", \
                        "0.032413, 0.035915, 0.044138, 0.062501, 0.10573, 0.22395, 0.58915", \
                        "0.032343, 0.035894, 0.044140, 0.062505, 0.10572, 0.22397, 0.58914", \
                        "0.032405, 0.035890, 0.044160, 0.062506, 0.10573, 0.22396, 0.58907");
                }
            }
        }
    }
}
