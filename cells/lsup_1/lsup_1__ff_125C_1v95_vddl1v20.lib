/* gatelabs standard cells at ff_125C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_125C_1v95_vddl1v20") {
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
    operating_conditions ("ff_125C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v20";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 1.9990;
        leakage_power () {
            value : 2.5665;
            when : "!A";
        }
        leakage_power () {
            value : 1.4315;
            when : "A";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0048273;
            rise_capacitance : 0.0048258;
            fall_capacitance : 0.0048288;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14604;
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
                    values ("0.066363, 0.074419, 0.093353, 0.13864, 0.25466, 0.56209, 1.3820", \
                        "0.072699, 0.080754, 0.099671, 0.14495, 0.26100, 0.56836, 1.3883", \
                        "0.088213, 0.096248, 0.11510, 0.16026, 0.27633, 0.58383, 1.4037", \
                        "0.12666, 0.13456, 0.15305, 0.19775, 0.31355, 0.62116, 1.4413", \
                        "0.21311, 0.22186, 0.24074, 0.28436, 0.39909, 0.70631, 1.5264", \
                        "0.39157, 0.40148, 0.42265, 0.46615, 0.57878, 0.88414, 1.7035", \
                        "0.75796, 0.76844, 0.79126, 0.83590, 0.94656, 1.2491, 2.0663");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26331, 0.26940, 0.28262, 0.30933, 0.36363, 0.48851, 0.81373", \
                        "0.26648, 0.27259, 0.28579, 0.31249, 0.36678, 0.49169, 0.81683", \
                        "0.27696, 0.28304, 0.29626, 0.32297, 0.37721, 0.50215, 0.82739", \
                        "0.30632, 0.31243, 0.32561, 0.35228, 0.40656, 0.53152, 0.85672", \
                        "0.37881, 0.38490, 0.39809, 0.42478, 0.47903, 0.60391, 0.92921", \
                        "0.51006, 0.51615, 0.52935, 0.55609, 0.61039, 0.73526, 1.0606", \
                        "0.69978, 0.70585, 0.71905, 0.74581, 0.80017, 0.92530, 1.2508");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028463, 0.036317, 0.056915, 0.11405, 0.27373, 0.70532, 1.8581", \
                        "0.028490, 0.036317, 0.056934, 0.11416, 0.27364, 0.70503, 1.8582", \
                        "0.028490, 0.036347, 0.056907, 0.11417, 0.27382, 0.70531, 1.8580", \
                        "0.028887, 0.036724, 0.057080, 0.11410, 0.27391, 0.70526, 1.8578", \
                        "0.035184, 0.042455, 0.060647, 0.11477, 0.27378, 0.70506, 1.8578", \
                        "0.043701, 0.051690, 0.068865, 0.11834, 0.27409, 0.70546, 1.8580", \
                        "0.050005, 0.058489, 0.076134, 0.12307, 0.27456, 0.70584, 1.8580");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024600, 0.028920, 0.038979, 0.061833, 0.11820, 0.27479, 0.71172", \
                        "0.024610, 0.028919, 0.038991, 0.061824, 0.11821, 0.27479, 0.71183", \
                        "0.024585, 0.028922, 0.038991, 0.061839, 0.11820, 0.27479, 0.71168", \
                        "0.024594, 0.028922, 0.038989, 0.061857, 0.11823, 0.27479, 0.71171", \
                        "0.024607, 0.028931, 0.038992, 0.061854, 0.11821, 0.27479, 0.71158", \
                        "0.024733, 0.029083, 0.039172, 0.062036, 0.11830, 0.27470, 0.71186", \
                        "0.024835, 0.029166, 0.039244, 0.062090, 0.11845, 0.27515, 0.71234");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033972, 0.035539, 0.039841, 0.051373, 0.081825, 0.16272, 0.37838", \
                        "0.033970, 0.035530, 0.039828, 0.051360, 0.081805, 0.16271, 0.37837", \
                        "0.034342, 0.035896, 0.040174, 0.051672, 0.082137, 0.16305, 0.37870", \
                        "0.036488, 0.038011, 0.042193, 0.053575, 0.083986, 0.16494, 0.38065", \
                        "0.043583, 0.045002, 0.048995, 0.060076, 0.090219, 0.17106, 0.38679", \
                        "0.058764, 0.060078, 0.063840, 0.074535, 0.10413, 0.18450, 0.40005", \
                        "0.087255, 0.088479, 0.092123, 0.10252, 0.13154, 0.21111, 0.42612");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049155, 0.047406, 0.043016, 0.031712, 0.0015867, -0.079121, -0.29471", \
                        "0.048537, 0.046780, 0.042375, 0.031073, 0.00094543, -0.079746, -0.29535", \
                        "0.047801, 0.046044, 0.041655, 0.030327, 0.00018596, -0.080498, -0.29614", \
                        "0.047185, 0.045428, 0.041018, 0.029694, -0.00044240, -0.081129, -0.29671", \
                        "0.047575, 0.045825, 0.041420, 0.030086, -0.000046671, -0.080753, -0.29632", \
                        "0.050962, 0.049199, 0.044792, 0.033444, 0.0032995, -0.077370, -0.29294", \
                        "0.057300, 0.055515, 0.051107, 0.039757, 0.0096204, -0.071037, -0.28660");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "";
                sdf_cond : "";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066363, 0.074419, 0.093353, 0.13864, 0.25466, 0.56209, 1.3820", \
                        "0.072699, 0.080754, 0.099671, 0.14495, 0.26100, 0.56836, 1.3883", \
                        "0.088213, 0.096248, 0.11510, 0.16026, 0.27633, 0.58383, 1.4037", \
                        "0.12666, 0.13456, 0.15305, 0.19775, 0.31355, 0.62116, 1.4413", \
                        "0.21311, 0.22186, 0.24074, 0.28436, 0.39909, 0.70631, 1.5264", \
                        "0.39157, 0.40148, 0.42265, 0.46615, 0.57878, 0.88414, 1.7035", \
                        "0.75796, 0.76844, 0.79126, 0.83590, 0.94656, 1.2491, 2.0663");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26331, 0.26940, 0.28262, 0.30933, 0.36363, 0.48851, 0.81373", \
                        "0.26648, 0.27259, 0.28579, 0.31249, 0.36678, 0.49169, 0.81683", \
                        "0.27696, 0.28304, 0.29626, 0.32297, 0.37721, 0.50215, 0.82739", \
                        "0.30632, 0.31243, 0.32561, 0.35228, 0.40656, 0.53152, 0.85672", \
                        "0.37881, 0.38490, 0.39809, 0.42478, 0.47903, 0.60391, 0.92921", \
                        "0.51006, 0.51615, 0.52935, 0.55609, 0.61039, 0.73526, 1.0606", \
                        "0.69978, 0.70585, 0.71905, 0.74581, 0.80017, 0.92530, 1.2508");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028463, 0.036317, 0.056915, 0.11405, 0.27373, 0.70532, 1.8581", \
                        "0.028490, 0.036317, 0.056934, 0.11416, 0.27364, 0.70503, 1.8582", \
                        "0.028490, 0.036347, 0.056907, 0.11417, 0.27382, 0.70531, 1.8580", \
                        "0.028887, 0.036724, 0.057080, 0.11410, 0.27391, 0.70526, 1.8578", \
                        "0.035184, 0.042455, 0.060647, 0.11477, 0.27378, 0.70506, 1.8578", \
                        "0.043701, 0.051690, 0.068865, 0.11834, 0.27409, 0.70546, 1.8580", \
                        "0.050005, 0.058489, 0.076134, 0.12307, 0.27456, 0.70584, 1.8580");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024600, 0.028920, 0.038979, 0.061833, 0.11820, 0.27479, 0.71172", \
                        "0.024610, 0.028919, 0.038991, 0.061824, 0.11821, 0.27479, 0.71183", \
                        "0.024585, 0.028922, 0.038991, 0.061839, 0.11820, 0.27479, 0.71168", \
                        "0.024594, 0.028922, 0.038989, 0.061857, 0.11823, 0.27479, 0.71171", \
                        "0.024607, 0.028931, 0.038992, 0.061854, 0.11821, 0.27479, 0.71158", \
                        "0.024733, 0.029083, 0.039172, 0.062036, 0.11830, 0.27470, 0.71186", \
                        "0.024835, 0.029166, 0.039244, 0.062090, 0.11845, 0.27515, 0.71234");
                }
            }
        }
    }
}
