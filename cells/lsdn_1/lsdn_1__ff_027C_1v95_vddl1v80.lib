/* gatelabs standard cells at ff_027C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_027C_1v95_vddl1v80") {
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
    operating_conditions ("ff_027C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.012638;
        leakage_power () {
            value : 0.011166;
            when : "!A";
        }
        leakage_power () {
            value : 0.014110;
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
            capacitance : 0.0021245;
            rise_capacitance : 0.0021243;
            fall_capacitance : 0.0021247;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13820;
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
                    values ("0.045550, 0.052457, 0.069744, 0.11414, 0.23139, 0.54376, 1.3777", \
                        "0.049291, 0.056135, 0.073417, 0.11783, 0.23516, 0.54758, 1.3816", \
                        "0.057205, 0.063997, 0.081226, 0.12575, 0.24327, 0.55571, 1.3899", \
                        "0.066586, 0.073508, 0.090864, 0.13558, 0.25317, 0.56580, 1.3998", \
                        "0.071600, 0.078993, 0.096622, 0.14133, 0.25920, 0.57198, 1.4061", \
                        "0.057632, 0.066593, 0.085913, 0.13094, 0.24858, 0.56173, 1.3961", \
                        "-0.011021, 0.00079100, 0.025270, 0.074046, 0.19237, 0.50549, 1.3401");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056526, 0.061505, 0.072859, 0.099273, 0.16627, 0.34414, 0.81895", \
                        "0.061522, 0.066486, 0.077852, 0.10429, 0.17129, 0.34916, 0.82402", \
                        "0.074166, 0.079109, 0.090480, 0.11698, 0.18402, 0.36196, 0.83685", \
                        "0.10242, 0.10759, 0.11921, 0.14589, 0.21303, 0.39095, 0.86585", \
                        "0.14999, 0.15603, 0.16903, 0.19725, 0.26532, 0.44321, 0.91806", \
                        "0.23054, 0.23814, 0.25395, 0.28500, 0.35417, 0.53307, 1.0077", \
                        "0.38018, 0.38990, 0.41010, 0.44796, 0.52152, 0.70037, 1.1761");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022366, 0.030836, 0.053873, 0.11645, 0.28374, 0.72992, 1.9218", \
                        "0.022398, 0.030877, 0.053866, 0.11629, 0.28369, 0.72988, 1.9217", \
                        "0.022704, 0.031060, 0.053982, 0.11633, 0.28360, 0.72996, 1.9213", \
                        "0.024347, 0.032309, 0.054780, 0.11671, 0.28380, 0.72999, 1.9216", \
                        "0.028265, 0.035350, 0.056233, 0.11732, 0.28421, 0.73005, 1.9214", \
                        "0.036304, 0.042981, 0.061457, 0.11882, 0.28458, 0.73052, 1.9214", \
                        "0.049936, 0.057952, 0.076031, 0.12697, 0.28660, 0.73142, 1.9225");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016731, 0.021237, 0.033115, 0.065122, 0.15365, 0.39393, 1.0359", \
                        "0.016732, 0.021275, 0.033089, 0.065114, 0.15368, 0.39394, 1.0359", \
                        "0.016762, 0.021277, 0.033099, 0.065081, 0.15369, 0.39376, 1.0357", \
                        "0.018364, 0.022676, 0.034008, 0.065418, 0.15372, 0.39388, 1.0359", \
                        "0.023288, 0.027515, 0.038412, 0.068670, 0.15506, 0.39397, 1.0358", \
                        "0.031169, 0.035991, 0.046829, 0.074623, 0.15774, 0.39549, 1.0362", \
                        "0.042938, 0.048955, 0.061774, 0.088868, 0.16493, 0.39707, 1.0379");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0061466, 0.0076111, 0.011374, 0.021127, 0.046910, 0.11573, 0.29943", \
                        "0.0059496, 0.0074011, 0.011160, 0.020930, 0.046735, 0.11556, 0.29926", \
                        "0.0056734, 0.0071056, 0.010853, 0.020654, 0.046498, 0.11534, 0.29905", \
                        "0.0055154, 0.0069249, 0.010650, 0.020458, 0.046343, 0.11521, 0.29893", \
                        "0.0057505, 0.0071291, 0.010820, 0.020601, 0.046506, 0.11541, 0.29916", \
                        "0.0069981, 0.0083369, 0.011962, 0.021688, 0.047576, 0.11650, 0.30029", \
                        "0.011010, 0.012285, 0.015779, 0.025296, 0.051026, 0.11991, 0.30372");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011739, 0.010476, 0.0069805, -0.0025873, -0.028320, -0.097105, -0.28080", \
                        "0.011568, 0.010298, 0.0068063, -0.0027515, -0.028476, -0.097258, -0.28096", \
                        "0.011396, 0.010122, 0.0066352, -0.0028964, -0.028597, -0.097367, -0.28106", \
                        "0.011369, 0.010083, 0.0065917, -0.0029080, -0.028568, -0.097316, -0.28100", \
                        "0.011769, 0.010459, 0.0069397, -0.0025572, -0.028183, -0.096907, -0.28058", \
                        "0.013185, 0.011840, 0.0082807, -0.0012492, -0.026878, -0.095576, -0.27923", \
                        "0.017200, 0.015805, 0.012164, 0.0025672, -0.023090, -0.091804, -0.27547");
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
                    values ("0.045550, 0.052457, 0.069744, 0.11414, 0.23139, 0.54376, 1.3777", \
                        "0.049291, 0.056135, 0.073417, 0.11783, 0.23516, 0.54758, 1.3816", \
                        "0.057205, 0.063997, 0.081226, 0.12575, 0.24327, 0.55571, 1.3899", \
                        "0.066586, 0.073508, 0.090864, 0.13558, 0.25317, 0.56580, 1.3998", \
                        "0.071600, 0.078993, 0.096622, 0.14133, 0.25920, 0.57198, 1.4061", \
                        "0.057632, 0.066593, 0.085913, 0.13094, 0.24858, 0.56173, 1.3961", \
                        "-0.011021, 0.00079100, 0.025270, 0.074046, 0.19237, 0.50549, 1.3401");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056526, 0.061505, 0.072859, 0.099273, 0.16627, 0.34414, 0.81895", \
                        "0.061522, 0.066486, 0.077852, 0.10429, 0.17129, 0.34916, 0.82402", \
                        "0.074166, 0.079109, 0.090480, 0.11698, 0.18402, 0.36196, 0.83685", \
                        "0.10242, 0.10759, 0.11921, 0.14589, 0.21303, 0.39095, 0.86585", \
                        "0.14999, 0.15603, 0.16903, 0.19725, 0.26532, 0.44321, 0.91806", \
                        "0.23054, 0.23814, 0.25395, 0.28500, 0.35417, 0.53307, 1.0077", \
                        "0.38018, 0.38990, 0.41010, 0.44796, 0.52152, 0.70037, 1.1761");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022366, 0.030836, 0.053873, 0.11645, 0.28374, 0.72992, 1.9218", \
                        "0.022398, 0.030877, 0.053866, 0.11629, 0.28369, 0.72988, 1.9217", \
                        "0.022704, 0.031060, 0.053982, 0.11633, 0.28360, 0.72996, 1.9213", \
                        "0.024347, 0.032309, 0.054780, 0.11671, 0.28380, 0.72999, 1.9216", \
                        "0.028265, 0.035350, 0.056233, 0.11732, 0.28421, 0.73005, 1.9214", \
                        "0.036304, 0.042981, 0.061457, 0.11882, 0.28458, 0.73052, 1.9214", \
                        "0.049936, 0.057952, 0.076031, 0.12697, 0.28660, 0.73142, 1.9225");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016731, 0.021237, 0.033115, 0.065122, 0.15365, 0.39393, 1.0359", \
                        "0.016732, 0.021275, 0.033089, 0.065114, 0.15368, 0.39394, 1.0359", \
                        "0.016762, 0.021277, 0.033099, 0.065081, 0.15369, 0.39376, 1.0357", \
                        "0.018364, 0.022676, 0.034008, 0.065418, 0.15372, 0.39388, 1.0359", \
                        "0.023288, 0.027515, 0.038412, 0.068670, 0.15506, 0.39397, 1.0358", \
                        "0.031169, 0.035991, 0.046829, 0.074623, 0.15774, 0.39549, 1.0362", \
                        "0.042938, 0.048955, 0.061774, 0.088868, 0.16493, 0.39707, 1.0379");
                }
            }
        }
    }
}
