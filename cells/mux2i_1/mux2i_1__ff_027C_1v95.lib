/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__mux2i_1__ff_027C_1v95") {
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
    operating_conditions ("ff_027C_1v95") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.9500;
    }
    default_operating_conditions : "ff_027C_1v95";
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
        cell_leakage_power : 0.031748;
        leakage_power () {
            value : 0.040048;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.046700;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.028900;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.034597;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.027945;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.035551;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.016797;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.023448;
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
            capacitance : 0.0071603;
            rise_capacitance : 0.0071600;
            fall_capacitance : 0.0071606;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0066583;
            rise_capacitance : 0.0066577;
            fall_capacitance : 0.0066589;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0046918;
            rise_capacitance : 0.0046919;
            fall_capacitance : 0.0046917;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "((!A0&!S)|(!A1&S))";
            max_capacitance : 0.098510;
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
                    values ("0.050840, 0.059568, 0.081853, 0.13926, 0.29002, 0.69070, 1.7598", \
                        "0.054455, 0.063106, 0.085281, 0.14267, 0.29355, 0.69434, 1.7635", \
                        "0.064200, 0.072698, 0.094616, 0.15189, 0.30296, 0.70403, 1.7734", \
                        "0.086459, 0.096773, 0.11968, 0.17650, 0.32737, 0.72871, 1.7983", \
                        "0.12037, 0.13586, 0.17004, 0.23790, 0.38802, 0.78881, 1.8585", \
                        "0.18013, 0.20125, 0.24948, 0.34912, 0.53329, 0.93204, 2.0003", \
                        "0.30276, 0.33059, 0.39430, 0.52975, 0.79605, 1.2710, 2.3331");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034064, 0.039126, 0.050200, 0.073444, 0.12525, 0.25518, 0.60067", \
                        "0.036065, 0.041264, 0.052543, 0.075990, 0.12790, 0.25792, 0.60336", \
                        "0.041487, 0.047810, 0.060448, 0.084973, 0.13735, 0.26736, 0.61272", \
                        "0.044591, 0.053899, 0.072784, 0.10515, 0.16046, 0.29068, 0.63585", \
                        "0.037757, 0.050299, 0.077435, 0.12794, 0.20714, 0.34322, 0.68785", \
                        "0.0076648, 0.024635, 0.061220, 0.13323, 0.25792, 0.45297, 0.80656", \
                        "-0.080260, -0.056882, -0.0057786, 0.094385, 0.27671, 0.58002, 1.0685");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029427, 0.040704, 0.071509, 0.15468, 0.37729, 0.97200, 2.5604", \
                        "0.029454, 0.040775, 0.071457, 0.15467, 0.37721, 0.97211, 2.5602", \
                        "0.029782, 0.041030, 0.071611, 0.15462, 0.37716, 0.97211, 2.5603", \
                        "0.039159, 0.048723, 0.075530, 0.15502, 0.37743, 0.97205, 2.5604", \
                        "0.059840, 0.073893, 0.10464, 0.17232, 0.37834, 0.97215, 2.5602", \
                        "0.095832, 0.11413, 0.15718, 0.24375, 0.42242, 0.97336, 2.5604", \
                        "0.16812, 0.18933, 0.24149, 0.36093, 0.58986, 1.0664, 2.5606");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017365, 0.021721, 0.031787, 0.055541, 0.11778, 0.29119, 0.76277", \
                        "0.018150, 0.022413, 0.032302, 0.055852, 0.11789, 0.29115, 0.76270", \
                        "0.024324, 0.028014, 0.036478, 0.058006, 0.11865, 0.29124, 0.76289", \
                        "0.038925, 0.044547, 0.054831, 0.072158, 0.12335, 0.29166, 0.76292", \
                        "0.060221, 0.068937, 0.086656, 0.11464, 0.15880, 0.30003, 0.76261", \
                        "0.097715, 0.10915, 0.13426, 0.18156, 0.25329, 0.37836, 0.77561", \
                        "0.17482, 0.18953, 0.22264, 0.28911, 0.40570, 0.59144, 0.93903");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014317, 0.016020, 0.020469, 0.032028, 0.062428, 0.14325, 0.35884", \
                        "0.014293, 0.015978, 0.020400, 0.031955, 0.062380, 0.14323, 0.35884", \
                        "0.014243, 0.015889, 0.020253, 0.031781, 0.062250, 0.14316, 0.35881", \
                        "0.014357, 0.015942, 0.020210, 0.031631, 0.062067, 0.14304, 0.35875", \
                        "0.015033, 0.016534, 0.020645, 0.031834, 0.062027, 0.14292, 0.35867", \
                        "0.017589, 0.018878, 0.022648, 0.033365, 0.062949, 0.14327, 0.35874", \
                        "0.025132, 0.026033, 0.029055, 0.038745, 0.067087, 0.14589, 0.36001");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0076397, -0.0091439, -0.013274, -0.024508, -0.054694, -0.13541, -0.35099", \
                        "-0.0077021, -0.0092099, -0.013326, -0.024534, -0.054700, -0.13540, -0.35099", \
                        "-0.0076418, -0.0091925, -0.013342, -0.024547, -0.054699, -0.13540, -0.35097", \
                        "-0.0071916, -0.0088636, -0.013161, -0.024462, -0.054648, -0.13536, -0.35095", \
                        "-0.0058321, -0.0076626, -0.012296, -0.023967, -0.054377, -0.13521, -0.35087", \
                        "-0.0025249, -0.0045052, -0.0095381, -0.022017, -0.053235, -0.13458, -0.35054", \
                        "0.0054685, 0.0032549, -0.0022886, -0.015871, -0.048994, -0.13205, -0.34913");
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
                    values ("0.050840, 0.059568, 0.081853, 0.13926, 0.29002, 0.69070, 1.7598", \
                        "0.054451, 0.063105, 0.085281, 0.14267, 0.29355, 0.69433, 1.7635", \
                        "0.064200, 0.072698, 0.094610, 0.15189, 0.30296, 0.70403, 1.7734", \
                        "0.086459, 0.096773, 0.11968, 0.17649, 0.32737, 0.72871, 1.7983", \
                        "0.12037, 0.13585, 0.17004, 0.23790, 0.38802, 0.78881, 1.8585", \
                        "0.18013, 0.20125, 0.24948, 0.34912, 0.53329, 0.93204, 2.0003", \
                        "0.30276, 0.33059, 0.39430, 0.52975, 0.79605, 1.2710, 2.3331");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034036, 0.039103, 0.050174, 0.073423, 0.12524, 0.25518, 0.60067", \
                        "0.036037, 0.041238, 0.052515, 0.075965, 0.12788, 0.25790, 0.60336", \
                        "0.041477, 0.047794, 0.060436, 0.084960, 0.13734, 0.26734, 0.61272", \
                        "0.044584, 0.053886, 0.072782, 0.10515, 0.16046, 0.29068, 0.63580", \
                        "0.037754, 0.050284, 0.077433, 0.12794, 0.20714, 0.34322, 0.68785", \
                        "0.0076636, 0.024635, 0.061218, 0.13323, 0.25792, 0.45297, 0.80656", \
                        "-0.080264, -0.056883, -0.0057786, 0.094385, 0.27671, 0.58002, 1.0685");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029359, 0.040700, 0.071507, 0.15468, 0.37729, 0.97194, 2.5603", \
                        "0.029454, 0.040775, 0.071457, 0.15467, 0.37716, 0.97211, 2.5601", \
                        "0.029782, 0.041024, 0.071518, 0.15457, 0.37716, 0.97207, 2.5603", \
                        "0.039159, 0.048723, 0.075530, 0.15502, 0.37743, 0.97204, 2.5604", \
                        "0.059840, 0.073893, 0.10463, 0.17224, 0.37821, 0.97215, 2.5602", \
                        "0.095832, 0.11413, 0.15717, 0.24375, 0.42237, 0.97334, 2.5604", \
                        "0.16812, 0.18932, 0.24148, 0.36093, 0.58986, 1.0664, 2.5606");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017326, 0.021705, 0.031784, 0.055541, 0.11778, 0.29119, 0.76230", \
                        "0.018120, 0.022399, 0.032302, 0.055852, 0.11789, 0.29114, 0.76270", \
                        "0.024312, 0.028014, 0.036437, 0.058006, 0.11865, 0.29124, 0.76286", \
                        "0.038924, 0.044547, 0.054831, 0.072158, 0.12335, 0.29161, 0.76292", \
                        "0.060219, 0.068919, 0.086656, 0.11464, 0.15880, 0.30003, 0.76261", \
                        "0.097712, 0.10914, 0.13426, 0.18155, 0.25329, 0.37836, 0.77561", \
                        "0.17481, 0.18952, 0.22264, 0.28911, 0.40570, 0.59144, 0.93903");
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
                    values ("0.050836, 0.059566, 0.081850, 0.13926, 0.29002, 0.69068, 1.7598", \
                        "0.054455, 0.063106, 0.085259, 0.14267, 0.29355, 0.69434, 1.7635", \
                        "0.064191, 0.072695, 0.094616, 0.15189, 0.30296, 0.70401, 1.7734", \
                        "0.086455, 0.096770, 0.11967, 0.17650, 0.32737, 0.72871, 1.7983", \
                        "0.12036, 0.13586, 0.17004, 0.23789, 0.38801, 0.78879, 1.8585", \
                        "0.18011, 0.20125, 0.24948, 0.34911, 0.53329, 0.93202, 2.0003", \
                        "0.30275, 0.33059, 0.39430, 0.52975, 0.79605, 1.2710, 2.3331");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.034064, 0.039126, 0.050200, 0.073444, 0.12525, 0.25518, 0.60063", \
                        "0.036065, 0.041264, 0.052543, 0.075990, 0.12790, 0.25792, 0.60336", \
                        "0.041487, 0.047810, 0.060448, 0.084973, 0.13735, 0.26736, 0.61271", \
                        "0.044591, 0.053899, 0.072784, 0.10515, 0.16046, 0.29068, 0.63585", \
                        "0.037757, 0.050299, 0.077435, 0.12794, 0.20714, 0.34322, 0.68783", \
                        "0.0076648, 0.024633, 0.061220, 0.13323, 0.25792, 0.45297, 0.80656", \
                        "-0.080260, -0.056882, -0.0057804, 0.094384, 0.27671, 0.58002, 1.0685");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029427, 0.040704, 0.071509, 0.15463, 0.37725, 0.97200, 2.5604", \
                        "0.029442, 0.040765, 0.071426, 0.15466, 0.37721, 0.97209, 2.5602", \
                        "0.029779, 0.041030, 0.071611, 0.15462, 0.37716, 0.97211, 2.5603", \
                        "0.039158, 0.048723, 0.075528, 0.15495, 0.37742, 0.97205, 2.5604", \
                        "0.059839, 0.073815, 0.10464, 0.17232, 0.37834, 0.97190, 2.5602", \
                        "0.095769, 0.11413, 0.15718, 0.24375, 0.42242, 0.97336, 2.5604", \
                        "0.16811, 0.18933, 0.24149, 0.36093, 0.58986, 1.0664, 2.5605");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017365, 0.021721, 0.031787, 0.055531, 0.11776, 0.29118, 0.76277", \
                        "0.018150, 0.022413, 0.032299, 0.055816, 0.11784, 0.29115, 0.76266", \
                        "0.024324, 0.028010, 0.036478, 0.057986, 0.11862, 0.29122, 0.76289", \
                        "0.038925, 0.044541, 0.054818, 0.072158, 0.12334, 0.29166, 0.76285", \
                        "0.060221, 0.068937, 0.086655, 0.11464, 0.15879, 0.30002, 0.76239", \
                        "0.097715, 0.10915, 0.13426, 0.18156, 0.25329, 0.37835, 0.77561", \
                        "0.17482, 0.18953, 0.22263, 0.28911, 0.40570, 0.59144, 0.93887");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.047841, 0.056584, 0.078867, 0.13629, 0.28712, 0.68776, 1.7570", \
                        "0.051685, 0.060319, 0.082495, 0.13995, 0.29095, 0.69183, 1.7610", \
                        "0.061865, 0.070318, 0.092223, 0.14955, 0.30082, 0.70202, 1.7714", \
                        "0.084294, 0.094776, 0.11790, 0.17473, 0.32571, 0.72727, 1.7970", \
                        "0.11837, 0.13399, 0.16842, 0.23659, 0.38671, 0.78778, 1.8576", \
                        "0.17868, 0.19985, 0.24818, 0.34795, 0.53233, 0.93120, 1.9996", \
                        "0.30172, 0.32952, 0.39328, 0.52876, 0.79515, 1.2702, 2.3324");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039349, 0.044574, 0.055870, 0.079424, 0.13154, 0.26167, 0.60702", \
                        "0.040849, 0.046166, 0.057615, 0.081315, 0.13350, 0.26365, 0.60890", \
                        "0.046006, 0.052131, 0.064634, 0.089206, 0.14179, 0.27198, 0.61740", \
                        "0.048133, 0.057546, 0.076512, 0.10843, 0.16377, 0.29409, 0.63938", \
                        "0.039265, 0.052070, 0.079710, 0.13068, 0.20993, 0.34598, 0.69068", \
                        "0.0078880, 0.024976, 0.061794, 0.13451, 0.26017, 0.45552, 0.80899", \
                        "-0.080621, -0.057190, -0.0059812, 0.094414, 0.27756, 0.58232, 1.0709");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028913, 0.040235, 0.071116, 0.15432, 0.37712, 0.97189, 2.5602", \
                        "0.028966, 0.040327, 0.071120, 0.15444, 0.37709, 0.97182, 2.5600", \
                        "0.029511, 0.040645, 0.071124, 0.15447, 0.37714, 0.97178, 2.5602", \
                        "0.039620, 0.049128, 0.075566, 0.15473, 0.37713, 0.97196, 2.5601", \
                        "0.060382, 0.074352, 0.10512, 0.17260, 0.37809, 0.97192, 2.5602", \
                        "0.096295, 0.11457, 0.15757, 0.24405, 0.42267, 0.97292, 2.5602", \
                        "0.16840, 0.18950, 0.24164, 0.36110, 0.58995, 1.0667, 2.5601");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018506, 0.022732, 0.032638, 0.056297, 0.11836, 0.29147, 0.76304", \
                        "0.019076, 0.023242, 0.032995, 0.056484, 0.11843, 0.29126, 0.76315", \
                        "0.024515, 0.028035, 0.036371, 0.058291, 0.11901, 0.29152, 0.76311", \
                        "0.040350, 0.045584, 0.055078, 0.071921, 0.12355, 0.29199, 0.76262", \
                        "0.061529, 0.070388, 0.088122, 0.11563, 0.15910, 0.30044, 0.76322", \
                        "0.098066, 0.10965, 0.13522, 0.18321, 0.25500, 0.37861, 0.77608", \
                        "0.17473, 0.18946, 0.22282, 0.28975, 0.40768, 0.59329, 0.93926");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.011322, 0.013046, 0.017523, 0.029102, 0.059512, 0.14034, 0.35593", \
                        "0.011273, 0.012973, 0.017417, 0.029004, 0.059455, 0.14031, 0.35593", \
                        "0.011201, 0.012853, 0.017235, 0.028799, 0.059310, 0.14025, 0.35591", \
                        "0.011304, 0.012894, 0.017170, 0.028613, 0.059091, 0.14011, 0.35585", \
                        "0.011990, 0.013489, 0.017598, 0.028794, 0.059015, 0.13995, 0.35574", \
                        "0.014564, 0.015849, 0.019613, 0.030327, 0.059914, 0.14026, 0.35577", \
                        "0.022108, 0.023008, 0.026025, 0.035711, 0.064051, 0.14286, 0.35700");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0046419, -0.0061530, -0.010283, -0.021508, -0.051688, -0.13240, -0.34798", \
                        "-0.0046997, -0.0062141, -0.010335, -0.021540, -0.051703, -0.13241, -0.34799", \
                        "-0.0046064, -0.0061705, -0.010335, -0.021553, -0.051711, -0.13241, -0.34799", \
                        "-0.0041140, -0.0057971, -0.010115, -0.021443, -0.051654, -0.13238, -0.34797", \
                        "-0.0027489, -0.0045811, -0.0092251, -0.020920, -0.051364, -0.13222, -0.34790", \
                        "0.00053799, -0.0014386, -0.0064660, -0.018952, -0.050195, -0.13156, -0.34755", \
                        "0.0085071, 0.0062961, 0.00076051, -0.012807, -0.045934, -0.12902, -0.34614");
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
                    values ("0.047832, 0.056574, 0.078858, 0.13628, 0.28712, 0.68776, 1.7569", \
                        "0.051677, 0.060319, 0.082487, 0.13994, 0.29094, 0.69182, 1.7610", \
                        "0.061865, 0.070314, 0.092217, 0.14955, 0.30082, 0.70202, 1.7714", \
                        "0.084293, 0.094775, 0.11790, 0.17472, 0.32570, 0.72727, 1.7969", \
                        "0.11837, 0.13399, 0.16842, 0.23659, 0.38669, 0.78778, 1.8576", \
                        "0.17868, 0.19985, 0.24817, 0.34795, 0.53233, 0.93120, 1.9996", \
                        "0.30172, 0.32951, 0.39328, 0.52876, 0.79515, 1.2702, 2.3324");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039337, 0.044560, 0.055863, 0.079419, 0.13154, 0.26167, 0.60701", \
                        "0.040828, 0.046146, 0.057602, 0.081305, 0.13350, 0.26365, 0.60890", \
                        "0.045995, 0.052127, 0.064625, 0.089199, 0.14179, 0.27195, 0.61740", \
                        "0.048127, 0.057546, 0.076512, 0.10843, 0.16377, 0.29409, 0.63938", \
                        "0.039262, 0.052066, 0.079707, 0.13068, 0.20993, 0.34598, 0.69050", \
                        "0.0078867, 0.024976, 0.061792, 0.13451, 0.26017, 0.45552, 0.80899", \
                        "-0.080625, -0.057191, -0.0059812, 0.094414, 0.27756, 0.58232, 1.0709");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028904, 0.040228, 0.071116, 0.15432, 0.37696, 0.97187, 2.5600", \
                        "0.028959, 0.040308, 0.071120, 0.15443, 0.37707, 0.97182, 2.5599", \
                        "0.029511, 0.040641, 0.071116, 0.15444, 0.37714, 0.97178, 2.5602", \
                        "0.039618, 0.049128, 0.075566, 0.15472, 0.37712, 0.97196, 2.5600", \
                        "0.060356, 0.074321, 0.10512, 0.17260, 0.37809, 0.97192, 2.5602", \
                        "0.096295, 0.11457, 0.15755, 0.24405, 0.42267, 0.97288, 2.5602", \
                        "0.16840, 0.18948, 0.24164, 0.36100, 0.58985, 1.0667, 2.5601");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018504, 0.022731, 0.032638, 0.056275, 0.11836, 0.29137, 0.76304", \
                        "0.019076, 0.023242, 0.032995, 0.056484, 0.11843, 0.29126, 0.76315", \
                        "0.024515, 0.028012, 0.036371, 0.058291, 0.11901, 0.29152, 0.76293", \
                        "0.040350, 0.045584, 0.055072, 0.071921, 0.12355, 0.29199, 0.76262", \
                        "0.061527, 0.070386, 0.088122, 0.11563, 0.15910, 0.30044, 0.76322", \
                        "0.098063, 0.10965, 0.13522, 0.18321, 0.25500, 0.37861, 0.77602", \
                        "0.17473, 0.18945, 0.22282, 0.28975, 0.40768, 0.59329, 0.93923");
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
                    values ("0.047841, 0.056584, 0.078867, 0.13629, 0.28712, 0.68776, 1.7570", \
                        "0.051685, 0.060318, 0.082495, 0.13995, 0.29095, 0.69183, 1.7610", \
                        "0.061860, 0.070318, 0.092223, 0.14955, 0.30082, 0.70202, 1.7714", \
                        "0.084294, 0.094776, 0.11790, 0.17473, 0.32571, 0.72727, 1.7970", \
                        "0.11837, 0.13398, 0.16842, 0.23659, 0.38671, 0.78778, 1.8576", \
                        "0.17868, 0.19985, 0.24818, 0.34794, 0.53233, 0.93120, 1.9996", \
                        "0.30171, 0.32952, 0.39328, 0.52876, 0.79515, 1.2702, 2.3323");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039349, 0.044574, 0.055870, 0.079424, 0.13154, 0.26160, 0.60702", \
                        "0.040849, 0.046166, 0.057615, 0.081315, 0.13350, 0.26365, 0.60889", \
                        "0.046006, 0.052131, 0.064634, 0.089206, 0.14179, 0.27198, 0.61734", \
                        "0.048133, 0.057545, 0.076506, 0.10843, 0.16377, 0.29409, 0.63938", \
                        "0.039265, 0.052070, 0.079710, 0.13068, 0.20993, 0.34598, 0.69068", \
                        "0.0078880, 0.024973, 0.061794, 0.13451, 0.26017, 0.45552, 0.80899", \
                        "-0.080621, -0.057190, -0.0059834, 0.094413, 0.27756, 0.58232, 1.0709");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028913, 0.040235, 0.071115, 0.15431, 0.37712, 0.97189, 2.5602", \
                        "0.028966, 0.040327, 0.071119, 0.15444, 0.37709, 0.97179, 2.5600", \
                        "0.029484, 0.040645, 0.071124, 0.15447, 0.37713, 0.97177, 2.5602", \
                        "0.039620, 0.049125, 0.075565, 0.15473, 0.37713, 0.97196, 2.5601", \
                        "0.060382, 0.074352, 0.10510, 0.17259, 0.37805, 0.97184, 2.5602", \
                        "0.096290, 0.11457, 0.15757, 0.24403, 0.42266, 0.97292, 2.5602", \
                        "0.16839, 0.18950, 0.24162, 0.36110, 0.58995, 1.0667, 2.5600");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018506, 0.022732, 0.032633, 0.056297, 0.11835, 0.29147, 0.76299", \
                        "0.019047, 0.023236, 0.032995, 0.056477, 0.11842, 0.29124, 0.76314", \
                        "0.024508, 0.028035, 0.036368, 0.058286, 0.11901, 0.29136, 0.76311", \
                        "0.040349, 0.045576, 0.055078, 0.071920, 0.12355, 0.29190, 0.76250", \
                        "0.061529, 0.070388, 0.088122, 0.11563, 0.15910, 0.30044, 0.76264", \
                        "0.098066, 0.10965, 0.13522, 0.18320, 0.25500, 0.37861, 0.77608", \
                        "0.17472, 0.18946, 0.22281, 0.28975, 0.40768, 0.59329, 0.93926");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10241, 0.11106, 0.13322, 0.19061, 0.34185, 0.74333, 1.8129", \
                        "0.10647, 0.11516, 0.13731, 0.19468, 0.34594, 0.74746, 1.8170", \
                        "0.11786, 0.12655, 0.14872, 0.20610, 0.35733, 0.75879, 1.8284", \
                        "0.14575, 0.15443, 0.17662, 0.23399, 0.38503, 0.78638, 1.8561", \
                        "0.19472, 0.20345, 0.22571, 0.28319, 0.43420, 0.83529, 1.9048", \
                        "0.27242, 0.28121, 0.30353, 0.36124, 0.51243, 0.91308, 1.9822", \
                        "0.41489, 0.42381, 0.44615, 0.50417, 0.65559, 1.0562, 2.1243");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065748, 0.070785, 0.081771, 0.10489, 0.15658, 0.28650, 0.63192", \
                        "0.069785, 0.074851, 0.085835, 0.10897, 0.16067, 0.29053, 0.63602", \
                        "0.080949, 0.085970, 0.096972, 0.12011, 0.17182, 0.30177, 0.64705", \
                        "0.10730, 0.11247, 0.12364, 0.14693, 0.19870, 0.32864, 0.67391", \
                        "0.15128, 0.15739, 0.17025, 0.19569, 0.24921, 0.37928, 0.72457", \
                        "0.22440, 0.23170, 0.24705, 0.27624, 0.33294, 0.46459, 0.81023", \
                        "0.36127, 0.37024, 0.38901, 0.42450, 0.48839, 0.62300, 0.96880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030608, 0.041733, 0.072074, 0.15492, 0.37740, 0.97210, 2.5604", \
                        "0.030585, 0.041717, 0.072160, 0.15498, 0.37739, 0.97196, 2.5603", \
                        "0.030570, 0.041694, 0.072137, 0.15498, 0.37738, 0.97196, 2.5603", \
                        "0.030593, 0.041692, 0.072115, 0.15496, 0.37739, 0.97199, 2.5604", \
                        "0.033807, 0.043994, 0.072940, 0.15509, 0.37754, 0.97220, 2.5604", \
                        "0.041463, 0.051127, 0.077573, 0.15651, 0.37792, 0.97242, 2.5604", \
                        "0.054941, 0.066157, 0.091960, 0.16495, 0.38211, 0.97368, 2.5607");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018637, 0.022742, 0.032573, 0.056181, 0.11831, 0.29128, 0.76315", \
                        "0.018605, 0.022723, 0.032576, 0.056174, 0.11827, 0.29147, 0.76311", \
                        "0.018607, 0.022746, 0.032588, 0.056202, 0.11825, 0.29148, 0.76312", \
                        "0.019833, 0.023649, 0.032933, 0.056312, 0.11835, 0.29147, 0.76314", \
                        "0.024931, 0.029018, 0.038376, 0.060722, 0.12061, 0.29158, 0.76311", \
                        "0.032104, 0.036752, 0.046955, 0.069094, 0.12645, 0.29442, 0.76300", \
                        "0.043490, 0.048937, 0.060776, 0.084519, 0.13917, 0.29926, 0.76546");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026910, 0.028559, 0.032925, 0.044451, 0.074968, 0.15596, 0.37166", \
                        "0.026668, 0.028319, 0.032688, 0.044215, 0.074730, 0.15573, 0.37144", \
                        "0.026550, 0.028204, 0.032576, 0.044105, 0.074602, 0.15560, 0.37133", \
                        "0.026732, 0.028386, 0.032764, 0.044294, 0.074757, 0.15573, 0.37146", \
                        "0.027573, 0.029218, 0.033581, 0.045104, 0.075542, 0.15648, 0.37219", \
                        "0.030127, 0.031759, 0.036105, 0.047610, 0.078017, 0.15887, 0.37452", \
                        "0.037074, 0.038681, 0.042988, 0.054448, 0.084833, 0.16560, 0.38103");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0094786, 0.0079071, 0.0036828, -0.0076434, -0.037890, -0.11864, -0.33424", \
                        "0.0092547, 0.0076850, 0.0034665, -0.0078524, -0.038095, -0.11884, -0.33444", \
                        "0.0091513, 0.0075854, 0.0033768, -0.0079281, -0.038163, -0.11890, -0.33450", \
                        "0.0093979, 0.0078202, 0.0036066, -0.0076895, -0.037916, -0.11865, -0.33425", \
                        "0.010453, 0.0088369, 0.0045846, -0.0067439, -0.036992, -0.11773, -0.33334", \
                        "0.013397, 0.011716, 0.0073744, -0.0040363, -0.034366, -0.11519, -0.33079", \
                        "0.021098, 0.019284, 0.014706, 0.0029909, -0.027624, -0.10867, -0.32445");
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
                    values ("0.10241, 0.11106, 0.13322, 0.19061, 0.34185, 0.74333, 1.8129", \
                        "0.10647, 0.11516, 0.13731, 0.19468, 0.34594, 0.74746, 1.8170", \
                        "0.11786, 0.12655, 0.14872, 0.20610, 0.35733, 0.75879, 1.8284", \
                        "0.14575, 0.15443, 0.17662, 0.23399, 0.38503, 0.78638, 1.8561", \
                        "0.19472, 0.20345, 0.22571, 0.28319, 0.43420, 0.83529, 1.9048", \
                        "0.27242, 0.28121, 0.30353, 0.36124, 0.51243, 0.91308, 1.9822", \
                        "0.41489, 0.42381, 0.44615, 0.50417, 0.65559, 1.0562, 2.1243");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057572, 0.062828, 0.074169, 0.097752, 0.14990, 0.28004, 0.62534", \
                        "0.061776, 0.067008, 0.078360, 0.10195, 0.15411, 0.28421, 0.62972", \
                        "0.072205, 0.077420, 0.088767, 0.11239, 0.16458, 0.29468, 0.64022", \
                        "0.093355, 0.098563, 0.10987, 0.13354, 0.18579, 0.31598, 0.66127", \
                        "0.10797, 0.11319, 0.12456, 0.14822, 0.20033, 0.33022, 0.67561", \
                        "0.10618, 0.11150, 0.12301, 0.14689, 0.19930, 0.32932, 0.67433", \
                        "0.059222, 0.064986, 0.077206, 0.10195, 0.15541, 0.28766, 0.63407");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.030608, 0.041733, 0.072074, 0.15492, 0.37740, 0.97210, 2.5604", \
                        "0.030585, 0.041717, 0.072160, 0.15498, 0.37739, 0.97196, 2.5602", \
                        "0.030570, 0.041694, 0.072137, 0.15498, 0.37738, 0.97196, 2.5603", \
                        "0.030593, 0.041692, 0.072115, 0.15496, 0.37739, 0.97199, 2.5604", \
                        "0.031069, 0.042253, 0.072617, 0.15507, 0.37753, 0.97220, 2.5604", \
                        "0.031812, 0.042849, 0.073183, 0.15583, 0.37792, 0.97224, 2.5604", \
                        "0.033438, 0.044082, 0.074127, 0.15694, 0.37879, 0.97256, 2.5603");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018551, 0.022742, 0.032573, 0.056181, 0.11831, 0.29128, 0.76315", \
                        "0.018549, 0.022723, 0.032576, 0.056174, 0.11827, 0.29147, 0.76311", \
                        "0.018555, 0.022746, 0.032588, 0.056202, 0.11825, 0.29148, 0.76312", \
                        "0.019085, 0.023119, 0.032796, 0.056312, 0.11835, 0.29147, 0.76314", \
                        "0.019299, 0.023366, 0.033007, 0.056361, 0.11797, 0.29102, 0.76311", \
                        "0.020041, 0.024038, 0.033637, 0.056969, 0.11866, 0.29088, 0.76203", \
                        "0.022651, 0.026661, 0.036098, 0.059150, 0.12125, 0.29463, 0.76349");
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
                    values ("0.049486, 0.057883, 0.079335, 0.13551, 0.28523, 0.68534, 1.7541", \
                        "0.053539, 0.061899, 0.083407, 0.13969, 0.28941, 0.68959, 1.7584", \
                        "0.062005, 0.070369, 0.091911, 0.14840, 0.29830, 0.69850, 1.7674", \
                        "0.072519, 0.081008, 0.10271, 0.15935, 0.30940, 0.70970, 1.7785", \
                        "0.080407, 0.089266, 0.11111, 0.16772, 0.31799, 0.71824, 1.7871", \
                        "0.073744, 0.084070, 0.10732, 0.16419, 0.31437, 0.71463, 1.7833", \
                        "0.019867, 0.033253, 0.061749, 0.12210, 0.27387, 0.67420, 1.7426");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065748, 0.070785, 0.081771, 0.10489, 0.15658, 0.28650, 0.63192", \
                        "0.069785, 0.074851, 0.085835, 0.10897, 0.16067, 0.29053, 0.63602", \
                        "0.080949, 0.085970, 0.096972, 0.12011, 0.17182, 0.30177, 0.64705", \
                        "0.10730, 0.11247, 0.12364, 0.14693, 0.19870, 0.32864, 0.67391", \
                        "0.15128, 0.15739, 0.17025, 0.19569, 0.24921, 0.37928, 0.72457", \
                        "0.22440, 0.23170, 0.24705, 0.27624, 0.33294, 0.46459, 0.81023", \
                        "0.36127, 0.37024, 0.38901, 0.42450, 0.48839, 0.62300, 0.96880");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.029002, 0.040312, 0.071088, 0.15441, 0.37701, 0.97188, 2.5602", \
                        "0.028927, 0.040351, 0.071084, 0.15449, 0.37720, 0.97191, 2.5603", \
                        "0.029205, 0.040459, 0.071174, 0.15444, 0.37716, 0.97193, 2.5602", \
                        "0.030557, 0.041488, 0.071793, 0.15463, 0.37715, 0.97186, 2.5600", \
                        "0.033807, 0.043994, 0.072940, 0.15509, 0.37754, 0.97191, 2.5603", \
                        "0.041463, 0.051127, 0.077573, 0.15651, 0.37785, 0.97242, 2.5602", \
                        "0.054941, 0.066157, 0.091960, 0.16495, 0.38211, 0.97368, 2.5607");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.018637, 0.022663, 0.032303, 0.055715, 0.11777, 0.29114, 0.76270", \
                        "0.018605, 0.022652, 0.032271, 0.055699, 0.11776, 0.29116, 0.76256", \
                        "0.018607, 0.022654, 0.032289, 0.055669, 0.11774, 0.29108, 0.76288", \
                        "0.019833, 0.023649, 0.032933, 0.055983, 0.11786, 0.29101, 0.76295", \
                        "0.024931, 0.029018, 0.038376, 0.060722, 0.12061, 0.29158, 0.76240", \
                        "0.032104, 0.036752, 0.046955, 0.069094, 0.12645, 0.29442, 0.76300", \
                        "0.043490, 0.048937, 0.060776, 0.084519, 0.13917, 0.29926, 0.76546");
                }
            }
        }
    }
}
