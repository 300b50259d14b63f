/* gatelabs standard cells at tt_027C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_027C_1v80_vddl1v80") {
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
    operating_conditions ("tt_027C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.8000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.028326;
        leakage_power () {
            value : 0.029505;
            when : "!A";
        }
        leakage_power () {
            value : 0.027147;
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
            capacitance : 0.0047634;
            rise_capacitance : 0.0047634;
            fall_capacitance : 0.0047634;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.21248;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.051834, 0.057836, 0.073637, 0.11453, 0.22695, 0.55122, 1.4943", \
                        "0.056912, 0.062876, 0.078609, 0.11952, 0.23207, 0.55637, 1.4994", \
                        "0.068563, 0.074394, 0.089993, 0.13093, 0.24369, 0.56812, 1.5112", \
                        "0.089594, 0.095549, 0.11127, 0.15217, 0.26516, 0.58985, 1.5331", \
                        "0.12214, 0.12849, 0.14466, 0.18592, 0.29917, 0.62420, 1.5676", \
                        "0.17188, 0.17962, 0.19738, 0.23919, 0.35213, 0.67754, 1.6213", \
                        "0.24934, 0.25954, 0.28156, 0.32542, 0.43765, 0.76272, 1.7069");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.27165, 0.27852, 0.29426, 0.32617, 0.38864, 0.52587, 0.88902", \
                        "0.27257, 0.27942, 0.29515, 0.32704, 0.38951, 0.52677, 0.88989", \
                        "0.28177, 0.28858, 0.30425, 0.33608, 0.39853, 0.53575, 0.89881", \
                        "0.31042, 0.31724, 0.33289, 0.36469, 0.42711, 0.56433, 0.92752", \
                        "0.36597, 0.37280, 0.38845, 0.42023, 0.48262, 0.61982, 0.98301", \
                        "0.45746, 0.46430, 0.48010, 0.51212, 0.57492, 0.71230, 1.0756", \
                        "0.61136, 0.61821, 0.63393, 0.66585, 0.72851, 0.86626, 1.2308");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.023409, 0.030019, 0.048971, 0.10317, 0.26307, 0.73201, 2.0979", \
                        "0.023370, 0.030040, 0.048972, 0.10322, 0.26308, 0.73203, 2.0981", \
                        "0.023455, 0.030078, 0.048949, 0.10311, 0.26296, 0.73185, 2.0978", \
                        "0.024883, 0.031323, 0.049746, 0.10324, 0.26318, 0.73176, 2.0977", \
                        "0.028605, 0.034515, 0.052100, 0.10460, 0.26336, 0.73181, 2.0982", \
                        "0.038278, 0.043266, 0.058120, 0.10663, 0.26398, 0.73264, 2.0979", \
                        "0.053649, 0.058801, 0.070752, 0.11183, 0.26446, 0.73328, 2.0988");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037571, 0.041527, 0.051158, 0.073206, 0.12866, 0.28688, 0.77184", \
                        "0.037581, 0.041554, 0.051136, 0.073200, 0.12866, 0.28680, 0.77200", \
                        "0.037566, 0.041550, 0.051098, 0.073190, 0.12867, 0.28694, 0.77185", \
                        "0.037546, 0.041488, 0.051088, 0.073201, 0.12867, 0.28690, 0.77223", \
                        "0.037518, 0.041443, 0.051079, 0.073199, 0.12866, 0.28694, 0.77244", \
                        "0.037922, 0.041970, 0.051593, 0.073855, 0.12926, 0.28718, 0.77207", \
                        "0.037822, 0.041807, 0.051408, 0.073646, 0.12916, 0.28809, 0.77339");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027046, 0.028766, 0.033610, 0.047120, 0.085520, 0.19689, 0.52085", \
                        "0.026976, 0.028681, 0.033501, 0.047018, 0.085451, 0.19684, 0.52080", \
                        "0.027015, 0.028680, 0.033444, 0.046983, 0.085513, 0.19696, 0.52094", \
                        "0.027881, 0.029508, 0.034197, 0.047700, 0.086325, 0.19787, 0.52190", \
                        "0.030547, 0.032128, 0.036730, 0.050128, 0.088764, 0.20042, 0.52453", \
                        "0.036993, 0.038495, 0.042980, 0.056232, 0.094773, 0.20646, 0.53071", \
                        "0.051440, 0.052835, 0.057150, 0.070159, 0.10847, 0.22010, 0.54444");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.047477, 0.045947, 0.041580, 0.028867, -0.0088148, -0.11979, -0.44362", \
                        "0.046433, 0.044901, 0.040530, 0.027814, -0.0098783, -0.12085, -0.44467", \
                        "0.045437, 0.043897, 0.039513, 0.026785, -0.010922, -0.12189, -0.44571", \
                        "0.044898, 0.043365, 0.038984, 0.026246, -0.011474, -0.12245, -0.44625", \
                        "0.045193, 0.043663, 0.039287, 0.026537, -0.011184, -0.12214, -0.44596", \
                        "0.046324, 0.044785, 0.040396, 0.027643, -0.010091, -0.12105, -0.44483", \
                        "0.049110, 0.047578, 0.043188, 0.030425, -0.0073082, -0.11827, -0.44205");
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.051834, 0.057836, 0.073637, 0.11453, 0.22695, 0.55122, 1.4943", \
                        "0.056912, 0.062876, 0.078609, 0.11952, 0.23207, 0.55637, 1.4994", \
                        "0.068563, 0.074394, 0.089993, 0.13093, 0.24369, 0.56812, 1.5112", \
                        "0.089594, 0.095549, 0.11127, 0.15217, 0.26516, 0.58985, 1.5331", \
                        "0.12214, 0.12849, 0.14466, 0.18592, 0.29917, 0.62420, 1.5676", \
                        "0.17188, 0.17962, 0.19738, 0.23919, 0.35213, 0.67754, 1.6213", \
                        "0.24934, 0.25954, 0.28156, 0.32542, 0.43765, 0.76272, 1.7069");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.27165, 0.27852, 0.29426, 0.32617, 0.38864, 0.52587, 0.88902", \
                        "0.27257, 0.27942, 0.29515, 0.32704, 0.38951, 0.52677, 0.88989", \
                        "0.28177, 0.28858, 0.30425, 0.33608, 0.39853, 0.53575, 0.89881", \
                        "0.31042, 0.31724, 0.33289, 0.36469, 0.42711, 0.56433, 0.92752", \
                        "0.36597, 0.37280, 0.38845, 0.42023, 0.48262, 0.61982, 0.98301", \
                        "0.45746, 0.46430, 0.48010, 0.51212, 0.57492, 0.71230, 1.0756", \
                        "0.61136, 0.61821, 0.63393, 0.66585, 0.72851, 0.86626, 1.2308");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.023409, 0.030019, 0.048971, 0.10317, 0.26307, 0.73201, 2.0979", \
                        "0.023370, 0.030040, 0.048972, 0.10322, 0.26308, 0.73203, 2.0981", \
                        "0.023455, 0.030078, 0.048949, 0.10311, 0.26296, 0.73185, 2.0978", \
                        "0.024883, 0.031323, 0.049746, 0.10324, 0.26318, 0.73176, 2.0977", \
                        "0.028605, 0.034515, 0.052100, 0.10460, 0.26336, 0.73181, 2.0982", \
                        "0.038278, 0.043266, 0.058120, 0.10663, 0.26398, 0.73264, 2.0979", \
                        "0.053649, 0.058801, 0.070752, 0.11183, 0.26446, 0.73328, 2.0988");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037571, 0.041527, 0.051158, 0.073206, 0.12866, 0.28688, 0.77184", \
                        "0.037581, 0.041554, 0.051136, 0.073200, 0.12866, 0.28680, 0.77200", \
                        "0.037566, 0.041550, 0.051098, 0.073190, 0.12867, 0.28694, 0.77185", \
                        "0.037546, 0.041488, 0.051088, 0.073201, 0.12867, 0.28690, 0.77223", \
                        "0.037518, 0.041443, 0.051079, 0.073199, 0.12866, 0.28694, 0.77244", \
                        "0.037922, 0.041970, 0.051593, 0.073855, 0.12926, 0.28718, 0.77207", \
                        "0.037822, 0.041807, 0.051408, 0.073646, 0.12916, 0.28809, 0.77339");
                }
            }
        }
    }
}
