/* gatelabs standard cells at ff_n40C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_n40C_1v95_vddl1v40") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.033237;
        leakage_power () {
            value : 0.035224;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.035224;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.030379;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.032124;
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
            capacitance : 0.0046786;
            rise_capacitance : 0.0046781;
            fall_capacitance : 0.0046790;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023194;
            rise_capacitance : 0.0023156;
            fall_capacitance : 0.0023232;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.066812;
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
                    values ("0.079578, 0.093059, 0.12798, 0.21863, 0.45622, 1.0877, 2.7726", \
                        "0.085703, 0.099134, 0.13399, 0.22467, 0.46232, 1.0939, 2.7788", \
                        "0.10010, 0.11337, 0.14802, 0.23874, 0.47681, 1.1086, 2.7937", \
                        "0.13255, 0.14569, 0.18001, 0.27055, 0.50900, 1.1414, 2.8267", \
                        "0.19836, 0.21132, 0.24524, 0.33517, 0.57348, 1.2063, 2.8921", \
                        "0.33236, 0.34522, 0.37848, 0.46748, 0.70500, 1.3378, 3.0242", \
                        "0.60774, 0.62133, 0.65419, 0.74196, 0.97806, 1.6098, 3.2961");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24466, 0.25022, 0.26229, 0.28651, 0.33597, 0.44935, 0.74234", \
                        "0.24882, 0.25437, 0.26644, 0.29067, 0.34014, 0.45350, 0.74672", \
                        "0.26283, 0.26839, 0.28042, 0.30465, 0.35410, 0.46751, 0.76067", \
                        "0.30038, 0.30592, 0.31794, 0.34214, 0.39162, 0.50502, 0.79822", \
                        "0.39178, 0.39729, 0.40931, 0.43351, 0.48294, 0.59631, 0.88952", \
                        "0.59017, 0.59568, 0.60770, 0.63188, 0.68130, 0.79464, 1.0879", \
                        "0.96736, 0.97291, 0.98496, 1.0092, 1.0588, 1.1724, 1.4656");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060650, 0.077960, 0.12444, 0.24918, 0.58160, 1.4695, 3.8408", \
                        "0.060621, 0.077906, 0.12443, 0.24918, 0.58149, 1.4695, 3.8409", \
                        "0.060511, 0.077929, 0.12439, 0.24905, 0.58160, 1.4694, 3.8407", \
                        "0.060689, 0.077999, 0.12443, 0.24903, 0.58149, 1.4695, 3.8408", \
                        "0.062413, 0.079071, 0.12484, 0.24905, 0.58166, 1.4696, 3.8408", \
                        "0.068300, 0.083006, 0.12607, 0.24944, 0.58186, 1.4695, 3.8410", \
                        "0.078358, 0.090741, 0.12938, 0.24964, 0.58220, 1.4699, 3.8410");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026936, 0.030610, 0.039301, 0.059822, 0.11116, 0.25207, 0.64415", \
                        "0.026940, 0.030613, 0.039316, 0.059831, 0.11120, 0.25207, 0.64401", \
                        "0.026943, 0.030625, 0.039331, 0.059832, 0.11121, 0.25207, 0.64384", \
                        "0.026942, 0.030585, 0.039341, 0.059845, 0.11121, 0.25203, 0.64393", \
                        "0.026931, 0.030622, 0.039345, 0.059810, 0.11121, 0.25207, 0.64419", \
                        "0.026925, 0.030609, 0.039335, 0.059836, 0.11119, 0.25206, 0.64414", \
                        "0.027035, 0.030710, 0.039461, 0.059979, 0.11140, 0.25248, 0.64439");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028409, 0.030105, 0.034548, 0.046097, 0.076496, 0.15729, 0.37209", \
                        "0.028441, 0.030132, 0.034566, 0.046120, 0.076534, 0.15733, 0.37214", \
                        "0.028873, 0.030541, 0.034946, 0.046506, 0.076968, 0.15780, 0.37263", \
                        "0.030824, 0.032467, 0.036832, 0.048370, 0.078889, 0.15979, 0.37468", \
                        "0.035740, 0.037347, 0.041644, 0.053109, 0.083613, 0.16460, 0.37958", \
                        "0.046571, 0.048123, 0.052335, 0.063688, 0.094095, 0.17509, 0.39023", \
                        "0.068743, 0.070252, 0.074386, 0.085588, 0.11577, 0.19665, 0.41195");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042190, 0.040721, 0.036727, 0.025706, -0.0043420, -0.085027, -0.30060", \
                        "0.041450, 0.039981, 0.035983, 0.024960, -0.0050916, -0.085763, -0.30134", \
                        "0.040742, 0.039270, 0.035260, 0.024230, -0.0058214, -0.086489, -0.30206", \
                        "0.040199, 0.038722, 0.034707, 0.023670, -0.0063790, -0.087045, -0.30262", \
                        "0.039956, 0.038471, 0.034449, 0.023409, -0.0066460, -0.087309, -0.30288", \
                        "0.041965, 0.040484, 0.036458, 0.025415, -0.0046235, -0.085287, -0.30086", \
                        "0.046307, 0.044819, 0.040796, 0.029743, -0.00026895, -0.080928, -0.29649");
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
                    values ("0.079578, 0.093059, 0.12798, 0.21863, 0.45622, 1.0877, 2.7726", \
                        "0.085703, 0.099134, 0.13399, 0.22467, 0.46232, 1.0939, 2.7788", \
                        "0.10010, 0.11337, 0.14802, 0.23874, 0.47681, 1.1086, 2.7937", \
                        "0.13255, 0.14569, 0.18001, 0.27055, 0.50900, 1.1414, 2.8267", \
                        "0.19836, 0.21132, 0.24524, 0.33517, 0.57348, 1.2063, 2.8921", \
                        "0.33236, 0.34522, 0.37848, 0.46748, 0.70500, 1.3378, 3.0242", \
                        "0.60774, 0.62133, 0.65419, 0.74196, 0.97806, 1.6098, 3.2961");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24466, 0.25022, 0.26229, 0.28651, 0.33597, 0.44935, 0.74234", \
                        "0.24882, 0.25437, 0.26644, 0.29067, 0.34014, 0.45350, 0.74672", \
                        "0.26283, 0.26839, 0.28042, 0.30465, 0.35410, 0.46751, 0.76067", \
                        "0.30038, 0.30592, 0.31794, 0.34214, 0.39162, 0.50502, 0.79822", \
                        "0.39178, 0.39729, 0.40931, 0.43351, 0.48294, 0.59631, 0.88952", \
                        "0.59017, 0.59568, 0.60770, 0.63188, 0.68130, 0.79464, 1.0879", \
                        "0.96736, 0.97291, 0.98496, 1.0092, 1.0588, 1.1724, 1.4656");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060650, 0.077960, 0.12444, 0.24918, 0.58160, 1.4695, 3.8408", \
                        "0.060621, 0.077906, 0.12443, 0.24918, 0.58149, 1.4695, 3.8409", \
                        "0.060511, 0.077929, 0.12439, 0.24905, 0.58160, 1.4694, 3.8407", \
                        "0.060689, 0.077999, 0.12443, 0.24903, 0.58149, 1.4695, 3.8408", \
                        "0.062413, 0.079071, 0.12484, 0.24905, 0.58166, 1.4696, 3.8408", \
                        "0.068300, 0.083006, 0.12607, 0.24944, 0.58186, 1.4695, 3.8410", \
                        "0.078358, 0.090741, 0.12938, 0.24964, 0.58220, 1.4699, 3.8410");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026936, 0.030610, 0.039301, 0.059822, 0.11116, 0.25207, 0.64415", \
                        "0.026940, 0.030613, 0.039316, 0.059831, 0.11120, 0.25207, 0.64401", \
                        "0.026943, 0.030625, 0.039331, 0.059832, 0.11121, 0.25207, 0.64384", \
                        "0.026942, 0.030585, 0.039341, 0.059845, 0.11121, 0.25203, 0.64393", \
                        "0.026931, 0.030622, 0.039345, 0.059810, 0.11121, 0.25207, 0.64419", \
                        "0.026925, 0.030609, 0.039335, 0.059836, 0.11119, 0.25206, 0.64414", \
                        "0.027035, 0.030710, 0.039461, 0.059979, 0.11140, 0.25248, 0.64439");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065784, 0.079068, 0.11353, 0.20335, 0.44046, 1.0717, 2.7565", \
                        "0.069777, 0.082909, 0.11752, 0.20776, 0.44546, 1.0770, 2.7620", \
                        "0.080554, 0.093457, 0.12765, 0.21791, 0.45605, 1.0883, 2.7735", \
                        "0.10454, 0.11766, 0.15163, 0.24134, 0.47949, 1.1123, 2.7981", \
                        "0.14632, 0.16370, 0.20420, 0.29655, 0.53446, 1.1674, 2.8540", \
                        "0.21991, 0.24429, 0.29964, 0.41530, 0.66306, 1.2962, 2.9830", \
                        "0.36693, 0.39894, 0.47342, 0.63161, 0.94206, 1.5957, 3.2828");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014951, 0.017492, 0.023885, 0.039974, 0.081712, 0.19232, 0.48694", \
                        "0.019513, 0.021879, 0.028089, 0.044127, 0.085877, 0.19650, 0.49114", \
                        "0.026389, 0.029891, 0.037722, 0.054070, 0.095717, 0.20629, 0.50091", \
                        "0.033024, 0.038324, 0.050143, 0.073977, 0.11881, 0.22910, 0.52358", \
                        "0.034266, 0.042167, 0.060122, 0.096471, 0.16320, 0.28225, 0.57601", \
                        "0.015762, 0.027571, 0.054639, 0.10992, 0.21193, 0.38767, 0.69816", \
                        "-0.059278, -0.041306, -0.00049082, 0.083166, 0.23829, 0.50688, 0.95474");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059680, 0.077345, 0.12416, 0.24886, 0.58157, 1.4696, 3.8409", \
                        "0.059724, 0.077254, 0.12426, 0.24888, 0.58158, 1.4694, 3.8409", \
                        "0.059740, 0.077321, 0.12422, 0.24906, 0.58148, 1.4695, 3.8407", \
                        "0.064899, 0.080836, 0.12498, 0.24889, 0.58150, 1.4694, 3.8408", \
                        "0.086385, 0.10172, 0.14038, 0.25401, 0.58140, 1.4696, 3.8410", \
                        "0.12799, 0.14574, 0.18871, 0.29420, 0.59331, 1.4696, 3.8409", \
                        "0.19518, 0.21734, 0.27290, 0.39904, 0.68456, 1.4904, 3.8408");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012207, 0.015271, 0.023203, 0.044124, 0.10008, 0.24948, 0.64800", \
                        "0.013576, 0.016118, 0.023311, 0.044082, 0.10009, 0.24957, 0.64801", \
                        "0.020202, 0.022728, 0.028552, 0.046022, 0.10013, 0.24958, 0.64804", \
                        "0.031961, 0.035569, 0.043887, 0.061307, 0.10597, 0.24951, 0.64804", \
                        "0.052190, 0.057792, 0.070106, 0.095103, 0.14242, 0.26181, 0.64802", \
                        "0.087970, 0.096587, 0.11521, 0.15274, 0.22104, 0.34442, 0.66891", \
                        "0.15440, 0.16784, 0.19613, 0.25230, 0.35446, 0.53228, 0.84764");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013315, 0.014997, 0.019385, 0.030844, 0.061173, 0.14193, 0.35673", \
                        "0.013095, 0.014760, 0.019156, 0.030678, 0.061087, 0.14189, 0.35672", \
                        "0.012945, 0.014581, 0.018928, 0.030445, 0.060928, 0.14181, 0.35669", \
                        "0.012845, 0.014465, 0.018774, 0.030223, 0.060700, 0.14167, 0.35664", \
                        "0.012795, 0.014400, 0.018681, 0.030073, 0.060477, 0.14145, 0.35654", \
                        "0.013305, 0.014824, 0.018972, 0.030217, 0.060446, 0.14128, 0.35643", \
                        "0.015886, 0.017187, 0.020948, 0.031673, 0.061321, 0.14167, 0.35659");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00032711, -0.0012532, -0.0054831, -0.016794, -0.047017, -0.12773, -0.34330", \
                        "0.00018948, -0.0013796, -0.0055917, -0.016886, -0.047097, -0.12781, -0.34338", \
                        "0.000018072, -0.0015375, -0.0057210, -0.016979, -0.047164, -0.12786, -0.34343", \
                        "-0.00013093, -0.0016861, -0.0058574, -0.017081, -0.047227, -0.12790, -0.34345", \
                        "-0.000032626, -0.0016282, -0.0058599, -0.017122, -0.047264, -0.12792, -0.34347", \
                        "0.00087775, -0.00080139, -0.0052090, -0.016729, -0.047077, -0.12783, -0.34342", \
                        "0.0038957, 0.0020893, -0.0026087, -0.014705, -0.045816, -0.12717, -0.34308");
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
                    values ("0.065784, 0.079068, 0.11353, 0.20335, 0.44046, 1.0717, 2.7565", \
                        "0.069777, 0.082909, 0.11752, 0.20776, 0.44546, 1.0770, 2.7620", \
                        "0.080554, 0.093457, 0.12765, 0.21791, 0.45605, 1.0883, 2.7735", \
                        "0.10454, 0.11766, 0.15163, 0.24134, 0.47949, 1.1123, 2.7981", \
                        "0.14632, 0.16370, 0.20420, 0.29655, 0.53446, 1.1674, 2.8540", \
                        "0.21991, 0.24429, 0.29964, 0.41530, 0.66306, 1.2962, 2.9830", \
                        "0.36693, 0.39894, 0.47342, 0.63161, 0.94206, 1.5957, 3.2828");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014951, 0.017492, 0.023885, 0.039974, 0.081712, 0.19232, 0.48694", \
                        "0.019513, 0.021879, 0.028089, 0.044127, 0.085877, 0.19650, 0.49114", \
                        "0.026389, 0.029891, 0.037722, 0.054070, 0.095717, 0.20629, 0.50091", \
                        "0.033024, 0.038324, 0.050143, 0.073977, 0.11881, 0.22910, 0.52358", \
                        "0.034266, 0.042167, 0.060122, 0.096471, 0.16320, 0.28225, 0.57601", \
                        "0.015762, 0.027571, 0.054639, 0.10992, 0.21193, 0.38767, 0.69816", \
                        "-0.059278, -0.041306, -0.00049082, 0.083166, 0.23829, 0.50688, 0.95474");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059680, 0.077345, 0.12416, 0.24886, 0.58157, 1.4696, 3.8409", \
                        "0.059724, 0.077254, 0.12426, 0.24888, 0.58158, 1.4694, 3.8409", \
                        "0.059740, 0.077321, 0.12422, 0.24906, 0.58148, 1.4695, 3.8407", \
                        "0.064899, 0.080836, 0.12498, 0.24889, 0.58150, 1.4694, 3.8408", \
                        "0.086385, 0.10172, 0.14038, 0.25401, 0.58140, 1.4696, 3.8410", \
                        "0.12799, 0.14574, 0.18871, 0.29420, 0.59331, 1.4696, 3.8409", \
                        "0.19518, 0.21734, 0.27290, 0.39904, 0.68456, 1.4904, 3.8408");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012207, 0.015271, 0.023203, 0.044124, 0.10008, 0.24948, 0.64800", \
                        "0.013576, 0.016118, 0.023311, 0.044082, 0.10009, 0.24957, 0.64801", \
                        "0.020202, 0.022728, 0.028552, 0.046022, 0.10013, 0.24958, 0.64804", \
                        "0.031961, 0.035569, 0.043887, 0.061307, 0.10597, 0.24951, 0.64804", \
                        "0.052190, 0.057792, 0.070106, 0.095103, 0.14242, 0.26181, 0.64802", \
                        "0.087970, 0.096587, 0.11521, 0.15274, 0.22104, 0.34442, 0.66891", \
                        "0.15440, 0.16784, 0.19613, 0.25230, 0.35446, 0.53228, 0.84764");
                }
            }
        }
    }
}
