/* gatelabs standard cells at ss_027C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_027C_1v60_vddl1v00") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.012575;
        leakage_power () {
            value : 0.012790;
            when : "!A";
        }
        leakage_power () {
            value : 0.012361;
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
            capacitance : 0.0042060;
            rise_capacitance : 0.0042063;
            fall_capacitance : 0.0042057;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.068544;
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
                    values ("0.31465, 0.33510, 0.37758, 0.47163, 0.71464, 1.3581, 3.0742", \
                        "0.32249, 0.34307, 0.38542, 0.47950, 0.72252, 1.3661, 3.0821", \
                        "0.34120, 0.36154, 0.40393, 0.49798, 0.74104, 1.3846, 3.1007", \
                        "0.38569, 0.40607, 0.44840, 0.54230, 0.78540, 1.4291, 3.1452", \
                        "0.49266, 0.51306, 0.55512, 0.64882, 0.89173, 1.5355, 3.2519", \
                        "0.75187, 0.77200, 0.81360, 0.90688, 1.1496, 1.7935, 3.5103", \
                        "1.3824, 1.4021, 1.4434, 1.5364, 1.7787, 2.4225, 4.1397");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("2.3998, 2.4112, 2.4352, 2.4820, 2.5758, 2.7884, 3.3387", \
                        "2.4006, 2.4119, 2.4360, 2.4828, 2.5766, 2.7891, 3.3400", \
                        "2.4066, 2.4178, 2.4420, 2.4888, 2.5828, 2.7956, 3.3460", \
                        "2.4341, 2.4454, 2.4689, 2.5157, 2.6091, 2.8219, 3.3725", \
                        "2.5240, 2.5353, 2.5591, 2.6059, 2.6990, 2.9104, 3.4608", \
                        "2.7644, 2.7758, 2.7996, 2.8463, 2.9397, 3.1518, 3.7011", \
                        "3.3499, 3.3612, 3.3851, 3.4319, 3.5255, 3.7383, 4.2880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.089772, 0.10088, 0.13284, 0.24282, 0.57028, 1.4561, 3.8240", \
                        "0.089649, 0.10074, 0.13296, 0.24280, 0.57028, 1.4560, 3.8240", \
                        "0.089321, 0.10053, 0.13278, 0.24275, 0.57034, 1.4561, 3.8241", \
                        "0.089461, 0.10054, 0.13257, 0.24274, 0.57018, 1.4560, 3.8240", \
                        "0.089161, 0.10014, 0.13243, 0.24274, 0.57037, 1.4561, 3.8241", \
                        "0.087620, 0.099041, 0.13196, 0.24251, 0.57028, 1.4561, 3.8242", \
                        "0.086870, 0.098495, 0.13180, 0.24254, 0.57047, 1.4563, 3.8242");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050923, 0.057861, 0.073607, 0.11128, 0.20559, 0.46608, 1.1942", \
                        "0.051030, 0.057684, 0.073696, 0.11128, 0.20560, 0.46624, 1.1943", \
                        "0.051040, 0.057805, 0.073770, 0.11126, 0.20555, 0.46611, 1.1942", \
                        "0.051079, 0.057679, 0.073720, 0.11134, 0.20561, 0.46618, 1.1943", \
                        "0.050830, 0.057695, 0.073722, 0.11135, 0.20556, 0.46627, 1.1942", \
                        "0.050850, 0.057577, 0.073785, 0.11131, 0.20562, 0.46629, 1.1940", \
                        "0.050909, 0.057627, 0.073647, 0.11134, 0.20562, 0.46612, 1.1938");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027312, 0.028375, 0.031271, 0.039017, 0.059534, 0.11399, 0.25893", \
                        "0.027197, 0.028260, 0.031158, 0.038907, 0.059425, 0.11388, 0.25883", \
                        "0.027065, 0.028127, 0.031023, 0.038769, 0.059290, 0.11375, 0.25870", \
                        "0.027056, 0.028120, 0.031013, 0.038751, 0.059275, 0.11374, 0.25870", \
                        "0.027537, 0.028601, 0.031493, 0.039222, 0.059728, 0.11421, 0.25919", \
                        "0.029834, 0.030884, 0.033763, 0.041456, 0.061937, 0.11645, 0.26148", \
                        "0.038131, 0.039180, 0.042041, 0.049703, 0.070142, 0.12463, 0.26974");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052221, 0.051212, 0.048474, 0.041024, 0.020831, -0.033478, -0.17865", \
                        "0.051810, 0.050805, 0.048072, 0.040622, 0.020427, -0.033887, -0.17902", \
                        "0.051090, 0.050087, 0.047353, 0.039906, 0.019714, -0.034592, -0.17973", \
                        "0.050076, 0.049069, 0.046329, 0.038876, 0.018665, -0.035638, -0.18079", \
                        "0.048990, 0.047981, 0.045239, 0.037782, 0.017569, -0.036751, -0.18192", \
                        "0.048065, 0.047054, 0.044310, 0.036841, 0.016623, -0.037678, -0.18283", \
                        "0.047305, 0.046290, 0.043546, 0.036081, 0.015870, -0.038412, -0.18354");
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
                    values ("0.31465, 0.33510, 0.37758, 0.47163, 0.71464, 1.3581, 3.0742", \
                        "0.32249, 0.34307, 0.38542, 0.47950, 0.72252, 1.3661, 3.0821", \
                        "0.34120, 0.36154, 0.40393, 0.49798, 0.74104, 1.3846, 3.1007", \
                        "0.38569, 0.40607, 0.44840, 0.54230, 0.78540, 1.4291, 3.1452", \
                        "0.49266, 0.51306, 0.55512, 0.64882, 0.89173, 1.5355, 3.2519", \
                        "0.75187, 0.77200, 0.81360, 0.90688, 1.1496, 1.7935, 3.5103", \
                        "1.3824, 1.4021, 1.4434, 1.5364, 1.7787, 2.4225, 4.1397");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("2.3998, 2.4112, 2.4352, 2.4820, 2.5758, 2.7884, 3.3387", \
                        "2.4006, 2.4119, 2.4360, 2.4828, 2.5766, 2.7891, 3.3400", \
                        "2.4066, 2.4178, 2.4420, 2.4888, 2.5828, 2.7956, 3.3460", \
                        "2.4341, 2.4454, 2.4689, 2.5157, 2.6091, 2.8219, 3.3725", \
                        "2.5240, 2.5353, 2.5591, 2.6059, 2.6990, 2.9104, 3.4608", \
                        "2.7644, 2.7758, 2.7996, 2.8463, 2.9397, 3.1518, 3.7011", \
                        "3.3499, 3.3612, 3.3851, 3.4319, 3.5255, 3.7383, 4.2880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.089772, 0.10088, 0.13284, 0.24282, 0.57028, 1.4561, 3.8240", \
                        "0.089649, 0.10074, 0.13296, 0.24280, 0.57028, 1.4560, 3.8240", \
                        "0.089321, 0.10053, 0.13278, 0.24275, 0.57034, 1.4561, 3.8241", \
                        "0.089461, 0.10054, 0.13257, 0.24274, 0.57018, 1.4560, 3.8240", \
                        "0.089161, 0.10014, 0.13243, 0.24274, 0.57037, 1.4561, 3.8241", \
                        "0.087620, 0.099041, 0.13196, 0.24251, 0.57028, 1.4561, 3.8242", \
                        "0.086870, 0.098495, 0.13180, 0.24254, 0.57047, 1.4563, 3.8242");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050923, 0.057861, 0.073607, 0.11128, 0.20559, 0.46608, 1.1942", \
                        "0.051030, 0.057684, 0.073696, 0.11128, 0.20560, 0.46624, 1.1943", \
                        "0.051040, 0.057805, 0.073770, 0.11126, 0.20555, 0.46611, 1.1942", \
                        "0.051079, 0.057679, 0.073720, 0.11134, 0.20561, 0.46618, 1.1943", \
                        "0.050830, 0.057695, 0.073722, 0.11135, 0.20556, 0.46627, 1.1942", \
                        "0.050850, 0.057577, 0.073785, 0.11131, 0.20562, 0.46629, 1.1940", \
                        "0.050909, 0.057627, 0.073647, 0.11134, 0.20562, 0.46612, 1.1938");
                }
            }
        }
    }
}
