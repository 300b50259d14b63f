/* gatelabs standard cells at ff_n40C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_n40C_1v95_vddl1v60") {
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.039985;
        leakage_power () {
            value : 0.048382;
            when : "!A";
        }
        leakage_power () {
            value : 0.031588;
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
            capacitance : 0.0047146;
            rise_capacitance : 0.0047199;
            fall_capacitance : 0.0047094;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.27948;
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
                    values ("0.039525, 0.043824, 0.055653, 0.087783, 0.17678, 0.43254, 1.1757", \
                        "0.044997, 0.049285, 0.061055, 0.093097, 0.18214, 0.43800, 1.1811", \
                        "0.058036, 0.062251, 0.073832, 0.10569, 0.19477, 0.45084, 1.1940", \
                        "0.083582, 0.088049, 0.099682, 0.13121, 0.22015, 0.47636, 1.2200", \
                        "0.12686, 0.13254, 0.14551, 0.17713, 0.26571, 0.52192, 1.2657", \
                        "0.20550, 0.21310, 0.22972, 0.26305, 0.35069, 0.60654, 1.3503", \
                        "0.36302, 0.37237, 0.39313, 0.43097, 0.51753, 0.77207, 1.5154");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.21225, 0.21704, 0.22809, 0.25030, 0.29255, 0.38183, 0.61176", \
                        "0.21552, 0.22031, 0.23133, 0.25353, 0.29577, 0.38505, 0.61489", \
                        "0.22818, 0.23296, 0.24396, 0.26613, 0.30836, 0.39763, 0.62752", \
                        "0.26228, 0.26704, 0.27800, 0.30021, 0.34240, 0.43169, 0.66160", \
                        "0.33909, 0.34386, 0.35485, 0.37701, 0.41922, 0.50850, 0.73841", \
                        "0.47837, 0.48319, 0.49422, 0.51644, 0.55881, 0.64815, 0.87801", \
                        "0.72595, 0.73071, 0.74175, 0.76392, 0.80620, 0.89557, 1.1259");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.014898, 0.019826, 0.034595, 0.077165, 0.20212, 0.56796, 1.6332", \
                        "0.014884, 0.019854, 0.034598, 0.077179, 0.20228, 0.56805, 1.6332", \
                        "0.015033, 0.019939, 0.034616, 0.077227, 0.20222, 0.56771, 1.6331", \
                        "0.017684, 0.022061, 0.035571, 0.077348, 0.20213, 0.56788, 1.6333", \
                        "0.024279, 0.028310, 0.039888, 0.078620, 0.20244, 0.56813, 1.6332", \
                        "0.035066, 0.039838, 0.050592, 0.082934, 0.20273, 0.56826, 1.6329", \
                        "0.048057, 0.053759, 0.065295, 0.092023, 0.20375, 0.56840, 1.6336");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024280, 0.027254, 0.034349, 0.049350, 0.083340, 0.17654, 0.46492", \
                        "0.024278, 0.027241, 0.034327, 0.049355, 0.083346, 0.17654, 0.46491", \
                        "0.024266, 0.027252, 0.034350, 0.049332, 0.083352, 0.17651, 0.46492", \
                        "0.024255, 0.027255, 0.034350, 0.049324, 0.083355, 0.17652, 0.46492", \
                        "0.024257, 0.027249, 0.034345, 0.049325, 0.083355, 0.17652, 0.46492", \
                        "0.024366, 0.027409, 0.034533, 0.049595, 0.083621, 0.17665, 0.46492", \
                        "0.024340, 0.027320, 0.034429, 0.049452, 0.083511, 0.17682, 0.46555");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.035016, 0.036987, 0.042657, 0.058741, 0.10419, 0.23506, 0.61533", \
                        "0.035076, 0.037046, 0.042681, 0.058710, 0.10417, 0.23507, 0.61538", \
                        "0.035495, 0.037407, 0.042952, 0.058877, 0.10438, 0.23542, 0.61577", \
                        "0.037583, 0.039425, 0.044844, 0.060617, 0.10608, 0.23724, 0.61772", \
                        "0.042689, 0.044429, 0.049657, 0.065205, 0.11048, 0.24168, 0.62233", \
                        "0.054028, 0.055619, 0.060580, 0.075780, 0.12070, 0.25171, 0.63247", \
                        "0.078082, 0.079506, 0.084142, 0.098930, 0.14332, 0.27382, 0.65444");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.054534, 0.052605, 0.047317, 0.032328, -0.011869, -0.14208, -0.52209", \
                        "0.053537, 0.051601, 0.046302, 0.031309, -0.012910, -0.14313, -0.52317", \
                        "0.052700, 0.050781, 0.045462, 0.030447, -0.013779, -0.14398, -0.52402", \
                        "0.052108, 0.050166, 0.044865, 0.029856, -0.014391, -0.14460, -0.52463", \
                        "0.052814, 0.050876, 0.045581, 0.030545, -0.013699, -0.14391, -0.52393", \
                        "0.054975, 0.053041, 0.047723, 0.032691, -0.011574, -0.14178, -0.52179", \
                        "0.059463, 0.057529, 0.052200, 0.037165, -0.0071021, -0.13729, -0.51731");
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
                    values ("0.039525, 0.043824, 0.055653, 0.087783, 0.17678, 0.43254, 1.1757", \
                        "0.044997, 0.049285, 0.061055, 0.093097, 0.18214, 0.43800, 1.1811", \
                        "0.058036, 0.062251, 0.073832, 0.10569, 0.19477, 0.45084, 1.1940", \
                        "0.083582, 0.088049, 0.099682, 0.13121, 0.22015, 0.47636, 1.2200", \
                        "0.12686, 0.13254, 0.14551, 0.17713, 0.26571, 0.52192, 1.2657", \
                        "0.20550, 0.21310, 0.22972, 0.26305, 0.35069, 0.60654, 1.3503", \
                        "0.36302, 0.37237, 0.39313, 0.43097, 0.51753, 0.77207, 1.5154");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.21225, 0.21704, 0.22809, 0.25030, 0.29255, 0.38183, 0.61176", \
                        "0.21552, 0.22031, 0.23133, 0.25353, 0.29577, 0.38505, 0.61489", \
                        "0.22818, 0.23296, 0.24396, 0.26613, 0.30836, 0.39763, 0.62752", \
                        "0.26228, 0.26704, 0.27800, 0.30021, 0.34240, 0.43169, 0.66160", \
                        "0.33909, 0.34386, 0.35485, 0.37701, 0.41922, 0.50850, 0.73841", \
                        "0.47837, 0.48319, 0.49422, 0.51644, 0.55881, 0.64815, 0.87801", \
                        "0.72595, 0.73071, 0.74175, 0.76392, 0.80620, 0.89557, 1.1259");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.014898, 0.019826, 0.034595, 0.077165, 0.20212, 0.56796, 1.6332", \
                        "0.014884, 0.019854, 0.034598, 0.077179, 0.20228, 0.56805, 1.6332", \
                        "0.015033, 0.019939, 0.034616, 0.077227, 0.20222, 0.56771, 1.6331", \
                        "0.017684, 0.022061, 0.035571, 0.077348, 0.20213, 0.56788, 1.6333", \
                        "0.024279, 0.028310, 0.039888, 0.078620, 0.20244, 0.56813, 1.6332", \
                        "0.035066, 0.039838, 0.050592, 0.082934, 0.20273, 0.56826, 1.6329", \
                        "0.048057, 0.053759, 0.065295, 0.092023, 0.20375, 0.56840, 1.6336");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024280, 0.027254, 0.034349, 0.049350, 0.083340, 0.17654, 0.46492", \
                        "0.024278, 0.027241, 0.034327, 0.049355, 0.083346, 0.17654, 0.46491", \
                        "0.024266, 0.027252, 0.034350, 0.049332, 0.083352, 0.17651, 0.46492", \
                        "0.024255, 0.027255, 0.034350, 0.049324, 0.083355, 0.17652, 0.46492", \
                        "0.024257, 0.027249, 0.034345, 0.049325, 0.083355, 0.17652, 0.46492", \
                        "0.024366, 0.027409, 0.034533, 0.049595, 0.083621, 0.17665, 0.46492", \
                        "0.024340, 0.027320, 0.034429, 0.049452, 0.083511, 0.17682, 0.46555");
                }
            }
        }
    }
}
