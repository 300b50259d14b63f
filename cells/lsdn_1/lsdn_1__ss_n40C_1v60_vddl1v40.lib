/* gatelabs standard cells at ss_n40C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_n40C_1v60_vddl1v40") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.0040637;
        leakage_power () {
            value : 0.0039749;
            when : "!A";
        }
        leakage_power () {
            value : 0.0041525;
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
            capacitance : 0.0018845;
            rise_capacitance : 0.0018838;
            fall_capacitance : 0.0018851;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.041005;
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
                    values ("0.12284, 0.14582, 0.20538, 0.36139, 0.77610, 1.8831, 4.8393", \
                        "0.12898, 0.15193, 0.21163, 0.36776, 0.78247, 1.8894, 4.8455", \
                        "0.14281, 0.16576, 0.22556, 0.38216, 0.79705, 1.9039, 4.8600", \
                        "0.17564, 0.19856, 0.25826, 0.41524, 0.83075, 1.9378, 4.8938", \
                        "0.24202, 0.26487, 0.32448, 0.48156, 0.89757, 2.0051, 4.9612", \
                        "0.35513, 0.37819, 0.43829, 0.59615, 1.0122, 2.1203, 5.0766", \
                        "0.55163, 0.57497, 0.63488, 0.79236, 1.2102, 2.3183, 5.2749");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20376, 0.21543, 0.24147, 0.30121, 0.45155, 0.85089, 1.9172", \
                        "0.21076, 0.22242, 0.24855, 0.30825, 0.45860, 0.85795, 1.9243", \
                        "0.22891, 0.24053, 0.26671, 0.32645, 0.47674, 0.87609, 1.9424", \
                        "0.27428, 0.28588, 0.31204, 0.37184, 0.52220, 0.92145, 1.9877", \
                        "0.38236, 0.39394, 0.42007, 0.47996, 0.63045, 1.0297, 2.0959", \
                        "0.63452, 0.64607, 0.67222, 0.73226, 0.88295, 1.2824, 2.3486", \
                        "1.2085, 1.2210, 1.2484, 1.3092, 1.4601, 1.8596, 2.9257");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067648, 0.097089, 0.17569, 0.38602, 0.94773, 2.4477, 6.4533", \
                        "0.067636, 0.097058, 0.17580, 0.38604, 0.94773, 2.4477, 6.4532", \
                        "0.067768, 0.097096, 0.17576, 0.38605, 0.94769, 2.4477, 6.4533", \
                        "0.067785, 0.097034, 0.17567, 0.38598, 0.94774, 2.4477, 6.4533", \
                        "0.068754, 0.097885, 0.17581, 0.38609, 0.94770, 2.4477, 6.4533", \
                        "0.070808, 0.099839, 0.17834, 0.38772, 0.94771, 2.4477, 6.4533", \
                        "0.075220, 0.10305, 0.17994, 0.38962, 0.95051, 2.4480, 6.4533");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038657, 0.048612, 0.074445, 0.14367, 0.33691, 0.86296, 2.2697", \
                        "0.038616, 0.048690, 0.074403, 0.14367, 0.33692, 0.86302, 2.2700", \
                        "0.038615, 0.048616, 0.074413, 0.14366, 0.33693, 0.86297, 2.2700", \
                        "0.038609, 0.048633, 0.074427, 0.14366, 0.33694, 0.86302, 2.2699", \
                        "0.038761, 0.048780, 0.074503, 0.14369, 0.33692, 0.86300, 2.2700", \
                        "0.039079, 0.049052, 0.074699, 0.14375, 0.33693, 0.86296, 2.2700", \
                        "0.044686, 0.054225, 0.078592, 0.14554, 0.33717, 0.86298, 2.2697");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0039112, 0.0047680, 0.0069952, 0.012860, 0.028450, 0.069987, 0.17768", \
                        "0.0038790, 0.0047466, 0.0069760, 0.012853, 0.028437, 0.069978, 0.17767", \
                        "0.0038301, 0.0046916, 0.0069358, 0.012816, 0.028411, 0.069948, 0.17768", \
                        "0.0037376, 0.0045862, 0.0068278, 0.012733, 0.028352, 0.069903, 0.17766", \
                        "0.0036089, 0.0044596, 0.0066931, 0.012592, 0.028236, 0.069815, 0.17772", \
                        "0.0034866, 0.0043284, 0.0065575, 0.012453, 0.028112, 0.069725, 0.17800", \
                        "0.0033880, 0.0042251, 0.0064449, 0.012335, 0.027990, 0.069646, 0.17872");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0072880, 0.0065211, 0.0043976, -0.0014052, -0.016987, -0.058607, -0.16974", \
                        "0.0072063, 0.0064401, 0.0043194, -0.0014786, -0.017064, -0.058686, -0.16976", \
                        "0.0071006, 0.0063343, 0.0042166, -0.0015815, -0.017167, -0.058794, -0.16996", \
                        "0.0070036, 0.0062349, 0.0041135, -0.0016724, -0.017258, -0.058897, -0.17001", \
                        "0.0069192, 0.0061461, 0.0040311, -0.0017559, -0.017320, -0.058956, -0.17009", \
                        "0.0068209, 0.0060409, 0.0039167, -0.0018463, -0.017383, -0.058990, -0.17013", \
                        "0.0067339, 0.0059473, 0.0038184, -0.0019412, -0.017456, -0.059038, -0.17016");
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
                    values ("0.12284, 0.14582, 0.20538, 0.36139, 0.77610, 1.8831, 4.8393", \
                        "0.12898, 0.15193, 0.21163, 0.36776, 0.78247, 1.8894, 4.8455", \
                        "0.14281, 0.16576, 0.22556, 0.38216, 0.79705, 1.9039, 4.8600", \
                        "0.17564, 0.19856, 0.25826, 0.41524, 0.83075, 1.9378, 4.8938", \
                        "0.24202, 0.26487, 0.32448, 0.48156, 0.89757, 2.0051, 4.9612", \
                        "0.35513, 0.37819, 0.43829, 0.59615, 1.0122, 2.1203, 5.0766", \
                        "0.55163, 0.57497, 0.63488, 0.79236, 1.2102, 2.3183, 5.2749");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20376, 0.21543, 0.24147, 0.30121, 0.45155, 0.85089, 1.9172", \
                        "0.21076, 0.22242, 0.24855, 0.30825, 0.45860, 0.85795, 1.9243", \
                        "0.22891, 0.24053, 0.26671, 0.32645, 0.47674, 0.87609, 1.9424", \
                        "0.27428, 0.28588, 0.31204, 0.37184, 0.52220, 0.92145, 1.9877", \
                        "0.38236, 0.39394, 0.42007, 0.47996, 0.63045, 1.0297, 2.0959", \
                        "0.63452, 0.64607, 0.67222, 0.73226, 0.88295, 1.2824, 2.3486", \
                        "1.2085, 1.2210, 1.2484, 1.3092, 1.4601, 1.8596, 2.9257");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067648, 0.097089, 0.17569, 0.38602, 0.94773, 2.4477, 6.4533", \
                        "0.067636, 0.097058, 0.17580, 0.38604, 0.94773, 2.4477, 6.4532", \
                        "0.067768, 0.097096, 0.17576, 0.38605, 0.94769, 2.4477, 6.4533", \
                        "0.067785, 0.097034, 0.17567, 0.38598, 0.94774, 2.4477, 6.4533", \
                        "0.068754, 0.097885, 0.17581, 0.38609, 0.94770, 2.4477, 6.4533", \
                        "0.070808, 0.099839, 0.17834, 0.38772, 0.94771, 2.4477, 6.4533", \
                        "0.075220, 0.10305, 0.17994, 0.38962, 0.95051, 2.4480, 6.4533");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038657, 0.048612, 0.074445, 0.14367, 0.33691, 0.86296, 2.2697", \
                        "0.038616, 0.048690, 0.074403, 0.14367, 0.33692, 0.86302, 2.2700", \
                        "0.038615, 0.048616, 0.074413, 0.14366, 0.33693, 0.86297, 2.2700", \
                        "0.038609, 0.048633, 0.074427, 0.14366, 0.33694, 0.86302, 2.2699", \
                        "0.038761, 0.048780, 0.074503, 0.14369, 0.33692, 0.86300, 2.2700", \
                        "0.039079, 0.049052, 0.074699, 0.14375, 0.33693, 0.86296, 2.2700", \
                        "0.044686, 0.054225, 0.078592, 0.14554, 0.33717, 0.86298, 2.2697");
                }
            }
        }
    }
}
