/* gatelabs standard cells at ff_125C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_125C_1v95_vddl1v80") {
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
    operating_conditions ("ff_125C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v80";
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
        cell_leakage_power : 2.4219;
        leakage_power () {
            value : 2.6737;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 1.1196;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 2.5931;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 3.3011;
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
            capacitance : 0.0049594;
            rise_capacitance : 0.0049572;
            fall_capacitance : 0.0049615;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023325;
            rise_capacitance : 0.0023307;
            fall_capacitance : 0.0023343;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.078172;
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
                    values ("0.059566, 0.071533, 0.10179, 0.17882, 0.38037, 0.91597, 2.3450", \
                        "0.063631, 0.075456, 0.10561, 0.18280, 0.38456, 0.92033, 2.3495", \
                        "0.071855, 0.083441, 0.11331, 0.19051, 0.39274, 0.92883, 2.3580", \
                        "0.084877, 0.096266, 0.12565, 0.20234, 0.40468, 0.94120, 2.3707", \
                        "0.10310, 0.11439, 0.14322, 0.21893, 0.42058, 0.95722, 2.3870", \
                        "0.12622, 0.13826, 0.16675, 0.24061, 0.44019, 0.97572, 2.4055", \
                        "0.14825, 0.16150, 0.19053, 0.26225, 0.45815, 0.99003, 2.4179");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17627, 0.18211, 0.19502, 0.22132, 0.27531, 0.40021, 0.72564", \
                        "0.17676, 0.18258, 0.19547, 0.22175, 0.27577, 0.40069, 0.72607", \
                        "0.18445, 0.19027, 0.20312, 0.22938, 0.28338, 0.40832, 0.73362", \
                        "0.20446, 0.21028, 0.22311, 0.24935, 0.30336, 0.42829, 0.75366", \
                        "0.23477, 0.24061, 0.25348, 0.27980, 0.33386, 0.45883, 0.78417", \
                        "0.28197, 0.28783, 0.30073, 0.32717, 0.38155, 0.50713, 0.83296", \
                        "0.37533, 0.38145, 0.39494, 0.42257, 0.47911, 0.60707, 0.93398");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048788, 0.063756, 0.10375, 0.21046, 0.49639, 1.2609, 3.3025", \
                        "0.048814, 0.063823, 0.10373, 0.21029, 0.49647, 1.2609, 3.3024", \
                        "0.048863, 0.063767, 0.10380, 0.21049, 0.49651, 1.2610, 3.3024", \
                        "0.050064, 0.064644, 0.10406, 0.21052, 0.49653, 1.2609, 3.3025", \
                        "0.053757, 0.067317, 0.10523, 0.21102, 0.49660, 1.2610, 3.3024", \
                        "0.062224, 0.074472, 0.10883, 0.21142, 0.49678, 1.2612, 3.3023", \
                        "0.071624, 0.082911, 0.11509, 0.21269, 0.49726, 1.2613, 3.3027");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026561, 0.030679, 0.040474, 0.063395, 0.12009, 0.27691, 0.71398", \
                        "0.026565, 0.030673, 0.040499, 0.063402, 0.12012, 0.27691, 0.71403", \
                        "0.026567, 0.030683, 0.040526, 0.063432, 0.12013, 0.27689, 0.71388", \
                        "0.026576, 0.030691, 0.040540, 0.063447, 0.12013, 0.27693, 0.71376", \
                        "0.026951, 0.031055, 0.040841, 0.063661, 0.12021, 0.27692, 0.71404", \
                        "0.026950, 0.031089, 0.040975, 0.063974, 0.12087, 0.27793, 0.71414", \
                        "0.028952, 0.033234, 0.043482, 0.067160, 0.12495, 0.28136, 0.71637");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031831, 0.033581, 0.038084, 0.049653, 0.080078, 0.16091, 0.37629", \
                        "0.031843, 0.033563, 0.038047, 0.049652, 0.080104, 0.16097, 0.37636", \
                        "0.032434, 0.034103, 0.038549, 0.050154, 0.080686, 0.16157, 0.37701", \
                        "0.034803, 0.036409, 0.040747, 0.052289, 0.082825, 0.16378, 0.37930", \
                        "0.041207, 0.042749, 0.046949, 0.058309, 0.088738, 0.16972, 0.38527", \
                        "0.056258, 0.057711, 0.061735, 0.072800, 0.10293, 0.18376, 0.39933", \
                        "0.089220, 0.090592, 0.094446, 0.10517, 0.13469, 0.21497, 0.43044");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054640, 0.053027, 0.048831, 0.037646, 0.0074916, -0.073205, -0.28875", \
                        "0.053313, 0.051703, 0.047487, 0.036283, 0.0061507, -0.074548, -0.29012", \
                        "0.052494, 0.050865, 0.046633, 0.035427, 0.0052784, -0.075416, -0.29098", \
                        "0.053102, 0.051466, 0.047222, 0.035993, 0.0058511, -0.074841, -0.29041", \
                        "0.055260, 0.053615, 0.049356, 0.038115, 0.0079841, -0.072669, -0.28823", \
                        "0.060971, 0.059322, 0.055070, 0.043807, 0.013678, -0.066991, -0.28249", \
                        "0.079842, 0.078164, 0.073840, 0.062546, 0.032407, -0.048266, -0.26381");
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
                    values ("0.059566, 0.071533, 0.10179, 0.17882, 0.38037, 0.91597, 2.3450", \
                        "0.063631, 0.075456, 0.10561, 0.18280, 0.38456, 0.92033, 2.3495", \
                        "0.071855, 0.083441, 0.11331, 0.19051, 0.39274, 0.92883, 2.3580", \
                        "0.084877, 0.096266, 0.12565, 0.20234, 0.40468, 0.94120, 2.3707", \
                        "0.10310, 0.11439, 0.14322, 0.21893, 0.42058, 0.95722, 2.3870", \
                        "0.12622, 0.13826, 0.16675, 0.24061, 0.44019, 0.97572, 2.4055", \
                        "0.14825, 0.16150, 0.19053, 0.26225, 0.45815, 0.99003, 2.4179");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17627, 0.18211, 0.19502, 0.22132, 0.27531, 0.40021, 0.72564", \
                        "0.17676, 0.18258, 0.19547, 0.22175, 0.27577, 0.40069, 0.72607", \
                        "0.18445, 0.19027, 0.20312, 0.22938, 0.28338, 0.40832, 0.73362", \
                        "0.20446, 0.21028, 0.22311, 0.24935, 0.30336, 0.42829, 0.75366", \
                        "0.23477, 0.24061, 0.25348, 0.27980, 0.33386, 0.45883, 0.78417", \
                        "0.28197, 0.28783, 0.30073, 0.32717, 0.38155, 0.50713, 0.83296", \
                        "0.37533, 0.38145, 0.39494, 0.42257, 0.47911, 0.60707, 0.93398");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048788, 0.063756, 0.10375, 0.21046, 0.49639, 1.2609, 3.3025", \
                        "0.048814, 0.063823, 0.10373, 0.21029, 0.49647, 1.2609, 3.3024", \
                        "0.048863, 0.063767, 0.10380, 0.21049, 0.49651, 1.2610, 3.3024", \
                        "0.050064, 0.064644, 0.10406, 0.21052, 0.49653, 1.2609, 3.3025", \
                        "0.053757, 0.067317, 0.10523, 0.21102, 0.49660, 1.2610, 3.3024", \
                        "0.062224, 0.074472, 0.10883, 0.21142, 0.49678, 1.2612, 3.3023", \
                        "0.071624, 0.082911, 0.11509, 0.21269, 0.49726, 1.2613, 3.3027");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026561, 0.030679, 0.040474, 0.063395, 0.12009, 0.27691, 0.71398", \
                        "0.026565, 0.030673, 0.040499, 0.063402, 0.12012, 0.27691, 0.71403", \
                        "0.026567, 0.030683, 0.040526, 0.063432, 0.12013, 0.27689, 0.71388", \
                        "0.026576, 0.030691, 0.040540, 0.063447, 0.12013, 0.27693, 0.71376", \
                        "0.026951, 0.031055, 0.040841, 0.063661, 0.12021, 0.27692, 0.71404", \
                        "0.026950, 0.031089, 0.040975, 0.063974, 0.12087, 0.27793, 0.71414", \
                        "0.028952, 0.033234, 0.043482, 0.067160, 0.12495, 0.28136, 0.71637");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054216, 0.065473, 0.094663, 0.17075, 0.37184, 0.90719, 2.3361", \
                        "0.056694, 0.067865, 0.097155, 0.17367, 0.37525, 0.91092, 2.3400", \
                        "0.063070, 0.074092, 0.10312, 0.17966, 0.38173, 0.91789, 2.3473", \
                        "0.074465, 0.087362, 0.11781, 0.19369, 0.39559, 0.93224, 2.3621", \
                        "0.097583, 0.11266, 0.14878, 0.23144, 0.43107, 0.96620, 2.3958", \
                        "0.14983, 0.16811, 0.21106, 0.30818, 0.52415, 1.0527, 2.4771", \
                        "0.25562, 0.27932, 0.33411, 0.45314, 0.70967, 1.2719, 2.6799");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015582, 0.018408, 0.025447, 0.043152, 0.089174, 0.21119, 0.53666", \
                        "0.019699, 0.022344, 0.029258, 0.046952, 0.092989, 0.21503, 0.54042", \
                        "0.025956, 0.029759, 0.038210, 0.056088, 0.10204, 0.22399, 0.54942", \
                        "0.031193, 0.036809, 0.049362, 0.074792, 0.12343, 0.24502, 0.57023", \
                        "0.030645, 0.038850, 0.057409, 0.095161, 0.16562, 0.29456, 0.61877", \
                        "0.012065, 0.023800, 0.050853, 0.10669, 0.21110, 0.39555, 0.73294", \
                        "-0.053703, -0.037220, 0.0012277, 0.082295, 0.23628, 0.50914, 0.97880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047451, 0.062557, 0.10275, 0.21016, 0.49646, 1.2609, 3.3023", \
                        "0.047514, 0.062487, 0.10283, 0.21017, 0.49649, 1.2610, 3.3023", \
                        "0.048516, 0.062981, 0.10291, 0.21007, 0.49648, 1.2610, 3.3025", \
                        "0.060964, 0.072792, 0.10816, 0.21053, 0.49634, 1.2608, 3.3023", \
                        "0.082857, 0.096801, 0.13264, 0.22494, 0.49753, 1.2608, 3.3025", \
                        "0.12130, 0.13625, 0.17509, 0.27530, 0.52741, 1.2618, 3.3023", \
                        "0.20234, 0.21805, 0.25942, 0.36752, 0.63785, 1.3202, 3.3026");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013163, 0.016541, 0.025334, 0.048414, 0.11009, 0.27507, 0.71543", \
                        "0.014369, 0.017249, 0.025363, 0.048397, 0.11014, 0.27499, 0.71534", \
                        "0.021383, 0.024117, 0.030549, 0.050105, 0.11014, 0.27503, 0.71541", \
                        "0.034194, 0.038096, 0.046881, 0.065477, 0.11542, 0.27508, 0.71539", \
                        "0.058192, 0.063830, 0.076358, 0.10204, 0.15248, 0.28624, 0.71565", \
                        "0.10482, 0.11338, 0.13184, 0.16831, 0.23755, 0.36857, 0.73433", \
                        "0.19921, 0.21257, 0.24062, 0.29448, 0.39178, 0.57082, 0.91044");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012843, 0.014526, 0.018922, 0.030378, 0.060731, 0.14151, 0.35689", \
                        "0.012607, 0.014281, 0.018696, 0.030226, 0.060672, 0.14148, 0.35688", \
                        "0.012414, 0.014056, 0.018437, 0.029969, 0.060483, 0.14140, 0.35685", \
                        "0.012532, 0.014125, 0.018386, 0.029807, 0.060274, 0.14126, 0.35680", \
                        "0.014357, 0.015768, 0.019706, 0.030646, 0.060598, 0.14129, 0.35678", \
                        "0.020345, 0.021494, 0.024905, 0.034957, 0.063601, 0.14290, 0.35748", \
                        "0.035763, 0.036527, 0.039071, 0.047617, 0.074152, 0.15050, 0.36182");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00075960, -0.00081039, -0.0050062, -0.016330, -0.046573, -0.12724, -0.34283", \
                        "0.00058686, -0.00096276, -0.0051619, -0.016452, -0.046655, -0.12741, -0.34290", \
                        "0.00053718, -0.0010332, -0.0052300, -0.016511, -0.046702, -0.12737, -0.34294", \
                        "0.00097489, -0.00066640, -0.0049669, -0.016342, -0.046616, -0.12736, -0.34292", \
                        "0.0030622, 0.0012792, -0.0033303, -0.015176, -0.045911, -0.12699, -0.34277", \
                        "0.0092672, 0.0072882, 0.0022110, -0.010592, -0.042729, -0.12515, -0.34182", \
                        "0.025057, 0.022852, 0.017189, 0.0030449, -0.031647, -0.11767, -0.33762");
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
                    values ("0.054216, 0.065473, 0.094663, 0.17075, 0.37184, 0.90719, 2.3361", \
                        "0.056694, 0.067865, 0.097155, 0.17367, 0.37525, 0.91092, 2.3400", \
                        "0.063070, 0.074092, 0.10312, 0.17966, 0.38173, 0.91789, 2.3473", \
                        "0.074465, 0.087362, 0.11781, 0.19369, 0.39559, 0.93224, 2.3621", \
                        "0.097583, 0.11266, 0.14878, 0.23144, 0.43107, 0.96620, 2.3958", \
                        "0.14983, 0.16811, 0.21106, 0.30818, 0.52415, 1.0527, 2.4771", \
                        "0.25562, 0.27932, 0.33411, 0.45314, 0.70967, 1.2719, 2.6799");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015582, 0.018408, 0.025447, 0.043152, 0.089174, 0.21119, 0.53666", \
                        "0.019699, 0.022344, 0.029258, 0.046952, 0.092989, 0.21503, 0.54042", \
                        "0.025956, 0.029759, 0.038210, 0.056088, 0.10204, 0.22399, 0.54942", \
                        "0.031193, 0.036809, 0.049362, 0.074792, 0.12343, 0.24502, 0.57023", \
                        "0.030645, 0.038850, 0.057409, 0.095161, 0.16562, 0.29456, 0.61877", \
                        "0.012065, 0.023800, 0.050853, 0.10669, 0.21110, 0.39555, 0.73294", \
                        "-0.053703, -0.037220, 0.0012277, 0.082295, 0.23628, 0.50914, 0.97880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047451, 0.062557, 0.10275, 0.21016, 0.49646, 1.2609, 3.3023", \
                        "0.047514, 0.062487, 0.10283, 0.21017, 0.49649, 1.2610, 3.3023", \
                        "0.048516, 0.062981, 0.10291, 0.21007, 0.49648, 1.2610, 3.3025", \
                        "0.060964, 0.072792, 0.10816, 0.21053, 0.49634, 1.2608, 3.3023", \
                        "0.082857, 0.096801, 0.13264, 0.22494, 0.49753, 1.2608, 3.3025", \
                        "0.12130, 0.13625, 0.17509, 0.27530, 0.52741, 1.2618, 3.3023", \
                        "0.20234, 0.21805, 0.25942, 0.36752, 0.63785, 1.3202, 3.3026");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013163, 0.016541, 0.025334, 0.048414, 0.11009, 0.27507, 0.71543", \
                        "0.014369, 0.017249, 0.025363, 0.048397, 0.11014, 0.27499, 0.71534", \
                        "0.021383, 0.024117, 0.030549, 0.050105, 0.11014, 0.27503, 0.71541", \
                        "0.034194, 0.038096, 0.046881, 0.065477, 0.11542, 0.27508, 0.71539", \
                        "0.058192, 0.063830, 0.076358, 0.10204, 0.15248, 0.28624, 0.71565", \
                        "0.10482, 0.11338, 0.13184, 0.16831, 0.23755, 0.36857, 0.73433", \
                        "0.19921, 0.21257, 0.24062, 0.29448, 0.39178, 0.57082, 0.91044");
                }
            }
        }
    }
}
