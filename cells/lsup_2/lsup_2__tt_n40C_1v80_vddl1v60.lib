/* gatelabs standard cells at tt_n40C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_n40C_1v80_vddl1v60") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v60";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.6000);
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
        cell_leakage_power : 0.025725;
        leakage_power () {
            value : 0.028087;
            when : "!A";
        }
        leakage_power () {
            value : 0.023362;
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
            capacitance : 0.0046177;
            rise_capacitance : 0.0046178;
            fall_capacitance : 0.0046176;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.19675;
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
                    values ("0.058311, 0.064724, 0.081756, 0.12626, 0.24976, 0.60612, 1.6424", \
                        "0.064165, 0.070557, 0.087563, 0.13205, 0.25559, 0.61199, 1.6483", \
                        "0.077969, 0.084258, 0.10107, 0.14551, 0.26929, 0.62585, 1.6622", \
                        "0.10796, 0.11425, 0.13094, 0.17526, 0.29925, 0.65611, 1.6926", \
                        "0.16268, 0.16926, 0.18634, 0.23081, 0.35479, 0.71186, 1.7488", \
                        "0.26408, 0.27159, 0.28965, 0.33431, 0.45819, 0.81550, 1.8526", \
                        "0.45900, 0.46891, 0.49016, 0.53584, 0.65906, 1.0162, 2.0537");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.30729, 0.31388, 0.32867, 0.35838, 0.41653, 0.54331, 0.87543", \
                        "0.31011, 0.31669, 0.33147, 0.36118, 0.41934, 0.54614, 0.87815", \
                        "0.32258, 0.32909, 0.34384, 0.37351, 0.43163, 0.55843, 0.89057", \
                        "0.35858, 0.36511, 0.37984, 0.40948, 0.46757, 0.59434, 0.92645", \
                        "0.44677, 0.45328, 0.46802, 0.49764, 0.55572, 0.68249, 1.0146", \
                        "0.62389, 0.63044, 0.64513, 0.67471, 0.73275, 0.85949, 1.1916", \
                        "0.95545, 0.96201, 0.97682, 1.0065, 1.0647, 1.1918, 1.5243");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024681, 0.031733, 0.052087, 0.11055, 0.28341, 0.78968, 2.2644", \
                        "0.024657, 0.031737, 0.052061, 0.11055, 0.28329, 0.78964, 2.2644", \
                        "0.024627, 0.031707, 0.052060, 0.11057, 0.28344, 0.78965, 2.2642", \
                        "0.025312, 0.032170, 0.052159, 0.11057, 0.28353, 0.78956, 2.2641", \
                        "0.028177, 0.034727, 0.053908, 0.11136, 0.28374, 0.78971, 2.2643", \
                        "0.035809, 0.041284, 0.058038, 0.11273, 0.28448, 0.79001, 2.2645", \
                        "0.050045, 0.054694, 0.067650, 0.11582, 0.28467, 0.79066, 2.2648");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036635, 0.040061, 0.048489, 0.068522, 0.11898, 0.26115, 0.69615", \
                        "0.036555, 0.040028, 0.048488, 0.068545, 0.11895, 0.26115, 0.69602", \
                        "0.036680, 0.040023, 0.048422, 0.068564, 0.11900, 0.26112, 0.69615", \
                        "0.036681, 0.040031, 0.048440, 0.068561, 0.11903, 0.26115, 0.69614", \
                        "0.036639, 0.039983, 0.048435, 0.068533, 0.11895, 0.26114, 0.69556", \
                        "0.036538, 0.039947, 0.048403, 0.068480, 0.11899, 0.26113, 0.69615", \
                        "0.036721, 0.040211, 0.048677, 0.068818, 0.11934, 0.26181, 0.69603");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026884, 0.028578, 0.033391, 0.046901, 0.085333, 0.19671, 0.52067", \
                        "0.026853, 0.028541, 0.033335, 0.046844, 0.085293, 0.19669, 0.52064", \
                        "0.026938, 0.028596, 0.033337, 0.046837, 0.085359, 0.19681, 0.52079", \
                        "0.027862, 0.029495, 0.034190, 0.047660, 0.086251, 0.19781, 0.52184", \
                        "0.030568, 0.032157, 0.036795, 0.050184, 0.088775, 0.20044, 0.52456", \
                        "0.036838, 0.038371, 0.042918, 0.056217, 0.094748, 0.20644, 0.53068", \
                        "0.050376, 0.051849, 0.056290, 0.069449, 0.10787, 0.21948, 0.54385");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.042782, 0.041322, 0.037044, 0.024396, -0.013285, -0.12428, -0.44813", \
                        "0.042001, 0.040540, 0.036263, 0.023612, -0.014078, -0.12507, -0.44891", \
                        "0.041216, 0.039745, 0.035457, 0.022797, -0.014901, -0.12590, -0.44973", \
                        "0.040594, 0.039127, 0.034834, 0.022167, -0.015538, -0.12653, -0.45037", \
                        "0.040437, 0.038967, 0.034679, 0.022007, -0.015707, -0.12669, -0.45052", \
                        "0.041265, 0.039805, 0.035512, 0.022836, -0.014883, -0.12587, -0.44970", \
                        "0.043153, 0.041682, 0.037394, 0.024711, -0.013008, -0.12400, -0.44781");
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
                    values ("0.058311, 0.064724, 0.081756, 0.12626, 0.24976, 0.60612, 1.6424", \
                        "0.064165, 0.070557, 0.087563, 0.13205, 0.25559, 0.61199, 1.6483", \
                        "0.077969, 0.084258, 0.10107, 0.14551, 0.26929, 0.62585, 1.6622", \
                        "0.10796, 0.11425, 0.13094, 0.17526, 0.29925, 0.65611, 1.6926", \
                        "0.16268, 0.16926, 0.18634, 0.23081, 0.35479, 0.71186, 1.7488", \
                        "0.26408, 0.27159, 0.28965, 0.33431, 0.45819, 0.81550, 1.8526", \
                        "0.45900, 0.46891, 0.49016, 0.53584, 0.65906, 1.0162, 2.0537");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.30729, 0.31388, 0.32867, 0.35838, 0.41653, 0.54331, 0.87543", \
                        "0.31011, 0.31669, 0.33147, 0.36118, 0.41934, 0.54614, 0.87815", \
                        "0.32258, 0.32909, 0.34384, 0.37351, 0.43163, 0.55843, 0.89057", \
                        "0.35858, 0.36511, 0.37984, 0.40948, 0.46757, 0.59434, 0.92645", \
                        "0.44677, 0.45328, 0.46802, 0.49764, 0.55572, 0.68249, 1.0146", \
                        "0.62389, 0.63044, 0.64513, 0.67471, 0.73275, 0.85949, 1.1916", \
                        "0.95545, 0.96201, 0.97682, 1.0065, 1.0647, 1.1918, 1.5243");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024681, 0.031733, 0.052087, 0.11055, 0.28341, 0.78968, 2.2644", \
                        "0.024657, 0.031737, 0.052061, 0.11055, 0.28329, 0.78964, 2.2644", \
                        "0.024627, 0.031707, 0.052060, 0.11057, 0.28344, 0.78965, 2.2642", \
                        "0.025312, 0.032170, 0.052159, 0.11057, 0.28353, 0.78956, 2.2641", \
                        "0.028177, 0.034727, 0.053908, 0.11136, 0.28374, 0.78971, 2.2643", \
                        "0.035809, 0.041284, 0.058038, 0.11273, 0.28448, 0.79001, 2.2645", \
                        "0.050045, 0.054694, 0.067650, 0.11582, 0.28467, 0.79066, 2.2648");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036635, 0.040061, 0.048489, 0.068522, 0.11898, 0.26115, 0.69615", \
                        "0.036555, 0.040028, 0.048488, 0.068545, 0.11895, 0.26115, 0.69602", \
                        "0.036680, 0.040023, 0.048422, 0.068564, 0.11900, 0.26112, 0.69615", \
                        "0.036681, 0.040031, 0.048440, 0.068561, 0.11903, 0.26115, 0.69614", \
                        "0.036639, 0.039983, 0.048435, 0.068533, 0.11895, 0.26114, 0.69556", \
                        "0.036538, 0.039947, 0.048403, 0.068480, 0.11899, 0.26113, 0.69615", \
                        "0.036721, 0.040211, 0.048677, 0.068818, 0.11934, 0.26181, 0.69603");
                }
            }
        }
    }
}
