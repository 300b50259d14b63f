/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_n40C_1v60") {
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
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.0055150;
        leakage_power () {
            value : 0.0055150;
            when : "!A";
        }
        leakage_power () {
            value : 0.0055150;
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
            capacitance : 0.0020017;
            rise_capacitance : 0.0020010;
            fall_capacitance : 0.0020025;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.077319;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092785, 0.10546, 0.13791, 0.22207, 0.44482, 1.0388, 2.6248", \
                        "0.098735, 0.11138, 0.14382, 0.22805, 0.45081, 1.0448, 2.6307", \
                        "0.11256, 0.12511, 0.15755, 0.24190, 0.46479, 1.0588, 2.6447", \
                        "0.14521, 0.15764, 0.18994, 0.27447, 0.49769, 1.0919, 2.6779", \
                        "0.21115, 0.22384, 0.25628, 0.34069, 0.56419, 1.1587, 2.7448", \
                        "0.32444, 0.33751, 0.37015, 0.45502, 0.67890, 1.2735, 2.8597", \
                        "0.51892, 0.53346, 0.56731, 0.65197, 0.87583, 1.4712, 3.0574");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11502, 0.12342, 0.14245, 0.18687, 0.30018, 0.60148, 1.4058", \
                        "0.12200, 0.13042, 0.14949, 0.19392, 0.30724, 0.60849, 1.4128", \
                        "0.13905, 0.14745, 0.16650, 0.21098, 0.32431, 0.62554, 1.4299", \
                        "0.17994, 0.18830, 0.20738, 0.25194, 0.36531, 0.66658, 1.4709", \
                        "0.27609, 0.28442, 0.30351, 0.34821, 0.46180, 0.76317, 1.5675", \
                        "0.48356, 0.49278, 0.51314, 0.55906, 0.67290, 0.97424, 1.7786", \
                        "0.88592, 0.89782, 0.92219, 0.97168, 1.0872, 1.3893, 2.1933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037353, 0.052846, 0.094922, 0.20817, 0.51098, 1.3192, 3.4775", \
                        "0.037274, 0.052888, 0.094986, 0.20822, 0.51085, 1.3193, 3.4775", \
                        "0.037322, 0.052846, 0.094970, 0.20824, 0.51100, 1.3191, 3.4775", \
                        "0.037372, 0.052874, 0.095008, 0.20822, 0.51099, 1.3191, 3.4774", \
                        "0.038987, 0.054231, 0.095667, 0.20829, 0.51103, 1.3193, 3.4775", \
                        "0.042389, 0.056855, 0.097434, 0.20990, 0.51156, 1.3192, 3.4777", \
                        "0.051732, 0.064475, 0.10197, 0.21128, 0.51332, 1.3206, 3.4775");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025760, 0.033252, 0.052696, 0.10525, 0.25079, 0.64469, 1.6974", \
                        "0.025751, 0.033243, 0.052696, 0.10525, 0.25079, 0.64464, 1.6973", \
                        "0.025765, 0.033220, 0.052695, 0.10521, 0.25077, 0.64470, 1.6973", \
                        "0.025848, 0.033313, 0.052732, 0.10523, 0.25077, 0.64464, 1.6973", \
                        "0.026023, 0.033555, 0.052899, 0.10530, 0.25076, 0.64467, 1.6974", \
                        "0.031124, 0.038307, 0.056787, 0.10742, 0.25113, 0.64466, 1.6973", \
                        "0.044041, 0.051321, 0.068731, 0.11547, 0.25498, 0.64594, 1.6974");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0053140, 0.0064512, 0.0093985, 0.017092, 0.037465, 0.091836, 0.23696", \
                        "0.0052549, 0.0063876, 0.0093377, 0.017038, 0.037417, 0.091793, 0.23689", \
                        "0.0051387, 0.0062591, 0.0092040, 0.016916, 0.037319, 0.091670, 0.23682", \
                        "0.0049362, 0.0060538, 0.0089864, 0.016709, 0.037135, 0.091510, 0.23664", \
                        "0.0047339, 0.0058401, 0.0087695, 0.016493, 0.036942, 0.091353, 0.23649", \
                        "0.0045838, 0.0056839, 0.0085930, 0.016307, 0.036768, 0.091199, 0.23638", \
                        "0.0044682, 0.0055624, 0.0084622, 0.016159, 0.036608, 0.091068, 0.23627");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0093291, 0.0083414, 0.0055923, -0.0019658, -0.022301, -0.076652, -0.22182", \
                        "0.0092340, 0.0082514, 0.0055054, -0.0020533, -0.022384, -0.076741, -0.22189", \
                        "0.0091110, 0.0081259, 0.0053836, -0.0021662, -0.022524, -0.076859, -0.22205", \
                        "0.0089792, 0.0079820, 0.0052390, -0.0022968, -0.022611, -0.076968, -0.22216", \
                        "0.0088169, 0.0078125, 0.0050619, -0.0024401, -0.022718, -0.077049, -0.22220", \
                        "0.0086812, 0.0076656, 0.0049068, -0.0025865, -0.022828, -0.077130, -0.22226", \
                        "0.0085705, 0.0075454, 0.0047713, -0.0027303, -0.022951, -0.077210, -0.22231");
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
                    values ("0.092785, 0.10546, 0.13791, 0.22207, 0.44482, 1.0388, 2.6248", \
                        "0.098735, 0.11138, 0.14382, 0.22805, 0.45081, 1.0448, 2.6307", \
                        "0.11256, 0.12511, 0.15755, 0.24190, 0.46479, 1.0588, 2.6447", \
                        "0.14521, 0.15764, 0.18994, 0.27447, 0.49769, 1.0919, 2.6779", \
                        "0.21115, 0.22384, 0.25628, 0.34069, 0.56419, 1.1587, 2.7448", \
                        "0.32444, 0.33751, 0.37015, 0.45502, 0.67890, 1.2735, 2.8597", \
                        "0.51892, 0.53346, 0.56731, 0.65197, 0.87583, 1.4712, 3.0574");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11502, 0.12342, 0.14245, 0.18687, 0.30018, 0.60148, 1.4058", \
                        "0.12200, 0.13042, 0.14949, 0.19392, 0.30724, 0.60849, 1.4128", \
                        "0.13905, 0.14745, 0.16650, 0.21098, 0.32431, 0.62554, 1.4299", \
                        "0.17994, 0.18830, 0.20738, 0.25194, 0.36531, 0.66658, 1.4709", \
                        "0.27609, 0.28442, 0.30351, 0.34821, 0.46180, 0.76317, 1.5675", \
                        "0.48356, 0.49278, 0.51314, 0.55906, 0.67290, 0.97424, 1.7786", \
                        "0.88592, 0.89782, 0.92219, 0.97168, 1.0872, 1.3893, 2.1933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037353, 0.052846, 0.094922, 0.20817, 0.51098, 1.3192, 3.4775", \
                        "0.037274, 0.052888, 0.094986, 0.20822, 0.51085, 1.3193, 3.4775", \
                        "0.037322, 0.052846, 0.094970, 0.20824, 0.51100, 1.3191, 3.4775", \
                        "0.037372, 0.052874, 0.095008, 0.20822, 0.51099, 1.3191, 3.4774", \
                        "0.038987, 0.054231, 0.095667, 0.20829, 0.51103, 1.3193, 3.4775", \
                        "0.042389, 0.056855, 0.097434, 0.20990, 0.51156, 1.3192, 3.4777", \
                        "0.051732, 0.064475, 0.10197, 0.21128, 0.51332, 1.3206, 3.4775");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025760, 0.033252, 0.052696, 0.10525, 0.25079, 0.64469, 1.6974", \
                        "0.025751, 0.033243, 0.052696, 0.10525, 0.25079, 0.64464, 1.6973", \
                        "0.025765, 0.033220, 0.052695, 0.10521, 0.25077, 0.64470, 1.6973", \
                        "0.025848, 0.033313, 0.052732, 0.10523, 0.25077, 0.64464, 1.6973", \
                        "0.026023, 0.033555, 0.052899, 0.10530, 0.25076, 0.64467, 1.6974", \
                        "0.031124, 0.038307, 0.056787, 0.10742, 0.25113, 0.64466, 1.6973", \
                        "0.044041, 0.051321, 0.068731, 0.11547, 0.25498, 0.64594, 1.6974");
                }
            }
        }
    }
}
