/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_125C_1v95") {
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
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.9500);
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
        cell_leakage_power : 2.6544;
        leakage_power () {
            value : 2.7107;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 1.1566;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 3.0211;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 3.7292;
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
            capacitance : 0.0050067;
            rise_capacitance : 0.0050110;
            fall_capacitance : 0.0050024;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023648;
            rise_capacitance : 0.0023651;
            fall_capacitance : 0.0023645;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.077756;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065973, 0.077832, 0.10785, 0.18487, 0.38640, 0.92203, 2.3511", \
                        "0.069307, 0.081046, 0.11106, 0.18825, 0.39013, 0.92594, 2.3551", \
                        "0.075452, 0.086983, 0.11676, 0.19407, 0.39642, 0.93261, 2.3620", \
                        "0.083629, 0.094933, 0.12434, 0.20124, 0.40380, 0.94044, 2.3701", \
                        "0.091383, 0.10252, 0.13131, 0.20731, 0.40932, 0.94619, 2.3762", \
                        "0.091999, 0.10352, 0.13186, 0.20603, 0.40609, 0.94217, 2.3722", \
                        "0.066813, 0.080199, 0.10949, 0.18131, 0.37751, 0.90989, 2.3383");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17653, 0.18209, 0.19462, 0.22072, 0.27486, 0.40005, 0.72546", \
                        "0.17652, 0.18206, 0.19456, 0.22066, 0.27480, 0.39997, 0.72547", \
                        "0.18370, 0.18921, 0.20168, 0.22774, 0.28187, 0.40705, 0.73257", \
                        "0.20114, 0.20665, 0.21910, 0.24514, 0.29929, 0.42450, 0.75002", \
                        "0.22823, 0.23379, 0.24635, 0.27252, 0.32675, 0.45198, 0.77749", \
                        "0.27719, 0.28276, 0.29533, 0.32165, 0.37626, 0.50224, 0.82812", \
                        "0.38493, 0.39097, 0.40463, 0.43318, 0.49177, 0.62206, 0.94973");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056539, 0.071489, 0.11154, 0.21813, 0.50455, 1.2690, 3.3105", \
                        "0.056574, 0.071615, 0.11145, 0.21819, 0.50455, 1.2690, 3.3104", \
                        "0.056642, 0.071662, 0.11158, 0.21842, 0.50444, 1.2689, 3.3105", \
                        "0.057799, 0.072485, 0.11201, 0.21826, 0.50446, 1.2690, 3.3103", \
                        "0.060537, 0.074388, 0.11292, 0.21905, 0.50469, 1.2689, 3.3105", \
                        "0.069290, 0.081587, 0.11663, 0.21948, 0.50499, 1.2692, 3.3106", \
                        "0.084067, 0.095280, 0.12643, 0.22149, 0.50526, 1.2696, 3.3108");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029935, 0.033868, 0.043449, 0.066306, 0.12303, 0.27966, 0.71628", \
                        "0.029948, 0.033888, 0.043472, 0.066327, 0.12307, 0.27969, 0.71637", \
                        "0.029960, 0.033896, 0.043512, 0.066342, 0.12309, 0.27971, 0.71654", \
                        "0.029964, 0.033898, 0.043525, 0.066344, 0.12309, 0.27969, 0.71654", \
                        "0.030418, 0.034404, 0.043977, 0.066665, 0.12323, 0.27979, 0.71642", \
                        "0.030583, 0.034564, 0.044235, 0.067134, 0.12406, 0.28093, 0.71701", \
                        "0.034898, 0.039126, 0.049413, 0.073559, 0.13190, 0.28712, 0.71977");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033441, 0.035210, 0.039730, 0.051304, 0.081707, 0.16254, 0.37794", \
                        "0.033421, 0.035155, 0.039648, 0.051270, 0.081743, 0.16259, 0.37800", \
                        "0.034013, 0.035715, 0.040178, 0.051813, 0.082360, 0.16329, 0.37871", \
                        "0.036734, 0.038377, 0.042742, 0.054323, 0.084904, 0.16590, 0.38139", \
                        "0.044600, 0.046163, 0.050395, 0.061807, 0.092300, 0.17333, 0.38890", \
                        "0.063843, 0.065320, 0.069396, 0.080563, 0.11074, 0.19166, 0.40731", \
                        "0.10827, 0.10963, 0.11346, 0.12420, 0.15379, 0.23416, 0.44973");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058968, 0.057363, 0.053173, 0.041991, 0.011840, -0.068850, -0.28442", \
                        "0.057519, 0.055905, 0.051699, 0.040501, 0.010388, -0.070328, -0.28590", \
                        "0.056828, 0.055219, 0.050990, 0.039777, 0.0096341, -0.071053, -0.28662", \
                        "0.057952, 0.056327, 0.052081, 0.040845, 0.010703, -0.069975, -0.28551", \
                        "0.061108, 0.059474, 0.055214, 0.043981, 0.013856, -0.066777, -0.28234", \
                        "0.070654, 0.069017, 0.064769, 0.053496, 0.023379, -0.057292, -0.27275", \
                        "0.10208, 0.10038, 0.096010, 0.084658, 0.054485, -0.026183, -0.24171");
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
                    values ("0.065973, 0.077832, 0.10785, 0.18487, 0.38640, 0.92203, 2.3511", \
                        "0.069307, 0.081046, 0.11106, 0.18825, 0.39013, 0.92594, 2.3551", \
                        "0.075452, 0.086983, 0.11676, 0.19407, 0.39642, 0.93261, 2.3620", \
                        "0.083629, 0.094933, 0.12434, 0.20124, 0.40380, 0.94044, 2.3701", \
                        "0.091383, 0.10252, 0.13131, 0.20731, 0.40932, 0.94619, 2.3762", \
                        "0.091999, 0.10352, 0.13186, 0.20603, 0.40609, 0.94217, 2.3722", \
                        "0.066813, 0.080199, 0.10949, 0.18131, 0.37751, 0.90989, 2.3383");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17653, 0.18209, 0.19462, 0.22072, 0.27486, 0.40005, 0.72546", \
                        "0.17652, 0.18206, 0.19456, 0.22066, 0.27480, 0.39997, 0.72547", \
                        "0.18370, 0.18921, 0.20168, 0.22774, 0.28187, 0.40705, 0.73257", \
                        "0.20114, 0.20665, 0.21910, 0.24514, 0.29929, 0.42450, 0.75002", \
                        "0.22823, 0.23379, 0.24635, 0.27252, 0.32675, 0.45198, 0.77749", \
                        "0.27719, 0.28276, 0.29533, 0.32165, 0.37626, 0.50224, 0.82812", \
                        "0.38493, 0.39097, 0.40463, 0.43318, 0.49177, 0.62206, 0.94973");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056539, 0.071489, 0.11154, 0.21813, 0.50455, 1.2690, 3.3105", \
                        "0.056574, 0.071615, 0.11145, 0.21819, 0.50455, 1.2690, 3.3104", \
                        "0.056642, 0.071662, 0.11158, 0.21842, 0.50444, 1.2689, 3.3105", \
                        "0.057799, 0.072485, 0.11201, 0.21826, 0.50446, 1.2690, 3.3103", \
                        "0.060537, 0.074388, 0.11292, 0.21905, 0.50469, 1.2689, 3.3105", \
                        "0.069290, 0.081587, 0.11663, 0.21948, 0.50499, 1.2692, 3.3106", \
                        "0.084067, 0.095280, 0.12643, 0.22149, 0.50526, 1.2696, 3.3108");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029935, 0.033868, 0.043449, 0.066306, 0.12303, 0.27966, 0.71628", \
                        "0.029948, 0.033888, 0.043472, 0.066327, 0.12307, 0.27969, 0.71637", \
                        "0.029960, 0.033896, 0.043512, 0.066342, 0.12309, 0.27971, 0.71654", \
                        "0.029964, 0.033898, 0.043525, 0.066344, 0.12309, 0.27969, 0.71654", \
                        "0.030418, 0.034404, 0.043977, 0.066665, 0.12323, 0.27979, 0.71642", \
                        "0.030583, 0.034564, 0.044235, 0.067134, 0.12406, 0.28093, 0.71701", \
                        "0.034898, 0.039126, 0.049413, 0.073559, 0.13190, 0.28712, 0.71977");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060274, 0.071444, 0.10049, 0.17655, 0.37755, 0.91296, 2.3419", \
                        "0.062754, 0.073827, 0.10302, 0.17948, 0.38101, 0.91668, 2.3458", \
                        "0.069032, 0.079989, 0.10895, 0.18543, 0.38748, 0.92366, 2.3530", \
                        "0.081565, 0.093973, 0.12358, 0.19946, 0.40131, 0.93799, 2.3678", \
                        "0.10579, 0.12030, 0.15556, 0.23724, 0.43679, 0.97195, 2.4015", \
                        "0.15976, 0.17723, 0.21901, 0.31491, 0.52985, 1.0583, 2.4829", \
                        "0.26848, 0.29104, 0.34405, 0.46119, 0.71628, 1.2775, 2.6855");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017122, 0.019870, 0.026824, 0.044478, 0.090487, 0.21251, 0.53797", \
                        "0.021125, 0.023759, 0.030631, 0.048275, 0.094290, 0.21630, 0.54163", \
                        "0.028062, 0.031626, 0.039725, 0.057406, 0.10332, 0.22531, 0.55069", \
                        "0.034241, 0.039529, 0.051599, 0.076463, 0.12472, 0.24638, 0.57159", \
                        "0.035130, 0.042843, 0.060693, 0.097600, 0.16726, 0.29582, 0.62018", \
                        "0.018420, 0.029627, 0.055668, 0.11027, 0.21351, 0.39730, 0.73418", \
                        "-0.044857, -0.029064, 0.0081257, 0.087476, 0.23994, 0.51160, 0.98029");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055466, 0.070558, 0.11080, 0.21804, 0.50451, 1.2690, 3.3103", \
                        "0.055550, 0.070610, 0.11088, 0.21798, 0.50432, 1.2690, 3.3104", \
                        "0.056186, 0.070876, 0.11095, 0.21824, 0.50435, 1.2690, 3.3105", \
                        "0.067174, 0.079646, 0.11556, 0.21843, 0.50445, 1.2689, 3.3105", \
                        "0.090353, 0.10407, 0.13953, 0.23238, 0.50540, 1.2690, 3.3106", \
                        "0.12926, 0.14406, 0.18293, 0.28239, 0.53476, 1.2699, 3.3106", \
                        "0.21039, 0.22590, 0.26747, 0.37545, 0.64529, 1.3274, 3.3106");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014969, 0.018324, 0.027051, 0.050125, 0.11183, 0.27679, 0.71713", \
                        "0.015853, 0.018793, 0.027027, 0.050092, 0.11184, 0.27675, 0.71723", \
                        "0.022868, 0.025490, 0.031884, 0.051655, 0.11181, 0.27672, 0.71718", \
                        "0.036305, 0.039986, 0.048471, 0.066697, 0.11695, 0.27678, 0.71713", \
                        "0.061245, 0.066512, 0.078559, 0.10365, 0.15360, 0.28771, 0.71709", \
                        "0.10937, 0.11740, 0.13497, 0.17062, 0.23920, 0.37004, 0.73521", \
                        "0.20659, 0.21882, 0.24541, 0.29783, 0.39415, 0.57252, 0.91181");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013855, 0.015523, 0.019902, 0.031360, 0.061703, 0.14248, 0.35786", \
                        "0.013614, 0.015275, 0.019671, 0.031187, 0.061616, 0.14245, 0.35785", \
                        "0.013403, 0.015060, 0.019416, 0.030970, 0.061462, 0.14237, 0.35782", \
                        "0.013487, 0.015082, 0.019347, 0.030774, 0.061239, 0.14223, 0.35776", \
                        "0.015214, 0.016654, 0.020622, 0.031587, 0.061557, 0.14225, 0.35775", \
                        "0.021058, 0.022255, 0.025738, 0.035848, 0.064535, 0.14386, 0.35844", \
                        "0.036267, 0.037100, 0.039755, 0.048426, 0.075042, 0.15143, 0.36277");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0014975, -0.000073146, -0.0043077, -0.015610, -0.045803, -0.12653, -0.34212", \
                        "0.0013520, -0.00022168, -0.0044300, -0.015717, -0.045919, -0.12659, -0.34209", \
                        "0.0012732, -0.00029545, -0.0044951, -0.015776, -0.045979, -0.12663, -0.34220", \
                        "0.0016723, 0.000044400, -0.0042461, -0.015621, -0.045877, -0.12664, -0.34218", \
                        "0.0036801, 0.0019198, -0.0026620, -0.014468, -0.045186, -0.12625, -0.34203", \
                        "0.0097794, 0.0078249, 0.0027926, -0.0099481, -0.042035, -0.12442, -0.34108", \
                        "0.025450, 0.023273, 0.017664, 0.0036028, -0.031010, -0.11698, -0.33689");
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
                    values ("0.060274, 0.071444, 0.10049, 0.17655, 0.37755, 0.91296, 2.3419", \
                        "0.062754, 0.073827, 0.10302, 0.17948, 0.38101, 0.91668, 2.3458", \
                        "0.069032, 0.079989, 0.10895, 0.18543, 0.38748, 0.92366, 2.3530", \
                        "0.081565, 0.093973, 0.12358, 0.19946, 0.40131, 0.93799, 2.3678", \
                        "0.10579, 0.12030, 0.15556, 0.23724, 0.43679, 0.97195, 2.4015", \
                        "0.15976, 0.17723, 0.21901, 0.31491, 0.52985, 1.0583, 2.4829", \
                        "0.26848, 0.29104, 0.34405, 0.46119, 0.71628, 1.2775, 2.6855");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017122, 0.019870, 0.026824, 0.044478, 0.090487, 0.21251, 0.53797", \
                        "0.021125, 0.023759, 0.030631, 0.048275, 0.094290, 0.21630, 0.54163", \
                        "0.028062, 0.031626, 0.039725, 0.057406, 0.10332, 0.22531, 0.55069", \
                        "0.034241, 0.039529, 0.051599, 0.076463, 0.12472, 0.24638, 0.57159", \
                        "0.035130, 0.042843, 0.060693, 0.097600, 0.16726, 0.29582, 0.62018", \
                        "0.018420, 0.029627, 0.055668, 0.11027, 0.21351, 0.39730, 0.73418", \
                        "-0.044857, -0.029064, 0.0081257, 0.087476, 0.23994, 0.51160, 0.98029");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055466, 0.070558, 0.11080, 0.21804, 0.50451, 1.2690, 3.3103", \
                        "0.055550, 0.070610, 0.11088, 0.21798, 0.50432, 1.2690, 3.3104", \
                        "0.056186, 0.070876, 0.11095, 0.21824, 0.50435, 1.2690, 3.3105", \
                        "0.067174, 0.079646, 0.11556, 0.21843, 0.50445, 1.2689, 3.3105", \
                        "0.090353, 0.10407, 0.13953, 0.23238, 0.50540, 1.2690, 3.3106", \
                        "0.12926, 0.14406, 0.18293, 0.28239, 0.53476, 1.2699, 3.3106", \
                        "0.21039, 0.22590, 0.26747, 0.37545, 0.64529, 1.3274, 3.3106");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014969, 0.018324, 0.027051, 0.050125, 0.11183, 0.27679, 0.71713", \
                        "0.015853, 0.018793, 0.027027, 0.050092, 0.11184, 0.27675, 0.71723", \
                        "0.022868, 0.025490, 0.031884, 0.051655, 0.11181, 0.27672, 0.71718", \
                        "0.036305, 0.039986, 0.048471, 0.066697, 0.11695, 0.27678, 0.71713", \
                        "0.061245, 0.066512, 0.078559, 0.10365, 0.15360, 0.28771, 0.71709", \
                        "0.10937, 0.11740, 0.13497, 0.17062, 0.23920, 0.37004, 0.73521", \
                        "0.20659, 0.21882, 0.24541, 0.29783, 0.39415, 0.57252, 0.91181");
                }
            }
        }
    }
}
