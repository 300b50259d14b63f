/* gatelabs standard cells at ff_n40C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ff_n40C_1v95") {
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
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95";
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 0.029904;
        leakage_power () {
            value : 0.037513;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.044853;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.026366;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.033442;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.026101;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.033706;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.014954;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.022294;
            when : "A0&A1&S";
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
        pin ("A0") {
            direction : "input";
            capacitance : 0.0065424;
            rise_capacitance : 0.0065423;
            fall_capacitance : 0.0065426;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0062416;
            rise_capacitance : 0.0062416;
            fall_capacitance : 0.0062417;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0050197;
            rise_capacitance : 0.0050208;
            fall_capacitance : 0.0050186;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.11218;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044337, 0.052311, 0.073033, 0.12686, 0.26824, 0.64354, 1.6445", \
                        "0.048319, 0.056212, 0.076767, 0.13048, 0.27195, 0.64741, 1.6485", \
                        "0.058928, 0.066694, 0.086979, 0.14047, 0.28199, 0.65775, 1.6591", \
                        "0.082821, 0.092731, 0.11431, 0.16739, 0.30855, 0.68449, 1.6862", \
                        "0.12079, 0.13670, 0.17039, 0.23481, 0.37551, 0.75095, 1.7528", \
                        "0.18470, 0.20860, 0.26062, 0.36018, 0.53441, 0.90871, 1.9099", \
                        "0.31379, 0.34578, 0.41805, 0.56524, 0.83067, 1.2781, 2.2760");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026556, 0.030915, 0.040254, 0.059569, 0.10201, 0.20754, 0.48766", \
                        "0.028947, 0.033519, 0.043166, 0.062753, 0.10532, 0.21086, 0.49101", \
                        "0.034690, 0.040876, 0.052547, 0.073409, 0.11650, 0.22207, 0.50218", \
                        "0.037828, 0.047421, 0.066140, 0.095547, 0.14205, 0.24776, 0.52775", \
                        "0.029442, 0.042623, 0.070674, 0.11997, 0.19014, 0.30408, 0.58329", \
                        "-0.0037410, 0.013619, 0.050729, 0.12349, 0.24208, 0.41272, 0.70820", \
                        "-0.097902, -0.073352, -0.021673, 0.077089, 0.25608, 0.53507, 0.96491");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023280, 0.033671, 0.062031, 0.13817, 0.34110, 0.88296, 2.3301", \
                        "0.023225, 0.033663, 0.061962, 0.13815, 0.34088, 0.88295, 2.3301", \
                        "0.023454, 0.033792, 0.062041, 0.13817, 0.34098, 0.88277, 2.3302", \
                        "0.032844, 0.041628, 0.065684, 0.13818, 0.34098, 0.88300, 2.3300", \
                        "0.053900, 0.066943, 0.094399, 0.15442, 0.34169, 0.88301, 2.3302", \
                        "0.089983, 0.10945, 0.15060, 0.22573, 0.38231, 0.88363, 2.3302", \
                        "0.15563, 0.17999, 0.23822, 0.35344, 0.54968, 0.96766, 2.3304");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013614, 0.017299, 0.025555, 0.044367, 0.092689, 0.22774, 0.59666", \
                        "0.014897, 0.018417, 0.026384, 0.044841, 0.092860, 0.22776, 0.59663", \
                        "0.022835, 0.025784, 0.031888, 0.047526, 0.093773, 0.22789, 0.59660", \
                        "0.038127, 0.043507, 0.051869, 0.063226, 0.099442, 0.22854, 0.59662", \
                        "0.057909, 0.067625, 0.085511, 0.10779, 0.13726, 0.23960, 0.59671", \
                        "0.088093, 0.10046, 0.12826, 0.17654, 0.23274, 0.32352, 0.61726", \
                        "0.15055, 0.16597, 0.19948, 0.26893, 0.38318, 0.53191, 0.79799");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015442, 0.017144, 0.021613, 0.033221, 0.063683, 0.14455, 0.36018", \
                        "0.015431, 0.017120, 0.021549, 0.033121, 0.063601, 0.14450, 0.36017", \
                        "0.015373, 0.017030, 0.021401, 0.032929, 0.063422, 0.14440, 0.36012", \
                        "0.015373, 0.016992, 0.021304, 0.032757, 0.063196, 0.14422, 0.36003", \
                        "0.015566, 0.017136, 0.021365, 0.032708, 0.063022, 0.14399, 0.35986", \
                        "0.016546, 0.018000, 0.022035, 0.033147, 0.063191, 0.14392, 0.35968", \
                        "0.020178, 0.021297, 0.024824, 0.035327, 0.064718, 0.14473, 0.35992");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0096362, -0.011109, -0.015205, -0.026420, -0.056598, -0.13731, -0.35289", \
                        "-0.0097548, -0.011222, -0.015295, -0.026468, -0.056626, -0.13732, -0.35290", \
                        "-0.0098071, -0.011318, -0.015404, -0.026547, -0.056660, -0.13734, -0.35291", \
                        "-0.0096190, -0.011236, -0.015436, -0.026615, -0.056703, -0.13736, -0.35292", \
                        "-0.0088887, -0.010641, -0.015104, -0.026520, -0.056691, -0.13735, -0.35291", \
                        "-0.0071319, -0.0090026, -0.013766, -0.025737, -0.056341, -0.13719, -0.35283", \
                        "-0.0029708, -0.0050146, -0.010138, -0.022887, -0.054641, -0.13631, -0.35237");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
                sdf_cond : "A1 == 1'b0 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044337, 0.052311, 0.073033, 0.12686, 0.26824, 0.64354, 1.6445", \
                        "0.048319, 0.056212, 0.076767, 0.13048, 0.27195, 0.64741, 1.6485", \
                        "0.058928, 0.066694, 0.086979, 0.14047, 0.28199, 0.65775, 1.6591", \
                        "0.082821, 0.092731, 0.11431, 0.16739, 0.30855, 0.68449, 1.6862", \
                        "0.12079, 0.13670, 0.17039, 0.23481, 0.37551, 0.75095, 1.7528", \
                        "0.18470, 0.20860, 0.26062, 0.36018, 0.53441, 0.90871, 1.9099", \
                        "0.31379, 0.34578, 0.41805, 0.56524, 0.83067, 1.2781, 2.2760");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026554, 0.030913, 0.040251, 0.059566, 0.10201, 0.20754, 0.48766", \
                        "0.028945, 0.033517, 0.043165, 0.062752, 0.10532, 0.21086, 0.49101", \
                        "0.034690, 0.040875, 0.052546, 0.073408, 0.11650, 0.22207, 0.50218", \
                        "0.037828, 0.047421, 0.066140, 0.095547, 0.14205, 0.24776, 0.52775", \
                        "0.029442, 0.042623, 0.070674, 0.11997, 0.19014, 0.30408, 0.58329", \
                        "-0.0037410, 0.013619, 0.050729, 0.12349, 0.24207, 0.41272, 0.70820", \
                        "-0.097902, -0.073352, -0.021673, 0.077089, 0.25608, 0.53507, 0.96491");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023280, 0.033671, 0.062031, 0.13817, 0.34110, 0.88296, 2.3301", \
                        "0.023215, 0.033663, 0.061962, 0.13815, 0.34088, 0.88295, 2.3301", \
                        "0.023453, 0.033790, 0.062040, 0.13817, 0.34098, 0.88277, 2.3302", \
                        "0.032843, 0.041628, 0.065684, 0.13818, 0.34098, 0.88300, 2.3300", \
                        "0.053900, 0.066943, 0.094398, 0.15442, 0.34169, 0.88301, 2.3302", \
                        "0.089982, 0.10945, 0.15060, 0.22573, 0.38231, 0.88363, 2.3302", \
                        "0.15563, 0.17999, 0.23822, 0.35344, 0.54968, 0.96766, 2.3304");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013613, 0.017298, 0.025555, 0.044366, 0.092689, 0.22774, 0.59666", \
                        "0.014897, 0.018417, 0.026384, 0.044841, 0.092860, 0.22776, 0.59663", \
                        "0.022835, 0.025784, 0.031888, 0.047526, 0.093773, 0.22789, 0.59660", \
                        "0.038127, 0.043507, 0.051869, 0.063226, 0.099442, 0.22854, 0.59662", \
                        "0.057909, 0.067625, 0.085511, 0.10779, 0.13726, 0.23960, 0.59671", \
                        "0.088093, 0.10046, 0.12826, 0.17654, 0.23273, 0.32352, 0.61726", \
                        "0.15055, 0.16597, 0.19948, 0.26892, 0.38318, 0.53191, 0.79799");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!S";
                sdf_cond : "A1 == 1'b1 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044332, 0.052306, 0.073028, 0.12686, 0.26823, 0.64353, 1.6445", \
                        "0.048313, 0.056208, 0.076764, 0.13048, 0.27195, 0.64741, 1.6485", \
                        "0.058927, 0.066692, 0.086978, 0.14047, 0.28199, 0.65775, 1.6591", \
                        "0.082820, 0.092730, 0.11431, 0.16739, 0.30855, 0.68449, 1.6862", \
                        "0.12079, 0.13669, 0.17039, 0.23481, 0.37551, 0.75095, 1.7528", \
                        "0.18470, 0.20860, 0.26062, 0.36018, 0.53441, 0.90871, 1.9099", \
                        "0.31379, 0.34578, 0.41805, 0.56524, 0.83067, 1.2781, 2.2760");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026556, 0.030915, 0.040254, 0.059569, 0.10201, 0.20754, 0.48766", \
                        "0.028947, 0.033519, 0.043166, 0.062753, 0.10532, 0.21086, 0.49101", \
                        "0.034690, 0.040876, 0.052547, 0.073409, 0.11650, 0.22207, 0.50218", \
                        "0.037828, 0.047420, 0.066140, 0.095547, 0.14205, 0.24776, 0.52775", \
                        "0.029442, 0.042622, 0.070674, 0.11997, 0.19014, 0.30408, 0.58329", \
                        "-0.0037410, 0.013619, 0.050729, 0.12349, 0.24208, 0.41272, 0.70820", \
                        "-0.097902, -0.073352, -0.021673, 0.077089, 0.25608, 0.53507, 0.96491");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023280, 0.033671, 0.062031, 0.13817, 0.34110, 0.88296, 2.3301", \
                        "0.023225, 0.033663, 0.061960, 0.13815, 0.34087, 0.88295, 2.3301", \
                        "0.023454, 0.033792, 0.062041, 0.13816, 0.34097, 0.88277, 2.3302", \
                        "0.032844, 0.041628, 0.065684, 0.13818, 0.34098, 0.88299, 2.3300", \
                        "0.053900, 0.066943, 0.094399, 0.15442, 0.34168, 0.88301, 2.3302", \
                        "0.089983, 0.10945, 0.15060, 0.22573, 0.38231, 0.88363, 2.3302", \
                        "0.15563, 0.17999, 0.23822, 0.35344, 0.54968, 0.96766, 2.3304");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.013614, 0.017299, 0.025555, 0.044367, 0.092688, 0.22774, 0.59666", \
                        "0.014897, 0.018417, 0.026384, 0.044841, 0.092860, 0.22776, 0.59663", \
                        "0.022835, 0.025784, 0.031888, 0.047526, 0.093773, 0.22789, 0.59660", \
                        "0.038126, 0.043506, 0.051869, 0.063226, 0.099442, 0.22851, 0.59662", \
                        "0.057909, 0.067625, 0.085511, 0.10779, 0.13726, 0.23960, 0.59671", \
                        "0.088093, 0.10046, 0.12826, 0.17654, 0.23274, 0.32352, 0.61726", \
                        "0.15055, 0.16597, 0.19948, 0.26893, 0.38318, 0.53191, 0.79799");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040446, 0.048441, 0.069159, 0.12290, 0.26417, 0.63931, 1.6403", \
                        "0.044792, 0.052689, 0.073227, 0.12693, 0.26830, 0.64370, 1.6448", \
                        "0.055994, 0.063775, 0.084087, 0.13757, 0.27909, 0.65474, 1.6561", \
                        "0.080259, 0.090486, 0.11250, 0.16555, 0.30682, 0.68264, 1.6843", \
                        "0.11868, 0.13486, 0.16894, 0.23377, 0.37448, 0.74998, 1.7519", \
                        "0.18357, 0.20753, 0.25973, 0.35944, 0.53394, 0.90831, 1.9093", \
                        "0.31355, 0.34552, 0.41779, 0.56494, 0.83043, 1.2780, 2.2758");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033147, 0.037714, 0.047245, 0.066668, 0.10911, 0.21455, 0.49475", \
                        "0.034892, 0.039579, 0.049319, 0.068919, 0.11144, 0.21696, 0.49711", \
                        "0.040418, 0.046419, 0.057461, 0.078003, 0.12095, 0.22649, 0.50662", \
                        "0.042361, 0.052096, 0.070562, 0.098969, 0.14496, 0.25065, 0.53064", \
                        "0.031397, 0.044984, 0.073657, 0.12297, 0.19238, 0.30587, 0.58506", \
                        "-0.0032001, 0.014314, 0.051791, 0.12534, 0.24398, 0.41421, 0.70938", \
                        "-0.097760, -0.073187, -0.021397, 0.077636, 0.25722, 0.53626, 0.96576");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023121, 0.033544, 0.061982, 0.13797, 0.34103, 0.88281, 2.3303", \
                        "0.023133, 0.033586, 0.061984, 0.13813, 0.34114, 0.88284, 2.3303", \
                        "0.023650, 0.033877, 0.062014, 0.13801, 0.34114, 0.88293, 2.3303", \
                        "0.033999, 0.042879, 0.066412, 0.13815, 0.34100, 0.88302, 2.3303", \
                        "0.055142, 0.068227, 0.095400, 0.15510, 0.34182, 0.88283, 2.3300", \
                        "0.091078, 0.11041, 0.15145, 0.22648, 0.38236, 0.88379, 2.3303", \
                        "0.15599, 0.18037, 0.23848, 0.35369, 0.54990, 0.96744, 2.3305");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015115, 0.018509, 0.026280, 0.044655, 0.092704, 0.22772, 0.59666", \
                        "0.015795, 0.019095, 0.026715, 0.044890, 0.092805, 0.22773, 0.59663", \
                        "0.022250, 0.024743, 0.030624, 0.046815, 0.093495, 0.22782, 0.59661", \
                        "0.039122, 0.043835, 0.050861, 0.061394, 0.098546, 0.22842, 0.59662", \
                        "0.058973, 0.068741, 0.086332, 0.10710, 0.13568, 0.23895, 0.59672", \
                        "0.088131, 0.10074, 0.12889, 0.17727, 0.23238, 0.32232, 0.61681", \
                        "0.15048, 0.16583, 0.19966, 0.26936, 0.38374, 0.53112, 0.79795");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011358, 0.013077, 0.017545, 0.029125, 0.059545, 0.14037, 0.35601", \
                        "0.011305, 0.012998, 0.017423, 0.028993, 0.059452, 0.14034, 0.35599", \
                        "0.011214, 0.012873, 0.017249, 0.028782, 0.059271, 0.14023, 0.35595", \
                        "0.011197, 0.012817, 0.017130, 0.028588, 0.059030, 0.14005, 0.35585", \
                        "0.011395, 0.012962, 0.017187, 0.028531, 0.058852, 0.13981, 0.35568", \
                        "0.012399, 0.013845, 0.017874, 0.028978, 0.059011, 0.13974, 0.35550", \
                        "0.016032, 0.017148, 0.020672, 0.031168, 0.060546, 0.14056, 0.35574");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0055004, -0.0069617, -0.011051, -0.022253, -0.052425, -0.13313, -0.34871", \
                        "-0.0055867, -0.0070654, -0.011137, -0.022301, -0.052440, -0.13314, -0.34871", \
                        "-0.0055942, -0.0071156, -0.011214, -0.022363, -0.052476, -0.13315, -0.34872", \
                        "-0.0053833, -0.0070008, -0.011212, -0.022407, -0.052506, -0.13316, -0.34873", \
                        "-0.0046595, -0.0064241, -0.010883, -0.022304, -0.052485, -0.13315, -0.34872", \
                        "-0.0029232, -0.0047955, -0.0095596, -0.021528, -0.052135, -0.13299, -0.34863", \
                        "0.0012429, -0.00080305, -0.0059360, -0.018686, -0.050441, -0.13210, -0.34818");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&S";
                sdf_cond : "A0 == 1'b0 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040446, 0.048441, 0.069159, 0.12290, 0.26417, 0.63931, 1.6403", \
                        "0.044792, 0.052689, 0.073227, 0.12693, 0.26830, 0.64370, 1.6448", \
                        "0.055994, 0.063775, 0.084087, 0.13757, 0.27909, 0.65474, 1.6561", \
                        "0.080259, 0.090486, 0.11250, 0.16555, 0.30682, 0.68264, 1.6843", \
                        "0.11868, 0.13486, 0.16894, 0.23377, 0.37448, 0.74998, 1.7519", \
                        "0.18357, 0.20753, 0.25972, 0.35944, 0.53394, 0.90831, 1.9093", \
                        "0.31355, 0.34552, 0.41779, 0.56494, 0.83043, 1.2780, 2.2758");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033147, 0.037714, 0.047245, 0.066668, 0.10911, 0.21455, 0.49475", \
                        "0.034892, 0.039579, 0.049319, 0.068919, 0.11144, 0.21696, 0.49711", \
                        "0.040418, 0.046419, 0.057461, 0.078003, 0.12095, 0.22649, 0.50662", \
                        "0.042361, 0.052096, 0.070562, 0.098969, 0.14496, 0.25065, 0.53064", \
                        "0.031397, 0.044984, 0.073657, 0.12297, 0.19238, 0.30587, 0.58506", \
                        "-0.0032001, 0.014314, 0.051791, 0.12534, 0.24398, 0.41421, 0.70938", \
                        "-0.097760, -0.073187, -0.021397, 0.077636, 0.25722, 0.53626, 0.96576");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023121, 0.033544, 0.061982, 0.13797, 0.34103, 0.88281, 2.3303", \
                        "0.023133, 0.033586, 0.061984, 0.13813, 0.34114, 0.88284, 2.3303", \
                        "0.023649, 0.033877, 0.062014, 0.13801, 0.34114, 0.88293, 2.3303", \
                        "0.033999, 0.042879, 0.066411, 0.13815, 0.34100, 0.88302, 2.3303", \
                        "0.055142, 0.068227, 0.095400, 0.15510, 0.34182, 0.88283, 2.3300", \
                        "0.091078, 0.11041, 0.15145, 0.22648, 0.38236, 0.88379, 2.3303", \
                        "0.15599, 0.18037, 0.23848, 0.35369, 0.54990, 0.96743, 2.3305");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015115, 0.018509, 0.026280, 0.044655, 0.092704, 0.22772, 0.59666", \
                        "0.015794, 0.019095, 0.026715, 0.044890, 0.092805, 0.22773, 0.59663", \
                        "0.022250, 0.024743, 0.030624, 0.046815, 0.093495, 0.22782, 0.59661", \
                        "0.039122, 0.043835, 0.050861, 0.061394, 0.098546, 0.22842, 0.59662", \
                        "0.058973, 0.068741, 0.086332, 0.10710, 0.13568, 0.23895, 0.59672", \
                        "0.088131, 0.10074, 0.12889, 0.17727, 0.23238, 0.32232, 0.61681", \
                        "0.15048, 0.16583, 0.19966, 0.26936, 0.38374, 0.53112, 0.79795");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&S";
                sdf_cond : "A0 == 1'b1 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040446, 0.048441, 0.069159, 0.12290, 0.26417, 0.63931, 1.6403", \
                        "0.044792, 0.052689, 0.073227, 0.12693, 0.26830, 0.64370, 1.6448", \
                        "0.055994, 0.063775, 0.084087, 0.13757, 0.27909, 0.65474, 1.6561", \
                        "0.080259, 0.090486, 0.11250, 0.16555, 0.30682, 0.68264, 1.6843", \
                        "0.11868, 0.13486, 0.16894, 0.23377, 0.37448, 0.74998, 1.7519", \
                        "0.18357, 0.20753, 0.25973, 0.35944, 0.53394, 0.90831, 1.9093", \
                        "0.31355, 0.34552, 0.41779, 0.56494, 0.83043, 1.2780, 2.2758");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033147, 0.037714, 0.047245, 0.066668, 0.10911, 0.21455, 0.49475", \
                        "0.034892, 0.039579, 0.049319, 0.068919, 0.11144, 0.21695, 0.49711", \
                        "0.040418, 0.046419, 0.057461, 0.078003, 0.12095, 0.22649, 0.50662", \
                        "0.042361, 0.052095, 0.070561, 0.098969, 0.14496, 0.25065, 0.53064", \
                        "0.031397, 0.044984, 0.073657, 0.12297, 0.19238, 0.30587, 0.58506", \
                        "-0.0032001, 0.014314, 0.051791, 0.12534, 0.24398, 0.41421, 0.70938", \
                        "-0.097760, -0.073187, -0.021397, 0.077636, 0.25722, 0.53626, 0.96576");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023121, 0.033544, 0.061982, 0.13797, 0.34103, 0.88281, 2.3303", \
                        "0.023133, 0.033586, 0.061984, 0.13813, 0.34114, 0.88284, 2.3303", \
                        "0.023650, 0.033877, 0.062014, 0.13801, 0.34114, 0.88293, 2.3303", \
                        "0.033999, 0.042879, 0.066412, 0.13815, 0.34100, 0.88302, 2.3303", \
                        "0.055142, 0.068227, 0.095400, 0.15510, 0.34182, 0.88283, 2.3300", \
                        "0.091078, 0.11041, 0.15144, 0.22648, 0.38236, 0.88379, 2.3303", \
                        "0.15599, 0.18037, 0.23848, 0.35369, 0.54990, 0.96744, 2.3305");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015115, 0.018509, 0.026280, 0.044655, 0.092704, 0.22772, 0.59666", \
                        "0.015795, 0.019095, 0.026715, 0.044890, 0.092805, 0.22773, 0.59663", \
                        "0.022249, 0.024743, 0.030624, 0.046815, 0.093495, 0.22782, 0.59661", \
                        "0.039122, 0.043834, 0.050861, 0.061394, 0.098546, 0.22842, 0.59662", \
                        "0.058973, 0.068741, 0.086332, 0.10710, 0.13568, 0.23895, 0.59672", \
                        "0.088131, 0.10074, 0.12889, 0.17727, 0.23238, 0.32232, 0.61681", \
                        "0.15048, 0.16583, 0.19966, 0.26936, 0.38374, 0.53112, 0.79795");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096951, 0.10471, 0.12491, 0.17814, 0.31915, 0.69452, 1.6958", \
                        "0.10116, 0.10892, 0.12912, 0.18236, 0.32331, 0.69873, 1.6999", \
                        "0.11349, 0.12126, 0.14146, 0.19474, 0.33579, 0.71110, 1.7123", \
                        "0.14369, 0.15145, 0.17170, 0.22502, 0.36616, 0.74142, 1.7425", \
                        "0.20012, 0.20788, 0.22807, 0.28137, 0.42263, 0.79791, 1.7989", \
                        "0.29041, 0.29826, 0.31847, 0.37175, 0.51281, 0.88816, 1.8893", \
                        "0.44731, 0.45545, 0.47574, 0.52894, 0.67015, 1.0455, 2.0466");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062703, 0.067214, 0.076633, 0.095822, 0.13803, 0.24351, 0.52369", \
                        "0.066859, 0.071328, 0.080736, 0.099927, 0.14211, 0.24756, 0.52757", \
                        "0.078923, 0.083376, 0.092760, 0.11196, 0.15418, 0.25968, 0.53973", \
                        "0.10782, 0.11239, 0.12193, 0.14131, 0.18365, 0.28917, 0.56935", \
                        "0.15748, 0.16311, 0.17453, 0.19619, 0.24049, 0.34632, 0.62631", \
                        "0.23887, 0.24586, 0.26015, 0.28626, 0.33441, 0.44214, 0.72285", \
                        "0.38542, 0.39407, 0.41183, 0.44428, 0.50047, 0.61183, 0.89265");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023718, 0.033925, 0.062050, 0.13804, 0.34112, 0.88300, 2.3303", \
                        "0.023717, 0.033917, 0.062050, 0.13818, 0.34114, 0.88305, 2.3301", \
                        "0.023717, 0.033938, 0.062049, 0.13805, 0.34105, 0.88304, 2.3302", \
                        "0.024298, 0.034409, 0.062458, 0.13829, 0.34117, 0.88301, 2.3302", \
                        "0.027098, 0.036349, 0.063207, 0.13860, 0.34160, 0.88307, 2.3303", \
                        "0.034141, 0.042384, 0.066487, 0.13929, 0.34206, 0.88339, 2.3303", \
                        "0.047223, 0.056622, 0.078640, 0.14448, 0.34323, 0.88424, 2.3310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015664, 0.019081, 0.026781, 0.044983, 0.092841, 0.22775, 0.59664", \
                        "0.015620, 0.019031, 0.026774, 0.044987, 0.092843, 0.22773, 0.59663", \
                        "0.015563, 0.018971, 0.026732, 0.044971, 0.092832, 0.22774, 0.59665", \
                        "0.015689, 0.018694, 0.026226, 0.044494, 0.092661, 0.22770, 0.59662", \
                        "0.020932, 0.024363, 0.031773, 0.049086, 0.095360, 0.22824, 0.59666", \
                        "0.028799, 0.032959, 0.041599, 0.059085, 0.10244, 0.23200, 0.59773", \
                        "0.039732, 0.044715, 0.055251, 0.075323, 0.11696, 0.23762, 0.59991");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026965, 0.028603, 0.032957, 0.044431, 0.074810, 0.15568, 0.37138", \
                        "0.026593, 0.028236, 0.032591, 0.044061, 0.074492, 0.15532, 0.37101", \
                        "0.026380, 0.028018, 0.032387, 0.043866, 0.074264, 0.15515, 0.37080", \
                        "0.026376, 0.028031, 0.032393, 0.043889, 0.074272, 0.15512, 0.37077", \
                        "0.026669, 0.028321, 0.032685, 0.044191, 0.074616, 0.15549, 0.37114", \
                        "0.027739, 0.029381, 0.033735, 0.045244, 0.075663, 0.15658, 0.37227", \
                        "0.030918, 0.032545, 0.036874, 0.048373, 0.078830, 0.15974, 0.37543");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0084722, 0.0070268, 0.0030137, -0.0081165, -0.038240, -0.11897, -0.33455", \
                        "0.0081358, 0.0066933, 0.0026744, -0.0084572, -0.038550, -0.11930, -0.33484", \
                        "0.0079239, 0.0064707, 0.0024461, -0.0086707, -0.038814, -0.11944, -0.33505", \
                        "0.0078467, 0.0063760, 0.0023343, -0.0087574, -0.038817, -0.11947, -0.33503", \
                        "0.0081739, 0.0066490, 0.0025687, -0.0085102, -0.038516, -0.11913, -0.33469", \
                        "0.0094565, 0.0078721, 0.0037169, -0.0074064, -0.037409, -0.11799, -0.33346", \
                        "0.013179, 0.011493, 0.0072202, -0.0040021, -0.034032, -0.11459, -0.33005");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.096951, 0.10471, 0.12491, 0.17814, 0.31915, 0.69452, 1.6958", \
                        "0.10116, 0.10892, 0.12912, 0.18236, 0.32331, 0.69873, 1.6999", \
                        "0.11349, 0.12126, 0.14146, 0.19474, 0.33579, 0.71110, 1.7123", \
                        "0.14369, 0.15145, 0.17170, 0.22502, 0.36616, 0.74142, 1.7425", \
                        "0.20012, 0.20788, 0.22807, 0.28137, 0.42263, 0.79791, 1.7989", \
                        "0.29041, 0.29826, 0.31847, 0.37175, 0.51281, 0.88816, 1.8893", \
                        "0.44731, 0.45545, 0.47574, 0.52894, 0.67015, 1.0455, 2.0466");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049732, 0.054329, 0.063956, 0.083518, 0.12605, 0.23149, 0.51157", \
                        "0.053990, 0.058561, 0.068174, 0.087726, 0.13026, 0.23576, 0.51576", \
                        "0.064694, 0.069255, 0.078825, 0.098354, 0.14087, 0.24639, 0.52649", \
                        "0.085519, 0.089972, 0.099337, 0.11857, 0.16098, 0.26645, 0.54645", \
                        "0.099822, 0.10436, 0.11389, 0.13328, 0.17541, 0.28002, 0.56024", \
                        "0.097669, 0.10234, 0.11208, 0.13174, 0.17424, 0.27922, 0.55788", \
                        "0.049642, 0.054728, 0.065194, 0.085645, 0.12884, 0.23460, 0.51438");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023718, 0.033925, 0.062050, 0.13804, 0.34096, 0.88300, 2.3303", \
                        "0.023717, 0.033917, 0.062050, 0.13798, 0.34114, 0.88298, 2.3301", \
                        "0.023717, 0.033938, 0.062049, 0.13805, 0.34105, 0.88302, 2.3302", \
                        "0.023722, 0.033926, 0.062042, 0.13816, 0.34117, 0.88293, 2.3302", \
                        "0.023990, 0.034010, 0.061905, 0.13786, 0.34122, 0.88303, 2.3303", \
                        "0.025069, 0.034661, 0.062121, 0.13807, 0.34091, 0.88297, 2.3301", \
                        "0.027177, 0.036172, 0.062651, 0.13811, 0.34086, 0.88299, 2.3301");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015664, 0.019081, 0.026781, 0.044983, 0.092841, 0.22775, 0.59662", \
                        "0.015620, 0.019031, 0.026774, 0.044987, 0.092843, 0.22773, 0.59662", \
                        "0.015563, 0.018971, 0.026732, 0.044971, 0.092832, 0.22774, 0.59665", \
                        "0.015480, 0.018694, 0.026226, 0.044494, 0.092661, 0.22770, 0.59662", \
                        "0.015783, 0.019051, 0.026599, 0.044596, 0.091922, 0.22684, 0.59656", \
                        "0.016402, 0.019658, 0.027155, 0.045148, 0.092648, 0.22670, 0.59522", \
                        "0.018608, 0.021877, 0.029219, 0.046775, 0.093924, 0.22801, 0.59542");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.044218, 0.052540, 0.073802, 0.12791, 0.26917, 0.64419, 1.6451", \
                        "0.048238, 0.056434, 0.077490, 0.13170, 0.27317, 0.64834, 1.6491", \
                        "0.056262, 0.064302, 0.085153, 0.13929, 0.28114, 0.65662, 1.6576", \
                        "0.065749, 0.073744, 0.094546, 0.14867, 0.29063, 0.66645, 1.6677", \
                        "0.072537, 0.080765, 0.10134, 0.15520, 0.29739, 0.67349, 1.6750", \
                        "0.064115, 0.073709, 0.095153, 0.14854, 0.29031, 0.66683, 1.6686", \
                        "0.0068170, 0.019514, 0.045742, 0.10094, 0.24230, 0.61852, 1.6209");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062703, 0.067214, 0.076633, 0.095822, 0.13803, 0.24351, 0.52369", \
                        "0.066859, 0.071328, 0.080736, 0.099927, 0.14211, 0.24756, 0.52757", \
                        "0.078923, 0.083376, 0.092760, 0.11196, 0.15418, 0.25968, 0.53973", \
                        "0.10782, 0.11239, 0.12193, 0.14131, 0.18365, 0.28917, 0.56935", \
                        "0.15748, 0.16311, 0.17453, 0.19619, 0.24049, 0.34632, 0.62631", \
                        "0.23887, 0.24586, 0.26015, 0.28626, 0.33441, 0.44214, 0.72285", \
                        "0.38542, 0.39407, 0.41183, 0.44428, 0.50047, 0.61183, 0.89265");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023023, 0.033541, 0.061959, 0.13787, 0.34112, 0.88286, 2.3303", \
                        "0.023016, 0.033542, 0.061974, 0.13818, 0.34083, 0.88305, 2.3300", \
                        "0.023251, 0.033647, 0.061910, 0.13798, 0.34082, 0.88304, 2.3300", \
                        "0.024298, 0.034409, 0.062458, 0.13829, 0.34102, 0.88301, 2.3302", \
                        "0.027098, 0.036349, 0.063207, 0.13860, 0.34160, 0.88307, 2.3303", \
                        "0.034141, 0.042384, 0.066487, 0.13929, 0.34206, 0.88339, 2.3303", \
                        "0.047223, 0.056622, 0.078640, 0.14448, 0.34323, 0.88424, 2.3310");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014475, 0.017676, 0.025277, 0.043719, 0.092170, 0.22762, 0.59664", \
                        "0.014485, 0.017655, 0.025291, 0.043705, 0.092172, 0.22764, 0.59663", \
                        "0.014532, 0.017723, 0.025333, 0.043725, 0.092159, 0.22760, 0.59660", \
                        "0.015689, 0.018690, 0.025988, 0.044069, 0.092285, 0.22763, 0.59662", \
                        "0.020932, 0.024363, 0.031773, 0.049086, 0.095360, 0.22824, 0.59666", \
                        "0.028799, 0.032959, 0.041599, 0.059085, 0.10244, 0.23200, 0.59773", \
                        "0.039732, 0.044715, 0.055251, 0.075323, 0.11696, 0.23762, 0.59991");
                }
            }
        }
    }
}
