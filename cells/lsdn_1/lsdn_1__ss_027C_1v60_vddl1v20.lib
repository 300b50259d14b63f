/* gatelabs standard cells at ss_027C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_027C_1v60_vddl1v20") {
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
    operating_conditions ("ss_027C_1v60_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0029475;
        leakage_power () {
            value : 0.0028869;
            when : "!A";
        }
        leakage_power () {
            value : 0.0030082;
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
            capacitance : 0.0018083;
            rise_capacitance : 0.0018083;
            fall_capacitance : 0.0018084;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.024048;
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
                    values ("0.17462, 0.21096, 0.30606, 0.55824, 1.2315, 3.0301, 7.8333", \
                        "0.18032, 0.21677, 0.31221, 0.56458, 1.2378, 3.0363, 7.8395", \
                        "0.19323, 0.22986, 0.32579, 0.57873, 1.2521, 3.0506, 7.8537", \
                        "0.22404, 0.26070, 0.35695, 0.61064, 1.2846, 3.0831, 7.8861", \
                        "0.28390, 0.32037, 0.41660, 0.67080, 1.3454, 3.1442, 7.9473", \
                        "0.38010, 0.41701, 0.51415, 0.76871, 1.4438, 3.2431, 8.0463", \
                        "0.53304, 0.56999, 0.66656, 0.92205, 1.5988, 3.3984, 8.2017");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.32279, 0.34074, 0.38235, 0.48085, 0.73318, 1.4050, 3.1987", \
                        "0.32945, 0.34734, 0.38905, 0.48758, 0.73989, 1.4116, 3.2054", \
                        "0.34733, 0.36531, 0.40691, 0.50549, 0.75788, 1.4296, 3.2233", \
                        "0.39302, 0.41095, 0.45258, 0.55120, 0.80352, 1.4753, 3.2690", \
                        "0.50347, 0.52134, 0.56301, 0.66169, 0.91412, 1.5858, 3.3795", \
                        "0.76198, 0.77984, 0.82157, 0.92049, 1.1730, 1.8448, 3.6383", \
                        "1.3617, 1.3796, 1.4215, 1.5206, 1.7736, 2.4454, 4.2390");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12333, 0.17077, 0.29796, 0.63793, 1.5461, 3.9713, 10.447", \
                        "0.12320, 0.17076, 0.29798, 0.63799, 1.5461, 3.9713, 10.447", \
                        "0.12329, 0.17080, 0.29787, 0.63795, 1.5461, 3.9713, 10.447", \
                        "0.12318, 0.17082, 0.29795, 0.63796, 1.5461, 3.9713, 10.447", \
                        "0.12412, 0.17116, 0.29802, 0.63799, 1.5461, 3.9713, 10.447", \
                        "0.12689, 0.17401, 0.30071, 0.63906, 1.5461, 3.9713, 10.447", \
                        "0.12973, 0.17610, 0.30249, 0.64258, 1.5483, 3.9713, 10.447");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070000, 0.086589, 0.13043, 0.25001, 0.58224, 1.4825, 3.8887", \
                        "0.070004, 0.086651, 0.13045, 0.24999, 0.58224, 1.4825, 3.8887", \
                        "0.069978, 0.086533, 0.13048, 0.24998, 0.58231, 1.4825, 3.8887", \
                        "0.069899, 0.086565, 0.13045, 0.24995, 0.58232, 1.4825, 3.8887", \
                        "0.070062, 0.086589, 0.13045, 0.24997, 0.58231, 1.4825, 3.8887", \
                        "0.070289, 0.086965, 0.13060, 0.25004, 0.58230, 1.4825, 3.8888", \
                        "0.070787, 0.087363, 0.13093, 0.25011, 0.58230, 1.4826, 3.8888");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0026642, 0.0032797, 0.0048924, 0.0091751, 0.020598, 0.046909, 0.085340", \
                        "0.0026495, 0.0032679, 0.0048868, 0.0091724, 0.020594, 0.046923, 0.085389", \
                        "0.0026130, 0.0032334, 0.0048619, 0.0091590, 0.020584, 0.046954, 0.085505", \
                        "0.0025591, 0.0031793, 0.0048139, 0.0091250, 0.020561, 0.047031, 0.085777", \
                        "0.0024870, 0.0031060, 0.0047415, 0.0090621, 0.020517, 0.047262, 0.086574", \
                        "0.0024075, 0.0030217, 0.0046545, 0.0089787, 0.020450, 0.047900, 0.088900", \
                        "0.0023330, 0.0029454, 0.0045727, 0.0088945, 0.020379, 0.049154, 0.094857");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0053567, 0.0047833, 0.0032082, -0.0010667, -0.012518, -0.043097, -0.12474", \
                        "0.0053127, 0.0047375, 0.0031629, -0.0011107, -0.012562, -0.043142, -0.12479", \
                        "0.0052477, 0.0046751, 0.0031018, -0.0011710, -0.012622, -0.043202, -0.12485", \
                        "0.0051859, 0.0046118, 0.0030393, -0.0012310, -0.012680, -0.043262, -0.12491", \
                        "0.0051352, 0.0045603, 0.0029882, -0.0012771, -0.012725, -0.043305, -0.12495", \
                        "0.0050814, 0.0045021, 0.0029305, -0.0013243, -0.012757, -0.043334, -0.12498", \
                        "0.0050184, 0.0044384, 0.0028683, -0.0013774, -0.012796, -0.043363, -0.12501");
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
                    values ("0.17462, 0.21096, 0.30606, 0.55824, 1.2315, 3.0301, 7.8333", \
                        "0.18032, 0.21677, 0.31221, 0.56458, 1.2378, 3.0363, 7.8395", \
                        "0.19323, 0.22986, 0.32579, 0.57873, 1.2521, 3.0506, 7.8537", \
                        "0.22404, 0.26070, 0.35695, 0.61064, 1.2846, 3.0831, 7.8861", \
                        "0.28390, 0.32037, 0.41660, 0.67080, 1.3454, 3.1442, 7.9473", \
                        "0.38010, 0.41701, 0.51415, 0.76871, 1.4438, 3.2431, 8.0463", \
                        "0.53304, 0.56999, 0.66656, 0.92205, 1.5988, 3.3984, 8.2017");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.32279, 0.34074, 0.38235, 0.48085, 0.73318, 1.4050, 3.1987", \
                        "0.32945, 0.34734, 0.38905, 0.48758, 0.73989, 1.4116, 3.2054", \
                        "0.34733, 0.36531, 0.40691, 0.50549, 0.75788, 1.4296, 3.2233", \
                        "0.39302, 0.41095, 0.45258, 0.55120, 0.80352, 1.4753, 3.2690", \
                        "0.50347, 0.52134, 0.56301, 0.66169, 0.91412, 1.5858, 3.3795", \
                        "0.76198, 0.77984, 0.82157, 0.92049, 1.1730, 1.8448, 3.6383", \
                        "1.3617, 1.3796, 1.4215, 1.5206, 1.7736, 2.4454, 4.2390");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12333, 0.17077, 0.29796, 0.63793, 1.5461, 3.9713, 10.447", \
                        "0.12320, 0.17076, 0.29798, 0.63799, 1.5461, 3.9713, 10.447", \
                        "0.12329, 0.17080, 0.29787, 0.63795, 1.5461, 3.9713, 10.447", \
                        "0.12318, 0.17082, 0.29795, 0.63796, 1.5461, 3.9713, 10.447", \
                        "0.12412, 0.17116, 0.29802, 0.63799, 1.5461, 3.9713, 10.447", \
                        "0.12689, 0.17401, 0.30071, 0.63906, 1.5461, 3.9713, 10.447", \
                        "0.12973, 0.17610, 0.30249, 0.64258, 1.5483, 3.9713, 10.447");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070000, 0.086589, 0.13043, 0.25001, 0.58224, 1.4825, 3.8887", \
                        "0.070004, 0.086651, 0.13045, 0.24999, 0.58224, 1.4825, 3.8887", \
                        "0.069978, 0.086533, 0.13048, 0.24998, 0.58231, 1.4825, 3.8887", \
                        "0.069899, 0.086565, 0.13045, 0.24995, 0.58232, 1.4825, 3.8887", \
                        "0.070062, 0.086589, 0.13045, 0.24997, 0.58231, 1.4825, 3.8887", \
                        "0.070289, 0.086965, 0.13060, 0.25004, 0.58230, 1.4825, 3.8888", \
                        "0.070787, 0.087363, 0.13093, 0.25011, 0.58230, 1.4826, 3.8888");
                }
            }
        }
    }
}
