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
            value : 0.0057295;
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
            capacitance : 0.0020140;
            rise_capacitance : 0.0020139;
            fall_capacitance : 0.0020140;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10341;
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
                    values ("0.063239, 0.072335, 0.095226, 0.15446, 0.31119, 0.72951, 1.8464", \
                        "0.067893, 0.076945, 0.099826, 0.15912, 0.31597, 0.73423, 1.8511", \
                        "0.078738, 0.087704, 0.11066, 0.17010, 0.32709, 0.74545, 1.8624", \
                        "0.098867, 0.10797, 0.13097, 0.19052, 0.34770, 0.76619, 1.8832", \
                        "0.12510, 0.13445, 0.15770, 0.21766, 0.37515, 0.79376, 1.9108", \
                        "0.15112, 0.16128, 0.18528, 0.24521, 0.40310, 0.82214, 1.9393", \
                        "0.14897, 0.16192, 0.18912, 0.25025, 0.40787, 0.82711, 1.9447");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081439, 0.088313, 0.10413, 0.14147, 0.23704, 0.49113, 1.1696", \
                        "0.087827, 0.094696, 0.11052, 0.14790, 0.24347, 0.49757, 1.1760", \
                        "0.10352, 0.11037, 0.12623, 0.16365, 0.25923, 0.51334, 1.1918", \
                        "0.14102, 0.14784, 0.16374, 0.20128, 0.29703, 0.55117, 1.2296", \
                        "0.22292, 0.23018, 0.24672, 0.28470, 0.38057, 0.63481, 1.3133", \
                        "0.37350, 0.38212, 0.40065, 0.44096, 0.53841, 0.79286, 1.4712", \
                        "0.64695, 0.65856, 0.68225, 0.72782, 0.82730, 1.0828, 1.7617");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030656, 0.041928, 0.072781, 0.15584, 0.37808, 0.97186, 2.5573", \
                        "0.030668, 0.041895, 0.072677, 0.15567, 0.37814, 0.97173, 2.5573", \
                        "0.030712, 0.041977, 0.072731, 0.15585, 0.37814, 0.97179, 2.5573", \
                        "0.031735, 0.042788, 0.073142, 0.15591, 0.37828, 0.97166, 2.5573", \
                        "0.033883, 0.044465, 0.074290, 0.15674, 0.37857, 0.97193, 2.5569", \
                        "0.039400, 0.049114, 0.076927, 0.15752, 0.37965, 0.97251, 2.5573", \
                        "0.053666, 0.062011, 0.086193, 0.16078, 0.38015, 0.97366, 2.5577");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023225, 0.029667, 0.046437, 0.091797, 0.21679, 0.55473, 1.4576", \
                        "0.023214, 0.029665, 0.046447, 0.091803, 0.21678, 0.55467, 1.4577", \
                        "0.023256, 0.029678, 0.046465, 0.091805, 0.21676, 0.55461, 1.4578", \
                        "0.023342, 0.029750, 0.046507, 0.091796, 0.21682, 0.55478, 1.4579", \
                        "0.025845, 0.032055, 0.048215, 0.092464, 0.21689, 0.55475, 1.4579", \
                        "0.033409, 0.039341, 0.054667, 0.097221, 0.21912, 0.55509, 1.4579", \
                        "0.049013, 0.055468, 0.070291, 0.10822, 0.22356, 0.55767, 1.4587");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0049984, 0.0061404, 0.0090817, 0.016753, 0.037119, 0.091476, 0.23662", \
                        "0.0048936, 0.0060304, 0.0089740, 0.016657, 0.037029, 0.091385, 0.23653", \
                        "0.0046961, 0.0058236, 0.0087687, 0.016476, 0.036871, 0.091238, 0.23638", \
                        "0.0044693, 0.0055879, 0.0085275, 0.016251, 0.036675, 0.091058, 0.23621", \
                        "0.0042839, 0.0053947, 0.0083229, 0.016048, 0.036497, 0.090911, 0.23607", \
                        "0.0041990, 0.0053008, 0.0082150, 0.015931, 0.036384, 0.090825, 0.23601", \
                        "0.0042669, 0.0053576, 0.0082585, 0.015959, 0.036407, 0.090868, 0.23608");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0093377, 0.0083423, 0.0055750, -0.0019988, -0.022341, -0.076697, -0.22184", \
                        "0.0092262, 0.0082315, 0.0054665, -0.0021023, -0.022444, -0.076799, -0.22195", \
                        "0.0090934, 0.0080951, 0.0053333, -0.0022249, -0.022559, -0.076912, -0.22206", \
                        "0.0089376, 0.0079341, 0.0051798, -0.0023502, -0.022658, -0.076999, -0.22214", \
                        "0.0087946, 0.0077840, 0.0050314, -0.0024700, -0.022742, -0.077054, -0.22219", \
                        "0.0087237, 0.0077008, 0.0049398, -0.0025521, -0.022786, -0.077070, -0.22218", \
                        "0.0087986, 0.0077687, 0.0049862, -0.0025156, -0.022730, -0.076978, -0.22207");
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
                    values ("0.063239, 0.072335, 0.095226, 0.15446, 0.31119, 0.72951, 1.8464", \
                        "0.067893, 0.076945, 0.099826, 0.15912, 0.31597, 0.73423, 1.8511", \
                        "0.078738, 0.087704, 0.11066, 0.17010, 0.32709, 0.74545, 1.8624", \
                        "0.098867, 0.10797, 0.13097, 0.19052, 0.34770, 0.76619, 1.8832", \
                        "0.12510, 0.13445, 0.15770, 0.21766, 0.37515, 0.79376, 1.9108", \
                        "0.15112, 0.16128, 0.18528, 0.24521, 0.40310, 0.82214, 1.9393", \
                        "0.14897, 0.16192, 0.18912, 0.25025, 0.40787, 0.82711, 1.9447");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081439, 0.088313, 0.10413, 0.14147, 0.23704, 0.49113, 1.1696", \
                        "0.087827, 0.094696, 0.11052, 0.14790, 0.24347, 0.49757, 1.1760", \
                        "0.10352, 0.11037, 0.12623, 0.16365, 0.25923, 0.51334, 1.1918", \
                        "0.14102, 0.14784, 0.16374, 0.20128, 0.29703, 0.55117, 1.2296", \
                        "0.22292, 0.23018, 0.24672, 0.28470, 0.38057, 0.63481, 1.3133", \
                        "0.37350, 0.38212, 0.40065, 0.44096, 0.53841, 0.79286, 1.4712", \
                        "0.64695, 0.65856, 0.68225, 0.72782, 0.82730, 1.0828, 1.7617");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030656, 0.041928, 0.072781, 0.15584, 0.37808, 0.97186, 2.5573", \
                        "0.030668, 0.041895, 0.072677, 0.15567, 0.37814, 0.97173, 2.5573", \
                        "0.030712, 0.041977, 0.072731, 0.15585, 0.37814, 0.97179, 2.5573", \
                        "0.031735, 0.042788, 0.073142, 0.15591, 0.37828, 0.97166, 2.5573", \
                        "0.033883, 0.044465, 0.074290, 0.15674, 0.37857, 0.97193, 2.5569", \
                        "0.039400, 0.049114, 0.076927, 0.15752, 0.37965, 0.97251, 2.5573", \
                        "0.053666, 0.062011, 0.086193, 0.16078, 0.38015, 0.97366, 2.5577");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023225, 0.029667, 0.046437, 0.091797, 0.21679, 0.55473, 1.4576", \
                        "0.023214, 0.029665, 0.046447, 0.091803, 0.21678, 0.55467, 1.4577", \
                        "0.023256, 0.029678, 0.046465, 0.091805, 0.21676, 0.55461, 1.4578", \
                        "0.023342, 0.029750, 0.046507, 0.091796, 0.21682, 0.55478, 1.4579", \
                        "0.025845, 0.032055, 0.048215, 0.092464, 0.21689, 0.55475, 1.4579", \
                        "0.033409, 0.039341, 0.054667, 0.097221, 0.21912, 0.55509, 1.4579", \
                        "0.049013, 0.055468, 0.070291, 0.10822, 0.22356, 0.55767, 1.4587");
                }
            }
        }
    }
}
