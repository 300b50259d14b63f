/* gatelabs standard cells at ff_n40C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_n40C_1v95_vddl1v60") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v60";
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
        cell_leakage_power : 0.034143;
        leakage_power () {
            value : 0.035825;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.035824;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.031589;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.033333;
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
            capacitance : 0.0047589;
            rise_capacitance : 0.0047592;
            fall_capacitance : 0.0047586;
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
            max_capacitance : 0.066818;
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
                    values ("0.073004, 0.086495, 0.12135, 0.21172, 0.44904, 1.0804, 2.7652", \
                        "0.078237, 0.091654, 0.12647, 0.21693, 0.45441, 1.0859, 2.7707", \
                        "0.089941, 0.10326, 0.13794, 0.22861, 0.46660, 1.0984, 2.7833", \
                        "0.11283, 0.12596, 0.16033, 0.25087, 0.48929, 1.1215, 2.8068", \
                        "0.15477, 0.16775, 0.20176, 0.29192, 0.53025, 1.1630, 2.8488", \
                        "0.23546, 0.24831, 0.28164, 0.37090, 0.60874, 1.2416, 2.9278", \
                        "0.39297, 0.40638, 0.43922, 0.52720, 0.76355, 1.3957, 3.0820");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20346, 0.20901, 0.22108, 0.24530, 0.29474, 0.40813, 0.70127", \
                        "0.20647, 0.21201, 0.22407, 0.24829, 0.29775, 0.41113, 0.70414", \
                        "0.21881, 0.22433, 0.23637, 0.26057, 0.31002, 0.42341, 0.71663", \
                        "0.25261, 0.25815, 0.27014, 0.29433, 0.34378, 0.45720, 0.75040", \
                        "0.32806, 0.33355, 0.34555, 0.36971, 0.41915, 0.53260, 0.82568", \
                        "0.46313, 0.46867, 0.48073, 0.50503, 0.55468, 0.66818, 0.96145", \
                        "0.70258, 0.70811, 0.72015, 0.74440, 0.79396, 0.90757, 1.2015");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060289, 0.077672, 0.12429, 0.24910, 0.58151, 1.4695, 3.8409", \
                        "0.060302, 0.077642, 0.12432, 0.24904, 0.58140, 1.4695, 3.8408", \
                        "0.060266, 0.077641, 0.12431, 0.24897, 0.58151, 1.4695, 3.8409", \
                        "0.060613, 0.077920, 0.12434, 0.24899, 0.58142, 1.4695, 3.8409", \
                        "0.061997, 0.078717, 0.12498, 0.24918, 0.58149, 1.4696, 3.8409", \
                        "0.067147, 0.081995, 0.12571, 0.24957, 0.58192, 1.4696, 3.8409", \
                        "0.076409, 0.089256, 0.12863, 0.24977, 0.58226, 1.4700, 3.8409");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026919, 0.030577, 0.039304, 0.059794, 0.11120, 0.25200, 0.64395", \
                        "0.026929, 0.030616, 0.039313, 0.059803, 0.11122, 0.25202, 0.64418", \
                        "0.026932, 0.030595, 0.039326, 0.059849, 0.11122, 0.25209, 0.64419", \
                        "0.026916, 0.030622, 0.039335, 0.059851, 0.11120, 0.25208, 0.64400", \
                        "0.026907, 0.030600, 0.039324, 0.059820, 0.11120, 0.25207, 0.64414", \
                        "0.027092, 0.030774, 0.039559, 0.060122, 0.11154, 0.25212, 0.64418", \
                        "0.027045, 0.030723, 0.039480, 0.060015, 0.11145, 0.25259, 0.64493");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027516, 0.029221, 0.033658, 0.045169, 0.075527, 0.15629, 0.37110", \
                        "0.027566, 0.029260, 0.033691, 0.045217, 0.075603, 0.15638, 0.37119", \
                        "0.028035, 0.029709, 0.034120, 0.045678, 0.076129, 0.15695, 0.37178", \
                        "0.029723, 0.031371, 0.035745, 0.047286, 0.077795, 0.15869, 0.37358", \
                        "0.033909, 0.035526, 0.039834, 0.051307, 0.081820, 0.16279, 0.37778", \
                        "0.043431, 0.045003, 0.049215, 0.060594, 0.091015, 0.17201, 0.38717", \
                        "0.063485, 0.065015, 0.069149, 0.080378, 0.11061, 0.19151, 0.40689");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043506, 0.042042, 0.038049, 0.027017, -0.0030416, -0.083717, -0.29929", \
                        "0.042559, 0.041080, 0.037078, 0.026045, -0.0040093, -0.084678, -0.30025", \
                        "0.041740, 0.040267, 0.036254, 0.025210, -0.0048457, -0.085508, -0.30107", \
                        "0.041185, 0.039706, 0.035689, 0.024636, -0.0054183, -0.086080, -0.30164", \
                        "0.041840, 0.040365, 0.036337, 0.025279, -0.0047777, -0.085426, -0.30099", \
                        "0.043612, 0.042124, 0.038097, 0.027048, -0.0030032, -0.083668, -0.29921", \
                        "0.047392, 0.045902, 0.041866, 0.030816, 0.00077427, -0.079873, -0.29544");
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
                    values ("0.073004, 0.086495, 0.12135, 0.21172, 0.44904, 1.0804, 2.7652", \
                        "0.078237, 0.091654, 0.12647, 0.21693, 0.45441, 1.0859, 2.7707", \
                        "0.089941, 0.10326, 0.13794, 0.22861, 0.46660, 1.0984, 2.7833", \
                        "0.11283, 0.12596, 0.16033, 0.25087, 0.48929, 1.1215, 2.8068", \
                        "0.15477, 0.16775, 0.20176, 0.29192, 0.53025, 1.1630, 2.8488", \
                        "0.23546, 0.24831, 0.28164, 0.37090, 0.60874, 1.2416, 2.9278", \
                        "0.39297, 0.40638, 0.43922, 0.52720, 0.76355, 1.3957, 3.0820");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20346, 0.20901, 0.22108, 0.24530, 0.29474, 0.40813, 0.70127", \
                        "0.20647, 0.21201, 0.22407, 0.24829, 0.29775, 0.41113, 0.70414", \
                        "0.21881, 0.22433, 0.23637, 0.26057, 0.31002, 0.42341, 0.71663", \
                        "0.25261, 0.25815, 0.27014, 0.29433, 0.34378, 0.45720, 0.75040", \
                        "0.32806, 0.33355, 0.34555, 0.36971, 0.41915, 0.53260, 0.82568", \
                        "0.46313, 0.46867, 0.48073, 0.50503, 0.55468, 0.66818, 0.96145", \
                        "0.70258, 0.70811, 0.72015, 0.74440, 0.79396, 0.90757, 1.2015");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060289, 0.077672, 0.12429, 0.24910, 0.58151, 1.4695, 3.8409", \
                        "0.060302, 0.077642, 0.12432, 0.24904, 0.58140, 1.4695, 3.8408", \
                        "0.060266, 0.077641, 0.12431, 0.24897, 0.58151, 1.4695, 3.8409", \
                        "0.060613, 0.077920, 0.12434, 0.24899, 0.58142, 1.4695, 3.8409", \
                        "0.061997, 0.078717, 0.12498, 0.24918, 0.58149, 1.4696, 3.8409", \
                        "0.067147, 0.081995, 0.12571, 0.24957, 0.58192, 1.4696, 3.8409", \
                        "0.076409, 0.089256, 0.12863, 0.24977, 0.58226, 1.4700, 3.8409");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026919, 0.030577, 0.039304, 0.059794, 0.11120, 0.25200, 0.64395", \
                        "0.026929, 0.030616, 0.039313, 0.059803, 0.11122, 0.25202, 0.64418", \
                        "0.026932, 0.030595, 0.039326, 0.059849, 0.11122, 0.25209, 0.64419", \
                        "0.026916, 0.030622, 0.039335, 0.059851, 0.11120, 0.25208, 0.64400", \
                        "0.026907, 0.030600, 0.039324, 0.059820, 0.11120, 0.25207, 0.64414", \
                        "0.027092, 0.030774, 0.039559, 0.060122, 0.11154, 0.25212, 0.64418", \
                        "0.027045, 0.030723, 0.039480, 0.060015, 0.11145, 0.25259, 0.64493");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065715, 0.079003, 0.11347, 0.20327, 0.44039, 1.0717, 2.7565", \
                        "0.069700, 0.082850, 0.11745, 0.20772, 0.44538, 1.0770, 2.7619", \
                        "0.080506, 0.093427, 0.12759, 0.21784, 0.45600, 1.0882, 2.7735", \
                        "0.10451, 0.11763, 0.15159, 0.24133, 0.47945, 1.1122, 2.7981", \
                        "0.14630, 0.16368, 0.20418, 0.29652, 0.53442, 1.1674, 2.8540", \
                        "0.21989, 0.24428, 0.29962, 0.41528, 0.66303, 1.2961, 2.9830", \
                        "0.36692, 0.39892, 0.47341, 0.63160, 0.94204, 1.5957, 3.2827");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014958, 0.017498, 0.023891, 0.039976, 0.081713, 0.19232, 0.48694", \
                        "0.019519, 0.021884, 0.028094, 0.044129, 0.085877, 0.19649, 0.49114", \
                        "0.026396, 0.029895, 0.037725, 0.054071, 0.095715, 0.20629, 0.50092", \
                        "0.033030, 0.038325, 0.050144, 0.073978, 0.11881, 0.22910, 0.52357", \
                        "0.034266, 0.042165, 0.060121, 0.096471, 0.16320, 0.28225, 0.57601", \
                        "0.015755, 0.027565, 0.054635, 0.10992, 0.21193, 0.38767, 0.69816", \
                        "-0.059290, -0.041358, -0.00049774, 0.083163, 0.23829, 0.50688, 0.95474");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059645, 0.077307, 0.12411, 0.24878, 0.58152, 1.4695, 3.8409", \
                        "0.059691, 0.077224, 0.12423, 0.24883, 0.58152, 1.4694, 3.8409", \
                        "0.059733, 0.077299, 0.12418, 0.24899, 0.58145, 1.4694, 3.8407", \
                        "0.064859, 0.080837, 0.12492, 0.24901, 0.58144, 1.4694, 3.8408", \
                        "0.086357, 0.10170, 0.14024, 0.25398, 0.58139, 1.4696, 3.8409", \
                        "0.12799, 0.14575, 0.18870, 0.29419, 0.59328, 1.4696, 3.8409", \
                        "0.19520, 0.21735, 0.27290, 0.39903, 0.68456, 1.4903, 3.8408");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012206, 0.015272, 0.023196, 0.044115, 0.10007, 0.24947, 0.64800", \
                        "0.013567, 0.016110, 0.023301, 0.044073, 0.10009, 0.24952, 0.64801", \
                        "0.020185, 0.022713, 0.028536, 0.046023, 0.10010, 0.24959, 0.64805", \
                        "0.031911, 0.035547, 0.043870, 0.061298, 0.10585, 0.24955, 0.64803", \
                        "0.052158, 0.057767, 0.070088, 0.095125, 0.14241, 0.26181, 0.64802", \
                        "0.087940, 0.096561, 0.11519, 0.15273, 0.22104, 0.34441, 0.66890", \
                        "0.15437, 0.16782, 0.19611, 0.25229, 0.35445, 0.53228, 0.84764");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013287, 0.014969, 0.019357, 0.030816, 0.061145, 0.14190, 0.35670", \
                        "0.013067, 0.014732, 0.019128, 0.030649, 0.061059, 0.14186, 0.35669", \
                        "0.012918, 0.014554, 0.018901, 0.030417, 0.060901, 0.14179, 0.35666", \
                        "0.012817, 0.014438, 0.018746, 0.030196, 0.060672, 0.14164, 0.35661", \
                        "0.012767, 0.014372, 0.018653, 0.030046, 0.060449, 0.14142, 0.35651", \
                        "0.013277, 0.014796, 0.018945, 0.030189, 0.060419, 0.14125, 0.35640", \
                        "0.015858, 0.017159, 0.020920, 0.031646, 0.061295, 0.14164, 0.35656");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00035510, -0.0012252, -0.0054552, -0.016766, -0.046989, -0.12771, -0.34328", \
                        "0.00021763, -0.0013515, -0.0055637, -0.016858, -0.047070, -0.12778, -0.34335", \
                        "0.000046033, -0.0015095, -0.0056932, -0.016952, -0.047137, -0.12784, -0.34340", \
                        "-0.00010331, -0.0016585, -0.0058297, -0.017053, -0.047199, -0.12788, -0.34343", \
                        "-0.0000053757, -0.0016008, -0.0058324, -0.017095, -0.047236, -0.12790, -0.34344", \
                        "0.00090476, -0.00077423, -0.0051817, -0.016701, -0.047049, -0.12781, -0.34339", \
                        "0.0039225, 0.0021164, -0.0025816, -0.014677, -0.045789, -0.12714, -0.34305");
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
                    values ("0.065715, 0.079003, 0.11347, 0.20327, 0.44039, 1.0717, 2.7565", \
                        "0.069700, 0.082850, 0.11745, 0.20772, 0.44538, 1.0770, 2.7619", \
                        "0.080506, 0.093427, 0.12759, 0.21784, 0.45600, 1.0882, 2.7735", \
                        "0.10451, 0.11763, 0.15159, 0.24133, 0.47945, 1.1122, 2.7981", \
                        "0.14630, 0.16368, 0.20418, 0.29652, 0.53442, 1.1674, 2.8540", \
                        "0.21989, 0.24428, 0.29962, 0.41528, 0.66303, 1.2961, 2.9830", \
                        "0.36692, 0.39892, 0.47341, 0.63160, 0.94204, 1.5957, 3.2827");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014958, 0.017498, 0.023891, 0.039976, 0.081713, 0.19232, 0.48694", \
                        "0.019519, 0.021884, 0.028094, 0.044129, 0.085877, 0.19649, 0.49114", \
                        "0.026396, 0.029895, 0.037725, 0.054071, 0.095715, 0.20629, 0.50092", \
                        "0.033030, 0.038325, 0.050144, 0.073978, 0.11881, 0.22910, 0.52357", \
                        "0.034266, 0.042165, 0.060121, 0.096471, 0.16320, 0.28225, 0.57601", \
                        "0.015755, 0.027565, 0.054635, 0.10992, 0.21193, 0.38767, 0.69816", \
                        "-0.059290, -0.041358, -0.00049774, 0.083163, 0.23829, 0.50688, 0.95474");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059645, 0.077307, 0.12411, 0.24878, 0.58152, 1.4695, 3.8409", \
                        "0.059691, 0.077224, 0.12423, 0.24883, 0.58152, 1.4694, 3.8409", \
                        "0.059733, 0.077299, 0.12418, 0.24899, 0.58145, 1.4694, 3.8407", \
                        "0.064859, 0.080837, 0.12492, 0.24901, 0.58144, 1.4694, 3.8408", \
                        "0.086357, 0.10170, 0.14024, 0.25398, 0.58139, 1.4696, 3.8409", \
                        "0.12799, 0.14575, 0.18870, 0.29419, 0.59328, 1.4696, 3.8409", \
                        "0.19520, 0.21735, 0.27290, 0.39903, 0.68456, 1.4903, 3.8408");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012206, 0.015272, 0.023196, 0.044115, 0.10007, 0.24947, 0.64800", \
                        "0.013567, 0.016110, 0.023301, 0.044073, 0.10009, 0.24952, 0.64801", \
                        "0.020185, 0.022713, 0.028536, 0.046023, 0.10010, 0.24959, 0.64805", \
                        "0.031911, 0.035547, 0.043870, 0.061298, 0.10585, 0.24955, 0.64803", \
                        "0.052158, 0.057767, 0.070088, 0.095125, 0.14241, 0.26181, 0.64802", \
                        "0.087940, 0.096561, 0.11519, 0.15273, 0.22104, 0.34441, 0.66890", \
                        "0.15437, 0.16782, 0.19611, 0.25229, 0.35445, 0.53228, 0.84764");
                }
            }
        }
    }
}
