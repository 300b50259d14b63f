/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__tt_125C_1v80") {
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.16871;
        leakage_power () {
            value : 0.18324;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.20096;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.15905;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.17836;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.16064;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.17678;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.13645;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.15418;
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
            capacitance : 0.0073496;
            rise_capacitance : 0.0073493;
            fall_capacitance : 0.0073498;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0068474;
            rise_capacitance : 0.0068470;
            fall_capacitance : 0.0068478;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0046509;
            rise_capacitance : 0.0046506;
            fall_capacitance : 0.0046512;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.081425;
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
                    values ("0.068810, 0.079598, 0.10691, 0.17706, 0.36137, 0.85145, 2.1593", \
                        "0.072192, 0.082909, 0.11012, 0.18025, 0.36467, 0.85481, 2.1628", \
                        "0.081748, 0.092333, 0.11934, 0.18940, 0.37404, 0.86448, 2.1725", \
                        "0.10660, 0.11752, 0.14437, 0.21411, 0.39879, 0.88958, 2.1978", \
                        "0.14807, 0.16496, 0.20192, 0.27643, 0.46026, 0.95091, 2.2594", \
                        "0.20906, 0.23413, 0.29024, 0.40259, 0.60774, 1.0964, 2.4041", \
                        "0.31472, 0.34984, 0.42892, 0.59310, 0.90048, 1.4393, 2.7424");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053921, 0.060885, 0.076109, 0.10842, 0.18185, 0.36888, 0.86664", \
                        "0.055788, 0.062812, 0.078135, 0.11054, 0.18402, 0.37103, 0.86880", \
                        "0.063919, 0.071265, 0.087059, 0.11990, 0.19358, 0.38065, 0.87843", \
                        "0.079973, 0.090015, 0.10958, 0.14496, 0.21959, 0.40661, 0.90440", \
                        "0.092400, 0.10797, 0.13953, 0.19283, 0.27873, 0.46634, 0.96370", \
                        "0.088643, 0.11142, 0.15927, 0.24489, 0.38125, 0.60154, 1.0978", \
                        "0.049402, 0.080446, 0.14761, 0.27667, 0.49440, 0.83907, 1.4067");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038222, 0.051807, 0.088915, 0.18995, 0.46060, 1.1842, 3.1166", \
                        "0.038188, 0.051810, 0.088930, 0.18990, 0.46072, 1.1842, 3.1166", \
                        "0.038383, 0.051985, 0.089011, 0.18983, 0.46075, 1.1841, 3.1166", \
                        "0.043454, 0.055479, 0.090208, 0.18990, 0.46074, 1.1842, 3.1165", \
                        "0.066972, 0.081871, 0.11445, 0.19974, 0.46087, 1.1843, 3.1165", \
                        "0.10568, 0.12764, 0.17629, 0.27083, 0.49024, 1.1842, 3.1165", \
                        "0.17465, 0.20427, 0.27199, 0.41168, 0.66207, 1.2466, 3.1166");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024750, 0.030461, 0.044200, 0.077989, 0.16852, 0.42071, 1.1029", \
                        "0.025028, 0.030701, 0.044376, 0.078055, 0.16855, 0.42069, 1.1027", \
                        "0.027299, 0.032624, 0.045658, 0.078781, 0.16878, 0.42075, 1.1028", \
                        "0.042409, 0.046797, 0.056405, 0.083926, 0.17014, 0.42048, 1.1028", \
                        "0.073148, 0.080676, 0.094426, 0.11902, 0.18608, 0.42187, 1.1029", \
                        "0.11865, 0.13240, 0.15871, 0.20025, 0.27243, 0.46008, 1.1035", \
                        "0.19618, 0.21591, 0.25905, 0.33344, 0.44932, 0.65895, 1.1808");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012659, 0.014105, 0.017884, 0.027712, 0.053605, 0.12246, 0.30602", \
                        "0.012646, 0.014083, 0.017849, 0.027676, 0.053583, 0.12245, 0.30602", \
                        "0.012606, 0.014016, 0.017743, 0.027563, 0.053506, 0.12241, 0.30601", \
                        "0.012638, 0.014004, 0.017665, 0.027423, 0.053373, 0.12233, 0.30598", \
                        "0.013002, 0.014315, 0.017870, 0.027472, 0.053290, 0.12224, 0.30593", \
                        "0.014374, 0.015581, 0.018950, 0.028264, 0.053691, 0.12234, 0.30594", \
                        "0.018548, 0.019542, 0.022515, 0.031252, 0.055894, 0.12361, 0.30651");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0066488, -0.0079290, -0.011440, -0.021003, -0.046717, -0.11549, -0.29918", \
                        "-0.0067075, -0.0079856, -0.011485, -0.021026, -0.046725, -0.11549, -0.29918", \
                        "-0.0067382, -0.0080368, -0.011545, -0.021066, -0.046741, -0.11549, -0.29917", \
                        "-0.0065175, -0.0078886, -0.011484, -0.021056, -0.046738, -0.11549, -0.29917", \
                        "-0.0057331, -0.0072239, -0.011026, -0.020807, -0.046615, -0.11542, -0.29913", \
                        "-0.0037239, -0.0053544, -0.0094760, -0.019755, -0.046004, -0.11510, -0.29897", \
                        "0.00099466, -0.00077724, -0.0052614, -0.016346, -0.043713, -0.11375, -0.29826");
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
                    values ("0.068810, 0.079598, 0.10691, 0.17706, 0.36137, 0.85145, 2.1593", \
                        "0.072192, 0.082909, 0.11012, 0.18025, 0.36467, 0.85481, 2.1628", \
                        "0.081748, 0.092333, 0.11934, 0.18940, 0.37404, 0.86448, 2.1725", \
                        "0.10660, 0.11752, 0.14437, 0.21411, 0.39879, 0.88958, 2.1978", \
                        "0.14807, 0.16496, 0.20192, 0.27643, 0.46026, 0.95091, 2.2594", \
                        "0.20906, 0.23413, 0.29024, 0.40259, 0.60774, 1.0964, 2.4041", \
                        "0.31471, 0.34983, 0.42891, 0.59310, 0.90048, 1.4393, 2.7424");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053841, 0.060820, 0.076055, 0.10837, 0.18181, 0.36884, 0.86660", \
                        "0.055722, 0.062757, 0.078083, 0.11050, 0.18399, 0.37101, 0.86878", \
                        "0.063908, 0.071242, 0.087035, 0.11988, 0.19356, 0.38065, 0.87843", \
                        "0.079961, 0.090000, 0.10958, 0.14496, 0.21959, 0.40661, 0.90440", \
                        "0.092292, 0.10796, 0.13953, 0.19283, 0.27873, 0.46634, 0.96365", \
                        "0.088639, 0.11142, 0.15925, 0.24489, 0.38125, 0.60154, 1.0978", \
                        "0.049399, 0.080444, 0.14760, 0.27667, 0.49440, 0.83907, 1.4067");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038217, 0.051772, 0.088915, 0.18995, 0.46058, 1.1842, 3.1166", \
                        "0.038183, 0.051721, 0.088930, 0.18986, 0.46066, 1.1841, 3.1166", \
                        "0.038381, 0.051961, 0.088912, 0.18983, 0.46075, 1.1841, 3.1166", \
                        "0.043454, 0.055469, 0.090191, 0.18989, 0.46074, 1.1842, 3.1165", \
                        "0.066972, 0.081868, 0.11444, 0.19971, 0.46074, 1.1843, 3.1165", \
                        "0.10566, 0.12759, 0.17626, 0.27083, 0.49024, 1.1842, 3.1165", \
                        "0.17465, 0.20427, 0.27199, 0.41168, 0.66204, 1.2466, 3.1165");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024750, 0.030461, 0.044199, 0.077943, 0.16846, 0.42071, 1.1028", \
                        "0.025028, 0.030701, 0.044376, 0.078055, 0.16855, 0.42069, 1.1027", \
                        "0.027263, 0.032624, 0.045641, 0.078759, 0.16878, 0.42075, 1.1028", \
                        "0.042388, 0.046797, 0.056405, 0.083926, 0.17010, 0.42048, 1.1028", \
                        "0.073148, 0.080676, 0.094426, 0.11902, 0.18608, 0.42187, 1.1025", \
                        "0.11865, 0.13240, 0.15869, 0.20023, 0.27243, 0.46008, 1.1035", \
                        "0.19618, 0.21591, 0.25905, 0.33344, 0.44932, 0.65895, 1.1807");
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
                    values ("0.068772, 0.079559, 0.10687, 0.17699, 0.36134, 0.85140, 2.1593", \
                        "0.072156, 0.082875, 0.11009, 0.18022, 0.36462, 0.85480, 2.1627", \
                        "0.081731, 0.092301, 0.11931, 0.18936, 0.37404, 0.86445, 2.1725", \
                        "0.10659, 0.11750, 0.14436, 0.21410, 0.39877, 0.88957, 2.1978", \
                        "0.14805, 0.16495, 0.20191, 0.27642, 0.46022, 0.95090, 2.2594", \
                        "0.20904, 0.23413, 0.29024, 0.40259, 0.60774, 1.0964, 2.4041", \
                        "0.31472, 0.34984, 0.42892, 0.59310, 0.90047, 1.4393, 2.7423");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053921, 0.060885, 0.076109, 0.10842, 0.18185, 0.36888, 0.86664", \
                        "0.055788, 0.062812, 0.078135, 0.11054, 0.18402, 0.37103, 0.86880", \
                        "0.063919, 0.071265, 0.087059, 0.11990, 0.19358, 0.38063, 0.87841", \
                        "0.079973, 0.090015, 0.10958, 0.14496, 0.21957, 0.40660, 0.90439", \
                        "0.092400, 0.10797, 0.13952, 0.19283, 0.27872, 0.46631, 0.96370", \
                        "0.088643, 0.11142, 0.15927, 0.24489, 0.38125, 0.60152, 1.0977", \
                        "0.049402, 0.080446, 0.14761, 0.27667, 0.49439, 0.83905, 1.4066");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038222, 0.051807, 0.088912, 0.18980, 0.46060, 1.1842, 3.1166", \
                        "0.038188, 0.051810, 0.088927, 0.18990, 0.46072, 1.1842, 3.1165", \
                        "0.038383, 0.051985, 0.089011, 0.18977, 0.46070, 1.1841, 3.1166", \
                        "0.043435, 0.055479, 0.090208, 0.18990, 0.46074, 1.1842, 3.1165", \
                        "0.066949, 0.081871, 0.11445, 0.19974, 0.46087, 1.1843, 3.1164", \
                        "0.10568, 0.12764, 0.17629, 0.27077, 0.49023, 1.1842, 3.1164", \
                        "0.17456, 0.20422, 0.27193, 0.41166, 0.66207, 1.2465, 3.1166");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024707, 0.030455, 0.044200, 0.077989, 0.16852, 0.42066, 1.1029", \
                        "0.025022, 0.030692, 0.044360, 0.078047, 0.16851, 0.42043, 1.1025", \
                        "0.027299, 0.032601, 0.045658, 0.078781, 0.16877, 0.42046, 1.1025", \
                        "0.042409, 0.046781, 0.056357, 0.083916, 0.17014, 0.42047, 1.1027", \
                        "0.073114, 0.080671, 0.094409, 0.11901, 0.18606, 0.42181, 1.1029", \
                        "0.11863, 0.13239, 0.15871, 0.20025, 0.27239, 0.46003, 1.1030", \
                        "0.19618, 0.21589, 0.25904, 0.33342, 0.44932, 0.65893, 1.1808");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064444, 0.075197, 0.10245, 0.17257, 0.35683, 0.84695, 2.1548", \
                        "0.068150, 0.078860, 0.10603, 0.17618, 0.36064, 0.85082, 2.1587", \
                        "0.078291, 0.088801, 0.11577, 0.18590, 0.37064, 0.86118, 2.1692", \
                        "0.10389, 0.11487, 0.14173, 0.21142, 0.39623, 0.88718, 2.1955", \
                        "0.14519, 0.16230, 0.19965, 0.27449, 0.45836, 0.94922, 2.2579", \
                        "0.20639, 0.23159, 0.28802, 0.40080, 0.60632, 1.0951, 2.4029", \
                        "0.31243, 0.34764, 0.42691, 0.59137, 0.89911, 1.4382, 2.7414");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060688, 0.067720, 0.083142, 0.11576, 0.18955, 0.37659, 0.87438", \
                        "0.061861, 0.068950, 0.084445, 0.11715, 0.19097, 0.37809, 0.87582", \
                        "0.068931, 0.076265, 0.092125, 0.12518, 0.19915, 0.38633, 0.88410", \
                        "0.084746, 0.094471, 0.11353, 0.14884, 0.22368, 0.41086, 0.90853", \
                        "0.096218, 0.11193, 0.14306, 0.19610, 0.28179, 0.46957, 0.96694", \
                        "0.090207, 0.11324, 0.16128, 0.24754, 0.38409, 0.60419, 1.1003", \
                        "0.049382, 0.080544, 0.14799, 0.27779, 0.49668, 0.84168, 1.4090");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037558, 0.051238, 0.088510, 0.18971, 0.46053, 1.1840, 3.1162", \
                        "0.037649, 0.051242, 0.088483, 0.18973, 0.46038, 1.1840, 3.1161", \
                        "0.037891, 0.051478, 0.088515, 0.18974, 0.46042, 1.1840, 3.1162", \
                        "0.043814, 0.055711, 0.090009, 0.18978, 0.46050, 1.1840, 3.1164", \
                        "0.067581, 0.082526, 0.11504, 0.20000, 0.46069, 1.1841, 3.1163", \
                        "0.10620, 0.12821, 0.17692, 0.27157, 0.49020, 1.1840, 3.1161", \
                        "0.17539, 0.20490, 0.27258, 0.41218, 0.66242, 1.2468, 3.1164");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025470, 0.031120, 0.044863, 0.078633, 0.16906, 0.42056, 1.1023", \
                        "0.025677, 0.031331, 0.045016, 0.078691, 0.16905, 0.42092, 1.1029", \
                        "0.027450, 0.032805, 0.046018, 0.079322, 0.16929, 0.42100, 1.1030", \
                        "0.041952, 0.046015, 0.055631, 0.083961, 0.17076, 0.42115, 1.1028", \
                        "0.073740, 0.081042, 0.094364, 0.11862, 0.18628, 0.42255, 1.1031", \
                        "0.11963, 0.13346, 0.15967, 0.20106, 0.27283, 0.46010, 1.1030", \
                        "0.19632, 0.21630, 0.25985, 0.33500, 0.45088, 0.65947, 1.1814");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010145, 0.011606, 0.015401, 0.025235, 0.051127, 0.11998, 0.30354", \
                        "0.010118, 0.011566, 0.015346, 0.025187, 0.051101, 0.11997, 0.30354", \
                        "0.010056, 0.011473, 0.015213, 0.025054, 0.051016, 0.11993, 0.30353", \
                        "0.010078, 0.011448, 0.015117, 0.024892, 0.050867, 0.11985, 0.30350", \
                        "0.010438, 0.011753, 0.015309, 0.024922, 0.050757, 0.11973, 0.30344", \
                        "0.011810, 0.013017, 0.016385, 0.025700, 0.051140, 0.11981, 0.30344", \
                        "0.015989, 0.016981, 0.019953, 0.028688, 0.053334, 0.12106, 0.30398");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0041496, -0.0054332, -0.0089431, -0.018497, -0.044205, -0.11297, -0.29666", \
                        "-0.0041982, -0.0054817, -0.0089832, -0.018522, -0.044217, -0.11298, -0.29667", \
                        "-0.0042212, -0.0055268, -0.0090404, -0.018565, -0.044239, -0.11299, -0.29667", \
                        "-0.0039765, -0.0053533, -0.0089613, -0.018546, -0.044237, -0.11299, -0.29667", \
                        "-0.0031662, -0.0046614, -0.0084721, -0.018272, -0.044101, -0.11292, -0.29664", \
                        "-0.0011529, -0.0027834, -0.0069086, -0.017198, -0.043468, -0.11258, -0.29648", \
                        "0.0035526, 0.0017842, -0.0026959, -0.013779, -0.041157, -0.11122, -0.29575");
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
                    values ("0.064433, 0.075184, 0.10244, 0.17256, 0.35682, 0.84693, 2.1548", \
                        "0.068145, 0.078849, 0.10603, 0.17617, 0.36063, 0.85080, 2.1587", \
                        "0.078280, 0.088801, 0.11576, 0.18590, 0.37064, 0.86115, 2.1692", \
                        "0.10389, 0.11487, 0.14172, 0.21142, 0.39622, 0.88717, 2.1955", \
                        "0.14519, 0.16230, 0.19964, 0.27448, 0.45833, 0.94922, 2.2579", \
                        "0.20639, 0.23158, 0.28800, 0.40080, 0.60632, 1.0951, 2.4029", \
                        "0.31243, 0.34761, 0.42690, 0.59137, 0.89909, 1.4382, 2.7414");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060662, 0.067702, 0.083131, 0.11576, 0.18955, 0.37659, 0.87438", \
                        "0.061842, 0.068927, 0.084432, 0.11714, 0.19097, 0.37809, 0.87582", \
                        "0.068922, 0.076250, 0.092113, 0.12517, 0.19914, 0.38633, 0.88409", \
                        "0.084746, 0.094374, 0.11353, 0.14884, 0.22368, 0.41085, 0.90853", \
                        "0.096096, 0.11193, 0.14297, 0.19610, 0.28179, 0.46957, 0.96694", \
                        "0.090203, 0.11322, 0.16127, 0.24754, 0.38409, 0.60419, 1.1003", \
                        "0.049380, 0.080543, 0.14799, 0.27778, 0.49668, 0.84168, 1.4090");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037471, 0.051233, 0.088510, 0.18971, 0.46053, 1.1840, 3.1162", \
                        "0.037632, 0.051236, 0.088442, 0.18973, 0.46038, 1.1840, 3.1161", \
                        "0.037878, 0.051446, 0.088514, 0.18973, 0.46040, 1.1839, 3.1162", \
                        "0.043810, 0.055703, 0.089988, 0.18978, 0.46048, 1.1840, 3.1164", \
                        "0.067576, 0.082525, 0.11501, 0.20000, 0.46069, 1.1841, 3.1163", \
                        "0.10620, 0.12820, 0.17692, 0.27157, 0.49013, 1.1840, 3.1161", \
                        "0.17539, 0.20490, 0.27258, 0.41218, 0.66205, 1.2467, 3.1164");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025470, 0.031120, 0.044863, 0.078633, 0.16905, 0.42047, 1.1023", \
                        "0.025677, 0.031323, 0.045016, 0.078691, 0.16905, 0.42092, 1.1029", \
                        "0.027439, 0.032779, 0.045997, 0.079322, 0.16929, 0.42100, 1.1027", \
                        "0.041857, 0.046015, 0.055631, 0.083961, 0.17076, 0.42089, 1.1028", \
                        "0.073686, 0.081018, 0.094329, 0.11862, 0.18628, 0.42238, 1.1031", \
                        "0.11963, 0.13345, 0.15967, 0.20106, 0.27283, 0.46010, 1.1030", \
                        "0.19632, 0.21630, 0.25985, 0.33500, 0.45088, 0.65947, 1.1813");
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
                    values ("0.064444, 0.075197, 0.10245, 0.17257, 0.35683, 0.84695, 2.1548", \
                        "0.068150, 0.078860, 0.10601, 0.17618, 0.36064, 0.85082, 2.1587", \
                        "0.078291, 0.088797, 0.11577, 0.18589, 0.37064, 0.86118, 2.1692", \
                        "0.10389, 0.11487, 0.14173, 0.21142, 0.39623, 0.88718, 2.1955", \
                        "0.14519, 0.16230, 0.19965, 0.27449, 0.45836, 0.94922, 2.2579", \
                        "0.20639, 0.23159, 0.28802, 0.40080, 0.60632, 1.0951, 2.4029", \
                        "0.31243, 0.34764, 0.42691, 0.59137, 0.89911, 1.4381, 2.7414");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060688, 0.067720, 0.083142, 0.11576, 0.18953, 0.37656, 0.87436", \
                        "0.061861, 0.068950, 0.084445, 0.11715, 0.19096, 0.37808, 0.87579", \
                        "0.068931, 0.076265, 0.092125, 0.12518, 0.19915, 0.38631, 0.88410", \
                        "0.084638, 0.094471, 0.11353, 0.14884, 0.22367, 0.41086, 0.90852", \
                        "0.096218, 0.11187, 0.14306, 0.19610, 0.28178, 0.46957, 0.96692", \
                        "0.090207, 0.11324, 0.16128, 0.24754, 0.38409, 0.60417, 1.1003", \
                        "0.049382, 0.080544, 0.14799, 0.27779, 0.49667, 0.84168, 1.4090");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037558, 0.051238, 0.088510, 0.18970, 0.46053, 1.1840, 3.1161", \
                        "0.037649, 0.051242, 0.088483, 0.18970, 0.46035, 1.1840, 3.1161", \
                        "0.037891, 0.051478, 0.088515, 0.18974, 0.46042, 1.1840, 3.1161", \
                        "0.043814, 0.055711, 0.090009, 0.18978, 0.46050, 1.1840, 3.1164", \
                        "0.067581, 0.082526, 0.11504, 0.20000, 0.46067, 1.1841, 3.1163", \
                        "0.10620, 0.12821, 0.17685, 0.27156, 0.49020, 1.1840, 3.1161", \
                        "0.17516, 0.20481, 0.27254, 0.41215, 0.66242, 1.2468, 3.1164");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025438, 0.031107, 0.044825, 0.078603, 0.16906, 0.42056, 1.1023", \
                        "0.025667, 0.031331, 0.045003, 0.078671, 0.16902, 0.42090, 1.1028", \
                        "0.027450, 0.032805, 0.046018, 0.079313, 0.16929, 0.42088, 1.1030", \
                        "0.041952, 0.045939, 0.055629, 0.083952, 0.17075, 0.42115, 1.1028", \
                        "0.073740, 0.081042, 0.094364, 0.11861, 0.18625, 0.42255, 1.1031", \
                        "0.11961, 0.13346, 0.15965, 0.20106, 0.27282, 0.46009, 1.1030", \
                        "0.19632, 0.21628, 0.25984, 0.33498, 0.45087, 0.65945, 1.1814");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13559, 0.14631, 0.17347, 0.24364, 0.42849, 0.91929, 2.2275", \
                        "0.13955, 0.15026, 0.17743, 0.24762, 0.43249, 0.92329, 2.2316", \
                        "0.15066, 0.16141, 0.18858, 0.25873, 0.44358, 0.93440, 2.2427", \
                        "0.17892, 0.18967, 0.21687, 0.28702, 0.47168, 0.96254, 2.2710", \
                        "0.23550, 0.24629, 0.27354, 0.34373, 0.52835, 1.0190, 2.3273", \
                        "0.31941, 0.33029, 0.35765, 0.42808, 0.61275, 1.1032, 2.4113", \
                        "0.45505, 0.46609, 0.49363, 0.56434, 0.74932, 1.2395, 2.5469");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.088986, 0.095833, 0.11086, 0.14295, 0.21621, 0.40317, 0.90079", \
                        "0.093004, 0.099831, 0.11487, 0.14697, 0.22026, 0.40740, 0.90513", \
                        "0.10391, 0.11075, 0.12580, 0.15791, 0.23141, 0.41852, 0.91638", \
                        "0.13123, 0.13807, 0.15314, 0.18532, 0.25866, 0.44555, 0.94340", \
                        "0.18222, 0.18997, 0.20655, 0.24062, 0.31486, 0.50185, 0.99943", \
                        "0.25991, 0.26921, 0.28878, 0.32683, 0.40496, 0.59371, 1.0911", \
                        "0.38881, 0.40030, 0.42403, 0.46890, 0.55370, 0.74462, 1.2435");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039526, 0.052977, 0.089681, 0.19023, 0.46069, 1.1841, 3.1164", \
                        "0.039648, 0.053024, 0.089711, 0.19026, 0.46056, 1.1841, 3.1163", \
                        "0.039634, 0.052872, 0.089623, 0.19028, 0.46067, 1.1842, 3.1165", \
                        "0.039575, 0.052956, 0.089567, 0.19022, 0.46070, 1.1842, 3.1164", \
                        "0.042114, 0.054860, 0.090487, 0.19059, 0.46069, 1.1843, 3.1163", \
                        "0.049659, 0.061467, 0.094652, 0.19181, 0.46169, 1.1844, 3.1166", \
                        "0.064242, 0.076417, 0.10723, 0.19843, 0.46432, 1.1858, 3.1168");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025640, 0.031309, 0.044900, 0.078663, 0.16906, 0.42070, 1.1025", \
                        "0.025661, 0.031305, 0.044960, 0.078601, 0.16906, 0.42087, 1.1028", \
                        "0.025638, 0.031252, 0.044959, 0.078620, 0.16906, 0.42069, 1.1027", \
                        "0.025817, 0.031447, 0.045072, 0.078682, 0.16906, 0.42067, 1.1028", \
                        "0.030336, 0.035845, 0.049022, 0.081463, 0.16979, 0.42095, 1.1026", \
                        "0.038921, 0.044914, 0.058447, 0.090369, 0.17620, 0.42297, 1.1031", \
                        "0.051258, 0.058129, 0.073120, 0.10548, 0.18734, 0.42722, 1.1052");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023574, 0.024976, 0.028689, 0.038498, 0.064477, 0.13344, 0.31706", \
                        "0.023377, 0.024780, 0.028494, 0.038302, 0.064283, 0.13325, 0.31688", \
                        "0.023221, 0.024626, 0.028343, 0.038151, 0.064123, 0.13309, 0.31673", \
                        "0.023246, 0.024653, 0.028382, 0.038188, 0.064139, 0.13310, 0.31675", \
                        "0.023686, 0.025090, 0.028805, 0.038610, 0.064540, 0.13350, 0.31716", \
                        "0.025154, 0.026549, 0.030252, 0.040049, 0.065964, 0.13487, 0.31853", \
                        "0.029188, 0.030569, 0.034251, 0.044028, 0.069918, 0.13879, 0.32238");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0082992, 0.0069745, 0.0033951, -0.0062354, -0.031996, -0.10079, -0.28450", \
                        "0.0081058, 0.0067820, 0.0032083, -0.0064179, -0.032175, -0.10097, -0.28467", \
                        "0.0079645, 0.0066409, 0.0030736, -0.0065423, -0.032295, -0.10109, -0.28479", \
                        "0.0080011, 0.0066740, 0.0031174, -0.0064834, -0.032222, -0.10101, -0.28471", \
                        "0.0085627, 0.0072099, 0.0036203, -0.0059891, -0.031726, -0.10050, -0.28419", \
                        "0.010273, 0.0088806, 0.0052382, -0.0044198, -0.030195, -0.099006, -0.28270", \
                        "0.014745, 0.013290, 0.0095321, -0.00025653, -0.026153, -0.095069, -0.27885");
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
                    values ("0.13559, 0.14631, 0.17347, 0.24364, 0.42849, 0.91929, 2.2275", \
                        "0.13955, 0.15026, 0.17743, 0.24762, 0.43249, 0.92329, 2.2316", \
                        "0.15066, 0.16141, 0.18858, 0.25873, 0.44358, 0.93440, 2.2427", \
                        "0.17892, 0.18967, 0.21687, 0.28702, 0.47168, 0.96254, 2.2710", \
                        "0.23550, 0.24629, 0.27354, 0.34373, 0.52835, 1.0190, 2.3273", \
                        "0.31941, 0.33029, 0.35765, 0.42808, 0.61275, 1.1032, 2.4113", \
                        "0.45505, 0.46609, 0.49363, 0.56434, 0.74932, 1.2395, 2.5469");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.086417, 0.093524, 0.10906, 0.14182, 0.21567, 0.40274, 0.90059", \
                        "0.091002, 0.098088, 0.11362, 0.14639, 0.22026, 0.40740, 0.90513", \
                        "0.10215, 0.10923, 0.12476, 0.15753, 0.23141, 0.41852, 0.91638", \
                        "0.12850, 0.13562, 0.15116, 0.18401, 0.25796, 0.44509, 0.94296", \
                        "0.16197, 0.16905, 0.18451, 0.21722, 0.29100, 0.47827, 0.97601", \
                        "0.18931, 0.19641, 0.21204, 0.24499, 0.31895, 0.50567, 1.0034", \
                        "0.19674, 0.20415, 0.22024, 0.25382, 0.32867, 0.51691, 1.0144");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039526, 0.052977, 0.089681, 0.19023, 0.46069, 1.1841, 3.1164", \
                        "0.039648, 0.053024, 0.089711, 0.19026, 0.46056, 1.1841, 3.1163", \
                        "0.039634, 0.052872, 0.089623, 0.19028, 0.46067, 1.1842, 3.1165", \
                        "0.039575, 0.052956, 0.089567, 0.19022, 0.46070, 1.1842, 3.1164", \
                        "0.039816, 0.053167, 0.089964, 0.19016, 0.46062, 1.1843, 3.1163", \
                        "0.040824, 0.054064, 0.090711, 0.19080, 0.46103, 1.1842, 3.1166", \
                        "0.042391, 0.055493, 0.091797, 0.19183, 0.46156, 1.1847, 3.1164");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025640, 0.031309, 0.044900, 0.078663, 0.16906, 0.42057, 1.1025", \
                        "0.025661, 0.031305, 0.044960, 0.078601, 0.16906, 0.42087, 1.1028", \
                        "0.025638, 0.031252, 0.044959, 0.078620, 0.16906, 0.42069, 1.1027", \
                        "0.025817, 0.031447, 0.045072, 0.078682, 0.16906, 0.42067, 1.1026", \
                        "0.025894, 0.031476, 0.045019, 0.078506, 0.16878, 0.42095, 1.1026", \
                        "0.026361, 0.031954, 0.045499, 0.079020, 0.16901, 0.41984, 1.1031", \
                        "0.028104, 0.033624, 0.047127, 0.080615, 0.17090, 0.42203, 1.1026");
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
                    values ("0.067771, 0.078292, 0.10489, 0.17398, 0.35737, 0.84699, 2.1545", \
                        "0.072249, 0.082743, 0.10941, 0.17852, 0.36198, 0.85161, 2.1592", \
                        "0.082670, 0.093082, 0.11973, 0.18904, 0.37269, 0.86238, 2.1699", \
                        "0.10117, 0.11173, 0.13842, 0.20787, 0.39175, 0.88155, 2.1892", \
                        "0.12379, 0.13466, 0.16173, 0.23148, 0.41550, 0.90542, 2.2130", \
                        "0.14475, 0.15685, 0.18504, 0.25491, 0.43915, 0.92916, 2.2368", \
                        "0.14466, 0.15989, 0.19241, 0.26479, 0.44976, 0.94001, 2.2477");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.088986, 0.095833, 0.11086, 0.14295, 0.21621, 0.40317, 0.90079", \
                        "0.093004, 0.099831, 0.11487, 0.14697, 0.22024, 0.40722, 0.90488", \
                        "0.10391, 0.11075, 0.12580, 0.15791, 0.23121, 0.41816, 0.91589", \
                        "0.13123, 0.13807, 0.15314, 0.18532, 0.25866, 0.44555, 0.94340", \
                        "0.18222, 0.18997, 0.20655, 0.24062, 0.31486, 0.50185, 0.99943", \
                        "0.25991, 0.26921, 0.28878, 0.32683, 0.40496, 0.59371, 1.0911", \
                        "0.38881, 0.40030, 0.42403, 0.46890, 0.55370, 0.74462, 1.2435");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037616, 0.051306, 0.088583, 0.18966, 0.46045, 1.1841, 3.1163", \
                        "0.037653, 0.051347, 0.088538, 0.18947, 0.46054, 1.1841, 3.1163", \
                        "0.037672, 0.051368, 0.088574, 0.18946, 0.46043, 1.1841, 3.1163", \
                        "0.038910, 0.052322, 0.089001, 0.18970, 0.46053, 1.1840, 3.1162", \
                        "0.042114, 0.054860, 0.090487, 0.19059, 0.46069, 1.1841, 3.1162", \
                        "0.049659, 0.061467, 0.094652, 0.19181, 0.46169, 1.1844, 3.1163", \
                        "0.064242, 0.076417, 0.10723, 0.19843, 0.46432, 1.1858, 3.1168");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025071, 0.030669, 0.044282, 0.077927, 0.16826, 0.42070, 1.1025", \
                        "0.025036, 0.030631, 0.044262, 0.077885, 0.16840, 0.42066, 1.1027", \
                        "0.025081, 0.030630, 0.044197, 0.077861, 0.16827, 0.42069, 1.1026", \
                        "0.025257, 0.030821, 0.044347, 0.077927, 0.16839, 0.42037, 1.1028", \
                        "0.030336, 0.035845, 0.049022, 0.081463, 0.16979, 0.42082, 1.1022", \
                        "0.038921, 0.044914, 0.058447, 0.090369, 0.17620, 0.42297, 1.1026", \
                        "0.051258, 0.058129, 0.073120, 0.10548, 0.18734, 0.42722, 1.1052");
                }
            }
        }
    }
}
