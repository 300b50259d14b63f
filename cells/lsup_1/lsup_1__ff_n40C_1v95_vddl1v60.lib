/* gatelabs standard cells at ff_n40C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_n40C_1v95_vddl1v60") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v60";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.031802;
        leakage_power () {
            value : 0.035824;
            when : "!A";
        }
        leakage_power () {
            value : 0.027780;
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
            capacitance : 0.0047584;
            rise_capacitance : 0.0047586;
            fall_capacitance : 0.0047582;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12544;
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
                    values ("0.047502, 0.055408, 0.075006, 0.12382, 0.25166, 0.59105, 1.4970", \
                        "0.052927, 0.060787, 0.080325, 0.12923, 0.25713, 0.59659, 1.5027", \
                        "0.065425, 0.073149, 0.092556, 0.14156, 0.26967, 0.60941, 1.5155", \
                        "0.089119, 0.096826, 0.11618, 0.16504, 0.29335, 0.63337, 1.5396", \
                        "0.13159, 0.13966, 0.15906, 0.20776, 0.33608, 0.67624, 1.5828", \
                        "0.21089, 0.22048, 0.24081, 0.28906, 0.41691, 0.75726, 1.6640", \
                        "0.36433, 0.37608, 0.39942, 0.44762, 0.57433, 0.91418, 1.8210");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19797, 0.20389, 0.21644, 0.24107, 0.29067, 0.40398, 0.69710", \
                        "0.20103, 0.20693, 0.21945, 0.24407, 0.29364, 0.40698, 0.70005", \
                        "0.21337, 0.21925, 0.23177, 0.25637, 0.30593, 0.41927, 0.71233", \
                        "0.24721, 0.25310, 0.26559, 0.29017, 0.33973, 0.45303, 0.74620", \
                        "0.32263, 0.32853, 0.34101, 0.36557, 0.41515, 0.52847, 0.82145", \
                        "0.45775, 0.46367, 0.47622, 0.50089, 0.55067, 0.66412, 0.95712", \
                        "0.69722, 0.70310, 0.71561, 0.74024, 0.78992, 0.90346, 1.1972");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026585, 0.036180, 0.061441, 0.12960, 0.31329, 0.80413, 2.1154", \
                        "0.026604, 0.036195, 0.061441, 0.12960, 0.31318, 0.80415, 2.1155", \
                        "0.026664, 0.036236, 0.061393, 0.12957, 0.31312, 0.80406, 2.1155", \
                        "0.028057, 0.037234, 0.061934, 0.12962, 0.31312, 0.80395, 2.1153", \
                        "0.032506, 0.040527, 0.063425, 0.13023, 0.31338, 0.80402, 2.1154", \
                        "0.042279, 0.048942, 0.068100, 0.13098, 0.31378, 0.80446, 2.1156", \
                        "0.054369, 0.060966, 0.076781, 0.13320, 0.31395, 0.80462, 2.1155");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024967, 0.028835, 0.037706, 0.058196, 0.10940, 0.25018, 0.64224", \
                        "0.024970, 0.028848, 0.037725, 0.058202, 0.10942, 0.25018, 0.64228", \
                        "0.024959, 0.028829, 0.037725, 0.058165, 0.10938, 0.25016, 0.64228", \
                        "0.024949, 0.028838, 0.037738, 0.058219, 0.10943, 0.25019, 0.64226", \
                        "0.024925, 0.028824, 0.037700, 0.058205, 0.10943, 0.25018, 0.64219", \
                        "0.025086, 0.028980, 0.037918, 0.058513, 0.10978, 0.25029, 0.64219", \
                        "0.025039, 0.028924, 0.037850, 0.058350, 0.10963, 0.25067, 0.64298");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025607, 0.027333, 0.031809, 0.043351, 0.073690, 0.15449, 0.37010", \
                        "0.025667, 0.027375, 0.031839, 0.043399, 0.073768, 0.15458, 0.37019", \
                        "0.026155, 0.027835, 0.032269, 0.043855, 0.074290, 0.15515, 0.37079", \
                        "0.027903, 0.029544, 0.033913, 0.045471, 0.075957, 0.15689, 0.37257", \
                        "0.032191, 0.033778, 0.038073, 0.049541, 0.080010, 0.16101, 0.37676", \
                        "0.041873, 0.043393, 0.047567, 0.058913, 0.089287, 0.17029, 0.38610", \
                        "0.062141, 0.063597, 0.067650, 0.078818, 0.10898, 0.18984, 0.40567");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042723, 0.041208, 0.037148, 0.026124, -0.0039024, -0.084563, -0.30014", \
                        "0.041776, 0.040258, 0.036194, 0.025152, -0.0048710, -0.085524, -0.30110", \
                        "0.040966, 0.039445, 0.035379, 0.024327, -0.0057074, -0.086364, -0.30193", \
                        "0.040413, 0.038886, 0.034819, 0.023763, -0.0062721, -0.086928, -0.30249", \
                        "0.041076, 0.039551, 0.035480, 0.024417, -0.0056201, -0.086264, -0.30183", \
                        "0.042849, 0.041326, 0.037245, 0.026176, -0.0038526, -0.084501, -0.30006", \
                        "0.046648, 0.045104, 0.041018, 0.029946, -0.000078934, -0.080711, -0.29628");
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
                    values ("0.047502, 0.055408, 0.075006, 0.12382, 0.25166, 0.59105, 1.4970", \
                        "0.052927, 0.060787, 0.080325, 0.12923, 0.25713, 0.59659, 1.5027", \
                        "0.065425, 0.073149, 0.092556, 0.14156, 0.26967, 0.60941, 1.5155", \
                        "0.089119, 0.096826, 0.11618, 0.16504, 0.29335, 0.63337, 1.5396", \
                        "0.13159, 0.13966, 0.15906, 0.20776, 0.33608, 0.67624, 1.5828", \
                        "0.21089, 0.22048, 0.24081, 0.28906, 0.41691, 0.75726, 1.6640", \
                        "0.36433, 0.37608, 0.39942, 0.44762, 0.57433, 0.91418, 1.8210");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19797, 0.20389, 0.21644, 0.24107, 0.29067, 0.40398, 0.69710", \
                        "0.20103, 0.20693, 0.21945, 0.24407, 0.29364, 0.40698, 0.70005", \
                        "0.21337, 0.21925, 0.23177, 0.25637, 0.30593, 0.41927, 0.71233", \
                        "0.24721, 0.25310, 0.26559, 0.29017, 0.33973, 0.45303, 0.74620", \
                        "0.32263, 0.32853, 0.34101, 0.36557, 0.41515, 0.52847, 0.82145", \
                        "0.45775, 0.46367, 0.47622, 0.50089, 0.55067, 0.66412, 0.95712", \
                        "0.69722, 0.70310, 0.71561, 0.74024, 0.78992, 0.90346, 1.1972");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026585, 0.036180, 0.061441, 0.12960, 0.31329, 0.80413, 2.1154", \
                        "0.026604, 0.036195, 0.061441, 0.12960, 0.31318, 0.80415, 2.1155", \
                        "0.026664, 0.036236, 0.061393, 0.12957, 0.31312, 0.80406, 2.1155", \
                        "0.028057, 0.037234, 0.061934, 0.12962, 0.31312, 0.80395, 2.1153", \
                        "0.032506, 0.040527, 0.063425, 0.13023, 0.31338, 0.80402, 2.1154", \
                        "0.042279, 0.048942, 0.068100, 0.13098, 0.31378, 0.80446, 2.1156", \
                        "0.054369, 0.060966, 0.076781, 0.13320, 0.31395, 0.80462, 2.1155");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024967, 0.028835, 0.037706, 0.058196, 0.10940, 0.25018, 0.64224", \
                        "0.024970, 0.028848, 0.037725, 0.058202, 0.10942, 0.25018, 0.64228", \
                        "0.024959, 0.028829, 0.037725, 0.058165, 0.10938, 0.25016, 0.64228", \
                        "0.024949, 0.028838, 0.037738, 0.058219, 0.10943, 0.25019, 0.64226", \
                        "0.024925, 0.028824, 0.037700, 0.058205, 0.10943, 0.25018, 0.64219", \
                        "0.025086, 0.028980, 0.037918, 0.058513, 0.10978, 0.25029, 0.64219", \
                        "0.025039, 0.028924, 0.037850, 0.058350, 0.10963, 0.25067, 0.64298");
                }
            }
        }
    }
}
