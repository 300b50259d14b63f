/* gatelabs standard cells at ss_125C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_125C_1v60_vddl1v00") {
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
    operating_conditions ("ss_125C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.10814;
        leakage_power () {
            value : 0.10497;
            when : "!A";
        }
        leakage_power () {
            value : 0.11131;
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
            capacitance : 0.0043628;
            rise_capacitance : 0.0043626;
            fall_capacitance : 0.0043631;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.089014;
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
                    values ("0.21934, 0.23899, 0.27877, 0.35719, 0.54553, 1.0413, 2.3635", \
                        "0.22679, 0.24635, 0.28611, 0.36455, 0.55290, 1.0487, 2.3709", \
                        "0.24434, 0.26399, 0.30368, 0.38207, 0.57044, 1.0662, 2.3884", \
                        "0.28700, 0.30676, 0.34638, 0.42471, 0.61303, 1.1089, 2.4311", \
                        "0.39189, 0.41159, 0.45097, 0.52906, 0.71732, 1.2133, 2.5356", \
                        "0.65201, 0.67147, 0.71042, 0.78806, 0.97609, 1.4723, 2.7951", \
                        "1.2782, 1.2981, 1.3374, 1.4145, 1.6019, 2.0978, 3.4208");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.95533, 0.96755, 0.99326, 1.0429, 1.1410, 1.3619, 1.9323", \
                        "0.95934, 0.97154, 0.99727, 1.0469, 1.1450, 1.3659, 1.9365", \
                        "0.97058, 0.98289, 1.0086, 1.0582, 1.1563, 1.3774, 1.9477", \
                        "1.0034, 1.0157, 1.0413, 1.0909, 1.1889, 1.4099, 1.9804", \
                        "1.0926, 1.1049, 1.1305, 1.1801, 1.2778, 1.4987, 2.0689", \
                        "1.3140, 1.3263, 1.3519, 1.4014, 1.4992, 1.7202, 2.2902", \
                        "1.8391, 1.8513, 1.8769, 1.9266, 2.0247, 2.2459, 2.8160");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076937, 0.089044, 0.11715, 0.19808, 0.45022, 1.1504, 3.0262", \
                        "0.076677, 0.089083, 0.11677, 0.19815, 0.45023, 1.1502, 3.0262", \
                        "0.076762, 0.089012, 0.11710, 0.19794, 0.45024, 1.1503, 3.0262", \
                        "0.076890, 0.089034, 0.11713, 0.19807, 0.45013, 1.1503, 3.0261", \
                        "0.076981, 0.088813, 0.11705, 0.19810, 0.45029, 1.1504, 3.0261", \
                        "0.077035, 0.089453, 0.11752, 0.19818, 0.45020, 1.1504, 3.0263", \
                        "0.084862, 0.094379, 0.12008, 0.19879, 0.45046, 1.1505, 3.0264");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047835, 0.055582, 0.072914, 0.11253, 0.21047, 0.48078, 1.2376", \
                        "0.047816, 0.055579, 0.072925, 0.11254, 0.21041, 0.48082, 1.2376", \
                        "0.047854, 0.055581, 0.072924, 0.11254, 0.21043, 0.48077, 1.2374", \
                        "0.047888, 0.055528, 0.072960, 0.11255, 0.21046, 0.48094, 1.2373", \
                        "0.047821, 0.055550, 0.072949, 0.11256, 0.21051, 0.48091, 1.2372", \
                        "0.047831, 0.055592, 0.072983, 0.11257, 0.21047, 0.48096, 1.2376", \
                        "0.047858, 0.055587, 0.072987, 0.11257, 0.21051, 0.48086, 1.2376");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028259, 0.029267, 0.032109, 0.039838, 0.060338, 0.11480, 0.25995", \
                        "0.028198, 0.029202, 0.032047, 0.039776, 0.060271, 0.11473, 0.25989", \
                        "0.028122, 0.029134, 0.031972, 0.039684, 0.060203, 0.11465, 0.25982", \
                        "0.028223, 0.029230, 0.032072, 0.039783, 0.060288, 0.11476, 0.25992", \
                        "0.029085, 0.030094, 0.032922, 0.040627, 0.061121, 0.11561, 0.26080", \
                        "0.033083, 0.034072, 0.036872, 0.044518, 0.064982, 0.11951, 0.26476", \
                        "0.045652, 0.046626, 0.049374, 0.056950, 0.077318, 0.13181, 0.27711");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039262, 0.038238, 0.035497, 0.028071, 0.0079233, -0.046369, -0.19154", \
                        "0.038986, 0.037981, 0.035223, 0.027798, 0.0076472, -0.046616, -0.19172", \
                        "0.038486, 0.037475, 0.034725, 0.027306, 0.0071503, -0.047126, -0.19229", \
                        "0.037815, 0.036791, 0.034045, 0.026622, 0.0064478, -0.047829, -0.19297", \
                        "0.037113, 0.036091, 0.033347, 0.025915, 0.0057415, -0.048529, -0.19366", \
                        "0.036545, 0.035521, 0.032768, 0.025324, 0.0051420, -0.049105, -0.19422", \
                        "0.036091, 0.035074, 0.032324, 0.024900, 0.0047370, -0.049500, -0.19461");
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
                    values ("0.21934, 0.23899, 0.27877, 0.35719, 0.54553, 1.0413, 2.3635", \
                        "0.22679, 0.24635, 0.28611, 0.36455, 0.55290, 1.0487, 2.3709", \
                        "0.24434, 0.26399, 0.30368, 0.38207, 0.57044, 1.0662, 2.3884", \
                        "0.28700, 0.30676, 0.34638, 0.42471, 0.61303, 1.1089, 2.4311", \
                        "0.39189, 0.41159, 0.45097, 0.52906, 0.71732, 1.2133, 2.5356", \
                        "0.65201, 0.67147, 0.71042, 0.78806, 0.97609, 1.4723, 2.7951", \
                        "1.2782, 1.2981, 1.3374, 1.4145, 1.6019, 2.0978, 3.4208");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.95533, 0.96755, 0.99326, 1.0429, 1.1410, 1.3619, 1.9323", \
                        "0.95934, 0.97154, 0.99727, 1.0469, 1.1450, 1.3659, 1.9365", \
                        "0.97058, 0.98289, 1.0086, 1.0582, 1.1563, 1.3774, 1.9477", \
                        "1.0034, 1.0157, 1.0413, 1.0909, 1.1889, 1.4099, 1.9804", \
                        "1.0926, 1.1049, 1.1305, 1.1801, 1.2778, 1.4987, 2.0689", \
                        "1.3140, 1.3263, 1.3519, 1.4014, 1.4992, 1.7202, 2.2902", \
                        "1.8391, 1.8513, 1.8769, 1.9266, 2.0247, 2.2459, 2.8160");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076937, 0.089044, 0.11715, 0.19808, 0.45022, 1.1504, 3.0262", \
                        "0.076677, 0.089083, 0.11677, 0.19815, 0.45023, 1.1502, 3.0262", \
                        "0.076762, 0.089012, 0.11710, 0.19794, 0.45024, 1.1503, 3.0262", \
                        "0.076890, 0.089034, 0.11713, 0.19807, 0.45013, 1.1503, 3.0261", \
                        "0.076981, 0.088813, 0.11705, 0.19810, 0.45029, 1.1504, 3.0261", \
                        "0.077035, 0.089453, 0.11752, 0.19818, 0.45020, 1.1504, 3.0263", \
                        "0.084862, 0.094379, 0.12008, 0.19879, 0.45046, 1.1505, 3.0264");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047835, 0.055582, 0.072914, 0.11253, 0.21047, 0.48078, 1.2376", \
                        "0.047816, 0.055579, 0.072925, 0.11254, 0.21041, 0.48082, 1.2376", \
                        "0.047854, 0.055581, 0.072924, 0.11254, 0.21043, 0.48077, 1.2374", \
                        "0.047888, 0.055528, 0.072960, 0.11255, 0.21046, 0.48094, 1.2373", \
                        "0.047821, 0.055550, 0.072949, 0.11256, 0.21051, 0.48091, 1.2372", \
                        "0.047831, 0.055592, 0.072983, 0.11257, 0.21047, 0.48096, 1.2376", \
                        "0.047858, 0.055587, 0.072987, 0.11257, 0.21051, 0.48086, 1.2376");
                }
            }
        }
    }
}
