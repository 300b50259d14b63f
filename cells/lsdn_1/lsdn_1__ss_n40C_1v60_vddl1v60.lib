/* gatelabs standard cells at ss_n40C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_n40C_1v60_vddl1v60") {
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
    operating_conditions ("ss_n40C_1v60_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v60";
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0055150;
        leakage_power () {
            value : 0.0055150;
            when : "!A";
        }
        leakage_power () {
            value : 0.0055150;
            when : "A";
        }
        is_level_shifter : true;
        level_shifter_type : "HL";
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
            capacitance : 0.0020020;
            rise_capacitance : 0.0020013;
            fall_capacitance : 0.0020028;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.077319;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            output_signal_level : "VDDL";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092795, 0.10548, 0.13792, 0.22209, 0.44483, 1.0388, 2.6248", \
                        "0.098746, 0.11139, 0.14383, 0.22806, 0.45082, 1.0448, 2.6308", \
                        "0.11257, 0.12512, 0.15756, 0.24191, 0.46480, 1.0588, 2.6448", \
                        "0.14522, 0.15765, 0.18994, 0.27448, 0.49771, 1.0919, 2.6779", \
                        "0.21116, 0.22385, 0.25629, 0.34070, 0.56421, 1.1587, 2.7448", \
                        "0.32446, 0.33753, 0.37017, 0.45505, 0.67892, 1.2735, 2.8598", \
                        "0.51895, 0.53349, 0.56734, 0.65200, 0.87587, 1.4712, 3.0575");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11503, 0.12343, 0.14247, 0.18689, 0.30020, 0.60150, 1.4058", \
                        "0.12201, 0.13043, 0.14950, 0.19393, 0.30726, 0.60851, 1.4128", \
                        "0.13907, 0.14747, 0.16652, 0.21100, 0.32433, 0.62556, 1.4299", \
                        "0.17996, 0.18832, 0.20739, 0.25196, 0.36532, 0.66660, 1.4709", \
                        "0.27610, 0.28443, 0.30353, 0.34823, 0.46182, 0.76319, 1.5675", \
                        "0.48358, 0.49280, 0.51316, 0.55909, 0.67293, 0.97427, 1.7786", \
                        "0.88595, 0.89785, 0.92223, 0.97172, 1.0872, 1.3893, 2.1933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037354, 0.052847, 0.094924, 0.20817, 0.51099, 1.3192, 3.4775", \
                        "0.037276, 0.052888, 0.094987, 0.20822, 0.51085, 1.3193, 3.4775", \
                        "0.037323, 0.052848, 0.094972, 0.20824, 0.51100, 1.3191, 3.4775", \
                        "0.037412, 0.052872, 0.095008, 0.20824, 0.51098, 1.3192, 3.4774", \
                        "0.038988, 0.054235, 0.095668, 0.20829, 0.51103, 1.3193, 3.4775", \
                        "0.042390, 0.056856, 0.097435, 0.20990, 0.51156, 1.3192, 3.4777", \
                        "0.051735, 0.064476, 0.10198, 0.21128, 0.51332, 1.3206, 3.4775");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025762, 0.033253, 0.052698, 0.10525, 0.25079, 0.64469, 1.6974", \
                        "0.025753, 0.033245, 0.052697, 0.10525, 0.25080, 0.64464, 1.6973", \
                        "0.025767, 0.033222, 0.052697, 0.10522, 0.25077, 0.64470, 1.6973", \
                        "0.025850, 0.033314, 0.052734, 0.10523, 0.25077, 0.64464, 1.6973", \
                        "0.026027, 0.033558, 0.052902, 0.10530, 0.25076, 0.64467, 1.6974", \
                        "0.031125, 0.038309, 0.056788, 0.10742, 0.25113, 0.64466, 1.6973", \
                        "0.044043, 0.051324, 0.068733, 0.11547, 0.25498, 0.64594, 1.6974");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0053142, 0.0064513, 0.0093987, 0.017092, 0.037470, 0.091835, 0.23697", \
                        "0.0052551, 0.0063877, 0.0093379, 0.017038, 0.037417, 0.091793, 0.23689", \
                        "0.0051388, 0.0062592, 0.0092042, 0.016916, 0.037312, 0.091669, 0.23682", \
                        "0.0049363, 0.0060539, 0.0089865, 0.016709, 0.037141, 0.091509, 0.23664", \
                        "0.0047339, 0.0058401, 0.0087699, 0.016496, 0.036942, 0.091350, 0.23649", \
                        "0.0045833, 0.0056839, 0.0085933, 0.016307, 0.036768, 0.091200, 0.23638", \
                        "0.0044682, 0.0055622, 0.0084622, 0.016159, 0.036608, 0.091069, 0.23627");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0093309, 0.0083433, 0.0055942, -0.0019639, -0.022299, -0.076650, -0.22182", \
                        "0.0092358, 0.0082532, 0.0055073, -0.0020514, -0.022383, -0.076739, -0.22189", \
                        "0.0091128, 0.0081277, 0.0053854, -0.0021576, -0.022523, -0.076857, -0.22205", \
                        "0.0089810, 0.0079837, 0.0052408, -0.0023031, -0.022609, -0.076966, -0.22216", \
                        "0.0088186, 0.0078143, 0.0050637, -0.0024384, -0.022716, -0.077053, -0.22219", \
                        "0.0086836, 0.0076673, 0.0049086, -0.0025848, -0.022828, -0.077128, -0.22226", \
                        "0.0085722, 0.0075471, 0.0047731, -0.0027286, -0.022949, -0.077208, -0.22231");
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
                    values ("0.092795, 0.10548, 0.13792, 0.22209, 0.44483, 1.0388, 2.6248", \
                        "0.098746, 0.11139, 0.14383, 0.22806, 0.45082, 1.0448, 2.6308", \
                        "0.11257, 0.12512, 0.15756, 0.24191, 0.46480, 1.0588, 2.6448", \
                        "0.14522, 0.15765, 0.18994, 0.27448, 0.49771, 1.0919, 2.6779", \
                        "0.21116, 0.22385, 0.25629, 0.34070, 0.56421, 1.1587, 2.7448", \
                        "0.32446, 0.33753, 0.37017, 0.45505, 0.67892, 1.2735, 2.8598", \
                        "0.51895, 0.53349, 0.56734, 0.65200, 0.87587, 1.4712, 3.0575");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11503, 0.12343, 0.14247, 0.18689, 0.30020, 0.60150, 1.4058", \
                        "0.12201, 0.13043, 0.14950, 0.19393, 0.30726, 0.60851, 1.4128", \
                        "0.13907, 0.14747, 0.16652, 0.21100, 0.32433, 0.62556, 1.4299", \
                        "0.17996, 0.18832, 0.20739, 0.25196, 0.36532, 0.66660, 1.4709", \
                        "0.27610, 0.28443, 0.30353, 0.34823, 0.46182, 0.76319, 1.5675", \
                        "0.48358, 0.49280, 0.51316, 0.55909, 0.67293, 0.97427, 1.7786", \
                        "0.88595, 0.89785, 0.92223, 0.97172, 1.0872, 1.3893, 2.1933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037354, 0.052847, 0.094924, 0.20817, 0.51099, 1.3192, 3.4775", \
                        "0.037276, 0.052888, 0.094987, 0.20822, 0.51085, 1.3193, 3.4775", \
                        "0.037323, 0.052848, 0.094972, 0.20824, 0.51100, 1.3191, 3.4775", \
                        "0.037412, 0.052872, 0.095008, 0.20824, 0.51098, 1.3192, 3.4774", \
                        "0.038988, 0.054235, 0.095668, 0.20829, 0.51103, 1.3193, 3.4775", \
                        "0.042390, 0.056856, 0.097435, 0.20990, 0.51156, 1.3192, 3.4777", \
                        "0.051735, 0.064476, 0.10198, 0.21128, 0.51332, 1.3206, 3.4775");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025762, 0.033253, 0.052698, 0.10525, 0.25079, 0.64469, 1.6974", \
                        "0.025753, 0.033245, 0.052697, 0.10525, 0.25080, 0.64464, 1.6973", \
                        "0.025767, 0.033222, 0.052697, 0.10522, 0.25077, 0.64470, 1.6973", \
                        "0.025850, 0.033314, 0.052734, 0.10523, 0.25077, 0.64464, 1.6973", \
                        "0.026027, 0.033558, 0.052902, 0.10530, 0.25076, 0.64467, 1.6974", \
                        "0.031125, 0.038309, 0.056788, 0.10742, 0.25113, 0.64466, 1.6973", \
                        "0.044043, 0.051324, 0.068733, 0.11547, 0.25498, 0.64594, 1.6974");
                }
            }
        }
    }
}
