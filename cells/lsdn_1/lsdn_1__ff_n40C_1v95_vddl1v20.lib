/* gatelabs standard cells at ff_n40C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_n40C_1v95_vddl1v20") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v20";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.0035744;
        leakage_power () {
            value : 0.0028883;
            when : "!A";
        }
        leakage_power () {
            value : 0.0042605;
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
            capacitance : 0.0018789;
            rise_capacitance : 0.0018789;
            fall_capacitance : 0.0018788;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.038132;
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
                    values ("0.087632, 0.10990, 0.16805, 0.32077, 0.72779, 1.8148, 4.7178", \
                        "0.091225, 0.11390, 0.17230, 0.32538, 0.73245, 1.8194, 4.7224", \
                        "0.099996, 0.12268, 0.18144, 0.33505, 0.74233, 1.8293, 4.7321", \
                        "0.11196, 0.13454, 0.19314, 0.34725, 0.75513, 1.8422, 4.7450", \
                        "0.11981, 0.14266, 0.20223, 0.35701, 0.76536, 1.8527, 4.7556", \
                        "0.11212, 0.13480, 0.19375, 0.34909, 0.75911, 1.8469, 4.7500", \
                        "0.047589, 0.070171, 0.12872, 0.28330, 0.69343, 1.7833, 4.6866");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19852, 0.20930, 0.23240, 0.28234, 0.40178, 0.71532, 1.5527", \
                        "0.20362, 0.21438, 0.23749, 0.28742, 0.40685, 0.72041, 1.5578", \
                        "0.22173, 0.23244, 0.25543, 0.30538, 0.42480, 0.73835, 1.5758", \
                        "0.26905, 0.27977, 0.30280, 0.35276, 0.47214, 0.78574, 1.6232", \
                        "0.38200, 0.39266, 0.41578, 0.46584, 0.58527, 0.89888, 1.7362", \
                        "0.64576, 0.65649, 0.67970, 0.72992, 0.84955, 1.1631, 2.0005", \
                        "1.2574, 1.2685, 1.2922, 1.3428, 1.4626, 1.7762, 2.6135");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066852, 0.098774, 0.18315, 0.40935, 1.0133, 2.6262, 6.9332", \
                        "0.067172, 0.098664, 0.18322, 0.40930, 1.0133, 2.6262, 6.9332", \
                        "0.067138, 0.098814, 0.18326, 0.40927, 1.0133, 2.6262, 6.9331", \
                        "0.068263, 0.099521, 0.18317, 0.40933, 1.0133, 2.6262, 6.9332", \
                        "0.069637, 0.10135, 0.18593, 0.41055, 1.0133, 2.6261, 6.9331", \
                        "0.070116, 0.10160, 0.18639, 0.41311, 1.0152, 2.6262, 6.9331", \
                        "0.074213, 0.10397, 0.18727, 0.41322, 1.0180, 2.6284, 6.9332");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038175, 0.046689, 0.068025, 0.12283, 0.27553, 0.69903, 1.8367", \
                        "0.038107, 0.046746, 0.068003, 0.12283, 0.27558, 0.69900, 1.8369", \
                        "0.038182, 0.046749, 0.068059, 0.12283, 0.27558, 0.69901, 1.8368", \
                        "0.038210, 0.046763, 0.068073, 0.12283, 0.27558, 0.69908, 1.8369", \
                        "0.038320, 0.046890, 0.068104, 0.12285, 0.27558, 0.69908, 1.8368", \
                        "0.038603, 0.047172, 0.068344, 0.12291, 0.27553, 0.69908, 1.8366", \
                        "0.041838, 0.049808, 0.070044, 0.12370, 0.27573, 0.69904, 1.8368");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0021874, 0.0028128, 0.0044372, 0.0087249, 0.020167, 0.050556, 0.12681", \
                        "0.0021528, 0.0027822, 0.0044205, 0.0087196, 0.020164, 0.050555, 0.12682", \
                        "0.0021054, 0.0027377, 0.0043822, 0.0087021, 0.020154, 0.050547, 0.12685", \
                        "0.0020428, 0.0026722, 0.0043208, 0.0086565, 0.020129, 0.050533, 0.12695", \
                        "0.0019552, 0.0025874, 0.0042367, 0.0085747, 0.020065, 0.050505, 0.12723", \
                        "0.0018697, 0.0024902, 0.0041287, 0.0084673, 0.019969, 0.050487, 0.12793", \
                        "0.0017826, 0.0024005, 0.0040355, 0.0083649, 0.019867, 0.050460, 0.12927");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0060002, 0.0054428, 0.0038816, -0.00039197, -0.011848, -0.042432, -0.12408", \
                        "0.0058479, 0.0052876, 0.0037253, -0.00054769, -0.012013, -0.042556, -0.12420", \
                        "0.0057238, 0.0051653, 0.0035976, -0.00067427, -0.012128, -0.042754, -0.12431", \
                        "0.0056406, 0.0050775, 0.0035143, -0.00076123, -0.012210, -0.042803, -0.12444", \
                        "0.0055722, 0.0050051, 0.0034418, -0.00081521, -0.012259, -0.042846, -0.12449", \
                        "0.0054974, 0.0049274, 0.0033662, -0.00087632, -0.012308, -0.042885, -0.12453", \
                        "0.0054234, 0.0048490, 0.0032878, -0.00094688, -0.012358, -0.042920, -0.12457");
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
                    values ("0.087632, 0.10990, 0.16805, 0.32077, 0.72779, 1.8148, 4.7178", \
                        "0.091225, 0.11390, 0.17230, 0.32538, 0.73245, 1.8194, 4.7224", \
                        "0.099996, 0.12268, 0.18144, 0.33505, 0.74233, 1.8293, 4.7321", \
                        "0.11196, 0.13454, 0.19314, 0.34725, 0.75513, 1.8422, 4.7450", \
                        "0.11981, 0.14266, 0.20223, 0.35701, 0.76536, 1.8527, 4.7556", \
                        "0.11212, 0.13480, 0.19375, 0.34909, 0.75911, 1.8469, 4.7500", \
                        "0.047589, 0.070171, 0.12872, 0.28330, 0.69343, 1.7833, 4.6866");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19852, 0.20930, 0.23240, 0.28234, 0.40178, 0.71532, 1.5527", \
                        "0.20362, 0.21438, 0.23749, 0.28742, 0.40685, 0.72041, 1.5578", \
                        "0.22173, 0.23244, 0.25543, 0.30538, 0.42480, 0.73835, 1.5758", \
                        "0.26905, 0.27977, 0.30280, 0.35276, 0.47214, 0.78574, 1.6232", \
                        "0.38200, 0.39266, 0.41578, 0.46584, 0.58527, 0.89888, 1.7362", \
                        "0.64576, 0.65649, 0.67970, 0.72992, 0.84955, 1.1631, 2.0005", \
                        "1.2574, 1.2685, 1.2922, 1.3428, 1.4626, 1.7762, 2.6135");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066852, 0.098774, 0.18315, 0.40935, 1.0133, 2.6262, 6.9332", \
                        "0.067172, 0.098664, 0.18322, 0.40930, 1.0133, 2.6262, 6.9332", \
                        "0.067138, 0.098814, 0.18326, 0.40927, 1.0133, 2.6262, 6.9331", \
                        "0.068263, 0.099521, 0.18317, 0.40933, 1.0133, 2.6262, 6.9332", \
                        "0.069637, 0.10135, 0.18593, 0.41055, 1.0133, 2.6261, 6.9331", \
                        "0.070116, 0.10160, 0.18639, 0.41311, 1.0152, 2.6262, 6.9331", \
                        "0.074213, 0.10397, 0.18727, 0.41322, 1.0180, 2.6284, 6.9332");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038175, 0.046689, 0.068025, 0.12283, 0.27553, 0.69903, 1.8367", \
                        "0.038107, 0.046746, 0.068003, 0.12283, 0.27558, 0.69900, 1.8369", \
                        "0.038182, 0.046749, 0.068059, 0.12283, 0.27558, 0.69901, 1.8368", \
                        "0.038210, 0.046763, 0.068073, 0.12283, 0.27558, 0.69908, 1.8369", \
                        "0.038320, 0.046890, 0.068104, 0.12285, 0.27558, 0.69908, 1.8368", \
                        "0.038603, 0.047172, 0.068344, 0.12291, 0.27553, 0.69908, 1.8366", \
                        "0.041838, 0.049808, 0.070044, 0.12370, 0.27573, 0.69904, 1.8368");
                }
            }
        }
    }
}
