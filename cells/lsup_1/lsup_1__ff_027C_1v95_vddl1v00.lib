/* gatelabs standard cells at ff_027C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_027C_1v95_vddl1v00") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v00";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.034888;
        leakage_power () {
            value : 0.038927;
            when : "!A";
        }
        leakage_power () {
            value : 0.030849;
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
            capacitance : 0.0045962;
            rise_capacitance : 0.0045973;
            fall_capacitance : 0.0045952;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13123;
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
                    values ("0.14972, 0.16205, 0.18751, 0.23610, 0.35791, 0.68282, 1.5500", \
                        "0.15760, 0.16990, 0.19534, 0.24390, 0.36572, 0.69063, 1.5578", \
                        "0.17595, 0.18820, 0.21365, 0.26220, 0.38399, 0.70894, 1.5761", \
                        "0.21991, 0.23204, 0.25749, 0.30597, 0.42768, 0.75271, 1.6199", \
                        "0.32785, 0.33995, 0.36513, 0.41343, 0.53498, 0.85992, 1.7274", \
                        "0.59257, 0.60418, 0.62863, 0.67622, 0.79703, 1.1215, 1.9890", \
                        "1.2026, 1.2144, 1.2388, 1.2855, 1.4046, 1.7275, 2.5939");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.64561, 0.65164, 0.66479, 0.69108, 0.74440, 0.86764, 1.1870", \
                        "0.65055, 0.65655, 0.66977, 0.69606, 0.74939, 0.87262, 1.1920", \
                        "0.66447, 0.67054, 0.68369, 0.71000, 0.76333, 0.88658, 1.2060", \
                        "0.70228, 0.70830, 0.72145, 0.74772, 0.80106, 0.92419, 1.2439", \
                        "0.79859, 0.80463, 0.81771, 0.84393, 0.89730, 1.0203, 1.3396", \
                        "1.0295, 1.0356, 1.0487, 1.0751, 1.1286, 1.2515, 1.5709", \
                        "1.5747, 1.5806, 1.5939, 1.6203, 1.6739, 1.7969, 2.1163");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056444, 0.064863, 0.081952, 0.13222, 0.30061, 0.76922, 2.0230", \
                        "0.056452, 0.064830, 0.081879, 0.13217, 0.30061, 0.76917, 2.0230", \
                        "0.056416, 0.064737, 0.081823, 0.13221, 0.30061, 0.76932, 2.0230", \
                        "0.056190, 0.064764, 0.081693, 0.13215, 0.30060, 0.76927, 2.0229", \
                        "0.055461, 0.063883, 0.081021, 0.13190, 0.30067, 0.76948, 2.0228", \
                        "0.053533, 0.062216, 0.079935, 0.13174, 0.30068, 0.76949, 2.0231", \
                        "0.058922, 0.066931, 0.083030, 0.13287, 0.30066, 0.76971, 2.0232");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026456, 0.030682, 0.040537, 0.062974, 0.11933, 0.27552, 0.71040", \
                        "0.026441, 0.030713, 0.040536, 0.063003, 0.11934, 0.27553, 0.71032", \
                        "0.026459, 0.030725, 0.040530, 0.063008, 0.11936, 0.27559, 0.71021", \
                        "0.026483, 0.030692, 0.040540, 0.062997, 0.11936, 0.27551, 0.71008", \
                        "0.026472, 0.030700, 0.040549, 0.063000, 0.11932, 0.27554, 0.71072", \
                        "0.026472, 0.030698, 0.040557, 0.062988, 0.11937, 0.27551, 0.71067", \
                        "0.026473, 0.030741, 0.040556, 0.062989, 0.11937, 0.27553, 0.71026");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039946, 0.041320, 0.045295, 0.056458, 0.086727, 0.16761, 0.38329", \
                        "0.039882, 0.041256, 0.045233, 0.056393, 0.086666, 0.16755, 0.38323", \
                        "0.039961, 0.041332, 0.045307, 0.056466, 0.086731, 0.16763, 0.38331", \
                        "0.040755, 0.042132, 0.046111, 0.057255, 0.087490, 0.16840, 0.38410", \
                        "0.044281, 0.045663, 0.049643, 0.060766, 0.090954, 0.17186, 0.38759", \
                        "0.056307, 0.057687, 0.061627, 0.072619, 0.10261, 0.18341, 0.39917", \
                        "0.085727, 0.087063, 0.090897, 0.10164, 0.13122, 0.21149, 0.42703");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061005, 0.059391, 0.055184, 0.044031, 0.013992, -0.066585, -0.28217", \
                        "0.060547, 0.058941, 0.054730, 0.043573, 0.013541, -0.067034, -0.28262", \
                        "0.059851, 0.058238, 0.054033, 0.042873, 0.012837, -0.067736, -0.28329", \
                        "0.059045, 0.057423, 0.053208, 0.042053, 0.012011, -0.068586, -0.28412", \
                        "0.058333, 0.056716, 0.052498, 0.041315, 0.011306, -0.069274, -0.28485", \
                        "0.057735, 0.056127, 0.051916, 0.040742, 0.010736, -0.069865, -0.28540", \
                        "0.058033, 0.056403, 0.052215, 0.041048, 0.011067, -0.069529, -0.28507");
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
                    values ("0.14972, 0.16205, 0.18751, 0.23610, 0.35791, 0.68282, 1.5500", \
                        "0.15760, 0.16990, 0.19534, 0.24390, 0.36572, 0.69063, 1.5578", \
                        "0.17595, 0.18820, 0.21365, 0.26220, 0.38399, 0.70894, 1.5761", \
                        "0.21991, 0.23204, 0.25749, 0.30597, 0.42768, 0.75271, 1.6199", \
                        "0.32785, 0.33995, 0.36513, 0.41343, 0.53498, 0.85992, 1.7274", \
                        "0.59257, 0.60418, 0.62863, 0.67622, 0.79703, 1.1215, 1.9890", \
                        "1.2026, 1.2144, 1.2388, 1.2855, 1.4046, 1.7275, 2.5939");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.64561, 0.65164, 0.66479, 0.69108, 0.74440, 0.86764, 1.1870", \
                        "0.65055, 0.65655, 0.66977, 0.69606, 0.74939, 0.87262, 1.1920", \
                        "0.66447, 0.67054, 0.68369, 0.71000, 0.76333, 0.88658, 1.2060", \
                        "0.70228, 0.70830, 0.72145, 0.74772, 0.80106, 0.92419, 1.2439", \
                        "0.79859, 0.80463, 0.81771, 0.84393, 0.89730, 1.0203, 1.3396", \
                        "1.0295, 1.0356, 1.0487, 1.0751, 1.1286, 1.2515, 1.5709", \
                        "1.5747, 1.5806, 1.5939, 1.6203, 1.6739, 1.7969, 2.1163");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056444, 0.064863, 0.081952, 0.13222, 0.30061, 0.76922, 2.0230", \
                        "0.056452, 0.064830, 0.081879, 0.13217, 0.30061, 0.76917, 2.0230", \
                        "0.056416, 0.064737, 0.081823, 0.13221, 0.30061, 0.76932, 2.0230", \
                        "0.056190, 0.064764, 0.081693, 0.13215, 0.30060, 0.76927, 2.0229", \
                        "0.055461, 0.063883, 0.081021, 0.13190, 0.30067, 0.76948, 2.0228", \
                        "0.053533, 0.062216, 0.079935, 0.13174, 0.30068, 0.76949, 2.0231", \
                        "0.058922, 0.066931, 0.083030, 0.13287, 0.30066, 0.76971, 2.0232");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026456, 0.030682, 0.040537, 0.062974, 0.11933, 0.27552, 0.71040", \
                        "0.026441, 0.030713, 0.040536, 0.063003, 0.11934, 0.27553, 0.71032", \
                        "0.026459, 0.030725, 0.040530, 0.063008, 0.11936, 0.27559, 0.71021", \
                        "0.026483, 0.030692, 0.040540, 0.062997, 0.11936, 0.27551, 0.71008", \
                        "0.026472, 0.030700, 0.040549, 0.063000, 0.11932, 0.27554, 0.71072", \
                        "0.026472, 0.030698, 0.040557, 0.062988, 0.11937, 0.27551, 0.71067", \
                        "0.026473, 0.030741, 0.040556, 0.062989, 0.11937, 0.27553, 0.71026");
                }
            }
        }
    }
}
