/* gatelabs standard cells at ff_125C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_125C_1v95_vddl1v20") {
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
    operating_conditions ("ff_125C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v20";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 2.9251;
        leakage_power () {
            value : 4.2194;
            when : "!A";
        }
        leakage_power () {
            value : 1.6309;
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
            capacitance : 0.0048700;
            rise_capacitance : 0.0048699;
            fall_capacitance : 0.0048701;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.25976;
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
                    values ("0.080583, 0.086559, 0.10147, 0.13684, 0.22971, 0.49669, 1.2730", \
                        "0.086927, 0.092923, 0.10784, 0.14320, 0.23611, 0.50306, 1.2794", \
                        "0.10208, 0.10809, 0.12297, 0.15830, 0.25118, 0.51826, 1.2945", \
                        "0.13935, 0.14530, 0.16003, 0.19503, 0.28770, 0.55484, 1.3312", \
                        "0.22844, 0.23442, 0.24903, 0.28309, 0.37448, 0.64104, 1.4172", \
                        "0.40951, 0.41603, 0.43237, 0.46800, 0.55751, 0.82189, 1.5972", \
                        "0.77336, 0.78034, 0.79764, 0.83561, 0.92396, 1.1850, 1.9576");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.28763, 0.29243, 0.30403, 0.32954, 0.38316, 0.50398, 0.82770", \
                        "0.29117, 0.29596, 0.30757, 0.33310, 0.38672, 0.50753, 0.83123", \
                        "0.30180, 0.30656, 0.31817, 0.34368, 0.39730, 0.51808, 0.84173", \
                        "0.33086, 0.33563, 0.34724, 0.37272, 0.42632, 0.54711, 0.87086", \
                        "0.40210, 0.40688, 0.41846, 0.44394, 0.49751, 0.61828, 0.94206", \
                        "0.52607, 0.53085, 0.54249, 0.56802, 0.62160, 0.74231, 1.0661", \
                        "0.70358, 0.70842, 0.72000, 0.74554, 0.79922, 0.92024, 1.2443");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029611, 0.035131, 0.049360, 0.089351, 0.21650, 0.60032, 1.7207", \
                        "0.029616, 0.035157, 0.049369, 0.089323, 0.21687, 0.60037, 1.7208", \
                        "0.029635, 0.035144, 0.049368, 0.089357, 0.21686, 0.60065, 1.7206", \
                        "0.029525, 0.035067, 0.049239, 0.089364, 0.21685, 0.60032, 1.7208", \
                        "0.032910, 0.038069, 0.051518, 0.090173, 0.21670, 0.60034, 1.7208", \
                        "0.041737, 0.047252, 0.061000, 0.096555, 0.21755, 0.60080, 1.7208", \
                        "0.050247, 0.055434, 0.069950, 0.10447, 0.22015, 0.60125, 1.7208");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031644, 0.034879, 0.043181, 0.063503, 0.11543, 0.26346, 0.71753", \
                        "0.031641, 0.034846, 0.043186, 0.063503, 0.11548, 0.26348, 0.71753", \
                        "0.031634, 0.034867, 0.043168, 0.063448, 0.11548, 0.26354, 0.71752", \
                        "0.031628, 0.034843, 0.043151, 0.063488, 0.11555, 0.26345, 0.71749", \
                        "0.031619, 0.034855, 0.043183, 0.063489, 0.11548, 0.26351, 0.71748", \
                        "0.031742, 0.035030, 0.043331, 0.063627, 0.11547, 0.26353, 0.71729", \
                        "0.031766, 0.035017, 0.043281, 0.063693, 0.11579, 0.26391, 0.71792");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.039242, 0.040837, 0.045868, 0.061281, 0.10642, 0.23726, 0.61755", \
                        "0.039205, 0.040808, 0.045838, 0.061247, 0.10639, 0.23723, 0.61753", \
                        "0.039415, 0.041024, 0.046040, 0.061422, 0.10657, 0.23743, 0.61774", \
                        "0.041016, 0.042610, 0.047576, 0.062818, 0.10785, 0.23874, 0.61909", \
                        "0.048180, 0.049657, 0.054376, 0.069100, 0.11352, 0.24412, 0.62445", \
                        "0.064167, 0.065430, 0.069751, 0.083777, 0.12709, 0.25662, 0.63653", \
                        "0.093170, 0.094272, 0.098260, 0.11168, 0.15381, 0.28155, 0.66022");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.056549, 0.054241, 0.048044, 0.031690, -0.013510, -0.14419, -0.52441", \
                        "0.056107, 0.053805, 0.047603, 0.031258, -0.013951, -0.14463, -0.52485", \
                        "0.055521, 0.053213, 0.047011, 0.030655, -0.014555, -0.14524, -0.52545", \
                        "0.054930, 0.052619, 0.046411, 0.030055, -0.015168, -0.14584, -0.52605", \
                        "0.055372, 0.053066, 0.046861, 0.030496, -0.014737, -0.14541, -0.52561", \
                        "0.058291, 0.055988, 0.049770, 0.033381, -0.011861, -0.14253, -0.52272", \
                        "0.063875, 0.061568, 0.055331, 0.038941, -0.0063094, -0.13697, -0.51715");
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
                    values ("0.080583, 0.086559, 0.10147, 0.13684, 0.22971, 0.49669, 1.2730", \
                        "0.086927, 0.092923, 0.10784, 0.14320, 0.23611, 0.50306, 1.2794", \
                        "0.10208, 0.10809, 0.12297, 0.15830, 0.25118, 0.51826, 1.2945", \
                        "0.13935, 0.14530, 0.16003, 0.19503, 0.28770, 0.55484, 1.3312", \
                        "0.22844, 0.23442, 0.24903, 0.28309, 0.37448, 0.64104, 1.4172", \
                        "0.40951, 0.41603, 0.43237, 0.46800, 0.55751, 0.82189, 1.5972", \
                        "0.77336, 0.78034, 0.79764, 0.83561, 0.92396, 1.1850, 1.9576");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.28763, 0.29243, 0.30403, 0.32954, 0.38316, 0.50398, 0.82770", \
                        "0.29117, 0.29596, 0.30757, 0.33310, 0.38672, 0.50753, 0.83123", \
                        "0.30180, 0.30656, 0.31817, 0.34368, 0.39730, 0.51808, 0.84173", \
                        "0.33086, 0.33563, 0.34724, 0.37272, 0.42632, 0.54711, 0.87086", \
                        "0.40210, 0.40688, 0.41846, 0.44394, 0.49751, 0.61828, 0.94206", \
                        "0.52607, 0.53085, 0.54249, 0.56802, 0.62160, 0.74231, 1.0661", \
                        "0.70358, 0.70842, 0.72000, 0.74554, 0.79922, 0.92024, 1.2443");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029611, 0.035131, 0.049360, 0.089351, 0.21650, 0.60032, 1.7207", \
                        "0.029616, 0.035157, 0.049369, 0.089323, 0.21687, 0.60037, 1.7208", \
                        "0.029635, 0.035144, 0.049368, 0.089357, 0.21686, 0.60065, 1.7206", \
                        "0.029525, 0.035067, 0.049239, 0.089364, 0.21685, 0.60032, 1.7208", \
                        "0.032910, 0.038069, 0.051518, 0.090173, 0.21670, 0.60034, 1.7208", \
                        "0.041737, 0.047252, 0.061000, 0.096555, 0.21755, 0.60080, 1.7208", \
                        "0.050247, 0.055434, 0.069950, 0.10447, 0.22015, 0.60125, 1.7208");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031644, 0.034879, 0.043181, 0.063503, 0.11543, 0.26346, 0.71753", \
                        "0.031641, 0.034846, 0.043186, 0.063503, 0.11548, 0.26348, 0.71753", \
                        "0.031634, 0.034867, 0.043168, 0.063448, 0.11548, 0.26354, 0.71752", \
                        "0.031628, 0.034843, 0.043151, 0.063488, 0.11555, 0.26345, 0.71749", \
                        "0.031619, 0.034855, 0.043183, 0.063489, 0.11548, 0.26351, 0.71748", \
                        "0.031742, 0.035030, 0.043331, 0.063627, 0.11547, 0.26353, 0.71729", \
                        "0.031766, 0.035017, 0.043281, 0.063693, 0.11579, 0.26391, 0.71792");
                }
            }
        }
    }
}
