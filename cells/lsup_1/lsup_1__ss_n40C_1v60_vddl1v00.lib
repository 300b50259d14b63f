/* gatelabs standard cells at ss_n40C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_n40C_1v60_vddl1v00") {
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
    operating_conditions ("ss_n40C_1v60_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v00";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.012423;
        leakage_power () {
            value : 0.012657;
            when : "!A";
        }
        leakage_power () {
            value : 0.012190;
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
            capacitance : 0.0036210;
            rise_capacitance : 0.0040417;
            fall_capacitance : 0.0032003;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.063385;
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
                    values ("0.53356, 0.56158, 0.61097, 0.71447, 0.98617, 1.7080, 3.6337", \
                        "0.53997, 0.56827, 0.61742, 0.72092, 0.99272, 1.7145, 3.6400", \
                        "0.55634, 0.58423, 0.63366, 0.73712, 1.0089, 1.7308, 3.6564", \
                        "0.59949, 0.62706, 0.67643, 0.77997, 1.0518, 1.7736, 3.6992", \
                        "0.70573, 0.73370, 0.78280, 0.88635, 1.1581, 1.8798, 3.8057", \
                        "0.96559, 0.99243, 1.0413, 1.1448, 1.4163, 2.1384, 4.0645", \
                        "1.6239, 1.6511, 1.6997, 1.8026, 2.0737, 2.7958, 4.7227");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("21.840, 21.849, 21.874, 21.916, 21.997, 22.185, 22.639", \
                        "21.803, 21.815, 21.836, 21.882, 21.964, 22.149, 22.604", \
                        "21.737, 21.747, 21.771, 21.813, 21.898, 22.084, 22.538", \
                        "21.644, 21.656, 21.679, 21.722, 21.803, 21.991, 22.444", \
                        "21.583, 21.594, 21.614, 21.660, 21.744, 21.929, 22.384", \
                        "21.688, 21.700, 21.724, 21.764, 21.856, 22.035, 22.490", \
                        "22.180, 22.189, 22.214, 22.281, 22.360, 22.531, 22.980");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13083, 0.13284, 0.15255, 0.26366, 0.62460, 1.6036, 4.2224", \
                        "0.13048, 0.13257, 0.15245, 0.26381, 0.62460, 1.6036, 4.2224", \
                        "0.12999, 0.13237, 0.15202, 0.26361, 0.62469, 1.6035, 4.2223", \
                        "0.12932, 0.13195, 0.15199, 0.26377, 0.62470, 1.6037, 4.2224", \
                        "0.12809, 0.13101, 0.15152, 0.26370, 0.62472, 1.6036, 4.2223", \
                        "0.12493, 0.12854, 0.15029, 0.26352, 0.62478, 1.6037, 4.2223", \
                        "0.12460, 0.12838, 0.15061, 0.26364, 0.62489, 1.6038, 4.2224");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045090, 0.051724, 0.066086, 0.097565, 0.17273, 0.37889, 0.96367", \
                        "0.045153, 0.051733, 0.066128, 0.097592, 0.17276, 0.37891, 0.96357", \
                        "0.045051, 0.051738, 0.066116, 0.097604, 0.17270, 0.37889, 0.96367", \
                        "0.045141, 0.051750, 0.066147, 0.097588, 0.17278, 0.37890, 0.96366", \
                        "0.045119, 0.051760, 0.066147, 0.097645, 0.17279, 0.37890, 0.96364", \
                        "0.045164, 0.051771, 0.066118, 0.097630, 0.17279, 0.37892, 0.96366", \
                        "0.045213, 0.051782, 0.066132, 0.097684, 0.17281, 0.37891, 0.96365");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043150, 0.044072, 0.046784, 0.054406, 0.074858, 0.12932, 0.27425", \
                        "0.042969, 0.043896, 0.046616, 0.054212, 0.074654, 0.12914, 0.27402", \
                        "0.042647, 0.043559, 0.046293, 0.053896, 0.074356, 0.12883, 0.27377", \
                        "0.042351, 0.043274, 0.046003, 0.053623, 0.074087, 0.12854, 0.27347", \
                        "0.042343, 0.043266, 0.046022, 0.053641, 0.074096, 0.12855, 0.27352", \
                        "0.043522, 0.044440, 0.047196, 0.054815, 0.075245, 0.12976, 0.27475", \
                        "0.051276, 0.052221, 0.054961, 0.062536, 0.082924, 0.13741, 0.28251");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.33618, 0.33504, 0.33240, 0.32483, 0.30449, 0.25075, 0.10544", \
                        "0.33401, 0.33300, 0.33014, 0.32278, 0.30254, 0.24858, 0.10331", \
                        "0.32986, 0.32873, 0.32618, 0.31857, 0.29848, 0.24456, 0.099344", \
                        "0.32341, 0.32236, 0.31962, 0.31213, 0.29179, 0.23804, 0.092740", \
                        "0.31565, 0.31461, 0.31170, 0.30441, 0.28420, 0.23027, 0.084987", \
                        "0.30878, 0.30782, 0.30502, 0.29739, 0.27755, 0.22336, 0.078116", \
                        "0.30333, 0.30218, 0.29951, 0.29268, 0.27242, 0.21800, 0.072586");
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
                    values ("0.53356, 0.56158, 0.61097, 0.71447, 0.98617, 1.7080, 3.6337", \
                        "0.53997, 0.56827, 0.61742, 0.72092, 0.99272, 1.7145, 3.6400", \
                        "0.55634, 0.58423, 0.63366, 0.73712, 1.0089, 1.7308, 3.6564", \
                        "0.59949, 0.62706, 0.67643, 0.77997, 1.0518, 1.7736, 3.6992", \
                        "0.70573, 0.73370, 0.78280, 0.88635, 1.1581, 1.8798, 3.8057", \
                        "0.96559, 0.99243, 1.0413, 1.1448, 1.4163, 2.1384, 4.0645", \
                        "1.6239, 1.6511, 1.6997, 1.8026, 2.0737, 2.7958, 4.7227");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("21.840, 21.849, 21.874, 21.916, 21.997, 22.185, 22.639", \
                        "21.803, 21.815, 21.836, 21.882, 21.964, 22.149, 22.604", \
                        "21.737, 21.747, 21.771, 21.813, 21.898, 22.084, 22.538", \
                        "21.644, 21.656, 21.679, 21.722, 21.803, 21.991, 22.444", \
                        "21.583, 21.594, 21.614, 21.660, 21.744, 21.929, 22.384", \
                        "21.688, 21.700, 21.724, 21.764, 21.856, 22.035, 22.490", \
                        "22.180, 22.189, 22.214, 22.281, 22.360, 22.531, 22.980");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13083, 0.13284, 0.15255, 0.26366, 0.62460, 1.6036, 4.2224", \
                        "0.13048, 0.13257, 0.15245, 0.26381, 0.62460, 1.6036, 4.2224", \
                        "0.12999, 0.13237, 0.15202, 0.26361, 0.62469, 1.6035, 4.2223", \
                        "0.12932, 0.13195, 0.15199, 0.26377, 0.62470, 1.6037, 4.2224", \
                        "0.12809, 0.13101, 0.15152, 0.26370, 0.62472, 1.6036, 4.2223", \
                        "0.12493, 0.12854, 0.15029, 0.26352, 0.62478, 1.6037, 4.2223", \
                        "0.12460, 0.12838, 0.15061, 0.26364, 0.62489, 1.6038, 4.2224");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045090, 0.051724, 0.066086, 0.097565, 0.17273, 0.37889, 0.96367", \
                        "0.045153, 0.051733, 0.066128, 0.097592, 0.17276, 0.37891, 0.96357", \
                        "0.045051, 0.051738, 0.066116, 0.097604, 0.17270, 0.37889, 0.96367", \
                        "0.045141, 0.051750, 0.066147, 0.097588, 0.17278, 0.37890, 0.96366", \
                        "0.045119, 0.051760, 0.066147, 0.097645, 0.17279, 0.37890, 0.96364", \
                        "0.045164, 0.051771, 0.066118, 0.097630, 0.17279, 0.37892, 0.96366", \
                        "0.045213, 0.051782, 0.066132, 0.097684, 0.17281, 0.37891, 0.96365");
                }
            }
        }
    }
}
