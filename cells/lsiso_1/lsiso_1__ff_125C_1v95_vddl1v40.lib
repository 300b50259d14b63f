/* gatelabs standard cells at ff_125C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_125C_1v95_vddl1v40") {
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
    operating_conditions ("ff_125C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
        cell_leakage_power : 2.0119;
        leakage_power () {
            value : 2.5956;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 1.0415;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 1.8512;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 2.5592;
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
            capacitance : 0.0048830;
            rise_capacitance : 0.0048813;
            fall_capacitance : 0.0048846;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023313;
            rise_capacitance : 0.0023280;
            fall_capacitance : 0.0023347;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.078166;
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
                    values ("0.070013, 0.081938, 0.11223, 0.18960, 0.39162, 0.92746, 2.3567", \
                        "0.075638, 0.087492, 0.11772, 0.19508, 0.39716, 0.93309, 2.3622", \
                        "0.089110, 0.10079, 0.13067, 0.20787, 0.41013, 0.94634, 2.3757", \
                        "0.11919, 0.13048, 0.15971, 0.23619, 0.43848, 0.97503, 2.4047", \
                        "0.17793, 0.18924, 0.21776, 0.29281, 0.49389, 1.0303, 2.4603", \
                        "0.29179, 0.30381, 0.33191, 0.40498, 0.60344, 1.1379, 2.5674", \
                        "0.51177, 0.52475, 0.55352, 0.62509, 0.82034, 1.3510, 2.7776");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21417, 0.22001, 0.23292, 0.25926, 0.31327, 0.43820, 0.76349", \
                        "0.21628, 0.22211, 0.23502, 0.26133, 0.31538, 0.44030, 0.76568", \
                        "0.22563, 0.23145, 0.24434, 0.27065, 0.32467, 0.44961, 0.77489", \
                        "0.25269, 0.25849, 0.27136, 0.29764, 0.35168, 0.47662, 0.80193", \
                        "0.30870, 0.31451, 0.32735, 0.35363, 0.40767, 0.53260, 0.85801", \
                        "0.38783, 0.39368, 0.40656, 0.43295, 0.48719, 0.61245, 0.93795", \
                        "0.49515, 0.50098, 0.51388, 0.54035, 0.59462, 0.71989, 1.0460");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049905, 0.064733, 0.10422, 0.21066, 0.49661, 1.2609, 3.3026", \
                        "0.049912, 0.064756, 0.10414, 0.21066, 0.49660, 1.2609, 3.3025", \
                        "0.049962, 0.064788, 0.10423, 0.21068, 0.49641, 1.2610, 3.3024", \
                        "0.050670, 0.065127, 0.10444, 0.21074, 0.49655, 1.2611, 3.3026", \
                        "0.055899, 0.068836, 0.10590, 0.21092, 0.49661, 1.2611, 3.3026", \
                        "0.063862, 0.075797, 0.10956, 0.21136, 0.49694, 1.2611, 3.3026", \
                        "0.070078, 0.081768, 0.11430, 0.21280, 0.49718, 1.2615, 3.3026");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026670, 0.030755, 0.040569, 0.063434, 0.12014, 0.27689, 0.71405", \
                        "0.026674, 0.030779, 0.040577, 0.063453, 0.12012, 0.27689, 0.71397", \
                        "0.026675, 0.030781, 0.040600, 0.063481, 0.12016, 0.27690, 0.71386", \
                        "0.026684, 0.030789, 0.040604, 0.063490, 0.12016, 0.27686, 0.71379", \
                        "0.026695, 0.030812, 0.040622, 0.063513, 0.12017, 0.27695, 0.71402", \
                        "0.026877, 0.031021, 0.040843, 0.063793, 0.12059, 0.27731, 0.71382", \
                        "0.027002, 0.031125, 0.040966, 0.063857, 0.12059, 0.27750, 0.71492");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033069, 0.034773, 0.039251, 0.050882, 0.081374, 0.16222, 0.37763", \
                        "0.033090, 0.034784, 0.039248, 0.050875, 0.081371, 0.16226, 0.37766", \
                        "0.033636, 0.035296, 0.039709, 0.051300, 0.081826, 0.16275, 0.37819", \
                        "0.036013, 0.037608, 0.041917, 0.053395, 0.083923, 0.16489, 0.38040", \
                        "0.042049, 0.043572, 0.047716, 0.058992, 0.089343, 0.17031, 0.38585", \
                        "0.055024, 0.056475, 0.060439, 0.071393, 0.10132, 0.18201, 0.39752", \
                        "0.080663, 0.082053, 0.085926, 0.096638, 0.12606, 0.20615, 0.42134");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049711, 0.048081, 0.043880, 0.032698, 0.0025733, -0.078150, -0.29373", \
                        "0.048825, 0.047202, 0.042992, 0.031798, 0.0016603, -0.079035, -0.29461", \
                        "0.048001, 0.046371, 0.042133, 0.030937, 0.00079406, -0.079921, -0.29546", \
                        "0.047527, 0.045898, 0.041657, 0.030448, 0.00030965, -0.080384, -0.29594", \
                        "0.048884, 0.047256, 0.043012, 0.031802, 0.0016593, -0.079033, -0.29458", \
                        "0.051855, 0.050211, 0.045952, 0.034719, 0.0046006, -0.076072, -0.29163", \
                        "0.057610, 0.055963, 0.051685, 0.040467, 0.010355, -0.070317, -0.28585");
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
                    values ("0.070013, 0.081938, 0.11223, 0.18960, 0.39162, 0.92746, 2.3567", \
                        "0.075638, 0.087492, 0.11772, 0.19508, 0.39716, 0.93309, 2.3622", \
                        "0.089110, 0.10079, 0.13067, 0.20787, 0.41013, 0.94634, 2.3757", \
                        "0.11919, 0.13048, 0.15971, 0.23619, 0.43848, 0.97503, 2.4047", \
                        "0.17793, 0.18924, 0.21776, 0.29281, 0.49389, 1.0303, 2.4603", \
                        "0.29179, 0.30381, 0.33191, 0.40498, 0.60344, 1.1379, 2.5674", \
                        "0.51177, 0.52475, 0.55352, 0.62509, 0.82034, 1.3510, 2.7776");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21417, 0.22001, 0.23292, 0.25926, 0.31327, 0.43820, 0.76349", \
                        "0.21628, 0.22211, 0.23502, 0.26133, 0.31538, 0.44030, 0.76568", \
                        "0.22563, 0.23145, 0.24434, 0.27065, 0.32467, 0.44961, 0.77489", \
                        "0.25269, 0.25849, 0.27136, 0.29764, 0.35168, 0.47662, 0.80193", \
                        "0.30870, 0.31451, 0.32735, 0.35363, 0.40767, 0.53260, 0.85801", \
                        "0.38783, 0.39368, 0.40656, 0.43295, 0.48719, 0.61245, 0.93795", \
                        "0.49515, 0.50098, 0.51388, 0.54035, 0.59462, 0.71989, 1.0460");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049905, 0.064733, 0.10422, 0.21066, 0.49661, 1.2609, 3.3026", \
                        "0.049912, 0.064756, 0.10414, 0.21066, 0.49660, 1.2609, 3.3025", \
                        "0.049962, 0.064788, 0.10423, 0.21068, 0.49641, 1.2610, 3.3024", \
                        "0.050670, 0.065127, 0.10444, 0.21074, 0.49655, 1.2611, 3.3026", \
                        "0.055899, 0.068836, 0.10590, 0.21092, 0.49661, 1.2611, 3.3026", \
                        "0.063862, 0.075797, 0.10956, 0.21136, 0.49694, 1.2611, 3.3026", \
                        "0.070078, 0.081768, 0.11430, 0.21280, 0.49718, 1.2615, 3.3026");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026670, 0.030755, 0.040569, 0.063434, 0.12014, 0.27689, 0.71405", \
                        "0.026674, 0.030779, 0.040577, 0.063453, 0.12012, 0.27689, 0.71397", \
                        "0.026675, 0.030781, 0.040600, 0.063481, 0.12016, 0.27690, 0.71386", \
                        "0.026684, 0.030789, 0.040604, 0.063490, 0.12016, 0.27686, 0.71379", \
                        "0.026695, 0.030812, 0.040622, 0.063513, 0.12017, 0.27695, 0.71402", \
                        "0.026877, 0.031021, 0.040843, 0.063793, 0.12059, 0.27731, 0.71382", \
                        "0.027002, 0.031125, 0.040966, 0.063857, 0.12059, 0.27750, 0.71492");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054321, 0.065596, 0.094806, 0.17092, 0.37199, 0.90736, 2.3363", \
                        "0.056814, 0.067984, 0.097275, 0.17381, 0.37540, 0.91105, 2.3401", \
                        "0.063129, 0.074186, 0.10322, 0.17976, 0.38184, 0.91801, 2.3474", \
                        "0.074506, 0.087415, 0.11787, 0.19376, 0.39569, 0.93230, 2.3622", \
                        "0.097594, 0.11268, 0.14881, 0.23150, 0.43117, 0.96630, 2.3959", \
                        "0.14984, 0.16812, 0.21108, 0.30821, 0.52421, 1.0527, 2.4771", \
                        "0.25563, 0.27933, 0.33413, 0.45316, 0.70971, 1.2720, 2.6799");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015556, 0.018381, 0.025421, 0.043133, 0.089163, 0.21120, 0.53665", \
                        "0.019677, 0.022321, 0.029233, 0.046931, 0.092976, 0.21500, 0.54042", \
                        "0.025923, 0.029720, 0.038187, 0.056075, 0.10203, 0.22398, 0.54941", \
                        "0.031164, 0.036779, 0.049336, 0.074777, 0.12342, 0.24502, 0.57022", \
                        "0.030627, 0.038834, 0.057392, 0.095148, 0.16561, 0.29455, 0.61876", \
                        "0.012043, 0.023801, 0.050848, 0.10669, 0.21110, 0.39555, 0.73294", \
                        "-0.053684, -0.037201, 0.0012384, 0.082294, 0.23628, 0.50914, 0.97880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047518, 0.062614, 0.10283, 0.21010, 0.49651, 1.2611, 3.3025", \
                        "0.047517, 0.062530, 0.10287, 0.21030, 0.49653, 1.2610, 3.3026", \
                        "0.048548, 0.063066, 0.10282, 0.21032, 0.49654, 1.2609, 3.3025", \
                        "0.060977, 0.072804, 0.10819, 0.21058, 0.49658, 1.2611, 3.3024", \
                        "0.082937, 0.096827, 0.13268, 0.22492, 0.49764, 1.2610, 3.3026", \
                        "0.12128, 0.13626, 0.17512, 0.27535, 0.52748, 1.2620, 3.3024", \
                        "0.20235, 0.21806, 0.25943, 0.36756, 0.63792, 1.3203, 3.3027");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013159, 0.016560, 0.025347, 0.048442, 0.11011, 0.27506, 0.71538", \
                        "0.014378, 0.017274, 0.025385, 0.048415, 0.11016, 0.27500, 0.71534", \
                        "0.021406, 0.024147, 0.030583, 0.050137, 0.11016, 0.27504, 0.71541", \
                        "0.034246, 0.038132, 0.046915, 0.065498, 0.11540, 0.27509, 0.71551", \
                        "0.058255, 0.063883, 0.076398, 0.10206, 0.15250, 0.28625, 0.71564", \
                        "0.10489, 0.11343, 0.13189, 0.16834, 0.23756, 0.36857, 0.73433", \
                        "0.19927, 0.21263, 0.24066, 0.29451, 0.39179, 0.57082, 0.91044");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012897, 0.014580, 0.018976, 0.030442, 0.060786, 0.14156, 0.35694", \
                        "0.012662, 0.014335, 0.018750, 0.030255, 0.060701, 0.14153, 0.35693", \
                        "0.012470, 0.014111, 0.018493, 0.030036, 0.060549, 0.14146, 0.35690", \
                        "0.012589, 0.014181, 0.018442, 0.029862, 0.060318, 0.14131, 0.35684", \
                        "0.014412, 0.015826, 0.019761, 0.030699, 0.060651, 0.14134, 0.35683", \
                        "0.020399, 0.021548, 0.024959, 0.035011, 0.063653, 0.14295, 0.35753", \
                        "0.035815, 0.036579, 0.039123, 0.047669, 0.074204, 0.15055, 0.36186");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00069847, -0.00087148, -0.0050592, -0.016391, -0.046625, -0.12730, -0.34292", \
                        "0.00054938, -0.0010240, -0.0052284, -0.016513, -0.046717, -0.12741, -0.34297", \
                        "0.00047729, -0.0010933, -0.0052976, -0.016571, -0.046763, -0.12743, -0.34301", \
                        "0.00092193, -0.00071485, -0.0050259, -0.016406, -0.046681, -0.12743, -0.34298", \
                        "0.0030064, 0.0012227, -0.0033880, -0.015232, -0.045975, -0.12706, -0.34283", \
                        "0.0092116, 0.0072318, 0.0021539, -0.010652, -0.042790, -0.12521, -0.34189", \
                        "0.025001, 0.022795, 0.017131, 0.0029859, -0.031708, -0.11774, -0.33769");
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
                    values ("0.054321, 0.065596, 0.094806, 0.17092, 0.37199, 0.90736, 2.3363", \
                        "0.056814, 0.067984, 0.097275, 0.17381, 0.37540, 0.91105, 2.3401", \
                        "0.063129, 0.074186, 0.10322, 0.17976, 0.38184, 0.91801, 2.3474", \
                        "0.074506, 0.087415, 0.11787, 0.19376, 0.39569, 0.93230, 2.3622", \
                        "0.097594, 0.11268, 0.14881, 0.23150, 0.43117, 0.96630, 2.3959", \
                        "0.14984, 0.16812, 0.21108, 0.30821, 0.52421, 1.0527, 2.4771", \
                        "0.25563, 0.27933, 0.33413, 0.45316, 0.70971, 1.2720, 2.6799");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015556, 0.018381, 0.025421, 0.043133, 0.089163, 0.21120, 0.53665", \
                        "0.019677, 0.022321, 0.029233, 0.046931, 0.092976, 0.21500, 0.54042", \
                        "0.025923, 0.029720, 0.038187, 0.056075, 0.10203, 0.22398, 0.54941", \
                        "0.031164, 0.036779, 0.049336, 0.074777, 0.12342, 0.24502, 0.57022", \
                        "0.030627, 0.038834, 0.057392, 0.095148, 0.16561, 0.29455, 0.61876", \
                        "0.012043, 0.023801, 0.050848, 0.10669, 0.21110, 0.39555, 0.73294", \
                        "-0.053684, -0.037201, 0.0012384, 0.082294, 0.23628, 0.50914, 0.97880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047518, 0.062614, 0.10283, 0.21010, 0.49651, 1.2611, 3.3025", \
                        "0.047517, 0.062530, 0.10287, 0.21030, 0.49653, 1.2610, 3.3026", \
                        "0.048548, 0.063066, 0.10282, 0.21032, 0.49654, 1.2609, 3.3025", \
                        "0.060977, 0.072804, 0.10819, 0.21058, 0.49658, 1.2611, 3.3024", \
                        "0.082937, 0.096827, 0.13268, 0.22492, 0.49764, 1.2610, 3.3026", \
                        "0.12128, 0.13626, 0.17512, 0.27535, 0.52748, 1.2620, 3.3024", \
                        "0.20235, 0.21806, 0.25943, 0.36756, 0.63792, 1.3203, 3.3027");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013159, 0.016560, 0.025347, 0.048442, 0.11011, 0.27506, 0.71538", \
                        "0.014378, 0.017274, 0.025385, 0.048415, 0.11016, 0.27500, 0.71534", \
                        "0.021406, 0.024147, 0.030583, 0.050137, 0.11016, 0.27504, 0.71541", \
                        "0.034246, 0.038132, 0.046915, 0.065498, 0.11540, 0.27509, 0.71551", \
                        "0.058255, 0.063883, 0.076398, 0.10206, 0.15250, 0.28625, 0.71564", \
                        "0.10489, 0.11343, 0.13189, 0.16834, 0.23756, 0.36857, 0.73433", \
                        "0.19927, 0.21263, 0.24066, 0.29451, 0.39179, 0.57082, 0.91044");
                }
            }
        }
    }
}
