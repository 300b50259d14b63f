/* gatelabs standard cells at ff_027C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_027C_1v95_vddl1v40") {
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
    operating_conditions ("ff_027C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.045538;
        leakage_power () {
            value : 0.053572;
            when : "!A";
        }
        leakage_power () {
            value : 0.037505;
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
            capacitance : 0.0047329;
            rise_capacitance : 0.0047362;
            fall_capacitance : 0.0047295;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.29283;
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
                    values ("0.050117, 0.054712, 0.066594, 0.097927, 0.18351, 0.42886, 1.1412", \
                        "0.056012, 0.060606, 0.072470, 0.10377, 0.18935, 0.43468, 1.1471", \
                        "0.070343, 0.074908, 0.086683, 0.11779, 0.20334, 0.44883, 1.1613", \
                        "0.10383, 0.10852, 0.12019, 0.15085, 0.23613, 0.48177, 1.1945", \
                        "0.16754, 0.17361, 0.18738, 0.21840, 0.30288, 0.54829, 1.2611", \
                        "0.29271, 0.30006, 0.31714, 0.35096, 0.43430, 0.67864, 1.3911", \
                        "0.55079, 0.55896, 0.57840, 0.61655, 0.69903, 0.94116, 1.6527");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.23943, 0.24420, 0.25533, 0.27854, 0.32406, 0.42113, 0.67390", \
                        "0.24305, 0.24779, 0.25889, 0.28212, 0.32762, 0.42470, 0.67747", \
                        "0.25534, 0.26008, 0.27115, 0.29434, 0.33984, 0.43691, 0.68971", \
                        "0.28874, 0.29345, 0.30457, 0.32777, 0.37323, 0.47032, 0.72322", \
                        "0.36877, 0.37352, 0.38462, 0.40776, 0.45324, 0.55026, 0.80311", \
                        "0.51831, 0.52308, 0.53417, 0.55741, 0.60289, 0.69994, 0.95282", \
                        "0.77230, 0.77708, 0.78816, 0.81138, 0.85691, 0.95413, 1.2073");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.017676, 0.022171, 0.035473, 0.075180, 0.19372, 0.54263, 1.5595", \
                        "0.017685, 0.022169, 0.035479, 0.075184, 0.19372, 0.54263, 1.5591", \
                        "0.017664, 0.022160, 0.035511, 0.075207, 0.19377, 0.54251, 1.5590", \
                        "0.019663, 0.023803, 0.036203, 0.075222, 0.19351, 0.54273, 1.5591", \
                        "0.027033, 0.031561, 0.042673, 0.077437, 0.19383, 0.54253, 1.5593", \
                        "0.036789, 0.042215, 0.054289, 0.084102, 0.19443, 0.54293, 1.5596", \
                        "0.047480, 0.053105, 0.066517, 0.093899, 0.19635, 0.54288, 1.5594");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025558, 0.028607, 0.035974, 0.052494, 0.090239, 0.19426, 0.51728", \
                        "0.025570, 0.028599, 0.035952, 0.052496, 0.090248, 0.19425, 0.51729", \
                        "0.025546, 0.028608, 0.035979, 0.052506, 0.090296, 0.19425, 0.51731", \
                        "0.025549, 0.028614, 0.035972, 0.052512, 0.090300, 0.19426, 0.51731", \
                        "0.025548, 0.028614, 0.035967, 0.052523, 0.090255, 0.19425, 0.51726", \
                        "0.025683, 0.028758, 0.036133, 0.052666, 0.090386, 0.19429, 0.51735", \
                        "0.025656, 0.028704, 0.036095, 0.052682, 0.090479, 0.19457, 0.51779");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037491, 0.039349, 0.044852, 0.060834, 0.10635, 0.23732, 0.61763", \
                        "0.037518, 0.039376, 0.044873, 0.060824, 0.10634, 0.23732, 0.61765", \
                        "0.037902, 0.039748, 0.045184, 0.061033, 0.10654, 0.23759, 0.61795", \
                        "0.040273, 0.042047, 0.047339, 0.062964, 0.10836, 0.23952, 0.62002", \
                        "0.046892, 0.048526, 0.053552, 0.068803, 0.11384, 0.24493, 0.62557", \
                        "0.061184, 0.062614, 0.067289, 0.082001, 0.12634, 0.25691, 0.63750", \
                        "0.089663, 0.090888, 0.095196, 0.10938, 0.15288, 0.28243, 0.66243");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.056110, 0.053963, 0.048230, 0.032770, -0.011662, -0.14196, -0.52204", \
                        "0.055360, 0.053191, 0.047457, 0.031997, -0.012445, -0.14275, -0.52282", \
                        "0.054581, 0.052411, 0.046653, 0.031181, -0.013278, -0.14357, -0.52364", \
                        "0.053927, 0.051766, 0.046021, 0.030546, -0.013929, -0.14422, -0.52434", \
                        "0.054387, 0.052226, 0.046471, 0.030996, -0.013490, -0.14377, -0.52383", \
                        "0.057177, 0.055011, 0.049251, 0.033745, -0.010750, -0.14103, -0.52109", \
                        "0.062807, 0.060650, 0.054901, 0.039381, -0.0051359, -0.13539, -0.51542");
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
                    values ("0.050117, 0.054712, 0.066594, 0.097927, 0.18351, 0.42886, 1.1412", \
                        "0.056012, 0.060606, 0.072470, 0.10377, 0.18935, 0.43468, 1.1471", \
                        "0.070343, 0.074908, 0.086683, 0.11779, 0.20334, 0.44883, 1.1613", \
                        "0.10383, 0.10852, 0.12019, 0.15085, 0.23613, 0.48177, 1.1945", \
                        "0.16754, 0.17361, 0.18738, 0.21840, 0.30288, 0.54829, 1.2611", \
                        "0.29271, 0.30006, 0.31714, 0.35096, 0.43430, 0.67864, 1.3911", \
                        "0.55079, 0.55896, 0.57840, 0.61655, 0.69903, 0.94116, 1.6527");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.23943, 0.24420, 0.25533, 0.27854, 0.32406, 0.42113, 0.67390", \
                        "0.24305, 0.24779, 0.25889, 0.28212, 0.32762, 0.42470, 0.67747", \
                        "0.25534, 0.26008, 0.27115, 0.29434, 0.33984, 0.43691, 0.68971", \
                        "0.28874, 0.29345, 0.30457, 0.32777, 0.37323, 0.47032, 0.72322", \
                        "0.36877, 0.37352, 0.38462, 0.40776, 0.45324, 0.55026, 0.80311", \
                        "0.51831, 0.52308, 0.53417, 0.55741, 0.60289, 0.69994, 0.95282", \
                        "0.77230, 0.77708, 0.78816, 0.81138, 0.85691, 0.95413, 1.2073");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.017676, 0.022171, 0.035473, 0.075180, 0.19372, 0.54263, 1.5595", \
                        "0.017685, 0.022169, 0.035479, 0.075184, 0.19372, 0.54263, 1.5591", \
                        "0.017664, 0.022160, 0.035511, 0.075207, 0.19377, 0.54251, 1.5590", \
                        "0.019663, 0.023803, 0.036203, 0.075222, 0.19351, 0.54273, 1.5591", \
                        "0.027033, 0.031561, 0.042673, 0.077437, 0.19383, 0.54253, 1.5593", \
                        "0.036789, 0.042215, 0.054289, 0.084102, 0.19443, 0.54293, 1.5596", \
                        "0.047480, 0.053105, 0.066517, 0.093899, 0.19635, 0.54288, 1.5594");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025558, 0.028607, 0.035974, 0.052494, 0.090239, 0.19426, 0.51728", \
                        "0.025570, 0.028599, 0.035952, 0.052496, 0.090248, 0.19425, 0.51729", \
                        "0.025546, 0.028608, 0.035979, 0.052506, 0.090296, 0.19425, 0.51731", \
                        "0.025549, 0.028614, 0.035972, 0.052512, 0.090300, 0.19426, 0.51731", \
                        "0.025548, 0.028614, 0.035967, 0.052523, 0.090255, 0.19425, 0.51726", \
                        "0.025683, 0.028758, 0.036133, 0.052666, 0.090386, 0.19429, 0.51735", \
                        "0.025656, 0.028704, 0.036095, 0.052682, 0.090479, 0.19457, 0.51779");
                }
            }
        }
    }
}
