/* gatelabs standard cells at ss_027C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_027C_1v60_vddl1v20") {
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
    operating_conditions ("ss_027C_1v60_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.014525;
        leakage_power () {
            value : 0.013239;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.013239;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.015421;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.016203;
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
            capacitance : 0.0043424;
            rise_capacitance : 0.0043424;
            fall_capacitance : 0.0043424;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021649;
            rise_capacitance : 0.0021598;
            fall_capacitance : 0.0021700;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.032092;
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
                    values ("0.18740, 0.21610, 0.29098, 0.48620, 0.99954, 2.3656, 6.0112", \
                        "0.19476, 0.22345, 0.29838, 0.49372, 1.0071, 2.3731, 6.0186", \
                        "0.21172, 0.24031, 0.31516, 0.51063, 1.0243, 2.3904, 6.0359", \
                        "0.25145, 0.27979, 0.35424, 0.54973, 1.0641, 2.4308, 6.0766", \
                        "0.34694, 0.37506, 0.44915, 0.64447, 1.1594, 2.5271, 6.1736", \
                        "0.56101, 0.58895, 0.66265, 0.85747, 1.3723, 2.7408, 6.3883", \
                        "1.0179, 1.0458, 1.1191, 1.3134, 1.8276, 3.1964, 6.8448");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.69329, 0.70408, 0.72715, 0.77336, 0.86681, 1.0801, 1.6311", \
                        "0.69659, 0.70724, 0.73042, 0.77659, 0.87013, 1.0834, 1.6344", \
                        "0.70890, 0.71954, 0.74268, 0.78887, 0.88237, 1.0957, 1.6467", \
                        "0.74668, 0.75737, 0.78040, 0.82656, 0.92009, 1.1335, 1.6845", \
                        "0.84657, 0.85723, 0.88023, 0.92627, 1.0196, 1.2329, 1.7839", \
                        "1.0870, 1.0976, 1.1207, 1.1667, 1.2600, 1.4731, 2.0240", \
                        "1.6498, 1.6605, 1.6835, 1.7295, 1.8230, 2.0362, 2.5869");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12530, 0.16026, 0.25482, 0.50716, 1.1798, 2.9775, 7.7782", \
                        "0.12512, 0.16024, 0.25484, 0.50717, 1.1798, 2.9775, 7.7782", \
                        "0.12522, 0.16032, 0.25487, 0.50724, 1.1799, 2.9775, 7.7782", \
                        "0.12519, 0.16041, 0.25477, 0.50711, 1.1799, 2.9776, 7.7782", \
                        "0.12524, 0.16043, 0.25477, 0.50724, 1.1799, 2.9776, 7.7782", \
                        "0.12665, 0.16135, 0.25528, 0.50726, 1.1800, 2.9776, 7.7782", \
                        "0.13100, 0.16421, 0.25633, 0.50798, 1.1800, 2.9776, 7.7783");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054817, 0.061285, 0.076981, 0.11454, 0.20930, 0.47025, 1.1982", \
                        "0.054917, 0.061367, 0.076920, 0.11456, 0.20935, 0.47023, 1.1982", \
                        "0.055003, 0.061147, 0.076939, 0.11464, 0.20937, 0.47020, 1.1982", \
                        "0.054904, 0.061386, 0.077008, 0.11460, 0.20933, 0.47030, 1.1977", \
                        "0.054952, 0.061400, 0.076999, 0.11462, 0.20934, 0.47026, 1.1979", \
                        "0.054890, 0.061399, 0.077046, 0.11468, 0.20937, 0.47028, 1.1981", \
                        "0.054847, 0.061351, 0.077100, 0.11468, 0.20935, 0.47030, 1.1981");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020440, 0.021573, 0.024528, 0.032276, 0.052686, 0.10476, 0.22323", \
                        "0.020371, 0.021503, 0.024467, 0.032217, 0.052624, 0.10471, 0.22321", \
                        "0.020333, 0.021461, 0.024428, 0.032177, 0.052603, 0.10470, 0.22326", \
                        "0.020532, 0.021651, 0.024594, 0.032341, 0.052791, 0.10495, 0.22366", \
                        "0.021803, 0.022909, 0.025841, 0.033583, 0.054062, 0.10635, 0.22536", \
                        "0.025862, 0.026957, 0.029867, 0.037592, 0.058069, 0.11059, 0.23035", \
                        "0.035026, 0.036107, 0.039002, 0.046687, 0.067150, 0.12009, 0.24178");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029949, 0.028970, 0.026297, 0.018906, -0.0013046, -0.055626, -0.20078", \
                        "0.029559, 0.028582, 0.025914, 0.018518, -0.0016933, -0.056004, -0.20116", \
                        "0.029014, 0.028041, 0.025369, 0.017966, -0.0022491, -0.056555, -0.20170", \
                        "0.028463, 0.027483, 0.024796, 0.017387, -0.0028269, -0.057133, -0.20228", \
                        "0.028026, 0.027047, 0.024359, 0.016941, -0.0032746, -0.057588, -0.20273", \
                        "0.027711, 0.026731, 0.024037, 0.016610, -0.0036026, -0.057911, -0.20306", \
                        "0.027597, 0.026614, 0.023918, 0.016494, -0.0037282, -0.058030, -0.20318");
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
                    values ("0.18740, 0.21610, 0.29098, 0.48620, 0.99954, 2.3656, 6.0112", \
                        "0.19476, 0.22345, 0.29838, 0.49372, 1.0071, 2.3731, 6.0186", \
                        "0.21172, 0.24031, 0.31516, 0.51063, 1.0243, 2.3904, 6.0359", \
                        "0.25145, 0.27979, 0.35424, 0.54973, 1.0641, 2.4308, 6.0766", \
                        "0.34694, 0.37506, 0.44915, 0.64447, 1.1594, 2.5271, 6.1736", \
                        "0.56101, 0.58895, 0.66265, 0.85747, 1.3723, 2.7408, 6.3883", \
                        "1.0179, 1.0458, 1.1191, 1.3134, 1.8276, 3.1964, 6.8448");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.69329, 0.70408, 0.72715, 0.77336, 0.86681, 1.0801, 1.6311", \
                        "0.69659, 0.70724, 0.73042, 0.77659, 0.87013, 1.0834, 1.6344", \
                        "0.70890, 0.71954, 0.74268, 0.78887, 0.88237, 1.0957, 1.6467", \
                        "0.74668, 0.75737, 0.78040, 0.82656, 0.92009, 1.1335, 1.6845", \
                        "0.84657, 0.85723, 0.88023, 0.92627, 1.0196, 1.2329, 1.7839", \
                        "1.0870, 1.0976, 1.1207, 1.1667, 1.2600, 1.4731, 2.0240", \
                        "1.6498, 1.6605, 1.6835, 1.7295, 1.8230, 2.0362, 2.5869");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12530, 0.16026, 0.25482, 0.50716, 1.1798, 2.9775, 7.7782", \
                        "0.12512, 0.16024, 0.25484, 0.50717, 1.1798, 2.9775, 7.7782", \
                        "0.12522, 0.16032, 0.25487, 0.50724, 1.1799, 2.9775, 7.7782", \
                        "0.12519, 0.16041, 0.25477, 0.50711, 1.1799, 2.9776, 7.7782", \
                        "0.12524, 0.16043, 0.25477, 0.50724, 1.1799, 2.9776, 7.7782", \
                        "0.12665, 0.16135, 0.25528, 0.50726, 1.1800, 2.9776, 7.7782", \
                        "0.13100, 0.16421, 0.25633, 0.50798, 1.1800, 2.9776, 7.7783");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054817, 0.061285, 0.076981, 0.11454, 0.20930, 0.47025, 1.1982", \
                        "0.054917, 0.061367, 0.076920, 0.11456, 0.20935, 0.47023, 1.1982", \
                        "0.055003, 0.061147, 0.076939, 0.11464, 0.20937, 0.47020, 1.1982", \
                        "0.054904, 0.061386, 0.077008, 0.11460, 0.20933, 0.47030, 1.1977", \
                        "0.054952, 0.061400, 0.076999, 0.11462, 0.20934, 0.47026, 1.1979", \
                        "0.054890, 0.061399, 0.077046, 0.11468, 0.20937, 0.47028, 1.1981", \
                        "0.054847, 0.061351, 0.077100, 0.11468, 0.20935, 0.47030, 1.1981");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14520, 0.17335, 0.24680, 0.43977, 0.95185, 2.3173, 5.9627", \
                        "0.14953, 0.17791, 0.25198, 0.44583, 0.95852, 2.3243, 5.9698", \
                        "0.16328, 0.19149, 0.26575, 0.46041, 0.97413, 2.3406, 5.9864", \
                        "0.19812, 0.22599, 0.29973, 0.49433, 1.0090, 2.3765, 6.0229", \
                        "0.27526, 0.30290, 0.37609, 0.56995, 1.0845, 2.4531, 6.1006", \
                        "0.43529, 0.46915, 0.54960, 0.74333, 1.2572, 2.6259, 6.2745", \
                        "0.73843, 0.78813, 0.89987, 1.1356, 1.6569, 3.0256, 6.6748");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026426, 0.031049, 0.042813, 0.072846, 0.15130, 0.35913, 0.91233", \
                        "0.032141, 0.036743, 0.048505, 0.078569, 0.15705, 0.36489, 0.91809", \
                        "0.045934, 0.050338, 0.061931, 0.091977, 0.17051, 0.37835, 0.93148", \
                        "0.071989, 0.078497, 0.092878, 0.12320, 0.20163, 0.40943, 0.96250", \
                        "0.11192, 0.12228, 0.14524, 0.19026, 0.27353, 0.48105, 1.0340", \
                        "0.16927, 0.18633, 0.22384, 0.29685, 0.42464, 0.64652, 1.1988", \
                        "0.23958, 0.26876, 0.33239, 0.45425, 0.66282, 1.0002, 1.5800");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12421, 0.15967, 0.25443, 0.50663, 1.1798, 2.9775, 7.7782", \
                        "0.12419, 0.15981, 0.25434, 0.50665, 1.1798, 2.9776, 7.7782", \
                        "0.12415, 0.15985, 0.25450, 0.50666, 1.1799, 2.9775, 7.7782", \
                        "0.12399, 0.15974, 0.25445, 0.50665, 1.1798, 2.9776, 7.7782", \
                        "0.12712, 0.16090, 0.25438, 0.50653, 1.1798, 2.9775, 7.7782", \
                        "0.16013, 0.19019, 0.27239, 0.50919, 1.1799, 2.9776, 7.7782", \
                        "0.24149, 0.27611, 0.36128, 0.57022, 1.1891, 2.9775, 7.7781");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022708, 0.028238, 0.042934, 0.082027, 0.18620, 0.46332, 1.2012", \
                        "0.022420, 0.028023, 0.042883, 0.082067, 0.18627, 0.46332, 1.2011", \
                        "0.024250, 0.029111, 0.042966, 0.082098, 0.18632, 0.46339, 1.2012", \
                        "0.036418, 0.040965, 0.051748, 0.084647, 0.18634, 0.46339, 1.2014", \
                        "0.060522, 0.067306, 0.082194, 0.11257, 0.19519, 0.46338, 1.2015", \
                        "0.10575, 0.11623, 0.13864, 0.18277, 0.26364, 0.48210, 1.2014", \
                        "0.19251, 0.20944, 0.24431, 0.31080, 0.42843, 0.63671, 1.2329");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0089704, 0.010076, 0.012980, 0.020644, 0.041004, 0.093155, 0.21200", \
                        "0.0088481, 0.0099634, 0.012895, 0.020594, 0.040981, 0.093153, 0.21203", \
                        "0.0087238, 0.0098335, 0.012771, 0.020505, 0.040934, 0.093151, 0.21211", \
                        "0.0086310, 0.0097281, 0.012645, 0.020378, 0.040848, 0.093155, 0.21230", \
                        "0.0085676, 0.0096574, 0.012553, 0.020254, 0.040723, 0.093185, 0.21279", \
                        "0.0085273, 0.0096090, 0.012493, 0.020171, 0.040604, 0.093306, 0.21396", \
                        "0.0084915, 0.0095694, 0.012448, 0.020109, 0.040525, 0.093637, 0.21651");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00054659, -0.00052060, -0.0033718, -0.010989, -0.031333, -0.085668, -0.23079", \
                        "0.00049333, -0.00057120, -0.0034187, -0.011032, -0.031375, -0.085709, -0.23083", \
                        "0.00041825, -0.00063894, -0.0034760, -0.011079, -0.031416, -0.085747, -0.23087", \
                        "0.00030886, -0.00073605, -0.0035523, -0.011133, -0.031452, -0.085774, -0.23089", \
                        "0.00017744, -0.00086348, -0.0036630, -0.011210, -0.031494, -0.085801, -0.23091", \
                        "0.000066595, -0.00098044, -0.0037833, -0.011315, -0.031564, -0.085835, -0.23092", \
                        "0.000033403, -0.0010260, -0.0038543, -0.011413, -0.031657, -0.085890, -0.23095");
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
                    values ("0.14520, 0.17335, 0.24680, 0.43977, 0.95185, 2.3173, 5.9627", \
                        "0.14953, 0.17791, 0.25198, 0.44583, 0.95852, 2.3243, 5.9698", \
                        "0.16328, 0.19149, 0.26575, 0.46041, 0.97413, 2.3406, 5.9864", \
                        "0.19812, 0.22599, 0.29973, 0.49433, 1.0090, 2.3765, 6.0229", \
                        "0.27526, 0.30290, 0.37609, 0.56995, 1.0845, 2.4531, 6.1006", \
                        "0.43529, 0.46915, 0.54960, 0.74333, 1.2572, 2.6259, 6.2745", \
                        "0.73843, 0.78813, 0.89987, 1.1356, 1.6569, 3.0256, 6.6748");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026426, 0.031049, 0.042813, 0.072846, 0.15130, 0.35913, 0.91233", \
                        "0.032141, 0.036743, 0.048505, 0.078569, 0.15705, 0.36489, 0.91809", \
                        "0.045934, 0.050338, 0.061931, 0.091977, 0.17051, 0.37835, 0.93148", \
                        "0.071989, 0.078497, 0.092878, 0.12320, 0.20163, 0.40943, 0.96250", \
                        "0.11192, 0.12228, 0.14524, 0.19026, 0.27353, 0.48105, 1.0340", \
                        "0.16927, 0.18633, 0.22384, 0.29685, 0.42464, 0.64652, 1.1988", \
                        "0.23958, 0.26876, 0.33239, 0.45425, 0.66282, 1.0002, 1.5800");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12421, 0.15967, 0.25443, 0.50663, 1.1798, 2.9775, 7.7782", \
                        "0.12419, 0.15981, 0.25434, 0.50665, 1.1798, 2.9776, 7.7782", \
                        "0.12415, 0.15985, 0.25450, 0.50666, 1.1799, 2.9775, 7.7782", \
                        "0.12399, 0.15974, 0.25445, 0.50665, 1.1798, 2.9776, 7.7782", \
                        "0.12712, 0.16090, 0.25438, 0.50653, 1.1798, 2.9775, 7.7782", \
                        "0.16013, 0.19019, 0.27239, 0.50919, 1.1799, 2.9776, 7.7782", \
                        "0.24149, 0.27611, 0.36128, 0.57022, 1.1891, 2.9775, 7.7781");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022708, 0.028238, 0.042934, 0.082027, 0.18620, 0.46332, 1.2012", \
                        "0.022420, 0.028023, 0.042883, 0.082067, 0.18627, 0.46332, 1.2011", \
                        "0.024250, 0.029111, 0.042966, 0.082098, 0.18632, 0.46339, 1.2012", \
                        "0.036418, 0.040965, 0.051748, 0.084647, 0.18634, 0.46339, 1.2014", \
                        "0.060522, 0.067306, 0.082194, 0.11257, 0.19519, 0.46338, 1.2015", \
                        "0.10575, 0.11623, 0.13864, 0.18277, 0.26364, 0.48210, 1.2014", \
                        "0.19251, 0.20944, 0.24431, 0.31080, 0.42843, 0.63671, 1.2329");
                }
            }
        }
    }
}
