/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ff_027C_1v95") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.031748;
        leakage_power () {
            value : 0.040049;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.046700;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.028900;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.034597;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.027946;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.035551;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.016797;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.023448;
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
            capacitance : 0.0066551;
            rise_capacitance : 0.0066554;
            fall_capacitance : 0.0066548;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0063554;
            rise_capacitance : 0.0063553;
            fall_capacitance : 0.0063556;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0050866;
            rise_capacitance : 0.0050890;
            fall_capacitance : 0.0050843;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.11543;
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
                    values ("0.044747, 0.052474, 0.072383, 0.12395, 0.25927, 0.61860, 1.5769", \
                        "0.048415, 0.056078, 0.075800, 0.12727, 0.26275, 0.62213, 1.5806", \
                        "0.058377, 0.065836, 0.085279, 0.13654, 0.27209, 0.63179, 1.5905", \
                        "0.079427, 0.089202, 0.11055, 0.16126, 0.29641, 0.65630, 1.6152", \
                        "0.11099, 0.12590, 0.15852, 0.22264, 0.35764, 0.71676, 1.6757", \
                        "0.16825, 0.18850, 0.23465, 0.32930, 0.50291, 0.86139, 1.8186", \
                        "0.28725, 0.31427, 0.37538, 0.50427, 0.75616, 1.2027, 2.1546");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028193, 0.032819, 0.042809, 0.063626, 0.10993, 0.22645, 0.53638", \
                        "0.030262, 0.035037, 0.045283, 0.066328, 0.11275, 0.22930, 0.53903", \
                        "0.035423, 0.041571, 0.053600, 0.075851, 0.12274, 0.23931, 0.54918", \
                        "0.037894, 0.046925, 0.065328, 0.096087, 0.14645, 0.26303, 0.57268", \
                        "0.030084, 0.042360, 0.068516, 0.11687, 0.19195, 0.31630, 0.62522", \
                        "-0.0015392, 0.015016, 0.050452, 0.11938, 0.23816, 0.42235, 0.74489", \
                        "-0.091617, -0.068723, -0.019383, 0.076711, 0.25020, 0.53852, 0.99944");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023273, 0.033155, 0.060174, 0.13343, 0.32885, 0.85075, 2.2446", \
                        "0.023277, 0.033160, 0.060204, 0.13321, 0.32894, 0.85082, 2.2445", \
                        "0.023676, 0.033378, 0.060274, 0.13334, 0.32896, 0.85082, 2.2445", \
                        "0.033694, 0.042475, 0.065199, 0.13354, 0.32875, 0.85070, 2.2446", \
                        "0.053376, 0.066541, 0.095095, 0.15391, 0.33085, 0.85069, 2.2446", \
                        "0.088081, 0.10565, 0.14599, 0.22593, 0.38072, 0.85395, 2.2445", \
                        "0.15969, 0.17952, 0.22863, 0.33985, 0.54984, 0.96044, 2.2467");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014345, 0.018314, 0.027321, 0.048160, 0.10249, 0.25434, 0.66749", \
                        "0.015389, 0.019244, 0.028032, 0.048542, 0.10264, 0.25438, 0.66736", \
                        "0.022630, 0.025952, 0.033093, 0.051081, 0.10347, 0.25449, 0.66748", \
                        "0.036816, 0.042328, 0.051980, 0.066797, 0.10907, 0.25500, 0.66743", \
                        "0.057447, 0.065970, 0.083018, 0.10925, 0.14754, 0.26543, 0.66761", \
                        "0.094117, 0.10516, 0.12937, 0.17452, 0.24112, 0.35053, 0.68591", \
                        "0.16962, 0.18365, 0.21556, 0.27904, 0.38946, 0.56174, 0.86451");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015691, 0.017398, 0.021872, 0.033488, 0.063940, 0.14480, 0.36046", \
                        "0.015682, 0.017369, 0.021802, 0.033394, 0.063869, 0.14477, 0.36042", \
                        "0.015668, 0.017312, 0.021671, 0.033205, 0.063702, 0.14468, 0.36039", \
                        "0.015824, 0.017410, 0.021668, 0.033078, 0.063502, 0.14452, 0.36031", \
                        "0.016574, 0.018070, 0.022168, 0.033341, 0.063497, 0.14438, 0.36020", \
                        "0.019355, 0.020605, 0.024326, 0.035004, 0.064542, 0.14480, 0.36026", \
                        "0.027425, 0.028253, 0.031168, 0.040741, 0.068984, 0.14768, 0.36167");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0097642, -0.011242, -0.015337, -0.026543, -0.056717, -0.13742, -0.35302", \
                        "-0.0098491, -0.011334, -0.015414, -0.026590, -0.056738, -0.13743, -0.35301", \
                        "-0.0097634, -0.011318, -0.015453, -0.026631, -0.056759, -0.13744, -0.35302", \
                        "-0.0092077, -0.010911, -0.015245, -0.026554, -0.056725, -0.13743, -0.35301", \
                        "-0.0076820, -0.0095465, -0.014244, -0.025995, -0.056441, -0.13728, -0.35294", \
                        "-0.0041560, -0.0061567, -0.011234, -0.023825, -0.055175, -0.13659, -0.35258", \
                        "0.0042952, 0.0020603, -0.0035326, -0.017208, -0.050531, -0.13382, -0.35106");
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
                    values ("0.044747, 0.052474, 0.072383, 0.12395, 0.25927, 0.61860, 1.5769", \
                        "0.048415, 0.056078, 0.075800, 0.12727, 0.26275, 0.62213, 1.5806", \
                        "0.058377, 0.065836, 0.085279, 0.13654, 0.27209, 0.63179, 1.5905", \
                        "0.079427, 0.089202, 0.11055, 0.16126, 0.29641, 0.65630, 1.6152", \
                        "0.11099, 0.12590, 0.15852, 0.22264, 0.35764, 0.71676, 1.6757", \
                        "0.16825, 0.18850, 0.23465, 0.32930, 0.50291, 0.86139, 1.8185", \
                        "0.28725, 0.31427, 0.37538, 0.50427, 0.75616, 1.2027, 2.1546");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028188, 0.032815, 0.042804, 0.063621, 0.10993, 0.22645, 0.53638", \
                        "0.030257, 0.035036, 0.045278, 0.066324, 0.11275, 0.22930, 0.53902", \
                        "0.035423, 0.041571, 0.053599, 0.075849, 0.12274, 0.23931, 0.54915", \
                        "0.037894, 0.046925, 0.065327, 0.096086, 0.14645, 0.26303, 0.57268", \
                        "0.030084, 0.042360, 0.068516, 0.11687, 0.19195, 0.31630, 0.62522", \
                        "-0.0015396, 0.015016, 0.050452, 0.11938, 0.23816, 0.42235, 0.74489", \
                        "-0.091617, -0.068724, -0.019383, 0.076711, 0.25020, 0.53852, 0.99940");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023273, 0.033154, 0.060174, 0.13343, 0.32885, 0.85075, 2.2445", \
                        "0.023277, 0.033159, 0.060204, 0.13321, 0.32894, 0.85082, 2.2445", \
                        "0.023675, 0.033356, 0.060274, 0.13332, 0.32896, 0.85081, 2.2445", \
                        "0.033694, 0.042473, 0.065199, 0.13354, 0.32875, 0.85069, 2.2446", \
                        "0.053375, 0.066539, 0.095094, 0.15391, 0.33085, 0.85066, 2.2446", \
                        "0.088078, 0.10565, 0.14599, 0.22593, 0.38072, 0.85395, 2.2444", \
                        "0.15968, 0.17952, 0.22863, 0.33985, 0.54984, 0.96044, 2.2467");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014333, 0.018313, 0.027319, 0.048159, 0.10249, 0.25434, 0.66749", \
                        "0.015387, 0.019244, 0.028032, 0.048542, 0.10264, 0.25438, 0.66735", \
                        "0.022630, 0.025952, 0.033093, 0.051081, 0.10347, 0.25449, 0.66741", \
                        "0.036816, 0.042328, 0.051980, 0.066797, 0.10907, 0.25500, 0.66743", \
                        "0.057447, 0.065970, 0.083018, 0.10925, 0.14754, 0.26543, 0.66761", \
                        "0.094117, 0.10516, 0.12937, 0.17452, 0.24112, 0.35053, 0.68591", \
                        "0.16962, 0.18365, 0.21556, 0.27904, 0.38946, 0.56174, 0.86379");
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
                    values ("0.044731, 0.052457, 0.072367, 0.12394, 0.25926, 0.61859, 1.5769", \
                        "0.048403, 0.056064, 0.075788, 0.12726, 0.26269, 0.62212, 1.5806", \
                        "0.058370, 0.065832, 0.085269, 0.13653, 0.27209, 0.63178, 1.5905", \
                        "0.079424, 0.089199, 0.11055, 0.16126, 0.29641, 0.65630, 1.6152", \
                        "0.11099, 0.12590, 0.15852, 0.22264, 0.35764, 0.71676, 1.6757", \
                        "0.16825, 0.18850, 0.23465, 0.32930, 0.50291, 0.86139, 1.8186", \
                        "0.28725, 0.31427, 0.37538, 0.50424, 0.75616, 1.2027, 2.1546");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028193, 0.032819, 0.042809, 0.063626, 0.10993, 0.22643, 0.53638", \
                        "0.030262, 0.035037, 0.045283, 0.066328, 0.11275, 0.22930, 0.53903", \
                        "0.035423, 0.041570, 0.053600, 0.075851, 0.12274, 0.23931, 0.54918", \
                        "0.037893, 0.046925, 0.065328, 0.096087, 0.14645, 0.26303, 0.57268", \
                        "0.030084, 0.042360, 0.068516, 0.11687, 0.19195, 0.31630, 0.62522", \
                        "-0.0015392, 0.015016, 0.050452, 0.11938, 0.23816, 0.42235, 0.74488", \
                        "-0.091618, -0.068723, -0.019383, 0.076711, 0.25020, 0.53852, 0.99944");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023272, 0.033155, 0.060174, 0.13341, 0.32884, 0.85073, 2.2446", \
                        "0.023276, 0.033160, 0.060203, 0.13321, 0.32888, 0.85082, 2.2445", \
                        "0.023676, 0.033378, 0.060207, 0.13334, 0.32896, 0.85082, 2.2445", \
                        "0.033691, 0.042475, 0.065183, 0.13353, 0.32874, 0.85070, 2.2446", \
                        "0.053376, 0.066541, 0.095095, 0.15391, 0.33085, 0.85069, 2.2446", \
                        "0.088081, 0.10565, 0.14599, 0.22593, 0.38072, 0.85395, 2.2445", \
                        "0.15969, 0.17952, 0.22862, 0.33973, 0.54984, 0.96044, 2.2466");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014345, 0.018314, 0.027321, 0.048160, 0.10249, 0.25432, 0.66749", \
                        "0.015389, 0.019244, 0.028023, 0.048541, 0.10264, 0.25438, 0.66736", \
                        "0.022629, 0.025951, 0.033093, 0.051081, 0.10346, 0.25449, 0.66748", \
                        "0.036815, 0.042327, 0.051979, 0.066797, 0.10906, 0.25500, 0.66743", \
                        "0.057447, 0.065970, 0.083018, 0.10925, 0.14754, 0.26543, 0.66761", \
                        "0.094117, 0.10516, 0.12937, 0.17452, 0.24112, 0.35052, 0.68590", \
                        "0.16962, 0.18365, 0.21556, 0.27904, 0.38945, 0.56174, 0.86451");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040834, 0.048614, 0.068512, 0.11998, 0.25524, 0.61443, 1.5726", \
                        "0.044928, 0.052560, 0.072292, 0.12377, 0.25914, 0.61848, 1.5769", \
                        "0.055475, 0.062960, 0.082408, 0.13366, 0.26921, 0.62879, 1.5874", \
                        "0.076828, 0.086874, 0.10869, 0.15944, 0.29465, 0.65447, 1.6133", \
                        "0.10905, 0.12410, 0.15707, 0.22159, 0.35659, 0.71576, 1.6747", \
                        "0.16727, 0.18776, 0.23391, 0.32869, 0.50248, 0.86096, 1.8181", \
                        "0.28707, 0.31412, 0.37516, 0.50404, 0.75599, 1.2026, 2.1545");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034225, 0.039046, 0.049246, 0.070176, 0.11651, 0.23296, 0.54291", \
                        "0.035584, 0.040508, 0.050889, 0.071987, 0.11839, 0.23485, 0.54484", \
                        "0.040352, 0.046337, 0.057919, 0.079952, 0.12675, 0.24328, 0.55307", \
                        "0.041451, 0.050687, 0.068903, 0.099019, 0.14891, 0.26551, 0.57516", \
                        "0.031642, 0.044169, 0.070751, 0.11920, 0.19370, 0.31771, 0.62665", \
                        "-0.0010575, 0.015630, 0.051281, 0.12061, 0.23950, 0.42327, 0.74561", \
                        "-0.091425, -0.068566, -0.019109, 0.077141, 0.25094, 0.53910, 0.99973");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023004, 0.032902, 0.060087, 0.13336, 0.32879, 0.85065, 2.2445", \
                        "0.023034, 0.032973, 0.060157, 0.13341, 0.32893, 0.85081, 2.2445", \
                        "0.023841, 0.033412, 0.060252, 0.13342, 0.32883, 0.85080, 2.2446", \
                        "0.034708, 0.043606, 0.065969, 0.13387, 0.32894, 0.85080, 2.2443", \
                        "0.054313, 0.067584, 0.096038, 0.15448, 0.33084, 0.85063, 2.2446", \
                        "0.088828, 0.10628, 0.14657, 0.22639, 0.38124, 0.85373, 2.2443", \
                        "0.15996, 0.17977, 0.22887, 0.33986, 0.55001, 0.96067, 2.2469");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015745, 0.019456, 0.028058, 0.048460, 0.10255, 0.25433, 0.66743", \
                        "0.016374, 0.020027, 0.028470, 0.048704, 0.10261, 0.25435, 0.66748", \
                        "0.022487, 0.025478, 0.032318, 0.050669, 0.10326, 0.25445, 0.66745", \
                        "0.037735, 0.042846, 0.051572, 0.065457, 0.10840, 0.25497, 0.66746", \
                        "0.058137, 0.066780, 0.083705, 0.10897, 0.14653, 0.26512, 0.66761", \
                        "0.094180, 0.10535, 0.12974, 0.17501, 0.24111, 0.34971, 0.68563", \
                        "0.16949, 0.18360, 0.21552, 0.27930, 0.38983, 0.56137, 0.86429");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011571, 0.013289, 0.017772, 0.029360, 0.059774, 0.14061, 0.35624", \
                        "0.011529, 0.013223, 0.017656, 0.029238, 0.059696, 0.14058, 0.35623", \
                        "0.011478, 0.013123, 0.017490, 0.029030, 0.059526, 0.14048, 0.35619", \
                        "0.011618, 0.013202, 0.017466, 0.028880, 0.059309, 0.14032, 0.35611", \
                        "0.012384, 0.013872, 0.017964, 0.029135, 0.059295, 0.14018, 0.35599", \
                        "0.015184, 0.016429, 0.020143, 0.030812, 0.060342, 0.14060, 0.35605", \
                        "0.023243, 0.024068, 0.026980, 0.036548, 0.064787, 0.14348, 0.35746");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0055623, -0.0070505, -0.011144, -0.022346, -0.052513, -0.13322, -0.34879", \
                        "-0.0056329, -0.0071315, -0.011216, -0.022392, -0.052534, -0.13323, -0.34880", \
                        "-0.0055109, -0.0070780, -0.011229, -0.022417, -0.052549, -0.13323, -0.34881", \
                        "-0.0049419, -0.0066497, -0.010991, -0.022314, -0.052502, -0.13321, -0.34880", \
                        "-0.0034342, -0.0052978, -0.0099964, -0.021751, -0.052207, -0.13305, -0.34872", \
                        "0.000083304, -0.0019212, -0.0070011, -0.019591, -0.050945, -0.13236, -0.34837", \
                        "0.0085310, 0.0062934, 0.00069616, -0.012983, -0.046308, -0.12960, -0.34683");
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
                    values ("0.040834, 0.048614, 0.068512, 0.11998, 0.25524, 0.61443, 1.5726", \
                        "0.044928, 0.052560, 0.072292, 0.12377, 0.25914, 0.61848, 1.5769", \
                        "0.055475, 0.062960, 0.082408, 0.13366, 0.26921, 0.62879, 1.5874", \
                        "0.076828, 0.086874, 0.10869, 0.15944, 0.29465, 0.65447, 1.6133", \
                        "0.10905, 0.12410, 0.15707, 0.22159, 0.35659, 0.71576, 1.6747", \
                        "0.16727, 0.18776, 0.23391, 0.32869, 0.50248, 0.86096, 1.8181", \
                        "0.28707, 0.31412, 0.37516, 0.50404, 0.75599, 1.2026, 2.1545");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034225, 0.039046, 0.049242, 0.070176, 0.11651, 0.23296, 0.54290", \
                        "0.035584, 0.040508, 0.050889, 0.071987, 0.11839, 0.23485, 0.54484", \
                        "0.040351, 0.046337, 0.057919, 0.079952, 0.12675, 0.24328, 0.55307", \
                        "0.041451, 0.050687, 0.068903, 0.099019, 0.14891, 0.26551, 0.57516", \
                        "0.031642, 0.044169, 0.070751, 0.11920, 0.19370, 0.31771, 0.62665", \
                        "-0.0010575, 0.015630, 0.051281, 0.12061, 0.23950, 0.42327, 0.74561", \
                        "-0.091425, -0.068567, -0.019109, 0.077141, 0.25094, 0.53910, 0.99973");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023002, 0.032900, 0.060087, 0.13336, 0.32879, 0.85065, 2.2445", \
                        "0.023034, 0.032973, 0.060157, 0.13341, 0.32893, 0.85081, 2.2445", \
                        "0.023840, 0.033411, 0.060252, 0.13342, 0.32883, 0.85080, 2.2446", \
                        "0.034708, 0.043606, 0.065969, 0.13387, 0.32894, 0.85080, 2.2443", \
                        "0.054313, 0.067584, 0.096037, 0.15448, 0.33083, 0.85063, 2.2446", \
                        "0.088828, 0.10628, 0.14657, 0.22639, 0.38124, 0.85373, 2.2443", \
                        "0.15996, 0.17977, 0.22887, 0.33986, 0.55001, 0.96064, 2.2469");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015745, 0.019456, 0.028058, 0.048460, 0.10255, 0.25433, 0.66741", \
                        "0.016374, 0.020027, 0.028470, 0.048704, 0.10261, 0.25435, 0.66748", \
                        "0.022486, 0.025478, 0.032318, 0.050669, 0.10326, 0.25445, 0.66745", \
                        "0.037735, 0.042846, 0.051572, 0.065456, 0.10840, 0.25497, 0.66745", \
                        "0.058137, 0.066780, 0.083705, 0.10897, 0.14653, 0.26512, 0.66759", \
                        "0.094179, 0.10535, 0.12974, 0.17501, 0.24111, 0.34971, 0.68563", \
                        "0.16949, 0.18360, 0.21551, 0.27930, 0.38983, 0.56137, 0.86429");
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
                    values ("0.040833, 0.048613, 0.068511, 0.11998, 0.25524, 0.61443, 1.5726", \
                        "0.044927, 0.052559, 0.072292, 0.12377, 0.25914, 0.61848, 1.5769", \
                        "0.055475, 0.062960, 0.082408, 0.13366, 0.26921, 0.62879, 1.5874", \
                        "0.076828, 0.086874, 0.10869, 0.15944, 0.29465, 0.65446, 1.6133", \
                        "0.10905, 0.12410, 0.15707, 0.22159, 0.35659, 0.71576, 1.6747", \
                        "0.16727, 0.18776, 0.23391, 0.32869, 0.50248, 0.86096, 1.8181", \
                        "0.28707, 0.31412, 0.37516, 0.50404, 0.75598, 1.2026, 2.1545");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034224, 0.039046, 0.049246, 0.070175, 0.11650, 0.23295, 0.54291", \
                        "0.035584, 0.040507, 0.050888, 0.071986, 0.11839, 0.23485, 0.54484", \
                        "0.040352, 0.046337, 0.057919, 0.079951, 0.12675, 0.24328, 0.55306", \
                        "0.041451, 0.050686, 0.068903, 0.099018, 0.14891, 0.26550, 0.57516", \
                        "0.031642, 0.044169, 0.070751, 0.11920, 0.19370, 0.31771, 0.62665", \
                        "-0.0010575, 0.015630, 0.051280, 0.12061, 0.23950, 0.42327, 0.74560", \
                        "-0.091427, -0.068566, -0.019109, 0.077141, 0.25094, 0.53909, 0.99973");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023004, 0.032902, 0.060085, 0.13336, 0.32879, 0.85065, 2.2445", \
                        "0.023034, 0.032973, 0.060157, 0.13341, 0.32893, 0.85081, 2.2445", \
                        "0.023841, 0.033412, 0.060252, 0.13342, 0.32883, 0.85080, 2.2446", \
                        "0.034708, 0.043606, 0.065969, 0.13387, 0.32894, 0.85080, 2.2443", \
                        "0.054313, 0.067584, 0.096038, 0.15448, 0.33084, 0.85063, 2.2446", \
                        "0.088828, 0.10628, 0.14657, 0.22639, 0.38123, 0.85373, 2.2443", \
                        "0.15996, 0.17977, 0.22887, 0.33986, 0.55001, 0.96067, 2.2469");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015744, 0.019455, 0.028039, 0.048455, 0.10254, 0.25433, 0.66743", \
                        "0.016373, 0.020026, 0.028470, 0.048703, 0.10261, 0.25435, 0.66748", \
                        "0.022487, 0.025478, 0.032317, 0.050668, 0.10326, 0.25445, 0.66745", \
                        "0.037735, 0.042846, 0.051571, 0.065457, 0.10840, 0.25497, 0.66746", \
                        "0.058136, 0.066779, 0.083705, 0.10897, 0.14653, 0.26512, 0.66761", \
                        "0.094180, 0.10535, 0.12974, 0.17501, 0.24111, 0.34971, 0.68563", \
                        "0.16949, 0.18360, 0.21552, 0.27930, 0.38983, 0.56137, 0.86428");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095117, 0.10262, 0.12203, 0.17294, 0.30799, 0.66737, 1.6259", \
                        "0.098827, 0.10634, 0.12575, 0.17669, 0.31165, 0.67109, 1.6295", \
                        "0.11014, 0.11766, 0.13704, 0.18804, 0.32305, 0.68243, 1.6409", \
                        "0.13784, 0.14538, 0.16479, 0.21588, 0.35091, 0.71017, 1.6687", \
                        "0.18645, 0.19398, 0.21336, 0.26437, 0.39952, 0.75873, 1.7172", \
                        "0.26372, 0.27142, 0.29084, 0.34179, 0.47687, 0.83609, 1.7946", \
                        "0.40484, 0.41289, 0.43253, 0.48354, 0.61874, 0.97804, 1.9364");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061970, 0.066721, 0.076773, 0.097444, 0.14354, 0.26004, 0.56989", \
                        "0.065624, 0.070362, 0.080397, 0.10105, 0.14716, 0.26371, 0.57362", \
                        "0.076656, 0.081351, 0.091367, 0.11205, 0.15818, 0.27474, 0.58466", \
                        "0.10250, 0.10744, 0.11775, 0.13872, 0.18500, 0.30148, 0.61132", \
                        "0.14428, 0.15015, 0.16230, 0.18573, 0.23418, 0.35108, 0.66094", \
                        "0.21420, 0.22127, 0.23581, 0.26312, 0.31496, 0.43360, 0.74419", \
                        "0.34644, 0.35504, 0.37292, 0.40641, 0.46580, 0.58782, 0.89852");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024025, 0.033608, 0.060353, 0.13342, 0.32892, 0.85081, 2.2445", \
                        "0.023993, 0.033608, 0.060334, 0.13345, 0.32892, 0.85082, 2.2446", \
                        "0.024028, 0.033617, 0.060375, 0.13340, 0.32892, 0.85079, 2.2445", \
                        "0.024608, 0.034197, 0.060883, 0.13348, 0.32869, 0.85080, 2.2445", \
                        "0.028147, 0.036848, 0.062042, 0.13426, 0.32949, 0.85087, 2.2445", \
                        "0.036144, 0.044351, 0.067080, 0.13555, 0.32979, 0.85148, 2.2446", \
                        "0.049413, 0.059649, 0.082169, 0.14453, 0.33367, 0.85309, 2.2453");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016392, 0.020136, 0.028643, 0.048838, 0.10267, 0.25436, 0.66749", \
                        "0.016358, 0.020108, 0.028633, 0.048838, 0.10268, 0.25435, 0.66748", \
                        "0.016293, 0.020029, 0.028590, 0.048827, 0.10268, 0.25436, 0.66749", \
                        "0.017038, 0.020395, 0.028315, 0.048438, 0.10253, 0.25434, 0.66736", \
                        "0.022243, 0.025967, 0.034238, 0.053572, 0.10569, 0.25500, 0.66750", \
                        "0.029432, 0.033749, 0.043060, 0.062472, 0.11190, 0.25855, 0.66864", \
                        "0.041154, 0.046181, 0.057035, 0.078394, 0.12551, 0.26368, 0.67085");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027520, 0.029171, 0.033487, 0.044951, 0.075332, 0.15622, 0.37191", \
                        "0.027169, 0.028771, 0.033112, 0.044574, 0.074951, 0.15584, 0.37153", \
                        "0.026959, 0.028582, 0.032942, 0.044430, 0.074767, 0.15563, 0.37135", \
                        "0.027145, 0.028781, 0.033140, 0.044635, 0.075010, 0.15588, 0.37152", \
                        "0.028003, 0.029636, 0.033982, 0.045482, 0.075878, 0.15678, 0.37245", \
                        "0.030642, 0.032265, 0.036601, 0.048095, 0.078507, 0.15939, 0.37511", \
                        "0.037905, 0.039506, 0.043805, 0.055269, 0.085697, 0.16659, 0.38227");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0085587, 0.0070964, 0.0030685, -0.0080630, -0.038200, -0.11891, -0.33431", \
                        "0.0082141, 0.0067536, 0.0027221, -0.0083878, -0.038542, -0.11924, -0.33460", \
                        "0.0080456, 0.0065738, 0.0025420, -0.0085814, -0.038714, -0.11933, -0.33496", \
                        "0.0082266, 0.0067242, 0.0026566, -0.0084405, -0.038505, -0.11916, -0.33472", \
                        "0.0092925, 0.0077239, 0.0035714, -0.0075486, -0.037586, -0.11820, -0.33374", \
                        "0.012406, 0.010755, 0.0064880, -0.0047416, -0.034801, -0.11540, -0.33088", \
                        "0.020752, 0.018962, 0.014478, 0.0030578, -0.027114, -0.10774, -0.32324");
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
                    values ("0.095117, 0.10262, 0.12203, 0.17294, 0.30799, 0.66737, 1.6259", \
                        "0.098827, 0.10634, 0.12575, 0.17669, 0.31165, 0.67109, 1.6295", \
                        "0.11014, 0.11766, 0.13704, 0.18804, 0.32305, 0.68243, 1.6409", \
                        "0.13784, 0.14538, 0.16479, 0.21588, 0.35091, 0.71017, 1.6687", \
                        "0.18645, 0.19398, 0.21336, 0.26437, 0.39952, 0.75873, 1.7172", \
                        "0.26372, 0.27142, 0.29084, 0.34179, 0.47687, 0.83609, 1.7946", \
                        "0.40484, 0.41289, 0.43253, 0.48354, 0.61874, 0.97804, 1.9364");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052173, 0.057015, 0.067318, 0.088404, 0.13482, 0.25133, 0.56125", \
                        "0.056264, 0.061098, 0.071368, 0.092442, 0.13885, 0.25531, 0.56522", \
                        "0.066420, 0.071237, 0.081474, 0.10252, 0.14892, 0.26536, 0.57531", \
                        "0.086538, 0.091228, 0.10124, 0.12201, 0.16830, 0.28473, 0.59467", \
                        "0.10033, 0.10511, 0.11529, 0.13619, 0.18217, 0.29795, 0.60765", \
                        "0.097756, 0.10270, 0.11319, 0.13449, 0.18101, 0.29710, 0.60554", \
                        "0.049939, 0.055433, 0.066817, 0.089234, 0.13691, 0.25512, 0.56580");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024025, 0.033608, 0.060353, 0.13342, 0.32892, 0.85077, 2.2442", \
                        "0.023993, 0.033608, 0.060334, 0.13345, 0.32889, 0.85081, 2.2445", \
                        "0.024028, 0.033617, 0.060375, 0.13340, 0.32892, 0.85079, 2.2445", \
                        "0.024058, 0.033614, 0.060380, 0.13344, 0.32869, 0.85068, 2.2445", \
                        "0.024417, 0.033846, 0.060181, 0.13334, 0.32885, 0.85074, 2.2445", \
                        "0.025535, 0.034652, 0.060660, 0.13311, 0.32883, 0.85054, 2.2446", \
                        "0.027845, 0.036401, 0.061492, 0.13364, 0.32920, 0.85044, 2.2441");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016392, 0.020136, 0.028643, 0.048838, 0.10267, 0.25436, 0.66749", \
                        "0.016358, 0.020108, 0.028633, 0.048838, 0.10268, 0.25435, 0.66736", \
                        "0.016293, 0.020029, 0.028590, 0.048827, 0.10268, 0.25436, 0.66738", \
                        "0.016346, 0.019870, 0.028159, 0.048438, 0.10253, 0.25434, 0.66736", \
                        "0.016692, 0.020261, 0.028561, 0.048505, 0.10169, 0.25357, 0.66735", \
                        "0.017649, 0.021180, 0.029436, 0.049355, 0.10274, 0.25331, 0.66607", \
                        "0.020419, 0.024007, 0.032171, 0.051703, 0.10515, 0.25697, 0.66751");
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
                    values ("0.045348, 0.053380, 0.073762, 0.12564, 0.26081, 0.61987, 1.5782", \
                        "0.049204, 0.057120, 0.077392, 0.12929, 0.26469, 0.62380, 1.5821", \
                        "0.057099, 0.064836, 0.084861, 0.13675, 0.27251, 0.63196, 1.5903", \
                        "0.066257, 0.074054, 0.094008, 0.14584, 0.28175, 0.64156, 1.6001", \
                        "0.072300, 0.080483, 0.10037, 0.15194, 0.28812, 0.64811, 1.6068", \
                        "0.062872, 0.072692, 0.094149, 0.14561, 0.28128, 0.64187, 1.6009", \
                        "0.0054931, 0.018412, 0.045356, 0.10049, 0.23701, 0.59776, 1.5572");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061970, 0.066721, 0.076773, 0.097444, 0.14354, 0.26004, 0.56989", \
                        "0.065624, 0.070362, 0.080397, 0.10105, 0.14716, 0.26371, 0.57362", \
                        "0.076656, 0.081351, 0.091367, 0.11205, 0.15818, 0.27474, 0.58466", \
                        "0.10250, 0.10744, 0.11775, 0.13872, 0.18500, 0.30148, 0.61132", \
                        "0.14428, 0.15015, 0.16230, 0.18573, 0.23418, 0.35108, 0.66094", \
                        "0.21420, 0.22127, 0.23581, 0.26312, 0.31496, 0.43360, 0.74419", \
                        "0.34644, 0.35504, 0.37292, 0.40641, 0.46580, 0.58782, 0.89852");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022793, 0.032820, 0.060117, 0.13340, 0.32882, 0.85081, 2.2445", \
                        "0.022816, 0.032874, 0.060035, 0.13340, 0.32892, 0.85082, 2.2446", \
                        "0.023123, 0.033034, 0.060088, 0.13318, 0.32892, 0.85066, 2.2442", \
                        "0.024608, 0.034197, 0.060883, 0.13348, 0.32869, 0.85080, 2.2442", \
                        "0.028147, 0.036848, 0.062042, 0.13426, 0.32949, 0.85087, 2.2445", \
                        "0.036144, 0.044351, 0.067080, 0.13555, 0.32979, 0.85148, 2.2446", \
                        "0.049413, 0.059649, 0.082169, 0.14453, 0.33367, 0.85309, 2.2453");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015167, 0.018688, 0.027082, 0.047540, 0.10202, 0.25430, 0.66738", \
                        "0.015169, 0.018684, 0.027089, 0.047540, 0.10206, 0.25430, 0.66748", \
                        "0.015222, 0.018755, 0.027127, 0.047545, 0.10203, 0.25429, 0.66749", \
                        "0.017038, 0.020395, 0.028315, 0.048166, 0.10225, 0.25430, 0.66736", \
                        "0.022243, 0.025967, 0.034238, 0.053572, 0.10569, 0.25500, 0.66750", \
                        "0.029432, 0.033749, 0.043060, 0.062472, 0.11190, 0.25855, 0.66864", \
                        "0.041154, 0.046181, 0.057035, 0.078394, 0.12551, 0.26368, 0.67085");
                }
            }
        }
    }
}
