/* gatelabs standard cells at ff_n40C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_n40C_1v95_vddl1v80") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.036198;
        leakage_power () {
            value : 0.036506;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.036506;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.035017;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.036763;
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
            capacitance : 0.0048230;
            rise_capacitance : 0.0048232;
            fall_capacitance : 0.0048228;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023194;
            rise_capacitance : 0.0023156;
            fall_capacitance : 0.0023232;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.066818;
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
                    values ("0.069648, 0.083154, 0.11794, 0.20805, 0.44522, 1.0765, 2.7613", \
                        "0.074018, 0.087407, 0.12217, 0.21257, 0.44998, 1.0814, 2.7662", \
                        "0.082800, 0.096066, 0.13075, 0.22139, 0.45934, 1.0910, 2.7760", \
                        "0.097409, 0.11064, 0.14503, 0.23561, 0.47397, 1.1062, 2.7914", \
                        "0.12077, 0.13376, 0.16782, 0.25816, 0.49657, 1.1293, 2.8149", \
                        "0.15936, 0.17221, 0.20565, 0.29506, 0.53313, 1.1660, 2.8522", \
                        "0.22414, 0.23739, 0.27026, 0.35832, 0.59487, 1.2273, 2.9137");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18515, 0.19071, 0.20278, 0.22699, 0.27644, 0.38985, 0.68288", \
                        "0.18711, 0.19264, 0.20468, 0.22890, 0.27836, 0.39177, 0.68497", \
                        "0.19789, 0.20338, 0.21541, 0.23959, 0.28904, 0.40245, 0.69567", \
                        "0.22737, 0.23289, 0.24488, 0.26906, 0.31851, 0.43191, 0.72500", \
                        "0.28191, 0.28739, 0.29937, 0.32353, 0.37297, 0.48638, 0.77966", \
                        "0.37147, 0.37697, 0.38904, 0.41333, 0.46307, 0.57706, 0.87038", \
                        "0.52793, 0.53344, 0.54548, 0.56975, 0.61937, 0.73311, 1.0270");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060098, 0.077585, 0.12416, 0.24885, 0.58138, 1.4695, 3.8408", \
                        "0.060122, 0.077529, 0.12421, 0.24908, 0.58152, 1.4695, 3.8407", \
                        "0.060109, 0.077486, 0.12417, 0.24893, 0.58155, 1.4695, 3.8409", \
                        "0.060592, 0.077978, 0.12434, 0.24892, 0.58153, 1.4694, 3.8408", \
                        "0.061638, 0.078649, 0.12473, 0.24936, 0.58159, 1.4696, 3.8407", \
                        "0.066297, 0.081348, 0.12551, 0.24951, 0.58205, 1.4696, 3.8409", \
                        "0.075009, 0.087840, 0.12810, 0.24973, 0.58196, 1.4700, 3.8410");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026927, 0.030596, 0.039313, 0.059843, 0.11119, 0.25199, 0.64420", \
                        "0.026926, 0.030623, 0.039328, 0.059822, 0.11123, 0.25200, 0.64399", \
                        "0.026929, 0.030591, 0.039339, 0.059852, 0.11121, 0.25208, 0.64418", \
                        "0.026906, 0.030593, 0.039324, 0.059847, 0.11122, 0.25209, 0.64413", \
                        "0.026861, 0.030557, 0.039307, 0.059827, 0.11118, 0.25209, 0.64413", \
                        "0.027169, 0.030813, 0.039609, 0.060193, 0.11182, 0.25267, 0.64429", \
                        "0.027106, 0.030794, 0.039552, 0.060100, 0.11149, 0.25270, 0.64530");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026991, 0.028700, 0.033121, 0.044605, 0.074943, 0.15570, 0.37050", \
                        "0.027013, 0.028705, 0.033128, 0.044646, 0.075020, 0.15580, 0.37060", \
                        "0.027378, 0.029053, 0.033468, 0.045024, 0.075468, 0.15628, 0.37111", \
                        "0.028773, 0.030426, 0.034804, 0.046350, 0.076855, 0.15774, 0.37263", \
                        "0.032456, 0.034071, 0.038386, 0.049875, 0.080389, 0.16135, 0.37634", \
                        "0.041036, 0.042611, 0.046849, 0.058236, 0.088668, 0.16967, 0.38486", \
                        "0.060122, 0.061652, 0.065805, 0.077038, 0.10728, 0.18821, 0.40364");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046216, 0.044755, 0.040763, 0.029728, -0.00033051, -0.081001, -0.29657", \
                        "0.045053, 0.043588, 0.039585, 0.028544, -0.0015127, -0.082176, -0.29774", \
                        "0.044145, 0.042669, 0.038651, 0.027603, -0.0024537, -0.083114, -0.29868", \
                        "0.043925, 0.042447, 0.038419, 0.027360, -0.0026995, -0.083357, -0.29892", \
                        "0.044613, 0.043133, 0.039101, 0.028038, -0.0020017, -0.082656, -0.29821", \
                        "0.046355, 0.044865, 0.040824, 0.029753, -0.00029522, -0.080941, -0.29647", \
                        "0.050055, 0.048563, 0.044521, 0.033457, 0.0034135, -0.077226, -0.29276");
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
                    values ("0.069648, 0.083154, 0.11794, 0.20805, 0.44522, 1.0765, 2.7613", \
                        "0.074018, 0.087407, 0.12217, 0.21257, 0.44998, 1.0814, 2.7662", \
                        "0.082800, 0.096066, 0.13075, 0.22139, 0.45934, 1.0910, 2.7760", \
                        "0.097409, 0.11064, 0.14503, 0.23561, 0.47397, 1.1062, 2.7914", \
                        "0.12077, 0.13376, 0.16782, 0.25816, 0.49657, 1.1293, 2.8149", \
                        "0.15936, 0.17221, 0.20565, 0.29506, 0.53313, 1.1660, 2.8522", \
                        "0.22414, 0.23739, 0.27026, 0.35832, 0.59487, 1.2273, 2.9137");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18515, 0.19071, 0.20278, 0.22699, 0.27644, 0.38985, 0.68288", \
                        "0.18711, 0.19264, 0.20468, 0.22890, 0.27836, 0.39177, 0.68497", \
                        "0.19789, 0.20338, 0.21541, 0.23959, 0.28904, 0.40245, 0.69567", \
                        "0.22737, 0.23289, 0.24488, 0.26906, 0.31851, 0.43191, 0.72500", \
                        "0.28191, 0.28739, 0.29937, 0.32353, 0.37297, 0.48638, 0.77966", \
                        "0.37147, 0.37697, 0.38904, 0.41333, 0.46307, 0.57706, 0.87038", \
                        "0.52793, 0.53344, 0.54548, 0.56975, 0.61937, 0.73311, 1.0270");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060098, 0.077585, 0.12416, 0.24885, 0.58138, 1.4695, 3.8408", \
                        "0.060122, 0.077529, 0.12421, 0.24908, 0.58152, 1.4695, 3.8407", \
                        "0.060109, 0.077486, 0.12417, 0.24893, 0.58155, 1.4695, 3.8409", \
                        "0.060592, 0.077978, 0.12434, 0.24892, 0.58153, 1.4694, 3.8408", \
                        "0.061638, 0.078649, 0.12473, 0.24936, 0.58159, 1.4696, 3.8407", \
                        "0.066297, 0.081348, 0.12551, 0.24951, 0.58205, 1.4696, 3.8409", \
                        "0.075009, 0.087840, 0.12810, 0.24973, 0.58196, 1.4700, 3.8410");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026927, 0.030596, 0.039313, 0.059843, 0.11119, 0.25199, 0.64420", \
                        "0.026926, 0.030623, 0.039328, 0.059822, 0.11123, 0.25200, 0.64399", \
                        "0.026929, 0.030591, 0.039339, 0.059852, 0.11121, 0.25208, 0.64418", \
                        "0.026906, 0.030593, 0.039324, 0.059847, 0.11122, 0.25209, 0.64413", \
                        "0.026861, 0.030557, 0.039307, 0.059827, 0.11118, 0.25209, 0.64413", \
                        "0.027169, 0.030813, 0.039609, 0.060193, 0.11182, 0.25267, 0.64429", \
                        "0.027106, 0.030794, 0.039552, 0.060100, 0.11149, 0.25270, 0.64530");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065675, 0.078965, 0.11343, 0.20323, 0.44034, 1.0716, 2.7564", \
                        "0.069653, 0.082818, 0.11741, 0.20771, 0.44533, 1.0769, 2.7619", \
                        "0.080472, 0.093400, 0.12756, 0.21779, 0.45597, 1.0882, 2.7734", \
                        "0.10449, 0.11761, 0.15157, 0.24131, 0.47942, 1.1122, 2.7980", \
                        "0.14629, 0.16366, 0.20416, 0.29651, 0.53440, 1.1674, 2.8539", \
                        "0.21989, 0.24427, 0.29961, 0.41527, 0.66301, 1.2961, 2.9830", \
                        "0.36691, 0.39892, 0.47340, 0.63159, 0.94203, 1.5957, 3.2827");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014963, 0.017502, 0.023894, 0.039977, 0.081713, 0.19232, 0.48694", \
                        "0.019522, 0.021888, 0.028097, 0.044131, 0.085877, 0.19649, 0.49114", \
                        "0.026400, 0.029897, 0.037727, 0.054072, 0.095714, 0.20629, 0.50092", \
                        "0.033031, 0.038325, 0.050145, 0.073980, 0.11882, 0.22910, 0.52358", \
                        "0.034267, 0.042163, 0.060120, 0.096470, 0.16320, 0.28225, 0.57601", \
                        "0.015750, 0.027561, 0.054633, 0.10992, 0.21193, 0.38767, 0.69816", \
                        "-0.059297, -0.041364, -0.00050176, 0.083161, 0.23829, 0.50688, 0.95474");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059626, 0.077261, 0.12409, 0.24880, 0.58149, 1.4695, 3.8408", \
                        "0.059675, 0.077207, 0.12421, 0.24901, 0.58147, 1.4694, 3.8408", \
                        "0.059723, 0.077271, 0.12416, 0.24887, 0.58144, 1.4694, 3.8407", \
                        "0.064833, 0.080791, 0.12490, 0.24900, 0.58138, 1.4694, 3.8408", \
                        "0.086338, 0.10168, 0.14025, 0.25401, 0.58139, 1.4695, 3.8409", \
                        "0.12799, 0.14575, 0.18869, 0.29418, 0.59326, 1.4695, 3.8409", \
                        "0.19522, 0.21736, 0.27290, 0.39902, 0.68455, 1.4903, 3.8408");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012205, 0.015271, 0.023191, 0.044109, 0.10006, 0.24950, 0.64800", \
                        "0.013562, 0.016105, 0.023295, 0.044067, 0.10009, 0.24949, 0.64800", \
                        "0.020174, 0.022704, 0.028530, 0.046009, 0.10010, 0.24960, 0.64805", \
                        "0.031897, 0.035534, 0.043859, 0.061264, 0.10581, 0.24957, 0.64799", \
                        "0.052140, 0.057753, 0.070078, 0.095118, 0.14241, 0.26181, 0.64802", \
                        "0.087923, 0.096546, 0.11518, 0.15273, 0.22104, 0.34440, 0.66889", \
                        "0.15436, 0.16780, 0.19610, 0.25229, 0.35445, 0.53227, 0.84764");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013259, 0.014942, 0.019329, 0.030788, 0.061118, 0.14187, 0.35667", \
                        "0.013040, 0.014705, 0.019101, 0.030622, 0.061032, 0.14184, 0.35666", \
                        "0.012890, 0.014526, 0.018873, 0.030390, 0.060873, 0.14176, 0.35664", \
                        "0.012790, 0.014410, 0.018718, 0.030168, 0.060645, 0.14161, 0.35658", \
                        "0.012740, 0.014344, 0.018625, 0.030018, 0.060421, 0.14139, 0.35648", \
                        "0.013249, 0.014768, 0.018917, 0.030162, 0.060391, 0.14122, 0.35637", \
                        "0.015830, 0.017132, 0.020893, 0.031618, 0.061267, 0.14161, 0.35654");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00038297, -0.0011974, -0.0054274, -0.016739, -0.046961, -0.12768, -0.34325", \
                        "0.00024558, -0.0013236, -0.0055358, -0.016830, -0.047042, -0.12776, -0.34332", \
                        "0.000073864, -0.0014817, -0.0056654, -0.016924, -0.047109, -0.12781, -0.34337", \
                        "-0.000075694, -0.0016308, -0.0058020, -0.017025, -0.047172, -0.12785, -0.34340", \
                        "0.000022037, -0.0015734, -0.0058049, -0.017067, -0.047209, -0.12787, -0.34341", \
                        "0.00093205, -0.00074691, -0.0051542, -0.016674, -0.047022, -0.12778, -0.34337", \
                        "0.0039497, 0.0021436, -0.0025542, -0.014650, -0.045761, -0.12711, -0.34302");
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
                    values ("0.065675, 0.078965, 0.11343, 0.20323, 0.44034, 1.0716, 2.7564", \
                        "0.069653, 0.082818, 0.11741, 0.20771, 0.44533, 1.0769, 2.7619", \
                        "0.080472, 0.093400, 0.12756, 0.21779, 0.45597, 1.0882, 2.7734", \
                        "0.10449, 0.11761, 0.15157, 0.24131, 0.47942, 1.1122, 2.7980", \
                        "0.14629, 0.16366, 0.20416, 0.29651, 0.53440, 1.1674, 2.8539", \
                        "0.21989, 0.24427, 0.29961, 0.41527, 0.66301, 1.2961, 2.9830", \
                        "0.36691, 0.39892, 0.47340, 0.63159, 0.94203, 1.5957, 3.2827");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014963, 0.017502, 0.023894, 0.039977, 0.081713, 0.19232, 0.48694", \
                        "0.019522, 0.021888, 0.028097, 0.044131, 0.085877, 0.19649, 0.49114", \
                        "0.026400, 0.029897, 0.037727, 0.054072, 0.095714, 0.20629, 0.50092", \
                        "0.033031, 0.038325, 0.050145, 0.073980, 0.11882, 0.22910, 0.52358", \
                        "0.034267, 0.042163, 0.060120, 0.096470, 0.16320, 0.28225, 0.57601", \
                        "0.015750, 0.027561, 0.054633, 0.10992, 0.21193, 0.38767, 0.69816", \
                        "-0.059297, -0.041364, -0.00050176, 0.083161, 0.23829, 0.50688, 0.95474");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059626, 0.077261, 0.12409, 0.24880, 0.58149, 1.4695, 3.8408", \
                        "0.059675, 0.077207, 0.12421, 0.24901, 0.58147, 1.4694, 3.8408", \
                        "0.059723, 0.077271, 0.12416, 0.24887, 0.58144, 1.4694, 3.8407", \
                        "0.064833, 0.080791, 0.12490, 0.24900, 0.58138, 1.4694, 3.8408", \
                        "0.086338, 0.10168, 0.14025, 0.25401, 0.58139, 1.4695, 3.8409", \
                        "0.12799, 0.14575, 0.18869, 0.29418, 0.59326, 1.4695, 3.8409", \
                        "0.19522, 0.21736, 0.27290, 0.39902, 0.68455, 1.4903, 3.8408");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012205, 0.015271, 0.023191, 0.044109, 0.10006, 0.24950, 0.64800", \
                        "0.013562, 0.016105, 0.023295, 0.044067, 0.10009, 0.24949, 0.64800", \
                        "0.020174, 0.022704, 0.028530, 0.046009, 0.10010, 0.24960, 0.64805", \
                        "0.031897, 0.035534, 0.043859, 0.061264, 0.10581, 0.24957, 0.64799", \
                        "0.052140, 0.057753, 0.070078, 0.095118, 0.14241, 0.26181, 0.64802", \
                        "0.087923, 0.096546, 0.11518, 0.15273, 0.22104, 0.34440, 0.66889", \
                        "0.15436, 0.16780, 0.19610, 0.25229, 0.35445, 0.53227, 0.84764");
                }
            }
        }
    }
}
