/* gatelabs standard cells at tt_125C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_125C_1v80_vddl1v80") {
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
    operating_conditions ("tt_125C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
        cell_leakage_power : 0.29944;
        leakage_power () {
            value : 0.29790;
            when : "!A";
        }
        leakage_power () {
            value : 0.30097;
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
            capacitance : 0.0048691;
            rise_capacitance : 0.0048686;
            fall_capacitance : 0.0048696;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11633;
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
                    values ("0.053956, 0.062643, 0.083903, 0.13597, 0.27133, 0.63085, 1.5905", \
                        "0.058655, 0.067308, 0.088581, 0.14074, 0.27621, 0.63568, 1.5954", \
                        "0.068841, 0.077416, 0.098670, 0.15104, 0.28667, 0.64642, 1.6061", \
                        "0.085623, 0.094331, 0.11577, 0.16819, 0.30415, 0.66406, 1.6237", \
                        "0.10982, 0.11889, 0.14065, 0.19337, 0.32967, 0.68984, 1.6498", \
                        "0.14266, 0.15312, 0.17612, 0.22881, 0.36474, 0.72542, 1.6855", \
                        "0.18330, 0.19656, 0.22313, 0.27636, 0.41104, 0.77106, 1.7316");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22900, 0.23721, 0.25515, 0.29136, 0.36576, 0.53997, 0.99525", \
                        "0.22891, 0.23713, 0.25506, 0.29124, 0.36564, 0.53988, 0.99510", \
                        "0.23666, 0.24485, 0.26276, 0.29886, 0.37325, 0.54750, 1.0027", \
                        "0.25985, 0.26804, 0.28591, 0.32200, 0.39637, 0.57064, 1.0259", \
                        "0.29833, 0.30651, 0.32435, 0.36041, 0.43476, 0.60904, 1.0643", \
                        "0.35567, 0.36394, 0.38193, 0.41832, 0.49330, 0.66838, 1.1235", \
                        "0.45971, 0.46805, 0.48632, 0.52316, 0.59877, 0.77448, 1.2316");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031554, 0.041959, 0.069201, 0.14224, 0.33901, 0.86678, 2.2769", \
                        "0.031554, 0.042014, 0.069288, 0.14214, 0.33877, 0.86665, 2.2769", \
                        "0.031683, 0.042102, 0.069260, 0.14223, 0.33905, 0.86679, 2.2766", \
                        "0.033473, 0.043647, 0.070228, 0.14230, 0.33899, 0.86668, 2.2770", \
                        "0.037475, 0.046926, 0.072456, 0.14364, 0.33948, 0.86682, 2.2770", \
                        "0.047241, 0.055554, 0.077819, 0.14516, 0.33981, 0.86738, 2.2770", \
                        "0.063414, 0.071400, 0.089950, 0.14888, 0.34008, 0.86761, 2.2775");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035034, 0.040899, 0.054564, 0.086513, 0.16769, 0.39272, 1.0161", \
                        "0.035029, 0.040866, 0.054561, 0.086562, 0.16777, 0.39311, 1.0158", \
                        "0.035027, 0.040874, 0.054543, 0.086542, 0.16765, 0.39316, 1.0154", \
                        "0.034997, 0.040871, 0.054548, 0.086565, 0.16780, 0.39322, 1.0158", \
                        "0.034885, 0.040749, 0.054493, 0.086528, 0.16762, 0.39323, 1.0161", \
                        "0.035414, 0.041314, 0.055099, 0.087344, 0.16899, 0.39368, 1.0154", \
                        "0.036200, 0.042162, 0.056071, 0.088423, 0.16987, 0.39512, 1.0178");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023011, 0.024473, 0.028252, 0.038038, 0.063852, 0.13268, 0.31639", \
                        "0.022898, 0.024355, 0.028138, 0.037945, 0.063777, 0.13262, 0.31633", \
                        "0.023065, 0.024503, 0.028282, 0.038134, 0.064013, 0.13288, 0.31660", \
                        "0.024166, 0.025560, 0.029295, 0.039147, 0.065091, 0.13400, 0.31774", \
                        "0.027453, 0.028797, 0.032455, 0.042245, 0.068198, 0.13717, 0.32095", \
                        "0.035442, 0.036722, 0.040268, 0.049925, 0.075810, 0.14480, 0.32864", \
                        "0.053455, 0.054671, 0.058062, 0.067493, 0.093139, 0.16200, 0.34590");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043339, 0.042009, 0.038497, 0.029065, 0.0034793, -0.065244, -0.24893", \
                        "0.042157, 0.040819, 0.037307, 0.027865, 0.0022737, -0.066447, -0.25012", \
                        "0.041168, 0.039829, 0.036309, 0.026855, 0.0012529, -0.067466, -0.25114", \
                        "0.041018, 0.039678, 0.036153, 0.026690, 0.0010856, -0.067627, -0.25130", \
                        "0.041828, 0.040482, 0.036958, 0.027487, 0.0018828, -0.066816, -0.25048", \
                        "0.044264, 0.042918, 0.039386, 0.029900, 0.0042934, -0.064404, -0.24803", \
                        "0.051993, 0.050644, 0.047100, 0.037618, 0.012027, -0.056667, -0.24031");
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
                    values ("0.053956, 0.062643, 0.083903, 0.13597, 0.27133, 0.63085, 1.5905", \
                        "0.058655, 0.067308, 0.088581, 0.14074, 0.27621, 0.63568, 1.5954", \
                        "0.068841, 0.077416, 0.098670, 0.15104, 0.28667, 0.64642, 1.6061", \
                        "0.085623, 0.094331, 0.11577, 0.16819, 0.30415, 0.66406, 1.6237", \
                        "0.10982, 0.11889, 0.14065, 0.19337, 0.32967, 0.68984, 1.6498", \
                        "0.14266, 0.15312, 0.17612, 0.22881, 0.36474, 0.72542, 1.6855", \
                        "0.18330, 0.19656, 0.22313, 0.27636, 0.41104, 0.77106, 1.7316");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22900, 0.23721, 0.25515, 0.29136, 0.36576, 0.53997, 0.99525", \
                        "0.22891, 0.23713, 0.25506, 0.29124, 0.36564, 0.53988, 0.99510", \
                        "0.23666, 0.24485, 0.26276, 0.29886, 0.37325, 0.54750, 1.0027", \
                        "0.25985, 0.26804, 0.28591, 0.32200, 0.39637, 0.57064, 1.0259", \
                        "0.29833, 0.30651, 0.32435, 0.36041, 0.43476, 0.60904, 1.0643", \
                        "0.35567, 0.36394, 0.38193, 0.41832, 0.49330, 0.66838, 1.1235", \
                        "0.45971, 0.46805, 0.48632, 0.52316, 0.59877, 0.77448, 1.2316");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031554, 0.041959, 0.069201, 0.14224, 0.33901, 0.86678, 2.2769", \
                        "0.031554, 0.042014, 0.069288, 0.14214, 0.33877, 0.86665, 2.2769", \
                        "0.031683, 0.042102, 0.069260, 0.14223, 0.33905, 0.86679, 2.2766", \
                        "0.033473, 0.043647, 0.070228, 0.14230, 0.33899, 0.86668, 2.2770", \
                        "0.037475, 0.046926, 0.072456, 0.14364, 0.33948, 0.86682, 2.2770", \
                        "0.047241, 0.055554, 0.077819, 0.14516, 0.33981, 0.86738, 2.2770", \
                        "0.063414, 0.071400, 0.089950, 0.14888, 0.34008, 0.86761, 2.2775");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035034, 0.040899, 0.054564, 0.086513, 0.16769, 0.39272, 1.0161", \
                        "0.035029, 0.040866, 0.054561, 0.086562, 0.16777, 0.39311, 1.0158", \
                        "0.035027, 0.040874, 0.054543, 0.086542, 0.16765, 0.39316, 1.0154", \
                        "0.034997, 0.040871, 0.054548, 0.086565, 0.16780, 0.39322, 1.0158", \
                        "0.034885, 0.040749, 0.054493, 0.086528, 0.16762, 0.39323, 1.0161", \
                        "0.035414, 0.041314, 0.055099, 0.087344, 0.16899, 0.39368, 1.0154", \
                        "0.036200, 0.042162, 0.056071, 0.088423, 0.16987, 0.39512, 1.0178");
                }
            }
        }
    }
}
