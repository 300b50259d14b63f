/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_n40C_1v80") {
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.027477;
        leakage_power () {
            value : 0.028767;
            when : "!A";
        }
        leakage_power () {
            value : 0.026187;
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
            capacitance : 0.0046680;
            rise_capacitance : 0.0046697;
            fall_capacitance : 0.0046664;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.22072;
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
                    values ("0.043175, 0.048788, 0.064081, 0.10513, 0.21918, 0.54787, 1.5038", \
                        "0.048433, 0.053990, 0.069145, 0.11015, 0.22432, 0.55313, 1.5091", \
                        "0.060438, 0.065867, 0.080871, 0.12178, 0.23615, 0.56525, 1.5214", \
                        "0.081703, 0.087231, 0.10227, 0.14302, 0.25745, 0.58683, 1.5432", \
                        "0.11546, 0.12135, 0.13674, 0.17766, 0.29218, 0.62173, 1.5783", \
                        "0.17055, 0.17787, 0.19474, 0.23599, 0.35020, 0.67996, 1.6367", \
                        "0.26895, 0.27916, 0.30030, 0.34310, 0.45660, 0.78593, 1.7430");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.26967, 0.27628, 0.29085, 0.31919, 0.37298, 0.48700, 0.78092", \
                        "0.27116, 0.27776, 0.29227, 0.32059, 0.37435, 0.48835, 0.78223", \
                        "0.28251, 0.28910, 0.30357, 0.33182, 0.38556, 0.49953, 0.79338", \
                        "0.31558, 0.32215, 0.33664, 0.36487, 0.41858, 0.53258, 0.82641", \
                        "0.38729, 0.39388, 0.40832, 0.43657, 0.49029, 0.60430, 0.89822", \
                        "0.51580, 0.52243, 0.53700, 0.56539, 0.61919, 0.73322, 1.0271", \
                        "0.74342, 0.75004, 0.76454, 0.79286, 0.84672, 0.96100, 1.2557");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018317, 0.024931, 0.043918, 0.097951, 0.25585, 0.71794, 2.0637", \
                        "0.018326, 0.024939, 0.043929, 0.097978, 0.25578, 0.71795, 2.0637", \
                        "0.018369, 0.024955, 0.043916, 0.097924, 0.25590, 0.71792, 2.0636", \
                        "0.019585, 0.025895, 0.044423, 0.098010, 0.25591, 0.71788, 2.0635", \
                        "0.022674, 0.028489, 0.046165, 0.098925, 0.25628, 0.71799, 2.0638", \
                        "0.031206, 0.036141, 0.051098, 0.10049, 0.25687, 0.71840, 2.0639", \
                        "0.047491, 0.051755, 0.063022, 0.10466, 0.25717, 0.71898, 2.0639");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032063, 0.035538, 0.043776, 0.061998, 0.10515, 0.22355, 0.58901", \
                        "0.032055, 0.035581, 0.043772, 0.061971, 0.10513, 0.22353, 0.58901", \
                        "0.032056, 0.035569, 0.043752, 0.062009, 0.10518, 0.22350, 0.58899", \
                        "0.032107, 0.035538, 0.043772, 0.062013, 0.10520, 0.22350, 0.58896", \
                        "0.032022, 0.035582, 0.043720, 0.062016, 0.10516, 0.22350, 0.58900", \
                        "0.032448, 0.035971, 0.044164, 0.062354, 0.10537, 0.22357, 0.58902", \
                        "0.032205, 0.035715, 0.043924, 0.062203, 0.10553, 0.22422, 0.58996");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029242, 0.030975, 0.035852, 0.049457, 0.087972, 0.19938, 0.52333", \
                        "0.029210, 0.030925, 0.035752, 0.049336, 0.087900, 0.19935, 0.52333", \
                        "0.029143, 0.030827, 0.035596, 0.049157, 0.087814, 0.19935, 0.52334", \
                        "0.029901, 0.031547, 0.036261, 0.049757, 0.088426, 0.20008, 0.52418", \
                        "0.032375, 0.033977, 0.038618, 0.052037, 0.090678, 0.20241, 0.52662", \
                        "0.038474, 0.039998, 0.044537, 0.057831, 0.096388, 0.20813, 0.53246", \
                        "0.052663, 0.054073, 0.058435, 0.071571, 0.10999, 0.22165, 0.54606");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.048593, 0.047135, 0.042886, 0.030298, -0.0073216, -0.11829, -0.44213", \
                        "0.047413, 0.045951, 0.041693, 0.029083, -0.0085446, -0.11950, -0.44335", \
                        "0.046471, 0.045010, 0.040744, 0.028117, -0.0095230, -0.12049, -0.44424", \
                        "0.045835, 0.044379, 0.040116, 0.027478, -0.010174, -0.12113, -0.44496", \
                        "0.046007, 0.044543, 0.040275, 0.027635, -0.010014, -0.12097, -0.44478", \
                        "0.046833, 0.045375, 0.041100, 0.028465, -0.0092088, -0.12015, -0.44396", \
                        "0.048933, 0.047492, 0.043219, 0.030571, -0.0071010, -0.11807, -0.44187");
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
                    values ("0.043175, 0.048788, 0.064081, 0.10513, 0.21918, 0.54787, 1.5038", \
                        "0.048433, 0.053990, 0.069145, 0.11015, 0.22432, 0.55313, 1.5091", \
                        "0.060438, 0.065867, 0.080871, 0.12178, 0.23615, 0.56525, 1.5214", \
                        "0.081703, 0.087231, 0.10227, 0.14302, 0.25745, 0.58683, 1.5432", \
                        "0.11546, 0.12135, 0.13674, 0.17766, 0.29218, 0.62173, 1.5783", \
                        "0.17055, 0.17787, 0.19474, 0.23599, 0.35020, 0.67996, 1.6367", \
                        "0.26895, 0.27916, 0.30030, 0.34310, 0.45660, 0.78593, 1.7430");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.26967, 0.27628, 0.29085, 0.31919, 0.37298, 0.48700, 0.78092", \
                        "0.27116, 0.27776, 0.29227, 0.32059, 0.37435, 0.48835, 0.78223", \
                        "0.28251, 0.28910, 0.30357, 0.33182, 0.38556, 0.49953, 0.79338", \
                        "0.31558, 0.32215, 0.33664, 0.36487, 0.41858, 0.53258, 0.82641", \
                        "0.38729, 0.39388, 0.40832, 0.43657, 0.49029, 0.60430, 0.89822", \
                        "0.51580, 0.52243, 0.53700, 0.56539, 0.61919, 0.73322, 1.0271", \
                        "0.74342, 0.75004, 0.76454, 0.79286, 0.84672, 0.96100, 1.2557");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018317, 0.024931, 0.043918, 0.097951, 0.25585, 0.71794, 2.0637", \
                        "0.018326, 0.024939, 0.043929, 0.097978, 0.25578, 0.71795, 2.0637", \
                        "0.018369, 0.024955, 0.043916, 0.097924, 0.25590, 0.71792, 2.0636", \
                        "0.019585, 0.025895, 0.044423, 0.098010, 0.25591, 0.71788, 2.0635", \
                        "0.022674, 0.028489, 0.046165, 0.098925, 0.25628, 0.71799, 2.0638", \
                        "0.031206, 0.036141, 0.051098, 0.10049, 0.25687, 0.71840, 2.0639", \
                        "0.047491, 0.051755, 0.063022, 0.10466, 0.25717, 0.71898, 2.0639");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032063, 0.035538, 0.043776, 0.061998, 0.10515, 0.22355, 0.58901", \
                        "0.032055, 0.035581, 0.043772, 0.061971, 0.10513, 0.22353, 0.58901", \
                        "0.032056, 0.035569, 0.043752, 0.062009, 0.10518, 0.22350, 0.58899", \
                        "0.032107, 0.035538, 0.043772, 0.062013, 0.10520, 0.22350, 0.58896", \
                        "0.032022, 0.035582, 0.043720, 0.062016, 0.10516, 0.22350, 0.58900", \
                        "0.032448, 0.035971, 0.044164, 0.062354, 0.10537, 0.22357, 0.58902", \
                        "0.032205, 0.035715, 0.043924, 0.062203, 0.10553, 0.22422, 0.58996");
                }
            }
        }
    }
}
