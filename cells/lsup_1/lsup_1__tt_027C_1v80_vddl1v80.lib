/* gatelabs standard cells at tt_027C_1v80_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__tt_027C_1v80_vddl1v80") {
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
    operating_conditions ("tt_027C_1v80_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v80";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.023644;
        leakage_power () {
            value : 0.023614;
            when : "!A";
        }
        leakage_power () {
            value : 0.023673;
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
            capacitance : 0.0047211;
            rise_capacitance : 0.0047203;
            fall_capacitance : 0.0047218;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.11943;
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
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046345, 0.054822, 0.076128, 0.12942, 0.26838, 0.63768, 1.6235", \
                        "0.051303, 0.059709, 0.080982, 0.13437, 0.27348, 0.64286, 1.6287", \
                        "0.062199, 0.070495, 0.091711, 0.14522, 0.28453, 0.65406, 1.6399", \
                        "0.080259, 0.088654, 0.10993, 0.16337, 0.30296, 0.67272, 1.6588", \
                        "0.10777, 0.11650, 0.13801, 0.19169, 0.33149, 0.70153, 1.6877", \
                        "0.15036, 0.16050, 0.18306, 0.23671, 0.37639, 0.74683, 1.7332", \
                        "0.22245, 0.23607, 0.26207, 0.31602, 0.45504, 0.82527, 1.8122");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22987, 0.23791, 0.25455, 0.28648, 0.34930, 0.49100, 0.85658", \
                        "0.23083, 0.23882, 0.25545, 0.28736, 0.35015, 0.49186, 0.85751", \
                        "0.24103, 0.24902, 0.26563, 0.29749, 0.36028, 0.50201, 0.86762", \
                        "0.27082, 0.27884, 0.29544, 0.32729, 0.39007, 0.53181, 0.89749", \
                        "0.32879, 0.33678, 0.35337, 0.38521, 0.44799, 0.58974, 0.95541", \
                        "0.42327, 0.43133, 0.44803, 0.48010, 0.54331, 0.68537, 1.0509", \
                        "0.58208, 0.59009, 0.60672, 0.63869, 0.70171, 0.84389, 1.2107");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025958, 0.036567, 0.064173, 0.13736, 0.33399, 0.86017, 2.2663", \
                        "0.025977, 0.036578, 0.064256, 0.13733, 0.33387, 0.86013, 2.2661", \
                        "0.026095, 0.036625, 0.064252, 0.13736, 0.33370, 0.86024, 2.2662", \
                        "0.027280, 0.037601, 0.064680, 0.13729, 0.33397, 0.86005, 2.2664", \
                        "0.030212, 0.039879, 0.066202, 0.13817, 0.33425, 0.86009, 2.2661", \
                        "0.038989, 0.047120, 0.070102, 0.13938, 0.33458, 0.86055, 2.2662", \
                        "0.056662, 0.063045, 0.080241, 0.14175, 0.33488, 0.86107, 2.2665");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029973, 0.034974, 0.046054, 0.071129, 0.13268, 0.30249, 0.77839", \
                        "0.029976, 0.034962, 0.046075, 0.071147, 0.13270, 0.30253, 0.77849", \
                        "0.029981, 0.034941, 0.046072, 0.071161, 0.13271, 0.30249, 0.77840", \
                        "0.029970, 0.034932, 0.046043, 0.071164, 0.13271, 0.30249, 0.77851", \
                        "0.029971, 0.034984, 0.046103, 0.071181, 0.13270, 0.30250, 0.77845", \
                        "0.030229, 0.035286, 0.046479, 0.071713, 0.13344, 0.30285, 0.77846", \
                        "0.030109, 0.035165, 0.046308, 0.071466, 0.13319, 0.30350, 0.77978");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.024840, 0.026310, 0.030108, 0.039927, 0.065755, 0.13459, 0.31831", \
                        "0.024768, 0.026228, 0.030013, 0.039854, 0.065726, 0.13457, 0.31833", \
                        "0.024779, 0.026216, 0.029994, 0.039861, 0.065772, 0.13466, 0.31843", \
                        "0.025547, 0.026964, 0.030705, 0.040561, 0.066520, 0.13547, 0.31920", \
                        "0.028125, 0.029505, 0.033206, 0.043024, 0.068992, 0.13799, 0.32179", \
                        "0.034544, 0.035878, 0.039503, 0.049252, 0.075181, 0.14422, 0.32807", \
                        "0.049694, 0.050945, 0.054470, 0.064088, 0.089942, 0.15894, 0.34286");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044474, 0.043209, 0.039785, 0.030422, 0.0048946, -0.063844, -0.24735", \
                        "0.043208, 0.041931, 0.038508, 0.029114, 0.0035707, -0.065141, -0.24901", \
                        "0.042230, 0.040942, 0.037501, 0.028118, 0.0025608, -0.066146, -0.24983", \
                        "0.041745, 0.040460, 0.037016, 0.027624, 0.0020592, -0.066642, -0.25034", \
                        "0.042147, 0.040866, 0.037412, 0.028021, 0.0024564, -0.066233, -0.24991", \
                        "0.043468, 0.042183, 0.038724, 0.029323, 0.0037566, -0.064939, -0.24858", \
                        "0.046561, 0.045276, 0.041823, 0.032416, 0.0068379, -0.061856, -0.24548");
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
                    values ("0.046345, 0.054822, 0.076128, 0.12942, 0.26838, 0.63768, 1.6235", \
                        "0.051303, 0.059709, 0.080982, 0.13437, 0.27348, 0.64286, 1.6287", \
                        "0.062199, 0.070495, 0.091711, 0.14522, 0.28453, 0.65406, 1.6399", \
                        "0.080259, 0.088654, 0.10993, 0.16337, 0.30296, 0.67272, 1.6588", \
                        "0.10777, 0.11650, 0.13801, 0.19169, 0.33149, 0.70153, 1.6877", \
                        "0.15036, 0.16050, 0.18306, 0.23671, 0.37639, 0.74683, 1.7332", \
                        "0.22245, 0.23607, 0.26207, 0.31602, 0.45504, 0.82527, 1.8122");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.22987, 0.23791, 0.25455, 0.28648, 0.34930, 0.49100, 0.85658", \
                        "0.23083, 0.23882, 0.25545, 0.28736, 0.35015, 0.49186, 0.85751", \
                        "0.24103, 0.24902, 0.26563, 0.29749, 0.36028, 0.50201, 0.86762", \
                        "0.27082, 0.27884, 0.29544, 0.32729, 0.39007, 0.53181, 0.89749", \
                        "0.32879, 0.33678, 0.35337, 0.38521, 0.44799, 0.58974, 0.95541", \
                        "0.42327, 0.43133, 0.44803, 0.48010, 0.54331, 0.68537, 1.0509", \
                        "0.58208, 0.59009, 0.60672, 0.63869, 0.70171, 0.84389, 1.2107");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025958, 0.036567, 0.064173, 0.13736, 0.33399, 0.86017, 2.2663", \
                        "0.025977, 0.036578, 0.064256, 0.13733, 0.33387, 0.86013, 2.2661", \
                        "0.026095, 0.036625, 0.064252, 0.13736, 0.33370, 0.86024, 2.2662", \
                        "0.027280, 0.037601, 0.064680, 0.13729, 0.33397, 0.86005, 2.2664", \
                        "0.030212, 0.039879, 0.066202, 0.13817, 0.33425, 0.86009, 2.2661", \
                        "0.038989, 0.047120, 0.070102, 0.13938, 0.33458, 0.86055, 2.2662", \
                        "0.056662, 0.063045, 0.080241, 0.14175, 0.33488, 0.86107, 2.2665");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029973, 0.034974, 0.046054, 0.071129, 0.13268, 0.30249, 0.77839", \
                        "0.029976, 0.034962, 0.046075, 0.071147, 0.13270, 0.30253, 0.77849", \
                        "0.029981, 0.034941, 0.046072, 0.071161, 0.13271, 0.30249, 0.77840", \
                        "0.029970, 0.034932, 0.046043, 0.071164, 0.13271, 0.30249, 0.77851", \
                        "0.029971, 0.034984, 0.046103, 0.071181, 0.13270, 0.30250, 0.77845", \
                        "0.030229, 0.035286, 0.046479, 0.071713, 0.13344, 0.30285, 0.77846", \
                        "0.030109, 0.035165, 0.046308, 0.071466, 0.13319, 0.30350, 0.77978");
                }
            }
        }
    }
}
