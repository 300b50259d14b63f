/* gatelabs standard cells at ss_027C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_027C_1v60_vddl1v40") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_027C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0040666;
        leakage_power () {
            value : 0.0039780;
            when : "!A";
        }
        leakage_power () {
            value : 0.0041553;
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
            capacitance : 0.0019377;
            rise_capacitance : 0.0019381;
            fall_capacitance : 0.0019374;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.057510;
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
                    values ("0.10984, 0.12662, 0.16952, 0.28151, 0.57894, 1.3727, 3.4924", \
                        "0.11565, 0.13245, 0.17544, 0.28750, 0.58489, 1.3786, 3.4983", \
                        "0.12901, 0.14572, 0.18881, 0.30111, 0.59863, 1.3923, 3.5120", \
                        "0.16029, 0.17691, 0.22004, 0.33269, 0.63058, 1.4245, 3.5441", \
                        "0.22204, 0.23897, 0.28222, 0.39496, 0.69329, 1.4875, 3.6072", \
                        "0.32218, 0.33945, 0.38315, 0.49686, 0.79570, 1.5901, 3.7099", \
                        "0.48093, 0.49953, 0.54423, 0.65771, 0.95730, 1.7527, 3.8725");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16299, 0.17475, 0.20164, 0.26491, 0.42716, 0.85879, 2.0111", \
                        "0.16991, 0.18169, 0.20858, 0.27190, 0.43413, 0.86574, 2.0181", \
                        "0.18716, 0.19894, 0.22584, 0.28919, 0.45145, 0.88302, 2.0353", \
                        "0.22945, 0.24118, 0.26810, 0.33153, 0.49382, 0.92535, 2.0777", \
                        "0.32980, 0.34148, 0.36839, 0.43197, 0.59447, 1.0261, 2.1785", \
                        "0.56215, 0.57395, 0.60108, 0.66491, 0.82763, 1.2594, 2.4118", \
                        "1.0390, 1.0530, 1.0835, 1.1504, 1.3148, 1.7464, 2.8986");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050427, 0.071349, 0.12771, 0.27887, 0.68287, 1.7616, 4.6423", \
                        "0.050444, 0.071355, 0.12770, 0.27888, 0.68288, 1.7616, 4.6423", \
                        "0.050498, 0.071349, 0.12766, 0.27887, 0.68281, 1.7616, 4.6423", \
                        "0.050559, 0.071376, 0.12771, 0.27893, 0.68289, 1.7615, 4.6424", \
                        "0.052518, 0.072875, 0.12835, 0.27894, 0.68277, 1.7616, 4.6423", \
                        "0.055678, 0.075623, 0.13075, 0.28115, 0.68363, 1.7617, 4.6423", \
                        "0.064358, 0.082587, 0.13486, 0.28283, 0.68649, 1.7631, 4.6424");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037112, 0.047941, 0.076239, 0.15288, 0.36468, 0.93662, 2.4648", \
                        "0.037124, 0.047948, 0.076229, 0.15291, 0.36464, 0.93666, 2.4647", \
                        "0.037126, 0.047941, 0.076213, 0.15288, 0.36464, 0.93666, 2.4648", \
                        "0.037193, 0.047982, 0.076263, 0.15291, 0.36464, 0.93663, 2.4647", \
                        "0.037324, 0.048191, 0.076390, 0.15294, 0.36462, 0.93659, 2.4646", \
                        "0.038734, 0.049297, 0.077064, 0.15316, 0.36468, 0.93656, 2.4648", \
                        "0.050839, 0.061048, 0.087254, 0.16001, 0.36710, 0.93670, 2.4650");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0040416, 0.0049063, 0.0071433, 0.013001, 0.028596, 0.070192, 0.18094", \
                        "0.0040128, 0.0048721, 0.0071142, 0.012982, 0.028565, 0.070169, 0.18086", \
                        "0.0039268, 0.0047878, 0.0070400, 0.012915, 0.028517, 0.070112, 0.18081", \
                        "0.0037780, 0.0046349, 0.0068853, 0.012783, 0.028398, 0.070013, 0.18075", \
                        "0.0036090, 0.0044626, 0.0067057, 0.012620, 0.028255, 0.069884, 0.18065", \
                        "0.0034678, 0.0043125, 0.0065461, 0.012449, 0.028107, 0.069760, 0.18058", \
                        "0.0033534, 0.0041956, 0.0064214, 0.012319, 0.027973, 0.069655, 0.18059");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0074885, 0.0067345, 0.0046298, -0.0011575, -0.016730, -0.058344, -0.16947", \
                        "0.0074078, 0.0066545, 0.0045522, -0.0012322, -0.016818, -0.058409, -0.16955", \
                        "0.0073029, 0.0065428, 0.0044423, -0.0013387, -0.016917, -0.058553, -0.16966", \
                        "0.0071811, 0.0064260, 0.0043191, -0.0014490, -0.017014, -0.058638, -0.16975", \
                        "0.0070567, 0.0062945, 0.0041893, -0.0015693, -0.017111, -0.058721, -0.16985", \
                        "0.0069306, 0.0061581, 0.0040486, -0.0016921, -0.017202, -0.058787, -0.16991", \
                        "0.0068271, 0.0060468, 0.0039276, -0.0018127, -0.017300, -0.058856, -0.16996");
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
                    values ("0.10984, 0.12662, 0.16952, 0.28151, 0.57894, 1.3727, 3.4924", \
                        "0.11565, 0.13245, 0.17544, 0.28750, 0.58489, 1.3786, 3.4983", \
                        "0.12901, 0.14572, 0.18881, 0.30111, 0.59863, 1.3923, 3.5120", \
                        "0.16029, 0.17691, 0.22004, 0.33269, 0.63058, 1.4245, 3.5441", \
                        "0.22204, 0.23897, 0.28222, 0.39496, 0.69329, 1.4875, 3.6072", \
                        "0.32218, 0.33945, 0.38315, 0.49686, 0.79570, 1.5901, 3.7099", \
                        "0.48093, 0.49953, 0.54423, 0.65771, 0.95730, 1.7527, 3.8725");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16299, 0.17475, 0.20164, 0.26491, 0.42716, 0.85879, 2.0111", \
                        "0.16991, 0.18169, 0.20858, 0.27190, 0.43413, 0.86574, 2.0181", \
                        "0.18716, 0.19894, 0.22584, 0.28919, 0.45145, 0.88302, 2.0353", \
                        "0.22945, 0.24118, 0.26810, 0.33153, 0.49382, 0.92535, 2.0777", \
                        "0.32980, 0.34148, 0.36839, 0.43197, 0.59447, 1.0261, 2.1785", \
                        "0.56215, 0.57395, 0.60108, 0.66491, 0.82763, 1.2594, 2.4118", \
                        "1.0390, 1.0530, 1.0835, 1.1504, 1.3148, 1.7464, 2.8986");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.050427, 0.071349, 0.12771, 0.27887, 0.68287, 1.7616, 4.6423", \
                        "0.050444, 0.071355, 0.12770, 0.27888, 0.68288, 1.7616, 4.6423", \
                        "0.050498, 0.071349, 0.12766, 0.27887, 0.68281, 1.7616, 4.6423", \
                        "0.050559, 0.071376, 0.12771, 0.27893, 0.68289, 1.7615, 4.6424", \
                        "0.052518, 0.072875, 0.12835, 0.27894, 0.68277, 1.7616, 4.6423", \
                        "0.055678, 0.075623, 0.13075, 0.28115, 0.68363, 1.7617, 4.6423", \
                        "0.064358, 0.082587, 0.13486, 0.28283, 0.68649, 1.7631, 4.6424");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037112, 0.047941, 0.076239, 0.15288, 0.36468, 0.93662, 2.4648", \
                        "0.037124, 0.047948, 0.076229, 0.15291, 0.36464, 0.93666, 2.4647", \
                        "0.037126, 0.047941, 0.076213, 0.15288, 0.36464, 0.93666, 2.4648", \
                        "0.037193, 0.047982, 0.076263, 0.15291, 0.36464, 0.93663, 2.4647", \
                        "0.037324, 0.048191, 0.076390, 0.15294, 0.36462, 0.93659, 2.4646", \
                        "0.038734, 0.049297, 0.077064, 0.15316, 0.36468, 0.93656, 2.4648", \
                        "0.050839, 0.061048, 0.087254, 0.16001, 0.36710, 0.93670, 2.4650");
                }
            }
        }
    }
}
