/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isohi_1__ff_125C_1v95") {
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
    cell ("gatelabs__isohi_1") {
        area : 12.512;
        cell_leakage_power : 1.3549;
        leakage_power () {
            value : 1.9890;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 1.8473;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 1.2901;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.29323;
            when : "A&SLEEP";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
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
            capacitance : 0.0021961;
            rise_capacitance : 0.0021945;
            fall_capacitance : 0.0021978;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0021678;
            rise_capacitance : 0.0021680;
            fall_capacitance : 0.0021676;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP|A)";
            max_capacitance : 0.13119;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055290, 0.062676, 0.081053, 0.12797, 0.25134, 0.57929, 1.4544", \
                        "0.058723, 0.066100, 0.084455, 0.13137, 0.25475, 0.58276, 1.4578", \
                        "0.067180, 0.074465, 0.092698, 0.13959, 0.26304, 0.59107, 1.4662", \
                        "0.080872, 0.088233, 0.10642, 0.15313, 0.27660, 0.60465, 1.4798", \
                        "0.094521, 0.10240, 0.12093, 0.16747, 0.29079, 0.61893, 1.4942", \
                        "0.099679, 0.10896, 0.12935, 0.17653, 0.29975, 0.62785, 1.5030", \
                        "0.075519, 0.086565, 0.11114, 0.16237, 0.28746, 0.61721, 1.4923");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093393, 0.10014, 0.11515, 0.14744, 0.22104, 0.40854, 0.90835", \
                        "0.096490, 0.10319, 0.11821, 0.15051, 0.22413, 0.41167, 0.91142", \
                        "0.10299, 0.10970, 0.12471, 0.15705, 0.23070, 0.41824, 0.91804", \
                        "0.11686, 0.12365, 0.13880, 0.17133, 0.24512, 0.43275, 0.93254", \
                        "0.14284, 0.15026, 0.16668, 0.20114, 0.27657, 0.46419, 0.96398", \
                        "0.19665, 0.20495, 0.22315, 0.26056, 0.33884, 0.52793, 1.0275", \
                        "0.29873, 0.30856, 0.33021, 0.37388, 0.46089, 0.65476, 1.1550");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024649, 0.033188, 0.056890, 0.12210, 0.29771, 0.76695, 2.0199", \
                        "0.024628, 0.033220, 0.056888, 0.12191, 0.29766, 0.76700, 2.0200", \
                        "0.024712, 0.033218, 0.056892, 0.12212, 0.29768, 0.76695, 2.0200", \
                        "0.026433, 0.034631, 0.057612, 0.12226, 0.29786, 0.76700, 2.0198", \
                        "0.030551, 0.038325, 0.059891, 0.12298, 0.29800, 0.76692, 2.0202", \
                        "0.038200, 0.046224, 0.066717, 0.12650, 0.29967, 0.76744, 2.0201", \
                        "0.050003, 0.059850, 0.081522, 0.13823, 0.30675, 0.77169, 2.0212");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023911, 0.029684, 0.043571, 0.077719, 0.16870, 0.42232, 1.1102", \
                        "0.023912, 0.029685, 0.043578, 0.077695, 0.16873, 0.42216, 1.1100", \
                        "0.023934, 0.029712, 0.043621, 0.077658, 0.16873, 0.42215, 1.1094", \
                        "0.025059, 0.030708, 0.044359, 0.078127, 0.16878, 0.42243, 1.1095", \
                        "0.029098, 0.034962, 0.048906, 0.082392, 0.17122, 0.42246, 1.1102", \
                        "0.035898, 0.042058, 0.056360, 0.089839, 0.17663, 0.42528, 1.1106", \
                        "0.049372, 0.056484, 0.072359, 0.10747, 0.19298, 0.43278, 1.1124");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091982, 0.010855, 0.015236, 0.026727, 0.057064, 0.13789, 0.35353", \
                        "0.0090509, 0.010706, 0.015084, 0.026577, 0.056917, 0.13774, 0.35339", \
                        "0.0089907, 0.010622, 0.014964, 0.026449, 0.056807, 0.13765, 0.35330", \
                        "0.0094091, 0.010991, 0.015260, 0.026690, 0.057045, 0.13791, 0.35357", \
                        "0.011341, 0.012848, 0.016994, 0.028290, 0.058582, 0.13945, 0.35512", \
                        "0.017331, 0.018717, 0.022613, 0.033527, 0.063549, 0.14431, 0.35997", \
                        "0.032954, 0.034212, 0.037811, 0.048083, 0.077020, 0.15707, 0.37254");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016839, 0.015217, 0.010948, -0.00042854, -0.030741, -0.11153, -0.32715", \
                        "0.016699, 0.015076, 0.010806, -0.00056411, -0.030872, -0.11166, -0.32727", \
                        "0.016523, 0.014894, 0.010623, -0.00073555, -0.031027, -0.11181, -0.32741", \
                        "0.016610, 0.014952, 0.010657, -0.00069390, -0.030964, -0.11173, -0.32734", \
                        "0.018309, 0.016586, 0.012196, 0.00077118, -0.029536, -0.11034, -0.32596", \
                        "0.024059, 0.022237, 0.017677, 0.0060704, -0.024386, -0.10530, -0.32100", \
                        "0.039130, 0.037153, 0.032274, 0.020263, -0.010542, -0.091758, -0.30770");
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
                    values ("0.055290, 0.062676, 0.081053, 0.12797, 0.25134, 0.57929, 1.4544", \
                        "0.058723, 0.066100, 0.084455, 0.13137, 0.25475, 0.58276, 1.4578", \
                        "0.067180, 0.074465, 0.092698, 0.13959, 0.26304, 0.59107, 1.4662", \
                        "0.080872, 0.088233, 0.10642, 0.15313, 0.27660, 0.60465, 1.4798", \
                        "0.094521, 0.10240, 0.12093, 0.16747, 0.29079, 0.61893, 1.4942", \
                        "0.099679, 0.10896, 0.12935, 0.17653, 0.29975, 0.62785, 1.5030", \
                        "0.075519, 0.086565, 0.11114, 0.16237, 0.28746, 0.61721, 1.4923");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.093393, 0.10014, 0.11515, 0.14744, 0.22104, 0.40854, 0.90835", \
                        "0.096490, 0.10319, 0.11821, 0.15051, 0.22413, 0.41167, 0.91142", \
                        "0.10299, 0.10970, 0.12471, 0.15705, 0.23070, 0.41824, 0.91804", \
                        "0.11686, 0.12365, 0.13880, 0.17133, 0.24512, 0.43275, 0.93254", \
                        "0.14284, 0.15026, 0.16668, 0.20114, 0.27657, 0.46419, 0.96398", \
                        "0.19665, 0.20495, 0.22315, 0.26056, 0.33884, 0.52793, 1.0275", \
                        "0.29873, 0.30856, 0.33021, 0.37388, 0.46089, 0.65476, 1.1550");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024649, 0.033188, 0.056890, 0.12210, 0.29771, 0.76695, 2.0199", \
                        "0.024628, 0.033220, 0.056888, 0.12191, 0.29766, 0.76700, 2.0200", \
                        "0.024712, 0.033218, 0.056892, 0.12212, 0.29768, 0.76695, 2.0200", \
                        "0.026433, 0.034631, 0.057612, 0.12226, 0.29786, 0.76700, 2.0198", \
                        "0.030551, 0.038325, 0.059891, 0.12298, 0.29800, 0.76692, 2.0202", \
                        "0.038200, 0.046224, 0.066717, 0.12650, 0.29967, 0.76744, 2.0201", \
                        "0.050003, 0.059850, 0.081522, 0.13823, 0.30675, 0.77169, 2.0212");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023911, 0.029684, 0.043571, 0.077719, 0.16870, 0.42232, 1.1102", \
                        "0.023912, 0.029685, 0.043578, 0.077695, 0.16873, 0.42216, 1.1100", \
                        "0.023934, 0.029712, 0.043621, 0.077658, 0.16873, 0.42215, 1.1094", \
                        "0.025059, 0.030708, 0.044359, 0.078127, 0.16878, 0.42243, 1.1095", \
                        "0.029098, 0.034962, 0.048906, 0.082392, 0.17122, 0.42246, 1.1102", \
                        "0.035898, 0.042058, 0.056360, 0.089839, 0.17663, 0.42528, 1.1106", \
                        "0.049372, 0.056484, 0.072359, 0.10747, 0.19298, 0.43278, 1.1124");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048508, 0.055813, 0.074000, 0.12066, 0.24375, 0.57147, 1.4465", \
                        "0.052119, 0.059384, 0.077557, 0.12425, 0.24740, 0.57518, 1.4501", \
                        "0.059882, 0.067044, 0.085111, 0.13182, 0.25505, 0.58295, 1.4579", \
                        "0.069724, 0.077068, 0.095205, 0.14193, 0.26517, 0.59314, 1.4682", \
                        "0.077155, 0.085157, 0.10383, 0.15046, 0.27376, 0.60174, 1.4768", \
                        "0.070871, 0.080452, 0.10156, 0.14947, 0.27324, 0.60126, 1.4762", \
                        "0.023501, 0.034883, 0.060670, 0.11415, 0.24107, 0.57281, 1.4478");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079341, 0.086096, 0.10121, 0.13371, 0.20753, 0.39516, 0.89511", \
                        "0.081610, 0.088355, 0.10346, 0.13596, 0.20980, 0.39751, 0.89729", \
                        "0.089570, 0.096275, 0.11137, 0.14387, 0.21772, 0.40544, 0.90535", \
                        "0.11022, 0.11697, 0.13211, 0.16470, 0.23860, 0.42631, 0.92604", \
                        "0.14500, 0.15218, 0.16807, 0.20211, 0.27782, 0.46560, 0.96530", \
                        "0.20752, 0.21556, 0.23296, 0.26874, 0.34565, 0.53543, 1.0353", \
                        "0.32635, 0.33604, 0.35677, 0.39819, 0.48142, 0.67337, 1.1746");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023556, 0.032207, 0.056157, 0.12163, 0.29737, 0.76664, 2.0201", \
                        "0.023552, 0.032232, 0.056163, 0.12169, 0.29759, 0.76681, 2.0201", \
                        "0.023903, 0.032447, 0.056171, 0.12164, 0.29746, 0.76681, 2.0197", \
                        "0.026008, 0.034218, 0.057278, 0.12198, 0.29751, 0.76655, 2.0201", \
                        "0.030767, 0.038480, 0.059980, 0.12304, 0.29774, 0.76691, 2.0198", \
                        "0.039022, 0.047508, 0.068227, 0.12770, 0.30012, 0.76758, 2.0198", \
                        "0.052149, 0.062209, 0.085354, 0.14234, 0.31016, 0.77388, 2.0208");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023869, 0.029645, 0.043506, 0.077592, 0.16865, 0.42210, 1.1095", \
                        "0.023869, 0.029643, 0.043491, 0.077577, 0.16864, 0.42235, 1.1096", \
                        "0.023869, 0.029642, 0.043512, 0.077608, 0.16864, 0.42225, 1.1094", \
                        "0.025107, 0.030732, 0.044341, 0.078028, 0.16883, 0.42261, 1.1095", \
                        "0.029018, 0.034556, 0.048149, 0.082074, 0.17167, 0.42302, 1.1102", \
                        "0.036059, 0.041736, 0.054926, 0.087341, 0.17518, 0.42597, 1.1107", \
                        "0.050241, 0.056665, 0.070913, 0.10345, 0.18780, 0.43098, 1.1135");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0074181, 0.0091119, 0.013523, 0.024999, 0.055295, 0.13608, 0.35170", \
                        "0.0073405, 0.0090255, 0.013433, 0.024918, 0.055225, 0.13602, 0.35163", \
                        "0.0072935, 0.0089419, 0.013315, 0.024811, 0.055147, 0.13596, 0.35158", \
                        "0.0077164, 0.0093135, 0.013615, 0.025075, 0.055431, 0.13627, 0.35190", \
                        "0.0097071, 0.011225, 0.015392, 0.026725, 0.057039, 0.13789, 0.35354", \
                        "0.015823, 0.017219, 0.021127, 0.032037, 0.062053, 0.14280, 0.35846", \
                        "0.031480, 0.032718, 0.036350, 0.046696, 0.075628, 0.15556, 0.37102");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014028, 0.012417, 0.0081856, -0.0031007, -0.033312, -0.11404, -0.32962", \
                        "0.013877, 0.012263, 0.0080318, -0.0032514, -0.033460, -0.11418, -0.32976", \
                        "0.013894, 0.012275, 0.0080357, -0.0032453, -0.033445, -0.11416, -0.32974", \
                        "0.014603, 0.012947, 0.0086542, -0.0026605, -0.032871, -0.11359, -0.32917", \
                        "0.016913, 0.015182, 0.010781, -0.00063910, -0.030922, -0.11166, -0.32727", \
                        "0.022927, 0.021095, 0.016520, 0.0049041, -0.025550, -0.10645, -0.32208", \
                        "0.038155, 0.036150, 0.031246, 0.019220, -0.011593, -0.092827, -0.30879");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048508, 0.055813, 0.074000, 0.12066, 0.24375, 0.57147, 1.4465", \
                        "0.052119, 0.059384, 0.077557, 0.12425, 0.24740, 0.57518, 1.4501", \
                        "0.059882, 0.067044, 0.085111, 0.13182, 0.25505, 0.58295, 1.4579", \
                        "0.069724, 0.077068, 0.095205, 0.14193, 0.26517, 0.59314, 1.4682", \
                        "0.077155, 0.085157, 0.10383, 0.15046, 0.27376, 0.60174, 1.4768", \
                        "0.070871, 0.080452, 0.10156, 0.14947, 0.27324, 0.60126, 1.4762", \
                        "0.023501, 0.034883, 0.060670, 0.11415, 0.24107, 0.57281, 1.4478");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079341, 0.086096, 0.10121, 0.13371, 0.20753, 0.39516, 0.89511", \
                        "0.081610, 0.088355, 0.10346, 0.13596, 0.20980, 0.39751, 0.89729", \
                        "0.089570, 0.096275, 0.11137, 0.14387, 0.21772, 0.40544, 0.90535", \
                        "0.11022, 0.11697, 0.13211, 0.16470, 0.23860, 0.42631, 0.92604", \
                        "0.14500, 0.15218, 0.16807, 0.20211, 0.27782, 0.46560, 0.96530", \
                        "0.20752, 0.21556, 0.23296, 0.26874, 0.34565, 0.53543, 1.0353", \
                        "0.32635, 0.33604, 0.35677, 0.39819, 0.48142, 0.67337, 1.1746");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023556, 0.032207, 0.056157, 0.12163, 0.29737, 0.76664, 2.0201", \
                        "0.023552, 0.032232, 0.056163, 0.12169, 0.29759, 0.76681, 2.0201", \
                        "0.023903, 0.032447, 0.056171, 0.12164, 0.29746, 0.76681, 2.0197", \
                        "0.026008, 0.034218, 0.057278, 0.12198, 0.29751, 0.76655, 2.0201", \
                        "0.030767, 0.038480, 0.059980, 0.12304, 0.29774, 0.76691, 2.0198", \
                        "0.039022, 0.047508, 0.068227, 0.12770, 0.30012, 0.76758, 2.0198", \
                        "0.052149, 0.062209, 0.085354, 0.14234, 0.31016, 0.77388, 2.0208");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023869, 0.029645, 0.043506, 0.077592, 0.16865, 0.42210, 1.1095", \
                        "0.023869, 0.029643, 0.043491, 0.077577, 0.16864, 0.42235, 1.1096", \
                        "0.023869, 0.029642, 0.043512, 0.077608, 0.16864, 0.42225, 1.1094", \
                        "0.025107, 0.030732, 0.044341, 0.078028, 0.16883, 0.42261, 1.1095", \
                        "0.029018, 0.034556, 0.048149, 0.082074, 0.17167, 0.42302, 1.1102", \
                        "0.036059, 0.041736, 0.054926, 0.087341, 0.17518, 0.42597, 1.1107", \
                        "0.050241, 0.056665, 0.070913, 0.10345, 0.18780, 0.43098, 1.1135");
                }
            }
        }
    }
}
