/* gatelabs standard cells at ff_n40C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsiso_1__ff_n40C_1v95_vddl1v00") {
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
    operating_conditions ("ff_n40C_1v95_vddl1v00") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_n40C_1v95_vddl1v00";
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
    cell ("gatelabs__lsiso_1") {
        area : 47.546;
        cell_leakage_power : 0.032228;
        leakage_power () {
            value : 0.034262;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.034262;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.029321;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.031066;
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
            capacitance : 0.0044121;
            rise_capacitance : 0.0044149;
            fall_capacitance : 0.0044092;
            max_transition : 1.5000;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : true;
            capacitance : 0.0022051;
            rise_capacitance : 0.0022013;
            fall_capacitance : 0.0022089;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.072536;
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
                    values ("0.18154, 0.19832, 0.23242, 0.31660, 0.54309, 1.1464, 2.7533", \
                        "0.18918, 0.20596, 0.24004, 0.32425, 0.55077, 1.1541, 2.7610", \
                        "0.20767, 0.22445, 0.25852, 0.34268, 0.56912, 1.1725, 2.7794", \
                        "0.25279, 0.26952, 0.30355, 0.38766, 0.61399, 1.2173, 2.8243", \
                        "0.36451, 0.38115, 0.41504, 0.49894, 0.72485, 1.3280, 2.9353", \
                        "0.64075, 0.65716, 0.69064, 0.77399, 0.99897, 1.6015, 3.2091", \
                        "1.2873, 1.3030, 1.3359, 1.4184, 1.6420, 2.2430, 3.8498");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.6837, 1.6893, 1.7013, 1.7246, 1.7700, 1.8706, 2.1281", \
                        "1.6871, 1.6928, 1.7048, 1.7281, 1.7736, 1.8741, 2.1319", \
                        "1.6989, 1.7045, 1.7166, 1.7399, 1.7854, 1.8859, 2.1437", \
                        "1.7365, 1.7423, 1.7542, 1.7774, 1.8228, 1.9234, 2.1810", \
                        "1.8403, 1.8460, 1.8579, 1.8809, 1.9261, 2.0261, 2.2838", \
                        "2.0944, 2.1001, 2.1120, 2.1352, 2.1805, 2.2805, 2.5373", \
                        "2.6940, 2.6996, 2.7117, 2.7349, 2.7803, 2.8809, 3.1381");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081661, 0.091922, 0.12288, 0.22983, 0.54361, 1.3849, 3.6313", \
                        "0.081589, 0.091798, 0.12285, 0.22985, 0.54374, 1.3848, 3.6313", \
                        "0.081468, 0.091714, 0.12278, 0.22976, 0.54359, 1.3849, 3.6313", \
                        "0.081264, 0.091599, 0.12262, 0.22967, 0.54364, 1.3848, 3.6313", \
                        "0.080885, 0.091106, 0.12244, 0.22985, 0.54378, 1.3848, 3.6313", \
                        "0.080023, 0.090521, 0.12219, 0.22968, 0.54386, 1.3849, 3.6314", \
                        "0.079236, 0.089260, 0.12178, 0.22979, 0.54406, 1.3851, 3.6312");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025134, 0.028598, 0.036483, 0.054024, 0.097139, 0.21588, 0.55021", \
                        "0.025144, 0.028615, 0.036491, 0.054062, 0.097176, 0.21589, 0.55020", \
                        "0.025172, 0.028654, 0.036466, 0.054059, 0.097159, 0.21587, 0.55022", \
                        "0.025192, 0.028668, 0.036542, 0.054107, 0.097166, 0.21589, 0.55019", \
                        "0.025217, 0.028709, 0.036560, 0.054094, 0.097212, 0.21587, 0.55018", \
                        "0.025238, 0.028720, 0.036572, 0.054133, 0.097202, 0.21591, 0.55018", \
                        "0.025262, 0.028737, 0.036598, 0.054149, 0.097211, 0.21588, 0.55019");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.046203, 0.047659, 0.051768, 0.063077, 0.093568, 0.17464, 0.39001", \
                        "0.046062, 0.047525, 0.051635, 0.062951, 0.093437, 0.17450, 0.38987", \
                        "0.046015, 0.047472, 0.051587, 0.062894, 0.093378, 0.17443, 0.38979", \
                        "0.046616, 0.048079, 0.052189, 0.063487, 0.093950, 0.17500, 0.39038", \
                        "0.050003, 0.051466, 0.055590, 0.066863, 0.097261, 0.17829, 0.39372", \
                        "0.062588, 0.064040, 0.068127, 0.079322, 0.10959, 0.19057, 0.40607", \
                        "0.094278, 0.095724, 0.099795, 0.11088, 0.14093, 0.22167, 0.43711");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.11918, 0.11767, 0.11365, 0.10272, 0.072897, -0.0076702, -0.22324", \
                        "0.11845, 0.11694, 0.11293, 0.10200, 0.072175, -0.0084005, -0.22397", \
                        "0.11728, 0.11578, 0.11177, 0.10084, 0.071019, -0.0095640, -0.22503", \
                        "0.11592, 0.11442, 0.11039, 0.099448, 0.069596, -0.010960, -0.22647", \
                        "0.11471, 0.11321, 0.10917, 0.098215, 0.068374, -0.012227, -0.22777", \
                        "0.11371, 0.11220, 0.10816, 0.097203, 0.067358, -0.013223, -0.22880", \
                        "0.11282, 0.11132, 0.10729, 0.096339, 0.066495, -0.014035, -0.22950");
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
                    values ("0.18154, 0.19832, 0.23242, 0.31660, 0.54309, 1.1464, 2.7533", \
                        "0.18918, 0.20596, 0.24004, 0.32425, 0.55077, 1.1541, 2.7610", \
                        "0.20767, 0.22445, 0.25852, 0.34268, 0.56912, 1.1725, 2.7794", \
                        "0.25279, 0.26952, 0.30355, 0.38766, 0.61399, 1.2173, 2.8243", \
                        "0.36451, 0.38115, 0.41504, 0.49894, 0.72485, 1.3280, 2.9353", \
                        "0.64075, 0.65716, 0.69064, 0.77399, 0.99897, 1.6015, 3.2091", \
                        "1.2873, 1.3030, 1.3359, 1.4184, 1.6420, 2.2430, 3.8498");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("1.6837, 1.6893, 1.7013, 1.7246, 1.7700, 1.8706, 2.1281", \
                        "1.6871, 1.6928, 1.7048, 1.7281, 1.7736, 1.8741, 2.1319", \
                        "1.6989, 1.7045, 1.7166, 1.7399, 1.7854, 1.8859, 2.1437", \
                        "1.7365, 1.7423, 1.7542, 1.7774, 1.8228, 1.9234, 2.1810", \
                        "1.8403, 1.8460, 1.8579, 1.8809, 1.9261, 2.0261, 2.2838", \
                        "2.0944, 2.1001, 2.1120, 2.1352, 2.1805, 2.2805, 2.5373", \
                        "2.6940, 2.6996, 2.7117, 2.7349, 2.7803, 2.8809, 3.1381");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.081661, 0.091922, 0.12288, 0.22983, 0.54361, 1.3849, 3.6313", \
                        "0.081589, 0.091798, 0.12285, 0.22985, 0.54374, 1.3848, 3.6313", \
                        "0.081468, 0.091714, 0.12278, 0.22976, 0.54359, 1.3849, 3.6313", \
                        "0.081264, 0.091599, 0.12262, 0.22967, 0.54364, 1.3848, 3.6313", \
                        "0.080885, 0.091106, 0.12244, 0.22985, 0.54378, 1.3848, 3.6313", \
                        "0.080023, 0.090521, 0.12219, 0.22968, 0.54386, 1.3849, 3.6314", \
                        "0.079236, 0.089260, 0.12178, 0.22979, 0.54406, 1.3851, 3.6312");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025134, 0.028598, 0.036483, 0.054024, 0.097139, 0.21588, 0.55021", \
                        "0.025144, 0.028615, 0.036491, 0.054062, 0.097176, 0.21589, 0.55020", \
                        "0.025172, 0.028654, 0.036466, 0.054059, 0.097159, 0.21587, 0.55022", \
                        "0.025192, 0.028668, 0.036542, 0.054107, 0.097166, 0.21589, 0.55019", \
                        "0.025217, 0.028709, 0.036560, 0.054094, 0.097212, 0.21587, 0.55018", \
                        "0.025238, 0.028720, 0.036572, 0.054133, 0.097202, 0.21591, 0.55018", \
                        "0.025262, 0.028737, 0.036598, 0.054149, 0.097211, 0.21588, 0.55019");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057016, 0.069563, 0.10244, 0.18808, 0.41416, 1.0158, 2.6215", \
                        "0.061327, 0.073716, 0.10643, 0.19242, 0.41900, 1.0211, 2.6270", \
                        "0.072167, 0.084434, 0.11678, 0.20248, 0.42939, 1.0321, 2.6384", \
                        "0.095305, 0.10847, 0.14084, 0.22616, 0.45280, 1.0559, 2.6627", \
                        "0.13486, 0.15237, 0.19227, 0.28150, 0.50806, 1.1110, 2.7184", \
                        "0.20381, 0.22881, 0.28449, 0.39823, 0.63689, 1.2401, 2.8476", \
                        "0.34428, 0.37733, 0.45273, 0.60960, 0.91256, 1.5399, 3.1476");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012275, 0.014495, 0.020100, 0.034213, 0.070778, 0.16758, 0.42556", \
                        "0.016667, 0.018984, 0.024376, 0.038406, 0.074960, 0.17175, 0.42974", \
                        "0.022315, 0.025759, 0.033312, 0.048402, 0.084807, 0.18154, 0.43950", \
                        "0.026972, 0.032146, 0.043632, 0.066413, 0.10798, 0.20437, 0.46215", \
                        "0.024956, 0.032812, 0.050317, 0.085215, 0.14840, 0.25784, 0.51482", \
                        "0.0014957, 0.013393, 0.039991, 0.093281, 0.19015, 0.35556, 0.63787", \
                        "-0.080856, -0.062760, -0.022223, 0.059009, 0.20696, 0.46017, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049451, 0.066073, 0.11040, 0.22856, 0.54371, 1.3848, 3.6313", \
                        "0.049392, 0.066022, 0.11031, 0.22868, 0.54356, 1.3848, 3.6313", \
                        "0.049605, 0.066096, 0.11035, 0.22863, 0.54364, 1.3848, 3.6313", \
                        "0.055636, 0.070406, 0.11186, 0.22872, 0.54364, 1.3850, 3.6313", \
                        "0.076299, 0.091086, 0.12829, 0.23466, 0.54374, 1.3850, 3.6312", \
                        "0.11584, 0.13336, 0.17568, 0.27689, 0.55705, 1.3848, 3.6314", \
                        "0.17904, 0.20130, 0.25631, 0.37909, 0.65186, 1.4089, 3.6313");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091069, 0.011734, 0.018563, 0.036303, 0.083650, 0.21039, 0.54894", \
                        "0.011112, 0.013122, 0.019019, 0.036246, 0.083657, 0.21040, 0.54891", \
                        "0.017291, 0.019699, 0.025115, 0.039044, 0.083635, 0.21040, 0.54891", \
                        "0.027731, 0.031355, 0.039322, 0.055160, 0.091316, 0.21041, 0.54903", \
                        "0.045681, 0.051278, 0.063450, 0.087259, 0.13020, 0.22673, 0.54909", \
                        "0.077912, 0.086569, 0.10519, 0.14116, 0.20568, 0.31564, 0.57934", \
                        "0.13847, 0.15248, 0.18134, 0.23594, 0.33218, 0.49794, 0.77570");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011828, 0.013506, 0.017908, 0.029405, 0.059771, 0.14055, 0.35575", \
                        "0.011636, 0.013290, 0.017675, 0.029211, 0.059659, 0.14051, 0.35574", \
                        "0.011515, 0.013135, 0.017480, 0.028969, 0.059471, 0.14041, 0.35570", \
                        "0.011427, 0.013050, 0.017353, 0.028787, 0.059235, 0.14023, 0.35562", \
                        "0.011399, 0.013006, 0.017282, 0.028670, 0.059041, 0.13999, 0.35547", \
                        "0.011942, 0.013459, 0.017604, 0.028838, 0.059049, 0.13986, 0.35531", \
                        "0.014602, 0.015894, 0.019655, 0.030379, 0.059996, 0.14030, 0.35544");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.00028947, -0.0012840, -0.0055143, -0.016832, -0.047051, -0.12777, -0.34334", \
                        "0.00015221, -0.0014287, -0.0056316, -0.016925, -0.047136, -0.12785, -0.34342", \
                        "-0.000029916, -0.0015832, -0.0057626, -0.017018, -0.047200, -0.12790, -0.34341", \
                        "-0.00016570, -0.0017245, -0.0058892, -0.017123, -0.047260, -0.12793, -0.34349", \
                        "-0.000027486, -0.0016292, -0.0058733, -0.017144, -0.047291, -0.12795, -0.34349", \
                        "0.00099097, -0.00070169, -0.0051370, -0.016693, -0.047074, -0.12785, -0.34345", \
                        "0.0042143, 0.0023877, -0.0023505, -0.014504, -0.045693, -0.12712, -0.34308");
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
                    values ("0.057016, 0.069563, 0.10244, 0.18808, 0.41416, 1.0158, 2.6215", \
                        "0.061327, 0.073716, 0.10643, 0.19242, 0.41900, 1.0211, 2.6270", \
                        "0.072167, 0.084434, 0.11678, 0.20248, 0.42939, 1.0321, 2.6384", \
                        "0.095305, 0.10847, 0.14084, 0.22616, 0.45280, 1.0559, 2.6627", \
                        "0.13486, 0.15237, 0.19227, 0.28150, 0.50806, 1.1110, 2.7184", \
                        "0.20381, 0.22881, 0.28449, 0.39823, 0.63689, 1.2401, 2.8476", \
                        "0.34428, 0.37733, 0.45273, 0.60960, 0.91256, 1.5399, 3.1476");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012275, 0.014495, 0.020100, 0.034213, 0.070778, 0.16758, 0.42556", \
                        "0.016667, 0.018984, 0.024376, 0.038406, 0.074960, 0.17175, 0.42974", \
                        "0.022315, 0.025759, 0.033312, 0.048402, 0.084807, 0.18154, 0.43950", \
                        "0.026972, 0.032146, 0.043632, 0.066413, 0.10798, 0.20437, 0.46215", \
                        "0.024956, 0.032812, 0.050317, 0.085215, 0.14840, 0.25784, 0.51482", \
                        "0.0014957, 0.013393, 0.039991, 0.093281, 0.19015, 0.35556, 0.63787", \
                        "-0.080856, -0.062760, -0.022223, 0.059009, 0.20696, 0.46017, 0.87975");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049451, 0.066073, 0.11040, 0.22856, 0.54371, 1.3848, 3.6313", \
                        "0.049392, 0.066022, 0.11031, 0.22868, 0.54356, 1.3848, 3.6313", \
                        "0.049605, 0.066096, 0.11035, 0.22863, 0.54364, 1.3848, 3.6313", \
                        "0.055636, 0.070406, 0.11186, 0.22872, 0.54364, 1.3850, 3.6313", \
                        "0.076299, 0.091086, 0.12829, 0.23466, 0.54374, 1.3850, 3.6312", \
                        "0.11584, 0.13336, 0.17568, 0.27689, 0.55705, 1.3848, 3.6314", \
                        "0.17904, 0.20130, 0.25631, 0.37909, 0.65186, 1.4089, 3.6313");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0091069, 0.011734, 0.018563, 0.036303, 0.083650, 0.21039, 0.54894", \
                        "0.011112, 0.013122, 0.019019, 0.036246, 0.083657, 0.21040, 0.54891", \
                        "0.017291, 0.019699, 0.025115, 0.039044, 0.083635, 0.21040, 0.54891", \
                        "0.027731, 0.031355, 0.039322, 0.055160, 0.091316, 0.21041, 0.54903", \
                        "0.045681, 0.051278, 0.063450, 0.087259, 0.13020, 0.22673, 0.54909", \
                        "0.077912, 0.086569, 0.10519, 0.14116, 0.20568, 0.31564, 0.57934", \
                        "0.13847, 0.15248, 0.18134, 0.23594, 0.33218, 0.49794, 0.77570");
                }
            }
        }
    }
}
