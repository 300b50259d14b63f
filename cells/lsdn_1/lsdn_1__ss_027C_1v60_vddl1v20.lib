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
            value : 0.0028868;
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
            capacitance : 0.0018283;
            rise_capacitance : 0.0018285;
            fall_capacitance : 0.0018281;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.025466;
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
                    values ("0.16828, 0.20394, 0.29695, 0.54262, 1.1978, 2.9477, 7.6209", \
                        "0.17425, 0.21006, 0.30333, 0.54904, 1.2041, 2.9539, 7.6270", \
                        "0.18746, 0.22343, 0.31713, 0.56340, 1.2185, 2.9682, 7.6411", \
                        "0.21851, 0.25447, 0.34859, 0.59576, 1.2515, 3.0011, 7.6739", \
                        "0.28050, 0.31643, 0.41055, 0.65833, 1.3150, 3.0649, 7.7377", \
                        "0.37998, 0.41645, 0.51180, 0.76008, 1.4173, 3.1679, 7.8409", \
                        "0.53891, 0.57533, 0.67015, 0.91965, 1.5790, 3.3300, 8.0033");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34285, 0.36184, 0.40477, 0.50408, 0.75615, 1.4262, 3.2152", \
                        "0.34854, 0.36753, 0.41050, 0.50981, 0.76192, 1.4319, 3.2210", \
                        "0.36497, 0.38398, 0.42699, 0.52635, 0.77833, 1.4485, 3.2374", \
                        "0.40945, 0.42838, 0.47131, 0.57078, 0.82281, 1.4928, 3.2818", \
                        "0.51916, 0.53805, 0.58096, 0.68045, 0.93250, 1.6025, 3.3915", \
                        "0.77746, 0.79624, 0.83913, 0.93880, 1.1911, 1.8612, 3.6499", \
                        "1.3774, 1.3962, 1.4392, 1.5391, 1.7919, 2.4622, 4.2511");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10815, 0.15440, 0.27841, 0.60974, 1.4947, 3.8580, 10.169", \
                        "0.10795, 0.15441, 0.27840, 0.60971, 1.4947, 3.8580, 10.169", \
                        "0.10808, 0.15445, 0.27835, 0.60975, 1.4947, 3.8580, 10.169", \
                        "0.10790, 0.15442, 0.27840, 0.60971, 1.4947, 3.8580, 10.169", \
                        "0.10904, 0.15484, 0.27846, 0.60976, 1.4947, 3.8580, 10.169", \
                        "0.11184, 0.15857, 0.28169, 0.61101, 1.4948, 3.8580, 10.169", \
                        "0.11561, 0.16093, 0.28409, 0.61569, 1.4976, 3.8580, 10.169");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065234, 0.082240, 0.12610, 0.24493, 0.57552, 1.4719, 3.8684", \
                        "0.065410, 0.082215, 0.12610, 0.24493, 0.57543, 1.4719, 3.8684", \
                        "0.065276, 0.082118, 0.12601, 0.24492, 0.57542, 1.4720, 3.8685", \
                        "0.065420, 0.082257, 0.12609, 0.24490, 0.57550, 1.4720, 3.8684", \
                        "0.065364, 0.082303, 0.12608, 0.24486, 0.57541, 1.4720, 3.8684", \
                        "0.065697, 0.082408, 0.12626, 0.24495, 0.57551, 1.4720, 3.8686", \
                        "0.066129, 0.083065, 0.12665, 0.24510, 0.57553, 1.4720, 3.8686");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0027883, 0.0034059, 0.0050253, 0.0093144, 0.020745, 0.047862, 0.089884", \
                        "0.0027778, 0.0034020, 0.0050251, 0.0093145, 0.020752, 0.047880, 0.089937", \
                        "0.0027457, 0.0033756, 0.0050008, 0.0093043, 0.020743, 0.047899, 0.090059", \
                        "0.0026824, 0.0033081, 0.0049507, 0.0092685, 0.020711, 0.047958, 0.090319", \
                        "0.0025964, 0.0032201, 0.0048607, 0.0091989, 0.020656, 0.048135, 0.091063", \
                        "0.0025015, 0.0031198, 0.0047575, 0.0090921, 0.020574, 0.048647, 0.093281", \
                        "0.0024103, 0.0030281, 0.0046614, 0.0089893, 0.020483, 0.049657, 0.098978");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0056695, 0.0051064, 0.0035503, -0.00071310, -0.012162, -0.042742, -0.12439", \
                        "0.0055990, 0.0050369, 0.0034813, -0.00075626, -0.012229, -0.042809, -0.12446", \
                        "0.0055033, 0.0049419, 0.0033871, -0.00087984, -0.012313, -0.042904, -0.12459", \
                        "0.0054125, 0.0048516, 0.0032970, -0.00096423, -0.012410, -0.042985, -0.12464", \
                        "0.0053461, 0.0047799, 0.0032228, -0.0010276, -0.012481, -0.043064, -0.12471", \
                        "0.0052794, 0.0047060, 0.0031471, -0.0010967, -0.012526, -0.043102, -0.12475", \
                        "0.0052001, 0.0046257, 0.0030645, -0.0011705, -0.012579, -0.043143, -0.12479");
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
                    values ("0.16828, 0.20394, 0.29695, 0.54262, 1.1978, 2.9477, 7.6209", \
                        "0.17425, 0.21006, 0.30333, 0.54904, 1.2041, 2.9539, 7.6270", \
                        "0.18746, 0.22343, 0.31713, 0.56340, 1.2185, 2.9682, 7.6411", \
                        "0.21851, 0.25447, 0.34859, 0.59576, 1.2515, 3.0011, 7.6739", \
                        "0.28050, 0.31643, 0.41055, 0.65833, 1.3150, 3.0649, 7.7377", \
                        "0.37998, 0.41645, 0.51180, 0.76008, 1.4173, 3.1679, 7.8409", \
                        "0.53891, 0.57533, 0.67015, 0.91965, 1.5790, 3.3300, 8.0033");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34285, 0.36184, 0.40477, 0.50408, 0.75615, 1.4262, 3.2152", \
                        "0.34854, 0.36753, 0.41050, 0.50981, 0.76192, 1.4319, 3.2210", \
                        "0.36497, 0.38398, 0.42699, 0.52635, 0.77833, 1.4485, 3.2374", \
                        "0.40945, 0.42838, 0.47131, 0.57078, 0.82281, 1.4928, 3.2818", \
                        "0.51916, 0.53805, 0.58096, 0.68045, 0.93250, 1.6025, 3.3915", \
                        "0.77746, 0.79624, 0.83913, 0.93880, 1.1911, 1.8612, 3.6499", \
                        "1.3774, 1.3962, 1.4392, 1.5391, 1.7919, 2.4622, 4.2511");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10815, 0.15440, 0.27841, 0.60974, 1.4947, 3.8580, 10.169", \
                        "0.10795, 0.15441, 0.27840, 0.60971, 1.4947, 3.8580, 10.169", \
                        "0.10808, 0.15445, 0.27835, 0.60975, 1.4947, 3.8580, 10.169", \
                        "0.10790, 0.15442, 0.27840, 0.60971, 1.4947, 3.8580, 10.169", \
                        "0.10904, 0.15484, 0.27846, 0.60976, 1.4947, 3.8580, 10.169", \
                        "0.11184, 0.15857, 0.28169, 0.61101, 1.4948, 3.8580, 10.169", \
                        "0.11561, 0.16093, 0.28409, 0.61569, 1.4976, 3.8580, 10.169");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065234, 0.082240, 0.12610, 0.24493, 0.57552, 1.4719, 3.8684", \
                        "0.065410, 0.082215, 0.12610, 0.24493, 0.57543, 1.4719, 3.8684", \
                        "0.065276, 0.082118, 0.12601, 0.24492, 0.57542, 1.4720, 3.8685", \
                        "0.065420, 0.082257, 0.12609, 0.24490, 0.57550, 1.4720, 3.8684", \
                        "0.065364, 0.082303, 0.12608, 0.24486, 0.57541, 1.4720, 3.8684", \
                        "0.065697, 0.082408, 0.12626, 0.24495, 0.57551, 1.4720, 3.8686", \
                        "0.066129, 0.083065, 0.12665, 0.24510, 0.57553, 1.4720, 3.8686");
                }
            }
        }
    }
}
