/* gatelabs standard cells at ss_027C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_027C_1v60_vddl1v00") {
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
    operating_conditions ("ss_027C_1v60_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
    cell ("gatelabs__lsup_1") {
        area : 45.043;
        cell_leakage_power : 0.012576;
        leakage_power () {
            value : 0.012790;
            when : "!A";
        }
        leakage_power () {
            value : 0.012362;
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
            capacitance : 0.0041648;
            rise_capacitance : 0.0041715;
            fall_capacitance : 0.0041582;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.074905;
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
                    values ("0.31184, 0.33570, 0.38106, 0.47162, 0.70029, 1.3050, 2.9178", \
                        "0.31938, 0.34309, 0.38847, 0.47902, 0.70776, 1.3125, 2.9252", \
                        "0.33734, 0.36096, 0.40635, 0.49683, 0.72557, 1.3302, 2.9431", \
                        "0.38120, 0.40492, 0.45021, 0.54069, 0.76937, 1.3741, 2.9870", \
                        "0.48903, 0.51265, 0.55757, 0.64790, 0.87636, 1.4813, 3.0942", \
                        "0.75396, 0.77720, 0.82183, 0.91177, 1.1401, 1.7450, 3.3584", \
                        "1.4047, 1.4279, 1.4725, 1.5621, 1.7901, 2.3949, 4.0088");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("2.6768, 2.6886, 2.7129, 2.7589, 2.8480, 3.0449, 3.5495", \
                        "2.6771, 2.6888, 2.7131, 2.7591, 2.8484, 3.0450, 3.5500", \
                        "2.6810, 2.6930, 2.7177, 2.7637, 2.8525, 3.0495, 3.5543", \
                        "2.7056, 2.7175, 2.7414, 2.7872, 2.8761, 3.0730, 3.5781", \
                        "2.7918, 2.8036, 2.8278, 2.8736, 2.9621, 3.1576, 3.6619", \
                        "3.0293, 3.0412, 3.0653, 3.1111, 3.1999, 3.3961, 3.8995", \
                        "3.6128, 3.6245, 3.6487, 3.6945, 3.7834, 3.9802, 4.4842");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096492, 0.10670, 0.13293, 0.22808, 0.53154, 1.3622, 3.5856", \
                        "0.096540, 0.10652, 0.13288, 0.22808, 0.53146, 1.3621, 3.5855", \
                        "0.096349, 0.10659, 0.13275, 0.22805, 0.53154, 1.3623, 3.5855", \
                        "0.096024, 0.10622, 0.13255, 0.22800, 0.53137, 1.3621, 3.5856", \
                        "0.095478, 0.10596, 0.13220, 0.22796, 0.53158, 1.3622, 3.5855", \
                        "0.094026, 0.10445, 0.13167, 0.22787, 0.53166, 1.3623, 3.5856", \
                        "0.095015, 0.10560, 0.13225, 0.22811, 0.53171, 1.3624, 3.5857");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046440, 0.053390, 0.068787, 0.10351, 0.18814, 0.42077, 1.0763", \
                        "0.046387, 0.053399, 0.068779, 0.10345, 0.18813, 0.42082, 1.0763", \
                        "0.046321, 0.053367, 0.068819, 0.10352, 0.18814, 0.42079, 1.0764", \
                        "0.046428, 0.053336, 0.068664, 0.10353, 0.18815, 0.42086, 1.0761", \
                        "0.046480, 0.053408, 0.068741, 0.10353, 0.18815, 0.42078, 1.0763", \
                        "0.046387, 0.053196, 0.068788, 0.10353, 0.18814, 0.42077, 1.0761", \
                        "0.046562, 0.053174, 0.068964, 0.10354, 0.18813, 0.42088, 1.0764");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031996, 0.032979, 0.035800, 0.043490, 0.063993, 0.11846, 0.26356", \
                        "0.031902, 0.032908, 0.035705, 0.043402, 0.063904, 0.11837, 0.26347", \
                        "0.031758, 0.032735, 0.035564, 0.043258, 0.063766, 0.11822, 0.26331", \
                        "0.031720, 0.032709, 0.035528, 0.043220, 0.063717, 0.11820, 0.26330", \
                        "0.032214, 0.033221, 0.036032, 0.043717, 0.064198, 0.11869, 0.26381", \
                        "0.034959, 0.035945, 0.038755, 0.046413, 0.066876, 0.12138, 0.26657", \
                        "0.045268, 0.046252, 0.049042, 0.056663, 0.077076, 0.13157, 0.27681");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062701, 0.061710, 0.059007, 0.051566, 0.031394, -0.022909, -0.16809", \
                        "0.062243, 0.061262, 0.058555, 0.051122, 0.030936, -0.023365, -0.16853", \
                        "0.061413, 0.060427, 0.057710, 0.050280, 0.030107, -0.024185, -0.16934", \
                        "0.060200, 0.059212, 0.056485, 0.049041, 0.028856, -0.025463, -0.17061", \
                        "0.058913, 0.057908, 0.055176, 0.047726, 0.027536, -0.026789, -0.17198", \
                        "0.057815, 0.056804, 0.054069, 0.046616, 0.026406, -0.027902, -0.17306", \
                        "0.056907, 0.055899, 0.053150, 0.045691, 0.025490, -0.028797, -0.17393");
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
                    values ("0.31184, 0.33570, 0.38106, 0.47162, 0.70029, 1.3050, 2.9178", \
                        "0.31938, 0.34309, 0.38847, 0.47902, 0.70776, 1.3125, 2.9252", \
                        "0.33734, 0.36096, 0.40635, 0.49683, 0.72557, 1.3302, 2.9431", \
                        "0.38120, 0.40492, 0.45021, 0.54069, 0.76937, 1.3741, 2.9870", \
                        "0.48903, 0.51265, 0.55757, 0.64790, 0.87636, 1.4813, 3.0942", \
                        "0.75396, 0.77720, 0.82183, 0.91177, 1.1401, 1.7450, 3.3584", \
                        "1.4047, 1.4279, 1.4725, 1.5621, 1.7901, 2.3949, 4.0088");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("2.6768, 2.6886, 2.7129, 2.7589, 2.8480, 3.0449, 3.5495", \
                        "2.6771, 2.6888, 2.7131, 2.7591, 2.8484, 3.0450, 3.5500", \
                        "2.6810, 2.6930, 2.7177, 2.7637, 2.8525, 3.0495, 3.5543", \
                        "2.7056, 2.7175, 2.7414, 2.7872, 2.8761, 3.0730, 3.5781", \
                        "2.7918, 2.8036, 2.8278, 2.8736, 2.9621, 3.1576, 3.6619", \
                        "3.0293, 3.0412, 3.0653, 3.1111, 3.1999, 3.3961, 3.8995", \
                        "3.6128, 3.6245, 3.6487, 3.6945, 3.7834, 3.9802, 4.4842");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096492, 0.10670, 0.13293, 0.22808, 0.53154, 1.3622, 3.5856", \
                        "0.096540, 0.10652, 0.13288, 0.22808, 0.53146, 1.3621, 3.5855", \
                        "0.096349, 0.10659, 0.13275, 0.22805, 0.53154, 1.3623, 3.5855", \
                        "0.096024, 0.10622, 0.13255, 0.22800, 0.53137, 1.3621, 3.5856", \
                        "0.095478, 0.10596, 0.13220, 0.22796, 0.53158, 1.3622, 3.5855", \
                        "0.094026, 0.10445, 0.13167, 0.22787, 0.53166, 1.3623, 3.5856", \
                        "0.095015, 0.10560, 0.13225, 0.22811, 0.53171, 1.3624, 3.5857");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046440, 0.053390, 0.068787, 0.10351, 0.18814, 0.42077, 1.0763", \
                        "0.046387, 0.053399, 0.068779, 0.10345, 0.18813, 0.42082, 1.0763", \
                        "0.046321, 0.053367, 0.068819, 0.10352, 0.18814, 0.42079, 1.0764", \
                        "0.046428, 0.053336, 0.068664, 0.10353, 0.18815, 0.42086, 1.0761", \
                        "0.046480, 0.053408, 0.068741, 0.10353, 0.18815, 0.42078, 1.0763", \
                        "0.046387, 0.053196, 0.068788, 0.10353, 0.18814, 0.42077, 1.0761", \
                        "0.046562, 0.053174, 0.068964, 0.10354, 0.18813, 0.42088, 1.0764");
                }
            }
        }
    }
}
