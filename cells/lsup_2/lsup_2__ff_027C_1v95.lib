/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_027C_1v95") {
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
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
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
        cell_leakage_power : 0.052779;
        leakage_power () {
            value : 0.056373;
            when : "!A";
        }
        leakage_power () {
            value : 0.049186;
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
            capacitance : 0.0048875;
            rise_capacitance : 0.0048874;
            fall_capacitance : 0.0048876;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29279;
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
                    values ("0.033297, 0.037477, 0.048947, 0.079889, 0.16512, 0.41010, 1.1224", \
                        "0.037720, 0.041849, 0.053184, 0.084043, 0.16939, 0.41450, 1.1269", \
                        "0.046600, 0.050682, 0.061802, 0.092458, 0.17789, 0.42334, 1.1357", \
                        "0.058295, 0.062667, 0.074003, 0.10456, 0.18988, 0.43542, 1.1481", \
                        "0.069988, 0.075407, 0.088022, 0.11868, 0.20370, 0.44928, 1.1621", \
                        "0.074778, 0.081669, 0.097625, 0.13023, 0.21418, 0.45923, 1.1720", \
                        "0.057521, 0.065551, 0.084651, 0.12199, 0.20489, 0.44824, 1.1605");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.18353, 0.18832, 0.19945, 0.22268, 0.26818, 0.36525, 0.61806", \
                        "0.18446, 0.18921, 0.20031, 0.22352, 0.26899, 0.36605, 0.61888", \
                        "0.19319, 0.19794, 0.20901, 0.23218, 0.27764, 0.37469, 0.62750", \
                        "0.21487, 0.21963, 0.23070, 0.25385, 0.29929, 0.39635, 0.64927", \
                        "0.25076, 0.25549, 0.26658, 0.28973, 0.33517, 0.43224, 0.68515", \
                        "0.31014, 0.31491, 0.32603, 0.34930, 0.39500, 0.49256, 0.74598", \
                        "0.43170, 0.43657, 0.44788, 0.47154, 0.51794, 0.61620, 0.87007");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.014131, 0.018995, 0.033247, 0.074136, 0.19345, 0.54226, 1.5593", \
                        "0.014153, 0.019010, 0.033228, 0.074162, 0.19346, 0.54236, 1.5591", \
                        "0.014891, 0.019522, 0.033403, 0.074122, 0.19343, 0.54253, 1.5592", \
                        "0.017539, 0.021791, 0.034869, 0.074624, 0.19345, 0.54255, 1.5593", \
                        "0.023390, 0.027622, 0.039132, 0.076106, 0.19380, 0.54256, 1.5590", \
                        "0.032313, 0.037558, 0.049256, 0.081004, 0.19424, 0.54292, 1.5593", \
                        "0.044292, 0.050288, 0.063614, 0.091312, 0.19571, 0.54309, 1.5598");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025469, 0.028536, 0.035909, 0.052422, 0.090245, 0.19424, 0.51727", \
                        "0.025464, 0.028523, 0.035880, 0.052464, 0.090252, 0.19424, 0.51732", \
                        "0.025468, 0.028497, 0.035895, 0.052440, 0.090239, 0.19422, 0.51728", \
                        "0.025469, 0.028520, 0.035895, 0.052444, 0.090264, 0.19423, 0.51731", \
                        "0.025631, 0.028652, 0.035984, 0.052539, 0.090314, 0.19424, 0.51730", \
                        "0.025711, 0.028778, 0.036177, 0.052836, 0.090784, 0.19517, 0.51776", \
                        "0.026624, 0.029724, 0.037206, 0.054023, 0.092157, 0.19605, 0.51888");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034917, 0.036934, 0.042675, 0.058767, 0.10412, 0.23491, 0.61516", \
                        "0.034925, 0.036906, 0.042579, 0.058633, 0.10404, 0.23492, 0.61518", \
                        "0.035369, 0.037271, 0.042812, 0.058754, 0.10427, 0.23526, 0.61560", \
                        "0.037507, 0.039312, 0.044683, 0.060421, 0.10589, 0.23700, 0.61743", \
                        "0.043258, 0.044951, 0.050077, 0.065520, 0.11074, 0.24187, 0.62247", \
                        "0.056855, 0.058365, 0.063193, 0.078187, 0.12290, 0.25373, 0.63444", \
                        "0.086943, 0.088232, 0.092622, 0.10699, 0.15088, 0.28102, 0.66140");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.063166, 0.061020, 0.055302, 0.039865, -0.0045782, -0.13490, -0.51494", \
                        "0.061747, 0.059583, 0.053850, 0.038406, -0.0060411, -0.13636, -0.51643", \
                        "0.060820, 0.058665, 0.052921, 0.037459, -0.0070208, -0.13733, -0.51739", \
                        "0.061216, 0.059060, 0.053317, 0.037855, -0.0066487, -0.13696, -0.51701", \
                        "0.063099, 0.060936, 0.055183, 0.039686, -0.0048142, -0.13510, -0.51517", \
                        "0.067821, 0.065658, 0.059896, 0.044381, -0.00013883, -0.13044, -0.51040", \
                        "0.082397, 0.080204, 0.074395, 0.058819, 0.014246, -0.11604, -0.49605");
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
                    values ("0.033297, 0.037477, 0.048947, 0.079889, 0.16512, 0.41010, 1.1224", \
                        "0.037720, 0.041849, 0.053184, 0.084043, 0.16939, 0.41450, 1.1269", \
                        "0.046600, 0.050682, 0.061802, 0.092458, 0.17789, 0.42334, 1.1357", \
                        "0.058295, 0.062667, 0.074003, 0.10456, 0.18988, 0.43542, 1.1481", \
                        "0.069988, 0.075407, 0.088022, 0.11868, 0.20370, 0.44928, 1.1621", \
                        "0.074778, 0.081669, 0.097625, 0.13023, 0.21418, 0.45923, 1.1720", \
                        "0.057521, 0.065551, 0.084651, 0.12199, 0.20489, 0.44824, 1.1605");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.18353, 0.18832, 0.19945, 0.22268, 0.26818, 0.36525, 0.61806", \
                        "0.18446, 0.18921, 0.20031, 0.22352, 0.26899, 0.36605, 0.61888", \
                        "0.19319, 0.19794, 0.20901, 0.23218, 0.27764, 0.37469, 0.62750", \
                        "0.21487, 0.21963, 0.23070, 0.25385, 0.29929, 0.39635, 0.64927", \
                        "0.25076, 0.25549, 0.26658, 0.28973, 0.33517, 0.43224, 0.68515", \
                        "0.31014, 0.31491, 0.32603, 0.34930, 0.39500, 0.49256, 0.74598", \
                        "0.43170, 0.43657, 0.44788, 0.47154, 0.51794, 0.61620, 0.87007");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.014131, 0.018995, 0.033247, 0.074136, 0.19345, 0.54226, 1.5593", \
                        "0.014153, 0.019010, 0.033228, 0.074162, 0.19346, 0.54236, 1.5591", \
                        "0.014891, 0.019522, 0.033403, 0.074122, 0.19343, 0.54253, 1.5592", \
                        "0.017539, 0.021791, 0.034869, 0.074624, 0.19345, 0.54255, 1.5593", \
                        "0.023390, 0.027622, 0.039132, 0.076106, 0.19380, 0.54256, 1.5590", \
                        "0.032313, 0.037558, 0.049256, 0.081004, 0.19424, 0.54292, 1.5593", \
                        "0.044292, 0.050288, 0.063614, 0.091312, 0.19571, 0.54309, 1.5598");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025469, 0.028536, 0.035909, 0.052422, 0.090245, 0.19424, 0.51727", \
                        "0.025464, 0.028523, 0.035880, 0.052464, 0.090252, 0.19424, 0.51732", \
                        "0.025468, 0.028497, 0.035895, 0.052440, 0.090239, 0.19422, 0.51728", \
                        "0.025469, 0.028520, 0.035895, 0.052444, 0.090264, 0.19423, 0.51731", \
                        "0.025631, 0.028652, 0.035984, 0.052539, 0.090314, 0.19424, 0.51730", \
                        "0.025711, 0.028778, 0.036177, 0.052836, 0.090784, 0.19517, 0.51776", \
                        "0.026624, 0.029724, 0.037206, 0.054023, 0.092157, 0.19605, 0.51888");
                }
            }
        }
    }
}
