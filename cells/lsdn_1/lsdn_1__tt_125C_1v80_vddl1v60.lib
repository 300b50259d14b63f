/* gatelabs standard cells at tt_125C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_125C_1v80_vddl1v60") {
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
    operating_conditions ("tt_125C_1v80_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v60";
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
        cell_leakage_power : 0.075586;
        leakage_power () {
            value : 0.097633;
            when : "!A";
        }
        leakage_power () {
            value : 0.053539;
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
            capacitance : 0.0021315;
            rise_capacitance : 0.0021315;
            fall_capacitance : 0.0021314;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12990;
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
                    values ("0.062091, 0.069877, 0.088756, 0.13646, 0.26218, 0.59713, 1.4915", \
                        "0.066178, 0.073915, 0.092822, 0.14055, 0.26628, 0.60126, 1.4956", \
                        "0.076023, 0.083703, 0.10257, 0.15044, 0.27634, 0.61135, 1.5056", \
                        "0.094605, 0.10255, 0.12170, 0.16970, 0.29578, 0.63090, 1.5252", \
                        "0.11637, 0.12493, 0.14477, 0.19343, 0.32009, 0.65530, 1.5497", \
                        "0.13187, 0.14215, 0.16397, 0.21334, 0.34018, 0.67628, 1.5706", \
                        "0.11349, 0.12747, 0.15478, 0.20803, 0.33519, 0.67136, 1.5666");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077369, 0.084976, 0.10241, 0.14343, 0.24861, 0.52809, 1.2741", \
                        "0.082736, 0.090342, 0.10779, 0.14882, 0.25399, 0.53350, 1.2795", \
                        "0.096281, 0.10385, 0.12127, 0.16237, 0.26761, 0.54715, 1.2931", \
                        "0.12886, 0.13639, 0.15384, 0.19509, 0.30056, 0.58017, 1.3263", \
                        "0.19141, 0.19973, 0.21843, 0.26091, 0.36666, 0.64640, 1.3925", \
                        "0.29419, 0.30421, 0.32542, 0.37045, 0.47795, 0.75843, 1.5044", \
                        "0.46757, 0.48061, 0.50707, 0.55763, 0.66753, 0.94880, 1.6958");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024739, 0.033700, 0.058276, 0.12543, 0.30669, 0.79107, 2.0839", \
                        "0.024768, 0.033721, 0.058223, 0.12550, 0.30673, 0.79107, 2.0840", \
                        "0.024852, 0.033757, 0.058317, 0.12552, 0.30676, 0.79094, 2.0837", \
                        "0.026645, 0.035239, 0.059044, 0.12571, 0.30703, 0.79084, 2.0839", \
                        "0.030672, 0.038720, 0.061563, 0.12730, 0.30746, 0.79117, 2.0839", \
                        "0.039611, 0.046854, 0.067365, 0.12947, 0.30879, 0.79220, 2.0840", \
                        "0.055708, 0.063829, 0.082244, 0.13744, 0.31073, 0.79343, 2.0854");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022226, 0.029255, 0.047825, 0.098431, 0.23760, 0.61233, 1.6136", \
                        "0.022223, 0.029262, 0.047827, 0.098425, 0.23756, 0.61229, 1.6138", \
                        "0.022274, 0.029308, 0.047856, 0.098442, 0.23754, 0.61238, 1.6137", \
                        "0.022609, 0.029646, 0.048084, 0.098504, 0.23761, 0.61249, 1.6139", \
                        "0.026895, 0.033764, 0.051742, 0.10041, 0.23785, 0.61231, 1.6139", \
                        "0.035498, 0.042349, 0.059278, 0.10595, 0.24115, 0.61331, 1.6136", \
                        "0.049690, 0.057593, 0.074867, 0.11760, 0.24566, 0.61629, 1.6153");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0052846, 0.0064550, 0.0094371, 0.017148, 0.037526, 0.091899, 0.23704", \
                        "0.0051334, 0.0062959, 0.0092788, 0.016997, 0.037378, 0.091768, 0.23690", \
                        "0.0048753, 0.0060310, 0.0090094, 0.016751, 0.037166, 0.091537, 0.23664", \
                        "0.0046368, 0.0057655, 0.0087308, 0.016502, 0.036945, 0.091343, 0.23649", \
                        "0.0045776, 0.0056866, 0.0086197, 0.016379, 0.036846, 0.091292, 0.23646", \
                        "0.0049527, 0.0060410, 0.0089445, 0.016676, 0.037155, 0.091615, 0.23681", \
                        "0.0063900, 0.0074471, 0.010311, 0.017986, 0.038448, 0.092917, 0.23815");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010204, 0.0092772, 0.0065668, -0.00092614, -0.021221, -0.075559, -0.22070", \
                        "0.010028, 0.0090755, 0.0063866, -0.0011023, -0.021387, -0.075770, -0.22087", \
                        "0.0097889, 0.0088407, 0.0061580, -0.0013189, -0.021600, -0.075924, -0.22106", \
                        "0.0096144, 0.0086331, 0.0059349, -0.0015126, -0.021747, -0.076054, -0.22118", \
                        "0.0095926, 0.0085878, 0.0058692, -0.0015691, -0.021760, -0.076017, -0.22113", \
                        "0.010009, 0.0089718, 0.0062132, -0.0012427, -0.021408, -0.075628, -0.22070", \
                        "0.011445, 0.010379, 0.0075627, 0.000056250, -0.020121, -0.074316, -0.21936");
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
                    values ("0.062091, 0.069877, 0.088756, 0.13646, 0.26218, 0.59713, 1.4915", \
                        "0.066178, 0.073915, 0.092822, 0.14055, 0.26628, 0.60126, 1.4956", \
                        "0.076023, 0.083703, 0.10257, 0.15044, 0.27634, 0.61135, 1.5056", \
                        "0.094605, 0.10255, 0.12170, 0.16970, 0.29578, 0.63090, 1.5252", \
                        "0.11637, 0.12493, 0.14477, 0.19343, 0.32009, 0.65530, 1.5497", \
                        "0.13187, 0.14215, 0.16397, 0.21334, 0.34018, 0.67628, 1.5706", \
                        "0.11349, 0.12747, 0.15478, 0.20803, 0.33519, 0.67136, 1.5666");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077369, 0.084976, 0.10241, 0.14343, 0.24861, 0.52809, 1.2741", \
                        "0.082736, 0.090342, 0.10779, 0.14882, 0.25399, 0.53350, 1.2795", \
                        "0.096281, 0.10385, 0.12127, 0.16237, 0.26761, 0.54715, 1.2931", \
                        "0.12886, 0.13639, 0.15384, 0.19509, 0.30056, 0.58017, 1.3263", \
                        "0.19141, 0.19973, 0.21843, 0.26091, 0.36666, 0.64640, 1.3925", \
                        "0.29419, 0.30421, 0.32542, 0.37045, 0.47795, 0.75843, 1.5044", \
                        "0.46757, 0.48061, 0.50707, 0.55763, 0.66753, 0.94880, 1.6958");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024739, 0.033700, 0.058276, 0.12543, 0.30669, 0.79107, 2.0839", \
                        "0.024768, 0.033721, 0.058223, 0.12550, 0.30673, 0.79107, 2.0840", \
                        "0.024852, 0.033757, 0.058317, 0.12552, 0.30676, 0.79094, 2.0837", \
                        "0.026645, 0.035239, 0.059044, 0.12571, 0.30703, 0.79084, 2.0839", \
                        "0.030672, 0.038720, 0.061563, 0.12730, 0.30746, 0.79117, 2.0839", \
                        "0.039611, 0.046854, 0.067365, 0.12947, 0.30879, 0.79220, 2.0840", \
                        "0.055708, 0.063829, 0.082244, 0.13744, 0.31073, 0.79343, 2.0854");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022226, 0.029255, 0.047825, 0.098431, 0.23760, 0.61233, 1.6136", \
                        "0.022223, 0.029262, 0.047827, 0.098425, 0.23756, 0.61229, 1.6138", \
                        "0.022274, 0.029308, 0.047856, 0.098442, 0.23754, 0.61238, 1.6137", \
                        "0.022609, 0.029646, 0.048084, 0.098504, 0.23761, 0.61249, 1.6139", \
                        "0.026895, 0.033764, 0.051742, 0.10041, 0.23785, 0.61231, 1.6139", \
                        "0.035498, 0.042349, 0.059278, 0.10595, 0.24115, 0.61331, 1.6136", \
                        "0.049690, 0.057593, 0.074867, 0.11760, 0.24566, 0.61629, 1.6153");
                }
            }
        }
    }
}
