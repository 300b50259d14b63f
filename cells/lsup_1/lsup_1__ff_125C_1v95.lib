/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_125C_1v95") {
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
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 2.7663;
        leakage_power () {
            value : 2.7109;
            when : "!A";
        }
        leakage_power () {
            value : 2.8217;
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
            capacitance : 0.0050073;
            rise_capacitance : 0.0050062;
            fall_capacitance : 0.0050083;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14599;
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
                    values ("0.037274, 0.044355, 0.062245, 0.10686, 0.22248, 0.52966, 1.3495", \
                        "0.041232, 0.048197, 0.066007, 0.11071, 0.22653, 0.53382, 1.3536", \
                        "0.048335, 0.055163, 0.072751, 0.11741, 0.23344, 0.54088, 1.3607", \
                        "0.056694, 0.063662, 0.081243, 0.12583, 0.24182, 0.54940, 1.3694", \
                        "0.063184, 0.070969, 0.089023, 0.13328, 0.24901, 0.55660, 1.3766", \
                        "0.059134, 0.068732, 0.089452, 0.13381, 0.24808, 0.55505, 1.3750", \
                        "0.027243, 0.038565, 0.063581, 0.11074, 0.22237, 0.52666, 1.3453");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16400, 0.17005, 0.18318, 0.20969, 0.26367, 0.38835, 0.71364", \
                        "0.16403, 0.17006, 0.18317, 0.20965, 0.26361, 0.38830, 0.71352", \
                        "0.17122, 0.17726, 0.19033, 0.21680, 0.27074, 0.39545, 0.72067", \
                        "0.18870, 0.19472, 0.20780, 0.23425, 0.28819, 0.41289, 0.73825", \
                        "0.21563, 0.22172, 0.23493, 0.26154, 0.31559, 0.44035, 0.76567", \
                        "0.26468, 0.27077, 0.28399, 0.31070, 0.36514, 0.49065, 0.81643", \
                        "0.37138, 0.37805, 0.39244, 0.42161, 0.48038, 0.61068, 0.93818");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021146, 0.029849, 0.052587, 0.11246, 0.27356, 0.70489, 1.8576", \
                        "0.021195, 0.029890, 0.052604, 0.11249, 0.27358, 0.70516, 1.8579", \
                        "0.021913, 0.030294, 0.052722, 0.11244, 0.27345, 0.70513, 1.8575", \
                        "0.024164, 0.032086, 0.053885, 0.11298, 0.27357, 0.70504, 1.8575", \
                        "0.029794, 0.037150, 0.056981, 0.11397, 0.27376, 0.70499, 1.8580", \
                        "0.039462, 0.047553, 0.065766, 0.11723, 0.27435, 0.70529, 1.8581", \
                        "0.054282, 0.063638, 0.082272, 0.12691, 0.27496, 0.70598, 1.8587");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024102, 0.028430, 0.038447, 0.061273, 0.11769, 0.27453, 0.71157", \
                        "0.024105, 0.028421, 0.038450, 0.061297, 0.11774, 0.27454, 0.71175", \
                        "0.024118, 0.028421, 0.038455, 0.061306, 0.11775, 0.27458, 0.71179", \
                        "0.024115, 0.028425, 0.038463, 0.061311, 0.11771, 0.27450, 0.71162", \
                        "0.024512, 0.028868, 0.038910, 0.061716, 0.11796, 0.27463, 0.71185", \
                        "0.024668, 0.029009, 0.039127, 0.062099, 0.11871, 0.27581, 0.71233", \
                        "0.028389, 0.033118, 0.043929, 0.068424, 0.12684, 0.28227, 0.71493");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030253, 0.031985, 0.036467, 0.048051, 0.078416, 0.15922, 0.37485", \
                        "0.030285, 0.031990, 0.036451, 0.048053, 0.078466, 0.15930, 0.37494", \
                        "0.031013, 0.032668, 0.037066, 0.048664, 0.079121, 0.16001, 0.37567", \
                        "0.033914, 0.035496, 0.039777, 0.051278, 0.081761, 0.16269, 0.37842", \
                        "0.042066, 0.043552, 0.047682, 0.058967, 0.089312, 0.17026, 0.38599", \
                        "0.061820, 0.063170, 0.067061, 0.078045, 0.10803, 0.18878, 0.40449", \
                        "0.10717, 0.10831, 0.11186, 0.12230, 0.15158, 0.23161, 0.44708");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055876, 0.054149, 0.049795, 0.038520, 0.0083690, -0.072333, -0.28792", \
                        "0.054437, 0.052689, 0.048333, 0.037036, 0.0068899, -0.073825, -0.28941", \
                        "0.053750, 0.052010, 0.047637, 0.036331, 0.0061735, -0.074533, -0.29010", \
                        "0.054865, 0.053116, 0.048738, 0.037432, 0.0072553, -0.073443, -0.28902", \
                        "0.058033, 0.056281, 0.051879, 0.040540, 0.010374, -0.070278, -0.28584", \
                        "0.067631, 0.065880, 0.061462, 0.050105, 0.019930, -0.060753, -0.27622", \
                        "0.099282, 0.097471, 0.092910, 0.081415, 0.051171, -0.029528, -0.24508");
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
                    values ("0.037274, 0.044355, 0.062245, 0.10686, 0.22248, 0.52966, 1.3495", \
                        "0.041232, 0.048197, 0.066007, 0.11071, 0.22653, 0.53382, 1.3536", \
                        "0.048335, 0.055163, 0.072751, 0.11741, 0.23344, 0.54088, 1.3607", \
                        "0.056694, 0.063662, 0.081243, 0.12583, 0.24182, 0.54940, 1.3694", \
                        "0.063184, 0.070969, 0.089023, 0.13328, 0.24901, 0.55660, 1.3766", \
                        "0.059134, 0.068732, 0.089452, 0.13381, 0.24808, 0.55505, 1.3750", \
                        "0.027243, 0.038565, 0.063581, 0.11074, 0.22237, 0.52666, 1.3453");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16400, 0.17005, 0.18318, 0.20969, 0.26367, 0.38835, 0.71364", \
                        "0.16403, 0.17006, 0.18317, 0.20965, 0.26361, 0.38830, 0.71352", \
                        "0.17122, 0.17726, 0.19033, 0.21680, 0.27074, 0.39545, 0.72067", \
                        "0.18870, 0.19472, 0.20780, 0.23425, 0.28819, 0.41289, 0.73825", \
                        "0.21563, 0.22172, 0.23493, 0.26154, 0.31559, 0.44035, 0.76567", \
                        "0.26468, 0.27077, 0.28399, 0.31070, 0.36514, 0.49065, 0.81643", \
                        "0.37138, 0.37805, 0.39244, 0.42161, 0.48038, 0.61068, 0.93818");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021146, 0.029849, 0.052587, 0.11246, 0.27356, 0.70489, 1.8576", \
                        "0.021195, 0.029890, 0.052604, 0.11249, 0.27358, 0.70516, 1.8579", \
                        "0.021913, 0.030294, 0.052722, 0.11244, 0.27345, 0.70513, 1.8575", \
                        "0.024164, 0.032086, 0.053885, 0.11298, 0.27357, 0.70504, 1.8575", \
                        "0.029794, 0.037150, 0.056981, 0.11397, 0.27376, 0.70499, 1.8580", \
                        "0.039462, 0.047553, 0.065766, 0.11723, 0.27435, 0.70529, 1.8581", \
                        "0.054282, 0.063638, 0.082272, 0.12691, 0.27496, 0.70598, 1.8587");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024102, 0.028430, 0.038447, 0.061273, 0.11769, 0.27453, 0.71157", \
                        "0.024105, 0.028421, 0.038450, 0.061297, 0.11774, 0.27454, 0.71175", \
                        "0.024118, 0.028421, 0.038455, 0.061306, 0.11775, 0.27458, 0.71179", \
                        "0.024115, 0.028425, 0.038463, 0.061311, 0.11771, 0.27450, 0.71162", \
                        "0.024512, 0.028868, 0.038910, 0.061716, 0.11796, 0.27463, 0.71185", \
                        "0.024668, 0.029009, 0.039127, 0.062099, 0.11871, 0.27581, 0.71233", \
                        "0.028389, 0.033118, 0.043929, 0.068424, 0.12684, 0.28227, 0.71493");
                }
            }
        }
    }
}
