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
            value : 0.012656;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.012656;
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
            capacitance : 0.0037233;
            rise_capacitance : 0.0040836;
            fall_capacitance : 0.0033630;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021070;
            rise_capacitance : 0.0021017;
            fall_capacitance : 0.0021123;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.026671;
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
                    values ("0.53540, 0.56894, 0.65807, 0.89516, 1.5220, 3.1874, 7.6273", \
                        "0.54213, 0.57567, 0.66474, 0.90184, 1.5288, 3.1942, 7.6341", \
                        "0.55989, 0.59340, 0.68248, 0.91951, 1.5466, 3.2122, 7.6521", \
                        "0.60476, 0.63827, 0.72733, 0.96421, 1.5912, 3.2570, 7.6970", \
                        "0.71315, 0.74648, 0.83563, 1.0721, 1.6989, 3.3648, 7.8051", \
                        "0.97104, 1.0045, 1.0932, 1.3292, 1.9553, 3.6213, 8.0626", \
                        "1.6047, 1.6379, 1.7265, 1.9619, 2.5870, 4.2527, 8.6951");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("19.053, 19.063, 19.084, 19.128, 19.217, 19.417, 19.917", \
                        "19.019, 19.030, 19.052, 19.093, 19.183, 19.385, 19.887", \
                        "18.962, 18.973, 18.997, 19.041, 19.129, 19.329, 19.831", \
                        "18.887, 18.898, 18.924, 18.967, 19.056, 19.257, 19.759", \
                        "18.857, 18.867, 18.889, 18.930, 19.028, 19.222, 19.726", \
                        "18.983, 18.995, 19.015, 19.061, 19.154, 19.351, 19.854", \
                        "19.520, 19.531, 19.554, 19.597, 19.680, 19.867, 20.371");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15992, 0.19560, 0.30233, 0.60258, 1.4067, 3.5563, 9.2968", \
                        "0.15966, 0.19547, 0.30232, 0.60261, 1.4067, 3.5564, 9.2967", \
                        "0.15953, 0.19520, 0.30230, 0.60263, 1.4067, 3.5563, 9.2968", \
                        "0.15936, 0.19512, 0.30235, 0.60265, 1.4067, 3.5563, 9.2967", \
                        "0.15890, 0.19500, 0.30218, 0.60263, 1.4067, 3.5563, 9.2967", \
                        "0.15862, 0.19463, 0.30226, 0.60268, 1.4068, 3.5564, 9.2968", \
                        "0.15779, 0.19437, 0.30223, 0.60291, 1.4067, 3.5564, 9.2968");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053511, 0.059724, 0.074113, 0.10823, 0.19288, 0.42648, 1.0818", \
                        "0.053630, 0.059602, 0.074143, 0.10819, 0.19288, 0.42643, 1.0821", \
                        "0.053572, 0.059813, 0.074207, 0.10821, 0.19288, 0.42642, 1.0819", \
                        "0.053534, 0.059743, 0.074227, 0.10827, 0.19289, 0.42653, 1.0818", \
                        "0.053611, 0.059629, 0.074256, 0.10820, 0.19291, 0.42639, 1.0818", \
                        "0.053576, 0.059892, 0.074271, 0.10831, 0.19293, 0.42640, 1.0818", \
                        "0.053594, 0.059763, 0.074229, 0.10825, 0.19293, 0.42647, 1.0818");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034318, 0.035386, 0.038266, 0.045969, 0.066358, 0.11377, 0.20117", \
                        "0.034093, 0.035161, 0.038035, 0.045741, 0.066136, 0.11357, 0.20103", \
                        "0.033828, 0.034898, 0.037774, 0.045477, 0.065880, 0.11336, 0.20091", \
                        "0.033677, 0.034747, 0.037619, 0.045318, 0.065721, 0.11329, 0.20100", \
                        "0.033844, 0.034901, 0.037788, 0.045475, 0.065883, 0.11361, 0.20164", \
                        "0.034980, 0.036046, 0.038910, 0.046587, 0.066987, 0.11503, 0.20373", \
                        "0.040753, 0.041811, 0.044684, 0.052352, 0.072719, 0.12114, 0.21086");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25888, 0.25788, 0.25507, 0.24766, 0.22754, 0.17350, 0.028088", \
                        "0.25700, 0.25605, 0.25329, 0.24571, 0.22564, 0.17172, 0.026450", \
                        "0.25366, 0.25271, 0.25005, 0.24264, 0.22248, 0.16843, 0.023140", \
                        "0.24843, 0.24746, 0.24492, 0.23745, 0.21735, 0.16336, 0.018059", \
                        "0.24254, 0.24155, 0.23883, 0.23125, 0.21145, 0.15721, 0.012037", \
                        "0.23701, 0.23609, 0.23325, 0.22591, 0.20602, 0.15174, 0.0065287", \
                        "0.23321, 0.23220, 0.22950, 0.22210, 0.20187, 0.14747, 0.0021749");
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
                    values ("0.53540, 0.56894, 0.65807, 0.89516, 1.5220, 3.1874, 7.6273", \
                        "0.54213, 0.57567, 0.66474, 0.90184, 1.5288, 3.1942, 7.6341", \
                        "0.55989, 0.59340, 0.68248, 0.91951, 1.5466, 3.2122, 7.6521", \
                        "0.60476, 0.63827, 0.72733, 0.96421, 1.5912, 3.2570, 7.6970", \
                        "0.71315, 0.74648, 0.83563, 1.0721, 1.6989, 3.3648, 7.8051", \
                        "0.97104, 1.0045, 1.0932, 1.3292, 1.9553, 3.6213, 8.0626", \
                        "1.6047, 1.6379, 1.7265, 1.9619, 2.5870, 4.2527, 8.6951");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("19.053, 19.063, 19.084, 19.128, 19.217, 19.417, 19.917", \
                        "19.019, 19.030, 19.052, 19.093, 19.183, 19.385, 19.887", \
                        "18.962, 18.973, 18.997, 19.041, 19.129, 19.329, 19.831", \
                        "18.887, 18.898, 18.924, 18.967, 19.056, 19.257, 19.759", \
                        "18.857, 18.867, 18.889, 18.930, 19.028, 19.222, 19.726", \
                        "18.983, 18.995, 19.015, 19.061, 19.154, 19.351, 19.854", \
                        "19.520, 19.531, 19.554, 19.597, 19.680, 19.867, 20.371");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15992, 0.19560, 0.30233, 0.60258, 1.4067, 3.5563, 9.2968", \
                        "0.15966, 0.19547, 0.30232, 0.60261, 1.4067, 3.5564, 9.2967", \
                        "0.15953, 0.19520, 0.30230, 0.60263, 1.4067, 3.5563, 9.2968", \
                        "0.15936, 0.19512, 0.30235, 0.60265, 1.4067, 3.5563, 9.2967", \
                        "0.15890, 0.19500, 0.30218, 0.60263, 1.4067, 3.5563, 9.2967", \
                        "0.15862, 0.19463, 0.30226, 0.60268, 1.4068, 3.5564, 9.2968", \
                        "0.15779, 0.19437, 0.30223, 0.60291, 1.4067, 3.5564, 9.2968");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053511, 0.059724, 0.074113, 0.10823, 0.19288, 0.42648, 1.0818", \
                        "0.053630, 0.059602, 0.074143, 0.10819, 0.19288, 0.42643, 1.0821", \
                        "0.053572, 0.059813, 0.074207, 0.10821, 0.19288, 0.42642, 1.0819", \
                        "0.053534, 0.059743, 0.074227, 0.10827, 0.19289, 0.42653, 1.0818", \
                        "0.053611, 0.059629, 0.074256, 0.10820, 0.19291, 0.42639, 1.0818", \
                        "0.053576, 0.059892, 0.074271, 0.10831, 0.19293, 0.42640, 1.0818", \
                        "0.053594, 0.059763, 0.074229, 0.10825, 0.19293, 0.42647, 1.0818");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17088, 0.20508, 0.29442, 0.52926, 1.1527, 2.8151, 7.2536", \
                        "0.17528, 0.20972, 0.29976, 0.53565, 1.1599, 2.8227, 7.2613", \
                        "0.19023, 0.22442, 0.31448, 0.55125, 1.1767, 2.8404, 7.2793", \
                        "0.22943, 0.26325, 0.35272, 0.58924, 1.2157, 2.8807, 7.3204", \
                        "0.31812, 0.35175, 0.44067, 0.67629, 1.3024, 2.9685, 7.4095", \
                        "0.51573, 0.55167, 0.64062, 0.87577, 1.5009, 3.1669, 7.6092", \
                        "0.92127, 0.97060, 1.0847, 1.3354, 1.9610, 3.6263, 8.0688");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023651, 0.027854, 0.038571, 0.065983, 0.13770, 0.32791, 0.83431", \
                        "0.029680, 0.033860, 0.044557, 0.071989, 0.14375, 0.33395, 0.84031", \
                        "0.044116, 0.048116, 0.058606, 0.085984, 0.15777, 0.34798, 0.85430", \
                        "0.070784, 0.076911, 0.090518, 0.11853, 0.19018, 0.38036, 0.88671", \
                        "0.11410, 0.12389, 0.14546, 0.18768, 0.26505, 0.45482, 0.96102", \
                        "0.18247, 0.19850, 0.23376, 0.30196, 0.42141, 0.62699, 1.1323", \
                        "0.28364, 0.31138, 0.37119, 0.48483, 0.67872, 0.99328, 1.5289");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14491, 0.18724, 0.30021, 0.60171, 1.4067, 3.5564, 9.2968", \
                        "0.14482, 0.18721, 0.30014, 0.60166, 1.4067, 3.5564, 9.2967", \
                        "0.14477, 0.18718, 0.30021, 0.60172, 1.4067, 3.5563, 9.2968", \
                        "0.14474, 0.18694, 0.30025, 0.60166, 1.4067, 3.5564, 9.2968", \
                        "0.14492, 0.18715, 0.30020, 0.60166, 1.4067, 3.5564, 9.2967", \
                        "0.16241, 0.20022, 0.30479, 0.60173, 1.4067, 3.5564, 9.2968", \
                        "0.22786, 0.26719, 0.36427, 0.62695, 1.4067, 3.5564, 9.2967");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019484, 0.024526, 0.037824, 0.073115, 0.16718, 0.41728, 1.0834", \
                        "0.019224, 0.024367, 0.037784, 0.073132, 0.16722, 0.41729, 1.0836", \
                        "0.021474, 0.025726, 0.037974, 0.073167, 0.16733, 0.41730, 1.0837", \
                        "0.032997, 0.037308, 0.047039, 0.076212, 0.16733, 0.41745, 1.0834", \
                        "0.054665, 0.061136, 0.075258, 0.10331, 0.17669, 0.41730, 1.0836", \
                        "0.094902, 0.10509, 0.12644, 0.16795, 0.24289, 0.43712, 1.0837", \
                        "0.17380, 0.18965, 0.22269, 0.28531, 0.39545, 0.58754, 1.1182");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0086454, 0.0097517, 0.012656, 0.020321, 0.040656, 0.089937, 0.18203", \
                        "0.0085261, 0.0096402, 0.012569, 0.020270, 0.040633, 0.089942, 0.18208", \
                        "0.0084127, 0.0095185, 0.012448, 0.020178, 0.040584, 0.089955, 0.18219", \
                        "0.0083286, 0.0094229, 0.012333, 0.020055, 0.040497, 0.089990, 0.18246", \
                        "0.0082735, 0.0093599, 0.012251, 0.019942, 0.040377, 0.090108, 0.18318", \
                        "0.0082353, 0.0093156, 0.012197, 0.019866, 0.040273, 0.090436, 0.18491", \
                        "0.0082046, 0.0092832, 0.012160, 0.019816, 0.040212, 0.091202, 0.18880");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00034534, -0.00072257, -0.0035745, -0.011192, -0.031538, -0.085876, -0.23099", \
                        "0.00030523, -0.00076077, -0.0036107, -0.011227, -0.031572, -0.085909, -0.23103", \
                        "0.00024903, -0.00081221, -0.0036555, -0.011265, -0.031606, -0.085941, -0.23106", \
                        "0.00016987, -0.00088326, -0.0037120, -0.011306, -0.031636, -0.085966, -0.23108", \
                        "0.000060561, -0.00098312, -0.0037951, -0.011363, -0.031669, -0.085985, -0.23110", \
                        "-0.000047546, -0.0010928, -0.0038992, -0.011446, -0.031719, -0.086010, -0.23111", \
                        "-0.00012549, -0.0011798, -0.0039955, -0.011546, -0.031798, -0.086055, -0.23113");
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
                    values ("0.17088, 0.20508, 0.29442, 0.52926, 1.1527, 2.8151, 7.2536", \
                        "0.17528, 0.20972, 0.29976, 0.53565, 1.1599, 2.8227, 7.2613", \
                        "0.19023, 0.22442, 0.31448, 0.55125, 1.1767, 2.8404, 7.2793", \
                        "0.22943, 0.26325, 0.35272, 0.58924, 1.2157, 2.8807, 7.3204", \
                        "0.31812, 0.35175, 0.44067, 0.67629, 1.3024, 2.9685, 7.4095", \
                        "0.51573, 0.55167, 0.64062, 0.87577, 1.5009, 3.1669, 7.6092", \
                        "0.92127, 0.97060, 1.0847, 1.3354, 1.9610, 3.6263, 8.0688");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023651, 0.027854, 0.038571, 0.065983, 0.13770, 0.32791, 0.83431", \
                        "0.029680, 0.033860, 0.044557, 0.071989, 0.14375, 0.33395, 0.84031", \
                        "0.044116, 0.048116, 0.058606, 0.085984, 0.15777, 0.34798, 0.85430", \
                        "0.070784, 0.076911, 0.090518, 0.11853, 0.19018, 0.38036, 0.88671", \
                        "0.11410, 0.12389, 0.14546, 0.18768, 0.26505, 0.45482, 0.96102", \
                        "0.18247, 0.19850, 0.23376, 0.30196, 0.42141, 0.62699, 1.1323", \
                        "0.28364, 0.31138, 0.37119, 0.48483, 0.67872, 0.99328, 1.5289");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14491, 0.18724, 0.30021, 0.60171, 1.4067, 3.5564, 9.2968", \
                        "0.14482, 0.18721, 0.30014, 0.60166, 1.4067, 3.5564, 9.2967", \
                        "0.14477, 0.18718, 0.30021, 0.60172, 1.4067, 3.5563, 9.2968", \
                        "0.14474, 0.18694, 0.30025, 0.60166, 1.4067, 3.5564, 9.2968", \
                        "0.14492, 0.18715, 0.30020, 0.60166, 1.4067, 3.5564, 9.2967", \
                        "0.16241, 0.20022, 0.30479, 0.60173, 1.4067, 3.5564, 9.2968", \
                        "0.22786, 0.26719, 0.36427, 0.62695, 1.4067, 3.5564, 9.2967");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019484, 0.024526, 0.037824, 0.073115, 0.16718, 0.41728, 1.0834", \
                        "0.019224, 0.024367, 0.037784, 0.073132, 0.16722, 0.41729, 1.0836", \
                        "0.021474, 0.025726, 0.037974, 0.073167, 0.16733, 0.41730, 1.0837", \
                        "0.032997, 0.037308, 0.047039, 0.076212, 0.16733, 0.41745, 1.0834", \
                        "0.054665, 0.061136, 0.075258, 0.10331, 0.17669, 0.41730, 1.0836", \
                        "0.094902, 0.10509, 0.12644, 0.16795, 0.24289, 0.43712, 1.0837", \
                        "0.17380, 0.18965, 0.22269, 0.28531, 0.39545, 0.58754, 1.1182");
                }
            }
        }
    }
}
