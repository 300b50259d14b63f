/* gatelabs standard cells at ff_n40C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_n40C_1v95_vddl1v60") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.031802;
        leakage_power () {
            value : 0.035824;
            when : "!A";
        }
        leakage_power () {
            value : 0.027780;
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
            capacitance : 0.0047153;
            rise_capacitance : 0.0047196;
            fall_capacitance : 0.0047109;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13936;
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
                    values ("0.040046, 0.047160, 0.065308, 0.11091, 0.22989, 0.54575, 1.3884", \
                        "0.045510, 0.052544, 0.070594, 0.11621, 0.23524, 0.55125, 1.3940", \
                        "0.057968, 0.064876, 0.082757, 0.12834, 0.24766, 0.56377, 1.4066", \
                        "0.080977, 0.087949, 0.10570, 0.15110, 0.27045, 0.58678, 1.4297", \
                        "0.12155, 0.12925, 0.14725, 0.19244, 0.31168, 0.62816, 1.4713", \
                        "0.19727, 0.20730, 0.22740, 0.27227, 0.39084, 0.70730, 1.5507", \
                        "0.35247, 0.36491, 0.38887, 0.43423, 0.55159, 0.86720, 1.7107");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19048, 0.19632, 0.20844, 0.23157, 0.27668, 0.37728, 0.63550", \
                        "0.19375, 0.19959, 0.21169, 0.23479, 0.27990, 0.38052, 0.63866", \
                        "0.20663, 0.21245, 0.22454, 0.24763, 0.29273, 0.39335, 0.65157", \
                        "0.24089, 0.24671, 0.25876, 0.28187, 0.32696, 0.42757, 0.68579", \
                        "0.31784, 0.32367, 0.33575, 0.35880, 0.40391, 0.50455, 0.76269", \
                        "0.45710, 0.46295, 0.47506, 0.49823, 0.54349, 0.64420, 0.90234", \
                        "0.70473, 0.71056, 0.72263, 0.74574, 0.79090, 0.89162, 1.1503");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020948, 0.030002, 0.053646, 0.11644, 0.28548, 0.73782, 1.9462", \
                        "0.020955, 0.029995, 0.053656, 0.11654, 0.28577, 0.73791, 1.9462", \
                        "0.021100, 0.030052, 0.053653, 0.11648, 0.28549, 0.73804, 1.9462", \
                        "0.022809, 0.031145, 0.054103, 0.11658, 0.28570, 0.73813, 1.9464", \
                        "0.028200, 0.035342, 0.056052, 0.11721, 0.28572, 0.73815, 1.9463", \
                        "0.039465, 0.045683, 0.062486, 0.11837, 0.28589, 0.73815, 1.9464", \
                        "0.052014, 0.058986, 0.072738, 0.12177, 0.28623, 0.73828, 1.9467");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021667, 0.025480, 0.033750, 0.051731, 0.095106, 0.21389, 0.54831", \
                        "0.021667, 0.025496, 0.033762, 0.051721, 0.095102, 0.21389, 0.54833", \
                        "0.021667, 0.025490, 0.033770, 0.051768, 0.095105, 0.21389, 0.54834", \
                        "0.021669, 0.025497, 0.033746, 0.051742, 0.095120, 0.21389, 0.54832", \
                        "0.021659, 0.025494, 0.033751, 0.051755, 0.095120, 0.21392, 0.54829", \
                        "0.021763, 0.025619, 0.033942, 0.051983, 0.095425, 0.21405, 0.54834", \
                        "0.021730, 0.025546, 0.033845, 0.051876, 0.095248, 0.21424, 0.54897");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028776, 0.030502, 0.034997, 0.046603, 0.076998, 0.15783, 0.37345", \
                        "0.028873, 0.030577, 0.035041, 0.046655, 0.077073, 0.15792, 0.37356", \
                        "0.029351, 0.031024, 0.035451, 0.047050, 0.077531, 0.15845, 0.37411", \
                        "0.031183, 0.032822, 0.037176, 0.048726, 0.079250, 0.16022, 0.37595", \
                        "0.035768, 0.037344, 0.041613, 0.053072, 0.083554, 0.16457, 0.38035", \
                        "0.046267, 0.047750, 0.051891, 0.063194, 0.093556, 0.17454, 0.39040", \
                        "0.069295, 0.070684, 0.074685, 0.085780, 0.11589, 0.19669, 0.41254");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046410, 0.044887, 0.040838, 0.029832, -0.00017091, -0.080826, -0.29643", \
                        "0.045377, 0.043853, 0.039795, 0.028779, -0.0012337, -0.081885, -0.29739", \
                        "0.044602, 0.043077, 0.039011, 0.027973, -0.0020366, -0.082665, -0.29823", \
                        "0.044046, 0.042522, 0.038461, 0.027416, -0.0025957, -0.083240, -0.29881", \
                        "0.044795, 0.043261, 0.039193, 0.028141, -0.0018620, -0.082500, -0.29806", \
                        "0.046942, 0.045422, 0.041346, 0.030291, 0.00027830, -0.080357, -0.29591", \
                        "0.051437, 0.049906, 0.045824, 0.034769, 0.0047733, -0.075864, -0.29142");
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
                    values ("0.040046, 0.047160, 0.065308, 0.11091, 0.22989, 0.54575, 1.3884", \
                        "0.045510, 0.052544, 0.070594, 0.11621, 0.23524, 0.55125, 1.3940", \
                        "0.057968, 0.064876, 0.082757, 0.12834, 0.24766, 0.56377, 1.4066", \
                        "0.080977, 0.087949, 0.10570, 0.15110, 0.27045, 0.58678, 1.4297", \
                        "0.12155, 0.12925, 0.14725, 0.19244, 0.31168, 0.62816, 1.4713", \
                        "0.19727, 0.20730, 0.22740, 0.27227, 0.39084, 0.70730, 1.5507", \
                        "0.35247, 0.36491, 0.38887, 0.43423, 0.55159, 0.86720, 1.7107");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19048, 0.19632, 0.20844, 0.23157, 0.27668, 0.37728, 0.63550", \
                        "0.19375, 0.19959, 0.21169, 0.23479, 0.27990, 0.38052, 0.63866", \
                        "0.20663, 0.21245, 0.22454, 0.24763, 0.29273, 0.39335, 0.65157", \
                        "0.24089, 0.24671, 0.25876, 0.28187, 0.32696, 0.42757, 0.68579", \
                        "0.31784, 0.32367, 0.33575, 0.35880, 0.40391, 0.50455, 0.76269", \
                        "0.45710, 0.46295, 0.47506, 0.49823, 0.54349, 0.64420, 0.90234", \
                        "0.70473, 0.71056, 0.72263, 0.74574, 0.79090, 0.89162, 1.1503");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020948, 0.030002, 0.053646, 0.11644, 0.28548, 0.73782, 1.9462", \
                        "0.020955, 0.029995, 0.053656, 0.11654, 0.28577, 0.73791, 1.9462", \
                        "0.021100, 0.030052, 0.053653, 0.11648, 0.28549, 0.73804, 1.9462", \
                        "0.022809, 0.031145, 0.054103, 0.11658, 0.28570, 0.73813, 1.9464", \
                        "0.028200, 0.035342, 0.056052, 0.11721, 0.28572, 0.73815, 1.9463", \
                        "0.039465, 0.045683, 0.062486, 0.11837, 0.28589, 0.73815, 1.9464", \
                        "0.052014, 0.058986, 0.072738, 0.12177, 0.28623, 0.73828, 1.9467");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021667, 0.025480, 0.033750, 0.051731, 0.095106, 0.21389, 0.54831", \
                        "0.021667, 0.025496, 0.033762, 0.051721, 0.095102, 0.21389, 0.54833", \
                        "0.021667, 0.025490, 0.033770, 0.051768, 0.095105, 0.21389, 0.54834", \
                        "0.021669, 0.025497, 0.033746, 0.051742, 0.095120, 0.21389, 0.54832", \
                        "0.021659, 0.025494, 0.033751, 0.051755, 0.095120, 0.21392, 0.54829", \
                        "0.021763, 0.025619, 0.033942, 0.051983, 0.095425, 0.21405, 0.54834", \
                        "0.021730, 0.025546, 0.033845, 0.051876, 0.095248, 0.21424, 0.54897");
                }
            }
        }
    }
}
