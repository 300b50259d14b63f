/* gatelabs standard cells at tt_125C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_125C_1v80_vddl1v60") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v60";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.075586;
        leakage_power () {
            value : 0.097633;
            when : "!A";
        }
        leakage_power () {
            value : 0.053539;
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
            capacitance : 0.0020927;
            rise_capacitance : 0.0020927;
            fall_capacitance : 0.0020927;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11892;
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
                    values ("0.062510, 0.070552, 0.090348, 0.14076, 0.27383, 0.62857, 1.5757", \
                        "0.066645, 0.074664, 0.094486, 0.14495, 0.27805, 0.63270, 1.5798", \
                        "0.076569, 0.084505, 0.10434, 0.15490, 0.28816, 0.64295, 1.5901", \
                        "0.094391, 0.10254, 0.12258, 0.17328, 0.30672, 0.66158, 1.6087", \
                        "0.11502, 0.12366, 0.14424, 0.19547, 0.32930, 0.68430, 1.6315", \
                        "0.12888, 0.13896, 0.16115, 0.21298, 0.34709, 0.70269, 1.6498", \
                        "0.10817, 0.12148, 0.14843, 0.20348, 0.33795, 0.69367, 1.6416");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076620, 0.083974, 0.10112, 0.14205, 0.24755, 0.52830, 1.2778", \
                        "0.082181, 0.089540, 0.10669, 0.14766, 0.25317, 0.53394, 1.2834", \
                        "0.095911, 0.10325, 0.12043, 0.16146, 0.26709, 0.54782, 1.2973", \
                        "0.12852, 0.13585, 0.15308, 0.19430, 0.30007, 0.58094, 1.3305", \
                        "0.18995, 0.19799, 0.21642, 0.25891, 0.36492, 0.64586, 1.3954", \
                        "0.29119, 0.30068, 0.32126, 0.36597, 0.47374, 0.75536, 1.5049", \
                        "0.46307, 0.47529, 0.50056, 0.55025, 0.66017, 0.94247, 1.6930");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028633, 0.038317, 0.064774, 0.13677, 0.33005, 0.84697, 2.2276", \
                        "0.028678, 0.038355, 0.064768, 0.13678, 0.33008, 0.84727, 2.2275", \
                        "0.028697, 0.038419, 0.064797, 0.13678, 0.33015, 0.84696, 2.2277", \
                        "0.030323, 0.039669, 0.065437, 0.13684, 0.33030, 0.84713, 2.2274", \
                        "0.033778, 0.042585, 0.067468, 0.13820, 0.33076, 0.84714, 2.2276", \
                        "0.042128, 0.049910, 0.072388, 0.13978, 0.33153, 0.84809, 2.2274", \
                        "0.057241, 0.065584, 0.085460, 0.14642, 0.33335, 0.84895, 2.2287");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024922, 0.031992, 0.050888, 0.10221, 0.24317, 0.62286, 1.6373", \
                        "0.024889, 0.031975, 0.050902, 0.10222, 0.24317, 0.62275, 1.6374", \
                        "0.024920, 0.032013, 0.050889, 0.10214, 0.24304, 0.62307, 1.6373", \
                        "0.025239, 0.032313, 0.051075, 0.10226, 0.24319, 0.62302, 1.6370", \
                        "0.029363, 0.036333, 0.054623, 0.10423, 0.24345, 0.62284, 1.6375", \
                        "0.037599, 0.044374, 0.061621, 0.10926, 0.24661, 0.62384, 1.6372", \
                        "0.051620, 0.058900, 0.076083, 0.11986, 0.25058, 0.62646, 1.6388");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0051482, 0.0062997, 0.0092565, 0.016944, 0.037313, 0.091679, 0.23683", \
                        "0.0050133, 0.0061604, 0.0091194, 0.016814, 0.037188, 0.091554, 0.23670", \
                        "0.0047960, 0.0059327, 0.0088879, 0.016607, 0.037001, 0.091378, 0.23653", \
                        "0.0045902, 0.0057114, 0.0086636, 0.016398, 0.036822, 0.091218, 0.23637", \
                        "0.0045584, 0.0056649, 0.0085940, 0.016330, 0.036777, 0.091207, 0.23637", \
                        "0.0049572, 0.0060427, 0.0089412, 0.016654, 0.037107, 0.091554, 0.23675", \
                        "0.0063932, 0.0074463, 0.010298, 0.017948, 0.038378, 0.092828, 0.23804");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0096963, 0.0087091, 0.0059579, -0.0015952, -0.021925, -0.076273, -0.22142", \
                        "0.0095712, 0.0085820, 0.0058347, -0.0017123, -0.022039, -0.076386, -0.22153", \
                        "0.0094178, 0.0084227, 0.0056774, -0.0018545, -0.022168, -0.076510, -0.22165", \
                        "0.0092734, 0.0082720, 0.0055309, -0.0019701, -0.022249, -0.076574, -0.22171", \
                        "0.0092991, 0.0082808, 0.0055313, -0.0019537, -0.022197, -0.076488, -0.22161", \
                        "0.0097434, 0.0087042, 0.0059237, -0.0015704, -0.021791, -0.076057, -0.22115", \
                        "0.011197, 0.010128, 0.0073070, -0.00022655, -0.020456, -0.074714, -0.21980");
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
                    values ("0.062510, 0.070552, 0.090348, 0.14076, 0.27383, 0.62857, 1.5757", \
                        "0.066645, 0.074664, 0.094486, 0.14495, 0.27805, 0.63270, 1.5798", \
                        "0.076569, 0.084505, 0.10434, 0.15490, 0.28816, 0.64295, 1.5901", \
                        "0.094391, 0.10254, 0.12258, 0.17328, 0.30672, 0.66158, 1.6087", \
                        "0.11502, 0.12366, 0.14424, 0.19547, 0.32930, 0.68430, 1.6315", \
                        "0.12888, 0.13896, 0.16115, 0.21298, 0.34709, 0.70269, 1.6498", \
                        "0.10817, 0.12148, 0.14843, 0.20348, 0.33795, 0.69367, 1.6416");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076620, 0.083974, 0.10112, 0.14205, 0.24755, 0.52830, 1.2778", \
                        "0.082181, 0.089540, 0.10669, 0.14766, 0.25317, 0.53394, 1.2834", \
                        "0.095911, 0.10325, 0.12043, 0.16146, 0.26709, 0.54782, 1.2973", \
                        "0.12852, 0.13585, 0.15308, 0.19430, 0.30007, 0.58094, 1.3305", \
                        "0.18995, 0.19799, 0.21642, 0.25891, 0.36492, 0.64586, 1.3954", \
                        "0.29119, 0.30068, 0.32126, 0.36597, 0.47374, 0.75536, 1.5049", \
                        "0.46307, 0.47529, 0.50056, 0.55025, 0.66017, 0.94247, 1.6930");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028633, 0.038317, 0.064774, 0.13677, 0.33005, 0.84697, 2.2276", \
                        "0.028678, 0.038355, 0.064768, 0.13678, 0.33008, 0.84727, 2.2275", \
                        "0.028697, 0.038419, 0.064797, 0.13678, 0.33015, 0.84696, 2.2277", \
                        "0.030323, 0.039669, 0.065437, 0.13684, 0.33030, 0.84713, 2.2274", \
                        "0.033778, 0.042585, 0.067468, 0.13820, 0.33076, 0.84714, 2.2276", \
                        "0.042128, 0.049910, 0.072388, 0.13978, 0.33153, 0.84809, 2.2274", \
                        "0.057241, 0.065584, 0.085460, 0.14642, 0.33335, 0.84895, 2.2287");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024922, 0.031992, 0.050888, 0.10221, 0.24317, 0.62286, 1.6373", \
                        "0.024889, 0.031975, 0.050902, 0.10222, 0.24317, 0.62275, 1.6374", \
                        "0.024920, 0.032013, 0.050889, 0.10214, 0.24304, 0.62307, 1.6373", \
                        "0.025239, 0.032313, 0.051075, 0.10226, 0.24319, 0.62302, 1.6370", \
                        "0.029363, 0.036333, 0.054623, 0.10423, 0.24345, 0.62284, 1.6375", \
                        "0.037599, 0.044374, 0.061621, 0.10926, 0.24661, 0.62384, 1.6372", \
                        "0.051620, 0.058900, 0.076083, 0.11986, 0.25058, 0.62646, 1.6388");
                }
            }
        }
    }
}
