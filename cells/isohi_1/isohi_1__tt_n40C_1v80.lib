/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__tt_n40C_1v80") {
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
    cell ("gatelabs__isohi_1") {
        area : 12.512;
        cell_leakage_power : 0.010323;
        leakage_power () {
            value : 0.012359;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0091191;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.010696;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0091191;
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
            capacitance : 0.0019930;
            rise_capacitance : 0.0019887;
            fall_capacitance : 0.0019973;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019777;
            rise_capacitance : 0.0019780;
            fall_capacitance : 0.0019774;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.099090;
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
                    values ("0.066097, 0.075463, 0.099531, 0.16192, 0.32650, 0.76491, 1.9350", \
                        "0.071035, 0.080404, 0.10439, 0.16679, 0.33147, 0.76986, 1.9399", \
                        "0.082703, 0.092013, 0.11594, 0.17835, 0.34311, 0.78159, 1.9516", \
                        "0.10711, 0.11642, 0.14028, 0.20277, 0.36763, 0.80624, 1.9764", \
                        "0.14334, 0.15279, 0.17677, 0.23930, 0.40436, 0.84313, 2.0134", \
                        "0.19077, 0.20079, 0.22510, 0.28752, 0.45268, 0.89168, 2.0620", \
                        "0.23747, 0.24972, 0.27609, 0.33873, 0.50374, 0.94283, 2.1134");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13624, 0.14413, 0.16124, 0.19717, 0.27738, 0.47848, 1.0128", \
                        "0.14191, 0.14981, 0.16691, 0.20285, 0.28307, 0.48415, 1.0186", \
                        "0.15611, 0.16399, 0.18108, 0.21703, 0.29726, 0.49832, 1.0327", \
                        "0.18770, 0.19554, 0.21263, 0.24860, 0.32885, 0.52992, 1.0643", \
                        "0.25717, 0.26512, 0.28233, 0.31850, 0.39889, 0.60000, 1.1345", \
                        "0.39314, 0.40207, 0.42108, 0.45983, 0.54263, 0.74437, 1.2788", \
                        "0.64065, 0.65173, 0.67467, 0.71927, 0.80757, 1.0118, 1.5469");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029510, 0.041305, 0.073581, 0.16052, 0.39289, 1.0131, 2.6700", \
                        "0.029530, 0.041379, 0.073631, 0.16037, 0.39268, 1.0133, 2.6699", \
                        "0.029510, 0.041349, 0.073604, 0.16037, 0.39274, 1.0132, 2.6701", \
                        "0.029759, 0.041555, 0.073675, 0.16054, 0.39267, 1.0133, 2.6699", \
                        "0.031343, 0.042659, 0.074291, 0.16090, 0.39308, 1.0133, 2.6700", \
                        "0.035470, 0.045826, 0.075795, 0.16128, 0.39359, 1.0135, 2.6701", \
                        "0.046129, 0.055615, 0.081646, 0.16282, 0.39366, 1.0142, 2.6706");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026899, 0.032900, 0.047457, 0.082750, 0.17514, 0.43273, 1.1343", \
                        "0.026954, 0.032908, 0.047469, 0.082746, 0.17514, 0.43272, 1.1343", \
                        "0.026931, 0.032907, 0.047465, 0.082736, 0.17513, 0.43271, 1.1342", \
                        "0.026943, 0.032912, 0.047450, 0.082739, 0.17513, 0.43270, 1.1342", \
                        "0.027571, 0.033489, 0.047831, 0.082927, 0.17520, 0.43269, 1.1342", \
                        "0.032239, 0.038341, 0.053033, 0.087891, 0.17850, 0.43344, 1.1342", \
                        "0.042854, 0.049680, 0.065158, 0.099968, 0.18716, 0.43729, 1.1355");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0072730, 0.0086977, 0.012424, 0.022182, 0.048013, 0.11685, 0.30058", \
                        "0.0071936, 0.0086161, 0.012340, 0.022100, 0.047934, 0.11677, 0.30050", \
                        "0.0070720, 0.0084846, 0.012197, 0.021964, 0.047814, 0.11666, 0.30039", \
                        "0.0068748, 0.0082791, 0.011982, 0.021755, 0.047633, 0.11650, 0.30024", \
                        "0.0066709, 0.0080667, 0.011757, 0.021521, 0.047417, 0.11632, 0.30008", \
                        "0.0065394, 0.0079271, 0.011607, 0.021356, 0.047241, 0.11618, 0.29997", \
                        "0.0065582, 0.0079386, 0.011605, 0.021337, 0.047217, 0.11615, 0.29998");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012548, 0.011266, 0.0077531, -0.0018361, -0.027597, -0.096406, -0.28011", \
                        "0.012457, 0.011173, 0.0076601, -0.0019258, -0.027685, -0.096491, -0.28020", \
                        "0.012361, 0.011077, 0.0075636, -0.0020193, -0.027775, -0.096580, -0.28029", \
                        "0.012282, 0.010995, 0.0074809, -0.0020921, -0.027837, -0.096639, -0.28035", \
                        "0.012197, 0.010904, 0.0073954, -0.0021493, -0.027866, -0.096655, -0.28036", \
                        "0.012118, 0.010814, 0.0072994, -0.0022240, -0.027897, -0.096664, -0.28036", \
                        "0.012047, 0.010731, 0.0071963, -0.0023238, -0.027961, -0.096683, -0.28037");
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
                    values ("0.066097, 0.075463, 0.099531, 0.16192, 0.32650, 0.76491, 1.9350", \
                        "0.071035, 0.080404, 0.10439, 0.16679, 0.33147, 0.76986, 1.9399", \
                        "0.082703, 0.092013, 0.11594, 0.17835, 0.34311, 0.78159, 1.9516", \
                        "0.10711, 0.11642, 0.14028, 0.20277, 0.36763, 0.80624, 1.9764", \
                        "0.14334, 0.15279, 0.17677, 0.23930, 0.40436, 0.84313, 2.0134", \
                        "0.19077, 0.20079, 0.22510, 0.28752, 0.45268, 0.89168, 2.0620", \
                        "0.23747, 0.24972, 0.27609, 0.33873, 0.50374, 0.94283, 2.1134");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13624, 0.14413, 0.16124, 0.19717, 0.27738, 0.47848, 1.0128", \
                        "0.14191, 0.14981, 0.16691, 0.20285, 0.28307, 0.48415, 1.0186", \
                        "0.15611, 0.16399, 0.18108, 0.21703, 0.29726, 0.49832, 1.0327", \
                        "0.18770, 0.19554, 0.21263, 0.24860, 0.32885, 0.52992, 1.0643", \
                        "0.25717, 0.26512, 0.28233, 0.31850, 0.39889, 0.60000, 1.1345", \
                        "0.39314, 0.40207, 0.42108, 0.45983, 0.54263, 0.74437, 1.2788", \
                        "0.64065, 0.65173, 0.67467, 0.71927, 0.80757, 1.0118, 1.5469");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029510, 0.041305, 0.073581, 0.16052, 0.39289, 1.0131, 2.6700", \
                        "0.029530, 0.041379, 0.073631, 0.16037, 0.39268, 1.0133, 2.6699", \
                        "0.029510, 0.041349, 0.073604, 0.16037, 0.39274, 1.0132, 2.6701", \
                        "0.029759, 0.041555, 0.073675, 0.16054, 0.39267, 1.0133, 2.6699", \
                        "0.031343, 0.042659, 0.074291, 0.16090, 0.39308, 1.0133, 2.6700", \
                        "0.035470, 0.045826, 0.075795, 0.16128, 0.39359, 1.0135, 2.6701", \
                        "0.046129, 0.055615, 0.081646, 0.16282, 0.39366, 1.0142, 2.6706");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026899, 0.032900, 0.047457, 0.082750, 0.17514, 0.43273, 1.1343", \
                        "0.026954, 0.032908, 0.047469, 0.082746, 0.17514, 0.43272, 1.1343", \
                        "0.026931, 0.032907, 0.047465, 0.082736, 0.17513, 0.43271, 1.1342", \
                        "0.026943, 0.032912, 0.047450, 0.082739, 0.17513, 0.43270, 1.1342", \
                        "0.027571, 0.033489, 0.047831, 0.082927, 0.17520, 0.43269, 1.1342", \
                        "0.032239, 0.038341, 0.053033, 0.087891, 0.17850, 0.43344, 1.1342", \
                        "0.042854, 0.049680, 0.065158, 0.099968, 0.18716, 0.43729, 1.1355");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060155, 0.069486, 0.093370, 0.15551, 0.31988, 0.75804, 1.9280", \
                        "0.065177, 0.074483, 0.098382, 0.16056, 0.32494, 0.76311, 1.9330", \
                        "0.076586, 0.085851, 0.10970, 0.17197, 0.33654, 0.77478, 1.9447", \
                        "0.098353, 0.10766, 0.13149, 0.19379, 0.35856, 0.79693, 1.9668", \
                        "0.12906, 0.13851, 0.16242, 0.22498, 0.38985, 0.82844, 1.9984", \
                        "0.16743, 0.17769, 0.20209, 0.26440, 0.42942, 0.86832, 2.0385", \
                        "0.19821, 0.21131, 0.23874, 0.30153, 0.46623, 0.90508, 2.0756");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12030, 0.12822, 0.14541, 0.18147, 0.26185, 0.46300, 0.99746", \
                        "0.12471, 0.13263, 0.14980, 0.18590, 0.26628, 0.46746, 1.0019", \
                        "0.13727, 0.14515, 0.16233, 0.19844, 0.27882, 0.48003, 1.0145", \
                        "0.16899, 0.17687, 0.19400, 0.23009, 0.31051, 0.51173, 1.0462", \
                        "0.24332, 0.25125, 0.26853, 0.30486, 0.38543, 0.58669, 1.1212", \
                        "0.38055, 0.39010, 0.40961, 0.44830, 0.53151, 0.73390, 1.2682", \
                        "0.61347, 0.62619, 0.65136, 0.69710, 0.78438, 0.98859, 1.5251");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028985, 0.040899, 0.073207, 0.16008, 0.39261, 1.0130, 2.6697", \
                        "0.028946, 0.040908, 0.073206, 0.16016, 0.39262, 1.0131, 2.6698", \
                        "0.029062, 0.040944, 0.073237, 0.16005, 0.39268, 1.0131, 2.6699", \
                        "0.029819, 0.041391, 0.073413, 0.16025, 0.39252, 1.0131, 2.6697", \
                        "0.031672, 0.042761, 0.074234, 0.16078, 0.39279, 1.0131, 2.6698", \
                        "0.037157, 0.046973, 0.076197, 0.16115, 0.39347, 1.0132, 2.6700", \
                        "0.050215, 0.059229, 0.084326, 0.16342, 0.39352, 1.0138, 2.6701");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026936, 0.032881, 0.047399, 0.082658, 0.17506, 0.43270, 1.1343", \
                        "0.026933, 0.032898, 0.047405, 0.082647, 0.17506, 0.43271, 1.1343", \
                        "0.026926, 0.032842, 0.047401, 0.082642, 0.17505, 0.43271, 1.1343", \
                        "0.026940, 0.032933, 0.047441, 0.082668, 0.17508, 0.43266, 1.1343", \
                        "0.028031, 0.033842, 0.048060, 0.083009, 0.17521, 0.43267, 1.1343", \
                        "0.036511, 0.042094, 0.055195, 0.088648, 0.17958, 0.43402, 1.1343", \
                        "0.051754, 0.058536, 0.072682, 0.10321, 0.18703, 0.43872, 1.1369");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0061193, 0.0075541, 0.011285, 0.021023, 0.046824, 0.11563, 0.29933", \
                        "0.0060684, 0.0074993, 0.011229, 0.020976, 0.046782, 0.11559, 0.29928", \
                        "0.0058886, 0.0073076, 0.011031, 0.020799, 0.046632, 0.11545, 0.29915", \
                        "0.0056078, 0.0070168, 0.010730, 0.020507, 0.046376, 0.11522, 0.29893", \
                        "0.0053385, 0.0067367, 0.010432, 0.020202, 0.046093, 0.11498, 0.29870", \
                        "0.0051952, 0.0065827, 0.010265, 0.020016, 0.045901, 0.11482, 0.29858", \
                        "0.0052443, 0.0066222, 0.010284, 0.020020, 0.045895, 0.11482, 0.29863");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010928, 0.0096486, 0.0061577, -0.0033811, -0.029086, -0.097858, -0.28155", \
                        "0.010808, 0.0095306, 0.0060407, -0.0034953, -0.029199, -0.097970, -0.28166", \
                        "0.010683, 0.0094058, 0.0059144, -0.0036181, -0.029319, -0.098091, -0.28178", \
                        "0.010578, 0.0092939, 0.0057966, -0.0037304, -0.029420, -0.098183, -0.28187", \
                        "0.010466, 0.0091662, 0.0056608, -0.0038532, -0.029511, -0.098250, -0.28193", \
                        "0.010414, 0.0091047, 0.0055796, -0.0039335, -0.029563, -0.098273, -0.28193", \
                        "0.010512, 0.0091847, 0.0056415, -0.0038876, -0.029509, -0.098190, -0.28183");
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
                    values ("0.060155, 0.069486, 0.093370, 0.15551, 0.31988, 0.75804, 1.9280", \
                        "0.065177, 0.074483, 0.098382, 0.16056, 0.32494, 0.76311, 1.9330", \
                        "0.076586, 0.085851, 0.10970, 0.17197, 0.33654, 0.77478, 1.9447", \
                        "0.098353, 0.10766, 0.13149, 0.19379, 0.35856, 0.79693, 1.9668", \
                        "0.12906, 0.13851, 0.16242, 0.22498, 0.38985, 0.82844, 1.9984", \
                        "0.16743, 0.17769, 0.20209, 0.26440, 0.42942, 0.86832, 2.0385", \
                        "0.19821, 0.21131, 0.23874, 0.30153, 0.46623, 0.90508, 2.0756");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12030, 0.12822, 0.14541, 0.18147, 0.26185, 0.46300, 0.99746", \
                        "0.12471, 0.13263, 0.14980, 0.18590, 0.26628, 0.46746, 1.0019", \
                        "0.13727, 0.14515, 0.16233, 0.19844, 0.27882, 0.48003, 1.0145", \
                        "0.16899, 0.17687, 0.19400, 0.23009, 0.31051, 0.51173, 1.0462", \
                        "0.24332, 0.25125, 0.26853, 0.30486, 0.38543, 0.58669, 1.1212", \
                        "0.38055, 0.39010, 0.40961, 0.44830, 0.53151, 0.73390, 1.2682", \
                        "0.61347, 0.62619, 0.65136, 0.69710, 0.78438, 0.98859, 1.5251");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028985, 0.040899, 0.073207, 0.16008, 0.39261, 1.0130, 2.6697", \
                        "0.028946, 0.040908, 0.073206, 0.16016, 0.39262, 1.0131, 2.6698", \
                        "0.029062, 0.040944, 0.073237, 0.16005, 0.39268, 1.0131, 2.6699", \
                        "0.029819, 0.041391, 0.073413, 0.16025, 0.39252, 1.0131, 2.6697", \
                        "0.031672, 0.042761, 0.074234, 0.16078, 0.39279, 1.0131, 2.6698", \
                        "0.037157, 0.046973, 0.076197, 0.16115, 0.39347, 1.0132, 2.6700", \
                        "0.050215, 0.059229, 0.084326, 0.16342, 0.39352, 1.0138, 2.6701");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026936, 0.032881, 0.047399, 0.082658, 0.17506, 0.43270, 1.1343", \
                        "0.026933, 0.032898, 0.047405, 0.082647, 0.17506, 0.43271, 1.1343", \
                        "0.026926, 0.032842, 0.047401, 0.082642, 0.17505, 0.43271, 1.1343", \
                        "0.026940, 0.032933, 0.047441, 0.082668, 0.17508, 0.43266, 1.1343", \
                        "0.028031, 0.033842, 0.048060, 0.083009, 0.17521, 0.43267, 1.1343", \
                        "0.036511, 0.042094, 0.055195, 0.088648, 0.17958, 0.43402, 1.1343", \
                        "0.051754, 0.058536, 0.072682, 0.10321, 0.18703, 0.43872, 1.1369");
                }
            }
        }
    }
}
