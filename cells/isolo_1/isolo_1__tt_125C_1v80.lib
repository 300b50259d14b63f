/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__tt_125C_1v80") {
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 0.12693;
        leakage_power () {
            value : 0.12063;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.076601;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.13817;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.17233;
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
            capacitance : 0.0020187;
            rise_capacitance : 0.0020185;
            fall_capacitance : 0.0020190;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020779;
            rise_capacitance : 0.0020779;
            fall_capacitance : 0.0020779;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057104;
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
                    values ("0.10314, 0.11764, 0.15549, 0.25469, 0.51793, 1.2197, 3.0935", \
                        "0.10710, 0.12162, 0.15951, 0.25880, 0.52202, 1.2239, 3.0976", \
                        "0.11688, 0.13132, 0.16913, 0.26855, 0.53198, 1.2339, 3.1077", \
                        "0.13468, 0.14918, 0.18693, 0.28654, 0.55014, 1.2523, 3.1261", \
                        "0.15751, 0.17201, 0.20987, 0.30955, 0.57340, 1.2758, 3.1497", \
                        "0.18292, 0.19776, 0.23581, 0.33549, 0.59962, 1.3022, 3.1764", \
                        "0.20131, 0.21755, 0.25727, 0.35781, 0.62233, 1.3252, 3.1997");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080367, 0.086336, 0.10101, 0.13724, 0.23053, 0.47778, 1.1370", \
                        "0.084892, 0.090882, 0.10557, 0.14180, 0.23509, 0.48232, 1.1416", \
                        "0.096354, 0.10235, 0.11707, 0.15332, 0.24664, 0.49391, 1.1531", \
                        "0.12203, 0.12808, 0.14293, 0.17929, 0.27262, 0.51984, 1.1791", \
                        "0.16261, 0.16915, 0.18492, 0.22242, 0.31628, 0.56348, 1.2227", \
                        "0.22251, 0.22982, 0.24698, 0.28605, 0.38086, 0.62908, 1.2881", \
                        "0.31660, 0.32546, 0.34565, 0.38876, 0.48619, 0.73455, 1.3948");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066020, 0.085690, 0.13826, 0.27921, 0.65504, 1.6587, 4.3387", \
                        "0.066164, 0.085630, 0.13829, 0.27918, 0.65504, 1.6586, 4.3386", \
                        "0.066053, 0.085801, 0.13824, 0.27922, 0.65505, 1.6586, 4.3388", \
                        "0.066471, 0.085920, 0.13842, 0.27906, 0.65506, 1.6586, 4.3387", \
                        "0.067412, 0.086532, 0.13900, 0.27940, 0.65508, 1.6587, 4.3387", \
                        "0.070406, 0.088940, 0.13995, 0.27965, 0.65520, 1.6587, 4.3388", \
                        "0.079698, 0.096792, 0.14507, 0.28196, 0.65630, 1.6591, 4.3388");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032602, 0.038887, 0.055579, 0.10090, 0.22510, 0.55984, 1.4546", \
                        "0.032577, 0.038899, 0.055586, 0.10089, 0.22510, 0.56007, 1.4546", \
                        "0.032599, 0.038909, 0.055592, 0.10086, 0.22510, 0.55983, 1.4546", \
                        "0.033384, 0.039572, 0.056058, 0.10098, 0.22513, 0.56008, 1.4546", \
                        "0.037439, 0.043581, 0.059751, 0.10381, 0.22607, 0.55975, 1.4546", \
                        "0.044518, 0.050574, 0.066129, 0.10824, 0.22862, 0.56158, 1.4543", \
                        "0.057256, 0.063718, 0.079324, 0.11924, 0.23382, 0.56322, 1.4562");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010049, 0.011453, 0.015143, 0.024854, 0.050655, 0.11937, 0.30104", \
                        "0.0098886, 0.011290, 0.014981, 0.024696, 0.050497, 0.11922, 0.30089", \
                        "0.0096761, 0.011073, 0.014763, 0.024492, 0.050312, 0.11904, 0.30073", \
                        "0.0095662, 0.010957, 0.014654, 0.024390, 0.050236, 0.11899, 0.30072", \
                        "0.0099131, 0.011298, 0.014976, 0.024717, 0.050595, 0.11939, 0.30123", \
                        "0.011398, 0.012777, 0.016444, 0.026175, 0.052053, 0.12091, 0.30301", \
                        "0.015781, 0.017134, 0.020743, 0.030408, 0.056252, 0.12513, 0.30774");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013047, 0.011702, 0.0081015, -0.0015325, -0.027278, -0.096048, -0.27972", \
                        "0.012913, 0.011569, 0.0079693, -0.0016639, -0.027410, -0.096177, -0.27985", \
                        "0.012783, 0.011444, 0.0078520, -0.0017743, -0.027517, -0.096281, -0.27996", \
                        "0.012800, 0.011465, 0.0078835, -0.0017288, -0.027459, -0.096221, -0.27989", \
                        "0.013270, 0.011934, 0.0083534, -0.0012491, -0.026959, -0.095713, -0.27938", \
                        "0.014917, 0.013570, 0.0099767, 0.00036261, -0.025362, -0.094117, -0.27778", \
                        "0.019484, 0.018114, 0.014482, 0.0048257, -0.020935, -0.089721, -0.27340");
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
                    values ("0.10314, 0.11764, 0.15549, 0.25469, 0.51793, 1.2197, 3.0935", \
                        "0.10710, 0.12162, 0.15951, 0.25880, 0.52202, 1.2239, 3.0976", \
                        "0.11688, 0.13132, 0.16913, 0.26855, 0.53198, 1.2339, 3.1077", \
                        "0.13468, 0.14918, 0.18693, 0.28654, 0.55014, 1.2523, 3.1261", \
                        "0.15751, 0.17201, 0.20987, 0.30955, 0.57340, 1.2758, 3.1497", \
                        "0.18292, 0.19776, 0.23581, 0.33549, 0.59962, 1.3022, 3.1764", \
                        "0.20131, 0.21755, 0.25727, 0.35781, 0.62233, 1.3252, 3.1997");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080367, 0.086336, 0.10101, 0.13724, 0.23053, 0.47778, 1.1370", \
                        "0.084892, 0.090882, 0.10557, 0.14180, 0.23509, 0.48232, 1.1416", \
                        "0.096354, 0.10235, 0.11707, 0.15332, 0.24664, 0.49391, 1.1531", \
                        "0.12203, 0.12808, 0.14293, 0.17929, 0.27262, 0.51984, 1.1791", \
                        "0.16261, 0.16915, 0.18492, 0.22242, 0.31628, 0.56348, 1.2227", \
                        "0.22251, 0.22982, 0.24698, 0.28605, 0.38086, 0.62908, 1.2881", \
                        "0.31660, 0.32546, 0.34565, 0.38876, 0.48619, 0.73455, 1.3948");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066020, 0.085690, 0.13826, 0.27921, 0.65504, 1.6587, 4.3387", \
                        "0.066164, 0.085630, 0.13829, 0.27918, 0.65504, 1.6586, 4.3386", \
                        "0.066053, 0.085801, 0.13824, 0.27922, 0.65505, 1.6586, 4.3388", \
                        "0.066471, 0.085920, 0.13842, 0.27906, 0.65506, 1.6586, 4.3387", \
                        "0.067412, 0.086532, 0.13900, 0.27940, 0.65508, 1.6587, 4.3387", \
                        "0.070406, 0.088940, 0.13995, 0.27965, 0.65520, 1.6587, 4.3388", \
                        "0.079698, 0.096792, 0.14507, 0.28196, 0.65630, 1.6591, 4.3388");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032602, 0.038887, 0.055579, 0.10090, 0.22510, 0.55984, 1.4546", \
                        "0.032577, 0.038899, 0.055586, 0.10089, 0.22510, 0.56007, 1.4546", \
                        "0.032599, 0.038909, 0.055592, 0.10086, 0.22510, 0.55983, 1.4546", \
                        "0.033384, 0.039572, 0.056058, 0.10098, 0.22513, 0.56008, 1.4546", \
                        "0.037439, 0.043581, 0.059751, 0.10381, 0.22607, 0.55975, 1.4546", \
                        "0.044518, 0.050574, 0.066129, 0.10824, 0.22862, 0.56158, 1.4543", \
                        "0.057256, 0.063718, 0.079324, 0.11924, 0.23382, 0.56322, 1.4562");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053835, 0.068441, 0.10627, 0.20548, 0.46867, 1.1705, 3.0443", \
                        "0.056704, 0.071316, 0.10951, 0.20919, 0.47267, 1.1747, 3.0486", \
                        "0.065972, 0.080336, 0.11839, 0.21837, 0.48245, 1.1848, 3.0588", \
                        "0.089732, 0.10476, 0.14186, 0.24130, 0.50550, 1.2082, 3.0824", \
                        "0.12648, 0.14832, 0.19657, 0.29769, 0.56050, 1.2629, 3.1373", \
                        "0.18357, 0.21359, 0.28172, 0.42072, 0.69250, 1.3917, 3.2647", \
                        "0.28272, 0.32258, 0.41401, 0.60786, 0.98058, 1.6971, 3.5629");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024329, 0.029456, 0.042750, 0.077611, 0.17023, 0.41704, 1.0760", \
                        "0.028661, 0.033835, 0.047261, 0.082272, 0.17493, 0.42181, 1.0809", \
                        "0.038268, 0.044107, 0.057611, 0.092747, 0.18555, 0.43250, 1.0916", \
                        "0.050698, 0.059712, 0.079183, 0.11711, 0.20994, 0.45692, 1.1159", \
                        "0.063127, 0.076860, 0.10662, 0.16399, 0.26679, 0.51341, 1.1722", \
                        "0.069974, 0.090491, 0.13496, 0.22181, 0.37651, 0.64513, 1.3028", \
                        "0.053212, 0.083813, 0.15027, 0.28018, 0.51361, 0.91120, 1.6066");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065506, 0.085395, 0.13816, 0.27919, 0.65504, 1.6586, 4.3387", \
                        "0.065160, 0.085255, 0.13813, 0.27907, 0.65499, 1.6586, 4.3387", \
                        "0.064907, 0.084856, 0.13804, 0.27923, 0.65504, 1.6587, 4.3388", \
                        "0.076492, 0.092479, 0.13991, 0.27922, 0.65504, 1.6587, 4.3387", \
                        "0.10471, 0.12441, 0.16676, 0.28727, 0.65510, 1.6586, 4.3387", \
                        "0.14659, 0.17277, 0.23270, 0.35432, 0.67320, 1.6586, 4.3386", \
                        "0.22033, 0.25322, 0.33244, 0.50073, 0.82456, 1.6897, 4.3388");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019112, 0.025676, 0.043218, 0.090171, 0.21552, 0.55049, 1.4446", \
                        "0.019062, 0.025672, 0.043224, 0.090190, 0.21563, 0.55059, 1.4445", \
                        "0.023519, 0.028636, 0.044045, 0.090180, 0.21561, 0.55050, 1.4447", \
                        "0.037267, 0.043508, 0.057373, 0.095025, 0.21552, 0.55058, 1.4448", \
                        "0.061402, 0.070323, 0.089961, 0.12987, 0.22853, 0.55071, 1.4446", \
                        "0.10519, 0.11832, 0.14682, 0.20367, 0.30985, 0.57651, 1.4445", \
                        "0.18623, 0.20633, 0.24883, 0.33153, 0.48269, 0.75726, 1.4881");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0088583, 0.010269, 0.013958, 0.023663, 0.049461, 0.11819, 0.29990", \
                        "0.0086932, 0.010117, 0.013844, 0.023598, 0.049431, 0.11818, 0.29990", \
                        "0.0085745, 0.0099771, 0.013696, 0.023487, 0.049373, 0.11815, 0.29991", \
                        "0.0086397, 0.0099942, 0.013636, 0.023377, 0.049286, 0.11811, 0.29992", \
                        "0.0090987, 0.010396, 0.013921, 0.023481, 0.049265, 0.11808, 0.29998", \
                        "0.010530, 0.011737, 0.015084, 0.024335, 0.049720, 0.11825, 0.30019", \
                        "0.014359, 0.015404, 0.018444, 0.027196, 0.051809, 0.11946, 0.30104");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.00088290, -0.0021865, -0.0057392, -0.015340, -0.041079, -0.10986, -0.29356", \
                        "-0.00098218, -0.0022589, -0.0057672, -0.015322, -0.041031, -0.10980, -0.29349", \
                        "-0.0011421, -0.0024072, -0.0058728, -0.015368, -0.041029, -0.10977, -0.29345", \
                        "-0.0012471, -0.0025365, -0.0060142, -0.015468, -0.041072, -0.10978, -0.29344", \
                        "-0.00096896, -0.0023418, -0.0059489, -0.015497, -0.041105, -0.10979, -0.29344", \
                        "0.00039633, -0.0011143, -0.0049958, -0.014927, -0.040831, -0.10965, -0.29337", \
                        "0.0043329, 0.0026501, -0.0016273, -0.012312, -0.039162, -0.10872, -0.29288");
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
                    values ("0.053835, 0.068441, 0.10627, 0.20548, 0.46867, 1.1705, 3.0443", \
                        "0.056704, 0.071316, 0.10951, 0.20919, 0.47267, 1.1747, 3.0486", \
                        "0.065972, 0.080336, 0.11839, 0.21837, 0.48245, 1.1848, 3.0588", \
                        "0.089732, 0.10476, 0.14186, 0.24130, 0.50550, 1.2082, 3.0824", \
                        "0.12648, 0.14832, 0.19657, 0.29769, 0.56050, 1.2629, 3.1373", \
                        "0.18357, 0.21359, 0.28172, 0.42072, 0.69250, 1.3917, 3.2647", \
                        "0.28272, 0.32258, 0.41401, 0.60786, 0.98058, 1.6971, 3.5629");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024329, 0.029456, 0.042750, 0.077611, 0.17023, 0.41704, 1.0760", \
                        "0.028661, 0.033835, 0.047261, 0.082272, 0.17493, 0.42181, 1.0809", \
                        "0.038268, 0.044107, 0.057611, 0.092747, 0.18555, 0.43250, 1.0916", \
                        "0.050698, 0.059712, 0.079183, 0.11711, 0.20994, 0.45692, 1.1159", \
                        "0.063127, 0.076860, 0.10662, 0.16399, 0.26679, 0.51341, 1.1722", \
                        "0.069974, 0.090491, 0.13496, 0.22181, 0.37651, 0.64513, 1.3028", \
                        "0.053212, 0.083813, 0.15027, 0.28018, 0.51361, 0.91120, 1.6066");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065506, 0.085395, 0.13816, 0.27919, 0.65504, 1.6586, 4.3387", \
                        "0.065160, 0.085255, 0.13813, 0.27907, 0.65499, 1.6586, 4.3387", \
                        "0.064907, 0.084856, 0.13804, 0.27923, 0.65504, 1.6587, 4.3388", \
                        "0.076492, 0.092479, 0.13991, 0.27922, 0.65504, 1.6587, 4.3387", \
                        "0.10471, 0.12441, 0.16676, 0.28727, 0.65510, 1.6586, 4.3387", \
                        "0.14659, 0.17277, 0.23270, 0.35432, 0.67320, 1.6586, 4.3386", \
                        "0.22033, 0.25322, 0.33244, 0.50073, 0.82456, 1.6897, 4.3388");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019112, 0.025676, 0.043218, 0.090171, 0.21552, 0.55049, 1.4446", \
                        "0.019062, 0.025672, 0.043224, 0.090190, 0.21563, 0.55059, 1.4445", \
                        "0.023519, 0.028636, 0.044045, 0.090180, 0.21561, 0.55050, 1.4447", \
                        "0.037267, 0.043508, 0.057373, 0.095025, 0.21552, 0.55058, 1.4448", \
                        "0.061402, 0.070323, 0.089961, 0.12987, 0.22853, 0.55071, 1.4446", \
                        "0.10519, 0.11832, 0.14682, 0.20367, 0.30985, 0.57651, 1.4445", \
                        "0.18623, 0.20633, 0.24883, 0.33153, 0.48269, 0.75726, 1.4881");
                }
            }
        }
    }
}
