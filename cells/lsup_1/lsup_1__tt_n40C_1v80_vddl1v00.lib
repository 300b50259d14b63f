/* gatelabs standard cells at tt_n40C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_n40C_1v80_vddl1v00") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.019328;
        leakage_power () {
            value : 0.020648;
            when : "!A";
        }
        leakage_power () {
            value : 0.018009;
            when : "A";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0038634;
            rise_capacitance : 0.0042253;
            fall_capacitance : 0.0035016;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10993;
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
                    values ("0.31247, 0.33544, 0.37390, 0.43566, 0.58826, 0.99485, 2.0795", \
                        "0.31963, 0.34274, 0.38120, 0.44294, 0.59558, 1.0021, 2.0868", \
                        "0.33778, 0.36100, 0.39913, 0.46088, 0.61346, 1.0201, 2.1047", \
                        "0.38312, 0.40620, 0.44437, 0.50620, 0.65861, 1.0652, 2.1499", \
                        "0.49377, 0.51641, 0.55454, 0.61594, 0.76839, 1.1750, 2.2597", \
                        "0.76978, 0.79217, 0.83016, 0.89155, 1.0437, 1.4502, 2.5351", \
                        "1.4373, 1.4597, 1.4974, 1.5586, 1.7104, 2.1168, 3.2019");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("5.8022, 5.8100, 5.8254, 5.8549, 5.9128, 6.0447, 6.3731", \
                        "5.7950, 5.8026, 5.8182, 5.8476, 5.9056, 6.0374, 6.3662", \
                        "5.7865, 5.7942, 5.8102, 5.8399, 5.8977, 6.0293, 6.3579", \
                        "5.7944, 5.8020, 5.8168, 5.8470, 5.9045, 6.0371, 6.3651", \
                        "5.8655, 5.8731, 5.8882, 5.9183, 5.9759, 6.1085, 6.4364", \
                        "6.0998, 6.1069, 6.1204, 6.1514, 6.2076, 6.3455, 6.6708", \
                        "6.6962, 6.7039, 6.7198, 6.7486, 6.8056, 6.9433, 7.2701");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10296, 0.10619, 0.11156, 0.16014, 0.36311, 0.93375, 2.4602", \
                        "0.10303, 0.10581, 0.11138, 0.16004, 0.36316, 0.93383, 2.4602", \
                        "0.10268, 0.10577, 0.11126, 0.16002, 0.36332, 0.93382, 2.4603", \
                        "0.10231, 0.10547, 0.11110, 0.16001, 0.36327, 0.93382, 2.4602", \
                        "0.10105, 0.10448, 0.11044, 0.15985, 0.36334, 0.93373, 2.4601", \
                        "0.099492, 0.10301, 0.10985, 0.15978, 0.36341, 0.93387, 2.4600", \
                        "0.099769, 0.10323, 0.11004, 0.15988, 0.36340, 0.93403, 2.4602");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028922, 0.033503, 0.043716, 0.066398, 0.12120, 0.27135, 0.69455", \
                        "0.028975, 0.033514, 0.043721, 0.066431, 0.12117, 0.27137, 0.69455", \
                        "0.028994, 0.033481, 0.043669, 0.066439, 0.12118, 0.27137, 0.69453", \
                        "0.028998, 0.033467, 0.043680, 0.066402, 0.12120, 0.27137, 0.69448", \
                        "0.028984, 0.033562, 0.043771, 0.066466, 0.12122, 0.27136, 0.69456", \
                        "0.029027, 0.033561, 0.043775, 0.066470, 0.12122, 0.27137, 0.69456", \
                        "0.029036, 0.033626, 0.043771, 0.066467, 0.12120, 0.27138, 0.69456");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050078, 0.051194, 0.054604, 0.064196, 0.090128, 0.15912, 0.34297", \
                        "0.049885, 0.051002, 0.054418, 0.064018, 0.089937, 0.15894, 0.34279", \
                        "0.049661, 0.050780, 0.054180, 0.063783, 0.089695, 0.15872, 0.34256", \
                        "0.049708, 0.050826, 0.054249, 0.063856, 0.089741, 0.15876, 0.34261", \
                        "0.050734, 0.051864, 0.055295, 0.064873, 0.090756, 0.15977, 0.34364", \
                        "0.056372, 0.057519, 0.060944, 0.070526, 0.096337, 0.16538, 0.34929", \
                        "0.074234, 0.075382, 0.078780, 0.088317, 0.11408, 0.18304, 0.36700");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20725, 0.20599, 0.20247, 0.19297, 0.16742, 0.099140, -0.084635", \
                        "0.20588, 0.20465, 0.20113, 0.19165, 0.16606, 0.097786, -0.085949", \
                        "0.20346, 0.20218, 0.19871, 0.18926, 0.16366, 0.095415, -0.088394", \
                        "0.20012, 0.19884, 0.19536, 0.18590, 0.16034, 0.092055, -0.091746", \
                        "0.19675, 0.19546, 0.19197, 0.18248, 0.15693, 0.088678, -0.095174", \
                        "0.19404, 0.19274, 0.18924, 0.17976, 0.15418, 0.085973, -0.097854", \
                        "0.19183, 0.19049, 0.18705, 0.17759, 0.15196, 0.083738, -0.10002");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "";
                sdf_cond : "";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.31247, 0.33544, 0.37390, 0.43566, 0.58826, 0.99485, 2.0795", \
                        "0.31963, 0.34274, 0.38120, 0.44294, 0.59558, 1.0021, 2.0868", \
                        "0.33778, 0.36100, 0.39913, 0.46088, 0.61346, 1.0201, 2.1047", \
                        "0.38312, 0.40620, 0.44437, 0.50620, 0.65861, 1.0652, 2.1499", \
                        "0.49377, 0.51641, 0.55454, 0.61594, 0.76839, 1.1750, 2.2597", \
                        "0.76978, 0.79217, 0.83016, 0.89155, 1.0437, 1.4502, 2.5351", \
                        "1.4373, 1.4597, 1.4974, 1.5586, 1.7104, 2.1168, 3.2019");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("5.8022, 5.8100, 5.8254, 5.8549, 5.9128, 6.0447, 6.3731", \
                        "5.7950, 5.8026, 5.8182, 5.8476, 5.9056, 6.0374, 6.3662", \
                        "5.7865, 5.7942, 5.8102, 5.8399, 5.8977, 6.0293, 6.3579", \
                        "5.7944, 5.8020, 5.8168, 5.8470, 5.9045, 6.0371, 6.3651", \
                        "5.8655, 5.8731, 5.8882, 5.9183, 5.9759, 6.1085, 6.4364", \
                        "6.0998, 6.1069, 6.1204, 6.1514, 6.2076, 6.3455, 6.6708", \
                        "6.6962, 6.7039, 6.7198, 6.7486, 6.8056, 6.9433, 7.2701");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10296, 0.10619, 0.11156, 0.16014, 0.36311, 0.93375, 2.4602", \
                        "0.10303, 0.10581, 0.11138, 0.16004, 0.36316, 0.93383, 2.4602", \
                        "0.10268, 0.10577, 0.11126, 0.16002, 0.36332, 0.93382, 2.4603", \
                        "0.10231, 0.10547, 0.11110, 0.16001, 0.36327, 0.93382, 2.4602", \
                        "0.10105, 0.10448, 0.11044, 0.15985, 0.36334, 0.93373, 2.4601", \
                        "0.099492, 0.10301, 0.10985, 0.15978, 0.36341, 0.93387, 2.4600", \
                        "0.099769, 0.10323, 0.11004, 0.15988, 0.36340, 0.93403, 2.4602");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028922, 0.033503, 0.043716, 0.066398, 0.12120, 0.27135, 0.69455", \
                        "0.028975, 0.033514, 0.043721, 0.066431, 0.12117, 0.27137, 0.69455", \
                        "0.028994, 0.033481, 0.043669, 0.066439, 0.12118, 0.27137, 0.69453", \
                        "0.028998, 0.033467, 0.043680, 0.066402, 0.12120, 0.27137, 0.69448", \
                        "0.028984, 0.033562, 0.043771, 0.066466, 0.12122, 0.27136, 0.69456", \
                        "0.029027, 0.033561, 0.043775, 0.066470, 0.12122, 0.27137, 0.69456", \
                        "0.029036, 0.033626, 0.043771, 0.066467, 0.12120, 0.27138, 0.69456");
                }
            }
        }
    }
}
