/* gatelabs standard cells at ff_027C_1v95_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ff_027C_1v95_vddl1v20") {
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
    operating_conditions ("ff_027C_1v95_vddl1v20") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v20";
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
        cell_leakage_power : 0.044823;
        leakage_power () {
            value : 0.052830;
            when : "!A";
        }
        leakage_power () {
            value : 0.036815;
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
            capacitance : 0.0046957;
            rise_capacitance : 0.0046952;
            fall_capacitance : 0.0046963;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.25825;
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
                    values ("0.079728, 0.085807, 0.10046, 0.13517, 0.22759, 0.49325, 1.2650", \
                        "0.086452, 0.092534, 0.10718, 0.14189, 0.23430, 0.49993, 1.2716", \
                        "0.10232, 0.10841, 0.12304, 0.15769, 0.25010, 0.51583, 1.2874", \
                        "0.14103, 0.14708, 0.16158, 0.19601, 0.28831, 0.55414, 1.3260", \
                        "0.23409, 0.24028, 0.25476, 0.28862, 0.38029, 0.64601, 1.4179", \
                        "0.42815, 0.43549, 0.45288, 0.48853, 0.57894, 0.84358, 1.6154", \
                        "0.83366, 0.84176, 0.86142, 0.90072, 0.99011, 1.2526, 2.0234");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.32440, 0.32924, 0.34075, 0.36545, 0.41515, 0.52420, 0.81275", \
                        "0.32931, 0.33413, 0.34564, 0.37038, 0.42007, 0.52912, 0.81767", \
                        "0.34316, 0.34795, 0.35948, 0.38418, 0.43385, 0.54289, 0.83135", \
                        "0.37950, 0.38425, 0.39581, 0.42051, 0.47016, 0.57919, 0.86777", \
                        "0.46912, 0.47393, 0.48542, 0.51009, 0.55966, 0.66863, 0.95714", \
                        "0.67697, 0.68178, 0.69329, 0.71794, 0.76757, 0.87651, 1.1649", \
                        "1.0771, 1.0819, 1.0934, 1.1182, 1.1679, 1.2771, 1.5655");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028496, 0.033607, 0.047234, 0.087727, 0.21698, 0.60372, 1.7307", \
                        "0.028557, 0.033589, 0.047211, 0.087751, 0.21704, 0.60365, 1.7307", \
                        "0.028494, 0.033600, 0.047234, 0.087708, 0.21697, 0.60374, 1.7305", \
                        "0.028458, 0.033514, 0.047136, 0.087727, 0.21702, 0.60375, 1.7306", \
                        "0.031491, 0.036236, 0.049041, 0.088292, 0.21724, 0.60341, 1.7306", \
                        "0.041270, 0.046821, 0.059513, 0.093716, 0.21779, 0.60343, 1.7307", \
                        "0.052828, 0.058479, 0.072167, 0.10334, 0.21939, 0.60399, 1.7310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029237, 0.032340, 0.040219, 0.058789, 0.10415, 0.23269, 0.62748", \
                        "0.029239, 0.032371, 0.040207, 0.058787, 0.10415, 0.23273, 0.62742", \
                        "0.029247, 0.032359, 0.040226, 0.058786, 0.10416, 0.23272, 0.62728", \
                        "0.029227, 0.032325, 0.040206, 0.058787, 0.10416, 0.23271, 0.62745", \
                        "0.029223, 0.032350, 0.040224, 0.058814, 0.10413, 0.23276, 0.62725", \
                        "0.029227, 0.032328, 0.040197, 0.058780, 0.10416, 0.23276, 0.62728", \
                        "0.029289, 0.032404, 0.040294, 0.058894, 0.10430, 0.23291, 0.62753");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.037448, 0.039168, 0.044410, 0.060079, 0.10542, 0.23634, 0.61666", \
                        "0.037415, 0.039132, 0.044375, 0.060041, 0.10539, 0.23631, 0.61663", \
                        "0.037597, 0.039314, 0.044546, 0.060195, 0.10554, 0.23648, 0.61681", \
                        "0.038936, 0.040647, 0.045851, 0.061395, 0.10667, 0.23768, 0.61808", \
                        "0.045103, 0.046721, 0.051730, 0.066945, 0.11192, 0.24290, 0.62339", \
                        "0.059656, 0.061106, 0.065782, 0.080482, 0.12479, 0.25532, 0.63579", \
                        "0.088016, 0.089277, 0.093607, 0.10773, 0.15115, 0.28060, 0.66061");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052750, 0.050646, 0.044976, 0.029526, -0.014994, -0.14534, -0.52544", \
                        "0.052322, 0.050215, 0.044544, 0.029097, -0.015424, -0.14576, -0.52587", \
                        "0.051753, 0.049646, 0.043975, 0.028524, -0.016005, -0.14635, -0.52644", \
                        "0.051195, 0.049086, 0.043405, 0.027947, -0.016595, -0.14694, -0.52702", \
                        "0.050752, 0.048643, 0.042966, 0.027509, -0.017045, -0.14739, -0.52747", \
                        "0.052363, 0.050254, 0.044585, 0.029110, -0.015439, -0.14578, -0.52585", \
                        "0.057858, 0.055731, 0.050051, 0.034578, -0.0099883, -0.14029, -0.52035");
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
                    values ("0.079728, 0.085807, 0.10046, 0.13517, 0.22759, 0.49325, 1.2650", \
                        "0.086452, 0.092534, 0.10718, 0.14189, 0.23430, 0.49993, 1.2716", \
                        "0.10232, 0.10841, 0.12304, 0.15769, 0.25010, 0.51583, 1.2874", \
                        "0.14103, 0.14708, 0.16158, 0.19601, 0.28831, 0.55414, 1.3260", \
                        "0.23409, 0.24028, 0.25476, 0.28862, 0.38029, 0.64601, 1.4179", \
                        "0.42815, 0.43549, 0.45288, 0.48853, 0.57894, 0.84358, 1.6154", \
                        "0.83366, 0.84176, 0.86142, 0.90072, 0.99011, 1.2526, 2.0234");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.32440, 0.32924, 0.34075, 0.36545, 0.41515, 0.52420, 0.81275", \
                        "0.32931, 0.33413, 0.34564, 0.37038, 0.42007, 0.52912, 0.81767", \
                        "0.34316, 0.34795, 0.35948, 0.38418, 0.43385, 0.54289, 0.83135", \
                        "0.37950, 0.38425, 0.39581, 0.42051, 0.47016, 0.57919, 0.86777", \
                        "0.46912, 0.47393, 0.48542, 0.51009, 0.55966, 0.66863, 0.95714", \
                        "0.67697, 0.68178, 0.69329, 0.71794, 0.76757, 0.87651, 1.1649", \
                        "1.0771, 1.0819, 1.0934, 1.1182, 1.1679, 1.2771, 1.5655");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.028496, 0.033607, 0.047234, 0.087727, 0.21698, 0.60372, 1.7307", \
                        "0.028557, 0.033589, 0.047211, 0.087751, 0.21704, 0.60365, 1.7307", \
                        "0.028494, 0.033600, 0.047234, 0.087708, 0.21697, 0.60374, 1.7305", \
                        "0.028458, 0.033514, 0.047136, 0.087727, 0.21702, 0.60375, 1.7306", \
                        "0.031491, 0.036236, 0.049041, 0.088292, 0.21724, 0.60341, 1.7306", \
                        "0.041270, 0.046821, 0.059513, 0.093716, 0.21779, 0.60343, 1.7307", \
                        "0.052828, 0.058479, 0.072167, 0.10334, 0.21939, 0.60399, 1.7310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.029237, 0.032340, 0.040219, 0.058789, 0.10415, 0.23269, 0.62748", \
                        "0.029239, 0.032371, 0.040207, 0.058787, 0.10415, 0.23273, 0.62742", \
                        "0.029247, 0.032359, 0.040226, 0.058786, 0.10416, 0.23272, 0.62728", \
                        "0.029227, 0.032325, 0.040206, 0.058787, 0.10416, 0.23271, 0.62745", \
                        "0.029223, 0.032350, 0.040224, 0.058814, 0.10413, 0.23276, 0.62725", \
                        "0.029227, 0.032328, 0.040197, 0.058780, 0.10416, 0.23276, 0.62728", \
                        "0.029289, 0.032404, 0.040294, 0.058894, 0.10430, 0.23291, 0.62753");
                }
            }
        }
    }
}
