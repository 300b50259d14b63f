/* gatelabs standard cells at ff_n40C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_n40C_1v95_vddl1v00") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.029887;
        leakage_power () {
            value : 0.034262;
            when : "!A";
        }
        leakage_power () {
            value : 0.025512;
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
            capacitance : 0.0044054;
            rise_capacitance : 0.0044082;
            fall_capacitance : 0.0044026;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13936;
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
                    values ("0.14812, 0.16296, 0.19158, 0.24072, 0.35905, 0.67506, 1.5180", \
                        "0.15590, 0.17062, 0.19928, 0.24837, 0.36670, 0.68267, 1.5257", \
                        "0.17440, 0.18913, 0.21769, 0.26681, 0.38512, 0.70113, 1.5442", \
                        "0.21962, 0.23434, 0.26275, 0.31184, 0.43006, 0.74609, 1.5892", \
                        "0.33176, 0.34632, 0.37460, 0.42331, 0.54139, 0.85738, 1.7005", \
                        "0.60855, 0.62279, 0.65070, 0.69896, 0.81659, 1.1322, 1.9755", \
                        "1.2564, 1.2700, 1.2968, 1.3441, 1.4609, 1.7756, 2.6186");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.6804, 1.6863, 1.6986, 1.7219, 1.7671, 1.8675, 2.1250", \
                        "1.6839, 1.6898, 1.7021, 1.7252, 1.7706, 1.8710, 2.1284", \
                        "1.6957, 1.7016, 1.7138, 1.7371, 1.7825, 1.8828, 2.1404", \
                        "1.7332, 1.7391, 1.7513, 1.7743, 1.8198, 1.9202, 2.1779", \
                        "1.8368, 1.8427, 1.8549, 1.8781, 1.9230, 2.0229, 2.2804", \
                        "2.0908, 2.0968, 2.1090, 2.1322, 2.1774, 2.2773, 2.5340", \
                        "2.6904, 2.6963, 2.7086, 2.7319, 2.7771, 2.8776, 3.1343");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059391, 0.068296, 0.083319, 0.12695, 0.28632, 0.73832, 1.9466", \
                        "0.059307, 0.068204, 0.083409, 0.12694, 0.28650, 0.73837, 1.9466", \
                        "0.059213, 0.068096, 0.083199, 0.12690, 0.28632, 0.73830, 1.9466", \
                        "0.058977, 0.067890, 0.082973, 0.12676, 0.28636, 0.73813, 1.9464", \
                        "0.058548, 0.067352, 0.082592, 0.12661, 0.28651, 0.73841, 1.9463", \
                        "0.057668, 0.066418, 0.082003, 0.12659, 0.28662, 0.73840, 1.9466", \
                        "0.059528, 0.067088, 0.081131, 0.12628, 0.28656, 0.73870, 1.9465");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022818, 0.026630, 0.034800, 0.052515, 0.095492, 0.21402, 0.54828", \
                        "0.022833, 0.026651, 0.034842, 0.052556, 0.095491, 0.21402, 0.54831", \
                        "0.022856, 0.026663, 0.034860, 0.052551, 0.095509, 0.21402, 0.54830", \
                        "0.022887, 0.026688, 0.034880, 0.052571, 0.095520, 0.21402, 0.54828", \
                        "0.022908, 0.026714, 0.034899, 0.052603, 0.095533, 0.21401, 0.54833", \
                        "0.022930, 0.026718, 0.034923, 0.052577, 0.095530, 0.21400, 0.54827", \
                        "0.022959, 0.026759, 0.034938, 0.052626, 0.095554, 0.21403, 0.54828");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045382, 0.046727, 0.050725, 0.061954, 0.092314, 0.17335, 0.38917", \
                        "0.045235, 0.046589, 0.050593, 0.061825, 0.092193, 0.17320, 0.38895", \
                        "0.045189, 0.046541, 0.050546, 0.061774, 0.092144, 0.17315, 0.38891", \
                        "0.045796, 0.047152, 0.051154, 0.062383, 0.092723, 0.17373, 0.38951", \
                        "0.049222, 0.050586, 0.054581, 0.065771, 0.096081, 0.17706, 0.39288", \
                        "0.061855, 0.063220, 0.067195, 0.078312, 0.10849, 0.18942, 0.40527", \
                        "0.093770, 0.095100, 0.099027, 0.11001, 0.13995, 0.22060, 0.43637");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11851, 0.11694, 0.11280, 0.10167, 0.071690, -0.0088999, -0.22438", \
                        "0.11778, 0.11622, 0.11208, 0.10095, 0.070968, -0.0096132, -0.22513", \
                        "0.11662, 0.11505, 0.11090, 0.099777, 0.069797, -0.010812, -0.22630", \
                        "0.11523, 0.11366, 0.10950, 0.098364, 0.068365, -0.012240, -0.22769", \
                        "0.11400, 0.11243, 0.10827, 0.097128, 0.067142, -0.013475, -0.22896", \
                        "0.11297, 0.11141, 0.10725, 0.096109, 0.066124, -0.014454, -0.22997", \
                        "0.11210, 0.11053, 0.10636, 0.095233, 0.065242, -0.015285, -0.23079");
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
                    values ("0.14812, 0.16296, 0.19158, 0.24072, 0.35905, 0.67506, 1.5180", \
                        "0.15590, 0.17062, 0.19928, 0.24837, 0.36670, 0.68267, 1.5257", \
                        "0.17440, 0.18913, 0.21769, 0.26681, 0.38512, 0.70113, 1.5442", \
                        "0.21962, 0.23434, 0.26275, 0.31184, 0.43006, 0.74609, 1.5892", \
                        "0.33176, 0.34632, 0.37460, 0.42331, 0.54139, 0.85738, 1.7005", \
                        "0.60855, 0.62279, 0.65070, 0.69896, 0.81659, 1.1322, 1.9755", \
                        "1.2564, 1.2700, 1.2968, 1.3441, 1.4609, 1.7756, 2.6186");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.6804, 1.6863, 1.6986, 1.7219, 1.7671, 1.8675, 2.1250", \
                        "1.6839, 1.6898, 1.7021, 1.7252, 1.7706, 1.8710, 2.1284", \
                        "1.6957, 1.7016, 1.7138, 1.7371, 1.7825, 1.8828, 2.1404", \
                        "1.7332, 1.7391, 1.7513, 1.7743, 1.8198, 1.9202, 2.1779", \
                        "1.8368, 1.8427, 1.8549, 1.8781, 1.9230, 2.0229, 2.2804", \
                        "2.0908, 2.0968, 2.1090, 2.1322, 2.1774, 2.2773, 2.5340", \
                        "2.6904, 2.6963, 2.7086, 2.7319, 2.7771, 2.8776, 3.1343");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059391, 0.068296, 0.083319, 0.12695, 0.28632, 0.73832, 1.9466", \
                        "0.059307, 0.068204, 0.083409, 0.12694, 0.28650, 0.73837, 1.9466", \
                        "0.059213, 0.068096, 0.083199, 0.12690, 0.28632, 0.73830, 1.9466", \
                        "0.058977, 0.067890, 0.082973, 0.12676, 0.28636, 0.73813, 1.9464", \
                        "0.058548, 0.067352, 0.082592, 0.12661, 0.28651, 0.73841, 1.9463", \
                        "0.057668, 0.066418, 0.082003, 0.12659, 0.28662, 0.73840, 1.9466", \
                        "0.059528, 0.067088, 0.081131, 0.12628, 0.28656, 0.73870, 1.9465");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022818, 0.026630, 0.034800, 0.052515, 0.095492, 0.21402, 0.54828", \
                        "0.022833, 0.026651, 0.034842, 0.052556, 0.095491, 0.21402, 0.54831", \
                        "0.022856, 0.026663, 0.034860, 0.052551, 0.095509, 0.21402, 0.54830", \
                        "0.022887, 0.026688, 0.034880, 0.052571, 0.095520, 0.21402, 0.54828", \
                        "0.022908, 0.026714, 0.034899, 0.052603, 0.095533, 0.21401, 0.54833", \
                        "0.022930, 0.026718, 0.034923, 0.052577, 0.095530, 0.21400, 0.54827", \
                        "0.022959, 0.026759, 0.034938, 0.052626, 0.095554, 0.21403, 0.54828");
                }
            }
        }
    }
}
