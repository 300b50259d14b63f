/* gatelabs standard cells at tt_027C_1v80: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__tt_027C_1v80") {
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
    nom_voltage : 1.8000;
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        temperature : 27.000;
        voltage : 1.8000;
    }
    default_operating_conditions : "tt_027C_1v80";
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.021072;
        leakage_power () {
            value : 0.023857;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.022338;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.017155;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.020937;
            when : "CIN&H";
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
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0078187;
            rise_capacitance : 0.0048143;
            fall_capacitance : 0.010823;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010167;
            rise_capacitance : 0.0010163;
            fall_capacitance : 0.0010172;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.00057939;
            rise_capacitance : 0.00057973;
            fall_capacitance : 0.00057905;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.065400;
            max_transition : 1.5000;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16269, 0.18087, 0.22742, 0.34533, 0.64560, 1.4324, 3.5253", \
                        "0.16674, 0.18488, 0.23140, 0.34927, 0.64963, 1.4364, 3.5294", \
                        "0.17624, 0.19431, 0.24053, 0.35797, 0.65849, 1.4457, 3.5389", \
                        "0.19798, 0.21568, 0.26107, 0.37762, 0.67858, 1.4672, 3.5612", \
                        "0.24977, 0.26745, 0.31251, 0.42817, 0.72905, 1.5194, 3.6151", \
                        "0.40748, 0.43038, 0.48278, 0.59174, 0.85548, 1.6378, 3.7367", \
                        "0.75438, 0.78731, 0.86421, 1.0256, 1.3294, 2.0306, 4.0068");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15471, 0.16776, 0.19946, 0.27490, 0.45573, 0.89286, 1.9539", \
                        "0.15919, 0.17222, 0.20392, 0.27941, 0.46024, 0.89740, 1.9582", \
                        "0.17128, 0.18433, 0.21602, 0.29155, 0.47238, 0.90955, 1.9704", \
                        "0.20214, 0.21508, 0.24677, 0.32242, 0.50338, 0.94064, 2.0016", \
                        "0.27113, 0.28403, 0.31571, 0.39173, 0.57326, 1.0109, 2.0721", \
                        "0.39143, 0.40444, 0.43642, 0.51370, 0.69835, 1.1386, 2.2024", \
                        "0.60274, 0.61594, 0.64821, 0.72454, 0.90856, 1.3582, 2.4319");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.075754, 0.093850, 0.14215, 0.27187, 0.62063, 1.5534, 4.0444", \
                        "0.075886, 0.093620, 0.14210, 0.27185, 0.62072, 1.5532, 4.0444", \
                        "0.075803, 0.093828, 0.14215, 0.27195, 0.62073, 1.5534, 4.0445", \
                        "0.075660, 0.093816, 0.14199, 0.27197, 0.62070, 1.5533, 4.0445", \
                        "0.077161, 0.094662, 0.14219, 0.27188, 0.62074, 1.5533, 4.0444", \
                        "0.10326, 0.12137, 0.16261, 0.27482, 0.62080, 1.5534, 4.0444", \
                        "0.13806, 0.16324, 0.22368, 0.34773, 0.63062, 1.5541, 4.0446");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066262, 0.078796, 0.11067, 0.18801, 0.36692, 0.77539, 1.7292", \
                        "0.066276, 0.078794, 0.11067, 0.18804, 0.36692, 0.77537, 1.7293", \
                        "0.066499, 0.078944, 0.11086, 0.18816, 0.36697, 0.77536, 1.7293", \
                        "0.070169, 0.082107, 0.11201, 0.18803, 0.36692, 0.77536, 1.7293", \
                        "0.082130, 0.093999, 0.12389, 0.19314, 0.36700, 0.77543, 1.7292", \
                        "0.11068, 0.12259, 0.15079, 0.21831, 0.38136, 0.77718, 1.7303", \
                        "0.16913, 0.18380, 0.21674, 0.28369, 0.43437, 0.81092, 1.7395");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.026505, 0.029085, 0.035727, 0.053227, 0.10114, 0.22608, 0.55735", \
                        "0.026600, 0.029149, 0.035716, 0.053044, 0.10098, 0.22593, 0.55720", \
                        "0.027388, 0.029878, 0.036379, 0.053204, 0.10089, 0.22594, 0.55725", \
                        "0.030353, 0.032808, 0.039230, 0.056039, 0.10184, 0.22717, 0.55870", \
                        "0.037991, 0.040695, 0.047499, 0.064650, 0.10890, 0.23250, 0.56444", \
                        "0.054196, 0.057508, 0.065674, 0.084969, 0.13088, 0.24819, 0.57951", \
                        "0.089794, 0.093832, 0.10377, 0.12709, 0.17955, 0.30137, 0.61415");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.022140, 0.020880, 0.017420, 0.0079244, -0.017680, -0.086466, -0.27014", \
                        "0.021882, 0.020629, 0.017185, 0.0076992, -0.017942, -0.086734, -0.27039", \
                        "0.021582, 0.020330, 0.016889, 0.0074058, -0.018285, -0.087035, -0.27072", \
                        "0.021350, 0.020088, 0.016635, 0.0071690, -0.018471, -0.087209, -0.27088", \
                        "0.021273, 0.019991, 0.016525, 0.0070849, -0.018514, -0.087209, -0.27087", \
                        "0.021757, 0.020444, 0.016940, 0.0074894, -0.018072, -0.086741, -0.27035", \
                        "0.023521, 0.022169, 0.018594, 0.0090870, -0.016473, -0.085093, -0.26871");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!H";
                sdf_cond : "H == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.16269, 0.18087, 0.22742, 0.34533, 0.64560, 1.4324, 3.5253", \
                        "0.16674, 0.18488, 0.23140, 0.34927, 0.64963, 1.4364, 3.5294", \
                        "0.17624, 0.19431, 0.24053, 0.35797, 0.65849, 1.4457, 3.5389", \
                        "0.19798, 0.21568, 0.26107, 0.37762, 0.67858, 1.4672, 3.5612", \
                        "0.24977, 0.26745, 0.31251, 0.42817, 0.72905, 1.5194, 3.6151", \
                        "0.35574, 0.37468, 0.42211, 0.54118, 0.84464, 1.6378, 3.7367", \
                        "0.56784, 0.58893, 0.64083, 0.76841, 1.0871, 1.8967, 4.0068");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.15471, 0.16776, 0.19946, 0.27490, 0.45573, 0.89286, 1.9539", \
                        "0.15919, 0.17222, 0.20392, 0.27941, 0.46024, 0.89740, 1.9582", \
                        "0.17128, 0.18433, 0.21602, 0.29155, 0.47238, 0.90955, 1.9704", \
                        "0.20214, 0.21508, 0.24677, 0.32242, 0.50338, 0.94064, 2.0016", \
                        "0.27113, 0.28403, 0.31571, 0.39173, 0.57326, 1.0109, 2.0721", \
                        "0.39143, 0.40444, 0.43642, 0.51370, 0.69835, 1.1386, 2.2024", \
                        "0.60274, 0.61594, 0.64821, 0.72454, 0.90856, 1.3582, 2.4319");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.075754, 0.093850, 0.14215, 0.27187, 0.62063, 1.5534, 4.0444", \
                        "0.075886, 0.093620, 0.14210, 0.27185, 0.62072, 1.5532, 4.0444", \
                        "0.075803, 0.093828, 0.14215, 0.27195, 0.62073, 1.5534, 4.0445", \
                        "0.075660, 0.093816, 0.14199, 0.27197, 0.62070, 1.5533, 4.0445", \
                        "0.077161, 0.094662, 0.14219, 0.27188, 0.62074, 1.5533, 4.0444", \
                        "0.081488, 0.099072, 0.14611, 0.27482, 0.62080, 1.5534, 4.0444", \
                        "0.086897, 0.10407, 0.15132, 0.27954, 0.62661, 1.5541, 4.0446");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066262, 0.078796, 0.11067, 0.18801, 0.36692, 0.77539, 1.7292", \
                        "0.066276, 0.078794, 0.11067, 0.18801, 0.36692, 0.77537, 1.7293", \
                        "0.066276, 0.078785, 0.11067, 0.18801, 0.36692, 0.77536, 1.7293", \
                        "0.066297, 0.078826, 0.11069, 0.18803, 0.36692, 0.77536, 1.7293", \
                        "0.067377, 0.079617, 0.11114, 0.18820, 0.36700, 0.77543, 1.7292", \
                        "0.072358, 0.084019, 0.11463, 0.19185, 0.37054, 0.77718, 1.7303", \
                        "0.082342, 0.092753, 0.12067, 0.19348, 0.37245, 0.78883, 1.7395");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "H";
                sdf_cond : "H == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.094829, 0.10977, 0.14862, 0.24869, 0.50944, 1.1999, 3.0405", \
                        "0.10071, 0.11553, 0.15415, 0.25406, 0.51493, 1.2057, 3.0464", \
                        "0.11481, 0.12939, 0.16762, 0.26735, 0.52853, 1.2197, 3.0608", \
                        "0.15004, 0.16438, 0.20217, 0.30157, 0.56311, 1.2550, 3.0966", \
                        "0.23570, 0.25056, 0.28858, 0.38797, 0.64963, 1.3423, 3.1849", \
                        "0.40748, 0.43038, 0.48278, 0.59174, 0.85548, 1.5495, 3.3935", \
                        "0.75438, 0.78731, 0.86421, 1.0256, 1.3294, 2.0306, 3.8778");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.082734, 0.095327, 0.12646, 0.20158, 0.38257, 0.82016, 1.8816", \
                        "0.078198, 0.090958, 0.12227, 0.19761, 0.37876, 0.81654, 1.8780", \
                        "0.073129, 0.086080, 0.11767, 0.19331, 0.37469, 0.81259, 1.8741", \
                        "0.069796, 0.083239, 0.11455, 0.18978, 0.37102, 0.80861, 1.8699", \
                        "0.059757, 0.075179, 0.11066, 0.18971, 0.36885, 0.80467, 1.8639", \
                        "0.029588, 0.048382, 0.091148, 0.18024, 0.37357, 0.80749, 1.8628", \
                        "-0.065898, -0.039549, 0.019803, 0.13644, 0.36022, 0.83169, 1.8884");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064401, 0.082428, 0.13064, 0.25829, 0.59916, 1.5098, 3.9415", \
                        "0.064451, 0.082489, 0.13061, 0.25834, 0.59914, 1.5098, 3.9416", \
                        "0.064557, 0.082494, 0.13061, 0.25837, 0.59912, 1.5098, 3.9416", \
                        "0.064635, 0.082522, 0.13062, 0.25834, 0.59911, 1.5097, 3.9415", \
                        "0.072916, 0.088435, 0.13225, 0.25838, 0.59925, 1.5098, 3.9416", \
                        "0.10326, 0.12137, 0.16261, 0.26988, 0.59935, 1.5099, 3.9417", \
                        "0.13806, 0.16324, 0.22368, 0.34773, 0.63062, 1.5100, 3.9417");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065348, 0.078100, 0.11033, 0.18793, 0.36685, 0.77529, 1.7292", \
                        "0.066002, 0.078547, 0.11058, 0.18804, 0.36691, 0.77530, 1.7292", \
                        "0.066499, 0.078944, 0.11086, 0.18816, 0.36697, 0.77533, 1.7293", \
                        "0.070169, 0.082107, 0.11201, 0.18690, 0.36636, 0.77506, 1.7290", \
                        "0.082130, 0.093999, 0.12389, 0.19314, 0.36392, 0.77268, 1.7278", \
                        "0.11068, 0.12259, 0.15079, 0.21831, 0.38136, 0.76971, 1.7226", \
                        "0.16913, 0.18380, 0.21674, 0.28369, 0.43437, 0.81092, 1.7192");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14362, 0.16159, 0.20734, 0.32283, 0.62019, 1.4054, 3.4977", \
                        "0.14817, 0.16608, 0.21174, 0.32717, 0.62467, 1.4100, 3.5024", \
                        "0.16011, 0.17783, 0.22300, 0.33819, 0.63614, 1.4220, 3.5147", \
                        "0.19125, 0.20857, 0.25306, 0.36770, 0.66632, 1.4535, 3.5471", \
                        "0.26333, 0.28066, 0.32499, 0.43912, 0.73757, 1.5259, 3.6208", \
                        "0.41192, 0.43042, 0.47706, 0.59442, 0.89526, 1.6854, 3.7824", \
                        "0.71810, 0.73886, 0.79032, 0.91689, 1.2331, 2.0378, 4.1437");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.098320, 0.11094, 0.14196, 0.21686, 0.39746, 0.83467, 1.8956", \
                        "0.10332, 0.11596, 0.14705, 0.22199, 0.40264, 0.83989, 1.9009", \
                        "0.11747, 0.13021, 0.16152, 0.23666, 0.41745, 0.85478, 1.9158", \
                        "0.15753, 0.17044, 0.20203, 0.27778, 0.45914, 0.89677, 1.9579", \
                        "0.25877, 0.27166, 0.30349, 0.37997, 0.56251, 1.0013, 2.0635", \
                        "0.48447, 0.50121, 0.53838, 0.61694, 0.80104, 1.2422, 2.3072", \
                        "0.94591, 0.97079, 1.0262, 1.1369, 1.3403, 1.7857, 2.8562");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.075853, 0.093897, 0.14211, 0.27201, 0.62071, 1.5532, 4.0446", \
                        "0.075914, 0.093669, 0.14211, 0.27193, 0.62073, 1.5533, 4.0446", \
                        "0.075654, 0.093747, 0.14209, 0.27192, 0.62062, 1.5534, 4.0444", \
                        "0.075894, 0.093865, 0.14213, 0.27210, 0.62076, 1.5532, 4.0443", \
                        "0.076592, 0.094048, 0.14198, 0.27207, 0.62079, 1.5534, 4.0446", \
                        "0.079523, 0.096845, 0.14442, 0.27333, 0.62089, 1.5533, 4.0446", \
                        "0.082908, 0.10025, 0.14769, 0.27652, 0.62400, 1.5534, 4.0447");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066065, 0.078717, 0.11072, 0.18812, 0.36700, 0.77543, 1.7294", \
                        "0.066083, 0.078725, 0.11075, 0.18813, 0.36701, 0.77542, 1.7294", \
                        "0.066113, 0.078758, 0.11077, 0.18816, 0.36702, 0.77541, 1.7294", \
                        "0.066483, 0.079077, 0.11109, 0.18838, 0.36713, 0.77548, 1.7294", \
                        "0.071971, 0.083107, 0.11335, 0.18950, 0.36768, 0.77584, 1.7295", \
                        "0.10923, 0.11780, 0.13988, 0.20174, 0.37090, 0.77732, 1.7304", \
                        "0.18403, 0.19674, 0.22511, 0.28500, 0.41381, 0.78572, 1.7338");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.023428, 0.026350, 0.033759, 0.052275, 0.099581, 0.22421, 0.55538", \
                        "0.023586, 0.026496, 0.033881, 0.052385, 0.099726, 0.22438, 0.55557", \
                        "0.024340, 0.027195, 0.034474, 0.052936, 0.10039, 0.22516, 0.55643", \
                        "0.027123, 0.029898, 0.037041, 0.055402, 0.10302, 0.22808, 0.55955", \
                        "0.034634, 0.037421, 0.044562, 0.062874, 0.11051, 0.23587, 0.56765", \
                        "0.051007, 0.053927, 0.061356, 0.080108, 0.12818, 0.25396, 0.58630", \
                        "0.085675, 0.088850, 0.096816, 0.11664, 0.16653, 0.29445, 0.62850");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.012697, 0.011400, 0.0078781, -0.0016789, -0.027388, -0.096146, -0.27982", \
                        "0.012659, 0.011369, 0.0078517, -0.0016997, -0.027400, -0.096158, -0.27983", \
                        "0.012685, 0.011399, 0.0078997, -0.0016294, -0.027307, -0.096046, -0.27971", \
                        "0.012988, 0.011695, 0.0082060, -0.0012700, -0.026898, -0.095609, -0.27926", \
                        "0.014231, 0.012901, 0.0093625, -0.00013064, -0.025720, -0.094378, -0.27800", \
                        "0.017937, 0.016529, 0.012838, 0.0031512, -0.022542, -0.091279, -0.27484", \
                        "0.026856, 0.025425, 0.021629, 0.011641, -0.014504, -0.083511, -0.26732");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!CIN";
                sdf_cond : "CIN == 1'b0";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10153, 0.11672, 0.15580, 0.25585, 0.51633, 1.2066, 3.0471", \
                        "0.10619, 0.12125, 0.16015, 0.26018, 0.52090, 1.2114, 3.0520", \
                        "0.11774, 0.13249, 0.17101, 0.27105, 0.53233, 1.2234, 3.0644", \
                        "0.14418, 0.15868, 0.19668, 0.29635, 0.55806, 1.2500, 3.0915", \
                        "0.19498, 0.20969, 0.24795, 0.34750, 0.60932, 1.3021, 3.1445", \
                        "0.28900, 0.30478, 0.34509, 0.44839, 0.71462, 1.4105, 3.2552", \
                        "0.47076, 0.48875, 0.53356, 0.64497, 0.92540, 1.6395, 3.4961");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.098320, 0.11094, 0.14196, 0.21686, 0.39746, 0.83467, 1.8956", \
                        "0.10332, 0.11596, 0.14705, 0.22199, 0.40264, 0.83989, 1.9009", \
                        "0.11747, 0.13021, 0.16152, 0.23666, 0.41745, 0.85478, 1.9158", \
                        "0.15753, 0.17044, 0.20203, 0.27778, 0.45914, 0.89677, 1.9579", \
                        "0.25877, 0.27166, 0.30349, 0.37997, 0.56251, 1.0013, 2.0635", \
                        "0.48447, 0.50121, 0.53838, 0.61694, 0.80104, 1.2422, 2.3072", \
                        "0.94591, 0.97079, 1.0262, 1.1369, 1.3403, 1.7857, 2.8562");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065256, 0.083183, 0.13079, 0.25828, 0.59911, 1.5098, 3.9416", \
                        "0.065313, 0.083076, 0.13080, 0.25842, 0.59921, 1.5098, 3.9415", \
                        "0.065273, 0.083066, 0.13082, 0.25840, 0.59922, 1.5098, 3.9415", \
                        "0.065348, 0.083068, 0.13069, 0.25821, 0.59907, 1.5098, 3.9415", \
                        "0.067157, 0.084593, 0.13178, 0.25857, 0.59914, 1.5098, 3.9416", \
                        "0.070303, 0.087455, 0.13429, 0.26111, 0.60005, 1.5099, 3.9417", \
                        "0.074626, 0.091662, 0.13784, 0.26450, 0.60520, 1.5122, 3.9418");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.066065, 0.078717, 0.11072, 0.18812, 0.36700, 0.77543, 1.7294", \
                        "0.066083, 0.078725, 0.11075, 0.18813, 0.36701, 0.77542, 1.7294", \
                        "0.066113, 0.078758, 0.11077, 0.18816, 0.36702, 0.77541, 1.7294", \
                        "0.066483, 0.079077, 0.11109, 0.18838, 0.36713, 0.77548, 1.7294", \
                        "0.071971, 0.083107, 0.11335, 0.18950, 0.36768, 0.77584, 1.7295", \
                        "0.10923, 0.11780, 0.13988, 0.20174, 0.37090, 0.77732, 1.7304", \
                        "0.18403, 0.19674, 0.22509, 0.28497, 0.41381, 0.78572, 1.7338");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "CIN";
                sdf_cond : "CIN == 1'b1";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.14362, 0.16159, 0.20734, 0.32283, 0.62019, 1.4054, 3.4977", \
                        "0.14817, 0.16608, 0.21174, 0.32717, 0.62467, 1.4100, 3.5024", \
                        "0.16011, 0.17783, 0.22300, 0.33819, 0.63614, 1.4220, 3.5147", \
                        "0.19125, 0.20857, 0.25306, 0.36770, 0.66632, 1.4535, 3.5471", \
                        "0.26333, 0.28066, 0.32499, 0.43912, 0.73757, 1.5259, 3.6208", \
                        "0.41192, 0.43042, 0.47706, 0.59442, 0.89526, 1.6854, 3.7824", \
                        "0.71810, 0.73886, 0.79032, 0.91689, 1.2331, 2.0378, 4.1437");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.092985, 0.10547, 0.13634, 0.21113, 0.39176, 0.82910, 1.8902", \
                        "0.098323, 0.11085, 0.14178, 0.21660, 0.39723, 0.83453, 1.8956", \
                        "0.11331, 0.12600, 0.15713, 0.23217, 0.41289, 0.85027, 1.9113", \
                        "0.15457, 0.16734, 0.19884, 0.27444, 0.45568, 0.89333, 1.9546", \
                        "0.25673, 0.26945, 0.30105, 0.37731, 0.55971, 0.99840, 2.0605", \
                        "0.48238, 0.49918, 0.53626, 0.61466, 0.79853, 1.2396, 2.3043", \
                        "0.94356, 0.96827, 1.0239, 1.1346, 1.3379, 1.7831, 2.8534");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.075853, 0.093897, 0.14211, 0.27201, 0.62071, 1.5532, 4.0446", \
                        "0.075914, 0.093669, 0.14211, 0.27193, 0.62073, 1.5533, 4.0446", \
                        "0.075654, 0.093747, 0.14209, 0.27192, 0.62062, 1.5534, 4.0444", \
                        "0.075894, 0.093865, 0.14213, 0.27210, 0.62076, 1.5532, 4.0443", \
                        "0.076592, 0.094048, 0.14198, 0.27207, 0.62079, 1.5534, 4.0446", \
                        "0.079523, 0.096845, 0.14442, 0.27333, 0.62089, 1.5533, 4.0446", \
                        "0.082908, 0.10025, 0.14769, 0.27652, 0.62400, 1.5534, 4.0447");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.064633, 0.077512, 0.10994, 0.18767, 0.36669, 0.77516, 1.7290", \
                        "0.064649, 0.077493, 0.10990, 0.18768, 0.36669, 0.77518, 1.7291", \
                        "0.064704, 0.077588, 0.10999, 0.18769, 0.36670, 0.77515, 1.7291", \
                        "0.065204, 0.077968, 0.11026, 0.18785, 0.36679, 0.77523, 1.7290", \
                        "0.071320, 0.082461, 0.11256, 0.18895, 0.36735, 0.77555, 1.7294", \
                        "0.10893, 0.11772, 0.13970, 0.20134, 0.37055, 0.77701, 1.7302", \
                        "0.18368, 0.19635, 0.22511, 0.28500, 0.41378, 0.78548, 1.7338");
                }
            }
        }
    }
}
