/* gatelabs standard cells at ss_125C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_125C_1v60_vddl1v60") {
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
    operating_conditions ("ss_125C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v60";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.12261;
        leakage_power () {
            value : 0.12157;
            when : "!A";
        }
        leakage_power () {
            value : 0.12365;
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
            capacitance : 0.0046673;
            rise_capacitance : 0.0046673;
            fall_capacitance : 0.0046673;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.081196;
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
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.078424, 0.090888, 0.12145, 0.19728, 0.39560, 0.92275, 2.3300", \
                        "0.083872, 0.096309, 0.12693, 0.20285, 0.40117, 0.92838, 2.3356", \
                        "0.096386, 0.10876, 0.13951, 0.21571, 0.41430, 0.94160, 2.3489", \
                        "0.12244, 0.13474, 0.16540, 0.24186, 0.44091, 0.96845, 2.3758", \
                        "0.16681, 0.17955, 0.21075, 0.28757, 0.48686, 1.0148, 2.4224", \
                        "0.24266, 0.25626, 0.28836, 0.36546, 0.56555, 1.0938, 2.5017", \
                        "0.37996, 0.39601, 0.43057, 0.50826, 0.70777, 1.2370, 2.6452");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.37462, 0.38662, 0.41211, 0.46265, 0.56507, 0.80135, 1.4151", \
                        "0.37349, 0.38545, 0.41097, 0.46151, 0.56392, 0.80022, 1.4140", \
                        "0.38028, 0.39219, 0.41763, 0.46814, 0.57053, 0.80678, 1.4206", \
                        "0.40809, 0.41997, 0.44542, 0.49586, 0.59823, 0.83454, 1.4483", \
                        "0.47326, 0.48512, 0.51053, 0.56092, 0.66326, 0.89955, 1.5135", \
                        "0.58219, 0.59403, 0.61941, 0.66978, 0.77205, 1.0084, 1.6223", \
                        "0.75037, 0.76230, 0.78784, 0.83854, 0.94147, 1.1791, 1.7938");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045397, 0.060254, 0.099138, 0.20316, 0.48311, 1.2337, 3.2397", \
                        "0.045501, 0.060315, 0.099108, 0.20300, 0.48316, 1.2336, 3.2396", \
                        "0.045474, 0.060279, 0.099117, 0.20315, 0.48315, 1.2338, 3.2396", \
                        "0.046199, 0.060666, 0.099173, 0.20314, 0.48301, 1.2337, 3.2395", \
                        "0.049275, 0.063509, 0.10132, 0.20391, 0.48321, 1.2336, 3.2394", \
                        "0.056111, 0.069159, 0.10484, 0.20552, 0.48427, 1.2339, 3.2395", \
                        "0.073572, 0.083782, 0.11353, 0.20800, 0.48470, 1.2347, 3.2395");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052280, 0.059849, 0.078060, 0.12066, 0.22864, 0.52757, 1.3575", \
                        "0.052280, 0.059957, 0.078059, 0.12068, 0.22865, 0.52756, 1.3574", \
                        "0.052264, 0.059954, 0.078020, 0.12064, 0.22864, 0.52729, 1.3574", \
                        "0.052268, 0.059953, 0.078020, 0.12062, 0.22860, 0.52769, 1.3576", \
                        "0.052228, 0.059841, 0.078052, 0.12067, 0.22857, 0.52726, 1.3569", \
                        "0.052305, 0.059916, 0.078021, 0.12059, 0.22854, 0.52769, 1.3571", \
                        "0.052682, 0.060428, 0.078559, 0.12148, 0.22997, 0.52958, 1.3585");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018202, 0.019351, 0.022312, 0.030009, 0.050401, 0.10477, 0.24983", \
                        "0.018096, 0.019244, 0.022212, 0.029920, 0.050315, 0.10469, 0.24974", \
                        "0.018029, 0.019169, 0.022145, 0.029888, 0.050314, 0.10469, 0.24975", \
                        "0.018249, 0.019378, 0.022350, 0.030122, 0.050591, 0.10500, 0.25007", \
                        "0.019487, 0.020592, 0.023542, 0.031307, 0.051811, 0.10627, 0.25137", \
                        "0.022861, 0.023943, 0.026846, 0.034577, 0.055080, 0.10959, 0.25474", \
                        "0.030905, 0.031964, 0.034820, 0.042496, 0.062956, 0.11747, 0.26272");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033291, 0.032279, 0.029553, 0.022143, 0.0019627, -0.052326, -0.19745", \
                        "0.032446, 0.031430, 0.028704, 0.021291, 0.0011085, -0.053181, -0.19831", \
                        "0.031564, 0.030547, 0.027816, 0.020395, 0.00020373, -0.054083, -0.19920", \
                        "0.030905, 0.029888, 0.027154, 0.019722, -0.00047618, -0.054760, -0.19988", \
                        "0.030844, 0.029824, 0.027088, 0.019650, -0.00054768, -0.054818, -0.19994", \
                        "0.031307, 0.030284, 0.027546, 0.020100, -0.00010267, -0.054376, -0.19949", \
                        "0.032778, 0.031754, 0.029012, 0.021570, 0.0013640, -0.052908, -0.19801");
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
                    values ("0.078424, 0.090888, 0.12145, 0.19728, 0.39560, 0.92275, 2.3300", \
                        "0.083872, 0.096309, 0.12693, 0.20285, 0.40117, 0.92838, 2.3356", \
                        "0.096386, 0.10876, 0.13951, 0.21571, 0.41430, 0.94160, 2.3489", \
                        "0.12244, 0.13474, 0.16540, 0.24186, 0.44091, 0.96845, 2.3758", \
                        "0.16681, 0.17955, 0.21075, 0.28757, 0.48686, 1.0148, 2.4224", \
                        "0.24266, 0.25626, 0.28836, 0.36546, 0.56555, 1.0938, 2.5017", \
                        "0.37996, 0.39601, 0.43057, 0.50826, 0.70777, 1.2370, 2.6452");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.37462, 0.38662, 0.41211, 0.46265, 0.56507, 0.80135, 1.4151", \
                        "0.37349, 0.38545, 0.41097, 0.46151, 0.56392, 0.80022, 1.4140", \
                        "0.38028, 0.39219, 0.41763, 0.46814, 0.57053, 0.80678, 1.4206", \
                        "0.40809, 0.41997, 0.44542, 0.49586, 0.59823, 0.83454, 1.4483", \
                        "0.47326, 0.48512, 0.51053, 0.56092, 0.66326, 0.89955, 1.5135", \
                        "0.58219, 0.59403, 0.61941, 0.66978, 0.77205, 1.0084, 1.6223", \
                        "0.75037, 0.76230, 0.78784, 0.83854, 0.94147, 1.1791, 1.7938");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045397, 0.060254, 0.099138, 0.20316, 0.48311, 1.2337, 3.2397", \
                        "0.045501, 0.060315, 0.099108, 0.20300, 0.48316, 1.2336, 3.2396", \
                        "0.045474, 0.060279, 0.099117, 0.20315, 0.48315, 1.2338, 3.2396", \
                        "0.046199, 0.060666, 0.099173, 0.20314, 0.48301, 1.2337, 3.2395", \
                        "0.049275, 0.063509, 0.10132, 0.20391, 0.48321, 1.2336, 3.2394", \
                        "0.056111, 0.069159, 0.10484, 0.20552, 0.48427, 1.2339, 3.2395", \
                        "0.073572, 0.083782, 0.11353, 0.20800, 0.48470, 1.2347, 3.2395");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052280, 0.059849, 0.078060, 0.12066, 0.22864, 0.52757, 1.3575", \
                        "0.052280, 0.059957, 0.078059, 0.12068, 0.22865, 0.52756, 1.3574", \
                        "0.052264, 0.059954, 0.078020, 0.12064, 0.22864, 0.52729, 1.3574", \
                        "0.052268, 0.059953, 0.078020, 0.12062, 0.22860, 0.52769, 1.3576", \
                        "0.052228, 0.059841, 0.078052, 0.12067, 0.22857, 0.52726, 1.3569", \
                        "0.052305, 0.059916, 0.078021, 0.12059, 0.22854, 0.52769, 1.3571", \
                        "0.052682, 0.060428, 0.078559, 0.12148, 0.22997, 0.52958, 1.3585");
                }
            }
        }
    }
}
