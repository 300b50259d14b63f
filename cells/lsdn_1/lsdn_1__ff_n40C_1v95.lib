/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_n40C_1v95") {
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
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.9500);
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
        cell_leakage_power : 0.017051;
        leakage_power () {
            value : 0.017051;
            when : "!A";
        }
        leakage_power () {
            value : 0.017051;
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
            capacitance : 0.0021949;
            rise_capacitance : 0.0021949;
            fall_capacitance : 0.0021949;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15790;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041451, 0.047621, 0.063198, 0.10328, 0.20870, 0.48926, 1.2381", \
                        "0.045298, 0.051430, 0.066966, 0.10708, 0.21250, 0.49310, 1.2421", \
                        "0.053915, 0.059975, 0.075409, 0.11556, 0.22116, 0.50189, 1.2509", \
                        "0.065186, 0.071416, 0.086926, 0.12709, 0.23279, 0.51372, 1.2628", \
                        "0.074387, 0.081305, 0.097164, 0.13719, 0.24310, 0.52407, 1.2733", \
                        "0.070260, 0.078953, 0.096966, 0.13723, 0.24274, 0.52408, 1.2733", \
                        "0.026443, 0.037948, 0.061326, 0.10623, 0.21198, 0.49302, 1.2424");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050848, 0.055384, 0.065453, 0.088140, 0.14468, 0.29444, 0.69407", \
                        "0.055469, 0.059975, 0.070044, 0.092742, 0.14930, 0.29906, 0.69867", \
                        "0.067339, 0.071839, 0.081894, 0.10464, 0.16123, 0.31104, 0.71067", \
                        "0.092702, 0.097543, 0.10808, 0.13116, 0.18786, 0.33772, 0.73724", \
                        "0.13355, 0.13948, 0.15160, 0.17625, 0.23396, 0.38380, 0.78348", \
                        "0.19983, 0.20736, 0.22259, 0.25090, 0.30998, 0.46050, 0.86023", \
                        "0.31824, 0.32788, 0.34754, 0.38318, 0.44807, 0.59868, 0.99878");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017549, 0.025055, 0.045695, 0.10170, 0.25153, 0.65161, 1.7195", \
                        "0.017556, 0.025069, 0.045699, 0.10159, 0.25158, 0.65131, 1.7197", \
                        "0.017932, 0.025254, 0.045708, 0.10166, 0.25155, 0.65156, 1.7195", \
                        "0.019748, 0.026618, 0.046537, 0.10189, 0.25162, 0.65159, 1.7197", \
                        "0.024125, 0.030100, 0.048169, 0.10236, 0.25202, 0.65175, 1.7193", \
                        "0.031841, 0.038065, 0.053898, 0.10411, 0.25235, 0.65200, 1.7198", \
                        "0.044694, 0.052487, 0.069249, 0.11318, 0.25416, 0.65303, 1.7199");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013074, 0.016843, 0.026577, 0.052627, 0.12506, 0.32229, 0.84974", \
                        "0.013085, 0.016862, 0.026591, 0.052630, 0.12508, 0.32232, 0.84979", \
                        "0.013153, 0.016963, 0.026655, 0.052647, 0.12509, 0.32226, 0.84976", \
                        "0.015197, 0.018852, 0.028064, 0.053250, 0.12517, 0.32228, 0.84967", \
                        "0.020177, 0.023970, 0.032726, 0.056578, 0.12675, 0.32251, 0.84976", \
                        "0.027587, 0.032275, 0.041817, 0.063823, 0.12960, 0.32402, 0.85023", \
                        "0.038486, 0.044603, 0.056621, 0.079708, 0.13883, 0.32550, 0.85170");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0073232, 0.0090550, 0.013522, 0.025045, 0.055365, 0.13613, 0.35173", \
                        "0.0070515, 0.0087634, 0.013211, 0.024761, 0.055107, 0.13588, 0.35148", \
                        "0.0066797, 0.0083648, 0.012790, 0.024344, 0.054748, 0.13555, 0.35117", \
                        "0.0064491, 0.0081025, 0.012487, 0.024031, 0.054494, 0.13533, 0.35100", \
                        "0.0066227, 0.0082463, 0.012577, 0.024085, 0.054555, 0.13545, 0.35112", \
                        "0.0078315, 0.0094216, 0.013701, 0.025142, 0.055571, 0.13652, 0.35223", \
                        "0.011954, 0.013498, 0.017705, 0.029054, 0.059417, 0.14036, 0.35612");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013924, 0.012496, 0.0084872, -0.0026375, -0.032779, -0.11348, -0.32906", \
                        "0.013658, 0.012219, 0.0081961, -0.0029131, -0.033042, -0.11372, -0.32932", \
                        "0.013398, 0.011940, 0.0079230, -0.0031859, -0.033279, -0.11396, -0.32950", \
                        "0.013303, 0.011821, 0.0077790, -0.0032813, -0.033315, -0.11394, -0.32954", \
                        "0.013654, 0.012129, 0.0080546, -0.0030172, -0.032999, -0.11360, -0.32912", \
                        "0.015045, 0.013496, 0.0093419, -0.0017701, -0.031736, -0.11226, -0.32774", \
                        "0.019210, 0.017556, 0.013323, 0.0021247, -0.027870, -0.10837, -0.32380");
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
                    values ("0.041451, 0.047621, 0.063198, 0.10328, 0.20870, 0.48926, 1.2381", \
                        "0.045298, 0.051430, 0.066966, 0.10708, 0.21250, 0.49310, 1.2421", \
                        "0.053915, 0.059975, 0.075409, 0.11556, 0.22116, 0.50189, 1.2509", \
                        "0.065186, 0.071416, 0.086926, 0.12709, 0.23279, 0.51372, 1.2628", \
                        "0.074387, 0.081305, 0.097164, 0.13719, 0.24310, 0.52407, 1.2733", \
                        "0.070260, 0.078953, 0.096966, 0.13723, 0.24274, 0.52408, 1.2733", \
                        "0.026443, 0.037948, 0.061326, 0.10623, 0.21198, 0.49302, 1.2424");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050848, 0.055384, 0.065453, 0.088140, 0.14468, 0.29444, 0.69407", \
                        "0.055469, 0.059975, 0.070044, 0.092742, 0.14930, 0.29906, 0.69867", \
                        "0.067339, 0.071839, 0.081894, 0.10464, 0.16123, 0.31104, 0.71067", \
                        "0.092702, 0.097543, 0.10808, 0.13116, 0.18786, 0.33772, 0.73724", \
                        "0.13355, 0.13948, 0.15160, 0.17625, 0.23396, 0.38380, 0.78348", \
                        "0.19983, 0.20736, 0.22259, 0.25090, 0.30998, 0.46050, 0.86023", \
                        "0.31824, 0.32788, 0.34754, 0.38318, 0.44807, 0.59868, 0.99878");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017549, 0.025055, 0.045695, 0.10170, 0.25153, 0.65161, 1.7195", \
                        "0.017556, 0.025069, 0.045699, 0.10159, 0.25158, 0.65131, 1.7197", \
                        "0.017932, 0.025254, 0.045708, 0.10166, 0.25155, 0.65156, 1.7195", \
                        "0.019748, 0.026618, 0.046537, 0.10189, 0.25162, 0.65159, 1.7197", \
                        "0.024125, 0.030100, 0.048169, 0.10236, 0.25202, 0.65175, 1.7193", \
                        "0.031841, 0.038065, 0.053898, 0.10411, 0.25235, 0.65200, 1.7198", \
                        "0.044694, 0.052487, 0.069249, 0.11318, 0.25416, 0.65303, 1.7199");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013074, 0.016843, 0.026577, 0.052627, 0.12506, 0.32229, 0.84974", \
                        "0.013085, 0.016862, 0.026591, 0.052630, 0.12508, 0.32232, 0.84979", \
                        "0.013153, 0.016963, 0.026655, 0.052647, 0.12509, 0.32226, 0.84976", \
                        "0.015197, 0.018852, 0.028064, 0.053250, 0.12517, 0.32228, 0.84967", \
                        "0.020177, 0.023970, 0.032726, 0.056578, 0.12675, 0.32251, 0.84976", \
                        "0.027587, 0.032275, 0.041817, 0.063823, 0.12960, 0.32402, 0.85023", \
                        "0.038486, 0.044603, 0.056621, 0.079708, 0.13883, 0.32550, 0.85170");
                }
            }
        }
    }
}
