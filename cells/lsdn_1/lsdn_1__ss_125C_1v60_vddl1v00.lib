/* gatelabs standard cells at ss_125C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_125C_1v60_vddl1v00") {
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.023803;
        leakage_power () {
            value : 0.024774;
            when : "!A";
        }
        leakage_power () {
            value : 0.022831;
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
            capacitance : 0.0017949;
            rise_capacitance : 0.0017951;
            fall_capacitance : 0.0017946;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.020311;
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
                    values ("0.20262, 0.24450, 0.35516, 0.65039, 1.4396, 3.5480, 9.1788", \
                        "0.20823, 0.25030, 0.36118, 0.65643, 1.4456, 3.5539, 9.1847", \
                        "0.22044, 0.26286, 0.37437, 0.66996, 1.4591, 3.5673, 9.1981", \
                        "0.24852, 0.29126, 0.40343, 0.69974, 1.4891, 3.5973, 9.2280", \
                        "0.29982, 0.34270, 0.45529, 0.75238, 1.5422, 3.6505, 9.2810", \
                        "0.37318, 0.41667, 0.53094, 0.82884, 1.6193, 3.7278, 9.3583", \
                        "0.46807, 0.51143, 0.62522, 0.92514, 1.7181, 3.8268, 9.4572");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.45727, 0.48958, 0.56703, 0.75865, 1.2608, 2.5994, 6.1739", \
                        "0.46269, 0.49500, 0.57245, 0.76419, 1.2663, 2.6050, 6.1794", \
                        "0.47868, 0.51098, 0.58848, 0.78022, 1.2823, 2.6210, 6.1953", \
                        "0.52201, 0.55428, 0.63178, 0.82358, 1.3258, 2.6643, 6.2389", \
                        "0.63004, 0.66224, 0.73980, 0.93171, 1.4339, 2.7724, 6.3469", \
                        "0.88550, 0.91760, 0.99511, 1.1873, 1.6898, 3.0282, 6.6026", \
                        "1.4788, 1.5109, 1.5885, 1.7813, 2.2845, 3.6236, 7.1978");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14680, 0.20252, 0.35082, 0.74740, 1.8066, 4.6351, 12.189", \
                        "0.14697, 0.20251, 0.35083, 0.74740, 1.8066, 4.6351, 12.189", \
                        "0.14707, 0.20237, 0.35073, 0.74736, 1.8066, 4.6351, 12.189", \
                        "0.14709, 0.20252, 0.35082, 0.74740, 1.8066, 4.6351, 12.189", \
                        "0.14825, 0.20275, 0.35090, 0.74742, 1.8066, 4.6351, 12.189", \
                        "0.15138, 0.20709, 0.35439, 0.74859, 1.8066, 4.6351, 12.190", \
                        "0.15540, 0.20910, 0.35679, 0.75359, 1.8094, 4.6351, 12.189");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12308, 0.15694, 0.24702, 0.49482, 1.1724, 2.9908, 7.8469", \
                        "0.12333, 0.15692, 0.24701, 0.49481, 1.1725, 2.9907, 7.8469", \
                        "0.12338, 0.15694, 0.24695, 0.49481, 1.1725, 2.9907, 7.8469", \
                        "0.12314, 0.15684, 0.24700, 0.49475, 1.1725, 2.9907, 7.8469", \
                        "0.12362, 0.15710, 0.24695, 0.49483, 1.1725, 2.9908, 7.8469", \
                        "0.12387, 0.15720, 0.24730, 0.49490, 1.1724, 2.9907, 7.8469", \
                        "0.12452, 0.15783, 0.24765, 0.49503, 1.1725, 2.9908, 7.8469");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0017641, 0.0021827, 0.0032936, 0.0062632, 0.014079, 0.027778, 0.092135", \
                        "0.0017573, 0.0021784, 0.0032915, 0.0062615, 0.014077, 0.027799, 0.092131", \
                        "0.0017353, 0.0021607, 0.0032808, 0.0062543, 0.014073, 0.027846, 0.092123", \
                        "0.0016986, 0.0021275, 0.0032551, 0.0062365, 0.014064, 0.027960, 0.092103", \
                        "0.0016439, 0.0020748, 0.0032070, 0.0061979, 0.014048, 0.028295, 0.092073", \
                        "0.0015801, 0.0020083, 0.0031416, 0.0061391, 0.014033, 0.029220, 0.092028", \
                        "0.0015134, 0.0019393, 0.0030741, 0.0060731, 0.014021, 0.031221, 0.091977");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0040699, 0.0036759, 0.0025878, -0.00037516, -0.0083254, -0.029567, -0.086312", \
                        "0.0040289, 0.0036346, 0.0025477, -0.00041423, -0.0083644, -0.029607, -0.086351", \
                        "0.0039727, 0.0035780, 0.0024915, -0.00046977, -0.0084201, -0.029661, -0.086407", \
                        "0.0039130, 0.0035183, 0.0024321, -0.00052812, -0.0084767, -0.029719, -0.086464", \
                        "0.0038662, 0.0034704, 0.0023846, -0.00057259, -0.0085207, -0.029764, -0.086507", \
                        "0.0038253, 0.0034260, 0.0023393, -0.00061211, -0.0085544, -0.029794, -0.086538", \
                        "0.0037722, 0.0033722, 0.0022856, -0.00065802, -0.0085860, -0.029820, -0.086560");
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
                    values ("0.20262, 0.24450, 0.35516, 0.65039, 1.4396, 3.5480, 9.1788", \
                        "0.20823, 0.25030, 0.36118, 0.65643, 1.4456, 3.5539, 9.1847", \
                        "0.22044, 0.26286, 0.37437, 0.66996, 1.4591, 3.5673, 9.1981", \
                        "0.24852, 0.29126, 0.40343, 0.69974, 1.4891, 3.5973, 9.2280", \
                        "0.29982, 0.34270, 0.45529, 0.75238, 1.5422, 3.6505, 9.2810", \
                        "0.37318, 0.41667, 0.53094, 0.82884, 1.6193, 3.7278, 9.3583", \
                        "0.46807, 0.51143, 0.62522, 0.92514, 1.7181, 3.8268, 9.4572");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.45727, 0.48958, 0.56703, 0.75865, 1.2608, 2.5994, 6.1739", \
                        "0.46269, 0.49500, 0.57245, 0.76419, 1.2663, 2.6050, 6.1794", \
                        "0.47868, 0.51098, 0.58848, 0.78022, 1.2823, 2.6210, 6.1953", \
                        "0.52201, 0.55428, 0.63178, 0.82358, 1.3258, 2.6643, 6.2389", \
                        "0.63004, 0.66224, 0.73980, 0.93171, 1.4339, 2.7724, 6.3469", \
                        "0.88550, 0.91760, 0.99511, 1.1873, 1.6898, 3.0282, 6.6026", \
                        "1.4788, 1.5109, 1.5885, 1.7813, 2.2845, 3.6236, 7.1978");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14680, 0.20252, 0.35082, 0.74740, 1.8066, 4.6351, 12.189", \
                        "0.14697, 0.20251, 0.35083, 0.74740, 1.8066, 4.6351, 12.189", \
                        "0.14707, 0.20237, 0.35073, 0.74736, 1.8066, 4.6351, 12.189", \
                        "0.14709, 0.20252, 0.35082, 0.74740, 1.8066, 4.6351, 12.189", \
                        "0.14825, 0.20275, 0.35090, 0.74742, 1.8066, 4.6351, 12.189", \
                        "0.15138, 0.20709, 0.35439, 0.74859, 1.8066, 4.6351, 12.190", \
                        "0.15540, 0.20910, 0.35679, 0.75359, 1.8094, 4.6351, 12.189");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12308, 0.15694, 0.24702, 0.49482, 1.1724, 2.9908, 7.8469", \
                        "0.12333, 0.15692, 0.24701, 0.49481, 1.1725, 2.9907, 7.8469", \
                        "0.12338, 0.15694, 0.24695, 0.49481, 1.1725, 2.9907, 7.8469", \
                        "0.12314, 0.15684, 0.24700, 0.49475, 1.1725, 2.9907, 7.8469", \
                        "0.12362, 0.15710, 0.24695, 0.49483, 1.1725, 2.9908, 7.8469", \
                        "0.12387, 0.15720, 0.24730, 0.49490, 1.1724, 2.9907, 7.8469", \
                        "0.12452, 0.15783, 0.24765, 0.49503, 1.1725, 2.9908, 7.8469");
                }
            }
        }
    }
}
