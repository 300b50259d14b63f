/* gatelabs standard cells at tt_125C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_125C_1v80_vddl1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v80";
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
        cell_leakage_power : 0.30457;
        leakage_power () {
            value : 0.29790;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.25427;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.34434;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.32178;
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
            capacitance : 0.0048689;
            rise_capacitance : 0.0048689;
            fall_capacitance : 0.0048688;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023604;
            rise_capacitance : 0.0023567;
            fall_capacitance : 0.0023641;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057576;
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
                    values ("0.085440, 0.10064, 0.13928, 0.23940, 0.50312, 1.2051, 3.0787", \
                        "0.089835, 0.10502, 0.14370, 0.24408, 0.50789, 1.2099, 3.0836", \
                        "0.099005, 0.11413, 0.15294, 0.25364, 0.51796, 1.2202, 3.0940", \
                        "0.11489, 0.12984, 0.16844, 0.26932, 0.53419, 1.2369, 3.1108", \
                        "0.13836, 0.15331, 0.19166, 0.29240, 0.55741, 1.2607, 3.1350", \
                        "0.17216, 0.18709, 0.22493, 0.32460, 0.58947, 1.2930, 3.1677", \
                        "0.21713, 0.23279, 0.27027, 0.36822, 0.63108, 1.3341, 3.2089");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23676, 0.24452, 0.26182, 0.29741, 0.37157, 0.54591, 1.0012", \
                        "0.23661, 0.24442, 0.26171, 0.29730, 0.37148, 0.54587, 1.0012", \
                        "0.24435, 0.25209, 0.26934, 0.30489, 0.37908, 0.55345, 1.0087", \
                        "0.26750, 0.27525, 0.29247, 0.32799, 0.40216, 0.57655, 1.0319", \
                        "0.30599, 0.31370, 0.33088, 0.36638, 0.44056, 0.61495, 1.0704", \
                        "0.36337, 0.37112, 0.38846, 0.42426, 0.49910, 0.67427, 1.1297", \
                        "0.46745, 0.47534, 0.49290, 0.52920, 0.60460, 0.78034, 1.2375");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073625, 0.093279, 0.14584, 0.28629, 0.66181, 1.6645, 4.3428", \
                        "0.073621, 0.093197, 0.14572, 0.28616, 0.66178, 1.6646, 4.3428", \
                        "0.073650, 0.093271, 0.14571, 0.28633, 0.66183, 1.6646, 4.3428", \
                        "0.074365, 0.093766, 0.14592, 0.28626, 0.66183, 1.6647, 4.3429", \
                        "0.076195, 0.095188, 0.14703, 0.28674, 0.66169, 1.6647, 4.3428", \
                        "0.081600, 0.098936, 0.14844, 0.28712, 0.66240, 1.6647, 4.3428", \
                        "0.093372, 0.10824, 0.15278, 0.28749, 0.66269, 1.6655, 4.3429");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038048, 0.043575, 0.057062, 0.089106, 0.17061, 0.39611, 1.0190", \
                        "0.038052, 0.043581, 0.057061, 0.089124, 0.17055, 0.39613, 1.0190", \
                        "0.038059, 0.043561, 0.057073, 0.089148, 0.17067, 0.39590, 1.0184", \
                        "0.038040, 0.043601, 0.057073, 0.089124, 0.17067, 0.39596, 1.0192", \
                        "0.038025, 0.043588, 0.057065, 0.089114, 0.17059, 0.39592, 1.0193", \
                        "0.038494, 0.044049, 0.057684, 0.089919, 0.17186, 0.39686, 1.0194", \
                        "0.039346, 0.044988, 0.058631, 0.091005, 0.17271, 0.39807, 1.0204");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024643, 0.026093, 0.029843, 0.039605, 0.065435, 0.13417, 0.31586", \
                        "0.024528, 0.025973, 0.029731, 0.039512, 0.065359, 0.13410, 0.31580", \
                        "0.024683, 0.026118, 0.029881, 0.039705, 0.065598, 0.13437, 0.31609", \
                        "0.025727, 0.027139, 0.030879, 0.040716, 0.066670, 0.13549, 0.31727", \
                        "0.028925, 0.030300, 0.033980, 0.043782, 0.069760, 0.13865, 0.32057", \
                        "0.036775, 0.038093, 0.041693, 0.051383, 0.077314, 0.14626, 0.32846", \
                        "0.054538, 0.055820, 0.059315, 0.068821, 0.094539, 0.16342, 0.34614");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043998, 0.042722, 0.039284, 0.029866, 0.0042559, -0.064479, -0.24815", \
                        "0.042810, 0.041530, 0.038087, 0.028666, 0.0030603, -0.065665, -0.24934", \
                        "0.041816, 0.040531, 0.037075, 0.027643, 0.0020359, -0.066684, -0.25036", \
                        "0.041666, 0.040373, 0.036908, 0.027465, 0.0018529, -0.066866, -0.25053", \
                        "0.042460, 0.041171, 0.037700, 0.028251, 0.0026524, -0.066045, -0.24971", \
                        "0.044902, 0.043604, 0.040124, 0.030664, 0.0050654, -0.063629, -0.24726", \
                        "0.052618, 0.051313, 0.047830, 0.038383, 0.012801, -0.055893, -0.23954");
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
                    values ("0.085440, 0.10064, 0.13928, 0.23940, 0.50312, 1.2051, 3.0787", \
                        "0.089835, 0.10502, 0.14370, 0.24408, 0.50789, 1.2099, 3.0836", \
                        "0.099005, 0.11413, 0.15294, 0.25364, 0.51796, 1.2202, 3.0940", \
                        "0.11489, 0.12984, 0.16844, 0.26932, 0.53419, 1.2369, 3.1108", \
                        "0.13836, 0.15331, 0.19166, 0.29240, 0.55741, 1.2607, 3.1350", \
                        "0.17216, 0.18709, 0.22493, 0.32460, 0.58947, 1.2930, 3.1677", \
                        "0.21713, 0.23279, 0.27027, 0.36822, 0.63108, 1.3341, 3.2089");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23676, 0.24452, 0.26182, 0.29741, 0.37157, 0.54591, 1.0012", \
                        "0.23661, 0.24442, 0.26171, 0.29730, 0.37148, 0.54587, 1.0012", \
                        "0.24435, 0.25209, 0.26934, 0.30489, 0.37908, 0.55345, 1.0087", \
                        "0.26750, 0.27525, 0.29247, 0.32799, 0.40216, 0.57655, 1.0319", \
                        "0.30599, 0.31370, 0.33088, 0.36638, 0.44056, 0.61495, 1.0704", \
                        "0.36337, 0.37112, 0.38846, 0.42426, 0.49910, 0.67427, 1.1297", \
                        "0.46745, 0.47534, 0.49290, 0.52920, 0.60460, 0.78034, 1.2375");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073625, 0.093279, 0.14584, 0.28629, 0.66181, 1.6645, 4.3428", \
                        "0.073621, 0.093197, 0.14572, 0.28616, 0.66178, 1.6646, 4.3428", \
                        "0.073650, 0.093271, 0.14571, 0.28633, 0.66183, 1.6646, 4.3428", \
                        "0.074365, 0.093766, 0.14592, 0.28626, 0.66183, 1.6647, 4.3429", \
                        "0.076195, 0.095188, 0.14703, 0.28674, 0.66169, 1.6647, 4.3428", \
                        "0.081600, 0.098936, 0.14844, 0.28712, 0.66240, 1.6647, 4.3428", \
                        "0.093372, 0.10824, 0.15278, 0.28749, 0.66269, 1.6655, 4.3429");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038048, 0.043575, 0.057062, 0.089106, 0.17061, 0.39611, 1.0190", \
                        "0.038052, 0.043581, 0.057061, 0.089124, 0.17055, 0.39613, 1.0190", \
                        "0.038059, 0.043561, 0.057073, 0.089148, 0.17067, 0.39590, 1.0184", \
                        "0.038040, 0.043601, 0.057073, 0.089124, 0.17067, 0.39596, 1.0192", \
                        "0.038025, 0.043588, 0.057065, 0.089114, 0.17059, 0.39592, 1.0193", \
                        "0.038494, 0.044049, 0.057684, 0.089919, 0.17186, 0.39686, 1.0194", \
                        "0.039346, 0.044988, 0.058631, 0.091005, 0.17271, 0.39807, 1.0204");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078522, 0.093254, 0.13138, 0.23095, 0.49440, 1.1963, 3.0699", \
                        "0.081951, 0.096727, 0.13514, 0.23535, 0.49923, 1.2014, 3.0751", \
                        "0.091105, 0.10576, 0.14410, 0.24459, 0.50920, 1.2118, 3.0857", \
                        "0.11106, 0.12563, 0.16365, 0.26397, 0.52897, 1.2323, 3.1067", \
                        "0.14256, 0.16152, 0.20648, 0.30885, 0.57361, 1.2774, 3.1525", \
                        "0.19757, 0.22230, 0.28002, 0.40623, 0.68017, 1.3828, 3.2579", \
                        "0.30708, 0.33925, 0.41424, 0.57679, 0.91311, 1.6341, 3.5049");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023368, 0.027251, 0.037061, 0.061970, 0.12680, 0.29851, 0.75554", \
                        "0.027834, 0.031690, 0.041495, 0.066437, 0.13131, 0.30303, 0.76012", \
                        "0.038458, 0.042626, 0.052227, 0.077081, 0.14198, 0.31370, 0.77068", \
                        "0.053184, 0.059459, 0.073652, 0.10228, 0.16690, 0.33852, 0.79556", \
                        "0.068976, 0.078450, 0.10004, 0.14397, 0.22474, 0.39596, 0.85276", \
                        "0.078656, 0.092792, 0.12527, 0.19218, 0.31617, 0.52961, 0.98521", \
                        "0.062108, 0.083022, 0.13141, 0.23216, 0.42089, 0.74833, 1.2933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072681, 0.092536, 0.14547, 0.28626, 0.66181, 1.6647, 4.3428", \
                        "0.072642, 0.092581, 0.14556, 0.28624, 0.66173, 1.6646, 4.3429", \
                        "0.072613, 0.092469, 0.14534, 0.28627, 0.66175, 1.6646, 4.3429", \
                        "0.077511, 0.095692, 0.14590, 0.28619, 0.66180, 1.6647, 4.3429", \
                        "0.10319, 0.12049, 0.16375, 0.29176, 0.66178, 1.6646, 4.3429", \
                        "0.14874, 0.16827, 0.21849, 0.33867, 0.67618, 1.6646, 4.3430", \
                        "0.22359, 0.24704, 0.30714, 0.45138, 0.78115, 1.6909, 4.3428");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021143, 0.025819, 0.038310, 0.071522, 0.16033, 0.39636, 1.0256", \
                        "0.020830, 0.025463, 0.038189, 0.071530, 0.16032, 0.39631, 1.0261", \
                        "0.025562, 0.029200, 0.039855, 0.071400, 0.16032, 0.39631, 1.0252", \
                        "0.039775, 0.044177, 0.054609, 0.080039, 0.16103, 0.39658, 1.0261", \
                        "0.064702, 0.071151, 0.085986, 0.11666, 0.18345, 0.39775, 1.0262", \
                        "0.10964, 0.11952, 0.14086, 0.18501, 0.26954, 0.44742, 1.0269", \
                        "0.19223, 0.20718, 0.24066, 0.30589, 0.42666, 0.64715, 1.1251");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012131, 0.013552, 0.017257, 0.026979, 0.052789, 0.12152, 0.30321", \
                        "0.011936, 0.013366, 0.017104, 0.026886, 0.052746, 0.12150, 0.30321", \
                        "0.011764, 0.013176, 0.016907, 0.026729, 0.052657, 0.12146, 0.30321", \
                        "0.011636, 0.013028, 0.016724, 0.026525, 0.052502, 0.12138, 0.30321", \
                        "0.011675, 0.013034, 0.016672, 0.026389, 0.052319, 0.12126, 0.30323", \
                        "0.012853, 0.014082, 0.017491, 0.026894, 0.052501, 0.12125, 0.30336", \
                        "0.017117, 0.018154, 0.021151, 0.029862, 0.054532, 0.12234, 0.30414");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00084824, -0.00049850, -0.0041018, -0.013738, -0.039486, -0.10826, -0.29193", \
                        "0.00072165, -0.00061614, -0.0042048, -0.013826, -0.039565, -0.10833, -0.29200", \
                        "0.00057794, -0.00074951, -0.0043172, -0.013911, -0.039628, -0.10838, -0.29205", \
                        "0.00050388, -0.00082816, -0.0043961, -0.013974, -0.039671, -0.10841, -0.29207", \
                        "0.00079885, -0.00057503, -0.0042208, -0.013878, -0.039620, -0.10839, -0.29207", \
                        "0.0022665, 0.00079488, -0.0030472, -0.013032, -0.039108, -0.10811, -0.29192", \
                        "0.0066649, 0.0050619, 0.00089523, -0.0097390, -0.036776, -0.10671, -0.29117");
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
                    values ("0.078522, 0.093254, 0.13138, 0.23095, 0.49440, 1.1963, 3.0699", \
                        "0.081951, 0.096727, 0.13514, 0.23535, 0.49923, 1.2014, 3.0751", \
                        "0.091105, 0.10576, 0.14410, 0.24459, 0.50920, 1.2118, 3.0857", \
                        "0.11106, 0.12563, 0.16365, 0.26397, 0.52897, 1.2323, 3.1067", \
                        "0.14256, 0.16152, 0.20648, 0.30885, 0.57361, 1.2774, 3.1525", \
                        "0.19757, 0.22230, 0.28002, 0.40623, 0.68017, 1.3828, 3.2579", \
                        "0.30708, 0.33925, 0.41424, 0.57679, 0.91311, 1.6341, 3.5049");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023368, 0.027251, 0.037061, 0.061970, 0.12680, 0.29851, 0.75554", \
                        "0.027834, 0.031690, 0.041495, 0.066437, 0.13131, 0.30303, 0.76012", \
                        "0.038458, 0.042626, 0.052227, 0.077081, 0.14198, 0.31370, 0.77068", \
                        "0.053184, 0.059459, 0.073652, 0.10228, 0.16690, 0.33852, 0.79556", \
                        "0.068976, 0.078450, 0.10004, 0.14397, 0.22474, 0.39596, 0.85276", \
                        "0.078656, 0.092792, 0.12527, 0.19218, 0.31617, 0.52961, 0.98521", \
                        "0.062108, 0.083022, 0.13141, 0.23216, 0.42089, 0.74833, 1.2933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072681, 0.092536, 0.14547, 0.28626, 0.66181, 1.6647, 4.3428", \
                        "0.072642, 0.092581, 0.14556, 0.28624, 0.66173, 1.6646, 4.3429", \
                        "0.072613, 0.092469, 0.14534, 0.28627, 0.66175, 1.6646, 4.3429", \
                        "0.077511, 0.095692, 0.14590, 0.28619, 0.66180, 1.6647, 4.3429", \
                        "0.10319, 0.12049, 0.16375, 0.29176, 0.66178, 1.6646, 4.3429", \
                        "0.14874, 0.16827, 0.21849, 0.33867, 0.67618, 1.6646, 4.3430", \
                        "0.22359, 0.24704, 0.30714, 0.45138, 0.78115, 1.6909, 4.3428");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021143, 0.025819, 0.038310, 0.071522, 0.16033, 0.39636, 1.0256", \
                        "0.020830, 0.025463, 0.038189, 0.071530, 0.16032, 0.39631, 1.0261", \
                        "0.025562, 0.029200, 0.039855, 0.071400, 0.16032, 0.39631, 1.0252", \
                        "0.039775, 0.044177, 0.054609, 0.080039, 0.16103, 0.39658, 1.0261", \
                        "0.064702, 0.071151, 0.085986, 0.11666, 0.18345, 0.39775, 1.0262", \
                        "0.10964, 0.11952, 0.14086, 0.18501, 0.26954, 0.44742, 1.0269", \
                        "0.19223, 0.20718, 0.24066, 0.30589, 0.42666, 0.64715, 1.1251");
                }
            }
        }
    }
}
