/* gatelabs standard cells at ff_027C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_027C_1v95_vddl1v80") {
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
    operating_conditions ("ff_027C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.048968;
        leakage_power () {
            value : 0.055490;
            when : "!A";
        }
        leakage_power () {
            value : 0.042446;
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
            capacitance : 0.0048570;
            rise_capacitance : 0.0048579;
            fall_capacitance : 0.0048561;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29278;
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
                    values ("0.035831, 0.040046, 0.051541, 0.082565, 0.16786, 0.41295, 1.1252", \
                        "0.040628, 0.044804, 0.056198, 0.087130, 0.17250, 0.41773, 1.1300", \
                        "0.051312, 0.055398, 0.066556, 0.097251, 0.18271, 0.42814, 1.1406", \
                        "0.068084, 0.072525, 0.083919, 0.11444, 0.19972, 0.44533, 1.1580", \
                        "0.090802, 0.096431, 0.10931, 0.14002, 0.22491, 0.47045, 1.1833", \
                        "0.12133, 0.12840, 0.14468, 0.17752, 0.26129, 0.50628, 1.2189", \
                        "0.16479, 0.17267, 0.19167, 0.22874, 0.31137, 0.55438, 1.2662");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.19085, 0.19563, 0.20676, 0.23000, 0.27549, 0.37254, 0.62549", \
                        "0.19241, 0.19716, 0.20826, 0.23146, 0.27694, 0.37400, 0.62685", \
                        "0.20197, 0.20671, 0.21778, 0.24095, 0.28640, 0.38346, 0.63635", \
                        "0.22748, 0.23222, 0.24330, 0.26646, 0.31192, 0.40897, 0.66183", \
                        "0.27095, 0.27570, 0.28678, 0.30992, 0.35536, 0.45243, 0.70542", \
                        "0.33868, 0.34344, 0.35456, 0.37781, 0.42348, 0.52098, 0.77417", \
                        "0.46032, 0.46510, 0.47626, 0.49956, 0.54532, 0.64284, 0.89645");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.014499, 0.019290, 0.033478, 0.074249, 0.19351, 0.54230, 1.5593", \
                        "0.014510, 0.019336, 0.033501, 0.074286, 0.19349, 0.54245, 1.5593", \
                        "0.015015, 0.019664, 0.033598, 0.074208, 0.19346, 0.54218, 1.5592", \
                        "0.018030, 0.022233, 0.035105, 0.074656, 0.19345, 0.54228, 1.5588", \
                        "0.024294, 0.028564, 0.039951, 0.076406, 0.19362, 0.54265, 1.5594", \
                        "0.033667, 0.038977, 0.050684, 0.081787, 0.19432, 0.54295, 1.5595", \
                        "0.045211, 0.050703, 0.063786, 0.091435, 0.19573, 0.54277, 1.5599");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025489, 0.028547, 0.035909, 0.052468, 0.090247, 0.19424, 0.51736", \
                        "0.025481, 0.028548, 0.035917, 0.052470, 0.090254, 0.19424, 0.51726", \
                        "0.025504, 0.028533, 0.035913, 0.052467, 0.090264, 0.19424, 0.51728", \
                        "0.025485, 0.028537, 0.035911, 0.052451, 0.090226, 0.19425, 0.51725", \
                        "0.025497, 0.028527, 0.035927, 0.052462, 0.090288, 0.19424, 0.51736", \
                        "0.025689, 0.028750, 0.036151, 0.052788, 0.090696, 0.19500, 0.51755", \
                        "0.025834, 0.028908, 0.036326, 0.052958, 0.090875, 0.19502, 0.51850");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.035318, 0.037314, 0.043030, 0.059119, 0.10451, 0.23533, 0.61558", \
                        "0.035360, 0.037331, 0.042987, 0.059026, 0.10446, 0.23534, 0.61562", \
                        "0.035833, 0.037734, 0.043254, 0.059184, 0.10470, 0.23570, 0.61605", \
                        "0.037964, 0.039776, 0.045124, 0.060843, 0.10629, 0.23743, 0.61790", \
                        "0.043372, 0.045069, 0.050169, 0.065561, 0.11075, 0.24189, 0.62249", \
                        "0.055606, 0.057112, 0.061909, 0.076807, 0.12144, 0.25221, 0.63290", \
                        "0.081900, 0.083172, 0.087574, 0.10188, 0.14562, 0.27555, 0.65582");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.060565, 0.058414, 0.052694, 0.037263, -0.0071752, -0.13749, -0.51767", \
                        "0.059289, 0.057135, 0.051393, 0.035951, -0.0085122, -0.13884, -0.51894", \
                        "0.058298, 0.056154, 0.050396, 0.034944, -0.0095356, -0.13984, -0.51990", \
                        "0.058324, 0.056158, 0.050417, 0.034953, -0.0095354, -0.13984, -0.51990", \
                        "0.059617, 0.057457, 0.051706, 0.036224, -0.0082741, -0.13857, -0.51860", \
                        "0.062655, 0.060491, 0.054728, 0.039225, -0.0052928, -0.13560, -0.51559", \
                        "0.070191, 0.068024, 0.062222, 0.046701, 0.0021584, -0.12813, -0.50814");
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
                    values ("0.035831, 0.040046, 0.051541, 0.082565, 0.16786, 0.41295, 1.1252", \
                        "0.040628, 0.044804, 0.056198, 0.087130, 0.17250, 0.41773, 1.1300", \
                        "0.051312, 0.055398, 0.066556, 0.097251, 0.18271, 0.42814, 1.1406", \
                        "0.068084, 0.072525, 0.083919, 0.11444, 0.19972, 0.44533, 1.1580", \
                        "0.090802, 0.096431, 0.10931, 0.14002, 0.22491, 0.47045, 1.1833", \
                        "0.12133, 0.12840, 0.14468, 0.17752, 0.26129, 0.50628, 1.2189", \
                        "0.16479, 0.17267, 0.19167, 0.22874, 0.31137, 0.55438, 1.2662");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.19085, 0.19563, 0.20676, 0.23000, 0.27549, 0.37254, 0.62549", \
                        "0.19241, 0.19716, 0.20826, 0.23146, 0.27694, 0.37400, 0.62685", \
                        "0.20197, 0.20671, 0.21778, 0.24095, 0.28640, 0.38346, 0.63635", \
                        "0.22748, 0.23222, 0.24330, 0.26646, 0.31192, 0.40897, 0.66183", \
                        "0.27095, 0.27570, 0.28678, 0.30992, 0.35536, 0.45243, 0.70542", \
                        "0.33868, 0.34344, 0.35456, 0.37781, 0.42348, 0.52098, 0.77417", \
                        "0.46032, 0.46510, 0.47626, 0.49956, 0.54532, 0.64284, 0.89645");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.014499, 0.019290, 0.033478, 0.074249, 0.19351, 0.54230, 1.5593", \
                        "0.014510, 0.019336, 0.033501, 0.074286, 0.19349, 0.54245, 1.5593", \
                        "0.015015, 0.019664, 0.033598, 0.074208, 0.19346, 0.54218, 1.5592", \
                        "0.018030, 0.022233, 0.035105, 0.074656, 0.19345, 0.54228, 1.5588", \
                        "0.024294, 0.028564, 0.039951, 0.076406, 0.19362, 0.54265, 1.5594", \
                        "0.033667, 0.038977, 0.050684, 0.081787, 0.19432, 0.54295, 1.5595", \
                        "0.045211, 0.050703, 0.063786, 0.091435, 0.19573, 0.54277, 1.5599");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025489, 0.028547, 0.035909, 0.052468, 0.090247, 0.19424, 0.51736", \
                        "0.025481, 0.028548, 0.035917, 0.052470, 0.090254, 0.19424, 0.51726", \
                        "0.025504, 0.028533, 0.035913, 0.052467, 0.090264, 0.19424, 0.51728", \
                        "0.025485, 0.028537, 0.035911, 0.052451, 0.090226, 0.19425, 0.51725", \
                        "0.025497, 0.028527, 0.035927, 0.052462, 0.090288, 0.19424, 0.51736", \
                        "0.025689, 0.028750, 0.036151, 0.052788, 0.090696, 0.19500, 0.51755", \
                        "0.025834, 0.028908, 0.036326, 0.052958, 0.090875, 0.19502, 0.51850");
                }
            }
        }
    }
}
