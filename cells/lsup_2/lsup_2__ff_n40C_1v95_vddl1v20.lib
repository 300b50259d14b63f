/* gatelabs standard cells at ff_n40C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_n40C_1v95_vddl1v20") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v20";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.038514;
        leakage_power () {
            value : 0.047261;
            when : "!A";
        }
        leakage_power () {
            value : 0.029768;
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
            capacitance : 0.0045766;
            rise_capacitance : 0.0045758;
            fall_capacitance : 0.0045773;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.24720;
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
                    values ("0.079758, 0.085819, 0.10042, 0.13592, 0.23243, 0.50998, 1.3165", \
                        "0.086785, 0.092838, 0.10744, 0.14293, 0.23942, 0.51701, 1.3235", \
                        "0.10326, 0.10933, 0.12391, 0.15936, 0.25588, 0.53353, 1.3399", \
                        "0.14317, 0.14918, 0.16365, 0.19889, 0.29527, 0.57308, 1.3796", \
                        "0.23935, 0.24549, 0.25990, 0.29476, 0.39083, 0.66862, 1.4755", \
                        "0.44324, 0.45119, 0.46885, 0.50496, 0.60010, 0.87742, 1.6844", \
                        "0.87522, 0.88474, 0.90645, 0.94687, 1.0410, 1.3173, 2.1237");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.39758, 0.40248, 0.41392, 0.43757, 0.48394, 0.58509, 0.85044", \
                        "0.40310, 0.40800, 0.41946, 0.44310, 0.48946, 0.59063, 0.85603", \
                        "0.41882, 0.42366, 0.43513, 0.45877, 0.50513, 0.60630, 0.87161", \
                        "0.45996, 0.46481, 0.47620, 0.49988, 0.54620, 0.64736, 0.91271", \
                        "0.56067, 0.56552, 0.57692, 0.60051, 0.64681, 0.74789, 1.0132", \
                        "0.79888, 0.80373, 0.81516, 0.83876, 0.88507, 0.98611, 1.2514", \
                        "1.3488, 1.3537, 1.3651, 1.3887, 1.4350, 1.5361, 1.8012");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027704, 0.032609, 0.046603, 0.089820, 0.22628, 0.63031, 1.8077", \
                        "0.027659, 0.032609, 0.046599, 0.089839, 0.22625, 0.63030, 1.8076", \
                        "0.027702, 0.032616, 0.046588, 0.089927, 0.22632, 0.63025, 1.8076", \
                        "0.027622, 0.032453, 0.046508, 0.089843, 0.22609, 0.62999, 1.8079", \
                        "0.030250, 0.034581, 0.047629, 0.090057, 0.22637, 0.63008, 1.8078", \
                        "0.041294, 0.046166, 0.057991, 0.094095, 0.22642, 0.63035, 1.8076", \
                        "0.055439, 0.061253, 0.073594, 0.10351, 0.22724, 0.63067, 1.8076");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027967, 0.030991, 0.038477, 0.055203, 0.096177, 0.21269, 0.56869", \
                        "0.027965, 0.030987, 0.038480, 0.055180, 0.096178, 0.21264, 0.56880", \
                        "0.027933, 0.031014, 0.038476, 0.055228, 0.096199, 0.21265, 0.56873", \
                        "0.027914, 0.030986, 0.038463, 0.055183, 0.096181, 0.21276, 0.56882", \
                        "0.027969, 0.031001, 0.038461, 0.055181, 0.096181, 0.21273, 0.56881", \
                        "0.027935, 0.030976, 0.038461, 0.055183, 0.096184, 0.21275, 0.56878", \
                        "0.027941, 0.030978, 0.038459, 0.055166, 0.096178, 0.21278, 0.56875");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036325, 0.038110, 0.043462, 0.059240, 0.10464, 0.23557, 0.61589", \
                        "0.036281, 0.038063, 0.043414, 0.059195, 0.10459, 0.23553, 0.61585", \
                        "0.036423, 0.038206, 0.043552, 0.059308, 0.10470, 0.23567, 0.61600", \
                        "0.037582, 0.039358, 0.044679, 0.060345, 0.10569, 0.23673, 0.61712", \
                        "0.043010, 0.044726, 0.049912, 0.065380, 0.11057, 0.24167, 0.62219", \
                        "0.056269, 0.057856, 0.062809, 0.077947, 0.12281, 0.25373, 0.63435", \
                        "0.083085, 0.084501, 0.089160, 0.10386, 0.14815, 0.27853, 0.65906");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052535, 0.050635, 0.045365, 0.030324, -0.013954, -0.14420, -0.52427", \
                        "0.052108, 0.050210, 0.044945, 0.029900, -0.014389, -0.14462, -0.52469", \
                        "0.051549, 0.049642, 0.044373, 0.029327, -0.014957, -0.14520, -0.52526", \
                        "0.050999, 0.049097, 0.043813, 0.028770, -0.015536, -0.14577, -0.52584", \
                        "0.050577, 0.048683, 0.043399, 0.028339, -0.015960, -0.14621, -0.52626", \
                        "0.050274, 0.048367, 0.043094, 0.028028, -0.016290, -0.14652, -0.52659", \
                        "0.053731, 0.051824, 0.046548, 0.031478, -0.012850, -0.14307, -0.52311");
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
                    values ("0.079758, 0.085819, 0.10042, 0.13592, 0.23243, 0.50998, 1.3165", \
                        "0.086785, 0.092838, 0.10744, 0.14293, 0.23942, 0.51701, 1.3235", \
                        "0.10326, 0.10933, 0.12391, 0.15936, 0.25588, 0.53353, 1.3399", \
                        "0.14317, 0.14918, 0.16365, 0.19889, 0.29527, 0.57308, 1.3796", \
                        "0.23935, 0.24549, 0.25990, 0.29476, 0.39083, 0.66862, 1.4755", \
                        "0.44324, 0.45119, 0.46885, 0.50496, 0.60010, 0.87742, 1.6844", \
                        "0.87522, 0.88474, 0.90645, 0.94687, 1.0410, 1.3173, 2.1237");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.39758, 0.40248, 0.41392, 0.43757, 0.48394, 0.58509, 0.85044", \
                        "0.40310, 0.40800, 0.41946, 0.44310, 0.48946, 0.59063, 0.85603", \
                        "0.41882, 0.42366, 0.43513, 0.45877, 0.50513, 0.60630, 0.87161", \
                        "0.45996, 0.46481, 0.47620, 0.49988, 0.54620, 0.64736, 0.91271", \
                        "0.56067, 0.56552, 0.57692, 0.60051, 0.64681, 0.74789, 1.0132", \
                        "0.79888, 0.80373, 0.81516, 0.83876, 0.88507, 0.98611, 1.2514", \
                        "1.3488, 1.3537, 1.3651, 1.3887, 1.4350, 1.5361, 1.8012");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027704, 0.032609, 0.046603, 0.089820, 0.22628, 0.63031, 1.8077", \
                        "0.027659, 0.032609, 0.046599, 0.089839, 0.22625, 0.63030, 1.8076", \
                        "0.027702, 0.032616, 0.046588, 0.089927, 0.22632, 0.63025, 1.8076", \
                        "0.027622, 0.032453, 0.046508, 0.089843, 0.22609, 0.62999, 1.8079", \
                        "0.030250, 0.034581, 0.047629, 0.090057, 0.22637, 0.63008, 1.8078", \
                        "0.041294, 0.046166, 0.057991, 0.094095, 0.22642, 0.63035, 1.8076", \
                        "0.055439, 0.061253, 0.073594, 0.10351, 0.22724, 0.63067, 1.8076");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027967, 0.030991, 0.038477, 0.055203, 0.096177, 0.21269, 0.56869", \
                        "0.027965, 0.030987, 0.038480, 0.055180, 0.096178, 0.21264, 0.56880", \
                        "0.027933, 0.031014, 0.038476, 0.055228, 0.096199, 0.21265, 0.56873", \
                        "0.027914, 0.030986, 0.038463, 0.055183, 0.096181, 0.21276, 0.56882", \
                        "0.027969, 0.031001, 0.038461, 0.055181, 0.096181, 0.21273, 0.56881", \
                        "0.027935, 0.030976, 0.038461, 0.055183, 0.096184, 0.21275, 0.56878", \
                        "0.027941, 0.030978, 0.038459, 0.055166, 0.096178, 0.21278, 0.56875");
                }
            }
        }
    }
}
