/* gatelabs standard cells at ff_125C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_125C_1v95_vddl1v40") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 2.1238;
        leakage_power () {
            value : 2.5958;
            when : "!A";
        }
        leakage_power () {
            value : 1.6518;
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
            capacitance : 0.0049231;
            rise_capacitance : 0.0049226;
            fall_capacitance : 0.0049235;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13194;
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
                    values ("0.057040, 0.064968, 0.084469, 0.13215, 0.25545, 0.58272, 1.4559", \
                        "0.062687, 0.070588, 0.090060, 0.13778, 0.26114, 0.58835, 1.4615", \
                        "0.076396, 0.084172, 0.10347, 0.15111, 0.27460, 0.60203, 1.4752", \
                        "0.10719, 0.11486, 0.13371, 0.18092, 0.30433, 0.63191, 1.5052", \
                        "0.16530, 0.17372, 0.19295, 0.23945, 0.36213, 0.68949, 1.5627", \
                        "0.27590, 0.28545, 0.30603, 0.35173, 0.47265, 0.79877, 1.6716", \
                        "0.48784, 0.49802, 0.52026, 0.56611, 0.68455, 1.0082, 1.8794");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21390, 0.22012, 0.23381, 0.26210, 0.32084, 0.45842, 0.81798", \
                        "0.21600, 0.22220, 0.23589, 0.26417, 0.32292, 0.46048, 0.82011", \
                        "0.22511, 0.23129, 0.24499, 0.27325, 0.33197, 0.46956, 0.82913", \
                        "0.25182, 0.25799, 0.27167, 0.29991, 0.35864, 0.49624, 0.85590", \
                        "0.30510, 0.31127, 0.32494, 0.35316, 0.41186, 0.54947, 0.90910", \
                        "0.37879, 0.38499, 0.39869, 0.42702, 0.48598, 0.62395, 0.98359", \
                        "0.47908, 0.48528, 0.49900, 0.52737, 0.58637, 0.72442, 1.0851");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028834, 0.037781, 0.061239, 0.12496, 0.29868, 0.76547, 2.0120", \
                        "0.028836, 0.037785, 0.061265, 0.12509, 0.29871, 0.76526, 2.0120", \
                        "0.028923, 0.037840, 0.061339, 0.12511, 0.29871, 0.76557, 2.0122", \
                        "0.030855, 0.039142, 0.061797, 0.12521, 0.29888, 0.76537, 2.0120", \
                        "0.037504, 0.045128, 0.065500, 0.12598, 0.29901, 0.76542, 2.0122", \
                        "0.046187, 0.053726, 0.072393, 0.12846, 0.29953, 0.76573, 2.0123", \
                        "0.052820, 0.061173, 0.079296, 0.13238, 0.29977, 0.76589, 2.0122");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027924, 0.032488, 0.043377, 0.069194, 0.13441, 0.31504, 0.81534", \
                        "0.027912, 0.032467, 0.043382, 0.069199, 0.13449, 0.31492, 0.81535", \
                        "0.027898, 0.032449, 0.043383, 0.069147, 0.13444, 0.31499, 0.81532", \
                        "0.027903, 0.032440, 0.043373, 0.069200, 0.13444, 0.31503, 0.81536", \
                        "0.027828, 0.032414, 0.043354, 0.069194, 0.13444, 0.31503, 0.81524", \
                        "0.028067, 0.032657, 0.043613, 0.069538, 0.13492, 0.31535, 0.81511", \
                        "0.028145, 0.032733, 0.043705, 0.069611, 0.13501, 0.31579, 0.81633");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028402, 0.030060, 0.034486, 0.046050, 0.076426, 0.15726, 0.37290", \
                        "0.028405, 0.030061, 0.034476, 0.046046, 0.076431, 0.15728, 0.37291", \
                        "0.028938, 0.030553, 0.034921, 0.046477, 0.076903, 0.15778, 0.37343", \
                        "0.031282, 0.032842, 0.037079, 0.048520, 0.078933, 0.15986, 0.37554", \
                        "0.037132, 0.038590, 0.042648, 0.053829, 0.084062, 0.16495, 0.38065", \
                        "0.049456, 0.050802, 0.054654, 0.065431, 0.095201, 0.17576, 0.39138", \
                        "0.073231, 0.074499, 0.078185, 0.088654, 0.11782, 0.19764, 0.41285");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044661, 0.042941, 0.038592, 0.027301, -0.0028523, -0.083573, -0.29916", \
                        "0.043876, 0.042157, 0.037804, 0.026512, -0.0036469, -0.084362, -0.29995", \
                        "0.043080, 0.041358, 0.037000, 0.025696, -0.0044694, -0.085182, -0.30076", \
                        "0.042628, 0.040904, 0.036545, 0.025234, -0.0049266, -0.085636, -0.30121", \
                        "0.043810, 0.042091, 0.037734, 0.026412, -0.0037644, -0.084464, -0.30003", \
                        "0.046268, 0.044540, 0.040162, 0.028830, -0.0013410, -0.082035, -0.29760", \
                        "0.051338, 0.049607, 0.045218, 0.033876, 0.0037096, -0.076982, -0.29254");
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
                    values ("0.057040, 0.064968, 0.084469, 0.13215, 0.25545, 0.58272, 1.4559", \
                        "0.062687, 0.070588, 0.090060, 0.13778, 0.26114, 0.58835, 1.4615", \
                        "0.076396, 0.084172, 0.10347, 0.15111, 0.27460, 0.60203, 1.4752", \
                        "0.10719, 0.11486, 0.13371, 0.18092, 0.30433, 0.63191, 1.5052", \
                        "0.16530, 0.17372, 0.19295, 0.23945, 0.36213, 0.68949, 1.5627", \
                        "0.27590, 0.28545, 0.30603, 0.35173, 0.47265, 0.79877, 1.6716", \
                        "0.48784, 0.49802, 0.52026, 0.56611, 0.68455, 1.0082, 1.8794");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21390, 0.22012, 0.23381, 0.26210, 0.32084, 0.45842, 0.81798", \
                        "0.21600, 0.22220, 0.23589, 0.26417, 0.32292, 0.46048, 0.82011", \
                        "0.22511, 0.23129, 0.24499, 0.27325, 0.33197, 0.46956, 0.82913", \
                        "0.25182, 0.25799, 0.27167, 0.29991, 0.35864, 0.49624, 0.85590", \
                        "0.30510, 0.31127, 0.32494, 0.35316, 0.41186, 0.54947, 0.90910", \
                        "0.37879, 0.38499, 0.39869, 0.42702, 0.48598, 0.62395, 0.98359", \
                        "0.47908, 0.48528, 0.49900, 0.52737, 0.58637, 0.72442, 1.0851");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028834, 0.037781, 0.061239, 0.12496, 0.29868, 0.76547, 2.0120", \
                        "0.028836, 0.037785, 0.061265, 0.12509, 0.29871, 0.76526, 2.0120", \
                        "0.028923, 0.037840, 0.061339, 0.12511, 0.29871, 0.76557, 2.0122", \
                        "0.030855, 0.039142, 0.061797, 0.12521, 0.29888, 0.76537, 2.0120", \
                        "0.037504, 0.045128, 0.065500, 0.12598, 0.29901, 0.76542, 2.0122", \
                        "0.046187, 0.053726, 0.072393, 0.12846, 0.29953, 0.76573, 2.0123", \
                        "0.052820, 0.061173, 0.079296, 0.13238, 0.29977, 0.76589, 2.0122");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027924, 0.032488, 0.043377, 0.069194, 0.13441, 0.31504, 0.81534", \
                        "0.027912, 0.032467, 0.043382, 0.069199, 0.13449, 0.31492, 0.81535", \
                        "0.027898, 0.032449, 0.043383, 0.069147, 0.13444, 0.31499, 0.81532", \
                        "0.027903, 0.032440, 0.043373, 0.069200, 0.13444, 0.31503, 0.81536", \
                        "0.027828, 0.032414, 0.043354, 0.069194, 0.13444, 0.31503, 0.81524", \
                        "0.028067, 0.032657, 0.043613, 0.069538, 0.13492, 0.31535, 0.81511", \
                        "0.028145, 0.032733, 0.043705, 0.069611, 0.13501, 0.31579, 0.81633");
                }
            }
        }
    }
}
