/* gatelabs standard cells at tt_n40C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_n40C_1v80_vddl1v20") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
        cell_leakage_power : 0.021635;
        leakage_power () {
            value : 0.021088;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.021088;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.021696;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.022670;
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
            capacitance : 0.0044095;
            rise_capacitance : 0.0044078;
            fall_capacitance : 0.0044112;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022275;
            rise_capacitance : 0.0022234;
            fall_capacitance : 0.0022316;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.049199;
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
                    values ("0.13324, 0.15180, 0.20040, 0.32741, 0.66058, 1.5456, 3.9068", \
                        "0.14067, 0.15923, 0.20784, 0.33489, 0.66812, 1.5532, 3.9143", \
                        "0.15803, 0.17655, 0.22501, 0.35205, 0.68544, 1.5706, 3.9318", \
                        "0.19932, 0.21766, 0.26580, 0.39252, 0.72624, 1.6120, 3.9734", \
                        "0.29898, 0.31718, 0.36500, 0.49145, 0.82523, 1.7117, 4.0737", \
                        "0.52238, 0.54043, 0.58788, 0.71372, 1.0471, 1.9339, 4.2967", \
                        "1.0018, 1.0199, 1.0670, 1.1923, 1.5249, 2.4112, 4.7745");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.61120, 0.61824, 0.63348, 0.66412, 0.72655, 0.86927, 1.2379", \
                        "0.61537, 0.62251, 0.63776, 0.66839, 0.73085, 0.87359, 1.2422", \
                        "0.63013, 0.63716, 0.65234, 0.68305, 0.74547, 0.88823, 1.2568", \
                        "0.67198, 0.67909, 0.69438, 0.72505, 0.78740, 0.93012, 1.2987", \
                        "0.77851, 0.78555, 0.80076, 0.83124, 0.89357, 1.0363, 1.4048", \
                        "1.0311, 1.0382, 1.0534, 1.0839, 1.1462, 1.2887, 1.6570", \
                        "1.6208, 1.6277, 1.6429, 1.6735, 1.7358, 1.8785, 2.2469");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081839, 0.10513, 0.16753, 0.33514, 0.78204, 1.9760, 5.1645", \
                        "0.081890, 0.10511, 0.16762, 0.33516, 0.78203, 1.9760, 5.1646", \
                        "0.081878, 0.10507, 0.16745, 0.33521, 0.78205, 1.9760, 5.1645", \
                        "0.081754, 0.10507, 0.16746, 0.33513, 0.78210, 1.9760, 5.1646", \
                        "0.082023, 0.10522, 0.16772, 0.33514, 0.78207, 1.9760, 5.1647", \
                        "0.084125, 0.10642, 0.16811, 0.33524, 0.78209, 1.9761, 5.1646", \
                        "0.090860, 0.11059, 0.16901, 0.33589, 0.78242, 1.9762, 5.1647");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034605, 0.038966, 0.049540, 0.074957, 0.13847, 0.31255, 0.79722", \
                        "0.034571, 0.038981, 0.049600, 0.074981, 0.13854, 0.31255, 0.79703", \
                        "0.034670, 0.038894, 0.049550, 0.075007, 0.13855, 0.31255, 0.79723", \
                        "0.034551, 0.038998, 0.049594, 0.074992, 0.13855, 0.31250, 0.79724", \
                        "0.034654, 0.038985, 0.049619, 0.075021, 0.13851, 0.31246, 0.79725", \
                        "0.034530, 0.038960, 0.049578, 0.075011, 0.13856, 0.31257, 0.79725", \
                        "0.034639, 0.038990, 0.049596, 0.075037, 0.13856, 0.31254, 0.79698");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026252, 0.027671, 0.031430, 0.041269, 0.067188, 0.13588, 0.31574", \
                        "0.026183, 0.027602, 0.031360, 0.041205, 0.067126, 0.13582, 0.31568", \
                        "0.026221, 0.027639, 0.031387, 0.041230, 0.067164, 0.13587, 0.31575", \
                        "0.026831, 0.028236, 0.031955, 0.041771, 0.067730, 0.13648, 0.31641", \
                        "0.029815, 0.031202, 0.034898, 0.044690, 0.070659, 0.13948, 0.31953", \
                        "0.037825, 0.039195, 0.042864, 0.052607, 0.078561, 0.14745, 0.32769", \
                        "0.054651, 0.056015, 0.059649, 0.069347, 0.095230, 0.16411, 0.34481");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040768, 0.039529, 0.036158, 0.026800, 0.0012412, -0.067503, -0.25122", \
                        "0.040245, 0.039021, 0.035654, 0.026299, 0.00072752, -0.068008, -0.25172", \
                        "0.039593, 0.038361, 0.034973, 0.025636, 0.000063528, -0.068669, -0.25237", \
                        "0.038973, 0.037739, 0.034360, 0.025006, -0.00057781, -0.069311, -0.25300", \
                        "0.038519, 0.037286, 0.033904, 0.024522, -0.0010508, -0.069782, -0.25348", \
                        "0.038190, 0.036946, 0.033548, 0.024171, -0.0014038, -0.070138, -0.25383", \
                        "0.037911, 0.036667, 0.033271, 0.023888, -0.0016989, -0.070409, -0.25410");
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
                    values ("0.13324, 0.15180, 0.20040, 0.32741, 0.66058, 1.5456, 3.9068", \
                        "0.14067, 0.15923, 0.20784, 0.33489, 0.66812, 1.5532, 3.9143", \
                        "0.15803, 0.17655, 0.22501, 0.35205, 0.68544, 1.5706, 3.9318", \
                        "0.19932, 0.21766, 0.26580, 0.39252, 0.72624, 1.6120, 3.9734", \
                        "0.29898, 0.31718, 0.36500, 0.49145, 0.82523, 1.7117, 4.0737", \
                        "0.52238, 0.54043, 0.58788, 0.71372, 1.0471, 1.9339, 4.2967", \
                        "1.0018, 1.0199, 1.0670, 1.1923, 1.5249, 2.4112, 4.7745");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.61120, 0.61824, 0.63348, 0.66412, 0.72655, 0.86927, 1.2379", \
                        "0.61537, 0.62251, 0.63776, 0.66839, 0.73085, 0.87359, 1.2422", \
                        "0.63013, 0.63716, 0.65234, 0.68305, 0.74547, 0.88823, 1.2568", \
                        "0.67198, 0.67909, 0.69438, 0.72505, 0.78740, 0.93012, 1.2987", \
                        "0.77851, 0.78555, 0.80076, 0.83124, 0.89357, 1.0363, 1.4048", \
                        "1.0311, 1.0382, 1.0534, 1.0839, 1.1462, 1.2887, 1.6570", \
                        "1.6208, 1.6277, 1.6429, 1.6735, 1.7358, 1.8785, 2.2469");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081839, 0.10513, 0.16753, 0.33514, 0.78204, 1.9760, 5.1645", \
                        "0.081890, 0.10511, 0.16762, 0.33516, 0.78203, 1.9760, 5.1646", \
                        "0.081878, 0.10507, 0.16745, 0.33521, 0.78205, 1.9760, 5.1645", \
                        "0.081754, 0.10507, 0.16746, 0.33513, 0.78210, 1.9760, 5.1646", \
                        "0.082023, 0.10522, 0.16772, 0.33514, 0.78207, 1.9760, 5.1647", \
                        "0.084125, 0.10642, 0.16811, 0.33524, 0.78209, 1.9761, 5.1646", \
                        "0.090860, 0.11059, 0.16901, 0.33589, 0.78242, 1.9762, 5.1647");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034605, 0.038966, 0.049540, 0.074957, 0.13847, 0.31255, 0.79722", \
                        "0.034571, 0.038981, 0.049600, 0.074981, 0.13854, 0.31255, 0.79703", \
                        "0.034670, 0.038894, 0.049550, 0.075007, 0.13855, 0.31255, 0.79723", \
                        "0.034551, 0.038998, 0.049594, 0.074992, 0.13855, 0.31250, 0.79724", \
                        "0.034654, 0.038985, 0.049619, 0.075021, 0.13851, 0.31246, 0.79725", \
                        "0.034530, 0.038960, 0.049578, 0.075011, 0.13856, 0.31257, 0.79725", \
                        "0.034639, 0.038990, 0.049596, 0.075037, 0.13856, 0.31254, 0.79698");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092184, 0.11068, 0.15863, 0.28407, 0.61604, 1.5005, 3.8613", \
                        "0.096809, 0.11519, 0.16347, 0.28958, 0.62216, 1.5070, 3.8680", \
                        "0.11030, 0.12852, 0.17646, 0.30283, 0.63618, 1.5216, 3.8830", \
                        "0.14149, 0.15949, 0.20697, 0.33281, 0.66641, 1.5527, 3.9146", \
                        "0.20844, 0.22858, 0.27683, 0.40222, 0.73534, 1.6220, 3.9848", \
                        "0.33488, 0.36243, 0.42525, 0.56272, 0.89601, 1.7825, 4.1460", \
                        "0.56341, 0.60773, 0.70345, 0.89217, 1.2661, 2.1544, 4.5183");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018462, 0.021609, 0.029554, 0.049690, 0.10214, 0.24121, 0.61155", \
                        "0.023633, 0.026686, 0.034558, 0.054695, 0.10717, 0.24625, 0.61660", \
                        "0.034614, 0.038309, 0.046564, 0.066496, 0.11896, 0.25804, 0.62835", \
                        "0.050124, 0.055827, 0.068479, 0.093760, 0.14636, 0.28531, 0.65557", \
                        "0.069332, 0.078254, 0.098134, 0.13748, 0.20839, 0.34838, 0.71828", \
                        "0.085689, 0.10003, 0.13186, 0.19437, 0.30549, 0.49241, 0.86339", \
                        "0.074926, 0.098754, 0.15121, 0.25312, 0.43087, 0.72379, 1.1994");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080530, 0.10420, 0.16721, 0.33487, 0.78197, 1.9760, 5.1646", \
                        "0.080473, 0.10420, 0.16731, 0.33489, 0.78207, 1.9761, 5.1646", \
                        "0.080494, 0.10417, 0.16725, 0.33493, 0.78201, 1.9761, 5.1647", \
                        "0.080711, 0.10418, 0.16725, 0.33491, 0.78207, 1.9761, 5.1645", \
                        "0.093707, 0.11419, 0.17167, 0.33489, 0.78204, 1.9760, 5.1646", \
                        "0.13166, 0.15332, 0.20793, 0.35252, 0.78208, 1.9761, 5.1645", \
                        "0.21444, 0.24045, 0.30203, 0.44640, 0.82596, 1.9762, 5.1647");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014893, 0.018636, 0.028370, 0.054269, 0.12358, 0.30836, 0.80035", \
                        "0.015057, 0.018560, 0.028217, 0.054297, 0.12364, 0.30844, 0.80058", \
                        "0.020419, 0.023071, 0.030802, 0.054643, 0.12371, 0.30843, 0.80052", \
                        "0.032227, 0.036134, 0.044989, 0.064311, 0.12500, 0.30845, 0.80045", \
                        "0.053567, 0.059338, 0.072430, 0.098620, 0.15010, 0.31110, 0.80040", \
                        "0.092095, 0.10152, 0.12130, 0.15979, 0.23021, 0.36557, 0.80362", \
                        "0.16426, 0.17954, 0.21076, 0.26977, 0.37406, 0.55537, 0.91515");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011207, 0.012631, 0.016341, 0.026077, 0.051894, 0.12055, 0.30047", \
                        "0.011024, 0.012449, 0.016181, 0.025972, 0.051842, 0.12053, 0.30046", \
                        "0.010891, 0.012288, 0.015997, 0.025808, 0.051741, 0.12048, 0.30047", \
                        "0.010795, 0.012180, 0.015857, 0.025625, 0.051580, 0.12040, 0.30047", \
                        "0.010738, 0.012110, 0.015764, 0.025488, 0.051396, 0.12025, 0.30051", \
                        "0.010693, 0.012061, 0.015706, 0.025397, 0.051259, 0.12009, 0.30063", \
                        "0.010670, 0.012035, 0.015668, 0.025347, 0.051175, 0.11999, 0.30098");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00039609, -0.00095312, -0.0045605, -0.014201, -0.039953, -0.10873, -0.29240", \
                        "0.00030716, -0.0010355, -0.0046335, -0.014266, -0.040012, -0.10879, -0.29246", \
                        "0.00018373, -0.0011467, -0.0047237, -0.014333, -0.040065, -0.10883, -0.29250", \
                        "0.000019552, -0.0012991, -0.0048480, -0.014419, -0.040117, -0.10886, -0.29253", \
                        "-0.00014971, -0.0014674, -0.0050070, -0.014542, -0.040192, -0.10890, -0.29255", \
                        "-0.00022362, -0.0015582, -0.0051277, -0.014676, -0.040294, -0.10896, -0.29258", \
                        "-0.00010537, -0.0014652, -0.0050847, -0.014713, -0.040386, -0.10904, -0.29262");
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
                    values ("0.092184, 0.11068, 0.15863, 0.28407, 0.61604, 1.5005, 3.8613", \
                        "0.096809, 0.11519, 0.16347, 0.28958, 0.62216, 1.5070, 3.8680", \
                        "0.11030, 0.12852, 0.17646, 0.30283, 0.63618, 1.5216, 3.8830", \
                        "0.14149, 0.15949, 0.20697, 0.33281, 0.66641, 1.5527, 3.9146", \
                        "0.20844, 0.22858, 0.27683, 0.40222, 0.73534, 1.6220, 3.9848", \
                        "0.33488, 0.36243, 0.42525, 0.56272, 0.89601, 1.7825, 4.1460", \
                        "0.56341, 0.60773, 0.70345, 0.89217, 1.2661, 2.1544, 4.5183");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018462, 0.021609, 0.029554, 0.049690, 0.10214, 0.24121, 0.61155", \
                        "0.023633, 0.026686, 0.034558, 0.054695, 0.10717, 0.24625, 0.61660", \
                        "0.034614, 0.038309, 0.046564, 0.066496, 0.11896, 0.25804, 0.62835", \
                        "0.050124, 0.055827, 0.068479, 0.093760, 0.14636, 0.28531, 0.65557", \
                        "0.069332, 0.078254, 0.098134, 0.13748, 0.20839, 0.34838, 0.71828", \
                        "0.085689, 0.10003, 0.13186, 0.19437, 0.30549, 0.49241, 0.86339", \
                        "0.074926, 0.098754, 0.15121, 0.25312, 0.43087, 0.72379, 1.1994");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080530, 0.10420, 0.16721, 0.33487, 0.78197, 1.9760, 5.1646", \
                        "0.080473, 0.10420, 0.16731, 0.33489, 0.78207, 1.9761, 5.1646", \
                        "0.080494, 0.10417, 0.16725, 0.33493, 0.78201, 1.9761, 5.1647", \
                        "0.080711, 0.10418, 0.16725, 0.33491, 0.78207, 1.9761, 5.1645", \
                        "0.093707, 0.11419, 0.17167, 0.33489, 0.78204, 1.9760, 5.1646", \
                        "0.13166, 0.15332, 0.20793, 0.35252, 0.78208, 1.9761, 5.1645", \
                        "0.21444, 0.24045, 0.30203, 0.44640, 0.82596, 1.9762, 5.1647");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014893, 0.018636, 0.028370, 0.054269, 0.12358, 0.30836, 0.80035", \
                        "0.015057, 0.018560, 0.028217, 0.054297, 0.12364, 0.30844, 0.80058", \
                        "0.020419, 0.023071, 0.030802, 0.054643, 0.12371, 0.30843, 0.80052", \
                        "0.032227, 0.036134, 0.044989, 0.064311, 0.12500, 0.30845, 0.80045", \
                        "0.053567, 0.059338, 0.072430, 0.098620, 0.15010, 0.31110, 0.80040", \
                        "0.092095, 0.10152, 0.12130, 0.15979, 0.23021, 0.36557, 0.80362", \
                        "0.16426, 0.17954, 0.21076, 0.26977, 0.37406, 0.55537, 0.91515");
                }
            }
        }
    }
}
