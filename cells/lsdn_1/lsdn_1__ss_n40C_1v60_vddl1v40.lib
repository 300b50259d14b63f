/* gatelabs standard cells at ss_n40C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_n40C_1v60_vddl1v40") {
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0040637;
        leakage_power () {
            value : 0.0039749;
            when : "!A";
        }
        leakage_power () {
            value : 0.0041526;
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
            capacitance : 0.0018484;
            rise_capacitance : 0.0018485;
            fall_capacitance : 0.0018482;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.038418;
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
                    values ("0.12694, 0.15066, 0.21228, 0.37425, 0.80558, 1.9573, 5.0330", \
                        "0.13294, 0.15674, 0.21844, 0.38067, 0.81200, 1.9637, 5.0393", \
                        "0.14687, 0.17055, 0.23235, 0.39498, 0.82660, 1.9783, 5.0539", \
                        "0.17958, 0.20315, 0.26501, 0.42799, 0.86012, 2.0119, 5.0876", \
                        "0.24416, 0.26765, 0.32936, 0.49237, 0.92495, 2.0772, 5.1529", \
                        "0.35460, 0.37827, 0.44028, 0.60387, 1.0365, 2.1890, 5.2649", \
                        "0.54608, 0.56983, 0.63182, 0.79500, 1.2289, 2.3816, 5.4577");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19450, 0.20552, 0.23087, 0.29024, 0.44096, 0.84179, 1.9121", \
                        "0.20201, 0.21307, 0.23845, 0.29783, 0.44855, 0.84935, 1.9197", \
                        "0.22088, 0.23193, 0.25729, 0.31671, 0.46748, 0.86826, 1.9385", \
                        "0.26677, 0.27781, 0.30320, 0.36267, 0.51342, 0.91419, 1.9845", \
                        "0.37505, 0.38602, 0.41151, 0.47109, 0.62195, 1.0227, 2.0930", \
                        "0.62709, 0.63812, 0.66361, 0.72332, 0.87439, 1.2752, 2.3455", \
                        "1.1974, 1.2093, 1.2361, 1.2968, 1.4480, 1.8488, 2.9191");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078480, 0.10880, 0.19052, 0.40869, 0.99190, 2.5493, 6.7083", \
                        "0.078464, 0.10886, 0.19040, 0.40874, 0.99194, 2.5493, 6.7082", \
                        "0.078416, 0.10874, 0.19038, 0.40875, 0.99188, 2.5494, 6.7083", \
                        "0.078495, 0.10887, 0.19043, 0.40876, 0.99189, 2.5494, 6.7083", \
                        "0.079359, 0.10949, 0.19050, 0.40878, 0.99190, 2.5494, 6.7083", \
                        "0.080948, 0.11118, 0.19247, 0.41000, 0.99196, 2.5494, 6.7083", \
                        "0.084747, 0.11374, 0.19374, 0.41157, 0.99393, 2.5496, 6.7083");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041898, 0.051792, 0.077694, 0.14752, 0.34213, 0.87144, 2.2872", \
                        "0.041886, 0.051782, 0.077694, 0.14751, 0.34212, 0.87143, 2.2870", \
                        "0.041883, 0.051805, 0.077651, 0.14750, 0.34214, 0.87151, 2.2872", \
                        "0.041928, 0.051818, 0.077687, 0.14749, 0.34214, 0.87150, 2.2870", \
                        "0.042062, 0.051953, 0.077715, 0.14750, 0.34212, 0.87148, 2.2869", \
                        "0.042314, 0.052177, 0.077885, 0.14751, 0.34210, 0.87150, 2.2873", \
                        "0.048434, 0.057810, 0.082212, 0.14968, 0.34243, 0.87144, 2.2872");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0037682, 0.0046225, 0.0068427, 0.012692, 0.028273, 0.069756, 0.17590", \
                        "0.0037430, 0.0045972, 0.0068232, 0.012681, 0.028263, 0.069745, 0.17590", \
                        "0.0036896, 0.0045398, 0.0067687, 0.012644, 0.028236, 0.069721, 0.17591", \
                        "0.0036025, 0.0044483, 0.0066773, 0.012568, 0.028180, 0.069676, 0.17593", \
                        "0.0034990, 0.0043389, 0.0065664, 0.012459, 0.028090, 0.069613, 0.17605", \
                        "0.0033965, 0.0042346, 0.0064548, 0.012340, 0.027984, 0.069554, 0.17649", \
                        "0.0033148, 0.0041488, 0.0063637, 0.012244, 0.027886, 0.069515, 0.17754");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0068835, 0.0061006, 0.0039531, -0.0018683, -0.017456, -0.059077, -0.17021", \
                        "0.0068313, 0.0060487, 0.0039035, -0.0019164, -0.017505, -0.059126, -0.17026", \
                        "0.0067630, 0.0059810, 0.0038377, -0.0019793, -0.017568, -0.059191, -0.17032", \
                        "0.0066944, 0.0059112, 0.0037699, -0.0020409, -0.017625, -0.059250, -0.17038", \
                        "0.0066294, 0.0058421, 0.0037030, -0.0020946, -0.017670, -0.059292, -0.17043", \
                        "0.0065497, 0.0057608, 0.0036229, -0.0021580, -0.017708, -0.059320, -0.17045", \
                        "0.0064795, 0.0056868, 0.0035472, -0.0022286, -0.017760, -0.059350, -0.17048");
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
                    values ("0.12694, 0.15066, 0.21228, 0.37425, 0.80558, 1.9573, 5.0330", \
                        "0.13294, 0.15674, 0.21844, 0.38067, 0.81200, 1.9637, 5.0393", \
                        "0.14687, 0.17055, 0.23235, 0.39498, 0.82660, 1.9783, 5.0539", \
                        "0.17958, 0.20315, 0.26501, 0.42799, 0.86012, 2.0119, 5.0876", \
                        "0.24416, 0.26765, 0.32936, 0.49237, 0.92495, 2.0772, 5.1529", \
                        "0.35460, 0.37827, 0.44028, 0.60387, 1.0365, 2.1890, 5.2649", \
                        "0.54608, 0.56983, 0.63182, 0.79500, 1.2289, 2.3816, 5.4577");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19450, 0.20552, 0.23087, 0.29024, 0.44096, 0.84179, 1.9121", \
                        "0.20201, 0.21307, 0.23845, 0.29783, 0.44855, 0.84935, 1.9197", \
                        "0.22088, 0.23193, 0.25729, 0.31671, 0.46748, 0.86826, 1.9385", \
                        "0.26677, 0.27781, 0.30320, 0.36267, 0.51342, 0.91419, 1.9845", \
                        "0.37505, 0.38602, 0.41151, 0.47109, 0.62195, 1.0227, 2.0930", \
                        "0.62709, 0.63812, 0.66361, 0.72332, 0.87439, 1.2752, 2.3455", \
                        "1.1974, 1.2093, 1.2361, 1.2968, 1.4480, 1.8488, 2.9191");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078480, 0.10880, 0.19052, 0.40869, 0.99190, 2.5493, 6.7083", \
                        "0.078464, 0.10886, 0.19040, 0.40874, 0.99194, 2.5493, 6.7082", \
                        "0.078416, 0.10874, 0.19038, 0.40875, 0.99188, 2.5494, 6.7083", \
                        "0.078495, 0.10887, 0.19043, 0.40876, 0.99189, 2.5494, 6.7083", \
                        "0.079359, 0.10949, 0.19050, 0.40878, 0.99190, 2.5494, 6.7083", \
                        "0.080948, 0.11118, 0.19247, 0.41000, 0.99196, 2.5494, 6.7083", \
                        "0.084747, 0.11374, 0.19374, 0.41157, 0.99393, 2.5496, 6.7083");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041898, 0.051792, 0.077694, 0.14752, 0.34213, 0.87144, 2.2872", \
                        "0.041886, 0.051782, 0.077694, 0.14751, 0.34212, 0.87143, 2.2870", \
                        "0.041883, 0.051805, 0.077651, 0.14750, 0.34214, 0.87151, 2.2872", \
                        "0.041928, 0.051818, 0.077687, 0.14749, 0.34214, 0.87150, 2.2870", \
                        "0.042062, 0.051953, 0.077715, 0.14750, 0.34212, 0.87148, 2.2869", \
                        "0.042314, 0.052177, 0.077885, 0.14751, 0.34210, 0.87150, 2.2873", \
                        "0.048434, 0.057810, 0.082212, 0.14968, 0.34243, 0.87144, 2.2872");
                }
            }
        }
    }
}
