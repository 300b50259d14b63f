/* gatelabs standard cells at tt_125C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_125C_1v80_vddl1v40") {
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
    operating_conditions ("tt_125C_1v80_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v40";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
        cell_leakage_power : 0.31825;
        leakage_power () {
            value : 0.32666;
            when : "!A";
        }
        leakage_power () {
            value : 0.30985;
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
            capacitance : 0.0047632;
            rise_capacitance : 0.0047633;
            fall_capacitance : 0.0047631;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.22927;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.070536, 0.076577, 0.092091, 0.13087, 0.23345, 0.52701, 1.3799", \
                        "0.076499, 0.082545, 0.098044, 0.13682, 0.23942, 0.53299, 1.3859", \
                        "0.090690, 0.096703, 0.11213, 0.15084, 0.25351, 0.54713, 1.4002", \
                        "0.12470, 0.13059, 0.14578, 0.18419, 0.28688, 0.58074, 1.4339", \
                        "0.19468, 0.20131, 0.21730, 0.25576, 0.35808, 0.65206, 1.5054", \
                        "0.32581, 0.33414, 0.35304, 0.39319, 0.49507, 0.78865, 1.6419", \
                        "0.58435, 0.59432, 0.61726, 0.66150, 0.76260, 1.0550, 1.9079");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.30552, 0.31213, 0.32786, 0.36145, 0.42960, 0.58186, 0.98998", \
                        "0.30840, 0.31499, 0.33072, 0.36433, 0.43248, 0.58476, 0.99292", \
                        "0.31878, 0.32536, 0.34106, 0.37464, 0.44281, 0.59508, 1.0030", \
                        "0.34885, 0.35541, 0.37114, 0.40467, 0.47283, 0.62508, 1.0332", \
                        "0.41907, 0.42560, 0.44132, 0.47485, 0.54292, 0.69517, 1.1032", \
                        "0.53599, 0.54264, 0.55835, 0.59192, 0.65999, 0.81216, 1.2203", \
                        "0.71390, 0.72044, 0.73625, 0.76987, 0.83817, 0.99079, 1.3997");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026789, 0.032750, 0.049870, 0.098737, 0.24546, 0.67938, 1.9462", \
                        "0.026811, 0.032807, 0.049874, 0.098727, 0.24546, 0.67936, 1.9461", \
                        "0.026810, 0.032806, 0.049910, 0.098724, 0.24547, 0.67964, 1.9463", \
                        "0.027181, 0.033114, 0.050075, 0.098719, 0.24528, 0.67936, 1.9460", \
                        "0.033703, 0.038848, 0.054073, 0.10013, 0.24555, 0.67960, 1.9463", \
                        "0.044934, 0.050593, 0.064533, 0.10519, 0.24631, 0.67984, 1.9461", \
                        "0.058468, 0.065275, 0.080010, 0.11532, 0.24797, 0.68038, 1.9468");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037849, 0.042223, 0.053136, 0.078804, 0.14254, 0.32505, 0.88494", \
                        "0.037837, 0.042179, 0.053106, 0.078822, 0.14255, 0.32512, 0.88464", \
                        "0.037836, 0.042189, 0.053092, 0.078817, 0.14255, 0.32507, 0.88479", \
                        "0.037820, 0.042179, 0.053072, 0.078835, 0.14256, 0.32512, 0.88479", \
                        "0.037808, 0.042180, 0.053078, 0.078792, 0.14255, 0.32510, 0.88474", \
                        "0.038064, 0.042405, 0.053276, 0.078907, 0.14271, 0.32511, 0.88490", \
                        "0.037997, 0.042364, 0.053313, 0.079079, 0.14313, 0.32595, 0.88551");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029931, 0.031541, 0.036257, 0.049814, 0.088379, 0.19984, 0.52383", \
                        "0.029876, 0.031483, 0.036198, 0.049755, 0.088327, 0.19979, 0.52378", \
                        "0.029992, 0.031592, 0.036281, 0.049811, 0.088418, 0.19991, 0.52391", \
                        "0.031074, 0.032628, 0.037217, 0.050639, 0.089273, 0.20086, 0.52492", \
                        "0.035020, 0.036494, 0.040926, 0.054116, 0.092644, 0.20430, 0.52845", \
                        "0.043975, 0.045323, 0.049503, 0.062338, 0.10051, 0.21202, 0.53624", \
                        "0.062238, 0.063435, 0.067337, 0.079721, 0.11726, 0.22822, 0.55233");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.045430, 0.043719, 0.039019, 0.025954, -0.011933, -0.12297, -0.44683", \
                        "0.044845, 0.043136, 0.038439, 0.025368, -0.012518, -0.12355, -0.44741", \
                        "0.044126, 0.042411, 0.037709, 0.024633, -0.013260, -0.12430, -0.44815", \
                        "0.043459, 0.041749, 0.037046, 0.023971, -0.013935, -0.12497, -0.44882", \
                        "0.043678, 0.041967, 0.037264, 0.024184, -0.013737, -0.12476, -0.44860", \
                        "0.045001, 0.043279, 0.038569, 0.025475, -0.012448, -0.12348, -0.44731", \
                        "0.047973, 0.046245, 0.041548, 0.028443, -0.0094888, -0.12051, -0.44433");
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
                    values ("0.070536, 0.076577, 0.092091, 0.13087, 0.23345, 0.52701, 1.3799", \
                        "0.076499, 0.082545, 0.098044, 0.13682, 0.23942, 0.53299, 1.3859", \
                        "0.090690, 0.096703, 0.11213, 0.15084, 0.25351, 0.54713, 1.4002", \
                        "0.12470, 0.13059, 0.14578, 0.18419, 0.28688, 0.58074, 1.4339", \
                        "0.19468, 0.20131, 0.21730, 0.25576, 0.35808, 0.65206, 1.5054", \
                        "0.32581, 0.33414, 0.35304, 0.39319, 0.49507, 0.78865, 1.6419", \
                        "0.58435, 0.59432, 0.61726, 0.66150, 0.76260, 1.0550, 1.9079");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.30552, 0.31213, 0.32786, 0.36145, 0.42960, 0.58186, 0.98998", \
                        "0.30840, 0.31499, 0.33072, 0.36433, 0.43248, 0.58476, 0.99292", \
                        "0.31878, 0.32536, 0.34106, 0.37464, 0.44281, 0.59508, 1.0030", \
                        "0.34885, 0.35541, 0.37114, 0.40467, 0.47283, 0.62508, 1.0332", \
                        "0.41907, 0.42560, 0.44132, 0.47485, 0.54292, 0.69517, 1.1032", \
                        "0.53599, 0.54264, 0.55835, 0.59192, 0.65999, 0.81216, 1.2203", \
                        "0.71390, 0.72044, 0.73625, 0.76987, 0.83817, 0.99079, 1.3997");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026789, 0.032750, 0.049870, 0.098737, 0.24546, 0.67938, 1.9462", \
                        "0.026811, 0.032807, 0.049874, 0.098727, 0.24546, 0.67936, 1.9461", \
                        "0.026810, 0.032806, 0.049910, 0.098724, 0.24547, 0.67964, 1.9463", \
                        "0.027181, 0.033114, 0.050075, 0.098719, 0.24528, 0.67936, 1.9460", \
                        "0.033703, 0.038848, 0.054073, 0.10013, 0.24555, 0.67960, 1.9463", \
                        "0.044934, 0.050593, 0.064533, 0.10519, 0.24631, 0.67984, 1.9461", \
                        "0.058468, 0.065275, 0.080010, 0.11532, 0.24797, 0.68038, 1.9468");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037849, 0.042223, 0.053136, 0.078804, 0.14254, 0.32505, 0.88494", \
                        "0.037837, 0.042179, 0.053106, 0.078822, 0.14255, 0.32512, 0.88464", \
                        "0.037836, 0.042189, 0.053092, 0.078817, 0.14255, 0.32507, 0.88479", \
                        "0.037820, 0.042179, 0.053072, 0.078835, 0.14256, 0.32512, 0.88479", \
                        "0.037808, 0.042180, 0.053078, 0.078792, 0.14255, 0.32510, 0.88474", \
                        "0.038064, 0.042405, 0.053276, 0.078907, 0.14271, 0.32511, 0.88490", \
                        "0.037997, 0.042364, 0.053313, 0.079079, 0.14313, 0.32595, 0.88551");
                }
            }
        }
    }
}
