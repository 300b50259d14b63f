/* gatelabs standard cells at ff_027C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_027C_1v95_vddl1v00") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v00";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.044270;
        leakage_power () {
            value : 0.052221;
            when : "!A";
        }
        leakage_power () {
            value : 0.036318;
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
            capacitance : 0.0045973;
            rise_capacitance : 0.0045977;
            fall_capacitance : 0.0045970;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.25822;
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
                    values ("0.17702, 0.18542, 0.20644, 0.24907, 0.34061, 0.60493, 1.3763", \
                        "0.18468, 0.19318, 0.21411, 0.25677, 0.34833, 0.61269, 1.3840", \
                        "0.20280, 0.21121, 0.23215, 0.27481, 0.36632, 0.63065, 1.4020", \
                        "0.24543, 0.25392, 0.27491, 0.31740, 0.40892, 0.67335, 1.4447", \
                        "0.34964, 0.35811, 0.37895, 0.42136, 0.51277, 0.77701, 1.5486", \
                        "0.60820, 0.61651, 0.63715, 0.67906, 0.77005, 1.0338, 1.8052", \
                        "1.2209, 1.2292, 1.2492, 1.2894, 1.3787, 1.6405, 2.4109");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.67130, 0.67610, 0.68763, 0.71225, 0.76176, 0.87091, 1.1596", \
                        "0.67689, 0.68171, 0.69326, 0.71791, 0.76744, 0.87662, 1.1652", \
                        "0.69171, 0.69654, 0.70810, 0.73277, 0.78221, 0.89141, 1.1800", \
                        "0.73028, 0.73507, 0.74655, 0.77120, 0.82057, 0.92985, 1.2184", \
                        "0.82682, 0.83160, 0.84309, 0.86765, 0.91710, 1.0261, 1.3146", \
                        "1.0579, 1.0627, 1.0742, 1.0988, 1.1485, 1.2576, 1.5458", \
                        "1.6031, 1.6079, 1.6194, 1.6441, 1.6939, 1.8031, 2.0914");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.054134, 0.060361, 0.075545, 0.10695, 0.22010, 0.60384, 1.7308", \
                        "0.054083, 0.060235, 0.075414, 0.10687, 0.22015, 0.60406, 1.7309", \
                        "0.054065, 0.060283, 0.075363, 0.10681, 0.22013, 0.60392, 1.7311", \
                        "0.053966, 0.060133, 0.075308, 0.10678, 0.22010, 0.60406, 1.7310", \
                        "0.053473, 0.059506, 0.074682, 0.10642, 0.22009, 0.60412, 1.7308", \
                        "0.052100, 0.058303, 0.073527, 0.10576, 0.22011, 0.60416, 1.7309", \
                        "0.054889, 0.060519, 0.074378, 0.10568, 0.22005, 0.60405, 1.7312");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029471, 0.032569, 0.040441, 0.059017, 0.10426, 0.23268, 0.62740", \
                        "0.029469, 0.032570, 0.040457, 0.058966, 0.10414, 0.23268, 0.62754", \
                        "0.029488, 0.032557, 0.040421, 0.058970, 0.10426, 0.23270, 0.62738", \
                        "0.029470, 0.032560, 0.040444, 0.058978, 0.10417, 0.23268, 0.62734", \
                        "0.029467, 0.032566, 0.040424, 0.059010, 0.10427, 0.23273, 0.62728", \
                        "0.029476, 0.032582, 0.040428, 0.058972, 0.10423, 0.23276, 0.62737", \
                        "0.029471, 0.032577, 0.040430, 0.058971, 0.10425, 0.23269, 0.62738");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.053096, 0.054303, 0.058618, 0.073025, 0.11728, 0.24783, 0.62811", \
                        "0.053011, 0.054215, 0.058529, 0.072937, 0.11720, 0.24776, 0.62804", \
                        "0.053013, 0.054221, 0.058546, 0.072955, 0.11720, 0.24777, 0.62804", \
                        "0.053514, 0.054727, 0.059063, 0.073452, 0.11770, 0.24826, 0.62856", \
                        "0.056108, 0.057340, 0.061675, 0.076099, 0.12031, 0.25083, 0.63118", \
                        "0.066929, 0.068167, 0.072539, 0.086922, 0.13091, 0.26119, 0.64155", \
                        "0.097642, 0.098864, 0.10315, 0.11717, 0.16036, 0.28952, 0.66930");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.070319, 0.068198, 0.062484, 0.046941, 0.0023436, -0.12793, -0.50798", \
                        "0.070008, 0.067892, 0.062179, 0.046634, 0.0020412, -0.12823, -0.50829", \
                        "0.069509, 0.067383, 0.061679, 0.046136, 0.0015221, -0.12874, -0.50879", \
                        "0.068839, 0.066725, 0.061005, 0.045461, 0.00083282, -0.12943, -0.50947", \
                        "0.068177, 0.066052, 0.060347, 0.044773, 0.00016232, -0.13010, -0.51015", \
                        "0.067622, 0.065497, 0.059779, 0.044198, -0.00037805, -0.13064, -0.51068", \
                        "0.067902, 0.065793, 0.060070, 0.044518, -0.000037640, -0.13030, -0.51031");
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
                    values ("0.17702, 0.18542, 0.20644, 0.24907, 0.34061, 0.60493, 1.3763", \
                        "0.18468, 0.19318, 0.21411, 0.25677, 0.34833, 0.61269, 1.3840", \
                        "0.20280, 0.21121, 0.23215, 0.27481, 0.36632, 0.63065, 1.4020", \
                        "0.24543, 0.25392, 0.27491, 0.31740, 0.40892, 0.67335, 1.4447", \
                        "0.34964, 0.35811, 0.37895, 0.42136, 0.51277, 0.77701, 1.5486", \
                        "0.60820, 0.61651, 0.63715, 0.67906, 0.77005, 1.0338, 1.8052", \
                        "1.2209, 1.2292, 1.2492, 1.2894, 1.3787, 1.6405, 2.4109");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.67130, 0.67610, 0.68763, 0.71225, 0.76176, 0.87091, 1.1596", \
                        "0.67689, 0.68171, 0.69326, 0.71791, 0.76744, 0.87662, 1.1652", \
                        "0.69171, 0.69654, 0.70810, 0.73277, 0.78221, 0.89141, 1.1800", \
                        "0.73028, 0.73507, 0.74655, 0.77120, 0.82057, 0.92985, 1.2184", \
                        "0.82682, 0.83160, 0.84309, 0.86765, 0.91710, 1.0261, 1.3146", \
                        "1.0579, 1.0627, 1.0742, 1.0988, 1.1485, 1.2576, 1.5458", \
                        "1.6031, 1.6079, 1.6194, 1.6441, 1.6939, 1.8031, 2.0914");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.054134, 0.060361, 0.075545, 0.10695, 0.22010, 0.60384, 1.7308", \
                        "0.054083, 0.060235, 0.075414, 0.10687, 0.22015, 0.60406, 1.7309", \
                        "0.054065, 0.060283, 0.075363, 0.10681, 0.22013, 0.60392, 1.7311", \
                        "0.053966, 0.060133, 0.075308, 0.10678, 0.22010, 0.60406, 1.7310", \
                        "0.053473, 0.059506, 0.074682, 0.10642, 0.22009, 0.60412, 1.7308", \
                        "0.052100, 0.058303, 0.073527, 0.10576, 0.22011, 0.60416, 1.7309", \
                        "0.054889, 0.060519, 0.074378, 0.10568, 0.22005, 0.60405, 1.7312");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029471, 0.032569, 0.040441, 0.059017, 0.10426, 0.23268, 0.62740", \
                        "0.029469, 0.032570, 0.040457, 0.058966, 0.10414, 0.23268, 0.62754", \
                        "0.029488, 0.032557, 0.040421, 0.058970, 0.10426, 0.23270, 0.62738", \
                        "0.029470, 0.032560, 0.040444, 0.058978, 0.10417, 0.23268, 0.62734", \
                        "0.029467, 0.032566, 0.040424, 0.059010, 0.10427, 0.23273, 0.62728", \
                        "0.029476, 0.032582, 0.040428, 0.058972, 0.10423, 0.23276, 0.62737", \
                        "0.029471, 0.032577, 0.040430, 0.058971, 0.10425, 0.23269, 0.62738");
                }
            }
        }
    }
}
