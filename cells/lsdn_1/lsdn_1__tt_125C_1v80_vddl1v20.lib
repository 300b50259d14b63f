/* gatelabs standard cells at tt_125C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_125C_1v80_vddl1v20") {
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
    operating_conditions ("tt_125C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
        cell_leakage_power : 0.047345;
        leakage_power () {
            value : 0.059549;
            when : "!A";
        }
        leakage_power () {
            value : 0.035141;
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
            capacitance : 0.0019182;
            rise_capacitance : 0.0019178;
            fall_capacitance : 0.0019185;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.067413;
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
                    values ("0.081757, 0.095602, 0.13061, 0.22207, 0.46564, 1.1161, 2.8532", \
                        "0.086182, 0.10006, 0.13517, 0.22674, 0.47031, 1.1208, 2.8578", \
                        "0.096261, 0.11004, 0.14537, 0.23734, 0.48104, 1.1315, 2.8685", \
                        "0.11449, 0.12843, 0.16397, 0.25624, 0.50019, 1.1507, 2.8878", \
                        "0.13345, 0.14785, 0.18416, 0.27776, 0.52209, 1.1728, 2.9098", \
                        "0.14195, 0.15696, 0.19358, 0.28723, 0.53366, 1.1847, 2.9218", \
                        "0.096810, 0.11395, 0.15268, 0.24656, 0.49231, 1.1456, 2.8830");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15324, 0.16578, 0.19430, 0.26120, 0.43259, 0.88834, 2.1051", \
                        "0.15918, 0.17168, 0.20022, 0.26715, 0.43850, 0.89426, 2.1111", \
                        "0.17551, 0.18803, 0.21654, 0.28349, 0.45488, 0.91066, 2.1274", \
                        "0.21709, 0.22956, 0.25805, 0.32505, 0.49657, 0.95236, 2.1691", \
                        "0.31647, 0.32882, 0.35734, 0.42457, 0.59631, 1.0523, 2.2690", \
                        "0.54249, 0.55540, 0.58454, 0.65228, 0.82437, 1.2806, 2.4974", \
                        "0.99212, 1.0076, 1.0410, 1.1134, 1.2885, 1.7445, 2.9612");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043229, 0.061077, 0.10906, 0.23846, 0.58398, 1.5069, 3.9712", \
                        "0.043248, 0.061089, 0.10922, 0.23843, 0.58409, 1.5069, 3.9713", \
                        "0.043258, 0.060921, 0.10927, 0.23854, 0.58412, 1.5068, 3.9714", \
                        "0.044445, 0.061825, 0.10931, 0.23850, 0.58412, 1.5070, 3.9713", \
                        "0.046655, 0.064089, 0.11193, 0.24018, 0.58419, 1.5070, 3.9713", \
                        "0.051187, 0.067567, 0.11340, 0.24164, 0.58679, 1.5071, 3.9713", \
                        "0.063501, 0.078085, 0.12007, 0.24362, 0.58825, 1.5103, 3.9716");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038364, 0.050075, 0.080495, 0.16290, 0.39002, 1.0021, 2.6374", \
                        "0.038479, 0.050074, 0.080490, 0.16295, 0.39001, 1.0020, 2.6377", \
                        "0.038406, 0.050070, 0.080477, 0.16291, 0.39003, 1.0022, 2.6376", \
                        "0.038441, 0.050149, 0.080547, 0.16293, 0.38993, 1.0022, 2.6376", \
                        "0.038734, 0.050372, 0.080714, 0.16300, 0.38998, 1.0022, 2.6375", \
                        "0.042089, 0.053284, 0.082558, 0.16356, 0.38995, 1.0022, 2.6376", \
                        "0.055649, 0.066716, 0.095297, 0.17322, 0.39419, 1.0025, 2.6376");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0027670, 0.0034020, 0.0050323, 0.0093226, 0.020769, 0.051338, 0.13280", \
                        "0.0027240, 0.0033626, 0.0050005, 0.0092952, 0.020738, 0.051308, 0.13277", \
                        "0.0026243, 0.0032680, 0.0049191, 0.0092262, 0.020684, 0.051250, 0.13271", \
                        "0.0024940, 0.0031285, 0.0047891, 0.0091224, 0.020584, 0.051158, 0.13262", \
                        "0.0023327, 0.0029667, 0.0046203, 0.0089613, 0.020454, 0.051036, 0.13252", \
                        "0.0022076, 0.0028344, 0.0044836, 0.0088303, 0.020329, 0.050934, 0.13246", \
                        "0.0021406, 0.0027642, 0.0044047, 0.0087474, 0.020254, 0.050873, 0.13246");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0061550, 0.0056188, 0.0040944, -0.00014092, -0.011576, -0.042148, -0.12379", \
                        "0.0060265, 0.0054992, 0.0039694, -0.00026518, -0.011718, -0.042273, -0.12392", \
                        "0.0058910, 0.0053475, 0.0038233, -0.00041354, -0.011843, -0.042416, -0.12402", \
                        "0.0057634, 0.0052241, 0.0036864, -0.00053501, -0.011955, -0.042531, -0.12418", \
                        "0.0056488, 0.0050954, 0.0035683, -0.00064408, -0.012060, -0.042614, -0.12425", \
                        "0.0055345, 0.0049746, 0.0034421, -0.00075654, -0.012137, -0.042675, -0.12431", \
                        "0.0054712, 0.0049018, 0.0033647, -0.00083375, -0.012193, -0.042709, -0.12432");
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
                    values ("0.081757, 0.095602, 0.13061, 0.22207, 0.46564, 1.1161, 2.8532", \
                        "0.086182, 0.10006, 0.13517, 0.22674, 0.47031, 1.1208, 2.8578", \
                        "0.096261, 0.11004, 0.14537, 0.23734, 0.48104, 1.1315, 2.8685", \
                        "0.11449, 0.12843, 0.16397, 0.25624, 0.50019, 1.1507, 2.8878", \
                        "0.13345, 0.14785, 0.18416, 0.27776, 0.52209, 1.1728, 2.9098", \
                        "0.14195, 0.15696, 0.19358, 0.28723, 0.53366, 1.1847, 2.9218", \
                        "0.096810, 0.11395, 0.15268, 0.24656, 0.49231, 1.1456, 2.8830");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15324, 0.16578, 0.19430, 0.26120, 0.43259, 0.88834, 2.1051", \
                        "0.15918, 0.17168, 0.20022, 0.26715, 0.43850, 0.89426, 2.1111", \
                        "0.17551, 0.18803, 0.21654, 0.28349, 0.45488, 0.91066, 2.1274", \
                        "0.21709, 0.22956, 0.25805, 0.32505, 0.49657, 0.95236, 2.1691", \
                        "0.31647, 0.32882, 0.35734, 0.42457, 0.59631, 1.0523, 2.2690", \
                        "0.54249, 0.55540, 0.58454, 0.65228, 0.82437, 1.2806, 2.4974", \
                        "0.99212, 1.0076, 1.0410, 1.1134, 1.2885, 1.7445, 2.9612");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043229, 0.061077, 0.10906, 0.23846, 0.58398, 1.5069, 3.9712", \
                        "0.043248, 0.061089, 0.10922, 0.23843, 0.58409, 1.5069, 3.9713", \
                        "0.043258, 0.060921, 0.10927, 0.23854, 0.58412, 1.5068, 3.9714", \
                        "0.044445, 0.061825, 0.10931, 0.23850, 0.58412, 1.5070, 3.9713", \
                        "0.046655, 0.064089, 0.11193, 0.24018, 0.58419, 1.5070, 3.9713", \
                        "0.051187, 0.067567, 0.11340, 0.24164, 0.58679, 1.5071, 3.9713", \
                        "0.063501, 0.078085, 0.12007, 0.24362, 0.58825, 1.5103, 3.9716");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038364, 0.050075, 0.080495, 0.16290, 0.39002, 1.0021, 2.6374", \
                        "0.038479, 0.050074, 0.080490, 0.16295, 0.39001, 1.0020, 2.6377", \
                        "0.038406, 0.050070, 0.080477, 0.16291, 0.39003, 1.0022, 2.6376", \
                        "0.038441, 0.050149, 0.080547, 0.16293, 0.38993, 1.0022, 2.6376", \
                        "0.038734, 0.050372, 0.080714, 0.16300, 0.38998, 1.0022, 2.6375", \
                        "0.042089, 0.053284, 0.082558, 0.16356, 0.38995, 1.0022, 2.6376", \
                        "0.055649, 0.066716, 0.095297, 0.17322, 0.39419, 1.0025, 2.6376");
                }
            }
        }
    }
}
