/* gatelabs standard cells at ff_125C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ff_125C_1v95") {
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
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125.00;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_125C_1v95";
    voltage_map ("VPWR", 1.9500);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VNB", 0.0);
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
    cell ("gatelabs__mux2i_1") {
        area : 10.010;
        cell_leakage_power : 1.2775;
        leakage_power () {
            value : 0.46295;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 1.3176;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.43191;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 2.1232;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 1.2685;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 1.2865;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 1.2374;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 2.0920;
            when : "A0&A1&S";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A0") {
            direction : "input";
            capacitance : 0.0073281;
            rise_capacitance : 0.0073283;
            fall_capacitance : 0.0073279;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0068265;
            rise_capacitance : 0.0068271;
            fall_capacitance : 0.0068259;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0047953;
            rise_capacitance : 0.0047951;
            fall_capacitance : 0.0047954;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.098592;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051789, 0.060464, 0.082434, 0.13881, 0.28676, 0.68014, 1.7296", \
                        "0.054960, 0.063571, 0.085431, 0.14175, 0.28990, 0.68331, 1.7328", \
                        "0.063650, 0.072070, 0.093588, 0.14972, 0.29798, 0.69163, 1.7413", \
                        "0.082153, 0.092517, 0.11557, 0.17104, 0.31874, 0.71237, 1.7622", \
                        "0.10979, 0.12398, 0.15658, 0.22441, 0.37115, 0.76329, 1.8126", \
                        "0.16191, 0.18045, 0.22309, 0.31525, 0.49826, 0.88753, 1.9326", \
                        "0.26726, 0.29211, 0.34872, 0.46824, 0.71382, 1.1873, 2.2213");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036474, 0.041853, 0.053803, 0.079343, 0.13713, 0.28370, 0.67388", \
                        "0.038076, 0.043543, 0.055646, 0.081347, 0.13921, 0.28582, 0.67585", \
                        "0.043059, 0.049357, 0.062517, 0.089114, 0.14736, 0.29397, 0.68407", \
                        "0.046282, 0.055259, 0.074053, 0.10770, 0.16854, 0.31506, 0.70499", \
                        "0.041092, 0.053063, 0.079226, 0.12940, 0.21326, 0.36429, 0.75326", \
                        "0.015723, 0.031789, 0.067085, 0.13742, 0.26369, 0.47149, 0.86535", \
                        "-0.060328, -0.038535, 0.0099826, 0.10744, 0.28835, 0.60066, 1.1214");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030274, 0.041270, 0.071251, 0.15296, 0.37216, 0.95771, 2.5216", \
                        "0.030322, 0.041288, 0.071282, 0.15288, 0.37218, 0.95777, 2.5215", \
                        "0.030997, 0.041777, 0.071471, 0.15292, 0.37219, 0.95774, 2.5216", \
                        "0.041452, 0.051170, 0.077035, 0.15373, 0.37206, 0.95756, 2.5216", \
                        "0.061174, 0.074964, 0.10697, 0.17544, 0.37488, 0.95764, 2.5216", \
                        "0.10099, 0.11716, 0.15668, 0.24535, 0.42856, 0.96235, 2.5216", \
                        "0.18564, 0.20387, 0.24941, 0.35736, 0.59197, 1.0782, 2.5251");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018684, 0.023498, 0.034863, 0.062168, 0.13417, 0.33475, 0.87803", \
                        "0.019322, 0.024072, 0.035329, 0.062467, 0.13425, 0.33476, 0.87840", \
                        "0.024979, 0.029123, 0.039004, 0.064440, 0.13500, 0.33481, 0.87869", \
                        "0.039519, 0.045338, 0.056609, 0.078036, 0.13936, 0.33532, 0.87836", \
                        "0.063094, 0.071283, 0.088858, 0.11965, 0.17403, 0.34244, 0.87800", \
                        "0.10857, 0.11944, 0.14341, 0.18975, 0.26880, 0.41743, 0.88782", \
                        "0.20331, 0.21755, 0.25034, 0.31506, 0.43137, 0.63386, 1.0410");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014728, 0.016421, 0.020861, 0.032417, 0.062811, 0.14363, 0.35923", \
                        "0.014715, 0.016390, 0.020803, 0.032355, 0.062773, 0.14362, 0.35923", \
                        "0.014769, 0.016386, 0.020717, 0.032221, 0.062667, 0.14356, 0.35921", \
                        "0.015235, 0.016769, 0.020941, 0.032246, 0.062586, 0.14349, 0.35917", \
                        "0.017102, 0.018473, 0.022357, 0.033221, 0.063043, 0.14364, 0.35921", \
                        "0.022890, 0.023943, 0.027245, 0.037257, 0.065891, 0.14521, 0.35991", \
                        "0.037842, 0.038518, 0.040903, 0.049295, 0.075773, 0.15220, 0.36388");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0076867, -0.0092210, -0.013382, -0.024633, -0.054826, -0.13554, -0.35112", \
                        "-0.0077134, -0.0092584, -0.013417, -0.024651, -0.054830, -0.13554, -0.35112", \
                        "-0.0074768, -0.0090916, -0.013325, -0.024603, -0.054799, -0.13552, -0.35110", \
                        "-0.0064723, -0.0082466, -0.012735, -0.024247, -0.054598, -0.13541, -0.35104", \
                        "-0.0038267, -0.0057756, -0.010702, -0.022881, -0.053783, -0.13497, -0.35082", \
                        "0.0025145, 0.00036046, -0.0050526, -0.018345, -0.050796, -0.13322, -0.34991", \
                        "0.017729, 0.015314, 0.0092575, -0.0054817, -0.040803, -0.12677, -0.34620");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
                sdf_cond : "A1 == 1'b0 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051789, 0.060464, 0.082434, 0.13881, 0.28676, 0.68014, 1.7296", \
                        "0.054960, 0.063571, 0.085431, 0.14175, 0.28990, 0.68331, 1.7328", \
                        "0.063650, 0.072070, 0.093588, 0.14972, 0.29798, 0.69163, 1.7413", \
                        "0.082153, 0.092517, 0.11557, 0.17104, 0.31874, 0.71237, 1.7622", \
                        "0.10979, 0.12398, 0.15658, 0.22441, 0.37115, 0.76329, 1.8126", \
                        "0.16191, 0.18045, 0.22309, 0.31525, 0.49826, 0.88743, 1.9326", \
                        "0.26725, 0.29211, 0.34870, 0.46824, 0.71382, 1.1873, 2.2212");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036437, 0.041805, 0.053765, 0.079308, 0.13709, 0.28370, 0.67367", \
                        "0.038035, 0.043496, 0.055607, 0.081312, 0.13918, 0.28580, 0.67584", \
                        "0.043027, 0.049336, 0.062499, 0.089100, 0.14736, 0.29397, 0.68407", \
                        "0.046282, 0.055259, 0.074053, 0.10770, 0.16854, 0.31506, 0.70499", \
                        "0.041088, 0.053061, 0.079224, 0.12939, 0.21326, 0.36429, 0.75326", \
                        "0.015715, 0.031787, 0.067082, 0.13742, 0.26369, 0.47149, 0.86535", \
                        "-0.060328, -0.038535, 0.0099826, 0.10744, 0.28835, 0.60066, 1.1214");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030274, 0.041227, 0.071238, 0.15296, 0.37216, 0.95771, 2.5213", \
                        "0.030316, 0.041198, 0.071282, 0.15283, 0.37198, 0.95771, 2.5214", \
                        "0.030993, 0.041767, 0.071471, 0.15286, 0.37217, 0.95755, 2.5215", \
                        "0.041446, 0.051163, 0.076996, 0.15372, 0.37206, 0.95752, 2.5214", \
                        "0.061170, 0.074950, 0.10697, 0.17541, 0.37488, 0.95764, 2.5216", \
                        "0.10099, 0.11716, 0.15667, 0.24534, 0.42856, 0.96235, 2.5216", \
                        "0.18560, 0.20369, 0.24922, 0.35736, 0.59194, 1.0782, 2.5249");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018656, 0.023468, 0.034855, 0.062168, 0.13416, 0.33475, 0.87803", \
                        "0.019322, 0.024044, 0.035304, 0.062467, 0.13425, 0.33464, 0.87840", \
                        "0.024977, 0.029123, 0.039004, 0.064413, 0.13495, 0.33472, 0.87869", \
                        "0.039519, 0.045338, 0.056609, 0.078036, 0.13936, 0.33511, 0.87836", \
                        "0.063094, 0.071283, 0.088858, 0.11965, 0.17403, 0.34244, 0.87798", \
                        "0.10857, 0.11944, 0.14341, 0.18975, 0.26880, 0.41743, 0.88781", \
                        "0.20330, 0.21754, 0.25033, 0.31506, 0.43137, 0.63386, 1.0410");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!S";
                sdf_cond : "A1 == 1'b1 && S == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051704, 0.060413, 0.082379, 0.13875, 0.28676, 0.68011, 1.7296", \
                        "0.054906, 0.063509, 0.085368, 0.14170, 0.28983, 0.68320, 1.7328", \
                        "0.063595, 0.072021, 0.093552, 0.14966, 0.29792, 0.69156, 1.7413", \
                        "0.082121, 0.092486, 0.11554, 0.17102, 0.31872, 0.71236, 1.7621", \
                        "0.10977, 0.12396, 0.15656, 0.22439, 0.37106, 0.76328, 1.8125", \
                        "0.16190, 0.18043, 0.22308, 0.31524, 0.49825, 0.88753, 1.9326", \
                        "0.26726, 0.29209, 0.34872, 0.46824, 0.71382, 1.1873, 2.2213");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.036474, 0.041853, 0.053803, 0.079343, 0.13713, 0.28363, 0.67388", \
                        "0.038076, 0.043543, 0.055646, 0.081347, 0.13921, 0.28582, 0.67585", \
                        "0.043059, 0.049357, 0.062517, 0.089114, 0.14736, 0.29397, 0.68404", \
                        "0.046261, 0.055248, 0.074022, 0.10770, 0.16853, 0.31505, 0.70498", \
                        "0.041092, 0.053063, 0.079226, 0.12940, 0.21325, 0.36427, 0.75323", \
                        "0.015723, 0.031789, 0.067085, 0.13742, 0.26368, 0.47148, 0.86533", \
                        "-0.060333, -0.038539, 0.0099759, 0.10744, 0.28835, 0.60066, 1.1214");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030270, 0.041270, 0.071251, 0.15294, 0.37200, 0.95758, 2.5216", \
                        "0.030322, 0.041288, 0.071277, 0.15288, 0.37218, 0.95777, 2.5215", \
                        "0.030997, 0.041777, 0.071409, 0.15292, 0.37219, 0.95774, 2.5216", \
                        "0.041452, 0.051170, 0.077035, 0.15373, 0.37206, 0.95756, 2.5216", \
                        "0.061174, 0.074964, 0.10697, 0.17544, 0.37470, 0.95753, 2.5216", \
                        "0.10097, 0.11716, 0.15668, 0.24535, 0.42845, 0.96219, 2.5216", \
                        "0.18564, 0.20387, 0.24941, 0.35736, 0.59197, 1.0782, 2.5251");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018684, 0.023498, 0.034863, 0.062137, 0.13417, 0.33450, 0.87793", \
                        "0.019318, 0.024072, 0.035329, 0.062386, 0.13425, 0.33476, 0.87838", \
                        "0.024979, 0.029116, 0.039001, 0.064440, 0.13500, 0.33481, 0.87863", \
                        "0.039498, 0.045333, 0.056597, 0.078030, 0.13935, 0.33532, 0.87806", \
                        "0.063089, 0.071275, 0.088858, 0.11964, 0.17403, 0.34242, 0.87800", \
                        "0.10856, 0.11943, 0.14341, 0.18974, 0.26880, 0.41741, 0.88782", \
                        "0.20331, 0.21755, 0.25034, 0.31506, 0.43136, 0.63386, 1.0410");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048794, 0.057475, 0.079458, 0.13584, 0.28387, 0.67718, 1.7267", \
                        "0.052240, 0.060819, 0.082651, 0.13905, 0.28721, 0.68068, 1.7303", \
                        "0.061345, 0.069733, 0.091195, 0.14742, 0.29581, 0.68949, 1.7392", \
                        "0.080004, 0.090506, 0.11380, 0.16926, 0.31715, 0.71095, 1.7609", \
                        "0.10801, 0.12220, 0.15495, 0.22306, 0.36995, 0.76215, 1.8117", \
                        "0.16051, 0.17909, 0.22180, 0.31404, 0.49723, 0.88665, 1.9320", \
                        "0.26607, 0.29104, 0.34760, 0.46721, 0.71286, 1.1864, 2.2206");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041448, 0.046978, 0.059166, 0.085016, 0.14312, 0.28980, 0.67991", \
                        "0.042497, 0.048089, 0.060395, 0.086369, 0.14453, 0.29115, 0.68129", \
                        "0.046860, 0.053079, 0.066233, 0.092957, 0.15144, 0.29812, 0.68827", \
                        "0.048961, 0.058097, 0.076832, 0.11043, 0.17138, 0.31808, 0.70792", \
                        "0.042196, 0.054289, 0.080726, 0.13138, 0.21533, 0.36649, 0.75549", \
                        "0.015731, 0.031878, 0.067304, 0.13806, 0.26506, 0.47325, 0.86715", \
                        "-0.060810, -0.038981, 0.0096134, 0.10721, 0.28855, 0.60187, 1.1230");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029727, 0.040708, 0.070846, 0.15249, 0.37193, 0.95756, 2.5213", \
                        "0.029813, 0.040719, 0.070812, 0.15257, 0.37198, 0.95755, 2.5213", \
                        "0.030677, 0.041378, 0.071062, 0.15271, 0.37190, 0.95757, 2.5213", \
                        "0.041730, 0.051472, 0.077075, 0.15325, 0.37196, 0.95753, 2.5213", \
                        "0.061492, 0.075275, 0.10728, 0.17539, 0.37475, 0.95756, 2.5214", \
                        "0.10136, 0.11747, 0.15690, 0.24554, 0.42866, 0.96207, 2.5211", \
                        "0.18570, 0.20369, 0.24928, 0.35744, 0.59196, 1.0778, 2.5253");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019851, 0.024546, 0.035789, 0.062943, 0.13483, 0.33489, 0.87879", \
                        "0.020341, 0.025017, 0.036120, 0.063145, 0.13481, 0.33478, 0.87778", \
                        "0.025432, 0.029465, 0.039291, 0.064926, 0.13543, 0.33498, 0.87824", \
                        "0.040752, 0.046269, 0.057158, 0.078092, 0.13989, 0.33548, 0.87801", \
                        "0.063620, 0.072244, 0.089814, 0.12056, 0.17457, 0.34283, 0.87855", \
                        "0.10865, 0.11961, 0.14379, 0.19067, 0.27000, 0.41830, 0.88777", \
                        "0.20308, 0.21734, 0.25022, 0.31522, 0.43241, 0.63524, 1.0414");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011662, 0.013377, 0.017845, 0.029419, 0.059820, 0.14065, 0.35625", \
                        "0.011636, 0.013322, 0.017759, 0.029340, 0.059776, 0.14063, 0.35625", \
                        "0.011665, 0.013293, 0.017640, 0.029178, 0.059659, 0.14058, 0.35624", \
                        "0.012123, 0.013658, 0.017839, 0.029169, 0.059549, 0.14050, 0.35620", \
                        "0.013993, 0.015362, 0.019245, 0.030120, 0.059970, 0.14061, 0.35622", \
                        "0.019797, 0.020847, 0.024145, 0.034154, 0.062793, 0.14214, 0.35689", \
                        "0.034759, 0.035426, 0.037807, 0.046195, 0.072671, 0.14911, 0.36081");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0046163, -0.0061636, -0.010334, -0.021587, -0.051781, -0.13250, -0.34807", \
                        "-0.0046372, -0.0061952, -0.010368, -0.021610, -0.051791, -0.13250, -0.34807", \
                        "-0.0043858, -0.0060146, -0.010267, -0.021564, -0.051770, -0.13249, -0.34807", \
                        "-0.0033524, -0.0051345, -0.0096434, -0.021184, -0.051561, -0.13239, -0.34802", \
                        "-0.00070607, -0.0026577, -0.0075904, -0.019790, -0.050724, -0.13193, -0.34780", \
                        "0.0056081, 0.0034578, -0.0019474, -0.015237, -0.047709, -0.13016, -0.34687", \
                        "0.020808, 0.018394, 0.012341, -0.0023834, -0.037696, -0.12369, -0.34314");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&S";
                sdf_cond : "A0 == 1'b0 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048783, 0.057469, 0.079458, 0.13584, 0.28383, 0.67718, 1.7267", \
                        "0.052240, 0.060813, 0.082651, 0.13905, 0.28720, 0.68067, 1.7303", \
                        "0.061345, 0.069733, 0.091192, 0.14741, 0.29581, 0.68949, 1.7392", \
                        "0.080004, 0.090506, 0.11380, 0.16926, 0.31715, 0.71095, 1.7609", \
                        "0.10801, 0.12220, 0.15495, 0.22306, 0.36995, 0.76215, 1.8117", \
                        "0.16051, 0.17909, 0.22180, 0.31404, 0.49723, 0.88663, 1.9320", \
                        "0.26606, 0.29104, 0.34760, 0.46721, 0.71286, 1.1864, 2.2205");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041443, 0.046965, 0.059154, 0.085016, 0.14312, 0.28980, 0.67989", \
                        "0.042477, 0.048070, 0.060383, 0.086366, 0.14453, 0.29115, 0.68129", \
                        "0.046850, 0.053079, 0.066224, 0.092956, 0.15144, 0.29812, 0.68827", \
                        "0.048956, 0.058092, 0.076831, 0.11043, 0.17138, 0.31808, 0.70792", \
                        "0.042195, 0.054288, 0.080726, 0.13138, 0.21533, 0.36649, 0.75549", \
                        "0.015728, 0.031878, 0.067303, 0.13806, 0.26506, 0.47325, 0.86715", \
                        "-0.060810, -0.038981, 0.0096134, 0.10721, 0.28855, 0.60187, 1.1230");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029727, 0.040692, 0.070846, 0.15249, 0.37193, 0.95755, 2.5213", \
                        "0.029805, 0.040719, 0.070808, 0.15257, 0.37198, 0.95755, 2.5213", \
                        "0.030644, 0.041351, 0.071062, 0.15271, 0.37190, 0.95757, 2.5211", \
                        "0.041697, 0.051469, 0.077073, 0.15324, 0.37196, 0.95753, 2.5213", \
                        "0.061460, 0.075275, 0.10728, 0.17539, 0.37475, 0.95756, 2.5214", \
                        "0.10136, 0.11747, 0.15690, 0.24554, 0.42863, 0.96207, 2.5210", \
                        "0.18567, 0.20358, 0.24924, 0.35744, 0.59194, 1.0778, 2.5250");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019822, 0.024546, 0.035789, 0.062943, 0.13483, 0.33489, 0.87879", \
                        "0.020341, 0.025005, 0.036120, 0.063145, 0.13481, 0.33474, 0.87774", \
                        "0.025432, 0.029435, 0.039280, 0.064926, 0.13543, 0.33498, 0.87782", \
                        "0.040752, 0.046269, 0.057158, 0.078087, 0.13989, 0.33544, 0.87801", \
                        "0.063620, 0.072243, 0.089813, 0.12056, 0.17457, 0.34281, 0.87855", \
                        "0.10865, 0.11961, 0.14379, 0.19067, 0.27000, 0.41830, 0.88777", \
                        "0.20307, 0.21732, 0.25020, 0.31521, 0.43241, 0.63524, 1.0414");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&S";
                sdf_cond : "A0 == 1'b1 && S == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048794, 0.057475, 0.079457, 0.13584, 0.28387, 0.67717, 1.7267", \
                        "0.052226, 0.060819, 0.082651, 0.13905, 0.28721, 0.68068, 1.7303", \
                        "0.061342, 0.069732, 0.091195, 0.14742, 0.29581, 0.68946, 1.7392", \
                        "0.079998, 0.090502, 0.11380, 0.16926, 0.31715, 0.71090, 1.7609", \
                        "0.10796, 0.12219, 0.15495, 0.22306, 0.36988, 0.76215, 1.8117", \
                        "0.16051, 0.17909, 0.22180, 0.31404, 0.49723, 0.88665, 1.9320", \
                        "0.26607, 0.29101, 0.34760, 0.46721, 0.71286, 1.1864, 2.2206");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.041448, 0.046978, 0.059166, 0.085012, 0.14308, 0.28977, 0.67991", \
                        "0.042497, 0.048089, 0.060395, 0.086369, 0.14451, 0.29114, 0.68125", \
                        "0.046860, 0.053079, 0.066233, 0.092957, 0.15144, 0.29812, 0.68826", \
                        "0.048961, 0.058097, 0.076832, 0.11043, 0.17137, 0.31804, 0.70788", \
                        "0.042196, 0.054289, 0.080726, 0.13138, 0.21532, 0.36646, 0.75546", \
                        "0.015731, 0.031877, 0.067304, 0.13805, 0.26506, 0.47325, 0.86712", \
                        "-0.060817, -0.038987, 0.0096054, 0.10721, 0.28855, 0.60187, 1.1230");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029709, 0.040708, 0.070832, 0.15249, 0.37184, 0.95756, 2.5213", \
                        "0.029813, 0.040719, 0.070812, 0.15257, 0.37198, 0.95754, 2.5213", \
                        "0.030677, 0.041378, 0.071062, 0.15259, 0.37189, 0.95756, 2.5213", \
                        "0.041730, 0.051472, 0.077075, 0.15325, 0.37195, 0.95737, 2.5212", \
                        "0.061492, 0.075275, 0.10728, 0.17538, 0.37468, 0.95756, 2.5214", \
                        "0.10135, 0.11747, 0.15690, 0.24554, 0.42866, 0.96186, 2.5211", \
                        "0.18570, 0.20369, 0.24928, 0.35744, 0.59196, 1.0776, 2.5253");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.019851, 0.024534, 0.035759, 0.062910, 0.13470, 0.33488, 0.87848", \
                        "0.020328, 0.025017, 0.036107, 0.063119, 0.13478, 0.33478, 0.87778", \
                        "0.025427, 0.029465, 0.039291, 0.064881, 0.13543, 0.33498, 0.87824", \
                        "0.040751, 0.046268, 0.057155, 0.078092, 0.13986, 0.33548, 0.87793", \
                        "0.063616, 0.072244, 0.089814, 0.12055, 0.17454, 0.34283, 0.87855", \
                        "0.10865, 0.11960, 0.14379, 0.19066, 0.26999, 0.41828, 0.88777", \
                        "0.20308, 0.21734, 0.25022, 0.31522, 0.43240, 0.63524, 1.0414");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10174, 0.11036, 0.13217, 0.18846, 0.33698, 0.73090, 1.7808", \
                        "0.10507, 0.11370, 0.13549, 0.19184, 0.34032, 0.73429, 1.7842", \
                        "0.11502, 0.12365, 0.14547, 0.20180, 0.35018, 0.74414, 1.7942", \
                        "0.13954, 0.14817, 0.17002, 0.22631, 0.37451, 0.76836, 1.8182", \
                        "0.18058, 0.18923, 0.21112, 0.26745, 0.41548, 0.80904, 1.8588", \
                        "0.24775, 0.25648, 0.27838, 0.33484, 0.48284, 0.87583, 1.9249", \
                        "0.37233, 0.38137, 0.40358, 0.46062, 0.60944, 1.0022, 2.0498");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066432, 0.071792, 0.083636, 0.10902, 0.16665, 0.31310, 0.70313", \
                        "0.069751, 0.075110, 0.086964, 0.11235, 0.16999, 0.31648, 0.70649", \
                        "0.079436, 0.084773, 0.096627, 0.12202, 0.17967, 0.32613, 0.71630", \
                        "0.10200, 0.10756, 0.11968, 0.14529, 0.20301, 0.34945, 0.73946", \
                        "0.13836, 0.14460, 0.15818, 0.18592, 0.24552, 0.39210, 0.78200", \
                        "0.20173, 0.20909, 0.22471, 0.25562, 0.31815, 0.46615, 0.85626", \
                        "0.32086, 0.32993, 0.34927, 0.38671, 0.45759, 0.61061, 1.0012");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031893, 0.042493, 0.072094, 0.15323, 0.37211, 0.95772, 2.5215", \
                        "0.031821, 0.042506, 0.072122, 0.15327, 0.37221, 0.95772, 2.5215", \
                        "0.031861, 0.042530, 0.072107, 0.15326, 0.37224, 0.95776, 2.5216", \
                        "0.031860, 0.042513, 0.072091, 0.15316, 0.37221, 0.95759, 2.5215", \
                        "0.036015, 0.046062, 0.074005, 0.15378, 0.37235, 0.95755, 2.5216", \
                        "0.044522, 0.054762, 0.081353, 0.15778, 0.37418, 0.95788, 2.5214", \
                        "0.057937, 0.070208, 0.098532, 0.17222, 0.38482, 0.96326, 2.5221");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020128, 0.024706, 0.035853, 0.062934, 0.13477, 0.33490, 0.87836", \
                        "0.020121, 0.024732, 0.035855, 0.062968, 0.13475, 0.33504, 0.87841", \
                        "0.020100, 0.024730, 0.035886, 0.062971, 0.13474, 0.33490, 0.87886", \
                        "0.021949, 0.026283, 0.036774, 0.063194, 0.13479, 0.33494, 0.87850", \
                        "0.026819, 0.031275, 0.041991, 0.067953, 0.13748, 0.33520, 0.87875", \
                        "0.034357, 0.039174, 0.050213, 0.075909, 0.14321, 0.33808, 0.87884", \
                        "0.048596, 0.054148, 0.066548, 0.093606, 0.15932, 0.34622, 0.88386");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.027751, 0.029377, 0.033714, 0.045227, 0.075728, 0.15669, 0.37238", \
                        "0.027527, 0.029157, 0.033496, 0.045007, 0.075510, 0.15648, 0.37218", \
                        "0.027514, 0.029146, 0.033490, 0.045001, 0.075484, 0.15646, 0.37216", \
                        "0.028093, 0.029724, 0.034069, 0.045575, 0.076017, 0.15696, 0.37266", \
                        "0.030089, 0.031706, 0.036028, 0.047505, 0.077894, 0.15881, 0.37447", \
                        "0.035640, 0.037238, 0.041522, 0.052954, 0.083279, 0.16403, 0.37956", \
                        "0.049933, 0.051494, 0.055708, 0.067047, 0.097298, 0.17790, 0.39311");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0096825, 0.0080711, 0.0037978, -0.0075702, -0.037845, -0.11861, -0.33421", \
                        "0.0094852, 0.0078762, 0.0036082, -0.0077518, -0.038020, -0.11878, -0.33438", \
                        "0.0095117, 0.0079051, 0.0036460, -0.0077012, -0.037963, -0.11872, -0.33431", \
                        "0.010275, 0.0086405, 0.0043508, -0.0070081, -0.037288, -0.11806, -0.33366", \
                        "0.012704, 0.011003, 0.0066241, -0.0048408, -0.035199, -0.11599, -0.33163", \
                        "0.018932, 0.017126, 0.012559, 0.00088289, -0.029685, -0.11068, -0.32637", \
                        "0.034680, 0.032696, 0.027730, 0.015387, -0.015964, -0.097565, -0.31367");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10174, 0.11036, 0.13217, 0.18846, 0.33698, 0.73090, 1.7808", \
                        "0.10507, 0.11370, 0.13549, 0.19184, 0.34032, 0.73429, 1.7842", \
                        "0.11502, 0.12365, 0.14547, 0.20180, 0.35018, 0.74414, 1.7942", \
                        "0.13954, 0.14817, 0.17002, 0.22631, 0.37451, 0.76836, 1.8182", \
                        "0.18058, 0.18923, 0.21112, 0.26745, 0.41548, 0.80904, 1.8588", \
                        "0.24775, 0.25648, 0.27838, 0.33484, 0.48284, 0.87583, 1.9249", \
                        "0.37233, 0.38137, 0.40358, 0.46062, 0.60944, 1.0022, 2.0498");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.061361, 0.066943, 0.079236, 0.10519, 0.16335, 0.31004, 0.70022", \
                        "0.065325, 0.070893, 0.083174, 0.10914, 0.16730, 0.31402, 0.70402", \
                        "0.075124, 0.080673, 0.092941, 0.11892, 0.17712, 0.32384, 0.71399", \
                        "0.095767, 0.10128, 0.11347, 0.13948, 0.19772, 0.34444, 0.73459", \
                        "0.11152, 0.11706, 0.12930, 0.15528, 0.21336, 0.35986, 0.75007", \
                        "0.11244, 0.11812, 0.13063, 0.15705, 0.21593, 0.36318, 0.75277", \
                        "0.073652, 0.079763, 0.093079, 0.12071, 0.18166, 0.33427, 0.72939");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.031893, 0.042493, 0.072094, 0.15323, 0.37211, 0.95772, 2.5215", \
                        "0.031821, 0.042506, 0.072122, 0.15327, 0.37221, 0.95772, 2.5215", \
                        "0.031861, 0.042530, 0.072107, 0.15326, 0.37224, 0.95776, 2.5216", \
                        "0.031847, 0.042513, 0.072091, 0.15316, 0.37221, 0.95759, 2.5215", \
                        "0.032365, 0.043140, 0.072539, 0.15340, 0.37212, 0.95755, 2.5216", \
                        "0.033329, 0.044000, 0.073390, 0.15426, 0.37270, 0.95779, 2.5214", \
                        "0.035940, 0.046254, 0.075417, 0.15635, 0.37435, 0.95847, 2.5216");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020081, 0.024706, 0.035853, 0.062934, 0.13477, 0.33490, 0.87834", \
                        "0.020034, 0.024732, 0.035855, 0.062968, 0.13475, 0.33504, 0.87841", \
                        "0.020037, 0.024730, 0.035886, 0.062971, 0.13474, 0.33490, 0.87886", \
                        "0.020676, 0.025203, 0.036202, 0.063194, 0.13479, 0.33494, 0.87780", \
                        "0.021168, 0.025669, 0.036571, 0.063329, 0.13460, 0.33466, 0.87819", \
                        "0.022398, 0.026835, 0.037766, 0.064677, 0.13630, 0.33515, 0.87851", \
                        "0.025555, 0.030073, 0.040979, 0.067984, 0.14148, 0.34486, 0.88386");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.051569, 0.059953, 0.081236, 0.13653, 0.28372, 0.67655, 1.7258", \
                        "0.055345, 0.063715, 0.085000, 0.14042, 0.28766, 0.68049, 1.7298", \
                        "0.063458, 0.071757, 0.093027, 0.14857, 0.29585, 0.68882, 1.7381", \
                        "0.073766, 0.082223, 0.10362, 0.15918, 0.30657, 0.69944, 1.7488", \
                        "0.082070, 0.091072, 0.11283, 0.16837, 0.31579, 0.70853, 1.7578", \
                        "0.077312, 0.087951, 0.11181, 0.16853, 0.31622, 0.70887, 1.7576", \
                        "0.031689, 0.044704, 0.073830, 0.13570, 0.28760, 0.68302, 1.7310");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066432, 0.071792, 0.083636, 0.10902, 0.16665, 0.31310, 0.70313", \
                        "0.069751, 0.075110, 0.086964, 0.11235, 0.16999, 0.31648, 0.70649", \
                        "0.079436, 0.084773, 0.096627, 0.12202, 0.17967, 0.32613, 0.71630", \
                        "0.10200, 0.10756, 0.11968, 0.14529, 0.20301, 0.34945, 0.73946", \
                        "0.13836, 0.14460, 0.15818, 0.18592, 0.24552, 0.39210, 0.78200", \
                        "0.20173, 0.20909, 0.22471, 0.25562, 0.31815, 0.46615, 0.85626", \
                        "0.32086, 0.32993, 0.34927, 0.38671, 0.45759, 0.61061, 1.0012");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029741, 0.040767, 0.070875, 0.15268, 0.37173, 0.95745, 2.5213", \
                        "0.029749, 0.040813, 0.070890, 0.15263, 0.37185, 0.95753, 2.5213", \
                        "0.030021, 0.041000, 0.070946, 0.15264, 0.37188, 0.95748, 2.5210", \
                        "0.031860, 0.042451, 0.071818, 0.15275, 0.37193, 0.95738, 2.5214", \
                        "0.036015, 0.046062, 0.074005, 0.15378, 0.37235, 0.95752, 2.5214", \
                        "0.044522, 0.054762, 0.081353, 0.15778, 0.37418, 0.95788, 2.5213", \
                        "0.057937, 0.070208, 0.098532, 0.17222, 0.38482, 0.96326, 2.5221");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020128, 0.024658, 0.035599, 0.062453, 0.13423, 0.33453, 0.87836", \
                        "0.020121, 0.024645, 0.035582, 0.062414, 0.13427, 0.33482, 0.87767", \
                        "0.020100, 0.024632, 0.035533, 0.062425, 0.13414, 0.33453, 0.87837", \
                        "0.021949, 0.026283, 0.036774, 0.063041, 0.13445, 0.33465, 0.87850", \
                        "0.026819, 0.031275, 0.041991, 0.067953, 0.13748, 0.33520, 0.87875", \
                        "0.034357, 0.039174, 0.050213, 0.075909, 0.14321, 0.33808, 0.87884", \
                        "0.048596, 0.054148, 0.066548, 0.093606, 0.15932, 0.34622, 0.88136");
                }
            }
        }
    }
}
