/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__ff_027C_1v95") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__isohi_1") {
        area : 12.512;
        cell_leakage_power : 0.018418;
        leakage_power () {
            value : 0.022716;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.018007;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.015512;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.017437;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0020817;
            rise_capacitance : 0.0020778;
            fall_capacitance : 0.0020857;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019529;
            rise_capacitance : 0.0019538;
            fall_capacitance : 0.0019519;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.14609;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049896, 0.056670, 0.073624, 0.11702, 0.23101, 0.53369, 1.3415", \
                        "0.053673, 0.060443, 0.077365, 0.12076, 0.23469, 0.53755, 1.3454", \
                        "0.062806, 0.069496, 0.086290, 0.12970, 0.24379, 0.54667, 1.3545", \
                        "0.077308, 0.084113, 0.10094, 0.14429, 0.25847, 0.56146, 1.3694", \
                        "0.090868, 0.098299, 0.11543, 0.15861, 0.27287, 0.57599, 1.3841", \
                        "0.093433, 0.10247, 0.12146, 0.16488, 0.27884, 0.58219, 1.3903", \
                        "0.059407, 0.070776, 0.094620, 0.14172, 0.25606, 0.55966, 1.3680");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093386, 0.10011, 0.11461, 0.14449, 0.21040, 0.37557, 0.81451", \
                        "0.097080, 0.10380, 0.11827, 0.14814, 0.21405, 0.37930, 0.81826", \
                        "0.10606, 0.11278, 0.12721, 0.15708, 0.22300, 0.38824, 0.82719", \
                        "0.12587, 0.13255, 0.14699, 0.17691, 0.24292, 0.40818, 0.84722", \
                        "0.16055, 0.16790, 0.18358, 0.21527, 0.28270, 0.44817, 0.88712", \
                        "0.22349, 0.23183, 0.24968, 0.28468, 0.35524, 0.52251, 0.96148", \
                        "0.34591, 0.35581, 0.37684, 0.41790, 0.49529, 0.66502, 1.1050");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019536, 0.027487, 0.049464, 0.10969, 0.27145, 0.70300, 1.8563", \
                        "0.019527, 0.027491, 0.049459, 0.10968, 0.27138, 0.70331, 1.8563", \
                        "0.019576, 0.027515, 0.049424, 0.10972, 0.27131, 0.70335, 1.8566", \
                        "0.021256, 0.028747, 0.050107, 0.10985, 0.27143, 0.70318, 1.8565", \
                        "0.025220, 0.032044, 0.051809, 0.11038, 0.27171, 0.70339, 1.8566", \
                        "0.032453, 0.039365, 0.057267, 0.11225, 0.27230, 0.70406, 1.8566", \
                        "0.043243, 0.052202, 0.070972, 0.12057, 0.27527, 0.70553, 1.8575");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020806, 0.026015, 0.038133, 0.067272, 0.14436, 0.35956, 0.94507", \
                        "0.020794, 0.025999, 0.038149, 0.067286, 0.14436, 0.35964, 0.94510", \
                        "0.020816, 0.026027, 0.038178, 0.067300, 0.14436, 0.35964, 0.94489", \
                        "0.021184, 0.026381, 0.038447, 0.067480, 0.14442, 0.35955, 0.94506", \
                        "0.024737, 0.030212, 0.042497, 0.071186, 0.14639, 0.35992, 0.94496", \
                        "0.030858, 0.036804, 0.049950, 0.078576, 0.15182, 0.36253, 0.94533", \
                        "0.040893, 0.047652, 0.062547, 0.093014, 0.16339, 0.36667, 0.94735");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0092537, 0.010956, 0.015405, 0.026953, 0.057327, 0.13817, 0.35380", \
                        "0.0090968, 0.010791, 0.015228, 0.026766, 0.057163, 0.13803, 0.35363", \
                        "0.0088993, 0.010578, 0.014966, 0.026526, 0.056940, 0.13780, 0.35346", \
                        "0.0088365, 0.010467, 0.014817, 0.026348, 0.056787, 0.13768, 0.35335", \
                        "0.0094347, 0.011025, 0.015301, 0.026755, 0.057196, 0.13812, 0.35384", \
                        "0.011946, 0.013484, 0.017668, 0.029003, 0.059376, 0.14031, 0.35607", \
                        "0.019150, 0.020605, 0.024656, 0.035811, 0.065993, 0.14683, 0.36261");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016114, 0.014599, 0.010548, -0.00053712, -0.030621, -0.11130, -0.32687", \
                        "0.015908, 0.014393, 0.010334, -0.00075669, -0.030838, -0.11151, -0.32708", \
                        "0.015717, 0.014202, 0.010128, -0.00096557, -0.031027, -0.11174, -0.32727", \
                        "0.015584, 0.014034, 0.0099314, -0.0011615, -0.031215, -0.11187, -0.32741", \
                        "0.015868, 0.014270, 0.010095, -0.0010445, -0.031078, -0.11168, -0.32722", \
                        "0.017933, 0.016248, 0.011957, 0.00072445, -0.029334, -0.10992, -0.32543", \
                        "0.024433, 0.022617, 0.018133, 0.0067178, -0.023441, -0.10404, -0.31953");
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
                    values ("0.049896, 0.056670, 0.073624, 0.11702, 0.23101, 0.53369, 1.3415", \
                        "0.053673, 0.060443, 0.077365, 0.12076, 0.23469, 0.53755, 1.3454", \
                        "0.062806, 0.069496, 0.086290, 0.12970, 0.24379, 0.54667, 1.3545", \
                        "0.077308, 0.084113, 0.10094, 0.14429, 0.25847, 0.56146, 1.3694", \
                        "0.090868, 0.098299, 0.11543, 0.15861, 0.27287, 0.57599, 1.3841", \
                        "0.093433, 0.10247, 0.12146, 0.16488, 0.27884, 0.58219, 1.3903", \
                        "0.059407, 0.070776, 0.094620, 0.14172, 0.25606, 0.55966, 1.3680");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093386, 0.10011, 0.11461, 0.14449, 0.21040, 0.37557, 0.81451", \
                        "0.097080, 0.10380, 0.11827, 0.14814, 0.21405, 0.37930, 0.81826", \
                        "0.10606, 0.11278, 0.12721, 0.15708, 0.22300, 0.38824, 0.82719", \
                        "0.12587, 0.13255, 0.14699, 0.17691, 0.24292, 0.40818, 0.84722", \
                        "0.16055, 0.16790, 0.18358, 0.21527, 0.28270, 0.44817, 0.88712", \
                        "0.22349, 0.23183, 0.24968, 0.28468, 0.35524, 0.52251, 0.96148", \
                        "0.34591, 0.35581, 0.37684, 0.41790, 0.49529, 0.66502, 1.1050");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019536, 0.027487, 0.049464, 0.10969, 0.27145, 0.70300, 1.8563", \
                        "0.019527, 0.027491, 0.049459, 0.10968, 0.27138, 0.70331, 1.8563", \
                        "0.019576, 0.027515, 0.049424, 0.10972, 0.27131, 0.70335, 1.8566", \
                        "0.021256, 0.028747, 0.050107, 0.10985, 0.27143, 0.70318, 1.8565", \
                        "0.025220, 0.032044, 0.051809, 0.11038, 0.27171, 0.70339, 1.8566", \
                        "0.032453, 0.039365, 0.057267, 0.11225, 0.27230, 0.70406, 1.8566", \
                        "0.043243, 0.052202, 0.070972, 0.12057, 0.27527, 0.70553, 1.8575");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020806, 0.026015, 0.038133, 0.067272, 0.14436, 0.35956, 0.94507", \
                        "0.020794, 0.025999, 0.038149, 0.067286, 0.14436, 0.35964, 0.94510", \
                        "0.020816, 0.026027, 0.038178, 0.067300, 0.14436, 0.35964, 0.94489", \
                        "0.021184, 0.026381, 0.038447, 0.067480, 0.14442, 0.35955, 0.94506", \
                        "0.024737, 0.030212, 0.042497, 0.071186, 0.14639, 0.35992, 0.94496", \
                        "0.030858, 0.036804, 0.049950, 0.078576, 0.15182, 0.36253, 0.94533", \
                        "0.040893, 0.047652, 0.062547, 0.093014, 0.16339, 0.36667, 0.94735");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043924, 0.050689, 0.067572, 0.11081, 0.22448, 0.52716, 1.3348", \
                        "0.047820, 0.054541, 0.071394, 0.11466, 0.22838, 0.53107, 1.3388", \
                        "0.056278, 0.062908, 0.079653, 0.12296, 0.23691, 0.53962, 1.3474", \
                        "0.067230, 0.074074, 0.090875, 0.13418, 0.24822, 0.55109, 1.3589", \
                        "0.075372, 0.083012, 0.10031, 0.14344, 0.25762, 0.56064, 1.3685", \
                        "0.069201, 0.078787, 0.098696, 0.14256, 0.25648, 0.55964, 1.3676", \
                        "0.018613, 0.030746, 0.056446, 0.10622, 0.22164, 0.52570, 1.3338");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079823, 0.086557, 0.10103, 0.13090, 0.19682, 0.36208, 0.80094", \
                        "0.082777, 0.089498, 0.10395, 0.13382, 0.19974, 0.36501, 0.80391", \
                        "0.092187, 0.098886, 0.11329, 0.14315, 0.20911, 0.37434, 0.81332", \
                        "0.11649, 0.12317, 0.13757, 0.16747, 0.23350, 0.39877, 0.83783", \
                        "0.15957, 0.16698, 0.18259, 0.21406, 0.28171, 0.44714, 0.88610", \
                        "0.23011, 0.23876, 0.25680, 0.29102, 0.36048, 0.52805, 0.96732", \
                        "0.36175, 0.37191, 0.39333, 0.43395, 0.50869, 0.67687, 1.1177");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018948, 0.026928, 0.049076, 0.10948, 0.27122, 0.70317, 1.8561", \
                        "0.018943, 0.026947, 0.049069, 0.10939, 0.27124, 0.70311, 1.8564", \
                        "0.019257, 0.027127, 0.049115, 0.10947, 0.27127, 0.70312, 1.8563", \
                        "0.021385, 0.028777, 0.050024, 0.10972, 0.27136, 0.70319, 1.8564", \
                        "0.026118, 0.032757, 0.052097, 0.11029, 0.27162, 0.70322, 1.8565", \
                        "0.034422, 0.041719, 0.059356, 0.11315, 0.27252, 0.70381, 1.8563", \
                        "0.047124, 0.056646, 0.076784, 0.12530, 0.27713, 0.70611, 1.8565");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020817, 0.026003, 0.038158, 0.067305, 0.14435, 0.35964, 0.94513", \
                        "0.020808, 0.026009, 0.038149, 0.067291, 0.14435, 0.35959, 0.94505", \
                        "0.020817, 0.026031, 0.038195, 0.067317, 0.14433, 0.35964, 0.94495", \
                        "0.021365, 0.026524, 0.038592, 0.067564, 0.14445, 0.35957, 0.94492", \
                        "0.026292, 0.031372, 0.043094, 0.071604, 0.14689, 0.36000, 0.94512", \
                        "0.033544, 0.039268, 0.051402, 0.078219, 0.15114, 0.36332, 0.94577", \
                        "0.045105, 0.051607, 0.065517, 0.093033, 0.16059, 0.36573, 0.94874");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0078257, 0.0095613, 0.014044, 0.025560, 0.055891, 0.13668, 0.35228", \
                        "0.0077133, 0.0094331, 0.013895, 0.025439, 0.055785, 0.13657, 0.35218", \
                        "0.0074987, 0.0091857, 0.013600, 0.025169, 0.055569, 0.13641, 0.35200", \
                        "0.0074327, 0.0090706, 0.013438, 0.024974, 0.055413, 0.13629, 0.35192", \
                        "0.0081248, 0.0097037, 0.013997, 0.025465, 0.055912, 0.13682, 0.35250", \
                        "0.010870, 0.012405, 0.016603, 0.027954, 0.058327, 0.13925, 0.35499", \
                        "0.018625, 0.020060, 0.024105, 0.035251, 0.065439, 0.14627, 0.36204");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013404, 0.011881, 0.0078180, -0.0032750, -0.033353, -0.11402, -0.32958", \
                        "0.013180, 0.011678, 0.0076014, -0.0034859, -0.033545, -0.11428, -0.32979", \
                        "0.013076, 0.011551, 0.0074679, -0.0036327, -0.033712, -0.11432, -0.32991", \
                        "0.013254, 0.011700, 0.0075718, -0.0035418, -0.033576, -0.11421, -0.32977", \
                        "0.014243, 0.012622, 0.0084128, -0.0027566, -0.032788, -0.11337, -0.32890", \
                        "0.017067, 0.015349, 0.011012, -0.00027941, -0.030360, -0.11094, -0.32641", \
                        "0.024453, 0.022580, 0.018018, 0.0065226, -0.023688, -0.10431, -0.31979");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043924, 0.050689, 0.067572, 0.11081, 0.22448, 0.52716, 1.3348", \
                        "0.047820, 0.054541, 0.071394, 0.11466, 0.22838, 0.53107, 1.3388", \
                        "0.056278, 0.062908, 0.079653, 0.12296, 0.23691, 0.53962, 1.3474", \
                        "0.067230, 0.074074, 0.090875, 0.13418, 0.24822, 0.55109, 1.3589", \
                        "0.075372, 0.083012, 0.10031, 0.14344, 0.25762, 0.56064, 1.3685", \
                        "0.069201, 0.078787, 0.098696, 0.14256, 0.25648, 0.55964, 1.3676", \
                        "0.018613, 0.030746, 0.056446, 0.10622, 0.22164, 0.52570, 1.3338");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079823, 0.086557, 0.10103, 0.13090, 0.19682, 0.36208, 0.80094", \
                        "0.082777, 0.089498, 0.10395, 0.13382, 0.19974, 0.36501, 0.80391", \
                        "0.092187, 0.098886, 0.11329, 0.14315, 0.20911, 0.37434, 0.81332", \
                        "0.11649, 0.12317, 0.13757, 0.16747, 0.23350, 0.39877, 0.83783", \
                        "0.15957, 0.16698, 0.18259, 0.21406, 0.28171, 0.44714, 0.88610", \
                        "0.23011, 0.23876, 0.25680, 0.29102, 0.36048, 0.52805, 0.96732", \
                        "0.36175, 0.37191, 0.39333, 0.43395, 0.50869, 0.67687, 1.1177");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018948, 0.026928, 0.049076, 0.10948, 0.27122, 0.70317, 1.8561", \
                        "0.018943, 0.026947, 0.049069, 0.10939, 0.27124, 0.70311, 1.8564", \
                        "0.019257, 0.027127, 0.049115, 0.10947, 0.27127, 0.70312, 1.8563", \
                        "0.021385, 0.028777, 0.050024, 0.10972, 0.27136, 0.70319, 1.8564", \
                        "0.026118, 0.032757, 0.052097, 0.11029, 0.27162, 0.70322, 1.8565", \
                        "0.034422, 0.041719, 0.059356, 0.11315, 0.27252, 0.70381, 1.8563", \
                        "0.047124, 0.056646, 0.076784, 0.12530, 0.27713, 0.70611, 1.8565");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020817, 0.026003, 0.038158, 0.067305, 0.14435, 0.35964, 0.94513", \
                        "0.020808, 0.026009, 0.038149, 0.067291, 0.14435, 0.35959, 0.94505", \
                        "0.020817, 0.026031, 0.038195, 0.067317, 0.14433, 0.35964, 0.94495", \
                        "0.021365, 0.026524, 0.038592, 0.067564, 0.14445, 0.35957, 0.94492", \
                        "0.026292, 0.031372, 0.043094, 0.071604, 0.14689, 0.36000, 0.94512", \
                        "0.033544, 0.039268, 0.051402, 0.078219, 0.15114, 0.36332, 0.94577", \
                        "0.045105, 0.051607, 0.065517, 0.093033, 0.16059, 0.36573, 0.94874");
                }
            }
        }
    }
}
