/* gatelabs standard cells at ff_027C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_027C_1v95_vddl1v60") {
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
    operating_conditions ("ff_027C_1v95_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v60";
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
        cell_leakage_power : 0.039820;
        leakage_power () {
            value : 0.041160;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.040590;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.038835;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.038697;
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
            capacitance : 0.0048441;
            rise_capacitance : 0.0048438;
            fall_capacitance : 0.0048443;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023723;
            rise_capacitance : 0.0023683;
            fall_capacitance : 0.0023763;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.070146;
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
                    values ("0.071424, 0.084187, 0.11680, 0.20108, 0.42229, 1.0106, 2.5805", \
                        "0.076528, 0.089229, 0.12177, 0.20619, 0.42751, 1.0159, 2.5858", \
                        "0.087909, 0.10049, 0.13288, 0.21744, 0.43926, 1.0279, 2.5979", \
                        "0.11006, 0.12240, 0.15440, 0.23876, 0.46092, 1.0501, 2.6203", \
                        "0.14956, 0.16172, 0.19324, 0.27701, 0.49887, 1.0884, 2.6591", \
                        "0.22268, 0.23481, 0.26564, 0.34801, 0.56885, 1.1580, 2.7291", \
                        "0.35900, 0.37182, 0.40236, 0.48313, 0.70160, 1.2891, 2.8596");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19826, 0.20400, 0.21671, 0.24258, 0.29573, 0.41878, 0.73840", \
                        "0.20048, 0.20620, 0.21892, 0.24480, 0.29796, 0.42101, 0.74064", \
                        "0.21105, 0.21675, 0.22943, 0.25529, 0.30846, 0.43151, 0.75102", \
                        "0.24083, 0.24651, 0.25917, 0.28501, 0.33818, 0.46122, 0.78071", \
                        "0.29927, 0.30497, 0.31759, 0.34344, 0.39658, 0.51965, 0.83936", \
                        "0.39154, 0.39727, 0.40998, 0.43594, 0.48937, 0.61286, 0.93260", \
                        "0.54034, 0.54606, 0.55875, 0.58472, 0.63803, 0.76141, 1.0817");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058934, 0.075251, 0.11915, 0.23665, 0.55089, 1.3897, 3.6300", \
                        "0.058897, 0.075267, 0.11906, 0.23682, 0.55089, 1.3897, 3.6301", \
                        "0.058922, 0.075291, 0.11916, 0.23669, 0.55074, 1.3897, 3.6299", \
                        "0.059447, 0.075669, 0.11927, 0.23678, 0.55080, 1.3897, 3.6300", \
                        "0.061742, 0.077119, 0.12010, 0.23699, 0.55092, 1.3898, 3.6301", \
                        "0.068037, 0.081586, 0.12160, 0.23718, 0.55127, 1.3898, 3.6300", \
                        "0.076278, 0.088632, 0.12529, 0.23777, 0.55157, 1.3903, 3.6300");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028183, 0.032205, 0.041870, 0.064498, 0.12127, 0.27785, 0.71255", \
                        "0.028158, 0.032233, 0.041887, 0.064494, 0.12126, 0.27762, 0.71258", \
                        "0.028181, 0.032241, 0.041914, 0.064518, 0.12128, 0.27763, 0.71265", \
                        "0.028173, 0.032236, 0.041894, 0.064507, 0.12118, 0.27764, 0.71247", \
                        "0.028143, 0.032206, 0.041899, 0.064490, 0.12126, 0.27762, 0.71193", \
                        "0.028362, 0.032442, 0.042149, 0.064845, 0.12180, 0.27816, 0.71227", \
                        "0.028359, 0.032442, 0.042116, 0.064765, 0.12155, 0.27850, 0.71330");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028261, 0.029971, 0.034412, 0.045929, 0.076298, 0.15707, 0.37208", \
                        "0.028298, 0.029997, 0.034430, 0.045962, 0.076355, 0.15714, 0.37215", \
                        "0.028795, 0.030470, 0.034882, 0.046442, 0.076895, 0.15773, 0.37276", \
                        "0.030620, 0.032257, 0.036613, 0.048143, 0.078652, 0.15955, 0.37464", \
                        "0.035143, 0.036726, 0.040986, 0.052407, 0.082895, 0.16386, 0.37903", \
                        "0.045286, 0.046799, 0.050947, 0.062190, 0.092488, 0.17344, 0.38874", \
                        "0.066591, 0.068061, 0.072093, 0.083135, 0.11311, 0.19380, 0.40919");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044968, 0.043451, 0.039391, 0.028312, -0.0017695, -0.082452, -0.29803", \
                        "0.043966, 0.042447, 0.038382, 0.027298, -0.0027766, -0.083453, -0.29902", \
                        "0.043094, 0.041569, 0.037491, 0.026398, -0.0036792, -0.084348, -0.29992", \
                        "0.042698, 0.041169, 0.037080, 0.025976, -0.0040998, -0.084770, -0.30034", \
                        "0.043608, 0.042080, 0.037993, 0.026884, -0.0031912, -0.083847, -0.29941", \
                        "0.045682, 0.044150, 0.040047, 0.028937, -0.0011333, -0.081787, -0.29734", \
                        "0.049845, 0.048316, 0.044211, 0.033106, 0.0030321, -0.077608, -0.29316");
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
                    values ("0.071424, 0.084187, 0.11680, 0.20108, 0.42229, 1.0106, 2.5805", \
                        "0.076528, 0.089229, 0.12177, 0.20619, 0.42751, 1.0159, 2.5858", \
                        "0.087909, 0.10049, 0.13288, 0.21744, 0.43926, 1.0279, 2.5979", \
                        "0.11006, 0.12240, 0.15440, 0.23876, 0.46092, 1.0501, 2.6203", \
                        "0.14956, 0.16172, 0.19324, 0.27701, 0.49887, 1.0884, 2.6591", \
                        "0.22268, 0.23481, 0.26564, 0.34801, 0.56885, 1.1580, 2.7291", \
                        "0.35900, 0.37182, 0.40236, 0.48313, 0.70160, 1.2891, 2.8596");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19826, 0.20400, 0.21671, 0.24258, 0.29573, 0.41878, 0.73840", \
                        "0.20048, 0.20620, 0.21892, 0.24480, 0.29796, 0.42101, 0.74064", \
                        "0.21105, 0.21675, 0.22943, 0.25529, 0.30846, 0.43151, 0.75102", \
                        "0.24083, 0.24651, 0.25917, 0.28501, 0.33818, 0.46122, 0.78071", \
                        "0.29927, 0.30497, 0.31759, 0.34344, 0.39658, 0.51965, 0.83936", \
                        "0.39154, 0.39727, 0.40998, 0.43594, 0.48937, 0.61286, 0.93260", \
                        "0.54034, 0.54606, 0.55875, 0.58472, 0.63803, 0.76141, 1.0817");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058934, 0.075251, 0.11915, 0.23665, 0.55089, 1.3897, 3.6300", \
                        "0.058897, 0.075267, 0.11906, 0.23682, 0.55089, 1.3897, 3.6301", \
                        "0.058922, 0.075291, 0.11916, 0.23669, 0.55074, 1.3897, 3.6299", \
                        "0.059447, 0.075669, 0.11927, 0.23678, 0.55080, 1.3897, 3.6300", \
                        "0.061742, 0.077119, 0.12010, 0.23699, 0.55092, 1.3898, 3.6301", \
                        "0.068037, 0.081586, 0.12160, 0.23718, 0.55127, 1.3898, 3.6300", \
                        "0.076278, 0.088632, 0.12529, 0.23777, 0.55157, 1.3903, 3.6300");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028183, 0.032205, 0.041870, 0.064498, 0.12127, 0.27785, 0.71255", \
                        "0.028158, 0.032233, 0.041887, 0.064494, 0.12126, 0.27762, 0.71258", \
                        "0.028181, 0.032241, 0.041914, 0.064518, 0.12128, 0.27763, 0.71265", \
                        "0.028173, 0.032236, 0.041894, 0.064507, 0.12118, 0.27764, 0.71247", \
                        "0.028143, 0.032206, 0.041899, 0.064490, 0.12126, 0.27762, 0.71193", \
                        "0.028362, 0.032442, 0.042149, 0.064845, 0.12180, 0.27816, 0.71227", \
                        "0.028359, 0.032442, 0.042116, 0.064765, 0.12155, 0.27850, 0.71330");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063316, 0.075778, 0.10792, 0.19157, 0.41252, 1.0007, 2.5705", \
                        "0.066763, 0.079103, 0.11132, 0.19552, 0.41693, 1.0054, 2.5753", \
                        "0.075718, 0.087818, 0.11978, 0.20398, 0.42594, 1.0149, 2.5852", \
                        "0.094429, 0.10759, 0.13950, 0.22329, 0.44532, 1.0350, 2.6057", \
                        "0.12530, 0.14205, 0.18129, 0.26967, 0.49121, 1.0809, 2.6522", \
                        "0.18854, 0.20929, 0.25851, 0.36725, 0.60188, 1.1899, 2.7604", \
                        "0.31959, 0.34592, 0.40796, 0.54551, 0.83502, 1.4497, 3.0155");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016373, 0.019147, 0.026107, 0.043640, 0.089155, 0.20975, 0.53093", \
                        "0.020710, 0.023312, 0.030135, 0.047643, 0.093165, 0.21377, 0.53496", \
                        "0.027860, 0.031522, 0.039700, 0.057246, 0.10269, 0.22325, 0.54440", \
                        "0.034527, 0.039992, 0.052325, 0.077273, 0.12509, 0.24533, 0.56637", \
                        "0.035718, 0.043775, 0.062122, 0.099819, 0.16974, 0.29688, 0.61722", \
                        "0.017830, 0.029643, 0.056815, 0.11298, 0.21836, 0.40266, 0.73574", \
                        "-0.053205, -0.035975, 0.0040191, 0.087256, 0.24443, 0.52179, 0.99168");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057930, 0.074562, 0.11887, 0.23658, 0.55077, 1.3898, 3.6300", \
                        "0.057902, 0.074565, 0.11878, 0.23676, 0.55072, 1.3897, 3.6301", \
                        "0.058083, 0.074558, 0.11880, 0.23673, 0.55071, 1.3898, 3.6300", \
                        "0.065739, 0.080162, 0.12101, 0.23668, 0.55081, 1.3896, 3.6300", \
                        "0.089521, 0.10417, 0.14114, 0.24540, 0.55072, 1.3898, 3.6300", \
                        "0.12722, 0.14431, 0.18767, 0.29268, 0.57013, 1.3898, 3.6302", \
                        "0.19727, 0.21573, 0.26467, 0.38823, 0.67490, 1.4261, 3.6302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014067, 0.017434, 0.026188, 0.049362, 0.11134, 0.27677, 0.71761", \
                        "0.015115, 0.018008, 0.026164, 0.049329, 0.11126, 0.27682, 0.71771", \
                        "0.022013, 0.024685, 0.031057, 0.050924, 0.11131, 0.27661, 0.71777", \
                        "0.034712, 0.038487, 0.047227, 0.065741, 0.11636, 0.27664, 0.71762", \
                        "0.057132, 0.062666, 0.075347, 0.10144, 0.15218, 0.28677, 0.71766", \
                        "0.098395, 0.10680, 0.12533, 0.16301, 0.23440, 0.36787, 0.73458", \
                        "0.17752, 0.19071, 0.21867, 0.27369, 0.37606, 0.56281, 0.90703");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013775, 0.015457, 0.019840, 0.031289, 0.061614, 0.14237, 0.35737", \
                        "0.013542, 0.015213, 0.019614, 0.031134, 0.061535, 0.14234, 0.35736", \
                        "0.013371, 0.015014, 0.019375, 0.030903, 0.061385, 0.14227, 0.35734", \
                        "0.013249, 0.014873, 0.019193, 0.030661, 0.061155, 0.14213, 0.35729", \
                        "0.013560, 0.015113, 0.019314, 0.030634, 0.060985, 0.14194, 0.35720", \
                        "0.015868, 0.017219, 0.021054, 0.031857, 0.061619, 0.14211, 0.35725", \
                        "0.022712, 0.023753, 0.026963, 0.036800, 0.065277, 0.14430, 0.35834");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00051634, -0.0010631, -0.0052897, -0.016598, -0.046819, -0.12754, -0.34311", \
                        "0.00036679, -0.0012009, -0.0054092, -0.016698, -0.046905, -0.12762, -0.34318", \
                        "0.00021667, -0.0013427, -0.0055303, -0.016789, -0.046972, -0.12767, -0.34323", \
                        "0.00021352, -0.0013646, -0.0055709, -0.016832, -0.047004, -0.12769, -0.34325", \
                        "0.00088032, -0.00078145, -0.0051354, -0.016568, -0.046861, -0.12762, -0.34322", \
                        "0.0034524, 0.0016607, -0.0030046, -0.014983, -0.045890, -0.12709, -0.34295", \
                        "0.010645, 0.0086763, 0.0035836, -0.0093185, -0.041765, -0.12462, -0.34163");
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
                    values ("0.063316, 0.075778, 0.10792, 0.19157, 0.41252, 1.0007, 2.5705", \
                        "0.066763, 0.079103, 0.11132, 0.19552, 0.41693, 1.0054, 2.5753", \
                        "0.075718, 0.087818, 0.11978, 0.20398, 0.42594, 1.0149, 2.5852", \
                        "0.094429, 0.10759, 0.13950, 0.22329, 0.44532, 1.0350, 2.6057", \
                        "0.12530, 0.14205, 0.18129, 0.26967, 0.49121, 1.0809, 2.6522", \
                        "0.18854, 0.20929, 0.25851, 0.36725, 0.60188, 1.1899, 2.7604", \
                        "0.31959, 0.34592, 0.40796, 0.54551, 0.83502, 1.4497, 3.0155");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016373, 0.019147, 0.026107, 0.043640, 0.089155, 0.20975, 0.53093", \
                        "0.020710, 0.023312, 0.030135, 0.047643, 0.093165, 0.21377, 0.53496", \
                        "0.027860, 0.031522, 0.039700, 0.057246, 0.10269, 0.22325, 0.54440", \
                        "0.034527, 0.039992, 0.052325, 0.077273, 0.12509, 0.24533, 0.56637", \
                        "0.035718, 0.043775, 0.062122, 0.099819, 0.16974, 0.29688, 0.61722", \
                        "0.017830, 0.029643, 0.056815, 0.11298, 0.21836, 0.40266, 0.73574", \
                        "-0.053205, -0.035975, 0.0040191, 0.087256, 0.24443, 0.52179, 0.99168");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057930, 0.074562, 0.11887, 0.23658, 0.55077, 1.3898, 3.6300", \
                        "0.057902, 0.074565, 0.11878, 0.23676, 0.55072, 1.3897, 3.6301", \
                        "0.058083, 0.074558, 0.11880, 0.23673, 0.55071, 1.3898, 3.6300", \
                        "0.065739, 0.080162, 0.12101, 0.23668, 0.55081, 1.3896, 3.6300", \
                        "0.089521, 0.10417, 0.14114, 0.24540, 0.55072, 1.3898, 3.6300", \
                        "0.12722, 0.14431, 0.18767, 0.29268, 0.57013, 1.3898, 3.6302", \
                        "0.19727, 0.21573, 0.26467, 0.38823, 0.67490, 1.4261, 3.6302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014067, 0.017434, 0.026188, 0.049362, 0.11134, 0.27677, 0.71761", \
                        "0.015115, 0.018008, 0.026164, 0.049329, 0.11126, 0.27682, 0.71771", \
                        "0.022013, 0.024685, 0.031057, 0.050924, 0.11131, 0.27661, 0.71777", \
                        "0.034712, 0.038487, 0.047227, 0.065741, 0.11636, 0.27664, 0.71762", \
                        "0.057132, 0.062666, 0.075347, 0.10144, 0.15218, 0.28677, 0.71766", \
                        "0.098395, 0.10680, 0.12533, 0.16301, 0.23440, 0.36787, 0.73458", \
                        "0.17752, 0.19071, 0.21867, 0.27369, 0.37606, 0.56281, 0.90703");
                }
            }
        }
    }
}
