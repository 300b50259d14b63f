/* gatelabs standard cells at ss_n40C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_n40C_1v60_vddl1v00") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.013795;
        leakage_power () {
            value : 0.012657;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.012657;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.014750;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.015118;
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
            capacitance : 0.0036224;
            rise_capacitance : 0.0040444;
            fall_capacitance : 0.0032005;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019957;
            rise_capacitance : 0.0019921;
            fall_capacitance : 0.0019993;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.028638;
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
                    values ("0.60535, 0.63831, 0.72322, 0.95124, 1.5573, 3.1680, 7.4611", \
                        "0.61201, 0.64490, 0.72976, 0.95776, 1.5638, 3.1745, 7.4677", \
                        "0.62821, 0.66122, 0.74608, 0.97413, 1.5802, 3.1909, 7.4840", \
                        "0.67106, 0.70401, 0.78891, 1.0169, 1.6230, 3.2339, 7.5271", \
                        "0.77725, 0.81011, 0.89529, 1.1230, 1.7286, 3.3395, 7.6333", \
                        "1.0359, 1.0686, 1.1537, 1.3807, 1.9859, 3.5968, 7.8914", \
                        "1.6931, 1.7258, 1.8103, 2.0367, 2.6404, 4.2513, 8.5471");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("21.835, 21.845, 21.866, 21.908, 21.990, 22.180, 22.633", \
                        "21.798, 21.809, 21.832, 21.875, 21.958, 22.145, 22.599", \
                        "21.732, 21.742, 21.766, 21.809, 21.892, 22.080, 22.535", \
                        "21.639, 21.650, 21.674, 21.717, 21.796, 21.988, 22.441", \
                        "21.582, 21.593, 21.617, 21.660, 21.743, 21.930, 22.385", \
                        "21.682, 21.694, 21.717, 21.761, 21.853, 22.031, 22.487", \
                        "22.182, 22.193, 22.218, 22.281, 22.359, 22.531, 22.985");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15836, 0.18478, 0.27865, 0.56545, 1.3426, 3.4211, 8.9713", \
                        "0.15835, 0.18469, 0.27858, 0.56545, 1.3426, 3.4211, 8.9713", \
                        "0.15777, 0.18445, 0.27871, 0.56541, 1.3426, 3.4211, 8.9713", \
                        "0.15764, 0.18439, 0.27868, 0.56549, 1.3426, 3.4210, 8.9713", \
                        "0.15693, 0.18377, 0.27853, 0.56548, 1.3426, 3.4210, 8.9713", \
                        "0.15501, 0.18315, 0.27836, 0.56549, 1.3426, 3.4211, 8.9714", \
                        "0.15517, 0.18338, 0.27844, 0.56556, 1.3426, 3.4211, 8.9713");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049763, 0.055933, 0.069667, 0.10097, 0.17636, 0.38287, 0.96764", \
                        "0.049763, 0.055935, 0.069722, 0.10098, 0.17634, 0.38289, 0.96768", \
                        "0.050026, 0.056020, 0.069745, 0.10101, 0.17634, 0.38287, 0.96766", \
                        "0.050033, 0.055838, 0.069763, 0.10105, 0.17639, 0.38287, 0.96765", \
                        "0.049951, 0.056064, 0.069791, 0.10106, 0.17634, 0.38288, 0.96766", \
                        "0.049874, 0.056070, 0.069793, 0.10105, 0.17645, 0.38289, 0.96758", \
                        "0.050081, 0.055864, 0.069777, 0.10105, 0.17644, 0.38293, 0.96763");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043975, 0.044983, 0.047774, 0.055424, 0.075842, 0.12447, 0.21827", \
                        "0.043772, 0.044812, 0.047605, 0.055251, 0.075640, 0.12428, 0.21821", \
                        "0.043473, 0.044480, 0.047275, 0.054920, 0.075346, 0.12402, 0.21801", \
                        "0.043185, 0.044184, 0.046981, 0.054637, 0.075067, 0.12384, 0.21800", \
                        "0.043169, 0.044160, 0.046982, 0.054632, 0.075051, 0.12398, 0.21849", \
                        "0.044307, 0.045304, 0.048125, 0.055744, 0.076185, 0.12538, 0.22053", \
                        "0.051995, 0.053002, 0.055799, 0.063411, 0.083773, 0.13322, 0.22910");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.33555, 0.33450, 0.33176, 0.32431, 0.30407, 0.25048, 0.10511", \
                        "0.33336, 0.33253, 0.32954, 0.32233, 0.30201, 0.24821, 0.10304", \
                        "0.32930, 0.32835, 0.32564, 0.31839, 0.29801, 0.24437, 0.098957", \
                        "0.32275, 0.32185, 0.31924, 0.31194, 0.29149, 0.23798, 0.092634", \
                        "0.31528, 0.31431, 0.31170, 0.30433, 0.28422, 0.23037, 0.085078", \
                        "0.30841, 0.30755, 0.30487, 0.29748, 0.27761, 0.22343, 0.078213", \
                        "0.30304, 0.30207, 0.29950, 0.29269, 0.27255, 0.21818, 0.072791");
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
                    values ("0.60535, 0.63831, 0.72322, 0.95124, 1.5573, 3.1680, 7.4611", \
                        "0.61201, 0.64490, 0.72976, 0.95776, 1.5638, 3.1745, 7.4677", \
                        "0.62821, 0.66122, 0.74608, 0.97413, 1.5802, 3.1909, 7.4840", \
                        "0.67106, 0.70401, 0.78891, 1.0169, 1.6230, 3.2339, 7.5271", \
                        "0.77725, 0.81011, 0.89529, 1.1230, 1.7286, 3.3395, 7.6333", \
                        "1.0359, 1.0686, 1.1537, 1.3807, 1.9859, 3.5968, 7.8914", \
                        "1.6931, 1.7258, 1.8103, 2.0367, 2.6404, 4.2513, 8.5471");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("21.835, 21.845, 21.866, 21.908, 21.990, 22.180, 22.633", \
                        "21.798, 21.809, 21.832, 21.875, 21.958, 22.145, 22.599", \
                        "21.732, 21.742, 21.766, 21.809, 21.892, 22.080, 22.535", \
                        "21.639, 21.650, 21.674, 21.717, 21.796, 21.988, 22.441", \
                        "21.582, 21.593, 21.617, 21.660, 21.743, 21.930, 22.385", \
                        "21.682, 21.694, 21.717, 21.761, 21.853, 22.031, 22.487", \
                        "22.182, 22.193, 22.218, 22.281, 22.359, 22.531, 22.985");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15836, 0.18478, 0.27865, 0.56545, 1.3426, 3.4211, 8.9713", \
                        "0.15835, 0.18469, 0.27858, 0.56545, 1.3426, 3.4211, 8.9713", \
                        "0.15777, 0.18445, 0.27871, 0.56541, 1.3426, 3.4211, 8.9713", \
                        "0.15764, 0.18439, 0.27868, 0.56549, 1.3426, 3.4210, 8.9713", \
                        "0.15693, 0.18377, 0.27853, 0.56548, 1.3426, 3.4210, 8.9713", \
                        "0.15501, 0.18315, 0.27836, 0.56549, 1.3426, 3.4211, 8.9714", \
                        "0.15517, 0.18338, 0.27844, 0.56556, 1.3426, 3.4211, 8.9713");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049763, 0.055933, 0.069667, 0.10097, 0.17636, 0.38287, 0.96764", \
                        "0.049763, 0.055935, 0.069722, 0.10098, 0.17634, 0.38289, 0.96768", \
                        "0.050026, 0.056020, 0.069745, 0.10101, 0.17634, 0.38287, 0.96766", \
                        "0.050033, 0.055838, 0.069763, 0.10105, 0.17639, 0.38287, 0.96765", \
                        "0.049951, 0.056064, 0.069791, 0.10106, 0.17634, 0.38288, 0.96766", \
                        "0.049874, 0.056070, 0.069793, 0.10105, 0.17645, 0.38289, 0.96758", \
                        "0.050081, 0.055864, 0.069777, 0.10105, 0.17644, 0.38293, 0.96763");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15064, 0.18354, 0.26971, 0.49663, 1.0993, 2.7066, 6.9977", \
                        "0.15523, 0.18822, 0.27497, 0.50293, 1.1065, 2.7143, 7.0055", \
                        "0.17068, 0.20338, 0.28993, 0.51851, 1.1233, 2.7319, 7.0237", \
                        "0.21035, 0.24274, 0.32867, 0.55677, 1.1623, 2.7722, 7.0648", \
                        "0.29945, 0.33167, 0.41714, 0.64441, 1.2493, 2.8601, 7.1540", \
                        "0.49494, 0.53092, 0.61767, 0.84466, 1.4487, 3.0590, 7.3539", \
                        "0.89308, 0.94364, 1.0582, 1.3052, 1.9100, 3.5198, 7.8145");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020133, 0.023917, 0.033571, 0.058259, 0.12281, 0.29416, 0.75118", \
                        "0.026236, 0.029969, 0.039568, 0.064236, 0.12877, 0.30016, 0.75709", \
                        "0.040346, 0.044279, 0.053637, 0.078201, 0.14273, 0.31406, 0.77103", \
                        "0.064920, 0.071055, 0.084405, 0.11077, 0.17512, 0.34640, 0.80333", \
                        "0.10465, 0.11452, 0.13596, 0.17720, 0.25030, 0.42118, 0.87786", \
                        "0.16713, 0.18361, 0.21904, 0.28620, 0.40181, 0.59454, 1.0504", \
                        "0.25910, 0.28781, 0.34864, 0.46152, 0.65023, 0.95235, 1.4497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12211, 0.16320, 0.27249, 0.56407, 1.3425, 3.4211, 8.9713", \
                        "0.12227, 0.16311, 0.27247, 0.56405, 1.3425, 3.4211, 8.9713", \
                        "0.12231, 0.16312, 0.27240, 0.56398, 1.3425, 3.4211, 8.9713", \
                        "0.12225, 0.16321, 0.27231, 0.56406, 1.3425, 3.4211, 8.9713", \
                        "0.12228, 0.16314, 0.27242, 0.56408, 1.3425, 3.4210, 8.9713", \
                        "0.14249, 0.17859, 0.27894, 0.56402, 1.3426, 3.4211, 8.9713", \
                        "0.20542, 0.24510, 0.34119, 0.59251, 1.3426, 3.4211, 8.9714");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015390, 0.019827, 0.031485, 0.062443, 0.14543, 0.36762, 0.96135", \
                        "0.015145, 0.019609, 0.031375, 0.062400, 0.14542, 0.36763, 0.96142", \
                        "0.018121, 0.021625, 0.031888, 0.062329, 0.14542, 0.36761, 0.96147", \
                        "0.028706, 0.032936, 0.042013, 0.066480, 0.14539, 0.36761, 0.96141", \
                        "0.047810, 0.054376, 0.068275, 0.095050, 0.15718, 0.36766, 0.96137", \
                        "0.083981, 0.094144, 0.11574, 0.15636, 0.22720, 0.39293, 0.96139", \
                        "0.15497, 0.17204, 0.20663, 0.26852, 0.37432, 0.55313, 1.0072");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0076427, 0.0087543, 0.011670, 0.019346, 0.039712, 0.090288, 0.18978", \
                        "0.0075262, 0.0086397, 0.011576, 0.019288, 0.039704, 0.090324, 0.18982", \
                        "0.0074272, 0.0085331, 0.011465, 0.019188, 0.039638, 0.090313, 0.18988", \
                        "0.0073476, 0.0084413, 0.011344, 0.019062, 0.039525, 0.090304, 0.19017", \
                        "0.0072991, 0.0083860, 0.011275, 0.018962, 0.039410, 0.090368, 0.19081", \
                        "0.0072629, 0.0083451, 0.011225, 0.018892, 0.039309, 0.090602, 0.19238", \
                        "0.0072326, 0.0083152, 0.011191, 0.018845, 0.039248, 0.091177, 0.19591");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00036690, -0.00069626, -0.0035488, -0.011170, -0.031517, -0.085851, -0.23097", \
                        "0.00032721, -0.00073645, -0.0035904, -0.011207, -0.031553, -0.085920, -0.23097", \
                        "0.00026711, -0.00079407, -0.0036417, -0.011247, -0.031587, -0.085926, -0.23102", \
                        "0.00018291, -0.00086609, -0.0036960, -0.011284, -0.031615, -0.085945, -0.23104", \
                        "0.000077908, -0.00096688, -0.0037787, -0.011342, -0.031647, -0.085967, -0.23108", \
                        "-0.000029957, -0.0010755, -0.0038798, -0.011427, -0.031698, -0.085988, -0.23109", \
                        "-0.00010514, -0.0011576, -0.0039750, -0.011526, -0.031777, -0.086034, -0.23111");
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
                    values ("0.15064, 0.18354, 0.26971, 0.49663, 1.0993, 2.7066, 6.9977", \
                        "0.15523, 0.18822, 0.27497, 0.50293, 1.1065, 2.7143, 7.0055", \
                        "0.17068, 0.20338, 0.28993, 0.51851, 1.1233, 2.7319, 7.0237", \
                        "0.21035, 0.24274, 0.32867, 0.55677, 1.1623, 2.7722, 7.0648", \
                        "0.29945, 0.33167, 0.41714, 0.64441, 1.2493, 2.8601, 7.1540", \
                        "0.49494, 0.53092, 0.61767, 0.84466, 1.4487, 3.0590, 7.3539", \
                        "0.89308, 0.94364, 1.0582, 1.3052, 1.9100, 3.5198, 7.8145");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020133, 0.023917, 0.033571, 0.058259, 0.12281, 0.29416, 0.75118", \
                        "0.026236, 0.029969, 0.039568, 0.064236, 0.12877, 0.30016, 0.75709", \
                        "0.040346, 0.044279, 0.053637, 0.078201, 0.14273, 0.31406, 0.77103", \
                        "0.064920, 0.071055, 0.084405, 0.11077, 0.17512, 0.34640, 0.80333", \
                        "0.10465, 0.11452, 0.13596, 0.17720, 0.25030, 0.42118, 0.87786", \
                        "0.16713, 0.18361, 0.21904, 0.28620, 0.40181, 0.59454, 1.0504", \
                        "0.25910, 0.28781, 0.34864, 0.46152, 0.65023, 0.95235, 1.4497");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12211, 0.16320, 0.27249, 0.56407, 1.3425, 3.4211, 8.9713", \
                        "0.12227, 0.16311, 0.27247, 0.56405, 1.3425, 3.4211, 8.9713", \
                        "0.12231, 0.16312, 0.27240, 0.56398, 1.3425, 3.4211, 8.9713", \
                        "0.12225, 0.16321, 0.27231, 0.56406, 1.3425, 3.4211, 8.9713", \
                        "0.12228, 0.16314, 0.27242, 0.56408, 1.3425, 3.4210, 8.9713", \
                        "0.14249, 0.17859, 0.27894, 0.56402, 1.3426, 3.4211, 8.9713", \
                        "0.20542, 0.24510, 0.34119, 0.59251, 1.3426, 3.4211, 8.9714");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015390, 0.019827, 0.031485, 0.062443, 0.14543, 0.36762, 0.96135", \
                        "0.015145, 0.019609, 0.031375, 0.062400, 0.14542, 0.36763, 0.96142", \
                        "0.018121, 0.021625, 0.031888, 0.062329, 0.14542, 0.36761, 0.96147", \
                        "0.028706, 0.032936, 0.042013, 0.066480, 0.14539, 0.36761, 0.96141", \
                        "0.047810, 0.054376, 0.068275, 0.095050, 0.15718, 0.36766, 0.96137", \
                        "0.083981, 0.094144, 0.11574, 0.15636, 0.22720, 0.39293, 0.96139", \
                        "0.15497, 0.17204, 0.20663, 0.26852, 0.37432, 0.55313, 1.0072");
                }
            }
        }
    }
}
