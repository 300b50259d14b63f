/* gatelabs standard cells at tt_n40C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_n40C_1v80_vddl1v80") {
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0091785;
        leakage_power () {
            value : 0.0091785;
            when : "!A";
        }
        leakage_power () {
            value : 0.0091785;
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
            capacitance : 0.0020575;
            rise_capacitance : 0.0020578;
            fall_capacitance : 0.0020573;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11891;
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
                    values ("0.057145, 0.065098, 0.085213, 0.13711, 0.27433, 0.64024, 1.6171", \
                        "0.061962, 0.069861, 0.089916, 0.14195, 0.27924, 0.64506, 1.6219", \
                        "0.073335, 0.081155, 0.10117, 0.15331, 0.29075, 0.65669, 1.6336", \
                        "0.095077, 0.10297, 0.12304, 0.17516, 0.31270, 0.67881, 1.6557", \
                        "0.12604, 0.13414, 0.15435, 0.20659, 0.34438, 0.71060, 1.6877", \
                        "0.16451, 0.17348, 0.19441, 0.24662, 0.38457, 0.75104, 1.7282", \
                        "0.19458, 0.20635, 0.23077, 0.28421, 0.42176, 0.78832, 1.7658");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066388, 0.071925, 0.084623, 0.11431, 0.18970, 0.38986, 0.92425", \
                        "0.072472, 0.078013, 0.090716, 0.12042, 0.19581, 0.39597, 0.93036", \
                        "0.087257, 0.092796, 0.10552, 0.13527, 0.21068, 0.41091, 0.94528", \
                        "0.12221, 0.12772, 0.14051, 0.17039, 0.24590, 0.44618, 0.98059", \
                        "0.19121, 0.19733, 0.21102, 0.24197, 0.31778, 0.51809, 1.0525", \
                        "0.31192, 0.31963, 0.33567, 0.36871, 0.44582, 0.64686, 1.1812", \
                        "0.52279, 0.53315, 0.55442, 0.59406, 0.67415, 0.87520, 1.4105");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026063, 0.035999, 0.062806, 0.13534, 0.32915, 0.84683, 2.2297", \
                        "0.026116, 0.036006, 0.062858, 0.13535, 0.32936, 0.84694, 2.2298", \
                        "0.026158, 0.035971, 0.062866, 0.13537, 0.32940, 0.84700, 2.2298", \
                        "0.027029, 0.036670, 0.063137, 0.13535, 0.32920, 0.84691, 2.2298", \
                        "0.029115, 0.038249, 0.064007, 0.13601, 0.32951, 0.84715, 2.2295", \
                        "0.034826, 0.042924, 0.066644, 0.13663, 0.33006, 0.84759, 2.2299", \
                        "0.048079, 0.055579, 0.075946, 0.13981, 0.33042, 0.84798, 2.2302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018416, 0.023471, 0.036593, 0.071722, 0.16869, 0.43147, 1.1340", \
                        "0.018421, 0.023465, 0.036591, 0.071733, 0.16869, 0.43145, 1.1341", \
                        "0.018446, 0.023503, 0.036611, 0.071726, 0.16867, 0.43151, 1.1340", \
                        "0.018634, 0.023673, 0.036684, 0.071748, 0.16868, 0.43153, 1.1341", \
                        "0.022189, 0.027028, 0.039505, 0.073535, 0.16906, 0.43153, 1.1341", \
                        "0.030158, 0.034910, 0.046565, 0.078151, 0.17160, 0.43247, 1.1340", \
                        "0.044314, 0.050079, 0.062626, 0.091318, 0.17664, 0.43399, 1.1354");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0063521, 0.0077979, 0.011539, 0.021281, 0.047069, 0.11588, 0.29958", \
                        "0.0062078, 0.0076440, 0.011381, 0.021134, 0.046929, 0.11574, 0.29944", \
                        "0.0059584, 0.0073799, 0.011107, 0.020882, 0.046712, 0.11554, 0.29924", \
                        "0.0056919, 0.0071023, 0.010816, 0.020599, 0.046459, 0.11532, 0.29903", \
                        "0.0054964, 0.0068937, 0.010595, 0.020372, 0.046253, 0.11515, 0.29888", \
                        "0.0054074, 0.0067966, 0.010481, 0.020238, 0.046130, 0.11505, 0.29882", \
                        "0.0054840, 0.0068634, 0.010530, 0.020267, 0.046154, 0.11508, 0.29889");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011276, 0.010012, 0.0065036, -0.0030835, -0.028829, -0.097619, -0.28132", \
                        "0.011153, 0.0098880, 0.0063829, -0.0031979, -0.028941, -0.097731, -0.28143", \
                        "0.011000, 0.0097307, 0.0062311, -0.0033315, -0.029060, -0.097846, -0.28155", \
                        "0.010815, 0.0095400, 0.0060524, -0.0034705, -0.029163, -0.097929, -0.28162", \
                        "0.010664, 0.0093798, 0.0058890, -0.0036016, -0.029247, -0.097986, -0.28167", \
                        "0.010593, 0.0092930, 0.0057872, -0.0037022, -0.029304, -0.098003, -0.28166", \
                        "0.010680, 0.0093707, 0.0058398, -0.0036676, -0.029253, -0.097908, -0.28154");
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
                    values ("0.057145, 0.065098, 0.085213, 0.13711, 0.27433, 0.64024, 1.6171", \
                        "0.061962, 0.069861, 0.089916, 0.14195, 0.27924, 0.64506, 1.6219", \
                        "0.073335, 0.081155, 0.10117, 0.15331, 0.29075, 0.65669, 1.6336", \
                        "0.095077, 0.10297, 0.12304, 0.17516, 0.31270, 0.67881, 1.6557", \
                        "0.12604, 0.13414, 0.15435, 0.20659, 0.34438, 0.71060, 1.6877", \
                        "0.16451, 0.17348, 0.19441, 0.24662, 0.38457, 0.75104, 1.7282", \
                        "0.19458, 0.20635, 0.23077, 0.28421, 0.42176, 0.78832, 1.7658");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066388, 0.071925, 0.084623, 0.11431, 0.18970, 0.38986, 0.92425", \
                        "0.072472, 0.078013, 0.090716, 0.12042, 0.19581, 0.39597, 0.93036", \
                        "0.087257, 0.092796, 0.10552, 0.13527, 0.21068, 0.41091, 0.94528", \
                        "0.12221, 0.12772, 0.14051, 0.17039, 0.24590, 0.44618, 0.98059", \
                        "0.19121, 0.19733, 0.21102, 0.24197, 0.31778, 0.51809, 1.0525", \
                        "0.31192, 0.31963, 0.33567, 0.36871, 0.44582, 0.64686, 1.1812", \
                        "0.52279, 0.53315, 0.55442, 0.59406, 0.67415, 0.87520, 1.4105");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026063, 0.035999, 0.062806, 0.13534, 0.32915, 0.84683, 2.2297", \
                        "0.026116, 0.036006, 0.062858, 0.13535, 0.32936, 0.84694, 2.2298", \
                        "0.026158, 0.035971, 0.062866, 0.13537, 0.32940, 0.84700, 2.2298", \
                        "0.027029, 0.036670, 0.063137, 0.13535, 0.32920, 0.84691, 2.2298", \
                        "0.029115, 0.038249, 0.064007, 0.13601, 0.32951, 0.84715, 2.2295", \
                        "0.034826, 0.042924, 0.066644, 0.13663, 0.33006, 0.84759, 2.2299", \
                        "0.048079, 0.055579, 0.075946, 0.13981, 0.33042, 0.84798, 2.2302");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018416, 0.023471, 0.036593, 0.071722, 0.16869, 0.43147, 1.1340", \
                        "0.018421, 0.023465, 0.036591, 0.071733, 0.16869, 0.43145, 1.1341", \
                        "0.018446, 0.023503, 0.036611, 0.071726, 0.16867, 0.43151, 1.1340", \
                        "0.018634, 0.023673, 0.036684, 0.071748, 0.16868, 0.43153, 1.1341", \
                        "0.022189, 0.027028, 0.039505, 0.073535, 0.16906, 0.43153, 1.1341", \
                        "0.030158, 0.034910, 0.046565, 0.078151, 0.17160, 0.43247, 1.1340", \
                        "0.044314, 0.050079, 0.062626, 0.091318, 0.17664, 0.43399, 1.1354");
                }
            }
        }
    }
}
