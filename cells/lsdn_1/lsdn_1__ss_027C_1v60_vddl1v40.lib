/* gatelabs standard cells at ss_027C_1v60_vddl1v40: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ss_027C_1v60_vddl1v40") {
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
    operating_conditions ("ss_027C_1v60_vddl1v40") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.6000;
    }
    default_operating_conditions : "ss_027C_1v60_vddl1v40";
    voltage_map ("VPWR", 1.6000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6000);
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
        cell_leakage_power : 0.0040667;
        leakage_power () {
            value : 0.0039781;
            when : "!A";
        }
        leakage_power () {
            value : 0.0041553;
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
            capacitance : 0.0018990;
            rise_capacitance : 0.0018992;
            fall_capacitance : 0.0018988;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.053810;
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
                    values ("0.11155, 0.12883, 0.17325, 0.28978, 0.59977, 1.4274, 3.6375", \
                        "0.11736, 0.13459, 0.17918, 0.29580, 0.60580, 1.4334, 3.6434", \
                        "0.13065, 0.14797, 0.19258, 0.30945, 0.61960, 1.4472, 3.6572", \
                        "0.16190, 0.17912, 0.22379, 0.34098, 0.65147, 1.4792, 3.6892", \
                        "0.22184, 0.23918, 0.28396, 0.40124, 0.71205, 1.5401, 3.7502", \
                        "0.31903, 0.33665, 0.38176, 0.49973, 0.81092, 1.6391, 3.8493", \
                        "0.47223, 0.49090, 0.53678, 0.65463, 0.96651, 1.7954, 4.0056");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15737, 0.16865, 0.19493, 0.25796, 0.42060, 0.85362, 2.0099", \
                        "0.16462, 0.17590, 0.20221, 0.26526, 0.42790, 0.86088, 2.0171", \
                        "0.18236, 0.19365, 0.21998, 0.28306, 0.44569, 0.87871, 2.0349", \
                        "0.22500, 0.23625, 0.26262, 0.32579, 0.48848, 0.92152, 2.0777", \
                        "0.32542, 0.33665, 0.36308, 0.42643, 0.58930, 1.0224, 2.1786", \
                        "0.55660, 0.56801, 0.59471, 0.65834, 0.82136, 1.2546, 2.4109", \
                        "1.0272, 1.0405, 1.0702, 1.1369, 1.3017, 1.7347, 2.8908");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058387, 0.080123, 0.13878, 0.29621, 0.71710, 1.8411, 4.8426", \
                        "0.058386, 0.080092, 0.13871, 0.29615, 0.71710, 1.8411, 4.8426", \
                        "0.058440, 0.080147, 0.13878, 0.29616, 0.71712, 1.8411, 4.8425", \
                        "0.058473, 0.080178, 0.13874, 0.29612, 0.71712, 1.8411, 4.8424", \
                        "0.060016, 0.081250, 0.13933, 0.29622, 0.71703, 1.8411, 4.8426", \
                        "0.062939, 0.083713, 0.14112, 0.29781, 0.71752, 1.8410, 4.8425", \
                        "0.070651, 0.089911, 0.14469, 0.29931, 0.71963, 1.8421, 4.8426");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040810, 0.051662, 0.080100, 0.15730, 0.37056, 0.94615, 2.4843", \
                        "0.040808, 0.051667, 0.080098, 0.15730, 0.37057, 0.94631, 2.4844", \
                        "0.040815, 0.051665, 0.080054, 0.15732, 0.37052, 0.94617, 2.4845", \
                        "0.040865, 0.051722, 0.080102, 0.15731, 0.37050, 0.94634, 2.4842", \
                        "0.041024, 0.051795, 0.080212, 0.15733, 0.37056, 0.94633, 2.4842", \
                        "0.042824, 0.053212, 0.081021, 0.15761, 0.37058, 0.94631, 2.4844", \
                        "0.054577, 0.064554, 0.090809, 0.16426, 0.37304, 0.94642, 2.4844");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0039042, 0.0047599, 0.0069869, 0.012836, 0.028420, 0.070020, 0.18048", \
                        "0.0038680, 0.0047247, 0.0069561, 0.012811, 0.028396, 0.069994, 0.18046", \
                        "0.0037920, 0.0046454, 0.0068799, 0.012751, 0.028344, 0.069943, 0.18041", \
                        "0.0036663, 0.0045156, 0.0067521, 0.012639, 0.028252, 0.069858, 0.18034", \
                        "0.0035259, 0.0043712, 0.0066057, 0.012496, 0.028130, 0.069752, 0.18026", \
                        "0.0034056, 0.0042467, 0.0064727, 0.012366, 0.028008, 0.069652, 0.18025", \
                        "0.0033125, 0.0041508, 0.0063688, 0.012256, 0.027900, 0.069566, 0.18034");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0070890, 0.0063155, 0.0041812, -0.0016284, -0.017209, -0.058827, -0.16996", \
                        "0.0070348, 0.0062627, 0.0041307, -0.0016773, -0.017259, -0.058877, -0.17001", \
                        "0.0069600, 0.0061881, 0.0040585, -0.0017458, -0.017327, -0.058947, -0.17008", \
                        "0.0068754, 0.0061003, 0.0039738, -0.0018227, -0.017396, -0.059016, -0.17015", \
                        "0.0067806, 0.0060023, 0.0038786, -0.0019011, -0.017457, -0.059068, -0.17020", \
                        "0.0066787, 0.0058959, 0.0037727, -0.0019901, -0.017516, -0.059111, -0.17024", \
                        "0.0065937, 0.0058071, 0.0036778, -0.0020807, -0.017589, -0.059158, -0.17027");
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
                    values ("0.11155, 0.12883, 0.17325, 0.28978, 0.59977, 1.4274, 3.6375", \
                        "0.11736, 0.13459, 0.17918, 0.29580, 0.60580, 1.4334, 3.6434", \
                        "0.13065, 0.14797, 0.19258, 0.30945, 0.61960, 1.4472, 3.6572", \
                        "0.16190, 0.17912, 0.22379, 0.34098, 0.65147, 1.4792, 3.6892", \
                        "0.22184, 0.23918, 0.28396, 0.40124, 0.71205, 1.5401, 3.7502", \
                        "0.31903, 0.33665, 0.38176, 0.49973, 0.81092, 1.6391, 3.8493", \
                        "0.47223, 0.49090, 0.53678, 0.65463, 0.96651, 1.7954, 4.0056");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15737, 0.16865, 0.19493, 0.25796, 0.42060, 0.85362, 2.0099", \
                        "0.16462, 0.17590, 0.20221, 0.26526, 0.42790, 0.86088, 2.0171", \
                        "0.18236, 0.19365, 0.21998, 0.28306, 0.44569, 0.87871, 2.0349", \
                        "0.22500, 0.23625, 0.26262, 0.32579, 0.48848, 0.92152, 2.0777", \
                        "0.32542, 0.33665, 0.36308, 0.42643, 0.58930, 1.0224, 2.1786", \
                        "0.55660, 0.56801, 0.59471, 0.65834, 0.82136, 1.2546, 2.4109", \
                        "1.0272, 1.0405, 1.0702, 1.1369, 1.3017, 1.7347, 2.8908");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.058387, 0.080123, 0.13878, 0.29621, 0.71710, 1.8411, 4.8426", \
                        "0.058386, 0.080092, 0.13871, 0.29615, 0.71710, 1.8411, 4.8426", \
                        "0.058440, 0.080147, 0.13878, 0.29616, 0.71712, 1.8411, 4.8425", \
                        "0.058473, 0.080178, 0.13874, 0.29612, 0.71712, 1.8411, 4.8424", \
                        "0.060016, 0.081250, 0.13933, 0.29622, 0.71703, 1.8411, 4.8426", \
                        "0.062939, 0.083713, 0.14112, 0.29781, 0.71752, 1.8410, 4.8425", \
                        "0.070651, 0.089911, 0.14469, 0.29931, 0.71963, 1.8421, 4.8426");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.040810, 0.051662, 0.080100, 0.15730, 0.37056, 0.94615, 2.4843", \
                        "0.040808, 0.051667, 0.080098, 0.15730, 0.37057, 0.94631, 2.4844", \
                        "0.040815, 0.051665, 0.080054, 0.15732, 0.37052, 0.94617, 2.4845", \
                        "0.040865, 0.051722, 0.080102, 0.15731, 0.37050, 0.94634, 2.4842", \
                        "0.041024, 0.051795, 0.080212, 0.15733, 0.37056, 0.94633, 2.4842", \
                        "0.042824, 0.053212, 0.081021, 0.15761, 0.37058, 0.94631, 2.4844", \
                        "0.054577, 0.064554, 0.090809, 0.16426, 0.37304, 0.94642, 2.4844");
                }
            }
        }
    }
}
