/* gatelabs standard cells at ff_027C_1v95_vddl1v00: characterized with ngspice by gatelabs::charz */
library ("gatelabs__lsdn_1__ff_027C_1v95_vddl1v00") {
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
    operating_conditions ("ff_027C_1v95_vddl1v00") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95_vddl1v00";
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
        cell_leakage_power : 0.0025380;
        leakage_power () {
            value : 0.0022377;
            when : "!A";
        }
        leakage_power () {
            value : 0.0028383;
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
            capacitance : 0.0018472;
            rise_capacitance : 0.0018453;
            fall_capacitance : 0.0018490;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            input_signal_level : "VPWR";
            level_shifter_data_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.024365;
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
                    values ("0.12483, 0.15852, 0.24645, 0.47962, 1.1024, 2.7657, 7.2079", \
                        "0.12844, 0.16251, 0.25091, 0.48432, 1.1069, 2.7702, 7.2123", \
                        "0.13663, 0.17095, 0.26004, 0.49393, 1.1166, 2.7797, 7.2217", \
                        "0.14697, 0.18137, 0.27078, 0.50552, 1.1286, 2.7916, 7.2335", \
                        "0.14980, 0.18491, 0.27605, 0.51128, 1.1351, 2.7983, 7.2400", \
                        "0.12823, 0.16304, 0.25371, 0.49200, 1.1170, 2.7807, 7.2224", \
                        "0.029693, 0.064276, 0.15432, 0.39125, 1.0194, 2.6846, 7.1265");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.33821, 0.35676, 0.39685, 0.48475, 0.69897, 1.2643, 2.7735", \
                        "0.33986, 0.35837, 0.39838, 0.48630, 0.70062, 1.2659, 2.7752", \
                        "0.35495, 0.37335, 0.41329, 0.50116, 0.71544, 1.2807, 2.7901", \
                        "0.40087, 0.41924, 0.45909, 0.54701, 0.76130, 1.3266, 2.8359", \
                        "0.51439, 0.53277, 0.57269, 0.66066, 0.87494, 1.4403, 2.9495", \
                        "0.78163, 0.79993, 0.83997, 0.92815, 1.1426, 1.7079, 3.2172", \
                        "1.4033, 1.4216, 1.4618, 1.5504, 1.7652, 2.3306, 3.8397");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10440, 0.15285, 0.28276, 0.62964, 1.5559, 4.0296, 10.635", \
                        "0.10461, 0.15292, 0.28280, 0.62964, 1.5559, 4.0296, 10.635", \
                        "0.10464, 0.15306, 0.28283, 0.62961, 1.5560, 4.0296, 10.635", \
                        "0.10524, 0.15318, 0.28280, 0.62968, 1.5560, 4.0296, 10.635", \
                        "0.10827, 0.15697, 0.28556, 0.62983, 1.5560, 4.0296, 10.635", \
                        "0.10819, 0.15697, 0.28773, 0.63417, 1.5572, 4.0296, 10.635", \
                        "0.11162, 0.15861, 0.28820, 0.63553, 1.5616, 4.0312, 10.635");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067472, 0.082752, 0.12160, 0.22366, 0.50846, 1.2909, 3.3886", \
                        "0.067472, 0.082770, 0.12163, 0.22375, 0.50845, 1.2909, 3.3884", \
                        "0.067539, 0.082771, 0.12168, 0.22377, 0.50834, 1.2910, 3.3885", \
                        "0.067430, 0.082745, 0.12170, 0.22371, 0.50838, 1.2909, 3.3885", \
                        "0.067418, 0.082847, 0.12173, 0.22372, 0.50834, 1.2909, 3.3885", \
                        "0.067649, 0.083165, 0.12192, 0.22375, 0.50848, 1.2910, 3.3884", \
                        "0.068451, 0.083703, 0.12234, 0.22394, 0.50845, 1.2909, 3.3886");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0013369, 0.0017613, 0.0028785, 0.0058448, 0.013756, 0.031465, 0.059638", \
                        "0.0013200, 0.0017512, 0.0028728, 0.0058454, 0.013761, 0.031481, 0.059679", \
                        "0.0012952, 0.0017303, 0.0028639, 0.0058429, 0.013758, 0.031520, 0.059781", \
                        "0.0012583, 0.0016951, 0.0028344, 0.0058256, 0.013753, 0.031633, 0.060061", \
                        "0.0012065, 0.0016384, 0.0027828, 0.0057872, 0.013732, 0.031933, 0.060910", \
                        "0.0011389, 0.0015709, 0.0027122, 0.0057212, 0.013687, 0.032597, 0.063000", \
                        "0.0010677, 0.0014999, 0.0026347, 0.0056430, 0.013621, 0.033687, 0.067858");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0045694, 0.0041847, 0.0031074, 0.00014286, -0.0078166, -0.029054, -0.085757", \
                        "0.0044370, 0.0040514, 0.0029706, 0.0000060026, -0.0079501, -0.029188, -0.085889", \
                        "0.0043194, 0.0039351, 0.0028481, -0.00011820, -0.0080682, -0.029306, -0.086022", \
                        "0.0042496, 0.0038477, 0.0027705, -0.00019798, -0.0081443, -0.029383, -0.086083", \
                        "0.0041901, 0.0038034, 0.0027211, -0.00023662, -0.0081941, -0.029433, -0.086135", \
                        "0.0041421, 0.0037471, 0.0026648, -0.00028778, -0.0082320, -0.029474, -0.086166", \
                        "0.0040823, 0.0036867, 0.0026057, -0.00033830, -0.0082699, -0.029499, -0.086201");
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
                    values ("0.12483, 0.15852, 0.24645, 0.47962, 1.1024, 2.7657, 7.2079", \
                        "0.12844, 0.16251, 0.25091, 0.48432, 1.1069, 2.7702, 7.2123", \
                        "0.13663, 0.17095, 0.26004, 0.49393, 1.1166, 2.7797, 7.2217", \
                        "0.14697, 0.18137, 0.27078, 0.50552, 1.1286, 2.7916, 7.2335", \
                        "0.14980, 0.18491, 0.27605, 0.51128, 1.1351, 2.7983, 7.2400", \
                        "0.12823, 0.16304, 0.25371, 0.49200, 1.1170, 2.7807, 7.2224", \
                        "0.029693, 0.064276, 0.15432, 0.39125, 1.0194, 2.6846, 7.1265");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.33821, 0.35676, 0.39685, 0.48475, 0.69897, 1.2643, 2.7735", \
                        "0.33986, 0.35837, 0.39838, 0.48630, 0.70062, 1.2659, 2.7752", \
                        "0.35495, 0.37335, 0.41329, 0.50116, 0.71544, 1.2807, 2.7901", \
                        "0.40087, 0.41924, 0.45909, 0.54701, 0.76130, 1.3266, 2.8359", \
                        "0.51439, 0.53277, 0.57269, 0.66066, 0.87494, 1.4403, 2.9495", \
                        "0.78163, 0.79993, 0.83997, 0.92815, 1.1426, 1.7079, 3.2172", \
                        "1.4033, 1.4216, 1.4618, 1.5504, 1.7652, 2.3306, 3.8397");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10440, 0.15285, 0.28276, 0.62964, 1.5559, 4.0296, 10.635", \
                        "0.10461, 0.15292, 0.28280, 0.62964, 1.5559, 4.0296, 10.635", \
                        "0.10464, 0.15306, 0.28283, 0.62961, 1.5560, 4.0296, 10.635", \
                        "0.10524, 0.15318, 0.28280, 0.62968, 1.5560, 4.0296, 10.635", \
                        "0.10827, 0.15697, 0.28556, 0.62983, 1.5560, 4.0296, 10.635", \
                        "0.10819, 0.15697, 0.28773, 0.63417, 1.5572, 4.0296, 10.635", \
                        "0.11162, 0.15861, 0.28820, 0.63553, 1.5616, 4.0312, 10.635");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.067472, 0.082752, 0.12160, 0.22366, 0.50846, 1.2909, 3.3886", \
                        "0.067472, 0.082770, 0.12163, 0.22375, 0.50845, 1.2909, 3.3884", \
                        "0.067539, 0.082771, 0.12168, 0.22377, 0.50834, 1.2910, 3.3885", \
                        "0.067430, 0.082745, 0.12170, 0.22371, 0.50838, 1.2909, 3.3885", \
                        "0.067418, 0.082847, 0.12173, 0.22372, 0.50834, 1.2909, 3.3885", \
                        "0.067649, 0.083165, 0.12192, 0.22375, 0.50848, 1.2910, 3.3884", \
                        "0.068451, 0.083703, 0.12234, 0.22394, 0.50845, 1.2909, 3.3886");
                }
            }
        }
    }
}
