/* gatelabs standard cells at ss_125C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_125C_1v60_vddl1v00") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 0.10814;
        leakage_power () {
            value : 0.10497;
            when : "!A";
        }
        leakage_power () {
            value : 0.11131;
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
            capacitance : 0.0044029;
            rise_capacitance : 0.0044034;
            fall_capacitance : 0.0044025;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.081200;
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
                    values ("0.22906, 0.24740, 0.28537, 0.36547, 0.56522, 1.0930, 2.5005", \
                        "0.23686, 0.25512, 0.29319, 0.37323, 0.57306, 1.1008, 2.5083", \
                        "0.25505, 0.27328, 0.31124, 0.39131, 0.59111, 1.1189, 2.5264", \
                        "0.29803, 0.31624, 0.35410, 0.43408, 0.63391, 1.1618, 2.5694", \
                        "0.40197, 0.42018, 0.45774, 0.53751, 0.73722, 1.2653, 2.6730", \
                        "0.65763, 0.67524, 0.71220, 0.79144, 0.99102, 1.5193, 2.9275", \
                        "1.2672, 1.2852, 1.3223, 1.4011, 1.6001, 2.1282, 3.5367");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.89140, 0.90328, 0.92868, 0.97923, 1.0817, 1.3179, 1.9317", \
                        "0.89538, 0.90732, 0.93281, 0.98335, 1.0858, 1.3221, 1.9359", \
                        "0.90714, 0.91907, 0.94456, 0.99510, 1.0975, 1.3338, 1.9477", \
                        "0.94086, 0.95274, 0.97817, 1.0286, 1.1309, 1.3673, 1.9811", \
                        "1.0307, 1.0426, 1.0680, 1.1184, 1.2205, 1.4566, 2.0703", \
                        "1.2521, 1.2640, 1.2893, 1.3398, 1.4421, 1.6783, 2.2916", \
                        "1.7761, 1.7880, 1.8135, 1.8639, 1.9665, 2.2028, 2.8162");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079028, 0.090374, 0.11974, 0.21041, 0.48457, 1.2344, 3.2402", \
                        "0.079033, 0.090465, 0.11973, 0.21050, 0.48453, 1.2345, 3.2403", \
                        "0.079306, 0.090250, 0.11976, 0.21046, 0.48437, 1.2344, 3.2401", \
                        "0.079085, 0.090339, 0.11971, 0.21045, 0.48456, 1.2344, 3.2403", \
                        "0.078739, 0.089942, 0.11958, 0.21059, 0.48462, 1.2345, 3.2402", \
                        "0.077673, 0.089311, 0.11927, 0.21029, 0.48447, 1.2345, 3.2403", \
                        "0.084164, 0.093677, 0.12103, 0.21109, 0.48493, 1.2345, 3.2404");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052338, 0.059987, 0.078057, 0.12080, 0.22859, 0.52721, 1.3575", \
                        "0.052306, 0.060059, 0.078131, 0.12081, 0.22862, 0.52762, 1.3575", \
                        "0.052372, 0.060029, 0.078112, 0.12077, 0.22860, 0.52738, 1.3574", \
                        "0.052357, 0.060056, 0.078195, 0.12075, 0.22862, 0.52738, 1.3574", \
                        "0.052374, 0.060038, 0.078159, 0.12079, 0.22859, 0.52728, 1.3571", \
                        "0.052355, 0.060061, 0.078172, 0.12076, 0.22862, 0.52734, 1.3576", \
                        "0.052362, 0.059974, 0.078135, 0.12082, 0.22869, 0.52770, 1.3570");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024822, 0.025884, 0.028788, 0.036548, 0.057062, 0.11151, 0.25659", \
                        "0.024757, 0.025824, 0.028725, 0.036483, 0.057002, 0.11145, 0.25653", \
                        "0.024691, 0.025756, 0.028656, 0.036414, 0.056936, 0.11139, 0.25647", \
                        "0.024803, 0.025861, 0.028759, 0.036507, 0.057031, 0.11149, 0.25658", \
                        "0.025606, 0.026660, 0.029545, 0.037281, 0.057800, 0.11228, 0.25739", \
                        "0.029078, 0.030124, 0.032979, 0.040667, 0.061157, 0.11568, 0.26085", \
                        "0.039775, 0.040809, 0.043625, 0.051247, 0.071651, 0.12615, 0.27138");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034542, 0.033521, 0.030777, 0.023339, 0.0031635, -0.051112, -0.19624", \
                        "0.034288, 0.033265, 0.030523, 0.023084, 0.0029117, -0.051364, -0.19650", \
                        "0.033846, 0.032826, 0.030086, 0.022649, 0.0024743, -0.051801, -0.19693", \
                        "0.033256, 0.032234, 0.029487, 0.022046, 0.0018558, -0.052408, -0.19754", \
                        "0.032647, 0.031626, 0.028874, 0.021432, 0.0012398, -0.053023, -0.19816", \
                        "0.032146, 0.031119, 0.028367, 0.020914, 0.00073285, -0.053524, -0.19865", \
                        "0.031838, 0.030807, 0.028058, 0.020619, 0.00044864, -0.053809, -0.19892");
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
                    values ("0.22906, 0.24740, 0.28537, 0.36547, 0.56522, 1.0930, 2.5005", \
                        "0.23686, 0.25512, 0.29319, 0.37323, 0.57306, 1.1008, 2.5083", \
                        "0.25505, 0.27328, 0.31124, 0.39131, 0.59111, 1.1189, 2.5264", \
                        "0.29803, 0.31624, 0.35410, 0.43408, 0.63391, 1.1618, 2.5694", \
                        "0.40197, 0.42018, 0.45774, 0.53751, 0.73722, 1.2653, 2.6730", \
                        "0.65763, 0.67524, 0.71220, 0.79144, 0.99102, 1.5193, 2.9275", \
                        "1.2672, 1.2852, 1.3223, 1.4011, 1.6001, 2.1282, 3.5367");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.89140, 0.90328, 0.92868, 0.97923, 1.0817, 1.3179, 1.9317", \
                        "0.89538, 0.90732, 0.93281, 0.98335, 1.0858, 1.3221, 1.9359", \
                        "0.90714, 0.91907, 0.94456, 0.99510, 1.0975, 1.3338, 1.9477", \
                        "0.94086, 0.95274, 0.97817, 1.0286, 1.1309, 1.3673, 1.9811", \
                        "1.0307, 1.0426, 1.0680, 1.1184, 1.2205, 1.4566, 2.0703", \
                        "1.2521, 1.2640, 1.2893, 1.3398, 1.4421, 1.6783, 2.2916", \
                        "1.7761, 1.7880, 1.8135, 1.8639, 1.9665, 2.2028, 2.8162");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079028, 0.090374, 0.11974, 0.21041, 0.48457, 1.2344, 3.2402", \
                        "0.079033, 0.090465, 0.11973, 0.21050, 0.48453, 1.2345, 3.2403", \
                        "0.079306, 0.090250, 0.11976, 0.21046, 0.48437, 1.2344, 3.2401", \
                        "0.079085, 0.090339, 0.11971, 0.21045, 0.48456, 1.2344, 3.2403", \
                        "0.078739, 0.089942, 0.11958, 0.21059, 0.48462, 1.2345, 3.2402", \
                        "0.077673, 0.089311, 0.11927, 0.21029, 0.48447, 1.2345, 3.2403", \
                        "0.084164, 0.093677, 0.12103, 0.21109, 0.48493, 1.2345, 3.2404");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052338, 0.059987, 0.078057, 0.12080, 0.22859, 0.52721, 1.3575", \
                        "0.052306, 0.060059, 0.078131, 0.12081, 0.22862, 0.52762, 1.3575", \
                        "0.052372, 0.060029, 0.078112, 0.12077, 0.22860, 0.52738, 1.3574", \
                        "0.052357, 0.060056, 0.078195, 0.12075, 0.22862, 0.52738, 1.3574", \
                        "0.052374, 0.060038, 0.078159, 0.12079, 0.22859, 0.52728, 1.3571", \
                        "0.052355, 0.060061, 0.078172, 0.12076, 0.22862, 0.52734, 1.3576", \
                        "0.052362, 0.059974, 0.078135, 0.12082, 0.22869, 0.52770, 1.3570");
                }
            }
        }
    }
}
