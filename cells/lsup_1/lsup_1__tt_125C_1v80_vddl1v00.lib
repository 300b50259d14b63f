/* gatelabs standard cells at tt_125C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_125C_1v80_vddl1v00") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.24947;
        leakage_power () {
            value : 0.25565;
            when : "!A";
        }
        leakage_power () {
            value : 0.24329;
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
            capacitance : 0.0045698;
            rise_capacitance : 0.0045689;
            fall_capacitance : 0.0045706;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12968;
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
                    values ("0.17626, 0.19207, 0.22376, 0.27891, 0.40502, 0.73918, 1.6307", \
                        "0.18351, 0.19925, 0.23092, 0.28610, 0.41220, 0.74641, 1.6381", \
                        "0.20095, 0.21672, 0.24845, 0.30360, 0.42972, 0.76388, 1.6555", \
                        "0.24421, 0.25996, 0.29152, 0.34670, 0.47279, 0.80698, 1.6986", \
                        "0.35160, 0.36733, 0.39876, 0.45363, 0.57949, 0.91360, 1.8055", \
                        "0.61931, 0.63456, 0.66524, 0.71932, 0.84467, 1.1784, 2.0703", \
                        "1.2465, 1.2613, 1.2907, 1.3432, 1.4671, 1.7997, 2.6910");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63403, 0.64222, 0.65982, 0.69458, 0.76436, 0.92529, 1.3433", \
                        "0.63817, 0.64641, 0.66399, 0.69876, 0.76858, 0.92941, 1.3475", \
                        "0.64997, 0.65814, 0.67575, 0.71053, 0.78033, 0.94122, 1.3593", \
                        "0.68305, 0.69122, 0.70877, 0.74350, 0.81328, 0.97412, 1.3923", \
                        "0.76963, 0.77784, 0.79535, 0.83004, 0.89979, 1.0605, 1.4785", \
                        "0.97966, 0.98795, 1.0055, 1.0402, 1.1102, 1.2711, 1.6887", \
                        "1.4606, 1.4688, 1.4865, 1.5214, 1.5915, 1.7523, 2.1702");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065360, 0.075953, 0.094447, 0.14226, 0.31029, 0.79377, 2.0895", \
                        "0.065355, 0.075685, 0.094610, 0.14215, 0.31043, 0.79365, 2.0896", \
                        "0.065310, 0.075866, 0.094427, 0.14225, 0.31050, 0.79382, 2.0895", \
                        "0.065495, 0.075791, 0.094658, 0.14232, 0.31053, 0.79373, 2.0892", \
                        "0.065318, 0.075590, 0.094249, 0.14203, 0.31048, 0.79388, 2.0894", \
                        "0.064202, 0.074614, 0.093547, 0.14209, 0.31039, 0.79378, 2.0894", \
                        "0.067265, 0.076376, 0.093267, 0.14169, 0.31072, 0.79376, 2.0897");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031634, 0.037331, 0.050229, 0.079125, 0.15083, 0.35032, 0.90702", \
                        "0.031636, 0.037333, 0.050230, 0.079095, 0.15077, 0.35039, 0.90664", \
                        "0.031636, 0.037332, 0.050227, 0.079153, 0.15077, 0.35036, 0.90671", \
                        "0.031641, 0.037340, 0.050234, 0.079157, 0.15084, 0.35039, 0.90693", \
                        "0.031645, 0.037345, 0.050224, 0.079112, 0.15082, 0.35039, 0.90701", \
                        "0.031645, 0.037360, 0.050228, 0.079148, 0.15079, 0.35046, 0.90692", \
                        "0.031650, 0.037355, 0.050223, 0.079161, 0.15083, 0.35039, 0.90663");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038527, 0.039666, 0.043039, 0.052574, 0.078387, 0.14733, 0.33110", \
                        "0.038456, 0.039591, 0.042968, 0.052493, 0.078314, 0.14726, 0.33104", \
                        "0.038434, 0.039586, 0.042950, 0.052490, 0.078316, 0.14727, 0.33102", \
                        "0.038950, 0.040096, 0.043458, 0.052976, 0.078779, 0.14773, 0.33152", \
                        "0.041350, 0.042499, 0.045859, 0.055362, 0.081116, 0.15008, 0.33390", \
                        "0.050404, 0.051539, 0.054869, 0.064268, 0.089915, 0.15880, 0.34265", \
                        "0.073604, 0.074720, 0.077989, 0.087217, 0.11257, 0.18114, 0.36491");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052462, 0.051089, 0.047519, 0.038032, 0.012446, -0.056216, -0.23990", \
                        "0.052071, 0.050696, 0.047128, 0.037640, 0.012050, -0.056620, -0.24030", \
                        "0.051403, 0.050035, 0.046472, 0.036974, 0.011383, -0.057272, -0.24094", \
                        "0.050586, 0.049224, 0.045651, 0.036150, 0.010550, -0.058121, -0.24178", \
                        "0.049843, 0.048472, 0.044881, 0.035374, 0.0098012, -0.058873, -0.24253", \
                        "0.049222, 0.047860, 0.044285, 0.034776, 0.0092163, -0.059428, -0.24310", \
                        "0.052061, 0.050681, 0.047129, 0.037635, 0.012120, -0.056524, -0.24017");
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
                    values ("0.17626, 0.19207, 0.22376, 0.27891, 0.40502, 0.73918, 1.6307", \
                        "0.18351, 0.19925, 0.23092, 0.28610, 0.41220, 0.74641, 1.6381", \
                        "0.20095, 0.21672, 0.24845, 0.30360, 0.42972, 0.76388, 1.6555", \
                        "0.24421, 0.25996, 0.29152, 0.34670, 0.47279, 0.80698, 1.6986", \
                        "0.35160, 0.36733, 0.39876, 0.45363, 0.57949, 0.91360, 1.8055", \
                        "0.61931, 0.63456, 0.66524, 0.71932, 0.84467, 1.1784, 2.0703", \
                        "1.2465, 1.2613, 1.2907, 1.3432, 1.4671, 1.7997, 2.6910");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.63403, 0.64222, 0.65982, 0.69458, 0.76436, 0.92529, 1.3433", \
                        "0.63817, 0.64641, 0.66399, 0.69876, 0.76858, 0.92941, 1.3475", \
                        "0.64997, 0.65814, 0.67575, 0.71053, 0.78033, 0.94122, 1.3593", \
                        "0.68305, 0.69122, 0.70877, 0.74350, 0.81328, 0.97412, 1.3923", \
                        "0.76963, 0.77784, 0.79535, 0.83004, 0.89979, 1.0605, 1.4785", \
                        "0.97966, 0.98795, 1.0055, 1.0402, 1.1102, 1.2711, 1.6887", \
                        "1.4606, 1.4688, 1.4865, 1.5214, 1.5915, 1.7523, 2.1702");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065360, 0.075953, 0.094447, 0.14226, 0.31029, 0.79377, 2.0895", \
                        "0.065355, 0.075685, 0.094610, 0.14215, 0.31043, 0.79365, 2.0896", \
                        "0.065310, 0.075866, 0.094427, 0.14225, 0.31050, 0.79382, 2.0895", \
                        "0.065495, 0.075791, 0.094658, 0.14232, 0.31053, 0.79373, 2.0892", \
                        "0.065318, 0.075590, 0.094249, 0.14203, 0.31048, 0.79388, 2.0894", \
                        "0.064202, 0.074614, 0.093547, 0.14209, 0.31039, 0.79378, 2.0894", \
                        "0.067265, 0.076376, 0.093267, 0.14169, 0.31072, 0.79376, 2.0897");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031634, 0.037331, 0.050229, 0.079125, 0.15083, 0.35032, 0.90702", \
                        "0.031636, 0.037333, 0.050230, 0.079095, 0.15077, 0.35039, 0.90664", \
                        "0.031636, 0.037332, 0.050227, 0.079153, 0.15077, 0.35036, 0.90671", \
                        "0.031641, 0.037340, 0.050234, 0.079157, 0.15084, 0.35039, 0.90693", \
                        "0.031645, 0.037345, 0.050224, 0.079112, 0.15082, 0.35039, 0.90701", \
                        "0.031645, 0.037360, 0.050228, 0.079148, 0.15079, 0.35046, 0.90692", \
                        "0.031650, 0.037355, 0.050223, 0.079161, 0.15083, 0.35039, 0.90663");
                }
            }
        }
    }
}
