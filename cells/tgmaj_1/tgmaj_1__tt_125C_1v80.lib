/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__tt_125C_1v80") {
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
    cell ("gatelabs__tgmaj_1") {
        area : 6.2560;
        cell_leakage_power : 0.032257;
        leakage_power () {
            value : 0.064514;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.064514;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.040330;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.024185;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.024185;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.040330;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : 0.000000075721;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : 0.00000015222;
            when : "A&CIN&H";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0053037;
            rise_capacitance : 0.0053029;
            fall_capacitance : 0.0053045;
            max_transition : 0.71393;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0056317;
            rise_capacitance : 0.0056312;
            fall_capacitance : 0.0056322;
            max_transition : 0.71923;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0022927;
            rise_capacitance : 0.0022925;
            fall_capacitance : 0.0022930;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0023662;
            rise_capacitance : 0.0023664;
            fall_capacitance : 0.0023661;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.075707;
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
                    values ("0.019703, 0.024520, 0.037892, 0.074675, 0.17397, 0.43982, 1.1497", \
                        "0.022052, 0.026186, 0.038358, 0.073918, 0.17249, 0.43796, 1.1480", \
                        "0.027979, 0.032952, 0.044510, 0.075532, 0.17056, 0.43434, 1.1436", \
                        "0.034138, 0.041002, 0.057179, 0.091275, 0.17375, 0.42919, 1.1346", \
                        "0.039272, 0.047843, 0.069084, 0.11632, 0.20958, 0.43373, 1.1212", \
                        "0.043143, 0.052979, 0.078086, 0.13873, 0.26757, 0.51103, 1.1237", \
                        "0.046135, 0.057009, 0.084941, 0.15468, 0.31919, 0.65674, 1.2778");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016244, 0.019814, 0.029305, 0.054724, 0.12272, 0.30436, 0.78953", \
                        "0.020158, 0.023522, 0.032678, 0.057727, 0.12549, 0.30700, 0.79214", \
                        "0.027806, 0.032278, 0.042207, 0.065876, 0.13246, 0.31339, 0.79817", \
                        "0.036547, 0.043139, 0.057929, 0.088032, 0.15126, 0.32932, 0.81275", \
                        "0.045180, 0.054071, 0.075414, 0.11980, 0.20246, 0.37180, 0.84891", \
                        "0.051196, 0.062843, 0.091312, 0.15406, 0.27624, 0.49045, 0.94427", \
                        "0.052631, 0.066049, 0.10067, 0.18299, 0.35492, 0.67356, 1.2150");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047397, 0.058567, 0.090120, 0.17701, 0.40997, 1.0325, 2.6949", \
                        "0.055038, 0.065226, 0.093982, 0.17741, 0.40989, 1.0325, 2.6950", \
                        "0.080311, 0.088606, 0.11326, 0.18802, 0.41038, 1.0325, 2.6950", \
                        "0.14987, 0.15558, 0.17384, 0.23522, 0.43363, 1.0326, 2.6947", \
                        "0.31195, 0.31935, 0.33678, 0.38040, 0.54150, 1.0780, 2.6950", \
                        "0.67804, 0.68594, 0.70734, 0.75846, 0.87490, 1.3147, 2.7748", \
                        "1.5256, 1.5325, 1.5518, 1.6080, 1.7465, 2.0654, 3.2823");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021182, 0.026497, 0.041041, 0.080354, 0.18557, 0.46705, 1.2182", \
                        "0.024792, 0.029038, 0.041933, 0.080373, 0.18567, 0.46692, 1.2180", \
                        "0.043885, 0.044810, 0.052327, 0.083513, 0.18561, 0.46712, 1.2181", \
                        "0.10543, 0.10405, 0.10201, 0.11230, 0.19285, 0.46719, 1.2181", \
                        "0.25999, 0.25543, 0.24690, 0.23751, 0.25951, 0.47954, 1.2181", \
                        "0.62711, 0.62136, 0.60681, 0.57731, 0.54838, 0.62004, 1.2352", \
                        "1.4758, 1.4698, 1.4539, 1.4136, 1.3319, 1.2608, 1.5188");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0041359, -0.0054885, -0.0091015, -0.018750, -0.044512, -0.11331, -0.29701", \
                        "-0.0041361, -0.0054890, -0.0091024, -0.018750, -0.044512, -0.11331, -0.29701", \
                        "-0.0041359, -0.0054893, -0.0091023, -0.018750, -0.044513, -0.11331, -0.29701", \
                        "-0.0041359, -0.0054895, -0.0091023, -0.018751, -0.044513, -0.11331, -0.29701", \
                        "-0.0041365, -0.0054899, -0.0091028, -0.018750, -0.044513, -0.11331, -0.29701", \
                        "-0.0041367, -0.0054898, -0.0091028, -0.018750, -0.044512, -0.11331, -0.29701", \
                        "-0.0041369, -0.0054902, -0.0091030, -0.018751, -0.044512, -0.11331, -0.29701");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0025175, 0.0011641, -0.0024488, -0.012096, -0.037858, -0.10665, -0.29035", \
                        "0.0025177, 0.0011646, -0.0024482, -0.012096, -0.037857, -0.10665, -0.29035", \
                        "0.0025181, 0.0011653, -0.0024480, -0.012095, -0.037858, -0.10665, -0.29035", \
                        "0.0025183, 0.0011649, -0.0024477, -0.012095, -0.037858, -0.10665, -0.29035", \
                        "0.0025174, 0.0011652, -0.0024477, -0.012095, -0.037857, -0.10665, -0.29035", \
                        "0.0025182, 0.0011652, -0.0024478, -0.012095, -0.037857, -0.10665, -0.29035", \
                        "0.0025186, 0.0011654, -0.0024472, -0.012095, -0.037857, -0.10665, -0.29035");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN&!H";
                sdf_cond : "CIN == 1'b0 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019683, 0.024512, 0.037867, 0.074653, 0.17397, 0.43977, 1.1497", \
                        "0.022042, 0.026181, 0.038352, 0.073918, 0.17248, 0.43784, 1.1480", \
                        "0.027979, 0.032931, 0.044509, 0.075532, 0.17054, 0.43434, 1.1436", \
                        "0.034138, 0.041002, 0.057170, 0.091275, 0.17375, 0.42919, 1.1346", \
                        "0.039272, 0.047837, 0.069084, 0.11632, 0.20958, 0.43371, 1.1212", \
                        "0.043143, 0.052979, 0.078086, 0.13873, 0.26757, 0.51102, 1.1237", \
                        "0.046135, 0.057009, 0.084940, 0.15468, 0.31919, 0.65674, 1.2778");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016243, 0.019814, 0.029305, 0.054724, 0.12272, 0.30435, 0.78934", \
                        "0.020158, 0.023522, 0.032678, 0.057727, 0.12549, 0.30700, 0.79197", \
                        "0.027806, 0.032278, 0.042175, 0.065876, 0.13246, 0.31336, 0.79817", \
                        "0.036547, 0.043139, 0.057923, 0.088032, 0.15126, 0.32932, 0.81275", \
                        "0.045180, 0.054071, 0.075393, 0.11980, 0.20246, 0.37180, 0.84871", \
                        "0.051180, 0.062843, 0.091312, 0.15406, 0.27624, 0.49045, 0.94427", \
                        "0.052631, 0.066049, 0.10067, 0.18299, 0.35492, 0.67356, 1.2150");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047397, 0.058567, 0.090071, 0.17683, 0.40989, 1.0324, 2.6949", \
                        "0.055038, 0.065190, 0.093885, 0.17741, 0.40989, 1.0323, 2.6950", \
                        "0.080311, 0.088478, 0.11326, 0.18802, 0.41038, 1.0325, 2.6950", \
                        "0.14987, 0.15558, 0.17384, 0.23504, 0.43363, 1.0324, 2.6947", \
                        "0.31195, 0.31935, 0.33678, 0.38040, 0.54137, 1.0780, 2.6950", \
                        "0.67804, 0.68594, 0.70734, 0.75846, 0.87487, 1.3147, 2.7748", \
                        "1.5256, 1.5325, 1.5518, 1.6080, 1.7465, 2.0654, 3.2823");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021182, 0.026486, 0.041041, 0.080354, 0.18557, 0.46686, 1.2178", \
                        "0.024787, 0.029033, 0.041853, 0.080373, 0.18567, 0.46692, 1.2177", \
                        "0.043863, 0.044799, 0.052323, 0.083513, 0.18561, 0.46693, 1.2181", \
                        "0.10539, 0.10402, 0.10198, 0.11230, 0.19285, 0.46717, 1.2181", \
                        "0.25995, 0.25539, 0.24689, 0.23748, 0.25950, 0.47951, 1.2177", \
                        "0.62708, 0.62132, 0.60677, 0.57725, 0.54835, 0.61998, 1.2352", \
                        "1.4758, 1.4698, 1.4539, 1.4136, 1.3318, 1.2607, 1.5188");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "CIN&!H";
                sdf_cond : "CIN == 1'b1 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019703, 0.024520, 0.037892, 0.074675, 0.17397, 0.43982, 1.1497", \
                        "0.022052, 0.026186, 0.038358, 0.073910, 0.17249, 0.43796, 1.1480", \
                        "0.027978, 0.032952, 0.044510, 0.075514, 0.17056, 0.43434, 1.1436", \
                        "0.034136, 0.041000, 0.057179, 0.091269, 0.17375, 0.42908, 1.1345", \
                        "0.039272, 0.047843, 0.069082, 0.11632, 0.20958, 0.43373, 1.1212", \
                        "0.043141, 0.052979, 0.078085, 0.13873, 0.26756, 0.51103, 1.1237", \
                        "0.046134, 0.057007, 0.084941, 0.15467, 0.31918, 0.65674, 1.2778");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016244, 0.019806, 0.029299, 0.054717, 0.12271, 0.30436, 0.78953", \
                        "0.020153, 0.023521, 0.032674, 0.057717, 0.12548, 0.30696, 0.79214", \
                        "0.027802, 0.032269, 0.042207, 0.065862, 0.13246, 0.31339, 0.79814", \
                        "0.036542, 0.043127, 0.057929, 0.088022, 0.15126, 0.32931, 0.81273", \
                        "0.045171, 0.054065, 0.075414, 0.11979, 0.20245, 0.37179, 0.84891", \
                        "0.051196, 0.062840, 0.091312, 0.15404, 0.27623, 0.49044, 0.94427", \
                        "0.052629, 0.066048, 0.10066, 0.18299, 0.35492, 0.67355, 1.2150");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047372, 0.058522, 0.090120, 0.17701, 0.40997, 1.0325, 2.6948", \
                        "0.055012, 0.065226, 0.093982, 0.17716, 0.40985, 1.0325, 2.6948", \
                        "0.080300, 0.088606, 0.11320, 0.18774, 0.41034, 1.0325, 2.6950", \
                        "0.14986, 0.15557, 0.17375, 0.23522, 0.43363, 1.0326, 2.6946", \
                        "0.31193, 0.31934, 0.33677, 0.38036, 0.54150, 1.0780, 2.6950", \
                        "0.67802, 0.68592, 0.70733, 0.75845, 0.87490, 1.3147, 2.7748", \
                        "1.5256, 1.5325, 1.5518, 1.6079, 1.7465, 2.0654, 3.2823");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021179, 0.026497, 0.040998, 0.080247, 0.18550, 0.46705, 1.2182", \
                        "0.024792, 0.029038, 0.041933, 0.080360, 0.18558, 0.46683, 1.2180", \
                        "0.043885, 0.044810, 0.052327, 0.083417, 0.18549, 0.46712, 1.2174", \
                        "0.10543, 0.10405, 0.10201, 0.11228, 0.19273, 0.46719, 1.2172", \
                        "0.25999, 0.25543, 0.24690, 0.23751, 0.25951, 0.47954, 1.2181", \
                        "0.62711, 0.62136, 0.60681, 0.57731, 0.54838, 0.62004, 1.2352", \
                        "1.4758, 1.4698, 1.4539, 1.4136, 1.3319, 1.2608, 1.5187");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019064, 0.023840, 0.037088, 0.073535, 0.17203, 0.43567, 1.1398", \
                        "0.021401, 0.025533, 0.037598, 0.072849, 0.17059, 0.43384, 1.1380", \
                        "0.027141, 0.032231, 0.043734, 0.074534, 0.16876, 0.43035, 1.1338", \
                        "0.033228, 0.040123, 0.056314, 0.090350, 0.17219, 0.42538, 1.1252", \
                        "0.038315, 0.046918, 0.068114, 0.11527, 0.20823, 0.43043, 1.1119", \
                        "0.042258, 0.052067, 0.077117, 0.13764, 0.26624, 0.50850, 1.1159", \
                        "0.045238, 0.056113, 0.084030, 0.15364, 0.31784, 0.65449, 1.2723");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015967, 0.019529, 0.029004, 0.054399, 0.12232, 0.30381, 0.78855", \
                        "0.019827, 0.023214, 0.032376, 0.057382, 0.12506, 0.30646, 0.79120", \
                        "0.027439, 0.031894, 0.041784, 0.065522, 0.13203, 0.31282, 0.79724", \
                        "0.036058, 0.042629, 0.057480, 0.087635, 0.15080, 0.32868, 0.81158", \
                        "0.044327, 0.053578, 0.074811, 0.11933, 0.20189, 0.37103, 0.84767", \
                        "0.050315, 0.062029, 0.090639, 0.15339, 0.27544, 0.48961, 0.94273", \
                        "0.051755, 0.065183, 0.099791, 0.18212, 0.35389, 0.67242, 1.2138");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046860, 0.057884, 0.088997, 0.17452, 0.40483, 1.0196, 2.6614", \
                        "0.054347, 0.064391, 0.092874, 0.17515, 0.40484, 1.0196, 2.6615", \
                        "0.079455, 0.087657, 0.11196, 0.18579, 0.40520, 1.0195, 2.6615", \
                        "0.14903, 0.15467, 0.17256, 0.23304, 0.42866, 1.0197, 2.6615", \
                        "0.31100, 0.31830, 0.33559, 0.37828, 0.53680, 1.0655, 2.6616", \
                        "0.67706, 0.68484, 0.70594, 0.75651, 0.87097, 1.3032, 2.7421", \
                        "1.5246, 1.5314, 1.5504, 1.6057, 1.7427, 2.0553, 3.2523");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021324, 0.026634, 0.041087, 0.080348, 0.18546, 0.46648, 1.2164", \
                        "0.025000, 0.029222, 0.042022, 0.080349, 0.18559, 0.46670, 1.2171", \
                        "0.044469, 0.045365, 0.052613, 0.083591, 0.18549, 0.46665, 1.2171", \
                        "0.10627, 0.10487, 0.10287, 0.11285, 0.19268, 0.46683, 1.2167", \
                        "0.26087, 0.25645, 0.24805, 0.23876, 0.25993, 0.47908, 1.2171", \
                        "0.62801, 0.62236, 0.60805, 0.57889, 0.55048, 0.62096, 1.2349", \
                        "1.4767, 1.4708, 1.4552, 1.4155, 1.3348, 1.2647, 1.5186");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0046293, -0.0059807, -0.0095939, -0.019243, -0.045006, -0.11380, -0.29750", \
                        "-0.0046298, -0.0059823, -0.0095950, -0.019243, -0.045006, -0.11380, -0.29750", \
                        "-0.0046299, -0.0059827, -0.0095957, -0.019244, -0.045006, -0.11380, -0.29750", \
                        "-0.0046300, -0.0059831, -0.0095959, -0.019244, -0.045006, -0.11380, -0.29750", \
                        "-0.0046302, -0.0059841, -0.0095965, -0.019244, -0.045006, -0.11380, -0.29750", \
                        "-0.0046301, -0.0059836, -0.0095967, -0.019244, -0.045006, -0.11380, -0.29750", \
                        "-0.0046311, -0.0059840, -0.0095970, -0.019245, -0.045006, -0.11380, -0.29750");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0030112, 0.0016565, -0.0019563, -0.011603, -0.037364, -0.10616, -0.28986", \
                        "0.0030117, 0.0016576, -0.0019553, -0.011603, -0.037364, -0.10616, -0.28986", \
                        "0.0030111, 0.0016584, -0.0019545, -0.011602, -0.037364, -0.10616, -0.28986", \
                        "0.0030118, 0.0016585, -0.0019541, -0.011602, -0.037364, -0.10616, -0.28986", \
                        "0.0030107, 0.0016587, -0.0019539, -0.011602, -0.037364, -0.10616, -0.28986", \
                        "0.0030116, 0.0016587, -0.0019543, -0.011602, -0.037364, -0.10616, -0.28986", \
                        "0.0030122, 0.0016589, -0.0019535, -0.011601, -0.037364, -0.10616, -0.28986");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&H";
                sdf_cond : "A == 1'b0 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019064, 0.023824, 0.037081, 0.073527, 0.17201, 0.43567, 1.1396", \
                        "0.021394, 0.025526, 0.037589, 0.072842, 0.17059, 0.43381, 1.1380", \
                        "0.027141, 0.032214, 0.043732, 0.074534, 0.16876, 0.43035, 1.1334", \
                        "0.033221, 0.040123, 0.056299, 0.090331, 0.17219, 0.42530, 1.1251", \
                        "0.038315, 0.046918, 0.068096, 0.11527, 0.20823, 0.43043, 1.1118", \
                        "0.042258, 0.052067, 0.077117, 0.13764, 0.26624, 0.50850, 1.1159", \
                        "0.045238, 0.056113, 0.084030, 0.15364, 0.31784, 0.65446, 1.2723");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015967, 0.019529, 0.029004, 0.054399, 0.12232, 0.30381, 0.78850", \
                        "0.019827, 0.023214, 0.032376, 0.057382, 0.12506, 0.30643, 0.79120", \
                        "0.027439, 0.031894, 0.041784, 0.065522, 0.13203, 0.31282, 0.79724", \
                        "0.036040, 0.042629, 0.057468, 0.087635, 0.15080, 0.32868, 0.81158", \
                        "0.044327, 0.053578, 0.074811, 0.11933, 0.20189, 0.37103, 0.84766", \
                        "0.050315, 0.062029, 0.090637, 0.15339, 0.27544, 0.48961, 0.94273", \
                        "0.051755, 0.065183, 0.099791, 0.18212, 0.35389, 0.67242, 1.2138");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046803, 0.057884, 0.088997, 0.17452, 0.40468, 1.0196, 2.6613", \
                        "0.054335, 0.064391, 0.092729, 0.17515, 0.40478, 1.0195, 2.6615", \
                        "0.079442, 0.087657, 0.11186, 0.18579, 0.40517, 1.0195, 2.6614", \
                        "0.14903, 0.15467, 0.17246, 0.23280, 0.42866, 1.0197, 2.6615", \
                        "0.31100, 0.31830, 0.33559, 0.37822, 0.53680, 1.0655, 2.6614", \
                        "0.67706, 0.68484, 0.70594, 0.75651, 0.87097, 1.3030, 2.7421", \
                        "1.5246, 1.5314, 1.5504, 1.6057, 1.7427, 2.0553, 3.2522");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021312, 0.026630, 0.041067, 0.080348, 0.18540, 0.46648, 1.2164", \
                        "0.024989, 0.029221, 0.042003, 0.080281, 0.18559, 0.46661, 1.2171", \
                        "0.044451, 0.045346, 0.052613, 0.083573, 0.18549, 0.46665, 1.2171", \
                        "0.10626, 0.10484, 0.10284, 0.11284, 0.19266, 0.46682, 1.2167", \
                        "0.26083, 0.25641, 0.24801, 0.23873, 0.25993, 0.47905, 1.2171", \
                        "0.62798, 0.62233, 0.60801, 0.57882, 0.55045, 0.62096, 1.2348", \
                        "1.4767, 1.4708, 1.4552, 1.4154, 1.3348, 1.2647, 1.5186");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A&H";
                sdf_cond : "A == 1'b1 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019060, 0.023840, 0.037088, 0.073535, 0.17203, 0.43567, 1.1398", \
                        "0.021401, 0.025533, 0.037598, 0.072849, 0.17058, 0.43384, 1.1380", \
                        "0.027139, 0.032231, 0.043734, 0.074510, 0.16876, 0.43032, 1.1338", \
                        "0.033228, 0.040123, 0.056314, 0.090350, 0.17217, 0.42538, 1.1252", \
                        "0.038315, 0.046917, 0.068114, 0.11527, 0.20823, 0.43031, 1.1119", \
                        "0.042257, 0.052066, 0.077116, 0.13763, 0.26620, 0.50842, 1.1158", \
                        "0.045238, 0.056112, 0.084029, 0.15364, 0.31784, 0.65449, 1.2723");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015964, 0.019523, 0.028998, 0.054388, 0.12230, 0.30379, 0.78855", \
                        "0.019822, 0.023211, 0.032369, 0.057378, 0.12506, 0.30646, 0.79116", \
                        "0.027437, 0.031888, 0.041766, 0.065514, 0.13202, 0.31281, 0.79723", \
                        "0.036058, 0.042618, 0.057480, 0.087629, 0.15079, 0.32867, 0.81156", \
                        "0.044326, 0.053569, 0.074808, 0.11932, 0.20188, 0.37102, 0.84767", \
                        "0.050312, 0.062027, 0.090639, 0.15337, 0.27543, 0.48960, 0.94273", \
                        "0.051752, 0.065182, 0.099790, 0.18212, 0.35388, 0.67242, 1.2138");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046860, 0.057872, 0.088985, 0.17447, 0.40483, 1.0196, 2.6614", \
                        "0.054347, 0.064302, 0.092874, 0.17515, 0.40484, 1.0196, 2.6615", \
                        "0.079455, 0.087535, 0.11196, 0.18548, 0.40520, 1.0195, 2.6615", \
                        "0.14903, 0.15467, 0.17256, 0.23304, 0.42858, 1.0196, 2.6615", \
                        "0.31098, 0.31828, 0.33557, 0.37828, 0.53678, 1.0654, 2.6616", \
                        "0.67704, 0.68482, 0.70593, 0.75649, 0.87085, 1.3032, 2.7421", \
                        "1.5246, 1.5314, 1.5504, 1.6057, 1.7426, 2.0553, 3.2523");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021324, 0.026634, 0.041087, 0.080308, 0.18546, 0.46642, 1.2161", \
                        "0.025000, 0.029222, 0.042022, 0.080349, 0.18556, 0.46670, 1.2171", \
                        "0.044469, 0.045365, 0.052586, 0.083591, 0.18544, 0.46665, 1.2171", \
                        "0.10627, 0.10487, 0.10287, 0.11285, 0.19268, 0.46683, 1.2167", \
                        "0.26087, 0.25645, 0.24805, 0.23876, 0.25989, 0.47908, 1.2171", \
                        "0.62801, 0.62236, 0.60805, 0.57889, 0.55048, 0.62096, 1.2349", \
                        "1.4767, 1.4708, 1.4552, 1.4155, 1.3348, 1.2647, 1.5185");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024146, 0.029308, 0.043169, 0.080266, 0.17987, 0.44582, 1.1557", \
                        "0.029799, 0.034780, 0.048358, 0.085274, 0.18474, 0.45060, 1.1608", \
                        "0.045283, 0.049720, 0.062128, 0.097780, 0.19639, 0.46193, 1.1719", \
                        "0.073819, 0.081898, 0.098002, 0.13072, 0.22555, 0.48882, 1.1979", \
                        "0.11402, 0.12812, 0.15848, 0.21186, 0.30162, 0.55562, 1.2598", \
                        "0.17571, 0.19679, 0.24487, 0.33931, 0.48860, 0.72850, 1.4118", \
                        "0.28286, 0.31232, 0.38071, 0.52345, 0.78334, 1.1649, 1.8029");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018643, 0.022288, 0.031950, 0.057511, 0.12561, 0.30732, 0.79231", \
                        "0.023657, 0.027284, 0.036859, 0.062362, 0.13040, 0.31210, 0.79722", \
                        "0.034321, 0.038848, 0.048763, 0.073955, 0.14169, 0.32318, 0.80813", \
                        "0.047553, 0.054925, 0.070985, 0.10162, 0.16858, 0.34924, 0.83375", \
                        "0.060625, 0.072146, 0.097465, 0.14702, 0.23241, 0.41109, 0.89371", \
                        "0.066802, 0.084170, 0.12291, 0.19969, 0.33647, 0.55835, 1.0359", \
                        "0.046916, 0.073035, 0.13102, 0.24729, 0.45816, 0.81329, 1.3745");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044915, 0.057126, 0.089760, 0.17680, 0.40988, 1.0325, 2.6948", \
                        "0.045869, 0.057612, 0.089813, 0.17698, 0.40995, 1.0324, 2.6951", \
                        "0.053728, 0.064052, 0.093175, 0.17711, 0.40991, 1.0325, 2.6948", \
                        "0.075019, 0.085614, 0.11300, 0.18768, 0.41039, 1.0324, 2.6949", \
                        "0.11064, 0.12597, 0.16045, 0.23583, 0.43495, 1.0328, 2.6949", \
                        "0.16403, 0.18654, 0.23772, 0.34079, 0.54557, 1.0818, 2.6950", \
                        "0.25314, 0.28365, 0.35537, 0.50659, 0.78741, 1.3297, 2.7843");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020752, 0.026247, 0.040936, 0.080332, 0.18563, 0.46695, 1.2179", \
                        "0.021621, 0.026709, 0.040952, 0.080308, 0.18566, 0.46700, 1.2173", \
                        "0.028281, 0.032545, 0.044576, 0.080771, 0.18564, 0.46685, 1.2177", \
                        "0.043267, 0.048762, 0.061429, 0.091992, 0.18663, 0.46697, 1.2179", \
                        "0.069001, 0.076976, 0.094976, 0.13203, 0.21330, 0.46850, 1.2176", \
                        "0.11559, 0.12696, 0.15300, 0.20622, 0.30642, 0.52493, 1.2194", \
                        "0.20160, 0.21913, 0.25779, 0.33481, 0.47834, 0.73878, 1.3284");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0027717, -0.0041249, -0.0077379, -0.017386, -0.043148, -0.11194, -0.29564", \
                        "-0.0027716, -0.0041250, -0.0077379, -0.017386, -0.043148, -0.11194, -0.29564", \
                        "-0.0027716, -0.0041250, -0.0077379, -0.017386, -0.043148, -0.11194, -0.29564", \
                        "-0.0027717, -0.0041250, -0.0077379, -0.017386, -0.043148, -0.11194, -0.29564", \
                        "-0.0027696, -0.0041244, -0.0077379, -0.017386, -0.043148, -0.11194, -0.29564", \
                        "-0.0027694, -0.0041238, -0.0077373, -0.017385, -0.043148, -0.11194, -0.29564", \
                        "-0.0027693, -0.0041242, -0.0077374, -0.017385, -0.043148, -0.11194, -0.29564");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0011749, -0.00017814, -0.0037910, -0.013439, -0.039201, -0.10799, -0.29169", \
                        "0.0011749, -0.00017817, -0.0037910, -0.013439, -0.039201, -0.10799, -0.29169", \
                        "0.0011748, -0.00017814, -0.0037911, -0.013439, -0.039201, -0.10799, -0.29170", \
                        "0.0011748, -0.00017821, -0.0037910, -0.013439, -0.039201, -0.10799, -0.29170", \
                        "0.0011724, -0.00017830, -0.0037912, -0.013439, -0.039201, -0.10799, -0.29170", \
                        "0.0011742, -0.00017976, -0.0037922, -0.013439, -0.039201, -0.10799, -0.29170", \
                        "0.0011753, -0.00017752, -0.0037909, -0.013438, -0.039201, -0.10799, -0.29169");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&CIN";
                sdf_cond : "A == 1'b0 && CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024146, 0.029308, 0.043169, 0.080175, 0.17901, 0.44266, 1.1471", \
                        "0.029799, 0.034780, 0.048358, 0.085145, 0.18387, 0.44748, 1.1517", \
                        "0.045283, 0.049720, 0.062128, 0.097628, 0.19550, 0.45887, 1.1629", \
                        "0.073819, 0.081898, 0.098002, 0.13053, 0.22459, 0.48584, 1.1888", \
                        "0.11402, 0.12812, 0.15847, 0.21155, 0.30059, 0.55243, 1.2511", \
                        "0.17565, 0.19664, 0.24449, 0.33841, 0.48716, 0.72550, 1.4031", \
                        "0.28208, 0.31147, 0.37959, 0.52168, 0.78019, 1.1608, 1.7940");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018643, 0.022288, 0.031950, 0.057511, 0.12561, 0.30732, 0.79231", \
                        "0.023657, 0.027284, 0.036859, 0.062362, 0.13040, 0.31210, 0.79722", \
                        "0.034321, 0.038848, 0.048763, 0.073955, 0.14169, 0.32318, 0.80813", \
                        "0.047553, 0.054925, 0.070985, 0.10162, 0.16858, 0.34924, 0.83375", \
                        "0.060625, 0.072146, 0.097465, 0.14702, 0.23241, 0.41109, 0.89371", \
                        "0.066802, 0.084170, 0.12291, 0.19969, 0.33647, 0.55835, 1.0359", \
                        "0.046916, 0.073035, 0.13102, 0.24729, 0.45816, 0.81329, 1.3745");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044304, 0.056315, 0.088443, 0.17445, 0.40481, 1.0195, 2.6615", \
                        "0.045323, 0.056724, 0.088511, 0.17455, 0.40479, 1.0195, 2.6613", \
                        "0.053259, 0.063186, 0.091996, 0.17491, 0.40463, 1.0196, 2.6614", \
                        "0.074917, 0.085297, 0.11195, 0.18546, 0.40524, 1.0195, 2.6615", \
                        "0.11044, 0.12564, 0.15984, 0.23396, 0.42994, 1.0197, 2.6617", \
                        "0.16360, 0.18595, 0.23672, 0.33882, 0.54042, 1.0693, 2.6617", \
                        "0.25244, 0.28276, 0.35396, 0.50399, 0.78230, 1.3173, 2.7516");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020752, 0.026247, 0.040885, 0.080280, 0.18563, 0.46695, 1.2179", \
                        "0.021587, 0.026635, 0.040914, 0.080259, 0.18566, 0.46700, 1.2173", \
                        "0.028222, 0.032449, 0.044487, 0.080771, 0.18564, 0.46685, 1.2177", \
                        "0.043169, 0.048710, 0.061377, 0.091850, 0.18660, 0.46697, 1.2179", \
                        "0.068765, 0.076677, 0.094871, 0.13189, 0.21320, 0.46850, 1.2176", \
                        "0.11498, 0.12696, 0.15286, 0.20612, 0.30642, 0.52493, 1.2194", \
                        "0.20128, 0.21879, 0.25752, 0.33466, 0.47834, 0.73878, 1.3284");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!CIN";
                sdf_cond : "A == 1'b1 && CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023875, 0.029065, 0.042988, 0.080266, 0.17987, 0.44582, 1.1557", \
                        "0.029599, 0.034549, 0.048232, 0.085274, 0.18474, 0.45060, 1.1608", \
                        "0.044980, 0.049493, 0.062024, 0.097780, 0.19639, 0.46193, 1.1719", \
                        "0.073424, 0.081585, 0.097859, 0.13072, 0.22555, 0.48882, 1.1979", \
                        "0.11374, 0.12793, 0.15848, 0.21186, 0.30162, 0.55562, 1.2598", \
                        "0.17571, 0.19679, 0.24487, 0.33931, 0.48860, 0.72850, 1.4118", \
                        "0.28286, 0.31232, 0.38071, 0.52345, 0.78334, 1.1649, 1.8029");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018048, 0.021681, 0.031312, 0.056847, 0.12486, 0.30643, 0.79101", \
                        "0.023099, 0.026702, 0.036270, 0.061723, 0.12968, 0.31119, 0.79585", \
                        "0.033737, 0.038233, 0.048175, 0.073330, 0.14098, 0.32233, 0.80688", \
                        "0.046875, 0.054256, 0.070320, 0.10100, 0.16790, 0.34843, 0.83265", \
                        "0.059927, 0.071400, 0.096790, 0.14630, 0.23174, 0.41024, 0.89264", \
                        "0.066131, 0.083451, 0.12217, 0.19895, 0.33565, 0.55753, 1.0347", \
                        "0.045922, 0.072094, 0.13008, 0.24639, 0.45721, 0.81222, 1.3733");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044915, 0.057126, 0.089760, 0.17680, 0.40988, 1.0325, 2.6948", \
                        "0.045869, 0.057612, 0.089813, 0.17698, 0.40995, 1.0324, 2.6951", \
                        "0.053728, 0.064052, 0.093175, 0.17711, 0.40991, 1.0325, 2.6948", \
                        "0.075019, 0.085614, 0.11300, 0.18768, 0.41039, 1.0324, 2.6949", \
                        "0.11064, 0.12597, 0.16045, 0.23583, 0.43495, 1.0328, 2.6949", \
                        "0.16403, 0.18654, 0.23772, 0.34079, 0.54557, 1.0818, 2.6950", \
                        "0.25314, 0.28365, 0.35537, 0.50659, 0.78741, 1.3297, 2.7843");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020713, 0.026219, 0.040936, 0.080332, 0.18545, 0.46658, 1.2167", \
                        "0.021621, 0.026709, 0.040952, 0.080308, 0.18540, 0.46652, 1.2166", \
                        "0.028281, 0.032545, 0.044576, 0.080753, 0.18553, 0.46657, 1.2168", \
                        "0.043267, 0.048762, 0.061429, 0.091992, 0.18663, 0.46667, 1.2172", \
                        "0.069001, 0.076976, 0.094976, 0.13203, 0.21330, 0.46798, 1.2171", \
                        "0.11559, 0.12689, 0.15300, 0.20622, 0.30641, 0.52458, 1.2188", \
                        "0.20160, 0.21913, 0.25779, 0.33481, 0.47834, 0.73855, 1.3276");
                }
            }
        }
    }
}
