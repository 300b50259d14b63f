/* gatelabs standard cells at ss_125C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_125C_1v60_vddl1v20") {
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
    operating_conditions ("ss_125C_1v60_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
        cell_leakage_power : 0.11652;
        leakage_power () {
            value : 0.10972;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.10823;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.12769;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.12046;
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
            capacitance : 0.0045079;
            rise_capacitance : 0.0045082;
            fall_capacitance : 0.0045076;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022512;
            rise_capacitance : 0.0022462;
            fall_capacitance : 0.0022562;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.038176;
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
                    values ("0.16448, 0.18801, 0.24842, 0.40524, 0.81677, 1.9113, 4.8321", \
                        "0.17137, 0.19496, 0.25540, 0.41230, 0.82385, 1.9184, 4.8391", \
                        "0.18739, 0.21095, 0.27132, 0.42834, 0.84011, 1.9347, 4.8554", \
                        "0.22542, 0.24879, 0.30879, 0.46589, 0.87822, 1.9733, 4.8942", \
                        "0.31566, 0.33877, 0.39841, 0.55534, 0.96829, 2.0643, 4.9857", \
                        "0.51213, 0.53512, 0.59428, 0.75058, 1.1634, 2.2601, 5.1824", \
                        "0.92579, 0.94914, 1.0081, 1.1634, 1.5752, 2.6719, 5.5949");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.52150, 0.53264, 0.55722, 0.60701, 0.70913, 0.94559, 1.5595", \
                        "0.52456, 0.53574, 0.56032, 0.61012, 0.71227, 0.94873, 1.5626", \
                        "0.53544, 0.54670, 0.57129, 0.62107, 0.72322, 0.95971, 1.5736", \
                        "0.56863, 0.57984, 0.60435, 0.65411, 0.75622, 0.99272, 1.6067", \
                        "0.65548, 0.66663, 0.69111, 0.74076, 0.84282, 1.0793, 1.6932", \
                        "0.86199, 0.87321, 0.89771, 0.94735, 1.0494, 1.2858, 1.8996", \
                        "1.2678, 1.2790, 1.3036, 1.3533, 1.4554, 1.6918, 2.3054");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11096, 0.13978, 0.21767, 0.42707, 0.98671, 2.4821, 6.4760", \
                        "0.11096, 0.13975, 0.21766, 0.42705, 0.98672, 2.4822, 6.4761", \
                        "0.11103, 0.13978, 0.21762, 0.42707, 0.98666, 2.4821, 6.4760", \
                        "0.11105, 0.13994, 0.21773, 0.42703, 0.98669, 2.4822, 6.4760", \
                        "0.11139, 0.14018, 0.21804, 0.42714, 0.98675, 2.4822, 6.4761", \
                        "0.11499, 0.14252, 0.21912, 0.42714, 0.98679, 2.4822, 6.4761", \
                        "0.12566, 0.15014, 0.22203, 0.42784, 0.98714, 2.4822, 6.4762");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056711, 0.063904, 0.081647, 0.12438, 0.23274, 0.53210, 1.3613", \
                        "0.056694, 0.063866, 0.081686, 0.12439, 0.23283, 0.53175, 1.3619", \
                        "0.056669, 0.063958, 0.081730, 0.12439, 0.23284, 0.53163, 1.3619", \
                        "0.056678, 0.063943, 0.081732, 0.12442, 0.23276, 0.53180, 1.3619", \
                        "0.056718, 0.063907, 0.081745, 0.12443, 0.23277, 0.53209, 1.3618", \
                        "0.056652, 0.063935, 0.081749, 0.12450, 0.23280, 0.53204, 1.3617", \
                        "0.056843, 0.064073, 0.081805, 0.12456, 0.23281, 0.53189, 1.3619");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020977, 0.022115, 0.025092, 0.032840, 0.053271, 0.10660, 0.23863", \
                        "0.020919, 0.022057, 0.025036, 0.032787, 0.053220, 0.10656, 0.23860", \
                        "0.020898, 0.022034, 0.025007, 0.032766, 0.053208, 0.10656, 0.23863", \
                        "0.021162, 0.022285, 0.025241, 0.033004, 0.053477, 0.10687, 0.23903", \
                        "0.022668, 0.023776, 0.026714, 0.034476, 0.054984, 0.10847, 0.24083", \
                        "0.027151, 0.028233, 0.031134, 0.038858, 0.059367, 0.11300, 0.24587", \
                        "0.037114, 0.038174, 0.041037, 0.048690, 0.069142, 0.12300, 0.25707");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029808, 0.028828, 0.026145, 0.018759, -0.0014433, -0.055738, -0.20087", \
                        "0.029429, 0.028445, 0.025770, 0.018383, -0.0018136, -0.056105, -0.20124", \
                        "0.028898, 0.027915, 0.025237, 0.017844, -0.0023551, -0.056641, -0.20177", \
                        "0.028350, 0.027364, 0.024671, 0.017277, -0.0029231, -0.057208, -0.20233", \
                        "0.027911, 0.026921, 0.024226, 0.016823, -0.0033690, -0.057655, -0.20278", \
                        "0.027886, 0.026896, 0.024203, 0.016801, -0.0033991, -0.057684, -0.20281", \
                        "0.029218, 0.028234, 0.025532, 0.018126, -0.0020671, -0.056347, -0.20147");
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
                    values ("0.16448, 0.18801, 0.24842, 0.40524, 0.81677, 1.9113, 4.8321", \
                        "0.17137, 0.19496, 0.25540, 0.41230, 0.82385, 1.9184, 4.8391", \
                        "0.18739, 0.21095, 0.27132, 0.42834, 0.84011, 1.9347, 4.8554", \
                        "0.22542, 0.24879, 0.30879, 0.46589, 0.87822, 1.9733, 4.8942", \
                        "0.31566, 0.33877, 0.39841, 0.55534, 0.96829, 2.0643, 4.9857", \
                        "0.51213, 0.53512, 0.59428, 0.75058, 1.1634, 2.2601, 5.1824", \
                        "0.92579, 0.94914, 1.0081, 1.1634, 1.5752, 2.6719, 5.5949");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.52150, 0.53264, 0.55722, 0.60701, 0.70913, 0.94559, 1.5595", \
                        "0.52456, 0.53574, 0.56032, 0.61012, 0.71227, 0.94873, 1.5626", \
                        "0.53544, 0.54670, 0.57129, 0.62107, 0.72322, 0.95971, 1.5736", \
                        "0.56863, 0.57984, 0.60435, 0.65411, 0.75622, 0.99272, 1.6067", \
                        "0.65548, 0.66663, 0.69111, 0.74076, 0.84282, 1.0793, 1.6932", \
                        "0.86199, 0.87321, 0.89771, 0.94735, 1.0494, 1.2858, 1.8996", \
                        "1.2678, 1.2790, 1.3036, 1.3533, 1.4554, 1.6918, 2.3054");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11096, 0.13978, 0.21767, 0.42707, 0.98671, 2.4821, 6.4760", \
                        "0.11096, 0.13975, 0.21766, 0.42705, 0.98672, 2.4822, 6.4761", \
                        "0.11103, 0.13978, 0.21762, 0.42707, 0.98666, 2.4821, 6.4760", \
                        "0.11105, 0.13994, 0.21773, 0.42703, 0.98669, 2.4822, 6.4760", \
                        "0.11139, 0.14018, 0.21804, 0.42714, 0.98675, 2.4822, 6.4761", \
                        "0.11499, 0.14252, 0.21912, 0.42714, 0.98679, 2.4822, 6.4761", \
                        "0.12566, 0.15014, 0.22203, 0.42784, 0.98714, 2.4822, 6.4762");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056711, 0.063904, 0.081647, 0.12438, 0.23274, 0.53210, 1.3613", \
                        "0.056694, 0.063866, 0.081686, 0.12439, 0.23283, 0.53175, 1.3619", \
                        "0.056669, 0.063958, 0.081730, 0.12439, 0.23284, 0.53163, 1.3619", \
                        "0.056678, 0.063943, 0.081732, 0.12442, 0.23276, 0.53180, 1.3619", \
                        "0.056718, 0.063907, 0.081745, 0.12443, 0.23277, 0.53209, 1.3618", \
                        "0.056652, 0.063935, 0.081749, 0.12450, 0.23280, 0.53204, 1.3617", \
                        "0.056843, 0.064073, 0.081805, 0.12456, 0.23281, 0.53189, 1.3619");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12233, 0.14491, 0.20382, 0.35849, 0.76880, 1.8628, 4.7833", \
                        "0.12628, 0.14910, 0.20854, 0.36390, 0.77470, 1.8689, 4.7896", \
                        "0.13798, 0.16074, 0.22045, 0.37657, 0.78818, 1.8829, 4.8038", \
                        "0.16570, 0.18807, 0.24740, 0.40365, 0.81610, 1.9117, 4.8330", \
                        "0.22417, 0.24797, 0.30703, 0.46264, 0.87529, 1.9718, 4.8939", \
                        "0.32302, 0.35572, 0.43159, 0.59835, 1.0108, 2.1078, 5.0310", \
                        "0.47945, 0.53025, 0.64224, 0.86917, 1.3246, 2.4225, 5.3466");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030424, 0.035602, 0.048765, 0.082335, 0.16983, 0.40133, 1.0173", \
                        "0.035661, 0.040838, 0.054024, 0.087639, 0.17517, 0.40666, 1.0226", \
                        "0.048412, 0.053435, 0.066521, 0.10017, 0.18776, 0.41921, 1.0353", \
                        "0.073512, 0.080368, 0.095819, 0.12942, 0.21699, 0.44846, 1.0643", \
                        "0.10934, 0.12028, 0.14458, 0.19301, 0.28457, 0.51579, 1.1315", \
                        "0.15563, 0.17306, 0.21221, 0.28959, 0.42732, 0.67155, 1.2867", \
                        "0.20195, 0.23021, 0.29343, 0.41921, 0.64109, 1.0058, 1.6457");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10823, 0.13801, 0.21656, 0.42654, 0.98663, 2.4821, 6.4760", \
                        "0.10816, 0.13800, 0.21679, 0.42660, 0.98659, 2.4822, 6.4760", \
                        "0.10827, 0.13777, 0.21667, 0.42649, 0.98658, 2.4822, 6.4761", \
                        "0.10820, 0.13766, 0.21676, 0.42648, 0.98662, 2.4822, 6.4761", \
                        "0.12054, 0.14677, 0.22005, 0.42655, 0.98657, 2.4822, 6.4760", \
                        "0.16884, 0.19537, 0.26176, 0.44475, 0.98658, 2.4822, 6.4761", \
                        "0.27188, 0.30330, 0.37926, 0.55917, 1.0355, 2.4823, 6.4761");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027631, 0.033901, 0.050627, 0.095120, 0.21358, 0.52837, 1.3677", \
                        "0.027349, 0.033764, 0.050541, 0.095176, 0.21368, 0.52839, 1.3676", \
                        "0.028692, 0.034411, 0.050395, 0.095200, 0.21373, 0.52876, 1.3678", \
                        "0.041708, 0.046701, 0.059188, 0.097345, 0.21375, 0.52846, 1.3680", \
                        "0.068228, 0.075593, 0.091768, 0.12570, 0.22163, 0.52878, 1.3681", \
                        "0.11702, 0.12830, 0.15264, 0.20065, 0.29156, 0.54597, 1.3679", \
                        "0.20570, 0.22357, 0.26222, 0.33575, 0.46690, 0.70422, 1.3964");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0094647, 0.010568, 0.013470, 0.021133, 0.041502, 0.094853, 0.22707", \
                        "0.0093391, 0.010457, 0.013388, 0.021086, 0.041481, 0.094850, 0.22709", \
                        "0.0092054, 0.010319, 0.013262, 0.020999, 0.041437, 0.094842, 0.22714", \
                        "0.0090981, 0.010202, 0.013125, 0.020869, 0.041353, 0.094829, 0.22727", \
                        "0.0090284, 0.010116, 0.013019, 0.020733, 0.041223, 0.094816, 0.22759", \
                        "0.0089858, 0.010069, 0.012955, 0.020639, 0.041092, 0.094832, 0.22833", \
                        "0.0091507, 0.010205, 0.013037, 0.020658, 0.041044, 0.094966, 0.22992");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00075688, -0.00030942, -0.0031593, -0.010775, -0.031119, -0.085454, -0.23057", \
                        "0.00068289, -0.00037894, -0.0032224, -0.010832, -0.031172, -0.085507, -0.23062", \
                        "0.00058120, -0.00047168, -0.0032995, -0.010893, -0.031221, -0.085549, -0.23067", \
                        "0.00044811, -0.00059222, -0.0033980, -0.010961, -0.031266, -0.085580, -0.23069", \
                        "0.00034221, -0.00070284, -0.0035043, -0.011045, -0.031314, -0.085608, -0.23071", \
                        "0.00040430, -0.00066288, -0.0035054, -0.011079, -0.031352, -0.085629, -0.23072", \
                        "0.00094167, -0.00016728, -0.0030970, -0.010817, -0.031225, -0.085571, -0.23069");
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
                    values ("0.12233, 0.14491, 0.20382, 0.35849, 0.76880, 1.8628, 4.7833", \
                        "0.12628, 0.14910, 0.20854, 0.36390, 0.77470, 1.8689, 4.7896", \
                        "0.13798, 0.16074, 0.22045, 0.37657, 0.78818, 1.8829, 4.8038", \
                        "0.16570, 0.18807, 0.24740, 0.40365, 0.81610, 1.9117, 4.8330", \
                        "0.22417, 0.24797, 0.30703, 0.46264, 0.87529, 1.9718, 4.8939", \
                        "0.32302, 0.35572, 0.43159, 0.59835, 1.0108, 2.1078, 5.0310", \
                        "0.47945, 0.53025, 0.64224, 0.86917, 1.3246, 2.4225, 5.3466");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030424, 0.035602, 0.048765, 0.082335, 0.16983, 0.40133, 1.0173", \
                        "0.035661, 0.040838, 0.054024, 0.087639, 0.17517, 0.40666, 1.0226", \
                        "0.048412, 0.053435, 0.066521, 0.10017, 0.18776, 0.41921, 1.0353", \
                        "0.073512, 0.080368, 0.095819, 0.12942, 0.21699, 0.44846, 1.0643", \
                        "0.10934, 0.12028, 0.14458, 0.19301, 0.28457, 0.51579, 1.1315", \
                        "0.15563, 0.17306, 0.21221, 0.28959, 0.42732, 0.67155, 1.2867", \
                        "0.20195, 0.23021, 0.29343, 0.41921, 0.64109, 1.0058, 1.6457");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10823, 0.13801, 0.21656, 0.42654, 0.98663, 2.4821, 6.4760", \
                        "0.10816, 0.13800, 0.21679, 0.42660, 0.98659, 2.4822, 6.4760", \
                        "0.10827, 0.13777, 0.21667, 0.42649, 0.98658, 2.4822, 6.4761", \
                        "0.10820, 0.13766, 0.21676, 0.42648, 0.98662, 2.4822, 6.4761", \
                        "0.12054, 0.14677, 0.22005, 0.42655, 0.98657, 2.4822, 6.4760", \
                        "0.16884, 0.19537, 0.26176, 0.44475, 0.98658, 2.4822, 6.4761", \
                        "0.27188, 0.30330, 0.37926, 0.55917, 1.0355, 2.4823, 6.4761");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027631, 0.033901, 0.050627, 0.095120, 0.21358, 0.52837, 1.3677", \
                        "0.027349, 0.033764, 0.050541, 0.095176, 0.21368, 0.52839, 1.3676", \
                        "0.028692, 0.034411, 0.050395, 0.095200, 0.21373, 0.52876, 1.3678", \
                        "0.041708, 0.046701, 0.059188, 0.097345, 0.21375, 0.52846, 1.3680", \
                        "0.068228, 0.075593, 0.091768, 0.12570, 0.22163, 0.52878, 1.3681", \
                        "0.11702, 0.12830, 0.15264, 0.20065, 0.29156, 0.54597, 1.3679", \
                        "0.20570, 0.22357, 0.26222, 0.33575, 0.46690, 0.70422, 1.3964");
                }
            }
        }
    }
}
