/* gatelabs standard cells at ss_125C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_125C_1v60_vddl1v00") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.11301;
        leakage_power () {
            value : 0.10212;
            when : "!A";
        }
        leakage_power () {
            value : 0.12390;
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
            capacitance : 0.0044032;
            rise_capacitance : 0.0044032;
            fall_capacitance : 0.0044032;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.16141;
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
                    values ("0.26209, 0.27799, 0.31291, 0.37961, 0.53129, 0.96063, 2.2079", \
                        "0.26994, 0.28575, 0.32070, 0.38737, 0.53913, 0.96839, 2.2156", \
                        "0.28800, 0.30376, 0.33871, 0.40534, 0.55710, 0.98639, 2.2335", \
                        "0.33049, 0.34613, 0.38101, 0.44759, 0.59926, 1.0287, 2.2759", \
                        "0.43199, 0.44762, 0.48224, 0.54852, 0.70003, 1.1295, 2.3768", \
                        "0.68067, 0.69630, 0.73013, 0.79568, 0.94679, 1.3764, 2.6240", \
                        "1.2858, 1.3011, 1.3347, 1.3998, 1.5503, 1.9794, 3.2273");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.93748, 0.94787, 0.97153, 1.0196, 1.1142, 1.3217, 1.8714", \
                        "0.94251, 0.95293, 0.97661, 1.0247, 1.1193, 1.3269, 1.8765", \
                        "0.95581, 0.96617, 0.98988, 1.0380, 1.1326, 1.3401, 1.8898", \
                        "0.99117, 1.0014, 1.0251, 1.0731, 1.1676, 1.3752, 1.9249", \
                        "1.0820, 1.0922, 1.1159, 1.1638, 1.2582, 1.4655, 2.0150", \
                        "1.3039, 1.3141, 1.3377, 1.3857, 1.4801, 1.6876, 2.2367", \
                        "1.8281, 1.8384, 1.8621, 1.9101, 2.0048, 2.2124, 2.7615");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.079958, 0.088448, 0.10782, 0.15946, 0.35079, 0.96136, 2.7506", \
                        "0.079873, 0.088584, 0.10777, 0.15940, 0.35093, 0.96140, 2.7507", \
                        "0.079892, 0.088528, 0.10769, 0.15928, 0.35094, 0.96154, 2.7506", \
                        "0.079769, 0.088441, 0.10769, 0.15912, 0.35092, 0.96145, 2.7506", \
                        "0.079428, 0.087976, 0.10727, 0.15915, 0.35086, 0.96157, 2.7505", \
                        "0.077880, 0.086391, 0.10564, 0.15844, 0.35093, 0.96163, 2.7507", \
                        "0.080826, 0.088228, 0.10696, 0.15918, 0.35102, 0.96172, 2.7507");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057680, 0.063498, 0.077700, 0.11132, 0.19559, 0.43596, 1.1733", \
                        "0.057669, 0.063507, 0.077714, 0.11132, 0.19558, 0.43592, 1.1733", \
                        "0.057683, 0.063434, 0.077779, 0.11133, 0.19557, 0.43582, 1.1734", \
                        "0.057645, 0.063451, 0.077715, 0.11133, 0.19559, 0.43598, 1.1734", \
                        "0.057579, 0.063434, 0.077768, 0.11135, 0.19561, 0.43596, 1.1735", \
                        "0.057649, 0.063433, 0.077742, 0.11132, 0.19551, 0.43599, 1.1735", \
                        "0.057637, 0.063402, 0.077721, 0.11132, 0.19551, 0.43582, 1.1734");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031569, 0.032684, 0.036134, 0.046569, 0.077056, 0.16525, 0.42129", \
                        "0.031510, 0.032628, 0.036074, 0.046507, 0.076997, 0.16519, 0.42123", \
                        "0.031444, 0.032560, 0.035993, 0.046436, 0.076924, 0.16512, 0.42116", \
                        "0.031484, 0.032594, 0.036036, 0.046471, 0.076948, 0.16516, 0.42121", \
                        "0.032010, 0.033121, 0.036556, 0.046978, 0.077426, 0.16566, 0.42174", \
                        "0.034781, 0.035894, 0.039316, 0.049685, 0.080041, 0.16830, 0.42446", \
                        "0.044944, 0.046041, 0.049406, 0.059660, 0.089883, 0.17802, 0.43426");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.038503, 0.037295, 0.033822, 0.023720, -0.0060539, -0.093666, -0.34951", \
                        "0.038333, 0.037128, 0.033660, 0.023558, -0.0062164, -0.093832, -0.34968", \
                        "0.038032, 0.036831, 0.033358, 0.023263, -0.0065110, -0.094134, -0.34997", \
                        "0.037587, 0.036385, 0.032909, 0.022807, -0.0069817, -0.094589, -0.35043", \
                        "0.037074, 0.035864, 0.032390, 0.022282, -0.0075085, -0.095120, -0.35095", \
                        "0.036611, 0.035399, 0.031921, 0.021806, -0.0079843, -0.095588, -0.35142", \
                        "0.036330, 0.035125, 0.031649, 0.021546, -0.0082378, -0.095843, -0.35166");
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
                    values ("0.26209, 0.27799, 0.31291, 0.37961, 0.53129, 0.96063, 2.2079", \
                        "0.26994, 0.28575, 0.32070, 0.38737, 0.53913, 0.96839, 2.2156", \
                        "0.28800, 0.30376, 0.33871, 0.40534, 0.55710, 0.98639, 2.2335", \
                        "0.33049, 0.34613, 0.38101, 0.44759, 0.59926, 1.0287, 2.2759", \
                        "0.43199, 0.44762, 0.48224, 0.54852, 0.70003, 1.1295, 2.3768", \
                        "0.68067, 0.69630, 0.73013, 0.79568, 0.94679, 1.3764, 2.6240", \
                        "1.2858, 1.3011, 1.3347, 1.3998, 1.5503, 1.9794, 3.2273");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.93748, 0.94787, 0.97153, 1.0196, 1.1142, 1.3217, 1.8714", \
                        "0.94251, 0.95293, 0.97661, 1.0247, 1.1193, 1.3269, 1.8765", \
                        "0.95581, 0.96617, 0.98988, 1.0380, 1.1326, 1.3401, 1.8898", \
                        "0.99117, 1.0014, 1.0251, 1.0731, 1.1676, 1.3752, 1.9249", \
                        "1.0820, 1.0922, 1.1159, 1.1638, 1.2582, 1.4655, 2.0150", \
                        "1.3039, 1.3141, 1.3377, 1.3857, 1.4801, 1.6876, 2.2367", \
                        "1.8281, 1.8384, 1.8621, 1.9101, 2.0048, 2.2124, 2.7615");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.079958, 0.088448, 0.10782, 0.15946, 0.35079, 0.96136, 2.7506", \
                        "0.079873, 0.088584, 0.10777, 0.15940, 0.35093, 0.96140, 2.7507", \
                        "0.079892, 0.088528, 0.10769, 0.15928, 0.35094, 0.96154, 2.7506", \
                        "0.079769, 0.088441, 0.10769, 0.15912, 0.35092, 0.96145, 2.7506", \
                        "0.079428, 0.087976, 0.10727, 0.15915, 0.35086, 0.96157, 2.7505", \
                        "0.077880, 0.086391, 0.10564, 0.15844, 0.35093, 0.96163, 2.7507", \
                        "0.080826, 0.088228, 0.10696, 0.15918, 0.35102, 0.96172, 2.7507");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057680, 0.063498, 0.077700, 0.11132, 0.19559, 0.43596, 1.1733", \
                        "0.057669, 0.063507, 0.077714, 0.11132, 0.19558, 0.43592, 1.1733", \
                        "0.057683, 0.063434, 0.077779, 0.11133, 0.19557, 0.43582, 1.1734", \
                        "0.057645, 0.063451, 0.077715, 0.11133, 0.19559, 0.43598, 1.1734", \
                        "0.057579, 0.063434, 0.077768, 0.11135, 0.19561, 0.43596, 1.1735", \
                        "0.057649, 0.063433, 0.077742, 0.11132, 0.19551, 0.43599, 1.1735", \
                        "0.057637, 0.063402, 0.077721, 0.11132, 0.19551, 0.43582, 1.1734");
                }
            }
        }
    }
}
