/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__tt_027C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.021072;
        leakage_power () {
            value : 0.023857;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.022338;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.017155;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.020937;
            when : "CIN&H";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0087421;
            rise_capacitance : 0.0056356;
            fall_capacitance : 0.011848;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0011585;
            rise_capacitance : 0.0011586;
            fall_capacitance : 0.0011583;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0011311;
            rise_capacitance : 0.0011314;
            fall_capacitance : 0.0011308;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.055800;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21426, 0.23324, 0.28249, 0.41032, 0.75038, 1.6663, 4.1226", \
                        "0.21845, 0.23745, 0.28681, 0.41491, 0.75513, 1.6709, 4.1271", \
                        "0.22733, 0.24633, 0.29577, 0.42433, 0.76507, 1.6808, 4.1365", \
                        "0.24468, 0.26367, 0.31335, 0.44296, 0.78520, 1.7012, 4.1565", \
                        "0.29040, 0.30956, 0.35962, 0.49024, 0.83414, 1.7508, 4.2053", \
                        "0.46396, 0.48448, 0.53326, 0.64535, 0.94492, 1.8631, 4.3165", \
                        "0.82965, 0.86008, 0.93312, 1.0917, 1.4070, 2.1762, 4.5671");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17088, 0.18251, 0.21226, 0.28683, 0.47053, 0.91932, 2.0128", \
                        "0.17613, 0.18776, 0.21755, 0.29212, 0.47580, 0.92453, 2.0180", \
                        "0.18934, 0.20104, 0.23087, 0.30544, 0.48910, 0.93779, 2.0313", \
                        "0.22107, 0.23282, 0.26281, 0.33752, 0.52110, 0.96964, 2.0629", \
                        "0.29103, 0.30292, 0.33324, 0.40835, 0.59211, 1.0406, 2.1338", \
                        "0.41485, 0.42691, 0.45757, 0.53323, 0.71777, 1.1665, 2.2601", \
                        "0.62999, 0.64245, 0.67382, 0.75060, 0.93610, 1.3857, 2.4796");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12266, 0.14291, 0.19670, 0.34084, 0.72810, 1.7634, 4.5294", \
                        "0.12272, 0.14299, 0.19674, 0.34085, 0.72818, 1.7634, 4.5294", \
                        "0.12285, 0.14291, 0.19676, 0.34086, 0.72801, 1.7635, 4.5294", \
                        "0.12271, 0.14294, 0.19655, 0.34082, 0.72811, 1.7635, 4.5294", \
                        "0.12352, 0.14337, 0.19683, 0.34103, 0.72821, 1.7636, 4.5295", \
                        "0.14172, 0.15771, 0.20059, 0.34203, 0.72824, 1.7636, 4.5292", \
                        "0.19296, 0.21647, 0.27276, 0.39571, 0.73193, 1.7637, 4.5294");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.088825, 0.10090, 0.13175, 0.20732, 0.38604, 0.80393, 1.7974", \
                        "0.088801, 0.10087, 0.13172, 0.20730, 0.38606, 0.80391, 1.7974", \
                        "0.088732, 0.10082, 0.13167, 0.20725, 0.38604, 0.80386, 1.7975", \
                        "0.089978, 0.10125, 0.13161, 0.20721, 0.38598, 0.80388, 1.7971", \
                        "0.10181, 0.11290, 0.14208, 0.21552, 0.39049, 0.80582, 1.7983", \
                        "0.12952, 0.13934, 0.16568, 0.23530, 0.41110, 0.81975, 1.8050", \
                        "0.19492, 0.20633, 0.23372, 0.29681, 0.45645, 0.86086, 1.8344");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033693, 0.036269, 0.042947, 0.059989, 0.10403, 0.23112, 0.57459", \
                        "0.033577, 0.036122, 0.042751, 0.059781, 0.10390, 0.23111, 0.57456", \
                        "0.034058, 0.036552, 0.043087, 0.060054, 0.10427, 0.23123, 0.57464", \
                        "0.036606, 0.039057, 0.045504, 0.062379, 0.10662, 0.23233, 0.57570", \
                        "0.044087, 0.046624, 0.053193, 0.070165, 0.11446, 0.23691, 0.58025", \
                        "0.060240, 0.063243, 0.070815, 0.089207, 0.13458, 0.25190, 0.59262", \
                        "0.094179, 0.097829, 0.10704, 0.12913, 0.17990, 0.30066, 0.62190");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022855, 0.021462, 0.017763, 0.0079804, -0.017915, -0.086787, -0.27051", \
                        "0.022746, 0.021356, 0.017661, 0.0078803, -0.018018, -0.086892, -0.27062", \
                        "0.022657, 0.021273, 0.017588, 0.0078094, -0.018096, -0.086982, -0.27072", \
                        "0.022619, 0.021246, 0.017579, 0.0078179, -0.018096, -0.086998, -0.27075", \
                        "0.022690, 0.021330, 0.017690, 0.0079743, -0.017920, -0.086822, -0.27060", \
                        "0.023224, 0.021864, 0.018236, 0.0085521, -0.017308, -0.086233, -0.27001", \
                        "0.024924, 0.023556, 0.019917, 0.010228, -0.015614, -0.084546, -0.26840");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!H";
                sdf_cond : "H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.21426, 0.23324, 0.28249, 0.41032, 0.75038, 1.6663, 4.1226", \
                        "0.21845, 0.23745, 0.28681, 0.41491, 0.75513, 1.6709, 4.1271", \
                        "0.22733, 0.24633, 0.29577, 0.42433, 0.76507, 1.6808, 4.1365", \
                        "0.24468, 0.26367, 0.31335, 0.44296, 0.78520, 1.7012, 4.1565", \
                        "0.29040, 0.30956, 0.35962, 0.49024, 0.83414, 1.7508, 4.2053", \
                        "0.39233, 0.41254, 0.46446, 0.59791, 0.94492, 1.8631, 4.3165", \
                        "0.59632, 0.61852, 0.67509, 0.81778, 1.1793, 2.1104, 4.5671");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17088, 0.18251, 0.21226, 0.28683, 0.47053, 0.91932, 2.0128", \
                        "0.17613, 0.18776, 0.21755, 0.29212, 0.47580, 0.92453, 2.0180", \
                        "0.18934, 0.20104, 0.23087, 0.30544, 0.48910, 0.93779, 2.0313", \
                        "0.22107, 0.23282, 0.26281, 0.33752, 0.52110, 0.96964, 2.0629", \
                        "0.29103, 0.30292, 0.33324, 0.40835, 0.59211, 1.0406, 2.1338", \
                        "0.41485, 0.42691, 0.45757, 0.53323, 0.71777, 1.1665, 2.2601", \
                        "0.62999, 0.64245, 0.67382, 0.75060, 0.93610, 1.3857, 2.4796");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12266, 0.14291, 0.19670, 0.34084, 0.72810, 1.7634, 4.5294", \
                        "0.12272, 0.14299, 0.19674, 0.34085, 0.72818, 1.7634, 4.5294", \
                        "0.12285, 0.14291, 0.19676, 0.34086, 0.72801, 1.7635, 4.5294", \
                        "0.12271, 0.14294, 0.19655, 0.34082, 0.72811, 1.7635, 4.5294", \
                        "0.12352, 0.14337, 0.19683, 0.34103, 0.72821, 1.7636, 4.5295", \
                        "0.12645, 0.14617, 0.19872, 0.34203, 0.72824, 1.7636, 4.5292", \
                        "0.13245, 0.15189, 0.20480, 0.34740, 0.73193, 1.7637, 4.5294");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.088825, 0.10090, 0.13175, 0.20732, 0.38604, 0.80393, 1.7974", \
                        "0.088801, 0.10087, 0.13172, 0.20730, 0.38606, 0.80391, 1.7974", \
                        "0.088732, 0.10082, 0.13167, 0.20725, 0.38604, 0.80386, 1.7975", \
                        "0.088734, 0.10077, 0.13161, 0.20721, 0.38598, 0.80388, 1.7971", \
                        "0.089182, 0.10120, 0.13186, 0.20734, 0.38604, 0.80394, 1.7974", \
                        "0.091665, 0.10329, 0.13337, 0.20841, 0.38676, 0.80446, 1.7977", \
                        "0.098459, 0.10946, 0.13841, 0.21177, 0.38853, 0.80539, 1.7983");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "H";
                sdf_cond : "H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13971, 0.15601, 0.19860, 0.30891, 0.59632, 1.3564, 3.3815", \
                        "0.14472, 0.16088, 0.20324, 0.31347, 0.60119, 1.3617, 3.3870", \
                        "0.15774, 0.17369, 0.21566, 0.32548, 0.61357, 1.3748, 3.4006", \
                        "0.19174, 0.20745, 0.24894, 0.35825, 0.64633, 1.4084, 3.4353", \
                        "0.27686, 0.29259, 0.33398, 0.44304, 0.73085, 1.4935, 3.5214", \
                        "0.46396, 0.48448, 0.53326, 0.64535, 0.93460, 1.6979, 3.7270", \
                        "0.82965, 0.86008, 0.93312, 1.0917, 1.4070, 2.1762, 4.2075");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11313, 0.12496, 0.15505, 0.22977, 0.41294, 0.86041, 1.9520", \
                        "0.11095, 0.12277, 0.15280, 0.22746, 0.41059, 0.85804, 1.9496", \
                        "0.10816, 0.11994, 0.15007, 0.22486, 0.40818, 0.85574, 1.9477", \
                        "0.10548, 0.11749, 0.14806, 0.22369, 0.40804, 0.85656, 1.9493", \
                        "0.096284, 0.10951, 0.14276, 0.22314, 0.41106, 0.86265, 1.9582", \
                        "0.073064, 0.088601, 0.12595, 0.21304, 0.41398, 0.87677, 1.9796", \
                        "-0.0053750, 0.016833, 0.067861, 0.17722, 0.40236, 0.89593, 2.0255");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10854, 0.12796, 0.17999, 0.31991, 0.69382, 1.6927, 4.3602", \
                        "0.10849, 0.12795, 0.18001, 0.31978, 0.69382, 1.6927, 4.3602", \
                        "0.10859, 0.12801, 0.18025, 0.31999, 0.69377, 1.6927, 4.3602", \
                        "0.10857, 0.12792, 0.18027, 0.32001, 0.69372, 1.6927, 4.3602", \
                        "0.11025, 0.12868, 0.18011, 0.31988, 0.69385, 1.6927, 4.3602", \
                        "0.14172, 0.15771, 0.20059, 0.32508, 0.69395, 1.6928, 4.3602", \
                        "0.19296, 0.21647, 0.27276, 0.39571, 0.71449, 1.6928, 4.3603");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.084875, 0.097028, 0.12807, 0.20416, 0.38361, 0.80202, 1.7956", \
                        "0.084724, 0.096834, 0.12794, 0.20404, 0.38354, 0.80200, 1.7956", \
                        "0.084894, 0.097031, 0.12808, 0.20417, 0.38363, 0.80210, 1.7960", \
                        "0.089978, 0.10125, 0.13091, 0.20569, 0.38468, 0.80279, 1.7964", \
                        "0.10181, 0.11290, 0.14208, 0.21552, 0.39049, 0.80582, 1.7983", \
                        "0.12952, 0.13934, 0.16568, 0.23530, 0.41110, 0.81975, 1.8050", \
                        "0.19492, 0.20633, 0.23372, 0.29681, 0.45645, 0.86086, 1.8344");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19552, 0.21508, 0.26617, 0.39875, 0.74631, 1.6687, 4.1286", \
                        "0.20008, 0.21961, 0.27067, 0.40322, 0.75071, 1.6730, 4.1328", \
                        "0.21194, 0.23136, 0.28216, 0.41448, 0.76189, 1.6841, 4.1439", \
                        "0.24366, 0.26283, 0.31310, 0.44468, 0.79157, 1.7135, 4.1730", \
                        "0.32002, 0.33914, 0.38911, 0.51977, 0.86509, 1.7855, 4.2439", \
                        "0.48296, 0.50301, 0.55478, 0.68744, 1.0329, 1.9505, 4.4052", \
                        "0.82279, 0.84482, 0.90094, 1.0426, 1.4013, 2.3260, 4.7769");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11862, 0.13058, 0.16095, 0.23627, 0.42042, 0.86904, 1.9619", \
                        "0.12361, 0.13555, 0.16594, 0.24129, 0.42545, 0.87408, 1.9671", \
                        "0.13769, 0.14968, 0.18013, 0.25555, 0.43972, 0.88831, 1.9813", \
                        "0.17792, 0.18989, 0.22044, 0.29600, 0.48037, 0.92903, 2.0219", \
                        "0.27962, 0.29168, 0.32233, 0.39823, 0.58318, 1.0325, 2.1261", \
                        "0.50928, 0.52387, 0.55784, 0.63579, 0.82242, 1.2737, 2.3694", \
                        "0.97545, 0.99733, 1.0486, 1.1560, 1.3617, 1.8192, 2.9207");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12285, 0.14288, 0.19655, 0.34098, 0.72805, 1.7635, 4.5294", \
                        "0.12270, 0.14291, 0.19644, 0.34102, 0.72817, 1.7635, 4.5293", \
                        "0.12277, 0.14286, 0.19674, 0.34103, 0.72800, 1.7635, 4.5294", \
                        "0.12277, 0.14297, 0.19676, 0.34088, 0.72811, 1.7635, 4.5294", \
                        "0.12300, 0.14294, 0.19687, 0.34099, 0.72819, 1.7636, 4.5294", \
                        "0.12502, 0.14539, 0.19847, 0.34161, 0.72825, 1.7637, 4.5295", \
                        "0.12871, 0.14842, 0.20145, 0.34535, 0.73037, 1.7636, 4.5296");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.087156, 0.099294, 0.13026, 0.20606, 0.38513, 0.80325, 1.7967", \
                        "0.087162, 0.099267, 0.13022, 0.20603, 0.38511, 0.80325, 1.7970", \
                        "0.087093, 0.099222, 0.13015, 0.20596, 0.38504, 0.80317, 1.7969", \
                        "0.087271, 0.099344, 0.13024, 0.20596, 0.38504, 0.80318, 1.7965", \
                        "0.091196, 0.10245, 0.13237, 0.20737, 0.38592, 0.80372, 1.7972", \
                        "0.12441, 0.13258, 0.15557, 0.21932, 0.39058, 0.80638, 1.7989", \
                        "0.19990, 0.21167, 0.23930, 0.29929, 0.43408, 0.81884, 1.8053");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028061, 0.030825, 0.038058, 0.056808, 0.10587, 0.23584, 0.57993", \
                        "0.028190, 0.030952, 0.038173, 0.056922, 0.10598, 0.23593, 0.58002", \
                        "0.028790, 0.031536, 0.038711, 0.057421, 0.10646, 0.23640, 0.58050", \
                        "0.031213, 0.033910, 0.040998, 0.059584, 0.10854, 0.23844, 0.58254", \
                        "0.038154, 0.040850, 0.047893, 0.066331, 0.11503, 0.24468, 0.58868", \
                        "0.053686, 0.056482, 0.063730, 0.082424, 0.13112, 0.26032, 0.60383", \
                        "0.086717, 0.089706, 0.097394, 0.11698, 0.16709, 0.29705, 0.64006");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012583, 0.011257, 0.0076883, -0.0019069, -0.027632, -0.096401, -0.28008", \
                        "0.012561, 0.011238, 0.0076720, -0.0019194, -0.027643, -0.096407, -0.28008", \
                        "0.012601, 0.011277, 0.0077176, -0.0018615, -0.027570, -0.096328, -0.28000", \
                        "0.012939, 0.011611, 0.0080519, -0.0015201, -0.027210, -0.095952, -0.27962", \
                        "0.014185, 0.012839, 0.0092435, -0.00035751, -0.026058, -0.094803, -0.27845", \
                        "0.017715, 0.016325, 0.012641, 0.0028898, -0.022970, -0.091844, -0.27553", \
                        "0.026258, 0.024840, 0.021078, 0.011115, -0.015131, -0.084407, -0.26850");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN";
                sdf_cond : "CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13362, 0.14945, 0.19097, 0.29942, 0.58499, 1.3439, 3.3685", \
                        "0.13802, 0.15378, 0.19528, 0.30378, 0.58953, 1.3486, 3.3733", \
                        "0.14906, 0.16476, 0.20615, 0.31479, 0.60103, 1.3606, 3.3855", \
                        "0.17430, 0.18986, 0.23103, 0.33967, 0.62633, 1.3865, 3.4119", \
                        "0.22279, 0.23860, 0.27993, 0.38869, 0.67577, 1.4368, 3.4629", \
                        "0.31281, 0.32938, 0.37266, 0.48503, 0.77627, 1.5405, 3.5686", \
                        "0.48669, 0.50499, 0.55207, 0.67184, 0.97711, 1.7586, 3.7979");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11862, 0.13058, 0.16095, 0.23627, 0.42042, 0.86904, 1.9619", \
                        "0.12361, 0.13555, 0.16594, 0.24129, 0.42545, 0.87408, 1.9671", \
                        "0.13769, 0.14968, 0.18013, 0.25555, 0.43972, 0.88831, 1.9813", \
                        "0.17792, 0.18989, 0.22044, 0.29600, 0.48037, 0.92903, 2.0219", \
                        "0.27962, 0.29168, 0.32233, 0.39823, 0.58318, 1.0325, 2.1261", \
                        "0.50928, 0.52387, 0.55784, 0.63579, 0.82242, 1.2737, 2.3694", \
                        "0.97545, 0.99733, 1.0486, 1.1560, 1.3617, 1.8191, 2.9199");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10819, 0.12782, 0.18012, 0.31978, 0.69381, 1.6927, 4.3602", \
                        "0.10817, 0.12784, 0.18014, 0.31991, 0.69387, 1.6926, 4.3601", \
                        "0.10805, 0.12773, 0.17994, 0.31998, 0.69379, 1.6927, 4.3602", \
                        "0.10793, 0.12773, 0.17996, 0.31988, 0.69387, 1.6926, 4.3602", \
                        "0.10940, 0.12885, 0.18084, 0.31998, 0.69380, 1.6927, 4.3600", \
                        "0.11189, 0.13131, 0.18335, 0.32260, 0.69455, 1.6928, 4.3603", \
                        "0.11519, 0.13442, 0.18616, 0.32621, 0.70002, 1.6945, 4.3603");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.087156, 0.099294, 0.13026, 0.20606, 0.38513, 0.80325, 1.7967", \
                        "0.087162, 0.099267, 0.13022, 0.20603, 0.38511, 0.80325, 1.7970", \
                        "0.087093, 0.099222, 0.13015, 0.20596, 0.38504, 0.80317, 1.7969", \
                        "0.087271, 0.099344, 0.13024, 0.20596, 0.38504, 0.80318, 1.7965", \
                        "0.091196, 0.10245, 0.13237, 0.20737, 0.38592, 0.80372, 1.7972", \
                        "0.12441, 0.13258, 0.15557, 0.21932, 0.39058, 0.80638, 1.7989", \
                        "0.19990, 0.21167, 0.23930, 0.29929, 0.43408, 0.81884, 1.8053");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "CIN";
                sdf_cond : "CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19552, 0.21508, 0.26617, 0.39875, 0.74631, 1.6687, 4.1286", \
                        "0.20008, 0.21961, 0.27067, 0.40322, 0.75071, 1.6730, 4.1328", \
                        "0.21194, 0.23136, 0.28216, 0.41448, 0.76189, 1.6841, 4.1439", \
                        "0.24366, 0.26283, 0.31310, 0.44468, 0.79157, 1.7135, 4.1730", \
                        "0.32002, 0.33914, 0.38911, 0.51977, 0.86509, 1.7855, 4.2439", \
                        "0.48296, 0.50301, 0.55478, 0.68744, 1.0329, 1.9505, 4.4052", \
                        "0.82279, 0.84482, 0.90094, 1.0426, 1.4013, 2.3260, 4.7769");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11224, 0.12394, 0.15387, 0.22860, 0.41209, 0.86009, 1.9524", \
                        "0.11770, 0.12941, 0.15934, 0.23407, 0.41756, 0.86552, 1.9579", \
                        "0.13313, 0.14491, 0.17495, 0.24972, 0.43318, 0.88119, 1.9734", \
                        "0.17524, 0.18713, 0.21737, 0.29245, 0.47615, 0.92430, 2.0167", \
                        "0.27794, 0.28998, 0.32057, 0.39631, 0.58088, 1.0299, 2.1228", \
                        "0.50769, 0.52234, 0.55640, 0.63452, 0.82130, 1.2725, 2.3678", \
                        "0.97380, 0.99568, 1.0470, 1.1547, 1.3609, 1.8192, 2.9207");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12285, 0.14288, 0.19655, 0.34098, 0.72805, 1.7635, 4.5294", \
                        "0.12270, 0.14291, 0.19644, 0.34102, 0.72817, 1.7635, 4.5293", \
                        "0.12277, 0.14286, 0.19674, 0.34103, 0.72800, 1.7635, 4.5294", \
                        "0.12277, 0.14297, 0.19676, 0.34088, 0.72811, 1.7635, 4.5294", \
                        "0.12300, 0.14294, 0.19687, 0.34099, 0.72819, 1.7636, 4.5294", \
                        "0.12502, 0.14539, 0.19847, 0.34161, 0.72825, 1.7637, 4.5295", \
                        "0.12871, 0.14842, 0.20145, 0.34535, 0.73037, 1.7636, 4.5296");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.086027, 0.098195, 0.12916, 0.20508, 0.38429, 0.80253, 1.7962", \
                        "0.086041, 0.098131, 0.12915, 0.20506, 0.38427, 0.80256, 1.7963", \
                        "0.086070, 0.098159, 0.12915, 0.20502, 0.38431, 0.80251, 1.7961", \
                        "0.086494, 0.098519, 0.12944, 0.20526, 0.38441, 0.80262, 1.7963", \
                        "0.090808, 0.10196, 0.13183, 0.20678, 0.38534, 0.80327, 1.7965", \
                        "0.12418, 0.13244, 0.15526, 0.21887, 0.39006, 0.80599, 1.7983", \
                        "0.19973, 0.21163, 0.23901, 0.29890, 0.43327, 0.81814, 1.8052");
                }
            }
        }
    }
}
