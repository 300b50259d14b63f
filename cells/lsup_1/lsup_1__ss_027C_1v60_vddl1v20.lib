/* gatelabs standard cells at ss_027C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_027C_1v60_vddl1v20") {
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
    operating_conditions ("ss_027C_1v60_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.013023;
        leakage_power () {
            value : 0.013239;
            when : "!A";
        }
        leakage_power () {
            value : 0.012806;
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
            capacitance : 0.0043421;
            rise_capacitance : 0.0043429;
            fall_capacitance : 0.0043413;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.068577;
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
                    values ("0.12514, 0.14052, 0.17803, 0.27061, 0.51273, 1.1556, 2.8714", \
                        "0.13252, 0.14793, 0.18544, 0.27806, 0.52024, 1.1631, 2.8789", \
                        "0.14973, 0.16504, 0.20251, 0.29520, 0.53747, 1.1804, 2.8962", \
                        "0.19023, 0.20537, 0.24261, 0.33523, 0.57784, 1.2211, 2.9370", \
                        "0.28741, 0.30240, 0.33940, 0.43194, 0.67476, 1.3185, 3.0347", \
                        "0.50412, 0.51943, 0.55653, 0.64872, 0.89153, 1.5355, 3.2522", \
                        "0.96227, 0.97895, 1.0172, 1.1096, 1.3523, 1.9964, 3.7134");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.68199, 0.69347, 0.71740, 0.76432, 0.85812, 1.0713, 1.6220", \
                        "0.68522, 0.69665, 0.72067, 0.76758, 0.86134, 1.0745, 1.6254", \
                        "0.69751, 0.70885, 0.73290, 0.77975, 0.87354, 1.0868, 1.6376", \
                        "0.73530, 0.74675, 0.77061, 0.81744, 0.91122, 1.1244, 1.6753", \
                        "0.83516, 0.84654, 0.87047, 0.91721, 1.0108, 1.2239, 1.7747", \
                        "1.0755, 1.0870, 1.1109, 1.1576, 1.2512, 1.4641, 2.0147", \
                        "1.6383, 1.6497, 1.6737, 1.7204, 1.8141, 2.0272, 2.5777");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055356, 0.072404, 0.11682, 0.23858, 0.56932, 1.4555, 3.8235", \
                        "0.055618, 0.072393, 0.11673, 0.23859, 0.56938, 1.4554, 3.8235", \
                        "0.055437, 0.072387, 0.11678, 0.23853, 0.56943, 1.4555, 3.8235", \
                        "0.055392, 0.072348, 0.11679, 0.23852, 0.56940, 1.4555, 3.8233", \
                        "0.055483, 0.072350, 0.11689, 0.23857, 0.56941, 1.4554, 3.8234", \
                        "0.059925, 0.075332, 0.11823, 0.23878, 0.56955, 1.4554, 3.8235", \
                        "0.070952, 0.084080, 0.12290, 0.24021, 0.57015, 1.4556, 3.8236");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050770, 0.057547, 0.073588, 0.11118, 0.20546, 0.46625, 1.1941", \
                        "0.050762, 0.057730, 0.073588, 0.11117, 0.20550, 0.46624, 1.1943", \
                        "0.050827, 0.057645, 0.073701, 0.11116, 0.20547, 0.46610, 1.1943", \
                        "0.050771, 0.057607, 0.073500, 0.11117, 0.20551, 0.46618, 1.1942", \
                        "0.050738, 0.057738, 0.073512, 0.11116, 0.20555, 0.46628, 1.1940", \
                        "0.050777, 0.057571, 0.073601, 0.11121, 0.20557, 0.46628, 1.1943", \
                        "0.050738, 0.057665, 0.073597, 0.11123, 0.20557, 0.46627, 1.1941");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019099, 0.020235, 0.023217, 0.030959, 0.051393, 0.10578, 0.25073", \
                        "0.019031, 0.020168, 0.023149, 0.030896, 0.051339, 0.10572, 0.25067", \
                        "0.018997, 0.020128, 0.023106, 0.030855, 0.051309, 0.10570, 0.25064", \
                        "0.019200, 0.020318, 0.023271, 0.031019, 0.051498, 0.10591, 0.25087", \
                        "0.020488, 0.021594, 0.024533, 0.032272, 0.052774, 0.10724, 0.25223", \
                        "0.024593, 0.025683, 0.028590, 0.036310, 0.056805, 0.11132, 0.25637", \
                        "0.033801, 0.034874, 0.037755, 0.045437, 0.065898, 0.12041, 0.26556");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029557, 0.028562, 0.025838, 0.018413, -0.0017754, -0.056059, -0.20122", \
                        "0.029166, 0.028170, 0.025447, 0.018024, -0.0021693, -0.056454, -0.20161", \
                        "0.028622, 0.027617, 0.024896, 0.017465, -0.0027268, -0.057019, -0.20216", \
                        "0.028056, 0.027054, 0.024329, 0.016892, -0.0033098, -0.057599, -0.20274", \
                        "0.027621, 0.026613, 0.023889, 0.016447, -0.0037516, -0.058048, -0.20319", \
                        "0.027301, 0.026294, 0.023565, 0.016121, -0.0040859, -0.058382, -0.20353", \
                        "0.027183, 0.026175, 0.023444, 0.016001, -0.0042122, -0.058508, -0.20365");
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
                    values ("0.12514, 0.14052, 0.17803, 0.27061, 0.51273, 1.1556, 2.8714", \
                        "0.13252, 0.14793, 0.18544, 0.27806, 0.52024, 1.1631, 2.8789", \
                        "0.14973, 0.16504, 0.20251, 0.29520, 0.53747, 1.1804, 2.8962", \
                        "0.19023, 0.20537, 0.24261, 0.33523, 0.57784, 1.2211, 2.9370", \
                        "0.28741, 0.30240, 0.33940, 0.43194, 0.67476, 1.3185, 3.0347", \
                        "0.50412, 0.51943, 0.55653, 0.64872, 0.89153, 1.5355, 3.2522", \
                        "0.96227, 0.97895, 1.0172, 1.1096, 1.3523, 1.9964, 3.7134");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.68199, 0.69347, 0.71740, 0.76432, 0.85812, 1.0713, 1.6220", \
                        "0.68522, 0.69665, 0.72067, 0.76758, 0.86134, 1.0745, 1.6254", \
                        "0.69751, 0.70885, 0.73290, 0.77975, 0.87354, 1.0868, 1.6376", \
                        "0.73530, 0.74675, 0.77061, 0.81744, 0.91122, 1.1244, 1.6753", \
                        "0.83516, 0.84654, 0.87047, 0.91721, 1.0108, 1.2239, 1.7747", \
                        "1.0755, 1.0870, 1.1109, 1.1576, 1.2512, 1.4641, 2.0147", \
                        "1.6383, 1.6497, 1.6737, 1.7204, 1.8141, 2.0272, 2.5777");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055356, 0.072404, 0.11682, 0.23858, 0.56932, 1.4555, 3.8235", \
                        "0.055618, 0.072393, 0.11673, 0.23859, 0.56938, 1.4554, 3.8235", \
                        "0.055437, 0.072387, 0.11678, 0.23853, 0.56943, 1.4555, 3.8235", \
                        "0.055392, 0.072348, 0.11679, 0.23852, 0.56940, 1.4555, 3.8233", \
                        "0.055483, 0.072350, 0.11689, 0.23857, 0.56941, 1.4554, 3.8234", \
                        "0.059925, 0.075332, 0.11823, 0.23878, 0.56955, 1.4554, 3.8235", \
                        "0.070952, 0.084080, 0.12290, 0.24021, 0.57015, 1.4556, 3.8236");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050770, 0.057547, 0.073588, 0.11118, 0.20546, 0.46625, 1.1941", \
                        "0.050762, 0.057730, 0.073588, 0.11117, 0.20550, 0.46624, 1.1943", \
                        "0.050827, 0.057645, 0.073701, 0.11116, 0.20547, 0.46610, 1.1943", \
                        "0.050771, 0.057607, 0.073500, 0.11117, 0.20551, 0.46618, 1.1942", \
                        "0.050738, 0.057738, 0.073512, 0.11116, 0.20555, 0.46628, 1.1940", \
                        "0.050777, 0.057571, 0.073601, 0.11121, 0.20557, 0.46628, 1.1943", \
                        "0.050738, 0.057665, 0.073597, 0.11123, 0.20557, 0.46627, 1.1941");
                }
            }
        }
    }
}
