/* gatelabs standard cells at ff_027C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_027C_1v95_vddl1v20") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v20";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.044823;
        leakage_power () {
            value : 0.052831;
            when : "!A";
        }
        leakage_power () {
            value : 0.036815;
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
            capacitance : 0.0046585;
            rise_capacitance : 0.0046612;
            fall_capacitance : 0.0046558;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29280;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.070170, 0.076028, 0.089926, 0.12217, 0.20771, 0.45316, 1.1655", \
                        "0.076798, 0.082648, 0.096537, 0.12878, 0.21431, 0.45975, 1.1721", \
                        "0.092699, 0.098544, 0.11241, 0.14459, 0.23005, 0.47553, 1.1880", \
                        "0.13189, 0.13770, 0.15143, 0.18334, 0.26856, 0.51408, 1.2268", \
                        "0.22445, 0.23079, 0.24515, 0.27665, 0.36108, 0.60629, 1.3191", \
                        "0.41903, 0.42656, 0.44417, 0.47878, 0.56190, 0.80579, 1.5182", \
                        "0.83204, 0.84026, 0.86002, 0.89892, 0.98142, 1.2232, 1.9340");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.32422, 0.32902, 0.34015, 0.36339, 0.40892, 0.50604, 0.75881", \
                        "0.32898, 0.33376, 0.34492, 0.36813, 0.41366, 0.51081, 0.76358", \
                        "0.34281, 0.34754, 0.35867, 0.38191, 0.42742, 0.52453, 0.77739", \
                        "0.37945, 0.38416, 0.39526, 0.41848, 0.46401, 0.56110, 0.81400", \
                        "0.46956, 0.47434, 0.48542, 0.50860, 0.55406, 0.65114, 0.90395", \
                        "0.68026, 0.68501, 0.69610, 0.71931, 0.76481, 0.86182, 1.1146", \
                        "1.0936, 1.0984, 1.1095, 1.1327, 1.1783, 1.2755, 1.5283");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024112, 0.029029, 0.041500, 0.077782, 0.19417, 0.54284, 1.5596", \
                        "0.024114, 0.029051, 0.041494, 0.077753, 0.19416, 0.54265, 1.5596", \
                        "0.024094, 0.029019, 0.041455, 0.077718, 0.19402, 0.54251, 1.5595", \
                        "0.024053, 0.028970, 0.041409, 0.077752, 0.19400, 0.54273, 1.5596", \
                        "0.028664, 0.033343, 0.044529, 0.078546, 0.19423, 0.54286, 1.5590", \
                        "0.038455, 0.044243, 0.056518, 0.085761, 0.19479, 0.54300, 1.5596", \
                        "0.049492, 0.054921, 0.068569, 0.095786, 0.19694, 0.54294, 1.5598");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025643, 0.028708, 0.036043, 0.052616, 0.090338, 0.19426, 0.51731", \
                        "0.025650, 0.028703, 0.036066, 0.052589, 0.090341, 0.19428, 0.51728", \
                        "0.025681, 0.028715, 0.036047, 0.052624, 0.090349, 0.19428, 0.51726", \
                        "0.025682, 0.028699, 0.036067, 0.052605, 0.090331, 0.19427, 0.51731", \
                        "0.025655, 0.028708, 0.036068, 0.052599, 0.090357, 0.19426, 0.51728", \
                        "0.025650, 0.028709, 0.036070, 0.052623, 0.090329, 0.19428, 0.51728", \
                        "0.025743, 0.028796, 0.036162, 0.052741, 0.090517, 0.19441, 0.51740");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.040956, 0.042664, 0.047883, 0.063555, 0.10904, 0.24012, 0.62052", \
                        "0.040923, 0.042631, 0.047852, 0.063525, 0.10900, 0.24008, 0.62049", \
                        "0.041123, 0.042828, 0.048045, 0.063686, 0.10913, 0.24024, 0.62067", \
                        "0.042664, 0.044367, 0.049548, 0.065051, 0.11037, 0.24152, 0.62205", \
                        "0.049612, 0.051210, 0.056167, 0.071327, 0.11626, 0.24727, 0.62793", \
                        "0.065963, 0.067356, 0.071948, 0.086562, 0.13078, 0.26114, 0.64170", \
                        "0.097870, 0.099065, 0.10332, 0.11741, 0.16076, 0.29008, 0.66993");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057907, 0.055742, 0.049987, 0.034511, -0.0099317, -0.14019, -0.52027", \
                        "0.057395, 0.055232, 0.049486, 0.034007, -0.010448, -0.14070, -0.52077", \
                        "0.056760, 0.054597, 0.048833, 0.033345, -0.011111, -0.14138, -0.52148", \
                        "0.056165, 0.053994, 0.048229, 0.032730, -0.011730, -0.14200, -0.52206", \
                        "0.055702, 0.053544, 0.047784, 0.032279, -0.012193, -0.14245, -0.52249", \
                        "0.057321, 0.055149, 0.049382, 0.033882, -0.010599, -0.14085, -0.52091", \
                        "0.063732, 0.061573, 0.055794, 0.040270, -0.0042362, -0.13447, -0.51448");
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.070170, 0.076028, 0.089926, 0.12217, 0.20771, 0.45316, 1.1655", \
                        "0.076798, 0.082648, 0.096537, 0.12878, 0.21431, 0.45975, 1.1721", \
                        "0.092699, 0.098544, 0.11241, 0.14459, 0.23005, 0.47553, 1.1880", \
                        "0.13189, 0.13770, 0.15143, 0.18334, 0.26856, 0.51408, 1.2268", \
                        "0.22445, 0.23079, 0.24515, 0.27665, 0.36108, 0.60629, 1.3191", \
                        "0.41903, 0.42656, 0.44417, 0.47878, 0.56190, 0.80579, 1.5182", \
                        "0.83204, 0.84026, 0.86002, 0.89892, 0.98142, 1.2232, 1.9340");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.32422, 0.32902, 0.34015, 0.36339, 0.40892, 0.50604, 0.75881", \
                        "0.32898, 0.33376, 0.34492, 0.36813, 0.41366, 0.51081, 0.76358", \
                        "0.34281, 0.34754, 0.35867, 0.38191, 0.42742, 0.52453, 0.77739", \
                        "0.37945, 0.38416, 0.39526, 0.41848, 0.46401, 0.56110, 0.81400", \
                        "0.46956, 0.47434, 0.48542, 0.50860, 0.55406, 0.65114, 0.90395", \
                        "0.68026, 0.68501, 0.69610, 0.71931, 0.76481, 0.86182, 1.1146", \
                        "1.0936, 1.0984, 1.1095, 1.1327, 1.1783, 1.2755, 1.5283");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024112, 0.029029, 0.041500, 0.077782, 0.19417, 0.54284, 1.5596", \
                        "0.024114, 0.029051, 0.041494, 0.077753, 0.19416, 0.54265, 1.5596", \
                        "0.024094, 0.029019, 0.041455, 0.077718, 0.19402, 0.54251, 1.5595", \
                        "0.024053, 0.028970, 0.041409, 0.077752, 0.19400, 0.54273, 1.5596", \
                        "0.028664, 0.033343, 0.044529, 0.078546, 0.19423, 0.54286, 1.5590", \
                        "0.038455, 0.044243, 0.056518, 0.085761, 0.19479, 0.54300, 1.5596", \
                        "0.049492, 0.054921, 0.068569, 0.095786, 0.19694, 0.54294, 1.5598");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025643, 0.028708, 0.036043, 0.052616, 0.090338, 0.19426, 0.51731", \
                        "0.025650, 0.028703, 0.036066, 0.052589, 0.090341, 0.19428, 0.51728", \
                        "0.025681, 0.028715, 0.036047, 0.052624, 0.090349, 0.19428, 0.51726", \
                        "0.025682, 0.028699, 0.036067, 0.052605, 0.090331, 0.19427, 0.51731", \
                        "0.025655, 0.028708, 0.036068, 0.052599, 0.090357, 0.19426, 0.51728", \
                        "0.025650, 0.028709, 0.036070, 0.052623, 0.090329, 0.19428, 0.51728", \
                        "0.025743, 0.028796, 0.036162, 0.052741, 0.090517, 0.19441, 0.51740");
                }
            }
        }
    }
}
