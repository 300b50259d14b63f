/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__tt_027C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80";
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.018316;
        leakage_power () {
            value : 0.024981;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.027368;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.019169;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.017463;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.015076;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.021556;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0092638;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.011651;
            when : "A0&A1&S";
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
        pin ("A0") {
            direction : "input";
            capacitance : 0.0066702;
            rise_capacitance : 0.0066700;
            fall_capacitance : 0.0066705;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0063695;
            rise_capacitance : 0.0063686;
            fall_capacitance : 0.0063703;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0049392;
            rise_capacitance : 0.0049395;
            fall_capacitance : 0.0049389;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.088666;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063293, 0.073727, 0.10059, 0.17033, 0.35340, 0.83979, 2.1374", \
                        "0.067130, 0.077511, 0.10426, 0.17382, 0.35695, 0.84354, 2.1412", \
                        "0.077982, 0.088176, 0.11467, 0.18405, 0.36743, 0.85428, 2.1521", \
                        "0.10656, 0.11693, 0.14320, 0.21229, 0.39546, 0.88273, 2.1810", \
                        "0.15980, 0.17671, 0.21251, 0.28430, 0.46696, 0.95417, 2.2529", \
                        "0.24382, 0.27193, 0.33133, 0.44154, 0.63796, 1.1243, 2.4230", \
                        "0.38177, 0.42611, 0.52140, 0.70087, 1.0035, 1.5211, 2.8183");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045552, 0.051706, 0.064714, 0.091684, 0.15173, 0.30288, 0.70476", \
                        "0.048067, 0.054308, 0.067459, 0.094522, 0.15459, 0.30577, 0.70761", \
                        "0.058855, 0.065465, 0.079148, 0.10665, 0.16689, 0.31811, 0.71996", \
                        "0.080294, 0.089945, 0.10715, 0.13680, 0.19788, 0.34911, 0.75093", \
                        "0.099997, 0.11769, 0.14844, 0.19435, 0.26523, 0.41698, 0.81858", \
                        "0.094250, 0.12370, 0.18114, 0.26630, 0.38203, 0.56591, 0.96664", \
                        "0.038712, 0.077673, 0.16086, 0.31303, 0.52394, 0.81838, 1.3007");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031697, 0.044875, 0.081072, 0.17824, 0.43765, 1.1310, 2.9828", \
                        "0.031657, 0.044968, 0.081077, 0.17803, 0.43784, 1.1312, 2.9829", \
                        "0.031726, 0.044844, 0.080954, 0.17827, 0.43768, 1.1310, 2.9827", \
                        "0.035198, 0.047101, 0.081389, 0.17835, 0.43783, 1.1310, 2.9829", \
                        "0.057668, 0.071391, 0.10103, 0.18402, 0.43787, 1.1313, 2.9828", \
                        "0.098611, 0.12027, 0.16440, 0.24506, 0.45590, 1.1313, 2.9827", \
                        "0.16971, 0.20404, 0.27449, 0.39764, 0.60453, 1.1673, 2.9829");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020351, 0.024996, 0.035981, 0.062277, 0.13177, 0.32661, 0.85648", \
                        "0.020777, 0.025349, 0.036162, 0.062317, 0.13183, 0.32665, 0.85644", \
                        "0.023442, 0.027481, 0.037548, 0.063038, 0.13204, 0.32666, 0.85644", \
                        "0.040247, 0.042099, 0.047530, 0.067483, 0.13339, 0.32684, 0.85647", \
                        "0.079378, 0.083409, 0.087899, 0.099405, 0.14745, 0.32820, 0.85640", \
                        "0.13541, 0.15055, 0.17117, 0.18792, 0.22681, 0.36547, 0.85722", \
                        "0.20032, 0.22816, 0.28303, 0.35137, 0.41209, 0.55361, 0.94501");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013524, 0.014981, 0.018780, 0.028649, 0.054579, 0.12346, 0.30715", \
                        "0.013524, 0.014969, 0.018744, 0.028599, 0.054543, 0.12344, 0.30715", \
                        "0.013476, 0.014899, 0.018635, 0.028459, 0.054431, 0.12338, 0.30712", \
                        "0.013420, 0.014819, 0.018517, 0.028298, 0.054256, 0.12327, 0.30707", \
                        "0.013431, 0.014802, 0.018455, 0.028179, 0.054076, 0.12309, 0.30697", \
                        "0.013635, 0.014966, 0.018558, 0.028200, 0.053994, 0.12292, 0.30681", \
                        "0.014565, 0.015803, 0.019241, 0.028690, 0.054250, 0.12296, 0.30670");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0082621, -0.0095037, -0.012998, -0.022560, -0.048280, -0.11705, -0.30073", \
                        "-0.0083624, -0.0096119, -0.013075, -0.022600, -0.048294, -0.11706, -0.30076", \
                        "-0.0084650, -0.0097297, -0.013186, -0.022671, -0.048327, -0.11707, -0.30076", \
                        "-0.0084595, -0.0097748, -0.013281, -0.022762, -0.048380, -0.11710, -0.30076", \
                        "-0.0082205, -0.0096091, -0.013234, -0.022804, -0.048430, -0.11712, -0.30077", \
                        "-0.0074713, -0.0089777, -0.012805, -0.022603, -0.048374, -0.11711, -0.30077", \
                        "-0.0057616, -0.0073630, -0.011448, -0.021695, -0.047897, -0.11689, -0.30066");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
                sdf_cond : "A1 == 1'b0 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063293, 0.073727, 0.10059, 0.17033, 0.35340, 0.83979, 2.1374", \
                        "0.067130, 0.077511, 0.10426, 0.17382, 0.35695, 0.84354, 2.1412", \
                        "0.077982, 0.088176, 0.11467, 0.18405, 0.36743, 0.85428, 2.1521", \
                        "0.10656, 0.11693, 0.14320, 0.21229, 0.39545, 0.88273, 2.1810", \
                        "0.15980, 0.17671, 0.21251, 0.28430, 0.46696, 0.95417, 2.2529", \
                        "0.24382, 0.27193, 0.33133, 0.44154, 0.63796, 1.1243, 2.4230", \
                        "0.38177, 0.42611, 0.52140, 0.70087, 1.0035, 1.5211, 2.8183");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045547, 0.051706, 0.064714, 0.091678, 0.15172, 0.30288, 0.70475", \
                        "0.048062, 0.054305, 0.067456, 0.094519, 0.15459, 0.30577, 0.70761", \
                        "0.058855, 0.065464, 0.079147, 0.10665, 0.16688, 0.31811, 0.71994", \
                        "0.080294, 0.089944, 0.10715, 0.13680, 0.19788, 0.34911, 0.75093", \
                        "0.099997, 0.11769, 0.14844, 0.19435, 0.26523, 0.41698, 0.81858", \
                        "0.094250, 0.12370, 0.18114, 0.26630, 0.38203, 0.56591, 0.96664", \
                        "0.038711, 0.077673, 0.16086, 0.31303, 0.52394, 0.81838, 1.3007");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031696, 0.044871, 0.081072, 0.17824, 0.43765, 1.1310, 2.9828", \
                        "0.031657, 0.044962, 0.081077, 0.17803, 0.43784, 1.1312, 2.9829", \
                        "0.031724, 0.044840, 0.080954, 0.17827, 0.43768, 1.1310, 2.9827", \
                        "0.035195, 0.047096, 0.081389, 0.17835, 0.43783, 1.1310, 2.9829", \
                        "0.057667, 0.071390, 0.10103, 0.18402, 0.43787, 1.1313, 2.9827", \
                        "0.098610, 0.12026, 0.16440, 0.24506, 0.45590, 1.1313, 2.9827", \
                        "0.16971, 0.20404, 0.27449, 0.39764, 0.60453, 1.1673, 2.9829");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020350, 0.024989, 0.035960, 0.062276, 0.13177, 0.32661, 0.85648", \
                        "0.020771, 0.025349, 0.036162, 0.062314, 0.13183, 0.32664, 0.85644", \
                        "0.023438, 0.027481, 0.037546, 0.063038, 0.13204, 0.32666, 0.85639", \
                        "0.040247, 0.042099, 0.047529, 0.067483, 0.13339, 0.32684, 0.85647", \
                        "0.079378, 0.083409, 0.087899, 0.099405, 0.14745, 0.32820, 0.85640", \
                        "0.13541, 0.15055, 0.17117, 0.18792, 0.22681, 0.36547, 0.85722", \
                        "0.20032, 0.22816, 0.28303, 0.35137, 0.41209, 0.55360, 0.94501");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!S";
                sdf_cond : "A1 == 1'b1 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063280, 0.073716, 0.10058, 0.17032, 0.35339, 0.83978, 2.1373", \
                        "0.067119, 0.077502, 0.10425, 0.17381, 0.35694, 0.84353, 2.1412", \
                        "0.077977, 0.088170, 0.11467, 0.18404, 0.36742, 0.85428, 2.1521", \
                        "0.10656, 0.11693, 0.14320, 0.21229, 0.39546, 0.88273, 2.1810", \
                        "0.15980, 0.17671, 0.21251, 0.28430, 0.46696, 0.95417, 2.2529", \
                        "0.24382, 0.27193, 0.33133, 0.44154, 0.63796, 1.1243, 2.4230", \
                        "0.38177, 0.42611, 0.52140, 0.70087, 1.0035, 1.5211, 2.8183");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045552, 0.051702, 0.064712, 0.091684, 0.15173, 0.30288, 0.70476", \
                        "0.048067, 0.054308, 0.067459, 0.094522, 0.15459, 0.30577, 0.70761", \
                        "0.058836, 0.065465, 0.079148, 0.10665, 0.16689, 0.31811, 0.71996", \
                        "0.080291, 0.089945, 0.10715, 0.13680, 0.19788, 0.34911, 0.75093", \
                        "0.099996, 0.11769, 0.14844, 0.19435, 0.26523, 0.41698, 0.81857", \
                        "0.094250, 0.12370, 0.18114, 0.26630, 0.38203, 0.56591, 0.96664", \
                        "0.038712, 0.077673, 0.16086, 0.31303, 0.52394, 0.81838, 1.3007");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031697, 0.044875, 0.081072, 0.17824, 0.43764, 1.1310, 2.9828", \
                        "0.031651, 0.044968, 0.081076, 0.17803, 0.43784, 1.1312, 2.9829", \
                        "0.031726, 0.044844, 0.080951, 0.17827, 0.43768, 1.1310, 2.9827", \
                        "0.035198, 0.047101, 0.081389, 0.17835, 0.43783, 1.1310, 2.9829", \
                        "0.057668, 0.071391, 0.10103, 0.18402, 0.43787, 1.1313, 2.9828", \
                        "0.098611, 0.12027, 0.16440, 0.24506, 0.45590, 1.1313, 2.9827", \
                        "0.16971, 0.20404, 0.27449, 0.39764, 0.60453, 1.1673, 2.9829");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020351, 0.024996, 0.035981, 0.062277, 0.13177, 0.32661, 0.85648", \
                        "0.020777, 0.025348, 0.036159, 0.062317, 0.13183, 0.32665, 0.85643", \
                        "0.023442, 0.027481, 0.037548, 0.063037, 0.13204, 0.32666, 0.85644", \
                        "0.040246, 0.042099, 0.047530, 0.067483, 0.13339, 0.32684, 0.85647", \
                        "0.079378, 0.083409, 0.087899, 0.099405, 0.14745, 0.32820, 0.85640", \
                        "0.13541, 0.15055, 0.17116, 0.18792, 0.22681, 0.36546, 0.85722", \
                        "0.20032, 0.22816, 0.28303, 0.35137, 0.41209, 0.55361, 0.94501");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057078, 0.067543, 0.094404, 0.16389, 0.34677, 0.83301, 2.1306", \
                        "0.061536, 0.071884, 0.098549, 0.16808, 0.35109, 0.83752, 2.1351", \
                        "0.073283, 0.083481, 0.10996, 0.17936, 0.36262, 0.84942, 2.1473", \
                        "0.10321, 0.11378, 0.14006, 0.20909, 0.39238, 0.87955, 2.1778", \
                        "0.15660, 0.17388, 0.21032, 0.28250, 0.46518, 0.95240, 2.2510", \
                        "0.24096, 0.26947, 0.32935, 0.44025, 0.63703, 1.1234, 2.4220", \
                        "0.38010, 0.42453, 0.52001, 0.69991, 1.0028, 1.5207, 2.8178");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054681, 0.060869, 0.073951, 0.10094, 0.16097, 0.31215, 0.71399", \
                        "0.056111, 0.062354, 0.075526, 0.10262, 0.16270, 0.31383, 0.71577", \
                        "0.065133, 0.071674, 0.085220, 0.11265, 0.17287, 0.32403, 0.72596", \
                        "0.086414, 0.095420, 0.11172, 0.14096, 0.20191, 0.35315, 0.75498", \
                        "0.10587, 0.12307, 0.15304, 0.19795, 0.26802, 0.41973, 0.82141", \
                        "0.097508, 0.12738, 0.18513, 0.26982, 0.38465, 0.56779, 0.96853", \
                        "0.039699, 0.078961, 0.16279, 0.31577, 0.52644, 0.82024, 1.3020");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031393, 0.044714, 0.080840, 0.17827, 0.43782, 1.1312, 2.9829", \
                        "0.031403, 0.044705, 0.080966, 0.17825, 0.43784, 1.1312, 2.9827", \
                        "0.031478, 0.044793, 0.080859, 0.17832, 0.43782, 1.1311, 2.9829", \
                        "0.036327, 0.047764, 0.081640, 0.17822, 0.43775, 1.1311, 2.9827", \
                        "0.059312, 0.072975, 0.10238, 0.18455, 0.43791, 1.1311, 2.9829", \
                        "0.10023, 0.12197, 0.16593, 0.24634, 0.45616, 1.1312, 2.9826", \
                        "0.17131, 0.20515, 0.27560, 0.39854, 0.60498, 1.1673, 2.9826");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020859, 0.025372, 0.036154, 0.062275, 0.13176, 0.32664, 0.85637", \
                        "0.021152, 0.025598, 0.036271, 0.062309, 0.13178, 0.32660, 0.85648", \
                        "0.022773, 0.026957, 0.037147, 0.062794, 0.13190, 0.32663, 0.85648", \
                        "0.037139, 0.039219, 0.045289, 0.066434, 0.13308, 0.32677, 0.85640", \
                        "0.077954, 0.081408, 0.085223, 0.097043, 0.14615, 0.32806, 0.85650", \
                        "0.13565, 0.15084, 0.17075, 0.18608, 0.22500, 0.36434, 0.85713", \
                        "0.20007, 0.22826, 0.28341, 0.35156, 0.41076, 0.55205, 0.94432");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010122, 0.011587, 0.015385, 0.025225, 0.051122, 0.11998, 0.30366", \
                        "0.010097, 0.011545, 0.015316, 0.025154, 0.051076, 0.11996, 0.30366", \
                        "0.010008, 0.011432, 0.015172, 0.024998, 0.050960, 0.11990, 0.30363", \
                        "0.0099358, 0.011336, 0.015036, 0.024819, 0.050779, 0.11978, 0.30358", \
                        "0.0099380, 0.011308, 0.014965, 0.024691, 0.050589, 0.11960, 0.30347", \
                        "0.010147, 0.011475, 0.015064, 0.024704, 0.050501, 0.11943, 0.30332", \
                        "0.011085, 0.012318, 0.015753, 0.025198, 0.050756, 0.11947, 0.30321");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0048157, -0.0060635, -0.0095505, -0.019086, -0.044791, -0.11356, -0.29725", \
                        "-0.0048926, -0.0061443, -0.0096065, -0.019120, -0.044806, -0.11357, -0.29725", \
                        "-0.0049860, -0.0062549, -0.0097121, -0.019190, -0.044840, -0.11358, -0.29726", \
                        "-0.0049545, -0.0062743, -0.0097878, -0.019271, -0.044888, -0.11360, -0.29727", \
                        "-0.0047013, -0.0060916, -0.0097202, -0.019297, -0.044929, -0.11362, -0.29728", \
                        "-0.0039613, -0.0054648, -0.0092900, -0.019091, -0.044866, -0.11361, -0.29727", \
                        "-0.0022582, -0.0038586, -0.0079404, -0.018185, -0.044389, -0.11338, -0.29716");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&S";
                sdf_cond : "A0 == 1'b0 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057078, 0.067543, 0.094404, 0.16389, 0.34677, 0.83301, 2.1306", \
                        "0.061536, 0.071884, 0.098549, 0.16808, 0.35109, 0.83752, 2.1351", \
                        "0.073283, 0.083481, 0.10996, 0.17936, 0.36262, 0.84942, 2.1473", \
                        "0.10321, 0.11378, 0.14006, 0.20909, 0.39238, 0.87955, 2.1778", \
                        "0.15660, 0.17388, 0.21032, 0.28250, 0.46518, 0.95240, 2.2510", \
                        "0.24096, 0.26947, 0.32935, 0.44025, 0.63698, 1.1234, 2.4220", \
                        "0.38010, 0.42453, 0.52001, 0.69991, 1.0028, 1.5207, 2.8178");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054679, 0.060869, 0.073951, 0.10094, 0.16097, 0.31215, 0.71399", \
                        "0.056099, 0.062354, 0.075523, 0.10262, 0.16270, 0.31383, 0.71577", \
                        "0.065133, 0.071674, 0.085220, 0.11265, 0.17287, 0.32403, 0.72596", \
                        "0.086414, 0.095419, 0.11172, 0.14096, 0.20191, 0.35315, 0.75498", \
                        "0.10587, 0.12307, 0.15304, 0.19795, 0.26802, 0.41972, 0.82141", \
                        "0.097508, 0.12738, 0.18513, 0.26982, 0.38465, 0.56779, 0.96852", \
                        "0.039699, 0.078961, 0.16279, 0.31577, 0.52644, 0.82024, 1.3020");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031392, 0.044714, 0.080839, 0.17827, 0.43782, 1.1312, 2.9829", \
                        "0.031403, 0.044705, 0.080966, 0.17825, 0.43784, 1.1312, 2.9827", \
                        "0.031478, 0.044793, 0.080859, 0.17831, 0.43782, 1.1311, 2.9829", \
                        "0.036327, 0.047763, 0.081639, 0.17822, 0.43775, 1.1311, 2.9827", \
                        "0.059312, 0.072975, 0.10238, 0.18455, 0.43791, 1.1311, 2.9829", \
                        "0.10023, 0.12197, 0.16593, 0.24634, 0.45616, 1.1312, 2.9826", \
                        "0.17131, 0.20515, 0.27560, 0.39854, 0.60498, 1.1673, 2.9826");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020859, 0.025372, 0.036153, 0.062275, 0.13176, 0.32664, 0.85637", \
                        "0.021145, 0.025596, 0.036271, 0.062309, 0.13178, 0.32660, 0.85648", \
                        "0.022773, 0.026957, 0.037147, 0.062794, 0.13190, 0.32663, 0.85648", \
                        "0.037139, 0.039217, 0.045289, 0.066434, 0.13308, 0.32677, 0.85640", \
                        "0.077954, 0.081408, 0.085223, 0.097043, 0.14615, 0.32806, 0.85650", \
                        "0.13565, 0.15084, 0.17075, 0.18608, 0.22500, 0.36434, 0.85711", \
                        "0.20007, 0.22826, 0.28341, 0.35156, 0.41076, 0.55205, 0.94432");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&S";
                sdf_cond : "A0 == 1'b1 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057077, 0.067543, 0.094404, 0.16389, 0.34677, 0.83301, 2.1306", \
                        "0.061536, 0.071884, 0.098549, 0.16808, 0.35109, 0.83752, 2.1351", \
                        "0.073283, 0.083481, 0.10996, 0.17936, 0.36262, 0.84942, 2.1473", \
                        "0.10321, 0.11378, 0.14006, 0.20909, 0.39238, 0.87955, 2.1778", \
                        "0.15660, 0.17388, 0.21032, 0.28250, 0.46518, 0.95240, 2.2510", \
                        "0.24096, 0.26947, 0.32935, 0.44025, 0.63703, 1.1234, 2.4220", \
                        "0.38010, 0.42453, 0.52001, 0.69991, 1.0028, 1.5207, 2.8178");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054681, 0.060869, 0.073951, 0.10094, 0.16097, 0.31215, 0.71395", \
                        "0.056111, 0.062353, 0.075526, 0.10262, 0.16270, 0.31383, 0.71577", \
                        "0.065133, 0.071674, 0.085220, 0.11265, 0.17287, 0.32403, 0.72596", \
                        "0.086413, 0.095420, 0.11172, 0.14096, 0.20191, 0.35315, 0.75498", \
                        "0.10587, 0.12307, 0.15304, 0.19795, 0.26802, 0.41973, 0.82141", \
                        "0.097508, 0.12738, 0.18513, 0.26982, 0.38465, 0.56779, 0.96853", \
                        "0.039699, 0.078961, 0.16279, 0.31577, 0.52644, 0.82024, 1.3020");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031393, 0.044714, 0.080840, 0.17827, 0.43782, 1.1312, 2.9829", \
                        "0.031403, 0.044705, 0.080966, 0.17825, 0.43784, 1.1312, 2.9827", \
                        "0.031477, 0.044791, 0.080857, 0.17832, 0.43782, 1.1311, 2.9829", \
                        "0.036327, 0.047764, 0.081640, 0.17822, 0.43775, 1.1310, 2.9827", \
                        "0.059312, 0.072975, 0.10237, 0.18455, 0.43791, 1.1311, 2.9829", \
                        "0.10023, 0.12197, 0.16593, 0.24634, 0.45593, 1.1312, 2.9826", \
                        "0.17131, 0.20515, 0.27560, 0.39854, 0.60498, 1.1673, 2.9826");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020856, 0.025371, 0.036154, 0.062273, 0.13176, 0.32664, 0.85628", \
                        "0.021152, 0.025598, 0.036240, 0.062303, 0.13178, 0.32659, 0.85648", \
                        "0.022773, 0.026957, 0.037146, 0.062793, 0.13190, 0.32663, 0.85648", \
                        "0.037137, 0.039219, 0.045289, 0.066433, 0.13308, 0.32677, 0.85640", \
                        "0.077954, 0.081408, 0.085223, 0.097043, 0.14615, 0.32803, 0.85650", \
                        "0.13565, 0.15084, 0.17075, 0.18608, 0.22500, 0.36434, 0.85713", \
                        "0.20007, 0.22826, 0.28341, 0.35156, 0.41076, 0.55205, 0.94431");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13686, 0.14702, 0.17332, 0.24229, 0.42491, 0.91141, 2.2093", \
                        "0.14101, 0.15119, 0.17747, 0.24643, 0.42904, 0.91557, 2.2134", \
                        "0.15356, 0.16373, 0.19005, 0.25904, 0.44167, 0.92811, 2.2259", \
                        "0.18559, 0.19577, 0.22209, 0.29114, 0.47383, 0.96020, 2.2579", \
                        "0.25612, 0.26632, 0.29270, 0.36184, 0.54459, 1.0310, 2.3286", \
                        "0.37341, 0.38366, 0.41004, 0.47910, 0.66189, 1.1483, 2.4459", \
                        "0.56195, 0.57249, 0.59898, 0.66807, 0.85110, 1.3372, 2.6349");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.089472, 0.095612, 0.10858, 0.13529, 0.19502, 0.34614, 0.74808", \
                        "0.093616, 0.099735, 0.11270, 0.13939, 0.19914, 0.35027, 0.75219", \
                        "0.10595, 0.11204, 0.12497, 0.15167, 0.21144, 0.36259, 0.76449", \
                        "0.13737, 0.14342, 0.15634, 0.18313, 0.24297, 0.39415, 0.79604", \
                        "0.20266, 0.20958, 0.22381, 0.25208, 0.31258, 0.46382, 0.86566", \
                        "0.30858, 0.31750, 0.33525, 0.36805, 0.43282, 0.58618, 0.98784", \
                        "0.48133, 0.49301, 0.51620, 0.55753, 0.63055, 0.78671, 1.1902");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032208, 0.045259, 0.081240, 0.17829, 0.43780, 1.1312, 2.9829", \
                        "0.032246, 0.045303, 0.081207, 0.17828, 0.43784, 1.1312, 2.9829", \
                        "0.032197, 0.045227, 0.081179, 0.17830, 0.43775, 1.1312, 2.9827", \
                        "0.032295, 0.045357, 0.081254, 0.17830, 0.43786, 1.1311, 2.9828", \
                        "0.034440, 0.047035, 0.082247, 0.17898, 0.43793, 1.1313, 2.9829", \
                        "0.040622, 0.051903, 0.084649, 0.17983, 0.43919, 1.1317, 2.9830", \
                        "0.054796, 0.065057, 0.093777, 0.18230, 0.43965, 1.1328, 2.9831");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021680, 0.026138, 0.036798, 0.062677, 0.13190, 0.32664, 0.85648", \
                        "0.021653, 0.026156, 0.036776, 0.062677, 0.13190, 0.32666, 0.85648", \
                        "0.021548, 0.026056, 0.036740, 0.062640, 0.13188, 0.32665, 0.85646", \
                        "0.021454, 0.025982, 0.036671, 0.062627, 0.13188, 0.32660, 0.85644", \
                        "0.024245, 0.028557, 0.038805, 0.063798, 0.13208, 0.32659, 0.85650", \
                        "0.034045, 0.038945, 0.049621, 0.073745, 0.13919, 0.32939, 0.85653", \
                        "0.048830, 0.054876, 0.067735, 0.092655, 0.15313, 0.33511, 0.85955");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023535, 0.024935, 0.028641, 0.038396, 0.064265, 0.13325, 0.31689", \
                        "0.023210, 0.024615, 0.028336, 0.038042, 0.063943, 0.13284, 0.31657", \
                        "0.022949, 0.024358, 0.028065, 0.037824, 0.063688, 0.13258, 0.31631", \
                        "0.022827, 0.024241, 0.027950, 0.037710, 0.063590, 0.13247, 0.31619", \
                        "0.022841, 0.024253, 0.027966, 0.037760, 0.063645, 0.13253, 0.31624", \
                        "0.023131, 0.024542, 0.028260, 0.038056, 0.063960, 0.13286, 0.31659", \
                        "0.024162, 0.025560, 0.029268, 0.039068, 0.064983, 0.13391, 0.31765");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0075227, 0.0063002, 0.0028907, -0.0065859, -0.032275, -0.10117, -0.28477", \
                        "0.0072113, 0.0059753, 0.0025616, -0.0069033, -0.032537, -0.10125, -0.28485", \
                        "0.0069649, 0.0057419, 0.0023248, -0.0071525, -0.032831, -0.10159, -0.28519", \
                        "0.0067892, 0.0055483, 0.0021206, -0.0073354, -0.032970, -0.10171, -0.28539", \
                        "0.0067388, 0.0054702, 0.0020251, -0.0073990, -0.032986, -0.10168, -0.28534", \
                        "0.0070686, 0.0057679, 0.0022853, -0.0071537, -0.032708, -0.10136, -0.28498", \
                        "0.0082768, 0.0069303, 0.0033852, -0.0061027, -0.031648, -0.10027, -0.28388");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13686, 0.14702, 0.17332, 0.24229, 0.42491, 0.91141, 2.2093", \
                        "0.14101, 0.15119, 0.17747, 0.24643, 0.42904, 0.91557, 2.2134", \
                        "0.15356, 0.16373, 0.19005, 0.25904, 0.44167, 0.92811, 2.2259", \
                        "0.18559, 0.19577, 0.22209, 0.29114, 0.47383, 0.96020, 2.2579", \
                        "0.25612, 0.26632, 0.29270, 0.36184, 0.54459, 1.0310, 2.3286", \
                        "0.37341, 0.38366, 0.41004, 0.47910, 0.66189, 1.1483, 2.4459", \
                        "0.56195, 0.57249, 0.59898, 0.66807, 0.85110, 1.3372, 2.6349");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078564, 0.084777, 0.097975, 0.12518, 0.18532, 0.33646, 0.73836", \
                        "0.083386, 0.089596, 0.10277, 0.12996, 0.19011, 0.34129, 0.74306", \
                        "0.095046, 0.10123, 0.11436, 0.14152, 0.20165, 0.35283, 0.75464", \
                        "0.12265, 0.12883, 0.14196, 0.16908, 0.22920, 0.38038, 0.78225", \
                        "0.15849, 0.16463, 0.17763, 0.20444, 0.26387, 0.41497, 0.81685", \
                        "0.19003, 0.19628, 0.20953, 0.23666, 0.29648, 0.44671, 0.84773", \
                        "0.20003, 0.20654, 0.22017, 0.24783, 0.30823, 0.45907, 0.85960");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032208, 0.045259, 0.081240, 0.17829, 0.43770, 1.1310, 2.9829", \
                        "0.032246, 0.045303, 0.081207, 0.17818, 0.43784, 1.1312, 2.9829", \
                        "0.032197, 0.045227, 0.081179, 0.17830, 0.43769, 1.1312, 2.9827", \
                        "0.032295, 0.045346, 0.081233, 0.17826, 0.43786, 1.1311, 2.9828", \
                        "0.032371, 0.045365, 0.081112, 0.17830, 0.43791, 1.1313, 2.9829", \
                        "0.033066, 0.045717, 0.081138, 0.17795, 0.43753, 1.1311, 2.9829", \
                        "0.035011, 0.047137, 0.081666, 0.17822, 0.43770, 1.1309, 2.9830");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021680, 0.026138, 0.036798, 0.062677, 0.13190, 0.32664, 0.85639", \
                        "0.021653, 0.026156, 0.036776, 0.062677, 0.13190, 0.32666, 0.85632", \
                        "0.021548, 0.026056, 0.036740, 0.062640, 0.13188, 0.32665, 0.85628", \
                        "0.021454, 0.025982, 0.036671, 0.062627, 0.13188, 0.32660, 0.85644", \
                        "0.021133, 0.025584, 0.036166, 0.061766, 0.13100, 0.32651, 0.85650", \
                        "0.021661, 0.026124, 0.036644, 0.062418, 0.13117, 0.32483, 0.85559", \
                        "0.023004, 0.027342, 0.037775, 0.063400, 0.13213, 0.32577, 0.85420");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062911, 0.073741, 0.10126, 0.17122, 0.35399, 0.84013, 2.1375", \
                        "0.067579, 0.078347, 0.10577, 0.17578, 0.35873, 0.84489, 2.1423", \
                        "0.078267, 0.088832, 0.11602, 0.18613, 0.36954, 0.85590, 2.1534", \
                        "0.097209, 0.10781, 0.13478, 0.20484, 0.38859, 0.87547, 2.1732", \
                        "0.12118, 0.13184, 0.15883, 0.22913, 0.41309, 0.90031, 2.1984", \
                        "0.14440, 0.15594, 0.18335, 0.25311, 0.43739, 0.92512, 2.2236", \
                        "0.14403, 0.15860, 0.18927, 0.25948, 0.44308, 0.93115, 2.2302");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.089472, 0.095612, 0.10858, 0.13529, 0.19502, 0.34614, 0.74808", \
                        "0.093616, 0.099735, 0.11270, 0.13939, 0.19914, 0.35027, 0.75219", \
                        "0.10595, 0.11204, 0.12497, 0.15167, 0.21144, 0.36259, 0.76449", \
                        "0.13737, 0.14342, 0.15634, 0.18313, 0.24297, 0.39415, 0.79604", \
                        "0.20266, 0.20958, 0.22381, 0.25208, 0.31258, 0.46382, 0.86566", \
                        "0.30858, 0.31750, 0.33525, 0.36805, 0.43282, 0.58618, 0.98784", \
                        "0.48133, 0.49301, 0.51620, 0.55753, 0.63055, 0.78671, 1.1902");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031175, 0.044606, 0.080875, 0.17823, 0.43780, 1.1312, 2.9827", \
                        "0.031161, 0.044632, 0.080836, 0.17828, 0.43784, 1.1312, 2.9826", \
                        "0.031263, 0.044649, 0.080921, 0.17799, 0.43775, 1.1312, 2.9827", \
                        "0.032288, 0.045357, 0.081254, 0.17830, 0.43781, 1.1311, 2.9827", \
                        "0.034440, 0.047035, 0.082247, 0.17898, 0.43793, 1.1312, 2.9828", \
                        "0.040622, 0.051903, 0.084649, 0.17983, 0.43919, 1.1317, 2.9830", \
                        "0.054796, 0.065057, 0.093777, 0.18230, 0.43965, 1.1328, 2.9831");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019590, 0.023983, 0.034709, 0.061025, 0.13115, 0.32655, 0.85648", \
                        "0.019614, 0.024004, 0.034736, 0.061030, 0.13113, 0.32655, 0.85648", \
                        "0.019629, 0.024038, 0.034757, 0.061041, 0.13113, 0.32656, 0.85646", \
                        "0.019786, 0.024202, 0.034882, 0.061115, 0.13112, 0.32654, 0.85640", \
                        "0.024245, 0.028557, 0.038805, 0.063798, 0.13208, 0.32659, 0.85626", \
                        "0.034045, 0.038945, 0.049621, 0.073745, 0.13919, 0.32939, 0.85653", \
                        "0.048830, 0.054876, 0.067735, 0.092655, 0.15313, 0.33511, 0.85955");
                }
            }
        }
    }
}
