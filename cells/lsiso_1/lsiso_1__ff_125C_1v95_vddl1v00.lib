/* gatelabs standard cells at ff_125C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_125C_1v95_vddl1v00") {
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
    operating_conditions ("ff_125C_1v95_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v00";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 1.7985;
        leakage_power () {
            value : 2.5427;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.98853;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 1.4774;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 2.1854;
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
            capacitance : 0.0047803;
            rise_capacitance : 0.0047733;
            fall_capacitance : 0.0047873;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023318;
            rise_capacitance : 0.0023291;
            fall_capacitance : 0.0023345;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.078149;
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
                    values ("0.15133, 0.16535, 0.19619, 0.27072, 0.47106, 1.0069, 2.4362", \
                        "0.15843, 0.17241, 0.20326, 0.27778, 0.47810, 1.0139, 2.4434", \
                        "0.17561, 0.18969, 0.22050, 0.29499, 0.49533, 1.0311, 2.4606", \
                        "0.21839, 0.23240, 0.26316, 0.33749, 0.53758, 1.0734, 2.5030", \
                        "0.32544, 0.33926, 0.36966, 0.44354, 0.64273, 1.1782, 2.6079", \
                        "0.58528, 0.59828, 0.62750, 0.70003, 0.89695, 1.4300, 2.8586", \
                        "1.1557, 1.1688, 1.1982, 1.2695, 1.4638, 1.9928, 3.4179");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.43990, 0.44578, 0.45879, 0.48545, 0.53983, 0.66496, 0.99039", \
                        "0.44396, 0.44985, 0.46288, 0.48954, 0.54402, 0.66905, 0.99445", \
                        "0.45542, 0.46133, 0.47436, 0.50102, 0.55550, 0.68055, 1.0059", \
                        "0.48649, 0.49238, 0.50540, 0.53203, 0.58639, 0.71152, 1.0369", \
                        "0.56568, 0.57155, 0.58458, 0.61122, 0.66561, 0.79065, 1.1159", \
                        "0.75426, 0.76018, 0.77318, 0.79979, 0.85420, 0.97924, 1.3044", \
                        "1.1079, 1.1138, 1.1268, 1.1535, 1.2081, 1.3334, 1.6585");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071544, 0.083789, 0.11577, 0.21280, 0.49682, 1.2614, 3.3028", \
                        "0.071517, 0.083719, 0.11579, 0.21289, 0.49694, 1.2614, 3.3029", \
                        "0.071498, 0.083680, 0.11576, 0.21280, 0.49699, 1.2614, 3.3029", \
                        "0.071482, 0.083604, 0.11588, 0.21279, 0.49692, 1.2614, 3.3029", \
                        "0.070720, 0.082940, 0.11519, 0.21261, 0.49695, 1.2613, 3.3029", \
                        "0.068003, 0.080354, 0.11346, 0.21265, 0.49690, 1.2614, 3.3030", \
                        "0.071719, 0.083804, 0.11605, 0.21303, 0.49690, 1.2616, 3.3029");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027621, 0.031692, 0.041393, 0.064022, 0.12038, 0.27698, 0.71374", \
                        "0.027621, 0.031693, 0.041408, 0.064031, 0.12044, 0.27688, 0.71379", \
                        "0.027631, 0.031707, 0.041433, 0.064063, 0.12044, 0.27703, 0.71384", \
                        "0.027642, 0.031719, 0.041446, 0.064056, 0.12045, 0.27699, 0.71384", \
                        "0.027655, 0.031725, 0.041456, 0.064069, 0.12046, 0.27703, 0.71387", \
                        "0.027667, 0.031768, 0.041467, 0.064081, 0.12046, 0.27703, 0.71403", \
                        "0.028009, 0.032117, 0.041778, 0.064384, 0.12068, 0.27712, 0.71406");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043293, 0.044716, 0.048701, 0.059808, 0.090098, 0.17097, 0.38640", \
                        "0.043242, 0.044651, 0.048633, 0.059752, 0.090025, 0.17091, 0.38636", \
                        "0.043379, 0.044797, 0.048778, 0.059890, 0.090156, 0.17103, 0.38648", \
                        "0.044544, 0.045948, 0.049931, 0.061007, 0.091247, 0.17212, 0.38759", \
                        "0.049435, 0.050845, 0.054796, 0.065846, 0.095933, 0.17677, 0.39226", \
                        "0.064403, 0.065808, 0.069728, 0.080565, 0.11030, 0.19075, 0.40612", \
                        "0.095631, 0.097007, 0.10086, 0.11152, 0.14082, 0.22064, 0.43552");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059342, 0.057674, 0.053394, 0.042198, 0.012130, -0.068507, -0.28408", \
                        "0.058921, 0.057251, 0.052973, 0.041775, 0.011736, -0.068940, -0.28449", \
                        "0.058274, 0.056623, 0.052349, 0.041132, 0.011079, -0.069588, -0.28516", \
                        "0.057556, 0.055897, 0.051589, 0.040387, 0.010335, -0.070328, -0.28589", \
                        "0.056949, 0.055260, 0.050975, 0.039762, 0.0097099, -0.070923, -0.28651", \
                        "0.058388, 0.056717, 0.052418, 0.041209, 0.011168, -0.069464, -0.28503", \
                        "0.065965, 0.064282, 0.059962, 0.048733, 0.018688, -0.061851, -0.27738");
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
                    values ("0.15133, 0.16535, 0.19619, 0.27072, 0.47106, 1.0069, 2.4362", \
                        "0.15843, 0.17241, 0.20326, 0.27778, 0.47810, 1.0139, 2.4434", \
                        "0.17561, 0.18969, 0.22050, 0.29499, 0.49533, 1.0311, 2.4606", \
                        "0.21839, 0.23240, 0.26316, 0.33749, 0.53758, 1.0734, 2.5030", \
                        "0.32544, 0.33926, 0.36966, 0.44354, 0.64273, 1.1782, 2.6079", \
                        "0.58528, 0.59828, 0.62750, 0.70003, 0.89695, 1.4300, 2.8586", \
                        "1.1557, 1.1688, 1.1982, 1.2695, 1.4638, 1.9928, 3.4179");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.43990, 0.44578, 0.45879, 0.48545, 0.53983, 0.66496, 0.99039", \
                        "0.44396, 0.44985, 0.46288, 0.48954, 0.54402, 0.66905, 0.99445", \
                        "0.45542, 0.46133, 0.47436, 0.50102, 0.55550, 0.68055, 1.0059", \
                        "0.48649, 0.49238, 0.50540, 0.53203, 0.58639, 0.71152, 1.0369", \
                        "0.56568, 0.57155, 0.58458, 0.61122, 0.66561, 0.79065, 1.1159", \
                        "0.75426, 0.76018, 0.77318, 0.79979, 0.85420, 0.97924, 1.3044", \
                        "1.1079, 1.1138, 1.1268, 1.1535, 1.2081, 1.3334, 1.6585");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071544, 0.083789, 0.11577, 0.21280, 0.49682, 1.2614, 3.3028", \
                        "0.071517, 0.083719, 0.11579, 0.21289, 0.49694, 1.2614, 3.3029", \
                        "0.071498, 0.083680, 0.11576, 0.21280, 0.49699, 1.2614, 3.3029", \
                        "0.071482, 0.083604, 0.11588, 0.21279, 0.49692, 1.2614, 3.3029", \
                        "0.070720, 0.082940, 0.11519, 0.21261, 0.49695, 1.2613, 3.3029", \
                        "0.068003, 0.080354, 0.11346, 0.21265, 0.49690, 1.2614, 3.3030", \
                        "0.071719, 0.083804, 0.11605, 0.21303, 0.49690, 1.2616, 3.3029");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027621, 0.031692, 0.041393, 0.064022, 0.12038, 0.27698, 0.71374", \
                        "0.027621, 0.031693, 0.041408, 0.064031, 0.12044, 0.27688, 0.71379", \
                        "0.027631, 0.031707, 0.041433, 0.064063, 0.12044, 0.27703, 0.71384", \
                        "0.027642, 0.031719, 0.041446, 0.064056, 0.12045, 0.27699, 0.71384", \
                        "0.027655, 0.031725, 0.041456, 0.064069, 0.12046, 0.27703, 0.71387", \
                        "0.027667, 0.031768, 0.041467, 0.064081, 0.12046, 0.27703, 0.71403", \
                        "0.028009, 0.032117, 0.041778, 0.064384, 0.12068, 0.27712, 0.71406");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054740, 0.066089, 0.095351, 0.17153, 0.37261, 0.90799, 2.3369", \
                        "0.057218, 0.068442, 0.097812, 0.17441, 0.37594, 0.91164, 2.3408", \
                        "0.063423, 0.074544, 0.10364, 0.18025, 0.38228, 0.91853, 2.3478", \
                        "0.074661, 0.087623, 0.11814, 0.19414, 0.39604, 0.93270, 2.3625", \
                        "0.097631, 0.11275, 0.14895, 0.23172, 0.43141, 0.96662, 2.3962", \
                        "0.14987, 0.16817, 0.21116, 0.30835, 0.52442, 1.0530, 2.4775", \
                        "0.25567, 0.27938, 0.33420, 0.45327, 0.70986, 1.2722, 2.6802");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015503, 0.018321, 0.025349, 0.043067, 0.089124, 0.21119, 0.53661", \
                        "0.019621, 0.022261, 0.029165, 0.046865, 0.092943, 0.21500, 0.54044", \
                        "0.025832, 0.029636, 0.038127, 0.056019, 0.10199, 0.22399, 0.54939", \
                        "0.031068, 0.036668, 0.049249, 0.074731, 0.12339, 0.24504, 0.57015", \
                        "0.030558, 0.038767, 0.057325, 0.095099, 0.16558, 0.29452, 0.61877", \
                        "0.012041, 0.023794, 0.050828, 0.10666, 0.21107, 0.39553, 0.73294", \
                        "-0.053618, -0.037131, 0.0012758, 0.082219, 0.23627, 0.50914, 0.97879");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047824, 0.062929, 0.10321, 0.21063, 0.49691, 1.2614, 3.3029", \
                        "0.047801, 0.062873, 0.10313, 0.21057, 0.49684, 1.2613, 3.3029", \
                        "0.048745, 0.063330, 0.10319, 0.21034, 0.49680, 1.2614, 3.3029", \
                        "0.061048, 0.072963, 0.10838, 0.21076, 0.49673, 1.2614, 3.3029", \
                        "0.082946, 0.096840, 0.13287, 0.22528, 0.49793, 1.2613, 3.3028", \
                        "0.12116, 0.13627, 0.17517, 0.27554, 0.52767, 1.2624, 3.3029", \
                        "0.20236, 0.21805, 0.25945, 0.36770, 0.63818, 1.3206, 3.3031");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013122, 0.016542, 0.025356, 0.048465, 0.11018, 0.27507, 0.71539", \
                        "0.014403, 0.017272, 0.025397, 0.048459, 0.11021, 0.27502, 0.71544", \
                        "0.021469, 0.024247, 0.030643, 0.050187, 0.11020, 0.27504, 0.71539", \
                        "0.034370, 0.038243, 0.047018, 0.065567, 0.11547, 0.27505, 0.71549", \
                        "0.058466, 0.064062, 0.076535, 0.10215, 0.15255, 0.28627, 0.71566", \
                        "0.10513, 0.11363, 0.13205, 0.16843, 0.23762, 0.36862, 0.73431", \
                        "0.19947, 0.21285, 0.24080, 0.29461, 0.39185, 0.57086, 0.91048");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012951, 0.014635, 0.019031, 0.030502, 0.060842, 0.14162, 0.35699", \
                        "0.012715, 0.014389, 0.018805, 0.030300, 0.060737, 0.14158, 0.35698", \
                        "0.012527, 0.014177, 0.018549, 0.030092, 0.060574, 0.14147, 0.35689", \
                        "0.012647, 0.014240, 0.018501, 0.029914, 0.060384, 0.14137, 0.35686", \
                        "0.014466, 0.015879, 0.019815, 0.030753, 0.060706, 0.14140, 0.35688", \
                        "0.020452, 0.021599, 0.025011, 0.035064, 0.063708, 0.14300, 0.35758", \
                        "0.035867, 0.036631, 0.039175, 0.047722, 0.074257, 0.15060, 0.36192");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00063672, -0.00094709, -0.0051109, -0.016476, -0.046703, -0.12734, -0.34299", \
                        "0.00047610, -0.0010789, -0.0052903, -0.016574, -0.046778, -0.12759, -0.34303", \
                        "0.00041667, -0.0011544, -0.0053496, -0.016632, -0.046811, -0.12755, -0.34313", \
                        "0.00086411, -0.00077885, -0.0050822, -0.016465, -0.046740, -0.12749, -0.34303", \
                        "0.0029623, 0.0011762, -0.0034408, -0.015287, -0.046030, -0.12712, -0.34290", \
                        "0.0091705, 0.0071889, 0.0021081, -0.010702, -0.042846, -0.12527, -0.34195", \
                        "0.024957, 0.022751, 0.017085, 0.0029405, -0.031762, -0.11780, -0.33775");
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
                    values ("0.054740, 0.066089, 0.095351, 0.17153, 0.37261, 0.90799, 2.3369", \
                        "0.057218, 0.068442, 0.097812, 0.17441, 0.37594, 0.91164, 2.3408", \
                        "0.063423, 0.074544, 0.10364, 0.18025, 0.38228, 0.91853, 2.3478", \
                        "0.074661, 0.087623, 0.11814, 0.19414, 0.39604, 0.93270, 2.3625", \
                        "0.097631, 0.11275, 0.14895, 0.23172, 0.43141, 0.96662, 2.3962", \
                        "0.14987, 0.16817, 0.21116, 0.30835, 0.52442, 1.0530, 2.4775", \
                        "0.25567, 0.27938, 0.33420, 0.45327, 0.70986, 1.2722, 2.6802");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015503, 0.018321, 0.025349, 0.043067, 0.089124, 0.21119, 0.53661", \
                        "0.019621, 0.022261, 0.029165, 0.046865, 0.092943, 0.21500, 0.54044", \
                        "0.025832, 0.029636, 0.038127, 0.056019, 0.10199, 0.22399, 0.54939", \
                        "0.031068, 0.036668, 0.049249, 0.074731, 0.12339, 0.24504, 0.57015", \
                        "0.030558, 0.038767, 0.057325, 0.095099, 0.16558, 0.29452, 0.61877", \
                        "0.012041, 0.023794, 0.050828, 0.10666, 0.21107, 0.39553, 0.73294", \
                        "-0.053618, -0.037131, 0.0012758, 0.082219, 0.23627, 0.50914, 0.97879");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047824, 0.062929, 0.10321, 0.21063, 0.49691, 1.2614, 3.3029", \
                        "0.047801, 0.062873, 0.10313, 0.21057, 0.49684, 1.2613, 3.3029", \
                        "0.048745, 0.063330, 0.10319, 0.21034, 0.49680, 1.2614, 3.3029", \
                        "0.061048, 0.072963, 0.10838, 0.21076, 0.49673, 1.2614, 3.3029", \
                        "0.082946, 0.096840, 0.13287, 0.22528, 0.49793, 1.2613, 3.3028", \
                        "0.12116, 0.13627, 0.17517, 0.27554, 0.52767, 1.2624, 3.3029", \
                        "0.20236, 0.21805, 0.25945, 0.36770, 0.63818, 1.3206, 3.3031");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013122, 0.016542, 0.025356, 0.048465, 0.11018, 0.27507, 0.71539", \
                        "0.014403, 0.017272, 0.025397, 0.048459, 0.11021, 0.27502, 0.71544", \
                        "0.021469, 0.024247, 0.030643, 0.050187, 0.11020, 0.27504, 0.71539", \
                        "0.034370, 0.038243, 0.047018, 0.065567, 0.11547, 0.27505, 0.71549", \
                        "0.058466, 0.064062, 0.076535, 0.10215, 0.15255, 0.28627, 0.71566", \
                        "0.10513, 0.11363, 0.13205, 0.16843, 0.23762, 0.36862, 0.73431", \
                        "0.19947, 0.21285, 0.24080, 0.29461, 0.39185, 0.57086, 0.91048");
                }
            }
        }
    }
}
