/* gatelabs standard cells at ss_125C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_125C_1v60_vddl1v60") {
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
    operating_conditions ("ss_125C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v60";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.12673;
        leakage_power () {
            value : 0.12157;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.12008;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.13624;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.12901;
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
            capacitance : 0.0046259;
            rise_capacitance : 0.0046243;
            fall_capacitance : 0.0046274;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021398;
            rise_capacitance : 0.0021334;
            fall_capacitance : 0.0021463;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.041025;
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
                    values ("0.11950, 0.14245, 0.20073, 0.35125, 0.74794, 1.8046, 4.6253", \
                        "0.12468, 0.14752, 0.20588, 0.35659, 0.75345, 1.8102, 4.6309", \
                        "0.13616, 0.15888, 0.21734, 0.36857, 0.76601, 1.8231, 4.6439", \
                        "0.16011, 0.18283, 0.24115, 0.39278, 0.79110, 1.8488, 4.6699", \
                        "0.20280, 0.22541, 0.28348, 0.43506, 0.83398, 1.8925, 4.7141", \
                        "0.27689, 0.29960, 0.35760, 0.50897, 0.90792, 1.9672, 4.7896", \
                        "0.41621, 0.43954, 0.49746, 0.64769, 1.0462, 2.1058, 4.9290");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.38337, 0.39493, 0.41976, 0.46850, 0.56592, 0.78709, 1.3576", \
                        "0.38247, 0.39409, 0.41887, 0.46763, 0.56507, 0.78631, 1.3569", \
                        "0.38983, 0.40143, 0.42615, 0.47487, 0.57231, 0.79356, 1.3642", \
                        "0.41847, 0.42998, 0.45469, 0.50337, 0.60080, 0.82207, 1.3926", \
                        "0.48588, 0.49741, 0.52208, 0.57071, 0.66814, 0.88941, 1.4600", \
                        "0.59981, 0.61133, 0.63599, 0.68465, 0.78204, 1.0033, 1.5740", \
                        "0.77648, 0.78806, 0.81285, 0.86174, 0.95971, 1.1821, 1.7535");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093284, 0.12144, 0.19654, 0.39812, 0.93715, 2.3774, 6.2235", \
                        "0.093310, 0.12154, 0.19681, 0.39813, 0.93715, 2.3774, 6.2235", \
                        "0.093336, 0.12161, 0.19681, 0.39811, 0.93714, 2.3775, 6.2236", \
                        "0.093392, 0.12156, 0.19670, 0.39816, 0.93708, 2.3775, 6.2236", \
                        "0.095015, 0.12266, 0.19731, 0.39819, 0.93710, 2.3774, 6.2236", \
                        "0.098602, 0.12565, 0.19893, 0.39916, 0.93738, 2.3775, 6.2236", \
                        "0.11081, 0.13429, 0.20271, 0.39976, 0.93822, 2.3777, 6.2237");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052216, 0.059355, 0.076199, 0.11582, 0.21437, 0.48530, 1.2419", \
                        "0.052239, 0.059313, 0.076217, 0.11589, 0.21439, 0.48528, 1.2417", \
                        "0.052186, 0.059299, 0.076255, 0.11585, 0.21441, 0.48546, 1.2416", \
                        "0.052253, 0.059391, 0.076256, 0.11585, 0.21441, 0.48545, 1.2420", \
                        "0.052231, 0.059395, 0.076278, 0.11589, 0.21442, 0.48546, 1.2418", \
                        "0.052423, 0.059541, 0.076280, 0.11600, 0.21449, 0.48545, 1.2417", \
                        "0.052661, 0.059833, 0.076837, 0.11665, 0.21559, 0.48739, 1.2429");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021656, 0.022794, 0.025784, 0.033469, 0.053903, 0.10761, 0.24245", \
                        "0.021528, 0.022688, 0.025640, 0.033397, 0.053822, 0.10752, 0.24239", \
                        "0.021445, 0.022583, 0.025555, 0.033324, 0.053784, 0.10749, 0.24242", \
                        "0.021561, 0.022694, 0.025663, 0.033466, 0.053954, 0.10773, 0.24276", \
                        "0.022782, 0.023897, 0.026852, 0.034633, 0.055171, 0.10904, 0.24442", \
                        "0.026313, 0.027420, 0.030335, 0.038084, 0.058617, 0.11266, 0.24888", \
                        "0.035016, 0.036069, 0.038931, 0.046609, 0.067108, 0.12138, 0.25936");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036603, 0.035632, 0.033001, 0.025672, 0.0054955, -0.048801, -0.19385", \
                        "0.035658, 0.034691, 0.032061, 0.024717, 0.0045512, -0.049753, -0.19483", \
                        "0.034706, 0.033739, 0.031090, 0.023748, 0.0035601, -0.050721, -0.19581", \
                        "0.034024, 0.033047, 0.030393, 0.023028, 0.0028447, -0.051429, -0.19656", \
                        "0.033929, 0.032952, 0.030294, 0.022921, 0.0027446, -0.051521, -0.19664", \
                        "0.034484, 0.033499, 0.030828, 0.023462, 0.0032801, -0.050984, -0.19608", \
                        "0.036157, 0.035174, 0.032501, 0.025128, 0.0049614, -0.049312, -0.19441");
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
                    values ("0.11950, 0.14245, 0.20073, 0.35125, 0.74794, 1.8046, 4.6253", \
                        "0.12468, 0.14752, 0.20588, 0.35659, 0.75345, 1.8102, 4.6309", \
                        "0.13616, 0.15888, 0.21734, 0.36857, 0.76601, 1.8231, 4.6439", \
                        "0.16011, 0.18283, 0.24115, 0.39278, 0.79110, 1.8488, 4.6699", \
                        "0.20280, 0.22541, 0.28348, 0.43506, 0.83398, 1.8925, 4.7141", \
                        "0.27689, 0.29960, 0.35760, 0.50897, 0.90792, 1.9672, 4.7896", \
                        "0.41621, 0.43954, 0.49746, 0.64769, 1.0462, 2.1058, 4.9290");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.38337, 0.39493, 0.41976, 0.46850, 0.56592, 0.78709, 1.3576", \
                        "0.38247, 0.39409, 0.41887, 0.46763, 0.56507, 0.78631, 1.3569", \
                        "0.38983, 0.40143, 0.42615, 0.47487, 0.57231, 0.79356, 1.3642", \
                        "0.41847, 0.42998, 0.45469, 0.50337, 0.60080, 0.82207, 1.3926", \
                        "0.48588, 0.49741, 0.52208, 0.57071, 0.66814, 0.88941, 1.4600", \
                        "0.59981, 0.61133, 0.63599, 0.68465, 0.78204, 1.0033, 1.5740", \
                        "0.77648, 0.78806, 0.81285, 0.86174, 0.95971, 1.1821, 1.7535");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093284, 0.12144, 0.19654, 0.39812, 0.93715, 2.3774, 6.2235", \
                        "0.093310, 0.12154, 0.19681, 0.39813, 0.93715, 2.3774, 6.2235", \
                        "0.093336, 0.12161, 0.19681, 0.39811, 0.93714, 2.3775, 6.2236", \
                        "0.093392, 0.12156, 0.19670, 0.39816, 0.93708, 2.3775, 6.2236", \
                        "0.095015, 0.12266, 0.19731, 0.39819, 0.93710, 2.3774, 6.2236", \
                        "0.098602, 0.12565, 0.19893, 0.39916, 0.93738, 2.3775, 6.2236", \
                        "0.11081, 0.13429, 0.20271, 0.39976, 0.93822, 2.3777, 6.2237");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052216, 0.059355, 0.076199, 0.11582, 0.21437, 0.48530, 1.2419", \
                        "0.052239, 0.059313, 0.076217, 0.11589, 0.21439, 0.48528, 1.2417", \
                        "0.052186, 0.059299, 0.076255, 0.11585, 0.21441, 0.48546, 1.2416", \
                        "0.052253, 0.059391, 0.076256, 0.11585, 0.21441, 0.48545, 1.2420", \
                        "0.052231, 0.059395, 0.076278, 0.11589, 0.21442, 0.48546, 1.2418", \
                        "0.052423, 0.059541, 0.076280, 0.11600, 0.21449, 0.48545, 1.2417", \
                        "0.052661, 0.059833, 0.076837, 0.11665, 0.21559, 0.48739, 1.2429");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10809, 0.12979, 0.18631, 0.33537, 0.73148, 1.7879, 4.6085", \
                        "0.11210, 0.13400, 0.19105, 0.34081, 0.73743, 1.7942, 4.6148", \
                        "0.12430, 0.14595, 0.20311, 0.35357, 0.75100, 1.8083, 4.6292", \
                        "0.15225, 0.17379, 0.23055, 0.38090, 0.77910, 1.8372, 4.6586", \
                        "0.20964, 0.23357, 0.29074, 0.44060, 0.83875, 1.8978, 4.7200", \
                        "0.30450, 0.33760, 0.41326, 0.57724, 0.97534, 2.0346, 4.8579", \
                        "0.45069, 0.50360, 0.61791, 0.84422, 1.2909, 2.3511, 5.1751");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026441, 0.031224, 0.043348, 0.074285, 0.15500, 0.36893, 0.93901", \
                        "0.031741, 0.036503, 0.048629, 0.079579, 0.16031, 0.37423, 0.94432", \
                        "0.044631, 0.049183, 0.061160, 0.092107, 0.17285, 0.38677, 0.95688", \
                        "0.067582, 0.074497, 0.089801, 0.12142, 0.20209, 0.41601, 0.98596", \
                        "0.099923, 0.11096, 0.13530, 0.18297, 0.27006, 0.48374, 1.0535", \
                        "0.14056, 0.15836, 0.19776, 0.27469, 0.40939, 0.64062, 1.2098", \
                        "0.17839, 0.20749, 0.27185, 0.39738, 0.61502, 0.96909, 1.5717");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091013, 0.11968, 0.19560, 0.39755, 0.93703, 2.3774, 6.2235", \
                        "0.091084, 0.11966, 0.19554, 0.39757, 0.93707, 2.3774, 6.2235", \
                        "0.091147, 0.11950, 0.19558, 0.39769, 0.93711, 2.3774, 6.2235", \
                        "0.091396, 0.11974, 0.19545, 0.39771, 0.93712, 2.3774, 6.2235", \
                        "0.10549, 0.13012, 0.20002, 0.39775, 0.93714, 2.3774, 6.2236", \
                        "0.15210, 0.17851, 0.24431, 0.41828, 0.93711, 2.3775, 6.2236", \
                        "0.25194, 0.28401, 0.35957, 0.53534, 0.99031, 2.3775, 6.2236");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022487, 0.028089, 0.043119, 0.083041, 0.19011, 0.47632, 1.2405", \
                        "0.022111, 0.027889, 0.042985, 0.083045, 0.19007, 0.47611, 1.2405", \
                        "0.024072, 0.029055, 0.043056, 0.082986, 0.19007, 0.47634, 1.2401", \
                        "0.036805, 0.041710, 0.052880, 0.086319, 0.19005, 0.47627, 1.2405", \
                        "0.061057, 0.068413, 0.084472, 0.11654, 0.20067, 0.47631, 1.2405", \
                        "0.10551, 0.11716, 0.14182, 0.18880, 0.27475, 0.49824, 1.2405", \
                        "0.18697, 0.20643, 0.24598, 0.31887, 0.44571, 0.66565, 1.2778");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0084221, 0.0095135, 0.012425, 0.020099, 0.040478, 0.094144, 0.22906", \
                        "0.0082748, 0.0094011, 0.012337, 0.020054, 0.040454, 0.094141, 0.22908", \
                        "0.0081625, 0.0092816, 0.012208, 0.019954, 0.040417, 0.094148, 0.22911", \
                        "0.0080554, 0.0091535, 0.012084, 0.019820, 0.040313, 0.094096, 0.22921", \
                        "0.0079875, 0.0090777, 0.011979, 0.019689, 0.040178, 0.094072, 0.22947", \
                        "0.0079539, 0.0090374, 0.011925, 0.019603, 0.040053, 0.094039, 0.23007", \
                        "0.0081266, 0.0091788, 0.012012, 0.019631, 0.040014, 0.094106, 0.23135");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00083004, -0.00023838, -0.0030913, -0.010702, -0.031047, -0.085377, -0.23050", \
                        "0.00075310, -0.00030672, -0.0031505, -0.010762, -0.031103, -0.085434, -0.23059", \
                        "0.00064485, -0.00040208, -0.0032342, -0.010820, -0.031149, -0.085477, -0.23064", \
                        "0.00051458, -0.00052659, -0.0033299, -0.010886, -0.031192, -0.085505, -0.23062", \
                        "0.00041032, -0.00063372, -0.0034342, -0.010972, -0.031240, -0.085530, -0.23063", \
                        "0.00048703, -0.00058231, -0.0034272, -0.011004, -0.031278, -0.085553, -0.23064", \
                        "0.0010511, -0.000060672, -0.0029977, -0.010727, -0.031145, -0.085493, -0.23061");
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
                    values ("0.10809, 0.12979, 0.18631, 0.33537, 0.73148, 1.7879, 4.6085", \
                        "0.11210, 0.13400, 0.19105, 0.34081, 0.73743, 1.7942, 4.6148", \
                        "0.12430, 0.14595, 0.20311, 0.35357, 0.75100, 1.8083, 4.6292", \
                        "0.15225, 0.17379, 0.23055, 0.38090, 0.77910, 1.8372, 4.6586", \
                        "0.20964, 0.23357, 0.29074, 0.44060, 0.83875, 1.8978, 4.7200", \
                        "0.30450, 0.33760, 0.41326, 0.57724, 0.97534, 2.0346, 4.8579", \
                        "0.45069, 0.50360, 0.61791, 0.84422, 1.2909, 2.3511, 5.1751");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026441, 0.031224, 0.043348, 0.074285, 0.15500, 0.36893, 0.93901", \
                        "0.031741, 0.036503, 0.048629, 0.079579, 0.16031, 0.37423, 0.94432", \
                        "0.044631, 0.049183, 0.061160, 0.092107, 0.17285, 0.38677, 0.95688", \
                        "0.067582, 0.074497, 0.089801, 0.12142, 0.20209, 0.41601, 0.98596", \
                        "0.099923, 0.11096, 0.13530, 0.18297, 0.27006, 0.48374, 1.0535", \
                        "0.14056, 0.15836, 0.19776, 0.27469, 0.40939, 0.64062, 1.2098", \
                        "0.17839, 0.20749, 0.27185, 0.39738, 0.61502, 0.96909, 1.5717");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.091013, 0.11968, 0.19560, 0.39755, 0.93703, 2.3774, 6.2235", \
                        "0.091084, 0.11966, 0.19554, 0.39757, 0.93707, 2.3774, 6.2235", \
                        "0.091147, 0.11950, 0.19558, 0.39769, 0.93711, 2.3774, 6.2235", \
                        "0.091396, 0.11974, 0.19545, 0.39771, 0.93712, 2.3774, 6.2235", \
                        "0.10549, 0.13012, 0.20002, 0.39775, 0.93714, 2.3774, 6.2236", \
                        "0.15210, 0.17851, 0.24431, 0.41828, 0.93711, 2.3775, 6.2236", \
                        "0.25194, 0.28401, 0.35957, 0.53534, 0.99031, 2.3775, 6.2236");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022487, 0.028089, 0.043119, 0.083041, 0.19011, 0.47632, 1.2405", \
                        "0.022111, 0.027889, 0.042985, 0.083045, 0.19007, 0.47611, 1.2405", \
                        "0.024072, 0.029055, 0.043056, 0.082986, 0.19007, 0.47634, 1.2401", \
                        "0.036805, 0.041710, 0.052880, 0.086319, 0.19005, 0.47627, 1.2405", \
                        "0.061057, 0.068413, 0.084472, 0.11654, 0.20067, 0.47631, 1.2405", \
                        "0.10551, 0.11716, 0.14182, 0.18880, 0.27475, 0.49824, 1.2405", \
                        "0.18697, 0.20643, 0.24598, 0.31887, 0.44571, 0.66565, 1.2778");
                }
            }
        }
    }
}
