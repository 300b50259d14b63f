/* gatelabs standard cells at tt_027C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_027C_1v80_vddl1v60") {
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
    operating_conditions ("tt_027C_1v80_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v60";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.023882;
        leakage_power () {
            value : 0.022873;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.022872;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.024318;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.025464;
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
            capacitance : 0.0047000;
            rise_capacitance : 0.0047005;
            fall_capacitance : 0.0046995;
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
            rise_capacitance : 0.0022774;
            fall_capacitance : 0.0022862;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.053324;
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
                    values ("0.094814, 0.11172, 0.15529, 0.26855, 0.56669, 1.3604, 3.4790", \
                        "0.10023, 0.11705, 0.16065, 0.27404, 0.57234, 1.3661, 3.4848", \
                        "0.11245, 0.12917, 0.17275, 0.28654, 0.58531, 1.3794, 3.4981", \
                        "0.13755, 0.15415, 0.19754, 0.31149, 0.61089, 1.4056, 3.5245", \
                        "0.18355, 0.20010, 0.24329, 0.35696, 0.65666, 1.4520, 3.5715", \
                        "0.27047, 0.28690, 0.32959, 0.44288, 0.74248, 1.5382, 3.6583", \
                        "0.44242, 0.45905, 0.50121, 0.61336, 0.91210, 1.7078, 3.8285");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26566, 0.27314, 0.28941, 0.32218, 0.38942, 0.54505, 0.94894", \
                        "0.26744, 0.27493, 0.29121, 0.32398, 0.39124, 0.54693, 0.95078", \
                        "0.27837, 0.28584, 0.30207, 0.33482, 0.40209, 0.55772, 0.96164", \
                        "0.31112, 0.31855, 0.33475, 0.36748, 0.43473, 0.59038, 0.99444", \
                        "0.38591, 0.39334, 0.40954, 0.44224, 0.50947, 0.66514, 1.0693", \
                        "0.51851, 0.52594, 0.54224, 0.57508, 0.64234, 0.79802, 1.2021", \
                        "0.74416, 0.75161, 0.76787, 0.80067, 0.86816, 1.0242, 1.4291");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076617, 0.097995, 0.15576, 0.30970, 0.71985, 1.8155, 4.7415", \
                        "0.076636, 0.098136, 0.15570, 0.30968, 0.71984, 1.8155, 4.7414", \
                        "0.076625, 0.098049, 0.15562, 0.30956, 0.71977, 1.8154, 4.7414", \
                        "0.076726, 0.098101, 0.15573, 0.30961, 0.71990, 1.8155, 4.7415", \
                        "0.078032, 0.099160, 0.15629, 0.30974, 0.71982, 1.8155, 4.7413", \
                        "0.081204, 0.10111, 0.15720, 0.31050, 0.72017, 1.8155, 4.7415", \
                        "0.089813, 0.10701, 0.15904, 0.31068, 0.72072, 1.8158, 4.7415");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036477, 0.041315, 0.052880, 0.080786, 0.15146, 0.34594, 0.88630", \
                        "0.036486, 0.041308, 0.052893, 0.080853, 0.15146, 0.34589, 0.88626", \
                        "0.036453, 0.041269, 0.052948, 0.080819, 0.15145, 0.34610, 0.88622", \
                        "0.036494, 0.041282, 0.052909, 0.080819, 0.15149, 0.34608, 0.88596", \
                        "0.036410, 0.041311, 0.052907, 0.080822, 0.15139, 0.34609, 0.88571", \
                        "0.036808, 0.041620, 0.053266, 0.081160, 0.15160, 0.34606, 0.88633", \
                        "0.036669, 0.041470, 0.053154, 0.081188, 0.15194, 0.34712, 0.88666");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024064, 0.025512, 0.029263, 0.039035, 0.064871, 0.13358, 0.31452", \
                        "0.024020, 0.025460, 0.029216, 0.039003, 0.064850, 0.13356, 0.31451", \
                        "0.024172, 0.025603, 0.029358, 0.039179, 0.065075, 0.13381, 0.31478", \
                        "0.025098, 0.026515, 0.030254, 0.040088, 0.066043, 0.13483, 0.31587", \
                        "0.027779, 0.029176, 0.032886, 0.042699, 0.068676, 0.13754, 0.31873", \
                        "0.034254, 0.035619, 0.039275, 0.049032, 0.074998, 0.14395, 0.32546", \
                        "0.048612, 0.049948, 0.053544, 0.063216, 0.089094, 0.15807, 0.34018");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038975, 0.037736, 0.034356, 0.024984, -0.00060882, -0.069341, -0.25302", \
                        "0.038048, 0.036810, 0.033425, 0.024050, -0.0015432, -0.070267, -0.25394", \
                        "0.037182, 0.035938, 0.032541, 0.023159, -0.0024336, -0.071153, -0.25483", \
                        "0.036556, 0.035310, 0.031900, 0.022510, -0.0030823, -0.071801, -0.25547", \
                        "0.036735, 0.035484, 0.032074, 0.022679, -0.0029176, -0.071622, -0.25530", \
                        "0.037709, 0.036448, 0.033030, 0.023637, -0.0019555, -0.070664, -0.25432", \
                        "0.040020, 0.038755, 0.035338, 0.025944, 0.00035904, -0.068348, -0.25202");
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
                    values ("0.094814, 0.11172, 0.15529, 0.26855, 0.56669, 1.3604, 3.4790", \
                        "0.10023, 0.11705, 0.16065, 0.27404, 0.57234, 1.3661, 3.4848", \
                        "0.11245, 0.12917, 0.17275, 0.28654, 0.58531, 1.3794, 3.4981", \
                        "0.13755, 0.15415, 0.19754, 0.31149, 0.61089, 1.4056, 3.5245", \
                        "0.18355, 0.20010, 0.24329, 0.35696, 0.65666, 1.4520, 3.5715", \
                        "0.27047, 0.28690, 0.32959, 0.44288, 0.74248, 1.5382, 3.6583", \
                        "0.44242, 0.45905, 0.50121, 0.61336, 0.91210, 1.7078, 3.8285");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.26566, 0.27314, 0.28941, 0.32218, 0.38942, 0.54505, 0.94894", \
                        "0.26744, 0.27493, 0.29121, 0.32398, 0.39124, 0.54693, 0.95078", \
                        "0.27837, 0.28584, 0.30207, 0.33482, 0.40209, 0.55772, 0.96164", \
                        "0.31112, 0.31855, 0.33475, 0.36748, 0.43473, 0.59038, 0.99444", \
                        "0.38591, 0.39334, 0.40954, 0.44224, 0.50947, 0.66514, 1.0693", \
                        "0.51851, 0.52594, 0.54224, 0.57508, 0.64234, 0.79802, 1.2021", \
                        "0.74416, 0.75161, 0.76787, 0.80067, 0.86816, 1.0242, 1.4291");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076617, 0.097995, 0.15576, 0.30970, 0.71985, 1.8155, 4.7415", \
                        "0.076636, 0.098136, 0.15570, 0.30968, 0.71984, 1.8155, 4.7414", \
                        "0.076625, 0.098049, 0.15562, 0.30956, 0.71977, 1.8154, 4.7414", \
                        "0.076726, 0.098101, 0.15573, 0.30961, 0.71990, 1.8155, 4.7415", \
                        "0.078032, 0.099160, 0.15629, 0.30974, 0.71982, 1.8155, 4.7413", \
                        "0.081204, 0.10111, 0.15720, 0.31050, 0.72017, 1.8155, 4.7415", \
                        "0.089813, 0.10701, 0.15904, 0.31068, 0.72072, 1.8158, 4.7415");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036477, 0.041315, 0.052880, 0.080786, 0.15146, 0.34594, 0.88630", \
                        "0.036486, 0.041308, 0.052893, 0.080853, 0.15146, 0.34589, 0.88626", \
                        "0.036453, 0.041269, 0.052948, 0.080819, 0.15145, 0.34610, 0.88622", \
                        "0.036494, 0.041282, 0.052909, 0.080819, 0.15149, 0.34608, 0.88596", \
                        "0.036410, 0.041311, 0.052907, 0.080822, 0.15139, 0.34609, 0.88571", \
                        "0.036808, 0.041620, 0.053266, 0.081160, 0.15160, 0.34606, 0.88633", \
                        "0.036669, 0.041470, 0.053154, 0.081188, 0.15194, 0.34712, 0.88666");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.085506, 0.10204, 0.14514, 0.25771, 0.55555, 1.3492, 3.4678", \
                        "0.089555, 0.10622, 0.14954, 0.26278, 0.56121, 1.3552, 3.4739", \
                        "0.10145, 0.11779, 0.16104, 0.27450, 0.57367, 1.3682, 3.4872", \
                        "0.12811, 0.14433, 0.18703, 0.30020, 0.59969, 1.3950, 3.5145", \
                        "0.18057, 0.20009, 0.24654, 0.35939, 0.65855, 1.4544, 3.5747", \
                        "0.26929, 0.29722, 0.35989, 0.49351, 0.79561, 1.5915, 3.7125", \
                        "0.42012, 0.46212, 0.55592, 0.74319, 1.1063, 1.9097, 4.0313");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020434, 0.023886, 0.032601, 0.054707, 0.11224, 0.26468, 0.67043", \
                        "0.025321, 0.028709, 0.037385, 0.059501, 0.11707, 0.26949, 0.67530", \
                        "0.036237, 0.040134, 0.048879, 0.070844, 0.12843, 0.28085, 0.68658", \
                        "0.051370, 0.057344, 0.070697, 0.097380, 0.15484, 0.30716, 0.71292", \
                        "0.068378, 0.077657, 0.098580, 0.14018, 0.21538, 0.36802, 0.77343", \
                        "0.078577, 0.093207, 0.12609, 0.19187, 0.30977, 0.50823, 0.91355", \
                        "0.056281, 0.079210, 0.13112, 0.23545, 0.42237, 0.73347, 1.2389");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076125, 0.097859, 0.15572, 0.30957, 0.71987, 1.8155, 4.7414", \
                        "0.076043, 0.097775, 0.15577, 0.30945, 0.71977, 1.8154, 4.7415", \
                        "0.076057, 0.097823, 0.15566, 0.30958, 0.71986, 1.8155, 4.7415", \
                        "0.077785, 0.098288, 0.15567, 0.30937, 0.71976, 1.8155, 4.7415", \
                        "0.096760, 0.11452, 0.16493, 0.31070, 0.71973, 1.8155, 4.7414", \
                        "0.14120, 0.16169, 0.21210, 0.34094, 0.72377, 1.8155, 4.7415", \
                        "0.22725, 0.25332, 0.31496, 0.45517, 0.79619, 1.8217, 4.7415");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017327, 0.021434, 0.032248, 0.061077, 0.13817, 0.34369, 0.89078", \
                        "0.017250, 0.021163, 0.032103, 0.061093, 0.13821, 0.34372, 0.89104", \
                        "0.022372, 0.025299, 0.034260, 0.061218, 0.13822, 0.34373, 0.89061", \
                        "0.035362, 0.039427, 0.048816, 0.070435, 0.13954, 0.34362, 0.89097", \
                        "0.058581, 0.064734, 0.078473, 0.10632, 0.16327, 0.34568, 0.89062", \
                        "0.099678, 0.10967, 0.13078, 0.17184, 0.24774, 0.39848, 0.89305", \
                        "0.17252, 0.18872, 0.22269, 0.28716, 0.40026, 0.59601, 1.0002");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011577, 0.012998, 0.016707, 0.026439, 0.052252, 0.12095, 0.30190", \
                        "0.011390, 0.012814, 0.016550, 0.026339, 0.052203, 0.12093, 0.30190", \
                        "0.011235, 0.012640, 0.016359, 0.026176, 0.052108, 0.12089, 0.30190", \
                        "0.011132, 0.012520, 0.016204, 0.025985, 0.051949, 0.12081, 0.30190", \
                        "0.011061, 0.012436, 0.016095, 0.025831, 0.051756, 0.12067, 0.30193", \
                        "0.011060, 0.012424, 0.016060, 0.025748, 0.051613, 0.12050, 0.30201", \
                        "0.011682, 0.012967, 0.016463, 0.025991, 0.051693, 0.12046, 0.30230");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00062195, -0.00072601, -0.0043319, -0.013970, -0.039721, -0.10849, -0.29217", \
                        "0.00051622, -0.00082393, -0.0044178, -0.014045, -0.039788, -0.10856, -0.29223", \
                        "0.00037386, -0.00095332, -0.0045233, -0.014123, -0.039847, -0.10861, -0.29228", \
                        "0.00021404, -0.0011076, -0.0046552, -0.014217, -0.039904, -0.10864, -0.29230", \
                        "0.00012645, -0.0012059, -0.0047646, -0.014316, -0.039964, -0.10868, -0.29232", \
                        "0.00037098, -0.0010021, -0.0046388, -0.014282, -0.039980, -0.10869, -0.29233", \
                        "0.0014711, 0.000032546, -0.0037526, -0.013651, -0.039634, -0.10852, -0.29225");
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
                    values ("0.085506, 0.10204, 0.14514, 0.25771, 0.55555, 1.3492, 3.4678", \
                        "0.089555, 0.10622, 0.14954, 0.26278, 0.56121, 1.3552, 3.4739", \
                        "0.10145, 0.11779, 0.16104, 0.27450, 0.57367, 1.3682, 3.4872", \
                        "0.12811, 0.14433, 0.18703, 0.30020, 0.59969, 1.3950, 3.5145", \
                        "0.18057, 0.20009, 0.24654, 0.35939, 0.65855, 1.4544, 3.5747", \
                        "0.26929, 0.29722, 0.35989, 0.49351, 0.79561, 1.5915, 3.7125", \
                        "0.42012, 0.46212, 0.55592, 0.74319, 1.1063, 1.9097, 4.0313");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020434, 0.023886, 0.032601, 0.054707, 0.11224, 0.26468, 0.67043", \
                        "0.025321, 0.028709, 0.037385, 0.059501, 0.11707, 0.26949, 0.67530", \
                        "0.036237, 0.040134, 0.048879, 0.070844, 0.12843, 0.28085, 0.68658", \
                        "0.051370, 0.057344, 0.070697, 0.097380, 0.15484, 0.30716, 0.71292", \
                        "0.068378, 0.077657, 0.098580, 0.14018, 0.21538, 0.36802, 0.77343", \
                        "0.078577, 0.093207, 0.12609, 0.19187, 0.30977, 0.50823, 0.91355", \
                        "0.056281, 0.079210, 0.13112, 0.23545, 0.42237, 0.73347, 1.2389");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076125, 0.097859, 0.15572, 0.30957, 0.71987, 1.8155, 4.7414", \
                        "0.076043, 0.097775, 0.15577, 0.30945, 0.71977, 1.8154, 4.7415", \
                        "0.076057, 0.097823, 0.15566, 0.30958, 0.71986, 1.8155, 4.7415", \
                        "0.077785, 0.098288, 0.15567, 0.30937, 0.71976, 1.8155, 4.7415", \
                        "0.096760, 0.11452, 0.16493, 0.31070, 0.71973, 1.8155, 4.7414", \
                        "0.14120, 0.16169, 0.21210, 0.34094, 0.72377, 1.8155, 4.7415", \
                        "0.22725, 0.25332, 0.31496, 0.45517, 0.79619, 1.8217, 4.7415");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017327, 0.021434, 0.032248, 0.061077, 0.13817, 0.34369, 0.89078", \
                        "0.017250, 0.021163, 0.032103, 0.061093, 0.13821, 0.34372, 0.89104", \
                        "0.022372, 0.025299, 0.034260, 0.061218, 0.13822, 0.34373, 0.89061", \
                        "0.035362, 0.039427, 0.048816, 0.070435, 0.13954, 0.34362, 0.89097", \
                        "0.058581, 0.064734, 0.078473, 0.10632, 0.16327, 0.34568, 0.89062", \
                        "0.099678, 0.10967, 0.13078, 0.17184, 0.24774, 0.39848, 0.89305", \
                        "0.17252, 0.18872, 0.22269, 0.28716, 0.40026, 0.59601, 1.0002");
                }
            }
        }
    }
}
