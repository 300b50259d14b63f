/* gatelabs standard cells at ff_125C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_125C_1v95_vddl1v60") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v60";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 3.2229;
        leakage_power () {
            value : 4.2842;
            when : "!A";
        }
        leakage_power () {
            value : 2.1615;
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
            capacitance : 0.0049268;
            rise_capacitance : 0.0049253;
            fall_capacitance : 0.0049284;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29277;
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
                    values ("0.043650, 0.048174, 0.060192, 0.092118, 0.17894, 0.42780, 1.1507", \
                        "0.048694, 0.053212, 0.065185, 0.097047, 0.18389, 0.43280, 1.1557", \
                        "0.060924, 0.065348, 0.077093, 0.10865, 0.19546, 0.44448, 1.1676", \
                        "0.084660, 0.089481, 0.10148, 0.13254, 0.21891, 0.46805, 1.1912", \
                        "0.12245, 0.12828, 0.14211, 0.17374, 0.25917, 0.50770, 1.2308", \
                        "0.18682, 0.19335, 0.20938, 0.24342, 0.32717, 0.57400, 1.2963", \
                        "0.29713, 0.30408, 0.32120, 0.35811, 0.44072, 0.68420, 1.4042");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.20709, 0.21186, 0.22308, 0.24713, 0.29651, 0.40530, 0.69367", \
                        "0.20847, 0.21319, 0.22440, 0.24844, 0.29781, 0.40659, 0.69496", \
                        "0.21671, 0.22143, 0.23262, 0.25663, 0.30597, 0.41475, 0.70305", \
                        "0.24045, 0.24519, 0.25638, 0.28037, 0.32970, 0.43848, 0.72675", \
                        "0.27996, 0.28468, 0.29585, 0.31983, 0.36915, 0.47795, 0.76636", \
                        "0.33418, 0.33893, 0.35017, 0.37425, 0.42376, 0.53303, 0.82147", \
                        "0.42046, 0.42522, 0.43653, 0.46079, 0.51066, 0.62034, 0.90967");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.017029, 0.021714, 0.035515, 0.075656, 0.19404, 0.54294, 1.5593", \
                        "0.017030, 0.021713, 0.035509, 0.075648, 0.19406, 0.54295, 1.5592", \
                        "0.017205, 0.021871, 0.035617, 0.075687, 0.19403, 0.54276, 1.5593", \
                        "0.020708, 0.025026, 0.037563, 0.076070, 0.19407, 0.54263, 1.5594", \
                        "0.027110, 0.032015, 0.044053, 0.079067, 0.19449, 0.54295, 1.5588", \
                        "0.035984, 0.041432, 0.054537, 0.086154, 0.19552, 0.54335, 1.5595", \
                        "0.045001, 0.050266, 0.063976, 0.094864, 0.19797, 0.54374, 1.5599");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027613, 0.030714, 0.038504, 0.056559, 0.10039, 0.22254, 0.60094", \
                        "0.027567, 0.030729, 0.038498, 0.056561, 0.10039, 0.22254, 0.60096", \
                        "0.027602, 0.030726, 0.038492, 0.056571, 0.10041, 0.22253, 0.60116", \
                        "0.027619, 0.030740, 0.038472, 0.056553, 0.10040, 0.22255, 0.60118", \
                        "0.027565, 0.030776, 0.038505, 0.056610, 0.10041, 0.22255, 0.60092", \
                        "0.027848, 0.030964, 0.038749, 0.056935, 0.10089, 0.22323, 0.60127", \
                        "0.028286, 0.031429, 0.039296, 0.057515, 0.10161, 0.22398, 0.60262");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037791, 0.039683, 0.045232, 0.061217, 0.10676, 0.23761, 0.61783", \
                        "0.037820, 0.039699, 0.045219, 0.061182, 0.10663, 0.23755, 0.61785", \
                        "0.038453, 0.040272, 0.045662, 0.061473, 0.10692, 0.23792, 0.61828", \
                        "0.041334, 0.043041, 0.048200, 0.063660, 0.10892, 0.23996, 0.62044", \
                        "0.048452, 0.049990, 0.054822, 0.069751, 0.11445, 0.24526, 0.62576", \
                        "0.063856, 0.065133, 0.069515, 0.083726, 0.12738, 0.25727, 0.63749", \
                        "0.094143, 0.095212, 0.099203, 0.11278, 0.15519, 0.28335, 0.66232");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.063307, 0.060985, 0.054699, 0.038326, -0.0068239, -0.13745, -0.51773", \
                        "0.062271, 0.059926, 0.053643, 0.037255, -0.0079043, -0.13854, -0.51881", \
                        "0.061318, 0.058967, 0.052694, 0.036292, -0.0088921, -0.13952, -0.51965", \
                        "0.061283, 0.058920, 0.052651, 0.036242, -0.0089647, -0.13959, -0.51977", \
                        "0.062834, 0.060495, 0.054214, 0.037774, -0.0074351, -0.13804, -0.51822", \
                        "0.066344, 0.063986, 0.057681, 0.041219, -0.0040257, -0.13465, -0.51481", \
                        "0.075358, 0.072998, 0.066685, 0.050154, 0.0048737, -0.12577, -0.50593");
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
                    values ("0.043650, 0.048174, 0.060192, 0.092118, 0.17894, 0.42780, 1.1507", \
                        "0.048694, 0.053212, 0.065185, 0.097047, 0.18389, 0.43280, 1.1557", \
                        "0.060924, 0.065348, 0.077093, 0.10865, 0.19546, 0.44448, 1.1676", \
                        "0.084660, 0.089481, 0.10148, 0.13254, 0.21891, 0.46805, 1.1912", \
                        "0.12245, 0.12828, 0.14211, 0.17374, 0.25917, 0.50770, 1.2308", \
                        "0.18682, 0.19335, 0.20938, 0.24342, 0.32717, 0.57400, 1.2963", \
                        "0.29713, 0.30408, 0.32120, 0.35811, 0.44072, 0.68420, 1.4042");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.20709, 0.21186, 0.22308, 0.24713, 0.29651, 0.40530, 0.69367", \
                        "0.20847, 0.21319, 0.22440, 0.24844, 0.29781, 0.40659, 0.69496", \
                        "0.21671, 0.22143, 0.23262, 0.25663, 0.30597, 0.41475, 0.70305", \
                        "0.24045, 0.24519, 0.25638, 0.28037, 0.32970, 0.43848, 0.72675", \
                        "0.27996, 0.28468, 0.29585, 0.31983, 0.36915, 0.47795, 0.76636", \
                        "0.33418, 0.33893, 0.35017, 0.37425, 0.42376, 0.53303, 0.82147", \
                        "0.42046, 0.42522, 0.43653, 0.46079, 0.51066, 0.62034, 0.90967");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.017029, 0.021714, 0.035515, 0.075656, 0.19404, 0.54294, 1.5593", \
                        "0.017030, 0.021713, 0.035509, 0.075648, 0.19406, 0.54295, 1.5592", \
                        "0.017205, 0.021871, 0.035617, 0.075687, 0.19403, 0.54276, 1.5593", \
                        "0.020708, 0.025026, 0.037563, 0.076070, 0.19407, 0.54263, 1.5594", \
                        "0.027110, 0.032015, 0.044053, 0.079067, 0.19449, 0.54295, 1.5588", \
                        "0.035984, 0.041432, 0.054537, 0.086154, 0.19552, 0.54335, 1.5595", \
                        "0.045001, 0.050266, 0.063976, 0.094864, 0.19797, 0.54374, 1.5599");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027613, 0.030714, 0.038504, 0.056559, 0.10039, 0.22254, 0.60094", \
                        "0.027567, 0.030729, 0.038498, 0.056561, 0.10039, 0.22254, 0.60096", \
                        "0.027602, 0.030726, 0.038492, 0.056571, 0.10041, 0.22253, 0.60116", \
                        "0.027619, 0.030740, 0.038472, 0.056553, 0.10040, 0.22255, 0.60118", \
                        "0.027565, 0.030776, 0.038505, 0.056610, 0.10041, 0.22255, 0.60092", \
                        "0.027848, 0.030964, 0.038749, 0.056935, 0.10089, 0.22323, 0.60127", \
                        "0.028286, 0.031429, 0.039296, 0.057515, 0.10161, 0.22398, 0.60262");
                }
            }
        }
    }
}
