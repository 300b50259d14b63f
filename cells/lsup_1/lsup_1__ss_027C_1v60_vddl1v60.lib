/* gatelabs standard cells at ss_027C_1v60_vddl1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_027C_1v60_vddl1v60") {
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
    operating_conditions ("ss_027C_1v60_vddl1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v60";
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.014353;
        leakage_power () {
            value : 0.014389;
            when : "!A";
        }
        leakage_power () {
            value : 0.014317;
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
            capacitance : 0.0045099;
            rise_capacitance : 0.0045071;
            fall_capacitance : 0.0045126;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.074923;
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
                    values ("0.073561, 0.087318, 0.12174, 0.20830, 0.43534, 1.0393, 2.6517", \
                        "0.079290, 0.092971, 0.12742, 0.21408, 0.44123, 1.0452, 2.6576", \
                        "0.092581, 0.10616, 0.14059, 0.22753, 0.45498, 1.0592, 2.6716", \
                        "0.12077, 0.13422, 0.16849, 0.25545, 0.48330, 1.0878, 2.7004", \
                        "0.17037, 0.18414, 0.21879, 0.30585, 0.53384, 1.1387, 2.7516", \
                        "0.25976, 0.27422, 0.30956, 0.39701, 0.62549, 1.2306, 2.8438", \
                        "0.43667, 0.45296, 0.48996, 0.57761, 0.80604, 1.4117, 3.0252");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.40909, 0.42095, 0.44519, 0.49107, 0.58007, 0.77738, 1.2827", \
                        "0.40845, 0.42029, 0.44450, 0.49040, 0.57936, 0.77673, 1.2820", \
                        "0.41774, 0.42948, 0.45365, 0.49947, 0.58845, 0.78580, 1.2912", \
                        "0.45110, 0.46283, 0.48695, 0.53278, 0.62173, 0.81911, 1.3244", \
                        "0.53600, 0.54781, 0.57197, 0.61771, 0.70662, 0.90402, 1.4094", \
                        "0.70814, 0.71994, 0.74401, 0.78976, 0.87866, 1.0760, 1.5814", \
                        "1.0184, 1.0303, 1.0546, 1.1005, 1.1898, 1.3878, 1.8931");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042822, 0.059513, 0.10282, 0.21841, 0.52903, 1.3612, 3.5846", \
                        "0.042796, 0.059534, 0.10284, 0.21837, 0.52903, 1.3612, 3.5845", \
                        "0.042855, 0.059538, 0.10283, 0.21841, 0.52907, 1.3611, 3.5845", \
                        "0.043128, 0.059429, 0.10267, 0.21825, 0.52894, 1.3612, 3.5846", \
                        "0.045187, 0.061438, 0.10403, 0.21866, 0.52916, 1.3612, 3.5847", \
                        "0.050036, 0.065417, 0.10668, 0.22013, 0.52973, 1.3613, 3.5846", \
                        "0.062614, 0.075832, 0.11228, 0.22176, 0.53082, 1.3621, 3.5847");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046147, 0.052801, 0.068352, 0.10307, 0.18783, 0.42074, 1.0763", \
                        "0.046090, 0.053058, 0.068336, 0.10309, 0.18787, 0.42080, 1.0763", \
                        "0.046151, 0.052840, 0.068360, 0.10310, 0.18794, 0.42082, 1.0762", \
                        "0.046132, 0.052956, 0.068354, 0.10312, 0.18791, 0.42081, 1.0763", \
                        "0.046054, 0.052850, 0.068349, 0.10311, 0.18791, 0.42082, 1.0763", \
                        "0.046058, 0.053062, 0.068379, 0.10314, 0.18793, 0.42076, 1.0762", \
                        "0.046345, 0.053308, 0.068869, 0.10377, 0.18887, 0.42147, 1.0764");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019892, 0.021038, 0.024009, 0.031721, 0.052120, 0.10649, 0.25157", \
                        "0.019831, 0.020966, 0.023933, 0.031653, 0.052065, 0.10645, 0.25152", \
                        "0.019737, 0.020866, 0.023839, 0.031602, 0.052021, 0.10642, 0.25149", \
                        "0.019822, 0.020938, 0.023900, 0.031666, 0.052139, 0.10657, 0.25167", \
                        "0.020870, 0.021980, 0.024916, 0.032661, 0.053170, 0.10764, 0.25275", \
                        "0.023987, 0.025079, 0.027997, 0.035724, 0.056223, 0.11072, 0.25590", \
                        "0.031926, 0.032987, 0.035860, 0.043548, 0.064019, 0.11853, 0.26377");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034611, 0.033615, 0.030908, 0.023481, 0.0032976, -0.051007, -0.19615", \
                        "0.033655, 0.032655, 0.029946, 0.022538, 0.0023373, -0.051970, -0.19711", \
                        "0.032759, 0.031759, 0.029036, 0.021620, 0.0014205, -0.052886, -0.19802", \
                        "0.032118, 0.031115, 0.028388, 0.020969, 0.00075669, -0.053573, -0.19866", \
                        "0.031741, 0.030739, 0.028030, 0.020593, 0.00037968, -0.053911, -0.19905", \
                        "0.032083, 0.031077, 0.028354, 0.020915, 0.00070005, -0.053597, -0.19873", \
                        "0.033090, 0.032092, 0.029369, 0.021924, 0.0017016, -0.052590, -0.19772");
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
                    values ("0.073561, 0.087318, 0.12174, 0.20830, 0.43534, 1.0393, 2.6517", \
                        "0.079290, 0.092971, 0.12742, 0.21408, 0.44123, 1.0452, 2.6576", \
                        "0.092581, 0.10616, 0.14059, 0.22753, 0.45498, 1.0592, 2.6716", \
                        "0.12077, 0.13422, 0.16849, 0.25545, 0.48330, 1.0878, 2.7004", \
                        "0.17037, 0.18414, 0.21879, 0.30585, 0.53384, 1.1387, 2.7516", \
                        "0.25976, 0.27422, 0.30956, 0.39701, 0.62549, 1.2306, 2.8438", \
                        "0.43667, 0.45296, 0.48996, 0.57761, 0.80604, 1.4117, 3.0252");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.40909, 0.42095, 0.44519, 0.49107, 0.58007, 0.77738, 1.2827", \
                        "0.40845, 0.42029, 0.44450, 0.49040, 0.57936, 0.77673, 1.2820", \
                        "0.41774, 0.42948, 0.45365, 0.49947, 0.58845, 0.78580, 1.2912", \
                        "0.45110, 0.46283, 0.48695, 0.53278, 0.62173, 0.81911, 1.3244", \
                        "0.53600, 0.54781, 0.57197, 0.61771, 0.70662, 0.90402, 1.4094", \
                        "0.70814, 0.71994, 0.74401, 0.78976, 0.87866, 1.0760, 1.5814", \
                        "1.0184, 1.0303, 1.0546, 1.1005, 1.1898, 1.3878, 1.8931");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042822, 0.059513, 0.10282, 0.21841, 0.52903, 1.3612, 3.5846", \
                        "0.042796, 0.059534, 0.10284, 0.21837, 0.52903, 1.3612, 3.5845", \
                        "0.042855, 0.059538, 0.10283, 0.21841, 0.52907, 1.3611, 3.5845", \
                        "0.043128, 0.059429, 0.10267, 0.21825, 0.52894, 1.3612, 3.5846", \
                        "0.045187, 0.061438, 0.10403, 0.21866, 0.52916, 1.3612, 3.5847", \
                        "0.050036, 0.065417, 0.10668, 0.22013, 0.52973, 1.3613, 3.5846", \
                        "0.062614, 0.075832, 0.11228, 0.22176, 0.53082, 1.3621, 3.5847");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046147, 0.052801, 0.068352, 0.10307, 0.18783, 0.42074, 1.0763", \
                        "0.046090, 0.053058, 0.068336, 0.10309, 0.18787, 0.42080, 1.0763", \
                        "0.046151, 0.052840, 0.068360, 0.10310, 0.18794, 0.42082, 1.0762", \
                        "0.046132, 0.052956, 0.068354, 0.10312, 0.18791, 0.42081, 1.0763", \
                        "0.046054, 0.052850, 0.068349, 0.10311, 0.18791, 0.42082, 1.0763", \
                        "0.046058, 0.053062, 0.068379, 0.10314, 0.18793, 0.42076, 1.0762", \
                        "0.046345, 0.053308, 0.068869, 0.10377, 0.18887, 0.42147, 1.0764");
                }
            }
        }
    }
}
