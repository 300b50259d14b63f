/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__tt_n40C_1v80") {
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
        cell_leakage_power : 0.017106;
        leakage_power () {
            value : 0.019335;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.015559;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.014871;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.018657;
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
            capacitance : 0.0075197;
            rise_capacitance : 0.0047209;
            fall_capacitance : 0.010319;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010090;
            rise_capacitance : 0.0010091;
            fall_capacitance : 0.0010089;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00058245;
            rise_capacitance : 0.00058218;
            fall_capacitance : 0.00058272;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.062673;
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
                    values ("0.15092, 0.16865, 0.21448, 0.33196, 0.63401, 1.4284, 3.5430", \
                        "0.15515, 0.17288, 0.21864, 0.33605, 0.63820, 1.4326, 3.5473", \
                        "0.16493, 0.18255, 0.22796, 0.34487, 0.64721, 1.4422, 3.5571", \
                        "0.18655, 0.20380, 0.24856, 0.36467, 0.66734, 1.4636, 3.5795", \
                        "0.23538, 0.25256, 0.29698, 0.41229, 0.71469, 1.5124, 3.6297", \
                        "0.40802, 0.43300, 0.48888, 0.60230, 0.87979, 1.6168, 3.7369", \
                        "0.74745, 0.78649, 0.87412, 1.0476, 1.3619, 2.0992, 4.0438");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16301, 0.17687, 0.21050, 0.29102, 0.48495, 0.95749, 2.1171", \
                        "0.16777, 0.18166, 0.21536, 0.29588, 0.48974, 0.96230, 2.1219", \
                        "0.18108, 0.19493, 0.22862, 0.30918, 0.50306, 0.97563, 2.1352", \
                        "0.21479, 0.22858, 0.26225, 0.34288, 0.53698, 1.0096, 2.1691", \
                        "0.29317, 0.30689, 0.34069, 0.42164, 0.61618, 1.0891, 2.2487", \
                        "0.44117, 0.45507, 0.48930, 0.57205, 0.76863, 1.2435, 2.4049", \
                        "0.70618, 0.72049, 0.75523, 0.83692, 1.0351, 1.5195, 2.6889");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073277, 0.092111, 0.14279, 0.27869, 0.64309, 1.6169, 4.2176", \
                        "0.073274, 0.092181, 0.14285, 0.27888, 0.64309, 1.6169, 4.2175", \
                        "0.073290, 0.092143, 0.14280, 0.27871, 0.64301, 1.6169, 4.2177", \
                        "0.073264, 0.092114, 0.14272, 0.27884, 0.64311, 1.6169, 4.2177", \
                        "0.074453, 0.093221, 0.14318, 0.27887, 0.64317, 1.6169, 4.2177", \
                        "0.10986, 0.12820, 0.16903, 0.28094, 0.64353, 1.6168, 4.2178", \
                        "0.16048, 0.18719, 0.24726, 0.36675, 0.65780, 1.6179, 4.2179");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070806, 0.084788, 0.12055, 0.20819, 0.41373, 0.88727, 1.9913", \
                        "0.070795, 0.084742, 0.12057, 0.20818, 0.41370, 0.88726, 1.9913", \
                        "0.070821, 0.084770, 0.12057, 0.20819, 0.41373, 0.88726, 1.9912", \
                        "0.074268, 0.087684, 0.12105, 0.20821, 0.41370, 0.88726, 1.9912", \
                        "0.085288, 0.099086, 0.13331, 0.21177, 0.41374, 0.88728, 1.9913", \
                        "0.11048, 0.12365, 0.15620, 0.23608, 0.42529, 0.88807, 1.9918", \
                        "0.16709, 0.18257, 0.21708, 0.29134, 0.47355, 0.91766, 1.9970");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025106, 0.027478, 0.033605, 0.049380, 0.091886, 0.20612, 0.50963", \
                        "0.025200, 0.027540, 0.033623, 0.049343, 0.091700, 0.20605, 0.50935", \
                        "0.025904, 0.028189, 0.034205, 0.049910, 0.091578, 0.20603, 0.50943", \
                        "0.028663, 0.030936, 0.036896, 0.052573, 0.093795, 0.20715, 0.51072", \
                        "0.035506, 0.038068, 0.044493, 0.060578, 0.10206, 0.21157, 0.51552", \
                        "0.049257, 0.052507, 0.060463, 0.078946, 0.12233, 0.23242, 0.52774", \
                        "0.078267, 0.082498, 0.092723, 0.11590, 0.16634, 0.28133, 0.57326");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021628, 0.020382, 0.016937, 0.0074436, -0.018219, -0.087013, -0.27070", \
                        "0.021364, 0.020117, 0.016689, 0.0071848, -0.018501, -0.087234, -0.27096", \
                        "0.021066, 0.019814, 0.016381, 0.0068932, -0.018780, -0.087544, -0.27125", \
                        "0.020821, 0.019568, 0.016127, 0.0066439, -0.019028, -0.087784, -0.27148", \
                        "0.020602, 0.019332, 0.015882, 0.0064439, -0.019182, -0.087902, -0.27158", \
                        "0.020556, 0.019264, 0.015792, 0.0063629, -0.019203, -0.087891, -0.27152", \
                        "0.020890, 0.019574, 0.016059, 0.0066097, -0.018918, -0.087551, -0.27118");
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
                    values ("0.15092, 0.16865, 0.21448, 0.33196, 0.63401, 1.4284, 3.5430", \
                        "0.15515, 0.17288, 0.21864, 0.33605, 0.63820, 1.4326, 3.5473", \
                        "0.16493, 0.18255, 0.22796, 0.34487, 0.64721, 1.4422, 3.5571", \
                        "0.18655, 0.20380, 0.24856, 0.36467, 0.66734, 1.4636, 3.5795", \
                        "0.23518, 0.25256, 0.29698, 0.41229, 0.71469, 1.5124, 3.6297", \
                        "0.33055, 0.34879, 0.39489, 0.51264, 0.81708, 1.6168, 3.7369", \
                        "0.51680, 0.53694, 0.58688, 0.71112, 1.0266, 1.8396, 3.9692");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16301, 0.17687, 0.21050, 0.29102, 0.48495, 0.95749, 2.1171", \
                        "0.16777, 0.18166, 0.21536, 0.29588, 0.48974, 0.96230, 2.1219", \
                        "0.18108, 0.19493, 0.22862, 0.30918, 0.50306, 0.97563, 2.1352", \
                        "0.21479, 0.22858, 0.26225, 0.34288, 0.53698, 1.0096, 2.1691", \
                        "0.29317, 0.30689, 0.34069, 0.42164, 0.61618, 1.0891, 2.2487", \
                        "0.44117, 0.45507, 0.48930, 0.57205, 0.76863, 1.2435, 2.4049", \
                        "0.70618, 0.72049, 0.75523, 0.83692, 1.0351, 1.5195, 2.6889");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073277, 0.092111, 0.14279, 0.27869, 0.64309, 1.6169, 4.2176", \
                        "0.073274, 0.092181, 0.14285, 0.27888, 0.64309, 1.6169, 4.2175", \
                        "0.073290, 0.092143, 0.14280, 0.27871, 0.64301, 1.6169, 4.2177", \
                        "0.073264, 0.092114, 0.14272, 0.27884, 0.64311, 1.6169, 4.2177", \
                        "0.074453, 0.093221, 0.14318, 0.27887, 0.64317, 1.6169, 4.2177", \
                        "0.077374, 0.095975, 0.14560, 0.28079, 0.64353, 1.6168, 4.2178", \
                        "0.081887, 0.099539, 0.14883, 0.28379, 0.64748, 1.6179, 4.2179");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070806, 0.084788, 0.12055, 0.20819, 0.41373, 0.88727, 1.9913", \
                        "0.070795, 0.084742, 0.12057, 0.20818, 0.41370, 0.88726, 1.9913", \
                        "0.070821, 0.084770, 0.12057, 0.20819, 0.41373, 0.88726, 1.9912", \
                        "0.070843, 0.084808, 0.12055, 0.20821, 0.41370, 0.88726, 1.9912", \
                        "0.071164, 0.085028, 0.12072, 0.20827, 0.41374, 0.88728, 1.9913", \
                        "0.075970, 0.089134, 0.12420, 0.21110, 0.41562, 0.88807, 1.9918", \
                        "0.085757, 0.097937, 0.12987, 0.21324, 0.42071, 0.89864, 1.9970");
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
                    values ("0.093397, 0.10890, 0.14947, 0.25458, 0.52893, 1.2558, 3.1933", \
                        "0.099276, 0.11465, 0.15496, 0.25988, 0.53441, 1.2615, 3.1993", \
                        "0.11320, 0.12832, 0.16828, 0.27305, 0.54788, 1.2756, 3.2137", \
                        "0.14863, 0.16355, 0.20313, 0.30759, 0.58274, 1.3111, 3.2498", \
                        "0.23538, 0.25086, 0.29077, 0.39528, 0.67061, 1.3998, 3.3395", \
                        "0.40802, 0.43300, 0.48888, 0.60230, 0.87979, 1.6104, 3.5515", \
                        "0.74745, 0.78649, 0.87412, 1.0476, 1.3619, 2.0992, 4.0438");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.084036, 0.097373, 0.13040, 0.21057, 0.40471, 0.87779, 2.0379", \
                        "0.079453, 0.092978, 0.12621, 0.20654, 0.40089, 0.87408, 2.0343", \
                        "0.074517, 0.088215, 0.12176, 0.20242, 0.39693, 0.87026, 2.0306", \
                        "0.071216, 0.085480, 0.11859, 0.19887, 0.39314, 0.86593, 2.0255", \
                        "0.060212, 0.076889, 0.11485, 0.19894, 0.39049, 0.86084, 2.0173", \
                        "0.029955, 0.049492, 0.094249, 0.18859, 0.39527, 0.86112, 2.0116", \
                        "-0.064193, -0.036484, 0.025264, 0.14457, 0.37831, 0.88413, 2.0296");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064920, 0.084204, 0.13499, 0.27007, 0.62960, 1.5904, 4.1558", \
                        "0.064871, 0.084223, 0.13498, 0.27003, 0.62966, 1.5903, 4.1558", \
                        "0.064918, 0.084041, 0.13499, 0.27001, 0.62973, 1.5903, 4.1558", \
                        "0.064971, 0.084117, 0.13509, 0.26991, 0.62972, 1.5903, 4.1559", \
                        "0.073427, 0.089933, 0.13637, 0.27007, 0.62980, 1.5904, 4.1558", \
                        "0.10986, 0.12820, 0.16903, 0.28094, 0.62972, 1.5903, 4.1559", \
                        "0.16048, 0.18719, 0.24726, 0.36675, 0.65780, 1.5903, 4.1560");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069581, 0.083826, 0.12005, 0.20793, 0.41348, 0.88700, 1.9910", \
                        "0.070143, 0.084264, 0.12028, 0.20806, 0.41353, 0.88703, 1.9911", \
                        "0.070614, 0.084577, 0.12047, 0.20810, 0.41353, 0.88703, 1.9910", \
                        "0.074268, 0.087684, 0.12105, 0.20651, 0.41284, 0.88670, 1.9908", \
                        "0.085288, 0.099086, 0.13331, 0.21177, 0.40915, 0.88401, 1.9893", \
                        "0.11048, 0.12365, 0.15620, 0.23608, 0.42529, 0.87766, 1.9831", \
                        "0.16709, 0.18257, 0.21708, 0.29134, 0.47355, 0.91766, 1.9721");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13382, 0.15140, 0.19643, 0.31157, 0.61084, 1.4037, 3.5179", \
                        "0.13855, 0.15600, 0.20089, 0.31596, 0.61543, 1.4085, 3.5226", \
                        "0.15029, 0.16748, 0.21187, 0.32674, 0.62680, 1.4205, 3.5351", \
                        "0.17967, 0.19661, 0.24054, 0.35506, 0.65573, 1.4506, 3.5660", \
                        "0.24378, 0.26077, 0.30462, 0.41877, 0.71913, 1.5150, 3.6314", \
                        "0.37083, 0.38878, 0.43454, 0.55138, 0.85420, 1.6517, 3.7700", \
                        "0.62691, 0.64709, 0.69718, 0.82154, 1.1365, 1.9473, 4.0743");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10044, 0.11377, 0.14668, 0.22652, 0.42025, 0.89288, 2.0526", \
                        "0.10559, 0.11896, 0.15191, 0.23182, 0.42560, 0.89826, 2.0580", \
                        "0.12030, 0.13380, 0.16695, 0.24716, 0.44109, 0.91383, 2.0736", \
                        "0.16183, 0.17551, 0.20921, 0.29001, 0.48453, 0.95755, 2.1174", \
                        "0.26648, 0.28031, 0.31433, 0.39610, 0.59191, 1.0661, 2.2268", \
                        "0.50494, 0.52194, 0.55923, 0.64226, 0.84002, 1.3167, 2.4799", \
                        "1.0008, 1.0270, 1.0845, 1.1960, 1.4035, 1.8843, 3.0530");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073327, 0.092156, 0.14282, 0.27878, 0.64301, 1.6169, 4.2176", \
                        "0.073432, 0.092176, 0.14279, 0.27865, 0.64301, 1.6169, 4.2177", \
                        "0.073257, 0.092236, 0.14275, 0.27879, 0.64309, 1.6168, 4.2176", \
                        "0.073224, 0.092204, 0.14277, 0.27885, 0.64307, 1.6168, 4.2176", \
                        "0.074138, 0.092759, 0.14293, 0.27888, 0.64317, 1.6169, 4.2177", \
                        "0.076090, 0.094574, 0.14468, 0.27991, 0.64317, 1.6169, 4.2178", \
                        "0.078905, 0.097184, 0.14673, 0.28215, 0.64596, 1.6170, 4.2179");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070592, 0.084658, 0.12061, 0.20829, 0.41380, 0.88734, 1.9913", \
                        "0.070567, 0.084660, 0.12061, 0.20833, 0.41380, 0.88731, 1.9914", \
                        "0.070575, 0.084753, 0.12066, 0.20834, 0.41381, 0.88734, 1.9912", \
                        "0.070802, 0.084913, 0.12093, 0.20851, 0.41390, 0.88737, 1.9914", \
                        "0.074177, 0.087263, 0.12230, 0.20918, 0.41421, 0.88756, 1.9915", \
                        "0.10582, 0.11500, 0.14079, 0.21569, 0.41605, 0.88837, 1.9919", \
                        "0.18385, 0.19596, 0.22470, 0.28360, 0.44101, 0.89277, 1.9939");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021355, 0.023954, 0.030563, 0.047260, 0.090380, 0.20444, 0.50767", \
                        "0.021522, 0.024091, 0.030666, 0.047359, 0.090521, 0.20462, 0.50787", \
                        "0.022188, 0.024701, 0.031173, 0.047839, 0.091146, 0.20539, 0.50872", \
                        "0.024628, 0.027097, 0.033492, 0.050111, 0.093573, 0.20808, 0.51159", \
                        "0.030943, 0.033433, 0.039862, 0.056473, 0.099935, 0.21467, 0.51846", \
                        "0.044321, 0.046937, 0.053620, 0.070572, 0.11442, 0.22955, 0.53386", \
                        "0.072205, 0.075103, 0.082315, 0.10018, 0.14538, 0.26222, 0.56821");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012380, 0.011089, 0.0075632, -0.0020087, -0.027730, -0.096500, -0.28020", \
                        "0.012332, 0.011045, 0.0075221, -0.0020412, -0.027756, -0.096523, -0.28022", \
                        "0.012329, 0.011047, 0.0075450, -0.0019931, -0.027682, -0.096440, -0.28013", \
                        "0.012511, 0.011232, 0.0077572, -0.0017222, -0.027361, -0.096087, -0.27976", \
                        "0.013399, 0.012095, 0.0086014, -0.00085210, -0.026419, -0.095075, -0.27872", \
                        "0.016078, 0.014721, 0.011135, 0.0016040, -0.023957, -0.092616, -0.27614", \
                        "0.022752, 0.021339, 0.017625, 0.0078789, -0.017853, -0.086508, -0.27015");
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
                    values ("0.10054, 0.11629, 0.15710, 0.26211, 0.53617, 1.2628, 3.2002", \
                        "0.10524, 0.12086, 0.16144, 0.26641, 0.54075, 1.2676, 3.2052", \
                        "0.11670, 0.13203, 0.17225, 0.27719, 0.55208, 1.2796, 3.2176", \
                        "0.14203, 0.15710, 0.19683, 0.30131, 0.57646, 1.3047, 3.2432", \
                        "0.18898, 0.20416, 0.24393, 0.34815, 0.62324, 1.3522, 3.2915", \
                        "0.27466, 0.29058, 0.33172, 0.43856, 0.71699, 1.4485, 3.3898", \
                        "0.43749, 0.45538, 0.50035, 0.61345, 0.90246, 1.6485, 3.6002");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10044, 0.11377, 0.14668, 0.22652, 0.42025, 0.89288, 2.0526", \
                        "0.10559, 0.11896, 0.15191, 0.23182, 0.42560, 0.89826, 2.0580", \
                        "0.12030, 0.13380, 0.16695, 0.24716, 0.44109, 0.91383, 2.0736", \
                        "0.16183, 0.17551, 0.20921, 0.29001, 0.48453, 0.95755, 2.1174", \
                        "0.26648, 0.28031, 0.31433, 0.39610, 0.59191, 1.0661, 2.2268", \
                        "0.50494, 0.52194, 0.55923, 0.64226, 0.84002, 1.3167, 2.4799", \
                        "1.0008, 1.0270, 1.0845, 1.1960, 1.4035, 1.8843, 3.0530");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066236, 0.085031, 0.13550, 0.27006, 0.62974, 1.5904, 4.1558", \
                        "0.066217, 0.085030, 0.13551, 0.27005, 0.62975, 1.5904, 4.1557", \
                        "0.066310, 0.085016, 0.13548, 0.27005, 0.62976, 1.5904, 4.1557", \
                        "0.066156, 0.084987, 0.13546, 0.26993, 0.62977, 1.5904, 4.1558", \
                        "0.067584, 0.086141, 0.13622, 0.27022, 0.62974, 1.5903, 4.1559", \
                        "0.069560, 0.087959, 0.13776, 0.27225, 0.63060, 1.5904, 4.1559", \
                        "0.072605, 0.090547, 0.13996, 0.27411, 0.63395, 1.5922, 4.1560");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070592, 0.084658, 0.12061, 0.20829, 0.41380, 0.88734, 1.9913", \
                        "0.070567, 0.084660, 0.12061, 0.20833, 0.41380, 0.88731, 1.9914", \
                        "0.070575, 0.084753, 0.12066, 0.20834, 0.41381, 0.88734, 1.9912", \
                        "0.070802, 0.084913, 0.12093, 0.20851, 0.41390, 0.88737, 1.9914", \
                        "0.074177, 0.087263, 0.12230, 0.20918, 0.41421, 0.88756, 1.9915", \
                        "0.10582, 0.11500, 0.14079, 0.21569, 0.41605, 0.88837, 1.9919", \
                        "0.18385, 0.19596, 0.22470, 0.28360, 0.44101, 0.89277, 1.9939");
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
                    values ("0.13382, 0.15140, 0.19643, 0.31157, 0.61084, 1.4037, 3.5179", \
                        "0.13855, 0.15600, 0.20089, 0.31596, 0.61543, 1.4085, 3.5226", \
                        "0.15029, 0.16748, 0.21187, 0.32674, 0.62680, 1.4205, 3.5351", \
                        "0.17967, 0.19661, 0.24054, 0.35506, 0.65573, 1.4506, 3.5660", \
                        "0.24378, 0.26077, 0.30462, 0.41877, 0.71913, 1.5150, 3.6314", \
                        "0.37083, 0.38878, 0.43454, 0.55138, 0.85420, 1.6517, 3.7700", \
                        "0.62691, 0.64709, 0.69718, 0.82154, 1.1365, 1.9473, 4.0743");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094710, 0.10793, 0.14067, 0.22040, 0.41419, 0.88696, 2.0468", \
                        "0.10027, 0.11354, 0.14634, 0.22610, 0.41993, 0.89268, 2.0525", \
                        "0.11596, 0.12934, 0.16242, 0.24240, 0.43637, 0.90910, 2.0690", \
                        "0.15878, 0.17237, 0.20585, 0.28651, 0.48087, 0.95395, 2.1138", \
                        "0.26433, 0.27796, 0.31176, 0.39334, 0.58894, 1.0630, 2.2237", \
                        "0.50292, 0.51991, 0.55716, 0.63991, 0.83744, 1.3139, 2.4770", \
                        "0.99838, 1.0246, 1.0821, 1.1937, 1.4011, 1.8817, 3.0501");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073327, 0.092156, 0.14282, 0.27878, 0.64301, 1.6169, 4.2176", \
                        "0.073432, 0.092176, 0.14279, 0.27865, 0.64301, 1.6169, 4.2177", \
                        "0.073257, 0.092236, 0.14275, 0.27879, 0.64309, 1.6168, 4.2176", \
                        "0.073224, 0.092204, 0.14277, 0.27885, 0.64307, 1.6168, 4.2176", \
                        "0.074138, 0.092759, 0.14293, 0.27888, 0.64317, 1.6169, 4.2177", \
                        "0.076090, 0.094574, 0.14468, 0.27991, 0.64317, 1.6169, 4.2178", \
                        "0.078905, 0.097184, 0.14673, 0.28215, 0.64596, 1.6170, 4.2179");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069005, 0.083374, 0.11975, 0.20771, 0.41335, 0.88693, 1.9910", \
                        "0.069033, 0.083450, 0.11979, 0.20778, 0.41335, 0.88692, 1.9910", \
                        "0.069116, 0.083432, 0.11979, 0.20774, 0.41336, 0.88695, 1.9909", \
                        "0.069455, 0.083739, 0.11998, 0.20785, 0.41343, 0.88696, 1.9910", \
                        "0.073146, 0.086166, 0.12131, 0.20853, 0.41372, 0.88711, 1.9910", \
                        "0.10558, 0.11461, 0.14003, 0.21507, 0.41551, 0.88797, 1.9916", \
                        "0.18333, 0.19573, 0.22429, 0.28359, 0.44074, 0.89239, 1.9935");
                }
            }
        }
    }
}
