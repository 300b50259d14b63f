/* gatelabs standard cells at ff_n40C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_n40C_1v95_vddl1v00") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v00";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.038070;
        leakage_power () {
            value : 0.046820;
            when : "!A";
        }
        leakage_power () {
            value : 0.029321;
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
            capacitance : 0.0044521;
            rise_capacitance : 0.0044532;
            fall_capacitance : 0.0044510;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.24710;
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
                    values ("0.19776, 0.20827, 0.23289, 0.27888, 0.37448, 0.65104, 1.4575", \
                        "0.20587, 0.21640, 0.24100, 0.28690, 0.38249, 0.65916, 1.4655", \
                        "0.22470, 0.23519, 0.25984, 0.30567, 0.40124, 0.67791, 1.4843", \
                        "0.26904, 0.27947, 0.30396, 0.34968, 0.44525, 0.72191, 1.5284", \
                        "0.37534, 0.38577, 0.41011, 0.45549, 0.55101, 0.82764, 1.6342", \
                        "0.63811, 0.64850, 0.67267, 0.71791, 0.81323, 1.0897, 1.8962", \
                        "1.2736, 1.2835, 1.3070, 1.3509, 1.4454, 1.7209, 2.5271");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("1.5776, 1.5825, 1.5939, 1.6174, 1.6637, 1.7645, 2.0294", \
                        "1.5823, 1.5870, 1.5986, 1.6223, 1.6685, 1.7693, 2.0342", \
                        "1.5961, 1.6010, 1.6123, 1.6361, 1.6823, 1.7831, 2.0481", \
                        "1.6355, 1.6403, 1.6518, 1.6753, 1.7215, 1.8222, 2.0873", \
                        "1.7400, 1.7448, 1.7562, 1.7796, 1.8256, 1.9259, 2.1906", \
                        "1.9943, 1.9991, 2.0105, 2.0341, 2.0802, 2.1807, 2.4448", \
                        "2.5938, 2.5987, 2.6101, 2.6337, 2.6799, 2.7809, 3.0452");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.062391, 0.069291, 0.083443, 0.11175, 0.22909, 0.63069, 1.8080", \
                        "0.062282, 0.069174, 0.083338, 0.11163, 0.22900, 0.63050, 1.8081", \
                        "0.062179, 0.069038, 0.083240, 0.11161, 0.22907, 0.63060, 1.8080", \
                        "0.062078, 0.068869, 0.082975, 0.11138, 0.22905, 0.63072, 1.8082", \
                        "0.061400, 0.068204, 0.082350, 0.11089, 0.22885, 0.63069, 1.8082", \
                        "0.060567, 0.067320, 0.081595, 0.11046, 0.22899, 0.63078, 1.8083", \
                        "0.060041, 0.066235, 0.080112, 0.10987, 0.22885, 0.63073, 1.8084");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028222, 0.031235, 0.038680, 0.055405, 0.096273, 0.21269, 0.56879", \
                        "0.028212, 0.031222, 0.038670, 0.055406, 0.096273, 0.21268, 0.56878", \
                        "0.028223, 0.031267, 0.038704, 0.055412, 0.096301, 0.21275, 0.56875", \
                        "0.028237, 0.031275, 0.038688, 0.055391, 0.096290, 0.21270, 0.56876", \
                        "0.028246, 0.031238, 0.038689, 0.055427, 0.096301, 0.21275, 0.56876", \
                        "0.028233, 0.031254, 0.038715, 0.055414, 0.096324, 0.21272, 0.56866", \
                        "0.028256, 0.031277, 0.038703, 0.055426, 0.096324, 0.21272, 0.56864");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.054576, 0.055902, 0.060442, 0.075228, 0.11988, 0.25074, 0.63119", \
                        "0.054445, 0.055776, 0.060326, 0.075103, 0.11976, 0.25062, 0.63107", \
                        "0.054375, 0.055703, 0.060272, 0.075047, 0.11970, 0.25057, 0.63102", \
                        "0.054690, 0.056033, 0.060582, 0.075355, 0.12000, 0.25086, 0.63134", \
                        "0.056593, 0.057937, 0.062515, 0.077283, 0.12190, 0.25275, 0.63327", \
                        "0.065388, 0.066747, 0.071330, 0.086121, 0.13065, 0.26139, 0.64197", \
                        "0.092731, 0.094093, 0.098668, 0.11325, 0.15736, 0.28756, 0.66800");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.10924, 0.10733, 0.10201, 0.086825, 0.042439, -0.087745, -0.46767", \
                        "0.10879, 0.10688, 0.10156, 0.086385, 0.042000, -0.088183, -0.46813", \
                        "0.10804, 0.10613, 0.10081, 0.085640, 0.041261, -0.088921, -0.46884", \
                        "0.10703, 0.10511, 0.099784, 0.084604, 0.040209, -0.089986, -0.46989", \
                        "0.10599, 0.10407, 0.098745, 0.083551, 0.039156, -0.091064, -0.47098", \
                        "0.10510, 0.10318, 0.097845, 0.082657, 0.038262, -0.091917, -0.47184", \
                        "0.10435, 0.10244, 0.097096, 0.081909, 0.037518, -0.092638, -0.47257");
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
                    values ("0.19776, 0.20827, 0.23289, 0.27888, 0.37448, 0.65104, 1.4575", \
                        "0.20587, 0.21640, 0.24100, 0.28690, 0.38249, 0.65916, 1.4655", \
                        "0.22470, 0.23519, 0.25984, 0.30567, 0.40124, 0.67791, 1.4843", \
                        "0.26904, 0.27947, 0.30396, 0.34968, 0.44525, 0.72191, 1.5284", \
                        "0.37534, 0.38577, 0.41011, 0.45549, 0.55101, 0.82764, 1.6342", \
                        "0.63811, 0.64850, 0.67267, 0.71791, 0.81323, 1.0897, 1.8962", \
                        "1.2736, 1.2835, 1.3070, 1.3509, 1.4454, 1.7209, 2.5271");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("1.5776, 1.5825, 1.5939, 1.6174, 1.6637, 1.7645, 2.0294", \
                        "1.5823, 1.5870, 1.5986, 1.6223, 1.6685, 1.7693, 2.0342", \
                        "1.5961, 1.6010, 1.6123, 1.6361, 1.6823, 1.7831, 2.0481", \
                        "1.6355, 1.6403, 1.6518, 1.6753, 1.7215, 1.8222, 2.0873", \
                        "1.7400, 1.7448, 1.7562, 1.7796, 1.8256, 1.9259, 2.1906", \
                        "1.9943, 1.9991, 2.0105, 2.0341, 2.0802, 2.1807, 2.4448", \
                        "2.5938, 2.5987, 2.6101, 2.6337, 2.6799, 2.7809, 3.0452");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.062391, 0.069291, 0.083443, 0.11175, 0.22909, 0.63069, 1.8080", \
                        "0.062282, 0.069174, 0.083338, 0.11163, 0.22900, 0.63050, 1.8081", \
                        "0.062179, 0.069038, 0.083240, 0.11161, 0.22907, 0.63060, 1.8080", \
                        "0.062078, 0.068869, 0.082975, 0.11138, 0.22905, 0.63072, 1.8082", \
                        "0.061400, 0.068204, 0.082350, 0.11089, 0.22885, 0.63069, 1.8082", \
                        "0.060567, 0.067320, 0.081595, 0.11046, 0.22899, 0.63078, 1.8083", \
                        "0.060041, 0.066235, 0.080112, 0.10987, 0.22885, 0.63073, 1.8084");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028222, 0.031235, 0.038680, 0.055405, 0.096273, 0.21269, 0.56879", \
                        "0.028212, 0.031222, 0.038670, 0.055406, 0.096273, 0.21268, 0.56878", \
                        "0.028223, 0.031267, 0.038704, 0.055412, 0.096301, 0.21275, 0.56875", \
                        "0.028237, 0.031275, 0.038688, 0.055391, 0.096290, 0.21270, 0.56876", \
                        "0.028246, 0.031238, 0.038689, 0.055427, 0.096301, 0.21275, 0.56876", \
                        "0.028233, 0.031254, 0.038715, 0.055414, 0.096324, 0.21272, 0.56866", \
                        "0.028256, 0.031277, 0.038703, 0.055426, 0.096324, 0.21272, 0.56864");
                }
            }
        }
    }
}
