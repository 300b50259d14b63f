/* gatelabs standard cells at tt_n40C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__tgmaj_1__tt_n40C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_n40C_1v80") {
        process : 1.0;
        temperature : -40.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_n40C_1v80";
    voltage_map ("VPWR", 1.8000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8000);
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
    cell ("gatelabs__tgmaj_1") {
        area : 6.2560;
        cell_leakage_power : 0.0090509;
        leakage_power () {
            value : 0.018102;
            when : "!A&!CIN&!H";
        }
        leakage_power () {
            value : 0.018102;
            when : "!A&!CIN&H";
        }
        leakage_power () {
            value : 0.012291;
            when : "!A&CIN&!H";
        }
        leakage_power () {
            value : 0.0058109;
            when : "!A&CIN&H";
        }
        leakage_power () {
            value : 0.0058109;
            when : "A&!CIN&!H";
        }
        leakage_power () {
            value : 0.012291;
            when : "A&!CIN&H";
        }
        leakage_power () {
            value : 0.000000078843;
            when : "A&CIN&!H";
        }
        leakage_power () {
            value : 0.000000078843;
            when : "A&CIN&H";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0050937;
            rise_capacitance : 0.0050936;
            fall_capacitance : 0.0050938;
            max_transition : 0.63089;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0054225;
            rise_capacitance : 0.0054233;
            fall_capacitance : 0.0054216;
            max_transition : 0.63662;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0021999;
            rise_capacitance : 0.0021996;
            fall_capacitance : 0.0022001;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0022741;
            rise_capacitance : 0.0022740;
            fall_capacitance : 0.0022743;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "((CIN&H)|(A&!H))";
            max_capacitance : 0.065460;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020827, 0.025950, 0.040484, 0.080820, 0.19004, 0.48251, 1.2640", \
                        "0.024090, 0.028256, 0.041030, 0.079574, 0.18772, 0.47974, 1.2610", \
                        "0.035049, 0.039228, 0.049421, 0.081558, 0.18459, 0.47417, 1.2544", \
                        "0.054745, 0.060982, 0.074510, 0.10334, 0.18842, 0.46593, 1.2410", \
                        "0.087078, 0.097734, 0.11817, 0.15877, 0.23741, 0.47046, 1.2196", \
                        "0.13301, 0.15208, 0.18983, 0.25405, 0.36533, 0.57227, 1.2188", \
                        "0.15804, 0.19742, 0.28043, 0.40646, 0.58482, 0.87525, 1.4193");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015068, 0.018179, 0.026484, 0.048712, 0.10816, 0.26700, 0.69120", \
                        "0.019904, 0.022848, 0.030832, 0.052697, 0.11191, 0.27064, 0.69478", \
                        "0.029720, 0.033659, 0.042391, 0.063025, 0.12112, 0.27927, 0.70317", \
                        "0.044827, 0.050536, 0.063487, 0.089741, 0.14492, 0.30035, 0.72285", \
                        "0.069124, 0.077455, 0.096177, 0.13475, 0.20661, 0.35444, 0.77094", \
                        "0.10880, 0.12153, 0.14954, 0.20533, 0.31063, 0.49728, 0.89320", \
                        "0.16930, 0.19069, 0.23529, 0.32064, 0.47364, 0.74818, 1.2200");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052791, 0.065657, 0.10065, 0.19884, 0.46291, 1.1682, 3.0521", \
                        "0.061970, 0.073770, 0.10664, 0.19986, 0.46284, 1.1682, 3.0521", \
                        "0.090029, 0.10003, 0.12896, 0.21493, 0.46436, 1.1683, 3.0522", \
                        "0.16216, 0.17083, 0.19570, 0.26964, 0.49796, 1.1695, 3.0522", \
                        "0.32993, 0.34049, 0.36378, 0.42673, 0.62302, 1.2383, 3.0526", \
                        "0.69578, 0.71045, 0.74596, 0.81755, 0.98378, 1.5156, 3.1828", \
                        "1.5350, 1.5466, 1.5845, 1.6868, 1.8845, 2.3340, 3.7880");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016725, 0.020943, 0.032621, 0.064212, 0.14891, 0.37505, 0.97905", \
                        "0.019939, 0.023227, 0.033395, 0.064257, 0.14891, 0.37507, 0.97926", \
                        "0.037740, 0.037375, 0.042477, 0.067012, 0.14892, 0.37512, 0.97906", \
                        "0.099154, 0.096215, 0.088889, 0.091909, 0.15498, 0.37515, 0.97912", \
                        "0.25291, 0.24639, 0.23360, 0.21134, 0.21197, 0.38564, 0.97902", \
                        "0.62006, 0.61240, 0.59259, 0.54986, 0.48673, 0.50557, 0.99307", \
                        "1.4686, 1.4606, 1.4396, 1.3854, 1.2682, 1.1020, 1.2342");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0039538, -0.0053069, -0.0089199, -0.018568, -0.044331, -0.11312, -0.29682", \
                        "-0.0039542, -0.0053074, -0.0089204, -0.018568, -0.044331, -0.11312, -0.29682", \
                        "-0.0039544, -0.0053078, -0.0089207, -0.018569, -0.044331, -0.11312, -0.29682", \
                        "-0.0039548, -0.0053078, -0.0089209, -0.018568, -0.044331, -0.11312, -0.29682", \
                        "-0.0039523, -0.0053081, -0.0089210, -0.018569, -0.044331, -0.11312, -0.29682", \
                        "-0.0039551, -0.0053067, -0.0089207, -0.018568, -0.044331, -0.11312, -0.29682", \
                        "-0.0039553, -0.0053085, -0.0089206, -0.018569, -0.044330, -0.11312, -0.29682");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0023356, 0.00098207, -0.0026309, -0.012278, -0.038040, -0.10683, -0.29054", \
                        "0.0023356, 0.00098245, -0.0026305, -0.012278, -0.038040, -0.10683, -0.29053", \
                        "0.0023358, 0.00098299, -0.0026301, -0.012278, -0.038040, -0.10683, -0.29053", \
                        "0.0023358, 0.00098292, -0.0026302, -0.012278, -0.038040, -0.10683, -0.29053", \
                        "0.0023356, 0.00098346, -0.0026301, -0.012278, -0.038040, -0.10683, -0.29053", \
                        "0.0023339, 0.00098288, -0.0026299, -0.012278, -0.038040, -0.10683, -0.29053", \
                        "0.0023353, 0.00098279, -0.0026305, -0.012278, -0.038040, -0.10683, -0.29053");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN&!H";
                sdf_cond : "CIN == 1'b0 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020819, 0.025938, 0.040484, 0.080814, 0.19002, 0.48251, 1.2640", \
                        "0.024083, 0.028250, 0.041030, 0.079574, 0.18772, 0.47973, 1.2610", \
                        "0.035043, 0.039228, 0.049418, 0.081554, 0.18459, 0.47417, 1.2544", \
                        "0.054742, 0.060962, 0.074489, 0.10334, 0.18840, 0.46591, 1.2409", \
                        "0.087078, 0.097280, 0.11817, 0.15876, 0.23741, 0.47045, 1.2195", \
                        "0.13301, 0.15208, 0.18983, 0.25403, 0.36532, 0.57225, 1.2188", \
                        "0.15803, 0.19742, 0.28043, 0.40644, 0.58482, 0.87525, 1.4193");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015062, 0.018176, 0.026483, 0.048712, 0.10815, 0.26700, 0.69120", \
                        "0.019904, 0.022845, 0.030831, 0.052697, 0.11191, 0.27064, 0.69472", \
                        "0.029720, 0.033659, 0.042391, 0.063025, 0.12112, 0.27927, 0.70317", \
                        "0.044827, 0.050535, 0.063486, 0.089739, 0.14492, 0.30032, 0.72285", \
                        "0.069123, 0.077455, 0.096177, 0.13475, 0.20660, 0.35440, 0.77094", \
                        "0.10880, 0.12153, 0.14954, 0.20533, 0.31063, 0.49727, 0.89319", \
                        "0.16930, 0.19069, 0.23529, 0.32064, 0.47364, 0.74817, 1.2200");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052781, 0.065657, 0.10065, 0.19884, 0.46282, 1.1682, 3.0521", \
                        "0.061970, 0.073770, 0.10661, 0.19975, 0.46284, 1.1682, 3.0521", \
                        "0.090024, 0.10003, 0.12895, 0.21490, 0.46436, 1.1683, 3.0522", \
                        "0.16216, 0.17083, 0.19570, 0.26964, 0.49796, 1.1695, 3.0519", \
                        "0.32993, 0.34046, 0.36378, 0.42673, 0.62300, 1.2382, 3.0526", \
                        "0.69578, 0.71045, 0.74595, 0.81755, 0.98373, 1.5156, 3.1828", \
                        "1.5350, 1.5466, 1.5845, 1.6868, 1.8845, 2.3338, 3.7880");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016719, 0.020943, 0.032621, 0.064212, 0.14888, 0.37505, 0.97905", \
                        "0.019939, 0.023225, 0.033395, 0.064247, 0.14891, 0.37507, 0.97898", \
                        "0.037740, 0.037371, 0.042471, 0.067012, 0.14892, 0.37505, 0.97906", \
                        "0.099153, 0.096214, 0.088885, 0.091909, 0.15498, 0.37515, 0.97897", \
                        "0.25291, 0.24639, 0.23360, 0.21133, 0.21196, 0.38564, 0.97902", \
                        "0.62006, 0.61240, 0.59259, 0.54986, 0.48673, 0.50557, 0.99307", \
                        "1.4686, 1.4606, 1.4396, 1.3854, 1.2682, 1.1020, 1.2342");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "CIN&!H";
                sdf_cond : "CIN == 1'b1 && H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020827, 0.025950, 0.040477, 0.080820, 0.19004, 0.48249, 1.2640", \
                        "0.024090, 0.028256, 0.041027, 0.079573, 0.18772, 0.47974, 1.2610", \
                        "0.035049, 0.039178, 0.049421, 0.081558, 0.18456, 0.47414, 1.2543", \
                        "0.054745, 0.060982, 0.074510, 0.10334, 0.18842, 0.46593, 1.2410", \
                        "0.087071, 0.097734, 0.11817, 0.15877, 0.23741, 0.47046, 1.2196", \
                        "0.13298, 0.15208, 0.18981, 0.25405, 0.36533, 0.57227, 1.2188", \
                        "0.15804, 0.19742, 0.28042, 0.40646, 0.58482, 0.87520, 1.4193");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.015068, 0.018179, 0.026484, 0.048708, 0.10816, 0.26696, 0.69111", \
                        "0.019904, 0.022848, 0.030832, 0.052695, 0.11191, 0.27061, 0.69478", \
                        "0.029720, 0.033659, 0.042391, 0.063024, 0.12112, 0.27927, 0.70305", \
                        "0.044827, 0.050536, 0.063487, 0.089741, 0.14492, 0.30035, 0.72283", \
                        "0.069124, 0.077454, 0.096174, 0.13475, 0.20661, 0.35444, 0.77094", \
                        "0.10879, 0.12153, 0.14954, 0.20533, 0.31063, 0.49728, 0.89320", \
                        "0.16930, 0.19068, 0.23529, 0.32064, 0.47364, 0.74818, 1.2200");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052791, 0.065548, 0.10064, 0.19876, 0.46291, 1.1682, 3.0521", \
                        "0.061962, 0.073767, 0.10664, 0.19986, 0.46281, 1.1682, 3.0521", \
                        "0.090029, 0.099962, 0.12896, 0.21493, 0.46432, 1.1682, 3.0521", \
                        "0.16216, 0.17081, 0.19569, 0.26950, 0.49781, 1.1695, 3.0522", \
                        "0.32992, 0.34049, 0.36378, 0.42671, 0.62302, 1.2383, 3.0524", \
                        "0.69578, 0.71044, 0.74596, 0.81755, 0.98378, 1.5156, 3.1828", \
                        "1.5350, 1.5466, 1.5845, 1.6868, 1.8845, 2.3340, 3.7880");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016725, 0.020943, 0.032621, 0.064203, 0.14891, 0.37503, 0.97898", \
                        "0.019939, 0.023227, 0.033392, 0.064257, 0.14889, 0.37501, 0.97926", \
                        "0.037739, 0.037375, 0.042477, 0.067012, 0.14891, 0.37512, 0.97900", \
                        "0.099154, 0.096215, 0.088889, 0.091895, 0.15498, 0.37511, 0.97912", \
                        "0.25291, 0.24639, 0.23360, 0.21134, 0.21197, 0.38556, 0.97896", \
                        "0.62006, 0.61240, 0.59259, 0.54986, 0.48673, 0.50555, 0.99307", \
                        "1.4686, 1.4606, 1.4396, 1.3854, 1.2682, 1.1020, 1.2341");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020166, 0.025252, 0.039636, 0.079612, 0.18790, 0.47787, 1.2526", \
                        "0.023415, 0.027561, 0.040198, 0.078407, 0.18562, 0.47514, 1.2496", \
                        "0.033988, 0.038351, 0.048617, 0.080455, 0.18254, 0.46960, 1.2432", \
                        "0.053407, 0.059962, 0.073478, 0.10232, 0.18659, 0.46156, 1.2300", \
                        "0.085575, 0.095846, 0.11679, 0.15756, 0.23595, 0.46670, 1.2090", \
                        "0.12835, 0.14866, 0.18719, 0.25242, 0.36360, 0.56949, 1.2096", \
                        "0.15192, 0.19114, 0.27541, 0.40363, 0.58273, 0.87231, 1.4123");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014824, 0.017937, 0.026230, 0.048423, 0.10780, 0.26647, 0.69010", \
                        "0.019638, 0.022595, 0.030575, 0.052406, 0.11154, 0.27007, 0.69378", \
                        "0.029425, 0.033353, 0.042117, 0.062735, 0.12075, 0.27869, 0.70212", \
                        "0.044407, 0.050173, 0.063144, 0.089396, 0.14456, 0.29975, 0.72180", \
                        "0.068546, 0.077036, 0.095732, 0.13428, 0.20619, 0.35386, 0.76990", \
                        "0.10786, 0.12075, 0.14884, 0.20481, 0.31024, 0.49682, 0.89209", \
                        "0.16802, 0.18926, 0.23436, 0.32006, 0.47307, 0.74742, 1.2190");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052143, 0.064753, 0.099481, 0.19633, 0.45704, 1.1536, 3.0140", \
                        "0.060923, 0.072655, 0.10518, 0.19739, 0.45700, 1.1536, 3.0139", \
                        "0.088953, 0.098887, 0.12743, 0.21242, 0.45852, 1.1536, 3.0139", \
                        "0.16119, 0.16967, 0.19407, 0.26713, 0.49217, 1.1549, 3.0139", \
                        "0.32868, 0.33921, 0.36235, 0.42429, 0.61751, 1.2240, 3.0143", \
                        "0.69444, 0.70894, 0.74419, 0.81527, 0.97863, 1.5021, 3.1456", \
                        "1.5338, 1.5453, 1.5825, 1.6840, 1.8801, 2.3219, 3.7535");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016824, 0.021070, 0.032666, 0.064208, 0.14878, 0.37463, 0.97785", \
                        "0.020199, 0.023421, 0.033412, 0.064250, 0.14878, 0.37466, 0.97811", \
                        "0.038697, 0.038022, 0.042773, 0.067179, 0.14881, 0.37477, 0.97813", \
                        "0.10010, 0.097373, 0.090137, 0.092216, 0.15503, 0.37473, 0.97805", \
                        "0.25394, 0.24754, 0.23484, 0.21302, 0.21268, 0.38532, 0.97803", \
                        "0.62107, 0.61350, 0.59393, 0.55164, 0.48907, 0.50629, 0.99222", \
                        "1.4696, 1.4617, 1.4410, 1.3874, 1.2712, 1.1058, 1.2348");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0044478, -0.0057989, -0.0094122, -0.019061, -0.044824, -0.11362, -0.29732", \
                        "-0.0044485, -0.0058002, -0.0094132, -0.019061, -0.044824, -0.11362, -0.29732", \
                        "-0.0044483, -0.0058013, -0.0094140, -0.019062, -0.044824, -0.11362, -0.29732", \
                        "-0.0044492, -0.0058014, -0.0094146, -0.019062, -0.044824, -0.11362, -0.29732", \
                        "-0.0044462, -0.0058021, -0.0094145, -0.019063, -0.044824, -0.11362, -0.29732", \
                        "-0.0044485, -0.0058004, -0.0094146, -0.019062, -0.044824, -0.11362, -0.29732", \
                        "-0.0044495, -0.0058024, -0.0094143, -0.019063, -0.044824, -0.11362, -0.29732");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0028288, 0.0014739, -0.0021387, -0.011785, -0.037547, -0.10634, -0.29004", \
                        "0.0028292, 0.0014755, -0.0021373, -0.011785, -0.037546, -0.10634, -0.29004", \
                        "0.0028292, 0.0014763, -0.0021367, -0.011784, -0.037547, -0.10634, -0.29004", \
                        "0.0028292, 0.0014763, -0.0021366, -0.011784, -0.037546, -0.10634, -0.29004", \
                        "0.0028294, 0.0014763, -0.0021361, -0.011784, -0.037546, -0.10634, -0.29004", \
                        "0.0028277, 0.0014761, -0.0021362, -0.011784, -0.037546, -0.10634, -0.29004", \
                        "0.0028292, 0.0014767, -0.0021369, -0.011784, -0.037546, -0.10634, -0.29004");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&H";
                sdf_cond : "A == 1'b0 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020148, 0.025242, 0.039636, 0.079609, 0.18790, 0.47785, 1.2526", \
                        "0.023409, 0.027556, 0.040198, 0.078397, 0.18559, 0.47514, 1.2496", \
                        "0.033988, 0.038351, 0.048617, 0.080446, 0.18254, 0.46958, 1.2432", \
                        "0.053407, 0.059962, 0.073478, 0.10232, 0.18659, 0.46156, 1.2300", \
                        "0.085570, 0.095846, 0.11679, 0.15755, 0.23595, 0.46670, 1.2090", \
                        "0.12835, 0.14865, 0.18719, 0.25242, 0.36359, 0.56949, 1.2096", \
                        "0.15192, 0.19114, 0.27541, 0.40363, 0.58273, 0.87231, 1.4123");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014819, 0.017934, 0.026230, 0.048423, 0.10780, 0.26642, 0.69009", \
                        "0.019638, 0.022593, 0.030574, 0.052406, 0.11154, 0.27007, 0.69378", \
                        "0.029425, 0.033352, 0.042117, 0.062732, 0.12075, 0.27869, 0.70212", \
                        "0.044407, 0.050173, 0.063144, 0.089395, 0.14456, 0.29975, 0.72178", \
                        "0.068546, 0.077034, 0.095732, 0.13428, 0.20619, 0.35386, 0.76990", \
                        "0.10786, 0.12075, 0.14884, 0.20480, 0.31023, 0.49682, 0.89207", \
                        "0.16802, 0.18926, 0.23436, 0.32006, 0.47307, 0.74742, 1.2189");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052130, 0.064753, 0.099301, 0.19633, 0.45704, 1.1536, 3.0140", \
                        "0.060923, 0.072655, 0.10510, 0.19739, 0.45700, 1.1536, 3.0139", \
                        "0.088951, 0.098881, 0.12739, 0.21242, 0.45849, 1.1536, 3.0139", \
                        "0.16118, 0.16967, 0.19407, 0.26709, 0.49212, 1.1549, 3.0139", \
                        "0.32868, 0.33921, 0.36235, 0.42429, 0.61751, 1.2240, 3.0141", \
                        "0.69444, 0.70894, 0.74418, 0.81527, 0.97863, 1.5021, 3.1456", \
                        "1.5338, 1.5453, 1.5825, 1.6840, 1.8801, 2.3219, 3.7535");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016802, 0.021070, 0.032666, 0.064203, 0.14878, 0.37463, 0.97785", \
                        "0.020199, 0.023419, 0.033412, 0.064250, 0.14877, 0.37466, 0.97811", \
                        "0.038697, 0.038021, 0.042769, 0.067057, 0.14881, 0.37468, 0.97813", \
                        "0.10010, 0.097370, 0.090135, 0.092210, 0.15503, 0.37473, 0.97803", \
                        "0.25394, 0.24754, 0.23484, 0.21302, 0.21265, 0.38532, 0.97788", \
                        "0.62107, 0.61349, 0.59393, 0.55164, 0.48907, 0.50629, 0.99218", \
                        "1.4696, 1.4617, 1.4410, 1.3874, 1.2712, 1.1058, 1.2348");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A&H";
                sdf_cond : "A == 1'b1 && H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.020166, 0.025252, 0.039633, 0.079612, 0.18789, 0.47787, 1.2526", \
                        "0.023415, 0.027561, 0.040193, 0.078407, 0.18562, 0.47512, 1.2495", \
                        "0.033986, 0.038338, 0.048616, 0.080455, 0.18254, 0.46960, 1.2430", \
                        "0.053398, 0.059945, 0.073470, 0.10232, 0.18657, 0.46155, 1.2299", \
                        "0.085575, 0.095829, 0.11679, 0.15756, 0.23595, 0.46669, 1.2090", \
                        "0.12835, 0.14866, 0.18718, 0.25240, 0.36360, 0.56949, 1.2096", \
                        "0.15192, 0.19114, 0.27541, 0.40362, 0.58273, 0.87230, 1.4122");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.014824, 0.017937, 0.026228, 0.048418, 0.10780, 0.26647, 0.69010", \
                        "0.019638, 0.022595, 0.030575, 0.052404, 0.11154, 0.27007, 0.69378", \
                        "0.029425, 0.033353, 0.042117, 0.062735, 0.12074, 0.27869, 0.70212", \
                        "0.044407, 0.050173, 0.063144, 0.089396, 0.14456, 0.29975, 0.72180", \
                        "0.068546, 0.077036, 0.095732, 0.13428, 0.20619, 0.35386, 0.76990", \
                        "0.10786, 0.12075, 0.14884, 0.20481, 0.31024, 0.49682, 0.89209", \
                        "0.16802, 0.18926, 0.23436, 0.32006, 0.47307, 0.74740, 1.2190");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.052143, 0.064712, 0.099481, 0.19632, 0.45702, 1.1536, 3.0140", \
                        "0.060897, 0.072537, 0.10518, 0.19734, 0.45690, 1.1536, 3.0137", \
                        "0.088953, 0.098887, 0.12743, 0.21224, 0.45852, 1.1536, 3.0137", \
                        "0.16119, 0.16967, 0.19400, 0.26713, 0.49217, 1.1549, 3.0139", \
                        "0.32868, 0.33921, 0.36235, 0.42429, 0.61751, 1.2240, 3.0143", \
                        "0.69444, 0.70894, 0.74419, 0.81527, 0.97857, 1.5021, 3.1456", \
                        "1.5338, 1.5453, 1.5825, 1.6840, 1.8801, 2.3218, 3.7535");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016824, 0.021033, 0.032647, 0.064208, 0.14878, 0.37456, 0.97784", \
                        "0.020197, 0.023421, 0.033406, 0.064246, 0.14878, 0.37464, 0.97805", \
                        "0.038697, 0.038022, 0.042773, 0.067179, 0.14880, 0.37477, 0.97811", \
                        "0.10010, 0.097373, 0.090137, 0.092216, 0.15501, 0.37472, 0.97805", \
                        "0.25394, 0.24754, 0.23483, 0.21302, 0.21268, 0.38532, 0.97803", \
                        "0.62107, 0.61350, 0.59393, 0.55164, 0.48907, 0.50628, 0.99222", \
                        "1.4696, 1.4617, 1.4410, 1.3874, 1.2712, 1.1058, 1.2347");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025858, 0.031542, 0.046723, 0.087663, 0.19723, 0.48987, 1.2713", \
                        "0.032364, 0.037782, 0.052652, 0.093370, 0.20281, 0.49540, 1.2769", \
                        "0.049973, 0.054704, 0.068295, 0.10759, 0.21612, 0.50833, 1.2896", \
                        "0.088907, 0.095739, 0.10952, 0.14473, 0.24905, 0.53898, 1.3193", \
                        "0.15519, 0.16860, 0.19569, 0.24066, 0.33471, 0.61438, 1.3898", \
                        "0.26908, 0.29264, 0.34188, 0.42930, 0.55548, 0.80907, 1.5618", \
                        "0.46843, 0.50840, 0.59390, 0.74908, 0.99154, 1.3148, 2.0018");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017153, 0.020366, 0.028829, 0.051206, 0.11075, 0.26965, 0.69385", \
                        "0.022784, 0.025990, 0.034417, 0.056739, 0.11624, 0.27511, 0.69924", \
                        "0.033801, 0.038108, 0.047440, 0.069759, 0.12906, 0.28776, 0.71186", \
                        "0.048520, 0.055485, 0.070534, 0.099356, 0.15914, 0.31736, 0.74120", \
                        "0.066054, 0.077294, 0.10132, 0.14734, 0.22716, 0.38668, 0.80925", \
                        "0.080355, 0.098634, 0.13752, 0.21091, 0.33762, 0.54466, 0.96870", \
                        "0.068074, 0.098549, 0.16306, 0.28266, 0.48488, 0.81282, 1.3355");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049210, 0.062995, 0.099806, 0.19881, 0.46274, 1.1682, 3.0521", \
                        "0.050079, 0.063466, 0.099956, 0.19883, 0.46276, 1.1683, 3.0521", \
                        "0.057252, 0.069319, 0.10286, 0.19895, 0.46280, 1.1684, 3.0522", \
                        "0.078224, 0.090031, 0.12069, 0.20789, 0.46310, 1.1682, 3.0522", \
                        "0.12162, 0.13589, 0.16872, 0.25220, 0.48330, 1.1682, 3.0521", \
                        "0.19681, 0.21820, 0.26574, 0.36098, 0.58504, 1.2077, 3.0521", \
                        "0.32455, 0.35953, 0.43382, 0.57628, 0.83471, 1.4322, 3.1211");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016296, 0.020733, 0.032556, 0.064210, 0.14891, 0.37497, 0.97909", \
                        "0.017162, 0.021197, 0.032548, 0.064236, 0.14891, 0.37498, 0.97903", \
                        "0.022776, 0.026104, 0.035666, 0.064579, 0.14889, 0.37501, 0.97898", \
                        "0.035729, 0.040059, 0.050161, 0.074117, 0.14994, 0.37510, 0.97895", \
                        "0.059401, 0.065743, 0.080071, 0.10922, 0.17254, 0.37650, 0.97915", \
                        "0.10265, 0.11181, 0.13347, 0.17598, 0.25478, 0.42428, 0.98027", \
                        "0.18278, 0.19765, 0.23028, 0.29412, 0.40932, 0.61344, 1.0735");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("-0.0026317, -0.0039852, -0.0075981, -0.017246, -0.043008, -0.11180, -0.29550", \
                        "-0.0026321, -0.0039852, -0.0075982, -0.017246, -0.043008, -0.11180, -0.29550", \
                        "-0.0026319, -0.0039852, -0.0075981, -0.017246, -0.043008, -0.11180, -0.29550", \
                        "-0.0026319, -0.0039852, -0.0075982, -0.017246, -0.043008, -0.11180, -0.29550", \
                        "-0.0026297, -0.0039843, -0.0075977, -0.017246, -0.043008, -0.11180, -0.29550", \
                        "-0.0026312, -0.0039846, -0.0075977, -0.017246, -0.043008, -0.11180, -0.29550", \
                        "-0.0026308, -0.0039848, -0.0075979, -0.017246, -0.043008, -0.11180, -0.29550");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.0010348, -0.00031809, -0.0039310, -0.013579, -0.039341, -0.10813, -0.29184", \
                        "0.0010348, -0.00031819, -0.0039310, -0.013579, -0.039341, -0.10813, -0.29184", \
                        "0.0010348, -0.00031818, -0.0039310, -0.013579, -0.039341, -0.10813, -0.29183", \
                        "0.0010348, -0.00031821, -0.0039310, -0.013579, -0.039341, -0.10813, -0.29184", \
                        "0.0010344, -0.00031861, -0.0039310, -0.013579, -0.039341, -0.10813, -0.29184", \
                        "0.0010339, -0.00031935, -0.0039311, -0.013578, -0.039340, -0.10813, -0.29183", \
                        "0.0010353, -0.00031810, -0.0039317, -0.013579, -0.039341, -0.10813, -0.29183");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&CIN";
                sdf_cond : "A == 1'b0 && CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025858, 0.031542, 0.046723, 0.087405, 0.19609, 0.48620, 1.2611", \
                        "0.032364, 0.037782, 0.052643, 0.093087, 0.20165, 0.49176, 1.2665", \
                        "0.049973, 0.054704, 0.068248, 0.10725, 0.21490, 0.50465, 1.2793", \
                        "0.088907, 0.095739, 0.10952, 0.14436, 0.24780, 0.53526, 1.3089", \
                        "0.15519, 0.16860, 0.19566, 0.24034, 0.33343, 0.61073, 1.3795", \
                        "0.26908, 0.29264, 0.34162, 0.42841, 0.55413, 0.80541, 1.5515", \
                        "0.46843, 0.50840, 0.59338, 0.74746, 0.98858, 1.3109, 1.9916");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.017153, 0.020366, 0.028829, 0.051206, 0.11075, 0.26965, 0.69385", \
                        "0.022784, 0.025990, 0.034417, 0.056739, 0.11624, 0.27511, 0.69924", \
                        "0.033801, 0.038108, 0.047440, 0.069759, 0.12906, 0.28776, 0.71186", \
                        "0.048520, 0.055485, 0.070534, 0.099356, 0.15914, 0.31736, 0.74120", \
                        "0.066054, 0.077294, 0.10132, 0.14734, 0.22716, 0.38668, 0.80925", \
                        "0.080355, 0.098634, 0.13752, 0.21091, 0.33762, 0.54466, 0.96870", \
                        "0.068074, 0.098549, 0.16306, 0.28266, 0.48488, 0.81282, 1.3355");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.048539, 0.062171, 0.098695, 0.19629, 0.45689, 1.1535, 3.0141", \
                        "0.049406, 0.062563, 0.098643, 0.19606, 0.45696, 1.1535, 3.0139", \
                        "0.056594, 0.068327, 0.10158, 0.19628, 0.45704, 1.1536, 3.0139", \
                        "0.077805, 0.089463, 0.11964, 0.20528, 0.45718, 1.1536, 3.0138", \
                        "0.12131, 0.13530, 0.16756, 0.24962, 0.47748, 1.1536, 3.0140", \
                        "0.19606, 0.21727, 0.26445, 0.35859, 0.57925, 1.1933, 3.0141", \
                        "0.32345, 0.35815, 0.43185, 0.57309, 0.82877, 1.4179, 3.0834");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016296, 0.020733, 0.032556, 0.064210, 0.14891, 0.37497, 0.97909", \
                        "0.017071, 0.021103, 0.032538, 0.064236, 0.14891, 0.37498, 0.97903", \
                        "0.022690, 0.026010, 0.035614, 0.064579, 0.14889, 0.37501, 0.97898", \
                        "0.035406, 0.039825, 0.049990, 0.073999, 0.14994, 0.37510, 0.97895", \
                        "0.058831, 0.065223, 0.079648, 0.10890, 0.17247, 0.37650, 0.97915", \
                        "0.10206, 0.11135, 0.13274, 0.17554, 0.25442, 0.42428, 0.98027", \
                        "0.18211, 0.19712, 0.23005, 0.29365, 0.40910, 0.61341, 1.0735");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!CIN";
                sdf_cond : "A == 1'b1 && CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.025689, 0.031403, 0.046687, 0.087663, 0.19723, 0.48987, 1.2713", \
                        "0.032239, 0.037695, 0.052652, 0.093370, 0.20281, 0.49540, 1.2769", \
                        "0.049806, 0.054603, 0.068295, 0.10759, 0.21612, 0.50833, 1.2896", \
                        "0.088524, 0.095589, 0.10951, 0.14473, 0.24905, 0.53898, 1.3193", \
                        "0.15490, 0.16857, 0.19569, 0.24066, 0.33471, 0.61438, 1.3898", \
                        "0.26867, 0.29246, 0.34188, 0.42930, 0.55548, 0.80907, 1.5618", \
                        "0.46805, 0.50830, 0.59390, 0.74908, 0.99154, 1.3148, 2.0018");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016600, 0.019798, 0.028237, 0.050576, 0.11004, 0.26876, 0.69251", \
                        "0.022242, 0.025441, 0.033845, 0.056126, 0.11555, 0.27423, 0.69798", \
                        "0.033153, 0.037457, 0.046842, 0.069154, 0.12838, 0.28691, 0.71063", \
                        "0.047771, 0.054738, 0.069800, 0.098655, 0.15847, 0.31649, 0.73987", \
                        "0.065276, 0.076542, 0.10048, 0.14649, 0.22639, 0.38583, 0.80791", \
                        "0.079506, 0.097816, 0.13661, 0.21001, 0.33663, 0.54373, 0.96732", \
                        "0.067132, 0.097632, 0.16193, 0.28170, 0.48380, 0.81158, 1.3341");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049210, 0.062995, 0.099806, 0.19881, 0.46274, 1.1682, 3.0521", \
                        "0.050079, 0.063466, 0.099956, 0.19883, 0.46276, 1.1683, 3.0521", \
                        "0.057252, 0.069319, 0.10286, 0.19895, 0.46280, 1.1684, 3.0522", \
                        "0.078224, 0.090031, 0.12069, 0.20789, 0.46310, 1.1682, 3.0522", \
                        "0.12162, 0.13589, 0.16872, 0.25220, 0.48330, 1.1682, 3.0521", \
                        "0.19681, 0.21820, 0.26574, 0.36098, 0.58504, 1.2077, 3.0521", \
                        "0.32455, 0.35953, 0.43382, 0.57628, 0.83471, 1.4322, 3.1211");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016267, 0.020709, 0.032551, 0.064187, 0.14872, 0.37472, 0.97769", \
                        "0.017162, 0.021197, 0.032548, 0.064194, 0.14876, 0.37465, 0.97822", \
                        "0.022776, 0.026104, 0.035666, 0.064541, 0.14876, 0.37474, 0.97802", \
                        "0.035729, 0.040059, 0.050161, 0.074117, 0.14979, 0.37475, 0.97803", \
                        "0.059401, 0.065743, 0.080071, 0.10922, 0.17254, 0.37606, 0.97799", \
                        "0.10265, 0.11181, 0.13347, 0.17598, 0.25478, 0.42394, 0.97874", \
                        "0.18278, 0.19765, 0.23028, 0.29412, 0.40932, 0.61344, 1.0727");
                }
            }
        }
    }
}
