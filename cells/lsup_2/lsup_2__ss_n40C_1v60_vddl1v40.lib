/* gatelabs standard cells at ss_n40C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_n40C_1v60_vddl1v40") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.016204;
        leakage_power () {
            value : 0.016643;
            when : "!A";
        }
        leakage_power () {
            value : 0.015765;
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
            capacitance : 0.0043299;
            rise_capacitance : 0.0043286;
            fall_capacitance : 0.0043312;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12775;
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
                    values ("0.085381, 0.095419, 0.12268, 0.19524, 0.39774, 0.98134, 2.6787", \
                        "0.092214, 0.10219, 0.12944, 0.20196, 0.40451, 0.98816, 2.6855", \
                        "0.10810, 0.11804, 0.14507, 0.21743, 0.42014, 1.0040, 2.7014", \
                        "0.14554, 0.15529, 0.18198, 0.25409, 0.45702, 1.0413, 2.7390", \
                        "0.22798, 0.23778, 0.26433, 0.33606, 0.53897, 1.1237, 2.8218", \
                        "0.39152, 0.40201, 0.42945, 0.50149, 0.70410, 1.2888, 2.9874", \
                        "0.73190, 0.74394, 0.77313, 0.84568, 1.0481, 1.6327, 3.3315");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.61318, 0.62320, 0.64520, 0.68749, 0.76586, 0.92725, 1.3359", \
                        "0.61508, 0.62518, 0.64716, 0.68946, 0.76787, 0.92931, 1.3378", \
                        "0.62726, 0.63729, 0.65921, 0.70143, 0.77983, 0.94132, 1.3498", \
                        "0.66669, 0.67674, 0.69864, 0.74085, 0.81918, 0.98059, 1.3892", \
                        "0.76851, 0.77855, 0.80046, 0.84261, 0.92087, 1.0822, 1.4909", \
                        "1.0114, 1.0214, 1.0433, 1.0855, 1.1637, 1.3249, 1.7335", \
                        "1.5695, 1.5794, 1.6014, 1.6435, 1.7218, 1.8831, 2.2915");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033988, 0.045470, 0.077694, 0.16946, 0.44024, 1.2324, 3.5412", \
                        "0.034068, 0.045486, 0.077670, 0.16947, 0.44014, 1.2324, 3.5413", \
                        "0.034064, 0.045450, 0.077666, 0.16943, 0.44029, 1.2324, 3.5413", \
                        "0.034009, 0.045329, 0.077556, 0.16940, 0.44026, 1.2323, 3.5411", \
                        "0.035256, 0.046221, 0.077816, 0.16934, 0.44032, 1.2325, 3.5411", \
                        "0.040194, 0.050655, 0.081023, 0.17074, 0.44055, 1.2325, 3.5412", \
                        "0.051624, 0.060686, 0.087488, 0.17328, 0.44168, 1.2328, 3.5412");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052017, 0.056695, 0.068495, 0.094443, 0.15404, 0.31608, 0.81912", \
                        "0.051966, 0.056784, 0.068503, 0.094426, 0.15412, 0.31605, 0.81911", \
                        "0.051987, 0.056777, 0.068421, 0.094451, 0.15413, 0.31605, 0.81907", \
                        "0.051965, 0.056815, 0.068500, 0.094464, 0.15412, 0.31609, 0.81912", \
                        "0.051983, 0.056694, 0.068412, 0.094429, 0.15409, 0.31605, 0.81907", \
                        "0.051977, 0.056747, 0.068493, 0.094463, 0.15414, 0.31605, 0.81911", \
                        "0.051985, 0.056798, 0.068421, 0.094460, 0.15410, 0.31609, 0.81911");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024252, 0.025569, 0.029337, 0.040021, 0.070439, 0.15845, 0.41438", \
                        "0.024209, 0.025532, 0.029292, 0.039971, 0.070396, 0.15842, 0.41434", \
                        "0.024180, 0.025484, 0.029218, 0.039869, 0.070325, 0.15837, 0.41431", \
                        "0.024231, 0.025523, 0.029211, 0.039833, 0.070325, 0.15845, 0.41443", \
                        "0.025575, 0.026844, 0.030506, 0.041076, 0.071565, 0.15976, 0.41581", \
                        "0.029236, 0.030479, 0.034103, 0.044622, 0.075073, 0.16330, 0.41944", \
                        "0.038136, 0.039328, 0.042883, 0.053332, 0.083693, 0.17190, 0.42815");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.035776, 0.034637, 0.031264, 0.021234, -0.0085620, -0.096267, -0.35219", \
                        "0.035190, 0.034051, 0.030673, 0.020661, -0.0091483, -0.096847, -0.35278", \
                        "0.034507, 0.033372, 0.029980, 0.019948, -0.0098589, -0.097572, -0.35349", \
                        "0.033930, 0.032802, 0.029410, 0.019362, -0.010457, -0.098175, -0.35408", \
                        "0.033526, 0.032385, 0.029000, 0.018957, -0.010876, -0.098599, -0.35450", \
                        "0.033208, 0.032074, 0.028689, 0.018647, -0.011206, -0.098913, -0.35481", \
                        "0.033765, 0.032621, 0.029238, 0.019190, -0.010659, -0.098379, -0.35427");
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
                    values ("0.085381, 0.095419, 0.12268, 0.19524, 0.39774, 0.98134, 2.6787", \
                        "0.092214, 0.10219, 0.12944, 0.20196, 0.40451, 0.98816, 2.6855", \
                        "0.10810, 0.11804, 0.14507, 0.21743, 0.42014, 1.0040, 2.7014", \
                        "0.14554, 0.15529, 0.18198, 0.25409, 0.45702, 1.0413, 2.7390", \
                        "0.22798, 0.23778, 0.26433, 0.33606, 0.53897, 1.1237, 2.8218", \
                        "0.39152, 0.40201, 0.42945, 0.50149, 0.70410, 1.2888, 2.9874", \
                        "0.73190, 0.74394, 0.77313, 0.84568, 1.0481, 1.6327, 3.3315");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.61318, 0.62320, 0.64520, 0.68749, 0.76586, 0.92725, 1.3359", \
                        "0.61508, 0.62518, 0.64716, 0.68946, 0.76787, 0.92931, 1.3378", \
                        "0.62726, 0.63729, 0.65921, 0.70143, 0.77983, 0.94132, 1.3498", \
                        "0.66669, 0.67674, 0.69864, 0.74085, 0.81918, 0.98059, 1.3892", \
                        "0.76851, 0.77855, 0.80046, 0.84261, 0.92087, 1.0822, 1.4909", \
                        "1.0114, 1.0214, 1.0433, 1.0855, 1.1637, 1.3249, 1.7335", \
                        "1.5695, 1.5794, 1.6014, 1.6435, 1.7218, 1.8831, 2.2915");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033988, 0.045470, 0.077694, 0.16946, 0.44024, 1.2324, 3.5412", \
                        "0.034068, 0.045486, 0.077670, 0.16947, 0.44014, 1.2324, 3.5413", \
                        "0.034064, 0.045450, 0.077666, 0.16943, 0.44029, 1.2324, 3.5413", \
                        "0.034009, 0.045329, 0.077556, 0.16940, 0.44026, 1.2323, 3.5411", \
                        "0.035256, 0.046221, 0.077816, 0.16934, 0.44032, 1.2325, 3.5411", \
                        "0.040194, 0.050655, 0.081023, 0.17074, 0.44055, 1.2325, 3.5412", \
                        "0.051624, 0.060686, 0.087488, 0.17328, 0.44168, 1.2328, 3.5412");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052017, 0.056695, 0.068495, 0.094443, 0.15404, 0.31608, 0.81912", \
                        "0.051966, 0.056784, 0.068503, 0.094426, 0.15412, 0.31605, 0.81911", \
                        "0.051987, 0.056777, 0.068421, 0.094451, 0.15413, 0.31605, 0.81907", \
                        "0.051965, 0.056815, 0.068500, 0.094464, 0.15412, 0.31609, 0.81912", \
                        "0.051983, 0.056694, 0.068412, 0.094429, 0.15409, 0.31605, 0.81907", \
                        "0.051977, 0.056747, 0.068493, 0.094463, 0.15414, 0.31605, 0.81911", \
                        "0.051985, 0.056798, 0.068421, 0.094460, 0.15410, 0.31609, 0.81911");
                }
            }
        }
    }
}
