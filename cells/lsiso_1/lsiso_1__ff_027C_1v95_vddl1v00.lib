/* gatelabs standard cells at ff_027C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_027C_1v95_vddl1v00") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v00";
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
        cell_leakage_power : 0.037446;
        leakage_power () {
            value : 0.038928;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.038358;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.036318;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.036180;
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
            capacitance : 0.0045582;
            rise_capacitance : 0.0045586;
            fall_capacitance : 0.0045578;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022597;
            rise_capacitance : 0.0022586;
            fall_capacitance : 0.0022609;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.076223;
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
                    values ("0.16420, 0.17958, 0.21187, 0.29018, 0.50072, 1.0623, 2.5588", \
                        "0.17158, 0.18692, 0.21925, 0.29754, 0.50812, 1.0697, 2.5662", \
                        "0.18949, 0.20487, 0.23714, 0.31542, 0.52598, 1.0876, 2.5840", \
                        "0.23346, 0.24884, 0.28109, 0.35932, 0.56966, 1.1313, 2.6279", \
                        "0.34342, 0.35868, 0.39075, 0.46867, 0.67848, 1.2399, 2.7368", \
                        "0.61380, 0.62861, 0.65992, 0.73697, 0.94538, 1.5056, 3.0025", \
                        "1.2341, 1.2485, 1.2790, 1.3549, 1.5612, 2.1188, 3.6140");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.68364, 0.68934, 0.70178, 0.72651, 0.77543, 0.88581, 1.1705", \
                        "0.68854, 0.69425, 0.70672, 0.73144, 0.78034, 0.89073, 1.1753", \
                        "0.70233, 0.70809, 0.72055, 0.74527, 0.79423, 0.90467, 1.1895", \
                        "0.74016, 0.74587, 0.75824, 0.78289, 0.83186, 0.94229, 1.2269", \
                        "0.83669, 0.84240, 0.85480, 0.87941, 0.92822, 1.0384, 1.3232", \
                        "1.0682, 1.0740, 1.0864, 1.1111, 1.1601, 1.2704, 1.5548", \
                        "1.6147, 1.6205, 1.6329, 1.6577, 1.7067, 1.8173, 2.1019");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.075767, 0.087119, 0.11814, 0.21850, 0.51396, 1.3068, 3.4243", \
                        "0.075710, 0.087258, 0.11812, 0.21847, 0.51393, 1.3067, 3.4244", \
                        "0.075648, 0.087213, 0.11808, 0.21849, 0.51381, 1.3067, 3.4245", \
                        "0.075586, 0.087120, 0.11804, 0.21853, 0.51387, 1.3069, 3.4245", \
                        "0.075170, 0.086519, 0.11776, 0.21829, 0.51399, 1.3069, 3.4245", \
                        "0.073377, 0.084924, 0.11696, 0.21850, 0.51388, 1.3068, 3.4244", \
                        "0.075201, 0.085896, 0.11736, 0.21858, 0.51397, 1.3070, 3.4244");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025808, 0.029605, 0.038342, 0.057970, 0.10611, 0.23939, 0.61326", \
                        "0.025831, 0.029613, 0.038344, 0.057976, 0.10612, 0.23936, 0.61317", \
                        "0.025843, 0.029590, 0.038338, 0.057991, 0.10613, 0.23939, 0.61328", \
                        "0.025815, 0.029637, 0.038358, 0.057995, 0.10613, 0.23935, 0.61319", \
                        "0.025866, 0.029626, 0.038358, 0.058033, 0.10612, 0.23935, 0.61320", \
                        "0.025866, 0.029616, 0.038394, 0.058016, 0.10615, 0.23940, 0.61321", \
                        "0.025876, 0.029617, 0.038391, 0.058023, 0.10616, 0.23939, 0.61317");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044417, 0.045860, 0.049904, 0.061144, 0.091589, 0.17263, 0.38812", \
                        "0.044322, 0.045761, 0.049825, 0.061079, 0.091481, 0.17246, 0.38789", \
                        "0.044367, 0.045807, 0.049868, 0.061109, 0.091520, 0.17252, 0.38796", \
                        "0.045248, 0.046697, 0.050756, 0.061983, 0.092369, 0.17336, 0.38883", \
                        "0.049453, 0.050898, 0.054964, 0.066149, 0.096456, 0.17744, 0.39294", \
                        "0.063557, 0.064998, 0.069015, 0.080073, 0.11016, 0.19099, 0.40652", \
                        "0.096463, 0.097879, 0.10184, 0.11276, 0.14249, 0.22292, 0.43826");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.069945, 0.068388, 0.064300, 0.053301, 0.023377, -0.057231, -0.27279", \
                        "0.069459, 0.067901, 0.063825, 0.052836, 0.022855, -0.057705, -0.27324", \
                        "0.068709, 0.067151, 0.063068, 0.052052, 0.022115, -0.058435, -0.27400", \
                        "0.067865, 0.066299, 0.062192, 0.051176, 0.021239, -0.059326, -0.27490", \
                        "0.067131, 0.065556, 0.061439, 0.050430, 0.020494, -0.060075, -0.27563", \
                        "0.066488, 0.064931, 0.060820, 0.049807, 0.019891, -0.060686, -0.27624", \
                        "0.066511, 0.064967, 0.060852, 0.049833, 0.019927, -0.060592, -0.27612");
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
                    values ("0.16420, 0.17958, 0.21187, 0.29018, 0.50072, 1.0623, 2.5588", \
                        "0.17158, 0.18692, 0.21925, 0.29754, 0.50812, 1.0697, 2.5662", \
                        "0.18949, 0.20487, 0.23714, 0.31542, 0.52598, 1.0876, 2.5840", \
                        "0.23346, 0.24884, 0.28109, 0.35932, 0.56966, 1.1313, 2.6279", \
                        "0.34342, 0.35868, 0.39075, 0.46867, 0.67848, 1.2399, 2.7368", \
                        "0.61380, 0.62861, 0.65992, 0.73697, 0.94538, 1.5056, 3.0025", \
                        "1.2341, 1.2485, 1.2790, 1.3549, 1.5612, 2.1188, 3.6140");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.68364, 0.68934, 0.70178, 0.72651, 0.77543, 0.88581, 1.1705", \
                        "0.68854, 0.69425, 0.70672, 0.73144, 0.78034, 0.89073, 1.1753", \
                        "0.70233, 0.70809, 0.72055, 0.74527, 0.79423, 0.90467, 1.1895", \
                        "0.74016, 0.74587, 0.75824, 0.78289, 0.83186, 0.94229, 1.2269", \
                        "0.83669, 0.84240, 0.85480, 0.87941, 0.92822, 1.0384, 1.3232", \
                        "1.0682, 1.0740, 1.0864, 1.1111, 1.1601, 1.2704, 1.5548", \
                        "1.6147, 1.6205, 1.6329, 1.6577, 1.7067, 1.8173, 2.1019");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.075767, 0.087119, 0.11814, 0.21850, 0.51396, 1.3068, 3.4243", \
                        "0.075710, 0.087258, 0.11812, 0.21847, 0.51393, 1.3067, 3.4244", \
                        "0.075648, 0.087213, 0.11808, 0.21849, 0.51381, 1.3067, 3.4245", \
                        "0.075586, 0.087120, 0.11804, 0.21853, 0.51387, 1.3069, 3.4245", \
                        "0.075170, 0.086519, 0.11776, 0.21829, 0.51399, 1.3069, 3.4245", \
                        "0.073377, 0.084924, 0.11696, 0.21850, 0.51388, 1.3068, 3.4244", \
                        "0.075201, 0.085896, 0.11736, 0.21858, 0.51397, 1.3070, 3.4244");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025808, 0.029605, 0.038342, 0.057970, 0.10611, 0.23939, 0.61326", \
                        "0.025831, 0.029613, 0.038344, 0.057976, 0.10612, 0.23936, 0.61317", \
                        "0.025843, 0.029590, 0.038338, 0.057991, 0.10613, 0.23939, 0.61328", \
                        "0.025815, 0.029637, 0.038358, 0.057995, 0.10613, 0.23935, 0.61319", \
                        "0.025866, 0.029626, 0.038358, 0.058033, 0.10612, 0.23935, 0.61320", \
                        "0.025866, 0.029616, 0.038394, 0.058016, 0.10615, 0.23940, 0.61321", \
                        "0.025876, 0.029617, 0.038391, 0.058023, 0.10616, 0.23939, 0.61317");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055105, 0.066910, 0.097556, 0.17729, 0.38780, 0.94817, 2.4437", \
                        "0.058728, 0.070389, 0.10098, 0.18111, 0.39211, 0.95285, 2.4486", \
                        "0.067790, 0.079252, 0.10956, 0.18950, 0.40096, 0.96223, 2.4583", \
                        "0.085446, 0.098535, 0.12936, 0.20899, 0.42033, 0.98210, 2.4787", \
                        "0.11428, 0.13111, 0.16988, 0.25562, 0.46650, 1.0281, 2.5252", \
                        "0.17383, 0.19504, 0.24435, 0.35116, 0.57773, 1.1376, 2.6337", \
                        "0.29899, 0.32625, 0.38907, 0.52531, 0.80762, 1.3986, 2.8898");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013545, 0.016006, 0.022181, 0.037723, 0.078049, 0.18480, 0.46932", \
                        "0.017906, 0.020287, 0.026275, 0.041768, 0.082088, 0.18883, 0.47337", \
                        "0.023780, 0.027379, 0.035311, 0.051435, 0.091639, 0.19834, 0.48281", \
                        "0.028466, 0.033866, 0.045887, 0.069842, 0.11412, 0.22048, 0.50483", \
                        "0.026546, 0.034549, 0.052559, 0.088892, 0.15542, 0.27246, 0.55593", \
                        "0.0038403, 0.015711, 0.042540, 0.097034, 0.19759, 0.37189, 0.67556", \
                        "-0.074296, -0.056998, -0.017378, 0.063847, 0.21460, 0.47752, 0.92021");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047992, 0.063662, 0.10547, 0.21681, 0.51383, 1.3069, 3.4243", \
                        "0.047988, 0.063679, 0.10547, 0.21692, 0.51387, 1.3069, 3.4244", \
                        "0.048254, 0.063697, 0.10550, 0.21689, 0.51385, 1.3067, 3.4245", \
                        "0.056911, 0.070257, 0.10834, 0.21696, 0.51391, 1.3069, 3.4242", \
                        "0.079333, 0.093579, 0.12959, 0.22676, 0.51394, 1.3069, 3.4245", \
                        "0.11504, 0.13182, 0.17412, 0.27488, 0.53549, 1.3070, 3.4245", \
                        "0.18185, 0.19978, 0.24792, 0.36740, 0.64146, 1.3473, 3.4245");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010576, 0.013567, 0.021139, 0.040946, 0.093831, 0.23521, 0.61300", \
                        "0.012294, 0.014636, 0.021388, 0.040908, 0.093829, 0.23524, 0.61306", \
                        "0.018987, 0.021491, 0.027178, 0.043198, 0.093822, 0.23525, 0.61299", \
                        "0.030447, 0.034174, 0.042520, 0.059337, 0.10041, 0.23530, 0.61309", \
                        "0.050644, 0.056398, 0.068667, 0.093368, 0.13926, 0.24917, 0.61309", \
                        "0.088558, 0.097162, 0.11557, 0.15184, 0.21889, 0.33739, 0.63778", \
                        "0.16206, 0.17518, 0.20370, 0.25776, 0.35550, 0.52859, 0.82782");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012312, 0.013992, 0.018397, 0.029880, 0.060234, 0.14101, 0.35632", \
                        "0.012093, 0.013764, 0.018174, 0.029700, 0.060122, 0.14097, 0.35631", \
                        "0.011957, 0.013586, 0.017945, 0.029451, 0.059959, 0.14088, 0.35628", \
                        "0.011857, 0.013484, 0.017796, 0.029252, 0.059719, 0.14072, 0.35620", \
                        "0.012221, 0.013770, 0.017966, 0.029264, 0.059582, 0.14052, 0.35608", \
                        "0.014608, 0.015960, 0.019800, 0.030585, 0.060308, 0.14074, 0.35609", \
                        "0.021687, 0.022699, 0.025891, 0.035736, 0.064194, 0.14314, 0.35723");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00044904, -0.0011229, -0.0053501, -0.016664, -0.046886, -0.12760, -0.34316", \
                        "0.00027949, -0.0012717, -0.0054844, -0.016760, -0.046973, -0.12768, -0.34325", \
                        "0.00014384, -0.0014145, -0.0055980, -0.016853, -0.047026, -0.12775, -0.34324", \
                        "0.00016292, -0.0014150, -0.0056257, -0.016883, -0.047054, -0.12775, -0.34331", \
                        "0.00093744, -0.00073738, -0.0051122, -0.016573, -0.046890, -0.12766, -0.34327", \
                        "0.0037260, 0.0019171, -0.0027927, -0.014837, -0.045822, -0.12709, -0.34299", \
                        "0.011341, 0.0093434, 0.0042004, -0.0087948, -0.041377, -0.12440, -0.34156");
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
                    values ("0.055105, 0.066910, 0.097556, 0.17729, 0.38780, 0.94817, 2.4437", \
                        "0.058728, 0.070389, 0.10098, 0.18111, 0.39211, 0.95285, 2.4486", \
                        "0.067790, 0.079252, 0.10956, 0.18950, 0.40096, 0.96223, 2.4583", \
                        "0.085446, 0.098535, 0.12936, 0.20899, 0.42033, 0.98210, 2.4787", \
                        "0.11428, 0.13111, 0.16988, 0.25562, 0.46650, 1.0281, 2.5252", \
                        "0.17383, 0.19504, 0.24435, 0.35116, 0.57773, 1.1376, 2.6337", \
                        "0.29899, 0.32625, 0.38907, 0.52531, 0.80762, 1.3986, 2.8898");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013545, 0.016006, 0.022181, 0.037723, 0.078049, 0.18480, 0.46932", \
                        "0.017906, 0.020287, 0.026275, 0.041768, 0.082088, 0.18883, 0.47337", \
                        "0.023780, 0.027379, 0.035311, 0.051435, 0.091639, 0.19834, 0.48281", \
                        "0.028466, 0.033866, 0.045887, 0.069842, 0.11412, 0.22048, 0.50483", \
                        "0.026546, 0.034549, 0.052559, 0.088892, 0.15542, 0.27246, 0.55593", \
                        "0.0038403, 0.015711, 0.042540, 0.097034, 0.19759, 0.37189, 0.67556", \
                        "-0.074296, -0.056998, -0.017378, 0.063847, 0.21460, 0.47752, 0.92021");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047992, 0.063662, 0.10547, 0.21681, 0.51383, 1.3069, 3.4243", \
                        "0.047988, 0.063679, 0.10547, 0.21692, 0.51387, 1.3069, 3.4244", \
                        "0.048254, 0.063697, 0.10550, 0.21689, 0.51385, 1.3067, 3.4245", \
                        "0.056911, 0.070257, 0.10834, 0.21696, 0.51391, 1.3069, 3.4242", \
                        "0.079333, 0.093579, 0.12959, 0.22676, 0.51394, 1.3069, 3.4245", \
                        "0.11504, 0.13182, 0.17412, 0.27488, 0.53549, 1.3070, 3.4245", \
                        "0.18185, 0.19978, 0.24792, 0.36740, 0.64146, 1.3473, 3.4245");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010576, 0.013567, 0.021139, 0.040946, 0.093831, 0.23521, 0.61300", \
                        "0.012294, 0.014636, 0.021388, 0.040908, 0.093829, 0.23524, 0.61306", \
                        "0.018987, 0.021491, 0.027178, 0.043198, 0.093822, 0.23525, 0.61299", \
                        "0.030447, 0.034174, 0.042520, 0.059337, 0.10041, 0.23530, 0.61309", \
                        "0.050644, 0.056398, 0.068667, 0.093368, 0.13926, 0.24917, 0.61309", \
                        "0.088558, 0.097162, 0.11557, 0.15184, 0.21889, 0.33739, 0.63778", \
                        "0.16206, 0.17518, 0.20370, 0.25776, 0.35550, 0.52859, 0.82782");
                }
            }
        }
    }
}
