/* gatelabs standard cells at ff_027C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_027C_1v95_vddl1v80") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.048967;
        leakage_power () {
            value : 0.055489;
            when : "!A";
        }
        leakage_power () {
            value : 0.042445;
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
            capacitance : 0.0048973;
            rise_capacitance : 0.0048970;
            fall_capacitance : 0.0048975;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.25822;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.042316, 0.047179, 0.060098, 0.093715, 0.18584, 0.45119, 1.2228", \
                        "0.047070, 0.051893, 0.064740, 0.098345, 0.19055, 0.45593, 1.2276", \
                        "0.057726, 0.062442, 0.075078, 0.10858, 0.20098, 0.46660, 1.2383", \
                        "0.075155, 0.080046, 0.092812, 0.12624, 0.21860, 0.48442, 1.2562", \
                        "0.099920, 0.10561, 0.11918, 0.15263, 0.24482, 0.51070, 1.2826", \
                        "0.13346, 0.14037, 0.15656, 0.19100, 0.28211, 0.54763, 1.3197", \
                        "0.17883, 0.18656, 0.20527, 0.24269, 0.33238, 0.59627, 1.3679");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.20166, 0.20650, 0.21806, 0.24279, 0.29245, 0.40147, 0.68997", \
                        "0.20316, 0.20795, 0.21948, 0.24419, 0.29385, 0.40288, 0.69136", \
                        "0.21222, 0.21702, 0.22851, 0.25318, 0.30280, 0.41182, 0.70042", \
                        "0.23694, 0.24174, 0.25324, 0.27789, 0.32749, 0.43651, 0.72503", \
                        "0.27879, 0.28360, 0.29506, 0.31970, 0.36926, 0.47828, 0.76684", \
                        "0.34426, 0.34906, 0.36062, 0.38540, 0.43526, 0.54490, 0.83363", \
                        "0.46384, 0.46867, 0.48026, 0.50513, 0.55515, 0.66479, 0.95419");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.019142, 0.024556, 0.040055, 0.084739, 0.21635, 0.60338, 1.7304", \
                        "0.019136, 0.024567, 0.040079, 0.084741, 0.21641, 0.60317, 1.7304", \
                        "0.019447, 0.024776, 0.040192, 0.084756, 0.21666, 0.60350, 1.7305", \
                        "0.021854, 0.026852, 0.041581, 0.085096, 0.21664, 0.60336, 1.7303", \
                        "0.027756, 0.032314, 0.045477, 0.086684, 0.21701, 0.60337, 1.7303", \
                        "0.037155, 0.042313, 0.054551, 0.090646, 0.21760, 0.60407, 1.7306", \
                        "0.047677, 0.053230, 0.066504, 0.098653, 0.21830, 0.60443, 1.7311");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029175, 0.032285, 0.040177, 0.058740, 0.10415, 0.23272, 0.62738", \
                        "0.029179, 0.032292, 0.040162, 0.058751, 0.10415, 0.23270, 0.62739", \
                        "0.029149, 0.032287, 0.040163, 0.058734, 0.10413, 0.23274, 0.62744", \
                        "0.029129, 0.032260, 0.040120, 0.058752, 0.10414, 0.23272, 0.62738", \
                        "0.029038, 0.032166, 0.040039, 0.058656, 0.10408, 0.23270, 0.62742", \
                        "0.029408, 0.032524, 0.040418, 0.059120, 0.10473, 0.23348, 0.62749", \
                        "0.029647, 0.032787, 0.040726, 0.059416, 0.10497, 0.23365, 0.62892");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031918, 0.033893, 0.039565, 0.055508, 0.10071, 0.23144, 0.61165", \
                        "0.031936, 0.033891, 0.039520, 0.055460, 0.10071, 0.23146, 0.61169", \
                        "0.032438, 0.034330, 0.039844, 0.055733, 0.10108, 0.23193, 0.61220", \
                        "0.034436, 0.036251, 0.041608, 0.057332, 0.10270, 0.23368, 0.61402", \
                        "0.039482, 0.041177, 0.046319, 0.061739, 0.10693, 0.23796, 0.61840", \
                        "0.050916, 0.052447, 0.057278, 0.072219, 0.11691, 0.24770, 0.62824", \
                        "0.075378, 0.076710, 0.081188, 0.095548, 0.13937, 0.26936, 0.64968");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.056473, 0.054369, 0.048719, 0.033302, -0.011227, -0.14161, -0.52171", \
                        "0.055349, 0.053245, 0.047589, 0.032163, -0.012378, -0.14275, -0.52284", \
                        "0.054371, 0.052256, 0.046590, 0.031153, -0.013404, -0.14378, -0.52386", \
                        "0.054336, 0.052226, 0.046556, 0.031110, -0.013455, -0.14383, -0.52391", \
                        "0.055379, 0.053276, 0.047612, 0.032160, -0.012410, -0.14275, -0.52283", \
                        "0.058095, 0.055980, 0.050303, 0.034820, -0.0097741, -0.14013, -0.52016", \
                        "0.065169, 0.063056, 0.057365, 0.041868, -0.0027242, -0.13307, -0.51312");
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.042316, 0.047179, 0.060098, 0.093715, 0.18584, 0.45119, 1.2228", \
                        "0.047070, 0.051893, 0.064740, 0.098345, 0.19055, 0.45593, 1.2276", \
                        "0.057726, 0.062442, 0.075078, 0.10858, 0.20098, 0.46660, 1.2383", \
                        "0.075155, 0.080046, 0.092812, 0.12624, 0.21860, 0.48442, 1.2562", \
                        "0.099920, 0.10561, 0.11918, 0.15263, 0.24482, 0.51070, 1.2826", \
                        "0.13346, 0.14037, 0.15656, 0.19100, 0.28211, 0.54763, 1.3197", \
                        "0.17883, 0.18656, 0.20527, 0.24269, 0.33238, 0.59627, 1.3679");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.20166, 0.20650, 0.21806, 0.24279, 0.29245, 0.40147, 0.68997", \
                        "0.20316, 0.20795, 0.21948, 0.24419, 0.29385, 0.40288, 0.69136", \
                        "0.21222, 0.21702, 0.22851, 0.25318, 0.30280, 0.41182, 0.70042", \
                        "0.23694, 0.24174, 0.25324, 0.27789, 0.32749, 0.43651, 0.72503", \
                        "0.27879, 0.28360, 0.29506, 0.31970, 0.36926, 0.47828, 0.76684", \
                        "0.34426, 0.34906, 0.36062, 0.38540, 0.43526, 0.54490, 0.83363", \
                        "0.46384, 0.46867, 0.48026, 0.50513, 0.55515, 0.66479, 0.95419");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.019142, 0.024556, 0.040055, 0.084739, 0.21635, 0.60338, 1.7304", \
                        "0.019136, 0.024567, 0.040079, 0.084741, 0.21641, 0.60317, 1.7304", \
                        "0.019447, 0.024776, 0.040192, 0.084756, 0.21666, 0.60350, 1.7305", \
                        "0.021854, 0.026852, 0.041581, 0.085096, 0.21664, 0.60336, 1.7303", \
                        "0.027756, 0.032314, 0.045477, 0.086684, 0.21701, 0.60337, 1.7303", \
                        "0.037155, 0.042313, 0.054551, 0.090646, 0.21760, 0.60407, 1.7306", \
                        "0.047677, 0.053230, 0.066504, 0.098653, 0.21830, 0.60443, 1.7311");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029175, 0.032285, 0.040177, 0.058740, 0.10415, 0.23272, 0.62738", \
                        "0.029179, 0.032292, 0.040162, 0.058751, 0.10415, 0.23270, 0.62739", \
                        "0.029149, 0.032287, 0.040163, 0.058734, 0.10413, 0.23274, 0.62744", \
                        "0.029129, 0.032260, 0.040120, 0.058752, 0.10414, 0.23272, 0.62738", \
                        "0.029038, 0.032166, 0.040039, 0.058656, 0.10408, 0.23270, 0.62742", \
                        "0.029408, 0.032524, 0.040418, 0.059120, 0.10473, 0.23348, 0.62749", \
                        "0.029647, 0.032787, 0.040726, 0.059416, 0.10497, 0.23365, 0.62892");
                }
            }
        }
    }
}
