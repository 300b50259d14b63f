/* gatelabs standard cells at tt_027C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_027C_1v80_vddl1v40") {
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0044955;
        leakage_power () {
            value : 0.0040379;
            when : "!A";
        }
        leakage_power () {
            value : 0.0049531;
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
            capacitance : 0.0019477;
            rise_capacitance : 0.0019471;
            fall_capacitance : 0.0019482;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.077585;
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
                    values ("0.072790, 0.085053, 0.11623, 0.19720, 0.41232, 0.98651, 2.5199", \
                        "0.077528, 0.089738, 0.12102, 0.20214, 0.41726, 0.99144, 2.5248", \
                        "0.088493, 0.10064, 0.13197, 0.21339, 0.42872, 1.0030, 2.5363", \
                        "0.10959, 0.12182, 0.15318, 0.23477, 0.45046, 1.0248, 2.5582", \
                        "0.13659, 0.14907, 0.18085, 0.26336, 0.47924, 1.0538, 2.5872", \
                        "0.16465, 0.17760, 0.20949, 0.29175, 0.50906, 1.0840, 2.6176", \
                        "0.16739, 0.18206, 0.21552, 0.29779, 0.51439, 1.0906, 2.6246");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11865, 0.12761, 0.14777, 0.19438, 0.31266, 0.62696, 1.4660", \
                        "0.12513, 0.13409, 0.15426, 0.20089, 0.31917, 0.63345, 1.4725", \
                        "0.14219, 0.15114, 0.17129, 0.21794, 0.33627, 0.65051, 1.4896", \
                        "0.18435, 0.19324, 0.21340, 0.26012, 0.37852, 0.69280, 1.5319", \
                        "0.28389, 0.29277, 0.31298, 0.35987, 0.47849, 0.79282, 1.6320", \
                        "0.50379, 0.51349, 0.53499, 0.58293, 0.70176, 1.0162, 1.8553", \
                        "0.93882, 0.95123, 0.97680, 1.0290, 1.1502, 1.4654, 2.3042");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036397, 0.051930, 0.093994, 0.20694, 0.50849, 1.3137, 3.4639", \
                        "0.036409, 0.051933, 0.094070, 0.20684, 0.50848, 1.3137, 3.4639", \
                        "0.036382, 0.051874, 0.093976, 0.20694, 0.50843, 1.3136, 3.4638", \
                        "0.037327, 0.052670, 0.094139, 0.20693, 0.50851, 1.3137, 3.4639", \
                        "0.039051, 0.054225, 0.095943, 0.20804, 0.50857, 1.3135, 3.4639", \
                        "0.042839, 0.056994, 0.097285, 0.20917, 0.51055, 1.3140, 3.4638", \
                        "0.053456, 0.065906, 0.10259, 0.21071, 0.51143, 1.3163, 3.4642");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027197, 0.035202, 0.055868, 0.11142, 0.26514, 0.68141, 1.7938", \
                        "0.027251, 0.035196, 0.055836, 0.11141, 0.26510, 0.68133, 1.7937", \
                        "0.027194, 0.035246, 0.055878, 0.11140, 0.26510, 0.68126, 1.7940", \
                        "0.027325, 0.035292, 0.055935, 0.11144, 0.26512, 0.68139, 1.7940", \
                        "0.027546, 0.035519, 0.056104, 0.11147, 0.26512, 0.68139, 1.7937", \
                        "0.032249, 0.039882, 0.059730, 0.11326, 0.26533, 0.68132, 1.7940", \
                        "0.046037, 0.053606, 0.072059, 0.12250, 0.27021, 0.68260, 1.7940");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0038034, 0.0046791, 0.0069205, 0.012781, 0.028363, 0.069976, 0.18107", \
                        "0.0037458, 0.0046183, 0.0068663, 0.012742, 0.028326, 0.069934, 0.18103", \
                        "0.0036176, 0.0044857, 0.0067430, 0.012639, 0.028241, 0.069842, 0.18095", \
                        "0.0034479, 0.0043060, 0.0065661, 0.012478, 0.028104, 0.069729, 0.18082", \
                        "0.0032633, 0.0041217, 0.0063614, 0.012280, 0.027935, 0.069582, 0.18069", \
                        "0.0031048, 0.0039632, 0.0062000, 0.012113, 0.027781, 0.069455, 0.18058", \
                        "0.0030104, 0.0038544, 0.0060831, 0.011987, 0.027647, 0.069342, 0.18050");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0077599, 0.0070176, 0.0049262, -0.00085378, -0.016423, -0.058038, -0.16917", \
                        "0.0076181, 0.0068742, 0.0047841, -0.00099341, -0.016571, -0.058171, -0.16931", \
                        "0.0074625, 0.0067184, 0.0046269, -0.0011469, -0.016733, -0.058311, -0.16946", \
                        "0.0073283, 0.0065797, 0.0044702, -0.0012777, -0.016843, -0.058457, -0.16958", \
                        "0.0071870, 0.0064258, 0.0043320, -0.0014088, -0.016937, -0.058534, -0.16966", \
                        "0.0070558, 0.0062861, 0.0041879, -0.0015405, -0.017033, -0.058605, -0.16972", \
                        "0.0069611, 0.0061831, 0.0040722, -0.0016593, -0.017132, -0.058671, -0.16977");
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
                    values ("0.072790, 0.085053, 0.11623, 0.19720, 0.41232, 0.98651, 2.5199", \
                        "0.077528, 0.089738, 0.12102, 0.20214, 0.41726, 0.99144, 2.5248", \
                        "0.088493, 0.10064, 0.13197, 0.21339, 0.42872, 1.0030, 2.5363", \
                        "0.10959, 0.12182, 0.15318, 0.23477, 0.45046, 1.0248, 2.5582", \
                        "0.13659, 0.14907, 0.18085, 0.26336, 0.47924, 1.0538, 2.5872", \
                        "0.16465, 0.17760, 0.20949, 0.29175, 0.50906, 1.0840, 2.6176", \
                        "0.16739, 0.18206, 0.21552, 0.29779, 0.51439, 1.0906, 2.6246");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11865, 0.12761, 0.14777, 0.19438, 0.31266, 0.62696, 1.4660", \
                        "0.12513, 0.13409, 0.15426, 0.20089, 0.31917, 0.63345, 1.4725", \
                        "0.14219, 0.15114, 0.17129, 0.21794, 0.33627, 0.65051, 1.4896", \
                        "0.18435, 0.19324, 0.21340, 0.26012, 0.37852, 0.69280, 1.5319", \
                        "0.28389, 0.29277, 0.31298, 0.35987, 0.47849, 0.79282, 1.6320", \
                        "0.50379, 0.51349, 0.53499, 0.58293, 0.70176, 1.0162, 1.8553", \
                        "0.93882, 0.95123, 0.97680, 1.0290, 1.1502, 1.4654, 2.3042");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036397, 0.051930, 0.093994, 0.20694, 0.50849, 1.3137, 3.4639", \
                        "0.036409, 0.051933, 0.094070, 0.20684, 0.50848, 1.3137, 3.4639", \
                        "0.036382, 0.051874, 0.093976, 0.20694, 0.50843, 1.3136, 3.4638", \
                        "0.037327, 0.052670, 0.094139, 0.20693, 0.50851, 1.3137, 3.4639", \
                        "0.039051, 0.054225, 0.095943, 0.20804, 0.50857, 1.3135, 3.4639", \
                        "0.042839, 0.056994, 0.097285, 0.20917, 0.51055, 1.3140, 3.4638", \
                        "0.053456, 0.065906, 0.10259, 0.21071, 0.51143, 1.3163, 3.4642");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027197, 0.035202, 0.055868, 0.11142, 0.26514, 0.68141, 1.7938", \
                        "0.027251, 0.035196, 0.055836, 0.11141, 0.26510, 0.68133, 1.7937", \
                        "0.027194, 0.035246, 0.055878, 0.11140, 0.26510, 0.68126, 1.7940", \
                        "0.027325, 0.035292, 0.055935, 0.11144, 0.26512, 0.68139, 1.7940", \
                        "0.027546, 0.035519, 0.056104, 0.11147, 0.26512, 0.68139, 1.7937", \
                        "0.032249, 0.039882, 0.059730, 0.11326, 0.26533, 0.68132, 1.7940", \
                        "0.046037, 0.053606, 0.072059, 0.12250, 0.27021, 0.68260, 1.7940");
                }
            }
        }
    }
}
