/* gatelabs standard cells at tt_n40C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_n40C_1v80_vddl1v80") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v80";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.024782;
        leakage_power () {
            value : 0.022888;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.022888;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.026188;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.027162;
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
            capacitance : 0.0046925;
            rise_capacitance : 0.0046925;
            fall_capacitance : 0.0046924;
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
                    values ("0.095819, 0.11437, 0.16261, 0.28831, 0.62025, 1.5047, 3.8654", \
                        "0.10037, 0.11888, 0.16721, 0.29325, 0.62544, 1.5099, 3.8708", \
                        "0.11031, 0.12873, 0.17711, 0.30365, 0.63644, 1.5212, 3.8822", \
                        "0.12813, 0.14638, 0.19460, 0.32134, 0.65480, 1.5402, 3.9014", \
                        "0.15772, 0.17594, 0.22405, 0.35064, 0.68443, 1.5705, 3.9322", \
                        "0.20904, 0.22709, 0.27481, 0.40118, 0.73505, 1.6216, 3.9840", \
                        "0.30440, 0.32233, 0.36958, 0.49531, 0.82871, 1.7156, 4.0787");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25372, 0.26079, 0.27607, 0.30661, 0.36894, 0.51168, 0.88022", \
                        "0.25475, 0.26179, 0.27704, 0.30760, 0.36994, 0.51267, 0.88128", \
                        "0.26562, 0.27263, 0.28781, 0.31835, 0.38068, 0.52346, 0.89209", \
                        "0.29830, 0.30531, 0.32048, 0.35096, 0.41331, 0.55608, 0.92471", \
                        "0.36852, 0.37548, 0.39065, 0.42112, 0.48346, 0.62624, 0.99483", \
                        "0.49326, 0.50028, 0.51555, 0.54628, 0.60882, 0.75162, 1.1203", \
                        "0.71427, 0.72127, 0.73649, 0.76709, 0.82960, 0.97287, 1.3426");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080154, 0.10372, 0.16697, 0.33480, 0.78188, 1.9759, 5.1645", \
                        "0.080166, 0.10372, 0.16689, 0.33470, 0.78188, 1.9759, 5.1644", \
                        "0.080106, 0.10370, 0.16689, 0.33472, 0.78186, 1.9759, 5.1645", \
                        "0.080439, 0.10373, 0.16681, 0.33488, 0.78182, 1.9758, 5.1644", \
                        "0.081139, 0.10446, 0.16746, 0.33511, 0.78191, 1.9759, 5.1643", \
                        "0.082568, 0.10540, 0.16781, 0.33575, 0.78233, 1.9759, 5.1645", \
                        "0.087019, 0.10792, 0.16861, 0.33566, 0.78261, 1.9764, 5.1646");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034540, 0.038929, 0.049587, 0.075024, 0.13858, 0.31252, 0.79725", \
                        "0.034600, 0.038911, 0.049588, 0.075008, 0.13853, 0.31256, 0.79725", \
                        "0.034598, 0.038947, 0.049590, 0.075051, 0.13859, 0.31247, 0.79720", \
                        "0.034481, 0.038967, 0.049569, 0.075051, 0.13859, 0.31248, 0.79721", \
                        "0.034595, 0.038940, 0.049599, 0.075036, 0.13853, 0.31251, 0.79725", \
                        "0.034916, 0.039346, 0.050052, 0.075538, 0.13889, 0.31261, 0.79704", \
                        "0.034820, 0.039204, 0.049886, 0.075403, 0.13910, 0.31356, 0.79834");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022977, 0.024413, 0.028142, 0.037885, 0.063698, 0.13235, 0.31225", \
                        "0.022900, 0.024332, 0.028071, 0.037842, 0.063676, 0.13234, 0.31225", \
                        "0.022929, 0.024352, 0.028101, 0.037911, 0.063796, 0.13248, 0.31243", \
                        "0.023554, 0.024970, 0.028700, 0.038526, 0.064465, 0.13321, 0.31325", \
                        "0.025622, 0.027024, 0.030734, 0.040536, 0.066505, 0.13532, 0.31558", \
                        "0.030851, 0.032234, 0.035918, 0.045682, 0.071650, 0.14056, 0.32127", \
                        "0.042984, 0.044331, 0.047977, 0.057715, 0.083634, 0.15260, 0.33417");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040704, 0.039476, 0.036108, 0.026727, 0.0011149, -0.067630, -0.25132", \
                        "0.039581, 0.038358, 0.034984, 0.025598, -0.000015498, -0.068749, -0.25243", \
                        "0.038675, 0.037441, 0.034054, 0.024658, -0.00095087, -0.069685, -0.25336", \
                        "0.038094, 0.036859, 0.033462, 0.024059, -0.0015526, -0.070283, -0.25396", \
                        "0.038261, 0.037020, 0.033618, 0.024215, -0.0013939, -0.070119, -0.25380", \
                        "0.038929, 0.037685, 0.034274, 0.024868, -0.00073496, -0.069463, -0.25313", \
                        "0.040710, 0.039461, 0.036057, 0.026642, 0.0010293, -0.067693, -0.25136");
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
                    values ("0.095819, 0.11437, 0.16261, 0.28831, 0.62025, 1.5047, 3.8654", \
                        "0.10037, 0.11888, 0.16721, 0.29325, 0.62544, 1.5099, 3.8708", \
                        "0.11031, 0.12873, 0.17711, 0.30365, 0.63644, 1.5212, 3.8822", \
                        "0.12813, 0.14638, 0.19460, 0.32134, 0.65480, 1.5402, 3.9014", \
                        "0.15772, 0.17594, 0.22405, 0.35064, 0.68443, 1.5705, 3.9322", \
                        "0.20904, 0.22709, 0.27481, 0.40118, 0.73505, 1.6216, 3.9840", \
                        "0.30440, 0.32233, 0.36958, 0.49531, 0.82871, 1.7156, 4.0787");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25372, 0.26079, 0.27607, 0.30661, 0.36894, 0.51168, 0.88022", \
                        "0.25475, 0.26179, 0.27704, 0.30760, 0.36994, 0.51267, 0.88128", \
                        "0.26562, 0.27263, 0.28781, 0.31835, 0.38068, 0.52346, 0.89209", \
                        "0.29830, 0.30531, 0.32048, 0.35096, 0.41331, 0.55608, 0.92471", \
                        "0.36852, 0.37548, 0.39065, 0.42112, 0.48346, 0.62624, 0.99483", \
                        "0.49326, 0.50028, 0.51555, 0.54628, 0.60882, 0.75162, 1.1203", \
                        "0.71427, 0.72127, 0.73649, 0.76709, 0.82960, 0.97287, 1.3426");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080154, 0.10372, 0.16697, 0.33480, 0.78188, 1.9759, 5.1645", \
                        "0.080166, 0.10372, 0.16689, 0.33470, 0.78188, 1.9759, 5.1644", \
                        "0.080106, 0.10370, 0.16689, 0.33472, 0.78186, 1.9759, 5.1645", \
                        "0.080439, 0.10373, 0.16681, 0.33488, 0.78182, 1.9758, 5.1644", \
                        "0.081139, 0.10446, 0.16746, 0.33511, 0.78191, 1.9759, 5.1643", \
                        "0.082568, 0.10540, 0.16781, 0.33575, 0.78233, 1.9759, 5.1645", \
                        "0.087019, 0.10792, 0.16861, 0.33566, 0.78261, 1.9764, 5.1646");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034540, 0.038929, 0.049587, 0.075024, 0.13858, 0.31252, 0.79725", \
                        "0.034600, 0.038911, 0.049588, 0.075008, 0.13853, 0.31256, 0.79725", \
                        "0.034598, 0.038947, 0.049590, 0.075051, 0.13859, 0.31247, 0.79720", \
                        "0.034481, 0.038967, 0.049569, 0.075051, 0.13859, 0.31248, 0.79721", \
                        "0.034595, 0.038940, 0.049599, 0.075036, 0.13853, 0.31251, 0.79725", \
                        "0.034916, 0.039346, 0.050052, 0.075538, 0.13889, 0.31261, 0.79704", \
                        "0.034820, 0.039204, 0.049886, 0.075403, 0.13910, 0.31356, 0.79834");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091811, 0.11027, 0.15823, 0.28366, 0.61564, 1.5001, 3.8609", \
                        "0.096395, 0.11482, 0.16304, 0.28917, 0.62177, 1.5066, 3.8676", \
                        "0.11006, 0.12810, 0.17614, 0.30246, 0.63582, 1.5213, 3.8826", \
                        "0.14122, 0.15921, 0.20667, 0.33253, 0.66612, 1.5524, 3.9144", \
                        "0.20829, 0.22842, 0.27664, 0.40201, 0.73512, 1.6218, 3.9846", \
                        "0.33479, 0.36234, 0.42513, 0.56257, 0.89583, 1.7823, 4.1458", \
                        "0.56334, 0.60767, 0.70338, 0.89208, 1.2659, 2.1542, 4.5182");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018487, 0.021629, 0.029565, 0.049688, 0.10213, 0.24120, 0.61154", \
                        "0.023654, 0.026704, 0.034568, 0.054692, 0.10716, 0.24624, 0.61660", \
                        "0.034623, 0.038319, 0.046568, 0.066492, 0.11896, 0.25803, 0.62835", \
                        "0.050119, 0.055820, 0.068489, 0.093753, 0.14635, 0.28531, 0.65558", \
                        "0.069310, 0.078237, 0.098124, 0.13747, 0.20839, 0.34839, 0.71828", \
                        "0.085653, 0.10000, 0.13184, 0.19436, 0.30547, 0.49240, 0.86339", \
                        "0.074880, 0.098721, 0.15118, 0.25311, 0.43086, 0.72379, 1.1994");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080356, 0.10402, 0.16705, 0.33464, 0.78181, 1.9758, 5.1644", \
                        "0.080292, 0.10402, 0.16712, 0.33464, 0.78185, 1.9759, 5.1645", \
                        "0.080277, 0.10401, 0.16700, 0.33469, 0.78187, 1.9759, 5.1644", \
                        "0.080514, 0.10401, 0.16707, 0.33461, 0.78174, 1.9758, 5.1645", \
                        "0.093554, 0.11399, 0.17155, 0.33467, 0.78182, 1.9758, 5.1644", \
                        "0.13166, 0.15333, 0.20779, 0.35234, 0.78189, 1.9759, 5.1643", \
                        "0.21448, 0.24047, 0.30197, 0.44628, 0.82578, 1.9760, 5.1646");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014880, 0.018614, 0.028331, 0.054253, 0.12355, 0.30839, 0.80041", \
                        "0.015021, 0.018522, 0.028179, 0.054263, 0.12361, 0.30832, 0.80058", \
                        "0.020358, 0.023010, 0.030761, 0.054604, 0.12369, 0.30838, 0.80052", \
                        "0.032115, 0.036045, 0.044916, 0.064274, 0.12503, 0.30842, 0.80029", \
                        "0.053449, 0.059226, 0.072348, 0.098684, 0.14995, 0.31101, 0.80048", \
                        "0.091970, 0.10141, 0.12121, 0.15973, 0.23020, 0.36558, 0.80361", \
                        "0.16414, 0.17944, 0.21069, 0.26972, 0.37404, 0.55537, 0.91513");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011129, 0.012555, 0.016264, 0.026000, 0.051818, 0.12047, 0.30039", \
                        "0.010951, 0.012372, 0.016104, 0.025896, 0.051766, 0.12045, 0.30039", \
                        "0.010809, 0.012213, 0.015922, 0.025732, 0.051664, 0.12041, 0.30039", \
                        "0.010718, 0.012104, 0.015780, 0.025550, 0.051504, 0.12032, 0.30040", \
                        "0.010661, 0.012034, 0.015688, 0.025411, 0.051319, 0.12018, 0.30043", \
                        "0.010617, 0.011988, 0.015628, 0.025321, 0.051182, 0.12002, 0.30055", \
                        "0.010594, 0.011958, 0.015591, 0.025270, 0.051099, 0.11991, 0.30091");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00047326, -0.00087603, -0.0044835, -0.014124, -0.039876, -0.10865, -0.29233", \
                        "0.00038499, -0.00095791, -0.0045561, -0.014188, -0.039935, -0.10871, -0.29238", \
                        "0.00026166, -0.0010691, -0.0046463, -0.014256, -0.039988, -0.10875, -0.29243", \
                        "0.000096714, -0.0012219, -0.0047712, -0.014342, -0.040040, -0.10879, -0.29245", \
                        "-0.000073109, -0.0013907, -0.0049301, -0.014465, -0.040115, -0.10883, -0.29247", \
                        "-0.00014732, -0.0014832, -0.0050512, -0.014600, -0.040218, -0.10888, -0.29250", \
                        "-0.000029128, -0.0013890, -0.0050083, -0.014636, -0.040309, -0.10896, -0.29254");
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
                    values ("0.091811, 0.11027, 0.15823, 0.28366, 0.61564, 1.5001, 3.8609", \
                        "0.096395, 0.11482, 0.16304, 0.28917, 0.62177, 1.5066, 3.8676", \
                        "0.11006, 0.12810, 0.17614, 0.30246, 0.63582, 1.5213, 3.8826", \
                        "0.14122, 0.15921, 0.20667, 0.33253, 0.66612, 1.5524, 3.9144", \
                        "0.20829, 0.22842, 0.27664, 0.40201, 0.73512, 1.6218, 3.9846", \
                        "0.33479, 0.36234, 0.42513, 0.56257, 0.89583, 1.7823, 4.1458", \
                        "0.56334, 0.60767, 0.70338, 0.89208, 1.2659, 2.1542, 4.5182");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018487, 0.021629, 0.029565, 0.049688, 0.10213, 0.24120, 0.61154", \
                        "0.023654, 0.026704, 0.034568, 0.054692, 0.10716, 0.24624, 0.61660", \
                        "0.034623, 0.038319, 0.046568, 0.066492, 0.11896, 0.25803, 0.62835", \
                        "0.050119, 0.055820, 0.068489, 0.093753, 0.14635, 0.28531, 0.65558", \
                        "0.069310, 0.078237, 0.098124, 0.13747, 0.20839, 0.34839, 0.71828", \
                        "0.085653, 0.10000, 0.13184, 0.19436, 0.30547, 0.49240, 0.86339", \
                        "0.074880, 0.098721, 0.15118, 0.25311, 0.43086, 0.72379, 1.1994");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080356, 0.10402, 0.16705, 0.33464, 0.78181, 1.9758, 5.1644", \
                        "0.080292, 0.10402, 0.16712, 0.33464, 0.78185, 1.9759, 5.1645", \
                        "0.080277, 0.10401, 0.16700, 0.33469, 0.78187, 1.9759, 5.1644", \
                        "0.080514, 0.10401, 0.16707, 0.33461, 0.78174, 1.9758, 5.1645", \
                        "0.093554, 0.11399, 0.17155, 0.33467, 0.78182, 1.9758, 5.1644", \
                        "0.13166, 0.15333, 0.20779, 0.35234, 0.78189, 1.9759, 5.1643", \
                        "0.21448, 0.24047, 0.30197, 0.44628, 0.82578, 1.9760, 5.1646");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014880, 0.018614, 0.028331, 0.054253, 0.12355, 0.30839, 0.80041", \
                        "0.015021, 0.018522, 0.028179, 0.054263, 0.12361, 0.30832, 0.80058", \
                        "0.020358, 0.023010, 0.030761, 0.054604, 0.12369, 0.30838, 0.80052", \
                        "0.032115, 0.036045, 0.044916, 0.064274, 0.12503, 0.30842, 0.80029", \
                        "0.053449, 0.059226, 0.072348, 0.098684, 0.14995, 0.31101, 0.80048", \
                        "0.091970, 0.10141, 0.12121, 0.15973, 0.23020, 0.36558, 0.80361", \
                        "0.16414, 0.17944, 0.21069, 0.26972, 0.37404, 0.55537, 0.91513");
                }
            }
        }
    }
}
