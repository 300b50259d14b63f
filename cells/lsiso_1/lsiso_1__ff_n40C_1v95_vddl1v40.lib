/* gatelabs standard cells at ff_n40C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_n40C_1v95_vddl1v40") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.033238;
        leakage_power () {
            value : 0.035224;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.035224;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.030379;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.032124;
            when : "A&SLEEP";
        }
        is_level_shifter : true;
        level_shifter_type : "LH";
        pg_pin ("VDDL") {
            pg_type : "primary_power";
            voltage_name : "VDDL";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            std_cell_main_rail : true;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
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
            capacitance : 0.0046369;
            rise_capacitance : 0.0046371;
            fall_capacitance : 0.0046368;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022085;
            rise_capacitance : 0.0022062;
            fall_capacitance : 0.0022107;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.072556;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            output_signal_level : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069451, 0.082555, 0.11613, 0.20294, 0.42983, 1.0320, 2.6378", \
                        "0.075622, 0.088599, 0.12203, 0.20880, 0.43583, 1.0380, 2.6439", \
                        "0.090002, 0.10280, 0.13595, 0.22256, 0.44990, 1.0525, 2.6586", \
                        "0.12190, 0.13454, 0.16730, 0.25358, 0.48104, 1.0842, 2.6908", \
                        "0.18632, 0.19876, 0.23103, 0.31663, 0.54374, 1.1473, 2.7544", \
                        "0.31917, 0.33184, 0.36344, 0.44796, 0.67409, 1.2772, 2.8848", \
                        "0.59861, 0.61311, 0.64474, 0.72782, 0.95229, 1.5540, 3.1613");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23953, 0.24502, 0.25673, 0.27945, 0.32434, 0.42497, 0.68325", \
                        "0.24370, 0.24921, 0.26091, 0.28363, 0.32853, 0.42912, 0.68745", \
                        "0.25811, 0.26359, 0.27526, 0.29796, 0.34287, 0.44351, 0.70176", \
                        "0.29612, 0.30162, 0.31327, 0.33596, 0.38086, 0.48151, 0.73976", \
                        "0.38804, 0.39353, 0.40516, 0.42785, 0.47274, 0.57339, 0.83162", \
                        "0.59042, 0.59590, 0.60755, 0.63022, 0.67511, 0.77571, 1.0338", \
                        "0.97735, 0.98289, 0.99453, 1.0173, 1.0623, 1.1630, 1.4214");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050317, 0.066766, 0.11067, 0.22848, 0.54332, 1.3844, 3.6309", \
                        "0.050335, 0.066714, 0.11064, 0.22836, 0.54335, 1.3845, 3.6307", \
                        "0.050322, 0.066781, 0.11069, 0.22849, 0.54335, 1.3845, 3.6308", \
                        "0.050488, 0.066771, 0.11069, 0.22830, 0.54334, 1.3845, 3.6307", \
                        "0.053078, 0.068215, 0.11115, 0.22860, 0.54332, 1.3844, 3.6310", \
                        "0.061527, 0.074051, 0.11293, 0.22884, 0.54346, 1.3845, 3.6309", \
                        "0.073315, 0.083758, 0.11761, 0.22918, 0.54355, 1.3848, 3.6308");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023882, 0.027368, 0.035347, 0.053276, 0.096804, 0.21582, 0.55023", \
                        "0.023896, 0.027389, 0.035371, 0.053310, 0.096827, 0.21581, 0.55023", \
                        "0.023889, 0.027400, 0.035386, 0.053319, 0.096823, 0.21582, 0.55018", \
                        "0.023902, 0.027404, 0.035396, 0.053336, 0.096819, 0.21581, 0.55019", \
                        "0.023900, 0.027411, 0.035397, 0.053339, 0.096831, 0.21582, 0.55020", \
                        "0.023910, 0.027402, 0.035396, 0.053344, 0.096814, 0.21582, 0.55016", \
                        "0.023986, 0.027486, 0.035508, 0.053422, 0.096981, 0.21610, 0.55037");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031044, 0.032774, 0.037270, 0.048900, 0.079383, 0.16024, 0.37546", \
                        "0.031108, 0.032818, 0.037296, 0.048911, 0.079421, 0.16030, 0.37552", \
                        "0.031544, 0.033227, 0.037657, 0.049262, 0.079820, 0.16074, 0.37600", \
                        "0.033603, 0.035261, 0.039642, 0.051210, 0.081773, 0.16278, 0.37811", \
                        "0.038872, 0.040481, 0.044778, 0.056263, 0.086778, 0.16785, 0.38328", \
                        "0.050784, 0.052333, 0.056504, 0.067854, 0.098236, 0.17927, 0.39482", \
                        "0.076275, 0.077757, 0.081837, 0.092998, 0.12315, 0.20402, 0.41961");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046431, 0.044988, 0.041058, 0.030121, 0.000097384, -0.080565, -0.29615", \
                        "0.045599, 0.044155, 0.040215, 0.029270, -0.00075093, -0.081414, -0.29700", \
                        "0.044889, 0.043438, 0.039483, 0.028518, -0.0014995, -0.082147, -0.29771", \
                        "0.044376, 0.042920, 0.038954, 0.027983, -0.0020222, -0.082681, -0.29822", \
                        "0.044094, 0.042637, 0.038673, 0.027691, -0.0023188, -0.082968, -0.29854", \
                        "0.046380, 0.044909, 0.040971, 0.029985, -0.000026165, -0.080674, -0.29626", \
                        "0.051481, 0.050030, 0.046041, 0.035075, 0.0050813, -0.075549, -0.29111");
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
                    values ("0.069451, 0.082555, 0.11613, 0.20294, 0.42983, 1.0320, 2.6378", \
                        "0.075622, 0.088599, 0.12203, 0.20880, 0.43583, 1.0380, 2.6439", \
                        "0.090002, 0.10280, 0.13595, 0.22256, 0.44990, 1.0525, 2.6586", \
                        "0.12190, 0.13454, 0.16730, 0.25358, 0.48104, 1.0842, 2.6908", \
                        "0.18632, 0.19876, 0.23103, 0.31663, 0.54374, 1.1473, 2.7544", \
                        "0.31917, 0.33184, 0.36344, 0.44796, 0.67409, 1.2772, 2.8848", \
                        "0.59861, 0.61311, 0.64474, 0.72782, 0.95229, 1.5540, 3.1613");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23953, 0.24502, 0.25673, 0.27945, 0.32434, 0.42497, 0.68325", \
                        "0.24370, 0.24921, 0.26091, 0.28363, 0.32853, 0.42912, 0.68745", \
                        "0.25811, 0.26359, 0.27526, 0.29796, 0.34287, 0.44351, 0.70176", \
                        "0.29612, 0.30162, 0.31327, 0.33596, 0.38086, 0.48151, 0.73976", \
                        "0.38804, 0.39353, 0.40516, 0.42785, 0.47274, 0.57339, 0.83162", \
                        "0.59042, 0.59590, 0.60755, 0.63022, 0.67511, 0.77571, 1.0338", \
                        "0.97735, 0.98289, 0.99453, 1.0173, 1.0623, 1.1630, 1.4214");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050317, 0.066766, 0.11067, 0.22848, 0.54332, 1.3844, 3.6309", \
                        "0.050335, 0.066714, 0.11064, 0.22836, 0.54335, 1.3845, 3.6307", \
                        "0.050322, 0.066781, 0.11069, 0.22849, 0.54335, 1.3845, 3.6308", \
                        "0.050488, 0.066771, 0.11069, 0.22830, 0.54334, 1.3845, 3.6307", \
                        "0.053078, 0.068215, 0.11115, 0.22860, 0.54332, 1.3844, 3.6310", \
                        "0.061527, 0.074051, 0.11293, 0.22884, 0.54346, 1.3845, 3.6309", \
                        "0.073315, 0.083758, 0.11761, 0.22918, 0.54355, 1.3848, 3.6308");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023882, 0.027368, 0.035347, 0.053276, 0.096804, 0.21582, 0.55023", \
                        "0.023896, 0.027389, 0.035371, 0.053310, 0.096827, 0.21581, 0.55023", \
                        "0.023889, 0.027400, 0.035386, 0.053319, 0.096823, 0.21582, 0.55018", \
                        "0.023902, 0.027404, 0.035396, 0.053336, 0.096819, 0.21581, 0.55019", \
                        "0.023900, 0.027411, 0.035397, 0.053339, 0.096831, 0.21582, 0.55020", \
                        "0.023910, 0.027402, 0.035396, 0.053344, 0.096814, 0.21582, 0.55016", \
                        "0.023986, 0.027486, 0.035508, 0.053422, 0.096981, 0.21610, 0.55037");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056490, 0.069015, 0.10180, 0.18749, 0.41349, 1.0152, 2.6208", \
                        "0.060770, 0.073171, 0.10585, 0.19181, 0.41837, 1.0205, 2.6263", \
                        "0.071776, 0.083987, 0.11627, 0.20190, 0.42885, 1.0315, 2.6378", \
                        "0.095040, 0.10819, 0.14048, 0.22573, 0.45238, 1.0555, 2.6623", \
                        "0.13469, 0.15219, 0.19205, 0.28120, 0.50772, 1.1107, 2.7181", \
                        "0.20371, 0.22869, 0.28434, 0.39803, 0.63658, 1.2397, 2.8472", \
                        "0.34417, 0.37723, 0.45261, 0.60946, 0.91237, 1.5396, 3.1473");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012315, 0.014535, 0.020139, 0.034242, 0.070794, 0.16759, 0.42554", \
                        "0.016712, 0.019027, 0.024414, 0.038435, 0.074971, 0.17176, 0.42972", \
                        "0.022385, 0.025809, 0.033361, 0.048425, 0.084822, 0.18155, 0.43950", \
                        "0.026990, 0.032192, 0.043667, 0.066429, 0.10799, 0.20438, 0.46218", \
                        "0.024976, 0.032844, 0.050332, 0.085219, 0.14841, 0.25786, 0.51481", \
                        "0.0014787, 0.013381, 0.039988, 0.093294, 0.19016, 0.35557, 0.63787", \
                        "-0.080938, -0.062817, -0.022213, 0.058997, 0.20695, 0.46018, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049126, 0.065728, 0.11003, 0.22811, 0.54319, 1.3845, 3.6309", \
                        "0.049129, 0.065748, 0.11007, 0.22830, 0.54317, 1.3844, 3.6309", \
                        "0.049302, 0.065790, 0.11008, 0.22811, 0.54323, 1.3844, 3.6310", \
                        "0.055450, 0.070150, 0.11149, 0.22832, 0.54317, 1.3846, 3.6309", \
                        "0.076257, 0.090822, 0.12822, 0.23430, 0.54340, 1.3845, 3.6309", \
                        "0.11614, 0.13338, 0.17560, 0.27671, 0.55673, 1.3846, 3.6308", \
                        "0.17922, 0.20147, 0.25635, 0.37894, 0.65162, 1.4085, 3.6310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091309, 0.011743, 0.018546, 0.036266, 0.083603, 0.21033, 0.54903", \
                        "0.011083, 0.013084, 0.018976, 0.036200, 0.083605, 0.21034, 0.54896", \
                        "0.017194, 0.019603, 0.025012, 0.038993, 0.083601, 0.21034, 0.54900", \
                        "0.027558, 0.031205, 0.039216, 0.055060, 0.091256, 0.21038, 0.54903", \
                        "0.045430, 0.051083, 0.063293, 0.087147, 0.13017, 0.22673, 0.54906", \
                        "0.077619, 0.086323, 0.10504, 0.14106, 0.20563, 0.31562, 0.57933", \
                        "0.13812, 0.15222, 0.18128, 0.23583, 0.33213, 0.49792, 0.77570");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011774, 0.013452, 0.017853, 0.029347, 0.059715, 0.14049, 0.35569", \
                        "0.011582, 0.013236, 0.017620, 0.029155, 0.059604, 0.14045, 0.35568", \
                        "0.011459, 0.013079, 0.017424, 0.028938, 0.059415, 0.14035, 0.35564", \
                        "0.011373, 0.012993, 0.017301, 0.028733, 0.059185, 0.14017, 0.35556", \
                        "0.011341, 0.012947, 0.017224, 0.028612, 0.058983, 0.13994, 0.35542", \
                        "0.011888, 0.013402, 0.017547, 0.028782, 0.058990, 0.13980, 0.35526", \
                        "0.014546, 0.015839, 0.019599, 0.030322, 0.059941, 0.14024, 0.35538");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00034966, -0.0012240, -0.0054549, -0.016772, -0.046997, -0.12771, -0.34331", \
                        "0.00020429, -0.0013606, -0.0055718, -0.016866, -0.047078, -0.12779, -0.34336", \
                        "0.000031586, -0.0015222, -0.0057030, -0.016959, -0.047141, -0.12782, -0.34337", \
                        "-0.00011665, -0.0016611, -0.0058315, -0.017058, -0.047203, -0.12788, -0.34348", \
                        "0.000025542, -0.0015745, -0.0058126, -0.017087, -0.047234, -0.12790, -0.34344", \
                        "0.0010390, -0.00065028, -0.0050836, -0.016639, -0.047017, -0.12779, -0.34339", \
                        "0.0042624, 0.0024377, -0.0022995, -0.014449, -0.045638, -0.12706, -0.34302");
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
                    values ("0.056490, 0.069015, 0.10180, 0.18749, 0.41349, 1.0152, 2.6208", \
                        "0.060770, 0.073171, 0.10585, 0.19181, 0.41837, 1.0205, 2.6263", \
                        "0.071776, 0.083987, 0.11627, 0.20190, 0.42885, 1.0315, 2.6378", \
                        "0.095040, 0.10819, 0.14048, 0.22573, 0.45238, 1.0555, 2.6623", \
                        "0.13469, 0.15219, 0.19205, 0.28120, 0.50772, 1.1107, 2.7181", \
                        "0.20371, 0.22869, 0.28434, 0.39803, 0.63658, 1.2397, 2.8472", \
                        "0.34417, 0.37723, 0.45261, 0.60946, 0.91237, 1.5396, 3.1473");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012315, 0.014535, 0.020139, 0.034242, 0.070794, 0.16759, 0.42554", \
                        "0.016712, 0.019027, 0.024414, 0.038435, 0.074971, 0.17176, 0.42972", \
                        "0.022385, 0.025809, 0.033361, 0.048425, 0.084822, 0.18155, 0.43950", \
                        "0.026990, 0.032192, 0.043667, 0.066429, 0.10799, 0.20438, 0.46218", \
                        "0.024976, 0.032844, 0.050332, 0.085219, 0.14841, 0.25786, 0.51481", \
                        "0.0014787, 0.013381, 0.039988, 0.093294, 0.19016, 0.35557, 0.63787", \
                        "-0.080938, -0.062817, -0.022213, 0.058997, 0.20695, 0.46018, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049126, 0.065728, 0.11003, 0.22811, 0.54319, 1.3845, 3.6309", \
                        "0.049129, 0.065748, 0.11007, 0.22830, 0.54317, 1.3844, 3.6309", \
                        "0.049302, 0.065790, 0.11008, 0.22811, 0.54323, 1.3844, 3.6310", \
                        "0.055450, 0.070150, 0.11149, 0.22832, 0.54317, 1.3846, 3.6309", \
                        "0.076257, 0.090822, 0.12822, 0.23430, 0.54340, 1.3845, 3.6309", \
                        "0.11614, 0.13338, 0.17560, 0.27671, 0.55673, 1.3846, 3.6308", \
                        "0.17922, 0.20147, 0.25635, 0.37894, 0.65162, 1.4085, 3.6310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091309, 0.011743, 0.018546, 0.036266, 0.083603, 0.21033, 0.54903", \
                        "0.011083, 0.013084, 0.018976, 0.036200, 0.083605, 0.21034, 0.54896", \
                        "0.017194, 0.019603, 0.025012, 0.038993, 0.083601, 0.21034, 0.54900", \
                        "0.027558, 0.031205, 0.039216, 0.055060, 0.091256, 0.21038, 0.54903", \
                        "0.045430, 0.051083, 0.063293, 0.087147, 0.13017, 0.22673, 0.54906", \
                        "0.077619, 0.086323, 0.10504, 0.14106, 0.20563, 0.31562, 0.57933", \
                        "0.13812, 0.15222, 0.18128, 0.23583, 0.33213, 0.49792, 0.77570");
                }
            }
        }
    }
}
