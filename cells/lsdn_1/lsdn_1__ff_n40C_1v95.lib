/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_n40C_1v95") {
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
    voltage_map ("VDDL", 1.9500);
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
        cell_leakage_power : 0.017051;
        leakage_power () {
            value : 0.017051;
            when : "!A";
        }
        leakage_power () {
            value : 0.017051;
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
            capacitance : 0.0021946;
            rise_capacitance : 0.0021946;
            fall_capacitance : 0.0021946;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15791;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041447, 0.047617, 0.063194, 0.10328, 0.20869, 0.48925, 1.2381", \
                        "0.045294, 0.051425, 0.066961, 0.10707, 0.21250, 0.49312, 1.2421", \
                        "0.053910, 0.059969, 0.075404, 0.11553, 0.22115, 0.50188, 1.2509", \
                        "0.065179, 0.071409, 0.086919, 0.12708, 0.23278, 0.51371, 1.2627", \
                        "0.074377, 0.081296, 0.097155, 0.13718, 0.24309, 0.52406, 1.2733", \
                        "0.070247, 0.078940, 0.096952, 0.13722, 0.24272, 0.52406, 1.2733", \
                        "0.026426, 0.037930, 0.061308, 0.10621, 0.21197, 0.49300, 1.2424");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050842, 0.055379, 0.065446, 0.088132, 0.14468, 0.29444, 0.69406", \
                        "0.055463, 0.059968, 0.070037, 0.092734, 0.14930, 0.29905, 0.69866", \
                        "0.067333, 0.071832, 0.081887, 0.10464, 0.16123, 0.31103, 0.71066", \
                        "0.092694, 0.097535, 0.10807, 0.13115, 0.18785, 0.33771, 0.73724", \
                        "0.13354, 0.13947, 0.15159, 0.17624, 0.23394, 0.38379, 0.78347", \
                        "0.19982, 0.20735, 0.22257, 0.25088, 0.30997, 0.46048, 0.86022", \
                        "0.31822, 0.32786, 0.34752, 0.38316, 0.44805, 0.59866, 0.99876");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017548, 0.025055, 0.045695, 0.10170, 0.25153, 0.65161, 1.7195", \
                        "0.017555, 0.025070, 0.045661, 0.10160, 0.25158, 0.65138, 1.7197", \
                        "0.017932, 0.025253, 0.045709, 0.10170, 0.25155, 0.65155, 1.7195", \
                        "0.019747, 0.026617, 0.046536, 0.10189, 0.25162, 0.65159, 1.7197", \
                        "0.024123, 0.030098, 0.048168, 0.10236, 0.25202, 0.65176, 1.7192", \
                        "0.031840, 0.038063, 0.053897, 0.10411, 0.25235, 0.65199, 1.7198", \
                        "0.044692, 0.052486, 0.069247, 0.11318, 0.25416, 0.65303, 1.7198");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013074, 0.016843, 0.026576, 0.052626, 0.12506, 0.32228, 0.84974", \
                        "0.013084, 0.016861, 0.026592, 0.052630, 0.12508, 0.32232, 0.84979", \
                        "0.013152, 0.016958, 0.026655, 0.052645, 0.12509, 0.32226, 0.84976", \
                        "0.015196, 0.018851, 0.028063, 0.053249, 0.12517, 0.32228, 0.84968", \
                        "0.020175, 0.023968, 0.032725, 0.056577, 0.12675, 0.32251, 0.84976", \
                        "0.027585, 0.032273, 0.041815, 0.063820, 0.12960, 0.32402, 0.85023", \
                        "0.038484, 0.044601, 0.056618, 0.079705, 0.13883, 0.32550, 0.85170");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0073230, 0.0090549, 0.013521, 0.025045, 0.055364, 0.13613, 0.35173", \
                        "0.0070514, 0.0087633, 0.013211, 0.024761, 0.055099, 0.13588, 0.35148", \
                        "0.0066796, 0.0083647, 0.012790, 0.024343, 0.054749, 0.13555, 0.35117", \
                        "0.0064491, 0.0081025, 0.012487, 0.024038, 0.054494, 0.13533, 0.35100", \
                        "0.0066228, 0.0082463, 0.012575, 0.024085, 0.054555, 0.13545, 0.35112", \
                        "0.0078317, 0.0094218, 0.013701, 0.025142, 0.055571, 0.13652, 0.35223", \
                        "0.011954, 0.013498, 0.017705, 0.029055, 0.059418, 0.14036, 0.35612");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013921, 0.012493, 0.0084871, -0.0026402, -0.032782, -0.11349, -0.32906", \
                        "0.013655, 0.012217, 0.0082047, -0.0029157, -0.033045, -0.11372, -0.32932", \
                        "0.013395, 0.011938, 0.0079204, -0.0031697, -0.033264, -0.11396, -0.32951", \
                        "0.013300, 0.011812, 0.0077726, -0.0032839, -0.033318, -0.11394, -0.32954", \
                        "0.013651, 0.012126, 0.0080522, -0.0030197, -0.033005, -0.11360, -0.32912", \
                        "0.015042, 0.013492, 0.0093389, -0.0017732, -0.031740, -0.11226, -0.32775", \
                        "0.019208, 0.017554, 0.013321, 0.0021199, -0.027873, -0.10837, -0.32380");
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
                    values ("0.041447, 0.047617, 0.063194, 0.10328, 0.20869, 0.48925, 1.2381", \
                        "0.045294, 0.051425, 0.066961, 0.10707, 0.21250, 0.49312, 1.2421", \
                        "0.053910, 0.059969, 0.075404, 0.11553, 0.22115, 0.50188, 1.2509", \
                        "0.065179, 0.071409, 0.086919, 0.12708, 0.23278, 0.51371, 1.2627", \
                        "0.074377, 0.081296, 0.097155, 0.13718, 0.24309, 0.52406, 1.2733", \
                        "0.070247, 0.078940, 0.096952, 0.13722, 0.24272, 0.52406, 1.2733", \
                        "0.026426, 0.037930, 0.061308, 0.10621, 0.21197, 0.49300, 1.2424");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050842, 0.055379, 0.065446, 0.088132, 0.14468, 0.29444, 0.69406", \
                        "0.055463, 0.059968, 0.070037, 0.092734, 0.14930, 0.29905, 0.69866", \
                        "0.067333, 0.071832, 0.081887, 0.10464, 0.16123, 0.31103, 0.71066", \
                        "0.092694, 0.097535, 0.10807, 0.13115, 0.18785, 0.33771, 0.73724", \
                        "0.13354, 0.13947, 0.15159, 0.17624, 0.23394, 0.38379, 0.78347", \
                        "0.19982, 0.20735, 0.22257, 0.25088, 0.30997, 0.46048, 0.86022", \
                        "0.31822, 0.32786, 0.34752, 0.38316, 0.44805, 0.59866, 0.99876");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017548, 0.025055, 0.045695, 0.10170, 0.25153, 0.65161, 1.7195", \
                        "0.017555, 0.025070, 0.045661, 0.10160, 0.25158, 0.65138, 1.7197", \
                        "0.017932, 0.025253, 0.045709, 0.10170, 0.25155, 0.65155, 1.7195", \
                        "0.019747, 0.026617, 0.046536, 0.10189, 0.25162, 0.65159, 1.7197", \
                        "0.024123, 0.030098, 0.048168, 0.10236, 0.25202, 0.65176, 1.7192", \
                        "0.031840, 0.038063, 0.053897, 0.10411, 0.25235, 0.65199, 1.7198", \
                        "0.044692, 0.052486, 0.069247, 0.11318, 0.25416, 0.65303, 1.7198");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013074, 0.016843, 0.026576, 0.052626, 0.12506, 0.32228, 0.84974", \
                        "0.013084, 0.016861, 0.026592, 0.052630, 0.12508, 0.32232, 0.84979", \
                        "0.013152, 0.016958, 0.026655, 0.052645, 0.12509, 0.32226, 0.84976", \
                        "0.015196, 0.018851, 0.028063, 0.053249, 0.12517, 0.32228, 0.84968", \
                        "0.020175, 0.023968, 0.032725, 0.056577, 0.12675, 0.32251, 0.84976", \
                        "0.027585, 0.032273, 0.041815, 0.063820, 0.12960, 0.32402, 0.85023", \
                        "0.038484, 0.044601, 0.056618, 0.079705, 0.13883, 0.32550, 0.85170");
                }
            }
        }
    }
}
