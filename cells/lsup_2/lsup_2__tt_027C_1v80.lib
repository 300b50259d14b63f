/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_027C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80";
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
        cell_leakage_power : 0.028326;
        leakage_power () {
            value : 0.029504;
            when : "!A";
        }
        leakage_power () {
            value : 0.027147;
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
            capacitance : 0.0047402;
            rise_capacitance : 0.0047406;
            fall_capacitance : 0.0047399;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.23968;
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
                    values ("0.043748, 0.048995, 0.063216, 0.10106, 0.20496, 0.50396, 1.3731", \
                        "0.048849, 0.054047, 0.068167, 0.10599, 0.20999, 0.50907, 1.3783", \
                        "0.060580, 0.065688, 0.079617, 0.11735, 0.22160, 0.52080, 1.3902", \
                        "0.081333, 0.086582, 0.10063, 0.13824, 0.24255, 0.54201, 1.4116", \
                        "0.11263, 0.11848, 0.13320, 0.17115, 0.27556, 0.57525, 1.4450", \
                        "0.15945, 0.16726, 0.18453, 0.22344, 0.32748, 0.62744, 1.4973", \
                        "0.23578, 0.24658, 0.26953, 0.31183, 0.41512, 0.71436, 1.5847");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.25931, 0.26621, 0.28167, 0.31219, 0.37034, 0.49479, 0.81972", \
                        "0.26026, 0.26713, 0.28257, 0.31306, 0.37120, 0.49565, 0.82067", \
                        "0.27010, 0.27696, 0.29234, 0.32277, 0.38087, 0.50533, 0.83031", \
                        "0.29956, 0.30641, 0.32181, 0.35224, 0.41029, 0.53476, 0.85976", \
                        "0.35733, 0.36417, 0.37956, 0.40997, 0.46803, 0.59248, 0.91748", \
                        "0.45208, 0.45900, 0.47450, 0.50511, 0.56357, 0.68826, 1.0133", \
                        "0.61100, 0.61793, 0.63335, 0.66387, 0.72212, 0.84701, 1.1731");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.017886, 0.023900, 0.041472, 0.091297, 0.23644, 0.66194, 1.9016", \
                        "0.017899, 0.023993, 0.041485, 0.091284, 0.23653, 0.66184, 1.9014", \
                        "0.018012, 0.024037, 0.041458, 0.091265, 0.23663, 0.66178, 1.9013", \
                        "0.019747, 0.025467, 0.042330, 0.091489, 0.23665, 0.66194, 1.9015", \
                        "0.024147, 0.029359, 0.044952, 0.092796, 0.23704, 0.66199, 1.9016", \
                        "0.034881, 0.039546, 0.052604, 0.095544, 0.23765, 0.66215, 1.9015", \
                        "0.052882, 0.057771, 0.068762, 0.10285, 0.23838, 0.66268, 1.9022");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033002, 0.037045, 0.046292, 0.066293, 0.11390, 0.24704, 0.65890", \
                        "0.033020, 0.037048, 0.046289, 0.066368, 0.11390, 0.24705, 0.65900", \
                        "0.033007, 0.037059, 0.046243, 0.066316, 0.11390, 0.24705, 0.65896", \
                        "0.033053, 0.037028, 0.046305, 0.066355, 0.11392, 0.24705, 0.65897", \
                        "0.033018, 0.037049, 0.046247, 0.066323, 0.11393, 0.24707, 0.65897", \
                        "0.033372, 0.037403, 0.046737, 0.066943, 0.11457, 0.24733, 0.65893", \
                        "0.033209, 0.037246, 0.046503, 0.066659, 0.11438, 0.24788, 0.66029");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.030061, 0.031800, 0.036693, 0.050324, 0.088859, 0.20027, 0.52424", \
                        "0.030008, 0.031730, 0.036580, 0.050198, 0.088772, 0.20021, 0.52420", \
                        "0.029988, 0.031652, 0.036445, 0.050036, 0.088706, 0.20025, 0.52429", \
                        "0.030857, 0.032490, 0.037191, 0.050718, 0.089431, 0.20108, 0.52517", \
                        "0.033726, 0.035289, 0.039887, 0.053285, 0.091961, 0.20371, 0.52792", \
                        "0.040697, 0.042164, 0.046608, 0.059835, 0.098382, 0.21012, 0.53445", \
                        "0.056694, 0.058021, 0.062224, 0.075144, 0.11342, 0.22500, 0.54944");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.050444, 0.048916, 0.044562, 0.031899, -0.0057108, -0.11661, -0.44045", \
                        "0.049220, 0.047694, 0.043322, 0.030641, -0.0069802, -0.11790, -0.44171", \
                        "0.048176, 0.046640, 0.042262, 0.029567, -0.0080697, -0.11899, -0.44279", \
                        "0.047632, 0.046088, 0.041716, 0.029013, -0.0086292, -0.11955, -0.44336", \
                        "0.048003, 0.046467, 0.042094, 0.029381, -0.0082783, -0.11919, -0.44298", \
                        "0.049323, 0.047782, 0.043397, 0.030677, -0.0069854, -0.11790, -0.44166", \
                        "0.052458, 0.050922, 0.046543, 0.033821, -0.0038608, -0.11478, -0.43854");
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
                    values ("0.043748, 0.048995, 0.063216, 0.10106, 0.20496, 0.50396, 1.3731", \
                        "0.048849, 0.054047, 0.068167, 0.10599, 0.20999, 0.50907, 1.3783", \
                        "0.060580, 0.065688, 0.079617, 0.11735, 0.22160, 0.52080, 1.3902", \
                        "0.081333, 0.086582, 0.10063, 0.13824, 0.24255, 0.54201, 1.4116", \
                        "0.11263, 0.11848, 0.13320, 0.17115, 0.27556, 0.57525, 1.4450", \
                        "0.15945, 0.16726, 0.18453, 0.22344, 0.32748, 0.62744, 1.4973", \
                        "0.23578, 0.24658, 0.26953, 0.31183, 0.41512, 0.71436, 1.5847");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.25931, 0.26621, 0.28167, 0.31219, 0.37034, 0.49479, 0.81972", \
                        "0.26026, 0.26713, 0.28257, 0.31306, 0.37120, 0.49565, 0.82067", \
                        "0.27010, 0.27696, 0.29234, 0.32277, 0.38087, 0.50533, 0.83031", \
                        "0.29956, 0.30641, 0.32181, 0.35224, 0.41029, 0.53476, 0.85976", \
                        "0.35733, 0.36417, 0.37956, 0.40997, 0.46803, 0.59248, 0.91748", \
                        "0.45208, 0.45900, 0.47450, 0.50511, 0.56357, 0.68826, 1.0133", \
                        "0.61100, 0.61793, 0.63335, 0.66387, 0.72212, 0.84701, 1.1731");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.017886, 0.023900, 0.041472, 0.091297, 0.23644, 0.66194, 1.9016", \
                        "0.017899, 0.023993, 0.041485, 0.091284, 0.23653, 0.66184, 1.9014", \
                        "0.018012, 0.024037, 0.041458, 0.091265, 0.23663, 0.66178, 1.9013", \
                        "0.019747, 0.025467, 0.042330, 0.091489, 0.23665, 0.66194, 1.9015", \
                        "0.024147, 0.029359, 0.044952, 0.092796, 0.23704, 0.66199, 1.9016", \
                        "0.034881, 0.039546, 0.052604, 0.095544, 0.23765, 0.66215, 1.9015", \
                        "0.052882, 0.057771, 0.068762, 0.10285, 0.23838, 0.66268, 1.9022");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033002, 0.037045, 0.046292, 0.066293, 0.11390, 0.24704, 0.65890", \
                        "0.033020, 0.037048, 0.046289, 0.066368, 0.11390, 0.24705, 0.65900", \
                        "0.033007, 0.037059, 0.046243, 0.066316, 0.11390, 0.24705, 0.65896", \
                        "0.033053, 0.037028, 0.046305, 0.066355, 0.11392, 0.24705, 0.65897", \
                        "0.033018, 0.037049, 0.046247, 0.066323, 0.11393, 0.24707, 0.65897", \
                        "0.033372, 0.037403, 0.046737, 0.066943, 0.11457, 0.24733, 0.65893", \
                        "0.033209, 0.037246, 0.046503, 0.066659, 0.11438, 0.24788, 0.66029");
                }
            }
        }
    }
}
