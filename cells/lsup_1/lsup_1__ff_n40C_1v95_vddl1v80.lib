/* gatelabs standard cells at ff_n40C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_n40C_1v95_vddl1v80") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.033858;
        leakage_power () {
            value : 0.036506;
            when : "!A";
        }
        leakage_power () {
            value : 0.031209;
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
            capacitance : 0.0047798;
            rise_capacitance : 0.0047803;
            fall_capacitance : 0.0047793;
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
                    values ("0.036375, 0.043479, 0.061537, 0.10701, 0.22591, 0.54170, 1.3843", \
                        "0.041149, 0.048158, 0.066122, 0.11167, 0.23074, 0.54664, 1.3894", \
                        "0.050705, 0.057599, 0.075405, 0.12095, 0.24023, 0.55626, 1.3992", \
                        "0.065472, 0.072400, 0.090170, 0.13564, 0.25491, 0.57125, 1.4142", \
                        "0.087773, 0.095250, 0.11316, 0.15841, 0.27774, 0.59420, 1.4375", \
                        "0.12146, 0.13114, 0.15082, 0.19572, 0.31448, 0.63104, 1.4744", \
                        "0.18042, 0.19249, 0.21608, 0.26124, 0.37888, 0.69467, 1.5381");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17069, 0.17654, 0.18865, 0.21177, 0.25688, 0.35747, 0.61562", \
                        "0.17310, 0.17893, 0.19103, 0.21412, 0.25922, 0.35983, 0.61798", \
                        "0.18450, 0.19031, 0.20238, 0.22547, 0.27055, 0.37118, 0.62934", \
                        "0.21448, 0.22030, 0.23240, 0.25545, 0.30054, 0.40115, 0.65936", \
                        "0.27069, 0.27650, 0.28859, 0.31164, 0.35673, 0.45737, 0.71557", \
                        "0.36337, 0.36921, 0.38132, 0.40449, 0.44979, 0.55082, 0.80912", \
                        "0.52425, 0.53009, 0.54217, 0.56528, 0.61045, 0.71127, 0.97013");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020673, 0.029736, 0.053455, 0.11637, 0.28551, 0.73780, 1.9463", \
                        "0.020679, 0.029763, 0.053462, 0.11637, 0.28554, 0.73781, 1.9459", \
                        "0.021007, 0.029896, 0.053450, 0.11648, 0.28552, 0.73809, 1.9459", \
                        "0.022345, 0.030877, 0.054067, 0.11669, 0.28580, 0.73808, 1.9464", \
                        "0.026943, 0.034252, 0.055555, 0.11717, 0.28582, 0.73789, 1.9463", \
                        "0.037521, 0.043846, 0.061308, 0.11819, 0.28620, 0.73830, 1.9463", \
                        "0.050721, 0.057594, 0.071561, 0.12133, 0.28632, 0.73863, 1.9467");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021648, 0.025485, 0.033747, 0.051730, 0.095086, 0.21390, 0.54828", \
                        "0.021645, 0.025466, 0.033762, 0.051739, 0.095082, 0.21392, 0.54827", \
                        "0.021651, 0.025473, 0.033730, 0.051769, 0.095102, 0.21390, 0.54828", \
                        "0.021648, 0.025483, 0.033762, 0.051779, 0.095118, 0.21392, 0.54831", \
                        "0.021665, 0.025472, 0.033769, 0.051764, 0.095103, 0.21392, 0.54829", \
                        "0.021766, 0.025632, 0.033923, 0.052009, 0.095536, 0.21451, 0.54848", \
                        "0.021727, 0.025570, 0.033837, 0.051880, 0.095291, 0.21431, 0.54934");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028249, 0.029983, 0.034477, 0.046063, 0.076419, 0.15724, 0.37286", \
                        "0.028299, 0.030009, 0.034479, 0.046083, 0.076493, 0.15735, 0.37297", \
                        "0.028654, 0.030328, 0.034751, 0.046365, 0.076844, 0.15775, 0.37340", \
                        "0.030185, 0.031819, 0.036194, 0.047756, 0.078268, 0.15923, 0.37493", \
                        "0.034207, 0.035778, 0.040058, 0.051545, 0.082022, 0.16304, 0.37882", \
                        "0.043545, 0.045042, 0.049224, 0.060552, 0.090926, 0.17193, 0.38776", \
                        "0.064764, 0.066152, 0.070187, 0.081293, 0.11144, 0.19230, 0.40814");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048968, 0.047441, 0.043388, 0.032383, 0.0023840, -0.078277, -0.29390", \
                        "0.047754, 0.046224, 0.042162, 0.031144, 0.0011235, -0.079521, -0.29510", \
                        "0.046918, 0.045375, 0.041314, 0.030276, 0.00024971, -0.080406, -0.29601", \
                        "0.046696, 0.045171, 0.041102, 0.030061, 0.000041190, -0.080608, -0.29617", \
                        "0.047579, 0.046053, 0.041983, 0.030936, 0.00092374, -0.079709, -0.29527", \
                        "0.049679, 0.048148, 0.044070, 0.033009, 0.0029910, -0.077644, -0.29318", \
                        "0.053970, 0.052431, 0.048346, 0.037290, 0.0072626, -0.073370, -0.28890");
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
                    values ("0.036375, 0.043479, 0.061537, 0.10701, 0.22591, 0.54170, 1.3843", \
                        "0.041149, 0.048158, 0.066122, 0.11167, 0.23074, 0.54664, 1.3894", \
                        "0.050705, 0.057599, 0.075405, 0.12095, 0.24023, 0.55626, 1.3992", \
                        "0.065472, 0.072400, 0.090170, 0.13564, 0.25491, 0.57125, 1.4142", \
                        "0.087773, 0.095250, 0.11316, 0.15841, 0.27774, 0.59420, 1.4375", \
                        "0.12146, 0.13114, 0.15082, 0.19572, 0.31448, 0.63104, 1.4744", \
                        "0.18042, 0.19249, 0.21608, 0.26124, 0.37888, 0.69467, 1.5381");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17069, 0.17654, 0.18865, 0.21177, 0.25688, 0.35747, 0.61562", \
                        "0.17310, 0.17893, 0.19103, 0.21412, 0.25922, 0.35983, 0.61798", \
                        "0.18450, 0.19031, 0.20238, 0.22547, 0.27055, 0.37118, 0.62934", \
                        "0.21448, 0.22030, 0.23240, 0.25545, 0.30054, 0.40115, 0.65936", \
                        "0.27069, 0.27650, 0.28859, 0.31164, 0.35673, 0.45737, 0.71557", \
                        "0.36337, 0.36921, 0.38132, 0.40449, 0.44979, 0.55082, 0.80912", \
                        "0.52425, 0.53009, 0.54217, 0.56528, 0.61045, 0.71127, 0.97013");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020673, 0.029736, 0.053455, 0.11637, 0.28551, 0.73780, 1.9463", \
                        "0.020679, 0.029763, 0.053462, 0.11637, 0.28554, 0.73781, 1.9459", \
                        "0.021007, 0.029896, 0.053450, 0.11648, 0.28552, 0.73809, 1.9459", \
                        "0.022345, 0.030877, 0.054067, 0.11669, 0.28580, 0.73808, 1.9464", \
                        "0.026943, 0.034252, 0.055555, 0.11717, 0.28582, 0.73789, 1.9463", \
                        "0.037521, 0.043846, 0.061308, 0.11819, 0.28620, 0.73830, 1.9463", \
                        "0.050721, 0.057594, 0.071561, 0.12133, 0.28632, 0.73863, 1.9467");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021648, 0.025485, 0.033747, 0.051730, 0.095086, 0.21390, 0.54828", \
                        "0.021645, 0.025466, 0.033762, 0.051739, 0.095082, 0.21392, 0.54827", \
                        "0.021651, 0.025473, 0.033730, 0.051769, 0.095102, 0.21390, 0.54828", \
                        "0.021648, 0.025483, 0.033762, 0.051779, 0.095118, 0.21392, 0.54831", \
                        "0.021665, 0.025472, 0.033769, 0.051764, 0.095103, 0.21392, 0.54829", \
                        "0.021766, 0.025632, 0.033923, 0.052009, 0.095536, 0.21451, 0.54848", \
                        "0.021727, 0.025570, 0.033837, 0.051880, 0.095291, 0.21431, 0.54934");
                }
            }
        }
    }
}
