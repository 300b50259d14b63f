/* gatelabs standard cells at ff_125C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_125C_1v95_vddl1v80") {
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
    operating_conditions ("ff_125C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
        cell_leakage_power : 2.5338;
        leakage_power () {
            value : 2.6739;
            when : "!A";
        }
        leakage_power () {
            value : 2.3937;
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
            capacitance : 0.0049622;
            rise_capacitance : 0.0049614;
            fall_capacitance : 0.0049630;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14603;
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
                    values ("0.039489, 0.046585, 0.064538, 0.10922, 0.22495, 0.53214, 1.3519", \
                        "0.043937, 0.050941, 0.068810, 0.11354, 0.22940, 0.53667, 1.3564", \
                        "0.053089, 0.059917, 0.077513, 0.12221, 0.23826, 0.54570, 1.3656", \
                        "0.066497, 0.073526, 0.091095, 0.13554, 0.25154, 0.55915, 1.3791", \
                        "0.083792, 0.091744, 0.10990, 0.15398, 0.26954, 0.57710, 1.3972", \
                        "0.10376, 0.11336, 0.13399, 0.17791, 0.29192, 0.59867, 1.4185", \
                        "0.12293, 0.13355, 0.15661, 0.20141, 0.31278, 0.61675, 1.4355");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17160, 0.17770, 0.19090, 0.21757, 0.27179, 0.39661, 0.72195", \
                        "0.17209, 0.17817, 0.19136, 0.21801, 0.27221, 0.39707, 0.72245", \
                        "0.17977, 0.18585, 0.19901, 0.22565, 0.27982, 0.40468, 0.72994", \
                        "0.19976, 0.20584, 0.21900, 0.24562, 0.29980, 0.42467, 0.74996", \
                        "0.23002, 0.23617, 0.24939, 0.27606, 0.33029, 0.45520, 0.78047", \
                        "0.27729, 0.28341, 0.29666, 0.32343, 0.37795, 0.50349, 0.82928", \
                        "0.37047, 0.37684, 0.39068, 0.41869, 0.47542, 0.60342, 0.93023");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021433, 0.030047, 0.052719, 0.11260, 0.27360, 0.70505, 1.8580", \
                        "0.021471, 0.030100, 0.052771, 0.11255, 0.27335, 0.70514, 1.8578", \
                        "0.022049, 0.030424, 0.052805, 0.11262, 0.27360, 0.70513, 1.8576", \
                        "0.024645, 0.032494, 0.053977, 0.11283, 0.27360, 0.70494, 1.8578", \
                        "0.030717, 0.037945, 0.057376, 0.11397, 0.27385, 0.70491, 1.8578", \
                        "0.040125, 0.048100, 0.065825, 0.11691, 0.27425, 0.70565, 1.8579", \
                        "0.050901, 0.059416, 0.076600, 0.12283, 0.27471, 0.70599, 1.8581");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024367, 0.028685, 0.038761, 0.061662, 0.11811, 0.27469, 0.71157", \
                        "0.024362, 0.028696, 0.038761, 0.061670, 0.11812, 0.27474, 0.71186", \
                        "0.024370, 0.028703, 0.038761, 0.061680, 0.11813, 0.27475, 0.71172", \
                        "0.024369, 0.028690, 0.038773, 0.061683, 0.11807, 0.27476, 0.71165", \
                        "0.024687, 0.029040, 0.039076, 0.061890, 0.11823, 0.27472, 0.71187", \
                        "0.024698, 0.029042, 0.039186, 0.062209, 0.11887, 0.27565, 0.71208", \
                        "0.026507, 0.031057, 0.041555, 0.065342, 0.12300, 0.27918, 0.71410");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030464, 0.032187, 0.036665, 0.048257, 0.078636, 0.15945, 0.37509", \
                        "0.030481, 0.032198, 0.036660, 0.048263, 0.078672, 0.15954, 0.37516", \
                        "0.031175, 0.032822, 0.037209, 0.048801, 0.079267, 0.16018, 0.37582", \
                        "0.033672, 0.035244, 0.039517, 0.050997, 0.081461, 0.16240, 0.37808", \
                        "0.040313, 0.041791, 0.045905, 0.057157, 0.087476, 0.16841, 0.38414", \
                        "0.055802, 0.057143, 0.061020, 0.071922, 0.10188, 0.18256, 0.39825", \
                        "0.089550, 0.090773, 0.094381, 0.10482, 0.13406, 0.21404, 0.42940");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053737, 0.051991, 0.047642, 0.036350, 0.0062208, -0.074508, -0.29009", \
                        "0.052404, 0.050678, 0.046279, 0.034985, 0.0048606, -0.075871, -0.29145", \
                        "0.051560, 0.049818, 0.045441, 0.034125, 0.0039625, -0.076742, -0.29232", \
                        "0.052156, 0.050412, 0.046027, 0.034707, 0.0045419, -0.076165, -0.29174", \
                        "0.054330, 0.052580, 0.048175, 0.036832, 0.0066698, -0.074004, -0.28957", \
                        "0.060052, 0.058293, 0.053893, 0.042526, 0.012349, -0.068333, -0.28383", \
                        "0.078999, 0.077207, 0.072719, 0.061299, 0.031103, -0.049593, -0.26515");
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
                    values ("0.039489, 0.046585, 0.064538, 0.10922, 0.22495, 0.53214, 1.3519", \
                        "0.043937, 0.050941, 0.068810, 0.11354, 0.22940, 0.53667, 1.3564", \
                        "0.053089, 0.059917, 0.077513, 0.12221, 0.23826, 0.54570, 1.3656", \
                        "0.066497, 0.073526, 0.091095, 0.13554, 0.25154, 0.55915, 1.3791", \
                        "0.083792, 0.091744, 0.10990, 0.15398, 0.26954, 0.57710, 1.3972", \
                        "0.10376, 0.11336, 0.13399, 0.17791, 0.29192, 0.59867, 1.4185", \
                        "0.12293, 0.13355, 0.15661, 0.20141, 0.31278, 0.61675, 1.4355");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17160, 0.17770, 0.19090, 0.21757, 0.27179, 0.39661, 0.72195", \
                        "0.17209, 0.17817, 0.19136, 0.21801, 0.27221, 0.39707, 0.72245", \
                        "0.17977, 0.18585, 0.19901, 0.22565, 0.27982, 0.40468, 0.72994", \
                        "0.19976, 0.20584, 0.21900, 0.24562, 0.29980, 0.42467, 0.74996", \
                        "0.23002, 0.23617, 0.24939, 0.27606, 0.33029, 0.45520, 0.78047", \
                        "0.27729, 0.28341, 0.29666, 0.32343, 0.37795, 0.50349, 0.82928", \
                        "0.37047, 0.37684, 0.39068, 0.41869, 0.47542, 0.60342, 0.93023");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021433, 0.030047, 0.052719, 0.11260, 0.27360, 0.70505, 1.8580", \
                        "0.021471, 0.030100, 0.052771, 0.11255, 0.27335, 0.70514, 1.8578", \
                        "0.022049, 0.030424, 0.052805, 0.11262, 0.27360, 0.70513, 1.8576", \
                        "0.024645, 0.032494, 0.053977, 0.11283, 0.27360, 0.70494, 1.8578", \
                        "0.030717, 0.037945, 0.057376, 0.11397, 0.27385, 0.70491, 1.8578", \
                        "0.040125, 0.048100, 0.065825, 0.11691, 0.27425, 0.70565, 1.8579", \
                        "0.050901, 0.059416, 0.076600, 0.12283, 0.27471, 0.70599, 1.8581");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024367, 0.028685, 0.038761, 0.061662, 0.11811, 0.27469, 0.71157", \
                        "0.024362, 0.028696, 0.038761, 0.061670, 0.11812, 0.27474, 0.71186", \
                        "0.024370, 0.028703, 0.038761, 0.061680, 0.11813, 0.27475, 0.71172", \
                        "0.024369, 0.028690, 0.038773, 0.061683, 0.11807, 0.27476, 0.71165", \
                        "0.024687, 0.029040, 0.039076, 0.061890, 0.11823, 0.27472, 0.71187", \
                        "0.024698, 0.029042, 0.039186, 0.062209, 0.11887, 0.27565, 0.71208", \
                        "0.026507, 0.031057, 0.041555, 0.065342, 0.12300, 0.27918, 0.71410");
                }
            }
        }
    }
}
