/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_027C_1v95") {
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
    nom_temperature : 27.000;
    nom_voltage : 1.9500;
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.9500);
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
        cell_leakage_power : 0.043398;
        leakage_power () {
            value : 0.043079;
            when : "!A";
        }
        leakage_power () {
            value : 0.043717;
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
            capacitance : 0.0049058;
            rise_capacitance : 0.0049076;
            fall_capacitance : 0.0049041;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14602;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035047, 0.041937, 0.059382, 0.10310, 0.21705, 0.51966, 1.3274", \
                        "0.039181, 0.045973, 0.063355, 0.10718, 0.22123, 0.52407, 1.3318", \
                        "0.046481, 0.053170, 0.070385, 0.11421, 0.22856, 0.53143, 1.3393", \
                        "0.055603, 0.062357, 0.079575, 0.12341, 0.23782, 0.54099, 1.3490", \
                        "0.064522, 0.071915, 0.089397, 0.13296, 0.24733, 0.55071, 1.3589", \
                        "0.065802, 0.075277, 0.094887, 0.13824, 0.25180, 0.55506, 1.3634", \
                        "0.043311, 0.054937, 0.078498, 0.12278, 0.23474, 0.53690, 1.3451");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16041, 0.16635, 0.17895, 0.20354, 0.25211, 0.36208, 0.64669", \
                        "0.16149, 0.16740, 0.17998, 0.20453, 0.25309, 0.36310, 0.64773", \
                        "0.17056, 0.17648, 0.18903, 0.21357, 0.26212, 0.37213, 0.65677", \
                        "0.19256, 0.19846, 0.21102, 0.23554, 0.28409, 0.39410, 0.67870", \
                        "0.22821, 0.23418, 0.24683, 0.27143, 0.32004, 0.43006, 0.71468", \
                        "0.28743, 0.29335, 0.30596, 0.33062, 0.37947, 0.49007, 0.77525", \
                        "0.40861, 0.41471, 0.42771, 0.45311, 0.50308, 0.61462, 0.90036");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020237, 0.028941, 0.051660, 0.11178, 0.27313, 0.70471, 1.8580", \
                        "0.020271, 0.028960, 0.051695, 0.11172, 0.27304, 0.70480, 1.8579", \
                        "0.020797, 0.029256, 0.051749, 0.11179, 0.27314, 0.70460, 1.8580", \
                        "0.022447, 0.030496, 0.052577, 0.11201, 0.27319, 0.70477, 1.8578", \
                        "0.027416, 0.034489, 0.054528, 0.11275, 0.27350, 0.70466, 1.8579", \
                        "0.037147, 0.044089, 0.061228, 0.11437, 0.27376, 0.70517, 1.8580", \
                        "0.049496, 0.057606, 0.073197, 0.11920, 0.27361, 0.70517, 1.8586");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022456, 0.026530, 0.035584, 0.055445, 0.10363, 0.23705, 0.61119", \
                        "0.022464, 0.026531, 0.035588, 0.055432, 0.10364, 0.23709, 0.61123", \
                        "0.022484, 0.026524, 0.035612, 0.055469, 0.10365, 0.23710, 0.61122", \
                        "0.022466, 0.026533, 0.035593, 0.055453, 0.10366, 0.23709, 0.61121", \
                        "0.022800, 0.026876, 0.035937, 0.055693, 0.10376, 0.23709, 0.61123", \
                        "0.022649, 0.026752, 0.035895, 0.055862, 0.10426, 0.23813, 0.61168", \
                        "0.023743, 0.027933, 0.037292, 0.057615, 0.10626, 0.23936, 0.61298");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028881, 0.030620, 0.035110, 0.046680, 0.077033, 0.15784, 0.37346", \
                        "0.028882, 0.030593, 0.035070, 0.046683, 0.077100, 0.15792, 0.37354", \
                        "0.029275, 0.030949, 0.035376, 0.046992, 0.077469, 0.15837, 0.37400", \
                        "0.031159, 0.032776, 0.037125, 0.048679, 0.079177, 0.16014, 0.37586", \
                        "0.036412, 0.037953, 0.042189, 0.053611, 0.084077, 0.16508, 0.38083", \
                        "0.049032, 0.050476, 0.054548, 0.065775, 0.096052, 0.17700, 0.39281", \
                        "0.077255, 0.078591, 0.082444, 0.093351, 0.12327, 0.20398, 0.41974");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052795, 0.051202, 0.047071, 0.036002, 0.0059701, -0.074710, -0.29029", \
                        "0.051378, 0.049789, 0.045626, 0.034551, 0.0044935, -0.076166, -0.29165", \
                        "0.050562, 0.048960, 0.044803, 0.033696, 0.0036472, -0.077006, -0.29253", \
                        "0.051039, 0.049437, 0.045277, 0.034158, 0.0041047, -0.076543, -0.29210", \
                        "0.052867, 0.051258, 0.047093, 0.035960, 0.0059272, -0.074713, -0.29027", \
                        "0.057451, 0.055851, 0.051666, 0.040528, 0.010477, -0.070147, -0.28565", \
                        "0.072073, 0.070465, 0.066266, 0.055117, 0.025055, -0.055567, -0.27109");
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
                    values ("0.035047, 0.041937, 0.059382, 0.10310, 0.21705, 0.51966, 1.3274", \
                        "0.039181, 0.045973, 0.063355, 0.10718, 0.22123, 0.52407, 1.3318", \
                        "0.046481, 0.053170, 0.070385, 0.11421, 0.22856, 0.53143, 1.3393", \
                        "0.055603, 0.062357, 0.079575, 0.12341, 0.23782, 0.54099, 1.3490", \
                        "0.064522, 0.071915, 0.089397, 0.13296, 0.24733, 0.55071, 1.3589", \
                        "0.065802, 0.075277, 0.094887, 0.13824, 0.25180, 0.55506, 1.3634", \
                        "0.043311, 0.054937, 0.078498, 0.12278, 0.23474, 0.53690, 1.3451");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16041, 0.16635, 0.17895, 0.20354, 0.25211, 0.36208, 0.64669", \
                        "0.16149, 0.16740, 0.17998, 0.20453, 0.25309, 0.36310, 0.64773", \
                        "0.17056, 0.17648, 0.18903, 0.21357, 0.26212, 0.37213, 0.65677", \
                        "0.19256, 0.19846, 0.21102, 0.23554, 0.28409, 0.39410, 0.67870", \
                        "0.22821, 0.23418, 0.24683, 0.27143, 0.32004, 0.43006, 0.71468", \
                        "0.28743, 0.29335, 0.30596, 0.33062, 0.37947, 0.49007, 0.77525", \
                        "0.40861, 0.41471, 0.42771, 0.45311, 0.50308, 0.61462, 0.90036");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020237, 0.028941, 0.051660, 0.11178, 0.27313, 0.70471, 1.8580", \
                        "0.020271, 0.028960, 0.051695, 0.11172, 0.27304, 0.70480, 1.8579", \
                        "0.020797, 0.029256, 0.051749, 0.11179, 0.27314, 0.70460, 1.8580", \
                        "0.022447, 0.030496, 0.052577, 0.11201, 0.27319, 0.70477, 1.8578", \
                        "0.027416, 0.034489, 0.054528, 0.11275, 0.27350, 0.70466, 1.8579", \
                        "0.037147, 0.044089, 0.061228, 0.11437, 0.27376, 0.70517, 1.8580", \
                        "0.049496, 0.057606, 0.073197, 0.11920, 0.27361, 0.70517, 1.8586");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022456, 0.026530, 0.035584, 0.055445, 0.10363, 0.23705, 0.61119", \
                        "0.022464, 0.026531, 0.035588, 0.055432, 0.10364, 0.23709, 0.61123", \
                        "0.022484, 0.026524, 0.035612, 0.055469, 0.10365, 0.23710, 0.61122", \
                        "0.022466, 0.026533, 0.035593, 0.055453, 0.10366, 0.23709, 0.61121", \
                        "0.022800, 0.026876, 0.035937, 0.055693, 0.10376, 0.23709, 0.61123", \
                        "0.022649, 0.026752, 0.035895, 0.055862, 0.10426, 0.23813, 0.61168", \
                        "0.023743, 0.027933, 0.037292, 0.057615, 0.10626, 0.23936, 0.61298");
                }
            }
        }
    }
}
