/* gatelabs standard cells at tt_125C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_125C_1v80_vddl1v80") {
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
    operating_conditions ("tt_125C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v80";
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.34775;
        leakage_power () {
            value : 0.35115;
            when : "!A";
        }
        leakage_power () {
            value : 0.34434;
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
            capacitance : 0.0048256;
            rise_capacitance : 0.0048258;
            fall_capacitance : 0.0048254;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.26015;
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
                    values ("0.045243, 0.050225, 0.063512, 0.098463, 0.19283, 0.46328, 1.2494", \
                        "0.050108, 0.055047, 0.068261, 0.10319, 0.19766, 0.46809, 1.2543", \
                        "0.061343, 0.066185, 0.079202, 0.11401, 0.20861, 0.47937, 1.2655", \
                        "0.081047, 0.086158, 0.099427, 0.13412, 0.22874, 0.49970, 1.2861", \
                        "0.10850, 0.11453, 0.12897, 0.16431, 0.25905, 0.53007, 1.3166", \
                        "0.14396, 0.15202, 0.16995, 0.20741, 0.30166, 0.57264, 1.3592", \
                        "0.18902, 0.19924, 0.22241, 0.26552, 0.35926, 0.62881, 1.4155");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.25046, 0.25714, 0.27268, 0.30507, 0.36921, 0.50913, 0.87996", \
                        "0.25093, 0.25756, 0.27309, 0.30544, 0.36958, 0.50953, 0.88033", \
                        "0.25895, 0.26558, 0.28107, 0.31335, 0.37746, 0.51742, 0.88807", \
                        "0.28275, 0.28936, 0.30484, 0.33711, 0.40119, 0.54112, 0.91194", \
                        "0.32294, 0.32957, 0.34504, 0.37732, 0.44139, 0.58136, 0.95216", \
                        "0.38324, 0.38992, 0.40550, 0.43799, 0.50251, 0.64308, 1.0139", \
                        "0.48881, 0.49554, 0.51122, 0.54385, 0.60864, 0.74954, 1.1218");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018225, 0.023734, 0.039784, 0.085600, 0.21879, 0.61065, 1.7530", \
                        "0.018241, 0.023779, 0.039797, 0.085685, 0.21902, 0.61056, 1.7526", \
                        "0.018422, 0.023899, 0.039910, 0.085638, 0.21875, 0.61068, 1.7528", \
                        "0.020877, 0.026080, 0.041300, 0.085862, 0.21882, 0.61064, 1.7531", \
                        "0.026782, 0.031602, 0.045558, 0.088046, 0.21956, 0.61059, 1.7531", \
                        "0.037611, 0.043178, 0.056102, 0.093209, 0.22053, 0.61105, 1.7532", \
                        "0.053293, 0.060073, 0.074560, 0.10521, 0.22257, 0.61169, 1.7536");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033609, 0.037978, 0.048336, 0.071824, 0.12738, 0.28336, 0.76617", \
                        "0.033627, 0.037984, 0.048351, 0.071802, 0.12736, 0.28342, 0.76617", \
                        "0.033605, 0.037963, 0.048366, 0.071826, 0.12740, 0.28336, 0.76621", \
                        "0.033616, 0.037940, 0.048366, 0.071862, 0.12738, 0.28335, 0.76621", \
                        "0.033624, 0.037985, 0.048345, 0.071857, 0.12738, 0.28337, 0.76593", \
                        "0.033996, 0.038362, 0.048813, 0.072447, 0.12829, 0.28402, 0.76605", \
                        "0.034394, 0.038783, 0.049265, 0.072947, 0.12874, 0.28494, 0.76808");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031325, 0.033024, 0.037925, 0.051572, 0.090139, 0.20156, 0.52554", \
                        "0.031248, 0.032952, 0.037795, 0.051428, 0.090037, 0.20145, 0.52546", \
                        "0.031388, 0.032989, 0.037733, 0.051355, 0.090047, 0.20157, 0.52556", \
                        "0.032606, 0.034168, 0.038797, 0.052279, 0.091002, 0.20264, 0.52674", \
                        "0.036412, 0.037899, 0.042356, 0.055611, 0.094235, 0.20596, 0.53015", \
                        "0.045607, 0.046961, 0.051176, 0.064102, 0.10241, 0.21403, 0.53835", \
                        "0.066113, 0.067278, 0.071170, 0.083598, 0.12130, 0.23245, 0.55673");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.054517, 0.052792, 0.048070, 0.035024, -0.0027835, -0.11378, -0.43768", \
                        "0.053296, 0.051572, 0.046835, 0.033779, -0.0040517, -0.11503, -0.43887", \
                        "0.052222, 0.050481, 0.045747, 0.032679, -0.0051614, -0.11615, -0.44003", \
                        "0.051980, 0.050240, 0.045504, 0.032426, -0.0054345, -0.11643, -0.44022", \
                        "0.052905, 0.051176, 0.046438, 0.033350, -0.0045152, -0.11547, -0.43931", \
                        "0.055660, 0.053896, 0.049152, 0.036043, -0.0018397, -0.11283, -0.43658", \
                        "0.063570, 0.061816, 0.057056, 0.043922, 0.0060200, -0.10497, -0.42876");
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
                    values ("0.045243, 0.050225, 0.063512, 0.098463, 0.19283, 0.46328, 1.2494", \
                        "0.050108, 0.055047, 0.068261, 0.10319, 0.19766, 0.46809, 1.2543", \
                        "0.061343, 0.066185, 0.079202, 0.11401, 0.20861, 0.47937, 1.2655", \
                        "0.081047, 0.086158, 0.099427, 0.13412, 0.22874, 0.49970, 1.2861", \
                        "0.10850, 0.11453, 0.12897, 0.16431, 0.25905, 0.53007, 1.3166", \
                        "0.14396, 0.15202, 0.16995, 0.20741, 0.30166, 0.57264, 1.3592", \
                        "0.18902, 0.19924, 0.22241, 0.26552, 0.35926, 0.62881, 1.4155");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.25046, 0.25714, 0.27268, 0.30507, 0.36921, 0.50913, 0.87996", \
                        "0.25093, 0.25756, 0.27309, 0.30544, 0.36958, 0.50953, 0.88033", \
                        "0.25895, 0.26558, 0.28107, 0.31335, 0.37746, 0.51742, 0.88807", \
                        "0.28275, 0.28936, 0.30484, 0.33711, 0.40119, 0.54112, 0.91194", \
                        "0.32294, 0.32957, 0.34504, 0.37732, 0.44139, 0.58136, 0.95216", \
                        "0.38324, 0.38992, 0.40550, 0.43799, 0.50251, 0.64308, 1.0139", \
                        "0.48881, 0.49554, 0.51122, 0.54385, 0.60864, 0.74954, 1.1218");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018225, 0.023734, 0.039784, 0.085600, 0.21879, 0.61065, 1.7530", \
                        "0.018241, 0.023779, 0.039797, 0.085685, 0.21902, 0.61056, 1.7526", \
                        "0.018422, 0.023899, 0.039910, 0.085638, 0.21875, 0.61068, 1.7528", \
                        "0.020877, 0.026080, 0.041300, 0.085862, 0.21882, 0.61064, 1.7531", \
                        "0.026782, 0.031602, 0.045558, 0.088046, 0.21956, 0.61059, 1.7531", \
                        "0.037611, 0.043178, 0.056102, 0.093209, 0.22053, 0.61105, 1.7532", \
                        "0.053293, 0.060073, 0.074560, 0.10521, 0.22257, 0.61169, 1.7536");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033609, 0.037978, 0.048336, 0.071824, 0.12738, 0.28336, 0.76617", \
                        "0.033627, 0.037984, 0.048351, 0.071802, 0.12736, 0.28342, 0.76617", \
                        "0.033605, 0.037963, 0.048366, 0.071826, 0.12740, 0.28336, 0.76621", \
                        "0.033616, 0.037940, 0.048366, 0.071862, 0.12738, 0.28335, 0.76621", \
                        "0.033624, 0.037985, 0.048345, 0.071857, 0.12738, 0.28337, 0.76593", \
                        "0.033996, 0.038362, 0.048813, 0.072447, 0.12829, 0.28402, 0.76605", \
                        "0.034394, 0.038783, 0.049265, 0.072947, 0.12874, 0.28494, 0.76808");
                }
            }
        }
    }
}
