/* gatelabs standard cells at ss_125C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_125C_1v60_vddl1v40") {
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
    operating_conditions ("ss_125C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.035078;
        leakage_power () {
            value : 0.036745;
            when : "!A";
        }
        leakage_power () {
            value : 0.033411;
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
            capacitance : 0.0020187;
            rise_capacitance : 0.0020197;
            fall_capacitance : 0.0020177;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.078652;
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
                    values ("0.10186, 0.11449, 0.14584, 0.22639, 0.43964, 1.0085, 2.5275", \
                        "0.10706, 0.11969, 0.15112, 0.23168, 0.44489, 1.0138, 2.5327", \
                        "0.11925, 0.13184, 0.16331, 0.24404, 0.45730, 1.0262, 2.5451", \
                        "0.14796, 0.16055, 0.19198, 0.27299, 0.48656, 1.0555, 2.5745", \
                        "0.20193, 0.21499, 0.24724, 0.32850, 0.54235, 1.1115, 2.6305", \
                        "0.28136, 0.29558, 0.32891, 0.41122, 0.62634, 1.1955, 2.7146", \
                        "0.38514, 0.40250, 0.43955, 0.52349, 0.73862, 1.3097, 2.8285");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13477, 0.14699, 0.17537, 0.24340, 0.41936, 0.88775, 2.1381", \
                        "0.14110, 0.15335, 0.18174, 0.24980, 0.42577, 0.89415, 2.1445", \
                        "0.15666, 0.16888, 0.19730, 0.26542, 0.44137, 0.90974, 2.1601", \
                        "0.19428, 0.20644, 0.23483, 0.30306, 0.47919, 0.94761, 2.1979", \
                        "0.28299, 0.29512, 0.32355, 0.39206, 0.56854, 1.0372, 2.2876", \
                        "0.46338, 0.47672, 0.50708, 0.57742, 0.75428, 1.2231, 2.4736", \
                        "0.78622, 0.80249, 0.83702, 0.91136, 1.0909, 1.5610, 2.8112");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040366, 0.055293, 0.095853, 0.20667, 0.50358, 1.2966, 3.4144", \
                        "0.040381, 0.055171, 0.095963, 0.20667, 0.50343, 1.2966, 3.4143", \
                        "0.040408, 0.055322, 0.096009, 0.20667, 0.50352, 1.2965, 3.4143", \
                        "0.040520, 0.055469, 0.096087, 0.20659, 0.50341, 1.2965, 3.4144", \
                        "0.043578, 0.058086, 0.097697, 0.20697, 0.50363, 1.2967, 3.4144", \
                        "0.050088, 0.063760, 0.10159, 0.20975, 0.50521, 1.2967, 3.4145", \
                        "0.066312, 0.078477, 0.11215, 0.21401, 0.50750, 1.2992, 3.4144");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037512, 0.049216, 0.080426, 0.16557, 0.39898, 1.0263, 2.7015", \
                        "0.037506, 0.049242, 0.080429, 0.16557, 0.39888, 1.0263, 2.7017", \
                        "0.037487, 0.049206, 0.080401, 0.16556, 0.39890, 1.0263, 2.7018", \
                        "0.037553, 0.049330, 0.080501, 0.16559, 0.39894, 1.0264, 2.7017", \
                        "0.038041, 0.049763, 0.080708, 0.16560, 0.39900, 1.0263, 2.7017", \
                        "0.044629, 0.056087, 0.086281, 0.16853, 0.39926, 1.0264, 2.7017", \
                        "0.060357, 0.071178, 0.099210, 0.17772, 0.40483, 1.0282, 2.7015");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0041886, 0.0050659, 0.0073127, 0.013181, 0.028776, 0.070392, 0.18146", \
                        "0.0041243, 0.0049917, 0.0072532, 0.013111, 0.028715, 0.070332, 0.18141", \
                        "0.0039998, 0.0048659, 0.0071275, 0.013002, 0.028619, 0.070213, 0.18129", \
                        "0.0037945, 0.0046628, 0.0069206, 0.012828, 0.028441, 0.070067, 0.18115", \
                        "0.0035899, 0.0044489, 0.0067060, 0.012622, 0.028267, 0.069909, 0.18098", \
                        "0.0034549, 0.0043100, 0.0065514, 0.012470, 0.028127, 0.069792, 0.18089", \
                        "0.0034184, 0.0042640, 0.0064980, 0.012408, 0.028071, 0.069761, 0.18089");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0077745, 0.0070358, 0.0049583, -0.00080227, -0.016358, -0.057966, -0.16909", \
                        "0.0076888, 0.0069527, 0.0048770, -0.00088202, -0.016439, -0.058072, -0.16917", \
                        "0.0075630, 0.0068310, 0.0047514, -0.0010024, -0.016542, -0.058168, -0.16930", \
                        "0.0074158, 0.0066721, 0.0045938, -0.0011525, -0.016695, -0.058287, -0.16944", \
                        "0.0072386, 0.0064840, 0.0044047, -0.0013125, -0.016819, -0.058396, -0.16952", \
                        "0.0071076, 0.0063402, 0.0042511, -0.0014594, -0.016929, -0.058480, -0.16958", \
                        "0.0070616, 0.0062818, 0.0041754, -0.0015421, -0.016992, -0.058511, -0.16958");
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
                    values ("0.10186, 0.11449, 0.14584, 0.22639, 0.43964, 1.0085, 2.5275", \
                        "0.10706, 0.11969, 0.15112, 0.23168, 0.44489, 1.0138, 2.5327", \
                        "0.11925, 0.13184, 0.16331, 0.24404, 0.45730, 1.0262, 2.5451", \
                        "0.14796, 0.16055, 0.19198, 0.27299, 0.48656, 1.0555, 2.5745", \
                        "0.20193, 0.21499, 0.24724, 0.32850, 0.54235, 1.1115, 2.6305", \
                        "0.28136, 0.29558, 0.32891, 0.41122, 0.62634, 1.1955, 2.7146", \
                        "0.38514, 0.40250, 0.43955, 0.52349, 0.73862, 1.3097, 2.8285");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13477, 0.14699, 0.17537, 0.24340, 0.41936, 0.88775, 2.1381", \
                        "0.14110, 0.15335, 0.18174, 0.24980, 0.42577, 0.89415, 2.1445", \
                        "0.15666, 0.16888, 0.19730, 0.26542, 0.44137, 0.90974, 2.1601", \
                        "0.19428, 0.20644, 0.23483, 0.30306, 0.47919, 0.94761, 2.1979", \
                        "0.28299, 0.29512, 0.32355, 0.39206, 0.56854, 1.0372, 2.2876", \
                        "0.46338, 0.47672, 0.50708, 0.57742, 0.75428, 1.2231, 2.4736", \
                        "0.78622, 0.80249, 0.83702, 0.91136, 1.0909, 1.5610, 2.8112");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040366, 0.055293, 0.095853, 0.20667, 0.50358, 1.2966, 3.4144", \
                        "0.040381, 0.055171, 0.095963, 0.20667, 0.50343, 1.2966, 3.4143", \
                        "0.040408, 0.055322, 0.096009, 0.20667, 0.50352, 1.2965, 3.4143", \
                        "0.040520, 0.055469, 0.096087, 0.20659, 0.50341, 1.2965, 3.4144", \
                        "0.043578, 0.058086, 0.097697, 0.20697, 0.50363, 1.2967, 3.4144", \
                        "0.050088, 0.063760, 0.10159, 0.20975, 0.50521, 1.2967, 3.4145", \
                        "0.066312, 0.078477, 0.11215, 0.21401, 0.50750, 1.2992, 3.4144");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037512, 0.049216, 0.080426, 0.16557, 0.39898, 1.0263, 2.7015", \
                        "0.037506, 0.049242, 0.080429, 0.16557, 0.39888, 1.0263, 2.7017", \
                        "0.037487, 0.049206, 0.080401, 0.16556, 0.39890, 1.0263, 2.7018", \
                        "0.037553, 0.049330, 0.080501, 0.16559, 0.39894, 1.0264, 2.7017", \
                        "0.038041, 0.049763, 0.080708, 0.16560, 0.39900, 1.0263, 2.7017", \
                        "0.044629, 0.056087, 0.086281, 0.16853, 0.39926, 1.0264, 2.7017", \
                        "0.060357, 0.071178, 0.099210, 0.17772, 0.40483, 1.0282, 2.7015");
                }
            }
        }
    }
}
