/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_027C_1v95") {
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
    voltage_map ("VDDL", 1.9500);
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
        cell_leakage_power : 0.043398;
        leakage_power () {
            value : 0.043079;
            when : "!A";
        }
        leakage_power () {
            value : 0.043717;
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
            capacitance : 0.0048876;
            rise_capacitance : 0.0048878;
            fall_capacitance : 0.0048874;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.14602;
            max_transition : 1.5000;
            power_down_function : "(!VDDL + !VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035224, 0.042120, 0.059565, 0.10328, 0.21717, 0.51984, 1.3277", \
                        "0.039378, 0.046172, 0.063539, 0.10737, 0.22143, 0.52422, 1.3321", \
                        "0.046772, 0.053463, 0.070671, 0.11450, 0.22883, 0.53176, 1.3396", \
                        "0.056051, 0.062811, 0.080025, 0.12382, 0.23818, 0.54134, 1.3494", \
                        "0.065173, 0.072590, 0.090069, 0.13361, 0.24798, 0.55137, 1.3596", \
                        "0.066714, 0.076222, 0.095848, 0.13918, 0.25273, 0.55600, 1.3643", \
                        "0.044506, 0.056129, 0.079724, 0.12403, 0.23602, 0.53815, 1.3463");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16155, 0.16751, 0.18021, 0.20497, 0.25378, 0.36395, 0.64860", \
                        "0.16261, 0.16857, 0.18124, 0.20597, 0.25478, 0.36496, 0.64956", \
                        "0.17166, 0.17764, 0.19030, 0.21500, 0.26380, 0.37397, 0.65856", \
                        "0.19362, 0.19958, 0.21223, 0.23694, 0.28573, 0.39591, 0.68050", \
                        "0.22924, 0.23526, 0.24798, 0.27276, 0.32161, 0.43182, 0.71637", \
                        "0.28845, 0.29444, 0.30715, 0.33197, 0.38105, 0.49182, 0.77686", \
                        "0.40965, 0.41581, 0.42890, 0.45448, 0.50467, 0.61637, 0.90207");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020255, 0.028950, 0.051613, 0.11178, 0.27310, 0.70465, 1.8581", \
                        "0.020289, 0.028970, 0.051637, 0.11171, 0.27302, 0.70462, 1.8581", \
                        "0.020814, 0.029264, 0.051747, 0.11166, 0.27306, 0.70468, 1.8580", \
                        "0.022471, 0.030536, 0.052533, 0.11210, 0.27321, 0.70482, 1.8580", \
                        "0.027480, 0.034569, 0.054545, 0.11274, 0.27351, 0.70479, 1.8578", \
                        "0.037213, 0.044173, 0.061262, 0.11438, 0.27374, 0.70534, 1.8581", \
                        "0.049459, 0.057655, 0.073250, 0.11924, 0.27369, 0.70511, 1.8586");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022689, 0.026767, 0.035879, 0.055818, 0.10404, 0.23731, 0.61127", \
                        "0.022663, 0.026767, 0.035881, 0.055830, 0.10403, 0.23731, 0.61125", \
                        "0.022695, 0.026758, 0.035889, 0.055819, 0.10406, 0.23731, 0.61122", \
                        "0.022659, 0.026773, 0.035890, 0.055854, 0.10406, 0.23731, 0.61120", \
                        "0.023022, 0.027106, 0.036205, 0.056071, 0.10415, 0.23734, 0.61118", \
                        "0.022889, 0.026986, 0.036175, 0.056249, 0.10463, 0.23829, 0.61169", \
                        "0.023966, 0.028154, 0.037591, 0.057987, 0.10664, 0.23955, 0.61293");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028870, 0.030610, 0.035102, 0.046672, 0.077037, 0.15784, 0.37345", \
                        "0.028874, 0.030583, 0.035060, 0.046673, 0.077100, 0.15791, 0.37354", \
                        "0.029266, 0.030939, 0.035365, 0.046972, 0.077449, 0.15836, 0.37399", \
                        "0.031152, 0.032768, 0.037119, 0.048666, 0.079182, 0.16013, 0.37585", \
                        "0.036404, 0.037947, 0.042185, 0.053603, 0.084072, 0.16507, 0.38082", \
                        "0.049025, 0.050470, 0.054541, 0.065768, 0.096044, 0.17698, 0.39280", \
                        "0.077246, 0.078582, 0.082437, 0.093344, 0.12326, 0.20397, 0.41973");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.053286, 0.051679, 0.047555, 0.036479, 0.0064313, -0.074230, -0.28981", \
                        "0.051863, 0.050281, 0.046123, 0.035025, 0.0049773, -0.075679, -0.29119", \
                        "0.051058, 0.049450, 0.045289, 0.034179, 0.0041390, -0.076525, -0.29209", \
                        "0.051527, 0.049921, 0.045758, 0.034635, 0.0045873, -0.076075, -0.29162", \
                        "0.053354, 0.051744, 0.047568, 0.036435, 0.0064016, -0.074237, -0.28982", \
                        "0.057919, 0.056339, 0.052136, 0.041005, 0.010954, -0.069671, -0.28518", \
                        "0.072565, 0.070950, 0.066741, 0.055589, 0.025533, -0.055088, -0.27061");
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
                    values ("0.035224, 0.042120, 0.059565, 0.10328, 0.21717, 0.51984, 1.3277", \
                        "0.039378, 0.046172, 0.063539, 0.10737, 0.22143, 0.52422, 1.3321", \
                        "0.046772, 0.053463, 0.070671, 0.11450, 0.22883, 0.53176, 1.3396", \
                        "0.056051, 0.062811, 0.080025, 0.12382, 0.23818, 0.54134, 1.3494", \
                        "0.065173, 0.072590, 0.090069, 0.13361, 0.24798, 0.55137, 1.3596", \
                        "0.066714, 0.076222, 0.095848, 0.13918, 0.25273, 0.55600, 1.3643", \
                        "0.044506, 0.056129, 0.079724, 0.12403, 0.23602, 0.53815, 1.3463");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16155, 0.16751, 0.18021, 0.20497, 0.25378, 0.36395, 0.64860", \
                        "0.16261, 0.16857, 0.18124, 0.20597, 0.25478, 0.36496, 0.64956", \
                        "0.17166, 0.17764, 0.19030, 0.21500, 0.26380, 0.37397, 0.65856", \
                        "0.19362, 0.19958, 0.21223, 0.23694, 0.28573, 0.39591, 0.68050", \
                        "0.22924, 0.23526, 0.24798, 0.27276, 0.32161, 0.43182, 0.71637", \
                        "0.28845, 0.29444, 0.30715, 0.33197, 0.38105, 0.49182, 0.77686", \
                        "0.40965, 0.41581, 0.42890, 0.45448, 0.50467, 0.61637, 0.90207");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020255, 0.028950, 0.051613, 0.11178, 0.27310, 0.70465, 1.8581", \
                        "0.020289, 0.028970, 0.051637, 0.11171, 0.27302, 0.70462, 1.8581", \
                        "0.020814, 0.029264, 0.051747, 0.11166, 0.27306, 0.70468, 1.8580", \
                        "0.022471, 0.030536, 0.052533, 0.11210, 0.27321, 0.70482, 1.8580", \
                        "0.027480, 0.034569, 0.054545, 0.11274, 0.27351, 0.70479, 1.8578", \
                        "0.037213, 0.044173, 0.061262, 0.11438, 0.27374, 0.70534, 1.8581", \
                        "0.049459, 0.057655, 0.073250, 0.11924, 0.27369, 0.70511, 1.8586");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022689, 0.026767, 0.035879, 0.055818, 0.10404, 0.23731, 0.61127", \
                        "0.022663, 0.026767, 0.035881, 0.055830, 0.10403, 0.23731, 0.61125", \
                        "0.022695, 0.026758, 0.035889, 0.055819, 0.10406, 0.23731, 0.61122", \
                        "0.022659, 0.026773, 0.035890, 0.055854, 0.10406, 0.23731, 0.61120", \
                        "0.023022, 0.027106, 0.036205, 0.056071, 0.10415, 0.23734, 0.61118", \
                        "0.022889, 0.026986, 0.036175, 0.056249, 0.10463, 0.23829, 0.61169", \
                        "0.023966, 0.028154, 0.037591, 0.057987, 0.10664, 0.23955, 0.61293");
                }
            }
        }
    }
}
