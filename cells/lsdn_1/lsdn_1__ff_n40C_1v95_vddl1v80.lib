/* gatelabs standard cells at ff_n40C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_n40C_1v95_vddl1v80") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v80";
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.011657;
        leakage_power () {
            value : 0.0099396;
            when : "!A";
        }
        leakage_power () {
            value : 0.013374;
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
            capacitance : 0.0020726;
            rise_capacitance : 0.0020727;
            fall_capacitance : 0.0020724;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13023;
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
                    values ("0.044627, 0.051782, 0.069950, 0.11677, 0.24071, 0.57097, 1.4529", \
                        "0.048604, 0.055718, 0.073814, 0.12080, 0.24476, 0.57509, 1.4570", \
                        "0.056980, 0.064034, 0.082088, 0.12922, 0.25332, 0.58376, 1.4656", \
                        "0.067356, 0.074485, 0.092650, 0.13982, 0.26411, 0.59466, 1.4767", \
                        "0.074878, 0.082304, 0.10053, 0.14765, 0.27225, 0.60286, 1.4850", \
                        "0.064155, 0.072897, 0.092249, 0.13931, 0.26379, 0.59474, 1.4769", \
                        "-0.0062529, 0.0054331, 0.029414, 0.078616, 0.20269, 0.53345, 1.4161");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056919, 0.061607, 0.072237, 0.096673, 0.15800, 0.32073, 0.75503", \
                        "0.062548, 0.067219, 0.077855, 0.10231, 0.16366, 0.32639, 0.76068", \
                        "0.076524, 0.081185, 0.091822, 0.11633, 0.17775, 0.34048, 0.77479", \
                        "0.10898, 0.11374, 0.12451, 0.14915, 0.21066, 0.37342, 0.80768", \
                        "0.16832, 0.17396, 0.18600, 0.21204, 0.27429, 0.43702, 0.87126", \
                        "0.27160, 0.27883, 0.29383, 0.32294, 0.38659, 0.55021, 0.98440", \
                        "0.45849, 0.46824, 0.48804, 0.52455, 0.59339, 0.75693, 1.1920");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022831, 0.031834, 0.056531, 0.12291, 0.30025, 0.77392, 2.0382", \
                        "0.022817, 0.031917, 0.056476, 0.12294, 0.30046, 0.77382, 2.0385", \
                        "0.023044, 0.032010, 0.056561, 0.12295, 0.30046, 0.77397, 2.0383", \
                        "0.024212, 0.032881, 0.057143, 0.12314, 0.30053, 0.77389, 2.0385", \
                        "0.027100, 0.034950, 0.058082, 0.12358, 0.30066, 0.77403, 2.0385", \
                        "0.034362, 0.041450, 0.061737, 0.12435, 0.30089, 0.77437, 2.0383", \
                        "0.048081, 0.055591, 0.073749, 0.12923, 0.30161, 0.77482, 2.0391");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015711, 0.019883, 0.030673, 0.059466, 0.13917, 0.35608, 0.93629", \
                        "0.015701, 0.019893, 0.030685, 0.059475, 0.13914, 0.35608, 0.93624", \
                        "0.015754, 0.019903, 0.030689, 0.059458, 0.13916, 0.35608, 0.93626", \
                        "0.016595, 0.020584, 0.031082, 0.059599, 0.13919, 0.35607, 0.93618", \
                        "0.021285, 0.025135, 0.035096, 0.062520, 0.14026, 0.35612, 0.93610", \
                        "0.029825, 0.034150, 0.043904, 0.068926, 0.14326, 0.35750, 0.93620", \
                        "0.042749, 0.048226, 0.059889, 0.084712, 0.15154, 0.35916, 0.93811");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0060197, 0.0074762, 0.011226, 0.020966, 0.046746, 0.11556, 0.29926", \
                        "0.0058372, 0.0072799, 0.011025, 0.020786, 0.046586, 0.11540, 0.29910", \
                        "0.0055515, 0.0069791, 0.010720, 0.020510, 0.046347, 0.11518, 0.29889", \
                        "0.0052994, 0.0067106, 0.010433, 0.020233, 0.046104, 0.11497, 0.29869", \
                        "0.0051764, 0.0065722, 0.010273, 0.020062, 0.045959, 0.11486, 0.29860", \
                        "0.0053249, 0.0067055, 0.010378, 0.020138, 0.046051, 0.11497, 0.29875", \
                        "0.0061962, 0.0075520, 0.011181, 0.020889, 0.046768, 0.11571, 0.29951");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011429, 0.010165, 0.0066616, -0.0029191, -0.028661, -0.097451, -0.28115", \
                        "0.011269, 0.010004, 0.0065023, -0.0030705, -0.028808, -0.097596, -0.28130", \
                        "0.011093, 0.0098222, 0.0063292, -0.0032215, -0.028939, -0.097718, -0.28141", \
                        "0.010935, 0.0096560, 0.0061731, -0.0033374, -0.029015, -0.097771, -0.28146", \
                        "0.010906, 0.0096148, 0.0061260, -0.0033600, -0.028995, -0.097725, -0.28140", \
                        "0.011183, 0.0098736, 0.0063597, -0.0031318, -0.028734, -0.097426, -0.28108", \
                        "0.012240, 0.010906, 0.0073566, -0.0021632, -0.027758, -0.096428, -0.28006");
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
                    values ("0.044627, 0.051782, 0.069950, 0.11677, 0.24071, 0.57097, 1.4529", \
                        "0.048604, 0.055718, 0.073814, 0.12080, 0.24476, 0.57509, 1.4570", \
                        "0.056980, 0.064034, 0.082088, 0.12922, 0.25332, 0.58376, 1.4656", \
                        "0.067356, 0.074485, 0.092650, 0.13982, 0.26411, 0.59466, 1.4767", \
                        "0.074878, 0.082304, 0.10053, 0.14765, 0.27225, 0.60286, 1.4850", \
                        "0.064155, 0.072897, 0.092249, 0.13931, 0.26379, 0.59474, 1.4769", \
                        "-0.0062529, 0.0054331, 0.029414, 0.078616, 0.20269, 0.53345, 1.4161");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056919, 0.061607, 0.072237, 0.096673, 0.15800, 0.32073, 0.75503", \
                        "0.062548, 0.067219, 0.077855, 0.10231, 0.16366, 0.32639, 0.76068", \
                        "0.076524, 0.081185, 0.091822, 0.11633, 0.17775, 0.34048, 0.77479", \
                        "0.10898, 0.11374, 0.12451, 0.14915, 0.21066, 0.37342, 0.80768", \
                        "0.16832, 0.17396, 0.18600, 0.21204, 0.27429, 0.43702, 0.87126", \
                        "0.27160, 0.27883, 0.29383, 0.32294, 0.38659, 0.55021, 0.98440", \
                        "0.45849, 0.46824, 0.48804, 0.52455, 0.59339, 0.75693, 1.1920");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022831, 0.031834, 0.056531, 0.12291, 0.30025, 0.77392, 2.0382", \
                        "0.022817, 0.031917, 0.056476, 0.12294, 0.30046, 0.77382, 2.0385", \
                        "0.023044, 0.032010, 0.056561, 0.12295, 0.30046, 0.77397, 2.0383", \
                        "0.024212, 0.032881, 0.057143, 0.12314, 0.30053, 0.77389, 2.0385", \
                        "0.027100, 0.034950, 0.058082, 0.12358, 0.30066, 0.77403, 2.0385", \
                        "0.034362, 0.041450, 0.061737, 0.12435, 0.30089, 0.77437, 2.0383", \
                        "0.048081, 0.055591, 0.073749, 0.12923, 0.30161, 0.77482, 2.0391");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015711, 0.019883, 0.030673, 0.059466, 0.13917, 0.35608, 0.93629", \
                        "0.015701, 0.019893, 0.030685, 0.059475, 0.13914, 0.35608, 0.93624", \
                        "0.015754, 0.019903, 0.030689, 0.059458, 0.13916, 0.35608, 0.93626", \
                        "0.016595, 0.020584, 0.031082, 0.059599, 0.13919, 0.35607, 0.93618", \
                        "0.021285, 0.025135, 0.035096, 0.062520, 0.14026, 0.35612, 0.93610", \
                        "0.029825, 0.034150, 0.043904, 0.068926, 0.14326, 0.35750, 0.93620", \
                        "0.042749, 0.048226, 0.059889, 0.084712, 0.15154, 0.35916, 0.93811");
                }
            }
        }
    }
}
