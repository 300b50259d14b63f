/* gatelabs standard cells at tt_125C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_125C_1v80_vddl1v00") {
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
    operating_conditions ("tt_125C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 0.29779;
        leakage_power () {
            value : 0.30891;
            when : "!A";
        }
        leakage_power () {
            value : 0.28667;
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
            capacitance : 0.0046114;
            rise_capacitance : 0.0046114;
            fall_capacitance : 0.0046114;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.22921;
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
                    values ("0.21897, 0.23003, 0.25623, 0.30670, 0.41038, 0.70322, 1.5560", \
                        "0.22650, 0.23761, 0.26383, 0.31430, 0.41793, 0.71067, 1.5635", \
                        "0.24424, 0.25531, 0.28151, 0.33192, 0.43556, 0.72840, 1.5812", \
                        "0.28631, 0.29725, 0.32351, 0.37388, 0.47747, 0.77028, 1.6232", \
                        "0.38823, 0.39917, 0.42528, 0.47538, 0.57888, 0.87161, 1.7245", \
                        "0.64153, 0.65231, 0.67810, 0.72768, 0.83081, 1.1234, 1.9765", \
                        "1.2526, 1.2630, 1.2877, 1.3355, 1.4371, 1.7281, 2.5806");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.63147, 0.63805, 0.65379, 0.68731, 0.75531, 0.90768, 1.3156", \
                        "0.63640, 0.64307, 0.65881, 0.69235, 0.76034, 0.91269, 1.3208", \
                        "0.64956, 0.65618, 0.67187, 0.70543, 0.77347, 0.92585, 1.3340", \
                        "0.68388, 0.69048, 0.70615, 0.73970, 0.80764, 0.96003, 1.3683", \
                        "0.77079, 0.77738, 0.79304, 0.82652, 0.89445, 1.0466, 1.4547", \
                        "0.98020, 0.98678, 1.0025, 1.0360, 1.1041, 1.2564, 1.6644", \
                        "1.4529, 1.4596, 1.4753, 1.5088, 1.5771, 1.7294, 2.1372");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.065411, 0.073194, 0.090581, 0.12463, 0.25007, 0.68019, 1.9470", \
                        "0.065600, 0.073241, 0.090373, 0.12461, 0.25006, 0.68047, 1.9468", \
                        "0.065519, 0.073135, 0.090471, 0.12457, 0.25014, 0.68044, 1.9470", \
                        "0.065614, 0.073090, 0.090300, 0.12454, 0.25016, 0.68034, 1.9471", \
                        "0.065118, 0.072573, 0.089726, 0.12415, 0.25009, 0.68051, 1.9470", \
                        "0.063599, 0.071209, 0.088634, 0.12352, 0.25033, 0.68060, 1.9471", \
                        "0.064980, 0.072355, 0.088140, 0.12268, 0.25028, 0.68071, 1.9473");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.038072, 0.042478, 0.053320, 0.078997, 0.14265, 0.32509, 0.88487", \
                        "0.038060, 0.042446, 0.053335, 0.079024, 0.14280, 0.32509, 0.88495", \
                        "0.038069, 0.042410, 0.053315, 0.078983, 0.14265, 0.32510, 0.88478", \
                        "0.038070, 0.042395, 0.053324, 0.079016, 0.14277, 0.32512, 0.88464", \
                        "0.038071, 0.042407, 0.053329, 0.079031, 0.14278, 0.32513, 0.88437", \
                        "0.038072, 0.042449, 0.053280, 0.079031, 0.14265, 0.32508, 0.88467", \
                        "0.038068, 0.042391, 0.053314, 0.079023, 0.14272, 0.32517, 0.88452");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.045198, 0.046318, 0.050123, 0.062585, 0.10052, 0.21190, 0.53595", \
                        "0.045117, 0.046239, 0.050053, 0.062520, 0.10045, 0.21184, 0.53589", \
                        "0.045098, 0.046217, 0.050021, 0.062489, 0.10042, 0.21181, 0.53585", \
                        "0.045378, 0.046490, 0.050322, 0.062780, 0.10069, 0.21208, 0.53615", \
                        "0.046839, 0.047962, 0.051788, 0.064249, 0.10216, 0.21351, 0.53762", \
                        "0.053446, 0.054584, 0.058425, 0.070853, 0.10862, 0.21988, 0.54404", \
                        "0.074059, 0.075185, 0.078970, 0.091158, 0.12838, 0.23898, 0.56293");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.053565, 0.051852, 0.047129, 0.033995, -0.0039442, -0.11494, -0.43879", \
                        "0.053316, 0.051602, 0.046885, 0.033754, -0.0041874, -0.11519, -0.43902", \
                        "0.052893, 0.051184, 0.046461, 0.033332, -0.0046096, -0.11561, -0.43944", \
                        "0.052322, 0.050598, 0.045873, 0.032737, -0.0052236, -0.11621, -0.44003", \
                        "0.051705, 0.049978, 0.045253, 0.032107, -0.0058620, -0.11685, -0.44067", \
                        "0.051207, 0.049480, 0.044754, 0.031598, -0.0063435, -0.11732, -0.44113", \
                        "0.054178, 0.052468, 0.047733, 0.034599, -0.0033062, -0.11428, -0.43807");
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
                    values ("0.21897, 0.23003, 0.25623, 0.30670, 0.41038, 0.70322, 1.5560", \
                        "0.22650, 0.23761, 0.26383, 0.31430, 0.41793, 0.71067, 1.5635", \
                        "0.24424, 0.25531, 0.28151, 0.33192, 0.43556, 0.72840, 1.5812", \
                        "0.28631, 0.29725, 0.32351, 0.37388, 0.47747, 0.77028, 1.6232", \
                        "0.38823, 0.39917, 0.42528, 0.47538, 0.57888, 0.87161, 1.7245", \
                        "0.64153, 0.65231, 0.67810, 0.72768, 0.83081, 1.1234, 1.9765", \
                        "1.2526, 1.2630, 1.2877, 1.3355, 1.4371, 1.7281, 2.5806");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.63147, 0.63805, 0.65379, 0.68731, 0.75531, 0.90768, 1.3156", \
                        "0.63640, 0.64307, 0.65881, 0.69235, 0.76034, 0.91269, 1.3208", \
                        "0.64956, 0.65618, 0.67187, 0.70543, 0.77347, 0.92585, 1.3340", \
                        "0.68388, 0.69048, 0.70615, 0.73970, 0.80764, 0.96003, 1.3683", \
                        "0.77079, 0.77738, 0.79304, 0.82652, 0.89445, 1.0466, 1.4547", \
                        "0.98020, 0.98678, 1.0025, 1.0360, 1.1041, 1.2564, 1.6644", \
                        "1.4529, 1.4596, 1.4753, 1.5088, 1.5771, 1.7294, 2.1372");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.065411, 0.073194, 0.090581, 0.12463, 0.25007, 0.68019, 1.9470", \
                        "0.065600, 0.073241, 0.090373, 0.12461, 0.25006, 0.68047, 1.9468", \
                        "0.065519, 0.073135, 0.090471, 0.12457, 0.25014, 0.68044, 1.9470", \
                        "0.065614, 0.073090, 0.090300, 0.12454, 0.25016, 0.68034, 1.9471", \
                        "0.065118, 0.072573, 0.089726, 0.12415, 0.25009, 0.68051, 1.9470", \
                        "0.063599, 0.071209, 0.088634, 0.12352, 0.25033, 0.68060, 1.9471", \
                        "0.064980, 0.072355, 0.088140, 0.12268, 0.25028, 0.68071, 1.9473");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.038072, 0.042478, 0.053320, 0.078997, 0.14265, 0.32509, 0.88487", \
                        "0.038060, 0.042446, 0.053335, 0.079024, 0.14280, 0.32509, 0.88495", \
                        "0.038069, 0.042410, 0.053315, 0.078983, 0.14265, 0.32510, 0.88478", \
                        "0.038070, 0.042395, 0.053324, 0.079016, 0.14277, 0.32512, 0.88464", \
                        "0.038071, 0.042407, 0.053329, 0.079031, 0.14278, 0.32513, 0.88437", \
                        "0.038072, 0.042449, 0.053280, 0.079031, 0.14265, 0.32508, 0.88467", \
                        "0.038068, 0.042391, 0.053314, 0.079023, 0.14272, 0.32517, 0.88452");
                }
            }
        }
    }
}
