/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_125C_1v80") {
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
    operating_conditions ("tt_125C_1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80";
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
        cell_leakage_power : 0.29944;
        leakage_power () {
            value : 0.29790;
            when : "!A";
        }
        leakage_power () {
            value : 0.30097;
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
            capacitance : 0.0048449;
            rise_capacitance : 0.0048463;
            fall_capacitance : 0.0048435;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12965;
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
                    values ("0.046336, 0.054185, 0.073850, 0.12254, 0.24840, 0.58242, 1.4740", \
                        "0.051079, 0.058858, 0.078508, 0.12730, 0.25326, 0.58726, 1.4788", \
                        "0.061448, 0.069128, 0.088686, 0.13761, 0.26376, 0.59800, 1.4895", \
                        "0.078197, 0.086026, 0.10571, 0.15460, 0.28097, 0.61533, 1.5071", \
                        "0.10176, 0.11016, 0.13033, 0.17949, 0.30609, 0.64069, 1.5325", \
                        "0.13288, 0.14326, 0.16533, 0.21481, 0.34102, 0.67600, 1.5679", \
                        "0.17142, 0.18510, 0.21212, 0.26292, 0.38793, 0.72213, 1.6143");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21941, 0.22756, 0.24507, 0.27959, 0.34912, 0.50961, 0.92755", \
                        "0.21962, 0.22779, 0.24524, 0.27975, 0.34925, 0.50973, 0.92768", \
                        "0.22797, 0.23611, 0.25355, 0.28802, 0.35752, 0.51803, 0.93601", \
                        "0.25222, 0.26032, 0.27774, 0.31221, 0.38171, 0.54220, 0.96026", \
                        "0.29276, 0.30089, 0.31830, 0.35274, 0.42225, 0.58277, 1.0008", \
                        "0.35249, 0.36069, 0.37822, 0.41290, 0.48293, 0.64416, 1.0623", \
                        "0.45778, 0.46604, 0.48379, 0.51883, 0.58935, 0.75109, 1.1707");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025125, 0.034984, 0.060568, 0.12794, 0.30830, 0.79335, 2.0891", \
                        "0.025138, 0.035014, 0.060700, 0.12788, 0.30856, 0.79339, 2.0890", \
                        "0.025364, 0.035102, 0.060707, 0.12791, 0.30834, 0.79324, 2.0887", \
                        "0.027202, 0.036635, 0.061530, 0.12810, 0.30857, 0.79335, 2.0888", \
                        "0.031707, 0.040341, 0.063887, 0.12923, 0.30898, 0.79335, 2.0891", \
                        "0.042361, 0.050059, 0.070410, 0.13130, 0.30964, 0.79393, 2.0887", \
                        "0.058846, 0.067350, 0.084542, 0.13659, 0.30980, 0.79443, 2.0897");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030797, 0.036425, 0.049214, 0.078113, 0.15013, 0.35016, 0.90703", \
                        "0.030787, 0.036452, 0.049249, 0.078184, 0.15014, 0.35010, 0.90702", \
                        "0.030781, 0.036430, 0.049231, 0.078213, 0.15014, 0.35010, 0.90661", \
                        "0.030786, 0.036445, 0.049271, 0.078159, 0.15012, 0.35004, 0.90696", \
                        "0.030821, 0.036440, 0.049282, 0.078245, 0.15013, 0.35006, 0.90704", \
                        "0.031116, 0.036781, 0.049722, 0.078797, 0.15121, 0.35091, 0.90676", \
                        "0.031641, 0.037391, 0.050442, 0.079706, 0.15196, 0.35216, 0.90890");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025951, 0.027424, 0.031226, 0.041046, 0.066744, 0.13573, 0.31957", \
                        "0.025840, 0.027307, 0.031101, 0.040945, 0.066802, 0.13566, 0.31937", \
                        "0.025971, 0.027403, 0.031185, 0.041056, 0.066969, 0.13586, 0.31962", \
                        "0.027069, 0.028472, 0.032191, 0.042036, 0.067998, 0.13694, 0.32068", \
                        "0.030535, 0.031873, 0.035515, 0.045305, 0.071252, 0.14025, 0.32405", \
                        "0.038983, 0.040245, 0.043775, 0.053415, 0.079297, 0.14828, 0.33215", \
                        "0.058028, 0.059199, 0.062556, 0.071954, 0.097582, 0.16643, 0.35034");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046243, 0.044909, 0.041405, 0.031975, 0.0064208, -0.062300, -0.24598", \
                        "0.044933, 0.043585, 0.040088, 0.030653, 0.0050894, -0.063643, -0.24732", \
                        "0.043897, 0.042555, 0.039033, 0.029581, 0.0040347, -0.064700, -0.24837", \
                        "0.043730, 0.042392, 0.038865, 0.029418, 0.0038367, -0.064875, -0.24852", \
                        "0.044678, 0.043334, 0.039808, 0.030357, 0.0047744, -0.063921, -0.24759", \
                        "0.047312, 0.045959, 0.042427, 0.032954, 0.0073665, -0.061312, -0.24494", \
                        "0.055200, 0.053847, 0.050304, 0.040818, 0.015240, -0.053460, -0.23711");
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
                    values ("0.046336, 0.054185, 0.073850, 0.12254, 0.24840, 0.58242, 1.4740", \
                        "0.051079, 0.058858, 0.078508, 0.12730, 0.25326, 0.58726, 1.4788", \
                        "0.061448, 0.069128, 0.088686, 0.13761, 0.26376, 0.59800, 1.4895", \
                        "0.078197, 0.086026, 0.10571, 0.15460, 0.28097, 0.61533, 1.5071", \
                        "0.10176, 0.11016, 0.13033, 0.17949, 0.30609, 0.64069, 1.5325", \
                        "0.13288, 0.14326, 0.16533, 0.21481, 0.34102, 0.67600, 1.5679", \
                        "0.17142, 0.18510, 0.21212, 0.26292, 0.38793, 0.72213, 1.6143");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21941, 0.22756, 0.24507, 0.27959, 0.34912, 0.50961, 0.92755", \
                        "0.21962, 0.22779, 0.24524, 0.27975, 0.34925, 0.50973, 0.92768", \
                        "0.22797, 0.23611, 0.25355, 0.28802, 0.35752, 0.51803, 0.93601", \
                        "0.25222, 0.26032, 0.27774, 0.31221, 0.38171, 0.54220, 0.96026", \
                        "0.29276, 0.30089, 0.31830, 0.35274, 0.42225, 0.58277, 1.0008", \
                        "0.35249, 0.36069, 0.37822, 0.41290, 0.48293, 0.64416, 1.0623", \
                        "0.45778, 0.46604, 0.48379, 0.51883, 0.58935, 0.75109, 1.1707");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025125, 0.034984, 0.060568, 0.12794, 0.30830, 0.79335, 2.0891", \
                        "0.025138, 0.035014, 0.060700, 0.12788, 0.30856, 0.79339, 2.0890", \
                        "0.025364, 0.035102, 0.060707, 0.12791, 0.30834, 0.79324, 2.0887", \
                        "0.027202, 0.036635, 0.061530, 0.12810, 0.30857, 0.79335, 2.0888", \
                        "0.031707, 0.040341, 0.063887, 0.12923, 0.30898, 0.79335, 2.0891", \
                        "0.042361, 0.050059, 0.070410, 0.13130, 0.30964, 0.79393, 2.0887", \
                        "0.058846, 0.067350, 0.084542, 0.13659, 0.30980, 0.79443, 2.0897");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030797, 0.036425, 0.049214, 0.078113, 0.15013, 0.35016, 0.90703", \
                        "0.030787, 0.036452, 0.049249, 0.078184, 0.15014, 0.35010, 0.90702", \
                        "0.030781, 0.036430, 0.049231, 0.078213, 0.15014, 0.35010, 0.90661", \
                        "0.030786, 0.036445, 0.049271, 0.078159, 0.15012, 0.35004, 0.90696", \
                        "0.030821, 0.036440, 0.049282, 0.078245, 0.15013, 0.35006, 0.90704", \
                        "0.031116, 0.036781, 0.049722, 0.078797, 0.15121, 0.35091, 0.90676", \
                        "0.031641, 0.037391, 0.050442, 0.079706, 0.15196, 0.35216, 0.90890");
                }
            }
        }
    }
}
