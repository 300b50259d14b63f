/* gatelabs standard cells at tt_n40C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_n40C_1v80_vddl1v80") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.022918;
        leakage_power () {
            value : 0.022888;
            when : "!A";
        }
        leakage_power () {
            value : 0.022947;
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
            capacitance : 0.0046520;
            rise_capacitance : 0.0046493;
            fall_capacitance : 0.0046547;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10994;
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
                    values ("0.046704, 0.055854, 0.078928, 0.13715, 0.28990, 0.69602, 1.7802", \
                        "0.051757, 0.060816, 0.083883, 0.14221, 0.29513, 0.70134, 1.7856", \
                        "0.062879, 0.071840, 0.094792, 0.15326, 0.30643, 0.71283, 1.7971", \
                        "0.081498, 0.090525, 0.11347, 0.17186, 0.32525, 0.73196, 1.8164", \
                        "0.11133, 0.12053, 0.14363, 0.20215, 0.35568, 0.76263, 1.8473", \
                        "0.16162, 0.17164, 0.19523, 0.25362, 0.40716, 0.81438, 1.8992", \
                        "0.25668, 0.26935, 0.29476, 0.35304, 0.50609, 0.91329, 1.9986");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23790, 0.24548, 0.26105, 0.29071, 0.34856, 0.47733, 0.80732", \
                        "0.23950, 0.24707, 0.26259, 0.29221, 0.35004, 0.47884, 0.80871", \
                        "0.25129, 0.25882, 0.27433, 0.30391, 0.36175, 0.49054, 0.82054", \
                        "0.28466, 0.29219, 0.30765, 0.33727, 0.39510, 0.52389, 0.85391", \
                        "0.35653, 0.36405, 0.37958, 0.40916, 0.46697, 0.59577, 0.92578", \
                        "0.48474, 0.49235, 0.50796, 0.53773, 0.59577, 0.72463, 1.0545", \
                        "0.71264, 0.72025, 0.73578, 0.76539, 0.82337, 0.95243, 1.2834");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027345, 0.038727, 0.068623, 0.14814, 0.36182, 0.93322, 2.4596", \
                        "0.027358, 0.038782, 0.068584, 0.14816, 0.36183, 0.93320, 2.4595", \
                        "0.027381, 0.038773, 0.068611, 0.14812, 0.36172, 0.93322, 2.4596", \
                        "0.028163, 0.039435, 0.068930, 0.14817, 0.36187, 0.93314, 2.4594", \
                        "0.030110, 0.040898, 0.069944, 0.14881, 0.36208, 0.93319, 2.4596", \
                        "0.036388, 0.045630, 0.072170, 0.14943, 0.36268, 0.93330, 2.4596", \
                        "0.050452, 0.057488, 0.078443, 0.15065, 0.36275, 0.93411, 2.4600");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028259, 0.032864, 0.043018, 0.065838, 0.12088, 0.27127, 0.69457", \
                        "0.028327, 0.032796, 0.043012, 0.065834, 0.12088, 0.27128, 0.69458", \
                        "0.028373, 0.032889, 0.043071, 0.065832, 0.12088, 0.27128, 0.69457", \
                        "0.028339, 0.032835, 0.043028, 0.065875, 0.12090, 0.27129, 0.69454", \
                        "0.028338, 0.032873, 0.043084, 0.065885, 0.12087, 0.27128, 0.69451", \
                        "0.028548, 0.033197, 0.043439, 0.066349, 0.12125, 0.27138, 0.69454", \
                        "0.028401, 0.032927, 0.043184, 0.066070, 0.12127, 0.27210, 0.69558");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024101, 0.025570, 0.029357, 0.039165, 0.065004, 0.13384, 0.31754", \
                        "0.024053, 0.025510, 0.029288, 0.039117, 0.064990, 0.13384, 0.31755", \
                        "0.024020, 0.025456, 0.029226, 0.039082, 0.065008, 0.13388, 0.31765", \
                        "0.024665, 0.026082, 0.029829, 0.039660, 0.065620, 0.13456, 0.31832", \
                        "0.026903, 0.028296, 0.032009, 0.041825, 0.067795, 0.13677, 0.32057", \
                        "0.032579, 0.033955, 0.037609, 0.047386, 0.073315, 0.14234, 0.32619", \
                        "0.046338, 0.047644, 0.051227, 0.060940, 0.086818, 0.15581, 0.33975");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043154, 0.041891, 0.038479, 0.029116, 0.0035492, -0.065185, -0.24887", \
                        "0.041946, 0.040686, 0.037251, 0.027892, 0.0023144, -0.066412, -0.25010", \
                        "0.041072, 0.039795, 0.036377, 0.026992, 0.0013998, -0.067311, -0.25096", \
                        "0.040491, 0.039226, 0.035804, 0.026407, 0.00081936, -0.067902, -0.25158", \
                        "0.040690, 0.039423, 0.036004, 0.026598, 0.0010185, -0.067700, -0.25138", \
                        "0.041543, 0.040278, 0.036840, 0.027435, 0.0018502, -0.066853, -0.25053", \
                        "0.043692, 0.042419, 0.038981, 0.029568, 0.0039907, -0.064728, -0.24839");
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
                    values ("0.046704, 0.055854, 0.078928, 0.13715, 0.28990, 0.69602, 1.7802", \
                        "0.051757, 0.060816, 0.083883, 0.14221, 0.29513, 0.70134, 1.7856", \
                        "0.062879, 0.071840, 0.094792, 0.15326, 0.30643, 0.71283, 1.7971", \
                        "0.081498, 0.090525, 0.11347, 0.17186, 0.32525, 0.73196, 1.8164", \
                        "0.11133, 0.12053, 0.14363, 0.20215, 0.35568, 0.76263, 1.8473", \
                        "0.16162, 0.17164, 0.19523, 0.25362, 0.40716, 0.81438, 1.8992", \
                        "0.25668, 0.26935, 0.29476, 0.35304, 0.50609, 0.91329, 1.9986");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23790, 0.24548, 0.26105, 0.29071, 0.34856, 0.47733, 0.80732", \
                        "0.23950, 0.24707, 0.26259, 0.29221, 0.35004, 0.47884, 0.80871", \
                        "0.25129, 0.25882, 0.27433, 0.30391, 0.36175, 0.49054, 0.82054", \
                        "0.28466, 0.29219, 0.30765, 0.33727, 0.39510, 0.52389, 0.85391", \
                        "0.35653, 0.36405, 0.37958, 0.40916, 0.46697, 0.59577, 0.92578", \
                        "0.48474, 0.49235, 0.50796, 0.53773, 0.59577, 0.72463, 1.0545", \
                        "0.71264, 0.72025, 0.73578, 0.76539, 0.82337, 0.95243, 1.2834");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027345, 0.038727, 0.068623, 0.14814, 0.36182, 0.93322, 2.4596", \
                        "0.027358, 0.038782, 0.068584, 0.14816, 0.36183, 0.93320, 2.4595", \
                        "0.027381, 0.038773, 0.068611, 0.14812, 0.36172, 0.93322, 2.4596", \
                        "0.028163, 0.039435, 0.068930, 0.14817, 0.36187, 0.93314, 2.4594", \
                        "0.030110, 0.040898, 0.069944, 0.14881, 0.36208, 0.93319, 2.4596", \
                        "0.036388, 0.045630, 0.072170, 0.14943, 0.36268, 0.93330, 2.4596", \
                        "0.050452, 0.057488, 0.078443, 0.15065, 0.36275, 0.93411, 2.4600");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028259, 0.032864, 0.043018, 0.065838, 0.12088, 0.27127, 0.69457", \
                        "0.028327, 0.032796, 0.043012, 0.065834, 0.12088, 0.27128, 0.69458", \
                        "0.028373, 0.032889, 0.043071, 0.065832, 0.12088, 0.27128, 0.69457", \
                        "0.028339, 0.032835, 0.043028, 0.065875, 0.12090, 0.27129, 0.69454", \
                        "0.028338, 0.032873, 0.043084, 0.065885, 0.12087, 0.27128, 0.69451", \
                        "0.028548, 0.033197, 0.043439, 0.066349, 0.12125, 0.27138, 0.69454", \
                        "0.028401, 0.032927, 0.043184, 0.066070, 0.12127, 0.27210, 0.69558");
                }
            }
        }
    }
}
