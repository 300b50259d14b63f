/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__tt_027C_1v80") {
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.021072;
        leakage_power () {
            value : 0.023857;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.022338;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.017155;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.020937;
            when : "CIN&H";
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
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0082957;
            rise_capacitance : 0.0052863;
            fall_capacitance : 0.011305;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010395;
            rise_capacitance : 0.0010400;
            fall_capacitance : 0.0010389;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00098956;
            rise_capacitance : 0.00098972;
            fall_capacitance : 0.00098939;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.064818;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17531, 0.19312, 0.23909, 0.35606, 0.65483, 1.4402, 3.5323", \
                        "0.17935, 0.19714, 0.24307, 0.36010, 0.65906, 1.4444, 3.5365", \
                        "0.18884, 0.20648, 0.25204, 0.36868, 0.66812, 1.4540, 3.5462", \
                        "0.20946, 0.22672, 0.27149, 0.38737, 0.68776, 1.4755, 3.5686", \
                        "0.26030, 0.27751, 0.32197, 0.43704, 0.73757, 1.5276, 3.6225", \
                        "0.41972, 0.44149, 0.49206, 0.59913, 0.86244, 1.6458, 3.7444", \
                        "0.77513, 0.80639, 0.88037, 1.0376, 1.3378, 2.0381, 4.0146");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16429, 0.17653, 0.20675, 0.28007, 0.45821, 0.89151, 1.9453", \
                        "0.16879, 0.18106, 0.21130, 0.28467, 0.46280, 0.89605, 1.9498", \
                        "0.18099, 0.19327, 0.22359, 0.29701, 0.47512, 0.90835, 1.9621", \
                        "0.21186, 0.22414, 0.25456, 0.32820, 0.50643, 0.93968, 1.9932", \
                        "0.28067, 0.29295, 0.32351, 0.39773, 0.57653, 1.0100, 2.0636", \
                        "0.40193, 0.41430, 0.44506, 0.52013, 0.70153, 1.1371, 2.1927", \
                        "0.61460, 0.62722, 0.65848, 0.73299, 0.91364, 1.3560, 2.4196");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.088584, 0.10681, 0.15519, 0.28521, 0.63391, 1.5665, 4.0578", \
                        "0.088595, 0.10697, 0.15525, 0.28523, 0.63382, 1.5665, 4.0578", \
                        "0.088918, 0.10680, 0.15518, 0.28525, 0.63389, 1.5666, 4.0576", \
                        "0.088960, 0.10680, 0.15517, 0.28522, 0.63390, 1.5665, 4.0578", \
                        "0.089916, 0.10759, 0.15534, 0.28507, 0.63401, 1.5666, 4.0577", \
                        "0.11850, 0.13544, 0.17463, 0.28697, 0.63397, 1.5667, 4.0579", \
                        "0.15728, 0.18218, 0.23921, 0.36019, 0.64276, 1.5668, 4.0577");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073850, 0.085963, 0.11694, 0.19262, 0.36894, 0.77354, 1.7209", \
                        "0.073931, 0.086027, 0.11711, 0.19280, 0.36902, 0.77353, 1.7209", \
                        "0.074951, 0.086996, 0.11770, 0.19308, 0.36918, 0.77358, 1.7210", \
                        "0.079679, 0.091680, 0.12058, 0.19293, 0.36911, 0.77353, 1.7210", \
                        "0.089874, 0.10203, 0.13225, 0.20114, 0.36912, 0.77352, 1.7209", \
                        "0.11744, 0.12915, 0.15737, 0.22528, 0.38754, 0.77500, 1.7218", \
                        "0.17650, 0.19103, 0.22328, 0.28997, 0.43895, 0.81541, 1.7297");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028132, 0.030693, 0.037373, 0.054901, 0.10249, 0.22713, 0.55821", \
                        "0.028172, 0.030688, 0.037289, 0.054716, 0.10237, 0.22702, 0.55820", \
                        "0.028995, 0.031446, 0.037897, 0.054782, 0.10228, 0.22703, 0.55813", \
                        "0.032068, 0.034472, 0.040836, 0.057607, 0.10309, 0.22824, 0.55955", \
                        "0.039856, 0.042473, 0.049189, 0.066234, 0.11047, 0.23351, 0.56529", \
                        "0.056350, 0.059565, 0.067567, 0.086676, 0.13248, 0.24978, 0.58039", \
                        "0.092802, 0.096701, 0.10640, 0.12938, 0.18146, 0.30306, 0.61508");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024004, 0.022695, 0.019176, 0.0095673, -0.016214, -0.084984, -0.26873", \
                        "0.023749, 0.022473, 0.018941, 0.0093338, -0.016448, -0.085297, -0.26897", \
                        "0.023467, 0.022182, 0.018667, 0.0090807, -0.016708, -0.085516, -0.26928", \
                        "0.023233, 0.021949, 0.018446, 0.0088845, -0.016885, -0.085713, -0.26944", \
                        "0.023118, 0.021828, 0.018333, 0.0088327, -0.016869, -0.085663, -0.26939", \
                        "0.023540, 0.022226, 0.018714, 0.0092400, -0.016381, -0.085149, -0.26884", \
                        "0.025246, 0.023901, 0.020331, 0.010822, -0.014755, -0.083447, -0.26716");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!H";
                sdf_cond : "H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17531, 0.19312, 0.23909, 0.35606, 0.65483, 1.4402, 3.5323", \
                        "0.17935, 0.19714, 0.24307, 0.36010, 0.65906, 1.4444, 3.5365", \
                        "0.18884, 0.20648, 0.25204, 0.36868, 0.66812, 1.4540, 3.5462", \
                        "0.20946, 0.22672, 0.27149, 0.38737, 0.68776, 1.4755, 3.5686", \
                        "0.26030, 0.27751, 0.32197, 0.43704, 0.73757, 1.5276, 3.6225", \
                        "0.36801, 0.38627, 0.43266, 0.55024, 0.85293, 1.6458, 3.7444", \
                        "0.58239, 0.60262, 0.65340, 0.77961, 1.0966, 1.9049, 4.0146");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16429, 0.17653, 0.20675, 0.28007, 0.45821, 0.89151, 1.9453", \
                        "0.16879, 0.18106, 0.21130, 0.28467, 0.46280, 0.89605, 1.9498", \
                        "0.18099, 0.19327, 0.22359, 0.29701, 0.47512, 0.90835, 1.9621", \
                        "0.21186, 0.22414, 0.25456, 0.32820, 0.50643, 0.93968, 1.9932", \
                        "0.28067, 0.29295, 0.32351, 0.39773, 0.57653, 1.0100, 2.0636", \
                        "0.40193, 0.41430, 0.44506, 0.52013, 0.70153, 1.1371, 2.1927", \
                        "0.61460, 0.62722, 0.65848, 0.73299, 0.91364, 1.3560, 2.4196");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.088584, 0.10681, 0.15519, 0.28521, 0.63391, 1.5665, 4.0578", \
                        "0.088595, 0.10697, 0.15525, 0.28523, 0.63382, 1.5665, 4.0578", \
                        "0.088918, 0.10680, 0.15518, 0.28525, 0.63389, 1.5666, 4.0576", \
                        "0.088960, 0.10680, 0.15517, 0.28522, 0.63390, 1.5665, 4.0578", \
                        "0.089916, 0.10759, 0.15534, 0.28507, 0.63401, 1.5666, 4.0577", \
                        "0.093678, 0.11100, 0.15821, 0.28697, 0.63397, 1.5667, 4.0579", \
                        "0.099797, 0.11690, 0.16370, 0.29181, 0.63869, 1.5668, 4.0577");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073850, 0.085963, 0.11694, 0.19257, 0.36890, 0.77354, 1.7208", \
                        "0.073879, 0.085934, 0.11693, 0.19255, 0.36890, 0.77353, 1.7208", \
                        "0.073877, 0.085966, 0.11691, 0.19255, 0.36892, 0.77351, 1.7210", \
                        "0.073904, 0.086011, 0.11695, 0.19254, 0.36890, 0.77347, 1.7208", \
                        "0.074883, 0.086719, 0.11734, 0.19272, 0.36895, 0.77352, 1.7209", \
                        "0.079618, 0.090801, 0.12031, 0.19525, 0.37158, 0.77500, 1.7218", \
                        "0.089701, 0.099912, 0.12701, 0.19761, 0.37276, 0.78357, 1.7297");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "H";
                sdf_cond : "H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10075, 0.11559, 0.15459, 0.25553, 0.51743, 1.2087, 3.0497", \
                        "0.10660, 0.12126, 0.15989, 0.26052, 0.52254, 1.2142, 3.0554", \
                        "0.12095, 0.13535, 0.17346, 0.27350, 0.53558, 1.2278, 3.0695", \
                        "0.15674, 0.17089, 0.20846, 0.30779, 0.56962, 1.2625, 3.1050", \
                        "0.24332, 0.25770, 0.29541, 0.39454, 0.65605, 1.3493, 3.1927", \
                        "0.41972, 0.44149, 0.49206, 0.59913, 0.86244, 1.5562, 3.4006", \
                        "0.77513, 0.80639, 0.88037, 1.0376, 1.3378, 2.0381, 3.8849");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091796, 0.10403, 0.13449, 0.20856, 0.38777, 0.82199, 1.8765", \
                        "0.087771, 0.10013, 0.13076, 0.20506, 0.38447, 0.81887, 1.8733", \
                        "0.083190, 0.095694, 0.12666, 0.20137, 0.38115, 0.81583, 1.8706", \
                        "0.079403, 0.092634, 0.12368, 0.19855, 0.37865, 0.81367, 1.8685", \
                        "0.068391, 0.083435, 0.11854, 0.19780, 0.37757, 0.81219, 1.8667", \
                        "0.039248, 0.057115, 0.098680, 0.18689, 0.38041, 0.81644, 1.8700", \
                        "-0.051979, -0.027792, 0.028966, 0.14343, 0.36562, 0.83715, 1.8984");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076114, 0.094394, 0.14267, 0.27080, 0.61178, 1.5224, 3.9541", \
                        "0.076160, 0.094491, 0.14289, 0.27097, 0.61185, 1.5223, 3.9541", \
                        "0.076296, 0.094344, 0.14290, 0.27094, 0.61188, 1.5224, 3.9541", \
                        "0.076548, 0.094694, 0.14305, 0.27100, 0.61172, 1.5224, 3.9542", \
                        "0.084406, 0.10002, 0.14419, 0.27106, 0.61188, 1.5225, 3.9542", \
                        "0.11850, 0.13544, 0.17463, 0.28206, 0.61180, 1.5225, 3.9541", \
                        "0.15728, 0.18218, 0.23921, 0.36019, 0.64276, 1.5225, 3.9543");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073289, 0.085544, 0.11676, 0.19262, 0.36894, 0.77347, 1.7209", \
                        "0.073931, 0.086027, 0.11711, 0.19280, 0.36902, 0.77349, 1.7209", \
                        "0.074951, 0.086996, 0.11770, 0.19308, 0.36918, 0.77358, 1.7210", \
                        "0.079679, 0.091680, 0.12058, 0.19293, 0.36911, 0.77353, 1.7210", \
                        "0.089874, 0.10203, 0.13225, 0.20114, 0.36912, 0.77261, 1.7205", \
                        "0.11744, 0.12915, 0.15737, 0.22528, 0.38754, 0.77415, 1.7184", \
                        "0.17650, 0.19103, 0.22328, 0.28997, 0.43895, 0.81541, 1.7235");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15512, 0.17257, 0.21736, 0.33157, 0.62795, 1.4127, 3.5048", \
                        "0.15965, 0.17704, 0.22173, 0.33595, 0.63249, 1.4173, 3.5095", \
                        "0.17138, 0.18858, 0.23292, 0.34709, 0.64414, 1.4295, 3.5219", \
                        "0.20206, 0.21897, 0.26289, 0.37682, 0.67466, 1.4612, 3.5544", \
                        "0.27390, 0.29086, 0.33466, 0.44829, 0.74614, 1.5338, 3.6282", \
                        "0.42289, 0.44094, 0.48690, 0.60359, 0.90395, 1.6936, 3.7901", \
                        "0.73014, 0.75030, 0.80079, 0.92649, 1.2420, 2.0462, 4.1516");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10581, 0.11781, 0.14785, 0.22137, 0.39999, 0.83376, 1.8876", \
                        "0.11084, 0.12289, 0.15297, 0.22654, 0.40522, 0.83900, 1.8929", \
                        "0.12519, 0.13732, 0.16759, 0.24137, 0.42016, 0.85402, 1.9079", \
                        "0.16553, 0.17784, 0.20842, 0.28275, 0.46211, 0.89625, 1.9503", \
                        "0.26685, 0.27924, 0.31019, 0.38527, 0.56576, 1.0010, 2.0561", \
                        "0.49473, 0.51020, 0.54546, 0.62251, 0.80471, 1.2424, 2.3001", \
                        "0.96023, 0.98318, 1.0358, 1.1433, 1.3442, 1.7867, 2.8502");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.088588, 0.10686, 0.15512, 0.28513, 0.63387, 1.5665, 4.0578", \
                        "0.088598, 0.10669, 0.15518, 0.28520, 0.63390, 1.5665, 4.0578", \
                        "0.088687, 0.10686, 0.15491, 0.28516, 0.63394, 1.5666, 4.0578", \
                        "0.088770, 0.10669, 0.15499, 0.28510, 0.63397, 1.5665, 4.0576", \
                        "0.089433, 0.10711, 0.15510, 0.28532, 0.63380, 1.5666, 4.0578", \
                        "0.091998, 0.10970, 0.15726, 0.28648, 0.63405, 1.5667, 4.0578", \
                        "0.095378, 0.11300, 0.16059, 0.28943, 0.63714, 1.5667, 4.0580");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073882, 0.086051, 0.11713, 0.19274, 0.36902, 0.77351, 1.7210", \
                        "0.073906, 0.086053, 0.11714, 0.19275, 0.36903, 0.77352, 1.7210", \
                        "0.073951, 0.086140, 0.11721, 0.19283, 0.36908, 0.77355, 1.7210", \
                        "0.074369, 0.086474, 0.11755, 0.19307, 0.36920, 0.77363, 1.7211", \
                        "0.079006, 0.090007, 0.11978, 0.19432, 0.36985, 0.77406, 1.7212", \
                        "0.11477, 0.12271, 0.14461, 0.20619, 0.37332, 0.77572, 1.7224", \
                        "0.19108, 0.20297, 0.23036, 0.28838, 0.41618, 0.78484, 1.7262");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025592, 0.028415, 0.035632, 0.053885, 0.10100, 0.22553, 0.55665", \
                        "0.025738, 0.028541, 0.035747, 0.054006, 0.10115, 0.22571, 0.55684", \
                        "0.026436, 0.029195, 0.036325, 0.054585, 0.10186, 0.22652, 0.55772", \
                        "0.029127, 0.031836, 0.038874, 0.057105, 0.10457, 0.22950, 0.56086", \
                        "0.036615, 0.039355, 0.046395, 0.064611, 0.11213, 0.23736, 0.56901", \
                        "0.053057, 0.055916, 0.063241, 0.081881, 0.12985, 0.25551, 0.58773", \
                        "0.087856, 0.090953, 0.098795, 0.11848, 0.16826, 0.29608, 0.63000");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013500, 0.012185, 0.0086342, -0.00094773, -0.026664, -0.095429, -0.27910", \
                        "0.013469, 0.012154, 0.0086089, -0.00096640, -0.026679, -0.095441, -0.27911", \
                        "0.013501, 0.012193, 0.0086599, -0.00089343, -0.026582, -0.095331, -0.27900", \
                        "0.013801, 0.012495, 0.0089805, -0.00052560, -0.026172, -0.094891, -0.27855", \
                        "0.015006, 0.013678, 0.010129, 0.00062194, -0.024987, -0.093658, -0.27728", \
                        "0.018646, 0.017250, 0.013575, 0.0038989, -0.021804, -0.090555, -0.27413", \
                        "0.027528, 0.026103, 0.022321, 0.012356, -0.013770, -0.082781, -0.26660");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN";
                sdf_cond : "CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11059, 0.12547, 0.16409, 0.26376, 0.52411, 1.2144, 3.0549", \
                        "0.11520, 0.12996, 0.16844, 0.26807, 0.52865, 1.2192, 3.0598", \
                        "0.12666, 0.14122, 0.17940, 0.27906, 0.54014, 1.2312, 3.0722", \
                        "0.15304, 0.16737, 0.20516, 0.30452, 0.56595, 1.2577, 3.0993", \
                        "0.20386, 0.21840, 0.25639, 0.35568, 0.61730, 1.3099, 3.1522", \
                        "0.29822, 0.31371, 0.35366, 0.45667, 0.72260, 1.4183, 3.2629", \
                        "0.48093, 0.49845, 0.54258, 0.65343, 0.93343, 1.6473, 3.5038");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10581, 0.11781, 0.14785, 0.22137, 0.39999, 0.83376, 1.8876", \
                        "0.11084, 0.12289, 0.15297, 0.22654, 0.40522, 0.83900, 1.8929", \
                        "0.12519, 0.13732, 0.16759, 0.24137, 0.42016, 0.85402, 1.9079", \
                        "0.16553, 0.17784, 0.20842, 0.28275, 0.46211, 0.89625, 1.9503", \
                        "0.26685, 0.27924, 0.31019, 0.38527, 0.56576, 1.0010, 2.0561", \
                        "0.49473, 0.51020, 0.54546, 0.62251, 0.80471, 1.2424, 2.3001", \
                        "0.96023, 0.98318, 1.0358, 1.1433, 1.3442, 1.7867, 2.8502");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077875, 0.095663, 0.14353, 0.27105, 0.61176, 1.5224, 3.9542", \
                        "0.077723, 0.095715, 0.14341, 0.27090, 0.61188, 1.5223, 3.9542", \
                        "0.077837, 0.095724, 0.14348, 0.27093, 0.61188, 1.5224, 3.9542", \
                        "0.077818, 0.095747, 0.14334, 0.27107, 0.61182, 1.5223, 3.9543", \
                        "0.079417, 0.097111, 0.14420, 0.27100, 0.61193, 1.5225, 3.9540", \
                        "0.082331, 0.099708, 0.14686, 0.27388, 0.61283, 1.5225, 3.9541", \
                        "0.086327, 0.10349, 0.14993, 0.27736, 0.61795, 1.5248, 3.9544");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073882, 0.086051, 0.11713, 0.19274, 0.36902, 0.77351, 1.7210", \
                        "0.073906, 0.086053, 0.11714, 0.19275, 0.36903, 0.77352, 1.7210", \
                        "0.073951, 0.086140, 0.11721, 0.19283, 0.36908, 0.77355, 1.7210", \
                        "0.074369, 0.086474, 0.11755, 0.19307, 0.36920, 0.77363, 1.7211", \
                        "0.079006, 0.090007, 0.11978, 0.19432, 0.36985, 0.77406, 1.7212", \
                        "0.11477, 0.12268, 0.14461, 0.20619, 0.37332, 0.77572, 1.7224", \
                        "0.19108, 0.20297, 0.23036, 0.28830, 0.41615, 0.78484, 1.7262");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "CIN";
                sdf_cond : "CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15512, 0.17257, 0.21736, 0.33157, 0.62795, 1.4127, 3.5048", \
                        "0.15965, 0.17704, 0.22173, 0.33595, 0.63249, 1.4173, 3.5095", \
                        "0.17138, 0.18858, 0.23292, 0.34709, 0.64414, 1.4295, 3.5219", \
                        "0.20206, 0.21897, 0.26289, 0.37682, 0.67466, 1.4612, 3.5544", \
                        "0.27390, 0.29086, 0.33466, 0.44829, 0.74614, 1.5338, 3.6282", \
                        "0.42289, 0.44094, 0.48690, 0.60359, 0.90395, 1.6936, 3.7901", \
                        "0.73014, 0.75030, 0.80079, 0.92649, 1.2420, 2.0462, 4.1516");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10008, 0.11200, 0.14194, 0.21546, 0.39423, 0.82819, 1.8823", \
                        "0.10549, 0.11744, 0.14738, 0.22096, 0.39973, 0.83364, 1.8878", \
                        "0.12065, 0.13273, 0.16289, 0.23659, 0.41542, 0.84940, 1.9035", \
                        "0.16218, 0.17440, 0.20485, 0.27906, 0.45832, 0.89258, 1.9469", \
                        "0.26448, 0.27671, 0.30740, 0.38226, 0.56259, 0.99778, 2.0528", \
                        "0.49250, 0.50799, 0.54317, 0.61991, 0.80186, 1.2394, 2.2970", \
                        "0.95755, 0.98053, 1.0332, 1.1407, 1.3415, 1.7837, 2.8469");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.088588, 0.10686, 0.15512, 0.28513, 0.63387, 1.5665, 4.0578", \
                        "0.088598, 0.10669, 0.15518, 0.28520, 0.63390, 1.5665, 4.0578", \
                        "0.088687, 0.10686, 0.15491, 0.28516, 0.63394, 1.5666, 4.0578", \
                        "0.088770, 0.10669, 0.15499, 0.28510, 0.63397, 1.5665, 4.0576", \
                        "0.089433, 0.10711, 0.15510, 0.28532, 0.63380, 1.5666, 4.0578", \
                        "0.091998, 0.10970, 0.15726, 0.28648, 0.63405, 1.5667, 4.0578", \
                        "0.095378, 0.11300, 0.16059, 0.28943, 0.63714, 1.5667, 4.0580");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072469, 0.084877, 0.11639, 0.19238, 0.36878, 0.77332, 1.7207", \
                        "0.072478, 0.084903, 0.11637, 0.19241, 0.36880, 0.77334, 1.7209", \
                        "0.072575, 0.084948, 0.11643, 0.19241, 0.36881, 0.77332, 1.7207", \
                        "0.073036, 0.085379, 0.11670, 0.19261, 0.36889, 0.77340, 1.7209", \
                        "0.078267, 0.089219, 0.11889, 0.19376, 0.36953, 0.77379, 1.7210", \
                        "0.11399, 0.12271, 0.14447, 0.20575, 0.37299, 0.77545, 1.7222", \
                        "0.19076, 0.20268, 0.23025, 0.28838, 0.41618, 0.78465, 1.7261");
                }
            }
        }
    }
}
