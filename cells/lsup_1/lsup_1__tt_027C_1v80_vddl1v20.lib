/* gatelabs standard cells at tt_027C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_027C_1v80_vddl1v20") {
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
    operating_conditions ("tt_027C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v20";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.020419;
        leakage_power () {
            value : 0.021666;
            when : "!A";
        }
        leakage_power () {
            value : 0.019173;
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
            capacitance : 0.0044773;
            rise_capacitance : 0.0044749;
            fall_capacitance : 0.0044798;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11943;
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
                    values ("0.084309, 0.093656, 0.11623, 0.17066, 0.31034, 0.67997, 1.6660", \
                        "0.091279, 0.10062, 0.12318, 0.17760, 0.31733, 0.68697, 1.6729", \
                        "0.10798, 0.11730, 0.13983, 0.19417, 0.33394, 0.70359, 1.6896", \
                        "0.14864, 0.15787, 0.18019, 0.23436, 0.37415, 0.74401, 1.7302", \
                        "0.24655, 0.25580, 0.27793, 0.33180, 0.47155, 0.84164, 1.8281", \
                        "0.46008, 0.47149, 0.49515, 0.54884, 0.68809, 1.0581, 2.0448", \
                        "0.91939, 0.93459, 0.96258, 1.0170, 1.1556, 1.5252, 2.5118");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.43933, 0.44736, 0.46398, 0.49594, 0.55886, 0.70060, 1.0662", \
                        "0.44356, 0.45162, 0.46824, 0.50025, 0.56312, 0.70489, 1.0705", \
                        "0.45743, 0.46545, 0.48210, 0.51401, 0.57692, 0.71868, 1.0844", \
                        "0.49627, 0.50428, 0.52090, 0.55284, 0.61573, 0.75749, 1.1231", \
                        "0.59352, 0.60159, 0.61815, 0.65004, 0.71283, 0.85451, 1.2202", \
                        "0.82415, 0.83215, 0.84878, 0.88060, 0.94345, 1.0850, 1.4506", \
                        "1.3461, 1.3542, 1.3708, 1.4027, 1.4655, 1.6073, 1.9726");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031798, 0.041679, 0.067777, 0.13891, 0.33444, 0.86048, 2.2665", \
                        "0.031821, 0.041633, 0.067797, 0.13889, 0.33447, 0.86042, 2.2665", \
                        "0.031817, 0.041614, 0.067871, 0.13909, 0.33447, 0.86048, 2.2664", \
                        "0.031813, 0.041708, 0.067787, 0.13905, 0.33443, 0.86038, 2.2665", \
                        "0.034039, 0.043036, 0.068265, 0.13895, 0.33430, 0.86048, 2.2666", \
                        "0.046310, 0.053423, 0.073925, 0.14009, 0.33462, 0.86057, 2.2666", \
                        "0.063798, 0.070159, 0.085533, 0.14365, 0.33510, 0.86085, 2.2668");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030099, 0.035076, 0.046184, 0.071223, 0.13274, 0.30253, 0.77848", \
                        "0.030054, 0.035073, 0.046186, 0.071229, 0.13273, 0.30252, 0.77840", \
                        "0.030074, 0.035070, 0.046220, 0.071236, 0.13273, 0.30253, 0.77848", \
                        "0.030087, 0.035045, 0.046185, 0.071241, 0.13274, 0.30253, 0.77850", \
                        "0.030091, 0.035039, 0.046217, 0.071250, 0.13275, 0.30257, 0.77846", \
                        "0.030076, 0.035065, 0.046219, 0.071254, 0.13275, 0.30250, 0.77846", \
                        "0.030085, 0.035048, 0.046153, 0.071258, 0.13276, 0.30253, 0.77851");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028119, 0.029526, 0.033286, 0.043172, 0.069122, 0.13803, 0.32178", \
                        "0.028066, 0.029463, 0.033229, 0.043112, 0.069066, 0.13798, 0.32173", \
                        "0.028161, 0.029559, 0.033306, 0.043176, 0.069140, 0.13805, 0.32181", \
                        "0.028965, 0.030352, 0.034063, 0.043895, 0.069864, 0.13883, 0.32261", \
                        "0.032718, 0.034071, 0.037742, 0.047526, 0.073491, 0.14252, 0.32635", \
                        "0.042609, 0.043904, 0.047480, 0.057163, 0.083061, 0.15210, 0.33601", \
                        "0.063855, 0.065084, 0.068554, 0.078107, 0.10387, 0.17280, 0.35675");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041618, 0.040337, 0.036885, 0.027511, 0.0019999, -0.066692, -0.25037", \
                        "0.041071, 0.039781, 0.036338, 0.026966, 0.0014558, -0.067232, -0.25092", \
                        "0.040375, 0.039090, 0.035641, 0.026268, 0.00074420, -0.067953, -0.25163", \
                        "0.039754, 0.038460, 0.035017, 0.025620, 0.00010808, -0.068587, -0.25225", \
                        "0.039275, 0.038005, 0.034551, 0.025159, -0.00037763, -0.069076, -0.25275", \
                        "0.038967, 0.037670, 0.034217, 0.024821, -0.00071288, -0.069406, -0.25309", \
                        "0.041434, 0.040146, 0.036685, 0.027300, 0.0017554, -0.066924, -0.25059");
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
                    values ("0.084309, 0.093656, 0.11623, 0.17066, 0.31034, 0.67997, 1.6660", \
                        "0.091279, 0.10062, 0.12318, 0.17760, 0.31733, 0.68697, 1.6729", \
                        "0.10798, 0.11730, 0.13983, 0.19417, 0.33394, 0.70359, 1.6896", \
                        "0.14864, 0.15787, 0.18019, 0.23436, 0.37415, 0.74401, 1.7302", \
                        "0.24655, 0.25580, 0.27793, 0.33180, 0.47155, 0.84164, 1.8281", \
                        "0.46008, 0.47149, 0.49515, 0.54884, 0.68809, 1.0581, 2.0448", \
                        "0.91939, 0.93459, 0.96258, 1.0170, 1.1556, 1.5252, 2.5118");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.43933, 0.44736, 0.46398, 0.49594, 0.55886, 0.70060, 1.0662", \
                        "0.44356, 0.45162, 0.46824, 0.50025, 0.56312, 0.70489, 1.0705", \
                        "0.45743, 0.46545, 0.48210, 0.51401, 0.57692, 0.71868, 1.0844", \
                        "0.49627, 0.50428, 0.52090, 0.55284, 0.61573, 0.75749, 1.1231", \
                        "0.59352, 0.60159, 0.61815, 0.65004, 0.71283, 0.85451, 1.2202", \
                        "0.82415, 0.83215, 0.84878, 0.88060, 0.94345, 1.0850, 1.4506", \
                        "1.3461, 1.3542, 1.3708, 1.4027, 1.4655, 1.6073, 1.9726");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031798, 0.041679, 0.067777, 0.13891, 0.33444, 0.86048, 2.2665", \
                        "0.031821, 0.041633, 0.067797, 0.13889, 0.33447, 0.86042, 2.2665", \
                        "0.031817, 0.041614, 0.067871, 0.13909, 0.33447, 0.86048, 2.2664", \
                        "0.031813, 0.041708, 0.067787, 0.13905, 0.33443, 0.86038, 2.2665", \
                        "0.034039, 0.043036, 0.068265, 0.13895, 0.33430, 0.86048, 2.2666", \
                        "0.046310, 0.053423, 0.073925, 0.14009, 0.33462, 0.86057, 2.2666", \
                        "0.063798, 0.070159, 0.085533, 0.14365, 0.33510, 0.86085, 2.2668");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030099, 0.035076, 0.046184, 0.071223, 0.13274, 0.30253, 0.77848", \
                        "0.030054, 0.035073, 0.046186, 0.071229, 0.13273, 0.30252, 0.77840", \
                        "0.030074, 0.035070, 0.046220, 0.071236, 0.13273, 0.30253, 0.77848", \
                        "0.030087, 0.035045, 0.046185, 0.071241, 0.13274, 0.30253, 0.77850", \
                        "0.030091, 0.035039, 0.046217, 0.071250, 0.13275, 0.30257, 0.77846", \
                        "0.030076, 0.035065, 0.046219, 0.071254, 0.13275, 0.30250, 0.77846", \
                        "0.030085, 0.035048, 0.046153, 0.071258, 0.13276, 0.30253, 0.77851");
                }
            }
        }
    }
}
