/* gatelabs standard cells at tt_125C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_125C_1v80_vddl1v20") {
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
    operating_conditions ("tt_125C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
        cell_leakage_power : 0.26397;
        leakage_power () {
            value : 0.26378;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.22015;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.29726;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.27470;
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
            capacitance : 0.0046498;
            rise_capacitance : 0.0046521;
            fall_capacitance : 0.0046474;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022476;
            rise_capacitance : 0.0022436;
            fall_capacitance : 0.0022516;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.062740;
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
                    values ("0.11054, 0.12564, 0.16366, 0.26077, 0.51426, 1.1864, 2.9785", \
                        "0.11711, 0.13223, 0.17023, 0.26730, 0.52085, 1.1930, 2.9851", \
                        "0.13297, 0.14807, 0.18595, 0.28295, 0.53655, 1.2088, 3.0010", \
                        "0.17172, 0.18662, 0.22412, 0.32077, 0.57448, 1.2471, 3.0396", \
                        "0.26396, 0.27843, 0.31528, 0.41107, 0.66449, 1.3376, 3.1306", \
                        "0.46434, 0.47929, 0.51552, 0.60966, 0.86154, 1.5342, 3.3276", \
                        "0.88787, 0.90451, 0.94128, 1.0337, 1.2830, 1.9535, 3.7461");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.35366, 0.36154, 0.37864, 0.41294, 0.48255, 0.64328, 1.0613", \
                        "0.35738, 0.36521, 0.38232, 0.41665, 0.48627, 0.64701, 1.0651", \
                        "0.36914, 0.37697, 0.39405, 0.42836, 0.49801, 0.65875, 1.0768", \
                        "0.40217, 0.40999, 0.42707, 0.46127, 0.53098, 0.69174, 1.1098", \
                        "0.48500, 0.49279, 0.50984, 0.54405, 0.61363, 0.77438, 1.1924", \
                        "0.66642, 0.67423, 0.69124, 0.72548, 0.79510, 0.95574, 1.3738", \
                        "0.97756, 0.98545, 1.0025, 1.0369, 1.1066, 1.2677, 1.6856");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066010, 0.084063, 0.13252, 0.26415, 0.62065, 1.5739, 4.1192", \
                        "0.066129, 0.084086, 0.13253, 0.26433, 0.62063, 1.5738, 4.1193", \
                        "0.066136, 0.084114, 0.13255, 0.26434, 0.62069, 1.5737, 4.1192", \
                        "0.066167, 0.084140, 0.13247, 0.26438, 0.62058, 1.5738, 4.1193", \
                        "0.067495, 0.084783, 0.13264, 0.26447, 0.62068, 1.5738, 4.1193", \
                        "0.077480, 0.092246, 0.13559, 0.26487, 0.62057, 1.5738, 4.1194", \
                        "0.089883, 0.10324, 0.14202, 0.26585, 0.62099, 1.5739, 4.1194");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034323, 0.039637, 0.052069, 0.081076, 0.15329, 0.35328, 0.91000", \
                        "0.034341, 0.039596, 0.052122, 0.081038, 0.15330, 0.35328, 0.91000", \
                        "0.034349, 0.039653, 0.052136, 0.081128, 0.15330, 0.35329, 0.90995", \
                        "0.034344, 0.039617, 0.052144, 0.081136, 0.15331, 0.35326, 0.90985", \
                        "0.034357, 0.039672, 0.052110, 0.081130, 0.15331, 0.35319, 0.90991", \
                        "0.034331, 0.039632, 0.052195, 0.081093, 0.15331, 0.35328, 0.90992", \
                        "0.034506, 0.039786, 0.052378, 0.081381, 0.15363, 0.35360, 0.91011");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030023, 0.031441, 0.035219, 0.045119, 0.071112, 0.14000, 0.32247", \
                        "0.029986, 0.031394, 0.035172, 0.045072, 0.071066, 0.13995, 0.32236", \
                        "0.030101, 0.031507, 0.035270, 0.045150, 0.071161, 0.14005, 0.32255", \
                        "0.031038, 0.032433, 0.036152, 0.046008, 0.072025, 0.14097, 0.32349", \
                        "0.035094, 0.036443, 0.040093, 0.049856, 0.075856, 0.14485, 0.32748", \
                        "0.045365, 0.046648, 0.050159, 0.059749, 0.085596, 0.15455, 0.33731", \
                        "0.066625, 0.067848, 0.071276, 0.080660, 0.10621, 0.17496, 0.35783");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042213, 0.040937, 0.037536, 0.028188, 0.0026503, -0.066084, -0.24976", \
                        "0.041676, 0.040401, 0.036993, 0.027651, 0.0021071, -0.066612, -0.25029", \
                        "0.040995, 0.039717, 0.036302, 0.026953, 0.0014124, -0.067314, -0.25098", \
                        "0.040367, 0.039082, 0.035646, 0.026300, 0.00074255, -0.067956, -0.25163", \
                        "0.039913, 0.038638, 0.035204, 0.025844, 0.00028402, -0.068421, -0.25209", \
                        "0.041340, 0.040057, 0.036614, 0.027240, 0.0016966, -0.067001, -0.25067", \
                        "0.045040, 0.043751, 0.040299, 0.030918, 0.0053843, -0.063290, -0.24695");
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
                    values ("0.11054, 0.12564, 0.16366, 0.26077, 0.51426, 1.1864, 2.9785", \
                        "0.11711, 0.13223, 0.17023, 0.26730, 0.52085, 1.1930, 2.9851", \
                        "0.13297, 0.14807, 0.18595, 0.28295, 0.53655, 1.2088, 3.0010", \
                        "0.17172, 0.18662, 0.22412, 0.32077, 0.57448, 1.2471, 3.0396", \
                        "0.26396, 0.27843, 0.31528, 0.41107, 0.66449, 1.3376, 3.1306", \
                        "0.46434, 0.47929, 0.51552, 0.60966, 0.86154, 1.5342, 3.3276", \
                        "0.88787, 0.90451, 0.94128, 1.0337, 1.2830, 1.9535, 3.7461");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.35366, 0.36154, 0.37864, 0.41294, 0.48255, 0.64328, 1.0613", \
                        "0.35738, 0.36521, 0.38232, 0.41665, 0.48627, 0.64701, 1.0651", \
                        "0.36914, 0.37697, 0.39405, 0.42836, 0.49801, 0.65875, 1.0768", \
                        "0.40217, 0.40999, 0.42707, 0.46127, 0.53098, 0.69174, 1.1098", \
                        "0.48500, 0.49279, 0.50984, 0.54405, 0.61363, 0.77438, 1.1924", \
                        "0.66642, 0.67423, 0.69124, 0.72548, 0.79510, 0.95574, 1.3738", \
                        "0.97756, 0.98545, 1.0025, 1.0369, 1.1066, 1.2677, 1.6856");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066010, 0.084063, 0.13252, 0.26415, 0.62065, 1.5739, 4.1192", \
                        "0.066129, 0.084086, 0.13253, 0.26433, 0.62063, 1.5738, 4.1193", \
                        "0.066136, 0.084114, 0.13255, 0.26434, 0.62069, 1.5737, 4.1192", \
                        "0.066167, 0.084140, 0.13247, 0.26438, 0.62058, 1.5738, 4.1193", \
                        "0.067495, 0.084783, 0.13264, 0.26447, 0.62068, 1.5738, 4.1193", \
                        "0.077480, 0.092246, 0.13559, 0.26487, 0.62057, 1.5738, 4.1194", \
                        "0.089883, 0.10324, 0.14202, 0.26585, 0.62099, 1.5739, 4.1194");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034323, 0.039637, 0.052069, 0.081076, 0.15329, 0.35328, 0.91000", \
                        "0.034341, 0.039596, 0.052122, 0.081038, 0.15330, 0.35328, 0.91000", \
                        "0.034349, 0.039653, 0.052136, 0.081128, 0.15330, 0.35329, 0.90995", \
                        "0.034344, 0.039617, 0.052144, 0.081136, 0.15331, 0.35326, 0.90985", \
                        "0.034357, 0.039672, 0.052110, 0.081130, 0.15331, 0.35319, 0.90991", \
                        "0.034331, 0.039632, 0.052195, 0.081093, 0.15331, 0.35328, 0.90992", \
                        "0.034506, 0.039786, 0.052378, 0.081381, 0.15363, 0.35360, 0.91011");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068971, 0.082954, 0.11932, 0.21441, 0.46628, 1.1375, 2.9291", \
                        "0.072496, 0.086534, 0.12315, 0.21876, 0.47112, 1.1426, 2.9344", \
                        "0.081888, 0.095742, 0.13218, 0.22808, 0.48104, 1.1530, 2.9450", \
                        "0.10159, 0.11579, 0.15198, 0.24758, 0.50087, 1.1735, 2.9660", \
                        "0.13074, 0.14972, 0.19394, 0.29298, 0.54590, 1.2189, 3.0122", \
                        "0.18136, 0.20667, 0.26467, 0.38883, 0.65345, 1.3252, 3.1182", \
                        "0.28398, 0.31738, 0.39363, 0.55535, 0.88421, 1.5784, 3.3672");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019995, 0.023553, 0.032504, 0.055233, 0.11441, 0.27122, 0.68914", \
                        "0.024557, 0.028053, 0.036989, 0.059730, 0.11892, 0.27573, 0.69367", \
                        "0.034543, 0.038644, 0.047799, 0.070424, 0.12960, 0.28641, 0.70436", \
                        "0.047283, 0.053532, 0.067517, 0.095380, 0.15461, 0.31129, 0.72917", \
                        "0.059915, 0.069404, 0.090856, 0.13386, 0.21190, 0.36917, 0.78672", \
                        "0.064810, 0.079082, 0.11152, 0.17734, 0.29765, 0.50274, 0.92008", \
                        "0.041232, 0.062483, 0.11106, 0.21058, 0.39429, 0.70994, 1.2308");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060599, 0.079365, 0.12963, 0.26357, 0.62055, 1.5738, 4.1193", \
                        "0.060667, 0.079527, 0.12981, 0.26365, 0.62050, 1.5737, 4.1192", \
                        "0.060779, 0.079436, 0.12961, 0.26345, 0.62059, 1.5739, 4.1192", \
                        "0.066689, 0.083681, 0.13095, 0.26368, 0.62059, 1.5738, 4.1191", \
                        "0.091559, 0.10836, 0.14993, 0.27011, 0.62055, 1.5738, 4.1192", \
                        "0.13523, 0.15479, 0.20350, 0.31941, 0.63686, 1.5738, 4.1192", \
                        "0.20513, 0.22894, 0.28902, 0.42975, 0.74597, 1.6040, 4.1193");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016817, 0.021032, 0.032126, 0.061467, 0.14003, 0.35007, 0.91075", \
                        "0.016838, 0.020895, 0.031966, 0.061434, 0.14004, 0.34992, 0.91081", \
                        "0.022339, 0.025291, 0.034315, 0.061553, 0.14004, 0.35007, 0.91051", \
                        "0.035208, 0.039549, 0.049442, 0.071419, 0.14119, 0.34992, 0.91079", \
                        "0.058100, 0.064546, 0.078991, 0.10816, 0.16640, 0.35211, 0.91073", \
                        "0.099435, 0.10914, 0.13085, 0.17378, 0.25321, 0.40816, 0.91317", \
                        "0.17598, 0.19189, 0.22541, 0.28972, 0.40630, 0.61102, 1.0255");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010917, 0.012338, 0.016060, 0.025796, 0.051624, 0.12039, 0.30286", \
                        "0.010719, 0.012147, 0.015892, 0.025691, 0.051570, 0.12038, 0.30285", \
                        "0.010563, 0.011961, 0.015687, 0.025538, 0.051468, 0.12036, 0.30290", \
                        "0.010450, 0.011841, 0.015533, 0.025321, 0.051301, 0.12024, 0.30283", \
                        "0.010514, 0.011871, 0.015503, 0.025211, 0.051120, 0.12010, 0.30281", \
                        "0.011720, 0.012957, 0.016364, 0.025765, 0.051343, 0.12009, 0.30286", \
                        "0.016071, 0.017105, 0.020108, 0.028829, 0.053479, 0.12125, 0.30354");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00079502, -0.00054568, -0.0041494, -0.013791, -0.039562, -0.10831, -0.29198", \
                        "0.00067016, -0.00067380, -0.0042596, -0.013877, -0.039620, -0.10841, -0.29205", \
                        "0.00051778, -0.00080832, -0.0043725, -0.013964, -0.039679, -0.10844, -0.29210", \
                        "0.00045011, -0.00087844, -0.0044449, -0.014025, -0.039713, -0.10846, -0.29212", \
                        "0.00079376, -0.00058746, -0.0042415, -0.013911, -0.039663, -0.10843, -0.29211", \
                        "0.0023647, 0.00088123, -0.0029859, -0.013001, -0.039111, -0.10813, -0.29196", \
                        "0.0069604, 0.0053365, 0.0011432, -0.0095454, -0.036654, -0.10666, -0.29117");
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
                    values ("0.068971, 0.082954, 0.11932, 0.21441, 0.46628, 1.1375, 2.9291", \
                        "0.072496, 0.086534, 0.12315, 0.21876, 0.47112, 1.1426, 2.9344", \
                        "0.081888, 0.095742, 0.13218, 0.22808, 0.48104, 1.1530, 2.9450", \
                        "0.10159, 0.11579, 0.15198, 0.24758, 0.50087, 1.1735, 2.9660", \
                        "0.13074, 0.14972, 0.19394, 0.29298, 0.54590, 1.2189, 3.0122", \
                        "0.18136, 0.20667, 0.26467, 0.38883, 0.65345, 1.3252, 3.1182", \
                        "0.28398, 0.31738, 0.39363, 0.55535, 0.88421, 1.5784, 3.3672");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019995, 0.023553, 0.032504, 0.055233, 0.11441, 0.27122, 0.68914", \
                        "0.024557, 0.028053, 0.036989, 0.059730, 0.11892, 0.27573, 0.69367", \
                        "0.034543, 0.038644, 0.047799, 0.070424, 0.12960, 0.28641, 0.70436", \
                        "0.047283, 0.053532, 0.067517, 0.095380, 0.15461, 0.31129, 0.72917", \
                        "0.059915, 0.069404, 0.090856, 0.13386, 0.21190, 0.36917, 0.78672", \
                        "0.064810, 0.079082, 0.11152, 0.17734, 0.29765, 0.50274, 0.92008", \
                        "0.041232, 0.062483, 0.11106, 0.21058, 0.39429, 0.70994, 1.2308");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060599, 0.079365, 0.12963, 0.26357, 0.62055, 1.5738, 4.1193", \
                        "0.060667, 0.079527, 0.12981, 0.26365, 0.62050, 1.5737, 4.1192", \
                        "0.060779, 0.079436, 0.12961, 0.26345, 0.62059, 1.5739, 4.1192", \
                        "0.066689, 0.083681, 0.13095, 0.26368, 0.62059, 1.5738, 4.1191", \
                        "0.091559, 0.10836, 0.14993, 0.27011, 0.62055, 1.5738, 4.1192", \
                        "0.13523, 0.15479, 0.20350, 0.31941, 0.63686, 1.5738, 4.1192", \
                        "0.20513, 0.22894, 0.28902, 0.42975, 0.74597, 1.6040, 4.1193");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016817, 0.021032, 0.032126, 0.061467, 0.14003, 0.35007, 0.91075", \
                        "0.016838, 0.020895, 0.031966, 0.061434, 0.14004, 0.34992, 0.91081", \
                        "0.022339, 0.025291, 0.034315, 0.061553, 0.14004, 0.35007, 0.91051", \
                        "0.035208, 0.039549, 0.049442, 0.071419, 0.14119, 0.34992, 0.91079", \
                        "0.058100, 0.064546, 0.078991, 0.10816, 0.16640, 0.35211, 0.91073", \
                        "0.099435, 0.10914, 0.13085, 0.17378, 0.25321, 0.40816, 0.91317", \
                        "0.17598, 0.19189, 0.22541, 0.28972, 0.40630, 0.61102, 1.0255");
                }
            }
        }
    }
}
