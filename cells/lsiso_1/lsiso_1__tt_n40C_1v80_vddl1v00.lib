/* gatelabs standard cells at tt_n40C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_n40C_1v80_vddl1v00") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.021192;
        leakage_power () {
            value : 0.020648;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.020648;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.021250;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.022224;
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
            capacitance : 0.0039326;
            rise_capacitance : 0.0042707;
            fall_capacitance : 0.0035944;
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
            max_capacitance : 0.049186;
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
                    values ("0.36905, 0.38923, 0.43661, 0.56214, 0.89596, 1.7828, 4.1451", \
                        "0.37664, 0.39682, 0.44419, 0.56969, 0.90352, 1.7904, 4.1528", \
                        "0.39548, 0.41559, 0.46292, 0.58842, 0.92232, 1.8092, 4.1715", \
                        "0.44121, 0.46126, 0.50859, 0.63401, 0.96782, 1.8548, 4.2172", \
                        "0.54949, 0.56949, 0.61674, 0.74220, 1.0756, 1.9625, 4.3251", \
                        "0.81412, 0.83401, 0.88125, 1.0065, 1.3393, 2.2259, 4.5889", \
                        "1.4591, 1.4789, 1.5259, 1.6505, 1.9828, 2.8687, 5.2320");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("5.1880, 5.1951, 5.2105, 5.2414, 5.3041, 5.4500, 5.8172", \
                        "5.1811, 5.1882, 5.2038, 5.2348, 5.2976, 5.4434, 5.8104", \
                        "5.1749, 5.1820, 5.1977, 5.2290, 5.2919, 5.4375, 5.8045", \
                        "5.1857, 5.1931, 5.2085, 5.2398, 5.3024, 5.4483, 5.8158", \
                        "5.2600, 5.2668, 5.2832, 5.3131, 5.3767, 5.5243, 5.8896", \
                        "5.4962, 5.5031, 5.5197, 5.5485, 5.6127, 5.7634, 6.1282", \
                        "6.0976, 6.1039, 6.1197, 6.1509, 6.2137, 6.3632, 6.7294");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11640, 0.12885, 0.17583, 0.33581, 0.78246, 1.9764, 5.1650", \
                        "0.11575, 0.12846, 0.17571, 0.33587, 0.78247, 1.9763, 5.1649", \
                        "0.11582, 0.12843, 0.17534, 0.33585, 0.78234, 1.9765, 5.1650", \
                        "0.11526, 0.12812, 0.17553, 0.33571, 0.78246, 1.9765, 5.1649", \
                        "0.11474, 0.12773, 0.17523, 0.33587, 0.78249, 1.9765, 5.1651", \
                        "0.11324, 0.12680, 0.17507, 0.33599, 0.78255, 1.9765, 5.1649", \
                        "0.11254, 0.12600, 0.17481, 0.33590, 0.78269, 1.9766, 5.1650");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034984, 0.039317, 0.049943, 0.075231, 0.13857, 0.31250, 0.79723", \
                        "0.034966, 0.039275, 0.049924, 0.075202, 0.13857, 0.31254, 0.79723", \
                        "0.034969, 0.039288, 0.049953, 0.075244, 0.13856, 0.31256, 0.79722", \
                        "0.034880, 0.039304, 0.049952, 0.075238, 0.13858, 0.31251, 0.79723", \
                        "0.034972, 0.039340, 0.049957, 0.075235, 0.13859, 0.31255, 0.79723", \
                        "0.034938, 0.039348, 0.049965, 0.075253, 0.13862, 0.31255, 0.79718", \
                        "0.034941, 0.039317, 0.049931, 0.075273, 0.13861, 0.31252, 0.79707");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045547, 0.046864, 0.050477, 0.060221, 0.086211, 0.15500, 0.33451", \
                        "0.045327, 0.046647, 0.050264, 0.060004, 0.085994, 0.15479, 0.33431", \
                        "0.045139, 0.046457, 0.050067, 0.059809, 0.085804, 0.15460, 0.33413", \
                        "0.045226, 0.046545, 0.050158, 0.059892, 0.085877, 0.15469, 0.33424", \
                        "0.046036, 0.047357, 0.050964, 0.060701, 0.086648, 0.15547, 0.33509", \
                        "0.050070, 0.051394, 0.055011, 0.064721, 0.090640, 0.15946, 0.33922", \
                        "0.064077, 0.065413, 0.069005, 0.078662, 0.10452, 0.17329, 0.35323");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17059, 0.16933, 0.16591, 0.15654, 0.13104, 0.062700, -0.12110", \
                        "0.16931, 0.16805, 0.16465, 0.15529, 0.12980, 0.061454, -0.12236", \
                        "0.16715, 0.16590, 0.16252, 0.15318, 0.12770, 0.059342, -0.12448", \
                        "0.16419, 0.16297, 0.15956, 0.15023, 0.12472, 0.056388, -0.12739", \
                        "0.16120, 0.15994, 0.15651, 0.14712, 0.12169, 0.053352, -0.13049", \
                        "0.15877, 0.15747, 0.15406, 0.14468, 0.11916, 0.050901, -0.13292", \
                        "0.15683, 0.15557, 0.15210, 0.14277, 0.11729, 0.048874, -0.13486");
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
                    values ("0.36905, 0.38923, 0.43661, 0.56214, 0.89596, 1.7828, 4.1451", \
                        "0.37664, 0.39682, 0.44419, 0.56969, 0.90352, 1.7904, 4.1528", \
                        "0.39548, 0.41559, 0.46292, 0.58842, 0.92232, 1.8092, 4.1715", \
                        "0.44121, 0.46126, 0.50859, 0.63401, 0.96782, 1.8548, 4.2172", \
                        "0.54949, 0.56949, 0.61674, 0.74220, 1.0756, 1.9625, 4.3251", \
                        "0.81412, 0.83401, 0.88125, 1.0065, 1.3393, 2.2259, 4.5889", \
                        "1.4591, 1.4789, 1.5259, 1.6505, 1.9828, 2.8687, 5.2320");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("5.1880, 5.1951, 5.2105, 5.2414, 5.3041, 5.4500, 5.8172", \
                        "5.1811, 5.1882, 5.2038, 5.2348, 5.2976, 5.4434, 5.8104", \
                        "5.1749, 5.1820, 5.1977, 5.2290, 5.2919, 5.4375, 5.8045", \
                        "5.1857, 5.1931, 5.2085, 5.2398, 5.3024, 5.4483, 5.8158", \
                        "5.2600, 5.2668, 5.2832, 5.3131, 5.3767, 5.5243, 5.8896", \
                        "5.4962, 5.5031, 5.5197, 5.5485, 5.6127, 5.7634, 6.1282", \
                        "6.0976, 6.1039, 6.1197, 6.1509, 6.2137, 6.3632, 6.7294");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11640, 0.12885, 0.17583, 0.33581, 0.78246, 1.9764, 5.1650", \
                        "0.11575, 0.12846, 0.17571, 0.33587, 0.78247, 1.9763, 5.1649", \
                        "0.11582, 0.12843, 0.17534, 0.33585, 0.78234, 1.9765, 5.1650", \
                        "0.11526, 0.12812, 0.17553, 0.33571, 0.78246, 1.9765, 5.1649", \
                        "0.11474, 0.12773, 0.17523, 0.33587, 0.78249, 1.9765, 5.1651", \
                        "0.11324, 0.12680, 0.17507, 0.33599, 0.78255, 1.9765, 5.1649", \
                        "0.11254, 0.12600, 0.17481, 0.33590, 0.78269, 1.9766, 5.1650");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034984, 0.039317, 0.049943, 0.075231, 0.13857, 0.31250, 0.79723", \
                        "0.034966, 0.039275, 0.049924, 0.075202, 0.13857, 0.31254, 0.79723", \
                        "0.034969, 0.039288, 0.049953, 0.075244, 0.13856, 0.31256, 0.79722", \
                        "0.034880, 0.039304, 0.049952, 0.075238, 0.13858, 0.31251, 0.79723", \
                        "0.034972, 0.039340, 0.049957, 0.075235, 0.13859, 0.31255, 0.79723", \
                        "0.034938, 0.039348, 0.049965, 0.075253, 0.13862, 0.31255, 0.79718", \
                        "0.034941, 0.039317, 0.049931, 0.075273, 0.13861, 0.31252, 0.79707");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092939, 0.11145, 0.15942, 0.28487, 0.61680, 1.5012, 3.8621", \
                        "0.097530, 0.11596, 0.16427, 0.29037, 0.62295, 1.5077, 3.8688", \
                        "0.11101, 0.12918, 0.17724, 0.30356, 0.63690, 1.5224, 3.8837", \
                        "0.14202, 0.16006, 0.20757, 0.33339, 0.66700, 1.5533, 3.9152", \
                        "0.20874, 0.22891, 0.27721, 0.40264, 0.73576, 1.6224, 3.9853", \
                        "0.33502, 0.36259, 0.42546, 0.56299, 0.89635, 1.7828, 4.1463", \
                        "0.56362, 0.60786, 0.70358, 0.89234, 1.2663, 2.1547, 4.5187");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018437, 0.021584, 0.029538, 0.049691, 0.10215, 0.24121, 0.61155", \
                        "0.023608, 0.026662, 0.034541, 0.054694, 0.10717, 0.24625, 0.61660", \
                        "0.034584, 0.038291, 0.046554, 0.066497, 0.11897, 0.25805, 0.62835", \
                        "0.050122, 0.055836, 0.068492, 0.093772, 0.14637, 0.28531, 0.65558", \
                        "0.069379, 0.078278, 0.098146, 0.13749, 0.20842, 0.34839, 0.71828", \
                        "0.085748, 0.10009, 0.13189, 0.19440, 0.30550, 0.49242, 0.86338", \
                        "0.075004, 0.098823, 0.15126, 0.25314, 0.43091, 0.72380, 1.1994");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080921, 0.10460, 0.16755, 0.33526, 0.78242, 1.9764, 5.1649", \
                        "0.080851, 0.10457, 0.16747, 0.33527, 0.78237, 1.9764, 5.1650", \
                        "0.080769, 0.10454, 0.16755, 0.33521, 0.78240, 1.9765, 5.1651", \
                        "0.081103, 0.10456, 0.16757, 0.33527, 0.78242, 1.9765, 5.1650", \
                        "0.093910, 0.11443, 0.17189, 0.33526, 0.78242, 1.9763, 5.1650", \
                        "0.13183, 0.15339, 0.20816, 0.35289, 0.78246, 1.9765, 5.1649", \
                        "0.21419, 0.24038, 0.30213, 0.44662, 0.82629, 1.9766, 5.1651");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014894, 0.018640, 0.028401, 0.054337, 0.12362, 0.30834, 0.80045", \
                        "0.015076, 0.018586, 0.028256, 0.054360, 0.12368, 0.30845, 0.80057", \
                        "0.020483, 0.023144, 0.030865, 0.054699, 0.12373, 0.30843, 0.80054", \
                        "0.032343, 0.036261, 0.045077, 0.064378, 0.12505, 0.30843, 0.80041", \
                        "0.053770, 0.059506, 0.072554, 0.098690, 0.15028, 0.31120, 0.80044", \
                        "0.092306, 0.10172, 0.12143, 0.15986, 0.23025, 0.36559, 0.80356", \
                        "0.16449, 0.17973, 0.21090, 0.26985, 0.37410, 0.55540, 0.91535");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011232, 0.012655, 0.016366, 0.026103, 0.051919, 0.12057, 0.30049", \
                        "0.011050, 0.012475, 0.016206, 0.025998, 0.051867, 0.12055, 0.30049", \
                        "0.010912, 0.012314, 0.016024, 0.025834, 0.051766, 0.12051, 0.30049", \
                        "0.010821, 0.012206, 0.015882, 0.025651, 0.051605, 0.12042, 0.30050", \
                        "0.010760, 0.012135, 0.015789, 0.025514, 0.051421, 0.12028, 0.30053", \
                        "0.010719, 0.012087, 0.015731, 0.025423, 0.051284, 0.12012, 0.30065", \
                        "0.010696, 0.012060, 0.015694, 0.025372, 0.051201, 0.12002, 0.30100");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00037021, -0.00097897, -0.0045864, -0.014227, -0.039979, -0.10875, -0.29243", \
                        "0.00028032, -0.0010621, -0.0046598, -0.014292, -0.040039, -0.10881, -0.29249", \
                        "0.00015634, -0.0011738, -0.0047503, -0.014359, -0.040091, -0.10886, -0.29253", \
                        "-0.0000072148, -0.0013256, -0.0048743, -0.014444, -0.040143, -0.10889, -0.29255", \
                        "-0.00017528, -0.0014930, -0.0050327, -0.014568, -0.040217, -0.10893, -0.29258", \
                        "-0.00024884, -0.0015835, -0.0051530, -0.014702, -0.040320, -0.10898, -0.29260", \
                        "-0.00013035, -0.0014903, -0.0051099, -0.014738, -0.040411, -0.10906, -0.29264");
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
                    values ("0.092939, 0.11145, 0.15942, 0.28487, 0.61680, 1.5012, 3.8621", \
                        "0.097530, 0.11596, 0.16427, 0.29037, 0.62295, 1.5077, 3.8688", \
                        "0.11101, 0.12918, 0.17724, 0.30356, 0.63690, 1.5224, 3.8837", \
                        "0.14202, 0.16006, 0.20757, 0.33339, 0.66700, 1.5533, 3.9152", \
                        "0.20874, 0.22891, 0.27721, 0.40264, 0.73576, 1.6224, 3.9853", \
                        "0.33502, 0.36259, 0.42546, 0.56299, 0.89635, 1.7828, 4.1463", \
                        "0.56362, 0.60786, 0.70358, 0.89234, 1.2663, 2.1547, 4.5187");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018437, 0.021584, 0.029538, 0.049691, 0.10215, 0.24121, 0.61155", \
                        "0.023608, 0.026662, 0.034541, 0.054694, 0.10717, 0.24625, 0.61660", \
                        "0.034584, 0.038291, 0.046554, 0.066497, 0.11897, 0.25805, 0.62835", \
                        "0.050122, 0.055836, 0.068492, 0.093772, 0.14637, 0.28531, 0.65558", \
                        "0.069379, 0.078278, 0.098146, 0.13749, 0.20842, 0.34839, 0.71828", \
                        "0.085748, 0.10009, 0.13189, 0.19440, 0.30550, 0.49242, 0.86338", \
                        "0.075004, 0.098823, 0.15126, 0.25314, 0.43091, 0.72380, 1.1994");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080921, 0.10460, 0.16755, 0.33526, 0.78242, 1.9764, 5.1649", \
                        "0.080851, 0.10457, 0.16747, 0.33527, 0.78237, 1.9764, 5.1650", \
                        "0.080769, 0.10454, 0.16755, 0.33521, 0.78240, 1.9765, 5.1651", \
                        "0.081103, 0.10456, 0.16757, 0.33527, 0.78242, 1.9765, 5.1650", \
                        "0.093910, 0.11443, 0.17189, 0.33526, 0.78242, 1.9763, 5.1650", \
                        "0.13183, 0.15339, 0.20816, 0.35289, 0.78246, 1.9765, 5.1649", \
                        "0.21419, 0.24038, 0.30213, 0.44662, 0.82629, 1.9766, 5.1651");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014894, 0.018640, 0.028401, 0.054337, 0.12362, 0.30834, 0.80045", \
                        "0.015076, 0.018586, 0.028256, 0.054360, 0.12368, 0.30845, 0.80057", \
                        "0.020483, 0.023144, 0.030865, 0.054699, 0.12373, 0.30843, 0.80054", \
                        "0.032343, 0.036261, 0.045077, 0.064378, 0.12505, 0.30843, 0.80041", \
                        "0.053770, 0.059506, 0.072554, 0.098690, 0.15028, 0.31120, 0.80044", \
                        "0.092306, 0.10172, 0.12143, 0.15986, 0.23025, 0.36559, 0.80356", \
                        "0.16449, 0.17973, 0.21090, 0.26985, 0.37410, 0.55540, 0.91535");
                }
            }
        }
    }
}
