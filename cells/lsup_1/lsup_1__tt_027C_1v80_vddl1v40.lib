/* gatelabs standard cells at tt_027C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_027C_1v80_vddl1v40") {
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
    operating_conditions ("tt_027C_1v80_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v40";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
        cell_leakage_power : 0.020995;
        leakage_power () {
            value : 0.022225;
            when : "!A";
        }
        leakage_power () {
            value : 0.019766;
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
            capacitance : 0.0046209;
            rise_capacitance : 0.0046210;
            fall_capacitance : 0.0046209;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10749;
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
                    values ("0.068876, 0.078427, 0.10191, 0.15946, 0.30942, 0.70735, 1.7695", \
                        "0.075168, 0.084722, 0.10819, 0.16578, 0.31573, 0.71375, 1.7759", \
                        "0.090126, 0.099595, 0.12292, 0.18060, 0.33074, 0.72891, 1.7911", \
                        "0.12515, 0.13451, 0.15767, 0.21529, 0.36573, 0.76420, 1.8266", \
                        "0.19644, 0.20608, 0.22939, 0.28691, 0.43738, 0.83610, 1.8987", \
                        "0.33803, 0.34876, 0.37288, 0.43037, 0.58081, 0.97967, 2.0425", \
                        "0.62700, 0.64053, 0.66704, 0.72461, 0.87438, 1.2732, 2.3363");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30150, 0.30946, 0.32637, 0.35970, 0.42720, 0.58270, 0.98662", \
                        "0.30476, 0.31269, 0.32959, 0.36293, 0.43038, 0.58593, 0.98982", \
                        "0.31729, 0.32522, 0.34207, 0.37538, 0.44285, 0.59840, 1.0023", \
                        "0.35313, 0.36108, 0.37794, 0.41120, 0.47864, 0.63419, 1.0381", \
                        "0.44202, 0.44996, 0.46680, 0.50005, 0.56748, 0.72303, 1.1269", \
                        "0.63222, 0.64025, 0.65702, 0.69027, 0.75765, 0.91307, 1.3170", \
                        "0.98185, 0.98980, 1.0067, 1.0400, 1.1076, 1.2635, 1.6672");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034015, 0.045076, 0.074172, 0.15286, 0.36606, 0.93684, 2.4621", \
                        "0.033960, 0.045066, 0.074165, 0.15286, 0.36595, 0.93678, 2.4622", \
                        "0.033981, 0.045024, 0.074158, 0.15285, 0.36602, 0.93678, 2.4624", \
                        "0.034233, 0.045252, 0.074219, 0.15290, 0.36606, 0.93695, 2.4622", \
                        "0.037839, 0.047907, 0.075521, 0.15316, 0.36612, 0.93689, 2.4624", \
                        "0.046756, 0.055209, 0.079353, 0.15435, 0.36636, 0.93702, 2.4625", \
                        "0.061402, 0.068232, 0.087520, 0.15631, 0.36680, 0.93722, 2.4625");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033738, 0.038846, 0.050642, 0.078482, 0.14887, 0.34333, 0.88307", \
                        "0.033775, 0.038853, 0.050663, 0.078485, 0.14883, 0.34332, 0.88300", \
                        "0.033766, 0.038899, 0.050682, 0.078513, 0.14885, 0.34316, 0.88331", \
                        "0.033744, 0.038878, 0.050671, 0.078555, 0.14882, 0.34323, 0.88306", \
                        "0.033759, 0.038839, 0.050663, 0.078552, 0.14884, 0.34315, 0.88307", \
                        "0.033692, 0.038802, 0.050615, 0.078546, 0.14889, 0.34336, 0.88357", \
                        "0.033875, 0.038993, 0.050874, 0.078749, 0.14932, 0.34387, 0.88362");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023143, 0.024601, 0.028399, 0.038229, 0.064090, 0.13293, 0.31664", \
                        "0.023108, 0.024564, 0.028358, 0.038196, 0.064064, 0.13291, 0.31662", \
                        "0.023280, 0.024717, 0.028491, 0.038343, 0.064250, 0.13311, 0.31683", \
                        "0.024349, 0.025765, 0.029512, 0.039360, 0.065315, 0.13424, 0.31798", \
                        "0.027608, 0.028995, 0.032694, 0.042499, 0.068467, 0.13746, 0.32126", \
                        "0.035141, 0.036476, 0.040105, 0.049849, 0.075757, 0.14480, 0.32867", \
                        "0.051061, 0.052351, 0.055903, 0.065530, 0.091352, 0.16033, 0.34426");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036420, 0.035127, 0.031682, 0.022304, -0.0032495, -0.071965, -0.25565", \
                        "0.035729, 0.034442, 0.030996, 0.021613, -0.0039496, -0.072663, -0.25635", \
                        "0.034986, 0.033700, 0.030249, 0.020855, -0.0047108, -0.073424, -0.25710", \
                        "0.034397, 0.033112, 0.029654, 0.020255, -0.0053117, -0.074022, -0.25770", \
                        "0.034044, 0.032758, 0.029300, 0.019894, -0.0056789, -0.074385, -0.25806", \
                        "0.035103, 0.033824, 0.030363, 0.020957, -0.0046204, -0.073325, -0.25700", \
                        "0.037663, 0.036376, 0.032914, 0.023492, -0.0020654, -0.070767, -0.25444");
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
                    values ("0.068876, 0.078427, 0.10191, 0.15946, 0.30942, 0.70735, 1.7695", \
                        "0.075168, 0.084722, 0.10819, 0.16578, 0.31573, 0.71375, 1.7759", \
                        "0.090126, 0.099595, 0.12292, 0.18060, 0.33074, 0.72891, 1.7911", \
                        "0.12515, 0.13451, 0.15767, 0.21529, 0.36573, 0.76420, 1.8266", \
                        "0.19644, 0.20608, 0.22939, 0.28691, 0.43738, 0.83610, 1.8987", \
                        "0.33803, 0.34876, 0.37288, 0.43037, 0.58081, 0.97967, 2.0425", \
                        "0.62700, 0.64053, 0.66704, 0.72461, 0.87438, 1.2732, 2.3363");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.30150, 0.30946, 0.32637, 0.35970, 0.42720, 0.58270, 0.98662", \
                        "0.30476, 0.31269, 0.32959, 0.36293, 0.43038, 0.58593, 0.98982", \
                        "0.31729, 0.32522, 0.34207, 0.37538, 0.44285, 0.59840, 1.0023", \
                        "0.35313, 0.36108, 0.37794, 0.41120, 0.47864, 0.63419, 1.0381", \
                        "0.44202, 0.44996, 0.46680, 0.50005, 0.56748, 0.72303, 1.1269", \
                        "0.63222, 0.64025, 0.65702, 0.69027, 0.75765, 0.91307, 1.3170", \
                        "0.98185, 0.98980, 1.0067, 1.0400, 1.1076, 1.2635, 1.6672");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034015, 0.045076, 0.074172, 0.15286, 0.36606, 0.93684, 2.4621", \
                        "0.033960, 0.045066, 0.074165, 0.15286, 0.36595, 0.93678, 2.4622", \
                        "0.033981, 0.045024, 0.074158, 0.15285, 0.36602, 0.93678, 2.4624", \
                        "0.034233, 0.045252, 0.074219, 0.15290, 0.36606, 0.93695, 2.4622", \
                        "0.037839, 0.047907, 0.075521, 0.15316, 0.36612, 0.93689, 2.4624", \
                        "0.046756, 0.055209, 0.079353, 0.15435, 0.36636, 0.93702, 2.4625", \
                        "0.061402, 0.068232, 0.087520, 0.15631, 0.36680, 0.93722, 2.4625");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033738, 0.038846, 0.050642, 0.078482, 0.14887, 0.34333, 0.88307", \
                        "0.033775, 0.038853, 0.050663, 0.078485, 0.14883, 0.34332, 0.88300", \
                        "0.033766, 0.038899, 0.050682, 0.078513, 0.14885, 0.34316, 0.88331", \
                        "0.033744, 0.038878, 0.050671, 0.078555, 0.14882, 0.34323, 0.88306", \
                        "0.033759, 0.038839, 0.050663, 0.078552, 0.14884, 0.34315, 0.88307", \
                        "0.033692, 0.038802, 0.050615, 0.078546, 0.14889, 0.34336, 0.88357", \
                        "0.033875, 0.038993, 0.050874, 0.078749, 0.14932, 0.34387, 0.88362");
                }
            }
        }
    }
}
