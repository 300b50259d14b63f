/* gatelabs standard cells at ss_n40C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_n40C_1v60_vddl1v60") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.014181;
        leakage_power () {
            value : 0.014217;
            when : "!A";
        }
        leakage_power () {
            value : 0.014145;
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
            capacitance : 0.0044726;
            rise_capacitance : 0.0044721;
            fall_capacitance : 0.0044730;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.058101;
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
                    values ("0.092170, 0.10907, 0.15145, 0.26035, 0.54836, 1.3154, 3.3633", \
                        "0.097989, 0.11491, 0.15732, 0.26648, 0.55457, 1.3216, 3.3695", \
                        "0.11136, 0.12819, 0.17071, 0.28032, 0.56886, 1.3361, 3.3840", \
                        "0.14033, 0.15703, 0.19942, 0.30922, 0.59833, 1.3659, 3.4140", \
                        "0.19388, 0.21077, 0.25330, 0.36301, 0.65238, 1.4205, 3.4689", \
                        "0.29419, 0.31124, 0.35382, 0.46375, 0.75345, 1.5219, 3.5708", \
                        "0.49438, 0.51191, 0.55467, 0.66408, 0.95381, 1.7229, 3.7722");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.44198, 0.45284, 0.47558, 0.51974, 0.60689, 0.80279, 1.3069", \
                        "0.44109, 0.45196, 0.47476, 0.51888, 0.60606, 0.80199, 1.3062", \
                        "0.45088, 0.46176, 0.48445, 0.52853, 0.61566, 0.81165, 1.3157", \
                        "0.48673, 0.49759, 0.52026, 0.56430, 0.65138, 0.84729, 1.3514", \
                        "0.57955, 0.59036, 0.61302, 0.65701, 0.74408, 0.94008, 1.4442", \
                        "0.78759, 0.79839, 0.82104, 0.86502, 0.95204, 1.1479, 1.6521", \
                        "1.1941, 1.2050, 1.2279, 1.2720, 1.3592, 1.5550, 2.0590");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058303, 0.078361, 0.13221, 0.27770, 0.66749, 1.7090, 4.4914", \
                        "0.058297, 0.078321, 0.13216, 0.27764, 0.66741, 1.7090, 4.4914", \
                        "0.058235, 0.078312, 0.13207, 0.27769, 0.66745, 1.7089, 4.4914", \
                        "0.058164, 0.078268, 0.13208, 0.27764, 0.66748, 1.7089, 4.4915", \
                        "0.059987, 0.079843, 0.13300, 0.27779, 0.66751, 1.7090, 4.4915", \
                        "0.062658, 0.081876, 0.13442, 0.27896, 0.66808, 1.7089, 4.4914", \
                        "0.067887, 0.085771, 0.13625, 0.27936, 0.66923, 1.7098, 4.4914");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049602, 0.055905, 0.070631, 0.10466, 0.18923, 0.42280, 1.0785", \
                        "0.049441, 0.055884, 0.070618, 0.10469, 0.18917, 0.42281, 1.0782", \
                        "0.049538, 0.055728, 0.070635, 0.10472, 0.18925, 0.42281, 1.0785", \
                        "0.049431, 0.055693, 0.070520, 0.10470, 0.18923, 0.42276, 1.0784", \
                        "0.049482, 0.055917, 0.070546, 0.10475, 0.18925, 0.42280, 1.0784", \
                        "0.049612, 0.055900, 0.070560, 0.10471, 0.18925, 0.42275, 1.0785", \
                        "0.049801, 0.056317, 0.071061, 0.10519, 0.18940, 0.42273, 1.0785");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017015, 0.018154, 0.021101, 0.028771, 0.049154, 0.10351, 0.24820", \
                        "0.016935, 0.018070, 0.021025, 0.028713, 0.049102, 0.10346, 0.24815", \
                        "0.016846, 0.017977, 0.020937, 0.028662, 0.049085, 0.10345, 0.24815", \
                        "0.016971, 0.018094, 0.021050, 0.028790, 0.049256, 0.10365, 0.24837", \
                        "0.017885, 0.018995, 0.021930, 0.029663, 0.050155, 0.10460, 0.24936", \
                        "0.020457, 0.021549, 0.024464, 0.032188, 0.052676, 0.10715, 0.25201", \
                        "0.026764, 0.027846, 0.030737, 0.038428, 0.058878, 0.11338, 0.25839");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031128, 0.030124, 0.027394, 0.019945, -0.00028752, -0.054621, -0.19978", \
                        "0.030286, 0.029282, 0.026553, 0.019097, -0.0011383, -0.055467, -0.20062", \
                        "0.029499, 0.028489, 0.025751, 0.018288, -0.0019550, -0.056282, -0.20143", \
                        "0.028923, 0.027911, 0.025171, 0.017702, -0.0025448, -0.056871, -0.20202", \
                        "0.028519, 0.027505, 0.024761, 0.017293, -0.0029643, -0.057285, -0.20243", \
                        "0.028702, 0.027691, 0.024949, 0.017468, -0.0027895, -0.057107, -0.20225", \
                        "0.029349, 0.028334, 0.025590, 0.018108, -0.0021467, -0.056467, -0.20161");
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
                    values ("0.092170, 0.10907, 0.15145, 0.26035, 0.54836, 1.3154, 3.3633", \
                        "0.097989, 0.11491, 0.15732, 0.26648, 0.55457, 1.3216, 3.3695", \
                        "0.11136, 0.12819, 0.17071, 0.28032, 0.56886, 1.3361, 3.3840", \
                        "0.14033, 0.15703, 0.19942, 0.30922, 0.59833, 1.3659, 3.4140", \
                        "0.19388, 0.21077, 0.25330, 0.36301, 0.65238, 1.4205, 3.4689", \
                        "0.29419, 0.31124, 0.35382, 0.46375, 0.75345, 1.5219, 3.5708", \
                        "0.49438, 0.51191, 0.55467, 0.66408, 0.95381, 1.7229, 3.7722");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.44198, 0.45284, 0.47558, 0.51974, 0.60689, 0.80279, 1.3069", \
                        "0.44109, 0.45196, 0.47476, 0.51888, 0.60606, 0.80199, 1.3062", \
                        "0.45088, 0.46176, 0.48445, 0.52853, 0.61566, 0.81165, 1.3157", \
                        "0.48673, 0.49759, 0.52026, 0.56430, 0.65138, 0.84729, 1.3514", \
                        "0.57955, 0.59036, 0.61302, 0.65701, 0.74408, 0.94008, 1.4442", \
                        "0.78759, 0.79839, 0.82104, 0.86502, 0.95204, 1.1479, 1.6521", \
                        "1.1941, 1.2050, 1.2279, 1.2720, 1.3592, 1.5550, 2.0590");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058303, 0.078361, 0.13221, 0.27770, 0.66749, 1.7090, 4.4914", \
                        "0.058297, 0.078321, 0.13216, 0.27764, 0.66741, 1.7090, 4.4914", \
                        "0.058235, 0.078312, 0.13207, 0.27769, 0.66745, 1.7089, 4.4914", \
                        "0.058164, 0.078268, 0.13208, 0.27764, 0.66748, 1.7089, 4.4915", \
                        "0.059987, 0.079843, 0.13300, 0.27779, 0.66751, 1.7090, 4.4915", \
                        "0.062658, 0.081876, 0.13442, 0.27896, 0.66808, 1.7089, 4.4914", \
                        "0.067887, 0.085771, 0.13625, 0.27936, 0.66923, 1.7098, 4.4914");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049602, 0.055905, 0.070631, 0.10466, 0.18923, 0.42280, 1.0785", \
                        "0.049441, 0.055884, 0.070618, 0.10469, 0.18917, 0.42281, 1.0782", \
                        "0.049538, 0.055728, 0.070635, 0.10472, 0.18925, 0.42281, 1.0785", \
                        "0.049431, 0.055693, 0.070520, 0.10470, 0.18923, 0.42276, 1.0784", \
                        "0.049482, 0.055917, 0.070546, 0.10475, 0.18925, 0.42280, 1.0784", \
                        "0.049612, 0.055900, 0.070560, 0.10471, 0.18925, 0.42275, 1.0785", \
                        "0.049801, 0.056317, 0.071061, 0.10519, 0.18940, 0.42273, 1.0785");
                }
            }
        }
    }
}
