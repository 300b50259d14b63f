/* gatelabs standard cells at tt_n40C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_n40C_1v80_vddl1v40") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v40";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.022190;
        leakage_power () {
            value : 0.021608;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.021608;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.022286;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.023261;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0044863;
            rise_capacitance : 0.0044885;
            fall_capacitance : 0.0044841;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021140;
            rise_capacitance : 0.0021086;
            fall_capacitance : 0.0021194;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.053263;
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
                    values ("0.096334, 0.11446, 0.16139, 0.28282, 0.60139, 1.4480, 3.7067", \
                        "0.10272, 0.12085, 0.16768, 0.28914, 0.60781, 1.4545, 3.7133", \
                        "0.11784, 0.13570, 0.18222, 0.30361, 0.62273, 1.4698, 3.7287", \
                        "0.15264, 0.17038, 0.21663, 0.33788, 0.65739, 1.5052, 3.7645", \
                        "0.22494, 0.24254, 0.28842, 0.40926, 0.72874, 1.5771, 3.8372", \
                        "0.37475, 0.39226, 0.43776, 0.55814, 0.87718, 1.7258, 3.9866", \
                        "0.69890, 0.71655, 0.76157, 0.88107, 1.1994, 2.0476, 4.3089");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34187, 0.34900, 0.36405, 0.39315, 0.45068, 0.57947, 0.90945", \
                        "0.34550, 0.35267, 0.36767, 0.39679, 0.45434, 0.58311, 0.91313", \
                        "0.35999, 0.36712, 0.38210, 0.41122, 0.46877, 0.59757, 0.92756", \
                        "0.40042, 0.40753, 0.42248, 0.45159, 0.50915, 0.63795, 0.96790", \
                        "0.49930, 0.50643, 0.52135, 0.55041, 0.60794, 0.73671, 1.0668", \
                        "0.73144, 0.73853, 0.75346, 0.78249, 0.84000, 0.96872, 1.2987", \
                        "1.2211, 1.2283, 1.2432, 1.2723, 1.3299, 1.4586, 1.7885");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067994, 0.090280, 0.14986, 0.30949, 0.73591, 1.8754, 4.9181", \
                        "0.068047, 0.090258, 0.14970, 0.30943, 0.73601, 1.8754, 4.9182", \
                        "0.067974, 0.090315, 0.14986, 0.30952, 0.73601, 1.8755, 4.9182", \
                        "0.068089, 0.090326, 0.14986, 0.30934, 0.73602, 1.8755, 4.9182", \
                        "0.068710, 0.090771, 0.15009, 0.30954, 0.73598, 1.8754, 4.9181", \
                        "0.071750, 0.092505, 0.15089, 0.30989, 0.73611, 1.8755, 4.9182", \
                        "0.080494, 0.097858, 0.15217, 0.31026, 0.73657, 1.8756, 4.9181");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031253, 0.035367, 0.045236, 0.067885, 0.12318, 0.27387, 0.69714", \
                        "0.031250, 0.035348, 0.045173, 0.067901, 0.12318, 0.27388, 0.69714", \
                        "0.031234, 0.035408, 0.045192, 0.067970, 0.12323, 0.27387, 0.69714", \
                        "0.031258, 0.035410, 0.045281, 0.067933, 0.12323, 0.27388, 0.69713", \
                        "0.031250, 0.035388, 0.045289, 0.067989, 0.12323, 0.27388, 0.69706", \
                        "0.031299, 0.035407, 0.045290, 0.067990, 0.12321, 0.27388, 0.69712", \
                        "0.031312, 0.035548, 0.045415, 0.068113, 0.12330, 0.27390, 0.69706");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026601, 0.028072, 0.031874, 0.041736, 0.067655, 0.13645, 0.31771", \
                        "0.026580, 0.028040, 0.031837, 0.041712, 0.067639, 0.13642, 0.31771", \
                        "0.026721, 0.028160, 0.031927, 0.041794, 0.067761, 0.13658, 0.31785", \
                        "0.027717, 0.029144, 0.032895, 0.042744, 0.068745, 0.13763, 0.31899", \
                        "0.030900, 0.032306, 0.036025, 0.045835, 0.071844, 0.14079, 0.32228", \
                        "0.038545, 0.039918, 0.043594, 0.053360, 0.079340, 0.14833, 0.33007", \
                        "0.056075, 0.057412, 0.061035, 0.070728, 0.096624, 0.16562, 0.34782");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040003, 0.038808, 0.035500, 0.026207, 0.00063317, -0.068116, -0.25180", \
                        "0.039228, 0.038032, 0.034719, 0.025415, -0.00016008, -0.068897, -0.25257", \
                        "0.038496, 0.037299, 0.033974, 0.024659, -0.00091223, -0.069648, -0.25334", \
                        "0.037957, 0.036752, 0.033415, 0.024097, -0.0014694, -0.070200, -0.25389", \
                        "0.037573, 0.036362, 0.033026, 0.023700, -0.0018711, -0.070607, -0.25429", \
                        "0.037757, 0.036542, 0.033185, 0.023856, -0.0017112, -0.070437, -0.25413", \
                        "0.040386, 0.039163, 0.035821, 0.026483, 0.00092370, -0.067788, -0.25148");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                sdf_cond : "SLEEP == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096334, 0.11446, 0.16139, 0.28282, 0.60139, 1.4480, 3.7067", \
                        "0.10272, 0.12085, 0.16768, 0.28914, 0.60781, 1.4545, 3.7133", \
                        "0.11784, 0.13570, 0.18222, 0.30361, 0.62273, 1.4698, 3.7287", \
                        "0.15264, 0.17038, 0.21663, 0.33788, 0.65739, 1.5052, 3.7645", \
                        "0.22494, 0.24254, 0.28842, 0.40926, 0.72874, 1.5771, 3.8372", \
                        "0.37475, 0.39226, 0.43776, 0.55814, 0.87718, 1.7258, 3.9866", \
                        "0.69890, 0.71655, 0.76157, 0.88107, 1.1994, 2.0476, 4.3089");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.34187, 0.34900, 0.36405, 0.39315, 0.45068, 0.57947, 0.90945", \
                        "0.34550, 0.35267, 0.36767, 0.39679, 0.45434, 0.58311, 0.91313", \
                        "0.35999, 0.36712, 0.38210, 0.41122, 0.46877, 0.59757, 0.92756", \
                        "0.40042, 0.40753, 0.42248, 0.45159, 0.50915, 0.63795, 0.96790", \
                        "0.49930, 0.50643, 0.52135, 0.55041, 0.60794, 0.73671, 1.0668", \
                        "0.73144, 0.73853, 0.75346, 0.78249, 0.84000, 0.96872, 1.2987", \
                        "1.2211, 1.2283, 1.2432, 1.2723, 1.3299, 1.4586, 1.7885");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067994, 0.090280, 0.14986, 0.30949, 0.73591, 1.8754, 4.9181", \
                        "0.068047, 0.090258, 0.14970, 0.30943, 0.73601, 1.8754, 4.9182", \
                        "0.067974, 0.090315, 0.14986, 0.30952, 0.73601, 1.8755, 4.9182", \
                        "0.068089, 0.090326, 0.14986, 0.30934, 0.73602, 1.8755, 4.9182", \
                        "0.068710, 0.090771, 0.15009, 0.30954, 0.73598, 1.8754, 4.9181", \
                        "0.071750, 0.092505, 0.15089, 0.30989, 0.73611, 1.8755, 4.9182", \
                        "0.080494, 0.097858, 0.15217, 0.31026, 0.73657, 1.8756, 4.9181");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031253, 0.035367, 0.045236, 0.067885, 0.12318, 0.27387, 0.69714", \
                        "0.031250, 0.035348, 0.045173, 0.067901, 0.12318, 0.27388, 0.69714", \
                        "0.031234, 0.035408, 0.045192, 0.067970, 0.12323, 0.27387, 0.69714", \
                        "0.031258, 0.035410, 0.045281, 0.067933, 0.12323, 0.27388, 0.69713", \
                        "0.031250, 0.035388, 0.045289, 0.067989, 0.12323, 0.27388, 0.69706", \
                        "0.031299, 0.035407, 0.045290, 0.067990, 0.12321, 0.27388, 0.69712", \
                        "0.031312, 0.035548, 0.045415, 0.068113, 0.12330, 0.27390, 0.69706");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079734, 0.097254, 0.14310, 0.26303, 0.58062, 1.4267, 3.6853", \
                        "0.084636, 0.10203, 0.14790, 0.26844, 0.58669, 1.4333, 3.6920", \
                        "0.098610, 0.11576, 0.16123, 0.28174, 0.60063, 1.4479, 3.7070", \
                        "0.13000, 0.14700, 0.19220, 0.31209, 0.63095, 1.4789, 3.7387", \
                        "0.19543, 0.21527, 0.26239, 0.38207, 0.70037, 1.5484, 3.8090", \
                        "0.31759, 0.34575, 0.40833, 0.54285, 0.86174, 1.7095, 3.9705", \
                        "0.53683, 0.58291, 0.68034, 0.86792, 1.2323, 2.0826, 4.3439");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015517, 0.018314, 0.025380, 0.043298, 0.089947, 0.21361, 0.54328", \
                        "0.020802, 0.023479, 0.030439, 0.048327, 0.094977, 0.21863, 0.54830", \
                        "0.030768, 0.034408, 0.042409, 0.060157, 0.10676, 0.23039, 0.56005", \
                        "0.044280, 0.049943, 0.062298, 0.086597, 0.13420, 0.25770, 0.58727", \
                        "0.060059, 0.069017, 0.088624, 0.12676, 0.19454, 0.32110, 0.65030", \
                        "0.071040, 0.085556, 0.11728, 0.17839, 0.28514, 0.46270, 0.79635", \
                        "0.051977, 0.076399, 0.12927, 0.22968, 0.40141, 0.68074, 1.1305");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066611, 0.089171, 0.14915, 0.30928, 0.73592, 1.8754, 4.9181", \
                        "0.066564, 0.089147, 0.14934, 0.30916, 0.73592, 1.8753, 4.9182", \
                        "0.066678, 0.089195, 0.14933, 0.30920, 0.73597, 1.8754, 4.9182", \
                        "0.067548, 0.089458, 0.14926, 0.30930, 0.73601, 1.8755, 4.9182", \
                        "0.081653, 0.10093, 0.15502, 0.30942, 0.73603, 1.8755, 4.9180", \
                        "0.11828, 0.13965, 0.19242, 0.32923, 0.73670, 1.8755, 4.9181", \
                        "0.19723, 0.22400, 0.28484, 0.42471, 0.78423, 1.8760, 4.9183");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011500, 0.014741, 0.023197, 0.045568, 0.10549, 0.26588, 0.69460", \
                        "0.012026, 0.014897, 0.023017, 0.045526, 0.10549, 0.26589, 0.69464", \
                        "0.017395, 0.019981, 0.026343, 0.046135, 0.10548, 0.26591, 0.69445", \
                        "0.027858, 0.031723, 0.040273, 0.057285, 0.10792, 0.26593, 0.69453", \
                        "0.046643, 0.052562, 0.065387, 0.090409, 0.13594, 0.27104, 0.69458", \
                        "0.081378, 0.090614, 0.11074, 0.14836, 0.21466, 0.33265, 0.70125", \
                        "0.14725, 0.16258, 0.19492, 0.25291, 0.35236, 0.52145, 0.82978");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098943, 0.011315, 0.015043, 0.024797, 0.050637, 0.11938, 0.30065", \
                        "0.0097257, 0.011137, 0.014886, 0.024654, 0.050572, 0.11935, 0.30064", \
                        "0.0096043, 0.010998, 0.014700, 0.024501, 0.050452, 0.11930, 0.30064", \
                        "0.0095256, 0.010907, 0.014574, 0.024323, 0.050279, 0.11919, 0.30062", \
                        "0.0094702, 0.010843, 0.014501, 0.024212, 0.050106, 0.11902, 0.30060", \
                        "0.0094328, 0.010799, 0.014441, 0.024130, 0.049987, 0.11886, 0.30062", \
                        "0.0094151, 0.010777, 0.014408, 0.024087, 0.049911, 0.11876, 0.30080");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00044614, -0.00089698, -0.0045053, -0.014151, -0.039904, -0.10867, -0.29235", \
                        "0.00035380, -0.00098642, -0.0045776, -0.014215, -0.039982, -0.10873, -0.29241", \
                        "0.00022886, -0.0011003, -0.0046764, -0.014285, -0.040026, -0.10878, -0.29250", \
                        "0.000065885, -0.0012504, -0.0048019, -0.014367, -0.040067, -0.10881, -0.29248", \
                        "-0.00010253, -0.0014179, -0.0049621, -0.014493, -0.040141, -0.10885, -0.29248", \
                        "-0.00016862, -0.0015039, -0.0050743, -0.014623, -0.040244, -0.10891, -0.29253", \
                        "-0.000033481, -0.0013964, -0.0050167, -0.014653, -0.040332, -0.10898, -0.29256");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079734, 0.097254, 0.14310, 0.26303, 0.58062, 1.4267, 3.6853", \
                        "0.084636, 0.10203, 0.14790, 0.26844, 0.58669, 1.4333, 3.6920", \
                        "0.098610, 0.11576, 0.16123, 0.28174, 0.60063, 1.4479, 3.7070", \
                        "0.13000, 0.14700, 0.19220, 0.31209, 0.63095, 1.4789, 3.7387", \
                        "0.19543, 0.21527, 0.26239, 0.38207, 0.70037, 1.5484, 3.8090", \
                        "0.31759, 0.34575, 0.40833, 0.54285, 0.86174, 1.7095, 3.9705", \
                        "0.53683, 0.58291, 0.68034, 0.86792, 1.2323, 2.0826, 4.3439");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015517, 0.018314, 0.025380, 0.043298, 0.089947, 0.21361, 0.54328", \
                        "0.020802, 0.023479, 0.030439, 0.048327, 0.094977, 0.21863, 0.54830", \
                        "0.030768, 0.034408, 0.042409, 0.060157, 0.10676, 0.23039, 0.56005", \
                        "0.044280, 0.049943, 0.062298, 0.086597, 0.13420, 0.25770, 0.58727", \
                        "0.060059, 0.069017, 0.088624, 0.12676, 0.19454, 0.32110, 0.65030", \
                        "0.071040, 0.085556, 0.11728, 0.17839, 0.28514, 0.46270, 0.79635", \
                        "0.051977, 0.076399, 0.12927, 0.22968, 0.40141, 0.68074, 1.1305");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066611, 0.089171, 0.14915, 0.30928, 0.73592, 1.8754, 4.9181", \
                        "0.066564, 0.089147, 0.14934, 0.30916, 0.73592, 1.8753, 4.9182", \
                        "0.066678, 0.089195, 0.14933, 0.30920, 0.73597, 1.8754, 4.9182", \
                        "0.067548, 0.089458, 0.14926, 0.30930, 0.73601, 1.8755, 4.9182", \
                        "0.081653, 0.10093, 0.15502, 0.30942, 0.73603, 1.8755, 4.9180", \
                        "0.11828, 0.13965, 0.19242, 0.32923, 0.73670, 1.8755, 4.9181", \
                        "0.19723, 0.22400, 0.28484, 0.42471, 0.78423, 1.8760, 4.9183");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011500, 0.014741, 0.023197, 0.045568, 0.10549, 0.26588, 0.69460", \
                        "0.012026, 0.014897, 0.023017, 0.045526, 0.10549, 0.26589, 0.69464", \
                        "0.017395, 0.019981, 0.026343, 0.046135, 0.10548, 0.26591, 0.69445", \
                        "0.027858, 0.031723, 0.040273, 0.057285, 0.10792, 0.26593, 0.69453", \
                        "0.046643, 0.052562, 0.065387, 0.090409, 0.13594, 0.27104, 0.69458", \
                        "0.081378, 0.090614, 0.11074, 0.14836, 0.21466, 0.33265, 0.70125", \
                        "0.14725, 0.16258, 0.19492, 0.25291, 0.35236, 0.52145, 0.82978");
                }
            }
        }
    }
}
