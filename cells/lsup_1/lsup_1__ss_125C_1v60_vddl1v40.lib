/* gatelabs standard cells at ss_125C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_125C_1v60_vddl1v40") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v40";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.11717;
        leakage_power () {
            value : 0.11521;
            when : "!A";
        }
        leakage_power () {
            value : 0.11912;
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
            capacitance : 0.0045528;
            rise_capacitance : 0.0045534;
            fall_capacitance : 0.0045522;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.089026;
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
                    values ("0.080025, 0.091890, 0.12147, 0.19398, 0.38073, 0.87604, 2.1980", \
                        "0.086143, 0.098009, 0.12757, 0.20008, 0.38689, 0.88220, 2.2041", \
                        "0.10060, 0.11237, 0.14183, 0.21449, 0.40143, 0.89686, 2.2188", \
                        "0.13432, 0.14594, 0.17526, 0.24799, 0.43527, 0.93095, 2.2530", \
                        "0.20188, 0.21394, 0.24355, 0.31612, 0.50362, 0.99960, 2.3219", \
                        "0.32985, 0.34343, 0.37470, 0.44816, 0.63584, 1.1321, 2.4547", \
                        "0.59132, 0.60900, 0.64428, 0.71909, 0.90660, 1.4032, 2.7260");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.41623, 0.42844, 0.45410, 0.50373, 0.60170, 0.82275, 1.3931", \
                        "0.41739, 0.42962, 0.45529, 0.50488, 0.60285, 0.82396, 1.3943", \
                        "0.42647, 0.43868, 0.46435, 0.51391, 0.61185, 0.83294, 1.4034", \
                        "0.45751, 0.46978, 0.49536, 0.54493, 0.64288, 0.86390, 1.4344", \
                        "0.53813, 0.55040, 0.57597, 0.62547, 0.72337, 0.94451, 1.5149", \
                        "0.70116, 0.71336, 0.73893, 0.78841, 0.88627, 1.1073, 1.6778", \
                        "0.97528, 0.98754, 1.0132, 1.0630, 1.1612, 1.3830, 1.9532");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039004, 0.053359, 0.090175, 0.18716, 0.44792, 1.1496, 3.0255", \
                        "0.039029, 0.053354, 0.090287, 0.18697, 0.44794, 1.1496, 3.0255", \
                        "0.039081, 0.053386, 0.090256, 0.18720, 0.44797, 1.1495, 3.0255", \
                        "0.039373, 0.053478, 0.090356, 0.18715, 0.44793, 1.1496, 3.0256", \
                        "0.042805, 0.056225, 0.091542, 0.18703, 0.44800, 1.1496, 3.0254", \
                        "0.052587, 0.064463, 0.097145, 0.18950, 0.44852, 1.1496, 3.0253", \
                        "0.074144, 0.083522, 0.10957, 0.19388, 0.44960, 1.1504, 3.0257");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047524, 0.055240, 0.072554, 0.11222, 0.21023, 0.48082, 1.2377", \
                        "0.047531, 0.055285, 0.072643, 0.11225, 0.21027, 0.48096, 1.2377", \
                        "0.047557, 0.055279, 0.072597, 0.11223, 0.21028, 0.48091, 1.2377", \
                        "0.047592, 0.055214, 0.072678, 0.11228, 0.21032, 0.48091, 1.2375", \
                        "0.047533, 0.055210, 0.072615, 0.11229, 0.21032, 0.48079, 1.2375", \
                        "0.047560, 0.055209, 0.072710, 0.11230, 0.21029, 0.48096, 1.2377", \
                        "0.047824, 0.055595, 0.073002, 0.11285, 0.21128, 0.48170, 1.2378");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021076, 0.022213, 0.025199, 0.032945, 0.053356, 0.10776, 0.25288", \
                        "0.021006, 0.022152, 0.025137, 0.032903, 0.053315, 0.10770, 0.25283", \
                        "0.020999, 0.022134, 0.025115, 0.032876, 0.053320, 0.10772, 0.25285", \
                        "0.021280, 0.022402, 0.025361, 0.033134, 0.053618, 0.10805, 0.25319", \
                        "0.022814, 0.023915, 0.026851, 0.034601, 0.055110, 0.10959, 0.25477", \
                        "0.026977, 0.028043, 0.030931, 0.038647, 0.059144, 0.11367, 0.25889", \
                        "0.037028, 0.038037, 0.040832, 0.048457, 0.068896, 0.12343, 0.26870");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033377, 0.032354, 0.029641, 0.022230, 0.0020906, -0.052195, -0.19737", \
                        "0.032711, 0.031699, 0.028975, 0.021561, 0.0014094, -0.052896, -0.19804", \
                        "0.031924, 0.030904, 0.028170, 0.020759, 0.00060828, -0.053654, -0.19878", \
                        "0.031261, 0.030244, 0.027511, 0.020105, -0.000068982, -0.054348, -0.19945", \
                        "0.030861, 0.029837, 0.027102, 0.019688, -0.00048940, -0.054763, -0.19988", \
                        "0.031358, 0.030341, 0.027609, 0.020182, 0.0000013560, -0.054268, -0.19939", \
                        "0.032815, 0.031799, 0.029063, 0.021633, 0.0014523, -0.052812, -0.19792");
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
                    values ("0.080025, 0.091890, 0.12147, 0.19398, 0.38073, 0.87604, 2.1980", \
                        "0.086143, 0.098009, 0.12757, 0.20008, 0.38689, 0.88220, 2.2041", \
                        "0.10060, 0.11237, 0.14183, 0.21449, 0.40143, 0.89686, 2.2188", \
                        "0.13432, 0.14594, 0.17526, 0.24799, 0.43527, 0.93095, 2.2530", \
                        "0.20188, 0.21394, 0.24355, 0.31612, 0.50362, 0.99960, 2.3219", \
                        "0.32985, 0.34343, 0.37470, 0.44816, 0.63584, 1.1321, 2.4547", \
                        "0.59132, 0.60900, 0.64428, 0.71909, 0.90660, 1.4032, 2.7260");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.41623, 0.42844, 0.45410, 0.50373, 0.60170, 0.82275, 1.3931", \
                        "0.41739, 0.42962, 0.45529, 0.50488, 0.60285, 0.82396, 1.3943", \
                        "0.42647, 0.43868, 0.46435, 0.51391, 0.61185, 0.83294, 1.4034", \
                        "0.45751, 0.46978, 0.49536, 0.54493, 0.64288, 0.86390, 1.4344", \
                        "0.53813, 0.55040, 0.57597, 0.62547, 0.72337, 0.94451, 1.5149", \
                        "0.70116, 0.71336, 0.73893, 0.78841, 0.88627, 1.1073, 1.6778", \
                        "0.97528, 0.98754, 1.0132, 1.0630, 1.1612, 1.3830, 1.9532");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039004, 0.053359, 0.090175, 0.18716, 0.44792, 1.1496, 3.0255", \
                        "0.039029, 0.053354, 0.090287, 0.18697, 0.44794, 1.1496, 3.0255", \
                        "0.039081, 0.053386, 0.090256, 0.18720, 0.44797, 1.1495, 3.0255", \
                        "0.039373, 0.053478, 0.090356, 0.18715, 0.44793, 1.1496, 3.0256", \
                        "0.042805, 0.056225, 0.091542, 0.18703, 0.44800, 1.1496, 3.0254", \
                        "0.052587, 0.064463, 0.097145, 0.18950, 0.44852, 1.1496, 3.0253", \
                        "0.074144, 0.083522, 0.10957, 0.19388, 0.44960, 1.1504, 3.0257");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047524, 0.055240, 0.072554, 0.11222, 0.21023, 0.48082, 1.2377", \
                        "0.047531, 0.055285, 0.072643, 0.11225, 0.21027, 0.48096, 1.2377", \
                        "0.047557, 0.055279, 0.072597, 0.11223, 0.21028, 0.48091, 1.2377", \
                        "0.047592, 0.055214, 0.072678, 0.11228, 0.21032, 0.48091, 1.2375", \
                        "0.047533, 0.055210, 0.072615, 0.11229, 0.21032, 0.48079, 1.2375", \
                        "0.047560, 0.055209, 0.072710, 0.11230, 0.21029, 0.48096, 1.2377", \
                        "0.047824, 0.055595, 0.073002, 0.11285, 0.21128, 0.48170, 1.2378");
                }
            }
        }
    }
}
