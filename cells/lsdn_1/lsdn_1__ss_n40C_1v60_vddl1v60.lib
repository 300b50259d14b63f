/* gatelabs standard cells at ss_n40C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_n40C_1v60_vddl1v60") {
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
    operating_conditions ("ss_n40C_1v60_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.6000);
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
        cell_leakage_power : 0.0055150;
        leakage_power () {
            value : 0.0055150;
            when : "!A";
        }
        leakage_power () {
            value : 0.0055150;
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
            capacitance : 0.0019468;
            rise_capacitance : 0.0019472;
            fall_capacitance : 0.0019464;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.071697;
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
                    values ("0.093830, 0.10703, 0.14099, 0.22938, 0.46375, 1.0892, 2.7591", \
                        "0.099858, 0.11301, 0.14700, 0.23546, 0.46986, 1.0953, 2.7652", \
                        "0.11373, 0.12687, 0.16079, 0.24941, 0.48398, 1.1094, 2.7793", \
                        "0.14646, 0.15948, 0.19328, 0.28206, 0.51697, 1.1426, 2.8125", \
                        "0.21094, 0.22408, 0.25797, 0.34671, 0.58176, 1.2076, 2.8777", \
                        "0.32173, 0.33515, 0.36920, 0.45824, 0.69357, 1.3195, 2.9897", \
                        "0.51150, 0.52612, 0.56116, 0.65008, 0.88541, 1.5120, 3.1822");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11203, 0.12009, 0.13878, 0.18313, 0.29684, 0.59938, 1.4072", \
                        "0.11922, 0.12729, 0.14600, 0.19038, 0.30403, 0.60658, 1.4144", \
                        "0.13654, 0.14460, 0.16333, 0.20774, 0.32145, 0.62396, 1.4318", \
                        "0.17755, 0.18563, 0.20438, 0.24888, 0.36270, 0.66519, 1.4731", \
                        "0.27365, 0.28170, 0.30053, 0.34520, 0.45915, 0.76172, 1.5696", \
                        "0.47875, 0.48763, 0.50765, 0.55356, 0.66779, 0.97040, 1.7782", \
                        "0.87621, 0.88738, 0.91099, 0.96013, 1.0760, 1.3793, 2.1869");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043735, 0.060093, 0.10429, 0.22350, 0.54207, 1.3929, 3.6646", \
                        "0.043718, 0.060076, 0.10429, 0.22354, 0.54211, 1.3928, 3.6647", \
                        "0.043759, 0.060111, 0.10438, 0.22352, 0.54214, 1.3928, 3.6647", \
                        "0.043778, 0.060099, 0.10436, 0.22354, 0.54215, 1.3928, 3.6646", \
                        "0.045040, 0.061195, 0.10488, 0.22359, 0.54217, 1.3929, 3.6647", \
                        "0.047975, 0.063402, 0.10636, 0.22477, 0.54263, 1.3928, 3.6647", \
                        "0.056108, 0.070179, 0.11011, 0.22591, 0.54405, 1.3937, 3.6646");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028578, 0.036020, 0.055727, 0.10876, 0.25549, 0.65270, 1.7141", \
                        "0.028571, 0.036017, 0.055718, 0.10878, 0.25553, 0.65273, 1.7143", \
                        "0.028576, 0.036034, 0.055718, 0.10877, 0.25554, 0.65271, 1.7142", \
                        "0.028678, 0.036097, 0.055756, 0.10878, 0.25551, 0.65273, 1.7141", \
                        "0.028829, 0.036259, 0.055848, 0.10879, 0.25554, 0.65275, 1.7141", \
                        "0.033941, 0.041017, 0.059728, 0.11102, 0.25594, 0.65273, 1.7142", \
                        "0.046682, 0.053767, 0.070965, 0.11852, 0.25953, 0.65402, 1.7143");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0051652, 0.0062906, 0.0092216, 0.016895, 0.037264, 0.091619, 0.23672", \
                        "0.0051063, 0.0062300, 0.0091639, 0.016846, 0.037217, 0.091571, 0.23666", \
                        "0.0049986, 0.0061133, 0.0090419, 0.016737, 0.037125, 0.091481, 0.23657", \
                        "0.0048294, 0.0059363, 0.0088581, 0.016566, 0.036980, 0.091353, 0.23645", \
                        "0.0046644, 0.0057636, 0.0086757, 0.016384, 0.036819, 0.091216, 0.23633", \
                        "0.0045381, 0.0056325, 0.0085327, 0.016232, 0.036673, 0.091092, 0.23623", \
                        "0.0044431, 0.0055315, 0.0084250, 0.016108, 0.036541, 0.090985, 0.23616");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0088271, 0.0078150, 0.0050244, -0.0025667, -0.022918, -0.077275, -0.22242", \
                        "0.0087665, 0.0077556, 0.0049682, -0.0026196, -0.022972, -0.077331, -0.22248", \
                        "0.0086835, 0.0076721, 0.0048879, -0.0026933, -0.023044, -0.077404, -0.22255", \
                        "0.0085794, 0.0075642, 0.0047842, -0.0027776, -0.023114, -0.077470, -0.22262", \
                        "0.0084573, 0.0074382, 0.0046641, -0.0028717, -0.023180, -0.077522, -0.22267", \
                        "0.0083485, 0.0073230, 0.0045448, -0.0029773, -0.023248, -0.077567, -0.22270", \
                        "0.0082592, 0.0072253, 0.0044385, -0.0030858, -0.023337, -0.077620, -0.22274");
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
                    values ("0.093830, 0.10703, 0.14099, 0.22938, 0.46375, 1.0892, 2.7591", \
                        "0.099858, 0.11301, 0.14700, 0.23546, 0.46986, 1.0953, 2.7652", \
                        "0.11373, 0.12687, 0.16079, 0.24941, 0.48398, 1.1094, 2.7793", \
                        "0.14646, 0.15948, 0.19328, 0.28206, 0.51697, 1.1426, 2.8125", \
                        "0.21094, 0.22408, 0.25797, 0.34671, 0.58176, 1.2076, 2.8777", \
                        "0.32173, 0.33515, 0.36920, 0.45824, 0.69357, 1.3195, 2.9897", \
                        "0.51150, 0.52612, 0.56116, 0.65008, 0.88541, 1.5120, 3.1822");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11203, 0.12009, 0.13878, 0.18313, 0.29684, 0.59938, 1.4072", \
                        "0.11922, 0.12729, 0.14600, 0.19038, 0.30403, 0.60658, 1.4144", \
                        "0.13654, 0.14460, 0.16333, 0.20774, 0.32145, 0.62396, 1.4318", \
                        "0.17755, 0.18563, 0.20438, 0.24888, 0.36270, 0.66519, 1.4731", \
                        "0.27365, 0.28170, 0.30053, 0.34520, 0.45915, 0.76172, 1.5696", \
                        "0.47875, 0.48763, 0.50765, 0.55356, 0.66779, 0.97040, 1.7782", \
                        "0.87621, 0.88738, 0.91099, 0.96013, 1.0760, 1.3793, 2.1869");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043735, 0.060093, 0.10429, 0.22350, 0.54207, 1.3929, 3.6646", \
                        "0.043718, 0.060076, 0.10429, 0.22354, 0.54211, 1.3928, 3.6647", \
                        "0.043759, 0.060111, 0.10438, 0.22352, 0.54214, 1.3928, 3.6647", \
                        "0.043778, 0.060099, 0.10436, 0.22354, 0.54215, 1.3928, 3.6646", \
                        "0.045040, 0.061195, 0.10488, 0.22359, 0.54217, 1.3929, 3.6647", \
                        "0.047975, 0.063402, 0.10636, 0.22477, 0.54263, 1.3928, 3.6647", \
                        "0.056108, 0.070179, 0.11011, 0.22591, 0.54405, 1.3937, 3.6646");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028578, 0.036020, 0.055727, 0.10876, 0.25549, 0.65270, 1.7141", \
                        "0.028571, 0.036017, 0.055718, 0.10878, 0.25553, 0.65273, 1.7143", \
                        "0.028576, 0.036034, 0.055718, 0.10877, 0.25554, 0.65271, 1.7142", \
                        "0.028678, 0.036097, 0.055756, 0.10878, 0.25551, 0.65273, 1.7141", \
                        "0.028829, 0.036259, 0.055848, 0.10879, 0.25554, 0.65275, 1.7141", \
                        "0.033941, 0.041017, 0.059728, 0.11102, 0.25594, 0.65273, 1.7142", \
                        "0.046682, 0.053767, 0.070965, 0.11852, 0.25953, 0.65402, 1.7143");
                }
            }
        }
    }
}
