/* gatelabs standard cells at ss_n40C_1v60_vddl1v20: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsup_2__ss_n40C_1v60_vddl1v20") {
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
    nom_voltage : 1.6000;
    operating_conditions ("ss_n40C_1v60_vddl1v20") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v20";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VNB", 0.0);
    voltage_map ("VDDL", 1.2000);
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
    cell ("gatelabs__lsup_2") {
        area : 47.546;
        cell_leakage_power : 0.015659;
        leakage_power () {
            value : 0.016123;
            when : "!A";
        }
        leakage_power () {
            value : 0.015194;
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
            capacitance : 0.0041910;
            rise_capacitance : 0.0041940;
            fall_capacitance : 0.0041879;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.12773;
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.12633, 0.13698, 0.16530, 0.23881, 0.44213, 1.0262, 2.7238", \
                        "0.13388, 0.14454, 0.17284, 0.24637, 0.44972, 1.0338, 2.7314", \
                        "0.15158, 0.16224, 0.19052, 0.26396, 0.46731, 1.0514, 2.7490", \
                        "0.19341, 0.20401, 0.23212, 0.30518, 0.50847, 1.0929, 2.7906", \
                        "0.29379, 0.30422, 0.33198, 0.40467, 0.60782, 1.1925, 2.8907", \
                        "0.52957, 0.54020, 0.56786, 0.64010, 0.84292, 1.4277, 3.1264", \
                        "1.0406, 1.0530, 1.0827, 1.1554, 1.3575, 1.9420, 3.6409");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("1.2449, 1.2549, 1.2769, 1.3191, 1.3974, 1.5590, 1.9676", \
                        "1.2469, 1.2569, 1.2790, 1.3212, 1.3995, 1.5612, 1.9697", \
                        "1.2574, 1.2675, 1.2895, 1.3317, 1.4101, 1.5717, 1.9803", \
                        "1.2953, 1.3053, 1.3270, 1.3694, 1.4476, 1.6093, 2.0178", \
                        "1.4015, 1.4114, 1.4333, 1.4754, 1.5536, 1.7147, 2.1235", \
                        "1.6614, 1.6716, 1.6934, 1.7355, 1.8138, 1.9747, 2.3829", \
                        "2.2726, 2.2826, 2.3045, 2.3467, 2.4250, 2.5861, 2.9939");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.038654, 0.049914, 0.081443, 0.17158, 0.44113, 1.2329, 3.5416", \
                        "0.038677, 0.049899, 0.081440, 0.17155, 0.44121, 1.2330, 3.5416", \
                        "0.038667, 0.049854, 0.081410, 0.17156, 0.44122, 1.2329, 3.5418", \
                        "0.038549, 0.049745, 0.081291, 0.17151, 0.44111, 1.2330, 3.5417", \
                        "0.038469, 0.049610, 0.081133, 0.17132, 0.44124, 1.2329, 3.5417", \
                        "0.041593, 0.051844, 0.081984, 0.17144, 0.44123, 1.2329, 3.5417", \
                        "0.054616, 0.063212, 0.089181, 0.17382, 0.44153, 1.2330, 3.5419");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052016, 0.056881, 0.068538, 0.094527, 0.15416, 0.31598, 0.81911", \
                        "0.052009, 0.056778, 0.068531, 0.094460, 0.15412, 0.31609, 0.81910", \
                        "0.052012, 0.056797, 0.068627, 0.094494, 0.15418, 0.31608, 0.81909", \
                        "0.051998, 0.056774, 0.068525, 0.094521, 0.15415, 0.31605, 0.81908", \
                        "0.052057, 0.056814, 0.068469, 0.094546, 0.15414, 0.31610, 0.81907", \
                        "0.051963, 0.056841, 0.068479, 0.094501, 0.15413, 0.31609, 0.81912", \
                        "0.052005, 0.056881, 0.068499, 0.094555, 0.15422, 0.31607, 0.81908");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.026166, 0.027437, 0.031132, 0.041792, 0.072290, 0.16038, 0.41632", \
                        "0.026113, 0.027386, 0.031079, 0.041741, 0.072239, 0.16033, 0.41629", \
                        "0.026058, 0.027326, 0.031020, 0.041667, 0.072163, 0.16026, 0.41625", \
                        "0.026071, 0.027340, 0.031010, 0.041610, 0.072099, 0.16024, 0.41623", \
                        "0.026925, 0.028177, 0.031821, 0.042377, 0.072849, 0.16105, 0.41712", \
                        "0.031176, 0.032409, 0.036017, 0.046523, 0.076952, 0.16519, 0.42134", \
                        "0.041707, 0.042898, 0.046431, 0.056861, 0.087207, 0.17540, 0.43165");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.041137, 0.040007, 0.036620, 0.026570, -0.0032345, -0.090893, -0.34674", \
                        "0.040748, 0.039617, 0.036234, 0.026186, -0.0036264, -0.091264, -0.34714", \
                        "0.040147, 0.039018, 0.035647, 0.025582, -0.0042240, -0.091886, -0.34773", \
                        "0.039490, 0.038342, 0.034954, 0.024899, -0.0049219, -0.092578, -0.34844", \
                        "0.038934, 0.037791, 0.034408, 0.024355, -0.0054824, -0.093132, -0.34902", \
                        "0.038515, 0.037377, 0.033991, 0.023934, -0.0058805, -0.093550, -0.34943", \
                        "0.038205, 0.037055, 0.033688, 0.023609, -0.0062001, -0.093889, -0.34975");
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
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.12633, 0.13698, 0.16530, 0.23881, 0.44213, 1.0262, 2.7238", \
                        "0.13388, 0.14454, 0.17284, 0.24637, 0.44972, 1.0338, 2.7314", \
                        "0.15158, 0.16224, 0.19052, 0.26396, 0.46731, 1.0514, 2.7490", \
                        "0.19341, 0.20401, 0.23212, 0.30518, 0.50847, 1.0929, 2.7906", \
                        "0.29379, 0.30422, 0.33198, 0.40467, 0.60782, 1.1925, 2.8907", \
                        "0.52957, 0.54020, 0.56786, 0.64010, 0.84292, 1.4277, 3.1264", \
                        "1.0406, 1.0530, 1.0827, 1.1554, 1.3575, 1.9420, 3.6409");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("1.2449, 1.2549, 1.2769, 1.3191, 1.3974, 1.5590, 1.9676", \
                        "1.2469, 1.2569, 1.2790, 1.3212, 1.3995, 1.5612, 1.9697", \
                        "1.2574, 1.2675, 1.2895, 1.3317, 1.4101, 1.5717, 1.9803", \
                        "1.2953, 1.3053, 1.3270, 1.3694, 1.4476, 1.6093, 2.0178", \
                        "1.4015, 1.4114, 1.4333, 1.4754, 1.5536, 1.7147, 2.1235", \
                        "1.6614, 1.6716, 1.6934, 1.7355, 1.8138, 1.9747, 2.3829", \
                        "2.2726, 2.2826, 2.3045, 2.3467, 2.4250, 2.5861, 2.9939");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.038654, 0.049914, 0.081443, 0.17158, 0.44113, 1.2329, 3.5416", \
                        "0.038677, 0.049899, 0.081440, 0.17155, 0.44121, 1.2330, 3.5416", \
                        "0.038667, 0.049854, 0.081410, 0.17156, 0.44122, 1.2329, 3.5418", \
                        "0.038549, 0.049745, 0.081291, 0.17151, 0.44111, 1.2330, 3.5417", \
                        "0.038469, 0.049610, 0.081133, 0.17132, 0.44124, 1.2329, 3.5417", \
                        "0.041593, 0.051844, 0.081984, 0.17144, 0.44123, 1.2329, 3.5417", \
                        "0.054616, 0.063212, 0.089181, 0.17382, 0.44153, 1.2330, 3.5419");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0014558, 0.0042384, 0.012340, 0.035928, 0.10461, 0.30456");
                    values ("0.052016, 0.056881, 0.068538, 0.094527, 0.15416, 0.31598, 0.81911", \
                        "0.052009, 0.056778, 0.068531, 0.094460, 0.15412, 0.31609, 0.81910", \
                        "0.052012, 0.056797, 0.068627, 0.094494, 0.15418, 0.31608, 0.81909", \
                        "0.051998, 0.056774, 0.068525, 0.094521, 0.15415, 0.31605, 0.81908", \
                        "0.052057, 0.056814, 0.068469, 0.094546, 0.15414, 0.31610, 0.81907", \
                        "0.051963, 0.056841, 0.068479, 0.094501, 0.15413, 0.31609, 0.81912", \
                        "0.052005, 0.056881, 0.068499, 0.094555, 0.15422, 0.31607, 0.81908");
                }
            }
        }
    }
}
