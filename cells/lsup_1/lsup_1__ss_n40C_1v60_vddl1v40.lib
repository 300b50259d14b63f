/* gatelabs standard cells at ss_n40C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_n40C_1v60_vddl1v40") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.013411;
        leakage_power () {
            value : 0.013617;
            when : "!A";
        }
        leakage_power () {
            value : 0.013205;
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
            capacitance : 0.0043669;
            rise_capacitance : 0.0043669;
            fall_capacitance : 0.0043669;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.058123;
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
                    values ("0.10293, 0.12014, 0.16285, 0.27213, 0.56038, 1.3275, 3.3754", \
                        "0.10972, 0.12689, 0.16965, 0.27909, 0.56734, 1.3344, 3.3824", \
                        "0.12522, 0.14223, 0.18492, 0.29468, 0.58330, 1.3506, 3.3985", \
                        "0.16191, 0.17885, 0.22139, 0.33127, 0.62043, 1.3881, 3.4362", \
                        "0.24020, 0.25702, 0.29934, 0.40908, 0.69850, 1.4667, 3.5152", \
                        "0.39683, 0.41390, 0.45647, 0.56628, 0.85560, 1.6241, 3.6730", \
                        "0.72276, 0.74033, 0.78315, 0.89253, 1.1821, 1.9508, 4.0002");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.54157, 0.55240, 0.57519, 0.61930, 0.70652, 0.90246, 1.4065", \
                        "0.54289, 0.55378, 0.57653, 0.62066, 0.70786, 0.90376, 1.4079", \
                        "0.55455, 0.56539, 0.58812, 0.63224, 0.71941, 0.91534, 1.4194", \
                        "0.59371, 0.60453, 0.62725, 0.67127, 0.75845, 0.95434, 1.4586", \
                        "0.69505, 0.70587, 0.72852, 0.77255, 0.85959, 1.0555, 1.5597", \
                        "0.93712, 0.94791, 0.97059, 1.0146, 1.1016, 1.2974, 1.8014", \
                        "1.4898, 1.5006, 1.5233, 1.5673, 1.6543, 1.8502, 2.3542");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059310, 0.079177, 0.13270, 0.27792, 0.66756, 1.7091, 4.4915", \
                        "0.059250, 0.079144, 0.13273, 0.27780, 0.66755, 1.7091, 4.4916", \
                        "0.059180, 0.079224, 0.13261, 0.27784, 0.66761, 1.7090, 4.4916", \
                        "0.059187, 0.079140, 0.13269, 0.27783, 0.66757, 1.7090, 4.4916", \
                        "0.060113, 0.079837, 0.13284, 0.27790, 0.66750, 1.7091, 4.4916", \
                        "0.063182, 0.082336, 0.13464, 0.27868, 0.66768, 1.7091, 4.4916", \
                        "0.068779, 0.086491, 0.13657, 0.27941, 0.66865, 1.7093, 4.4916");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049660, 0.055951, 0.070609, 0.10468, 0.18915, 0.42268, 1.0785", \
                        "0.049631, 0.055719, 0.070526, 0.10469, 0.18922, 0.42265, 1.0785", \
                        "0.049459, 0.056052, 0.070561, 0.10472, 0.18923, 0.42281, 1.0785", \
                        "0.049645, 0.055949, 0.070511, 0.10474, 0.18923, 0.42275, 1.0783", \
                        "0.049612, 0.055872, 0.070552, 0.10473, 0.18924, 0.42276, 1.0784", \
                        "0.049612, 0.055949, 0.070624, 0.10474, 0.18924, 0.42276, 1.0785", \
                        "0.049625, 0.056065, 0.070654, 0.10468, 0.18923, 0.42269, 1.0782");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017499, 0.018638, 0.021600, 0.029294, 0.049691, 0.10405, 0.24874", \
                        "0.017430, 0.018568, 0.021533, 0.029239, 0.049638, 0.10400, 0.24869", \
                        "0.017394, 0.018523, 0.021481, 0.029207, 0.049638, 0.10401, 0.24870", \
                        "0.017610, 0.018728, 0.021680, 0.029417, 0.049890, 0.10429, 0.24901", \
                        "0.018805, 0.019919, 0.022848, 0.030578, 0.051072, 0.10552, 0.25028", \
                        "0.021915, 0.023009, 0.025913, 0.033621, 0.054114, 0.10860, 0.25344", \
                        "0.029166, 0.030245, 0.033131, 0.040818, 0.061273, 0.11577, 0.26076");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029167, 0.028161, 0.025430, 0.017977, -0.0022398, -0.056569, -0.20173", \
                        "0.028552, 0.027546, 0.024817, 0.017363, -0.0028551, -0.057186, -0.20234", \
                        "0.027871, 0.026864, 0.024131, 0.016673, -0.0035526, -0.057880, -0.20303", \
                        "0.027319, 0.026312, 0.023577, 0.016108, -0.0041205, -0.058449, -0.20360", \
                        "0.026930, 0.025917, 0.023178, 0.015719, -0.0045303, -0.058851, -0.20399", \
                        "0.026649, 0.025638, 0.022904, 0.015433, -0.0048246, -0.059137, -0.20430", \
                        "0.027225, 0.026218, 0.023472, 0.015997, -0.0042530, -0.058572, -0.20372");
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
                    values ("0.10293, 0.12014, 0.16285, 0.27213, 0.56038, 1.3275, 3.3754", \
                        "0.10972, 0.12689, 0.16965, 0.27909, 0.56734, 1.3344, 3.3824", \
                        "0.12522, 0.14223, 0.18492, 0.29468, 0.58330, 1.3506, 3.3985", \
                        "0.16191, 0.17885, 0.22139, 0.33127, 0.62043, 1.3881, 3.4362", \
                        "0.24020, 0.25702, 0.29934, 0.40908, 0.69850, 1.4667, 3.5152", \
                        "0.39683, 0.41390, 0.45647, 0.56628, 0.85560, 1.6241, 3.6730", \
                        "0.72276, 0.74033, 0.78315, 0.89253, 1.1821, 1.9508, 4.0002");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.54157, 0.55240, 0.57519, 0.61930, 0.70652, 0.90246, 1.4065", \
                        "0.54289, 0.55378, 0.57653, 0.62066, 0.70786, 0.90376, 1.4079", \
                        "0.55455, 0.56539, 0.58812, 0.63224, 0.71941, 0.91534, 1.4194", \
                        "0.59371, 0.60453, 0.62725, 0.67127, 0.75845, 0.95434, 1.4586", \
                        "0.69505, 0.70587, 0.72852, 0.77255, 0.85959, 1.0555, 1.5597", \
                        "0.93712, 0.94791, 0.97059, 1.0146, 1.1016, 1.2974, 1.8014", \
                        "1.4898, 1.5006, 1.5233, 1.5673, 1.6543, 1.8502, 2.3542");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059310, 0.079177, 0.13270, 0.27792, 0.66756, 1.7091, 4.4915", \
                        "0.059250, 0.079144, 0.13273, 0.27780, 0.66755, 1.7091, 4.4916", \
                        "0.059180, 0.079224, 0.13261, 0.27784, 0.66761, 1.7090, 4.4916", \
                        "0.059187, 0.079140, 0.13269, 0.27783, 0.66757, 1.7090, 4.4916", \
                        "0.060113, 0.079837, 0.13284, 0.27790, 0.66750, 1.7091, 4.4916", \
                        "0.063182, 0.082336, 0.13464, 0.27868, 0.66768, 1.7091, 4.4916", \
                        "0.068779, 0.086491, 0.13657, 0.27941, 0.66865, 1.7093, 4.4916");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049660, 0.055951, 0.070609, 0.10468, 0.18915, 0.42268, 1.0785", \
                        "0.049631, 0.055719, 0.070526, 0.10469, 0.18922, 0.42265, 1.0785", \
                        "0.049459, 0.056052, 0.070561, 0.10472, 0.18923, 0.42281, 1.0785", \
                        "0.049645, 0.055949, 0.070511, 0.10474, 0.18923, 0.42275, 1.0783", \
                        "0.049612, 0.055872, 0.070552, 0.10473, 0.18924, 0.42276, 1.0784", \
                        "0.049612, 0.055949, 0.070624, 0.10474, 0.18924, 0.42276, 1.0785", \
                        "0.049625, 0.056065, 0.070654, 0.10468, 0.18923, 0.42269, 1.0782");
                }
            }
        }
    }
}
