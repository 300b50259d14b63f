/* gatelabs standard cells at tt_027C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_027C_1v80_vddl1v20") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v20";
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0031800;
        leakage_power () {
            value : 0.0029148;
            when : "!A";
        }
        leakage_power () {
            value : 0.0034452;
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
            capacitance : 0.0018609;
            rise_capacitance : 0.0018612;
            fall_capacitance : 0.0018606;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.041123;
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
                    values ("0.10319, 0.12521, 0.18224, 0.33268, 0.73384, 1.8052, 4.6663", \
                        "0.10782, 0.12998, 0.18731, 0.33793, 0.73903, 1.8103, 4.6714", \
                        "0.11860, 0.14076, 0.19852, 0.34969, 0.75094, 1.8222, 4.6832", \
                        "0.13969, 0.16186, 0.21975, 0.37146, 0.77320, 1.8445, 4.7055", \
                        "0.16640, 0.18907, 0.24806, 0.40003, 0.80228, 1.8739, 4.7349", \
                        "0.19367, 0.21633, 0.27482, 0.42827, 0.83194, 1.9039, 4.7650", \
                        "0.19766, 0.22059, 0.27899, 0.43176, 0.83634, 1.9101, 4.7714");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21478, 0.22801, 0.25752, 0.32479, 0.49379, 0.94230, 2.1397", \
                        "0.22019, 0.23344, 0.26292, 0.33028, 0.49929, 0.94775, 2.1452", \
                        "0.23732, 0.25054, 0.28001, 0.34733, 0.51629, 0.96480, 2.1622", \
                        "0.28267, 0.29586, 0.32531, 0.39264, 0.56167, 1.0102, 2.2075", \
                        "0.39190, 0.40500, 0.43448, 0.50192, 0.67102, 1.1195, 2.3169", \
                        "0.64727, 0.66037, 0.68990, 0.75756, 0.92690, 1.3755, 2.5729", \
                        "1.2325, 1.2465, 1.2770, 1.3453, 1.5150, 1.9637, 3.1609");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066166, 0.095536, 0.17390, 0.38358, 0.94334, 2.4384, 6.4306", \
                        "0.066282, 0.095472, 0.17395, 0.38351, 0.94331, 2.4383, 6.4306", \
                        "0.066310, 0.095620, 0.17397, 0.38360, 0.94335, 2.4384, 6.4306", \
                        "0.066494, 0.095655, 0.17401, 0.38359, 0.94338, 2.4383, 6.4306", \
                        "0.068815, 0.098220, 0.17599, 0.38408, 0.94339, 2.4384, 6.4306", \
                        "0.070189, 0.098895, 0.17736, 0.38728, 0.94493, 2.4384, 6.4306", \
                        "0.075393, 0.10270, 0.17898, 0.38781, 0.94833, 2.4404, 6.4306");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043262, 0.054690, 0.084272, 0.16343, 0.38328, 0.98108, 2.5797", \
                        "0.043257, 0.054699, 0.084314, 0.16346, 0.38324, 0.98104, 2.5797", \
                        "0.043281, 0.054739, 0.084327, 0.16346, 0.38320, 0.98095, 2.5796", \
                        "0.043194, 0.054763, 0.084355, 0.16343, 0.38325, 0.98100, 2.5797", \
                        "0.043390, 0.054863, 0.084409, 0.16344, 0.38319, 0.98099, 2.5795", \
                        "0.043686, 0.055109, 0.084640, 0.16353, 0.38328, 0.98106, 2.5798", \
                        "0.048648, 0.059684, 0.087748, 0.16481, 0.38345, 0.98102, 2.5797");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0025744, 0.0032028, 0.0048213, 0.0091079, 0.020554, 0.051013, 0.12912", \
                        "0.0025527, 0.0031801, 0.0048117, 0.0091042, 0.020549, 0.051003, 0.12912", \
                        "0.0024942, 0.0031228, 0.0047679, 0.0090788, 0.020519, 0.050984, 0.12912", \
                        "0.0024126, 0.0030426, 0.0046873, 0.0090201, 0.020482, 0.050947, 0.12915", \
                        "0.0023067, 0.0029298, 0.0045828, 0.0089162, 0.020396, 0.050886, 0.12927", \
                        "0.0021937, 0.0028169, 0.0044614, 0.0087947, 0.020292, 0.050829, 0.12965", \
                        "0.0020990, 0.0027181, 0.0043541, 0.0086862, 0.020186, 0.050776, 0.13048");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0059369, 0.0053834, 0.0038346, -0.00042407, -0.011876, -0.042452, -0.12410", \
                        "0.0058147, 0.0052602, 0.0037120, -0.00054558, -0.011984, -0.042607, -0.12422", \
                        "0.0056918, 0.0051318, 0.0035765, -0.00067410, -0.012130, -0.042657, -0.12435", \
                        "0.0055887, 0.0050316, 0.0034810, -0.00076815, -0.012212, -0.042798, -0.12449", \
                        "0.0055126, 0.0049487, 0.0033943, -0.00084613, -0.012287, -0.042865, -0.12451", \
                        "0.0054243, 0.0048581, 0.0033049, -0.00092565, -0.012344, -0.042912, -0.12456", \
                        "0.0053412, 0.0047697, 0.0032143, -0.0010099, -0.012406, -0.042957, -0.12460");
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
                    values ("0.10319, 0.12521, 0.18224, 0.33268, 0.73384, 1.8052, 4.6663", \
                        "0.10782, 0.12998, 0.18731, 0.33793, 0.73903, 1.8103, 4.6714", \
                        "0.11860, 0.14076, 0.19852, 0.34969, 0.75094, 1.8222, 4.6832", \
                        "0.13969, 0.16186, 0.21975, 0.37146, 0.77320, 1.8445, 4.7055", \
                        "0.16640, 0.18907, 0.24806, 0.40003, 0.80228, 1.8739, 4.7349", \
                        "0.19367, 0.21633, 0.27482, 0.42827, 0.83194, 1.9039, 4.7650", \
                        "0.19766, 0.22059, 0.27899, 0.43176, 0.83634, 1.9101, 4.7714");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21478, 0.22801, 0.25752, 0.32479, 0.49379, 0.94230, 2.1397", \
                        "0.22019, 0.23344, 0.26292, 0.33028, 0.49929, 0.94775, 2.1452", \
                        "0.23732, 0.25054, 0.28001, 0.34733, 0.51629, 0.96480, 2.1622", \
                        "0.28267, 0.29586, 0.32531, 0.39264, 0.56167, 1.0102, 2.2075", \
                        "0.39190, 0.40500, 0.43448, 0.50192, 0.67102, 1.1195, 2.3169", \
                        "0.64727, 0.66037, 0.68990, 0.75756, 0.92690, 1.3755, 2.5729", \
                        "1.2325, 1.2465, 1.2770, 1.3453, 1.5150, 1.9637, 3.1609");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066166, 0.095536, 0.17390, 0.38358, 0.94334, 2.4384, 6.4306", \
                        "0.066282, 0.095472, 0.17395, 0.38351, 0.94331, 2.4383, 6.4306", \
                        "0.066310, 0.095620, 0.17397, 0.38360, 0.94335, 2.4384, 6.4306", \
                        "0.066494, 0.095655, 0.17401, 0.38359, 0.94338, 2.4383, 6.4306", \
                        "0.068815, 0.098220, 0.17599, 0.38408, 0.94339, 2.4384, 6.4306", \
                        "0.070189, 0.098895, 0.17736, 0.38728, 0.94493, 2.4384, 6.4306", \
                        "0.075393, 0.10270, 0.17898, 0.38781, 0.94833, 2.4404, 6.4306");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043262, 0.054690, 0.084272, 0.16343, 0.38328, 0.98108, 2.5797", \
                        "0.043257, 0.054699, 0.084314, 0.16346, 0.38324, 0.98104, 2.5797", \
                        "0.043281, 0.054739, 0.084327, 0.16346, 0.38320, 0.98095, 2.5796", \
                        "0.043194, 0.054763, 0.084355, 0.16343, 0.38325, 0.98100, 2.5797", \
                        "0.043390, 0.054863, 0.084409, 0.16344, 0.38319, 0.98099, 2.5795", \
                        "0.043686, 0.055109, 0.084640, 0.16353, 0.38328, 0.98106, 2.5798", \
                        "0.048648, 0.059684, 0.087748, 0.16481, 0.38345, 0.98102, 2.5797");
                }
            }
        }
    }
}
