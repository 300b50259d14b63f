/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_125C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.12673;
        leakage_power () {
            value : 0.12157;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.12008;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.13624;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.12901;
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
            capacitance : 0.0046411;
            rise_capacitance : 0.0046385;
            fall_capacitance : 0.0046438;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021398;
            rise_capacitance : 0.0021334;
            fall_capacitance : 0.0021463;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.041025;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11921, 0.14215, 0.20038, 0.35087, 0.74755, 1.8042, 4.6249", \
                        "0.12434, 0.14725, 0.20554, 0.35622, 0.75304, 1.8098, 4.6305", \
                        "0.13572, 0.15846, 0.21693, 0.36817, 0.76559, 1.8227, 4.6435", \
                        "0.15953, 0.18223, 0.24056, 0.39224, 0.79053, 1.8482, 4.6693", \
                        "0.20181, 0.22443, 0.28259, 0.43413, 0.83303, 1.8916, 4.7132", \
                        "0.27532, 0.29806, 0.35606, 0.50745, 0.90640, 1.9657, 4.7881", \
                        "0.41379, 0.43710, 0.49505, 0.64533, 1.0438, 2.1034, 4.9267");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.38058, 0.39203, 0.41667, 0.46505, 0.56199, 0.78282, 1.3533", \
                        "0.37953, 0.39109, 0.41567, 0.46407, 0.56105, 0.78193, 1.3525", \
                        "0.38685, 0.39835, 0.42292, 0.47127, 0.56825, 0.78917, 1.3597", \
                        "0.41553, 0.42698, 0.45145, 0.49977, 0.59673, 0.81764, 1.3882", \
                        "0.48298, 0.49443, 0.51889, 0.56716, 0.66414, 0.88506, 1.4557", \
                        "0.59710, 0.60855, 0.63295, 0.68125, 0.77818, 0.99909, 1.5697", \
                        "0.77386, 0.78541, 0.80996, 0.85851, 0.95600, 1.1780, 1.7494");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093379, 0.12154, 0.19678, 0.39814, 0.93712, 2.3774, 6.2235", \
                        "0.093301, 0.12154, 0.19661, 0.39815, 0.93715, 2.3774, 6.2235", \
                        "0.093378, 0.12161, 0.19686, 0.39815, 0.93708, 2.3775, 6.2236", \
                        "0.093402, 0.12160, 0.19671, 0.39806, 0.93705, 2.3774, 6.2235", \
                        "0.095065, 0.12282, 0.19749, 0.39808, 0.93715, 2.3775, 6.2236", \
                        "0.098592, 0.12558, 0.19894, 0.39899, 0.93735, 2.3775, 6.2236", \
                        "0.11076, 0.13415, 0.20293, 0.40001, 0.93827, 2.3778, 6.2236");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051736, 0.058833, 0.075574, 0.11510, 0.21365, 0.48484, 1.2421", \
                        "0.051664, 0.058727, 0.075602, 0.11516, 0.21365, 0.48484, 1.2417", \
                        "0.051721, 0.058833, 0.075619, 0.11515, 0.21368, 0.48506, 1.2419", \
                        "0.051683, 0.058738, 0.075592, 0.11521, 0.21372, 0.48506, 1.2418", \
                        "0.051683, 0.058764, 0.075678, 0.11518, 0.21368, 0.48508, 1.2417", \
                        "0.051902, 0.058984, 0.075760, 0.11529, 0.21375, 0.48506, 1.2417", \
                        "0.052125, 0.059283, 0.076227, 0.11598, 0.21486, 0.48686, 1.2426");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021640, 0.022775, 0.025764, 0.033481, 0.053938, 0.10754, 0.24244", \
                        "0.021527, 0.022685, 0.025657, 0.033391, 0.053817, 0.10751, 0.24238", \
                        "0.021431, 0.022576, 0.025544, 0.033310, 0.053787, 0.10748, 0.24241", \
                        "0.021554, 0.022685, 0.025652, 0.033439, 0.053956, 0.10771, 0.24278", \
                        "0.022763, 0.023877, 0.026832, 0.034622, 0.055149, 0.10902, 0.24441", \
                        "0.026277, 0.027380, 0.030299, 0.038048, 0.058582, 0.11262, 0.24885", \
                        "0.034959, 0.036010, 0.038875, 0.046553, 0.067051, 0.12132, 0.25931");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036317, 0.035353, 0.032726, 0.025405, 0.0052188, -0.049090, -0.19421", \
                        "0.035361, 0.034398, 0.031764, 0.024424, 0.0042524, -0.050015, -0.19516", \
                        "0.034404, 0.033444, 0.030800, 0.023448, 0.0032693, -0.051001, -0.19613", \
                        "0.033710, 0.032751, 0.030087, 0.022724, 0.0025548, -0.051733, -0.19685", \
                        "0.033624, 0.032650, 0.029988, 0.022620, 0.0024393, -0.051826, -0.19695", \
                        "0.034174, 0.033192, 0.030523, 0.023150, 0.0029703, -0.051293, -0.19639", \
                        "0.035857, 0.034872, 0.032199, 0.024823, 0.0046537, -0.049616, -0.19472");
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
                    values ("0.11921, 0.14215, 0.20038, 0.35087, 0.74755, 1.8042, 4.6249", \
                        "0.12434, 0.14725, 0.20554, 0.35622, 0.75304, 1.8098, 4.6305", \
                        "0.13572, 0.15846, 0.21693, 0.36817, 0.76559, 1.8227, 4.6435", \
                        "0.15953, 0.18223, 0.24056, 0.39224, 0.79053, 1.8482, 4.6693", \
                        "0.20181, 0.22443, 0.28259, 0.43413, 0.83303, 1.8916, 4.7132", \
                        "0.27532, 0.29806, 0.35606, 0.50745, 0.90640, 1.9657, 4.7881", \
                        "0.41379, 0.43710, 0.49505, 0.64533, 1.0438, 2.1034, 4.9267");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.38058, 0.39203, 0.41667, 0.46505, 0.56199, 0.78282, 1.3533", \
                        "0.37953, 0.39109, 0.41567, 0.46407, 0.56105, 0.78193, 1.3525", \
                        "0.38685, 0.39835, 0.42292, 0.47127, 0.56825, 0.78917, 1.3597", \
                        "0.41553, 0.42698, 0.45145, 0.49977, 0.59673, 0.81764, 1.3882", \
                        "0.48298, 0.49443, 0.51889, 0.56716, 0.66414, 0.88506, 1.4557", \
                        "0.59710, 0.60855, 0.63295, 0.68125, 0.77818, 0.99909, 1.5697", \
                        "0.77386, 0.78541, 0.80996, 0.85851, 0.95600, 1.1780, 1.7494");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093379, 0.12154, 0.19678, 0.39814, 0.93712, 2.3774, 6.2235", \
                        "0.093301, 0.12154, 0.19661, 0.39815, 0.93715, 2.3774, 6.2235", \
                        "0.093378, 0.12161, 0.19686, 0.39815, 0.93708, 2.3775, 6.2236", \
                        "0.093402, 0.12160, 0.19671, 0.39806, 0.93705, 2.3774, 6.2235", \
                        "0.095065, 0.12282, 0.19749, 0.39808, 0.93715, 2.3775, 6.2236", \
                        "0.098592, 0.12558, 0.19894, 0.39899, 0.93735, 2.3775, 6.2236", \
                        "0.11076, 0.13415, 0.20293, 0.40001, 0.93827, 2.3778, 6.2236");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051736, 0.058833, 0.075574, 0.11510, 0.21365, 0.48484, 1.2421", \
                        "0.051664, 0.058727, 0.075602, 0.11516, 0.21365, 0.48484, 1.2417", \
                        "0.051721, 0.058833, 0.075619, 0.11515, 0.21368, 0.48506, 1.2419", \
                        "0.051683, 0.058738, 0.075592, 0.11521, 0.21372, 0.48506, 1.2418", \
                        "0.051683, 0.058764, 0.075678, 0.11518, 0.21368, 0.48508, 1.2417", \
                        "0.051902, 0.058984, 0.075760, 0.11529, 0.21375, 0.48506, 1.2417", \
                        "0.052125, 0.059283, 0.076227, 0.11598, 0.21486, 0.48686, 1.2426");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10809, 0.12979, 0.18630, 0.33537, 0.73148, 1.7879, 4.6085", \
                        "0.11210, 0.13400, 0.19105, 0.34081, 0.73743, 1.7942, 4.6148", \
                        "0.12430, 0.14595, 0.20311, 0.35357, 0.75100, 1.8083, 4.6292", \
                        "0.15225, 0.17379, 0.23055, 0.38090, 0.77910, 1.8372, 4.6586", \
                        "0.20964, 0.23357, 0.29074, 0.44059, 0.83875, 1.8978, 4.7200", \
                        "0.30450, 0.33760, 0.41326, 0.57724, 0.97534, 2.0346, 4.8579", \
                        "0.45069, 0.50360, 0.61791, 0.84422, 1.2909, 2.3511, 5.1751");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026441, 0.031224, 0.043348, 0.074287, 0.15500, 0.36893, 0.93901", \
                        "0.031741, 0.036503, 0.048629, 0.079579, 0.16031, 0.37424, 0.94431", \
                        "0.044631, 0.049183, 0.061160, 0.092107, 0.17285, 0.38677, 0.95688", \
                        "0.067582, 0.074497, 0.089800, 0.12142, 0.20209, 0.41601, 0.98596", \
                        "0.099923, 0.11096, 0.13530, 0.18297, 0.27006, 0.48374, 1.0535", \
                        "0.14056, 0.15836, 0.19776, 0.27469, 0.40939, 0.64062, 1.2098", \
                        "0.17839, 0.20749, 0.27185, 0.39738, 0.61502, 0.96909, 1.5717");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091012, 0.11968, 0.19560, 0.39755, 0.93703, 2.3774, 6.2235", \
                        "0.091084, 0.11966, 0.19553, 0.39757, 0.93707, 2.3774, 6.2235", \
                        "0.091147, 0.11950, 0.19558, 0.39769, 0.93711, 2.3774, 6.2235", \
                        "0.091396, 0.11974, 0.19546, 0.39771, 0.93712, 2.3774, 6.2235", \
                        "0.10549, 0.13013, 0.20005, 0.39772, 0.93714, 2.3774, 6.2236", \
                        "0.15210, 0.17851, 0.24431, 0.41828, 0.93710, 2.3775, 6.2236", \
                        "0.25194, 0.28401, 0.35957, 0.53534, 0.99031, 2.3775, 6.2236");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022489, 0.028082, 0.043118, 0.083058, 0.19011, 0.47632, 1.2405", \
                        "0.022120, 0.027900, 0.042986, 0.083046, 0.19007, 0.47611, 1.2405", \
                        "0.024061, 0.029058, 0.043059, 0.082984, 0.19006, 0.47634, 1.2401", \
                        "0.036806, 0.041711, 0.052882, 0.086318, 0.19005, 0.47626, 1.2405", \
                        "0.061059, 0.068411, 0.084474, 0.11655, 0.20067, 0.47631, 1.2405", \
                        "0.10551, 0.11716, 0.14182, 0.18880, 0.27475, 0.49824, 1.2405", \
                        "0.18697, 0.20643, 0.24598, 0.31887, 0.44571, 0.66565, 1.2778");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0084220, 0.0095135, 0.012425, 0.020099, 0.040478, 0.094145, 0.22906", \
                        "0.0082748, 0.0094011, 0.012337, 0.020054, 0.040465, 0.094140, 0.22907", \
                        "0.0081624, 0.0092817, 0.012208, 0.019954, 0.040417, 0.094148, 0.22911", \
                        "0.0080554, 0.0091535, 0.012084, 0.019815, 0.040313, 0.094097, 0.22922", \
                        "0.0079875, 0.0090777, 0.011977, 0.019689, 0.040178, 0.094066, 0.22947", \
                        "0.0079539, 0.0090374, 0.011925, 0.019603, 0.040053, 0.094038, 0.23007", \
                        "0.0081266, 0.0091788, 0.012012, 0.019631, 0.040014, 0.094106, 0.23135");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00083000, -0.00023872, -0.0030904, -0.010702, -0.031047, -0.085377, -0.23050", \
                        "0.00075304, -0.00030676, -0.0031505, -0.010762, -0.031102, -0.085434, -0.23059", \
                        "0.00064417, -0.00040209, -0.0032342, -0.010821, -0.031149, -0.085477, -0.23064", \
                        "0.00051458, -0.00052659, -0.0033299, -0.010886, -0.031192, -0.085505, -0.23062", \
                        "0.00041032, -0.00063371, -0.0034306, -0.010973, -0.031240, -0.085530, -0.23063", \
                        "0.00048651, -0.00058230, -0.0034270, -0.011004, -0.031278, -0.085553, -0.23064", \
                        "0.0010511, -0.000060829, -0.0029977, -0.010727, -0.031145, -0.085493, -0.23061");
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
                    values ("0.10809, 0.12979, 0.18630, 0.33537, 0.73148, 1.7879, 4.6085", \
                        "0.11210, 0.13400, 0.19105, 0.34081, 0.73743, 1.7942, 4.6148", \
                        "0.12430, 0.14595, 0.20311, 0.35357, 0.75100, 1.8083, 4.6292", \
                        "0.15225, 0.17379, 0.23055, 0.38090, 0.77910, 1.8372, 4.6586", \
                        "0.20964, 0.23357, 0.29074, 0.44059, 0.83875, 1.8978, 4.7200", \
                        "0.30450, 0.33760, 0.41326, 0.57724, 0.97534, 2.0346, 4.8579", \
                        "0.45069, 0.50360, 0.61791, 0.84422, 1.2909, 2.3511, 5.1751");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026441, 0.031224, 0.043348, 0.074287, 0.15500, 0.36893, 0.93901", \
                        "0.031741, 0.036503, 0.048629, 0.079579, 0.16031, 0.37424, 0.94431", \
                        "0.044631, 0.049183, 0.061160, 0.092107, 0.17285, 0.38677, 0.95688", \
                        "0.067582, 0.074497, 0.089800, 0.12142, 0.20209, 0.41601, 0.98596", \
                        "0.099923, 0.11096, 0.13530, 0.18297, 0.27006, 0.48374, 1.0535", \
                        "0.14056, 0.15836, 0.19776, 0.27469, 0.40939, 0.64062, 1.2098", \
                        "0.17839, 0.20749, 0.27185, 0.39738, 0.61502, 0.96909, 1.5717");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091012, 0.11968, 0.19560, 0.39755, 0.93703, 2.3774, 6.2235", \
                        "0.091084, 0.11966, 0.19553, 0.39757, 0.93707, 2.3774, 6.2235", \
                        "0.091147, 0.11950, 0.19558, 0.39769, 0.93711, 2.3774, 6.2235", \
                        "0.091396, 0.11974, 0.19546, 0.39771, 0.93712, 2.3774, 6.2235", \
                        "0.10549, 0.13013, 0.20005, 0.39772, 0.93714, 2.3774, 6.2236", \
                        "0.15210, 0.17851, 0.24431, 0.41828, 0.93710, 2.3775, 6.2236", \
                        "0.25194, 0.28401, 0.35957, 0.53534, 0.99031, 2.3775, 6.2236");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022489, 0.028082, 0.043118, 0.083058, 0.19011, 0.47632, 1.2405", \
                        "0.022120, 0.027900, 0.042986, 0.083046, 0.19007, 0.47611, 1.2405", \
                        "0.024061, 0.029058, 0.043059, 0.082984, 0.19006, 0.47634, 1.2401", \
                        "0.036806, 0.041711, 0.052882, 0.086318, 0.19005, 0.47626, 1.2405", \
                        "0.061059, 0.068411, 0.084474, 0.11655, 0.20067, 0.47631, 1.2405", \
                        "0.10551, 0.11716, 0.14182, 0.18880, 0.27475, 0.49824, 1.2405", \
                        "0.18697, 0.20643, 0.24598, 0.31887, 0.44571, 0.66565, 1.2778");
                }
            }
        }
    }
}
