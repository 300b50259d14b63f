/* gatelabs standard cells at tt_125C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__tt_125C_1v80") {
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.55570;
        leakage_power () {
            value : 0.58391;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.84232;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.40926;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.38733;
            when : "CIN&H";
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
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0082197;
            rise_capacitance : 0.0049312;
            fall_capacitance : 0.011508;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010283;
            rise_capacitance : 0.0010288;
            fall_capacitance : 0.0010277;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00057589;
            rise_capacitance : 0.00057576;
            fall_capacitance : 0.00057602;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.066898;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18421, 0.20328, 0.25203, 0.37505, 0.68639, 1.4975, 3.6512", \
                        "0.18795, 0.20702, 0.25573, 0.37874, 0.69015, 1.5012, 3.6550", \
                        "0.19711, 0.21611, 0.26464, 0.38736, 0.69886, 1.5103, 3.6642", \
                        "0.21938, 0.23810, 0.28587, 0.40755, 0.71924, 1.5318, 3.6865", \
                        "0.27725, 0.29571, 0.34278, 0.46285, 0.77388, 1.5882, 3.7447", \
                        "0.41671, 0.43686, 0.48448, 0.59618, 0.90848, 1.7248, 3.8843", \
                        "0.77791, 0.80554, 0.87164, 1.0175, 1.3077, 2.0358, 4.2048");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15196, 0.16454, 0.19509, 0.26731, 0.43721, 0.83766, 1.7750", \
                        "0.15581, 0.16839, 0.19901, 0.27120, 0.44111, 0.84148, 1.7790", \
                        "0.16634, 0.17888, 0.20950, 0.28175, 0.45170, 0.85215, 1.7896", \
                        "0.19313, 0.20562, 0.23623, 0.30863, 0.47879, 0.87939, 1.8168", \
                        "0.24878, 0.26121, 0.29177, 0.36451, 0.53527, 0.93624, 1.8743", \
                        "0.33972, 0.35210, 0.38270, 0.45614, 0.63064, 1.0350, 1.9760", \
                        "0.50518, 0.51766, 0.54815, 0.62052, 0.79290, 1.2033, 2.1572");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.082768, 0.10039, 0.14733, 0.27328, 0.61264, 1.5207, 3.9471", \
                        "0.082743, 0.10039, 0.14724, 0.27348, 0.61254, 1.5208, 3.9471", \
                        "0.082757, 0.10032, 0.14729, 0.27322, 0.61253, 1.5208, 3.9471", \
                        "0.082763, 0.10030, 0.14710, 0.27345, 0.61268, 1.5207, 3.9472", \
                        "0.083840, 0.10085, 0.14750, 0.27354, 0.61269, 1.5208, 3.9472", \
                        "0.096287, 0.11417, 0.15530, 0.27630, 0.61268, 1.5209, 3.9472", \
                        "0.12120, 0.14480, 0.20106, 0.32588, 0.61941, 1.5210, 3.9474");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065077, 0.076441, 0.10505, 0.17367, 0.33032, 0.68809, 1.5369", \
                        "0.065232, 0.076526, 0.10520, 0.17383, 0.33039, 0.68814, 1.5369", \
                        "0.065607, 0.077049, 0.10562, 0.17398, 0.33046, 0.68821, 1.5370", \
                        "0.069338, 0.080131, 0.10695, 0.17365, 0.33023, 0.68807, 1.5369", \
                        "0.083033, 0.093655, 0.11965, 0.18038, 0.33051, 0.68816, 1.5369", \
                        "0.11447, 0.12540, 0.15122, 0.20902, 0.34792, 0.69126, 1.5387", \
                        "0.17467, 0.18891, 0.22055, 0.28304, 0.41079, 0.72992, 1.5509");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028473, 0.031318, 0.039002, 0.060834, 0.11576, 0.25834, 0.63568", \
                        "0.028588, 0.031410, 0.038847, 0.060646, 0.11561, 0.25809, 0.63553", \
                        "0.029501, 0.032265, 0.039452, 0.060589, 0.11556, 0.25818, 0.63560", \
                        "0.032925, 0.035622, 0.042668, 0.061712, 0.11674, 0.25963, 0.63723", \
                        "0.042202, 0.045025, 0.052239, 0.070733, 0.12262, 0.26591, 0.64394", \
                        "0.062674, 0.065976, 0.074284, 0.094387, 0.14369, 0.28345, 0.66225", \
                        "0.10740, 0.11138, 0.12123, 0.14495, 0.19992, 0.33118, 0.70548");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023078, 0.021829, 0.018392, 0.0089522, -0.016631, -0.085279, -0.26881", \
                        "0.022857, 0.021603, 0.018171, 0.0087310, -0.016888, -0.085496, -0.26903", \
                        "0.022614, 0.021341, 0.017922, 0.0084795, -0.017110, -0.085726, -0.26928", \
                        "0.022457, 0.021197, 0.017763, 0.0083586, -0.017215, -0.085835, -0.26937", \
                        "0.022924, 0.021631, 0.018153, 0.0087324, -0.016791, -0.085371, -0.26889", \
                        "0.024870, 0.023535, 0.020005, 0.010553, -0.014950, -0.083523, -0.26700", \
                        "0.030412, 0.029040, 0.025417, 0.015851, -0.0097050, -0.078240, -0.26169");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!H";
                sdf_cond : "H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18421, 0.20328, 0.25203, 0.37505, 0.68639, 1.4975, 3.6512", \
                        "0.18795, 0.20702, 0.25573, 0.37874, 0.69015, 1.5012, 3.6550", \
                        "0.19711, 0.21611, 0.26464, 0.38736, 0.69886, 1.5103, 3.6642", \
                        "0.21938, 0.23810, 0.28587, 0.40755, 0.71924, 1.5318, 3.6865", \
                        "0.27725, 0.29571, 0.34278, 0.46285, 0.77388, 1.5882, 3.7447", \
                        "0.40348, 0.42340, 0.47304, 0.59618, 0.90848, 1.7248, 3.8843", \
                        "0.66323, 0.68545, 0.74025, 0.87385, 1.2041, 2.0358, 4.2048");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15196, 0.16454, 0.19509, 0.26731, 0.43721, 0.83766, 1.7750", \
                        "0.15581, 0.16839, 0.19901, 0.27120, 0.44111, 0.84148, 1.7790", \
                        "0.16634, 0.17888, 0.20950, 0.28175, 0.45170, 0.85215, 1.7896", \
                        "0.19313, 0.20562, 0.23623, 0.30863, 0.47879, 0.87939, 1.8168", \
                        "0.24878, 0.26121, 0.29177, 0.36451, 0.53527, 0.93624, 1.8743", \
                        "0.33972, 0.35210, 0.38270, 0.45614, 0.63064, 1.0350, 1.9760", \
                        "0.50518, 0.51766, 0.54815, 0.62052, 0.79290, 1.2033, 2.1572");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.082768, 0.10039, 0.14733, 0.27328, 0.61264, 1.5207, 3.9471", \
                        "0.082743, 0.10039, 0.14724, 0.27348, 0.61254, 1.5208, 3.9471", \
                        "0.082757, 0.10032, 0.14729, 0.27322, 0.61253, 1.5208, 3.9471", \
                        "0.082763, 0.10030, 0.14710, 0.27345, 0.61268, 1.5207, 3.9472", \
                        "0.083840, 0.10085, 0.14750, 0.27354, 0.61269, 1.5208, 3.9472", \
                        "0.089344, 0.10681, 0.15224, 0.27630, 0.61268, 1.5209, 3.9472", \
                        "0.095497, 0.11341, 0.15954, 0.28433, 0.61941, 1.5210, 3.9474");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065077, 0.076441, 0.10505, 0.17361, 0.33021, 0.68809, 1.5367", \
                        "0.065076, 0.076398, 0.10506, 0.17358, 0.33023, 0.68802, 1.5369", \
                        "0.065075, 0.076415, 0.10507, 0.17360, 0.33024, 0.68809, 1.5369", \
                        "0.065181, 0.076498, 0.10514, 0.17365, 0.33023, 0.68807, 1.5369", \
                        "0.067389, 0.078387, 0.10637, 0.17419, 0.33051, 0.68816, 1.5369", \
                        "0.071699, 0.082113, 0.10943, 0.17756, 0.33534, 0.69126, 1.5387", \
                        "0.080757, 0.090143, 0.11496, 0.17913, 0.33503, 0.70001, 1.5509");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "H";
                sdf_cond : "H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.098512, 0.11300, 0.15051, 0.24679, 0.49689, 1.1587, 2.9227", \
                        "0.10435, 0.11874, 0.15604, 0.25216, 0.50239, 1.1644, 2.9284", \
                        "0.11857, 0.13272, 0.16967, 0.26555, 0.51600, 1.1783, 2.9427", \
                        "0.15416, 0.16796, 0.20429, 0.29964, 0.55027, 1.2133, 2.9782", \
                        "0.24031, 0.25431, 0.29047, 0.38524, 0.63557, 1.2991, 3.0647", \
                        "0.41671, 0.43686, 0.48448, 0.58757, 0.83907, 1.5030, 3.2694", \
                        "0.77791, 0.80554, 0.87164, 1.0175, 1.3077, 1.9776, 3.7458");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.086241, 0.098525, 0.12863, 0.20057, 0.37064, 0.77146, 1.7093", \
                        "0.081852, 0.094245, 0.12455, 0.19668, 0.36689, 0.76782, 1.7057", \
                        "0.076744, 0.089263, 0.11985, 0.19225, 0.36275, 0.76385, 1.7019", \
                        "0.074019, 0.086877, 0.11698, 0.18898, 0.35935, 0.76044, 1.6982", \
                        "0.066411, 0.081018, 0.11478, 0.19003, 0.35886, 0.75862, 1.6959", \
                        "0.039122, 0.057286, 0.098771, 0.18484, 0.36666, 0.76677, 1.7019", \
                        "-0.049925, -0.025329, 0.031039, 0.14537, 0.36244, 0.79784, 1.7415");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065637, 0.082469, 0.12819, 0.24962, 0.57452, 1.4427, 3.7614", \
                        "0.065539, 0.082515, 0.12817, 0.24959, 0.57453, 1.4428, 3.7615", \
                        "0.065729, 0.082648, 0.12819, 0.24954, 0.57445, 1.4427, 3.7616", \
                        "0.065907, 0.082772, 0.12807, 0.24965, 0.57450, 1.4428, 3.7614", \
                        "0.072594, 0.087386, 0.12928, 0.24972, 0.57460, 1.4428, 3.7616", \
                        "0.096287, 0.11417, 0.15530, 0.26048, 0.57465, 1.4429, 3.7614", \
                        "0.12120, 0.14480, 0.20106, 0.32588, 0.60626, 1.4429, 3.7616");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064530, 0.076028, 0.10491, 0.17367, 0.33032, 0.68809, 1.5369", \
                        "0.065232, 0.076526, 0.10520, 0.17383, 0.33039, 0.68814, 1.5369", \
                        "0.065607, 0.077049, 0.10562, 0.17398, 0.33046, 0.68821, 1.5370", \
                        "0.069338, 0.080131, 0.10695, 0.17324, 0.33011, 0.68803, 1.5368", \
                        "0.083033, 0.093655, 0.11965, 0.18038, 0.32895, 0.68654, 1.5361", \
                        "0.11447, 0.12540, 0.15122, 0.20902, 0.34792, 0.68697, 1.5334", \
                        "0.17467, 0.18891, 0.22055, 0.28304, 0.41079, 0.72992, 1.5380");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16169, 0.18058, 0.22860, 0.34931, 0.65741, 1.4665, 3.6194", \
                        "0.16607, 0.18493, 0.23288, 0.35356, 0.66173, 1.4709, 3.6239", \
                        "0.17793, 0.19666, 0.24432, 0.36475, 0.67319, 1.4828, 3.6360", \
                        "0.21077, 0.22916, 0.27608, 0.39565, 0.70443, 1.5152, 3.6692", \
                        "0.29363, 0.31172, 0.35789, 0.47608, 0.78405, 1.5958, 3.7513", \
                        "0.47500, 0.49427, 0.54227, 0.66212, 0.97039, 1.7825, 3.9395", \
                        "0.85763, 0.87920, 0.93241, 1.0625, 1.3852, 2.2074, 4.3696");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10131, 0.11356, 0.14363, 0.21536, 0.38508, 0.78555, 1.7232", \
                        "0.10605, 0.11832, 0.14843, 0.22019, 0.38998, 0.79040, 1.7281", \
                        "0.11946, 0.13183, 0.16206, 0.23402, 0.40389, 0.80431, 1.7418", \
                        "0.15770, 0.17012, 0.20060, 0.27301, 0.44343, 0.84413, 1.7818", \
                        "0.25523, 0.26750, 0.29792, 0.37068, 0.54198, 0.94394, 1.8827", \
                        "0.46806, 0.48444, 0.52116, 0.59740, 0.76954, 1.1733, 2.1149", \
                        "0.89421, 0.91715, 0.96982, 1.0783, 1.2811, 1.6898, 2.6359");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.082667, 0.10039, 0.14731, 0.27344, 0.61258, 1.5207, 3.9472", \
                        "0.082735, 0.10039, 0.14728, 0.27347, 0.61258, 1.5208, 3.9471", \
                        "0.082673, 0.10033, 0.14727, 0.27342, 0.61252, 1.5208, 3.9472", \
                        "0.082806, 0.10028, 0.14720, 0.27346, 0.61261, 1.5208, 3.9472", \
                        "0.083109, 0.10046, 0.14729, 0.27358, 0.61273, 1.5208, 3.9472", \
                        "0.086524, 0.10386, 0.14988, 0.27431, 0.61279, 1.5209, 3.9472", \
                        "0.091178, 0.10895, 0.15483, 0.27953, 0.61509, 1.5210, 3.9474");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064926, 0.076358, 0.10512, 0.17372, 0.33031, 0.68811, 1.5368", \
                        "0.064945, 0.076358, 0.10515, 0.17372, 0.33033, 0.68811, 1.5369", \
                        "0.064961, 0.076431, 0.10518, 0.17377, 0.33037, 0.68810, 1.5370", \
                        "0.065503, 0.076945, 0.10561, 0.17404, 0.33050, 0.68817, 1.5370", \
                        "0.073135, 0.082828, 0.10897, 0.17578, 0.33138, 0.68873, 1.5374", \
                        "0.11277, 0.12141, 0.14251, 0.19450, 0.33666, 0.69102, 1.5388", \
                        "0.18013, 0.19262, 0.22114, 0.28046, 0.39896, 0.70589, 1.5443");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026857, 0.030144, 0.038593, 0.059902, 0.11414, 0.25628, 0.63349", \
                        "0.027006, 0.030287, 0.038723, 0.060025, 0.11429, 0.25643, 0.63367", \
                        "0.027769, 0.031017, 0.039392, 0.060642, 0.11496, 0.25721, 0.63450", \
                        "0.030840, 0.034018, 0.042224, 0.063299, 0.11771, 0.26021, 0.63769", \
                        "0.039949, 0.043069, 0.051126, 0.071923, 0.12621, 0.26897, 0.64679", \
                        "0.060768, 0.064008, 0.072268, 0.093294, 0.14758, 0.29039, 0.66867", \
                        "0.10526, 0.10875, 0.11759, 0.13976, 0.19583, 0.34018, 0.71938");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013370, 0.012081, 0.0085870, -0.00092070, -0.026546, -0.095197, -0.27874", \
                        "0.013355, 0.012072, 0.0085788, -0.00092185, -0.026538, -0.095189, -0.27873", \
                        "0.013425, 0.012141, 0.0086580, -0.00082008, -0.026420, -0.095055, -0.27859", \
                        "0.013873, 0.012576, 0.0090900, -0.00035526, -0.025914, -0.094527, -0.27805", \
                        "0.015668, 0.014316, 0.010724, 0.0011850, -0.024393, -0.092991, -0.27650", \
                        "0.020764, 0.019346, 0.015591, 0.0057266, -0.020174, -0.088966, -0.27261", \
                        "0.032385, 0.031006, 0.027283, 0.017315, -0.0091495, -0.078773, -0.26299");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN";
                sdf_cond : "CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10463, 0.11936, 0.15718, 0.25356, 0.50349, 1.1652, 2.9290", \
                        "0.10917, 0.12382, 0.16150, 0.25786, 0.50799, 1.1698, 2.9338", \
                        "0.12070, 0.13509, 0.17242, 0.26871, 0.51938, 1.1817, 2.9460", \
                        "0.14850, 0.16254, 0.19923, 0.29514, 0.54626, 1.2095, 2.9743", \
                        "0.20465, 0.21893, 0.25581, 0.35149, 0.60282, 1.2669, 3.0326", \
                        "0.31095, 0.32652, 0.36604, 0.46627, 0.72232, 1.3898, 3.1579", \
                        "0.52126, 0.53914, 0.58358, 0.69313, 0.96642, 1.6542, 3.4349");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10131, 0.11356, 0.14363, 0.21536, 0.38508, 0.78555, 1.7232", \
                        "0.10605, 0.11832, 0.14843, 0.22019, 0.38998, 0.79040, 1.7281", \
                        "0.11946, 0.13183, 0.16206, 0.23402, 0.40389, 0.80431, 1.7418", \
                        "0.15770, 0.17012, 0.20060, 0.27301, 0.44343, 0.84413, 1.7818", \
                        "0.25523, 0.26750, 0.29792, 0.37068, 0.54198, 0.94394, 1.8827", \
                        "0.46806, 0.48444, 0.52116, 0.59740, 0.76954, 1.1733, 2.1149", \
                        "0.89421, 0.91715, 0.96982, 1.0783, 1.2811, 1.6898, 2.6359");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065998, 0.082902, 0.12822, 0.24959, 0.57460, 1.4428, 3.7616", \
                        "0.065964, 0.082924, 0.12829, 0.24973, 0.57461, 1.4428, 3.7614", \
                        "0.065968, 0.082761, 0.12819, 0.24959, 0.57449, 1.4427, 3.7616", \
                        "0.066037, 0.082894, 0.12821, 0.24965, 0.57454, 1.4428, 3.7616", \
                        "0.068721, 0.084967, 0.12936, 0.24955, 0.57463, 1.4427, 3.7616", \
                        "0.073684, 0.089727, 0.13365, 0.25345, 0.57569, 1.4428, 3.7617", \
                        "0.080242, 0.096047, 0.13947, 0.25941, 0.58324, 1.4455, 3.7617");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064926, 0.076358, 0.10512, 0.17372, 0.33031, 0.68811, 1.5368", \
                        "0.064945, 0.076358, 0.10515, 0.17372, 0.33033, 0.68811, 1.5369", \
                        "0.064961, 0.076431, 0.10518, 0.17377, 0.33037, 0.68810, 1.5370", \
                        "0.065503, 0.076945, 0.10561, 0.17404, 0.33050, 0.68817, 1.5370", \
                        "0.073135, 0.082828, 0.10897, 0.17578, 0.33138, 0.68873, 1.5374", \
                        "0.11277, 0.12141, 0.14251, 0.19450, 0.33666, 0.69102, 1.5388", \
                        "0.18013, 0.19262, 0.22114, 0.28046, 0.39868, 0.70589, 1.5443");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "CIN";
                sdf_cond : "CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16169, 0.18058, 0.22860, 0.34931, 0.65741, 1.4665, 3.6194", \
                        "0.16607, 0.18493, 0.23288, 0.35356, 0.66173, 1.4709, 3.6239", \
                        "0.17793, 0.19666, 0.24432, 0.36475, 0.67319, 1.4828, 3.6360", \
                        "0.21077, 0.22916, 0.27608, 0.39565, 0.70443, 1.5152, 3.6692", \
                        "0.29363, 0.31172, 0.35789, 0.47608, 0.78405, 1.5958, 3.7513", \
                        "0.47500, 0.49427, 0.54227, 0.66212, 0.97039, 1.7825, 3.9395", \
                        "0.85763, 0.87920, 0.93241, 1.0625, 1.3852, 2.2074, 4.3696");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096080, 0.10824, 0.13817, 0.20979, 0.37953, 0.77997, 1.7175", \
                        "0.10113, 0.11332, 0.14326, 0.21492, 0.38467, 0.78520, 1.7229", \
                        "0.11527, 0.12756, 0.15769, 0.22953, 0.39938, 0.79988, 1.7375", \
                        "0.15472, 0.16701, 0.19736, 0.26966, 0.44003, 0.84088, 1.7785", \
                        "0.25310, 0.26529, 0.29545, 0.36800, 0.53920, 0.94110, 1.8799", \
                        "0.46597, 0.48226, 0.51899, 0.59508, 0.76705, 1.1707, 2.1122", \
                        "0.89160, 0.91459, 0.96729, 1.0758, 1.2786, 1.6871, 2.6330");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.082667, 0.10039, 0.14731, 0.27344, 0.61258, 1.5207, 3.9472", \
                        "0.082735, 0.10039, 0.14728, 0.27347, 0.61258, 1.5208, 3.9471", \
                        "0.082673, 0.10033, 0.14727, 0.27342, 0.61252, 1.5208, 3.9472", \
                        "0.082806, 0.10028, 0.14720, 0.27346, 0.61261, 1.5208, 3.9472", \
                        "0.083109, 0.10046, 0.14729, 0.27358, 0.61273, 1.5208, 3.9472", \
                        "0.086524, 0.10386, 0.14988, 0.27431, 0.61279, 1.5209, 3.9472", \
                        "0.091178, 0.10895, 0.15483, 0.27953, 0.61509, 1.5210, 3.9474");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.063561, 0.075266, 0.10441, 0.17336, 0.33011, 0.68792, 1.5365", \
                        "0.063593, 0.075296, 0.10440, 0.17336, 0.33010, 0.68795, 1.5368", \
                        "0.063687, 0.075327, 0.10443, 0.17338, 0.33014, 0.68795, 1.5368", \
                        "0.064346, 0.075897, 0.10487, 0.17364, 0.33027, 0.68805, 1.5370", \
                        "0.072673, 0.082256, 0.10832, 0.17531, 0.33114, 0.68852, 1.5373", \
                        "0.11271, 0.12129, 0.14243, 0.19443, 0.33651, 0.69089, 1.5387", \
                        "0.17987, 0.19239, 0.22100, 0.28039, 0.39896, 0.70587, 1.5441");
                }
            }
        }
    }
}
