/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_027C_1v95") {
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
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.045955;
        leakage_power () {
            value : 0.043078;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.042508;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.049186;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.049047;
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
            capacitance : 0.0049079;
            rise_capacitance : 0.0049084;
            fall_capacitance : 0.0049074;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022587;
            rise_capacitance : 0.0022536;
            fall_capacitance : 0.0022638;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.076266;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057140, 0.069502, 0.10084, 0.18120, 0.39202, 0.95247, 2.4481", \
                        "0.060576, 0.072841, 0.10413, 0.18477, 0.39591, 0.95662, 2.4523", \
                        "0.066899, 0.078954, 0.11002, 0.19082, 0.40246, 0.96352, 2.4594", \
                        "0.075325, 0.087236, 0.11805, 0.19855, 0.41046, 0.97204, 2.4682", \
                        "0.084344, 0.096084, 0.12639, 0.20639, 0.41811, 0.98010, 2.4767", \
                        "0.088686, 0.10074, 0.13052, 0.20919, 0.41993, 0.98179, 2.4788", \
                        "0.070482, 0.084220, 0.11421, 0.19111, 0.39962, 0.95992, 2.4567");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16501, 0.17064, 0.18286, 0.20702, 0.25538, 0.36541, 0.65011", \
                        "0.16610, 0.17172, 0.18388, 0.20803, 0.25639, 0.36644, 0.65118", \
                        "0.17521, 0.18081, 0.19294, 0.21706, 0.26542, 0.37547, 0.66008", \
                        "0.19721, 0.20280, 0.21492, 0.23903, 0.28739, 0.39741, 0.68216", \
                        "0.23291, 0.23855, 0.25074, 0.27493, 0.32335, 0.43342, 0.71808", \
                        "0.29207, 0.29767, 0.30987, 0.33414, 0.38280, 0.49345, 0.77844", \
                        "0.41340, 0.41920, 0.43174, 0.45672, 0.50646, 0.61799, 0.90378");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048496, 0.064071, 0.10554, 0.21651, 0.51327, 1.3064, 3.4239", \
                        "0.048505, 0.064104, 0.10560, 0.21660, 0.51345, 1.3064, 3.4238", \
                        "0.048537, 0.064113, 0.10551, 0.21648, 0.51331, 1.3064, 3.4240", \
                        "0.049199, 0.064696, 0.10597, 0.21644, 0.51341, 1.3063, 3.4240", \
                        "0.051301, 0.065916, 0.10648, 0.21687, 0.51358, 1.3062, 3.4238", \
                        "0.058761, 0.071274, 0.10849, 0.21722, 0.51373, 1.3066, 3.4237", \
                        "0.070553, 0.081597, 0.11405, 0.21786, 0.51422, 1.3069, 3.4241");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024659, 0.028452, 0.037208, 0.057085, 0.10546, 0.23911, 0.61323", \
                        "0.024664, 0.028461, 0.037235, 0.057106, 0.10547, 0.23911, 0.61325", \
                        "0.024672, 0.028467, 0.037251, 0.057099, 0.10551, 0.23911, 0.61316", \
                        "0.024683, 0.028479, 0.037261, 0.057115, 0.10551, 0.23906, 0.61323", \
                        "0.025029, 0.028833, 0.037582, 0.057337, 0.10559, 0.23914, 0.61320", \
                        "0.024905, 0.028718, 0.037566, 0.057508, 0.10612, 0.24014, 0.61363", \
                        "0.026077, 0.029969, 0.039026, 0.059277, 0.10810, 0.24133, 0.61498");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030277, 0.032037, 0.036531, 0.048077, 0.078470, 0.15928, 0.37460", \
                        "0.030247, 0.031977, 0.036471, 0.048049, 0.078515, 0.15934, 0.37468", \
                        "0.030580, 0.032266, 0.036730, 0.048357, 0.078885, 0.15976, 0.37513", \
                        "0.032362, 0.034017, 0.038405, 0.049991, 0.080563, 0.16152, 0.37691", \
                        "0.037469, 0.039068, 0.043357, 0.054824, 0.085368, 0.16640, 0.38191", \
                        "0.049863, 0.051380, 0.055541, 0.066847, 0.097221, 0.17824, 0.39386", \
                        "0.077681, 0.079121, 0.083133, 0.094179, 0.12422, 0.20507, 0.42081");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053774, 0.052290, 0.048268, 0.037247, 0.0072247, -0.073462, -0.28892", \
                        "0.052394, 0.050890, 0.046830, 0.035797, 0.0057694, -0.074894, -0.29044", \
                        "0.051581, 0.050064, 0.046019, 0.034967, 0.0049190, -0.075733, -0.29127", \
                        "0.052067, 0.050537, 0.046492, 0.035435, 0.0053853, -0.075274, -0.29081", \
                        "0.053889, 0.052363, 0.048294, 0.037227, 0.0071914, -0.073431, -0.28900", \
                        "0.058443, 0.056929, 0.052859, 0.041792, 0.011759, -0.068868, -0.28435", \
                        "0.073063, 0.071521, 0.067434, 0.056363, 0.026335, -0.054275, -0.26981");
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
                    values ("0.057140, 0.069502, 0.10084, 0.18120, 0.39202, 0.95247, 2.4481", \
                        "0.060576, 0.072841, 0.10413, 0.18477, 0.39591, 0.95662, 2.4523", \
                        "0.066899, 0.078954, 0.11002, 0.19082, 0.40246, 0.96352, 2.4594", \
                        "0.075325, 0.087236, 0.11805, 0.19855, 0.41046, 0.97204, 2.4682", \
                        "0.084344, 0.096084, 0.12639, 0.20639, 0.41811, 0.98010, 2.4767", \
                        "0.088686, 0.10074, 0.13052, 0.20919, 0.41993, 0.98179, 2.4788", \
                        "0.070482, 0.084220, 0.11421, 0.19111, 0.39962, 0.95992, 2.4567");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16501, 0.17064, 0.18286, 0.20702, 0.25538, 0.36541, 0.65011", \
                        "0.16610, 0.17172, 0.18388, 0.20803, 0.25639, 0.36644, 0.65118", \
                        "0.17521, 0.18081, 0.19294, 0.21706, 0.26542, 0.37547, 0.66008", \
                        "0.19721, 0.20280, 0.21492, 0.23903, 0.28739, 0.39741, 0.68216", \
                        "0.23291, 0.23855, 0.25074, 0.27493, 0.32335, 0.43342, 0.71808", \
                        "0.29207, 0.29767, 0.30987, 0.33414, 0.38280, 0.49345, 0.77844", \
                        "0.41340, 0.41920, 0.43174, 0.45672, 0.50646, 0.61799, 0.90378");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048496, 0.064071, 0.10554, 0.21651, 0.51327, 1.3064, 3.4239", \
                        "0.048505, 0.064104, 0.10560, 0.21660, 0.51345, 1.3064, 3.4238", \
                        "0.048537, 0.064113, 0.10551, 0.21648, 0.51331, 1.3064, 3.4240", \
                        "0.049199, 0.064696, 0.10597, 0.21644, 0.51341, 1.3063, 3.4240", \
                        "0.051301, 0.065916, 0.10648, 0.21687, 0.51358, 1.3062, 3.4238", \
                        "0.058761, 0.071274, 0.10849, 0.21722, 0.51373, 1.3066, 3.4237", \
                        "0.070553, 0.081597, 0.11405, 0.21786, 0.51422, 1.3069, 3.4241");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024659, 0.028452, 0.037208, 0.057085, 0.10546, 0.23911, 0.61323", \
                        "0.024664, 0.028461, 0.037235, 0.057106, 0.10547, 0.23911, 0.61325", \
                        "0.024672, 0.028467, 0.037251, 0.057099, 0.10551, 0.23911, 0.61316", \
                        "0.024683, 0.028479, 0.037261, 0.057115, 0.10551, 0.23906, 0.61323", \
                        "0.025029, 0.028833, 0.037582, 0.057337, 0.10559, 0.23914, 0.61320", \
                        "0.024905, 0.028718, 0.037566, 0.057508, 0.10612, 0.24014, 0.61363", \
                        "0.026077, 0.029969, 0.039026, 0.059277, 0.10810, 0.24133, 0.61498");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054462, 0.066204, 0.096805, 0.17652, 0.38700, 0.94736, 2.4429", \
                        "0.058083, 0.069730, 0.10024, 0.18031, 0.39131, 0.95207, 2.4478", \
                        "0.067328, 0.078757, 0.10897, 0.18887, 0.40029, 0.96154, 2.4576", \
                        "0.085180, 0.098203, 0.12895, 0.20849, 0.41982, 0.98154, 2.4782", \
                        "0.11411, 0.13093, 0.16963, 0.25529, 0.46608, 1.0277, 2.5248", \
                        "0.17374, 0.19494, 0.24421, 0.35095, 0.57742, 1.1372, 2.6333", \
                        "0.29889, 0.32614, 0.38894, 0.52516, 0.80741, 1.3984, 2.8894");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013611, 0.016075, 0.022250, 0.037782, 0.078079, 0.18482, 0.46930", \
                        "0.017973, 0.020352, 0.026342, 0.041824, 0.082120, 0.18884, 0.47337", \
                        "0.023865, 0.027450, 0.035383, 0.051483, 0.091665, 0.19834, 0.48284", \
                        "0.028565, 0.033966, 0.045943, 0.069897, 0.11415, 0.22050, 0.50482", \
                        "0.026602, 0.034606, 0.052602, 0.088918, 0.15545, 0.27246, 0.55595", \
                        "0.0038222, 0.015707, 0.042554, 0.097051, 0.19761, 0.37190, 0.67556", \
                        "-0.074384, -0.057093, -0.017427, 0.063830, 0.21461, 0.47754, 0.92021");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047617, 0.063211, 0.10508, 0.21642, 0.51330, 1.3064, 3.4240", \
                        "0.047638, 0.063303, 0.10492, 0.21625, 0.51343, 1.3063, 3.4239", \
                        "0.048036, 0.063379, 0.10511, 0.21644, 0.51329, 1.3064, 3.4238", \
                        "0.056806, 0.069889, 0.10802, 0.21641, 0.51340, 1.3063, 3.4238", \
                        "0.079468, 0.093475, 0.12929, 0.22622, 0.51351, 1.3064, 3.4239", \
                        "0.11525, 0.13161, 0.17402, 0.27463, 0.53492, 1.3065, 3.4241", \
                        "0.18195, 0.19985, 0.24787, 0.36722, 0.64112, 1.3465, 3.4240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010618, 0.013560, 0.021117, 0.040893, 0.093776, 0.23518, 0.61299", \
                        "0.012248, 0.014587, 0.021327, 0.040838, 0.093769, 0.23515, 0.61301", \
                        "0.018826, 0.021370, 0.027070, 0.043101, 0.093773, 0.23518, 0.61314", \
                        "0.030193, 0.033949, 0.042341, 0.059222, 0.10034, 0.23524, 0.61297", \
                        "0.050335, 0.056133, 0.068460, 0.093250, 0.13924, 0.24918, 0.61312", \
                        "0.088221, 0.096874, 0.11536, 0.15172, 0.21883, 0.33735, 0.63777", \
                        "0.16168, 0.17488, 0.20349, 0.25764, 0.35544, 0.52857, 0.82783");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012180, 0.013862, 0.018263, 0.029746, 0.060098, 0.14088, 0.35619", \
                        "0.011957, 0.013631, 0.018016, 0.029583, 0.060000, 0.14083, 0.35618", \
                        "0.011822, 0.013460, 0.017810, 0.029327, 0.059823, 0.14075, 0.35614", \
                        "0.011723, 0.013350, 0.017658, 0.029098, 0.059587, 0.14058, 0.35607", \
                        "0.012084, 0.013633, 0.017825, 0.029123, 0.059446, 0.14039, 0.35595", \
                        "0.014475, 0.015826, 0.019665, 0.030454, 0.060172, 0.14060, 0.35595", \
                        "0.021554, 0.022567, 0.025757, 0.035601, 0.064060, 0.14300, 0.35710");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00058985, -0.00098265, -0.0052107, -0.016525, -0.046747, -0.12746, -0.34303", \
                        "0.00043346, -0.0011266, -0.0053430, -0.016626, -0.046835, -0.12754, -0.34304", \
                        "0.00028388, -0.0012744, -0.0054593, -0.016722, -0.046907, -0.12757, -0.34320", \
                        "0.00030451, -0.0012806, -0.0054824, -0.016753, -0.046922, -0.12761, -0.34317", \
                        "0.0010629, -0.00060994, -0.0049804, -0.016438, -0.046760, -0.12754, -0.34313", \
                        "0.0038461, 0.0020389, -0.0026672, -0.014704, -0.045688, -0.12695, -0.34285", \
                        "0.011460, 0.0094639, 0.0043234, -0.0086676, -0.041245, -0.12427, -0.34142");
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
                    values ("0.054462, 0.066204, 0.096805, 0.17652, 0.38700, 0.94736, 2.4429", \
                        "0.058083, 0.069730, 0.10024, 0.18031, 0.39131, 0.95207, 2.4478", \
                        "0.067328, 0.078757, 0.10897, 0.18887, 0.40029, 0.96154, 2.4576", \
                        "0.085180, 0.098203, 0.12895, 0.20849, 0.41982, 0.98154, 2.4782", \
                        "0.11411, 0.13093, 0.16963, 0.25529, 0.46608, 1.0277, 2.5248", \
                        "0.17374, 0.19494, 0.24421, 0.35095, 0.57742, 1.1372, 2.6333", \
                        "0.29889, 0.32614, 0.38894, 0.52516, 0.80741, 1.3984, 2.8894");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013611, 0.016075, 0.022250, 0.037782, 0.078079, 0.18482, 0.46930", \
                        "0.017973, 0.020352, 0.026342, 0.041824, 0.082120, 0.18884, 0.47337", \
                        "0.023865, 0.027450, 0.035383, 0.051483, 0.091665, 0.19834, 0.48284", \
                        "0.028565, 0.033966, 0.045943, 0.069897, 0.11415, 0.22050, 0.50482", \
                        "0.026602, 0.034606, 0.052602, 0.088918, 0.15545, 0.27246, 0.55595", \
                        "0.0038222, 0.015707, 0.042554, 0.097051, 0.19761, 0.37190, 0.67556", \
                        "-0.074384, -0.057093, -0.017427, 0.063830, 0.21461, 0.47754, 0.92021");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047617, 0.063211, 0.10508, 0.21642, 0.51330, 1.3064, 3.4240", \
                        "0.047638, 0.063303, 0.10492, 0.21625, 0.51343, 1.3063, 3.4239", \
                        "0.048036, 0.063379, 0.10511, 0.21644, 0.51329, 1.3064, 3.4238", \
                        "0.056806, 0.069889, 0.10802, 0.21641, 0.51340, 1.3063, 3.4238", \
                        "0.079468, 0.093475, 0.12929, 0.22622, 0.51351, 1.3064, 3.4239", \
                        "0.11525, 0.13161, 0.17402, 0.27463, 0.53492, 1.3065, 3.4241", \
                        "0.18195, 0.19985, 0.24787, 0.36722, 0.64112, 1.3465, 3.4240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010618, 0.013560, 0.021117, 0.040893, 0.093776, 0.23518, 0.61299", \
                        "0.012248, 0.014587, 0.021327, 0.040838, 0.093769, 0.23515, 0.61301", \
                        "0.018826, 0.021370, 0.027070, 0.043101, 0.093773, 0.23518, 0.61314", \
                        "0.030193, 0.033949, 0.042341, 0.059222, 0.10034, 0.23524, 0.61297", \
                        "0.050335, 0.056133, 0.068460, 0.093250, 0.13924, 0.24918, 0.61312", \
                        "0.088221, 0.096874, 0.11536, 0.15172, 0.21883, 0.33735, 0.63777", \
                        "0.16168, 0.17488, 0.20349, 0.25764, 0.35544, 0.52857, 0.82783");
                }
            }
        }
    }
}
