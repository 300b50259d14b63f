/* gatelabs standard cells at ff_027C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_027C_1v95_vddl1v60") {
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
    operating_conditions ("ff_027C_1v95_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v60";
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
        cell_leakage_power : 0.039821;
        leakage_power () {
            value : 0.041160;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.040590;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.038835;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.038696;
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
            capacitance : 0.0048013;
            rise_capacitance : 0.0048051;
            fall_capacitance : 0.0047976;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022599;
            rise_capacitance : 0.0022534;
            fall_capacitance : 0.0022663;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.076261;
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
                    values ("0.062407, 0.074764, 0.10625, 0.18698, 0.39807, 0.95871, 2.4543", \
                        "0.067460, 0.079746, 0.11110, 0.19186, 0.40315, 0.96394, 2.4596", \
                        "0.078829, 0.090904, 0.12195, 0.20271, 0.41448, 0.97563, 2.4716", \
                        "0.10052, 0.11235, 0.14295, 0.22333, 0.43530, 0.99699, 2.4933", \
                        "0.13921, 0.15089, 0.18100, 0.26062, 0.47211, 1.0341, 2.5309", \
                        "0.21123, 0.22340, 0.25292, 0.33109, 0.54121, 1.1027, 2.5998", \
                        "0.35010, 0.36374, 0.39351, 0.46994, 0.67750, 1.2368, 2.7331");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18994, 0.19561, 0.20791, 0.23225, 0.28083, 0.39103, 0.67566", \
                        "0.19237, 0.19804, 0.21032, 0.23465, 0.28325, 0.39345, 0.67818", \
                        "0.20342, 0.20906, 0.22132, 0.24562, 0.29424, 0.40443, 0.68918", \
                        "0.23367, 0.23930, 0.25154, 0.27584, 0.32444, 0.43466, 0.71936", \
                        "0.29435, 0.30000, 0.31221, 0.33651, 0.38512, 0.49535, 0.78006", \
                        "0.39097, 0.39662, 0.40889, 0.43329, 0.48209, 0.59267, 0.87752", \
                        "0.54614, 0.55179, 0.56403, 0.58842, 0.63717, 0.74760, 1.0328");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048791, 0.064357, 0.10577, 0.21659, 0.51342, 1.3064, 3.4240", \
                        "0.048820, 0.064367, 0.10579, 0.21654, 0.51347, 1.3064, 3.4240", \
                        "0.048832, 0.064403, 0.10569, 0.21656, 0.51334, 1.3064, 3.4240", \
                        "0.049389, 0.064777, 0.10590, 0.21662, 0.51351, 1.3064, 3.4238", \
                        "0.052688, 0.066799, 0.10664, 0.21704, 0.51352, 1.3065, 3.4238", \
                        "0.061341, 0.073304, 0.10922, 0.21726, 0.51388, 1.3066, 3.4240", \
                        "0.070593, 0.081537, 0.11409, 0.21791, 0.51389, 1.3068, 3.4242");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024915, 0.028722, 0.037526, 0.057430, 0.10590, 0.23932, 0.61324", \
                        "0.024920, 0.028733, 0.037537, 0.057464, 0.10590, 0.23933, 0.61329", \
                        "0.024923, 0.028717, 0.037557, 0.057453, 0.10589, 0.23930, 0.61329", \
                        "0.024926, 0.028749, 0.037566, 0.057486, 0.10588, 0.23933, 0.61324", \
                        "0.024966, 0.028760, 0.037600, 0.057501, 0.10591, 0.23928, 0.61324", \
                        "0.025095, 0.028923, 0.037803, 0.057759, 0.10634, 0.23974, 0.61332", \
                        "0.025114, 0.028919, 0.037751, 0.057668, 0.10612, 0.23977, 0.61425");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030985, 0.032733, 0.037243, 0.048846, 0.079287, 0.16011, 0.37544", \
                        "0.031046, 0.032773, 0.037261, 0.048850, 0.079344, 0.16019, 0.37553", \
                        "0.031532, 0.033222, 0.037664, 0.049284, 0.079808, 0.16074, 0.37610", \
                        "0.033454, 0.035097, 0.039465, 0.051024, 0.081595, 0.16258, 0.37800", \
                        "0.038311, 0.039896, 0.044163, 0.055597, 0.086113, 0.16715, 0.38268", \
                        "0.049341, 0.050838, 0.054955, 0.066189, 0.096493, 0.17748, 0.39310", \
                        "0.073110, 0.074556, 0.078556, 0.089548, 0.11946, 0.20014, 0.41573");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048976, 0.047459, 0.043454, 0.032430, 0.0023898, -0.078286, -0.29393", \
                        "0.047889, 0.046376, 0.042336, 0.031316, 0.0012768, -0.079385, -0.29495", \
                        "0.047032, 0.045516, 0.041461, 0.030424, 0.00038561, -0.080270, -0.29585", \
                        "0.046631, 0.045110, 0.041053, 0.030004, -0.000039306, -0.080690, -0.29628", \
                        "0.047740, 0.046216, 0.042150, 0.031091, 0.0010602, -0.079586, -0.29512", \
                        "0.050237, 0.048697, 0.044641, 0.033602, 0.0035421, -0.077095, -0.29263", \
                        "0.055096, 0.053568, 0.049491, 0.038437, 0.0084233, -0.072216, -0.28778");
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
                    values ("0.062407, 0.074764, 0.10625, 0.18698, 0.39807, 0.95871, 2.4543", \
                        "0.067460, 0.079746, 0.11110, 0.19186, 0.40315, 0.96394, 2.4596", \
                        "0.078829, 0.090904, 0.12195, 0.20271, 0.41448, 0.97563, 2.4716", \
                        "0.10052, 0.11235, 0.14295, 0.22333, 0.43530, 0.99699, 2.4933", \
                        "0.13921, 0.15089, 0.18100, 0.26062, 0.47211, 1.0341, 2.5309", \
                        "0.21123, 0.22340, 0.25292, 0.33109, 0.54121, 1.1027, 2.5998", \
                        "0.35010, 0.36374, 0.39351, 0.46994, 0.67750, 1.2368, 2.7331");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18994, 0.19561, 0.20791, 0.23225, 0.28083, 0.39103, 0.67566", \
                        "0.19237, 0.19804, 0.21032, 0.23465, 0.28325, 0.39345, 0.67818", \
                        "0.20342, 0.20906, 0.22132, 0.24562, 0.29424, 0.40443, 0.68918", \
                        "0.23367, 0.23930, 0.25154, 0.27584, 0.32444, 0.43466, 0.71936", \
                        "0.29435, 0.30000, 0.31221, 0.33651, 0.38512, 0.49535, 0.78006", \
                        "0.39097, 0.39662, 0.40889, 0.43329, 0.48209, 0.59267, 0.87752", \
                        "0.54614, 0.55179, 0.56403, 0.58842, 0.63717, 0.74760, 1.0328");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048791, 0.064357, 0.10577, 0.21659, 0.51342, 1.3064, 3.4240", \
                        "0.048820, 0.064367, 0.10579, 0.21654, 0.51347, 1.3064, 3.4240", \
                        "0.048832, 0.064403, 0.10569, 0.21656, 0.51334, 1.3064, 3.4240", \
                        "0.049389, 0.064777, 0.10590, 0.21662, 0.51351, 1.3064, 3.4238", \
                        "0.052688, 0.066799, 0.10664, 0.21704, 0.51352, 1.3065, 3.4238", \
                        "0.061341, 0.073304, 0.10922, 0.21726, 0.51388, 1.3066, 3.4240", \
                        "0.070593, 0.081537, 0.11409, 0.21791, 0.51389, 1.3068, 3.4242");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024915, 0.028722, 0.037526, 0.057430, 0.10590, 0.23932, 0.61324", \
                        "0.024920, 0.028733, 0.037537, 0.057464, 0.10590, 0.23933, 0.61329", \
                        "0.024923, 0.028717, 0.037557, 0.057453, 0.10589, 0.23930, 0.61329", \
                        "0.024926, 0.028749, 0.037566, 0.057486, 0.10588, 0.23933, 0.61324", \
                        "0.024966, 0.028760, 0.037600, 0.057501, 0.10591, 0.23928, 0.61324", \
                        "0.025095, 0.028923, 0.037803, 0.057759, 0.10634, 0.23974, 0.61332", \
                        "0.025114, 0.028919, 0.037751, 0.057668, 0.10612, 0.23977, 0.61425");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054531, 0.066280, 0.096876, 0.17660, 0.38708, 0.94744, 2.4429", \
                        "0.058146, 0.069794, 0.10030, 0.18040, 0.39140, 0.95215, 2.4479", \
                        "0.067363, 0.078812, 0.10902, 0.18893, 0.40032, 0.96160, 2.4577", \
                        "0.085208, 0.098237, 0.12899, 0.20855, 0.41987, 0.98160, 2.4782", \
                        "0.11412, 0.13095, 0.16965, 0.25532, 0.46612, 1.0277, 2.5248", \
                        "0.17375, 0.19495, 0.24424, 0.35097, 0.57745, 1.1373, 2.6333", \
                        "0.29890, 0.32615, 0.38895, 0.52517, 0.80742, 1.3984, 2.8895");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013599, 0.016064, 0.022241, 0.037776, 0.078075, 0.18482, 0.46933", \
                        "0.017956, 0.020343, 0.026333, 0.041818, 0.082117, 0.18884, 0.47337", \
                        "0.023856, 0.027446, 0.035375, 0.051477, 0.091662, 0.19834, 0.48284", \
                        "0.028559, 0.033958, 0.045934, 0.069888, 0.11415, 0.22051, 0.50482", \
                        "0.026597, 0.034601, 0.052598, 0.088916, 0.15545, 0.27246, 0.55595", \
                        "0.0038260, 0.015709, 0.042553, 0.097049, 0.19761, 0.37190, 0.67555", \
                        "-0.074374, -0.057083, -0.017422, 0.063832, 0.21461, 0.47754, 0.92022");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047646, 0.063270, 0.10512, 0.21650, 0.51331, 1.3064, 3.4240", \
                        "0.047663, 0.063333, 0.10499, 0.21637, 0.51347, 1.3063, 3.4240", \
                        "0.048063, 0.063475, 0.10515, 0.21652, 0.51345, 1.3064, 3.4240", \
                        "0.056852, 0.069913, 0.10805, 0.21635, 0.51344, 1.3063, 3.4239", \
                        "0.079482, 0.093453, 0.12929, 0.22630, 0.51354, 1.3065, 3.4240", \
                        "0.11524, 0.13160, 0.17412, 0.27465, 0.53497, 1.3066, 3.4241", \
                        "0.18194, 0.19985, 0.24787, 0.36724, 0.64124, 1.3466, 3.4240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010615, 0.013567, 0.021122, 0.040903, 0.093785, 0.23521, 0.61298", \
                        "0.012252, 0.014603, 0.021335, 0.040858, 0.093779, 0.23516, 0.61301", \
                        "0.018856, 0.021388, 0.027085, 0.043111, 0.093779, 0.23519, 0.61315", \
                        "0.030210, 0.033975, 0.042339, 0.059241, 0.10035, 0.23523, 0.61297", \
                        "0.050370, 0.056162, 0.068482, 0.093265, 0.13924, 0.24908, 0.61312", \
                        "0.088258, 0.096905, 0.11538, 0.15173, 0.21884, 0.33735, 0.63773", \
                        "0.16172, 0.17491, 0.20351, 0.25765, 0.35545, 0.52857, 0.82786");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012229, 0.013912, 0.018313, 0.029797, 0.060148, 0.14093, 0.35624", \
                        "0.012008, 0.013680, 0.018066, 0.029631, 0.060050, 0.14089, 0.35623", \
                        "0.011872, 0.013501, 0.017860, 0.029365, 0.059891, 0.14080, 0.35619", \
                        "0.011779, 0.013400, 0.017708, 0.029158, 0.059637, 0.14063, 0.35612", \
                        "0.012134, 0.013683, 0.017875, 0.029173, 0.059495, 0.14044, 0.35600", \
                        "0.014524, 0.015876, 0.019715, 0.030504, 0.060222, 0.14066, 0.35600", \
                        "0.021603, 0.022617, 0.025807, 0.035651, 0.064110, 0.14305, 0.35715");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00053899, -0.0010334, -0.0052614, -0.016576, -0.046798, -0.12751, -0.34308", \
                        "0.00038318, -0.0011773, -0.0053937, -0.016677, -0.046885, -0.12759, -0.34316", \
                        "0.00023368, -0.0013248, -0.0055096, -0.016766, -0.046957, -0.12762, -0.34325", \
                        "0.00025526, -0.0013302, -0.0055323, -0.016799, -0.046972, -0.12766, -0.34322", \
                        "0.0010141, -0.00065913, -0.0050308, -0.016491, -0.046808, -0.12758, -0.34318", \
                        "0.0037980, 0.0019902, -0.0027158, -0.014753, -0.045737, -0.12700, -0.34290", \
                        "0.011412, 0.0094154, 0.0042746, -0.0087168, -0.041295, -0.12432, -0.34147");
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
                    values ("0.054531, 0.066280, 0.096876, 0.17660, 0.38708, 0.94744, 2.4429", \
                        "0.058146, 0.069794, 0.10030, 0.18040, 0.39140, 0.95215, 2.4479", \
                        "0.067363, 0.078812, 0.10902, 0.18893, 0.40032, 0.96160, 2.4577", \
                        "0.085208, 0.098237, 0.12899, 0.20855, 0.41987, 0.98160, 2.4782", \
                        "0.11412, 0.13095, 0.16965, 0.25532, 0.46612, 1.0277, 2.5248", \
                        "0.17375, 0.19495, 0.24424, 0.35097, 0.57745, 1.1373, 2.6333", \
                        "0.29890, 0.32615, 0.38895, 0.52517, 0.80742, 1.3984, 2.8895");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013599, 0.016064, 0.022241, 0.037776, 0.078075, 0.18482, 0.46933", \
                        "0.017956, 0.020343, 0.026333, 0.041818, 0.082117, 0.18884, 0.47337", \
                        "0.023856, 0.027446, 0.035375, 0.051477, 0.091662, 0.19834, 0.48284", \
                        "0.028559, 0.033958, 0.045934, 0.069888, 0.11415, 0.22051, 0.50482", \
                        "0.026597, 0.034601, 0.052598, 0.088916, 0.15545, 0.27246, 0.55595", \
                        "0.0038260, 0.015709, 0.042553, 0.097049, 0.19761, 0.37190, 0.67555", \
                        "-0.074374, -0.057083, -0.017422, 0.063832, 0.21461, 0.47754, 0.92022");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047646, 0.063270, 0.10512, 0.21650, 0.51331, 1.3064, 3.4240", \
                        "0.047663, 0.063333, 0.10499, 0.21637, 0.51347, 1.3063, 3.4240", \
                        "0.048063, 0.063475, 0.10515, 0.21652, 0.51345, 1.3064, 3.4240", \
                        "0.056852, 0.069913, 0.10805, 0.21635, 0.51344, 1.3063, 3.4239", \
                        "0.079482, 0.093453, 0.12929, 0.22630, 0.51354, 1.3065, 3.4240", \
                        "0.11524, 0.13160, 0.17412, 0.27465, 0.53497, 1.3066, 3.4241", \
                        "0.18194, 0.19985, 0.24787, 0.36724, 0.64124, 1.3466, 3.4240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010615, 0.013567, 0.021122, 0.040903, 0.093785, 0.23521, 0.61298", \
                        "0.012252, 0.014603, 0.021335, 0.040858, 0.093779, 0.23516, 0.61301", \
                        "0.018856, 0.021388, 0.027085, 0.043111, 0.093779, 0.23519, 0.61315", \
                        "0.030210, 0.033975, 0.042339, 0.059241, 0.10035, 0.23523, 0.61297", \
                        "0.050370, 0.056162, 0.068482, 0.093265, 0.13924, 0.24908, 0.61312", \
                        "0.088258, 0.096905, 0.11538, 0.15173, 0.21884, 0.33735, 0.63773", \
                        "0.16172, 0.17491, 0.20351, 0.25765, 0.35545, 0.52857, 0.82786");
                }
            }
        }
    }
}
