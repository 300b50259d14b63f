/* gatelabs standard cells at ff_n40C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_n40C_1v95_vddl1v60") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v60";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.6000);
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
        cell_leakage_power : 0.0076390;
        leakage_power () {
            value : 0.0058295;
            when : "!A";
        }
        leakage_power () {
            value : 0.0094485;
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
            capacitance : 0.0019891;
            rise_capacitance : 0.0019895;
            fall_capacitance : 0.0019887;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10453;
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
                    values ("0.049649, 0.058429, 0.080704, 0.13883, 0.29257, 0.70315, 1.7995", \
                        "0.053656, 0.062395, 0.084752, 0.14299, 0.29686, 0.70747, 1.8038", \
                        "0.062056, 0.070705, 0.093147, 0.15147, 0.30553, 0.71621, 1.8126", \
                        "0.072280, 0.081050, 0.10357, 0.16206, 0.31638, 0.72716, 1.8235", \
                        "0.079667, 0.088491, 0.11091, 0.16959, 0.32424, 0.73521, 1.8316", \
                        "0.068797, 0.078280, 0.10107, 0.15947, 0.31418, 0.72564, 1.8221", \
                        "-0.0075465, 0.0045476, 0.030213, 0.089042, 0.24324, 0.65471, 1.7517");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071239, 0.076628, 0.088795, 0.11674, 0.18686, 0.37271, 0.86922", \
                        "0.077769, 0.083158, 0.095322, 0.12329, 0.19340, 0.37929, 0.87577", \
                        "0.094056, 0.099436, 0.11163, 0.13962, 0.20976, 0.39569, 0.89212", \
                        "0.13306, 0.13842, 0.15065, 0.17874, 0.24894, 0.43492, 0.93140", \
                        "0.21910, 0.22492, 0.23787, 0.26651, 0.33682, 0.52282, 1.0193", \
                        "0.38412, 0.39139, 0.40667, 0.43796, 0.50991, 0.69618, 1.1925", \
                        "0.70179, 0.71182, 0.73227, 0.77044, 0.84630, 1.0333, 1.5301");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028033, 0.039394, 0.070099, 0.15256, 0.37284, 0.96109, 2.5321", \
                        "0.028068, 0.039434, 0.070130, 0.15260, 0.37288, 0.96116, 2.5319", \
                        "0.028129, 0.039498, 0.070053, 0.15249, 0.37284, 0.96119, 2.5320", \
                        "0.029027, 0.040228, 0.070704, 0.15282, 0.37305, 0.96106, 2.5319", \
                        "0.030711, 0.041427, 0.071260, 0.15341, 0.37342, 0.96117, 2.5320", \
                        "0.035984, 0.045402, 0.073079, 0.15369, 0.37412, 0.96186, 2.5322", \
                        "0.049849, 0.058202, 0.081441, 0.15606, 0.37401, 0.96256, 2.5327");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018498, 0.023271, 0.035633, 0.068552, 0.15972, 0.40815, 1.0729", \
                        "0.018480, 0.023307, 0.035650, 0.068541, 0.15972, 0.40811, 1.0728", \
                        "0.018505, 0.023331, 0.035678, 0.068555, 0.15972, 0.40817, 1.0729", \
                        "0.018590, 0.023373, 0.035707, 0.068537, 0.15972, 0.40817, 1.0729", \
                        "0.021386, 0.025991, 0.037738, 0.069521, 0.15987, 0.40813, 1.0729", \
                        "0.029283, 0.033921, 0.045145, 0.075243, 0.16278, 0.40876, 1.0729", \
                        "0.043821, 0.049599, 0.061928, 0.089977, 0.16976, 0.41133, 1.0740");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0045829, 0.0057236, 0.0086589, 0.016324, 0.036683, 0.091036, 0.23618", \
                        "0.0044615, 0.0055941, 0.0085367, 0.016226, 0.036599, 0.090956, 0.23610", \
                        "0.0042681, 0.0053931, 0.0083384, 0.016054, 0.036454, 0.090823, 0.23597", \
                        "0.0040576, 0.0051740, 0.0081109, 0.015836, 0.036267, 0.090654, 0.23581", \
                        "0.0038770, 0.0049851, 0.0079077, 0.015632, 0.036082, 0.090500, 0.23567", \
                        "0.0037586, 0.0048584, 0.0077736, 0.015484, 0.035936, 0.090382, 0.23557", \
                        "0.0037281, 0.0048202, 0.0077201, 0.015417, 0.035872, 0.090323, 0.23554");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0092612, 0.0082628, 0.0054841, -0.0021020, -0.022453, -0.076810, -0.22196", \
                        "0.0091323, 0.0081321, 0.0053550, -0.0022263, -0.022575, -0.076933, -0.22208", \
                        "0.0090019, 0.0079984, 0.0052257, -0.0023442, -0.022685, -0.077040, -0.22219", \
                        "0.0088571, 0.0078505, 0.0050891, -0.0024520, -0.022768, -0.077112, -0.22226", \
                        "0.0087243, 0.0077130, 0.0049568, -0.0025574, -0.022837, -0.077161, -0.22230", \
                        "0.0086394, 0.0076196, 0.0048530, -0.0026484, -0.022893, -0.077189, -0.22231", \
                        "0.0086482, 0.0076158, 0.0048339, -0.0026724, -0.022896, -0.077156, -0.22225");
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
                    values ("0.049649, 0.058429, 0.080704, 0.13883, 0.29257, 0.70315, 1.7995", \
                        "0.053656, 0.062395, 0.084752, 0.14299, 0.29686, 0.70747, 1.8038", \
                        "0.062056, 0.070705, 0.093147, 0.15147, 0.30553, 0.71621, 1.8126", \
                        "0.072280, 0.081050, 0.10357, 0.16206, 0.31638, 0.72716, 1.8235", \
                        "0.079667, 0.088491, 0.11091, 0.16959, 0.32424, 0.73521, 1.8316", \
                        "0.068797, 0.078280, 0.10107, 0.15947, 0.31418, 0.72564, 1.8221", \
                        "-0.0075465, 0.0045476, 0.030213, 0.089042, 0.24324, 0.65471, 1.7517");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071239, 0.076628, 0.088795, 0.11674, 0.18686, 0.37271, 0.86922", \
                        "0.077769, 0.083158, 0.095322, 0.12329, 0.19340, 0.37929, 0.87577", \
                        "0.094056, 0.099436, 0.11163, 0.13962, 0.20976, 0.39569, 0.89212", \
                        "0.13306, 0.13842, 0.15065, 0.17874, 0.24894, 0.43492, 0.93140", \
                        "0.21910, 0.22492, 0.23787, 0.26651, 0.33682, 0.52282, 1.0193", \
                        "0.38412, 0.39139, 0.40667, 0.43796, 0.50991, 0.69618, 1.1925", \
                        "0.70179, 0.71182, 0.73227, 0.77044, 0.84630, 1.0333, 1.5301");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028033, 0.039394, 0.070099, 0.15256, 0.37284, 0.96109, 2.5321", \
                        "0.028068, 0.039434, 0.070130, 0.15260, 0.37288, 0.96116, 2.5319", \
                        "0.028129, 0.039498, 0.070053, 0.15249, 0.37284, 0.96119, 2.5320", \
                        "0.029027, 0.040228, 0.070704, 0.15282, 0.37305, 0.96106, 2.5319", \
                        "0.030711, 0.041427, 0.071260, 0.15341, 0.37342, 0.96117, 2.5320", \
                        "0.035984, 0.045402, 0.073079, 0.15369, 0.37412, 0.96186, 2.5322", \
                        "0.049849, 0.058202, 0.081441, 0.15606, 0.37401, 0.96256, 2.5327");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018498, 0.023271, 0.035633, 0.068552, 0.15972, 0.40815, 1.0729", \
                        "0.018480, 0.023307, 0.035650, 0.068541, 0.15972, 0.40811, 1.0728", \
                        "0.018505, 0.023331, 0.035678, 0.068555, 0.15972, 0.40817, 1.0729", \
                        "0.018590, 0.023373, 0.035707, 0.068537, 0.15972, 0.40817, 1.0729", \
                        "0.021386, 0.025991, 0.037738, 0.069521, 0.15987, 0.40813, 1.0729", \
                        "0.029283, 0.033921, 0.045145, 0.075243, 0.16278, 0.40876, 1.0729", \
                        "0.043821, 0.049599, 0.061928, 0.089977, 0.16976, 0.41133, 1.0740");
                }
            }
        }
    }
}
