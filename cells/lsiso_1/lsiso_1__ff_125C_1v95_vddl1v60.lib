/* gatelabs standard cells at ff_125C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_125C_1v95_vddl1v60") {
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
    operating_conditions ("ff_125C_1v95_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v60";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 2.1848;
        leakage_power () {
            value : 2.6312;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 1.0770;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 2.1615;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 2.8696;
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
            capacitance : 0.0049266;
            rise_capacitance : 0.0049288;
            fall_capacitance : 0.0049244;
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
            fall_capacitance : 0.0023346;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.078171;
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
                    values ("0.063220, 0.075183, 0.10552, 0.18272, 0.38447, 0.92017, 2.3493", \
                        "0.068059, 0.079974, 0.11018, 0.18741, 0.38932, 0.92514, 2.3543", \
                        "0.079075, 0.090665, 0.12054, 0.19773, 0.39996, 0.93614, 2.3654", \
                        "0.099971, 0.11131, 0.14054, 0.21715, 0.41947, 0.95600, 2.3856", \
                        "0.13586, 0.14714, 0.17583, 0.25127, 0.45268, 0.98922, 2.4191", \
                        "0.19820, 0.21022, 0.23848, 0.31195, 0.51109, 1.0462, 2.4758", \
                        "0.30417, 0.31710, 0.34573, 0.41738, 0.61300, 1.1444, 2.5718");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18970, 0.19554, 0.20843, 0.23476, 0.28876, 0.41364, 0.73906", \
                        "0.19091, 0.19673, 0.20962, 0.23592, 0.28993, 0.41486, 0.74028", \
                        "0.19936, 0.20518, 0.21802, 0.24431, 0.29831, 0.42325, 0.74854", \
                        "0.22335, 0.22918, 0.24201, 0.26827, 0.32228, 0.44722, 0.77249", \
                        "0.26293, 0.26873, 0.28156, 0.30783, 0.36186, 0.48678, 0.81218", \
                        "0.31678, 0.32261, 0.33549, 0.36190, 0.41618, 0.54161, 0.86725", \
                        "0.40242, 0.40832, 0.42135, 0.44807, 0.50289, 0.62892, 0.95540");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049115, 0.064104, 0.10387, 0.21040, 0.49654, 1.2610, 3.3025", \
                        "0.049114, 0.064120, 0.10376, 0.21043, 0.49655, 1.2610, 3.3025", \
                        "0.049180, 0.064178, 0.10394, 0.21034, 0.49645, 1.2609, 3.3024", \
                        "0.050224, 0.064741, 0.10405, 0.21059, 0.49651, 1.2610, 3.3024", \
                        "0.054725, 0.067938, 0.10537, 0.21073, 0.49662, 1.2610, 3.3024", \
                        "0.063151, 0.075142, 0.10927, 0.21148, 0.49671, 1.2609, 3.3026", \
                        "0.069773, 0.081488, 0.11420, 0.21260, 0.49730, 1.2614, 3.3028");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026599, 0.030705, 0.040516, 0.063415, 0.12013, 0.27694, 0.71400", \
                        "0.026598, 0.030701, 0.040530, 0.063432, 0.12013, 0.27688, 0.71405", \
                        "0.026603, 0.030724, 0.040533, 0.063443, 0.12014, 0.27687, 0.71387", \
                        "0.026606, 0.030723, 0.040546, 0.063466, 0.12015, 0.27690, 0.71393", \
                        "0.026708, 0.030815, 0.040623, 0.063505, 0.12017, 0.27694, 0.71389", \
                        "0.026861, 0.031000, 0.040841, 0.063824, 0.12069, 0.27753, 0.71388", \
                        "0.027425, 0.031597, 0.041519, 0.064628, 0.12169, 0.27858, 0.71546");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032259, 0.033992, 0.038502, 0.050096, 0.080660, 0.16156, 0.37678", \
                        "0.032289, 0.033999, 0.038485, 0.050085, 0.080564, 0.16143, 0.37683", \
                        "0.032876, 0.034545, 0.038971, 0.050589, 0.081092, 0.16201, 0.37744", \
                        "0.035135, 0.036743, 0.041062, 0.052578, 0.083113, 0.16407, 0.37959", \
                        "0.040832, 0.042368, 0.046549, 0.057859, 0.088250, 0.16924, 0.38479", \
                        "0.053450, 0.054903, 0.058905, 0.069915, 0.099946, 0.18073, 0.39629", \
                        "0.079489, 0.080880, 0.084731, 0.095466, 0.12495, 0.20513, 0.42048");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051668, 0.050051, 0.045844, 0.034665, 0.0045181, -0.076187, -0.29177", \
                        "0.050547, 0.048927, 0.044716, 0.033509, 0.0033695, -0.077325, -0.29290", \
                        "0.049658, 0.048036, 0.043803, 0.032594, 0.0024568, -0.078238, -0.29381", \
                        "0.049709, 0.048073, 0.043836, 0.032611, 0.0024603, -0.078226, -0.29379", \
                        "0.051257, 0.049614, 0.045364, 0.034136, 0.0040029, -0.076652, -0.29223", \
                        "0.054590, 0.052945, 0.048693, 0.037443, 0.0073196, -0.073354, -0.28890", \
                        "0.063471, 0.061814, 0.057531, 0.046291, 0.016159, -0.064500, -0.28006");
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
                    values ("0.063220, 0.075183, 0.10552, 0.18272, 0.38447, 0.92017, 2.3493", \
                        "0.068059, 0.079974, 0.11018, 0.18741, 0.38932, 0.92514, 2.3543", \
                        "0.079075, 0.090665, 0.12054, 0.19773, 0.39996, 0.93614, 2.3654", \
                        "0.099971, 0.11131, 0.14054, 0.21715, 0.41947, 0.95600, 2.3856", \
                        "0.13586, 0.14714, 0.17583, 0.25127, 0.45268, 0.98922, 2.4191", \
                        "0.19820, 0.21022, 0.23848, 0.31195, 0.51109, 1.0462, 2.4758", \
                        "0.30417, 0.31710, 0.34573, 0.41738, 0.61300, 1.1444, 2.5718");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18970, 0.19554, 0.20843, 0.23476, 0.28876, 0.41364, 0.73906", \
                        "0.19091, 0.19673, 0.20962, 0.23592, 0.28993, 0.41486, 0.74028", \
                        "0.19936, 0.20518, 0.21802, 0.24431, 0.29831, 0.42325, 0.74854", \
                        "0.22335, 0.22918, 0.24201, 0.26827, 0.32228, 0.44722, 0.77249", \
                        "0.26293, 0.26873, 0.28156, 0.30783, 0.36186, 0.48678, 0.81218", \
                        "0.31678, 0.32261, 0.33549, 0.36190, 0.41618, 0.54161, 0.86725", \
                        "0.40242, 0.40832, 0.42135, 0.44807, 0.50289, 0.62892, 0.95540");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049115, 0.064104, 0.10387, 0.21040, 0.49654, 1.2610, 3.3025", \
                        "0.049114, 0.064120, 0.10376, 0.21043, 0.49655, 1.2610, 3.3025", \
                        "0.049180, 0.064178, 0.10394, 0.21034, 0.49645, 1.2609, 3.3024", \
                        "0.050224, 0.064741, 0.10405, 0.21059, 0.49651, 1.2610, 3.3024", \
                        "0.054725, 0.067938, 0.10537, 0.21073, 0.49662, 1.2610, 3.3024", \
                        "0.063151, 0.075142, 0.10927, 0.21148, 0.49671, 1.2609, 3.3026", \
                        "0.069773, 0.081488, 0.11420, 0.21260, 0.49730, 1.2614, 3.3028");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026599, 0.030705, 0.040516, 0.063415, 0.12013, 0.27694, 0.71400", \
                        "0.026598, 0.030701, 0.040530, 0.063432, 0.12013, 0.27688, 0.71405", \
                        "0.026603, 0.030724, 0.040533, 0.063443, 0.12014, 0.27687, 0.71387", \
                        "0.026606, 0.030723, 0.040546, 0.063466, 0.12015, 0.27690, 0.71393", \
                        "0.026708, 0.030815, 0.040623, 0.063505, 0.12017, 0.27694, 0.71389", \
                        "0.026861, 0.031000, 0.040841, 0.063824, 0.12069, 0.27753, 0.71388", \
                        "0.027425, 0.031597, 0.041519, 0.064628, 0.12169, 0.27858, 0.71546");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054259, 0.065518, 0.094717, 0.17081, 0.37190, 0.90726, 2.3362", \
                        "0.056741, 0.067909, 0.097199, 0.17373, 0.37530, 0.91098, 2.3401", \
                        "0.063098, 0.074127, 0.10317, 0.17971, 0.38178, 0.91792, 2.3473", \
                        "0.074490, 0.087382, 0.11784, 0.19371, 0.39563, 0.93223, 2.3621", \
                        "0.097587, 0.11267, 0.14879, 0.23146, 0.43111, 0.96624, 2.3958", \
                        "0.14983, 0.16811, 0.21107, 0.30819, 0.52417, 1.0527, 2.4771", \
                        "0.25562, 0.27933, 0.33412, 0.45315, 0.70969, 1.2720, 2.6799");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015571, 0.018397, 0.025437, 0.043145, 0.089168, 0.21124, 0.53665", \
                        "0.019690, 0.022335, 0.029248, 0.046944, 0.092985, 0.21503, 0.54043", \
                        "0.025943, 0.029741, 0.038213, 0.056084, 0.10204, 0.22398, 0.54942", \
                        "0.031182, 0.036799, 0.049352, 0.074786, 0.12343, 0.24502, 0.57027", \
                        "0.030639, 0.038844, 0.057403, 0.095157, 0.16562, 0.29455, 0.61876", \
                        "0.012066, 0.023801, 0.050851, 0.10669, 0.21110, 0.39555, 0.73294", \
                        "-0.053696, -0.037213, 0.0012317, 0.082294, 0.23628, 0.50914, 0.97880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047472, 0.062576, 0.10278, 0.21016, 0.49648, 1.2610, 3.3024", \
                        "0.047504, 0.062506, 0.10284, 0.21015, 0.49651, 1.2610, 3.3024", \
                        "0.048521, 0.063014, 0.10285, 0.20997, 0.49651, 1.2610, 3.3025", \
                        "0.060968, 0.072798, 0.10817, 0.21055, 0.49643, 1.2610, 3.3023", \
                        "0.082865, 0.096806, 0.13265, 0.22497, 0.49758, 1.2609, 3.3025", \
                        "0.12129, 0.13626, 0.17510, 0.27532, 0.52744, 1.2618, 3.3023", \
                        "0.20234, 0.21806, 0.25943, 0.36754, 0.63788, 1.3202, 3.3027");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013162, 0.016543, 0.025338, 0.048426, 0.11009, 0.27514, 0.71540", \
                        "0.014371, 0.017260, 0.025373, 0.048405, 0.11015, 0.27499, 0.71533", \
                        "0.021395, 0.024121, 0.030570, 0.050129, 0.11015, 0.27503, 0.71541", \
                        "0.034214, 0.038117, 0.046894, 0.065485, 0.11542, 0.27509, 0.71545", \
                        "0.058216, 0.063850, 0.076374, 0.10205, 0.15249, 0.28624, 0.71564", \
                        "0.10485, 0.11340, 0.13186, 0.16832, 0.23756, 0.36857, 0.73433", \
                        "0.19923, 0.21259, 0.24063, 0.29449, 0.39178, 0.57082, 0.91044");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012870, 0.014553, 0.018949, 0.030414, 0.060758, 0.14153, 0.35691", \
                        "0.012635, 0.014308, 0.018723, 0.030255, 0.060674, 0.14150, 0.35690", \
                        "0.012441, 0.014083, 0.018466, 0.029998, 0.060522, 0.14142, 0.35688", \
                        "0.012560, 0.014153, 0.018414, 0.029846, 0.060300, 0.14129, 0.35682", \
                        "0.014385, 0.015794, 0.019733, 0.030672, 0.060624, 0.14132, 0.35681", \
                        "0.020373, 0.021520, 0.024932, 0.034985, 0.063627, 0.14293, 0.35750", \
                        "0.035789, 0.036553, 0.039097, 0.047643, 0.074178, 0.15052, 0.36184");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00072898, -0.00084102, -0.0050336, -0.016376, -0.046594, -0.12725, -0.34287", \
                        "0.00055681, -0.00098442, -0.0051980, -0.016483, -0.046686, -0.12745, -0.34293", \
                        "0.00050711, -0.0010634, -0.0052603, -0.016538, -0.046721, -0.12740, -0.34298", \
                        "0.00095040, -0.00069553, -0.0049967, -0.016372, -0.046647, -0.12740, -0.34297", \
                        "0.0030336, 0.0012503, -0.0033578, -0.015203, -0.045945, -0.12703, -0.34280", \
                        "0.0092389, 0.0072593, 0.0021809, -0.010623, -0.042760, -0.12518, -0.34185", \
                        "0.025028, 0.022822, 0.017159, 0.0030147, -0.031679, -0.11771, -0.33765");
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
                    values ("0.054259, 0.065518, 0.094717, 0.17081, 0.37190, 0.90726, 2.3362", \
                        "0.056741, 0.067909, 0.097199, 0.17373, 0.37530, 0.91098, 2.3401", \
                        "0.063098, 0.074127, 0.10317, 0.17971, 0.38178, 0.91792, 2.3473", \
                        "0.074490, 0.087382, 0.11784, 0.19371, 0.39563, 0.93223, 2.3621", \
                        "0.097587, 0.11267, 0.14879, 0.23146, 0.43111, 0.96624, 2.3958", \
                        "0.14983, 0.16811, 0.21107, 0.30819, 0.52417, 1.0527, 2.4771", \
                        "0.25562, 0.27933, 0.33412, 0.45315, 0.70969, 1.2720, 2.6799");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015571, 0.018397, 0.025437, 0.043145, 0.089168, 0.21124, 0.53665", \
                        "0.019690, 0.022335, 0.029248, 0.046944, 0.092985, 0.21503, 0.54043", \
                        "0.025943, 0.029741, 0.038213, 0.056084, 0.10204, 0.22398, 0.54942", \
                        "0.031182, 0.036799, 0.049352, 0.074786, 0.12343, 0.24502, 0.57027", \
                        "0.030639, 0.038844, 0.057403, 0.095157, 0.16562, 0.29455, 0.61876", \
                        "0.012066, 0.023801, 0.050851, 0.10669, 0.21110, 0.39555, 0.73294", \
                        "-0.053696, -0.037213, 0.0012317, 0.082294, 0.23628, 0.50914, 0.97880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047472, 0.062576, 0.10278, 0.21016, 0.49648, 1.2610, 3.3024", \
                        "0.047504, 0.062506, 0.10284, 0.21015, 0.49651, 1.2610, 3.3024", \
                        "0.048521, 0.063014, 0.10285, 0.20997, 0.49651, 1.2610, 3.3025", \
                        "0.060968, 0.072798, 0.10817, 0.21055, 0.49643, 1.2610, 3.3023", \
                        "0.082865, 0.096806, 0.13265, 0.22497, 0.49758, 1.2609, 3.3025", \
                        "0.12129, 0.13626, 0.17510, 0.27532, 0.52744, 1.2618, 3.3023", \
                        "0.20234, 0.21806, 0.25943, 0.36754, 0.63788, 1.3202, 3.3027");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013162, 0.016543, 0.025338, 0.048426, 0.11009, 0.27514, 0.71540", \
                        "0.014371, 0.017260, 0.025373, 0.048405, 0.11015, 0.27499, 0.71533", \
                        "0.021395, 0.024121, 0.030570, 0.050129, 0.11015, 0.27503, 0.71541", \
                        "0.034214, 0.038117, 0.046894, 0.065485, 0.11542, 0.27509, 0.71545", \
                        "0.058216, 0.063850, 0.076374, 0.10205, 0.15249, 0.28624, 0.71564", \
                        "0.10485, 0.11340, 0.13186, 0.16832, 0.23756, 0.36857, 0.73433", \
                        "0.19923, 0.21259, 0.24063, 0.29449, 0.39178, 0.57082, 0.91044");
                }
            }
        }
    }
}
