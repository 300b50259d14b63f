/* gatelabs standard cells at tt_027C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_027C_1v80_vddl1v80") {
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
    operating_conditions ("tt_027C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v80";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.028326;
        leakage_power () {
            value : 0.029504;
            when : "!A";
        }
        leakage_power () {
            value : 0.027147;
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
            capacitance : 0.0047198;
            rise_capacitance : 0.0047199;
            fall_capacitance : 0.0047197;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.23968;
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
                    values ("0.044014, 0.049266, 0.063484, 0.10133, 0.20522, 0.50423, 1.3734", \
                        "0.049122, 0.054327, 0.068451, 0.10628, 0.21026, 0.50935, 1.3786", \
                        "0.060887, 0.065982, 0.079925, 0.11765, 0.22189, 0.52109, 1.3905", \
                        "0.081786, 0.087037, 0.10109, 0.13868, 0.24298, 0.54245, 1.4121", \
                        "0.11332, 0.11919, 0.13392, 0.17187, 0.27625, 0.57588, 1.4456", \
                        "0.16053, 0.16836, 0.18562, 0.22455, 0.32858, 0.62852, 1.4984", \
                        "0.23712, 0.24799, 0.27101, 0.31334, 0.41662, 0.71588, 1.5862");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.26078, 0.26776, 0.28333, 0.31406, 0.37251, 0.49732, 0.82238", \
                        "0.26182, 0.26873, 0.28427, 0.31497, 0.37343, 0.49823, 0.82336", \
                        "0.27164, 0.27858, 0.29406, 0.32470, 0.38312, 0.50792, 0.83307", \
                        "0.30114, 0.30804, 0.32352, 0.35416, 0.41253, 0.53735, 0.86247", \
                        "0.35883, 0.36572, 0.38122, 0.41182, 0.47021, 0.59501, 0.92010", \
                        "0.45353, 0.46047, 0.47608, 0.50691, 0.56567, 0.69068, 1.0158", \
                        "0.61231, 0.61927, 0.63482, 0.66555, 0.72412, 0.84934, 1.1756");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.017958, 0.023947, 0.041518, 0.091293, 0.23653, 0.66194, 1.9017", \
                        "0.017932, 0.024000, 0.041518, 0.091312, 0.23657, 0.66190, 1.9017", \
                        "0.018078, 0.024078, 0.041500, 0.091196, 0.23663, 0.66178, 1.9016", \
                        "0.019783, 0.025464, 0.042317, 0.091427, 0.23657, 0.66194, 1.9017", \
                        "0.024173, 0.029377, 0.045030, 0.092746, 0.23688, 0.66186, 1.9014", \
                        "0.034941, 0.039556, 0.052663, 0.095540, 0.23751, 0.66212, 1.9013", \
                        "0.052552, 0.057970, 0.068826, 0.10283, 0.23825, 0.66274, 1.9021");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033275, 0.037301, 0.046627, 0.066747, 0.11440, 0.24747, 0.65902", \
                        "0.033255, 0.037309, 0.046609, 0.066744, 0.11441, 0.24748, 0.65908", \
                        "0.033259, 0.037281, 0.046602, 0.066797, 0.11442, 0.24748, 0.65911", \
                        "0.033243, 0.037313, 0.046621, 0.066779, 0.11449, 0.24748, 0.65909", \
                        "0.033240, 0.037302, 0.046578, 0.066773, 0.11444, 0.24748, 0.65905", \
                        "0.033561, 0.037617, 0.047044, 0.067350, 0.11510, 0.24773, 0.65908", \
                        "0.033451, 0.037489, 0.046820, 0.067080, 0.11487, 0.24829, 0.66043");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.030056, 0.031793, 0.036683, 0.050316, 0.088850, 0.20027, 0.52424", \
                        "0.030003, 0.031724, 0.036572, 0.050189, 0.088768, 0.20021, 0.52419", \
                        "0.029976, 0.031650, 0.036435, 0.050028, 0.088700, 0.20025, 0.52425", \
                        "0.030863, 0.032493, 0.037197, 0.050722, 0.089433, 0.20109, 0.52518", \
                        "0.033746, 0.035312, 0.039905, 0.053306, 0.091980, 0.20373, 0.52792", \
                        "0.040727, 0.042200, 0.046642, 0.059870, 0.098415, 0.21015, 0.53449", \
                        "0.056730, 0.058055, 0.062267, 0.075185, 0.11346, 0.22504, 0.54949");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.050830, 0.049298, 0.044938, 0.032262, -0.0053411, -0.11625, -0.44008", \
                        "0.049615, 0.048078, 0.043709, 0.031024, -0.0065978, -0.11751, -0.44127", \
                        "0.048575, 0.047038, 0.042662, 0.029956, -0.0076819, -0.11860, -0.44240", \
                        "0.048033, 0.046492, 0.042113, 0.029404, -0.0082380, -0.11916, -0.44296", \
                        "0.048407, 0.046868, 0.042491, 0.029777, -0.0078851, -0.11880, -0.44258", \
                        "0.049728, 0.048186, 0.043797, 0.031073, -0.0065893, -0.11750, -0.44126", \
                        "0.052854, 0.051318, 0.046934, 0.034208, -0.0034744, -0.11439, -0.43815");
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
                    values ("0.044014, 0.049266, 0.063484, 0.10133, 0.20522, 0.50423, 1.3734", \
                        "0.049122, 0.054327, 0.068451, 0.10628, 0.21026, 0.50935, 1.3786", \
                        "0.060887, 0.065982, 0.079925, 0.11765, 0.22189, 0.52109, 1.3905", \
                        "0.081786, 0.087037, 0.10109, 0.13868, 0.24298, 0.54245, 1.4121", \
                        "0.11332, 0.11919, 0.13392, 0.17187, 0.27625, 0.57588, 1.4456", \
                        "0.16053, 0.16836, 0.18562, 0.22455, 0.32858, 0.62852, 1.4984", \
                        "0.23712, 0.24799, 0.27101, 0.31334, 0.41662, 0.71588, 1.5862");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.26078, 0.26776, 0.28333, 0.31406, 0.37251, 0.49732, 0.82238", \
                        "0.26182, 0.26873, 0.28427, 0.31497, 0.37343, 0.49823, 0.82336", \
                        "0.27164, 0.27858, 0.29406, 0.32470, 0.38312, 0.50792, 0.83307", \
                        "0.30114, 0.30804, 0.32352, 0.35416, 0.41253, 0.53735, 0.86247", \
                        "0.35883, 0.36572, 0.38122, 0.41182, 0.47021, 0.59501, 0.92010", \
                        "0.45353, 0.46047, 0.47608, 0.50691, 0.56567, 0.69068, 1.0158", \
                        "0.61231, 0.61927, 0.63482, 0.66555, 0.72412, 0.84934, 1.1756");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.017958, 0.023947, 0.041518, 0.091293, 0.23653, 0.66194, 1.9017", \
                        "0.017932, 0.024000, 0.041518, 0.091312, 0.23657, 0.66190, 1.9017", \
                        "0.018078, 0.024078, 0.041500, 0.091196, 0.23663, 0.66178, 1.9016", \
                        "0.019783, 0.025464, 0.042317, 0.091427, 0.23657, 0.66194, 1.9017", \
                        "0.024173, 0.029377, 0.045030, 0.092746, 0.23688, 0.66186, 1.9014", \
                        "0.034941, 0.039556, 0.052663, 0.095540, 0.23751, 0.66212, 1.9013", \
                        "0.052552, 0.057970, 0.068826, 0.10283, 0.23825, 0.66274, 1.9021");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033275, 0.037301, 0.046627, 0.066747, 0.11440, 0.24747, 0.65902", \
                        "0.033255, 0.037309, 0.046609, 0.066744, 0.11441, 0.24748, 0.65908", \
                        "0.033259, 0.037281, 0.046602, 0.066797, 0.11442, 0.24748, 0.65911", \
                        "0.033243, 0.037313, 0.046621, 0.066779, 0.11449, 0.24748, 0.65909", \
                        "0.033240, 0.037302, 0.046578, 0.066773, 0.11444, 0.24748, 0.65905", \
                        "0.033561, 0.037617, 0.047044, 0.067350, 0.11510, 0.24773, 0.65908", \
                        "0.033451, 0.037489, 0.046820, 0.067080, 0.11487, 0.24829, 0.66043");
                }
            }
        }
    }
}
