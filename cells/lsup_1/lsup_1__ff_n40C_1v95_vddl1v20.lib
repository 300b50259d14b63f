/* gatelabs standard cells at ff_n40C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_n40C_1v95_vddl1v20") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v20";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.030331;
        leakage_power () {
            value : 0.034703;
            when : "!A";
        }
        leakage_power () {
            value : 0.025959;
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
            capacitance : 0.0045766;
            rise_capacitance : 0.0045756;
            fall_capacitance : 0.0045775;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12546;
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
                    values ("0.072760, 0.081034, 0.10104, 0.15024, 0.27836, 0.61815, 1.5242", \
                        "0.079817, 0.088086, 0.10808, 0.15728, 0.28550, 0.62523, 1.5312", \
                        "0.096587, 0.10483, 0.12475, 0.17389, 0.30216, 0.64197, 1.5480", \
                        "0.13740, 0.14554, 0.16524, 0.21418, 0.34248, 0.68254, 1.5889", \
                        "0.23294, 0.24132, 0.26085, 0.30937, 0.43747, 0.77766, 1.6843", \
                        "0.43463, 0.44498, 0.46603, 0.51418, 0.64158, 0.98158, 1.8883", \
                        "0.86232, 0.87494, 0.89969, 0.94816, 1.0745, 1.4138, 2.3203");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.37469, 0.38060, 0.39314, 0.41776, 0.46742, 0.58078, 0.87381", \
                        "0.37981, 0.38569, 0.39820, 0.42289, 0.47251, 0.58591, 0.87894", \
                        "0.39518, 0.40112, 0.41362, 0.43827, 0.48792, 0.60123, 0.89438", \
                        "0.43632, 0.44218, 0.45473, 0.47939, 0.52901, 0.64233, 0.93547", \
                        "0.53708, 0.54295, 0.55543, 0.58003, 0.62957, 0.74285, 1.0360", \
                        "0.77525, 0.78117, 0.79366, 0.81828, 0.86787, 0.98109, 1.2742", \
                        "1.3252, 1.3311, 1.3435, 1.3681, 1.4178, 1.5311, 1.8240");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031121, 0.039709, 0.063379, 0.13027, 0.31312, 0.80420, 2.1155", \
                        "0.031106, 0.039762, 0.063423, 0.13026, 0.31339, 0.80419, 2.1154", \
                        "0.031147, 0.039794, 0.063431, 0.13026, 0.31342, 0.80421, 2.1154", \
                        "0.031136, 0.039821, 0.063381, 0.13023, 0.31318, 0.80421, 2.1155", \
                        "0.035139, 0.042618, 0.064467, 0.13035, 0.31351, 0.80399, 2.1154", \
                        "0.045800, 0.052340, 0.070569, 0.13143, 0.31371, 0.80417, 2.1153", \
                        "0.059490, 0.066068, 0.081009, 0.13487, 0.31348, 0.80418, 2.1155");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024996, 0.028882, 0.037754, 0.058206, 0.10938, 0.25011, 0.64227", \
                        "0.024989, 0.028893, 0.037760, 0.058207, 0.10939, 0.25012, 0.64228", \
                        "0.024986, 0.028853, 0.037756, 0.058204, 0.10941, 0.25010, 0.64223", \
                        "0.024986, 0.028883, 0.037758, 0.058177, 0.10939, 0.25018, 0.64224", \
                        "0.024978, 0.028863, 0.037763, 0.058221, 0.10940, 0.25017, 0.64222", \
                        "0.024980, 0.028850, 0.037763, 0.058218, 0.10939, 0.25012, 0.64223", \
                        "0.024976, 0.028838, 0.037756, 0.058187, 0.10938, 0.25011, 0.64226");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028805, 0.030447, 0.034854, 0.046452, 0.076901, 0.15777, 0.37341", \
                        "0.028779, 0.030420, 0.034824, 0.046422, 0.076879, 0.15776, 0.37339", \
                        "0.029029, 0.030667, 0.035053, 0.046634, 0.077108, 0.15801, 0.37366", \
                        "0.030586, 0.032198, 0.036539, 0.048069, 0.078558, 0.15952, 0.37521", \
                        "0.036209, 0.037771, 0.042028, 0.053460, 0.083906, 0.16493, 0.38069", \
                        "0.048823, 0.050321, 0.054454, 0.065733, 0.096053, 0.17703, 0.39287", \
                        "0.074145, 0.075565, 0.079581, 0.090675, 0.12075, 0.20151, 0.41734");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045081, 0.043562, 0.039487, 0.028447, -0.0015336, -0.082179, -0.29777", \
                        "0.044531, 0.042997, 0.038922, 0.027895, -0.0020911, -0.082738, -0.29832", \
                        "0.043873, 0.042344, 0.038262, 0.027224, -0.0027668, -0.083413, -0.29899", \
                        "0.043305, 0.041776, 0.037692, 0.026645, -0.0033469, -0.083991, -0.29957", \
                        "0.042890, 0.041353, 0.037275, 0.026222, -0.0037871, -0.084426, -0.30000", \
                        "0.042562, 0.041040, 0.036961, 0.025899, -0.0041097, -0.084749, -0.30033", \
                        "0.046032, 0.044489, 0.040405, 0.029341, -0.00066139, -0.081274, -0.29685");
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
                    values ("0.072760, 0.081034, 0.10104, 0.15024, 0.27836, 0.61815, 1.5242", \
                        "0.079817, 0.088086, 0.10808, 0.15728, 0.28550, 0.62523, 1.5312", \
                        "0.096587, 0.10483, 0.12475, 0.17389, 0.30216, 0.64197, 1.5480", \
                        "0.13740, 0.14554, 0.16524, 0.21418, 0.34248, 0.68254, 1.5889", \
                        "0.23294, 0.24132, 0.26085, 0.30937, 0.43747, 0.77766, 1.6843", \
                        "0.43463, 0.44498, 0.46603, 0.51418, 0.64158, 0.98158, 1.8883", \
                        "0.86232, 0.87494, 0.89969, 0.94816, 1.0745, 1.4138, 2.3203");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.37469, 0.38060, 0.39314, 0.41776, 0.46742, 0.58078, 0.87381", \
                        "0.37981, 0.38569, 0.39820, 0.42289, 0.47251, 0.58591, 0.87894", \
                        "0.39518, 0.40112, 0.41362, 0.43827, 0.48792, 0.60123, 0.89438", \
                        "0.43632, 0.44218, 0.45473, 0.47939, 0.52901, 0.64233, 0.93547", \
                        "0.53708, 0.54295, 0.55543, 0.58003, 0.62957, 0.74285, 1.0360", \
                        "0.77525, 0.78117, 0.79366, 0.81828, 0.86787, 0.98109, 1.2742", \
                        "1.3252, 1.3311, 1.3435, 1.3681, 1.4178, 1.5311, 1.8240");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031121, 0.039709, 0.063379, 0.13027, 0.31312, 0.80420, 2.1155", \
                        "0.031106, 0.039762, 0.063423, 0.13026, 0.31339, 0.80419, 2.1154", \
                        "0.031147, 0.039794, 0.063431, 0.13026, 0.31342, 0.80421, 2.1154", \
                        "0.031136, 0.039821, 0.063381, 0.13023, 0.31318, 0.80421, 2.1155", \
                        "0.035139, 0.042618, 0.064467, 0.13035, 0.31351, 0.80399, 2.1154", \
                        "0.045800, 0.052340, 0.070569, 0.13143, 0.31371, 0.80417, 2.1153", \
                        "0.059490, 0.066068, 0.081009, 0.13487, 0.31348, 0.80418, 2.1155");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024996, 0.028882, 0.037754, 0.058206, 0.10938, 0.25011, 0.64227", \
                        "0.024989, 0.028893, 0.037760, 0.058207, 0.10939, 0.25012, 0.64228", \
                        "0.024986, 0.028853, 0.037756, 0.058204, 0.10941, 0.25010, 0.64223", \
                        "0.024986, 0.028883, 0.037758, 0.058177, 0.10939, 0.25018, 0.64224", \
                        "0.024978, 0.028863, 0.037763, 0.058221, 0.10940, 0.25017, 0.64222", \
                        "0.024980, 0.028850, 0.037763, 0.058218, 0.10939, 0.25012, 0.64223", \
                        "0.024976, 0.028838, 0.037756, 0.058187, 0.10938, 0.25011, 0.64226");
                }
            }
        }
    }
}
