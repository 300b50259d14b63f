/* gatelabs standard cells at ss_027C_1v60: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_1__ss_027C_1v60") {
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
    operating_conditions ("ss_027C_1v60") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60";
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
            capacitance : 0.0045282;
            rise_capacitance : 0.0045235;
            fall_capacitance : 0.0045329;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.074928;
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
                    values ("0.073169, 0.086915, 0.12135, 0.20784, 0.43492, 1.0389, 2.6513", \
                        "0.078867, 0.092545, 0.12698, 0.21366, 0.44081, 1.0448, 2.6572", \
                        "0.092138, 0.10570, 0.14014, 0.22705, 0.45455, 1.0587, 2.6712", \
                        "0.12017, 0.13361, 0.16791, 0.25493, 0.48272, 1.0872, 2.6998", \
                        "0.16939, 0.18315, 0.21782, 0.30488, 0.53294, 1.1378, 2.7506", \
                        "0.25817, 0.27264, 0.30798, 0.39548, 0.62396, 1.2291, 2.8423", \
                        "0.43427, 0.45063, 0.48763, 0.57533, 0.80367, 1.4095, 3.0230");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.40598, 0.41766, 0.44168, 0.48719, 0.57571, 0.77268, 1.2779", \
                        "0.40523, 0.41692, 0.44089, 0.48642, 0.57492, 0.77191, 1.2771", \
                        "0.41448, 0.42609, 0.44999, 0.49544, 0.58396, 0.78097, 1.2863", \
                        "0.44776, 0.45944, 0.48333, 0.52876, 0.61723, 0.81424, 1.3195", \
                        "0.53275, 0.54441, 0.56831, 0.61373, 0.70214, 0.89916, 1.4044", \
                        "0.70493, 0.71661, 0.74052, 0.78586, 0.87428, 1.0713, 1.5766", \
                        "1.0154, 1.0271, 1.0512, 1.0967, 1.1857, 1.3832, 1.8884");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042750, 0.059501, 0.10277, 0.21834, 0.52907, 1.3612, 3.5846", \
                        "0.042701, 0.059494, 0.10290, 0.21832, 0.52901, 1.3612, 3.5845", \
                        "0.042841, 0.059421, 0.10287, 0.21831, 0.52899, 1.3611, 3.5845", \
                        "0.043039, 0.059448, 0.10273, 0.21837, 0.52905, 1.3612, 3.5846", \
                        "0.045140, 0.061359, 0.10411, 0.21857, 0.52895, 1.3613, 3.5847", \
                        "0.049890, 0.065407, 0.10673, 0.22024, 0.52992, 1.3613, 3.5844", \
                        "0.062995, 0.075938, 0.11241, 0.22190, 0.53100, 1.3620, 3.5847");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045537, 0.052327, 0.067727, 0.10234, 0.18709, 0.42032, 1.0763", \
                        "0.045528, 0.052284, 0.067713, 0.10236, 0.18714, 0.42034, 1.0763", \
                        "0.045626, 0.052411, 0.067716, 0.10235, 0.18712, 0.42037, 1.0763", \
                        "0.045674, 0.052308, 0.067747, 0.10235, 0.18715, 0.42037, 1.0763", \
                        "0.045586, 0.052432, 0.067733, 0.10241, 0.18714, 0.42039, 1.0763", \
                        "0.045484, 0.052474, 0.067717, 0.10236, 0.18718, 0.42035, 1.0762", \
                        "0.046098, 0.052600, 0.068218, 0.10304, 0.18817, 0.42110, 1.0762");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019885, 0.021030, 0.023999, 0.031718, 0.052110, 0.10648, 0.25155", \
                        "0.019817, 0.020957, 0.023925, 0.031662, 0.052053, 0.10642, 0.25150", \
                        "0.019726, 0.020855, 0.023821, 0.031570, 0.052000, 0.10640, 0.25148", \
                        "0.019806, 0.020922, 0.023883, 0.031649, 0.052120, 0.10653, 0.25165", \
                        "0.020840, 0.021949, 0.024889, 0.032636, 0.053141, 0.10761, 0.25272", \
                        "0.023943, 0.025038, 0.027952, 0.035681, 0.056180, 0.11067, 0.25585", \
                        "0.031872, 0.032936, 0.035805, 0.043492, 0.063963, 0.11848, 0.26371");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034345, 0.033350, 0.030643, 0.023218, 0.0030349, -0.051271, -0.19641", \
                        "0.033374, 0.032376, 0.029666, 0.022253, 0.0020591, -0.052250, -0.19739", \
                        "0.032475, 0.031474, 0.028757, 0.021337, 0.0011362, -0.053172, -0.19831", \
                        "0.031828, 0.030827, 0.028098, 0.020683, 0.00046966, -0.053860, -0.19892", \
                        "0.031456, 0.030451, 0.027741, 0.020304, 0.000089184, -0.054201, -0.19934", \
                        "0.031788, 0.030783, 0.028062, 0.020622, 0.00040550, -0.053893, -0.19902", \
                        "0.032792, 0.031788, 0.029071, 0.021622, 0.0014049, -0.052892, -0.19802");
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
                    values ("0.073169, 0.086915, 0.12135, 0.20784, 0.43492, 1.0389, 2.6513", \
                        "0.078867, 0.092545, 0.12698, 0.21366, 0.44081, 1.0448, 2.6572", \
                        "0.092138, 0.10570, 0.14014, 0.22705, 0.45455, 1.0587, 2.6712", \
                        "0.12017, 0.13361, 0.16791, 0.25493, 0.48272, 1.0872, 2.6998", \
                        "0.16939, 0.18315, 0.21782, 0.30488, 0.53294, 1.1378, 2.7506", \
                        "0.25817, 0.27264, 0.30798, 0.39548, 0.62396, 1.2291, 2.8423", \
                        "0.43427, 0.45063, 0.48763, 0.57533, 0.80367, 1.4095, 3.0230");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.40598, 0.41766, 0.44168, 0.48719, 0.57571, 0.77268, 1.2779", \
                        "0.40523, 0.41692, 0.44089, 0.48642, 0.57492, 0.77191, 1.2771", \
                        "0.41448, 0.42609, 0.44999, 0.49544, 0.58396, 0.78097, 1.2863", \
                        "0.44776, 0.45944, 0.48333, 0.52876, 0.61723, 0.81424, 1.3195", \
                        "0.53275, 0.54441, 0.56831, 0.61373, 0.70214, 0.89916, 1.4044", \
                        "0.70493, 0.71661, 0.74052, 0.78586, 0.87428, 1.0713, 1.5766", \
                        "1.0154, 1.0271, 1.0512, 1.0967, 1.1857, 1.3832, 1.8884");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.042750, 0.059501, 0.10277, 0.21834, 0.52907, 1.3612, 3.5846", \
                        "0.042701, 0.059494, 0.10290, 0.21832, 0.52901, 1.3612, 3.5845", \
                        "0.042841, 0.059421, 0.10287, 0.21831, 0.52899, 1.3611, 3.5845", \
                        "0.043039, 0.059448, 0.10273, 0.21837, 0.52905, 1.3612, 3.5846", \
                        "0.045140, 0.061359, 0.10411, 0.21857, 0.52895, 1.3613, 3.5847", \
                        "0.049890, 0.065407, 0.10673, 0.22024, 0.52992, 1.3613, 3.5844", \
                        "0.062995, 0.075938, 0.11241, 0.22190, 0.53100, 1.3620, 3.5847");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.045537, 0.052327, 0.067727, 0.10234, 0.18709, 0.42032, 1.0763", \
                        "0.045528, 0.052284, 0.067713, 0.10236, 0.18714, 0.42034, 1.0763", \
                        "0.045626, 0.052411, 0.067716, 0.10235, 0.18712, 0.42037, 1.0763", \
                        "0.045674, 0.052308, 0.067747, 0.10235, 0.18715, 0.42037, 1.0763", \
                        "0.045586, 0.052432, 0.067733, 0.10241, 0.18714, 0.42039, 1.0763", \
                        "0.045484, 0.052474, 0.067717, 0.10236, 0.18718, 0.42035, 1.0762", \
                        "0.046098, 0.052600, 0.068218, 0.10304, 0.18817, 0.42110, 1.0762");
                }
            }
        }
    }
}
