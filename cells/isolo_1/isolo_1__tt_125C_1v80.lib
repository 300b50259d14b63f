/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__tt_125C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 0.12693;
        leakage_power () {
            value : 0.12063;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.076601;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.13817;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.17233;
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
            capacitance : 0.0020655;
            rise_capacitance : 0.0020664;
            fall_capacitance : 0.0020646;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0019664;
            rise_capacitance : 0.0019658;
            fall_capacitance : 0.0019671;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.062454;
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
                    values ("0.097378, 0.11155, 0.14820, 0.24350, 0.49530, 1.1665, 2.9581", \
                        "0.10129, 0.11545, 0.15211, 0.24743, 0.49934, 1.1705, 2.9622", \
                        "0.11101, 0.12500, 0.16159, 0.25706, 0.50920, 1.1805, 2.9722", \
                        "0.12947, 0.14349, 0.17991, 0.27556, 0.52804, 1.1996, 2.9914", \
                        "0.15329, 0.16740, 0.20393, 0.29969, 0.55236, 1.2242, 3.0162", \
                        "0.18031, 0.19491, 0.23174, 0.32743, 0.58043, 1.2525, 3.0448", \
                        "0.20135, 0.21790, 0.25701, 0.35352, 0.60680, 1.2794, 3.0719");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079359, 0.085383, 0.10011, 0.13617, 0.22898, 0.47493, 1.1307", \
                        "0.083737, 0.089804, 0.10454, 0.14060, 0.23341, 0.47936, 1.1351", \
                        "0.095088, 0.10116, 0.11592, 0.15203, 0.24487, 0.49085, 1.1467", \
                        "0.12090, 0.12706, 0.14197, 0.17822, 0.27111, 0.51709, 1.1729", \
                        "0.16216, 0.16885, 0.18476, 0.22223, 0.31562, 0.56154, 1.2173", \
                        "0.22252, 0.23015, 0.24762, 0.28683, 0.38126, 0.62821, 1.2837", \
                        "0.31608, 0.32537, 0.34621, 0.38979, 0.48694, 0.73406, 1.3909");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054736, 0.073321, 0.12349, 0.25705, 0.61398, 1.5673, 4.1128", \
                        "0.054831, 0.073337, 0.12349, 0.25706, 0.61410, 1.5673, 4.1128", \
                        "0.054731, 0.073306, 0.12349, 0.25701, 0.61410, 1.5672, 4.1127", \
                        "0.055212, 0.073680, 0.12346, 0.25719, 0.61401, 1.5673, 4.1126", \
                        "0.056547, 0.074662, 0.12417, 0.25732, 0.61414, 1.5672, 4.1128", \
                        "0.060312, 0.077549, 0.12552, 0.25804, 0.61441, 1.5674, 4.1128", \
                        "0.071756, 0.087422, 0.13187, 0.26044, 0.61548, 1.5679, 4.1128");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028583, 0.034939, 0.051595, 0.096427, 0.21888, 0.54854, 1.4289", \
                        "0.028600, 0.034950, 0.051590, 0.096410, 0.21896, 0.54869, 1.4292", \
                        "0.028639, 0.034983, 0.051613, 0.096433, 0.21887, 0.54859, 1.4289", \
                        "0.029452, 0.035699, 0.052092, 0.096617, 0.21896, 0.54877, 1.4289", \
                        "0.033820, 0.039968, 0.056097, 0.099525, 0.21984, 0.54879, 1.4295", \
                        "0.041423, 0.047633, 0.063008, 0.10436, 0.22272, 0.55034, 1.4294", \
                        "0.054522, 0.061462, 0.077180, 0.11615, 0.22825, 0.55237, 1.4316");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0098155, 0.011220, 0.014995, 0.024657, 0.050567, 0.11934, 0.30179", \
                        "0.0096199, 0.011055, 0.014791, 0.024550, 0.050369, 0.11915, 0.30160", \
                        "0.0093663, 0.010786, 0.014515, 0.024301, 0.050138, 0.11892, 0.30141", \
                        "0.0092099, 0.010622, 0.014343, 0.024121, 0.050003, 0.11884, 0.30133", \
                        "0.0095242, 0.010924, 0.014631, 0.024412, 0.050338, 0.11919, 0.30178", \
                        "0.011052, 0.012445, 0.016139, 0.025907, 0.051833, 0.12075, 0.30353", \
                        "0.015576, 0.016961, 0.020636, 0.030387, 0.056297, 0.12524, 0.30837");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013660, 0.012324, 0.0087456, -0.00086393, -0.026597, -0.095357, -0.27904", \
                        "0.013465, 0.012134, 0.0085577, -0.0010538, -0.026784, -0.095542, -0.27922", \
                        "0.013251, 0.011936, 0.0083464, -0.0012293, -0.026954, -0.095715, -0.27933", \
                        "0.013186, 0.011874, 0.0083206, -0.0012531, -0.026956, -0.095720, -0.27934", \
                        "0.013596, 0.012278, 0.0087309, -0.00082092, -0.026493, -0.095215, -0.27886", \
                        "0.015213, 0.013887, 0.010323, 0.00076455, -0.024899, -0.093612, -0.27724", \
                        "0.019821, 0.018459, 0.014846, 0.0052439, -0.020429, -0.089134, -0.27277");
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
                    values ("0.097378, 0.11155, 0.14820, 0.24350, 0.49530, 1.1665, 2.9581", \
                        "0.10129, 0.11545, 0.15211, 0.24743, 0.49934, 1.1705, 2.9622", \
                        "0.11101, 0.12500, 0.16159, 0.25706, 0.50920, 1.1805, 2.9722", \
                        "0.12947, 0.14349, 0.17991, 0.27556, 0.52804, 1.1996, 2.9914", \
                        "0.15329, 0.16740, 0.20393, 0.29969, 0.55236, 1.2242, 3.0162", \
                        "0.18031, 0.19491, 0.23174, 0.32743, 0.58043, 1.2525, 3.0448", \
                        "0.20135, 0.21790, 0.25701, 0.35352, 0.60680, 1.2794, 3.0719");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079359, 0.085383, 0.10011, 0.13617, 0.22898, 0.47493, 1.1307", \
                        "0.083737, 0.089804, 0.10454, 0.14060, 0.23341, 0.47936, 1.1351", \
                        "0.095088, 0.10116, 0.11592, 0.15203, 0.24487, 0.49085, 1.1467", \
                        "0.12090, 0.12706, 0.14197, 0.17822, 0.27111, 0.51709, 1.1729", \
                        "0.16216, 0.16885, 0.18476, 0.22223, 0.31562, 0.56154, 1.2173", \
                        "0.22252, 0.23015, 0.24762, 0.28683, 0.38126, 0.62821, 1.2837", \
                        "0.31608, 0.32537, 0.34621, 0.38979, 0.48694, 0.73406, 1.3909");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054736, 0.073321, 0.12349, 0.25705, 0.61398, 1.5673, 4.1128", \
                        "0.054831, 0.073337, 0.12349, 0.25706, 0.61410, 1.5673, 4.1128", \
                        "0.054731, 0.073306, 0.12349, 0.25701, 0.61410, 1.5672, 4.1127", \
                        "0.055212, 0.073680, 0.12346, 0.25719, 0.61401, 1.5673, 4.1126", \
                        "0.056547, 0.074662, 0.12417, 0.25732, 0.61414, 1.5672, 4.1128", \
                        "0.060312, 0.077549, 0.12552, 0.25804, 0.61441, 1.5674, 4.1128", \
                        "0.071756, 0.087422, 0.13187, 0.26044, 0.61548, 1.5679, 4.1128");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028583, 0.034939, 0.051595, 0.096427, 0.21888, 0.54854, 1.4289", \
                        "0.028600, 0.034950, 0.051590, 0.096410, 0.21896, 0.54869, 1.4292", \
                        "0.028639, 0.034983, 0.051613, 0.096433, 0.21887, 0.54859, 1.4289", \
                        "0.029452, 0.035699, 0.052092, 0.096617, 0.21896, 0.54877, 1.4289", \
                        "0.033820, 0.039968, 0.056097, 0.099525, 0.21984, 0.54879, 1.4295", \
                        "0.041423, 0.047633, 0.063008, 0.10436, 0.22272, 0.55034, 1.4294", \
                        "0.054522, 0.061462, 0.077180, 0.11615, 0.22825, 0.55237, 1.4316");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045976, 0.059916, 0.096265, 0.19121, 0.44289, 1.1140, 2.9056", \
                        "0.048821, 0.062815, 0.099477, 0.19493, 0.44698, 1.1183, 2.9100", \
                        "0.058332, 0.072051, 0.10847, 0.20419, 0.45678, 1.1284, 2.9203", \
                        "0.080910, 0.096586, 0.13224, 0.22734, 0.48001, 1.1520, 2.9442", \
                        "0.11409, 0.13673, 0.18564, 0.28432, 0.53551, 1.2072, 2.9995", \
                        "0.16662, 0.19755, 0.26647, 0.40499, 0.66858, 1.3370, 3.1280", \
                        "0.25905, 0.30022, 0.39305, 0.58621, 0.95345, 1.6449, 3.4286");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021795, 0.026900, 0.040136, 0.074800, 0.16695, 0.41249, 1.0680", \
                        "0.026052, 0.031239, 0.044596, 0.079456, 0.17168, 0.41720, 1.0729", \
                        "0.034997, 0.041251, 0.054911, 0.089896, 0.18226, 0.42789, 1.0835", \
                        "0.045795, 0.055457, 0.075788, 0.11429, 0.20662, 0.45228, 1.1079", \
                        "0.056122, 0.070680, 0.10167, 0.16028, 0.26354, 0.50889, 1.1643", \
                        "0.059819, 0.081766, 0.12809, 0.21649, 0.37233, 0.64077, 1.2950", \
                        "0.039237, 0.071614, 0.14079, 0.27310, 0.50813, 0.90636, 1.5992");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053952, 0.072866, 0.12332, 0.25716, 0.61408, 1.5673, 4.1127", \
                        "0.053768, 0.072778, 0.12325, 0.25716, 0.61410, 1.5672, 4.1127", \
                        "0.054486, 0.072312, 0.12309, 0.25706, 0.61406, 1.5673, 4.1127", \
                        "0.067809, 0.082270, 0.12594, 0.25700, 0.61408, 1.5673, 4.1128", \
                        "0.093087, 0.11310, 0.15530, 0.26710, 0.61410, 1.5673, 4.1126", \
                        "0.13233, 0.15883, 0.21869, 0.33698, 0.63546, 1.5673, 4.1128", \
                        "0.20240, 0.23654, 0.31557, 0.48120, 0.79258, 1.6038, 4.1126");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015966, 0.022416, 0.039734, 0.085932, 0.20929, 0.53890, 1.4190", \
                        "0.016022, 0.022447, 0.039769, 0.085987, 0.20939, 0.53915, 1.4195", \
                        "0.021293, 0.026054, 0.040862, 0.085950, 0.20937, 0.53900, 1.4193", \
                        "0.034195, 0.040741, 0.054861, 0.091263, 0.20945, 0.53900, 1.4195", \
                        "0.056804, 0.066445, 0.086757, 0.12672, 0.22290, 0.53896, 1.4195", \
                        "0.098286, 0.11239, 0.14236, 0.19976, 0.30535, 0.56512, 1.4195", \
                        "0.17598, 0.19731, 0.24154, 0.32601, 0.47791, 0.74854, 1.4634");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0077063, 0.0091280, 0.012837, 0.022555, 0.048362, 0.11713, 0.29961", \
                        "0.0075453, 0.0089745, 0.012712, 0.022482, 0.048329, 0.11712, 0.29961", \
                        "0.0074280, 0.0088334, 0.012559, 0.022347, 0.048278, 0.11712, 0.29961", \
                        "0.0075235, 0.0088739, 0.012507, 0.022247, 0.048175, 0.11704, 0.29963", \
                        "0.0080105, 0.0093016, 0.012817, 0.022366, 0.048145, 0.11700, 0.29964", \
                        "0.0095032, 0.010695, 0.014023, 0.023260, 0.048620, 0.11717, 0.29979", \
                        "0.013455, 0.014469, 0.017468, 0.026188, 0.050762, 0.11841, 0.30053");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.00085970, -0.0021560, -0.0056837, -0.015267, -0.041004, -0.10976, -0.29342", \
                        "-0.00098148, -0.0022355, -0.0057218, -0.015246, -0.040999, -0.10973, -0.29342", \
                        "-0.0011575, -0.0024063, -0.0058482, -0.015322, -0.040982, -0.10973, -0.29339", \
                        "-0.0012498, -0.0025368, -0.0060024, -0.015437, -0.041025, -0.10972, -0.29338", \
                        "-0.00091723, -0.0023026, -0.0059206, -0.015468, -0.041069, -0.10974, -0.29337", \
                        "0.00053154, -0.00099598, -0.0049084, -0.014871, -0.040790, -0.10961, -0.29332", \
                        "0.0045997, 0.0028933, -0.0014324, -0.012174, -0.039075, -0.10866, -0.29283");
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
                    values ("0.045976, 0.059916, 0.096265, 0.19121, 0.44289, 1.1140, 2.9056", \
                        "0.048821, 0.062815, 0.099477, 0.19493, 0.44698, 1.1183, 2.9100", \
                        "0.058332, 0.072051, 0.10847, 0.20419, 0.45678, 1.1284, 2.9203", \
                        "0.080910, 0.096586, 0.13224, 0.22734, 0.48001, 1.1520, 2.9442", \
                        "0.11409, 0.13673, 0.18564, 0.28432, 0.53551, 1.2072, 2.9995", \
                        "0.16662, 0.19755, 0.26647, 0.40499, 0.66858, 1.3370, 3.1280", \
                        "0.25905, 0.30022, 0.39305, 0.58621, 0.95345, 1.6449, 3.4286");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021795, 0.026900, 0.040136, 0.074800, 0.16695, 0.41249, 1.0680", \
                        "0.026052, 0.031239, 0.044596, 0.079456, 0.17168, 0.41720, 1.0729", \
                        "0.034997, 0.041251, 0.054911, 0.089896, 0.18226, 0.42789, 1.0835", \
                        "0.045795, 0.055457, 0.075788, 0.11429, 0.20662, 0.45228, 1.1079", \
                        "0.056122, 0.070680, 0.10167, 0.16028, 0.26354, 0.50889, 1.1643", \
                        "0.059819, 0.081766, 0.12809, 0.21649, 0.37233, 0.64077, 1.2950", \
                        "0.039237, 0.071614, 0.14079, 0.27310, 0.50813, 0.90636, 1.5992");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053952, 0.072866, 0.12332, 0.25716, 0.61408, 1.5673, 4.1127", \
                        "0.053768, 0.072778, 0.12325, 0.25716, 0.61410, 1.5672, 4.1127", \
                        "0.054486, 0.072312, 0.12309, 0.25706, 0.61406, 1.5673, 4.1127", \
                        "0.067809, 0.082270, 0.12594, 0.25700, 0.61408, 1.5673, 4.1128", \
                        "0.093087, 0.11310, 0.15530, 0.26710, 0.61410, 1.5673, 4.1126", \
                        "0.13233, 0.15883, 0.21869, 0.33698, 0.63546, 1.5673, 4.1128", \
                        "0.20240, 0.23654, 0.31557, 0.48120, 0.79258, 1.6038, 4.1126");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015966, 0.022416, 0.039734, 0.085932, 0.20929, 0.53890, 1.4190", \
                        "0.016022, 0.022447, 0.039769, 0.085987, 0.20939, 0.53915, 1.4195", \
                        "0.021293, 0.026054, 0.040862, 0.085950, 0.20937, 0.53900, 1.4193", \
                        "0.034195, 0.040741, 0.054861, 0.091263, 0.20945, 0.53900, 1.4195", \
                        "0.056804, 0.066445, 0.086757, 0.12672, 0.22290, 0.53896, 1.4195", \
                        "0.098286, 0.11239, 0.14236, 0.19976, 0.30535, 0.56512, 1.4195", \
                        "0.17598, 0.19731, 0.24154, 0.32601, 0.47791, 0.74854, 1.4634");
                }
            }
        }
    }
}
