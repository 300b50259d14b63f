/* gatelabs standard cells at ff_n40C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_n40C_1v95_vddl1v40") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.030897;
        leakage_power () {
            value : 0.035223;
            when : "!A";
        }
        leakage_power () {
            value : 0.026570;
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
            capacitance : 0.0046352;
            rise_capacitance : 0.0046364;
            fall_capacitance : 0.0046340;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13935;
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
                    values ("0.046829, 0.053991, 0.072220, 0.11801, 0.23714, 0.55305, 1.3957", \
                        "0.052999, 0.060133, 0.078304, 0.12404, 0.24322, 0.55921, 1.4019", \
                        "0.067837, 0.074867, 0.092877, 0.13852, 0.25783, 0.57400, 1.4168", \
                        "0.10078, 0.10780, 0.12553, 0.17096, 0.29035, 0.60669, 1.4498", \
                        "0.16481, 0.17279, 0.19095, 0.23608, 0.35518, 0.67159, 1.5149", \
                        "0.29419, 0.30451, 0.32511, 0.36999, 0.48841, 0.80470, 1.6481", \
                        "0.56949, 0.58211, 0.60678, 0.65239, 0.76965, 1.0851, 1.9281");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23500, 0.24086, 0.25297, 0.27610, 0.32125, 0.42184, 0.68003", \
                        "0.23919, 0.24503, 0.25712, 0.28025, 0.32539, 0.42600, 0.68415", \
                        "0.25357, 0.25940, 0.27150, 0.29460, 0.33973, 0.44032, 0.69842", \
                        "0.29158, 0.29742, 0.30950, 0.33260, 0.37771, 0.47832, 0.73649", \
                        "0.38351, 0.38933, 0.40141, 0.42449, 0.46961, 0.57020, 0.82839", \
                        "0.58588, 0.59172, 0.60379, 0.62687, 0.67197, 0.77254, 1.0307", \
                        "0.97287, 0.97873, 0.99080, 1.0139, 1.0591, 1.1598, 1.4181");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021818, 0.030614, 0.054095, 0.11681, 0.28587, 0.73813, 1.9464", \
                        "0.021764, 0.030633, 0.054099, 0.11673, 0.28588, 0.73804, 1.9464", \
                        "0.021853, 0.030647, 0.054089, 0.11680, 0.28577, 0.73810, 1.9464", \
                        "0.023377, 0.031529, 0.054267, 0.11682, 0.28555, 0.73816, 1.9461", \
                        "0.029770, 0.036598, 0.056709, 0.11720, 0.28584, 0.73803, 1.9463", \
                        "0.041443, 0.047770, 0.064021, 0.11871, 0.28616, 0.73820, 1.9462", \
                        "0.054065, 0.060990, 0.074710, 0.12266, 0.28611, 0.73863, 1.9466");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021686, 0.025515, 0.033784, 0.051752, 0.095102, 0.21392, 0.54834", \
                        "0.021680, 0.025509, 0.033787, 0.051749, 0.095088, 0.21392, 0.54827", \
                        "0.021682, 0.025500, 0.033794, 0.051776, 0.095104, 0.21390, 0.54833", \
                        "0.021691, 0.025524, 0.033793, 0.051783, 0.095107, 0.21392, 0.54829", \
                        "0.021674, 0.025524, 0.033786, 0.051795, 0.095123, 0.21392, 0.54830", \
                        "0.021687, 0.025490, 0.033811, 0.051805, 0.095126, 0.21389, 0.54829", \
                        "0.021752, 0.025573, 0.033884, 0.051899, 0.095269, 0.21423, 0.54847");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029700, 0.031404, 0.035882, 0.047516, 0.077952, 0.15881, 0.37445", \
                        "0.029761, 0.031455, 0.035917, 0.047539, 0.077997, 0.15887, 0.37450", \
                        "0.030222, 0.031889, 0.036303, 0.047904, 0.078414, 0.15931, 0.37498", \
                        "0.032365, 0.033987, 0.038349, 0.049891, 0.080404, 0.16140, 0.37713", \
                        "0.037763, 0.039323, 0.043578, 0.055012, 0.085477, 0.16651, 0.38231", \
                        "0.049871, 0.051323, 0.055459, 0.066739, 0.097048, 0.17803, 0.39389", \
                        "0.075627, 0.077004, 0.080990, 0.092046, 0.12212, 0.20286, 0.41868");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045463, 0.043947, 0.039889, 0.028877, -0.0011025, -0.081761, -0.29726", \
                        "0.044633, 0.043105, 0.039046, 0.028030, -0.0019695, -0.082620, -0.29811", \
                        "0.043908, 0.042380, 0.038312, 0.027284, -0.0027076, -0.083358, -0.29892", \
                        "0.043384, 0.041861, 0.037790, 0.026744, -0.0032465, -0.083894, -0.29939", \
                        "0.043097, 0.041570, 0.037498, 0.026460, -0.0035498, -0.084188, -0.29975", \
                        "0.045386, 0.043858, 0.039790, 0.028759, -0.0012589, -0.081896, -0.29747", \
                        "0.050508, 0.048984, 0.044887, 0.033839, 0.0038583, -0.076778, -0.29232");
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
                    values ("0.046829, 0.053991, 0.072220, 0.11801, 0.23714, 0.55305, 1.3957", \
                        "0.052999, 0.060133, 0.078304, 0.12404, 0.24322, 0.55921, 1.4019", \
                        "0.067837, 0.074867, 0.092877, 0.13852, 0.25783, 0.57400, 1.4168", \
                        "0.10078, 0.10780, 0.12553, 0.17096, 0.29035, 0.60669, 1.4498", \
                        "0.16481, 0.17279, 0.19095, 0.23608, 0.35518, 0.67159, 1.5149", \
                        "0.29419, 0.30451, 0.32511, 0.36999, 0.48841, 0.80470, 1.6481", \
                        "0.56949, 0.58211, 0.60678, 0.65239, 0.76965, 1.0851, 1.9281");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.23500, 0.24086, 0.25297, 0.27610, 0.32125, 0.42184, 0.68003", \
                        "0.23919, 0.24503, 0.25712, 0.28025, 0.32539, 0.42600, 0.68415", \
                        "0.25357, 0.25940, 0.27150, 0.29460, 0.33973, 0.44032, 0.69842", \
                        "0.29158, 0.29742, 0.30950, 0.33260, 0.37771, 0.47832, 0.73649", \
                        "0.38351, 0.38933, 0.40141, 0.42449, 0.46961, 0.57020, 0.82839", \
                        "0.58588, 0.59172, 0.60379, 0.62687, 0.67197, 0.77254, 1.0307", \
                        "0.97287, 0.97873, 0.99080, 1.0139, 1.0591, 1.1598, 1.4181");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021818, 0.030614, 0.054095, 0.11681, 0.28587, 0.73813, 1.9464", \
                        "0.021764, 0.030633, 0.054099, 0.11673, 0.28588, 0.73804, 1.9464", \
                        "0.021853, 0.030647, 0.054089, 0.11680, 0.28577, 0.73810, 1.9464", \
                        "0.023377, 0.031529, 0.054267, 0.11682, 0.28555, 0.73816, 1.9461", \
                        "0.029770, 0.036598, 0.056709, 0.11720, 0.28584, 0.73803, 1.9463", \
                        "0.041443, 0.047770, 0.064021, 0.11871, 0.28616, 0.73820, 1.9462", \
                        "0.054065, 0.060990, 0.074710, 0.12266, 0.28611, 0.73863, 1.9466");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021686, 0.025515, 0.033784, 0.051752, 0.095102, 0.21392, 0.54834", \
                        "0.021680, 0.025509, 0.033787, 0.051749, 0.095088, 0.21392, 0.54827", \
                        "0.021682, 0.025500, 0.033794, 0.051776, 0.095104, 0.21390, 0.54833", \
                        "0.021691, 0.025524, 0.033793, 0.051783, 0.095107, 0.21392, 0.54829", \
                        "0.021674, 0.025524, 0.033786, 0.051795, 0.095123, 0.21392, 0.54830", \
                        "0.021687, 0.025490, 0.033811, 0.051805, 0.095126, 0.21389, 0.54829", \
                        "0.021752, 0.025573, 0.033884, 0.051899, 0.095269, 0.21423, 0.54847");
                }
            }
        }
    }
}
