/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ff_n40C_1v95") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95";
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.026048;
        leakage_power () {
            value : 0.025813;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.022925;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.026220;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.029232;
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
            capacitance : 0.0089578;
            rise_capacitance : 0.0056875;
            fall_capacitance : 0.012228;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0011813;
            rise_capacitance : 0.0011813;
            fall_capacitance : 0.0011814;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0011537;
            rise_capacitance : 0.0011539;
            fall_capacitance : 0.0011536;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.075403;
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
                    values ("0.14363, 0.15695, 0.19167, 0.28233, 0.52474, 1.1793, 2.9363", \
                        "0.14713, 0.16050, 0.19528, 0.28617, 0.52873, 1.1832, 2.9400", \
                        "0.15344, 0.16672, 0.20154, 0.29281, 0.53592, 1.1904, 2.9470", \
                        "0.16694, 0.18030, 0.21539, 0.30747, 0.55164, 1.2063, 2.9623", \
                        "0.22988, 0.24192, 0.27213, 0.35133, 0.58555, 1.2399, 2.9946", \
                        "0.39177, 0.40914, 0.45091, 0.54285, 0.75327, 1.3105, 3.0631", \
                        "0.72091, 0.74469, 0.80284, 0.93340, 1.1967, 1.7582, 3.2346");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10784, 0.11415, 0.13041, 0.17184, 0.27663, 0.54069, 1.2055", \
                        "0.11275, 0.11908, 0.13537, 0.17681, 0.28159, 0.54557, 1.2104", \
                        "0.12531, 0.13167, 0.14800, 0.18948, 0.29422, 0.55819, 1.2230", \
                        "0.15550, 0.16191, 0.17833, 0.21990, 0.32460, 0.58847, 1.2532", \
                        "0.21641, 0.22289, 0.23951, 0.28133, 0.38623, 0.65007, 1.3147", \
                        "0.32502, 0.33178, 0.34876, 0.39085, 0.49588, 0.75987, 1.4246", \
                        "0.53341, 0.54078, 0.55862, 0.60143, 0.70692, 0.97096, 1.6357");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.090787, 0.10604, 0.14671, 0.25592, 0.54818, 1.3296, 3.4167", \
                        "0.090861, 0.10603, 0.14670, 0.25587, 0.54816, 1.3295, 3.4167", \
                        "0.090798, 0.10586, 0.14672, 0.25596, 0.54810, 1.3296, 3.4168", \
                        "0.090859, 0.10610, 0.14675, 0.25589, 0.54804, 1.3296, 3.4169", \
                        "0.091514, 0.10676, 0.14708, 0.25599, 0.54817, 1.3295, 3.4168", \
                        "0.12215, 0.13725, 0.17413, 0.26240, 0.54870, 1.3295, 3.4170", \
                        "0.15697, 0.17777, 0.22856, 0.34138, 0.58204, 1.3318, 3.4170");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048192, 0.054931, 0.072511, 0.11716, 0.22644, 0.49021, 1.1370", \
                        "0.048155, 0.054892, 0.072469, 0.11715, 0.22641, 0.49012, 1.1370", \
                        "0.048126, 0.054861, 0.072431, 0.11714, 0.22643, 0.49018, 1.1370", \
                        "0.052372, 0.058642, 0.075229, 0.11860, 0.22654, 0.49019, 1.1370", \
                        "0.067033, 0.072455, 0.087114, 0.12737, 0.23329, 0.49330, 1.1386", \
                        "0.10250, 0.10902, 0.12458, 0.16064, 0.25469, 0.50667, 1.1451", \
                        "0.16662, 0.17642, 0.19897, 0.24681, 0.34015, 0.55643, 1.1720");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037935, 0.040985, 0.048905, 0.069144, 0.12132, 0.26417, 0.66470", \
                        "0.038006, 0.041013, 0.048856, 0.069055, 0.12133, 0.26418, 0.66468", \
                        "0.039292, 0.042227, 0.049934, 0.070019, 0.12239, 0.26459, 0.66502", \
                        "0.044203, 0.047106, 0.054735, 0.074692, 0.12704, 0.26691, 0.66721", \
                        "0.056704, 0.059842, 0.067871, 0.088184, 0.14068, 0.27882, 0.67375", \
                        "0.084698, 0.088284, 0.097428, 0.11997, 0.17451, 0.31343, 0.69000", \
                        "0.14698, 0.15116, 0.16182, 0.18792, 0.24953, 0.39452, 0.76328");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026333, 0.024685, 0.020320, 0.0088095, -0.021602, -0.10246, -0.31810", \
                        "0.026208, 0.024561, 0.020201, 0.0086927, -0.021722, -0.10258, -0.31823", \
                        "0.026150, 0.024514, 0.020167, 0.0086639, -0.021763, -0.10263, -0.31829", \
                        "0.026279, 0.024657, 0.020337, 0.0088596, -0.021574, -0.10247, -0.31814", \
                        "0.026956, 0.025338, 0.021043, 0.0095979, -0.020811, -0.10174, -0.31745", \
                        "0.029096, 0.027471, 0.023157, 0.011709, -0.018726, -0.099703, -0.31543", \
                        "0.041284, 0.037434, 0.028672, 0.017157, -0.013347, -0.094414, -0.31030");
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
                    values ("0.14363, 0.15695, 0.19167, 0.28233, 0.52474, 1.1793, 2.9363", \
                        "0.14713, 0.16050, 0.19528, 0.28617, 0.52873, 1.1832, 2.9400", \
                        "0.15344, 0.16672, 0.20154, 0.29281, 0.53592, 1.1904, 2.9470", \
                        "0.16694, 0.18030, 0.21539, 0.30747, 0.55164, 1.2063, 2.9623", \
                        "0.19940, 0.21284, 0.24815, 0.34076, 0.58555, 1.2399, 2.9946", \
                        "0.26215, 0.27634, 0.31312, 0.40804, 0.65548, 1.3105, 3.0631", \
                        "0.37920, 0.39460, 0.43402, 0.53429, 0.79150, 1.4580, 3.2134");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10784, 0.11415, 0.13041, 0.17184, 0.27663, 0.54069, 1.2055", \
                        "0.11275, 0.11908, 0.13537, 0.17681, 0.28159, 0.54557, 1.2104", \
                        "0.12531, 0.13167, 0.14800, 0.18948, 0.29422, 0.55819, 1.2230", \
                        "0.15550, 0.16191, 0.17833, 0.21990, 0.32460, 0.58847, 1.2532", \
                        "0.21641, 0.22289, 0.23951, 0.28133, 0.38623, 0.65007, 1.3147", \
                        "0.32502, 0.33178, 0.34876, 0.39085, 0.49588, 0.75987, 1.4246", \
                        "0.53341, 0.54078, 0.55862, 0.60143, 0.70692, 0.97096, 1.6357");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.090787, 0.10604, 0.14671, 0.25592, 0.54818, 1.3296, 3.4167", \
                        "0.090861, 0.10603, 0.14670, 0.25587, 0.54816, 1.3295, 3.4167", \
                        "0.090798, 0.10586, 0.14672, 0.25596, 0.54810, 1.3296, 3.4168", \
                        "0.090859, 0.10610, 0.14675, 0.25589, 0.54804, 1.3296, 3.4169", \
                        "0.091514, 0.10676, 0.14708, 0.25599, 0.54817, 1.3295, 3.4168", \
                        "0.095007, 0.10984, 0.14961, 0.25702, 0.54870, 1.3295, 3.4170", \
                        "0.099319, 0.11386, 0.15380, 0.26167, 0.55284, 1.3318, 3.4170");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048192, 0.054931, 0.072511, 0.11716, 0.22644, 0.49021, 1.1370", \
                        "0.048155, 0.054892, 0.072469, 0.11715, 0.22641, 0.49012, 1.1370", \
                        "0.048126, 0.054861, 0.072431, 0.11714, 0.22643, 0.49018, 1.1370", \
                        "0.048125, 0.054835, 0.072400, 0.11711, 0.22638, 0.49019, 1.1370", \
                        "0.049642, 0.056133, 0.073272, 0.11755, 0.22668, 0.49027, 1.1372", \
                        "0.054224, 0.060165, 0.076127, 0.11894, 0.22722, 0.49057, 1.1374", \
                        "0.062116, 0.067543, 0.082182, 0.12250, 0.22880, 0.49116, 1.1376");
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
                    values ("0.099285, 0.11118, 0.14234, 0.22295, 0.43271, 0.98656, 2.4616", \
                        "0.10408, 0.11587, 0.14676, 0.22726, 0.43726, 0.99151, 2.4667", \
                        "0.11657, 0.12815, 0.15865, 0.23877, 0.44896, 1.0039, 2.4796", \
                        "0.14959, 0.16098, 0.19109, 0.27060, 0.48055, 1.0361, 2.5126", \
                        "0.22988, 0.24192, 0.27213, 0.35133, 0.56073, 1.1162, 2.5936", \
                        "0.39177, 0.40914, 0.45091, 0.54285, 0.75327, 1.3081, 2.7854", \
                        "0.72091, 0.74469, 0.80284, 0.93340, 1.1967, 1.7582, 3.2346");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061289, 0.067744, 0.084269, 0.12593, 0.23062, 0.49416, 1.1581", \
                        "0.058934, 0.065366, 0.081868, 0.12352, 0.22822, 0.49176, 1.1557", \
                        "0.056004, 0.062488, 0.079110, 0.12095, 0.22587, 0.48964, 1.1537", \
                        "0.050560, 0.057594, 0.075270, 0.11852, 0.22434, 0.48898, 1.1539", \
                        "0.037854, 0.046147, 0.066057, 0.11240, 0.22270, 0.49001, 1.1572", \
                        "-0.0052651, 0.0066032, 0.034012, 0.093073, 0.21469, 0.49239, 1.1660", \
                        "-0.13615, -0.11839, -0.077698, 0.0080468, 0.17388, 0.48600, 1.1832");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080903, 0.095523, 0.13481, 0.24016, 0.52188, 1.2745, 3.2842", \
                        "0.080910, 0.095449, 0.13463, 0.24006, 0.52185, 1.2745, 3.2844", \
                        "0.080930, 0.095496, 0.13478, 0.24018, 0.52179, 1.2745, 3.2843", \
                        "0.080895, 0.095439, 0.13479, 0.23998, 0.52185, 1.2745, 3.2844", \
                        "0.091174, 0.10366, 0.13857, 0.24027, 0.52174, 1.2745, 3.2845", \
                        "0.12215, 0.13725, 0.17413, 0.26240, 0.52333, 1.2744, 3.2845", \
                        "0.15697, 0.17777, 0.22856, 0.34138, 0.58204, 1.2769, 3.2845");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045230, 0.052152, 0.070149, 0.11537, 0.22516, 0.48929, 1.1362", \
                        "0.045295, 0.052210, 0.070164, 0.11537, 0.22517, 0.48929, 1.1363", \
                        "0.046827, 0.053337, 0.070636, 0.11568, 0.22536, 0.48944, 1.1363", \
                        "0.052372, 0.058642, 0.075229, 0.11860, 0.22654, 0.49010, 1.1367", \
                        "0.067033, 0.072455, 0.087114, 0.12737, 0.23329, 0.49330, 1.1386", \
                        "0.10250, 0.10902, 0.12458, 0.16064, 0.25469, 0.50667, 1.1451", \
                        "0.16662, 0.17642, 0.19897, 0.24681, 0.34015, 0.55643, 1.1720");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13085, 0.14458, 0.18058, 0.27475, 0.52289, 1.1825, 2.9424", \
                        "0.13522, 0.14890, 0.18484, 0.27892, 0.52697, 1.1865, 2.9463", \
                        "0.14692, 0.16048, 0.19617, 0.28988, 0.53759, 1.1969, 2.9565", \
                        "0.17571, 0.18915, 0.22446, 0.31740, 0.56411, 1.2225, 2.9815", \
                        "0.23635, 0.24998, 0.28545, 0.37809, 0.62332, 1.2793, 3.0362", \
                        "0.35906, 0.37334, 0.41028, 0.50560, 0.75302, 1.4072, 3.1592", \
                        "0.61321, 0.62880, 0.66859, 0.76955, 1.0274, 1.6927, 3.4435");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066576, 0.073080, 0.089736, 0.13172, 0.23687, 0.50100, 1.1655", \
                        "0.071631, 0.078142, 0.094819, 0.13680, 0.24197, 0.50604, 1.1706", \
                        "0.086192, 0.092718, 0.10942, 0.15144, 0.25662, 0.52073, 1.1852", \
                        "0.12492, 0.13148, 0.14823, 0.19036, 0.29572, 0.56003, 1.2247", \
                        "0.21405, 0.22211, 0.24095, 0.28409, 0.39003, 0.65496, 1.3205", \
                        "0.39197, 0.40375, 0.43162, 0.49058, 0.60627, 0.87373, 1.5414", \
                        "0.75011, 0.76727, 0.80814, 0.89506, 1.0628, 1.3659, 2.0399");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.090753, 0.10607, 0.14656, 0.25595, 0.54813, 1.3296, 3.4168", \
                        "0.090805, 0.10608, 0.14675, 0.25588, 0.54815, 1.3296, 3.4170", \
                        "0.090831, 0.10601, 0.14673, 0.25590, 0.54821, 1.3295, 3.4169", \
                        "0.090950, 0.10609, 0.14673, 0.25596, 0.54816, 1.3295, 3.4168", \
                        "0.091986, 0.10695, 0.14740, 0.25599, 0.54825, 1.3297, 3.4169", \
                        "0.093837, 0.10878, 0.14913, 0.25770, 0.54867, 1.3296, 3.4169", \
                        "0.096159, 0.11115, 0.15146, 0.25983, 0.55186, 1.3308, 3.4169");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046583, 0.053481, 0.071335, 0.11639, 0.22593, 0.48987, 1.1366", \
                        "0.046549, 0.053424, 0.071303, 0.11636, 0.22593, 0.48979, 1.1368", \
                        "0.046577, 0.053441, 0.071300, 0.11631, 0.22589, 0.48984, 1.1368", \
                        "0.048600, 0.055040, 0.072317, 0.11685, 0.22615, 0.48999, 1.1367", \
                        "0.066070, 0.071117, 0.084775, 0.12303, 0.22810, 0.49096, 1.1375", \
                        "0.10387, 0.11092, 0.12784, 0.16432, 0.24908, 0.49551, 1.1398", \
                        "0.16242, 0.17204, 0.19528, 0.24595, 0.34592, 0.54949, 1.1495");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029964, 0.033091, 0.041304, 0.062809, 0.11949, 0.27008, 0.67143", \
                        "0.030272, 0.033389, 0.041581, 0.063062, 0.11971, 0.27028, 0.67161", \
                        "0.031608, 0.034683, 0.042803, 0.064181, 0.12075, 0.27125, 0.67254", \
                        "0.035897, 0.038936, 0.046954, 0.068120, 0.12440, 0.27466, 0.67579", \
                        "0.046005, 0.049065, 0.057104, 0.078192, 0.13407, 0.28365, 0.68420", \
                        "0.067827, 0.070984, 0.079209, 0.10063, 0.15673, 0.30563, 0.70473", \
                        "0.11461, 0.11796, 0.12660, 0.14882, 0.20627, 0.35651, 0.75450");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014719, 0.013156, 0.0089558, -0.0023208, -0.032524, -0.11325, -0.32883", \
                        "0.014823, 0.013261, 0.0090670, -0.0022012, -0.032399, -0.11312, -0.32870", \
                        "0.015277, 0.013715, 0.0095251, -0.0017304, -0.031911, -0.11262, -0.32820", \
                        "0.016865, 0.015279, 0.011052, -0.00024019, -0.030439, -0.11116, -0.32673", \
                        "0.021352, 0.019711, 0.015361, 0.0038889, -0.026476, -0.10731, -0.32296", \
                        "0.032235, 0.030579, 0.026149, 0.014377, -0.016543, -0.097862, -0.31384", \
                        "0.056831, 0.055222, 0.050905, 0.039202, 0.0078150, -0.074779, -0.29192");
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
                    values ("0.094240, 0.10581, 0.13614, 0.21541, 0.42367, 0.97655, 2.4511", \
                        "0.098235, 0.10977, 0.14003, 0.21937, 0.42785, 0.98091, 2.4555", \
                        "0.10780, 0.11923, 0.14932, 0.22867, 0.43752, 0.99104, 2.4659", \
                        "0.12555, 0.13685, 0.16679, 0.24592, 0.45494, 1.0090, 2.4843", \
                        "0.15544, 0.16698, 0.19732, 0.27704, 0.48657, 1.0413, 2.5174", \
                        "0.20684, 0.21893, 0.25049, 0.33266, 0.54662, 1.1052, 2.5837", \
                        "0.29877, 0.31217, 0.34667, 0.43431, 0.65744, 1.2316, 2.7227");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066576, 0.073080, 0.089736, 0.13172, 0.23687, 0.50100, 1.1655", \
                        "0.071631, 0.078142, 0.094819, 0.13680, 0.24197, 0.50604, 1.1706", \
                        "0.086192, 0.092718, 0.10942, 0.15144, 0.25662, 0.52073, 1.1852", \
                        "0.12492, 0.13148, 0.14823, 0.19036, 0.29572, 0.56003, 1.2247", \
                        "0.21405, 0.22211, 0.24095, 0.28409, 0.39003, 0.65496, 1.3205", \
                        "0.39197, 0.40375, 0.43162, 0.49058, 0.60576, 0.87261, 1.5400", \
                        "0.75011, 0.76727, 0.80814, 0.89506, 1.0619, 1.3635, 2.0360");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080250, 0.095076, 0.13445, 0.24017, 0.52187, 1.2744, 3.2844", \
                        "0.080350, 0.095085, 0.13455, 0.24017, 0.52182, 1.2745, 3.2845", \
                        "0.080337, 0.095108, 0.13459, 0.23999, 0.52189, 1.2745, 3.2845", \
                        "0.080640, 0.095314, 0.13465, 0.24017, 0.52174, 1.2745, 3.2843", \
                        "0.081982, 0.096710, 0.13587, 0.24096, 0.52195, 1.2745, 3.2843", \
                        "0.083899, 0.098336, 0.13751, 0.24296, 0.52382, 1.2744, 3.2844", \
                        "0.088101, 0.10266, 0.14165, 0.24623, 0.52738, 1.2788, 3.2846");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046583, 0.053481, 0.071335, 0.11639, 0.22593, 0.48987, 1.1366", \
                        "0.046549, 0.053424, 0.071303, 0.11636, 0.22593, 0.48979, 1.1368", \
                        "0.046577, 0.053441, 0.071300, 0.11631, 0.22589, 0.48984, 1.1368", \
                        "0.048600, 0.055040, 0.072317, 0.11685, 0.22615, 0.48999, 1.1367", \
                        "0.066070, 0.071117, 0.084775, 0.12303, 0.22810, 0.49096, 1.1375", \
                        "0.10387, 0.11092, 0.12784, 0.16432, 0.24908, 0.49551, 1.1398", \
                        "0.16221, 0.17183, 0.19528, 0.24595, 0.34592, 0.54949, 1.1495");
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
                    values ("0.13085, 0.14458, 0.18058, 0.27475, 0.52289, 1.1825, 2.9424", \
                        "0.13522, 0.14890, 0.18484, 0.27892, 0.52697, 1.1865, 2.9463", \
                        "0.14692, 0.16048, 0.19617, 0.28988, 0.53759, 1.1969, 2.9565", \
                        "0.17571, 0.18915, 0.22446, 0.31740, 0.56411, 1.2225, 2.9815", \
                        "0.23635, 0.24998, 0.28545, 0.37809, 0.62332, 1.2793, 3.0362", \
                        "0.35906, 0.37334, 0.41028, 0.50560, 0.75302, 1.4072, 3.1592", \
                        "0.61321, 0.62880, 0.66859, 0.76955, 1.0274, 1.6927, 3.4435");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062646, 0.069031, 0.085473, 0.12713, 0.23194, 0.49569, 1.1599", \
                        "0.068238, 0.074638, 0.091089, 0.13276, 0.23755, 0.50130, 1.1655", \
                        "0.084002, 0.090435, 0.10696, 0.14870, 0.25354, 0.51728, 1.1815", \
                        "0.12385, 0.13038, 0.14710, 0.18909, 0.29422, 0.55827, 1.2228", \
                        "0.21339, 0.22147, 0.24041, 0.28371, 0.38975, 0.65461, 1.3200", \
                        "0.39124, 0.40311, 0.43115, 0.49052, 0.60627, 0.87373, 1.5414", \
                        "0.74887, 0.76611, 0.80703, 0.89452, 1.0628, 1.3659, 2.0399");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.090753, 0.10607, 0.14656, 0.25595, 0.54813, 1.3296, 3.4168", \
                        "0.090805, 0.10608, 0.14675, 0.25588, 0.54815, 1.3296, 3.4170", \
                        "0.090831, 0.10601, 0.14673, 0.25590, 0.54821, 1.3295, 3.4169", \
                        "0.090950, 0.10609, 0.14673, 0.25596, 0.54816, 1.3295, 3.4168", \
                        "0.091986, 0.10695, 0.14740, 0.25599, 0.54825, 1.3297, 3.4169", \
                        "0.093837, 0.10878, 0.14913, 0.25770, 0.54867, 1.3296, 3.4169", \
                        "0.096159, 0.11115, 0.15146, 0.25983, 0.55186, 1.3308, 3.4169");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045875, 0.052801, 0.070749, 0.11586, 0.22550, 0.48952, 1.1365", \
                        "0.045878, 0.052795, 0.070738, 0.11585, 0.22549, 0.48953, 1.1365", \
                        "0.046024, 0.052934, 0.070831, 0.11590, 0.22552, 0.48946, 1.1364", \
                        "0.048349, 0.054711, 0.071982, 0.11652, 0.22586, 0.48975, 1.1366", \
                        "0.065658, 0.070781, 0.084215, 0.12258, 0.22780, 0.49070, 1.1374", \
                        "0.10355, 0.11066, 0.12738, 0.16360, 0.24807, 0.49517, 1.1396", \
                        "0.16242, 0.17204, 0.19497, 0.24528, 0.34421, 0.54758, 1.1488");
                }
            }
        }
    }
}
