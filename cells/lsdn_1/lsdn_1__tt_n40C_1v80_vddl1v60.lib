/* gatelabs standard cells at tt_n40C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_n40C_1v80_vddl1v60") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v60";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.0062434;
        leakage_power () {
            value : 0.0056726;
            when : "!A";
        }
        leakage_power () {
            value : 0.0068143;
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
            capacitance : 0.0020042;
            rise_capacitance : 0.0020030;
            fall_capacitance : 0.0020054;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.097183;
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
                    values ("0.062782, 0.072688, 0.097986, 0.16336, 0.33645, 0.79822, 2.0311", \
                        "0.067703, 0.077592, 0.10282, 0.16839, 0.34151, 0.80325, 2.0361", \
                        "0.079202, 0.088965, 0.11414, 0.17983, 0.35324, 0.81508, 2.0480", \
                        "0.10171, 0.11158, 0.13676, 0.20260, 0.37620, 0.83813, 2.0711", \
                        "0.13362, 0.14361, 0.16902, 0.23524, 0.40914, 0.87130, 2.1043", \
                        "0.17461, 0.18511, 0.21069, 0.27664, 0.45102, 0.91365, 2.1469", \
                        "0.21077, 0.22328, 0.25065, 0.31653, 0.49042, 0.95344, 2.1871");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.089296, 0.096062, 0.11121, 0.14590, 0.23343, 0.46580, 1.0862", \
                        "0.095898, 0.10267, 0.11782, 0.15252, 0.24002, 0.47243, 1.0927", \
                        "0.11273, 0.11947, 0.13460, 0.16933, 0.25688, 0.48925, 1.1096", \
                        "0.15332, 0.16005, 0.17521, 0.21002, 0.29763, 0.53005, 1.1505", \
                        "0.24785, 0.25467, 0.26996, 0.30495, 0.39270, 0.62519, 1.2456", \
                        "0.43962, 0.44783, 0.46506, 0.50202, 0.59074, 0.82318, 1.4435", \
                        "0.81200, 0.82306, 0.84516, 0.88710, 0.97789, 1.2113, 1.8315");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028616, 0.041096, 0.074763, 0.16520, 0.40716, 1.0528, 2.7771", \
                        "0.028628, 0.041069, 0.074799, 0.16530, 0.40727, 1.0529, 2.7772", \
                        "0.028645, 0.041109, 0.074805, 0.16527, 0.40726, 1.0529, 2.7774", \
                        "0.029471, 0.041724, 0.075015, 0.16530, 0.40725, 1.0529, 2.7773", \
                        "0.030998, 0.042919, 0.076112, 0.16618, 0.40746, 1.0529, 2.7774", \
                        "0.034994, 0.046003, 0.077606, 0.16686, 0.40874, 1.0534, 2.7774", \
                        "0.046406, 0.055645, 0.083401, 0.16850, 0.40920, 1.0549, 2.7777");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020093, 0.025927, 0.041022, 0.081387, 0.19326, 0.49697, 1.3090", \
                        "0.020106, 0.025953, 0.041018, 0.081381, 0.19326, 0.49696, 1.3090", \
                        "0.020106, 0.025944, 0.041036, 0.081381, 0.19326, 0.49698, 1.3090", \
                        "0.020215, 0.026059, 0.041115, 0.081407, 0.19326, 0.49698, 1.3089", \
                        "0.020998, 0.026745, 0.041536, 0.081556, 0.19329, 0.49702, 1.3090", \
                        "0.027772, 0.033381, 0.047317, 0.085536, 0.19460, 0.49703, 1.3091", \
                        "0.040947, 0.047359, 0.061559, 0.095884, 0.19920, 0.49906, 1.3091");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0050279, 0.0061776, 0.0091327, 0.016821, 0.037187, 0.091548, 0.23669", \
                        "0.0049439, 0.0060880, 0.0090420, 0.016738, 0.037128, 0.091476, 0.23662", \
                        "0.0047634, 0.0058935, 0.0088529, 0.016574, 0.036981, 0.091359, 0.23652", \
                        "0.0045361, 0.0056529, 0.0086003, 0.016340, 0.036780, 0.091167, 0.23632", \
                        "0.0043243, 0.0054359, 0.0083642, 0.016101, 0.036564, 0.090985, 0.23615", \
                        "0.0041679, 0.0052726, 0.0081878, 0.015907, 0.036371, 0.090826, 0.23604", \
                        "0.0040571, 0.0051559, 0.0080585, 0.015762, 0.036223, 0.090687, 0.23591");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0096055, 0.0086316, 0.0058959, -0.0016525, -0.021985, -0.076342, -0.22148", \
                        "0.0094432, 0.0084703, 0.0057362, -0.0018096, -0.022143, -0.076497, -0.22164", \
                        "0.0092779, 0.0082987, 0.0055577, -0.0019756, -0.022304, -0.076656, -0.22181", \
                        "0.0091219, 0.0081247, 0.0053877, -0.0021192, -0.022433, -0.076776, -0.22190", \
                        "0.0089408, 0.0079406, 0.0052058, -0.0022791, -0.022544, -0.076868, -0.22200", \
                        "0.0088035, 0.0077928, 0.0050432, -0.0024372, -0.022662, -0.076953, -0.22208", \
                        "0.0086961, 0.0076753, 0.0049084, -0.0025823, -0.022790, -0.077034, -0.22212");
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
                    values ("0.062782, 0.072688, 0.097986, 0.16336, 0.33645, 0.79822, 2.0311", \
                        "0.067703, 0.077592, 0.10282, 0.16839, 0.34151, 0.80325, 2.0361", \
                        "0.079202, 0.088965, 0.11414, 0.17983, 0.35324, 0.81508, 2.0480", \
                        "0.10171, 0.11158, 0.13676, 0.20260, 0.37620, 0.83813, 2.0711", \
                        "0.13362, 0.14361, 0.16902, 0.23524, 0.40914, 0.87130, 2.1043", \
                        "0.17461, 0.18511, 0.21069, 0.27664, 0.45102, 0.91365, 2.1469", \
                        "0.21077, 0.22328, 0.25065, 0.31653, 0.49042, 0.95344, 2.1871");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.089296, 0.096062, 0.11121, 0.14590, 0.23343, 0.46580, 1.0862", \
                        "0.095898, 0.10267, 0.11782, 0.15252, 0.24002, 0.47243, 1.0927", \
                        "0.11273, 0.11947, 0.13460, 0.16933, 0.25688, 0.48925, 1.1096", \
                        "0.15332, 0.16005, 0.17521, 0.21002, 0.29763, 0.53005, 1.1505", \
                        "0.24785, 0.25467, 0.26996, 0.30495, 0.39270, 0.62519, 1.2456", \
                        "0.43962, 0.44783, 0.46506, 0.50202, 0.59074, 0.82318, 1.4435", \
                        "0.81200, 0.82306, 0.84516, 0.88710, 0.97789, 1.2113, 1.8315");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028616, 0.041096, 0.074763, 0.16520, 0.40716, 1.0528, 2.7771", \
                        "0.028628, 0.041069, 0.074799, 0.16530, 0.40727, 1.0529, 2.7772", \
                        "0.028645, 0.041109, 0.074805, 0.16527, 0.40726, 1.0529, 2.7774", \
                        "0.029471, 0.041724, 0.075015, 0.16530, 0.40725, 1.0529, 2.7773", \
                        "0.030998, 0.042919, 0.076112, 0.16618, 0.40746, 1.0529, 2.7774", \
                        "0.034994, 0.046003, 0.077606, 0.16686, 0.40874, 1.0534, 2.7774", \
                        "0.046406, 0.055645, 0.083401, 0.16850, 0.40920, 1.0549, 2.7777");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020093, 0.025927, 0.041022, 0.081387, 0.19326, 0.49697, 1.3090", \
                        "0.020106, 0.025953, 0.041018, 0.081381, 0.19326, 0.49696, 1.3090", \
                        "0.020106, 0.025944, 0.041036, 0.081381, 0.19326, 0.49698, 1.3090", \
                        "0.020215, 0.026059, 0.041115, 0.081407, 0.19326, 0.49698, 1.3089", \
                        "0.020998, 0.026745, 0.041536, 0.081556, 0.19329, 0.49702, 1.3090", \
                        "0.027772, 0.033381, 0.047317, 0.085536, 0.19460, 0.49703, 1.3091", \
                        "0.040947, 0.047359, 0.061559, 0.095884, 0.19920, 0.49906, 1.3091");
                }
            }
        }
    }
}
