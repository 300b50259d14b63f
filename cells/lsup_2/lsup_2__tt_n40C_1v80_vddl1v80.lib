/* gatelabs standard cells at tt_n40C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_n40C_1v80_vddl1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80_vddl1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.027477;
        leakage_power () {
            value : 0.028767;
            when : "!A";
        }
        leakage_power () {
            value : 0.026188;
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
            capacitance : 0.0046501;
            rise_capacitance : 0.0046491;
            fall_capacitance : 0.0046511;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.22071;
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
                    values ("0.043435, 0.049041, 0.064325, 0.10537, 0.21939, 0.54810, 1.5040", \
                        "0.048699, 0.054245, 0.069391, 0.11041, 0.22458, 0.55339, 1.5094", \
                        "0.060726, 0.066162, 0.081134, 0.12205, 0.23645, 0.56555, 1.5216", \
                        "0.082145, 0.087674, 0.10271, 0.14346, 0.25786, 0.58728, 1.5436", \
                        "0.11616, 0.12206, 0.13744, 0.17838, 0.29284, 0.62237, 1.5790", \
                        "0.17159, 0.17893, 0.19582, 0.23706, 0.35124, 0.68097, 1.6377", \
                        "0.27032, 0.28053, 0.30165, 0.34445, 0.45798, 0.78733, 1.7444");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.27129, 0.27797, 0.29263, 0.32118, 0.37526, 0.48964, 0.78369", \
                        "0.27285, 0.27947, 0.29409, 0.32261, 0.37669, 0.49105, 0.78511", \
                        "0.28418, 0.29083, 0.30540, 0.33387, 0.38790, 0.50224, 0.79633", \
                        "0.31725, 0.32389, 0.33846, 0.36690, 0.42094, 0.53528, 0.82928", \
                        "0.38893, 0.39556, 0.41012, 0.43858, 0.49260, 0.60696, 0.90103", \
                        "0.51735, 0.52403, 0.53875, 0.56731, 0.62140, 0.73579, 1.0299", \
                        "0.74489, 0.75156, 0.76616, 0.79469, 0.84885, 0.96348, 1.2583");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018301, 0.024918, 0.043922, 0.097931, 0.25594, 0.71791, 2.0637", \
                        "0.018391, 0.024932, 0.043939, 0.097963, 0.25581, 0.71784, 2.0637", \
                        "0.018452, 0.024940, 0.043881, 0.097886, 0.25596, 0.71779, 2.0638", \
                        "0.019640, 0.025907, 0.044451, 0.097975, 0.25596, 0.71779, 2.0637", \
                        "0.022692, 0.028521, 0.046151, 0.098919, 0.25611, 0.71786, 2.0635", \
                        "0.031206, 0.036096, 0.051142, 0.10045, 0.25667, 0.71816, 2.0639", \
                        "0.047343, 0.051694, 0.062952, 0.10457, 0.25727, 0.71851, 2.0643");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032312, 0.035849, 0.044093, 0.062410, 0.10569, 0.22399, 0.58911", \
                        "0.032383, 0.035846, 0.044070, 0.062355, 0.10564, 0.22400, 0.58914", \
                        "0.032283, 0.035866, 0.044063, 0.062418, 0.10569, 0.22397, 0.58913", \
                        "0.032343, 0.035848, 0.044069, 0.062408, 0.10569, 0.22396, 0.58914", \
                        "0.032327, 0.035841, 0.044063, 0.062416, 0.10565, 0.22394, 0.58914", \
                        "0.032653, 0.036145, 0.044483, 0.062738, 0.10589, 0.22402, 0.58915", \
                        "0.032498, 0.036005, 0.044269, 0.062662, 0.10604, 0.22467, 0.59006");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029237, 0.030978, 0.035850, 0.049449, 0.087968, 0.19938, 0.52333", \
                        "0.029203, 0.030920, 0.035746, 0.049332, 0.087897, 0.19934, 0.52333", \
                        "0.029147, 0.030817, 0.035598, 0.049153, 0.087806, 0.19934, 0.52340", \
                        "0.029907, 0.031558, 0.036264, 0.049768, 0.088443, 0.20009, 0.52419", \
                        "0.032398, 0.033999, 0.038641, 0.052062, 0.090714, 0.20242, 0.52665", \
                        "0.038505, 0.040034, 0.044572, 0.057869, 0.096424, 0.20817, 0.53250", \
                        "0.052683, 0.054094, 0.058458, 0.071598, 0.11001, 0.22168, 0.54609");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.048963, 0.047509, 0.043250, 0.030657, -0.0069568, -0.11792, -0.44175", \
                        "0.047796, 0.046330, 0.042067, 0.029455, -0.0081756, -0.11913, -0.44298", \
                        "0.046855, 0.045391, 0.041122, 0.028491, -0.0091512, -0.12011, -0.44399", \
                        "0.046224, 0.044767, 0.040497, 0.027855, -0.0097988, -0.12075, -0.44457", \
                        "0.046396, 0.044930, 0.040662, 0.028019, -0.0096319, -0.12058, -0.44439", \
                        "0.047232, 0.045767, 0.041490, 0.028853, -0.0088200, -0.11976, -0.44357", \
                        "0.049356, 0.047887, 0.043612, 0.030958, -0.0067164, -0.11767, -0.44147");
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
                    values ("0.043435, 0.049041, 0.064325, 0.10537, 0.21939, 0.54810, 1.5040", \
                        "0.048699, 0.054245, 0.069391, 0.11041, 0.22458, 0.55339, 1.5094", \
                        "0.060726, 0.066162, 0.081134, 0.12205, 0.23645, 0.56555, 1.5216", \
                        "0.082145, 0.087674, 0.10271, 0.14346, 0.25786, 0.58728, 1.5436", \
                        "0.11616, 0.12206, 0.13744, 0.17838, 0.29284, 0.62237, 1.5790", \
                        "0.17159, 0.17893, 0.19582, 0.23706, 0.35124, 0.68097, 1.6377", \
                        "0.27032, 0.28053, 0.30165, 0.34445, 0.45798, 0.78733, 1.7444");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.27129, 0.27797, 0.29263, 0.32118, 0.37526, 0.48964, 0.78369", \
                        "0.27285, 0.27947, 0.29409, 0.32261, 0.37669, 0.49105, 0.78511", \
                        "0.28418, 0.29083, 0.30540, 0.33387, 0.38790, 0.50224, 0.79633", \
                        "0.31725, 0.32389, 0.33846, 0.36690, 0.42094, 0.53528, 0.82928", \
                        "0.38893, 0.39556, 0.41012, 0.43858, 0.49260, 0.60696, 0.90103", \
                        "0.51735, 0.52403, 0.53875, 0.56731, 0.62140, 0.73579, 1.0299", \
                        "0.74489, 0.75156, 0.76616, 0.79469, 0.84885, 0.96348, 1.2583");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.018301, 0.024918, 0.043922, 0.097931, 0.25594, 0.71791, 2.0637", \
                        "0.018391, 0.024932, 0.043939, 0.097963, 0.25581, 0.71784, 2.0637", \
                        "0.018452, 0.024940, 0.043881, 0.097886, 0.25596, 0.71779, 2.0638", \
                        "0.019640, 0.025907, 0.044451, 0.097975, 0.25596, 0.71779, 2.0637", \
                        "0.022692, 0.028521, 0.046151, 0.098919, 0.25611, 0.71786, 2.0635", \
                        "0.031206, 0.036096, 0.051142, 0.10045, 0.25667, 0.71816, 2.0639", \
                        "0.047343, 0.051694, 0.062952, 0.10457, 0.25727, 0.71851, 2.0643");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.032312, 0.035849, 0.044093, 0.062410, 0.10569, 0.22399, 0.58911", \
                        "0.032383, 0.035846, 0.044070, 0.062355, 0.10564, 0.22400, 0.58914", \
                        "0.032283, 0.035866, 0.044063, 0.062418, 0.10569, 0.22397, 0.58913", \
                        "0.032343, 0.035848, 0.044069, 0.062408, 0.10569, 0.22396, 0.58914", \
                        "0.032327, 0.035841, 0.044063, 0.062416, 0.10565, 0.22394, 0.58914", \
                        "0.032653, 0.036145, 0.044483, 0.062738, 0.10589, 0.22402, 0.58915", \
                        "0.032498, 0.036005, 0.044269, 0.062662, 0.10604, 0.22467, 0.59006");
                }
            }
        }
    }
}
