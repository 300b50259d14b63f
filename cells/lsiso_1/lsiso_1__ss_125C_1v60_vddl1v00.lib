/* gatelabs standard cells at ss_125C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_125C_1v60_vddl1v00") {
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.11226;
        leakage_power () {
            value : 0.10497;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.10348;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.12390;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.11667;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0043655;
            rise_capacitance : 0.0043682;
            fall_capacitance : 0.0043628;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021378;
            rise_capacitance : 0.0021333;
            fall_capacitance : 0.0021423;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.040998;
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
                    values ("0.27144, 0.29695, 0.35725, 0.50946, 0.90870, 1.9673, 4.7889", \
                        "0.27878, 0.30432, 0.36463, 0.51689, 0.91606, 1.9747, 4.7964", \
                        "0.29642, 0.32190, 0.38215, 0.53442, 0.93365, 1.9923, 4.8139", \
                        "0.33910, 0.36459, 0.42479, 0.57688, 0.97608, 2.0349, 4.8565", \
                        "0.44371, 0.46910, 0.52910, 0.68064, 1.0796, 2.1387, 4.9608", \
                        "0.70298, 0.72801, 0.78740, 0.93808, 1.3365, 2.3961, 5.2190", \
                        "1.3279, 1.3529, 1.4118, 1.5612, 1.9581, 3.0171, 5.8409");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.96463, 0.97627, 1.0012, 1.0503, 1.1481, 1.3689, 1.9395", \
                        "0.96857, 0.98020, 1.0052, 1.0543, 1.1520, 1.3729, 1.9436", \
                        "0.97987, 0.99161, 1.0166, 1.0657, 1.1635, 1.3845, 1.9550", \
                        "1.0128, 1.0245, 1.0494, 1.0984, 1.1960, 1.4171, 1.9875", \
                        "1.1021, 1.1138, 1.1386, 1.1876, 1.2850, 1.5059, 2.0763", \
                        "1.3237, 1.3353, 1.3601, 1.4090, 1.5065, 1.7276, 2.2975", \
                        "1.8488, 1.8603, 1.8851, 1.9341, 2.0319, 2.2532, 2.8234");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11890, 0.14187, 0.20714, 0.40081, 0.93815, 2.3783, 6.2244", \
                        "0.11881, 0.14185, 0.20702, 0.40079, 0.93823, 2.3784, 6.2244", \
                        "0.11908, 0.14183, 0.20717, 0.40083, 0.93821, 2.3783, 6.2245", \
                        "0.11908, 0.14145, 0.20705, 0.40088, 0.93822, 2.3783, 6.2245", \
                        "0.11881, 0.14182, 0.20705, 0.40085, 0.93825, 2.3784, 6.2245", \
                        "0.11912, 0.14226, 0.20755, 0.40085, 0.93821, 2.3784, 6.2244", \
                        "0.12321, 0.14485, 0.20857, 0.40149, 0.93834, 2.3783, 6.2244");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052640, 0.059720, 0.076624, 0.11606, 0.21448, 0.48550, 1.2421", \
                        "0.052648, 0.059795, 0.076613, 0.11605, 0.21448, 0.48551, 1.2417", \
                        "0.052585, 0.059743, 0.076652, 0.11610, 0.21455, 0.48552, 1.2422", \
                        "0.052588, 0.059689, 0.076649, 0.11608, 0.21451, 0.48551, 1.2420", \
                        "0.052603, 0.059695, 0.076608, 0.11612, 0.21450, 0.48539, 1.2417", \
                        "0.052616, 0.059776, 0.076630, 0.11617, 0.21454, 0.48546, 1.2421", \
                        "0.052649, 0.059776, 0.076600, 0.11621, 0.21458, 0.48551, 1.2422");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029053, 0.030106, 0.033004, 0.040744, 0.061276, 0.11494, 0.24925", \
                        "0.028983, 0.030036, 0.032935, 0.040694, 0.061221, 0.11492, 0.24920", \
                        "0.028909, 0.029973, 0.032855, 0.040613, 0.061161, 0.11481, 0.24916", \
                        "0.029009, 0.030063, 0.032949, 0.040715, 0.061247, 0.11492, 0.24933", \
                        "0.029864, 0.030909, 0.033793, 0.041524, 0.062058, 0.11578, 0.25033", \
                        "0.033831, 0.034873, 0.037712, 0.045385, 0.065889, 0.11969, 0.25447", \
                        "0.046327, 0.047349, 0.050157, 0.057768, 0.078190, 0.13201, 0.26716");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039778, 0.038812, 0.036154, 0.028840, 0.0087121, -0.045623, -0.19074", \
                        "0.039506, 0.038543, 0.035880, 0.028562, 0.0084317, -0.045920, -0.19093", \
                        "0.039016, 0.038039, 0.035382, 0.028073, 0.0079438, -0.046376, -0.19150", \
                        "0.038349, 0.037370, 0.034718, 0.027385, 0.0072412, -0.047056, -0.19218", \
                        "0.037663, 0.036690, 0.034026, 0.026680, 0.0065380, -0.047748, -0.19288", \
                        "0.037092, 0.036124, 0.033451, 0.026096, 0.0059335, -0.048312, -0.19346", \
                        "0.036666, 0.035673, 0.033008, 0.025667, 0.0055363, -0.048709, -0.19383");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                sdf_cond : "SLEEP == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27144, 0.29695, 0.35725, 0.50946, 0.90870, 1.9673, 4.7889", \
                        "0.27878, 0.30432, 0.36463, 0.51689, 0.91606, 1.9747, 4.7964", \
                        "0.29642, 0.32190, 0.38215, 0.53442, 0.93365, 1.9923, 4.8139", \
                        "0.33910, 0.36459, 0.42479, 0.57688, 0.97608, 2.0349, 4.8565", \
                        "0.44371, 0.46910, 0.52910, 0.68064, 1.0796, 2.1387, 4.9608", \
                        "0.70298, 0.72801, 0.78740, 0.93808, 1.3365, 2.3961, 5.2190", \
                        "1.3279, 1.3529, 1.4118, 1.5612, 1.9581, 3.0171, 5.8409");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.96463, 0.97627, 1.0012, 1.0503, 1.1481, 1.3689, 1.9395", \
                        "0.96857, 0.98020, 1.0052, 1.0543, 1.1520, 1.3729, 1.9436", \
                        "0.97987, 0.99161, 1.0166, 1.0657, 1.1635, 1.3845, 1.9550", \
                        "1.0128, 1.0245, 1.0494, 1.0984, 1.1960, 1.4171, 1.9875", \
                        "1.1021, 1.1138, 1.1386, 1.1876, 1.2850, 1.5059, 2.0763", \
                        "1.3237, 1.3353, 1.3601, 1.4090, 1.5065, 1.7276, 2.2975", \
                        "1.8488, 1.8603, 1.8851, 1.9341, 2.0319, 2.2532, 2.8234");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11890, 0.14187, 0.20714, 0.40081, 0.93815, 2.3783, 6.2244", \
                        "0.11881, 0.14185, 0.20702, 0.40079, 0.93823, 2.3784, 6.2244", \
                        "0.11908, 0.14183, 0.20717, 0.40083, 0.93821, 2.3783, 6.2245", \
                        "0.11908, 0.14145, 0.20705, 0.40088, 0.93822, 2.3783, 6.2245", \
                        "0.11881, 0.14182, 0.20705, 0.40085, 0.93825, 2.3784, 6.2245", \
                        "0.11912, 0.14226, 0.20755, 0.40085, 0.93821, 2.3784, 6.2244", \
                        "0.12321, 0.14485, 0.20857, 0.40149, 0.93834, 2.3783, 6.2244");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052640, 0.059720, 0.076624, 0.11606, 0.21448, 0.48550, 1.2421", \
                        "0.052648, 0.059795, 0.076613, 0.11605, 0.21448, 0.48551, 1.2417", \
                        "0.052585, 0.059743, 0.076652, 0.11610, 0.21455, 0.48552, 1.2422", \
                        "0.052588, 0.059689, 0.076649, 0.11608, 0.21451, 0.48551, 1.2420", \
                        "0.052603, 0.059695, 0.076608, 0.11612, 0.21450, 0.48539, 1.2417", \
                        "0.052616, 0.059776, 0.076630, 0.11617, 0.21454, 0.48546, 1.2421", \
                        "0.052649, 0.059776, 0.076600, 0.11621, 0.21458, 0.48551, 1.2422");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10940, 0.13115, 0.18779, 0.33690, 0.73301, 1.7895, 4.6101", \
                        "0.11346, 0.13538, 0.19252, 0.34235, 0.73899, 1.7957, 4.6164", \
                        "0.12549, 0.14727, 0.20458, 0.35508, 0.75254, 1.8098, 4.6307", \
                        "0.15333, 0.17483, 0.23174, 0.38220, 0.78041, 1.8386, 4.6600", \
                        "0.21025, 0.23424, 0.29154, 0.44152, 0.83973, 1.8987, 4.7210", \
                        "0.30480, 0.33795, 0.41372, 0.57785, 0.97611, 2.0354, 4.8587", \
                        "0.45088, 0.50380, 0.61815, 0.84459, 1.2914, 2.3518, 5.1759");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026358, 0.031143, 0.043282, 0.074240, 0.15498, 0.36891, 0.93903", \
                        "0.031654, 0.036425, 0.048561, 0.079533, 0.16028, 0.37421, 0.94434", \
                        "0.044554, 0.049107, 0.061092, 0.092060, 0.17283, 0.38676, 0.95687", \
                        "0.067482, 0.074412, 0.089722, 0.12138, 0.20208, 0.41600, 0.98599", \
                        "0.099791, 0.11085, 0.13525, 0.18297, 0.27004, 0.48373, 1.0535", \
                        "0.14052, 0.15829, 0.19780, 0.27464, 0.40938, 0.64059, 1.2098", \
                        "0.17831, 0.20749, 0.27184, 0.39736, 0.61504, 0.96908, 1.5717");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091844, 0.12045, 0.19634, 0.39849, 0.93803, 2.3783, 6.2244", \
                        "0.091857, 0.12029, 0.19639, 0.39848, 0.93799, 2.3784, 6.2244", \
                        "0.091778, 0.12035, 0.19640, 0.39855, 0.93803, 2.3783, 6.2245", \
                        "0.092079, 0.12036, 0.19617, 0.39850, 0.93804, 2.3783, 6.2244", \
                        "0.10584, 0.13076, 0.20068, 0.39861, 0.93797, 2.3784, 6.2245", \
                        "0.15223, 0.17874, 0.24482, 0.41917, 0.93807, 2.3784, 6.2245", \
                        "0.25167, 0.28391, 0.35978, 0.53587, 0.99118, 2.3784, 6.2246");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022441, 0.028117, 0.043186, 0.083132, 0.19018, 0.47639, 1.2403", \
                        "0.022184, 0.027938, 0.043091, 0.083145, 0.19016, 0.47635, 1.2400", \
                        "0.024222, 0.029144, 0.043210, 0.083098, 0.19013, 0.47634, 1.2401", \
                        "0.037072, 0.041946, 0.053037, 0.086415, 0.19015, 0.47635, 1.2403", \
                        "0.061562, 0.068766, 0.084696, 0.11665, 0.20072, 0.47634, 1.2405", \
                        "0.10596, 0.11757, 0.14212, 0.18898, 0.27483, 0.49836, 1.2404", \
                        "0.18755, 0.20689, 0.24630, 0.31907, 0.44581, 0.66568, 1.2778");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0084918, 0.0095829, 0.012496, 0.020169, 0.040549, 0.094213, 0.22912", \
                        "0.0083365, 0.0094707, 0.012408, 0.020117, 0.040525, 0.094208, 0.22910", \
                        "0.0082185, 0.0093335, 0.012277, 0.020024, 0.040475, 0.094218, 0.22922", \
                        "0.0081195, 0.0092235, 0.012136, 0.019890, 0.040383, 0.094173, 0.22928", \
                        "0.0080584, 0.0091485, 0.012047, 0.019762, 0.040250, 0.094135, 0.22954", \
                        "0.0080252, 0.0091085, 0.011994, 0.019673, 0.040123, 0.094107, 0.23013", \
                        "0.0081973, 0.0092500, 0.012083, 0.019701, 0.040085, 0.094174, 0.23141");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00075420, -0.00030900, -0.0031467, -0.010773, -0.031115, -0.085448, -0.23056", \
                        "0.00068098, -0.00037903, -0.0032224, -0.010834, -0.031174, -0.085506, -0.23063", \
                        "0.00057015, -0.00048089, -0.0033066, -0.010899, -0.031222, -0.085535, -0.23071", \
                        "0.00044196, -0.00059906, -0.0034018, -0.010963, -0.031259, -0.085569, -0.23069", \
                        "0.00033922, -0.00070465, -0.0035061, -0.011042, -0.031311, -0.085600, -0.23070", \
                        "0.00041826, -0.00065142, -0.0034955, -0.011073, -0.031349, -0.085625, -0.23071", \
                        "0.00098383, -0.00012936, -0.0030668, -0.010797, -0.031213, -0.085563, -0.23068");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10940, 0.13115, 0.18779, 0.33690, 0.73301, 1.7895, 4.6101", \
                        "0.11346, 0.13538, 0.19252, 0.34235, 0.73899, 1.7957, 4.6164", \
                        "0.12549, 0.14727, 0.20458, 0.35508, 0.75254, 1.8098, 4.6307", \
                        "0.15333, 0.17483, 0.23174, 0.38220, 0.78041, 1.8386, 4.6600", \
                        "0.21025, 0.23424, 0.29154, 0.44152, 0.83973, 1.8987, 4.7210", \
                        "0.30480, 0.33795, 0.41372, 0.57785, 0.97611, 2.0354, 4.8587", \
                        "0.45088, 0.50380, 0.61815, 0.84459, 1.2914, 2.3518, 5.1759");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026358, 0.031143, 0.043282, 0.074240, 0.15498, 0.36891, 0.93903", \
                        "0.031654, 0.036425, 0.048561, 0.079533, 0.16028, 0.37421, 0.94434", \
                        "0.044554, 0.049107, 0.061092, 0.092060, 0.17283, 0.38676, 0.95687", \
                        "0.067482, 0.074412, 0.089722, 0.12138, 0.20208, 0.41600, 0.98599", \
                        "0.099791, 0.11085, 0.13525, 0.18297, 0.27004, 0.48373, 1.0535", \
                        "0.14052, 0.15829, 0.19780, 0.27464, 0.40938, 0.64059, 1.2098", \
                        "0.17831, 0.20749, 0.27184, 0.39736, 0.61504, 0.96908, 1.5717");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091844, 0.12045, 0.19634, 0.39849, 0.93803, 2.3783, 6.2244", \
                        "0.091857, 0.12029, 0.19639, 0.39848, 0.93799, 2.3784, 6.2244", \
                        "0.091778, 0.12035, 0.19640, 0.39855, 0.93803, 2.3783, 6.2245", \
                        "0.092079, 0.12036, 0.19617, 0.39850, 0.93804, 2.3783, 6.2244", \
                        "0.10584, 0.13076, 0.20068, 0.39861, 0.93797, 2.3784, 6.2245", \
                        "0.15223, 0.17874, 0.24482, 0.41917, 0.93807, 2.3784, 6.2245", \
                        "0.25167, 0.28391, 0.35978, 0.53587, 0.99118, 2.3784, 6.2246");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022441, 0.028117, 0.043186, 0.083132, 0.19018, 0.47639, 1.2403", \
                        "0.022184, 0.027938, 0.043091, 0.083145, 0.19016, 0.47635, 1.2400", \
                        "0.024222, 0.029144, 0.043210, 0.083098, 0.19013, 0.47634, 1.2401", \
                        "0.037072, 0.041946, 0.053037, 0.086415, 0.19015, 0.47635, 1.2403", \
                        "0.061562, 0.068766, 0.084696, 0.11665, 0.20072, 0.47634, 1.2405", \
                        "0.10596, 0.11757, 0.14212, 0.18898, 0.27483, 0.49836, 1.2404", \
                        "0.18755, 0.20689, 0.24630, 0.31907, 0.44581, 0.66568, 1.2778");
                }
            }
        }
    }
}
