/* gatelabs standard cells at ss_027C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_027C_1v60_vddl1v00") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v00";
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
        cell_leakage_power : 0.015396;
        leakage_power () {
            value : 0.015816;
            when : "!A";
        }
        leakage_power () {
            value : 0.014976;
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
            capacitance : 0.0042065;
            rise_capacitance : 0.0042075;
            fall_capacitance : 0.0042055;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13690;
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
                    values ("0.36565, 0.38433, 0.42333, 0.49729, 0.67922, 1.2018, 2.7209", \
                        "0.37356, 0.39222, 0.43121, 0.50507, 0.68703, 1.2096, 2.7287", \
                        "0.39230, 0.41074, 0.44968, 0.52348, 0.70546, 1.2282, 2.7472", \
                        "0.43637, 0.45495, 0.49371, 0.56738, 0.74924, 1.2720, 2.7910", \
                        "0.54099, 0.55928, 0.59826, 0.67152, 0.85326, 1.3760, 2.8953", \
                        "0.79353, 0.81153, 0.84991, 0.92259, 1.1040, 1.6269, 3.1463", \
                        "1.4136, 1.4317, 1.4692, 1.5415, 1.7225, 2.2450, 3.7649");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("2.4333, 2.4435, 2.4663, 2.5114, 2.5989, 2.7875, 3.2812", \
                        "2.4362, 2.4463, 2.4691, 2.5145, 2.6020, 2.7905, 3.2844", \
                        "2.4458, 2.4560, 2.4785, 2.5241, 2.6118, 2.8004, 3.2941", \
                        "2.4775, 2.4878, 2.5104, 2.5554, 2.6425, 2.8311, 3.3250", \
                        "2.5706, 2.5808, 2.6035, 2.6485, 2.7357, 2.9229, 3.4163", \
                        "2.8130, 2.8233, 2.8459, 2.8910, 2.9782, 3.1659, 3.6583", \
                        "3.4002, 3.4103, 3.4330, 3.4781, 3.5652, 3.7536, 4.2465");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.094985, 0.10244, 0.11898, 0.17745, 0.40919, 1.1299, 3.2346", \
                        "0.094944, 0.10221, 0.11904, 0.17722, 0.40906, 1.1299, 3.2348", \
                        "0.094668, 0.10185, 0.11881, 0.17705, 0.40918, 1.1299, 3.2348", \
                        "0.094509, 0.10174, 0.11856, 0.17708, 0.40927, 1.1299, 3.2349", \
                        "0.093845, 0.10104, 0.11796, 0.17683, 0.40928, 1.1300, 3.2349", \
                        "0.091870, 0.098896, 0.11649, 0.17625, 0.40934, 1.1299, 3.2349", \
                        "0.090273, 0.097658, 0.11564, 0.17606, 0.40943, 1.1299, 3.2348");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.058190, 0.063069, 0.075492, 0.10500, 0.17918, 0.38878, 1.0343", \
                        "0.058045, 0.063086, 0.075379, 0.10499, 0.17911, 0.38879, 1.0346", \
                        "0.058319, 0.063108, 0.075452, 0.10500, 0.17911, 0.38888, 1.0346", \
                        "0.058259, 0.063111, 0.075509, 0.10505, 0.17916, 0.38877, 1.0344", \
                        "0.058283, 0.063025, 0.075521, 0.10507, 0.17918, 0.38890, 1.0346", \
                        "0.058301, 0.063101, 0.075510, 0.10499, 0.17913, 0.38877, 1.0346", \
                        "0.058231, 0.063041, 0.075390, 0.10506, 0.17914, 0.38886, 1.0342");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034614, 0.035735, 0.039200, 0.049670, 0.080162, 0.16835, 0.42435", \
                        "0.034489, 0.035621, 0.039093, 0.049557, 0.080054, 0.16825, 0.42425", \
                        "0.034364, 0.035484, 0.038957, 0.049419, 0.079916, 0.16812, 0.42412", \
                        "0.034288, 0.035422, 0.038899, 0.049359, 0.079846, 0.16806, 0.42405", \
                        "0.034538, 0.035661, 0.039148, 0.049600, 0.080067, 0.16828, 0.42431", \
                        "0.036179, 0.037317, 0.040805, 0.051222, 0.081607, 0.16985, 0.42595", \
                        "0.043599, 0.044726, 0.048204, 0.058573, 0.088879, 0.17704, 0.43323");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.054007, 0.052864, 0.049486, 0.039439, 0.0096383, -0.078019, -0.33391", \
                        "0.053767, 0.052626, 0.049251, 0.039206, 0.0094088, -0.078251, -0.33412", \
                        "0.053334, 0.052195, 0.048818, 0.038776, 0.0089787, -0.078680, -0.33455", \
                        "0.052667, 0.051525, 0.048140, 0.038094, 0.0082825, -0.079382, -0.33525", \
                        "0.051849, 0.050703, 0.047311, 0.037258, 0.0074418, -0.080238, -0.33612", \
                        "0.051084, 0.049934, 0.046537, 0.036475, 0.0066590, -0.081027, -0.33688", \
                        "0.050468, 0.049315, 0.045911, 0.035846, 0.0060140, -0.081653, -0.33752");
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
                    values ("0.36565, 0.38433, 0.42333, 0.49729, 0.67922, 1.2018, 2.7209", \
                        "0.37356, 0.39222, 0.43121, 0.50507, 0.68703, 1.2096, 2.7287", \
                        "0.39230, 0.41074, 0.44968, 0.52348, 0.70546, 1.2282, 2.7472", \
                        "0.43637, 0.45495, 0.49371, 0.56738, 0.74924, 1.2720, 2.7910", \
                        "0.54099, 0.55928, 0.59826, 0.67152, 0.85326, 1.3760, 2.8953", \
                        "0.79353, 0.81153, 0.84991, 0.92259, 1.1040, 1.6269, 3.1463", \
                        "1.4136, 1.4317, 1.4692, 1.5415, 1.7225, 2.2450, 3.7649");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("2.4333, 2.4435, 2.4663, 2.5114, 2.5989, 2.7875, 3.2812", \
                        "2.4362, 2.4463, 2.4691, 2.5145, 2.6020, 2.7905, 3.2844", \
                        "2.4458, 2.4560, 2.4785, 2.5241, 2.6118, 2.8004, 3.2941", \
                        "2.4775, 2.4878, 2.5104, 2.5554, 2.6425, 2.8311, 3.3250", \
                        "2.5706, 2.5808, 2.6035, 2.6485, 2.7357, 2.9229, 3.4163", \
                        "2.8130, 2.8233, 2.8459, 2.8910, 2.9782, 3.1659, 3.6583", \
                        "3.4002, 3.4103, 3.4330, 3.4781, 3.5652, 3.7536, 4.2465");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.094985, 0.10244, 0.11898, 0.17745, 0.40919, 1.1299, 3.2346", \
                        "0.094944, 0.10221, 0.11904, 0.17722, 0.40906, 1.1299, 3.2348", \
                        "0.094668, 0.10185, 0.11881, 0.17705, 0.40918, 1.1299, 3.2348", \
                        "0.094509, 0.10174, 0.11856, 0.17708, 0.40927, 1.1299, 3.2349", \
                        "0.093845, 0.10104, 0.11796, 0.17683, 0.40928, 1.1300, 3.2349", \
                        "0.091870, 0.098896, 0.11649, 0.17625, 0.40934, 1.1299, 3.2349", \
                        "0.090273, 0.097658, 0.11564, 0.17606, 0.40943, 1.1299, 3.2348");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.058190, 0.063069, 0.075492, 0.10500, 0.17918, 0.38878, 1.0343", \
                        "0.058045, 0.063086, 0.075379, 0.10499, 0.17911, 0.38879, 1.0346", \
                        "0.058319, 0.063108, 0.075452, 0.10500, 0.17911, 0.38888, 1.0346", \
                        "0.058259, 0.063111, 0.075509, 0.10505, 0.17916, 0.38877, 1.0344", \
                        "0.058283, 0.063025, 0.075521, 0.10507, 0.17918, 0.38890, 1.0346", \
                        "0.058301, 0.063101, 0.075510, 0.10499, 0.17913, 0.38877, 1.0346", \
                        "0.058231, 0.063041, 0.075390, 0.10506, 0.17914, 0.38886, 1.0342");
                }
            }
        }
    }
}
