/* gatelabs standard cells at ff_125C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_125C_1v95_vddl1v40") {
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
    operating_conditions ("ff_125C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 3.0499;
        leakage_power () {
            value : 4.2486;
            when : "!A";
        }
        leakage_power () {
            value : 1.8512;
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
            capacitance : 0.0049228;
            rise_capacitance : 0.0049215;
            fall_capacitance : 0.0049242;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.25975;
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
                    values ("0.059272, 0.064533, 0.078136, 0.11275, 0.20577, 0.47287, 1.2491", \
                        "0.064882, 0.070138, 0.083739, 0.11833, 0.21136, 0.47843, 1.2547", \
                        "0.078460, 0.083697, 0.097201, 0.13166, 0.22472, 0.49194, 1.2682", \
                        "0.11081, 0.11596, 0.12913, 0.16298, 0.25570, 0.52300, 1.2993", \
                        "0.17272, 0.17859, 0.19292, 0.22671, 0.31829, 0.58498, 1.3614", \
                        "0.28812, 0.29454, 0.31062, 0.34580, 0.43567, 0.70060, 1.4762", \
                        "0.50672, 0.51357, 0.53067, 0.56819, 0.65666, 0.91839, 1.6917");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.23819, 0.24297, 0.25460, 0.28010, 0.33370, 0.45448, 0.77824", \
                        "0.24058, 0.24538, 0.25699, 0.28251, 0.33611, 0.45687, 0.78067", \
                        "0.24974, 0.25455, 0.26611, 0.29162, 0.34522, 0.46599, 0.78972", \
                        "0.27625, 0.28102, 0.29258, 0.31807, 0.37166, 0.49243, 0.81622", \
                        "0.32936, 0.33414, 0.34574, 0.37118, 0.42474, 0.54553, 0.86932", \
                        "0.40349, 0.40828, 0.41990, 0.44545, 0.49920, 0.62033, 0.94417", \
                        "0.50440, 0.50922, 0.52084, 0.54639, 0.60014, 0.72131, 1.0459");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.023715, 0.028882, 0.043636, 0.086425, 0.21639, 0.60041, 1.7206", \
                        "0.023719, 0.028894, 0.043687, 0.086422, 0.21600, 0.60031, 1.7202", \
                        "0.023719, 0.028895, 0.043655, 0.086592, 0.21639, 0.60053, 1.7204", \
                        "0.025021, 0.030040, 0.044266, 0.086740, 0.21637, 0.60055, 1.7205", \
                        "0.031704, 0.036773, 0.050077, 0.089140, 0.21624, 0.60058, 1.7203", \
                        "0.040199, 0.045549, 0.059260, 0.095117, 0.21735, 0.60086, 1.7207", \
                        "0.048781, 0.053913, 0.068388, 0.10293, 0.21943, 0.60075, 1.7210");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031552, 0.034789, 0.043091, 0.063433, 0.11543, 0.26351, 0.71738", \
                        "0.031541, 0.034782, 0.043104, 0.063433, 0.11553, 0.26353, 0.71739", \
                        "0.031531, 0.034770, 0.043059, 0.063425, 0.11543, 0.26349, 0.71748", \
                        "0.031526, 0.034757, 0.043085, 0.063419, 0.11540, 0.26350, 0.71749", \
                        "0.031483, 0.034711, 0.043033, 0.063397, 0.11549, 0.26348, 0.71736", \
                        "0.031725, 0.034970, 0.043301, 0.063733, 0.11593, 0.26386, 0.71740", \
                        "0.031782, 0.035029, 0.043340, 0.063769, 0.11589, 0.26419, 0.71856");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.035738, 0.037524, 0.042890, 0.058676, 0.10396, 0.23478, 0.61505", \
                        "0.035722, 0.037508, 0.042868, 0.058647, 0.10394, 0.23477, 0.61504", \
                        "0.036130, 0.037897, 0.043210, 0.058916, 0.10422, 0.23510, 0.61539", \
                        "0.038676, 0.040366, 0.045479, 0.060893, 0.10604, 0.23697, 0.61732", \
                        "0.045758, 0.047276, 0.052055, 0.066907, 0.11149, 0.24220, 0.62255", \
                        "0.060333, 0.061633, 0.066014, 0.080148, 0.12367, 0.25346, 0.63351", \
                        "0.087515, 0.088635, 0.092669, 0.10619, 0.14853, 0.27662, 0.65555");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.056737, 0.054436, 0.048243, 0.031909, -0.013291, -0.14398, -0.52421", \
                        "0.056069, 0.053767, 0.047575, 0.031246, -0.013957, -0.14465, -0.52487", \
                        "0.055305, 0.053000, 0.046797, 0.030463, -0.014753, -0.14544, -0.52565", \
                        "0.054806, 0.052497, 0.046297, 0.029955, -0.015258, -0.14595, -0.52616", \
                        "0.055958, 0.053650, 0.047462, 0.031114, -0.014127, -0.14481, -0.52500", \
                        "0.058540, 0.056226, 0.050009, 0.033634, -0.011623, -0.14231, -0.52249", \
                        "0.063756, 0.061440, 0.055217, 0.038821, -0.0064502, -0.13713, -0.51731");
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
                    values ("0.059272, 0.064533, 0.078136, 0.11275, 0.20577, 0.47287, 1.2491", \
                        "0.064882, 0.070138, 0.083739, 0.11833, 0.21136, 0.47843, 1.2547", \
                        "0.078460, 0.083697, 0.097201, 0.13166, 0.22472, 0.49194, 1.2682", \
                        "0.11081, 0.11596, 0.12913, 0.16298, 0.25570, 0.52300, 1.2993", \
                        "0.17272, 0.17859, 0.19292, 0.22671, 0.31829, 0.58498, 1.3614", \
                        "0.28812, 0.29454, 0.31062, 0.34580, 0.43567, 0.70060, 1.4762", \
                        "0.50672, 0.51357, 0.53067, 0.56819, 0.65666, 0.91839, 1.6917");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.23819, 0.24297, 0.25460, 0.28010, 0.33370, 0.45448, 0.77824", \
                        "0.24058, 0.24538, 0.25699, 0.28251, 0.33611, 0.45687, 0.78067", \
                        "0.24974, 0.25455, 0.26611, 0.29162, 0.34522, 0.46599, 0.78972", \
                        "0.27625, 0.28102, 0.29258, 0.31807, 0.37166, 0.49243, 0.81622", \
                        "0.32936, 0.33414, 0.34574, 0.37118, 0.42474, 0.54553, 0.86932", \
                        "0.40349, 0.40828, 0.41990, 0.44545, 0.49920, 0.62033, 0.94417", \
                        "0.50440, 0.50922, 0.52084, 0.54639, 0.60014, 0.72131, 1.0459");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.023715, 0.028882, 0.043636, 0.086425, 0.21639, 0.60041, 1.7206", \
                        "0.023719, 0.028894, 0.043687, 0.086422, 0.21600, 0.60031, 1.7202", \
                        "0.023719, 0.028895, 0.043655, 0.086592, 0.21639, 0.60053, 1.7204", \
                        "0.025021, 0.030040, 0.044266, 0.086740, 0.21637, 0.60055, 1.7205", \
                        "0.031704, 0.036773, 0.050077, 0.089140, 0.21624, 0.60058, 1.7203", \
                        "0.040199, 0.045549, 0.059260, 0.095117, 0.21735, 0.60086, 1.7207", \
                        "0.048781, 0.053913, 0.068388, 0.10293, 0.21943, 0.60075, 1.7210");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031552, 0.034789, 0.043091, 0.063433, 0.11543, 0.26351, 0.71738", \
                        "0.031541, 0.034782, 0.043104, 0.063433, 0.11553, 0.26353, 0.71739", \
                        "0.031531, 0.034770, 0.043059, 0.063425, 0.11543, 0.26349, 0.71748", \
                        "0.031526, 0.034757, 0.043085, 0.063419, 0.11540, 0.26350, 0.71749", \
                        "0.031483, 0.034711, 0.043033, 0.063397, 0.11549, 0.26348, 0.71736", \
                        "0.031725, 0.034970, 0.043301, 0.063733, 0.11593, 0.26386, 0.71740", \
                        "0.031782, 0.035029, 0.043340, 0.063769, 0.11589, 0.26419, 0.71856");
                }
            }
        }
    }
}
