/* gatelabs standard cells at ss_125C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_125C_1v60_vddl1v00") {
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
    operating_conditions ("ss_125C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.023803;
        leakage_power () {
            value : 0.024775;
            when : "!A";
        }
        leakage_power () {
            value : 0.022831;
            when : "A";
        }
        is_level_shifter : true;
        level_shifter_type : "HL";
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
            capacitance : 0.0017973;
            rise_capacitance : 0.0017967;
            fall_capacitance : 0.0017980;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.021397;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            output_signal_level : "VDDL";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19653, 0.23790, 0.34673, 0.63636, 1.4101, 3.4768, 8.9961", \
                        "0.20245, 0.24400, 0.35295, 0.64245, 1.4160, 3.4826, 9.0018", \
                        "0.21504, 0.25699, 0.36651, 0.65621, 1.4296, 3.4961, 9.0153", \
                        "0.24372, 0.28601, 0.39643, 0.68694, 1.4604, 3.5267, 9.0458", \
                        "0.29772, 0.34014, 0.45102, 0.74261, 1.5168, 3.5831, 9.1021", \
                        "0.37454, 0.41796, 0.53105, 0.82368, 1.5987, 3.6653, 9.1842", \
                        "0.47590, 0.51924, 0.63185, 0.92709, 1.7053, 3.7723, 9.2912");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.48530, 0.51925, 0.59875, 0.79164, 1.2934, 2.6302, 6.1992", \
                        "0.48928, 0.52327, 0.60281, 0.79577, 1.2976, 2.6343, 6.2033", \
                        "0.50320, 0.53712, 0.61663, 0.80963, 1.3115, 2.6481, 6.2173", \
                        "0.54442, 0.57830, 0.65779, 0.85084, 1.3528, 2.6893, 6.2584", \
                        "0.65118, 0.68496, 0.76441, 0.95752, 1.4594, 2.7960, 6.3649", \
                        "0.90596, 0.93955, 1.0189, 1.2123, 1.7145, 3.0511, 6.6199", \
                        "1.4991, 1.5325, 1.6119, 1.8057, 2.3089, 3.6461, 7.2148");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13020, 0.18462, 0.33016, 0.71920, 1.7583, 4.5330, 11.943", \
                        "0.13017, 0.18462, 0.33014, 0.71920, 1.7583, 4.5330, 11.943", \
                        "0.13001, 0.18462, 0.33005, 0.71918, 1.7583, 4.5330, 11.944", \
                        "0.12996, 0.18444, 0.33004, 0.71921, 1.7583, 4.5330, 11.943", \
                        "0.13105, 0.18494, 0.33013, 0.71921, 1.7583, 4.5330, 11.943", \
                        "0.13566, 0.19019, 0.33460, 0.72069, 1.7583, 4.5330, 11.944", \
                        "0.13938, 0.19269, 0.33751, 0.72718, 1.7619, 4.5331, 11.944");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11484, 0.14863, 0.23863, 0.48561, 1.1614, 2.9757, 7.8216", \
                        "0.11483, 0.14874, 0.23867, 0.48563, 1.1614, 2.9757, 7.8215", \
                        "0.11503, 0.14880, 0.23862, 0.48558, 1.1614, 2.9757, 7.8216", \
                        "0.11502, 0.14866, 0.23875, 0.48564, 1.1614, 2.9758, 7.8216", \
                        "0.11508, 0.14894, 0.23881, 0.48563, 1.1614, 2.9758, 7.8216", \
                        "0.11516, 0.14913, 0.23893, 0.48573, 1.1615, 2.9758, 7.8216", \
                        "0.11595, 0.14961, 0.23940, 0.48594, 1.1615, 2.9757, 7.8216");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0018700, 0.0022915, 0.0034059, 0.0063752, 0.014224, 0.028631, 0.092260", \
                        "0.0018675, 0.0022914, 0.0034058, 0.0063758, 0.014224, 0.028654, 0.092094", \
                        "0.0018488, 0.0022771, 0.0033972, 0.0063708, 0.014218, 0.028698, 0.092320", \
                        "0.0018091, 0.0022399, 0.0033710, 0.0063529, 0.014206, 0.028800, 0.092215", \
                        "0.0017397, 0.0021730, 0.0033133, 0.0063115, 0.014184, 0.029094, 0.092178", \
                        "0.0016646, 0.0020967, 0.0032329, 0.0062358, 0.014150, 0.029941, 0.092123", \
                        "0.0015830, 0.0020127, 0.0031527, 0.0061536, 0.014112, 0.031768, 0.092062");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0042995, 0.0039140, 0.0028407, -0.00011185, -0.0080611, -0.029305, -0.086054", \
                        "0.0042403, 0.0038546, 0.0027917, -0.00018434, -0.0081180, -0.029362, -0.086109", \
                        "0.0041507, 0.0037608, 0.0026979, -0.00025335, -0.0081894, -0.029445, -0.086193", \
                        "0.0040693, 0.0036892, 0.0026086, -0.00033784, -0.0082872, -0.029520, -0.086279", \
                        "0.0040048, 0.0036173, 0.0025408, -0.00040756, -0.0083484, -0.029597, -0.086342", \
                        "0.0039523, 0.0035603, 0.0024813, -0.00045999, -0.0083979, -0.029640, -0.086388", \
                        "0.0038879, 0.0034927, 0.0024142, -0.00052202, -0.0084448, -0.029676, -0.086420");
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
                    values ("0.19653, 0.23790, 0.34673, 0.63636, 1.4101, 3.4768, 8.9961", \
                        "0.20245, 0.24400, 0.35295, 0.64245, 1.4160, 3.4826, 9.0018", \
                        "0.21504, 0.25699, 0.36651, 0.65621, 1.4296, 3.4961, 9.0153", \
                        "0.24372, 0.28601, 0.39643, 0.68694, 1.4604, 3.5267, 9.0458", \
                        "0.29772, 0.34014, 0.45102, 0.74261, 1.5168, 3.5831, 9.1021", \
                        "0.37454, 0.41796, 0.53105, 0.82368, 1.5987, 3.6653, 9.1842", \
                        "0.47590, 0.51924, 0.63185, 0.92709, 1.7053, 3.7723, 9.2912");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.48530, 0.51925, 0.59875, 0.79164, 1.2934, 2.6302, 6.1992", \
                        "0.48928, 0.52327, 0.60281, 0.79577, 1.2976, 2.6343, 6.2033", \
                        "0.50320, 0.53712, 0.61663, 0.80963, 1.3115, 2.6481, 6.2173", \
                        "0.54442, 0.57830, 0.65779, 0.85084, 1.3528, 2.6893, 6.2584", \
                        "0.65118, 0.68496, 0.76441, 0.95752, 1.4594, 2.7960, 6.3649", \
                        "0.90596, 0.93955, 1.0189, 1.2123, 1.7145, 3.0511, 6.6199", \
                        "1.4991, 1.5325, 1.6119, 1.8057, 2.3089, 3.6461, 7.2148");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13020, 0.18462, 0.33016, 0.71920, 1.7583, 4.5330, 11.943", \
                        "0.13017, 0.18462, 0.33014, 0.71920, 1.7583, 4.5330, 11.943", \
                        "0.13001, 0.18462, 0.33005, 0.71918, 1.7583, 4.5330, 11.944", \
                        "0.12996, 0.18444, 0.33004, 0.71921, 1.7583, 4.5330, 11.943", \
                        "0.13105, 0.18494, 0.33013, 0.71921, 1.7583, 4.5330, 11.943", \
                        "0.13566, 0.19019, 0.33460, 0.72069, 1.7583, 4.5330, 11.944", \
                        "0.13938, 0.19269, 0.33751, 0.72718, 1.7619, 4.5331, 11.944");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11484, 0.14863, 0.23863, 0.48561, 1.1614, 2.9757, 7.8216", \
                        "0.11483, 0.14874, 0.23867, 0.48563, 1.1614, 2.9757, 7.8215", \
                        "0.11503, 0.14880, 0.23862, 0.48558, 1.1614, 2.9757, 7.8216", \
                        "0.11502, 0.14866, 0.23875, 0.48564, 1.1614, 2.9758, 7.8216", \
                        "0.11508, 0.14894, 0.23881, 0.48563, 1.1614, 2.9758, 7.8216", \
                        "0.11516, 0.14913, 0.23893, 0.48573, 1.1615, 2.9758, 7.8216", \
                        "0.11595, 0.14961, 0.23940, 0.48594, 1.1615, 2.9757, 7.8216");
                }
            }
        }
    }
}
