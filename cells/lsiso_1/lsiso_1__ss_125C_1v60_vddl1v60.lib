/* gatelabs standard cells at ss_125C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ss_125C_1v60_vddl1v60") {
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
    nom_temperature : 125.00;
    nom_voltage : 1.6000;
    operating_conditions ("ss_125C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_125C_1v60_vddl1v60";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.6000);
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.12673;
        leakage_power () {
            value : 0.12157;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.12008;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.13624;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.12901;
            when : "A&SLEEP";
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
        is_isolation_cell : true;
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : true;
            capacitance : 0.0046673;
            rise_capacitance : 0.0046673;
            fall_capacitance : 0.0046673;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022511;
            rise_capacitance : 0.0022460;
            fall_capacitance : 0.0022562;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.038182;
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
                    values ("0.13072, 0.15383, 0.21337, 0.36889, 0.77947, 1.8735, 4.7941", \
                        "0.13607, 0.15916, 0.21873, 0.37441, 0.78508, 1.8792, 4.7997", \
                        "0.14749, 0.17062, 0.23047, 0.38675, 0.79791, 1.8921, 4.8128", \
                        "0.17158, 0.19454, 0.25444, 0.41131, 0.82335, 1.9181, 4.8390", \
                        "0.21445, 0.23744, 0.29709, 0.45398, 0.86674, 1.9624, 4.8837", \
                        "0.28896, 0.31199, 0.37136, 0.52824, 0.94118, 2.0376, 4.9596", \
                        "0.42683, 0.45007, 0.50914, 0.66496, 1.0777, 2.1746, 5.0974");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.38629, 0.39759, 0.42215, 0.47186, 0.57392, 0.81036, 1.4242", \
                        "0.38526, 0.39641, 0.42102, 0.47073, 0.57285, 0.80933, 1.4232", \
                        "0.39187, 0.40314, 0.42766, 0.47734, 0.57946, 0.81597, 1.4300", \
                        "0.41968, 0.43086, 0.45536, 0.50499, 0.60708, 0.84359, 1.4575", \
                        "0.48483, 0.49594, 0.52038, 0.57001, 0.67208, 0.90860, 1.5226", \
                        "0.59375, 0.60486, 0.62927, 0.67882, 0.78085, 1.0174, 1.6315", \
                        "0.76193, 0.77311, 0.79770, 0.84761, 0.95028, 1.1881, 1.8029");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10848, 0.13772, 0.21642, 0.42662, 0.98647, 2.4819, 6.4758", \
                        "0.10839, 0.13780, 0.21661, 0.42654, 0.98643, 2.4819, 6.4758", \
                        "0.10844, 0.13762, 0.21653, 0.42649, 0.98641, 2.4819, 6.4758", \
                        "0.10839, 0.13773, 0.21652, 0.42663, 0.98648, 2.4819, 6.4757", \
                        "0.11012, 0.13897, 0.21710, 0.42663, 0.98650, 2.4819, 6.4758", \
                        "0.11311, 0.14120, 0.21859, 0.42743, 0.98669, 2.4820, 6.4757", \
                        "0.12160, 0.14712, 0.22097, 0.42816, 0.98757, 2.4823, 6.4758");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056577, 0.063829, 0.081588, 0.12435, 0.23285, 0.53187, 1.3617", \
                        "0.056686, 0.063879, 0.081718, 0.12445, 0.23277, 0.53209, 1.3617", \
                        "0.056614, 0.063840, 0.081706, 0.12445, 0.23289, 0.53175, 1.3616", \
                        "0.056648, 0.063844, 0.081719, 0.12449, 0.23283, 0.53193, 1.3618", \
                        "0.056683, 0.063889, 0.081681, 0.12445, 0.23283, 0.53179, 1.3612", \
                        "0.056925, 0.064057, 0.081848, 0.12447, 0.23274, 0.53199, 1.3615", \
                        "0.057126, 0.064372, 0.082301, 0.12528, 0.23410, 0.53399, 1.3625");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019530, 0.020661, 0.023600, 0.031287, 0.051671, 0.10502, 0.23719", \
                        "0.019425, 0.020557, 0.023503, 0.031198, 0.051587, 0.10494, 0.23714", \
                        "0.019358, 0.020491, 0.023449, 0.031176, 0.051589, 0.10496, 0.23721", \
                        "0.019575, 0.020700, 0.023660, 0.031413, 0.051874, 0.10531, 0.23770", \
                        "0.020779, 0.021885, 0.024826, 0.032593, 0.053092, 0.10665, 0.23942", \
                        "0.024101, 0.025196, 0.028114, 0.035848, 0.056351, 0.11013, 0.24386", \
                        "0.032084, 0.033157, 0.036038, 0.043723, 0.064205, 0.11831, 0.25411");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033759, 0.032785, 0.030108, 0.022714, 0.0025107, -0.051789, -0.19691", \
                        "0.032920, 0.031939, 0.029264, 0.021871, 0.0016639, -0.052631, -0.19775", \
                        "0.032038, 0.031053, 0.028371, 0.020971, 0.00076390, -0.053525, -0.19864", \
                        "0.031378, 0.030390, 0.027702, 0.020290, 0.000082048, -0.054206, -0.19932", \
                        "0.031310, 0.030323, 0.027630, 0.020206, 0.0000014880, -0.054272, -0.19939", \
                        "0.031777, 0.030786, 0.028080, 0.020654, 0.00044706, -0.053832, -0.19894", \
                        "0.033250, 0.032253, 0.029546, 0.022123, 0.0019164, -0.052359, -0.19746");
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
                    values ("0.13072, 0.15383, 0.21337, 0.36889, 0.77947, 1.8735, 4.7941", \
                        "0.13607, 0.15916, 0.21873, 0.37441, 0.78508, 1.8792, 4.7997", \
                        "0.14749, 0.17062, 0.23047, 0.38675, 0.79791, 1.8921, 4.8128", \
                        "0.17158, 0.19454, 0.25444, 0.41131, 0.82335, 1.9181, 4.8390", \
                        "0.21445, 0.23744, 0.29709, 0.45398, 0.86674, 1.9624, 4.8837", \
                        "0.28896, 0.31199, 0.37136, 0.52824, 0.94118, 2.0376, 4.9596", \
                        "0.42683, 0.45007, 0.50914, 0.66496, 1.0777, 2.1746, 5.0974");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.38629, 0.39759, 0.42215, 0.47186, 0.57392, 0.81036, 1.4242", \
                        "0.38526, 0.39641, 0.42102, 0.47073, 0.57285, 0.80933, 1.4232", \
                        "0.39187, 0.40314, 0.42766, 0.47734, 0.57946, 0.81597, 1.4300", \
                        "0.41968, 0.43086, 0.45536, 0.50499, 0.60708, 0.84359, 1.4575", \
                        "0.48483, 0.49594, 0.52038, 0.57001, 0.67208, 0.90860, 1.5226", \
                        "0.59375, 0.60486, 0.62927, 0.67882, 0.78085, 1.0174, 1.6315", \
                        "0.76193, 0.77311, 0.79770, 0.84761, 0.95028, 1.1881, 1.8029");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10848, 0.13772, 0.21642, 0.42662, 0.98647, 2.4819, 6.4758", \
                        "0.10839, 0.13780, 0.21661, 0.42654, 0.98643, 2.4819, 6.4758", \
                        "0.10844, 0.13762, 0.21653, 0.42649, 0.98641, 2.4819, 6.4758", \
                        "0.10839, 0.13773, 0.21652, 0.42663, 0.98648, 2.4819, 6.4757", \
                        "0.11012, 0.13897, 0.21710, 0.42663, 0.98650, 2.4819, 6.4758", \
                        "0.11311, 0.14120, 0.21859, 0.42743, 0.98669, 2.4820, 6.4757", \
                        "0.12160, 0.14712, 0.22097, 0.42816, 0.98757, 2.4823, 6.4758");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056577, 0.063829, 0.081588, 0.12435, 0.23285, 0.53187, 1.3617", \
                        "0.056686, 0.063879, 0.081718, 0.12445, 0.23277, 0.53209, 1.3617", \
                        "0.056614, 0.063840, 0.081706, 0.12445, 0.23289, 0.53175, 1.3616", \
                        "0.056648, 0.063844, 0.081719, 0.12449, 0.23283, 0.53193, 1.3618", \
                        "0.056683, 0.063889, 0.081681, 0.12445, 0.23283, 0.53179, 1.3612", \
                        "0.056925, 0.064057, 0.081848, 0.12447, 0.23274, 0.53199, 1.3615", \
                        "0.057126, 0.064372, 0.082301, 0.12528, 0.23410, 0.53399, 1.3625");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.12179, 0.14437, 0.20327, 0.35795, 0.76827, 1.8622, 4.7828", \
                        "0.12576, 0.14856, 0.20799, 0.36336, 0.77416, 1.8684, 4.7890", \
                        "0.13744, 0.16027, 0.21992, 0.37605, 0.78767, 1.8824, 4.8032", \
                        "0.16530, 0.18766, 0.24695, 0.40320, 0.81570, 1.9112, 4.8326", \
                        "0.22392, 0.24774, 0.30675, 0.46235, 0.87498, 1.9715, 4.8937", \
                        "0.32290, 0.35559, 0.43144, 0.59816, 1.0106, 2.1076, 5.0308", \
                        "0.47939, 0.53018, 0.64216, 0.86905, 1.3244, 2.4223, 5.3464");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030457, 0.035629, 0.048780, 0.082338, 0.16984, 0.40132, 1.0173", \
                        "0.035694, 0.040863, 0.054042, 0.087642, 0.17516, 0.40665, 1.0227", \
                        "0.048438, 0.053460, 0.066535, 0.10018, 0.18775, 0.41921, 1.0353", \
                        "0.073526, 0.080381, 0.095821, 0.12942, 0.21699, 0.44845, 1.0643", \
                        "0.10934, 0.12029, 0.14459, 0.19298, 0.28456, 0.51580, 1.1316", \
                        "0.15562, 0.17305, 0.21220, 0.28959, 0.42732, 0.67155, 1.2867", \
                        "0.20192, 0.23019, 0.29342, 0.41921, 0.64109, 1.0058, 1.6457");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10802, 0.13781, 0.21639, 0.42636, 0.98638, 2.4819, 6.4758", \
                        "0.10798, 0.13779, 0.21658, 0.42635, 0.98629, 2.4819, 6.4758", \
                        "0.10807, 0.13764, 0.21650, 0.42640, 0.98637, 2.4819, 6.4757", \
                        "0.10798, 0.13745, 0.21653, 0.42639, 0.98638, 2.4819, 6.4757", \
                        "0.12027, 0.14660, 0.21976, 0.42631, 0.98635, 2.4819, 6.4757", \
                        "0.16880, 0.19529, 0.26162, 0.44445, 0.98633, 2.4820, 6.4758", \
                        "0.27194, 0.30332, 0.37920, 0.55900, 1.0353, 2.4820, 6.4759");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027606, 0.033828, 0.050521, 0.095059, 0.21361, 0.52842, 1.3676", \
                        "0.027316, 0.033636, 0.050469, 0.095123, 0.21364, 0.52842, 1.3675", \
                        "0.028599, 0.034318, 0.050351, 0.095144, 0.21369, 0.52875, 1.3679", \
                        "0.041605, 0.046578, 0.059099, 0.097303, 0.21369, 0.52853, 1.3679", \
                        "0.068076, 0.075470, 0.091666, 0.12574, 0.22164, 0.52878, 1.3679", \
                        "0.11687, 0.12816, 0.15254, 0.20060, 0.29153, 0.54599, 1.3678", \
                        "0.20553, 0.22342, 0.26213, 0.33570, 0.46688, 0.70421, 1.3964");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0094195, 0.010523, 0.013425, 0.021088, 0.041457, 0.094809, 0.22703", \
                        "0.0092940, 0.010412, 0.013343, 0.021041, 0.041435, 0.094806, 0.22705", \
                        "0.0091606, 0.010273, 0.013217, 0.020954, 0.041391, 0.094798, 0.22710", \
                        "0.0090528, 0.010156, 0.013080, 0.020824, 0.041307, 0.094785, 0.22723", \
                        "0.0089831, 0.010073, 0.012974, 0.020687, 0.041178, 0.094771, 0.22755", \
                        "0.0089402, 0.010023, 0.012909, 0.020594, 0.041047, 0.094787, 0.22829", \
                        "0.0091054, 0.010160, 0.012992, 0.020613, 0.040999, 0.094921, 0.22987");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00080230, -0.00026384, -0.0031137, -0.010729, -0.031074, -0.085408, -0.23053", \
                        "0.00072892, -0.00033285, -0.0031766, -0.010786, -0.031127, -0.085462, -0.23058", \
                        "0.00062766, -0.00042553, -0.0032536, -0.010847, -0.031176, -0.085503, -0.23062", \
                        "0.00049393, -0.00054653, -0.0033523, -0.010916, -0.031220, -0.085535, -0.23065", \
                        "0.00038744, -0.00065732, -0.0034589, -0.010999, -0.031270, -0.085562, -0.23066", \
                        "0.00044911, -0.00061794, -0.0034595, -0.011033, -0.031307, -0.085584, -0.23067", \
                        "0.00098641, -0.00012247, -0.0030521, -0.010772, -0.031180, -0.085526, -0.23064");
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
                    values ("0.12179, 0.14437, 0.20327, 0.35795, 0.76827, 1.8622, 4.7828", \
                        "0.12576, 0.14856, 0.20799, 0.36336, 0.77416, 1.8684, 4.7890", \
                        "0.13744, 0.16027, 0.21992, 0.37605, 0.78767, 1.8824, 4.8032", \
                        "0.16530, 0.18766, 0.24695, 0.40320, 0.81570, 1.9112, 4.8326", \
                        "0.22392, 0.24774, 0.30675, 0.46235, 0.87498, 1.9715, 4.8937", \
                        "0.32290, 0.35559, 0.43144, 0.59816, 1.0106, 2.1076, 5.0308", \
                        "0.47939, 0.53018, 0.64216, 0.86905, 1.3244, 2.4223, 5.3464");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030457, 0.035629, 0.048780, 0.082338, 0.16984, 0.40132, 1.0173", \
                        "0.035694, 0.040863, 0.054042, 0.087642, 0.17516, 0.40665, 1.0227", \
                        "0.048438, 0.053460, 0.066535, 0.10018, 0.18775, 0.41921, 1.0353", \
                        "0.073526, 0.080381, 0.095821, 0.12942, 0.21699, 0.44845, 1.0643", \
                        "0.10934, 0.12029, 0.14459, 0.19298, 0.28456, 0.51580, 1.1316", \
                        "0.15562, 0.17305, 0.21220, 0.28959, 0.42732, 0.67155, 1.2867", \
                        "0.20192, 0.23019, 0.29342, 0.41921, 0.64109, 1.0058, 1.6457");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10802, 0.13781, 0.21639, 0.42636, 0.98638, 2.4819, 6.4758", \
                        "0.10798, 0.13779, 0.21658, 0.42635, 0.98629, 2.4819, 6.4758", \
                        "0.10807, 0.13764, 0.21650, 0.42640, 0.98637, 2.4819, 6.4757", \
                        "0.10798, 0.13745, 0.21653, 0.42639, 0.98638, 2.4819, 6.4757", \
                        "0.12027, 0.14660, 0.21976, 0.42631, 0.98635, 2.4819, 6.4757", \
                        "0.16880, 0.19529, 0.26162, 0.44445, 0.98633, 2.4820, 6.4758", \
                        "0.27194, 0.30332, 0.37920, 0.55900, 1.0353, 2.4820, 6.4759");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027606, 0.033828, 0.050521, 0.095059, 0.21361, 0.52842, 1.3676", \
                        "0.027316, 0.033636, 0.050469, 0.095123, 0.21364, 0.52842, 1.3675", \
                        "0.028599, 0.034318, 0.050351, 0.095144, 0.21369, 0.52875, 1.3679", \
                        "0.041605, 0.046578, 0.059099, 0.097303, 0.21369, 0.52853, 1.3679", \
                        "0.068076, 0.075470, 0.091666, 0.12574, 0.22164, 0.52878, 1.3679", \
                        "0.11687, 0.12816, 0.15254, 0.20060, 0.29153, 0.54599, 1.3678", \
                        "0.20553, 0.22342, 0.26213, 0.33570, 0.46688, 0.70421, 1.3964");
                }
            }
        }
    }
}
