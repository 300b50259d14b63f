/* gatelabs standard cells at ff_n40C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_n40C_1v95_vddl1v00") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v00";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.038070;
        leakage_power () {
            value : 0.046820;
            when : "!A";
        }
        leakage_power () {
            value : 0.029321;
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
            capacitance : 0.0044114;
            rise_capacitance : 0.0044085;
            fall_capacitance : 0.0044143;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.27941;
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
                    values ("0.17464, 0.18553, 0.21093, 0.25709, 0.34562, 0.60019, 1.3434", \
                        "0.18233, 0.19320, 0.21852, 0.26477, 0.35327, 0.60795, 1.3512", \
                        "0.20069, 0.21158, 0.23693, 0.28303, 0.37154, 0.62622, 1.3694", \
                        "0.24484, 0.25571, 0.28082, 0.32689, 0.41534, 0.67004, 1.4133", \
                        "0.35339, 0.36418, 0.38910, 0.43483, 0.52320, 0.77777, 1.5210", \
                        "0.62367, 0.63440, 0.65936, 0.70461, 0.79270, 1.0468, 1.7902", \
                        "1.2689, 1.2791, 1.3028, 1.3466, 1.4339, 1.6873, 2.4299");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("1.7072, 1.7120, 1.7231, 1.7454, 1.7877, 1.8767, 2.1060", \
                        "1.7118, 1.7166, 1.7277, 1.7499, 1.7923, 1.8814, 2.1105", \
                        "1.7251, 1.7299, 1.7409, 1.7632, 1.8055, 1.8946, 2.1237", \
                        "1.7636, 1.7685, 1.7797, 1.8017, 1.8441, 1.9329, 2.1625", \
                        "1.8680, 1.8728, 1.8838, 1.9060, 1.9480, 2.0366, 2.2653", \
                        "2.1224, 2.1272, 2.1383, 2.1605, 2.2027, 2.2912, 2.5200", \
                        "2.7224, 2.7272, 2.7382, 2.7605, 2.8028, 2.8920, 3.1204");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.059633, 0.066795, 0.081564, 0.10611, 0.20673, 0.56869, 1.6338", \
                        "0.059582, 0.066804, 0.081499, 0.10602, 0.20671, 0.56846, 1.6340", \
                        "0.059447, 0.066619, 0.081380, 0.10597, 0.20644, 0.56863, 1.6336", \
                        "0.059166, 0.066382, 0.080944, 0.10571, 0.20642, 0.56871, 1.6339", \
                        "0.058383, 0.065598, 0.080210, 0.10510, 0.20659, 0.56877, 1.6337", \
                        "0.057714, 0.064842, 0.079560, 0.10468, 0.20655, 0.56859, 1.6336", \
                        "0.056906, 0.063468, 0.077357, 0.10319, 0.20646, 0.56846, 1.6340");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025165, 0.028088, 0.035143, 0.050103, 0.083804, 0.17671, 0.46493", \
                        "0.025173, 0.028117, 0.035145, 0.050111, 0.083798, 0.17671, 0.46491", \
                        "0.025184, 0.028134, 0.035159, 0.050107, 0.083857, 0.17668, 0.46486", \
                        "0.025199, 0.028111, 0.035168, 0.050080, 0.083854, 0.17671, 0.46494", \
                        "0.025219, 0.028144, 0.035206, 0.050137, 0.083877, 0.17671, 0.46490", \
                        "0.025242, 0.028152, 0.035212, 0.050151, 0.083869, 0.17672, 0.46493", \
                        "0.025255, 0.028186, 0.035212, 0.050127, 0.083863, 0.17670, 0.46490");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.058538, 0.059751, 0.064113, 0.078787, 0.12340, 0.25436, 0.63497", \
                        "0.058413, 0.059618, 0.063995, 0.078672, 0.12328, 0.25424, 0.63485", \
                        "0.058298, 0.059513, 0.063889, 0.078568, 0.12318, 0.25413, 0.63475", \
                        "0.058581, 0.059803, 0.064194, 0.078857, 0.12346, 0.25440, 0.63502", \
                        "0.061003, 0.062235, 0.066652, 0.081323, 0.12589, 0.25676, 0.63742", \
                        "0.072151, 0.073394, 0.077828, 0.092491, 0.13691, 0.26759, 0.64825", \
                        "0.10362, 0.10488, 0.10935, 0.12383, 0.16787, 0.29796, 0.67836");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.12615, 0.12418, 0.11878, 0.10357, 0.059202, -0.070890, -0.45076", \
                        "0.12567, 0.12370, 0.11831, 0.10310, 0.058736, -0.071340, -0.45125", \
                        "0.12485, 0.12287, 0.11748, 0.10227, 0.057905, -0.072185, -0.45204", \
                        "0.12375, 0.12177, 0.11637, 0.10114, 0.056755, -0.073329, -0.45321", \
                        "0.12266, 0.12067, 0.11528, 0.10004, 0.055648, -0.074485, -0.45437", \
                        "0.12173, 0.11975, 0.11434, 0.099105, 0.054716, -0.075401, -0.45524", \
                        "0.12093, 0.11895, 0.11355, 0.098310, 0.053937, -0.076128, -0.45595");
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
                    values ("0.17464, 0.18553, 0.21093, 0.25709, 0.34562, 0.60019, 1.3434", \
                        "0.18233, 0.19320, 0.21852, 0.26477, 0.35327, 0.60795, 1.3512", \
                        "0.20069, 0.21158, 0.23693, 0.28303, 0.37154, 0.62622, 1.3694", \
                        "0.24484, 0.25571, 0.28082, 0.32689, 0.41534, 0.67004, 1.4133", \
                        "0.35339, 0.36418, 0.38910, 0.43483, 0.52320, 0.77777, 1.5210", \
                        "0.62367, 0.63440, 0.65936, 0.70461, 0.79270, 1.0468, 1.7902", \
                        "1.2689, 1.2791, 1.3028, 1.3466, 1.4339, 1.6873, 2.4299");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("1.7072, 1.7120, 1.7231, 1.7454, 1.7877, 1.8767, 2.1060", \
                        "1.7118, 1.7166, 1.7277, 1.7499, 1.7923, 1.8814, 2.1105", \
                        "1.7251, 1.7299, 1.7409, 1.7632, 1.8055, 1.8946, 2.1237", \
                        "1.7636, 1.7685, 1.7797, 1.8017, 1.8441, 1.9329, 2.1625", \
                        "1.8680, 1.8728, 1.8838, 1.9060, 1.9480, 2.0366, 2.2653", \
                        "2.1224, 2.1272, 2.1383, 2.1605, 2.2027, 2.2912, 2.5200", \
                        "2.7224, 2.7272, 2.7382, 2.7605, 2.8028, 2.8920, 3.1204");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.059633, 0.066795, 0.081564, 0.10611, 0.20673, 0.56869, 1.6338", \
                        "0.059582, 0.066804, 0.081499, 0.10602, 0.20671, 0.56846, 1.6340", \
                        "0.059447, 0.066619, 0.081380, 0.10597, 0.20644, 0.56863, 1.6336", \
                        "0.059166, 0.066382, 0.080944, 0.10571, 0.20642, 0.56871, 1.6339", \
                        "0.058383, 0.065598, 0.080210, 0.10510, 0.20659, 0.56877, 1.6337", \
                        "0.057714, 0.064842, 0.079560, 0.10468, 0.20655, 0.56859, 1.6336", \
                        "0.056906, 0.063468, 0.077357, 0.10319, 0.20646, 0.56846, 1.6340");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025165, 0.028088, 0.035143, 0.050103, 0.083804, 0.17671, 0.46493", \
                        "0.025173, 0.028117, 0.035145, 0.050111, 0.083798, 0.17671, 0.46491", \
                        "0.025184, 0.028134, 0.035159, 0.050107, 0.083857, 0.17668, 0.46486", \
                        "0.025199, 0.028111, 0.035168, 0.050080, 0.083854, 0.17671, 0.46494", \
                        "0.025219, 0.028144, 0.035206, 0.050137, 0.083877, 0.17671, 0.46490", \
                        "0.025242, 0.028152, 0.035212, 0.050151, 0.083869, 0.17672, 0.46493", \
                        "0.025255, 0.028186, 0.035212, 0.050127, 0.083863, 0.17670, 0.46490");
                }
            }
        }
    }
}
