/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__tt_027C_1v80") {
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
    cell ("gatelabs__isohi_1") {
        area : 12.512;
        cell_leakage_power : 0.010574;
        leakage_power () {
            value : 0.012500;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0091970;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.011401;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0091957;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0020453;
            rise_capacitance : 0.0020408;
            fall_capacitance : 0.0020498;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020245;
            rise_capacitance : 0.0020249;
            fall_capacitance : 0.0020242;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.10721;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068053, 0.076839, 0.098945, 0.15584, 0.30567, 0.70451, 1.7688", \
                        "0.072704, 0.081452, 0.10356, 0.16048, 0.31034, 0.70919, 1.7735", \
                        "0.083800, 0.092489, 0.11454, 0.17149, 0.32145, 0.72031, 1.7845", \
                        "0.10735, 0.11608, 0.13803, 0.19496, 0.34507, 0.74413, 1.8084", \
                        "0.14109, 0.15008, 0.17228, 0.22943, 0.37971, 0.77885, 1.8433", \
                        "0.18047, 0.19041, 0.21343, 0.27057, 0.42096, 0.82047, 1.8850", \
                        "0.20850, 0.22106, 0.24724, 0.30542, 0.45573, 0.85524, 1.9202");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12968, 0.13805, 0.15627, 0.19479, 0.28183, 0.50223, 1.0888", \
                        "0.13484, 0.14319, 0.16143, 0.19996, 0.28701, 0.50739, 1.0940", \
                        "0.14735, 0.15568, 0.17391, 0.21244, 0.29950, 0.51991, 1.1065", \
                        "0.17434, 0.18267, 0.20091, 0.23950, 0.32661, 0.54704, 1.1336", \
                        "0.23104, 0.23974, 0.25847, 0.29760, 0.38501, 0.60550, 1.1921", \
                        "0.32989, 0.33983, 0.36094, 0.40357, 0.49418, 0.71579, 1.3023", \
                        "0.49032, 0.50288, 0.52890, 0.57873, 0.67592, 0.90000, 1.4876");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028663, 0.039435, 0.068899, 0.14919, 0.36384, 0.93760, 2.4696", \
                        "0.028671, 0.039453, 0.068951, 0.14909, 0.36379, 0.93746, 2.4698", \
                        "0.028673, 0.039441, 0.068929, 0.14917, 0.36406, 0.93767, 2.4695", \
                        "0.029153, 0.039773, 0.069065, 0.14907, 0.36404, 0.93758, 2.4697", \
                        "0.031417, 0.041521, 0.070073, 0.14962, 0.36424, 0.93776, 2.4696", \
                        "0.037058, 0.046194, 0.072704, 0.15044, 0.36458, 0.93809, 2.4697", \
                        "0.049021, 0.057892, 0.081277, 0.15334, 0.36526, 0.93873, 2.4704");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028493, 0.034975, 0.050805, 0.089684, 0.19284, 0.48032, 1.2608", \
                        "0.028492, 0.034966, 0.050836, 0.089645, 0.19281, 0.48041, 1.2608", \
                        "0.028480, 0.034997, 0.050806, 0.089676, 0.19282, 0.48037, 1.2608", \
                        "0.028465, 0.035012, 0.050875, 0.089709, 0.19282, 0.48042, 1.2608", \
                        "0.030309, 0.036809, 0.052289, 0.090502, 0.19308, 0.48037, 1.2608", \
                        "0.036341, 0.043270, 0.059218, 0.097260, 0.19786, 0.48174, 1.2607", \
                        "0.049003, 0.056907, 0.074384, 0.11211, 0.20796, 0.48586, 1.2624");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0075699, 0.0090017, 0.012741, 0.022513, 0.048353, 0.11720, 0.30093", \
                        "0.0074751, 0.0089054, 0.012644, 0.022417, 0.048259, 0.11710, 0.30083", \
                        "0.0073376, 0.0087591, 0.012486, 0.022264, 0.048121, 0.11697, 0.30071", \
                        "0.0071349, 0.0085446, 0.012262, 0.022047, 0.047928, 0.11681, 0.30055", \
                        "0.0069884, 0.0083847, 0.012083, 0.021864, 0.047759, 0.11668, 0.30044", \
                        "0.0071182, 0.0084984, 0.012172, 0.021926, 0.047819, 0.11677, 0.30057", \
                        "0.0079467, 0.0093061, 0.012946, 0.022663, 0.048539, 0.11749, 0.30133");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013043, 0.011758, 0.0082455, -0.0013389, -0.027097, -0.095903, -0.27961", \
                        "0.012946, 0.011662, 0.0081505, -0.0014311, -0.027187, -0.095991, -0.27970", \
                        "0.012844, 0.011557, 0.0080444, -0.0015329, -0.027285, -0.096088, -0.27980", \
                        "0.012749, 0.011457, 0.0079441, -0.0016197, -0.027357, -0.096154, -0.27986", \
                        "0.012659, 0.011357, 0.0078452, -0.0016897, -0.027393, -0.096172, -0.27987", \
                        "0.012609, 0.011296, 0.0077656, -0.0017570, -0.027417, -0.096170, -0.27986", \
                        "0.012960, 0.011618, 0.0080513, -0.0014952, -0.027133, -0.095854, -0.27953");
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
                    values ("0.068053, 0.076839, 0.098945, 0.15584, 0.30567, 0.70451, 1.7688", \
                        "0.072704, 0.081452, 0.10356, 0.16048, 0.31034, 0.70919, 1.7735", \
                        "0.083800, 0.092489, 0.11454, 0.17149, 0.32145, 0.72031, 1.7845", \
                        "0.10735, 0.11608, 0.13803, 0.19496, 0.34507, 0.74413, 1.8084", \
                        "0.14109, 0.15008, 0.17228, 0.22943, 0.37971, 0.77885, 1.8433", \
                        "0.18047, 0.19041, 0.21343, 0.27057, 0.42096, 0.82047, 1.8850", \
                        "0.20850, 0.22106, 0.24724, 0.30542, 0.45573, 0.85524, 1.9202");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12968, 0.13805, 0.15627, 0.19479, 0.28183, 0.50223, 1.0888", \
                        "0.13484, 0.14319, 0.16143, 0.19996, 0.28701, 0.50739, 1.0940", \
                        "0.14735, 0.15568, 0.17391, 0.21244, 0.29950, 0.51991, 1.1065", \
                        "0.17434, 0.18267, 0.20091, 0.23950, 0.32661, 0.54704, 1.1336", \
                        "0.23104, 0.23974, 0.25847, 0.29760, 0.38501, 0.60550, 1.1921", \
                        "0.32989, 0.33983, 0.36094, 0.40357, 0.49418, 0.71579, 1.3023", \
                        "0.49032, 0.50288, 0.52890, 0.57873, 0.67592, 0.90000, 1.4876");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028663, 0.039435, 0.068899, 0.14919, 0.36384, 0.93760, 2.4696", \
                        "0.028671, 0.039453, 0.068951, 0.14909, 0.36379, 0.93746, 2.4698", \
                        "0.028673, 0.039441, 0.068929, 0.14917, 0.36406, 0.93767, 2.4695", \
                        "0.029153, 0.039773, 0.069065, 0.14907, 0.36404, 0.93758, 2.4697", \
                        "0.031417, 0.041521, 0.070073, 0.14962, 0.36424, 0.93776, 2.4696", \
                        "0.037058, 0.046194, 0.072704, 0.15044, 0.36458, 0.93809, 2.4697", \
                        "0.049021, 0.057892, 0.081277, 0.15334, 0.36526, 0.93873, 2.4704");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028493, 0.034975, 0.050805, 0.089684, 0.19284, 0.48032, 1.2608", \
                        "0.028492, 0.034966, 0.050836, 0.089645, 0.19281, 0.48041, 1.2608", \
                        "0.028480, 0.034997, 0.050806, 0.089676, 0.19282, 0.48037, 1.2608", \
                        "0.028465, 0.035012, 0.050875, 0.089709, 0.19282, 0.48042, 1.2608", \
                        "0.030309, 0.036809, 0.052289, 0.090502, 0.19308, 0.48037, 1.2608", \
                        "0.036341, 0.043270, 0.059218, 0.097260, 0.19786, 0.48174, 1.2607", \
                        "0.049003, 0.056907, 0.074384, 0.11211, 0.20796, 0.48586, 1.2624");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060820, 0.069478, 0.091376, 0.14797, 0.29752, 0.69607, 1.7601", \
                        "0.065545, 0.074215, 0.096096, 0.15273, 0.30228, 0.70086, 1.7649", \
                        "0.076403, 0.084998, 0.10688, 0.16355, 0.31332, 0.71189, 1.7760", \
                        "0.096890, 0.10559, 0.12750, 0.18427, 0.33417, 0.73294, 1.7970", \
                        "0.12395, 0.13299, 0.15520, 0.21220, 0.36234, 0.76122, 1.8254", \
                        "0.15255, 0.16284, 0.18615, 0.24319, 0.39347, 0.79271, 1.8569", \
                        "0.16296, 0.17658, 0.20421, 0.26304, 0.41303, 0.81222, 1.8769");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11352, 0.12191, 0.14023, 0.17893, 0.26614, 0.48666, 1.0733", \
                        "0.11735, 0.12574, 0.14406, 0.18277, 0.27000, 0.49051, 1.0771", \
                        "0.12836, 0.13673, 0.15505, 0.19377, 0.28101, 0.50157, 1.0882", \
                        "0.15671, 0.16503, 0.18331, 0.22206, 0.30938, 0.52996, 1.1166", \
                        "0.21971, 0.22839, 0.24734, 0.28672, 0.37438, 0.59507, 1.1817", \
                        "0.32345, 0.33377, 0.35495, 0.39699, 0.48762, 0.71017, 1.2966", \
                        "0.48801, 0.50131, 0.52822, 0.57696, 0.67149, 0.89514, 1.4844");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028014, 0.038799, 0.068463, 0.14866, 0.36373, 0.93726, 2.4693", \
                        "0.028011, 0.038802, 0.068464, 0.14869, 0.36370, 0.93741, 2.4693", \
                        "0.028059, 0.038825, 0.068393, 0.14871, 0.36367, 0.93743, 2.4695", \
                        "0.029090, 0.039646, 0.068811, 0.14883, 0.36373, 0.93737, 2.4695", \
                        "0.031972, 0.041843, 0.070050, 0.14933, 0.36399, 0.93735, 2.4695", \
                        "0.039403, 0.048024, 0.073578, 0.15033, 0.36462, 0.93790, 2.4696", \
                        "0.053697, 0.062220, 0.084868, 0.15447, 0.36530, 0.93863, 2.4699");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028479, 0.034967, 0.050718, 0.089573, 0.19281, 0.48041, 1.2608", \
                        "0.028408, 0.034951, 0.050714, 0.089594, 0.19280, 0.48039, 1.2608", \
                        "0.028398, 0.034925, 0.050777, 0.089570, 0.19279, 0.48033, 1.2609", \
                        "0.028515, 0.034987, 0.050805, 0.089565, 0.19277, 0.48041, 1.2608", \
                        "0.031066, 0.037458, 0.052882, 0.090864, 0.19321, 0.48042, 1.2608", \
                        "0.040079, 0.046206, 0.060600, 0.097100, 0.19872, 0.48260, 1.2608", \
                        "0.054703, 0.062168, 0.077802, 0.11119, 0.20526, 0.48659, 1.2638");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0062518, 0.0076965, 0.011439, 0.021186, 0.046991, 0.11580, 0.29950", \
                        "0.0061873, 0.0076282, 0.011371, 0.021126, 0.046935, 0.11574, 0.29944", \
                        "0.0059941, 0.0074221, 0.011158, 0.020933, 0.046766, 0.11559, 0.29929", \
                        "0.0057183, 0.0071308, 0.010857, 0.020646, 0.046515, 0.11536, 0.29907", \
                        "0.0055312, 0.0069287, 0.010632, 0.020418, 0.046307, 0.11520, 0.29893", \
                        "0.0057007, 0.0070791, 0.010751, 0.020514, 0.046403, 0.11534, 0.29910", \
                        "0.0066571, 0.0080075, 0.011636, 0.021343, 0.047213, 0.11614, 0.29995");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011193, 0.0099154, 0.0064258, -0.0031011, -0.028796, -0.097562, -0.28125", \
                        "0.011065, 0.0097841, 0.0062985, -0.0032251, -0.028918, -0.097684, -0.28137", \
                        "0.010923, 0.0096437, 0.0061554, -0.0033654, -0.029054, -0.097817, -0.28151", \
                        "0.010822, 0.0095326, 0.0060354, -0.0034796, -0.029153, -0.097906, -0.28159", \
                        "0.010811, 0.0094995, 0.0059870, -0.0035224, -0.029163, -0.097891, -0.28156", \
                        "0.011087, 0.0097604, 0.0062143, -0.0033111, -0.028939, -0.097643, -0.28130", \
                        "0.012061, 0.010708, 0.0071187, -0.0024421, -0.028083, -0.096784, -0.28043");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060820, 0.069478, 0.091376, 0.14797, 0.29752, 0.69607, 1.7601", \
                        "0.065545, 0.074215, 0.096096, 0.15273, 0.30228, 0.70086, 1.7649", \
                        "0.076403, 0.084998, 0.10688, 0.16355, 0.31332, 0.71189, 1.7760", \
                        "0.096890, 0.10559, 0.12750, 0.18427, 0.33417, 0.73294, 1.7970", \
                        "0.12395, 0.13299, 0.15520, 0.21220, 0.36234, 0.76122, 1.8254", \
                        "0.15255, 0.16284, 0.18615, 0.24319, 0.39347, 0.79271, 1.8569", \
                        "0.16296, 0.17658, 0.20421, 0.26304, 0.41303, 0.81222, 1.8769");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11352, 0.12191, 0.14023, 0.17893, 0.26614, 0.48666, 1.0733", \
                        "0.11735, 0.12574, 0.14406, 0.18277, 0.27000, 0.49051, 1.0771", \
                        "0.12836, 0.13673, 0.15505, 0.19377, 0.28101, 0.50157, 1.0882", \
                        "0.15671, 0.16503, 0.18331, 0.22206, 0.30938, 0.52996, 1.1166", \
                        "0.21971, 0.22839, 0.24734, 0.28672, 0.37438, 0.59507, 1.1817", \
                        "0.32345, 0.33377, 0.35495, 0.39699, 0.48762, 0.71017, 1.2966", \
                        "0.48801, 0.50131, 0.52822, 0.57696, 0.67149, 0.89514, 1.4844");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028014, 0.038799, 0.068463, 0.14866, 0.36373, 0.93726, 2.4693", \
                        "0.028011, 0.038802, 0.068464, 0.14869, 0.36370, 0.93741, 2.4693", \
                        "0.028059, 0.038825, 0.068393, 0.14871, 0.36367, 0.93743, 2.4695", \
                        "0.029090, 0.039646, 0.068811, 0.14883, 0.36373, 0.93737, 2.4695", \
                        "0.031972, 0.041843, 0.070050, 0.14933, 0.36399, 0.93735, 2.4695", \
                        "0.039403, 0.048024, 0.073578, 0.15033, 0.36462, 0.93790, 2.4696", \
                        "0.053697, 0.062220, 0.084868, 0.15447, 0.36530, 0.93863, 2.4699");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028479, 0.034967, 0.050718, 0.089573, 0.19281, 0.48041, 1.2608", \
                        "0.028408, 0.034951, 0.050714, 0.089594, 0.19280, 0.48039, 1.2608", \
                        "0.028398, 0.034925, 0.050777, 0.089570, 0.19279, 0.48033, 1.2609", \
                        "0.028515, 0.034987, 0.050805, 0.089565, 0.19277, 0.48041, 1.2608", \
                        "0.031066, 0.037458, 0.052882, 0.090864, 0.19321, 0.48042, 1.2608", \
                        "0.040079, 0.046206, 0.060600, 0.097100, 0.19872, 0.48260, 1.2608", \
                        "0.054703, 0.062168, 0.077802, 0.11119, 0.20526, 0.48659, 1.2638");
                }
            }
        }
    }
}
