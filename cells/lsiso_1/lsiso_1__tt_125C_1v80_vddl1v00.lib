/* gatelabs standard cells at tt_125C_1v80_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__tt_125C_1v80_vddl1v00") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_125C_1v80_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_125C_1v80_vddl1v00";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.25461;
        leakage_power () {
            value : 0.25565;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.21202;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.28667;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.26410;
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
            capacitance : 0.0046114;
            rise_capacitance : 0.0046124;
            fall_capacitance : 0.0046103;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0023603;
            rise_capacitance : 0.0023565;
            fall_capacitance : 0.0023641;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.057554;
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
                    values ("0.22400, 0.24099, 0.28005, 0.37954, 0.64383, 1.3468, 3.2210", \
                        "0.23163, 0.24859, 0.28766, 0.38712, 0.65145, 1.3544, 3.2287", \
                        "0.24944, 0.26641, 0.30542, 0.40486, 0.66917, 1.3722, 3.2465", \
                        "0.29234, 0.30934, 0.34835, 0.44768, 0.71197, 1.4151, 3.2894", \
                        "0.39754, 0.41447, 0.45334, 0.55238, 0.81635, 1.5196, 3.3942", \
                        "0.65726, 0.67382, 0.71228, 0.81058, 1.0736, 1.7764, 3.6514", \
                        "1.2686, 1.2848, 1.3224, 1.4191, 1.6797, 2.3804, 4.2547");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.60806, 0.61583, 0.63322, 0.66902, 0.74321, 0.91772, 1.3730", \
                        "0.61226, 0.62008, 0.63747, 0.67328, 0.74751, 0.92204, 1.3773", \
                        "0.62435, 0.63214, 0.64954, 0.68533, 0.75957, 0.93408, 1.3894", \
                        "0.65776, 0.66554, 0.68287, 0.71861, 0.79290, 0.96746, 1.4228", \
                        "0.74431, 0.75204, 0.76937, 0.80508, 0.87931, 1.0537, 1.5090", \
                        "0.95353, 0.96130, 0.97868, 1.0145, 1.0890, 1.2633, 1.7184", \
                        "1.4260, 1.4336, 1.4512, 1.4870, 1.5615, 1.7360, 2.1910");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.099081, 0.11358, 0.15591, 0.28801, 0.66232, 1.6651, 4.3434", \
                        "0.099125, 0.11360, 0.15621, 0.28806, 0.66224, 1.6652, 4.3434", \
                        "0.099139, 0.11360, 0.15623, 0.28807, 0.66225, 1.6650, 4.3434", \
                        "0.099202, 0.11364, 0.15628, 0.28808, 0.66219, 1.6651, 4.3433", \
                        "0.098507, 0.11340, 0.15603, 0.28808, 0.66223, 1.6652, 4.3434", \
                        "0.097335, 0.11226, 0.15549, 0.28825, 0.66243, 1.6650, 4.3433", \
                        "0.099027, 0.11339, 0.15565, 0.28835, 0.66257, 1.6651, 4.3435");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038442, 0.043955, 0.057352, 0.089262, 0.17060, 0.39588, 1.0188", \
                        "0.038456, 0.043927, 0.057382, 0.089298, 0.17069, 0.39622, 1.0184", \
                        "0.038447, 0.043935, 0.057387, 0.089314, 0.17062, 0.39625, 1.0183", \
                        "0.038464, 0.043965, 0.057413, 0.089319, 0.17071, 0.39599, 1.0192", \
                        "0.038458, 0.043990, 0.057410, 0.089302, 0.17066, 0.39578, 1.0192", \
                        "0.038460, 0.043944, 0.057409, 0.089338, 0.17071, 0.39583, 1.0187", \
                        "0.038474, 0.043987, 0.057424, 0.089350, 0.17058, 0.39621, 1.0187");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.035632, 0.036921, 0.040467, 0.050130, 0.076041, 0.14487, 0.32649", \
                        "0.035571, 0.036859, 0.040404, 0.050064, 0.075980, 0.14481, 0.32643", \
                        "0.035569, 0.036851, 0.040397, 0.050057, 0.075971, 0.14481, 0.32644", \
                        "0.036021, 0.037307, 0.040855, 0.050504, 0.076415, 0.14526, 0.32691", \
                        "0.038069, 0.039370, 0.042896, 0.052519, 0.078415, 0.14729, 0.32900", \
                        "0.045702, 0.046982, 0.050490, 0.060025, 0.085808, 0.15466, 0.33648", \
                        "0.065860, 0.067128, 0.070575, 0.079971, 0.10549, 0.17412, 0.35599");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046846, 0.045548, 0.042078, 0.032693, 0.0070945, -0.061615, -0.24530", \
                        "0.046489, 0.045192, 0.041722, 0.032338, 0.0067377, -0.061959, -0.24565", \
                        "0.045909, 0.044608, 0.041148, 0.031750, 0.0061580, -0.062549, -0.24622", \
                        "0.045192, 0.043893, 0.040431, 0.031007, 0.0054232, -0.063269, -0.24695", \
                        "0.044527, 0.043219, 0.039744, 0.030319, 0.0047473, -0.063943, -0.24763", \
                        "0.043993, 0.042689, 0.039216, 0.029792, 0.0042517, -0.064435, -0.24811", \
                        "0.046947, 0.045637, 0.042176, 0.032775, 0.0072328, -0.061434, -0.24509");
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
                    values ("0.22400, 0.24099, 0.28005, 0.37954, 0.64383, 1.3468, 3.2210", \
                        "0.23163, 0.24859, 0.28766, 0.38712, 0.65145, 1.3544, 3.2287", \
                        "0.24944, 0.26641, 0.30542, 0.40486, 0.66917, 1.3722, 3.2465", \
                        "0.29234, 0.30934, 0.34835, 0.44768, 0.71197, 1.4151, 3.2894", \
                        "0.39754, 0.41447, 0.45334, 0.55238, 0.81635, 1.5196, 3.3942", \
                        "0.65726, 0.67382, 0.71228, 0.81058, 1.0736, 1.7764, 3.6514", \
                        "1.2686, 1.2848, 1.3224, 1.4191, 1.6797, 2.3804, 4.2547");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.60806, 0.61583, 0.63322, 0.66902, 0.74321, 0.91772, 1.3730", \
                        "0.61226, 0.62008, 0.63747, 0.67328, 0.74751, 0.92204, 1.3773", \
                        "0.62435, 0.63214, 0.64954, 0.68533, 0.75957, 0.93408, 1.3894", \
                        "0.65776, 0.66554, 0.68287, 0.71861, 0.79290, 0.96746, 1.4228", \
                        "0.74431, 0.75204, 0.76937, 0.80508, 0.87931, 1.0537, 1.5090", \
                        "0.95353, 0.96130, 0.97868, 1.0145, 1.0890, 1.2633, 1.7184", \
                        "1.4260, 1.4336, 1.4512, 1.4870, 1.5615, 1.7360, 2.1910");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.099081, 0.11358, 0.15591, 0.28801, 0.66232, 1.6651, 4.3434", \
                        "0.099125, 0.11360, 0.15621, 0.28806, 0.66224, 1.6652, 4.3434", \
                        "0.099139, 0.11360, 0.15623, 0.28807, 0.66225, 1.6650, 4.3434", \
                        "0.099202, 0.11364, 0.15628, 0.28808, 0.66219, 1.6651, 4.3433", \
                        "0.098507, 0.11340, 0.15603, 0.28808, 0.66223, 1.6652, 4.3434", \
                        "0.097335, 0.11226, 0.15549, 0.28825, 0.66243, 1.6650, 4.3433", \
                        "0.099027, 0.11339, 0.15565, 0.28835, 0.66257, 1.6651, 4.3435");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038442, 0.043955, 0.057352, 0.089262, 0.17060, 0.39588, 1.0188", \
                        "0.038456, 0.043927, 0.057382, 0.089298, 0.17069, 0.39622, 1.0184", \
                        "0.038447, 0.043935, 0.057387, 0.089314, 0.17062, 0.39625, 1.0183", \
                        "0.038464, 0.043965, 0.057413, 0.089319, 0.17071, 0.39599, 1.0192", \
                        "0.038458, 0.043990, 0.057410, 0.089302, 0.17066, 0.39578, 1.0192", \
                        "0.038460, 0.043944, 0.057409, 0.089338, 0.17071, 0.39583, 1.0187", \
                        "0.038474, 0.043987, 0.057424, 0.089350, 0.17058, 0.39621, 1.0187");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.079528, 0.094298, 0.13245, 0.23207, 0.49553, 1.1974, 3.0710", \
                        "0.082912, 0.097744, 0.13625, 0.23644, 0.50035, 1.2025, 3.0762", \
                        "0.091924, 0.10661, 0.14506, 0.24563, 0.51020, 1.2128, 3.0867", \
                        "0.11158, 0.12622, 0.16430, 0.26467, 0.52969, 1.2330, 3.1074", \
                        "0.14283, 0.16183, 0.20685, 0.30932, 0.57412, 1.2780, 3.1530", \
                        "0.19767, 0.22243, 0.28020, 0.40651, 0.68056, 1.3833, 3.2584", \
                        "0.30717, 0.33934, 0.41435, 0.57695, 0.91338, 1.6345, 3.5054");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023279, 0.027160, 0.036975, 0.061908, 0.12678, 0.29852, 0.75550", \
                        "0.027745, 0.031600, 0.041410, 0.066380, 0.13129, 0.30304, 0.76014", \
                        "0.038375, 0.042541, 0.052158, 0.077029, 0.14197, 0.31371, 0.77074", \
                        "0.053109, 0.059377, 0.073565, 0.10224, 0.16688, 0.33851, 0.79557", \
                        "0.068912, 0.078380, 0.10001, 0.14395, 0.22473, 0.39595, 0.85275", \
                        "0.078636, 0.092763, 0.12524, 0.19216, 0.31615, 0.52960, 0.98521", \
                        "0.062162, 0.083045, 0.13142, 0.23215, 0.42087, 0.74832, 1.2933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073203, 0.092946, 0.14595, 0.28658, 0.66218, 1.6652, 4.3434", \
                        "0.073176, 0.093071, 0.14581, 0.28671, 0.66221, 1.6651, 4.3433", \
                        "0.073125, 0.092957, 0.14568, 0.28668, 0.66226, 1.6651, 4.3433", \
                        "0.077910, 0.096123, 0.14638, 0.28666, 0.66225, 1.6651, 4.3433", \
                        "0.10333, 0.12072, 0.16404, 0.29215, 0.66224, 1.6652, 4.3433", \
                        "0.14873, 0.16813, 0.21866, 0.33906, 0.67667, 1.6651, 4.3434", \
                        "0.22340, 0.24697, 0.30719, 0.45154, 0.78155, 1.6914, 4.3434");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021179, 0.025906, 0.038393, 0.071640, 0.16038, 0.39667, 1.0254", \
                        "0.020903, 0.025572, 0.038307, 0.071674, 0.16028, 0.39652, 1.0260", \
                        "0.025647, 0.029316, 0.040029, 0.071500, 0.16040, 0.39645, 1.0257", \
                        "0.039949, 0.044382, 0.054793, 0.080113, 0.16102, 0.39631, 1.0261", \
                        "0.064992, 0.071402, 0.086183, 0.11679, 0.18352, 0.39775, 1.0262", \
                        "0.10997, 0.11982, 0.14109, 0.18514, 0.26960, 0.44744, 1.0269", \
                        "0.19258, 0.20749, 0.24087, 0.30602, 0.42671, 0.64718, 1.1251");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012233, 0.013654, 0.017357, 0.027080, 0.052891, 0.12162, 0.30331", \
                        "0.012037, 0.013467, 0.017205, 0.026988, 0.052847, 0.12160, 0.30331", \
                        "0.011865, 0.013278, 0.017008, 0.026830, 0.052759, 0.12156, 0.30331", \
                        "0.011736, 0.013130, 0.016826, 0.026627, 0.052603, 0.12149, 0.30331", \
                        "0.011777, 0.013137, 0.016774, 0.026492, 0.052421, 0.12136, 0.30333", \
                        "0.012954, 0.014183, 0.017592, 0.026995, 0.052603, 0.12135, 0.30346", \
                        "0.017218, 0.018254, 0.021251, 0.029962, 0.054633, 0.12244, 0.30424");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00074460, -0.00060195, -0.0042052, -0.013841, -0.039590, -0.10836, -0.29203", \
                        "0.00061631, -0.00072086, -0.0043090, -0.013930, -0.039668, -0.10843, -0.29211", \
                        "0.00047331, -0.00085407, -0.0044209, -0.014014, -0.039731, -0.10849, -0.29215", \
                        "0.00040215, -0.00093039, -0.0044983, -0.014076, -0.039773, -0.10852, -0.29218", \
                        "0.00070108, -0.00067395, -0.0043208, -0.013979, -0.039725, -0.10849, -0.29217", \
                        "0.0021709, 0.00069835, -0.0031456, -0.013132, -0.039209, -0.10821, -0.29203", \
                        "0.0065702, 0.0049666, 0.00079820, -0.0098380, -0.036877, -0.10681, -0.29127");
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
                    values ("0.079528, 0.094298, 0.13245, 0.23207, 0.49553, 1.1974, 3.0710", \
                        "0.082912, 0.097744, 0.13625, 0.23644, 0.50035, 1.2025, 3.0762", \
                        "0.091924, 0.10661, 0.14506, 0.24563, 0.51020, 1.2128, 3.0867", \
                        "0.11158, 0.12622, 0.16430, 0.26467, 0.52969, 1.2330, 3.1074", \
                        "0.14283, 0.16183, 0.20685, 0.30932, 0.57412, 1.2780, 3.1530", \
                        "0.19767, 0.22243, 0.28020, 0.40651, 0.68056, 1.3833, 3.2584", \
                        "0.30717, 0.33934, 0.41435, 0.57695, 0.91338, 1.6345, 3.5054");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023279, 0.027160, 0.036975, 0.061908, 0.12678, 0.29852, 0.75550", \
                        "0.027745, 0.031600, 0.041410, 0.066380, 0.13129, 0.30304, 0.76014", \
                        "0.038375, 0.042541, 0.052158, 0.077029, 0.14197, 0.31371, 0.77074", \
                        "0.053109, 0.059377, 0.073565, 0.10224, 0.16688, 0.33851, 0.79557", \
                        "0.068912, 0.078380, 0.10001, 0.14395, 0.22473, 0.39595, 0.85275", \
                        "0.078636, 0.092763, 0.12524, 0.19216, 0.31615, 0.52960, 0.98521", \
                        "0.062162, 0.083045, 0.13142, 0.23215, 0.42087, 0.74832, 1.2933");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.073203, 0.092946, 0.14595, 0.28658, 0.66218, 1.6652, 4.3434", \
                        "0.073176, 0.093071, 0.14581, 0.28671, 0.66221, 1.6651, 4.3433", \
                        "0.073125, 0.092957, 0.14568, 0.28668, 0.66226, 1.6651, 4.3433", \
                        "0.077910, 0.096123, 0.14638, 0.28666, 0.66225, 1.6651, 4.3433", \
                        "0.10333, 0.12072, 0.16404, 0.29215, 0.66224, 1.6652, 4.3433", \
                        "0.14873, 0.16813, 0.21866, 0.33906, 0.67667, 1.6651, 4.3434", \
                        "0.22340, 0.24697, 0.30719, 0.45154, 0.78155, 1.6914, 4.3434");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.021179, 0.025906, 0.038393, 0.071640, 0.16038, 0.39667, 1.0254", \
                        "0.020903, 0.025572, 0.038307, 0.071674, 0.16028, 0.39652, 1.0260", \
                        "0.025647, 0.029316, 0.040029, 0.071500, 0.16040, 0.39645, 1.0257", \
                        "0.039949, 0.044382, 0.054793, 0.080113, 0.16102, 0.39631, 1.0261", \
                        "0.064992, 0.071402, 0.086183, 0.11679, 0.18352, 0.39775, 1.0262", \
                        "0.10997, 0.11982, 0.14109, 0.18514, 0.26960, 0.44744, 1.0269", \
                        "0.19258, 0.20749, 0.24087, 0.30602, 0.42671, 0.64718, 1.1251");
                }
            }
        }
    }
}
