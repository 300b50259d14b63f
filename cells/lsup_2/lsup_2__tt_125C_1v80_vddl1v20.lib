/* gatelabs standard cells at tt_125C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_125C_1v80_vddl1v20") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.30715;
        leakage_power () {
            value : 0.31703;
            when : "!A";
        }
        leakage_power () {
            value : 0.29726;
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
            capacitance : 0.0046926;
            rise_capacitance : 0.0046924;
            fall_capacitance : 0.0046928;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.22927;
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
                    values ("0.099069, 0.10617, 0.12336, 0.16353, 0.26652, 0.56022, 1.4132", \
                        "0.10577, 0.11291, 0.13009, 0.17026, 0.27322, 0.56695, 1.4200", \
                        "0.12156, 0.12870, 0.14587, 0.18602, 0.28900, 0.58269, 1.4358", \
                        "0.15963, 0.16673, 0.18379, 0.22373, 0.32668, 0.62052, 1.4737", \
                        "0.25271, 0.25970, 0.27646, 0.31588, 0.41846, 0.71242, 1.5658", \
                        "0.45220, 0.46085, 0.48045, 0.52111, 0.62273, 0.91610, 1.7695", \
                        "0.86383, 0.87411, 0.89766, 0.94312, 1.0441, 1.3359, 2.1886");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.37504, 0.38162, 0.39735, 0.43096, 0.49912, 0.65141, 1.0594", \
                        "0.37917, 0.38580, 0.40153, 0.43514, 0.50334, 0.65564, 1.0637", \
                        "0.39121, 0.39782, 0.41354, 0.44715, 0.51534, 0.66762, 1.0757", \
                        "0.42393, 0.43055, 0.44624, 0.47980, 0.54795, 0.70026, 1.1083", \
                        "0.50590, 0.51246, 0.52817, 0.56169, 0.62983, 0.78206, 1.1902", \
                        "0.68171, 0.68826, 0.70400, 0.73751, 0.80563, 0.95780, 1.3658", \
                        "0.97880, 0.98539, 1.0011, 1.0347, 1.1030, 1.2556, 1.6635");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034211, 0.040065, 0.055980, 0.10181, 0.24601, 0.67959, 1.9463", \
                        "0.034301, 0.040067, 0.055922, 0.10187, 0.24579, 0.67968, 1.9464", \
                        "0.034323, 0.040124, 0.055999, 0.10189, 0.24598, 0.67981, 1.9465", \
                        "0.034298, 0.040013, 0.055946, 0.10187, 0.24616, 0.67990, 1.9467", \
                        "0.035522, 0.041026, 0.056524, 0.10206, 0.24622, 0.67991, 1.9466", \
                        "0.047085, 0.052847, 0.066911, 0.10666, 0.24649, 0.67993, 1.9467", \
                        "0.061692, 0.068071, 0.083308, 0.11771, 0.24857, 0.68045, 1.9468");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037898, 0.042234, 0.053173, 0.078846, 0.14257, 0.32512, 0.88493", \
                        "0.037886, 0.042250, 0.053154, 0.078836, 0.14255, 0.32510, 0.88494", \
                        "0.037893, 0.042226, 0.053146, 0.078823, 0.14257, 0.32512, 0.88495", \
                        "0.037885, 0.042262, 0.053116, 0.078807, 0.14257, 0.32510, 0.88470", \
                        "0.037882, 0.042233, 0.053139, 0.078855, 0.14257, 0.32511, 0.88454", \
                        "0.037868, 0.042233, 0.053107, 0.078864, 0.14256, 0.32510, 0.88447", \
                        "0.038000, 0.042330, 0.053280, 0.079053, 0.14288, 0.32556, 0.88476");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032622, 0.034115, 0.038647, 0.052055, 0.090667, 0.20220, 0.52624", \
                        "0.032566, 0.034067, 0.038592, 0.052001, 0.090618, 0.20216, 0.52619", \
                        "0.032625, 0.034123, 0.038640, 0.052036, 0.090656, 0.20221, 0.52625", \
                        "0.033276, 0.034765, 0.039256, 0.052587, 0.091191, 0.20280, 0.52687", \
                        "0.036861, 0.038304, 0.042683, 0.055812, 0.094293, 0.20594, 0.53011", \
                        "0.046919, 0.048242, 0.052377, 0.065128, 0.10319, 0.21466, 0.53889", \
                        "0.067135, 0.068304, 0.072149, 0.084447, 0.12185, 0.23265, 0.55671");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.044937, 0.043225, 0.038523, 0.025444, -0.012440, -0.12346, -0.44732", \
                        "0.044560, 0.042858, 0.038158, 0.025078, -0.012805, -0.12382, -0.44768", \
                        "0.044032, 0.042322, 0.037625, 0.024540, -0.013348, -0.12437, -0.44822", \
                        "0.043463, 0.041745, 0.037043, 0.023952, -0.013946, -0.12497, -0.44882", \
                        "0.043051, 0.041330, 0.036623, 0.023529, -0.014372, -0.12540, -0.44923", \
                        "0.044360, 0.042642, 0.037940, 0.024845, -0.013061, -0.12408, -0.44792", \
                        "0.047579, 0.045848, 0.041145, 0.028026, -0.0098894, -0.12091, -0.44472");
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
                    values ("0.099069, 0.10617, 0.12336, 0.16353, 0.26652, 0.56022, 1.4132", \
                        "0.10577, 0.11291, 0.13009, 0.17026, 0.27322, 0.56695, 1.4200", \
                        "0.12156, 0.12870, 0.14587, 0.18602, 0.28900, 0.58269, 1.4358", \
                        "0.15963, 0.16673, 0.18379, 0.22373, 0.32668, 0.62052, 1.4737", \
                        "0.25271, 0.25970, 0.27646, 0.31588, 0.41846, 0.71242, 1.5658", \
                        "0.45220, 0.46085, 0.48045, 0.52111, 0.62273, 0.91610, 1.7695", \
                        "0.86383, 0.87411, 0.89766, 0.94312, 1.0441, 1.3359, 2.1886");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.37504, 0.38162, 0.39735, 0.43096, 0.49912, 0.65141, 1.0594", \
                        "0.37917, 0.38580, 0.40153, 0.43514, 0.50334, 0.65564, 1.0637", \
                        "0.39121, 0.39782, 0.41354, 0.44715, 0.51534, 0.66762, 1.0757", \
                        "0.42393, 0.43055, 0.44624, 0.47980, 0.54795, 0.70026, 1.1083", \
                        "0.50590, 0.51246, 0.52817, 0.56169, 0.62983, 0.78206, 1.1902", \
                        "0.68171, 0.68826, 0.70400, 0.73751, 0.80563, 0.95780, 1.3658", \
                        "0.97880, 0.98539, 1.0011, 1.0347, 1.1030, 1.2556, 1.6635");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.034211, 0.040065, 0.055980, 0.10181, 0.24601, 0.67959, 1.9463", \
                        "0.034301, 0.040067, 0.055922, 0.10187, 0.24579, 0.67968, 1.9464", \
                        "0.034323, 0.040124, 0.055999, 0.10189, 0.24598, 0.67981, 1.9465", \
                        "0.034298, 0.040013, 0.055946, 0.10187, 0.24616, 0.67990, 1.9467", \
                        "0.035522, 0.041026, 0.056524, 0.10206, 0.24622, 0.67991, 1.9466", \
                        "0.047085, 0.052847, 0.066911, 0.10666, 0.24649, 0.67993, 1.9467", \
                        "0.061692, 0.068071, 0.083308, 0.11771, 0.24857, 0.68045, 1.9468");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037898, 0.042234, 0.053173, 0.078846, 0.14257, 0.32512, 0.88493", \
                        "0.037886, 0.042250, 0.053154, 0.078836, 0.14255, 0.32510, 0.88494", \
                        "0.037893, 0.042226, 0.053146, 0.078823, 0.14257, 0.32512, 0.88495", \
                        "0.037885, 0.042262, 0.053116, 0.078807, 0.14257, 0.32510, 0.88470", \
                        "0.037882, 0.042233, 0.053139, 0.078855, 0.14257, 0.32511, 0.88454", \
                        "0.037868, 0.042233, 0.053107, 0.078864, 0.14256, 0.32510, 0.88447", \
                        "0.038000, 0.042330, 0.053280, 0.079053, 0.14288, 0.32556, 0.88476");
                }
            }
        }
    }
}
