/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_125C_1v95") {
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 3.6924;
        leakage_power () {
            value : 4.3638;
            when : "!A";
        }
        leakage_power () {
            value : 3.0211;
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
            capacitance : 0.0050052;
            rise_capacitance : 0.0050057;
            fall_capacitance : 0.0050048;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29275;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.035523, 0.039881, 0.051719, 0.083419, 0.17003, 0.41873, 1.1416", \
                        "0.039742, 0.044043, 0.055747, 0.087377, 0.17409, 0.42284, 1.1458", \
                        "0.048344, 0.052583, 0.064022, 0.095349, 0.18209, 0.43108, 1.1542", \
                        "0.059153, 0.063763, 0.075536, 0.10672, 0.19321, 0.44230, 1.1654", \
                        "0.068412, 0.073946, 0.087152, 0.11863, 0.20453, 0.45332, 1.1766", \
                        "0.068366, 0.074808, 0.090634, 0.12465, 0.20913, 0.45674, 1.1794", \
                        "0.041367, 0.048743, 0.066913, 0.10592, 0.18935, 0.43350, 1.1543");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.18651, 0.19123, 0.20241, 0.22636, 0.27552, 0.38404, 0.67227", \
                        "0.18647, 0.19118, 0.20231, 0.22623, 0.27537, 0.38389, 0.67213", \
                        "0.19330, 0.19799, 0.20911, 0.23299, 0.28210, 0.39061, 0.67890", \
                        "0.21046, 0.21517, 0.22627, 0.25015, 0.29925, 0.40775, 0.69607", \
                        "0.23804, 0.24276, 0.25389, 0.27778, 0.32690, 0.43543, 0.72371", \
                        "0.28687, 0.29159, 0.30279, 0.32682, 0.37626, 0.48545, 0.77426", \
                        "0.39521, 0.40023, 0.41216, 0.43771, 0.49002, 0.60316, 0.89405");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.015309, 0.020139, 0.034319, 0.075074, 0.19389, 0.54253, 1.5591", \
                        "0.015350, 0.020154, 0.034304, 0.075072, 0.19395, 0.54275, 1.5593", \
                        "0.016221, 0.020837, 0.034589, 0.075021, 0.19377, 0.54270, 1.5592", \
                        "0.019288, 0.023690, 0.036636, 0.075816, 0.19397, 0.54292, 1.5592", \
                        "0.024979, 0.029697, 0.041869, 0.078176, 0.19459, 0.54301, 1.5592", \
                        "0.033622, 0.039063, 0.052471, 0.085045, 0.19555, 0.54337, 1.5595", \
                        "0.048944, 0.054293, 0.068401, 0.098774, 0.19886, 0.54362, 1.5600");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027306, 0.030458, 0.038196, 0.056197, 0.099956, 0.22220, 0.60105", \
                        "0.027350, 0.030481, 0.038189, 0.056229, 0.099963, 0.22221, 0.60107", \
                        "0.027292, 0.030458, 0.038198, 0.056215, 0.099976, 0.22213, 0.60101", \
                        "0.027362, 0.030500, 0.038202, 0.056214, 0.099983, 0.22213, 0.60085", \
                        "0.027751, 0.030877, 0.038512, 0.056436, 0.10012, 0.22219, 0.60098", \
                        "0.027801, 0.030960, 0.038740, 0.056852, 0.10081, 0.22329, 0.60139", \
                        "0.031506, 0.034795, 0.042954, 0.061841, 0.10688, 0.22889, 0.60448");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036573, 0.038550, 0.044254, 0.060320, 0.10566, 0.23646, 0.61675", \
                        "0.036592, 0.038534, 0.044189, 0.060214, 0.10563, 0.23646, 0.61678", \
                        "0.037438, 0.039290, 0.044732, 0.060608, 0.10608, 0.23702, 0.61740", \
                        "0.040629, 0.042374, 0.047608, 0.063171, 0.10851, 0.23953, 0.62001", \
                        "0.049378, 0.050964, 0.055893, 0.070977, 0.11586, 0.24677, 0.62730", \
                        "0.070492, 0.071812, 0.076270, 0.090717, 0.13470, 0.26492, 0.64531", \
                        "0.11885, 0.11977, 0.12351, 0.13692, 0.17948, 0.30807, 0.68743");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.068515, 0.066184, 0.059944, 0.043602, -0.0015302, -0.13212, -0.51234", \
                        "0.067084, 0.064737, 0.058491, 0.042127, -0.0030342, -0.13362, -0.51383", \
                        "0.066292, 0.063955, 0.057686, 0.041312, -0.0038540, -0.13448, -0.51467", \
                        "0.067315, 0.064972, 0.058703, 0.042321, -0.0028755, -0.13349, -0.51367", \
                        "0.070657, 0.068310, 0.062023, 0.045594, 0.00038182, -0.13021, -0.51038", \
                        "0.080297, 0.077932, 0.071656, 0.055170, 0.0099109, -0.12072, -0.50079", \
                        "0.11209, 0.10967, 0.10321, 0.086382, 0.040794, -0.089967, -0.47016");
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.035523, 0.039881, 0.051719, 0.083419, 0.17003, 0.41873, 1.1416", \
                        "0.039742, 0.044043, 0.055747, 0.087377, 0.17409, 0.42284, 1.1458", \
                        "0.048344, 0.052583, 0.064022, 0.095349, 0.18209, 0.43108, 1.1542", \
                        "0.059153, 0.063763, 0.075536, 0.10672, 0.19321, 0.44230, 1.1654", \
                        "0.068412, 0.073946, 0.087152, 0.11863, 0.20453, 0.45332, 1.1766", \
                        "0.068366, 0.074808, 0.090634, 0.12465, 0.20913, 0.45674, 1.1794", \
                        "0.041367, 0.048743, 0.066913, 0.10592, 0.18935, 0.43350, 1.1543");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.18651, 0.19123, 0.20241, 0.22636, 0.27552, 0.38404, 0.67227", \
                        "0.18647, 0.19118, 0.20231, 0.22623, 0.27537, 0.38389, 0.67213", \
                        "0.19330, 0.19799, 0.20911, 0.23299, 0.28210, 0.39061, 0.67890", \
                        "0.21046, 0.21517, 0.22627, 0.25015, 0.29925, 0.40775, 0.69607", \
                        "0.23804, 0.24276, 0.25389, 0.27778, 0.32690, 0.43543, 0.72371", \
                        "0.28687, 0.29159, 0.30279, 0.32682, 0.37626, 0.48545, 0.77426", \
                        "0.39521, 0.40023, 0.41216, 0.43771, 0.49002, 0.60316, 0.89405");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.015309, 0.020139, 0.034319, 0.075074, 0.19389, 0.54253, 1.5591", \
                        "0.015350, 0.020154, 0.034304, 0.075072, 0.19395, 0.54275, 1.5593", \
                        "0.016221, 0.020837, 0.034589, 0.075021, 0.19377, 0.54270, 1.5592", \
                        "0.019288, 0.023690, 0.036636, 0.075816, 0.19397, 0.54292, 1.5592", \
                        "0.024979, 0.029697, 0.041869, 0.078176, 0.19459, 0.54301, 1.5592", \
                        "0.033622, 0.039063, 0.052471, 0.085045, 0.19555, 0.54337, 1.5595", \
                        "0.048944, 0.054293, 0.068401, 0.098774, 0.19886, 0.54362, 1.5600");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027306, 0.030458, 0.038196, 0.056197, 0.099956, 0.22220, 0.60105", \
                        "0.027350, 0.030481, 0.038189, 0.056229, 0.099963, 0.22221, 0.60107", \
                        "0.027292, 0.030458, 0.038198, 0.056215, 0.099976, 0.22213, 0.60101", \
                        "0.027362, 0.030500, 0.038202, 0.056214, 0.099983, 0.22213, 0.60085", \
                        "0.027751, 0.030877, 0.038512, 0.056436, 0.10012, 0.22219, 0.60098", \
                        "0.027801, 0.030960, 0.038740, 0.056852, 0.10081, 0.22329, 0.60139", \
                        "0.031506, 0.034795, 0.042954, 0.061841, 0.10688, 0.22889, 0.60448");
                }
            }
        }
    }
}
