/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__tt_n40C_1v80") {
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.018102;
        leakage_power () {
            value : 0.024582;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.027153;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.018772;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.017432;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.014862;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.021342;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0090509;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.011621;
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
            capacitance : 0.0065333;
            rise_capacitance : 0.0065333;
            fall_capacitance : 0.0065332;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0062340;
            rise_capacitance : 0.0062337;
            fall_capacitance : 0.0062344;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0048600;
            rise_capacitance : 0.0048603;
            fall_capacitance : 0.0048596;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.083148;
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
                    values ("0.063973, 0.075245, 0.10449, 0.18058, 0.38088, 0.91313, 2.3329", \
                        "0.068196, 0.079392, 0.10845, 0.18440, 0.38479, 0.91718, 2.3371", \
                        "0.079766, 0.090788, 0.11960, 0.19542, 0.39581, 0.92857, 2.3488", \
                        "0.11069, 0.12169, 0.15033, 0.22576, 0.42599, 0.95900, 2.3797", \
                        "0.17481, 0.19195, 0.22799, 0.30399, 0.50374, 1.0366, 2.4576", \
                        "0.28527, 0.31491, 0.37540, 0.48491, 0.69003, 1.2222, 2.6431", \
                        "0.47618, 0.52755, 0.63095, 0.81364, 1.1116, 1.6551, 3.0750");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045017, 0.050816, 0.063005, 0.088068, 0.14299, 0.27943, 0.64151", \
                        "0.048161, 0.054060, 0.066377, 0.091516, 0.14644, 0.28289, 0.64499", \
                        "0.061205, 0.067459, 0.080235, 0.10574, 0.16079, 0.29719, 0.65934", \
                        "0.089983, 0.098256, 0.11329, 0.14022, 0.19590, 0.33239, 0.69443", \
                        "0.12800, 0.14478, 0.17124, 0.20972, 0.27162, 0.40852, 0.77030", \
                        "0.13683, 0.17711, 0.24304, 0.31815, 0.41324, 0.57293, 0.93398", \
                        "0.076658, 0.12978, 0.24434, 0.43814, 0.62626, 0.86930, 1.2959");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032944, 0.047340, 0.086495, 0.19130, 0.47130, 1.2190, 3.2155", \
                        "0.032899, 0.047324, 0.086503, 0.19127, 0.47130, 1.2190, 3.2155", \
                        "0.032938, 0.047379, 0.086539, 0.19144, 0.47130, 1.2190, 3.2153", \
                        "0.035147, 0.048415, 0.086605, 0.19147, 0.47135, 1.2190, 3.2155", \
                        "0.057010, 0.070607, 0.10096, 0.19388, 0.47133, 1.2190, 3.2154", \
                        "0.10054, 0.12125, 0.16251, 0.24159, 0.47966, 1.2191, 3.2156", \
                        "0.18187, 0.21509, 0.27942, 0.39088, 0.59364, 1.2329, 3.2154");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019717, 0.023999, 0.033952, 0.057466, 0.11887, 0.29133, 0.76272", \
                        "0.020133, 0.024313, 0.034114, 0.057528, 0.11888, 0.29133, 0.76261", \
                        "0.022274, 0.026061, 0.035259, 0.058096, 0.11906, 0.29139, 0.76258", \
                        "0.036470, 0.037155, 0.041995, 0.061101, 0.12006, 0.29149, 0.76272", \
                        "0.084949, 0.081832, 0.077320, 0.084342, 0.12970, 0.29260, 0.76271", \
                        "0.17546, 0.18654, 0.18697, 0.16819, 0.19041, 0.31986, 0.76324", \
                        "0.24512, 0.29094, 0.36748, 0.40157, 0.36998, 0.46979, 0.83486");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013294, 0.014740, 0.018519, 0.028375, 0.054308, 0.12318, 0.30686", \
                        "0.013293, 0.014730, 0.018486, 0.028321, 0.054253, 0.12316, 0.30686", \
                        "0.013246, 0.014664, 0.018387, 0.028185, 0.054140, 0.12309, 0.30683", \
                        "0.013180, 0.014584, 0.018282, 0.028044, 0.053970, 0.12297, 0.30677", \
                        "0.013127, 0.014517, 0.018195, 0.027931, 0.053808, 0.12278, 0.30665", \
                        "0.013104, 0.014477, 0.018136, 0.027850, 0.053695, 0.12261, 0.30647", \
                        "0.013164, 0.014514, 0.018135, 0.027814, 0.053609, 0.12250, 0.30630");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0080901, -0.0093436, -0.012849, -0.022428, -0.048157, -0.11692, -0.30063", \
                        "-0.0081875, -0.0094345, -0.012913, -0.022455, -0.048170, -0.11694, -0.30063", \
                        "-0.0083169, -0.0095689, -0.013022, -0.022521, -0.048195, -0.11695, -0.30064", \
                        "-0.0084114, -0.0096931, -0.013163, -0.022625, -0.048250, -0.11698, -0.30065", \
                        "-0.0084340, -0.0097543, -0.013282, -0.022763, -0.048342, -0.11702, -0.30066", \
                        "-0.0083020, -0.0096786, -0.013294, -0.022864, -0.048455, -0.11709, -0.30070", \
                        "-0.0078799, -0.0093227, -0.013067, -0.022801, -0.048525, -0.11717, -0.30074");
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
                    values ("0.063973, 0.075245, 0.10449, 0.18058, 0.38088, 0.91313, 2.3329", \
                        "0.068195, 0.079392, 0.10845, 0.18440, 0.38479, 0.91718, 2.3371", \
                        "0.079766, 0.090788, 0.11960, 0.19542, 0.39581, 0.92857, 2.3488", \
                        "0.11069, 0.12169, 0.15033, 0.22576, 0.42599, 0.95900, 2.3797", \
                        "0.17481, 0.19195, 0.22799, 0.30399, 0.50374, 1.0366, 2.4576", \
                        "0.28527, 0.31491, 0.37540, 0.48491, 0.69003, 1.2222, 2.6431", \
                        "0.47618, 0.52755, 0.63095, 0.81364, 1.1116, 1.6551, 3.0750");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045013, 0.050812, 0.063002, 0.088064, 0.14298, 0.27943, 0.64151", \
                        "0.048158, 0.054057, 0.066375, 0.091513, 0.14644, 0.28289, 0.64499", \
                        "0.061204, 0.067458, 0.080234, 0.10574, 0.16079, 0.29718, 0.65934", \
                        "0.089982, 0.098256, 0.11329, 0.14022, 0.19590, 0.33239, 0.69443", \
                        "0.12800, 0.14478, 0.17124, 0.20972, 0.27162, 0.40851, 0.77030", \
                        "0.13683, 0.17711, 0.24304, 0.31815, 0.41324, 0.57293, 0.93398", \
                        "0.076658, 0.12978, 0.24434, 0.43814, 0.62626, 0.86930, 1.2959");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032944, 0.047340, 0.086495, 0.19130, 0.47130, 1.2190, 3.2155", \
                        "0.032899, 0.047321, 0.086501, 0.19127, 0.47130, 1.2190, 3.2155", \
                        "0.032938, 0.047378, 0.086539, 0.19144, 0.47130, 1.2190, 3.2153", \
                        "0.035145, 0.048414, 0.086605, 0.19147, 0.47135, 1.2190, 3.2155", \
                        "0.057010, 0.070606, 0.10096, 0.19388, 0.47133, 1.2190, 3.2154", \
                        "0.10054, 0.12125, 0.16251, 0.24159, 0.47966, 1.2191, 3.2156", \
                        "0.18187, 0.21509, 0.27942, 0.39088, 0.59364, 1.2329, 3.2154");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019717, 0.023999, 0.033951, 0.057466, 0.11887, 0.29133, 0.76272", \
                        "0.020133, 0.024313, 0.034112, 0.057528, 0.11888, 0.29133, 0.76261", \
                        "0.022274, 0.026061, 0.035259, 0.058096, 0.11906, 0.29139, 0.76258", \
                        "0.036470, 0.037155, 0.041995, 0.061101, 0.12006, 0.29149, 0.76272", \
                        "0.084949, 0.081831, 0.077320, 0.084342, 0.12970, 0.29260, 0.76271", \
                        "0.17546, 0.18654, 0.18697, 0.16819, 0.19041, 0.31986, 0.76324", \
                        "0.24512, 0.29094, 0.36748, 0.40157, 0.36998, 0.46979, 0.83486");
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
                    values ("0.063968, 0.075222, 0.10448, 0.18058, 0.38088, 0.91312, 2.3329", \
                        "0.068196, 0.079388, 0.10845, 0.18440, 0.38478, 0.91718, 2.3371", \
                        "0.079763, 0.090785, 0.11960, 0.19542, 0.39581, 0.92856, 2.3488", \
                        "0.11069, 0.12169, 0.15033, 0.22568, 0.42599, 0.95900, 2.3797", \
                        "0.17480, 0.19195, 0.22799, 0.30399, 0.50374, 1.0366, 2.4576", \
                        "0.28527, 0.31491, 0.37540, 0.48491, 0.69003, 1.2222, 2.6431", \
                        "0.47618, 0.52755, 0.63095, 0.81364, 1.1116, 1.6551, 3.0750");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045017, 0.050816, 0.063005, 0.088068, 0.14299, 0.27943, 0.64151", \
                        "0.048161, 0.054060, 0.066377, 0.091516, 0.14644, 0.28289, 0.64499", \
                        "0.061205, 0.067459, 0.080235, 0.10574, 0.16079, 0.29719, 0.65934", \
                        "0.089983, 0.098255, 0.11329, 0.14022, 0.19590, 0.33239, 0.69443", \
                        "0.12800, 0.14478, 0.17124, 0.20972, 0.27162, 0.40852, 0.77030", \
                        "0.13683, 0.17711, 0.24304, 0.31815, 0.41324, 0.57293, 0.93398", \
                        "0.076658, 0.12978, 0.24434, 0.43814, 0.62626, 0.86930, 1.2959");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032944, 0.047311, 0.086485, 0.19130, 0.47130, 1.2190, 3.2155", \
                        "0.032897, 0.047324, 0.086503, 0.19127, 0.47130, 1.2190, 3.2155", \
                        "0.032938, 0.047379, 0.086536, 0.19144, 0.47129, 1.2190, 3.2153", \
                        "0.035147, 0.048415, 0.086605, 0.19129, 0.47134, 1.2190, 3.2155", \
                        "0.057010, 0.070607, 0.10096, 0.19388, 0.47133, 1.2190, 3.2154", \
                        "0.10054, 0.12125, 0.16251, 0.24159, 0.47966, 1.2191, 3.2156", \
                        "0.18187, 0.21509, 0.27942, 0.39088, 0.59364, 1.2329, 3.2154");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019717, 0.023999, 0.033952, 0.057466, 0.11887, 0.29133, 0.76272", \
                        "0.020133, 0.024313, 0.034114, 0.057528, 0.11888, 0.29133, 0.76260", \
                        "0.022273, 0.026060, 0.035259, 0.058096, 0.11906, 0.29138, 0.76258", \
                        "0.036469, 0.037155, 0.041994, 0.061101, 0.12006, 0.29149, 0.76272", \
                        "0.084949, 0.081832, 0.077320, 0.084342, 0.12970, 0.29260, 0.76271", \
                        "0.17546, 0.18654, 0.18697, 0.16819, 0.19041, 0.31986, 0.76324", \
                        "0.24512, 0.29094, 0.36748, 0.40157, 0.36998, 0.46979, 0.83486");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057660, 0.068964, 0.098206, 0.17422, 0.37425, 0.90634, 2.3261", \
                        "0.062513, 0.073703, 0.10275, 0.17866, 0.37886, 0.91114, 2.3310", \
                        "0.074930, 0.085994, 0.11483, 0.19057, 0.39102, 0.92369, 2.3439", \
                        "0.10751, 0.11860, 0.14722, 0.22268, 0.42291, 0.95591, 2.3765", \
                        "0.17187, 0.18945, 0.22606, 0.30227, 0.50201, 1.0349, 2.4558", \
                        "0.28263, 0.31263, 0.37376, 0.48377, 0.68915, 1.2213, 2.6422", \
                        "0.47413, 0.52574, 0.62958, 0.81275, 1.1110, 1.6547, 3.0746");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055200, 0.061034, 0.073266, 0.098315, 0.15320, 0.28965, 0.65173", \
                        "0.057001, 0.062915, 0.075256, 0.10040, 0.15531, 0.29173, 0.65376", \
                        "0.067883, 0.074017, 0.086676, 0.11209, 0.16710, 0.30357, 0.66568", \
                        "0.095794, 0.10356, 0.11789, 0.14453, 0.20012, 0.33657, 0.69870", \
                        "0.13454, 0.15036, 0.17580, 0.21335, 0.27464, 0.41151, 0.77343", \
                        "0.14227, 0.18297, 0.24818, 0.32194, 0.41627, 0.57528, 0.93645", \
                        "0.078357, 0.13208, 0.24797, 0.44268, 0.62971, 0.87196, 1.2978");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032787, 0.047286, 0.086521, 0.19145, 0.47127, 1.2190, 3.2154", \
                        "0.032697, 0.047268, 0.086429, 0.19144, 0.47137, 1.2189, 3.2155", \
                        "0.032840, 0.047342, 0.086511, 0.19123, 0.47141, 1.2189, 3.2153", \
                        "0.036060, 0.049071, 0.086653, 0.19144, 0.47140, 1.2189, 3.2154", \
                        "0.058772, 0.072285, 0.10227, 0.19421, 0.47149, 1.2189, 3.2155", \
                        "0.10244, 0.12309, 0.16400, 0.24218, 0.47987, 1.2190, 3.2155", \
                        "0.18430, 0.21706, 0.28082, 0.39169, 0.59447, 1.2332, 3.2157");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020045, 0.024188, 0.033980, 0.057396, 0.11877, 0.29129, 0.76260", \
                        "0.020272, 0.024375, 0.034093, 0.057439, 0.11878, 0.29130, 0.76266", \
                        "0.021438, 0.025317, 0.034736, 0.057745, 0.11888, 0.29132, 0.76257", \
                        "0.032206, 0.033819, 0.039935, 0.060209, 0.11975, 0.29146, 0.76268", \
                        "0.080022, 0.076726, 0.073087, 0.081908, 0.12845, 0.29246, 0.76268", \
                        "0.17530, 0.18545, 0.18388, 0.16425, 0.18835, 0.31877, 0.76322", \
                        "0.24503, 0.29130, 0.36818, 0.40037, 0.36673, 0.46791, 0.83366");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0099298, 0.011382, 0.015161, 0.024994, 0.050884, 0.11974, 0.30341", \
                        "0.0099060, 0.011336, 0.015092, 0.024909, 0.050834, 0.11972, 0.30340", \
                        "0.0098152, 0.011235, 0.014960, 0.024762, 0.050707, 0.11965, 0.30338", \
                        "0.0097354, 0.011140, 0.014837, 0.024602, 0.050530, 0.11952, 0.30331", \
                        "0.0096731, 0.011064, 0.014742, 0.024479, 0.050358, 0.11933, 0.30319", \
                        "0.0096477, 0.011021, 0.014681, 0.024392, 0.050238, 0.11915, 0.30302", \
                        "0.0097089, 0.011059, 0.014680, 0.024357, 0.050154, 0.11904, 0.30284");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0046825, -0.0059294, -0.0094277, -0.018983, -0.044702, -0.11348, -0.29717", \
                        "-0.0047648, -0.0060141, -0.0094840, -0.019014, -0.044716, -0.11348, -0.29717", \
                        "-0.0048852, -0.0061406, -0.0095910, -0.019078, -0.044744, -0.11349, -0.29718", \
                        "-0.0049555, -0.0062417, -0.0097143, -0.019175, -0.044795, -0.11352, -0.29719", \
                        "-0.0049601, -0.0062843, -0.0098143, -0.019300, -0.044883, -0.11356, -0.29720", \
                        "-0.0048326, -0.0062088, -0.0098228, -0.019395, -0.044992, -0.11363, -0.29723", \
                        "-0.0044147, -0.0058583, -0.0096000, -0.019333, -0.045060, -0.11371, -0.29728");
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
                    values ("0.057660, 0.068964, 0.098205, 0.17422, 0.37425, 0.90634, 2.3261", \
                        "0.062513, 0.073703, 0.10275, 0.17866, 0.37886, 0.91114, 2.3310", \
                        "0.074930, 0.085994, 0.11483, 0.19057, 0.39102, 0.92369, 2.3439", \
                        "0.10751, 0.11860, 0.14722, 0.22268, 0.42291, 0.95591, 2.3765", \
                        "0.17187, 0.18945, 0.22606, 0.30227, 0.50201, 1.0349, 2.4558", \
                        "0.28263, 0.31263, 0.37376, 0.48377, 0.68915, 1.2213, 2.6422", \
                        "0.47413, 0.52574, 0.62958, 0.81275, 1.1110, 1.6547, 3.0746");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055200, 0.061033, 0.073266, 0.098315, 0.15320, 0.28965, 0.65172", \
                        "0.057001, 0.062915, 0.075256, 0.10040, 0.15531, 0.29173, 0.65376", \
                        "0.067883, 0.074017, 0.086676, 0.11209, 0.16710, 0.30357, 0.66568", \
                        "0.095794, 0.10356, 0.11789, 0.14453, 0.20012, 0.33657, 0.69870", \
                        "0.13454, 0.15036, 0.17580, 0.21335, 0.27464, 0.41151, 0.77343", \
                        "0.14227, 0.18297, 0.24818, 0.32194, 0.41627, 0.57528, 0.93645", \
                        "0.078357, 0.13208, 0.24797, 0.44268, 0.62971, 0.87196, 1.2978");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032787, 0.047286, 0.086521, 0.19145, 0.47127, 1.2190, 3.2154", \
                        "0.032696, 0.047268, 0.086429, 0.19144, 0.47137, 1.2189, 3.2155", \
                        "0.032840, 0.047342, 0.086511, 0.19123, 0.47141, 1.2189, 3.2153", \
                        "0.036060, 0.049071, 0.086653, 0.19144, 0.47140, 1.2189, 3.2154", \
                        "0.058772, 0.072285, 0.10227, 0.19421, 0.47149, 1.2189, 3.2155", \
                        "0.10244, 0.12309, 0.16400, 0.24218, 0.47987, 1.2190, 3.2155", \
                        "0.18430, 0.21706, 0.28082, 0.39169, 0.59447, 1.2332, 3.2157");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020044, 0.024188, 0.033961, 0.057396, 0.11877, 0.29128, 0.76260", \
                        "0.020272, 0.024375, 0.034093, 0.057439, 0.11878, 0.29130, 0.76266", \
                        "0.021438, 0.025317, 0.034736, 0.057745, 0.11888, 0.29132, 0.76257", \
                        "0.032206, 0.033819, 0.039935, 0.060209, 0.11975, 0.29146, 0.76268", \
                        "0.080022, 0.076592, 0.073087, 0.081908, 0.12845, 0.29246, 0.76268", \
                        "0.17530, 0.18545, 0.18388, 0.16425, 0.18835, 0.31877, 0.76321", \
                        "0.24503, 0.29130, 0.36818, 0.40037, 0.36673, 0.46791, 0.83366");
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
                    values ("0.057660, 0.068964, 0.098206, 0.17422, 0.37425, 0.90634, 2.3261", \
                        "0.062513, 0.073703, 0.10275, 0.17866, 0.37886, 0.91114, 2.3310", \
                        "0.074930, 0.085994, 0.11483, 0.19057, 0.39102, 0.92369, 2.3439", \
                        "0.10751, 0.11860, 0.14722, 0.22268, 0.42291, 0.95591, 2.3765", \
                        "0.17187, 0.18945, 0.22606, 0.30227, 0.50201, 1.0349, 2.4558", \
                        "0.28263, 0.31263, 0.37376, 0.48377, 0.68915, 1.2213, 2.6422", \
                        "0.47413, 0.52574, 0.62958, 0.81275, 1.1110, 1.6547, 3.0746");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055200, 0.061034, 0.073259, 0.098315, 0.15320, 0.28965, 0.65173", \
                        "0.057001, 0.062915, 0.075256, 0.10040, 0.15531, 0.29173, 0.65376", \
                        "0.067883, 0.074017, 0.086676, 0.11209, 0.16710, 0.30357, 0.66568", \
                        "0.095794, 0.10356, 0.11789, 0.14453, 0.20012, 0.33657, 0.69870", \
                        "0.13454, 0.15033, 0.17580, 0.21335, 0.27464, 0.41151, 0.77343", \
                        "0.14227, 0.18297, 0.24818, 0.32194, 0.41627, 0.57528, 0.93645", \
                        "0.078357, 0.13208, 0.24797, 0.44268, 0.62971, 0.87196, 1.2978");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032787, 0.047286, 0.086521, 0.19145, 0.47127, 1.2190, 3.2154", \
                        "0.032697, 0.047268, 0.086429, 0.19144, 0.47137, 1.2189, 3.2155", \
                        "0.032840, 0.047342, 0.086511, 0.19123, 0.47141, 1.2189, 3.2153", \
                        "0.036060, 0.049071, 0.086653, 0.19144, 0.47140, 1.2189, 3.2154", \
                        "0.058772, 0.072285, 0.10227, 0.19421, 0.47149, 1.2189, 3.2155", \
                        "0.10244, 0.12309, 0.16400, 0.24218, 0.47987, 1.2190, 3.2155", \
                        "0.18430, 0.21706, 0.28082, 0.39169, 0.59447, 1.2332, 3.2157");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020045, 0.024188, 0.033980, 0.057396, 0.11877, 0.29129, 0.76260", \
                        "0.020271, 0.024375, 0.034093, 0.057439, 0.11878, 0.29130, 0.76266", \
                        "0.021438, 0.025317, 0.034736, 0.057745, 0.11888, 0.29132, 0.76257", \
                        "0.032206, 0.033819, 0.039935, 0.060209, 0.11975, 0.29146, 0.76268", \
                        "0.080021, 0.076726, 0.073087, 0.081907, 0.12845, 0.29246, 0.76268", \
                        "0.17530, 0.18545, 0.18388, 0.16425, 0.18835, 0.31877, 0.76322", \
                        "0.24503, 0.29130, 0.36818, 0.40037, 0.36673, 0.46791, 0.83366");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14408, 0.15509, 0.18371, 0.25907, 0.45875, 0.99104, 2.4111", \
                        "0.14871, 0.15970, 0.18837, 0.26369, 0.46338, 0.99565, 2.4157", \
                        "0.16256, 0.17358, 0.20218, 0.27758, 0.47730, 1.0095, 2.4296", \
                        "0.19739, 0.20839, 0.23701, 0.31247, 0.51222, 1.0444, 2.4645", \
                        "0.27774, 0.28873, 0.31740, 0.39291, 0.59278, 1.1249, 2.5448", \
                        "0.42555, 0.43653, 0.46520, 0.54057, 0.74062, 1.2729, 2.6927", \
                        "0.67951, 0.69062, 0.71926, 0.79474, 0.99485, 1.5269, 2.9468");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093869, 0.099697, 0.11191, 0.13672, 0.19130, 0.32772, 0.68979", \
                        "0.098469, 0.10430, 0.11650, 0.14131, 0.19588, 0.33230, 0.69433", \
                        "0.11211, 0.11792, 0.13009, 0.15489, 0.20948, 0.34586, 0.70798", \
                        "0.14641, 0.15219, 0.16435, 0.18922, 0.24387, 0.38027, 0.74245", \
                        "0.22349, 0.22975, 0.24268, 0.26819, 0.32316, 0.45964, 0.82172", \
                        "0.36069, 0.36876, 0.38486, 0.41469, 0.47337, 0.61140, 0.97337", \
                        "0.59727, 0.60828, 0.63001, 0.66844, 0.73572, 0.87690, 1.2403");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033243, 0.047536, 0.086599, 0.19139, 0.47140, 1.2190, 3.2155", \
                        "0.033249, 0.047531, 0.086505, 0.19145, 0.47141, 1.2190, 3.2155", \
                        "0.033252, 0.047506, 0.086595, 0.19140, 0.47130, 1.2190, 3.2155", \
                        "0.033431, 0.047794, 0.086672, 0.19147, 0.47139, 1.2190, 3.2155", \
                        "0.034708, 0.048688, 0.087372, 0.19190, 0.47155, 1.2190, 3.2155", \
                        "0.038973, 0.051678, 0.088620, 0.19237, 0.47256, 1.2192, 3.2156", \
                        "0.051318, 0.062326, 0.094712, 0.19379, 0.47289, 1.2202, 3.2159");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020716, 0.024888, 0.034570, 0.057784, 0.11891, 0.29135, 0.76270", \
                        "0.020702, 0.024855, 0.034581, 0.057778, 0.11891, 0.29134, 0.76271", \
                        "0.020589, 0.024782, 0.034543, 0.057768, 0.11891, 0.29133, 0.76266", \
                        "0.020514, 0.024698, 0.034466, 0.057744, 0.11890, 0.29132, 0.76267", \
                        "0.021727, 0.025636, 0.034835, 0.057388, 0.11850, 0.29126, 0.76272", \
                        "0.030843, 0.035058, 0.044674, 0.066601, 0.12488, 0.29339, 0.76270", \
                        "0.046559, 0.051947, 0.063231, 0.086045, 0.13943, 0.29954, 0.76539");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023050, 0.024447, 0.028134, 0.037895, 0.063781, 0.13263, 0.31634", \
                        "0.022714, 0.024134, 0.027843, 0.037545, 0.063441, 0.13232, 0.31620", \
                        "0.022503, 0.023910, 0.027610, 0.037373, 0.063219, 0.13209, 0.31580", \
                        "0.022370, 0.023770, 0.027479, 0.037244, 0.063094, 0.13197, 0.31567", \
                        "0.022287, 0.023695, 0.027402, 0.037166, 0.063047, 0.13193, 0.31562", \
                        "0.022250, 0.023659, 0.027369, 0.037150, 0.063048, 0.13194, 0.31565", \
                        "0.022361, 0.023765, 0.027471, 0.037259, 0.063168, 0.13209, 0.31583");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0074928, 0.0062639, 0.0028577, -0.0066460, -0.032351, -0.10113, -0.28482", \
                        "0.0072033, 0.0059848, 0.0025647, -0.0069210, -0.032636, -0.10141, -0.28511", \
                        "0.0069650, 0.0057518, 0.0023281, -0.0071587, -0.032881, -0.10159, -0.28541", \
                        "0.0067945, 0.0055554, 0.0021272, -0.0073481, -0.033014, -0.10177, -0.28546", \
                        "0.0066051, 0.0053483, 0.0019086, -0.0075332, -0.033147, -0.10187, -0.28552", \
                        "0.0065294, 0.0052514, 0.0017850, -0.0076527, -0.033219, -0.10189, -0.28553", \
                        "0.0066684, 0.0053583, 0.0018569, -0.0075983, -0.033139, -0.10177, -0.28538");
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
                    values ("0.14408, 0.15509, 0.18371, 0.25907, 0.45875, 0.99104, 2.4111", \
                        "0.14871, 0.15970, 0.18837, 0.26369, 0.46338, 0.99565, 2.4157", \
                        "0.16256, 0.17358, 0.20218, 0.27758, 0.47730, 1.0095, 2.4296", \
                        "0.19739, 0.20839, 0.23701, 0.31247, 0.51222, 1.0444, 2.4645", \
                        "0.27774, 0.28873, 0.31740, 0.39291, 0.59278, 1.1249, 2.5448", \
                        "0.42555, 0.43653, 0.46520, 0.54057, 0.74062, 1.2729, 2.6927", \
                        "0.67951, 0.69062, 0.71926, 0.79474, 0.99485, 1.5269, 2.9468");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076995, 0.082841, 0.095239, 0.12051, 0.17553, 0.31193, 0.67401", \
                        "0.082068, 0.087898, 0.10027, 0.12554, 0.18056, 0.31700, 0.67911", \
                        "0.094265, 0.10010, 0.11240, 0.13765, 0.19265, 0.32911, 0.69123", \
                        "0.12360, 0.12943, 0.14177, 0.16700, 0.22199, 0.35846, 0.72053", \
                        "0.16262, 0.16842, 0.18063, 0.20555, 0.25988, 0.39622, 0.75829", \
                        "0.20241, 0.20833, 0.22075, 0.24593, 0.30064, 0.43616, 0.79730", \
                        "0.22996, 0.23602, 0.24868, 0.27421, 0.32927, 0.46536, 0.82642");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033243, 0.047536, 0.086599, 0.19139, 0.47140, 1.2190, 3.2155", \
                        "0.033249, 0.047531, 0.086505, 0.19139, 0.47141, 1.2190, 3.2155", \
                        "0.033252, 0.047506, 0.086595, 0.19140, 0.47130, 1.2190, 3.2155", \
                        "0.033253, 0.047542, 0.086588, 0.19147, 0.47139, 1.2190, 3.2154", \
                        "0.033249, 0.047550, 0.086600, 0.19146, 0.47147, 1.2189, 3.2154", \
                        "0.033637, 0.047685, 0.086496, 0.19129, 0.47153, 1.2190, 3.2156", \
                        "0.034970, 0.048554, 0.086789, 0.19114, 0.47096, 1.2188, 3.2156");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020716, 0.024888, 0.034570, 0.057784, 0.11891, 0.29135, 0.76269", \
                        "0.020702, 0.024855, 0.034581, 0.057778, 0.11891, 0.29134, 0.76271", \
                        "0.020589, 0.024782, 0.034543, 0.057768, 0.11891, 0.29133, 0.76266", \
                        "0.020514, 0.024698, 0.034466, 0.057744, 0.11890, 0.29132, 0.76267", \
                        "0.020170, 0.024279, 0.033931, 0.056871, 0.11799, 0.29114, 0.76272", \
                        "0.020481, 0.024616, 0.034333, 0.057430, 0.11818, 0.28953, 0.76179", \
                        "0.021358, 0.025438, 0.035016, 0.058045, 0.11887, 0.29050, 0.76032");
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
                    values ("0.062747, 0.074428, 0.10443, 0.18089, 0.38087, 0.91275, 2.3324", \
                        "0.067605, 0.079264, 0.10906, 0.18568, 0.38584, 0.91775, 2.3374", \
                        "0.078755, 0.090186, 0.11971, 0.19639, 0.39706, 0.92933, 2.3491", \
                        "0.098601, 0.11005, 0.13939, 0.21591, 0.41693, 0.94968, 2.3696", \
                        "0.12574, 0.13711, 0.16642, 0.24307, 0.44417, 0.97738, 2.3978", \
                        "0.15781, 0.16959, 0.19883, 0.27499, 0.47641, 1.0100, 2.4308", \
                        "0.17651, 0.19069, 0.22183, 0.29760, 0.49816, 1.0322, 2.4534");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093869, 0.099697, 0.11191, 0.13672, 0.19130, 0.32772, 0.68979", \
                        "0.098469, 0.10430, 0.11650, 0.14131, 0.19588, 0.33230, 0.69433", \
                        "0.11211, 0.11792, 0.13009, 0.15489, 0.20948, 0.34586, 0.70798", \
                        "0.14641, 0.15219, 0.16435, 0.18922, 0.24387, 0.38027, 0.74245", \
                        "0.22349, 0.22975, 0.24268, 0.26819, 0.32316, 0.45964, 0.82172", \
                        "0.36069, 0.36876, 0.38486, 0.41469, 0.47337, 0.61140, 0.97337", \
                        "0.59727, 0.60828, 0.63001, 0.66844, 0.73572, 0.87690, 1.2403");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032581, 0.047252, 0.086498, 0.19124, 0.47128, 1.2190, 3.2154", \
                        "0.032712, 0.047276, 0.086497, 0.19145, 0.47132, 1.2189, 3.2155", \
                        "0.032667, 0.047201, 0.086465, 0.19125, 0.47126, 1.2190, 3.2155", \
                        "0.033431, 0.047794, 0.086672, 0.19133, 0.47136, 1.2190, 3.2155", \
                        "0.034708, 0.048688, 0.087372, 0.19190, 0.47155, 1.2190, 3.2155", \
                        "0.038973, 0.051678, 0.088620, 0.19237, 0.47256, 1.2192, 3.2156", \
                        "0.051318, 0.062326, 0.094712, 0.19379, 0.47289, 1.2202, 3.2159");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018768, 0.022810, 0.032550, 0.056149, 0.11808, 0.29117, 0.76270", \
                        "0.018758, 0.022807, 0.032552, 0.056145, 0.11810, 0.29120, 0.76266", \
                        "0.018796, 0.022828, 0.032562, 0.056146, 0.11807, 0.29122, 0.76263", \
                        "0.018858, 0.022925, 0.032641, 0.056178, 0.11808, 0.29122, 0.76267", \
                        "0.021727, 0.025636, 0.034835, 0.057388, 0.11850, 0.29126, 0.76266", \
                        "0.030843, 0.035058, 0.044674, 0.066601, 0.12488, 0.29339, 0.76270", \
                        "0.046559, 0.051947, 0.063231, 0.086045, 0.13943, 0.29954, 0.76539");
                }
            }
        }
    }
}
