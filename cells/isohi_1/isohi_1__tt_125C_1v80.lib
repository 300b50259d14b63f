/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__tt_125C_1v80") {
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
    operating_conditions ("tt_125C_1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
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
    cell ("gatelabs__isohi_1") {
        area : 12.512;
        cell_leakage_power : 0.11391;
        leakage_power () {
            value : 0.13817;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.12023;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.12063;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.076601;
            when : "A&SLEEP";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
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
            capacitance : 0.0020769;
            rise_capacitance : 0.0020732;
            fall_capacitance : 0.0020806;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019472;
            rise_capacitance : 0.0019475;
            fall_capacitance : 0.0019469;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.12972;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.070657, 0.078601, 0.097819, 0.14595, 0.27180, 0.60607, 1.4978", \
                        "0.074807, 0.082737, 0.10196, 0.15010, 0.27596, 0.61028, 1.5019", \
                        "0.084971, 0.092866, 0.11203, 0.16017, 0.28615, 0.62046, 1.5121", \
                        "0.10764, 0.11555, 0.13462, 0.18273, 0.30875, 0.64326, 1.5350", \
                        "0.13972, 0.14825, 0.16792, 0.21632, 0.34255, 0.67710, 1.5690", \
                        "0.17641, 0.18654, 0.20800, 0.25690, 0.38326, 0.71824, 1.6103", \
                        "0.20706, 0.22019, 0.24647, 0.29867, 0.42550, 0.76105, 1.6535");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12466, 0.13399, 0.15435, 0.19706, 0.29369, 0.53993, 1.1955", \
                        "0.12865, 0.13800, 0.15835, 0.20106, 0.29769, 0.54395, 1.1996", \
                        "0.13810, 0.14743, 0.16774, 0.21045, 0.30709, 0.55337, 1.2090", \
                        "0.15832, 0.16762, 0.18789, 0.23059, 0.32731, 0.57368, 1.2293", \
                        "0.19610, 0.20598, 0.22738, 0.27146, 0.36880, 0.61524, 1.2709", \
                        "0.25510, 0.26630, 0.29020, 0.33818, 0.43948, 0.68766, 1.3432", \
                        "0.35807, 0.37127, 0.39933, 0.45378, 0.56142, 0.81181, 1.4691");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024982, 0.033805, 0.058073, 0.12501, 0.30651, 0.79182, 2.0875", \
                        "0.024987, 0.033766, 0.058051, 0.12522, 0.30651, 0.79176, 2.0873", \
                        "0.024951, 0.033775, 0.058067, 0.12515, 0.30678, 0.79164, 2.0874", \
                        "0.025825, 0.034409, 0.058339, 0.12524, 0.30657, 0.79159, 2.0874", \
                        "0.029838, 0.037844, 0.060585, 0.12616, 0.30704, 0.79165, 2.0875", \
                        "0.037967, 0.045401, 0.065997, 0.12837, 0.30789, 0.79229, 2.0877", \
                        "0.050629, 0.059645, 0.079278, 0.13567, 0.31070, 0.79396, 2.0886");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028641, 0.036067, 0.053766, 0.097221, 0.21414, 0.53954, 1.4190", \
                        "0.028689, 0.036105, 0.053757, 0.097210, 0.21409, 0.53958, 1.4190", \
                        "0.028657, 0.036102, 0.053774, 0.097224, 0.21410, 0.53958, 1.4192", \
                        "0.028749, 0.036203, 0.053874, 0.097312, 0.21415, 0.53942, 1.4194", \
                        "0.032133, 0.039776, 0.057464, 0.099806, 0.21498, 0.53955, 1.4190", \
                        "0.038945, 0.047161, 0.065573, 0.10819, 0.22120, 0.54166, 1.4194", \
                        "0.050220, 0.059530, 0.079558, 0.12256, 0.23125, 0.54598, 1.4217");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0084675, 0.0099170, 0.013690, 0.023514, 0.049367, 0.11826, 0.30201", \
                        "0.0083357, 0.0097825, 0.013555, 0.023355, 0.049143, 0.11813, 0.30187", \
                        "0.0081687, 0.0096027, 0.013365, 0.023193, 0.049082, 0.11796, 0.30171", \
                        "0.0080191, 0.0094284, 0.013157, 0.022988, 0.048895, 0.11781, 0.30157", \
                        "0.0082188, 0.0095915, 0.013269, 0.023060, 0.048977, 0.11794, 0.30173", \
                        "0.0095187, 0.010853, 0.014460, 0.024176, 0.050072, 0.11904, 0.30286", \
                        "0.013558, 0.014838, 0.018359, 0.027950, 0.053752, 0.12268, 0.30652");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014118, 0.012841, 0.0094046, -0.000024802, -0.025649, -0.094387, -0.27807", \
                        "0.013972, 0.012692, 0.0092543, -0.00017877, -0.025802, -0.094505, -0.27822", \
                        "0.013796, 0.012519, 0.0090734, -0.00036281, -0.025984, -0.094716, -0.27839", \
                        "0.013634, 0.012346, 0.0088843, -0.00054894, -0.026156, -0.094873, -0.27854", \
                        "0.013649, 0.012322, 0.0088113, -0.00064766, -0.026225, -0.094909, -0.27857", \
                        "0.014528, 0.013164, 0.0095793, 0.000055226, -0.025522, -0.094180, -0.27781", \
                        "0.018220, 0.016775, 0.013077, 0.0034347, -0.022212, -0.090862, -0.27447");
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
                    values ("0.070657, 0.078601, 0.097819, 0.14595, 0.27180, 0.60607, 1.4978", \
                        "0.074807, 0.082737, 0.10196, 0.15010, 0.27596, 0.61028, 1.5019", \
                        "0.084971, 0.092866, 0.11203, 0.16017, 0.28615, 0.62046, 1.5121", \
                        "0.10764, 0.11555, 0.13462, 0.18273, 0.30875, 0.64326, 1.5350", \
                        "0.13972, 0.14825, 0.16792, 0.21632, 0.34255, 0.67710, 1.5690", \
                        "0.17641, 0.18654, 0.20800, 0.25690, 0.38326, 0.71824, 1.6103", \
                        "0.20706, 0.22019, 0.24647, 0.29867, 0.42550, 0.76105, 1.6535");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12466, 0.13399, 0.15435, 0.19706, 0.29369, 0.53993, 1.1955", \
                        "0.12865, 0.13800, 0.15835, 0.20106, 0.29769, 0.54395, 1.1996", \
                        "0.13810, 0.14743, 0.16774, 0.21045, 0.30709, 0.55337, 1.2090", \
                        "0.15832, 0.16762, 0.18789, 0.23059, 0.32731, 0.57368, 1.2293", \
                        "0.19610, 0.20598, 0.22738, 0.27146, 0.36880, 0.61524, 1.2709", \
                        "0.25510, 0.26630, 0.29020, 0.33818, 0.43948, 0.68766, 1.3432", \
                        "0.35807, 0.37127, 0.39933, 0.45378, 0.56142, 0.81181, 1.4691");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024982, 0.033805, 0.058073, 0.12501, 0.30651, 0.79182, 2.0875", \
                        "0.024987, 0.033766, 0.058051, 0.12522, 0.30651, 0.79176, 2.0873", \
                        "0.024951, 0.033775, 0.058067, 0.12515, 0.30678, 0.79164, 2.0874", \
                        "0.025825, 0.034409, 0.058339, 0.12524, 0.30657, 0.79159, 2.0874", \
                        "0.029838, 0.037844, 0.060585, 0.12616, 0.30704, 0.79165, 2.0875", \
                        "0.037967, 0.045401, 0.065997, 0.12837, 0.30789, 0.79229, 2.0877", \
                        "0.050629, 0.059645, 0.079278, 0.13567, 0.31070, 0.79396, 2.0886");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028641, 0.036067, 0.053766, 0.097221, 0.21414, 0.53954, 1.4190", \
                        "0.028689, 0.036105, 0.053757, 0.097210, 0.21409, 0.53958, 1.4190", \
                        "0.028657, 0.036102, 0.053774, 0.097224, 0.21410, 0.53958, 1.4192", \
                        "0.028749, 0.036203, 0.053874, 0.097312, 0.21415, 0.53942, 1.4194", \
                        "0.032133, 0.039776, 0.057464, 0.099806, 0.21498, 0.53955, 1.4190", \
                        "0.038945, 0.047161, 0.065573, 0.10819, 0.22120, 0.54166, 1.4194", \
                        "0.050220, 0.059530, 0.079558, 0.12256, 0.23125, 0.54598, 1.4217");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060915, 0.068727, 0.087709, 0.13548, 0.26100, 0.59495, 1.4865", \
                        "0.065268, 0.073073, 0.092049, 0.13983, 0.26538, 0.59925, 1.4908", \
                        "0.075357, 0.083106, 0.10201, 0.14987, 0.27552, 0.60952, 1.5010", \
                        "0.094985, 0.10290, 0.12193, 0.16981, 0.29557, 0.62972, 1.5213", \
                        "0.11986, 0.12854, 0.14832, 0.19655, 0.32257, 0.65687, 1.5485", \
                        "0.14520, 0.15584, 0.17799, 0.22718, 0.35321, 0.68802, 1.5797", \
                        "0.15597, 0.17000, 0.19824, 0.25245, 0.37989, 0.71534, 1.6073");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10796, 0.11731, 0.13764, 0.18033, 0.27698, 0.52326, 1.1789", \
                        "0.11091, 0.12025, 0.14058, 0.18327, 0.27992, 0.52623, 1.1818", \
                        "0.11999, 0.12929, 0.14957, 0.19226, 0.28893, 0.53526, 1.1909", \
                        "0.14421, 0.15346, 0.17365, 0.21635, 0.31312, 0.55949, 1.2152", \
                        "0.19243, 0.20214, 0.22330, 0.26746, 0.36490, 0.61133, 1.2670", \
                        "0.26520, 0.27635, 0.29951, 0.34601, 0.44645, 0.69517, 1.3507", \
                        "0.38264, 0.39575, 0.42315, 0.47506, 0.57910, 0.82860, 1.4870");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024017, 0.032822, 0.057280, 0.12466, 0.30635, 0.79145, 2.0872", \
                        "0.024036, 0.032856, 0.057291, 0.12465, 0.30634, 0.79150, 2.0872", \
                        "0.024082, 0.032950, 0.057318, 0.12467, 0.30636, 0.79149, 2.0873", \
                        "0.025844, 0.034288, 0.057961, 0.12478, 0.30621, 0.79152, 2.0872", \
                        "0.030496, 0.038359, 0.060627, 0.12596, 0.30650, 0.79126, 2.0872", \
                        "0.039597, 0.047417, 0.067527, 0.12872, 0.30776, 0.79212, 2.0872", \
                        "0.054328, 0.064002, 0.084266, 0.13917, 0.31127, 0.79404, 2.0882");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028645, 0.036076, 0.053740, 0.097233, 0.21410, 0.53948, 1.4190", \
                        "0.028643, 0.036073, 0.053778, 0.097227, 0.21413, 0.53946, 1.4190", \
                        "0.028683, 0.036158, 0.053792, 0.097260, 0.21409, 0.53947, 1.4195", \
                        "0.028776, 0.036286, 0.053950, 0.097329, 0.21414, 0.53968, 1.4189", \
                        "0.032490, 0.039913, 0.057655, 0.10022, 0.21515, 0.53974, 1.4189", \
                        "0.040625, 0.048093, 0.065057, 0.10665, 0.22123, 0.54250, 1.4191", \
                        "0.052662, 0.061262, 0.079461, 0.11924, 0.22744, 0.54602, 1.4231");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0070260, 0.0084879, 0.012281, 0.022081, 0.047907, 0.11675, 0.30045", \
                        "0.0069404, 0.0084031, 0.012195, 0.022003, 0.047833, 0.11667, 0.30038", \
                        "0.0067508, 0.0081966, 0.011973, 0.021796, 0.047685, 0.11650, 0.30025", \
                        "0.0065843, 0.0079961, 0.011740, 0.021565, 0.047459, 0.11635, 0.30008", \
                        "0.0068115, 0.0081881, 0.011876, 0.021681, 0.047591, 0.11653, 0.30027", \
                        "0.0081989, 0.0095371, 0.013156, 0.022880, 0.048786, 0.11773, 0.30152", \
                        "0.012349, 0.013642, 0.017164, 0.026763, 0.052573, 0.12149, 0.30531");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011746, 0.010470, 0.0070260, -0.0024148, -0.028033, -0.096764, -0.28044", \
                        "0.011584, 0.010319, 0.0068727, -0.0025806, -0.028186, -0.096915, -0.28059", \
                        "0.011447, 0.010169, 0.0067210, -0.0027269, -0.028342, -0.097090, -0.28073", \
                        "0.011439, 0.010138, 0.0066565, -0.0027869, -0.028374, -0.097062, -0.28073", \
                        "0.011883, 0.010538, 0.0070022, -0.0024745, -0.028045, -0.096697, -0.28034", \
                        "0.013388, 0.011995, 0.0083806, -0.0011757, -0.026768, -0.095412, -0.27902", \
                        "0.017425, 0.015957, 0.012220, 0.0025421, -0.023129, -0.091786, -0.27538");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060915, 0.068727, 0.087709, 0.13548, 0.26100, 0.59495, 1.4865", \
                        "0.065268, 0.073073, 0.092049, 0.13983, 0.26538, 0.59925, 1.4908", \
                        "0.075357, 0.083106, 0.10201, 0.14987, 0.27552, 0.60952, 1.5010", \
                        "0.094985, 0.10290, 0.12193, 0.16981, 0.29557, 0.62972, 1.5213", \
                        "0.11986, 0.12854, 0.14832, 0.19655, 0.32257, 0.65687, 1.5485", \
                        "0.14520, 0.15584, 0.17799, 0.22718, 0.35321, 0.68802, 1.5797", \
                        "0.15597, 0.17000, 0.19824, 0.25245, 0.37989, 0.71534, 1.6073");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10796, 0.11731, 0.13764, 0.18033, 0.27698, 0.52326, 1.1789", \
                        "0.11091, 0.12025, 0.14058, 0.18327, 0.27992, 0.52623, 1.1818", \
                        "0.11999, 0.12929, 0.14957, 0.19226, 0.28893, 0.53526, 1.1909", \
                        "0.14421, 0.15346, 0.17365, 0.21635, 0.31312, 0.55949, 1.2152", \
                        "0.19243, 0.20214, 0.22330, 0.26746, 0.36490, 0.61133, 1.2670", \
                        "0.26520, 0.27635, 0.29951, 0.34601, 0.44645, 0.69517, 1.3507", \
                        "0.38264, 0.39575, 0.42315, 0.47506, 0.57910, 0.82860, 1.4870");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024017, 0.032822, 0.057280, 0.12466, 0.30635, 0.79145, 2.0872", \
                        "0.024036, 0.032856, 0.057291, 0.12465, 0.30634, 0.79150, 2.0872", \
                        "0.024082, 0.032950, 0.057318, 0.12467, 0.30636, 0.79149, 2.0873", \
                        "0.025844, 0.034288, 0.057961, 0.12478, 0.30621, 0.79152, 2.0872", \
                        "0.030496, 0.038359, 0.060627, 0.12596, 0.30650, 0.79126, 2.0872", \
                        "0.039597, 0.047417, 0.067527, 0.12872, 0.30776, 0.79212, 2.0872", \
                        "0.054328, 0.064002, 0.084266, 0.13917, 0.31127, 0.79404, 2.0882");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028645, 0.036076, 0.053740, 0.097233, 0.21410, 0.53948, 1.4190", \
                        "0.028643, 0.036073, 0.053778, 0.097227, 0.21413, 0.53946, 1.4190", \
                        "0.028683, 0.036158, 0.053792, 0.097260, 0.21409, 0.53947, 1.4195", \
                        "0.028776, 0.036286, 0.053950, 0.097329, 0.21414, 0.53968, 1.4189", \
                        "0.032490, 0.039913, 0.057655, 0.10022, 0.21515, 0.53974, 1.4189", \
                        "0.040625, 0.048093, 0.065057, 0.10665, 0.22123, 0.54250, 1.4191", \
                        "0.052662, 0.061262, 0.079461, 0.11924, 0.22744, 0.54602, 1.4231");
                }
            }
        }
    }
}
