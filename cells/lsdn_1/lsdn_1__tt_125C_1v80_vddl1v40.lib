/* gatelabs standard cells at tt_125C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_125C_1v80_vddl1v40") {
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
    operating_conditions ("tt_125C_1v80_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v40";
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
        cell_leakage_power : 0.060240;
        leakage_power () {
            value : 0.076932;
            when : "!A";
        }
        leakage_power () {
            value : 0.043548;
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
            capacitance : 0.0019969;
            rise_capacitance : 0.0019972;
            fall_capacitance : 0.0019966;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.092453;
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
                    values ("0.069349, 0.079354, 0.10444, 0.16928, 0.34148, 0.80090, 2.0276", \
                        "0.073650, 0.083666, 0.10881, 0.17372, 0.34593, 0.80536, 2.0321", \
                        "0.083559, 0.093520, 0.11874, 0.18398, 0.35625, 0.81573, 2.0425", \
                        "0.10077, 0.11100, 0.13637, 0.20169, 0.37429, 0.83385, 2.0607", \
                        "0.11952, 0.12999, 0.15592, 0.22202, 0.39495, 0.85465, 2.0815", \
                        "0.12753, 0.13901, 0.16589, 0.23214, 0.40576, 0.86604, 2.0929", \
                        "0.083486, 0.097918, 0.12841, 0.19637, 0.36983, 0.83049, 2.0582");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10013, 0.10905, 0.12975, 0.17918, 0.30658, 0.64563, 1.5510", \
                        "0.10640, 0.11532, 0.13605, 0.18550, 0.31293, 0.65198, 1.5574", \
                        "0.12207, 0.13096, 0.15168, 0.20120, 0.32865, 0.66771, 1.5731", \
                        "0.15987, 0.16874, 0.18950, 0.23918, 0.36680, 0.70593, 1.6113", \
                        "0.24592, 0.25499, 0.27604, 0.32602, 0.45387, 0.79318, 1.6986", \
                        "0.40744, 0.41785, 0.44122, 0.49375, 0.62299, 0.96234, 1.8678", \
                        "0.70234, 0.71555, 0.74324, 0.80034, 0.93177, 1.2733, 2.1785");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035414, 0.048073, 0.082285, 0.17505, 0.42280, 1.0849, 2.8531", \
                        "0.035549, 0.048062, 0.082287, 0.17504, 0.42283, 1.0850, 2.8529", \
                        "0.035527, 0.048146, 0.082322, 0.17488, 0.42265, 1.0850, 2.8532", \
                        "0.036912, 0.049154, 0.082826, 0.17498, 0.42287, 1.0848, 2.8532", \
                        "0.039458, 0.051268, 0.084543, 0.17614, 0.42328, 1.0848, 2.8533", \
                        "0.045910, 0.056753, 0.087680, 0.17727, 0.42457, 1.0856, 2.8532", \
                        "0.061876, 0.071325, 0.098276, 0.18162, 0.42539, 1.0873, 2.8538");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030616, 0.039281, 0.061984, 0.12379, 0.29364, 0.75129, 1.9744", \
                        "0.030649, 0.039255, 0.061956, 0.12378, 0.29366, 0.75140, 1.9743", \
                        "0.030611, 0.039265, 0.061984, 0.12374, 0.29365, 0.75145, 1.9744", \
                        "0.030720, 0.039372, 0.062026, 0.12374, 0.29366, 0.75150, 1.9744", \
                        "0.032440, 0.040737, 0.062820, 0.12398, 0.29355, 0.75149, 1.9746", \
                        "0.039980, 0.048093, 0.069706, 0.12918, 0.29547, 0.75135, 1.9746", \
                        "0.055426, 0.063491, 0.083539, 0.13871, 0.30050, 0.75440, 1.9748");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0038216, 0.0046932, 0.0069316, 0.012789, 0.028376, 0.069990, 0.18110", \
                        "0.0037406, 0.0046112, 0.0068553, 0.012721, 0.028310, 0.069924, 0.18103", \
                        "0.0035831, 0.0044493, 0.0067028, 0.012590, 0.028194, 0.069812, 0.18092", \
                        "0.0033937, 0.0042549, 0.0065104, 0.012416, 0.028041, 0.069670, 0.18078", \
                        "0.0032435, 0.0040944, 0.0063452, 0.012259, 0.027906, 0.069555, 0.18068", \
                        "0.0032121, 0.0040563, 0.0062920, 0.012202, 0.027860, 0.069531, 0.18067", \
                        "0.0034188, 0.0042528, 0.0064717, 0.012369, 0.028020, 0.069713, 0.18088");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0076420, 0.0068866, 0.0047797, -0.0010093, -0.016580, -0.058194, -0.16932", \
                        "0.0075401, 0.0067849, 0.0046796, -0.0011057, -0.016675, -0.058288, -0.16942", \
                        "0.0074160, 0.0066591, 0.0045546, -0.0012233, -0.016790, -0.058400, -0.16953", \
                        "0.0072859, 0.0065236, 0.0044226, -0.0013376, -0.016884, -0.058488, -0.16961", \
                        "0.0071673, 0.0063981, 0.0042991, -0.0014342, -0.016951, -0.058531, -0.16965", \
                        "0.0071528, 0.0063736, 0.0042664, -0.0014598, -0.016946, -0.058501, -0.16960", \
                        "0.0073802, 0.0065847, 0.0044584, -0.0012800, -0.016750, -0.058282, -0.16937");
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
                    values ("0.069349, 0.079354, 0.10444, 0.16928, 0.34148, 0.80090, 2.0276", \
                        "0.073650, 0.083666, 0.10881, 0.17372, 0.34593, 0.80536, 2.0321", \
                        "0.083559, 0.093520, 0.11874, 0.18398, 0.35625, 0.81573, 2.0425", \
                        "0.10077, 0.11100, 0.13637, 0.20169, 0.37429, 0.83385, 2.0607", \
                        "0.11952, 0.12999, 0.15592, 0.22202, 0.39495, 0.85465, 2.0815", \
                        "0.12753, 0.13901, 0.16589, 0.23214, 0.40576, 0.86604, 2.0929", \
                        "0.083486, 0.097918, 0.12841, 0.19637, 0.36983, 0.83049, 2.0582");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10013, 0.10905, 0.12975, 0.17918, 0.30658, 0.64563, 1.5510", \
                        "0.10640, 0.11532, 0.13605, 0.18550, 0.31293, 0.65198, 1.5574", \
                        "0.12207, 0.13096, 0.15168, 0.20120, 0.32865, 0.66771, 1.5731", \
                        "0.15987, 0.16874, 0.18950, 0.23918, 0.36680, 0.70593, 1.6113", \
                        "0.24592, 0.25499, 0.27604, 0.32602, 0.45387, 0.79318, 1.6986", \
                        "0.40744, 0.41785, 0.44122, 0.49375, 0.62299, 0.96234, 1.8678", \
                        "0.70234, 0.71555, 0.74324, 0.80034, 0.93177, 1.2733, 2.1785");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035414, 0.048073, 0.082285, 0.17505, 0.42280, 1.0849, 2.8531", \
                        "0.035549, 0.048062, 0.082287, 0.17504, 0.42283, 1.0850, 2.8529", \
                        "0.035527, 0.048146, 0.082322, 0.17488, 0.42265, 1.0850, 2.8532", \
                        "0.036912, 0.049154, 0.082826, 0.17498, 0.42287, 1.0848, 2.8532", \
                        "0.039458, 0.051268, 0.084543, 0.17614, 0.42328, 1.0848, 2.8533", \
                        "0.045910, 0.056753, 0.087680, 0.17727, 0.42457, 1.0856, 2.8532", \
                        "0.061876, 0.071325, 0.098276, 0.18162, 0.42539, 1.0873, 2.8538");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030616, 0.039281, 0.061984, 0.12379, 0.29364, 0.75129, 1.9744", \
                        "0.030649, 0.039255, 0.061956, 0.12378, 0.29366, 0.75140, 1.9743", \
                        "0.030611, 0.039265, 0.061984, 0.12374, 0.29365, 0.75145, 1.9744", \
                        "0.030720, 0.039372, 0.062026, 0.12374, 0.29366, 0.75150, 1.9744", \
                        "0.032440, 0.040737, 0.062820, 0.12398, 0.29355, 0.75149, 1.9746", \
                        "0.039980, 0.048093, 0.069706, 0.12918, 0.29547, 0.75135, 1.9746", \
                        "0.055426, 0.063491, 0.083539, 0.13871, 0.30050, 0.75440, 1.9748");
                }
            }
        }
    }
}
