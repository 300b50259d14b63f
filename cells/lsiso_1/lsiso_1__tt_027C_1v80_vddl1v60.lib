/* gatelabs standard cells at tt_027C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_027C_1v80_vddl1v60") {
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
    operating_conditions ("tt_027C_1v80_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v60";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.023882;
        leakage_power () {
            value : 0.022873;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.022872;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.024319;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.025464;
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
            capacitance : 0.0046553;
            rise_capacitance : 0.0046571;
            fall_capacitance : 0.0046535;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021708;
            rise_capacitance : 0.0021674;
            fall_capacitance : 0.0021741;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057899;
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
                    values ("0.084239, 0.10083, 0.14305, 0.25179, 0.53725, 1.2966, 3.3230", \
                        "0.089669, 0.10608, 0.14823, 0.25712, 0.54276, 1.3022, 3.3287", \
                        "0.10176, 0.11811, 0.16009, 0.26920, 0.55542, 1.3153, 3.3420", \
                        "0.12665, 0.14274, 0.18448, 0.29356, 0.58032, 1.3408, 3.3678", \
                        "0.17190, 0.18799, 0.22944, 0.33812, 0.62497, 1.3861, 3.4137", \
                        "0.25809, 0.27410, 0.31512, 0.42324, 0.70973, 1.4712, 3.4994", \
                        "0.43569, 0.45222, 0.49273, 0.59952, 0.88483, 1.6459, 3.6746");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25803, 0.26567, 0.28172, 0.31307, 0.37556, 0.51733, 0.88294", \
                        "0.26010, 0.26770, 0.28377, 0.31511, 0.37762, 0.51939, 0.88502", \
                        "0.27170, 0.27925, 0.29527, 0.32659, 0.38910, 0.53088, 0.89655", \
                        "0.30513, 0.31265, 0.32864, 0.35994, 0.42245, 0.56423, 0.92998", \
                        "0.38172, 0.38926, 0.40526, 0.43654, 0.49906, 0.64087, 1.0066", \
                        "0.51896, 0.52656, 0.54266, 0.57404, 0.63659, 0.77838, 1.1441", \
                        "0.75361, 0.76114, 0.77717, 0.80854, 0.87121, 1.0133, 1.3797");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064563, 0.084927, 0.13944, 0.28568, 0.67622, 1.7200, 4.5072", \
                        "0.064563, 0.084940, 0.13953, 0.28562, 0.67632, 1.7200, 4.5072", \
                        "0.064587, 0.085016, 0.13948, 0.28551, 0.67633, 1.7201, 4.5071", \
                        "0.064764, 0.085097, 0.13957, 0.28571, 0.67629, 1.7200, 4.5072", \
                        "0.066098, 0.086094, 0.14009, 0.28586, 0.67631, 1.7200, 4.5072", \
                        "0.070850, 0.089141, 0.14133, 0.28636, 0.67660, 1.7201, 4.5071", \
                        "0.082768, 0.097442, 0.14432, 0.28661, 0.67684, 1.7204, 4.5072");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032912, 0.037494, 0.048268, 0.073317, 0.13519, 0.30527, 0.78113", \
                        "0.032935, 0.037484, 0.048307, 0.073314, 0.13518, 0.30529, 0.78113", \
                        "0.032938, 0.037565, 0.048296, 0.073364, 0.13516, 0.30524, 0.78110", \
                        "0.032945, 0.037565, 0.048288, 0.073380, 0.13517, 0.30526, 0.78123", \
                        "0.032936, 0.037550, 0.048296, 0.073362, 0.13521, 0.30529, 0.78125", \
                        "0.033224, 0.037877, 0.048652, 0.073605, 0.13533, 0.30528, 0.78114", \
                        "0.033087, 0.037721, 0.048487, 0.073582, 0.13558, 0.30608, 0.78188");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026473, 0.027965, 0.031773, 0.041606, 0.067488, 0.13628, 0.31825", \
                        "0.026451, 0.027923, 0.031722, 0.041558, 0.067466, 0.13628, 0.31825", \
                        "0.026573, 0.028025, 0.031806, 0.041681, 0.067634, 0.13647, 0.31845", \
                        "0.027494, 0.028929, 0.032687, 0.042551, 0.068562, 0.13746, 0.31952", \
                        "0.030351, 0.031765, 0.035488, 0.045319, 0.071339, 0.14031, 0.32251", \
                        "0.037413, 0.038769, 0.042430, 0.052193, 0.078178, 0.14720, 0.32965", \
                        "0.053878, 0.055170, 0.058741, 0.068379, 0.094247, 0.16327, 0.34613");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042358, 0.041130, 0.037813, 0.028515, 0.0029552, -0.065769, -0.24959", \
                        "0.041328, 0.040112, 0.036775, 0.027469, 0.0019150, -0.066805, -0.25067", \
                        "0.040445, 0.039227, 0.035877, 0.026559, 0.0010009, -0.067708, -0.25145", \
                        "0.039821, 0.038594, 0.035240, 0.025907, 0.00034988, -0.068356, -0.25206", \
                        "0.039999, 0.038776, 0.035417, 0.026083, 0.00052973, -0.068171, -0.25185", \
                        "0.041196, 0.039963, 0.036598, 0.027250, 0.0017048, -0.066995, -0.25064", \
                        "0.043948, 0.042720, 0.039346, 0.029998, 0.0044500, -0.064244, -0.24791");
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
                    values ("0.084239, 0.10083, 0.14305, 0.25179, 0.53725, 1.2966, 3.3230", \
                        "0.089669, 0.10608, 0.14823, 0.25712, 0.54276, 1.3022, 3.3287", \
                        "0.10176, 0.11811, 0.16009, 0.26920, 0.55542, 1.3153, 3.3420", \
                        "0.12665, 0.14274, 0.18448, 0.29356, 0.58032, 1.3408, 3.3678", \
                        "0.17190, 0.18799, 0.22944, 0.33812, 0.62497, 1.3861, 3.4137", \
                        "0.25809, 0.27410, 0.31512, 0.42324, 0.70973, 1.4712, 3.4994", \
                        "0.43569, 0.45222, 0.49273, 0.59952, 0.88483, 1.6459, 3.6746");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25803, 0.26567, 0.28172, 0.31307, 0.37556, 0.51733, 0.88294", \
                        "0.26010, 0.26770, 0.28377, 0.31511, 0.37762, 0.51939, 0.88502", \
                        "0.27170, 0.27925, 0.29527, 0.32659, 0.38910, 0.53088, 0.89655", \
                        "0.30513, 0.31265, 0.32864, 0.35994, 0.42245, 0.56423, 0.92998", \
                        "0.38172, 0.38926, 0.40526, 0.43654, 0.49906, 0.64087, 1.0066", \
                        "0.51896, 0.52656, 0.54266, 0.57404, 0.63659, 0.77838, 1.1441", \
                        "0.75361, 0.76114, 0.77717, 0.80854, 0.87121, 1.0133, 1.3797");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064563, 0.084927, 0.13944, 0.28568, 0.67622, 1.7200, 4.5072", \
                        "0.064563, 0.084940, 0.13953, 0.28562, 0.67632, 1.7200, 4.5072", \
                        "0.064587, 0.085016, 0.13948, 0.28551, 0.67633, 1.7201, 4.5071", \
                        "0.064764, 0.085097, 0.13957, 0.28571, 0.67629, 1.7200, 4.5072", \
                        "0.066098, 0.086094, 0.14009, 0.28586, 0.67631, 1.7200, 4.5072", \
                        "0.070850, 0.089141, 0.14133, 0.28636, 0.67660, 1.7201, 4.5071", \
                        "0.082768, 0.097442, 0.14432, 0.28661, 0.67684, 1.7204, 4.5072");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032912, 0.037494, 0.048268, 0.073317, 0.13519, 0.30527, 0.78113", \
                        "0.032935, 0.037484, 0.048307, 0.073314, 0.13518, 0.30529, 0.78113", \
                        "0.032938, 0.037565, 0.048296, 0.073364, 0.13516, 0.30524, 0.78110", \
                        "0.032945, 0.037565, 0.048288, 0.073380, 0.13517, 0.30526, 0.78123", \
                        "0.032936, 0.037550, 0.048296, 0.073362, 0.13521, 0.30529, 0.78125", \
                        "0.033224, 0.037877, 0.048652, 0.073605, 0.13533, 0.30528, 0.78114", \
                        "0.033087, 0.037721, 0.048487, 0.073582, 0.13558, 0.30608, 0.78188");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074286, 0.090067, 0.13119, 0.23874, 0.52360, 1.2827, 3.3090", \
                        "0.078651, 0.094383, 0.13566, 0.24381, 0.52924, 1.2887, 3.3152", \
                        "0.090863, 0.10633, 0.14732, 0.25553, 0.54165, 1.3017, 3.3285", \
                        "0.11772, 0.13307, 0.17378, 0.28152, 0.56776, 1.3285, 3.3559", \
                        "0.16814, 0.18749, 0.23319, 0.34120, 0.62704, 1.3881, 3.4162", \
                        "0.25225, 0.28076, 0.34359, 0.47465, 0.76490, 1.5259, 3.5546", \
                        "0.39405, 0.43769, 0.53317, 0.71991, 1.0746, 1.8455, 3.8746");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017306, 0.020417, 0.028260, 0.048142, 0.099886, 0.23700, 0.60245", \
                        "0.022308, 0.025322, 0.033095, 0.052968, 0.10472, 0.24185, 0.60733", \
                        "0.032397, 0.036222, 0.044675, 0.064356, 0.11609, 0.25318, 0.61866", \
                        "0.045517, 0.051457, 0.064550, 0.090359, 0.14259, 0.27958, 0.64496", \
                        "0.059134, 0.068460, 0.089184, 0.12974, 0.20197, 0.34083, 0.70582", \
                        "0.064232, 0.078968, 0.11187, 0.17641, 0.29019, 0.47979, 0.84706", \
                        "0.034348, 0.057676, 0.10987, 0.21286, 0.39411, 0.69249, 1.1733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063197, 0.083847, 0.13886, 0.28539, 0.67622, 1.7200, 4.5072", \
                        "0.063186, 0.083852, 0.13887, 0.28527, 0.67630, 1.7201, 4.5070", \
                        "0.063217, 0.083858, 0.13884, 0.28537, 0.67624, 1.7199, 4.5072", \
                        "0.065826, 0.085231, 0.13880, 0.28535, 0.67623, 1.7200, 4.5072", \
                        "0.084730, 0.10245, 0.14957, 0.28711, 0.67623, 1.7201, 4.5071", \
                        "0.12769, 0.14818, 0.19747, 0.31954, 0.68151, 1.7200, 4.5072", \
                        "0.21028, 0.23622, 0.29741, 0.43403, 0.75803, 1.7282, 4.5071");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013507, 0.017135, 0.026616, 0.051738, 0.11902, 0.29904, 0.77980", \
                        "0.013767, 0.017126, 0.026460, 0.051724, 0.11902, 0.29906, 0.77986", \
                        "0.019269, 0.021969, 0.029282, 0.052127, 0.11903, 0.29904, 0.77985", \
                        "0.030863, 0.034984, 0.043944, 0.062763, 0.12091, 0.29907, 0.77983", \
                        "0.051728, 0.057983, 0.071578, 0.098105, 0.14821, 0.30291, 0.77990", \
                        "0.088598, 0.099080, 0.12039, 0.16086, 0.23166, 0.36241, 0.78505", \
                        "0.15546, 0.17191, 0.20682, 0.27039, 0.37888, 0.56094, 0.90608");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010287, 0.011708, 0.015432, 0.025176, 0.051015, 0.11977, 0.30174", \
                        "0.010115, 0.011523, 0.015264, 0.025066, 0.050954, 0.11975, 0.30174", \
                        "0.0099658, 0.011366, 0.015064, 0.024893, 0.050855, 0.11967, 0.30173", \
                        "0.0098773, 0.011260, 0.014939, 0.024704, 0.050671, 0.11960, 0.30169", \
                        "0.0098124, 0.011186, 0.014846, 0.024571, 0.050484, 0.11944, 0.30169", \
                        "0.0098287, 0.011189, 0.014821, 0.024503, 0.050359, 0.11927, 0.30168", \
                        "0.010464, 0.011742, 0.015242, 0.024769, 0.050457, 0.11923, 0.30182");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00064850, -0.00069440, -0.0042977, -0.013939, -0.039692, -0.10845, -0.29214", \
                        "0.00052779, -0.00079363, -0.0043929, -0.014021, -0.039766, -0.10857, -0.29222", \
                        "0.00039332, -0.00093314, -0.0045056, -0.014106, -0.039811, -0.10861, -0.29230", \
                        "0.00022704, -0.0010822, -0.0046318, -0.014191, -0.039877, -0.10862, -0.29228", \
                        "0.00015881, -0.0011735, -0.0047371, -0.014288, -0.039941, -0.10865, -0.29229", \
                        "0.00043196, -0.00094385, -0.0045881, -0.014241, -0.039946, -0.10866, -0.29230", \
                        "0.0015927, 0.00014702, -0.0036507, -0.013570, -0.039577, -0.10848, -0.29221");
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
                    values ("0.074286, 0.090067, 0.13119, 0.23874, 0.52360, 1.2827, 3.3090", \
                        "0.078651, 0.094383, 0.13566, 0.24381, 0.52924, 1.2887, 3.3152", \
                        "0.090863, 0.10633, 0.14732, 0.25553, 0.54165, 1.3017, 3.3285", \
                        "0.11772, 0.13307, 0.17378, 0.28152, 0.56776, 1.3285, 3.3559", \
                        "0.16814, 0.18749, 0.23319, 0.34120, 0.62704, 1.3881, 3.4162", \
                        "0.25225, 0.28076, 0.34359, 0.47465, 0.76490, 1.5259, 3.5546", \
                        "0.39405, 0.43769, 0.53317, 0.71991, 1.0746, 1.8455, 3.8746");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017306, 0.020417, 0.028260, 0.048142, 0.099886, 0.23700, 0.60245", \
                        "0.022308, 0.025322, 0.033095, 0.052968, 0.10472, 0.24185, 0.60733", \
                        "0.032397, 0.036222, 0.044675, 0.064356, 0.11609, 0.25318, 0.61866", \
                        "0.045517, 0.051457, 0.064550, 0.090359, 0.14259, 0.27958, 0.64496", \
                        "0.059134, 0.068460, 0.089184, 0.12974, 0.20197, 0.34083, 0.70582", \
                        "0.064232, 0.078968, 0.11187, 0.17641, 0.29019, 0.47979, 0.84706", \
                        "0.034348, 0.057676, 0.10987, 0.21286, 0.39411, 0.69249, 1.1733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063197, 0.083847, 0.13886, 0.28539, 0.67622, 1.7200, 4.5072", \
                        "0.063186, 0.083852, 0.13887, 0.28527, 0.67630, 1.7201, 4.5070", \
                        "0.063217, 0.083858, 0.13884, 0.28537, 0.67624, 1.7199, 4.5072", \
                        "0.065826, 0.085231, 0.13880, 0.28535, 0.67623, 1.7200, 4.5072", \
                        "0.084730, 0.10245, 0.14957, 0.28711, 0.67623, 1.7201, 4.5071", \
                        "0.12769, 0.14818, 0.19747, 0.31954, 0.68151, 1.7200, 4.5072", \
                        "0.21028, 0.23622, 0.29741, 0.43403, 0.75803, 1.7282, 4.5071");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013507, 0.017135, 0.026616, 0.051738, 0.11902, 0.29904, 0.77980", \
                        "0.013767, 0.017126, 0.026460, 0.051724, 0.11902, 0.29906, 0.77986", \
                        "0.019269, 0.021969, 0.029282, 0.052127, 0.11903, 0.29904, 0.77985", \
                        "0.030863, 0.034984, 0.043944, 0.062763, 0.12091, 0.29907, 0.77983", \
                        "0.051728, 0.057983, 0.071578, 0.098105, 0.14821, 0.30291, 0.77990", \
                        "0.088598, 0.099080, 0.12039, 0.16086, 0.23166, 0.36241, 0.78505", \
                        "0.15546, 0.17191, 0.20682, 0.27039, 0.37888, 0.56094, 0.90608");
                }
            }
        }
    }
}
