/* gatelabs standard cells at ff_027C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_027C_1v95_vddl1v60") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.037263;
        leakage_power () {
            value : 0.041160;
            when : "!A";
        }
        leakage_power () {
            value : 0.033366;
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
            capacitance : 0.0048437;
            rise_capacitance : 0.0048440;
            fall_capacitance : 0.0048435;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13124;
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
                    values ("0.047953, 0.055629, 0.074640, 0.12157, 0.24390, 0.56886, 1.4359", \
                        "0.053222, 0.060849, 0.079820, 0.12682, 0.24923, 0.57421, 1.4413", \
                        "0.065363, 0.072857, 0.091656, 0.13873, 0.26139, 0.58652, 1.4537", \
                        "0.088195, 0.095724, 0.11442, 0.16129, 0.28415, 0.60948, 1.4767", \
                        "0.12771, 0.13578, 0.15466, 0.20130, 0.32395, 0.64951, 1.5170", \
                        "0.19856, 0.20831, 0.22854, 0.27459, 0.39637, 0.72170, 1.5894", \
                        "0.33157, 0.34270, 0.36551, 0.41162, 0.53182, 0.85594, 1.7233");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19263, 0.19869, 0.21186, 0.23819, 0.29152, 0.41447, 0.73394", \
                        "0.19488, 0.20094, 0.21410, 0.24041, 0.29373, 0.41668, 0.73625", \
                        "0.20546, 0.21151, 0.22465, 0.25093, 0.30425, 0.42717, 0.74660", \
                        "0.23522, 0.24127, 0.25443, 0.28069, 0.33399, 0.45693, 0.77639", \
                        "0.29374, 0.29977, 0.31288, 0.33913, 0.39242, 0.51541, 0.83500", \
                        "0.38604, 0.39209, 0.40528, 0.43165, 0.48521, 0.60861, 0.92828", \
                        "0.53480, 0.54087, 0.55406, 0.58037, 0.63384, 0.75715, 1.0773");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026374, 0.035580, 0.059632, 0.12447, 0.29978, 0.76918, 2.0227", \
                        "0.026403, 0.035594, 0.059677, 0.12461, 0.29976, 0.76897, 2.0224", \
                        "0.026528, 0.035682, 0.059699, 0.12449, 0.29997, 0.76909, 2.0228", \
                        "0.028422, 0.037081, 0.060361, 0.12461, 0.29994, 0.76917, 2.0227", \
                        "0.033898, 0.041458, 0.062672, 0.12532, 0.30017, 0.76911, 2.0228", \
                        "0.043790, 0.050702, 0.068817, 0.12684, 0.30030, 0.76955, 2.0224", \
                        "0.053281, 0.060701, 0.077411, 0.13006, 0.30069, 0.76962, 2.0232");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026067, 0.030320, 0.040194, 0.062743, 0.11923, 0.27558, 0.71069", \
                        "0.026079, 0.030327, 0.040174, 0.062750, 0.11925, 0.27580, 0.71048", \
                        "0.026069, 0.030312, 0.040169, 0.062746, 0.11928, 0.27582, 0.71042", \
                        "0.026050, 0.030321, 0.040163, 0.062755, 0.11929, 0.27570, 0.71048", \
                        "0.025994, 0.030257, 0.040125, 0.062735, 0.11928, 0.27558, 0.71041", \
                        "0.026218, 0.030491, 0.040407, 0.063068, 0.11979, 0.27629, 0.71047", \
                        "0.026209, 0.030452, 0.040367, 0.063007, 0.11960, 0.27626, 0.71114");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026372, 0.028093, 0.032566, 0.044118, 0.074461, 0.15527, 0.37088", \
                        "0.026414, 0.028120, 0.032583, 0.044153, 0.074519, 0.15534, 0.37095", \
                        "0.026950, 0.028615, 0.033034, 0.044624, 0.075058, 0.15592, 0.37156", \
                        "0.028864, 0.030473, 0.034811, 0.046349, 0.076820, 0.15776, 0.37343", \
                        "0.033531, 0.035067, 0.039282, 0.050683, 0.081111, 0.16210, 0.37783", \
                        "0.043928, 0.045382, 0.049438, 0.060609, 0.090830, 0.17173, 0.38751", \
                        "0.065623, 0.066983, 0.070889, 0.081781, 0.11161, 0.19219, 0.40787");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044202, 0.042610, 0.038470, 0.027374, -0.0026763, -0.083344, -0.29892", \
                        "0.043206, 0.041619, 0.037467, 0.026365, -0.0036894, -0.084355, -0.29992", \
                        "0.042333, 0.040742, 0.036591, 0.025474, -0.0045881, -0.085251, -0.30082", \
                        "0.041936, 0.040344, 0.036189, 0.025068, -0.0049962, -0.085655, -0.30123", \
                        "0.042860, 0.041270, 0.037107, 0.025978, -0.0040812, -0.084734, -0.30030", \
                        "0.044942, 0.043340, 0.039176, 0.028032, -0.0020271, -0.082680, -0.29822", \
                        "0.049105, 0.047512, 0.043344, 0.032186, 0.0021319, -0.078511, -0.29406");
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
                    values ("0.047953, 0.055629, 0.074640, 0.12157, 0.24390, 0.56886, 1.4359", \
                        "0.053222, 0.060849, 0.079820, 0.12682, 0.24923, 0.57421, 1.4413", \
                        "0.065363, 0.072857, 0.091656, 0.13873, 0.26139, 0.58652, 1.4537", \
                        "0.088195, 0.095724, 0.11442, 0.16129, 0.28415, 0.60948, 1.4767", \
                        "0.12771, 0.13578, 0.15466, 0.20130, 0.32395, 0.64951, 1.5170", \
                        "0.19856, 0.20831, 0.22854, 0.27459, 0.39637, 0.72170, 1.5894", \
                        "0.33157, 0.34270, 0.36551, 0.41162, 0.53182, 0.85594, 1.7233");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19263, 0.19869, 0.21186, 0.23819, 0.29152, 0.41447, 0.73394", \
                        "0.19488, 0.20094, 0.21410, 0.24041, 0.29373, 0.41668, 0.73625", \
                        "0.20546, 0.21151, 0.22465, 0.25093, 0.30425, 0.42717, 0.74660", \
                        "0.23522, 0.24127, 0.25443, 0.28069, 0.33399, 0.45693, 0.77639", \
                        "0.29374, 0.29977, 0.31288, 0.33913, 0.39242, 0.51541, 0.83500", \
                        "0.38604, 0.39209, 0.40528, 0.43165, 0.48521, 0.60861, 0.92828", \
                        "0.53480, 0.54087, 0.55406, 0.58037, 0.63384, 0.75715, 1.0773");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026374, 0.035580, 0.059632, 0.12447, 0.29978, 0.76918, 2.0227", \
                        "0.026403, 0.035594, 0.059677, 0.12461, 0.29976, 0.76897, 2.0224", \
                        "0.026528, 0.035682, 0.059699, 0.12449, 0.29997, 0.76909, 2.0228", \
                        "0.028422, 0.037081, 0.060361, 0.12461, 0.29994, 0.76917, 2.0227", \
                        "0.033898, 0.041458, 0.062672, 0.12532, 0.30017, 0.76911, 2.0228", \
                        "0.043790, 0.050702, 0.068817, 0.12684, 0.30030, 0.76955, 2.0224", \
                        "0.053281, 0.060701, 0.077411, 0.13006, 0.30069, 0.76962, 2.0232");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026067, 0.030320, 0.040194, 0.062743, 0.11923, 0.27558, 0.71069", \
                        "0.026079, 0.030327, 0.040174, 0.062750, 0.11925, 0.27580, 0.71048", \
                        "0.026069, 0.030312, 0.040169, 0.062746, 0.11928, 0.27582, 0.71042", \
                        "0.026050, 0.030321, 0.040163, 0.062755, 0.11929, 0.27570, 0.71048", \
                        "0.025994, 0.030257, 0.040125, 0.062735, 0.11928, 0.27558, 0.71041", \
                        "0.026218, 0.030491, 0.040407, 0.063068, 0.11979, 0.27629, 0.71047", \
                        "0.026209, 0.030452, 0.040367, 0.063007, 0.11960, 0.27626, 0.71114");
                }
            }
        }
    }
}
