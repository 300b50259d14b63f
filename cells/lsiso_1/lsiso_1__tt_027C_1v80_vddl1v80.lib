/* gatelabs standard cells at tt_027C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_027C_1v80_vddl1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v80";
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
        cell_leakage_power : 0.025667;
        leakage_power () {
            value : 0.023614;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.023613;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.027147;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.028292;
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
            capacitance : 0.0047198;
            rise_capacitance : 0.0047201;
            fall_capacitance : 0.0047194;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021707;
            rise_capacitance : 0.0021673;
            fall_capacitance : 0.0021741;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057903;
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
                    values ("0.079988, 0.096516, 0.13855, 0.24698, 0.53220, 1.2915, 3.3178", \
                        "0.084436, 0.10084, 0.14284, 0.25155, 0.53709, 1.2965, 3.3229", \
                        "0.093991, 0.11030, 0.15225, 0.26133, 0.54745, 1.3073, 3.3339", \
                        "0.11077, 0.12688, 0.16860, 0.27764, 0.56436, 1.3248, 3.3517", \
                        "0.13717, 0.15324, 0.19477, 0.30359, 0.59046, 1.3515, 3.3790", \
                        "0.17989, 0.19593, 0.23702, 0.34529, 0.63202, 1.3934, 3.4215", \
                        "0.25587, 0.27235, 0.31290, 0.41995, 0.70549, 1.4669, 3.4956");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23621, 0.24382, 0.25991, 0.29124, 0.35374, 0.49551, 0.86119", \
                        "0.23719, 0.24475, 0.26080, 0.29213, 0.35464, 0.49642, 0.86205", \
                        "0.24740, 0.25498, 0.27097, 0.30227, 0.36478, 0.50654, 0.87225", \
                        "0.27727, 0.28481, 0.30079, 0.33208, 0.39458, 0.53636, 0.90209", \
                        "0.33520, 0.34274, 0.35870, 0.38998, 0.45250, 0.59428, 0.96009", \
                        "0.42979, 0.43735, 0.45341, 0.48490, 0.54785, 0.68994, 1.0556", \
                        "0.58848, 0.59605, 0.61208, 0.64347, 0.70620, 0.84850, 1.2154");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064288, 0.084722, 0.13938, 0.28553, 0.67628, 1.7199, 4.5071", \
                        "0.064312, 0.084767, 0.13941, 0.28556, 0.67615, 1.7199, 4.5071", \
                        "0.064318, 0.084735, 0.13937, 0.28558, 0.67627, 1.7200, 4.5070", \
                        "0.064695, 0.084947, 0.13934, 0.28558, 0.67625, 1.7199, 4.5071", \
                        "0.065771, 0.085966, 0.14005, 0.28577, 0.67627, 1.7200, 4.5071", \
                        "0.069695, 0.088388, 0.14109, 0.28646, 0.67674, 1.7199, 4.5071", \
                        "0.081483, 0.096572, 0.14384, 0.28682, 0.67717, 1.7205, 4.5070");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032865, 0.037509, 0.048255, 0.073276, 0.13514, 0.30526, 0.78114", \
                        "0.032943, 0.037536, 0.048235, 0.073347, 0.13516, 0.30528, 0.78109", \
                        "0.032881, 0.037472, 0.048300, 0.073329, 0.13516, 0.30522, 0.78113", \
                        "0.032942, 0.037501, 0.048273, 0.073349, 0.13517, 0.30523, 0.78119", \
                        "0.032902, 0.037599, 0.048304, 0.073346, 0.13517, 0.30522, 0.78122", \
                        "0.033253, 0.037887, 0.048754, 0.073975, 0.13592, 0.30554, 0.78118", \
                        "0.033110, 0.037776, 0.048564, 0.073700, 0.13566, 0.30625, 0.78261");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026072, 0.027560, 0.031356, 0.041159, 0.067023, 0.13581, 0.31778", \
                        "0.025988, 0.027460, 0.031254, 0.041089, 0.066977, 0.13577, 0.31773", \
                        "0.025982, 0.027432, 0.031215, 0.041077, 0.067032, 0.13587, 0.31787", \
                        "0.026692, 0.028120, 0.031884, 0.041740, 0.067748, 0.13664, 0.31870", \
                        "0.029199, 0.030608, 0.034331, 0.044169, 0.070188, 0.13916, 0.32138", \
                        "0.035518, 0.036888, 0.040562, 0.050336, 0.076327, 0.14534, 0.32784", \
                        "0.050552, 0.051854, 0.055423, 0.065095, 0.090988, 0.16002, 0.34298");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045275, 0.044064, 0.040755, 0.031450, 0.0058726, -0.062842, -0.24631", \
                        "0.044009, 0.042794, 0.039461, 0.030161, 0.0046114, -0.064123, -0.24797", \
                        "0.043032, 0.041820, 0.038471, 0.029135, 0.0035845, -0.065123, -0.24896", \
                        "0.042569, 0.041342, 0.037982, 0.028646, 0.0030948, -0.065618, -0.24930", \
                        "0.042972, 0.041743, 0.038383, 0.029035, 0.0034905, -0.065212, -0.24886", \
                        "0.044297, 0.043058, 0.039687, 0.030338, 0.0047847, -0.063903, -0.24754", \
                        "0.047391, 0.046139, 0.042777, 0.033432, 0.0078675, -0.060826, -0.24445");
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
                    values ("0.079988, 0.096516, 0.13855, 0.24698, 0.53220, 1.2915, 3.3178", \
                        "0.084436, 0.10084, 0.14284, 0.25155, 0.53709, 1.2965, 3.3229", \
                        "0.093991, 0.11030, 0.15225, 0.26133, 0.54745, 1.3073, 3.3339", \
                        "0.11077, 0.12688, 0.16860, 0.27764, 0.56436, 1.3248, 3.3517", \
                        "0.13717, 0.15324, 0.19477, 0.30359, 0.59046, 1.3515, 3.3790", \
                        "0.17989, 0.19593, 0.23702, 0.34529, 0.63202, 1.3934, 3.4215", \
                        "0.25587, 0.27235, 0.31290, 0.41995, 0.70549, 1.4669, 3.4956");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23621, 0.24382, 0.25991, 0.29124, 0.35374, 0.49551, 0.86119", \
                        "0.23719, 0.24475, 0.26080, 0.29213, 0.35464, 0.49642, 0.86205", \
                        "0.24740, 0.25498, 0.27097, 0.30227, 0.36478, 0.50654, 0.87225", \
                        "0.27727, 0.28481, 0.30079, 0.33208, 0.39458, 0.53636, 0.90209", \
                        "0.33520, 0.34274, 0.35870, 0.38998, 0.45250, 0.59428, 0.96009", \
                        "0.42979, 0.43735, 0.45341, 0.48490, 0.54785, 0.68994, 1.0556", \
                        "0.58848, 0.59605, 0.61208, 0.64347, 0.70620, 0.84850, 1.2154");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064288, 0.084722, 0.13938, 0.28553, 0.67628, 1.7199, 4.5071", \
                        "0.064312, 0.084767, 0.13941, 0.28556, 0.67615, 1.7199, 4.5071", \
                        "0.064318, 0.084735, 0.13937, 0.28558, 0.67627, 1.7200, 4.5070", \
                        "0.064695, 0.084947, 0.13934, 0.28558, 0.67625, 1.7199, 4.5071", \
                        "0.065771, 0.085966, 0.14005, 0.28577, 0.67627, 1.7200, 4.5071", \
                        "0.069695, 0.088388, 0.14109, 0.28646, 0.67674, 1.7199, 4.5071", \
                        "0.081483, 0.096572, 0.14384, 0.28682, 0.67717, 1.7205, 4.5070");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032865, 0.037509, 0.048255, 0.073276, 0.13514, 0.30526, 0.78114", \
                        "0.032943, 0.037536, 0.048235, 0.073347, 0.13516, 0.30528, 0.78109", \
                        "0.032881, 0.037472, 0.048300, 0.073329, 0.13516, 0.30522, 0.78113", \
                        "0.032942, 0.037501, 0.048273, 0.073349, 0.13517, 0.30523, 0.78119", \
                        "0.032902, 0.037599, 0.048304, 0.073346, 0.13517, 0.30522, 0.78122", \
                        "0.033253, 0.037887, 0.048754, 0.073975, 0.13592, 0.30554, 0.78118", \
                        "0.033110, 0.037776, 0.048564, 0.073700, 0.13566, 0.30625, 0.78261");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.074215, 0.089982, 0.13112, 0.23864, 0.52353, 1.2826, 3.3090", \
                        "0.078593, 0.094310, 0.13559, 0.24373, 0.52917, 1.2886, 3.3151", \
                        "0.090808, 0.10628, 0.14726, 0.25548, 0.54158, 1.3016, 3.3285", \
                        "0.11768, 0.13302, 0.17371, 0.28149, 0.56771, 1.3285, 3.3559", \
                        "0.16811, 0.18747, 0.23316, 0.34117, 0.62700, 1.3881, 3.4162", \
                        "0.25223, 0.28074, 0.34358, 0.47462, 0.76485, 1.5259, 3.5546", \
                        "0.39404, 0.43768, 0.53316, 0.71990, 1.0746, 1.8455, 3.8746");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017314, 0.020424, 0.028265, 0.048145, 0.099890, 0.23701, 0.60245", \
                        "0.022315, 0.025329, 0.033101, 0.052970, 0.10472, 0.24185, 0.60733", \
                        "0.032397, 0.036227, 0.044679, 0.064359, 0.11609, 0.25318, 0.61867", \
                        "0.045512, 0.051462, 0.064552, 0.090356, 0.14259, 0.27958, 0.64496", \
                        "0.059137, 0.068462, 0.089185, 0.12973, 0.20197, 0.34083, 0.70582", \
                        "0.064231, 0.078969, 0.11188, 0.17641, 0.29019, 0.47979, 0.84706", \
                        "0.034342, 0.057673, 0.10987, 0.21286, 0.39411, 0.69249, 1.1732");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063167, 0.083820, 0.13884, 0.28540, 0.67620, 1.7199, 4.5072", \
                        "0.063159, 0.083825, 0.13885, 0.28520, 0.67626, 1.7200, 4.5070", \
                        "0.063187, 0.083824, 0.13883, 0.28522, 0.67616, 1.7199, 4.5071", \
                        "0.065794, 0.085198, 0.13892, 0.28520, 0.67616, 1.7199, 4.5072", \
                        "0.084767, 0.10243, 0.14952, 0.28704, 0.67619, 1.7200, 4.5072", \
                        "0.12770, 0.14817, 0.19747, 0.31955, 0.68139, 1.7199, 4.5072", \
                        "0.21030, 0.23622, 0.29740, 0.43400, 0.75799, 1.7281, 4.5070");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013499, 0.017133, 0.026604, 0.051746, 0.11901, 0.29902, 0.77977", \
                        "0.013759, 0.017114, 0.026453, 0.051715, 0.11901, 0.29905, 0.77984", \
                        "0.019244, 0.021955, 0.029271, 0.052123, 0.11902, 0.29903, 0.77985", \
                        "0.030837, 0.034964, 0.043927, 0.062775, 0.12091, 0.29908, 0.77983", \
                        "0.051698, 0.057963, 0.071560, 0.097989, 0.14817, 0.30291, 0.77992", \
                        "0.088568, 0.099054, 0.12037, 0.16085, 0.23166, 0.36241, 0.78505", \
                        "0.15543, 0.17189, 0.20680, 0.27038, 0.37888, 0.56094, 0.90602");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010261, 0.011681, 0.015405, 0.025149, 0.050985, 0.11974, 0.30171", \
                        "0.010089, 0.011497, 0.015224, 0.025040, 0.050928, 0.11972, 0.30171", \
                        "0.0099395, 0.011339, 0.015046, 0.024874, 0.050816, 0.11967, 0.30170", \
                        "0.0098510, 0.011234, 0.014913, 0.024676, 0.050645, 0.11957, 0.30166", \
                        "0.0097860, 0.011159, 0.014819, 0.024544, 0.050458, 0.11941, 0.30166", \
                        "0.0098021, 0.011163, 0.014794, 0.024477, 0.050333, 0.11924, 0.30166", \
                        "0.010438, 0.011716, 0.015216, 0.024742, 0.050430, 0.11921, 0.30180");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00067512, -0.00066781, -0.0042712, -0.013924, -0.039675, -0.10844, -0.29211", \
                        "0.00055459, -0.00076699, -0.0043663, -0.013995, -0.039739, -0.10854, -0.29219", \
                        "0.00042002, -0.00090637, -0.0044793, -0.014073, -0.039784, -0.10858, -0.29228", \
                        "0.00025368, -0.0010558, -0.0046054, -0.014160, -0.039851, -0.10858, -0.29225", \
                        "0.00018500, -0.0011472, -0.0047098, -0.014263, -0.039915, -0.10862, -0.29226", \
                        "0.00045847, -0.00091775, -0.0045619, -0.014215, -0.039919, -0.10863, -0.29227", \
                        "0.0016189, 0.00017326, -0.0036246, -0.013544, -0.039551, -0.10846, -0.29218");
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
                    values ("0.074215, 0.089982, 0.13112, 0.23864, 0.52353, 1.2826, 3.3090", \
                        "0.078593, 0.094310, 0.13559, 0.24373, 0.52917, 1.2886, 3.3151", \
                        "0.090808, 0.10628, 0.14726, 0.25548, 0.54158, 1.3016, 3.3285", \
                        "0.11768, 0.13302, 0.17371, 0.28149, 0.56771, 1.3285, 3.3559", \
                        "0.16811, 0.18747, 0.23316, 0.34117, 0.62700, 1.3881, 3.4162", \
                        "0.25223, 0.28074, 0.34358, 0.47462, 0.76485, 1.5259, 3.5546", \
                        "0.39404, 0.43768, 0.53316, 0.71990, 1.0746, 1.8455, 3.8746");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017314, 0.020424, 0.028265, 0.048145, 0.099890, 0.23701, 0.60245", \
                        "0.022315, 0.025329, 0.033101, 0.052970, 0.10472, 0.24185, 0.60733", \
                        "0.032397, 0.036227, 0.044679, 0.064359, 0.11609, 0.25318, 0.61867", \
                        "0.045512, 0.051462, 0.064552, 0.090356, 0.14259, 0.27958, 0.64496", \
                        "0.059137, 0.068462, 0.089185, 0.12973, 0.20197, 0.34083, 0.70582", \
                        "0.064231, 0.078969, 0.11188, 0.17641, 0.29019, 0.47979, 0.84706", \
                        "0.034342, 0.057673, 0.10987, 0.21286, 0.39411, 0.69249, 1.1732");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063167, 0.083820, 0.13884, 0.28540, 0.67620, 1.7199, 4.5072", \
                        "0.063159, 0.083825, 0.13885, 0.28520, 0.67626, 1.7200, 4.5070", \
                        "0.063187, 0.083824, 0.13883, 0.28522, 0.67616, 1.7199, 4.5071", \
                        "0.065794, 0.085198, 0.13892, 0.28520, 0.67616, 1.7199, 4.5072", \
                        "0.084767, 0.10243, 0.14952, 0.28704, 0.67619, 1.7200, 4.5072", \
                        "0.12770, 0.14817, 0.19747, 0.31955, 0.68139, 1.7199, 4.5072", \
                        "0.21030, 0.23622, 0.29740, 0.43400, 0.75799, 1.7281, 4.5070");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013499, 0.017133, 0.026604, 0.051746, 0.11901, 0.29902, 0.77977", \
                        "0.013759, 0.017114, 0.026453, 0.051715, 0.11901, 0.29905, 0.77984", \
                        "0.019244, 0.021955, 0.029271, 0.052123, 0.11902, 0.29903, 0.77985", \
                        "0.030837, 0.034964, 0.043927, 0.062775, 0.12091, 0.29908, 0.77983", \
                        "0.051698, 0.057963, 0.071560, 0.097989, 0.14817, 0.30291, 0.77992", \
                        "0.088568, 0.099054, 0.12037, 0.16085, 0.23166, 0.36241, 0.78505", \
                        "0.15543, 0.17189, 0.20680, 0.27038, 0.37888, 0.56094, 0.90602");
                }
            }
        }
    }
}
