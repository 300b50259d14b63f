/* gatelabs standard cells at tt_027C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_027C_1v80_vddl1v40") {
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
    operating_conditions ("tt_027C_1v80_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v40";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.025677;
        leakage_power () {
            value : 0.028114;
            when : "!A";
        }
        leakage_power () {
            value : 0.023240;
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
            capacitance : 0.0045819;
            rise_capacitance : 0.0045789;
            fall_capacitance : 0.0045849;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.23973;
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
                    values ("0.062614, 0.068204, 0.082949, 0.12156, 0.22604, 0.52526, 1.3945", \
                        "0.068873, 0.074474, 0.089195, 0.12778, 0.23223, 0.53152, 1.4008", \
                        "0.083836, 0.089395, 0.10404, 0.14247, 0.24694, 0.54634, 1.4157", \
                        "0.11966, 0.12514, 0.13957, 0.17773, 0.28222, 0.58181, 1.4514", \
                        "0.19418, 0.20047, 0.21568, 0.25377, 0.35796, 0.65771, 1.5276", \
                        "0.33877, 0.34733, 0.36585, 0.40538, 0.50921, 0.80874, 1.6788", \
                        "0.63794, 0.64960, 0.67426, 0.71808, 0.82119, 1.1201, 1.9899");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.32923, 0.33615, 0.35170, 0.38239, 0.44087, 0.56568, 0.89073", \
                        "0.33285, 0.33975, 0.35531, 0.38602, 0.44448, 0.56929, 0.89441", \
                        "0.34574, 0.35261, 0.36814, 0.39882, 0.45725, 0.58210, 0.90727", \
                        "0.38195, 0.38887, 0.40433, 0.43499, 0.49341, 0.61822, 0.94341", \
                        "0.47140, 0.47831, 0.49380, 0.52443, 0.58281, 0.70764, 1.0327", \
                        "0.66609, 0.67297, 0.68848, 0.71908, 0.77747, 0.90219, 1.2274", \
                        "1.0267, 1.0336, 1.0492, 1.0799, 1.1384, 1.2634, 1.5884");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.020719, 0.026497, 0.043555, 0.092435, 0.23697, 0.66212, 1.9017", \
                        "0.020703, 0.026525, 0.043596, 0.092422, 0.23686, 0.66213, 1.9017", \
                        "0.020711, 0.026534, 0.043611, 0.092483, 0.23702, 0.66212, 1.9016", \
                        "0.021027, 0.026785, 0.043649, 0.092376, 0.23706, 0.66218, 1.9018", \
                        "0.026872, 0.031806, 0.046648, 0.093223, 0.23703, 0.66191, 1.9020", \
                        "0.039356, 0.044350, 0.056389, 0.097027, 0.23772, 0.66234, 1.9017", \
                        "0.056975, 0.062932, 0.073779, 0.10570, 0.23850, 0.66255, 1.9018");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033273, 0.037337, 0.046625, 0.066828, 0.11443, 0.24747, 0.65904", \
                        "0.033271, 0.037347, 0.046647, 0.066795, 0.11442, 0.24748, 0.65908", \
                        "0.033269, 0.037334, 0.046654, 0.066819, 0.11447, 0.24752, 0.65910", \
                        "0.033265, 0.037357, 0.046587, 0.066807, 0.11443, 0.24748, 0.65913", \
                        "0.033289, 0.037308, 0.046646, 0.066815, 0.11451, 0.24748, 0.65903", \
                        "0.033278, 0.037299, 0.046609, 0.066797, 0.11444, 0.24749, 0.65907", \
                        "0.033398, 0.037466, 0.046779, 0.067017, 0.11476, 0.24792, 0.65915");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.031764, 0.033417, 0.038197, 0.051842, 0.090519, 0.20204, 0.52606", \
                        "0.031733, 0.033388, 0.038166, 0.051794, 0.090483, 0.20201, 0.52604", \
                        "0.031853, 0.033493, 0.038241, 0.051816, 0.090520, 0.20208, 0.52611", \
                        "0.032824, 0.034430, 0.039092, 0.052585, 0.091299, 0.20297, 0.52711", \
                        "0.036607, 0.038147, 0.042697, 0.056048, 0.094698, 0.20646, 0.53071", \
                        "0.045476, 0.046905, 0.051280, 0.064396, 0.10288, 0.21460, 0.53900", \
                        "0.064712, 0.066019, 0.070163, 0.083003, 0.12116, 0.23264, 0.55708");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.045931, 0.044407, 0.040030, 0.027335, -0.010261, -0.12115, -0.44499", \
                        "0.045266, 0.043735, 0.039368, 0.026667, -0.010947, -0.12184, -0.44566", \
                        "0.044515, 0.042973, 0.038588, 0.025877, -0.011737, -0.12264, -0.44645", \
                        "0.043878, 0.042339, 0.037948, 0.025235, -0.012393, -0.12329, -0.44710", \
                        "0.043457, 0.041920, 0.037534, 0.024823, -0.012821, -0.12372, -0.44752", \
                        "0.044634, 0.043081, 0.038702, 0.025982, -0.011653, -0.12256, -0.44636", \
                        "0.047630, 0.046090, 0.041706, 0.028972, -0.0086805, -0.11957, -0.44334");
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
                    values ("0.062614, 0.068204, 0.082949, 0.12156, 0.22604, 0.52526, 1.3945", \
                        "0.068873, 0.074474, 0.089195, 0.12778, 0.23223, 0.53152, 1.4008", \
                        "0.083836, 0.089395, 0.10404, 0.14247, 0.24694, 0.54634, 1.4157", \
                        "0.11966, 0.12514, 0.13957, 0.17773, 0.28222, 0.58181, 1.4514", \
                        "0.19418, 0.20047, 0.21568, 0.25377, 0.35796, 0.65771, 1.5276", \
                        "0.33877, 0.34733, 0.36585, 0.40538, 0.50921, 0.80874, 1.6788", \
                        "0.63794, 0.64960, 0.67426, 0.71808, 0.82119, 1.1201, 1.9899");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.32923, 0.33615, 0.35170, 0.38239, 0.44087, 0.56568, 0.89073", \
                        "0.33285, 0.33975, 0.35531, 0.38602, 0.44448, 0.56929, 0.89441", \
                        "0.34574, 0.35261, 0.36814, 0.39882, 0.45725, 0.58210, 0.90727", \
                        "0.38195, 0.38887, 0.40433, 0.43499, 0.49341, 0.61822, 0.94341", \
                        "0.47140, 0.47831, 0.49380, 0.52443, 0.58281, 0.70764, 1.0327", \
                        "0.66609, 0.67297, 0.68848, 0.71908, 0.77747, 0.90219, 1.2274", \
                        "1.0267, 1.0336, 1.0492, 1.0799, 1.1384, 1.2634, 1.5884");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.020719, 0.026497, 0.043555, 0.092435, 0.23697, 0.66212, 1.9017", \
                        "0.020703, 0.026525, 0.043596, 0.092422, 0.23686, 0.66213, 1.9017", \
                        "0.020711, 0.026534, 0.043611, 0.092483, 0.23702, 0.66212, 1.9016", \
                        "0.021027, 0.026785, 0.043649, 0.092376, 0.23706, 0.66218, 1.9018", \
                        "0.026872, 0.031806, 0.046648, 0.093223, 0.23703, 0.66191, 1.9020", \
                        "0.039356, 0.044350, 0.056389, 0.097027, 0.23772, 0.66234, 1.9017", \
                        "0.056975, 0.062932, 0.073779, 0.10570, 0.23850, 0.66255, 1.9018");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.033273, 0.037337, 0.046625, 0.066828, 0.11443, 0.24747, 0.65904", \
                        "0.033271, 0.037347, 0.046647, 0.066795, 0.11442, 0.24748, 0.65908", \
                        "0.033269, 0.037334, 0.046654, 0.066819, 0.11447, 0.24752, 0.65910", \
                        "0.033265, 0.037357, 0.046587, 0.066807, 0.11443, 0.24748, 0.65913", \
                        "0.033289, 0.037308, 0.046646, 0.066815, 0.11451, 0.24748, 0.65903", \
                        "0.033278, 0.037299, 0.046609, 0.066797, 0.11444, 0.24749, 0.65907", \
                        "0.033398, 0.037466, 0.046779, 0.067017, 0.11476, 0.24792, 0.65915");
                }
            }
        }
    }
}
