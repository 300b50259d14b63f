/* gatelabs standard cells at tt_027C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_027C_1v80_vddl1v00") {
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
    operating_conditions ("tt_027C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 0.019961;
        leakage_power () {
            value : 0.021196;
            when : "!A";
        }
        leakage_power () {
            value : 0.018726;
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
            capacitance : 0.0044050;
            rise_capacitance : 0.0044062;
            fall_capacitance : 0.0044038;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10746;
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
                    values ("0.23882, 0.25639, 0.28931, 0.34953, 0.49982, 0.89831, 1.9608", \
                        "0.24702, 0.26443, 0.29725, 0.35740, 0.50767, 0.90626, 1.9687", \
                        "0.26551, 0.28308, 0.31580, 0.37596, 0.52621, 0.92482, 1.9874", \
                        "0.31013, 0.32756, 0.36041, 0.42046, 0.57066, 0.96936, 2.0320", \
                        "0.41780, 0.43524, 0.46763, 0.52759, 0.67764, 1.0763, 2.1390", \
                        "0.68243, 0.69967, 0.73165, 0.79131, 0.94107, 1.3397, 2.4026", \
                        "1.3210, 1.3378, 1.3693, 1.4286, 1.5779, 1.9761, 3.0390");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.1884, 1.1963, 1.2132, 1.2464, 1.3138, 1.4691, 1.8730", \
                        "1.1916, 1.1995, 1.2164, 1.2497, 1.3171, 1.4725, 1.8764", \
                        "1.2026, 1.2105, 1.2276, 1.2608, 1.3281, 1.4836, 1.8872", \
                        "1.2377, 1.2455, 1.2624, 1.2955, 1.3629, 1.5184, 1.9222", \
                        "1.3353, 1.3431, 1.3599, 1.3930, 1.4601, 1.6151, 2.0188", \
                        "1.5771, 1.5850, 1.6018, 1.6350, 1.7022, 1.8574, 2.2606", \
                        "2.1504, 2.1583, 2.1751, 2.2084, 2.2760, 2.4316, 2.8348");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080050, 0.087231, 0.10203, 0.16073, 0.36679, 0.93729, 2.4625", \
                        "0.079548, 0.086872, 0.10190, 0.16095, 0.36679, 0.93735, 2.4627", \
                        "0.079612, 0.086809, 0.10177, 0.16091, 0.36672, 0.93719, 2.4628", \
                        "0.079466, 0.086368, 0.10170, 0.16068, 0.36693, 0.93725, 2.4627", \
                        "0.078573, 0.085873, 0.10116, 0.16064, 0.36696, 0.93728, 2.4628", \
                        "0.076851, 0.084444, 0.10041, 0.16051, 0.36683, 0.93738, 2.4629", \
                        "0.076114, 0.083465, 0.10001, 0.16071, 0.36671, 0.93760, 2.4628");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033909, 0.039015, 0.050820, 0.078620, 0.14889, 0.34317, 0.88326", \
                        "0.033899, 0.038996, 0.050891, 0.078667, 0.14896, 0.34320, 0.88339", \
                        "0.033908, 0.039030, 0.050875, 0.078642, 0.14885, 0.34319, 0.88301", \
                        "0.033918, 0.039032, 0.050826, 0.078683, 0.14886, 0.34317, 0.88316", \
                        "0.033917, 0.038981, 0.050860, 0.078675, 0.14896, 0.34321, 0.88321", \
                        "0.033908, 0.038989, 0.050835, 0.078690, 0.14895, 0.34314, 0.88339", \
                        "0.033919, 0.039037, 0.050842, 0.078672, 0.14892, 0.34317, 0.88359");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037723, 0.038975, 0.042521, 0.052216, 0.078172, 0.14716, 0.33096", \
                        "0.037615, 0.038860, 0.042411, 0.052104, 0.078058, 0.14705, 0.33085", \
                        "0.037529, 0.038782, 0.042332, 0.052021, 0.077977, 0.14697, 0.33077", \
                        "0.037807, 0.039065, 0.042611, 0.052286, 0.078224, 0.14724, 0.33105", \
                        "0.039229, 0.040495, 0.044039, 0.053720, 0.079635, 0.14865, 0.33248", \
                        "0.045100, 0.046366, 0.049898, 0.059533, 0.085385, 0.15442, 0.33831", \
                        "0.062837, 0.064097, 0.067614, 0.077182, 0.10294, 0.17186, 0.35580");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061714, 0.060419, 0.056935, 0.047497, 0.021943, -0.046758, -0.23042", \
                        "0.061202, 0.059910, 0.056427, 0.046992, 0.021438, -0.047261, -0.23093", \
                        "0.060364, 0.059062, 0.055584, 0.046147, 0.020599, -0.048091, -0.23177", \
                        "0.059284, 0.057981, 0.054494, 0.045046, 0.019482, -0.049201, -0.23287", \
                        "0.058255, 0.056948, 0.053456, 0.044016, 0.018451, -0.050236, -0.23393", \
                        "0.057400, 0.056103, 0.052611, 0.043167, 0.017602, -0.051064, -0.23471", \
                        "0.056698, 0.055397, 0.051911, 0.042470, 0.016937, -0.051705, -0.23536");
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
                    values ("0.23882, 0.25639, 0.28931, 0.34953, 0.49982, 0.89831, 1.9608", \
                        "0.24702, 0.26443, 0.29725, 0.35740, 0.50767, 0.90626, 1.9687", \
                        "0.26551, 0.28308, 0.31580, 0.37596, 0.52621, 0.92482, 1.9874", \
                        "0.31013, 0.32756, 0.36041, 0.42046, 0.57066, 0.96936, 2.0320", \
                        "0.41780, 0.43524, 0.46763, 0.52759, 0.67764, 1.0763, 2.1390", \
                        "0.68243, 0.69967, 0.73165, 0.79131, 0.94107, 1.3397, 2.4026", \
                        "1.3210, 1.3378, 1.3693, 1.4286, 1.5779, 1.9761, 3.0390");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.1884, 1.1963, 1.2132, 1.2464, 1.3138, 1.4691, 1.8730", \
                        "1.1916, 1.1995, 1.2164, 1.2497, 1.3171, 1.4725, 1.8764", \
                        "1.2026, 1.2105, 1.2276, 1.2608, 1.3281, 1.4836, 1.8872", \
                        "1.2377, 1.2455, 1.2624, 1.2955, 1.3629, 1.5184, 1.9222", \
                        "1.3353, 1.3431, 1.3599, 1.3930, 1.4601, 1.6151, 2.0188", \
                        "1.5771, 1.5850, 1.6018, 1.6350, 1.7022, 1.8574, 2.2606", \
                        "2.1504, 2.1583, 2.1751, 2.2084, 2.2760, 2.4316, 2.8348");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.080050, 0.087231, 0.10203, 0.16073, 0.36679, 0.93729, 2.4625", \
                        "0.079548, 0.086872, 0.10190, 0.16095, 0.36679, 0.93735, 2.4627", \
                        "0.079612, 0.086809, 0.10177, 0.16091, 0.36672, 0.93719, 2.4628", \
                        "0.079466, 0.086368, 0.10170, 0.16068, 0.36693, 0.93725, 2.4627", \
                        "0.078573, 0.085873, 0.10116, 0.16064, 0.36696, 0.93728, 2.4628", \
                        "0.076851, 0.084444, 0.10041, 0.16051, 0.36683, 0.93738, 2.4629", \
                        "0.076114, 0.083465, 0.10001, 0.16071, 0.36671, 0.93760, 2.4628");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033909, 0.039015, 0.050820, 0.078620, 0.14889, 0.34317, 0.88326", \
                        "0.033899, 0.038996, 0.050891, 0.078667, 0.14896, 0.34320, 0.88339", \
                        "0.033908, 0.039030, 0.050875, 0.078642, 0.14885, 0.34319, 0.88301", \
                        "0.033918, 0.039032, 0.050826, 0.078683, 0.14886, 0.34317, 0.88316", \
                        "0.033917, 0.038981, 0.050860, 0.078675, 0.14896, 0.34321, 0.88321", \
                        "0.033908, 0.038989, 0.050835, 0.078690, 0.14895, 0.34314, 0.88339", \
                        "0.033919, 0.039037, 0.050842, 0.078672, 0.14892, 0.34317, 0.88359");
                }
            }
        }
    }
}
