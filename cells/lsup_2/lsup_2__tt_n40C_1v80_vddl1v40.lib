/* gatelabs standard cells at tt_n40C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__tt_n40C_1v80_vddl1v40") {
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
    operating_conditions ("tt_n40C_1v80_vddl1v40") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80_vddl1v40";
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
        cell_leakage_power : 0.024887;
        leakage_power () {
            value : 0.027487;
            when : "!A";
        }
        leakage_power () {
            value : 0.022287;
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
            capacitance : 0.0045266;
            rise_capacitance : 0.0045261;
            fall_capacitance : 0.0045271;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.19680;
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
                    values ("0.070791, 0.077326, 0.094613, 0.13947, 0.26321, 0.61972, 1.6561", \
                        "0.077379, 0.083905, 0.10118, 0.14601, 0.26983, 0.62631, 1.6626", \
                        "0.092826, 0.099331, 0.11650, 0.16122, 0.28510, 0.64173, 1.6781", \
                        "0.12964, 0.13607, 0.15304, 0.19758, 0.32161, 0.67849, 1.7151", \
                        "0.20900, 0.21563, 0.23278, 0.27715, 0.40105, 0.75818, 1.7951", \
                        "0.36534, 0.37304, 0.39139, 0.43611, 0.55985, 0.91699, 1.9541", \
                        "0.68339, 0.69367, 0.71574, 0.76174, 0.88484, 1.2419, 2.2792");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.37101, 0.37758, 0.39233, 0.42201, 0.48019, 0.60696, 0.93909", \
                        "0.37524, 0.38176, 0.39654, 0.42627, 0.48440, 0.61119, 0.94323", \
                        "0.38952, 0.39605, 0.41080, 0.44049, 0.49862, 0.62541, 0.95757", \
                        "0.42917, 0.43571, 0.45044, 0.48009, 0.53822, 0.66500, 0.99709", \
                        "0.52719, 0.53373, 0.54845, 0.57808, 0.63615, 0.76291, 1.0950", \
                        "0.75772, 0.76426, 0.77898, 0.80861, 0.86665, 0.99334, 1.3253", \
                        "1.2378, 1.2444, 1.2592, 1.2888, 1.3469, 1.4736, 1.8054");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025973, 0.032916, 0.053068, 0.11095, 0.28345, 0.78978, 2.2645", \
                        "0.025971, 0.032957, 0.053048, 0.11094, 0.28375, 0.78977, 2.2644", \
                        "0.025981, 0.032938, 0.053026, 0.11099, 0.28350, 0.78979, 2.2645", \
                        "0.025944, 0.032948, 0.052963, 0.11104, 0.28370, 0.78967, 2.2645", \
                        "0.029064, 0.035320, 0.054325, 0.11137, 0.28352, 0.78956, 2.2645", \
                        "0.037388, 0.042749, 0.058987, 0.11299, 0.28422, 0.78991, 2.2643", \
                        "0.052858, 0.057613, 0.069951, 0.11672, 0.28466, 0.79043, 2.2643");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036685, 0.040040, 0.048482, 0.068548, 0.11899, 0.26109, 0.69613", \
                        "0.036688, 0.040042, 0.048470, 0.068555, 0.11897, 0.26111, 0.69608", \
                        "0.036654, 0.040045, 0.048443, 0.068556, 0.11901, 0.26099, 0.69583", \
                        "0.036662, 0.040039, 0.048441, 0.068541, 0.11896, 0.26111, 0.69613", \
                        "0.036627, 0.040038, 0.048433, 0.068540, 0.11899, 0.26113, 0.69612", \
                        "0.036570, 0.040015, 0.048391, 0.068558, 0.11897, 0.26111, 0.69605", \
                        "0.036681, 0.040139, 0.048546, 0.068574, 0.11903, 0.26115, 0.69554");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.027910, 0.029567, 0.034341, 0.047883, 0.086381, 0.19782, 0.52179", \
                        "0.027866, 0.029525, 0.034292, 0.047832, 0.086341, 0.19778, 0.52175", \
                        "0.027957, 0.029608, 0.034343, 0.047848, 0.086392, 0.19787, 0.52185", \
                        "0.028783, 0.030407, 0.035088, 0.048538, 0.087128, 0.19871, 0.52275", \
                        "0.031944, 0.033527, 0.038148, 0.051531, 0.090121, 0.20178, 0.52592", \
                        "0.039099, 0.040626, 0.045155, 0.058436, 0.096956, 0.20866, 0.53292", \
                        "0.054306, 0.055764, 0.060189, 0.073323, 0.11171, 0.22333, 0.54768");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.041162, 0.039695, 0.035417, 0.022770, -0.014896, -0.12589, -0.44974", \
                        "0.040608, 0.039139, 0.034867, 0.022221, -0.015456, -0.12644, -0.45029", \
                        "0.039965, 0.038499, 0.034216, 0.021560, -0.016125, -0.12711, -0.45095", \
                        "0.039398, 0.037938, 0.033655, 0.020989, -0.016702, -0.12769, -0.45152", \
                        "0.039011, 0.037544, 0.033241, 0.020574, -0.017129, -0.12811, -0.45194", \
                        "0.039238, 0.037769, 0.033475, 0.020801, -0.016911, -0.12789, -0.45173", \
                        "0.041429, 0.039958, 0.035655, 0.022982, -0.014732, -0.12570, -0.44952");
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
                    values ("0.070791, 0.077326, 0.094613, 0.13947, 0.26321, 0.61972, 1.6561", \
                        "0.077379, 0.083905, 0.10118, 0.14601, 0.26983, 0.62631, 1.6626", \
                        "0.092826, 0.099331, 0.11650, 0.16122, 0.28510, 0.64173, 1.6781", \
                        "0.12964, 0.13607, 0.15304, 0.19758, 0.32161, 0.67849, 1.7151", \
                        "0.20900, 0.21563, 0.23278, 0.27715, 0.40105, 0.75818, 1.7951", \
                        "0.36534, 0.37304, 0.39139, 0.43611, 0.55985, 0.91699, 1.9541", \
                        "0.68339, 0.69367, 0.71574, 0.76174, 0.88484, 1.2419, 2.2792");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.37101, 0.37758, 0.39233, 0.42201, 0.48019, 0.60696, 0.93909", \
                        "0.37524, 0.38176, 0.39654, 0.42627, 0.48440, 0.61119, 0.94323", \
                        "0.38952, 0.39605, 0.41080, 0.44049, 0.49862, 0.62541, 0.95757", \
                        "0.42917, 0.43571, 0.45044, 0.48009, 0.53822, 0.66500, 0.99709", \
                        "0.52719, 0.53373, 0.54845, 0.57808, 0.63615, 0.76291, 1.0950", \
                        "0.75772, 0.76426, 0.77898, 0.80861, 0.86665, 0.99334, 1.3253", \
                        "1.2378, 1.2444, 1.2592, 1.2888, 1.3469, 1.4736, 1.8054");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.025973, 0.032916, 0.053068, 0.11095, 0.28345, 0.78978, 2.2645", \
                        "0.025971, 0.032957, 0.053048, 0.11094, 0.28375, 0.78977, 2.2644", \
                        "0.025981, 0.032938, 0.053026, 0.11099, 0.28350, 0.78979, 2.2645", \
                        "0.025944, 0.032948, 0.052963, 0.11104, 0.28370, 0.78967, 2.2645", \
                        "0.029064, 0.035320, 0.054325, 0.11137, 0.28352, 0.78956, 2.2645", \
                        "0.037388, 0.042749, 0.058987, 0.11299, 0.28422, 0.78991, 2.2643", \
                        "0.052858, 0.057613, 0.069951, 0.11672, 0.28466, 0.79043, 2.2643");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.036685, 0.040040, 0.048482, 0.068548, 0.11899, 0.26109, 0.69613", \
                        "0.036688, 0.040042, 0.048470, 0.068555, 0.11897, 0.26111, 0.69608", \
                        "0.036654, 0.040045, 0.048443, 0.068556, 0.11901, 0.26099, 0.69583", \
                        "0.036662, 0.040039, 0.048441, 0.068541, 0.11896, 0.26111, 0.69613", \
                        "0.036627, 0.040038, 0.048433, 0.068540, 0.11899, 0.26113, 0.69612", \
                        "0.036570, 0.040015, 0.048391, 0.068558, 0.11897, 0.26111, 0.69605", \
                        "0.036681, 0.040139, 0.048546, 0.068574, 0.11903, 0.26115, 0.69554");
                }
            }
        }
    }
}
