/* gatelabs standard cells at ff_125C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_125C_1v95_vddl1v00") {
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
    nom_voltage : 1.9500;
    operating_conditions ("ff_125C_1v95_vddl1v00") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95_vddl1v00";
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
        cell_leakage_power : 0.17472;
        leakage_power () {
            value : 0.29514;
            when : "!A";
        }
        leakage_power () {
            value : 0.054304;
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
            capacitance : 0.0018847;
            rise_capacitance : 0.0018848;
            fall_capacitance : 0.0018846;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.047795;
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
                    values ("0.085249, 0.10282, 0.14847, 0.26969, 0.59368, 1.4592, 3.7706", \
                        "0.088535, 0.10622, 0.15228, 0.27367, 0.59769, 1.4632, 3.7746", \
                        "0.094708, 0.11272, 0.15906, 0.28081, 0.60489, 1.4704, 3.7818", \
                        "0.10025, 0.11875, 0.16546, 0.28754, 0.61179, 1.4773, 3.7887", \
                        "0.094703, 0.11292, 0.16039, 0.28403, 0.60856, 1.4742, 3.7856", \
                        "0.053481, 0.071927, 0.11918, 0.24255, 0.56931, 1.4351, 3.7465", \
                        "-0.095935, -0.076313, -0.028349, 0.094820, 0.42094, 1.2891, 3.6004");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19243, 0.20686, 0.23986, 0.31757, 0.51656, 1.0462, 2.4603", \
                        "0.19806, 0.21245, 0.24547, 0.32319, 0.52226, 1.0518, 2.4660", \
                        "0.21508, 0.22942, 0.26240, 0.34019, 0.53924, 1.0688, 2.4829", \
                        "0.25885, 0.27320, 0.30622, 0.38403, 0.58313, 1.1127, 2.5269", \
                        "0.36366, 0.37794, 0.41101, 0.48904, 0.68828, 1.2180, 2.6321", \
                        "0.60848, 0.62284, 0.65610, 0.73446, 0.93405, 1.4639, 2.8781", \
                        "1.1405, 1.1571, 1.1939, 1.2760, 1.4763, 2.0062, 3.4203");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062573, 0.086830, 0.15303, 0.32991, 0.80235, 2.0637, 5.4322", \
                        "0.062563, 0.087231, 0.15315, 0.32982, 0.80225, 2.0638, 5.4322", \
                        "0.062212, 0.087319, 0.15330, 0.32995, 0.80229, 2.0637, 5.4323", \
                        "0.064001, 0.088278, 0.15395, 0.33003, 0.80227, 2.0638, 5.4322", \
                        "0.064996, 0.089441, 0.15574, 0.33163, 0.80237, 2.0638, 5.4322", \
                        "0.067979, 0.091374, 0.15589, 0.33293, 0.80458, 2.0639, 5.4323", \
                        "0.078036, 0.098759, 0.15983, 0.33362, 0.80583, 2.0665, 5.4323");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052752, 0.066445, 0.10250, 0.20037, 0.47099, 1.2025, 3.1578", \
                        "0.052743, 0.066467, 0.10251, 0.20036, 0.47105, 1.2026, 3.1578", \
                        "0.052778, 0.066426, 0.10253, 0.20032, 0.47104, 1.2025, 3.1578", \
                        "0.052809, 0.066455, 0.10247, 0.20033, 0.47104, 1.2025, 3.1578", \
                        "0.052957, 0.066559, 0.10257, 0.20045, 0.47106, 1.2026, 3.1577", \
                        "0.053689, 0.067147, 0.10299, 0.20056, 0.47102, 1.2027, 3.1577", \
                        "0.066278, 0.079479, 0.11392, 0.20710, 0.47221, 1.2027, 3.1577");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0014519, 0.0018771, 0.0029892, 0.0059582, 0.013902, 0.035069, 0.090279", \
                        "0.0014209, 0.0018508, 0.0029726, 0.0059465, 0.013891, 0.035058, 0.090272", \
                        "0.0013721, 0.0018080, 0.0029390, 0.0059216, 0.013868, 0.035037, 0.090262", \
                        "0.0013039, 0.0017396, 0.0028793, 0.0058738, 0.013826, 0.034999, 0.090258", \
                        "0.0012163, 0.0016504, 0.0027914, 0.0057966, 0.013758, 0.034946, 0.090292", \
                        "0.0011298, 0.0015619, 0.0027020, 0.0057085, 0.013683, 0.034895, 0.090445", \
                        "0.0010715, 0.0015015, 0.0026399, 0.0056469, 0.013627, 0.034868, 0.090805");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0044636, 0.0040800, 0.0030035, 0.000045592, -0.0079042, -0.029138, -0.085835", \
                        "0.0043759, 0.0039914, 0.0029147, -0.000041924, -0.0079907, -0.029224, -0.085921", \
                        "0.0042895, 0.0039037, 0.0028265, -0.00012940, -0.0080770, -0.029310, -0.086007", \
                        "0.0042216, 0.0038348, 0.0027582, -0.00019397, -0.0081395, -0.029373, -0.086070", \
                        "0.0041614, 0.0037720, 0.0026959, -0.00024836, -0.0081876, -0.029415, -0.086111", \
                        "0.0040949, 0.0037030, 0.0026301, -0.00030345, -0.0082254, -0.029447, -0.086138", \
                        "0.0040495, 0.0036541, 0.0025795, -0.00034604, -0.0082528, -0.029461, -0.086148");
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
                    values ("0.085249, 0.10282, 0.14847, 0.26969, 0.59368, 1.4592, 3.7706", \
                        "0.088535, 0.10622, 0.15228, 0.27367, 0.59769, 1.4632, 3.7746", \
                        "0.094708, 0.11272, 0.15906, 0.28081, 0.60489, 1.4704, 3.7818", \
                        "0.10025, 0.11875, 0.16546, 0.28754, 0.61179, 1.4773, 3.7887", \
                        "0.094703, 0.11292, 0.16039, 0.28403, 0.60856, 1.4742, 3.7856", \
                        "0.053481, 0.071927, 0.11918, 0.24255, 0.56931, 1.4351, 3.7465", \
                        "-0.095935, -0.076313, -0.028349, 0.094820, 0.42094, 1.2891, 3.6004");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.19243, 0.20686, 0.23986, 0.31757, 0.51656, 1.0462, 2.4603", \
                        "0.19806, 0.21245, 0.24547, 0.32319, 0.52226, 1.0518, 2.4660", \
                        "0.21508, 0.22942, 0.26240, 0.34019, 0.53924, 1.0688, 2.4829", \
                        "0.25885, 0.27320, 0.30622, 0.38403, 0.58313, 1.1127, 2.5269", \
                        "0.36366, 0.37794, 0.41101, 0.48904, 0.68828, 1.2180, 2.6321", \
                        "0.60848, 0.62284, 0.65610, 0.73446, 0.93405, 1.4639, 2.8781", \
                        "1.1405, 1.1571, 1.1939, 1.2760, 1.4763, 2.0062, 3.4203");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.062573, 0.086830, 0.15303, 0.32991, 0.80235, 2.0637, 5.4322", \
                        "0.062563, 0.087231, 0.15315, 0.32982, 0.80225, 2.0638, 5.4322", \
                        "0.062212, 0.087319, 0.15330, 0.32995, 0.80229, 2.0637, 5.4323", \
                        "0.064001, 0.088278, 0.15395, 0.33003, 0.80227, 2.0638, 5.4322", \
                        "0.064996, 0.089441, 0.15574, 0.33163, 0.80237, 2.0638, 5.4322", \
                        "0.067979, 0.091374, 0.15589, 0.33293, 0.80458, 2.0639, 5.4323", \
                        "0.078036, 0.098759, 0.15983, 0.33362, 0.80583, 2.0665, 5.4323");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052752, 0.066445, 0.10250, 0.20037, 0.47099, 1.2025, 3.1578", \
                        "0.052743, 0.066467, 0.10251, 0.20036, 0.47105, 1.2026, 3.1578", \
                        "0.052778, 0.066426, 0.10253, 0.20032, 0.47104, 1.2025, 3.1578", \
                        "0.052809, 0.066455, 0.10247, 0.20033, 0.47104, 1.2025, 3.1578", \
                        "0.052957, 0.066559, 0.10257, 0.20045, 0.47106, 1.2026, 3.1577", \
                        "0.053689, 0.067147, 0.10299, 0.20056, 0.47102, 1.2027, 3.1577", \
                        "0.066278, 0.079479, 0.11392, 0.20710, 0.47221, 1.2027, 3.1577");
                }
            }
        }
    }
}
