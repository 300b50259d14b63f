/* gatelabs standard cells at tt_027C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_027C_1v80_vddl1v60") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v60";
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
        cell_leakage_power : 0.0062964;
        leakage_power () {
            value : 0.0057294;
            when : "!A";
        }
        leakage_power () {
            value : 0.0068634;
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
            capacitance : 0.0020535;
            rise_capacitance : 0.0020529;
            fall_capacitance : 0.0020541;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11250;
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
                    values ("0.062081, 0.070792, 0.092595, 0.14861, 0.29682, 0.69191, 1.7469", \
                        "0.066700, 0.075373, 0.097163, 0.15332, 0.30147, 0.69660, 1.7515", \
                        "0.077518, 0.086112, 0.10788, 0.16417, 0.31248, 0.70771, 1.7626", \
                        "0.098487, 0.10727, 0.12910, 0.18549, 0.33411, 0.72941, 1.7844", \
                        "0.12601, 0.13508, 0.15731, 0.21422, 0.36320, 0.75860, 1.8137", \
                        "0.15420, 0.16434, 0.18748, 0.24428, 0.39366, 0.78971, 1.8449", \
                        "0.15577, 0.16913, 0.19607, 0.25430, 0.40322, 0.79942, 1.8552");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.082798, 0.089921, 0.10603, 0.14340, 0.23858, 0.49141, 1.1664", \
                        "0.088931, 0.096046, 0.11216, 0.14954, 0.24469, 0.49757, 1.1726", \
                        "0.10440, 0.11149, 0.12759, 0.16502, 0.26018, 0.51309, 1.1881", \
                        "0.14177, 0.14882, 0.16492, 0.20247, 0.29784, 0.55071, 1.2257", \
                        "0.22448, 0.23197, 0.24871, 0.28667, 0.38224, 0.63521, 1.3103", \
                        "0.37729, 0.38633, 0.40536, 0.44582, 0.54289, 0.79608, 1.4711", \
                        "0.65449, 0.66697, 0.69163, 0.73791, 0.83718, 1.0914, 1.7669");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026038, 0.036632, 0.065530, 0.14364, 0.35301, 0.91132, 2.4029", \
                        "0.026069, 0.036619, 0.065532, 0.14369, 0.35301, 0.91151, 2.4030", \
                        "0.026082, 0.036610, 0.065518, 0.14371, 0.35302, 0.91152, 2.4030", \
                        "0.027255, 0.037600, 0.065901, 0.14373, 0.35286, 0.91158, 2.4031", \
                        "0.029683, 0.039620, 0.067442, 0.14482, 0.35341, 0.91153, 2.4032", \
                        "0.036279, 0.045019, 0.070487, 0.14585, 0.35475, 0.91229, 2.4033", \
                        "0.051219, 0.059437, 0.080943, 0.14972, 0.35498, 0.91363, 2.4038");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020809, 0.027172, 0.043713, 0.088422, 0.21195, 0.54583, 1.4379", \
                        "0.020791, 0.027178, 0.043706, 0.088425, 0.21195, 0.54582, 1.4379", \
                        "0.020808, 0.027190, 0.043733, 0.088420, 0.21194, 0.54579, 1.4377", \
                        "0.020934, 0.027338, 0.043832, 0.088481, 0.21197, 0.54579, 1.4379", \
                        "0.023445, 0.029618, 0.045522, 0.089086, 0.21202, 0.54570, 1.4379", \
                        "0.031414, 0.037286, 0.052468, 0.094137, 0.21428, 0.54607, 1.4378", \
                        "0.047066, 0.053992, 0.069116, 0.10606, 0.21921, 0.54875, 1.4387");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0051525, 0.0063082, 0.0092747, 0.016964, 0.037344, 0.091703, 0.23685", \
                        "0.0050341, 0.0061878, 0.0091533, 0.016860, 0.037239, 0.091593, 0.23674", \
                        "0.0048067, 0.0059541, 0.0089200, 0.016649, 0.037054, 0.091406, 0.23653", \
                        "0.0045453, 0.0056716, 0.0086342, 0.016379, 0.036817, 0.091211, 0.23636", \
                        "0.0043292, 0.0054416, 0.0083818, 0.016133, 0.036598, 0.091031, 0.23620", \
                        "0.0042138, 0.0053209, 0.0082467, 0.015979, 0.036449, 0.090919, 0.23611", \
                        "0.0042633, 0.0053595, 0.0082684, 0.015983, 0.036456, 0.090929, 0.23616");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098468, 0.0088862, 0.0061740, -0.0013514, -0.021669, -0.076015, -0.22116", \
                        "0.0096778, 0.0087153, 0.0060064, -0.0015149, -0.021834, -0.076182, -0.22133", \
                        "0.0094829, 0.0085185, 0.0058054, -0.0017072, -0.021994, -0.076350, -0.22155", \
                        "0.0092867, 0.0083008, 0.0055880, -0.0019097, -0.022171, -0.076484, -0.22161", \
                        "0.0090973, 0.0081024, 0.0053790, -0.0020832, -0.022308, -0.076592, -0.22175", \
                        "0.0089958, 0.0079831, 0.0052460, -0.0022121, -0.022404, -0.076657, -0.22174", \
                        "0.0090537, 0.0080252, 0.0052616, -0.0022142, -0.022390, -0.076600, -0.22167");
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
                    values ("0.062081, 0.070792, 0.092595, 0.14861, 0.29682, 0.69191, 1.7469", \
                        "0.066700, 0.075373, 0.097163, 0.15332, 0.30147, 0.69660, 1.7515", \
                        "0.077518, 0.086112, 0.10788, 0.16417, 0.31248, 0.70771, 1.7626", \
                        "0.098487, 0.10727, 0.12910, 0.18549, 0.33411, 0.72941, 1.7844", \
                        "0.12601, 0.13508, 0.15731, 0.21422, 0.36320, 0.75860, 1.8137", \
                        "0.15420, 0.16434, 0.18748, 0.24428, 0.39366, 0.78971, 1.8449", \
                        "0.15577, 0.16913, 0.19607, 0.25430, 0.40322, 0.79942, 1.8552");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.082798, 0.089921, 0.10603, 0.14340, 0.23858, 0.49141, 1.1664", \
                        "0.088931, 0.096046, 0.11216, 0.14954, 0.24469, 0.49757, 1.1726", \
                        "0.10440, 0.11149, 0.12759, 0.16502, 0.26018, 0.51309, 1.1881", \
                        "0.14177, 0.14882, 0.16492, 0.20247, 0.29784, 0.55071, 1.2257", \
                        "0.22448, 0.23197, 0.24871, 0.28667, 0.38224, 0.63521, 1.3103", \
                        "0.37729, 0.38633, 0.40536, 0.44582, 0.54289, 0.79608, 1.4711", \
                        "0.65449, 0.66697, 0.69163, 0.73791, 0.83718, 1.0914, 1.7669");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026038, 0.036632, 0.065530, 0.14364, 0.35301, 0.91132, 2.4029", \
                        "0.026069, 0.036619, 0.065532, 0.14369, 0.35301, 0.91151, 2.4030", \
                        "0.026082, 0.036610, 0.065518, 0.14371, 0.35302, 0.91152, 2.4030", \
                        "0.027255, 0.037600, 0.065901, 0.14373, 0.35286, 0.91158, 2.4031", \
                        "0.029683, 0.039620, 0.067442, 0.14482, 0.35341, 0.91153, 2.4032", \
                        "0.036279, 0.045019, 0.070487, 0.14585, 0.35475, 0.91229, 2.4033", \
                        "0.051219, 0.059437, 0.080943, 0.14972, 0.35498, 0.91363, 2.4038");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020809, 0.027172, 0.043713, 0.088422, 0.21195, 0.54583, 1.4379", \
                        "0.020791, 0.027178, 0.043706, 0.088425, 0.21195, 0.54582, 1.4379", \
                        "0.020808, 0.027190, 0.043733, 0.088420, 0.21194, 0.54579, 1.4377", \
                        "0.020934, 0.027338, 0.043832, 0.088481, 0.21197, 0.54579, 1.4379", \
                        "0.023445, 0.029618, 0.045522, 0.089086, 0.21202, 0.54570, 1.4379", \
                        "0.031414, 0.037286, 0.052468, 0.094137, 0.21428, 0.54607, 1.4378", \
                        "0.047066, 0.053992, 0.069116, 0.10606, 0.21921, 0.54875, 1.4387");
                }
            }
        }
    }
}
