/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ss_027C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.011511;
        leakage_power () {
            value : 0.013958;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.011372;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.0089670;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.011747;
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
            capacitance : 0.0072420;
            rise_capacitance : 0.0045679;
            fall_capacitance : 0.0099160;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.00097988;
            rise_capacitance : 0.00098001;
            fall_capacitance : 0.00097976;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00058123;
            rise_capacitance : 0.00058118;
            fall_capacitance : 0.00058128;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.029772;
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
                    values ("0.28195, 0.31130, 0.38709, 0.58018, 1.0765, 2.3852, 5.8728", \
                        "0.28687, 0.31621, 0.39196, 0.58509, 1.0816, 2.3903, 5.8778", \
                        "0.29874, 0.32800, 0.40350, 0.59638, 1.0932, 2.4022, 5.8898", \
                        "0.32501, 0.35383, 0.42827, 0.62012, 1.1178, 2.4283, 5.9167", \
                        "0.38635, 0.41453, 0.48781, 0.67858, 1.1773, 2.4905, 5.9808", \
                        "0.53181, 0.56039, 0.63347, 0.82322, 1.3217, 2.6378, 6.1312", \
                        "0.96804, 1.0122, 1.1105, 1.3053, 1.7552, 2.9700, 6.4709");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.49381, 0.54958, 0.67965, 0.96931, 1.6103, 3.0336, 6.2233", \
                        "0.49913, 0.55496, 0.68511, 0.97481, 1.6158, 3.0390, 6.2286", \
                        "0.51301, 0.56885, 0.69915, 0.98896, 1.6298, 3.0529, 6.2425", \
                        "0.54790, 0.60362, 0.73405, 1.0242, 1.6652, 3.0882, 6.2778", \
                        "0.63209, 0.68758, 0.81785, 1.1090, 1.7509, 3.1741, 6.3636", \
                        "0.81854, 0.87390, 1.0047, 1.2981, 1.9425, 3.3668, 6.5566", \
                        "1.1690, 1.2266, 1.3627, 1.6624, 2.3157, 3.7489, 6.9460");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11845, 0.14745, 0.22580, 0.43670, 1.0024, 2.5147, 6.5540", \
                        "0.11854, 0.14731, 0.22580, 0.43676, 1.0024, 2.5147, 6.5540", \
                        "0.11834, 0.14753, 0.22589, 0.43668, 1.0024, 2.5147, 6.5541", \
                        "0.11859, 0.14732, 0.22589, 0.43676, 1.0024, 2.5147, 6.5541", \
                        "0.11840, 0.14738, 0.22590, 0.43685, 1.0023, 2.5147, 6.5540", \
                        "0.12134, 0.14975, 0.22687, 0.43681, 1.0025, 2.5148, 6.5540", \
                        "0.18350, 0.21357, 0.28037, 0.44709, 1.0034, 2.5148, 6.5541");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.31970, 0.37167, 0.49531, 0.77253, 1.3666, 2.6233, 5.3137", \
                        "0.31990, 0.37160, 0.49550, 0.77262, 1.3666, 2.6234, 5.3136", \
                        "0.31960, 0.37161, 0.49553, 0.77281, 1.3667, 2.6234, 5.3138", \
                        "0.32027, 0.37183, 0.49564, 0.77275, 1.3668, 2.6233, 5.3138", \
                        "0.31946, 0.37157, 0.49530, 0.77255, 1.3665, 2.6232, 5.3136", \
                        "0.36288, 0.39765, 0.49537, 0.77265, 1.3665, 2.6233, 5.3137", \
                        "0.42645, 0.47959, 0.59221, 0.81669, 1.3715, 2.6261, 5.3152");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021155, 0.022954, 0.027550, 0.040816, 0.074721, 0.16300, 0.38547", \
                        "0.021138, 0.022905, 0.027455, 0.040746, 0.074631, 0.16294, 0.38543", \
                        "0.021301, 0.023022, 0.027551, 0.040537, 0.074505, 0.16284, 0.38543", \
                        "0.022171, 0.023875, 0.028372, 0.040348, 0.074429, 0.16296, 0.38578", \
                        "0.025497, 0.027200, 0.031701, 0.043620, 0.075679, 0.16457, 0.38795", \
                        "0.033034, 0.035055, 0.040093, 0.052553, 0.084410, 0.17028, 0.39485", \
                        "0.047700, 0.050415, 0.056983, 0.071991, 0.10620, 0.19062, 0.41183");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017245, 0.016281, 0.013595, 0.0061424, -0.014163, -0.068484, -0.21362", \
                        "0.017122, 0.016152, 0.013481, 0.0060067, -0.014313, -0.068582, -0.21374", \
                        "0.016914, 0.015978, 0.013280, 0.0058203, -0.014453, -0.068786, -0.21397", \
                        "0.016713, 0.015750, 0.013072, 0.0056071, -0.014676, -0.069005, -0.21413", \
                        "0.016529, 0.015557, 0.012862, 0.0054082, -0.014850, -0.069164, -0.21429", \
                        "0.016363, 0.015375, 0.012667, 0.0052303, -0.014984, -0.069285, -0.21440", \
                        "0.016276, 0.015268, 0.012532, 0.0050922, -0.015079, -0.069327, -0.21443");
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
                    values ("0.28195, 0.31130, 0.38709, 0.58018, 1.0765, 2.3852, 5.8728", \
                        "0.28687, 0.31621, 0.39196, 0.58509, 1.0816, 2.3903, 5.8778", \
                        "0.29874, 0.32800, 0.40350, 0.59638, 1.0932, 2.4022, 5.8898", \
                        "0.32501, 0.35383, 0.42827, 0.62012, 1.1178, 2.4283, 5.9167", \
                        "0.38635, 0.41453, 0.48781, 0.67858, 1.1773, 2.4905, 5.9808", \
                        "0.53181, 0.56039, 0.63347, 0.82322, 1.3217, 2.6378, 6.1312", \
                        "0.83233, 0.86318, 0.94099, 1.1386, 1.6462, 2.9700, 6.4709");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.49381, 0.54958, 0.67965, 0.96931, 1.6103, 3.0336, 6.2233", \
                        "0.49913, 0.55496, 0.68511, 0.97481, 1.6158, 3.0390, 6.2286", \
                        "0.51301, 0.56885, 0.69915, 0.98896, 1.6298, 3.0529, 6.2425", \
                        "0.54790, 0.60362, 0.73405, 1.0242, 1.6652, 3.0882, 6.2778", \
                        "0.63209, 0.68758, 0.81785, 1.1090, 1.7509, 3.1741, 6.3636", \
                        "0.81854, 0.87390, 1.0047, 1.2981, 1.9425, 3.3668, 6.5566", \
                        "1.1690, 1.2266, 1.3627, 1.6624, 2.3157, 3.7489, 6.9460");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11845, 0.14745, 0.22580, 0.43670, 1.0024, 2.5147, 6.5540", \
                        "0.11854, 0.14731, 0.22580, 0.43676, 1.0024, 2.5147, 6.5540", \
                        "0.11834, 0.14753, 0.22589, 0.43668, 1.0024, 2.5147, 6.5541", \
                        "0.11859, 0.14732, 0.22589, 0.43676, 1.0024, 2.5147, 6.5541", \
                        "0.11840, 0.14738, 0.22590, 0.43685, 1.0023, 2.5147, 6.5540", \
                        "0.12105, 0.14975, 0.22687, 0.43681, 1.0025, 2.5148, 6.5540", \
                        "0.12657, 0.15545, 0.23232, 0.44137, 1.0034, 2.5148, 6.5541");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.31970, 0.37167, 0.49531, 0.77253, 1.3666, 2.6233, 5.3137", \
                        "0.31990, 0.37160, 0.49550, 0.77259, 1.3666, 2.6234, 5.3136", \
                        "0.31950, 0.37161, 0.49539, 0.77245, 1.3666, 2.6233, 5.3138", \
                        "0.31960, 0.37156, 0.49536, 0.77240, 1.3666, 2.6233, 5.3138", \
                        "0.31946, 0.37157, 0.49530, 0.77255, 1.3665, 2.6232, 5.3136", \
                        "0.31934, 0.37146, 0.49537, 0.77265, 1.3665, 2.6233, 5.3137", \
                        "0.32948, 0.38245, 0.50742, 0.78273, 1.3715, 2.6261, 5.3152");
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
                    values ("0.15813, 0.18300, 0.24775, 0.41534, 0.85475, 2.0216, 5.1342", \
                        "0.16457, 0.18920, 0.25360, 0.42107, 0.86081, 2.0280, 5.1408", \
                        "0.17955, 0.20392, 0.26794, 0.43525, 0.87538, 2.0432, 5.1564", \
                        "0.21574, 0.23983, 0.30346, 0.47082, 0.91161, 2.0803, 5.1942", \
                        "0.30858, 0.33250, 0.39575, 0.56279, 1.0040, 2.1738, 5.2885", \
                        "0.52707, 0.55360, 0.61850, 0.78691, 1.2291, 2.4002, 5.5164", \
                        "0.96804, 1.0122, 1.1105, 1.3053, 1.7552, 2.9305, 6.0495");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.36175, 0.41657, 0.54587, 0.83764, 1.4829, 2.9103, 6.1032", \
                        "0.35736, 0.41272, 0.54267, 0.83486, 1.4804, 2.9078, 6.1008", \
                        "0.34957, 0.40580, 0.53699, 0.83032, 1.4766, 2.9044, 6.0976", \
                        "0.33897, 0.39592, 0.52869, 0.82375, 1.4710, 2.8993, 6.0924", \
                        "0.33232, 0.38835, 0.52078, 0.81625, 1.4631, 2.8895, 6.0808", \
                        "0.34969, 0.40862, 0.53751, 0.82213, 1.4626, 2.8809, 6.0617", \
                        "0.32475, 0.39820, 0.55805, 0.88079, 1.5048, 2.8991, 6.0556");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10398, 0.13335, 0.21221, 0.42143, 0.98001, 2.4721, 6.4567", \
                        "0.10391, 0.13337, 0.21219, 0.42140, 0.97994, 2.4721, 6.4568", \
                        "0.10386, 0.13322, 0.21198, 0.42132, 0.98001, 2.4721, 6.4567", \
                        "0.10380, 0.13340, 0.21209, 0.42139, 0.98002, 2.4721, 6.4567", \
                        "0.10410, 0.13348, 0.21209, 0.42147, 0.97998, 2.4721, 6.4567", \
                        "0.12134, 0.14576, 0.21600, 0.42141, 0.98011, 2.4722, 6.4568", \
                        "0.18350, 0.21357, 0.28037, 0.44709, 0.98021, 2.4722, 6.4569");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.31906, 0.37099, 0.49506, 0.77251, 1.3666, 2.6233, 5.3136", \
                        "0.31927, 0.37125, 0.49521, 0.77262, 1.3666, 2.6233, 5.3135", \
                        "0.31960, 0.37151, 0.49553, 0.77281, 1.3667, 2.6234, 5.3135", \
                        "0.32027, 0.37183, 0.49564, 0.77275, 1.3668, 2.6233, 5.3136", \
                        "0.31395, 0.36374, 0.48996, 0.76971, 1.3649, 2.6221, 5.3128", \
                        "0.36288, 0.39765, 0.49360, 0.75076, 1.3507, 2.6143, 5.3076", \
                        "0.42645, 0.47959, 0.59221, 0.81669, 1.3353, 2.5748, 5.2865");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.25315, 0.28198, 0.35563, 0.54347, 1.0348, 2.3414, 5.8283", \
                        "0.25830, 0.28699, 0.36065, 0.54855, 1.0400, 2.3466, 5.8336", \
                        "0.27078, 0.29923, 0.37229, 0.56039, 1.0526, 2.3596, 5.8468", \
                        "0.30144, 0.32924, 0.40151, 0.58979, 1.0838, 2.3925, 5.8804", \
                        "0.38076, 0.40835, 0.48014, 0.66809, 1.1632, 2.4742, 5.9636", \
                        "0.56358, 0.59132, 0.66324, 0.85061, 1.3451, 2.6573, 6.1487", \
                        "0.94288, 0.97301, 1.0491, 1.2435, 1.7458, 3.0636, 6.5595");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.39515, 0.44924, 0.57681, 0.86567, 1.5079, 2.9326, 6.1235", \
                        "0.40029, 0.45448, 0.58218, 0.87122, 1.5135, 2.9383, 6.1293", \
                        "0.41382, 0.46812, 0.59631, 0.88594, 1.5286, 2.9536, 6.1446", \
                        "0.45144, 0.50618, 0.63553, 0.92676, 1.5706, 2.9960, 6.1871", \
                        "0.55465, 0.60988, 0.74095, 1.0350, 1.6811, 3.1075, 6.2993", \
                        "0.81563, 0.87095, 1.0029, 1.2998, 1.9500, 3.3794, 6.5719", \
                        "1.4317, 1.4874, 1.6201, 1.9195, 2.5751, 4.0108, 7.2081");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11837, 0.14759, 0.22581, 0.43677, 1.0023, 2.5146, 6.5540", \
                        "0.11854, 0.14735, 0.22590, 0.43676, 1.0024, 2.5147, 6.5541", \
                        "0.11846, 0.14727, 0.22590, 0.43679, 1.0024, 2.5147, 6.5541", \
                        "0.11843, 0.14732, 0.22593, 0.43669, 1.0024, 2.5147, 6.5541", \
                        "0.11857, 0.14749, 0.22584, 0.43671, 1.0024, 2.5147, 6.5541", \
                        "0.11959, 0.14843, 0.22602, 0.43690, 1.0024, 2.5148, 6.5542", \
                        "0.12325, 0.15231, 0.22971, 0.43938, 1.0026, 2.5149, 6.5541");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.31999, 0.37188, 0.49578, 0.77300, 1.3671, 2.6237, 5.3141", \
                        "0.32013, 0.37204, 0.49597, 0.77309, 1.3671, 2.6238, 5.3138", \
                        "0.31989, 0.37200, 0.49584, 0.77302, 1.3671, 2.6238, 5.3139", \
                        "0.32023, 0.37208, 0.49600, 0.77310, 1.3671, 2.6237, 5.3140", \
                        "0.32037, 0.37239, 0.49637, 0.77348, 1.3673, 2.6238, 5.3140", \
                        "0.32144, 0.37318, 0.49723, 0.77403, 1.3676, 2.6239, 5.3140", \
                        "0.32833, 0.37861, 0.50078, 0.77645, 1.3691, 2.6247, 5.3147");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019836, 0.021813, 0.026857, 0.039643, 0.073101, 0.16127, 0.38394", \
                        "0.019873, 0.021835, 0.026874, 0.039671, 0.073143, 0.16132, 0.38403", \
                        "0.020036, 0.021973, 0.026951, 0.039778, 0.073328, 0.16157, 0.38436", \
                        "0.020721, 0.022588, 0.027502, 0.040375, 0.074133, 0.16257, 0.38557", \
                        "0.023564, 0.025431, 0.030309, 0.043191, 0.077106, 0.16583, 0.38925", \
                        "0.031204, 0.033093, 0.038033, 0.050904, 0.084805, 0.17379, 0.39814", \
                        "0.047117, 0.049183, 0.054394, 0.067705, 0.10221, 0.19195, 0.41825");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0097404, 0.0087420, 0.0059900, -0.0015484, -0.021857, -0.076181, -0.22131", \
                        "0.0096946, 0.0086946, 0.0059456, -0.0015924, -0.021895, -0.076221, -0.22135", \
                        "0.0096246, 0.0086325, 0.0058833, -0.0016428, -0.021938, -0.076261, -0.22138", \
                        "0.0095459, 0.0085453, 0.0058057, -0.0016920, -0.021965, -0.076273, -0.22139", \
                        "0.0094774, 0.0084752, 0.0057398, -0.0017252, -0.021942, -0.076213, -0.22131", \
                        "0.0096499, 0.0086249, 0.0058627, -0.0015979, -0.021768, -0.075997, -0.22104", \
                        "0.010389, 0.0093413, 0.0065313, -0.00098464, -0.021157, -0.075322, -0.22034");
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
                    values ("0.17155, 0.19658, 0.26121, 0.42826, 0.86705, 2.0336, 5.1459", \
                        "0.17677, 0.20173, 0.26620, 0.43329, 0.87233, 2.0391, 5.1515", \
                        "0.18914, 0.21377, 0.27794, 0.44525, 0.88502, 2.0523, 5.1652", \
                        "0.22014, 0.24437, 0.30815, 0.47563, 0.91643, 2.0848, 5.1983", \
                        "0.28987, 0.31364, 0.37657, 0.54318, 0.98410, 2.1535, 5.2678", \
                        "0.42784, 0.45199, 0.51565, 0.68301, 1.1247, 2.2955, 5.4112", \
                        "0.70006, 0.72573, 0.79234, 0.96605, 1.4191, 2.6004, 5.7226");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.39515, 0.44924, 0.57681, 0.86567, 1.5079, 2.9326, 6.1235", \
                        "0.40029, 0.45448, 0.58218, 0.87122, 1.5135, 2.9383, 6.1293", \
                        "0.41382, 0.46812, 0.59631, 0.88594, 1.5286, 2.9536, 6.1446", \
                        "0.45144, 0.50618, 0.63553, 0.92676, 1.5706, 2.9960, 6.1871", \
                        "0.55465, 0.60988, 0.74095, 1.0350, 1.6811, 3.1075, 6.2993", \
                        "0.81563, 0.87095, 1.0029, 1.2998, 1.9500, 3.3794, 6.5719", \
                        "1.4317, 1.4874, 1.6201, 1.9195, 2.5751, 4.0108, 7.2081");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10545, 0.13451, 0.21258, 0.42145, 0.98000, 2.4721, 6.4567", \
                        "0.10546, 0.13451, 0.21258, 0.42143, 0.98002, 2.4721, 6.4567", \
                        "0.10509, 0.13452, 0.21257, 0.42145, 0.97998, 2.4720, 6.4567", \
                        "0.10525, 0.13448, 0.21254, 0.42145, 0.98001, 2.4721, 6.4568", \
                        "0.10546, 0.13444, 0.21237, 0.42133, 0.98004, 2.4721, 6.4568", \
                        "0.10830, 0.13697, 0.21444, 0.42217, 0.98005, 2.4722, 6.4568", \
                        "0.11170, 0.14014, 0.21773, 0.42621, 0.98254, 2.4722, 6.4568");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.31999, 0.37188, 0.49578, 0.77300, 1.3671, 2.6237, 5.3141", \
                        "0.32013, 0.37204, 0.49597, 0.77309, 1.3671, 2.6238, 5.3138", \
                        "0.31989, 0.37200, 0.49584, 0.77302, 1.3671, 2.6238, 5.3139", \
                        "0.32023, 0.37208, 0.49600, 0.77310, 1.3671, 2.6237, 5.3140", \
                        "0.32037, 0.37239, 0.49637, 0.77348, 1.3673, 2.6238, 5.3140", \
                        "0.32144, 0.37318, 0.49723, 0.77403, 1.3676, 2.6239, 5.3140", \
                        "0.32833, 0.37861, 0.50078, 0.77645, 1.3691, 2.6247, 5.3147");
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
                    values ("0.25315, 0.28198, 0.35563, 0.54347, 1.0348, 2.3414, 5.8283", \
                        "0.25830, 0.28699, 0.36065, 0.54855, 1.0400, 2.3466, 5.8336", \
                        "0.27078, 0.29923, 0.37229, 0.56039, 1.0526, 2.3596, 5.8468", \
                        "0.30144, 0.32924, 0.40151, 0.58979, 1.0838, 2.3925, 5.8804", \
                        "0.38076, 0.40835, 0.48014, 0.66809, 1.1632, 2.4742, 5.9636", \
                        "0.56358, 0.59132, 0.66324, 0.85061, 1.3451, 2.6573, 6.1487", \
                        "0.94288, 0.97301, 1.0491, 1.2435, 1.7458, 3.0636, 6.5595");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.38356, 0.43732, 0.56456, 0.85361, 1.4966, 2.9222, 6.1137", \
                        "0.38932, 0.44319, 0.57050, 0.85954, 1.5025, 2.9281, 6.1197", \
                        "0.40375, 0.45786, 0.58569, 0.87515, 1.5183, 2.9440, 6.1355", \
                        "0.44257, 0.49731, 0.62653, 0.91763, 1.5615, 2.9875, 6.1792", \
                        "0.54753, 0.60273, 0.73365, 1.0275, 1.6735, 3.1002, 6.2923", \
                        "0.81006, 0.86525, 0.99691, 1.2936, 1.9434, 3.3725, 6.5652", \
                        "1.4269, 1.4824, 1.6149, 1.9141, 2.5693, 4.0046, 7.2015");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11837, 0.14759, 0.22581, 0.43677, 1.0023, 2.5146, 6.5540", \
                        "0.11854, 0.14735, 0.22590, 0.43676, 1.0024, 2.5147, 6.5541", \
                        "0.11846, 0.14727, 0.22590, 0.43679, 1.0024, 2.5147, 6.5541", \
                        "0.11843, 0.14732, 0.22593, 0.43669, 1.0024, 2.5147, 6.5541", \
                        "0.11857, 0.14749, 0.22584, 0.43671, 1.0024, 2.5147, 6.5541", \
                        "0.11959, 0.14843, 0.22602, 0.43690, 1.0024, 2.5148, 6.5542", \
                        "0.12325, 0.15231, 0.22971, 0.43938, 1.0026, 2.5149, 6.5541");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.31811, 0.37032, 0.49456, 0.77196, 1.3662, 2.6229, 5.3134", \
                        "0.31835, 0.37044, 0.49454, 0.77191, 1.3661, 2.6229, 5.3134", \
                        "0.31811, 0.37043, 0.49441, 0.77190, 1.3661, 2.6229, 5.3135", \
                        "0.31839, 0.37055, 0.49450, 0.77191, 1.3662, 2.6229, 5.3132", \
                        "0.31846, 0.37061, 0.49474, 0.77220, 1.3662, 2.6229, 5.3133", \
                        "0.31914, 0.37138, 0.49557, 0.77268, 1.3665, 2.6231, 5.3132", \
                        "0.32658, 0.37690, 0.49907, 0.77501, 1.3680, 2.6239, 5.3137");
                }
            }
        }
    }
}
