/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__tt_n40C_1v80") {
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
    operating_conditions ("tt_n40C_1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.017106;
        leakage_power () {
            value : 0.019335;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.015559;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.014871;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.018657;
            when : "CIN&H";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0083960;
            rise_capacitance : 0.0055235;
            fall_capacitance : 0.011268;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0011501;
            rise_capacitance : 0.0011499;
            fall_capacitance : 0.0011504;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0011227;
            rise_capacitance : 0.0011231;
            fall_capacitance : 0.0011224;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.053838;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20194, 0.22050, 0.26889, 0.39571, 0.73577, 1.6547, 4.1208", \
                        "0.20632, 0.22491, 0.27343, 0.40055, 0.74081, 1.6596, 4.1255", \
                        "0.21539, 0.23398, 0.28260, 0.41027, 0.75115, 1.6698, 4.1353", \
                        "0.23249, 0.25119, 0.30031, 0.42935, 0.77198, 1.6911, 4.1561", \
                        "0.28169, 0.29817, 0.34475, 0.47486, 0.81917, 1.7390, 4.2032", \
                        "0.47561, 0.49679, 0.54655, 0.66355, 0.96786, 1.8404, 4.3040", \
                        "0.84953, 0.88281, 0.96100, 1.1256, 1.4508, 2.2606, 4.5229");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18028, 0.19272, 0.22449, 0.30431, 0.50206, 0.98879, 2.1889", \
                        "0.18613, 0.19849, 0.23030, 0.31016, 0.50785, 0.99452, 2.1946", \
                        "0.20062, 0.21309, 0.24493, 0.32477, 0.52241, 1.0090, 2.2091", \
                        "0.23527, 0.24785, 0.27985, 0.35986, 0.55736, 1.0438, 2.2437", \
                        "0.31463, 0.32735, 0.35967, 0.44003, 0.63770, 1.1240, 2.3238", \
                        "0.46569, 0.47862, 0.51134, 0.59258, 0.79111, 1.2778, 2.4777", \
                        "0.73483, 0.74819, 0.78182, 0.86425, 1.0641, 1.5518, 2.7525");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12152, 0.14265, 0.19834, 0.34840, 0.75014, 1.8246, 4.6939", \
                        "0.12174, 0.14228, 0.19843, 0.34834, 0.75012, 1.8246, 4.6940", \
                        "0.12184, 0.14250, 0.19842, 0.34842, 0.75025, 1.8245, 4.6940", \
                        "0.12184, 0.14239, 0.19857, 0.34832, 0.75018, 1.8245, 4.6942", \
                        "0.12187, 0.14276, 0.19826, 0.34853, 0.75020, 1.8246, 4.6942", \
                        "0.14480, 0.16054, 0.20522, 0.34885, 0.75032, 1.8246, 4.6940", \
                        "0.20952, 0.23293, 0.28799, 0.40741, 0.75258, 1.8247, 4.6943");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095687, 0.10915, 0.14379, 0.22936, 0.43377, 0.91441, 2.0536", \
                        "0.095640, 0.10912, 0.14374, 0.22932, 0.43378, 0.91444, 2.0536", \
                        "0.095574, 0.10906, 0.14370, 0.22928, 0.43374, 0.91443, 2.0535", \
                        "0.096268, 0.10903, 0.14361, 0.22923, 0.43370, 0.91440, 2.0536", \
                        "0.10868, 0.12138, 0.15463, 0.23790, 0.43806, 0.91622, 2.0547", \
                        "0.13193, 0.14355, 0.17454, 0.25731, 0.46075, 0.93023, 2.0612", \
                        "0.19339, 0.20554, 0.23459, 0.30716, 0.50061, 0.97662, 2.0907");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031932, 0.034340, 0.040590, 0.056596, 0.097931, 0.20964, 0.52262", \
                        "0.031822, 0.034197, 0.040385, 0.056372, 0.097792, 0.20965, 0.52261", \
                        "0.032295, 0.034617, 0.040719, 0.056609, 0.098102, 0.20980, 0.52271", \
                        "0.034758, 0.037038, 0.043062, 0.058845, 0.10032, 0.21090, 0.52377", \
                        "0.041765, 0.044145, 0.050318, 0.066207, 0.10773, 0.21719, 0.52778", \
                        "0.056398, 0.059294, 0.066512, 0.083885, 0.12651, 0.23654, 0.53814", \
                        "0.085878, 0.089545, 0.098635, 0.11997, 0.16813, 0.28172, 0.57276");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022393, 0.021000, 0.017305, 0.0075284, -0.018363, -0.087235, -0.27097", \
                        "0.022286, 0.020900, 0.017209, 0.0074319, -0.018463, -0.087338, -0.27108", \
                        "0.022200, 0.020819, 0.017137, 0.0073614, -0.018544, -0.087430, -0.27118", \
                        "0.022140, 0.020769, 0.017105, 0.0073484, -0.018565, -0.087473, -0.27123", \
                        "0.022078, 0.020720, 0.017090, 0.0073826, -0.018518, -0.087431, -0.27121", \
                        "0.022129, 0.020777, 0.017167, 0.0075036, -0.018337, -0.087252, -0.27106", \
                        "0.022502, 0.021150, 0.017543, 0.0078992, -0.017889, -0.086783, -0.27061");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!H";
                sdf_cond : "H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20194, 0.22050, 0.26889, 0.39571, 0.73577, 1.6547, 4.1208", \
                        "0.20632, 0.22491, 0.27343, 0.40055, 0.74081, 1.6596, 4.1255", \
                        "0.21539, 0.23398, 0.28260, 0.41027, 0.75115, 1.6698, 4.1353", \
                        "0.23249, 0.25119, 0.30031, 0.42935, 0.77198, 1.6911, 4.1561", \
                        "0.27633, 0.29522, 0.34475, 0.47486, 0.81917, 1.7390, 4.2032", \
                        "0.36872, 0.38839, 0.43938, 0.57168, 0.91892, 1.8404, 4.3040", \
                        "0.54934, 0.57086, 0.62570, 0.76535, 1.1235, 2.0558, 4.5229");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18028, 0.19272, 0.22449, 0.30431, 0.50206, 0.98879, 2.1889", \
                        "0.18613, 0.19849, 0.23030, 0.31016, 0.50785, 0.99452, 2.1946", \
                        "0.20062, 0.21309, 0.24493, 0.32477, 0.52241, 1.0090, 2.2091", \
                        "0.23527, 0.24785, 0.27985, 0.35986, 0.55736, 1.0438, 2.2437", \
                        "0.31463, 0.32735, 0.35967, 0.44003, 0.63770, 1.1240, 2.3238", \
                        "0.46569, 0.47862, 0.51134, 0.59258, 0.79111, 1.2778, 2.4777", \
                        "0.73483, 0.74819, 0.78182, 0.86425, 1.0641, 1.5518, 2.7525");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12152, 0.14265, 0.19834, 0.34840, 0.75014, 1.8246, 4.6939", \
                        "0.12174, 0.14228, 0.19843, 0.34834, 0.75012, 1.8246, 4.6940", \
                        "0.12184, 0.14250, 0.19842, 0.34842, 0.75025, 1.8245, 4.6940", \
                        "0.12184, 0.14239, 0.19857, 0.34832, 0.75018, 1.8245, 4.6942", \
                        "0.12187, 0.14276, 0.19826, 0.34853, 0.75020, 1.8246, 4.6942", \
                        "0.12425, 0.14426, 0.19916, 0.34885, 0.75032, 1.8246, 4.6940", \
                        "0.12857, 0.14897, 0.20372, 0.35202, 0.75258, 1.8247, 4.6943");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.095687, 0.10915, 0.14379, 0.22936, 0.43377, 0.91441, 2.0536", \
                        "0.095640, 0.10912, 0.14374, 0.22932, 0.43378, 0.91444, 2.0536", \
                        "0.095574, 0.10906, 0.14370, 0.22928, 0.43374, 0.91443, 2.0535", \
                        "0.095527, 0.10901, 0.14361, 0.22923, 0.43370, 0.91440, 2.0536", \
                        "0.095724, 0.10914, 0.14369, 0.22923, 0.43364, 0.91440, 2.0535", \
                        "0.097667, 0.11087, 0.14507, 0.23026, 0.43435, 0.91480, 2.0539", \
                        "0.10430, 0.11696, 0.14995, 0.23346, 0.43594, 0.91576, 2.0546");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "H";
                sdf_cond : "H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14100, 0.15807, 0.20277, 0.31885, 0.62168, 1.4226, 3.5564", \
                        "0.14612, 0.16303, 0.20747, 0.32337, 0.62655, 1.4280, 3.5621", \
                        "0.15941, 0.17607, 0.22001, 0.33547, 0.63890, 1.4411, 3.5759", \
                        "0.19430, 0.21074, 0.25427, 0.36912, 0.67235, 1.4753, 3.6111", \
                        "0.28169, 0.29817, 0.34166, 0.45626, 0.75914, 1.5624, 3.6993", \
                        "0.47561, 0.49679, 0.54655, 0.66355, 0.96786, 1.7718, 3.9096", \
                        "0.84953, 0.88281, 0.96100, 1.1256, 1.4508, 2.2606, 4.4010");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11676, 0.12930, 0.16126, 0.24103, 0.43798, 0.92322, 2.1216", \
                        "0.11476, 0.12731, 0.15920, 0.23897, 0.43587, 0.92106, 2.1193", \
                        "0.11215, 0.12470, 0.15670, 0.23666, 0.43380, 0.91922, 2.1176", \
                        "0.10957, 0.12238, 0.15498, 0.23591, 0.43418, 0.92063, 2.1199", \
                        "0.099947, 0.11415, 0.14979, 0.23596, 0.43776, 0.92733, 2.1295", \
                        "0.076040, 0.092161, 0.13134, 0.22433, 0.44096, 0.94149, 2.1510", \
                        "0.00064523, 0.023495, 0.075502, 0.18729, 0.42450, 0.95930, 2.1946");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11182, 0.13229, 0.18712, 0.33415, 0.72739, 1.7780, 4.5838", \
                        "0.11180, 0.13233, 0.18722, 0.33404, 0.72751, 1.7780, 4.5838", \
                        "0.11178, 0.13243, 0.18718, 0.33405, 0.72753, 1.7780, 4.5838", \
                        "0.11199, 0.13224, 0.18728, 0.33408, 0.72753, 1.7782, 4.5837", \
                        "0.11296, 0.13256, 0.18729, 0.33429, 0.72754, 1.7782, 4.5838", \
                        "0.14480, 0.16054, 0.20522, 0.33758, 0.72760, 1.7782, 4.5839", \
                        "0.20952, 0.23293, 0.28799, 0.40741, 0.74298, 1.7783, 4.5839");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091578, 0.10514, 0.14004, 0.22613, 0.43132, 0.91254, 2.0521", \
                        "0.091370, 0.10497, 0.13983, 0.22602, 0.43124, 0.91252, 2.0521", \
                        "0.091514, 0.10510, 0.13993, 0.22612, 0.43131, 0.91259, 2.0521", \
                        "0.096268, 0.10903, 0.14262, 0.22763, 0.43237, 0.91331, 2.0526", \
                        "0.10868, 0.12138, 0.15463, 0.23790, 0.43806, 0.91622, 2.0547", \
                        "0.13193, 0.14355, 0.17454, 0.25731, 0.46075, 0.93023, 2.0612", \
                        "0.19339, 0.20554, 0.23459, 0.30716, 0.50061, 0.97662, 2.0907");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18569, 0.20488, 0.25522, 0.38698, 0.73475, 1.6602, 4.1300", \
                        "0.19039, 0.20958, 0.25990, 0.39163, 0.73931, 1.6647, 4.1344", \
                        "0.20234, 0.22136, 0.27145, 0.40295, 0.75057, 1.6758, 4.1455", \
                        "0.23316, 0.25201, 0.30168, 0.43258, 0.77972, 1.7046, 4.1740", \
                        "0.30313, 0.32196, 0.37161, 0.50190, 0.84769, 1.7712, 4.2394", \
                        "0.44632, 0.46608, 0.51730, 0.64982, 0.99631, 1.9176, 4.3826", \
                        "0.73951, 0.76110, 0.81633, 0.95624, 1.3143, 2.2432, 4.7061");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12231, 0.13499, 0.16733, 0.24788, 0.44599, 0.93253, 2.1321", \
                        "0.12741, 0.14007, 0.17247, 0.25305, 0.45115, 0.93771, 2.1373", \
                        "0.14203, 0.15473, 0.18718, 0.26780, 0.46596, 0.95250, 2.1520", \
                        "0.18367, 0.19640, 0.22901, 0.30986, 0.50815, 0.99470, 2.1941", \
                        "0.28910, 0.30196, 0.33468, 0.41593, 0.61482, 1.1021, 2.3020", \
                        "0.53135, 0.54587, 0.58040, 0.66322, 0.86383, 1.3528, 2.5548", \
                        "1.0353, 1.0579, 1.1102, 1.2176, 1.4287, 1.9227, 3.1296");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12183, 0.14273, 0.19831, 0.34825, 0.75015, 1.8246, 4.6939", \
                        "0.12186, 0.14249, 0.19852, 0.34843, 0.75010, 1.8246, 4.6940", \
                        "0.12148, 0.14269, 0.19855, 0.34837, 0.75026, 1.8246, 4.6942", \
                        "0.12165, 0.14242, 0.19855, 0.34837, 0.75025, 1.8246, 4.6942", \
                        "0.12181, 0.14259, 0.19857, 0.34853, 0.75016, 1.8245, 4.6942", \
                        "0.12394, 0.14417, 0.19983, 0.34919, 0.75038, 1.8246, 4.6941", \
                        "0.12584, 0.14635, 0.20194, 0.35169, 0.75251, 1.8247, 4.6943");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093990, 0.10752, 0.14229, 0.22810, 0.43288, 0.91377, 2.0531", \
                        "0.093955, 0.10744, 0.14228, 0.22806, 0.43284, 0.91379, 2.0532", \
                        "0.093861, 0.10743, 0.14216, 0.22798, 0.43274, 0.91374, 2.0531", \
                        "0.093865, 0.10737, 0.14212, 0.22792, 0.43271, 0.91367, 2.0530", \
                        "0.096264, 0.10936, 0.14354, 0.22883, 0.43329, 0.91404, 2.0533", \
                        "0.12218, 0.13215, 0.15941, 0.23574, 0.43645, 0.91595, 2.0545", \
                        "0.20138, 0.21296, 0.24038, 0.30029, 0.46331, 0.92409, 2.0593");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025421, 0.027903, 0.034383, 0.051325, 0.095932, 0.21442, 0.52799", \
                        "0.025555, 0.028027, 0.034505, 0.051440, 0.096039, 0.21452, 0.52809", \
                        "0.026130, 0.028575, 0.035016, 0.051917, 0.096506, 0.21497, 0.52855", \
                        "0.028363, 0.030779, 0.037149, 0.053957, 0.098474, 0.21690, 0.53047", \
                        "0.034379, 0.036794, 0.043176, 0.059889, 0.10420, 0.22240, 0.53589", \
                        "0.047318, 0.049842, 0.056392, 0.073367, 0.11775, 0.23562, 0.54878", \
                        "0.074430, 0.077152, 0.084142, 0.10186, 0.14736, 0.26599, 0.57903");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012314, 0.010985, 0.0074120, -0.0021916, -0.027927, -0.096705, -0.28040", \
                        "0.012274, 0.010947, 0.0073775, -0.0022208, -0.027951, -0.096727, -0.28042", \
                        "0.012277, 0.010954, 0.0073918, -0.0021927, -0.027909, -0.096677, -0.28037", \
                        "0.012506, 0.011182, 0.0076246, -0.0019420, -0.027635, -0.096386, -0.28007", \
                        "0.013432, 0.012100, 0.0085242, -0.0010468, -0.026731, -0.095465, -0.27914", \
                        "0.016022, 0.014666, 0.011055, 0.0014181, -0.024346, -0.093086, -0.27676", \
                        "0.022381, 0.020992, 0.017307, 0.0075534, -0.018344, -0.087284, -0.27109");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN";
                sdf_cond : "CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13451, 0.15109, 0.19465, 0.30872, 0.60948, 1.4091, 3.5423", \
                        "0.13895, 0.15547, 0.19898, 0.31310, 0.61411, 1.4139, 3.5473", \
                        "0.15003, 0.16644, 0.20986, 0.32415, 0.62563, 1.4259, 3.5596", \
                        "0.17442, 0.19070, 0.23388, 0.34803, 0.64986, 1.4507, 3.5848", \
                        "0.21967, 0.23610, 0.27930, 0.39353, 0.69559, 1.4972, 3.6319", \
                        "0.30215, 0.31919, 0.36384, 0.48070, 0.78607, 1.5903, 3.7269", \
                        "0.45963, 0.47813, 0.52589, 0.64851, 0.96459, 1.7829, 3.9291");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12231, 0.13499, 0.16733, 0.24788, 0.44599, 0.93253, 2.1321", \
                        "0.12741, 0.14007, 0.17247, 0.25305, 0.45115, 0.93771, 2.1373", \
                        "0.14203, 0.15473, 0.18718, 0.26780, 0.46596, 0.95250, 2.1520", \
                        "0.18367, 0.19640, 0.22901, 0.30986, 0.50815, 0.99470, 2.1941", \
                        "0.28910, 0.30196, 0.33468, 0.41593, 0.61482, 1.1021, 2.3020", \
                        "0.53135, 0.54587, 0.58040, 0.66322, 0.86383, 1.3528, 2.5548", \
                        "1.0353, 1.0579, 1.1102, 1.2176, 1.4287, 1.9227, 3.1294");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11125, 0.13200, 0.18702, 0.33411, 0.72748, 1.7781, 4.5838", \
                        "0.11133, 0.13193, 0.18697, 0.33412, 0.72749, 1.7781, 4.5838", \
                        "0.11140, 0.13180, 0.18709, 0.33410, 0.72750, 1.7781, 4.5839", \
                        "0.11126, 0.13178, 0.18711, 0.33416, 0.72741, 1.7782, 4.5838", \
                        "0.11245, 0.13297, 0.18755, 0.33426, 0.72755, 1.7781, 4.5837", \
                        "0.11385, 0.13428, 0.18944, 0.33606, 0.72808, 1.7781, 4.5837", \
                        "0.11591, 0.13600, 0.19109, 0.33834, 0.73168, 1.7795, 4.5840");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093990, 0.10752, 0.14229, 0.22810, 0.43288, 0.91377, 2.0531", \
                        "0.093955, 0.10744, 0.14228, 0.22806, 0.43284, 0.91379, 2.0532", \
                        "0.093861, 0.10743, 0.14216, 0.22798, 0.43274, 0.91374, 2.0531", \
                        "0.093865, 0.10737, 0.14212, 0.22792, 0.43271, 0.91367, 2.0530", \
                        "0.096264, 0.10936, 0.14354, 0.22883, 0.43329, 0.91404, 2.0533", \
                        "0.12211, 0.13215, 0.15941, 0.23574, 0.43645, 0.91595, 2.0545", \
                        "0.20138, 0.21296, 0.24038, 0.30029, 0.46331, 0.92409, 2.0593");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "CIN";
                sdf_cond : "CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18569, 0.20488, 0.25522, 0.38698, 0.73475, 1.6602, 4.1300", \
                        "0.19039, 0.20958, 0.25990, 0.39163, 0.73931, 1.6647, 4.1344", \
                        "0.20234, 0.22136, 0.27145, 0.40295, 0.75057, 1.6758, 4.1455", \
                        "0.23316, 0.25201, 0.30168, 0.43258, 0.77972, 1.7046, 4.1740", \
                        "0.30313, 0.32196, 0.37161, 0.50190, 0.84769, 1.7712, 4.2394", \
                        "0.44632, 0.46608, 0.51730, 0.64982, 0.99631, 1.9176, 4.3826", \
                        "0.73951, 0.76110, 0.81633, 0.95624, 1.3143, 2.2432, 4.7061");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11496, 0.12743, 0.15933, 0.23929, 0.43672, 0.92261, 2.1216", \
                        "0.12071, 0.13313, 0.16503, 0.24498, 0.44241, 0.92829, 2.1273", \
                        "0.13687, 0.14937, 0.18135, 0.26141, 0.45883, 0.94469, 2.1437", \
                        "0.18074, 0.19337, 0.22563, 0.30590, 0.50358, 0.98955, 2.1885", \
                        "0.28722, 0.30005, 0.33272, 0.41373, 0.61228, 1.0990, 2.2984", \
                        "0.52964, 0.54418, 0.57879, 0.66175, 0.86246, 1.3513, 2.5528", \
                        "1.0335, 1.0561, 1.1084, 1.2161, 1.4277, 1.9226, 3.1296");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12183, 0.14273, 0.19831, 0.34825, 0.75015, 1.8246, 4.6939", \
                        "0.12186, 0.14249, 0.19852, 0.34843, 0.75010, 1.8246, 4.6940", \
                        "0.12148, 0.14269, 0.19855, 0.34837, 0.75026, 1.8246, 4.6942", \
                        "0.12165, 0.14242, 0.19855, 0.34837, 0.75025, 1.8246, 4.6942", \
                        "0.12181, 0.14259, 0.19857, 0.34853, 0.75016, 1.8245, 4.6942", \
                        "0.12394, 0.14417, 0.19983, 0.34919, 0.75038, 1.8246, 4.6941", \
                        "0.12584, 0.14635, 0.20194, 0.35169, 0.75251, 1.8247, 4.6943");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092723, 0.10626, 0.14110, 0.22700, 0.43198, 0.91306, 2.0526", \
                        "0.092697, 0.10624, 0.14106, 0.22699, 0.43197, 0.91306, 2.0524", \
                        "0.092693, 0.10625, 0.14100, 0.22699, 0.43197, 0.91301, 2.0525", \
                        "0.093020, 0.10649, 0.14126, 0.22710, 0.43204, 0.91307, 2.0526", \
                        "0.095736, 0.10882, 0.14291, 0.22817, 0.43268, 0.91355, 2.0528", \
                        "0.12218, 0.13181, 0.15886, 0.23539, 0.43592, 0.91548, 2.0542", \
                        "0.20125, 0.21280, 0.24020, 0.29995, 0.46264, 0.92349, 2.0588");
                }
            }
        }
    }
}
