/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__ss_027C_1v60") {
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
    cell ("gatelabs__isohi_1") {
        area : 12.512;
        cell_leakage_power : 0.0069769;
        leakage_power () {
            value : 0.0081509;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0055903;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0085760;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0055902;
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
            capacitance : 0.0019411;
            rise_capacitance : 0.0019359;
            fall_capacitance : 0.0019463;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019255;
            rise_capacitance : 0.0019261;
            fall_capacitance : 0.0019250;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.068628;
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
                    values ("0.10703, 0.12078, 0.15604, 0.24755, 0.48931, 1.1330, 2.8508", \
                        "0.11272, 0.12649, 0.16179, 0.25331, 0.49500, 1.1387, 2.8565", \
                        "0.12621, 0.13994, 0.17519, 0.26676, 0.50854, 1.1522, 2.8700", \
                        "0.15779, 0.17144, 0.20661, 0.29820, 0.54022, 1.1840, 2.9019", \
                        "0.22325, 0.23703, 0.27222, 0.36382, 0.60598, 1.2500, 2.9680", \
                        "0.33116, 0.34549, 0.38105, 0.47300, 0.71534, 1.3595, 3.0776", \
                        "0.50196, 0.51796, 0.55513, 0.64725, 0.88975, 1.5344, 3.2525");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22563, 0.23807, 0.26521, 0.32280, 0.45384, 0.78790, 1.6778", \
                        "0.23168, 0.24410, 0.27126, 0.32887, 0.45994, 0.79395, 1.6840", \
                        "0.24679, 0.25923, 0.28638, 0.34399, 0.47508, 0.80912, 1.6991", \
                        "0.28243, 0.29480, 0.32191, 0.37956, 0.51064, 0.84470, 1.7347", \
                        "0.36007, 0.37241, 0.39956, 0.45726, 0.58843, 0.92252, 1.8125", \
                        "0.52923, 0.54213, 0.56999, 0.62846, 0.76004, 1.0942, 1.9842", \
                        "0.85653, 0.87145, 0.90315, 0.96725, 1.1040, 1.4401, 2.3297");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044764, 0.061678, 0.10761, 0.23196, 0.56479, 1.4534, 3.8267", \
                        "0.044706, 0.061654, 0.10772, 0.23215, 0.56487, 1.4534, 3.8266", \
                        "0.044671, 0.061649, 0.10767, 0.23217, 0.56487, 1.4534, 3.8267", \
                        "0.044729, 0.061620, 0.10768, 0.23209, 0.56486, 1.4535, 3.8267", \
                        "0.045818, 0.062405, 0.10799, 0.23204, 0.56476, 1.4534, 3.8269", \
                        "0.049402, 0.065333, 0.10965, 0.23314, 0.56529, 1.4534, 3.8267", \
                        "0.059629, 0.073532, 0.11459, 0.23468, 0.56658, 1.4545, 3.8267");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043858, 0.053545, 0.077135, 0.13536, 0.29137, 0.72697, 1.9071", \
                        "0.043764, 0.053577, 0.077126, 0.13536, 0.29140, 0.72701, 1.9070", \
                        "0.043900, 0.053546, 0.077150, 0.13538, 0.29139, 0.72704, 1.9072", \
                        "0.043900, 0.053555, 0.077150, 0.13535, 0.29138, 0.72697, 1.9070", \
                        "0.043964, 0.053605, 0.077195, 0.13535, 0.29140, 0.72696, 1.9069", \
                        "0.046680, 0.056162, 0.079296, 0.13657, 0.29174, 0.72707, 1.9068", \
                        "0.056288, 0.066618, 0.090576, 0.14774, 0.29941, 0.72916, 1.9072");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0060392, 0.0071572, 0.010087, 0.017776, 0.038184, 0.092572, 0.23753", \
                        "0.0059899, 0.0071079, 0.010039, 0.017731, 0.038138, 0.092524, 0.23748", \
                        "0.0059232, 0.0070387, 0.0099667, 0.017662, 0.038073, 0.092460, 0.23742", \
                        "0.0058033, 0.0069141, 0.0098358, 0.017541, 0.037967, 0.092364, 0.23733", \
                        "0.0056417, 0.0067457, 0.0096607, 0.017370, 0.037815, 0.092233, 0.23722", \
                        "0.0054974, 0.0065954, 0.0095026, 0.017205, 0.037658, 0.092097, 0.23712", \
                        "0.0054053, 0.0064989, 0.0093990, 0.017091, 0.037537, 0.091993, 0.23710");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0099862, 0.0089730, 0.0062041, -0.0013615, -0.021709, -0.076073, -0.22122", \
                        "0.0099368, 0.0089241, 0.0061552, -0.0014086, -0.021755, -0.076118, -0.22127", \
                        "0.0098685, 0.0088564, 0.0060860, -0.0014753, -0.021819, -0.076181, -0.22133", \
                        "0.0097981, 0.0087851, 0.0060158, -0.0015419, -0.021882, -0.076244, -0.22140", \
                        "0.0097369, 0.0087199, 0.0059478, -0.0015992, -0.021926, -0.076283, -0.22143", \
                        "0.0096665, 0.0086435, 0.0058730, -0.0016541, -0.021953, -0.076297, -0.22145", \
                        "0.0095894, 0.0085602, 0.0057809, -0.0017382, -0.022002, -0.076318, -0.22145");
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
                    values ("0.10703, 0.12078, 0.15604, 0.24755, 0.48931, 1.1330, 2.8508", \
                        "0.11272, 0.12649, 0.16179, 0.25331, 0.49500, 1.1387, 2.8565", \
                        "0.12621, 0.13994, 0.17519, 0.26676, 0.50854, 1.1522, 2.8700", \
                        "0.15779, 0.17144, 0.20661, 0.29820, 0.54022, 1.1840, 2.9019", \
                        "0.22325, 0.23703, 0.27222, 0.36382, 0.60598, 1.2500, 2.9680", \
                        "0.33116, 0.34549, 0.38105, 0.47300, 0.71534, 1.3595, 3.0776", \
                        "0.50196, 0.51796, 0.55513, 0.64725, 0.88975, 1.5344, 3.2525");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22563, 0.23807, 0.26521, 0.32280, 0.45384, 0.78790, 1.6778", \
                        "0.23168, 0.24410, 0.27126, 0.32887, 0.45994, 0.79395, 1.6840", \
                        "0.24679, 0.25923, 0.28638, 0.34399, 0.47508, 0.80912, 1.6991", \
                        "0.28243, 0.29480, 0.32191, 0.37956, 0.51064, 0.84470, 1.7347", \
                        "0.36007, 0.37241, 0.39956, 0.45726, 0.58843, 0.92252, 1.8125", \
                        "0.52923, 0.54213, 0.56999, 0.62846, 0.76004, 1.0942, 1.9842", \
                        "0.85653, 0.87145, 0.90315, 0.96725, 1.1040, 1.4401, 2.3297");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044764, 0.061678, 0.10761, 0.23196, 0.56479, 1.4534, 3.8267", \
                        "0.044706, 0.061654, 0.10772, 0.23215, 0.56487, 1.4534, 3.8266", \
                        "0.044671, 0.061649, 0.10767, 0.23217, 0.56487, 1.4534, 3.8267", \
                        "0.044729, 0.061620, 0.10768, 0.23209, 0.56486, 1.4535, 3.8267", \
                        "0.045818, 0.062405, 0.10799, 0.23204, 0.56476, 1.4534, 3.8269", \
                        "0.049402, 0.065333, 0.10965, 0.23314, 0.56529, 1.4534, 3.8267", \
                        "0.059629, 0.073532, 0.11459, 0.23468, 0.56658, 1.4545, 3.8267");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043858, 0.053545, 0.077135, 0.13536, 0.29137, 0.72697, 1.9071", \
                        "0.043764, 0.053577, 0.077126, 0.13536, 0.29140, 0.72701, 1.9070", \
                        "0.043900, 0.053546, 0.077150, 0.13538, 0.29139, 0.72704, 1.9072", \
                        "0.043900, 0.053555, 0.077150, 0.13535, 0.29138, 0.72697, 1.9070", \
                        "0.043964, 0.053605, 0.077195, 0.13535, 0.29140, 0.72696, 1.9069", \
                        "0.046680, 0.056162, 0.079296, 0.13657, 0.29174, 0.72707, 1.9068", \
                        "0.056288, 0.066618, 0.090576, 0.14774, 0.29941, 0.72916, 1.9072");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.097107, 0.11078, 0.14570, 0.23665, 0.47780, 1.1210, 2.8384", \
                        "0.10300, 0.11668, 0.15160, 0.24263, 0.48379, 1.1270, 2.8443", \
                        "0.11644, 0.13007, 0.16498, 0.25614, 0.49738, 1.1406, 2.8580", \
                        "0.14750, 0.16106, 0.19593, 0.28728, 0.52876, 1.1721, 2.8895", \
                        "0.20743, 0.22120, 0.25630, 0.34765, 0.58942, 1.2330, 2.9505", \
                        "0.30464, 0.31906, 0.35462, 0.44624, 0.68840, 1.3321, 3.0497", \
                        "0.45644, 0.47310, 0.51077, 0.60275, 0.84487, 1.4892, 3.2068");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20165, 0.21408, 0.24132, 0.29908, 0.43035, 0.76457, 1.6546", \
                        "0.20616, 0.21862, 0.24585, 0.30365, 0.43491, 0.76909, 1.6592", \
                        "0.21882, 0.23125, 0.25851, 0.31629, 0.44758, 0.78178, 1.6718", \
                        "0.25163, 0.26406, 0.29126, 0.34906, 0.48033, 0.81456, 1.7046", \
                        "0.33110, 0.34345, 0.37060, 0.42843, 0.55987, 0.89412, 1.7842", \
                        "0.50950, 0.52245, 0.55060, 0.60946, 0.74138, 1.0757, 1.9658", \
                        "0.83226, 0.84821, 0.88039, 0.94388, 1.0804, 1.4180, 2.3076");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043967, 0.060815, 0.10690, 0.23131, 0.56413, 1.4529, 3.8261", \
                        "0.043968, 0.060719, 0.10691, 0.23141, 0.56403, 1.4529, 3.8262", \
                        "0.043980, 0.060820, 0.10691, 0.23128, 0.56417, 1.4528, 3.8263", \
                        "0.044069, 0.060871, 0.10685, 0.23142, 0.56409, 1.4528, 3.8263", \
                        "0.045950, 0.062352, 0.10766, 0.23145, 0.56418, 1.4530, 3.8263", \
                        "0.050508, 0.065839, 0.10965, 0.23262, 0.56476, 1.4530, 3.8263", \
                        "0.063302, 0.076773, 0.11619, 0.23463, 0.56601, 1.4540, 3.8261");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043846, 0.053473, 0.077085, 0.13529, 0.29136, 0.72695, 1.9071", \
                        "0.043928, 0.053531, 0.077099, 0.13527, 0.29135, 0.72699, 1.9070", \
                        "0.043771, 0.053533, 0.077064, 0.13528, 0.29135, 0.72702, 1.9072", \
                        "0.043840, 0.053556, 0.077075, 0.13525, 0.29128, 0.72688, 1.9072", \
                        "0.043917, 0.053730, 0.077218, 0.13534, 0.29129, 0.72697, 1.9068", \
                        "0.047908, 0.057477, 0.080337, 0.13732, 0.29201, 0.72696, 1.9073", \
                        "0.063876, 0.072965, 0.094142, 0.14821, 0.30058, 0.73108, 1.9071");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0050414, 0.0061655, 0.0090946, 0.016767, 0.037149, 0.091508, 0.23644", \
                        "0.0050269, 0.0061513, 0.0090829, 0.016760, 0.037141, 0.091497, 0.23643", \
                        "0.0049502, 0.0060696, 0.0090010, 0.016690, 0.037078, 0.091434, 0.23636", \
                        "0.0047630, 0.0058759, 0.0088035, 0.016512, 0.036925, 0.091295, 0.23623", \
                        "0.0045359, 0.0056409, 0.0085616, 0.016271, 0.036707, 0.091105, 0.23606", \
                        "0.0043565, 0.0054555, 0.0083649, 0.016070, 0.036512, 0.090934, 0.23594", \
                        "0.0042603, 0.0053528, 0.0082531, 0.015946, 0.036390, 0.090830, 0.23591");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0087800, 0.0077712, 0.0050116, -0.0025247, -0.022834, -0.077172, -0.22231", \
                        "0.0087183, 0.0077105, 0.0049519, -0.0025826, -0.022892, -0.077231, -0.22237", \
                        "0.0086320, 0.0076230, 0.0048651, -0.0026667, -0.022975, -0.077314, -0.22245", \
                        "0.0085429, 0.0075311, 0.0047719, -0.0027572, -0.023062, -0.077399, -0.22254", \
                        "0.0084533, 0.0074349, 0.0046649, -0.0028576, -0.023143, -0.077468, -0.22260", \
                        "0.0083573, 0.0073302, 0.0045526, -0.0029651, -0.023227, -0.077529, -0.22265", \
                        "0.0082935, 0.0072613, 0.0044729, -0.0030495, -0.023295, -0.077571, -0.22268");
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
                    values ("0.097107, 0.11078, 0.14570, 0.23665, 0.47780, 1.1210, 2.8384", \
                        "0.10300, 0.11668, 0.15160, 0.24263, 0.48379, 1.1270, 2.8443", \
                        "0.11644, 0.13007, 0.16498, 0.25614, 0.49738, 1.1406, 2.8580", \
                        "0.14750, 0.16106, 0.19593, 0.28728, 0.52876, 1.1721, 2.8895", \
                        "0.20743, 0.22120, 0.25630, 0.34765, 0.58942, 1.2330, 2.9505", \
                        "0.30464, 0.31906, 0.35462, 0.44624, 0.68840, 1.3321, 3.0497", \
                        "0.45644, 0.47310, 0.51077, 0.60275, 0.84487, 1.4892, 3.2068");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20165, 0.21408, 0.24132, 0.29908, 0.43035, 0.76457, 1.6546", \
                        "0.20616, 0.21862, 0.24585, 0.30365, 0.43491, 0.76909, 1.6592", \
                        "0.21882, 0.23125, 0.25851, 0.31629, 0.44758, 0.78178, 1.6718", \
                        "0.25163, 0.26406, 0.29126, 0.34906, 0.48033, 0.81456, 1.7046", \
                        "0.33110, 0.34345, 0.37060, 0.42843, 0.55987, 0.89412, 1.7842", \
                        "0.50950, 0.52245, 0.55060, 0.60946, 0.74138, 1.0757, 1.9658", \
                        "0.83226, 0.84821, 0.88039, 0.94388, 1.0804, 1.4180, 2.3076");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043967, 0.060815, 0.10690, 0.23131, 0.56413, 1.4529, 3.8261", \
                        "0.043968, 0.060719, 0.10691, 0.23141, 0.56403, 1.4529, 3.8262", \
                        "0.043980, 0.060820, 0.10691, 0.23128, 0.56417, 1.4528, 3.8263", \
                        "0.044069, 0.060871, 0.10685, 0.23142, 0.56409, 1.4528, 3.8263", \
                        "0.045950, 0.062352, 0.10766, 0.23145, 0.56418, 1.4530, 3.8263", \
                        "0.050508, 0.065839, 0.10965, 0.23262, 0.56476, 1.4530, 3.8263", \
                        "0.063302, 0.076773, 0.11619, 0.23463, 0.56601, 1.4540, 3.8261");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043846, 0.053473, 0.077085, 0.13529, 0.29136, 0.72695, 1.9071", \
                        "0.043928, 0.053531, 0.077099, 0.13527, 0.29135, 0.72699, 1.9070", \
                        "0.043771, 0.053533, 0.077064, 0.13528, 0.29135, 0.72702, 1.9072", \
                        "0.043840, 0.053556, 0.077075, 0.13525, 0.29128, 0.72688, 1.9072", \
                        "0.043917, 0.053730, 0.077218, 0.13534, 0.29129, 0.72697, 1.9068", \
                        "0.047908, 0.057477, 0.080337, 0.13732, 0.29201, 0.72696, 1.9073", \
                        "0.063876, 0.072965, 0.094142, 0.14821, 0.30058, 0.73108, 1.9071");
                }
            }
        }
    }
}
