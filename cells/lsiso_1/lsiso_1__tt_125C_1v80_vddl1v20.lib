/* gatelabs standard cells at tt_125C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_125C_1v80_vddl1v20") {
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
    operating_conditions ("tt_125C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v20";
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
        cell_leakage_power : 0.26397;
        leakage_power () {
            value : 0.26378;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.22015;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.29726;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.27470;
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
            capacitance : 0.0046933;
            rise_capacitance : 0.0046929;
            fall_capacitance : 0.0046936;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023604;
            rise_capacitance : 0.0023566;
            fall_capacitance : 0.0023642;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057567;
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
                    values ("0.12032, 0.13571, 0.17478, 0.27583, 0.54049, 1.2430, 3.1169", \
                        "0.12703, 0.14243, 0.18148, 0.28256, 0.54725, 1.2498, 3.1237", \
                        "0.14288, 0.15823, 0.19720, 0.29835, 0.56311, 1.2657, 3.1396", \
                        "0.18127, 0.19649, 0.23518, 0.33603, 0.60108, 1.3041, 3.1782", \
                        "0.27287, 0.28778, 0.32583, 0.42602, 0.69092, 1.3945, 3.2691", \
                        "0.47047, 0.48544, 0.52289, 0.62163, 0.88527, 1.5885, 3.4634", \
                        "0.88090, 0.89672, 0.93406, 1.0311, 1.2925, 1.9939, 3.8684");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.35161, 0.35935, 0.37667, 0.41232, 0.48652, 0.66084, 1.1161", \
                        "0.35526, 0.36302, 0.38033, 0.41599, 0.49025, 0.66456, 1.1198", \
                        "0.36686, 0.37465, 0.39195, 0.42761, 0.50186, 0.67621, 1.1315", \
                        "0.39956, 0.40734, 0.42458, 0.46020, 0.53446, 0.70882, 1.1642", \
                        "0.48164, 0.48938, 0.50664, 0.54222, 0.61639, 0.79069, 1.2461", \
                        "0.65750, 0.66522, 0.68250, 0.71807, 0.79230, 0.96657, 1.4218", \
                        "0.95417, 0.96196, 0.97923, 1.0149, 1.0894, 1.2640, 1.7193");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077100, 0.095967, 0.14732, 0.28670, 0.66204, 1.6649, 4.3431", \
                        "0.077091, 0.095872, 0.14719, 0.28674, 0.66204, 1.6649, 4.3431", \
                        "0.077085, 0.095935, 0.14727, 0.28665, 0.66201, 1.6649, 4.3431", \
                        "0.077079, 0.095980, 0.14734, 0.28681, 0.66200, 1.6649, 4.3430", \
                        "0.077945, 0.096402, 0.14759, 0.28668, 0.66199, 1.6648, 4.3431", \
                        "0.085225, 0.10150, 0.14961, 0.28691, 0.66214, 1.6649, 4.3431", \
                        "0.096317, 0.11091, 0.15440, 0.28823, 0.66252, 1.6650, 4.3432");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038145, 0.043640, 0.057125, 0.089111, 0.17055, 0.39585, 1.0187", \
                        "0.038147, 0.043641, 0.057132, 0.089116, 0.17067, 0.39581, 1.0183", \
                        "0.038119, 0.043664, 0.057125, 0.089158, 0.17065, 0.39590, 1.0189", \
                        "0.038106, 0.043649, 0.057137, 0.089133, 0.17054, 0.39591, 1.0190", \
                        "0.038136, 0.043650, 0.057143, 0.089145, 0.17067, 0.39579, 1.0193", \
                        "0.038145, 0.043657, 0.057140, 0.089149, 0.17059, 0.39589, 1.0192", \
                        "0.038310, 0.043812, 0.057348, 0.089379, 0.17103, 0.39658, 1.0196");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027413, 0.028826, 0.032579, 0.042427, 0.068357, 0.13715, 0.31882", \
                        "0.027363, 0.028779, 0.032532, 0.042382, 0.068314, 0.13710, 0.31879", \
                        "0.027465, 0.028875, 0.032621, 0.042468, 0.068417, 0.13722, 0.31891", \
                        "0.028349, 0.029743, 0.033455, 0.043280, 0.069254, 0.13809, 0.31983", \
                        "0.032034, 0.033403, 0.037052, 0.046810, 0.072778, 0.14168, 0.32350", \
                        "0.041166, 0.042483, 0.046029, 0.055629, 0.081489, 0.15038, 0.33238", \
                        "0.059558, 0.060834, 0.064293, 0.073719, 0.099297, 0.16804, 0.35026");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038163, 0.036876, 0.033429, 0.024024, -0.0015723, -0.070304, -0.25399", \
                        "0.037682, 0.036398, 0.032950, 0.023544, -0.0020411, -0.070777, -0.25446", \
                        "0.037059, 0.035774, 0.032321, 0.022910, -0.0026798, -0.071407, -0.25509", \
                        "0.036468, 0.035177, 0.031713, 0.022297, -0.0032937, -0.072017, -0.25569", \
                        "0.036072, 0.034776, 0.031313, 0.021891, -0.0037052, -0.072430, -0.25610", \
                        "0.037389, 0.036086, 0.032626, 0.023194, -0.0023892, -0.071100, -0.25478", \
                        "0.040533, 0.039232, 0.035768, 0.026335, 0.00075304, -0.067953, -0.25161");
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
                    values ("0.12032, 0.13571, 0.17478, 0.27583, 0.54049, 1.2430, 3.1169", \
                        "0.12703, 0.14243, 0.18148, 0.28256, 0.54725, 1.2498, 3.1237", \
                        "0.14288, 0.15823, 0.19720, 0.29835, 0.56311, 1.2657, 3.1396", \
                        "0.18127, 0.19649, 0.23518, 0.33603, 0.60108, 1.3041, 3.1782", \
                        "0.27287, 0.28778, 0.32583, 0.42602, 0.69092, 1.3945, 3.2691", \
                        "0.47047, 0.48544, 0.52289, 0.62163, 0.88527, 1.5885, 3.4634", \
                        "0.88090, 0.89672, 0.93406, 1.0311, 1.2925, 1.9939, 3.8684");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.35161, 0.35935, 0.37667, 0.41232, 0.48652, 0.66084, 1.1161", \
                        "0.35526, 0.36302, 0.38033, 0.41599, 0.49025, 0.66456, 1.1198", \
                        "0.36686, 0.37465, 0.39195, 0.42761, 0.50186, 0.67621, 1.1315", \
                        "0.39956, 0.40734, 0.42458, 0.46020, 0.53446, 0.70882, 1.1642", \
                        "0.48164, 0.48938, 0.50664, 0.54222, 0.61639, 0.79069, 1.2461", \
                        "0.65750, 0.66522, 0.68250, 0.71807, 0.79230, 0.96657, 1.4218", \
                        "0.95417, 0.96196, 0.97923, 1.0149, 1.0894, 1.2640, 1.7193");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077100, 0.095967, 0.14732, 0.28670, 0.66204, 1.6649, 4.3431", \
                        "0.077091, 0.095872, 0.14719, 0.28674, 0.66204, 1.6649, 4.3431", \
                        "0.077085, 0.095935, 0.14727, 0.28665, 0.66201, 1.6649, 4.3431", \
                        "0.077079, 0.095980, 0.14734, 0.28681, 0.66200, 1.6649, 4.3430", \
                        "0.077945, 0.096402, 0.14759, 0.28668, 0.66199, 1.6648, 4.3431", \
                        "0.085225, 0.10150, 0.14961, 0.28691, 0.66214, 1.6649, 4.3431", \
                        "0.096317, 0.11091, 0.15440, 0.28823, 0.66252, 1.6650, 4.3432");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038145, 0.043640, 0.057125, 0.089111, 0.17055, 0.39585, 1.0187", \
                        "0.038147, 0.043641, 0.057132, 0.089116, 0.17067, 0.39581, 1.0183", \
                        "0.038119, 0.043664, 0.057125, 0.089158, 0.17065, 0.39590, 1.0189", \
                        "0.038106, 0.043649, 0.057137, 0.089133, 0.17054, 0.39591, 1.0190", \
                        "0.038136, 0.043650, 0.057143, 0.089145, 0.17067, 0.39579, 1.0193", \
                        "0.038145, 0.043657, 0.057140, 0.089149, 0.17059, 0.39589, 1.0192", \
                        "0.038310, 0.043812, 0.057348, 0.089379, 0.17103, 0.39658, 1.0196");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078973, 0.093704, 0.13184, 0.23140, 0.49489, 1.1968, 3.0704", \
                        "0.082377, 0.097165, 0.13560, 0.23581, 0.49969, 1.2018, 3.0756", \
                        "0.091502, 0.10609, 0.14449, 0.24504, 0.50961, 1.2122, 3.0861", \
                        "0.11128, 0.12588, 0.16395, 0.26421, 0.52927, 1.2326, 3.1069", \
                        "0.14267, 0.16165, 0.20664, 0.30905, 0.57383, 1.2777, 3.1527", \
                        "0.19761, 0.22235, 0.28009, 0.40635, 0.68033, 1.3830, 3.2581", \
                        "0.30712, 0.33929, 0.41429, 0.57686, 0.91322, 1.6342, 3.5051");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023320, 0.027201, 0.037018, 0.061944, 0.12680, 0.29852, 0.75551", \
                        "0.027785, 0.031642, 0.041453, 0.066411, 0.13131, 0.30302, 0.76014", \
                        "0.038414, 0.042575, 0.052193, 0.077060, 0.14198, 0.31370, 0.77071", \
                        "0.053145, 0.059424, 0.073611, 0.10226, 0.16690, 0.33852, 0.79556", \
                        "0.068948, 0.078419, 0.10003, 0.14396, 0.22473, 0.39600, 0.85276", \
                        "0.078648, 0.092780, 0.12526, 0.19217, 0.31616, 0.52960, 0.98521", \
                        "0.062134, 0.083033, 0.13141, 0.23216, 0.42088, 0.74832, 1.2933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072882, 0.092689, 0.14567, 0.28641, 0.66194, 1.6648, 4.3430", \
                        "0.072837, 0.092767, 0.14576, 0.28646, 0.66201, 1.6648, 4.3430", \
                        "0.072842, 0.092692, 0.14567, 0.28631, 0.66195, 1.6648, 4.3431", \
                        "0.077694, 0.095774, 0.14598, 0.28644, 0.66200, 1.6648, 4.3430", \
                        "0.10326, 0.12062, 0.16367, 0.29190, 0.66199, 1.6649, 4.3430", \
                        "0.14865, 0.16823, 0.21857, 0.33885, 0.67639, 1.6648, 4.3432", \
                        "0.22348, 0.24702, 0.30717, 0.45149, 0.78132, 1.6911, 4.3430");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021171, 0.025886, 0.038378, 0.071595, 0.16029, 0.39627, 1.0255", \
                        "0.020904, 0.025535, 0.038260, 0.071597, 0.16023, 0.39625, 1.0262", \
                        "0.025625, 0.029210, 0.039952, 0.071531, 0.16032, 0.39628, 1.0254", \
                        "0.039870, 0.044277, 0.054705, 0.080047, 0.16091, 0.39663, 1.0260", \
                        "0.064832, 0.071272, 0.086058, 0.11672, 0.18338, 0.39754, 1.0262", \
                        "0.10979, 0.11966, 0.14096, 0.18507, 0.26956, 0.44743, 1.0269", \
                        "0.19238, 0.20732, 0.24075, 0.30595, 0.42668, 0.64716, 1.1251");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012207, 0.013629, 0.017333, 0.027055, 0.052866, 0.12159, 0.30329", \
                        "0.012012, 0.013442, 0.017180, 0.026962, 0.052822, 0.12158, 0.30329", \
                        "0.011841, 0.013252, 0.016982, 0.026804, 0.052733, 0.12154, 0.30329", \
                        "0.011713, 0.013105, 0.016801, 0.026602, 0.052578, 0.12146, 0.30329", \
                        "0.011752, 0.013111, 0.016749, 0.026466, 0.052395, 0.12133, 0.30331", \
                        "0.012929, 0.014158, 0.017567, 0.026970, 0.052578, 0.12132, 0.30343", \
                        "0.017193, 0.018230, 0.021227, 0.029937, 0.054608, 0.12241, 0.30421");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00077068, -0.00057592, -0.0041792, -0.013816, -0.039564, -0.10834, -0.29201", \
                        "0.00064323, -0.00069414, -0.0042825, -0.013903, -0.039642, -0.10841, -0.29208", \
                        "0.00050019, -0.00082721, -0.0043945, -0.013988, -0.039705, -0.10846, -0.29213", \
                        "0.00042751, -0.00090486, -0.0044728, -0.014050, -0.039748, -0.10849, -0.29215", \
                        "0.00072433, -0.00065013, -0.0042964, -0.013954, -0.039699, -0.10847, -0.29214", \
                        "0.0021929, 0.00072078, -0.0031224, -0.013108, -0.039184, -0.10819, -0.29200", \
                        "0.0065916, 0.0049883, 0.00082071, -0.0098144, -0.036853, -0.10679, -0.29124");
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
                    values ("0.078973, 0.093704, 0.13184, 0.23140, 0.49489, 1.1968, 3.0704", \
                        "0.082377, 0.097165, 0.13560, 0.23581, 0.49969, 1.2018, 3.0756", \
                        "0.091502, 0.10609, 0.14449, 0.24504, 0.50961, 1.2122, 3.0861", \
                        "0.11128, 0.12588, 0.16395, 0.26421, 0.52927, 1.2326, 3.1069", \
                        "0.14267, 0.16165, 0.20664, 0.30905, 0.57383, 1.2777, 3.1527", \
                        "0.19761, 0.22235, 0.28009, 0.40635, 0.68033, 1.3830, 3.2581", \
                        "0.30712, 0.33929, 0.41429, 0.57686, 0.91322, 1.6342, 3.5051");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023320, 0.027201, 0.037018, 0.061944, 0.12680, 0.29852, 0.75551", \
                        "0.027785, 0.031642, 0.041453, 0.066411, 0.13131, 0.30302, 0.76014", \
                        "0.038414, 0.042575, 0.052193, 0.077060, 0.14198, 0.31370, 0.77071", \
                        "0.053145, 0.059424, 0.073611, 0.10226, 0.16690, 0.33852, 0.79556", \
                        "0.068948, 0.078419, 0.10003, 0.14396, 0.22473, 0.39600, 0.85276", \
                        "0.078648, 0.092780, 0.12526, 0.19217, 0.31616, 0.52960, 0.98521", \
                        "0.062134, 0.083033, 0.13141, 0.23216, 0.42088, 0.74832, 1.2933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072882, 0.092689, 0.14567, 0.28641, 0.66194, 1.6648, 4.3430", \
                        "0.072837, 0.092767, 0.14576, 0.28646, 0.66201, 1.6648, 4.3430", \
                        "0.072842, 0.092692, 0.14567, 0.28631, 0.66195, 1.6648, 4.3431", \
                        "0.077694, 0.095774, 0.14598, 0.28644, 0.66200, 1.6648, 4.3430", \
                        "0.10326, 0.12062, 0.16367, 0.29190, 0.66199, 1.6649, 4.3430", \
                        "0.14865, 0.16823, 0.21857, 0.33885, 0.67639, 1.6648, 4.3432", \
                        "0.22348, 0.24702, 0.30717, 0.45149, 0.78132, 1.6911, 4.3430");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021171, 0.025886, 0.038378, 0.071595, 0.16029, 0.39627, 1.0255", \
                        "0.020904, 0.025535, 0.038260, 0.071597, 0.16023, 0.39625, 1.0262", \
                        "0.025625, 0.029210, 0.039952, 0.071531, 0.16032, 0.39628, 1.0254", \
                        "0.039870, 0.044277, 0.054705, 0.080047, 0.16091, 0.39663, 1.0260", \
                        "0.064832, 0.071272, 0.086058, 0.11672, 0.18338, 0.39754, 1.0262", \
                        "0.10979, 0.11966, 0.14096, 0.18507, 0.26956, 0.44743, 1.0269", \
                        "0.19238, 0.20732, 0.24075, 0.30595, 0.42668, 0.64716, 1.1251");
                }
            }
        }
    }
}
