/* gatelabs standard cells at tt_027C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_027C_1v80_vddl1v40") {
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
    operating_conditions ("tt_027C_1v80_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v40";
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
        cell_leakage_power : 0.025678;
        leakage_power () {
            value : 0.028115;
            when : "!A";
        }
        leakage_power () {
            value : 0.023241;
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
            capacitance : 0.0046209;
            rise_capacitance : 0.0046208;
            fall_capacitance : 0.0046209;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.21259;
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
                    values ("0.070733, 0.076994, 0.093318, 0.13498, 0.24789, 0.57230, 1.5154", \
                        "0.077063, 0.083316, 0.099635, 0.14128, 0.25423, 0.57867, 1.5218", \
                        "0.091973, 0.098220, 0.11445, 0.15600, 0.26900, 0.59350, 1.5368", \
                        "0.12764, 0.13376, 0.14978, 0.19114, 0.30425, 0.62907, 1.5724", \
                        "0.20329, 0.20983, 0.22627, 0.26753, 0.38049, 0.70554, 1.6492", \
                        "0.34901, 0.35723, 0.37570, 0.41786, 0.53061, 0.85559, 1.7994", \
                        "0.64065, 0.65184, 0.67545, 0.72049, 0.83254, 1.1573, 2.1011");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.33426, 0.34106, 0.35679, 0.38864, 0.45112, 0.58836, 0.95154", \
                        "0.33791, 0.34480, 0.36050, 0.39237, 0.45484, 0.59208, 0.95525", \
                        "0.35065, 0.35747, 0.37313, 0.40497, 0.46745, 0.60472, 0.96780", \
                        "0.38630, 0.39313, 0.40874, 0.44057, 0.50301, 0.64022, 1.0034", \
                        "0.47493, 0.48179, 0.49743, 0.52921, 0.59162, 0.72885, 1.0918", \
                        "0.66503, 0.67185, 0.68749, 0.71925, 0.78163, 0.91876, 1.2817", \
                        "1.0148, 1.0215, 1.0373, 1.0691, 1.1317, 1.2692, 1.6322");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025874, 0.032388, 0.050915, 0.10424, 0.26334, 0.73213, 2.0982", \
                        "0.025864, 0.032396, 0.050893, 0.10424, 0.26353, 0.73217, 2.0983", \
                        "0.025892, 0.032362, 0.050871, 0.10422, 0.26333, 0.73201, 2.0983", \
                        "0.026091, 0.032470, 0.050958, 0.10410, 0.26352, 0.73191, 2.0980", \
                        "0.030631, 0.036237, 0.053207, 0.10486, 0.26357, 0.73219, 2.0981", \
                        "0.041479, 0.046315, 0.060540, 0.10774, 0.26433, 0.73233, 2.0982", \
                        "0.058564, 0.063814, 0.075553, 0.11433, 0.26476, 0.73256, 2.0981");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037562, 0.041511, 0.051103, 0.073232, 0.12866, 0.28687, 0.77200", \
                        "0.037595, 0.041548, 0.051109, 0.073231, 0.12865, 0.28700, 0.77198", \
                        "0.037552, 0.041521, 0.051121, 0.073234, 0.12866, 0.28678, 0.77199", \
                        "0.037558, 0.041514, 0.051120, 0.073227, 0.12863, 0.28693, 0.77199", \
                        "0.037586, 0.041527, 0.051091, 0.073227, 0.12866, 0.28700, 0.77191", \
                        "0.037512, 0.041517, 0.051073, 0.073200, 0.12866, 0.28695, 0.77192", \
                        "0.037682, 0.041667, 0.051234, 0.073416, 0.12901, 0.28734, 0.77162");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028695, 0.030345, 0.035123, 0.048697, 0.087229, 0.19868, 0.52266", \
                        "0.028650, 0.030302, 0.035075, 0.048646, 0.087187, 0.19865, 0.52263", \
                        "0.028764, 0.030407, 0.035145, 0.048689, 0.087265, 0.19875, 0.52275", \
                        "0.029677, 0.031283, 0.035959, 0.049436, 0.088065, 0.19966, 0.52371", \
                        "0.033137, 0.034687, 0.039267, 0.052626, 0.091246, 0.20293, 0.52710", \
                        "0.041006, 0.042476, 0.046912, 0.060092, 0.098580, 0.21027, 0.53456", \
                        "0.057475, 0.058845, 0.063114, 0.076056, 0.11427, 0.22580, 0.55016");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.042366, 0.040846, 0.036465, 0.023738, -0.013937, -0.12490, -0.44873", \
                        "0.041797, 0.040277, 0.035903, 0.023177, -0.014509, -0.12547, -0.44930", \
                        "0.041129, 0.039590, 0.035208, 0.022477, -0.015213, -0.12617, -0.44999", \
                        "0.040522, 0.038978, 0.034595, 0.021857, -0.015843, -0.12680, -0.45062", \
                        "0.040142, 0.038600, 0.034217, 0.021473, -0.016234, -0.12719, -0.45101", \
                        "0.041179, 0.039648, 0.035265, 0.022522, -0.015190, -0.12614, -0.44996", \
                        "0.043742, 0.042197, 0.037815, 0.025052, -0.012665, -0.12360, -0.44741");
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
                    values ("0.070733, 0.076994, 0.093318, 0.13498, 0.24789, 0.57230, 1.5154", \
                        "0.077063, 0.083316, 0.099635, 0.14128, 0.25423, 0.57867, 1.5218", \
                        "0.091973, 0.098220, 0.11445, 0.15600, 0.26900, 0.59350, 1.5368", \
                        "0.12764, 0.13376, 0.14978, 0.19114, 0.30425, 0.62907, 1.5724", \
                        "0.20329, 0.20983, 0.22627, 0.26753, 0.38049, 0.70554, 1.6492", \
                        "0.34901, 0.35723, 0.37570, 0.41786, 0.53061, 0.85559, 1.7994", \
                        "0.64065, 0.65184, 0.67545, 0.72049, 0.83254, 1.1573, 2.1011");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.33426, 0.34106, 0.35679, 0.38864, 0.45112, 0.58836, 0.95154", \
                        "0.33791, 0.34480, 0.36050, 0.39237, 0.45484, 0.59208, 0.95525", \
                        "0.35065, 0.35747, 0.37313, 0.40497, 0.46745, 0.60472, 0.96780", \
                        "0.38630, 0.39313, 0.40874, 0.44057, 0.50301, 0.64022, 1.0034", \
                        "0.47493, 0.48179, 0.49743, 0.52921, 0.59162, 0.72885, 1.0918", \
                        "0.66503, 0.67185, 0.68749, 0.71925, 0.78163, 0.91876, 1.2817", \
                        "1.0148, 1.0215, 1.0373, 1.0691, 1.1317, 1.2692, 1.6322");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025874, 0.032388, 0.050915, 0.10424, 0.26334, 0.73213, 2.0982", \
                        "0.025864, 0.032396, 0.050893, 0.10424, 0.26353, 0.73217, 2.0983", \
                        "0.025892, 0.032362, 0.050871, 0.10422, 0.26333, 0.73201, 2.0983", \
                        "0.026091, 0.032470, 0.050958, 0.10410, 0.26352, 0.73191, 2.0980", \
                        "0.030631, 0.036237, 0.053207, 0.10486, 0.26357, 0.73219, 2.0981", \
                        "0.041479, 0.046315, 0.060540, 0.10774, 0.26433, 0.73233, 2.0982", \
                        "0.058564, 0.063814, 0.075553, 0.11433, 0.26476, 0.73256, 2.0981");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037562, 0.041511, 0.051103, 0.073232, 0.12866, 0.28687, 0.77200", \
                        "0.037595, 0.041548, 0.051109, 0.073231, 0.12865, 0.28700, 0.77198", \
                        "0.037552, 0.041521, 0.051121, 0.073234, 0.12866, 0.28678, 0.77199", \
                        "0.037558, 0.041514, 0.051120, 0.073227, 0.12863, 0.28693, 0.77199", \
                        "0.037586, 0.041527, 0.051091, 0.073227, 0.12866, 0.28700, 0.77191", \
                        "0.037512, 0.041517, 0.051073, 0.073200, 0.12866, 0.28695, 0.77192", \
                        "0.037682, 0.041667, 0.051234, 0.073416, 0.12901, 0.28734, 0.77162");
                }
            }
        }
    }
}
