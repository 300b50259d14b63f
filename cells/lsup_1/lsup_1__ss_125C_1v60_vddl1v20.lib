/* gatelabs standard cells at ss_125C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_125C_1v60_vddl1v20") {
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.11241;
        leakage_power () {
            value : 0.10972;
            when : "!A";
        }
        leakage_power () {
            value : 0.11509;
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
            capacitance : 0.0045059;
            rise_capacitance : 0.0045061;
            fall_capacitance : 0.0045058;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.081208;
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
                    values ("0.11439, 0.12772, 0.15995, 0.23707, 0.43600, 0.96338, 2.3706", \
                        "0.12136, 0.13471, 0.16693, 0.24413, 0.44306, 0.97037, 2.3777", \
                        "0.13758, 0.15090, 0.18309, 0.26033, 0.45937, 0.98674, 2.3941", \
                        "0.17628, 0.18946, 0.22141, 0.29868, 0.49797, 1.0256, 2.4330", \
                        "0.26845, 0.28150, 0.31323, 0.39035, 0.58986, 1.1180, 2.5256", \
                        "0.46636, 0.48039, 0.51302, 0.59015, 0.78960, 1.3179, 2.7260", \
                        "0.87808, 0.89514, 0.93055, 1.0085, 1.2077, 1.7360, 3.1444");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.51000, 0.52189, 0.54738, 0.59791, 0.70041, 0.93665, 1.5504", \
                        "0.51309, 0.52494, 0.55044, 0.60100, 0.70350, 0.93973, 1.5536", \
                        "0.52394, 0.53590, 0.56134, 0.61190, 0.71440, 0.95067, 1.5645", \
                        "0.55719, 0.56907, 0.59451, 0.64496, 0.74735, 0.98368, 1.5975", \
                        "0.64392, 0.65581, 0.68124, 0.73165, 0.83401, 1.0702, 1.6840", \
                        "0.85047, 0.86240, 0.88783, 0.93826, 1.0406, 1.2768, 1.8907", \
                        "1.2563, 1.2683, 1.2937, 1.3441, 1.4466, 1.6828, 2.2962");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050452, 0.064914, 0.10266, 0.20468, 0.48363, 1.2339, 3.2398", \
                        "0.050419, 0.064860, 0.10264, 0.20473, 0.48361, 1.2340, 3.2399", \
                        "0.050398, 0.064935, 0.10267, 0.20472, 0.48361, 1.2340, 3.2399", \
                        "0.050570, 0.065012, 0.10265, 0.20464, 0.48365, 1.2338, 3.2396", \
                        "0.051334, 0.065432, 0.10292, 0.20477, 0.48363, 1.2339, 3.2399", \
                        "0.060462, 0.072410, 0.10681, 0.20572, 0.48358, 1.2341, 3.2399", \
                        "0.078607, 0.088605, 0.11680, 0.20906, 0.48472, 1.2344, 3.2399");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052286, 0.059998, 0.078053, 0.12065, 0.22858, 0.52737, 1.3573", \
                        "0.052270, 0.059990, 0.078049, 0.12069, 0.22861, 0.52724, 1.3575", \
                        "0.052302, 0.059878, 0.077946, 0.12068, 0.22863, 0.52735, 1.3575", \
                        "0.052270, 0.059976, 0.078050, 0.12069, 0.22867, 0.52748, 1.3576", \
                        "0.052289, 0.059985, 0.078040, 0.12069, 0.22866, 0.52734, 1.3575", \
                        "0.052283, 0.059973, 0.078043, 0.12069, 0.22861, 0.52729, 1.3572", \
                        "0.052442, 0.060067, 0.078045, 0.12066, 0.22857, 0.52763, 1.3573");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019650, 0.020789, 0.023775, 0.031533, 0.051975, 0.10637, 0.25143", \
                        "0.019588, 0.020729, 0.023718, 0.031481, 0.051924, 0.10631, 0.25138", \
                        "0.019567, 0.020700, 0.023685, 0.031454, 0.051910, 0.10631, 0.25137", \
                        "0.019844, 0.020962, 0.023921, 0.031690, 0.052178, 0.10660, 0.25168", \
                        "0.021377, 0.022481, 0.025423, 0.033179, 0.053694, 0.10817, 0.25328", \
                        "0.025920, 0.026986, 0.029881, 0.037604, 0.058107, 0.11262, 0.25779", \
                        "0.035963, 0.037005, 0.039835, 0.047475, 0.067898, 0.12243, 0.26766");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029375, 0.028361, 0.025633, 0.018211, -0.0019586, -0.056239, -0.20137", \
                        "0.028997, 0.027981, 0.025248, 0.017834, -0.0023380, -0.056617, -0.20175", \
                        "0.028460, 0.027447, 0.024712, 0.017288, -0.0028896, -0.057164, -0.20229", \
                        "0.027908, 0.026891, 0.024155, 0.016720, -0.0034626, -0.057734, -0.20286", \
                        "0.027463, 0.026446, 0.023700, 0.016268, -0.0039053, -0.058188, -0.20331", \
                        "0.027436, 0.026414, 0.023676, 0.016250, -0.0039402, -0.058215, -0.20334", \
                        "0.028768, 0.027757, 0.025006, 0.017571, -0.0026101, -0.056882, -0.20200");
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
                    values ("0.11439, 0.12772, 0.15995, 0.23707, 0.43600, 0.96338, 2.3706", \
                        "0.12136, 0.13471, 0.16693, 0.24413, 0.44306, 0.97037, 2.3777", \
                        "0.13758, 0.15090, 0.18309, 0.26033, 0.45937, 0.98674, 2.3941", \
                        "0.17628, 0.18946, 0.22141, 0.29868, 0.49797, 1.0256, 2.4330", \
                        "0.26845, 0.28150, 0.31323, 0.39035, 0.58986, 1.1180, 2.5256", \
                        "0.46636, 0.48039, 0.51302, 0.59015, 0.78960, 1.3179, 2.7260", \
                        "0.87808, 0.89514, 0.93055, 1.0085, 1.2077, 1.7360, 3.1444");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.51000, 0.52189, 0.54738, 0.59791, 0.70041, 0.93665, 1.5504", \
                        "0.51309, 0.52494, 0.55044, 0.60100, 0.70350, 0.93973, 1.5536", \
                        "0.52394, 0.53590, 0.56134, 0.61190, 0.71440, 0.95067, 1.5645", \
                        "0.55719, 0.56907, 0.59451, 0.64496, 0.74735, 0.98368, 1.5975", \
                        "0.64392, 0.65581, 0.68124, 0.73165, 0.83401, 1.0702, 1.6840", \
                        "0.85047, 0.86240, 0.88783, 0.93826, 1.0406, 1.2768, 1.8907", \
                        "1.2563, 1.2683, 1.2937, 1.3441, 1.4466, 1.6828, 2.2962");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050452, 0.064914, 0.10266, 0.20468, 0.48363, 1.2339, 3.2398", \
                        "0.050419, 0.064860, 0.10264, 0.20473, 0.48361, 1.2340, 3.2399", \
                        "0.050398, 0.064935, 0.10267, 0.20472, 0.48361, 1.2340, 3.2399", \
                        "0.050570, 0.065012, 0.10265, 0.20464, 0.48365, 1.2338, 3.2396", \
                        "0.051334, 0.065432, 0.10292, 0.20477, 0.48363, 1.2339, 3.2399", \
                        "0.060462, 0.072410, 0.10681, 0.20572, 0.48358, 1.2341, 3.2399", \
                        "0.078607, 0.088605, 0.11680, 0.20906, 0.48472, 1.2344, 3.2399");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052286, 0.059998, 0.078053, 0.12065, 0.22858, 0.52737, 1.3573", \
                        "0.052270, 0.059990, 0.078049, 0.12069, 0.22861, 0.52724, 1.3575", \
                        "0.052302, 0.059878, 0.077946, 0.12068, 0.22863, 0.52735, 1.3575", \
                        "0.052270, 0.059976, 0.078050, 0.12069, 0.22867, 0.52748, 1.3576", \
                        "0.052289, 0.059985, 0.078040, 0.12069, 0.22866, 0.52734, 1.3575", \
                        "0.052283, 0.059973, 0.078043, 0.12069, 0.22861, 0.52729, 1.3572", \
                        "0.052442, 0.060067, 0.078045, 0.12066, 0.22857, 0.52763, 1.3573");
                }
            }
        }
    }
}
