/* gatelabs standard cells at ff_027C_1v95_vddl1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ff_027C_1v95_vddl1v80") {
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
    operating_conditions ("ff_027C_1v95_vddl1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v80";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.039586;
        leakage_power () {
            value : 0.042195;
            when : "!A";
        }
        leakage_power () {
            value : 0.036976;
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
            capacitance : 0.0048972;
            rise_capacitance : 0.0048969;
            fall_capacitance : 0.0048975;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.13124;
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
                    values ("0.044153, 0.051817, 0.070710, 0.11752, 0.23978, 0.56466, 1.4317", \
                        "0.048758, 0.056342, 0.075212, 0.12213, 0.24453, 0.56946, 1.4365", \
                        "0.058166, 0.065621, 0.084353, 0.13140, 0.25398, 0.57909, 1.4462", \
                        "0.072801, 0.080330, 0.099082, 0.14610, 0.26882, 0.59424, 1.4615", \
                        "0.094279, 0.10221, 0.12108, 0.16780, 0.29063, 0.61615, 1.4837", \
                        "0.12377, 0.13340, 0.15353, 0.19973, 0.32175, 0.64732, 1.5149", \
                        "0.16373, 0.17496, 0.19758, 0.24362, 0.36403, 0.68842, 1.5559");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17761, 0.18370, 0.19688, 0.22322, 0.27652, 0.39949, 0.71908", \
                        "0.17890, 0.18496, 0.19813, 0.22444, 0.27774, 0.40071, 0.72028", \
                        "0.18824, 0.19426, 0.20740, 0.23368, 0.28700, 0.40994, 0.72958", \
                        "0.21328, 0.21932, 0.23244, 0.25870, 0.31199, 0.43495, 0.75440", \
                        "0.25523, 0.26125, 0.27437, 0.30060, 0.35388, 0.47685, 0.79635", \
                        "0.32027, 0.32633, 0.33953, 0.36593, 0.41955, 0.54320, 0.86306", \
                        "0.43952, 0.44562, 0.45894, 0.48554, 0.53943, 0.66310, 0.98361");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026008, 0.035243, 0.059377, 0.12445, 0.29988, 0.76899, 2.0226", \
                        "0.025999, 0.035252, 0.059410, 0.12447, 0.29996, 0.76905, 2.0226", \
                        "0.026349, 0.035438, 0.059407, 0.12440, 0.29966, 0.76901, 2.0227", \
                        "0.028052, 0.036817, 0.060352, 0.12476, 0.29989, 0.76911, 2.0228", \
                        "0.032859, 0.040492, 0.062174, 0.12532, 0.30016, 0.76921, 2.0227", \
                        "0.042791, 0.049605, 0.068061, 0.12667, 0.30053, 0.76968, 2.0225", \
                        "0.053472, 0.060577, 0.077170, 0.12983, 0.30071, 0.77005, 2.0228");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026077, 0.030315, 0.040170, 0.062741, 0.11928, 0.27550, 0.70988", \
                        "0.026063, 0.030318, 0.040174, 0.062727, 0.11926, 0.27558, 0.71013", \
                        "0.026050, 0.030325, 0.040188, 0.062742, 0.11925, 0.27570, 0.70987", \
                        "0.026040, 0.030292, 0.040159, 0.062749, 0.11929, 0.27553, 0.71048", \
                        "0.026087, 0.030361, 0.040191, 0.062725, 0.11922, 0.27555, 0.71042", \
                        "0.026251, 0.030557, 0.040476, 0.063182, 0.11994, 0.27647, 0.71076", \
                        "0.026588, 0.030923, 0.040904, 0.063664, 0.12034, 0.27699, 0.71220");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025883, 0.027610, 0.032080, 0.043607, 0.073927, 0.15472, 0.37033", \
                        "0.025901, 0.027608, 0.032069, 0.043630, 0.073984, 0.15480, 0.37041", \
                        "0.026377, 0.028048, 0.032475, 0.044063, 0.074489, 0.15535, 0.37098", \
                        "0.028102, 0.029723, 0.034075, 0.045620, 0.076096, 0.15702, 0.37269", \
                        "0.032543, 0.034094, 0.038330, 0.049756, 0.080200, 0.16118, 0.37690", \
                        "0.042767, 0.044234, 0.048307, 0.059508, 0.089777, 0.17071, 0.38651", \
                        "0.065155, 0.066519, 0.070427, 0.081327, 0.11120, 0.19188, 0.40760");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047047, 0.045462, 0.041325, 0.030235, 0.00017829, -0.080491, -0.29607", \
                        "0.045836, 0.044248, 0.040106, 0.029001, -0.0010606, -0.081724, -0.29730", \
                        "0.044911, 0.043316, 0.039161, 0.028042, -0.0020209, -0.082684, -0.29825", \
                        "0.044964, 0.043371, 0.039218, 0.028087, -0.0019843, -0.082642, -0.29821", \
                        "0.046028, 0.044428, 0.040267, 0.029132, -0.00093428, -0.081578, -0.29713", \
                        "0.048619, 0.047024, 0.042856, 0.031707, 0.0016415, -0.078998, -0.29452", \
                        "0.055640, 0.054047, 0.049872, 0.038722, 0.0086708, -0.071966, -0.28750");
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
                    values ("0.044153, 0.051817, 0.070710, 0.11752, 0.23978, 0.56466, 1.4317", \
                        "0.048758, 0.056342, 0.075212, 0.12213, 0.24453, 0.56946, 1.4365", \
                        "0.058166, 0.065621, 0.084353, 0.13140, 0.25398, 0.57909, 1.4462", \
                        "0.072801, 0.080330, 0.099082, 0.14610, 0.26882, 0.59424, 1.4615", \
                        "0.094279, 0.10221, 0.12108, 0.16780, 0.29063, 0.61615, 1.4837", \
                        "0.12377, 0.13340, 0.15353, 0.19973, 0.32175, 0.64732, 1.5149", \
                        "0.16373, 0.17496, 0.19758, 0.24362, 0.36403, 0.68842, 1.5559");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.17761, 0.18370, 0.19688, 0.22322, 0.27652, 0.39949, 0.71908", \
                        "0.17890, 0.18496, 0.19813, 0.22444, 0.27774, 0.40071, 0.72028", \
                        "0.18824, 0.19426, 0.20740, 0.23368, 0.28700, 0.40994, 0.72958", \
                        "0.21328, 0.21932, 0.23244, 0.25870, 0.31199, 0.43495, 0.75440", \
                        "0.25523, 0.26125, 0.27437, 0.30060, 0.35388, 0.47685, 0.79635", \
                        "0.32027, 0.32633, 0.33953, 0.36593, 0.41955, 0.54320, 0.86306", \
                        "0.43952, 0.44562, 0.45894, 0.48554, 0.53943, 0.66310, 0.98361");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026008, 0.035243, 0.059377, 0.12445, 0.29988, 0.76899, 2.0226", \
                        "0.025999, 0.035252, 0.059410, 0.12447, 0.29996, 0.76905, 2.0226", \
                        "0.026349, 0.035438, 0.059407, 0.12440, 0.29966, 0.76901, 2.0227", \
                        "0.028052, 0.036817, 0.060352, 0.12476, 0.29989, 0.76911, 2.0228", \
                        "0.032859, 0.040492, 0.062174, 0.12532, 0.30016, 0.76921, 2.0227", \
                        "0.042791, 0.049605, 0.068061, 0.12667, 0.30053, 0.76968, 2.0225", \
                        "0.053472, 0.060577, 0.077170, 0.12983, 0.30071, 0.77005, 2.0228");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026077, 0.030315, 0.040170, 0.062741, 0.11928, 0.27550, 0.70988", \
                        "0.026063, 0.030318, 0.040174, 0.062727, 0.11926, 0.27558, 0.71013", \
                        "0.026050, 0.030325, 0.040188, 0.062742, 0.11925, 0.27570, 0.70987", \
                        "0.026040, 0.030292, 0.040159, 0.062749, 0.11929, 0.27553, 0.71048", \
                        "0.026087, 0.030361, 0.040191, 0.062725, 0.11922, 0.27555, 0.71042", \
                        "0.026251, 0.030557, 0.040476, 0.063182, 0.11994, 0.27647, 0.71076", \
                        "0.026588, 0.030923, 0.040904, 0.063664, 0.12034, 0.27699, 0.71220");
                }
            }
        }
    }
}
