/* gatelabs standard cells at ff_027C_1v95_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_027C_1v95_vddl1v40") {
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
    operating_conditions ("ff_027C_1v95_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v40";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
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
        cell_leakage_power : 0.0057228;
        leakage_power () {
            value : 0.0045953;
            when : "!A";
        }
        leakage_power () {
            value : 0.0068502;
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
            capacitance : 0.0019567;
            rise_capacitance : 0.0019568;
            fall_capacitance : 0.0019565;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.087714;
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
                    values ("0.056834, 0.067138, 0.093435, 0.16192, 0.34421, 0.83074, 2.1300", \
                        "0.060615, 0.070910, 0.097390, 0.16610, 0.34837, 0.83491, 2.1342", \
                        "0.068325, 0.078615, 0.10516, 0.17411, 0.35660, 0.84320, 2.1425", \
                        "0.076883, 0.087358, 0.11417, 0.18336, 0.36601, 0.85272, 2.1520", \
                        "0.079616, 0.090083, 0.11680, 0.18649, 0.36972, 0.85654, 2.1559", \
                        "0.056717, 0.067786, 0.094812, 0.16422, 0.34776, 0.83530, 2.1347", \
                        "-0.049948, -0.036435, -0.0069721, 0.062777, 0.24591, 0.73354, 2.0337");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.090734, 0.097637, 0.11326, 0.14940, 0.24083, 0.48348, 1.1317", \
                        "0.097297, 0.10418, 0.11982, 0.15599, 0.24740, 0.49013, 1.1383", \
                        "0.11414, 0.12101, 0.13664, 0.17283, 0.26426, 0.50702, 1.1552", \
                        "0.15481, 0.16166, 0.17735, 0.21364, 0.30519, 0.54792, 1.1961", \
                        "0.24964, 0.25660, 0.27243, 0.30892, 0.40056, 0.64344, 1.2917", \
                        "0.44173, 0.45001, 0.46804, 0.50694, 0.59974, 0.84250, 1.4907", \
                        "0.81545, 0.82680, 0.84984, 0.89435, 0.99024, 1.2346, 1.8825");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033968, 0.047416, 0.083969, 0.18189, 0.44353, 1.1419, 3.0073", \
                        "0.033972, 0.047422, 0.083876, 0.18193, 0.44344, 1.1419, 3.0074", \
                        "0.034099, 0.047490, 0.083962, 0.18195, 0.44335, 1.1421, 3.0074", \
                        "0.035244, 0.048624, 0.084725, 0.18207, 0.44349, 1.1421, 3.0073", \
                        "0.036877, 0.049699, 0.085433, 0.18319, 0.44412, 1.1420, 3.0073", \
                        "0.041827, 0.053473, 0.087207, 0.18345, 0.44501, 1.1428, 3.0074", \
                        "0.056284, 0.065967, 0.094740, 0.18541, 0.44533, 1.1441, 3.0080");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023975, 0.030300, 0.046606, 0.090240, 0.21123, 0.53999, 1.4195", \
                        "0.024032, 0.030260, 0.046579, 0.090237, 0.21123, 0.54008, 1.4190", \
                        "0.024026, 0.030310, 0.046569, 0.090233, 0.21125, 0.54007, 1.4195", \
                        "0.024126, 0.030412, 0.046640, 0.090249, 0.21121, 0.54008, 1.4192", \
                        "0.025015, 0.031098, 0.047080, 0.090399, 0.21128, 0.54007, 1.4192", \
                        "0.032877, 0.038716, 0.053979, 0.095474, 0.21301, 0.54011, 1.4192", \
                        "0.048786, 0.055202, 0.069727, 0.10765, 0.21939, 0.54269, 1.4196");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0034217, 0.0042894, 0.0065196, 0.012369, 0.027949, 0.069561, 0.18067", \
                        "0.0033326, 0.0041993, 0.0064420, 0.012311, 0.027897, 0.069510, 0.18062", \
                        "0.0031894, 0.0040534, 0.0063061, 0.012199, 0.027803, 0.069421, 0.18054", \
                        "0.0030220, 0.0038806, 0.0061314, 0.012040, 0.027667, 0.069296, 0.18042", \
                        "0.0028608, 0.0037133, 0.0059570, 0.011869, 0.027518, 0.069168, 0.18029", \
                        "0.0027549, 0.0035990, 0.0058355, 0.011743, 0.027401, 0.069072, 0.18022", \
                        "0.0027395, 0.0035772, 0.0058003, 0.011698, 0.027351, 0.069039, 0.18021");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0075248, 0.0067651, 0.0046440, -0.0011616, -0.016742, -0.058361, -0.16949", \
                        "0.0074062, 0.0066450, 0.0045255, -0.0012766, -0.016856, -0.058475, -0.16960", \
                        "0.0072893, 0.0065255, 0.0044072, -0.0013879, -0.016963, -0.058580, -0.16971", \
                        "0.0071754, 0.0064081, 0.0042948, -0.0014833, -0.017044, -0.058654, -0.16978", \
                        "0.0070544, 0.0062841, 0.0041765, -0.0015764, -0.017108, -0.058703, -0.16983", \
                        "0.0069788, 0.0062015, 0.0040895, -0.0016507, -0.017152, -0.058727, -0.16984", \
                        "0.0069890, 0.0062049, 0.0040819, -0.0016586, -0.017142, -0.058688, -0.16978");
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
                    values ("0.056834, 0.067138, 0.093435, 0.16192, 0.34421, 0.83074, 2.1300", \
                        "0.060615, 0.070910, 0.097390, 0.16610, 0.34837, 0.83491, 2.1342", \
                        "0.068325, 0.078615, 0.10516, 0.17411, 0.35660, 0.84320, 2.1425", \
                        "0.076883, 0.087358, 0.11417, 0.18336, 0.36601, 0.85272, 2.1520", \
                        "0.079616, 0.090083, 0.11680, 0.18649, 0.36972, 0.85654, 2.1559", \
                        "0.056717, 0.067786, 0.094812, 0.16422, 0.34776, 0.83530, 2.1347", \
                        "-0.049948, -0.036435, -0.0069721, 0.062777, 0.24591, 0.73354, 2.0337");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.090734, 0.097637, 0.11326, 0.14940, 0.24083, 0.48348, 1.1317", \
                        "0.097297, 0.10418, 0.11982, 0.15599, 0.24740, 0.49013, 1.1383", \
                        "0.11414, 0.12101, 0.13664, 0.17283, 0.26426, 0.50702, 1.1552", \
                        "0.15481, 0.16166, 0.17735, 0.21364, 0.30519, 0.54792, 1.1961", \
                        "0.24964, 0.25660, 0.27243, 0.30892, 0.40056, 0.64344, 1.2917", \
                        "0.44173, 0.45001, 0.46804, 0.50694, 0.59974, 0.84250, 1.4907", \
                        "0.81545, 0.82680, 0.84984, 0.89435, 0.99024, 1.2346, 1.8825");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.033968, 0.047416, 0.083969, 0.18189, 0.44353, 1.1419, 3.0073", \
                        "0.033972, 0.047422, 0.083876, 0.18193, 0.44344, 1.1419, 3.0074", \
                        "0.034099, 0.047490, 0.083962, 0.18195, 0.44335, 1.1421, 3.0074", \
                        "0.035244, 0.048624, 0.084725, 0.18207, 0.44349, 1.1421, 3.0073", \
                        "0.036877, 0.049699, 0.085433, 0.18319, 0.44412, 1.1420, 3.0073", \
                        "0.041827, 0.053473, 0.087207, 0.18345, 0.44501, 1.1428, 3.0074", \
                        "0.056284, 0.065967, 0.094740, 0.18541, 0.44533, 1.1441, 3.0080");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023975, 0.030300, 0.046606, 0.090240, 0.21123, 0.53999, 1.4195", \
                        "0.024032, 0.030260, 0.046579, 0.090237, 0.21123, 0.54008, 1.4190", \
                        "0.024026, 0.030310, 0.046569, 0.090233, 0.21125, 0.54007, 1.4195", \
                        "0.024126, 0.030412, 0.046640, 0.090249, 0.21121, 0.54008, 1.4192", \
                        "0.025015, 0.031098, 0.047080, 0.090399, 0.21128, 0.54007, 1.4192", \
                        "0.032877, 0.038716, 0.053979, 0.095474, 0.21301, 0.54011, 1.4192", \
                        "0.048786, 0.055202, 0.069727, 0.10765, 0.21939, 0.54269, 1.4196");
                }
            }
        }
    }
}
