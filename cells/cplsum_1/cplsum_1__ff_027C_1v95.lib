/* gatelabs standard cells at ff_027C_1v95: characterized with ngspice by gatelabs::charz */
library ("gatelabs__cplsum_1__ff_027C_1v95") {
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
    cell ("gatelabs__cplsum_1") {
        area : 13.763;
        cell_leakage_power : 0.056740;
        leakage_power () {
            value : 0.060418;
            when : "!CIN&!H";
        }
        leakage_power () {
            value : 0.074755;
            when : "!CIN&H";
        }
        leakage_power () {
            value : 0.044459;
            when : "CIN&!H";
        }
        leakage_power () {
            value : 0.047328;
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
            capacitance : 0.0088000;
            rise_capacitance : 0.0054434;
            fall_capacitance : 0.012157;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("H") {
            direction : "input";
            capacitance : 0.0010693;
            rise_capacitance : 0.0010687;
            fall_capacitance : 0.0010700;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("HN") {
            direction : "input";
            capacitance : 0.0010196;
            rise_capacitance : 0.0010199;
            fall_capacitance : 0.0010194;
            max_transition : 1.5000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "output";
            function : "((!CIN&H)|(CIN&!H))";
            max_capacitance : 0.089653;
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
                    values ("0.11998, 0.13224, 0.16417, 0.24613, 0.45637, 1.0082, 2.4769", \
                        "0.12346, 0.13568, 0.16754, 0.24944, 0.45981, 1.0117, 2.4805", \
                        "0.13127, 0.14338, 0.17489, 0.25637, 0.46701, 1.0195, 2.4885", \
                        "0.14948, 0.16135, 0.19230, 0.27300, 0.48388, 1.0376, 2.5074", \
                        "0.20073, 0.21296, 0.24180, 0.31359, 0.52397, 1.0787, 2.5500", \
                        "0.35462, 0.37115, 0.41097, 0.49862, 0.68548, 1.1707, 2.6434", \
                        "0.68067, 0.70230, 0.75506, 0.87392, 1.1178, 1.6163, 2.9087");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10243, 0.10905, 0.12536, 0.16509, 0.26304, 0.50568, 1.1032", \
                        "0.10622, 0.11285, 0.12918, 0.16893, 0.26691, 0.50952, 1.1070", \
                        "0.11708, 0.12369, 0.14001, 0.17980, 0.27781, 0.52044, 1.1180", \
                        "0.14435, 0.15092, 0.16728, 0.20720, 0.30534, 0.54800, 1.1455", \
                        "0.19689, 0.20350, 0.21993, 0.26027, 0.35877, 0.60176, 1.1996", \
                        "0.29291, 0.29971, 0.31631, 0.35635, 0.45504, 0.70045, 1.3004", \
                        "0.48526, 0.49266, 0.51006, 0.55046, 0.64822, 0.89228, 1.4984");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065779, 0.078877, 0.11434, 0.20936, 0.46460, 1.1469, 2.9691", \
                        "0.065774, 0.078926, 0.11429, 0.20957, 0.46454, 1.1468, 2.9692", \
                        "0.065795, 0.078866, 0.11442, 0.20941, 0.46447, 1.1468, 2.9690", \
                        "0.066013, 0.079057, 0.11437, 0.20963, 0.46450, 1.1467, 2.9690", \
                        "0.074051, 0.084716, 0.11568, 0.21011, 0.46455, 1.1469, 2.9693", \
                        "0.095389, 0.11079, 0.14735, 0.22804, 0.46619, 1.1468, 2.9692", \
                        "0.11643, 0.13640, 0.18464, 0.29415, 0.51880, 1.1510, 2.9692");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039752, 0.045978, 0.062280, 0.10348, 0.20277, 0.43741, 1.0077", \
                        "0.039761, 0.045970, 0.062271, 0.10353, 0.20278, 0.43747, 1.0078", \
                        "0.040162, 0.046688, 0.062902, 0.10368, 0.20288, 0.43747, 1.0078", \
                        "0.045705, 0.051933, 0.067849, 0.10617, 0.20269, 0.43737, 1.0077", \
                        "0.062028, 0.068334, 0.083265, 0.11898, 0.20847, 0.43757, 1.0079", \
                        "0.094860, 0.10319, 0.12147, 0.15918, 0.23847, 0.44989, 1.0095", \
                        "0.15401, 0.16597, 0.19226, 0.24549, 0.33725, 0.51780, 1.0334");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.032660, 0.035802, 0.044064, 0.065309, 0.12292, 0.27675, 0.68576", \
                        "0.033026, 0.036122, 0.044256, 0.065395, 0.12278, 0.27660, 0.68571", \
                        "0.035037, 0.038054, 0.046011, 0.066935, 0.12308, 0.27711, 0.68624", \
                        "0.041190, 0.044192, 0.052067, 0.072817, 0.12757, 0.28022, 0.68966", \
                        "0.055899, 0.059240, 0.067781, 0.089145, 0.14410, 0.28990, 0.69984", \
                        "0.089980, 0.093790, 0.10348, 0.12730, 0.18473, 0.33032, 0.72457", \
                        "0.16732, 0.17182, 0.18311, 0.21043, 0.27494, 0.42728, 0.81399");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028417, 0.026853, 0.022674, 0.011380, -0.018910, -0.099681, -0.31527", \
                        "0.028087, 0.026559, 0.022366, 0.011061, -0.019217, -0.099988, -0.31561", \
                        "0.027847, 0.026303, 0.022135, 0.010838, -0.019439, -0.10019, -0.31580", \
                        "0.028000, 0.026434, 0.022282, 0.011041, -0.019192, -0.099961, -0.31556", \
                        "0.029339, 0.027758, 0.023571, 0.012345, -0.017849, -0.098576, -0.31420", \
                        "0.033526, 0.031900, 0.027627, 0.016341, -0.013824, -0.094554, -0.31011", \
                        "0.063906, 0.059521, 0.049325, 0.027976, -0.0032148, -0.083934, -0.29956");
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
                    values ("0.11998, 0.13224, 0.16417, 0.24613, 0.45637, 1.0082, 2.4769", \
                        "0.12346, 0.13568, 0.16754, 0.24944, 0.45981, 1.0117, 2.4805", \
                        "0.13127, 0.14338, 0.17489, 0.25637, 0.46701, 1.0195, 2.4885", \
                        "0.14948, 0.16135, 0.19230, 0.27300, 0.48388, 1.0376, 2.5074", \
                        "0.19040, 0.20236, 0.23324, 0.31359, 0.52397, 1.0787, 2.5500", \
                        "0.27043, 0.28313, 0.31564, 0.39844, 0.61180, 1.1693, 2.6434", \
                        "0.42543, 0.43954, 0.47495, 0.56337, 0.78751, 1.3609, 2.8473");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10243, 0.10905, 0.12536, 0.16509, 0.26304, 0.50568, 1.1032", \
                        "0.10622, 0.11285, 0.12918, 0.16893, 0.26691, 0.50952, 1.1070", \
                        "0.11708, 0.12369, 0.14001, 0.17980, 0.27781, 0.52044, 1.1180", \
                        "0.14435, 0.15092, 0.16728, 0.20720, 0.30534, 0.54800, 1.1455", \
                        "0.19689, 0.20350, 0.21993, 0.26027, 0.35877, 0.60176, 1.1996", \
                        "0.29291, 0.29971, 0.31631, 0.35635, 0.45504, 0.70045, 1.3004", \
                        "0.48526, 0.49266, 0.51006, 0.55046, 0.64822, 0.89228, 1.4984");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065779, 0.078877, 0.11434, 0.20936, 0.46460, 1.1469, 2.9691", \
                        "0.065774, 0.078926, 0.11429, 0.20957, 0.46454, 1.1468, 2.9692", \
                        "0.065795, 0.078866, 0.11442, 0.20941, 0.46447, 1.1468, 2.9690", \
                        "0.066013, 0.079057, 0.11437, 0.20963, 0.46450, 1.1467, 2.9690", \
                        "0.067920, 0.080705, 0.11568, 0.21011, 0.46455, 1.1469, 2.9693", \
                        "0.072450, 0.084806, 0.11944, 0.21293, 0.46619, 1.1468, 2.9692", \
                        "0.077206, 0.090207, 0.12454, 0.21832, 0.47197, 1.1510, 2.9692");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039752, 0.045978, 0.062280, 0.10348, 0.20265, 0.43739, 1.0077", \
                        "0.039761, 0.045970, 0.062271, 0.10348, 0.20267, 0.43735, 1.0076", \
                        "0.039772, 0.045995, 0.062283, 0.10348, 0.20267, 0.43738, 1.0076", \
                        "0.040132, 0.046263, 0.062438, 0.10352, 0.20269, 0.43737, 1.0077", \
                        "0.043386, 0.049029, 0.064451, 0.10468, 0.20322, 0.43757, 1.0079", \
                        "0.049649, 0.054598, 0.068427, 0.10647, 0.20455, 0.44040, 1.0095", \
                        "0.060756, 0.065238, 0.077403, 0.11144, 0.20523, 0.44016, 1.0164");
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
                    values ("0.071107, 0.081439, 0.10874, 0.17972, 0.36393, 0.84941, 2.1418", \
                        "0.076611, 0.086838, 0.11389, 0.18456, 0.36879, 0.85454, 2.1471", \
                        "0.090386, 0.10036, 0.12694, 0.19705, 0.38119, 0.86744, 2.1605", \
                        "0.12445, 0.13426, 0.16032, 0.22965, 0.41337, 0.89990, 2.1936", \
                        "0.20073, 0.21296, 0.24180, 0.31085, 0.49371, 0.97994, 2.2742", \
                        "0.35462, 0.37115, 0.41097, 0.49862, 0.68548, 1.1707, 2.4644", \
                        "0.68067, 0.70230, 0.75506, 0.87392, 1.1178, 1.6163, 2.9087");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.049030, 0.055579, 0.071904, 0.11198, 0.21049, 0.45359, 1.0516", \
                        "0.045559, 0.052195, 0.068643, 0.10883, 0.20743, 0.45071, 1.0487", \
                        "0.042338, 0.049001, 0.065486, 0.10581, 0.20457, 0.44790, 1.0461", \
                        "0.036130, 0.043831, 0.061951, 0.10347, 0.20194, 0.44528, 1.0433", \
                        "0.020002, 0.029419, 0.051482, 0.097972, 0.20069, 0.44363, 1.0416", \
                        "-0.030360, -0.017687, 0.012395, 0.074582, 0.19434, 0.44845, 1.0470", \
                        "-0.17047, -0.15263, -0.11084, -0.021393, 0.14604, 0.44784, 1.0715");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.055582, 0.068940, 0.10414, 0.19703, 0.44459, 1.1058, 2.8713", \
                        "0.055686, 0.069026, 0.10418, 0.19714, 0.44482, 1.1058, 2.8714", \
                        "0.055903, 0.069110, 0.10422, 0.19718, 0.44483, 1.1058, 2.8716", \
                        "0.057184, 0.069626, 0.10426, 0.19703, 0.44464, 1.1058, 2.8716", \
                        "0.074051, 0.084716, 0.11394, 0.19884, 0.44486, 1.1059, 2.8716", \
                        "0.095389, 0.11079, 0.14735, 0.22804, 0.45028, 1.1059, 2.8717", \
                        "0.11643, 0.13640, 0.18464, 0.29415, 0.51880, 1.1155, 2.8714");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.038804, 0.045129, 0.061723, 0.10339, 0.20277, 0.43741, 1.0077", \
                        "0.039333, 0.045649, 0.062067, 0.10353, 0.20278, 0.43747, 1.0078", \
                        "0.040162, 0.046688, 0.062902, 0.10368, 0.20288, 0.43747, 1.0078", \
                        "0.045705, 0.051933, 0.067849, 0.10617, 0.20266, 0.43735, 1.0077", \
                        "0.062028, 0.068334, 0.083265, 0.11898, 0.20847, 0.43692, 1.0073", \
                        "0.094860, 0.10319, 0.12147, 0.15918, 0.23847, 0.44989, 1.0068", \
                        "0.15401, 0.16597, 0.19226, 0.24549, 0.33725, 0.51780, 1.0334");
                }
            }
            timing () {
                related_pin : "H";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.10511, 0.11721, 0.14853, 0.22892, 0.43757, 0.98877, 2.4574", \
                        "0.10935, 0.12140, 0.15262, 0.23296, 0.44173, 0.99307, 2.4618", \
                        "0.12084, 0.13271, 0.16361, 0.24374, 0.45282, 1.0047, 2.4737", \
                        "0.14939, 0.16105, 0.19150, 0.27104, 0.48012, 1.0327, 2.5024", \
                        "0.20969, 0.22154, 0.25226, 0.33164, 0.54032, 1.0932, 2.5638", \
                        "0.33065, 0.34335, 0.37571, 0.45825, 0.67066, 1.2260, 2.6984", \
                        "0.57925, 0.59340, 0.62907, 0.71811, 0.94278, 1.5150, 2.9989");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060523, 0.067001, 0.083178, 0.12294, 0.22108, 0.46384, 1.0615", \
                        "0.065517, 0.072013, 0.088226, 0.12803, 0.22617, 0.46903, 1.0665", \
                        "0.079797, 0.086330, 0.10263, 0.14259, 0.24090, 0.48377, 1.0815", \
                        "0.11740, 0.12402, 0.14050, 0.18075, 0.27947, 0.52269, 1.1207", \
                        "0.20167, 0.21019, 0.22982, 0.27197, 0.37140, 0.61556, 1.2146", \
                        "0.36832, 0.38053, 0.40897, 0.46830, 0.58086, 0.82706, 1.4282", \
                        "0.70670, 0.72354, 0.76331, 0.84795, 1.0110, 1.3029, 1.9096");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065795, 0.078869, 0.11443, 0.20928, 0.46467, 1.1467, 2.9690", \
                        "0.065758, 0.078947, 0.11427, 0.20954, 0.46469, 1.1468, 2.9690", \
                        "0.065806, 0.079008, 0.11434, 0.20961, 0.46473, 1.1468, 2.9692", \
                        "0.066000, 0.079011, 0.11441, 0.20962, 0.46471, 1.1467, 2.9692", \
                        "0.067725, 0.080683, 0.11543, 0.20952, 0.46479, 1.1469, 2.9692", \
                        "0.070554, 0.083403, 0.11800, 0.21226, 0.46569, 1.1470, 2.9692", \
                        "0.073772, 0.086619, 0.12129, 0.21544, 0.46997, 1.1492, 2.9695");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039191, 0.045550, 0.062066, 0.10342, 0.20266, 0.43736, 1.0077", \
                        "0.039133, 0.045530, 0.062051, 0.10342, 0.20266, 0.43737, 1.0077", \
                        "0.039167, 0.045553, 0.062107, 0.10350, 0.20272, 0.43740, 1.0077", \
                        "0.041835, 0.047630, 0.063448, 0.10423, 0.20308, 0.43757, 1.0078", \
                        "0.061095, 0.066106, 0.078474, 0.11207, 0.20516, 0.43843, 1.0083", \
                        "0.096459, 0.10383, 0.12036, 0.15583, 0.23084, 0.44323, 1.0102", \
                        "0.14694, 0.15674, 0.17948, 0.22794, 0.32283, 0.50912, 1.0203");
                }
            }
            internal_power () {
                related_pin : "H";
                rise_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.028816, 0.032205, 0.041000, 0.063522, 0.12176, 0.27535, 0.68438", \
                        "0.029197, 0.032562, 0.041320, 0.063830, 0.12211, 0.27575, 0.68481", \
                        "0.030830, 0.034139, 0.042785, 0.065230, 0.12363, 0.27745, 0.68662", \
                        "0.036063, 0.039306, 0.047815, 0.070079, 0.12852, 0.28262, 0.69201", \
                        "0.048507, 0.051766, 0.060275, 0.082474, 0.14080, 0.29507, 0.70478", \
                        "0.075176, 0.078550, 0.087305, 0.10993, 0.16885, 0.32371, 0.73402", \
                        "0.13205, 0.13568, 0.14497, 0.16866, 0.22945, 0.38723, 0.80017");
                }
                fall_power ("energy_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.016264, 0.014705, 0.010516, -0.00076129, -0.030955, -0.11167, -0.32723", \
                        "0.016386, 0.014829, 0.010636, -0.00062194, -0.030810, -0.11151, -0.32707", \
                        "0.016914, 0.015361, 0.011187, -0.000037722, -0.030201, -0.11089, -0.32644", \
                        "0.018787, 0.017207, 0.012997, 0.0017419, -0.028418, -0.10910, -0.32465", \
                        "0.024115, 0.022469, 0.018104, 0.0066277, -0.023699, -0.10450, -0.32011", \
                        "0.036613, 0.034992, 0.030649, 0.019037, -0.011803, -0.093191, -0.30918", \
                        "0.064443, 0.062906, 0.058746, 0.047371, 0.016595, -0.065659, -0.28299");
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
                    values ("0.077086, 0.087557, 0.11479, 0.18513, 0.36839, 0.85320, 2.1453", \
                        "0.081338, 0.091699, 0.11878, 0.18905, 0.37248, 0.85751, 2.1497", \
                        "0.091662, 0.10181, 0.12855, 0.19867, 0.38246, 0.86795, 2.1605", \
                        "0.11217, 0.12215, 0.14848, 0.21813, 0.40185, 0.88790, 2.1810", \
                        "0.14781, 0.15808, 0.18499, 0.25524, 0.43937, 0.92610, 2.2199", \
                        "0.21115, 0.22223, 0.25070, 0.32401, 0.51326, 1.0044, 2.3009", \
                        "0.32903, 0.34157, 0.37328, 0.45283, 0.65334, 1.1630, 2.4748");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.060523, 0.067001, 0.083178, 0.12294, 0.22108, 0.46384, 1.0615", \
                        "0.065517, 0.072013, 0.088226, 0.12803, 0.22617, 0.46903, 1.0665", \
                        "0.079797, 0.086330, 0.10263, 0.14259, 0.24090, 0.48377, 1.0815", \
                        "0.11740, 0.12402, 0.14050, 0.18075, 0.27947, 0.52269, 1.1207", \
                        "0.20167, 0.21019, 0.22982, 0.27197, 0.37140, 0.61556, 1.2146", \
                        "0.36832, 0.38053, 0.40897, 0.46830, 0.58086, 0.82706, 1.4282", \
                        "0.70670, 0.72354, 0.76331, 0.84795, 1.0110, 1.3029, 1.9096");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.056849, 0.069961, 0.10460, 0.19734, 0.44470, 1.1059, 2.8716", \
                        "0.056964, 0.069902, 0.10451, 0.19736, 0.44473, 1.1058, 2.8714", \
                        "0.056940, 0.069956, 0.10455, 0.19725, 0.44475, 1.1058, 2.8714", \
                        "0.057397, 0.070257, 0.10449, 0.19726, 0.44480, 1.1058, 2.8714", \
                        "0.059715, 0.072304, 0.10630, 0.19805, 0.44484, 1.1059, 2.8714", \
                        "0.063178, 0.075614, 0.10892, 0.20112, 0.44731, 1.1059, 2.8716", \
                        "0.068149, 0.080465, 0.11369, 0.20527, 0.45295, 1.1120, 2.8715");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.039191, 0.045550, 0.062066, 0.10342, 0.20266, 0.43736, 1.0077", \
                        "0.039133, 0.045530, 0.062051, 0.10342, 0.20263, 0.43737, 1.0077", \
                        "0.039167, 0.045553, 0.062107, 0.10350, 0.20272, 0.43740, 1.0077", \
                        "0.041835, 0.047630, 0.063448, 0.10423, 0.20308, 0.43757, 1.0078", \
                        "0.061038, 0.065969, 0.078410, 0.11205, 0.20516, 0.43843, 1.0083", \
                        "0.096459, 0.10329, 0.11991, 0.15565, 0.23055, 0.44321, 1.0102", \
                        "0.14632, 0.15612, 0.17882, 0.22690, 0.32229, 0.50844, 1.0202");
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
                    values ("0.10511, 0.11721, 0.14853, 0.22892, 0.43757, 0.98877, 2.4574", \
                        "0.10935, 0.12140, 0.15262, 0.23296, 0.44173, 0.99307, 2.4618", \
                        "0.12084, 0.13271, 0.16361, 0.24374, 0.45282, 1.0047, 2.4737", \
                        "0.14939, 0.16105, 0.19150, 0.27104, 0.48012, 1.0327, 2.5024", \
                        "0.20969, 0.22154, 0.25226, 0.33164, 0.54032, 1.0932, 2.5638", \
                        "0.33065, 0.34335, 0.37571, 0.45825, 0.67066, 1.2260, 2.6984", \
                        "0.57925, 0.59340, 0.62907, 0.71811, 0.94278, 1.5150, 2.9989");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.057142, 0.063494, 0.079522, 0.11927, 0.21754, 0.46045, 1.0583", \
                        "0.062434, 0.068807, 0.084876, 0.12466, 0.22291, 0.46589, 1.0637", \
                        "0.077374, 0.083807, 0.099966, 0.13988, 0.23828, 0.48127, 1.0791", \
                        "0.11570, 0.12220, 0.13850, 0.17867, 0.27740, 0.52072, 1.1188", \
                        "0.19997, 0.20851, 0.22814, 0.27018, 0.36955, 0.61374, 1.2128", \
                        "0.36643, 0.37867, 0.40705, 0.46639, 0.57899, 0.82514, 1.4262", \
                        "0.70447, 0.72128, 0.76090, 0.84553, 1.0085, 1.3007, 1.9073");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.065795, 0.078869, 0.11443, 0.20928, 0.46467, 1.1467, 2.9690", \
                        "0.065758, 0.078947, 0.11427, 0.20954, 0.46469, 1.1468, 2.9690", \
                        "0.065806, 0.079008, 0.11434, 0.20961, 0.46473, 1.1468, 2.9692", \
                        "0.066000, 0.079011, 0.11441, 0.20962, 0.46471, 1.1467, 2.9692", \
                        "0.067725, 0.080683, 0.11543, 0.20952, 0.46479, 1.1469, 2.9692", \
                        "0.070554, 0.083403, 0.11800, 0.21226, 0.46569, 1.1470, 2.9692", \
                        "0.073772, 0.086619, 0.12129, 0.21544, 0.46997, 1.1492, 2.9695");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.010000, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5000");
                    index_2 ("0.00050000, 0.0013352, 0.0035653, 0.0095206, 0.025423, 0.067888, 0.18128");
                    values ("0.037685, 0.044279, 0.061223, 0.10314, 0.20266, 0.43735, 1.0076", \
                        "0.037712, 0.044302, 0.061241, 0.10316, 0.20266, 0.43736, 1.0077", \
                        "0.038012, 0.044515, 0.061393, 0.10323, 0.20269, 0.43740, 1.0077", \
                        "0.041416, 0.047164, 0.062897, 0.10395, 0.20305, 0.43753, 1.0078", \
                        "0.061095, 0.066106, 0.078474, 0.11207, 0.20509, 0.43841, 1.0083", \
                        "0.096408, 0.10383, 0.12036, 0.15583, 0.23084, 0.44323, 1.0101", \
                        "0.14694, 0.15674, 0.17948, 0.22794, 0.32283, 0.50912, 1.0203");
                }
            }
        }
    }
}
