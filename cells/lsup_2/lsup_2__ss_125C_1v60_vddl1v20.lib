/* gatelabs standard cells at ss_125C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_125C_1v60_vddl1v20") {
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
    operating_conditions ("ss_125C_1v60_vddl1v20") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.11728;
        leakage_power () {
            value : 0.10687;
            when : "!A";
        }
        leakage_power () {
            value : 0.12769;
            when : "A";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0045058;
            rise_capacitance : 0.0045062;
            fall_capacitance : 0.0045054;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.16149;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.12185, 0.13105, 0.15435, 0.21149, 0.36149, 0.79056, 2.0375", \
                        "0.12883, 0.13806, 0.16135, 0.21850, 0.36850, 0.79758, 2.0446", \
                        "0.14507, 0.15428, 0.17754, 0.23465, 0.38471, 0.81381, 2.0608", \
                        "0.18341, 0.19257, 0.21570, 0.27261, 0.42269, 0.85199, 2.0991", \
                        "0.27578, 0.28478, 0.30757, 0.36413, 0.51421, 0.94392, 2.1913", \
                        "0.47973, 0.48999, 0.51426, 0.57126, 0.72097, 1.1508, 2.3984", \
                        "0.89567, 0.90965, 0.93972, 1.0005, 1.1503, 1.5798, 2.8277");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.56140, 0.57183, 0.59545, 0.64349, 0.73811, 0.94574, 1.4953", \
                        "0.56522, 0.57564, 0.59928, 0.64737, 0.74202, 0.94963, 1.4992", \
                        "0.57692, 0.58732, 0.61096, 0.65903, 0.75368, 0.96129, 1.5109", \
                        "0.61028, 0.62062, 0.64426, 0.69232, 0.78685, 0.99454, 1.5441", \
                        "0.69684, 0.70720, 0.73083, 0.77880, 0.87330, 1.0809, 1.6302", \
                        "0.90338, 0.91362, 0.93719, 0.98522, 1.0798, 1.2872, 1.8367", \
                        "1.3091, 1.3195, 1.3431, 1.3910, 1.4855, 1.6931, 2.2422");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.040868, 0.049160, 0.073098, 0.14135, 0.34746, 0.96060, 2.7496", \
                        "0.040713, 0.049196, 0.073055, 0.14113, 0.34746, 0.96056, 2.7497", \
                        "0.040864, 0.049214, 0.073158, 0.14118, 0.34746, 0.96061, 2.7498", \
                        "0.040683, 0.049162, 0.073092, 0.14125, 0.34745, 0.96057, 2.7498", \
                        "0.041105, 0.049356, 0.073134, 0.14121, 0.34730, 0.96057, 2.7496", \
                        "0.051647, 0.058395, 0.079296, 0.14316, 0.34754, 0.96048, 2.7498", \
                        "0.073810, 0.079862, 0.096784, 0.15169, 0.34954, 0.96101, 2.7500");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057582, 0.063433, 0.077718, 0.11122, 0.19552, 0.43595, 1.1734", \
                        "0.057520, 0.063451, 0.077702, 0.11116, 0.19553, 0.43594, 1.1731", \
                        "0.057588, 0.063448, 0.077713, 0.11124, 0.19552, 0.43597, 1.1734", \
                        "0.057594, 0.063395, 0.077609, 0.11124, 0.19553, 0.43596, 1.1732", \
                        "0.057611, 0.063422, 0.077709, 0.11121, 0.19544, 0.43597, 1.1731", \
                        "0.057592, 0.063435, 0.077606, 0.11125, 0.19554, 0.43597, 1.1735", \
                        "0.057535, 0.063414, 0.077679, 0.11117, 0.19552, 0.43597, 1.1737");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.024411, 0.025690, 0.029419, 0.040113, 0.070582, 0.15864, 0.41460", \
                        "0.024354, 0.025634, 0.029364, 0.040060, 0.070532, 0.15859, 0.41455", \
                        "0.024316, 0.025598, 0.029322, 0.040013, 0.070492, 0.15857, 0.41452", \
                        "0.024498, 0.025772, 0.029470, 0.040117, 0.070613, 0.15872, 0.41470", \
                        "0.025795, 0.027037, 0.030682, 0.041273, 0.071775, 0.15998, 0.41603", \
                        "0.030466, 0.031662, 0.035218, 0.045698, 0.076132, 0.16439, 0.42054", \
                        "0.040852, 0.041983, 0.045412, 0.055715, 0.085991, 0.17418, 0.43042");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033790, 0.032589, 0.029123, 0.019039, -0.010714, -0.098340, -0.35420", \
                        "0.033503, 0.032302, 0.028839, 0.018760, -0.010997, -0.098625, -0.35448", \
                        "0.033064, 0.031867, 0.028399, 0.018320, -0.011443, -0.099071, -0.35492", \
                        "0.032556, 0.031353, 0.027885, 0.017794, -0.011974, -0.099596, -0.35545", \
                        "0.032108, 0.030902, 0.027427, 0.017341, -0.012437, -0.10006, -0.35591", \
                        "0.032070, 0.030866, 0.027395, 0.017306, -0.012473, -0.10010, -0.35594", \
                        "0.033404, 0.032198, 0.028733, 0.018639, -0.011148, -0.098774, -0.35461");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "";
                sdf_cond : "";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.12185, 0.13105, 0.15435, 0.21149, 0.36149, 0.79056, 2.0375", \
                        "0.12883, 0.13806, 0.16135, 0.21850, 0.36850, 0.79758, 2.0446", \
                        "0.14507, 0.15428, 0.17754, 0.23465, 0.38471, 0.81381, 2.0608", \
                        "0.18341, 0.19257, 0.21570, 0.27261, 0.42269, 0.85199, 2.0991", \
                        "0.27578, 0.28478, 0.30757, 0.36413, 0.51421, 0.94392, 2.1913", \
                        "0.47973, 0.48999, 0.51426, 0.57126, 0.72097, 1.1508, 2.3984", \
                        "0.89567, 0.90965, 0.93972, 1.0005, 1.1503, 1.5798, 2.8277");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.56140, 0.57183, 0.59545, 0.64349, 0.73811, 0.94574, 1.4953", \
                        "0.56522, 0.57564, 0.59928, 0.64737, 0.74202, 0.94963, 1.4992", \
                        "0.57692, 0.58732, 0.61096, 0.65903, 0.75368, 0.96129, 1.5109", \
                        "0.61028, 0.62062, 0.64426, 0.69232, 0.78685, 0.99454, 1.5441", \
                        "0.69684, 0.70720, 0.73083, 0.77880, 0.87330, 1.0809, 1.6302", \
                        "0.90338, 0.91362, 0.93719, 0.98522, 1.0798, 1.2872, 1.8367", \
                        "1.3091, 1.3195, 1.3431, 1.3910, 1.4855, 1.6931, 2.2422");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.040868, 0.049160, 0.073098, 0.14135, 0.34746, 0.96060, 2.7496", \
                        "0.040713, 0.049196, 0.073055, 0.14113, 0.34746, 0.96056, 2.7497", \
                        "0.040864, 0.049214, 0.073158, 0.14118, 0.34746, 0.96061, 2.7498", \
                        "0.040683, 0.049162, 0.073092, 0.14125, 0.34745, 0.96057, 2.7498", \
                        "0.041105, 0.049356, 0.073134, 0.14121, 0.34730, 0.96057, 2.7496", \
                        "0.051647, 0.058395, 0.079296, 0.14316, 0.34754, 0.96048, 2.7498", \
                        "0.073810, 0.079862, 0.096784, 0.15169, 0.34954, 0.96101, 2.7500");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.057582, 0.063433, 0.077718, 0.11122, 0.19552, 0.43595, 1.1734", \
                        "0.057520, 0.063451, 0.077702, 0.11116, 0.19553, 0.43594, 1.1731", \
                        "0.057588, 0.063448, 0.077713, 0.11124, 0.19552, 0.43597, 1.1734", \
                        "0.057594, 0.063395, 0.077609, 0.11124, 0.19553, 0.43596, 1.1732", \
                        "0.057611, 0.063422, 0.077709, 0.11121, 0.19544, 0.43597, 1.1731", \
                        "0.057592, 0.063435, 0.077606, 0.11125, 0.19554, 0.43597, 1.1735", \
                        "0.057535, 0.063414, 0.077679, 0.11117, 0.19552, 0.43597, 1.1737");
                }
            }
        }
    }
}
