/* gatelabs standard cells at ss_027C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_027C_1v60_vddl1v60") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v60";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.017174;
        leakage_power () {
            value : 0.017415;
            when : "!A";
        }
        leakage_power () {
            value : 0.016932;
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
            capacitance : 0.0045500;
            rise_capacitance : 0.0045505;
            fall_capacitance : 0.0045496;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13699;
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
                    values ("0.078957, 0.088275, 0.11298, 0.17763, 0.35827, 0.88018, 2.3987", \
                        "0.084853, 0.094143, 0.11880, 0.18351, 0.36419, 0.88609, 2.4046", \
                        "0.098403, 0.10754, 0.13206, 0.19688, 0.37788, 0.89996, 2.4186", \
                        "0.12856, 0.13763, 0.16195, 0.22680, 0.40816, 0.93064, 2.4494", \
                        "0.18386, 0.19322, 0.21798, 0.28296, 0.46446, 0.98732, 2.5064", \
                        "0.28218, 0.29220, 0.31779, 0.38326, 0.56532, 1.0884, 2.6077", \
                        "0.46536, 0.47699, 0.50467, 0.57108, 0.75257, 1.2764, 2.7961");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46988, 0.48007, 0.50292, 0.54811, 0.63551, 0.82440, 1.3187", \
                        "0.46991, 0.48012, 0.50294, 0.54819, 0.63560, 0.82450, 1.3188", \
                        "0.47854, 0.48859, 0.51139, 0.55657, 0.64393, 0.83282, 1.3272", \
                        "0.51030, 0.52049, 0.54317, 0.58828, 0.67557, 0.86440, 1.3588", \
                        "0.59371, 0.60379, 0.62647, 0.67158, 0.75884, 0.94775, 1.4422", \
                        "0.76054, 0.77077, 0.79341, 0.83845, 0.92566, 1.1144, 1.6089", \
                        "1.0618, 1.0721, 1.0949, 1.1402, 1.2279, 1.4172, 1.9114");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.035984, 0.046262, 0.075371, 0.15892, 0.40580, 1.1281, 3.2330", \
                        "0.035948, 0.046271, 0.075356, 0.15882, 0.40584, 1.1281, 3.2331", \
                        "0.036110, 0.046201, 0.075277, 0.15893, 0.40585, 1.1281, 3.2329", \
                        "0.036277, 0.046316, 0.075305, 0.15880, 0.40573, 1.1281, 3.2332", \
                        "0.038839, 0.048652, 0.077051, 0.15946, 0.40572, 1.1281, 3.2332", \
                        "0.044481, 0.053523, 0.080451, 0.16132, 0.40685, 1.1282, 3.2331", \
                        "0.056914, 0.064573, 0.088027, 0.16413, 0.40771, 1.1292, 3.2333");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.058042, 0.062954, 0.075400, 0.10486, 0.17896, 0.38876, 1.0346", \
                        "0.058123, 0.063108, 0.075348, 0.10486, 0.17907, 0.38873, 1.0344", \
                        "0.058241, 0.063095, 0.075458, 0.10485, 0.17908, 0.38873, 1.0345", \
                        "0.058147, 0.063060, 0.075402, 0.10489, 0.17900, 0.38873, 1.0346", \
                        "0.058168, 0.063152, 0.075308, 0.10493, 0.17904, 0.38868, 1.0344", \
                        "0.058025, 0.063067, 0.075403, 0.10494, 0.17903, 0.38873, 1.0345", \
                        "0.058578, 0.063557, 0.075906, 0.10562, 0.17992, 0.38931, 1.0345");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.021513, 0.022859, 0.026644, 0.037243, 0.067553, 0.15551, 0.41139", \
                        "0.021436, 0.022776, 0.026553, 0.037162, 0.067483, 0.15544, 0.41132", \
                        "0.021345, 0.022663, 0.026417, 0.037046, 0.067423, 0.15541, 0.41130", \
                        "0.021480, 0.022784, 0.026512, 0.037148, 0.067599, 0.15565, 0.41157", \
                        "0.022609, 0.023895, 0.027587, 0.038188, 0.068674, 0.15682, 0.41279", \
                        "0.025687, 0.026938, 0.030580, 0.041128, 0.071586, 0.15980, 0.41586", \
                        "0.032852, 0.034064, 0.037644, 0.048124, 0.078526, 0.16675, 0.42292");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.035989, 0.034842, 0.031469, 0.021455, -0.0083257, -0.096018, -0.35191", \
                        "0.035282, 0.034137, 0.030762, 0.020748, -0.0090370, -0.096725, -0.35261", \
                        "0.034492, 0.033344, 0.029960, 0.019941, -0.0098558, -0.097545, -0.35342", \
                        "0.033839, 0.032685, 0.029297, 0.019272, -0.010535, -0.098229, -0.35410", \
                        "0.033492, 0.032341, 0.028958, 0.018927, -0.010888, -0.098572, -0.35444", \
                        "0.033766, 0.032613, 0.029232, 0.019197, -0.010628, -0.098328, -0.35418", \
                        "0.034610, 0.033455, 0.030064, 0.020027, -0.0097965, -0.097491, -0.35335");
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
                    values ("0.078957, 0.088275, 0.11298, 0.17763, 0.35827, 0.88018, 2.3987", \
                        "0.084853, 0.094143, 0.11880, 0.18351, 0.36419, 0.88609, 2.4046", \
                        "0.098403, 0.10754, 0.13206, 0.19688, 0.37788, 0.89996, 2.4186", \
                        "0.12856, 0.13763, 0.16195, 0.22680, 0.40816, 0.93064, 2.4494", \
                        "0.18386, 0.19322, 0.21798, 0.28296, 0.46446, 0.98732, 2.5064", \
                        "0.28218, 0.29220, 0.31779, 0.38326, 0.56532, 1.0884, 2.6077", \
                        "0.46536, 0.47699, 0.50467, 0.57108, 0.75257, 1.2764, 2.7961");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.46988, 0.48007, 0.50292, 0.54811, 0.63551, 0.82440, 1.3187", \
                        "0.46991, 0.48012, 0.50294, 0.54819, 0.63560, 0.82450, 1.3188", \
                        "0.47854, 0.48859, 0.51139, 0.55657, 0.64393, 0.83282, 1.3272", \
                        "0.51030, 0.52049, 0.54317, 0.58828, 0.67557, 0.86440, 1.3588", \
                        "0.59371, 0.60379, 0.62647, 0.67158, 0.75884, 0.94775, 1.4422", \
                        "0.76054, 0.77077, 0.79341, 0.83845, 0.92566, 1.1144, 1.6089", \
                        "1.0618, 1.0721, 1.0949, 1.1402, 1.2279, 1.4172, 1.9114");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.035984, 0.046262, 0.075371, 0.15892, 0.40580, 1.1281, 3.2330", \
                        "0.035948, 0.046271, 0.075356, 0.15882, 0.40584, 1.1281, 3.2331", \
                        "0.036110, 0.046201, 0.075277, 0.15893, 0.40585, 1.1281, 3.2329", \
                        "0.036277, 0.046316, 0.075305, 0.15880, 0.40573, 1.1281, 3.2332", \
                        "0.038839, 0.048652, 0.077051, 0.15946, 0.40572, 1.1281, 3.2332", \
                        "0.044481, 0.053523, 0.080451, 0.16132, 0.40685, 1.1282, 3.2331", \
                        "0.056914, 0.064573, 0.088027, 0.16413, 0.40771, 1.1292, 3.2333");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.058042, 0.062954, 0.075400, 0.10486, 0.17896, 0.38876, 1.0346", \
                        "0.058123, 0.063108, 0.075348, 0.10486, 0.17907, 0.38873, 1.0344", \
                        "0.058241, 0.063095, 0.075458, 0.10485, 0.17908, 0.38873, 1.0345", \
                        "0.058147, 0.063060, 0.075402, 0.10489, 0.17900, 0.38873, 1.0346", \
                        "0.058168, 0.063152, 0.075308, 0.10493, 0.17904, 0.38868, 1.0344", \
                        "0.058025, 0.063067, 0.075403, 0.10494, 0.17903, 0.38873, 1.0345", \
                        "0.058578, 0.063557, 0.075906, 0.10562, 0.17992, 0.38931, 1.0345");
                }
            }
        }
    }
}
