/* gatelabs standard cells at ff_125C_1v95_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_125C_1v95_vddl1v60") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v60";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 2.2967;
        leakage_power () {
            value : 2.6313;
            when : "!A";
        }
        leakage_power () {
            value : 1.9621;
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
            capacitance : 0.0049267;
            rise_capacitance : 0.0049286;
            fall_capacitance : 0.0049248;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14601;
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
                    values ("0.043524, 0.050663, 0.068707, 0.11355, 0.22932, 0.53664, 1.3564", \
                        "0.048578, 0.055659, 0.073624, 0.11848, 0.23434, 0.54168, 1.3615", \
                        "0.060276, 0.067173, 0.084866, 0.12963, 0.24569, 0.55315, 1.3730", \
                        "0.081578, 0.088685, 0.10627, 0.15057, 0.26655, 0.57418, 1.3942", \
                        "0.11620, 0.12441, 0.14275, 0.18665, 0.30201, 0.60937, 1.4295", \
                        "0.17546, 0.18519, 0.20591, 0.24954, 0.36310, 0.66963, 1.4893", \
                        "0.27945, 0.28986, 0.31237, 0.35663, 0.46776, 0.77133, 1.5896");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18501, 0.19111, 0.20432, 0.23100, 0.28522, 0.41007, 0.73537", \
                        "0.18623, 0.19231, 0.20551, 0.23217, 0.28638, 0.41124, 0.73650", \
                        "0.19466, 0.20074, 0.21391, 0.24055, 0.29475, 0.41959, 0.74500", \
                        "0.21865, 0.22473, 0.23791, 0.26453, 0.31872, 0.44358, 0.76894", \
                        "0.25825, 0.26433, 0.27746, 0.30409, 0.35828, 0.48320, 0.80849", \
                        "0.31210, 0.31819, 0.33142, 0.35816, 0.41258, 0.53798, 0.86360", \
                        "0.39774, 0.40389, 0.41725, 0.44429, 0.49927, 0.62525, 0.95171");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022065, 0.030578, 0.053126, 0.11270, 0.27362, 0.70520, 1.8579", \
                        "0.022076, 0.030599, 0.053153, 0.11274, 0.27362, 0.70503, 1.8580", \
                        "0.022372, 0.030792, 0.053181, 0.11279, 0.27343, 0.70495, 1.8579", \
                        "0.025328, 0.033064, 0.054176, 0.11290, 0.27342, 0.70505, 1.8577", \
                        "0.032049, 0.039240, 0.058201, 0.11411, 0.27384, 0.70521, 1.8578", \
                        "0.041449, 0.049255, 0.066579, 0.11714, 0.27414, 0.70521, 1.8581", \
                        "0.049201, 0.057600, 0.074736, 0.12189, 0.27461, 0.70591, 1.8584");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024406, 0.028721, 0.038793, 0.061684, 0.11809, 0.27474, 0.71187", \
                        "0.024394, 0.028727, 0.038797, 0.061695, 0.11811, 0.27477, 0.71163", \
                        "0.024386, 0.028727, 0.038801, 0.061693, 0.11814, 0.27473, 0.71174", \
                        "0.024399, 0.028727, 0.038801, 0.061714, 0.11810, 0.27472, 0.71170", \
                        "0.024457, 0.028792, 0.038843, 0.061751, 0.11810, 0.27476, 0.71162", \
                        "0.024585, 0.028953, 0.039071, 0.062049, 0.11864, 0.27547, 0.71199", \
                        "0.025096, 0.029483, 0.039703, 0.062859, 0.11965, 0.27645, 0.71336");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030932, 0.032632, 0.037104, 0.048600, 0.078983, 0.15994, 0.37558", \
                        "0.030980, 0.032667, 0.037109, 0.048713, 0.079130, 0.16001, 0.37564", \
                        "0.031628, 0.033261, 0.037640, 0.049222, 0.079689, 0.16059, 0.37625", \
                        "0.034032, 0.035599, 0.039848, 0.051302, 0.081761, 0.16270, 0.37842", \
                        "0.039996, 0.041459, 0.045527, 0.056733, 0.087012, 0.16794, 0.38367", \
                        "0.053098, 0.054437, 0.058284, 0.069111, 0.098944, 0.17956, 0.39523", \
                        "0.079849, 0.081089, 0.084743, 0.095206, 0.12437, 0.20423, 0.41949");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050769, 0.049024, 0.044657, 0.033370, 0.0032422, -0.077483, -0.29307", \
                        "0.049643, 0.047896, 0.043513, 0.032221, 0.0020706, -0.078637, -0.29422", \
                        "0.048750, 0.047000, 0.042607, 0.031302, 0.0011511, -0.079576, -0.29514", \
                        "0.048764, 0.047019, 0.042641, 0.031324, 0.0011651, -0.079542, -0.29512", \
                        "0.050343, 0.048582, 0.044182, 0.032854, 0.0026910, -0.077988, -0.29355", \
                        "0.053669, 0.051925, 0.047514, 0.036163, 0.0060026, -0.074684, -0.29024", \
                        "0.062586, 0.060817, 0.056406, 0.045026, 0.014844, -0.065835, -0.28139");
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
                    values ("0.043524, 0.050663, 0.068707, 0.11355, 0.22932, 0.53664, 1.3564", \
                        "0.048578, 0.055659, 0.073624, 0.11848, 0.23434, 0.54168, 1.3615", \
                        "0.060276, 0.067173, 0.084866, 0.12963, 0.24569, 0.55315, 1.3730", \
                        "0.081578, 0.088685, 0.10627, 0.15057, 0.26655, 0.57418, 1.3942", \
                        "0.11620, 0.12441, 0.14275, 0.18665, 0.30201, 0.60937, 1.4295", \
                        "0.17546, 0.18519, 0.20591, 0.24954, 0.36310, 0.66963, 1.4893", \
                        "0.27945, 0.28986, 0.31237, 0.35663, 0.46776, 0.77133, 1.5896");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.18501, 0.19111, 0.20432, 0.23100, 0.28522, 0.41007, 0.73537", \
                        "0.18623, 0.19231, 0.20551, 0.23217, 0.28638, 0.41124, 0.73650", \
                        "0.19466, 0.20074, 0.21391, 0.24055, 0.29475, 0.41959, 0.74500", \
                        "0.21865, 0.22473, 0.23791, 0.26453, 0.31872, 0.44358, 0.76894", \
                        "0.25825, 0.26433, 0.27746, 0.30409, 0.35828, 0.48320, 0.80849", \
                        "0.31210, 0.31819, 0.33142, 0.35816, 0.41258, 0.53798, 0.86360", \
                        "0.39774, 0.40389, 0.41725, 0.44429, 0.49927, 0.62525, 0.95171");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022065, 0.030578, 0.053126, 0.11270, 0.27362, 0.70520, 1.8579", \
                        "0.022076, 0.030599, 0.053153, 0.11274, 0.27362, 0.70503, 1.8580", \
                        "0.022372, 0.030792, 0.053181, 0.11279, 0.27343, 0.70495, 1.8579", \
                        "0.025328, 0.033064, 0.054176, 0.11290, 0.27342, 0.70505, 1.8577", \
                        "0.032049, 0.039240, 0.058201, 0.11411, 0.27384, 0.70521, 1.8578", \
                        "0.041449, 0.049255, 0.066579, 0.11714, 0.27414, 0.70521, 1.8581", \
                        "0.049201, 0.057600, 0.074736, 0.12189, 0.27461, 0.70591, 1.8584");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024406, 0.028721, 0.038793, 0.061684, 0.11809, 0.27474, 0.71187", \
                        "0.024394, 0.028727, 0.038797, 0.061695, 0.11811, 0.27477, 0.71163", \
                        "0.024386, 0.028727, 0.038801, 0.061693, 0.11814, 0.27473, 0.71174", \
                        "0.024399, 0.028727, 0.038801, 0.061714, 0.11810, 0.27472, 0.71170", \
                        "0.024457, 0.028792, 0.038843, 0.061751, 0.11810, 0.27476, 0.71162", \
                        "0.024585, 0.028953, 0.039071, 0.062049, 0.11864, 0.27547, 0.71199", \
                        "0.025096, 0.029483, 0.039703, 0.062859, 0.11965, 0.27645, 0.71336");
                }
            }
        }
    }
}
