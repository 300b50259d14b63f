/* gatelabs standard cells at tt_125C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_125C_1v80_vddl1v40") {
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
    operating_conditions ("tt_125C_1v80_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v40";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.27508;
        leakage_power () {
            value : 0.27341;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.22977;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.30985;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.28728;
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
            capacitance : 0.0047210;
            rise_capacitance : 0.0047209;
            fall_capacitance : 0.0047211;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022491;
            rise_capacitance : 0.0022439;
            fall_capacitance : 0.0022543;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.062750;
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
                    values ("0.089101, 0.10413, 0.14211, 0.23891, 0.49183, 1.1635, 2.9554", \
                        "0.095008, 0.11000, 0.14790, 0.24471, 0.49771, 1.1694, 2.9613", \
                        "0.10895, 0.12380, 0.16150, 0.25834, 0.51160, 1.1836, 2.9757", \
                        "0.14108, 0.15563, 0.19291, 0.28954, 0.54325, 1.2158, 3.0082", \
                        "0.20617, 0.22056, 0.25731, 0.35312, 0.60671, 1.2797, 3.0726", \
                        "0.33551, 0.35028, 0.38660, 0.48120, 0.73353, 1.4064, 3.1997", \
                        "0.60251, 0.61873, 0.65518, 0.74787, 0.99769, 1.6687, 3.4616");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27700, 0.28483, 0.30191, 0.33614, 0.40569, 0.56641, 0.98451", \
                        "0.27949, 0.28729, 0.30439, 0.33861, 0.40820, 0.56895, 0.98699", \
                        "0.29004, 0.29785, 0.31489, 0.34910, 0.41866, 0.57941, 0.99751", \
                        "0.32093, 0.32871, 0.34572, 0.37987, 0.44951, 0.61025, 1.0283", \
                        "0.39336, 0.40116, 0.41816, 0.45232, 0.52186, 0.68264, 1.1008", \
                        "0.51620, 0.52401, 0.54111, 0.57535, 0.64498, 0.80574, 1.2239", \
                        "0.70455, 0.71235, 0.72939, 0.76366, 0.83342, 0.99453, 1.4132");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063218, 0.081709, 0.13125, 0.26381, 0.62042, 1.5737, 4.1190", \
                        "0.063223, 0.081843, 0.13126, 0.26389, 0.62044, 1.5737, 4.1191", \
                        "0.063305, 0.081765, 0.13130, 0.26381, 0.62045, 1.5736, 4.1191", \
                        "0.063465, 0.082002, 0.13114, 0.26399, 0.62051, 1.5737, 4.1191", \
                        "0.066369, 0.083857, 0.13188, 0.26386, 0.62055, 1.5737, 4.1192", \
                        "0.075381, 0.090648, 0.13492, 0.26464, 0.62072, 1.5737, 4.1191", \
                        "0.087885, 0.10128, 0.14053, 0.26580, 0.62131, 1.5740, 4.1190");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034204, 0.039478, 0.051956, 0.080956, 0.15324, 0.35320, 0.90990", \
                        "0.034227, 0.039527, 0.052043, 0.081017, 0.15327, 0.35329, 0.90999", \
                        "0.034238, 0.039543, 0.052060, 0.080986, 0.15325, 0.35326, 0.90999", \
                        "0.034215, 0.039551, 0.052067, 0.081086, 0.15333, 0.35327, 0.90986", \
                        "0.034251, 0.039559, 0.052083, 0.081032, 0.15326, 0.35328, 0.90993", \
                        "0.034485, 0.039784, 0.052386, 0.081323, 0.15341, 0.35339, 0.90985", \
                        "0.034421, 0.039711, 0.052312, 0.081311, 0.15368, 0.35413, 0.91067");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028204, 0.029679, 0.033506, 0.043389, 0.069312, 0.13815, 0.32063", \
                        "0.028163, 0.029626, 0.033452, 0.043341, 0.069271, 0.13811, 0.32062", \
                        "0.028348, 0.029793, 0.033592, 0.043476, 0.069443, 0.13832, 0.32083", \
                        "0.029525, 0.030939, 0.034685, 0.044552, 0.070569, 0.13950, 0.32204", \
                        "0.033259, 0.034620, 0.038290, 0.048075, 0.074076, 0.14307, 0.32571", \
                        "0.042044, 0.043340, 0.046887, 0.056514, 0.082402, 0.15139, 0.33420", \
                        "0.061064, 0.062317, 0.065733, 0.075161, 0.10075, 0.16957, 0.35259");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042205, 0.040926, 0.037526, 0.028166, 0.0026078, -0.066139, -0.24979", \
                        "0.041407, 0.040133, 0.036737, 0.027374, 0.0018168, -0.066902, -0.25061", \
                        "0.040571, 0.039308, 0.035883, 0.026518, 0.00094431, -0.067756, -0.25143", \
                        "0.039921, 0.038638, 0.035224, 0.025846, 0.00028320, -0.068424, -0.25209", \
                        "0.040160, 0.038880, 0.035453, 0.026069, 0.00050307, -0.068191, -0.25187", \
                        "0.041714, 0.040437, 0.036995, 0.027603, 0.0020524, -0.066645, -0.25031", \
                        "0.045172, 0.043898, 0.040440, 0.031051, 0.0055077, -0.063181, -0.24683");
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
                    values ("0.089101, 0.10413, 0.14211, 0.23891, 0.49183, 1.1635, 2.9554", \
                        "0.095008, 0.11000, 0.14790, 0.24471, 0.49771, 1.1694, 2.9613", \
                        "0.10895, 0.12380, 0.16150, 0.25834, 0.51160, 1.1836, 2.9757", \
                        "0.14108, 0.15563, 0.19291, 0.28954, 0.54325, 1.2158, 3.0082", \
                        "0.20617, 0.22056, 0.25731, 0.35312, 0.60671, 1.2797, 3.0726", \
                        "0.33551, 0.35028, 0.38660, 0.48120, 0.73353, 1.4064, 3.1997", \
                        "0.60251, 0.61873, 0.65518, 0.74787, 0.99769, 1.6687, 3.4616");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.27700, 0.28483, 0.30191, 0.33614, 0.40569, 0.56641, 0.98451", \
                        "0.27949, 0.28729, 0.30439, 0.33861, 0.40820, 0.56895, 0.98699", \
                        "0.29004, 0.29785, 0.31489, 0.34910, 0.41866, 0.57941, 0.99751", \
                        "0.32093, 0.32871, 0.34572, 0.37987, 0.44951, 0.61025, 1.0283", \
                        "0.39336, 0.40116, 0.41816, 0.45232, 0.52186, 0.68264, 1.1008", \
                        "0.51620, 0.52401, 0.54111, 0.57535, 0.64498, 0.80574, 1.2239", \
                        "0.70455, 0.71235, 0.72939, 0.76366, 0.83342, 0.99453, 1.4132");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063218, 0.081709, 0.13125, 0.26381, 0.62042, 1.5737, 4.1190", \
                        "0.063223, 0.081843, 0.13126, 0.26389, 0.62044, 1.5737, 4.1191", \
                        "0.063305, 0.081765, 0.13130, 0.26381, 0.62045, 1.5736, 4.1191", \
                        "0.063465, 0.082002, 0.13114, 0.26399, 0.62051, 1.5737, 4.1191", \
                        "0.066369, 0.083857, 0.13188, 0.26386, 0.62055, 1.5737, 4.1192", \
                        "0.075381, 0.090648, 0.13492, 0.26464, 0.62072, 1.5737, 4.1191", \
                        "0.087885, 0.10128, 0.14053, 0.26580, 0.62131, 1.5740, 4.1190");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034204, 0.039478, 0.051956, 0.080956, 0.15324, 0.35320, 0.90990", \
                        "0.034227, 0.039527, 0.052043, 0.081017, 0.15327, 0.35329, 0.90999", \
                        "0.034238, 0.039543, 0.052060, 0.080986, 0.15325, 0.35326, 0.90999", \
                        "0.034215, 0.039551, 0.052067, 0.081086, 0.15333, 0.35327, 0.90986", \
                        "0.034251, 0.039559, 0.052083, 0.081032, 0.15326, 0.35328, 0.90993", \
                        "0.034485, 0.039784, 0.052386, 0.081323, 0.15341, 0.35339, 0.90985", \
                        "0.034421, 0.039711, 0.052312, 0.081311, 0.15368, 0.35413, 0.91067");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068769, 0.082722, 0.11905, 0.21418, 0.46601, 1.1372, 2.9289", \
                        "0.072271, 0.086323, 0.12289, 0.21852, 0.47087, 1.1423, 2.9341", \
                        "0.081769, 0.095518, 0.13193, 0.22785, 0.48081, 1.1528, 2.9449", \
                        "0.10148, 0.11567, 0.15184, 0.24745, 0.50069, 1.1733, 2.9659", \
                        "0.13070, 0.14965, 0.19385, 0.29287, 0.54573, 1.2188, 3.0120", \
                        "0.18134, 0.20664, 0.26462, 0.38876, 0.65335, 1.3251, 3.1181", \
                        "0.28397, 0.31735, 0.39360, 0.55530, 0.88414, 1.5782, 3.3670");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020021, 0.023578, 0.032533, 0.055253, 0.11442, 0.27122, 0.68910", \
                        "0.024583, 0.028079, 0.037014, 0.059750, 0.11893, 0.27573, 0.69373", \
                        "0.034582, 0.038669, 0.047821, 0.070443, 0.12962, 0.28642, 0.70435", \
                        "0.047307, 0.053563, 0.067538, 0.095395, 0.15462, 0.31130, 0.72917", \
                        "0.059940, 0.069432, 0.090883, 0.13387, 0.21191, 0.36917, 0.78672", \
                        "0.064830, 0.079100, 0.11154, 0.17735, 0.29766, 0.50275, 0.92008", \
                        "0.041235, 0.062479, 0.11107, 0.21059, 0.39430, 0.70994, 1.2309");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060444, 0.079271, 0.12963, 0.26343, 0.62048, 1.5737, 4.1191", \
                        "0.060569, 0.079419, 0.12970, 0.26341, 0.62040, 1.5737, 4.1191", \
                        "0.060651, 0.079432, 0.12971, 0.26349, 0.62048, 1.5736, 4.1191", \
                        "0.066503, 0.083540, 0.13083, 0.26354, 0.62044, 1.5737, 4.1190", \
                        "0.091432, 0.10833, 0.14980, 0.26996, 0.62039, 1.5737, 4.1192", \
                        "0.13524, 0.15480, 0.20348, 0.31931, 0.63674, 1.5736, 4.1190", \
                        "0.20519, 0.22896, 0.28900, 0.42968, 0.74589, 1.6038, 4.1192");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016831, 0.021043, 0.032091, 0.061446, 0.14002, 0.35007, 0.91088", \
                        "0.016833, 0.020876, 0.031974, 0.061400, 0.14001, 0.34995, 0.91084", \
                        "0.022307, 0.025256, 0.034278, 0.061545, 0.13997, 0.35006, 0.91048", \
                        "0.035136, 0.039490, 0.049402, 0.071386, 0.14117, 0.34992, 0.91077", \
                        "0.058009, 0.064471, 0.078942, 0.10813, 0.16638, 0.35212, 0.91072", \
                        "0.099340, 0.10905, 0.13079, 0.17375, 0.25320, 0.40815, 0.91316", \
                        "0.17588, 0.19181, 0.22534, 0.28968, 0.40628, 0.61101, 1.0255");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010893, 0.012312, 0.016025, 0.025769, 0.051594, 0.12037, 0.30283", \
                        "0.010693, 0.012121, 0.015866, 0.025665, 0.051543, 0.12035, 0.30283", \
                        "0.010537, 0.011945, 0.015671, 0.025496, 0.051442, 0.12031, 0.30282", \
                        "0.010428, 0.011814, 0.015506, 0.025295, 0.051275, 0.12021, 0.30278", \
                        "0.010489, 0.011845, 0.015477, 0.025180, 0.051097, 0.12007, 0.30278", \
                        "0.011695, 0.012931, 0.016337, 0.025738, 0.051317, 0.12006, 0.30284", \
                        "0.016045, 0.017079, 0.020082, 0.028803, 0.053454, 0.12123, 0.30351");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00083654, -0.00051856, -0.0041224, -0.013764, -0.039514, -0.10825, -0.29195", \
                        "0.00069761, -0.00064445, -0.0042322, -0.013850, -0.039593, -0.10838, -0.29203", \
                        "0.00054556, -0.00078079, -0.0043453, -0.013937, -0.039652, -0.10841, -0.29207", \
                        "0.00047623, -0.00085182, -0.0044182, -0.013994, -0.039692, -0.10844, -0.29209", \
                        "0.00081890, -0.00056177, -0.0042202, -0.013884, -0.039635, -0.10841, -0.29209", \
                        "0.0023891, 0.00090588, -0.0029604, -0.012975, -0.039084, -0.10811, -0.29194", \
                        "0.0069846, 0.0053615, 0.0011681, -0.0095193, -0.036628, -0.10663, -0.29115");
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
                    values ("0.068769, 0.082722, 0.11905, 0.21418, 0.46601, 1.1372, 2.9289", \
                        "0.072271, 0.086323, 0.12289, 0.21852, 0.47087, 1.1423, 2.9341", \
                        "0.081769, 0.095518, 0.13193, 0.22785, 0.48081, 1.1528, 2.9449", \
                        "0.10148, 0.11567, 0.15184, 0.24745, 0.50069, 1.1733, 2.9659", \
                        "0.13070, 0.14965, 0.19385, 0.29287, 0.54573, 1.2188, 3.0120", \
                        "0.18134, 0.20664, 0.26462, 0.38876, 0.65335, 1.3251, 3.1181", \
                        "0.28397, 0.31735, 0.39360, 0.55530, 0.88414, 1.5782, 3.3670");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020021, 0.023578, 0.032533, 0.055253, 0.11442, 0.27122, 0.68910", \
                        "0.024583, 0.028079, 0.037014, 0.059750, 0.11893, 0.27573, 0.69373", \
                        "0.034582, 0.038669, 0.047821, 0.070443, 0.12962, 0.28642, 0.70435", \
                        "0.047307, 0.053563, 0.067538, 0.095395, 0.15462, 0.31130, 0.72917", \
                        "0.059940, 0.069432, 0.090883, 0.13387, 0.21191, 0.36917, 0.78672", \
                        "0.064830, 0.079100, 0.11154, 0.17735, 0.29766, 0.50275, 0.92008", \
                        "0.041235, 0.062479, 0.11107, 0.21059, 0.39430, 0.70994, 1.2309");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060444, 0.079271, 0.12963, 0.26343, 0.62048, 1.5737, 4.1191", \
                        "0.060569, 0.079419, 0.12970, 0.26341, 0.62040, 1.5737, 4.1191", \
                        "0.060651, 0.079432, 0.12971, 0.26349, 0.62048, 1.5736, 4.1191", \
                        "0.066503, 0.083540, 0.13083, 0.26354, 0.62044, 1.5737, 4.1190", \
                        "0.091432, 0.10833, 0.14980, 0.26996, 0.62039, 1.5737, 4.1192", \
                        "0.13524, 0.15480, 0.20348, 0.31931, 0.63674, 1.5736, 4.1190", \
                        "0.20519, 0.22896, 0.28900, 0.42968, 0.74589, 1.6038, 4.1192");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016831, 0.021043, 0.032091, 0.061446, 0.14002, 0.35007, 0.91088", \
                        "0.016833, 0.020876, 0.031974, 0.061400, 0.14001, 0.34995, 0.91084", \
                        "0.022307, 0.025256, 0.034278, 0.061545, 0.13997, 0.35006, 0.91048", \
                        "0.035136, 0.039490, 0.049402, 0.071386, 0.14117, 0.34992, 0.91077", \
                        "0.058009, 0.064471, 0.078942, 0.10813, 0.16638, 0.35212, 0.91072", \
                        "0.099340, 0.10905, 0.13079, 0.17375, 0.25320, 0.40815, 0.91316", \
                        "0.17588, 0.19181, 0.22534, 0.28968, 0.40628, 0.61101, 1.0255");
                }
            }
        }
    }
}
