/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_n40C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.022918;
        leakage_power () {
            value : 0.022888;
            when : "!A";
        }
        leakage_power () {
            value : 0.022947;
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
            capacitance : 0.0046722;
            rise_capacitance : 0.0046695;
            fall_capacitance : 0.0046748;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.10994;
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
                    values ("0.046462, 0.055622, 0.078694, 0.13691, 0.28966, 0.69577, 1.7799", \
                        "0.051505, 0.060576, 0.083611, 0.14197, 0.29489, 0.70110, 1.7853", \
                        "0.062558, 0.071526, 0.094477, 0.15295, 0.30614, 0.71256, 1.7968", \
                        "0.080989, 0.090019, 0.11299, 0.17140, 0.32475, 0.73147, 1.8159", \
                        "0.11053, 0.11971, 0.14284, 0.20139, 0.35487, 0.76186, 1.8465", \
                        "0.16035, 0.17039, 0.19398, 0.25238, 0.40591, 0.81316, 1.8981", \
                        "0.25503, 0.26771, 0.29313, 0.35143, 0.50440, 0.91168, 1.9970");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23614, 0.24361, 0.25904, 0.28847, 0.34600, 0.47452, 0.80447", \
                        "0.23765, 0.24516, 0.26054, 0.28994, 0.34746, 0.47602, 0.80597", \
                        "0.24943, 0.25692, 0.27228, 0.30164, 0.35917, 0.48772, 0.81770", \
                        "0.28283, 0.29028, 0.30561, 0.33499, 0.39252, 0.52103, 0.85105", \
                        "0.35481, 0.36222, 0.37759, 0.40693, 0.46443, 0.59302, 0.92292", \
                        "0.48305, 0.49059, 0.50605, 0.53557, 0.59332, 0.72194, 1.0519", \
                        "0.71107, 0.71862, 0.73399, 0.76337, 0.82103, 0.94989, 1.2808");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027331, 0.038735, 0.068628, 0.14815, 0.36181, 0.93322, 2.4596", \
                        "0.027298, 0.038720, 0.068645, 0.14816, 0.36180, 0.93320, 2.4596", \
                        "0.027369, 0.038765, 0.068616, 0.14813, 0.36164, 0.93300, 2.4595", \
                        "0.028066, 0.039432, 0.068941, 0.14817, 0.36190, 0.93326, 2.4597", \
                        "0.030053, 0.040820, 0.069959, 0.14885, 0.36202, 0.93310, 2.4597", \
                        "0.036261, 0.045694, 0.072174, 0.14945, 0.36245, 0.93328, 2.4596", \
                        "0.050590, 0.057307, 0.078441, 0.15061, 0.36282, 0.93402, 2.4601");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028067, 0.032514, 0.042644, 0.065359, 0.12038, 0.27100, 0.69454", \
                        "0.028003, 0.032562, 0.042618, 0.065354, 0.12038, 0.27100, 0.69453", \
                        "0.028006, 0.032542, 0.042634, 0.065376, 0.12040, 0.27100, 0.69449", \
                        "0.028011, 0.032549, 0.042641, 0.065390, 0.12040, 0.27101, 0.69453", \
                        "0.028057, 0.032554, 0.042671, 0.065368, 0.12039, 0.27099, 0.69449", \
                        "0.028279, 0.032865, 0.043086, 0.065864, 0.12076, 0.27111, 0.69451", \
                        "0.028077, 0.032657, 0.042825, 0.065577, 0.12077, 0.27184, 0.69557");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024098, 0.025564, 0.029355, 0.039161, 0.065005, 0.13383, 0.31754", \
                        "0.024047, 0.025499, 0.029280, 0.039105, 0.064984, 0.13383, 0.31756", \
                        "0.024010, 0.025446, 0.029217, 0.039072, 0.064995, 0.13387, 0.31761", \
                        "0.024645, 0.026063, 0.029805, 0.039642, 0.065602, 0.13452, 0.31829", \
                        "0.026868, 0.028262, 0.031976, 0.041791, 0.067751, 0.13673, 0.32053", \
                        "0.032520, 0.033898, 0.037553, 0.047329, 0.073259, 0.14229, 0.32614", \
                        "0.046277, 0.047590, 0.051173, 0.060885, 0.086762, 0.15576, 0.33969");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042776, 0.041511, 0.038109, 0.028749, 0.0031655, -0.065555, -0.24925", \
                        "0.041569, 0.040306, 0.036881, 0.027515, 0.0019381, -0.066791, -0.25048", \
                        "0.040688, 0.039408, 0.035999, 0.026626, 0.0010341, -0.067692, -0.25138", \
                        "0.040108, 0.038846, 0.035427, 0.026021, 0.00043924, -0.068284, -0.25198", \
                        "0.040307, 0.039050, 0.035614, 0.026212, 0.00064822, -0.068083, -0.25176", \
                        "0.041152, 0.039891, 0.036454, 0.027048, 0.0014606, -0.067246, -0.25091", \
                        "0.043303, 0.042030, 0.038595, 0.029185, 0.0036018, -0.065120, -0.24879");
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
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046462, 0.055622, 0.078694, 0.13691, 0.28966, 0.69577, 1.7799", \
                        "0.051505, 0.060576, 0.083611, 0.14197, 0.29489, 0.70110, 1.7853", \
                        "0.062558, 0.071526, 0.094477, 0.15295, 0.30614, 0.71256, 1.7968", \
                        "0.080989, 0.090019, 0.11299, 0.17140, 0.32475, 0.73147, 1.8159", \
                        "0.11053, 0.11971, 0.14284, 0.20139, 0.35487, 0.76186, 1.8465", \
                        "0.16035, 0.17039, 0.19398, 0.25238, 0.40591, 0.81316, 1.8981", \
                        "0.25503, 0.26771, 0.29313, 0.35143, 0.50440, 0.91168, 1.9970");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23614, 0.24361, 0.25904, 0.28847, 0.34600, 0.47452, 0.80447", \
                        "0.23765, 0.24516, 0.26054, 0.28994, 0.34746, 0.47602, 0.80597", \
                        "0.24943, 0.25692, 0.27228, 0.30164, 0.35917, 0.48772, 0.81770", \
                        "0.28283, 0.29028, 0.30561, 0.33499, 0.39252, 0.52103, 0.85105", \
                        "0.35481, 0.36222, 0.37759, 0.40693, 0.46443, 0.59302, 0.92292", \
                        "0.48305, 0.49059, 0.50605, 0.53557, 0.59332, 0.72194, 1.0519", \
                        "0.71107, 0.71862, 0.73399, 0.76337, 0.82103, 0.94989, 1.2808");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027331, 0.038735, 0.068628, 0.14815, 0.36181, 0.93322, 2.4596", \
                        "0.027298, 0.038720, 0.068645, 0.14816, 0.36180, 0.93320, 2.4596", \
                        "0.027369, 0.038765, 0.068616, 0.14813, 0.36164, 0.93300, 2.4595", \
                        "0.028066, 0.039432, 0.068941, 0.14817, 0.36190, 0.93326, 2.4597", \
                        "0.030053, 0.040820, 0.069959, 0.14885, 0.36202, 0.93310, 2.4597", \
                        "0.036261, 0.045694, 0.072174, 0.14945, 0.36245, 0.93328, 2.4596", \
                        "0.050590, 0.057307, 0.078441, 0.15061, 0.36282, 0.93402, 2.4601");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028067, 0.032514, 0.042644, 0.065359, 0.12038, 0.27100, 0.69454", \
                        "0.028003, 0.032562, 0.042618, 0.065354, 0.12038, 0.27100, 0.69453", \
                        "0.028006, 0.032542, 0.042634, 0.065376, 0.12040, 0.27100, 0.69449", \
                        "0.028011, 0.032549, 0.042641, 0.065390, 0.12040, 0.27101, 0.69453", \
                        "0.028057, 0.032554, 0.042671, 0.065368, 0.12039, 0.27099, 0.69449", \
                        "0.028279, 0.032865, 0.043086, 0.065864, 0.12076, 0.27111, 0.69451", \
                        "0.028077, 0.032657, 0.042825, 0.065577, 0.12077, 0.27184, 0.69557");
                }
            }
        }
    }
}
