/* gatelabs standard cells at tt_027C_1v80_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_027C_1v80_vddl1v20") {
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
    operating_conditions ("tt_027C_1v80_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v20";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0031800;
        leakage_power () {
            value : 0.0029148;
            when : "!A";
        }
        leakage_power () {
            value : 0.0034451;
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
            capacitance : 0.0018524;
            rise_capacitance : 0.0018528;
            fall_capacitance : 0.0018521;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.038685;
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
                    values ("0.10838, 0.13094, 0.18974, 0.34547, 0.76109, 1.8714, 4.8366", \
                        "0.11271, 0.13552, 0.19464, 0.35060, 0.76627, 1.8766, 4.8417", \
                        "0.12335, 0.14609, 0.20565, 0.36208, 0.77796, 1.8882, 4.8534", \
                        "0.14306, 0.16585, 0.22550, 0.38240, 0.79867, 1.9091, 4.8742", \
                        "0.16817, 0.19137, 0.25179, 0.40891, 0.82563, 1.9362, 4.9014", \
                        "0.19283, 0.21584, 0.27599, 0.43429, 0.85205, 1.9629, 4.9282", \
                        "0.19167, 0.21501, 0.27507, 0.43269, 0.85123, 1.9634, 4.9288");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20405, 0.21657, 0.24518, 0.31198, 0.48127, 0.93133, 2.1331", \
                        "0.21061, 0.22311, 0.25174, 0.31854, 0.48784, 0.93791, 2.1397", \
                        "0.22887, 0.24135, 0.26997, 0.33677, 0.50611, 0.95619, 2.1579", \
                        "0.27490, 0.28738, 0.31600, 0.38282, 0.55224, 1.0022, 2.2040", \
                        "0.38443, 0.39686, 0.42555, 0.49251, 0.66199, 1.1120, 2.3137", \
                        "0.63984, 0.65226, 0.68103, 0.74821, 0.91783, 1.3680, 2.5697", \
                        "1.2217, 1.2350, 1.2651, 1.3330, 1.5030, 1.9531, 3.1548");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076536, 0.10694, 0.18802, 0.40474, 0.98388, 2.5305, 6.6606", \
                        "0.076648, 0.10694, 0.18802, 0.40474, 0.98380, 2.5305, 6.6606", \
                        "0.076494, 0.10694, 0.18800, 0.40461, 0.98385, 2.5305, 6.6605", \
                        "0.076804, 0.10698, 0.18806, 0.40475, 0.98389, 2.5305, 6.6606", \
                        "0.078755, 0.10912, 0.18953, 0.40504, 0.98390, 2.5305, 6.6606", \
                        "0.080063, 0.10978, 0.19064, 0.40753, 0.98506, 2.5305, 6.6605", \
                        "0.084283, 0.11297, 0.19195, 0.40809, 0.98763, 2.5321, 6.6605");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046622, 0.058015, 0.087719, 0.16743, 0.38882, 0.99042, 2.5990", \
                        "0.046658, 0.058035, 0.087712, 0.16742, 0.38882, 0.99049, 2.5992", \
                        "0.046622, 0.058016, 0.087710, 0.16742, 0.38882, 0.99051, 2.5992", \
                        "0.046644, 0.058085, 0.087735, 0.16742, 0.38879, 0.99050, 2.5990", \
                        "0.046884, 0.058243, 0.087791, 0.16742, 0.38883, 0.99043, 2.5992", \
                        "0.047152, 0.058513, 0.087959, 0.16746, 0.38882, 0.99050, 2.5993", \
                        "0.052760, 0.063456, 0.091619, 0.16905, 0.38902, 0.99056, 2.5994");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0024429, 0.0030599, 0.0046732, 0.0089548, 0.020396, 0.050789, 0.12774", \
                        "0.0024094, 0.0030325, 0.0046559, 0.0089453, 0.020387, 0.050781, 0.12774", \
                        "0.0023539, 0.0029785, 0.0046138, 0.0089191, 0.020367, 0.050764, 0.12775", \
                        "0.0022819, 0.0029060, 0.0045455, 0.0088668, 0.020327, 0.050735, 0.12780", \
                        "0.0021921, 0.0028140, 0.0044512, 0.0087825, 0.020258, 0.050696, 0.12799", \
                        "0.0020997, 0.0027165, 0.0043528, 0.0086802, 0.020170, 0.050666, 0.12851", \
                        "0.0020194, 0.0026340, 0.0042669, 0.0085910, 0.020082, 0.050651, 0.12962");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0056186, 0.0050497, 0.0034785, -0.00079586, -0.012248, -0.042828, -0.12447", \
                        "0.0055412, 0.0049720, 0.0034016, -0.00087145, -0.012324, -0.042903, -0.12455", \
                        "0.0054584, 0.0048886, 0.0033186, -0.00095274, -0.012405, -0.042984, -0.12463", \
                        "0.0053889, 0.0048183, 0.0032498, -0.0010170, -0.012467, -0.043047, -0.12469", \
                        "0.0053304, 0.0047576, 0.0031895, -0.0010687, -0.012513, -0.043089, -0.12474", \
                        "0.0052585, 0.0046834, 0.0031198, -0.0011252, -0.012550, -0.043121, -0.12477", \
                        "0.0051921, 0.0046146, 0.0030495, -0.0011871, -0.012595, -0.043152, -0.12479");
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
                    values ("0.10838, 0.13094, 0.18974, 0.34547, 0.76109, 1.8714, 4.8366", \
                        "0.11271, 0.13552, 0.19464, 0.35060, 0.76627, 1.8766, 4.8417", \
                        "0.12335, 0.14609, 0.20565, 0.36208, 0.77796, 1.8882, 4.8534", \
                        "0.14306, 0.16585, 0.22550, 0.38240, 0.79867, 1.9091, 4.8742", \
                        "0.16817, 0.19137, 0.25179, 0.40891, 0.82563, 1.9362, 4.9014", \
                        "0.19283, 0.21584, 0.27599, 0.43429, 0.85205, 1.9629, 4.9282", \
                        "0.19167, 0.21501, 0.27507, 0.43269, 0.85123, 1.9634, 4.9288");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.20405, 0.21657, 0.24518, 0.31198, 0.48127, 0.93133, 2.1331", \
                        "0.21061, 0.22311, 0.25174, 0.31854, 0.48784, 0.93791, 2.1397", \
                        "0.22887, 0.24135, 0.26997, 0.33677, 0.50611, 0.95619, 2.1579", \
                        "0.27490, 0.28738, 0.31600, 0.38282, 0.55224, 1.0022, 2.2040", \
                        "0.38443, 0.39686, 0.42555, 0.49251, 0.66199, 1.1120, 2.3137", \
                        "0.63984, 0.65226, 0.68103, 0.74821, 0.91783, 1.3680, 2.5697", \
                        "1.2217, 1.2350, 1.2651, 1.3330, 1.5030, 1.9531, 3.1548");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.076536, 0.10694, 0.18802, 0.40474, 0.98388, 2.5305, 6.6606", \
                        "0.076648, 0.10694, 0.18802, 0.40474, 0.98380, 2.5305, 6.6606", \
                        "0.076494, 0.10694, 0.18800, 0.40461, 0.98385, 2.5305, 6.6605", \
                        "0.076804, 0.10698, 0.18806, 0.40475, 0.98389, 2.5305, 6.6606", \
                        "0.078755, 0.10912, 0.18953, 0.40504, 0.98390, 2.5305, 6.6606", \
                        "0.080063, 0.10978, 0.19064, 0.40753, 0.98506, 2.5305, 6.6605", \
                        "0.084283, 0.11297, 0.19195, 0.40809, 0.98763, 2.5321, 6.6605");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046622, 0.058015, 0.087719, 0.16743, 0.38882, 0.99042, 2.5990", \
                        "0.046658, 0.058035, 0.087712, 0.16742, 0.38882, 0.99049, 2.5992", \
                        "0.046622, 0.058016, 0.087710, 0.16742, 0.38882, 0.99051, 2.5992", \
                        "0.046644, 0.058085, 0.087735, 0.16742, 0.38879, 0.99050, 2.5990", \
                        "0.046884, 0.058243, 0.087791, 0.16742, 0.38883, 0.99043, 2.5992", \
                        "0.047152, 0.058513, 0.087959, 0.16746, 0.38882, 0.99050, 2.5993", \
                        "0.052760, 0.063456, 0.091619, 0.16905, 0.38902, 0.99056, 2.5994");
                }
            }
        }
    }
}
