/* gatelabs standard cells at ff_n40C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_n40C_1v95_vddl1v00") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_n40C_1v95_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v00";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.0023340;
        leakage_power () {
            value : 0.0020006;
            when : "!A";
        }
        leakage_power () {
            value : 0.0026675;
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
            capacitance : 0.0018414;
            rise_capacitance : 0.0018423;
            fall_capacitance : 0.0018404;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.0068077;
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
                    values ("0.28561, 0.38213, 0.63468, 1.3046, 3.0928, 7.8685, 20.622", \
                        "0.28868, 0.38603, 0.63966, 1.3099, 3.0979, 7.8735, 20.627", \
                        "0.29676, 0.39472, 0.64979, 1.3213, 3.1092, 7.8844, 20.638", \
                        "0.30832, 0.40634, 0.66235, 1.3358, 3.1245, 7.8994, 20.652", \
                        "0.31804, 0.41550, 0.67156, 1.3465, 3.1372, 7.9125, 20.665", \
                        "0.30797, 0.40696, 0.66504, 1.3399, 3.1326, 7.9095, 20.662", \
                        "0.24126, 0.33914, 0.59662, 1.2765, 3.0691, 7.8480, 20.602");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.86437, 0.89834, 0.96514, 1.0888, 1.3378, 1.9422, 3.5500", \
                        "0.85565, 0.88948, 0.95605, 1.0799, 1.3290, 1.9335, 3.5413", \
                        "0.86349, 0.89701, 0.96336, 1.0871, 1.3364, 1.9408, 3.5486", \
                        "0.90675, 0.94009, 1.0064, 1.1301, 1.3792, 1.9839, 3.5917", \
                        "1.0230, 1.0563, 1.1226, 1.2463, 1.4954, 2.1000, 3.7078", \
                        "1.3022, 1.3356, 1.4020, 1.5257, 1.7747, 2.3790, 3.9868", \
                        "1.9531, 1.9866, 2.0532, 2.1774, 2.4264, 3.0305, 4.6382");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.32384, 0.47845, 0.89125, 1.9935, 4.9371, 12.797, 33.787", \
                        "0.32396, 0.47840, 0.89124, 1.9935, 4.9371, 12.797, 33.787", \
                        "0.32392, 0.47848, 0.89121, 1.9935, 4.9370, 12.797, 33.787", \
                        "0.32382, 0.47842, 0.89123, 1.9935, 4.9370, 12.797, 33.787", \
                        "0.32663, 0.47957, 0.89123, 1.9935, 4.9370, 12.797, 33.787", \
                        "0.33202, 0.48618, 0.89614, 1.9939, 4.9371, 12.797, 33.787", \
                        "0.33163, 0.48675, 0.90157, 2.0007, 4.9383, 12.797, 33.787");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15889, 0.17992, 0.22536, 0.32712, 0.60345, 1.4197, 3.6805", \
                        "0.15890, 0.18012, 0.22568, 0.32748, 0.60357, 1.4198, 3.6805", \
                        "0.15912, 0.18029, 0.22582, 0.32758, 0.60355, 1.4198, 3.6804", \
                        "0.15909, 0.18029, 0.22602, 0.32751, 0.60356, 1.4198, 3.6804", \
                        "0.15906, 0.18046, 0.22599, 0.32767, 0.60358, 1.4197, 3.6805", \
                        "0.15933, 0.18062, 0.22607, 0.32754, 0.60349, 1.4197, 3.6805", \
                        "0.15992, 0.18128, 0.22653, 0.32746, 0.60359, 1.4198, 3.6805");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0011416, 0.0015672, 0.0026795, 0.0052088, 0.013593, 0.034565, 0.080732", \
                        "0.0011320, 0.0015600, 0.0026776, 0.0052164, 0.013594, 0.034556, 0.080869", \
                        "0.0011140, 0.0015477, 0.0026768, 0.0052337, 0.013597, 0.034572, 0.081053", \
                        "0.0010923, 0.0015284, 0.0026663, 0.0052681, 0.013599, 0.034613, 0.081500", \
                        "0.0010660, 0.0014962, 0.0026405, 0.0053393, 0.013601, 0.034679, 0.082516", \
                        "0.0010389, 0.0014706, 0.0026061, 0.0054639, 0.013586, 0.034770, 0.084571", \
                        "0.0010037, 0.0014328, 0.0025668, 0.0055475, 0.013551, 0.034787, 0.087962");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0044833, 0.0040892, 0.0030005, 0.000025464, -0.0079404, -0.029186, -0.085891", \
                        "0.0043547, 0.0039581, 0.0028631, -0.00011303, -0.0080753, -0.029317, -0.086013", \
                        "0.0042524, 0.0038486, 0.0027544, -0.00022292, -0.0081838, -0.029423, -0.086090", \
                        "0.0041866, 0.0037934, 0.0026868, -0.00028334, -0.0082575, -0.029491, -0.086150", \
                        "0.0041437, 0.0037414, 0.0026443, -0.00033203, -0.0082997, -0.029532, -0.086230", \
                        "0.0041084, 0.0037079, 0.0026117, -0.00036089, -0.0083198, -0.029564, -0.086272", \
                        "0.0040779, 0.0036752, 0.0025795, -0.00038676, -0.0083410, -0.029586, -0.086290");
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
                    values ("0.28561, 0.38213, 0.63468, 1.3046, 3.0928, 7.8685, 20.622", \
                        "0.28868, 0.38603, 0.63966, 1.3099, 3.0979, 7.8735, 20.627", \
                        "0.29676, 0.39472, 0.64979, 1.3213, 3.1092, 7.8844, 20.638", \
                        "0.30832, 0.40634, 0.66235, 1.3358, 3.1245, 7.8994, 20.652", \
                        "0.31804, 0.41550, 0.67156, 1.3465, 3.1372, 7.9125, 20.665", \
                        "0.30797, 0.40696, 0.66504, 1.3399, 3.1326, 7.9095, 20.662", \
                        "0.24126, 0.33914, 0.59662, 1.2765, 3.0691, 7.8480, 20.602");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.86437, 0.89834, 0.96514, 1.0888, 1.3378, 1.9422, 3.5500", \
                        "0.85565, 0.88948, 0.95605, 1.0799, 1.3290, 1.9335, 3.5413", \
                        "0.86349, 0.89701, 0.96336, 1.0871, 1.3364, 1.9408, 3.5486", \
                        "0.90675, 0.94009, 1.0064, 1.1301, 1.3792, 1.9839, 3.5917", \
                        "1.0230, 1.0563, 1.1226, 1.2463, 1.4954, 2.1000, 3.7078", \
                        "1.3022, 1.3356, 1.4020, 1.5257, 1.7747, 2.3790, 3.9868", \
                        "1.9531, 1.9866, 2.0532, 2.1774, 2.4264, 3.0305, 4.6382");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.32384, 0.47845, 0.89125, 1.9935, 4.9371, 12.797, 33.787", \
                        "0.32396, 0.47840, 0.89124, 1.9935, 4.9371, 12.797, 33.787", \
                        "0.32392, 0.47848, 0.89121, 1.9935, 4.9370, 12.797, 33.787", \
                        "0.32382, 0.47842, 0.89123, 1.9935, 4.9370, 12.797, 33.787", \
                        "0.32663, 0.47957, 0.89123, 1.9935, 4.9370, 12.797, 33.787", \
                        "0.33202, 0.48618, 0.89614, 1.9939, 4.9371, 12.797, 33.787", \
                        "0.33163, 0.48675, 0.90157, 2.0007, 4.9383, 12.797, 33.787");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15889, 0.17992, 0.22536, 0.32712, 0.60345, 1.4197, 3.6805", \
                        "0.15890, 0.18012, 0.22568, 0.32748, 0.60357, 1.4198, 3.6805", \
                        "0.15912, 0.18029, 0.22582, 0.32758, 0.60355, 1.4198, 3.6804", \
                        "0.15909, 0.18029, 0.22602, 0.32751, 0.60356, 1.4198, 3.6804", \
                        "0.15906, 0.18046, 0.22599, 0.32767, 0.60358, 1.4197, 3.6805", \
                        "0.15933, 0.18062, 0.22607, 0.32754, 0.60349, 1.4197, 3.6805", \
                        "0.15992, 0.18128, 0.22653, 0.32746, 0.60359, 1.4198, 3.6805");
                }
            }
        }
    }
}
