/* gatelabs standard cells at ss_027C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_027C_1v60_vddl1v40") {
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.016395;
        leakage_power () {
            value : 0.016798;
            when : "!A";
        }
        leakage_power () {
            value : 0.015992;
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
            capacitance : 0.0044582;
            rise_capacitance : 0.0044584;
            fall_capacitance : 0.0044580;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13701;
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
                    values ("0.093353, 0.10287, 0.12806, 0.19336, 0.37431, 0.89637, 2.4150", \
                        "0.099975, 0.10947, 0.13465, 0.19999, 0.38100, 0.90304, 2.4216", \
                        "0.11530, 0.12474, 0.14978, 0.21511, 0.39622, 0.91842, 2.4370", \
                        "0.15123, 0.16054, 0.18529, 0.25050, 0.43198, 0.95453, 2.4733", \
                        "0.23015, 0.23956, 0.26428, 0.32926, 0.51085, 1.0338, 2.5529", \
                        "0.38298, 0.39307, 0.41889, 0.48447, 0.66608, 1.1892, 2.7087", \
                        "0.68745, 0.69949, 0.72773, 0.79436, 0.97569, 1.4992, 3.0189");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.53069, 0.54096, 0.56371, 0.60888, 0.69627, 0.88518, 1.3795", \
                        "0.53309, 0.54325, 0.56606, 0.61127, 0.69864, 0.88758, 1.3818", \
                        "0.54414, 0.55431, 0.57702, 0.62224, 0.70961, 0.89856, 1.3928", \
                        "0.57939, 0.58955, 0.61228, 0.65743, 0.74476, 0.93371, 1.4279", \
                        "0.67180, 0.68193, 0.70459, 0.74968, 0.83696, 1.0258, 1.5202", \
                        "0.89040, 0.90054, 0.92324, 0.96829, 1.0556, 1.2443, 1.7385", \
                        "1.3296, 1.3397, 1.3624, 1.4075, 1.4947, 1.6835, 2.1777");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037550, 0.047809, 0.076683, 0.15968, 0.40606, 1.1283, 3.2333", \
                        "0.037603, 0.047779, 0.076679, 0.15960, 0.40610, 1.1284, 3.2332", \
                        "0.037634, 0.047726, 0.076604, 0.15951, 0.40594, 1.1283, 3.2333", \
                        "0.037558, 0.047727, 0.076532, 0.15955, 0.40596, 1.1284, 3.2331", \
                        "0.039325, 0.049030, 0.077185, 0.15955, 0.40609, 1.1283, 3.2333", \
                        "0.045666, 0.054536, 0.081181, 0.16150, 0.40638, 1.1284, 3.2334", \
                        "0.059366, 0.066668, 0.089739, 0.16477, 0.40778, 1.1290, 3.2333");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.058165, 0.063088, 0.075461, 0.10494, 0.17901, 0.38873, 1.0346", \
                        "0.058114, 0.063059, 0.075427, 0.10490, 0.17905, 0.38873, 1.0346", \
                        "0.058161, 0.063085, 0.075404, 0.10487, 0.17906, 0.38875, 1.0346", \
                        "0.057999, 0.063089, 0.075451, 0.10495, 0.17903, 0.38879, 1.0346", \
                        "0.058319, 0.063057, 0.075397, 0.10487, 0.17901, 0.38873, 1.0345", \
                        "0.058054, 0.063059, 0.075400, 0.10495, 0.17907, 0.38880, 1.0346", \
                        "0.058075, 0.062965, 0.075456, 0.10488, 0.17906, 0.38873, 1.0343");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.022115, 0.023445, 0.027225, 0.037865, 0.068224, 0.15620, 0.41209", \
                        "0.022058, 0.023379, 0.027159, 0.037805, 0.068171, 0.15615, 0.41204", \
                        "0.022030, 0.023346, 0.027099, 0.037742, 0.068138, 0.15614, 0.41203", \
                        "0.022184, 0.023481, 0.027193, 0.037826, 0.068282, 0.15635, 0.41228", \
                        "0.023557, 0.024831, 0.028512, 0.039111, 0.069596, 0.15775, 0.41373", \
                        "0.027153, 0.028394, 0.032031, 0.042575, 0.073019, 0.16123, 0.41731", \
                        "0.035258, 0.036467, 0.040042, 0.050510, 0.080898, 0.16912, 0.42530");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033512, 0.032366, 0.028982, 0.018961, -0.010814, -0.098496, -0.35439", \
                        "0.033032, 0.031889, 0.028506, 0.018492, -0.011288, -0.098972, -0.35486", \
                        "0.032422, 0.031274, 0.027890, 0.017872, -0.011913, -0.099600, -0.35548", \
                        "0.031847, 0.030693, 0.027310, 0.017281, -0.012513, -0.10020, -0.35608", \
                        "0.031410, 0.030261, 0.026872, 0.016844, -0.012959, -0.10065, -0.35652", \
                        "0.031430, 0.030280, 0.026890, 0.016859, -0.012946, -0.10064, -0.35651", \
                        "0.032423, 0.031264, 0.027876, 0.017841, -0.011975, -0.099660, -0.35553");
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
                    values ("0.093353, 0.10287, 0.12806, 0.19336, 0.37431, 0.89637, 2.4150", \
                        "0.099975, 0.10947, 0.13465, 0.19999, 0.38100, 0.90304, 2.4216", \
                        "0.11530, 0.12474, 0.14978, 0.21511, 0.39622, 0.91842, 2.4370", \
                        "0.15123, 0.16054, 0.18529, 0.25050, 0.43198, 0.95453, 2.4733", \
                        "0.23015, 0.23956, 0.26428, 0.32926, 0.51085, 1.0338, 2.5529", \
                        "0.38298, 0.39307, 0.41889, 0.48447, 0.66608, 1.1892, 2.7087", \
                        "0.68745, 0.69949, 0.72773, 0.79436, 0.97569, 1.4992, 3.0189");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.53069, 0.54096, 0.56371, 0.60888, 0.69627, 0.88518, 1.3795", \
                        "0.53309, 0.54325, 0.56606, 0.61127, 0.69864, 0.88758, 1.3818", \
                        "0.54414, 0.55431, 0.57702, 0.62224, 0.70961, 0.89856, 1.3928", \
                        "0.57939, 0.58955, 0.61228, 0.65743, 0.74476, 0.93371, 1.4279", \
                        "0.67180, 0.68193, 0.70459, 0.74968, 0.83696, 1.0258, 1.5202", \
                        "0.89040, 0.90054, 0.92324, 0.96829, 1.0556, 1.2443, 1.7385", \
                        "1.3296, 1.3397, 1.3624, 1.4075, 1.4947, 1.6835, 2.1777");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037550, 0.047809, 0.076683, 0.15968, 0.40606, 1.1283, 3.2333", \
                        "0.037603, 0.047779, 0.076679, 0.15960, 0.40610, 1.1284, 3.2332", \
                        "0.037634, 0.047726, 0.076604, 0.15951, 0.40594, 1.1283, 3.2333", \
                        "0.037558, 0.047727, 0.076532, 0.15955, 0.40596, 1.1284, 3.2331", \
                        "0.039325, 0.049030, 0.077185, 0.15955, 0.40609, 1.1283, 3.2333", \
                        "0.045666, 0.054536, 0.081181, 0.16150, 0.40638, 1.1284, 3.2334", \
                        "0.059366, 0.066668, 0.089739, 0.16477, 0.40778, 1.1290, 3.2333");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.058165, 0.063088, 0.075461, 0.10494, 0.17901, 0.38873, 1.0346", \
                        "0.058114, 0.063059, 0.075427, 0.10490, 0.17905, 0.38873, 1.0346", \
                        "0.058161, 0.063085, 0.075404, 0.10487, 0.17906, 0.38875, 1.0346", \
                        "0.057999, 0.063089, 0.075451, 0.10495, 0.17903, 0.38879, 1.0346", \
                        "0.058319, 0.063057, 0.075397, 0.10487, 0.17901, 0.38873, 1.0345", \
                        "0.058054, 0.063059, 0.075400, 0.10495, 0.17907, 0.38880, 1.0346", \
                        "0.058075, 0.062965, 0.075456, 0.10488, 0.17906, 0.38873, 1.0343");
                }
            }
        }
    }
}
