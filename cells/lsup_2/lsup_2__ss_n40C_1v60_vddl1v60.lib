/* gatelabs standard cells at ss_n40C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_n40C_1v60_vddl1v60") {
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.016974;
        leakage_power () {
            value : 0.017243;
            when : "!A";
        }
        leakage_power () {
            value : 0.016705;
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
            capacitance : 0.0044262;
            rise_capacitance : 0.0044310;
            fall_capacitance : 0.0044214;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12773;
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
                    values ("0.071072, 0.080907, 0.10780, 0.17972, 0.38174, 0.96513, 2.6625", \
                        "0.077174, 0.086934, 0.11371, 0.18564, 0.38779, 0.97127, 2.6686", \
                        "0.091164, 0.10082, 0.12732, 0.19922, 0.40171, 0.98547, 2.6829", \
                        "0.12261, 0.13212, 0.15840, 0.23012, 0.43286, 1.0171, 2.7147", \
                        "0.18064, 0.19037, 0.21692, 0.28851, 0.49124, 1.0759, 2.7739", \
                        "0.28748, 0.29782, 0.32506, 0.39701, 0.59991, 1.1846, 2.8831", \
                        "0.49887, 0.51060, 0.53943, 0.61184, 0.81439, 1.3993, 3.0980");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.50424, 0.51432, 0.53629, 0.57859, 0.65696, 0.81843, 1.2269", \
                        "0.50423, 0.51425, 0.53630, 0.57855, 0.65695, 0.81834, 1.2270", \
                        "0.51462, 0.52470, 0.54659, 0.58882, 0.66714, 0.82853, 1.2372", \
                        "0.55107, 0.56101, 0.58295, 0.62511, 0.70337, 0.86476, 1.2734", \
                        "0.64433, 0.65439, 0.67628, 0.71844, 0.79667, 0.95809, 1.3666", \
                        "0.85545, 0.86546, 0.88736, 0.92948, 1.0077, 1.1690, 1.5776", \
                        "1.2706, 1.2807, 1.3026, 1.3448, 1.4230, 1.5843, 1.9926");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032701, 0.044097, 0.076328, 0.16865, 0.43984, 1.2322, 3.5409", \
                        "0.032718, 0.044114, 0.076393, 0.16867, 0.43984, 1.2322, 3.5409", \
                        "0.032646, 0.044060, 0.076317, 0.16864, 0.43988, 1.2322, 3.5410", \
                        "0.032685, 0.044044, 0.076222, 0.16852, 0.43989, 1.2322, 3.5410", \
                        "0.034757, 0.045845, 0.077470, 0.16889, 0.43986, 1.2321, 3.5410", \
                        "0.039136, 0.049635, 0.080250, 0.17055, 0.44060, 1.2323, 3.5410", \
                        "0.049400, 0.058870, 0.086189, 0.17269, 0.44169, 1.2331, 3.5411");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.051961, 0.056787, 0.068487, 0.094369, 0.15402, 0.31601, 0.81909", \
                        "0.052001, 0.056735, 0.068461, 0.094400, 0.15406, 0.31602, 0.81904", \
                        "0.051961, 0.056748, 0.068430, 0.094431, 0.15413, 0.31601, 0.81905", \
                        "0.052001, 0.056706, 0.068478, 0.094447, 0.15411, 0.31609, 0.81912", \
                        "0.051886, 0.056717, 0.068403, 0.094457, 0.15411, 0.31609, 0.81911", \
                        "0.051946, 0.056710, 0.068483, 0.094468, 0.15417, 0.31609, 0.81911", \
                        "0.052229, 0.056868, 0.068621, 0.094518, 0.15417, 0.31605, 0.81904");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.023580, 0.024923, 0.028716, 0.039374, 0.069737, 0.15772, 0.41364", \
                        "0.023538, 0.024872, 0.028647, 0.039306, 0.069689, 0.15768, 0.41360", \
                        "0.023387, 0.024693, 0.028438, 0.039098, 0.069532, 0.15759, 0.41351", \
                        "0.023451, 0.024753, 0.028463, 0.039098, 0.069579, 0.15770, 0.41367", \
                        "0.024526, 0.025801, 0.029478, 0.040064, 0.070556, 0.15874, 0.41478", \
                        "0.027570, 0.028818, 0.032453, 0.042987, 0.073432, 0.16166, 0.41780", \
                        "0.035147, 0.036345, 0.039913, 0.050381, 0.080762, 0.16897, 0.42520");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037707, 0.036577, 0.033210, 0.023183, -0.0066394, -0.094356, -0.35026", \
                        "0.036862, 0.035728, 0.032367, 0.022334, -0.0074811, -0.095214, -0.35112", \
                        "0.036042, 0.034916, 0.031527, 0.021492, -0.0083537, -0.096074, -0.35201", \
                        "0.035449, 0.034300, 0.030924, 0.020882, -0.0089628, -0.096695, -0.35259", \
                        "0.034996, 0.033854, 0.030475, 0.020421, -0.0094222, -0.097148, -0.35308", \
                        "0.035152, 0.034008, 0.030626, 0.020577, -0.0092788, -0.097002, -0.35290", \
                        "0.035919, 0.034779, 0.031398, 0.021344, -0.0085174, -0.096244, -0.35214");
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
                    values ("0.071072, 0.080907, 0.10780, 0.17972, 0.38174, 0.96513, 2.6625", \
                        "0.077174, 0.086934, 0.11371, 0.18564, 0.38779, 0.97127, 2.6686", \
                        "0.091164, 0.10082, 0.12732, 0.19922, 0.40171, 0.98547, 2.6829", \
                        "0.12261, 0.13212, 0.15840, 0.23012, 0.43286, 1.0171, 2.7147", \
                        "0.18064, 0.19037, 0.21692, 0.28851, 0.49124, 1.0759, 2.7739", \
                        "0.28748, 0.29782, 0.32506, 0.39701, 0.59991, 1.1846, 2.8831", \
                        "0.49887, 0.51060, 0.53943, 0.61184, 0.81439, 1.3993, 3.0980");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.50424, 0.51432, 0.53629, 0.57859, 0.65696, 0.81843, 1.2269", \
                        "0.50423, 0.51425, 0.53630, 0.57855, 0.65695, 0.81834, 1.2270", \
                        "0.51462, 0.52470, 0.54659, 0.58882, 0.66714, 0.82853, 1.2372", \
                        "0.55107, 0.56101, 0.58295, 0.62511, 0.70337, 0.86476, 1.2734", \
                        "0.64433, 0.65439, 0.67628, 0.71844, 0.79667, 0.95809, 1.3666", \
                        "0.85545, 0.86546, 0.88736, 0.92948, 1.0077, 1.1690, 1.5776", \
                        "1.2706, 1.2807, 1.3026, 1.3448, 1.4230, 1.5843, 1.9926");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032701, 0.044097, 0.076328, 0.16865, 0.43984, 1.2322, 3.5409", \
                        "0.032718, 0.044114, 0.076393, 0.16867, 0.43984, 1.2322, 3.5409", \
                        "0.032646, 0.044060, 0.076317, 0.16864, 0.43988, 1.2322, 3.5410", \
                        "0.032685, 0.044044, 0.076222, 0.16852, 0.43989, 1.2322, 3.5410", \
                        "0.034757, 0.045845, 0.077470, 0.16889, 0.43986, 1.2321, 3.5410", \
                        "0.039136, 0.049635, 0.080250, 0.17055, 0.44060, 1.2323, 3.5410", \
                        "0.049400, 0.058870, 0.086189, 0.17269, 0.44169, 1.2331, 3.5411");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.051961, 0.056787, 0.068487, 0.094369, 0.15402, 0.31601, 0.81909", \
                        "0.052001, 0.056735, 0.068461, 0.094400, 0.15406, 0.31602, 0.81904", \
                        "0.051961, 0.056748, 0.068430, 0.094431, 0.15413, 0.31601, 0.81905", \
                        "0.052001, 0.056706, 0.068478, 0.094447, 0.15411, 0.31609, 0.81912", \
                        "0.051886, 0.056717, 0.068403, 0.094457, 0.15411, 0.31609, 0.81911", \
                        "0.051946, 0.056710, 0.068483, 0.094468, 0.15417, 0.31609, 0.81911", \
                        "0.052229, 0.056868, 0.068621, 0.094518, 0.15417, 0.31605, 0.81904");
                }
            }
        }
    }
}
