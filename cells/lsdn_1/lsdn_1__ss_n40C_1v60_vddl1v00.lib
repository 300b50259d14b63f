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
            value : 0.0020001;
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
            capacitance : 0.0016411;
            rise_capacitance : 0.0017284;
            fall_capacitance : 0.0015539;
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
                    values ("4.3518, 5.8623, 9.8677, 20.550, 49.087, 125.31, 328.85", \
                        "4.3633, 5.8802, 9.8882, 20.567, 49.100, 125.32, 328.85", \
                        "4.3668, 5.8953, 9.9174, 20.599, 49.125, 125.34, 328.87", \
                        "4.3726, 5.9101, 9.9516, 20.650, 49.175, 125.38, 328.91", \
                        "4.4057, 5.9449, 10.002, 20.726, 49.265, 125.46, 328.99", \
                        "4.4839, 6.0222, 10.082, 20.826, 49.396, 125.60, 329.12", \
                        "4.6430, 6.1780, 10.236, 20.989, 49.581, 125.81, 329.33");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("12.733, 13.037, 13.589, 14.451, 15.716, 17.888, 23.179", \
                        "12.583, 12.888, 13.441, 14.303, 15.568, 17.742, 23.033", \
                        "12.402, 12.708, 13.261, 14.123, 15.388, 17.562, 22.853", \
                        "12.281, 12.585, 13.137, 13.997, 15.262, 17.436, 22.728", \
                        "12.282, 12.586, 13.136, 13.995, 15.258, 17.433, 22.724", \
                        "12.476, 12.779, 13.331, 14.190, 15.452, 17.626, 22.917", \
                        "13.072, 13.374, 13.924, 14.778, 16.042, 18.213, 23.510");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("5.0897, 7.3550, 13.404, 29.558, 72.692, 187.88, 495.46", \
                        "5.0897, 7.3551, 13.404, 29.558, 72.694, 187.88, 495.46", \
                        "5.0897, 7.3551, 13.404, 29.558, 72.692, 187.88, 495.46", \
                        "5.0896, 7.3550, 13.404, 29.558, 72.692, 187.88, 495.46", \
                        "5.0897, 7.3550, 13.404, 29.558, 72.695, 187.88, 495.46", \
                        "5.0896, 7.3550, 13.404, 29.558, 72.692, 187.88, 495.46", \
                        "5.0898, 7.3550, 13.404, 29.558, 72.694, 187.88, 495.46");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.7961, 1.9181, 2.1299, 2.4635, 3.1287, 5.3107, 12.554", \
                        "1.7947, 1.9159, 2.1286, 2.4675, 3.1295, 5.3110, 12.554", \
                        "1.7962, 1.9189, 2.1279, 2.4654, 3.1305, 5.3115, 12.554", \
                        "1.7966, 1.9178, 2.1290, 2.4642, 3.1317, 5.3119, 12.554", \
                        "1.7903, 1.9130, 2.1254, 2.4652, 3.1323, 5.3121, 12.554", \
                        "1.7905, 1.9133, 2.1259, 2.4654, 3.1326, 5.3123, 12.554", \
                        "1.7909, 1.9133, 2.1264, 2.4659, 3.1334, 5.3126, 12.554");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0015531, 0.0018261, 0.0030883, 0.0060243, 0.013954, 0.035228, 0.090176", \
                        "0.0015547, 0.0018355, 0.0031036, 0.0060631, 0.013999, 0.035228, 0.090229", \
                        "0.0015330, 0.0018507, 0.0030494, 0.0059921, 0.014294, 0.035229, 0.090344", \
                        "0.0015393, 0.0018736, 0.0030882, 0.0061598, 0.014007, 0.035232, 0.090585", \
                        "0.0015252, 0.0019142, 0.0030807, 0.0060651, 0.014014, 0.034870, 0.091019", \
                        "0.0015144, 0.0019339, 0.0030912, 0.0060591, 0.014016, 0.035342, 0.091573", \
                        "0.0014952, 0.0019172, 0.0026879, 0.0060444, 0.011887, 0.035297, 0.091985");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0039871, 0.0035846, 0.0025444, -0.00040582, -0.0084200, -0.029609, -0.086325", \
                        "0.0039576, 0.0035526, 0.0024587, -0.00048346, -0.0084738, -0.029686, -0.086175", \
                        "0.0039888, 0.0035928, 0.0026325, -0.00073020, -0.0085808, -0.029769, -0.086477", \
                        "0.0038173, 0.0035252, 0.0022576, -0.00091114, -0.0086103, -0.029815, -0.086598", \
                        "0.0035436, 0.0031496, 0.0020598, -0.00078968, -0.0086231, -0.029890, -0.086623", \
                        "0.0036461, 0.0032506, 0.0021864, -0.00074246, -0.0086827, -0.029918, -0.086627", \
                        "0.0037108, 0.0033037, 0.0022095, -0.00075343, -0.0087078, -0.029952, -0.086653");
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
                    values ("4.3518, 5.8623, 9.8677, 20.550, 49.087, 125.31, 328.85", \
                        "4.3633, 5.8802, 9.8882, 20.567, 49.100, 125.32, 328.85", \
                        "4.3668, 5.8953, 9.9174, 20.599, 49.125, 125.34, 328.87", \
                        "4.3726, 5.9101, 9.9516, 20.650, 49.175, 125.38, 328.91", \
                        "4.4057, 5.9449, 10.002, 20.726, 49.265, 125.46, 328.99", \
                        "4.4839, 6.0222, 10.082, 20.826, 49.396, 125.60, 329.12", \
                        "4.6430, 6.1780, 10.236, 20.989, 49.581, 125.81, 329.33");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("12.733, 13.037, 13.589, 14.451, 15.716, 17.888, 23.179", \
                        "12.583, 12.888, 13.441, 14.303, 15.568, 17.742, 23.033", \
                        "12.402, 12.708, 13.261, 14.123, 15.388, 17.562, 22.853", \
                        "12.281, 12.585, 13.137, 13.997, 15.262, 17.436, 22.728", \
                        "12.282, 12.586, 13.136, 13.995, 15.258, 17.433, 22.724", \
                        "12.476, 12.779, 13.331, 14.190, 15.452, 17.626, 22.917", \
                        "13.072, 13.374, 13.924, 14.778, 16.042, 18.213, 23.510");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("5.0897, 7.3550, 13.404, 29.558, 72.692, 187.88, 495.46", \
                        "5.0897, 7.3551, 13.404, 29.558, 72.694, 187.88, 495.46", \
                        "5.0897, 7.3551, 13.404, 29.558, 72.692, 187.88, 495.46", \
                        "5.0896, 7.3550, 13.404, 29.558, 72.692, 187.88, 495.46", \
                        "5.0897, 7.3550, 13.404, 29.558, 72.695, 187.88, 495.46", \
                        "5.0896, 7.3550, 13.404, 29.558, 72.692, 187.88, 495.46", \
                        "5.0898, 7.3550, 13.404, 29.558, 72.694, 187.88, 495.46");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.7961, 1.9181, 2.1299, 2.4635, 3.1287, 5.3107, 12.554", \
                        "1.7947, 1.9159, 2.1286, 2.4675, 3.1295, 5.3110, 12.554", \
                        "1.7962, 1.9189, 2.1279, 2.4654, 3.1305, 5.3115, 12.554", \
                        "1.7966, 1.9178, 2.1290, 2.4642, 3.1317, 5.3119, 12.554", \
                        "1.7903, 1.9130, 2.1254, 2.4652, 3.1323, 5.3121, 12.554", \
                        "1.7905, 1.9133, 2.1259, 2.4654, 3.1326, 5.3123, 12.554", \
                        "1.7909, 1.9133, 2.1264, 2.4659, 3.1334, 5.3126, 12.554");
                }
            }
        }
    }
}
