/* gatelabs standard cells at ff_n40C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_n40C_1v95_vddl1v60") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v60";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.034143;
        leakage_power () {
            value : 0.035825;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.035825;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.031589;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.033334;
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
            capacitance : 0.0047136;
            rise_capacitance : 0.0047114;
            fall_capacitance : 0.0047158;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022085;
            rise_capacitance : 0.0022062;
            fall_capacitance : 0.0022107;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.072556;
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
                    values ("0.063273, 0.076425, 0.11001, 0.19657, 0.42314, 1.0250, 2.6308", \
                        "0.068563, 0.081517, 0.11490, 0.20152, 0.42835, 1.0304, 2.6363", \
                        "0.080125, 0.092913, 0.12606, 0.21269, 0.43998, 1.0425, 2.6486", \
                        "0.10221, 0.11485, 0.14765, 0.23397, 0.46146, 1.0645, 2.6710", \
                        "0.14282, 0.15527, 0.18767, 0.27345, 0.50067, 1.1041, 2.7112", \
                        "0.22170, 0.23424, 0.26594, 0.35068, 0.57711, 1.1804, 2.7880", \
                        "0.38111, 0.39529, 0.42680, 0.50999, 0.73469, 1.3369, 2.9442");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19501, 0.20051, 0.21221, 0.23491, 0.27979, 0.38042, 0.63866", \
                        "0.19827, 0.20377, 0.21544, 0.23814, 0.28303, 0.38367, 0.64189", \
                        "0.21116, 0.21667, 0.22831, 0.25098, 0.29587, 0.39651, 0.65480", \
                        "0.24540, 0.25088, 0.26251, 0.28520, 0.33009, 0.43073, 0.68897", \
                        "0.32239, 0.32787, 0.33951, 0.36216, 0.40705, 0.50771, 0.76584", \
                        "0.46165, 0.46717, 0.47884, 0.50156, 0.54663, 0.64738, 0.90574", \
                        "0.70923, 0.71473, 0.72637, 0.74909, 0.79406, 0.89480, 1.1534");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049960, 0.066362, 0.11045, 0.22817, 0.54330, 1.3845, 3.6307", \
                        "0.049972, 0.066470, 0.11045, 0.22834, 0.54328, 1.3844, 3.6309", \
                        "0.049958, 0.066486, 0.11049, 0.22841, 0.54331, 1.3844, 3.6307", \
                        "0.050332, 0.066705, 0.11059, 0.22844, 0.54320, 1.3844, 3.6309", \
                        "0.052332, 0.067843, 0.11105, 0.22859, 0.54334, 1.3844, 3.6308", \
                        "0.059824, 0.072806, 0.11249, 0.22889, 0.54341, 1.3844, 3.6309", \
                        "0.071382, 0.082006, 0.11686, 0.22898, 0.54396, 1.3849, 3.6308");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023853, 0.027352, 0.035335, 0.053302, 0.096806, 0.21582, 0.55018", \
                        "0.023864, 0.027376, 0.035357, 0.053308, 0.096839, 0.21582, 0.55017", \
                        "0.023860, 0.027398, 0.035363, 0.053303, 0.096824, 0.21581, 0.55022", \
                        "0.023883, 0.027379, 0.035367, 0.053312, 0.096840, 0.21582, 0.55018", \
                        "0.023872, 0.027391, 0.035384, 0.053306, 0.096833, 0.21582, 0.55020", \
                        "0.024007, 0.027533, 0.035569, 0.053588, 0.097120, 0.21592, 0.55022", \
                        "0.023959, 0.027505, 0.035486, 0.053430, 0.096956, 0.21617, 0.55088");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030155, 0.031909, 0.036403, 0.048008, 0.078437, 0.15927, 0.37448", \
                        "0.030238, 0.031965, 0.036434, 0.048042, 0.078520, 0.15937, 0.37460", \
                        "0.030676, 0.032374, 0.036819, 0.048422, 0.078965, 0.15989, 0.37513", \
                        "0.032428, 0.034085, 0.038478, 0.050052, 0.080615, 0.16162, 0.37695", \
                        "0.036898, 0.038512, 0.042821, 0.054320, 0.084856, 0.16591, 0.38133", \
                        "0.047225, 0.048764, 0.052968, 0.064326, 0.094754, 0.17579, 0.39136", \
                        "0.069991, 0.071484, 0.075576, 0.086751, 0.11694, 0.19784, 0.41350");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047389, 0.045942, 0.042012, 0.031064, 0.0010406, -0.079631, -0.29524", \
                        "0.046365, 0.044916, 0.040971, 0.030003, -0.000012535, -0.080672, -0.29633", \
                        "0.045600, 0.044144, 0.040185, 0.029208, -0.00080675, -0.081448, -0.29704", \
                        "0.045062, 0.043601, 0.039631, 0.028647, -0.0013732, -0.082020, -0.29759", \
                        "0.045802, 0.044346, 0.040373, 0.029379, -0.00063774, -0.081276, -0.29685", \
                        "0.047950, 0.046497, 0.042517, 0.031513, 0.0015061, -0.079129, -0.29468", \
                        "0.052435, 0.050967, 0.046985, 0.035991, 0.0060004, -0.074633, -0.29020");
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
                    values ("0.063273, 0.076425, 0.11001, 0.19657, 0.42314, 1.0250, 2.6308", \
                        "0.068563, 0.081517, 0.11490, 0.20152, 0.42835, 1.0304, 2.6363", \
                        "0.080125, 0.092913, 0.12606, 0.21269, 0.43998, 1.0425, 2.6486", \
                        "0.10221, 0.11485, 0.14765, 0.23397, 0.46146, 1.0645, 2.6710", \
                        "0.14282, 0.15527, 0.18767, 0.27345, 0.50067, 1.1041, 2.7112", \
                        "0.22170, 0.23424, 0.26594, 0.35068, 0.57711, 1.1804, 2.7880", \
                        "0.38111, 0.39529, 0.42680, 0.50999, 0.73469, 1.3369, 2.9442");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19501, 0.20051, 0.21221, 0.23491, 0.27979, 0.38042, 0.63866", \
                        "0.19827, 0.20377, 0.21544, 0.23814, 0.28303, 0.38367, 0.64189", \
                        "0.21116, 0.21667, 0.22831, 0.25098, 0.29587, 0.39651, 0.65480", \
                        "0.24540, 0.25088, 0.26251, 0.28520, 0.33009, 0.43073, 0.68897", \
                        "0.32239, 0.32787, 0.33951, 0.36216, 0.40705, 0.50771, 0.76584", \
                        "0.46165, 0.46717, 0.47884, 0.50156, 0.54663, 0.64738, 0.90574", \
                        "0.70923, 0.71473, 0.72637, 0.74909, 0.79406, 0.89480, 1.1534");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049960, 0.066362, 0.11045, 0.22817, 0.54330, 1.3845, 3.6307", \
                        "0.049972, 0.066470, 0.11045, 0.22834, 0.54328, 1.3844, 3.6309", \
                        "0.049958, 0.066486, 0.11049, 0.22841, 0.54331, 1.3844, 3.6307", \
                        "0.050332, 0.066705, 0.11059, 0.22844, 0.54320, 1.3844, 3.6309", \
                        "0.052332, 0.067843, 0.11105, 0.22859, 0.54334, 1.3844, 3.6308", \
                        "0.059824, 0.072806, 0.11249, 0.22889, 0.54341, 1.3844, 3.6309", \
                        "0.071382, 0.082006, 0.11686, 0.22898, 0.54396, 1.3849, 3.6308");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023853, 0.027352, 0.035335, 0.053302, 0.096806, 0.21582, 0.55018", \
                        "0.023864, 0.027376, 0.035357, 0.053308, 0.096839, 0.21582, 0.55017", \
                        "0.023860, 0.027398, 0.035363, 0.053303, 0.096824, 0.21581, 0.55022", \
                        "0.023883, 0.027379, 0.035367, 0.053312, 0.096840, 0.21582, 0.55018", \
                        "0.023872, 0.027391, 0.035384, 0.053306, 0.096833, 0.21582, 0.55020", \
                        "0.024007, 0.027533, 0.035569, 0.053588, 0.097120, 0.21592, 0.55022", \
                        "0.023959, 0.027505, 0.035486, 0.053430, 0.096956, 0.21617, 0.55088");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056420, 0.068947, 0.10173, 0.18742, 0.41342, 1.0151, 2.6208", \
                        "0.060754, 0.073115, 0.10577, 0.19174, 0.41830, 1.0204, 2.6263", \
                        "0.071730, 0.083942, 0.11623, 0.20184, 0.42878, 1.0315, 2.6378", \
                        "0.095009, 0.10816, 0.14044, 0.22570, 0.45233, 1.0554, 2.6623", \
                        "0.13468, 0.15216, 0.19202, 0.28117, 0.50768, 1.1106, 2.7181", \
                        "0.20370, 0.22867, 0.28432, 0.39801, 0.63656, 1.2397, 2.8472", \
                        "0.34416, 0.37722, 0.45260, 0.60944, 0.91235, 1.5396, 3.1473");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012324, 0.014544, 0.020146, 0.034246, 0.070795, 0.16759, 0.42554", \
                        "0.016720, 0.019034, 0.024420, 0.038439, 0.074973, 0.17176, 0.42973", \
                        "0.022390, 0.025816, 0.033363, 0.048428, 0.084825, 0.18155, 0.43947", \
                        "0.027000, 0.032197, 0.043672, 0.066431, 0.10799, 0.20438, 0.46218", \
                        "0.024980, 0.032842, 0.050335, 0.085217, 0.14841, 0.25786, 0.51481", \
                        "0.0014748, 0.013379, 0.039987, 0.093294, 0.19016, 0.35557, 0.63787", \
                        "-0.080949, -0.062825, -0.022219, 0.058996, 0.20694, 0.46018, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049092, 0.065699, 0.10996, 0.22805, 0.54310, 1.3845, 3.6309", \
                        "0.049095, 0.065737, 0.10995, 0.22827, 0.54326, 1.3844, 3.6309", \
                        "0.049270, 0.065768, 0.11005, 0.22814, 0.54322, 1.3845, 3.6307", \
                        "0.055407, 0.070139, 0.11145, 0.22832, 0.54316, 1.3845, 3.6309", \
                        "0.076435, 0.090782, 0.12814, 0.23427, 0.54335, 1.3845, 3.6309", \
                        "0.11616, 0.13339, 0.17558, 0.27669, 0.55664, 1.3845, 3.6307", \
                        "0.17923, 0.20148, 0.25635, 0.37892, 0.65158, 1.4085, 3.6309");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091300, 0.011741, 0.018536, 0.036257, 0.083597, 0.21033, 0.54901", \
                        "0.011073, 0.013072, 0.018966, 0.036192, 0.083599, 0.21034, 0.54894", \
                        "0.017168, 0.019585, 0.024998, 0.038983, 0.083595, 0.21034, 0.54900", \
                        "0.027510, 0.031179, 0.039205, 0.055054, 0.091241, 0.21039, 0.54902", \
                        "0.045393, 0.051049, 0.063271, 0.087122, 0.13016, 0.22673, 0.54904", \
                        "0.077580, 0.086291, 0.10502, 0.14104, 0.20562, 0.31562, 0.57933", \
                        "0.13808, 0.15218, 0.18126, 0.23582, 0.33212, 0.49791, 0.77570");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011746, 0.013424, 0.017824, 0.029320, 0.059685, 0.14046, 0.35567", \
                        "0.011553, 0.013208, 0.017593, 0.029127, 0.059553, 0.14042, 0.35565", \
                        "0.011430, 0.013051, 0.017396, 0.028910, 0.059388, 0.14032, 0.35561", \
                        "0.011345, 0.012964, 0.017268, 0.028701, 0.059158, 0.14014, 0.35550", \
                        "0.011313, 0.012918, 0.017193, 0.028585, 0.058954, 0.13991, 0.35539", \
                        "0.011859, 0.013372, 0.017519, 0.028752, 0.058962, 0.13977, 0.35522", \
                        "0.014517, 0.015810, 0.019571, 0.030293, 0.059912, 0.14022, 0.35535");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00037890, -0.0011948, -0.0054258, -0.016748, -0.046968, -0.12768, -0.34328", \
                        "0.00023368, -0.0013314, -0.0055427, -0.016837, -0.047049, -0.12776, -0.34333", \
                        "0.000060634, -0.0014932, -0.0056742, -0.016930, -0.047113, -0.12779, -0.34335", \
                        "-0.000088302, -0.0016325, -0.0058034, -0.017029, -0.047174, -0.12785, -0.34341", \
                        "0.000053491, -0.0015464, -0.0057843, -0.017060, -0.047206, -0.12787, -0.34342", \
                        "0.0010668, -0.00062255, -0.0050560, -0.016611, -0.046989, -0.12776, -0.34336", \
                        "0.0042898, 0.0024655, -0.0022719, -0.014421, -0.045609, -0.12704, -0.34299");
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
                    values ("0.056420, 0.068947, 0.10173, 0.18742, 0.41342, 1.0151, 2.6208", \
                        "0.060754, 0.073115, 0.10577, 0.19174, 0.41830, 1.0204, 2.6263", \
                        "0.071730, 0.083942, 0.11623, 0.20184, 0.42878, 1.0315, 2.6378", \
                        "0.095009, 0.10816, 0.14044, 0.22570, 0.45233, 1.0554, 2.6623", \
                        "0.13468, 0.15216, 0.19202, 0.28117, 0.50768, 1.1106, 2.7181", \
                        "0.20370, 0.22867, 0.28432, 0.39801, 0.63656, 1.2397, 2.8472", \
                        "0.34416, 0.37722, 0.45260, 0.60944, 0.91235, 1.5396, 3.1473");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012324, 0.014544, 0.020146, 0.034246, 0.070795, 0.16759, 0.42554", \
                        "0.016720, 0.019034, 0.024420, 0.038439, 0.074973, 0.17176, 0.42973", \
                        "0.022390, 0.025816, 0.033363, 0.048428, 0.084825, 0.18155, 0.43947", \
                        "0.027000, 0.032197, 0.043672, 0.066431, 0.10799, 0.20438, 0.46218", \
                        "0.024980, 0.032842, 0.050335, 0.085217, 0.14841, 0.25786, 0.51481", \
                        "0.0014748, 0.013379, 0.039987, 0.093294, 0.19016, 0.35557, 0.63787", \
                        "-0.080949, -0.062825, -0.022219, 0.058996, 0.20694, 0.46018, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049092, 0.065699, 0.10996, 0.22805, 0.54310, 1.3845, 3.6309", \
                        "0.049095, 0.065737, 0.10995, 0.22827, 0.54326, 1.3844, 3.6309", \
                        "0.049270, 0.065768, 0.11005, 0.22814, 0.54322, 1.3845, 3.6307", \
                        "0.055407, 0.070139, 0.11145, 0.22832, 0.54316, 1.3845, 3.6309", \
                        "0.076435, 0.090782, 0.12814, 0.23427, 0.54335, 1.3845, 3.6309", \
                        "0.11616, 0.13339, 0.17558, 0.27669, 0.55664, 1.3845, 3.6307", \
                        "0.17923, 0.20148, 0.25635, 0.37892, 0.65158, 1.4085, 3.6309");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091300, 0.011741, 0.018536, 0.036257, 0.083597, 0.21033, 0.54901", \
                        "0.011073, 0.013072, 0.018966, 0.036192, 0.083599, 0.21034, 0.54894", \
                        "0.017168, 0.019585, 0.024998, 0.038983, 0.083595, 0.21034, 0.54900", \
                        "0.027510, 0.031179, 0.039205, 0.055054, 0.091241, 0.21039, 0.54902", \
                        "0.045393, 0.051049, 0.063271, 0.087122, 0.13016, 0.22673, 0.54904", \
                        "0.077580, 0.086291, 0.10502, 0.14104, 0.20562, 0.31562, 0.57933", \
                        "0.13808, 0.15218, 0.18126, 0.23582, 0.33212, 0.49791, 0.77570");
                }
            }
        }
    }
}
