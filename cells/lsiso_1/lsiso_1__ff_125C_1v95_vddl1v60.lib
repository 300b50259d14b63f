/* gatelabs standard cells at ff_125C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_125C_1v95_vddl1v60") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v60";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.6000);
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
        cell_leakage_power : 2.1848;
        leakage_power () {
            value : 2.6312;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 1.0770;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 2.1615;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 2.8696;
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
            capacitance : 0.0049677;
            rise_capacitance : 0.0049672;
            fall_capacitance : 0.0049683;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0024451;
            rise_capacitance : 0.0024432;
            fall_capacitance : 0.0024471;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.071830;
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
                    values ("0.071501, 0.083832, 0.11515, 0.19557, 0.40658, 0.96748, 2.4642", \
                        "0.076344, 0.088628, 0.11989, 0.20038, 0.41147, 0.97252, 2.4693", \
                        "0.087236, 0.099363, 0.13037, 0.21100, 0.42247, 0.98371, 2.4806", \
                        "0.10830, 0.12011, 0.15060, 0.23077, 0.44243, 1.0040, 2.5012", \
                        "0.14452, 0.15617, 0.18602, 0.26514, 0.47606, 1.0377, 2.5351", \
                        "0.20733, 0.21905, 0.24819, 0.32533, 0.53413, 1.0946, 2.5917", \
                        "0.31219, 0.32438, 0.35336, 0.42855, 0.63377, 1.1907, 2.6859");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19703, 0.20294, 0.21626, 0.24414, 0.30270, 0.44036, 0.80011", \
                        "0.19813, 0.20403, 0.21736, 0.24523, 0.30381, 0.44143, 0.80108", \
                        "0.20621, 0.21213, 0.22540, 0.25326, 0.31183, 0.44950, 0.80935", \
                        "0.22958, 0.23547, 0.24873, 0.27656, 0.33512, 0.47280, 0.83265", \
                        "0.26678, 0.27263, 0.28589, 0.31371, 0.37229, 0.50996, 0.86975", \
                        "0.31758, 0.32349, 0.33681, 0.36481, 0.42371, 0.56206, 0.92213", \
                        "0.40058, 0.40658, 0.42010, 0.44852, 0.50816, 0.64714, 1.0082");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059093, 0.074754, 0.11676, 0.22988, 0.53274, 1.3418, 3.5021", \
                        "0.059123, 0.074842, 0.11681, 0.22983, 0.53277, 1.3416, 3.5019", \
                        "0.059116, 0.074864, 0.11697, 0.22977, 0.53281, 1.3418, 3.5021", \
                        "0.060042, 0.075477, 0.11708, 0.23000, 0.53283, 1.3417, 3.5020", \
                        "0.063376, 0.077879, 0.11824, 0.23038, 0.53279, 1.3418, 3.5021", \
                        "0.070136, 0.083320, 0.12081, 0.23072, 0.53328, 1.3419, 3.5022", \
                        "0.076194, 0.088778, 0.12474, 0.23144, 0.53322, 1.3423, 3.5023");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030106, 0.034506, 0.045243, 0.071125, 0.13658, 0.31739, 0.81749", \
                        "0.030114, 0.034493, 0.045276, 0.071138, 0.13662, 0.31728, 0.81779", \
                        "0.030107, 0.034502, 0.045261, 0.071142, 0.13658, 0.31729, 0.81787", \
                        "0.030084, 0.034494, 0.045259, 0.071124, 0.13658, 0.31738, 0.81788", \
                        "0.030138, 0.034536, 0.045290, 0.071141, 0.13657, 0.31739, 0.81770", \
                        "0.030402, 0.034825, 0.045627, 0.071555, 0.13724, 0.31812, 0.81796", \
                        "0.031110, 0.035569, 0.046495, 0.072631, 0.13852, 0.31931, 0.81935");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029409, 0.031109, 0.035544, 0.047063, 0.077441, 0.15823, 0.37335", \
                        "0.029409, 0.031104, 0.035535, 0.047069, 0.077463, 0.15826, 0.37339", \
                        "0.029995, 0.031657, 0.036052, 0.047596, 0.078045, 0.15888, 0.37403", \
                        "0.032136, 0.033743, 0.038053, 0.049537, 0.080012, 0.16091, 0.37610", \
                        "0.037449, 0.038986, 0.043161, 0.054464, 0.084831, 0.16575, 0.38101", \
                        "0.049203, 0.050666, 0.054679, 0.065697, 0.095744, 0.17648, 0.39177", \
                        "0.073494, 0.074892, 0.078790, 0.089528, 0.11902, 0.19922, 0.41439");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047435, 0.045830, 0.041621, 0.030395, 0.00022618, -0.080500, -0.29608", \
                        "0.046418, 0.044807, 0.040594, 0.029364, -0.00080092, -0.081520, -0.29710", \
                        "0.045534, 0.043920, 0.039691, 0.028453, -0.0017153, -0.082426, -0.29800", \
                        "0.045567, 0.043946, 0.039710, 0.028468, -0.0017017, -0.082409, -0.29798", \
                        "0.046845, 0.045218, 0.040975, 0.029714, -0.00044694, -0.081142, -0.29669", \
                        "0.049806, 0.048175, 0.043920, 0.032657, 0.0024942, -0.078197, -0.29375", \
                        "0.058285, 0.056647, 0.052381, 0.041125, 0.010989, -0.069683, -0.28524");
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
                    values ("0.071501, 0.083832, 0.11515, 0.19557, 0.40658, 0.96748, 2.4642", \
                        "0.076344, 0.088628, 0.11989, 0.20038, 0.41147, 0.97252, 2.4693", \
                        "0.087236, 0.099363, 0.13037, 0.21100, 0.42247, 0.98371, 2.4806", \
                        "0.10830, 0.12011, 0.15060, 0.23077, 0.44243, 1.0040, 2.5012", \
                        "0.14452, 0.15617, 0.18602, 0.26514, 0.47606, 1.0377, 2.5351", \
                        "0.20733, 0.21905, 0.24819, 0.32533, 0.53413, 1.0946, 2.5917", \
                        "0.31219, 0.32438, 0.35336, 0.42855, 0.63377, 1.1907, 2.6859");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19703, 0.20294, 0.21626, 0.24414, 0.30270, 0.44036, 0.80011", \
                        "0.19813, 0.20403, 0.21736, 0.24523, 0.30381, 0.44143, 0.80108", \
                        "0.20621, 0.21213, 0.22540, 0.25326, 0.31183, 0.44950, 0.80935", \
                        "0.22958, 0.23547, 0.24873, 0.27656, 0.33512, 0.47280, 0.83265", \
                        "0.26678, 0.27263, 0.28589, 0.31371, 0.37229, 0.50996, 0.86975", \
                        "0.31758, 0.32349, 0.33681, 0.36481, 0.42371, 0.56206, 0.92213", \
                        "0.40058, 0.40658, 0.42010, 0.44852, 0.50816, 0.64714, 1.0082");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059093, 0.074754, 0.11676, 0.22988, 0.53274, 1.3418, 3.5021", \
                        "0.059123, 0.074842, 0.11681, 0.22983, 0.53277, 1.3416, 3.5019", \
                        "0.059116, 0.074864, 0.11697, 0.22977, 0.53281, 1.3418, 3.5021", \
                        "0.060042, 0.075477, 0.11708, 0.23000, 0.53283, 1.3417, 3.5020", \
                        "0.063376, 0.077879, 0.11824, 0.23038, 0.53279, 1.3418, 3.5021", \
                        "0.070136, 0.083320, 0.12081, 0.23072, 0.53328, 1.3419, 3.5022", \
                        "0.076194, 0.088778, 0.12474, 0.23144, 0.53322, 1.3423, 3.5023");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030106, 0.034506, 0.045243, 0.071125, 0.13658, 0.31739, 0.81749", \
                        "0.030114, 0.034493, 0.045276, 0.071138, 0.13662, 0.31728, 0.81779", \
                        "0.030107, 0.034502, 0.045261, 0.071142, 0.13658, 0.31729, 0.81787", \
                        "0.030084, 0.034494, 0.045259, 0.071124, 0.13658, 0.31738, 0.81788", \
                        "0.030138, 0.034536, 0.045290, 0.071141, 0.13657, 0.31739, 0.81770", \
                        "0.030402, 0.034825, 0.045627, 0.071555, 0.13724, 0.31812, 0.81796", \
                        "0.031110, 0.035569, 0.046495, 0.072631, 0.13852, 0.31931, 0.81935");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062557, 0.074399, 0.10505, 0.18484, 0.39546, 0.95620, 2.4529", \
                        "0.064890, 0.076701, 0.10756, 0.18779, 0.39885, 0.95990, 2.4567", \
                        "0.070984, 0.082676, 0.11330, 0.19373, 0.40537, 0.96685, 2.4640", \
                        "0.083300, 0.096506, 0.12756, 0.20736, 0.41908, 0.98110, 2.4787", \
                        "0.10784, 0.12291, 0.15957, 0.24468, 0.45392, 1.0148, 2.5121", \
                        "0.16326, 0.18111, 0.22394, 0.32278, 0.54600, 1.0999, 2.5926", \
                        "0.27377, 0.29674, 0.35084, 0.47078, 0.73360, 1.3163, 2.7926");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018516, 0.021625, 0.029429, 0.049134, 0.10035, 0.23609, 0.59738", \
                        "0.022483, 0.025470, 0.033193, 0.052895, 0.10413, 0.23986, 0.60129", \
                        "0.029911, 0.033771, 0.042476, 0.061987, 0.11315, 0.24885, 0.61022", \
                        "0.037077, 0.042717, 0.055549, 0.081946, 0.13445, 0.26983, 0.63107", \
                        "0.039615, 0.047810, 0.066613, 0.10561, 0.17924, 0.31893, 0.67946", \
                        "0.025694, 0.037439, 0.064756, 0.12208, 0.23062, 0.42463, 0.79259", \
                        "-0.033141, -0.016640, 0.022126, 0.10495, 0.26471, 0.55063, 1.0463");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057601, 0.073527, 0.11632, 0.22975, 0.53278, 1.3417, 3.5020", \
                        "0.057544, 0.073553, 0.11612, 0.22986, 0.53275, 1.3418, 3.5021", \
                        "0.058123, 0.073803, 0.11611, 0.22985, 0.53277, 1.3417, 3.5021", \
                        "0.069537, 0.082602, 0.12063, 0.22978, 0.53276, 1.3417, 3.5021", \
                        "0.093089, 0.10766, 0.14484, 0.24321, 0.53336, 1.3418, 3.5022", \
                        "0.13399, 0.14912, 0.18907, 0.29371, 0.56167, 1.3421, 3.5021", \
                        "0.21875, 0.23427, 0.27702, 0.38854, 0.67200, 1.3968, 3.5021");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017077, 0.020930, 0.030969, 0.057537, 0.12873, 0.31855, 0.82462", \
                        "0.017777, 0.021215, 0.030755, 0.057610, 0.12875, 0.31866, 0.82461", \
                        "0.024830, 0.027672, 0.035244, 0.058702, 0.12876, 0.31858, 0.82441", \
                        "0.038800, 0.042743, 0.052019, 0.072640, 0.13268, 0.31860, 0.82459", \
                        "0.064849, 0.070481, 0.083185, 0.11028, 0.16656, 0.32673, 0.82479", \
                        "0.11521, 0.12359, 0.14183, 0.17926, 0.25343, 0.40218, 0.83740", \
                        "0.21565, 0.22825, 0.25627, 0.31083, 0.41202, 0.60574, 0.99792");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014413, 0.016093, 0.020469, 0.031906, 0.062225, 0.14299, 0.35810", \
                        "0.014165, 0.015844, 0.020250, 0.031762, 0.062155, 0.14296, 0.35809", \
                        "0.013947, 0.015602, 0.019983, 0.031529, 0.062013, 0.14289, 0.35807", \
                        "0.014008, 0.015602, 0.019882, 0.031324, 0.061811, 0.14277, 0.35803", \
                        "0.015730, 0.017144, 0.021087, 0.032050, 0.062068, 0.14280, 0.35805", \
                        "0.021534, 0.022682, 0.026089, 0.036132, 0.064821, 0.14424, 0.35872", \
                        "0.036352, 0.037173, 0.039772, 0.048341, 0.074864, 0.15128, 0.36272");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00070678, -0.00086992, -0.0050943, -0.016399, -0.046616, -0.12733, -0.34287", \
                        "0.00055458, -0.0010130, -0.0052206, -0.016506, -0.046709, -0.12741, -0.34296", \
                        "0.00048242, -0.0010919, -0.0052964, -0.016571, -0.046761, -0.12746, -0.34301", \
                        "0.00085589, -0.00077371, -0.0050664, -0.016433, -0.046691, -0.12743, -0.34300", \
                        "0.0027541, 0.00099152, -0.0035843, -0.015374, -0.046053, -0.12709, -0.34284", \
                        "0.0085692, 0.0066162, 0.0015930, -0.011120, -0.043126, -0.12540, -0.34196", \
                        "0.023606, 0.021433, 0.015826, 0.0017943, -0.032720, -0.11847, -0.33807");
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
                    values ("0.062557, 0.074399, 0.10505, 0.18484, 0.39546, 0.95620, 2.4529", \
                        "0.064890, 0.076701, 0.10756, 0.18779, 0.39885, 0.95990, 2.4567", \
                        "0.070984, 0.082676, 0.11330, 0.19373, 0.40537, 0.96685, 2.4640", \
                        "0.083300, 0.096506, 0.12756, 0.20736, 0.41908, 0.98110, 2.4787", \
                        "0.10784, 0.12291, 0.15957, 0.24468, 0.45392, 1.0148, 2.5121", \
                        "0.16326, 0.18111, 0.22394, 0.32278, 0.54600, 1.0999, 2.5926", \
                        "0.27377, 0.29674, 0.35084, 0.47078, 0.73360, 1.3163, 2.7926");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018516, 0.021625, 0.029429, 0.049134, 0.10035, 0.23609, 0.59738", \
                        "0.022483, 0.025470, 0.033193, 0.052895, 0.10413, 0.23986, 0.60129", \
                        "0.029911, 0.033771, 0.042476, 0.061987, 0.11315, 0.24885, 0.61022", \
                        "0.037077, 0.042717, 0.055549, 0.081946, 0.13445, 0.26983, 0.63107", \
                        "0.039615, 0.047810, 0.066613, 0.10561, 0.17924, 0.31893, 0.67946", \
                        "0.025694, 0.037439, 0.064756, 0.12208, 0.23062, 0.42463, 0.79259", \
                        "-0.033141, -0.016640, 0.022126, 0.10495, 0.26471, 0.55063, 1.0463");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057601, 0.073527, 0.11632, 0.22975, 0.53278, 1.3417, 3.5020", \
                        "0.057544, 0.073553, 0.11612, 0.22986, 0.53275, 1.3418, 3.5021", \
                        "0.058123, 0.073803, 0.11611, 0.22985, 0.53277, 1.3417, 3.5021", \
                        "0.069537, 0.082602, 0.12063, 0.22978, 0.53276, 1.3417, 3.5021", \
                        "0.093089, 0.10766, 0.14484, 0.24321, 0.53336, 1.3418, 3.5022", \
                        "0.13399, 0.14912, 0.18907, 0.29371, 0.56167, 1.3421, 3.5021", \
                        "0.21875, 0.23427, 0.27702, 0.38854, 0.67200, 1.3968, 3.5021");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017077, 0.020930, 0.030969, 0.057537, 0.12873, 0.31855, 0.82462", \
                        "0.017777, 0.021215, 0.030755, 0.057610, 0.12875, 0.31866, 0.82461", \
                        "0.024830, 0.027672, 0.035244, 0.058702, 0.12876, 0.31858, 0.82441", \
                        "0.038800, 0.042743, 0.052019, 0.072640, 0.13268, 0.31860, 0.82459", \
                        "0.064849, 0.070481, 0.083185, 0.11028, 0.16656, 0.32673, 0.82479", \
                        "0.11521, 0.12359, 0.14183, 0.17926, 0.25343, 0.40218, 0.83740", \
                        "0.21565, 0.22825, 0.25627, 0.31083, 0.41202, 0.60574, 0.99792");
                }
            }
        }
    }
}
