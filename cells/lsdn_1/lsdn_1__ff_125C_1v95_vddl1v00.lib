/* gatelabs standard cells at ff_125C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_125C_1v95_vddl1v00") {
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
    operating_conditions ("ff_125C_1v95_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v00";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.17472;
        leakage_power () {
            value : 0.29514;
            when : "!A";
        }
        leakage_power () {
            value : 0.054304;
            when : "A";
        }
        is_level_shifter : true;
        level_shifter_type : "HL";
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
            capacitance : 0.0018735;
            rise_capacitance : 0.0018747;
            fall_capacitance : 0.0018722;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.050628;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            output_signal_level : "VDDL";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081233, 0.098367, 0.14294, 0.26060, 0.57461, 1.4135, 3.6539", \
                        "0.084751, 0.10225, 0.14697, 0.26467, 0.57872, 1.4176, 3.6579", \
                        "0.091730, 0.10950, 0.15462, 0.27269, 0.58676, 1.4256, 3.6658", \
                        "0.098540, 0.11674, 0.16233, 0.28083, 0.59511, 1.4339, 3.6742", \
                        "0.094095, 0.11224, 0.15876, 0.27920, 0.59384, 1.4328, 3.6730", \
                        "0.055323, 0.073572, 0.11985, 0.24000, 0.55751, 1.3967, 3.6370", \
                        "-0.089480, -0.069730, -0.022611, 0.097250, 0.41385, 1.2561, 3.4964");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20141, 0.21671, 0.25077, 0.32909, 0.52762, 1.0552, 2.4637", \
                        "0.20567, 0.22093, 0.25495, 0.33328, 0.53182, 1.0594, 2.4679", \
                        "0.22144, 0.23666, 0.27064, 0.34895, 0.54751, 1.0751, 2.4836", \
                        "0.26457, 0.27974, 0.31370, 0.39200, 0.59065, 1.1183, 2.5268", \
                        "0.36906, 0.38413, 0.41805, 0.49658, 0.69540, 1.2230, 2.6316", \
                        "0.61409, 0.62915, 0.66322, 0.74206, 0.94120, 1.4691, 2.8778", \
                        "1.1515, 1.1689, 1.2067, 1.2891, 1.4889, 2.0169, 3.4255");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054208, 0.078144, 0.14199, 0.31336, 0.77081, 1.9927, 5.2552", \
                        "0.054193, 0.078130, 0.14217, 0.31337, 0.77079, 1.9926, 5.2553", \
                        "0.054269, 0.078121, 0.14212, 0.31328, 0.77081, 1.9927, 5.2553", \
                        "0.056162, 0.079671, 0.14271, 0.31341, 0.77085, 1.9927, 5.2553", \
                        "0.056997, 0.080893, 0.14522, 0.31548, 0.77090, 1.9927, 5.2553", \
                        "0.060320, 0.082837, 0.14548, 0.31714, 0.77390, 1.9928, 5.2553", \
                        "0.071554, 0.091311, 0.14986, 0.31773, 0.77535, 1.9962, 5.2554");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048730, 0.062513, 0.098547, 0.19575, 0.46447, 1.1912, 3.1337", \
                        "0.048843, 0.062597, 0.098519, 0.19581, 0.46442, 1.1912, 3.1338", \
                        "0.048812, 0.062641, 0.098516, 0.19574, 0.46447, 1.1912, 3.1337", \
                        "0.048831, 0.062718, 0.098571, 0.19583, 0.46432, 1.1912, 3.1337", \
                        "0.049053, 0.062780, 0.098711, 0.19586, 0.46436, 1.1912, 3.1337", \
                        "0.049575, 0.063342, 0.099124, 0.19593, 0.46449, 1.1913, 3.1339", \
                        "0.062153, 0.075465, 0.10999, 0.20208, 0.46549, 1.1912, 3.1338");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0015750, 0.0020070, 0.0031247, 0.0060931, 0.014044, 0.035229, 0.090798", \
                        "0.0015478, 0.0019831, 0.0031093, 0.0060842, 0.014027, 0.035217, 0.090789", \
                        "0.0014959, 0.0019390, 0.0030748, 0.0060590, 0.014009, 0.035193, 0.090771", \
                        "0.0014147, 0.0018599, 0.0030056, 0.0060046, 0.013957, 0.035147, 0.090753", \
                        "0.0013127, 0.0017545, 0.0029021, 0.0059135, 0.013879, 0.035080, 0.090756", \
                        "0.0012133, 0.0016472, 0.0027918, 0.0058056, 0.013780, 0.035005, 0.090851", \
                        "0.0011364, 0.0015706, 0.0027109, 0.0057247, 0.013712, 0.034960, 0.091105");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0046919, 0.0043258, 0.0032719, 0.00033010, -0.0076153, -0.028849, -0.085547", \
                        "0.0045575, 0.0041874, 0.0031315, 0.00019003, -0.0077496, -0.028986, -0.085683", \
                        "0.0044323, 0.0040556, 0.0029935, 0.000063797, -0.0078932, -0.029130, -0.085845", \
                        "0.0043341, 0.0039596, 0.0028999, -0.000040622, -0.0079721, -0.029204, -0.085909", \
                        "0.0042579, 0.0038789, 0.0028168, -0.00012046, -0.0080471, -0.029282, -0.085970", \
                        "0.0041746, 0.0037912, 0.0027287, -0.00019057, -0.0081058, -0.029320, -0.086007", \
                        "0.0041164, 0.0037272, 0.0026611, -0.00025348, -0.0081506, -0.029353, -0.086033");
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
                    values ("0.081233, 0.098367, 0.14294, 0.26060, 0.57461, 1.4135, 3.6539", \
                        "0.084751, 0.10225, 0.14697, 0.26467, 0.57872, 1.4176, 3.6579", \
                        "0.091730, 0.10950, 0.15462, 0.27269, 0.58676, 1.4256, 3.6658", \
                        "0.098540, 0.11674, 0.16233, 0.28083, 0.59511, 1.4339, 3.6742", \
                        "0.094095, 0.11224, 0.15876, 0.27920, 0.59384, 1.4328, 3.6730", \
                        "0.055323, 0.073572, 0.11985, 0.24000, 0.55751, 1.3967, 3.6370", \
                        "-0.089480, -0.069730, -0.022611, 0.097250, 0.41385, 1.2561, 3.4964");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20141, 0.21671, 0.25077, 0.32909, 0.52762, 1.0552, 2.4637", \
                        "0.20567, 0.22093, 0.25495, 0.33328, 0.53182, 1.0594, 2.4679", \
                        "0.22144, 0.23666, 0.27064, 0.34895, 0.54751, 1.0751, 2.4836", \
                        "0.26457, 0.27974, 0.31370, 0.39200, 0.59065, 1.1183, 2.5268", \
                        "0.36906, 0.38413, 0.41805, 0.49658, 0.69540, 1.2230, 2.6316", \
                        "0.61409, 0.62915, 0.66322, 0.74206, 0.94120, 1.4691, 2.8778", \
                        "1.1515, 1.1689, 1.2067, 1.2891, 1.4889, 2.0169, 3.4255");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054208, 0.078144, 0.14199, 0.31336, 0.77081, 1.9927, 5.2552", \
                        "0.054193, 0.078130, 0.14217, 0.31337, 0.77079, 1.9926, 5.2553", \
                        "0.054269, 0.078121, 0.14212, 0.31328, 0.77081, 1.9927, 5.2553", \
                        "0.056162, 0.079671, 0.14271, 0.31341, 0.77085, 1.9927, 5.2553", \
                        "0.056997, 0.080893, 0.14522, 0.31548, 0.77090, 1.9927, 5.2553", \
                        "0.060320, 0.082837, 0.14548, 0.31714, 0.77390, 1.9928, 5.2553", \
                        "0.071554, 0.091311, 0.14986, 0.31773, 0.77535, 1.9962, 5.2554");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048730, 0.062513, 0.098547, 0.19575, 0.46447, 1.1912, 3.1337", \
                        "0.048843, 0.062597, 0.098519, 0.19581, 0.46442, 1.1912, 3.1338", \
                        "0.048812, 0.062641, 0.098516, 0.19574, 0.46447, 1.1912, 3.1337", \
                        "0.048831, 0.062718, 0.098571, 0.19583, 0.46432, 1.1912, 3.1337", \
                        "0.049053, 0.062780, 0.098711, 0.19586, 0.46436, 1.1912, 3.1337", \
                        "0.049575, 0.063342, 0.099124, 0.19593, 0.46449, 1.1913, 3.1339", \
                        "0.062153, 0.075465, 0.10999, 0.20208, 0.46549, 1.1912, 3.1338");
                }
            }
        }
    }
}
