/* gatelabs standard cells at tt_n40C_1v80_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__tt_n40C_1v80_vddl1v40") {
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
    cell ("gatelabs__lsdn_1") {
        area : 40.038;
        cell_leakage_power : 0.0044572;
        leakage_power () {
            value : 0.0039968;
            when : "!A";
        }
        leakage_power () {
            value : 0.0049176;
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
            capacitance : 0.0018831;
            rise_capacitance : 0.0018832;
            fall_capacitance : 0.0018830;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.054704;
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
                    values ("0.084152, 0.10057, 0.14317, 0.25505, 0.55284, 1.3480, 3.4716", \
                        "0.089004, 0.10544, 0.14823, 0.26026, 0.55813, 1.3533, 3.4769", \
                        "0.10029, 0.11682, 0.15961, 0.27213, 0.57025, 1.3655, 3.4891", \
                        "0.12193, 0.13834, 0.18115, 0.29381, 0.59234, 1.3877, 3.5113", \
                        "0.15226, 0.16876, 0.21201, 0.32497, 0.62371, 1.4194, 3.5430", \
                        "0.19109, 0.20757, 0.25054, 0.36366, 0.66332, 1.4592, 3.5830", \
                        "0.22581, 0.24273, 0.28574, 0.39857, 0.69792, 1.4949, 3.6189");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13630, 0.14470, 0.16385, 0.20809, 0.31934, 0.61469, 1.4033", \
                        "0.14357, 0.15199, 0.17113, 0.21538, 0.32669, 0.62199, 1.4106", \
                        "0.16233, 0.17073, 0.18988, 0.23412, 0.34547, 0.64076, 1.4294", \
                        "0.20781, 0.21622, 0.23542, 0.27974, 0.39107, 0.68637, 1.4750", \
                        "0.31471, 0.32310, 0.34236, 0.38681, 0.49818, 0.79360, 1.5822", \
                        "0.56264, 0.57112, 0.59053, 0.63516, 0.74672, 1.0421, 1.8307", \
                        "1.0923, 1.1028, 1.1251, 1.1726, 1.2856, 1.5810, 2.3693");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054143, 0.075769, 0.13374, 0.28923, 0.70409, 1.8122, 4.7712", \
                        "0.054073, 0.075753, 0.13384, 0.28920, 0.70402, 1.8121, 4.7712", \
                        "0.054075, 0.075810, 0.13375, 0.28915, 0.70408, 1.8121, 4.7712", \
                        "0.054688, 0.076027, 0.13385, 0.28920, 0.70411, 1.8122, 4.7712", \
                        "0.055710, 0.077253, 0.13509, 0.28975, 0.70403, 1.8122, 4.7712", \
                        "0.057310, 0.078144, 0.13560, 0.29111, 0.70518, 1.8122, 4.7711", \
                        "0.062347, 0.081916, 0.13736, 0.29135, 0.70659, 1.8137, 4.7712");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030767, 0.038222, 0.057522, 0.10885, 0.25171, 0.64139, 1.6839", \
                        "0.030751, 0.038245, 0.057509, 0.10886, 0.25176, 0.64138, 1.6840", \
                        "0.030755, 0.038248, 0.057507, 0.10883, 0.25173, 0.64134, 1.6839", \
                        "0.030817, 0.038285, 0.057528, 0.10887, 0.25175, 0.64142, 1.6840", \
                        "0.030977, 0.038421, 0.057567, 0.10887, 0.25175, 0.64144, 1.6839", \
                        "0.031804, 0.039112, 0.057989, 0.10904, 0.25174, 0.64141, 1.6842", \
                        "0.042901, 0.049864, 0.067533, 0.11555, 0.25413, 0.64150, 1.6841");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0035005, 0.0043584, 0.0065788, 0.012423, 0.028002, 0.069606, 0.18033", \
                        "0.0034539, 0.0043094, 0.0065418, 0.012399, 0.027983, 0.069586, 0.18032", \
                        "0.0033663, 0.0042194, 0.0064597, 0.012339, 0.027940, 0.069546, 0.18028", \
                        "0.0032610, 0.0041089, 0.0063470, 0.012241, 0.027862, 0.069479, 0.18022", \
                        "0.0031401, 0.0039841, 0.0062142, 0.012110, 0.027753, 0.069387, 0.18016", \
                        "0.0030313, 0.0038691, 0.0060921, 0.011985, 0.027633, 0.069290, 0.18014", \
                        "0.0029462, 0.0037814, 0.0059969, 0.011882, 0.027527, 0.069200, 0.18018");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0071576, 0.0063797, 0.0042359, -0.0015852, -0.017174, -0.058795, -0.16992", \
                        "0.0070715, 0.0062941, 0.0041517, -0.0016676, -0.017256, -0.058878, -0.17001", \
                        "0.0069826, 0.0062044, 0.0040638, -0.0017523, -0.017340, -0.058963, -0.17009", \
                        "0.0069041, 0.0061235, 0.0039874, -0.0018191, -0.017402, -0.059025, -0.17016", \
                        "0.0068223, 0.0060399, 0.0039083, -0.0018823, -0.017450, -0.059068, -0.17020", \
                        "0.0067342, 0.0059490, 0.0038193, -0.0019506, -0.017495, -0.059100, -0.17023", \
                        "0.0066605, 0.0058707, 0.0037359, -0.0020314, -0.017553, -0.059132, -0.17025");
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
                    values ("0.084152, 0.10057, 0.14317, 0.25505, 0.55284, 1.3480, 3.4716", \
                        "0.089004, 0.10544, 0.14823, 0.26026, 0.55813, 1.3533, 3.4769", \
                        "0.10029, 0.11682, 0.15961, 0.27213, 0.57025, 1.3655, 3.4891", \
                        "0.12193, 0.13834, 0.18115, 0.29381, 0.59234, 1.3877, 3.5113", \
                        "0.15226, 0.16876, 0.21201, 0.32497, 0.62371, 1.4194, 3.5430", \
                        "0.19109, 0.20757, 0.25054, 0.36366, 0.66332, 1.4592, 3.5830", \
                        "0.22581, 0.24273, 0.28574, 0.39857, 0.69792, 1.4949, 3.6189");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.13630, 0.14470, 0.16385, 0.20809, 0.31934, 0.61469, 1.4033", \
                        "0.14357, 0.15199, 0.17113, 0.21538, 0.32669, 0.62199, 1.4106", \
                        "0.16233, 0.17073, 0.18988, 0.23412, 0.34547, 0.64076, 1.4294", \
                        "0.20781, 0.21622, 0.23542, 0.27974, 0.39107, 0.68637, 1.4750", \
                        "0.31471, 0.32310, 0.34236, 0.38681, 0.49818, 0.79360, 1.5822", \
                        "0.56264, 0.57112, 0.59053, 0.63516, 0.74672, 1.0421, 1.8307", \
                        "1.0923, 1.1028, 1.1251, 1.1726, 1.2856, 1.5810, 2.3693");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.054143, 0.075769, 0.13374, 0.28923, 0.70409, 1.8122, 4.7712", \
                        "0.054073, 0.075753, 0.13384, 0.28920, 0.70402, 1.8121, 4.7712", \
                        "0.054075, 0.075810, 0.13375, 0.28915, 0.70408, 1.8121, 4.7712", \
                        "0.054688, 0.076027, 0.13385, 0.28920, 0.70411, 1.8122, 4.7712", \
                        "0.055710, 0.077253, 0.13509, 0.28975, 0.70403, 1.8122, 4.7712", \
                        "0.057310, 0.078144, 0.13560, 0.29111, 0.70518, 1.8122, 4.7711", \
                        "0.062347, 0.081916, 0.13736, 0.29135, 0.70659, 1.8137, 4.7712");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030767, 0.038222, 0.057522, 0.10885, 0.25171, 0.64139, 1.6839", \
                        "0.030751, 0.038245, 0.057509, 0.10886, 0.25176, 0.64138, 1.6840", \
                        "0.030755, 0.038248, 0.057507, 0.10883, 0.25173, 0.64134, 1.6839", \
                        "0.030817, 0.038285, 0.057528, 0.10887, 0.25175, 0.64142, 1.6840", \
                        "0.030977, 0.038421, 0.057567, 0.10887, 0.25175, 0.64144, 1.6839", \
                        "0.031804, 0.039112, 0.057989, 0.10904, 0.25174, 0.64141, 1.6842", \
                        "0.042901, 0.049864, 0.067533, 0.11555, 0.25413, 0.64150, 1.6841");
                }
            }
        }
    }
}
