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
            capacitance : 0.0048891;
            rise_capacitance : 0.0048879;
            fall_capacitance : 0.0048903;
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
                    values ("0.057301, 0.069638, 0.10097, 0.18136, 0.39219, 0.95266, 2.4482", \
                        "0.060798, 0.073018, 0.10430, 0.18497, 0.39611, 0.95678, 2.4525", \
                        "0.067186, 0.079211, 0.11029, 0.19110, 0.40273, 0.96378, 2.4596", \
                        "0.075779, 0.087661, 0.11846, 0.19897, 0.41091, 0.97246, 2.4687", \
                        "0.085019, 0.096755, 0.12705, 0.20702, 0.41875, 0.98075, 2.4773", \
                        "0.089641, 0.10170, 0.13148, 0.21014, 0.42087, 0.98271, 2.4798", \
                        "0.071670, 0.085454, 0.11546, 0.19234, 0.40080, 0.96110, 2.4580");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16615, 0.17184, 0.18413, 0.20846, 0.25705, 0.36726, 0.65199", \
                        "0.16725, 0.17291, 0.18517, 0.20948, 0.25808, 0.36829, 0.65299", \
                        "0.17635, 0.18199, 0.19421, 0.21850, 0.26710, 0.37732, 0.66201", \
                        "0.19829, 0.20395, 0.21615, 0.24043, 0.28903, 0.39926, 0.68395", \
                        "0.23397, 0.23964, 0.25192, 0.27627, 0.32492, 0.43516, 0.71979", \
                        "0.29312, 0.29876, 0.31106, 0.33549, 0.38438, 0.49518, 0.78022", \
                        "0.41447, 0.42032, 0.43294, 0.45809, 0.50806, 0.61975, 0.90553");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048453, 0.064071, 0.10551, 0.21658, 0.51329, 1.3064, 3.4240", \
                        "0.048523, 0.064024, 0.10560, 0.21662, 0.51340, 1.3064, 3.4238", \
                        "0.048528, 0.064093, 0.10545, 0.21647, 0.51340, 1.3064, 3.4240", \
                        "0.049214, 0.064722, 0.10587, 0.21647, 0.51348, 1.3063, 3.4238", \
                        "0.051296, 0.065922, 0.10641, 0.21706, 0.51359, 1.3063, 3.4240", \
                        "0.058835, 0.071219, 0.10849, 0.21711, 0.51392, 1.3066, 3.4239", \
                        "0.070534, 0.081548, 0.11409, 0.21790, 0.51407, 1.3068, 3.4240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024911, 0.028691, 0.037504, 0.057434, 0.10584, 0.23932, 0.61326", \
                        "0.024886, 0.028702, 0.037526, 0.057456, 0.10588, 0.23932, 0.61323", \
                        "0.024901, 0.028710, 0.037558, 0.057468, 0.10590, 0.23932, 0.61323", \
                        "0.024903, 0.028718, 0.037574, 0.057487, 0.10589, 0.23933, 0.61326", \
                        "0.025252, 0.029065, 0.037877, 0.057677, 0.10595, 0.23935, 0.61319", \
                        "0.025133, 0.028967, 0.037862, 0.057865, 0.10651, 0.24032, 0.61359", \
                        "0.026302, 0.030227, 0.039343, 0.059654, 0.10846, 0.24153, 0.61497");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030268, 0.032026, 0.036517, 0.048066, 0.078462, 0.15928, 0.37460", \
                        "0.030239, 0.031968, 0.036447, 0.048052, 0.078504, 0.15934, 0.37467", \
                        "0.030574, 0.032276, 0.036720, 0.048350, 0.078864, 0.15978, 0.37512", \
                        "0.032355, 0.034003, 0.038395, 0.049983, 0.080543, 0.16151, 0.37690", \
                        "0.037469, 0.039064, 0.043349, 0.054826, 0.085360, 0.16639, 0.38190", \
                        "0.049855, 0.051374, 0.055536, 0.066845, 0.097204, 0.17823, 0.39385", \
                        "0.077673, 0.079116, 0.083125, 0.094170, 0.12421, 0.20506, 0.42080");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054290, 0.052763, 0.048748, 0.037742, 0.0076711, -0.072981, -0.28866", \
                        "0.052857, 0.051352, 0.047326, 0.036292, 0.0062487, -0.074406, -0.28987", \
                        "0.052067, 0.050547, 0.046501, 0.035448, 0.0054032, -0.075248, -0.29086", \
                        "0.052557, 0.051020, 0.046970, 0.035905, 0.0058661, -0.074768, -0.29034", \
                        "0.054371, 0.052839, 0.048766, 0.037702, 0.0076674, -0.072954, -0.28853", \
                        "0.058927, 0.057411, 0.053339, 0.042268, 0.012235, -0.068392, -0.28387", \
                        "0.073590, 0.072006, 0.067910, 0.056843, 0.026816, -0.053796, -0.26933");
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
                    values ("0.057301, 0.069638, 0.10097, 0.18136, 0.39219, 0.95266, 2.4482", \
                        "0.060798, 0.073018, 0.10430, 0.18497, 0.39611, 0.95678, 2.4525", \
                        "0.067186, 0.079211, 0.11029, 0.19110, 0.40273, 0.96378, 2.4596", \
                        "0.075779, 0.087661, 0.11846, 0.19897, 0.41091, 0.97246, 2.4687", \
                        "0.085019, 0.096755, 0.12705, 0.20702, 0.41875, 0.98075, 2.4773", \
                        "0.089641, 0.10170, 0.13148, 0.21014, 0.42087, 0.98271, 2.4798", \
                        "0.071670, 0.085454, 0.11546, 0.19234, 0.40080, 0.96110, 2.4580");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16615, 0.17184, 0.18413, 0.20846, 0.25705, 0.36726, 0.65199", \
                        "0.16725, 0.17291, 0.18517, 0.20948, 0.25808, 0.36829, 0.65299", \
                        "0.17635, 0.18199, 0.19421, 0.21850, 0.26710, 0.37732, 0.66201", \
                        "0.19829, 0.20395, 0.21615, 0.24043, 0.28903, 0.39926, 0.68395", \
                        "0.23397, 0.23964, 0.25192, 0.27627, 0.32492, 0.43516, 0.71979", \
                        "0.29312, 0.29876, 0.31106, 0.33549, 0.38438, 0.49518, 0.78022", \
                        "0.41447, 0.42032, 0.43294, 0.45809, 0.50806, 0.61975, 0.90553");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048453, 0.064071, 0.10551, 0.21658, 0.51329, 1.3064, 3.4240", \
                        "0.048523, 0.064024, 0.10560, 0.21662, 0.51340, 1.3064, 3.4238", \
                        "0.048528, 0.064093, 0.10545, 0.21647, 0.51340, 1.3064, 3.4240", \
                        "0.049214, 0.064722, 0.10587, 0.21647, 0.51348, 1.3063, 3.4238", \
                        "0.051296, 0.065922, 0.10641, 0.21706, 0.51359, 1.3063, 3.4240", \
                        "0.058835, 0.071219, 0.10849, 0.21711, 0.51392, 1.3066, 3.4239", \
                        "0.070534, 0.081548, 0.11409, 0.21790, 0.51407, 1.3068, 3.4240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024911, 0.028691, 0.037504, 0.057434, 0.10584, 0.23932, 0.61326", \
                        "0.024886, 0.028702, 0.037526, 0.057456, 0.10588, 0.23932, 0.61323", \
                        "0.024901, 0.028710, 0.037558, 0.057468, 0.10590, 0.23932, 0.61323", \
                        "0.024903, 0.028718, 0.037574, 0.057487, 0.10589, 0.23933, 0.61326", \
                        "0.025252, 0.029065, 0.037877, 0.057677, 0.10595, 0.23935, 0.61319", \
                        "0.025133, 0.028967, 0.037862, 0.057865, 0.10651, 0.24032, 0.61359", \
                        "0.026302, 0.030227, 0.039343, 0.059654, 0.10846, 0.24153, 0.61497");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054463, 0.066206, 0.096806, 0.17652, 0.38701, 0.94736, 2.4429", \
                        "0.058087, 0.069730, 0.10024, 0.18031, 0.39131, 0.95207, 2.4478", \
                        "0.067327, 0.078755, 0.10896, 0.18887, 0.40029, 0.96154, 2.4576", \
                        "0.085179, 0.098203, 0.12895, 0.20849, 0.41982, 0.98154, 2.4782", \
                        "0.11411, 0.13093, 0.16963, 0.25529, 0.46608, 1.0277, 2.5248", \
                        "0.17374, 0.19494, 0.24421, 0.35095, 0.57742, 1.1372, 2.6333", \
                        "0.29889, 0.32614, 0.38894, 0.52516, 0.80741, 1.3984, 2.8894");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013612, 0.016075, 0.022250, 0.037782, 0.078079, 0.18482, 0.46932", \
                        "0.017973, 0.020352, 0.026342, 0.041824, 0.082119, 0.18884, 0.47337", \
                        "0.023865, 0.027450, 0.035383, 0.051483, 0.091665, 0.19834, 0.48284", \
                        "0.028565, 0.033966, 0.045943, 0.069897, 0.11415, 0.22051, 0.50482", \
                        "0.026602, 0.034606, 0.052602, 0.088918, 0.15545, 0.27246, 0.55595", \
                        "0.0038221, 0.015707, 0.042554, 0.097050, 0.19761, 0.37190, 0.67556", \
                        "-0.074384, -0.057093, -0.017427, 0.063830, 0.21461, 0.47754, 0.92021");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047617, 0.063216, 0.10508, 0.21642, 0.51330, 1.3064, 3.4240", \
                        "0.047636, 0.063303, 0.10492, 0.21625, 0.51343, 1.3063, 3.4239", \
                        "0.048036, 0.063383, 0.10511, 0.21644, 0.51329, 1.3064, 3.4238", \
                        "0.056807, 0.069932, 0.10802, 0.21637, 0.51340, 1.3063, 3.4238", \
                        "0.079468, 0.093475, 0.12929, 0.22623, 0.51351, 1.3064, 3.4239", \
                        "0.11525, 0.13161, 0.17402, 0.27463, 0.53492, 1.3065, 3.4241", \
                        "0.18195, 0.19985, 0.24787, 0.36722, 0.64112, 1.3465, 3.4240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010618, 0.013560, 0.021116, 0.040893, 0.093776, 0.23519, 0.61305", \
                        "0.012247, 0.014585, 0.021326, 0.040839, 0.093771, 0.23515, 0.61301", \
                        "0.018826, 0.021370, 0.027069, 0.043109, 0.093773, 0.23518, 0.61314", \
                        "0.030193, 0.033949, 0.042341, 0.059222, 0.10034, 0.23526, 0.61297", \
                        "0.050335, 0.056133, 0.068461, 0.093250, 0.13924, 0.24918, 0.61312", \
                        "0.088221, 0.096874, 0.11536, 0.15172, 0.21883, 0.33735, 0.63778", \
                        "0.16168, 0.17488, 0.20349, 0.25764, 0.35544, 0.52857, 0.82783");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012180, 0.013862, 0.018263, 0.029746, 0.060098, 0.14088, 0.35619", \
                        "0.011958, 0.013631, 0.018016, 0.029583, 0.059978, 0.14083, 0.35618", \
                        "0.011822, 0.013460, 0.017810, 0.029315, 0.059841, 0.14075, 0.35614", \
                        "0.011723, 0.013346, 0.017658, 0.029108, 0.059582, 0.14058, 0.35607", \
                        "0.012084, 0.013633, 0.017825, 0.029123, 0.059446, 0.14039, 0.35595", \
                        "0.014474, 0.015826, 0.019665, 0.030454, 0.060171, 0.14061, 0.35595", \
                        "0.021554, 0.022567, 0.025756, 0.035601, 0.064060, 0.14300, 0.35710");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00058989, -0.00098262, -0.0052107, -0.016525, -0.046747, -0.12746, -0.34305", \
                        "0.00043346, -0.0011266, -0.0053430, -0.016623, -0.046851, -0.12754, -0.34304", \
                        "0.00028386, -0.0012744, -0.0054593, -0.016715, -0.046907, -0.12757, -0.34320", \
                        "0.00030451, -0.0012807, -0.0054824, -0.016753, -0.046922, -0.12761, -0.34317", \
                        "0.0010629, -0.00060993, -0.0049804, -0.016438, -0.046760, -0.12754, -0.34313", \
                        "0.0038464, 0.0020389, -0.0026669, -0.014704, -0.045688, -0.12695, -0.34285", \
                        "0.011460, 0.0094636, 0.0043234, -0.0086676, -0.041245, -0.12427, -0.34142");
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
                    values ("0.054463, 0.066206, 0.096806, 0.17652, 0.38701, 0.94736, 2.4429", \
                        "0.058087, 0.069730, 0.10024, 0.18031, 0.39131, 0.95207, 2.4478", \
                        "0.067327, 0.078755, 0.10896, 0.18887, 0.40029, 0.96154, 2.4576", \
                        "0.085179, 0.098203, 0.12895, 0.20849, 0.41982, 0.98154, 2.4782", \
                        "0.11411, 0.13093, 0.16963, 0.25529, 0.46608, 1.0277, 2.5248", \
                        "0.17374, 0.19494, 0.24421, 0.35095, 0.57742, 1.1372, 2.6333", \
                        "0.29889, 0.32614, 0.38894, 0.52516, 0.80741, 1.3984, 2.8894");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013612, 0.016075, 0.022250, 0.037782, 0.078079, 0.18482, 0.46932", \
                        "0.017973, 0.020352, 0.026342, 0.041824, 0.082119, 0.18884, 0.47337", \
                        "0.023865, 0.027450, 0.035383, 0.051483, 0.091665, 0.19834, 0.48284", \
                        "0.028565, 0.033966, 0.045943, 0.069897, 0.11415, 0.22051, 0.50482", \
                        "0.026602, 0.034606, 0.052602, 0.088918, 0.15545, 0.27246, 0.55595", \
                        "0.0038221, 0.015707, 0.042554, 0.097050, 0.19761, 0.37190, 0.67556", \
                        "-0.074384, -0.057093, -0.017427, 0.063830, 0.21461, 0.47754, 0.92021");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047617, 0.063216, 0.10508, 0.21642, 0.51330, 1.3064, 3.4240", \
                        "0.047636, 0.063303, 0.10492, 0.21625, 0.51343, 1.3063, 3.4239", \
                        "0.048036, 0.063383, 0.10511, 0.21644, 0.51329, 1.3064, 3.4238", \
                        "0.056807, 0.069932, 0.10802, 0.21637, 0.51340, 1.3063, 3.4238", \
                        "0.079468, 0.093475, 0.12929, 0.22623, 0.51351, 1.3064, 3.4239", \
                        "0.11525, 0.13161, 0.17402, 0.27463, 0.53492, 1.3065, 3.4241", \
                        "0.18195, 0.19985, 0.24787, 0.36722, 0.64112, 1.3465, 3.4240");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010618, 0.013560, 0.021116, 0.040893, 0.093776, 0.23519, 0.61305", \
                        "0.012247, 0.014585, 0.021326, 0.040839, 0.093771, 0.23515, 0.61301", \
                        "0.018826, 0.021370, 0.027069, 0.043109, 0.093773, 0.23518, 0.61314", \
                        "0.030193, 0.033949, 0.042341, 0.059222, 0.10034, 0.23526, 0.61297", \
                        "0.050335, 0.056133, 0.068461, 0.093250, 0.13924, 0.24918, 0.61312", \
                        "0.088221, 0.096874, 0.11536, 0.15172, 0.21883, 0.33735, 0.63778", \
                        "0.16168, 0.17488, 0.20349, 0.25764, 0.35544, 0.52857, 0.82783");
                }
            }
        }
    }
}
