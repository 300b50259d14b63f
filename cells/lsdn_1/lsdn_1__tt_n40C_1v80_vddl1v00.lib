/* gatelabs standard cells at tt_n40C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_n40C_1v80_vddl1v00") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0021307;
        leakage_power () {
            value : 0.0020002;
            when : "!A";
        }
        leakage_power () {
            value : 0.0022612;
            when : "A";
        }
        is_level_shifter : true;
        level_shifter_type : "HL";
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
            capacitance : 0.0017822;
            rise_capacitance : 0.0017960;
            fall_capacitance : 0.0017684;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.00062106;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            output_signal_level : "VDDL";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.1323, 1.4969, 2.4637, 5.0455, 11.949, 30.390, 79.640", \
                        "1.1287, 1.4966, 2.4675, 5.0512, 11.954, 30.396, 79.645", \
                        "1.1307, 1.5014, 2.4772, 5.0643, 11.968, 30.408, 79.658", \
                        "1.1450, 1.5163, 2.4955, 5.0880, 11.994, 30.434, 79.682", \
                        "1.1691, 1.5405, 2.5212, 5.1188, 12.029, 30.469, 79.717", \
                        "1.2016, 1.5722, 2.5531, 5.1532, 12.069, 30.513, 79.760", \
                        "1.2304, 1.6005, 2.5801, 5.1802, 12.100, 30.550, 79.799");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("2.7926, 2.8745, 3.0323, 3.3029, 3.7720, 4.7914, 7.4689", \
                        "2.7639, 2.8456, 3.0028, 3.2733, 3.7427, 4.7622, 7.4398", \
                        "2.7490, 2.8301, 2.9866, 3.2571, 3.7262, 4.7457, 7.4232", \
                        "2.7735, 2.8544, 3.0110, 3.2809, 3.7498, 4.7692, 7.4471", \
                        "2.8786, 2.9591, 3.1152, 3.3849, 3.8533, 4.8725, 7.5502", \
                        "3.1523, 3.2328, 3.3890, 3.6587, 4.1271, 5.1454, 7.8223", \
                        "3.8045, 3.8851, 4.0414, 4.3113, 4.7797, 5.7981, 8.4746");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.3811, 1.9472, 3.4591, 7.4967, 18.278, 47.069, 123.95", \
                        "1.3811, 1.9472, 3.4590, 7.4967, 18.278, 47.069, 123.95", \
                        "1.3811, 1.9472, 3.4591, 7.4967, 18.278, 47.069, 123.95", \
                        "1.3811, 1.9472, 3.4591, 7.4967, 18.278, 47.069, 123.95", \
                        "1.3811, 1.9472, 3.4591, 7.4967, 18.278, 47.069, 123.95", \
                        "1.3811, 1.9472, 3.4589, 7.4966, 18.278, 47.069, 123.95", \
                        "1.3882, 1.9525, 3.4607, 7.4965, 18.279, 47.069, 123.95");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.44546, 0.48577, 0.56471, 0.71959, 1.1131, 2.3762, 6.0528", \
                        "0.44558, 0.48494, 0.56519, 0.71970, 1.1133, 2.3762, 6.0528", \
                        "0.44571, 0.48522, 0.56535, 0.71911, 1.1134, 2.3762, 6.0527", \
                        "0.44582, 0.48541, 0.56438, 0.71920, 1.1134, 2.3762, 6.0528", \
                        "0.44586, 0.48542, 0.56439, 0.71918, 1.1134, 2.3762, 6.0528", \
                        "0.44585, 0.48547, 0.56430, 0.71912, 1.1133, 2.3762, 6.0527", \
                        "0.44607, 0.48565, 0.56438, 0.71908, 1.1133, 2.3763, 6.0528");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0012011, 0.0013655, 0.0027354, 0.0056169, 0.013646, 0.034868, 0.088462", \
                        "0.0011872, 0.0013609, 0.0027328, 0.0056230, 0.013646, 0.034867, 0.088523", \
                        "0.0011719, 0.0013569, 0.0027283, 0.0056361, 0.013646, 0.034869, 0.088660", \
                        "0.0011581, 0.0013588, 0.0027200, 0.0056575, 0.013649, 0.034872, 0.088957", \
                        "0.0011455, 0.0013827, 0.0027072, 0.0056801, 0.013650, 0.034876, 0.089545", \
                        "0.0011299, 0.0014502, 0.0026903, 0.0056831, 0.013646, 0.034878, 0.090471", \
                        "0.0011139, 0.0015258, 0.0026693, 0.0056645, 0.010823, 0.034870, 0.091316");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0036515, 0.0036375, 0.0025397, -0.00043252, -0.0085122, -0.029684, -0.086369", \
                        "0.0036402, 0.0032030, 0.0024727, -0.00050079, -0.0085646, -0.029745, -0.086431", \
                        "0.0036246, 0.0031901, 0.0024075, -0.00081292, -0.0086176, -0.029805, -0.086492", \
                        "0.0036094, 0.0031820, 0.0020613, -0.00083245, -0.0086550, -0.029849, -0.086538", \
                        "0.0035965, 0.0031783, 0.0020609, -0.00084170, -0.0086794, -0.029878, -0.086569", \
                        "0.0035920, 0.0031840, 0.0020744, -0.00083590, -0.0086913, -0.029899, -0.086591", \
                        "0.0035956, 0.0031969, 0.0021048, -0.00081259, -0.0086925, -0.029910, -0.086606");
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
                    values ("1.1323, 1.4969, 2.4637, 5.0455, 11.949, 30.390, 79.640", \
                        "1.1287, 1.4966, 2.4675, 5.0512, 11.954, 30.396, 79.645", \
                        "1.1307, 1.5014, 2.4772, 5.0643, 11.968, 30.408, 79.658", \
                        "1.1450, 1.5163, 2.4955, 5.0880, 11.994, 30.434, 79.682", \
                        "1.1691, 1.5405, 2.5212, 5.1188, 12.029, 30.469, 79.717", \
                        "1.2016, 1.5722, 2.5531, 5.1532, 12.069, 30.513, 79.760", \
                        "1.2304, 1.6005, 2.5801, 5.1802, 12.100, 30.550, 79.799");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("2.7926, 2.8745, 3.0323, 3.3029, 3.7720, 4.7914, 7.4689", \
                        "2.7639, 2.8456, 3.0028, 3.2733, 3.7427, 4.7622, 7.4398", \
                        "2.7490, 2.8301, 2.9866, 3.2571, 3.7262, 4.7457, 7.4232", \
                        "2.7735, 2.8544, 3.0110, 3.2809, 3.7498, 4.7692, 7.4471", \
                        "2.8786, 2.9591, 3.1152, 3.3849, 3.8533, 4.8725, 7.5502", \
                        "3.1523, 3.2328, 3.3890, 3.6587, 4.1271, 5.1454, 7.8223", \
                        "3.8045, 3.8851, 4.0414, 4.3113, 4.7797, 5.7981, 8.4746");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.3811, 1.9472, 3.4591, 7.4967, 18.278, 47.069, 123.95", \
                        "1.3811, 1.9472, 3.4590, 7.4967, 18.278, 47.069, 123.95", \
                        "1.3811, 1.9472, 3.4591, 7.4967, 18.278, 47.069, 123.95", \
                        "1.3811, 1.9472, 3.4591, 7.4967, 18.278, 47.069, 123.95", \
                        "1.3811, 1.9472, 3.4591, 7.4967, 18.278, 47.069, 123.95", \
                        "1.3811, 1.9472, 3.4589, 7.4966, 18.278, 47.069, 123.95", \
                        "1.3882, 1.9525, 3.4607, 7.4965, 18.279, 47.069, 123.95");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.44546, 0.48577, 0.56471, 0.71959, 1.1131, 2.3762, 6.0528", \
                        "0.44558, 0.48494, 0.56519, 0.71970, 1.1133, 2.3762, 6.0528", \
                        "0.44571, 0.48522, 0.56535, 0.71911, 1.1134, 2.3762, 6.0527", \
                        "0.44582, 0.48541, 0.56438, 0.71920, 1.1134, 2.3762, 6.0528", \
                        "0.44586, 0.48542, 0.56439, 0.71918, 1.1134, 2.3762, 6.0528", \
                        "0.44585, 0.48547, 0.56430, 0.71912, 1.1133, 2.3762, 6.0527", \
                        "0.44607, 0.48565, 0.56438, 0.71908, 1.1133, 2.3763, 6.0528");
                }
            }
        }
    }
}
