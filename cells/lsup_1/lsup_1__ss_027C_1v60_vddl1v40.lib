/* gatelabs standard cells at ss_027C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_027C_1v60_vddl1v40") {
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
    operating_conditions ("ss_027C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v40";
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
        cell_leakage_power : 0.013574;
        leakage_power () {
            value : 0.013772;
            when : "!A";
        }
        leakage_power () {
            value : 0.013377;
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
            capacitance : 0.0044157;
            rise_capacitance : 0.0044160;
            fall_capacitance : 0.0044154;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.074937;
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
                    values ("0.084654, 0.098664, 0.13367, 0.22067, 0.44804, 1.0521, 2.6645", \
                        "0.091133, 0.10510, 0.14011, 0.22720, 0.45460, 1.0587, 2.6711", \
                        "0.10633, 0.12017, 0.15502, 0.24225, 0.46988, 1.0741, 2.6866", \
                        "0.14200, 0.15573, 0.19038, 0.27769, 0.50567, 1.1102, 2.7229", \
                        "0.21568, 0.22955, 0.26420, 0.35131, 0.57946, 1.1844, 2.7973", \
                        "0.36010, 0.37481, 0.41036, 0.49784, 0.72604, 1.3312, 2.9445", \
                        "0.66412, 0.68080, 0.71809, 0.80580, 1.0341, 1.6396, 3.2532");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.47757, 0.48940, 0.51362, 0.55951, 0.64855, 0.84594, 1.3512", \
                        "0.47903, 0.49082, 0.51506, 0.56093, 0.64996, 0.84733, 1.3526", \
                        "0.48988, 0.50171, 0.52585, 0.57174, 0.66071, 0.85813, 1.3634", \
                        "0.52609, 0.53788, 0.56208, 0.60787, 0.69688, 0.89431, 1.3997", \
                        "0.61962, 0.63148, 0.65557, 0.70134, 0.79028, 0.98764, 1.4929", \
                        "0.84070, 0.85253, 0.87667, 0.92243, 1.0113, 1.2086, 1.7138", \
                        "1.2910, 1.3027, 1.3269, 1.3727, 1.4616, 1.6589, 2.1640");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043864, 0.060617, 0.10379, 0.21877, 0.52933, 1.3613, 3.5846", \
                        "0.043806, 0.060566, 0.10381, 0.21893, 0.52922, 1.3612, 3.5846", \
                        "0.043977, 0.060657, 0.10378, 0.21893, 0.52931, 1.3612, 3.5846", \
                        "0.043835, 0.060595, 0.10377, 0.21889, 0.52938, 1.3613, 3.5848", \
                        "0.045735, 0.061959, 0.10425, 0.21885, 0.52937, 1.3613, 3.5847", \
                        "0.051667, 0.066666, 0.10737, 0.22026, 0.52953, 1.3613, 3.5846", \
                        "0.065429, 0.077399, 0.11341, 0.22219, 0.53056, 1.3618, 3.5848");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046134, 0.052964, 0.068328, 0.10311, 0.18786, 0.42081, 1.0764", \
                        "0.046167, 0.053063, 0.068391, 0.10312, 0.18789, 0.42081, 1.0763", \
                        "0.046169, 0.052878, 0.068391, 0.10313, 0.18789, 0.42082, 1.0763", \
                        "0.046131, 0.052978, 0.068368, 0.10316, 0.18794, 0.42082, 1.0763", \
                        "0.046041, 0.053016, 0.068388, 0.10317, 0.18793, 0.42074, 1.0763", \
                        "0.046013, 0.053159, 0.068394, 0.10312, 0.18792, 0.42082, 1.0762", \
                        "0.046365, 0.053120, 0.068377, 0.10323, 0.18794, 0.42078, 1.0764");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020393, 0.021536, 0.024515, 0.032253, 0.052669, 0.10706, 0.25212", \
                        "0.020347, 0.021487, 0.024464, 0.032211, 0.052617, 0.10701, 0.25208", \
                        "0.020337, 0.021469, 0.024436, 0.032189, 0.052636, 0.10703, 0.25210", \
                        "0.020562, 0.021678, 0.024637, 0.032396, 0.052874, 0.10730, 0.25241", \
                        "0.021944, 0.023056, 0.025984, 0.033736, 0.054241, 0.10871, 0.25384", \
                        "0.025727, 0.026808, 0.029717, 0.037444, 0.057943, 0.11246, 0.25762", \
                        "0.035103, 0.036151, 0.039015, 0.046696, 0.067152, 0.12168, 0.26692");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032311, 0.031310, 0.028606, 0.021196, 0.0010133, -0.053285, -0.19844", \
                        "0.031623, 0.030622, 0.027922, 0.020533, 0.00033331, -0.053965, -0.19913", \
                        "0.030859, 0.029878, 0.027155, 0.019737, -0.00044826, -0.054747, -0.19995", \
                        "0.030261, 0.029254, 0.026545, 0.019133, -0.0010730, -0.055372, -0.20051", \
                        "0.029825, 0.028809, 0.026098, 0.018681, -0.0015365, -0.055828, -0.20096", \
                        "0.029790, 0.028789, 0.026078, 0.018645, -0.0015675, -0.055863, -0.20101", \
                        "0.030973, 0.029970, 0.027252, 0.019811, -0.00040074, -0.054688, -0.19982");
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
                    values ("0.084654, 0.098664, 0.13367, 0.22067, 0.44804, 1.0521, 2.6645", \
                        "0.091133, 0.10510, 0.14011, 0.22720, 0.45460, 1.0587, 2.6711", \
                        "0.10633, 0.12017, 0.15502, 0.24225, 0.46988, 1.0741, 2.6866", \
                        "0.14200, 0.15573, 0.19038, 0.27769, 0.50567, 1.1102, 2.7229", \
                        "0.21568, 0.22955, 0.26420, 0.35131, 0.57946, 1.1844, 2.7973", \
                        "0.36010, 0.37481, 0.41036, 0.49784, 0.72604, 1.3312, 2.9445", \
                        "0.66412, 0.68080, 0.71809, 0.80580, 1.0341, 1.6396, 3.2532");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.47757, 0.48940, 0.51362, 0.55951, 0.64855, 0.84594, 1.3512", \
                        "0.47903, 0.49082, 0.51506, 0.56093, 0.64996, 0.84733, 1.3526", \
                        "0.48988, 0.50171, 0.52585, 0.57174, 0.66071, 0.85813, 1.3634", \
                        "0.52609, 0.53788, 0.56208, 0.60787, 0.69688, 0.89431, 1.3997", \
                        "0.61962, 0.63148, 0.65557, 0.70134, 0.79028, 0.98764, 1.4929", \
                        "0.84070, 0.85253, 0.87667, 0.92243, 1.0113, 1.2086, 1.7138", \
                        "1.2910, 1.3027, 1.3269, 1.3727, 1.4616, 1.6589, 2.1640");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043864, 0.060617, 0.10379, 0.21877, 0.52933, 1.3613, 3.5846", \
                        "0.043806, 0.060566, 0.10381, 0.21893, 0.52922, 1.3612, 3.5846", \
                        "0.043977, 0.060657, 0.10378, 0.21893, 0.52931, 1.3612, 3.5846", \
                        "0.043835, 0.060595, 0.10377, 0.21889, 0.52938, 1.3613, 3.5848", \
                        "0.045735, 0.061959, 0.10425, 0.21885, 0.52937, 1.3613, 3.5847", \
                        "0.051667, 0.066666, 0.10737, 0.22026, 0.52953, 1.3613, 3.5846", \
                        "0.065429, 0.077399, 0.11341, 0.22219, 0.53056, 1.3618, 3.5848");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046134, 0.052964, 0.068328, 0.10311, 0.18786, 0.42081, 1.0764", \
                        "0.046167, 0.053063, 0.068391, 0.10312, 0.18789, 0.42081, 1.0763", \
                        "0.046169, 0.052878, 0.068391, 0.10313, 0.18789, 0.42082, 1.0763", \
                        "0.046131, 0.052978, 0.068368, 0.10316, 0.18794, 0.42082, 1.0763", \
                        "0.046041, 0.053016, 0.068388, 0.10317, 0.18793, 0.42074, 1.0763", \
                        "0.046013, 0.053159, 0.068394, 0.10312, 0.18792, 0.42082, 1.0762", \
                        "0.046365, 0.053120, 0.068377, 0.10323, 0.18794, 0.42078, 1.0764");
                }
            }
        }
    }
}
