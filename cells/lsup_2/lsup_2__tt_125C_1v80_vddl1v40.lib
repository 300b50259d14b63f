/* gatelabs standard cells at tt_125C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_125C_1v80_vddl1v40") {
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
    operating_conditions ("tt_125C_1v80_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v40";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.31825;
        leakage_power () {
            value : 0.32666;
            when : "!A";
        }
        leakage_power () {
            value : 0.30985;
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
            capacitance : 0.0047241;
            rise_capacitance : 0.0047275;
            fall_capacitance : 0.0047207;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.26013;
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
                    values ("0.063741, 0.069232, 0.083338, 0.11926, 0.21428, 0.48492, 1.2710", \
                        "0.069657, 0.075150, 0.089252, 0.12515, 0.22017, 0.49087, 1.2770", \
                        "0.083883, 0.089363, 0.10339, 0.13919, 0.23423, 0.50504, 1.2913", \
                        "0.11806, 0.12347, 0.13728, 0.17270, 0.26765, 0.53870, 1.3251", \
                        "0.18700, 0.19360, 0.20884, 0.24455, 0.33899, 0.60993, 1.3966", \
                        "0.31768, 0.32638, 0.34571, 0.38420, 0.47816, 0.74861, 1.5352", \
                        "0.58455, 0.59489, 0.61862, 0.66262, 0.75609, 1.0249, 1.8107");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.29938, 0.30605, 0.32156, 0.35393, 0.41809, 0.55804, 0.92875", \
                        "0.30228, 0.30890, 0.32445, 0.35680, 0.42096, 0.56091, 0.93174", \
                        "0.31287, 0.31951, 0.33498, 0.36731, 0.43146, 0.57144, 0.94227", \
                        "0.34350, 0.35013, 0.36559, 0.39790, 0.46206, 0.60200, 0.97286", \
                        "0.41568, 0.42234, 0.43783, 0.47011, 0.53421, 0.67419, 1.0450", \
                        "0.53871, 0.54535, 0.56087, 0.59320, 0.65729, 0.79719, 1.1681", \
                        "0.72710, 0.73372, 0.74927, 0.78161, 0.84588, 0.98612, 1.3575");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.021929, 0.027304, 0.042791, 0.087459, 0.21961, 0.61086, 1.7532", \
                        "0.021910, 0.027313, 0.042826, 0.087403, 0.21934, 0.61089, 1.7532", \
                        "0.021943, 0.027300, 0.042843, 0.087456, 0.21960, 0.61089, 1.7532", \
                        "0.022599, 0.027779, 0.043106, 0.087496, 0.21931, 0.61083, 1.7533", \
                        "0.030091, 0.034888, 0.048150, 0.089146, 0.21963, 0.61094, 1.7532", \
                        "0.042020, 0.048125, 0.060988, 0.095803, 0.22085, 0.61112, 1.7531", \
                        "0.056433, 0.063252, 0.077664, 0.10797, 0.22326, 0.61189, 1.7537");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033702, 0.038019, 0.048414, 0.071890, 0.12742, 0.28342, 0.76610", \
                        "0.033683, 0.038019, 0.048457, 0.071902, 0.12743, 0.28344, 0.76602", \
                        "0.033680, 0.038016, 0.048418, 0.071891, 0.12736, 0.28345, 0.76609", \
                        "0.033683, 0.038048, 0.048420, 0.071880, 0.12740, 0.28341, 0.76615", \
                        "0.033677, 0.038020, 0.048441, 0.071898, 0.12738, 0.28334, 0.76598", \
                        "0.033905, 0.038236, 0.048606, 0.072053, 0.12751, 0.28341, 0.76612", \
                        "0.033837, 0.038200, 0.048604, 0.072171, 0.12776, 0.28409, 0.76693");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033095, 0.034700, 0.039419, 0.053030, 0.091721, 0.20325, 0.52727", \
                        "0.033049, 0.034660, 0.039372, 0.052980, 0.091678, 0.20320, 0.52721", \
                        "0.033181, 0.034781, 0.039459, 0.053014, 0.091726, 0.20330, 0.52735", \
                        "0.034307, 0.035873, 0.040448, 0.053865, 0.092565, 0.20424, 0.52836", \
                        "0.038610, 0.040067, 0.044473, 0.057636, 0.096176, 0.20789, 0.53213", \
                        "0.048562, 0.049869, 0.053980, 0.066751, 0.10487, 0.21639, 0.54068", \
                        "0.069286, 0.070427, 0.074226, 0.086517, 0.12394, 0.23477, 0.55889");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.049098, 0.047354, 0.042628, 0.029562, -0.0082479, -0.11923, -0.44307", \
                        "0.048426, 0.046681, 0.041954, 0.028887, -0.0089198, -0.11991, -0.44374", \
                        "0.047620, 0.045877, 0.041138, 0.028065, -0.0097812, -0.12076, -0.44458", \
                        "0.046923, 0.045173, 0.040436, 0.027365, -0.010477, -0.12146, -0.44528", \
                        "0.047113, 0.045374, 0.040636, 0.027542, -0.010305, -0.12128, -0.44510", \
                        "0.048699, 0.046956, 0.042211, 0.029108, -0.0087503, -0.11973, -0.44354", \
                        "0.052185, 0.050440, 0.045695, 0.032590, -0.0052825, -0.11626, -0.44004");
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
                    values ("0.063741, 0.069232, 0.083338, 0.11926, 0.21428, 0.48492, 1.2710", \
                        "0.069657, 0.075150, 0.089252, 0.12515, 0.22017, 0.49087, 1.2770", \
                        "0.083883, 0.089363, 0.10339, 0.13919, 0.23423, 0.50504, 1.2913", \
                        "0.11806, 0.12347, 0.13728, 0.17270, 0.26765, 0.53870, 1.3251", \
                        "0.18700, 0.19360, 0.20884, 0.24455, 0.33899, 0.60993, 1.3966", \
                        "0.31768, 0.32638, 0.34571, 0.38420, 0.47816, 0.74861, 1.5352", \
                        "0.58455, 0.59489, 0.61862, 0.66262, 0.75609, 1.0249, 1.8107");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.29938, 0.30605, 0.32156, 0.35393, 0.41809, 0.55804, 0.92875", \
                        "0.30228, 0.30890, 0.32445, 0.35680, 0.42096, 0.56091, 0.93174", \
                        "0.31287, 0.31951, 0.33498, 0.36731, 0.43146, 0.57144, 0.94227", \
                        "0.34350, 0.35013, 0.36559, 0.39790, 0.46206, 0.60200, 0.97286", \
                        "0.41568, 0.42234, 0.43783, 0.47011, 0.53421, 0.67419, 1.0450", \
                        "0.53871, 0.54535, 0.56087, 0.59320, 0.65729, 0.79719, 1.1681", \
                        "0.72710, 0.73372, 0.74927, 0.78161, 0.84588, 0.98612, 1.3575");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.021929, 0.027304, 0.042791, 0.087459, 0.21961, 0.61086, 1.7532", \
                        "0.021910, 0.027313, 0.042826, 0.087403, 0.21934, 0.61089, 1.7532", \
                        "0.021943, 0.027300, 0.042843, 0.087456, 0.21960, 0.61089, 1.7532", \
                        "0.022599, 0.027779, 0.043106, 0.087496, 0.21931, 0.61083, 1.7533", \
                        "0.030091, 0.034888, 0.048150, 0.089146, 0.21963, 0.61094, 1.7532", \
                        "0.042020, 0.048125, 0.060988, 0.095803, 0.22085, 0.61112, 1.7531", \
                        "0.056433, 0.063252, 0.077664, 0.10797, 0.22326, 0.61189, 1.7537");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033702, 0.038019, 0.048414, 0.071890, 0.12742, 0.28342, 0.76610", \
                        "0.033683, 0.038019, 0.048457, 0.071902, 0.12743, 0.28344, 0.76602", \
                        "0.033680, 0.038016, 0.048418, 0.071891, 0.12736, 0.28345, 0.76609", \
                        "0.033683, 0.038048, 0.048420, 0.071880, 0.12740, 0.28341, 0.76615", \
                        "0.033677, 0.038020, 0.048441, 0.071898, 0.12738, 0.28334, 0.76598", \
                        "0.033905, 0.038236, 0.048606, 0.072053, 0.12751, 0.28341, 0.76612", \
                        "0.033837, 0.038200, 0.048604, 0.072171, 0.12776, 0.28409, 0.76693");
                }
            }
        }
    }
}
