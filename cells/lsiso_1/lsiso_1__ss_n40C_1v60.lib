/* gatelabs standard cells at ss_n40C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_n40C_1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.015553;
        leakage_power () {
            value : 0.014217;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.014217;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.016705;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.017073;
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
            capacitance : 0.0044471;
            rise_capacitance : 0.0044446;
            fall_capacitance : 0.0044496;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020238;
            rise_capacitance : 0.0020188;
            fall_capacitance : 0.0020288;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.028210;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18007, 0.21369, 0.30119, 0.52947, 1.1329, 2.7404, 7.0316", \
                        "0.18519, 0.21871, 0.30628, 0.53500, 1.1388, 2.7465, 7.0377", \
                        "0.19667, 0.23007, 0.31776, 0.54725, 1.1521, 2.7604, 7.0518", \
                        "0.22308, 0.25627, 0.34371, 0.57357, 1.1796, 2.7890, 7.0809", \
                        "0.27378, 0.30673, 0.39375, 0.62334, 1.2300, 2.8408, 7.1336", \
                        "0.37088, 0.40369, 0.49045, 0.71953, 1.3261, 2.9378, 7.2319", \
                        "0.57099, 0.60352, 0.68978, 0.91832, 1.5244, 3.1363, 7.4317");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.46794, 0.47782, 0.49911, 0.54086, 0.62290, 0.80329, 1.2612", \
                        "0.46736, 0.47723, 0.49852, 0.54029, 0.62233, 0.80273, 1.2607", \
                        "0.47807, 0.48791, 0.50916, 0.55087, 0.63290, 0.81334, 1.2713", \
                        "0.51499, 0.52478, 0.54594, 0.58763, 0.66964, 0.85009, 1.3081", \
                        "0.60865, 0.61846, 0.63959, 0.68126, 0.76324, 0.94371, 1.4016", \
                        "0.82010, 0.82989, 0.85101, 0.89265, 0.97458, 1.1550, 1.6128", \
                        "1.2355, 1.2454, 1.2666, 1.3083, 1.3904, 1.5707, 2.0284");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14314, 0.18392, 0.29307, 0.58460, 1.3630, 3.4416, 8.9918", \
                        "0.14314, 0.18391, 0.29311, 0.58470, 1.3630, 3.4415, 8.9918", \
                        "0.14313, 0.18371, 0.29311, 0.58470, 1.3630, 3.4415, 8.9918", \
                        "0.14322, 0.18398, 0.29304, 0.58468, 1.3630, 3.4416, 8.9918", \
                        "0.14360, 0.18421, 0.29315, 0.58461, 1.3631, 3.4416, 8.9918", \
                        "0.14483, 0.18529, 0.29385, 0.58507, 1.3631, 3.4416, 8.9918", \
                        "0.14677, 0.18663, 0.29452, 0.58605, 1.3636, 3.4416, 8.9918");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055385, 0.060795, 0.074295, 0.10554, 0.18142, 0.38797, 0.97225", \
                        "0.055377, 0.061012, 0.074238, 0.10559, 0.18138, 0.38797, 0.97225", \
                        "0.055182, 0.060937, 0.074361, 0.10561, 0.18143, 0.38797, 0.97222", \
                        "0.055366, 0.060864, 0.074317, 0.10561, 0.18143, 0.38797, 0.97222", \
                        "0.055189, 0.061024, 0.074402, 0.10565, 0.18146, 0.38800, 0.97230", \
                        "0.055337, 0.060918, 0.074412, 0.10562, 0.18146, 0.38797, 0.97229", \
                        "0.055871, 0.061394, 0.074821, 0.10589, 0.18159, 0.38803, 0.97233");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021735, 0.022883, 0.025842, 0.033564, 0.053972, 0.10433, 0.20321", \
                        "0.021666, 0.022807, 0.025783, 0.033512, 0.053941, 0.10432, 0.20325", \
                        "0.021522, 0.022657, 0.025624, 0.033396, 0.053852, 0.10430, 0.20337", \
                        "0.021561, 0.022683, 0.025645, 0.033411, 0.053927, 0.10451, 0.20394", \
                        "0.022482, 0.023604, 0.026548, 0.034317, 0.054832, 0.10576, 0.20622", \
                        "0.025279, 0.026391, 0.029318, 0.037079, 0.057597, 0.10921, 0.21224", \
                        "0.032560, 0.033650, 0.036548, 0.044262, 0.064757, 0.11754, 0.22648");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035368, 0.034408, 0.031765, 0.024363, 0.0041289, -0.050226, -0.19541", \
                        "0.034415, 0.033458, 0.030798, 0.023397, 0.0031426, -0.051182, -0.19634", \
                        "0.033589, 0.032626, 0.029956, 0.022548, 0.0023111, -0.052003, -0.19718", \
                        "0.033016, 0.032045, 0.029367, 0.021952, 0.0017071, -0.052627, -0.19773", \
                        "0.032590, 0.031617, 0.028938, 0.021498, 0.0012577, -0.053069, -0.19822", \
                        "0.032767, 0.031796, 0.029112, 0.021675, 0.0014229, -0.052900, -0.19804", \
                        "0.033556, 0.032585, 0.029891, 0.022456, 0.0022157, -0.052113, -0.19726");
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
                    values ("0.18007, 0.21369, 0.30119, 0.52947, 1.1329, 2.7404, 7.0316", \
                        "0.18519, 0.21871, 0.30628, 0.53500, 1.1388, 2.7465, 7.0377", \
                        "0.19667, 0.23007, 0.31776, 0.54725, 1.1521, 2.7604, 7.0518", \
                        "0.22308, 0.25627, 0.34371, 0.57357, 1.1796, 2.7890, 7.0809", \
                        "0.27378, 0.30673, 0.39375, 0.62334, 1.2300, 2.8408, 7.1336", \
                        "0.37088, 0.40369, 0.49045, 0.71953, 1.3261, 2.9378, 7.2319", \
                        "0.57099, 0.60352, 0.68978, 0.91832, 1.5244, 3.1363, 7.4317");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.46794, 0.47782, 0.49911, 0.54086, 0.62290, 0.80329, 1.2612", \
                        "0.46736, 0.47723, 0.49852, 0.54029, 0.62233, 0.80273, 1.2607", \
                        "0.47807, 0.48791, 0.50916, 0.55087, 0.63290, 0.81334, 1.2713", \
                        "0.51499, 0.52478, 0.54594, 0.58763, 0.66964, 0.85009, 1.3081", \
                        "0.60865, 0.61846, 0.63959, 0.68126, 0.76324, 0.94371, 1.4016", \
                        "0.82010, 0.82989, 0.85101, 0.89265, 0.97458, 1.1550, 1.6128", \
                        "1.2355, 1.2454, 1.2666, 1.3083, 1.3904, 1.5707, 2.0284");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14314, 0.18392, 0.29307, 0.58460, 1.3630, 3.4416, 8.9918", \
                        "0.14314, 0.18391, 0.29311, 0.58470, 1.3630, 3.4415, 8.9918", \
                        "0.14313, 0.18371, 0.29311, 0.58470, 1.3630, 3.4415, 8.9918", \
                        "0.14322, 0.18398, 0.29304, 0.58468, 1.3630, 3.4416, 8.9918", \
                        "0.14360, 0.18421, 0.29315, 0.58461, 1.3631, 3.4416, 8.9918", \
                        "0.14483, 0.18529, 0.29385, 0.58507, 1.3631, 3.4416, 8.9918", \
                        "0.14677, 0.18663, 0.29452, 0.58605, 1.3636, 3.4416, 8.9918");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055385, 0.060795, 0.074295, 0.10554, 0.18142, 0.38797, 0.97225", \
                        "0.055377, 0.061012, 0.074238, 0.10559, 0.18138, 0.38797, 0.97225", \
                        "0.055182, 0.060937, 0.074361, 0.10561, 0.18143, 0.38797, 0.97222", \
                        "0.055366, 0.060864, 0.074317, 0.10561, 0.18143, 0.38797, 0.97222", \
                        "0.055189, 0.061024, 0.074402, 0.10565, 0.18146, 0.38800, 0.97230", \
                        "0.055337, 0.060918, 0.074412, 0.10562, 0.18146, 0.38797, 0.97229", \
                        "0.055871, 0.061394, 0.074821, 0.10589, 0.18159, 0.38803, 0.97233");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16680, 0.19941, 0.28530, 0.51209, 1.1147, 2.7220, 7.0131", \
                        "0.17131, 0.20412, 0.29062, 0.51838, 1.1219, 2.7297, 7.0209", \
                        "0.18656, 0.21914, 0.30553, 0.53394, 1.1386, 2.7473, 7.0390", \
                        "0.22615, 0.25839, 0.34425, 0.57228, 1.1777, 2.7877, 7.0802", \
                        "0.31553, 0.34758, 0.43297, 0.66017, 1.2650, 2.8758, 7.1698", \
                        "0.51382, 0.54830, 0.63388, 0.86069, 1.4647, 3.0750, 7.3699", \
                        "0.92030, 0.96787, 1.0783, 1.3216, 1.9261, 3.5358, 7.8306");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022265, 0.025978, 0.035524, 0.060128, 0.12467, 0.29605, 0.75302", \
                        "0.028339, 0.032002, 0.041519, 0.066108, 0.13065, 0.30203, 0.75900", \
                        "0.042576, 0.046227, 0.055569, 0.080073, 0.14459, 0.31595, 0.77290", \
                        "0.068402, 0.074078, 0.086788, 0.11264, 0.17698, 0.34825, 0.80509", \
                        "0.11016, 0.11933, 0.13972, 0.17982, 0.25215, 0.42305, 0.87973", \
                        "0.17626, 0.19156, 0.22518, 0.29040, 0.40447, 0.59637, 1.0523", \
                        "0.27500, 0.30143, 0.35906, 0.46838, 0.65455, 0.95491, 1.4515");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14287, 0.18362, 0.29305, 0.58459, 1.3630, 3.4415, 8.9918", \
                        "0.14277, 0.18361, 0.29303, 0.58463, 1.3630, 3.4415, 8.9918", \
                        "0.14295, 0.18385, 0.29308, 0.58463, 1.3630, 3.4416, 8.9918", \
                        "0.14297, 0.18376, 0.29297, 0.58464, 1.3630, 3.4415, 8.9918", \
                        "0.14289, 0.18390, 0.29296, 0.58465, 1.3631, 3.4416, 8.9918", \
                        "0.16059, 0.19705, 0.29828, 0.58469, 1.3631, 3.4416, 8.9918", \
                        "0.22648, 0.26456, 0.35848, 0.61134, 1.3631, 3.4416, 8.9918");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017792, 0.022161, 0.033751, 0.064664, 0.14768, 0.36990, 0.96369", \
                        "0.017486, 0.021933, 0.033635, 0.064646, 0.14768, 0.36996, 0.96367", \
                        "0.019838, 0.023463, 0.033974, 0.064559, 0.14768, 0.36995, 0.96376", \
                        "0.030763, 0.034699, 0.043467, 0.068306, 0.14764, 0.36995, 0.96373", \
                        "0.051035, 0.057214, 0.070398, 0.096527, 0.15907, 0.36992, 0.96373", \
                        "0.089002, 0.098786, 0.11910, 0.15868, 0.22862, 0.39514, 0.96372", \
                        "0.16450, 0.18001, 0.21202, 0.27194, 0.37665, 0.55455, 1.0093");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0082641, 0.0093634, 0.012269, 0.019942, 0.040302, 0.090716, 0.18981", \
                        "0.0081428, 0.0092512, 0.012177, 0.019884, 0.040274, 0.090719, 0.18986", \
                        "0.0080353, 0.0091308, 0.012055, 0.019784, 0.040225, 0.090735, 0.18996", \
                        "0.0079418, 0.0090442, 0.011947, 0.019656, 0.040118, 0.090726, 0.19021", \
                        "0.0078909, 0.0089757, 0.011865, 0.019552, 0.039994, 0.090804, 0.19085", \
                        "0.0078514, 0.0089326, 0.011813, 0.019480, 0.039893, 0.091044, 0.19243", \
                        "0.0078210, 0.0088995, 0.011775, 0.019431, 0.039832, 0.091644, 0.19598");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00092402, -0.00013808, -0.0029921, -0.010613, -0.030964, -0.085299, -0.23038", \
                        "0.00088229, -0.00018398, -0.0030327, -0.010651, -0.030996, -0.085325, -0.23044", \
                        "0.00082914, -0.00023408, -0.0030781, -0.010683, -0.031029, -0.085351, -0.23052", \
                        "0.00075299, -0.00030248, -0.0031362, -0.010729, -0.031063, -0.085376, -0.23050", \
                        "0.00064540, -0.00040177, -0.0032157, -0.010783, -0.031091, -0.085407, -0.23052", \
                        "0.00053251, -0.00051514, -0.0033223, -0.010869, -0.031141, -0.085433, -0.23053", \
                        "0.00045278, -0.00060232, -0.0034183, -0.010971, -0.031222, -0.085477, -0.23055");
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
                    values ("0.16680, 0.19941, 0.28530, 0.51209, 1.1147, 2.7220, 7.0131", \
                        "0.17131, 0.20412, 0.29062, 0.51838, 1.1219, 2.7297, 7.0209", \
                        "0.18656, 0.21914, 0.30553, 0.53394, 1.1386, 2.7473, 7.0390", \
                        "0.22615, 0.25839, 0.34425, 0.57228, 1.1777, 2.7877, 7.0802", \
                        "0.31553, 0.34758, 0.43297, 0.66017, 1.2650, 2.8758, 7.1698", \
                        "0.51382, 0.54830, 0.63388, 0.86069, 1.4647, 3.0750, 7.3699", \
                        "0.92030, 0.96787, 1.0783, 1.3216, 1.9261, 3.5358, 7.8306");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022265, 0.025978, 0.035524, 0.060128, 0.12467, 0.29605, 0.75302", \
                        "0.028339, 0.032002, 0.041519, 0.066108, 0.13065, 0.30203, 0.75900", \
                        "0.042576, 0.046227, 0.055569, 0.080073, 0.14459, 0.31595, 0.77290", \
                        "0.068402, 0.074078, 0.086788, 0.11264, 0.17698, 0.34825, 0.80509", \
                        "0.11016, 0.11933, 0.13972, 0.17982, 0.25215, 0.42305, 0.87973", \
                        "0.17626, 0.19156, 0.22518, 0.29040, 0.40447, 0.59637, 1.0523", \
                        "0.27500, 0.30143, 0.35906, 0.46838, 0.65455, 0.95491, 1.4515");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14287, 0.18362, 0.29305, 0.58459, 1.3630, 3.4415, 8.9918", \
                        "0.14277, 0.18361, 0.29303, 0.58463, 1.3630, 3.4415, 8.9918", \
                        "0.14295, 0.18385, 0.29308, 0.58463, 1.3630, 3.4416, 8.9918", \
                        "0.14297, 0.18376, 0.29297, 0.58464, 1.3630, 3.4415, 8.9918", \
                        "0.14289, 0.18390, 0.29296, 0.58465, 1.3631, 3.4416, 8.9918", \
                        "0.16059, 0.19705, 0.29828, 0.58469, 1.3631, 3.4416, 8.9918", \
                        "0.22648, 0.26456, 0.35848, 0.61134, 1.3631, 3.4416, 8.9918");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017792, 0.022161, 0.033751, 0.064664, 0.14768, 0.36990, 0.96369", \
                        "0.017486, 0.021933, 0.033635, 0.064646, 0.14768, 0.36996, 0.96367", \
                        "0.019838, 0.023463, 0.033974, 0.064559, 0.14768, 0.36995, 0.96376", \
                        "0.030763, 0.034699, 0.043467, 0.068306, 0.14764, 0.36995, 0.96373", \
                        "0.051035, 0.057214, 0.070398, 0.096527, 0.15907, 0.36992, 0.96373", \
                        "0.089002, 0.098786, 0.11910, 0.15868, 0.22862, 0.39514, 0.96372", \
                        "0.16450, 0.18001, 0.21202, 0.27194, 0.37665, 0.55455, 1.0093");
                }
            }
        }
    }
}
