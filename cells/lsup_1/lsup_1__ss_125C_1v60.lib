/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_125C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.12261;
        leakage_power () {
            value : 0.12157;
            when : "!A";
        }
        leakage_power () {
            value : 0.12365;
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
            capacitance : 0.0046402;
            rise_capacitance : 0.0046440;
            fall_capacitance : 0.0046364;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.089012;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.068777, 0.080366, 0.10935, 0.18123, 0.36771, 0.86289, 2.1848", \
                        "0.074246, 0.085779, 0.11476, 0.18674, 0.37328, 0.86848, 2.1904", \
                        "0.086896, 0.098344, 0.12732, 0.19953, 0.38634, 0.88170, 2.2036", \
                        "0.11318, 0.12454, 0.15343, 0.22570, 0.41283, 0.90844, 2.2305", \
                        "0.15711, 0.16902, 0.19846, 0.27111, 0.45844, 0.95435, 2.2767", \
                        "0.23171, 0.24482, 0.27561, 0.34892, 0.53691, 1.0332, 2.3557", \
                        "0.36770, 0.38478, 0.41940, 0.49399, 0.68161, 1.1785, 2.5013");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.37048, 0.38273, 0.40814, 0.45738, 0.55483, 0.77560, 1.3460", \
                        "0.36958, 0.38173, 0.40718, 0.45641, 0.55386, 0.77462, 1.3450", \
                        "0.37692, 0.38903, 0.41443, 0.46361, 0.56101, 0.78180, 1.3521", \
                        "0.40550, 0.41757, 0.44296, 0.49209, 0.58948, 0.81028, 1.3807", \
                        "0.47293, 0.48505, 0.51037, 0.55951, 0.65690, 0.87771, 1.4481", \
                        "0.58692, 0.59913, 0.62446, 0.67359, 0.77095, 0.99179, 1.5622", \
                        "0.76382, 0.77595, 0.80144, 0.85081, 0.94872, 1.1707, 1.7420");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037680, 0.051999, 0.089111, 0.18648, 0.44770, 1.1494, 3.0253", \
                        "0.037591, 0.051897, 0.089148, 0.18621, 0.44760, 1.1494, 3.0253", \
                        "0.037684, 0.051986, 0.089114, 0.18647, 0.44765, 1.1495, 3.0254", \
                        "0.038415, 0.052408, 0.089043, 0.18637, 0.44753, 1.1494, 3.0254", \
                        "0.041587, 0.055287, 0.091140, 0.18714, 0.44770, 1.1494, 3.0253", \
                        "0.049678, 0.062036, 0.095612, 0.18926, 0.44883, 1.1496, 3.0253", \
                        "0.070322, 0.080250, 0.10739, 0.19316, 0.44969, 1.1507, 3.0257");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047089, 0.054640, 0.071952, 0.11152, 0.20948, 0.48055, 1.2372", \
                        "0.047051, 0.054737, 0.071961, 0.11146, 0.20952, 0.48054, 1.2375", \
                        "0.047058, 0.054693, 0.072007, 0.11151, 0.20959, 0.48032, 1.2374", \
                        "0.047027, 0.054714, 0.071959, 0.11152, 0.20957, 0.48057, 1.2374", \
                        "0.047035, 0.054562, 0.071951, 0.11154, 0.20950, 0.48042, 1.2372", \
                        "0.047170, 0.054859, 0.072118, 0.11168, 0.20965, 0.48048, 1.2374", \
                        "0.047403, 0.055107, 0.072495, 0.11223, 0.21069, 0.48251, 1.2383");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020607, 0.021771, 0.024752, 0.032471, 0.052875, 0.10725, 0.25237", \
                        "0.020528, 0.021677, 0.024648, 0.032384, 0.052796, 0.10718, 0.25229", \
                        "0.020440, 0.021586, 0.024561, 0.032311, 0.052755, 0.10715, 0.25228", \
                        "0.020593, 0.021715, 0.024684, 0.032454, 0.052943, 0.10737, 0.25248", \
                        "0.021854, 0.022952, 0.025886, 0.033656, 0.054158, 0.10863, 0.25379", \
                        "0.025440, 0.026506, 0.029391, 0.037119, 0.057619, 0.11214, 0.25734", \
                        "0.034195, 0.035221, 0.038042, 0.045692, 0.066139, 0.12066, 0.26595");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035723, 0.034711, 0.032002, 0.024600, 0.0044345, -0.049816, -0.19498", \
                        "0.034762, 0.033750, 0.031049, 0.023630, 0.0034713, -0.050815, -0.19596", \
                        "0.033798, 0.032782, 0.030070, 0.022652, 0.0024725, -0.051835, -0.19688", \
                        "0.033091, 0.032080, 0.029352, 0.021933, 0.0017481, -0.052534, -0.19765", \
                        "0.033001, 0.031978, 0.029243, 0.021824, 0.0016375, -0.052627, -0.19775", \
                        "0.033541, 0.032524, 0.029789, 0.022359, 0.0021727, -0.052097, -0.19722", \
                        "0.035228, 0.034203, 0.031465, 0.024036, 0.0038508, -0.050422, -0.19552");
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
                    values ("0.068777, 0.080366, 0.10935, 0.18123, 0.36771, 0.86289, 2.1848", \
                        "0.074246, 0.085779, 0.11476, 0.18674, 0.37328, 0.86848, 2.1904", \
                        "0.086896, 0.098344, 0.12732, 0.19953, 0.38634, 0.88170, 2.2036", \
                        "0.11318, 0.12454, 0.15343, 0.22570, 0.41283, 0.90844, 2.2305", \
                        "0.15711, 0.16902, 0.19846, 0.27111, 0.45844, 0.95435, 2.2767", \
                        "0.23171, 0.24482, 0.27561, 0.34892, 0.53691, 1.0332, 2.3557", \
                        "0.36770, 0.38478, 0.41940, 0.49399, 0.68161, 1.1785, 2.5013");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.37048, 0.38273, 0.40814, 0.45738, 0.55483, 0.77560, 1.3460", \
                        "0.36958, 0.38173, 0.40718, 0.45641, 0.55386, 0.77462, 1.3450", \
                        "0.37692, 0.38903, 0.41443, 0.46361, 0.56101, 0.78180, 1.3521", \
                        "0.40550, 0.41757, 0.44296, 0.49209, 0.58948, 0.81028, 1.3807", \
                        "0.47293, 0.48505, 0.51037, 0.55951, 0.65690, 0.87771, 1.4481", \
                        "0.58692, 0.59913, 0.62446, 0.67359, 0.77095, 0.99179, 1.5622", \
                        "0.76382, 0.77595, 0.80144, 0.85081, 0.94872, 1.1707, 1.7420");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037680, 0.051999, 0.089111, 0.18648, 0.44770, 1.1494, 3.0253", \
                        "0.037591, 0.051897, 0.089148, 0.18621, 0.44760, 1.1494, 3.0253", \
                        "0.037684, 0.051986, 0.089114, 0.18647, 0.44765, 1.1495, 3.0254", \
                        "0.038415, 0.052408, 0.089043, 0.18637, 0.44753, 1.1494, 3.0254", \
                        "0.041587, 0.055287, 0.091140, 0.18714, 0.44770, 1.1494, 3.0253", \
                        "0.049678, 0.062036, 0.095612, 0.18926, 0.44883, 1.1496, 3.0253", \
                        "0.070322, 0.080250, 0.10739, 0.19316, 0.44969, 1.1507, 3.0257");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047089, 0.054640, 0.071952, 0.11152, 0.20948, 0.48055, 1.2372", \
                        "0.047051, 0.054737, 0.071961, 0.11146, 0.20952, 0.48054, 1.2375", \
                        "0.047058, 0.054693, 0.072007, 0.11151, 0.20959, 0.48032, 1.2374", \
                        "0.047027, 0.054714, 0.071959, 0.11152, 0.20957, 0.48057, 1.2374", \
                        "0.047035, 0.054562, 0.071951, 0.11154, 0.20950, 0.48042, 1.2372", \
                        "0.047170, 0.054859, 0.072118, 0.11168, 0.20965, 0.48048, 1.2374", \
                        "0.047403, 0.055107, 0.072495, 0.11223, 0.21069, 0.48251, 1.2383");
                }
            }
        }
    }
}
