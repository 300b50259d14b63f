/* gatelabs standard cells at ff_n40C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_n40C_1v95_vddl1v20") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v20";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.032672;
        leakage_power () {
            value : 0.034703;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.034703;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.029768;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.031514;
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
            capacitance : 0.0045341;
            rise_capacitance : 0.0045304;
            fall_capacitance : 0.0045378;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022076;
            rise_capacitance : 0.0022062;
            fall_capacitance : 0.0022091;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.072551;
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
                    values ("0.085649, 0.098618, 0.13193, 0.21879, 0.44624, 1.0488, 2.6549", \
                        "0.092563, 0.10555, 0.13881, 0.22565, 0.45310, 1.0557, 2.6618", \
                        "0.10922, 0.12216, 0.15528, 0.24188, 0.46937, 1.0722, 2.6784", \
                        "0.14975, 0.16248, 0.19523, 0.28141, 0.50883, 1.1121, 2.7188", \
                        "0.24416, 0.25653, 0.28872, 0.37411, 0.60117, 1.2047, 2.8119", \
                        "0.44836, 0.46121, 0.49276, 0.57695, 0.80271, 1.4057, 3.0133", \
                        "0.88667, 0.90141, 0.93319, 1.0160, 1.2401, 1.8415, 3.4485");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.38765, 0.39318, 0.40492, 0.42774, 0.47273, 0.57332, 0.83149", \
                        "0.39257, 0.39808, 0.40984, 0.43267, 0.47762, 0.57824, 0.83654", \
                        "0.40790, 0.41342, 0.42515, 0.44797, 0.49296, 0.59360, 0.85176", \
                        "0.44929, 0.45477, 0.46653, 0.48932, 0.53432, 0.63497, 0.89317", \
                        "0.55051, 0.55599, 0.56767, 0.59040, 0.63531, 0.73590, 0.99416", \
                        "0.78943, 0.79493, 0.80660, 0.82938, 0.87432, 0.97487, 1.2330", \
                        "1.3445, 1.3500, 1.3617, 1.3844, 1.4294, 1.5300, 1.7881");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051877, 0.067823, 0.11122, 0.22860, 0.54333, 1.3846, 3.6309", \
                        "0.051849, 0.067766, 0.11112, 0.22853, 0.54345, 1.3846, 3.6309", \
                        "0.051870, 0.067812, 0.11119, 0.22847, 0.54345, 1.3846, 3.6310", \
                        "0.051913, 0.067834, 0.11123, 0.22846, 0.54345, 1.3846, 3.6310", \
                        "0.054198, 0.068920, 0.11139, 0.22874, 0.54350, 1.3847, 3.6309", \
                        "0.063549, 0.075555, 0.11352, 0.22876, 0.54343, 1.3847, 3.6311", \
                        "0.075269, 0.085772, 0.11875, 0.22915, 0.54375, 1.3848, 3.6311");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023972, 0.027492, 0.035443, 0.053331, 0.096813, 0.21581, 0.55022", \
                        "0.024003, 0.027498, 0.035439, 0.053320, 0.096807, 0.21580, 0.55023", \
                        "0.023991, 0.027473, 0.035459, 0.053342, 0.096848, 0.21578, 0.55022", \
                        "0.023985, 0.027483, 0.035474, 0.053371, 0.096834, 0.21582, 0.55018", \
                        "0.024011, 0.027500, 0.035479, 0.053382, 0.096851, 0.21582, 0.55021", \
                        "0.024008, 0.027502, 0.035481, 0.053385, 0.096852, 0.21580, 0.55016", \
                        "0.024010, 0.027523, 0.035498, 0.053358, 0.096857, 0.21581, 0.55022");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033260, 0.034934, 0.039368, 0.051004, 0.081570, 0.16249, 0.37774", \
                        "0.033227, 0.034899, 0.039326, 0.050962, 0.081530, 0.16245, 0.37771", \
                        "0.033493, 0.035158, 0.039566, 0.051166, 0.081742, 0.16269, 0.37796", \
                        "0.035201, 0.036839, 0.041199, 0.052741, 0.083309, 0.16433, 0.37967", \
                        "0.041278, 0.042866, 0.047134, 0.058586, 0.089098, 0.17016, 0.38559", \
                        "0.055189, 0.056694, 0.060867, 0.072158, 0.10253, 0.18353, 0.39907", \
                        "0.084078, 0.085557, 0.089620, 0.10075, 0.13085, 0.21166, 0.42723");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051389, 0.049941, 0.046003, 0.035083, 0.0051229, -0.075547, -0.29116", \
                        "0.050758, 0.049298, 0.045352, 0.034420, 0.0044739, -0.076202, -0.29174", \
                        "0.050036, 0.048575, 0.044635, 0.033694, 0.0037265, -0.076935, -0.29255", \
                        "0.049468, 0.048024, 0.044051, 0.033103, 0.0031291, -0.077513, -0.29312", \
                        "0.049063, 0.047598, 0.043638, 0.032681, 0.0026955, -0.077951, -0.29353", \
                        "0.048725, 0.047272, 0.043298, 0.032347, 0.0023747, -0.078259, -0.29385", \
                        "0.052247, 0.050803, 0.046804, 0.035848, 0.0058782, -0.074744, -0.29032");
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
                    values ("0.085649, 0.098618, 0.13193, 0.21879, 0.44624, 1.0488, 2.6549", \
                        "0.092563, 0.10555, 0.13881, 0.22565, 0.45310, 1.0557, 2.6618", \
                        "0.10922, 0.12216, 0.15528, 0.24188, 0.46937, 1.0722, 2.6784", \
                        "0.14975, 0.16248, 0.19523, 0.28141, 0.50883, 1.1121, 2.7188", \
                        "0.24416, 0.25653, 0.28872, 0.37411, 0.60117, 1.2047, 2.8119", \
                        "0.44836, 0.46121, 0.49276, 0.57695, 0.80271, 1.4057, 3.0133", \
                        "0.88667, 0.90141, 0.93319, 1.0160, 1.2401, 1.8415, 3.4485");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.38765, 0.39318, 0.40492, 0.42774, 0.47273, 0.57332, 0.83149", \
                        "0.39257, 0.39808, 0.40984, 0.43267, 0.47762, 0.57824, 0.83654", \
                        "0.40790, 0.41342, 0.42515, 0.44797, 0.49296, 0.59360, 0.85176", \
                        "0.44929, 0.45477, 0.46653, 0.48932, 0.53432, 0.63497, 0.89317", \
                        "0.55051, 0.55599, 0.56767, 0.59040, 0.63531, 0.73590, 0.99416", \
                        "0.78943, 0.79493, 0.80660, 0.82938, 0.87432, 0.97487, 1.2330", \
                        "1.3445, 1.3500, 1.3617, 1.3844, 1.4294, 1.5300, 1.7881");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051877, 0.067823, 0.11122, 0.22860, 0.54333, 1.3846, 3.6309", \
                        "0.051849, 0.067766, 0.11112, 0.22853, 0.54345, 1.3846, 3.6309", \
                        "0.051870, 0.067812, 0.11119, 0.22847, 0.54345, 1.3846, 3.6310", \
                        "0.051913, 0.067834, 0.11123, 0.22846, 0.54345, 1.3846, 3.6310", \
                        "0.054198, 0.068920, 0.11139, 0.22874, 0.54350, 1.3847, 3.6309", \
                        "0.063549, 0.075555, 0.11352, 0.22876, 0.54343, 1.3847, 3.6311", \
                        "0.075269, 0.085772, 0.11875, 0.22915, 0.54375, 1.3848, 3.6311");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023972, 0.027492, 0.035443, 0.053331, 0.096813, 0.21581, 0.55022", \
                        "0.024003, 0.027498, 0.035439, 0.053320, 0.096807, 0.21580, 0.55023", \
                        "0.023991, 0.027473, 0.035459, 0.053342, 0.096848, 0.21578, 0.55022", \
                        "0.023985, 0.027483, 0.035474, 0.053371, 0.096834, 0.21582, 0.55018", \
                        "0.024011, 0.027500, 0.035479, 0.053382, 0.096851, 0.21582, 0.55021", \
                        "0.024008, 0.027502, 0.035481, 0.053385, 0.096852, 0.21580, 0.55016", \
                        "0.024010, 0.027523, 0.035498, 0.053358, 0.096857, 0.21581, 0.55022");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056607, 0.069160, 0.10194, 0.18766, 0.41363, 1.0153, 2.6210", \
                        "0.060868, 0.073285, 0.10599, 0.19191, 0.41854, 1.0206, 2.6265", \
                        "0.071878, 0.084085, 0.11642, 0.20205, 0.42899, 1.0316, 2.6379", \
                        "0.095106, 0.10826, 0.14056, 0.22581, 0.45248, 1.0556, 2.6625", \
                        "0.13473, 0.15223, 0.19211, 0.28127, 0.50780, 1.1107, 2.7182", \
                        "0.20374, 0.22872, 0.28437, 0.39808, 0.63665, 1.2398, 2.8473", \
                        "0.34420, 0.37726, 0.45264, 0.60949, 0.91242, 1.5397, 3.1474");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012300, 0.014520, 0.020126, 0.034234, 0.070793, 0.16758, 0.42557", \
                        "0.016696, 0.019013, 0.024402, 0.038427, 0.074968, 0.17176, 0.42971", \
                        "0.022374, 0.025795, 0.033341, 0.048419, 0.084818, 0.18155, 0.43950", \
                        "0.026978, 0.032188, 0.043663, 0.066425, 0.10799, 0.20438, 0.46218", \
                        "0.024966, 0.032838, 0.050328, 0.085223, 0.14844, 0.25785, 0.51482", \
                        "0.0014853, 0.013386, 0.039990, 0.093291, 0.19016, 0.35556, 0.63787", \
                        "-0.080916, -0.062802, -0.022201, 0.059001, 0.20695, 0.46017, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049188, 0.065775, 0.11004, 0.22840, 0.54334, 1.3846, 3.6310", \
                        "0.049158, 0.065825, 0.11018, 0.22815, 0.54343, 1.3846, 3.6309", \
                        "0.049378, 0.065906, 0.11020, 0.22824, 0.54343, 1.3846, 3.6310", \
                        "0.055492, 0.070189, 0.11161, 0.22837, 0.54326, 1.3846, 3.6308", \
                        "0.076287, 0.090846, 0.12827, 0.23439, 0.54349, 1.3846, 3.6310", \
                        "0.11606, 0.13337, 0.17563, 0.27669, 0.55680, 1.3847, 3.6310", \
                        "0.17917, 0.20143, 0.25635, 0.37898, 0.65169, 1.4086, 3.6311");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091265, 0.011748, 0.018551, 0.036283, 0.083623, 0.21040, 0.54900", \
                        "0.011099, 0.013109, 0.018993, 0.036216, 0.083614, 0.21034, 0.54906", \
                        "0.017233, 0.019636, 0.025030, 0.039007, 0.083610, 0.21035, 0.54899", \
                        "0.027596, 0.031254, 0.039245, 0.055084, 0.091278, 0.21039, 0.54901", \
                        "0.045501, 0.051142, 0.063336, 0.087187, 0.13017, 0.22674, 0.54907", \
                        "0.077698, 0.086388, 0.10509, 0.14108, 0.20565, 0.31562, 0.57934", \
                        "0.13821, 0.15229, 0.18133, 0.23586, 0.33214, 0.49792, 0.77570");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011802, 0.013479, 0.017880, 0.029376, 0.059745, 0.14052, 0.35572", \
                        "0.011609, 0.013264, 0.017648, 0.029201, 0.059631, 0.14045, 0.35571", \
                        "0.011487, 0.013128, 0.017453, 0.028966, 0.059442, 0.14038, 0.35567", \
                        "0.011400, 0.013021, 0.017329, 0.028753, 0.059214, 0.14020, 0.35559", \
                        "0.011370, 0.012976, 0.017255, 0.028641, 0.059012, 0.13997, 0.35544", \
                        "0.011915, 0.013430, 0.017576, 0.028811, 0.059019, 0.13983, 0.35528", \
                        "0.014574, 0.015867, 0.019628, 0.030350, 0.059969, 0.14027, 0.35541");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00031996, -0.0012536, -0.0054844, -0.016802, -0.047031, -0.12773, -0.34333", \
                        "0.00017411, -0.0013941, -0.0056007, -0.016895, -0.047107, -0.12782, -0.34339", \
                        "0.0000019114, -0.0015518, -0.0057322, -0.016983, -0.047170, -0.12785, -0.34340", \
                        "-0.00014506, -0.0016973, -0.0058599, -0.017094, -0.047231, -0.12791, -0.34349", \
                        "-0.0000019396, -0.0016023, -0.0058408, -0.017115, -0.047265, -0.12792, -0.34346", \
                        "0.0010123, -0.00067728, -0.0051115, -0.016667, -0.047045, -0.12782, -0.34342", \
                        "0.0042364, 0.0024102, -0.0023267, -0.014477, -0.045665, -0.12709, -0.34305");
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
                    values ("0.056607, 0.069160, 0.10194, 0.18766, 0.41363, 1.0153, 2.6210", \
                        "0.060868, 0.073285, 0.10599, 0.19191, 0.41854, 1.0206, 2.6265", \
                        "0.071878, 0.084085, 0.11642, 0.20205, 0.42899, 1.0316, 2.6379", \
                        "0.095106, 0.10826, 0.14056, 0.22581, 0.45248, 1.0556, 2.6625", \
                        "0.13473, 0.15223, 0.19211, 0.28127, 0.50780, 1.1107, 2.7182", \
                        "0.20374, 0.22872, 0.28437, 0.39808, 0.63665, 1.2398, 2.8473", \
                        "0.34420, 0.37726, 0.45264, 0.60949, 0.91242, 1.5397, 3.1474");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012300, 0.014520, 0.020126, 0.034234, 0.070793, 0.16758, 0.42557", \
                        "0.016696, 0.019013, 0.024402, 0.038427, 0.074968, 0.17176, 0.42971", \
                        "0.022374, 0.025795, 0.033341, 0.048419, 0.084818, 0.18155, 0.43950", \
                        "0.026978, 0.032188, 0.043663, 0.066425, 0.10799, 0.20438, 0.46218", \
                        "0.024966, 0.032838, 0.050328, 0.085223, 0.14844, 0.25785, 0.51482", \
                        "0.0014853, 0.013386, 0.039990, 0.093291, 0.19016, 0.35556, 0.63787", \
                        "-0.080916, -0.062802, -0.022201, 0.059001, 0.20695, 0.46017, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049188, 0.065775, 0.11004, 0.22840, 0.54334, 1.3846, 3.6310", \
                        "0.049158, 0.065825, 0.11018, 0.22815, 0.54343, 1.3846, 3.6309", \
                        "0.049378, 0.065906, 0.11020, 0.22824, 0.54343, 1.3846, 3.6310", \
                        "0.055492, 0.070189, 0.11161, 0.22837, 0.54326, 1.3846, 3.6308", \
                        "0.076287, 0.090846, 0.12827, 0.23439, 0.54349, 1.3846, 3.6310", \
                        "0.11606, 0.13337, 0.17563, 0.27669, 0.55680, 1.3847, 3.6310", \
                        "0.17917, 0.20143, 0.25635, 0.37898, 0.65169, 1.4086, 3.6311");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091265, 0.011748, 0.018551, 0.036283, 0.083623, 0.21040, 0.54900", \
                        "0.011099, 0.013109, 0.018993, 0.036216, 0.083614, 0.21034, 0.54906", \
                        "0.017233, 0.019636, 0.025030, 0.039007, 0.083610, 0.21035, 0.54899", \
                        "0.027596, 0.031254, 0.039245, 0.055084, 0.091278, 0.21039, 0.54901", \
                        "0.045501, 0.051142, 0.063336, 0.087187, 0.13017, 0.22674, 0.54907", \
                        "0.077698, 0.086388, 0.10509, 0.14108, 0.20565, 0.31562, 0.57934", \
                        "0.13821, 0.15229, 0.18133, 0.23586, 0.33214, 0.49792, 0.77570");
                }
            }
        }
    }
}
