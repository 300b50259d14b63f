/* gatelabs standard cells at tt_027C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_027C_1v80_vddl1v00") {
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
    operating_conditions ("tt_027C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 0.021984;
        leakage_power () {
            value : 0.021196;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.021195;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.022200;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.023346;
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
            capacitance : 0.0044043;
            rise_capacitance : 0.0044050;
            fall_capacitance : 0.0044036;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022818;
            rise_capacitance : 0.0022773;
            fall_capacitance : 0.0022862;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.053304;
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
                    values ("0.28096, 0.29979, 0.34303, 0.45579, 0.75527, 1.5508, 3.6705", \
                        "0.28886, 0.30764, 0.35088, 0.46365, 0.76318, 1.5588, 3.6784", \
                        "0.30745, 0.32619, 0.36943, 0.48214, 0.78171, 1.5774, 3.6970", \
                        "0.35201, 0.37080, 0.41398, 0.52665, 0.82612, 1.6218, 3.7416", \
                        "0.45940, 0.47802, 0.52118, 0.63367, 0.93284, 1.7286, 3.8487", \
                        "0.72355, 0.74203, 0.78496, 0.89702, 1.1957, 1.9913, 4.1118", \
                        "1.3612, 1.3795, 1.4223, 1.5336, 1.8312, 2.6260, 4.7467");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.1948, 1.2023, 1.2187, 1.2518, 1.3192, 1.4747, 1.8786", \
                        "1.1981, 1.2056, 1.2221, 1.2551, 1.3226, 1.4781, 1.8820", \
                        "1.2091, 1.2166, 1.2331, 1.2662, 1.3337, 1.4891, 1.8931", \
                        "1.2444, 1.2519, 1.2682, 1.3012, 1.3686, 1.5241, 1.9282", \
                        "1.3420, 1.3495, 1.3658, 1.3987, 1.4660, 1.6212, 2.0249", \
                        "1.5840, 1.5915, 1.6078, 1.6408, 1.7080, 1.8634, 2.2667", \
                        "2.1573, 2.1648, 2.1812, 2.2142, 2.2819, 2.4376, 2.8408");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10695, 0.12044, 0.16520, 0.31069, 0.72041, 1.8159, 4.7420", \
                        "0.10673, 0.12028, 0.16517, 0.31074, 0.72041, 1.8160, 4.7419", \
                        "0.10661, 0.12044, 0.16504, 0.31070, 0.72028, 1.8160, 4.7420", \
                        "0.10672, 0.12030, 0.16507, 0.31076, 0.72038, 1.8160, 4.7420", \
                        "0.10621, 0.11976, 0.16487, 0.31084, 0.72034, 1.8161, 4.7420", \
                        "0.10499, 0.11917, 0.16457, 0.31074, 0.72030, 1.8160, 4.7420", \
                        "0.10431, 0.11865, 0.16443, 0.31086, 0.72067, 1.8162, 4.7421");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036758, 0.041592, 0.053225, 0.080926, 0.15146, 0.34606, 0.88629", \
                        "0.036726, 0.041568, 0.053180, 0.080899, 0.15144, 0.34595, 0.88587", \
                        "0.036675, 0.041588, 0.053224, 0.080991, 0.15147, 0.34609, 0.88575", \
                        "0.036750, 0.041559, 0.053167, 0.081002, 0.15148, 0.34601, 0.88627", \
                        "0.036678, 0.041573, 0.053236, 0.080956, 0.15151, 0.34599, 0.88599", \
                        "0.036728, 0.041581, 0.053180, 0.081021, 0.15151, 0.34609, 0.88631", \
                        "0.036779, 0.041579, 0.053186, 0.081025, 0.15152, 0.34607, 0.88584");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039133, 0.040444, 0.044041, 0.053774, 0.079753, 0.14860, 0.32938", \
                        "0.039017, 0.040329, 0.043926, 0.053663, 0.079646, 0.14849, 0.32928", \
                        "0.038949, 0.040255, 0.043855, 0.053584, 0.079571, 0.14842, 0.32922", \
                        "0.039221, 0.040542, 0.044132, 0.053859, 0.079839, 0.14870, 0.32952", \
                        "0.040632, 0.041945, 0.045558, 0.055261, 0.081226, 0.15009, 0.33099", \
                        "0.046466, 0.047782, 0.051360, 0.061021, 0.086933, 0.15582, 0.33684", \
                        "0.064128, 0.065452, 0.069029, 0.078638, 0.10443, 0.17324, 0.35438");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062139, 0.060880, 0.057466, 0.048116, 0.022601, -0.046126, -0.22981", \
                        "0.061636, 0.060382, 0.056970, 0.047622, 0.022107, -0.046619, -0.23031", \
                        "0.060806, 0.059549, 0.056146, 0.046796, 0.021283, -0.047420, -0.23112", \
                        "0.059747, 0.058488, 0.055072, 0.045713, 0.020184, -0.048522, -0.23218", \
                        "0.058733, 0.057467, 0.054047, 0.044683, 0.019156, -0.049536, -0.23325", \
                        "0.057897, 0.056630, 0.053208, 0.043843, 0.018302, -0.050358, -0.23404", \
                        "0.057198, 0.055931, 0.052509, 0.043144, 0.017644, -0.051015, -0.23470");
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
                    values ("0.28096, 0.29979, 0.34303, 0.45579, 0.75527, 1.5508, 3.6705", \
                        "0.28886, 0.30764, 0.35088, 0.46365, 0.76318, 1.5588, 3.6784", \
                        "0.30745, 0.32619, 0.36943, 0.48214, 0.78171, 1.5774, 3.6970", \
                        "0.35201, 0.37080, 0.41398, 0.52665, 0.82612, 1.6218, 3.7416", \
                        "0.45940, 0.47802, 0.52118, 0.63367, 0.93284, 1.7286, 3.8487", \
                        "0.72355, 0.74203, 0.78496, 0.89702, 1.1957, 1.9913, 4.1118", \
                        "1.3612, 1.3795, 1.4223, 1.5336, 1.8312, 2.6260, 4.7467");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.1948, 1.2023, 1.2187, 1.2518, 1.3192, 1.4747, 1.8786", \
                        "1.1981, 1.2056, 1.2221, 1.2551, 1.3226, 1.4781, 1.8820", \
                        "1.2091, 1.2166, 1.2331, 1.2662, 1.3337, 1.4891, 1.8931", \
                        "1.2444, 1.2519, 1.2682, 1.3012, 1.3686, 1.5241, 1.9282", \
                        "1.3420, 1.3495, 1.3658, 1.3987, 1.4660, 1.6212, 2.0249", \
                        "1.5840, 1.5915, 1.6078, 1.6408, 1.7080, 1.8634, 2.2667", \
                        "2.1573, 2.1648, 2.1812, 2.2142, 2.2819, 2.4376, 2.8408");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10695, 0.12044, 0.16520, 0.31069, 0.72041, 1.8159, 4.7420", \
                        "0.10673, 0.12028, 0.16517, 0.31074, 0.72041, 1.8160, 4.7419", \
                        "0.10661, 0.12044, 0.16504, 0.31070, 0.72028, 1.8160, 4.7420", \
                        "0.10672, 0.12030, 0.16507, 0.31076, 0.72038, 1.8160, 4.7420", \
                        "0.10621, 0.11976, 0.16487, 0.31084, 0.72034, 1.8161, 4.7420", \
                        "0.10499, 0.11917, 0.16457, 0.31074, 0.72030, 1.8160, 4.7420", \
                        "0.10431, 0.11865, 0.16443, 0.31086, 0.72067, 1.8162, 4.7421");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036758, 0.041592, 0.053225, 0.080926, 0.15146, 0.34606, 0.88629", \
                        "0.036726, 0.041568, 0.053180, 0.080899, 0.15144, 0.34595, 0.88587", \
                        "0.036675, 0.041588, 0.053224, 0.080991, 0.15147, 0.34609, 0.88575", \
                        "0.036750, 0.041559, 0.053167, 0.081002, 0.15148, 0.34601, 0.88627", \
                        "0.036678, 0.041573, 0.053236, 0.080956, 0.15151, 0.34599, 0.88599", \
                        "0.036728, 0.041581, 0.053180, 0.081021, 0.15151, 0.34609, 0.88631", \
                        "0.036779, 0.041579, 0.053186, 0.081025, 0.15152, 0.34607, 0.88584");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.086552, 0.10310, 0.14624, 0.25876, 0.55666, 1.3503, 3.4689", \
                        "0.090572, 0.10726, 0.15065, 0.26384, 0.56228, 1.3562, 3.4750", \
                        "0.10236, 0.11873, 0.16197, 0.27550, 0.57464, 1.3692, 3.4882", \
                        "0.12874, 0.14495, 0.18783, 0.30093, 0.60044, 1.3957, 3.5152", \
                        "0.18091, 0.20048, 0.24697, 0.35987, 0.65911, 1.4549, 3.5753", \
                        "0.26951, 0.29743, 0.36014, 0.49385, 0.79606, 1.5920, 3.7130", \
                        "0.42025, 0.46225, 0.55604, 0.74339, 1.1066, 1.9101, 4.0317");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020376, 0.023832, 0.032557, 0.054689, 0.11225, 0.26468, 0.67044", \
                        "0.025266, 0.028655, 0.037341, 0.059485, 0.11708, 0.26949, 0.67530", \
                        "0.036196, 0.040096, 0.048848, 0.070831, 0.12844, 0.28086, 0.68659", \
                        "0.051304, 0.057335, 0.070677, 0.097369, 0.15484, 0.30717, 0.71291", \
                        "0.068367, 0.077697, 0.098604, 0.14019, 0.21539, 0.36804, 0.77342", \
                        "0.078637, 0.093241, 0.12612, 0.19189, 0.30979, 0.50823, 0.91355", \
                        "0.056384, 0.079275, 0.13116, 0.23546, 0.42238, 0.73347, 1.2389");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076613, 0.098316, 0.15605, 0.30996, 0.72031, 1.8159, 4.7420", \
                        "0.076544, 0.098234, 0.15608, 0.31001, 0.72033, 1.8160, 4.7418", \
                        "0.076559, 0.098299, 0.15616, 0.30992, 0.72027, 1.8160, 4.7420", \
                        "0.078171, 0.098791, 0.15590, 0.31003, 0.72036, 1.8160, 4.7419", \
                        "0.096752, 0.11471, 0.16531, 0.31116, 0.72036, 1.8159, 4.7419", \
                        "0.14100, 0.16176, 0.21243, 0.34129, 0.72431, 1.8160, 4.7420", \
                        "0.22712, 0.25323, 0.31484, 0.45544, 0.79665, 1.8222, 4.7420");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017313, 0.021467, 0.032342, 0.061203, 0.13821, 0.34369, 0.89089", \
                        "0.017295, 0.021244, 0.032204, 0.061209, 0.13832, 0.34366, 0.89105", \
                        "0.022457, 0.025456, 0.034371, 0.061343, 0.13831, 0.34376, 0.89059", \
                        "0.035543, 0.039640, 0.048964, 0.070566, 0.13943, 0.34361, 0.89093", \
                        "0.058909, 0.064937, 0.078664, 0.10644, 0.16340, 0.34585, 0.89095", \
                        "0.099934, 0.10997, 0.13098, 0.17196, 0.24780, 0.39845, 0.89307", \
                        "0.17286, 0.18901, 0.22290, 0.28728, 0.40031, 0.59603, 1.0002");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011654, 0.013074, 0.016784, 0.026514, 0.052328, 0.12102, 0.30198", \
                        "0.011466, 0.012890, 0.016627, 0.026415, 0.052280, 0.12101, 0.30198", \
                        "0.011311, 0.012716, 0.016436, 0.026253, 0.052184, 0.12097, 0.30197", \
                        "0.011208, 0.012597, 0.016278, 0.026062, 0.052026, 0.12088, 0.30198", \
                        "0.011138, 0.012514, 0.016173, 0.025907, 0.051833, 0.12074, 0.30200", \
                        "0.011138, 0.012501, 0.016137, 0.025825, 0.051690, 0.12057, 0.30208", \
                        "0.011758, 0.013043, 0.016538, 0.026069, 0.051770, 0.12053, 0.30237");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00054443, -0.00080354, -0.0044093, -0.014048, -0.039798, -0.10857, -0.29225", \
                        "0.00043717, -0.00090262, -0.0044960, -0.014123, -0.039866, -0.10864, -0.29231", \
                        "0.00029409, -0.0010324, -0.0046017, -0.014201, -0.039924, -0.10869, -0.29235", \
                        "0.00013657, -0.0011852, -0.0047326, -0.014294, -0.039981, -0.10872, -0.29238", \
                        "0.000050954, -0.0012819, -0.0048407, -0.014392, -0.040041, -0.10875, -0.29240", \
                        "0.00029672, -0.0010769, -0.0047140, -0.014358, -0.040056, -0.10876, -0.29240", \
                        "0.0013976, -0.000041393, -0.0038272, -0.013727, -0.039710, -0.10860, -0.29232");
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
                    values ("0.086552, 0.10310, 0.14624, 0.25876, 0.55666, 1.3503, 3.4689", \
                        "0.090572, 0.10726, 0.15065, 0.26384, 0.56228, 1.3562, 3.4750", \
                        "0.10236, 0.11873, 0.16197, 0.27550, 0.57464, 1.3692, 3.4882", \
                        "0.12874, 0.14495, 0.18783, 0.30093, 0.60044, 1.3957, 3.5152", \
                        "0.18091, 0.20048, 0.24697, 0.35987, 0.65911, 1.4549, 3.5753", \
                        "0.26951, 0.29743, 0.36014, 0.49385, 0.79606, 1.5920, 3.7130", \
                        "0.42025, 0.46225, 0.55604, 0.74339, 1.1066, 1.9101, 4.0317");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020376, 0.023832, 0.032557, 0.054689, 0.11225, 0.26468, 0.67044", \
                        "0.025266, 0.028655, 0.037341, 0.059485, 0.11708, 0.26949, 0.67530", \
                        "0.036196, 0.040096, 0.048848, 0.070831, 0.12844, 0.28086, 0.68659", \
                        "0.051304, 0.057335, 0.070677, 0.097369, 0.15484, 0.30717, 0.71291", \
                        "0.068367, 0.077697, 0.098604, 0.14019, 0.21539, 0.36804, 0.77342", \
                        "0.078637, 0.093241, 0.12612, 0.19189, 0.30979, 0.50823, 0.91355", \
                        "0.056384, 0.079275, 0.13116, 0.23546, 0.42238, 0.73347, 1.2389");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076613, 0.098316, 0.15605, 0.30996, 0.72031, 1.8159, 4.7420", \
                        "0.076544, 0.098234, 0.15608, 0.31001, 0.72033, 1.8160, 4.7418", \
                        "0.076559, 0.098299, 0.15616, 0.30992, 0.72027, 1.8160, 4.7420", \
                        "0.078171, 0.098791, 0.15590, 0.31003, 0.72036, 1.8160, 4.7419", \
                        "0.096752, 0.11471, 0.16531, 0.31116, 0.72036, 1.8159, 4.7419", \
                        "0.14100, 0.16176, 0.21243, 0.34129, 0.72431, 1.8160, 4.7420", \
                        "0.22712, 0.25323, 0.31484, 0.45544, 0.79665, 1.8222, 4.7420");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017313, 0.021467, 0.032342, 0.061203, 0.13821, 0.34369, 0.89089", \
                        "0.017295, 0.021244, 0.032204, 0.061209, 0.13832, 0.34366, 0.89105", \
                        "0.022457, 0.025456, 0.034371, 0.061343, 0.13831, 0.34376, 0.89059", \
                        "0.035543, 0.039640, 0.048964, 0.070566, 0.13943, 0.34361, 0.89093", \
                        "0.058909, 0.064937, 0.078664, 0.10644, 0.16340, 0.34585, 0.89095", \
                        "0.099934, 0.10997, 0.13098, 0.17196, 0.24780, 0.39845, 0.89307", \
                        "0.17286, 0.18901, 0.22290, 0.28728, 0.40031, 0.59603, 1.0002");
                }
            }
        }
    }
}
