/* gatelabs standard cells at ff_125C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_125C_1v95_vddl1v40") {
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
    operating_conditions ("ff_125C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 3.0499;
        leakage_power () {
            value : 4.2486;
            when : "!A";
        }
        leakage_power () {
            value : 1.8512;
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
            capacitance : 0.0048840;
            rise_capacitance : 0.0048817;
            fall_capacitance : 0.0048863;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29283;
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
                    values ("0.052822, 0.057717, 0.070195, 0.10237, 0.18931, 0.43819, 1.1612", \
                        "0.058425, 0.063325, 0.075791, 0.10794, 0.19487, 0.44381, 1.1668", \
                        "0.072152, 0.077017, 0.089381, 0.12134, 0.20821, 0.45727, 1.1803", \
                        "0.10434, 0.10929, 0.12150, 0.15282, 0.23921, 0.48830, 1.2115", \
                        "0.16485, 0.17081, 0.18501, 0.21682, 0.30192, 0.55031, 1.2733", \
                        "0.28084, 0.28742, 0.30361, 0.33794, 0.42136, 0.66760, 1.3897", \
                        "0.50536, 0.51240, 0.52958, 0.56677, 0.64940, 0.89235, 1.6118");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.23142, 0.23617, 0.24738, 0.27144, 0.32083, 0.42960, 0.71783", \
                        "0.23377, 0.23849, 0.24971, 0.27375, 0.32313, 0.43192, 0.72013", \
                        "0.24307, 0.24778, 0.25899, 0.28301, 0.33237, 0.44117, 0.72937", \
                        "0.26990, 0.27463, 0.28583, 0.30983, 0.35921, 0.46800, 0.75619", \
                        "0.32578, 0.33052, 0.34169, 0.36572, 0.41505, 0.52385, 0.81214", \
                        "0.40524, 0.40999, 0.42121, 0.44530, 0.49480, 0.60388, 0.89235", \
                        "0.51328, 0.51803, 0.52928, 0.55330, 0.60281, 0.71190, 1.0008");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.019572, 0.024197, 0.037470, 0.076619, 0.19436, 0.54297, 1.5593", \
                        "0.019569, 0.024242, 0.037505, 0.076544, 0.19435, 0.54305, 1.5593", \
                        "0.019584, 0.024208, 0.037525, 0.076570, 0.19433, 0.54297, 1.5594", \
                        "0.021586, 0.025983, 0.038429, 0.076744, 0.19437, 0.54301, 1.5590", \
                        "0.028382, 0.033439, 0.045510, 0.079797, 0.19459, 0.54284, 1.5589", \
                        "0.037075, 0.042457, 0.055812, 0.087227, 0.19571, 0.54302, 1.5596", \
                        "0.045540, 0.050686, 0.064631, 0.095670, 0.19835, 0.54371, 1.5592");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027629, 0.030840, 0.038556, 0.056615, 0.10042, 0.22253, 0.60120", \
                        "0.027651, 0.030793, 0.038549, 0.056607, 0.10042, 0.22253, 0.60121", \
                        "0.027666, 0.030790, 0.038546, 0.056608, 0.10043, 0.22256, 0.60120", \
                        "0.027680, 0.030795, 0.038554, 0.056641, 0.10044, 0.22256, 0.60120", \
                        "0.027676, 0.030807, 0.038573, 0.056650, 0.10046, 0.22255, 0.60115", \
                        "0.027873, 0.031002, 0.038775, 0.056916, 0.10084, 0.22287, 0.60115", \
                        "0.027866, 0.031070, 0.038828, 0.056951, 0.10081, 0.22309, 0.60208");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.039264, 0.041092, 0.046466, 0.062323, 0.10776, 0.23870, 0.61903", \
                        "0.039297, 0.041091, 0.046446, 0.062284, 0.10773, 0.23869, 0.61902", \
                        "0.039748, 0.041518, 0.046825, 0.062549, 0.10797, 0.23899, 0.61936", \
                        "0.042518, 0.044201, 0.049311, 0.064689, 0.10989, 0.24092, 0.62140", \
                        "0.050194, 0.051705, 0.056452, 0.071281, 0.11582, 0.24653, 0.62701", \
                        "0.066206, 0.067449, 0.071779, 0.085868, 0.12929, 0.25892, 0.63897", \
                        "0.096037, 0.097104, 0.10108, 0.11461, 0.15692, 0.28485, 0.66346");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.061290, 0.058949, 0.052670, 0.036270, -0.0088862, -0.13951, -0.51968", \
                        "0.060512, 0.058163, 0.051896, 0.035481, -0.0096837, -0.14030, -0.52048", \
                        "0.059670, 0.057308, 0.051041, 0.034617, -0.010567, -0.14119, -0.52134", \
                        "0.059144, 0.056782, 0.050499, 0.034086, -0.011104, -0.14173, -0.52191", \
                        "0.060472, 0.058125, 0.051837, 0.035421, -0.0097949, -0.14042, -0.52058", \
                        "0.063571, 0.061209, 0.054909, 0.038445, -0.0067902, -0.13741, -0.51757", \
                        "0.069512, 0.067156, 0.060855, 0.044377, -0.00088148, -0.13150, -0.51165");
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
                    values ("0.052822, 0.057717, 0.070195, 0.10237, 0.18931, 0.43819, 1.1612", \
                        "0.058425, 0.063325, 0.075791, 0.10794, 0.19487, 0.44381, 1.1668", \
                        "0.072152, 0.077017, 0.089381, 0.12134, 0.20821, 0.45727, 1.1803", \
                        "0.10434, 0.10929, 0.12150, 0.15282, 0.23921, 0.48830, 1.2115", \
                        "0.16485, 0.17081, 0.18501, 0.21682, 0.30192, 0.55031, 1.2733", \
                        "0.28084, 0.28742, 0.30361, 0.33794, 0.42136, 0.66760, 1.3897", \
                        "0.50536, 0.51240, 0.52958, 0.56677, 0.64940, 0.89235, 1.6118");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.23142, 0.23617, 0.24738, 0.27144, 0.32083, 0.42960, 0.71783", \
                        "0.23377, 0.23849, 0.24971, 0.27375, 0.32313, 0.43192, 0.72013", \
                        "0.24307, 0.24778, 0.25899, 0.28301, 0.33237, 0.44117, 0.72937", \
                        "0.26990, 0.27463, 0.28583, 0.30983, 0.35921, 0.46800, 0.75619", \
                        "0.32578, 0.33052, 0.34169, 0.36572, 0.41505, 0.52385, 0.81214", \
                        "0.40524, 0.40999, 0.42121, 0.44530, 0.49480, 0.60388, 0.89235", \
                        "0.51328, 0.51803, 0.52928, 0.55330, 0.60281, 0.71190, 1.0008");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.019572, 0.024197, 0.037470, 0.076619, 0.19436, 0.54297, 1.5593", \
                        "0.019569, 0.024242, 0.037505, 0.076544, 0.19435, 0.54305, 1.5593", \
                        "0.019584, 0.024208, 0.037525, 0.076570, 0.19433, 0.54297, 1.5594", \
                        "0.021586, 0.025983, 0.038429, 0.076744, 0.19437, 0.54301, 1.5590", \
                        "0.028382, 0.033439, 0.045510, 0.079797, 0.19459, 0.54284, 1.5589", \
                        "0.037075, 0.042457, 0.055812, 0.087227, 0.19571, 0.54302, 1.5596", \
                        "0.045540, 0.050686, 0.064631, 0.095670, 0.19835, 0.54371, 1.5592");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027629, 0.030840, 0.038556, 0.056615, 0.10042, 0.22253, 0.60120", \
                        "0.027651, 0.030793, 0.038549, 0.056607, 0.10042, 0.22253, 0.60121", \
                        "0.027666, 0.030790, 0.038546, 0.056608, 0.10043, 0.22256, 0.60120", \
                        "0.027680, 0.030795, 0.038554, 0.056641, 0.10044, 0.22256, 0.60120", \
                        "0.027676, 0.030807, 0.038573, 0.056650, 0.10046, 0.22255, 0.60115", \
                        "0.027873, 0.031002, 0.038775, 0.056916, 0.10084, 0.22287, 0.60115", \
                        "0.027866, 0.031070, 0.038828, 0.056951, 0.10081, 0.22309, 0.60208");
                }
            }
        }
    }
}
