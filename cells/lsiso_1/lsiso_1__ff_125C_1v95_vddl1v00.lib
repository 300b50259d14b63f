/* gatelabs standard cells at ff_125C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_125C_1v95_vddl1v00") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v00";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 1.7985;
        leakage_power () {
            value : 2.5427;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.98853;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 1.4774;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 2.1854;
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
            capacitance : 0.0048116;
            rise_capacitance : 0.0048129;
            fall_capacitance : 0.0048104;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0024450;
            rise_capacitance : 0.0024432;
            fall_capacitance : 0.0024469;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.071809;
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
                    values ("0.16228, 0.17539, 0.20592, 0.28401, 0.49383, 1.0548, 2.5517", \
                        "0.16961, 0.18275, 0.21324, 0.29133, 0.50121, 1.0621, 2.5590", \
                        "0.18697, 0.20007, 0.23057, 0.30861, 0.51850, 1.0794, 2.5764", \
                        "0.22927, 0.24235, 0.27279, 0.35072, 0.56042, 1.1215, 2.6185", \
                        "0.33402, 0.34699, 0.37723, 0.45470, 0.66374, 1.2245, 2.7217", \
                        "0.58813, 0.60052, 0.62995, 0.70609, 0.91288, 1.4716, 2.9680", \
                        "1.1470, 1.1595, 1.1889, 1.2636, 1.4673, 2.0215, 3.5147");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42660, 0.43254, 0.44595, 0.47410, 0.53295, 0.67076, 1.0306", \
                        "0.43072, 0.43667, 0.45010, 0.47824, 0.53710, 0.67492, 1.0346", \
                        "0.44219, 0.44813, 0.46156, 0.48972, 0.54862, 0.68641, 1.0462", \
                        "0.47327, 0.47918, 0.49260, 0.52071, 0.57960, 0.71738, 1.0772", \
                        "0.55203, 0.55793, 0.57135, 0.59948, 0.65830, 0.79598, 1.1557", \
                        "0.73811, 0.74400, 0.75742, 0.78552, 0.84439, 0.98214, 1.3418", \
                        "1.0744, 1.0803, 1.0937, 1.1220, 1.1810, 1.3189, 1.6787");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077160, 0.089912, 0.12560, 0.23146, 0.53311, 1.3420, 3.5024", \
                        "0.077096, 0.090001, 0.12559, 0.23145, 0.53306, 1.3419, 3.5024", \
                        "0.077199, 0.089993, 0.12545, 0.23125, 0.53307, 1.3421, 3.5023", \
                        "0.077122, 0.089949, 0.12528, 0.23133, 0.53314, 1.3420, 3.5025", \
                        "0.076497, 0.089381, 0.12498, 0.23152, 0.53307, 1.3419, 3.5025", \
                        "0.074222, 0.087465, 0.12422, 0.23125, 0.53325, 1.3420, 3.5025", \
                        "0.078386, 0.091010, 0.12652, 0.23197, 0.53344, 1.3419, 3.5026");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030741, 0.035109, 0.045777, 0.071458, 0.13670, 0.31739, 0.81769", \
                        "0.030749, 0.035107, 0.045796, 0.071458, 0.13677, 0.31736, 0.81773", \
                        "0.030739, 0.035117, 0.045805, 0.071473, 0.13671, 0.31735, 0.81773", \
                        "0.030760, 0.035094, 0.045809, 0.071483, 0.13672, 0.31733, 0.81794", \
                        "0.030760, 0.035126, 0.045811, 0.071477, 0.13681, 0.31737, 0.81764", \
                        "0.030782, 0.035133, 0.045817, 0.071499, 0.13670, 0.31729, 0.81746", \
                        "0.031042, 0.035415, 0.046077, 0.071703, 0.13689, 0.31747, 0.81773");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039754, 0.041204, 0.045236, 0.056375, 0.086610, 0.16741, 0.38253", \
                        "0.039712, 0.041165, 0.045194, 0.056333, 0.086570, 0.16737, 0.38249", \
                        "0.039852, 0.041299, 0.045330, 0.056461, 0.086700, 0.16750, 0.38263", \
                        "0.040885, 0.042329, 0.046349, 0.057458, 0.087676, 0.16849, 0.38363", \
                        "0.045096, 0.046548, 0.050568, 0.061618, 0.091729, 0.17252, 0.38769", \
                        "0.058252, 0.059696, 0.063642, 0.074509, 0.10427, 0.18478, 0.39986", \
                        "0.086087, 0.087476, 0.091350, 0.10201, 0.13129, 0.21110, 0.42580");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052760, 0.051123, 0.046871, 0.035657, 0.0055458, -0.075131, -0.29073", \
                        "0.052372, 0.050740, 0.046497, 0.035270, 0.0051668, -0.075517, -0.29110", \
                        "0.051796, 0.050155, 0.045905, 0.034678, 0.0045908, -0.076091, -0.29167", \
                        "0.051137, 0.049486, 0.045239, 0.034009, 0.0039181, -0.076767, -0.29234", \
                        "0.050542, 0.048906, 0.044651, 0.033438, 0.0033377, -0.077342, -0.29292", \
                        "0.052203, 0.050557, 0.046308, 0.035080, 0.0049881, -0.075675, -0.29125", \
                        "0.058784, 0.057123, 0.052854, 0.041618, 0.011558, -0.069070, -0.28462");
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
                    values ("0.16228, 0.17539, 0.20592, 0.28401, 0.49383, 1.0548, 2.5517", \
                        "0.16961, 0.18275, 0.21324, 0.29133, 0.50121, 1.0621, 2.5590", \
                        "0.18697, 0.20007, 0.23057, 0.30861, 0.51850, 1.0794, 2.5764", \
                        "0.22927, 0.24235, 0.27279, 0.35072, 0.56042, 1.1215, 2.6185", \
                        "0.33402, 0.34699, 0.37723, 0.45470, 0.66374, 1.2245, 2.7217", \
                        "0.58813, 0.60052, 0.62995, 0.70609, 0.91288, 1.4716, 2.9680", \
                        "1.1470, 1.1595, 1.1889, 1.2636, 1.4673, 2.0215, 3.5147");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.42660, 0.43254, 0.44595, 0.47410, 0.53295, 0.67076, 1.0306", \
                        "0.43072, 0.43667, 0.45010, 0.47824, 0.53710, 0.67492, 1.0346", \
                        "0.44219, 0.44813, 0.46156, 0.48972, 0.54862, 0.68641, 1.0462", \
                        "0.47327, 0.47918, 0.49260, 0.52071, 0.57960, 0.71738, 1.0772", \
                        "0.55203, 0.55793, 0.57135, 0.59948, 0.65830, 0.79598, 1.1557", \
                        "0.73811, 0.74400, 0.75742, 0.78552, 0.84439, 0.98214, 1.3418", \
                        "1.0744, 1.0803, 1.0937, 1.1220, 1.1810, 1.3189, 1.6787");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077160, 0.089912, 0.12560, 0.23146, 0.53311, 1.3420, 3.5024", \
                        "0.077096, 0.090001, 0.12559, 0.23145, 0.53306, 1.3419, 3.5024", \
                        "0.077199, 0.089993, 0.12545, 0.23125, 0.53307, 1.3421, 3.5023", \
                        "0.077122, 0.089949, 0.12528, 0.23133, 0.53314, 1.3420, 3.5025", \
                        "0.076497, 0.089381, 0.12498, 0.23152, 0.53307, 1.3419, 3.5025", \
                        "0.074222, 0.087465, 0.12422, 0.23125, 0.53325, 1.3420, 3.5025", \
                        "0.078386, 0.091010, 0.12652, 0.23197, 0.53344, 1.3419, 3.5026");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030741, 0.035109, 0.045777, 0.071458, 0.13670, 0.31739, 0.81769", \
                        "0.030749, 0.035107, 0.045796, 0.071458, 0.13677, 0.31736, 0.81773", \
                        "0.030739, 0.035117, 0.045805, 0.071473, 0.13671, 0.31735, 0.81773", \
                        "0.030760, 0.035094, 0.045809, 0.071483, 0.13672, 0.31733, 0.81794", \
                        "0.030760, 0.035126, 0.045811, 0.071477, 0.13681, 0.31737, 0.81764", \
                        "0.030782, 0.035133, 0.045817, 0.071499, 0.13670, 0.31729, 0.81746", \
                        "0.031042, 0.035415, 0.046077, 0.071703, 0.13689, 0.31747, 0.81773");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063127, 0.075035, 0.10574, 0.18553, 0.39612, 0.95693, 2.4537", \
                        "0.065406, 0.077298, 0.10822, 0.18849, 0.39958, 0.96058, 2.4574", \
                        "0.071398, 0.083129, 0.11384, 0.19428, 0.40595, 0.96744, 2.4645", \
                        "0.083562, 0.096782, 0.12789, 0.20776, 0.41944, 0.98153, 2.4791", \
                        "0.10792, 0.12301, 0.15974, 0.24492, 0.45419, 1.0151, 2.5125", \
                        "0.16332, 0.18118, 0.22403, 0.32293, 0.54622, 1.1002, 2.5929", \
                        "0.27383, 0.29680, 0.35092, 0.47089, 0.73375, 1.3166, 2.7929");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018450, 0.021553, 0.029351, 0.049067, 0.10032, 0.23608, 0.59749", \
                        "0.022419, 0.025398, 0.033114, 0.052830, 0.10411, 0.23985, 0.60129", \
                        "0.029819, 0.033695, 0.042407, 0.061936, 0.11312, 0.24885, 0.61014", \
                        "0.036984, 0.042628, 0.055481, 0.081901, 0.13441, 0.26982, 0.63106", \
                        "0.039568, 0.047761, 0.066570, 0.10557, 0.17920, 0.31892, 0.67945", \
                        "0.025701, 0.037443, 0.064753, 0.12207, 0.23058, 0.42462, 0.79259", \
                        "-0.033058, -0.016582, 0.022160, 0.10497, 0.26472, 0.55063, 1.0463");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057929, 0.073795, 0.11659, 0.23016, 0.53307, 1.3420, 3.5024", \
                        "0.057875, 0.073758, 0.11634, 0.23018, 0.53307, 1.3421, 3.5024", \
                        "0.058401, 0.074123, 0.11651, 0.23015, 0.53310, 1.3421, 3.5025", \
                        "0.069641, 0.082703, 0.12086, 0.23022, 0.53308, 1.3420, 3.5022", \
                        "0.093044, 0.10769, 0.14496, 0.24343, 0.53356, 1.3421, 3.5025", \
                        "0.13392, 0.14912, 0.18920, 0.29390, 0.56194, 1.3425, 3.5025", \
                        "0.21879, 0.23422, 0.27709, 0.38868, 0.67224, 1.3972, 3.5025");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017049, 0.020911, 0.030960, 0.057648, 0.12881, 0.31863, 0.82461", \
                        "0.017811, 0.021227, 0.030868, 0.057685, 0.12881, 0.31860, 0.82463", \
                        "0.024937, 0.027763, 0.035338, 0.058777, 0.12885, 0.31874, 0.82463", \
                        "0.038936, 0.042911, 0.052144, 0.072664, 0.13277, 0.31855, 0.82459", \
                        "0.065053, 0.070656, 0.083234, 0.11036, 0.16662, 0.32676, 0.82479", \
                        "0.11545, 0.12380, 0.14198, 0.17936, 0.25348, 0.40220, 0.83737", \
                        "0.21589, 0.22845, 0.25642, 0.31093, 0.41206, 0.60576, 0.99793");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014493, 0.016173, 0.020549, 0.031987, 0.062305, 0.14307, 0.35817", \
                        "0.014245, 0.015923, 0.020330, 0.031843, 0.062234, 0.14303, 0.35816", \
                        "0.014030, 0.015684, 0.020065, 0.031609, 0.062093, 0.14297, 0.35814", \
                        "0.014091, 0.015685, 0.019964, 0.031405, 0.061892, 0.14285, 0.35810", \
                        "0.015808, 0.017221, 0.021165, 0.032130, 0.062147, 0.14288, 0.35812", \
                        "0.021613, 0.022760, 0.026166, 0.036209, 0.064899, 0.14432, 0.35879", \
                        "0.036429, 0.037249, 0.039848, 0.048417, 0.074940, 0.15136, 0.36279");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00061979, -0.00095716, -0.0051811, -0.016486, -0.046703, -0.12742, -0.34298", \
                        "0.00046604, -0.0011008, -0.0053076, -0.016593, -0.046795, -0.12750, -0.34305", \
                        "0.00039643, -0.0011777, -0.0053823, -0.016657, -0.046848, -0.12755, -0.34310", \
                        "0.00077614, -0.00085472, -0.0051488, -0.016517, -0.046777, -0.12752, -0.34310", \
                        "0.0026817, 0.00091678, -0.0036620, -0.015456, -0.046138, -0.12718, -0.34293", \
                        "0.0084987, 0.0065442, 0.0015187, -0.011199, -0.043209, -0.12548, -0.34205", \
                        "0.023534, 0.021360, 0.015751, 0.0017168, -0.032802, -0.11856, -0.33816");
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
                    values ("0.063127, 0.075035, 0.10574, 0.18553, 0.39612, 0.95693, 2.4537", \
                        "0.065406, 0.077298, 0.10822, 0.18849, 0.39958, 0.96058, 2.4574", \
                        "0.071398, 0.083129, 0.11384, 0.19428, 0.40595, 0.96744, 2.4645", \
                        "0.083562, 0.096782, 0.12789, 0.20776, 0.41944, 0.98153, 2.4791", \
                        "0.10792, 0.12301, 0.15974, 0.24492, 0.45419, 1.0151, 2.5125", \
                        "0.16332, 0.18118, 0.22403, 0.32293, 0.54622, 1.1002, 2.5929", \
                        "0.27383, 0.29680, 0.35092, 0.47089, 0.73375, 1.3166, 2.7929");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018450, 0.021553, 0.029351, 0.049067, 0.10032, 0.23608, 0.59749", \
                        "0.022419, 0.025398, 0.033114, 0.052830, 0.10411, 0.23985, 0.60129", \
                        "0.029819, 0.033695, 0.042407, 0.061936, 0.11312, 0.24885, 0.61014", \
                        "0.036984, 0.042628, 0.055481, 0.081901, 0.13441, 0.26982, 0.63106", \
                        "0.039568, 0.047761, 0.066570, 0.10557, 0.17920, 0.31892, 0.67945", \
                        "0.025701, 0.037443, 0.064753, 0.12207, 0.23058, 0.42462, 0.79259", \
                        "-0.033058, -0.016582, 0.022160, 0.10497, 0.26472, 0.55063, 1.0463");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057929, 0.073795, 0.11659, 0.23016, 0.53307, 1.3420, 3.5024", \
                        "0.057875, 0.073758, 0.11634, 0.23018, 0.53307, 1.3421, 3.5024", \
                        "0.058401, 0.074123, 0.11651, 0.23015, 0.53310, 1.3421, 3.5025", \
                        "0.069641, 0.082703, 0.12086, 0.23022, 0.53308, 1.3420, 3.5022", \
                        "0.093044, 0.10769, 0.14496, 0.24343, 0.53356, 1.3421, 3.5025", \
                        "0.13392, 0.14912, 0.18920, 0.29390, 0.56194, 1.3425, 3.5025", \
                        "0.21879, 0.23422, 0.27709, 0.38868, 0.67224, 1.3972, 3.5025");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017049, 0.020911, 0.030960, 0.057648, 0.12881, 0.31863, 0.82461", \
                        "0.017811, 0.021227, 0.030868, 0.057685, 0.12881, 0.31860, 0.82463", \
                        "0.024937, 0.027763, 0.035338, 0.058777, 0.12885, 0.31874, 0.82463", \
                        "0.038936, 0.042911, 0.052144, 0.072664, 0.13277, 0.31855, 0.82459", \
                        "0.065053, 0.070656, 0.083234, 0.11036, 0.16662, 0.32676, 0.82479", \
                        "0.11545, 0.12380, 0.14198, 0.17936, 0.25348, 0.40220, 0.83737", \
                        "0.21589, 0.22845, 0.25642, 0.31093, 0.41206, 0.60576, 0.99793");
                }
            }
        }
    }
}
