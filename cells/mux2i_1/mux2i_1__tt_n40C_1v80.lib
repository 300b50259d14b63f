/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__tt_n40C_1v80") {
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
    operating_conditions ("tt_n40C_1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.018102;
        leakage_power () {
            value : 0.024582;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.027153;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.018772;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.017432;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.014862;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.021342;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0090512;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.011622;
            when : "A0&A1&S";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A0") {
            direction : "input";
            capacitance : 0.0070387;
            rise_capacitance : 0.0070392;
            fall_capacitance : 0.0070382;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0065367;
            rise_capacitance : 0.0065355;
            fall_capacitance : 0.0065379;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0044623;
            rise_capacitance : 0.0044624;
            fall_capacitance : 0.0044622;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.073127;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071515, 0.083981, 0.11629, 0.20007, 0.42091, 1.0085, 2.5763", \
                        "0.075757, 0.088173, 0.12029, 0.20410, 0.42498, 1.0127, 2.5806", \
                        "0.087233, 0.099535, 0.13146, 0.21510, 0.43624, 1.0243, 2.5924", \
                        "0.11799, 0.13022, 0.16199, 0.24529, 0.46642, 1.0548, 2.6234", \
                        "0.18443, 0.20209, 0.23952, 0.32297, 0.54363, 1.1320, 2.7010", \
                        "0.29891, 0.32885, 0.39079, 0.50486, 0.72845, 1.3162, 2.8852", \
                        "0.49594, 0.54709, 0.65206, 0.84034, 1.1519, 1.7459, 3.3141");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053310, 0.059486, 0.072677, 0.10025, 0.16114, 0.31259, 0.71452", \
                        "0.056278, 0.062496, 0.075791, 0.10343, 0.16435, 0.31582, 0.71775", \
                        "0.068537, 0.075124, 0.088839, 0.11682, 0.17786, 0.32938, 0.73129", \
                        "0.097278, 0.10563, 0.12116, 0.15052, 0.21219, 0.36375, 0.76553", \
                        "0.13723, 0.15351, 0.17991, 0.22011, 0.28715, 0.43921, 0.84077", \
                        "0.14992, 0.18954, 0.25405, 0.32960, 0.43049, 0.60240, 1.0034", \
                        "0.089816, 0.14273, 0.25902, 0.45426, 0.64584, 0.90559, 1.3627");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040660, 0.056698, 0.10002, 0.21640, 0.52772, 1.3592, 3.5796", \
                        "0.040654, 0.056746, 0.10020, 0.21662, 0.52780, 1.3592, 3.5794", \
                        "0.040686, 0.056758, 0.10020, 0.21663, 0.52775, 1.3592, 3.5796", \
                        "0.042198, 0.057408, 0.10034, 0.21663, 0.52773, 1.3593, 3.5796", \
                        "0.063814, 0.078124, 0.11250, 0.21823, 0.52775, 1.3593, 3.5797", \
                        "0.11013, 0.13087, 0.17376, 0.26154, 0.53319, 1.3592, 3.5796", \
                        "0.19564, 0.22841, 0.29402, 0.41156, 0.63794, 1.3678, 3.5797");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022604, 0.027201, 0.038240, 0.064767, 0.13433, 0.32904, 0.86050", \
                        "0.022864, 0.027401, 0.038307, 0.064773, 0.13431, 0.32903, 0.86041", \
                        "0.024467, 0.028737, 0.039143, 0.065225, 0.13448, 0.32904, 0.86042", \
                        "0.036445, 0.038024, 0.044853, 0.067864, 0.13535, 0.32918, 0.86053", \
                        "0.082971, 0.080051, 0.077727, 0.088883, 0.14365, 0.33008, 0.86056", \
                        "0.17685, 0.18648, 0.18532, 0.16913, 0.20163, 0.35359, 0.86094", \
                        "0.25004, 0.29533, 0.36989, 0.40116, 0.37530, 0.49998, 0.92168");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012108, 0.013545, 0.017303, 0.027114, 0.053000, 0.12185, 0.30531", \
                        "0.012099, 0.013527, 0.017268, 0.027072, 0.052970, 0.12183, 0.30530", \
                        "0.012038, 0.013449, 0.017163, 0.026951, 0.052879, 0.12179, 0.30529", \
                        "0.011962, 0.013359, 0.017048, 0.026804, 0.052727, 0.12169, 0.30524", \
                        "0.011903, 0.013288, 0.016960, 0.026684, 0.052565, 0.12153, 0.30516", \
                        "0.011876, 0.013248, 0.016901, 0.026608, 0.052445, 0.12136, 0.30503", \
                        "0.011931, 0.013284, 0.016900, 0.026573, 0.052373, 0.12125, 0.30490");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0063333, -0.0076109, -0.011138, -0.020727, -0.046460, -0.11524, -0.29894", \
                        "-0.0064106, -0.0076792, -0.011184, -0.020748, -0.046467, -0.11524, -0.29893", \
                        "-0.0065240, -0.0077903, -0.011269, -0.020792, -0.046482, -0.11524, -0.29893", \
                        "-0.0066161, -0.0079035, -0.011386, -0.020873, -0.046518, -0.11525, -0.29893", \
                        "-0.0066503, -0.0079695, -0.011499, -0.020991, -0.046590, -0.11528, -0.29894", \
                        "-0.0065496, -0.0079181, -0.011524, -0.021089, -0.046689, -0.11534, -0.29896", \
                        "-0.0061681, -0.0075987, -0.011323, -0.021042, -0.046759, -0.11541, -0.29900");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
                sdf_cond : "A1 == 1'b0 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071499, 0.083960, 0.11629, 0.20007, 0.42090, 1.0085, 2.5763", \
                        "0.075744, 0.088164, 0.12028, 0.20410, 0.42498, 1.0127, 2.5806", \
                        "0.087230, 0.099526, 0.13142, 0.21510, 0.43624, 1.0242, 2.5924", \
                        "0.11798, 0.13021, 0.16198, 0.24529, 0.46642, 1.0548, 2.6234", \
                        "0.18442, 0.20209, 0.23952, 0.32297, 0.54363, 1.1320, 2.7010", \
                        "0.29889, 0.32885, 0.39079, 0.50486, 0.72845, 1.3162, 2.8852", \
                        "0.49594, 0.54709, 0.65204, 0.84034, 1.1519, 1.7459, 3.3140");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053275, 0.059412, 0.072628, 0.10021, 0.16111, 0.31256, 0.71440", \
                        "0.056233, 0.062441, 0.075752, 0.10340, 0.16431, 0.31580, 0.71771", \
                        "0.068517, 0.075099, 0.088816, 0.11680, 0.17784, 0.32936, 0.73128", \
                        "0.097225, 0.10563, 0.12116, 0.15052, 0.21219, 0.36375, 0.76552", \
                        "0.13722, 0.15351, 0.17991, 0.22009, 0.28715, 0.43921, 0.84077", \
                        "0.14992, 0.18954, 0.25405, 0.32957, 0.43049, 0.60240, 1.0034", \
                        "0.089813, 0.14273, 0.25902, 0.45426, 0.64584, 0.90559, 1.3627");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040660, 0.056614, 0.099999, 0.21637, 0.52772, 1.3592, 3.5796", \
                        "0.040654, 0.056744, 0.10020, 0.21662, 0.52780, 1.3592, 3.5794", \
                        "0.040539, 0.056758, 0.10020, 0.21663, 0.52769, 1.3591, 3.5796", \
                        "0.042198, 0.057398, 0.10034, 0.21663, 0.52773, 1.3593, 3.5796", \
                        "0.063790, 0.078079, 0.11249, 0.21823, 0.52774, 1.3591, 3.5797", \
                        "0.11010, 0.13087, 0.17376, 0.26154, 0.53319, 1.3592, 3.5796", \
                        "0.19564, 0.22839, 0.29402, 0.41156, 0.63793, 1.3677, 3.5797");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022604, 0.027201, 0.038240, 0.064767, 0.13433, 0.32903, 0.86050", \
                        "0.022864, 0.027401, 0.038303, 0.064759, 0.13431, 0.32901, 0.86027", \
                        "0.024467, 0.028734, 0.039143, 0.065225, 0.13446, 0.32904, 0.86042", \
                        "0.036445, 0.038024, 0.044845, 0.067809, 0.13535, 0.32916, 0.86053", \
                        "0.082971, 0.080049, 0.077727, 0.088883, 0.14365, 0.33008, 0.86056", \
                        "0.17684, 0.18648, 0.18532, 0.16913, 0.20163, 0.35359, 0.86094", \
                        "0.25003, 0.29533, 0.36989, 0.40116, 0.37530, 0.49998, 0.92168");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!S";
                sdf_cond : "A1 == 1'b1 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071515, 0.083981, 0.11629, 0.20007, 0.42091, 1.0085, 2.5763", \
                        "0.075757, 0.088173, 0.12029, 0.20410, 0.42498, 1.0127, 2.5806", \
                        "0.087233, 0.099535, 0.13146, 0.21510, 0.43623, 1.0243, 2.5923", \
                        "0.11799, 0.13022, 0.16199, 0.24529, 0.46642, 1.0548, 2.6234", \
                        "0.18443, 0.20209, 0.23952, 0.32297, 0.54363, 1.1320, 2.7010", \
                        "0.29891, 0.32880, 0.39079, 0.50484, 0.72845, 1.3162, 2.8852", \
                        "0.49594, 0.54709, 0.65206, 0.84034, 1.1519, 1.7459, 3.3141");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053310, 0.059486, 0.072677, 0.10025, 0.16114, 0.31259, 0.71452", \
                        "0.056278, 0.062496, 0.075791, 0.10343, 0.16435, 0.31582, 0.71775", \
                        "0.068537, 0.075124, 0.088839, 0.11682, 0.17786, 0.32938, 0.73129", \
                        "0.097278, 0.10563, 0.12116, 0.15051, 0.21219, 0.36370, 0.76553", \
                        "0.13723, 0.15351, 0.17990, 0.22011, 0.28715, 0.43921, 0.84077", \
                        "0.14992, 0.18954, 0.25405, 0.32960, 0.43049, 0.60240, 1.0034", \
                        "0.089816, 0.14273, 0.25902, 0.45426, 0.64584, 0.90559, 1.3627");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040655, 0.056698, 0.10002, 0.21640, 0.52771, 1.3592, 3.5796", \
                        "0.040649, 0.056746, 0.10020, 0.21662, 0.52780, 1.3592, 3.5794", \
                        "0.040686, 0.056758, 0.10007, 0.21663, 0.52775, 1.3592, 3.5796", \
                        "0.042198, 0.057408, 0.10034, 0.21650, 0.52772, 1.3593, 3.5796", \
                        "0.063814, 0.078124, 0.11250, 0.21821, 0.52775, 1.3593, 3.5796", \
                        "0.11013, 0.13082, 0.17375, 0.26147, 0.53318, 1.3592, 3.5796", \
                        "0.19564, 0.22841, 0.29402, 0.41155, 0.63794, 1.3678, 3.5794");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022569, 0.027194, 0.038195, 0.064737, 0.13431, 0.32904, 0.86046", \
                        "0.022863, 0.027386, 0.038307, 0.064773, 0.13429, 0.32903, 0.86041", \
                        "0.024436, 0.028737, 0.039123, 0.065211, 0.13448, 0.32901, 0.86027", \
                        "0.036393, 0.038017, 0.044853, 0.067864, 0.13534, 0.32918, 0.86053", \
                        "0.082960, 0.080051, 0.077707, 0.088879, 0.14365, 0.33007, 0.86056", \
                        "0.17685, 0.18647, 0.18532, 0.16910, 0.20162, 0.35358, 0.86094", \
                        "0.25004, 0.29533, 0.36988, 0.40116, 0.37530, 0.49997, 0.92167");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066928, 0.079483, 0.11181, 0.19567, 0.41653, 1.0041, 2.5720", \
                        "0.071517, 0.083910, 0.11610, 0.19996, 0.42102, 1.0087, 2.5767", \
                        "0.083530, 0.095776, 0.12769, 0.21145, 0.43280, 1.0210, 2.5892", \
                        "0.11536, 0.12755, 0.15926, 0.24265, 0.46393, 1.0526, 2.6213", \
                        "0.18195, 0.19986, 0.23770, 0.32114, 0.54189, 1.1305, 2.6998", \
                        "0.29644, 0.32658, 0.38902, 0.50349, 0.72720, 1.3151, 2.8844", \
                        "0.49348, 0.54495, 0.65029, 0.83903, 1.1509, 1.7449, 3.3133");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061608, 0.067853, 0.081249, 0.10916, 0.17045, 0.32209, 0.72403", \
                        "0.063608, 0.069935, 0.083418, 0.11139, 0.17271, 0.32439, 0.72628", \
                        "0.074382, 0.080908, 0.094699, 0.12292, 0.18434, 0.33598, 0.73794", \
                        "0.10264, 0.11044, 0.12573, 0.15514, 0.21715, 0.36890, 0.77068", \
                        "0.14339, 0.15887, 0.18473, 0.22457, 0.29158, 0.44387, 0.84561", \
                        "0.15582, 0.19554, 0.25954, 0.33548, 0.43632, 0.60761, 1.0088", \
                        "0.092382, 0.14578, 0.26304, 0.46027, 0.65468, 0.91412, 1.3694");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040149, 0.056279, 0.099749, 0.21625, 0.52765, 1.3591, 3.5795", \
                        "0.040084, 0.056239, 0.099682, 0.21636, 0.52766, 1.3591, 3.5794", \
                        "0.040079, 0.056275, 0.099663, 0.21641, 0.52764, 1.3590, 3.5794", \
                        "0.042500, 0.057347, 0.10004, 0.21641, 0.52767, 1.3591, 3.5795", \
                        "0.065102, 0.079189, 0.11305, 0.21831, 0.52756, 1.3591, 3.5795", \
                        "0.11105, 0.13197, 0.17484, 0.26167, 0.53322, 1.3592, 3.5794", \
                        "0.19703, 0.22947, 0.29498, 0.41232, 0.63802, 1.3674, 3.5795");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023102, 0.027704, 0.038810, 0.065477, 0.13502, 0.32940, 0.86060", \
                        "0.023326, 0.027861, 0.038859, 0.065486, 0.13502, 0.32931, 0.86059", \
                        "0.024411, 0.028701, 0.039434, 0.065779, 0.13512, 0.32938, 0.86061", \
                        "0.034100, 0.036222, 0.044020, 0.068032, 0.13593, 0.32947, 0.86077", \
                        "0.080173, 0.077451, 0.075885, 0.088132, 0.14357, 0.33044, 0.86072", \
                        "0.17850, 0.18743, 0.18551, 0.16916, 0.20143, 0.35308, 0.86120", \
                        "0.25259, 0.29821, 0.37326, 0.40564, 0.37877, 0.49851, 0.91982");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0096796, 0.011132, 0.014910, 0.024736, 0.050628, 0.11948, 0.30294", \
                        "0.0096544, 0.011091, 0.014848, 0.024672, 0.050588, 0.11946, 0.30294", \
                        "0.0095704, 0.010987, 0.014713, 0.024525, 0.050480, 0.11941, 0.30292", \
                        "0.0094864, 0.010886, 0.014582, 0.024351, 0.050302, 0.11929, 0.30287", \
                        "0.0094229, 0.010810, 0.014485, 0.024216, 0.050111, 0.11911, 0.30277", \
                        "0.0093944, 0.010767, 0.014421, 0.024131, 0.049976, 0.11891, 0.30261", \
                        "0.0094515, 0.010803, 0.014421, 0.024094, 0.049896, 0.11878, 0.30245");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0039188, -0.0051925, -0.0087065, -0.018280, -0.044005, -0.11278, -0.29648", \
                        "-0.0039852, -0.0052539, -0.0087512, -0.018304, -0.044016, -0.11279, -0.29648", \
                        "-0.0040916, -0.0053610, -0.0088389, -0.018356, -0.044039, -0.11280, -0.29648", \
                        "-0.0041603, -0.0054530, -0.0089430, -0.018434, -0.044079, -0.11281, -0.29649", \
                        "-0.0041703, -0.0054955, -0.0090320, -0.018536, -0.044148, -0.11284, -0.29650", \
                        "-0.0040628, -0.0054336, -0.0090432, -0.018619, -0.044236, -0.11290, -0.29653", \
                        "-0.0036798, -0.0051121, -0.0088380, -0.018560, -0.044289, -0.11296, -0.29656");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&S";
                sdf_cond : "A0 == 1'b0 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066928, 0.079468, 0.11180, 0.19566, 0.41651, 1.0041, 2.5720", \
                        "0.071502, 0.083893, 0.11609, 0.19995, 0.42100, 1.0087, 2.5767", \
                        "0.083519, 0.095764, 0.12769, 0.21144, 0.43280, 1.0210, 2.5892", \
                        "0.11535, 0.12755, 0.15925, 0.24265, 0.46392, 1.0526, 2.6213", \
                        "0.18194, 0.19986, 0.23770, 0.32114, 0.54188, 1.1305, 2.6998", \
                        "0.29644, 0.32657, 0.38902, 0.50349, 0.72719, 1.3151, 2.8844", \
                        "0.49348, 0.54495, 0.65027, 0.83903, 1.1509, 1.7449, 3.3133");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061595, 0.067832, 0.081243, 0.10915, 0.17045, 0.32209, 0.72401", \
                        "0.063608, 0.069919, 0.083403, 0.11138, 0.17270, 0.32439, 0.72628", \
                        "0.074377, 0.080897, 0.094691, 0.12291, 0.18433, 0.33597, 0.73794", \
                        "0.10264, 0.11044, 0.12573, 0.15514, 0.21714, 0.36890, 0.77067", \
                        "0.14338, 0.15887, 0.18473, 0.22457, 0.29158, 0.44387, 0.84561", \
                        "0.15582, 0.19554, 0.25954, 0.33548, 0.43632, 0.60761, 1.0087", \
                        "0.092381, 0.14578, 0.26304, 0.46027, 0.65468, 0.91412, 1.3694");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040094, 0.056278, 0.099749, 0.21625, 0.52765, 1.3591, 3.5795", \
                        "0.040084, 0.056236, 0.099682, 0.21636, 0.52766, 1.3591, 3.5794", \
                        "0.040060, 0.056266, 0.099637, 0.21641, 0.52762, 1.3590, 3.5794", \
                        "0.042376, 0.057347, 0.10004, 0.21622, 0.52766, 1.3590, 3.5795", \
                        "0.065083, 0.079183, 0.11304, 0.21831, 0.52756, 1.3591, 3.5795", \
                        "0.11099, 0.13191, 0.17484, 0.26167, 0.53322, 1.3592, 3.5794", \
                        "0.19703, 0.22945, 0.29497, 0.41232, 0.63790, 1.3674, 3.5795");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023102, 0.027701, 0.038810, 0.065477, 0.13502, 0.32940, 0.86060", \
                        "0.023300, 0.027861, 0.038859, 0.065486, 0.13501, 0.32931, 0.86059", \
                        "0.024411, 0.028699, 0.039422, 0.065777, 0.13512, 0.32938, 0.86060", \
                        "0.034100, 0.036217, 0.044015, 0.068028, 0.13593, 0.32947, 0.86077", \
                        "0.080173, 0.077451, 0.075883, 0.088132, 0.14357, 0.33044, 0.86054", \
                        "0.17850, 0.18743, 0.18545, 0.16916, 0.20143, 0.35308, 0.86120", \
                        "0.25259, 0.29821, 0.37326, 0.40564, 0.37877, 0.49850, 0.91982");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&S";
                sdf_cond : "A0 == 1'b1 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066927, 0.079483, 0.11181, 0.19567, 0.41653, 1.0041, 2.5720", \
                        "0.071517, 0.083910, 0.11610, 0.19996, 0.42102, 1.0087, 2.5767", \
                        "0.083530, 0.095776, 0.12769, 0.21145, 0.43280, 1.0210, 2.5892", \
                        "0.11536, 0.12755, 0.15926, 0.24263, 0.46393, 1.0526, 2.6213", \
                        "0.18195, 0.19986, 0.23770, 0.32106, 0.54189, 1.1305, 2.6997", \
                        "0.29641, 0.32658, 0.38902, 0.50349, 0.72720, 1.3151, 2.8844", \
                        "0.49348, 0.54495, 0.65029, 0.83903, 1.1509, 1.7449, 3.3133");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061608, 0.067853, 0.081249, 0.10916, 0.17045, 0.32209, 0.72403", \
                        "0.063596, 0.069935, 0.083418, 0.11139, 0.17271, 0.32439, 0.72628", \
                        "0.074382, 0.080908, 0.094699, 0.12292, 0.18434, 0.33598, 0.73794", \
                        "0.10264, 0.11044, 0.12573, 0.15514, 0.21715, 0.36890, 0.77068", \
                        "0.14339, 0.15878, 0.18473, 0.22457, 0.29158, 0.44387, 0.84559", \
                        "0.15582, 0.19554, 0.25948, 0.33546, 0.43632, 0.60761, 1.0088", \
                        "0.092382, 0.14578, 0.26304, 0.46027, 0.65468, 0.91412, 1.3694");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040149, 0.056279, 0.099748, 0.21624, 0.52765, 1.3591, 3.5795", \
                        "0.040080, 0.056239, 0.099675, 0.21636, 0.52766, 1.3590, 3.5793", \
                        "0.040079, 0.056275, 0.099663, 0.21640, 0.52764, 1.3590, 3.5794", \
                        "0.042500, 0.057302, 0.099983, 0.21641, 0.52767, 1.3591, 3.5795", \
                        "0.065102, 0.079189, 0.11305, 0.21827, 0.52753, 1.3591, 3.5794", \
                        "0.11105, 0.13197, 0.17484, 0.26166, 0.53319, 1.3592, 3.5794", \
                        "0.19703, 0.22947, 0.29498, 0.41230, 0.63802, 1.3673, 3.5795");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023091, 0.027704, 0.038798, 0.065468, 0.13501, 0.32940, 0.86050", \
                        "0.023326, 0.027851, 0.038843, 0.065476, 0.13502, 0.32930, 0.86059", \
                        "0.024348, 0.028701, 0.039434, 0.065779, 0.13511, 0.32938, 0.86061", \
                        "0.034099, 0.036222, 0.044020, 0.068032, 0.13592, 0.32946, 0.86077", \
                        "0.080172, 0.077432, 0.075885, 0.088125, 0.14357, 0.33043, 0.86072", \
                        "0.17848, 0.18743, 0.18551, 0.16915, 0.20143, 0.35308, 0.86113", \
                        "0.25259, 0.29821, 0.37326, 0.40564, 0.37877, 0.49851, 0.91979");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15214, 0.16457, 0.19662, 0.28026, 0.50157, 1.0902, 2.6588", \
                        "0.15742, 0.16983, 0.20190, 0.28549, 0.50682, 1.0955, 2.6642", \
                        "0.17156, 0.18398, 0.21605, 0.29971, 0.52092, 1.1096, 2.6784", \
                        "0.20630, 0.21871, 0.25084, 0.33453, 0.55566, 1.1442, 2.7130", \
                        "0.28650, 0.29894, 0.33106, 0.41473, 0.63586, 1.2241, 2.7928", \
                        "0.43310, 0.44561, 0.47791, 0.56183, 0.78301, 1.3711, 2.9397", \
                        "0.68363, 0.69621, 0.72864, 0.81315, 1.0347, 1.6229, 3.1913");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097915, 0.10401, 0.11720, 0.14470, 0.20547, 0.35692, 0.75871", \
                        "0.10325, 0.10935, 0.12254, 0.15004, 0.21082, 0.36228, 0.76412", \
                        "0.11726, 0.12336, 0.13657, 0.16408, 0.22485, 0.37630, 0.77821", \
                        "0.15158, 0.15767, 0.17090, 0.19845, 0.25923, 0.41071, 0.81258", \
                        "0.22920, 0.23576, 0.24946, 0.27741, 0.33842, 0.48988, 0.89180", \
                        "0.36880, 0.37715, 0.39407, 0.42601, 0.49028, 0.64280, 1.0445", \
                        "0.60884, 0.62015, 0.64268, 0.68331, 0.75567, 0.91120, 1.3139");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041456, 0.057444, 0.10062, 0.21682, 0.52774, 1.3593, 3.5796", \
                        "0.041494, 0.057487, 0.10062, 0.21679, 0.52769, 1.3593, 3.5796", \
                        "0.041490, 0.057488, 0.10069, 0.21681, 0.52782, 1.3592, 3.5796", \
                        "0.041437, 0.057368, 0.10059, 0.21681, 0.52773, 1.3593, 3.5795", \
                        "0.042080, 0.057700, 0.10047, 0.21689, 0.52767, 1.3592, 3.5796", \
                        "0.046178, 0.060539, 0.10176, 0.21727, 0.52824, 1.3593, 3.5796", \
                        "0.057702, 0.070383, 0.10710, 0.21823, 0.52894, 1.3601, 3.5797");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023073, 0.027628, 0.038712, 0.065371, 0.13496, 0.32938, 0.86071", \
                        "0.023091, 0.027630, 0.038717, 0.065373, 0.13495, 0.32936, 0.86072", \
                        "0.023049, 0.027640, 0.038732, 0.065381, 0.13497, 0.32931, 0.86062", \
                        "0.023321, 0.027902, 0.038859, 0.065462, 0.13497, 0.32931, 0.86065", \
                        "0.024757, 0.029036, 0.039444, 0.065211, 0.13470, 0.32934, 0.86057", \
                        "0.033848, 0.038535, 0.049040, 0.073499, 0.13975, 0.33055, 0.86056", \
                        "0.049320, 0.055015, 0.067230, 0.092448, 0.15314, 0.33570, 0.86207");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022454, 0.023858, 0.027561, 0.037335, 0.063286, 0.13227, 0.31582", \
                        "0.022273, 0.023678, 0.027383, 0.037157, 0.063105, 0.13210, 0.31565", \
                        "0.022115, 0.023522, 0.027228, 0.037004, 0.062944, 0.13193, 0.31550", \
                        "0.022015, 0.023423, 0.027131, 0.036911, 0.062840, 0.13181, 0.31539", \
                        "0.021957, 0.023364, 0.027072, 0.036852, 0.062776, 0.13172, 0.31531", \
                        "0.021949, 0.023355, 0.027063, 0.036847, 0.062763, 0.13170, 0.31529", \
                        "0.022090, 0.023491, 0.027193, 0.036979, 0.062892, 0.13183, 0.31547");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0082520, 0.0069424, 0.0033752, -0.0062528, -0.032012, -0.10081, -0.28451", \
                        "0.0080753, 0.0067669, 0.0032041, -0.0064192, -0.032177, -0.10097, -0.28468", \
                        "0.0079227, 0.0066169, 0.0030582, -0.0065575, -0.032313, -0.10111, -0.28481", \
                        "0.0078020, 0.0064939, 0.0029436, -0.0066552, -0.032399, -0.10119, -0.28489", \
                        "0.0077005, 0.0063894, 0.0028461, -0.0067297, -0.032442, -0.10122, -0.28491", \
                        "0.0076829, 0.0063660, 0.0028185, -0.0067407, -0.032432, -0.10119, -0.28487", \
                        "0.0078541, 0.0065223, 0.0029642, -0.0065987, -0.032275, -0.10102, -0.28469");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15214, 0.16457, 0.19662, 0.28026, 0.50157, 1.0902, 2.6588", \
                        "0.15742, 0.16983, 0.20190, 0.28549, 0.50682, 1.0955, 2.6642", \
                        "0.17156, 0.18398, 0.21605, 0.29971, 0.52092, 1.1096, 2.6784", \
                        "0.20630, 0.21871, 0.25084, 0.33453, 0.55566, 1.1442, 2.7130", \
                        "0.28650, 0.29894, 0.33106, 0.41473, 0.63586, 1.2241, 2.7928", \
                        "0.43310, 0.44561, 0.47791, 0.56183, 0.78301, 1.3711, 2.9397", \
                        "0.68363, 0.69621, 0.72864, 0.81315, 1.0347, 1.6229, 3.1913");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.083143, 0.089416, 0.10290, 0.13085, 0.19215, 0.34384, 0.74573", \
                        "0.088270, 0.094544, 0.10803, 0.13599, 0.19730, 0.34900, 0.75092", \
                        "0.10071, 0.10697, 0.12044, 0.14843, 0.20977, 0.36149, 0.76342", \
                        "0.13113, 0.13745, 0.15103, 0.17913, 0.24055, 0.39231, 0.79427", \
                        "0.17107, 0.17737, 0.19095, 0.21898, 0.28028, 0.43203, 0.83405", \
                        "0.21077, 0.21712, 0.23074, 0.25890, 0.32030, 0.47172, 0.87343", \
                        "0.23708, 0.24352, 0.25728, 0.28559, 0.34718, 0.49876, 0.90045");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041456, 0.057444, 0.10062, 0.21682, 0.52774, 1.3593, 3.5796", \
                        "0.041494, 0.057487, 0.10062, 0.21679, 0.52769, 1.3593, 3.5796", \
                        "0.041490, 0.057488, 0.10069, 0.21681, 0.52782, 1.3592, 3.5796", \
                        "0.041437, 0.057368, 0.10059, 0.21681, 0.52773, 1.3593, 3.5794", \
                        "0.041449, 0.057415, 0.10047, 0.21689, 0.52767, 1.3592, 3.5796", \
                        "0.041941, 0.058082, 0.10137, 0.21724, 0.52775, 1.3592, 3.5796", \
                        "0.042772, 0.058819, 0.10222, 0.21823, 0.52867, 1.3596, 3.5797");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023073, 0.027628, 0.038712, 0.065371, 0.13496, 0.32938, 0.86071", \
                        "0.023091, 0.027630, 0.038717, 0.065373, 0.13495, 0.32936, 0.86072", \
                        "0.023049, 0.027640, 0.038732, 0.065381, 0.13497, 0.32931, 0.86062", \
                        "0.023321, 0.027902, 0.038859, 0.065462, 0.13497, 0.32931, 0.86065", \
                        "0.023161, 0.027737, 0.038672, 0.065139, 0.13470, 0.32934, 0.86057", \
                        "0.023359, 0.027888, 0.038891, 0.065369, 0.13472, 0.32865, 0.86049", \
                        "0.023844, 0.028394, 0.039277, 0.065731, 0.13504, 0.32905, 0.85985");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067782, 0.079805, 0.11103, 0.19331, 0.41271, 0.99945, 2.5670", \
                        "0.072820, 0.084860, 0.11613, 0.19855, 0.41801, 1.0048, 2.5722", \
                        "0.084493, 0.096536, 0.12791, 0.21056, 0.43030, 1.0171, 2.5845", \
                        "0.10567, 0.11781, 0.14927, 0.23208, 0.45214, 1.0391, 2.6064", \
                        "0.13480, 0.14704, 0.17869, 0.26192, 0.48218, 1.0693, 2.6368", \
                        "0.16945, 0.18213, 0.21394, 0.29709, 0.51786, 1.1051, 2.6728", \
                        "0.19155, 0.20642, 0.23991, 0.32300, 0.54347, 1.1313, 2.6990");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097915, 0.10401, 0.11720, 0.14470, 0.20547, 0.35692, 0.75871", \
                        "0.10325, 0.10935, 0.12254, 0.15004, 0.21082, 0.36228, 0.76412", \
                        "0.11726, 0.12336, 0.13657, 0.16408, 0.22485, 0.37630, 0.77821", \
                        "0.15158, 0.15767, 0.17090, 0.19845, 0.25923, 0.41071, 0.81258", \
                        "0.22920, 0.23576, 0.24946, 0.27741, 0.33842, 0.48988, 0.89180", \
                        "0.36880, 0.37715, 0.39407, 0.42601, 0.49028, 0.64280, 1.0445", \
                        "0.60884, 0.62015, 0.64268, 0.68331, 0.75567, 0.91120, 1.3139");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040100, 0.056254, 0.099863, 0.21638, 0.52749, 1.3591, 3.5795", \
                        "0.040134, 0.056357, 0.099872, 0.21640, 0.52760, 1.3590, 3.5793", \
                        "0.040133, 0.056322, 0.099871, 0.21639, 0.52763, 1.3591, 3.5795", \
                        "0.040842, 0.056751, 0.099895, 0.21638, 0.52766, 1.3591, 3.5795", \
                        "0.042080, 0.057700, 0.10047, 0.21662, 0.52764, 1.3590, 3.5795", \
                        "0.046178, 0.060539, 0.10176, 0.21727, 0.52824, 1.3593, 3.5794", \
                        "0.057702, 0.070383, 0.10710, 0.21802, 0.52894, 1.3601, 3.5797");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022498, 0.027008, 0.037995, 0.064512, 0.13412, 0.32890, 0.86051", \
                        "0.022504, 0.027043, 0.037996, 0.064480, 0.13412, 0.32889, 0.86046", \
                        "0.022505, 0.027007, 0.038004, 0.064490, 0.13411, 0.32894, 0.86039", \
                        "0.022515, 0.027028, 0.037975, 0.064453, 0.13410, 0.32888, 0.86043", \
                        "0.024757, 0.029036, 0.039444, 0.065211, 0.13439, 0.32897, 0.86039", \
                        "0.033848, 0.038535, 0.049040, 0.073499, 0.13975, 0.33055, 0.86056", \
                        "0.049320, 0.055015, 0.067230, 0.092448, 0.15314, 0.33570, 0.86207");
                }
            }
        }
    }
}
