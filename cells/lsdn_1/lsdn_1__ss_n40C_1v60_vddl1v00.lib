/* gatelabs standard cells at ss_n40C_1v60_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_n40C_1v60_vddl1v00") {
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
    operating_conditions ("ss_n40C_1v60_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_n40C_1v60_vddl1v00";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.0020305;
        leakage_power () {
            value : 0.0020002;
            when : "!A";
        }
        leakage_power () {
            value : 0.0020609;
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
            capacitance : 0.0016785;
            rise_capacitance : 0.0017257;
            fall_capacitance : 0.0016313;
            max_transition : 0.010000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.00050000;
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
                    values ("4.6360, 6.1363, 10.133, 20.822, 49.403, 125.75, 329.64", \
                        "4.6262, 6.1349, 10.141, 20.832, 49.412, 125.76, 329.65", \
                        "4.6121, 6.1315, 10.152, 20.851, 49.431, 125.78, 329.66", \
                        "4.6146, 6.1405, 10.176, 20.890, 49.471, 125.81, 329.70", \
                        "4.6488, 6.1779, 10.223, 20.955, 49.547, 125.89, 329.77", \
                        "4.7289, 6.2575, 10.308, 21.054, 49.665, 126.01, 329.89", \
                        "4.8889, 6.4159, 10.465, 21.219, 49.847, 126.21, 330.09");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("11.309, 11.576, 12.075, 12.869, 14.068, 16.212, 21.522", \
                        "11.210, 11.477, 11.976, 12.771, 13.970, 16.114, 21.425", \
                        "11.101, 11.368, 11.865, 12.659, 13.858, 16.003, 21.313", \
                        "11.035, 11.301, 11.796, 12.589, 13.789, 15.933, 21.244", \
                        "11.073, 11.337, 11.831, 12.624, 13.822, 15.966, 21.277", \
                        "11.290, 11.555, 12.049, 12.844, 14.043, 16.187, 21.498", \
                        "11.902, 12.166, 12.663, 13.452, 14.646, 16.796, 22.107");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("5.6918, 7.9603, 14.018, 30.195, 73.391, 188.74, 496.77", \
                        "5.6918, 7.9602, 14.018, 30.195, 73.390, 188.74, 496.77", \
                        "5.6918, 7.9602, 14.018, 30.194, 73.391, 188.74, 496.77", \
                        "5.6918, 7.9603, 14.018, 30.194, 73.389, 188.74, 496.77", \
                        "5.6918, 7.9602, 14.018, 30.195, 73.391, 188.74, 496.77", \
                        "5.6918, 7.9603, 14.018, 30.194, 73.389, 188.74, 496.77", \
                        "5.6916, 7.9602, 14.018, 30.194, 73.392, 188.74, 496.77");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.6220, 1.7261, 1.9137, 2.2334, 2.9130, 5.1806, 12.502", \
                        "1.6222, 1.7262, 1.9142, 2.2344, 2.9135, 5.1800, 12.502", \
                        "1.6223, 1.7262, 1.9153, 2.2355, 2.9138, 5.1807, 12.502", \
                        "1.6224, 1.7268, 1.9161, 2.2365, 2.9146, 5.1807, 12.502", \
                        "1.6227, 1.7270, 1.9169, 2.2365, 2.9146, 5.1808, 12.502", \
                        "1.6229, 1.7275, 1.9172, 2.2370, 2.9149, 5.1811, 12.502", \
                        "1.6236, 1.7281, 1.9169, 2.2376, 2.9155, 5.1818, 12.502");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0014467, 0.0016258, 0.0029695, 0.0059054, 0.013884, 0.035113, 0.089972", \
                        "0.0014410, 0.0016308, 0.0029702, 0.0059108, 0.013884, 0.035114, 0.090026", \
                        "0.0014311, 0.0016422, 0.0029689, 0.0059190, 0.013886, 0.035114, 0.090147", \
                        "0.0014204, 0.0016716, 0.0029664, 0.0059312, 0.013879, 0.035115, 0.090398", \
                        "0.0014090, 0.0017385, 0.0029604, 0.0059394, 0.013897, 0.035108, 0.090852", \
                        "0.0013972, 0.0018109, 0.0029496, 0.0059362, 0.013892, 0.035121, 0.091433", \
                        "0.0013835, 0.0018074, 0.0024670, 0.0059250, 0.011622, 0.035111, 0.091774");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0034946, 0.0030760, 0.0020061, -0.00079308, -0.0086483, -0.029887, -0.086591", \
                        "0.0034989, 0.0030891, 0.0020175, -0.00081706, -0.0086910, -0.029929, -0.086632", \
                        "0.0034858, 0.0030908, 0.0020246, -0.00084965, -0.0087451, -0.029981, -0.086682", \
                        "0.0034819, 0.0030877, 0.0020215, -0.00087427, -0.0087912, -0.030026, -0.086728", \
                        "0.0035186, 0.0031217, 0.0020462, -0.00088329, -0.0088236, -0.030057, -0.086755", \
                        "0.0035789, 0.0031725, 0.0020742, -0.00089312, -0.0088450, -0.030081, -0.086781", \
                        "0.0035757, 0.0031682, 0.0020623, -0.00091046, -0.0088634, -0.030100, -0.086800");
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
                    values ("4.6360, 6.1363, 10.133, 20.822, 49.403, 125.75, 329.64", \
                        "4.6262, 6.1349, 10.141, 20.832, 49.412, 125.76, 329.65", \
                        "4.6121, 6.1315, 10.152, 20.851, 49.431, 125.78, 329.66", \
                        "4.6146, 6.1405, 10.176, 20.890, 49.471, 125.81, 329.70", \
                        "4.6488, 6.1779, 10.223, 20.955, 49.547, 125.89, 329.77", \
                        "4.7289, 6.2575, 10.308, 21.054, 49.665, 126.01, 329.89", \
                        "4.8889, 6.4159, 10.465, 21.219, 49.847, 126.21, 330.09");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("11.309, 11.576, 12.075, 12.869, 14.068, 16.212, 21.522", \
                        "11.210, 11.477, 11.976, 12.771, 13.970, 16.114, 21.425", \
                        "11.101, 11.368, 11.865, 12.659, 13.858, 16.003, 21.313", \
                        "11.035, 11.301, 11.796, 12.589, 13.789, 15.933, 21.244", \
                        "11.073, 11.337, 11.831, 12.624, 13.822, 15.966, 21.277", \
                        "11.290, 11.555, 12.049, 12.844, 14.043, 16.187, 21.498", \
                        "11.902, 12.166, 12.663, 13.452, 14.646, 16.796, 22.107");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("5.6918, 7.9603, 14.018, 30.195, 73.391, 188.74, 496.77", \
                        "5.6918, 7.9602, 14.018, 30.195, 73.390, 188.74, 496.77", \
                        "5.6918, 7.9602, 14.018, 30.194, 73.391, 188.74, 496.77", \
                        "5.6918, 7.9603, 14.018, 30.194, 73.389, 188.74, 496.77", \
                        "5.6918, 7.9602, 14.018, 30.195, 73.391, 188.74, 496.77", \
                        "5.6918, 7.9603, 14.018, 30.194, 73.389, 188.74, 496.77", \
                        "5.6916, 7.9602, 14.018, 30.194, 73.392, 188.74, 496.77");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.6220, 1.7261, 1.9137, 2.2334, 2.9130, 5.1806, 12.502", \
                        "1.6222, 1.7262, 1.9142, 2.2344, 2.9135, 5.1800, 12.502", \
                        "1.6223, 1.7262, 1.9153, 2.2355, 2.9138, 5.1807, 12.502", \
                        "1.6224, 1.7268, 1.9161, 2.2365, 2.9146, 5.1807, 12.502", \
                        "1.6227, 1.7270, 1.9169, 2.2365, 2.9146, 5.1808, 12.502", \
                        "1.6229, 1.7275, 1.9172, 2.2370, 2.9149, 5.1811, 12.502", \
                        "1.6236, 1.7281, 1.9169, 2.2376, 2.9155, 5.1818, 12.502");
                }
            }
        }
    }
}
