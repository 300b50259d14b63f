/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_027C_1v80") {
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
    nom_temperature : 27.000;
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
        cell_leakage_power : 0.023643;
        leakage_power () {
            value : 0.023614;
            when : "!A";
        }
        leakage_power () {
            value : 0.023672;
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
            capacitance : 0.0047414;
            rise_capacitance : 0.0047406;
            fall_capacitance : 0.0047421;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11942;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046087, 0.054575, 0.075871, 0.12914, 0.26809, 0.63742, 1.6232", \
                        "0.051026, 0.059427, 0.080713, 0.13411, 0.27314, 0.64258, 1.6284", \
                        "0.061870, 0.070176, 0.091390, 0.14490, 0.28426, 0.65381, 1.6397", \
                        "0.079742, 0.088130, 0.10943, 0.16290, 0.30246, 0.67227, 1.6582", \
                        "0.10697, 0.11568, 0.13720, 0.19089, 0.33068, 0.70073, 1.6869", \
                        "0.14911, 0.15922, 0.18179, 0.23545, 0.37514, 0.74555, 1.7320", \
                        "0.22062, 0.23414, 0.26028, 0.31421, 0.45327, 0.82352, 1.8103");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22819, 0.23614, 0.25266, 0.28435, 0.34685, 0.48830, 0.85388", \
                        "0.22912, 0.23703, 0.25353, 0.28519, 0.34768, 0.48914, 0.85475", \
                        "0.23935, 0.24724, 0.26371, 0.29532, 0.35780, 0.49929, 0.86484", \
                        "0.26913, 0.27707, 0.29353, 0.32513, 0.38759, 0.52911, 0.89476", \
                        "0.32717, 0.33509, 0.35153, 0.38313, 0.44558, 0.58712, 0.95276", \
                        "0.42169, 0.42970, 0.44626, 0.47808, 0.54099, 0.68283, 1.0485", \
                        "0.58067, 0.58860, 0.60509, 0.63680, 0.69950, 0.84147, 1.2083");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025891, 0.036604, 0.064214, 0.13738, 0.33374, 0.86004, 2.2665", \
                        "0.025982, 0.036583, 0.064265, 0.13737, 0.33386, 0.86020, 2.2663", \
                        "0.026018, 0.036633, 0.064257, 0.13744, 0.33399, 0.86009, 2.2664", \
                        "0.027249, 0.037609, 0.064754, 0.13752, 0.33399, 0.86025, 2.2661", \
                        "0.030223, 0.039842, 0.066219, 0.13826, 0.33400, 0.86003, 2.2665", \
                        "0.038908, 0.047021, 0.070055, 0.13936, 0.33457, 0.86034, 2.2664", \
                        "0.056893, 0.063236, 0.080284, 0.14181, 0.33506, 0.86105, 2.2669");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029681, 0.034634, 0.045661, 0.070628, 0.13218, 0.30226, 0.77836", \
                        "0.029700, 0.034640, 0.045678, 0.070659, 0.13221, 0.30224, 0.77843", \
                        "0.029690, 0.034600, 0.045658, 0.070672, 0.13221, 0.30228, 0.77834", \
                        "0.029675, 0.034644, 0.045675, 0.070681, 0.13220, 0.30223, 0.77850", \
                        "0.029684, 0.034649, 0.045700, 0.070689, 0.13222, 0.30225, 0.77843", \
                        "0.029923, 0.034914, 0.046091, 0.071253, 0.13297, 0.30259, 0.77843", \
                        "0.029803, 0.034819, 0.045895, 0.070971, 0.13269, 0.30326, 0.77986");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024837, 0.026311, 0.030110, 0.039920, 0.065760, 0.13459, 0.31830", \
                        "0.024765, 0.026234, 0.030015, 0.039851, 0.065703, 0.13457, 0.31828", \
                        "0.024768, 0.026222, 0.029992, 0.039859, 0.065773, 0.13466, 0.31839", \
                        "0.025536, 0.026947, 0.030691, 0.040550, 0.066509, 0.13545, 0.31921", \
                        "0.028099, 0.029479, 0.033180, 0.043001, 0.068970, 0.13796, 0.32178", \
                        "0.034500, 0.035840, 0.039456, 0.049207, 0.075133, 0.14417, 0.32802", \
                        "0.049624, 0.050877, 0.054401, 0.064020, 0.089874, 0.15887, 0.34280");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044094, 0.042840, 0.039405, 0.030042, 0.0045058, -0.064188, -0.24775", \
                        "0.042829, 0.041541, 0.038117, 0.028738, 0.0031821, -0.065533, -0.24938", \
                        "0.041835, 0.040545, 0.037110, 0.027729, 0.0021683, -0.066539, -0.25026", \
                        "0.041350, 0.040067, 0.036624, 0.027233, 0.0016663, -0.067036, -0.25073", \
                        "0.041752, 0.040475, 0.037026, 0.027625, 0.0020632, -0.066629, -0.25030", \
                        "0.043072, 0.041786, 0.038334, 0.028932, 0.0033623, -0.065333, -0.24897", \
                        "0.046172, 0.044890, 0.041437, 0.032032, 0.0064507, -0.062243, -0.24586");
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
                    values ("0.046087, 0.054575, 0.075871, 0.12914, 0.26809, 0.63742, 1.6232", \
                        "0.051026, 0.059427, 0.080713, 0.13411, 0.27314, 0.64258, 1.6284", \
                        "0.061870, 0.070176, 0.091390, 0.14490, 0.28426, 0.65381, 1.6397", \
                        "0.079742, 0.088130, 0.10943, 0.16290, 0.30246, 0.67227, 1.6582", \
                        "0.10697, 0.11568, 0.13720, 0.19089, 0.33068, 0.70073, 1.6869", \
                        "0.14911, 0.15922, 0.18179, 0.23545, 0.37514, 0.74555, 1.7320", \
                        "0.22062, 0.23414, 0.26028, 0.31421, 0.45327, 0.82352, 1.8103");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22819, 0.23614, 0.25266, 0.28435, 0.34685, 0.48830, 0.85388", \
                        "0.22912, 0.23703, 0.25353, 0.28519, 0.34768, 0.48914, 0.85475", \
                        "0.23935, 0.24724, 0.26371, 0.29532, 0.35780, 0.49929, 0.86484", \
                        "0.26913, 0.27707, 0.29353, 0.32513, 0.38759, 0.52911, 0.89476", \
                        "0.32717, 0.33509, 0.35153, 0.38313, 0.44558, 0.58712, 0.95276", \
                        "0.42169, 0.42970, 0.44626, 0.47808, 0.54099, 0.68283, 1.0485", \
                        "0.58067, 0.58860, 0.60509, 0.63680, 0.69950, 0.84147, 1.2083");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025891, 0.036604, 0.064214, 0.13738, 0.33374, 0.86004, 2.2665", \
                        "0.025982, 0.036583, 0.064265, 0.13737, 0.33386, 0.86020, 2.2663", \
                        "0.026018, 0.036633, 0.064257, 0.13744, 0.33399, 0.86009, 2.2664", \
                        "0.027249, 0.037609, 0.064754, 0.13752, 0.33399, 0.86025, 2.2661", \
                        "0.030223, 0.039842, 0.066219, 0.13826, 0.33400, 0.86003, 2.2665", \
                        "0.038908, 0.047021, 0.070055, 0.13936, 0.33457, 0.86034, 2.2664", \
                        "0.056893, 0.063236, 0.080284, 0.14181, 0.33506, 0.86105, 2.2669");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029681, 0.034634, 0.045661, 0.070628, 0.13218, 0.30226, 0.77836", \
                        "0.029700, 0.034640, 0.045678, 0.070659, 0.13221, 0.30224, 0.77843", \
                        "0.029690, 0.034600, 0.045658, 0.070672, 0.13221, 0.30228, 0.77834", \
                        "0.029675, 0.034644, 0.045675, 0.070681, 0.13220, 0.30223, 0.77850", \
                        "0.029684, 0.034649, 0.045700, 0.070689, 0.13222, 0.30225, 0.77843", \
                        "0.029923, 0.034914, 0.046091, 0.071253, 0.13297, 0.30259, 0.77843", \
                        "0.029803, 0.034819, 0.045895, 0.070971, 0.13269, 0.30326, 0.77986");
                }
            }
        }
    }
}
