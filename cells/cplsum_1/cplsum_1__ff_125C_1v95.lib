/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ff_125C_1v95") {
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 3.3493;
        leakage_power () {
            value : 2.9111;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 4.4572;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 3.2293;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 2.7996;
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
            capacitance : 0.0091224;
            rise_capacitance : 0.0055287;
            fall_capacitance : 0.012716;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010792;
            rise_capacitance : 0.0010793;
            fall_capacitance : 0.0010791;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0010286;
            rise_capacitance : 0.0010285;
            fall_capacitance : 0.0010287;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.087712;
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
                    values ("0.13564, 0.14844, 0.18173, 0.26734, 0.48746, 1.0652, 2.6024", \
                        "0.13894, 0.15171, 0.18495, 0.27055, 0.49077, 1.0686, 2.6057", \
                        "0.14677, 0.15947, 0.19247, 0.27778, 0.49821, 1.0764, 2.6138", \
                        "0.16679, 0.17918, 0.21152, 0.29584, 0.51626, 1.0954, 2.6334", \
                        "0.21529, 0.22777, 0.26012, 0.34343, 0.56261, 1.1422, 2.6811", \
                        "0.36716, 0.38225, 0.41913, 0.50281, 0.68723, 1.2510, 2.7912", \
                        "0.70636, 0.72618, 0.77447, 0.88486, 1.1189, 1.6125, 3.0410");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10746, 0.11432, 0.13131, 0.17232, 0.27135, 0.50902, 1.0739", \
                        "0.11062, 0.11749, 0.13450, 0.17554, 0.27458, 0.51220, 1.0771", \
                        "0.11995, 0.12684, 0.14384, 0.18494, 0.28401, 0.52165, 1.0865", \
                        "0.14384, 0.15067, 0.16768, 0.20885, 0.30807, 0.54575, 1.1106", \
                        "0.18878, 0.19560, 0.21258, 0.25413, 0.35378, 0.59181, 1.1572", \
                        "0.27378, 0.28073, 0.29785, 0.33901, 0.43866, 0.67916, 1.2466", \
                        "0.44481, 0.45252, 0.47067, 0.51234, 0.61097, 0.84988, 1.4222");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071971, 0.085481, 0.12144, 0.21790, 0.47758, 1.1723, 3.0278", \
                        "0.072034, 0.085476, 0.12128, 0.21801, 0.47774, 1.1723, 3.0278", \
                        "0.072029, 0.085478, 0.12135, 0.21797, 0.47763, 1.1722, 3.0280", \
                        "0.072138, 0.085472, 0.12139, 0.21824, 0.47781, 1.1722, 3.0279", \
                        "0.074413, 0.087559, 0.12299, 0.21848, 0.47780, 1.1723, 3.0280", \
                        "0.092608, 0.10746, 0.14373, 0.22666, 0.47929, 1.1724, 3.0280", \
                        "0.11451, 0.13251, 0.17795, 0.28465, 0.51351, 1.1762, 3.0283");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042668, 0.048947, 0.065280, 0.10598, 0.20303, 0.43344, 1.0010", \
                        "0.042663, 0.048944, 0.065249, 0.10608, 0.20311, 0.43345, 1.0010", \
                        "0.043174, 0.049671, 0.065797, 0.10633, 0.20325, 0.43355, 1.0010", \
                        "0.049416, 0.055638, 0.071407, 0.10897, 0.20328, 0.43360, 1.0010", \
                        "0.066924, 0.073219, 0.088308, 0.12358, 0.21002, 0.43402, 1.0013", \
                        "0.10192, 0.10986, 0.12845, 0.16644, 0.24460, 0.44939, 1.0030", \
                        "0.16438, 0.17599, 0.20261, 0.25615, 0.34966, 0.52914, 1.0340");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034753, 0.038116, 0.046912, 0.070245, 0.13429, 0.30213, 0.74842", \
                        "0.035182, 0.038469, 0.047163, 0.070130, 0.13415, 0.30204, 0.74833", \
                        "0.037382, 0.040595, 0.049108, 0.071461, 0.13462, 0.30263, 0.74899", \
                        "0.044480, 0.047607, 0.055900, 0.077908, 0.13779, 0.30613, 0.75273", \
                        "0.062056, 0.065420, 0.074057, 0.096163, 0.15423, 0.31729, 0.76423", \
                        "0.10231, 0.10612, 0.11583, 0.13992, 0.19929, 0.35342, 0.79303", \
                        "0.19273, 0.19728, 0.20872, 0.23637, 0.30204, 0.46031, 0.87033");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029555, 0.028009, 0.023834, 0.012569, -0.017610, -0.098231, -0.31357", \
                        "0.029281, 0.027740, 0.023573, 0.012313, -0.017860, -0.098475, -0.31385", \
                        "0.029162, 0.027621, 0.023472, 0.012211, -0.017939, -0.098544, -0.31390", \
                        "0.029740, 0.028183, 0.024040, 0.012832, -0.017306, -0.097925, -0.31330", \
                        "0.032439, 0.030848, 0.026642, 0.015419, -0.014694, -0.095310, -0.31066", \
                        "0.040104, 0.038463, 0.034155, 0.022817, -0.0073225, -0.087905, -0.30328", \
                        "0.084088, 0.080057, 0.070522, 0.049888, 0.011670, -0.069018, -0.28443");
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
                    values ("0.13564, 0.14844, 0.18173, 0.26734, 0.48746, 1.0652, 2.6024", \
                        "0.13894, 0.15171, 0.18495, 0.27055, 0.49077, 1.0686, 2.6057", \
                        "0.14677, 0.15947, 0.19247, 0.27778, 0.49821, 1.0764, 2.6138", \
                        "0.16679, 0.17918, 0.21152, 0.29584, 0.51626, 1.0954, 2.6334", \
                        "0.21529, 0.22777, 0.26012, 0.34343, 0.56261, 1.1422, 2.6811", \
                        "0.31579, 0.32913, 0.36311, 0.44919, 0.67046, 1.2510, 2.7912", \
                        "0.51771, 0.53262, 0.57006, 0.66300, 0.89667, 1.4921, 3.0410");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10746, 0.11432, 0.13131, 0.17232, 0.27135, 0.50902, 1.0739", \
                        "0.11062, 0.11749, 0.13450, 0.17554, 0.27458, 0.51220, 1.0771", \
                        "0.11995, 0.12684, 0.14384, 0.18494, 0.28401, 0.52165, 1.0865", \
                        "0.14384, 0.15067, 0.16768, 0.20885, 0.30807, 0.54575, 1.1106", \
                        "0.18878, 0.19560, 0.21258, 0.25413, 0.35378, 0.59181, 1.1572", \
                        "0.27378, 0.28073, 0.29785, 0.33901, 0.43866, 0.67916, 1.2466", \
                        "0.44481, 0.45252, 0.47067, 0.51234, 0.61097, 0.84988, 1.4222");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.071971, 0.085481, 0.12144, 0.21790, 0.47758, 1.1723, 3.0278", \
                        "0.072034, 0.085476, 0.12128, 0.21801, 0.47774, 1.1723, 3.0278", \
                        "0.072029, 0.085478, 0.12135, 0.21797, 0.47763, 1.1722, 3.0280", \
                        "0.072138, 0.085472, 0.12139, 0.21824, 0.47781, 1.1722, 3.0279", \
                        "0.074413, 0.087559, 0.12299, 0.21848, 0.47780, 1.1723, 3.0280", \
                        "0.079307, 0.092305, 0.12760, 0.22253, 0.47929, 1.1724, 3.0280", \
                        "0.084787, 0.098642, 0.13426, 0.22987, 0.48763, 1.1762, 3.0283");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042668, 0.048947, 0.065280, 0.10598, 0.20292, 0.43325, 1.0007", \
                        "0.042663, 0.048944, 0.065249, 0.10598, 0.20293, 0.43335, 1.0010", \
                        "0.042737, 0.048969, 0.065295, 0.10598, 0.20292, 0.43332, 1.0010", \
                        "0.043250, 0.049404, 0.065533, 0.10608, 0.20297, 0.43333, 1.0008", \
                        "0.046617, 0.052312, 0.067703, 0.10744, 0.20374, 0.43369, 1.0011", \
                        "0.052822, 0.057959, 0.071848, 0.10931, 0.20487, 0.43643, 1.0030", \
                        "0.065848, 0.070665, 0.082861, 0.11615, 0.20661, 0.43618, 1.0084");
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
                    values ("0.075581, 0.085983, 0.11339, 0.18460, 0.36939, 0.85646, 2.1532", \
                        "0.081035, 0.091315, 0.11849, 0.18943, 0.37423, 0.86152, 2.1583", \
                        "0.094841, 0.10488, 0.13157, 0.20189, 0.38663, 0.87426, 2.1715", \
                        "0.12921, 0.13896, 0.16490, 0.23410, 0.41810, 0.90595, 2.2036", \
                        "0.20761, 0.21911, 0.24665, 0.31487, 0.49710, 0.98394, 2.2818", \
                        "0.36716, 0.38225, 0.41913, 0.50281, 0.68723, 1.1712, 2.4670", \
                        "0.70636, 0.72618, 0.77447, 0.88486, 1.1189, 1.6125, 2.9026");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054425, 0.061296, 0.078375, 0.11981, 0.21944, 0.45757, 1.0229", \
                        "0.050956, 0.057926, 0.075125, 0.11669, 0.21643, 0.45467, 1.0200", \
                        "0.047839, 0.054775, 0.072032, 0.11370, 0.21362, 0.45198, 1.0175", \
                        "0.042836, 0.050726, 0.069380, 0.11188, 0.21168, 0.45011, 1.0158", \
                        "0.028205, 0.037800, 0.060444, 0.10848, 0.21231, 0.45088, 1.0167", \
                        "-0.019524, -0.0067823, 0.023481, 0.087251, 0.21020, 0.46053, 1.0285", \
                        "-0.15435, -0.13653, -0.095123, -0.0054710, 0.16591, 0.47154, 1.0666");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058198, 0.071355, 0.10630, 0.19932, 0.44684, 1.1082, 2.8751", \
                        "0.058316, 0.071363, 0.10634, 0.19933, 0.44682, 1.1083, 2.8749", \
                        "0.058475, 0.071483, 0.10641, 0.19930, 0.44687, 1.1082, 2.8751", \
                        "0.059397, 0.071971, 0.10639, 0.19908, 0.44684, 1.1084, 2.8751", \
                        "0.073487, 0.084412, 0.11455, 0.20057, 0.44702, 1.1083, 2.8751", \
                        "0.092608, 0.10746, 0.14373, 0.22666, 0.45230, 1.1085, 2.8750", \
                        "0.11451, 0.13251, 0.17795, 0.28465, 0.51351, 1.1182, 2.8752");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041840, 0.048205, 0.064796, 0.10590, 0.20303, 0.43344, 1.0010", \
                        "0.042365, 0.048693, 0.065135, 0.10608, 0.20311, 0.43345, 1.0010", \
                        "0.043174, 0.049671, 0.065797, 0.10633, 0.20325, 0.43355, 1.0009", \
                        "0.049416, 0.055638, 0.071407, 0.10897, 0.20328, 0.43360, 1.0010", \
                        "0.066924, 0.073219, 0.088308, 0.12358, 0.21002, 0.43402, 1.0013", \
                        "0.10192, 0.10986, 0.12845, 0.16644, 0.24460, 0.44939, 1.0028", \
                        "0.16438, 0.17599, 0.20261, 0.25615, 0.34966, 0.52914, 1.0340");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11816, 0.13081, 0.16353, 0.24769, 0.46621, 1.0432, 2.5801", \
                        "0.12227, 0.13485, 0.16753, 0.25168, 0.47026, 1.0473, 2.5843", \
                        "0.13376, 0.14625, 0.17868, 0.26262, 0.48140, 1.0588, 2.5961", \
                        "0.16482, 0.17705, 0.20889, 0.29197, 0.51042, 1.0883, 2.6261", \
                        "0.23557, 0.24787, 0.27958, 0.36171, 0.57872, 1.1561, 2.6941", \
                        "0.38088, 0.39412, 0.42778, 0.51304, 0.73214, 1.3095, 2.8473", \
                        "0.68234, 0.69731, 0.73480, 0.82776, 1.0607, 1.6524, 3.1965");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066076, 0.072872, 0.089758, 0.13084, 0.23003, 0.46783, 1.0327", \
                        "0.070753, 0.077552, 0.094470, 0.13559, 0.23480, 0.47260, 1.0375", \
                        "0.084179, 0.091008, 0.10802, 0.14925, 0.24860, 0.48647, 1.0515", \
                        "0.12036, 0.12723, 0.14430, 0.18579, 0.28553, 0.52381, 1.0891", \
                        "0.20213, 0.21067, 0.23070, 0.27399, 0.37432, 0.61335, 1.1799", \
                        "0.36138, 0.37348, 0.40162, 0.46145, 0.57672, 0.81817, 1.3866", \
                        "0.68544, 0.70135, 0.73875, 0.81988, 0.98002, 1.2754, 1.8535");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072000, 0.085480, 0.12133, 0.21809, 0.47778, 1.1723, 3.0279", \
                        "0.072007, 0.085412, 0.12140, 0.21796, 0.47764, 1.1723, 3.0279", \
                        "0.072061, 0.085484, 0.12143, 0.21817, 0.47774, 1.1721, 3.0277", \
                        "0.072151, 0.085582, 0.12140, 0.21825, 0.47756, 1.1722, 3.0279", \
                        "0.073804, 0.086949, 0.12226, 0.21837, 0.47780, 1.1722, 3.0279", \
                        "0.077392, 0.090539, 0.12598, 0.22133, 0.47829, 1.1724, 3.0281", \
                        "0.081105, 0.094585, 0.13010, 0.22635, 0.48468, 1.1740, 3.0283");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042147, 0.048526, 0.065039, 0.10588, 0.20289, 0.43326, 1.0010", \
                        "0.042119, 0.048506, 0.065044, 0.10590, 0.20288, 0.43331, 1.0009", \
                        "0.042170, 0.048572, 0.065113, 0.10597, 0.20294, 0.43333, 1.0008", \
                        "0.044826, 0.050717, 0.066555, 0.10681, 0.20338, 0.43352, 1.0011", \
                        "0.064114, 0.069200, 0.082256, 0.11551, 0.20595, 0.43468, 1.0017", \
                        "0.095718, 0.10316, 0.12001, 0.15697, 0.23431, 0.44090, 1.0042", \
                        "0.13735, 0.14645, 0.16763, 0.21352, 0.30826, 0.50817, 1.0175");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032185, 0.035797, 0.045237, 0.069665, 0.13316, 0.30075, 0.74699", \
                        "0.032541, 0.036129, 0.045557, 0.069983, 0.13350, 0.30112, 0.74738", \
                        "0.034144, 0.037700, 0.047040, 0.071398, 0.13499, 0.30275, 0.74908", \
                        "0.039854, 0.043323, 0.052472, 0.076542, 0.14005, 0.30798, 0.75449", \
                        "0.054273, 0.057723, 0.066788, 0.090565, 0.15361, 0.32138, 0.76799", \
                        "0.085361, 0.088950, 0.098273, 0.12244, 0.18567, 0.35318, 0.79972", \
                        "0.15132, 0.15521, 0.16521, 0.19065, 0.25597, 0.42588, 0.87330");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017064, 0.015519, 0.011348, 0.00012811, -0.029970, -0.11053, -0.32586", \
                        "0.017190, 0.015633, 0.011477, 0.00027036, -0.029820, -0.11037, -0.32570", \
                        "0.017752, 0.016202, 0.012045, 0.00085454, -0.029207, -0.10974, -0.32507", \
                        "0.019796, 0.018205, 0.013993, 0.0027639, -0.027313, -0.10786, -0.32319", \
                        "0.025690, 0.024035, 0.019653, 0.0081409, -0.022237, -0.10297, -0.31843", \
                        "0.039115, 0.037538, 0.033255, 0.021746, -0.0090907, -0.090704, -0.30674", \
                        "0.068668, 0.067156, 0.063050, 0.051831, 0.021427, -0.060463, -0.27820");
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
                    values ("0.081212, 0.091716, 0.11909, 0.18974, 0.37368, 0.86014, 2.1566", \
                        "0.085358, 0.095757, 0.12301, 0.19364, 0.37771, 0.86433, 2.1608", \
                        "0.095779, 0.10600, 0.13289, 0.20328, 0.38764, 0.87473, 2.1715", \
                        "0.11805, 0.12798, 0.15433, 0.22407, 0.40835, 0.89589, 2.1931", \
                        "0.15821, 0.16848, 0.19536, 0.26540, 0.44958, 0.93756, 2.2354", \
                        "0.23083, 0.24199, 0.27061, 0.34404, 0.53345, 1.0251, 2.3252", \
                        "0.36797, 0.38077, 0.41293, 0.49318, 0.69516, 1.2067, 2.5209");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066076, 0.072872, 0.089758, 0.13084, 0.23003, 0.46783, 1.0327", \
                        "0.070753, 0.077552, 0.094470, 0.13559, 0.23480, 0.47260, 1.0375", \
                        "0.084179, 0.091008, 0.10802, 0.14925, 0.24860, 0.48647, 1.0515", \
                        "0.12036, 0.12723, 0.14430, 0.18579, 0.28553, 0.52381, 1.0891", \
                        "0.20213, 0.21067, 0.23070, 0.27399, 0.37432, 0.61335, 1.1799", \
                        "0.36138, 0.37348, 0.40162, 0.46145, 0.57672, 0.81817, 1.3866", \
                        "0.68544, 0.70135, 0.73875, 0.81988, 0.98002, 1.2754, 1.8535");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.059062, 0.072042, 0.10665, 0.19924, 0.44678, 1.1084, 2.8751", \
                        "0.059089, 0.071953, 0.10661, 0.19937, 0.44682, 1.1084, 2.8749", \
                        "0.059155, 0.071978, 0.10656, 0.19933, 0.44693, 1.1084, 2.8751", \
                        "0.059706, 0.072460, 0.10655, 0.19922, 0.44695, 1.1084, 2.8750", \
                        "0.063075, 0.075404, 0.10909, 0.20049, 0.44695, 1.1083, 2.8751", \
                        "0.067950, 0.079968, 0.11335, 0.20467, 0.45028, 1.1084, 2.8752", \
                        "0.073419, 0.085943, 0.11933, 0.21076, 0.45825, 1.1166, 2.8752");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042147, 0.048526, 0.065039, 0.10588, 0.20288, 0.43322, 1.0009", \
                        "0.042119, 0.048506, 0.065044, 0.10590, 0.20287, 0.43331, 1.0007", \
                        "0.042170, 0.048572, 0.065113, 0.10597, 0.20294, 0.43333, 1.0007", \
                        "0.044826, 0.050717, 0.066555, 0.10681, 0.20338, 0.43352, 1.0011", \
                        "0.063785, 0.069023, 0.081936, 0.11538, 0.20595, 0.43468, 1.0016", \
                        "0.095069, 0.10225, 0.11907, 0.15599, 0.23391, 0.44078, 1.0040", \
                        "0.13524, 0.14446, 0.16553, 0.21163, 0.30713, 0.50680, 1.0171");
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
                    values ("0.11816, 0.13081, 0.16353, 0.24769, 0.46621, 1.0432, 2.5801", \
                        "0.12227, 0.13485, 0.16753, 0.25168, 0.47026, 1.0473, 2.5843", \
                        "0.13376, 0.14625, 0.17868, 0.26262, 0.48140, 1.0588, 2.5961", \
                        "0.16482, 0.17705, 0.20889, 0.29197, 0.51042, 1.0883, 2.6261", \
                        "0.23557, 0.24787, 0.27958, 0.36171, 0.57872, 1.1561, 2.6941", \
                        "0.38088, 0.39412, 0.42778, 0.51304, 0.73214, 1.3095, 2.8473", \
                        "0.68234, 0.69731, 0.73480, 0.82776, 1.0607, 1.6524, 3.1965");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062350, 0.069027, 0.085800, 0.12687, 0.22619, 0.46422, 1.0292", \
                        "0.067316, 0.074016, 0.090806, 0.13191, 0.23124, 0.46918, 1.0343", \
                        "0.081429, 0.088167, 0.10504, 0.14625, 0.24570, 0.48377, 1.0489", \
                        "0.11837, 0.12512, 0.14206, 0.18346, 0.28321, 0.52163, 1.0871", \
                        "0.20004, 0.20860, 0.22871, 0.27190, 0.37218, 0.61133, 1.1778", \
                        "0.35894, 0.37091, 0.39908, 0.45889, 0.57435, 0.81584, 1.3841", \
                        "0.68129, 0.69725, 0.73472, 0.81582, 0.97613, 1.2718, 1.8500");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.072000, 0.085480, 0.12133, 0.21809, 0.47778, 1.1723, 3.0279", \
                        "0.072007, 0.085412, 0.12140, 0.21796, 0.47764, 1.1723, 3.0279", \
                        "0.072061, 0.085484, 0.12143, 0.21817, 0.47774, 1.1721, 3.0277", \
                        "0.072151, 0.085582, 0.12140, 0.21825, 0.47756, 1.1722, 3.0279", \
                        "0.073804, 0.086949, 0.12226, 0.21837, 0.47780, 1.1722, 3.0279", \
                        "0.077392, 0.090539, 0.12598, 0.22133, 0.47829, 1.1724, 3.0281", \
                        "0.081105, 0.094585, 0.13010, 0.22635, 0.48468, 1.1740, 3.0283");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040628, 0.047238, 0.064207, 0.10561, 0.20289, 0.43326, 1.0010", \
                        "0.040659, 0.047263, 0.064211, 0.10562, 0.20288, 0.43329, 1.0009", \
                        "0.040927, 0.047498, 0.064378, 0.10571, 0.20293, 0.43331, 1.0008", \
                        "0.044348, 0.050217, 0.066022, 0.10656, 0.20338, 0.43352, 1.0011", \
                        "0.064114, 0.069200, 0.082256, 0.11551, 0.20595, 0.43465, 1.0017", \
                        "0.095718, 0.10316, 0.12001, 0.15697, 0.23431, 0.44090, 1.0042", \
                        "0.13735, 0.14645, 0.16763, 0.21352, 0.30826, 0.50817, 1.0175");
                }
            }
        }
    }
}
