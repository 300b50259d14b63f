/* gatelabs standard cells at tt_n40C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_n40C_1v80_vddl1v60") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v60";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.021165;
        leakage_power () {
            value : 0.022208;
            when : "!A";
        }
        leakage_power () {
            value : 0.020122;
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
            capacitance : 0.0045797;
            rise_capacitance : 0.0045757;
            fall_capacitance : 0.0045838;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10995;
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
                    values ("0.051357, 0.060572, 0.083837, 0.14225, 0.29512, 0.70130, 1.7854", \
                        "0.057144, 0.066300, 0.089467, 0.14793, 0.30092, 0.70716, 1.7913", \
                        "0.070682, 0.079734, 0.10279, 0.16132, 0.31456, 0.72101, 1.8053", \
                        "0.097819, 0.10685, 0.12977, 0.18821, 0.34161, 0.74838, 1.8328", \
                        "0.14681, 0.15607, 0.17921, 0.23773, 0.39115, 0.79812, 1.8828", \
                        "0.24097, 0.25126, 0.27500, 0.33335, 0.48679, 0.89391, 1.9789", \
                        "0.43631, 0.44933, 0.47511, 0.53338, 0.68629, 1.0934, 2.1787");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26561, 0.27316, 0.28872, 0.31839, 0.37624, 0.50500, 0.83498", \
                        "0.26823, 0.27577, 0.29134, 0.32098, 0.37882, 0.50761, 0.83755", \
                        "0.28151, 0.28901, 0.30455, 0.33416, 0.39199, 0.52077, 0.85067", \
                        "0.31852, 0.32608, 0.34160, 0.37116, 0.42898, 0.55778, 0.88776", \
                        "0.40782, 0.41539, 0.43087, 0.46046, 0.51828, 0.64708, 0.97712", \
                        "0.58922, 0.59677, 0.61229, 0.64182, 0.69963, 0.82840, 1.1584", \
                        "0.92916, 0.93667, 0.95223, 0.98186, 1.0398, 1.1688, 1.4990");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027624, 0.039057, 0.068916, 0.14831, 0.36181, 0.93323, 2.4597", \
                        "0.027690, 0.039117, 0.068902, 0.14832, 0.36185, 0.93323, 2.4597", \
                        "0.027704, 0.039106, 0.068914, 0.14832, 0.36178, 0.93316, 2.4597", \
                        "0.028306, 0.039454, 0.069035, 0.14828, 0.36186, 0.93322, 2.4593", \
                        "0.030745, 0.041382, 0.070184, 0.14870, 0.36203, 0.93329, 2.4596", \
                        "0.038128, 0.047001, 0.072777, 0.14957, 0.36255, 0.93336, 2.4594", \
                        "0.052283, 0.058865, 0.079444, 0.15084, 0.36253, 0.93387, 2.4599");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028350, 0.032939, 0.043094, 0.065848, 0.12087, 0.27128, 0.69458", \
                        "0.028308, 0.032892, 0.043024, 0.065848, 0.12088, 0.27129, 0.69458", \
                        "0.028334, 0.032902, 0.043026, 0.065831, 0.12087, 0.27130, 0.69455", \
                        "0.028366, 0.032893, 0.043086, 0.065877, 0.12090, 0.27129, 0.69453", \
                        "0.028309, 0.032878, 0.043079, 0.065871, 0.12091, 0.27130, 0.69455", \
                        "0.028299, 0.032904, 0.043098, 0.065853, 0.12091, 0.27130, 0.69459", \
                        "0.028470, 0.033009, 0.043216, 0.066047, 0.12123, 0.27196, 0.69492");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024558, 0.026023, 0.029825, 0.039656, 0.065509, 0.13435, 0.31808", \
                        "0.024558, 0.026009, 0.029793, 0.039633, 0.065521, 0.13437, 0.31810", \
                        "0.024675, 0.026101, 0.029870, 0.039731, 0.065654, 0.13454, 0.31828", \
                        "0.025573, 0.026988, 0.030729, 0.040574, 0.066533, 0.13548, 0.31924", \
                        "0.028251, 0.029648, 0.033351, 0.043154, 0.069124, 0.13812, 0.32193", \
                        "0.034826, 0.036185, 0.039849, 0.049599, 0.075521, 0.14455, 0.32842", \
                        "0.050338, 0.051641, 0.055224, 0.064902, 0.090780, 0.15978, 0.34372");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040413, 0.039153, 0.035735, 0.026376, 0.00082510, -0.067919, -0.25161", \
                        "0.039414, 0.038146, 0.034733, 0.025364, -0.00020538, -0.068934, -0.25263", \
                        "0.038611, 0.037349, 0.033919, 0.024536, -0.0010344, -0.069775, -0.25347", \
                        "0.038040, 0.036780, 0.033348, 0.023961, -0.0016155, -0.070341, -0.25402", \
                        "0.037874, 0.036605, 0.033175, 0.023780, -0.0017846, -0.070508, -0.25419", \
                        "0.038911, 0.037640, 0.034202, 0.024803, -0.00076665, -0.069486, -0.25317", \
                        "0.041187, 0.039914, 0.036491, 0.027086, 0.0015065, -0.067208, -0.25088");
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
                    values ("0.051357, 0.060572, 0.083837, 0.14225, 0.29512, 0.70130, 1.7854", \
                        "0.057144, 0.066300, 0.089467, 0.14793, 0.30092, 0.70716, 1.7913", \
                        "0.070682, 0.079734, 0.10279, 0.16132, 0.31456, 0.72101, 1.8053", \
                        "0.097819, 0.10685, 0.12977, 0.18821, 0.34161, 0.74838, 1.8328", \
                        "0.14681, 0.15607, 0.17921, 0.23773, 0.39115, 0.79812, 1.8828", \
                        "0.24097, 0.25126, 0.27500, 0.33335, 0.48679, 0.89391, 1.9789", \
                        "0.43631, 0.44933, 0.47511, 0.53338, 0.68629, 1.0934, 2.1787");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26561, 0.27316, 0.28872, 0.31839, 0.37624, 0.50500, 0.83498", \
                        "0.26823, 0.27577, 0.29134, 0.32098, 0.37882, 0.50761, 0.83755", \
                        "0.28151, 0.28901, 0.30455, 0.33416, 0.39199, 0.52077, 0.85067", \
                        "0.31852, 0.32608, 0.34160, 0.37116, 0.42898, 0.55778, 0.88776", \
                        "0.40782, 0.41539, 0.43087, 0.46046, 0.51828, 0.64708, 0.97712", \
                        "0.58922, 0.59677, 0.61229, 0.64182, 0.69963, 0.82840, 1.1584", \
                        "0.92916, 0.93667, 0.95223, 0.98186, 1.0398, 1.1688, 1.4990");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027624, 0.039057, 0.068916, 0.14831, 0.36181, 0.93323, 2.4597", \
                        "0.027690, 0.039117, 0.068902, 0.14832, 0.36185, 0.93323, 2.4597", \
                        "0.027704, 0.039106, 0.068914, 0.14832, 0.36178, 0.93316, 2.4597", \
                        "0.028306, 0.039454, 0.069035, 0.14828, 0.36186, 0.93322, 2.4593", \
                        "0.030745, 0.041382, 0.070184, 0.14870, 0.36203, 0.93329, 2.4596", \
                        "0.038128, 0.047001, 0.072777, 0.14957, 0.36255, 0.93336, 2.4594", \
                        "0.052283, 0.058865, 0.079444, 0.15084, 0.36253, 0.93387, 2.4599");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028350, 0.032939, 0.043094, 0.065848, 0.12087, 0.27128, 0.69458", \
                        "0.028308, 0.032892, 0.043024, 0.065848, 0.12088, 0.27129, 0.69458", \
                        "0.028334, 0.032902, 0.043026, 0.065831, 0.12087, 0.27130, 0.69455", \
                        "0.028366, 0.032893, 0.043086, 0.065877, 0.12090, 0.27129, 0.69453", \
                        "0.028309, 0.032878, 0.043079, 0.065871, 0.12091, 0.27130, 0.69455", \
                        "0.028299, 0.032904, 0.043098, 0.065853, 0.12091, 0.27130, 0.69459", \
                        "0.028470, 0.033009, 0.043216, 0.066047, 0.12123, 0.27196, 0.69492");
                }
            }
        }
    }
}
