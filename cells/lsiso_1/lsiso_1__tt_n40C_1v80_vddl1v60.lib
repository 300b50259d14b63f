/* gatelabs standard cells at tt_n40C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_n40C_1v80_vddl1v60") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v60";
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
        cell_leakage_power : 0.023029;
        leakage_power () {
            value : 0.022208;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.022208;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.023362;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.024337;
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
            capacitance : 0.0046187;
            rise_capacitance : 0.0046194;
            fall_capacitance : 0.0046181;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022275;
            rise_capacitance : 0.0022234;
            fall_capacitance : 0.0022316;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.049206;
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
                    values ("0.099845, 0.11847, 0.16690, 0.29289, 0.62500, 1.5095, 3.8703", \
                        "0.10540, 0.12395, 0.17237, 0.29856, 0.63087, 1.5154, 3.8762", \
                        "0.11796, 0.13638, 0.18477, 0.31142, 0.64429, 1.5291, 3.8901", \
                        "0.14409, 0.16238, 0.21057, 0.33732, 0.67088, 1.5563, 3.9176", \
                        "0.19310, 0.21133, 0.25934, 0.38579, 0.71959, 1.6058, 3.9676", \
                        "0.28811, 0.30619, 0.35386, 0.48015, 0.81381, 1.7004, 4.0629", \
                        "0.48049, 0.49847, 0.54567, 0.67120, 1.0045, 1.8912, 4.2543");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27911, 0.28611, 0.30137, 0.33192, 0.39424, 0.53695, 0.90557", \
                        "0.28142, 0.28847, 0.30373, 0.33429, 0.39662, 0.53938, 0.90801", \
                        "0.29395, 0.30097, 0.31618, 0.34673, 0.40907, 0.55182, 0.92047", \
                        "0.33033, 0.33728, 0.35246, 0.38296, 0.44529, 0.58805, 0.95667", \
                        "0.41869, 0.42569, 0.44085, 0.47138, 0.53367, 0.67643, 1.0450", \
                        "0.59606, 0.60298, 0.61813, 0.64860, 0.71086, 0.85357, 1.2222", \
                        "0.92739, 0.93444, 0.94965, 0.98025, 1.0427, 1.1859, 1.5547");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080286, 0.10391, 0.16707, 0.33479, 0.78192, 1.9759, 5.1643", \
                        "0.080372, 0.10391, 0.16690, 0.33476, 0.78189, 1.9758, 5.1645", \
                        "0.080265, 0.10379, 0.16701, 0.33489, 0.78192, 1.9759, 5.1645", \
                        "0.080312, 0.10386, 0.16679, 0.33490, 0.78183, 1.9758, 5.1645", \
                        "0.081206, 0.10464, 0.16733, 0.33503, 0.78193, 1.9758, 5.1645", \
                        "0.082994, 0.10567, 0.16795, 0.33544, 0.78217, 1.9759, 5.1644", \
                        "0.087865, 0.10856, 0.16878, 0.33565, 0.78250, 1.9761, 5.1645");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034622, 0.038971, 0.049574, 0.074998, 0.13853, 0.31256, 0.79723", \
                        "0.034568, 0.038967, 0.049552, 0.075013, 0.13858, 0.31249, 0.79716", \
                        "0.034544, 0.038970, 0.049552, 0.075013, 0.13858, 0.31254, 0.79718", \
                        "0.034621, 0.038978, 0.049567, 0.075042, 0.13856, 0.31251, 0.79722", \
                        "0.034483, 0.038960, 0.049605, 0.075035, 0.13854, 0.31248, 0.79725", \
                        "0.034582, 0.038918, 0.049579, 0.075025, 0.13851, 0.31254, 0.79725", \
                        "0.034644, 0.039138, 0.049822, 0.075282, 0.13901, 0.31331, 0.79761");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023426, 0.024867, 0.028610, 0.038377, 0.064205, 0.13286, 0.31276", \
                        "0.023393, 0.024826, 0.028573, 0.038353, 0.064197, 0.13286, 0.31277", \
                        "0.023531, 0.024954, 0.028699, 0.038514, 0.064406, 0.13310, 0.31304", \
                        "0.024395, 0.025813, 0.029544, 0.039366, 0.065312, 0.13406, 0.31408", \
                        "0.026872, 0.028275, 0.031983, 0.041787, 0.067757, 0.13659, 0.31679", \
                        "0.032836, 0.034218, 0.037904, 0.047667, 0.073627, 0.14252, 0.32313", \
                        "0.046113, 0.047464, 0.051109, 0.060829, 0.086733, 0.15569, 0.33707");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037844, 0.036617, 0.033248, 0.023871, -0.0017418, -0.070490, -0.25418", \
                        "0.036949, 0.035718, 0.032345, 0.022965, -0.0026437, -0.071385, -0.25507", \
                        "0.036147, 0.034917, 0.031531, 0.022140, -0.0034699, -0.072205, -0.25589", \
                        "0.035568, 0.034330, 0.030939, 0.021542, -0.0040683, -0.072803, -0.25649", \
                        "0.035447, 0.034210, 0.030808, 0.021409, -0.0042030, -0.072930, -0.25661", \
                        "0.036295, 0.035049, 0.031642, 0.022244, -0.0033603, -0.072090, -0.25577", \
                        "0.038186, 0.036943, 0.033537, 0.024136, -0.0014707, -0.070197, -0.25387");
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
                    values ("0.099845, 0.11847, 0.16690, 0.29289, 0.62500, 1.5095, 3.8703", \
                        "0.10540, 0.12395, 0.17237, 0.29856, 0.63087, 1.5154, 3.8762", \
                        "0.11796, 0.13638, 0.18477, 0.31142, 0.64429, 1.5291, 3.8901", \
                        "0.14409, 0.16238, 0.21057, 0.33732, 0.67088, 1.5563, 3.9176", \
                        "0.19310, 0.21133, 0.25934, 0.38579, 0.71959, 1.6058, 3.9676", \
                        "0.28811, 0.30619, 0.35386, 0.48015, 0.81381, 1.7004, 4.0629", \
                        "0.48049, 0.49847, 0.54567, 0.67120, 1.0045, 1.8912, 4.2543");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27911, 0.28611, 0.30137, 0.33192, 0.39424, 0.53695, 0.90557", \
                        "0.28142, 0.28847, 0.30373, 0.33429, 0.39662, 0.53938, 0.90801", \
                        "0.29395, 0.30097, 0.31618, 0.34673, 0.40907, 0.55182, 0.92047", \
                        "0.33033, 0.33728, 0.35246, 0.38296, 0.44529, 0.58805, 0.95667", \
                        "0.41869, 0.42569, 0.44085, 0.47138, 0.53367, 0.67643, 1.0450", \
                        "0.59606, 0.60298, 0.61813, 0.64860, 0.71086, 0.85357, 1.2222", \
                        "0.92739, 0.93444, 0.94965, 0.98025, 1.0427, 1.1859, 1.5547");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080286, 0.10391, 0.16707, 0.33479, 0.78192, 1.9759, 5.1643", \
                        "0.080372, 0.10391, 0.16690, 0.33476, 0.78189, 1.9758, 5.1645", \
                        "0.080265, 0.10379, 0.16701, 0.33489, 0.78192, 1.9759, 5.1645", \
                        "0.080312, 0.10386, 0.16679, 0.33490, 0.78183, 1.9758, 5.1645", \
                        "0.081206, 0.10464, 0.16733, 0.33503, 0.78193, 1.9758, 5.1645", \
                        "0.082994, 0.10567, 0.16795, 0.33544, 0.78217, 1.9759, 5.1644", \
                        "0.087865, 0.10856, 0.16878, 0.33565, 0.78250, 1.9761, 5.1645");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034622, 0.038971, 0.049574, 0.074998, 0.13853, 0.31256, 0.79723", \
                        "0.034568, 0.038967, 0.049552, 0.075013, 0.13858, 0.31249, 0.79716", \
                        "0.034544, 0.038970, 0.049552, 0.075013, 0.13858, 0.31254, 0.79718", \
                        "0.034621, 0.038978, 0.049567, 0.075042, 0.13856, 0.31251, 0.79722", \
                        "0.034483, 0.038960, 0.049605, 0.075035, 0.13854, 0.31248, 0.79725", \
                        "0.034582, 0.038918, 0.049579, 0.075025, 0.13851, 0.31254, 0.79725", \
                        "0.034644, 0.039138, 0.049822, 0.075282, 0.13901, 0.31331, 0.79761");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091867, 0.11034, 0.15830, 0.28372, 0.61570, 1.5001, 3.8610", \
                        "0.096457, 0.11487, 0.16310, 0.28923, 0.62183, 1.5067, 3.8677", \
                        "0.11010, 0.12817, 0.17619, 0.30252, 0.63588, 1.5213, 3.8827", \
                        "0.14126, 0.15926, 0.20674, 0.33257, 0.66616, 1.5524, 3.9144", \
                        "0.20831, 0.22844, 0.27667, 0.40204, 0.73516, 1.6218, 3.9846", \
                        "0.33480, 0.36235, 0.42515, 0.56259, 0.89586, 1.7823, 4.1458", \
                        "0.56335, 0.60768, 0.70339, 0.89210, 1.2659, 2.1543, 4.5182");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018482, 0.021626, 0.029563, 0.049689, 0.10214, 0.24120, 0.61154", \
                        "0.023651, 0.026701, 0.034567, 0.054692, 0.10716, 0.24624, 0.61660", \
                        "0.034622, 0.038318, 0.046568, 0.066493, 0.11896, 0.25803, 0.62835", \
                        "0.050120, 0.055821, 0.068488, 0.093754, 0.14635, 0.28531, 0.65557", \
                        "0.069313, 0.078240, 0.098125, 0.13746, 0.20839, 0.34839, 0.71828", \
                        "0.085659, 0.10001, 0.13184, 0.19436, 0.30547, 0.49240, 0.86340", \
                        "0.074888, 0.098726, 0.15118, 0.25311, 0.43087, 0.72379, 1.1994");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080382, 0.10405, 0.16704, 0.33468, 0.78187, 1.9758, 5.1644", \
                        "0.080320, 0.10404, 0.16715, 0.33469, 0.78188, 1.9759, 5.1645", \
                        "0.080308, 0.10390, 0.16690, 0.33473, 0.78189, 1.9759, 5.1645", \
                        "0.080545, 0.10403, 0.16710, 0.33466, 0.78180, 1.9759, 5.1645", \
                        "0.093585, 0.11401, 0.17157, 0.33471, 0.78186, 1.9759, 5.1644", \
                        "0.13166, 0.15334, 0.20781, 0.35236, 0.78192, 1.9759, 5.1643", \
                        "0.21447, 0.24047, 0.30198, 0.44630, 0.82581, 1.9760, 5.1646");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014883, 0.018619, 0.028339, 0.054260, 0.12356, 0.30840, 0.80041", \
                        "0.015029, 0.018530, 0.028186, 0.054269, 0.12361, 0.30835, 0.80058", \
                        "0.020369, 0.023021, 0.030768, 0.054611, 0.12369, 0.30839, 0.80052", \
                        "0.032144, 0.036060, 0.044929, 0.064278, 0.12504, 0.30842, 0.80042", \
                        "0.053468, 0.059243, 0.072362, 0.098695, 0.14999, 0.31107, 0.80048", \
                        "0.091990, 0.10143, 0.12123, 0.15974, 0.23021, 0.36558, 0.80362", \
                        "0.16416, 0.17946, 0.21070, 0.26973, 0.37405, 0.55537, 0.91512");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011156, 0.012581, 0.016290, 0.026026, 0.051843, 0.12050, 0.30041", \
                        "0.010976, 0.012397, 0.016129, 0.025921, 0.051791, 0.12048, 0.30041", \
                        "0.010836, 0.012238, 0.015947, 0.025757, 0.051690, 0.12043, 0.30041", \
                        "0.010744, 0.012129, 0.015806, 0.025575, 0.051529, 0.12035, 0.30042", \
                        "0.010687, 0.012059, 0.015713, 0.025436, 0.051345, 0.12020, 0.30046", \
                        "0.010642, 0.012013, 0.015654, 0.025346, 0.051208, 0.12004, 0.30058", \
                        "0.010619, 0.011984, 0.015617, 0.025296, 0.051124, 0.11994, 0.30093");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00044761, -0.00090166, -0.0045091, -0.014149, -0.039901, -0.10868, -0.29235", \
                        "0.00035923, -0.00098362, -0.0045818, -0.014214, -0.039961, -0.10873, -0.29241", \
                        "0.00023591, -0.0010948, -0.0046719, -0.014282, -0.040013, -0.10878, -0.29245", \
                        "0.000071112, -0.0012475, -0.0047968, -0.014367, -0.040066, -0.10881, -0.29248", \
                        "-0.000098610, -0.0014162, -0.0049557, -0.014491, -0.040140, -0.10885, -0.29250", \
                        "-0.00017278, -0.0015086, -0.0050767, -0.014625, -0.040244, -0.10891, -0.29253", \
                        "-0.000054578, -0.0014143, -0.0050338, -0.014662, -0.040335, -0.10898, -0.29256");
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
                    values ("0.091867, 0.11034, 0.15830, 0.28372, 0.61570, 1.5001, 3.8610", \
                        "0.096457, 0.11487, 0.16310, 0.28923, 0.62183, 1.5067, 3.8677", \
                        "0.11010, 0.12817, 0.17619, 0.30252, 0.63588, 1.5213, 3.8827", \
                        "0.14126, 0.15926, 0.20674, 0.33257, 0.66616, 1.5524, 3.9144", \
                        "0.20831, 0.22844, 0.27667, 0.40204, 0.73516, 1.6218, 3.9846", \
                        "0.33480, 0.36235, 0.42515, 0.56259, 0.89586, 1.7823, 4.1458", \
                        "0.56335, 0.60768, 0.70339, 0.89210, 1.2659, 2.1543, 4.5182");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018482, 0.021626, 0.029563, 0.049689, 0.10214, 0.24120, 0.61154", \
                        "0.023651, 0.026701, 0.034567, 0.054692, 0.10716, 0.24624, 0.61660", \
                        "0.034622, 0.038318, 0.046568, 0.066493, 0.11896, 0.25803, 0.62835", \
                        "0.050120, 0.055821, 0.068488, 0.093754, 0.14635, 0.28531, 0.65557", \
                        "0.069313, 0.078240, 0.098125, 0.13746, 0.20839, 0.34839, 0.71828", \
                        "0.085659, 0.10001, 0.13184, 0.19436, 0.30547, 0.49240, 0.86340", \
                        "0.074888, 0.098726, 0.15118, 0.25311, 0.43087, 0.72379, 1.1994");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080382, 0.10405, 0.16704, 0.33468, 0.78187, 1.9758, 5.1644", \
                        "0.080320, 0.10404, 0.16715, 0.33469, 0.78188, 1.9759, 5.1645", \
                        "0.080308, 0.10390, 0.16690, 0.33473, 0.78189, 1.9759, 5.1645", \
                        "0.080545, 0.10403, 0.16710, 0.33466, 0.78180, 1.9759, 5.1645", \
                        "0.093585, 0.11401, 0.17157, 0.33471, 0.78186, 1.9759, 5.1644", \
                        "0.13166, 0.15334, 0.20781, 0.35236, 0.78192, 1.9759, 5.1643", \
                        "0.21447, 0.24047, 0.30198, 0.44630, 0.82581, 1.9760, 5.1646");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014883, 0.018619, 0.028339, 0.054260, 0.12356, 0.30840, 0.80041", \
                        "0.015029, 0.018530, 0.028186, 0.054269, 0.12361, 0.30835, 0.80058", \
                        "0.020369, 0.023021, 0.030768, 0.054611, 0.12369, 0.30839, 0.80052", \
                        "0.032144, 0.036060, 0.044929, 0.064278, 0.12504, 0.30842, 0.80042", \
                        "0.053468, 0.059243, 0.072362, 0.098695, 0.14999, 0.31107, 0.80048", \
                        "0.091990, 0.10143, 0.12123, 0.15974, 0.23021, 0.36558, 0.80362", \
                        "0.16416, 0.17946, 0.21070, 0.26973, 0.37405, 0.55537, 0.91512");
                }
            }
        }
    }
}
