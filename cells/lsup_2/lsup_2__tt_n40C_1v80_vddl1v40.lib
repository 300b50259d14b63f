/* gatelabs standard cells at tt_n40C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_n40C_1v80_vddl1v40") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v40";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.4000);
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
        cell_leakage_power : 0.024886;
        leakage_power () {
            value : 0.027487;
            when : "!A";
        }
        leakage_power () {
            value : 0.022286;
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
            capacitance : 0.0044803;
            rise_capacitance : 0.0044834;
            fall_capacitance : 0.0044772;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.22075;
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
                    values ("0.061561, 0.067353, 0.082964, 0.12457, 0.23909, 0.56814, 1.5242", \
                        "0.068073, 0.073856, 0.089434, 0.13101, 0.24559, 0.57463, 1.5307", \
                        "0.083535, 0.089291, 0.10479, 0.14616, 0.26075, 0.58992, 1.5461", \
                        "0.12049, 0.12617, 0.14147, 0.18260, 0.29716, 0.62665, 1.5830", \
                        "0.19853, 0.20471, 0.22034, 0.26129, 0.37562, 0.70521, 1.6619", \
                        "0.35332, 0.36125, 0.37900, 0.42051, 0.53453, 0.86395, 1.8208", \
                        "0.67711, 0.68815, 0.71098, 0.75469, 0.86794, 1.1971, 2.1538");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.36803, 0.37470, 0.38935, 0.41787, 0.47197, 0.58633, 0.88026", \
                        "0.37201, 0.37869, 0.39331, 0.42182, 0.47593, 0.59030, 0.88427", \
                        "0.38645, 0.39310, 0.40769, 0.43619, 0.49027, 0.60462, 0.89867", \
                        "0.42665, 0.43333, 0.44791, 0.47637, 0.53042, 0.64481, 0.93874", \
                        "0.52539, 0.53206, 0.54661, 0.57508, 0.62910, 0.74344, 1.0374", \
                        "0.75741, 0.76402, 0.77861, 0.80707, 0.86106, 0.97533, 1.2692", \
                        "1.2470, 1.2536, 1.2682, 1.2967, 1.3507, 1.4650, 1.7589");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.020394, 0.026733, 0.045422, 0.098776, 0.25630, 0.71810, 2.0636", \
                        "0.020359, 0.026766, 0.045413, 0.098866, 0.25638, 0.71808, 2.0639", \
                        "0.020397, 0.026723, 0.045417, 0.098834, 0.25638, 0.71813, 2.0639", \
                        "0.020517, 0.026844, 0.045417, 0.098768, 0.25614, 0.71794, 2.0637", \
                        "0.024642, 0.030158, 0.047168, 0.099183, 0.25637, 0.71810, 2.0640", \
                        "0.035077, 0.039924, 0.053752, 0.10136, 0.25677, 0.71816, 2.0640", \
                        "0.052326, 0.056638, 0.067505, 0.10655, 0.25735, 0.71864, 2.0638");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032282, 0.035813, 0.044121, 0.062420, 0.10564, 0.22398, 0.58911", \
                        "0.032354, 0.035877, 0.044113, 0.062435, 0.10570, 0.22397, 0.58911", \
                        "0.032371, 0.035825, 0.044055, 0.062439, 0.10570, 0.22395, 0.58908", \
                        "0.032325, 0.035870, 0.044103, 0.062439, 0.10571, 0.22401, 0.58913", \
                        "0.032346, 0.035888, 0.044080, 0.062445, 0.10572, 0.22398, 0.58912", \
                        "0.032367, 0.035786, 0.044120, 0.062436, 0.10569, 0.22400, 0.58913", \
                        "0.032434, 0.035944, 0.044177, 0.062456, 0.10573, 0.22401, 0.58915");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.030929, 0.032597, 0.037377, 0.050995, 0.089649, 0.20116, 0.52517", \
                        "0.030906, 0.032573, 0.037347, 0.050947, 0.089610, 0.20113, 0.52514", \
                        "0.030995, 0.032651, 0.037389, 0.050934, 0.089599, 0.20118, 0.52521", \
                        "0.031881, 0.033506, 0.038188, 0.051652, 0.090323, 0.20201, 0.52614", \
                        "0.035330, 0.036911, 0.041507, 0.054895, 0.093521, 0.20525, 0.52951", \
                        "0.043418, 0.044909, 0.049397, 0.062655, 0.10118, 0.21291, 0.53727", \
                        "0.061380, 0.062771, 0.067082, 0.080142, 0.11850, 0.23012, 0.55455");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.044775, 0.043309, 0.039061, 0.026448, -0.011149, -0.12208, -0.44593", \
                        "0.044096, 0.042644, 0.038390, 0.025767, -0.011834, -0.12277, -0.44661", \
                        "0.043387, 0.041919, 0.037662, 0.025032, -0.012591, -0.12353, -0.44736", \
                        "0.042807, 0.041363, 0.037095, 0.024453, -0.013176, -0.12411, -0.44792", \
                        "0.042415, 0.040951, 0.036677, 0.024043, -0.013607, -0.12454, -0.44838", \
                        "0.042576, 0.041104, 0.036823, 0.024186, -0.013463, -0.12439, -0.44821", \
                        "0.045166, 0.043692, 0.039413, 0.026778, -0.010887, -0.12180, -0.44561");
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
                    values ("0.061561, 0.067353, 0.082964, 0.12457, 0.23909, 0.56814, 1.5242", \
                        "0.068073, 0.073856, 0.089434, 0.13101, 0.24559, 0.57463, 1.5307", \
                        "0.083535, 0.089291, 0.10479, 0.14616, 0.26075, 0.58992, 1.5461", \
                        "0.12049, 0.12617, 0.14147, 0.18260, 0.29716, 0.62665, 1.5830", \
                        "0.19853, 0.20471, 0.22034, 0.26129, 0.37562, 0.70521, 1.6619", \
                        "0.35332, 0.36125, 0.37900, 0.42051, 0.53453, 0.86395, 1.8208", \
                        "0.67711, 0.68815, 0.71098, 0.75469, 0.86794, 1.1971, 2.1538");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.36803, 0.37470, 0.38935, 0.41787, 0.47197, 0.58633, 0.88026", \
                        "0.37201, 0.37869, 0.39331, 0.42182, 0.47593, 0.59030, 0.88427", \
                        "0.38645, 0.39310, 0.40769, 0.43619, 0.49027, 0.60462, 0.89867", \
                        "0.42665, 0.43333, 0.44791, 0.47637, 0.53042, 0.64481, 0.93874", \
                        "0.52539, 0.53206, 0.54661, 0.57508, 0.62910, 0.74344, 1.0374", \
                        "0.75741, 0.76402, 0.77861, 0.80707, 0.86106, 0.97533, 1.2692", \
                        "1.2470, 1.2536, 1.2682, 1.2967, 1.3507, 1.4650, 1.7589");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.020394, 0.026733, 0.045422, 0.098776, 0.25630, 0.71810, 2.0636", \
                        "0.020359, 0.026766, 0.045413, 0.098866, 0.25638, 0.71808, 2.0639", \
                        "0.020397, 0.026723, 0.045417, 0.098834, 0.25638, 0.71813, 2.0639", \
                        "0.020517, 0.026844, 0.045417, 0.098768, 0.25614, 0.71794, 2.0637", \
                        "0.024642, 0.030158, 0.047168, 0.099183, 0.25637, 0.71810, 2.0640", \
                        "0.035077, 0.039924, 0.053752, 0.10136, 0.25677, 0.71816, 2.0640", \
                        "0.052326, 0.056638, 0.067505, 0.10655, 0.25735, 0.71864, 2.0638");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032282, 0.035813, 0.044121, 0.062420, 0.10564, 0.22398, 0.58911", \
                        "0.032354, 0.035877, 0.044113, 0.062435, 0.10570, 0.22397, 0.58911", \
                        "0.032371, 0.035825, 0.044055, 0.062439, 0.10570, 0.22395, 0.58908", \
                        "0.032325, 0.035870, 0.044103, 0.062439, 0.10571, 0.22401, 0.58913", \
                        "0.032346, 0.035888, 0.044080, 0.062445, 0.10572, 0.22398, 0.58912", \
                        "0.032367, 0.035786, 0.044120, 0.062436, 0.10569, 0.22400, 0.58913", \
                        "0.032434, 0.035944, 0.044177, 0.062456, 0.10573, 0.22401, 0.58915");
                }
            }
        }
    }
}
