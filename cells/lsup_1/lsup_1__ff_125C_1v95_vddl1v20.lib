/* gatelabs standard cells at ff_125C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_125C_1v95_vddl1v20") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v20";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 1.9990;
        leakage_power () {
            value : 2.5665;
            when : "!A";
        }
        leakage_power () {
            value : 1.4315;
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
            capacitance : 0.0048700;
            rise_capacitance : 0.0048697;
            fall_capacitance : 0.0048702;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13195;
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
                    values ("0.073480, 0.081890, 0.10186, 0.14972, 0.27311, 0.60047, 1.4736", \
                        "0.079886, 0.088285, 0.10826, 0.15612, 0.27950, 0.60689, 1.4800", \
                        "0.095362, 0.10374, 0.12363, 0.17145, 0.29493, 0.62234, 1.4955", \
                        "0.13353, 0.14173, 0.16127, 0.20866, 0.33207, 0.65953, 1.5329", \
                        "0.22038, 0.22899, 0.24830, 0.29459, 0.41694, 0.74421, 1.6175", \
                        "0.39662, 0.40628, 0.42712, 0.47282, 0.59323, 0.91889, 1.7914", \
                        "0.75293, 0.76319, 0.78570, 0.83174, 0.94987, 1.2727, 2.1435");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26340, 0.26959, 0.28332, 0.31159, 0.37038, 0.50798, 0.86771", \
                        "0.26659, 0.27282, 0.28649, 0.31480, 0.37358, 0.51118, 0.87091", \
                        "0.27698, 0.28318, 0.29685, 0.32515, 0.38393, 0.52155, 0.88109", \
                        "0.30610, 0.31227, 0.32597, 0.35424, 0.41302, 0.55058, 0.91020", \
                        "0.37746, 0.38365, 0.39731, 0.42555, 0.48429, 0.62185, 0.98159", \
                        "0.50099, 0.50718, 0.52087, 0.54921, 0.60801, 0.74559, 1.1053", \
                        "0.67763, 0.68385, 0.69754, 0.72583, 0.78468, 0.92255, 1.2826");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033378, 0.041745, 0.063805, 0.12571, 0.29884, 0.76565, 2.0120", \
                        "0.033428, 0.041778, 0.063816, 0.12571, 0.29885, 0.76561, 2.0122", \
                        "0.033445, 0.041827, 0.063849, 0.12582, 0.29911, 0.76566, 2.0123", \
                        "0.033586, 0.041930, 0.063962, 0.12582, 0.29915, 0.76553, 2.0122", \
                        "0.038951, 0.046489, 0.066387, 0.12639, 0.29902, 0.76569, 2.0123", \
                        "0.047270, 0.054918, 0.073492, 0.12887, 0.29938, 0.76543, 2.0120", \
                        "0.054319, 0.062354, 0.080691, 0.13314, 0.30002, 0.76589, 2.0121");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027992, 0.032537, 0.043468, 0.069244, 0.13446, 0.31504, 0.81539", \
                        "0.027952, 0.032563, 0.043456, 0.069212, 0.13450, 0.31500, 0.81543", \
                        "0.027984, 0.032534, 0.043462, 0.069252, 0.13446, 0.31499, 0.81532", \
                        "0.027984, 0.032531, 0.043453, 0.069253, 0.13445, 0.31494, 0.81530", \
                        "0.027987, 0.032516, 0.043451, 0.069257, 0.13446, 0.31496, 0.81532", \
                        "0.028124, 0.032688, 0.043637, 0.069475, 0.13450, 0.31501, 0.81517", \
                        "0.028146, 0.032696, 0.043655, 0.069462, 0.13464, 0.31549, 0.81600");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030439, 0.032013, 0.036327, 0.047843, 0.078243, 0.15911, 0.37476", \
                        "0.030429, 0.031996, 0.036310, 0.047826, 0.078235, 0.15910, 0.37475", \
                        "0.030765, 0.032322, 0.036610, 0.048116, 0.078536, 0.15943, 0.37508", \
                        "0.032718, 0.034245, 0.038450, 0.049849, 0.080242, 0.16117, 0.37686", \
                        "0.039185, 0.040627, 0.044646, 0.055753, 0.085919, 0.16677, 0.38248", \
                        "0.052797, 0.054132, 0.057939, 0.068681, 0.098347, 0.17879, 0.39436", \
                        "0.078129, 0.079383, 0.083046, 0.093459, 0.12251, 0.20222, 0.41731");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044531, 0.042812, 0.038449, 0.027149, -0.0029965, -0.083711, -0.29930", \
                        "0.043970, 0.042258, 0.037894, 0.026596, -0.0035530, -0.084260, -0.29985", \
                        "0.043307, 0.041589, 0.037217, 0.025914, -0.0042380, -0.084940, -0.30053", \
                        "0.042717, 0.040987, 0.036616, 0.025308, -0.0048392, -0.085544, -0.30113", \
                        "0.043185, 0.041464, 0.037093, 0.025770, -0.0043898, -0.085088, -0.30066", \
                        "0.046007, 0.044284, 0.039900, 0.028566, -0.0015945, -0.082281, -0.29784", \
                        "0.051391, 0.049666, 0.045280, 0.033932, 0.0037749, -0.076897, -0.29246");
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
                    values ("0.073480, 0.081890, 0.10186, 0.14972, 0.27311, 0.60047, 1.4736", \
                        "0.079886, 0.088285, 0.10826, 0.15612, 0.27950, 0.60689, 1.4800", \
                        "0.095362, 0.10374, 0.12363, 0.17145, 0.29493, 0.62234, 1.4955", \
                        "0.13353, 0.14173, 0.16127, 0.20866, 0.33207, 0.65953, 1.5329", \
                        "0.22038, 0.22899, 0.24830, 0.29459, 0.41694, 0.74421, 1.6175", \
                        "0.39662, 0.40628, 0.42712, 0.47282, 0.59323, 0.91889, 1.7914", \
                        "0.75293, 0.76319, 0.78570, 0.83174, 0.94987, 1.2727, 2.1435");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26340, 0.26959, 0.28332, 0.31159, 0.37038, 0.50798, 0.86771", \
                        "0.26659, 0.27282, 0.28649, 0.31480, 0.37358, 0.51118, 0.87091", \
                        "0.27698, 0.28318, 0.29685, 0.32515, 0.38393, 0.52155, 0.88109", \
                        "0.30610, 0.31227, 0.32597, 0.35424, 0.41302, 0.55058, 0.91020", \
                        "0.37746, 0.38365, 0.39731, 0.42555, 0.48429, 0.62185, 0.98159", \
                        "0.50099, 0.50718, 0.52087, 0.54921, 0.60801, 0.74559, 1.1053", \
                        "0.67763, 0.68385, 0.69754, 0.72583, 0.78468, 0.92255, 1.2826");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033378, 0.041745, 0.063805, 0.12571, 0.29884, 0.76565, 2.0120", \
                        "0.033428, 0.041778, 0.063816, 0.12571, 0.29885, 0.76561, 2.0122", \
                        "0.033445, 0.041827, 0.063849, 0.12582, 0.29911, 0.76566, 2.0123", \
                        "0.033586, 0.041930, 0.063962, 0.12582, 0.29915, 0.76553, 2.0122", \
                        "0.038951, 0.046489, 0.066387, 0.12639, 0.29902, 0.76569, 2.0123", \
                        "0.047270, 0.054918, 0.073492, 0.12887, 0.29938, 0.76543, 2.0120", \
                        "0.054319, 0.062354, 0.080691, 0.13314, 0.30002, 0.76589, 2.0121");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027992, 0.032537, 0.043468, 0.069244, 0.13446, 0.31504, 0.81539", \
                        "0.027952, 0.032563, 0.043456, 0.069212, 0.13450, 0.31500, 0.81543", \
                        "0.027984, 0.032534, 0.043462, 0.069252, 0.13446, 0.31499, 0.81532", \
                        "0.027984, 0.032531, 0.043453, 0.069253, 0.13445, 0.31494, 0.81530", \
                        "0.027987, 0.032516, 0.043451, 0.069257, 0.13446, 0.31496, 0.81532", \
                        "0.028124, 0.032688, 0.043637, 0.069475, 0.13450, 0.31501, 0.81517", \
                        "0.028146, 0.032696, 0.043655, 0.069462, 0.13464, 0.31549, 0.81600");
                }
            }
        }
    }
}
