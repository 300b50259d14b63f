/* gatelabs standard cells at tt_027C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_027C_1v80_vddl1v00") {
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
    operating_conditions ("tt_027C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80_vddl1v00";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.0000);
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
        cell_leakage_power : 0.0021487;
        leakage_power () {
            value : 0.0020196;
            when : "!A";
        }
        leakage_power () {
            value : 0.0022779;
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
            capacitance : 0.0018054;
            rise_capacitance : 0.0018055;
            fall_capacitance : 0.0018052;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.010741;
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
                    values ("0.26322, 0.33380, 0.52065, 1.0196, 2.3538, 5.9185, 15.439", \
                        "0.26651, 0.33783, 0.52555, 1.0249, 2.3591, 5.9238, 15.444", \
                        "0.27560, 0.34763, 0.53658, 1.0368, 2.3710, 5.9356, 15.455", \
                        "0.29431, 0.36651, 0.55641, 1.0579, 2.3927, 5.9571, 15.477", \
                        "0.31975, 0.39182, 0.58201, 1.0846, 2.4205, 5.9851, 15.505", \
                        "0.34176, 0.41481, 0.60695, 1.1099, 2.4470, 6.0123, 15.532", \
                        "0.33712, 0.40957, 0.60079, 1.1072, 2.4457, 6.0120, 15.532");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.62206, 0.64948, 0.71040, 0.84671, 1.1831, 2.0733, 4.4499", \
                        "0.62279, 0.65020, 0.71098, 0.84731, 1.1838, 2.0740, 4.4508", \
                        "0.63576, 0.66302, 0.72379, 0.86001, 1.1965, 2.0867, 4.4635", \
                        "0.68032, 0.70750, 0.76797, 0.90450, 1.2409, 2.1311, 4.5079", \
                        "0.79494, 0.82211, 0.88283, 1.0191, 1.3554, 2.2455, 4.6223", \
                        "1.0676, 1.0947, 1.1555, 1.2918, 1.6282, 2.5181, 4.8946", \
                        "1.7014, 1.7286, 1.7895, 1.9262, 2.2629, 3.1526, 5.5291");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24714, 0.34632, 0.61142, 1.3194, 3.2102, 8.2594, 21.742", \
                        "0.24712, 0.34634, 0.61140, 1.3194, 3.2102, 8.2596, 21.742", \
                        "0.24722, 0.34629, 0.61140, 1.3194, 3.2102, 8.2594, 21.742", \
                        "0.24714, 0.34627, 0.61140, 1.3194, 3.2102, 8.2595, 21.743", \
                        "0.24870, 0.34684, 0.61143, 1.3194, 3.2102, 8.2595, 21.742", \
                        "0.25227, 0.35185, 0.61508, 1.3200, 3.2102, 8.2594, 21.742", \
                        "0.25275, 0.35210, 0.61784, 1.3252, 3.2119, 8.2595, 21.742");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11509, 0.13756, 0.19570, 0.35177, 0.79180, 2.0006, 5.2384", \
                        "0.11512, 0.13766, 0.19562, 0.35174, 0.79180, 2.0006, 5.2385", \
                        "0.11494, 0.13775, 0.19573, 0.35179, 0.79173, 2.0006, 5.2385", \
                        "0.11529, 0.13785, 0.19559, 0.35177, 0.79180, 2.0006, 5.2385", \
                        "0.11531, 0.13787, 0.19568, 0.35169, 0.79180, 2.0006, 5.2384", \
                        "0.11559, 0.13790, 0.19590, 0.35167, 0.79183, 2.0006, 5.2385", \
                        "0.11623, 0.13869, 0.19607, 0.35182, 0.79186, 2.0007, 5.2384");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0013851, 0.0018019, 0.0029095, 0.0058689, 0.0099876, 0.035048, 0.091604", \
                        "0.0013698, 0.0017922, 0.0029063, 0.0058686, 0.010006, 0.035047, 0.091604", \
                        "0.0013485, 0.0017759, 0.0028989, 0.0058677, 0.010050, 0.035045, 0.091608", \
                        "0.0013246, 0.0017533, 0.0028832, 0.0058618, 0.010169, 0.035041, 0.091611", \
                        "0.0012937, 0.0017222, 0.0028546, 0.0058452, 0.010503, 0.035031, 0.091625", \
                        "0.0012527, 0.0016806, 0.0028133, 0.0058100, 0.011305, 0.035011, 0.091642", \
                        "0.0012053, 0.0016321, 0.0027633, 0.0057622, 0.012690, 0.034976, 0.091651");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0041416, 0.0037428, 0.0026480, -0.00032328, -0.0082790, -0.029518, -0.086220", \
                        "0.0040775, 0.0036768, 0.0025807, -0.00039012, -0.0083450, -0.029582, -0.086284", \
                        "0.0040092, 0.0036077, 0.0025107, -0.00046051, -0.0084147, -0.029651, -0.086353", \
                        "0.0039551, 0.0035537, 0.0024564, -0.00051321, -0.0084674, -0.029704, -0.086406", \
                        "0.0039193, 0.0035169, 0.0024200, -0.00054849, -0.0085041, -0.029740, -0.086441", \
                        "0.0038899, 0.0034875, 0.0023919, -0.00057448, -0.0085243, -0.029763, -0.086467", \
                        "0.0038577, 0.0034542, 0.0023588, -0.00060051, -0.0085454, -0.029781, -0.086484");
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
                    values ("0.26322, 0.33380, 0.52065, 1.0196, 2.3538, 5.9185, 15.439", \
                        "0.26651, 0.33783, 0.52555, 1.0249, 2.3591, 5.9238, 15.444", \
                        "0.27560, 0.34763, 0.53658, 1.0368, 2.3710, 5.9356, 15.455", \
                        "0.29431, 0.36651, 0.55641, 1.0579, 2.3927, 5.9571, 15.477", \
                        "0.31975, 0.39182, 0.58201, 1.0846, 2.4205, 5.9851, 15.505", \
                        "0.34176, 0.41481, 0.60695, 1.1099, 2.4470, 6.0123, 15.532", \
                        "0.33712, 0.40957, 0.60079, 1.1072, 2.4457, 6.0120, 15.532");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.62206, 0.64948, 0.71040, 0.84671, 1.1831, 2.0733, 4.4499", \
                        "0.62279, 0.65020, 0.71098, 0.84731, 1.1838, 2.0740, 4.4508", \
                        "0.63576, 0.66302, 0.72379, 0.86001, 1.1965, 2.0867, 4.4635", \
                        "0.68032, 0.70750, 0.76797, 0.90450, 1.2409, 2.1311, 4.5079", \
                        "0.79494, 0.82211, 0.88283, 1.0191, 1.3554, 2.2455, 4.6223", \
                        "1.0676, 1.0947, 1.1555, 1.2918, 1.6282, 2.5181, 4.8946", \
                        "1.7014, 1.7286, 1.7895, 1.9262, 2.2629, 3.1526, 5.5291");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.24714, 0.34632, 0.61142, 1.3194, 3.2102, 8.2594, 21.742", \
                        "0.24712, 0.34634, 0.61140, 1.3194, 3.2102, 8.2596, 21.742", \
                        "0.24722, 0.34629, 0.61140, 1.3194, 3.2102, 8.2594, 21.742", \
                        "0.24714, 0.34627, 0.61140, 1.3194, 3.2102, 8.2595, 21.743", \
                        "0.24870, 0.34684, 0.61143, 1.3194, 3.2102, 8.2595, 21.742", \
                        "0.25227, 0.35185, 0.61508, 1.3200, 3.2102, 8.2594, 21.742", \
                        "0.25275, 0.35210, 0.61784, 1.3252, 3.2119, 8.2595, 21.742");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11509, 0.13756, 0.19570, 0.35177, 0.79180, 2.0006, 5.2384", \
                        "0.11512, 0.13766, 0.19562, 0.35174, 0.79180, 2.0006, 5.2385", \
                        "0.11494, 0.13775, 0.19573, 0.35179, 0.79173, 2.0006, 5.2385", \
                        "0.11529, 0.13785, 0.19559, 0.35177, 0.79180, 2.0006, 5.2385", \
                        "0.11531, 0.13787, 0.19568, 0.35169, 0.79180, 2.0006, 5.2384", \
                        "0.11559, 0.13790, 0.19590, 0.35167, 0.79183, 2.0006, 5.2385", \
                        "0.11623, 0.13869, 0.19607, 0.35182, 0.79186, 2.0007, 5.2384");
                }
            }
        }
    }
}
