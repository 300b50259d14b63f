/* gatelabs standard cells at ss_125C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__ss_125C_1v60") {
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
    operating_conditions ("ss_125C_1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__tgmaj_1") {
        area : 6.2560;
        cell_leakage_power : 0.026292;
        leakage_power () {
            value : 0.052584;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.052584;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.033148;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.019436;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.019436;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.033148;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : 0.000000055511;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : 0.000000055511;
            when : "A&CIN&H";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0043314;
            rise_capacitance : 0.0043308;
            fall_capacitance : 0.0043320;
            max_transition : 0.59160;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0044491;
            rise_capacitance : 0.0044489;
            fall_capacitance : 0.0044493;
            max_transition : 0.59168;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0019306;
            rise_capacitance : 0.0019308;
            fall_capacitance : 0.0019304;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0019920;
            rise_capacitance : 0.0019920;
            fall_capacitance : 0.0019920;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.060692;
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
                    values ("0.024634, 0.032197, 0.052887, 0.10900, 0.25962, 0.66224, 1.7376", \
                        "0.027457, 0.034047, 0.053301, 0.10815, 0.25804, 0.66033, 1.7356", \
                        "0.038718, 0.044496, 0.059884, 0.10956, 0.25589, 0.65648, 1.7311", \
                        "0.058117, 0.066971, 0.085908, 0.12648, 0.25860, 0.65084, 1.7218", \
                        "0.086494, 0.10064, 0.13012, 0.18581, 0.29603, 0.65407, 1.7071", \
                        "0.12105, 0.14517, 0.19366, 0.28204, 0.43315, 0.73024, 1.7068", \
                        "0.15038, 0.18766, 0.26991, 0.41843, 0.65873, 1.0475, 1.8538");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018474, 0.023265, 0.036161, 0.070796, 0.16350, 0.41111, 1.0727", \
                        "0.023148, 0.027648, 0.040107, 0.074335, 0.16676, 0.41432, 1.0757", \
                        "0.034458, 0.039539, 0.051092, 0.083666, 0.17489, 0.42183, 1.0830", \
                        "0.052138, 0.059853, 0.076835, 0.10979, 0.19631, 0.44040, 1.1001", \
                        "0.078984, 0.090965, 0.11685, 0.16672, 0.25620, 0.48885, 1.1424", \
                        "0.11729, 0.13669, 0.17735, 0.25377, 0.38894, 0.62370, 1.2514", \
                        "0.16232, 0.19523, 0.26301, 0.38542, 0.59265, 0.94099, 1.5527");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051370, 0.067291, 0.11154, 0.22997, 0.54650, 1.3921, 3.6502", \
                        "0.060065, 0.074127, 0.11381, 0.22992, 0.54655, 1.3921, 3.6503", \
                        "0.086563, 0.098527, 0.13386, 0.23705, 0.54661, 1.3922, 3.6503", \
                        "0.15675, 0.16642, 0.19535, 0.28515, 0.56100, 1.3922, 3.6502", \
                        "0.32297, 0.33395, 0.35792, 0.43045, 0.66931, 1.4158, 3.6500", \
                        "0.68793, 0.70234, 0.73823, 0.81019, 1.0020, 1.6501, 3.6816", \
                        "1.5309, 1.5419, 1.5771, 1.6781, 1.8744, 2.3990, 4.1709");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022321, 0.029502, 0.048732, 0.10027, 0.23766, 0.60527, 1.5857", \
                        "0.025201, 0.030936, 0.048892, 0.10022, 0.23781, 0.60490, 1.5862", \
                        "0.044160, 0.045387, 0.056281, 0.10090, 0.23782, 0.60489, 1.5862", \
                        "0.10810, 0.10676, 0.10287, 0.12167, 0.23925, 0.60490, 1.5862", \
                        "0.25918, 0.25595, 0.25159, 0.24014, 0.28499, 0.60676, 1.5857", \
                        "0.62414, 0.61688, 0.60124, 0.58390, 0.55320, 0.69721, 1.5864", \
                        "1.4723, 1.4643, 1.4437, 1.3964, 1.3468, 1.2682, 1.7503");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0033990, -0.0044680, -0.0073228, -0.014945, -0.035303, -0.089657, -0.23480", \
                        "-0.0033997, -0.0044688, -0.0073234, -0.014947, -0.035303, -0.089657, -0.23480", \
                        "-0.0034001, -0.0044695, -0.0073243, -0.014947, -0.035302, -0.089657, -0.23480", \
                        "-0.0034005, -0.0044696, -0.0073246, -0.014947, -0.035302, -0.089658, -0.23480", \
                        "-0.0034010, -0.0044693, -0.0073247, -0.014947, -0.035303, -0.089658, -0.23480", \
                        "-0.0034006, -0.0044699, -0.0073244, -0.014947, -0.035303, -0.089658, -0.23480", \
                        "-0.0034010, -0.0044701, -0.0073248, -0.014947, -0.035303, -0.089658, -0.23480");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0021204, 0.0010507, -0.0018048, -0.0094266, -0.029781, -0.084137, -0.22928", \
                        "0.0021225, 0.0010518, -0.0018030, -0.0094255, -0.029781, -0.084137, -0.22928", \
                        "0.0021216, 0.0010521, -0.0018015, -0.0094249, -0.029781, -0.084135, -0.22928", \
                        "0.0021217, 0.0010526, -0.0018022, -0.0094249, -0.029780, -0.084135, -0.22928", \
                        "0.0021202, 0.0010524, -0.0018021, -0.0094245, -0.029780, -0.084135, -0.22928", \
                        "0.0021217, 0.0010525, -0.0018018, -0.0094249, -0.029780, -0.084135, -0.22928", \
                        "0.0021219, 0.0010525, -0.0018020, -0.0094250, -0.029780, -0.084135, -0.22928");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN&!H";
                sdf_cond : "CIN == 1'b0 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024631, 0.032193, 0.052883, 0.10900, 0.25961, 0.66223, 1.7376", \
                        "0.027455, 0.034044, 0.053297, 0.10814, 0.25803, 0.66033, 1.7356", \
                        "0.038619, 0.044495, 0.059882, 0.10956, 0.25588, 0.65648, 1.7311", \
                        "0.058117, 0.066971, 0.085908, 0.12648, 0.25858, 0.65083, 1.7218", \
                        "0.086488, 0.10064, 0.13012, 0.18581, 0.29602, 0.65407, 1.7071", \
                        "0.12105, 0.14517, 0.19365, 0.28204, 0.43315, 0.73024, 1.7068", \
                        "0.15038, 0.18766, 0.26990, 0.41843, 0.65872, 1.0475, 1.8538");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018474, 0.023265, 0.036161, 0.070796, 0.16350, 0.41111, 1.0727", \
                        "0.023148, 0.027648, 0.040107, 0.074335, 0.16676, 0.41432, 1.0757", \
                        "0.034458, 0.039539, 0.051092, 0.083666, 0.17489, 0.42183, 1.0830", \
                        "0.052138, 0.059853, 0.076835, 0.10979, 0.19631, 0.44040, 1.1001", \
                        "0.078984, 0.090965, 0.11685, 0.16672, 0.25620, 0.48885, 1.1424", \
                        "0.11729, 0.13669, 0.17735, 0.25377, 0.38894, 0.62370, 1.2514", \
                        "0.16232, 0.19523, 0.26301, 0.38542, 0.59265, 0.94099, 1.5527");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051370, 0.067288, 0.11154, 0.22997, 0.54650, 1.3921, 3.6502", \
                        "0.060064, 0.074127, 0.11381, 0.22992, 0.54655, 1.3921, 3.6503", \
                        "0.086563, 0.098527, 0.13386, 0.23704, 0.54661, 1.3922, 3.6503", \
                        "0.15675, 0.16642, 0.19535, 0.28515, 0.56100, 1.3922, 3.6502", \
                        "0.32297, 0.33395, 0.35792, 0.43045, 0.66931, 1.4158, 3.6500", \
                        "0.68793, 0.70234, 0.73823, 0.81019, 1.0020, 1.6501, 3.6816", \
                        "1.5309, 1.5419, 1.5771, 1.6781, 1.8744, 2.3990, 4.1709");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022321, 0.029502, 0.048732, 0.10027, 0.23765, 0.60526, 1.5857", \
                        "0.025188, 0.030936, 0.048892, 0.10022, 0.23780, 0.60490, 1.5862", \
                        "0.044139, 0.045355, 0.056257, 0.10090, 0.23782, 0.60489, 1.5862", \
                        "0.10807, 0.10673, 0.10286, 0.12167, 0.23925, 0.60487, 1.5862", \
                        "0.25911, 0.25592, 0.25149, 0.24011, 0.28499, 0.60676, 1.5857", \
                        "0.62411, 0.61685, 0.60121, 0.58388, 0.55317, 0.69720, 1.5864", \
                        "1.4723, 1.4643, 1.4436, 1.3963, 1.3468, 1.2681, 1.7503");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "CIN&!H";
                sdf_cond : "CIN == 1'b1 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024634, 0.032197, 0.052887, 0.10900, 0.25962, 0.66224, 1.7376", \
                        "0.027457, 0.034047, 0.053301, 0.10815, 0.25804, 0.66033, 1.7356", \
                        "0.038718, 0.044496, 0.059884, 0.10956, 0.25589, 0.65648, 1.7311", \
                        "0.058116, 0.066971, 0.085906, 0.12648, 0.25860, 0.65084, 1.7218", \
                        "0.086494, 0.10064, 0.13012, 0.18581, 0.29603, 0.65407, 1.7071", \
                        "0.12105, 0.14517, 0.19366, 0.28204, 0.43315, 0.73024, 1.7068", \
                        "0.15038, 0.18766, 0.26991, 0.41843, 0.65873, 1.0475, 1.8538");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018468, 0.023258, 0.036155, 0.070789, 0.16349, 0.41111, 1.0727", \
                        "0.023142, 0.027642, 0.040102, 0.074329, 0.16676, 0.41432, 1.0757", \
                        "0.034452, 0.039527, 0.051087, 0.083659, 0.17489, 0.42182, 1.0830", \
                        "0.052136, 0.059848, 0.076827, 0.10978, 0.19630, 0.44039, 1.1001", \
                        "0.078943, 0.090964, 0.11679, 0.16671, 0.25620, 0.48885, 1.1424", \
                        "0.11727, 0.13667, 0.17735, 0.25377, 0.38894, 0.62370, 1.2514", \
                        "0.16230, 0.19522, 0.26299, 0.38541, 0.59264, 0.94098, 1.5527");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051364, 0.067291, 0.11154, 0.22994, 0.54649, 1.3921, 3.6502", \
                        "0.060065, 0.074119, 0.11381, 0.22991, 0.54655, 1.3921, 3.6503", \
                        "0.086546, 0.098521, 0.13384, 0.23705, 0.54661, 1.3921, 3.6502", \
                        "0.15674, 0.16641, 0.19534, 0.28513, 0.56100, 1.3922, 3.6502", \
                        "0.32296, 0.33393, 0.35791, 0.43043, 0.66931, 1.4158, 3.6500", \
                        "0.68791, 0.70232, 0.73822, 0.81018, 1.0020, 1.6501, 3.6816", \
                        "1.5308, 1.5419, 1.5771, 1.6781, 1.8744, 2.3990, 4.1709");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022321, 0.029501, 0.048727, 0.10021, 0.23766, 0.60527, 1.5857", \
                        "0.025201, 0.030929, 0.048865, 0.10021, 0.23781, 0.60490, 1.5861", \
                        "0.044160, 0.045387, 0.056281, 0.10089, 0.23778, 0.60489, 1.5862", \
                        "0.10810, 0.10676, 0.10287, 0.12165, 0.23925, 0.60490, 1.5862", \
                        "0.25918, 0.25595, 0.25159, 0.24014, 0.28499, 0.60676, 1.5857", \
                        "0.62414, 0.61688, 0.60124, 0.58390, 0.55320, 0.69721, 1.5864", \
                        "1.4723, 1.4643, 1.4437, 1.3964, 1.3468, 1.2682, 1.7503");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024098, 0.031663, 0.052368, 0.10849, 0.25914, 0.66174, 1.7372", \
                        "0.026840, 0.033460, 0.052760, 0.10761, 0.25749, 0.65981, 1.7350", \
                        "0.037777, 0.043758, 0.059251, 0.10902, 0.25536, 0.65597, 1.7306", \
                        "0.056660, 0.065988, 0.085067, 0.12585, 0.25801, 0.65028, 1.7214", \
                        "0.084766, 0.099155, 0.12897, 0.18499, 0.29538, 0.65355, 1.7066", \
                        "0.11813, 0.14223, 0.19158, 0.28066, 0.43227, 0.72967, 1.7062", \
                        "0.14620, 0.18383, 0.26664, 0.41627, 0.65736, 1.0467, 1.8532");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018027, 0.022800, 0.035690, 0.070320, 0.16300, 0.41068, 1.0722", \
                        "0.022714, 0.027208, 0.039655, 0.073872, 0.16631, 0.41377, 1.0753", \
                        "0.033973, 0.039061, 0.050660, 0.083218, 0.17441, 0.42135, 1.0825", \
                        "0.051480, 0.059326, 0.076366, 0.10937, 0.19588, 0.43993, 1.0997", \
                        "0.077824, 0.090190, 0.11612, 0.16621, 0.25578, 0.48838, 1.1419", \
                        "0.11571, 0.13530, 0.17644, 0.25311, 0.38844, 0.62326, 1.2510", \
                        "0.15971, 0.19290, 0.26134, 0.38436, 0.59197, 0.94050, 1.5522");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051519, 0.067366, 0.11143, 0.23005, 0.54651, 1.3921, 3.6502", \
                        "0.059898, 0.074107, 0.11392, 0.23003, 0.54658, 1.3921, 3.6502", \
                        "0.086120, 0.098185, 0.13346, 0.23706, 0.54660, 1.3922, 3.6503", \
                        "0.15629, 0.16588, 0.19469, 0.28471, 0.56101, 1.3921, 3.6503", \
                        "0.32231, 0.33339, 0.35740, 0.43011, 0.66913, 1.4158, 3.6504", \
                        "0.68723, 0.70167, 0.73762, 0.80969, 1.0016, 1.6499, 3.6816", \
                        "1.5303, 1.5413, 1.5765, 1.6774, 1.8739, 2.3984, 4.1707");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022381, 0.029464, 0.048774, 0.10025, 0.23778, 0.60491, 1.5860", \
                        "0.025444, 0.031204, 0.048946, 0.10025, 0.23768, 0.60522, 1.5857", \
                        "0.045021, 0.046025, 0.056576, 0.10093, 0.23783, 0.60504, 1.5857", \
                        "0.10872, 0.10758, 0.10372, 0.12193, 0.23928, 0.60494, 1.5859", \
                        "0.25991, 0.25676, 0.25217, 0.24102, 0.28530, 0.60673, 1.5861", \
                        "0.62472, 0.61748, 0.60178, 0.58451, 0.55413, 0.69733, 1.5861", \
                        "1.4729, 1.4649, 1.4443, 1.3970, 1.3475, 1.2691, 1.7500");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0037902, -0.0048567, -0.0077116, -0.015335, -0.035694, -0.090046, -0.23519", \
                        "-0.0037901, -0.0048589, -0.0077130, -0.015336, -0.035693, -0.090047, -0.23519", \
                        "-0.0037906, -0.0048591, -0.0077145, -0.015337, -0.035693, -0.090048, -0.23519", \
                        "-0.0037906, -0.0048595, -0.0077140, -0.015337, -0.035693, -0.090048, -0.23519", \
                        "-0.0037910, -0.0048596, -0.0077150, -0.015338, -0.035693, -0.090048, -0.23519", \
                        "-0.0037908, -0.0048603, -0.0077149, -0.015337, -0.035693, -0.090048, -0.23519", \
                        "-0.0037917, -0.0048607, -0.0077151, -0.015338, -0.035693, -0.090048, -0.23519");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0025101, 0.0014388, -0.0014150, -0.0090378, -0.029391, -0.083747, -0.22890", \
                        "0.0025103, 0.0014412, -0.0014135, -0.0090358, -0.029391, -0.083747, -0.22889", \
                        "0.0025113, 0.0014418, -0.0014127, -0.0090351, -0.029391, -0.083745, -0.22889", \
                        "0.0025114, 0.0014423, -0.0014123, -0.0090351, -0.029390, -0.083745, -0.22889", \
                        "0.0025107, 0.0014426, -0.0014126, -0.0090346, -0.029390, -0.083745, -0.22889", \
                        "0.0025120, 0.0014421, -0.0014120, -0.0090348, -0.029390, -0.083745, -0.22889", \
                        "0.0025117, 0.0014424, -0.0014121, -0.0090346, -0.029390, -0.083745, -0.22889");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&H";
                sdf_cond : "A == 1'b0 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024094, 0.031659, 0.052364, 0.10849, 0.25914, 0.66173, 1.7372", \
                        "0.026815, 0.033457, 0.052756, 0.10760, 0.25749, 0.65981, 1.7350", \
                        "0.037777, 0.043757, 0.059249, 0.10901, 0.25536, 0.65597, 1.7306", \
                        "0.056659, 0.065988, 0.085067, 0.12584, 0.25800, 0.65028, 1.7214", \
                        "0.084766, 0.099154, 0.12897, 0.18499, 0.29538, 0.65355, 1.7066", \
                        "0.11812, 0.14222, 0.19158, 0.28066, 0.43226, 0.72967, 1.7062", \
                        "0.14620, 0.18383, 0.26664, 0.41627, 0.65736, 1.0467, 1.8532");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018027, 0.022800, 0.035690, 0.070320, 0.16300, 0.41068, 1.0722", \
                        "0.022714, 0.027208, 0.039655, 0.073872, 0.16631, 0.41377, 1.0753", \
                        "0.033973, 0.039061, 0.050660, 0.083218, 0.17441, 0.42135, 1.0825", \
                        "0.051403, 0.059326, 0.076365, 0.10937, 0.19588, 0.43993, 1.0997", \
                        "0.077821, 0.090190, 0.11612, 0.16621, 0.25578, 0.48838, 1.1419", \
                        "0.11571, 0.13530, 0.17643, 0.25310, 0.38844, 0.62326, 1.2510", \
                        "0.15971, 0.19290, 0.26134, 0.38436, 0.59197, 0.94050, 1.5522");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051519, 0.067365, 0.11141, 0.23005, 0.54651, 1.3921, 3.6502", \
                        "0.059850, 0.074107, 0.11392, 0.23003, 0.54658, 1.3921, 3.6502", \
                        "0.086120, 0.098185, 0.13346, 0.23706, 0.54659, 1.3922, 3.6503", \
                        "0.15629, 0.16588, 0.19465, 0.28469, 0.56101, 1.3921, 3.6503", \
                        "0.32231, 0.33339, 0.35740, 0.43011, 0.66913, 1.4158, 3.6504", \
                        "0.68723, 0.70167, 0.73762, 0.80969, 1.0016, 1.6499, 3.6816", \
                        "1.5303, 1.5413, 1.5765, 1.6774, 1.8739, 2.3984, 4.1707");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022381, 0.029459, 0.048774, 0.10025, 0.23778, 0.60491, 1.5860", \
                        "0.025427, 0.031182, 0.048944, 0.10025, 0.23767, 0.60522, 1.5857", \
                        "0.044997, 0.046003, 0.056569, 0.10093, 0.23783, 0.60504, 1.5857", \
                        "0.10868, 0.10755, 0.10369, 0.12193, 0.23928, 0.60494, 1.5859", \
                        "0.25987, 0.25671, 0.25216, 0.24099, 0.28528, 0.60673, 1.5861", \
                        "0.62469, 0.61744, 0.60173, 0.58446, 0.55411, 0.69732, 1.5861", \
                        "1.4729, 1.4649, 1.4442, 1.3969, 1.3474, 1.2691, 1.7499");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A&H";
                sdf_cond : "A == 1'b1 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024098, 0.031663, 0.052368, 0.10849, 0.25914, 0.66174, 1.7372", \
                        "0.026840, 0.033460, 0.052760, 0.10761, 0.25749, 0.65981, 1.7350", \
                        "0.037713, 0.043758, 0.059251, 0.10902, 0.25536, 0.65597, 1.7306", \
                        "0.056660, 0.065988, 0.085066, 0.12585, 0.25801, 0.65026, 1.7214", \
                        "0.084758, 0.099155, 0.12897, 0.18498, 0.29538, 0.65355, 1.7066", \
                        "0.11813, 0.14223, 0.19158, 0.28066, 0.43227, 0.72967, 1.7062", \
                        "0.14619, 0.18383, 0.26664, 0.41627, 0.65736, 1.0467, 1.8532");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018020, 0.022793, 0.035683, 0.070313, 0.16300, 0.41067, 1.0722", \
                        "0.022706, 0.027203, 0.039648, 0.073866, 0.16630, 0.41376, 1.0753", \
                        "0.033967, 0.039057, 0.050654, 0.083212, 0.17441, 0.42134, 1.0825", \
                        "0.051480, 0.059318, 0.076366, 0.10936, 0.19588, 0.43992, 1.0997", \
                        "0.077824, 0.090189, 0.11604, 0.16621, 0.25578, 0.48837, 1.1419", \
                        "0.11570, 0.13529, 0.17644, 0.25311, 0.38844, 0.62325, 1.2510", \
                        "0.15970, 0.19289, 0.26133, 0.38435, 0.59197, 0.94050, 1.5522");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051508, 0.067366, 0.11143, 0.23005, 0.54651, 1.3921, 3.6502", \
                        "0.059898, 0.074093, 0.11391, 0.22993, 0.54656, 1.3921, 3.6502", \
                        "0.086117, 0.098169, 0.13346, 0.23706, 0.54660, 1.3921, 3.6503", \
                        "0.15628, 0.16587, 0.19469, 0.28471, 0.56101, 1.3920, 3.6503", \
                        "0.32230, 0.33337, 0.35739, 0.43010, 0.66912, 1.4158, 3.6504", \
                        "0.68721, 0.70166, 0.73760, 0.80968, 1.0016, 1.6499, 3.6816", \
                        "1.5302, 1.5413, 1.5764, 1.6774, 1.8739, 2.3984, 4.1707");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022381, 0.029464, 0.048772, 0.10025, 0.23778, 0.60491, 1.5860", \
                        "0.025444, 0.031204, 0.048946, 0.10025, 0.23768, 0.60522, 1.5857", \
                        "0.045021, 0.046025, 0.056576, 0.10091, 0.23783, 0.60504, 1.5857", \
                        "0.10872, 0.10758, 0.10372, 0.12193, 0.23928, 0.60494, 1.5859", \
                        "0.25991, 0.25676, 0.25217, 0.24102, 0.28530, 0.60673, 1.5861", \
                        "0.62472, 0.61748, 0.60178, 0.58451, 0.55413, 0.69733, 1.5861", \
                        "1.4729, 1.4649, 1.4443, 1.3970, 1.3475, 1.2691, 1.7500");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030208, 0.038209, 0.059478, 0.11608, 0.26701, 0.66970, 1.7453", \
                        "0.036453, 0.044309, 0.065383, 0.12189, 0.27274, 0.67552, 1.7510", \
                        "0.052979, 0.060214, 0.080369, 0.13599, 0.28635, 0.68895, 1.7644", \
                        "0.089224, 0.098931, 0.11874, 0.17140, 0.31917, 0.72039, 1.7953", \
                        "0.14814, 0.16607, 0.20143, 0.26074, 0.40104, 0.79597, 1.8679", \
                        "0.23911, 0.27043, 0.33439, 0.44398, 0.60682, 0.98317, 2.0411", \
                        "0.38008, 0.43170, 0.54014, 0.73470, 1.0335, 1.4545, 2.4675");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021376, 0.026312, 0.039406, 0.074224, 0.16701, 0.41472, 1.0763", \
                        "0.027172, 0.032101, 0.045186, 0.079991, 0.17278, 0.42044, 1.0819", \
                        "0.040465, 0.045748, 0.058852, 0.093516, 0.18614, 0.43374, 1.0952", \
                        "0.061688, 0.070544, 0.089089, 0.12532, 0.21753, 0.46474, 1.1259", \
                        "0.091198, 0.10575, 0.13632, 0.19261, 0.29114, 0.53707, 1.1973", \
                        "0.12755, 0.15172, 0.20224, 0.29457, 0.44733, 0.70684, 1.3637", \
                        "0.16078, 0.20066, 0.28394, 0.43585, 0.68634, 1.0776, 1.7545");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050330, 0.066991, 0.11140, 0.23005, 0.54654, 1.3922, 3.6504", \
                        "0.050498, 0.067042, 0.11140, 0.23005, 0.54658, 1.3921, 3.6504", \
                        "0.055416, 0.070325, 0.11221, 0.22987, 0.54652, 1.3921, 3.6503", \
                        "0.073591, 0.087045, 0.12454, 0.23298, 0.54660, 1.3920, 3.6502", \
                        "0.11495, 0.13059, 0.16619, 0.26444, 0.55287, 1.3922, 3.6505", \
                        "0.18435, 0.20951, 0.26143, 0.36236, 0.62418, 1.4021, 3.6503", \
                        "0.29792, 0.33911, 0.42402, 0.57749, 0.84889, 1.5529, 3.6612");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022299, 0.029481, 0.048764, 0.10024, 0.23775, 0.60510, 1.5861", \
                        "0.022545, 0.029497, 0.048775, 0.10024, 0.23771, 0.60521, 1.5861", \
                        "0.027064, 0.032893, 0.049911, 0.10028, 0.23781, 0.60521, 1.5860", \
                        "0.041661, 0.047730, 0.061883, 0.10471, 0.23783, 0.60495, 1.5861", \
                        "0.068586, 0.077618, 0.096912, 0.13595, 0.24837, 0.60523, 1.5859", \
                        "0.11750, 0.13091, 0.16034, 0.21607, 0.31969, 0.62429, 1.5863", \
                        "0.20570, 0.22787, 0.27419, 0.35905, 0.50730, 0.77941, 1.6150");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0022497, -0.0033200, -0.0061762, -0.013797, -0.034152, -0.088508, -0.23365", \
                        "-0.0022497, -0.0033195, -0.0061744, -0.013797, -0.034152, -0.088508, -0.23365", \
                        "-0.0022497, -0.0033193, -0.0061759, -0.013795, -0.034155, -0.088503, -0.23365", \
                        "-0.0022474, -0.0033189, -0.0061741, -0.013798, -0.034151, -0.088507, -0.23365", \
                        "-0.0022483, -0.0033180, -0.0061737, -0.013797, -0.034152, -0.088507, -0.23365", \
                        "-0.0022482, -0.0033189, -0.0061736, -0.013797, -0.034152, -0.088507, -0.23365", \
                        "-0.0022487, -0.0033189, -0.0061738, -0.013797, -0.034152, -0.088507, -0.23365");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00098854, -0.000083309, -0.0029348, -0.010558, -0.030913, -0.085252, -0.23043", \
                        "0.00098590, -0.000080461, -0.0029351, -0.010558, -0.030908, -0.085269, -0.23041", \
                        "0.00098838, -0.000080573, -0.0029337, -0.010557, -0.030912, -0.085268, -0.23042", \
                        "0.00098862, -0.000081485, -0.0029353, -0.010558, -0.030913, -0.085270, -0.23042", \
                        "0.00098826, -0.000080813, -0.0029354, -0.010558, -0.030913, -0.085268, -0.23042", \
                        "0.00098749, -0.000079997, -0.0029351, -0.010558, -0.030913, -0.085268, -0.23042", \
                        "0.00098834, -0.000080749, -0.0029353, -0.010558, -0.030913, -0.085268, -0.23042");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&CIN";
                sdf_cond : "A == 1'b0 && CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030208, 0.038209, 0.059478, 0.11608, 0.26701, 0.66970, 1.7453", \
                        "0.036453, 0.044309, 0.065383, 0.12189, 0.27274, 0.67552, 1.7510", \
                        "0.052979, 0.060214, 0.080369, 0.13599, 0.28635, 0.68895, 1.7644", \
                        "0.089224, 0.098931, 0.11874, 0.17140, 0.31917, 0.72039, 1.7953", \
                        "0.14814, 0.16607, 0.20143, 0.26074, 0.40104, 0.79597, 1.8679", \
                        "0.23911, 0.27043, 0.33439, 0.44398, 0.60682, 0.98317, 2.0411", \
                        "0.38008, 0.43170, 0.54014, 0.73470, 1.0335, 1.4545, 2.4675");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021376, 0.026312, 0.039406, 0.074224, 0.16701, 0.41472, 1.0763", \
                        "0.027172, 0.032101, 0.045186, 0.079991, 0.17278, 0.42044, 1.0819", \
                        "0.040465, 0.045748, 0.058852, 0.093516, 0.18614, 0.43374, 1.0952", \
                        "0.061688, 0.070544, 0.089089, 0.12532, 0.21753, 0.46474, 1.1259", \
                        "0.091198, 0.10575, 0.13632, 0.19261, 0.29114, 0.53707, 1.1973", \
                        "0.12755, 0.15172, 0.20224, 0.29457, 0.44733, 0.70684, 1.3637", \
                        "0.16078, 0.20066, 0.28394, 0.43585, 0.68634, 1.0776, 1.7545");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050330, 0.066968, 0.11120, 0.22986, 0.54654, 1.3921, 3.6504", \
                        "0.050386, 0.066991, 0.11140, 0.22981, 0.54658, 1.3921, 3.6504", \
                        "0.055416, 0.070142, 0.11216, 0.22987, 0.54648, 1.3921, 3.6503", \
                        "0.073591, 0.087045, 0.12440, 0.23280, 0.54660, 1.3920, 3.6502", \
                        "0.11495, 0.13059, 0.16618, 0.26435, 0.55287, 1.3921, 3.6504", \
                        "0.18435, 0.20951, 0.26143, 0.36236, 0.62418, 1.4020, 3.6500", \
                        "0.29792, 0.33911, 0.42402, 0.57749, 0.84889, 1.5528, 3.6612");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022299, 0.029472, 0.048756, 0.10024, 0.23775, 0.60510, 1.5857", \
                        "0.022452, 0.029497, 0.048775, 0.10020, 0.23771, 0.60521, 1.5861", \
                        "0.026747, 0.032709, 0.049812, 0.10028, 0.23781, 0.60521, 1.5856", \
                        "0.041432, 0.047422, 0.061597, 0.10456, 0.23782, 0.60491, 1.5861", \
                        "0.068129, 0.077143, 0.096477, 0.13522, 0.24807, 0.60523, 1.5856", \
                        "0.11702, 0.13055, 0.15988, 0.21566, 0.31936, 0.62417, 1.5861", \
                        "0.20524, 0.22726, 0.27363, 0.35856, 0.50684, 0.77906, 1.6149");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!CIN";
                sdf_cond : "A == 1'b1 && CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029564, 0.037519, 0.058725, 0.11526, 0.26612, 0.66888, 1.7443", \
                        "0.035927, 0.043714, 0.064715, 0.12112, 0.27192, 0.67464, 1.7501", \
                        "0.052379, 0.059675, 0.079772, 0.13531, 0.28559, 0.68811, 1.7634", \
                        "0.088275, 0.097971, 0.11813, 0.17079, 0.31848, 0.71961, 1.7944", \
                        "0.14696, 0.16477, 0.20038, 0.26009, 0.40041, 0.79530, 1.8671", \
                        "0.23744, 0.26886, 0.33296, 0.44292, 0.60615, 0.98252, 2.0404", \
                        "0.37812, 0.42976, 0.53842, 0.73323, 1.0324, 1.4539, 2.4668");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020584, 0.025502, 0.038565, 0.073348, 0.16613, 0.41384, 1.0753", \
                        "0.026421, 0.031322, 0.044374, 0.079139, 0.17190, 0.41956, 1.0811", \
                        "0.039628, 0.044960, 0.058064, 0.092692, 0.18530, 0.43290, 1.0944", \
                        "0.060695, 0.069587, 0.088221, 0.12452, 0.21669, 0.46387, 1.1250", \
                        "0.089947, 0.10476, 0.13535, 0.19166, 0.29033, 0.53626, 1.1964", \
                        "0.12623, 0.15047, 0.20105, 0.29352, 0.44644, 0.70603, 1.3629", \
                        "0.15935, 0.19929, 0.28268, 0.43468, 0.68528, 1.0766, 1.7537");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050190, 0.066991, 0.11140, 0.23005, 0.54652, 1.3922, 3.6502", \
                        "0.050498, 0.067042, 0.11135, 0.23005, 0.54647, 1.3921, 3.6501", \
                        "0.055371, 0.070325, 0.11221, 0.22981, 0.54652, 1.3921, 3.6502", \
                        "0.073331, 0.087035, 0.12454, 0.23298, 0.54659, 1.3920, 3.6502", \
                        "0.11454, 0.13022, 0.16619, 0.26444, 0.55282, 1.3922, 3.6505", \
                        "0.18419, 0.20919, 0.26117, 0.36181, 0.62418, 1.4021, 3.6503", \
                        "0.29754, 0.33884, 0.42372, 0.57720, 0.84871, 1.5529, 3.6612");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022297, 0.029481, 0.048764, 0.10022, 0.23773, 0.60504, 1.5861", \
                        "0.022545, 0.029475, 0.048763, 0.10024, 0.23768, 0.60508, 1.5860", \
                        "0.027064, 0.032893, 0.049911, 0.10027, 0.23777, 0.60499, 1.5860", \
                        "0.041661, 0.047730, 0.061883, 0.10471, 0.23783, 0.60495, 1.5860", \
                        "0.068586, 0.077618, 0.096912, 0.13595, 0.24837, 0.60516, 1.5859", \
                        "0.11750, 0.13091, 0.16034, 0.21607, 0.31969, 0.62429, 1.5863", \
                        "0.20570, 0.22787, 0.27419, 0.35905, 0.50730, 0.77941, 1.6150");
                }
            }
        }
    }
}
