/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_n40C_1v80") {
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
        cell_leakage_power : 0.024781;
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
            capacitance : 0.0046692;
            rise_capacitance : 0.0046689;
            fall_capacitance : 0.0046695;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021445;
            rise_capacitance : 0.0021406;
            fall_capacitance : 0.0021484;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.052822;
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
                    values ("0.096862, 0.11488, 0.16144, 0.28228, 0.60030, 1.4466, 3.7052", \
                        "0.10118, 0.11905, 0.16562, 0.28677, 0.60523, 1.4518, 3.7105", \
                        "0.11077, 0.12854, 0.17506, 0.29654, 0.61573, 1.4628, 3.7217", \
                        "0.12811, 0.14570, 0.19198, 0.31345, 0.63321, 1.4810, 3.7403", \
                        "0.15696, 0.17445, 0.22052, 0.34168, 0.66156, 1.5101, 3.7701", \
                        "0.20689, 0.22421, 0.26985, 0.39062, 0.71030, 1.5592, 3.8201", \
                        "0.30439, 0.32152, 0.36644, 0.48634, 0.80530, 1.6542, 3.9158");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25360, 0.26029, 0.27482, 0.30364, 0.36134, 0.49051, 0.82076", \
                        "0.25511, 0.26181, 0.27627, 0.30511, 0.36281, 0.49200, 0.82218", \
                        "0.26683, 0.27351, 0.28794, 0.31674, 0.37443, 0.50363, 0.83373", \
                        "0.30017, 0.30684, 0.32128, 0.35003, 0.40770, 0.53692, 0.86712", \
                        "0.37214, 0.37877, 0.39319, 0.42195, 0.47967, 0.60887, 0.93914", \
                        "0.50061, 0.50728, 0.52180, 0.55075, 0.60861, 0.73784, 1.0680", \
                        "0.72861, 0.73521, 0.74966, 0.77850, 0.83634, 0.96591, 1.2970");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079082, 0.10133, 0.16132, 0.32124, 0.74782, 1.8873, 4.9301", \
                        "0.079121, 0.10139, 0.16133, 0.32125, 0.74778, 1.8872, 4.9301", \
                        "0.079112, 0.10136, 0.16134, 0.32125, 0.74777, 1.8872, 4.9301", \
                        "0.079290, 0.10161, 0.16136, 0.32123, 0.74787, 1.8873, 4.9299", \
                        "0.080008, 0.10226, 0.16181, 0.32122, 0.74792, 1.8874, 4.9301", \
                        "0.081602, 0.10329, 0.16213, 0.32176, 0.74806, 1.8873, 4.9300", \
                        "0.087081, 0.10643, 0.16337, 0.32218, 0.74863, 1.8877, 4.9302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035138, 0.039048, 0.048720, 0.071332, 0.12666, 0.27721, 0.70012", \
                        "0.035090, 0.039131, 0.048700, 0.071383, 0.12669, 0.27718, 0.70012", \
                        "0.035167, 0.039071, 0.048759, 0.071399, 0.12671, 0.27719, 0.70012", \
                        "0.035147, 0.039113, 0.048777, 0.071361, 0.12670, 0.27719, 0.70009", \
                        "0.035132, 0.039180, 0.048808, 0.071381, 0.12669, 0.27722, 0.70009", \
                        "0.035512, 0.039563, 0.049244, 0.071870, 0.12698, 0.27729, 0.70012", \
                        "0.035347, 0.039260, 0.048973, 0.071619, 0.12710, 0.27808, 0.70111");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026953, 0.028424, 0.032217, 0.042031, 0.067904, 0.13667, 0.31788", \
                        "0.026877, 0.028336, 0.032119, 0.041969, 0.067885, 0.13666, 0.31789", \
                        "0.026792, 0.028237, 0.032021, 0.041909, 0.067877, 0.13669, 0.31801", \
                        "0.027372, 0.028805, 0.032570, 0.042450, 0.068472, 0.13736, 0.31872", \
                        "0.029571, 0.030993, 0.034734, 0.044581, 0.070620, 0.13958, 0.32110", \
                        "0.035203, 0.036598, 0.040304, 0.050109, 0.076126, 0.14515, 0.32705", \
                        "0.048882, 0.050241, 0.053877, 0.063618, 0.089562, 0.15861, 0.34113");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045259, 0.044056, 0.040751, 0.031441, 0.0058736, -0.062867, -0.24655", \
                        "0.044055, 0.042855, 0.039531, 0.030205, 0.0046385, -0.064088, -0.24777", \
                        "0.043172, 0.041973, 0.038625, 0.029302, 0.0037338, -0.064998, -0.24867", \
                        "0.042594, 0.041389, 0.038039, 0.028699, 0.0031225, -0.065596, -0.24927", \
                        "0.042802, 0.041584, 0.038233, 0.028883, 0.0033218, -0.065394, -0.24905", \
                        "0.043644, 0.042426, 0.039068, 0.029720, 0.0041499, -0.064556, -0.24822", \
                        "0.045787, 0.044575, 0.041207, 0.031858, 0.0062837, -0.062427, -0.24610");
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
                    values ("0.096862, 0.11488, 0.16144, 0.28228, 0.60030, 1.4466, 3.7052", \
                        "0.10118, 0.11905, 0.16562, 0.28677, 0.60523, 1.4518, 3.7105", \
                        "0.11077, 0.12854, 0.17506, 0.29654, 0.61573, 1.4628, 3.7217", \
                        "0.12811, 0.14570, 0.19198, 0.31345, 0.63321, 1.4810, 3.7403", \
                        "0.15696, 0.17445, 0.22052, 0.34168, 0.66156, 1.5101, 3.7701", \
                        "0.20689, 0.22421, 0.26985, 0.39062, 0.71030, 1.5592, 3.8201", \
                        "0.30439, 0.32152, 0.36644, 0.48634, 0.80530, 1.6542, 3.9158");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25360, 0.26029, 0.27482, 0.30364, 0.36134, 0.49051, 0.82076", \
                        "0.25511, 0.26181, 0.27627, 0.30511, 0.36281, 0.49200, 0.82218", \
                        "0.26683, 0.27351, 0.28794, 0.31674, 0.37443, 0.50363, 0.83373", \
                        "0.30017, 0.30684, 0.32128, 0.35003, 0.40770, 0.53692, 0.86712", \
                        "0.37214, 0.37877, 0.39319, 0.42195, 0.47967, 0.60887, 0.93914", \
                        "0.50061, 0.50728, 0.52180, 0.55075, 0.60861, 0.73784, 1.0680", \
                        "0.72861, 0.73521, 0.74966, 0.77850, 0.83634, 0.96591, 1.2970");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079082, 0.10133, 0.16132, 0.32124, 0.74782, 1.8873, 4.9301", \
                        "0.079121, 0.10139, 0.16133, 0.32125, 0.74778, 1.8872, 4.9301", \
                        "0.079112, 0.10136, 0.16134, 0.32125, 0.74777, 1.8872, 4.9301", \
                        "0.079290, 0.10161, 0.16136, 0.32123, 0.74787, 1.8873, 4.9299", \
                        "0.080008, 0.10226, 0.16181, 0.32122, 0.74792, 1.8874, 4.9301", \
                        "0.081602, 0.10329, 0.16213, 0.32176, 0.74806, 1.8873, 4.9300", \
                        "0.087081, 0.10643, 0.16337, 0.32218, 0.74863, 1.8877, 4.9302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035138, 0.039048, 0.048720, 0.071332, 0.12666, 0.27721, 0.70012", \
                        "0.035090, 0.039131, 0.048700, 0.071383, 0.12669, 0.27718, 0.70012", \
                        "0.035167, 0.039071, 0.048759, 0.071399, 0.12671, 0.27719, 0.70012", \
                        "0.035147, 0.039113, 0.048777, 0.071361, 0.12670, 0.27719, 0.70009", \
                        "0.035132, 0.039180, 0.048808, 0.071381, 0.12669, 0.27722, 0.70009", \
                        "0.035512, 0.039563, 0.049244, 0.071870, 0.12698, 0.27729, 0.70012", \
                        "0.035347, 0.039260, 0.048973, 0.071619, 0.12710, 0.27808, 0.70111");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.089159, 0.10655, 0.15220, 0.27207, 0.58962, 1.4357, 3.6943", \
                        "0.093996, 0.11128, 0.15704, 0.27747, 0.59570, 1.4423, 3.7010", \
                        "0.10780, 0.12489, 0.17031, 0.29074, 0.60959, 1.4569, 3.7160", \
                        "0.13908, 0.15613, 0.20120, 0.32110, 0.63993, 1.4880, 3.7478", \
                        "0.20623, 0.22528, 0.27138, 0.39102, 0.70930, 1.5574, 3.8181", \
                        "0.33299, 0.35925, 0.41953, 0.55193, 0.87066, 1.7185, 3.9795", \
                        "0.56222, 0.60455, 0.69715, 0.87984, 1.2414, 2.0915, 4.3528");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017067, 0.019800, 0.026790, 0.044654, 0.091280, 0.21493, 0.54462", \
                        "0.022274, 0.024925, 0.031842, 0.049684, 0.096307, 0.21996, 0.54963", \
                        "0.032815, 0.036210, 0.043835, 0.061508, 0.10809, 0.23172, 0.56137", \
                        "0.047430, 0.052671, 0.064500, 0.088169, 0.13554, 0.25903, 0.58859", \
                        "0.064988, 0.073349, 0.092054, 0.12918, 0.19612, 0.32243, 0.65163", \
                        "0.079000, 0.092600, 0.12276, 0.18221, 0.28759, 0.46424, 0.79768", \
                        "0.065329, 0.088026, 0.13833, 0.23585, 0.40526, 0.68313, 1.1320");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078726, 0.10121, 0.16118, 0.32112, 0.74784, 1.8874, 4.9300", \
                        "0.078713, 0.10121, 0.16119, 0.32116, 0.74779, 1.8873, 4.9301", \
                        "0.078715, 0.10121, 0.16125, 0.32119, 0.74789, 1.8873, 4.9301", \
                        "0.079105, 0.10134, 0.16124, 0.32104, 0.74787, 1.8874, 4.9301", \
                        "0.091871, 0.11142, 0.16604, 0.32104, 0.74779, 1.8873, 4.9301", \
                        "0.12961, 0.15058, 0.20251, 0.33992, 0.74835, 1.8873, 4.9300", \
                        "0.21179, 0.23681, 0.29631, 0.43453, 0.79472, 1.8878, 4.9302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013222, 0.016432, 0.024856, 0.047216, 0.10714, 0.26757, 0.69618", \
                        "0.013514, 0.016456, 0.024685, 0.047185, 0.10715, 0.26757, 0.69630", \
                        "0.018817, 0.021184, 0.027666, 0.047654, 0.10715, 0.26756, 0.69624", \
                        "0.029942, 0.033542, 0.041668, 0.058423, 0.10931, 0.26763, 0.69620", \
                        "0.049963, 0.055403, 0.067538, 0.092022, 0.13728, 0.27285, 0.69621", \
                        "0.086447, 0.095353, 0.11437, 0.15071, 0.21614, 0.33364, 0.70312", \
                        "0.15541, 0.16994, 0.20009, 0.25637, 0.35470, 0.52281, 0.83103");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010721, 0.012126, 0.015839, 0.025592, 0.051426, 0.12016, 0.30139", \
                        "0.010538, 0.011942, 0.015678, 0.025468, 0.051361, 0.12013, 0.30138", \
                        "0.010402, 0.011769, 0.015492, 0.025309, 0.051239, 0.12008, 0.30137", \
                        "0.010309, 0.011692, 0.015368, 0.025116, 0.051064, 0.11997, 0.30136", \
                        "0.010254, 0.011624, 0.015275, 0.024988, 0.050886, 0.11981, 0.30134", \
                        "0.010216, 0.011579, 0.015219, 0.024907, 0.050763, 0.11963, 0.30136", \
                        "0.010193, 0.011554, 0.015185, 0.024862, 0.050686, 0.11953, 0.30154");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0011141, -0.00023037, -0.0038413, -0.013485, -0.039234, -0.10801, -0.29168", \
                        "0.0010244, -0.00031738, -0.0039097, -0.013548, -0.039301, -0.10806, -0.29174", \
                        "0.00090516, -0.00042719, -0.0040021, -0.013619, -0.039350, -0.10812, -0.29179", \
                        "0.00074384, -0.00057291, -0.0041300, -0.013700, -0.039401, -0.10816, -0.29181", \
                        "0.00057316, -0.00074902, -0.0042871, -0.013825, -0.039475, -0.10819, -0.29183", \
                        "0.00049662, -0.00083945, -0.0044096, -0.013960, -0.039581, -0.10824, -0.29186", \
                        "0.00061484, -0.00074602, -0.0043637, -0.013994, -0.039671, -0.10832, -0.29190");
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
                    values ("0.089159, 0.10655, 0.15220, 0.27207, 0.58962, 1.4357, 3.6943", \
                        "0.093996, 0.11128, 0.15704, 0.27747, 0.59570, 1.4423, 3.7010", \
                        "0.10780, 0.12489, 0.17031, 0.29074, 0.60959, 1.4569, 3.7160", \
                        "0.13908, 0.15613, 0.20120, 0.32110, 0.63993, 1.4880, 3.7478", \
                        "0.20623, 0.22528, 0.27138, 0.39102, 0.70930, 1.5574, 3.8181", \
                        "0.33299, 0.35925, 0.41953, 0.55193, 0.87066, 1.7185, 3.9795", \
                        "0.56222, 0.60455, 0.69715, 0.87984, 1.2414, 2.0915, 4.3528");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017067, 0.019800, 0.026790, 0.044654, 0.091280, 0.21493, 0.54462", \
                        "0.022274, 0.024925, 0.031842, 0.049684, 0.096307, 0.21996, 0.54963", \
                        "0.032815, 0.036210, 0.043835, 0.061508, 0.10809, 0.23172, 0.56137", \
                        "0.047430, 0.052671, 0.064500, 0.088169, 0.13554, 0.25903, 0.58859", \
                        "0.064988, 0.073349, 0.092054, 0.12918, 0.19612, 0.32243, 0.65163", \
                        "0.079000, 0.092600, 0.12276, 0.18221, 0.28759, 0.46424, 0.79768", \
                        "0.065329, 0.088026, 0.13833, 0.23585, 0.40526, 0.68313, 1.1320");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078726, 0.10121, 0.16118, 0.32112, 0.74784, 1.8874, 4.9300", \
                        "0.078713, 0.10121, 0.16119, 0.32116, 0.74779, 1.8873, 4.9301", \
                        "0.078715, 0.10121, 0.16125, 0.32119, 0.74789, 1.8873, 4.9301", \
                        "0.079105, 0.10134, 0.16124, 0.32104, 0.74787, 1.8874, 4.9301", \
                        "0.091871, 0.11142, 0.16604, 0.32104, 0.74779, 1.8873, 4.9301", \
                        "0.12961, 0.15058, 0.20251, 0.33992, 0.74835, 1.8873, 4.9300", \
                        "0.21179, 0.23681, 0.29631, 0.43453, 0.79472, 1.8878, 4.9302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013222, 0.016432, 0.024856, 0.047216, 0.10714, 0.26757, 0.69618", \
                        "0.013514, 0.016456, 0.024685, 0.047185, 0.10715, 0.26757, 0.69630", \
                        "0.018817, 0.021184, 0.027666, 0.047654, 0.10715, 0.26756, 0.69624", \
                        "0.029942, 0.033542, 0.041668, 0.058423, 0.10931, 0.26763, 0.69620", \
                        "0.049963, 0.055403, 0.067538, 0.092022, 0.13728, 0.27285, 0.69621", \
                        "0.086447, 0.095353, 0.11437, 0.15071, 0.21614, 0.33364, 0.70312", \
                        "0.15541, 0.16994, 0.20009, 0.25637, 0.35470, 0.52281, 0.83103");
                }
            }
        }
    }
}
