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
            value : 0.33796;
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
            capacitance : 0.0047799;
            rise_capacitance : 0.0047779;
            fall_capacitance : 0.0047818;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.26015;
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
                    values ("0.051798, 0.056919, 0.070459, 0.10576, 0.20039, 0.47094, 1.2570", \
                        "0.057148, 0.062263, 0.075763, 0.11103, 0.20572, 0.47622, 1.2624", \
                        "0.069972, 0.075017, 0.088344, 0.12348, 0.21825, 0.48897, 1.2752", \
                        "0.097353, 0.10255, 0.11588, 0.15070, 0.24547, 0.51639, 1.3027", \
                        "0.14300, 0.14930, 0.16409, 0.19958, 0.29411, 0.56517, 1.3517", \
                        "0.22021, 0.22862, 0.24729, 0.28517, 0.37925, 0.65008, 1.4367", \
                        "0.36516, 0.37543, 0.39858, 0.44172, 0.53519, 0.80438, 1.5906");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.26708, 0.27374, 0.28927, 0.32164, 0.38580, 0.52576, 0.89645", \
                        "0.26870, 0.27537, 0.29086, 0.32323, 0.38739, 0.52735, 0.89807", \
                        "0.27796, 0.28457, 0.30005, 0.33238, 0.39649, 0.53646, 0.90727", \
                        "0.30580, 0.31240, 0.32788, 0.36018, 0.42429, 0.56422, 0.93507", \
                        "0.36020, 0.36679, 0.38227, 0.41455, 0.47862, 0.61858, 0.98935", \
                        "0.44208, 0.44877, 0.46432, 0.49678, 0.56119, 0.70138, 1.0723", \
                        "0.56605, 0.57272, 0.58824, 0.62065, 0.68495, 0.82540, 1.1975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.019378, 0.024795, 0.040713, 0.086179, 0.21920, 0.61076, 1.7531", \
                        "0.019397, 0.024837, 0.040750, 0.086248, 0.21919, 0.61058, 1.7531", \
                        "0.019462, 0.024934, 0.040768, 0.086113, 0.21904, 0.61053, 1.7531", \
                        "0.021581, 0.026637, 0.041694, 0.086312, 0.21920, 0.61062, 1.7527", \
                        "0.028325, 0.033166, 0.046787, 0.088624, 0.21924, 0.61076, 1.7529", \
                        "0.040031, 0.045830, 0.058634, 0.094477, 0.22052, 0.61108, 1.7531", \
                        "0.054581, 0.061460, 0.075818, 0.10618, 0.22245, 0.61191, 1.7535");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033637, 0.038001, 0.048372, 0.071838, 0.12739, 0.28333, 0.76610", \
                        "0.033639, 0.038012, 0.048372, 0.071832, 0.12732, 0.28342, 0.76607", \
                        "0.033630, 0.038001, 0.048357, 0.071867, 0.12734, 0.28337, 0.76612", \
                        "0.033632, 0.038006, 0.048377, 0.071849, 0.12735, 0.28339, 0.76612", \
                        "0.033647, 0.037972, 0.048365, 0.071875, 0.12737, 0.28337, 0.76600", \
                        "0.033938, 0.038267, 0.048732, 0.072376, 0.12795, 0.28363, 0.76605", \
                        "0.033887, 0.038227, 0.048678, 0.072255, 0.12791, 0.28434, 0.76746");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031940, 0.033620, 0.038445, 0.052097, 0.090730, 0.20218, 0.52618", \
                        "0.031888, 0.033565, 0.038369, 0.052006, 0.090654, 0.20212, 0.52613", \
                        "0.032040, 0.033671, 0.038392, 0.051985, 0.090685, 0.20221, 0.52623", \
                        "0.033289, 0.034860, 0.039466, 0.052921, 0.091636, 0.20329, 0.52741", \
                        "0.037147, 0.038630, 0.043044, 0.056274, 0.094863, 0.20658, 0.53079", \
                        "0.046102, 0.047429, 0.051613, 0.064476, 0.10269, 0.21426, 0.53857", \
                        "0.065573, 0.066734, 0.070563, 0.082916, 0.12045, 0.23144, 0.55559");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.051327, 0.049614, 0.044886, 0.031832, -0.0059946, -0.11697, -0.44086", \
                        "0.050392, 0.048655, 0.043929, 0.030866, -0.0069674, -0.11794, -0.44182", \
                        "0.049416, 0.047676, 0.042940, 0.029870, -0.0079704, -0.11896, -0.44278", \
                        "0.048830, 0.047089, 0.042354, 0.029275, -0.0085861, -0.11957, -0.44341", \
                        "0.049388, 0.047653, 0.042914, 0.029825, -0.0080384, -0.11901, -0.44281", \
                        "0.051129, 0.049381, 0.044645, 0.031534, -0.0063407, -0.11733, -0.44111", \
                        "0.055095, 0.053360, 0.048606, 0.035489, -0.0023945, -0.11336, -0.43716");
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
                    values ("0.051798, 0.056919, 0.070459, 0.10576, 0.20039, 0.47094, 1.2570", \
                        "0.057148, 0.062263, 0.075763, 0.11103, 0.20572, 0.47622, 1.2624", \
                        "0.069972, 0.075017, 0.088344, 0.12348, 0.21825, 0.48897, 1.2752", \
                        "0.097353, 0.10255, 0.11588, 0.15070, 0.24547, 0.51639, 1.3027", \
                        "0.14300, 0.14930, 0.16409, 0.19958, 0.29411, 0.56517, 1.3517", \
                        "0.22021, 0.22862, 0.24729, 0.28517, 0.37925, 0.65008, 1.4367", \
                        "0.36516, 0.37543, 0.39858, 0.44172, 0.53519, 0.80438, 1.5906");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.26708, 0.27374, 0.28927, 0.32164, 0.38580, 0.52576, 0.89645", \
                        "0.26870, 0.27537, 0.29086, 0.32323, 0.38739, 0.52735, 0.89807", \
                        "0.27796, 0.28457, 0.30005, 0.33238, 0.39649, 0.53646, 0.90727", \
                        "0.30580, 0.31240, 0.32788, 0.36018, 0.42429, 0.56422, 0.93507", \
                        "0.36020, 0.36679, 0.38227, 0.41455, 0.47862, 0.61858, 0.98935", \
                        "0.44208, 0.44877, 0.46432, 0.49678, 0.56119, 0.70138, 1.0723", \
                        "0.56605, 0.57272, 0.58824, 0.62065, 0.68495, 0.82540, 1.1975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.019378, 0.024795, 0.040713, 0.086179, 0.21920, 0.61076, 1.7531", \
                        "0.019397, 0.024837, 0.040750, 0.086248, 0.21919, 0.61058, 1.7531", \
                        "0.019462, 0.024934, 0.040768, 0.086113, 0.21904, 0.61053, 1.7531", \
                        "0.021581, 0.026637, 0.041694, 0.086312, 0.21920, 0.61062, 1.7527", \
                        "0.028325, 0.033166, 0.046787, 0.088624, 0.21924, 0.61076, 1.7529", \
                        "0.040031, 0.045830, 0.058634, 0.094477, 0.22052, 0.61108, 1.7531", \
                        "0.054581, 0.061460, 0.075818, 0.10618, 0.22245, 0.61191, 1.7535");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033637, 0.038001, 0.048372, 0.071838, 0.12739, 0.28333, 0.76610", \
                        "0.033639, 0.038012, 0.048372, 0.071832, 0.12732, 0.28342, 0.76607", \
                        "0.033630, 0.038001, 0.048357, 0.071867, 0.12734, 0.28337, 0.76612", \
                        "0.033632, 0.038006, 0.048377, 0.071849, 0.12735, 0.28339, 0.76612", \
                        "0.033647, 0.037972, 0.048365, 0.071875, 0.12737, 0.28337, 0.76600", \
                        "0.033938, 0.038267, 0.048732, 0.072376, 0.12795, 0.28363, 0.76605", \
                        "0.033887, 0.038227, 0.048678, 0.072255, 0.12791, 0.28434, 0.76746");
                }
            }
        }
    }
}
