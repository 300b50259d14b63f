/* gatelabs standard cells at tt_027C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_027C_1v80_vddl1v20") {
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
    operating_conditions ("tt_027C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v20";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.025102;
        leakage_power () {
            value : 0.027556;
            when : "!A";
        }
        leakage_power () {
            value : 0.022648;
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
            capacitance : 0.0044819;
            rise_capacitance : 0.0044807;
            fall_capacitance : 0.0044830;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.23966;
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
                    values ("0.092835, 0.099721, 0.11623, 0.15599, 0.26084, 0.56032, 1.4297", \
                        "0.099798, 0.10669, 0.12318, 0.16293, 0.26775, 0.56728, 1.4367", \
                        "0.11635, 0.12323, 0.13972, 0.17942, 0.28424, 0.58370, 1.4532", \
                        "0.15633, 0.16318, 0.17957, 0.21903, 0.32371, 0.62335, 1.4930", \
                        "0.25419, 0.26103, 0.27727, 0.31639, 0.42081, 0.72056, 1.5904", \
                        "0.47067, 0.47985, 0.49924, 0.53929, 0.64293, 0.94233, 1.8125", \
                        "0.93205, 0.94455, 0.97037, 1.0154, 1.1184, 1.4170, 2.2868");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46835, 0.47525, 0.49080, 0.52149, 0.58002, 0.70489, 1.0300", \
                        "0.47312, 0.48006, 0.49559, 0.52629, 0.58481, 0.70969, 1.0348", \
                        "0.48734, 0.49425, 0.50977, 0.54048, 0.59896, 0.72384, 1.0490", \
                        "0.52619, 0.53309, 0.54862, 0.57927, 0.63776, 0.76260, 1.0877", \
                        "0.62339, 0.63030, 0.64580, 0.67641, 0.73476, 0.85959, 1.1846", \
                        "0.85392, 0.86085, 0.87633, 0.90699, 0.96542, 1.0901, 1.4152", \
                        "1.3758, 1.3827, 1.3982, 1.4289, 1.4874, 1.6121, 1.9370");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028130, 0.033679, 0.049185, 0.095114, 0.23760, 0.66240, 1.9021", \
                        "0.028246, 0.033666, 0.049125, 0.095119, 0.23768, 0.66240, 1.9020", \
                        "0.028233, 0.033638, 0.049138, 0.095091, 0.23760, 0.66238, 1.9018", \
                        "0.028074, 0.033561, 0.049022, 0.095100, 0.23769, 0.66215, 1.9022", \
                        "0.029238, 0.034455, 0.049540, 0.095098, 0.23765, 0.66218, 1.9020", \
                        "0.042263, 0.047153, 0.058829, 0.098254, 0.23749, 0.66252, 1.9022", \
                        "0.060899, 0.066551, 0.077611, 0.10793, 0.23877, 0.66283, 1.9023");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033335, 0.037413, 0.046701, 0.066865, 0.11448, 0.24748, 0.65908", \
                        "0.033334, 0.037417, 0.046682, 0.066858, 0.11447, 0.24749, 0.65902", \
                        "0.033334, 0.037400, 0.046714, 0.066877, 0.11448, 0.24749, 0.65907", \
                        "0.033331, 0.037395, 0.046680, 0.066845, 0.11449, 0.24748, 0.65906", \
                        "0.033332, 0.037390, 0.046695, 0.066816, 0.11458, 0.24749, 0.65905", \
                        "0.033360, 0.037394, 0.046712, 0.066829, 0.11458, 0.24750, 0.65908", \
                        "0.033330, 0.037374, 0.046732, 0.066892, 0.11459, 0.24751, 0.65912");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034735, 0.036275, 0.040875, 0.054378, 0.093132, 0.20478, 0.52889", \
                        "0.034686, 0.036227, 0.040822, 0.054321, 0.093075, 0.20474, 0.52881", \
                        "0.034716, 0.036260, 0.040853, 0.054340, 0.093080, 0.20474, 0.52884", \
                        "0.035258, 0.036801, 0.041374, 0.054790, 0.093481, 0.20518, 0.52934", \
                        "0.038655, 0.040159, 0.044649, 0.057960, 0.096573, 0.20834, 0.53261", \
                        "0.048885, 0.050293, 0.054616, 0.067693, 0.10611, 0.21783, 0.54223", \
                        "0.070795, 0.072067, 0.076173, 0.088959, 0.12706, 0.23848, 0.56290");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.047467, 0.045928, 0.041547, 0.028836, -0.0087350, -0.11962, -0.44343", \
                        "0.047043, 0.045517, 0.041136, 0.028415, -0.0091645, -0.12004, -0.44385", \
                        "0.046446, 0.044907, 0.040537, 0.027828, -0.0097757, -0.12065, -0.44445", \
                        "0.045844, 0.044308, 0.039934, 0.027206, -0.010411, -0.12128, -0.44509", \
                        "0.045370, 0.043841, 0.039454, 0.026741, -0.010892, -0.12177, -0.44557", \
                        "0.045063, 0.043515, 0.039120, 0.026409, -0.011215, -0.12211, -0.44590", \
                        "0.047509, 0.045972, 0.041582, 0.028849, -0.0087899, -0.11966, -0.44343");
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
                    values ("0.092835, 0.099721, 0.11623, 0.15599, 0.26084, 0.56032, 1.4297", \
                        "0.099798, 0.10669, 0.12318, 0.16293, 0.26775, 0.56728, 1.4367", \
                        "0.11635, 0.12323, 0.13972, 0.17942, 0.28424, 0.58370, 1.4532", \
                        "0.15633, 0.16318, 0.17957, 0.21903, 0.32371, 0.62335, 1.4930", \
                        "0.25419, 0.26103, 0.27727, 0.31639, 0.42081, 0.72056, 1.5904", \
                        "0.47067, 0.47985, 0.49924, 0.53929, 0.64293, 0.94233, 1.8125", \
                        "0.93205, 0.94455, 0.97037, 1.0154, 1.1184, 1.4170, 2.2868");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46835, 0.47525, 0.49080, 0.52149, 0.58002, 0.70489, 1.0300", \
                        "0.47312, 0.48006, 0.49559, 0.52629, 0.58481, 0.70969, 1.0348", \
                        "0.48734, 0.49425, 0.50977, 0.54048, 0.59896, 0.72384, 1.0490", \
                        "0.52619, 0.53309, 0.54862, 0.57927, 0.63776, 0.76260, 1.0877", \
                        "0.62339, 0.63030, 0.64580, 0.67641, 0.73476, 0.85959, 1.1846", \
                        "0.85392, 0.86085, 0.87633, 0.90699, 0.96542, 1.0901, 1.4152", \
                        "1.3758, 1.3827, 1.3982, 1.4289, 1.4874, 1.6121, 1.9370");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028130, 0.033679, 0.049185, 0.095114, 0.23760, 0.66240, 1.9021", \
                        "0.028246, 0.033666, 0.049125, 0.095119, 0.23768, 0.66240, 1.9020", \
                        "0.028233, 0.033638, 0.049138, 0.095091, 0.23760, 0.66238, 1.9018", \
                        "0.028074, 0.033561, 0.049022, 0.095100, 0.23769, 0.66215, 1.9022", \
                        "0.029238, 0.034455, 0.049540, 0.095098, 0.23765, 0.66218, 1.9020", \
                        "0.042263, 0.047153, 0.058829, 0.098254, 0.23749, 0.66252, 1.9022", \
                        "0.060899, 0.066551, 0.077611, 0.10793, 0.23877, 0.66283, 1.9023");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033335, 0.037413, 0.046701, 0.066865, 0.11448, 0.24748, 0.65908", \
                        "0.033334, 0.037417, 0.046682, 0.066858, 0.11447, 0.24749, 0.65902", \
                        "0.033334, 0.037400, 0.046714, 0.066877, 0.11448, 0.24749, 0.65907", \
                        "0.033331, 0.037395, 0.046680, 0.066845, 0.11449, 0.24748, 0.65906", \
                        "0.033332, 0.037390, 0.046695, 0.066816, 0.11458, 0.24749, 0.65905", \
                        "0.033360, 0.037394, 0.046712, 0.066829, 0.11458, 0.24750, 0.65908", \
                        "0.033330, 0.037374, 0.046732, 0.066892, 0.11459, 0.24751, 0.65912");
                }
            }
        }
    }
}
