/* gatelabs standard cells at tt_125C_1v80_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_125C_1v80_vddl1v60") {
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
    operating_conditions ("tt_125C_1v80_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v60";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
        cell_leakage_power : 0.28318;
        leakage_power () {
            value : 0.28471;
            when : "!A";
        }
        leakage_power () {
            value : 0.28165;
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
            capacitance : 0.0048207;
            rise_capacitance : 0.0048210;
            fall_capacitance : 0.0048205;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11634;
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
                    values ("0.058803, 0.067598, 0.089045, 0.14133, 0.27678, 0.63630, 1.5960", \
                        "0.064113, 0.072860, 0.094327, 0.14666, 0.28220, 0.64171, 1.6014", \
                        "0.076518, 0.085178, 0.10656, 0.15906, 0.29483, 0.65452, 1.6142", \
                        "0.10137, 0.11008, 0.13134, 0.18380, 0.31978, 0.67971, 1.6396", \
                        "0.14377, 0.15290, 0.17465, 0.22726, 0.36329, 0.72355, 1.6834", \
                        "0.21781, 0.22857, 0.25162, 0.30413, 0.43985, 0.80027, 1.7605", \
                        "0.35496, 0.36781, 0.39373, 0.44653, 0.58091, 0.94060, 1.9008");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24429, 0.25249, 0.27042, 0.30662, 0.38103, 0.55522, 1.0105", \
                        "0.24538, 0.25359, 0.27153, 0.30770, 0.38211, 0.55638, 1.0116", \
                        "0.25429, 0.26248, 0.28036, 0.31650, 0.39090, 0.56510, 1.0203", \
                        "0.28174, 0.28995, 0.30781, 0.34392, 0.41830, 0.59256, 1.0478", \
                        "0.33380, 0.34198, 0.35986, 0.39593, 0.47030, 0.64458, 1.0998", \
                        "0.41112, 0.41939, 0.43735, 0.47367, 0.54858, 0.72309, 1.1783", \
                        "0.52942, 0.53765, 0.55557, 0.59193, 0.66672, 0.84174, 1.2983");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032155, 0.042584, 0.069713, 0.14243, 0.33910, 0.86666, 2.2768", \
                        "0.032146, 0.042546, 0.069700, 0.14232, 0.33886, 0.86671, 2.2768", \
                        "0.032201, 0.042565, 0.069631, 0.14232, 0.33897, 0.86657, 2.2769", \
                        "0.033770, 0.043714, 0.070103, 0.14223, 0.33914, 0.86683, 2.2769", \
                        "0.038452, 0.047656, 0.072650, 0.14331, 0.33935, 0.86677, 2.2768", \
                        "0.049327, 0.057236, 0.078719, 0.14518, 0.34005, 0.86714, 2.2770", \
                        "0.063142, 0.070830, 0.088915, 0.14868, 0.34013, 0.86780, 2.2771");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035055, 0.040906, 0.054562, 0.086525, 0.16778, 0.39268, 1.0161", \
                        "0.035039, 0.040890, 0.054558, 0.086536, 0.16778, 0.39303, 1.0158", \
                        "0.035034, 0.040899, 0.054562, 0.086569, 0.16777, 0.39281, 1.0155", \
                        "0.035029, 0.040833, 0.054557, 0.086538, 0.16777, 0.39314, 1.0160", \
                        "0.034982, 0.040855, 0.054511, 0.086554, 0.16779, 0.39322, 1.0156", \
                        "0.035316, 0.041232, 0.054991, 0.087203, 0.16853, 0.39319, 1.0158", \
                        "0.035367, 0.041268, 0.055020, 0.087165, 0.16858, 0.39449, 1.0180");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023382, 0.024841, 0.028634, 0.038443, 0.064274, 0.13312, 0.31682", \
                        "0.023310, 0.024766, 0.028555, 0.038379, 0.064222, 0.13307, 0.31678", \
                        "0.023501, 0.024932, 0.028708, 0.038563, 0.064452, 0.13332, 0.31705", \
                        "0.024622, 0.026015, 0.029743, 0.039594, 0.065540, 0.13447, 0.31821", \
                        "0.027800, 0.029135, 0.032784, 0.042557, 0.068507, 0.13749, 0.32127", \
                        "0.035212, 0.036505, 0.040029, 0.049657, 0.075500, 0.14450, 0.32834", \
                        "0.051560, 0.052757, 0.056144, 0.065552, 0.091138, 0.15994, 0.34379");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040216, 0.038882, 0.035368, 0.025931, 0.00034760, -0.068378, -0.25206", \
                        "0.039271, 0.037931, 0.034415, 0.024975, -0.00061449, -0.069336, -0.25301", \
                        "0.038353, 0.037012, 0.033488, 0.024036, -0.0015559, -0.070274, -0.25395", \
                        "0.037875, 0.036536, 0.033010, 0.023546, -0.0020506, -0.070768, -0.25444", \
                        "0.038381, 0.037043, 0.033512, 0.024043, -0.0015592, -0.070258, -0.25393", \
                        "0.039812, 0.038467, 0.034931, 0.025451, -0.00014381, -0.068858, -0.25250", \
                        "0.043358, 0.042009, 0.038467, 0.028992, 0.0033905, -0.065312, -0.24897");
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
                    values ("0.058803, 0.067598, 0.089045, 0.14133, 0.27678, 0.63630, 1.5960", \
                        "0.064113, 0.072860, 0.094327, 0.14666, 0.28220, 0.64171, 1.6014", \
                        "0.076518, 0.085178, 0.10656, 0.15906, 0.29483, 0.65452, 1.6142", \
                        "0.10137, 0.11008, 0.13134, 0.18380, 0.31978, 0.67971, 1.6396", \
                        "0.14377, 0.15290, 0.17465, 0.22726, 0.36329, 0.72355, 1.6834", \
                        "0.21781, 0.22857, 0.25162, 0.30413, 0.43985, 0.80027, 1.7605", \
                        "0.35496, 0.36781, 0.39373, 0.44653, 0.58091, 0.94060, 1.9008");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24429, 0.25249, 0.27042, 0.30662, 0.38103, 0.55522, 1.0105", \
                        "0.24538, 0.25359, 0.27153, 0.30770, 0.38211, 0.55638, 1.0116", \
                        "0.25429, 0.26248, 0.28036, 0.31650, 0.39090, 0.56510, 1.0203", \
                        "0.28174, 0.28995, 0.30781, 0.34392, 0.41830, 0.59256, 1.0478", \
                        "0.33380, 0.34198, 0.35986, 0.39593, 0.47030, 0.64458, 1.0998", \
                        "0.41112, 0.41939, 0.43735, 0.47367, 0.54858, 0.72309, 1.1783", \
                        "0.52942, 0.53765, 0.55557, 0.59193, 0.66672, 0.84174, 1.2983");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032155, 0.042584, 0.069713, 0.14243, 0.33910, 0.86666, 2.2768", \
                        "0.032146, 0.042546, 0.069700, 0.14232, 0.33886, 0.86671, 2.2768", \
                        "0.032201, 0.042565, 0.069631, 0.14232, 0.33897, 0.86657, 2.2769", \
                        "0.033770, 0.043714, 0.070103, 0.14223, 0.33914, 0.86683, 2.2769", \
                        "0.038452, 0.047656, 0.072650, 0.14331, 0.33935, 0.86677, 2.2768", \
                        "0.049327, 0.057236, 0.078719, 0.14518, 0.34005, 0.86714, 2.2770", \
                        "0.063142, 0.070830, 0.088915, 0.14868, 0.34013, 0.86780, 2.2771");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035055, 0.040906, 0.054562, 0.086525, 0.16778, 0.39268, 1.0161", \
                        "0.035039, 0.040890, 0.054558, 0.086536, 0.16778, 0.39303, 1.0158", \
                        "0.035034, 0.040899, 0.054562, 0.086569, 0.16777, 0.39281, 1.0155", \
                        "0.035029, 0.040833, 0.054557, 0.086538, 0.16777, 0.39314, 1.0160", \
                        "0.034982, 0.040855, 0.054511, 0.086554, 0.16779, 0.39322, 1.0156", \
                        "0.035316, 0.041232, 0.054991, 0.087203, 0.16853, 0.39319, 1.0158", \
                        "0.035367, 0.041268, 0.055020, 0.087165, 0.16858, 0.39449, 1.0180");
                }
            }
        }
    }
}
