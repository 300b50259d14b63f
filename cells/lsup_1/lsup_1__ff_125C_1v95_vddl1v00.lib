/* gatelabs standard cells at ff_125C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_125C_1v95_vddl1v00") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 1.9104;
        leakage_power () {
            value : 2.5428;
            when : "!A";
        }
        leakage_power () {
            value : 1.2780;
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
            capacitance : 0.0047756;
            rise_capacitance : 0.0047731;
            fall_capacitance : 0.0047781;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14603;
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
                    values ("0.12560, 0.13666, 0.16114, 0.20859, 0.32305, 0.62979, 1.4494", \
                        "0.13262, 0.14376, 0.16820, 0.21567, 0.33018, 0.63686, 1.4565", \
                        "0.14992, 0.16099, 0.18541, 0.23289, 0.34740, 0.65408, 1.4737", \
                        "0.19272, 0.20381, 0.22821, 0.27554, 0.38991, 0.69651, 1.5162", \
                        "0.30013, 0.31106, 0.33504, 0.38189, 0.49576, 0.80217, 1.6217", \
                        "0.56104, 0.57127, 0.59377, 0.63876, 0.75102, 1.0558, 1.8747", \
                        "1.1304, 1.1410, 1.1641, 1.2091, 1.3195, 1.6213, 2.4378");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.43571, 0.44184, 0.45505, 0.48180, 0.53624, 0.66136, 0.98671", \
                        "0.43979, 0.44592, 0.45915, 0.48593, 0.54041, 0.66546, 0.99075", \
                        "0.45121, 0.45730, 0.47057, 0.49729, 0.55179, 0.67689, 1.0022", \
                        "0.48230, 0.48838, 0.50159, 0.52833, 0.58279, 0.70784, 1.0331", \
                        "0.56144, 0.56753, 0.58074, 0.60752, 0.66197, 0.78696, 1.1123", \
                        "0.74996, 0.75609, 0.76933, 0.79613, 0.85053, 0.97556, 1.3008", \
                        "1.1036, 1.1097, 1.1230, 1.1499, 1.2044, 1.3296, 1.6550");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048061, 0.057359, 0.076112, 0.12267, 0.27468, 0.70549, 1.8583", \
                        "0.048109, 0.057337, 0.076037, 0.12267, 0.27444, 0.70551, 1.8583", \
                        "0.048036, 0.057358, 0.076061, 0.12258, 0.27451, 0.70548, 1.8584", \
                        "0.048099, 0.057228, 0.076028, 0.12275, 0.27450, 0.70547, 1.8583", \
                        "0.047403, 0.056478, 0.075337, 0.12250, 0.27448, 0.70538, 1.8583", \
                        "0.045702, 0.054353, 0.072900, 0.12152, 0.27450, 0.70523, 1.8584", \
                        "0.051087, 0.059567, 0.077447, 0.12410, 0.27485, 0.70563, 1.8582");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025324, 0.029601, 0.039628, 0.062325, 0.11844, 0.27478, 0.71181", \
                        "0.025316, 0.029613, 0.039620, 0.062340, 0.11848, 0.27478, 0.71161", \
                        "0.025269, 0.029615, 0.039625, 0.062341, 0.11848, 0.27479, 0.71168", \
                        "0.025282, 0.029642, 0.039628, 0.062357, 0.11842, 0.27477, 0.71171", \
                        "0.025294, 0.029636, 0.039615, 0.062350, 0.11843, 0.27476, 0.71163", \
                        "0.025299, 0.029637, 0.039655, 0.062362, 0.11844, 0.27485, 0.71182", \
                        "0.025649, 0.029982, 0.039951, 0.062635, 0.11871, 0.27491, 0.71171");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042894, 0.044156, 0.047961, 0.058889, 0.088961, 0.16972, 0.38535", \
                        "0.042832, 0.044105, 0.047899, 0.058824, 0.088894, 0.16966, 0.38525", \
                        "0.042984, 0.044241, 0.048033, 0.058969, 0.089027, 0.16979, 0.38542", \
                        "0.044152, 0.045408, 0.049206, 0.060113, 0.090135, 0.17089, 0.38654", \
                        "0.049095, 0.050349, 0.054141, 0.064994, 0.094887, 0.17558, 0.39123", \
                        "0.064412, 0.065678, 0.069408, 0.080013, 0.10948, 0.18970, 0.40516", \
                        "0.096325, 0.097544, 0.10117, 0.11153, 0.14046, 0.21986, 0.43468");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058605, 0.056828, 0.052349, 0.040958, 0.010806, -0.069833, -0.28541", \
                        "0.058185, 0.056402, 0.051925, 0.040547, 0.010409, -0.070243, -0.28581", \
                        "0.057534, 0.055753, 0.051289, 0.039867, 0.0097483, -0.070910, -0.28648", \
                        "0.056820, 0.055035, 0.050555, 0.039144, 0.0090078, -0.071655, -0.28722", \
                        "0.056195, 0.054407, 0.049919, 0.038518, 0.0083781, -0.072262, -0.28783", \
                        "0.057620, 0.055841, 0.051371, 0.039983, 0.0098306, -0.070801, -0.28635", \
                        "0.065218, 0.063427, 0.058939, 0.047513, 0.017370, -0.063210, -0.27872");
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
                    values ("0.12560, 0.13666, 0.16114, 0.20859, 0.32305, 0.62979, 1.4494", \
                        "0.13262, 0.14376, 0.16820, 0.21567, 0.33018, 0.63686, 1.4565", \
                        "0.14992, 0.16099, 0.18541, 0.23289, 0.34740, 0.65408, 1.4737", \
                        "0.19272, 0.20381, 0.22821, 0.27554, 0.38991, 0.69651, 1.5162", \
                        "0.30013, 0.31106, 0.33504, 0.38189, 0.49576, 0.80217, 1.6217", \
                        "0.56104, 0.57127, 0.59377, 0.63876, 0.75102, 1.0558, 1.8747", \
                        "1.1304, 1.1410, 1.1641, 1.2091, 1.3195, 1.6213, 2.4378");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.43571, 0.44184, 0.45505, 0.48180, 0.53624, 0.66136, 0.98671", \
                        "0.43979, 0.44592, 0.45915, 0.48593, 0.54041, 0.66546, 0.99075", \
                        "0.45121, 0.45730, 0.47057, 0.49729, 0.55179, 0.67689, 1.0022", \
                        "0.48230, 0.48838, 0.50159, 0.52833, 0.58279, 0.70784, 1.0331", \
                        "0.56144, 0.56753, 0.58074, 0.60752, 0.66197, 0.78696, 1.1123", \
                        "0.74996, 0.75609, 0.76933, 0.79613, 0.85053, 0.97556, 1.3008", \
                        "1.1036, 1.1097, 1.1230, 1.1499, 1.2044, 1.3296, 1.6550");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048061, 0.057359, 0.076112, 0.12267, 0.27468, 0.70549, 1.8583", \
                        "0.048109, 0.057337, 0.076037, 0.12267, 0.27444, 0.70551, 1.8583", \
                        "0.048036, 0.057358, 0.076061, 0.12258, 0.27451, 0.70548, 1.8584", \
                        "0.048099, 0.057228, 0.076028, 0.12275, 0.27450, 0.70547, 1.8583", \
                        "0.047403, 0.056478, 0.075337, 0.12250, 0.27448, 0.70538, 1.8583", \
                        "0.045702, 0.054353, 0.072900, 0.12152, 0.27450, 0.70523, 1.8584", \
                        "0.051087, 0.059567, 0.077447, 0.12410, 0.27485, 0.70563, 1.8582");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025324, 0.029601, 0.039628, 0.062325, 0.11844, 0.27478, 0.71181", \
                        "0.025316, 0.029613, 0.039620, 0.062340, 0.11848, 0.27478, 0.71161", \
                        "0.025269, 0.029615, 0.039625, 0.062341, 0.11848, 0.27479, 0.71168", \
                        "0.025282, 0.029642, 0.039628, 0.062357, 0.11842, 0.27477, 0.71171", \
                        "0.025294, 0.029636, 0.039615, 0.062350, 0.11843, 0.27476, 0.71163", \
                        "0.025299, 0.029637, 0.039655, 0.062362, 0.11844, 0.27485, 0.71182", \
                        "0.025649, 0.029982, 0.039951, 0.062635, 0.11871, 0.27491, 0.71171");
                }
            }
        }
    }
}
