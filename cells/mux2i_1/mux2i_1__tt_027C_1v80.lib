/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__tt_027C_1v80") {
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
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80";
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
        cell_leakage_power : 0.018316;
        leakage_power () {
            value : 0.024981;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.027368;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.019169;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.017463;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.015075;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.021556;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0092633;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.011651;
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
            capacitance : 0.0071682;
            rise_capacitance : 0.0071678;
            fall_capacitance : 0.0071686;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0066662;
            rise_capacitance : 0.0066657;
            fall_capacitance : 0.0066668;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0045389;
            rise_capacitance : 0.0045391;
            fall_capacitance : 0.0045387;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.077694;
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
                    values ("0.070140, 0.081708, 0.11138, 0.18805, 0.38997, 0.92695, 2.3599", \
                        "0.074018, 0.085522, 0.11505, 0.19178, 0.39374, 0.93083, 2.3637", \
                        "0.084762, 0.096130, 0.12547, 0.20214, 0.40432, 0.94171, 2.3748", \
                        "0.11324, 0.12466, 0.15386, 0.23022, 0.43244, 0.97022, 2.4038", \
                        "0.16892, 0.18635, 0.22368, 0.30156, 0.50338, 1.0413, 2.4753", \
                        "0.25648, 0.28505, 0.34615, 0.46096, 0.67266, 1.2099, 2.6440", \
                        "0.39925, 0.44411, 0.54157, 0.72686, 1.0428, 1.6027, 3.0355");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053296, 0.059807, 0.073866, 0.10337, 0.16935, 0.33533, 0.77654", \
                        "0.055689, 0.062280, 0.076463, 0.10605, 0.17206, 0.33810, 0.77930", \
                        "0.065873, 0.072820, 0.087459, 0.11747, 0.18367, 0.34969, 0.79088", \
                        "0.087709, 0.097230, 0.11481, 0.14679, 0.21383, 0.37996, 0.82108", \
                        "0.10902, 0.12612, 0.15712, 0.20464, 0.28029, 0.44701, 0.88788", \
                        "0.10449, 0.13396, 0.19144, 0.27818, 0.39932, 0.59455, 1.0346", \
                        "0.050263, 0.089324, 0.17336, 0.32815, 0.54498, 0.85487, 1.3658");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038914, 0.053765, 0.093942, 0.20234, 0.49216, 1.2664, 3.3343", \
                        "0.038916, 0.053762, 0.093941, 0.20237, 0.49216, 1.2665, 3.3341", \
                        "0.038998, 0.053827, 0.093960, 0.20236, 0.49216, 1.2665, 3.3342", \
                        "0.041803, 0.055447, 0.094341, 0.20247, 0.49215, 1.2665, 3.3342", \
                        "0.064581, 0.079265, 0.11181, 0.20685, 0.49212, 1.2664, 3.3343", \
                        "0.10812, 0.12994, 0.17608, 0.26339, 0.50618, 1.2663, 3.3342", \
                        "0.18223, 0.21684, 0.28914, 0.41870, 0.64529, 1.2935, 3.3344");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023508, 0.028531, 0.040583, 0.069965, 0.14794, 0.36581, 0.95790", \
                        "0.023789, 0.028707, 0.040686, 0.070005, 0.14793, 0.36569, 0.95804", \
                        "0.025825, 0.030460, 0.041829, 0.070604, 0.14814, 0.36585, 0.95812", \
                        "0.040914, 0.043284, 0.050472, 0.074485, 0.14937, 0.36598, 0.95807", \
                        "0.080037, 0.084111, 0.089618, 0.10419, 0.16177, 0.36714, 0.95816", \
                        "0.13753, 0.15251, 0.17302, 0.19181, 0.23869, 0.40008, 0.95860", \
                        "0.20372, 0.23175, 0.28645, 0.35559, 0.42329, 0.58382, 1.0345");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012328, 0.013772, 0.017543, 0.027363, 0.053253, 0.12210, 0.30562", \
                        "0.012316, 0.013752, 0.017508, 0.027323, 0.053227, 0.12209, 0.30562", \
                        "0.012255, 0.013671, 0.017397, 0.027203, 0.053141, 0.12205, 0.30560", \
                        "0.012183, 0.013578, 0.017270, 0.027042, 0.052990, 0.12196, 0.30556", \
                        "0.012182, 0.013550, 0.017202, 0.026920, 0.052817, 0.12181, 0.30549", \
                        "0.012374, 0.013707, 0.017298, 0.026934, 0.052731, 0.12165, 0.30538", \
                        "0.013252, 0.014501, 0.017953, 0.027403, 0.052972, 0.12168, 0.30531");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0064868, -0.0077604, -0.011274, -0.020846, -0.046568, -0.11534, -0.29904", \
                        "-0.0065609, -0.0078287, -0.011323, -0.020870, -0.046576, -0.11534, -0.29903", \
                        "-0.0066523, -0.0079277, -0.011409, -0.020920, -0.046595, -0.11535, -0.29903", \
                        "-0.0066566, -0.0079701, -0.011485, -0.020986, -0.046628, -0.11536, -0.29903", \
                        "-0.0064574, -0.0078346, -0.011447, -0.021017, -0.046659, -0.11537, -0.29903", \
                        "-0.0057920, -0.0072740, -0.011065, -0.020835, -0.046599, -0.11535, -0.29902", \
                        "-0.0041781, -0.0057636, -0.0098084, -0.019994, -0.046153, -0.11513, -0.29891");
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
                    values ("0.070133, 0.081708, 0.11138, 0.18805, 0.38997, 0.92692, 2.3599", \
                        "0.074011, 0.085517, 0.11505, 0.19178, 0.39374, 0.93082, 2.3637", \
                        "0.084757, 0.096118, 0.12547, 0.20213, 0.40429, 0.94171, 2.3748", \
                        "0.11324, 0.12466, 0.15386, 0.23022, 0.43244, 0.97022, 2.4038", \
                        "0.16892, 0.18635, 0.22368, 0.30156, 0.50338, 1.0413, 2.4753", \
                        "0.25646, 0.28505, 0.34615, 0.46096, 0.67266, 1.2099, 2.6440", \
                        "0.39925, 0.44411, 0.54157, 0.72686, 1.0428, 1.6027, 3.0355");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053244, 0.059763, 0.073818, 0.10333, 0.16932, 0.33532, 0.77652", \
                        "0.055618, 0.062235, 0.076413, 0.10601, 0.17204, 0.33807, 0.77926", \
                        "0.065856, 0.072781, 0.087440, 0.11746, 0.18366, 0.34965, 0.79083", \
                        "0.087704, 0.097230, 0.11481, 0.14679, 0.21382, 0.37996, 0.82105", \
                        "0.10902, 0.12612, 0.15712, 0.20463, 0.28029, 0.44701, 0.88788", \
                        "0.10449, 0.13394, 0.19132, 0.27817, 0.39932, 0.59455, 1.0346", \
                        "0.050262, 0.089324, 0.17336, 0.32815, 0.54497, 0.85486, 1.3658");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038910, 0.053737, 0.093910, 0.20227, 0.49216, 1.2664, 3.3343", \
                        "0.038912, 0.053762, 0.093941, 0.20233, 0.49216, 1.2665, 3.3341", \
                        "0.038989, 0.053825, 0.093960, 0.20234, 0.49213, 1.2664, 3.3342", \
                        "0.041797, 0.055441, 0.094340, 0.20247, 0.49214, 1.2665, 3.3342", \
                        "0.064567, 0.079265, 0.11181, 0.20685, 0.49212, 1.2663, 3.3343", \
                        "0.10812, 0.12994, 0.17608, 0.26336, 0.50618, 1.2663, 3.3342", \
                        "0.18220, 0.21684, 0.28914, 0.41867, 0.64529, 1.2935, 3.3342");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023508, 0.028531, 0.040583, 0.069965, 0.14794, 0.36577, 0.95778", \
                        "0.023724, 0.028697, 0.040686, 0.069989, 0.14791, 0.36567, 0.95804", \
                        "0.025813, 0.030368, 0.041819, 0.070604, 0.14814, 0.36585, 0.95812", \
                        "0.040914, 0.043278, 0.050472, 0.074485, 0.14937, 0.36585, 0.95807", \
                        "0.079925, 0.084111, 0.089618, 0.10419, 0.16175, 0.36714, 0.95816", \
                        "0.13751, 0.15250, 0.17302, 0.19180, 0.23869, 0.40005, 0.95858", \
                        "0.20370, 0.23174, 0.28645, 0.35558, 0.42329, 0.58382, 1.0345");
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
                    values ("0.070140, 0.081690, 0.11133, 0.18804, 0.38997, 0.92695, 2.3598", \
                        "0.074018, 0.085522, 0.11505, 0.19178, 0.39374, 0.93083, 2.3637", \
                        "0.084762, 0.096130, 0.12547, 0.20214, 0.40432, 0.94168, 2.3748", \
                        "0.11324, 0.12466, 0.15386, 0.23022, 0.43244, 0.97022, 2.4038", \
                        "0.16892, 0.18635, 0.22368, 0.30156, 0.50338, 1.0413, 2.4753", \
                        "0.25648, 0.28505, 0.34615, 0.46096, 0.67265, 1.2099, 2.6439", \
                        "0.39925, 0.44411, 0.54156, 0.72685, 1.0428, 1.6027, 3.0355");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053296, 0.059807, 0.073866, 0.10337, 0.16935, 0.33533, 0.77654", \
                        "0.055689, 0.062280, 0.076463, 0.10605, 0.17206, 0.33810, 0.77930", \
                        "0.065873, 0.072820, 0.087459, 0.11747, 0.18367, 0.34969, 0.79088", \
                        "0.087709, 0.097159, 0.11478, 0.14679, 0.21383, 0.37989, 0.82108", \
                        "0.10887, 0.12612, 0.15712, 0.20464, 0.28029, 0.44700, 0.88786", \
                        "0.10449, 0.13396, 0.19144, 0.27818, 0.39932, 0.59454, 1.0346", \
                        "0.050263, 0.089322, 0.17336, 0.32815, 0.54498, 0.85487, 1.3658");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038914, 0.053765, 0.093942, 0.20234, 0.49216, 1.2664, 3.3342", \
                        "0.038916, 0.053762, 0.093931, 0.20237, 0.49216, 1.2665, 3.3340", \
                        "0.038998, 0.053827, 0.093960, 0.20236, 0.49216, 1.2665, 3.3342", \
                        "0.041803, 0.055447, 0.094341, 0.20246, 0.49215, 1.2665, 3.3342", \
                        "0.064581, 0.079261, 0.11180, 0.20685, 0.49212, 1.2664, 3.3343", \
                        "0.10810, 0.12991, 0.17608, 0.26339, 0.50617, 1.2663, 3.3340", \
                        "0.18223, 0.21683, 0.28908, 0.41870, 0.64525, 1.2935, 3.3344");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023499, 0.028492, 0.040542, 0.069942, 0.14792, 0.36581, 0.95790", \
                        "0.023789, 0.028707, 0.040643, 0.070005, 0.14793, 0.36569, 0.95778", \
                        "0.025825, 0.030460, 0.041829, 0.070574, 0.14814, 0.36583, 0.95805", \
                        "0.040843, 0.043284, 0.050414, 0.074472, 0.14937, 0.36598, 0.95804", \
                        "0.080037, 0.084094, 0.089614, 0.10419, 0.16177, 0.36714, 0.95816", \
                        "0.13753, 0.15251, 0.17289, 0.19181, 0.23869, 0.40008, 0.95860", \
                        "0.20372, 0.23175, 0.28645, 0.35559, 0.42328, 0.58381, 1.0345");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065611, 0.077176, 0.10688, 0.18360, 0.38546, 0.92248, 2.3554", \
                        "0.069843, 0.081342, 0.11085, 0.18758, 0.38967, 0.92680, 2.3598", \
                        "0.081140, 0.092430, 0.12179, 0.19848, 0.40084, 0.93836, 2.3715", \
                        "0.11056, 0.12200, 0.15109, 0.22750, 0.42994, 0.96792, 2.4015", \
                        "0.16615, 0.18385, 0.22161, 0.29964, 0.50159, 1.0397, 2.4738", \
                        "0.25364, 0.28252, 0.34404, 0.45935, 0.67131, 1.2087, 2.6429", \
                        "0.39680, 0.44183, 0.53960, 0.72529, 1.0416, 1.6017, 3.0346");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060774, 0.067376, 0.081631, 0.11145, 0.17780, 0.34391, 0.78516", \
                        "0.062395, 0.069062, 0.083402, 0.11330, 0.17968, 0.34585, 0.78707", \
                        "0.071429, 0.078326, 0.093001, 0.12322, 0.18975, 0.35596, 0.79712", \
                        "0.093070, 0.10221, 0.11930, 0.15121, 0.21852, 0.38479, 0.82597", \
                        "0.11427, 0.13141, 0.16173, 0.20885, 0.28424, 0.45111, 0.89205", \
                        "0.10778, 0.13754, 0.19558, 0.28281, 0.40390, 0.59855, 1.0388", \
                        "0.051114, 0.090413, 0.17510, 0.33168, 0.55027, 0.86014, 1.3700");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038428, 0.053251, 0.093541, 0.20189, 0.49201, 1.2663, 3.3341", \
                        "0.038414, 0.053274, 0.093539, 0.20217, 0.49199, 1.2663, 3.3341", \
                        "0.038528, 0.053322, 0.093548, 0.20205, 0.49200, 1.2662, 3.3340", \
                        "0.042069, 0.055544, 0.094109, 0.20220, 0.49204, 1.2663, 3.3341", \
                        "0.065444, 0.080160, 0.11246, 0.20695, 0.49206, 1.2662, 3.3341", \
                        "0.10919, 0.13100, 0.17704, 0.26414, 0.50609, 1.2662, 3.3341", \
                        "0.18308, 0.21783, 0.29003, 0.41936, 0.64587, 1.2935, 3.3341");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024119, 0.029100, 0.041173, 0.070637, 0.14855, 0.36613, 0.95826", \
                        "0.024326, 0.029276, 0.041267, 0.070676, 0.14855, 0.36610, 0.95805", \
                        "0.025785, 0.030516, 0.042075, 0.071118, 0.14872, 0.36611, 0.95827", \
                        "0.039322, 0.041760, 0.049443, 0.074543, 0.14980, 0.36622, 0.95809", \
                        "0.079937, 0.083572, 0.088665, 0.10344, 0.16153, 0.36760, 0.95838", \
                        "0.13959, 0.15442, 0.17467, 0.19254, 0.23843, 0.39947, 0.95854", \
                        "0.20461, 0.23309, 0.28882, 0.35917, 0.42587, 0.58363, 1.0333");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098691, 0.011329, 0.015118, 0.024948, 0.050840, 0.11969, 0.30321", \
                        "0.0098426, 0.011288, 0.015058, 0.024892, 0.050806, 0.11968, 0.30321", \
                        "0.0097572, 0.011179, 0.014918, 0.024747, 0.050708, 0.11963, 0.30320", \
                        "0.0096775, 0.011075, 0.014774, 0.024561, 0.050536, 0.11953, 0.30315", \
                        "0.0096723, 0.011042, 0.014696, 0.024420, 0.050336, 0.11936, 0.30307", \
                        "0.0098647, 0.011198, 0.014786, 0.024428, 0.050231, 0.11917, 0.30293", \
                        "0.010752, 0.011999, 0.015449, 0.024899, 0.050468, 0.11919, 0.30284");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0040427, -0.0053144, -0.0088193, -0.018378, -0.044092, -0.11286, -0.29656", \
                        "-0.0041043, -0.0053738, -0.0088650, -0.018404, -0.044104, -0.11287, -0.29656", \
                        "-0.0041870, -0.0054671, -0.0089508, -0.018459, -0.044130, -0.11288, -0.29656", \
                        "-0.0041645, -0.0054846, -0.0090099, -0.018520, -0.044166, -0.11290, -0.29657", \
                        "-0.0039379, -0.0053193, -0.0089422, -0.018529, -0.044188, -0.11291, -0.29657", \
                        "-0.0032666, -0.0047484, -0.0085433, -0.018326, -0.044110, -0.11288, -0.29656", \
                        "-0.0016554, -0.0032400, -0.0072843, -0.017474, -0.043645, -0.11264, -0.29644");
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
                    values ("0.065596, 0.077151, 0.10687, 0.18358, 0.38546, 0.92245, 2.3554", \
                        "0.069825, 0.081330, 0.11084, 0.18758, 0.38966, 0.92678, 2.3598", \
                        "0.081140, 0.092416, 0.12178, 0.19848, 0.40084, 0.93832, 2.3715", \
                        "0.11056, 0.12199, 0.15107, 0.22749, 0.42990, 0.96792, 2.4015", \
                        "0.16614, 0.18385, 0.22161, 0.29964, 0.50158, 1.0397, 2.4738", \
                        "0.25363, 0.28252, 0.34404, 0.45935, 0.67131, 1.2087, 2.6429", \
                        "0.39680, 0.44183, 0.53960, 0.72529, 1.0415, 1.6017, 3.0346");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060774, 0.067360, 0.081623, 0.11145, 0.17780, 0.34391, 0.78512", \
                        "0.062388, 0.069059, 0.083388, 0.11329, 0.17968, 0.34578, 0.78706", \
                        "0.071420, 0.078313, 0.092984, 0.12321, 0.18974, 0.35594, 0.79712", \
                        "0.093070, 0.10221, 0.11929, 0.15121, 0.21852, 0.38479, 0.82597", \
                        "0.11427, 0.13140, 0.16173, 0.20885, 0.28424, 0.45111, 0.89202", \
                        "0.10777, 0.13754, 0.19558, 0.28281, 0.40390, 0.59855, 1.0388", \
                        "0.051113, 0.090408, 0.17510, 0.33168, 0.55027, 0.86014, 1.3700");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038427, 0.053190, 0.093478, 0.20185, 0.49201, 1.2663, 3.3341", \
                        "0.038403, 0.053274, 0.093539, 0.20217, 0.49199, 1.2663, 3.3341", \
                        "0.038500, 0.053302, 0.093548, 0.20205, 0.49200, 1.2662, 3.3340", \
                        "0.042043, 0.055544, 0.094109, 0.20220, 0.49204, 1.2662, 3.3341", \
                        "0.065424, 0.080160, 0.11246, 0.20695, 0.49203, 1.2662, 3.3341", \
                        "0.10918, 0.13100, 0.17704, 0.26414, 0.50607, 1.2662, 3.3341", \
                        "0.18304, 0.21783, 0.29003, 0.41936, 0.64568, 1.2934, 3.3341");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024119, 0.029049, 0.041173, 0.070637, 0.14855, 0.36613, 0.95826", \
                        "0.024326, 0.029276, 0.041267, 0.070676, 0.14855, 0.36610, 0.95805", \
                        "0.025782, 0.030516, 0.042075, 0.071118, 0.14872, 0.36611, 0.95824", \
                        "0.039322, 0.041759, 0.049440, 0.074543, 0.14980, 0.36621, 0.95809", \
                        "0.079937, 0.083572, 0.088665, 0.10344, 0.16152, 0.36760, 0.95838", \
                        "0.13957, 0.15442, 0.17467, 0.19253, 0.23843, 0.39946, 0.95854", \
                        "0.20461, 0.23308, 0.28882, 0.35917, 0.42587, 0.58361, 1.0333");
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
                    values ("0.065611, 0.077176, 0.10688, 0.18360, 0.38543, 0.92248, 2.3554", \
                        "0.069843, 0.081342, 0.11085, 0.18756, 0.38967, 0.92680, 2.3598", \
                        "0.081140, 0.092430, 0.12179, 0.19848, 0.40082, 0.93836, 2.3715", \
                        "0.11056, 0.12200, 0.15109, 0.22750, 0.42994, 0.96788, 2.4015", \
                        "0.16615, 0.18385, 0.22161, 0.29962, 0.50159, 1.0397, 2.4738", \
                        "0.25364, 0.28252, 0.34404, 0.45935, 0.67125, 1.2087, 2.6429", \
                        "0.39680, 0.44183, 0.53958, 0.72528, 1.0416, 1.6017, 3.0346");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060751, 0.067376, 0.081631, 0.11145, 0.17780, 0.34391, 0.78516", \
                        "0.062395, 0.069062, 0.083402, 0.11330, 0.17968, 0.34585, 0.78707", \
                        "0.071429, 0.078326, 0.093001, 0.12322, 0.18975, 0.35596, 0.79710", \
                        "0.093070, 0.10221, 0.11930, 0.15121, 0.21852, 0.38479, 0.82597", \
                        "0.11427, 0.13141, 0.16173, 0.20885, 0.28424, 0.45111, 0.89205", \
                        "0.10778, 0.13754, 0.19558, 0.28281, 0.40390, 0.59855, 1.0388", \
                        "0.051114, 0.090413, 0.17510, 0.33168, 0.55027, 0.86013, 1.3700");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038428, 0.053251, 0.093541, 0.20189, 0.49191, 1.2663, 3.3341", \
                        "0.038414, 0.053261, 0.093533, 0.20212, 0.49199, 1.2663, 3.3341", \
                        "0.038528, 0.053322, 0.093524, 0.20190, 0.49194, 1.2662, 3.3339", \
                        "0.042069, 0.055527, 0.094083, 0.20211, 0.49188, 1.2663, 3.3341", \
                        "0.065444, 0.080158, 0.11245, 0.20662, 0.49206, 1.2662, 3.3341", \
                        "0.10919, 0.13098, 0.17704, 0.26414, 0.50609, 1.2662, 3.3341", \
                        "0.18308, 0.21782, 0.29003, 0.41936, 0.64587, 1.2935, 3.3341");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024102, 0.029100, 0.041164, 0.070632, 0.14853, 0.36612, 0.95801", \
                        "0.024317, 0.029230, 0.041247, 0.070673, 0.14853, 0.36610, 0.95797", \
                        "0.025785, 0.030507, 0.042072, 0.071089, 0.14870, 0.36594, 0.95827", \
                        "0.039317, 0.041760, 0.049443, 0.074529, 0.14980, 0.36622, 0.95808", \
                        "0.079933, 0.083568, 0.088663, 0.10344, 0.16153, 0.36759, 0.95831", \
                        "0.13959, 0.15439, 0.17467, 0.19254, 0.23843, 0.39947, 0.95854", \
                        "0.20461, 0.23309, 0.28882, 0.35916, 0.42587, 0.58363, 1.0333");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14404, 0.15552, 0.18503, 0.26168, 0.46407, 1.0020, 2.4354", \
                        "0.14877, 0.16025, 0.18976, 0.26642, 0.46881, 1.0068, 2.4403", \
                        "0.16161, 0.17312, 0.20263, 0.27929, 0.48162, 1.0196, 2.4532", \
                        "0.19360, 0.20509, 0.23463, 0.31130, 0.51356, 1.0514, 2.4850", \
                        "0.26401, 0.27557, 0.30510, 0.38179, 0.58398, 1.1216, 2.5553", \
                        "0.37996, 0.39158, 0.42133, 0.49826, 0.70058, 1.2381, 2.6717", \
                        "0.56653, 0.57825, 0.60813, 0.68553, 0.88820, 1.4258, 2.8589");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093136, 0.099579, 0.11353, 0.14289, 0.20874, 0.37469, 0.81580", \
                        "0.097933, 0.10437, 0.11833, 0.14770, 0.21355, 0.37953, 0.82070", \
                        "0.11064, 0.11706, 0.13103, 0.16041, 0.22626, 0.39217, 0.83343", \
                        "0.14198, 0.14841, 0.16240, 0.19182, 0.25772, 0.42370, 0.86491", \
                        "0.20841, 0.21550, 0.23054, 0.26103, 0.32737, 0.49335, 0.93455", \
                        "0.31694, 0.32602, 0.34449, 0.37936, 0.44953, 0.61707, 1.0581", \
                        "0.49369, 0.50561, 0.52965, 0.57298, 0.65097, 0.82123, 1.2634");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039896, 0.054635, 0.094490, 0.20261, 0.49215, 1.2665, 3.3342", \
                        "0.039886, 0.054632, 0.094486, 0.20252, 0.49212, 1.2665, 3.3342", \
                        "0.039967, 0.054584, 0.094424, 0.20253, 0.49213, 1.2664, 3.3342", \
                        "0.039871, 0.054566, 0.094501, 0.20250, 0.49222, 1.2665, 3.3342", \
                        "0.041468, 0.055555, 0.094845, 0.20265, 0.49217, 1.2664, 3.3341", \
                        "0.047277, 0.060061, 0.096972, 0.20338, 0.49293, 1.2666, 3.3343", \
                        "0.060665, 0.072443, 0.10537, 0.20598, 0.49357, 1.2672, 3.3343");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024116, 0.029081, 0.041097, 0.070556, 0.14850, 0.36608, 0.95829", \
                        "0.024145, 0.029085, 0.041119, 0.070560, 0.14850, 0.36611, 0.95828", \
                        "0.024109, 0.029113, 0.041118, 0.070558, 0.14850, 0.36611, 0.95828", \
                        "0.024302, 0.029259, 0.041250, 0.070640, 0.14852, 0.36612, 0.95808", \
                        "0.027438, 0.032087, 0.043587, 0.071706, 0.14842, 0.36603, 0.95831", \
                        "0.037122, 0.042268, 0.053695, 0.080973, 0.15470, 0.36776, 0.95797", \
                        "0.051737, 0.058157, 0.071542, 0.098986, 0.16749, 0.37265, 0.96031");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022894, 0.024305, 0.028022, 0.037816, 0.063785, 0.13276, 0.31635", \
                        "0.022702, 0.024114, 0.027831, 0.037626, 0.063593, 0.13258, 0.31618", \
                        "0.022530, 0.023942, 0.027662, 0.037457, 0.063418, 0.13240, 0.31601", \
                        "0.022447, 0.023860, 0.027582, 0.037379, 0.063323, 0.13229, 0.31592", \
                        "0.022479, 0.023891, 0.027615, 0.037416, 0.063348, 0.13230, 0.31594", \
                        "0.022796, 0.024203, 0.027918, 0.037719, 0.063647, 0.13258, 0.31623", \
                        "0.023833, 0.025230, 0.028937, 0.038734, 0.064658, 0.13359, 0.31725");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0082513, 0.0069394, 0.0033736, -0.0062501, -0.032007, -0.10080, -0.28451", \
                        "0.0080602, 0.0067511, 0.0031897, -0.0064290, -0.032184, -0.10098, -0.28468", \
                        "0.0078974, 0.0065872, 0.0030309, -0.0065787, -0.032329, -0.10112, -0.28482", \
                        "0.0077957, 0.0064830, 0.0029354, -0.0066567, -0.032393, -0.10118, -0.28488", \
                        "0.0078234, 0.0065049, 0.0029572, -0.0066140, -0.032325, -0.10109, -0.28479", \
                        "0.0081980, 0.0068643, 0.0032982, -0.0062767, -0.031980, -0.10074, -0.28442", \
                        "0.0093945, 0.0080311, 0.0044291, -0.0051751, -0.030891, -0.099666, -0.28336");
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
                    values ("0.14404, 0.15552, 0.18503, 0.26168, 0.46407, 1.0020, 2.4354", \
                        "0.14877, 0.16025, 0.18976, 0.26642, 0.46881, 1.0068, 2.4403", \
                        "0.16161, 0.17312, 0.20263, 0.27929, 0.48162, 1.0196, 2.4532", \
                        "0.19360, 0.20509, 0.23463, 0.31130, 0.51356, 1.0514, 2.4850", \
                        "0.26401, 0.27557, 0.30510, 0.38179, 0.58398, 1.1216, 2.5553", \
                        "0.37996, 0.39158, 0.42133, 0.49826, 0.70058, 1.2381, 2.6717", \
                        "0.56653, 0.57825, 0.60813, 0.68553, 0.88820, 1.4258, 2.8589");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.084116, 0.090788, 0.10510, 0.13500, 0.20137, 0.36756, 0.80878", \
                        "0.089035, 0.095690, 0.11000, 0.13991, 0.20630, 0.37245, 0.81365", \
                        "0.10094, 0.10756, 0.12189, 0.15181, 0.21822, 0.38440, 0.82560", \
                        "0.12942, 0.13611, 0.15051, 0.18051, 0.24699, 0.41317, 0.85451", \
                        "0.16591, 0.17257, 0.18693, 0.21684, 0.28319, 0.44946, 0.89067", \
                        "0.19718, 0.20386, 0.21830, 0.24838, 0.31484, 0.48068, 0.92173", \
                        "0.20625, 0.21307, 0.22772, 0.25813, 0.32491, 0.49110, 0.93189");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039896, 0.054635, 0.094490, 0.20261, 0.49215, 1.2665, 3.3342", \
                        "0.039886, 0.054632, 0.094486, 0.20252, 0.49212, 1.2665, 3.3342", \
                        "0.039967, 0.054584, 0.094424, 0.20253, 0.49213, 1.2664, 3.3342", \
                        "0.039871, 0.054566, 0.094501, 0.20250, 0.49222, 1.2665, 3.3342", \
                        "0.040090, 0.054713, 0.094643, 0.20265, 0.49217, 1.2664, 3.3341", \
                        "0.040774, 0.055430, 0.095336, 0.20306, 0.49245, 1.2666, 3.3343", \
                        "0.042103, 0.056423, 0.096205, 0.20382, 0.49302, 1.2668, 3.3340");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024116, 0.029081, 0.041097, 0.070556, 0.14850, 0.36608, 0.95829", \
                        "0.024145, 0.029085, 0.041119, 0.070560, 0.14850, 0.36611, 0.95828", \
                        "0.024109, 0.029113, 0.041118, 0.070558, 0.14850, 0.36611, 0.95828", \
                        "0.024302, 0.029259, 0.041250, 0.070640, 0.14852, 0.36612, 0.95782", \
                        "0.024285, 0.029196, 0.041105, 0.070345, 0.14824, 0.36603, 0.95831", \
                        "0.024562, 0.029474, 0.041384, 0.070682, 0.14832, 0.36528, 0.95797", \
                        "0.025539, 0.030401, 0.042152, 0.071348, 0.14892, 0.36564, 0.95737");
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
                    values ("0.067426, 0.078636, 0.10741, 0.18280, 0.38353, 0.91987, 2.3525", \
                        "0.072250, 0.083450, 0.11224, 0.18780, 0.38851, 0.92488, 2.3575", \
                        "0.083357, 0.094531, 0.12341, 0.19921, 0.40019, 0.93657, 2.3692", \
                        "0.10343, 0.11473, 0.14368, 0.21959, 0.42085, 0.95736, 2.3900", \
                        "0.12921, 0.14068, 0.16990, 0.24617, 0.44769, 0.98437, 2.4171", \
                        "0.15488, 0.16715, 0.19689, 0.27305, 0.47496, 1.0119, 2.4446", \
                        "0.15786, 0.17299, 0.20564, 0.28247, 0.48409, 1.0212, 2.4540");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093136, 0.099579, 0.11353, 0.14289, 0.20874, 0.37469, 0.81580", \
                        "0.097933, 0.10437, 0.11833, 0.14770, 0.21355, 0.37953, 0.82070", \
                        "0.11064, 0.11706, 0.13103, 0.16041, 0.22626, 0.39217, 0.83343", \
                        "0.14198, 0.14841, 0.16240, 0.19182, 0.25772, 0.42370, 0.86491", \
                        "0.20841, 0.21550, 0.23054, 0.26103, 0.32737, 0.49335, 0.93455", \
                        "0.31694, 0.32602, 0.34449, 0.37936, 0.44953, 0.61707, 1.0581", \
                        "0.49369, 0.50561, 0.52965, 0.57298, 0.65097, 0.82123, 1.2634");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038485, 0.053327, 0.093629, 0.20208, 0.49194, 1.2663, 3.3341", \
                        "0.038490, 0.053342, 0.093662, 0.20201, 0.49185, 1.2663, 3.3341", \
                        "0.038535, 0.053354, 0.093667, 0.20216, 0.49202, 1.2663, 3.3341", \
                        "0.039339, 0.053921, 0.093850, 0.20218, 0.49205, 1.2663, 3.3339", \
                        "0.041468, 0.055555, 0.094845, 0.20246, 0.49216, 1.2663, 3.3340", \
                        "0.047277, 0.060061, 0.096972, 0.20338, 0.49293, 1.2664, 3.3342", \
                        "0.060665, 0.072443, 0.10537, 0.20598, 0.49357, 1.2672, 3.3343");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023550, 0.028487, 0.040451, 0.069781, 0.14774, 0.36568, 0.95809", \
                        "0.023572, 0.028444, 0.040448, 0.069768, 0.14773, 0.36561, 0.95805", \
                        "0.023582, 0.028483, 0.040431, 0.069745, 0.14779, 0.36575, 0.95777", \
                        "0.023560, 0.028491, 0.040444, 0.069740, 0.14777, 0.36573, 0.95808", \
                        "0.027438, 0.032087, 0.043587, 0.071706, 0.14842, 0.36575, 0.95765", \
                        "0.037122, 0.042268, 0.053695, 0.080973, 0.15470, 0.36776, 0.95781", \
                        "0.051737, 0.058157, 0.071542, 0.098986, 0.16749, 0.37265, 0.96031");
                }
            }
        }
    }
}
