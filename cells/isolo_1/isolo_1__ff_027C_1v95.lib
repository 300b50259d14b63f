/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__isolo_1__ff_027C_1v95") {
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
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
    cell ("gatelabs__isolo_1") {
        area : 12.512;
        cell_leakage_power : 0.020565;
        leakage_power () {
            value : 0.015512;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.017437;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.022716;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.026594;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0020254;
            rise_capacitance : 0.0020253;
            fall_capacitance : 0.0020254;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0020841;
            rise_capacitance : 0.0020842;
            fall_capacitance : 0.0020841;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.069468;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077976, 0.090189, 0.12193, 0.20514, 0.42572, 1.0138, 2.5838", \
                        "0.081579, 0.093797, 0.12547, 0.20878, 0.42944, 1.0175, 2.5875", \
                        "0.089260, 0.10135, 0.13303, 0.21645, 0.43732, 1.0255, 2.5956", \
                        "0.098566, 0.11063, 0.14236, 0.22581, 0.44684, 1.0353, 2.6055", \
                        "0.10581, 0.11790, 0.14954, 0.23299, 0.45421, 1.0428, 2.6131", \
                        "0.10229, 0.11480, 0.14672, 0.23020, 0.45151, 1.0404, 2.6109", \
                        "0.063577, 0.077882, 0.11201, 0.19678, 0.41885, 1.0080, 2.5788");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061080, 0.065319, 0.075607, 0.10038, 0.16319, 0.32932, 0.77242", \
                        "0.065321, 0.069576, 0.079873, 0.10464, 0.16745, 0.33359, 0.77655", \
                        "0.076285, 0.080554, 0.090870, 0.11566, 0.17849, 0.34465, 0.78765", \
                        "0.099115, 0.10360, 0.11420, 0.13919, 0.20203, 0.36813, 0.81121", \
                        "0.13494, 0.13983, 0.15128, 0.17736, 0.24113, 0.40721, 0.85010", \
                        "0.19459, 0.20037, 0.21350, 0.24158, 0.30607, 0.47281, 0.91590", \
                        "0.30310, 0.31044, 0.32708, 0.36097, 0.43023, 0.59776, 1.0411");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052750, 0.069326, 0.11347, 0.23123, 0.54559, 1.3854, 3.6274", \
                        "0.052729, 0.069329, 0.11328, 0.23109, 0.54563, 1.3854, 3.6275", \
                        "0.052899, 0.069348, 0.11329, 0.23119, 0.54560, 1.3854, 3.6275", \
                        "0.053201, 0.069486, 0.11357, 0.23130, 0.54563, 1.3853, 3.6275", \
                        "0.053963, 0.070117, 0.11382, 0.23147, 0.54567, 1.3854, 3.6276", \
                        "0.057488, 0.072823, 0.11517, 0.23185, 0.54593, 1.3854, 3.6275", \
                        "0.068772, 0.082683, 0.12185, 0.23515, 0.54739, 1.3858, 3.6277");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022774, 0.026991, 0.038044, 0.067853, 0.15035, 0.37448, 0.97397", \
                        "0.022775, 0.026973, 0.038055, 0.067849, 0.15034, 0.37432, 0.97390", \
                        "0.022831, 0.027009, 0.038060, 0.067867, 0.15035, 0.37443, 0.97398", \
                        "0.024585, 0.028642, 0.039347, 0.068491, 0.15044, 0.37433, 0.97377", \
                        "0.028746, 0.032761, 0.043113, 0.071488, 0.15208, 0.37474, 0.97402", \
                        "0.036028, 0.040214, 0.050377, 0.076923, 0.15430, 0.37621, 0.97449", \
                        "0.049064, 0.054345, 0.065976, 0.092039, 0.16364, 0.37845, 0.97566");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011289, 0.012944, 0.017282, 0.028682, 0.058971, 0.13971, 0.35469", \
                        "0.011088, 0.012736, 0.017074, 0.028485, 0.058784, 0.13953, 0.35451", \
                        "0.010857, 0.012495, 0.016830, 0.028262, 0.058591, 0.13935, 0.35435", \
                        "0.010878, 0.012507, 0.016831, 0.028267, 0.058628, 0.13942, 0.35444", \
                        "0.011700, 0.013318, 0.017629, 0.029059, 0.059443, 0.14027, 0.35536", \
                        "0.014627, 0.016232, 0.020508, 0.031923, 0.062295, 0.14317, 0.35839", \
                        "0.023148, 0.024684, 0.028804, 0.039959, 0.070171, 0.15103, 0.36649");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014599, 0.013018, 0.0087891, -0.0025218, -0.032742, -0.11346, -0.32903", \
                        "0.014431, 0.012852, 0.0086262, -0.0026823, -0.032900, -0.11362, -0.32919", \
                        "0.014344, 0.012770, 0.0085533, -0.0027446, -0.032958, -0.11367, -0.32924", \
                        "0.014583, 0.013012, 0.0088025, -0.0024847, -0.032688, -0.11340, -0.32896", \
                        "0.015658, 0.014080, 0.0098617, -0.0014267, -0.031614, -0.11232, -0.32788", \
                        "0.018883, 0.017287, 0.013041, 0.0017223, -0.028502, -0.10922, -0.32476", \
                        "0.027609, 0.025972, 0.021655, 0.010250, -0.020059, -0.10085, -0.31647");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                sdf_cond : "SLEEP == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.077976, 0.090189, 0.12193, 0.20514, 0.42572, 1.0138, 2.5838", \
                        "0.081579, 0.093797, 0.12547, 0.20878, 0.42944, 1.0175, 2.5875", \
                        "0.089260, 0.10135, 0.13303, 0.21645, 0.43732, 1.0255, 2.5956", \
                        "0.098566, 0.11063, 0.14236, 0.22581, 0.44684, 1.0353, 2.6055", \
                        "0.10581, 0.11790, 0.14954, 0.23299, 0.45421, 1.0428, 2.6131", \
                        "0.10229, 0.11480, 0.14672, 0.23020, 0.45151, 1.0404, 2.6109", \
                        "0.063577, 0.077882, 0.11201, 0.19678, 0.41885, 1.0080, 2.5788");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061080, 0.065319, 0.075607, 0.10038, 0.16319, 0.32932, 0.77242", \
                        "0.065321, 0.069576, 0.079873, 0.10464, 0.16745, 0.33359, 0.77655", \
                        "0.076285, 0.080554, 0.090870, 0.11566, 0.17849, 0.34465, 0.78765", \
                        "0.099115, 0.10360, 0.11420, 0.13919, 0.20203, 0.36813, 0.81121", \
                        "0.13494, 0.13983, 0.15128, 0.17736, 0.24113, 0.40721, 0.85010", \
                        "0.19459, 0.20037, 0.21350, 0.24158, 0.30607, 0.47281, 0.91590", \
                        "0.30310, 0.31044, 0.32708, 0.36097, 0.43023, 0.59776, 1.0411");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052750, 0.069326, 0.11347, 0.23123, 0.54559, 1.3854, 3.6274", \
                        "0.052729, 0.069329, 0.11328, 0.23109, 0.54563, 1.3854, 3.6275", \
                        "0.052899, 0.069348, 0.11329, 0.23119, 0.54560, 1.3854, 3.6275", \
                        "0.053201, 0.069486, 0.11357, 0.23130, 0.54563, 1.3853, 3.6275", \
                        "0.053963, 0.070117, 0.11382, 0.23147, 0.54567, 1.3854, 3.6276", \
                        "0.057488, 0.072823, 0.11517, 0.23185, 0.54593, 1.3854, 3.6275", \
                        "0.068772, 0.082683, 0.12185, 0.23515, 0.54739, 1.3858, 3.6277");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022774, 0.026991, 0.038044, 0.067853, 0.15035, 0.37448, 0.97397", \
                        "0.022775, 0.026973, 0.038055, 0.067849, 0.15034, 0.37432, 0.97390", \
                        "0.022831, 0.027009, 0.038060, 0.067867, 0.15035, 0.37443, 0.97398", \
                        "0.024585, 0.028642, 0.039347, 0.068491, 0.15044, 0.37433, 0.97377", \
                        "0.028746, 0.032761, 0.043113, 0.071488, 0.15208, 0.37474, 0.97402", \
                        "0.036028, 0.040214, 0.050377, 0.076923, 0.15430, 0.37621, 0.97449", \
                        "0.049064, 0.054345, 0.065976, 0.092039, 0.16364, 0.37845, 0.97566");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043501, 0.055837, 0.087753, 0.17112, 0.39178, 0.97994, 2.5500", \
                        "0.046561, 0.058781, 0.090815, 0.17461, 0.39568, 0.98402, 2.5541", \
                        "0.056302, 0.068163, 0.099765, 0.18351, 0.40499, 0.99370, 2.5640", \
                        "0.078602, 0.092347, 0.12368, 0.20633, 0.42741, 1.0163, 2.5869", \
                        "0.11369, 0.13264, 0.17534, 0.26316, 0.48187, 1.0696, 2.6400", \
                        "0.17631, 0.20081, 0.25770, 0.37875, 0.61403, 1.1966, 2.7643", \
                        "0.29955, 0.33099, 0.40368, 0.56297, 0.88591, 1.5015, 3.0579");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016749, 0.020192, 0.029157, 0.052608, 0.11484, 0.28079, 0.72366", \
                        "0.020658, 0.024119, 0.033140, 0.056672, 0.11896, 0.28485, 0.72780", \
                        "0.026458, 0.031516, 0.042341, 0.065940, 0.12825, 0.29415, 0.73695", \
                        "0.030661, 0.038258, 0.054808, 0.086641, 0.14982, 0.31566, 0.75833", \
                        "0.028158, 0.039468, 0.064101, 0.11219, 0.19815, 0.36560, 0.80797", \
                        "0.0056976, 0.022375, 0.058829, 0.13001, 0.25899, 0.48027, 0.92333", \
                        "-0.070682, -0.046241, 0.0074504, 0.11298, 0.30377, 0.63499, 1.1929");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052320, 0.068978, 0.11342, 0.23133, 0.54576, 1.3854, 3.6273", \
                        "0.052181, 0.068890, 0.11324, 0.23135, 0.54568, 1.3853, 3.6275", \
                        "0.053386, 0.068913, 0.11330, 0.23124, 0.54568, 1.3853, 3.6274", \
                        "0.066693, 0.079443, 0.11763, 0.23128, 0.54578, 1.3853, 3.6273", \
                        "0.089079, 0.10705, 0.14701, 0.24476, 0.54572, 1.3854, 3.6274", \
                        "0.12601, 0.14805, 0.20145, 0.31378, 0.57490, 1.3854, 3.6276", \
                        "0.19993, 0.22539, 0.28908, 0.43657, 0.73172, 1.4395, 3.6276");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012340, 0.016744, 0.028533, 0.059992, 0.14399, 0.36834, 0.96740", \
                        "0.013270, 0.017180, 0.028517, 0.059994, 0.14404, 0.36846, 0.96732", \
                        "0.019881, 0.023583, 0.032517, 0.060613, 0.14404, 0.36845, 0.96781", \
                        "0.031996, 0.037189, 0.048706, 0.072840, 0.14596, 0.36845, 0.96783", \
                        "0.053764, 0.061281, 0.077718, 0.11064, 0.17510, 0.37179, 0.96787", \
                        "0.095325, 0.10608, 0.12954, 0.17616, 0.26436, 0.43473, 0.97081", \
                        "0.17686, 0.19244, 0.22685, 0.29335, 0.41755, 0.64419, 1.0974");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.010041, 0.011717, 0.016080, 0.027499, 0.057803, 0.13855, 0.35355", \
                        "0.0098502, 0.011520, 0.015907, 0.027387, 0.057748, 0.13853, 0.35354", \
                        "0.0097902, 0.011411, 0.015746, 0.027229, 0.057651, 0.13848, 0.35353", \
                        "0.010034, 0.011597, 0.015811, 0.027160, 0.057543, 0.13841, 0.35351", \
                        "0.010959, 0.012441, 0.016495, 0.027573, 0.057663, 0.13841, 0.35352", \
                        "0.013581, 0.014912, 0.018699, 0.029345, 0.058799, 0.13892, 0.35376", \
                        "0.020485, 0.021520, 0.024763, 0.034618, 0.062945, 0.14161, 0.35520");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0011966, -0.0027214, -0.0068831, -0.018145, -0.048349, -0.12907, -0.34466", \
                        "-0.0013147, -0.0028136, -0.0069269, -0.018134, -0.048301, -0.12901, -0.34459", \
                        "-0.0014770, -0.0029723, -0.0070499, -0.018194, -0.048306, -0.12898, -0.34455", \
                        "-0.0014851, -0.0030321, -0.0071585, -0.018289, -0.048349, -0.12899, -0.34454", \
                        "-0.00077269, -0.0024696, -0.0068336, -0.018174, -0.048314, -0.12896, -0.34452", \
                        "0.0018782, -0.000029388, -0.0048674, -0.016927, -0.047660, -0.12863, -0.34435", \
                        "0.0090532, 0.0068931, 0.0014524, -0.011890, -0.044434, -0.12682, -0.34339");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.043501, 0.055837, 0.087753, 0.17112, 0.39178, 0.97994, 2.5500", \
                        "0.046561, 0.058781, 0.090815, 0.17461, 0.39568, 0.98402, 2.5541", \
                        "0.056302, 0.068163, 0.099765, 0.18351, 0.40499, 0.99370, 2.5640", \
                        "0.078602, 0.092347, 0.12368, 0.20633, 0.42741, 1.0163, 2.5869", \
                        "0.11369, 0.13264, 0.17534, 0.26316, 0.48187, 1.0696, 2.6400", \
                        "0.17631, 0.20081, 0.25770, 0.37875, 0.61403, 1.1966, 2.7643", \
                        "0.29955, 0.33099, 0.40368, 0.56297, 0.88591, 1.5015, 3.0579");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016749, 0.020192, 0.029157, 0.052608, 0.11484, 0.28079, 0.72366", \
                        "0.020658, 0.024119, 0.033140, 0.056672, 0.11896, 0.28485, 0.72780", \
                        "0.026458, 0.031516, 0.042341, 0.065940, 0.12825, 0.29415, 0.73695", \
                        "0.030661, 0.038258, 0.054808, 0.086641, 0.14982, 0.31566, 0.75833", \
                        "0.028158, 0.039468, 0.064101, 0.11219, 0.19815, 0.36560, 0.80797", \
                        "0.0056976, 0.022375, 0.058829, 0.13001, 0.25899, 0.48027, 0.92333", \
                        "-0.070682, -0.046241, 0.0074504, 0.11298, 0.30377, 0.63499, 1.1929");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052320, 0.068978, 0.11342, 0.23133, 0.54576, 1.3854, 3.6273", \
                        "0.052181, 0.068890, 0.11324, 0.23135, 0.54568, 1.3853, 3.6275", \
                        "0.053386, 0.068913, 0.11330, 0.23124, 0.54568, 1.3853, 3.6274", \
                        "0.066693, 0.079443, 0.11763, 0.23128, 0.54578, 1.3853, 3.6273", \
                        "0.089079, 0.10705, 0.14701, 0.24476, 0.54572, 1.3854, 3.6274", \
                        "0.12601, 0.14805, 0.20145, 0.31378, 0.57490, 1.3854, 3.6276", \
                        "0.19993, 0.22539, 0.28908, 0.43657, 0.73172, 1.4395, 3.6276");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012340, 0.016744, 0.028533, 0.059992, 0.14399, 0.36834, 0.96740", \
                        "0.013270, 0.017180, 0.028517, 0.059994, 0.14404, 0.36846, 0.96732", \
                        "0.019881, 0.023583, 0.032517, 0.060613, 0.14404, 0.36845, 0.96781", \
                        "0.031996, 0.037189, 0.048706, 0.072840, 0.14596, 0.36845, 0.96783", \
                        "0.053764, 0.061281, 0.077718, 0.11064, 0.17510, 0.37179, 0.96787", \
                        "0.095325, 0.10608, 0.12954, 0.17616, 0.26436, 0.43473, 0.97081", \
                        "0.17686, 0.19244, 0.22685, 0.29335, 0.41755, 0.64419, 1.0974");
                }
            }
        }
    }
}
