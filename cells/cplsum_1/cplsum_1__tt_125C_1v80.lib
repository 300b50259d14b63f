/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__tt_125C_1v80") {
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
    operating_conditions ("tt_125C_1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80";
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.55570;
        leakage_power () {
            value : 0.58391;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.84232;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.40926;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.38733;
            when : "CIN&H";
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
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0091863;
            rise_capacitance : 0.0057784;
            fall_capacitance : 0.012594;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0011694;
            rise_capacitance : 0.0011695;
            fall_capacitance : 0.0011693;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0011419;
            rise_capacitance : 0.0011422;
            fall_capacitance : 0.0011416;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.056676;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23659, 0.25653, 0.30820, 0.44162, 0.79377, 1.7386, 4.2709", \
                        "0.24045, 0.26041, 0.31220, 0.44585, 0.79814, 1.7429, 4.2751", \
                        "0.24911, 0.26908, 0.32091, 0.45492, 0.80757, 1.7522, 4.2841", \
                        "0.26731, 0.28720, 0.33900, 0.47360, 0.82729, 1.7721, 4.3034", \
                        "0.31776, 0.33765, 0.38948, 0.52435, 0.87889, 1.8236, 4.3535", \
                        "0.45940, 0.47857, 0.52498, 0.65078, 1.0068, 1.9505, 4.4770", \
                        "0.83336, 0.85983, 0.92470, 1.0711, 1.3725, 2.2456, 4.7693");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16698, 0.17811, 0.20655, 0.27726, 0.44861, 0.85697, 1.8177", \
                        "0.17143, 0.18259, 0.21107, 0.28176, 0.45311, 0.86144, 1.8221", \
                        "0.18284, 0.19404, 0.22259, 0.29327, 0.46460, 0.87296, 1.8336", \
                        "0.21051, 0.22178, 0.25045, 0.32129, 0.49260, 0.90073, 1.8613", \
                        "0.26692, 0.27837, 0.30727, 0.37852, 0.54993, 0.95816, 1.9190", \
                        "0.36177, 0.37324, 0.40237, 0.47387, 0.64562, 1.0538, 2.0145", \
                        "0.53077, 0.54249, 0.57203, 0.64418, 0.81657, 1.2247, 2.1854");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12881, 0.14878, 0.20124, 0.34270, 0.72179, 1.7367, 4.4478", \
                        "0.12879, 0.14870, 0.20138, 0.34252, 0.72192, 1.7367, 4.4478", \
                        "0.12882, 0.14878, 0.20137, 0.34270, 0.72193, 1.7366, 4.4477", \
                        "0.12889, 0.14878, 0.20147, 0.34272, 0.72193, 1.7368, 4.4478", \
                        "0.12948, 0.14897, 0.20131, 0.34279, 0.72202, 1.7368, 4.4478", \
                        "0.13729, 0.15369, 0.20466, 0.34410, 0.72211, 1.7367, 4.4480", \
                        "0.17388, 0.19737, 0.25312, 0.37922, 0.72650, 1.7367, 4.4481");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.085606, 0.096430, 0.12411, 0.19140, 0.34931, 0.72012, 1.6153", \
                        "0.085580, 0.096452, 0.12410, 0.19138, 0.34930, 0.72004, 1.6153", \
                        "0.085536, 0.096378, 0.12408, 0.19136, 0.34928, 0.71992, 1.6149", \
                        "0.086746, 0.096829, 0.12400, 0.19130, 0.34925, 0.71996, 1.6151", \
                        "0.099494, 0.10917, 0.13461, 0.19935, 0.35363, 0.72174, 1.6162", \
                        "0.13138, 0.14054, 0.16367, 0.22237, 0.37321, 0.73507, 1.6228", \
                        "0.19917, 0.21095, 0.23754, 0.29518, 0.42972, 0.77413, 1.6494");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036019, 0.038829, 0.046127, 0.064773, 0.11781, 0.26504, 0.65747", \
                        "0.035907, 0.038697, 0.045954, 0.064597, 0.11780, 0.26501, 0.65743", \
                        "0.036425, 0.039167, 0.046341, 0.064933, 0.11794, 0.26514, 0.65752", \
                        "0.039197, 0.041874, 0.048933, 0.067408, 0.11905, 0.26627, 0.65861", \
                        "0.047644, 0.050361, 0.057448, 0.075918, 0.12428, 0.27141, 0.66362", \
                        "0.067088, 0.070181, 0.078073, 0.097598, 0.14666, 0.28631, 0.67810", \
                        "0.10980, 0.11344, 0.12270, 0.14536, 0.19882, 0.32914, 0.71406");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023736, 0.022345, 0.018658, 0.0088980, -0.016956, -0.085760, -0.26939", \
                        "0.023631, 0.022247, 0.018563, 0.0088044, -0.017053, -0.085857, -0.26949", \
                        "0.023571, 0.022190, 0.018516, 0.0087614, -0.017100, -0.085913, -0.26955", \
                        "0.023636, 0.022265, 0.018606, 0.0088851, -0.016980, -0.085807, -0.26945", \
                        "0.024178, 0.022813, 0.019176, 0.0094692, -0.016389, -0.085210, -0.26889", \
                        "0.026078, 0.024709, 0.021064, 0.011361, -0.014498, -0.083393, -0.26707", \
                        "0.031326, 0.029937, 0.026250, 0.016494, -0.0094143, -0.078387, -0.26220");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!H";
                sdf_cond : "H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23659, 0.25653, 0.30820, 0.44162, 0.79377, 1.7386, 4.2709", \
                        "0.24045, 0.26041, 0.31220, 0.44585, 0.79814, 1.7429, 4.2751", \
                        "0.24911, 0.26908, 0.32091, 0.45492, 0.80757, 1.7522, 4.2841", \
                        "0.26731, 0.28720, 0.33900, 0.47360, 0.82729, 1.7721, 4.3034", \
                        "0.31776, 0.33765, 0.38948, 0.52435, 0.87889, 1.8236, 4.3535", \
                        "0.43904, 0.45998, 0.51359, 0.65078, 1.0068, 1.9505, 4.4770", \
                        "0.68908, 0.71229, 0.77149, 0.91964, 1.2917, 2.2456, 4.7693");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16698, 0.17811, 0.20655, 0.27726, 0.44861, 0.85697, 1.8177", \
                        "0.17143, 0.18259, 0.21107, 0.28176, 0.45311, 0.86144, 1.8221", \
                        "0.18284, 0.19404, 0.22259, 0.29327, 0.46460, 0.87296, 1.8336", \
                        "0.21051, 0.22178, 0.25045, 0.32129, 0.49260, 0.90073, 1.8613", \
                        "0.26692, 0.27837, 0.30727, 0.37852, 0.54993, 0.95816, 1.9190", \
                        "0.36177, 0.37324, 0.40237, 0.47387, 0.64562, 1.0538, 2.0145", \
                        "0.53077, 0.54249, 0.57203, 0.64418, 0.81657, 1.2247, 2.1854");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12881, 0.14878, 0.20124, 0.34270, 0.72179, 1.7367, 4.4478", \
                        "0.12879, 0.14870, 0.20138, 0.34252, 0.72192, 1.7367, 4.4478", \
                        "0.12882, 0.14878, 0.20137, 0.34270, 0.72193, 1.7366, 4.4477", \
                        "0.12889, 0.14878, 0.20147, 0.34272, 0.72193, 1.7368, 4.4478", \
                        "0.12948, 0.14897, 0.20131, 0.34279, 0.72202, 1.7368, 4.4478", \
                        "0.13388, 0.15292, 0.20466, 0.34410, 0.72211, 1.7367, 4.4480", \
                        "0.14105, 0.16089, 0.21279, 0.35176, 0.72650, 1.7367, 4.4481");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.085606, 0.096430, 0.12411, 0.19140, 0.34931, 0.72012, 1.6153", \
                        "0.085580, 0.096452, 0.12410, 0.19138, 0.34930, 0.72004, 1.6153", \
                        "0.085536, 0.096378, 0.12408, 0.19136, 0.34928, 0.71992, 1.6149", \
                        "0.085528, 0.096386, 0.12400, 0.19130, 0.34925, 0.71996, 1.6151", \
                        "0.086422, 0.097141, 0.12458, 0.19168, 0.34945, 0.72004, 1.6149", \
                        "0.088991, 0.099299, 0.12621, 0.19258, 0.35010, 0.72049, 1.6156", \
                        "0.095344, 0.10526, 0.13091, 0.19588, 0.35189, 0.72121, 1.6156");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "H";
                sdf_cond : "H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14014, 0.15576, 0.19662, 0.30207, 0.57651, 1.3018, 3.2343", \
                        "0.14496, 0.16052, 0.20121, 0.30665, 0.58131, 1.3069, 3.2395", \
                        "0.15768, 0.17304, 0.21334, 0.31854, 0.59354, 1.3198, 3.2528", \
                        "0.19086, 0.20590, 0.24570, 0.35031, 0.62548, 1.3527, 3.2865", \
                        "0.27450, 0.28947, 0.32889, 0.43284, 0.70750, 1.4352, 3.3701", \
                        "0.45940, 0.47857, 0.52498, 0.63197, 0.90703, 1.6344, 3.5698", \
                        "0.83336, 0.85983, 0.92470, 1.0711, 1.3725, 2.1034, 4.0383");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11463, 0.12607, 0.15502, 0.22607, 0.39711, 0.80432, 1.7635", \
                        "0.11224, 0.12367, 0.15256, 0.22355, 0.39456, 0.80174, 1.7610", \
                        "0.10941, 0.12077, 0.14966, 0.22073, 0.39187, 0.79925, 1.7586", \
                        "0.10726, 0.11874, 0.14792, 0.21956, 0.39155, 0.79971, 1.7597", \
                        "0.10018, 0.11276, 0.14423, 0.22001, 0.39522, 0.80617, 1.7687", \
                        "0.079674, 0.094894, 0.13134, 0.21447, 0.40125, 0.82298, 1.7923", \
                        "0.0037739, 0.025466, 0.075623, 0.18319, 0.39969, 0.84990, 1.8462");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10693, 0.12550, 0.17529, 0.30871, 0.66605, 1.6205, 4.1695", \
                        "0.10691, 0.12539, 0.17531, 0.30879, 0.66600, 1.6204, 4.1696", \
                        "0.10689, 0.12523, 0.17522, 0.30878, 0.66600, 1.6204, 4.1695", \
                        "0.10689, 0.12544, 0.17530, 0.30865, 0.66603, 1.6205, 4.1696", \
                        "0.10902, 0.12662, 0.17523, 0.30885, 0.66608, 1.6205, 4.1696", \
                        "0.13729, 0.15369, 0.19606, 0.31563, 0.66612, 1.6206, 4.1697", \
                        "0.17388, 0.19737, 0.25312, 0.37922, 0.69002, 1.6206, 4.1697");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081603, 0.092542, 0.12046, 0.18827, 0.34695, 0.71827, 1.6140", \
                        "0.081470, 0.092410, 0.12036, 0.18819, 0.34688, 0.71834, 1.6132", \
                        "0.081735, 0.092596, 0.12049, 0.18829, 0.34698, 0.71827, 1.6134", \
                        "0.086746, 0.096829, 0.12331, 0.18977, 0.34798, 0.71895, 1.6141", \
                        "0.099494, 0.10917, 0.13461, 0.19935, 0.35363, 0.72174, 1.6162", \
                        "0.13138, 0.14054, 0.16367, 0.22237, 0.37321, 0.73507, 1.6228", \
                        "0.19917, 0.21095, 0.23754, 0.29518, 0.42972, 0.77413, 1.6494");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21401, 0.23449, 0.28769, 0.42544, 0.78494, 1.7366, 4.2728", \
                        "0.21837, 0.23874, 0.29198, 0.42969, 0.78915, 1.7407, 4.2769", \
                        "0.22999, 0.25029, 0.30336, 0.44087, 0.80017, 1.7516, 4.2877", \
                        "0.26248, 0.28254, 0.33500, 0.47169, 0.83034, 1.7814, 4.3173", \
                        "0.34691, 0.36667, 0.41829, 0.55319, 0.90931, 1.8582, 4.3926", \
                        "0.53853, 0.55893, 0.61143, 0.74655, 1.1002, 2.0433, 4.5718", \
                        "0.94721, 0.96975, 1.0273, 1.1716, 1.5354, 2.4793, 4.9964");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12025, 0.13177, 0.16086, 0.23239, 0.40427, 0.81255, 1.7729", \
                        "0.12497, 0.13648, 0.16562, 0.23717, 0.40904, 0.81739, 1.7776", \
                        "0.13833, 0.14988, 0.17906, 0.25063, 0.42254, 0.83086, 1.7913", \
                        "0.17666, 0.18816, 0.21738, 0.28910, 0.46115, 0.86962, 1.8300", \
                        "0.27425, 0.28574, 0.31492, 0.38676, 0.55923, 0.96828, 1.9293", \
                        "0.49059, 0.50495, 0.53874, 0.61344, 0.78712, 1.1977, 2.1610", \
                        "0.91751, 0.93846, 0.98779, 1.0935, 1.2971, 1.7151, 2.6834");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12898, 0.14875, 0.20118, 0.34272, 0.72197, 1.7366, 4.4477", \
                        "0.12895, 0.14838, 0.20128, 0.34271, 0.72197, 1.7366, 4.4478", \
                        "0.12880, 0.14857, 0.20146, 0.34258, 0.72195, 1.7368, 4.4478", \
                        "0.12885, 0.14870, 0.20136, 0.34257, 0.72183, 1.7367, 4.4479", \
                        "0.12912, 0.14878, 0.20164, 0.34274, 0.72199, 1.7367, 4.4478", \
                        "0.13192, 0.15104, 0.20264, 0.34290, 0.72198, 1.7368, 4.4480", \
                        "0.13650, 0.15603, 0.20819, 0.34782, 0.72299, 1.7368, 4.4477");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.083863, 0.094791, 0.12259, 0.19010, 0.34838, 0.71936, 1.6143", \
                        "0.083867, 0.094757, 0.12259, 0.19010, 0.34836, 0.71928, 1.6145", \
                        "0.083826, 0.094732, 0.12254, 0.19005, 0.34832, 0.71925, 1.6143", \
                        "0.084150, 0.095020, 0.12271, 0.19018, 0.34840, 0.71928, 1.6143", \
                        "0.089749, 0.099573, 0.12581, 0.19208, 0.34954, 0.72016, 1.6154", \
                        "0.12724, 0.13555, 0.15620, 0.20994, 0.35605, 0.72362, 1.6175", \
                        "0.19508, 0.20660, 0.23348, 0.29306, 0.41686, 0.74152, 1.6257");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032155, 0.035304, 0.043558, 0.065034, 0.12117, 0.26962, 0.66276", \
                        "0.032276, 0.035418, 0.043675, 0.065144, 0.12127, 0.26971, 0.66285", \
                        "0.032878, 0.036006, 0.044229, 0.065663, 0.12176, 0.27019, 0.66334", \
                        "0.035429, 0.038509, 0.046626, 0.067911, 0.12389, 0.27227, 0.66541", \
                        "0.043485, 0.046508, 0.054479, 0.075443, 0.13100, 0.27898, 0.67194", \
                        "0.062716, 0.065815, 0.073879, 0.094832, 0.14988, 0.29682, 0.68889", \
                        "0.10416, 0.10746, 0.11604, 0.13791, 0.19409, 0.34079, 0.73090");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013179, 0.011861, 0.0083126, -0.0012442, -0.026909, -0.095591, -0.27916", \
                        "0.013179, 0.011860, 0.0083144, -0.0012392, -0.026900, -0.095580, -0.27915", \
                        "0.013265, 0.011946, 0.0084042, -0.0011399, -0.026789, -0.095462, -0.27903", \
                        "0.013742, 0.012415, 0.0088630, -0.00067988, -0.026321, -0.094984, -0.27855", \
                        "0.015477, 0.014117, 0.010488, 0.00084838, -0.024845, -0.093546, -0.27713", \
                        "0.020372, 0.018957, 0.015203, 0.0053119, -0.020737, -0.089754, -0.27347", \
                        "0.031567, 0.030185, 0.026472, 0.016505, -0.010046, -0.079903, -0.26443");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN";
                sdf_cond : "CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13454, 0.14974, 0.18961, 0.29342, 0.56615, 1.2905, 3.2224", \
                        "0.13888, 0.15406, 0.19384, 0.29772, 0.57063, 1.2951, 3.2271", \
                        "0.14980, 0.16491, 0.20462, 0.30862, 0.58194, 1.3068, 3.2390", \
                        "0.17595, 0.19088, 0.23033, 0.33428, 0.60803, 1.3336, 3.2662", \
                        "0.22890, 0.24393, 0.28352, 0.38751, 0.66169, 1.3880, 3.3214", \
                        "0.32938, 0.34551, 0.38740, 0.49556, 0.77423, 1.5039, 3.4394", \
                        "0.52719, 0.54518, 0.59135, 0.70831, 1.0039, 1.7528, 3.7001");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12025, 0.13177, 0.16086, 0.23239, 0.40427, 0.81255, 1.7729", \
                        "0.12497, 0.13648, 0.16562, 0.23717, 0.40904, 0.81739, 1.7776", \
                        "0.13833, 0.14988, 0.17906, 0.25063, 0.42254, 0.83086, 1.7913", \
                        "0.17666, 0.18816, 0.21738, 0.28910, 0.46115, 0.86962, 1.8300", \
                        "0.27425, 0.28574, 0.31492, 0.38676, 0.55923, 0.96828, 1.9293", \
                        "0.49059, 0.50495, 0.53874, 0.61344, 0.78712, 1.1977, 2.1610", \
                        "0.91751, 0.93846, 0.98779, 1.0935, 1.2971, 1.7149, 2.6827");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10648, 0.12530, 0.17514, 0.30877, 0.66599, 1.6205, 4.1696", \
                        "0.10662, 0.12527, 0.17498, 0.30864, 0.66605, 1.6205, 4.1696", \
                        "0.10665, 0.12531, 0.17522, 0.30882, 0.66599, 1.6204, 4.1694", \
                        "0.10665, 0.12526, 0.17521, 0.30868, 0.66607, 1.6205, 4.1696", \
                        "0.10855, 0.12687, 0.17616, 0.30888, 0.66611, 1.6206, 4.1696", \
                        "0.11279, 0.13074, 0.18023, 0.31229, 0.66682, 1.6206, 4.1695", \
                        "0.11804, 0.13618, 0.18505, 0.31808, 0.67487, 1.6226, 4.1697");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.083863, 0.094791, 0.12259, 0.19010, 0.34838, 0.71936, 1.6141", \
                        "0.083867, 0.094757, 0.12259, 0.19010, 0.34836, 0.71928, 1.6145", \
                        "0.083826, 0.094732, 0.12254, 0.19005, 0.34832, 0.71925, 1.6143", \
                        "0.084150, 0.095020, 0.12271, 0.19018, 0.34840, 0.71928, 1.6143", \
                        "0.089749, 0.099573, 0.12581, 0.19208, 0.34954, 0.72016, 1.6154", \
                        "0.12724, 0.13555, 0.15620, 0.20994, 0.35605, 0.72362, 1.6175", \
                        "0.19503, 0.20660, 0.23348, 0.29306, 0.41686, 0.74152, 1.6257");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "CIN";
                sdf_cond : "CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21401, 0.23449, 0.28769, 0.42544, 0.78494, 1.7366, 4.2728", \
                        "0.21837, 0.23874, 0.29198, 0.42969, 0.78915, 1.7407, 4.2769", \
                        "0.22999, 0.25029, 0.30336, 0.44087, 0.80017, 1.7516, 4.2877", \
                        "0.26248, 0.28254, 0.33500, 0.47169, 0.83034, 1.7814, 4.3173", \
                        "0.34691, 0.36667, 0.41829, 0.55319, 0.90931, 1.8582, 4.3926", \
                        "0.53853, 0.55893, 0.61143, 0.74655, 1.1002, 2.0433, 4.5718", \
                        "0.94721, 0.96975, 1.0273, 1.1716, 1.5354, 2.4793, 4.9964");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11450, 0.12578, 0.15447, 0.22542, 0.39666, 0.80429, 1.7640", \
                        "0.11964, 0.13090, 0.15963, 0.23058, 0.40181, 0.80943, 1.7691", \
                        "0.13417, 0.14551, 0.17429, 0.24527, 0.41653, 0.82415, 1.7839", \
                        "0.17423, 0.18563, 0.21457, 0.28584, 0.45735, 0.86510, 1.8249", \
                        "0.27273, 0.28418, 0.31334, 0.38501, 0.55722, 0.96583, 1.9264", \
                        "0.48907, 0.50345, 0.53734, 0.61225, 0.78619, 1.1968, 2.1599", \
                        "0.91567, 0.93667, 0.98608, 1.0920, 1.2963, 1.7151, 2.6834");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12898, 0.14875, 0.20118, 0.34272, 0.72197, 1.7366, 4.4477", \
                        "0.12895, 0.14838, 0.20128, 0.34271, 0.72197, 1.7366, 4.4478", \
                        "0.12880, 0.14857, 0.20146, 0.34258, 0.72195, 1.7368, 4.4478", \
                        "0.12885, 0.14870, 0.20136, 0.34257, 0.72183, 1.7367, 4.4479", \
                        "0.12912, 0.14878, 0.20164, 0.34274, 0.72199, 1.7367, 4.4478", \
                        "0.13192, 0.15104, 0.20264, 0.34290, 0.72198, 1.7368, 4.4480", \
                        "0.13650, 0.15603, 0.20819, 0.34782, 0.72299, 1.7368, 4.4477");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.082859, 0.093743, 0.12155, 0.18920, 0.34763, 0.71884, 1.6143", \
                        "0.082838, 0.093746, 0.12154, 0.18918, 0.34761, 0.71883, 1.6143", \
                        "0.082879, 0.093760, 0.12158, 0.18919, 0.34758, 0.71874, 1.6139", \
                        "0.083437, 0.094245, 0.12200, 0.18948, 0.34778, 0.71888, 1.6139", \
                        "0.089587, 0.099188, 0.12532, 0.19152, 0.34906, 0.71979, 1.6146", \
                        "0.12698, 0.13529, 0.15590, 0.20949, 0.35563, 0.72304, 1.6165", \
                        "0.19508, 0.20657, 0.23328, 0.29271, 0.41616, 0.74090, 1.6254");
                }
            }
        }
    }
}
